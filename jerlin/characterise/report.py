"""Data files, document tables and plots of the study"""

import csv
import subprocess
from pathlib import Path

import numpy as np

from jerlin.characterise import analysis, tables
from jerlin.characterise.study import (CORNERS, DECADES, DENSITIES, REFERENCE_TEMP, SHORT_NAMES, STEP_KELVIN,
                                       StudyError)

FIT_COLUMNS = ("kind", "corner", "length_um", "drain_v", "a", "b", "i0_na_per_square", "low_na_per_square",
               "high_na_per_square", "low_c", "high_c", "points", "rms_pct_per_k", "worst_pct_per_k")
ZTC_COLUMNS = ("kind", "corner", "length_um", "drain_v", "simulated_v", "equation_7_v", "difference_mv",
               "threshold_v", "threshold_slope_mv_per_k", "mobility_slope_pct_per_k", "square_law_gate_v")
TCC_COLUMNS = ("kind", "corner", "length_um", "drain_v", "temperature_c", "density_na_per_square",
               "simulated_pct_per_k", "equation_11_pct_per_k", "inside_fit_range")
COLLAPSE_COLUMNS = ("kind", "group", "drain_v", "low_na_per_square", "high_na_per_square", "spread_pct_per_k",
                    "density_na_per_square", "highest", "lowest", "within_tolerance")
MISMATCH_COLUMNS = ("kind", "width_um", "length_um", "samples", "seed", "gate_mv", "density_na_per_square",
                    "gm_over_id_per_v", "sigma_vt_mc_mv", "sigma_vt_kit_mv", "sigma_current_mc_pct",
                    "sigma_current_kit_pct")

# The document's tables and plots show each kind at the drain nearest the array's 0.25 V and at the
# longest L inside the models' range. The ZTC table takes the lower of the two saturated drains.
DOCUMENT_LENGTH = 10.0
DOCUMENT_DRAIN = 0.3
DOCUMENT_ZTC_DRAIN = 0.6


def commit():
    """Short commit of the working tree, marked when the tree differs from it"""

    root = Path(__file__).resolve().parents[2]
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown commit (not a git checkout)"
    return f"{head} with uncommitted changes" if changed else head


def write_csv(path, title, columns, rows, stamp):
    """A table with its title and the run that made it on the first line"""

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        stream.write(f"# {title}, made by {stamp}\n")
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)
    return path


def write_fits(path, fitted, temperatures, stamp):
    rows = [[kind, corner, f"{length:g}", f"{drain:g}", f"{fit.a:.6g}", f"{fit.b:.6g}", f"{fit.i0:.6g}",
             f"{fit.low:.4g}", f"{fit.high:.4g}", min(temperatures), max(temperatures), fit.points,
             f"{fit.rms:.4f}", f"{fit.worst:.4f}"]
            for (kind, corner, length, drain), fit in sorted(fitted.items(), key=lambda item: _order(item[0]))]
    return write_csv(path, "Equation 11 fits", FIT_COLUMNS, rows, stamp)


def write_tcc(path, tcc_rows, stamp):
    rows = [[row.kind, row.corner, f"{row.length:g}", f"{row.drain:g}", row.temperature, f"{row.density:g}",
             f"{row.simulated:.4f}", f"{row.equation:.4f}", "yes" if row.inside else "no"]
            for row in sorted(tcc_rows, key=lambda row: (_order((row.kind, row.corner, row.length, row.drain)),
                                                         row.temperature, row.density))]
    return write_csv(path, "TCC at fixed density, simulated and by equation 11", TCC_COLUMNS, rows, stamp)


def write_collapse(path, collapse_rows, stamp):
    rows = [[row.kind, row.corner, f"{row.drain:g}", f"{row.spread.low:g}", f"{row.spread.high:g}",
             f"{row.spread.spread:.4f}", f"{row.spread.density:.4g}", _label(row.spread.highest),
             _label(row.spread.lowest), "yes" if row.held else "no"] for row in collapse_rows]
    return write_csv(path, f"Largest spread of TCC across L at {REFERENCE_TEMP} C in each decade", COLLAPSE_COLUMNS,
                     rows, stamp)


def _label(curve):
    """A curve of the collapse, by its length or its corner and length"""

    if isinstance(curve, tuple):
        corner, length = curve
        return f"{corner} L = {length:g} um"
    return f"L = {curve:g} um"


def write_mismatch(path, mismatch_rows, stamp):
    rows = [[row.kind, f"{row.width:g}", f"{row.length:g}", row.samples, row.seed, f"{1000 * row.gate:.2f}",
             f"{row.density:.3f}", f"{row.gm_over_id:.3f}", f"{row.vt_simulated:.4f}", f"{row.vt_kit:.4f}",
             f"{row.current_simulated:.4f}", f"{row.current_kit:.4f}"] for row in mismatch_rows]
    return write_csv(path, "Monte Carlo mismatch at the sensing density", MISMATCH_COLUMNS, rows, stamp)


def read_fits(path):
    """Equation 11 fits keyed (kind, corner, length, drain) from a file that write_fits made"""

    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no fits file {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    reader = csv.reader(lines)
    if tuple(next(reader, ())) != FIT_COLUMNS:
        raise StudyError(f"{path}: the header is not {','.join(FIT_COLUMNS)}")
    fitted = {}
    for number, row in enumerate(reader, 2):
        if len(row) != len(FIT_COLUMNS):
            raise StudyError(f"{path}: row {number} has {len(row)} fields, expected {len(FIT_COLUMNS)}")
        record = dict(zip(FIT_COLUMNS, row))
        try:
            key = (record["kind"], record["corner"], float(record["length_um"]), float(record["drain_v"]))
            fit = analysis.Fit(a=float(record["a"]), b=float(record["b"]), i0=float(record["i0_na_per_square"]),
                               low=float(record["low_na_per_square"]), high=float(record["high_na_per_square"]),
                               points=int(record["points"]), rms=float(record["rms_pct_per_k"]),
                               worst=float(record["worst_pct_per_k"]))
        except ValueError as error:
            raise StudyError(f"{path}: row {number}: {error}") from error
        if not all(np.isfinite([fit.a, fit.b, fit.i0, fit.low, fit.high])) or fit.i0 <= 0:
            raise StudyError(f"{path}: row {number} holds a coefficient that is not a finite number")
        if key in fitted:
            raise StudyError(f"{path}: row {number} repeats {key}")
        fitted[key] = fit
    if not fitted:
        raise StudyError(f"{path} holds no fit")
    return fitted


def write_ztc(path, rows, stamp):
    table = []
    for row in sorted(rows, key=lambda row: _order((row.kind, row.corner, row.length, row.drain))):
        equation = row.equation
        table.append([row.kind, row.corner, f"{row.length:g}", f"{row.drain:g}", f"{row.simulated:.5f}",
                      f"{equation.gate:.5f}", f"{row.difference_mv:.2f}", f"{equation.threshold:.5f}",
                      f"{1000 * equation.threshold_slope:.4f}", f"{100 * equation.mobility_slope:.4f}",
                      f"{equation.tangent:.3f}"])
    return write_csv(path, f"ZTC gate bias at {REFERENCE_TEMP} C", ZTC_COLUMNS, table, stamp)


def _order(key):
    kind, corner, length, drain = key
    return kind, CORNERS.index(corner) if corner in CORNERS else len(CORNERS), length, drain


def list_table(title, header, rows, widths=None):
    """A reStructuredText list-table with one header row"""

    lines = [f".. list-table:: {title}", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def drain_label(kinds):
    """VDS in a table title, as a magnitude where a PMOS is in the table; escaped for reStructuredText"""

    return "\\|VDS\\|" if any(kind.endswith("pmos") for kind in kinds) else "VDS"


def tcc_table(rows, kind, corners, length=DOCUMENT_LENGTH, drain=DOCUMENT_DRAIN):
    """TCC against density at the reference temperature, simulated and by equation 11"""

    found = {(row.corner, row.density): row for row in rows if row.kind == kind and row.length == length
             and row.drain == drain and row.temperature == REFERENCE_TEMP}
    body = []
    for corner in corners:
        cells = []
        for density in DENSITIES:
            row = found.get((corner, density))
            if row is None:
                raise StudyError(f"no TCC of {kind} {corner} at {density:g} nA per square")
            cells.append(f"{row.simulated:.2f} / {row.equation:.2f}{'' if row.inside else ' †'}")
        body.append([corner] + cells)
    title = (f"TCC in %/K of {kind}, L = {length:g} µm, {drain_label([kind])} = {drain:g} V, {REFERENCE_TEMP} °C, "
             f"simulated / equation 11")
    return list_table(title, ["Corner"] + [f"{density:g} nA/sq" for density in DENSITIES], body)


def fit_table(fitted, kinds, length=DOCUMENT_LENGTH, drain=DOCUMENT_DRAIN):
    body = []
    for kind in kinds:
        for corner in CORNERS:
            fit = fitted.get((kind, corner, length, drain))
            if fit is not None:
                body.append([SHORT_NAMES[kind], corner, f"{fit.a:.3f}", f"{fit.b:.3f}", f"{fit.i0:.4g}",
                             f"{fit.low:.3g} to {fit.high:.3g}", f"{fit.rms:.3f}", f"{fit.worst:.3f}"])
    title = f"Equation 11 at L = {length:g} µm, {drain_label(kinds)} = {drain:g} V"
    header = ["Kind", "Corner", "A", "B", "I0 (nA/sq)", "Range (nA/sq)", "RMS residual (%/K)",
              "Worst residual (%/K)"]
    return list_table(title, header, body)


def collapse_table(rows, kind):
    """Largest spread across L of each corner and decade, the worst of all drains, with its drain"""

    body = []
    for corner in CORNERS + (tables.ALL_GROUP, tables.LONG_GROUP):
        cells = []
        for low, high in DECADES:
            found = [row for row in rows if row.kind == kind and row.corner == corner
                     and (row.spread.low, row.spread.high) == (low, high)]
            if not found:
                continue
            worst = max(found, key=lambda row: row.spread.spread)
            cells.append(f"{worst.spread.spread:.3f} at {worst.spread.density:.3g} nA/sq, {worst.drain:g} V")
        if cells:
            body.append([corner.replace(" um", " µm")] + cells)
    title = f"Largest TCC spread in %/K across L of {kind} at {REFERENCE_TEMP} °C, worst of the four drains"
    return list_table(title, ["Corner"] + [f"{low:g} to {high:g} nA/sq" for low, high in DECADES], body)


def ztc_table(rows, kind, drain=DOCUMENT_ZTC_DRAIN):
    body = []
    for row in sorted(rows, key=lambda row: (row.length, CORNERS.index(row.corner))):
        if row.kind == kind and row.drain == drain:
            body.append([f"{row.length:g}", row.corner, f"{row.simulated:.3f}", f"{row.equation.gate:.3f}",
                         f"{row.difference_mv:+.1f}", f"{row.equation.threshold:.3f}",
                         f"{1000 * row.equation.threshold_slope:.3f}", f"{100 * row.equation.mobility_slope:.3f}"])
    title = f"ZTC gate of {kind} at {REFERENCE_TEMP} °C, {drain_label([kind])} = {drain:g} V"
    header = ["L (µm)", "Corner", "Simulated (V)", "Equation 7 (V)", "Difference (mV)", "VT (V)", "dVT/dT (mV/K)",
              "Mobility (%/K)"]
    return list_table(title, header, body)


def mismatch_table(rows):
    body = [[f"{row.width:g}/{row.length:g}", f"{row.width * row.length:.3g}", f"{row.gate * 1000:.1f}",
             f"{row.gm_over_id:.1f}", f"{row.vt_simulated:.2f}", f"{row.vt_kit:.2f}",
             f"{row.current_simulated:.2f}", f"{row.current_kit:.2f}"] for row in rows]
    header = ["W/L (µm)", "W·L (µm²)", "Gate (mV)", "gm/Id (1/V)", "σ VT MC (mV)", "σ VT kit (mV)",
              "σ I/I MC (%)", "σ I/I kit (%)"]
    title = (f"Mismatch of sg13_lv_nmos at {rows[0].density:.1f} nA per square, tt, {rows[0].samples} samples, "
             f"seed {rows[0].seed}" if rows else "Mismatch")
    return list_table(title, header, body)


def write_tables(path, study, fitted, tcc_rows, collapse_rows, ztc_rows, mismatch_rows, stamp):
    """Every document table of the run as reStructuredText"""

    kinds = [kind for kind in study.kinds]
    corners = list(study.corners)
    parts = [f".. Tables of the device study, made by {stamp}\n"]
    length = DOCUMENT_LENGTH if DOCUMENT_LENGTH in study.lengths else study.lengths[-1]
    for kind in kinds:
        parts.append(tcc_table(tcc_rows, kind, corners, length))
    parts.append(fit_table(fitted, kinds, length))
    if collapse_rows:
        for kind in kinds:
            parts.append(collapse_table(collapse_rows, kind))
    for kind in kinds:
        parts.append(ztc_table(ztc_rows, kind))
    parts.append(mismatch_table(mismatch_rows))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(parts))
    return path


def load_pyplot():
    """matplotlib.pyplot on the Agg backend, or a StudyError when matplotlib is missing"""

    try:
        import matplotlib
    except ImportError as error:
        raise StudyError("matplotlib is not installed, so the plots can't be made "
                         "(pip install -e '.[plot]')") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(pyplot, figure, path, stamp, rect):
    figure.text(0.01, 0.005, f"Made by {stamp}", fontsize=7, color="0.35", ha="left", va="bottom")
    figure.tight_layout(rect=rect)
    figure.savefig(path, dpi=110)
    pyplot.close(figure)
    return path


def plot_tcc_density(path, found, fitted, study, stamp, drain=DOCUMENT_DRAIN):
    """TCC against density at the reference temperature, one panel a kind and corner, one curve a length"""

    pyplot = load_pyplot()
    grid = analysis.density_grid(DECADES, 4)
    figure, axes = pyplot.subplots(len(study.kinds), len(study.corners), figsize=(3.2 * len(study.corners) + 1,
                                   3.0 * len(study.kinds) + 0.6), squeeze=False, sharex=True, sharey=True)
    colours = pyplot.cm.viridis(np.linspace(0, 0.9, len(study.lengths)))
    for row, kind in enumerate(study.kinds):
        for column, corner in enumerate(study.corners):
            axis = axes[row][column]
            for colour, length in zip(colours, study.lengths):
                device = found[(kind, corner, length, drain)]
                simulated = [100 * device.tcc_at(REFERENCE_TEMP, density) for density in grid]
                fit = fitted[(kind, corner, length, drain)]
                inside = (grid >= fit.low) & (grid <= fit.high)
                axis.semilogx(grid, simulated, "o", color=colour, markersize=3, label=f"L = {length:g} µm")
                axis.semilogx(grid, 100 * fit.tcc(REFERENCE_TEMP, grid), "--", color=colour, linewidth=0.6)
                axis.semilogx(grid[inside], 100 * fit.tcc(REFERENCE_TEMP, grid[inside]), "-", color=colour,
                              linewidth=1.0)
            axis.set_title(f"{SHORT_NAMES[kind]} {corner}", fontsize=9)
            axis.grid(True, which="both", linewidth=0.3)
            if row == len(study.kinds) - 1:
                axis.set_xlabel("I·L/W (nA per square)")
            if column == 0:
                axis.set_ylabel("TCC (%/K)")
    axes[0][0].legend(fontsize=6)
    figure.suptitle(f"TCC against density at {REFERENCE_TEMP} °C, |VDS| = {drain:g} V, W = 10 µm: points by the "
                    f"central difference over ±{STEP_KELVIN} K, lines by equation 11 (dashed outside the fit's range)",
                    fontsize=10)
    return _save(pyplot, figure, path, stamp, (0, 0.02, 1, 0.96))


def plot_tcc_temperature(path, found, fitted, study, stamp, length=DOCUMENT_LENGTH, drain=DOCUMENT_DRAIN):
    """TCC against temperature at each density of the table, tt"""

    pyplot = load_pyplot()
    length = length if length in study.lengths else study.lengths[-1]
    figure, axes = pyplot.subplots(1, len(study.kinds), figsize=(5.5 * len(study.kinds), 4.2), squeeze=False)
    colours = pyplot.cm.plasma(np.linspace(0, 0.85, len(DENSITIES)))
    temperatures = np.array(sorted(study.temperatures))
    for axis, kind in zip(axes[0], study.kinds):
        device = found[(kind, "tt", length, drain)]
        fit = fitted[(kind, "tt", length, drain)]
        for colour, density in zip(colours, DENSITIES):
            simulated = [100 * device.tcc_at(temperature, density) for temperature in temperatures]
            axis.plot(temperatures, simulated, "o", color=colour, markersize=3.5, label=f"{density:g} nA/sq")
            axis.plot(temperatures, 100 * fit.tcc(temperatures, density), "-", color=colour, linewidth=0.8)
        axis.set_title(f"{kind} tt, L = {length:g} µm, |VDS| = {drain:g} V", fontsize=9)
        axis.set_xlabel("Temperature (°C)")
        axis.set_ylabel("TCC (%/K)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("TCC against temperature at fixed density: points simulated, lines equation 11", fontsize=10)
    return _save(pyplot, figure, path, stamp, (0, 0.03, 1, 0.95))


def plot_ztc(path, found, ztc_rows, study, stamp, length=DOCUMENT_LENGTH, drain=DOCUMENT_ZTC_DRAIN):
    """TCC against gate at the reference temperature, the simulated ZTC and equation 7 marked"""

    pyplot = load_pyplot()
    length = length if length in study.lengths else study.lengths[-1]
    figure, axes = pyplot.subplots(1, len(study.kinds), figsize=(5.5 * len(study.kinds), 4.2), squeeze=False)
    colours = pyplot.cm.tab10(np.arange(len(study.corners)))
    marks = {(row.kind, row.corner): row for row in ztc_rows if row.length == length and row.drain == drain}
    for axis, kind in zip(axes[0], study.kinds):
        for colour, corner in zip(colours, study.corners):
            device = found[(kind, corner, length, drain)]
            axis.plot(device.gates, 100 * device.tcc(REFERENCE_TEMP), "-", color=colour, linewidth=1, label=corner)
            row = marks[(kind, corner)]
            axis.plot([row.simulated], [0], "o", color=colour, markersize=6, fillstyle="none")
            axis.plot([row.equation.gate], [0], "x", color=colour, markersize=7)
        crossings = [row.simulated for (mark_kind, _), row in marks.items() if mark_kind == kind]
        axis.axhline(0, color="0.5", linewidth=0.5)
        axis.set_ylim(-0.6, 1.5)
        axis.set_xlim(min(crossings) - 0.2, max(crossings) + 0.2)
        axis.set_title(f"{kind}, L = {length:g} µm, |VDS| = {drain:g} V, {REFERENCE_TEMP} °C", fontsize=9)
        axis.set_xlabel("|VGS| (V)")
        axis.set_ylabel("TCC at fixed gate (%/K)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=7)
    figure.suptitle("ZTC: circles where the simulated TCC crosses zero, x where equation 7 puts it", fontsize=10)
    return _save(pyplot, figure, path, stamp, (0, 0.03, 1, 0.95))
