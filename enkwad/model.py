# ==============================================================================
# model.py  frequency, quadrature error and phase noise of enkwad
# ==============================================================================
"""Model of the enkwad quadrature oscillator.

The relations follow "An X-Band Transformer-Coupled Varactor-Less Quadrature
Current-Controlled Oscillator in 0.18 um SiGe BiCMOS Technology", Section II.

Tank frequency (Section II.A, equations 1 to 7). Each tank is the primary of a
1:1 transformer, Lp in series with a fixed r_p, across C. The tuning pair
drives a current r times the gm pair's fundamental into the secondary, lagging
quadrature by theta, so that Leff = Lp + alpha M with alpha negative. The
winding equation at the oscillation frequency is

    u^2 = 1 + b u - 1 / (g Q0^2),    u = f / f0,
    g = 1 + k r sin(theta),           b = k r cos(theta) / (g Q0),
    f0 = 1 / (2 pi sqrt(Lp C)),       Q0 = 2 pi f0 Lp / r_p,

and the amplitude across the tank is g times its value without coupling,

    A = g Lp Icore / (r_p C).

C, r_p, k and theta are taken at the operating frequency and r at the
operating amplitude, so the equation is solved together with the parameters
until frequency and amplitude agree. The tank's Q at that frequency is u Q0.

Phase error (Section II.B, equation 11), with m = k r:

    phi_e = Q epsilon / (2 m^2) + k' Q / m

Phase noise (Section II.B, equation 12), at offset f_m with w_m = 2 pi f_m:

    L = (kT / C) (w / Q) ((1 + m^2) / 2) (1 / w_m^2) (1 + (1 + m) F) / A^2

Noise in r moves the frequency as a varactor's control line does. With S_r
the relative noise density of r, S_f = (df / d ln r)^2 S_r is the frequency
noise, S_phi = S_f / f_m^2 and L_r = S_phi / 2, added to L.

The noise common to Icore and Itune cancels in r but not in the frequency.
With S_c its relative density and df / d ln I the slope with both currents
moved together, L_c = (df / d ln I)^2 S_c / (2 f_m^2) is added as well. The
slope comes from the macro, since the frequency moves with the common current
through the amplitude dependence of the devices' capacitance, which the
pairs' tables at four swings do not resolve.

The mismatch epsilon of equation 11 is taken as the fractional mismatch of the
tanks' resonance, 2 (f_I - f_Q) / f, with the tanks detuned by their
capacitors and by the I to Q mismatch of their currents,

    f_I - f_Q = (df / d ln r) (d ln Itune - d ln Icore) + (df / d ln I) d ln Icore
                - (f / 2) d ln C.
"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
KELVIN    = 273.15

TOLERANCE  = 1e-9     # relative change of frequency and amplitude
ITERATIONS = 500
DAMPING    = 0.5
STEP_LN_R  = 1e-3     # relative step of r for df / d ln r


class ModelError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Relations
# ------------------------------------------------------------------------------

def winding_u(k, r, theta, q0):
    """Normalized frequency u = f / f0 and amplitude factor g of the winding
    equation."""
    g = 1 + k * r * math.sin(theta)
    if g <= 0:
        raise ModelError(f"amplitude factor g = {g:.3g} is not positive")
    b = k * r * math.cos(theta) / (g * q0)
    constant = 1 - 1 / (g * q0 * q0)
    discriminant = b * b + 4 * constant
    if discriminant < 0:
        raise ModelError("the winding equation has no real root")
    return (b + math.sqrt(discriminant)) / 2, g


def phase_error(m, q, mismatch=0.0, stray=0.0):
    """Quadrature phase error in radians, equation 11."""
    if m <= 0 or q <= 0:
        raise ModelError("m and Q must be positive")
    return 0.5 * q * mismatch / m ** 2 + stray * q / m


def quadrature_noise(frequency, offset, capacitance, q, m, amplitude, factor, temp_c):
    """Single-sideband phase noise in 1/Hz, equation 12."""
    kt = BOLTZMANN * (temp_c + KELVIN)
    omega = 2 * math.pi * frequency
    omega_m = 2 * math.pi * offset
    return (kt / capacitance * omega / q * (1 + m * m) / 2 / omega_m ** 2
            * (1 + (1 + m) * factor) / amplitude ** 2)


def control_noise(sensitivity, offset, relative_noise):
    """Phase noise in 1/Hz from the relative noise density of r
    (1/sqrt(Hz)), with sensitivity = df / d ln r in Hz."""
    frequency_noise = (sensitivity * relative_noise) ** 2
    return frequency_noise / offset ** 2 / 2


def tank_mismatch(frequency, df_dlnr, df_dlni, core, tune, capacitance):
    """Fractional tank mismatch epsilon of equation 11, I against Q. core, tune
    and capacitance are (I, Q) pairs of one sample."""
    ln_core, ln_tune, ln_cap = (math.log(i / q) for i, q in (core, tune, capacitance))
    shift = df_dlnr * (ln_tune - ln_core) + df_dlni * ln_core
    return 2 * shift / frequency - ln_cap


def dbc(value):
    return 10 * math.log10(value)


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

TANK_KEYS  = ["frequency_hz", "inductance_h", "series_ohm", "capacitance_f",
              "conductance_s", "coupling", "coupling_phase_deg"]
PAIR_KEYS  = ["swing_v", "frequency_hz", "core_re_s", "core_im_s"]
CODE_KEYS  = ["tune_re_s", "tune_im_s", "gate_re_s", "gate_im_s"]
NOISE_KEYS = ["codes", "factor", "r_relative_rthz", "common_relative_rthz",
              "common_slope_hz"]
MISMATCH_KEYS = ["core_i_a", "core_q_a", "tune_i_a", "tune_q_a", "cap_i_f", "cap_q_f"]


@dataclass
class Parameters:
    corner:      str
    temp_c:      float
    tank:        dict
    pairs:       dict
    dac:         dict
    noise:       dict
    stray:       float
    mismatch:    dict = None


def _require(table, keys, where):
    if not isinstance(table, dict):
        raise ModelError(f"{where} is garbled: not an object")
    missing = [key for key in keys if key not in table]
    if missing:
        raise ModelError(f"{where} lacks {', '.join(missing)}")


def load(path):
    """Read a parameter file that the block benches wrote."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ModelError(f"parameter file {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise ModelError(f"parameter file {path} is garbled: {error}") from None
    return parse(data, f"parameter file {path}")


def parse(data, where):
    """Parameters from the dictionary that a parameter file holds."""
    if not isinstance(data, dict):
        raise ModelError(f"{where} is garbled: not an object")
    _require(data, ["corner", "temp_c", "tank", "pairs", "dac", "noise", "stray_coupling"],
             where)
    _require(data["tank"], TANK_KEYS, f"{where}, tank")
    _require(data["pairs"], PAIR_KEYS + ["codes"], f"{where}, pairs")
    _require(data["dac"], ["codes", "itune_a", "icore_a"], f"{where}, dac")
    _require(data["noise"], NOISE_KEYS, f"{where}, noise")
    if "mismatch" in data:
        _require(data["mismatch"], MISMATCH_KEYS, f"{where}, mismatch")
    try:
        for code, table in data["pairs"]["codes"].items():
            _require(table, CODE_KEYS, f"{where}, pairs at code {code}")
        tank = {key: np.asarray(data["tank"][key], dtype=float) for key in TANK_KEYS}
        pairs = {key: np.asarray(data["pairs"][key], dtype=float) for key in PAIR_KEYS}
        pairs["codes"] = {int(code): {key: np.asarray(table[key], dtype=float)
                                      for key in CODE_KEYS}
                          for code, table in data["pairs"]["codes"].items()}
        parameters = Parameters(str(data["corner"]), float(data["temp_c"]), tank, pairs,
                                data["dac"], data["noise"], float(data["stray_coupling"]),
                                data.get("mismatch"))
    except (AttributeError, TypeError, ValueError) as error:
        raise ModelError(f"{where} is garbled: {error}") from None
    _check_shapes(parameters, where)
    return parameters


def _check_shapes(parameters, where):
    tank = parameters.tank
    count = len(tank["frequency_hz"])
    if count < 2 or any(tank[key].shape != (count,) for key in TANK_KEYS):
        raise ModelError(f"{where}: tank tables differ in length")
    if np.any(np.diff(tank["frequency_hz"]) <= 0):
        raise ModelError(f"{where}: tank frequencies do not rise")
    pairs = parameters.pairs
    shape = (len(pairs["swing_v"]), len(pairs["frequency_hz"]))
    if shape[0] < 2 or shape[1] < 1:
        raise ModelError(f"{where}: pair tables need two swings and a frequency")
    if np.any(np.diff(pairs["swing_v"]) <= 0) or np.any(np.diff(pairs["frequency_hz"]) <= 0):
        raise ModelError(f"{where}: pair swings and frequencies do not rise")
    grids = [pairs["core_re_s"], pairs["core_im_s"]]
    grids += [table[key] for table in pairs["codes"].values() for key in CODE_KEYS]
    if any(grid.shape != shape for grid in grids):
        raise ModelError(f"{where}: pair tables are not {shape[0]} x {shape[1]}")
    values = [*tank.values(), *grids]
    if not all(np.all(np.isfinite(value)) for value in values):
        raise ModelError(f"{where}: a table holds a value that is not finite")


def save(path, data):
    Path(path).write_text(json.dumps(data, indent=1) + "\n")


# ------------------------------------------------------------------------------
# Parameters at one frequency and swing
# ------------------------------------------------------------------------------

def _tank_at(parameters, frequency):
    tank = parameters.tank
    grid = tank["frequency_hz"]
    if not grid[0] <= frequency <= grid[-1]:
        raise ModelError(f"{frequency / 1e9:.3f} GHz lies outside the tank bench's "
                         f"{grid[0] / 1e9:.2f} to {grid[-1] / 1e9:.2f} GHz")
    return {key: float(np.interp(frequency, grid, tank[key])) for key in TANK_KEYS[1:]}


def _grid_at(pairs, grid, swing, frequency):
    """Bilinear in swing and frequency, straight lines beyond a one-point axis."""
    swings, frequencies = pairs["swing_v"], pairs["frequency_hz"]
    if not swings[0] * 0.8 <= swing <= swings[-1] * 1.2:
        raise ModelError(f"swing {swing:.3f} V lies far outside the pair bench's "
                         f"{swings[0]:.2f} to {swings[-1]:.2f} V")
    along = np.array([_line(swings, grid[:, column], swing)
                      for column in range(grid.shape[1])])
    if len(frequencies) == 1:
        return float(along[0])
    return _line(frequencies, along, frequency)


def _line(axis, values, x):
    """Piecewise linear, extended by the end segments."""
    index = int(np.clip(np.searchsorted(axis, x) - 1, 0, len(axis) - 2))
    x0, x1 = axis[index], axis[index + 1]
    return float(values[index] + (values[index + 1] - values[index]) * (x - x0) / (x1 - x0))


def pair_terms(parameters, code, swing, frequency):
    pairs = parameters.pairs
    if code not in pairs["codes"]:
        raise ModelError(f"parameter file: no pair tables at code {code}")
    table = pairs["codes"][code]

    # currents, which saturate with the swing, interpolate better than admittances
    column = pairs["swing_v"][:, None]
    at = lambda grid: _grid_at(pairs, grid * column, swing, frequency) / swing  # noqa: E731
    core = complex(at(pairs["core_re_s"]), at(pairs["core_im_s"]))
    tune = complex(at(table["tune_re_s"]), at(table["tune_im_s"]))
    gate = complex(at(table["gate_re_s"]), at(table["gate_im_s"]))
    return core, tune, gate


# ------------------------------------------------------------------------------
# Operating point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Operating:
    frequency:   float   # Hz
    amplitude:   float   # V peak across one tank
    f0:          float   # Hz
    q0:          float
    q:           float   # at the operating frequency
    capacitance: float   # F
    inductance:  float   # H
    series:      float   # ohm, r_p with the parallel losses
    coupling:    float   # k
    ratio:       float   # r
    lag:         float   # theta, rad
    g:           float
    b:           float
    icore:       float   # A, the gm pair's fundamental

    @property
    def strength(self):
        return self.coupling * self.ratio


def operating(parameters, code, tune_scale=1.0, start=(2.45e9, 1.0), core_scale=1.0):
    """Frequency and amplitude at one code, solved with the parameters. The
    scales multiply the pairs' currents at every swing."""
    frequency, amplitude = start
    for _ in range(ITERATIONS):
        tank = _tank_at(parameters, frequency)
        core, tune, gate = pair_terms(parameters, code, amplitude, frequency)
        core *= core_scale
        omega = 2 * math.pi * frequency
        inductance = tank["inductance_h"]

        # the pairs' quadrature currents load the tank, their in-phase parts feed it
        icore = -core.real * amplitude
        if icore <= 0:
            raise ModelError(f"code {code}: the gm pair gives no negative conductance "
                             f"at {amplitude:.3f} V")
        capacitance = tank["capacitance_f"] + (core.imag + gate.imag) / omega
        parallel = tank["conductance_s"] + gate.real
        series = tank["series_ohm"] + parallel * (omega * inductance) ** 2

        # the pair's transfer -r exp(-j theta) against its drive, and the
        # coupling's own phase, which adds to the lag
        steered = -tune * tune_scale * amplitude
        ratio = abs(steered) / icore
        lag = -math.atan2(steered.imag, steered.real) - math.radians(tank["coupling_phase_deg"])
        k = tank["coupling"]

        f0 = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
        q0 = 2 * math.pi * f0 * inductance / series
        u, g = winding_u(k, ratio, lag, q0)
        new_frequency = u * f0
        new_amplitude = g * inductance * icore / (series * capacitance)

        change = max(abs(new_frequency / frequency - 1), abs(new_amplitude / amplitude - 1))
        frequency += DAMPING * (new_frequency - frequency)
        amplitude += DAMPING * (new_amplitude - amplitude)
        if change < TOLERANCE:
            b = k * ratio * math.cos(lag) / (g * q0)
            return Operating(frequency, amplitude, f0, q0, u * q0, capacitance, inductance,
                             series, k, ratio, lag, g, b, icore)
    raise ModelError(f"code {code}: frequency and amplitude did not settle")


def sensitivity(parameters, code):
    """df / d ln r in Hz, with the tuning current alone scaled."""
    up = operating(parameters, code, 1 + STEP_LN_R).frequency
    down = operating(parameters, code, 1 - STEP_LN_R).frequency
    return (up - down) / (2 * STEP_LN_R)


def common_sensitivity(parameters, code):
    """df / d ln I in Hz as the model sees it, both currents scaled together."""
    up = operating(parameters, code, 1 + STEP_LN_R, core_scale=1 + STEP_LN_R).frequency
    down = operating(parameters, code, 1 - STEP_LN_R, core_scale=1 - STEP_LN_R).frequency
    return (up - down) / (2 * STEP_LN_R)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Figures:
    code:            int
    point:           Operating
    df_dlnr:         float   # Hz
    pn_tank_dbc:     float   # equation 12 alone
    pn_control_dbc:  float   # noise of r alone
    pn_common_dbc:   float   # noise common to both currents alone
    pn_dbc:          float   # all three
    stray_error_deg: float   # k' Q / m


def _noise_value(parameters, key, code):
    codes = [int(value) for value in parameters.noise["codes"]]
    if code not in codes:
        raise ModelError(f"parameter file: no noise figures at code {code}")
    try:
        return float(parameters.noise[key][codes.index(code)])
    except (IndexError, TypeError, ValueError):
        raise ModelError(f"parameter file: noise {key} is garbled") from None


def figures(parameters, code, offset=1e6):
    point = operating(parameters, code)
    slope = sensitivity(parameters, code)
    factor = _noise_value(parameters, "factor", code)
    relative = _noise_value(parameters, "r_relative_rthz", code)
    common_relative = _noise_value(parameters, "common_relative_rthz", code)
    common_slope = _noise_value(parameters, "common_slope_hz", code)
    tank = quadrature_noise(point.frequency, offset, point.capacitance, point.q,
                            point.strength, point.amplitude, factor, parameters.temp_c)
    control = control_noise(slope, offset, relative)
    common = control_noise(common_slope, offset, common_relative)
    stray = math.degrees(phase_error(point.strength, point.q, 0.0, parameters.stray))
    return Figures(code, point, slope, dbc(tank), dbc(control), dbc(common),
                   dbc(tank + control + common), stray)


@dataclass(frozen=True)
class Spread:
    code:      int
    mean_deg:  float   # the stray term, k' Q / m
    sigma_deg: float   # from the mismatch samples

    @property
    def bound_deg(self):
        """mean and three sigma, on the side away from zero"""
        return self.mean_deg + math.copysign(3 * self.sigma_deg, self.mean_deg)


def quadrature_spread(parameters, code):
    """Phase error of equation 11 over the mismatch samples of the parameters."""
    samples = parameters.mismatch
    if not samples:
        raise ModelError("parameter file: no mismatch samples")
    tune_i, tune_q = samples["tune_i_a"].get(str(code)), samples["tune_q_a"].get(str(code))
    if tune_i is None or tune_q is None:
        raise ModelError(f"parameter file: no mismatch samples of the DAC at code {code}")
    columns = [samples["core_i_a"], samples["core_q_a"], tune_i, tune_q,
               samples["cap_i_f"], samples["cap_q_f"]]
    count = len(columns[0])
    if count < 2 or any(len(column) != count for column in columns):
        raise ModelError("parameter file: mismatch samples differ in number")
    point = operating(parameters, code)
    slope = sensitivity(parameters, code)
    common_slope = _noise_value(parameters, "common_slope_hz", code)
    errors = []
    for core_i, core_q, t_i, t_q, cap_i, cap_q in zip(*columns):
        epsilon = tank_mismatch(point.frequency, slope, common_slope, (core_i, core_q),
                                (t_i, t_q), (cap_i, cap_q))
        errors.append(math.degrees(phase_error(point.strength, point.q, epsilon, parameters.stray)))
    mean = math.degrees(phase_error(point.strength, point.q, 0.0, parameters.stray))
    return Spread(code, mean, float(np.std(errors, ddof=1)))


def worst_error(model, macro):
    """Largest |model / macro - 1| in percent over the codes of both maps,
    with the code where it falls."""
    if not model or set(model) != set(macro):
        raise ModelError("model and macro frequencies must cover the same codes")
    errors = {code: abs(model[code] / macro[code] - 1) * 100 for code in model}
    code = max(errors, key=errors.get)
    return errors[code], code


def worst_noise(noise):
    """Highest phase noise in dBc/Hz over the codes, with its code."""
    if not noise:
        raise ModelError("no phase noise figures")
    code = max(noise, key=noise.get)
    return noise[code], code
