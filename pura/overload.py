# ----------------------------------------------------------------------------
# overload.py  Recovery and burst peak of the overload bench
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .settle import BAND, FULL_SCALE, output_after, settling_time
from .wrdata import post_step

BURST = (3.0e-3, 5.0e-3)
END = 12.0e-3


def measure(folder):
    time, output, figures = output_after(folder / "overload.dat", BURST[0])
    burst = (time >= BURST[0]) & (time <= BURST[1])
    recovery = settling_time(time, output, BURST[1], END, BAND * FULL_SCALE)
    return figures | {"t_recover_us": recovery * 1e6, "v_peak_mv": float(np.max(np.abs(output[burst]))) * 1e3}


def main():
    return post_step(measure)


if __name__ == "__main__":
    sys.exit(main())
