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
27 °C) unless a corner is named, and names the run that made it. Rows that are not met or not measured yet are listed
in `signoff/pending`, which CI prints.

| Figure | Value | Limit | Run |
|---|---|---|---|
| 3.0 GHz lock at typical, whole transistor loop started in lock | 19.0 ppm, 60 edges in ten cycles | 50 ppm | `make loop` |
| Reference spur and deterministic jitter at typical | −27.7 dBc, 15.0 ps | −30 dBc, 10 ps | `make loop` |
| Power at typical, both supplies, locked | 44.5 mW | 120 mW | `make loop` |
| Loop bench CPU at typical (tuning runs and ten locked cycles) | 1197 s | 22 min | `make loop` |
| 3.0 GHz lock, spur, jitter and power at slow (ss, 125 °C, 2.375 V) | 0.21 ppm, −25.9 dBc, 14.4 ps, 55.0 mW | | `signoff run`, loop bench |
| 3.0 GHz lock, spur, jitter and power at fast (ff, −40 °C, 2.625 V) | 3.2 ppm, −24.4 dBc, 14.1 ps, 39.8 mW | | `signoff run`, loop bench |
| Delay cell, tail current for 55.6 ps / 66.7 ps | 159 µA / 130 µA | | `make cell` |
| Ring/VCDL ratio, drift from −40 to 125 °C | 0.638, 0.93 % | | `make cell` |
| Ring duty cycle, worst V_CE, worst forward V_BC | 49.5 %, 1.18 V, 0.30 V | 1.4 V, 0.30 V | `make cell` |
| Charge pump up/down mismatch, vctrl 0.35 to 0.85 V, vdd 1.14 V | 0.246 % | 0.4 % | `make charge-pump` |
| Trim step and reach in tail current | 0.3175 %, +4.76 % / −5.08 % | | `benches/tail_dac.sp` |
| Trim step in ring frequency at the band and vctrl chosen at each corner | 0.288 % (typical), 0.259 % (slow), 0.271 % (fast) | ≥ 0.28 % | loop bench tuning runs in `signoff run` |
| vctrl monitor thresholds over corners | 0.368 to 0.372 V, 0.827 to 0.834 V | | `benches/ptat_bias.sp` |
| Output buffer swing and 20–80 % rise into 200 fF at 3 GHz | 0.40 V, 34 ps | | `benches/output_buffer.sp` |

The loop bench runs the transistor half of the specification's split: it finds the codes at its corner and runs ten
locked reference cycles of the whole transistor loop. The settling run with behavioural oscillator and dividers, the
model, the logic and the layout are not built yet. The loop locks at all three corners, and the spur and jitter rows
are missed at all three (`doc/design_notes.rst`).

## Tools

The project needs ngspice (45 or newer, with the kit's OSDI models), Python 3 with numpy and pytest, GNU make, the
IHP SG13G2 kit under `PDK_ROOT`, and `signoff`, the sign-off command installed on the machine. `signoff run` ends
with one verdict line, and only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure
stands on the pending list.

## Use

On a fresh machine:

```
make loop    # the typical closed loop on transistors, with its figures printed
make test    # the measurement code's tests
```

`make signoff` runs `signoff run` on each configuration in `signoff/`, and `.ci/run` does everything that CI does.
Block benches run one at a time at a corner, for example `make cell CORNER=tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a block, and the levels above (`vcdl`, `ring`, `pulse_generator`, the dividers, `abitone`) |
| `benches/` | block benches (plain ngspice decks), the loop bench `loop.py`, and the behavioural twins used only in development |
| `measure/` | edge, frequency, jitter, spur, phase error and power measurements |
| `simrun/` | deck preparation and ngspice runs |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review, design notes |
