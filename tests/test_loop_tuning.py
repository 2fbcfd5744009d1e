import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import loop  # noqa: E402
from simrun.spice import SimError  # noqa: E402

T_REF = 2e-9


def vcdl(band, vctrl):
    """A VCDL that follows the tail law, 17.3 units at T_ref, with a curve in vctrl."""
    current = (10 + band) * (1 + 0.6 * (vctrl - 0.6) + 2.0 * (vctrl - 0.6) ** 2)
    return T_REF * 17.3 / current


def ring(trim, vctrl):
    return 3.0e9 * (1 + 0.003 * (trim - 19)) * (1 + 0.5 * (vctrl - 0.63))


def fake_runs(calls, extends=True):
    def tune_run(corner, netlist, folder, band, trim, vctrl, tstop, bias, extend=None):
        delay = vcdl(band, vctrl)
        end = tstop
        if extend is not None and extends and abs(delay - T_REF) < loop.LOCK_TOLERANCE + loop.LOCK_MARGIN:
            end = extend
        calls.append((Path(folder).name, tstop, extend, end))
        freq = ring(trim, vctrl) if end >= loop.RING_TIME else float("nan")
        return delay, float("nan"), freq, end
    return tune_run


def test_only_the_locked_step_runs_on_to_measure_the_ring(monkeypatch):
    calls = []
    monkeypatch.setattr(loop, "tune_run", fake_runs(calls))
    band, trim, vlock = loop.choose_codes(None, None, Path("work"), lambda text: None, [])
    assert band == 7
    assert abs(vcdl(band, vlock) - T_REF) < loop.LOCK_TOLERANCE
    # ring 0.3 % a code, on time at code 19 and 0.63 V, moves by 0.5 a volt
    assert trim == round(19 + (1 / (1 + 0.5 * (vlock - 0.63)) - 1) / 0.003)
    steps = [call for call in calls if call[0].startswith("lock16")]
    assert len(steps) >= 2
    assert all(end == loop.VCDL_TIME for _, _, _, end in steps[:-1])
    assert steps[-1][3] == loop.RING_TIME
    assert all(tstop == loop.VCDL_TIME for name, tstop, _, _ in calls if name != "lock24")


def test_a_locked_step_that_stopped_short_fails(monkeypatch):
    monkeypatch.setattr(loop, "tune_run", fake_runs([], extends=False))
    with pytest.raises(SimError, match="ended it"):
        loop.choose_codes(None, None, Path("work"), lambda text: None, [])


def test_lock_lines_test_the_first_edge_before_going_on():
    assert loop.lock_lines(3.3e-9, None) == [f"tran 1p 3.3e-09 0 {loop.STEP}"]
    lines = loop.lock_lines(3.3e-9, 12e-9)
    assert lines[0] == "stop when time > 3.3e-09" and lines[1].startswith("tran 1p 1.2e-08 ")
    test = next(line for line in lines if line.startswith("if "))
    assert float(test.split("<")[1]) == pytest.approx(loop.LOCK_TOLERANCE + loop.LOCK_MARGIN)
    assert lines[lines.index(test) + 2] == "resume" and lines[-1] == "end"
