# ----------------------------------------------------------------------------
# settle.py  Output settling of the toggle bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .wrdata import MeasurementError, cell_current_ua, column, post_step, read, require_alive

EDGES = (3.0e-3, 5.0e-3)
END = 7.0e-3
PERIOD = 1e-3
STEP = 1e-6
FULL_SCALE = 0.024 * np.sqrt(2)
BAND = 0.01
MARGIN = 100e-6


def settling_time(time, output, edge, end, band, period=PERIOD):
    """Time from edge to the last instant at which the output differs by more than band from
    itself one period later, searched up to end less one period."""
    last = end - period
    if not (time[0] <= edge < last - MARGIN and end <= time[-1]):
        raise MeasurementError(f"the run ({time[0]:.4g} s to {time[-1]:.4g} s) does not hold the window {edge:.4g} s to {end:.4g} s")
    instants = np.arange(edge, last, STEP)
    change = np.interp(instants + period, time, output) - np.interp(instants, time, output)
    outside = np.nonzero(np.abs(change) > band)[0]
    if len(outside) == 0:
        return 0.0

    # A waveform still moving at the end of the window has not settled in it
    if instants[outside[-1]] > last - MARGIN:
        raise MeasurementError(f"the output has not settled {(last - edge) * 1e6:.0f} us after the edge at {edge * 1e3:.4g} ms")
    return float(instants[outside[-1]] - edge)


def output_after(path, start):
    """Time, v(out) - v(vref) and the least current drawn from the cell from start on, of a
    wrdata table; DeadReference when that current shows the reference dead."""
    table = read(path)
    time = column(table, "time", path.name)
    cell = column(table, "i(vcell)", path.name)[time >= start]
    if len(cell) == 0:
        raise MeasurementError(f"{path.name} ends before {start * 1e3:.4g} ms")
    figures = {"icell_ua": min(cell_current_ua(value) for value in cell)}
    require_alive(figures, "icell_ua", path.name)
    return time, column(table, "v(out)", path.name) - column(table, "v(vref)", path.name), figures


def measure(folder):
    time, output, figures = output_after(folder / "toggle.dat", EDGES[0])
    ends = (*EDGES[1:], END)
    up, down = (settling_time(time, output, edge, end, BAND * FULL_SCALE) for edge, end in zip(EDGES, ends))
    return figures | {"t_up_us": up * 1e6, "t_down_us": down * 1e6, "t_settle_us": max(up, down) * 1e6}


def main():
    return post_step(measure)


if __name__ == "__main__":
    sys.exit(main())
