# ----------------------------------------------------------------------------
# blocks.py  Block simulations behind the model, and its comparison
# ----------------------------------------------------------------------------

import os
import re
import subprocess
import sys
from pathlib import Path
from string import Template

import numpy as np

from . import model
from .figures import figures_in, read_run
from .noise import integrate, spectrum
from .wrdata import MeasurementError, parameter, require_alive, run_folder

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
SCHEMATICS = ROOT / "spice"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ------------------------------------------------ run conditions
UNITS = 200
UNIT_SEED = 17
NOISE_POINTS = (100.0, 1e3, 10e3)
TAP_FREQUENCY = 100e3
CASES = [(range_hi, lcoil) for range_hi in (0, 1) for lcoil in (0.5, 0.9)]

# The noise rows hold tt and ss at 0 and 70 C, so the comparison runs there too
NOISE_TEMPERATURES = {"tt": (0.0, 70.0), "ss": (0.0, 70.0)}
RUN_LIMIT = 1800


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set: run this as the model bench of signoff")
    return value


# ------------------------------------------------ decks
def write_deck(name, folder, fields):
    """The deck benches/model/NAME.sp with its fields filled, in its own run folder."""
    text = (DECKS / f"{name}.sp").read_text()
    for key in fields:
        if f"${key}" not in text:
            raise MeasurementError(f"benches/model/{name}.sp has no field ${key}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    deck = folder / "run.sp"
    deck.write_text(Template(text).safe_substitute(fields))
    return deck


def includes(header, netlist, *blocks):
    """The corner's header, the run's netlist (the bench's cells, extracted where drawn) and
    the named schematics of spice/ that sit above them."""
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {SCHEMATICS / f'{block}.spice'}" for block in blocks]
    return "\n".join(lines)


def controller():
    """The controller as the front end's decks take it, with its path made absolute for a
    deck that signoff does not expand."""
    text = (ROOT / "benches" / "ctl_logic.inc").read_text()
    return text.replace(".include ../", f".include {ROOT}/")


def simulate(deck, needed):
    """Run one deck in ngspice and return its printed figures; every needed one must be there."""
    log = deck.parent / "run.log"
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except FileNotFoundError:
        raise MeasurementError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"{deck} ran past {RUN_LIMIT} s") from None
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")

    figures = figures_in(result.stdout)
    missing = [name for name in needed if name not in figures]
    if missing:
        raise MeasurementError(f"{deck} printed no {', '.join(missing)}, see {log}")
    for name in needed:
        if not np.isfinite(figures[name]):
            raise MeasurementError(f"{deck} printed {name} = {figures[name]}, see {log}")
    return figures


def reference_alive(figures, names, deck):
    for name in names:
        require_alive(figures, name, deck)


# ------------------------------------------------ OTA
def ota(folder, header, netlist):
    deck = write_deck("ota", folder / "ota", {"include": includes(header, netlist)})
    figures = simulate(deck, ["icell_lo_ua", "icell_hi_ua", "a0_lo", "a0_hi", "a1k_lo", "a1k_hi", "gbw_lo_hz", "gbw_hi_hz"])
    reference_alive(figures, ["icell_lo_ua", "icell_hi_ua"], deck)

    frequency, density = spectrum(deck.parent / "ota_noise.dat", "inoise_spectrum")
    points = np.exp(np.interp(np.log(NOISE_POINTS), np.log(frequency), np.log(density)))
    white, corner, slope = model.fit_ota_noise(np.array(NOISE_POINTS), points)
    figures |= {"en_100_nv": points[0] * 1e9, "en_1k_nv": points[1] * 1e9, "en_10k_nv": points[2] * 1e9}
    return figures, white, corner, slope


# ------------------------------------------------ range network
def shunt_capacitors(r_unit, z_lo, z_hi, frequency=TAP_FREQUENCY):
    """C_LO and C_HI from the two taps' impedances at one frequency, by fixed-point iteration.

    The 6 kOhm tap sees R || C_LO beside 9R in series with C_HI, and the 60 kOhm tap
    sees (R || C_LO) + 9R across C_HI; each capacitor moves the other tap's reading
    only a little, so a few passes settle both.
    """
    omega = 2 * np.pi * frequency
    c_lo = c_hi = 0.0
    for _ in range(50):
        far = 9 * r_unit + (1 / (1j * omega * c_hi) if c_hi > 0 else np.inf)
        c_lo = np.imag(1 / z_lo - 1 / far) / omega
        near = 1 / (1 / r_unit + 1j * omega * c_lo)
        c_hi = np.imag(1 / z_hi - 1 / (near + 9 * r_unit)) / omega
    if not (c_lo > 0 and c_hi > 0):
        raise MeasurementError(f"the tap impedances give no positive shunt capacitors (C_LO {c_lo:.3g} F, C_HI {c_hi:.3g} F)")
    return float(c_lo), float(c_hi)


def network(folder, header, netlist):
    deck = write_deck("network", folder / "network", {"include": includes(header, netlist)})
    figures = simulate(deck, ["r_force_lo", "r_force_hi", "r_sense_lo", "r_sense_hi", "r_tap_lo", "r_tap_hi", "r_out",
                              "z_tap_lo_re", "z_tap_lo_im", "z_tap_hi_re", "z_tap_hi_im"])
    r_unit = figures["r_tap_lo"]
    z_lo = complex(figures["z_tap_lo_re"], figures["z_tap_lo_im"])
    z_hi = complex(figures["z_tap_hi_re"], figures["z_tap_hi_im"])
    c_lo, c_hi = shunt_capacitors(r_unit, z_lo, z_hi)
    return figures, r_unit, c_lo, c_hi


# ------------------------------------------------ unit spread
STRIP = re.compile(r"^\s*(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__res_high_po\S*)\s+(.*)$", re.IGNORECASE)


def unit_strip(netlist):
    """Model and geometry of the string's half strips: the most common res_high_po of the
    netlist that the bench simulates (the extracted core's, once it is drawn)."""
    strips = {}
    for line in Path(netlist).read_text().splitlines():
        match = STRIP.match(line.split("$")[0])
        if match:
            key = (match.group(5), " ".join(sorted(match.group(6).split())))
            strips[key] = strips.get(key, 0) + 1
    if not strips:
        raise MeasurementError(f"{netlist} holds no res_high_po strip")
    (device, geometry), count = max(strips.items(), key=lambda item: item[1])
    if count < 20:
        raise MeasurementError(f"{netlist}: the most common strip ({device} {geometry}) appears {count} times, not 20 or more")
    return device, geometry


def mismatch_header(header, folder):
    """The corner's header with the kit's mismatch switched on and a fixed seed."""
    text = Path(header).read_text()
    text, switches = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)\S+", r"\g<1>1", text)
    text, seeds = re.subn(r"(?im)^(\.option.*\bseed\s*=\s*)\d+", rf"\g<1>{UNIT_SEED}", text)
    if switches != 1 or seeds != 1:
        raise MeasurementError(f"{header}: expected one MC_MM_SWITCH and one seed line, found {switches} and {seeds}")
    path = folder / "header_mismatch.spice"
    path.write_text(text)
    return path


def unit(folder, header, netlist):
    folder = folder / "unit"
    folder.mkdir(parents=True, exist_ok=True)
    device, geometry = unit_strip(netlist)
    lines, prints = [], []
    for index in range(UNITS):
        lines.append(f"Vunit{index}  u{index}  0  1")
        lines.append(f"XRa{index}  u{index}  m{index}  0  {device}  {geometry}")
        lines.append(f"XRb{index}  m{index}  0  0  {device}  {geometry}")
        prints.append(f"let g{index} = -i(vunit{index})\necho \"g{index} = $&g{index}\"")
    fields = {"include": f".include {mismatch_header(header, folder)}", "units": "\n".join(lines), "prints": "\n".join(prints)}
    deck = write_deck("unit", folder, fields)
    figures = simulate(deck, [f"g{index}" for index in range(UNITS)])
    resistance = 1 / np.array([figures[f"g{index}"] for index in range(UNITS)])
    sigma = float(np.std(resistance, ddof=1) / np.mean(resistance))
    if not sigma > 0:
        raise MeasurementError(f"{deck}: the units do not vary, so the kit's mismatch models are not in use")
    return {"unit_mean_ohm": float(np.mean(resistance)), "unit_sigma_pct": sigma * 100}, sigma, device, geometry


# ------------------------------------------------ front end noise
def frontend_noise(folder, header, netlist, range_hi, lcoil):
    fields = {"include": includes(header, netlist, "pura") + "\n" + controller(), "range_hi": str(range_hi),
              "lcoil": str(lcoil)}
    deck = write_deck("noise", folder / f"noise_{range_hi}_{lcoil}", fields)
    figures = simulate(deck, ["icell_ua"])
    reference_alive(figures, ["icell_ua"], deck)
    frequency, density = spectrum(deck.parent / "noise.dat")
    return integrate(frequency, density)


# ------------------------------------------------ bench
def case_name(range_hi, lcoil):
    return f"{'hi' if range_hi else 'lo'}_{round(lcoil * 1000)}mh"


def temperature_suffix(temperature, own):
    return "" if temperature == own else f"_{temperature:g}c"


def temperatures(corner, own):
    """The corner's own temperature first, then the others at which the noise rows judge it."""
    return [own, *(other for other in NOISE_TEMPERATURES.get(corner, ()) if other != own)]


def temperature_header(header, folder, temperature):
    """The corner's header moved to another temperature."""
    text, count = re.subn(r"(?im)^\.temp\s+\S+", f".temp {temperature:g}", Path(header).read_text())
    if count != 1:
        raise MeasurementError(f"{header}: expected one .temp line, found {count}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(text)
    return path


def fit(folder, header, netlist, temperature):
    """Model parameters from the block simulations at one temperature, and their figures."""
    ota_figures, white, corner, slope = ota(folder, header, netlist)
    network_figures, r_unit, c_lo, c_hi = network(folder, header, netlist)
    unit_figures, sigma, device, geometry = unit(folder, header, netlist)
    print(f"unit strip at {temperature:g} C: {device} {geometry}, {UNITS} units of two strips, seed {UNIT_SEED}")

    parameters = model.Parameters(
        temp_c=temperature,
        ota_a0_lo=ota_figures["a0_lo"], ota_a0_hi=ota_figures["a0_hi"],
        ota_gbw_lo_hz=ota_figures["gbw_lo_hz"], ota_gbw_hi_hz=ota_figures["gbw_hi_hz"],
        ota_en_white=white, ota_flicker_corner_hz=corner, ota_flicker_slope=slope,
        r_unit=r_unit, unit_sigma=sigma,
        r_force_lo=network_figures["r_force_lo"], r_force_hi=network_figures["r_force_hi"],
        r_sense_lo=network_figures["r_sense_lo"], r_sense_hi=network_figures["r_sense_hi"],
        r_out=network_figures["r_out"], c_lo=c_lo, c_hi=c_hi)
    model.write_parameters(parameters, folder / "parameters.txt")
    return parameters, ota_figures | network_figures | unit_figures


def compare(folder, header, netlist, parameters, suffix):
    """{figure: value} of the model against the front end's .noise in every case, and the errors in dB."""
    printed, errors = {}, []
    for range_hi, lcoil in CASES:
        simulated = frontend_noise(folder, header, netlist, range_hi, lcoil)
        modelled = model.integrated_noise(parameters, range_hi, lcoil)
        error = 20 * np.log10(modelled / simulated)
        name = case_name(range_hi, lcoil) + suffix
        printed |= {f"vn_{name}_uv": simulated * 1e6, f"vn_model_{name}_uv": modelled * 1e6, f"noise_err_{name}_db": error}
        errors.append(abs(error))
    return printed, errors


def run(folder, header, netlist, corner, own):
    printed, errors = {}, []
    for temperature in temperatures(corner, own):
        suffix = temperature_suffix(temperature, own)
        place, deck_header = folder, header
        if suffix:
            place = folder / f"temp{suffix}"
            deck_header = temperature_header(header, place, temperature)

        parameters, block_figures = fit(place, deck_header, netlist, temperature)
        if not suffix:
            printed |= block_figures | vars(parameters)
            for lcoil in (min(model.COILS), max(model.COILS)):
                for term, value in model.ratio_budget(parameters, lcoil).items():
                    printed[f"ratio_{term.replace(' ', '_')}_{round(lcoil * 1000)}mh_db"] = value
            printed["ratio_budget_db"] = model.ratio_budget_db(parameters)
        else:
            printed[f"ratio_budget{suffix}_db"] = model.ratio_budget_db(parameters)

        compared, found = compare(place, deck_header, netlist, parameters, suffix)
        printed |= compared
        errors += found

    printed["noise_err_db"] = max(errors)
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")


# ------------------------------------------------ summary
SUFFIX = re.compile(r"^noise_err_(?:lo|hi)_\d+mh(_-?[\d.]+c)?_db$")


def summary(out):
    """Tables of the model bench runs under a signoff sim output folder."""
    runs = sorted(path for path in (Path(out) / "spec" / "model").glob("*") if path.is_dir())
    if not runs:
        raise MeasurementError(f"{out} holds no run of the model bench")
    for folder in runs:
        figures = read_run(folder)
        suffixes = sorted({match.group(1) or "" for match in map(SUFFIX.match, figures) if match})
        needed = ["noise_err_db", "ratio_budget_db"] + [f"{kind}_{case_name(*case)}{suffix}_uv" for case in CASES
                                                        for kind in ("vn", "vn_model") for suffix in suffixes or [""]]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise MeasurementError(f"{folder}/command.log has no {', '.join(missing)}")
        parameters = model.read_parameters(folder / "parameters.txt")

        print(f"model bench, {folder.name} ({folder})")
        for name, value in vars(parameters).items():
            print(f"  {name:<24}{value:.5g}")
        print(f"  {'range':<8}{'coil':>6}{'temp':>7}{'transistors':>14}{'model':>10}{'error':>9}")
        for suffix in suffixes:
            temperature = f"{suffix[1:-1]} C" if suffix else f"{parameters.temp_c:g} C"
            for range_hi, lcoil in CASES:
                name = case_name(range_hi, lcoil) + suffix
                simulated, modelled = figures[f"vn_{name}_uv"], figures[f"vn_model_{name}_uv"]
                error = 20 * np.log10(modelled / simulated)
                print(f"  {'60k' if range_hi else '6k':<8}{lcoil:>4.1f} H{temperature:>7}{simulated:>11.3f} uVrms"
                      f"{modelled:>7.3f} uVrms{error:>+7.3f} dB")
        print(f"  noise_err_db    = {figures['noise_err_db']:.3f} dB (the specification's limit: 1 dB)")
        print(f"  ratio_budget_db = {figures['ratio_budget_db']:.3f} dB (the specification's limit: 0.3 dB)")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["--summary"] and len(argv) == 2:
            summary(argv[1])
            return 0
        if argv:
            raise MeasurementError(f"unknown arguments {' '.join(argv)}: use no argument, or --summary OUT")
        run(run_folder(), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"), environment("SIGNOFF_CORNER"),
            parameter("temp"))
    except (MeasurementError, model.ParameterError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
