# ----------------------------------------------------------------------------
# ctl_netlist.py  SPICE and bench views of the controller's final netlist
# ----------------------------------------------------------------------------
import argparse
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .wrdata import MeasurementError

PORTS = ["CLK", "EN", "AUTO", "RANGE", "ATT", "REL", "SEL_LO", "SEL_HI", "RANGE_ACT", "RST", "VPWR", "VGND"]
SUPPLIES = {"VPWR", "VGND"}

HOLD = 8192
COUNTER = "hold_count"

# The load leaves the counter this many edges short of the release
EDGES_AFTER_LOAD = 16

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd")
KIT_SPICE = KIT / "spice/sky130_fd_sc_hd.spice"
KIT_PINS = KIT / "verilog/sky130_fd_sc_hd__blackbox_pp.v"
KIT_LIBERTY = KIT / "lib/sky130_fd_sc_hd__tt_025C_1v80.lib"
INPUTS = ["CLK", "EN", "AUTO", "RANGE", "ATT", "REL"]

INSTANCE = re.compile(r"(\w+)\s+(\\\S+\s|\w+)\s*\((.*?)\)\s*;", re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*(\\\S+\s|[\w\[\]]*)\s*\)")
BRACE = re.compile(r"[{}]")
DECLARATION = re.compile(r"(input|output|inout|wire)\s+(?:\[\d+:\d+\]\s+)?([^;]+);")


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict


@dataclass
class Module:
    name: str
    ports: list
    instances: list = field(default_factory=list)


# ------------------------------------------------ reading
def identifier(word):
    """A Verilog name without the escape and its closing space."""
    word = word.strip()
    return word[1:] if word.startswith("\\") else word


def read_verilog(text):
    """The one flat module of a netlist written by OpenROAD's write_verilog."""
    text = re.sub(r"//[^\n]*|\(\*.*?\*\)", "", text)
    modules = re.findall(r"\bmodule\s+(\w+)\s*\((.*?)\)\s*;(.*?)\bendmodule\b", text, re.S)
    if len(modules) != 1:
        raise MeasurementError(f"the netlist holds {len(modules)} modules, not one")
    name, ports, body = modules[0]
    module = Module(name, [identifier(port) for port in ports.split(",") if port.strip()])

    for statement in re.split(r"(?<=;)", body):
        statement = statement.strip()
        if not statement or DECLARATION.fullmatch(statement):
            continue
        match = INSTANCE.fullmatch(statement + ("" if statement.endswith(";") else ";"))
        if not match or not match[1].startswith("sky130_"):
            raise MeasurementError(f"unread netlist statement: {statement[:80]!r}")
        connections = CONNECTION.findall(match[3])
        if len(connections) != match[3].count("."):
            raise MeasurementError(f"unread connection in {identifier(match[2])}: {match[3][:80]!r}")
        pins = {pin: identifier(net) for pin, net in connections if identifier(net)}
        module.instances.append(Instance(match[1], identifier(match[2]), pins))
    if not module.instances:
        raise MeasurementError(f"module {name} holds no cell")
    return module


def read_kit(spice_text):
    """{cell: (ports, holds devices)} of the kit's subcircuits."""
    cells = {}
    for match in re.finditer(r"(?ims)^\.subckt\s+(\S+)\s+([^\n]*)\n(.*?)^\.ends", spice_text):
        devices = any(line.strip()[:1].upper() in "XMRCD" for line in match[3].splitlines())
        cells[match[1]] = (match[2].split(), devices)
    return cells


def read_directions(verilog_text):
    """{cell: {pin: direction}} from the kit's blackbox Verilog."""
    cells = {}
    for name, body in re.findall(r"\bmodule\s+(\w+)\s*\(.*?\)\s*;(.*?)\bendmodule\b", verilog_text, re.S):
        pins = {}
        for direction, names in re.findall(r"\b(input|output|inout)\s+([^;]+);", body):
            for pin in names.split(","):
                pins[pin.strip()] = direction
        cells[name] = pins
    return cells


def braced(text, start):
    """The text from start, just inside an opening brace, to its closing brace."""
    depth = 1
    for match in BRACE.finditer(text, start):
        depth += 1 if match[0] == "{" else -1
        if not depth:
            return text[start:match.start()]
    raise MeasurementError("a Liberty group is not closed")


def read_pin_capacitance(liberty_text, cells):
    """{cell: {pin: capacitance in pF}} of the named cells."""
    found = {}
    for cell in cells:
        match = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', liberty_text)
        if not match:
            raise MeasurementError(f"the Liberty has no cell {cell}")
        body = braced(liberty_text, match.end())
        pins = {}
        for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
            value = re.search(r"(?m)^\s*capacitance\s*:\s*([\d.eE+-]+)\s*;", braced(body, pin.end()))
            if value:
                pins[pin[1]] = float(value[1])
        found[cell] = pins
    return found


def read_spef_wires(spef_text):
    """{net: wire capacitance in pF} of a SPEF written with PIN_CAP NONE."""
    if not re.search(r"(?m)^\*C_UNIT 1 PF\s*$", spef_text):
        raise MeasurementError("the SPEF's capacitance unit is not 1 PF")
    names = dict(re.findall(r"(?m)^(\*\d+) (\S+)\s*$", spef_text))
    wires = {}
    for net, value in re.findall(r"(?m)^\*D_NET (\S+) ([\d.eE+-]+)\s*$", spef_text):
        wires[names.get(net, net)] = float(value)
    if not wires:
        raise MeasurementError("the SPEF holds no net")
    return wires


def input_loads(module, capacitance, wires, directions):
    """{input pin: capacitance in fF}, the cells' input pins plus the wire."""
    loads = {}
    for port in INPUTS:
        if port not in wires:
            raise MeasurementError(f"the SPEF has no net {port}")
        total = wires[port]
        for instance in module.instances:
            for pin, net in instance.pins.items():
                if net == port and directions.get(instance.cell, {}).get(pin) == "input":
                    if pin not in capacitance.get(instance.cell, {}):
                        raise MeasurementError(f"the Liberty gives no capacitance for {instance.cell} pin {pin}")
                    total += capacitance[instance.cell][pin]
        loads[port] = 1000 * total
    return loads


def write_loads(loads, sources):
    lines = ["* " + "-" * 76,
             "* ctl_pins.inc  Input capacitance of the controller's pins",
             "* " + "-" * 76,
             f"* Written by pura.ctl_netlist from {', '.join(map(str, sources))}; do not edit.",
             "* Each pin's cell inputs at tt from the kit's Liberty, plus its routed wire.",
             ""]
    lines += [f".param ctl_c_{port.lower():<6}= {loads[port]:.2f}f" for port in INPUTS]
    return "\n".join(lines + [""])


# ------------------------------------------------ SPICE
def spice_name(net):
    """A node name that ngspice and netgen read as one name."""
    return re.sub(r"\W", "_", net)


def spice_nodes(module):
    """{net: node}, refusing two nets that would become one node."""
    nets = {net for instance in module.instances for net in instance.pins.values()} | set(module.ports)
    nodes, taken = {}, {}
    for net in sorted(nets):
        node = spice_name(net)
        if node in taken and taken[node] != net:
            raise MeasurementError(f"nets {taken[node]!r} and {net!r} would both become node {node}")
        nodes[net], taken[node] = node, net
    return nodes


def write_spice(module, kit, directions, source):
    """The module as one .subckt on the kit's cells, in the controller's port order."""
    if sorted(module.ports) != sorted(PORTS):
        raise MeasurementError(f"the netlist's ports {module.ports} are not {PORTS}")
    nodes = spice_nodes(module)
    lines = ["* " + "-" * 76,
             "* pura_ctl.spice  Controller's final netlist on the kit's cells",
             "* " + "-" * 76,
             f"* Written by pura.ctl_netlist from {source}; do not edit.",
             "",
             ".subckt pura_ctl " + " ".join(PORTS)]
    kept = 0
    for instance in module.instances:
        if instance.cell not in kit:
            raise MeasurementError(f"{instance.name}: the kit has no subcircuit {instance.cell}")
        ports, devices = kit[instance.cell]
        if not devices:
            continue
        row = []
        for port in ports:
            if port in instance.pins:
                row.append(nodes[instance.pins[port]])
            elif directions.get(instance.cell, {}).get(port) == "output":
                row.append(spice_name(f"{instance.name}_{port}_open"))
            else:
                raise MeasurementError(f"{instance.name} ({instance.cell}) has no net on its input {port}")
        lines.append(f"X{spice_name(instance.name)} {' '.join(row)} {instance.cell}")
        kept += 1
    lines += [".ends pura_ctl", ""]
    return "\n".join(lines), kept


# ------------------------------------------------ hold counter
def counter_nets(module, directions):
    """{bit: D net} of the hold counter's flip-flops, each net loading its flip-flop alone."""
    loads = {}
    for instance in module.instances:
        for pin, net in instance.pins.items():
            if directions.get(instance.cell, {}).get(pin) == "input":
                loads[net] = loads.get(net, 0) + 1
    nets = {}
    for instance in module.instances:
        match = re.match(rf"{COUNTER}\[(\d+)\]", instance.name)
        if not match:
            continue
        if "D" not in instance.pins:
            raise MeasurementError(f"{instance.name} has no D net")
        net = instance.pins["D"]
        if loads.get(net) != 1:
            raise MeasurementError(f"{instance.name}: its D net {net} loads {loads.get(net, 0)} pins, so a force would reach other logic")
        nets[int(match[1])] = net
    bits = HOLD.bit_length() - 1
    if sorted(nets) != list(range(bits)):
        raise MeasurementError(f"found counter bits {sorted(nets)}, not 0 to {bits - 1}")
    return nets


def load_value():
    """The count forced at the load edge, so the release comes EDGES_AFTER_LOAD edges later."""
    return HOLD - EDGES_AFTER_LOAD


def verilog_name(net):
    return f"\\{net} " if re.search(r"\W", net) else net


def write_force(nets, source):
    value = load_value()
    lines = ["// " + "-" * 76,
             "// ctl_preload.vh  Bench-only load of the hold counter",
             "// " + "-" * 76,
             f"// Written by pura.ctl_netlist from {source}; do not edit.",
             f"// While load is high, each D net of the hold counter is forced, so a clock",
             f"// edge loads {value} and the release follows {EDGES_AFTER_LOAD} edges later.",
             "",
             "always @(posedge load) begin"]
    lines += [f"    force dut.{verilog_name(net)} = 1'b{value >> bit & 1};" for bit, net in sorted(nets.items())]
    lines += ["end", "", "always @(negedge load) begin"]
    lines += [f"    release dut.{verilog_name(net)};" for bit, net in sorted(nets.items())]
    lines += ["end", ""]
    return "\n".join(lines)


def write_switches(nets, source):
    value = load_value()
    lines = ["* " + "-" * 76,
             "* ctl_preload.inc  Bench-only load of the hold counter on transistors",
             "* " + "-" * 76,
             f"* Written by pura.ctl_netlist from {source}; do not edit.",
             f"* While node load is high, a switch from each D net of the hold counter in",
             f"* xdut to vpwr or ground overrides its driver, so a clock edge loads {value}",
             f"* and the release follows {EDGES_AFTER_LOAD} edges later.",
             "",
             ".model ctl_preload sw vt={vdd/2} vh=0.05 ron=50 roff=1e12"]
    for bit, net in sorted(nets.items()):
        rail = "vpwr" if value >> bit & 1 else "0"
        lines.append(f"Sload{bit} xdut.{spice_name(net)} {rail} load 0 ctl_preload")
    return "\n".join(lines + [""])


# ------------------------------------------------ command
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("power", type=Path, help="write_verilog -include_pwr_gnd of the final database")
    parser.add_argument("logic", type=Path, help="the flow's 6_final.v")
    parser.add_argument("spef", type=Path, help="the flow's 6_final.spef")
    parser.add_argument("out", type=Path, help="folder for pura_ctl.spice and the bench files")
    arguments = parser.parse_args(argv)
    try:
        kit = read_kit(KIT_SPICE.read_text())
        directions = read_directions(KIT_PINS.read_text())
        power = read_verilog(arguments.power.read_text())
        logic = read_verilog(arguments.logic.read_text())
        spice, kept = write_spice(power, kit, directions, arguments.power)
        switches = write_switches(counter_nets(power, directions), arguments.power)
        force = write_force(counter_nets(logic, directions), arguments.logic)
        capacitance = read_pin_capacitance(KIT_LIBERTY.read_text(), {instance.cell for instance in logic.instances})
        loads = write_loads(input_loads(logic, capacitance, read_spef_wires(arguments.spef.read_text()), directions),
                            [KIT_LIBERTY.name, arguments.spef])
    except (MeasurementError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "pura_ctl.spice").write_text(spice)
    (arguments.out / "ctl_preload.inc").write_text(switches)
    (arguments.out / "ctl_preload.vh").write_text(force)
    (arguments.out / "ctl_pins.inc").write_text(loads)
    print(f"pura_ctl.spice: {kept} cells with devices of {len(power.instances)} placed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
