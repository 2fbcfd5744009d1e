# Abitone

Abitone is a sampling-clock multiplier IP in IHP SG13G2. It turns a 500 MHz reference into a 3.0 GHz (M = 6) or
2.5 GHz (M = 5) clock for ADC samplers. The clock comes from a three-stage npn13G2 CML ring that is injection locked
at every reference edge. The ring sits in no loop. Its free-running frequency is held by an analog DLL whose 36-cell
VCDL is built from the same delay cell and shares the ring's control, so the ring follows process, supply and
temperature while it stays locked. The technique follows "PVT-Robust Ultra-Low-Jitter Clock Multipliers Using an
Injection-Locking Technique" (Kim, UNIST, 2015), chapter IV.

```
ref_p/n ─► receiver ─► D0 ─► cell 1 … cell 30 … cell 36 ─► end dummy            (vcdl)
                        │            │           │
                        │            └─► tap_select ◄┘ (m_sel) ─► cml_to_cmos ─► pfd.fb
                        └─► tap_select (dummy) ─► cml_to_cmos ─► pfd.ref
pfd ─► charge_pump ─► loop_filter (vctrl) ─► tail_dac ─► replica_bias ─► every delay cell
ref_p/n ─► receiver 2 ─► pulse_generator (7 cells + interpolating pulse_gate, inj_en) ─► ring stage 0
ring node 0 ─► output_buffer ─► out_p/n (200 fF per side)
ring node 1 ─► cml_divider (÷4) ─► cml_to_cmos ─► monitor_divider (÷8) ─► mon
receiver 2 ─► cml_to_cmos ─► reference_divider (÷4) ─► clk_logic (125 MHz)
```

## Results

Every figure below is from the schematic (no layout is drawn yet) unless the model is named, and comes from the
clean-clone `.ci/run` of commit 8d8fd16 (its `signoff run`, bench by bench) unless another run is named. Rows that
are not met or not measured yet are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run |
|---|---|---|---|
| 3.0 GHz lock, whole transistor loop started in lock, typical / slow / fast | 29.2 / 9.83 / 46.0 ppm | 50 ppm | loop bench |
| Reference spur, typical / slow / fast | −40.0 / −41.6 / −45.4 dBc | −30 dBc | loop bench |
| Deterministic jitter, typical / slow / fast | 3.65 / 3.20 / 3.06 ps | 10 ps | loop bench |
| Power, both supplies, locked, typical / slow / fast | 55.9 / 68.3 / 49.6 mW | 120 mW | loop bench |
| Injection pulse against its width sweep's target, typical / slow / fast | 6.10 / 0.91 / 2.68 ps | 2 ps | ring bench |
| Injection pattern and its spur at ε = 0, typical / slow / fast | 4.17 / 4.87 / 3.72 ps, −40.3 / −38.9 / −41.7 dBc | 2 ps, −44 dBc | ring bench |
| Band overlap, typical / slow / fast | 45.2 / 47.6 / 44.0 % | 10 % | cell bench |
| Reach at 2.5 GHz, typical / slow / fast | 14.4 / 14.5 / 14.8 % | 0 % | cell bench |
| Band at vmid for 3.0 GHz, typical / slow / fast | 8 / 12 / 4 of 15 | | cell bench |
| Fine range in cell speed, typical / slow / fast | 16.0 / 16.4 / 16.4 % | 15 % | cell bench |
| Ring/VCDL ratio drift from −40 to 125 °C at fixed codes, typical / slow / fast | 0.163 / 0.256 / 0.304 % | 0.5 % | cell bench |
| Worst V_CE, worst forward V_BC, every corner | 1.21 V, 0.433 V | 1.4 V, 0.40 V | cell bench |
| Fine range in current, worst of −40 / 27 / 125 °C, typical / slow / fast | 16.1 / 16.3 / 15.9 % | 15 % | dac bench |
| Trim code, ring error after the count-based search, typical / slow / fast | 15, 0.051 % / 25, 0.101 % / 6, 0.001 % | 0.4 % | ringvcdl bench |
| Trim span and step, typical / slow / fast | 4.20, 0.285 / 4.23, 0.281 / 4.34, 0.290 % | 4 %, 0.28 % | ringvcdl bench |
| Ring error over ten typical mismatch samples | 9 within 0.254 % at codes 3 to 28; sample 3 at code 31 with 1.819 % left | 0.4 % | ringvcdl bench |
| Pump net charge a cycle in lock, typical / slow / fast | 0.948 / 0.833 / 1.997 ps | 2 ps | charge_pump bench |
| Pump up/down mismatch at vdd 1.14 V, typical / slow / fast | 0.036 / 0.112 / 0.022 % | 0.4 % | charge_pump bench |
| Tail line current after a vctrl step, 63 % time, typical / slow / fast | 8.72 / 10.61 / 7.36 ns | 3 ns | vctrl_step bench |
| Cell delay stand-in after a vctrl step, 63 % time and overshoot, typical / slow / fast | 9.72 / 11.42 / 8.70 ns, 0.19 / 0.23 / 0.14 % | 3 ns, 10 % | vctrl_step bench |
| β and lock range from one injection run, typical / slow / fast | 0.797, 2.20 % / 0.749, 2.08 % / 0.820, 2.26 % | | model bench |
| vctrl-to-delay lag and ring path lag, measured, typical / slow / fast | 9.41, 58.8 / 11.49, 70.4 / 8.34, 52.5 ns | | model bench |
| Cold start to lock, model on the measured blocks, typical / slow / fast | 75.3 / 75.3 / 75.3 µs | 100 µs | model bench |
| DLL bandwidth, model on the measured blocks, typical / slow / fast | 5.71 / 4.75 / 7.08 MHz | 10 MHz | model bench |
| 2.5 GHz cold start ends in lock, model, typical / slow / fast | yes / yes / no (trim search ends at code 0) | yes | model bench |
| Random jitter, 10 kHz to 100 MHz, estimate at the measured β | 1.89 ps | 3 ps | model bench (`benches/noise_rj.py`) |
| Lock through a 10 °C/ms ramp, model, typical / slow / fast | yes / yes / no | stretch | model bench |
| Logic bench, failures of checks | 0 of 28951 (make logic after f9c1c61) | 0 | logic bench |
| Signoff CPU of the whole run | 15876 s printed by the benches (265 core-minutes; 231 in the run of 8d8fd16) | 200 core-minutes | clean-clone `.ci/run` of 8a75499 |
| DLL static phase error, split bench outside CI, typical / slow / fast | 0.45 / 0.32 / 0.68 ps | 5 ps | `make loop-split`, branch h4-split, blocks before the feed resistor |

The signoff loop bench is the whole transistor loop started in lock from its own tuning runs. The specification's
split (block runs, a settling run of the DLL on transistors with the ring held still, the trim search at the settled
vctrl, and the whole transistor loop started there with a 33 ps reference step after its window) is built as
`benches/loop_split.py` (`make loop-split`), but it takes 1840 to 2165 s of CPU a corner, over half the loop bench's
time-out, so it runs outside CI until it fits (`doc/design_notes.rst`, Split loop bench). The model bench
measures the blocks at each corner, writes the model's parameter file and runs the model on it; β and the lock range
in that file come from one injection run of the ring bench's circuit. The flow and the layout are not built.

## Tools

The project needs ngspice (45 or newer, with the kit's OSDI models), Python 3 with numpy and pytest, GNU make, g++,
Verilator, Icarus Verilog, Yosys with `read_slang`, the IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends
with one verdict line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
stands on the pending list.

## Use

On a fresh machine:

```
make loop    # the typical closed loop on transistors, with its figures printed
make test    # the measurement code's tests and the model's closed-form tests
```

`make signoff` runs `signoff run` on each configuration in `signoff/`, and `.ci/run` does everything that CI does.
Block benches run one at a time at a corner, for example `make cell CORNER=tt`, `make ring`, `make ringvcdl`,
`make charge-pump` and `make model` (block runs and the model's rows). `make logic` runs the controller's bench around the model, and `make rtl-check` lints and
synthesises the controller.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the levels above (`vcdl`, `ring`, `pulse_generator`, the dividers, `abitone`) |
| `rtl/` | the SystemVerilog controller |
| `model/` | the event-driven C++ model around the Verilator build of the controller |
| `benches/` | block benches (plain ngspice decks and command scripts), the loop bench `loop.py` and its split `loop_split.py`, the logic bench, and the behavioural twins used only in development |
| `measure/` | edge, frequency, jitter, spur, phase error and power measurements |
| `simrun/` | deck preparation and ngspice runs, the loop decks that several benches share, the VCDL generator |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | datasheet, design review, design notes |
