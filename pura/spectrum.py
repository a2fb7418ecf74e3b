# ----------------------------------------------------------------------------
# spectrum.py  Harmonic analysis of a settled periodic waveform
# ----------------------------------------------------------------------------

import numpy as np

from .wrdata import MeasurementError

POINTS_PER_PERIOD = 256
HARMONICS = 10


def resample(time, values, start, periods, frequency):
    """The waveform on a uniform grid over whole periods from start."""
    step = 1.0 / (frequency * POINTS_PER_PERIOD)
    grid = start + step * np.arange(periods * POINTS_PER_PERIOD)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasurementError("the time column is not increasing")
    if start < time[0] or grid[-1] + step > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"the waveform covers {time[0]:.6g} s to {time[-1]:.6g} s, "
                               f"not the {periods} periods from {start:.6g} s")
    return np.interp(grid, time, values)


def harmonics(samples, periods):
    """Complex amplitude of the mean and of harmonics 1 to HARMONICS (peak, not rms)."""
    spectrum = np.fft.rfft(samples) / len(samples)
    bins = periods * np.arange(HARMONICS + 1)
    amplitudes = 2 * spectrum[bins]
    amplitudes[0] = spectrum[0]
    return amplitudes


def thd(amplitudes):
    """Total harmonic distortion, harmonics 2 to HARMONICS over the fundamental."""
    fundamental = abs(amplitudes[1])
    if fundamental == 0:
        raise MeasurementError("the fundamental is zero, so THD is undefined")
    return float(np.sqrt(np.sum(np.abs(amplitudes[2:]) ** 2)) / fundamental)
