import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cell  # noqa: E402
from measure import MeasureError  # noqa: E402

NAMES = ("in_p", "in_n", "out_p", "out_n", "off", "on", "line")
VCC = 2.5


def quiet_cell():
    """Node voltages of a cell at rest, every junction reverse or at most 0.2 V forward."""
    levels = {"in_p": 2.3, "in_n": 2.3, "out_p": 2.3, "out_n": 2.3, "off": 1.2, "on": 1.6, "line": 0.85,
              "emit": 1.5, "inject": 1.6, "common": 0.7, "degen": 0.1}
    return {name: np.full(4, value) for name, value in levels.items()}


# DEVICE RULES

def test_device_rules_known_answer():
    node = quiet_cell()
    vce, vbc = cell.device_rules(node, VCC, NAMES)
    # vcc on the injection pair's bases against 2.3 V collectors, the inject node over the common one
    assert vbc == pytest.approx(0.2)
    assert vce == pytest.approx(0.9)


def test_device_rules_find_the_tail_unit():
    node = quiet_cell()
    node["line"][2] = node["common"][2] + 0.45
    node["degen"][1] = node["common"][1] - 1.5
    vce, vbc = cell.device_rules(node, VCC, NAMES)
    assert vbc == pytest.approx(0.45)
    assert vce == pytest.approx(1.5)


def test_device_rules_pick_the_worst_in_either_order():
    for first, second in ((0.30, 0.42), (0.42, 0.30)):
        node = quiet_cell()
        node["in_p"][0] = node["out_n"][0] + first    # signal pair
        node["off"][3] = node["emit"][3] + second     # steering pair
        _, vbc = cell.device_rules(node, VCC, NAMES)
        assert vbc == pytest.approx(0.42)


def test_device_rules_see_the_idle_injection_half():
    node = quiet_cell()
    node["out_p"][1] = VCC - 0.41
    _, vbc = cell.device_rules(node, VCC, NAMES)
    assert vbc == pytest.approx(0.41)


def test_device_rules_fail_on_a_missing_node_or_nan():
    node = quiet_cell()
    del node["degen"]
    with pytest.raises(KeyError):
        cell.device_rules(node, VCC, NAMES)
    node = quiet_cell()
    node["inject"][2] = np.nan
    with pytest.raises(MeasureError):
        cell.device_rules(node, VCC, NAMES)


# SELF-HEATING

def test_heating_cells_keep_self_heating_in_the_named_cells_only():
    netlist = "\n".join([".subckt delay_cell a b", "XQ1 a b c 0 npn13G2 Nx=1", ".ends delay_cell",
                         ".subckt tail_dac a b", "XQ2 a b c 0 npn13G2 Nx=1 ; unit", "XM1 a b c 0 sg13_hv_nmos", ".ends"])
    lines = cell.heating_cells(netlist, ("delay_cell",)).splitlines()
    assert lines[1] == "XQ1 a b c 0 npn13G2 Nx=1"
    assert lines[4] == "XQ2 a b c 0 npn13G2 Nx=1 selft=0"
    assert lines[5] == "XM1 a b c 0 sg13_hv_nmos"
    assert "selft" not in cell.heating_cells(netlist, ("delay_cell", "tail_dac"))


# CHAIN DECKS

TT = cell.Corner("tt", "", 1.2, 2.5, 27)


def test_chain_runs_leave_the_ring_out():
    assert not cell.Run(8, 0.6, 27, cell.CHAIN_STOP).ring
    assert cell.Run(8, 0.6, 27, cell.MAP_STOP).ring
    chain = "\n".join(cell.circuit(TT, "klu", ring=False))
    full = "\n".join(cell.circuit(TT, "klu"))
    for name in ("Xring ", "Xbuf ", "Xdiv ", "Xtr2 ", ".ic v(n0_p)"):
        assert name not in chain
        assert name in full
    # three ring cells as units, the replica itself stays
    assert "XQring col ring_line ring_e 0 npn13G2 Nx=1 m=3" in chain
    assert "Xrepr ring_line" in chain
    assert "XQring" not in full


def test_chain_runs_save_no_ring_node():
    saved = cell.saved_vectors(ring=False)
    assert "v(c2_p)" in saved and "v(xc3.emit)" in saved and "v(ring_line)" in saved
    assert not [name for name in saved if name.startswith(("v(n", "v(xring"))]
    assert "v(n0_p)" in cell.saved_vectors()


def test_chain_node_sets_drop_the_ring_and_the_idle_divider_node():
    pairs = [(node, f"v({node})=1") for node in
             ("c2_p", "soff", "soff_r", "son_r", "n0_p", "xring.x0.emit", "xbuf.q", "dv_p", "xrepr.source")]
    kept = " ".join(cell.nodeset_lines(pairs, ring=False))
    for node in ("c2_p", "soff", "son_r", "xrepr.source"):
        assert f"v({node})=1" in kept
    for node in ("soff_r", "n0_p", "xring.x0.emit", "xbuf.q", "dv_p"):
        assert f"v({node})=1" not in kept
    assert "v(soff_r)=1" in " ".join(cell.nodeset_lines(pairs))


def test_start_point_runs_only_when_asked(monkeypatch, tmp_path):
    calls = []

    def fake_attempt(corner, netlist, folder, title, jobs, script, collect, **options):
        calls.append(jobs)
        return {jobs[0]: [("c2_p", "v(c2_p)=2.2")]}

    monkeypatch.setattr(cell, "attempt", fake_attempt)
    start = cell.StartPoint(TT, "", tmp_path)
    assert calls == []
    assert start.pairs() == [("c2_p", "v(c2_p)=2.2")]
    start.pairs()
    assert calls == [[(8, cell.VMID, 27)]]


def test_a_setting_that_fails_every_job_is_left_out_of_later_decks(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(cell, "prepare", lambda place, title, corner, body, netlist, levels: (place, body))
    monkeypatch.setattr(cell, "run", lambda deck: decks.append(deck))
    settings = [("gmin=1e-10 first", False), ("gmin=1e-10 second", False)]

    def collect(place, key):
        return key if "second" in decks[-1][1] else None

    dropped = set()
    script = lambda key: [f"* job {key}"]
    found = cell.attempt(TT, "", tmp_path / "a", "t", [1, 2], script, collect, settings=settings, dropped=dropped)
    assert found == {1: 1, 2: 2} and len(decks) == 2
    assert dropped == {settings[0]}
    cell.attempt(TT, "", tmp_path / "b", "t", [3, 4], script, collect, settings=settings, dropped=dropped)
    assert len(decks) == 3 and "second" in decks[-1][1]

    # a lone job that fails a setting does not drop it
    alone = set()
    cell.attempt(TT, "", tmp_path / "c", "t", [5], script, collect, settings=settings, dropped=alone)
    assert alone == set()
    with pytest.raises(cell.SimError):
        cell.attempt(TT, "", tmp_path / "d", "t", [6, 7], script, lambda place, key: None, settings=settings)


def test_a_new_setting_runs_one_job_first(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(cell, "prepare", lambda place, title, corner, body, netlist, levels: (place, body))
    monkeypatch.setattr(cell, "run", lambda deck: decks.append(deck))
    settings = [("gmin=1e-10 first", False), ("gmin=1e-10 second", False)]

    def collect(place, key):
        return key if "second" in decks[-1][1] and f"* job {key}" in decks[-1][1] else None

    dropped, proven = set(), set()
    script = lambda key: [f"* job {key}"]
    found = cell.attempt(TT, "", tmp_path / "a", "t", [1, 2, 3], script, collect, settings=settings,
                         dropped=dropped, proven=proven)
    assert found == {1: 1, 2: 2, 3: 3}

    # the first setting fails its lone job and never sees the other two; the second runs one job, then the rest
    jobs = [[key for key in (1, 2, 3) if f"* job {key}" in body] for _, body in decks]
    assert jobs == [[1], [1], [2, 3]]
    assert [place.name for place, _ in decks] == ["try0probe", "try1probe", "try1"]
    assert dropped == {settings[0]} and proven == {settings[1]}

    # a proven setting takes every job at once
    cell.attempt(TT, "", tmp_path / "b", "t", [4, 5], script, collect, settings=settings, dropped=dropped,
                 proven=proven)
    assert len(decks) == 4 and decks[-1][0].name == "try0"


def test_a_probe_that_fails_leaves_no_job_behind(monkeypatch, tmp_path):
    monkeypatch.setattr(cell, "prepare", lambda place, title, corner, body, netlist, levels: (place, body))
    monkeypatch.setattr(cell, "run", lambda deck: None)
    settings = [("gmin=1e-10 first", False)]
    with pytest.raises(cell.SimError):
        cell.attempt(TT, "", tmp_path, "t", [1, 2], lambda key: [], lambda place, key: None, settings=settings,
                     proven=set())


def test_code_script_sets_the_band_bits_without_reset():
    lines = cell.code_script(1.2)((5, 27))
    assert lines[:4] == ["alter vband0 dc=1.2", "alter vband1 dc=0.0", "alter vband2 dc=1.2", "alter vband3 dc=0.0"]
    assert "reset" not in lines and not [line for line in lines if line.startswith("alterparam")]
    assert lines[-2] == "echo dc 5 27 $&l0 $&l1 $&l2 $&r0 $&r1 $&r2"
    # the DC sweep itself is the one that the model bench runs after its reset
    assert lines[lines.index("dc vvc 0.35 0.85 0.25"):] == cell.dc_script((5, 27))[4:]
    assert cell.code_script(1.14)((10, 125))[:4] == ["alter vband0 dc=0.0", "alter vband1 dc=1.14",
                                                      "alter vband2 dc=0.0", "alter vband3 dc=1.14"]
