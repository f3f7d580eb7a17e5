# ==============================================================================
# test_measure.py  phase and frequency meter against synthetic waveforms
# ==============================================================================

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from enkwad.measure import MeasureError, measure, read_waveform

ROOT       = Path(__file__).resolve().parents[1]
CASES      = ROOT / "tests" / "cases"
FREQUENCY  = 2.4e9
PERIOD     = 1.0 / FREQUENCY
I_NAME     = "v(lo_ip)-v(lo_in)"
Q_NAME     = "v(lo_qp)-v(lo_qn)"
START      = 3.1 * PERIOD
STOP       = 27.9 * PERIOD
SHORT_STOP = START + 10 * PERIOD
WINDOWS    = [pytest.param(STOP, 10, id="long"),
              pytest.param(SHORT_STOP, 9, id="ready")]


# ------------------------------------------------------------------------------
# Waveform generator
# ------------------------------------------------------------------------------

def ragged_time(duration, step, seed):
    # ngspice-like grid: steps spread over a factor of six, with an
    # occasional very short step as at a breakpoint
    rng = np.random.default_rng(seed)
    count = int(2 * duration / step) + 10
    steps = step * rng.uniform(0.3, 1.8, count)
    steps[rng.random(count) < 0.02] *= 1e-3
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < duration]
    return np.append(time, duration)


def sine_pair(lag_deg=90.0, frequency=FREQUENCY, amplitude_i=0.5,
              amplitude_q=0.5, periods=30, points=40, seed=1):
    time = ragged_time(periods / frequency, 1.0 / (points * frequency), seed)
    phase = 2 * np.pi * frequency * time
    i = amplitude_i * np.sin(phase)
    q = amplitude_q * np.sin(phase - np.radians(lag_deg))
    return time, i, q


def write_wrdata(path, names, columns):
    # layout of ngspice's wrdata with wr_singlescale and wr_vecnames
    lines = [" " + " ".join(name.ljust(15) for name in names)]
    for row in np.column_stack(columns):
        lines.append(" ".join(f"{value: .8e}" for value in row) + " ")
    path.write_text("\n".join(lines) + "\n")
    return path


def write_pair(path, time, i, q):
    return write_wrdata(path, ["time", I_NAME, Q_NAME], [time, i, q])


def measure_file(path, **options):
    columns = {key: options.pop(key) for key in ("i_column", "q_column")
               if key in options}
    time, i, q = read_waveform(path, **columns)
    return measure(time, i, q, options.pop("start", START),
                   options.pop("stop", STOP), **options)


def good_file(tmp_path):
    return write_pair(tmp_path / "good.txt", *sine_pair())


def edit_line(path, number, edit):
    lines = path.read_text().splitlines()
    lines[number - 1] = edit(lines[number - 1])
    path.write_text("\n".join(lines) + "\n")
    return path


def tone(time, frequency=FREQUENCY):
    return 2 * np.pi * frequency * time


def write_phases(path, time, phase_i, phase_q, envelope=1.0):
    return write_pair(path, time, 0.5 * envelope * np.sin(phase_i),
                      0.5 * envelope * np.sin(phase_q))


def jitter(time, degrees, rng):
    # phase knots a quarter period apart, one under each crossing of I and Q
    knots = np.arange(0.0, time[-1] + PERIOD, PERIOD / 4)
    steps = np.radians(rng.normal(0.0, degrees, len(knots)))
    return np.interp(time, knots, steps)


def along(time, stop):
    return (time - START) / (stop - START)


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

def test_quadrature(tmp_path):
    result = measure_file(good_file(tmp_path))
    assert result.q_lag_deg == pytest.approx(90.0, abs=0.05)
    assert result.quad_error_deg == pytest.approx(0.0, abs=0.05)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert result.periods == 24


def test_lead_is_negative(tmp_path):
    path = write_pair(tmp_path / "lead.txt", *sine_pair(lag_deg=-90.0))
    result = measure_file(path)
    assert result.q_lag_deg == pytest.approx(-90.0, abs=0.05)
    assert result.quad_error_deg == pytest.approx(-180.0, abs=0.05)


@pytest.mark.parametrize("lag", [80.0, 100.0, 178.0, -178.0])
def test_unequal_pair_both_orders(tmp_path, lag):
    pair = sine_pair(lag_deg=lag, amplitude_i=0.5, amplitude_q=0.3, seed=2)
    path = write_pair(tmp_path / "pair.txt", *pair)

    straight = measure_file(path)
    assert straight.q_lag_deg == pytest.approx(lag, abs=0.05)
    assert straight.amplitude_i == pytest.approx(0.5, rel=2e-3)
    assert straight.amplitude_q == pytest.approx(0.3, rel=2e-3)

    swapped = measure_file(path, i_column=Q_NAME, q_column=I_NAME)
    assert swapped.q_lag_deg == pytest.approx(-lag, abs=0.05)
    assert swapped.amplitude_i == pytest.approx(0.3, rel=2e-3)
    assert swapped.amplitude_q == pytest.approx(0.5, rel=2e-3)


def test_lag_wraps_at_half_turn(tmp_path):
    path = write_pair(tmp_path / "opposite.txt", *sine_pair(lag_deg=180.0))
    lag = measure_file(path).q_lag_deg
    assert -180.0 < lag <= 180.0
    assert abs(lag) == pytest.approx(180.0, abs=0.05)


def test_known_frequency(tmp_path):
    frequency = 2.437e9
    pair = sine_pair(frequency=frequency, seed=3)
    path = write_pair(tmp_path / "channel.txt", *pair)
    result = measure_file(path, start=3.1 / frequency, stop=27.9 / frequency)
    assert result.frequency == pytest.approx(frequency, rel=1e-4)
    assert result.q_lag_deg == pytest.approx(90.0, abs=0.05)


def test_offset_and_third_harmonic(tmp_path):
    # Q is the distorted I waveform a quarter period later, with its own
    # offset, so the true lag stays 90 degrees
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=4)

    def shape(at):
        phase = 2 * np.pi * FREQUENCY * at
        return 0.5 * np.sin(phase) + 0.05 * np.sin(3 * phase + 0.5)

    i = shape(time) + 0.05
    q = shape(time - PERIOD / 4) - 0.03
    distorted = measure_file(write_pair(tmp_path / "distorted.txt", time, i, q))
    clean = measure_file(good_file(tmp_path))
    assert distorted.q_lag_deg == pytest.approx(90.0, abs=0.2)
    assert distorted.q_lag_deg == pytest.approx(clean.q_lag_deg, abs=0.2)
    assert distorted.frequency == pytest.approx(FREQUENCY, rel=1e-4)


def test_noise_on_slow_edge(tmp_path):
    # fine steps let noise cross zero several times on each edge
    time, i, q = sine_pair(points=400, seed=5)
    rng = np.random.default_rng(6)
    i = i + rng.normal(0.0, 0.004, len(time))
    q = q + rng.normal(0.0, 0.004, len(time))
    result = measure_file(write_pair(tmp_path / "noisy.txt", time, i, q))
    assert result.periods == 24
    assert result.q_lag_deg == pytest.approx(90.0, abs=0.5)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-3)


def test_extra_columns_and_spaced_names(tmp_path):
    time, i, q = sine_pair(lag_deg=80.0)
    names = ["time", "v(lo_ip)", "v(lo_qp) - v(lo_qn)", "v(lo_ip) - v(lo_in)"]
    path = write_wrdata(tmp_path / "extra.txt", names, [time, i, q, i])
    result = measure_file(path, i_column="v(lo_ip)-v(lo_in)",
                          q_column="V(LO_QP)-V(LO_QN)")
    assert result.q_lag_deg == pytest.approx(80.0, abs=0.05)


def test_ngspice_output(tmp_path):
    assert shutil.which("ngspice"), "ngspice is needed to check its wrdata format"
    deck = CASES / "quadrature_sources.cir"
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, check=True,
                   capture_output=True, timeout=60)
    time, i, q = read_waveform(tmp_path / "waveform.txt")
    assert np.ptp(np.diff(time)) > 0
    result = measure(time, i, q, 2e-9, 12e-9)
    assert result.q_lag_deg == pytest.approx(90.0, abs=0.05)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-4)
    assert result.amplitude_i == pytest.approx(0.6, rel=2e-3)
    assert result.amplitude_q == pytest.approx(0.5, rel=2e-3)


# ------------------------------------------------------------------------------
# Rejections
# ------------------------------------------------------------------------------

def test_window_past_data(tmp_path):
    with pytest.raises(MeasureError, match="truncated"):
        measure_file(good_file(tmp_path), stop=40 * PERIOD)


def test_window_before_data(tmp_path):
    with pytest.raises(MeasureError, match="truncated"):
        measure_file(good_file(tmp_path), start=-5 * PERIOD, stop=-PERIOD)


def test_too_few_periods(tmp_path):
    with pytest.raises(MeasureError, match="truncated.*whole periods"):
        measure_file(good_file(tmp_path), stop=START + 5 * PERIOD)


def test_min_periods_option(tmp_path):
    result = measure_file(good_file(tmp_path), stop=START + 5 * PERIOD,
                          min_periods=3)
    assert result.periods == 4


def test_non_numeric_field(tmp_path):
    path = edit_line(good_file(tmp_path), 50,
                     lambda line: line.replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="garbled: line 50 field 1"):
        read_waveform(path)


def test_time_not_increasing(tmp_path):
    time, i, q = sine_pair()
    time[200], time[201] = time[201], time[200]
    with pytest.raises(MeasureError, match="garbled: time is not strictly"):
        measure_file(write_pair(tmp_path / "backward.txt", time, i, q))


def test_repeated_time(tmp_path):
    time, i, q = sine_pair()
    time[201] = time[200]
    with pytest.raises(MeasureError, match="garbled: time is not strictly"):
        measure_file(write_pair(tmp_path / "repeated.txt", time, i, q))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite(tmp_path, word):
    path = edit_line(good_file(tmp_path), 120,
                     lambda line: " ".join(line.split()[:2] + [word]))
    with pytest.raises(MeasureError, match="garbled: line 120 field 3"):
        read_waveform(path)


def test_missing_column(tmp_path):
    with pytest.raises(MeasureError, match="garbled: no column named 'v\\(lo_q\\)'"):
        read_waveform(good_file(tmp_path), q_column="v(lo_q)")


def test_wrong_column_count(tmp_path):
    path = edit_line(good_file(tmp_path), 77, lambda line: line + " 1.0")
    with pytest.raises(MeasureError, match="garbled: line 77 has 4 fields"):
        read_waveform(path)


def test_short_row(tmp_path):
    path = edit_line(good_file(tmp_path), 77,
                     lambda line: " ".join(line.split()[:2]))
    with pytest.raises(MeasureError, match="garbled: line 77 has 2 fields"):
        read_waveform(path)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="garbled: empty file"):
        read_waveform(path)


def test_header_only(tmp_path):
    path = tmp_path / "header.txt"
    path.write_text(f" time            {I_NAME} {Q_NAME}\n")
    with pytest.raises(MeasureError, match="garbled: header only"):
        read_waveform(path)


def test_no_header(tmp_path):
    path = good_file(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(MeasureError, match="garbled: first line holds numbers"):
        read_waveform(path)


def test_flat_signal(tmp_path):
    time, i, q = sine_pair()
    flat = np.full_like(q, 0.2e-3)
    with pytest.raises(MeasureError, match="not oscillating: Q"):
        measure_file(write_pair(tmp_path / "flat.txt", time, i, flat))


def test_offset_without_crossings(tmp_path):
    time, i, q = sine_pair()
    with pytest.raises(MeasureError, match="not oscillating: I has 0 zero"):
        measure_file(write_pair(tmp_path / "lifted.txt", time, i + 0.6, q))


def test_doubled_frequency(tmp_path):
    time, i, _ = sine_pair()
    q = 0.5 * np.sin(4 * np.pi * FREQUENCY * time - np.pi / 2)
    with pytest.raises(MeasureError, match="frequency mismatch"):
        measure_file(write_pair(tmp_path / "doubled.txt", time, i, q))


def test_slightly_detuned_pair(tmp_path):
    time, i, _ = sine_pair()
    q = 0.5 * np.sin(2 * np.pi * 1.05 * FREQUENCY * time)
    with pytest.raises(MeasureError, match="frequency mismatch"):
        measure_file(write_pair(tmp_path / "detuned.txt", time, i, q))


def test_irregular_period(tmp_path):
    # one period of I is stretched to 1.5 periods
    time, _, q = sine_pair()
    cycles = FREQUENCY * time
    stretched = np.where(cycles < 12, cycles,
                         np.where(cycles < 13.5, 12 + (cycles - 12) / 1.5,
                                  cycles - 0.5))
    i = 0.5 * np.sin(2 * np.pi * stretched)
    with pytest.raises(MeasureError, match="not a steady oscillation"):
        measure_file(write_pair(tmp_path / "irregular.txt", time, i, q))


# ------------------------------------------------------------------------------
# Lock
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stop, min_periods", WINDOWS)
@pytest.mark.parametrize("offset", [1e-3, -1e-3, 1e-2, -1e-2])
def test_frequency_offset(tmp_path, offset, stop, min_periods):
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=7)
    q_phase = tone(time, (1 + offset) * FREQUENCY) - np.pi / 2
    path = write_phases(tmp_path / "offset.txt", time, tone(time), q_phase)
    speed = "faster" if offset > 0 else "slower"
    with pytest.raises(MeasureError, match=f"not locked: .* Q ran .* {speed}"):
        measure_file(path, stop=stop, min_periods=min_periods)


def jittered_file(tmp_path, offset):
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=8)
    rng = np.random.default_rng(9)
    i_phase = tone(time) + jitter(time, 0.3, rng)
    q_phase = (tone(time, (1 + offset) * FREQUENCY) - np.pi / 2
               + jitter(time, 0.3, rng))
    return write_phases(tmp_path / "jitter.txt", time, i_phase, q_phase)


@pytest.mark.parametrize("stop, min_periods", WINDOWS)
def test_jittered_lock(tmp_path, stop, min_periods):
    result = measure_file(jittered_file(tmp_path, 0.0), stop=stop,
                          min_periods=min_periods)
    assert result.q_lag_deg == pytest.approx(90.0, abs=0.3)
    assert result.frequency == pytest.approx(FREQUENCY, rel=1e-3)


@pytest.mark.parametrize("offset", [1e-3, -1e-3])
def test_jittered_offset(tmp_path, offset):
    # Checked over the long window only. In ten periods this jitter leaves the
    # slip of a 0.1 % offset under two standard deviations above the limit.
    with pytest.raises(MeasureError, match="not locked"):
        measure_file(jittered_file(tmp_path, offset))


@pytest.mark.parametrize("stop, min_periods", WINDOWS)
@pytest.mark.parametrize("sweep", [1e-2, -1e-2])
def test_common_chirp(tmp_path, sweep, stop, min_periods):
    # I and Q sweep together by the given fraction across the window
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=10)
    rate = sweep / (stop - START)
    phase = tone(time + 0.5 * rate * (time - START) ** 2)
    path = write_phases(tmp_path / "chirp.txt", time, phase, phase - np.pi / 2)
    result = measure_file(path, stop=stop, min_periods=min_periods)
    assert result.q_lag_deg == pytest.approx(90.0, abs=0.5)
    assert result.frequency == pytest.approx((1 + sweep / 2) * FREQUENCY,
                                             rel=2e-3)


@pytest.mark.parametrize("phase", [0.0, 90.0, 180.0, 270.0])
@pytest.mark.parametrize("cycles", [0.5, 1.0, 2.0])
def test_lag_wobble(tmp_path, cycles, phase):
    # one degree either side of 90 across a ten period window
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=11)
    turns = cycles * along(time, SHORT_STOP)
    wobble = np.sin(2 * np.pi * turns + np.radians(phase))
    q_phase = tone(time) - np.radians(90.0 + wobble)
    path = write_phases(tmp_path / "wobble.txt", time, tone(time), q_phase)
    result = measure_file(path, stop=SHORT_STOP, min_periods=9)
    assert result.q_lag_deg == pytest.approx(90.0, abs=1.0)


@pytest.mark.parametrize("delay", [0.0, 0.3, 0.6, 1.0, 1.4, 2.1])
def test_second_tone(tmp_path, delay):
    # a second quadrature tone 10 dB down, as on a core that carries another
    # mode, scatters single lags without a lock failure
    time = ragged_time(40 * PERIOD, PERIOD / 40, seed=12)
    second = tone(time, 1.365 * FREQUENCY) + 0.7
    i = 0.5 * np.sin(tone(time)) + 0.16 * np.sin(second)
    q = (0.5 * np.sin(tone(time) - np.pi / 2)
         + 0.16 * np.sin(second - np.pi / 2))
    path = write_pair(tmp_path / "second.txt", time, i, q)
    start = START + delay * PERIOD
    result = measure_file(path, start=start, stop=start + 10 * PERIOD,
                          min_periods=9)
    assert result.q_lag_deg == pytest.approx(90.0, abs=3.0)


# ------------------------------------------------------------------------------
# Sustained oscillation
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("stop, min_periods", WINDOWS)
@pytest.mark.parametrize("which", ["both", "Q"])
def test_stop_inside_window(tmp_path, which, stop, min_periods):
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=13)
    running = np.where(along(time, stop) < 0.6, 1.0, 0.0)
    i = 0.5 * np.sin(tone(time)) * (running if which == "both" else 1.0)
    q = 0.5 * np.sin(tone(time) - np.pi / 2) * running
    path = write_pair(tmp_path / "stop.txt", time, i, q)
    label = "I" if which == "both" else "Q"
    with pytest.raises(MeasureError, match=f"not sustained: {label} has no "
                                           f"zero crossing in the last"):
        measure_file(path, stop=stop, min_periods=min_periods)


@pytest.mark.parametrize("stop, min_periods", WINDOWS)
@pytest.mark.parametrize("shape", ["linear", "exponential"])
def test_decay(tmp_path, shape, stop, min_periods):
    # down to a fifth of the starting swing at the end of the window
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=14)
    position = np.clip(along(time, stop), 0.0, 1.0)
    if shape == "linear":
        envelope = 1.0 - 0.8 * position
    else:
        envelope = 0.2 ** position
    path = write_phases(tmp_path / "decay.txt", time, tone(time),
                        tone(time) - np.pi / 2, envelope)
    with pytest.raises(MeasureError, match="not sustained: I swings"):
        measure_file(path, stop=stop, min_periods=min_periods)


@pytest.mark.parametrize("stop, min_periods", WINDOWS)
def test_growth(tmp_path, stop, min_periods):
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=15)
    envelope = 1.0 + 0.1 * np.clip(along(time, stop), 0.0, 1.0)
    path = write_phases(tmp_path / "growth.txt", time, tone(time),
                        tone(time) - np.pi / 2, envelope)
    result = measure_file(path, stop=stop, min_periods=min_periods)
    assert result.q_lag_deg == pytest.approx(90.0, abs=0.05)
    assert result.amplitude_i == pytest.approx(0.525, rel=1e-2)
    assert result.amplitude_q == pytest.approx(0.525, rel=1e-2)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

FIGURES = ["frequency_ghz", "q_lag_deg", "quad_error_deg", "amplitude_i_mv",
           "amplitude_q_mv", "periods"]


def run_meter(*arguments):
    return subprocess.run([sys.executable, "-m", "enkwad.measure", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_cli_prints_figures(tmp_path):
    path = write_pair(tmp_path / "pair.txt",
                      *sine_pair(lag_deg=80.0, amplitude_q=0.3))
    run = run_meter(str(path), "--start", f"{START!r}", "--stop", "11.6n",
                    "--prefix", "lo")
    assert run.returncode == 0, run.stderr
    lines = run.stdout.splitlines()
    pairs = [re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line) for line in lines]
    assert all(pairs), lines
    figures = {match[1]: float(match[2]) for match in pairs}
    assert list(figures) == [f"lo_{name}" for name in FIGURES]
    assert figures["lo_frequency_ghz"] == pytest.approx(2.4, rel=1e-4)
    assert figures["lo_q_lag_deg"] == pytest.approx(80.0, abs=0.05)
    assert figures["lo_quad_error_deg"] == pytest.approx(-10.0, abs=0.05)
    assert figures["lo_amplitude_i_mv"] == pytest.approx(500.0, rel=2e-3)
    assert figures["lo_amplitude_q_mv"] == pytest.approx(300.0, rel=2e-3)
    assert figures["lo_periods"] == 24


@pytest.mark.parametrize("case", ["doubled", "missing", "column", "window",
                                  "argument"])
def test_cli_rejects(tmp_path, case):
    time, i, q = sine_pair()
    path = tmp_path / "bad.txt"
    arguments = ["--start", str(START), "--stop", str(STOP)]
    if case == "doubled":
        q = 0.5 * np.sin(4 * np.pi * FREQUENCY * time)
    write_pair(path, time, i, q)
    if case == "missing":
        path = tmp_path / "absent.txt"
    if case == "column":
        arguments += ["--i-column", "v(nowhere)"]
    if case == "window":
        arguments = ["--start", "5n", "--stop", "1n"]
    if case == "argument":
        arguments = ["--start", "5n", "--stop", "later"]
    run = run_meter(str(path), *arguments)
    assert run.returncode != 0
    assert run.stdout == ""
    assert run.stderr.strip()


@pytest.mark.parametrize("case, message", [("offset", "not locked"),
                                           ("stop", "not sustained")])
def test_cli_rejects_lock_and_stop(tmp_path, case, message):
    time = ragged_time(30 * PERIOD, PERIOD / 40, seed=16)
    i = 0.5 * np.sin(tone(time))
    q = 0.5 * np.sin(tone(time, 1.001 * FREQUENCY) - np.pi / 2)
    if case == "stop":
        q = 0.5 * np.sin(tone(time) - np.pi / 2) * (along(time, STOP) < 0.6)
    path = write_pair(tmp_path / f"{case}.txt", time, i, q)
    run = run_meter(str(path), "--start", str(START), "--stop", str(STOP))
    assert run.returncode == 1
    assert run.stdout == ""
    assert f"enkwad.measure: {path}: {message}" in run.stderr
