"""Model of the filter's response, errors and noise, built from block parameters.

Each node pair is one differential node. A block's admittance is the current into its
p port per volt across the pair, so a capacitor C from each side to ground counts as C/2
and a bridging capacitor as C. Each biquad is then

    Y1 V1 = Gm1 Vin - Gm4 V2        Y2 V2 = Gm3 V1

with Y = sC + G summed over everything on the node, and each transconductor as a
two-port: y21 = gm (1 + s/wz) / (1 + s/wp) - s Cgd (excess phase as a parasitic pole, or a
leading phase as a zero), y22 = go + s Cout,
y11 = gin + s Cin, y12 = -s Cgd. The two biquads, the source and the output's loads are
solved together as one nodal matrix at every frequency.
"""

import json
import math
import pathlib
from dataclasses import dataclass

import numpy as np

from nectune import measure

# bandwidth modes, widest first
MODES = ("hi", "mid", "lo")
CODES = range(16)
NODES = ("in", "v1a", "v2a", "v1b", "v2b")
INDEX = {node: number for number, node in enumerate(NODES)}
OUTPUT = INDEX["v2b"]

# Transconductors as the biquad netlists connect them: input node, output node, and the
# output orientation (+1 straight, so inverting; -1 with the outputs crossed).
TRANSCONDUCTORS = (
    ("in", "v1a", -1),
    ("v2a", "v1a", +1),
    ("v1a", "v2a", -1),
    ("v2a", "v1b", -1),
    ("v2b", "v1b", +1),
    ("v1b", "v2b", -1),
)

# One-port loads on each node; "cap" is the node's capacitor array at the selected code, and
# "tap" the output tap as mission mode leaves it, with every test channel open
NODE_LOADS = {
    "v1a": ("cml", "cmload", "gdq1", "cap"),
    "v2a": ("cml", "cap"),
    "v1b": ("cml", "gdq2", "cap"),
    "v2b": ("cml", "cap", "tap", "sense"),
}

# Benches and pins: 50 Ohm per side at the input, 100 fF per side of next stage at the output
SOURCE_OHMS = 50.0
NEXT_STAGE_F = 100e-15

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# parameters

@dataclass(frozen=True)
class Transconductor:
    gm: float
    fp_hz: float
    fz_hz: float
    go: float
    c_out: float
    g_in: float
    c_in: float
    c_gd: float

    def y11(self, s):
        return self.g_in + s * self.c_in

    def y12(self, s):
        return -s * self.c_gd

    def y21(self, s, scale=1.0):
        shape = (1 + s / (2 * math.pi * self.fz_hz)) / (1 + s / (2 * math.pi * self.fp_hz))
        return scale * self.gm * shape - s * self.c_gd

    def y22(self, s):
        return self.go + s * self.c_out


@dataclass(frozen=True)
class Load:
    """A conductance beside a capacitance with its series resistance (switch or gate)."""
    g: float
    c: float
    r: float = 0.0

    def y(self, s, scale=1.0):
        c = self.c * scale
        return self.g + s * c / (1 + s * self.r * c)


@dataclass(frozen=True)
class Curve:
    """Tabulated current against differential voltage, both as into the p port."""
    volts: np.ndarray
    amps: np.ndarray

    def third_harmonic(self, swing):
        """Peak 3rd-harmonic current for a sine of the given peak swing."""
        if swing > self.volts[-1] or -swing < self.volts[0]:
            raise ModelError(f"a swing of {swing:.3g} V is beyond the DC curve's "
                             f"{self.volts[0]:.3g} to {self.volts[-1]:.3g} V")
        theta = np.linspace(0, 2 * math.pi, 721)[:-1]
        current = np.interp(swing * np.cos(theta), self.volts, self.amps)
        return float(2 * np.mean(current * np.cos(3 * theta)))


@dataclass(frozen=True)
class Spectrum:
    """Noise current density against frequency, in A^2/Hz."""
    freq: np.ndarray
    density: np.ndarray

    def at(self, freq):
        log_density = np.interp(np.log(freq), np.log(self.freq), np.log(self.density))
        return np.exp(log_density)


@dataclass(frozen=True)
class Table:
    """A complex figure against frequency as a block run gave it, a test path or an admittance."""
    freq: np.ndarray
    values: np.ndarray

    def at(self, freq):
        return log_interpolate(self.freq, self.values, freq)

    def y(self, s):
        """The table as a load, at s = j 2 pi f."""
        return self.at(np.abs(s) / (2 * math.pi))


@dataclass(frozen=True)
class ModeParameters:
    gm: Transconductor
    loads: dict
    caps: tuple
    curves: dict
    noise: dict
    tap_test: Table
    reference_tap: Table
    main_path: Table
    reference_path: Table


def _number(table, key, where):
    try:
        value = float(table[key])
    except KeyError:
        raise ModelError(f"{where}: no {key!r}") from None
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key!r} is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: {key!r} is not finite")
    return value


def _array(table, key, where, length=None):
    try:
        values = np.asarray(table[key], dtype=float)
    except KeyError:
        raise ModelError(f"{where}: no {key!r}") from None
    except (TypeError, ValueError):
        raise ModelError(f"{where}: {key!r} is not a list of numbers") from None
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ModelError(f"{where}: {key!r} must be a list of finite numbers")
    if length is not None and values.size != length:
        raise ModelError(f"{where}: {key!r} has {values.size} points, expected {length}")
    return values


def _rising(values, where):
    if np.any(np.diff(values) <= 0):
        raise ModelError(f"{where} is not strictly rising")
    return values


def _section(table, key, where):
    try:
        section = table[key]
    except (KeyError, TypeError):
        raise ModelError(f"{where}: no {key!r}") from None
    if not isinstance(section, dict):
        raise ModelError(f"{where}: {key!r} is not a table")
    return section


def _table(table, key, where):
    section = _section(table, key, where)
    freq = _rising(_array(section, "freq", f"{where}.{key}"), f"{where}.{key}.freq")
    values = (_array(section, "re", f"{where}.{key}", freq.size)
              + 1j * _array(section, "im", f"{where}.{key}", freq.size))
    return Table(freq, values)


def mode_parameters(table, where):
    gm_table = _section(table, "gm", where)
    gm = Transconductor(**{name: _number(gm_table, name, f"{where}.gm")
                           for name in Transconductor.__dataclass_fields__})
    if gm.gm <= 0 or gm.fp_hz <= 0 or gm.fz_hz <= 0:
        raise ModelError(f"{where}.gm: gm, fp_hz and fz_hz must be positive")

    loads_table = _section(table, "loads", where)
    loads = {}
    for name in ("cml", "cmload", "gdq1", "gdq2", "tap", "sense"):
        entry = _section(loads_table, name, f"{where}.loads")
        loads[name] = Load(*(_number(entry, key, f"{where}.loads.{name}") for key in "gcr"))

    cap_list = table.get("caps")
    if not isinstance(cap_list, list) or len(cap_list) != len(CODES):
        raise ModelError(f"{where}: 'caps' must list one entry for each of the {len(CODES)} codes")
    caps = tuple(Load(*(_number(entry, key, f"{where}.caps[{code}]") for key in "gcr"))
                 for code, entry in enumerate(cap_list))

    curves_table = _section(table, "dc", where)
    volts = _rising(_array(curves_table, "volts", f"{where}.dc"), f"{where}.dc.volts")
    curves = {name: Curve(volts, _array(curves_table, name, f"{where}.dc", volts.size))
              for name in ("gm", "cml", "cmload", "gdq1", "gdq2")}

    noise_table = _section(table, "noise", where)
    noise_freq = _rising(_array(noise_table, "freq", f"{where}.noise"), f"{where}.noise.freq")
    noise = {}
    for name in ("gm", "cml", "cmload", "gdq1", "gdq2", "sense", "cap0", "cap15"):
        density = _array(noise_table, name, f"{where}.noise", noise_freq.size)
        if np.any(density <= 0):
            raise ModelError(f"{where}.noise.{name} must be positive")
        noise[name] = Spectrum(noise_freq, density)

    tables = [_table(table, name, where)
              for name in ("tap_test", "reference_tap", "main_path", "reference_path")]
    return ModeParameters(gm, loads, caps, curves, noise, *tables)


def load_parameters(path):
    """Read a parameter file that the model bench wrote; any missing or bad entry fails."""
    path = pathlib.Path(path)
    try:
        table = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(table, dict):
        raise ModelError(f"{path}: not a table")
    modes = _section(table, "modes", str(path))
    return {mode: mode_parameters(_section(modes, mode, f"{path}.modes"), f"{path}.modes.{mode}")
            for mode in MODES}


# response

def _laplace(freq):
    return 2j * math.pi * np.asarray(freq, dtype=float)


def log_interpolate(freq, values, at):
    """Complex values on a frequency axis, read at other frequencies, linear in log f."""
    log_at, log_freq = np.log(at), np.log(freq)
    return np.interp(log_at, log_freq, values.real) + 1j * np.interp(log_at, log_freq, values.imag)


def node_matrix(freq, params, code, gm_scale=None, cap_scale=None,
                source_ohms=SOURCE_OHMS, next_stage_f=NEXT_STAGE_F, tap=None):
    """Nodal admittance matrix, one 5 x 5 matrix for each frequency.

    gm_scale (one factor for each transconductor) and cap_scale (one for each node's array)
    carry mismatch. The source enters as a conductance of 1/(2 source_ohms) on the input.
    tap is the load that the output tap puts on the output, its mission-mode load unless given.
    """
    s = _laplace(freq)
    size = len(NODES)
    matrix = np.zeros((s.size, size, size), dtype=complex)
    gm_scale = np.ones(len(TRANSCONDUCTORS)) if gm_scale is None else gm_scale
    cap_scale = np.ones(len(NODE_LOADS)) if cap_scale is None else cap_scale
    tap = params.loads["tap"] if tap is None else tap

    matrix[:, 0, 0] += 1 / (2 * source_ohms)
    for number, (node_in, node_out, orientation) in enumerate(TRANSCONDUCTORS):
        a, b = INDEX[node_in], INDEX[node_out]
        gm = params.gm
        matrix[:, a, a] += gm.y11(s)
        matrix[:, a, b] += orientation * gm.y12(s)
        matrix[:, b, a] += orientation * gm.y21(s, gm_scale[number])
        matrix[:, b, b] += gm.y22(s)

    for number, (node, loads) in enumerate(NODE_LOADS.items()):
        k = INDEX[node]
        for name in loads:
            if name == "cap":
                matrix[:, k, k] += params.caps[code].y(s, cap_scale[number])
            elif name == "tap":
                matrix[:, k, k] += tap.y(s)
            else:
                matrix[:, k, k] += params.loads[name].y(s)
    matrix[:, OUTPUT, OUTPUT] += s * next_stage_f / 2
    return matrix


def node_voltages(freq, params, code, **options):
    """Node voltages for a 1 V differential source, one row for each frequency."""
    source_ohms = options.get("source_ohms", SOURCE_OHMS)
    matrix = node_matrix(freq, params, code, **options)
    drive = np.zeros((matrix.shape[0], len(NODES)), dtype=complex)
    drive[:, 0] = 1 / (2 * source_ohms)
    return np.linalg.solve(matrix, drive[..., None])[..., 0]


def response(freq, params, code, **options):
    """Differential output over the differential source voltage."""
    return node_voltages(freq, params, code, **options)[:, OUTPUT]


def biquad_view(params, code, next_stage_f=NEXT_STAGE_F):
    """Pole frequency, Q and DC gain of each biquad from its gm, node capacitance and loss.

    The node sums leave out the parasitic pole and Cgd, which the full response keeps.
    """
    gm = params.gm.gm
    view = []
    for first, second in (("v1a", "v2a"), ("v1b", "v2b")):
        sums = {}
        for node in (first, second):
            feeds = [t for t in TRANSCONDUCTORS if node in t[:2]]
            c = sum(params.gm.c_out if t[1] == node else params.gm.c_in for t in feeds)
            g = sum(params.gm.go if t[1] == node else params.gm.g_in for t in feeds)
            for name in NODE_LOADS[node]:
                load = params.caps[code] if name == "cap" else params.loads[name]
                c += load.c
                g += load.g
            if node == "v2b":
                c += next_stage_f / 2
            sums[node] = (c, g)
        (c1, g1), (c2, g2) = sums[first], sums[second]
        w0 = math.sqrt((g1 * g2 + gm * gm) / (c1 * c2))
        view.append({
            "f0_hz": w0 / (2 * math.pi),
            "q": math.sqrt((g1 * g2 + gm * gm) * c1 * c2) / (c1 * g2 + c2 * g1),
            "dc_gain": gm * gm / (g1 * g2 + gm * gm),
            "c1_f": c1,
            "c2_f": c2,
        })
    return view


def sweep_grid(params, code, points_per_decade=50):
    """A frequency grid from a thousandth to twenty times the biquads' pole frequency."""
    f0 = min(section["f0_hz"] for section in biquad_view(params, code))
    decades = math.log10(2e4)
    count = int(round(decades * points_per_decade)) + 1
    return np.logspace(math.log10(f0 / 1e3), math.log10(f0 * 20), count)


def cutoff(params, code, **options):
    freq = sweep_grid(params, code)
    return measure.cutoff(freq, response(freq, params, code, **options))


def settings_cutoffs(params_by_mode, **options):
    """Cutoff of all 48 settings, keyed by (mode, code)."""
    return {(mode, code): cutoff(params_by_mode[mode], code, **options)
            for mode in MODES for code in CODES}


def worst_error_pct(model, transistors):
    """Largest relative error of model against transistors in percent, with its key."""
    if set(model) != set(transistors) or not model:
        raise ModelError("model and transistor figures must cover the same settings")
    errors = {key: 100 * (model[key] / transistors[key] - 1) for key in model}
    key = max(errors, key=lambda name: abs(errors[name]))
    return key, errors[key]


# noise

def noise_sources(params, code):
    """(node, spectrum, count) for every block that injects noise current on a node."""
    if code not in (0, 15):
        raise ModelError(f"the array's noise is taken at codes 0 and 15 only, not at code {code}")
    sources = []
    for node_in, node_out, _ in TRANSCONDUCTORS:
        sources.append((node_out, params.noise["gm"], 1))
    for node, loads in NODE_LOADS.items():
        for name in loads:
            if name == "cap":
                # the bits' switches only make noise while on; code 15 has all four on
                sources.append((node, params.noise["cap15" if code else "cap0"], 1))
            elif name in params.noise:
                sources.append((node, params.noise[name], 1))
    return sources


def output_noise_density(freq, params, code, **options):
    """Differential output noise density in V^2/Hz, summed over every block."""
    matrix = node_matrix(freq, params, code, **options)
    impedance = np.linalg.inv(matrix)
    total = np.zeros(len(freq))
    for node, spectrum, count in noise_sources(params, code):
        transfer = impedance[:, OUTPUT, INDEX[node]]
        total += count * np.abs(transfer) ** 2 * spectrum.at(freq)
    return total


def output_noise_rms(params, code, f_low=1e5, points_per_decade=50):
    """Integrated output noise from f_low to twenty times the pole frequency."""
    f_high = sweep_grid(params, code)[-1]
    count = int(round(math.log10(f_high / f_low) * points_per_decade)) + 1
    freq = np.logspace(math.log10(f_low), math.log10(f_high), count)
    density = output_noise_density(freq, params, code)
    return math.sqrt(np.trapezoid(density, freq))


# distortion

def third_harmonic_dbc(params, code, amplitude, f0):
    """THD from the blocks' third harmonics for a sine of peak amplitude at the source.

    Each block's DC curve is driven by its own node swing from the linear solution, and its
    third-harmonic current is solved back to the output at 3 f0. Higher harmonics are left out.
    """
    fundamental = amplitude * node_voltages(np.array([f0]), params, code)[0]
    drive = np.zeros(len(NODES), dtype=complex)

    def inject(node, curve, voltage, sign=1):
        swing = abs(voltage)
        if swing == 0:
            return
        phase = (voltage / swing) ** 3
        drive[INDEX[node]] -= sign * curve.third_harmonic(swing) * phase

    for node_in, node_out, orientation in TRANSCONDUCTORS:
        inject(node_out, params.curves["gm"], fundamental[INDEX[node_in]], orientation)
    for node, loads in NODE_LOADS.items():
        for name in loads:
            if name in params.curves:
                inject(node, params.curves[name], fundamental[INDEX[node]])

    matrix = node_matrix(np.array([3 * f0]), params, code)[0]
    third = np.linalg.solve(matrix, drive)[OUTPUT]
    return 20 * math.log10(abs(third) / abs(fundamental[OUTPUT]))


def amplitude_at_thd(params, code, f0, limit_dbc=-40.0, low=1e-3, high=1.0):
    """Largest source amplitude (peak) whose THD stays at limit_dbc, by bisection in log.

    The DC curves span about rail to rail, so a node swing past them is clipping and counts
    as over the limit.
    """
    def thd(amplitude):
        try:
            return third_harmonic_dbc(params, code, amplitude, f0)
        except ModelError:
            return math.inf

    if thd(low) > limit_dbc:
        raise ModelError(f"THD is above {limit_dbc} dBc already at {low} V")
    for _ in range(60):
        middle = math.sqrt(low * high)
        if thd(middle) > limit_dbc:
            high = middle
        else:
            low = middle
    return low


def dynamic_range_db(params, code=0, limit_dbc=-40.0):
    """Output at the THD limit, a quarter of cutoff, against the integrated output noise."""
    fc = cutoff(params, code)
    f0 = fc / 4
    amplitude = amplitude_at_thd(params, code, f0, limit_dbc)
    gain = abs(response(np.array([f0]), params, code)[0])
    signal_rms = amplitude * gain / math.sqrt(2)
    noise_rms = output_noise_rms(params, code)
    return {
        "dr_db": 20 * math.log10(signal_rms / noise_rms),
        "signal_rms_v": signal_rms,
        "noise_rms_v": noise_rms,
        "input_vppd": 2 * amplitude,
    }


# tester's de-embedding

def tester_cutoffs(params, code):
    """Core cutoff in mission mode, the pad's in test, and the pad's with the reference subtracted.

    In test the tap drives channel 0 and the buffer, which changes the admittance that it puts on
    the filter's output, so the main path starts from H_test, the core's response with that
    admittance. With Gs = 1/(2 Rs) of the tester's source on refp and refn,

        main = H_test P_main        reference = P_ref Gs / (Gs + Y_rtap + Y_hold)

    P_main runs from the tap's input, at the output's level, to the pads, and P_ref from the
    reference tap's input, at the level that the tester drives, to the reference pads. Y_rtap is
    the reference tap's input and Y_hold the nf_cmsense that holds refp and refn. A tap's input
    in test moves with frequency more than a capacitance with its series resistance can follow,
    so both tap admittances are the block runs' own tables.
    """
    freq = sweep_grid(params, code)
    s = _laplace(freq)
    core = response(freq, params, code)
    core_test = response(freq, params, code, tap=params.tap_test)
    source = 1 / (2 * SOURCE_OHMS)
    reference_tap = params.reference_tap.y(s)
    hold = params.loads["sense"].y(s)

    main = core_test * params.main_path.at(freq)
    reference = params.reference_path.at(freq) * source / (source + reference_tap + hold)
    return {
        "core": measure.cutoff(freq, core),
        "pad": measure.cutoff(freq, main),
        "deembedded": measure.cutoff(freq, measure.deembed(freq, main, freq, reference)),
    }


# mismatch

def cutoff_spread_pct(params, code, gm_sigma, cap_sigma, samples=200, seed=1):
    """Standard deviation of cutoff in percent, drawing every gm and array independently."""
    generator = np.random.default_rng(seed)
    nominal = cutoff(params, code)
    values = []
    for _ in range(samples):
        gm_scale = 1 + gm_sigma * generator.standard_normal(len(TRANSCONDUCTORS))
        cap_scale = 1 + cap_sigma * generator.standard_normal(len(NODE_LOADS))
        values.append(cutoff(params, code, gm_scale=gm_scale, cap_scale=cap_scale))
    return 100 * float(np.std(values)) / nominal
