"""Planted-fault patch tests"""

from pathlib import Path

FAULTS = Path(__file__).resolve().parents[1] / "tests" / "faults"


def test_patch_says_it_is_a_test_bug():
    patches = sorted(FAULTS.glob("*.patch"))
    print(f"faults: {len(patches)} patches")
    assert patches
    for patch in patches:
        first = patch.read_text().splitlines()[0]
        assert first.startswith("deliberate test bug"), patch.name
