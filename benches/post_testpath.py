"""Tester-path cutoff after reference subtraction at the end settings, and test mux off-isolation."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from nectune import measure, rawfile  # noqa: E402

SETTINGS = ("hi0", "hi15", "mid0", "mid15", "lo0", "lo15")
ISO_FREQ = 500e6


def plot_of(folder, name):
    path = folder / f"tp_{name}.raw"
    plots = rawfile.read_raw(path)
    if len(plots) != 1:
        raise SystemExit(f"{path.name} holds {len(plots)} plots, expected 1")
    return plots[0]


def sweep(folder, name):
    plot = plot_of(folder, name)
    return plot.data["frequency"].real, plot.data["vod"]


def point(folder, name, vector="vod"):
    plot = plot_of(folder, f"iso_{name}")
    freq = plot.data["frequency"].real
    if len(freq) != 1 or abs(freq[0] / ISO_FREQ - 1) > 1e-9:
        raise SystemExit(f"tp_iso_{name}.raw is not one point at {ISO_FREQ:g} Hz")
    return complex(plot.data[vector][0])


def reference_level(folder, setting):
    """The level the tester set on refp and refn, and the filter output's own, in volts."""
    plot = plot_of(folder, f"level_{setting}")
    if plot.points != 1:
        raise SystemExit(f"tp_level_{setting}.raw holds {plot.points} points, expected 1")
    return float(plot["level"][0].real), float(plot["out_cm"][0].real)


def deembed_errors(folder):
    errors = []
    for setting in SETTINGS:
        level, out_cm = reference_level(folder, setting)
        print(f"ref_level_{setting}_v = {level:.6g}")
        print(f"ref_level_err_{setting}_mv = {1e3 * (level - out_cm):.6g}")

        freq_core, core = sweep(folder, f"core_{setting}")
        freq_main, main_path = sweep(folder, f"main_{setting}")
        freq_ref, reference = sweep(folder, f"ref_{setting}")

        tester = measure.deembed(freq_main, main_path, freq_ref, reference)
        fc_core = measure.cutoff(freq_core, core)
        fc_tester = measure.cutoff(freq_main, tester)
        error = 100 * abs(fc_tester / fc_core - 1)
        errors.append(error)

        print(f"fc_core_{setting}_mhz = {fc_core / 1e6:.6g}")
        print(f"fc_tester_{setting}_mhz = {fc_tester / 1e6:.6g}")
        print(f"deembed_err_{setting}_pct = {error:.6g}")
    return errors


def isolation(folder):
    """Each channel's gain when selected over its worst leakage when off, in dB."""
    pad = {name: point(folder, name) for name in (
        "byp_on", "byp_off0", "byp_off2", "byp_none",
        "tap_on", "tap_off2", "tap_none",
        "cm_on", "cm_off0", "cm_off1", "cm_none")}

    # A pin drives more than one channel, so what the selected channel carries on its own is
    # subtracted: its gain, taken with it selected, times its input in the off run. The bypass
    # input also feeds the filter, which converts a little of a differential input to common
    # mode (seen on vcm) and of a common-mode input to differential (seen on the tap). The
    # drawn input transconductor's two gates do not load the pins exactly alike, so a
    # common-mode input also leaves a small difference on the pins (seen by the bypass).
    tap_gain = pad["tap_on"] / point(folder, "tap_on", "tap")
    cm_gain = pad["cm_on"] / point(folder, "cm_on", "cmd")
    bypass_gain = pad["byp_on"] / point(folder, "byp_on", "vin")
    leak_tap = [pad["tap_off2"] - pad["byp_off2"] - cm_gain * point(folder, "tap_off2", "cmd"),
                pad["tap_none"] - pad["byp_none"]]
    leak_cm = [pad["cm_off0"] - tap_gain * point(folder, "cm_off0", "tap"),
               pad["cm_off1"] - bypass_gain * point(folder, "cm_off1", "vin"), pad["cm_none"]]

    leaks = {
        "bypass": (pad["byp_on"], [pad["byp_off0"], pad["byp_off2"], pad["byp_none"]]),
        "tap": (pad["tap_on"], leak_tap),
        "cm": (pad["cm_on"], leak_cm),
    }
    figures = []
    for channel, (selected, off) in leaks.items():
        iso = measure.gain_db(selected) - measure.worst([measure.gain_db(h) for h in off], "max")
        figures.append(iso)
        print(f"iso_{channel}_db = {iso:.6g}")
    return figures


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    errors = deembed_errors(folder)
    isos = isolation(folder)
    print(f"deembed_err_pct = {measure.worst(errors, 'max'):.6g}")
    print(f"iso_db = {measure.worst(isos, 'min'):.6g}")


if __name__ == "__main__":
    main()
