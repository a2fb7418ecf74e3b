# ----------------------------------------------------------------------------
# test_blocks.py  Tests of the model bench's block measurements
# ----------------------------------------------------------------------------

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
    device, geometry = blocks.unit_strip()
    assert device == "sky130_fd_pr__res_high_po"
    assert geometry == "l=27.2 w=2.85"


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
