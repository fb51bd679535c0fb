"""Tables, plots and the chosen point of the reference loop study, from its results"""

import argparse
import json
import sys
from pathlib import Path

from jerlin.characterise.report import commit, list_table
from jerlin.study import figures, loop, reference
from jerlin.study.loop import LoopError

# Budget rows of the plan, "Trim range" and "Operating point and budgets"
SPREAD_BUDGET = 2.25
TCC_TT_TARGET = 2.8
TCC_WORST_TARGET = 2.6
SIGMA_BUDGET = 0.01

# The sense array's devices, for equation 11: the fit of the longest L in range at the drain nearest 0.25 V
FIT_KIND = "sg13_lv_nmos"
FIT_LENGTH = 10.0
FIT_DRAIN = 0.3

COMMAND = "python3 -m jerlin.study.report"

# Part two's attempt that the data file carries: the least short margin and the fewest short points
FINAL_ATTEMPT = "first"


def equation_11(fits, corner, density_na):
    """TCC in %/K of the sense devices at their density by the characterisation's fit of the corner's process"""

    key = (FIT_KIND, corner, FIT_LENGTH, FIT_DRAIN)
    if key not in fits:
        raise LoopError(f"the fits hold no {key}")
    return 100 * float(fits[key].tcc(loop.TEMPERATURE, density_na))


def scheme_summary(result):
    """The budget figures of one scheme over the kit's corners and the two cross corners"""

    corners = result["corners"]
    kit = reference.summarise(corners, reference.KIT_CORNERS)
    typical = reference.summarise(corners, reference.cross_names("wtyp"))
    opposed = reference.summarise(corners, reference.cross_names("wopp"))
    sigma = result["mismatch"]["all"]["sigma_pct"] / 100
    return {"kit": kit, "typical": typical, "opposed": opposed, "sigma": sigma,
            "needed": figures.needed_range(typical["spread"], sigma), "tcc_tt": corners["tt"]["tcc_pct_per_k"]}


def schemes_table(results, summaries):
    rows = []
    for name, result in results.items():
        scheme = result["scheme"]
        summary = summaries[name]
        rows.append([f"``{name}``", f"{scheme['strings']} × {scheme['m1']}", f"{scheme['k']:.4f}",
                     f"{summary['kit']['spread']:.2f}", f"{summary['typical']['spread']:.2f}",
                     f"{summary['opposed']['spread']:.2f}", f"{summary['tcc_tt']:.2f}",
                     f"{summary['kit']['tcc_worst']:.2f} ({summary['kit']['tcc_worst_corner']})",
                     f"{100 * summary['sigma']:.2f}", f"{summary['needed']:.2f}",
                     f"{summary['typical']['usable_range']:.2f}"])
    header = ["Scheme", "M1, strings × unit", "k", "Spread, kit corners", "Spread, typical cross",
              "Spread, opposed cross", "TCC at tt (%/K)", "Worst TCC (%/K)", "σ, 40 seeds (%)",
              "Range needed", "Range, a code spare"]
    return list_table("Schemes against the budget", header, rows, [8, 14, 6, 7, 7, 7, 7, 10, 7, 7, 7])


def corner_table(name, result, fits):
    corners = result["corners"]
    summary = reference.summarise(corners, reference.KIT_CORNERS)
    rows = []
    for corner in [*reference.KIT_CORNERS, *(item.name for item in reference.CROSSED)]:
        found = corners[corner]
        process = next(item for item in [*loop.CROSSINGS, *reference.CROSSED] if item.name == corner).process
        code = figures.fractional_code(found["curve"], summary["target"])
        rows.append([corner, f"{found['vgs1_mv']:.1f}", f"{found['iref_na']:.1f}", f"{found['curve'][0]:.4f}",
                     f"{found['curve'][15]:.4f}", f"{found['curve'][31]:.4f}", f"{code:.1f}",
                     f"{found['density_na']:.1f}", f"{found['tcc_pct_per_k']:.3f}",
                     f"{equation_11(fits, process, found['density_na']):.3f}"])
    header = ["Corner", "VGS1 (mV)", "Iref (nA)", "Ratio, code 0", "Ratio, code 15", "Ratio, code 31",
              "Code for the target", "Sense density (nA/sq)", "TCC, ±1 K (%/K)", "TCC, equation 11 (%/K)"]
    return list_table(f"Scheme {name}, target ratio {summary['target']:.4f}", header, rows,
                      [10, 7, 7, 7, 7, 7, 7, 8, 8, 8])


def mismatch_table(results):
    rows = []
    for name, result in results.items():
        found = result["mismatch"]
        rows.append([f"``{name}``", *(f"{found[group]['sigma_pct']:.3f}" for group in ("all", *loop.GROUPS))])
    header = ["Scheme", "All", "M1", "Divider", "Sense array", "Loop mirror and bias", "Output mirrors"]
    return list_table("σ of the ratio at tt over seeds 1 to 40 (%), one group's mismatch on at a time", header, rows,
                      [10, 7, 7, 7, 7, 9, 9])


def point_tables(point):
    fresh = point["fresh"]
    rows = [["σ of the ratio", f"{fresh['sigma_pct']:.3f} %", f"{fresh['samples']} seeds, "
             f"{point['fresh_seeds'][0]} to {point['fresh_seeds'][1]}"],
            ["mean TCC", f"{fresh['tcc_mean_pct_per_k']:.3f} %/K", "same seeds"],
            ["3σ of the TCC", f"{fresh['tcc_3sigma_pct_per_k']:.4f} %/K", "same seeds"]]
    text = list_table(f"Scheme {point['scheme']['name']}, fresh draw at tt", ["Figure", "Value", "Run"], rows,
                      [12, 8, 16])
    rows = [[f"``{name}``", found["unit"], f"{found['gate_area_um2']:.0f}", f"{found['mirror_sigma_pct']:.3f}",
             f"{found['loop_sigma_pct']:.3f}"] for name, found in point["mirrors"].items()]
    header = ["Mirror", "Unit", "Gate area a side (µm²)", "σ of the mirror alone at 0.1 µA (%)",
              "σ of the ratio, both mirrors' mismatch on (%)"]
    return text + "\n" + list_table("Output mirror sizes, 40 seeds at tt", header, rows, [12, 12, 8, 10, 10])


def attempts_table(found):
    rows = []
    for name, attempt in found.items():
        summary = attempt["summary"]
        area = sum(attempt["area_um2"].values())
        settle = ("rings at " + ", ".join(summary["ringing"]) if summary["ringing"]
                  else f"{summary['settle_slowest_us']:.1f} µs ({summary['settle_slowest_at']})")
        rows.append([f"``{name}``", f"{summary['least_margin_mv']:.0f} mV ({summary['least_margin_at']})",
                     str(len(summary["short"])), f"{summary['supply_worst_pct']:+.3f} % ({summary['supply_worst_at']})",
                     settle, f"{summary['current_largest_ua']:.2f} µA ({summary['current_largest_at']})", f"{area:,.0f}"])
    header = ["Attempt", "Least margin", "Points short", "Worst supply change", "Slowest settling after the kick",
              "Largest supply current", "Area of the loop's devices (µm²)"]
    return list_table("Attempts of part two", header, rows, [8, 16, 6, 12, 12, 12, 8])


def margins_table(name, attempt):
    """Each watched device's least margin over the headroom points, and where"""

    least = {}
    for point, (margins, _, _) in attempt["results"]["headroom"].items():
        for label, value in margins.items():
            if label not in least or value < least[label][0]:
                least[label] = (value, point)
    rows = [[label, f"{1000 * value:.0f}", point] for label, (value, point) in sorted(least.items(), key=lambda item: item[1][0])]
    return list_table(f"Attempt {name}: least VDS margin over saturation at 1.08 V", ["Device", "Margin (mV)",
                      "Where (process, rppd, °C, code)"], rows, [14, 6, 14])


def supply_table(name, attempt):
    rows = [[point, f"{change:+.3f}", f"{1e6 * currents[0]:.2f}", f"{1e6 * currents[1]:.2f}"]
            for point, (change, currents) in attempt["results"]["supply"].items()]
    return list_table(f"Attempt {name}: ratio change from 1.08 to 1.32 V at code 15", ["Process and °C", "Change (%)",
                      "Supply at 1.08 V (µA)", "Supply at 1.32 V (µA)"], rows, [10, 8, 8, 8])


def area_table(name, attempt):
    rows = [[f"``{cell}``", f"{value:,.0f}"] for cell, value in attempt["area_um2"].items()]
    rows.append(["all", f"{sum(attempt['area_um2'].values()):,.0f}"])
    return list_table(f"Attempt {name}: devices drawn with the library", ["Array", "Area (µm²)"], rows, [14, 8])


def final_loop(fitted):
    """Sizes of part two's chosen attempt, with its least margin and the points where devices fall short"""

    from jerlin.study import fit
    if FINAL_ATTEMPT not in fitted:
        raise LoopError(f"part two has no attempt {FINAL_ATTEMPT}")
    scheme = fit.ATTEMPTS[FINAL_ATTEMPT]
    summary = fitted[FINAL_ATTEMPT]["summary"]
    return {"attempt": FINAL_ATTEMPT, "m1": scheme.m1.name, "strings": scheme.strings, "bias": scheme.bias,
            "bias_diode": scheme.bias_diode.name, "gain": scheme.gain.name, "gain_load": scheme.gain_load.name,
            "follower": scheme.follower.name, "cascode": scheme.cascode.name, "mirror": scheme.mirror.unit.name,
            "compensation": scheme.compensation.name if scheme.compensation else None,
            "least_margin_mv": round(summary["least_margin_mv"], 1), "short_points": len(summary["short"]),
            "area_um2": round(sum(fitted[FINAL_ATTEMPT]["area_um2"].values()))}


def load_pyplot():
    try:
        import matplotlib
    except ImportError as error:
        raise LoopError("matplotlib is missing: install the project with its plot extra") from error
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def _save(pyplot, figure, path, stamp):
    figure.text(0.01, 0.01, stamp, fontsize=6)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    pyplot.close(figure)


def plot_spread(path, summaries, stamp):
    pyplot = load_pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for label, key, marker in (("kit corners", "kit", "o"), ("typical cross corner", "typical", "s"),
                               ("opposed cross corner", "opposed", "^")):
        xs = [summary[key]["tcc_worst"] for summary in summaries.values()]
        ys = [summary[key]["spread"] for summary in summaries.values()]
        axes.scatter(xs, ys, marker=marker, label=label)
        if key == "kit":
            for name, x, y in zip(summaries, xs, ys):
                axes.annotate(name, (x, y), textcoords="offset points", xytext=(5, 4), fontsize=8)
    axes.axhline(SPREAD_BUDGET, color="grey", linestyle="--", label=f"spread budget {SPREAD_BUDGET}")
    axes.axvline(TCC_WORST_TARGET, color="grey", linestyle=":", label=f"worst-corner TCC {TCC_WORST_TARGET} %/K")
    axes.set_xlabel("Worst-corner TCC at 27 °C (%/K)")
    axes.set_ylabel("Spread of the ratio at code 15")
    axes.legend(fontsize=8)
    _save(pyplot, figure, path, stamp)


def plot_temperature(path, point, stamp):
    pyplot = load_pyplot()
    figure, axes = pyplot.subplots(figsize=(7, 4.5))
    for corner, curve in sorted(point["temperature"].items()):
        axes.plot(curve["temps"], curve["ratio"], marker=".", label=f"{corner}, code {curve['code']}")
    axes.set_xlabel("Temperature (°C)")
    axes.set_ylabel("Isense / Iref")
    axes.set_yscale("log")
    axes.legend(fontsize=8)
    _save(pyplot, figure, path, stamp)


def chosen_point(point, result, summary):
    """The data file that part two and the sensor step read"""

    scheme = reference.SCHEMES[point["scheme"]["name"]]
    tt = result["corners"]["tt"]
    return {
        "scheme": scheme.name,
        "m1": {"kind": scheme.m1.kind, "width_um": scheme.m1.width, "length_um": scheme.m1.length,
               "stack": scheme.m1.stack, "strings": scheme.strings},
        "divider": {"cell": scheme.divider.name, "units": scheme.divider.units, "tap_units": dict(scheme.divider.taps)[scheme.tap],
                    "k": scheme.k, "resistance_kohm": round(tt["vgs1_mv"] / tt["iref_na"] * 1e3, 1)},
        "follower": scheme.follower.name,
        "mirror": scheme.mirror.name,
        "array": scheme.array.name,
        "tt": {"vgs1_mv": round(tt["vgs1_mv"], 2), "iref_na": round(tt["iref_na"], 2),
               "isense_code15_na": round(tt["isense_na"], 2), "density_na": round(tt["density_na"], 2)},
        "target_ratio": round(summary["kit"]["target"], 5),
        "spread_kit": round(summary["kit"]["spread"], 4),
        "spread_typical_cross": round(summary["typical"]["spread"], 4),
        "sigma_fresh_pct": round(point["fresh"]["sigma_pct"], 4),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, default=Path("build/reference_study"))
    parser.add_argument("--fits", type=Path, default=Path("characterisation/fits.csv"))
    parser.add_argument("--publish", type=Path, default=Path("study/reference"))
    parser.add_argument("--study-commit", help="commit of the study's runs, where their results don't record it")
    options = parser.parse_args(argv)

    try:
        from jerlin.characterise.report import read_fits
        from jerlin.characterise.study import StudyError
    except ImportError as error:
        print(f"report: error: {error}", file=sys.stderr)
        return 1
    try:
        results = json.loads((options.results / "results.json").read_text())
        point = json.loads((options.results / "point.json").read_text())
        fits = read_fits(options.fits)
        recorded = {entry.get("commit") for entry in [*results.values(), point]} - {None}
        if options.study_commit:
            recorded |= {options.study_commit}
        if len(recorded) != 1:
            raise LoopError(f"the results name the commits {sorted(recorded)}, not one; give --study-commit "
                            f"where they name none")
        stamp = (f"{COMMAND} at {commit()}, on the results of python3 -m jerlin.study.reference at "
                 f"{recorded.pop()}")
        summaries = {name: scheme_summary(result) for name, result in results.items()}
        options.publish.mkdir(parents=True, exist_ok=True)
        parts = [f".. Generated by {stamp}. Do not edit.\n", schemes_table(results, summaries),
                 mismatch_table(results)]
        parts += [corner_table(name, result, fits) for name, result in results.items()]
        parts.append(point_tables(point))
        fitted = json.loads((options.results / "fit.json").read_text())
        if {entry.get("commit") for entry in fitted.values()} != {fitted[next(iter(fitted))].get("commit")}:
            raise LoopError("the attempts of part two come from more than one commit")
        two = [f".. Generated by {COMMAND} at {commit()}, on the results of python3 -m jerlin.study.fit at "
               f"{fitted[next(iter(fitted))].get('commit')}. Do not edit.\n", attempts_table(fitted)]
        for name, attempt in fitted.items():
            two += [margins_table(name, attempt), supply_table(name, attempt), area_table(name, attempt)]
        (options.publish / "part_two.rst").write_text("\n".join(two))
        (options.publish / "tables.rst").write_text("\n".join(parts))
        plot_spread(options.publish / "spread_tcc.png", summaries, stamp)
        plot_temperature(options.publish / "ratio_temperature.png", point, stamp)
        name = point["scheme"]["name"]
        data = chosen_point(point, results[name], summaries[name])
        data["loop"] = final_loop(fitted)
        data["generator"] = stamp
        (options.publish / "point.json").write_text(json.dumps(data, indent=1) + "\n")
    except (OSError, ValueError, KeyError, LoopError, figures.FigureError, StudyError) as error:
        print(f"report: error: {error}", file=sys.stderr)
        return 1
    print(f"report: wrote {options.publish}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
