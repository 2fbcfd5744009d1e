import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def subckt(text, name):
    """Device lines of one subcircuit, as {device: (nodes and model, other parameters, m expression)}."""
    match = re.search(rf"^\.subckt {name}\b.*?$(.*?)^\.ends", text, re.M | re.S)
    if match is None:
        raise ValueError(f"no subcircuit {name}")
    devices = {}
    for line in match.group(1).splitlines():
        if not line.strip() or line.startswith("*") or line.startswith(".param"):
            continue
        words = line.split()
        multiplier = next((word[2:] for word in words if word.startswith("m=")), "1")
        rest = tuple(word for word in words[1:] if not word.startswith("m="))
        devices[words[0]] = (rest, multiplier)
    if not devices:
        raise ValueError(f"subcircuit {name} has no device")
    return devices


def evaluate(expression, **names):
    return float(eval(expression.strip("{}"), {}, names))


def compare(cell_text, group_text):
    """The deck's group must be the delay cell with every multiplier times n."""
    share = float(re.search(r"^\.param share=([0-9.]+)", cell_text, re.M).group(1))
    cell, group = subckt(cell_text, "delay_cell"), subckt(group_text, "static_cells")
    if cell.keys() != group.keys():
        raise ValueError(f"devices differ: {sorted(cell.keys() ^ group.keys())}")
    for device, (rest, multiplier) in cell.items():
        group_rest, group_multiplier = group[device]
        if rest != group_rest:
            raise ValueError(f"{device}: {' '.join(group_rest)} against {' '.join(rest)}")
        for n in (1, 3, 44):
            if evaluate(group_multiplier, n=n) != n * evaluate(multiplier, share=share):
                raise ValueError(f"{device}: m={group_multiplier} is not n times m={multiplier}")


def test_group_matches_the_delay_cell():
    compare((ROOT / "blocks/delay_cell.sp").read_text(), (ROOT / "benches/vctrl_step.sp").read_text())


CELL = """.subckt delay_cell a b gnd
.param share=0.5
XQ1 a b gnd npn13G2 Nx=1 m={2*share}
XR1 a gnd rppd w=1u l=3.6u
.ends delay_cell
"""


def test_a_changed_size_fails():
    group = CELL.replace("delay_cell", "static_cells").replace("m={2*share}", "m={n}").replace("l=3.6u", "l=3.7u")
    group = group.replace("XR1 a gnd rppd w=1u l=3.7u", "XR1 a gnd rppd w=1u l=3.7u m={n}")
    with pytest.raises(ValueError, match="XR1"):
        compare(CELL, group)


def test_a_missing_multiplier_and_a_missing_device_fail():
    group = CELL.replace("delay_cell", "static_cells").replace("m={2*share}", "m={n}")
    with pytest.raises(ValueError, match="XR1: m=1"):
        compare(CELL, group)
    with pytest.raises(ValueError, match="devices differ"):
        compare(CELL, "\n".join(line for line in group.splitlines() if not line.startswith("XR1")))


def test_a_good_group_passes():
    group = CELL.replace("delay_cell", "static_cells").replace("m={2*share}", "m={n}")
    group = group.replace("l=3.6u", "l=3.6u m={n}")
    compare(CELL, group)
