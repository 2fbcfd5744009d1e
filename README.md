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
ref_p/n ─► receiver 2 ─► pulse_generator (3 cells + pulse_gate, inj_en) ─► ring stage 0
ring node 0 ─► output_buffer ─► out_p/n (200 fF per side)
ring node 1 ─► cml_divider (÷4) ─► cml_to_cmos ─► monitor_divider (÷8) ─► mon
receiver 2 ─► cml_to_cmos ─► reference_divider (÷4) ─► clk_logic (125 MHz)
```

## Results

Every figure below is from the schematic (no layout is drawn yet) at the typical corner (tt, vcc 2.5 V, vdd 1.2 V,
27 °C) unless a corner is named or the model is, and names the run that made it. Rows that are not met or not
measured yet are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run |
|---|---|---|---|
| 3.0 GHz lock, whole transistor loop started in lock, typical / slow / fast | 15.6 / 19.3 / 61.1 ppm | 50 ppm | signoff run, loop bench |
| Reference spur, typical / slow / fast | −30.6 / −30.0 / −21.0 dBc | −30 dBc | signoff run, loop bench |
| Deterministic jitter, typical / slow / fast | 9.53 / 9.24 / 19.7 ps | 10 ps | signoff run, loop bench |
| VCDL error and vctrl change in that window, typical / slow / fast | 0.53 ps, +0.04 mV / 1.91 ps, −0.66 mV / 3.16 ps, −0.98 mV | | signoff run, loop bench |
| Power at typical, both supplies, locked | 47.6 mW | 120 mW | signoff run, loop bench |
| Loop bench CPU, typical / slow / fast | 535 / 629 / 758 s | 20 min (half the time-out) | signoff run, loop bench |
| DLL settling from 30 ps, split bench, error after 24 cycles, typical / slow / fast, pump before its reference cascode | 7.85 / 20.2 / 2.46 ps, not settled | 0.2 ps fit spread | `benches/loop_split.py --stop-after settle` |
| Injection pulse width error, pattern, pattern spur at ε = 0, typical | −2.5 ps, 8.8 ps, −31.8 dBc | 2 ps, 2 ps, −44 dBc | `make ring`, signoff run |
| Band overlap, reach at 2.5 GHz, fine range in cell speed | 71.0 %, 15.1 %, 15.7 % | 10 %, 0 %, 15 % | `make cell` |
| Fine range in cell speed at slow | 10.7 % | 15 % | `make cell CORNER=slow` |
| Ring/VCDL ratio drift from −40 to 125 °C, typical / slow / fast | 1.37 / 1.17 / 2.01 % | 0.15 % (budget) | `make cell` |
| Worst V_CE, worst forward V_BC | 1.09 V, 0.406 V | 1.4 V, 0.40 V | `make cell` |
| Fine range in current at −40 / 27 / 125 °C, worst corner | 15.8 % | 15 % | `benches/tail_dac.sp` |
| icp, typical / slow / fast | 10.0 / 9.0 / 11.1 µA | | `benches/tail_dac.sp` |
| Trim code found by the count-based search, typical / slow / fast | 18, 22, 15 | 16 ± 3 at typical, 3 to 29 | signoff run, ringvcdl bench |
| Trim step in ring frequency, typical / fast | 0.298 %, 0.304 % | ≥ 0.28 % | signoff run, ringvcdl bench |
| Ring error after the count-based trim search, typical / slow / fast | 0.021 / 0.071 / 0.061 % | 0.4 % | `make ringvcdl` |
| Trim span, typical / slow / fast | 4.43 / 4.34 / 4.53 % | 4 % | `make ringvcdl` |
| Pump net charge a cycle in lock, typical / slow / fast | 0.953 / 0.833 / 1.997 ps | 2 ps | signoff run, charge_pump bench |
| Pump up/down mismatch at vdd 1.14 V, typical / slow / fast | 0.036 / 0.112 / 0.022 % | 0.4 % | signoff run, charge_pump bench |
| Tail line current after a vctrl step, 63 % time, typical | 6.2 ns | 3 ns | `benches/vctrl_step.sp` |
| Cold start to lock on the typed corner parameters, model | 75.3 µs | 100 µs | `make logic` |
| Logic bench, failures of checks | 1 listed miss of 28951 | 0 | `make logic` |
| vctrl monitor thresholds over corners | 0.368 to 0.372 V, 0.826 to 0.834 V | | `benches/vctrl_window.sp` |

The signoff loop bench is still the transistor half of the specification's split, started in lock from the codes and
vctrl of its tuning runs. The split itself (settling run, trim search at the settled vctrl, transistor run) is built
in `benches/loop_split.py` and fails at every corner because the DLL does not settle (`doc/design_notes.rst`). The
model runs on parameter sets typed from the design notes, because the model bench that measures the blocks at each
corner is not built yet. The flow and the layout are not built.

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
Block benches run one at a time at a corner, for example `make cell CORNER=tt`, `make ring`, `make ringvcdl` and
`make charge-pump`. `make logic` runs the controller's bench around the model, and `make rtl-check` lints and
synthesises the controller.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the levels above (`vcdl`, `ring`, `pulse_generator`, the dividers, `abitone`) |
| `rtl/` | the SystemVerilog controller |
| `model/` | the event-driven C++ model around the Verilator build of the controller |
| `benches/` | block benches (plain ngspice decks and command scripts), the loop bench `loop.py`, the split `loop_split.py`, the logic bench, and the behavioural twins used only in development |
| `measure/` | edge, frequency, jitter, spur, phase error and power measurements |
| `simrun/` | deck preparation and ngspice runs |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | datasheet, design review, design notes |
