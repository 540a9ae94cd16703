import json
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "scripts"))
import datasheet  # noqa: E402
from results_table import ResultsError  # noqa: E402


def corner_figures(lo0, mid15, mid0, hi15):
    return {"tr_fc_hi0_mhz": 1000.0, "tr_fc_hi15_mhz": hi15, "tr_fc_mid0_mhz": mid0,
            "tr_fc_mid15_mhz": mid15, "tr_fc_lo0_mhz": lo0, "tr_fc_lo15_mhz": 18.0}


def model_corner(scale=1.0):
    """Every setting of a model run: each mode spans a factor of 5 over the codes, the modes a factor of 3 apart."""
    top = {"hi": 1000.0, "mid": 333.0, "lo": 111.0}
    figures = {f"fc_{mode}{code}_mhz": scale * top[mode] / (1 + code * 4 / 15)
               for mode in top for code in range(16)}
    for mode in top:
        for code in (0, 15):
            figures[f"tr_fc_{mode}{code}_mhz"] = figures[f"fc_{mode}{code}_mhz"]
    return figures


def test_tuning_overlap_and_gap():
    lines = datasheet.tuning({"tt": corner_figures(lo0=110.0, mid15=100.0, mid0=300.0, hi15=200.0),
                              "slow": corner_figures(lo0=95.0, mid15=100.0, mid0=300.0, hi15=200.0)})
    header = lines[1].split()
    assert header.index("Low") < header.index("Middle") < header.index("High")
    rows = [line for line in lines if line.startswith(("tt", "slow"))]
    assert "100 to 300" in rows[0]
    assert rows[0].split()[-2:] == ["10.0", "50.0"]
    assert "-5.0 (gap)" in rows[1]


def test_closest_setting_in_ratio():
    figures = model_corner()
    assert datasheet.closest_setting(figures, 1000) == ("hi", 0, 1000.0)
    mode, code, cutoff = datasheet.closest_setting(figures, 10)
    assert (mode, code) == ("lo", 15)
    assert cutoff == pytest.approx(111.0 / 5)
    # 890 MHz lies nearer hi1 (789.5 MHz) in difference, but nearer hi0 in ratio
    assert datasheet.closest_setting(figures, 890)[:2] == ("hi", 0)


def test_settings_table_has_every_corner_and_wanted_cutoff():
    lines = datasheet.settings_table({"tt": model_corner(), "fast": model_corner(1.3)}, wanted=(25, 500))
    assert "tt, 27 C" in lines[1] and "fast, 85 C" in lines[1]
    rows = [line for line in lines if line[:1].isdigit()]
    assert [row.split()[0] for row in rows] == ["25", "500"]
    assert rows[0].split()[1:] == ["low,", "code", "13,", "24.85", "MHz", "low,", "code", "15,", "28.86", "MHz"]


def test_tuning_plot_is_written(tmp_path):
    output = tmp_path / "tuning.png"
    datasheet.plot_tuning({corner: model_corner(scale) for corner, scale in
                           (("tt", 1.0), ("slow", 0.6), ("fast", 1.3))}, output, "a test run")
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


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
    figures = model_corner()
    (folder / "figures.json").write_text(json.dumps(figures))
    assert datasheet.model_figures(tmp_path, "tt") == figures
    for missing in ("fc_lo7_mhz", "fc_mid3_mhz", "tr_fc_mid15_mhz"):
        damaged = dict(figures)
        del damaged[missing]
        (folder / "figures.json").write_text(json.dumps(damaged))
        with pytest.raises(ResultsError, match=missing):
            datasheet.model_figures(tmp_path, "tt")
    (folder / "figures.json").write_text("{not json")
    with pytest.raises(ResultsError, match="cannot read"):
        datasheet.model_figures(tmp_path, "tt")
