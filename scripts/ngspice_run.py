"""Run a plain ngspice deck against the SG13G2 models, one thread, in a folder of its own."""
import os
import pathlib
import subprocess

PDK = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech" / "ngspice" / "models"
OSDI = PDK / "libs.tech" / "ngspice" / "osdi"

CORNER_LIBS = {
    "tt": ("mos_tt", "res_typ", "cap_typ"),
    "ss": ("mos_ss", "res_wcs", "cap_wcs"),
    "ff": ("mos_ff", "res_bcs", "cap_bcs"),
}


def header(process, temp):
    mos, res, cap = CORNER_LIBS[process]
    return "\n".join([
        f".lib {MODELS}/cornerMOSlv.lib {mos}",
        f".lib {MODELS}/cornerRES.lib {res}",
        f".lib {MODELS}/cornerCAP.lib {cap}",
        f".lib {MODELS}/cornerDIO.lib dio_tt",
        f".temp {temp}",
    ])


def run(deck, folder, name="run"):
    """Write deck into folder, run ngspice in batch mode there and return its output.

    A non-zero exit or an error line raises, since a failed run must never read as a result.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        + "".join(f"osdi {OSDI / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
    )
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation interrupted" in line.lower()]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed in {folder}: {bad[:3] or result.returncode}")
    return log
