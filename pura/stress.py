# ----------------------------------------------------------------------------
# stress.py  Reference current with its drawn diffusion lengths
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .figures import figures_in
from .wrdata import IREF_DEAD_UA, MeasurementError, run_folder

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "pura_bias.gds"
SCHEMATIC = ROOT / "spice" / "pura_bias.spice"
CELL = "pura_bias"

DIFF = (65, 20)
POLY = (66, 20)
MATCH_NM = 1          # a recorded finger and its drawn gate agree to 1 nm
AGREE_PCT = 0.5       # schematic copy against the extraction, no stress in either
RUN_LIMIT = 600

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


@dataclass(frozen=True)
class Group:
    """Adjacent fingers of one device in one diffusion, in um, as BSIM4 reads them."""
    count: int
    sa: float
    sb: float
    sd: float


# ============================================================================
# Drawn geometry
# ============================================================================

def read_layout(path=GDS):
    """Gate boxes (poly over diff) and merged diffusion of the reference, in dbu."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing: draw it with layout/bias.py")
    layout = db.Layout()
    layout.read(str(path))
    if not layout.has_cell(CELL):
        raise MeasurementError(f"{path} holds no cell {CELL}")
    top = layout.cell(CELL)
    if layout.dbu != 0.001:
        raise MeasurementError(f"{path} has a database unit of {layout.dbu} um, not 0.001")
    diffusion = db.Region(top.begin_shapes_rec(layout.layer(*DIFF))).merged()
    poly = db.Region(top.begin_shapes_rec(layout.layer(*POLY)))
    gates = []
    for polygon in (poly & diffusion).merged().each():
        if not polygon.is_box():
            raise MeasurementError(f"{path}: a gate at {polygon.bbox()} is not a rectangle")
        gates.append(polygon.bbox())
    return gates, diffusion


def to_box(finger):
    x1, y1, x2, y2 = finger
    return db.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def same(a, b):
    return all(abs(p - q) <= MATCH_NM for p, q in zip((a.left, a.bottom, a.right, a.top),
                                                      (b.left, b.bottom, b.right, b.top)))


def channel_extent(gate, diffusion):
    """(horizontal, low, high): the channel's direction and the diffusion's span along it
    through the gate, in dbu."""
    for horizontal in (True, False):
        if horizontal:
            band = db.Box(-10**9, gate.bottom, 10**9, gate.top)
        else:
            band = db.Box(gate.left, -10**9, gate.right, 10**9)
        for piece in (diffusion & db.Region(band)).merged().each():
            span = piece.bbox()
            if not span.contains(gate.center()):
                continue
            low, high = (span.left, span.right) if horizontal else (span.bottom, span.top)
            gate_low, gate_high = (gate.left, gate.right) if horizontal else (gate.bottom, gate.top)
            if low < gate_low and high > gate_high:
                return horizontal, low, high
    raise MeasurementError(f"the gate at {gate} has no source and drain diffusion on either axis")


def assign(fingers, gates):
    """{device: [gate boxes]}: each recorded finger must be one drawn gate, and each drawn
    gate must belong to one device."""
    owner = {}
    found = {}
    for device, boxes in fingers.items():
        if not boxes:
            raise MeasurementError(f"{device} has no recorded finger")
        for finger in boxes:
            wanted = to_box(finger)
            matches = [gate for gate in gates if same(gate, wanted)]
            if len(matches) != 1:
                raise MeasurementError(f"{device}: no drawn gate at {finger} um")
            key = (matches[0].left, matches[0].bottom)
            if key in owner:
                raise MeasurementError(f"{device} and {owner[key]} claim the same gate at {finger} um")
            owner[key] = device
            found.setdefault(device, []).append(matches[0])
    loose = [gate for gate in gates if (gate.left, gate.bottom) not in owner]
    if loose:
        raise MeasurementError(f"{len(loose)} drawn gates belong to no device, the first at "
                               f"{loose[0].left / 1000:.3f}, {loose[0].bottom / 1000:.3f} um")
    return found


def diffusion_groups(fingers, gates, diffusion):
    """{device: [Group]}: each device's fingers split into runs of adjacent fingers in one
    diffusion with equal spacing, each with sa, sb and sd in um."""
    found = assign(fingers, gates)
    lines = {}
    for device, boxes in found.items():
        for gate in boxes:
            horizontal, low, high = channel_extent(gate, diffusion)
            across = (gate.bottom, gate.top) if horizontal else (gate.left, gate.right)
            along = (gate.left, gate.right) if horizontal else (gate.bottom, gate.top)
            lines.setdefault((horizontal, low, high, across), []).append((along, device))

    groups = {}
    for (_, low, high, _), line in lines.items():
        line.sort()
        runs = []
        for along, device in line:
            last = runs[-1] if runs else None
            if last and last["device"] == device and (len(last["along"]) < 2 or
                                                        along[0] - last["along"][-1][1] ==
                                                        last["along"][1][0] - last["along"][0][1]):
                last["along"].append(along)
            else:
                runs.append({"device": device, "along": [along]})
        for run in runs:
            along = run["along"]
            spacing = along[1][0] - along[0][1] if len(along) > 1 else 0
            groups.setdefault(run["device"], []).append(
                Group(len(along), (along[0][0] - low) / 1000, (high - along[-1][1]) / 1000, spacing / 1000))
    return groups


# ============================================================================
# Schematic copy
# ============================================================================

INSTANCE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S*fet\S*)\s+([^$]*?)\s*(\$.*)?$")
SCALED = ("ad", "as", "pd", "ps")


def parameters(text, device):
    values = {}
    for item in text.split():
        if "=" not in item:
            raise MeasurementError(f"{device}: cannot read {item!r}")
        key, value = item.split("=", 1)
        try:
            values[key] = float(value)
        except ValueError:
            raise MeasurementError(f"{device}: {key} = {value!r} is not a number") from None
    for key in ("w", "l", "nf", *SCALED):
        if key not in values:
            raise MeasurementError(f"{device} has no {key}")
    return values


def number(value):
    return f"{value:.6g}"


def stressed_copy(text, groups, name, stress=True):
    """The schematic text as subcircuit NAME, each MOS split into its diffusion groups, with
    sa, sb and sd on each when stress is set. A MOS with no drawn group fails."""
    lines = []
    devices = set()
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.lower().startswith(".subckt pura_bias"):
            line = re.sub(r"(?i)^\.subckt\s+pura_bias", f".subckt {name}", stripped)
        elif stripped.lower().startswith(".ends"):
            line = f".ends {name}"
        match = INSTANCE.match(stripped)
        if not match:
            if stripped.startswith("X") and "fet" in stripped:
                raise MeasurementError(f"cannot read the MOS line {stripped!r}")
            lines.append(line)
            continue
        device, drain, gate, source, body, model, text_parameters, _ = match.groups()
        devices.add(device)
        values = parameters(text_parameters, device)
        if device not in groups:
            raise MeasurementError(f"{device} is in the schematic but was not found in the layout")
        drawn = sum(group.count for group in groups[device])
        if drawn != round(values["nf"]):
            raise MeasurementError(f"{device} has nf={values['nf']:g} but {drawn} drawn fingers")
        for index, group in enumerate(groups[device]):
            share = group.count / values["nf"]
            fields = {"w": values["w"] * share, "l": values["l"], "nf": group.count}
            fields |= {key: values[key] * share for key in SCALED}
            if stress:
                fields |= {"sa": group.sa, "sb": group.sb, "sd": group.sd}
            text_fields = " ".join(f"{key}={number(value)}" for key, value in fields.items())
            lines.append(f"{device}_{index} {drain} {gate} {source} {body} {model} {text_fields}")
    extra = set(groups) - devices
    if extra:
        raise MeasurementError(f"drawn devices missing from the schematic: {', '.join(sorted(extra))}")
    return "\n".join(lines) + "\n"


# ============================================================================
# Bench
# ============================================================================

DECK = """PURA stress: the reference with and without its drawn diffusion lengths
.include {header}
.include {netlist}
.include plain.spice
.include stressed.spice

* ------------------------------------------------ one cell, reference and loads a copy
Vcell_drawn   cell_drawn   0            pwl(0 0 5u 0 6u {{vdd}})
Rcell_drawn   cell_drawn   vdd_drawn    10
Ren_drawn     vdd_drawn    en_drawn     1k
Xdrawn        vdd_drawn    0            iref_drawn  idet_drawn  en_drawn  pura_bias
Viref_drawn   iref_drawn   diode_drawn  0
Xdiode_drawn  diode_drawn  diode_drawn  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xdet_drawn    idet_drawn   idet_drawn   0  0  sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

Vcell_plain   cell_plain   0            pwl(0 0 5u 0 6u {{vdd}})
Rcell_plain   cell_plain   vdd_plain    10
Ren_plain     vdd_plain    en_plain     1k
Xplain        vdd_plain    0            iref_plain  idet_plain  en_plain  pura_bias_plain
Viref_plain   iref_plain   diode_plain  0
Xdiode_plain  diode_plain  diode_plain  0  0  sky130_fd_pr__nfet_01v8_lvt  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xdet_plain    idet_plain   idet_plain   0  0  sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

Vcell_stress  cell_stress  0            pwl(0 0 5u 0 6u {{vdd}})
Rcell_stress  cell_stress  vdd_stress   10
Ren_stress    vdd_stress   en_stress    1k
Xstress       vdd_stress   0            iref_stress  idet_stress  en_stress  pura_bias_stressed
Viref_stress  iref_stress  diode_stress 0
Xdiode_stress diode_stress diode_stress 0  0  sky130_fd_pr__nfet_01v8_lvt  w=4  l=4  nf=1  ad=1.16  as=1.16  pd=8.58  ps=8.58
Xdet_stress   idet_stress  idet_stress  0  0  sky130_fd_pr__nfet_01v8_lvt  w=2  l=4  nf=1  ad=0.58  as=0.58  pd=4.58  ps=4.58

* A transient from the supply ramp, because an operating point can settle
* in the reference's zero-current state.
.options method=gear
.tran 50n 300u 0 1u
.save i(viref_drawn) i(viref_plain) i(viref_stress)

.control
run
let n = length(time)
let iref_drawn_ua = i(viref_drawn)[n-1]*1e6
echo "iref_drawn_ua = $&iref_drawn_ua"
let iref_plain_ua = i(viref_plain)[n-1]*1e6
let iref_stress_ua = i(viref_stress)[n-1]*1e6
echo "iref_plain_ua = $&iref_plain_ua"
echo "iref_stress_ua = $&iref_stress_ua"
.endc
.end
"""


def simulate(folder, header, netlist, plain, stressed):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "plain.spice").write_text(plain)
    (folder / "stressed.spice").write_text(stressed)
    deck = folder / "stress.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist))
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck} ran past {RUN_LIMIT} s") from None
    (folder / "stress.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {result.returncode})")
    return figures_in(result.stdout)


def shift(figures):
    """(plain, stressed, shift in %) of IREF; a missing or dead figure fails, and
    so does a copy whose IREF is not the drawn reference's."""
    values = []
    for name in ("iref_drawn_ua", "iref_plain_ua", "iref_stress_ua"):
        if name not in figures:
            raise MeasurementError(f"the stress bench printed no {name}")
        value = figures[name]
        if not value >= IREF_DEAD_UA:
            raise MeasurementError(f"{name} = {value:.4g} uA: the reference did not start")
        values.append(value)
    drawn, plain, stressed = values
    if abs(plain - drawn) > AGREE_PCT / 100.0 * drawn:
        raise MeasurementError(f"the schematic copy gives {plain:.4f} uA against {drawn:.4f} uA for the "
                               f"drawn reference: the schematic is not the drawn circuit")
    return plain, stressed, 100.0 * (stressed - plain) / plain


def drawn_fingers():
    """The finger boxes that layout/bias.py records for each device, in um."""
    sys.path.insert(0, str(ROOT / "layout"))
    try:
        import bias
        import kit
    finally:
        sys.path.pop(0)
    _, groups = bias.draw_bias(kit.new_layout())
    return groups["fingers"]


def run(folder, header, netlist, gds=GDS, schematic=SCHEMATIC):
    gates, diffusion = read_layout(gds)
    groups = diffusion_groups(drawn_fingers(), gates, diffusion)
    text = Path(schematic).read_text()
    plain = stressed_copy(text, groups, "pura_bias_plain", stress=False)
    stressed = stressed_copy(text, groups, "pura_bias_stressed", stress=True)
    with open(folder / "groups.txt", "w") as table:
        for device in sorted(groups):
            for group in groups[device]:
                table.write(f"{device:<8}{group.count:>4}{group.sa:>10.3f}{group.sb:>10.3f}{group.sd:>8.3f}\n")
    figures = simulate(folder, header, netlist, plain, stressed)
    plain_ua, stressed_ua, shift_pct = shift(figures)
    print(f"iref_drawn_ua = {figures['iref_drawn_ua']:.5f}")
    print(f"iref_plain_ua = {plain_ua:.5f}")
    print(f"iref_stress_ua = {stressed_ua:.5f}")
    print(f"iref_shift_pct = {shift_pct:.4f}")


def main():
    try:
        names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST")
        missing = [name for name in names if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"{' and '.join(missing)} not set: run this as the stress bench of signoff")
        run(run_folder(), *(os.environ[name] for name in names))
    except (MeasurementError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
