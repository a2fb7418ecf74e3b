# ----------------------------------------------------------------------------
# wrdata.py  Reader for ngspice wrdata tables
# ----------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import numpy as np


# A live front end draws about 45 uA from the cell and a dead reference well
# under 1 uA. The decks' own copy is the .csparam in benches/fixture.inc.
SUPPLY_DEAD_UA = 10.0

# The startup bench reads IREF through its own source, outside the IP
IREF_DEAD_UA = 1.0


class MeasurementError(Exception):
    """A bench's output is missing, garbled or unusable."""


class DeadReference(MeasurementError):
    """The supply current shows the reference in its zero-current state."""

    def __init__(self, figures, name, where=""):
        self.figures = dict(figures)
        value = self.figures[name]
        place = f"{where}: " if where else ""
        super().__init__(f"{place}{name} = {value:.3g}, under {SUPPLY_DEAD_UA:g} uA: the reference sits in "
                         f"its zero-current state, so no figure is printed")


def cell_current_ua(current):
    """Current drawn from the cell in uA, from ngspice's i(vcell), which is negative while it supplies."""
    return -float(current) * 1e6


def require_alive(figures, name, where=""):
    """Raise DeadReference unless figures[name], a supply current in uA, reaches SUPPLY_DEAD_UA."""
    if name not in figures:
        raise MeasurementError(f"{where + ': ' if where else ''}no {name} was printed")
    if not figures[name] >= SUPPLY_DEAD_UA:
        raise DeadReference(figures, name, where)


def run_folder():
    """The folder of the current sign-off run."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set: run this through the bench's post step")
    return Path(folder)


def parameter(name):
    """A bench parameter that the sign-off run exports as SIGNOFF_<NAME>."""
    text = os.environ.get(f"SIGNOFF_{name.upper()}")
    if text is None:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not a number: {text!r}") from None


def read(path):
    """{name: column}; a complex vector (its name twice in a row) becomes one complex column."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path} holds no data rows")
    header, rows = lines[0], lines[1:]
    if any(len(row) != len(header) for row in rows):
        raise MeasurementError(f"{path} has rows whose length differs from its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasurementError(f"{path} has a value that is not a number") from None
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds a value that is not finite")

    table, column = {}, 0
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    return table


def column(table, name, path="the table"):
    """One column by name, with a clear error when the bench did not write it."""
    if name not in table:
        raise MeasurementError(f"{path} has no column {name!r} (it has {', '.join(table)})")
    return table[name]


def post_step(measure):
    """Print the figures that measure(run folder) returns, or its error with exit status 1."""
    try:
        figures = measure(run_folder())
    except DeadReference as error:
        for name, value in error.figures.items():
            print(f"{name} = {value:.6g}")
        print(f"Error: {error}", file=sys.stderr)
        return 1
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
