# ==============================================================================
# measure.py  quadrature phase and frequency meter for wrdata files
# ==============================================================================

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

MIN_PERIODS            = 10      # whole periods of I and Q in the window
AMPLITUDE_FLOOR        = 1e-3    # V peak, below this a signal is not oscillating
HYSTERESIS_FRACTION    = 0.05    # of the window's peak amplitude, each side of zero
FREQUENCY_TOLERANCE    = 0.02    # relative, I against Q crossing rate
PERIOD_TOLERANCE       = 0.25    # relative, any period against the median
LAG_SPREAD_LIMIT_DEG   = 30.0    # any single lag against the mean lag
# Q at 0.1 % off the frequency of I slips 3.6 degrees in 10 periods, while a
# lag wobbling 1 degree either side of its mean tilts that fit by up to 2.6.
# A second tone on the outputs scatters single lags by tens of degrees, so a
# trend counts only where the fit resolves it.
LAG_DRIFT_LIMIT_DEG    = 3.0     # fitted Q lag trend across the whole window
LAG_DRIFT_SIGNIFICANCE = 4.0     # that trend against its standard error
EDGE_GAP_PERIODS       = 1.0     # window end to its nearest crossing
SWING_PART_FRACTION    = 0.25    # of the window, at least a period, each end
SWING_RETENTION        = 0.5     # last part's swing against the first part's
WINDOW_EDGE_TOLERANCE  = 1e-9    # relative to the data span, for printed time rounding

OPERATORS = "+-*/^"


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Measurement:
    frequency:      float   # Hz
    q_lag_deg:      float   # Q behind I, wrapped into (-180, 180]
    quad_error_deg: float   # q_lag_deg - 90
    amplitude_i:    float   # V peak
    amplitude_q:    float   # V peak
    periods:        int     # whole periods of I in the window


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _normalize(name):
    return "".join(name.split()).lower()


def _header_names(line):
    # ngspice keeps the spaces of an expression such as "v(a) - v(b)" in the
    # header, so tokens are rejoined inside brackets and around operators.
    names = []
    depth = 0
    for token in line.split():
        joins = names and (depth > 0 or token[0] in OPERATORS
                           or names[-1][-1] in OPERATORS)
        if joins:
            names[-1] += " " + token
        else:
            names.append(token)
        depth += token.count("(") - token.count(")")
    return names


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _column(names, wanted, default):
    if wanted is None:
        return default
    keys = [_normalize(name) for name in names]
    key = _normalize(wanted)
    if key not in keys:
        raise MeasureError(f"garbled: no column named '{wanted}' "
                           f"(columns: {', '.join(names)})")
    return keys.index(key)


def read_waveform(path, i_column=None, q_column=None):
    """Read time, I and Q from an ngspice wrdata file with wr_vecnames and
    wr_singlescale set. Columns default to the second and third."""
    text = Path(path).read_text(errors="replace")
    lines = text.splitlines()

    # header
    if not text.strip():
        raise MeasureError("garbled: empty file")
    first = next(n for n, line in enumerate(lines) if line.strip())
    if all(_is_number(token) for token in lines[first].split()):
        raise MeasureError("garbled: first line holds numbers, not column "
                           "names (write with wr_vecnames set)")
    names = _header_names(lines[first])
    if len(names) < 3:
        raise MeasureError(f"garbled: {len(names)} columns, need time, I and Q "
                           f"(columns: {', '.join(names)})")
    i_index = _column(names, i_column, 1)
    q_index = _column(names, q_column, 2)
    if i_index == 0 or q_index == 0:
        raise MeasureError("garbled: the time scale cannot be I or Q")
    if i_index == q_index:
        raise MeasureError(f"garbled: I and Q are the same column "
                           f"'{names[i_index]}'")

    # rows
    numbers = [(n + 1, line.split()) for n, line in enumerate(lines)
               if n > first and line.strip()]
    if not numbers:
        raise MeasureError("garbled: header only, no data rows")
    for line_number, fields in numbers:
        if len(fields) != len(names):
            raise MeasureError(f"garbled: line {line_number} has {len(fields)} "
                               f"fields, the header names {len(names)}")
    try:
        data = np.array([fields for _, fields in numbers], dtype=float)
    except ValueError:
        for line_number, fields in numbers:
            for position, field in enumerate(fields, 1):
                if not _is_number(field):
                    raise MeasureError(f"garbled: line {line_number} field "
                                       f"{position} '{field}' is not a number")
        raise

    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, position = bad[0]
        raise MeasureError(f"garbled: line {numbers[row][0]} field "
                           f"{position + 1} is {data[row, position]}")
    return data[:, 0], data[:, i_index], data[:, q_index]


# ------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------

def _crossings(time, signal, hysteresis):
    """Zero crossings, linearly interpolated, that pass the hysteresis band.
    Returns crossing times and a flag that is true for rising ones."""
    side = np.zeros(len(signal), dtype=np.int8)
    side[signal > hysteresis] = 1
    side[signal < -hysteresis] = -1
    armed = np.flatnonzero(side)
    change = np.flatnonzero(side[armed][1:] != side[armed][:-1])
    low = armed[change]
    high = armed[change + 1]
    rising = side[high] > 0

    # every sign change inside the band
    above = signal > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    step = time[index + 1] - time[index]
    at = (time[index] - time[0]
          - signal[index] * step / (signal[index + 1] - signal[index]))
    up = above[index + 1]

    # noise can cross zero more than once inside a band, so the crossings of
    # the band's own direction are averaged
    first = np.searchsorted(index, low, "left")
    last = np.searchsorted(index, high, "left")
    up_sum = np.concatenate(([0.0], np.cumsum(np.where(up, at, 0.0))))
    up_count = np.concatenate(([0], np.cumsum(up)))
    down_sum = np.concatenate(([0.0], np.cumsum(np.where(up, 0.0, at))))
    down_count = np.concatenate(([0], np.cumsum(~up)))
    total = np.where(rising, up_sum[last] - up_sum[first],
                     down_sum[last] - down_sum[first])
    count = np.where(rising, up_count[last] - up_count[first],
                     down_count[last] - down_count[first])
    return time[0] + total / count, rising


def _period(times, rising):
    # common slope, separate offsets for rising and falling edges, so a duty
    # cycle error does not tilt the fit
    number = np.empty(len(times))
    number[rising] = np.arange(np.count_nonzero(rising))
    number[~rising] = np.arange(np.count_nonzero(~rising))
    design = np.column_stack([number, rising, ~rising]).astype(float)
    solution, *_ = np.linalg.lstsq(design, times - times[0], rcond=None)
    return solution[0]


def _peak(time, signal, index, sign):
    # parabola through the extreme sample and its neighbours
    if index == 0 or index == len(signal) - 1:
        return signal[index]
    before = time[index - 1] - time[index]
    after = time[index + 1] - time[index]
    slope_before = (signal[index - 1] - signal[index]) / before
    slope_after = (signal[index + 1] - signal[index]) / after
    curvature = (slope_after - slope_before) / (after - before)
    slope = slope_before - curvature * before
    if sign * curvature >= 0:
        return signal[index]
    vertex = -slope / (2 * curvature)
    if not before <= vertex <= after:
        return signal[index]
    return signal[index] - slope * slope / (4 * curvature)


def _amplitude(time, signal, times, rising):
    edges = np.searchsorted(time, times[rising])
    swings = []
    for start, stop in zip(edges[:-1], edges[1:]):
        top = start + np.argmax(signal[start:stop])
        bottom = start + np.argmin(signal[start:stop])
        swings.append(_peak(time, signal, top, 1) - _peak(time, signal, bottom, -1))
    return 0.5 * float(np.mean(swings))


def _circular_mean(degrees):
    radians = np.radians(degrees)
    return math.degrees(math.atan2(np.mean(np.sin(radians)),
                                   np.mean(np.cos(radians))))


def _wrap(degrees):
    wrapped = (degrees + 180.0) % 360.0 - 180.0
    return 180.0 if wrapped <= -180.0 else wrapped


def _lag_drift(i_times, i_rising, q_times, q_rising, span):
    """Fitted change of the Q lag across a window of span seconds and its
    standard error, in degrees, positive when Q falls behind."""
    # Each Q crossing is placed on the cycle count of I, interpolated between
    # the I crossings around it, so the lag needs no unwrapping and a chirp
    # shared by I and Q leaves it flat.
    at, lags, rising = [], [], []
    for direction in (True, False):
        reference = i_times[i_rising == direction]
        follower = q_times[q_rising == direction]
        if len(reference) < 2:
            continue
        inside = np.flatnonzero((follower >= reference[0])
                                & (follower <= reference[-1]))
        if len(inside) < 2:
            continue
        cycles = np.interp(follower[inside], reference,
                           np.arange(len(reference)))
        at.append(follower[inside])
        lags.append(360.0 * (cycles - inside))
        rising.append(np.full(len(inside), direction))
    if not at:
        return 0.0, math.inf

    # common slope, separate offsets for rising and falling edges
    at, lags, rising = (np.concatenate(part) for part in (at, lags, rising))
    design = np.column_stack([(at - at.min()) / span, rising, ~rising])
    design = design[:, np.any(design, axis=0)].astype(float)
    if len(lags) <= design.shape[1]:
        return 0.0, math.inf
    solution, *_ = np.linalg.lstsq(design, lags, rcond=None)

    # standard error of the slope
    residual = lags - design @ solution
    variance = residual @ residual / (len(lags) - design.shape[1])
    error = math.sqrt(variance * np.linalg.pinv(design.T @ design)[0, 0])
    return float(solution[0]), error


# ------------------------------------------------------------------------------
# Meter
# ------------------------------------------------------------------------------

def _sustained(label, time, signal, times, period):
    # crossings up to both ends of the window
    span = time[-1] - time[0]
    gaps = (("first", times[0] - time[0]), ("last", time[-1] - times[-1]))
    for end, gap in gaps:
        if gap > EDGE_GAP_PERIODS * period:
            raise MeasureError(f"not sustained: {label} has no zero crossing "
                               f"in the {end} {gap / period:.1f} periods of "
                               f"the window, the limit is "
                               f"{EDGE_GAP_PERIODS:g}")

    # swing kept from the first part to the last
    part = max(SWING_PART_FRACTION * span, period)
    early = 0.5 * np.ptp(signal[time <= time[0] + part])
    late = 0.5 * np.ptp(signal[time >= time[-1] - part])
    if late < SWING_RETENTION * early:
        raise MeasureError(f"not sustained: {label} swings {late * 1e3:.3g} "
                           f"mV peak at the end of the window against "
                           f"{early * 1e3:.3g} mV at its start, "
                           f"{late / early:.0%} where the limit is "
                           f"{SWING_RETENTION:.0%}")


def _edges(label, time, signal, min_periods):
    swing = 0.5 * (signal.max() - signal.min())
    if swing < AMPLITUDE_FLOOR:
        raise MeasureError(f"not oscillating: {label} swings {swing * 1e3:.3g} "
                           f"mV peak, the floor is {AMPLITUDE_FLOOR * 1e3:g} mV")
    times, rising = _crossings(time, signal, HYSTERESIS_FRACTION * swing)
    if len(times) < 3:
        raise MeasureError(f"not oscillating: {label} has {len(times)} zero "
                           f"crossings in the window")
    period = _period(times, rising)
    _sustained(label, time, signal, times, period)

    periods = (len(times) - 1) // 2
    if periods < min_periods:
        raise MeasureError(f"truncated: {label} has {periods} whole periods in "
                           f"the window, {min_periods} are needed")

    for edge in (rising, ~rising):
        spans = np.diff(times[edge])
        if len(spans) == 0:
            continue
        median = np.median(spans)
        worst = np.max(np.abs(spans - median)) / median
        if worst > PERIOD_TOLERANCE:
            raise MeasureError(f"not a steady oscillation: a period of {label} "
                               f"is {worst:.0%} off the median, the limit is "
                               f"{PERIOD_TOLERANCE:.0%}")
    return times, rising, period, periods


def measure(time, i, q, start, stop, min_periods=MIN_PERIODS):
    """Frequency, Q lag and amplitudes of a differential I/Q pair inside
    [start, stop] seconds."""
    time, i, q = (np.asarray(array, dtype=float) for array in (time, i, q))
    if not (time.ndim == i.ndim == q.ndim == 1 and
            len(time) == len(i) == len(q)):
        raise MeasureError("garbled: time, I and Q must be 1-D arrays of one "
                           "length")
    if len(time) < 2:
        raise MeasureError(f"garbled: {len(time)} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(i))
            and np.all(np.isfinite(q))):
        raise MeasureError("garbled: NaN or infinite sample")
    backward = np.flatnonzero(np.diff(time) <= 0)
    if len(backward):
        row = backward[0] + 1
        hint = ""
        if time[row] == time[row - 1]:
            hint = (", which can be print rounding (set numdgt=15 before "
                    "wrdata)")
        raise MeasureError(f"garbled: time is not strictly increasing at row "
                           f"{row + 1} of the data ({time[row]:.9g} s after "
                           f"{time[row - 1]:.9g} s{hint})")
    if min_periods < 1:
        raise MeasureError(f"min_periods must be at least 1, not {min_periods}")

    # window
    if not start < stop:
        raise MeasureError(f"window start {start:g} s is not before stop "
                           f"{stop:g} s")
    slack = WINDOW_EDGE_TOLERANCE * (time[-1] - time[0])
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasureError(f"truncated: window [{start:g}, {stop:g}] s is not "
                           f"inside the data [{time[0]:g}, {time[-1]:g}] s")
    inside = (time >= start) & (time <= stop)
    time, i, q = time[inside], i[inside], q[inside]
    if len(time) < 3:
        raise MeasureError(f"truncated: {len(time)} samples in the window")

    # crossings and frequency
    i_times, i_rising, i_period, periods = _edges("I", time, i, min_periods)
    q_times, q_rising, q_period, _ = _edges("Q", time, q, min_periods)
    mismatch = abs(i_period / q_period - 1.0)
    if mismatch > FREQUENCY_TOLERANCE:
        raise MeasureError(f"frequency mismatch: I at {1e-9 / i_period:.6g} GHz, "
                           f"Q at {1e-9 / q_period:.6g} GHz, apart by "
                           f"{mismatch:.1%}, the limit is "
                           f"{FREQUENCY_TOLERANCE:.0%}")

    # lock
    span = time[-1] - time[0]
    drift, error = _lag_drift(i_times, i_rising, q_times, q_rising, span)
    if (abs(drift) > LAG_DRIFT_LIMIT_DEG
            and abs(drift) > LAG_DRIFT_SIGNIFICANCE * error):
        slip = drift * i_period / (360.0 * span)
        raise MeasureError(f"not locked: the Q lag drifts {drift:+.1f} "
                           f"degrees across the window, as if Q ran "
                           f"{abs(slip):.2%} "
                           f"{'slower' if slip > 0 else 'faster'} than I, the "
                           f"limit is {LAG_DRIFT_LIMIT_DEG:g}")

    # lag, each edge direction on its own so offsets cancel
    means = []
    for direction in (True, False):
        reference = i_times[i_rising == direction]
        follower = q_times[q_rising == direction]
        previous = np.searchsorted(reference, follower, "right") - 1
        usable = previous >= 0
        lags = 360.0 * (follower[usable] - reference[previous[usable]]) / i_period
        if len(lags) == 0:
            continue
        mean = _circular_mean(lags)
        spread = np.max(np.abs([_wrap(lag - mean) for lag in lags]))
        if spread > LAG_SPREAD_LIMIT_DEG:
            raise MeasureError(f"not a steady oscillation: the Q lag wanders "
                               f"{spread:.1f} degrees from its mean, the limit "
                               f"is {LAG_SPREAD_LIMIT_DEG:g}")
        means.append(mean)
    if not means:
        raise MeasureError("truncated: no Q crossing follows an I crossing")
    lag = _wrap(_circular_mean(means))

    return Measurement(frequency=float(1.0 / i_period),
                       q_lag_deg=lag,
                       quad_error_deg=lag - 90.0,
                       amplitude_i=_amplitude(time, i, i_times, i_rising),
                       amplitude_q=_amplitude(time, q, q_times, q_rising),
                       periods=periods)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def _seconds(text):
    value = text.strip().lower()
    if value.endswith("s"):
        value = value[:-1]
    factor = 1.0
    if value and value[-1] in SCALE:
        factor = SCALE[value[-1]]
        value = value[:-1]
    try:
        seconds = float(value) * factor
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a time") from None
    if not math.isfinite(seconds):
        raise argparse.ArgumentTypeError(f"'{text}' is not a finite time")
    return seconds


def _count(text):
    try:
        number = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number") from None
    if number < 1:
        raise argparse.ArgumentTypeError(f"{number} is below 1")
    return number


def _fixed(value, decimals):
    # adding zero turns a rounded -0.0 into 0.0
    return f"{round(value, decimals) + 0.0:.{decimals}f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m enkwad.measure",
        description="Frequency, quadrature phase and amplitude of the I and Q "
                    "outputs in an ngspice wrdata file.")
    parser.add_argument("file")
    parser.add_argument("--start", type=_seconds, required=True,
                        help="window start, s (SPICE suffixes allowed)")
    parser.add_argument("--stop", type=_seconds, required=True,
                        help="window stop, s")
    parser.add_argument("--min-periods", type=_count, default=MIN_PERIODS)
    parser.add_argument("--i-column", help="header name of the I column")
    parser.add_argument("--q-column", help="header name of the Q column")
    parser.add_argument("--prefix", default="",
                        help="prepended to every printed name with '_'")
    arguments = parser.parse_args(argv)

    try:
        time, i, q = read_waveform(arguments.file, arguments.i_column,
                                   arguments.q_column)
        result = measure(time, i, q, arguments.start, arguments.stop,
                         arguments.min_periods)
    except (MeasureError, OSError) as error:
        print(f"enkwad.measure: {arguments.file}: {error}", file=sys.stderr)
        return 1

    prefix = f"{arguments.prefix}_" if arguments.prefix else ""
    figures = [("frequency_ghz",  _fixed(result.frequency * 1e-9, 6)),
               ("q_lag_deg",      _fixed(result.q_lag_deg, 4)),
               ("quad_error_deg", _fixed(result.quad_error_deg, 4)),
               ("amplitude_i_mv", _fixed(result.amplitude_i * 1e3, 3)),
               ("amplitude_q_mv", _fixed(result.amplitude_q * 1e3, 3)),
               ("periods",        f"{result.periods:d}")]
    for name, value in figures:
        print(f"{prefix}{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
