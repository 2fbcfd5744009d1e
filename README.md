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
clean-clone `.ci/run` of commit b7a23a9 (its `signoff run`, bench by bench) unless another run is named. Rows that
are not met or not measured yet are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run |
|---|---|---|---|
| 3.0 GHz lock, whole transistor loop started in lock, typical / slow / fast | 15.7 / 12.1 / 33.3 ppm | 50 ppm | loop bench |
| Reference spur, typical / slow / fast | −42.6 / −39.6 / −42.9 dBc | −30 dBc | loop bench |
| Deterministic jitter, typical / slow / fast | 2.32 / 1.94 / 2.61 ps | 10 ps | loop bench |
| Power, both supplies, locked, typical / slow / fast | 54.3 / 65.8 / 48.4 mW | 120 mW | loop bench |
| Injection pulse against its width sweep's target, typical / slow / fast | 2.68 / 0.26 / 6.18 ps | 2 ps | ring bench |
| Injection pattern and its spur at ε = 0, typical / slow / fast | 1.29 / 1.24 / 1.28 ps, −47.0 / −46.8 / −47.5 dBc | 2 ps, −44 dBc | ring bench |
| Band overlap, typical / slow / fast | 53.5 / 55.3 / 52.8 % | 10 % | cell bench |
| Reach at 2.5 GHz, typical / slow / fast | 15.5 / 14.1 / 15.2 % | 0 % | cell bench |
| Band at vmid for 3.0 GHz and 2.5 GHz, typical / slow / fast | 6, 4 / 10, 7 / 2, 1 of 15 |  | cell bench |
| Fine range in cell speed, typical / slow / fast | 16.0 / 16.3 / 16.3 % | 15 % | cell bench |
| Ring/VCDL ratio drift from −40 to 125 °C at fixed codes, typical / slow / fast | 0.192 / 0.288 / 0.442 % | 0.5 % | cell bench |
| Worst V_CE, worst forward V_BC, typical / slow / fast | 1.090 / 1.092 / 1.221 V, 0.3734 / 0.3784 / 0.3899 V | 1.4 V, 0.40 V | cell bench |
| Fine range in current, worst of −40 / 27 / 125 °C, typical / slow / fast | 16.1 / 16.2 / 15.9 % | 15 % | dac bench |
| Trim code, ring error after the count-based search, typical / slow / fast | 17, 0.169 % / 18, 0.125 % / 16, 0.196 % | 0.4 % | ringvcdl bench |
| Trim span and step, typical / slow / fast | 4.89, 0.326 / 4.64, 0.312 / 5.08, 0.338 % | 4 %, 0.28 % | ringvcdl bench |
| Ring error over ten typical mismatch samples | all ten within 0.250 %, at codes 2 to 26 | 0.4 % | ringvcdl bench |
| Pump net charge a cycle in lock, typical / slow / fast | 0.949 / 0.833 / 1.990 ps | 2 ps | charge_pump bench |
| Pump up/down mismatch at vdd 1.14 V, typical / slow / fast | 0.036 / 0.112 / 0.022 % | 0.4 % | charge_pump bench |
| Tail line current after a vctrl step, 63 % time, typical / slow / fast | 7.98 / 9.69 / 6.77 ns | 3 ns | vctrl_step bench |
| Cell delay stand-in after a vctrl step, 63 % time and overshoot, typical / slow / fast | 10.20 / 12.29 / 9.17 ns, 0.16 / 0.21 / 0.11 % | 3 ns, 10 % | vctrl_step bench |
| β and lock range from one injection run, typical / slow / fast | 0.920, 2.56 % / 0.867, 2.40 % / 0.955, 2.65 % |  | model bench |
| vctrl-to-delay lag and ring path lag, measured, typical / slow / fast | 9.25, 69.0 / 11.66, 77.6 / 8.25, 64.5 ns |  | model bench |
| Cold start to lock, model on the measured blocks, typical / slow / fast | 75.3 / 75.3 / 75.3 µs | 100 µs | model bench |
| DLL bandwidth, model on the measured blocks, typical / slow / fast | 5.70 / 4.58 / 7.56 MHz | 10 MHz | model bench |
| 2.5 GHz cold start ends in lock, model, typical / slow / fast | yes / yes / yes (band, trim 4, 11 / 7, 12 / 1, 13) | yes | model bench |
| Random jitter, 10 kHz to 100 MHz, estimate at the measured β | 1.59 ps | 3 ps | model bench |
| Lock through a 10 °C/ms ramp, model, typical / slow / fast | yes / yes / yes | stretch | model bench |
| Logic bench, failures of checks | 0 of 28951 | 0 | logic bench |
| Simulator CPU of the whole run, summed from the benches' cpu_s | 10076 s (168 core-minutes) | 200 core-minutes | `.ci/run` |

The signoff loop bench is the whole transistor loop started in lock from its own tuning runs. The specification's
split (block runs, a settling run of the DLL, the trim search at the settled vctrl, and the whole transistor loop
started there with a 33 ps reference step after its window) is built as `benches/loop_split.py` (`make loop-split`),
but its settling run does not settle within 40 cycles while the delay lags vctrl by 8 to 12 ns, and it takes over
2000 s of CPU a corner, so it runs outside CI and the DLL's static phase error and the model comparison have no
signoff figure (`doc/design_notes.rst`, Split loop bench). The model bench measures the blocks at each corner,
writes the model's parameter file and runs the model on it; β and the lock range in that file come from one
injection run of the ring bench's circuit. The flow and the layout are not built.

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
