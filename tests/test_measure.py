import math

import numpy as np
import pytest

from nectune import measure
from nectune.measure import (MeasureError, attenuation_at, cutoff, deembed, gain_db, peaking_db,
                             reference_gain_db, response_figures, thd_dbc, worst)
from nectune.rawfile import find_plot, read_raw

FC = 1e9
SWEEP = np.logspace(7, 10, 3 * 20 + 1)


def butterworth4(freq, fc=FC, gain=1.0):
    """Fourth-order Butterworth low-pass as two biquads, Q = 0.5412 and 1.3066."""
    s = 1j * freq / fc
    h = np.full(len(freq), gain, dtype=complex)
    for k in (1, 3):
        q = 1 / (2 * math.sin(k * math.pi / 8))
        h /= 1 + s / q + s * s
    return h


def biquad(freq, f0, q):
    s = 1j * freq / f0
    return 1 / (1 + s / q + s * s)


# gain

def test_gain_db():
    assert gain_db(10) == pytest.approx(20)
    assert gain_db(-0.5j) == pytest.approx(-6.0206, abs=1e-4)
    assert gain_db(np.array([1, 0.1])) == pytest.approx([0, -20])


@pytest.mark.parametrize("bad", [0, np.nan, [], [1, np.inf]])
def test_gain_db_rejects(bad):
    with pytest.raises(MeasureError):
        gain_db(bad)


def test_reference_gain():
    h = 0.5 * butterworth4(SWEEP)
    assert reference_gain_db(SWEEP, h) == pytest.approx(-6.0206, abs=1e-4)
    assert reference_gain_db(SWEEP, h, f_ref=FC) == pytest.approx(-6.0206 - 3.0103, abs=2e-3)
    with pytest.raises(MeasureError, match="outside"):
        reference_gain_db(SWEEP, h, f_ref=1e6)


# Butterworth response

def test_butterworth_figures():
    figures = response_figures(SWEEP, butterworth4(SWEEP))
    assert figures["fc"] == pytest.approx(FC, rel=0.005)
    assert figures["att_2fc"] == pytest.approx(10 * math.log10(1 + 2 ** 8), abs=0.05)
    assert figures["att_2fc"] == pytest.approx(24.1, abs=0.1)
    assert figures["peak_db"] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_cutoff_moved_by_factor_two_is_caught(scale):
    figures = response_figures(SWEEP, butterworth4(SWEEP, fc=scale * FC))
    assert figures["fc"] == pytest.approx(scale * FC, rel=0.005)
    assert abs(figures["fc"] / FC - 1) > 0.4
    assert attenuation_at(SWEEP, butterworth4(SWEEP, fc=scale * FC), 2 * FC) == pytest.approx(
        10 * math.log10(1 + (2 / scale) ** 8), abs=0.05)


@pytest.mark.parametrize("fc", [1.07e9, 1.13e9, 0.93e9])
def test_cutoff_between_sweep_points(fc):
    assert cutoff(SWEEP, butterworth4(SWEEP, fc=fc)) == pytest.approx(fc, rel=0.001)


def test_cutoff_ignores_flat_gain():
    assert cutoff(SWEEP, butterworth4(SWEEP, gain=7.3)) == pytest.approx(FC, rel=0.005)


def test_cutoff_at_other_drop():
    # |H|^2 = 1 / (1 + (f/fc)^8) is 1 dB down at fc (10^0.1 - 1)^(1/8)
    expected = FC * (10 ** 0.1 - 1) ** (1 / 8)
    assert cutoff(SWEEP, butterworth4(SWEEP), drop_db=1.0) == pytest.approx(expected, rel=0.005)


def test_cutoff_takes_first_crossing():
    # a notch dips below -3 dB at 100 MHz, well before the roll-off
    h = butterworth4(SWEEP) * np.where(np.abs(SWEEP - 1e8) < 2e7, 0.5, 1.0)
    assert cutoff(SWEEP, h) < 0.2 * FC


def test_cutoff_of_highpass_fails():
    highpass = (1j * SWEEP / FC) ** 4 * butterworth4(SWEEP)
    with pytest.raises(MeasureError, match="never falls"):
        cutoff(SWEEP, highpass)


def test_cutoff_with_reference_above_start_fails():
    h = (1j * SWEEP / FC) ** 4 * butterworth4(SWEEP)
    with pytest.raises(MeasureError, match="starts"):
        cutoff(SWEEP, h, f_ref=5e9)


def test_sweep_that_never_crosses_fails():
    short = SWEEP[SWEEP < 0.5 * FC]
    with pytest.raises(MeasureError, match="never falls"):
        cutoff(short, butterworth4(short))
    with pytest.raises(MeasureError, match="never falls"):
        response_figures(short, butterworth4(short))


def test_attenuation_outside_sweep_fails():
    short = SWEEP[SWEEP < 1.5 * FC]
    h = butterworth4(short)
    assert cutoff(short, h) == pytest.approx(FC, rel=0.005)
    with pytest.raises(MeasureError, match="outside"):
        response_figures(short, h)
    with pytest.raises(MeasureError, match="outside"):
        attenuation_at(short, h, 5e6)


def test_attenuation_sign():
    h = butterworth4(SWEEP)
    assert attenuation_at(SWEEP, h, FC) == pytest.approx(3.0103, abs=0.01)
    assert attenuation_at(SWEEP, 1 / h, FC) == pytest.approx(-3.0103, abs=0.01)


# peaking

def test_peaking_of_q2_section():
    freq = np.logspace(7, 10, 3 * 200 + 1)
    q = 2.0
    expected = 20 * math.log10(q / math.sqrt(1 - 1 / (4 * q * q)))
    assert expected == pytest.approx(6.3009, abs=1e-4)
    assert peaking_db(freq, biquad(freq, FC, q)) == pytest.approx(expected, abs=0.005)


def test_peaking_never_negative():
    assert peaking_db(SWEEP, butterworth4(SWEEP)) == 0
    assert peaking_db(SWEEP, biquad(SWEEP, FC, 0.5)) == 0


def test_peaking_against_reference_gain():
    h = 0.25 * biquad(SWEEP, FC, 1 / math.sqrt(2))
    assert peaking_db(SWEEP, h) == pytest.approx(0, abs=1e-9)
    dense = np.logspace(7, 10, 3 * 200 + 1)
    assert peaking_db(dense, 0.25 * biquad(dense, FC, 1.3066)) == pytest.approx(3.0105, abs=0.005)


# de-embedding

def test_deembed_sign_both_orders():
    reference = biquad(SWEEP, 5 * FC, 0.7)
    main = 0.5 * butterworth4(SWEEP) * reference

    main_over_reference = gain_db(deembed(SWEEP, main, SWEEP, reference))
    assert main_over_reference[0] == pytest.approx(-6.0206, abs=1e-3)
    assert np.allclose(main_over_reference, gain_db(0.5 * butterworth4(SWEEP)))

    reference_over_main = gain_db(deembed(SWEEP, reference, SWEEP, main))
    assert reference_over_main[0] == pytest.approx(6.0206, abs=1e-3)
    assert cutoff(SWEEP, deembed(SWEEP, main, SWEEP, reference)) == pytest.approx(FC, rel=0.005)


def test_deembed_keeps_phase():
    delay = np.exp(-2j * np.pi * SWEEP * 1e-10)
    assert np.allclose(deembed(SWEEP, delay, SWEEP, np.ones_like(delay)), delay)


def test_deembed_needs_shared_frequencies():
    h = butterworth4(SWEEP)
    with pytest.raises(MeasureError, match="share"):
        deembed(SWEEP, h, SWEEP * 1.01, h)
    with pytest.raises(MeasureError, match="share"):
        deembed(SWEEP, h, SWEEP[:-1], h[:-1])
    with pytest.raises(MeasureError, match="zero"):
        deembed(SWEEP, h, SWEEP, np.where(SWEEP > FC, 0, h))


# garbled sweeps

def garbled_sweeps():
    h = butterworth4(SWEEP)
    with_nan = h.copy()
    with_nan[10] = np.nan
    falling = SWEEP[::-1]
    repeated = SWEEP.copy()
    repeated[5] = repeated[4]
    return {
        "empty": ([], []),
        "one point": (SWEEP[:1], h[:1]),
        "nan response": (SWEEP, with_nan),
        "nan frequency": (np.where(SWEEP == SWEEP[3], np.nan, SWEEP), h),
        "falling frequency": (falling, h),
        "repeated frequency": (repeated, h),
        "zero frequency": (np.concatenate([[0], SWEEP[1:]]), h),
        "complex frequency": (SWEEP + 1j, h),
        "length mismatch": (SWEEP, h[:-1]),
        "text": (["a", "b"], [1, 2]),
        "zero response": (SWEEP, np.zeros_like(h)),
    }


@pytest.mark.parametrize("case", list(garbled_sweeps()))
@pytest.mark.parametrize("measure", [
    lambda freq, h: reference_gain_db(freq, h),
    lambda freq, h: cutoff(freq, h),
    lambda freq, h: attenuation_at(freq, h, 2e9),
    lambda freq, h: peaking_db(freq, h),
    lambda freq, h: response_figures(freq, h),
    lambda freq, h: gain_db(deembed(freq, h, SWEEP, butterworth4(SWEEP))),
    lambda freq, h: deembed(SWEEP, butterworth4(SWEEP), freq, h),
], ids=["reference", "cutoff", "attenuation", "peaking", "figures", "deembed_main", "deembed_ref"])
def test_garbled_sweep_fails(case, measure):
    freq, h = garbled_sweeps()[case]
    with pytest.raises(MeasureError):
        measure(freq, h)


def test_ngspice_complex_frequency_is_accepted():
    assert cutoff(SWEEP + 0j, butterworth4(SWEEP)) == pytest.approx(FC, rel=0.005)


@pytest.mark.parametrize("drop", [0, -3, np.nan])
def test_bad_drop_fails(drop):
    with pytest.raises(MeasureError, match="drop"):
        cutoff(SWEEP, butterworth4(SWEEP), drop_db=drop)


# THD

F0 = 125e6


def transient(amplitudes, periods=12, seed=1, steps_per_period=100, f0=F0):
    """Irregular time steps as a simulator takes them, with a DC level and phases."""
    rng = np.random.default_rng(seed)
    period = 1 / f0
    steps = rng.uniform(0.3, 1.0, size=int(periods * steps_per_period * 1.6)) * period / steps_per_period
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= periods * period]
    v = np.full(len(time), 0.6)
    for harmonic, amplitude in amplitudes.items():
        v += amplitude * np.sin(2 * np.pi * harmonic * f0 * time + 0.3 * harmonic)
    return time, v


@pytest.mark.parametrize("ratio, expected", [(0.01, -40.0), (0.1, -20.0), (0.001, -60.0)])
def test_thd_of_third_harmonic(ratio, expected):
    time, v = transient({1: 0.075, 3: 0.075 * ratio})
    assert thd_dbc(time, v, F0, periods=8) == pytest.approx(expected, abs=0.2)


def test_thd_sums_harmonic_powers():
    time, v = transient({1: 0.075, 2: 0.00075, 3: 0.00075})
    assert thd_dbc(time, v, F0, periods=8) == pytest.approx(10 * math.log10(2e-4), abs=0.2)


def test_thd_counts_only_requested_harmonics():
    time, v = transient({1: 0.075, 3: 0.00075, 7: 0.00375})
    assert thd_dbc(time, v, F0, harmonics=5, periods=8) == pytest.approx(-40, abs=0.2)
    assert thd_dbc(time, v, F0, harmonics=7, periods=8) == pytest.approx(
        10 * math.log10(1e-4 + 25e-4), abs=0.2)


def test_thd_uses_only_the_last_periods():
    # a strongly distorted start-up is left out of the window
    time, v = transient({1: 0.075, 3: 0.00075})
    v = np.where(time < 3 / F0, np.clip(v, 0.55, 0.65), v)
    assert thd_dbc(time, v, F0, periods=8) == pytest.approx(-40, abs=0.2)
    assert thd_dbc(time, v, F0, periods=11) > -30


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_thd_with_fundamental_off_by_two_fails(scale):
    time, v = transient({1: 0.075, 3: 0.00075})
    with pytest.raises(MeasureError, match="fundamental"):
        thd_dbc(time, v, scale * F0, periods=4)


def test_thd_record_too_short_fails():
    time, v = transient({1: 0.075, 3: 0.00075}, periods=5)
    with pytest.raises(MeasureError, match="periods"):
        thd_dbc(time, v, F0, periods=8)


@pytest.mark.parametrize("periods", [1, 2, 4.5, np.nan, None])
def test_thd_too_few_periods_fails(periods):
    time, v = transient({1: 0.075, 3: 0.00075})
    with pytest.raises(MeasureError, match="periods"):
        thd_dbc(time, v, F0, periods=periods)


def test_thd_non_monotonic_time_fails():
    time, v = transient({1: 0.075, 3: 0.00075})
    swapped = time.copy()
    swapped[-50], swapped[-49] = swapped[-49], swapped[-50]
    with pytest.raises(MeasureError, match="rising"):
        thd_dbc(swapped, v, F0, periods=8)
    repeated = time.copy()
    repeated[-50] = repeated[-49]
    with pytest.raises(MeasureError, match="rising"):
        thd_dbc(repeated, v, F0, periods=8)


def test_thd_coarse_time_steps_fail():
    time, v = transient({1: 0.075, 3: 0.00075}, steps_per_period=25)
    with pytest.raises(MeasureError, match="time step"):
        thd_dbc(time, v, F0, periods=8)


def test_thd_zero_fundamental_fails():
    time, v = transient({3: 0.075})
    with pytest.raises(MeasureError, match="fundamental"):
        thd_dbc(time, v, F0, periods=8)
    with pytest.raises(MeasureError, match="fundamental"):
        thd_dbc(time, np.full(len(time), 0.6), F0, periods=8)


def test_thd_pure_sine_is_far_below():
    time, v = transient({1: 0.075})
    assert thd_dbc(time, v, F0, periods=8) < -90


@pytest.mark.parametrize("f0", [0, -F0, np.nan, "fast"])
def test_thd_bad_fundamental_frequency_fails(f0):
    time, v = transient({1: 0.075})
    with pytest.raises(MeasureError, match="fundamental"):
        thd_dbc(time, v, f0, periods=8)


def test_thd_garbled_record_fails():
    time, v = transient({1: 0.075})
    with_nan = v.copy()
    with_nan[-10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        thd_dbc(time, with_nan, F0, periods=8)
    with pytest.raises(MeasureError, match="empty"):
        thd_dbc([], [], F0)
    with pytest.raises(MeasureError, match="points"):
        thd_dbc(time, v[:-1], F0, periods=8)
    for harmonics in (1, 2.5, np.inf, "5"):
        with pytest.raises(MeasureError, match="harmonics"):
            thd_dbc(time, v, F0, harmonics=harmonics, periods=8)


# simulated records

def test_cutoff_of_simulated_rc(rc_lowpass):
    ac = find_plot(read_raw(rc_lowpass["binary"]), "AC")
    freq, h = ac["frequency"], ac["v(out)"] / ac["v(in)"]
    pole = 1 / (2 * math.pi * 1e3 * 159.155e-12)
    figures = response_figures(freq, h)
    assert figures["fc"] == pytest.approx(pole, rel=0.005)
    assert figures["att_2fc"] == pytest.approx(10 * math.log10(5), abs=0.02)
    assert figures["peak_db"] == 0


def test_thd_of_simulated_record(third_harmonic):
    tran = read_raw(third_harmonic)[0]
    assert thd_dbc(tran["time"], tran["v(out)"], F0, periods=8) == pytest.approx(-40, abs=0.2)


# worst case

@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_worst_in_every_order(values):
    assert worst(values, "min") == 1.0
    assert worst(values, "max") == 3.0
    assert worst(values[::-1], "min") == 1.0
    assert worst(values[::-1], "max") == 3.0


def test_worst_of_negative_figures():
    assert worst([-40.5, -38.2], "max") == -38.2
    assert worst([-38.2, -40.5], "max") == -38.2
    assert worst([-38.2, -40.5], "min") == -40.5
    assert worst([-40.5, -38.2], "min") == -40.5


def test_worst_takes_any_iterable():
    assert worst((value for value in [5, 4]), "min") == 4


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf, 1.0], ["x"]])
def test_worst_rejects_bad_values(values):
    with pytest.raises(MeasureError):
        worst(values, "min")


@pytest.mark.parametrize("sense", ["minimum", "", None, "MIN"])
def test_worst_rejects_bad_sense(sense):
    with pytest.raises(MeasureError, match="sense"):
        worst([1.0, 2.0], sense)


# tone phasor

def _two_tones(time):
    return 0.3 * np.cos(2 * np.pi * 2e6 * time + 0.4) + 0.02 * np.sin(2 * np.pi * 100e6 * time)


def test_tone_phasor_separates_two_tones():
    time = np.linspace(0, 2e-6, 80001)
    signal = _two_tones(time)
    low = measure.tone_phasor(time, signal, 2e6, 1e-6, 2e-6)
    high = measure.tone_phasor(time, signal, 100e6, 1e-6, 2e-6)
    assert abs(low) == pytest.approx(0.3, rel=1e-4)
    assert abs(high) == pytest.approx(0.02, rel=1e-3)
    assert 20 * np.log10(abs(low) / abs(high)) == pytest.approx(23.52, abs=0.01)


def test_tone_phasor_catches_a_tone_at_twice_its_frequency():
    time = np.linspace(0, 1e-6, 40001)
    signal = 0.1 * np.sin(2 * np.pi * 20e6 * time)
    assert abs(measure.tone_phasor(time, signal, 10e6, 0, 1e-6)) < 1e-6
    assert abs(measure.tone_phasor(time, signal, 20e6, 0, 1e-6)) == pytest.approx(0.1, rel=1e-4)


@pytest.mark.parametrize("start, stop", [(0.1e-6, 0.95e-6), (-1e-6, 0.5e-6), (0.5e-6, 0.5e-6)])
def test_tone_phasor_refuses_a_bad_window(start, stop):
    time = np.linspace(0, 1e-6, 4001)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, np.sin(2 * np.pi * 10e6 * time), 10e6, start, stop)


def test_tone_phasor_refuses_garbled_input():
    time = np.linspace(0, 1e-6, 4001)
    signal = np.sin(2 * np.pi * 10e6 * time)
    signal[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time, signal, 10e6, 0, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tone_phasor(time[:-1], signal[:10], 10e6, 0, 1e-6)
