import json
import math

import numpy as np
import pytest

from nectune import model
from nectune.measure import cutoff
from nectune.model import ModelError

GM = 2 * math.pi * 1e9 * 1e-12
CAP = 1e-12
Q1, Q2 = 0.5412, 1.3066
IDEAL = {"source_ohms": 1e-3, "next_stage_f": 0.0}


def tabulated(freq, values):
    values = np.asarray(values, dtype=complex)
    return {"freq": list(freq), "re": values.real.tolist(), "im": values.imag.tolist()}


def ideal_table(noise_density=1e-30, sense_density=1e-30, cubic=0.0):
    """Parameter table of a lossless Butterworth: every parasitic zero, damping gm/Q.

    High mode has GM; middle and low mode a third and a ninth of it, with their damping in
    proportion, so each mode's cutoffs are the high mode's over 3 and 9.
    """
    return {"modes": {"hi": ideal_mode(GM, noise_density, sense_density, cubic),
                      "mid": ideal_mode(GM / 3, noise_density, sense_density, cubic / 3),
                      "lo": ideal_mode(GM / 9, noise_density, sense_density, cubic / 9)}}


def ideal_mode(gm, noise_density, sense_density, cubic):
    freq = np.logspace(5, 11, 121).tolist()
    volts = np.linspace(-1, 1, 401)
    zero = {"g": 0.0, "c": 0.0, "r": 0.0}
    quiet = [noise_density] * len(freq)
    return {
        "gm": {"gm": gm, "fp_hz": 1e15, "fz_hz": 1e15, "go": 0.0, "c_out": 0.0, "g_in": 0.0, "c_in": 0.0, "c_gd": 0.0},
        "loads": {"cml": zero, "cmload": zero, "tap": zero, "sense": zero,
                  "gdq1": {"g": gm / Q1, "c": 0.0, "r": 0.0},
                  "gdq2": {"g": gm / Q2, "c": 0.0, "r": 0.0}},
        "caps": [{"g": 0.0, "c": CAP * (1 + code), "r": 0.0} for code in range(16)],
        "dc": {"volts": volts.tolist(), "gm": (gm * volts + cubic * volts ** 3).tolist(),
               "cml": [0.0] * volts.size, "cmload": [0.0] * volts.size,
               "gdq1": (gm / Q1 * volts).tolist(), "gdq2": (gm / Q2 * volts).tolist()},
        "noise": {"freq": freq, **{name: quiet for name in
                                   ("gm", "cml", "cmload", "gdq1", "gdq2", "cap0", "cap15")},
                  "sense": [sense_density] * len(freq)},
        "tap_test": tabulated(freq, np.zeros(len(freq))),
        "reference_tap": tabulated(freq, np.zeros(len(freq))),
        "main_path": tabulated(freq, np.ones(len(freq))),
        "reference_path": tabulated(freq, np.ones(len(freq))),
    }


def ideal(tmp_path, **options):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_table(**options)))
    return model.load_parameters(path)["hi"]


# response

def test_ideal_butterworth_cutoff_and_q(tmp_path):
    params = ideal(tmp_path)
    assert model.cutoff(params, 0, **IDEAL) == pytest.approx(1e9, rel=0.002)
    assert model.cutoff(params, 1, **IDEAL) == pytest.approx(0.5e9, rel=0.002)
    first, second = model.biquad_view(params, 0, next_stage_f=0.0)
    assert first["q"] == pytest.approx(Q1, rel=1e-6)
    assert second["q"] == pytest.approx(Q2, rel=1e-6)
    assert first["f0_hz"] == pytest.approx(1e9, rel=1e-6)


def test_ideal_butterworth_shape(tmp_path):
    params = ideal(tmp_path)
    freq = np.array([1e6, 1e9, 2e9])
    gain = 20 * np.log10(np.abs(model.response(freq, params, 0, **IDEAL)))
    assert gain[0] == pytest.approx(0, abs=1e-3)
    assert gain[1] == pytest.approx(-3.0103, abs=1e-3)
    assert gain[2] == pytest.approx(-10 * math.log10(1 + 2 ** 8), abs=1e-3)


def test_every_setting_of_the_three_modes(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_table()))
    cutoffs = model.settings_cutoffs(model.load_parameters(path), **IDEAL)
    assert len(cutoffs) == 48
    assert cutoffs["mid", 0] == pytest.approx(1e9 / 3, rel=0.002)
    assert cutoffs["mid", 15] == pytest.approx(1e9 / 48, rel=0.002)
    assert cutoffs["lo", 0] == pytest.approx(1e9 / 9, rel=0.002)
    assert cutoffs["hi", 15] == pytest.approx(1e9 / 16, rel=0.002)


def test_excess_phase_as_pole_or_zero():
    values = dict(gm=1e-3, go=0.0, c_out=0.0, g_in=0.0, c_in=0.0, c_gd=0.0)
    s = 2j * math.pi * 1e9
    lagging = model.Transconductor(fp_hz=2e9, fz_hz=1e15, **values).y21(s)
    leading = model.Transconductor(fp_hz=1e15, fz_hz=2e9, **values).y21(s)
    assert np.angle(lagging) == pytest.approx(-math.atan(0.5), abs=1e-5)
    assert np.angle(leading) == pytest.approx(math.atan(0.5), abs=1e-5)
    assert abs(leading) == pytest.approx(1e-3 * math.sqrt(1.25), rel=1e-5)


def test_leading_gm_lowers_cutoff(tmp_path):
    # a phase advance takes Q down, and the cutoff of a Butterworth falls with it
    path = tmp_path / "parameters.json"
    table = ideal_table()
    table["modes"]["lo"]["gm"]["fz_hz"] = 1e9
    path.write_text(json.dumps(table))
    params = model.load_parameters(path)["lo"]
    assert model.cutoff(params, 0, **IDEAL) < 0.9 * 1e9 / 9


def test_output_loss_lowers_cutoff(tmp_path):
    params = ideal(tmp_path)
    loaded = model.cutoff(params, 0, source_ohms=1e-3, next_stage_f=2e-12)
    assert loaded < 0.9 * model.cutoff(params, 0, **IDEAL)


# worst pick

@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_either_order(order):
    keys = ["hi0", "lo15", "hi15"][::order]
    predicted = dict(zip(keys, [105.0, 90.0, 101.0][::order]))
    measured = dict.fromkeys(keys, 100.0)
    key, error = model.worst_error_pct(predicted, measured)
    assert key == "lo15"
    assert error == pytest.approx(-10.0)


def test_worst_error_needs_same_settings():
    with pytest.raises(ModelError):
        model.worst_error_pct({"hi0": 1.0}, {"lo0": 1.0})


# noise and distortion

def test_output_noise_of_a_current_at_the_output(tmp_path):
    density = 1e-22
    params = ideal(tmp_path, sense_density=density)
    # at DC the second biquad's loop turns a current into its output node into i / (gm Q2)
    low = model.output_noise_density(np.array([1e3]), params, 0, **IDEAL)[0]
    assert low == pytest.approx(density / (GM * Q2) ** 2, rel=0.01)


def test_third_harmonic_of_a_cubic():
    volts = np.linspace(-1, 1, 2001)
    curve = model.Curve(volts, 2.0 * volts ** 3 + 0.5 * volts)
    assert curve.third_harmonic(0.5) == pytest.approx(2.0 * 0.5 ** 3 / 4, rel=1e-3)
    with pytest.raises(ModelError, match="beyond"):
        curve.third_harmonic(1.5)


def test_amplitude_at_thd_limit(tmp_path):
    params = ideal(tmp_path, cubic=-0.2 * GM)
    f0 = 0.25e9
    amplitude = model.amplitude_at_thd(params, 0, f0, -40.0)
    assert model.third_harmonic_dbc(params, 0, amplitude, f0) == pytest.approx(-40.0, abs=0.01)
    # third order: 6 dB less drive lowers the THD by 12 dB
    assert model.third_harmonic_dbc(params, 0, amplitude / 2, f0) == pytest.approx(-52.04, abs=0.05)


# de-embedding

def pole(f_hz):
    return lambda freq: 1 / (1 + 1j * freq / f_hz)


def params_with_paths(tmp_path, main=pole(1.5e9), reference=pole(1.5e9),
                      tap_test_f=0.0, reference_tap_f=0.0):
    """Ideal filter with the given test paths, and each tap's input in test as a capacitance."""
    parameters = ideal_table()
    for mode in parameters["modes"].values():
        freq = np.array(mode["main_path"]["freq"])
        mode["main_path"] = tabulated(freq, main(freq))
        mode["reference_path"] = tabulated(freq, reference(freq))
        mode["tap_test"] = tabulated(freq, 2j * math.pi * freq * tap_test_f)
        mode["reference_tap"] = tabulated(freq, 2j * math.pi * freq * reference_tap_f)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters))
    return model.load_parameters(path)["hi"]


def expected_cutoff(params, extra):
    """Cutoff of the mission-mode core times an extra response, outside the model's tester view."""
    freq = model.sweep_grid(params, 0)
    return cutoff(freq, model.response(freq, params, 0) * extra(freq))


def test_reference_subtraction_removes_the_path(tmp_path):
    params = params_with_paths(tmp_path)
    tester = model.tester_cutoffs(params, 0)
    assert tester["core"] == pytest.approx(model.cutoff(params, 0), rel=1e-9)
    assert tester["pad"] < 0.95 * tester["core"]
    assert tester["deembedded"] == pytest.approx(tester["core"], rel=0.003)


def test_reference_path_comes_from_its_own_run(tmp_path):
    # the reference tap at another level adds a pole of 2 GHz that the main path does not have,
    # and its subtraction leaves the inverse of that pole on the tester's view
    params = params_with_paths(tmp_path, reference=lambda freq: pole(1.5e9)(freq) * pole(2e9)(freq))
    tester = model.tester_cutoffs(params, 0)
    expected = expected_cutoff(params, lambda freq: 1 + 1j * freq / 2e9)
    assert expected > 1.02 * tester["core"]
    assert tester["deembedded"] == pytest.approx(expected, rel=1e-3)


def test_main_path_carries_the_test_load(tmp_path):
    params = params_with_paths(tmp_path, tap_test_f=0.2e-12)
    tester = model.tester_cutoffs(params, 0)
    in_test = model.cutoff(params, 0, tap=params.tap_test)
    assert in_test < 0.98 * model.cutoff(params, 0)
    assert tester["core"] == pytest.approx(model.cutoff(params, 0), rel=1e-9)
    assert tester["deembedded"] == pytest.approx(in_test, rel=1e-3)


def test_reference_input_is_loaded_by_the_reference_tap(tmp_path):
    # 3.2 pF against the 50 Ohm source on each side puts a pole near 500 MHz on the reference input
    c = 3.2e-12
    params = params_with_paths(tmp_path, reference_tap_f=c)
    tester = model.tester_cutoffs(params, 0)
    source = 1 / (2 * model.SOURCE_OHMS)
    expected = expected_cutoff(params, lambda freq: 1 + 2j * math.pi * freq * c / source)
    assert expected > 1.02 * tester["core"]
    assert tester["deembedded"] == pytest.approx(expected, rel=1e-3)


# parameter file

def test_missing_parameter_file(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        model.load_parameters(tmp_path / "absent.json")


def test_garbled_parameter_file(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(ideal_table())[:-40])
    with pytest.raises(ModelError, match="not JSON"):
        model.load_parameters(path)


@pytest.mark.parametrize("damage", [
    lambda table: table["modes"].pop("lo"),
    lambda table: table["modes"].pop("mid"),
    lambda table: table["modes"]["mid"]["gm"].pop("gm"),
    lambda table: table["modes"]["hi"]["gm"].pop("fp_hz"),
    lambda table: table["modes"]["lo"]["gm"].pop("fz_hz"),
    lambda table: table["modes"]["lo"]["gm"].update(fz_hz=-1e9),
    lambda table: table["modes"]["hi"]["gm"].update(gm="fast"),
    lambda table: table["modes"]["hi"]["caps"].pop(),
    lambda table: table["modes"]["hi"]["loads"]["gdq1"].update(g=float("nan")),
    lambda table: table["modes"]["hi"]["noise"]["gm"].pop(),
    lambda table: table["modes"]["hi"]["dc"]["volts"].reverse(),
    lambda table: table["modes"]["hi"].pop("reference_path"),
    lambda table: table["modes"]["lo"].pop("tap_test"),
])
def test_damaged_parameter_file(tmp_path, damage):
    table = ideal_table()
    damage(table)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(table).replace("NaN", '"NaN"'))
    with pytest.raises(ModelError):
        model.load_parameters(path)


def test_noise_only_at_the_measured_codes(tmp_path):
    params = ideal(tmp_path)
    with pytest.raises(ModelError, match="code 7"):
        model.output_noise_density(np.array([1e6]), params, 7)
