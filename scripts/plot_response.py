#!/usr/bin/env python3
"""Plot and print the ac bench's six end settings from one run folder."""
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from nectune import measure, rawfile  # noqa: E402

LABELS = {"hi0": "high mode, code 0", "hi15": "high mode, code 15",
          "mid0": "middle mode, code 0", "mid15": "middle mode, code 15",
          "lo0": "low mode, code 0", "lo15": "low mode, code 15"}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_response.py RUN_FOLDER OUTPUT.png")
    folder, output = pathlib.Path(sys.argv[1]), pathlib.Path(sys.argv[2])

    figure, axis = plt.subplots(figsize=(7, 4))
    print(f"{'setting':22} {'fc (MHz)':>10} {'att 2fc (dB)':>13} {'peaking (dB)':>13}")
    for setting, label in LABELS.items():
        plot = rawfile.read_raw(folder / f"ac_{setting}.raw")[0]
        freq, response = plot.data["frequency"].real, plot.data["vod"]
        figures = measure.response_figures(freq, response)
        print(f"{label:22} {figures['fc'] / 1e6:10.1f} {figures['att_2fc']:13.1f} {figures['peak_db']:13.2f}")
        axis.semilogx(freq, measure.gain_db(response), label=f"{label}, fc {figures['fc'] / 1e6:.0f} MHz")

    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("gain (dB)")
    axis.set_ylim(-60, 5)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="lower left")
    axis.set_title("nectunefilter at tt, 1.2 V, 27 C (drawn cells extracted, ac bench)")
    figure.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    main()
