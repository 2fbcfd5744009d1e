import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError  # noqa: E402
from simrun import loop_decks, settle_gate  # noqa: E402
from simrun.spice import SimError  # noqa: E402

T_REF = loop_decks.T_REF


def decide(errors, cycles=40):
    return settle_gate.decision(np.asarray(errors), cycles, every=2, skip=2, tolerance=0.2, drop=3)


# GATE

def test_gate_goes_on_while_unsettled_and_stops_once_settled():
    n = np.arange(40)
    errors = 0.5 + 30.0 * 0.93 ** n
    assert decide(errors[:8]) == (True, 10)
    going, cycles = decide(errors[:16])
    assert not going and cycles == 16


def test_gate_stops_at_the_cap_on_a_constant_fall():
    errors = 30.0 - 1.1 * np.arange(40)
    assert decide(errors[:20]) == (True, 22)
    assert decide(errors[:39]) == (True, 40)
    assert decide(errors) == (False, 40)


def test_gate_file_reads_back():
    text = settle_gate.raw_text(True, 12.5e-9)
    values = text.split("Values:\n")[1].split()
    assert values == ["0", "1", "1.25e-08"]
    assert "\tgoing\t" in text and "\tnext\t" in text


def test_gate_lines_stop_before_the_run_and_resume_only_when_going():
    lines = loop_decks.gate_lines("python3 gate.py", [loop_decks.checkpoint_time(12)])
    assert lines[0].startswith("stop when time > ") and lines[1] == "{analysis}"
    assert float(lines[0].split(">")[1]) == pytest.approx(loop_decks.REF_DELAY + 12.5 * T_REF)
    test = lines.index("if $going > 0.5")
    assert lines[test + 1:test + 4] == ["delete all", "stop when time > $next", "resume"]
    assert lines.index("shell python3 gate.py") < lines.index("load gate.raw") < test


# SETTLING DATA

def settle_file(path, errors, stop):
    """A wrdata file of the settling run: D0 rising at each reference edge, tap 36 one period plus the error later."""
    t = np.arange(0.0, stop, 1e-12)
    d0_edges = loop_decks.REF_DELAY + 0.1e-9 + np.arange(len(errors) + 2) * T_REF
    tap_edges = d0_edges[:len(errors)] + T_REF + np.asarray(errors)

    def square(edges):
        # 20 ps ramps, so that the crossings interpolate exactly
        wave = np.full_like(t, -0.3)
        for edge in edges:
            near = (t >= edge - T_REF / 4) & (t < edge + 3 * T_REF / 4)
            rise = np.clip((t[near] - edge) / 20e-12 + 0.5, 0, 1)
            fall = np.clip((edge + T_REF / 2 - t[near]) / 20e-12 + 0.5, 0, 1)
            wave[near] = -0.3 + 0.6 * np.minimum(rise, fall)
        return wave

    vctrl = 0.55 + 1e-3 * t / T_REF
    rows = np.column_stack((t, square(d0_edges), square(tap_edges), vctrl))
    header = "time v(d0_p)-v(d0_n) v(c36_p)-v(c36_n) v(vctrl)"
    np.savetxt(path, rows[::2], header=header, comments="")
    return path


def test_settle_errors_keep_sign_and_count_complete_cycles(tmp_path):
    errors = np.array([30e-12, 20e-12, -5e-12, -12e-12, 4e-12])
    path = settle_file(tmp_path / "settle.txt", errors, loop_decks.checkpoint_time(4))
    found, vctrl = loop_decks.settle_errors(path)
    assert found * 1e12 == pytest.approx(errors[:4] * 1e12, abs=0.01)
    assert vctrl[1] - vctrl[0] == pytest.approx(1e-3, rel=1e-3)


def test_settle_errors_refuse_a_run_with_no_cycle(tmp_path):
    path = tmp_path / "settle.txt"
    path.write_text("time v(d0_p)-v(d0_n) v(c36_p)-v(c36_n) v(vctrl)\n0 -0.3 -0.3 0.55\n1e-10 -0.3 -0.3 0.55\n")
    with pytest.raises((SimError, MeasureError)):
        loop_decks.settle_errors(path)
    path.write_text("time v(d0_p)-v(d0_n)\n0 -0.3\n")
    with pytest.raises((SimError, MeasureError)):
        loop_decks.settle_errors(path)


def test_gate_stops_the_run_when_it_cannot_read_the_data(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "settle.txt").write_text("time v(d0_p)-v(d0_n)\n0 x\n")
    monkeypatch.setattr(sys, "argv", ["settle_gate.py", "--cycles", "40", "--every", "2", "--skip", "10",
                                      "--tolerance", "0.2", "--drop", "3"])
    settle_gate.main()
    values = (tmp_path / "gate.raw").read_text().split("Values:\n")[1].split()
    assert values[1] == "0"
    assert float(values[2]) == pytest.approx(loop_decks.checkpoint_time(40))


# MODEL CELL IN THE SETTLING DECK

def test_settling_deck_takes_the_model_cell_only_when_asked():
    plain = "\n".join(loop_decks.vcdl_lines(1.2))
    modelled = "\n".join(loop_decks.vcdl_lines(1.2, 32.3e-15))
    assert "vcdl_model" not in plain and " vcdl\n" in plain + "\n"
    assert " swref vcdl_model" in modelled and "cnode=3.23e-14" in modelled
    # the cells that drive or feed a tap selector stay on transistors
    assert {1, 29, 30, 35, 36}.isdisjoint(loop_decks.MODEL_CELLS) and len(loop_decks.MODEL_CELLS) == 31
