"""THD of the thd bench's output in every mode over the last eight periods of each tone."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from nectune import measure, rawfile  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    names = {"hi": "thd_dbc", "lo": "thd_lo_dbc", "mid": "thd_mid_dbc"}
    modes = (folder / "thd_modes.txt").read_text().split()
    if modes not in (["hi", "lo"], ["mid"]):
        raise SystemExit(f"thd_modes.txt names the modes {modes}, expected hi lo or mid")
    for mode in modes:
        name = names[mode]
        f0 = float((folder / f"thd_f0_{mode}.txt").read_text().split()[0])
        plot = rawfile.find_plot(rawfile.read_raw(folder / f"thd_{mode}.raw"), "Transient")
        thd = measure.thd_dbc(plot.data["time"], plot.data["vod"], f0, harmonics=5, periods=8)
        tag = "" if mode == "hi" else f"_{mode}"
        print(f"tone{tag}_mhz = {f0 / 1e6:.6g}")
        print(f"{name} = {thd:.6g}")


if __name__ == "__main__":
    main()
