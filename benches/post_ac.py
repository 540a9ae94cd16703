"""Cutoff, attenuation at twice cutoff and peaking from the ac bench's six sweeps."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from nectune import measure, rawfile  # noqa: E402

SETTINGS = ("hi0", "hi15", "lo0", "lo15", "mid0", "mid15")


def sweep(folder, setting):
    plots = rawfile.read_raw(folder / f"ac_{setting}.raw")
    if len(plots) != 1:
        raise SystemExit(f"ac_{setting}.raw holds {len(plots)} plots, expected 1")
    plot = plots[0]
    return plot.data["frequency"].real, plot.data["vod"]


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    for setting in SETTINGS:
        freq, response = sweep(folder, setting)
        result = measure.response_figures(freq, response)
        figures[setting] = result
        print(f"fc_{setting}_mhz = {result['fc'] / 1e6:.6g}")
        print(f"att_{setting}_db = {result['att_2fc']:.6g}")
        print(f"peak_{setting}_db = {result['peak_db']:.6g}")

    # effective capacitance ratio and mode gm ratio, both from cutoffs
    print(f"cap_ratio = {figures['hi0']['fc'] / figures['hi15']['fc']:.6g}")
    print(f"mode_ratio = {figures['hi0']['fc'] / figures['lo0']['fc']:.6g}")

    # overlap of neighbouring modes, the lower mode's code-0 cutoff over the next one's code-15
    print(f"overlap_low_pct = {(figures['lo0']['fc'] / figures['mid15']['fc'] - 1) * 100:.6g}")
    print(f"overlap_mid_pct = {(figures['mid0']['fc'] / figures['hi15']['fc'] - 1) * 100:.6g}")


if __name__ == "__main__":
    main()
