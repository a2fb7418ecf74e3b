# ----------------------------------------------------------------------------
# test_blocks.py  Tests of the model bench's block measurements
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from pura import blocks
from pura.wrdata import MeasurementError


# ------------------------------------------------ shunt capacitors
def tap_impedances(r_unit, c_lo, c_hi, frequency):
    omega = 2 * np.pi * frequency
    near = 1 / (1 / r_unit + 1j * omega * c_lo)
    z_lo = 1 / (1 / near + 1 / (9 * r_unit + 1 / (1j * omega * c_hi)))
    z_hi = 1 / (1 / (near + 9 * r_unit) + 1j * omega * c_hi)
    return z_lo, z_hi


def test_shunt_capacitors_recovers_both():
    z_lo, z_hi = tap_impedances(6480.0, 33e-12, 23e-12, blocks.TAP_FREQUENCY)
    c_lo, c_hi = blocks.shunt_capacitors(6480.0, z_lo, z_hi)
    assert c_lo == pytest.approx(33e-12, rel=1e-9)
    assert c_hi == pytest.approx(23e-12, rel=1e-9)


def test_shunt_capacitors_refuses_resistive_taps():
    with pytest.raises(MeasurementError, match="no positive shunt capacitors"):
        blocks.shunt_capacitors(6480.0, complex(6480.0, 0), complex(64800.0, 0))


# ------------------------------------------------ unit strip
def test_unit_strip_of_the_schematic():
    device, geometry = blocks.unit_strip(blocks.SCHEMATICS / "pura_range.spice")
    assert device == "sky130_fd_pr__res_high_po"
    assert geometry == "l=27.2 w=2.85"


def test_unit_strip_of_an_extraction(tmp_path):
    units = [f"X{index} n{index} n{index + 1} VSS sky130_fd_pr__res_high_po_2p85 l=27.2" for index in range(22)]
    others = ["X90 a b VSS sky130_fd_pr__res_high_po_2p85 l=33.74", "X91 c d VSS sky130_fd_pr__res_high_po_0p69 l=4"]
    netlist = tmp_path / "cells.spice"
    netlist.write_text("\n".join([".subckt pura_core VDD VSS", *others, *units, ".ends"]) + "\n")
    assert blocks.unit_strip(netlist) == ("sky130_fd_pr__res_high_po_2p85", "l=27.2")


def test_unit_strip_needs_twenty(tmp_path):
    schematic = tmp_path / "range.spice"
    schematic.write_text("XR1A TIN M1 VSS sky130_fd_pr__res_high_po w=2.85 l=27.2 $ unit\n" * 3)
    with pytest.raises(MeasurementError, match="appears 3 times"):
        blocks.unit_strip(schematic)


# ------------------------------------------------ mismatch header
HEADER = """* tt
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.option seed=1 reltol=1e-4
.temp 27
"""


def test_mismatch_header_switches_and_seeds(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = blocks.mismatch_header(header, tmp_path).read_text()
    assert ".param MC_MM_SWITCH=1" in text
    assert ".param MC_PR_SWITCH=0" in text
    assert f".option seed={blocks.UNIT_SEED} reltol=1e-4" in text


def test_mismatch_header_without_switch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".param MC_MM_SWITCH=0\n", ""))
    with pytest.raises(MeasurementError, match="one MC_MM_SWITCH"):
        blocks.mismatch_header(header, tmp_path)


# ------------------------------------------------ decks and runs
def test_write_deck_refuses_a_missing_field(tmp_path):
    with pytest.raises(MeasurementError, match=r"no field \$units"):
        blocks.write_deck("ota", tmp_path, {"include": "", "units": ""})


DIVIDER = """divider
V1 a 0 1
R1 a b 1k
R2 b 0 3k
.control
op
let ratio = v(b)
echo "ratio = $&ratio"
.endc
.end
"""


def test_simulate_reads_figures(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DIVIDER)
    assert blocks.simulate(deck, ["ratio"])["ratio"] == pytest.approx(0.75)


def test_simulate_fails_on_a_missing_figure(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DIVIDER)
    with pytest.raises(MeasurementError, match="printed no gain"):
        blocks.simulate(deck, ["ratio", "gain"])


def test_simulate_fails_on_an_ngspice_error(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DIVIDER.replace("R2 b 0 3k", "R2 b 0 3k\nX1 a b nosuchcell"))
    with pytest.raises(MeasurementError):
        blocks.simulate(deck, ["ratio"])


def test_main_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert blocks.main([]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err


# ------------------------------------------------ comparison temperatures
def test_temperatures_of_the_noise_rows():
    assert blocks.temperatures("tt", 27.0) == [27.0, 0.0, 70.0]
    assert blocks.temperatures("ss", 0.0) == [0.0, 70.0]
    assert blocks.temperatures("ff", 70.0) == [70.0]


def test_temperature_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    text = blocks.temperature_header(header, tmp_path / "hot", 70.0).read_text()
    assert ".temp 70\n" in text and ".temp 27" not in text
    assert ".option seed=1 reltol=1e-4" in text


def test_temperature_header_without_temp_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER.replace(".temp 27\n", ""))
    with pytest.raises(MeasurementError, match="one .temp line"):
        blocks.temperature_header(header, tmp_path / "hot", 70.0)


# ------------------------------------------------ summary
TYPICAL = Path(__file__).parent / "cases" / "model_typical.txt"


def model_run(out, suffixes, drop=None):
    folder = out / "spec" / "model" / "ss"
    folder.mkdir(parents=True)
    (folder / "parameters.txt").write_text(TYPICAL.read_text())
    lines = ["noise_err_db = 0.31", "ratio_budget_db = 0.107"]
    for suffix in suffixes:
        for range_hi, lcoil in blocks.CASES:
            name = blocks.case_name(range_hi, lcoil) + suffix
            transistors = 20.0 if suffix else 10.0
            lines += [f"vn_{name}_uv = {transistors}", f"vn_model_{name}_uv = {transistors * 10 ** (0.31 / 20)}",
                      f"noise_err_{name}_db = 0.31"]
    (folder / "command.log").write_text("\n".join(line for line in lines if not line.startswith(f"{drop} ")) + "\n")


def test_summary_lists_every_temperature(tmp_path, capsys):
    model_run(tmp_path, ["", "_70c"])
    blocks.summary(tmp_path)
    out = capsys.readouterr().out
    assert out.count("70 C") == len(blocks.CASES)
    assert out.count("+0.310 dB") == 2 * len(blocks.CASES)


def test_summary_fails_on_a_missing_temperature_figure(tmp_path):
    model_run(tmp_path, ["", "_70c"], drop="vn_model_hi_900mh_70c_uv")
    with pytest.raises(MeasurementError, match="vn_model_hi_900mh_70c_uv"):
        blocks.summary(tmp_path)
