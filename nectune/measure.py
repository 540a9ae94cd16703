"""Figures of a filter response and a transient: cutoff, attenuation, peaking, THD, de-embedding."""
import math

import numpy as np
from scipy.interpolate import CubicSpline


class MeasureError(ValueError):
    pass


BUTTERWORTH_DROP_DB = 3.0103
MIN_PERIODS = 3
# Transient steps must resolve the highest harmonic counted with this many points a period,
# because the spline resampling error grows with the fourth power of the step.
STEPS_PER_HARMONIC_PERIOD = 8


# input checks

def _finite_array(values, what, dtype):
    try:
        array = np.asarray(values, dtype=dtype)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} must be one-dimensional, got shape {array.shape}")
    if array.size == 0:
        raise MeasureError(f"{what} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds a non-finite value")
    return array


def _frequencies(freq):
    """Return a real, positive, strictly rising frequency axis.

    ngspice stores the frequency of an ac plot as complex, so a zero imaginary part is accepted.
    """
    freq = _finite_array(freq, "frequency", np.complex128)
    if np.any(freq.imag != 0):
        raise MeasureError("frequency has an imaginary part")
    freq = freq.real
    if np.any(freq <= 0):
        raise MeasureError("frequency must be positive")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency is not strictly rising")
    return freq


def _sweep(freq, h):
    freq = _frequencies(freq)
    h = _finite_array(h, "response", np.complex128)
    if len(h) != len(freq):
        raise MeasureError(f"{len(freq)} frequencies but {len(h)} response points")
    if len(freq) < 2:
        raise MeasureError("a sweep needs at least two points")
    return freq, h


def _gain_curve(freq, gain):
    """Gain in dB against log frequency as a cubic spline through every sweep point."""
    return CubicSpline(np.log(freq), gain)


def _gain_at(freq, gain, f, what):
    if not (math.isfinite(f) and freq[0] <= f <= freq[-1]):
        raise MeasureError(f"{what} {f:g} Hz is outside the sweep ({freq[0]:g} to {freq[-1]:g} Hz)")
    return float(_gain_curve(freq, gain)(math.log(f)))


def _whole(value, what, least):
    number = isinstance(value, (int, float, np.integer, np.floating)) and not isinstance(value, bool)
    if not (number and math.isfinite(value) and value == int(value) and value >= least):
        raise MeasureError(f"{what} must be a whole number of at least {least}, got {value!r}")
    return int(value)


# ac response

def gain_db(h):
    """20 log10 |h|, for a scalar or an array."""
    scalar = np.ndim(h) == 0
    magnitude = np.abs(_finite_array(np.atleast_1d(h), "response", np.complex128))
    if np.any(magnitude == 0):
        raise MeasureError("response is zero, its gain in dB is not finite")
    gain = 20 * np.log10(magnitude)
    return float(gain[0]) if scalar else gain


def reference_gain_db(freq, h, f_ref=None):
    """Low-frequency gain: at the lowest point, or interpolated at f_ref."""
    freq, h = _sweep(freq, h)
    gain = gain_db(h)
    if f_ref is None:
        return float(gain[0])
    return _gain_at(freq, gain, float(f_ref), "reference frequency")


def cutoff(freq, h, drop_db=BUTTERWORTH_DROP_DB, f_ref=None):
    """First frequency where the gain has fallen drop_db below the reference gain.

    The crossing is bracketed by the sweep points and then solved on a cubic spline of the
    gain in log frequency, which is within 0.01 percent on a Butterworth edge at 20 points a decade.
    """
    if not (math.isfinite(drop_db) and drop_db > 0):
        raise MeasureError(f"drop_db must be positive, got {drop_db}")
    freq, h = _sweep(freq, h)
    gain = gain_db(h)
    target = reference_gain_db(freq, h, f_ref) - drop_db

    if gain[0] <= target:
        raise MeasureError(f"response starts {target - gain[0]:.3g} dB below the {drop_db:g} dB point")
    below = np.nonzero(gain <= target)[0]
    if below.size == 0:
        lowest = target + drop_db - gain.min()
        raise MeasureError(f"response never falls {drop_db:g} dB below its reference "
                           f"(at most {lowest:.3g} dB down, at {freq[gain.argmin()]:g} Hz)")
    index = below[0]
    if gain[index] == target:
        return float(freq[index])

    low, high = math.log(freq[index - 1]), math.log(freq[index])
    roots = [root for root in _gain_curve(freq, gain).solve(target, extrapolate=False)
             if low <= root <= high]
    if not roots:
        raise MeasureError(f"no crossing found between {freq[index - 1]:g} and {freq[index]:g} Hz")
    return float(math.exp(min(roots)))


def attenuation_at(freq, h, f):
    """Reference gain minus the gain at f, positive for attenuation."""
    freq, h = _sweep(freq, h)
    gain = gain_db(h)
    return float(gain[0] - _gain_at(freq, gain, float(f), "frequency"))


def peaking_db(freq, h):
    """Highest gain of the sweep above the reference gain, zero for a falling response.

    The peak is read at the sweep points, so the sweep must be dense enough near it
    (100 points a decade read a Q of 2 about 0.003 dB low).
    """
    freq, h = _sweep(freq, h)
    gain = gain_db(h)
    return float(max(gain.max() - gain[0], 0.0))


def response_figures(freq, h):
    """Cutoff, attenuation at twice cutoff and peaking of one low-pass sweep."""
    fc = cutoff(freq, h)
    return {
        "fc": fc,
        "att_2fc": attenuation_at(freq, h, 2 * fc),
        "peak_db": peaking_db(freq, h),
    }


def deembed(freq_main, h_main, freq_ref, h_ref):
    """Main path divided by the reference path, on the main sweep (main minus reference in dB)."""
    freq_main, h_main = _sweep(freq_main, h_main)
    freq_ref, h_ref = _sweep(freq_ref, h_ref)
    if len(freq_main) != len(freq_ref) or not np.allclose(freq_main, freq_ref, rtol=1e-9, atol=0):
        raise MeasureError("main and reference sweeps do not share their frequencies")
    if np.any(h_ref == 0):
        raise MeasureError("reference response is zero at some frequency")
    return h_main / h_ref


# transient

def thd_dbc(time, v, f0, harmonics=5, periods=MIN_PERIODS):
    """THD in dBc over the last whole periods of a transient, harmonics 2 to harmonics.

    The record is resampled by a cubic spline onto a uniform grid that spans exactly
    periods of f0, so the FFT is coherent and needs no window.
    """
    time = _finite_array(time, "time", np.float64)
    v = _finite_array(v, "signal", np.float64)
    if len(time) != len(v):
        raise MeasureError(f"{len(time)} time points but {len(v)} signal points")
    try:
        f0 = float(f0)
    except (TypeError, ValueError):
        raise MeasureError(f"fundamental frequency {f0!r} is not a number") from None
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"fundamental frequency must be positive, got {f0}")
    harmonics = _whole(harmonics, "harmonics", 2)
    periods = _whole(periods, "periods", MIN_PERIODS)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly rising")

    period = 1.0 / f0
    start = time[-1] - periods * period
    if start < time[0] - 1e-9 * period:
        raise MeasureError(f"record spans {(time[-1] - time[0]) / period:.3g} periods, "
                           f"{periods} are needed")
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    largest_step = float(np.max(np.diff(time[first:])))
    step_limit = period / (harmonics * STEPS_PER_HARMONIC_PERIOD)
    if largest_step > step_limit:
        raise MeasureError(f"time step up to {largest_step:.3g} s, above {step_limit:.3g} s "
                           f"needed to resolve harmonic {harmonics}")

    samples_per_period = 2 ** math.ceil(math.log2(max(64, 4 * harmonics)))
    count = periods * samples_per_period
    uniform = start + np.arange(count) * (periods * period / count)
    uniform = np.clip(uniform, time[0], time[-1])
    # a few points ahead of the window keep the spline's end condition out of it
    first = max(first - 3, 0)
    resampled = CubicSpline(time[first:], v[first:])(uniform)

    spectrum = np.abs(np.fft.rfft(resampled)[1:]) ** 2
    fundamental = spectrum[periods - 1]
    harmonic_power = sum(spectrum[k * periods - 1] for k in range(2, harmonics + 1))
    # A fundamental that carries less than half of the signal power means a wrong f0
    # or a broken record, and its THD would mean nothing.
    if not fundamental > 0.5 * np.sum(spectrum):
        raise MeasureError(f"no dominant fundamental at {f0:g} Hz in the signal")
    if harmonic_power == 0:
        raise MeasureError("harmonic power is exactly zero, THD in dBc is not finite")
    return float(10 * math.log10(harmonic_power / fundamental))


def tone_phasor(time, v, f, start, stop, points_per_period=64):
    """Complex amplitude of the tone at f over the window start to stop.

    The window must hold a whole number of periods of f, so tones at other whole multiples
    of 1 / (stop - start) fall out of the single-bin DFT.
    """
    time = _finite_array(time, "time", np.float64)
    v = _finite_array(v, "signal", np.float64)
    if len(time) != len(v):
        raise MeasureError(f"{len(time)} time points but {len(v)} signal points")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly rising")
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"tone frequency must be positive, got {f}")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s is not inside the record")
    periods = (stop - start) * f
    if abs(periods - round(periods)) > 1e-6 * max(periods, 1) or round(periods) < 1:
        raise MeasureError(f"window holds {periods:.6g} periods of {f:g} Hz, not a whole number")

    count = int(round(periods)) * points_per_period
    uniform = start + np.arange(count) * ((stop - start) / count)
    inside = (time >= start - (stop - start) / count * 4) & (time <= stop + (stop - start) / count * 4)
    if np.count_nonzero(inside) < 4:
        raise MeasureError("too few time points in the window")
    largest_step = float(np.max(np.diff(time[inside])))
    if largest_step > 1.0 / (f * 8):
        raise MeasureError(f"time step up to {largest_step:.3g} s does not resolve {f:g} Hz")
    resampled = CubicSpline(time[inside], v[inside])(uniform)
    basis = np.exp(-2j * np.pi * f * (uniform - start))
    return complex(2 * np.mean(resampled * basis))


# worst case

def worst(values, sense):
    """Worst of values: the smallest for sense 'min' (a lower bound), the largest for 'max'."""
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', got {sense!r}")
    array = _finite_array(list(values), "values", np.float64)
    return float(array.min() if sense == "min" else array.max())
