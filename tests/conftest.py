import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

# lets a bare `pytest` find the nectune package without installing it
sys.path.insert(0, str(ROOT))


def run_case(deck, folder):
    """Run a deck from tests/cases in batch mode inside folder, where its raw files land."""
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return pathlib.Path(folder)


@pytest.fixture(scope="session")
def rc_lowpass(tmp_path_factory):
    folder = run_case("rc_lowpass.sp", tmp_path_factory.mktemp("rc_lowpass"))
    return {kind: folder / f"rc_{kind}.raw" for kind in ("binary", "ascii")}


@pytest.fixture(scope="session")
def third_harmonic(tmp_path_factory):
    return run_case("third_harmonic.sp", tmp_path_factory.mktemp("third_harmonic")) / "third_harmonic.raw"
