"""THD of the thd bench's output over its last eight periods."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from nectune import measure, rawfile  # noqa: E402


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    f0 = float((folder / "thd_f0.txt").read_text().split()[0])
    plot = rawfile.find_plot(rawfile.read_raw(folder / "thd.raw"), "Transient")
    thd = measure.thd_dbc(plot.data["time"], plot.data["vod"], f0, harmonics=5, periods=8)
    print(f"tone_mhz = {f0 / 1e6:.6g}")
    print(f"thd_dbc = {thd:.6g}")


if __name__ == "__main__":
    main()
