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
