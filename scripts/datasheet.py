#!/usr/bin/env python3
"""Write the datasheet's plots and generated tables from the folder of a `signoff run`."""
import argparse
import fnmatch
import json
import math
import pathlib
import statistics
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "scripts"))
from nectune import measure, rawfile  # noqa: E402
import results_table  # noqa: E402
from results_table import ResultsError  # noqa: E402

# each corner at the temperature of its own definition
CORNERS = {"tt": 27, "slow": -40, "fast": 85}
COLOURS = {"tt": "tab:blue", "slow": "tab:red", "fast": "tab:green"}
MODES = {"hi": "high", "mid": "middle", "lo": "low"}
STYLES = {"hi": "-", "mid": "-.", "lo": "--"}
CODES = range(16)
END_SETTINGS = [f"{mode}{code}" for mode in MODES for code in (0, 15)]
WANTED_MHZ = (25, 50, 100, 200, 300, 500)
# bookkeeping rows of the benches, which say nothing to a user
LEFT_OUT = ("startup_runs", "cmstep_runs", "cmloop_runs")


# run folder

def ac_sweep(run, corner, setting):
    # signoff run names the folder tt_temp_27, signoff sim --at temp=27 names it tt_temp_27.0
    names = [f"{corner}_temp_{CORNERS[corner]}", f"{corner}_temp_{CORNERS[corner]}.0"]
    found = [run / "spec" / "ac" / name for name in names if (run / "spec" / "ac" / name).is_dir()]
    if len(found) != 1:
        raise ResultsError(f"{run}/spec/ac holds {len(found)} of the folders {' and '.join(names)}, expected one")
    folder = found[0]
    plots = rawfile.read_raw(folder / f"ac_{setting}.raw")
    if len(plots) != 1:
        raise ResultsError(f"{folder}/ac_{setting}.raw holds {len(plots)} plots, expected 1")
    return plots[0]["frequency"].real, plots[0]["vod"]


def model_figures(run, corner):
    path = run / "spec" / "model" / corner / "figures.json"
    try:
        figures = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ResultsError(f"cannot read {path}: {error}") from None
    names = [f"fc_{mode}{code}_mhz" for mode in MODES for code in CODES]
    names += [f"tr_fc_{setting}_mhz" for setting in END_SETTINGS]
    for name in names:
        if name not in figures:
            raise ResultsError(f"{path} has no {name}")
    return figures


# plots

def plot_response(run, output):
    figure, axes = plt.subplots(1, len(MODES), figsize=(12, 3.6), sharey=True)
    for axis, (mode, name) in zip(axes, MODES.items()):
        title = f"{name} mode"
        for corner, temp in CORNERS.items():
            for code, style in ((0, "-"), (15, "--")):
                freq, response = ac_sweep(run, corner, f"{mode}{code}")
                axis.semilogx(freq, measure.gain_db(response), style, color=COLOURS[corner],
                              label=f"{corner}, {temp} C, code {code}")
        axis.set_title(title)
        axis.set_xlabel("frequency (Hz)")
        axis.set_ylim(-50, 5)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("differential gain (dB)")
    axes[-1].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_tuning(models, output, run_text):
    figure, (by_code, ranges) = plt.subplots(1, 2, figsize=(11, 4.4), sharey=True,
                                             gridspec_kw={"width_ratios": [3, 2]})
    codes = np.arange(16)
    for corner, figures in models.items():
        for mode, name in MODES.items():
            curve = [figures[f"fc_{mode}{code}_mhz"] for code in codes]
            by_code.semilogy(codes, curve, STYLES[mode], color=COLOURS[corner],
                             label=f"{corner}, {name} mode")
            ends = [figures[f"tr_fc_{mode}{code}_mhz"] for code in (0, 15)]
            by_code.semilogy([0, 15], ends, "o", color=COLOURS[corner], markerfacecolor="none")
    by_code.set_xlabel("code")
    by_code.set_ylabel("cutoff (MHz)")
    by_code.set_xticks(codes)
    by_code.legend(fontsize=6, ncol=3, loc="lower left")
    by_code.set_title("lines: model; circles: transistors", fontsize=9)

    # each mode's 16 settings as a column of dots, so the overlap of neighbours shows
    for place, (corner, figures) in enumerate(models.items()):
        for offset, mode in zip((-0.2, 0.0, 0.2), MODES):
            cutoffs = [figures[f"fc_{mode}{code}_mhz"] for code in codes]
            x = place + offset
            ranges.semilogy([x, x], [min(cutoffs), max(cutoffs)], STYLES[mode], color=COLOURS[corner])
            ranges.semilogy(np.full(16, x), cutoffs, ".", color=COLOURS[corner], markersize=4)
            ranges.text(x, max(cutoffs) * 1.08, MODES[mode], rotation=90, fontsize=6,
                        ha="center", va="bottom")
    ranges.set_xticks(range(len(models)))
    ranges.set_xticklabels([f"{corner}, {CORNERS[corner]} C" for corner in models])
    ranges.set_xlim(-0.5, len(models) - 0.5)
    ranges.set_ylim(top=3000)
    ranges.set_title("every setting, low, middle and high mode (model)", fontsize=9)

    for axis in (by_code, ranges):
        axis.axhline(500, color="grey", linewidth=0.8)
        axis.axhline(25, color="grey", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    figure.suptitle(run_text, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_psrr(figures, output):
    samples = {corner: [item["value"] for item in figures.get("psrr", [])
                        if item["where"].split()[0] == corner] for corner in CORNERS}
    if not all(samples.values()):
        raise ResultsError("the run holds no psrr samples at some corner")
    figure, axis = plt.subplots(figsize=(5, 3.2))
    for index, (corner, values) in enumerate(samples.items()):
        axis.plot(np.full(len(values), index), values, "o", color=COLOURS[corner], alpha=0.7)
    axis.axhline(30, color="grey", linewidth=0.8)
    axis.set_xticks(range(len(samples)))
    axis.set_xticklabels([f"{corner}, {CORNERS[corner]} C" for corner in samples])
    axis.set_xlim(-0.5, len(samples) - 0.5)
    axis.set_ylabel("supply rejection (dB)")
    axis.grid(True, axis="y", alpha=0.3)
    axis.set_title("16 mismatch samples at each corner")
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


# tables

def number(value):
    return f"{value:.4g}"


def grid_table(header, rows):
    """An RST simple table."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule] + [line(row) for row in rows] + [rule]


def typical(items, corners):
    """The tt corner at 27 C, or the median of its mismatch samples."""
    at_tt = [item for item in items if item["place"]["corner"] == "tt"
             and item["place"]["temp"] == corners["tt"].get("temp")]
    if not at_tt:
        return None
    return statistics.median(item["value"] for item in at_tt)


def characteristics(config, figures, pending):
    header = ["Row", "Limit", "Min", "Typ", "Max", "Status", "Run", "Netlist"]
    rows = []
    for spec in config.specs:
        name = spec["name"]
        if name in LEFT_OUT:
            continue
        items = figures.get(name, [])
        is_pending = any(fnmatch.fnmatchcase(name, pattern) for pattern in pending)
        status = results_table.status_text(spec, items, is_pending)
        bench = spec["figure"].rpartition(".")[0]
        if not items:
            rows.append([name, results_table.limit_text(spec), "", "", "", status, "", ""])
            continue
        for item in items:
            item["place"] = results_table.parse_where(item["where"], config.corners, item["line"])
        values = [item["value"] for item in items]
        middle = typical(items, config.corners)
        netlist = results_table.netlist_text(config, bench, {item["netlist"] for item in items}, items[0]["line"])
        rows.append([name, results_table.limit_text(spec), number(min(values)),
                     "" if middle is None else number(middle), number(max(values)), status,
                     f"{config.path.name}, {bench}", netlist])
    return grid_table(header, rows)


def overlap_text(lower, upper):
    """The lower mode's top cutoff over the next mode's bottom one, a gap if below."""
    percent = 100 * (lower / upper - 1)
    return f"{percent:.1f}" if percent >= 0 else f"{percent:.1f} (gap)"


def tuning(models):
    header = (["Corner"] + [f"{MODES[mode].capitalize()} mode (MHz)" for mode in ("lo", "mid", "hi")]
              + ["Overlap low-middle (%)", "Overlap middle-high (%)"])
    rows = []
    for corner, figures in models.items():
        span = {mode: (figures[f"tr_fc_{mode}15_mhz"], figures[f"tr_fc_{mode}0_mhz"]) for mode in MODES}
        rows.append([f"{corner}, {CORNERS[corner]} C"]
                    + [f"{number(span[mode][0])} to {number(span[mode][1])}" for mode in ("lo", "mid", "hi")]
                    + [overlap_text(span["lo"][1], span["mid"][0]), overlap_text(span["mid"][1], span["hi"][0])])
    return grid_table(header, rows)


def closest_setting(figures, wanted_mhz):
    """(mode, code, cutoff in MHz) of the model's setting nearest to the wanted cutoff, in ratio."""
    settings = [(mode, code, figures[f"fc_{mode}{code}_mhz"]) for mode in MODES for code in CODES]
    return min(settings, key=lambda setting: abs(math.log(setting[2] / wanted_mhz)))


def settings_table(models, wanted=WANTED_MHZ):
    header = ["Wanted (MHz)"] + [f"{corner}, {CORNERS[corner]} C" for corner in models]
    rows = []
    for wanted_mhz in wanted:
        row = [str(wanted_mhz)]
        for figures in models.values():
            mode, code, cutoff = closest_setting(figures, wanted_mhz)
            row.append(f"{MODES[mode]}, code {code}, {number(cutoff)} MHz")
        rows.append(row)
    return grid_table(header, rows)


MODEL_ROWS = (
    ("fc_err_pct", "Worst cutoff error against the transistors, every mode at both end codes", "%"),
    ("fc_sigma_hi0_pct",
     "Cutoff spread from each cell's own gm and array mismatch, one sigma, high mode, code 0", "%"),
    ("fc_sigma_lo15_pct",
     "Cutoff spread from each cell's own gm and array mismatch, one sigma, low mode, code 15", "%"),
    ("noise_uvrms", "Output noise, high mode, code 0, 0.1 MHz to 20 times cutoff", "uVrms"),
    ("thd_dbc", "THD at 150 mVppd, a quarter of cutoff, high mode, code 0", "dBc"),
    ("thd40_vppd", "Input at -40 dBc THD, high mode, code 0", "Vppd"),
    ("dr_db", "Dynamic range, output at -40 dBc THD against the output noise", "dB"),
    ("noise_mid0_uvrms", "Output noise, middle mode, code 0", "uVrms"),
    ("dr_mid_db", "Dynamic range, middle mode, code 0", "dB"),
    ("noise_lo0_uvrms", "Output noise, low mode, code 0", "uVrms"),
    ("dr_lo_db", "Dynamic range, low mode, code 0", "dB"),
    ("pad_err_pct", "Pad cutoff against the core's, worst of 48 settings, no subtraction", "%"),
    ("deembed_err_pct", "The same after the reference path is subtracted", "%"),
)


def model_table(models):
    header = ["Figure"] + [f"{corner}, {CORNERS[corner]} C" for corner in models] + ["Unit"]
    rows = [[text] + [number(models[corner][name]) for corner in models] + [unit]
            for name, text, unit in MODEL_ROWS]
    return grid_table(header, rows)


def write_block(document, name, lines):
    results_table.replace_between(document, f".. {name}: begin, generated by make datasheet",
                                  f".. {name}: end", lines, gap="\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=pathlib.Path, help="the folder of a signoff run of the configuration")
    parser.add_argument("--config", default="signoff/nectunefilter.toml", help="from the project root")
    parser.add_argument("--document", default="doc/datasheet.rst", help="from the project root")
    args = parser.parse_args(argv)

    try:
        config = results_table.Config(ROOT, ROOT / args.config)
        values = args.run / "spec" / "values.csv"
        figures = results_table.read_values(values)
        verdict = results_table.read_report(args.run / "report.json", ROOT)
        pending = results_table.pending_rows(ROOT / "signoff" / "pending", config.name)
        models = {corner: model_figures(args.run, corner) for corner in CORNERS}

        doc = ROOT / "doc"
        plot_response(args.run, doc / "datasheet_response.png")
        plot_tuning(models, doc / "datasheet_tuning.png",
                    f"signoff run {args.config} at {results_table.commit_of(ROOT)}")
        plot_psrr(figures, doc / "datasheet_psrr.png")

        source = [f"Generated by `make datasheet` (scripts/datasheet.py) from `signoff run {args.config}` "
                  f"at {results_table.commit_of(ROOT)}, verdict SIGNOFF {verdict}."]
        document = ROOT / args.document
        write_block(document, "characteristics", source + [""] + characteristics(config, figures, pending))
        wanted = ["The model's setting nearest to each wanted cutoff, with its cutoff:"]
        write_block(document, "tuning", source + [""] + tuning(models) + [""] + wanted + [""]
                    + settings_table(models))
        write_block(document, "model", source + [""] + model_table(models))
    except (ResultsError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: plots and tables written to {ROOT / 'doc'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
