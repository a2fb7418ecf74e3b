# ----------------------------------------------------------------------------
# test_crossings.py  Conditions and misses of the crossings table
# ----------------------------------------------------------------------------

import pytest

from pura import crossings
from pura.wrdata import MeasurementError

CORNERS = {"ss": {"process": "ss", "vdd": 1.1, "temp": 0, "res": "high"},
           "sslow": {"process": "ss", "vdd": 1.1, "temp": 0, "res": "low"}}


def test_moved_corner():
    key, parameters = crossings.condition("ss_lcoil_0.5_range_hi_1.0_temp_70.0_vdd_1.6", CORNERS)
    assert key == ("ss", 1.6, 70.0)
    assert parameters == {"lcoil": 0.5, "range_hi": 1.0}


def test_crossed_corner_keeps_its_conditions():
    key, parameters = crossings.condition("sslow_ramp_us_1000", CORNERS)
    assert key == ("sslow", 1.1, 0)
    assert parameters == {"ramp_us": 1000.0}


def test_unknown_corner_fails():
    with pytest.raises(MeasurementError, match="unknown corner"):
        crossings.condition("nokit_lcoil_0.5", CORNERS)


def figures(**changes):
    base = {"t_on_1": 5.0, "t_on_1000": 0.0, "pm_lo": 70.0, "pm_hi": 90.0, "thd": 0.1, "zt_err": -5.0,
            "r_force": 600.0, "r_sense": 200.0}
    return base | changes


def test_no_miss():
    assert crossings.misses(figures()) == []


def test_each_bound_either_side():
    assert crossings.misses(figures(pm_lo=54.0)) == ["pm_lo = 54"]
    assert crossings.misses(figures(zt_err=-21.0)) == ["zt_err = -21"]
    assert crossings.misses(figures(zt_err=21.0)) == ["zt_err = 21"]
    assert crossings.misses(figures(r_sense=301.0)) == ["r_sense = 301"]


def test_missing_figure_is_a_miss():
    assert crossings.misses(figures(thd=None)) == ["thd not printed"]


def test_worst_picks_either_order():
    runs = [({"range_hi": 0}, {"pm_deg": 60.0}), ({"range_hi": 1}, {"pm_deg": 80.0})]
    assert crossings.worst(runs, "pm_deg", pick=min) == 60.0
    assert crossings.worst(list(reversed(runs)), "pm_deg", pick=min) == 60.0
    assert crossings.worst(runs, "pm_deg", pick=min, where=lambda p: p["range_hi"] == 1) == 80.0
    assert crossings.worst(runs, "thd_pct") is None
