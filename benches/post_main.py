"""Tone gains of the main bench before and after the pins switch."""
import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from nectune import measure, rawfile  # noqa: E402

LOW_TONE = 2e6
HIGH_TONE = 100e6
# low mode, code 15, settled; then high mode, code 0, 400 ns after the 1.1 us switch
WINDOW_LOW = (0.5e-6, 1.0e-6)
WINDOW_HIGH = (1.5e-6, 2.0e-6)


def gain(plot, tone, window):
    time = plot.data["time"]
    out = measure.tone_phasor(time, plot.data["vod"], tone, *window)
    into = measure.tone_phasor(time, plot.data["vid"], tone, *window)
    return 20 * math.log10(abs(out) / abs(into))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = rawfile.find_plot(rawfile.read_raw(folder / "main.raw"), "Transient")
    low_pass = gain(plot, LOW_TONE, WINDOW_LOW)
    low_stop = gain(plot, HIGH_TONE, WINDOW_LOW)
    print(f"gain_lo_2mhz_db = {low_pass:.6g}")
    print(f"rej_db = {low_pass - low_stop:.6g}")
    print(f"gain_db = {gain(plot, HIGH_TONE, WINDOW_HIGH):.6g}")


if __name__ == "__main__":
    main()
