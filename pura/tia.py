# ----------------------------------------------------------------------------
# tia.py  Transimpedance, THD and supply current of the tia bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import spectrum
from .wrdata import MeasurementError, cell_current_ua, column, parameter, post_step, read, require_alive

FREQUENCY = 1e3
SETTLE = 4e-3
PERIODS = 5
NOMINAL = {0: 6e3, 1: 60e3}


def figures(table, range_hi, path="tia.dat"):
    """{figure: value} of one settled tia run."""
    time = column(table, "time", path)
    cell = column(table, "i(vcell)", path)
    found = {"icell_ua": cell_current_ua(np.mean(cell[time >= SETTLE]))}
    require_alive(found, "icell_ua", path)

    def settled(name):
        return spectrum.resample(time, column(table, name, path), SETTLE, PERIODS, FREQUENCY)

    output = spectrum.harmonics(settled("v(out)") - settled("v(vref)"), PERIODS)
    current = spectrum.harmonics(settled("i(vcoil)"), PERIODS)
    if abs(current[1]) == 0:
        raise MeasurementError(f"{path}: the coil current has no 1 kHz part")
    nominal = NOMINAL[int(round(range_hi))]
    found["zt_kohm"] = abs(output[1]) / abs(current[1]) / 1e3
    found["zt_err_pct"] = (abs(output[1]) / abs(current[1]) / nominal - 1) * 100
    found["vout_mvrms"] = abs(output[1]) / np.sqrt(2) * 1e3
    found["thd_pct"] = spectrum.thd(output) * 100
    found["vout_dc_mv"] = float(np.real(output[0])) * 1e3
    found["idd_ua"] = cell_current_ua(np.mean(settled("i(vcell)")))
    return found


def measure(folder):
    return figures(read(folder / "tia.dat"), parameter("range_hi"), folder / "tia.dat")


def main():
    return post_step(measure)


if __name__ == "__main__":
    sys.exit(main())
