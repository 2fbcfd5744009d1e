import pytest

from simrun import ngspice_cpu

# pid: (command, fields after the command, from the state on)
TREE = {
    30: ("python3", ["S", "20"] + ["0"] * 9 + ["5", "1"]),
    20: ("sh", ["S", "10"] + ["0"] * 9 + ["1", "0"]),
    10: ("ngspice", ["R", "1"] + ["0"] * 9 + ["1250", "50"]),
    1: ("init", ["S", "0"] + ["0"] * 11),
}


def read(pid):
    return TREE[pid]


def test_cpu_of_the_nearest_simulator_above():
    # 1250 user and 50 system ticks at 100 a second
    assert ngspice_cpu.simulator_cpu(30, read=read, tick=100) == pytest.approx(13.0)
    assert ngspice_cpu.simulator_cpu(20, read=read, tick=100) == pytest.approx(13.0)


def test_user_and_system_both_count():
    tree = dict(TREE)
    tree[10] = ("ngspice", ["R", "1"] + ["0"] * 9 + ["50", "1250"])
    assert ngspice_cpu.simulator_cpu(30, read=tree.get, tick=100) == pytest.approx(13.0)


def test_no_simulator_above_fails():
    with pytest.raises(LookupError):
        ngspice_cpu.simulator_cpu(30, name="xspice", read=lambda pid: TREE.get(pid, TREE[1]), tick=100)


def test_garbled_stat_fails():
    with pytest.raises((ValueError, IndexError)):
        ngspice_cpu.simulator_cpu(30, read=lambda pid: ("ngspice", ["R", "1", "x"]), tick=100)
