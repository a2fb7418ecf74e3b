# ----------------------------------------------------------------------------
# modes.py  Switch times and counts of the automatic range benches
# ----------------------------------------------------------------------------

import sys

import numpy as np

from . import settle, spectrum
from .wrdata import MeasurementError, cell_current_ua, column, post_step, read, require_alive

CLOCK = 32768.0
REMAINING = 16          # edges from the load to the release, set by the event model
TONE = 1e3
SELECT = "v(xdut.sel_hi)"
ATTACK = "v(xdut.att)"
RELEASE = "v(xdut.rel)"


def crossings(time, signal, level, rising, start=0.0):
    """Interpolated times after start at which signal crosses level upwards (rising) or downwards."""
    above = signal > level
    turns = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in turns:
        if above[index + 1] != rising:
            continue
        t0, t1 = time[index], time[index + 1]
        v0, v1 = signal[index], signal[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= start:
            found.append(float(moment))
    return found


def mean_over(time, signal, start, periods=1, frequency=TONE):
    """Mean of signal over whole periods of the tone from start, its DC level."""
    end = start + periods / frequency
    if start < time[0] or end > time[-1]:
        raise MeasurementError(f"the run ({time[0]:.4g} s to {time[-1]:.4g} s) does not hold {start:.4g} s to {end:.4g} s")
    instants = np.linspace(start, end, 2001)
    return float(np.trapezoid(np.interp(instants, time, signal), instants) / (end - start))


class Run:
    """Columns of one modes run, with the rail and the alive check."""

    def __init__(self, path):
        table = read(path)
        self.table, self.path = table, path
        self.time = column(table, "time", path.name)
        self.rail = float(np.median(column(table, "v(vdd)", path.name)))
        self.output = column(table, "v(out)", path.name) - column(table, "v(vref)", path.name)
        self.select = column(table, SELECT, path.name)
        self.attack = column(table, ATTACK, path.name)
        self.release = column(table, RELEASE, path.name)
        self.cell = column(table, "i(vcell)", path.name)
        self.figures = {"icell_ua": cell_current_ua(np.mean(self.cell[self.time >= self.time[-1] / 2]))}
        require_alive(self.figures, "icell_ua", path.name)

    def edges(self, signal, rising, start=0.0):
        return crossings(self.time, signal, self.rail / 2, rising, start)


def attack(run, start):
    """Cycles from the first attack peak after start (the controller's hand-over by AUTO) to the
    switch into 6 kOhm, and the step of the output's DC level across the switch."""
    peaks = run.edges(run.attack, True, start)
    if not peaks:
        raise MeasurementError(f"{run.path.name}: no attack peak after {start * 1e3:.4g} ms")
    switches = run.edges(run.select, False, peaks[0])
    if not switches:
        raise MeasurementError(f"{run.path.name}: the range did not switch after the peak at {peaks[0] * 1e3:.4g} ms")
    before = mean_over(run.time, run.output, peaks[0] - 1 / TONE)
    after = mean_over(run.time, run.output, switches[0] + 1 / TONE)
    return run.figures | {"t_peak_ms": peaks[0] * 1e3, "t_switch_ms": switches[0] * 1e3,
                          "attack_cycles": (switches[0] - peaks[0]) * CLOCK,
                          "out_step_mv": (after - before) * 1e3}


def release(run, preload, remaining):
    """Cycles from the preloaded count to the switch into 60 kOhm, less the count left."""
    switches = run.edges(run.select, True, preload)
    if not switches:
        raise MeasurementError(f"{run.path.name}: the range did not return to 60 kOhm after {preload * 1e3:.4g} ms")
    peaks = run.edges(run.release, True, preload)
    early = [moment for moment in peaks if moment < switches[0]]
    cycles = (switches[0] - preload) * CLOCK
    return run.figures | {"t_switch_ms": switches[0] * 1e3, "release_cycles": cycles,
                          "hold_error_cycles": cycles - remaining, "release_peaks": float(len(early))}


def hold(run, start):
    """Range switches after start, which a steady tone between VR and VA must not cause."""
    moves = run.edges(run.select, True, start) + run.edges(run.select, False, start)
    return run.figures | {"switches": float(len(moves))}


def reattack(run, start):
    """Attacks after the release into 60 kOhm that follows start."""
    returns = run.edges(run.select, True, start)
    if not returns:
        raise MeasurementError(f"{run.path.name}: no release into 60 kOhm after {start * 1e3:.4g} ms")
    attacks = run.edges(run.select, False, returns[0])
    peaks = run.edges(run.attack, True, returns[0])
    return run.figures | {"t_release_ms": returns[0] * 1e3, "attacks": float(len(attacks)),
                          "attack_peaks": float(len(peaks))}


def turn_on(run, enable, periods=5):
    """The range must stay at 6 kOhm from EN, and the output's THD over the last periods."""
    high = run.select[run.time >= enable] > run.rail / 2
    start = run.time[-1] * (1 - 1e-9) - periods / TONE
    output = spectrum.harmonics(spectrum.resample(run.time, run.output, start, periods, TONE), periods)
    return run.figures | {"sel_hi_high": float(np.any(high)), "thd_pct": spectrum.thd(output) * 100,
                          "vout_mvpk": abs(output[1]) * 1e3}


def wake(run, enable, band=0.01 * settle.FULL_SCALE, supply_band=0.05):
    """Time from EN to the last instant at which the supply current is outside supply_band of
    its settled value, and to the output's settling within band of full scale."""
    after = run.time >= enable
    final = np.mean(run.cell[run.time >= run.time[-1] - 1 / TONE])
    outside = np.nonzero(after & (np.abs(run.cell - final) > supply_band * abs(final)))[0]
    supply = float(run.time[outside[-1]] - enable) if len(outside) else 0.0
    output = settle.settling_time(run.time, run.output, enable, run.time[-1], band)
    return run.figures | {"t_supply_us": supply * 1e6, "t_out_ms": output * 1e3}


def first_rise(run, name, start=0.0):
    """First rising edge of a pin's column after start."""
    rises = run.edges(column(run.table, name, run.path.name), True, start)
    if not rises:
        raise MeasurementError(f"{run.path.name}: {name} never rises after {start * 1e3:.4g} ms")
    return rises[0]


def load_edge(run):
    """The clock edge at which LOAD starts the hold counter near its end."""
    return first_rise(run, "v(clk)", first_rise(run, "v(ctl_load)"))


def measure(folder, kind):
    run = Run(folder / "modes.dat")
    if kind == "attack":
        return attack(run, first_rise(run, "v(auto)"))
    if kind == "release":
        return release(run, load_edge(run), REMAINING)
    if kind == "hold":
        # The 6 kOhm case loads the counter; the 60 kOhm case hands over by AUTO
        loads = run.edges(column(run.table, "v(ctl_load)", run.path.name), True)
        return hold(run, load_edge(run) if loads else first_rise(run, "v(auto)"))
    if kind == "reattack":
        return reattack(run, load_edge(run))
    if kind == "turnon":
        return turn_on(run, first_rise(run, "v(en)"))
    if kind == "wake":
        return wake(run, first_rise(run, "v(en)"))
    raise MeasurementError(f"no modes bench called {kind!r}")


def main():
    if len(sys.argv) != 2:
        print("usage: python3 -m pura.modes attack|release|hold|reattack|turnon|wake", file=sys.stderr)
        return 2
    return post_step(lambda folder: measure(folder, sys.argv[1]))


if __name__ == "__main__":
    sys.exit(main())
