"""THD of nf_gm's output current in low mode from the gmcell bench's transient."""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from nectune import measure, rawfile  # noqa: E402

TONE = 25e6


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    plot = rawfile.find_plot(rawfile.read_raw(folder / "gmcell_lo.raw"), "Transient")
    thd = measure.thd_dbc(plot.data["time"], plot.data["iout"], TONE, harmonics=5, periods=4)
    print(f"thd_cell_lo_dbc = {thd:.6g}")


if __name__ == "__main__":
    main()
