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

Every figure below is from the schematic (no layout is drawn yet) at the typical corner (tt, vcc 2.5 V, vdd 1.2 V,
27 °C) unless a corner is named or the model is, and names the run that made it. "signoff sim" is
`signoff sim signoff/abitone.toml BENCH --corner C` on the blocks of this landing, and the clean-clone `.ci/run` of
this landing (commit 40ec1d6) gave the same figures for every row it judges. Rows that are not met or not
measured yet are listed in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run |
|---|---|---|---|
| 3.0 GHz lock, whole transistor loop started in lock, typical / slow / fast | 4.60 / 2.15 / 3.58 ppm | 50 ppm | signoff sim, loop bench |
| Reference spur, typical / slow / fast | −30.57 / −31.54 / −30.68 dBc | −30 dBc | signoff sim, loop bench |
| Deterministic jitter, typical / slow / fast | 9.27 / 8.51 / 10.35 ps | 10 ps | signoff sim, loop bench |
| VCDL error and vctrl change in that window, typical / slow / fast | 0.21 ps, +0.23 mV / 0.04 ps, +0.04 mV / 1.67 ps, −0.23 mV | | signoff sim, loop bench |
| Power, both supplies, locked, typical / slow / fast | 51.1 / 62.6 / 44.7 mW | 120 mW | signoff sim, loop bench |
| Loop bench CPU, typical / slow / fast | 650 / 1058 / 812 s and 758 / 1342 / 951 s | 20 min (half the time-out) | the same two runs |
| Simulator and build CPU of a whole signoff run | 12631 s and 15068 s (210.5 and 251 core-minutes) | 200 core-minutes | two clean-clone `.ci/run`s (commits 40ec1d6 and b146a4e) |
| DLL settling from 30 ps, split bench, error after 24 cycles, typical / slow / fast, pump before its reference cascode | 7.85 / 20.2 / 2.46 ps, not settled | 0.2 ps fit spread | `benches/loop_split.py --stop-after settle` |
| Injection pulse width error, typical / slow / fast | −2.11 / −1.72 / −1.17 ps | 2 ps | signoff sim, ring bench |
| Injection pattern and its spur at ε = 0, typical / slow / fast | 8.59 / 8.56 / 8.70 ps, −31.6 / −31.3 / −31.3 dBc | 2 ps, −44 dBc | signoff sim, ring bench |
| Band overlap, reach at 2.5 GHz, fine range in cell speed | 71.0 %, 15.0 %, 15.7 % | 10 %, 0 %, 15 % | signoff sim, cell bench |
| Fine range in cell speed at slow | 10.3 % | 15 % | signoff sim, cell bench |
| Ring/VCDL ratio drift from −40 to 125 °C, typical / slow / fast | 1.49 / 1.40 / 2.02 % | 0.15 % (budget) | signoff sim, cell bench |
| Worst V_CE, worst forward V_BC | 1.09 V, 0.407 V | 1.4 V, 0.40 V | signoff sim, cell bench |
| Fine range in current at −40 / 27 / 125 °C, worst corner | 15.8 % | 15 % | `benches/tail_dac.sp` |
| icp, typical / slow / fast | 10.0 / 9.0 / 11.1 µA | | `benches/tail_dac.sp` |
| Trim code found by the count-based search, typical | 18 | 16 ± 3 | signoff sim, ringvcdl bench |
| Ring error after the count-based trim search, typical | 0.010 % | 0.4 % | signoff sim, ringvcdl bench |
| Trim span, typical | 4.43 % | 4 % | signoff sim, ringvcdl bench |
| Ring error over ten typical mismatch samples | 7 of 10 within 0.134 %, 3 out of the trim's reach (up to 6.87 %) | 0.4 % | signoff sim, ringvcdl bench |
| Pump net charge a cycle in lock, typical / slow / fast | 0.953 / 0.833 / 1.997 ps | 2 ps | clean-clone signoff run of this landing, charge_pump bench |
| Pump up/down mismatch at vdd 1.14 V, typical / slow / fast | 0.036 / 0.112 / 0.022 % | 0.4 % | same run |
| Tail line current and cell delay after a vctrl step, 63 % time, typical / slow / fast | 6.2 / 7.5 / 5.3 ns and 10.8 / 19.1 / 9.4 ns | 3 ns, 3 ns | signoff sim, vctrl_step bench |
| Cell delay overshoot after a vctrl step, typical / slow / fast | 2.1 / 1.8 / 1.7 % | 10 % | signoff sim, vctrl_step bench |
| Cold start to lock, model on the measured blocks, every corner | 75.3 µs | 100 µs | signoff sim, model bench |
| DLL bandwidth, model on the measured blocks, typical / slow / fast | 5.57 / 4.35 / 6.86 MHz | 10 MHz | signoff sim, model bench |
| 2.5 GHz cold start ends in lock, model, typical / slow / fast | yes / yes / no (band search at band 0 is 15 % fast) | yes | signoff sim, model bench |
| Random jitter, 10 kHz to 100 MHz, estimate at the measured β of 1.11 | 1.06 ps | 3 ps | model bench (`benches/noise_rj.py`), branch h5-logic |
| Lock through a 10 °C/ms ramp, model, typical / slow / fast | yes / no / no | stretch | signoff sim, model bench |
| Logic bench, failures of checks | 0 of 28951 | 0 | `make logic` |
| vctrl monitor thresholds over corners | 0.368 to 0.372 V, 0.826 to 0.834 V | | `benches/vctrl_window.sp` |

The signoff loop bench is still the transistor half of the specification's split, started in lock from the codes and
vctrl of its tuning runs. The split itself (settling run, trim search at the settled vctrl, transistor run) is built
in `benches/loop_split.py` and does not pass yet, because the DLL does not settle in its 24 cycles while the cell
delay follows vctrl in 9 to 19 ns (`doc/design_notes.rst`). The model bench measures the blocks at each corner, writes
the model's parameter file and runs the model on it; β and the lock range in that file come from one injection run
of the ring bench's circuit. The flow and the layout are not built.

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
| `benches/` | block benches (plain ngspice decks and command scripts), the loop bench `loop.py`, the split `loop_split.py`, the logic bench, and the behavioural twins used only in development |
| `measure/` | edge, frequency, jitter, spur, phase error and power measurements |
| `simrun/` | deck preparation and ngspice runs |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | datasheet, design review, design notes |
