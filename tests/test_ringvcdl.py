import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import ringvcdl  # noqa: E402
from simrun.spice import Corner, SimError  # noqa: E402

T_REF = 2e-9
F_RING = 3e9

SHOW = """
 VBIC: Vertical Bipolar Inter-Company Model
     device        q.xbias.xq1.qnpn   q.xdac.xqt.qnpn   q.xring.x0.xq1.qnpn
      model   xq1:npn13g2_nx_vbic   xqt:npn13g2_nx_vbic   xq1:npn13g2_nx_vbic
       area              0.886034              1.02              0.97

 PSP103VA: A simulator independent device loaded with OSDI
     device   n.xdac.xm1.nsg13_hv_nmos
      model xm1:sg13g2_hv_nmos_ps
     delvto           -0.00294794
"""

# MISMATCH FINGERPRINT

def test_device_values_reads_every_column():
    values = ringvcdl.device_values(SHOW)
    assert values[("q.xbias.xq1.qnpn", "area")] == "0.886034"
    assert values[("q.xring.x0.xq1.qnpn", "area")] == "0.97"
    assert values[("n.xdac.xm1.nsg13_hv_nmos", "delvto")] == "-0.00294794"
    assert len(values) == 4


@pytest.mark.parametrize("log", ["", "Circuit: x\nNo. of Data Rows : 1\n", "device\n area 1 2\n"])
def test_device_values_refuses_a_log_without_show(log):
    with pytest.raises(SimError):
        ringvcdl.device_values(log)


def test_same_sample_passes_and_counts():
    values = ringvcdl.device_values(SHOW)
    assert ringvcdl.check_same_sample(values, dict(values), False, "test") == 4
    assert ringvcdl.check_same_sample(values, dict(values), True, "test") == 3


@pytest.mark.parametrize("key", [("q.xbias.xq1.qnpn", "area"), ("n.xdac.xm1.nsg13_hv_nmos", "delvto")])
def test_same_sample_refuses_a_changed_or_missing_device(key):
    values = ringvcdl.device_values(SHOW)
    changed = dict(values)
    changed[key] = "1.1"
    with pytest.raises(SimError):
        ringvcdl.check_same_sample(values, changed, True, "test")
    del changed[key]
    with pytest.raises(SimError):
        ringvcdl.check_same_sample(values, changed, True, "test")


def test_same_sample_ignores_other_blocks_when_shared_only():
    values = ringvcdl.device_values(SHOW)
    other = dict(values)
    del other[("q.xring.x0.xq1.qnpn", "area")]
    assert ringvcdl.check_same_sample(values, other, True, "test") == 3
    with pytest.raises(SimError):
        ringvcdl.check_same_sample(values, other, False, "test")


# BIAS STATE

def test_bias_deck_holds_the_ptat_bias_alone():
    lines = ringvcdl.bias_lines(Corner("tt", "", 1.2, 2.5, 27))
    instances = [line.split()[0] for line in lines if line[:1] in "XR"]
    assert instances == ["Xbias", "Riu"]
    assert "Vvcc vcc 0 2.5" in lines and "Vvdd vdd 0 1.2" in lines


# SOLVER LADDER

def fake_decks(tmp_path, held):
    def build(options):
        deck = tmp_path / "deck.sp"
        deck.write_text(("x\n.ic v(a)=1\n" if held else "x\n") + f".options {options}\n")
        return deck
    return build


def test_ladder_starts_where_the_last_deck_reached_its_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(ringvcdl, "last_setting", [])
    tried = []

    def klu_fails(deck):
        options = deck.read_text().splitlines()[-1]
        tried.append(options)
        if "klu" in options:
            raise SimError("ngspice failed: The operating point could not be simulated successfully.")
        return "log"

    assert ringvcdl.attempt(tmp_path, fake_decks(tmp_path, True), klu_fails) == "log"
    assert tried == [".options gmin=1e-10 klu rshunt=1e12", ".options gmin=1e-10 rshunt=1e12"]
    tried.clear()
    ringvcdl.attempt(tmp_path, fake_decks(tmp_path, True), klu_fails)
    assert tried == [".options gmin=1e-10 rshunt=1e12"]
    tried.clear()
    # a deck without held nodes still starts with the first setting it may use
    ringvcdl.attempt(tmp_path, fake_decks(tmp_path, False), klu_fails)
    assert tried[0] == ".options gmin=1e-10 rshunt=1e12"


def test_ladder_fails_when_no_setting_reaches_an_operating_point(tmp_path, monkeypatch):
    monkeypatch.setattr(ringvcdl, "last_setting", [])

    def never(deck):
        raise SimError("ngspice failed: The operating point could not be simulated successfully.")

    with pytest.raises(SimError, match="no operating point"):
        ringvcdl.attempt(tmp_path, fake_decks(tmp_path, True), never)


def test_ladder_passes_other_failures_on(tmp_path, monkeypatch):
    monkeypatch.setattr(ringvcdl, "last_setting", [])

    def broken(deck):
        raise SimError("ngspice failed: Error: no such vector d0_p")

    with pytest.raises(SimError, match="no such vector"):
        ringvcdl.attempt(tmp_path, fake_decks(tmp_path, True), broken)
    assert ringvcdl.last_setting == []


def test_nodesets_first_then_the_held_ladder(tmp_path, monkeypatch):
    monkeypatch.setattr(ringvcdl, "last_setting", [])
    monkeypatch.setattr(ringvcdl, "nodesets_failed", [])
    built = []

    def build(options, held):
        built.append((options, held))
        return fake_decks(tmp_path, held)(options)

    def nodesets_fail(deck):
        if ".ic" not in deck.read_text():
            raise SimError("ngspice failed: The operating point could not be simulated successfully.")
        return "held log"

    assert ringvcdl.attempt_nodesets(tmp_path, build, lambda deck: "log") == "log"
    assert built == [(ringvcdl.NODESET_SETTING, False)]
    built.clear()
    assert ringvcdl.attempt_nodesets(tmp_path, build, nodesets_fail) == "held log"
    assert built == [(ringvcdl.NODESET_SETTING, False), ("gmin=1e-10 klu", True), ("gmin=1e-10 klu rshunt=1e12", True)]
    # after one miss the next deck still tries node sets first, after two it goes straight to the held core
    built.clear()
    assert ringvcdl.attempt_nodesets(tmp_path, build, nodesets_fail) == "held log"
    assert built == [(ringvcdl.NODESET_SETTING, False), ("gmin=1e-10 klu rshunt=1e12", True)]
    built.clear()
    assert ringvcdl.attempt_nodesets(tmp_path, build, nodesets_fail) == "held log"
    assert built == [("gmin=1e-10 klu rshunt=1e12", True)]


def test_nodesets_miss_keeps_the_log_and_prints_no_ngspice_error(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(ringvcdl, "last_setting", [])
    monkeypatch.setattr(ringvcdl, "nodesets_failed", [])

    def nodesets_fail(deck):
        if ".ic" not in deck.read_text():
            (deck.parent / "ngspice.log").write_text("Error: Transient op failed, timestep too small\n")
            raise SimError("ngspice failed: Error: The operating point could not be simulated successfully.")
        return "held log"

    build = lambda options, held: fake_decks(tmp_path, held)(options)  # noqa: E731
    assert ringvcdl.attempt_nodesets(tmp_path, build, nodesets_fail) == "held log"
    assert "Transient op failed" in (tmp_path / "nodesets.log").read_text()
    out = capsys.readouterr().out
    assert "nodesets.log" in out and "error" not in out.lower() and "failed" not in out.lower()


def test_nodesets_pass_other_failures_on(tmp_path, monkeypatch):
    monkeypatch.setattr(ringvcdl, "nodesets_failed", [])

    def broken(deck):
        raise SimError("ngspice failed: Error: no such vector d0_p")

    with pytest.raises(SimError, match="no such vector"):
        ringvcdl.attempt_nodesets(tmp_path, lambda options, held: fake_decks(tmp_path, held)(options), broken)
    assert ringvcdl.nodesets_failed == []


def test_deck_takes_the_bias_as_node_sets_before_the_options(tmp_path, monkeypatch):
    monkeypatch.setattr(ringvcdl, "nodesets_failed", [])
    bodies = []
    monkeypatch.setattr(ringvcdl, "prepare",
                        lambda folder, title, corner, body, *args, **kwargs: bodies.append(body) or tmp_path)
    monkeypatch.setattr(ringvcdl, "run", lambda deck: SHOW)
    lines = ["Vvcc vcc 0 2.5", ".options method=trap {options}", ".control", "tran 1p 1n", ".endc"]
    ringvcdl.simulate(None, "", tmp_path, "t", lines, [], [".ic v(xbias.a)=1 v(xbias.b)=0.5"])
    assert bodies[0].splitlines() == ["Vvcc vcc 0 2.5", ".nodeset v(xbias.a)=1 v(xbias.b)=0.5",
                                      ".options method=trap gmin=1e-10 klu", ".control", "optran 1 1 0 0 10u 0",
                                      "tran 1p 1n", ".endc"]


def test_held_deck_keeps_the_whole_ladder(tmp_path, monkeypatch):
    monkeypatch.setattr(ringvcdl, "nodesets_failed", [])
    monkeypatch.setattr(ringvcdl, "last_setting", [])
    bodies = []

    def prepare(folder, title, corner, body, *args, **kwargs):
        bodies.append(body)
        (tmp_path / "deck.sp").write_text(body)
        return tmp_path / "deck.sp"

    monkeypatch.setattr(ringvcdl, "prepare", prepare)

    def nodesets_fail(deck):
        if ".nodeset" in bodies[-1]:
            raise SimError("ngspice failed: The operating point could not be simulated successfully.")
        return SHOW

    monkeypatch.setattr(ringvcdl, "run", nodesets_fail)
    lines = ["Vvcc vcc 0 2.5", ".options method=trap {options}", ".control", "tran 1p 1n", ".endc"]
    ringvcdl.simulate(None, "", tmp_path, "t", lines, [], [".ic v(xbias.a)=1 v(xbias.b)=0.5"])
    assert "optran" in bodies[0] and ".ic v(xbias.a)=1" in bodies[-1] and "optran" not in bodies[-1]


CORE = {"xbias.a": 1.0, "xbias.b": 0.5}


def test_core_check_passes_a_run_on_the_bias_deck_state():
    log = "v(xbias.a)[0] = 1.000300e+00\nv(xbias.b)[0] = 4.999000e-01\n"
    assert ringvcdl.check_core(log, CORE, "test") == pytest.approx(3e-4)


@pytest.mark.parametrize("log", ["v(xbias.a)[0] = 1.002000e+00\nv(xbias.b)[0] = 5.000000e-01\n",
                                 "v(xbias.a)[0] = 1.000000e+00\nv(xbias.b)[0] = 4.980000e-01\n"])
def test_core_check_refuses_a_core_off_the_bias_deck(log):
    with pytest.raises(SimError, match="mV off"):
        ringvcdl.check_core(log, CORE, "test")


@pytest.mark.parametrize("log", ["v(xbias.a)[0] = 1.000000e+00\n", "v(xbias.a)[0] = 1.0\nv(xbias.b)[0] = nan\n", ""])
def test_core_check_refuses_a_missing_or_garbled_value(log):
    with pytest.raises(SimError, match="no start value"):
        ringvcdl.check_core(log, CORE, "test")


# VCTRL SEARCH

def linear_delay(vctrl):
    return 2.2e-9 - 1e-9 * (vctrl - 0.4)


@pytest.mark.parametrize("first, second", [(0.5, 0.55), (0.7, 0.62), (0.55, 0.9)])
def test_secant_finds_a_linear_root_from_either_side(first, second):
    points = [(first, linear_delay(first)), (second, linear_delay(second))]
    assert ringvcdl.secant(points, T_REF) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("points", [[(0.5, 2.1e-9), (0.6, 2.2e-9)], [(0.5, 2.1e-9), (0.5, 2.0e-9)],
                                    [(0.5, 2.1e-9), (0.6, 2.1e-9)]])
def test_secant_refuses_a_delay_that_does_not_fall(points):
    with pytest.raises(SimError):
        ringvcdl.secant(points, T_REF)


def test_law_moves_band_and_vctrl_the_right_way():
    # 1.8 ns at band 8 and vmid needs 12.6 units, so band 6 needs 12.6/12 of its current
    assert ringvcdl.BAND_BASE == 6
    assert ringvcdl.law_vctrl(1.8e-9, 8, 6, 0.6, T_REF) == pytest.approx(0.6 + (12.6 / 12 - 1) / 0.6)
    # a VCDL 5 % slow at vmid needs 5 % more current, so vctrl rises
    assert ringvcdl.law_vctrl(2.1e-9, 6, 6, 0.6, T_REF) == pytest.approx(0.6 + 0.05 / 0.6)
    assert ringvcdl.law_vctrl(1.9e-9, 6, 6, 0.6, T_REF) == pytest.approx(0.6 - 0.05 / 0.6)


def law_delay(total):
    """A VCDL that follows the tail law exactly, with total tail units at T_ref."""
    return lambda band, vctrl: T_REF * total / ((ringvcdl.BAND_BASE + band) * (1 + 0.6 * (vctrl - 0.6)))


def runner(delay, band, calls):
    def delay_at(step, vctrl):
        calls.append(vctrl)
        return delay(band, vctrl)
    return delay_at


def test_solve_stops_on_the_first_run_that_meets_the_tolerance():
    delay = law_delay(12.24)
    calls = []
    points = ringvcdl.solve_vctrl(runner(delay, 6, calls), delay(8, 0.6), 6)
    assert len(calls) == 1
    assert points[-1][0] == pytest.approx(0.6 + 0.02 / 0.6)
    assert abs(points[-1][1] - T_REF) < 1e-15


def test_solve_takes_the_probe_when_it_ran_at_the_band():
    calls = []
    points = ringvcdl.solve_vctrl(runner(law_delay(13.0), 8, calls), T_REF + 0.5e-12, 8)
    assert calls == [] and points == [(0.6, T_REF + 0.5e-12)]


@pytest.mark.parametrize("gain", [1.25, 0.8])
def test_solve_reaches_the_tolerance_when_the_law_is_off(gain):
    # the band step is 2 % off the law and the fine slope off by the gain, on either side
    def delay(band, vctrl):
        return 1.02 * law_delay(12.24)(band, 0.62 + gain * (vctrl - 0.62))
    calls = []
    points = ringvcdl.solve_vctrl(runner(delay, 6, calls), delay(8, 0.6), 6)
    assert 2 <= len(calls) <= 2 + ringvcdl.SECANT_STEPS
    assert abs(points[-1][1] - T_REF) <= ringvcdl.VCDL_TOLERANCE
    assert all(abs(d - T_REF) > ringvcdl.VCDL_TOLERANCE for _, d in points[:-1])


# TRIM

def test_trim_span_picks_the_smaller_reach_in_both_orders():
    codes = (0, 16, 31)
    assert ringvcdl.trim_span_pct(codes, [2.88e9, 3e9, 3.15e9]) == pytest.approx((4.0, 5.0, 4.0))
    assert ringvcdl.trim_span_pct(codes, [2.85e9, 3e9, 3.12e9]) == pytest.approx((4.0, 4.0, 5.0))


@pytest.mark.parametrize("codes", [(8, 16, 31), (0, 16, 24), (0, 8, 24, 31)])
def test_trim_span_refuses_a_missing_code(codes):
    with pytest.raises(SimError):
        ringvcdl.trim_span_pct(codes, [2.8e9, 2.9e9, 3.0e9, 3.1e9][:len(codes)])


# RING AT THE SOLVED VCTRL

def exponential_ring(vctrl, code, slope=0.5):
    """A ring that moves by slope per volt in ln f and 0.3 % a code."""
    return F_RING * np.exp(slope * (vctrl - 0.58)) * (1 + 0.003 * (code - 16))


@pytest.mark.parametrize("slope", [0.5, -0.5])
def test_ring_moves_a_code_along_its_own_slope(slope):
    runs = [(0.6, 0, exponential_ring(0.6, 0, slope)), (0.57, 0, exponential_ring(0.57, 0, slope)),
            (0.58, 31, exponential_ring(0.58, 31, slope))]
    table, measured = ringvcdl.ring_at(runs, 0.58)
    assert table[0] == pytest.approx(exponential_ring(0.58, 0), rel=1e-12)
    assert table[31] == pytest.approx(exponential_ring(0.58, 31), rel=1e-12)
    assert measured == {31}


def test_ring_takes_the_run_nearest_the_solved_vctrl():
    runs = [(0.6, 0, 2.9e9), (0.58, 0, 2.85e9), (0.58, 31, 3.1e9)]
    table, measured = ringvcdl.ring_at(runs, 0.58)
    assert table == {0: 2.85e9, 31: 3.1e9} and measured == {0, 31}


def test_ring_refuses_a_code_it_cannot_move():
    with pytest.raises(SimError, match="two vctrl"):
        ringvcdl.ring_at([(0.6, 0, 2.9e9), (0.58, 31, 3.1e9)], 0.58)
    with pytest.raises(SimError):
        ringvcdl.ring_at([(0.58, 0, -1.0)], 0.58)


def ring(centre, offset=0.0, step=0.0032):
    codes = (0, 8, 16, 24, 31)
    return codes, [F_RING * (1 + offset + step * (code - centre)) for code in codes]


@pytest.mark.parametrize("centre", [5, 16, 18, 27])
def test_search_ends_on_the_exact_code(centre):
    codes, freqs = ring(centre)
    found = ringvcdl.search_errors(codes, freqs, np.arange(16) / 16)
    assert {code for code, _ in found} == {centre}
    assert max(abs(error) for _, error in found) < 1e-9


@pytest.mark.parametrize("offset", [0.001, -0.001])
def test_search_error_keeps_its_sign(offset):
    codes, freqs = ring(18, offset)
    found = ringvcdl.search_errors(codes, freqs, np.arange(16) / 16)
    assert {code for code, _ in found} == {18}
    assert all(error == pytest.approx(offset * 100) for _, error in found)


def test_search_refuses_a_ring_that_slows_with_code():
    codes, freqs = ring(16, step=-0.0032)
    with pytest.raises(ValueError):
        ringvcdl.search_errors(codes, freqs, [0.0])


# RING FREQUENCY

def test_edge_frequency_of_a_known_ring():
    rise = np.arange(40) / F_RING + 0.1e-9
    assert ringvcdl.edge_frequency(rise, 2e-9, 6, "test") == pytest.approx(F_RING)
    assert ringvcdl.edge_frequency(rise[::2], 2e-9, 6, "test") == pytest.approx(F_RING / 2)


def test_edge_frequency_refuses_too_few_edges():
    with pytest.raises(SimError):
        ringvcdl.edge_frequency(np.arange(10) / F_RING, 2e-9, 6, "test")


def test_settled_frequency_leaves_out_the_start():
    # two short periods of the start, then 345 ps
    rise = np.concatenate([[0.55e-9, 0.76e-9], 0.97e-9 + np.arange(7) * 345e-12])
    assert ringvcdl.settled_frequency(rise, 0.5e-9, 4, "test") == pytest.approx(1 / 345e-12)
    assert ringvcdl.settled_frequency(rise * 2, 1e-9, 4, "test") == pytest.approx(1 / 690e-12)


@pytest.mark.parametrize("change", [1.004, 0.996])
def test_settled_frequency_keeps_a_settled_window_whole(change):
    # a last period 0.4 % off moves the reading by a fifth of that, on either side
    periods = [345e-12] * 4 + [345e-12 * change]
    rise = 0.6e-9 + np.concatenate([[0.0], np.cumsum(periods)])
    expected = 5 / sum(periods)
    assert ringvcdl.settled_frequency(rise, 0.5e-9, 4, "test") == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("rise", [0.6e-9 + np.arange(4) * 345e-12,
                                  np.concatenate([[0.6e-9, 0.8e-9, 1.0e-9], 1.2e-9 + np.arange(4) * 345e-12])])
def test_settled_frequency_refuses_too_few_settled_periods(rise):
    with pytest.raises(SimError, match="periods"):
        ringvcdl.settled_frequency(rise, 0.5e-9, 4, "test")


# DECK

def test_run_deck_moves_the_reference_and_starts_the_ring():
    corner = Corner("tt", "", 1.2, 2.5, 27)
    lines = ringvcdl.run_lines(corner, 8, 16, 0.58)
    committed = ringvcdl.split.ring_deck(corner, 8, 16, 0.58, cycles=2)
    # the same instances in the same order, so the kit draws the same mismatch
    instances = [line.split()[0] for line in lines if line[:1] in "XxRC"]
    assert instances == [line.split()[0] for line in committed if line[:1] in "XxRC"]
    pos = next(line for line in lines if line.startswith("Vrefp "))
    assert "1.000000e-10 2.2000 1.500000e-10 2.5000" in pos
    assert sum(line.startswith(("Vrefp ", "Vrefn ")) for line in lines) == 2
    kick = [line for line in lines if line.startswith("I")]
    assert kick == [lines[-1]] and kick[0].split()[1:3] == ["n0_n", "n0_p"]


def test_run_stops_after_the_tap_edge():
    lines = ringvcdl.control(["v(c36_p)"], "run.txt", ["v(c36_p)"])
    text = "\n".join(lines)
    assert f"stop when time > {ringvcdl.RUN_LEAST:.6g}" in text
    assert f"tran 1p {ringvcdl.RUN_LIMIT:.6g} 0 " in text
    assert text.index("tran 1p") < text.index("while tap < 0") < text.index("resume") < text.index("wrdata")


# WHOLE BENCH ON A FAKE DECK

def fake_bench(monkeypatch, tmp_path, centre, bend, units=12.2, corner="fast"):
    """The bench's main on a VCDL 2 % off the tail law with units tail units at T_ref, and a ring on time at code
    centre where the VCDL locks, 0.3 % a code, and bent by bend % at code 23."""
    devices = {("q.xbias.xq1.qnpn", "area"): "1", ("q.xring.x0.xq1.qnpn", "area"): "1"}
    calls = []

    def delay(band, vctrl):
        return 1.02 * law_delay(units)(band, 0.62 + 1.25 * (vctrl - 0.62))

    band = round(delay(8, 0.6) * (ringvcdl.BAND_BASE + 8) / T_REF - ringvcdl.BAND_BASE)
    low, high = 0.3, 0.9
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if delay(band, middle) > T_REF else (low, middle)
    lock = (low + high) / 2

    def point_run(corner, netlist, folder, band, trim, vctrl, bias, ring=True):
        calls.append((band, trim, round(vctrl, 6)))
        frequency = F_RING * (1 + 0.003 * (trim - centre)) * np.exp(0.5 * (vctrl - lock))
        frequency *= 1 + bend / 100 * (trim == 23)
        return ringvcdl.Run(vctrl, trim, delay(band, vctrl), frequency), dict(devices)

    monkeypatch.setattr(ringvcdl, "point_run", point_run)
    monkeypatch.setattr(ringvcdl, "bias_pins", lambda corner, netlist, folder: ([], dict(devices), {}))
    monkeypatch.setattr(ringvcdl, "leaf_netlist", lambda: "")
    monkeypatch.setattr("sys.argv", ["ringvcdl.py", "--corner", corner, "--work", str(tmp_path)])
    return calls


def printed(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_bench_checks_the_code_found_and_ends_there(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, 20, 0.0)
    ringvcdl.main()
    found = printed(capsys.readouterr().out)
    assert found["band"] == 6 and abs(found["vcdl_residual_ps"]) <= 1
    assert found["trim_code"] == 20 and found["error_pct"] < 0.01
    # two runs at code 0 give the ring's slope, the secant run takes code 31, then code 16 and the code found
    assert [trim for _, trim, _ in calls[1:]] == [0, 0, 31, 16, 20]
    assert calls[-1][2] == round(found["vctrl_v"], 6)
    assert found["runs"] == len(calls) == 6
    assert found["trim_span_pct"] == pytest.approx(0.003 * 15 / (1 - 0.003 * 4) * 100, rel=1e-3)


def test_bench_takes_the_probe_for_the_slope_at_band_8(monkeypatch, tmp_path, capsys):
    calls = fake_bench(monkeypatch, tmp_path, 20, 0.0, units=13.6)
    ringvcdl.main()
    found = printed(capsys.readouterr().out)
    assert found["band"] == 8 and abs(found["vcdl_residual_ps"]) <= 1
    assert found["trim_code"] == 20 and found["error_pct"] < 0.01
    # the probe and one run at code 0 give the slope, so the next run takes code 31 and one run is saved
    assert [trim for _, trim, _ in calls] == [0, 0, 31, 16, 20]
    assert found["runs"] == len(calls) == 5
    assert found["ring_ghz_trim0"] * 1e9 == pytest.approx(F_RING * (1 - 0.003 * 20), rel=1e-4)


def test_bench_ends_at_once_where_the_typical_probe_locks(monkeypatch, tmp_path, capsys):
    # a VCDL that locks on the typical probe's own band and vctrl
    band, vctrl = ringvcdl.PROBE["tt"]
    x = 0.62 + 1.25 * (vctrl - 0.62)
    units = (ringvcdl.BAND_BASE + band) * (1 + 0.6 * (x - 0.6)) / 1.02
    calls = fake_bench(monkeypatch, tmp_path, 20, 0.0, units=units, corner="tt")
    ringvcdl.main()
    found = printed(capsys.readouterr().out)
    assert found["band"] == band and found["vcdl_points"] == 1 and abs(found["vcdl_residual_ps"]) < 1e-3
    assert calls == [(band, code, round(vctrl, 6)) for code in (0, 31, 16, 20)]
    assert found["trim_code"] == 20 and found["runs"] == 4


@pytest.mark.parametrize("vctrl, band", [(0.6, 8), (0.5, 7), (0.7, 9)])
def test_band_comes_from_the_probe_moved_to_vmid(vctrl, band):
    # a probe that runs at T_ref at vmid picks its own band; away from vmid the law moves it there first
    delay = T_REF / (1 + 0.6 * (vctrl - 0.6))
    assert ringvcdl.pick_band(delay, vctrl) == 8
    # a VCDL on time at vmid of band b runs (6 + b)/14 of T_ref at band 8
    units = ringvcdl.BAND_BASE + 8
    assert ringvcdl.pick_band(T_REF * (ringvcdl.BAND_BASE + band) / units, 0.6) == band
    assert ringvcdl.pick_band(T_REF * (ringvcdl.BAND_BASE + band) / units / (1 + 0.6 * (vctrl - 0.6)), vctrl) == band


def test_bench_judges_a_bent_code_between_its_grid_codes(monkeypatch, tmp_path, capsys):
    # a ring 0.4 % slow at code 23 alone is 0.4 % off the line from codes 16 and 24 too
    calls = fake_bench(monkeypatch, tmp_path, 23, -0.4)
    with pytest.raises(SimError, match="code 23 is -0.4"):
        ringvcdl.main()
    assert {trim for _, trim, _ in calls} >= {16, 23, 24}
