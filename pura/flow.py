# ----------------------------------------------------------------------------
# flow.py  Slack, route violations and area of the controller's layout
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from .wrdata import MeasurementError

RUN = Path("build/ctl/results/sky130hd/pura_ctl/base")
LOGS = Path("build/ctl/logs/sky130hd/pura_ctl/base")
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/lib")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v28.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DERATE = 0.05
GATED_PINS = ("CLK", "AUTO")
GATE_CELL = re.compile(r"sky130_fd_sc_hd__(n?and2)_\d+$")

SCRIPT = """\
define_corners {corners}
{liberty}
read_db {run}/6_final.odb
read_sdc {run}/6_final.sdc
read_spef {run}/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early {early}
set_timing_derate -late {late}
set sta_recovery_removal_checks_enabled 1

foreach corner {{{corners}}} {{
    puts "== slack $corner max"
    report_checks -path_delay max -scenes $corner -format slack_only
    puts "== slack $corner min"
    report_checks -path_delay min -scenes $corner -format slack_only
}}

puts "== area"
report_design_area

set block [ord::get_db_block]
foreach pin {{{pins}}} {{
    set net [$block findNet $pin]
    foreach iterm [$net getITerms] {{
        set inst [$iterm getInst]
        set others {{}}
        foreach other [$inst getITerms] {{
            if {{[$other isInputSignal] && [$other getNet] ne "NULL" && [$other getNet] ne $net}} {{
                lappend others [[$other getNet] getName]
            }}
        }}
        puts "== load $pin [[$inst getMaster] getName] [join $others ,]"
    }}
}}

drt::check_drc -output_file {markers}
puts "== drc done"
"""


# ------------------------------------------------ reading
def slack_tables(text):
    """{(corner, 'max' or 'min'): worst slack in ns over the path groups}."""
    found = {}
    for corner, kind, body in re.findall(r"^== slack (\w+) (max|min)\n(.*?)(?=^== |\Z)", text, re.S | re.M):
        rows = re.findall(r"^(\w+)\s+(-?\d+\.\d+)\s*$", body, re.M)
        if not rows:
            raise MeasurementError(f"no slack table for {corner} {kind}")
        found[corner, kind] = min(float(value) for group, value in rows)
    return found


def cell_area(text):
    match = re.search(r"^== area\n.*?Design area ([\d.]+) um\^2", text, re.S | re.M)
    if not match:
        raise MeasurementError("no design area was reported")
    return float(match[1])


def ungated_pins(text, pins=GATED_PINS):
    """Pins that reach anything but one 2-input AND or NAND whose other input is EN."""
    loads = {pin: re.findall(rf"^== load {pin} (\S+) ?(\S*)$", text, re.M) for pin in pins}
    return [pin for pin, found in loads.items()
            if len(found) != 1 or not GATE_CELL.match(found[0][0]) or found[0][1] != "EN"]


def drc_violations(markers):
    """Markers in a check_drc report; an empty report is a clean route."""
    text = Path(markers).read_text()
    count = len(re.findall(r"(?m)^\s*violation type:", text))
    if text.strip() and not count:
        raise MeasurementError(f"{markers} holds text but no violation that could be read")
    return count


def flow_seconds(logs):
    """Elapsed time of every step of the run, from ORFS's step logs."""
    total = 0.0
    times = [re.search(r"Elapsed time: (?:(\d+):)?(\d+):([\d.]+)", path.read_text()) for path in sorted(Path(logs).glob("*.log"))]
    if not times or not all(times):
        raise MeasurementError(f"a step log in {logs} gives no elapsed time")
    for match in times:
        total += int(match[1] or 0) * 3600 + int(match[2]) * 60 + float(match[3])
    return total


def figures(text, markers, logs):
    slack = slack_tables(text)
    wanted = {(corner, kind) for corner in CORNERS for kind in ("max", "min")}
    if set(slack) != wanted:
        raise MeasurementError(f"slack tables for {sorted(slack)}, wanted {sorted(wanted)}")
    if "== drc done" not in text:
        raise MeasurementError("the route check did not finish")
    result = {f"setup_{corner}_ns": slack[corner, "max"] for corner in CORNERS}
    result |= {f"hold_{corner}_ns": slack[corner, "min"] for corner in CORNERS}
    result["setup_slack_ns"] = min(slack[corner, "max"] for corner in CORNERS)
    result["hold_slack_ns"] = min(slack[corner, "min"] for corner in CORNERS)
    result["drc_violations"] = drc_violations(markers)
    result["cell_area_um2"] = cell_area(text)
    result["ungated_pins"] = len(ungated_pins(text))
    result["flow_s"] = flow_seconds(logs)
    return result


# ------------------------------------------------ command
def measure(run=RUN, logs=LOGS):
    if not (run / "6_final.odb").is_file():
        raise MeasurementError(f"{run}/6_final.odb is missing: run make ctl")
    with tempfile.TemporaryDirectory() as folder:
        markers = Path(folder, "drc.rpt")
        script = SCRIPT.format(
            corners=" ".join(CORNERS),
            liberty="\n".join(f"read_liberty -corner {corner} {LIBERTY / name}" for corner, name in CORNERS.items()),
            run=run, early=1 - DERATE, late=1 + DERATE, pins=" ".join(GATED_PINS), markers=markers)
        Path(folder, "sta.tcl").write_text(script)
        done = subprocess.run(["openroad", "-no_init", "-exit", Path(folder, "sta.tcl")],
                              capture_output=True, text=True, timeout=600)
        if done.returncode:
            raise MeasurementError(f"openroad exited with {done.returncode}: {done.stderr.strip()[-300:]}")
        return figures(done.stdout, markers, logs)


def main():
    try:
        found = measure()
    except (MeasurementError, OSError, subprocess.SubprocessError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
