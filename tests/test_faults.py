"""Planted-fault stand-in for the poly spacing fault"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from jerlin import kit

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"

# Signoff can't show this fault caught while the cell's DRC row is still open,
# so this test checks the planted gate spacing directly.
CELL = "nmos_array_small"


def _build(tree, out, cache):
    environment = dict(os.environ, PYTHONPATH=str(tree))
    command = [sys.executable, "-m", "jerlin.build", CELL, "--out", str(out), "--cache", str(cache)]
    result = subprocess.run(command, cwd=tree, env=environment, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    return out / f"{CELL}.gds"


def _poly_spacing_errors(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layer = layout.find_layer(db.LayerInfo(*kit.LAYERS["GatPoly"]))
    assert layer is not None, f"no GatPoly in {path}"
    poly = db.Region(top.begin_shapes_rec(layer))
    assert not poly.is_empty(), f"no GatPoly in {path}"
    spacing = round(kit.rule("Gat_b") / layout.dbu)
    return poly.merged().space_check(spacing).count()


def test_poly_spacing_fault_is_caught(tmp_path, device_cache):
    clean = tmp_path / "clean"
    planted = tmp_path / "planted"
    for tree in (clean, planted):
        shutil.copytree(ROOT / "jerlin", tree / "jerlin")

    # Plant the fault in one copy only
    print("faults: applying poly_spacing_cut.patch to a copy", flush=True)
    patch = FAULTS / "poly_spacing_cut.patch"
    subprocess.run(["patch", "-p1", "--quiet", "-i", str(patch)], cwd=planted, check=True)
    assert (planted / "jerlin" / "layout" / "grid.py").read_text() != (clean / "jerlin" / "layout" / "grid.py").read_text()

    print(f"faults: building {CELL} clean and planted", flush=True)
    clean_errors = _poly_spacing_errors(_build(clean, tmp_path / "clean_out", device_cache))
    planted_errors = _poly_spacing_errors(_build(planted, tmp_path / "planted_out", device_cache))
    print(f"faults: Gat.b errors clean {clean_errors}, planted {planted_errors}", flush=True)
    assert clean_errors == 0
    assert planted_errors > 0


def test_patch_says_it_is_a_test_bug():
    for patch in sorted(FAULTS.glob("*.patch")):
        first = patch.read_text().splitlines()[0]
        assert first.startswith("deliberate test bug"), patch.name
