# ----------------------------------------------------------------------------
# test_overload.py  Overload recovery on synthetic burst runs
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from pura import overload, settle
from conftest import write_table

TIME = np.arange(0, overload.END + 0.5e-6, 1e-6)
TONE = settle.FULL_SCALE * np.sin(2 * np.pi * 1e3 * TIME)
BAND = settle.BAND * settle.FULL_SCALE
START, STOP = overload.BURST


def burst_run(folder, tail=0.3, tau=450e-6, extra=0.0, current=-45e-6, time=TIME):
    """Full-scale tone, 20 times that in the burst, then a decaying offset of tail volts."""
    tone = settle.FULL_SCALE * np.sin(2 * np.pi * 1e3 * time)
    inside = (time >= START) & (time < STOP)
    after = time >= STOP
    output = np.where(inside, 20 * tone, tone)
    output = output + np.where(after, tail * np.exp(-np.clip(time - STOP, 0, None) / tau), 0.0)
    output = output + extra * np.sin(2 * np.pi * 1.25e3 * time) * after
    write_table(folder / "overload.dat", {"time": time, "v(out)": 0.6 + output, "v(vref)": np.full_like(time, 0.6),
                                          "i(vcell)": np.full_like(time, current)})


def expected(tail, tau):
    # The tail against itself one period later: tail exp(-t/tau) (1 - exp(-T/tau))
    return tau * np.log(tail * (1 - np.exp(-settle.PERIOD / tau)) / BAND)


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


@pytest.mark.parametrize("tau", [250e-6, 450e-6])
def test_tail_after_burst(run_dir, capsys, tau):
    burst_run(run_dir, tau=tau)
    assert overload.main() == 0
    found = printed(capsys)
    assert float(found["t_recover_us"]) == pytest.approx(expected(0.3, tau) * 1e6, abs=2)
    assert float(found["v_peak_mv"]) == pytest.approx(20 * settle.FULL_SCALE * 1e3, rel=1e-4)
    assert float(found["icell_ua"]) == pytest.approx(45.0)


def test_negative_tail_alike(run_dir, capsys):
    burst_run(run_dir, tail=0.3)
    overload.main()
    up = printed(capsys)["t_recover_us"]
    burst_run(run_dir, tail=-0.3)
    overload.main()
    assert printed(capsys)["t_recover_us"] == up


def test_clean_burst_recovers_at_once(run_dir, capsys):
    burst_run(run_dir, tail=0.0)
    assert overload.main() == 0
    assert float(printed(capsys)["t_recover_us"]) == 0.0


def test_tone_that_never_settles(run_dir, capsys):
    burst_run(run_dir, tail=0.0, extra=0.005)
    assert overload.main() == 1
    assert "not settled" in capsys.readouterr().err


def test_slow_tail_is_not_settled(run_dir, capsys):
    burst_run(run_dir, tau=2e-3)
    assert overload.main() == 1
    assert "not settled" in capsys.readouterr().err


def test_run_too_short(run_dir, capsys):
    burst_run(run_dir, time=TIME[TIME <= 9e-3])
    assert overload.main() == 1
    assert "window" in capsys.readouterr().err


def test_dead_reference(run_dir, capsys):
    burst_run(run_dir, current=-0.2e-6)
    assert overload.main() == 1
    captured = capsys.readouterr()
    assert "icell_ua = 0.2" in captured.out
    assert "t_recover_us" not in captured.out and "v_peak_mv" not in captured.out
    assert "zero-current" in captured.err


def test_missing_run(run_dir, capsys):
    assert overload.main() == 1
    assert "missing" in capsys.readouterr().err
