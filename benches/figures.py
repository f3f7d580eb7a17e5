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
SHORT_WINDOW  = (46e-9, 58e-9)       # static_short.sp, steps, quad and model
FINAL_SPAN    = 25e-9                # sequencer benches, settled, before the end
READY_PERIODS = 10                   # wake rows, periods after ready


def emit(name, value, decimals=4):
    print(f"{name} = {round(value, decimals) + 0.0:.{decimals}f}")


def load(name, *columns, folder=None):
    path = Path(folder or RUN_DIR) / name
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


def final(time, i, q):
    return measure(time, i, q, time[-1] - FINAL_SPAN, time[-1])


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

def quad():
    result = window("static.txt", SHORT_WINDOW)
    emit("error_deg", result.quad_error_deg, 3)
    emit("f_ghz", result.frequency * 1e-9, 5)


def macro():
    result = final(*load("macro.txt"))
    emit("q_lag_deg", result.q_lag_deg, 3)
    emit("f_ghz", result.frequency * 1e-9, 5)
    emit("vout_i_mv", result.amplitude_i * 1e3, 1)
    emit("vout_q_mv", result.amplitude_q * 1e3, 1)


def wake_figures(folder=None):
    """Wake-up figures of one run, keyed by their printed names."""
    time, i, q, ready, enable = load("wake.txt", "ready", "enable", folder=folder)
    supply = float(np.max(enable))
    t_enable = crossing(time, enable, supply / 2)
    t_ready = crossing(time, ready, supply / 2)
    settled = final(time, i, q)
    span = (t_ready, t_ready + READY_PERIODS / settled.frequency)
    first = measure(time, i, q, *span, min_periods=READY_PERIODS - 1)
    amplitude = min(first.amplitude_i, first.amplitude_q)
    final_amplitude = min(settled.amplitude_i, settled.amplitude_q)
    return {
        "t_ready_ns":        (t_ready - t_enable) * 1e9,
        "ready_q_lag_deg":   first.q_lag_deg,
        "ready_f_err_pct":   abs(first.frequency / settled.frequency - 1) * 100,
        "ready_amp_err_pct": abs(amplitude / final_amplitude - 1) * 100,
        "final_q_lag_deg":   settled.q_lag_deg,
    }


BENCHES = {"quad": quad, "macro": macro}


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
