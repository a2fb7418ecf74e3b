# ----------------------------------------------------------------------------
# noise.py  Output noise of the noise bench, 100 Hz to 10 kHz
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .wrdata import MeasurementError, cell_current_ua, column, post_step, read, require_alive

LOW = 100.0
HIGH = 10e3


def integrate(frequency, density, low=LOW, high=HIGH):
    """RMS of a noise density (V/rtHz) from low to high, with log-log interpolation between points."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency column is not increasing")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"the spectrum covers {frequency[0]:.4g} Hz to {frequency[-1]:.4g} Hz, not {low:g} Hz to {high:g} Hz")
    if np.any(density <= 0):
        raise MeasurementError("the noise density has a value that is not positive")

    # Power-law pieces integrate exactly, so a coarse grid costs no accuracy.
    inside = (frequency > low) & (frequency < high)
    edges = np.concatenate(([low], frequency[inside], [high]))
    power = np.exp(np.interp(np.log(edges), np.log(frequency), np.log(density ** 2)))
    total = 0.0
    for f1, f2, p1, p2 in zip(edges[:-1], edges[1:], power[:-1], power[1:]):
        slope = np.log(p2 / p1) / np.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += p1 * f1 * np.log(f2 / f1)
        else:
            total += p1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return float(np.sqrt(total))


def spectrum(path, name="onoise_spectrum"):
    """(frequency, density) of a wrdata table written from ngspice's noise1 plot."""
    table = read(path)
    return np.real(column(table, "frequency", path)), np.abs(column(table, name, path))


def measure(folder):
    cell = column(read(folder / "cell.dat"), "i(vcell)", folder / "cell.dat")
    figures = {"icell_ua": cell_current_ua(cell[0])}
    require_alive(figures, "icell_ua", folder / "cell.dat")
    frequency, density = spectrum(folder / "noise.dat")
    figures["vn_uv"] = integrate(frequency, density) * 1e6
    return figures


def main():
    return post_step(measure)


if __name__ == "__main__":
    sys.exit(main())
