"""Model bench: block simulations at the corner, the model, and the filter's own ac sweep."""
import glob
import json
import math
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from nectune import measure, model, rawfile  # noqa: E402

SETTINGS = {f"{mode}{code}": (mode, code) for mode in model.MODES for code in (0, 15)}
NOISE_BLOCKS = ("gm", "cml", "cmload", "gdq1", "gdq2", "sense", "cap0", "cap15")
CURVES = ("gm", "cml", "cmload", "gdq1", "gdq2")
LOADS = ("cml", "cmload", "gdq1", "gdq2", "tap", "sense")
# the test path's tables and the vectors of the block runs that hold them
TEST_TABLES = {"tap_test": "y_tap_test", "reference_tap": "y_reference_tap",
               "main_path": "main_path", "reference_path": "reference_path"}
THD_VPPD = 0.15


class BenchError(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


# ngspice runs

def write_spiceinit(folder):
    kit = pathlib.Path(environment("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    models = sorted(glob.glob(str(kit / "*.osdi")))
    if not models:
        raise BenchError(f"no OSDI models in {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in models]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def deck(source, header, netlist):
    """A bench deck with the corner's header and the configured cells in front of its body."""
    title, _, body = (ROOT / source).read_text().partition("\n")
    body = body.replace("$ROOT", str(ROOT))
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def mismatch_header(header):
    """The corner's header with the kit's mismatch section of each device library."""
    text = pathlib.Path(header).read_text()
    lines = []
    for line in text.splitlines():
        words = line.split()
        if (len(words) == 3 and words[0].lower() == ".lib"
                and words[2].split("_")[0] in ("mos", "res", "cap", "hbt")
                and not words[2].endswith("_mismatch")):
            line = f"{line}_mismatch"
        lines.append(line)
    mismatched = "\n".join(lines) + "\n"
    if mismatched.count("_mismatch") < 4:
        raise BenchError(f"{header}: expected MOS, resistor, capacitor and HBT libraries")
    return mismatched


def start(folder, name, text):
    path = folder / f"{name}.sp"
    path.write_text(text)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish(folder, name, process, done=None):
    """Wait for one ngspice run, and fail unless it ended cleanly and printed `done = 1`."""
    code = process.wait()
    if code != 0:
        raise BenchError(f"ngspice stopped on {name}.sp (exit {code}); see {name}.log")
    if done and f"{done} = 1" not in (folder / f"{name}.log").read_text():
        raise BenchError(f"an analysis of {name}.sp failed; see {name}.log")


def run(folder, name, text, done=None):
    finish(folder, name, start(folder, name, text), done)


def only_plot(path):
    plots = rawfile.read_raw(path)
    if len(plots) != 1:
        raise BenchError(f"{path.name} holds {len(plots)} plots, expected 1")
    return plots[0]


# block parameters

def mode_parameters(folder, mode):
    plot = only_plot(folder / f"y_{mode}.raw")
    freq = plot["frequency"].real

    def conductance(name):
        return float(plot[name][0].real)

    def capacitance(name, at):
        return float(model.log_interpolate(freq, plot[name], at).imag / (2 * math.pi * at))

    def load(name, at):
        """Conductance at the lowest frequency, and the rest at `at` as C with its series R."""
        g = conductance(name)
        rest = 1 / (model.log_interpolate(freq, plot[name], at) - g)
        return {"g": g, "c": float(-1 / (2 * math.pi * at * rest.imag)), "r": float(rest.real)}

    # capacitances at the code-0 pole frequency, found from a first guess at 100 MHz
    gm = conductance("y21")
    node = sum(capacitance(name, 1e8) for name in ("y22", "y22", "y11", "y_cml", "y_cap0"))
    fit = gm / (2 * math.pi * node)

    c_gd = -capacitance("y12", fit)
    lagging = model.log_interpolate(freq, plot["y21"], fit) + 2j * math.pi * fit * c_gd
    excess = -math.atan2(lagging.imag, lagging.real)
    fp_hz = fit / math.tan(excess) if excess > 0 else 1e15
    # In middle and low mode the inner rails' capacitance bypasses the degeneration, so y21 leads.
    # That phase advance is kept as a zero, because it lowers Q and the code-0 cutoff by up to
    # 7 percent.
    fz_hz = fit / math.tan(-excess) if excess < 0 else 1e15

    parameters = {
        "fit_hz": fit,
        "gm": {"gm": gm, "fp_hz": fp_hz, "fz_hz": fz_hz, "go": conductance("y22"), "c_out": capacitance("y22", fit),
               "g_in": conductance("y11"), "c_in": capacitance("y11", fit), "c_gd": c_gd},
        "loads": {name: load(f"y_{name}", fit) for name in LOADS},
        "caps": [],
    }

    # test path as tables: both taps' input admittances, and each path from its tap's input to the pads
    for name, vector in TEST_TABLES.items():
        parameters[name] = {"freq": freq.tolist(), "re": plot[vector].real.tolist(),
                            "im": plot[vector].imag.tolist()}

    # each array code at its own pole frequency, because the bits' switches make C fall with f
    others = node - capacitance("y_cap0", 1e8)
    for code in model.CODES:
        guess = gm / (2 * math.pi * (others + capacitance(f"y_cap{code}", 1e8)))
        parameters["caps"].append(load(f"y_cap{code}", guess))

    # noise: ngspice gives the root density of i_p - i_n, and the node sees half of it
    noise = {}
    for block in NOISE_BLOCKS:
        spectrum = only_plot(folder / f"noise_{mode}_{block}.raw")
        noise["freq"] = spectrum["frequency"].real.tolist()
        noise[block] = ((spectrum["onoise_spectrum"].real / 2) ** 2).tolist()
    parameters["noise"] = noise

    curves = only_plot(folder / f"dc_{mode}.raw")
    # the sweep moves p up and n down by its value, so the pair sees twice that
    parameters["dc"] = {"volts": (2 * curves.data[curves.variables[0]].real).tolist()}
    for name in CURVES:
        parameters["dc"][name] = curves[f"i_{name}"].real.tolist()

    operating = only_plot(folder / f"op_{mode}.raw")
    parameters["hold_v"] = float(operating["v(hold_v)"][0].real)
    return parameters


def mismatch_spread(folder, mode):
    """Relative standard deviation of gm and of the code-0 capacitance over the copies."""
    plot = only_plot(folder / f"mismatch_{mode}.raw")
    gm, cap = [], []
    copy = 1
    while f"i(v.x{copy}.vop)" in plot:
        current = {name: plot[f"i(v.x{copy}.{name})"][0] for name in ("vop", "von", "vcp", "vcn")}
        gm.append(-(current["vop"] - current["von"]).real / 2)
        cap.append(-(current["vcp"] - current["vcn"]).imag / 2)
        copy += 1
    if len(gm) < 16:
        raise BenchError(f"mismatch_{mode}.raw holds {len(gm)} copies, expected at least 16")
    return float(np.std(gm, ddof=1) / np.mean(gm)), float(np.std(cap, ddof=1) / np.mean(cap))


# transistor cutoffs from the filter's own sweep

def transistor_cutoffs(folder):
    cutoffs = {}
    for setting in SETTINGS:
        plot = only_plot(folder / f"ac_{setting}.raw")
        cutoffs[setting] = measure.cutoff(plot["frequency"].real, plot["vod"])
    return cutoffs


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    write_spiceinit(folder)

    # the block runs take longest, so the mismatch copies and the filter run beside them
    blocks = start(folder, "blocks", deck("benches/model_blocks.sp", header, netlist))
    try:
        (folder / "header_mismatch.spice").write_text(mismatch_header(header))
        run(folder, "mismatch", deck("benches/model_mismatch.sp", folder / "header_mismatch.spice", netlist),
            "mismatch_done")
        run(folder, "filter", deck("benches/ac.sp", header, netlist))
    finally:
        finish(folder, "blocks", blocks, "blocks_done")

    table = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
             "modes": {mode: mode_parameters(folder, mode) for mode in model.MODES}}
    parameter_file = folder / "model_parameters.json"
    parameter_file.write_text(json.dumps(table))
    params = model.load_parameters(parameter_file)
    spreads = {mode: mismatch_spread(folder, mode) for mode in model.MODES}
    transistors = transistor_cutoffs(folder)
    cutoffs = model.settings_cutoffs(params)
    predicted = {setting: cutoffs[key] for setting, key in SETTINGS.items()}

    # tuning map and its agreement with the transistors at the end codes
    rows = ["mode,code,model_mhz,transistor_mhz"]
    for mode in model.MODES:
        for code in model.CODES:
            fc = cutoffs[mode, code] / 1e6
            figure(f"fc_{mode}{code}_mhz", fc)
            measured = transistors.get(f"{mode}{code}")
            rows.append(f"{mode},{code},{fc:.6g},{'' if measured is None else f'{measured / 1e6:.6g}'}")
    (folder / "settings.csv").write_text("\n".join(rows) + "\n")
    for setting in SETTINGS:
        figure(f"tr_fc_{setting}_mhz", transistors[setting] / 1e6)
    _, error = model.worst_error_pct(predicted, transistors)
    figure("fc_err_pct", abs(error))

    # overlap of neighbouring modes, as the ac bench takes it from the transistors
    figure("overlap_low_pct", 100 * (cutoffs["lo", 0] / cutoffs["mid", 15] - 1))
    figure("overlap_mid_pct", 100 * (cutoffs["mid", 0] / cutoffs["hi", 15] - 1))

    # noise, linearity and dynamic range at code 0, every mode
    high = params["hi"]
    sense = high.noise["sense"].density[0] / (4 * model.BOLTZMANN * kelvin() * high.loads["sense"].g)
    figure("sense_noise_ratio", sense)
    if not 0.5 < sense < 2:
        raise BenchError(f"the sense resistors make {sense:.3g} times their thermal noise in .noise")
    figure("thd_dbc", model.third_harmonic_dbc(high, 0, THD_VPPD / 2, predicted["hi0"] / 4))
    dynamic = model.dynamic_range_db(high, 0)
    figure("noise_uvrms", dynamic["noise_rms_v"] * 1e6)
    figure("thd40_vppd", dynamic["input_vppd"])
    figure("dr_db", dynamic["dr_db"])
    for mode in ("mid", "lo"):
        figure(f"thd_{mode}_dbc",
               model.third_harmonic_dbc(params[mode], 0, THD_VPPD / 2, predicted[f"{mode}0"] / 4))
        dynamic = model.dynamic_range_db(params[mode], 0)
        figure(f"noise_{mode}0_uvrms", dynamic["noise_rms_v"] * 1e6)
        figure(f"dr_{mode}_db", dynamic["dr_db"])

    # tester's view, raw and with the reference path subtracted, over all 48 settings
    errors = {}
    for mode in model.MODES:
        for code in model.CODES:
            tester = model.tester_cutoffs(params[mode], code)
            errors[mode, code] = {view: abs(100 * (tester[view] / tester["core"] - 1))
                                  for view in ("pad", "deembedded")}
    for setting, key in SETTINGS.items():
        figure(f"deembed_err_{setting}_pct", errors[key]["deembedded"])
    figure("pad_err_pct", max(error["pad"] for error in errors.values()))
    figure("deembed_err_pct", max(error["deembedded"] for error in errors.values()))

    # mismatch
    for mode, (gm_sigma, cap_sigma) in spreads.items():
        figure(f"gm_sigma_{mode}_pct", 100 * gm_sigma)
        figure(f"cap_sigma_{mode}_pct", 100 * cap_sigma)
    for setting, (mode, code) in SETTINGS.items():
        spread = model.cutoff_spread_pct(params[mode], code, *spreads[mode])
        figure(f"fc_sigma_{setting}_pct", spread)
    (folder / "figures.json").write_text(json.dumps(FIGURES, indent=1) + "\n")


FIGURES = {}


def figure(name, value):
    """Print a figure for signoff and keep it for figures.json, which the datasheet reads."""
    FIGURES[name] = float(value)
    print(f"{name} = {value:.6g}")


def kelvin():
    return float(environment("SIGNOFF_TEMP")) + 273.15


if __name__ == "__main__":
    try:
        main()
    except (BenchError, KeyError, model.ModelError, measure.MeasureError, rawfile.RawFileError) as error:
        sys.exit(f"model bench: {error}")
