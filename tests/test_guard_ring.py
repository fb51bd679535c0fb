"""Guard ring check tests"""

import subprocess
import sys
from pathlib import Path

import pytest

from cases.guard_ring_cases import write_case, write_empty, write_garbled
from jerlin.checks.guard_ring import check, main

ROOT = Path(__file__).resolve().parents[1]

FAILING = [
    ("missing", "guard ring missing: no Activ and pSD and Metal1 in cell array"),
    ("taps_only", "guard ring missing: no tap reaches round the gates of cell array"),
    ("metal1_gap", "guard ring open: gap of 0.001 um in Metal1 at x 6.000..6.001"),
    ("activ_gap", "guard ring open: gap of 0.001 um in Activ at x 6.000..6.001"),
    ("psd_gap", "guard ring open: gap of 0.001 um in pSD at x 6.000..6.001"),
    ("gate_outside", "guard ring: 1 gates outside the ring, at (15.000, 5.000) um"),
    ("gate_across", "guard ring: 1 gates outside the ring, at (12.600, 3.100) um"),
    ("left_bare", "guard ring: no contact on the left side"),
    ("no_gates", "guard ring: no NMOS gates"),
    ("two_tops", "2 top cells"),
]


def test_closed_ring_passes(tmp_path, capsys):
    path = write_case("closed", tmp_path)
    assert check(path) == []

    # run the command line in process
    assert main([str(path)]) == 0
    assert capsys.readouterr().out == (
        "guard ring closed: cell array, 3 gates inside, "
        "ring box (0.000, 0.000, 12.000, 10.000) um\n"
    )


@pytest.mark.parametrize("case, expected", FAILING)
def test_case_fails(tmp_path, case, expected):
    failures = check(write_case(case, tmp_path))
    assert len(failures) == 1
    assert expected in failures[0]


def test_missing_file_fails(tmp_path):
    assert check(tmp_path / "absent.gds") == [f"cannot read {tmp_path / 'absent.gds'}: no such file"]


def test_garbled_file_fails(tmp_path):
    failures = check(write_garbled(tmp_path))
    assert len(failures) == 1
    assert "not a GDS file" in failures[0]


def test_empty_layout_fails(tmp_path):
    failures = check(write_empty(tmp_path))
    assert len(failures) == 1
    assert "empty layout" in failures[0]


def test_unknown_cell_fails(tmp_path):
    failures = check(write_case("closed", tmp_path), cell="nowhere")
    assert len(failures) == 1
    assert "cell nowhere not found" in failures[0]


def test_named_cell_passes(tmp_path):
    assert check(write_case("two_tops", tmp_path), cell="array") == []


def test_command_line_fails(tmp_path):
    path = write_case("metal1_gap", tmp_path)
    run = subprocess.run(
        [sys.executable, "-m", "jerlin.checks.guard_ring", str(path)],
        cwd=ROOT,
        capture_output=True,
        text=True,
        timeout=60,
    )
    assert run.returncode == 1
    assert run.stdout.startswith("guard ring open: gap of 0.001 um in Metal1")
    assert run.stderr == ""
