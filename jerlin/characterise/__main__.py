"""Device study of sg13_lv_nmos and sg13_lv_pmos: sweeps, equation 11 fits, collapse, ZTC and mismatch"""

import argparse
import os
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from jerlin import kit
from jerlin.benches.matching import MatchingError
from jerlin.benches.spice import SpiceError
from jerlin.characterise import report, tables
from jerlin.characterise.study import COLLAPSE_TOLERANCE, FULL, REDUCED, REFERENCE_TEMP, StudyError
from jerlin.characterise.sweep import MonteCarlo, Sweep, run_all

PUBLISHED = ("fits.csv", "tcc.csv", "collapse.csv", "ztc.csv", "mismatch.csv", "tcc_density.png",
             "tcc_temperature.png", "ztc.png")


def sweeps(study):
    return [Sweep(kind, corner, length, temperature, study.drains, thresholds=temperature == REFERENCE_TEMP)
            for kind in study.kinds for corner in study.corners for length in study.lengths
            for temperature in study.temperatures]


def monte_carlo_runs(study):
    return [MonteCarlo(width, length, study.mismatch_samples) for width, length in study.mismatch_units]


@dataclass
class Outcome:
    """Devices, tables and the files written"""

    found: dict
    fitted: dict
    tcc_rows: list
    collapse_rows: list
    ztc_rows: list
    mismatch_rows: list
    written: list


def characterise(study, out, workers, stamp, kit_name=kit.KIT):
    """Run the study into out and write its data files, tables and plots"""

    study.check()
    kit.kit_root(kit_name)
    report.load_pyplot()
    out = Path(out)

    # Sweep every device, then draw the Monte Carlo samples
    planned = sweeps(study)
    print(f"characterise: {study.name} study, {len(planned)} sweeps on {workers} workers", flush=True)
    found = tables.devices(run_all(planned, out / "runs", workers, kit_name))
    planned_samples = monte_carlo_runs(study)
    print(f"characterise: {len(planned_samples)} Monte Carlo runs", flush=True)
    drawn = run_all(planned_samples, out / "runs", workers, kit_name)

    # Reduce the sweeps to the tables
    spike, name = tables.check_noise(found)
    print(f"characterise: largest TCC spike from solver noise {spike:.5f} %/K ({name})", flush=True)
    fitted = tables.fits(found)
    print("characterise: TCC at each density, collapse across L and ZTC", flush=True)
    tcc_rows = tables.tcc_rows(found, fitted)
    collapse_rows = tables.collapse_rows(found) if len(study.lengths) > 1 else []
    ztc_rows = tables.ztc_rows(found)
    mismatch_rows = tables.mismatch_rows(drawn)

    # Write the files
    written = [report.write_fits(out / "fits.csv", fitted, study.temperatures, stamp),
               report.write_tcc(out / "tcc.csv", tcc_rows, stamp),
               report.write_collapse(out / "collapse.csv", collapse_rows, stamp),
               report.write_ztc(out / "ztc.csv", ztc_rows, stamp),
               report.write_mismatch(out / "mismatch.csv", mismatch_rows, stamp),
               report.write_tables(out / "tables.rst", study, fitted, tcc_rows, collapse_rows, ztc_rows,
                                   mismatch_rows, stamp)]
    written += [report.plot_tcc_density(out / "tcc_density.png", found, fitted, study, stamp),
                report.plot_tcc_temperature(out / "tcc_temperature.png", found, fitted, study, stamp),
                report.plot_ztc(out / "ztc.png", found, ztc_rows, study, stamp)]
    summarise(collapse_rows, mismatch_rows)
    return Outcome(found, fitted, tcc_rows, collapse_rows, ztc_rows, mismatch_rows, written)


def summarise(collapse_rows, mismatch_rows):
    """Print the collapse verdict and the mismatch figures"""

    if collapse_rows:
        judged = [row for row in collapse_rows if row.corner_row]
        missed = [row for row in judged if not row.held]
        worst = max(judged, key=lambda row: row.spread.spread)
        print(f"characterise: collapse across L within {COLLAPSE_TOLERANCE:g} %/K in {len(judged) - len(missed)} of "
              f"{len(judged)} rows of a corner, drain and decade; worst {worst.spread.spread:.3f} %/K ({worst.kind} "
              f"{worst.corner} {worst.drain:g} V, {worst.spread.density:.3g} nA per square)", flush=True)
        groups = {(row.kind, row.corner) for row in collapse_rows if not row.corner_row}
        for kind, group in sorted(groups):
            worst = max((row for row in collapse_rows if (row.kind, row.corner) == (kind, group)),
                        key=lambda row: row.spread.spread)
            print(f"characterise: largest spread of {kind} across {group} {worst.spread.spread:.3f} %/K "
                  f"({worst.drain:g} V, {worst.spread.density:.3g} nA per square)", flush=True)
    else:
        print("characterise: collapse not checked, the study has one length", flush=True)
    for row in mismatch_rows:
        print(f"characterise: {row.width:g}/{row.length:g} um sigma VT {row.vt_simulated:.2f} mV (kit "
              f"{row.vt_kit:.2f}), sigma I/I {row.current_simulated:.2f} % (kit {row.current_kit:.2f})", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jerlin.characterise", description=__doc__)
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1,
                        help="parallel ngspice runs, one thread each (default: the cores)")
    parser.add_argument("--reduced", action="store_true", help="one L, three temperatures, tt only")
    parser.add_argument("--out", type=Path, default=Path("build/characterise"), help="run folders and outputs")
    parser.add_argument("--publish", type=Path, help="folder that gets the data files and plots of a full study")
    parser.add_argument("--kit", default=kit.KIT, help="PDK name")
    arguments = sys.argv[1:] if argv is None else argv
    options = parser.parse_args(arguments)

    study = REDUCED if options.reduced else FULL
    stamp = f"python3 -m jerlin.characterise {' '.join(arguments)} at commit {report.commit()}".replace("  ", " ")
    try:
        if options.publish and options.reduced:
            raise StudyError("--publish takes the full study only, so a reduced run never replaces its outputs")
        if options.workers < 1:
            raise StudyError(f"--workers must be 1 or more, not {options.workers}")
        outcome = characterise(study, options.out, options.workers, stamp, options.kit)
        if options.publish:
            options.publish.mkdir(parents=True, exist_ok=True)
            for name in PUBLISHED:
                shutil.copyfile(options.out / name, options.publish / name)
            print(f"characterise: published {', '.join(PUBLISHED)} in {options.publish}", flush=True)
    except (StudyError, SpiceError, MatchingError, kit.KitError) as error:
        print(f"characterise: error: {error}", file=sys.stderr)
        return 1
    for path in outcome.written:
        print(f"characterise: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
