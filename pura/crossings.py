# ----------------------------------------------------------------------------
# crossings.py  Block benches at the crossings, written to doc/crossings.rst
# ----------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

from .figures import commit, run_conditions, simulate
from .wrdata import MeasurementError

CONFIG = "crossings/pura.toml"
OUT = Path("build/crossings")
DOC = Path("doc/crossings.rst")

# ------------------------------------------------ runs
# Each bench runs once over the slow and fast corners moved to both supply and
# temperature ends, and once over the crossed corners of the configuration.
MOVED = ("ss,ff", ["--at", "vdd=1.1,1.6", "--at", "temp=0,70"])
CROSSED = ("sslow,ffhigh,ttcold,tthot", [])
SWEEPS = {
    "startup": ["--at", "ramp_us=1,1000"],
    "gates":   [],
    "ota":     ["--at", "range_hi=0,1", "--at", "lcoil=0.9"],
    "stab":    ["--at", "range_hi=0,1", "--at", "lcoil=0.5,0.9"],
    "tia":     ["--at", "range_hi=0,1", "--at", "lcoil=0.5,0.9"],
}

# ------------------------------------------------ limits
# Rows of the specification and the gate bounds, as (figure, low, high)
LIMITS = {
    "t_on_us":   (None, 100.0),
    "pm_deg":    (55.0, None),
    "thd_pct":   (None, 1.0),
    "zt_err_pct": (-20.0, 20.0),
    "r_force":   (None, 1000.0),
    "r_sense":   (None, 300.0),
}
PARAMETERS = ("lcoil", "range_hi", "ramp_us", "temp", "vdd")


def condition(run_name, corners):
    """(corner, vdd, temp) and the bench parameters of one run folder's name."""
    corner, found = run_conditions(run_name, PARAMETERS)
    if corner not in corners:
        raise MeasurementError(f"{run_name}: unknown corner {corner!r}")
    base = corners[corner]
    vdd = float(found.pop("vdd", base["vdd"]))
    temp = float(found.pop("temp", base["temp"]))
    return (corner, vdd, temp), found


def collect():
    """{condition: {bench: [(parameters, figures)]}} over every bench and corner set."""
    corners = {}
    for path in ("signoff/pura.limits.toml", CONFIG):
        for corner in tomllib.loads(Path(path).read_text()).get("corner", []):
            corners[corner["name"]] = corner
    table = {}
    for bench in SWEEPS:
        for names, moves in (MOVED, CROSSED):
            out = OUT / f"{bench}_{names.split(',')[0]}"
            runs = simulate(CONFIG, bench, out, ["--corner", names, *moves, *SWEEPS[bench]])
            for name, figures in runs.items():
                key, parameters = condition(name, corners)
                table.setdefault(key, {}).setdefault(bench, []).append((parameters, figures))
    return corners, table


# ------------------------------------------------ figures of one condition

def worst(runs, figure, pick=max, where=lambda parameters: True):
    values = [figures[figure] for parameters, figures in runs if where(parameters) and figure in figures]
    return pick(values) if values else None


def summary(benches):
    startup, gates = benches.get("startup", []), benches.get("gates", [])
    ota, stab, tia = benches.get("ota", []), benches.get("stab", []), benches.get("tia", [])
    gate = gates[0][1] if gates else {}
    ranges = {"lo": lambda p: p.get("range_hi") == 0, "hi": lambda p: p.get("range_hi") == 1}
    return {
        "t_on_1": worst(startup, "t_on_us", where=lambda p: p.get("ramp_us") == 1),
        "t_on_1000": worst(startup, "t_on_us", where=lambda p: p.get("ramp_us") == 1000),
        "iref": worst(startup, "iref_ua", pick=min),
        "r_force": max((v for k, v in gate.items() if k.startswith("r_force")), default=None),
        "r_sense": max((v for k, v in gate.items() if k.startswith("r_sense")), default=None),
        "a1k_lo": worst(ota, "a1k_db", pick=min, where=ranges["lo"]),
        "gbw": worst(ota, "gbw_mhz", pick=min),
        "en_1k": worst(ota, "en_1k_nv"),
        "pm_lo": worst(stab, "pm_deg", pick=min, where=ranges["lo"]),
        "pm_hi": worst(stab, "pm_deg", pick=min, where=ranges["hi"]),
        "zt_err": worst(tia, "zt_err_pct", pick=lambda values: max(values, key=abs)),
        "thd": worst(tia, "thd_pct"),
        "idd": worst(tia, "idd_ua"),
        "dc": worst(tia, "vout_dc_mv", pick=lambda values: max(values, key=abs)),
    }


def misses(figures):
    found = []
    checks = {"t_on_1": "t_on_us", "t_on_1000": "t_on_us", "pm_lo": "pm_deg", "pm_hi": "pm_deg",
              "thd": "thd_pct", "zt_err": "zt_err_pct", "r_force": "r_force", "r_sense": "r_sense"}
    for key, limit in checks.items():
        low, high = LIMITS[limit]
        value = figures[key]
        if value is None:
            found.append(f"{key} not printed")
        elif (low is not None and value < low) or (high is not None and value > high):
            found.append(f"{key} = {value:.4g}")
    return found


# ------------------------------------------------ document

def label(key, corners):
    corner, vdd, temp = key
    passives = corners[corner].get("res", "typical")
    return f"{corners[corner]['process']}, {passives} passives, {vdd:g} V, {temp:g} C"


def cell(value, digits=3):
    return "no figure" if value is None else f"{value:.{digits}g}"


def table(lines, header, rows):
    lines += [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {entry}" for entry in row[1:]]
    lines.append("")


def tree_name():
    head, dirty = commit()
    return f"{head}{' with uncommitted changes' if dirty else ''}"


def write(corners, results):
    order = sorted(results, key=lambda key: (corners[key[0]]["process"], key[0], key[1], key[2]))
    figures = {key: summary(results[key]) for key in order}
    lines = [
        ".. " + "-" * 75,
        ".. crossings.rst  Block benches at the crossings of the ranges",
        ".. " + "-" * 75,
        ".. Generated by python -m pura.crossings (make crossings); do not edit.",
        "",
        "Crossings",
        "=========",
        "",
        f"Each block's shortest bench was run once at every crossing of the specification's supply, "
        f"temperature and process ranges by ``make crossings`` on commit {tree_name()}. The startup, stab and "
        f"tia benches ran on the extracted core with pura_bias and pura_rout from their schematics. The "
        f"gates and ota block benches instantiate pura_range and pura_ota alone, so they ran on those "
        f"schematics. The configuration is crossings/pura.toml, which adds the crossed corners to the "
        f"locked ones and is not part of ``make check``.",
        "",
        "1. Reference and gates",
        "----------------------",
        "",
        "The table gives the reference's start-up time after each supply ramp (startup bench), its least "
        "final current, and the worst on-resistance of the force and sense gates at VREF and VREF +/- 50 mV "
        "(gates bench).",
        "",
    ]
    table(lines, ["Condition", "t_on, 1 us ramp (us)", "t_on, 1 ms ramp (us)", "IREF (uA)",
                  "Force gate (Ohm)", "Sense gate (Ohm)"],
          [[label(key, corners), cell(f["t_on_1"]), cell(f["t_on_1000"]), cell(f["iref"]),
            cell(f["r_force"], 4), cell(f["r_sense"], 4)] for key, f in figures.items()])
    lines += [
        "2. OTA and loop",
        "---------------",
        "",
        "The table gives the OTA's open-loop gain at 1 kHz in the 6 kOhm range, its least GBW and its input "
        "noise at 1 kHz (ota bench), the worst phase margin of each range over both coils and both signal "
        "peaks (stab bench), and the worst transimpedance error, THD at 24 mVrms, supply current and output "
        "DC level of the whole front end over both ranges and coils (tia bench).",
        "",
    ]
    table(lines, ["Condition", "A at 1 kHz (dB)", "GBW (MHz)", "en at 1 kHz (nV/rtHz)", "PM 6k (deg)",
                  "PM 60k (deg)", "Zt error (%)", "THD (%)", "IDD (uA)", "Output DC (mV)"],
          [[label(key, corners), cell(f["a1k_lo"]), cell(f["gbw"]), cell(f["en_1k"]), cell(f["pm_lo"]),
            cell(f["pm_hi"]), cell(f["zt_err"]), cell(f["thd"]), cell(f["idd"]), cell(f["dc"])]
           for key, f in figures.items()])
    found = {label(key, corners): misses(f) for key, f in figures.items() if misses(f)}
    lines += ["3. Result", "---------", ""]
    if found:
        lines.append("The following crossings miss a row of the specification or a gate bound of the plan "
                     "(force gate 1 kOhm, sense gate 300 Ohm):")
        lines.append("")
        lines += [f"- {name}: {', '.join(items)}" for name, items in found.items()]
    else:
        lines.append("Every block works at every crossing. The start-up time, phase margin, THD and "
                     "transimpedance error meet the startup, phase_margin, thd and function rows, and the "
                     "gates stay under the bounds of 1 kOhm (force) and 300 Ohm (sense) set in PURA architecture, section 5.1.")
    lines.append("")
    DOC.write_text("\n".join(lines))
    return found


def main():
    try:
        corners, results = collect()
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    found = write(corners, results)
    print(f"wrote {DOC}: {len(results)} conditions, {len(found)} with a miss")
    return 0


if __name__ == "__main__":
    sys.exit(main())
