# ----------------------------------------------------------------------------
# loop.py  Phase margin of the stab bench's loop gain
# ----------------------------------------------------------------------------

import sys

import numpy as np

from .wrdata import MeasurementError, cell_current_ua, column, post_step, read, require_alive

POINTS = ("rest", "pos", "neg")


def crossings(frequency, gain):
    """(frequency, margin in degrees) at every unity crossing of the loop gain, either way."""
    if np.any(np.diff(frequency) <= 0):
        raise MeasurementError("the frequency column is not increasing")
    if abs(np.angle(gain[0], deg=True)) >= 90:
        raise MeasurementError("the loop gain at the lowest frequency is not positive: the probe's sign is wrong")
    level = np.log(np.abs(gain))
    found = []
    for index in np.nonzero(np.sign(level[:-1]) != np.sign(level[1:]))[0]:
        share = level[index] / (level[index] - level[index + 1])
        where = np.exp(np.log(frequency[index]) + share * np.log(frequency[index + 1] / frequency[index]))
        turn = np.angle(gain[index + 1] / gain[index])
        phase = np.angle(gain[index]) + share * turn
        margin = 180 - abs(np.degrees(np.angle(np.exp(1j * phase))))
        found.append((float(where), float(margin)))
    return found


def gain_at(frequency, gain, point):
    """Loop gain magnitude in dB at one frequency, interpolated in log frequency."""
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasurementError(f"the sweep does not reach {point:g} Hz")
    return float(np.interp(np.log(point), np.log(frequency), 20 * np.log10(np.abs(gain))))


def margins(tables):
    """{figure: value} from {point: loop table}; pm_deg is the worst of every crossing of every point."""
    figures, worst = {}, []
    for point, table in tables.items():
        frequency = np.real(column(table, "frequency", f"loop_{point}.dat"))
        gain = column(table, "tloop", f"loop_{point}.dat")
        if not np.iscomplexobj(gain):
            raise MeasurementError(f"loop_{point}.dat: tloop is not complex")
        found = crossings(frequency, gain)
        if not found:
            raise MeasurementError(f"loop_{point}.dat: the loop gain never crosses unity in the sweep")
        figures[f"pm_{point}_deg"] = min(margin for _, margin in found)
        figures[f"ugf_{point}_khz"] = found[-1][0] / 1e3
        figures[f"crossings_{point}"] = len(found)
        worst.append(figures[f"pm_{point}_deg"])
        if point == "rest":
            figures["t1k_db"] = gain_at(frequency, gain, 1e3)
    figures["pm_deg"] = min(worst)
    return figures


def measure(folder):
    figures, tables = {}, {}
    for point in POINTS:
        cell = column(read(folder / f"cell_{point}.dat"), "i(vcell)", f"cell_{point}.dat")
        figures[f"icell_{point}_ua"] = cell_current_ua(cell[0])
        require_alive(figures, f"icell_{point}_ua", f"cell_{point}.dat")
        tables[point] = read(folder / f"loop_{point}.dat")
    return figures | margins(tables)


def main():
    return post_step(measure)


if __name__ == "__main__":
    sys.exit(main())
