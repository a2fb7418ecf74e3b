# ----------------------------------------------------------------------------
# figures.py  Figures printed by the bench runs of one simulation
# ----------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

from .wrdata import MeasurementError, require_alive

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Figures that each bench must print, and the supply current that shows its reference alive
NEEDED = {
    "tia":  ("zt_kohm", "zt_err_pct", "thd_pct", "vout_dc_mv", "idd_ua"),
    "ac":   ("zt_kohm", "flat_db"),
    "stab": ("t1k_db", "pm_rest_deg", "pm_pos_deg", "pm_neg_deg", "pm_deg"),
}
REFERENCE = {"tia": "icell_ua", "ac": "icell_ua", "stab": "icell_rest_ua"}


def figures_in(text):
    """{name: value} of every "name = number" line of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return found


def read_run(folder):
    """{name: value} of every figure line in a run's ngspice, post-step or command logs."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasurementError(f"{folder} holds no run.log or command.log")
    found = {}
    for log in logs:
        found |= figures_in(log.read_text(errors="replace"))
    return found


def run_conditions(name, parameters):
    """(corner, {parameter: value}) of a run folder's name such as ss_lcoil_0.5_range_hi_1."""
    pattern = re.compile(r"_(" + "|".join(re.escape(parameter) for parameter in parameters) + r")_(-?[\d.]+)")
    return pattern.sub("", name), {parameter: float(value) for parameter, value in pattern.findall(name)}


def commit(root=".", excluded=()):
    """Short commit of HEAD in root, and whether tracked files outside excluded differ from it."""
    paths = ["--", ".", *(f":!{path}" for path in excluded)]
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "-C", str(root), "status", "--porcelain", "--untracked-files=no", *paths],
                                capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise MeasurementError(f"git could not name the commit of {root} ({error})") from None
    if not head:
        raise MeasurementError(f"git gave no commit for {root}")
    return head, bool(status)


def bench_runs(out, bench):
    """{run name: figures} of one bench under a simulation's output folder."""
    folder = Path(out) / "spec" / bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not runs:
        raise MeasurementError(f"{folder} holds no run of the {bench} bench")
    return {run.name: read_run(run) for run in runs}


def simulate(config, bench, out, arguments, jobs="4", timeout=None):
    """Run one bench through signoff sim into out, whatever its rows say; {run name: figures}.
    Its output goes to OUT.log."""
    command = ["signoff", "sim", config, bench, "-j", jobs, "--out", str(out), *arguments]
    print(" ".join(command), flush=True)
    log = Path(f"{out}.log")
    log.parent.mkdir(parents=True, exist_ok=True)
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"signoff sim {bench} ran over {timeout} s") from None
    log.write_text(result.stdout + result.stderr)

    # signoff sim exits 1 when a row misses, which runs outside the rows' conditions
    # do by design; each run is checked by its reader.
    if result.returncode not in (0, 1):
        raise MeasurementError(f"signoff sim {bench} failed with status {result.returncode} (see {log})")
    return bench_runs(out, bench)


def check(bench, name, figures):
    """Raise unless the run has a live reference and every figure the bench must print."""
    if bench in REFERENCE:
        require_alive(figures, REFERENCE[bench], f"{bench} {name}")
    missing = [figure for figure in NEEDED.get(bench, ()) if figure not in figures]
    if missing:
        raise MeasurementError(f"{bench} {name}: {', '.join(missing)} not printed")


def main(argv=None):
    """python -m pura.figures OUT BENCH [BENCH ...]: print each run's figures, fail on a missing one."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print("usage: python -m pura.figures OUT BENCH [BENCH ...]", file=sys.stderr)
        return 2
    out, benches = argv[0], argv[1:]
    status = 0
    for bench in benches:
        try:
            runs = bench_runs(out, bench)
        except MeasurementError as error:
            print(f"Error: {error}", file=sys.stderr)
            status = 1
            continue
        for name, figures in runs.items():
            shown = ", ".join(f"{key} = {value:.5g}" for key, value in figures.items()
                              if key in NEEDED.get(bench, ()) or key == REFERENCE.get(bench))
            print(f"{bench:<5} {name}: {shown}")
            try:
                check(bench, name, figures)
            except MeasurementError as error:
                print(f"Error: {error}", file=sys.stderr)
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
