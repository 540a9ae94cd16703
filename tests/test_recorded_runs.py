"""scripts/recorded_runs.py: reading the summary lines of `signoff sim`."""
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import recorded_runs  # noqa: E402

# summary lines in the form that signoff sim prints them, with made-up figures
STDOUT = """\
gmcell slow_cold temp=-40.0: gm_hi_ms=5.17, adc_hi=53.6, adc_lo=142.7
gmcell slow_cold temp=-40.0 mismatch: gm_hi_ms=5.13..5.19(sigma 0.02), adc_hi=37.5..67.6(sigma 9.1), adc_lo=-18.7..106.4(sigma 21.9)
ac tt temp=27: fc_hi0_mhz=997.2, cap_ratio=5.24
ac slow temp=-40: ngspice: Error: The operating point could not be simulated successfully.
row cutoff_high, not measured: 1 of 3 runs gave no value
row psrr, not measured: the deck printed no psrr_db
"""


def test_nominal_and_mismatch_lines_are_kept_apart():
    points, ranges, faults, errors = recorded_runs.parse_summaries(STDOUT, ["gmcell", "ac"])
    assert points[("gmcell", "slow_cold temp=-40.0")]["adc_hi"] == "53.6"
    assert ranges[("gmcell", "slow_cold temp=-40.0")]["adc_hi"] == (37.5, 67.6)
    assert ranges[("gmcell", "slow_cold temp=-40.0")]["adc_lo"] == (-18.7, 106.4)
    assert points[("ac", "tt temp=27")]["cap_ratio"] == "5.24"
    assert ("ac", "slow temp=-40") in faults
    # a row whose runs gave no value is seen in its runs; any other unmeasured row is an error
    assert errors == ["row psrr not measured: the deck printed no psrr_db"]


def test_a_mismatch_line_that_is_not_a_range_is_a_failure():
    stdout = "gmcell slow mismatch: 3 of 16 runs gave no value\n"
    points, ranges, faults, _ = recorded_runs.parse_summaries(stdout, ["gmcell"])
    assert not points and not ranges
    assert ("gmcell", "slow mismatch") in faults


class FakeRun(recorded_runs.Run):
    """A Run with its summaries given, without calling signoff."""

    def __init__(self, stdout, benches):
        self.points, self.ranges, self.faults, self.errors = recorded_runs.parse_summaries(stdout, benches)


class FakeConfig:
    corners = {"slow_cold": {"process": "ss", "vdd": 1.08, "temp": -40}}


def test_a_row_with_samples_is_judged_on_its_samples_alone():
    run = FakeRun(STDOUT, ["gmcell"])
    sampled = {"name": "integrator_gain_high_mismatch", "figure": "gmcell.adc_hi", "min": 50, "samples": 16}
    nominal = {"name": "integrator_gain_high", "figure": "gmcell.adc_hi", "min": 50}
    values = run.items(FakeConfig, sampled)
    assert sorted(item["value"] for item in values) == [37.5, 67.6]
    assert recorded_runs.status(sampled, values) == "missed"
    assert [item["value"] for item in run.items(FakeConfig, nominal)] == [53.6]
    assert recorded_runs.status(nominal, run.items(FakeConfig, nominal)) == "met"


def test_the_testpath_page_names_every_end_setting_printed():
    names = ["ref_level_hi0_v", "fc_core_hi0_mhz", "fc_tester_hi0_mhz", "fc_core_hi15_mhz", "fc_core_mid0_mhz",
             "fc_core_mid15_mhz", "fc_core_lo0_mhz", "fc_core_lo15_mhz", "deembed_err_pct", "iso_db"]
    settings = recorded_runs.end_settings(names)
    assert settings == ["hi0", "hi15", "mid0", "mid15", "lo0", "lo15"]
    assert recorded_runs.word_list(settings) == "hi0, hi15, mid0, mid15, lo0 and lo15"


def test_a_cut_summary_is_filled_from_the_run_logs(tmp_path):
    stdout = "testpath slow: fc_core_hi0_mhz=536.62, deembed_err_hi0_pct=0.44528 and 2 more\n"
    points, _, faults, _ = recorded_runs.parse_summaries(stdout, ["testpath"])
    assert not faults
    folder = tmp_path / "spec" / "testpath" / recorded_runs.run_folder("slow")
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("Note: no compatibility mode selected\nlevel = 5.2e-01 from= 3.0e-07\n")
    (folder / "post.log").write_text("fc_core_hi0_mhz = 536.62\ndeembed_err_pct = 0.44528\niso_db = nan\n")
    recorded_runs.fill_cut_summaries(points, tmp_path)
    figures = points[("testpath", "slow")]
    assert figures["deembed_err_pct"] == "0.44528"
    assert figures["iso_db"] == "none"
    assert figures["fc_core_hi0_mhz"] == "536.62"
    assert recorded_runs.MORE not in figures


def test_a_run_folder_is_named_as_signoff_names_it():
    assert recorded_runs.run_folder("slow_cold temp=-40.0") == "slow_cold_temp_-40.0"


def test_a_row_without_figures_is_not_called_met():
    lines = recorded_runs.summary_lines([], [], "Both rows are met at the slow corner.", ["deembed"])
    assert "Both rows are met at the slow corner." not in " ".join(lines)
    assert "* deembed" in lines


def test_a_cut_mismatch_summary_keeps_its_ranges():
    stdout = "gmcell slow mismatch: adc_hi=37.5..67.6(sigma 9.1), adc_mid=42.1..70.2(sigma 8.3) and 4 more\n"
    _, ranges, faults, _ = recorded_runs.parse_summaries(stdout, ["gmcell"])
    assert not faults
    assert ranges[("gmcell", "slow")]["adc_mid"] == (42.1, 70.2)
