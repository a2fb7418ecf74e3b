# ----------------------------------------------------------------------------
# test_loop.py  Phase margin on loop gains with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import loop
from pura.wrdata import MeasurementError
from conftest import write_table

FREQUENCY = np.logspace(0, 8, 1601)


def two_pole(gain=1e4, first=100.0, second=1e6):
    s = 1j * FREQUENCY
    return gain / ((1 + s / first) * (1 + s / second))


def known_margin(gain=1e4, first=100.0, second=1e6):
    magnitude = lambda f: gain / np.sqrt((1 + (f / first) ** 2) * (1 + (f / second) ** 2))
    low, high = first, 1e8
    for _ in range(200):
        middle = np.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return 180 - np.degrees(np.arctan(low / first) + np.arctan(low / second)), low


def test_two_pole_margin():
    margin, unity = known_margin()
    (where, found), = loop.crossings(FREQUENCY, two_pole())
    assert found == pytest.approx(margin, abs=0.2)
    assert where == pytest.approx(unity, rel=0.01)


def test_lower_margin_with_closer_pole():
    margin, _ = known_margin(second=3e5)
    (_, found), = loop.crossings(FREQUENCY, two_pole(second=3e5))
    assert found == pytest.approx(margin, abs=0.2)
    assert found < 60


def test_every_crossing_is_found():
    # A double zero lifts the gain back over unity after its first fall, as the coil does.
    s = 1j * FREQUENCY
    gain = 5 / (1 + s / 10) * (1 + s / 100) ** 2 / ((1 + s / 1e4) * (1 + s / 1e6) * (1 + s / 2e6))
    found = loop.crossings(FREQUENCY, gain)
    assert [round(where, -1) for where, _ in found[:2]] == [90, 110]
    assert found[2][0] == pytest.approx(9.8e6, rel=0.02)
    for where, margin in found:
        exact = 5 / (1 + 1j * where / 10) * (1 + 1j * where / 100) ** 2 / ((1 + 1j * where / 1e4) * (1 + 1j * where / 1e6) * (1 + 1j * where / 2e6))
        assert margin == pytest.approx(180 - abs(np.angle(exact, deg=True)), abs=0.5)


def test_worst_point_either_order():
    good, bad = two_pole(), two_pole(second=2e5)
    tables = lambda a, b, c: {"rest": {"frequency": FREQUENCY, "tloop": a}, "pos": {"frequency": FREQUENCY, "tloop": b},
                              "neg": {"frequency": FREQUENCY, "tloop": c}}
    worst, _ = known_margin(second=2e5)
    assert loop.margins(tables(good, good, bad))["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert loop.margins(tables(bad, good, good))["pm_deg"] == pytest.approx(worst, abs=0.3)
    assert loop.margins(tables(good, bad, good))["pm_pos_deg"] == pytest.approx(worst, abs=0.3)


def test_wrong_probe_sign():
    with pytest.raises(MeasurementError, match="sign"):
        loop.crossings(FREQUENCY, -two_pole())


def test_no_crossing():
    with pytest.raises(MeasurementError, match="never crosses"):
        loop.margins({"rest": {"frequency": FREQUENCY, "tloop": two_pole() * 1e-6 + 0j}})


def test_loop_gain_at_1khz():
    gain = loop.gain_at(FREQUENCY, two_pole(), 1e3)
    assert gain == pytest.approx(20 * np.log10(1e4 / np.sqrt(101)), abs=0.05)


def write_point(folder, point, gain, current=-45e-6):
    write_table(folder / f"loop_{point}.dat", {"frequency": FREQUENCY, "tloop": gain})
    write_table(folder / f"cell_{point}.dat", {"a": [1.0], "i(vcell)": [current]})


def test_main(run_dir, capsys):
    for point in loop.POINTS:
        write_point(run_dir, point, two_pole())
    assert loop.main() == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(known_margin()[0], abs=0.2)


@pytest.mark.parametrize("dead", loop.POINTS)
def test_main_dead_reference(run_dir, capsys, dead):
    for point in loop.POINTS:
        write_point(run_dir, point, two_pole(), current=-0.5e-6 if point == dead else -45e-6)
    assert loop.main() == 1
    captured = capsys.readouterr()
    assert "pm_deg" not in captured.out
    assert f"icell_{dead}_ua = 0.5" in captured.out
    assert "zero-current" in captured.err


def test_main_missing_point(run_dir, capsys):
    write_point(run_dir, "rest", two_pole())
    assert loop.main() == 1
    assert "missing" in capsys.readouterr().err
