# ----------------------------------------------------------------------------
# test_ctl_xspice.py  Controller's netlist as XSPICE digital primitives
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pura import ctl_xspice
from pura.ctl_netlist import read_directions, read_verilog
from pura.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def netlist():
    return (CASES / "ctl_xspice.v").read_text()


@pytest.fixture
def liberty():
    return (CASES / "ctl_xspice.lib").read_text()


@pytest.fixture
def directions():
    return read_directions((CASES / "ctl_xspice_pins.v").read_text())


def subcircuit(netlist, liberty, directions):
    lines, _, _ = ctl_xspice.write_subcircuit(read_verilog(netlist), liberty, directions, load=False)
    return lines


def test_cells_as_primitives(netlist, liberty, directions):
    lines = subcircuit(netlist, liberty, directions)
    assert ".subckt pura_ctl CLK EN AUTO RANGE ATT REL SEL_LO SEL_HI RANGE_ACT RST VPWR VGND" in lines
    assert "Apins__2_ [d_CLK d_EN]  d_pins__0_  ctl_nand" in lines
    assert "A_103__0 [d_ATT d_REL]  _103__product  ctl_and" in lines
    assert "A_103__1 [_103__product d_AUTO]  d_SEL_LO  ctl_nor" in lines
    assert "A_104__0 [d_state d_RANGE]  d_SEL_HI  ctl_and" in lines
    assert "A_104__1 [d_state d_RANGE]  d_RANGE_ACT  ctl_xor" in lines
    assert "A_105__0 d_high  ctl_pullup" in lines


def test_flops_and_folded_inverter(netlist, liberty, directions):
    lines = subcircuit(netlist, liberty, directions)
    # reset low on dfrtp, set low on dfstp, clocked through the folded inverter
    assert "Astate__DFF_PN0_ d_RANGE ~d_pins__0_ NULL ~d_EN d_state NULL  ctl_dff" in lines
    assert "A_102_ d_ATT ~d_pins__0_ ~d_high NULL d_RST NULL  ctl_dff" in lines
    text = "\n".join(lines)
    assert "A_101_" not in text
    # a buffer with no load and the tap cell
    assert "A_106_" not in text
    assert "TAP" not in text


def test_outputs_follow_supply(netlist, liberty, directions):
    lines = subcircuit(netlist, liberty, directions)
    assert "Asel_lo     [d_SEL_LO]  [sel_lo_u]  ctl_sel" in lines
    assert "Brst        RST        VGND  V = V(rst_u)*V(VPWR, VGND)" in lines


def test_liberty_functions():
    values = {"A": True, "B": False, "C": True}
    assert ctl_xspice.evaluate("(!A) | (!B)", values) is True
    assert ctl_xspice.evaluate("(A&B)", values) is False
    assert ctl_xspice.evaluate("A B'", values) is True
    assert ctl_xspice.evaluate("A^C", values) is False
    assert ctl_xspice.evaluate("!(A+B)*C", values) is False


def test_table_checked_against_liberty(netlist, liberty, directions):
    wrong = liberty.replace('function : "(!A) | (!B)"', 'function : "(A&B)"')
    with pytest.raises(MeasurementError, match="nand2_1 pin Y: the table differs"):
        subcircuit(netlist, wrong, directions)


def test_unknown_cell_refused(netlist, liberty, directions):
    other = netlist.replace("sky130_fd_sc_hd__a21oi_1 _103_ (.A1(ATT),\n    .A2(REL),\n    .B1(AUTO),",
                            "sky130_fd_sc_hd__mux2_1 _103_ (.A0(ATT),\n    .A1(REL),\n    .S(AUTO),")
    other = other.replace(".Y(SEL_LO)", ".X(SEL_LO)")
    assert other.count("mux2_1") == 1
    with pytest.raises(MeasurementError, match="no XSPICE primitive is known for sky130_fd_sc_hd__mux2_1"):
        subcircuit(other, liberty, directions)


def test_garbled_netlist_refused(netlist, liberty, directions):
    with pytest.raises(MeasurementError, match="unread netlist statement"):
        subcircuit(netlist.replace("    .Y(SEL_LO),", "    .Y(SEL_LO) ,, ;"), liberty, directions)
    with pytest.raises(MeasurementError, match="modules"):
        subcircuit(netlist.replace("endmodule", ""), liberty, directions)


def test_undriven_net_refused(netlist, liberty, directions):
    with pytest.raises(MeasurementError, match="driven by no cell: d_high"):
        subcircuit(netlist.replace(".HI(high)", ".HI(spare)"), liberty, directions)
