# ----------------------------------------------------------------------------
# model.py  Small-signal model of transimpedance, noise and ratio
# ----------------------------------------------------------------------------

import dataclasses
import math
import sys
from pathlib import Path

import numpy as np

from .noise import integrate

R_COIL      = 2e3
C_PAD       = 20e-12
R_LOAD      = 50e3
C_LOAD      = 5e-12
BAND        = (100.0, 10e3)
COILS       = np.linspace(0.5, 0.9, 9)
BOLTZMANN   = 1.380649e-23
REFERENCE   = 1e3            # Hz, where transimpedance and ratio are read
NOISE_GRID  = 40             # points a decade, as the noise bench
FLAT_GRID   = 50             # points a decade, as the ac bench
BENCH_COILS = (0.5, 0.9)     # H, the coils that main prints

SOURCES = ("ota", "string", "force gate", "sense gate and output resistor", "load")
SHORT   = {"ota": "ota", "string": "string", "force gate": "force",
           "sense gate and output resistor": "sense", "load": "load"}


# ---------------------------------------------------------------- parameters

class ParameterError(ValueError):
    """A parameters file or a noise fit that the model can't use."""


@dataclasses.dataclass(frozen=True)
class Parameters:
    temp_c:                float
    ota_a0_lo:             float
    ota_a0_hi:             float
    ota_gbw_lo_hz:         float
    ota_gbw_hi_hz:         float
    ota_en_white:          float
    ota_flicker_corner_hz: float
    ota_flicker_slope:     float
    r_unit:                float
    unit_sigma:            float
    r_force_lo:            float
    r_force_hi:            float
    r_sense_lo:            float
    r_sense_hi:            float
    r_out:                 float
    c_lo:                  float
    c_hi:                  float


NAMES = tuple(field.name for field in dataclasses.fields(Parameters))
NON_NEGATIVE = ("unit_sigma", "c_lo", "c_hi")


def _check(name, value, where):
    """Raise unless value is finite and inside the physical range of name."""
    if not math.isfinite(value):
        raise ParameterError(f"{where}: {name} = {value!r} is not finite")
    if name == "temp_c":
        if not -273.15 < value <= 200:
            raise ParameterError(f"{where}: temp_c = {value!r} lies outside -273.15 C to 200 C")
    elif name in NON_NEGATIVE:
        if value < 0:
            raise ParameterError(f"{where}: {name} = {value!r} is negative")
    elif value <= 0:
        raise ParameterError(f"{where}: {name} = {value!r} is not positive")


def parse_parameters(text, source="<text>"):
    """Parameters from 'name = value' lines; '#' starts a comment."""
    values, lines = {}, {}
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        where = f"{source}, line {number}"
        name, equals, value = (part.strip() for part in line.partition("="))
        if not equals or not name:
            raise ParameterError(f"{where}: expected 'name = value', found {line!r}")
        if name not in NAMES:
            raise ParameterError(f"{where}: {name} is not a parameter of the model")
        if name in values:
            raise ParameterError(f"{where}: {name} is repeated (first set on line {lines[name]})")
        try:
            number_value = float(value)
        except ValueError:
            raise ParameterError(f"{where}: {name} = {value!r} is not a number") from None
        _check(name, number_value, where)
        values[name], lines[name] = number_value, number

    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ParameterError(f"{source}: no line sets {', '.join(missing)}")
    return Parameters(**values)


def read_parameters(path):
    """Parameters from a file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: can't be read ({error})") from None
    return parse_parameters(text, str(path))


def write_parameters(parameters, path):
    """Write parameters in the format that read_parameters takes."""
    width = max(len(name) for name in NAMES)
    lines = []
    for name in NAMES:
        value = float(getattr(parameters, name))
        _check(name, value, str(path))
        lines.append(f"{name:<{width}} = {value!r}")
    Path(path).write_text("\n".join(lines) + "\n")


# ---------------------------------------------------------------- circuit

def _high(range_hi):
    if range_hi not in (0, 1):
        raise ValueError(f"range_hi must be 0 or 1, not {range_hi!r}")
    return bool(range_hi)


def open_loop_gain(p, range_hi, frequency):
    """OTA gain A(f) with the load of the range, one pole."""
    a0, gbw = (p.ota_a0_hi, p.ota_gbw_hi_hz) if _high(range_hi) else (p.ota_a0_lo, p.ota_gbw_lo_hz)
    return a0 / (1 + 1j * np.asarray(frequency, dtype=float) * a0 / gbw)


def feedback_impedance(p, range_hi, frequency):
    """Impedance from TIN to the selected tap."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    first = p.r_unit / (1 + s * p.c_lo * p.r_unit)
    if _high(range_hi):
        return 1 / (1 / (first + 9 * p.r_unit) + s * p.c_hi)

    # Written as admittances, so a shunt capacitor of zero is an open circuit
    return 1 / (1 / first + s * p.c_hi / (1 + s * p.c_hi * 9 * p.r_unit))


def _solve(p, range_hi, lcoil, frequency, gain):
    """Node voltages and branch currents, shape (points, 5, 6), for a unit of each source.

    Unknowns are V(TIN), V(tap), V(OUT), the force gate's current into the tap and the
    sense path's current out of it. Sources are the coil EMF, then SOURCES in order."""
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    s = 2j * np.pi * frequency
    zero = np.zeros_like(s)
    one = zero + 1
    gain = zero + gain
    high = _high(range_hi)

    y_coil = 1 / (R_COIL + s * lcoil)
    y_pad = s * C_PAD
    y_feedback = 1 / feedback_impedance(p, range_hi, frequency)
    y_load = 1 / R_LOAD + s * C_LOAD
    r_force = zero + (p.r_force_hi if high else p.r_force_lo)
    r_path = zero + (p.r_sense_hi if high else p.r_sense_lo) + p.r_out

    # V(TIN)                          V(tap)       V(OUT)   I(force)  I(sense)
    system = np.array([
        [y_coil + y_pad + y_feedback, -y_feedback, zero,    zero,     zero   ],    # KCL at TIN
        [-y_feedback,                 y_feedback,  zero,    -one,     one    ],    # KCL at the tap
        [zero,                        zero,        y_load,  zero,     -one   ],    # KCL at OUT
        [gain,                        one,         zero,    r_force,  zero   ],    # force gate
        [zero,                        one,         -one,    zero,     -r_path],    # sense path
    ])

    # coil   ota   string  force  sense  load
    sources = np.array([
        [y_coil, zero, -one,   zero,  zero,  zero],                                # TIN
        [zero,   zero, one,    zero,  zero,  zero],                                # tap
        [zero,   zero, zero,   zero,  zero,  -one],                                # OUT
        [zero,   gain, zero,   one,   zero,  zero],                                # force gate
        [zero,   zero, zero,   zero,  -one,  zero],                                # sense path
    ])
    return np.linalg.solve(np.moveaxis(system, -1, 0), np.moveaxis(sources, -1, 0))


def transimpedance(p, range_hi, lcoil, frequency):
    """V(OUT) over the coil current, complex and inverting."""
    shape = np.shape(frequency)
    response = _solve(p, range_hi, lcoil, frequency, open_loop_gain(p, range_hi, frequency))
    coil = response[:, :, 0]
    s = 2j * np.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
    current = (1 - coil[:, 0]) / (R_COIL + s * lcoil)
    return (coil[:, 2] / current).reshape(shape)


def loop_gain(p, range_hi, lcoil, frequency):
    """Loop gain broken at the OTA output, positive at low frequency."""
    shape = np.shape(frequency)
    gain = open_loop_gain(p, range_hi, frequency)
    response = _solve(p, range_hi, lcoil, frequency, 0.0)
    return (np.atleast_1d(gain) * response[:, 0, 3]).reshape(shape)


def noise_sources(p, range_hi, lcoil, frequency):
    """{source: output noise power density (V^2/Hz)} at OUT."""
    shape = np.shape(frequency)
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    response = _solve(p, range_hi, lcoil, frequency, open_loop_gain(p, range_hi, frequency))
    thermal = 4 * BOLTZMANN * (p.temp_c + 273.15)
    high = _high(range_hi)
    flat = np.ones_like(frequency)
    densities = (
        p.ota_en_white ** 2 * (1 + (p.ota_flicker_corner_hz / frequency) ** p.ota_flicker_slope),
        thermal * np.real(1 / feedback_impedance(p, range_hi, frequency)),
        thermal * (p.r_force_hi if high else p.r_force_lo) * flat,
        thermal * ((p.r_sense_hi if high else p.r_sense_lo) + p.r_out) * flat,
        thermal / R_LOAD * flat,
    )
    return {name: (np.abs(response[:, 2, index + 1]) ** 2 * density).reshape(shape)
            for index, (name, density) in enumerate(zip(SOURCES, densities))}


def output_noise_density(p, range_hi, lcoil, frequency):
    """Output noise density at OUT, V/rtHz."""
    return np.sqrt(sum(noise_sources(p, range_hi, lcoil, frequency).values()))


# ---------------------------------------------------------------- figures

def _grid(low, high, per_decade):
    """Log grid with both band edges on it and at least per_decade points a decade."""
    if not 0 < low < high:
        raise ValueError(f"the band {low:g} Hz to {high:g} Hz is empty")
    steps = max(1, math.ceil(per_decade * math.log10(high / low) - 1e-9))
    return np.logspace(math.log10(low), math.log10(high), steps + 1)


def integrated_noise(p, range_hi, lcoil, low=BAND[0], high=BAND[1]):
    """Output noise from low to high, Vrms."""
    frequency = _grid(low, high, NOISE_GRID)
    return integrate(frequency, output_noise_density(p, range_hi, lcoil, frequency), low, high)


def noise_breakdown(p, range_hi, lcoil):
    """{source: output noise over BAND, Vrms}."""
    frequency = _grid(*BAND, NOISE_GRID)
    breakdown = {}
    for name, power in noise_sources(p, range_hi, lcoil, frequency).items():
        # A source set to zero is taken as zero, because integrate works in log power
        if not np.any(power):
            breakdown[name] = 0.0
        else:
            breakdown[name] = integrate(frequency, np.sqrt(power), *BAND)
    return breakdown


def flatness_db(p, range_hi, lcoil):
    """Largest departure of |Zt| from its 1 kHz value over BAND, dB."""
    frequency = _grid(*BAND, FLAT_GRID)
    magnitude = np.abs(transimpedance(p, range_hi, lcoil, frequency))
    reference = abs(transimpedance(p, range_hi, lcoil, REFERENCE))
    return float(np.max(np.abs(20 * np.log10(magnitude / reference))))


def ratio_error_db(p, lcoil, frequency=REFERENCE):
    """Range ratio less 20 dB, signed."""
    high = abs(transimpedance(p, 1, lcoil, frequency))
    low = abs(transimpedance(p, 0, lcoil, frequency))
    return float(20 * np.log10(high / low) - 20)


def ratio_spread_db(p):
    """Range ratio at 3 sigma of unit mismatch, dB."""
    # d ln(S/R1) = (dR2 + ... + dR10) / 10R - 0.9 dR1/R, each dRk/R of sigma u
    # var ln(S/R1) = u^2 (9 x 0.1^2 + 0.9^2) = 0.9 u^2
    return float(3 * p.unit_sigma * math.sqrt(0.9) * 20 / math.log(10))


def ratio_budget(p, lcoil):
    """{term: dB} of the range-ratio error at 1 kHz."""
    ideal_gates = dataclasses.replace(p, r_force_lo=0.0, r_force_hi=0.0, r_sense_lo=0.0, r_sense_hi=0.0)
    loop = ratio_error_db(ideal_gates, lcoil)
    systematic = ratio_error_db(p, lcoil)
    spread = ratio_spread_db(p)
    return {
        "loop gain":  loop,
        "switches":   systematic - loop,
        "systematic": systematic,
        "spread":     spread,
        "budget":     abs(systematic) + spread,
    }


def ratio_budget_db(p, lcoils=COILS):
    """Worst ratio budget over the coil sweep, dB."""
    return max(ratio_budget(p, lcoil)["budget"] for lcoil in lcoils)


def fit_ota_noise(frequencies, densities):
    """(en_white, corner_hz, slope) of en^2 = W + K f^-slope through three points."""
    frequency = np.asarray(frequencies, dtype=float)
    density = np.asarray(densities, dtype=float)
    if frequency.shape != (3,) or density.shape != (3,):
        raise ParameterError(f"the noise fit takes three points, not {frequency.size} and {density.size}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise ParameterError("the noise fit has a point that is not finite")
    if not (0 < frequency[0] < frequency[1] < frequency[2]) or np.any(density <= 0):
        raise ParameterError("the noise fit needs ascending positive frequencies and positive densities")

    power = density ** 2
    if not power[0] > power[1] > power[2]:
        raise ParameterError(f"the OTA noise {density} V/rtHz does not fall with frequency")

    # The ratio of the two drops in power rises with the slope from ln(f2/f1) / ln(f3/f2)
    # at zero, so a ratio at or under that has no positive slope and the rest is bisected.
    below, above = np.diff(np.log(frequency))
    target = math.log((power[0] - power[1]) / (power[1] - power[2]))
    if target <= math.log(below / above):
        raise ParameterError(f"the OTA noise {density} V/rtHz has no flicker part of positive slope")

    def log_ratio(slope):
        return slope * below + math.log(-math.expm1(-slope * below)) - math.log(-math.expm1(-slope * above))

    low, high = 0.0, 1.0
    for _ in range(64):
        if log_ratio(high) >= target:
            break
        low, high = high, 2 * high
    else:
        raise ParameterError(f"the OTA noise {density} V/rtHz needs a flicker slope beyond {high:g}")
    for _ in range(200):
        middle = (low + high) / 2
        low, high = (middle, high) if log_ratio(middle) < target else (low, middle)
    slope = (low + high) / 2

    flicker = (power[0] - power[1]) / (frequency[0] ** -slope - frequency[1] ** -slope)
    white = power[2] - flicker * frequency[2] ** -slope
    if white <= 0:
        raise ParameterError(f"the OTA noise {density} V/rtHz leaves a white part that is not positive")
    return math.sqrt(white), float((flicker / white) ** (1 / slope)), float(slope)


# ---------------------------------------------------------------- command

def figures(p, coils=BENCH_COILS):
    """{name: value} that main prints."""
    found = {}
    for range_hi, label in ((0, "lo"), (1, "hi")):
        for lcoil in coils:
            tag = f"{label}_{round(lcoil * 1e3)}mh"
            found[f"zt_{tag}_kohm"] = abs(transimpedance(p, range_hi, lcoil, REFERENCE)) / 1e3
            found[f"flat_{tag}_db"] = flatness_db(p, range_hi, lcoil)
            found[f"vn_{tag}_uv"] = integrated_noise(p, range_hi, lcoil) * 1e6
            for name, value in noise_breakdown(p, range_hi, lcoil).items():
                found[f"vn_{tag}_{SHORT[name]}_uv"] = value * 1e6

    budgets = [ratio_budget(p, lcoil) for lcoil in COILS]
    worst = max(budgets, key=lambda budget: budget["budget"])
    found["ratio_loop_gain_db"] = worst["loop gain"]
    found["ratio_switches_db"] = worst["switches"]
    found["ratio_systematic_db"] = worst["systematic"]
    found["ratio_spread_db"] = worst["spread"]
    found["ratio_budget_db"] = worst["budget"]
    return found


def main(argv=None):
    """python -m pura.model PARAMETERS_FILE: print the model's figures."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python -m pura.model PARAMETERS_FILE", file=sys.stderr)
        return 2
    try:
        parameters = read_parameters(argv[0])
    except ParameterError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 2
    for name, value in figures(parameters).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
