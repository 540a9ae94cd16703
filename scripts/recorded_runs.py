#!/usr/bin/env python3
"""Recorded runs outside CI, each run by `signoff sim` and written to its own page in doc/."""
import argparse
import math
import pathlib
import re
import subprocess
import sys
import time

from results_table import Config, ResultsError, commit_of, limit_text, margin, number, parse_where, worst

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONFIG = "signoff/nectunefilter.toml"
OUT = ROOT / "build" / "recorded"
CORNERS = ("tt", "slow", "fast")
MORE = "..."

# the crossings, kept to the specification's supply and temperature ranges
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.08, "temp": -40, "passives": "typ",
     "about": "slow transistors, cold, low supply"},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.08, "temp": 85, "passives": "typ",
     "about": "fast transistors, hot, low supply"},
    {"name": "ss_bcs", "process": "ss", "vdd": 1.08, "temp": -40, "passives": "bcs",
     "about": "slow transistors against fast passives"},
    {"name": "ff_wcs", "process": "ff", "vdd": 1.32, "temp": 85, "passives": "wcs",
     "about": "fast transistors against slow passives"},
]

# each block's shortest bench
BLOCKS = [
    ("nf_gm, nf_cml", "gmcell"),
    ("nf_cmrep, nf_cmamp (common-mode loop)", "cmloop"),
    ("nf_bias", "startup"),
    ("nf_mux, nf_buf (test path)", "testpath"),
    ("nf_filter", "ac"),
]


class Run:
    """One `signoff sim` call: the figures that each of its runs printed, and what failed."""

    def __init__(self, config, benches, corners, at, out, jobs):
        self.config = config
        self.command = ["signoff", "sim", config, *benches, "--corner", ",".join(corners)]
        self.command += [f"--at={name}={','.join(f'{value:g}' for value in values)}" for name, values in at.items()]
        self.command += ["-j", str(jobs), "--out", str(out.relative_to(ROOT))]
        self.corners = list(corners)
        print("$ " + " ".join(self.command), flush=True)
        start = time.monotonic()
        result = subprocess.run(self.command, cwd=ROOT, capture_output=True, text=True)
        self.seconds = time.monotonic() - start
        self.code = result.returncode
        log = out.with_suffix(".log")
        log.write_text(result.stdout + result.stderr)
        print(f"  exit {self.code} after {self.seconds / 60:.1f} min, log in {log.relative_to(ROOT)}", flush=True)

        self.points, self.ranges, self.faults, self.errors = parse_summaries(result.stdout, benches)
        fill_cut_summaries(self.points, out)
        if self.code not in (0, 1) or not self.points and not self.faults:
            tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
            self.errors.append(f"signoff sim exited {self.code}: " + " ".join(tail))

    def items(self, config, spec):
        """The row's figure from every run of its bench that printed it.

        A row with mismatch samples is judged on its samples alone, as the sign-off does: the
        least and greatest sample of each place, from the summary's range."""
        bench, _, quantity = spec["figure"].rpartition(".")
        found = []
        if spec.get("samples"):
            for (name, where), ranges in self.ranges.items():
                if name == bench and quantity in ranges:
                    place = parse_where(where, config.corners, f"the run at {where}")
                    found += [{"where": f"{where} mismatch", "value": value, "place": place}
                              for value in ranges[quantity]]
            return found
        for (name, where), figures in self.points.items():
            if name == bench and is_number(figures.get(quantity)):
                found.append({"where": where, "value": float(figures[quantity]),
                              "place": parse_where(where, config.corners, f"the run at {where}")})
        return found

    def failures(self):
        failed = [f"{bench} at {where}: {text}" for (bench, where), text in self.faults.items()]
        return failed + self.errors


def parse_summaries(stdout, benches):
    """The figures of `signoff sim`'s summary lines.

    'BENCH WHERE: a=1, b=2' is one run; 'BENCH WHERE mismatch: a=1..3(sigma 0.5), ...' gives the
    range over the mismatch samples at that place. The figures are read from there, because
    values.csv leaves out every figure of a row once any one of its runs fails. Returns the
    points {(bench, where): {name: text}}, the ranges {(bench, where): {name: (low, high)}},
    the failed runs {(bench, where): text} and other errors."""
    points, ranges, faults, errors = {}, {}, {}, []
    label = re.compile(rf"({'|'.join(map(re.escape, benches))}) (\S+(?: [\w.+-]+=\S+)*)( mismatch)?: (.*)$")
    for line in stdout.splitlines():
        if found := re.match(r"row (\w[\w.+-]*), not measured: (.*)$", line):
            if not re.match(r"\d+ of \d+ runs gave no value", found[2]):
                errors.append(f"row {found[1]} not measured: {found[2]}")
        elif found := label.match(line):
            key = (found[1], found[2])
            if found[3]:
                spread = summary_ranges(found[4])
                if spread is None:
                    faults[(found[1], found[2] + " mismatch")] = found[4]
                else:
                    ranges[key] = spread
                continue
            figures = summary_figures(found[4])
            if figures is None:
                faults[key] = found[4]
            else:
                points[key] = figures
    return points, ranges, faults, errors


def summary_ranges(summary):
    """name=(low, high) pairs of a mismatch summary, or None where it reports failed runs."""
    spread = {}
    for part in summary.split(", "):
        part = re.sub(r" and \d+ more$", "", part)
        found = re.fullmatch(r"(\w+)=([-+.\w]+)\.\.([-+.\w]+)\(sigma [^)]*\)", part)
        if not found or not (is_number(found[2]) and is_number(found[3])):
            return None
        spread[found[1]] = (float(found[2]), float(found[3]))
    return spread or None


def is_number(text):
    try:
        float(text)
    except (TypeError, ValueError):
        return False
    return True


def summary_figures(summary):
    """name=value pairs of a summary line, or None where the line reports a failed run.

    signoff sim lists at most 30 figures and ends with 'and N more'; the MORE key marks that."""
    figures = {}
    for part in summary.split(", "):
        part, more = re.subn(r" and \d+ more$", "", part)
        if not (found := re.fullmatch(r"(\w+)=(\S+)", part)):
            return None
        figures[found[1]] = found[2]
        if more:
            figures[MORE] = True
    return figures or None


def fill_cut_summaries(points, out):
    """Add the figures that a cut summary left out, from the logs of its run under out."""
    for (bench, where), figures in points.items():
        if figures.pop(MORE, None):
            logged = run_figures(out / "spec" / bench / run_folder(where))
            figures.update({name: value for name, value in logged.items() if name not in figures})


def run_folder(where):
    """The folder of one run under spec/BENCH/, as signoff names it after the run's place."""
    return re.sub(r"[^\w.+-]", "_", where)


def run_figures(folder):
    """Every 'name = number' line of a run's logs, the last value of each, as signoff reads them.

    A summary cut short leaves out the figures past its 30th, so they are read here instead."""
    figures = {}
    for log in ("run.log", "post.log"):
        path = folder / log
        if not path.exists():
            continue
        for line in path.read_text(errors="replace").splitlines():
            if found := re.match(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)", line):
                finite = is_number(found[2]) and math.isfinite(float(found[2]))
                figures[found[1].lower()] = found[2] if finite else "none"
    return figures


# reStructuredText

def rst_table(header, rows):
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, rows), rule, ""]


def title(text):
    return [text, "=" * len(text), ""]


def heading(text):
    return [text, "-" * len(text), ""]


def paragraph(text):
    return [*wrap(text), ""]


def wrap(text, width=96):
    lines, line = [], ""
    for word in text.split():
        if line and len(line) + 1 + len(word) > width:
            lines.append(line)
            line = word
        else:
            line = f"{line} {word}".strip()
    return lines + [line] * bool(line)


def generated(target, runs):
    minutes = sum(run.seconds for run in runs) / 60
    lines = paragraph(f"This page is generated by ``make {target}`` (scripts/recorded_runs.py) at "
                      f"{commit_of(ROOT)}. Do not edit it by hand. The runs took {minutes:.1f} minutes "
                      f"on {runs[0].command[runs[0].command.index('-j') + 1]} jobs with these commands:")
    lines += ["::", ""] + [f"    {' '.join(run.command)}" for run in runs] + [""]
    return lines


def failure_lines(runs):
    failures = [failure for run in runs for failure in run.failures()]
    if not failures:
        return []
    lines = heading("Failed runs")
    lines += paragraph("These runs gave no figures, and the rows above are judged on the runs that did. "
                       "Their logs are in build/recorded/.")
    return lines + [f"* {wrap_bullet(failure)}" for failure in failures] + [""]


def wrap_bullet(text):
    return "\n  ".join(wrap(re.sub(r"([\\_*`|])", r"\\\1", text), 94))


def status(spec, values):
    if not values:
        return "not measured"
    if spec.get("min") is None and spec.get("max") is None:
        return "reported"
    return "met" if margin(spec, worst(values, spec)["value"]) >= 0 else "missed"


def figure_text(spec, values):
    item = worst(values, spec)
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    return f"{number(item['value'])}{unit} at {item['where']}, against {limit_text(spec)}"


def summary_lines(missed, runs, all_met, unmeasured=()):
    lines = []
    if missed:
        lines += paragraph("These rows are missed:")
        lines += [f"* {wrap_bullet(text)}" for text in missed] + [""]
    if unmeasured:
        lines += paragraph("These rows have no figure, because no run printed theirs:")
        lines += [f"* {wrap_bullet(text)}" for text in unmeasured] + [""]
    if lines:
        return lines
    if any(run.failures() for run in runs):
        return paragraph("No row is missed where a figure was measured, but some runs failed (see below).")
    return paragraph(all_met)


def write_page(name, lines):
    path = ROOT / "doc" / name
    path.write_text("\n".join(lines).rstrip() + "\n")
    print(f"wrote {path.relative_to(ROOT)}")


def bench_specs(config, bench):
    return [spec for spec in config.specs if spec.get("figure", "").rpartition(".")[0] == bench]


def netlist_words(config, bench):
    drawn = sorted(config.bench_cells(bench) & config.extracted)
    if not drawn:
        return "on the schematics"
    if drawn == sorted(config.bench_cells(bench)):
        return "on the extracted netlists"
    return f"with {', '.join(drawn)} extracted and every other cell on its schematic"


# input common mode

def input_cm(jobs):
    offsets = [-0.05, 0.0, 0.05]
    run = Run(CONFIG, ["ac"], CORNERS, {"cm_offset": offsets}, OUT / "input_cm", jobs)
    config = Config(ROOT, ROOT / CONFIG)
    specs = bench_specs(config, "ac")

    def offset_of(item):
        others = dict(word.split("=", 1) for word in item["place"]["others"])
        return float(others.get("cm_offset", "nan"))

    table, missed, unmeasured = [], [], []
    for spec in specs:
        mine = run.items(config, spec)
        temps = spec.get("at", {}).get("temp", [None])
        centred = {(item["place"]["corner"], item["place"]["temp"]): item["value"]
                   for item in mine if offset_of(item) == 0}
        for offset in offsets[::2]:
            shifted = [item for item in mine if offset_of(item) == offset]
            per_corner = []
            for corner in CORNERS:
                here = [item for item in shifted if item["place"]["corner"] == corner]
                cell = number(worst(here, spec)["value"]) if here else "failed"
                if here and len(here) < len(temps):
                    cell += f" ({len(here)} of {len(temps)} runs)"
                per_corner.append(cell)
            moves = [abs(item["value"] - centred[key]) for item in shifted
                     if (key := (item["place"]["corner"], item["place"]["temp"])) in centred]
            word = status(spec, shifted)
            if word == "missed":
                missed.append(f"{spec['name']} at {offset * 1000:+.0f} mV: {figure_text(spec, shifted)}")
            elif word == "not measured":
                unmeasured.append(f"{spec['name']} at {offset * 1000:+.0f} mV")
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            table.append([spec["name"], f"{offset * 1000:+.0f}", *per_corner,
                          f"{number(max(moves))}{unit}" if moves else "none", limit_text(spec), word])

    lines = title("Input common mode")
    lines += paragraph(
        "The filter input is DC coupled, so its common mode is set by the stage ahead of it, which "
        "holds vdd/2 within 50 mV. The first transconductor sees that offset directly, while the "
        "common-mode loop only acts on the nodes inside the filter. To check that the response does "
        "not depend on it, we run the ac testbench with its input source moved by cm_offset to "
        "vdd/2 - 50 mV and vdd/2 + 50 mV at every corner, and once at vdd/2 for reference. Each "
        "corner is run at the temperatures of the ac rows (-40, 27 and 85 C). The reference inputs "
        f"stay at vdd/2. The filter is simulated {netlist_words(config, 'ac')}.")
    lines += generated("input-cm", [run])
    lines += heading("Results")
    lines += paragraph(
        "Each corner column holds the worst figure over its three temperatures at that offset. "
        "The shift is the largest change of the figure against the centred input at the same corner "
        "and temperature.")
    lines += rst_table(["Row", "Offset (mV)", *(f"Worst at {corner}" for corner in CORNERS), "Largest shift",
                        "Limit", "Status"], table)
    lines += summary_lines(missed, [run], "Every row of the ac testbench is met at both offsets and every corner.",
                           unmeasured)
    lines += failure_lines([run])
    write_page("input_common_mode.rst", lines)
    return not missed and not unmeasured and not run.failures()


# test path at the slow corner

def testpath_slow(jobs):
    run = Run(CONFIG, ["testpath"], ["slow"], {}, OUT / "testpath_slow", jobs)
    config = Config(ROOT, ROOT / CONFIG)
    specs = bench_specs(config, "testpath")
    corner = config.corners["slow"]

    table, missed, unmeasured = [], [], []
    for spec in specs:
        mine = run.items(config, spec)
        word = status(spec, mine)
        if word == "missed":
            missed.append(f"{spec['name']}: {figure_text(spec, mine)}")
        elif word == "not measured":
            unmeasured.append(spec["name"])
        unit = f" {spec['unit']}" if spec.get("unit") else ""
        table.append([spec["name"], spec.get("about", ""), f"{number(worst(mine, spec)['value'])}{unit}" if mine else "none",
                      limit_text(spec), word])
    figures = [[name, value] for name, value in run.points.get(("testpath", "slow"), {}).items()]

    lines = title("Test path at the slow corner")
    lines += paragraph(
        "The specification holds the test mux off-isolation and the de-embedded cutoff at the typical "
        "corner only. A tester still meets parts from the slow end of the process, so we run the "
        f"testpath testbench at the slow corner ({corner['process']}, {corner['vdd']:g} V, "
        f"{corner['temp']:g} C, {corner.get('res', 'typ')} passives) and hold it to the same limits. "
        f"The test path is simulated {netlist_words(config, 'testpath')} with the pad loads.")
    lines += generated("testpath-slow", [run])
    lines += heading("Results")
    lines += rst_table(["Row", "Figure", "Slow corner", "Limit", "Status"], table)
    lines += summary_lines(missed, [run], "Both rows are met at the slow corner.", unmeasured)
    if figures:
        lines += paragraph("Every figure that the testbench printed, at the end settings "
                           f"{word_list(end_settings(name for name, _ in figures))} and for the three mux channels:")
        lines += rst_table(["Figure", "Slow corner"], figures)
    lines += failure_lines([run])
    write_page("testpath_slow.rst", lines)
    return not missed and not unmeasured and not run.failures()


def end_settings(names):
    """The settings that the testpath testbench de-embedded, in the order it printed them."""
    return [found[1] for name in names if (found := re.fullmatch(r"fc_core_(\w+)_mhz", name))]


def word_list(words):
    words = list(words)
    if len(words) < 2:
        return "".join(words) or "none"
    return ", ".join(words[:-1]) + " and " + words[-1]


# crossings

def crossing_config():
    """The project's configuration with the crossings added as corners."""
    lines = ["# Generated by scripts/recorded_runs.py: the project's configuration and the crossing corners",
             f'include = "{CONFIG}"', ""]
    for case in CROSSINGS:
        lines += ["[[corner]]", f'name = "{case["name"]}"', f'process = "{case["process"]}"',
                  f"vdd = {case['vdd']}", f"temp = {case['temp']}"]
        if case["passives"] != "typ":
            lines += [f'{part} = "{case["passives"]}"' for part in ("res", "cap", "hbt")]
        lines += [f"params = {{vddt = {case['vdd']}}}", ""]
    path = OUT / "crossings.toml"
    path.write_text("\n".join(lines))
    return path


def crossings(jobs):
    path = crossing_config()
    config_name = str(path.relative_to(ROOT))
    benches = [bench for _, bench in BLOCKS]

    # Rows with their own temperatures would move a crossing off its temperature, so each
    # temperature is pinned with --at and gets its own call.
    runs = []
    for temp in dict.fromkeys(case["temp"] for case in CROSSINGS):
        names = [case["name"] for case in CROSSINGS if case["temp"] == temp]
        runs.append(Run(config_name, benches, names, {"temp": [temp]}, OUT / f"crossings_{temp:+d}", jobs))
    config = Config(ROOT, path)

    table, missed, unmeasured = [], [], []
    for _, bench in BLOCKS:
        for spec in bench_specs(config, bench):
            cells = []
            for case in CROSSINGS:
                here = [item for run in runs for item in run.items(config, spec)
                        if item["place"]["corner"] == case["name"]]
                word = status(spec, here)
                if word == "missed":
                    missed.append(f"{spec['name']}: {figure_text(spec, here)}")
                elif word == "not measured":
                    unmeasured.append(f"{spec['name']} at {case['name']}")
                cells.append(f"{number(worst(here, spec)['value'])} {word}" if here else "failed")
            table.append([spec["name"], bench, limit_text(spec), *cells])

    figures = []
    for _, bench in BLOCKS:
        row_figures = {spec["figure"].rpartition(".")[2] for spec in bench_specs(config, bench)}
        printed = {}
        for case in CROSSINGS:
            run = next(run for run in runs if case["name"] in run.corners)
            for name, value in run.points.get((bench, f"{case['name']} temp={float(case['temp'])}"), {}).items():
                if name not in row_figures:
                    printed.setdefault(name, {})[case["name"]] = value
        figures += [[name, bench, *(by_case.get(case["name"], "failed") for case in CROSSINGS)]
                    for name, by_case in printed.items()]

    lines = title("Crossings of the ranges")
    lines += paragraph(
        "The three corners of the specification move process, supply, temperature and passives together: "
        "slow transistors with slow passives at 1.08 V and -40 C, and fast ones with fast passives at "
        "1.32 V and 85 C. A block can also fail where these split, so we run each block's shortest "
        "testbench at four crossings of the ranges. Passives are typical unless the case names them.")
    lines += rst_table(["Case", "Transistors", "Supply (V)", "Temperature (C)", "Passives", "What it shows"],
                       [[case["name"], case["process"], f"{case['vdd']:g}", f"{case['temp']:g}", case["passives"],
                         case["about"]] for case in CROSSINGS])
    lines += rst_table(["Block", "Testbench"], [[block, bench] for block, bench in BLOCKS])
    lines += paragraph(
        "The crossings are corners of a configuration that the script writes to build/recorded/crossings.toml, "
        "which includes the project's own. Each row is held to its limit at every crossing, including the "
        "rows that the specification holds at the typical corner only. The filter is simulated "
        f"{netlist_words(config, 'ac')}.")
    lines += generated("crossings", runs)
    lines += heading("Rows at each crossing")
    lines += rst_table(["Row", "Testbench", "Limit", *(case["name"] for case in CROSSINGS)], table)
    lines += summary_lines(missed, runs, "Every row is met at every crossing.", unmeasured)
    if figures:
        lines += heading("Other figures")
        lines += paragraph("The figures that the testbenches printed beside their rows, at each crossing:")
        lines += rst_table(["Figure", "Testbench", *(case["name"] for case in CROSSINGS)], figures)
    lines += failure_lines(runs)
    write_page("crossings.rst", lines)
    return not missed and not unmeasured and not any(run.failures() for run in runs)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("target", choices=["input-cm", "testpath-slow", "crossings"])
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    OUT.mkdir(parents=True, exist_ok=True)
    target = {"input-cm": input_cm, "testpath-slow": testpath_slow, "crossings": crossings}[args.target]
    try:
        passed = target(args.jobs)
    except ResultsError as error:
        print(f"recorded_runs: {error}", file=sys.stderr)
        return 1
    if not passed:
        print(f"recorded_runs: {args.target} has misses or failed runs; see its page in doc/", file=sys.stderr)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
