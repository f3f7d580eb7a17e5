# ==============================================================================
# figures.py  bench figures from the waveforms the decks write
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from enkwad.measure import MeasureError, measure, read_waveform  # noqa: E402

RUN_DIR = Path(os.environ.get("SIGNOFF_DIR", "."))

# ------------------------------------------------------------------------------
# Windows, s
# ------------------------------------------------------------------------------

STATIC_WINDOW = (55e-9, 80e-9)       # static benches, after acquire ends at 40 ns
FINAL_WINDOW  = (340e-9, 400e-9)     # sequencer benches, settled
READY_PERIODS = 10                   # wake rows, periods after ready


def emit(name, value, decimals=4):
    print(f"{name} = {round(value, decimals) + 0.0:.{decimals}f}")


def load(name, *columns):
    path = RUN_DIR / name
    time, i, q = read_waveform(path, "vi", "vq")
    extra = []
    if columns:
        table = np.loadtxt(path, skiprows=1)
        header = path.read_text().split("\n", 1)[0].split()
        extra = [table[:, header.index(column)] for column in columns]
    return (time, i, q, *extra)


def window(name, span):
    time, i, q = load(name)
    return measure(time, i, q, *span)


def crossing(time, signal, level):
    above = signal > level
    rising = np.flatnonzero(~above[:-1] & above[1:])
    if len(rising) == 0:
        raise MeasureError(f"no rising crossing of {level:.3g} V")
    k = rising[0]
    return time[k] + (level - signal[k]) * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k])


# ------------------------------------------------------------------------------
# Benches
# ------------------------------------------------------------------------------

def band():
    low = window("band_code0.txt", STATIC_WINDOW)
    high = window("band_code15.txt", STATIC_WINDOW)
    emit("f_code0_ghz", low.frequency * 1e-9, 5)
    emit("f_code15_ghz", high.frequency * 1e-9, 5)
    amplitudes = [low.amplitude_i, low.amplitude_q, high.amplitude_i, high.amplitude_q]
    emit("vout_min_mv", min(amplitudes) * 1e3, 1)
    emit("lag_code0_deg", low.q_lag_deg, 2)
    emit("lag_code15_deg", high.q_lag_deg, 2)


def steps():
    frequencies = [window(f"steps_code{code}.txt", STATIC_WINDOW).frequency
                   for code in range(16)]
    for code, frequency in enumerate(frequencies):
        emit(f"f_code{code}_ghz", frequency * 1e-9, 5)
    steps_mhz = np.diff(frequencies) * 1e-6
    if np.any(steps_mhz <= 0):
        code = int(np.flatnonzero(steps_mhz <= 0)[0])
        print(f"figures.py: frequency falls from code {code} to {code + 1}", file=sys.stderr)
    emit("max_step_mhz", float(np.max(np.abs(steps_mhz))), 2)


def quad():
    result = window("quad.txt", STATIC_WINDOW)
    emit("error_deg", result.quad_error_deg, 3)
    emit("f_ghz", result.frequency * 1e-9, 5)


def macro():
    result = window("macro.txt", FINAL_WINDOW)
    emit("q_lag_deg", result.q_lag_deg, 3)
    emit("f_ghz", result.frequency * 1e-9, 5)
    emit("vout_i_mv", result.amplitude_i * 1e3, 1)
    emit("vout_q_mv", result.amplitude_q * 1e3, 1)


def wake():
    time, i, q, ready, enable = load("wake.txt", "ready", "enable")
    supply = float(np.max(enable))
    t_enable = crossing(time, enable, supply / 2)
    t_ready = crossing(time, ready, supply / 2)
    final = measure(time, i, q, *FINAL_WINDOW)
    span = (t_ready, t_ready + READY_PERIODS / final.frequency)
    first = measure(time, i, q, *span, min_periods=READY_PERIODS - 1)
    amplitude = min(first.amplitude_i, first.amplitude_q)
    final_amplitude = min(final.amplitude_i, final.amplitude_q)
    emit("t_ready_ns", (t_ready - t_enable) * 1e9, 3)
    emit("ready_q_lag_deg", first.q_lag_deg, 2)
    emit("ready_f_err_pct", abs(first.frequency / final.frequency - 1) * 100, 4)
    emit("ready_amp_err_pct", abs(amplitude / final_amplitude - 1) * 100, 3)
    emit("final_q_lag_deg", final.q_lag_deg, 2)


BENCHES = {"band": band, "steps": steps, "quad": quad, "macro": macro, "wake": wake}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]]()
    except (MeasureError, OSError, ValueError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
