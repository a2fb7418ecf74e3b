# ----------------------------------------------------------------------------
# datasheet.py  Datasheet of the front end and its plots
# ----------------------------------------------------------------------------

import csv
import dataclasses
import hashlib
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import NullFormatter, ScalarFormatter

from . import model
from .figures import commit, read_run, run_conditions
from .figures import simulate as simulate_bench
from .noise import spectrum
from .wrdata import IREF_DEAD_UA, SUPPLY_DEAD_UA, MeasurementError, column, read

ROOT = Path(__file__).resolve().parent.parent

CONFIG     = "signoff/pura.toml"
CONFIGS    = {"pura": "signoff/pura.toml", "pura_core": "signoff/pura_core.toml",
              "pura_bias": "signoff/pura_bias.toml", "pura_rout": "signoff/pura_rout.toml",
              "pura_top": "signoff/pura_top.toml"}
DRAWN      = {"pura_core": "the core, pura_ota with pura_range, drawn by layout/core.py",
              "pura_bias": "the current reference, drawn by layout/bias.py",
              "pura_rout": "the output resistor, drawn by layout/rout.py",
              "pura_top":  "the hard block pura, drawn whole by layout/pura.py from the three leaves"}
SIGNOFF    = Path("build/signoff")
OUT        = Path("build/datasheet")
DOC        = Path("doc/datasheet.md")
IMAGES     = Path("doc/img")
GDS        = Path("build/gds/pura_core.gds")
PICTURE    = Path("doc/img/pura_core.png")
TOP_GDS    = Path("build/gds/pura.gds")
TOP_PICTURE = Path("doc/img/pura.png")
RUN_COMMIT = Path("build/signoff/pura/commit")
PARAMETERS = Path("build/signoff/pura/spec/model/tt/parameters.txt")
CROSSINGS  = Path("doc/crossings.rst")
NOTES      = Path("doc/design_notes.rst")

COMMAND = "python3 -m pura.datasheet"
TIMEOUT = 1800
JOBS    = "2"


class DatasheetError(MeasurementError):
    """An input of the datasheet is missing, garbled or stale."""


# ------------------------------------------------ own runs at tt
CURVE_COIL = 0.5
BENCH_COIL = 0.9
TYPICAL_C  = 27

# bench: the sweep of each parameter. The noise rows sweep temperature, so
# the noise bench is held at the typical temperature here.
RUNS = {
    "ac":       {"range_hi": (0, 1), "lcoil": (CURVE_COIL, BENCH_COIL)},
    "noise":    {"range_hi": (0, 1), "lcoil": (CURVE_COIL,), "temp": (TYPICAL_C,)},
    "stab":     {"range_hi": (0, 1), "lcoil": (CURVE_COIL,)},
    "tia":      {"range_hi": (0,), "lcoil": (CURVE_COIL,), "level": (0.25, 0.5, 1, 2, 3, 4)},
    "startup":  {"ramp_us": (1,)},
    "outz":     {"range_hi": (0, 1), "lcoil": (BENCH_COIL,)},
    "psrr":     {"range_hi": (0, 1), "lcoil": (BENCH_COIL,)},
    "overload": {"range_hi": (0, 1), "lcoil": (BENCH_COIL,)},
}

# bench: (figures, data files) that every run must leave
NEEDED = {
    "ac":       (("zt_kohm", "flat_db"),                           ("ac.dat",)),
    "noise":    (("vn_uv",),                                       ("noise.dat",)),
    "stab":     (("pm_deg", "t1k_db"),                             ("loop_rest.dat",)),
    "tia":      (("vout_mvrms", "thd_pct"),                        ()),
    "startup":  (("t_on_us", "vdd95_us"),                          ("startup.dat",)),
    "outz":     (("zout_kohm", "zout_deg"),                        ()),
    "psrr":     (("psrr_100_db", "psrr_1k_db", "psrr_10k_db"),     ()),
    "overload": (("t_recover_us", "v_peak_mv"),                    ()),
}

# bench: (figure, least live value in uA) that shows the reference alive
ALIVE = {"stab": ("icell_rest_ua", SUPPLY_DEAD_UA), "startup": ("iref_ua", IREF_DEAD_UA)}
CELL_ALIVE = ("icell_ua", SUPPLY_DEAD_UA)

# ------------------------------------------------ model and post-step code
# signoff records spice/, the decks, the GDS and the patches, not these
MODEL_CODE = ("pura", "benches/model")

# ------------------------------------------------ views of the hard block
# view: path or glob, from the project's root
VIEWS = (
    ("SPICE",             "spice/*.spice"),
    ("GDS",               "build/gds/pura.gds"),
    ("LEF",               "build/lef/pura.lef"),
    ("Verilog",           "verilog/pura.v"),
    ("Extracted netlist", "build/signoff/pura_top/netlists/pura.spice"),
    ("Model",             "pura/model.py"),
)
# metal: (label layer, pin layer)
PIN_LAYERS = {"met3": ((70, 5), (70, 16)), "met4": ((71, 5), (71, 16))}

# ------------------------------------------------ electrical characteristics
# label, row, selected conditions, condition text
LINES = (
    ("Transimpedance, 6 kOhm range",        "zt_lo",                {},                "1 kHz, into the load"),
    ("Transimpedance, 60 kOhm range",       "zt_hi",                {},                "1 kHz, into the load"),
    ("Transimpedance error, 6 kOhm range",  "function",             {"range_hi": 0},   "transient, 24 mVrms at 1 kHz"),
    ("Transimpedance error, 60 kOhm range", "function",             {"range_hi": 1},   "transient, 24 mVrms at 1 kHz"),
    ("Flatness",                            "flatness",             {},                "100 Hz to 10 kHz, against 1 kHz"),
    ("Range ratio",                         "range_ratio",          {},                "1 kHz"),
    ("Range ratio under mismatch",          "range_ratio_mismatch", {},                "30 samples, mean +/- 3 sigma"),
    ("Phase margin",                        "phase_margin",         {},                "both signal peaks and rest"),
    ("Output noise, 6 kOhm range",          "noise_lo",             {},                "100 Hz to 10 kHz, 0 and 70 C"),
    ("Output noise, 60 kOhm range",         "noise_hi",             {},                "100 Hz to 10 kHz, 0 and 70 C"),
    ("THD",                                 "thd",                  {},                "24 mVrms at 1 kHz"),
    ("Supply current",                      "idd",                  {},                "1.3 V, 24 mVrms at 1 kHz"),
    ("Start-up time",                       "startup",              {"ramp_us": 1},    "1 us supply ramp"),
    ("Start-up time",                       "startup",              {"ramp_us": 1000}, "1 ms supply ramp"),
    ("Range-toggle settling",               "toggle_settle",        {},                "to 1%, tone on"),
    ("Model noise agreement",               "model_noise",          {},                "model against .noise"),
    ("Range-ratio error budget",            "ratio_budget",         {},                "model, 0.5 to 0.9 H"),
)
STRETCH = {"noise_hi": "noise_hi_stretch"}

# ------------------------------------------------ datasheet bench figures
# label, bench, figure, unit
BENCH_LINES = (
    ("Output impedance at 1 kHz, magnitude", "outz",     "zout_kohm",    "kOhm"),
    ("Output impedance at 1 kHz, phase",     "outz",     "zout_deg",     "deg"),
    ("Supply rejection at 100 Hz",           "psrr",     "psrr_100_db",  "dB"),
    ("Supply rejection at 1 kHz",            "psrr",     "psrr_1k_db",   "dB"),
    ("Supply rejection at 10 kHz",           "psrr",     "psrr_10k_db",  "dB"),
    ("Recovery after 20 times full scale",   "overload", "t_recover_us", "us"),
    ("Output peak during the overload",      "overload", "v_peak_mv",    "mV"),
)

# ------------------------------------------------ model parameters
# name: (meaning, unit, scale)
PARAMETER_TEXT = {
    "temp_c":                ("Temperature",                                "C",       1),
    "ota_a0_lo":             ("OTA low-frequency gain, 6 kOhm range load",  "V/V",     1),
    "ota_a0_hi":             ("OTA low-frequency gain, 60 kOhm range load", "V/V",     1),
    "ota_gbw_lo_hz":         ("OTA gain-bandwidth, 6 kOhm range load",      "MHz",     1e-6),
    "ota_gbw_hi_hz":         ("OTA gain-bandwidth, 60 kOhm range load",     "MHz",     1e-6),
    "ota_en_white":          ("OTA input noise, white part",                "nV/rtHz", 1e9),
    "ota_flicker_corner_hz": ("OTA flicker corner",                         "Hz",      1),
    "ota_flicker_slope":     ("OTA flicker slope",                          "",        1),
    "r_unit":                ("String unit",                                "Ohm",     1),
    "unit_sigma":            ("String unit mismatch, 1 sigma",              "%",       100),
    "r_force_lo":            ("Force gate, 6 kOhm range",                   "Ohm",     1),
    "r_force_hi":            ("Force gate, 60 kOhm range",                  "Ohm",     1),
    "r_sense_lo":            ("Sense gate, 6 kOhm range",                   "Ohm",     1),
    "r_sense_hi":            ("Sense gate, 60 kOhm range",                  "Ohm",     1),
    "r_out":                 ("Output resistor",                            "Ohm",     1),
    "c_lo":                  ("Shunt capacitor C_LO",                       "pF",      1e12),
    "c_hi":                  ("Shunt capacitor C_HI",                       "pF",      1e12),
}
BUDGET_TERMS = ("loop gain", "switches", "systematic", "spread", "budget")
SIGNED       = ("loop gain", "switches", "systematic")
BUDGET_COILS = (0.5, 0.9)

# ------------------------------------------------ crossings columns
# column: pick of the worst (value, condition) pair
def largest_magnitude(pairs):
    return max(pairs, key=lambda pair: abs(pair[0]))


CROSSING_WORST = {
    "t_on, 1 us ramp (us)":  max,
    "t_on, 1 ms ramp (us)":  max,
    "IREF (uA)":             min,
    "Force gate (Ohm)":      max,
    "Sense gate (Ohm)":      max,
    "A at 1 kHz (dB)":       min,
    "GBW (MHz)":             min,
    "en at 1 kHz (nV/rtHz)": max,
    "PM 6k (deg)":           min,
    "PM 60k (deg)":          min,
    "Zt error (%)":          largest_magnitude,
    "THD (%)":               max,
    "IDD (uA)":              max,
    "Output DC (mV)":        largest_magnitude,
}

# ------------------------------------------------ pins of the top level
PINS = {
    "VDD":   ("supply", "Positive supply from the zinc-air cell"),
    "VSS":   ("supply", "Ground"),
    "VREF":  ("input",  "Common-mode reference from the host, and the coil's return"),
    "TIN":   ("input",  "Coil input, held at VREF by the loop"),
    "OUT":   ("output", "Output to the preamplifier, referred to VREF"),
    "RANGE": ("input",  "Manual range select, low for 6 kOhm and high for 60 kOhm"),
    "AUTO":  ("input",  "Low: RANGE selects the range. High: the detector and controller select it"),
    "EN":    ("input",  "High: the front end runs. Low: power-down (weak pull-down). OUT is released while it "
                        "stays near VREF (the released rows hold it at VREF's level); near either rail, "
                        "junctions in the sense path conduct and OUT is not released"),
    "CLK":   ("input",  "Controller clock from the host, 32.768 kHz"),
    "RANGE_ACT": ("output", "Range in use, high for 60 kOhm"),
}

# ------------------------------------------------ the block of the run
# The committed datasheet comes from the sign-off run of commit a0cbce5, the
# block before power-down and automatic ranging, and its head says so. This
# builder now refuses that run (its circuit files and pins are not the
# tree's), so the note is kept here only so that the committed file and its
# builder agree; a datasheet built from a run of the current block gets none.
OLD_BLOCK = (
    "a0cbce5",
    "This datasheet describes the six-pin block of commit a0cbce5, which had no EN, AUTO, CLK or RANGE_ACT pin, "
    "and gives that block's figures; the README's pin table (section 1) gives the pins of the current block, whose "
    "EN must be driven high for it to run.",
)

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


# ------------------------------------------------ reading

def require(path, what):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} is missing: {what}")
    return path


def to_float(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return value


def spice_number(text, where):
    match = re.fullmatch(r"(-?[\d.]+(?:e-?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise DatasheetError(f"{where}: {text!r} is not a SPICE value")
    return to_float(match.group(1), where) * SUFFIX.get(match.group(2), 1.0)


def read_report(folder, config):
    path = require(Path(folder) / "report.json", f"run signoff run {config} first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path} is not valid JSON ({error})") from None
    for key in ("version", "verdict", "checks", "inputs"):
        if key not in report:
            raise DatasheetError(f"{path} has no {key!r}")
    return report


def parse_where(text, where="values.csv"):
    """(corner, {parameter: value}) of a values.csv condition such as 'tt lcoil=0.5 range_hi=0'."""
    words = text.replace(",", " ").split()
    if not words or "=" in words[0]:
        raise DatasheetError(f"{where}: the condition {text!r} names no corner")
    parameters = {}
    for word in words[1:]:
        if "=" in word:
            name, value = word.split("=", 1)
            parameters[name] = to_float(value, where)
    return words[0], parameters


def read_values(path):
    """Every line of a sign-off run's values.csv as a dict, the value a float."""
    path = require(path, "the sign-off run left no values.csv")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{path} does not start with the header row,where,value,unit,netlist")
    values = []
    for index, line in enumerate(lines[1:], start=2):
        where = f"{path}, line {index}"
        if len(line) != 5:
            raise DatasheetError(f"{where}: {len(line)} fields, not 5")
        row, condition, value, unit, netlist = line
        corner, parameters = parse_where(condition, where)
        values.append({"row": row, "corner": corner, "parameters": parameters,
                       "value": to_float(value, where), "unit": unit, "netlist": netlist})
    return values


def read_config(path):
    """The sign-off configuration with its included files merged, as a dict of lists."""
    path = require(ROOT / path, "the sign-off configuration is missing")
    merged = {"spec": [], "bench": [], "fault": [], "corner": []}
    top = tomllib.loads(path.read_text())
    includes = top.get("include", [])
    for part in [top] + [tomllib.loads(require(ROOT / name, "an included file is missing").read_text())
                         for name in ([includes] if isinstance(includes, str) else includes)]:
        for key in merged:
            merged[key] += part.get(key, [])
    return merged


def read_model_parameters(path):
    require(path, "the model bench of the sign-off run wrote no parameters at tt")
    try:
        return model.read_parameters(path)
    except ValueError as error:
        raise DatasheetError(f"{path}: {error}") from None


# ------------------------------------------------ sign-off figures

def selected(values, row, conditions):
    found = [value for value in values if value["row"] == row
             and all(value["parameters"].get(name) == level for name, level in conditions.items())]
    if not found:
        extra = f" at {conditions}" if conditions else ""
        raise DatasheetError(f"the sign-off run has no value of row {row}{extra}")
    return found


def characteristic(values, row, conditions=None):
    """(least, typical values at tt, greatest, unit) of one row over its corners and conditions."""
    found = selected(values, row, conditions or {})
    units = {value["unit"] for value in found}
    if len(units) != 1:
        raise DatasheetError(f"row {row} has values in more than one unit: {', '.join(sorted(units))}")
    typical = [value["value"] for value in found if value["corner"] == "tt"]
    if not typical:
        raise DatasheetError(f"the sign-off run has no tt value of row {row}")
    numbers = [value["value"] for value in found]
    return min(numbers), typical, max(numbers), units.pop()


def show(value, digits=4):
    """A value to digits significant figures, never in exponent form; whole numbers stay whole."""
    if value == round(value):
        return f"{value:.0f}"
    decimals = max(digits - 1 - int(np.floor(np.log10(abs(value)))), 0)
    text = f"{value:.{decimals}f}"
    return text[1:] if text.startswith("-") and float(text) == 0 else text


def span(values, digits=4):
    """One value, or the least and greatest where they differ by more than 0.1%."""
    low, high = min(values), max(values)
    if high - low <= 1e-3 * max(abs(low), abs(high)):
        return show((low + high) / 2, digits)
    return f"{show(low, digits)} to {show(high, digits)}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise DatasheetError(f"row {spec['name']} has no limit")


def characteristics_table(values, specs, labels):
    """Rows of the electrical characteristics table from the sign-off values, the rows' limits
    and the netlist label of each bench ({bench: label})."""
    rows = []
    for label, row, conditions, condition in LINES:
        if row not in specs:
            raise DatasheetError(f"the configuration has no row {row}")
        spec = specs[row]
        bench = spec["figure"].split(".")[0]
        if bench not in labels:
            raise DatasheetError(f"row {row}: the sign-off run left no netlist of bench {bench}")
        least, typical, greatest, unit = characteristic(values, row, conditions)
        limit = limit_text(spec) + (" (stretch)" if spec.get("stretch") else "")
        if row in STRETCH:
            limit += f", stretch {limit_text(specs[STRETCH[row]])}"
        shown_typical = "" if spec.get("statistic") else span(typical)
        rows.append([label, condition, show(least), shown_typical, show(greatest), unit, limit,
                     labels[bench], f"`{row}`"])
    return rows


def open_items(report):
    """(row, reason) of every spec item of a report that is not met."""
    items = report["checks"].get("spec", {}).get("items", [])
    return [(item["name"], item.get("pending", item.get("text", ""))) for item in items
            if item.get("status") != "pass"]


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def changed_inputs(report, root):
    """Inputs of a sign-off run whose files differ from the working tree."""
    changed = set()
    for name, recorded in report["inputs"].items():
        path = os.path.normpath(name)
        # make gds redraws the GDS with a new time stamp, so its digest never
        # matches; the extracted netlists are compared instead (same_extraction).
        if Path(path) == GDS:
            continue
        if not (root / path).is_file() or digest(root / path) != recorded:
            changed.add(path)
    return sorted(changed)


def check_inputs(reports, root):
    """Changed inputs of the sign-off runs; a changed circuit file is an error."""
    changed = sorted(set(itertools.chain.from_iterable(changed_inputs(report, root) for report in reports)))
    circuit = [name for name in changed if name.startswith("spice/")]
    if circuit:
        raise DatasheetError(f"the sign-off run simulated other circuit files than the tree holds "
                             f"({', '.join(circuit)}): run signoff run again")
    return changed


def same_extraction(own_folder, signoff_folder):
    """Raise unless every netlist of an own run equals the sign-off run's netlist of that name."""
    netlists = sorted((Path(own_folder) / "netlists").glob("*.spice"))
    if not netlists:
        raise DatasheetError(f"{own_folder}/netlists holds no netlist")
    for netlist in netlists:
        other = Path(signoff_folder) / "netlists" / netlist.name
        if not other.is_file():
            raise DatasheetError(f"the sign-off run has no netlist {netlist.name}")
        if netlist.read_bytes() != other.read_bytes():
            raise DatasheetError(f"{netlist} differs from the sign-off run's {other}: "
                                 f"the core or a block changed since that run")


# ------------------------------------------------ netlists of a run

CELL_HEADER = re.compile(r"^\*\s+(\w+)(?:,\s+extracted by\s+(\S.*?))?\s*$")


def bench_cells(path):
    """{cell: "extracted" or "schematic"} of one run's cells.spice, from the header that
    signoff writes above each cell."""
    path = require(path, "the run left no cells.spice")
    lines = path.read_text().splitlines()
    if not lines or not re.match(r"^\*\s+The cells of bench \S+", lines[0]):
        raise DatasheetError(f"{path} does not start with the line '* The cells of bench ...'")
    defined = {line.split()[1].lower() for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1}
    cells = {}
    for line in lines[1:]:
        match = CELL_HEADER.match(line)
        if match and match.group(1).lower() in defined:
            cells[match.group(1)] = "extracted" if match.group(2) else "schematic"
    if not cells:
        raise DatasheetError(f"{path} names no cell")
    return cells


def cells_text(cells):
    """'pura_core extracted, pura_bias and pura_rout schematic' from {cell: kind}."""
    parts = []
    for kind in ("extracted", "schematic"):
        names = sorted(name for name, found in cells.items() if found == kind)
        if names:
            joined = names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]
            parts.append(f"{joined} {kind}")
    return ", ".join(parts)


def run_cells(folder, bench):
    """{cell: kind} common to every run of one bench under a run's spec folder."""
    found = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not found:
        raise DatasheetError(f"{folder}/spec/{bench} holds no run with a cells.spice")
    cells = bench_cells(found[0])
    for other in found[1:]:
        if bench_cells(other) != cells:
            raise DatasheetError(f"the runs of bench {bench} in {folder} simulated different netlists "
                                 f"({found[0].parent.name} and {other.parent.name})")
    return cells


def netlist_labels(folder, values, specs):
    """{bench: label} of every bench that a row of the run uses, checked against the netlist
    column of its values.csv."""
    labels = {}
    for spec in specs.values():
        bench = spec["figure"].split(".")[0]
        words = {value["netlist"] for value in values if value["row"] == spec["name"]}
        if not words:
            continue
        cells = run_cells(folder, bench)
        schematic = [name for name, kind in cells.items() if kind == "schematic"]
        if ("schematic" in words) != bool(schematic):
            raise DatasheetError(f"row {spec['name']}: values.csv says {', '.join(sorted(words))}, but bench {bench} "
                                 f"simulated {cells_text(cells)}")
        text = cells_text(cells)
        labels[bench] = f"model, blocks {text}" if bench == "model" else text
    return labels


# ------------------------------------------------ the run's commit and the model's code

def run_commit(path):
    """(commit, paths uncommitted at the run) that make signoff recorded beside a run."""
    path = require(path, "the sign-off run names no commit: run it through make signoff")
    commit, uncommitted = None, []
    for index, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split(maxsplit=1)
        if len(words) == 2 and words[0] == "commit" and re.fullmatch(r"[0-9a-f]{7,40}", words[1]) and commit is None:
            commit = words[1]
        elif len(words) == 2 and words[0] == "uncommitted":
            uncommitted.append(words[1])
        elif line.strip():
            raise DatasheetError(f"{path}, line {index}: {line!r} is neither a commit nor an uncommitted path")
    if commit is None:
        raise DatasheetError(f"{path} names no commit")
    return commit, sorted(uncommitted)


def git_lines(root, *arguments):
    try:
        result = subprocess.run(["git", "-C", str(root), *arguments], capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        detail = getattr(error, "stderr", "") or error
        raise DatasheetError(f"git {' '.join(arguments)} failed in {root} ({str(detail).strip()})") from None
    return [line for line in result.stdout.splitlines() if line.strip()]


def model_code_changes(root, commit, uncommitted=()):
    """{path: how} of the files under MODEL_CODE that differ from the run's commit: changed
    since that commit, or uncommitted when the run was made."""
    changes = {path: "changed since the run" for path in git_lines(root, "diff", "--name-only", commit, "--", *MODEL_CODE)}
    for path in git_lines(root, "ls-files", "--others", "--exclude-standard", "--", *MODEL_CODE):
        changes[path] = "added since the run"
    for path in uncommitted:
        if path.startswith(tuple(f"{folder}/" for folder in MODEL_CODE)):
            changes[path] = "uncommitted when the run was made"
    return dict(sorted(changes.items()))


# ------------------------------------------------ the hard block's views

def hard_block(path, cell_name="pura"):
    """(width, height, pins, child cells) of the top cell; pins is [(name, metal, box, edge)] in um."""
    path = require(path, "draw the hard block first")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    if cell is None:
        raise DatasheetError(f"{path} holds no cell {cell_name}")
    box = cell.dbbox()
    if box.empty():
        raise DatasheetError(f"{path}: cell {cell_name} is empty")

    pins = []
    for metal, (label_layer, pin_layer) in PIN_LAYERS.items():
        labels = layout.find_layer(*label_layer)
        shapes = layout.find_layer(*pin_layer)
        if labels is None:
            continue
        boxes = [shape.dbbox() for shape in cell.shapes(shapes).each()] if shapes is not None else []
        for shape in cell.shapes(labels).each():
            if not shape.is_text():
                continue
            where = shape.dtext.trans.disp
            inside = [pin for pin in boxes if pin.contains(db.DPoint(where.x, where.y))]
            if not inside:
                raise DatasheetError(f"{path}: label {shape.dtext.string} on {metal} lies on no pin shape "
                                     f"({pin_layer[0]}/{pin_layer[1]})")
            pins.append((shape.dtext.string, metal, inside[0], pin_edge(inside[0], box)))
    children = sorted(layout.cell(index).name for index in cell.each_child_cell())
    return box.width(), box.height(), pins, children


def pin_edge(pin, box, tolerance=1e-3):
    """The side of the cell's box that a pin touches, or 'inside'."""
    sides = [("left", pin.left - box.left), ("right", box.right - pin.right),
             ("bottom", pin.bottom - box.bottom), ("top", box.top - pin.top)]
    touching = [side for side, gap in sides if abs(gap) <= tolerance]
    return " and ".join(touching) if touching else "inside"


def check_pins(pins, expected, where):
    names = [name for name, *_ in pins]
    missing = [name for name in expected if name not in names]
    doubled = sorted({name for name in names if names.count(name) > 1})
    extra = sorted({name for name in names if name not in expected})
    if missing or doubled or extra:
        problems = [f"{words} {', '.join(found)}" for words, found in
                    (("no pin for", missing), ("more than one pin for", doubled), ("pins not of the top level:", extra)) if found]
        raise DatasheetError(f"{where}: {'; '.join(problems)}")
    return sorted(pins, key=lambda pin: list(expected).index(pin[0]))


def view_files(root):
    """[(view, files)] of the hard block; a missing view is an error."""
    found = []
    for view, pattern in VIEWS:
        files = sorted(path.relative_to(root).as_posix() for path in root.glob(pattern) if path.is_file())
        if not files:
            raise DatasheetError(f"the {view} view ({pattern}) is missing")
        found.append((view, files))
    return found


# ------------------------------------------------ faults, crossings, notes

def fault_rows(reports, configs):
    """[fault, configuration, row it must fail, status, result] of every planted fault."""
    rows = []
    for name, report in reports.items():
        items = {item["name"]: item for item in report["checks"].get("faults", {}).get("items", [])}
        for fault in configs[name]["fault"]:
            if fault["name"] not in items:
                raise DatasheetError(f"the sign-off run of {name} has no result for fault {fault['name']}")
            item = items[fault["name"]]
            text = re.sub(r"^caught by [\w:]+: ", "", item.get("text", ""))
            text = re.sub(r"; see /\S+$", "", text)
            rows.append([f"`{fault['name']}`", name, fault["fails"].replace("spec:", ""), item["status"], text])
    if not rows:
        raise DatasheetError("the sign-off runs hold no planted fault")
    return rows


def list_tables(text, where):
    """[(header, rows)] of every list-table in reStructuredText."""
    tables, current, cells = [], None, None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            current = []
            tables.append(current)
            continue
        if current is None:
            continue
        if line.startswith("   * - "):
            cells = [line[7:].strip()]
            current.append(cells)
        elif line.startswith("     - "):
            if cells is None:
                raise DatasheetError(f"{where}: a cell outside a table row")
            cells.append(line[7:].strip())
        elif line.startswith("       ") and cells:
            cells[-1] += " " + line.strip()
        elif line.strip() and not line.startswith("   :"):
            current, cells = None, None
    found = []
    for table in tables:
        if len(table) < 2 or any(len(row) != len(table[0]) for row in table):
            raise DatasheetError(f"{where}: a list-table whose rows differ in length")
        found.append((table[0], table[1:]))
    return found


def named_commit(text, where):
    match = re.search(r"on commit (\w+)", text)
    if not match:
        raise DatasheetError(f"{where} names no commit")
    return match.group(1)


def crossing_worst(tables, where):
    """[(column, worst, condition)] over every column of the crossings tables."""
    worst = []
    for header, rows in tables:
        for index, name in enumerate(header[1:], start=1):
            if name not in CROSSING_WORST:
                raise DatasheetError(f"{where}: unknown column {name!r}")
            missing = [row[0] for row in rows if row[index] == "no figure"]
            if missing:
                worst.append((name, "no figure", missing[0]))
                continue
            pairs = [(to_float(row[index], f"{where}, {row[0]}, {name}"), row[0]) for row in rows]
            value, condition = CROSSING_WORST[name](pairs)
            if all(other == value for other, _ in pairs):
                condition = "every crossing"
            worst.append((name, show(value, 3), condition))
    return worst


def crossings_summary(path):
    path = require(path, "run make crossings")
    text = path.read_text()
    tables = list_tables(text, path)
    if not tables:
        raise DatasheetError(f"{path} holds no table")
    result = re.search(r"^\d+\. Result\n-+\n\n(.+?)(?:\n\n|\Z)", text, re.MULTILINE | re.DOTALL)
    if not result:
        raise DatasheetError(f"{path} has no Result section")
    conditions = len(tables[0][1])
    return named_commit(text, path), conditions, crossing_worst(tables, path), " ".join(result.group(1).split())


def notes_section(text, section, where):
    match = re.search(rf"^{section}\. [^\n]+\n-+\n(.*?)(?=^\d+\. [^\n]+\n-+\n|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{where} has no section {section}")
    return match.group(1)


def mismatch_table(path):
    path = require(path, "the design notes are missing")
    section = notes_section(path.read_text(), 5, path)
    tables = list_tables(section, f"{path}, section 5")
    if not tables:
        raise DatasheetError(f"{path}, section 5 holds no table")
    return named_commit(section, f"{path}, section 5"), tables[0]


# ------------------------------------------------ layout and fixture

def core_size(path):
    path = require(path, "run make gds")
    layout = db.Layout()
    layout.read(str(path))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise DatasheetError(f"{path} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty():
        raise DatasheetError(f"{path}: the top cell is empty")
    return box.width(), box.height()


def element_value(path, name):
    """Value of one element line (name, two nodes, value) in a deck."""
    for line in require(path, "a bench file is missing").read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0] == name:
            return spice_number(words[3], f"{path}, {name}")
    raise DatasheetError(f"{path} has no element {name}")


def top_pins(path):
    for line in require(path, "the top level is missing").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == "pura":
            return words[2:]
    raise DatasheetError(f"{path} has no .subckt pura")


def block_diagram(path):
    text = require(path, "README.md is missing").read_text()
    match = re.search(r"^## 1\. Block diagram\n.*?^```\n(.*?)^```", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"{path} has no block diagram in section 1")
    return match.group(1).rstrip("\n")


# ------------------------------------------------ own runs

def run_key(name, sweeps):
    """(corner, tuple of the swept parameters in the sweeps' order) of a run folder's name."""
    corner, found = run_conditions(name, sweeps)
    if set(found) != set(sweeps) or "_" in corner:
        raise DatasheetError(f"run folder {name} does not hold exactly the conditions {', '.join(sweeps)}")
    return corner, tuple(found[parameter] for parameter in sweeps)


def collect_runs(out, bench, sweeps):
    """{parameter values: (folder, figures)} of one bench's tt runs, each checked."""
    folder = Path(out) / "spec" / bench
    found = {}
    for path in sorted(folder.glob("*")) if folder.is_dir() else []:
        if path.is_dir():
            corner, key = run_key(path.name, sweeps)
            if corner == "tt":
                found[key] = path
    figures_needed, files_needed = NEEDED[bench]
    reference, least = ALIVE.get(bench, CELL_ALIVE)
    runs = {}
    for key in itertools.product(*sweeps.values()):
        condition = ", ".join(f"{name}={value:g}" for name, value in zip(sweeps, key))
        if key not in found:
            raise DatasheetError(f"{bench}: no tt run at {condition} in {folder}")
        figures = read_run(found[key])
        if not figures.get(reference, 0.0) >= least:
            raise DatasheetError(f"{bench} at {condition}: the reference is dead or {reference} was not printed")
        missing = [name for name in figures_needed if name not in figures]
        missing += [name for name in files_needed if not (found[key] / name).is_file()]
        if missing:
            raise DatasheetError(f"{bench} at {condition}: {', '.join(missing)} missing (see {found[key]}/run.log)")
        runs[key] = (found[key], figures)
    return runs


def conditions_of(bench, key):
    return dict(zip(RUNS[bench], key))


def figures_at(runs, bench, **conditions):
    """Figures of the one run of a bench at the given conditions."""
    key = tuple(conditions[name] for name in RUNS[bench])
    return runs[bench][key][1]


def sweep_arguments(sweeps):
    return list(itertools.chain.from_iterable(
        ("--at", f"{name}={','.join(f'{value:g}' for value in values)}") for name, values in sweeps.items()))


def simulate(bench, sweeps):
    """Run one bench at tt into build/datasheet/BENCH; its checked runs."""
    out = ROOT / OUT / bench
    simulate_bench(CONFIG, bench, out, ["--corner", "tt", *sweep_arguments(sweeps)], jobs=JOBS, timeout=TIMEOUT)
    return collect_runs(out, bench, sweeps)


# ------------------------------------------------ plots

def figure_file(folder, name):
    path = Path(folder) / name
    plt.savefig(path, dpi=100, metadata={"Software": None})
    plt.close()
    return path


def transimpedance_curve(run):
    table = read(run / "ac.dat")
    return np.real(column(table, "frequency", run / "ac.dat")), column(table, "zt_curve", run / "ac.dat")


def coil_difference_db(runs):
    """Largest difference in dB between the coils' transimpedance curves, over both ranges."""
    worst = 0.0
    for range_hi in RUNS["ac"]["range_hi"]:
        curves = [transimpedance_curve(runs[(range_hi, lcoil)][0]) for lcoil in RUNS["ac"]["lcoil"]]
        if any(len(frequency) != len(curves[0][0]) or np.any(frequency != curves[0][0]) for frequency, _ in curves):
            raise DatasheetError("the ac runs' frequency grids differ")
        magnitudes = [20 * np.log10(np.abs(gain)) for _, gain in curves]
        worst = max(worst, float(np.max(np.ptp(magnitudes, axis=0))))
    return worst


def plot_transimpedance(runs, folder):
    plt.figure(figsize=(8, 5))
    for key, (run, _) in sorted(runs.items()):
        condition = conditions_of("ac", key)
        frequency, gain = transimpedance_curve(run)
        gain = np.abs(gain)
        plt.loglog(frequency, gain / 1e3, label=f"{range_name(condition['range_hi'])}, {condition['lcoil']:g} H",
                   linestyle="-" if condition["lcoil"] == min(RUNS["ac"]["lcoil"]) else "--")
    for edge in (100, 10e3):
        plt.axvline(edge, color="grey", linewidth=0.8, linestyle=":")
    plt.gca().yaxis.set_major_formatter(ScalarFormatter())
    plt.gca().yaxis.set_minor_formatter(NullFormatter())
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("|Zt| (kOhm)")
    plt.grid(True, which="both", alpha=0.3)
    plt.legend()
    plt.tight_layout()
    return figure_file(folder, "transimpedance.png")


def plot_noise(runs, parameters, folder):
    plt.figure(figsize=(8, 5))
    for key, (run, _) in sorted(runs.items()):
        condition = conditions_of("noise", key)
        frequency, density = spectrum(run / "noise.dat")
        name = range_name(condition["range_hi"])
        line, = plt.loglog(frequency, density * 1e9, label=f"{name}, transistors")
        predicted = model.output_noise_density(parameters, int(condition["range_hi"]), condition["lcoil"], frequency)
        plt.loglog(frequency, np.asarray(predicted) * 1e9, linestyle="--", color=line.get_color(),
                   label=f"{name}, model")
    plt.xlabel("Frequency (Hz)")
    plt.ylabel("Output noise (nV/rtHz)")
    plt.grid(True, which="both", alpha=0.3)
    plt.legend()
    plt.tight_layout()
    return figure_file(folder, "noise.png")


def plot_loop(runs, folder):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(8, 5), sharex=True)
    for key, (run, _) in sorted(runs.items()):
        condition = conditions_of("stab", key)
        table = read(run / "loop_rest.dat")
        frequency = np.real(column(table, "frequency", run / "loop_rest.dat"))
        gain = column(table, "tloop", run / "loop_rest.dat")
        label = f"{range_name(condition['range_hi'])}, {condition['lcoil']:g} H"
        upper.semilogx(frequency, 20 * np.log10(np.abs(gain)), label=label)
        lower.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), label=label)
    upper.axhline(0, color="grey", linewidth=0.8)
    upper.set_ylabel("|T| (dB)")
    lower.set_ylabel("Phase of T (deg)")
    lower.set_xlabel("Frequency (Hz)")
    for axes in (upper, lower):
        axes.grid(True, which="both", alpha=0.3)
    upper.legend()
    figure.tight_layout()
    return figure_file(folder, "loop_gain.png")


def plot_thd(runs, folder):
    points = sorted((figures["vout_mvrms"], figures["thd_pct"]) for _, figures in runs.values())
    plt.figure(figsize=(8, 5))
    plt.loglog([level for level, _ in points], [thd for _, thd in points], marker="o")
    plt.axvline(24, color="grey", linewidth=0.8, linestyle=":")
    plt.axhline(1, color="grey", linewidth=0.8, linestyle=":")
    plt.xlabel("Output level at 1 kHz (mVrms)")
    plt.ylabel("THD (%)")
    plt.grid(True, which="both", alpha=0.3)
    plt.tight_layout()
    return figure_file(folder, "thd.png")


def plot_startup(runs, folder):
    (run, figures), = runs.values()
    table = read(run / "startup.dat")
    moment = column(table, "time", run / "startup.dat") * 1e6
    supply = column(table, "v(vdd)", run / "startup.dat")
    current = column(table, "i(viref)", run / "startup.dat") * 1e6
    end = max(25.0, 1.5 * (figures["vdd95_us"] + figures["t_on_us"]))
    shown = moment <= end
    figure, axes = plt.subplots(figsize=(8, 5))
    axes.plot(moment[shown], current[shown], color="tab:blue")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("IREF (uA)", color="tab:blue")
    other = axes.twinx()
    other.plot(moment[shown], supply[shown], color="tab:orange")
    other.set_ylabel("VDD (V)", color="tab:orange")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    return figure_file(folder, "startup.png")


# ------------------------------------------------ document

def markdown_table(header, rows):
    widths = [max(len(str(cell)) for cell in cells) for cells in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)) + " |"

    return [line(header), "|" + "|".join("-" * (width + 2) for width in widths) + "|", *map(line, rows), ""]


def header():
    return [
        "<!-- ----------------------------------------------------------------------------",
        "     datasheet.md  PURA telecoil front end datasheet",
        "     ----------------------------------------------------------------------------",
        f"     Generated by {COMMAND} (make datasheet); do not edit. -->",
        "",
    ]


def compose(sections):
    """The whole datasheet: the generated-file header, the title, then the sections."""
    return "\n".join(header() + ["# PURA telecoil front end", ""] + list(sections)).rstrip("\n") + "\n"


def run_command(bench, sweeps):
    return " ".join(["signoff sim", CONFIG, bench, "--corner tt", *sweep_arguments(sweeps)])


def range_name(range_hi):
    return "60 kOhm range" if range_hi else "6 kOhm range"


def block_note(facts):
    """The head note of a datasheet built from the run of the block before the modes."""
    commit, text = OLD_BLOCK
    return [text, ""] if facts["run_commit"] == commit else []


def description(facts):
    return [
        "## 1. Description",
        "",
        "PURA turns the current of a telecoil pickup into a voltage for the microphone preamplifier of a "
        "behind-the-ear hearing-instrument IC in SKY130. A two-stage OTA holds the coil's input at VREF, so the "
        "coil's current flows into a tapped string of res_high_po units, and the static RANGE pin selects "
        "6 kOhm or 60 kOhm of transimpedance. A series resistor gives the preamplifier's 50 kOhm input a source "
        "of about 4 kOhm. The block runs from one zinc-air cell, is built from the kit's devices as hand-written "
        "SPICE, and contains no logic.",
        "",
        "Features:",
        "",
        "- Current sensing at a virtual ground, so the coil's inductance does not set the gain",
        "- Two ranges, 6 kOhm and 60 kOhm, chosen by a static pin",
        "- Force and sense range gates, so neither switch sets the range ratio",
        "- Common-centroid unit string with dummies, so the ratio tracks over process and mismatch",
        "- Beta-multiplier current reference with a start-up leg",
        "- Python model of gain errors and noise, fitted to block simulations at each corner",
        "",
        "## 2. Block diagram",
        "",
        "The OTA output (AMP) and the force gates' common node (FORCE) are separate ports of pura_core and are "
        "joined in the top level, so the loop can be broken there for the stability bench.",
        "",
        "```",
        facts["diagram"],
        "```",
        "",
    ]


def pins(facts):
    rows = [[f"`{pin}`", *PINS[pin]] for pin in facts["pins"]]
    return [
        "## 3. Pins",
        "",
        "The pins of the top level, pura, are listed in the order of its subcircuit.",
        "",
        *markdown_table(["Pin", "Direction", "Function"], rows),
    ]


def conditions(facts):
    corners, fixture = facts["corners"], facts["fixture"]
    typical = corners["tt"]
    supplies = [corner["vdd"] for corner in corners.values()]
    temperatures = [corner["temp"] for corner in corners.values()]
    coils = facts["coils"]
    rows = [
        ["Supply voltage (VDD)",          f"{min(supplies):g}",     f"{typical['vdd']:g}",          f"{max(supplies):g}",     "V"],
        ["Temperature",                   f"{min(temperatures):g}", f"{typical['temp']:g}",         f"{max(temperatures):g}", "C"],
        ["Coil inductance",               f"{min(coils):g}",        "",                             f"{max(coils):g}",        "H"],
        ["Coil series resistance",        "",                       f"{fixture['Rcoil'] / 1e3:g}",  "",                       "kOhm"],
        ["Input pad capacitance",         "",                       f"{fixture['Cpad'] * 1e12:g}",  "",                       "pF"],
        ["Load resistance, OUT to VREF",  "",                       f"{fixture['Rload'] / 1e3:g}",  "",                       "kOhm"],
        ["Load capacitance, OUT to VREF", "",                       f"{fixture['Cload'] * 1e12:g}", "",                       "pF"],
        ["Reference voltage (VREF)",      "",                       f"{fixture['Vref']:g}",         "",                       "V"],
    ]
    return [
        "## 4. Operating conditions",
        "",
        "The block is specified over the conditions below, which are the corners and bench fixture of the "
        "sign-off. The coil is a lumped inductance in series with its resistance, between VREF and TIN. RANGE "
        "is tied to VSS or VDD and is not switched in use.",
        "",
        *markdown_table(["Parameter", "Minimum", "Typical", "Maximum", "Unit"], rows),
    ]


def provenance(facts):
    report = facts["reports"]["pura"]
    commit, changes = facts["run_commit"], facts["model_changes"]
    lines = [f"The first table comes from the last sign-off run of signoff/pura.toml (signoff {report['version']}, "
             f"verdict {report['verdict']}), made on commit {commit}."]
    if facts["changed"]:
        lines.append(f"The circuit files and decks that it recorded match the files of {facts['tree']}, except "
                     f"{', '.join(facts['changed'])}, which changed after that run.")
    else:
        lines.append(f"The circuit files and decks that it recorded match the files of {facts['tree']}.")
    if changes:
        lines.append(f"The model and the post steps, which the sign-off does not record, differ from commit {commit} in " +
                     ", ".join(f"{path} ({how})" for path, how in changes.items()) +
                     ", so this datasheet's model figures may not be those of the run.")
    else:
        lines.append(f"The model and the post steps ({' and '.join(f'{folder}/' for folder in MODEL_CODE)}), which the "
                     f"sign-off does not record, equal those of commit {commit}.")
    corners = list(facts["corners"])
    schematic_rows = sorted({value["row"] for value in facts["values"] if value["netlist"] == "schematic"})
    lines.append(
        "Its extracted netlists equal those of the builder's own runs. The Netlist column names what each row's "
        "bench simulated in that run, read from the run's own netlists.")
    if schematic_rows:
        count = len(schematic_rows)
        lines.append(f"The sign-off marks {count} {'row' if count == 1 else 'rows'} as simulated with a block on its "
                     "schematic.")
    lines.append(
        f"Minimum and maximum are taken over the {', '.join(corners[:-1])} and {corners[-1]} corners and over the "
        "conditions that each row names (both ranges and both coils unless stated), and the typical column gives "
        "the tt values.")
    unmet = facts["open"]
    if unmet:
        lines.append("These rows are not met in that run: " +
                     ", ".join(f"{name} ({reason})" for name, reason in unmet) + ".")
    else:
        lines.append("Every row is met in that run.")
    return " ".join(lines)


def characteristics(facts):
    runs = facts["runs"]
    columns = ["Parameter", "Condition", "Minimum", "Typical", "Maximum", "Unit", "Limit", "Netlist", "Row"]
    bench_rows = []
    for label, bench, figure, unit in BENCH_LINES:
        cells = [show(figures_at(runs, bench, range_hi=range_hi, lcoil=BENCH_COIL)[figure], 3) for range_hi in (0, 1)]
        bench_rows.append([label, *cells, unit])
    benches = sorted({bench for _, bench, *_ in BENCH_LINES})
    quoted = [f"`{run_command(bench, RUNS[bench])}`" for bench in benches]
    commands = ", ".join(quoted[:-1]) + " and " + quoted[-1]
    return [
        "## 5. Electrical characteristics",
        "",
        provenance(facts),
        "",
        "The rows of the specification are given below with their limits.",
        "",
        *markdown_table(columns, facts["characteristics"]),
        "Output impedance, supply rejection and overload recovery are printed by benches that no row judges. "
        f"The table below gives them at tt with the {BENCH_COIL:g} H coil, from the builder's own runs at "
        f"{facts['tree']} with {own_label(facts, benches)} ({commands}). "
        "Supply rejection is the AC amplitude at VDD over that at OUT, and recovery is timed from the end of "
        "a burst at 20 times full scale until the output stays within 1% of full scale from one period to "
        "the next.",
        "",
        *markdown_table(["Parameter", "6 kOhm range", "60 kOhm range", "Unit"], bench_rows),
    ]


def own_label(facts, benches):
    """The netlists of the builder's own runs of some benches, which must agree."""
    labels = {facts["own_labels"][bench] for bench in benches}
    if len(labels) != 1:
        raise DatasheetError(f"the builder's runs of {', '.join(benches)} simulated different netlists")
    return labels.pop()


def caption(index, text, bench, facts):
    return [f"*Figure {index}. {text} From the builder's own tt run at {facts['tree']}, "
            f"`{run_command(bench, RUNS[bench])}`, with {facts['own_labels'][bench]}.*", ""]


def curves(facts):
    runs, plots = facts["runs"], facts["plots"]
    points = sorted((figures["vout_mvrms"], figures["thd_pct"]) for _, figures in runs["tia"].values())
    below = [level for level, thd in points if thd < 1.0]
    above = [(level, thd) for level, thd in points if thd >= 1.0]
    if above:
        clipping = (f"THD stays under 1% up to {show(max(below), 3)} mVrms and reaches {show(above[0][1], 3)}% "
                    f"at {show(above[0][0], 3)} mVrms.")
    else:
        clipping = f"THD stays under 1% over the whole sweep, up to {show(points[-1][0], 3)} mVrms."
    difference = coil_difference_db(runs["ac"])
    coils = "less than 0.001 dB" if difference < 1e-3 else f"at most {show(difference, 2)} dB"
    noise = [figures_at(runs, "noise", range_hi=range_hi, lcoil=CURVE_COIL, temp=TYPICAL_C)["vn_uv"]
             for range_hi in (0, 1)]
    margin = [figures_at(runs, "stab", range_hi=range_hi, lcoil=CURVE_COIL)["pm_deg"] for range_hi in (0, 1)]
    startup, = (figures for _, figures in runs["startup"].values())
    levels = RUNS["tia"]["level"]
    ramp, = RUNS["startup"]["ramp_us"]
    typical = facts["corners"]["tt"]
    return [
        "## 6. Typical characteristics",
        "",
        f"The curves below are at tt ({typical['vdd']:g} V, {TYPICAL_C} C).",
        "",
        f"![Transimpedance against frequency](img/{plots['transimpedance'].name})",
        "",
        *caption(1, "Transimpedance magnitude from the coil current to OUT, both ranges and both coils. The dotted "
                    f"lines mark the 100 Hz to 10 kHz band. The two coils' curves differ by {coils}, because the "
                    "coil's current is sensed at a virtual ground.", "ac", facts),
        f"![Output noise density](img/{plots['noise'].name})",
        "",
        *caption(2, f"Output noise density at OUT with the {CURVE_COIL:g} H coil, its resistance noiseless, from .noise (solid) "
                    "and from the model with the sign-off run's tt parameters (dashed). The transistors integrate "
                    f"to {show(noise[0], 3)} uVrms in the 6 kOhm range and {show(noise[1], 3)} uVrms "
                    "in the 60 kOhm range from 100 Hz to 10 kHz.", "noise", facts),
        f"![Loop gain](img/{plots['loop_gain'].name})",
        "",
        *caption(3, f"Loop gain T between AMP and FORCE at rest with the {CURVE_COIL:g} H coil. The phase margin is "
                    f"{show(margin[0], 3)} deg in the 6 kOhm range and "
                    f"{show(margin[1], 3)} deg in the 60 kOhm range, worst of rest and both "
                    "signal peaks.", "stab", facts),
        f"![THD against output level](img/{plots['thd'].name})",
        "",
        *caption(4, f"THD at 1 kHz against output level in the 6 kOhm range with the {CURVE_COIL:g} H coil, the EMF "
                    f"scaled from {min(levels):g} to {max(levels):g} times full scale (24 mVrms, dotted). {clipping}",
                 "tia", facts),
        f"![Reference start-up](img/{plots['startup'].name})",
        "",
        *caption(5, f"IREF and VDD after a {ramp:g} us supply ramp, pura_bias into the OTA's bias diode. VDD reaches 95% "
                    f"at {show(startup['vdd95_us'], 3)} us and IREF is within 5% of its final value "
                    f"{show(startup['t_on_us'], 3)} us later.", "startup", facts),
    ]


def model_section(facts):
    modelled = facts["model"]
    parameters = modelled["parameters"]
    parameter_rows = []
    for name, value in parameters.items():
        meaning, unit, scale = PARAMETER_TEXT[name]
        parameter_rows.append([f"`{name}`", meaning, show(value * scale), unit])
    budget_rows = [[term, *(f"{modelled['budget'][coil][term]:{'+' if term in SIGNED else ''}.4f}"
                            for coil in BUDGET_COILS)]
                   for term in BUDGET_TERMS]
    sources = list(modelled["breakdown"][0])
    breakdown_rows = [[source, *(show(modelled["breakdown"][range_hi][source] * 1e6, 3) for range_hi in (0, 1))]
                      for source in sources]
    totals = [np.sqrt(sum(value ** 2 for value in modelled["breakdown"][range_hi].values())) for range_hi in (0, 1)]
    measured = [figures_at(facts["runs"], "noise", range_hi=range_hi, lcoil=CURVE_COIL, temp=TYPICAL_C)["vn_uv"] * 1e-6
                for range_hi in (0, 1)]
    breakdown_rows.append(["total, model", *(show(total * 1e6, 3) for total in totals)])
    breakdown_rows.append(["total, transistors (.noise)", *(show(value * 1e6, 3) for value in measured)])
    breakdown_rows.append(["model against transistors (dB)",
                           *(f"{20 * np.log10(total / value):+.2f}" for total, value in zip(totals, measured))])
    limit = facts["specs"]["ratio_budget"].get("max")
    return [
        "## 7. Model",
        "",
        "The model (pura/model.py) solves the small-signal loop with the coil, pad, OTA, string and shunt "
        "capacitors, gates, output resistor and load, and adds the noise of each part. Its parameters come from "
        f"block simulations at the same corner by the model bench of the sign-off run ({PARAMETERS}), which "
        f"simulated {facts['labels']['model'].removeprefix('model, blocks ')}. The tt "
        "parameters below are the ones used in this section and in figure 2.",
        "",
        *markdown_table(["Parameter", "Meaning", "Value", "Unit"], parameter_rows),
        "The range-ratio error budget is given below at both ends of the coil range, in dB. The loop-gain term is "
        "the error with the real OTA and ideal gates, the switch term is what the real gates add, and the budget "
        "is the magnitude of the systematic error plus 3 sigma of the unit spread.",
        "",
        *markdown_table(["Term", *(f"{coil:g} H (dB)" for coil in BUDGET_COILS)], budget_rows),
        f"The worst budget over {len(model.COILS)} coils from {min(model.COILS):g} to {max(model.COILS):g} H is "
        f"{modelled['worst']:.4f} dB, against the specification's {limit:g} dB.",
        "",
        f"The model's output noise from 100 Hz to 10 kHz is broken down by source below for the {CURVE_COIL:g} H coil "
        "at the parameters' temperature, with the transistors' .noise from the builder's own tt run "
        f"(`{run_command('noise', RUNS['noise'])}`) for comparison.",
        "",
        *markdown_table(["Source", "6 kOhm range (uVrms)", "60 kOhm range (uVrms)"], breakdown_rows),
        agreement(modelled["breakdown"]),
        "",
    ]


def agreement(breakdown):
    """Why the model's noise agrees so closely with .noise, and what the 1 dB row leaves open."""
    shares = {range_hi: {source: value ** 2 / sum(other ** 2 for other in sources.values())
                         for source, value in sources.items()} for range_hi, sources in breakdown.items()}
    for range_hi, found in shares.items():
        if "ota" not in found or "string" not in found:
            raise DatasheetError(f"the model's noise breakdown of the {range_name(range_hi)} has no ota or string term")
    without_string = max(-10 * np.log10(1 - found["string"]) for found in shares.values())
    return (f"The agreement is close by construction. The OTA's input noise is fitted exactly through the same "
            f"core's .noise at three frequencies, and at tt it carries {shares[1]['ota'] * 100:.0f}% of the output "
            f"noise power in the 60 kOhm range and {shares[0]['ota'] * 100:.0f}% in the 6 kOhm range, so the "
            f"comparison mostly tests the loop's noise gain with the coil, pad, string and shunt capacitors. The 1 dB "
            f"row would still pass a model that left out the string's noise altogether ({without_string:.2f} dB at "
            f"tt), and it cannot see an error that both sides share, such as the kit's flicker model or the wire "
            f"resistance that a capacitance-only extraction leaves out.")


def layout_section(facts):
    width, height = facts["core_size"]
    rows = []
    for name, about in DRAWN.items():
        report = facts["reports"][name]
        found = [[name, check, item["name"], item["status"], item.get("text", "")]
                 for check in ("drc", "lvs", "pex", "lef", "spec", "goals")
                 for item in report["checks"].get(check, {}).get("items", [])]
        if not found:
            raise DatasheetError(f"the sign-off run of {name} holds no check items")
        rows += found
    verdicts = ", ".join(f"{name} {facts['reports'][name]['verdict']}" for name in DRAWN)
    return [
        "## 8. Layout",
        "",
        "Every block is drawn by its own klayout.db script, and each drawn configuration judges its DRC, LVS and "
        "extraction: " + "; ".join(f"{name}, {about}" for name, about in DRAWN.items()) + ". "
        "The core's MIM bank is stacked (cap_mim_m3_2 over cap_mim_m3_1) north of its device row, which holds "
        "the OTA, the nulling resistor and the range gates under the common-centroid string. Its bounding box in "
        f"{GDS} is {width:.1f} um by {height:.1f} um ({width * height:.0f} um2).",
        "",
        "![pura_core layout](img/pura_core.png)",
        "",
        "*Figure 6. Layout of pura_core, drawn from build/gds/pura_core.gds by `make picture`, not by this "
        "build.*",
        "",
        f"The checks of the last sign-off run of each drawn configuration (verdicts: {verdicts}) are listed below.",
        "",
        *markdown_table(["Configuration", "Check", "Item", "Status", "Result"], rows),
    ]


def views_section(facts):
    width, height, pins, children = facts["hard_block"]
    if not children:
        raise DatasheetError(f"{TOP_GDS}: the top cell pura places no cell")
    placed = children[0] if len(children) == 1 else ", ".join(children[:-1]) + " and " + children[-1]
    pin_rows = [[f"`{name}`", metal, f"{box.left:.2f}, {box.bottom:.2f}", f"{box.right:.2f}, {box.top:.2f}", edge]
                for name, metal, box, edge in pins]
    view_rows = [[view, ", ".join(files) if len(files) <= 3 else f"{files[0]} and {len(files) - 1} more"]
                 for view, files in facts["views"]]
    return [
        "## 9. Physical views",
        "",
        f"The hard block is the top cell pura in {TOP_GDS}, which places {placed}. Its bounding box is "
        f"{width:.2f} um by {height:.2f} um ({width * height:.0f} um2).",
        "",
        f"![pura layout](img/{TOP_PICTURE.name})",
        "",
        f"*Figure 7. Layout of pura, drawn from {TOP_GDS} by `make picture`, not by this build.*",
        "",
        "The pins below are read from the labels and pin shapes in the top cell. Coordinates are in um from the "
        "origin of the cell.",
        "",
        *markdown_table(["Pin", "Metal", "Lower left", "Upper right", "Edge"], pin_rows),
        "The block's views are listed below. Each was present when this datasheet was built.",
        "",
        *markdown_table(["View", "Files"], view_rows),
    ]


def corners_section(facts):
    crossing_commit, count, worst, result = facts["crossings"]
    notes_commit, (notes_header, notes_rows) = facts["mismatch"]
    return [
        "## 10. Corners and mismatch",
        "",
        "Each block's shortest bench was run at every crossing of the supply, temperature, process and passives "
        f"ranges ({count} conditions) by `make crossings` on commit {crossing_commit}, outside the sign-off. "
        "The worst value of each figure over those crossings is given below, from sections 1 and 2 of the "
        "Crossings document.",
        "",
        *markdown_table(["Figure", "Worst", "Condition"], [list(entry) for entry in worst]),
        result,
        "",
        f"The mismatch spreads below come from `make mismatch` on commit {notes_commit}, with 30 fixed-seed "
        "samples for each condition on the extracted core, as kept in section 5 (Mismatch) of the PURA design "
        "notes. Neither run is repeated by `make datasheet`.",
        "",
        *markdown_table(notes_header, notes_rows),
    ]


def faults_section(facts):
    return [
        "## 11. Planted faults",
        "",
        "Each planted fault is a patch applied to a copy of the project, and the sign-off run must see the row "
        "that it names fail. The results of the last sign-off runs are listed below.",
        "",
        *markdown_table(["Fault", "Configuration", "Row it must fail", "Status", "Result"], facts["faults"]),
    ]


def sections(facts):
    return (block_note(facts) + description(facts) + pins(facts) + conditions(facts) + characteristics(facts)
            + curves(facts) + model_section(facts) + layout_section(facts) + views_section(facts)
            + corners_section(facts) + faults_section(facts))


# ------------------------------------------------ build

def model_figures(parameters):
    figures = {
        "parameters": {field.name: getattr(parameters, field.name) for field in dataclasses.fields(parameters)},
        "budget": {coil: model.ratio_budget(parameters, coil) for coil in BUDGET_COILS},
        "worst": float(model.ratio_budget_db(parameters)),
        "breakdown": {range_hi: model.noise_breakdown(parameters, range_hi, CURVE_COIL) for range_hi in (0, 1)},
    }
    unknown = [name for name in figures["parameters"] if name not in PARAMETER_TEXT]
    if unknown:
        raise DatasheetError(f"the model has parameters the datasheet does not describe: {', '.join(unknown)}")
    for coil, terms in figures["budget"].items():
        missing = [term for term in BUDGET_TERMS if term not in terms]
        if missing:
            raise DatasheetError(f"the model's ratio budget at {coil} H has no {', '.join(missing)}")
    return figures


def gather():
    """Every input that needs no simulation, read and checked."""
    reports = {name: read_report(ROOT / SIGNOFF / name, config) for name, config in CONFIGS.items()}
    head, dirty = commit(ROOT, excluded=(DOC, IMAGES))
    configs = {name: read_config(config) for name, config in CONFIGS.items()}
    specs = {spec["name"]: spec for spec in configs["pura"]["spec"]}
    values = read_values(ROOT / SIGNOFF / "pura/spec/values.csv")
    decks = {bench["name"]: bench.get("deck") for bench in configs["pura"]["bench"]}
    for bench in RUNS:
        if bench not in decks:
            raise DatasheetError(f"{CONFIG} has no bench {bench}")
        require(ROOT / decks[bench], f"the deck of bench {bench} is missing")
    require(ROOT / PICTURE, "run make picture")
    require(ROOT / TOP_PICTURE, "run make picture")
    labels = netlist_labels(ROOT / SIGNOFF / "pura", values, specs)
    run_commit_name, uncommitted = run_commit(ROOT / RUN_COMMIT)
    width, height, pins, children = hard_block(ROOT / TOP_GDS)
    parameters = read_model_parameters(ROOT / PARAMETERS)
    modelled = model_figures(parameters)
    signed_off = [value["value"] for value in selected(values, "ratio_budget", {}) if value["corner"] == "tt"]
    if signed_off and not np.isclose(signed_off[0], modelled["worst"], rtol=1e-3, atol=1e-4):
        raise DatasheetError(f"the model gives a ratio budget of {modelled['worst']:.4g} dB at tt, the sign-off run "
                             f"{signed_off[0]:.4g} dB: the model changed since that run")
    pins_found = top_pins(ROOT / "spice/pura.spice")
    if sorted(pins_found) != sorted(PINS):
        raise DatasheetError(f"the top level's pins {pins_found} are not the datasheet's {list(PINS)}")
    fixture = {name: element_value(ROOT / "benches/fixture.inc", name) for name in ("Cpad", "Rload", "Cload", "Vref")}
    fixture["Rcoil"] = element_value(ROOT / "benches/ac.sp", "Rcoil")
    coils = sorted({float(coil) for spec in configs["pura"]["spec"]
                    for coil in np.atleast_1d(spec.get("at", {}).get("lcoil", []))})
    if not coils:
        raise DatasheetError("no row of the configuration names a coil")
    return {
        "tree": f"commit {head}" + (" with uncommitted changes" if dirty else ""),
        "reports": reports,
        "specs": specs,
        "changed": check_inputs(reports.values(), ROOT),
        "values": values,
        "labels": labels,
        "characteristics": characteristics_table(values, specs, labels),
        "run_commit": run_commit_name[:7],
        "model_changes": model_code_changes(ROOT, run_commit_name, uncommitted),
        "hard_block": (width, height, check_pins(pins, PINS, TOP_GDS), children),
        "views": view_files(ROOT),
        "open": [item for report in reports.values() for item in open_items(report)],
        "model": modelled,
        "parameters": parameters,
        "corners": {corner["name"]: corner for corner in configs["pura"]["corner"]},
        "coils": coils,
        "fixture": fixture,
        "pins": pins_found,
        "diagram": block_diagram(ROOT / "README.md"),
        "core_size": core_size(ROOT / GDS),
        "crossings": crossings_summary(ROOT / CROSSINGS),
        "mismatch": mismatch_table(ROOT / NOTES),
        "faults": fault_rows(reports, configs),
    }


def build():
    started = time.monotonic()
    facts = gather()
    if not shutil.which("signoff"):
        raise DatasheetError("signoff is not on PATH")
    (ROOT / OUT).mkdir(parents=True, exist_ok=True)
    facts["runs"] = {bench: simulate(bench, sweeps) for bench, sweeps in RUNS.items()}
    for bench in RUNS:
        same_extraction(ROOT / OUT / bench, ROOT / SIGNOFF / "pura")
    facts["own_labels"] = {bench: cells_text(run_cells(ROOT / OUT / bench, bench)) for bench in RUNS}

    # plots and text are staged, so a failure leaves the last datasheet whole
    staging = ROOT / OUT / "staging"
    shutil.rmtree(staging, ignore_errors=True)
    staging.mkdir(parents=True)
    runs = facts["runs"]
    facts["plots"] = {
        "transimpedance": plot_transimpedance(runs["ac"], staging),
        "noise":          plot_noise(runs["noise"], facts["parameters"], staging),
        "loop_gain":      plot_loop(runs["stab"], staging),
        "thd":            plot_thd(runs["tia"], staging),
        "startup":        plot_startup(runs["startup"], staging),
    }
    text = compose(sections(facts))
    (staging / DOC.name).write_text(text)

    for plot in facts["plots"].values():
        os.replace(plot, ROOT / IMAGES / plot.name)
    os.replace(staging / DOC.name, ROOT / DOC)
    sizes = ", ".join(f"{plot.name} {(ROOT / IMAGES / plot.name).stat().st_size / 1e3:.0f} kB"
                      for plot in facts["plots"].values())
    print(f"wrote {DOC} and {len(facts['plots'])} plots ({sizes}) in {time.monotonic() - started:.0f} s")


def main():
    try:
        build()
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
