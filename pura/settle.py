# ----------------------------------------------------------------------------
# settle.py  Output settling of the toggle bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .wrdata import DEAD_NOTE, IREF_DEAD, MeasurementError, column, post_step, read

EDGES = (0.5e-3, 2.0e-3)
END = 3.5e-3
FINAL_SPAN = 100e-6
FULL_SCALE = 0.024 * np.sqrt(2)
BAND = 0.01


def settling_time(time, output, edge, end, band):
    """Time from edge to the last instant before end at which the output is outside band of its final value."""
    if not time[0] <= edge < end - FINAL_SPAN <= time[-1]:
        raise MeasurementError(f"the run ({time[0]:.4g} s to {time[-1]:.4g} s) does not hold the window {edge:.4g} s to {end:.4g} s")
    window = (time >= edge) & (time <= end)
    final = np.mean(output[window & (time >= end - FINAL_SPAN)])
    outside = np.nonzero(np.abs(output[window] - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    return float(time[window][outside[-1]] - edge)


def measure(folder):
    table = read(folder / "toggle.dat")
    time = column(table, "time", "toggle.dat")
    iref = float(np.min(column(table, "iref", "toggle.dat")[time >= EDGES[0]]))
    figures = {"iref_ua": iref * 1e6}
    if iref < IREF_DEAD:
        print(DEAD_NOTE)
        return figures
    output = column(table, "v(out)", "toggle.dat") - column(table, "v(vref)", "toggle.dat")
    ends = (*EDGES[1:], END)
    up, down = (settling_time(time, output, edge, end, BAND * FULL_SCALE) for edge, end in zip(EDGES, ends))
    return figures | {"t_up_us": up * 1e6, "t_down_us": down * 1e6, "t_settle_us": max(up, down) * 1e6}


def main():
    return post_step(measure)


if __name__ == "__main__":
    sys.exit(main())
