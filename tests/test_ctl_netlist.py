# ----------------------------------------------------------------------------
# test_ctl_netlist.py  SPICE and bench views of the controller's netlist
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from pura import ctl_netlist
from pura.ctl_netlist import Instance, Module
from pura.wrdata import MeasurementError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def netlist():
    return (CASES / "ctl_netlist.v").read_text()


@pytest.fixture
def kit():
    return ctl_netlist.read_kit((CASES / "ctl_cells.spice").read_text())


@pytest.fixture
def directions():
    return ctl_netlist.read_directions((CASES / "ctl_cells_pins.v").read_text())


def test_escaped_names(netlist):
    module = ctl_netlist.read_verilog(netlist)
    names = [instance.name for instance in module.instances]
    assert names == ["pins/_2_", "_101_", "hold_count[0]$_DFF_PN0_", "clkload0", "TAP_1"]
    flop = module.instances[2]
    assert flop.pins["Q"] == "hold_count[0]"
    assert flop.pins["CLK"] == "pins/_0_"


def test_spice_port_order(netlist, kit, directions):
    text, kept = ctl_netlist.write_spice(ctl_netlist.read_verilog(netlist), kit, directions, "case")
    assert ".subckt pura_ctl CLK EN AUTO RANGE ATT REL SEL_LO SEL_HI RANGE_ACT RST VPWR VGND" in text
    assert "Xpins__2_ CLK EN VGND VGND VPWR VPWR pins__0_ sky130_fd_sc_hd__nand2_1" in text
    assert "Xhold_count_0___DFF_PN0_ pins__0_ _000_ EN VGND VGND VPWR VPWR hold_count_0_ sky130_fd_sc_hd__dfrtp_1" in text
    assert "clkload0_Y_open sky130_fd_sc_hd__inv_4" in text
    # the tap cell holds no device
    assert "TAP_1" not in text
    assert kept == 4


def test_open_input_refused(netlist, kit, directions):
    broken = netlist.replace("    .B(EN),\n", "")
    with pytest.raises(MeasurementError, match="no net on its input B"):
        ctl_netlist.write_spice(ctl_netlist.read_verilog(broken), kit, directions, "case")


def test_assign_refused(netlist):
    with pytest.raises(MeasurementError, match="unread netlist statement"):
        ctl_netlist.read_verilog(netlist.replace("endmodule", " assign SEL_HI = RANGE_ACT;\nendmodule"))


def test_garbled_connection_refused(netlist):
    with pytest.raises(MeasurementError):
        ctl_netlist.read_verilog(netlist.replace(".Y(_000_),", ".Y(_000_ + 1),"))


def test_merged_node_names_refused():
    module = Module("pura_ctl", list(ctl_netlist.PORTS), [
        Instance("sky130_fd_sc_hd__inv_1", "a", {"A": "n[1]", "Y": "n_1_"})])
    with pytest.raises(MeasurementError, match="would both become node"):
        ctl_netlist.spice_nodes(module)


def counter(load_twice=False):
    instances = [Instance("sky130_fd_sc_hd__dfrtp_1", f"hold_count[{bit}]$_DFF_PN0_", {"D": f"d{bit}", "Q": f"q{bit}"})
                 for bit in range(13)]
    if load_twice:
        instances.append(Instance("sky130_fd_sc_hd__inv_1", "extra", {"A": "d5", "Y": "x"}))
    return Module("pura_ctl", list(ctl_netlist.PORTS), instances)


def test_force_bits(directions):
    nets = ctl_netlist.counter_nets(counter(), directions)
    text = ctl_netlist.write_force(nets, "case")
    # 8176 loads bits 4 to 12 and clears bits 0 to 3
    assert ctl_netlist.load_value() == 8176
    assert "force dut.d3 = 1'b0;" in text
    assert "force dut.d4 = 1'b1;" in text
    assert "force dut.d12 = 1'b1;" in text
    assert "release dut.d0;" in text
    switches = ctl_netlist.write_switches(nets, "case")
    assert "Sload0 xdut.d0 0 load 0 ctl_preload" in switches
    assert "Sload4 xdut.d4 vpwr load 0 ctl_preload" in switches


def test_force_escapes_names():
    assert ctl_netlist.verilog_name("a[3]") == "\\a[3] "
    assert ctl_netlist.verilog_name("_012_") == "_012_"


def test_shared_counter_net_refused(directions):
    with pytest.raises(MeasurementError, match="loads 2 pins"):
        ctl_netlist.counter_nets(counter(load_twice=True), directions)


def test_missing_counter_bit_refused(directions):
    module = counter()
    module.instances.pop(7)
    with pytest.raises(MeasurementError, match="not 0 to 12"):
        ctl_netlist.counter_nets(module, directions)


def test_pin_capacitance():
    found = ctl_netlist.read_pin_capacitance((CASES / "ctl_cells.lib").read_text(), ["sky130_fd_sc_hd__nand2_1"])
    # capacitance, not rise_capacitance, and none on the output
    assert found["sky130_fd_sc_hd__nand2_1"] == {"A": 0.0023, "B": 0.0025}
    with pytest.raises(MeasurementError, match="no cell"):
        ctl_netlist.read_pin_capacitance((CASES / "ctl_cells.lib").read_text(), ["sky130_fd_sc_hd__buf_1"])


def test_input_loads(netlist, directions):
    capacitance = ctl_netlist.read_pin_capacitance((CASES / "ctl_cells.lib").read_text(),
                                                   ["sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfrtp_1"])
    capacitance |= {"sky130_fd_sc_hd__inv_1": {"A": 0.002}, "sky130_fd_sc_hd__inv_4": {"A": 0.009}}
    wires = ctl_netlist.read_spef_wires((CASES / "ctl_final.spef").read_text())
    loads = ctl_netlist.input_loads(ctl_netlist.read_verilog(netlist), capacitance, wires, directions)
    # wire plus every input pin on the net, in fF
    assert loads["CLK"] == pytest.approx(4.0 + 2.3)
    assert loads["EN"] == pytest.approx(8.0 + 2.5 + 3.5)
    assert loads["AUTO"] == pytest.approx(2.0)


def test_spef_unit_checked():
    text = (CASES / "ctl_final.spef").read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    with pytest.raises(MeasurementError, match="unit"):
        ctl_netlist.read_spef_wires(text)


def test_missing_netlist_fails(tmp_path):
    assert ctl_netlist.main([str(tmp_path / "none.v"), str(tmp_path / "none.v"), str(tmp_path / "none.spef"), str(tmp_path)]) == 1
