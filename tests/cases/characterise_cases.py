"""Nested-sweep ngspice outputs for the characterisation parser tests

Run as python3 tests/cases/characterise_cases.py from the project root. It runs one small deck and
writes sweep.txt, then sweep_truncated.txt (cut inside the last temperature) and sweep_garbled.txt
(one value overwritten), into tests/cases/characterise/."""

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from jerlin.benches import spice  # noqa: E402
from jerlin.characterise.sweep import SOLVER_OPTIONS, models  # noqa: E402

FOLDER = Path(__file__).resolve().parent / "characterise"
GATES = np.array([0.0, 0.05, 0.1, 0.15, 0.2])
TEMPERATURES = 3
VECTORS = 2
TRUNCATED_ROWS = 12
GARBLED_ROW = 7


def deck():
    return "\n".join([
        "* two sg13_lv_nmos, gate 0 to 0.2 V inside 26 to 28 C",
        f".lib {models()} mos_tt", SOLVER_OPTIONS,
        "X0 d0 g 0 0 sg13_lv_nmos w=10u l=10u ng=1", "Vd0 d0 0 0.1",
        "X1 d1 g 0 0 sg13_lv_nmos w=10u l=10u ng=1", "Vd1 d1 0 0.3",
        "Vg g 0 0", ".control", "dc Vg 0 0.2 0.05 temp 26 28 1",
        "let current_0 = -i(Vd0)", "let current_1 = -i(Vd1)",
        "wrdata sweep.txt current_0 current_1", ".endc", ".end", ""])


def main():
    run_folder = ROOT / "build" / "characterise_cases"
    print(f"characterise cases: running the deck in {run_folder}")
    spice.run(deck(), run_folder, "sweep")
    lines = (run_folder / "sweep.txt").read_text().splitlines()
    FOLDER.mkdir(exist_ok=True)
    (FOLDER / "sweep.txt").write_text("\n".join(lines) + "\n")
    (FOLDER / "sweep_truncated.txt").write_text("\n".join(lines[:TRUNCATED_ROWS]) + "\n")

    # Overwrite the second current of one row with a word
    garbled = list(lines)
    fields = garbled[GARBLED_ROW - 1].split()
    fields[3] = "1.2e-09x"
    garbled[GARBLED_ROW - 1] = " ".join(fields)
    (FOLDER / "sweep_garbled.txt").write_text("\n".join(garbled) + "\n")
    print(f"characterise cases: wrote {len(lines)} rows and two broken copies into {FOLDER}")


if __name__ == "__main__":
    main()
