# ----------------------------------------------------------------------------
# mismatch.py  Mismatch spreads of the ratio and tia benches
# ----------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np

from .figures import simulate
from .wrdata import MeasurementError

CONFIG = "signoff/pura.toml"
OUT = Path("build/mismatch")
SAMPLES = "30"

# bench, corner, sweeps, figures
RUNS = (
    ("ratio", "ss", ["--at", "lcoil=0.5,0.9"], ("ratio_db",)),
    ("ratio", "ff", ["--at", "lcoil=0.5,0.9"], ("ratio_db",)),
    ("tia", "ss", ["--at", "vdd=1.1", "--at", "temp=0", "--at", "range_hi=0,1", "--at", "lcoil=0.5,0.9"],
     ("zt_kohm", "thd_pct", "vout_dc_mv")),
)
SAMPLE = re.compile(r"^(.*)_sample_(\d+)$")


def spread(values):
    """(mean, sigma, mean - 3 sigma, mean + 3 sigma) of the samples."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise MeasurementError("a spread needs at least two samples")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def samples(runs, figure):
    """{condition: [values]} of one figure over the sample runs of {run name: figures}."""
    found = {}
    for name, figures in runs.items():
        match = SAMPLE.match(name)
        if not match:
            continue
        if figure not in figures:
            raise MeasurementError(f"{name}: {figure} not printed")
        found.setdefault(match.group(1), []).append(figures[figure])
    if not found:
        raise MeasurementError("no sample run was found")
    return found


def main():
    print(f"{'bench':<6} {'condition':<40} {'figure':<11} {'n':>3} {'mean':>10} {'sigma':>10} {'-3 sigma':>10} {'+3 sigma':>10}")
    try:
        for bench, corner, sweeps, names in RUNS:
            runs = simulate(CONFIG, bench, OUT / f"{bench}_{corner}",
                            ["--corner", corner, "--samples", SAMPLES, *sweeps])
            for figure in names:
                for condition, values in samples(runs, figure).items():
                    mean, sigma, low, high = spread(values)
                    print(f"{bench:<6} {condition:<40} {figure:<11} {len(values):>3} {mean:>10.4g} {sigma:>10.3g} {low:>10.4g} {high:>10.4g}")
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
