import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402
from results_table import ResultsError  # noqa: E402


def corner_figures(lo0, hi15):
    return {"tr_fc_hi0_mhz": 1000.0, "tr_fc_hi15_mhz": hi15, "tr_fc_lo0_mhz": lo0, "tr_fc_lo15_mhz": 18.0}


def test_tuning_gap_and_overlap():
    lines = datasheet.tuning({"tt": corner_figures(lo0=103.0, hi15=190.0),
                              "slow": corner_figures(lo0=120.0, hi15=100.0)})
    rows = [line for line in lines if line.startswith(("tt", "slow"))]
    assert "103 to 190" in rows[0]
    assert "overlap" in rows[1]


def test_typical_is_the_median_at_tt_and_27_c():
    corners = {"tt": {"temp": 27}}
    items = [{"value": value, "place": {"corner": corner, "temp": temp}}
             for value, corner, temp in ((30.0, "tt", 27), (50.0, "tt", 27), (40.0, "tt", 27),
                                         (10.0, "slow", -40), (90.0, "tt", 85))]
    assert datasheet.typical(items, corners) == 40.0
    assert datasheet.typical(items[::-1], corners) == 40.0
    assert datasheet.typical(items[3:4], corners) is None


def test_model_figures_must_be_complete(tmp_path):
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(ResultsError, match="cannot read"):
        datasheet.model_figures(tmp_path, "tt")
    figures = {f"fc_{mode}{code}_mhz": 1.0 for mode in ("hi", "lo") for code in range(16)}
    del figures["fc_lo7_mhz"]
    (folder / "figures.json").write_text(json.dumps(figures))
    with pytest.raises(ResultsError, match="fc_lo7_mhz"):
        datasheet.model_figures(tmp_path, "tt")
    (folder / "figures.json").write_text("{not json")
    with pytest.raises(ResultsError, match="cannot read"):
        datasheet.model_figures(tmp_path, "tt")
