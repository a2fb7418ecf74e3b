# ----------------------------------------------------------------------------
# test_model.py  Model of errors and noise on known answers
# ----------------------------------------------------------------------------

import dataclasses
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pura import model
from pura.model import ParameterError

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "tests" / "cases" / "model_typical.txt"
LOW = 1e-3


@pytest.fixture
def typical():
    return model.read_parameters(TYPICAL)


def ideal_ota(p, **changes):
    return dataclasses.replace(p, ota_a0_lo=1e12, ota_a0_hi=1e12, ota_gbw_lo_hz=1e18, ota_gbw_hi_hz=1e18,
                               c_lo=0.0, c_hi=0.0, **changes)


def divider(r_sense, r_out):
    return model.R_LOAD / (model.R_LOAD + r_sense + r_out)


def thermal(p):
    return 4 * model.BOLTZMANN * (p.temp_c + 273.15)


# ---------------------------------------------------------------- transimpedance

def test_ideal_ota_gives_the_resistor_ratio(typical):
    p = ideal_ota(typical, r_sense_hi=typical.r_sense_lo)
    low = complex(model.transimpedance(p, 0, 0.5, LOW))
    high = complex(model.transimpedance(p, 1, 0.5, LOW))
    assert abs(high / low - 10) < 1e-9
    expected = -p.r_unit * divider(p.r_sense_lo, p.r_out)
    assert low == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("range_hi, a0", [(0, 200.0), (1, 1500.0)])
def test_open_loop_pole(typical, range_hi, a0):
    pole = 1.8e6 / a0
    assert complex(model.open_loop_gain(typical, range_hi, pole)) == pytest.approx(a0 / (1 + 1j), rel=1e-12)
    assert abs(complex(model.open_loop_gain(typical, range_hi, 1e3 * pole))) == pytest.approx(1.8e6 / (1e3 * pole), rel=1e-6)


def parallel(first, second):
    return first * second / (first + second)


@pytest.mark.parametrize("range_hi", [0, 1])
def test_feedback_network(typical, range_hi):
    frequency = 300e3
    unit = typical.r_unit
    c_lo = 1 / (2j * math.pi * frequency * typical.c_lo)
    c_hi = 1 / (2j * math.pi * frequency * typical.c_hi)
    if range_hi:
        expected = parallel(parallel(unit, c_lo) + 9 * unit, c_hi)
    else:
        expected = parallel(parallel(unit, c_lo), 9 * unit + c_hi)
    assert complex(model.feedback_impedance(typical, range_hi, frequency)) == pytest.approx(expected, rel=1e-12)
    assert complex(model.feedback_impedance(typical, range_hi, 0.0)) == (10 if range_hi else 1) * unit


def test_range_is_a_bit(typical):
    with pytest.raises(ValueError, match="range_hi"):
        model.transimpedance(typical, 2, 0.5, 1e3)


def test_transimpedance_ignores_the_coil(typical):
    frequency = np.array([100.0, 1e3, 10e3])
    small = model.transimpedance(typical, 1, 0.5, frequency)
    large = model.transimpedance(typical, 1, 0.9, frequency)
    assert np.allclose(small, large, rtol=1e-9, atol=0)


@pytest.mark.parametrize("range_hi, a0", [(0, 200.0), (1, 1500.0)])
def test_finite_gain_error(typical, range_hi, a0):
    p = dataclasses.replace(typical, ota_a0_lo=a0, ota_a0_hi=a0, ota_gbw_lo_hz=1e18, ota_gbw_hi_hz=1e18,
                            r_force_lo=0.0, r_force_hi=0.0, r_sense_lo=0.0, r_sense_hi=0.0, c_lo=0.0, c_hi=0.0)
    units = 10 if range_hi else 1
    ideal = -units * p.r_unit * divider(0.0, p.r_out)
    zt = complex(model.transimpedance(p, range_hi, 0.7, LOW))
    assert (zt / ideal - 1).real == pytest.approx(-1 / (1 + a0), rel=1e-7)
    assert abs(zt) < abs(ideal)
    assert zt.real < 0


@pytest.mark.parametrize("range_hi", [0, 1])
def test_finite_gain_with_pad_and_pole(typical, range_hi):
    p = dataclasses.replace(typical, r_force_lo=0.0, r_force_hi=0.0, r_sense_lo=0.0, r_sense_hi=0.0,
                            c_lo=0.0, c_hi=0.0)
    frequency = 5e3
    s = 2j * math.pi * frequency
    gain = complex(model.open_loop_gain(p, range_hi, frequency))
    feedback = (10 if range_hi else 1) * p.r_unit
    load = 1 / (1 / model.R_LOAD + s * model.C_LOAD)
    expected = -gain * feedback / (1 + gain + s * model.C_PAD * feedback) * load / (load + p.r_out)
    assert complex(model.transimpedance(p, range_hi, 0.5, frequency)) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("a0_lo, a0_hi", [(200.0, 1500.0), (1500.0, 200.0)])
def test_ratio_error_follows_the_gains(typical, a0_lo, a0_hi):
    p = dataclasses.replace(typical, ota_a0_lo=a0_lo, ota_a0_hi=a0_hi, ota_gbw_lo_hz=1e18, ota_gbw_hi_hz=1e18,
                            r_force_lo=0.0, r_force_hi=0.0, r_sense_lo=0.0, r_sense_hi=0.0, c_lo=0.0, c_hi=0.0)
    expected = 20 * math.log10((a0_hi / (1 + a0_hi)) / (a0_lo / (1 + a0_lo)))
    error = model.ratio_error_db(p, 0.5, LOW)
    assert error == pytest.approx(expected, rel=1e-6)
    assert math.copysign(1, error) == math.copysign(1, a0_hi - a0_lo)


def test_force_gate_drops_out_as_gain_grows(typical):
    shifts = []
    for a0 in (1e3, 1e6, 1e12):
        p = dataclasses.replace(typical, ota_a0_lo=a0, ota_gbw_lo_hz=1e18)
        near = complex(model.transimpedance(p, 0, 0.5, LOW))
        far = complex(model.transimpedance(dataclasses.replace(p, r_force_lo=10 * p.r_force_lo), 0, 0.5, LOW))
        shifts.append(abs(far / near - 1))
    assert shifts[1] / shifts[0] == pytest.approx(1e-3, rel=0.01)
    assert shifts[2] < 1e-9


def test_sense_gate_stays_in(typical):
    p = ideal_ota(typical)
    near = complex(model.transimpedance(p, 0, 0.5, LOW))
    far = complex(model.transimpedance(dataclasses.replace(p, r_sense_lo=10 * p.r_sense_lo), 0, 0.5, LOW))
    expected = divider(10 * p.r_sense_lo, p.r_out) / divider(p.r_sense_lo, p.r_out)
    assert far / near == pytest.approx(expected, rel=1e-9)


def test_flatness_of_a_known_pole(typical, monkeypatch):
    monkeypatch.setattr(model, "C_LOAD", 0.0)
    pole = 20e3
    p = dataclasses.replace(ideal_ota(typical), c_hi=1 / (2 * math.pi * pole * 10 * typical.r_unit))
    expected = 10 * math.log10((1 + (10e3 / pole) ** 2) / (1 + (1e3 / pole) ** 2))
    assert model.flatness_db(p, 1, 0.5) == pytest.approx(expected, rel=1e-6)


def test_loop_gain_of_the_divider(typical):
    p = dataclasses.replace(typical, c_lo=0.0, c_hi=0.0)
    frequency = 1e3
    s = 2j * math.pi * frequency
    source = 1 / (1 / (model.R_COIL + s * 0.5) + s * model.C_PAD)
    output = p.r_sense_lo + p.r_out + 1 / (1 / model.R_LOAD + s * model.C_LOAD)
    input_side = p.r_unit + source
    shunt = output * input_side / (output + input_side)
    expected = complex(model.open_loop_gain(p, 0, frequency)) * shunt / (shunt + p.r_force_lo) * source / input_side
    assert complex(model.loop_gain(p, 0, 0.5, frequency)) == pytest.approx(expected, rel=1e-9)
    assert complex(model.loop_gain(p, 0, 0.5, LOW)).real > 0


# ---------------------------------------------------------------- noise

@pytest.mark.parametrize("range_hi", [0, 1])
def test_resistor_noise_floor(typical, range_hi):
    p = ideal_ota(typical, ota_en_white=0.0)
    r_sense = p.r_sense_hi if range_hi else p.r_sense_lo
    r_path = r_sense + p.r_out
    gain = divider(r_sense, p.r_out)
    expected = {
        "string": thermal(p) * (10 if range_hi else 1) * p.r_unit * gain ** 2,
        "sense gate and output resistor": thermal(p) * r_path * gain ** 2,
        "load": thermal(p) / model.R_LOAD * (model.R_LOAD * r_path / (model.R_LOAD + r_path)) ** 2,
    }
    found = {name: float(value) for name, value in model.noise_sources(p, range_hi, 0.5, 1.0).items()}
    assert set(found) == set(model.SOURCES)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name
    assert found["ota"] == 0
    assert found["force gate"] < 1e-18 * found["string"]
    density = float(model.output_noise_density(p, range_hi, 0.5, 1.0))
    assert density == pytest.approx(math.sqrt(sum(expected.values())), rel=1e-9)


@pytest.mark.parametrize("range_hi", [0, 1])
def test_white_ota_noise_through_a_flat_gain(typical, monkeypatch, range_hi):
    monkeypatch.setattr(model, "C_PAD", 0.0)
    monkeypatch.setattr(model, "C_LOAD", 0.0)
    p = ideal_ota(typical, ota_flicker_corner_hz=0.0)
    units = 10 if range_hi else 1
    r_sense = p.r_sense_hi if range_hi else p.r_sense_lo
    gain = (1 + units * p.r_unit / model.R_COIL) * divider(r_sense, p.r_out)
    breakdown = model.noise_breakdown(p, range_hi, 0.0)
    assert breakdown["ota"] == pytest.approx(p.ota_en_white * gain * math.sqrt(9900), rel=1e-6)

    flicker = dataclasses.replace(p, ota_flicker_corner_hz=420.0)
    expected = p.ota_en_white ** 2 * (1 + (420.0 / 100.0) ** p.ota_flicker_slope) * gain ** 2
    assert float(model.noise_sources(flicker, range_hi, 0.0, 100.0)["ota"]) == pytest.approx(expected, rel=1e-9)

    # Every source is white here, so the terms add in power
    total = math.sqrt(sum(value ** 2 for value in breakdown.values()))
    assert model.integrated_noise(p, range_hi, 0.0) == pytest.approx(total, rel=1e-6)


def test_noise_band_is_honoured(typical):
    whole = model.integrated_noise(typical, 1, 0.5)
    low = model.integrated_noise(typical, 1, 0.5, 100.0, 1e3)
    high = model.integrated_noise(typical, 1, 0.5, 1e3, 10e3)
    assert low ** 2 + high ** 2 == pytest.approx(whole ** 2, rel=1e-9)
    assert low > high / 10


def test_breakdown_adds_to_the_total(typical):
    for range_hi in (0, 1):
        breakdown = model.noise_breakdown(typical, range_hi, 0.5)
        total = math.sqrt(sum(value ** 2 for value in breakdown.values()))
        assert model.integrated_noise(typical, range_hi, 0.5) == pytest.approx(total, rel=1e-3)


def test_smaller_coil_is_noisier(typical):
    assert model.integrated_noise(typical, 1, 0.5) > model.integrated_noise(typical, 1, 0.9)


def test_fit_recovers_the_ota_noise():
    white, corner, slope = 14e-9, 420.0, 1.2
    frequency = np.array([100.0, 1e3, 10e3])
    density = white * np.sqrt(1 + (corner / frequency) ** slope)
    assert model.fit_ota_noise(frequency, density) == pytest.approx((white, corner, slope), rel=1e-9)


def test_fit_on_uneven_points():
    white, corner, slope = 9e-9, 1500.0, 0.9
    frequency = np.array([50.0, 700.0, 20e3])
    density = white * np.sqrt(1 + (corner / frequency) ** slope)
    assert model.fit_ota_noise(frequency, density) == pytest.approx((white, corner, slope), rel=1e-9)


@pytest.mark.parametrize("power, reason", [
    ([1e-16, 1.5e-16, 2e-16], "does not fall"),
    ([3e-16, 2.5e-16, 1e-16], "no flicker part"),
    ([1e-10 * 100 ** -1.2 - 1e-17, 1e-10 * 1e3 ** -1.2 - 1e-17, 1e-10 * 1e4 ** -1.2 - 1e-17], "white part"),
])
def test_fit_refuses_other_shapes(power, reason):
    with pytest.raises(ParameterError, match=reason):
        model.fit_ota_noise([100.0, 1e3, 10e3], np.sqrt(power))


def test_fit_refuses_unordered_points():
    with pytest.raises(ParameterError, match="ascending"):
        model.fit_ota_noise([1e3, 100.0, 10e3], [20e-9, 30e-9, 15e-9])


# ---------------------------------------------------------------- ratio budget

def test_ratio_spread(typical):
    p = dataclasses.replace(typical, unit_sigma=0.001)
    assert model.ratio_spread_db(p) == pytest.approx(3 * 0.001 * math.sqrt(0.9) * 20 / math.log(10), rel=1e-12)


def test_ratio_budget_terms(typical):
    budget = model.ratio_budget(typical, 0.5)
    assert budget["loop gain"] + budget["switches"] == pytest.approx(budget["systematic"], rel=1e-12)
    assert budget["budget"] == pytest.approx(abs(budget["systematic"]) + budget["spread"], rel=1e-12)
    assert budget["systematic"] == pytest.approx(model.ratio_error_db(typical, 0.5), rel=1e-12)
    assert budget["loop gain"] > 0


def test_unequal_sense_gates_enter_the_switch_term(typical):
    p = ideal_ota(typical, r_sense_hi=typical.r_sense_lo + 30.0)
    expected = 20 * math.log10(divider(p.r_sense_hi, p.r_out) / divider(p.r_sense_lo, p.r_out))
    assert model.ratio_budget(p, 0.5)["switches"] == pytest.approx(expected, rel=1e-6)


def test_ratio_budget_takes_the_worst(typical):
    assert model.ratio_budget_db(typical) == pytest.approx(
        max(model.ratio_budget(typical, lcoil)["budget"] for lcoil in model.COILS))


# ---------------------------------------------------------------- parameters file

def lines_with(change=None, drop=None, add=None):
    lines = TYPICAL.read_text().splitlines()
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    if change:
        name, value = change
        lines = [f"{name} = {value}" if line.split("=")[0].strip() == name else line for line in lines]
    if add:
        lines.append(add)
    return "\n".join(lines) + "\n"


def test_typical_file_reads(typical):
    assert typical.r_unit == 6480
    assert typical.c_lo == 30e-12
    assert typical.ota_a0_hi == 1500


def test_round_trip(typical, tmp_path):
    path = tmp_path / "parameters.txt"
    model.write_parameters(typical, path)
    assert model.read_parameters(path) == typical


@pytest.mark.parametrize("text, name", [
    (lines_with(drop="r_out"), "r_out"),
    (lines_with(add="r_unti = 6480"), "r_unti"),
    (lines_with(add="c_hi = 20e-12"), "c_hi"),
    (lines_with(change=("r_unit", "6k4")), "r_unit"),
    (lines_with(change=("ota_en_white", "inf")), "ota_en_white"),
    (lines_with(change=("ota_gbw_hi_hz", "nan")), "ota_gbw_hi_hz"),
    (lines_with(change=("c_lo", "-30e-12")), "c_lo"),
    (lines_with(change=("r_force_lo", "-400")), "r_force_lo"),
    (lines_with(change=("ota_flicker_slope", "0")), "ota_flicker_slope"),
    (lines_with(change=("unit_sigma", "-0.001")), "unit_sigma"),
    (lines_with(change=("temp_c", "300")), "temp_c"),
    (lines_with(change=("r_sense_hi", "")), "r_sense_hi"),
])
def test_bad_parameter_is_named(tmp_path, text, name):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(ParameterError, match=name) as caught:
        model.read_parameters(path)
    assert str(path) in str(caught.value)


def test_bad_line_is_numbered():
    text = lines_with(change=("r_unit", "6k4"))
    number = next(index for index, line in enumerate(text.splitlines(), 1) if line.startswith("r_unit"))
    with pytest.raises(ParameterError, match=f"line {number}: r_unit"):
        model.parse_parameters(text)


def test_line_without_value():
    with pytest.raises(ParameterError, match="name = value"):
        model.parse_parameters(lines_with(add="r_unit 6480"))


def test_missing_file(tmp_path):
    with pytest.raises(ParameterError, match="can't be read"):
        model.read_parameters(tmp_path / "absent.txt")


def test_write_refuses_a_bad_value(typical, tmp_path):
    with pytest.raises(ParameterError, match="r_out"):
        model.write_parameters(dataclasses.replace(typical, r_out=float("nan")), tmp_path / "out.txt")


# ---------------------------------------------------------------- command

def run_model(path):
    return subprocess.run([sys.executable, "-m", "pura.model", str(path)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_command_prints_the_figures():
    result = run_model(TYPICAL)
    assert result.returncode == 0, result.stderr
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in result.stdout.splitlines())}
    assert printed["zt_lo_500mh_kohm"] == pytest.approx(6.48 * 50 / 53.95 * 200 / 201, rel=2e-3)
    assert printed["zt_hi_900mh_kohm"] == pytest.approx(64.8 * 50 / 53.95 * 1500 / 1501, rel=2e-3)
    for tag in ("lo_500mh", "lo_900mh", "hi_500mh", "hi_900mh"):
        names = [f"flat_{tag}_db", f"vn_{tag}_uv"]
        names += [f"vn_{tag}_{source}_uv" for source in ("ota", "string", "force", "sense", "load")]
        for name in names:
            assert name in printed, name
    for term in ("loop_gain", "switches", "systematic", "spread", "budget"):
        assert f"ratio_{term}_db" in printed


def test_command_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(lines_with(change=("r_unit", "6k4")))
    result = run_model(path)
    assert result.returncode == 2
    assert "r_unit" in result.stderr and result.stdout == ""
