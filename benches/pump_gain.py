#!/usr/bin/env python3
"""Charge pump gain: net charge a cycle against the skew of the PFD's inputs, vctrl held, at one corner.

Development bench (make pump-gain), not a sign-off bench. Each point is one run of 20 reference cycles with ref and
fb from equal drivers, fb late by the skew; the charge into the held vctrl over cycles 10 to 19 is given as time at
the nominal 100 uA, with the dummy node's mean offset from vctrl.
"""
import argparse
import itertools
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from simrun.spice import Corner, SimError, figures, leaf_netlist, prepare, run  # noqa: E402

I_NOMINAL = 100e-6
BODY = """* SUPPLIES AND BIAS
Vdd vdd 0 {vdd}
Vmid vmid 0 0.6
Von on 0 {vdd}
Iref vdd ibias 10u
* DRIVERS
.subckt driver in out vdd
Xa in_n in vdd 0 sg13g2_inv_1
Xb out in_n vdd 0 sg13g2_inv_2
.ends
Vrclk rclk 0 pulse(0 {vdd} 1n 50p 50p 950p 2n 20)
Vfclk fclk 0 pulse(0 {vdd} {delay} 50p 50p 950p 2n 20)
Xref rclk ref vdd driver
Xfb fclk fb vdd driver
Xpfd ref fb on up dn vdd 0 pfd
* VCTRL HELD
Vlevel level 0 {level}
Vsense level vctrl 0
Xpump up dn on vctrl vmid ibias vdd 0 charge_pump
.control
set num_threads=1
option method=trap
save i(vsense) v(xpump.dummy) v(vctrl)
tran 5p 40n 0 5p
let charge = 1e30
let dummy = 1e30
meas tran charge integ i(vsense) from=20.5n to=38.5n
meas tran dummy avg v(xpump.dummy) from=20.5n to=38.5n
if charge > 1e29 or dummy > 1e29
  echo "error: a measure failed"
  quit 1
end
let equivalent_ps = -charge/9/{current}*1e12
let dummy_offset_mv = (dummy-{level})*1000
echo "equivalent_ps = $&equivalent_ps"
echo "dummy_offset_mv = $&dummy_offset_mv"
.endc
"""


def point(corner, netlist, work, level, skew):
    folder = work / f"v{level:.3f}_s{skew:+.0f}"
    body = BODY.format(vdd=corner.vdd, delay=f"{1e-9 + skew * 1e-12:.6e}", level=level, current=I_NOMINAL)
    deck = prepare(folder, "Pump gain point", corner, body, netlist, stdcells=True)
    found = figures(run(deck))
    if "equivalent_ps" not in found or "dummy_offset_mv" not in found:
        raise SimError(f"{folder}: the run printed no result")
    return level, skew, found["equivalent_ps"], found["dummy_offset_mv"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--levels", default="0.415,0.6,0.808")
    parser.add_argument("--skews", default="-30,0,10", help="ps, fb late")
    parser.add_argument("--jobs", type=int, default=1, help="runs side by side, one ngspice thread each")
    args = parser.parse_args()
    corner = Corner.named(args.corner)
    work = ROOT / "build" / "pump_gain" / corner.name
    netlist = leaf_netlist(["pfd", "charge_pump"])
    points = list(itertools.product((float(v) for v in args.levels.split(",")),
                                    (float(v) for v in args.skews.split(","))))
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda p: point(corner, netlist, work, *p), points))
    print(f"corner {corner.name}: vctrl (V), skew (ps), net charge a cycle as time at 100 uA (ps), dummy - vctrl (mV)")
    for level, skew, equivalent, offset in results:
        print(f"{level:.3f} {skew:+6.1f} {equivalent:8.3f} {offset:+7.3f}")


if __name__ == "__main__":
    try:
        main()
    except SimError as error:
        print(f"pump gain failed: {error}", file=sys.stderr)
        sys.exit(1)
