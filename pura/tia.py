# ----------------------------------------------------------------------------
# tia.py  Transimpedance, THD and supply current of the tia bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import spectrum
from .wrdata import DEAD_NOTE, IREF_DEAD, MeasurementError, column, parameter, post_step, read

FREQUENCY = 1e3
SETTLE = 4e-3
PERIODS = 5
NOMINAL = {0: 6e3, 1: 60e3}


def figures(table, range_hi, path="tia.dat"):
    """{figure: value} of one settled tia run."""
    time = column(table, "time", path)
    iref = column(table, "iref", path)
    found = {"iref_ua": float(np.mean(iref[time >= SETTLE])) * 1e6}
    if found["iref_ua"] < IREF_DEAD * 1e6:
        print(DEAD_NOTE)
        return found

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
    found["idd_ua"] = -float(np.mean(settled("i(vcell)"))) * 1e6
    return found


def measure(folder):
    return figures(read(folder / "tia.dat"), parameter("range_hi"), folder / "tia.dat")


def main():
    return post_step(measure)


if __name__ == "__main__":
    sys.exit(main())
