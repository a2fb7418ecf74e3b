# ----------------------------------------------------------------------------
# ctl_xspice.py  Controller's final netlist as XSPICE digital primitives
# ----------------------------------------------------------------------------
import argparse
import itertools
import re
import sys
from pathlib import Path

from .ctl_netlist import (INPUTS, KIT_LIBERTY, KIT_PINS, PORTS, braced, counter_nets, load_value, read_directions,
                          read_verilog, spice_name, spice_nodes)
from .wrdata import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
EVENT_MODEL = ROOT / "benches/ctl_event.inc"

OUTPUTS = ["SEL_LO", "SEL_HI", "RANGE_ACT", "RST"]
OUTPUT_EDGES = {"SEL_LO": "ctl_sel", "SEL_HI": "ctl_sel", "RANGE_ACT": "ctl_act", "RST": "ctl_rst"}
EDGE_PARAMETERS = re.compile(r"(?m)^\.param\s+ctl_(corner|sel_rise|sel_fall|act_rise|act_fall|rst_rise|rst_fall)\b.*$")

GATE_DELAY = "1n"

# ------------------------------------------------ cell table
# Each kit cell, by name without its drive strength, as primitives in order:
# (primitive, inputs, output). Capitalised names are the cell's pins, lower
# case names are nodes inside the cell, and ~ inverts an input. A flip-flop
# takes (data, clock, set, reset) and drives its state.
CELLS = {
    "inv":         [("inverter", ["A"], "Y")],
    "buf":         [("buffer", ["A"], "X")],
    "clkbuf":      [("buffer", ["A"], "X")],
    "dlygate4sd3": [("buffer", ["A"], "X")],
    "nand2":       [("nand", ["A", "B"], "Y")],
    "nand3":       [("nand", ["A", "B", "C"], "Y")],
    "nand4":       [("nand", ["A", "B", "C", "D"], "Y")],
    "nor2":        [("nor", ["A", "B"], "Y")],
    "nor3":        [("nor", ["A", "B", "C"], "Y")],
    "or2":         [("or", ["A", "B"], "X")],
    "a21oi":       [("and", ["A1", "A2"], "product"), ("nor", ["product", "B1"], "Y")],
    "o21ai":       [("or", ["A1", "A2"], "sum"), ("nand", ["sum", "B1"], "Y")],
    "ha":          [("and", ["A", "B"], "COUT"), ("xor", ["A", "B"], "SUM")],
    "conb":        [("pullup", [], "HI"), ("pulldown", [], "LO")],
    "dfrtp":       [("dff", ["D", "CLK", "NULL", "~RESET_B"], "Q")],
    "dfstp":       [("dff", ["D", "CLK", "~SET_B", "NULL"], "Q")],
}

LOGIC = {
    "inverter": lambda values: not values[0],
    "buffer":   lambda values: values[0],
    "and":      all,
    "nand":     lambda values: not all(values),
    "or":       any,
    "nor":      lambda values: not any(values),
    "xor":      lambda values: sum(values) % 2 == 1,
    "pullup":   lambda values: True,
    "pulldown": lambda values: False,
}


# ------------------------------------------------ Liberty functions
def tokens(expression):
    found = re.findall(r"\s*([A-Za-z_]\w*|[01]|[!'&*|+^()])", expression)
    if "".join(found) != re.sub(r"\s+", "", expression):
        raise MeasurementError(f"unread Liberty function {expression!r}")
    return found


def evaluate(expression, values):
    """A Liberty Boolean function of the pins' values, with !, ', &, *, |, +, ^ and juxtaposition."""
    stream = tokens(expression)
    position = 0

    def peek():
        return stream[position] if position < len(stream) else None

    def take():
        nonlocal position
        position += 1
        return stream[position - 1]

    def either():
        value = exclusive()
        while peek() in ("|", "+"):
            take()
            value = exclusive() or value
        return value

    def exclusive():
        value = product()
        while peek() == "^":
            take()
            value = product() != value
        return value

    def product():
        value = factor()
        while peek() in ("&", "*") or (peek() is not None and peek() not in ("|", "+", "^", ")")):
            if peek() in ("&", "*"):
                take()
            value = factor() and value
        return value

    def factor():
        token = take() if peek() is not None else None
        if token == "!":
            value = not factor()
        elif token == "(":
            value = either()
            if take() != ")":
                raise MeasurementError(f"unbalanced Liberty function {expression!r}")
        elif token in ("0", "1"):
            value = token == "1"
        elif token and re.fullmatch(r"[A-Za-z_]\w*", token):
            if token not in values:
                raise MeasurementError(f"Liberty function {expression!r} names an unknown pin {token}")
            value = values[token]
        else:
            raise MeasurementError(f"unread Liberty function {expression!r}")
        while peek() == "'":
            take()
            value = not value
        return value

    value = either()
    if position != len(stream):
        raise MeasurementError(f"unread Liberty function {expression!r}")
    return bool(value)


def read_cell(liberty_text, cell):
    """(input pins, {output pin: function}, {ff attribute: expression}) of one Liberty cell."""
    match = re.search(rf'\bcell\s*\(\s*"?{re.escape(cell)}"?\s*\)\s*\{{', liberty_text)
    if not match:
        raise MeasurementError(f"the Liberty has no cell {cell}")
    body = braced(liberty_text, match.end())
    inputs, outputs = [], {}
    for pin in re.finditer(r'\bpin\s*\(\s*"?(\w+)"?\s*\)\s*\{', body):
        group = braced(body, pin.end())
        direction = re.search(r'\bdirection\s*:\s*"?(\w+)"?\s*;', group)
        function = re.search(r'\bfunction\s*:\s*"([^"]*)"\s*;', group)
        if direction and direction[1] == "input":
            inputs.append(pin[1])
        elif direction and direction[1] == "output":
            if not function:
                raise MeasurementError(f"{cell} pin {pin[1]} has no Liberty function")
            outputs[pin[1]] = function[1]
    flop = {}
    group = re.search(r'\bff\s*\(\s*"?(\w+)"?\s*,\s*"?(\w+)"?\s*\)\s*\{', body)
    if group:
        flop = dict(re.findall(r'\b(clocked_on|next_state|clear|preset)\s*:\s*"([^"]*)"\s*;', braced(body, group.end())))
        flop["state"], flop["inverted"] = group[1], group[2]
    return inputs, outputs, flop


# ------------------------------------------------ table against Liberty
def cell_type(cell):
    """A kit cell's name without its library and drive strength."""
    return re.sub(r"_\d+$", "", cell.split("__")[-1])


def literal(values, name):
    return not values[name[1:]] if name.startswith("~") else values[name]


def check_cell(cell, liberty_text):
    """Compare the table's primitives with the cell's Liberty functions on every input."""
    kind = cell_type(cell)
    if kind not in CELLS:
        raise MeasurementError(f"no XSPICE primitive is known for {cell}; add its type {kind} to the table")
    inputs, outputs, flop = read_cell(liberty_text, cell)
    primitives = CELLS[kind]
    states = [flop["state"]] if flop else []
    driven = {output for _, _, output in primitives}
    if not set(outputs) <= driven:
        raise MeasurementError(f"{cell}: the table drives no pin {sorted(set(outputs) - driven)}")

    for combination in itertools.product([False, True], repeat=len(inputs) + len(states)):
        values = dict(zip(inputs + states, combination))
        if flop:
            values[flop["inverted"]] = not values[flop["state"]]
        for model, operands, output in primitives:
            if model == "dff":
                check_flop(cell, flop, operands, values)
                values[output] = values[flop["state"]]
            else:
                values[output] = LOGIC[model]([literal(values, name) for name in operands])
        for pin, function in outputs.items():
            if evaluate(function, values) != values[pin]:
                raise MeasurementError(f"{cell} pin {pin}: the table differs from the Liberty's {function!r} at {values}")
    return inputs, list(outputs)


def check_flop(cell, flop, operands, values):
    if not flop:
        raise MeasurementError(f"{cell}: the table has a flip-flop and the Liberty none")
    data, clock, set_, reset = operands
    pairs = [(data, flop.get("next_state")), (clock, flop.get("clocked_on")),
             (set_, flop.get("preset", "0")), (reset, flop.get("clear", "0"))]
    for operand, function in pairs:
        if function is None:
            raise MeasurementError(f"{cell}: the Liberty's ff has no next_state or clocked_on")
        mine = False if operand == "NULL" else literal(values, operand)
        if evaluate(function, values) != mine:
            raise MeasurementError(f"{cell}: the table's flip-flop differs from the Liberty's {function!r} at {values}")


# ------------------------------------------------ subcircuit
def digital(node):
    return f"d_{node}"


def copies(module, directions):
    """{net: (source net, inverted)} of the inverters and buffers inside the block."""
    found = {}
    for instance in module.instances:
        if "output" not in directions.get(instance.cell, {}).values():
            continue
        primitives = CELLS.get(cell_type(instance.cell), [])
        if len(primitives) != 1 or primitives[0][0] not in ("inverter", "buffer"):
            continue
        _, (source,), output = primitives[0]
        net = instance.pins.get(output)
        if net is not None and net not in OUTPUTS and source in instance.pins:
            found[net] = (instance.pins[source], primitives[0][0] == "inverter")
    return found


def resolve(net, found):
    inverted = False
    seen = set()
    while net in found:
        if net in seen:
            raise MeasurementError(f"inverters and buffers form a loop through {net}")
        seen.add(net)
        net, flip = found[net]
        inverted ^= flip
    return net, inverted


def write_body(module, liberty_text, directions, nodes, load):
    """The cells of one subcircuit as primitives, with the hold counter's load gates when load is set."""
    forced = {}
    if load:
        for bit, net in counter_nets(module, directions).items():
            forced[net] = (bit, load_value() >> bit & 1)

    # An inverter or buffer inside the block becomes an inverted or plain
    # input of each gate it drives, with no delay of its own. With one fixed
    # delay per gate, a path one inverter longer than its reconvergent twin
    # would give a whole-delay pulse that the kit's cells never make.
    folded = copies(module, directions)

    lines, driven, read = [], set(digital(nodes[port]) for port in INPUTS + (["LOAD"] if load else [])), set()
    checked = {}
    for instance in module.instances:
        pins = directions.get(instance.cell)
        if pins is None:
            raise MeasurementError(f"{instance.name}: the kit has no cell {instance.cell}")
        if "output" not in pins.values():
            continue
        if instance.cell not in checked:
            checked[instance.cell] = check_cell(instance.cell, liberty_text)
        inputs, outputs = checked[instance.cell]
        primitives = CELLS[cell_type(instance.cell)]
        if any(instance.pins.get(output) in folded for _, _, output in primitives) or not any(
                output in instance.pins for output in outputs):
            continue
        name = spice_name(instance.name)

        # cell pins and inner nodes
        def node(operand):
            if operand == "NULL":
                return operand
            invert, pin = (True, operand[1:]) if operand.startswith("~") else (False, operand)
            if pin in inputs:
                if pin not in instance.pins:
                    raise MeasurementError(f"{instance.name} ({instance.cell}) has no net on its input {pin}")
                net, flip = resolve(instance.pins[pin], folded)
                return "~" * (invert ^ flip) + digital(nodes[net])
            if pin in outputs and pin in instance.pins:
                return "~" * invert + digital(nodes[instance.pins[pin]])
            return "~" * invert + f"{name}_{pin}"

        for index, (model, operands, output) in enumerate(primitives):
            label = f"A{name}_{index}" if len(primitives) > 1 else f"A{name}"
            targets = [node(operand) for operand in operands]
            read.update(target.lstrip("~") for target in targets if target != "NULL")
            driven.add(node(output))
            if model == "dff":
                data = instance.pins.get("D")
                if data in forced:
                    bit, value = forced[data]
                    gate, control = ("or", digital("LOAD")) if value else ("and", "~" + digital("LOAD"))
                    lines.append(f"Aload{bit} [{targets[0]} {control}]  d_load{bit}  ctl_{gate}")
                    targets[0] = f"d_load{bit}"
                lines.append(f"{label} {' '.join(targets)} {node(output)} NULL  ctl_dff")
            elif model in ("pullup", "pulldown"):
                lines.append(f"{label} {node(output)}  ctl_{model}")
            elif model in ("inverter", "buffer"):
                lines.append(f"{label} {targets[0]}  {node(output)}  ctl_{model}")
            else:
                lines.append(f"{label} [{' '.join(targets)}]  {node(output)}  ctl_{model}")

    undriven = sorted(read - driven)
    if undriven:
        raise MeasurementError(f"nets read and driven by no cell: {', '.join(undriven[:8])}")
    missing = [port for port in OUTPUTS if digital(nodes[port]) not in driven]
    if missing:
        raise MeasurementError(f"no cell drives the outputs {missing}")
    return lines, len(checked)


def write_subcircuit(module, liberty_text, directions, load):
    nodes = spice_nodes(module)
    inputs = INPUTS + (["LOAD"] if load else [])
    if load:
        nodes["LOAD"] = "LOAD"
    name = "pura_ctl_xspice_load" if load else "pura_ctl"
    ports = PORTS[:6] + (["LOAD"] if load else []) + PORTS[6:]
    body, kinds = write_body(module, liberty_text, directions, nodes, load)

    lines = [f".subckt {name} {' '.join(ports)}", "", "* pins"]
    for port in INPUTS:
        lines.append(f"C{port.lower():<8} {port:<6} VGND  {{ctl_c_{port.lower()}}}")
    lines.append("Bhalf     half   VGND  V = 0.5*V(VPWR, VGND)")
    sensed = " ".join(f"%vd({port} half)" for port in inputs)
    lines.append(f"Apins     [{sensed}]")
    lines.append(f"+         [{' '.join(digital(nodes[port]) for port in inputs)}]  ctl_pin")
    lines += ["", "* cells"] + body + ["", "* outputs, a unit ramp scaled by the supply"]
    for port in OUTPUTS:
        lines.append(f"A{port.lower():<10} [{digital(nodes[port])}]  [{port.lower()}_u]  {OUTPUT_EDGES[port]}")
    for port in OUTPUTS:
        lines.append(f"B{port.lower():<10} {port:<10} VGND  V = V({port.lower()}_u)*V(VPWR, VGND)")
    lines += ["", f".ends {name}"]
    return lines, len(body), kinds


def edge_parameters(event_text):
    found = [match[0] for match in EDGE_PARAMETERS.finditer(event_text)]
    if len(found) != 7:
        raise MeasurementError(f"the event model holds {len(found)} of the 7 edge parameters")
    return found


def write_model(module, liberty_text, directions, event_text, source):
    if sorted(module.ports) != sorted(PORTS):
        raise MeasurementError(f"the netlist's ports {module.ports} are not {PORTS}")
    plain, count, kinds = write_subcircuit(module, liberty_text, directions, load=False)
    loaded, _, _ = write_subcircuit(module, liberty_text, directions, load=True)
    lines = ["* " + "-" * 76,
             "* ctl_xspice.inc  Controller's final netlist as XSPICE digital primitives",
             "* " + "-" * 76,
             f"* Written by pura.ctl_xspice from {source}; do not edit.",
             "",
             "* Each cell is its Liberty function in XSPICE primitives, which settle in the",
             "* operating point as well as in a transient. Every primitive switches 1 ns",
             "* after its inputs. An inverter or buffer inside the block is an inverted or",
             "* plain input of the gates it drives, with no delay of its own. A flip-flop",
             "* starts low, XSPICE's default ic=0, until its set, its reset or a clock edge",
             "* moves it.",
             "",
             "* ------------------------------------------------ pin capacitance and edges",
             ".include ctl_pins.inc",
             "",
             f"* Output edges as in the event model, read from {EVENT_MODEL.name}",
             *edge_parameters(event_text),
             "",
             "* ------------------------------------------------ primitives",
             ".model ctl_pin      adc_bridge  in_low=0 in_high=0 rise_delay=1e-10 fall_delay=1e-10",
             *[f".model {'ctl_' + model:<12} {'d_' + model:<11} rise_delay={GATE_DELAY} fall_delay={GATE_DELAY}"
               for model in ("inverter", "buffer", "and", "nand", "or", "nor", "xor")],
             ".model ctl_pullup   d_pullup",
             ".model ctl_pulldown d_pulldown",
             f".model ctl_dff      d_dff       clk_delay={GATE_DELAY} set_delay={GATE_DELAY} reset_delay={GATE_DELAY}",
             ".model ctl_sel      dac_bridge  out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_sel_rise} t_fall={ctl_sel_fall}",
             ".model ctl_act      dac_bridge  out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_act_rise} t_fall={ctl_act_fall}",
             ".model ctl_rst      dac_bridge  out_low=0 out_high=1 out_undef=0.5 t_rise={ctl_rst_rise} t_fall={ctl_rst_fall}",
             "",
             "* ------------------------------------------------ model for the front end",
             *plain,
             "",
             "* ------------------------------------------------ model with the bench-only load",
             "* While LOAD is high, a clock edge loads the hold counter "
             f"{load_value()}, as ctl_preload.vh does.",
             *loaded,
             ""]
    return "\n".join(lines), count, kinds


# ------------------------------------------------ command
def main(argv=None):
    parser = argparse.ArgumentParser(description="The controller's final netlist as XSPICE digital primitives")
    parser.add_argument("netlist", type=Path, help="write_verilog -include_pwr_gnd of the final database")
    parser.add_argument("out", type=Path, help="the include file to write")
    arguments = parser.parse_args(argv)
    try:
        module = read_verilog(arguments.netlist.read_text())
        text, count, kinds = write_model(module, KIT_LIBERTY.read_text(), read_directions(KIT_PINS.read_text()),
                                         EVENT_MODEL.read_text(), arguments.netlist)
    except (MeasurementError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(text)
    print(f"{arguments.out.name}: {count} primitives from {kinds} cell types")
    return 0


if __name__ == "__main__":
    sys.exit(main())
