# ==============================================================================
# test_spectrum.py  spurious tone finder on synthetic waveforms
# ==============================================================================

import numpy as np
import pytest

from enkwad.measure import MeasureError
from enkwad.spectrum import tones

START, STOP = 5e-9, 30e-9


def waveform(*components, step=3e-12, jitter=0.0, seed=0):
    """Sum of (amplitude, frequency) sines on a slightly uneven time grid."""
    rng = np.random.default_rng(seed)
    time = np.cumsum(step * (1 + jitter * rng.uniform(-1, 1, int(35e-9 / step))))
    signal = sum(amplitude * np.sin(2 * np.pi * frequency * time)
                 for amplitude, frequency in components)
    return time, signal


def test_second_tone_level_and_frequency():
    time, signal = waveform((0.6, 2.6e9), (0.6 * 10 ** (-10 / 20), 3.8e9), jitter=0.3)
    result = tones(time, signal, START, STOP)
    assert result.carrier == pytest.approx(2.6e9, rel=2e-3)
    assert result.spur == pytest.approx(3.8e9, rel=5e-3)
    assert result.spur_dbc == pytest.approx(-10, abs=0.5)


def test_tone_below_carrier_is_found():
    time, signal = waveform((0.5, 2.4e9), (0.5 * 10 ** (-35 / 20), 1.3e9))
    result = tones(time, signal, START, STOP)
    assert result.spur == pytest.approx(1.3e9, rel=5e-3)
    assert result.spur_dbc == pytest.approx(-35, abs=0.5)


def test_levels_in_both_orders():
    # the larger component is the carrier whichever comes first
    time, low_first = waveform((0.1, 2.0e9), (0.5, 2.9e9))
    _, high_first = waveform((0.5, 2.9e9), (0.1, 2.0e9))
    for signal in (low_first, high_first):
        result = tones(time, signal, START, STOP)
        assert result.carrier == pytest.approx(2.9e9, rel=2e-3)
        assert result.spur == pytest.approx(2.0e9, rel=5e-3)
        assert result.spur_dbc == pytest.approx(20 * np.log10(0.1 / 0.5), abs=0.5)


def test_harmonics_are_not_tones():
    time, signal = waveform((0.6, 2.5e9), (0.2, 7.5e9), (0.1, 5.0e9),
                            (0.6 * 10 ** (-50 / 20), 3.3e9))
    result = tones(time, signal, START, STOP)
    assert result.spur == pytest.approx(3.3e9, rel=5e-3)
    assert result.spur_dbc == pytest.approx(-50, abs=1)


def test_window_outside_data_is_rejected():
    time, signal = waveform((0.6, 2.5e9))
    with pytest.raises(MeasureError, match="truncated"):
        tones(time, signal, START, 40e-9)


def test_flat_signal_is_rejected():
    time, _ = waveform((0.6, 2.5e9))
    with pytest.raises(MeasureError, match="not oscillating"):
        tones(time, np.zeros_like(time), START, STOP)


def test_garbled_time_is_rejected():
    time, signal = waveform((0.6, 2.5e9))
    time[100] = time[99]
    with pytest.raises(MeasureError, match="garbled"):
        tones(time, signal, START, STOP)
    time, signal = waveform((0.6, 2.5e9))
    signal[50] = np.nan
    with pytest.raises(MeasureError, match="garbled"):
        tones(time, signal, START, STOP)


def test_pure_tone_has_no_spur():
    # the search band's largest bin lies on the carrier's skirt at the guard edge
    for frequency in (2.3e9, 2.3587e9, 2.4e9, 2.6421e9):
        time, signal = waveform((0.6, frequency))
        result = tones(time, signal, START, STOP)
        assert np.isfinite(result.spur_dbc)
        assert result.spur_dbc < -50
