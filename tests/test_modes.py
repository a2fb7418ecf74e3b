# ----------------------------------------------------------------------------
# test_modes.py  Switch times and counts on known waveforms
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import modes
from pura.wrdata import MeasurementError
from conftest import write_table

RAIL = 1.3
TIME = np.arange(0, 8e-3 + 0.5e-6, 1e-6)


def level(edges, start_high=False):
    """A logic waveform that toggles at each time of edges, with 100 ns ramps."""
    value = np.full_like(TIME, RAIL if start_high else 0.0)
    for moment in edges:
        ramp = np.clip((TIME - moment) / 100e-9 + 0.5, 0.0, 1.0)
        value = value + (RAIL - 2 * value[np.searchsorted(TIME, moment) - 1]) * ramp
    return value


def table(path, select, attack=(), release=(), output=None, cell=-45e-6):
    columns = {"time": TIME, "v(out)": 0.6 + (np.zeros_like(TIME) if output is None else output),
               "v(vref)": np.full_like(TIME, 0.6), "v(xdut.sel_hi)": select,
               "v(xdut.att)": level(attack), "v(xdut.rel)": level(release),
               "i(vcell)": np.full_like(TIME, cell), "v(vdd)": np.full_like(TIME, RAIL)}
    return modes.Run(write_table(path / "modes.dat", columns))


def pulses(starts, width=20e-6):
    return [moment for start in starts for moment in (start, start + width)]


def test_crossings_interpolate_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 2.0, 2.0, 0.0])
    assert modes.crossings(time, signal, 1.0, True) == pytest.approx([0.5])
    assert modes.crossings(time, signal, 1.0, False) == pytest.approx([2.5])
    assert modes.crossings(time, signal, 1.0, False, start=2.6) == []


def test_attack_cycles_and_output_step(tmp_path):
    tone = 0.03 * np.sin(2 * np.pi * 1e3 * TIME)
    output = tone + np.where(TIME > 3.1e-3, 0.004, -0.001)
    run = table(tmp_path, level([3.1e-3], start_high=True), attack=pulses([3.0e-3, 3.5e-3]), output=output)
    found = modes.attack(run, 2.5e-3)
    assert found["attack_cycles"] == pytest.approx(0.1e-3 * modes.CLOCK, rel=1e-3)
    assert found["out_step_mv"] == pytest.approx(5.0, abs=0.05)
    assert found["t_peak_ms"] == pytest.approx(3.0, abs=1e-3)


def test_attack_without_peak_or_switch_fails(tmp_path):
    run = table(tmp_path, level([], start_high=True), attack=pulses([3.0e-3]))
    with pytest.raises(MeasurementError, match="did not switch"):
        modes.attack(run, 2.5e-3)
    with pytest.raises(MeasurementError, match="no attack peak"):
        modes.attack(run, 4.0e-3)


def test_release_counts_from_the_preload(tmp_path):
    run = table(tmp_path, level([5e-3]), release=pulses([2e-3, 6e-3]))
    found = modes.release(run, 2e-3 - 1e-6, remaining=98.0)
    assert found["release_cycles"] == pytest.approx((3e-3 + 1e-6) * modes.CLOCK, rel=1e-3)
    assert found["hold_error_cycles"] == pytest.approx(found["release_cycles"] - 98.0)
    assert found["release_peaks"] == 1.0
    with pytest.raises(MeasurementError, match="did not return"):
        modes.release(run, 5.5e-3, remaining=10.0)


def test_hold_counts_switches_both_ways(tmp_path):
    assert modes.hold(table(tmp_path, level([1e-3, 4e-3, 6e-3])), 2e-3)["switches"] == 2.0
    assert modes.hold(table(tmp_path, level([1e-3])), 2e-3)["switches"] == 0.0


def test_reattack_counts_after_the_release(tmp_path):
    run = table(tmp_path, level([2e-3, 3e-3, 5e-3], start_high=True), attack=pulses([2.5e-3, 4.9e-3]))
    found = modes.reattack(run, 1e-3)
    assert found["t_release_ms"] == pytest.approx(3.0, abs=1e-3)
    assert (found["attacks"], found["attack_peaks"]) == (1.0, 1.0)
    with pytest.raises(MeasurementError, match="no release"):
        modes.reattack(table(tmp_path, level([2e-3], start_high=True)), 1e-3)


def test_turn_on_thd_and_range(tmp_path):
    phase = 2 * np.pi * 1e3 * TIME
    output = 0.05 * np.sin(phase) + 0.001 * np.sin(2 * phase)
    found = modes.turn_on(table(tmp_path, level([]), output=output), 1e-3)
    assert found["thd_pct"] == pytest.approx(2.0, rel=1e-3)
    assert found["vout_mvpk"] == pytest.approx(50.0, rel=1e-3)
    assert found["sel_hi_high"] == 0.0
    assert modes.turn_on(table(tmp_path, level([6e-3]), output=output), 1e-3)["sel_hi_high"] == 1.0


def test_dead_reference_and_missing_column_fail(tmp_path):
    with pytest.raises(MeasurementError, match="zero-current"):
        table(tmp_path, level([]), cell=-1e-6)
    write_table(tmp_path / "modes.dat", {"time": TIME, "v(out)": TIME})
    with pytest.raises(MeasurementError, match="no column"):
        modes.Run(tmp_path / "modes.dat")


def test_unknown_bench_fails(run_dir):
    table(run_dir, level([]))
    with pytest.raises(MeasurementError, match="no modes bench"):
        modes.measure(run_dir, "sweep")


def test_wake_supply_and_output_settling(tmp_path):
    enable = 2e-3
    tone = 0.03 * np.sin(2 * np.pi * 1e3 * TIME)
    decay = np.where(TIME >= enable, np.exp(-(TIME - enable) / 0.4e-3), 1.0)
    output = np.where(TIME >= enable, tone * (1 - decay), 0.0)
    cell = np.where(TIME >= enable, -45e-6 * (1 - np.exp(-(TIME - enable) / 10e-6)), -1e-9)
    run = table(tmp_path, level([]), output=output, cell=cell)
    found = modes.wake(run, enable)
    assert found["t_supply_us"] == pytest.approx(10 * np.log(20), abs=1.5)
    # the envelope against itself one period later falls under the band at tau ln(A (1 - e^-T/tau) / band)
    band = 0.01 * modes.settle.FULL_SCALE
    assert found["t_out_ms"] == pytest.approx(0.4 * np.log(0.03 * (1 - np.exp(-1 / 0.4)) / band), abs=0.05)


def test_load_edge_is_the_clock_edge_under_load(tmp_path):
    clock = level([0.5e-3, 0.6e-3, 1.0e-3, 1.1e-3, 1.5e-3])
    load = level([0.9e-3, 1.2e-3])
    columns = {"time": TIME, "v(out)": np.full_like(TIME, 0.6), "v(vref)": np.full_like(TIME, 0.6),
               "v(xdut.sel_hi)": level([]), "v(xdut.att)": level([]), "v(xdut.rel)": level([]),
               "i(vcell)": np.full_like(TIME, -45e-6), "v(vdd)": np.full_like(TIME, RAIL),
               "v(clk)": clock, "v(ctl_load)": load}
    run = modes.Run(write_table(tmp_path / "modes.dat", columns))
    assert modes.load_edge(run) == pytest.approx(1.0e-3, abs=1e-7)
    with pytest.raises(MeasurementError, match="never rises"):
        modes.first_rise(run, "v(ctl_load)", 1.3e-3)


def test_hold_starts_at_the_load_or_at_the_hand_over(run_dir):
    base = {"time": TIME, "v(out)": np.full_like(TIME, 0.6), "v(vref)": np.full_like(TIME, 0.6),
            "v(xdut.att)": level([]), "v(xdut.rel)": level([]), "i(vcell)": np.full_like(TIME, -45e-6),
            "v(vdd)": np.full_like(TIME, RAIL), "v(clk)": level([0.5e-3, 0.6e-3, 1.0e-3, 1.1e-3])}
    # 6 kOhm: a switch before the load is not counted, one after it is
    write_table(run_dir / "modes.dat", base | {"v(xdut.sel_hi)": level([0.2e-3, 3e-3]), "v(ctl_load)": level([0.9e-3, 1.2e-3]),
                                               "v(auto)": np.full_like(TIME, RAIL)})
    assert modes.measure(run_dir, "hold")["switches"] == 1.0
    # 60 kOhm, selected from power-down, no load: counted from AUTO's rise
    write_table(run_dir / "modes.dat", base | {"v(xdut.sel_hi)": level([0.2e-3, 4e-3]), "v(ctl_load)": level([]),
                                               "v(auto)": level([1e-3])})
    assert modes.measure(run_dir, "hold")["switches"] == 1.0
