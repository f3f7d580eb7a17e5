# ==============================================================================
# spectrum.py  spurious tones beside the carrier of a waveform
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from enkwad.measure import MeasureError

# ------------------------------------------------------------------------------
# Limits
# ------------------------------------------------------------------------------

SAMPLE_STEP       = 2e-12    # s, uniform resampling of the simulator's points
HARMONIC_GUARD    = 0.10     # of the carrier, each side of a harmonic
LOWEST_TONE       = 0.25     # of the carrier, below this is settling, not a tone
HIGHEST_TONE      = 12e9     # Hz
MIN_CARRIER_BINS  = 10       # carrier frequency in resolution bins


@dataclass(frozen=True)
class Tones:
    carrier:   float    # Hz
    spur:      float    # Hz, the largest tone that is no harmonic of the carrier
    spur_dbc:  float    # dB of the spur against the carrier, negative


def _peak(frequencies, power, mask):
    index = np.flatnonzero(mask)[np.argmax(power[mask])]
    if not 0 < index < len(power) - 1:
        return frequencies[index], power[index]

    # the largest bin of a band can sit on a slope at the band's edge
    if power[index] < max(power[index - 1], power[index + 1]):
        return frequencies[index], power[index]

    # parabola through the log spectrum, which holds a tone between bins
    left, centre, right = np.log(power[index - 1:index + 2] + 1e-300)
    denominator = left - 2 * centre + right
    shift = 0.5 * (left - right) / denominator if denominator else 0.0
    step = frequencies[1] - frequencies[0]
    return frequencies[index] + shift * step, np.exp(centre - 0.25 * (left - right) * shift)


def tones(time, signal, start, stop):
    """Carrier and largest other tone of signal between start and stop.
    Tones within HARMONIC_GUARD of a harmonic of the carrier are not counted."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if len(time) != len(signal) or len(time) < 2:
        raise MeasureError("garbled: time and signal differ in length or are empty")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(signal)):
        raise MeasureError("garbled: time or signal is not finite")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("garbled: time is not increasing")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"truncated: the window {start:.4g} to {stop:.4g} s is not "
                           f"inside the data, {time[0]:.4g} to {time[-1]:.4g} s")

    # uniform samples, Hann window
    grid = np.arange(start, stop, SAMPLE_STEP)
    samples = np.interp(grid, time, signal)
    samples = (samples - np.mean(samples)) * np.hanning(len(samples))
    power = np.abs(np.fft.rfft(samples)) ** 2
    frequencies = np.fft.rfftfreq(len(samples), SAMPLE_STEP)
    resolution = frequencies[1]

    usable = (frequencies >= 2 * resolution) & (frequencies <= HIGHEST_TONE)
    if not np.any(usable) or np.max(power[usable]) <= 0:
        raise MeasureError("not oscillating: the window holds no tone")
    carrier, carrier_power = _peak(frequencies, power, usable)
    if carrier < MIN_CARRIER_BINS * resolution:
        raise MeasureError(f"truncated: the window holds fewer than {MIN_CARRIER_BINS} "
                           f"periods of the {carrier:.4g} Hz carrier")

    others = usable & (frequencies >= LOWEST_TONE * carrier)
    harmonic = np.round(frequencies / carrier)
    near = (harmonic >= 1) & (np.abs(frequencies - harmonic * carrier)
                              <= HARMONIC_GUARD * carrier)
    others &= ~near
    if not np.any(others):
        raise MeasureError("truncated: no band outside the carrier's harmonics to search")
    spur, spur_power = _peak(frequencies, power, others)
    return Tones(carrier=carrier, spur=spur,
                 spur_dbc=10 * np.log10(spur_power / carrier_power))
