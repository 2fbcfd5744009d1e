Design notes
============

These notes keep each design failure met while building Abitone, with its cause and fix, and the numbers behind
each choice that a later reader would question. Figures name the run that made them.

Tail unit and lines
-------------------

Every CML block takes its tail current from a common tail unit, an npn13G2 (Nx=1) with an rppd emitter resistor of
w = 1 µm and l = 3.6 µm (995 Ω at typical, a DC run of the unit alone). A line is the unit's base voltage, so any
block that places k units on a line copies k times its current. ``tail_dac`` drives each line through an hv NMOS
follower, because 45 tails on the VCDL line would otherwise take their base current from the reference (review
finding R1).

The VCDL line carries about 49 units (38 VCDL cells, the receivers, the pulse generator, the selectors and the
replica amplifier's bias unit). The ring line carries the three ring cells and the ring replica amplifier's bias
unit. The aux line carries 35 units of 200 µA for the output buffer (23) and the CML divider (12).
``benches/tail_dac.sp`` loads the three lines with 49, 5 and 40 units.

The replicas take no tail unit from a line. ``tail_dac`` sinks twice the unit current from each replica's half cell
through copies of its own path devices on tn, the gate of the tail path's NMOS diode (ports ``tail_feed`` and
``ring_feed``). The VCDL replica's copy is two instances of ``Mto``, with their gates behind 1.1 kΩ (section vctrl
to delay). The ring replica's copy is two sets of the ring path's fingers with their own trim switches, on tn
through the same 25 µm rppd and 60 µm cap_cmim low-pass as the ring path's output mirror. The split (``Mpt``, ``Mpr2``), the path diodes and every line reference unit therefore lie
outside the ratio of the two replica currents (section Ring/VCDL ratio under mismatch). The copies' drains sit at the
emitter of the replica's signal device, one V_BE under vcc, near the drain of ``Mto`` at p2, because these weak
inversion devices move by about 15 % of their current per volt of drain voltage. A DC run of the vctrl_step deck
(typical) put the VCDL copy 0.95 % under ``Mto`` at band 0 and 0.4 % under at band 8.

Delay cell
----------

The cell is an npn13G2 pair with hv PMOS loads whose gate the replica amplifier sets, and a 2.95 µm square cap_cmim
on each output. Each load is three separate instances of w = 3 µm, l = 0.4 µm and two fingers, so 9 µm a side. One tail unit feeds a steering stage. With ``inj_n`` high the whole
current reaches the signal pair. With ``inj_p`` high half of it goes to the injection device, whose base is at vcc and
whose collector is on ``out_n``. Its partner on ``out_p`` is held off, so both outputs carry the same collector load.

The first cell, with 6 µm loads and 3.2 µm capacitors, gave in ``benches/cell.sp`` (typical, 27 °C, ideal tail
current into a diode-connected unit):

.. list-table::
   :header-rows: 1

   * - Tail current
     - Cell delay
     - Three-cell ring
     - Ring/VCDL ratio
   * - 100 µA
     - 83.5 ps
     - 3.13 GHz
     - 0.638
   * - 150 µA
     - 58.8 ps
     - 4.35 GHz
     - 0.652
   * - 200 µA
     - 45.3 ps
     - 5.52 GHz
     - 0.667
   * - 250 µA
     - 37.0 ps
     - 6.65 GHz
     - 0.678

The cell delay is 55.6 ps at 159 µA and 66.7 ps at 130 µA. The ring reaches 3.0 GHz at 95 µA and 2.5 GHz at 76 µA.
The ring duty cycle is 49.5 %, the worst npn collector-emitter voltage 1.18 V and the worst forward collector-base
voltage 0.30 V (review finding 6). One run each at the slow and fast corners put 55.6 ps at 248 µA and 111 µA, and
the ring's 3.0 GHz at 149 µA and 65 µA. The device rules were not rerun at those corners after a fault in the rule
check was mended, so they stand for typical only.

- The architecture expects the ring to run about 10 % faster than the VCDL cell at equal current. It runs 1.55 times
  faster, because a ring stage never settles and its differential swing stays near ±0.13 V against ±0.30 V in the
  chain. The ratio is steady over corners (0.595 to 0.60 of the VCDL current gives 3.0 GHz at typical, slow and fast),
  so the ring offset of ``tail_dac`` is set to ``k_ring = 0.6`` and the trim covers the rest.
- In absolute current the slow corner needs 248 µA for 55.6 ps, at the top of the 100 to 250 µA range of a 10 µA unit.
  The unit is PTAT, so in band codes the need is 10.8 (slow), 6 (typical) and 2.9 (fast) at 3.0 GHz, and 6.8 to 0.6 at
  2.5 GHz, all inside the 16 codes. The band overlap and reach rows are not measured yet.
- The ratio moves by 0.93 % from −40 to 125 °C at the current that gives 3.0 GHz (typical process). The jitter budget
  leaves 0.15 % for drift after calibration, so a part calibrated at one end of the range and run at the other would
  miss the deterministic jitter and spur rows. This is the second review's case 1 and review finding R4, and it stays
  open (``ratio_drift`` in ``signoff/pending``).

Load width at the slow corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 6 µm loads the replica's load gate reached ground at the slow corner (2.375 V, 125 °C) at band 12 with vctrl
0.85 V and at bands 13 to 15 (review finding K10). The PMOS then cannot lower its resistance further, the swing grows
with the current, and the cell bench read a fine range of 10.33 % in speed at slow and a forward V_BC of 0.509 V.
The loads are now 9 µm (cell and replicas alike). DC runs of the vctrl_step deck at the slow corner with vctrl 0.85 V
put the gate at 0.579 V at band 12 and 0.429 V at band 15, and at 0.742 V at band 12 and vmid. The 10 % lower
swing reference (section Forward collector-base voltage) takes the gate at band 15 and 0.85 V to 0.328 V (a DC run
of the cell bench's chain deck at slow, 125 °C).

The wider loads added drain capacitance, and the first run with them (3.2 µm capacitors) read the cell 6 to 8 %
slower at typical. With 2.95 µm capacitors the delay at vmid against band, which is delay against line current,
lies within 0 to +2.2 % of the 6 µm cell at typical, the most at band 0 (``signoff sim`` of the cell bench, branch
h1-mismatch, before and after). A run with eight emitters in the replica's signal device, whose feed copies then sat
nearer the line's, read −0.6 to +0.8 % at typical and −2.0 to −3.4 % at slow for bands 0 to 14. Band 15 at slow is
5.3 % faster there, because the old cell sat on the knee.

The cell bench at typical now reads 70.41 % of band overlap, 16.01 % of fine range in speed, 0.4134 V of forward
V_BC (0.4072 V before) and a ratio drift of 2.09 % from −40 to 125 °C (1.37 % before). At slow the run with eight
emitters read 71.76 % of overlap, 16.23 % of fine range (10.33 % before) and 0.4025 V of forward V_BC (0.509 V
before). The larger drift at typical comes with this change and was not looked into.

The wider load runs nearer saturation at the low bands (V_SG 1.14 V at typical band 0 instead of 1.32 V), so the
swing there follows a current error between cell and replica about three times as strongly as at the top bands. A
replica fed 1 % short of the line current gave a 3.8 % larger static swing at typical band 0 and 0.6 % at band 8.

Bias and tail DAC
-----------------

``ptat_bias`` is a delta-V_BE core (1:8, 10 µA at 27 °C) with a start-up branch. A zero-TC voltage of 0.96 V (this
HBT's V_BE extrapolates to about 1.0 V, so 1.2 V is not available) feeds one ladder for vmid, vlo and vhi.
``benches/ptat_bias.sp`` gives vmid 0.598 to 0.603 V, vlo 0.368 to 0.372 V and vhi 0.827 to 0.834 V over all corners
and temperatures, with 0.004 mV/V of vdd sensitivity, and a swing reference of 0.209, 0.270 and 0.362 V at −40, 27
and 125 °C (typical). The reference was 0.232, 0.300 and 0.402 V until the signal pair's forward collector-base
voltage needed it 10 % lower (section Forward collector-base voltage).

``benches/tail_dac.sp`` reads a fine range in line current of 16.49, 16.76 and 15.87 % and a DLL bandwidth estimate
of 5.70, 4.65 and 7.09 MHz (typical, slow, fast), and a trim step of 0.396 % of ring current at band 7 and typical
(``signoff sim`` of the dac bench, branch r5-base). The vctrl slope comes from a zero-TC voltage over an rppd pair
and a gain cell on I_u, so the fine range holds at 125 °C. The top band is about 2 % low from the NMOS mirror's V_DS
in both paths alike.

Band DAC
~~~~~~~~

The band DAC sums six base units and the band code's binary-weighted units on the PMOS diode XMp1, each unit a
quarter of the diode XMnu's current, so the VCDL line current goes as 6 + band and spans 3.5:1. The ring takes about
5 + band (section Ring band base). The first DAC had ten base units of a fifth of the diode and spanned 2.5:1, and at
the fast corner its 2.5 GHz band search ended at band 0 with the ring 15 % fast at vmid while the slow corner's
3.0 GHz needed band 12 or 13 of 15 (review finding K3). 2.5 GHz at ff and −40 °C needs about 8.4 of those old units
and 3.0 GHz at ss and 125 °C about 22.5, so a lower base alone could not reach both with a band to spare.

The current a unit falls by about 11 % from band 0 to band 15, because the units' drains follow the PMOS diode, so
the model fits the base with the unit current on the lock bands (``band_base``) instead of taking the design value.
The controller's half-step thresholds use ``BAND_BASE`` = 5 (``rtl/abitone_sequencer.sv``), which is the base of the
ring that the band search counts. ``BAND_BASE`` in ``simrun/spice.py`` is the VCDL's 6, which the benches use to guess
a band and a first vctrl before their own runs. With 5 there the ringvcdl bench's first vctrl at fast missed by
130 ps of VCDL and its one secant step left 1.29 ps against the 1 ps tolerance, so the bench failed.

Cell bench figures (``signoff sim signoff/abitone.toml cell --corner C``, branch r5-base, schematic), against the
clean-clone run of c425d5b:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Band for 2.5 GHz, 3.0 GHz
     - 5, 7 (6, 8 before)
     - 9, 12 (10, 12)
     - 2, 3 (3, 4)
   * - band_overlap_pct
     - 53.19 (45.15)
     - 55.13 (47.55)
     - 52.37 (44.04)
   * - reach_2g5_pct
     - 14.64 (14.39)
     - 14.73 (14.52)
     - 14.98 (14.80)
   * - fine_range_pct
     - 16.04 (16.02)
     - 16.38 (16.44)
     - 16.42 (16.37)
   * - ratio_drift_pct
     - 0.130 (0.164)
     - 0.309 (0.258)
     - 0.418 (0.301)
   * - vbc_forward_max_v
     - 0.4134 (0.4135)
     - 0.4211 (0.4284)
     - 0.4329 (0.4331)
   * - cpu_s
     - 313 (393)
     - 334 (440)
     - 254 (350)

The fast corner's 2.5 GHz lies on band 2 with bands 0 and 1 below, and the slow corner's 3.0 GHz on band 12 with
three bands above. The vctrl step bench's line current reaches 63 % in 8.06, 9.79 and 6.83 ns (8.72, 10.61 and
7.36 ns before), because band 0 carries one more unit, and its delay figures and overshoot moved by under 0.05 ns
and 0.03 points (``signoff sim`` of the vctrl_step bench, and of the dac bench at slow and fast, on branch r5-base
before the cut's mirror was lengthened, which is off the VCDL path).

Ring band base
~~~~~~~~~~~~~~

With a common base the 2.5 GHz trim lay about 12 codes below the 3.0 GHz one, and the fast corner's 2.5 GHz
calibration ended at trim 0 with cal_fail (row lock_2g5, review finding K3). The 3.0 GHz codes spread over 6 (fast),
15 (typical) and 25 (slow).

The DAC is not the cause. A DC run of the DAC of f9c1c61 with its line loads (typical, vmid) keeps the ring line's
current within 0.27 % and the ring feed's within 0.18 % of a fixed share of the VCDL line's from band 0 to band 15.
The cells are: the ring/VCDL ratio 6·D·f (D the chain's cell delay, f the ring at trim 16, both at vmid) falls from
1.226 at band 0 to 1.000 at band 8 and 0.945 at band 15 at typical, and from 1.196 to 0.929 at fast (cell bench,
clean-clone run of c425d5b). A free-running ring stage never settles, and the ring's frequency rises with current at
an exponent of about 0.785 against the VCDL cell's 0.963 (model bench fits at typical), so the ring runs further ahead
of the VCDL on the low currents of 2.5 GHz and of the fast corner. At fixed codes the ratio moves by only about 1 %
from −40 to 125 °C while I_u grows by 68 %, so it follows the current in band units, not the absolute current.

The ring must therefore take a smaller base than the VCDL. The ring path and the ring's replica feed now give back
``ring_cut``·``k_ring`` band units through a PMOS mirror from eight separate unit instances on nu (section RING BAND
BASE of ``tail_dac``), and the VCDL gains one base unit, so the ring's base stays near 5 while the VCDL's is 6. A DC
run puts the cut at 1.11 to 1.17 of the ring's units from band 1 to band 14 at typical for ``ring_cut`` 1.38.
``k_ring`` is 0.642.

Tried first:

- A fixed cut of ``ring_cut``·I_u from pb, which does not follow vctrl, so that the ring current is a function of
  the VCDL line current alone. At 1.6 I_u (``k_ring`` 0.694) the fast corner's codes came to 16.7 at 3.0 GHz and
  15.8 at 2.5 GHz (cell bench interpolation), but at ss, 125 °C, band 0 and vctrl 0.35 V the ring ran at 0.54 GHz
  with ±0.1 V of swing and the cell bench failed (two ring edges in its 5 ns map run). At 1.0 and 0.85 I_u the ring
  there still ran at 0.74 and 0.76 GHz against 0.97 GHz with no cut (single development runs of that map deck).
  The ring there sits near its minimum current, where a 15 % cut of its current costs 40 % of frequency.
- The same cut as band units on the ring alone (ring base 4, VCDL base 5): 0.59 GHz at that point for about 1.1
  units.

Raising the VCDL's base instead keeps the ring's bottom current (about 6 % above the old one with the new ``k_ring``)
and makes the VCDL faster at band 0 (146.3 against 174.7 ps at slow). The cut grows by about 9 % of itself from −40 to
125 °C against the band units (DC runs at every corner, on the first sizing of the cut's mirror with the diode at
XMp1's current density), which ``ring_slope`` takes up (next section).

Trim codes (schematic, branch r5-base):

.. list-table::
   :header-rows: 1

   * - Run
     - Typical
     - Slow
     - Fast
   * - ringvcdl, 3.0 GHz: band, code, error_pct
     - 7, 18, 0.109
     - 11, 22, 0.006
     - 4, 14 or 15 (2 and 62 of 64 phases), 0.282
   * - ringvcdl, trim_step_pct, trim_span_pct
     - 0.311, 4.59
     - 0.300, 4.54
     - 0.323, 4.80
   * - model, 3.0 GHz cold start: band, trim
     - 7, 18
     - not run
     - 4, 20
   * - model, 2.5 GHz: band, trim, lock_2g5
     - 4, 7, 1
     - not run
     - 2, 12, 1
   * - before (clean-clone run of c425d5b): ringvcdl band, code; model 3.0 and 2.5 GHz trims
     - 8, 15; 15, 3
     - 12, 25; 24, 13
     - 5, 6; 5, 0 (cal_fail)

The ringvcdl runs are ``signoff sim signoff/abitone.toml ringvcdl --corner C --samples 0`` and the model runs
``signoff sim signoff/abitone.toml model --corner C``. The 3.0 GHz codes now span 14 to 22 over the corners against 6
to 25 before, and the fast corner's 2.5 GHz calibration ends on band 2 and trim 12, so lock_2g5 is 1 there. The
fast corner's ramp (stretch row) now holds lock as well. The model's power law of the ring against the VCDL line
current misses its runs by 0.67 % at typical and 1.16 % at fast (0.05 to 0.07 % before, limit 2 %), because the cut
follows the band and not the line current, so the ring is no longer one function of that current. Its 3.0 GHz trim
at fast (20) lies five codes above the ringvcdl bench's, and its 2.5 GHz trims (7 at typical, 12 at fast) differ
from the cell bench's interpolation at vmid (12 and 10) by up to five codes. No bench runs the trim search at
2.5 GHz on transistors. The slow corner's model run was not made on these blocks. Its DLL bandwidth at fast reads 7.77 MHz (7.08 MHz before) with vctrl at lock
0.494 V instead of 0.634 V, since band 4 now carries one unit more.

On the merged blocks, with the swing cut of section Forward collector-base voltage, the VCDL runs faster at equal
current and locks one band lower, and the ring fell behind by about 4 % (code 21 at typical with ``k_ring`` 0.672).
``k_ring`` is now 0.683, and ``ring_slope`` 0.13 (section Ring offset slope). ``signoff sim`` of the ringvcdl bench at
each corner on main after the merges (schematic) gives band 6, code 17, error_pct 0.176 and trim_span_pct 4.89 at
typical, band 10, code 18, 0.079 and 4.64 at slow, and band 3, code 16, 0.190 and 5.08 at fast. The model bench now
fits the ring against its own current, (base − c + band) band steps with the cut c fitted with the ring law
(``ring_cut_units``), because on the merged blocks the ring's law against the VCDL line current missed its runs by
2.14 % at typical and stopped the bench.

The cut adds one unshared device group to the ratio under mismatch: the eight NMOS unit instances, the diode and its
three output mirrors, which are 2 µm long and about 12 µm wide so that each carries its current over 25 µm² of gate
(the first sizing at 0.5 µm had 1.6 µm²). At typical band 7 the cut is about 10 % of the ring's current, so a 2 %
error of the cut moves the ring's current by about 0.2 %, and by about 0.3 % on the fast corner's 2.5 GHz band.
These are estimates: the mismatch samples and the thirty-seed run were not rerun on these blocks.

The output mirrors' gates take pd through the same 25 µm rppd and 60 µm cap_cmim low-pass as the ring path, because
the feed's share would otherwise carry the units' noise to the ring replica unfiltered. The model bench's random
jitter estimate at typical reads 1.89 ps (1.89 ps before); the filter was not tried away.

Ring offset slope
~~~~~~~~~~~~~~~~~

At fixed codes and with vctrl at lock the ring/VCDL ratio falls with temperature at every corner (review findings K5
and Q2). The section RING OFFSET SLOPE of ``tail_dac`` takes ``ring_slope``·I_u out of the ring path's diode XMp3 and
puts ``ring_slope``·0.251 Iz into it. Iz is the DAC's own current from the bandgap ladder (42.7, 40.3 and 34.6 µA at
−40, 27 and 125 °C against I_u of 7.9, 10.1 and 13.3 µA, DC run at typical), so the ring gains ``ring_slope``·7.5 µA
from −40 to 125 °C, falling with temperature, and nothing at 27 °C. The ring replica's feed carries the same devices
at twice the width (XMsz2, XMsu2). A PMOS copy of Iz feeds a diode like XMin, and both slope devices keep their
diodes' 4 µm length, because narrow or long copies moved the zero by a quarter of the copied current.

The current does not scale with the band, so its share and its effect are largest on the fast corner's low bands. Per
unit of ``ring_slope`` the signed drift, (ratio at 125 °C − ratio at −40 °C) / ratio at 27 °C with the ratio as VCDL
over ring, moved by +5.9 % (typical), +4.9 % (slow) and +7.1 % (fast) on the first blocks (branch h2-range), and by
+7.5 % at fast on these (from three cell bench runs at fast with the cuts above). Self-heating in the cells and ring
loads (``--self-heating``) added +0.20, +0.21 and +0.13 % to the signed drift on the first blocks.

With the ring band base, ``ring_slope`` is 0.18 (0.27 before), set so that slow and fast lie either side of zero.
The cell bench reads a signed drift of −0.01 % (typical), −0.309 % (slow) and +0.418 % (fast), and ratio_drift_pct
of 0.130, 0.309 and 0.418 % (``signoff sim`` of the cell bench, branch r5-base, ``selft=0``). On the first sizing of
the cut's mirror (0.5 µm, ``ring_cut`` 1.3) the same bench read −0.11, −0.37 and +0.24 %. By the per-unit figures
``ring_slope`` 0.17 would leave about ±0.35 % at slow and fast; it was not run. The swing cut of section Forward
collector-base voltage moved every corner's signed drift by about +0.25 % at fixed slope (branch r6-vbc, where 0.27
became 0.22), so on the merged blocks ``ring_slope`` is 0.13, which by the per-unit figures puts slow and fast near
−0.30 and +0.30 %. When the delay cell or the DAC's paths change, ``ring_slope`` is set again from the per-unit
figures.


Ring line noise
~~~~~~~~~~~~~~~

The first random jitter estimate (``benches/noise_rj.py``, typical, β 0.7) was 3.33 ps against the 3 ps row, and the
ring line carried 2.74 ps of it. Referred to vctrl, the line's noise was white at 30 nV/√Hz near 10 MHz and spread
over the DAC's ring path: the gain cell's output (XMpo, XQo, XQx), the trim mirror (XMrn, XMrf) and the gain cell's
tail (XMge) gave 0.7 to 1.1 ps each. The ring moves by 19 GHz/V of its line, and above 10 MHz injection no longer
filters the ring's phase, so 2.96 ps of the total lay from 10 to 100 MHz.

We placed a low-pass in the ring path alone, between the diode XMp3 and the gate of XMp3o, where no DC current flows.
It is an rppd of w = 1 µm, l = 25 µm (6.5 kΩ) in series and a 60 µm square cap_cmim (5.4 pF) from the gate to vcc.
The VCDL path has no such pole, and the DAC bench prints the same figures as before (all 44, ``signoff sim`` of the
dac bench at typical on a copy of the blocks).

.. list-table::
   :header-rows: 1

   * - Source
     - Without the filter
     - With the filter
   * - Total
     - 3.33 ps
     - 2.29 ps
   * - Ring line
     - 2.74 ps
     - 1.29 ps
   * - Ring cells
     - 1.52 ps
     - 1.52 ps
   * - Ring replica on the load gate
     - 0.80 ps
     - 0.80 ps
   * - Pump
     - 0.68 ps
     - 0.68 ps
   * - VCDL
     - 0.40 ps
     - 0.40 ps

The line's noise at 10 MHz fell from 30.4 to 13.2 nV/√Hz (``signoff sim`` of a scratch noise_rj bench at typical,
114 s of CPU). What remains of the line is mostly after the filter: the output mirror XMp3o (0.53 ps), the reference
unit's emitter resistor XRg (0.40 ps), the filter's own resistor (0.39 ps) and XQg (0.22 ps). A slower pole buys
little. At 70, 138 and 276 ns of RC the line gave 1.15, 1.05 and 0.98 ps, so the pole was set by the trim search's
settling instead.

The trim search waits 16 clk_logic cycles (128 ns) after a code change and then counts for at least 256 cycles
(2.05 µs). A free-running ring stepped from trim 16 to 24 now settles with a 43 ns time constant at typical and 51 ns
at slow (14 ns to a tenth of a step without the filter). It is within a tenth of a trim step 191 ns after the change
at typical and 230 ns at slow, and the lag costs the first fine window 0.009 and 0.018 of a trim step in count
(development runs of the free-running ring, 430 ns each). The ring's free-running frequency now follows vctrl through
the same pole, which the model does not carry yet. The vctrl step bench's VCDL figures moved by 0.04 ns in delay time
constant and 0.24 points of overshoot, and its ring line figure (printed only) now reads 41 ns against a level taken
90 ns after the step, so it understates the pole.

Charge pump and PFD
-------------------

The pump keeps a 100 µA source on vctrl and steers two identical NMOS sinks, one for up and one for down, so equal up
and down pulses cancel in charge. A replica amplifier holds the source equal to the sink over 0.35 to 0.85 V.
``benches/charge_pump.sp`` gives a largest mismatch of 0.246 % at vdd 1.14 V (typical), 0.259 % (slow) and 0.389 %
(fast), under the 0.4 % of review finding 5.

- In this architecture a mismatch acts over the whole reference period, not only during the reset overlap. The net
  charge a cycle with up and down pulsed together, expressed as time at 100 µA, is 0.49 ps (typical, 1.14 V), −0.44 ps
  (slow) and 3.99 ps (fast). At the fast corner that is most of the 5 ps row. The lever is the replica amplifier's
  offset (3 mV at the fast corner).
- ``benches/pfd.sp`` gives a reset overlap of 454, 643 and 328 ps at typical, slow and fast, longer than the 0.3, 0.6
  and 0.25 ns budgeted, because a buffer in the reset path keeps the dead zone closed. The first up/down pair after a
  release on a falling reference edge is the right one at every corner.

Other blocks
------------

- ``tap_select`` delays 16.98 ps from either input at typical (0.001 ps apart) and the dummy path differs from the
  selected one by 0.21 ps. Its unused dummy inputs first sat at vcc, which put NaN into the fast corner's operating
  point. They now sit at ``son``.
- ``pulse_gate`` gives 172.4 ps at M = 6 (205.6 ps at M = 5), about 6 ps over three cell delays, because its delayed
  input passes a level shift.
- ``cml_to_cmos`` delays 294 ps at typical with 49.5 % duty at 500 MHz. The two PFD copies are identical.
- ``output_buffer`` gives 0.40 V of single-ended swing and 34 ps rise time into 200 fF at 3 GHz for 11.5 mW.
- ``cml_divider`` divides by four from 1 to 14 GHz at every corner (0.5 GHz fails on slow sine edges) for 6 mW. It did
  not start in a perfectly symmetric bench, so the bench loads its outputs with 5 and 6 fF.

Operating point of the whole loop
---------------------------------

This failure kept the lock rows open until the fix in step 7. Each attempt below was run on the typical corner's top-cell
deck that ``benches/loop.py`` writes.

1. With npn13G2 self-heating on, the operating point of the VCDL with its bias reaches NaN in the thermal limiting
   function, and every solver setting tried fails. The loop and tuning decks therefore run npn13G2 with
   ``selft=0``, which ``simrun.spice.without_self_heating`` applies to the netlist. Listed as ``self_heating``.
2. With self-heating off, the tuning deck (bias, DAC, replicas, VCDL, ring, pulse generator, buffer, divider and the
   converters) converges with ``gmin=1e-10`` and KLU at some band codes and not at others. An ``.ic`` on a ring node
   and node sets on the PTAT core each made it fail where it had passed, so both were taken out. The bench now tries a
   fixed ladder of four solver settings in order (``LADDER`` in ``simrun/loop_decks.py``), which has reached an operating
   point at every code tried at typical.
3. The top cell's operating point fails with every setting tried: KLU or the sparse solver, gmin from 1e-8 to
   1e-11, rshunt from 1e6 to 1e12, ``noopiter``, more gmin and source steps, the transient operating point with and
   without a supply ramp, dll_en held low, no ``.ic``, and node sets for 283 nodes from the two partial operating
   points below. Replacing every rppd by a linear resistor, as a diagnosis, did not help either, and NaN still
   appears. Taking out the PFD, charge pump, vctrl monitor and TSPC dividers together makes it converge, but taking
   out any one of them does not.
4. Starting the transient with ``uic`` from the node voltages of two partial operating points (the tuning deck at
   the chosen codes, and the vdd-domain blocks with vctrl held) runs, but at 33 s of CPU a nanosecond. It does not
   start from those voltages, because the devices' internal nodes cannot be preset and start from zero. At t = 0 the
   tail line reads 0.45 V against 0.95 V, then overshoots to 1.4 V, and the charge pump's bias is far off, so vctrl
   runs to the rail within 2 ns. A power-up from zero with ramped supplies runs at 7.5 s a nanosecond, but after
   4 ns the PTAT core had not started (its PMOS gate at 2.34 V against 1.47 V in operation), and ``benches/ptat_bias.sp``
   puts its start-up at 0.78 µs, so a power-up cannot reach lock within the budget.
5. Tying off the floating nodes (the idle injection node of every static delay cell and the emitters of
   ``tap_dummy``) with large rppd resistors did not make the operating point converge, so the blocks were left as
   they are.
6. The swaps below narrow it down. With every block on transistors except the delay cell and its replica, the
   operating point converges and the loop locks. With every block on transistors except the PFD, charge pump, TSPC
   stage and vctrl monitor, it converges too. With the delay cell and replica on transistors together with either
   the PFD and pump or the TSPC stage and monitor, it fails. The failure therefore needs the transistor delay cells
   together with the lv CMOS blocks of the vdd domain (the kit's PSP models, loaded through OSDI). Finding the device
   that returns the NaN is the next step.

7. Holding the vdd-domain state gets the typical corner through. With every analog block on transistors, the
   operating point converges when only the vctrl monitor is added, and fails when the PFD, the charge pump or the
   TSPC dividers are added, each alone. These are the blocks with latches or dynamic nodes. The bench now solves the
   operating point of those blocks on their own (``digital_body`` in ``simrun/loop_decks.py``, with dll_en low and vctrl
   held, as at the start of the run) and puts ``.ic`` on their inner nodes in the loop deck. ngspice holds them there
   for the operating point and releases them at t = 0. The top cell then converges at all three corners in the
   clean-clone ``signoff run``. A hand run at the fast corner with vctrl rounded to four digits had still failed with
   every setting, so the convergence remains fragile.

Before step 7, the convergence depended on the corner in a way that no single factor explains. In the
clean-clone run of ``.ci/run`` the slow corner's top-cell deck (ss, 125 °C, band 9, trim 21) reached its operating point with the first
solver setting and the loop locked (below), while typical and fast failed with every setting. Moving the typical deck
to the slow corner's supplies, temperature, MOS, HBT or passive models one at a time does not make it converge, and
neither does a temperature continuation from 125 °C.

The loop bench follows the specification's split for a run over 30 minutes, and this issue builds its transistor
half: ten reference cycles on transistors started in lock. The settling run with behavioural oscillator and dividers
is not built yet.

Results of the loop bench with the state held, from the clean-clone ``signoff run`` (the typical and slow figures
are the same as those of ``signoff sim signoff/abitone.toml loop --corner tt`` and ``benches/loop.py --corner slow``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Codes (band, trim, vctrl at lock)
     - 6, 26, 0.497 V
     - 9, 21, 0.708 V
     - 3, 15, 0.518 V
   * - freq_error_ppm (limit 50)
     - 19.0
     - 0.21
     - 3.2
   * - Output edges in ten cycles
     - 60
     - 60
     - 60
   * - spur_dbc (limit −30)
     - −27.7
     - −25.9
     - −24.4
   * - dj_pp_ps (limit 10)
     - 15.0
     - 14.4
     - 14.1
   * - power_mw (limit 120 at typical)
     - 44.5
     - 55.0
     - 39.8
   * - VCDL offset in the window
     - 38.6 ps
     - 27.8 ps
     - 15.1 ps
   * - vctrl change over the window
     - +10.3 mV
     - −11.9 mV
     - −0.8 mV
   * - Simulator CPU
     - 1165 s
     - 1169 s
     - 1803 s

All three corners lock. Typical and slow stay inside the 22 minutes of review finding 8, with little to spare, and
the fast corner takes 30 minutes, over that budget but inside the bench's 40-minute limit. The spur and jitter
rows are missed, as the behavioural loop's injection pattern already suggested. The VCDL is still 28 to 39 ps off in
the window. Its vctrl came from the tuning deck's gain estimate and the DLL had only six cycles to correct it, and
where the offset comes from is not analysed yet. The bench does not print the sign of the VCDL error, so the
direction of the correction is not checked. Before the state was held, the slow corner had converged on its own in
the clean-clone run and read 0.32 ppm with the same spur, jitter and power.

Loop bench
----------

The signoff loop bench (``benches/loop.py``) picks the band, vctrl and trim from its own tuning runs and starts the
whole transistor loop in lock (Loop bench started in lock). The specification's split is the development bench
``benches/loop_split.py`` (Split loop bench), because it does not fit its CPU. Two findings of the first tuning runs
still hold.

- The ring's real loads (output buffer, divider, tap dummy) are heavier than the cell bench's, which put the first
  tuning run at typical 4.7 % slow at trim 16. ``k_ring`` became 0.63.
- The trim step rises more slowly than the current. The clean-clone ``signoff run`` measured 0.288 % (typical,
  band 6), 0.259 % (slow, band 9) and 0.271 % (fast, band 3) of ring frequency against the 0.28 % that the span needs.

Behavioural loop and swaps
--------------------------

The loop was closed first with every leaf behavioural (``benches/behavioural/``), then the leaves were swapped to
transistors one group at a time in the order of ``benches/swaps.py`` and the loop rerun at typical after each swap
(``python3 benches/swaps.py``, six cycles before the window). Step 13 was run on its own from the same tree, and
step 14 is the whole transistor loop, whose operating point fails as described above.
Each line gives the figures of the ten measured cycles. The replica and the delay cell swap together, because the
behavioural replica puts the swing itself on the load line.

.. list-table::
   :header-rows: 1

   * - Step
     - Swapped to transistors
     - Locked
     - freq_error_ppm
     - dj_pp_ps
     - What broke, and why
   * - 0
     - none (all behavioural)
     - yes
     - 2.6
     - 11.5
     -
   * - 1
     - loop_filter
     - yes
     - 2.6
     - 11.5
     -
   * - 2
     - charge_pump
     - yes
     - 18.1
     - 11.1
     - The VCDL ends 2.2 ps off in the window, and the locked phase drifts with it.
   * - 3
     - pfd
     - yes
     - 37.0
     - 11.6
     - The PFD adds its own offset (3.4 ps of VCDL error in the window).
   * - 4
     - tspc_stage
     - yes
     - 37.1
     - 11.6
     -
   * - 5
     - cml_to_cmos
     - yes
     - 42.0
     - 11.6
     -
   * - 6
     - vctrl_monitor
     - yes
     - 40.9
     - 11.7
     -
   * - 7
     - ptat_bias
     - yes
     - 26.2
     - 11.5
     -
   * - 8
     - tail_dac
     - yes
     - 6.9
     - 10.9
     - The codes move to trim 20.
   * - 9
     - tap_dummy
     - yes
     - 4.7
     - 11.2
     -
   * - 10
     - tap_select
     - yes
     - 3.9
     - 10.8
     -
   * - 11
     - pulse_gate
     - yes
     - 1.4
     - 16.1
     - Deterministic jitter rises from 10.8 to 16.1 ps. The cause is not analysed yet.
   * - 12
     - cml_divider
     - yes
     - 0.6
     - 15.6
     -
   * - 13
     - output_buffer
     - yes
     - 22.3
     - 21.0
     - The codes move to trim 29, so the buffer's input loads the ring more than its twin does. The VCDL is still
       27 ps off in the window and the deterministic jitter is 21 ps.
   * - 14
     - replica_bias and delay_cell
     - no run
     -
     -
     - No operating point with any solver setting (the failure above).

Even the all-behavioural loop shows 11.5 ps of deterministic jitter over ten locked cycles, over the 10 ps row and far
over the 2 ps that the budget gives the injection pattern. The first output period after each injection is 342 ps
against 333 ps, so the injection pulse (about half an output period wide) holds stage 0 too long. The pulse width and
the injection share need work before the jitter and spur rows can be met.

Four failures were met and mended on the way:

- The behavioural ``ptat_bias`` forced an ideal current into ``icp``, which nothing loads in the tuning deck, and the
  sparse solver crashed (exit 139) on the floating node. Its outputs now fall off within 0.1 V of their supply, as a
  PMOS source does.
- The behavioural delay cell's ring ran slow against its chain (ratio 0.74 against 0.64), so the trim ran out. Part
  of its node capacitance now sits behind 4 kΩ, which gives 83.8 ps and 3.30 GHz at 100 µA against the circuit's
  83.5 ps and 3.13 GHz.
- The loop was first started with ``uic`` from preset node voltages. The transistor charge pump does not take such
  a preset (its bias nodes start from zero), vctrl ran to vdd within 2 ns, and every later step failed. The loop now
  starts from a real operating point.
- With dll_en high from t = 0 the PFD's flip-flops start in an arbitrary state, and one run pumped vctrl up by 70 mV
  before it recovered, inside the measured window. dll_en now starts low and rises at 0.3 ns, so the PFD leaves reset
  on a falling reference edge as the sequencer releases it. With three cycles before the window the ring was still
  pulling in (88 ppm on the all-behavioural loop), so the bench now waits six.

Benches
-------

- A committed bench's ``.param vdd vcc`` line came after the corner header and overrode its supplies. The deck driver
  (``simrun.spice.prepare_committed``) now drops it.
- npn13G2 needs gmin stepping above about 60 °C, even alone. The driver therefore treats only a final failure as a
  failed run, never the stepping warnings.

Simulator CPU of the whole run
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The clean-clone ``.ci/run`` of b7a23a9 summed 10076 s of the benches' own cpu_s (168 core-minutes, 1368 s of wall
time on 8 cores), against 227 core-minutes in the run of c425d5b. The pump deck went from about 400 to 150 s a corner
(KLU, released retiming flops, the mismatch row's static sweep alone), the ringvcdl bench's runs start the ring with
a kick and stop after the tap edge and its typical probe starts at the typical lock point, the ring bench runs at
T_out/100 with a three-run search, and the model bench's lock, monitor and lag decks were cut. The cell bench (347 s)
and the model bench (424 s) stay over half their time-outs at slow (``bench_cpu``). The clean-clone run of 76cfa7c,
with the same benches, summed 90.1 core-minutes and had those two at 173 and 214 s at slow, so their margin depends
on the machine and stays open. Every operating point of the
large decks needs gmin stepping, because the direct Newton attempt fails on each npn13G2 biased off, and each delay
cell carries such devices (section Ring-and-VCDL bench).

Measurement code
----------------

- The deterministic jitter of a ring that drifts by ε a period and is pulled back at each reference edge is
  (M − 1)/M · ε · T_ref (3.33 ps at M = 6 and ε = 0.2 %), not ε · T_ref. The budget's 4 ps is about 20 % high for a
  pure sawtooth.
- A sine carrier whose phase is pulled back at once reads −37.56 to −38.23 dBc at ε = 0.2 % depending on its phase at
  the pull-back, because harmonics 11 to 13 of the sawtooth land on the sidebands. A square carrier stays within 0.3 dB
  of 20·log(M·ε), so the formula test uses a square and the sine is checked against its closed form.

Model
-----

The model (``model/``) is an event-driven C++ simulation of the loop around the Verilator build of
``rtl/abitone_ctrl.sv``. Reference edges carry the injection, the charge pump and, on every second edge, a
``clk_logic`` edge. mon toggles every 16 ring cycles, so mon is ring / 32 whether the ring is injected or free-running.
After each event the comparators are set from vctrl, the controller is evaluated, and its codes go back to the plant.
Limits are counts of reference cycles, and every run has a fixed seed, which sets the ring and mon phase against the
reference.

We fit nothing inside the model. It takes one parameter file a corner (``key = value``, units in the names), and it
fails on a missing file, a garbled line, a missing, repeated or unknown key, or a value out of range. The files
``tests/cases/model_tt.txt``, ``model_slow.txt`` and ``model_fast.txt`` are typed from these notes, and each line
names the run it comes from. The model bench (below) measures the same keys at its corner and writes its own file.

.. list-table::
   :header-rows: 1

   * - Step
     - Equation
   * - Tail law
     - I = I_u · (b + band) · (1 + s(T) · (vctrl − vmid)), with s(T) = s_0 · (T_0/T)^p and b = ``band_base``
   * - Cell delay
     - τ = τ_0 · (I/I_0)^(−a) · (1 + d_T · (T − T_0)) · (1 + d_V · (vcc − vcc_0))
   * - VCDL
     - D = 6M · τ
   * - Ring
     - f_ring = f_0 · (k_ring · I / (r · I_0))^b · (1 + step · (trim − 16)) · (1 + d_r · (T − T_0)) / drift
   * - DLL, at each reference edge
     - e_k = t_k−1 + D_k−1 − t_k, wrapped into ±T_ref/2 by the PFD;
       vctrl_k+1 = vctrl_k + I_cp · (e_k + t_offset)/C
   * - vctrl to the cells
     - one pole of vctrl_lag_ns to the VCDL cells and one of ring_lag_ns to the ring, each stepped over a
       reference period (review finding K11); the ring's transfer function K_ring/s carries its pole too
   * - dll_en low
     - vctrl = vmid, PFD idle
   * - Injection
     - θ_e → (1 − β) · θ_e towards the nearest output edge, only while \|f_ring/(M·f_ref) − 1\| is inside the lock range
   * - Loop gain and bandwidth
     - α = I_cp · K_vcdl / C, f_bw = α · f_ref / 2π

A late VCDL edge pumps vctrl up, which raises the tail current and shortens the delay. The noise transfer functions of
"PVT-Robust Ultra-Low-Jitter Clock Multipliers Using an Injection-Locking Technique" (Kim, UNIST, 2015),
section 4.2.1, are in ``model/noise.cpp``: H_INJ, H_UP, the DLL's discrete-time H_REF, H_PD/CP and H_VCDL through a
zero-order hold into the ring's 2π·K_ring/jω, and from them T_REF, T_PD/CP, T_VCDL and T_VCO. An integrator of the
output phase spectrum from 10 kHz to 100 MHz is there too. No random jitter is estimated yet, because the .noise and
impulse-sensitivity runs that feed it are not built.

Several inputs are not measured yet, and the files say so:

- β = 0.7 and the lock range of 1.5 % are budget values.
- Both lags are 0. The model bench measures them at its corner.
- The supply sensitivity of the delay is 0.
- The sign of the 0.93 % ring/VCDL ratio drift is assumed.
- The slow and fast corners take the delay and ring exponents fitted at typical.
- The ring's current ratio at slow and fast is 0.63 scaled by the cell bench's ratio at that corner.

Commands
~~~~~~~~

``build/model/abitone_model COMMAND tests/cases/model_CORNER.txt`` prints ``name = value`` lines and exits with 2 on a
bad parameter file. Seed 1, controller RTL as of this run:

.. list-table::
   :header-rows: 1

   * - Command and figure
     - Typical
     - Slow
     - Fast
   * - cold_start: lock_time_us
     - 75.3
     - 75.3
     - 75.3
   * - cold_start: band, trim, vctrl
     - 6, 16, 0.602 V
     - 9, 18, 0.601 V
     - 3, 9, 0.604 V
   * - cold_start: free-running ring after trim
     - +0.094 %
     - +0.116 %
     - −0.025 %
   * - lock_2g5 (band, trim)
     - 1 (3, 10)
     - 1 (5, 11)
     - 1 (0, 3)
   * - bandwidth: dll_bandwidth_mhz, from the step
     - 4.31, 4.40
     - 3.16, 3.23
     - 5.51, 5.62
   * - bandwidth: K_vcdl, α
     - 1.08 ns/V, 0.054
     - 0.80 ns/V, 0.040
     - 1.38 ns/V, 0.069
   * - ramp: ramp_locked (largest free-running ring error)
     - 1 (0.77 %)
     - 1 (0.63 %)
     - 1 (0.62 %)
   * - step: output phase after a 33 ps step, cycles 1 to 8 (ps)
     - 23.4, 30.8, 33.0, 33.6, 33.7, 33.7, 33.7, 33.7
     - 23.3, 30.6, 32.7, 33.4, 33.5, 33.6, 33.6, 33.6
     - 23.4, 31.0, 33.2, 33.8, 33.9, 33.9, 33.9, 33.8

- The lock time is set by the sequencer's windows, so it is the same at every corner.
- At the fast corner the 2.5 GHz lock lands on band 0 and trim 3, the ends of the band range and of the 3 to 29 trim
  window.
- The step's output phase is the shift of the first output edge at least half an output period after each reference
  edge, against a twin run without the step, matched by edge number. The DLL's kick from the step slows the ring, so
  the phase overshoots to about 33.7 ps.
- The bandwidth from the step is about 2 % above the closed form, because the 30 ps start reaches beyond the small
  signal.

Tests
~~~~~

``build/model/model_test tests/cases`` checks the model against closed forms: the typed delays at 159 and 130 µA, the
signs of the tail law, K_vcdl = a·D·s, a DLL step decaying as (1 − α)^n at 2 pF and at 0.5 pF, a static error equal to
the pump offset, a phase error left at (1 − β) after one injection and at M·ε/β in steady state, no pull outside the
lock range, and a 33 ps reference step followed as 33·(1 − (1 − β)^n). The event model's output phase follows H_INJ at
1, 100 and 450 MHz within 1 %. It also checks H_INJ = ωT_ref(1/β − 1/2) at low offset, T_REF = M, the flat T_PD/CP at
low offset, and the jitter integrator on flat and 1/f² spectra. A missing file and nine kinds of bad text must fail.

Logic bench
~~~~~~~~~~~

``benches/logic/logic_bench.sh`` builds the model and the controller with Verilator and g++ under ``build/logic``,
runs ``build/logic/logic_bench`` and the Icarus reset test, and prints each case and the summed ``failures`` and
``checks``. A part that cannot be built or run makes it exit non-zero.

.. list-table::
   :header-rows: 1

   * - Case
     - Result
   * - Normal calibration at 3.0 and 2.5 GHz on the three corners' parameters
     - pass
   * - Ring slower, or faster, than the band range (cal_fail, injection off)
     - pass
   * - Ring/VCDL ratio 8 % off, beyond the trim (cal_fail)
     - pass
   * - True trim error on a half-step boundary, eight window phases, both M, three corners (finding 1)
     - pass
   * - Trim residual over one step of true errors, four phases each, both M, three corners
     - pass: 0.132 to 0.173 % against the 0.20 % bound, with the 4096-cycle correction window at M = 5
   * - Healthy part settled at vctrl 0.81 V holds lock (second review case 2)
     - pass
   * - vctrl past and below the window with auto_recal (finding 4), and past it with auto_recal clear
     - pass
   * - Manual codes
     - pass
   * - Injection dead, 0.10 % left after trim, never locked (finding R3)
     - pass
   * - m_sel written during the trim search
     - pass
   * - Reference stops (ref_lost) and returns
     - pass
   * - Reset during the band search and during the trim search
     - pass

- The injection-dead case read the trim while injection was still off, which is the binary search's code before
  the correction window. The corrected code and inj_en reach the outputs on the same edge, with the trim two codes
  off for the first lock window, so the case took trim 15 (−0.188 %) where the controller had set 16 (+0.10 %). The
  case now reads the code that the trim output returns to after that window, and passes (``make logic`` on main
  after f9c1c61). A longer M = 6 correction window (4096 cycles) left the miss as it was and raised every normal
  calibration's lock time to 91.7 µs, so the controller is unchanged.

Model bench
~~~~~~~~~~~

``benches/model_bench.py`` measures the blocks at its corner, writes the model's parameter file itself and runs the
model on it. Each line of the file carries a comment naming the deck that gave it. The typed files in ``tests/cases``
stay for the model's own tests and the logic bench. Every deck runs npn13G2 with ``selft=0`` and takes the cell
bench's circuit (bias, tail DAC with its line loads, both replicas, a five-cell chain and the ring loaded as in the
top cell), its operating-point ladder and its run measurements, so the two benches read delay and period the same
way. The probe and injection decks take the ring bench's circuit and its solver ladder.

.. list-table::
   :header-rows: 1

   * - Deck
     - What it runs
     - Keys
   * - start
     - the cell bench's operating point at band 8 and vmid, whose node voltages seed the later decks
     -
   * - dll
     - ``ptat_bias`` with the pump held up and then down on a forced vctrl swept from 0.35 to 0.85 V, the
       ``loop_filter`` cell on a 1 MHz AC source, and ``vctrl_monitor`` on rising and falling DC sweeps
     - vmid_v, charge_pump_current_ua, filter_capacitance_pf, monitor_high_v, monitor_low_v
   * - codes
     - the cell bench's DC sweep of the VCDL line's probe unit at 16 bands and vctrl 0.35, 0.6 and 0.85 V, and at
       bands 0, 8 and 15 at the other two of −40, 27 and 125 °C
     - unit_current_ua, fine_slope_per_v, fine_slope_temperature_exponent
   * - anchor
     - one 3 ns chain and ring run at band 8 and vmid, which predicts the codes of the map
     -
   * - map
     - 3 ns runs at the codes whose line currents should give 50, 61 and 72 ps and at the 3.0 GHz band and vmid,
       with trim 8, 16 and 24 and at the other two temperatures; a code that the anchor already ran is not run again
     - cell_current_ua, delay_exponent, ring_current_ratio, ring_exponent, trim_step_pct, delay_drift_pct_per_c,
       ratio_drift_pct_per_c
   * - lock
     - the PFD at zero skew into the pump on vctrl held at the fitted lock point, seven cycles at 5 ps steps
     - pump_offset_ps
   * - lag
     - the tail DAC, both replicas and static cells on both lines (five on the VCDL line, three on the ring's) with
       the cell bench's line loads, a 5 mV vctrl step at the 3.0 GHz band and the lock point, 150 ns
     - vctrl_lag_ns, ring_lag_ns
   * - probe
     - the ring bench's circuit running free for 2 ns on the 3.0 GHz band, with both lines at the vctrl where the
       fitted laws put 55.6 ps and 3.0 GHz
     -
   * - inject
     - the same circuit on lines moved by the probe's errors: free-running to 2 ns, then injected, with a 33 ps
       reference step and a 1 % longer reference period later in the run
     - beta, lock_range_pct

The fits are plain:

- The tail law is fitted on the bands of both lock points and one band either side. The current per unit falls by up
  to 8 % from band 0 to band 15 (fast corner), so a fit over all 16 bands missed the lock bands by up to 4.6 %, which
  moves the ring by nearly the whole trim range. Since the band DAC went to 5 + band steps the fit gives the base (``band_base``) as
  well as the unit current, because the fall reaches 11 % and a fixed base missed the fast corner's lock bands by
  2.16 %. On the near bands the law holds within 1.4, 1.5 and 0.9 % (typical, slow,
  fast). The farther bits of the band search test bands whose ring is several band steps from the target.
- Delay and ring frequency are power laws of the VCDL line current over 45 to 80 ps and 2.2 to 3.5 GHz. They miss
  their runs by at most 0.7 %.
- The ring runs on its own line, a fixed share of the VCDL line's current. Only the ratio of ``k_ring`` to
  ``ring_current_ratio`` enters the model, so the ring is fitted against the VCDL line current and ``k_ring`` is one.
- The trim step comes from the ring at trim 8 and 24 on the same code, on the model's linear trim law.
- The drifts are taken at a fixed code (the 3.0 GHz band at vmid) over −40, 27 and 125 °C, and include the PTAT unit
  current, because the model's tail law has no temperature term. As long as the two exponents do not move with
  temperature, this gives the model the transistors' vctrl and ring frequency at lock at every temperature.
- The pump current is half the difference of the held-up and held-down currents at the lock point. The offset is the
  net charge of cycles 3 to 5 in lock over that current. It still falls by a few % a cycle there and reads about 20 %
  over the charge pump bench's window of cycles 7 to 11 (0.48 against 0.40 ps at typical), for half the CPU.

Each lag is the time from the step to 63 % of its line's settled move of a static cell's swing over its tail
current, the delay stand-in of ``benches/vctrl_step.sp``, with the settled levels from DC at both vctrl levels. The
VCDL line's stand-in first moves the wrong way and then overshoots (Replica loop), and the model takes the lag as
one pole. At typical the VCDL line lags by 4.89 ns and the ring by 59.0 ns, most of it the ring path's filter
(model bench at typical, branch h1-model, schematic). The lags follow the blocks, so the DAC of branch h3-line
will give other figures.

One input is not measured, and the file and the bench's output say so: the supply sensitivity of the delay is zero.
The bench fails on a failed run or measure, on a fit outside its limit, on a key outside its sane range, and on a
parameter file whose keys differ from the model's.

The ``ramp`` command now prints ``ramp_locked = 0`` when the calibration at an end of the range fails, instead of
exiting with an error, because a part that cannot calibrate there holds no lock through the ramp.

``signoff sim`` of the model bench at each corner on branch h1-model (schematic, the injection run included, random
jitter at typical only) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - cell_current_ua, delay_exponent
     - 154.8, 0.963
     - 224.0, 0.939
     - 114.9, 1.013
   * - ring_current_ratio, ring_exponent, trim_step_pct
     - 0.996, 0.785, 0.285
     - 1.030, 0.774, 0.278
     - 0.961, 0.800, 0.290
   * - vctrl_lag_ns, ring_lag_ns
     - 4.89, 59.0
     - 6.74, 70.8
     - 4.36, 52.7
   * - beta, lock_range_pct
     - 0.797, 2.21
     - 0.749, 2.09
     - 0.820, 2.26
   * - lock_time_us
     - 75.34
     - 75.34
     - 75.34
   * - Cold start band, trim
     - 8, 15
     - 13, 24
     - 4, 5
   * - lock_2g5 (band, trim)
     - 1 (5, 3)
     - 1 (9, 13)
     - 0 (2, 0: cal_fail, pending)
   * - dll_bandwidth_mhz
     - 5.71
     - 4.75
     - 7.08
   * - ramp_locked (largest ring error)
     - 1 (0.311 %)
     - 1 (0.134 %)
     - 0 (20.3 %, pending)
   * - rj_ps
     - 1.88 ps
     -
     -
   * - Simulator CPU (injection run)
     - 380 s (105 s)
     - 333 s (105 s)
     - 365 s (123 s)

The rows at fast miss as in the clean-clone run of 64da1b1 (signoff/pending). The lags enter only the model's
transients and the jitter estimate, so lock_time_us, the codes and the closed-form bandwidth do not see them.

CPU
^^^

Branch h1-model took the bench from 751 s at typical (aa7861c) to about 380 s. The runs at the corner's temperature
go without node sets first, because node sets doubled each operating point. The map runs stop at 3 ns, which moved
no fitted key by more than 0.06 %. Each code is run once, and the jitter estimate's kicked run went from 42 ns at 200
points a period to about 27 ns at 50. The bench's ``minutes`` is twice the worst CPU, rounded up.

In the clean-clone run of c425d5b the bench took 496, 493 and 410 s (typical, slow, fast), over half its 13-minute
time-out. It now prints the CPU of each deck (``cpu_NAME_s``, and ``rj_cpu_NAME_s`` for the jitter estimate). Three
decks were cut, and their figures at typical moved by under 0.1 %:

- The lock deck's operating point went through failing dynamic and true gmin stepping before source stepping found
  it (3,184 of 10,675 Newton iterations at typical). The deck now goes to source stepping at once, which gave the
  same net charge at typical and slow for 277 iterations, and 32 against 43 s of CPU in runs side by side at
  typical. At fast, where dynamic gmin stepping converged, the net charge moved from −3.252e-16 to −3.299e-16 C
  (1.4 %), because the PFD's flip-flops start from another state (checks of the lock deck at vctrl 0.58 V, branch
  r4-model).
- The monitor's DC sweeps start at vmid instead of 0.3 and 0.95 V, which gave the same thresholds (0.8305 and
  0.3705 V at typical) for 4,607 instead of 6,066 iterations of the dll deck.
- The lag deck runs at 0.4 ns steps instead of 0.2 ns (397 instead of 770 time points), which moved the lags from
  9.413 to 9.405 ns and from 58.834 to 58.838 ns at typical.

``signoff sim`` of the model bench on branch r4-model, with the other helpers' simulations on the machine (so the
CPU of one deck moves by up to about 25 % between runs):

.. list-table::
   :header-rows: 1

   * - Deck
     - f9c1c61, typical
     - r4-model, typical
     - r4-model, slow
     - r4-model, fast
   * - start, dll and codes
     - 32 s
     - 39 s
     - 51 s
     - 43 s
   * - anchor and map
     - 134 s
     - 123 s
     - 111 s
     - 176 s
   * - lock and lag
     - 50 s
     - 40 s
     - 36 s
     - 51 s
   * - probe and injection run
     - 118 s
     - 119 s
     - 155 s
     - 143 s
   * - random jitter estimate (kicked run)
     - 83 s (44 s)
     - 72 s (42 s)
     -
     -
   * - whole bench
     - 416 s
     - 391 s
     - 354 s
     - 411 s

The f9c1c61 column ran just before the r4-model column at typical, and its decks before the injection run are read
from the runs' log times. An earlier run of f9c1c61 on a busier machine took 463 s. Both runs gave the same figures
but the two lags. At 391 s typical stays over the 330 s aimed at, and so does fast at 411 s. Every chain, ring and injection run spends much of
its operating point in gmin stepping: at typical dynamic gmin stepping fails after about 1,000 iterations before
true gmin stepping converges (Injection pattern, Bench), and at slow it converges in 4,900 iterations for the probe
alone. No setting of ngspice 45 that we tried shortened either. Options measured on branch r4-model and not taken:

- A kicked run with two periods between kicks and 1.25 periods left out after each took 38 against 44 to 64 s at
  typical, and moved ``rj_ps`` from 1.887 to 1.877 ps, the ISF's rms by −1 % and its mean from 0.001 to
  0.010 rad/fC, because the phase has not settled by the next kick.
- The injection run and its probe at T_out/33 stopped with a time step too small in the probe.
- A probe with the pulse generator held off took 25 against 26 s and read the chain 0.24 % slower.

Failures met while building the bench:

1. The tail law fitted on all 16 bands missed band 0 by 4.6 % at fast and put the 2.5 GHz ring at band 0 11.5 % fast,
   where the map run reads 15.7 %. The fit is now on the near bands.
2. The pump's locked run over the charge pump bench's 25 ns took 41 s of the four minutes at typical. It now stops at
   12.5 ns.
3. The ``ramp`` command exited with an error when a calibration at an end of the range failed, which would have
   failed every row of the bench.
4. At slow the anchor run and three map runs reached no operating point with the start point's node sets. The cell
   bench's ladder reran them without node sets, for 21 s more.
5. The first run without node sets at every temperature lost 47 s at typical on the −40 °C run, which failed both
   gmin settings before its node sets found the operating point.
6. When the cell bench's new solver ladder was merged, the model bench's calls of ``cell.attempt`` still passed a
   list of node sets by the old keyword and failed with a TypeError at typical and fast. The model bench now hands
   its start point to the cell bench's ladder as a fixed start point, with the DC ladder for its DC deck.

β and the lock range come from the ring bench's circuit, as the deck builder of ``benches/ring_pattern.py`` places
it (ring, pulse generator, VCDL chain and their real loads), on the 3.0 GHz band that this bench's laws pick. The
builder's reference sources, injection enable and ``tran`` line are replaced in the deck text, and the bench fails
when one of them is not found exactly once.

- A 2 ns free-running probe on the laws' codes reads the ring 2.67 % slow at typical (1.90 % at slow, 2.79 % at
  fast), because the laws come from the cell bench's ring with a tap dummy on every node, while this ring drives the
  output buffer and the divider (review finding K9). Both lines are moved along the fitted laws by the probe's
  errors, which leaves the ring 0.02 to 0.14 % fast.
- The injection run lets the ring run free from a kick until 2 ns and takes its own offset from its edges between
  0.9 and 2 ns. Injection starts at reference edge 1, edge 4 comes 33 ps late, and from edge 6 on the reference
  period is 1 % longer.
- The ring's phase in each cycle is the time from the middle of the injection pulse to the last output edge at least
  50 ps before the next pulse. The edges just after a pulse are not used, because the ring's period relaxes over two
  periods after each pulse (339, 336 and 333 ps at typical).
- β follows the definition of "PVT-Robust Ultra-Low-Jitter Clock Multipliers Using an Injection-Locking Technique"
  (Kim, UNIST, 2015), section 2.3.1, as ``model/plant.cpp`` uses it: β = −θ_r/θ_e, with θ_e the phase error just
  before an injection and θ_r the shift that the injection gives. We measure it as the share of the 33 ps step that
  the first injection after it removes. What the ring still settled from its pull-in in the cycle before the step is
  carried on linearly. The next injection's share is printed as ``beta_second``, as a check.
- The lock range comes from the phase shift against ε, not from counting at the edge of lock. In a locked state each
  injection takes back exactly the M·ε ring cycles that the ring gains in a reference cycle. The injection's
  correction is taken in Adler's sine form, a·sin(x) of the ring's phase just before the injection, and the state
  without offset and the state 1 % ahead fix a and where the first state lies on it. The lock range is a/M. The
  phase 1 % ahead is extrapolated from its last three cycles (Aitken), because it still moves by 0.3 ps a cycle.
- The run takes 50 points a ring period, not the ring bench's 200. On the typical run 200 points moved β from 1.1148
  to 1.1142 and the lock range from 3.525 to 3.531 % (development runs of the injection run alone, branch h5-logic).

``python3 benches/model_bench.py --corner C`` on branch h5-logic (schematic) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - beta (beta_second)
     - 1.114 (0.906)
     - 1.082 (1.079)
     - 1.148 (0.898)
   * - lock_range_pct (slope of the sine, 2π·a·cos x0)
     - 3.55 (1.34)
     - 3.13 (1.18)
     - 3.77 (1.42)
   * - Ring's own offset, settling left before the step
     - +0.017 %, 0.76 ps
     - +0.069 %, 0.34 ps
     - +0.136 %, 1.72 ps
   * - Phase shift 1 % ahead
     - 4.84 ps
     - 2.68 ps
     - 5.67 ps
   * - Simulator CPU of the probe and the injection run
     - 101 s
     - 121 s
     - 116 s

- The injection overshoots: the first injection after the step takes back 108 to 115 % of it. The model now takes
  β up to 1.9, where it took it up to 1. Below 2 a realignment by (1 − β) still settles.
- At typical and fast the second injection's share is 0.91 and 0.90, so β is not one figure for this pulse. A 10 ps
  step read 1.18 at typical with 1.1 ps of pull-in still settling (development run), too small a step against the
  pulse generator's drift (below), so the bench keeps the 33 ps step that the model's own step response uses.
- The sine form is an assumption, and it reads the lock range low. Its slope at the state without offset is 1.18 to
  1.42, 10 to 24 % above β from the step. Development runs of the same circuit at typical with the reference 3.0, 4.2
  and 6.0 % longer from edge 6 on still counted six output edges a cycle through edge 14, with the phase moving by
  under 0.5 ps a cycle, and at 8.0 % the ring slipped a cycle at edge 7 (development runs outside the project, branch
  h5-logic). The lock range at typical by count therefore lies between 6 and 8 %, about twice the sine form's 3.55 %.
  At slow the ring held lock at 4.0 and 6.0 % in the same way, against the sine form's 3.13 %.
  The injection realigns the ring nearly completely up to large errors, so the phase hardly moves with ε (at edge 14
  it lies 6.6, 6.3 and 0.0 ps from the phase without offset at 3.0, 4.2 and 6.0 %), and a fit to the start of that
  curve cannot see where it ends. A 6 % state put into the sine form lies past a quarter period, where the form has
  no stable lock, so the form cannot simply be fed a larger offset. A count at the edge of lock needs a search of
  several runs, which the two minutes do not hold. The figure in the parameter file is low, which errs towards a lost
  lock in the model's ramp.
- The pulse widens by about 0.5 ps a cycle through the run (158.8 to 167.5 ps at typical), and the locked phase
  moves by about 0.3 ps a cycle with it, which we take to be the slow settling of the pulse generator's bias (review
  finding K4). It limits both figures: about 1 % of the 33 ps step, and up to about 15 % of the lock range, because
  the phase 1 % ahead is read six cycles after the phase without offset and extrapolated.
- The probe and the injection run took 133 to 140 s at typical and 155 s at slow in ``signoff sim`` of the model
  bench on branch r4-model, against the two minutes budgeted for them. About 17 s of each of the two decks is the
  operating point at typical, reached through gmin stepping, and at slow the 2 ns probe alone took 58 s. The probe
  still moves the lines: at typical the laws put the ring 0.036 % fast and the chain 0.97 % fast (55.06 ps), at
  slow the ring 0.069 % slow and the chain 0.49 % fast.

Failures met while building the injection run:

1. The phase read at the first edge after each pulse gave β = 1.06 with a second share of 0.79 at typical, because
   the ring's period still relaxes there. The phase is now read at the last edge before the next pulse.
2. A second 2.5 ns probe for the ring's own offset brought the slow corner to 148 s. The injection run now starts
   free-running and takes the offset itself, for 121 s.
3. The model refused β above 1, so the first complete run stopped at the bench's sane range at typical.


Random jitter estimate
~~~~~~~~~~~~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so ``rj_ps`` is an estimate.
``benches/noise_rj.py`` measures the noise sources at the corner and writes them to a table. ``abitone_model rj
PARAMETER_FILE NOISE_FILE`` carries each source through its transfer function of "PVT-Robust Ultra-Low-Jitter Clock
Multipliers Using an Injection-Locking Technique" (Kim, UNIST, 2015), section 4.2.1, at the model's locked state, and
integrates the output phase noise from 10 kHz to 100 MHz. The model bench calls the bench's ``measure`` function at
typical.

- The free-running ring runs on its own tail DAC, bias and replica, with the output buffer, the CML divider and a tap
  dummy on its nodes and stage 0's injection inputs at the replica's steering levels. A 2 ns probe 25 mV under the
  first guess of vring and one step along the tail law bring it within 0.2 % of 3.0 GHz.
- One transient of about 27 ns at 50 points a period puts 24 differential kicks of 0.06 fC on n0, the first at
  3 ns and each 3 + 1/24 periods after the last, so that the kicks sweep the cycle once. One least-squares fit of the six edge types (an offset for
  each stretch between kicks, a period and a slow drift, with the edges of two periods after each kick left out)
  gives each kick's phase shift, and a Fourier series of order 6 gives the ISF in rad/C.
- At 16 points of the cycle a copy of stage 0 is held at the input and output voltages of the kicked run, with the
  next cell and the output buffer on its outputs. Sources hold both outputs and their currents are read, so
  ``.noise`` (without KLU) gives each device's differential short-circuit current.
- ``.noise`` with the ring held as a latch gives the ring's tail line, referred to vring through its DC gain and
  scaled by the ring's measured gain against vring, and the load gate from the replica's own devices, scaled by the
  ring's gain against its load gate from a second probe.
- The pump's current noise comes from the idle pump (its source and one sink on vctrl, as in lock) with vctrl held
  at 0.6 V, the output buffer's from its output noise at a balanced input over its output slew, and the reference
  carries the specification's floor of −150 dBc/Hz.

Device noise is combined in Hajimiri's ISF form with cyclostationary sources. A device's white level, read at 1 GHz,
is weighted by the mean of h² over the cycle. Its excess (flicker) noise is weighted by the cycle mean of h times its
amplitude, where tail, steering and degeneration devices take the sign of their pair's input difference, because
their noise changes side with the steering. The three ring nodes are taken as equal to n0. Each of the 36 VCDL cells
is taken as one rising transition of n0 (the half cycle around its rising crossing), whose white noise the reference
samples once a cycle.

Results at typical (``python3 benches/noise_rj.py --corner tt``, β = 0.7 from the parameter file, 117 s of simulator
CPU; the model bench's own call at typical gave 3.24 ps on its measured parameter file):

.. list-table::
   :header-rows: 1

   * - Source
     - Random jitter
   * - Ring tail line (tail DAC, bias, replica)
     - 2.74 ps
   * - Ring cells
     - 1.52 ps
   * - Ring replica on the load gate
     - 0.80 ps
   * - Charge pump
     - 0.68 ps
   * - VCDL
     - 0.40 ps
   * - Reference floor
     - 0.13 ps
   * - Output buffer
     - 0.05 ps
   * - ``rj_ps``
     - 3.33 ps

The ISF has an rms of 0.33 rad/fC, with a 0.98 % rms misfit of the series and 1.8 fs rms left by the edge fit. Twice
the kick charge moved the ISF's rms by 0.08 %, and 32 bias points instead of 16 moved ``rj_ps`` by 0.0001 ps
(development runs on the cached kicked run). The free-running ring reads −74.0 dBc/Hz at 1 MHz from its cells and
−65.2 dBc/Hz from its tail line. Its gain is 1.69 GHz/V against vring and 5.1 GHz/V against the load gate. The output
reads −98.0, −101.9 and −105.0 dBc/Hz at 100 kHz, 1 MHz and 10 MHz.

The estimate misses the 3 ps row and the budget's 1.1 ps:

- 2.96 ps of the 3.33 ps lies from 10 to 100 MHz. At β = 0.7 the injection's high pass has its corner near 86 MHz,
  so the ring's white frequency noise there passes almost whole.
- The largest source is 30 to 40 nV/√Hz of white noise on the ring's tail line from 1 to 16 MHz, spread over the
  tail DAC's ring path (none of its devices above 16 % at 10 MHz). The ring moves by 19 GHz/V of its line.
- The ring at 3.0 GHz swings only ±0.12 V differential, so its nodes hold little charge, and its cells give 0.49 ps
  a transition.
- β is the budget value here. On the same sources the model gives 4.85 ps at β = 0.5 and 2.34 ps at β = 0.9.

The model bench now runs the estimate on its own parameter file with the β that its injection run measures (Model
bench, above). At typical, with the tail DAC's ring path filter in place, it read 2.24 ps at the budget β of 0.7
(model bench on c8f4945) and 1.06 ps at the measured β of 1.114 (model bench on branch h5-logic), from the same
kinds of sources:

.. list-table::
   :header-rows: 1

   * - Source
     - β = 0.7 (budget)
     - β = 1.114 (measured)
   * - Ring cells
     - 1.52 ps
     - 0.75 ps
   * - Ring tail line
     - 1.29 ps
     - 0.58 ps
   * - Ring replica on the load gate
     - 0.62 ps
     - 0.30 ps
   * - Charge pump
     - 0.67 ps
     - 0.29 ps
   * - VCDL
     - 0.44 ps
     - 0.19 ps
   * - Reference floor
     - 0.13 ps
     - 0.15 ps
   * - Output buffer
     - 0.05 ps
     - 0.05 ps
   * - ``rj_ps``
     - 2.24 ps
     - 1.06 ps

Every source but the reference falls to about half, because the injection's high pass, ωT_ref(1/β − 1/2) at low
offset, drops from 0.93 to 0.40 of ωT_ref. The estimate therefore rests on β from a 33 ps step, which the pulse
overshoots. At the second injection's share (0.91 at typical) it would lie between the two columns. The output then reads −105.5,
−109.4 and −116.0 dBc/Hz at 100 kHz, 1 MHz and 10 MHz.

With the lags that the model bench measures (4.89 and 59.0 ns at typical) the estimate reads 1.88 ps, where the
same sources gave 1.95 ps without them (model bench at typical, branch h1-model, against the clean-clone run of
aa7861c's parent). The ring path's pole, now in the model's transfer function from vctrl to the ring, takes the
pump's share from 0.52 to 0.33 ps and the VCDL's from 0.39 to 0.23 ps. The ring cells (1.48 ps) and the ring line
(1.04 ps) do not move. The VCDL lag enters the model's transients only, not the DLL's discrete transfer functions.
The shorter kicked run moved ``rj_ps`` by 0.2 % (1.879 ps at 100 points a period with the first kick at 9 ns and
the same lags, development run of the same bench).

The figures rest on these simplifications:

- The VCDL cells are taken as the ring's cells at the ring's current and swing. They carry about 1.6 times the
  current and settle to full swing, so 0.40 ps is high.
- The three ring nodes are taken as n0, which carries the output buffer, where n1 carries the divider and n2 a tap
  dummy.
- The line reaches the ring with its DC gain up to 100 MHz. Its correlation with the VCDL's line through the DAC's
  shared input, which the DLL would partly cancel below its bandwidth, is left out.
- The swing reference from ``ptat_bias``, the selectors, the converters and the PFD are not counted, and white noise
  is read at 1 GHz rather than at the ring's harmonics.

We met these failures while building the bench:

- 24 kicks and a series of order 4 left a 6.8 % misfit. 40 kicks stepped by 3 plus the golden ratio of a period
  sat in 8 clusters, because the ring ran 0.19 % off its predicted period and the step landed on 5/8 of a cycle, a
  rational neighbour of the golden ratio. The kicks now step by 1/32 of a cycle past three periods.
- Kicks from 2 ns on read up to 24 % off later kicks at the same phase, because the first ring replica's loop rang
  from the start for about 8 ns (0.5 mV on the load gate). The first kick then came at 9 ns. With the present
  replica the ring's period stays within 0.01 ps of its mean from 2 ns on and the load gate within 5 µV (the kicked
  run of the model bench at typical, aa7861c), so the first kick now comes at 3 ns.
- The tail line's input-referred noise rose above 60 MHz (to 24 µV/√Hz at 1 GHz from 0.35 µV/√Hz) because the
  DAC's gain from vring falls there. The line's output noise is now divided by the DC gain.
- The kit's OSDI devices name some noise sources with spaces, which broke the ``wrdata`` header. A header token that
  starts no vector now continues the last one.

Controller
----------

The controller's sequence is described in ``doc/datasheet.rst``. Its lint and synthesis check is
``scripts/check_rtl.sh`` (Verilator ``-Wall``, then Yosys with ``read_slang``, ``synth`` and ``check -assert``, no
latch cell and no warning). Yosys's generic synthesis gives 178 flops. The Icarus reset test
(``benches/logic/reset_test.sh``) starts three controllers from unknown flops and counts every unknown output after
reset, with both clocks running, with mon stopped and with clk stopped.

- Every code and flag output passes one register stage. Without it the model read the trim from before the
  correction at the moment ``inj_en`` rose.
- With a 2048-cycle correction window at both M the trim search ended up to 0.206 % off at typical with M = 5 in
  the logic bench, against the 0.20 % of the ring-error budget line (review finding K8). The correction window reads
  whole counts, and at M = 5 one count of 2048 cycles is 0.078 %, so a true error of 0.3 of a step (1.13 counts)
  could read as 2 counts and cross the 1.92-count half-step threshold. The worst case is half a step plus one count.
  An earlier count-level simulation of the search, not kept in the project, had shown no gain from a 4096-cycle
  final window. In the logic bench on the model it does help, so the correction window at M = 5 is now 4096 cycles
  (one count 0.039 %). The worst residual over one step of true errors is now 0.147 % at typical, 0.132 % at slow
  and 0.141 % at fast with M = 5, and 0.138 to 0.173 % with M = 6 as before (logic bench, branch h5-logic, model
  on the typed parameter files). The 3.0 GHz cold start keeps its 75.3 µs, and the 2.5 GHz start takes 91.7 µs
  instead of 75.3 µs. The timer gained a bit for the 4095-cycle count.
- The fault ``tests/faults/truncating_band_search.patch`` drops the half-step term of the band limits, so the band
  search truncates. On a copy the logic bench then misses the normal calibration at typical and 2.5 GHz (band 3
  against the nearest 4 with the 5 + band DAC) and at fast and 3.0 GHz (band 2 against 3), and the half-step cases,
  and the row ``logic_calibration`` fails (branch h2-range, patch rebased on ``BAND_BASE``, and again on the
  4096-cycle window of branch h5-logic).

Injection pattern
-----------------

The ring bench (``benches/ring_pattern.py``) tunes the free-running ring within 0.05 % of M·f_ref and the VCDL line
to the locked cell delay, enables the pulse generator and measures two reference cycles after three of pull-in at
ε = 0. Its figures are the pulse's 50 % width at ring stage 0's steering inputs (the zero crossing of
inj_p − inj_n) against the target of its corner, the pattern and the pattern spur. Signoff runs it at M = 6, and
``--m 5`` runs the 2.5 GHz tap for development.

Pulse generator
~~~~~~~~~~~~~~~

A pulse of exactly T_out/2 at its 50 % points meets stage 0's own transitions at both ends. On the first blocks an
ideal pulse of that width left a 9.6 ps pattern at typical, and one 25 ps shorter left 0.75 ps and −48 dBc. The
pulse therefore spans about T_out/2 over its foot and is short of it at its 50 % points (review finding K2).

Receiver 2 drives two copies of one cell (X0 and X0c) and a chain of three more (X1 to X3). Every cell output
carries the next cell, one tap input and 5 fF, as a VCDL cell does: X4 and Xd1 are next-cell loads only, c1 has a
tap dummy, and the gate's interpolator inputs are tap selector input stages. ``pulse_gate`` holds two identical
interpolators and a NOR. The start interpolator takes c0 and its copy d0, which carry the same edge, so it adds only
its own delay. The end interpolator takes c2 and c3, one cell delay apart, and places its edge a fraction f of that
delay after c2, set by the ratio of its two tail resistors. Both interpolators carry the same resistors. The width
is then (2 + f) cell delays of the locked VCDL, and f moves a little with the edges' shape.

The NOR compares each interpolator output against a mid level and draws two tail units into half the cell's load
resistance, so the steering inputs swing as far as a cell's outputs. Followers of about 110 µA drive them. The
gate takes seven tail units of the VCDL line, and the pulse generator 14 with its cells.
``benches/pulse_gate.sp`` (one tail unit of 160 µA, PTAT swing, ring stage 0 as load) reads:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Width, 10 to 90 % rise and fall at the steering inputs
     - 142.7 ps, 73 and 103 ps
     - 147.7 ps, 91 and 141 ps
     - 138.6 ps, 58 and 82 ps
   * - Gate current from vcc
     - 1.39 mA
     - 1.31 mA
     - 1.46 mA
   * - Worst forward V_BC (NOR and interpolators), worst V_CE
     - 0.298 V, 1.087 V
     - 0.380 V, 1.072 V
     - 0.231 V, 1.082 V
   * - Disabled: nearest approach of inj_p − inj_n to zero while the inputs switch
     - 247 mV
     - 302 mV
     - 199 mV

The bench holds the tail at 160 µA at every corner, so its widths and edges at slow and fast are not those of the
locked ring (the ring bench's are in Built pulse). The previous gate's disabled steering inputs came within 135 mV
(typical) and 158 mV (slow) of zero.

- With the mid level taken as the mean of the static interpolator outputs (200 kΩ to each), the NOR cut 17 ps from
  the pulse, because the triode load's resistance grows with its drop. The mid level comes from one interpolator
  load with one tail unit, and the NOR's single-ended crossings lie within 2.3 ps of the differential ones.
- The previous NOR drew two units into a third of the cell's load resistance, with 55 µA followers, to hold its
  inputs' forward bias at 0.246 V at slow. Its steering inputs swung −0.15 to +0.13 V at typical (ring bench), and
  the ring bench read patterns of 4.17, 4.87 and 3.72 ps and spurs of −40.3, −38.9 and −41.7 dBc (typical, slow,
  fast, clean-clone CI run of 8d8fd16, and 4.173 ps and −40.33 dBc again at typical on this branch). A cell's
  swing and 110 µA followers brought the pattern to 1.80, 1.94 and 1.99 ps (table in Built pulse). The NOR's
  inputs at vcc now stand forward by the swing, as far as a delay cell's own junction, which the ``vbc_forward``
  row measures on the cells.
- Resistor loads (rppd) in place of the NOR's PMOS loads, at two thirds of the swing, took its output edges only
  from 62 and 82 ps to 47 and 64 ps at typical (pulse_gate bench), because the NOR's edge mostly follows the
  interpolator's slope through its input window. A resistor's swing would not follow the replica's over the
  corners, so they were not kept.

Width sweep
~~~~~~~~~~~

``benches/pulse_sweep.py`` (``make pulse-sweep CORNER=c``, not in CI) drives stage 0's steering inputs with a
shaped source in place of the pulse generator, between the ring replica's static levels (±0.30 V at typical). The
source is a square pulse through a first-order filter whose time constant is given in cell delays (``--tau``). ε is
set by the reference period against the ring's tuned frequency, and each run measures the same window as the ring
bench. The best point is the shortfall with the smallest worst-case pattern over the ε values run, with worst spurs
deciding between points within 0.1 ps of it (``measure.best_width``).

The first sweep used 1.06 cell delays, the former NOR's 137 and 124 ps edges, at ε = −0.4, 0 and +0.4 % on the cell
with 6 µm loads, and set the targets 35, 30 and 30 ps short of T_out/2 (typical, slow, fast). Its pattern at
ε = −0.4 % was 6.4 to 7.3 ps at every width and chose the best point on differences of 0.1 to 0.3 ps.

The present gate's edges at stage 0 on the ring bench are 81 and 114 ps at typical, 84 and 113 ps at slow and 79
and 115 ps at fast (10 to 90 %), about 0.8 cell delays. The sweep with ``--tau 0.8`` at ε = 0 only (development runs
on branch r7-pattern, transistor ring, the fast corner with ``--chain``):

.. list-table::
   :header-rows: 1

   * - Short of T_out/2
     - Typical
     - Slow
     - Fast
   * - 35 ps
     - 3.38 ps, −43.8 dBc
     - 1.76 ps, −45.7 dBc
     - 5.18 ps, −40.5 dBc
   * - 30 ps
     - 2.48 ps, −42.9 dBc
     - 1.58 ps, −44.2 dBc
     - 4.25 ps, −41.2 dBc
   * - 25 ps
     - 1.93 ps, −41.3 dBc
     - 2.07 ps, −42.1 dBc
     - 3.00 ps, −40.9 dBc
   * - 20 ps
     - 2.22 ps, −39.0 dBc
     - not run
     - 2.60 ps, −38.7 dBc
   * - 15 ps
     - not run
     - not run
     - 3.75 ps, −35.9 dBc

The best points, and the targets of the row ``pulse_width``, are 25 ps short at typical (141.67 ps), 30 ps short at
slow (136.67 ps) and 20 ps short at fast (146.67 ps). ε = ±0.4 % and M = 5 were not run.

- The targets span 2.46 to 2.64 cell delays over the corners, while the built width is a fixed share of the cell
  delay (2.48 to 2.55). No weight of the interpolators puts all three within 2 ps: the present one misses fast by
  4.84 ps, and a wider one would miss slow.
- The shaped source is a poor stand-in for the gate at fast. Near the built width (141.7 ps) it gave 3.00 ps and
  −40.9 dBc, while the built pulse gives 1.38 ps and −46.5 dBc, and it puts the fast target 5 ps wider than at
  typical. Its edges are symmetric and swing between the replica's levels, while the gate's fall is 40 % slower
  than its rise and its levels sit 20 to 40 mV off centre. A source shaped like the gate was not tried.
- Faster source edges do not approach the first blocks' ideal pulse on this cell. At typical and ε = 0, 0.05 cell
  delays gave 11.57, 10.07, 8.72, 6.97 and 6.95 ps at 30, 25, 20, 10 and 0 ps short, and 0.3 cell delays gave
  3.27, 2.29 and 3.39 ps (−47.4, −46.0 and −41.4 dBc) at 35, 25 and 15 ps short.
- The swing matters as much as the edge. The source at 0.3 cell delays and 25 ps short with half the replica's
  swing (±0.15 V, as the previous NOR gave) read 5.08 ps against 2.29 ps.
- Three cycles of pull-in do not settle every case. The ring bench's figure then holds the drift from one measured
  cycle to the next as well as the pattern within a cycle: at 0.3 cell delays and 35 ps short the second cycle alone
  spans 0.60 ps, but the edges move by 1.75 ps a cycle and the figure reads 3.27 ps. The built pulse drifts by 0.04
  to 0.07 ps a cycle (Built pulse), so its figures are the pattern.
- Fifteen runs at one corner and M = 6 with the three ε values cost 1240 to 1544 s of CPU in the first sweep. The
  sweep of three widths at ε = 0 cost 336 s at typical (tuning kept from an earlier run), and 421 and 445 s at slow
  and fast with their four tuning runs.

Built pulse
~~~~~~~~~~~

The built pulse on the ring bench (``signoff sim`` of the ring bench at each corner on branch r7-pattern,
transistors, schematic):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Target, M = 6 (sweep at 0.8 cell delays, ε = 0)
     - 141.67 ps
     - 136.67 ps
     - 146.67 ps
   * - Width, M = 6
     - 140.27 ps (2.52 cell delays)
     - 137.58 ps (2.48)
     - 141.83 ps (2.55)
   * - Error from the target
     - −1.40 ps
     - +0.92 ps
     - −4.84 ps
   * - Pattern, M = 6
     - 1.31 ps
     - 1.18 ps
     - 1.38 ps
   * - Pattern spur, M = 6
     - −48.6 dBc
     - −49.5 dBc
     - −46.5 dBc
   * - Simulator CPU, M = 6
     - 321 s
     - 407 s
     - 306 s

- The bench itself still holds the first sweep's targets (131.67, 136.67 and 136.67 ps) and prints errors of 8.61,
  0.92 and 5.17 ps against them. The new targets are 25, 30 and 20 ps short of T_out/2 (typical, slow, fast).
- The row ``pulse_width`` misses at fast. Its three attempts: the former gate (6.10, 0.91 and 2.68 ps from the first
  sweep's targets, clean-clone CI run of 8d8fd16), the new NOR with the old weights (−5.60, −3.15 and −9.16 ps from
  the new targets) and the new weights (−1.40, +0.92 and −4.84 ps). The rows ``pattern`` and ``pattern_spur`` are
  met at every corner.
- The interpolators' tail resistors were 2.4 : 7.2 µm (75 : 25) and are now 2.55 : 6.2 µm, in both interpolators.
  With the new NOR and the old weights the ring bench's decks gave 136.07, 133.52 and 137.51 ps, patterns of 1.80,
  1.94 and 1.99 ps and spurs of −51.1, −51.8 and −48.8 dBc (development runs with the tuning kept from one run at
  each corner). The new weights add about 4 ps at every corner.
- The full swing makes the injection stronger. The model bench at typical (``signoff sim``, this branch) fits
  β = 0.968 and a lock range of 2.69 % against 0.797 and 2.20 % on the blocks of f9c1c61, and its rows still hold
  there (random jitter 1.40 ps, cold start 75.3 µs). It was not run at slow or fast, nor was the loop bench.
- The pattern is settled: the edges move by 0.04 to 0.07 ps from one measured cycle to the next. Within a cycle the
  second output edge after the pulse's start is 0.8 to 1.0 ps early and the third about 0.4 ps late, and the
  disturbance dies out over four periods.
- The CPU figures come from a machine with a load of about nine on eight cores. Every run has the same 6,495 time
  points as before the change, so the bench costs what it did (316, 362 and 324 s in the clean-clone run of
  c425d5b).
- At M = 5 the pulse is 170.29 ps (2.55 cell delays, 29.7 ps short of T_out/2) at typical, with a pattern of
  2.12 ps and a spur of −43.7 dBc (``python3 benches/ring_pattern.py --corner tt --m 5``, 347 s of CPU), against
  3.20 ps and −45.3 dBc with the former gate. M = 5 was not run at slow or fast, nor swept with the new source, and
  the first sweep's M = 5 target (165.00 ps) belongs to the former NOR's edges.

Bench
~~~~~

- Tuning runs hold the pulse generator off as its gate alone with static inputs, which takes a third off each run
  (30 against 46 s a run at typical, with the chain shortened too). The generator's cells are then off the VCDL
  line. As a static tail-unit stand-in they cost the fast corner its operating point at band 2, and such a stand-in
  moved the first tuning run's ring from 3.262 to 3.288 GHz at typical, which was not explained. Their base current
  lowers the line in the injection run (seven extra units moved the chain's cell delay by 0.17 %), so the built
  width there reads about 0.3 ps wide.
- The chain is four cells, and the ring is read from 1.25 to 2.5 ns (0.0003 % off a read from 1.5 to 3 ns at
  typical). A development run of the injection deck at typical with the short chain replaced by its static line load
  (``line_load``) moved the pulse width by +1.75 ps, the pattern by +0.84 ps and the spur by +3.5 dB, so the chain
  stays.
- The maximum step is T_out/100. At the same codes the simulated ring runs 0.022 % slower than at T_out/200
  (3.05014 against 3.05082 GHz in the first tuning run at typical), and the tuning takes that up. With four tuning
  runs at typical vring moved from 0.56927 to 0.56966 V and vline from 0.56635 to 0.56637 V, and the figures moved
  by +0.015 ps (width), +0.001 ps (pattern) and −0.006 dB (spur). T_out/50 made the ring 0.12 % slow.
- When the band probe picks its own band 8, the probe is the first point of the secant, and a secant step that lands
  within a tenth of both tolerances ends the search after three runs. At typical the third run landed 0.0002 % off
  3.0 GHz and 0.015 % short of 55.556 ps, where the fourth run had landed within 0.0001 %, and the figures moved by
  a further −0.020 ps (width), −0.001 ps (pattern) and −0.004 dB (spur). Other bands keep four runs. At slow the law
  start on band 12 is 7 % off, so no three-run search can land there.
- Every run spends about 17 s of CPU on its operating point at typical, about 1,800 Newton iterations, of which
  about 1,000 go to dynamic gmin stepping, which always fails here, before true gmin stepping converges. Node sets at
  the exact solution, direct Newton with 500 iterations, spice3 gmin stepping, a gmin factor of 100, source stepping
  and the transient operating point were slower or failed, and itl2 = 20 saved 12 % of the iterations (development
  runs of the typical tuning deck, branch r4-model, not tried at the other corners). The five operating points are
  about a third of the bench.

- The fast corner reaches no operating point without a shunt. The bench holds both PTAT cores and tries 1e12, then
  1e10, and keeps one setting for its tuning runs and its injection run. A 1e8 shunt loaded the bias mirrors and
  made the fast corner's pulse 23 ps short.
- Two faults found on the first blocks stay fixed. The disabled gate no longer moves the steering inputs at
  reference edges (78 mV before), and the idle injection device sits at vcc, because on the floating inject node
  it slowed the injected ring by 0.3 % between pulses.

The ring bench's simulator CPU (``signoff sim signoff/abitone.toml ring --corner C`` with the other helpers'
simulations on the machine, so a figure moves by up to about 20 % between runs):

.. list-table::
   :header-rows: 1

   * - Run
     - Typical
     - Slow
     - Fast
   * - f9c1c61, T_out/200, four tuning runs
     - 360 s
     - 362 s (clean-clone run of c425d5b)
     - 324 s (clean-clone run of c425d5b)
   * - T_out/100, four tuning runs (``python3 benches/ring_pattern.py``)
     - 243 s
     -
     -
   * - branch r4-model (T_out/100, three runs on band 8)
     - 238 s
     - 257 s (148 s of tuning, 109 s of injection run)
     - 212 s (119 s, 93 s)

At typical f9c1c61 read a width error of +6.101 ps, a pattern of 4.173 ps and a spur of −40.33 dBc, and branch
r4-model +6.095 ps, 4.173 ps and −40.34 dBc. At slow branch r4-model read a width of 135.73 ps (0.94 ps short of
its target), a pattern of 4.87 ps and a spur of −38.9 dBc on band 12, with the ring 0.0045 % slow and the cell
delay 0.026 % short after four runs, and at fast a width error of +2.64 ps, a pattern of 3.72 ps and a spur of
−41.7 dBc on band 4, with the ring 0.019 % slow. Slow stays over the 220 s aimed at, because its four tuning runs
alone take 148 s.

Fine slope and pump current
---------------------------

The tail DAC now takes its fine slope from a zero-TC voltage over rppd. A copy of the vctrl pair with 0.6 V and
0.3 V on its gates gives Iz = 2·(v0 − v1)/(Rq + 2/gm) as the difference of its drain currents. The vctrl pair runs on
Iz, and a bipolar gain cell whose output pair carries 2·I_u splits that current in the ratio of the pair's drain
currents. The output is I_u·(1 + (vctrl − v0)/(Iz·(Rd + 2/gm))), and since Rd and Rq are the same rppd the relative
slope no longer follows 1/T. ``ptat_bias`` makes icp the same way from vmid and vlo, so the DLL bandwidth no longer
follows I_u.

``benches/tail_dac.sp`` gives a fine range in current of at least 15.8 % over 0.35 to 0.85 V at −40, 27 and 125 °C
at every process corner, worst of bands 0, 7 and 15. The first loop's DAC gave 11.1 % at 125 °C. icp is 10.0, 9.0
and 11.1 µA at typical, slow and fast, flat within 0.5 % over temperature, and the estimated DLL bandwidth is 4.3 to
7.1 MHz over corners and temperatures. The trim step is 0.362 % of current (``trim_step`` 0.0037). A tuning script kept
outside the project, which calls the split bench's deck functions, put it at 0.297, 0.291 and 0.303 % of ring
frequency, and with ``k_ring`` 0.634 found codes 18, 21 and 18 (9, 15 and 11 with ``k_ring`` 0.65). In the
clean-clone ``signoff run`` the ringvcdl bench found codes 18, 22 and 15. The DAC now takes 4.65 mW at typical (2.36 mW before), and band
15 at vmid gives 234.7 µA (246.1 µA before).

We met these failures on the way:

- The first attempt held v0 across a resistor with an amplifier driving an NMOS follower. The amplifier's output
  cannot rise more than a PMOS threshold above its input, while the follower needs a full VGS, so it sat at its
  rail and Iz was 26 instead of 40 µA. Driving a PMOS diode from a grounded NMOS fixed the regulation.
- With either amplifier loop, in the DAC or in the bias block, the tuning decks of the loop bench reached no
  operating point. The pair-difference circuits use mirrors alone and converge.
- A wide pair with its bulk on its source and a wide Rd put about 100 fF on the moving source. That made a zero
  near 20 MHz and a 12 % overshoot on the line current. A 0.5 µm rppd, a smaller tail and a 40 µA Iz removed it.
- At the slow corner band 15 lost 2 % of its fine range through the p2 mirror's short channel. A 70u/0.7u mirror and
  a wider line follower raised the worst reach from 13.8 % to 16.2 %.

vctrl to delay
~~~~~~~~~~~~~~

The first DAC's tail line current took 60 ns (typical, band 0) to reach 63 % of a vctrl step, under the 4.8 MHz DLL
bandwidth. Its mirrors were 4 µm long and carried 10 to 40 µA, and short channels at 40 to 300 µA brought it to
5.3 to 7.5 ns. The delay does not follow the line current alone. A VCDL run at typical with a 10 mV step (band 6)
showed the swing first rising with the current and the replica then bringing it back, so the delay first moved the
wrong way and then followed the replica's loop. ``benches/vctrl_step.sp`` therefore carries 45 static cells and both
replicas, and takes a cell's swing over its tail current as the delay stand-in.

The line current and the replica's feed must move together. The cell's swing is the line current times a load
resistance that the replica sets from its own current, and at band 0 the load runs near saturation, so a current
error between cell and replica moves the swing about three times as much as at the top bands. Since the replicas
take their current from tn (section Tail unit and lines), a feed straight from tn reached the replica 3 ns before the
line current reached the cells, and the stand-in moved by 103 % (typical), 142 % (slow) and 60 % (fast) of its final
step at band 0 before it settled. A 6.5 kΩ and 32 µm cap_cmim low-pass (about 10 ns) on the feed took that to 4.1 and
8.1 % but stretched the stand-in's 63 % time to 68 and 78 ns.

The VCDL feed copies' gates now sit on tnv, behind 1.1 kΩ of rppd (w = 1 µm, l = 4 µm) from tn, so the feed lags tn
about as long as the line lags it through p2 and the line loop. The resistor carries no DC current, so every DC
figure is unchanged, and the copies' own gates (about 0.9 pF each at band 12) make the capacitance. Moving them off
tn also halves tn's load. Development transients at typical, band 0, gave these 63 % times after the step (copies of
the deck with probes, schematic):

.. list-table::
   :header-rows: 1

   * - Feed resistor
     - Line current
     - Feed current
     - Delay stand-in
   * - none (before, signoff sim and an AC run)
     - 9.37 ns
     - about 3 ns ahead of the line
     - 4.42 ns, 103 % overshoot
   * - 1.1 kΩ
     - 8.38 ns
     - 8.52 ns
     - 6.76 ns, 0.1 % overshoot
   * - 1.66 kΩ
     - 8.18 ns
     - 9.80 ns
     - 15.7 ns, 1.1 % the wrong way first
   * - 2.76 kΩ
     - 8.44 ns
     - 12.84 ns
     - 23.9 ns, 15 % the wrong way first

The rows with 1.1 and 1.66 kΩ also had the line loop's XCt at 10 µm instead of 14 µm, which is kept (xt settled
about 0.4 ns sooner after p2, and the line current shows no ringing at any corner), and the ring feed's low-pass at
three times the resistance and a third of the capacitance, which is not kept (it shortened tn's slow tail, but it
raises that resistor's noise at the ring replica). Every row after the first has XCv0 at 60 µm, with which v0 moves
by 0.13 % of the step through XMb's gate. Its own effect was not measured.

``signoff sim`` of the vctrl_step bench, branch h3-line, bands 0 and 12:

.. list-table::
   :header-rows: 1

   * - Corner
     - Line current 63 %
     - Delay stand-in 63 %
     - Stand-in overshoot
     - Stand-in first the wrong way
   * - Typical
     - 8.72, 5.46 ns
     - 6.83, 9.72 ns
     - 0.19, 0.04 %
     - 0.05, 2.99 %
   * - Slow
     - 10.61, 6.61 ns
     - 7.12, 11.42 ns
     - 0.23, 0.08 %
     - 0.05, 3.38 %
   * - Fast
     - 7.36, 4.69 ns
     - 7.59, 8.70 ns
     - 0.14, 0.02 %
     - 0.04, 2.53 %

The overshoot row is met. The resistor is set for band 0, where the line is slowest behind tn. At band 12 the line
follows sooner, so the feed now lags it, and the stand-in's 63 % time there rose from 5.63 to 9.72 ns at typical.
A resistor split in two, with its larger part bypassed by a 10/0.13 µm lv NMOS on the band code's top bit, gave
8.71 ns at band 12 and 7.36 ns at band 0 at typical, where the split's contacts add resistance (``signoff sim`` on a
copy of the branch). One nanosecond did not justify a band-dependent feed, which would also need a check at band 8, the
typical lock band, so it is not adopted. Both 63 % rows stay open (section Tail DAC step response).

The change moves no DC figure, and these benches were rerun on it (``signoff sim``, branch h3-line, schematic):

- dac: fine range in current 16.53, 17.00 and 15.90 % (typical, slow, fast), cold 16.13, 16.26 and 15.90 %, hot
  17.76, 17.00 and 18.05 %, trim step 0.362, 0.366 and 0.359 %.
- cell: fine range 16.02, 16.44 and 16.37 %, band overlap 45.2, 47.6 and 44.0 %, reach_2g5 14.39, 14.52 and 14.80 %,
  ratio drift 0.163, 0.256 and 0.304 %, forward V_BC 0.413, 0.428 and 0.433 V (still over 0.40 V, as before).
- ringvcdl: code 15, 25 and 6 with 0.051, 0.100 and 0.107 % left, trim span 4.17, 4.23 and 4.34 %.
- loop at typical: locked at 29.2 ppm, spur −39.95 dBc, deterministic jitter 3.65 ps, 55.9 mW.
- Three typical mismatch samples of the ringvcdl bench ended at codes 5, 28 and 31, with 0.073, 0.002 and 1.85 %
  left (the run was stopped during sample 4). The new rppd takes three draws, so every instance after it in the
  netlist gets other draws than on main, and these are not the clean-clone run's samples. With no DC current in
  the resistor each sample's operating point is the same function of its draws, so the expected spread is
  unchanged, but sample 3 misses like main's sample 7 (code 31, 0.857 %).

Replica loop
~~~~~~~~~~~~

The replica amplifier takes its current from one more tail unit on the line it serves. A PMOS mirror turns that
unit's current into the bias of the input pair, of the output sink and, through the first stage's mirror, of the
output stage, so the pair's gm rises with the line current while the load's gain from gate to swing falls. The
input pair is a wide NMOS pair (40/0.5 µm) near weak inversion, the output stage is sixteen mirror halves with a
matched sink, and the compensation is a 28 µm square cap_cmim with a 1.1 kΩ zero resistor. A 0.5/1 µm PMOS copy of
the local bias keeps the amplifier biased when the line carries no current.

We read the loop gain with the loop broken between the feedback follower and the input pair, in an AC run of the
bias, the DAC, both replicas, the ring's three cells and lumped VCDL loads (a development deck kept outside the
project, npn13G2 at selft=0). At bands 0 and 15, vctrl 0.35 and 0.85 V and the three corners every loop keeps at
least 58.6° of phase margin and 7.8 dB of gain margin. The hard case is the ring's replica at band 0, vctrl 0.35 V
and trim 0, which crosses at 126 to 133 MHz with 58.6° (slow) to 79.6° (fast). At the slow corner, band 15 and
vctrl 0.85 V the load gate sits at ground and there is no loop. The VCDL loop crosses at 30 MHz at typical band 12
and 14 MHz at slow band 12.

The replica half cell is six load instances (two cells' worth) and a signal device of two emitters on twice the
unit current, which ``tail_dac`` sinks at ``feed``. The level shift is eight separate followers a side. A 5 mV step
of swref in the vctrl_step deck settled both loops within 15 ns at the slow corner's hard case (ring replica node
0.3 mV past its final value), within 5 ns without ringing at the fast corner, and the VCDL gate at slow band 12 and
vctrl 0.85 V over about 15 ns without overshoot.

We met these failures on the way:

- A replica biased from the line alone had no bias at the first Newton iterate, where the line carries no current.
  The VCDL's load gate floated, every node went to NaN, and the transient operating point stopped with "trouble with
  xbias.xq1", which only names where the fallback gave up. A copy of the local bias feeding the amplifier's bias
  diode fixed it.
- An npn input pair left VCDL decks without an operating point: at the slow corner its collector sits at its base
  and the Newton iterates ran it into saturation. The NMOS pair converged at every corner.
- The ring's replica has the largest gain from gate to swing (4.1 at typical and 5.6 at slow) and a replica node
  pole near 700 MHz. The old npn pair with a 20 µm Cc crossed at 668 MHz with 26°, and a longer Rz, a capacitor on
  the load node or a 2/1 µm bias floor each took the margin lower. Rz of 5 or 2 µm on the committed amplifier left
  6.8° and −4.8°.
- Four separate 40 µm instances a side in the input pair, for less offset, made the ring replica oscillate at the
  slow corner's hard case with the 9 µm loads, which raise the load's gain from gate to swing. A 36 µm Cc also settled
  it, with slower and longer ringing.
- A PMOS pair gated by the load node doubled the crossing at typical band 12 but left 2 dB of DC loop gain at slow
  band 12 and 15° at the ring's extreme.
- Wider sinks did not widen the replica's range. At the slow corner the load gate reaches ground at band 12 with
  vctrl 0.85 V and at bands 13 to 15, so the limit is the load PMOS at V_SG = vcc.

Tail DAC step response
~~~~~~~~~~~~~~~~~~~~~~

The line current passes nine nodes from vctrl to the line. Their 63 % times after the step, from the development
transient with 1.1 kΩ above (typical, band 0, schematic), show where the time goes:

.. list-table::
   :header-rows: 1

   * - Node
     - 63 % time
     - What sets it
   * - da (vctrl pair's diode)
     - 0.5 ns
     - about 20 µA into 16/1 µm diodes
   * - po, nu, p1 (gain cell output, band DAC)
     - 1.3, 1.7, 2.4 ns
     - 10 to 60 µA into 1 µm and 0.5 µm mirrors
   * - tn (tail path diode)
     - 5.8 ns
     - 455 µm of 1 µm gates in weak inversion at 53 µA, and the ring feed's low-pass hung on it
   * - p2, xt, line
     - 7.1, 8.1, 8.4 ns
     - the p2 mirror (2 × 280 µm at 0.7 µm) and the line loop

An AC run of the same deck on the blocks before the feed resistor put tn's pole at 26 MHz at band 0 and 58 MHz at
band 12. The ring feed's 43 ns low-pass draws its charge from tn, so tn settles with a slow tail (90 % at 19 ns with
the 2.76 kΩ feed resistor). tn must stay wide, because the trim LSB is
one 1 µm finger of it and the feed copies on it are the devices that the two replicas do not share. The rows need
each stage three to four times faster at the slow corner's band 0, so no single node fixes them.

Attempts, each on copies of the blocks:

- A tn driven by an npn follower (100 µA, its base on the input node with 0.6 pF) on the committed DAC took tn's 63 %
  time at typical band 0 to 3.4 ns and the line current's from 8.7 to 6.2 ns (development transient, against the
  bench's figure). The diode's drain then
  sits a V_BE higher, so its copies lose most of their DIBL gain and the line current fell by 13 %. Every DC row would
  move with that gain's temperature law (below), the ring path would need the same follower so that ring and VCDL
  stay alike, and 6.2 ns still misses, so it is not adopted.
- Applying the fine slope at the output, with an npn pair on the gain cell's diodes for each line whose tail carries
  the static band and trim current, leaves four nodes and gave 1.97, 2.45 and 1.70 ns before the replica feeds. It
  dropped the old chain's last NMOS mirror, which drains into a PMOS diode at 1.8 V and carries 22 % more than its
  diode through DIBL, a gain that falls with temperature. The line current was then 5 to 6 % higher at slow
  (125 °C) and 5 to 8 % lower at fast (−40 °C), and the cell bench's slow fine range fell from 10.7 to 8.3 %
  (before the 9 µm loads). Scaling the band current by 0.947, or rebuilding the DIBL gain with 20/1 µm band units or a
  400/0.4 µm PMOS split, did not recover it. A version keeping the old chain and an NMOS copy in each pair tail
  reached no operating point at the fast corner. With the replica feeds this route has a further cost. The replicas
  would need a pair each, and a pair's offset is unshared between them (one npn13G2 instance draws about 2.5 mV of
  V_BE, which moves a pair's output by about 5 %), so it was not rebuilt.

CPU of the vctrl_step deck
^^^^^^^^^^^^^^^^^^^^^^^^^^

The deck took 484 / 517 / 489 s of CPU (typical / slow / fast) in the clean-clone CI run of 8d8fd16, and 624.6 s at
typical in ``signoff sim`` of 682b628 on a loaded machine, against 3 minutes a corner for four decks. Its 44 static
cells that only load the tail line were separate instances, and they took most of the gmin stepping at each
operating point and most of each transient. The deck now holds them, and the ring's three cells, as a group: a copy of ``delay_cell``
in the deck with m on every device, beside the measured cell Xc0. The copy must follow ``blocks/delay_cell.sp``. It
takes one mismatch draw for the group, so the deck suits corner runs, which is all that signoff runs it at.

The deck also uses KLU, and the transient's step limit goes from 20 to 50 ps. Development runs at typical (copies of
the deck with the signoff header, schematic, ``/work/runs/h7-step/dev``) split the gain:

.. list-table::
   :header-rows: 1

   * - Deck
     - Band 0 DC sweep
     - Band 0 transient
     - cpu_s
   * - 45 cells, SPARSE, 20 ps (as before)
     - 43.7 s
     - not timed
     - 624.6 (signoff sim)
   * - 45 cells, KLU, 50 ps
     - 35.6 s
     - 127.9 s
     - stopped after band 0
   * - group, SPARSE, 50 ps
     - 7.2 s
     - 30.5 s
     - 65.3
   * - group, KLU, 20 ps
     - 3.1 s
     - 48.4 s
     - 113.2
   * - group, KLU, 50 ps (committed)
     - 3.5 s
     - 24.4 s
     - 57.9
   * - group, KLU, 100 ps
     - 2.3 s
     - 11.5 s
     - 32.8

At 20 ps the group moved no time by more than 0.0001 ns and the band 12 settled ratio by 0.009 %. At 100 ps the
stand-in's wrong-way peak at band 12 read 2.949 % against 2.987 %, because the maximum is taken over fewer time
points. That is 0.04 points but 1.3 % of the figure, so the deck keeps 50 ps (2.968 %). ``option klu`` in the
control section left SPARSE in use (the log names the solver at each analysis), so the deck sets ``.option klu``.

``signoff sim`` of the committed deck against the deck of 682b628 (schematic, the old deck's slow and fast runs on
a development copy with signoff's header and cells):

.. list-table::
   :header-rows: 1

   * - Corner
     - Line current 63 %, bands 0 and 12
     - Delay stand-in 63 %
     - Stand-in overshoot
     - cpu_s
   * - Typical, before
     - 8.719, 5.456 ns
     - 6.834, 9.719 ns
     - 0.1934 %
     - 624.6
   * - Typical, after
     - 8.718, 5.455 ns
     - 6.834, 9.719 ns
     - 0.1934 %
     - 64.1
   * - Slow, before
     - 10.605, 6.611 ns
     - 7.120, 11.417 ns
     - 0.2336 %
     - 539.7
   * - Slow, after
     - 10.606, 6.611 ns
     - 7.121, 11.417 ns
     - 0.2377 %
     - 50.3
   * - Fast, before
     - 7.357, 4.693 ns
     - 7.593, 8.704 ns
     - 0.1417 %
     - 499.3
   * - Fast, after
     - 7.356, 4.693 ns
     - 7.592, 8.703 ns
     - 0.1417 %
     - 69.2

Every printed time moved by at most 0.007 ns (rise time, fast band 0), and every gain and settled ratio by at most
0.01 %. The percent figures moved by at most 0.02 points: the wrong-way peak at band 12 by 0.019 (typical) and 0.015
points (slow), and the slow corner's band 0 overshoots and wrong-way peak by 0.004 points, which is 1.6 to 7.7 % of
those small figures. We did not take the static slope from the transient's flat part or end the transient sooner,
since the deck was already well within its line. m on the ``delay_cell`` instance itself was not tried here.

Charge pump in lock
-------------------

The pump's net charge a cycle in lock is now read with up and dn from the real PFD at zero skew, so each pulse is as
wide as the PFD's own reset overlap (463, 650 and 335 ps at typical, slow and fast). The runs are at vctrl 0.415, 0.61
and 0.808 V, with a 5 ps step limit, and the result is given as time at the pump current. ``benches/charge_pump.sp``
gives 1.71 ps (typical), 1.84 ps (slow) and 4.85 ps (fast, vctrl 0.415 V, vdd 1.26 V). The largest up/down mismatch
at vdd 1.14 V is 0.250 %, 0.266 % and 0.306 %.

- The first pulsed figures (0.49, −0.44 and 3.99 ps) were read with a 50 ps step limit, which puts the net charge
  up to 5 ps off. A run with reltol 1e-4 and a 5 ps limit gave −0.69 ps where the 50 ps limit gave −4.96 ps.
- Read this way, the first pump gave 15.9, 11.0 and 21.2 ps at vctrl 0.415 V (typical, slow, fast). The cause was
  the dummy-node follower, whose offset ran from +6 mV at vctrl 0.35 V to −13 mV at 0.85 V. While a switch pair
  changes over, both switches conduct in triode with tens of millivolts across them, so the tail splits by the drain
  voltages. With an ideal dummy node the error fell from 14.7 ps to about 0.3 ps.
- Longer follower loads and input pairs and four times its current each moved its offset by at most 1.5 mV. A
  break-before-make latch for the switches gave +24 to +31 ps, because the sinks lose charge while both switches
  are off. Two switch units instead of four halved the error.
- The follower is therefore removed, the switches are two units and the replica is half the pump. The dummy node now
  settles where its own source and sink balance. An up/down width difference then shifts it, which lowers the pump's
  gain at zero skew to 0.34, 0.44 and 0.31 of nominal at vctrl 0.35 V (typical, slow, fast, vdd 1.14 V) and to 0.92
  at 0.65 V.
- Two idle flops on ``fb_b`` balance the load of the retiming flops on ``ref_b``. They take the PFD's up/dn width
  difference at zero skew from 1.36 to 0.39 ps and ``pfd_offset_ps`` from 1.19 to 0.24 ps (``benches/pfd.sp``,
  typical, 1.14 V).
- What is left at the fast corner is the replica amplifier's offset of 1 to 5 mV, which leaves the idle source
  0.17 % above the sinks at vctrl 0.415 V and vdd 1.26 V. Longer mirrors and mirrors of unit devices did not change
  it. The pump needs at least about 10 µA into ibias (3.9 ps at 7 µA, 0.35 ps at 13 µA, typical, 0.415 V).

Deck parts and CPU
~~~~~~~~~~~~~~~~~~

``benches/charge_pump.sp`` holds three circuits under ``.if`` on a parameter ``part``, and its control section
switches between them with ``alterparam`` and ``reset``. The static sweep carries the two held pumps, each locked run
the clock drivers, the PFD and one pump, and the preset run one pump with the loop filter. Vectors that outlive an
analysis stay in the const plot across ``reset``. A ``.save`` under ``.if`` holds in every part (it emptied the
static sweep's vectors), so the locked and preset runs choose their vectors with ``save`` in the control section.

With ``locked=0`` the deck stops after the static sweep. The ``cp_mismatch`` row sets it in its ``at`` in
``signoff/abitone.toml``, since that row reads nothing else, and its run at vdd 1.14 V then takes 7 to 9 s. The
``cp_offset`` row runs the whole deck at the corner's own vdd. Before, both runs carried the whole deck.

The three locked runs are most of the deck. In the committed deck of f9c1c61 at typical and 1.2 V they took 67, 68
and 66 s, the static sweep 11 s and the preset run 22 s (CPU read inside a copy of the deck). Device loading is 89 %
of a locked run's time, at about 3 Newton iterations a time point, and the PFD is 250 of its 362 devices (``rusage``
of a 7 ns development run at fast and 0.415 V).

Before (committed deck of f9c1c61 through ``simrun.spice.prepare_committed``, as ``benches/run_deck.py`` runs it) and
after (``signoff sim signoff/abitone.toml charge_pump --corner C -j 1``, branch r2-decks), schematic, run back to
back with other helpers' simulations on the machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, f9c1c61
     - Typical
     - Slow, f9c1c61
     - Slow
   * - offset at 0.415, 0.61, 0.808 V (ps)
     - 0.948, 0.345, 0.288
     - 0.949, 0.362, 0.289
     - −0.833, −0.356, −0.703
     - −0.833, −0.342, −0.703
   * - cp_mismatch_pct (vdd 1.14 V)
     - 0.035654
     - 0.035654
     - 0.111945
     - 0.111945
   * - preset_error_mv, release_drift_mv
     - −5.41, −1.205
     - −5.41, −1.205
     - −10.60, −1.636
     - −10.60, −1.636
   * - cpu_s, run at the corner's vdd
     - 201.9
     - 134.3
     - 194.1 (177.9 in an earlier run)
     - 143.4 (167.0 in an earlier run)
   * - cpu_s, cp_mismatch run
     - 218.0 (the whole deck)
     - 6.8
     - as the run above
     - 6.8 (8.9)

The changes:

- KLU takes the locked circuit's operating point in 2 s against 6.5 s with Sparse (fast corner), and its time points
  cost about the same.
- The operating point picked the retiming flops' state by the solver's path. With Sparse the pulses began at the
  third clock edge, with KLU at the first, and the old 14.5 to 24.5 ns window read 0.01 ps apart. ``.ic`` on the
  flops' storage nodes now starts them released and the phase flops cleared, so the window of pulse cycles 5 to 9
  is 10.5 to 20.5 ns and the run ends there instead of at 25 ns. The offsets moved by up to 0.017 ps (0.61 V), less
  than the 0.03 ps by which the step control's time points move them.
- Saving only the measured vectors took about 8 % off a locked run.

What was tried and left:

- The step limit stays at 5 ps. At fast and 0.415 V the charge of a cycle reads 0.8 ps higher at 10 ps, 0.3 ps
  higher at 7 ps, 0.2 ps higher with gear at 10 ps, and 0.017 ps lower at 2.5 ps. A 20 or 50 ps limit with reltol
  1e-4 and trtol 1 read within 0.005 ps of 5 ps, and a 50 ps limit with chgtol 1e-17 within 0.02 ps, but they took
  as much CPU or more, because the time points at the edges then take more iterations.
- The window is not moved earlier. The charge of a cycle still rises by 0.005 to 0.015 ps a cycle through it while
  the dummy amplifier's loop settles (the dummy node moves by 0.18 mV and peaks near cycle 9), and cycles 3 to 7
  read 0.022 ps lower at fast and 0.415 V.
- The preset run keeps its 500 ns at a 50 ps limit. A 200 ps limit halved it but moved the drift by 0.03 mV.

The run at the corner's vdd stays well above the 40 s that the plan's three minutes a corner leave the pump. One PFD
driving the three pumps in one transient would save about half of the locked runs, but the PFD would then drive
three pump inputs instead of one, so it was not tried.

Pump gain and the dummy amplifier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The split bench's settling run stopped 16 to 18 ps short of lock (Settling of the DLL). ``benches/pump_gain.py``
(``make pump-gain``, a development bench) drives the PFD with a fixed skew for 20 cycles into a held vctrl and reads
the net charge of cycles 10 to 19 as time at 100 µA. With the pump of the last landing, at typical, 10 ps of skew gave
4.9, 5.9 and 10.7 ps at vctrl 0.415, 0.6 and 0.808 V, and the dummy node had moved 4 to 12 mV below vctrl. With the
dummy node held at vctrl by an ideal source the same runs gave 13.2, 12.3 and 12.7 ps. The floating dummy node was
the cause: its source and sink have no restoring force to speak of, so a skew held for a few cycles moves it by tens
of millivolts, and every switch change then carries the tail node's charge between the dummy node and vctrl.

The comparisons below (ideal dummy node, offsets, cascodes, the amplifier alone, the static currents) were run on copies
of the block with development decks kept outside the project, each at the corners named. The committed bench is
``benches/pump_gain.py``.

- Held 5 mV below vctrl by an ideal source, the dummy node moved the zero-skew charge by 1.9, 0.59 and 0.20 ps/mV at
  0.415, 0.6 and 0.808 V. Cascodes under the switches cut that to 0.65, 0.22 and 0.07 ps/mV, because the tail node is
  then the cascode's small drain instead of the 160 µm sink.
- An amplifier now holds the dummy node at vctrl through the dummy source: the replica amplifier's circuit with the
  dummy node as its input and vctrl itself as the reference. As first drawn it sat 2.2 mV (typical), 1.5 mV (slow) and
  3.3 mV (fast) high, up to 5.6 mV at vctrl 0.85 V, and the replica amplifier had the same offset. A DC run of the
  amplifier alone traced it to its nmos mirrors: the diodes sat at 0.37 V and the outputs at 0.6 V, and at 1 µA that
  difference gave 10 % more current at 1 µm and still 6 to 7 % at 3 µm. Weak nmos loads (1.5u/4u and 0.3u/4u) put
  the diodes near 0.55 V. The offset is then within 0.3 mV at typical, 0.8 to 1.0 mV at fast and −0.6 to −1.8 mV at
  slow over vctrl 0.35 to 0.85 V, in both amplifiers.
- With a bare diode as the sinks' reference, the cascoded sinks ran at 86 µA at the fast corner, where their drains
  sit at 0.09 V. A cascode on the reference itself gives it the same drain voltage: 103 to 111 µA over corners and
  vctrl, up and down within 0.1 µA of each other in a static run (vdd of each corner).
- ``make pump-gain`` at the fast corner now gives 2.20 and 0.99 ps at zero skew and 16.4 and 15.7 ps at 10 ps of
  skew (0.415 and 0.6 V), with the dummy node 0.6 to 0.7 mV above vctrl.
- ``signoff sim`` of the charge_pump bench now gives a net charge a cycle in lock of 0.953, 0.833 and 1.997 ps
  (typical, slow, fast; 1.71, 1.84 and 4.85 ps before), worst at vctrl 0.415 V, and an up/down mismatch at vdd 1.14 V
  of 0.036, 0.112 and 0.022 % (0.250, 0.266 and 0.306 % before). The fast corner's figure is within 3 fs of the
  2 ps row.


Cell bench
----------

``benches/cell.py`` measures the delay cell through the real ``ptat_bias``, ``tail_dac`` and ``replica_bias`` at
every band code and over vctrl 0.35 to 0.85 V, at the corner it is given. The VCDL line carries the 43 tail units and
82 load gates of the top cell that are not in the bench, and the ring line exactly the ring's three cells and its
replica. The VCDL is a chain of five cells fed from a 50 Ω source with 50 ps edges, and every chain output carries
the next cell, a ``tap_dummy`` and 5 fF per side. The delay is read over cells 3 and 4. The ring is
``blocks/ring.sp`` with injection off, loaded as in the top cell: the output buffer on node 0 into 200 fF a side,
the CML divider on node 1 (its outputs on 5 and 6 fF for the level shifter's input, unequal so that it starts) and
a ``tap_dummy`` on node 2. The buffer and divider are the aux line's 35 units in the transient decks, and the DC
deck puts 35 units there instead.

The bench runs at a fixed count, in five decks:

- one operating point at band 8 and vmid, whose node voltages seed node sets for the DC deck and for any transient
  run that fails without them;
- a DC sweep of vctrl at each of the 16 bands through the bias and DAC, which gives the VCDL line current (a probe
  unit with its collector at 0.8 V) and the ring line voltage at all 48 codes;
- eight 5 ns transient runs at the codes whose line currents lie nearest to equal ratios over the corner's range,
  which map cell delay against line current and ring period against ring line voltage (quadratic in log-log
  through the three nearest points);
- at the corner's own temperature the codes, and at −40, 27 and 125 °C two 0.8 ns chain runs each at the band that
  holds 55.6 ps at 27 °C, which give the vctrl at lock for each temperature (the chain runs end before the ring is
  read, so their deck carries the ring cells and loads as tail units on the ring and aux lines, as the DC deck does);
- three 8 ns runs at those codes and vctrl values, where the ring/VCDL ratio is the ring period over six cell delays
  measured in the same run, and the ring is read from 5 ns on.

The cell delay and the ring period depend on band and vctrl only through the line currents, so the map replaces 48
transient runs by eight. The bench fails when a map run's line current differs from the DC sweep by more than 0.1 %,
and when the map misses the direct lock run at the corner's temperature by more than 1 %. The figures are defined
as follows:

- ``band_overlap_pct`` is the delay range shared by two adjacent bands over the larger of their two fine ranges,
  the smallest over the 15 pairs.
- ``reach_2g5_pct`` and ``reach_3g0_pct`` are the room from 66.7 ps or 55.6 ps to the nearer end of the best band's
  fine range, in % of that delay.
- ``fine_range_pct`` is the smaller reach up and down from vmid in cell speed (inverse delay) at the band whose vmid
  delay is nearest 55.6 ps, as the band search rounds. ``fine_range_current_pct`` gives the same in line current.
- ``ratio_drift_pct`` is the spread of the three lock runs' ratios over the ratio at 27 °C, at trim 16.
- ``vce_max_v`` and ``vbc_forward_max_v`` are the worst over every transient run, on all eight npn13G2 of VCDL cell 3
  and of the three ring stages: the signal pair, both halves of the injection pair (bases at vcc), the three
  steering devices and the tail unit (base on its line). Chain cell 3 counts over the whole run and the ring stages
  after 1.2 ns. The first rule check left out the tail unit and took the idle injection half's base at the inject
  node, where the cell now ties it to vcc (review finding K10).

Results at the schematic with ``ring_slope`` 0.17 and the 5 + band DAC (``signoff sim signoff/abitone.toml cell
--corner C`` on branch h2-range, npn13G2 at ``selft=0``):

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - band_overlap_pct (at least 10), lower band
     - 46.5, 0
     - 48.5, 0
     - 45.9, 0
   * - reach_2g5_pct (at least 0), band
     - 12.62, 6
     - 16.41, 10
     - 13.15, 2
   * - reach_3g0_pct, band
     - 15.35, 8
     - 6.27, 14
     - 15.15, 4
   * - fine_range_pct in speed (at least 15), in current
     - 15.66, 16.92
     - 6.24, 17.46
     - 15.47, 16.46
   * - Band for 55.6 ps at 27 °C
     - 8
     - 12
     - 5
   * - Ring/VCDL ratio at −40, 27 and 125 °C, trim 16
     - 1.00588, 1.00533, 1.00629
     - 1.01901, 1.01894, 1.01651
     - 0.99105, 0.98952, 0.99049
   * - ratio_drift_pct (at most 0.5)
     - 0.095
     - 0.246
     - 0.155
   * - vce_max_v (at most 1.4)
     - 1.093
     - 1.094
     - 1.206
   * - vbc_forward_max_v (at most 0.40)
     - 0.407
     - 0.506
     - 0.408
   * - Simulator CPU
     - 403 s
     - 338 s
     - 288 s

Tap dummies on every ring node overstated the drift at lock rather than hiding it. The same bench with tap
dummies, on the 5 + band DAC and without the slope, reads 1.49 % at typical (ratio 1.00663, 0.99871 and 0.99179 at
−40, 27 and 125 °C) against 0.93 % with the top cell's loads (1.01080, 1.00507 and 1.00147), and the ring runs 0.64 %
slower at 27 °C with the real loads (development runs of ``benches/cell.py`` at typical, branch h2-range). Review
finding K9's 0.7 % more was the ring period alone at vmid, not the ratio at lock. The real loads cost the bench 70 %
more CPU (364 against 215 s at typical with the same run lengths).

- At the slow corner the VCDL cell speeds up by only 1.8 % from band 14 to band 15 and the fine range up from band 13
  is 6.2 % in speed against 17.5 % in current, because the replica runs out of gate range for the load PMOS at
  2.375 V. The band that holds 55.6 ps is 13 since the band DAC change (12 before, with 10.7 %), at nearly the same
  current, on the steep side of that knee. The wider load of the delay cell is the fix (``replica_range``).
- The fine range in speed is smaller than in current at every corner, because the delay falls more slowly than
  1/I at the top of the range.
- The forward V_BC at 125 °C is the swing of the signal pair, and at −40 °C on the top codes the VCDL cell's tail
  unit, whose base sits on the line and collector on the steering emitters (section Forward collector-base voltage).

Cold, low-supply crossing (review finding K10), run outside CI at −40 °C and vcc 2.375 V with ``signoff sim
signoff/abitone.toml cell --corner slow --at temp=-40`` and ``--corner tt --at temp=-40 --at vcc=2.375`` on the
blocks of commit 8d8fd16 (9 µm loads, replica feeds, feed resistor). The CML divider bench ran through
``simrun.spice.prepare_committed`` with the same header on an earlier commit (branch h2-range); the divider and its
bench have not changed since, so it was not rerun.

.. list-table::
   :header-rows: 1

   * - Figure at −40 °C, vcc 2.375 V
     - Slow models
     - Typical models
   * - Cell bench vbc_forward_max_v
     - 0.408 V (0.407 V with the 6 µm loads)
     - 0.410 V (0.404 V)
   * - Cell bench vce_max_v
     - 1.097 V
     - 1.093 V
   * - Cell bench ratio_drift_pct, fine_range_pct
     - 0.281, 15.55
     - 0.159, 16.12
   * - CML divider bench, dv_vbc_fwd_max_v
     - 0.211 V
     - 0.214 V

With the 6 µm loads the worst junction there was the VCDL cell's tail unit at band 15 and 0.85 V, 7 and 4 mV over
the 0.40 V rule at the top code only (0.349 and 0.344 V at band 13 and vmid); the runs above print the worst figure
but not its device. The divider bench drives its latch with 0.3 V of differential sine and a bench bias, not the
ring's swing at band 15, so its 0.21 V does not repeat the review's DC run of the top cell (0.436 V in the latch),
which no bench covers yet.

After the swing cut and the lifted son (section Forward collector-base voltage) the slow-model run at −40 °C and
vcc 2.375 V reads 0.3776 V, worst at the VCDL cell's tail unit at band 15 and 0.85 V, with a vce_max_v of 1.069 V,
ratio_drift_pct 0.240 and fine_range_pct 15.61 (``signoff sim ... --corner slow --at temp=-40``, branch r6-vbc, with
``ring_slope`` still 0.27). The typical-model crossing was not rerun.

Failures met while building the bench, kept for a later reader:

1. One transient run per code (48 at the corner's temperature) took 318 s of CPU at typical, each operating point
   about 3 s of gmin stepping, so the delay and period are mapped against line current instead.
2. An operating point started from the previous run's end state (``alter`` without ``reset``) ran to NaN. Each run
   starts with ``reset``.
3. Cold operating points failed at some codes, and node sets from band 8 helped some and broke others. Only the
   failed runs are rerun, through a fixed ladder (CPU of the bench, below).
4. KLU refuses a node set on a node that only rppd terminals touch (vmid, vlo and vhi), and with node sets inside the
   output buffer and divider every transient stopped with "out of memory". Those nodes get none.
5. The bench's own npn13G2 units first self-heated while the blocks did not, and the operating point then moved
   with the netlist's order (1.1 % of delay at fast). The bench applies ``selft=0`` to its own units too.
6. The DC sweep runs the bias and DAC with a unit in place of each replica and cell (9 s against 89 s).
7. A vctrl step did not move the line current within 7 ns, so vctrl is never swept inside a transient.
8. The ring's period settles within 1 ns of its kick and then creeps by about 0.1 % until 9 ns, so lock runs read
   it from 5 to 8 ns. That reading is within 0.06 % of one from 12 to 16 ns (typical, first tail DAC).
9. With the 5 + band DAC the lowest code is 6.25 old units. At typical the ring at band 0 and 0.35 V made two edges
   after 1.2 ns of a 3.2 ns map run, and at slow the chain edge left cell 4 at 0.91 ns, after the 0.9 ns chain
   window. Map runs are now 5 ns and the chain window of every run 1.2 ns, for about 60 s more CPU.

Forward collector-base voltage
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the blocks of f9c1c61 the bench read 0.4135, 0.4284 and 0.4331 V (typical, slow, fast). We applied the bench's
``device_rules`` to each device of every run table (a script in the run folder, not in the repository) to find the
worst junction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst junction and run
     - V_BC
     - Static swing of VCDL cell 3 there
   * - Typical
     - signal pair, chain run at 125 °C, band 8, vctrl 0.528 V
     - 0.4135 V
     - 0.409 V
   * - Slow
     - signal pair, map run at 125 °C, band 0, vctrl 0.35 V
     - 0.4284 V
     - 0.426 V
   * - Fast
     - signal pair, chain run at 125 °C, band 5, vctrl 0.441 V
     - 0.4331 V
     - 0.430 V

The signal pair's base sits at vcc when its collector is at the cell's low level, so its junction is the cell's
static swing plus 2 to 5 mV of overshoot. At no point of these runs is the tail unit the worst junction (0.350 V at
most, slow, −40 °C chain run at band 11). The swing reference in those decks was 0.402 to 0.408 V at 125 °C, so the
cells swung up to 6 % over it.

The cell swings over its replica where it carries more current than the replica's feed, because the replica sets the
load resistance from its own current. DC runs of the bench's chain deck (a copy with current probes, schematic)
compared half the VCDL replica's feed with cell 3's collector current:

.. list-table::
   :header-rows: 1

   * - Corner, temperature, band and vctrl
     - Feed against cell
     - Cell swing against the replica's
   * - Fast, −40 °C, band 0, 0.35 V
     - −3.8 %
     - +19 %
   * - Fast, 125 °C, band 0, 0.35 V
     - −3.0 %
     - +17 %
   * - Fast, 125 °C, band 8, 0.6 V
     - −1.2 %
     - +2.3 %
   * - Slow, 125 °C, band 0, 0.35 V
     - −0.46 %
     - +4.1 %
   * - Slow, 125 °C, band 15, 0.85 V
     - +3.6 %
     - −4.7 %

The load PMOS runs near saturation on the low bands, so the swing follows a feed error 5 to 9 times there and about
twice on the middle bands. The feed copies sit in weak inversion with their drains one V_BE under vcc, while Mto's
drain p2 sits one V_SG of XMp2 under vcc. At fast and 125 °C p2 stood 0.132 V above the feed at band 0, 0.093 V at
band 4 and level with it at band 15, which at about 15 % of current per volt explains two thirds of the shortfall
there. The feed error belongs to ``tail_dac`` and is not changed here.

Attempts, each a ``signoff sim`` of the cell bench on branch r6-vbc (schematic) unless stated:

1. Swing reference flattened: Rsw took 0.65 of I_u and 0.35 of the pump's zero-TC current (an NMOS on cz), which
   gave 0.254, 0.300 and 0.367 V at −40, 27 and 125 °C in ``benches/ptat_bias.sp`` (typical). At typical the row
   read 0.3778 V, but ratio_drift_pct went from 0.164 to 6.35 % (ratio 0.968, 0.998 and 1.031 at −40, 27 and
   125 °C). The VCDL delay follows the swing and the ring hardly does (section Solver shunt in the tuning runs), so
   the swing keeps its PTAT law and may only move by the same factor at every temperature. A 0.75 share read
   0.3995 V of static swing at slow, band 0, 125 °C in the DC deck and was not run further. Not adopted.
2. PTAT swing cut by 8 % (Rsw 105 µm): the DC deck read 0.3931 V of static swing at fast, 125 °C, band 5 and
   0.44 V, short of 0.40 V by less than the transient overshoot. Not run through the bench.
3. Adopted: PTAT swing cut by 10 % (Rsw from 114 to 102.6 µm), 0.209, 0.270 and 0.362 V at −40, 27 and 125 °C
   (typical; 0.208 to 0.210, 0.269 to 0.271 and 0.360 to 0.363 V at slow and fast). In the same change the steering
   level son comes from four emitters in ``replica_bias``, which lifts son and the tail unit's collector by
   V_T ln 4. The DC deck at slow models, −40 °C, vcc 2.375 V, band 15 and 0.85 V put the tail unit's junction at
   0.369 V against 0.398 V with one emitter, and the steering pair's junction rises by as much (0.14 V DC at slow,
   125 °C, band 15).

The four-emitter follower was taken back on the merged blocks. With it, the swing cut and the ring band base
together, the vctrl_step deck's band 0 at fast found no operating point in the clean-clone CI run of 4ea0f97 (DC
sweep and transient operating point, "trouble with xbias.xq1"), while taking back any one of the three let it
converge. PTAT-core node sets, rshunt from 1e9 to 1e12, the sparse solver, gmin of 1e-10 and 1e-9, noopiter, more
gmin and source steps, and band 12 run first did not (development runs of the deck at fast). The follower only added
margin at the cold crossing, where the tail unit's junction reads 0.398 V with one emitter against the 0.40 V rule,
and the cell bench's worst junction is the signal pair at 125 °C. With one emitter the cell bench reads
vbc_forward_max_v 0.3734, 0.3784 and 0.3899 V and ratio_drift_pct 0.192, 0.288 and 0.442 % (typical, slow, fast),
the ringvcdl bench code 17 at typical, and the vctrl_step deck converges at fast (``signoff sim`` of each bench on
main after 4ea0f97, schematic).

.. list-table::
   :header-rows: 1

   * - Figure, before and after attempt 3 (after with ``ring_slope`` 0.22)
     - Typical
     - Slow
     - Fast
   * - vbc_forward_max_v (at most 0.40)
     - 0.4135, 0.3736
     - 0.4284, 0.3847
     - 0.4331, 0.3903
   * - band_overlap_pct (at least 10)
     - 45.15, 45.51
     - 47.55, 47.67
     - 44.04, 44.67
   * - reach_2g5_pct (at least 0), band
     - 14.39 at 6, 15.12 at 5
     - 14.52 at 10, 14.44 at 8
     - 14.80 at 3, 15.63 at 2
   * - fine_range_pct (at least 15)
     - 16.02, 15.97
     - 16.44, 16.43
     - 16.37, 16.43
   * - Band for 55.6 ps at 27 °C
     - 8, 7
     - 11, 10
     - 5, 4
   * - Ring/VCDL ratio at 27 °C, trim 16
     - 0.99723, 1.03313
     - 1.02183, 1.05441
     - 0.96834, 1.00765
   * - ratio_drift_pct (at most 0.5)
     - 0.164, 0.274
     - 0.258, 0.338
     - 0.301, 0.251
   * - vce_max_v (at most 1.4)
     - 1.092, 1.116
     - 1.093, 1.102
     - 1.211, 1.272
   * - Simulator CPU
     - 377, 339 s
     - 428, 374 s
     - 335, 287 s

- The smaller swing makes the VCDL faster at equal current and the ring hardly faster, so at lock the ring/VCDL
  ratio at 27 °C rises by 3.6 % (typical), 3.2 % (slow) and 4.0 % (fast), the ring running slow. The ring offset
  ``k_ring`` of ``tail_dac`` must rise by about as much, or the trim spends nearly all of its 4.2 % reach.
- The signed drift, (ratio at 125 °C − ratio at −40 °C) over the ratio at 27 °C, moved by +0.22, +0.28 and +0.26 %,
  and with ``ring_slope`` 0.27 ratio_drift_pct read 0.339, 0.281 and 0.526 % (typical, slow, fast). ``ring_slope``
  is now 0.22, set from the per-unit figures of section Ring offset slope, which gives the table's figures, with
  ratios of 1.03595, 1.03313 and 1.03491 (typical), 1.05798, 1.05441 and 1.05587 (slow) and 1.00906, 1.00765 and
  1.01017 (fast) at −40, 27 and 125 °C. The slope moved no other figure of the table by more than 0.001 V, 0.04 %
  of ratio or 0.01 % of range.
- The vctrl_step bench's delay stand-in is slower, while the line current's 63 % times stay as they were (8.72 and
  5.45 ns at typical). Its 63 % times at band 0 and band 12 went from 6.83 and 9.72 to 7.97 and 10.41 ns at typical,
  from 7.12 and 11.42 to 8.02 and 12.40 ns at slow and from 7.59 and 8.70 to 8.00 and 9.37 ns at fast (before:
  typical rerun on f9c1c61, slow and fast from the clean-clone run of 8d8fd16), and its overshoot stays under
  0.25 %. The cause was not looked into.
- At slow, 125 °C, band 15 and 0.85 V the load gate now sits at 0.328 V (0.440 V before, DC deck), still above
  ground.
- Eight emitters in the replica's signal device lift the feed by V_T ln 4. On top of attempt 3 they cut the fast
  corner's feed shortfall at 125 °C from 1.9 to 1.3 % at band 4 and from 3.0 to 2.4 % at band 0, and the static
  swing by 6 and 14 mV (DC deck only, not adopted). A feed whose drain tracks p2 would remove the swing excess at
  its source, and an rppd in parallel with each load would cut the swing's sensitivity to a feed error on the low
  bands. Neither was tried.
- The ring bench at typical (``signoff sim``, ``ring_slope`` 0.22) read a pulse width error of 4.70 ps, a pattern
  of 5.47 ps and a pattern spur of −37.95 dBc, against 6.10 ps, 4.17 ps and −40.33 dBc on f9c1c61. It tuned to
  band 7 (8 before). The same run with son on one emitter read 4.69 ps, 5.46 ps and −37.96 dBc, so the swing cut
  alone moves the pattern. Both pattern rows were already missed, and why the smaller swing enlarges the pattern
  was not looked into (the width target of 131.67 ps comes from the width sweep on the older swing).
- The model bench at fast (``signoff sim``, ``ring_slope`` 0.22, ``k_ring`` unchanged) finds 3.0 GHz at band 4 and
  trim 19 and now locks 2.5 GHz at band 2 and trim 7, where the clean-clone run of 8d8fd16 ended the 2.5 GHz trim
  search at code 0 (signoff/pending, lock_2g5). The slower ring lifts every trim code, so this follows from the
  ratio shift and will move again when ``k_ring`` is re-centred. The loop and ringvcdl benches were not run on this
  change, nor the model and ring benches at the other corners.

CPU of the bench
~~~~~~~~~~~~~~~~

Every transient run pays a full operating point, and the transient itself runs at the 5 ps limit throughout. At
typical and slow the operating point takes 2,000 to 3,200 Newton iterations (9 to 12 s): direct Newton and dynamic
gmin stepping fail, and true gmin stepping completes. At fast, Newton converges from the start point's node sets in
most runs. At slow a map run is about 10 s of operating point and 13 s of transient, and a lock run 10 and 22 s
(``rusage`` of single runs cut from the bench's decks).

The ladder of ``attempt`` comes from these runs (branch h2-decks, against the bench of aa7861c):

- Node sets from the start point let Newton converge at once in most fast-corner runs at −40 °C (53 iterations),
  but at typical and slow they only lead into gmin stepping, which KLU makes about 2.5 times slower an iteration
  (1,068 iterations in 14.0 s against 1,886 in 9.7 s without them, typical, band 8). A transient deck therefore
  first tries Newton alone from the node sets (``gminsteps=0 srcsteps=0``, about 2 s for a run that fails), then
  gmin stepping without node sets, and a setting that fails every job of a deck is left out of the later decks.
- Without node sets KLU missed three operating points (fast at band 13 and −40 °C, the fast lock run at 125 °C, a
  typical chain run at −40 °C), and a 1e12 shunt on every node reached all three. It loads the 10 µA mirrors a
  thousandth as much as the 1e9 that moved the swing reference by 1 mV in the ring bench, and moved the slow
  corner's map delays by up to 0.02 %. After it the ladder tries node sets with gmin stepping, the sparse solver
  (which reached that fast lock run without the shunt), and gmin 1e-9 without and with node sets.
- The chain runs end before the ring is read, so their deck carries the ring's three cells as tail units on the
  ring line and the buffer and divider as the aux line's 35 units, as the DC deck does. The chain's delay then reads
  0.01 ps (0.017 %) longer, which moves vctrl at lock by 0.0003 V. KLU takes no node set on ``soff_r`` there.

The bench at slow and typical, before (committed bench of f9c1c61, run from a copy) and after (``signoff sim
signoff/abitone.toml cell --corner C -j 1``, branch r2-decks), run back to back with other helpers' simulations on
the machine:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, f9c1c61
     - Typical
     - Slow, f9c1c61
     - Slow
   * - band_overlap_pct, reach_2g5_pct, fine_range_pct
     - 45.15, 14.39, 16.02
     - 45.15, 14.39, 16.02
     - 47.55, 14.52, 16.44
     - 47.55, 14.52, 16.44
   * - ratio_drift_pct, vce_max_v, vbc_forward_max_v
     - 0.1639, 1.092, 0.4135
     - 0.1639, 1.092, 0.4135
     - 0.2581, 1.093, 0.4284
     - 0.2581, 1.093, 0.4284
   * - cpu_s
     - 349
     - 308
     - 338 (432 in an earlier run)
     - 379 (444 in an earlier run)
   * - Map deck: Newton from node sets, then gmin stepping
     - 24 s, 174 s
     - 3 s, 165 s
     - 16 s, 174 s
     - 4 s, 224 s
   * - Codes deck
     - 5.9 s
     - 1.8 s
     - 21.4 s
     - 21.8 s

Every figure of the two runs is equal, the tuning table included, since no run changed but the chain runs' length,
and a chain's time points up to 0.8 ns do not depend on where it stops. At fast the probe of Newton from node sets
passed and took the map's other seven jobs, and the bench read every figure of a run of branch h2-decks on the same
blocks but for the last digit of ``ratio_drift_pct`` (0.3013 against 0.3014), in 273 s of CPU. The changes:

- A setting of the ladder that no earlier deck of the bench has used runs one job alone first, and a failure there
  drops it. At typical and slow, Newton from node sets then fails one map job (4 s) instead of eight (18 s).
- The DC deck of the codes sets the band bits with ``alter`` and no ``reset``, so each sweep starts where the last
  one ended: 20 and 24 s against 24 and 29 s at slow, in alternate development runs of the deck, with currents
  equal to all printed digits. A transient run continued that way from the last run's end state took as long as
  one after ``reset``.
- The chain runs stop at 0.8 ns instead of 1.2 ns. Their edge leaves cell 4 by 0.4 ns, and a third of their time
  points go, about 5 s a bench, which the runs above cannot resolve.

What was tried and left (development decks cut from the bench's at slow, band 8, vmid, 125 °C):

- Node sets from the exact solution of the same code, with Newton alone, ran to NaN in the VCDL replica amplifier's
  input stage (``xrepv.mirror``), with and without the shunt, with the top-level nodes only, and with Sparse.
- The VCDL chain is what makes the operating point hard. Without it the operating point took 1,099 iterations
  (dynamic gmin completes), with two chain cells 2,252, and without the ring and its loads still 2,598. A balanced
  chain input at the operating point took 2,135.
- gminfactor from 3 to 1000 gave 1,765 to 2,663 iterations against 2,564, in no order with the factor, and itl1 of
  300 and 1000 gave more. None is used.
- A 10 ps step limit moved the ratio at lock by +0.10 %, the chain delay by +0.08 % and the ring period by +0.18 %
  (slow, band 11, 27 °C), so the limit stays at 5 ps.

The three minutes a corner and half the time-out are not reached. The gain is 41 s at typical in the runs above
and an estimated 20 s at slow (about 14 s from the probe, 4 s from the codes and 5 s from the chain runs), less
than the scatter that the machine's load puts on a run's CPU: the same committed bench read 338 and 432 s at slow,
and the same map runs took 22 to 28 s each. What is left is 18 operating points of 9 to 12 s at typical and slow and
about 14,000 transient time points at 5 ps. Shorter map runs for the faster codes would save about 20 s but move the
ring table by up to 0.05 %, and fewer map or chain runs would move the delay map or the vctrl at lock, so neither is
done.

npn13G2 self-heating
~~~~~~~~~~~~~~~~~~~~

The cell bench, the loop bench and the tuning decks run npn13G2 with ``selft=0``. We measured what self-heating
changes once, outside the bench, at the slow corner and 125 °C with band 9 and vctrl 0.669 V (the bench's lock point
at 125 °C with the first loop's tail DAC), over one 8 ns lock run each:

.. list-table::
   :header-rows: 1

   * - npn13G2 with selft=1 in
     - Cell delay
     - Ring
     - Ring/VCDL ratio
   * - none
     - 55.617 ps
     - 2.94210 GHz
     - 1.01855
   * - delay cells and tap dummies
     - 55.844 ps (+0.41 %)
     - 2.94213 GHz (+0.00 %)
     - 1.01441 (−0.41 %)
   * - every device, bias and DAC too
     - 55.777 ps (+0.29 %)
     - 2.94413 GHz (+0.07 %)
     - 1.01493 (−0.36 %)

With every device self-heating, the operating point converged here from node sets of a self-heating start point, so
the NaN of the loop's decks is not met in this deck. The figures are an upper bound for the VCDL. In the static chain
one device of each pair carries the whole tail from the operating point on, while in the VCDL it toggles every
nanosecond against a thermal time constant of about 5 ns (rth·cth of an Nx = 1 device), so its temperature sits
near the average. The ring toggles in both cases. The trim absorbs a fixed shift of 0.4 %, but its change with
temperature adds to the drift. The cell bench's ``--self-heating`` option keeps ``selft=1`` in the delay cells, tap
dummies and ring loads, and its runs (Ring offset slope) bound the drift with self-heating from above, on the static
chain.

Split loop bench
----------------

The specification's split is the development bench ``benches/loop_split.py`` (``make loop-split``). It does not fit
the loop bench's CPU, so the signoff bench ``loop`` stays the transistor run started in lock (Loop bench started in
lock). Both take their deck pieces from ``simrun/loop_decks.py``, which the ring, ringvcdl and model benches also use,
and the VCDL's generator is ``simrun/vcdl.py``. Every deck runs npn13G2 at ``selft=0`` with a maximum step of 6.5 ps
(51 steps an output period) and holds the PTAT core at the operating point of the vdd-domain deck.

1. Block runs. The VCDL deck holds the bias, the tail DAC, both replicas, the VCDL with its selectors and
   converters, receiver 2 and the pulse generator with injection enabled. A run at band 8 and 0.6 V picks the band by
   the 1/(5 + band) law, and a run at that band and 0.6 V and one at least 20 mV away give the gain and, by the secant,
   the lock estimate. Each run reads the delay of the first reference edge.
2. Settling run. The same deck with the PFD, pump, filter and vctrl monitor closes the DLL. The ring's own cells with
   the feedback uncrossed form a latch, so the ring line, stage 0's steering pair and the aux line carry their real
   loads and the deck has no 3 GHz node. The run starts 30 ps slow by the block runs' gain and lasts at most 40
   cycles. From cycle 18 on, every two cycles, the deck stops, writes its data and runs ``simrun/settle_gate.py``
   through ngspice's ``shell``, which writes a one-point raw file that decides whether the run resumes. The fit of
   e_inf + A·r^n starts at cycle 10 and is settled when the asymptotes of the fits with the last 0 to 3 cycles left
   off lie within 0.2 ps and the rms residual is under 0.2 ps (``measure.settled_at``). The settled vctrl is the
   asymptote of vctrl at the fitted ratio.
3. Trim search. The free-running ring runs at the settled vctrl at trim 8 and 24, and ``measure.trim_search`` runs
   the logic's search on a frequency interpolated between them.
4. Transistor run. The top cell starts at the settled vctrl and codes with injection on and every block-level node
   held at the operating points of its CML, ring and vdd-domain parts. Twelve cycles of pull-in come before the
   ten-cycle window, then the reference steps by 33 ps and eight more cycles give the output phase. dll_error_ps is
   the magnitude of the mean VCDL error over the window, printed only when the settling run settled and vctrl moved
   by at most 1 mV over the window.
5. Model comparison. The model's parameter file comes from this bench's own runs at the corner: the VCDL law through
   the two block runs on the band (delay exponent held at one, fine slope and reference current fitted), the trim
   step and ring frequency from the trim runs, and the model bench's pump, filter and monitor deck, pump-in-lock deck,
   lag deck and injection run (the ring bench's circuit at the loop's band, trim and settled vctrl). The model starts
   from the loop's band and trim with no controller (``abitone_model step|settle FILE BAND TRIM``), settles 4096
   cycles, and gives the output phase after a 33 ps step and the DLL's per-cycle error from 30 ps. Each difference
   from the transistors is a share of its step, and model_error_pct is the larger. Parameters the comparison does not
   reach (temperature slopes, the ring's slope on vctrl) are written as not measured.

Where the settling run does not settle, the trim search and the transistor run start from its last cycle, every
other figure is printed, and dll_error_ps and model_error_pct are not, which fails their rows.

Results
~~~~~~~

On the blocks before the VCDL replica's feed resistor (branch h4-split, ``signoff sim`` with the split as the loop
bench, schematic, machine shared with other runs) the settling run settled in 38, 40 and 26 cycles (typical, slow,
fast) and the transistor run gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical
     - Slow
     - Fast
   * - Band, trim, settled vctrl
     - 8, 16, 0.5743 V
     - 12, 25, 0.6363 V
     - 5, 7, 0.4870 V
   * - freq_error_ppm, spur_dbc, dj_pp_ps, power_mw
     - 14.3, −43.9, 2.84, 55.9
     - 3.27, −43.5, 2.77, 68.3
     - 34.8, −42.8, 3.20, 49.6
   * - dll_error_ps; VCDL error at the window's start and end
     - 0.45; +0.96, +0.03 ps
     - 0.32; +0.39, +0.24 ps
     - 0.68; +0.06, −0.80 ps
   * - vctrl change over the window
     - +0.65 mV
     - +0.16 mV
     - +0.24 mV
   * - Output phase after the 33 ps step, cycles 1, 2, 3 and 8
     - 23.1, 30.8, 32.3, 33.0 ps
     - 22.1, 30.4, 32.3, 33.2 ps
     - 23.8, 31.2, 32.4, 33.0 ps
   * - Simulator CPU
     - 1840 s
     - 1928 s
     - 2165 s

A positive VCDL error is a late tap, and vctrl rises against it. At fast the error went from +0.06 to −0.80 ps over
the window while vctrl still rose, because the delay follows vctrl late.

On today's blocks (branch r3-split, ``signoff sim`` with the split as the loop bench, schematic, machine shared with
the other helpers' runs) the settling run from 30 ps did not settle within 40 cycles at typical, with every cell on
transistors (fit spread 0.65 ps, rms 0.37 ps) or with the inner cells behavioural (0.38 and 0.28 ps). The run with
every cell on transistors was stopped by signoff's 40-minute time-out in its transistor run. The run with the inner
cells behavioural finished in 2259 s of wall time. At fast both variants were run as ``python3
benches/loop_split.py --corner fast`` (with every cell on transistors, then with the inner cells behavioural), and
neither settling run settled either (spread 0.29 and 0.16 ps, rms 0.51 and 0.30 ps). The transistor runs, started
from each settling run's last cycle, gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical, behavioural settling
     - Fast, transistor settling
     - Fast, behavioural settling
   * - Band, trim, transistor run's start
     - 8, 16, 0.5759 V
     - 5, 7, 0.4872 V
     - 5, 6, 0.4909 V
   * - freq_error_ppm, spur_dbc, dj_pp_ps, power_mw
     - 6.39, −43.27, 2.86, 55.91
     - 34.5, −42.16, 3.28, 49.58
     - 29.3, −44.59, 2.91, 49.59
   * - VCDL error: mean, window's start and end
     - −0.32, −0.34, −0.40 ps
     - −0.54, +0.36, −1.05 ps
     - −2.19, −2.53, −1.79 ps
   * - vctrl change over the window
     - +0.24 mV
     - +0.33 mV
     - −0.55 mV
   * - Output phase after the 33 ps step, cycles 1, 2, 3 and 8
     - 23.3, 31.1, 32.6, 33.4 ps
     - 23.8, 31.1, 32.3, 32.9 ps
     - 24.1, 31.7, 33.1, 34.2 ps
   * - Simulator CPU of the bench (no model part)
     - 2076 s
     - 2398 s
     - 2112 s

These match the h4-split typical run within their scatter (14.3 ppm and 0.45 ps there, every other figure within
0.7 dB, 0.02 ps, 0.02 mW and 0.4 ps), and the fast transistor-settling run matches the h4-split fast run (34.8 ppm,
−42.8 dBc, 3.20 ps, 49.6 mW, VCDL error +0.06 to −0.80 ps). dll_error_ps and model_error_pct were not printed,
because no settling run had settled. At fast the transistor settling run fell to 1.11 ps at cycle 30 and rose to
1.50 ps at cycle 39 while vctrl peaked at cycle 25, an underdamped approach that no fit of e_inf + A·r^n follows. The
behavioural run at fast ended 3.7 mV above the transistor one and put the transistor run's window at −2.19 ps, 1.65
ps earlier than from the transistor settling run, so the model cell's fit on first edges biases the settled state by
a few ps (see the CPU notes below).

The model comparison from the bench's own runs was run on its own at typical with the settled state of the h4-split
run (band 8, trim 16, 0.5743 V): β 0.798 and lock range 2.26 % from the injection run, vctrl lag 9.42 ns, ring lag
58.9 ns, pump 107.5 µA, filter 2.00 pF, pump offset +0.50 ps. The model gave the output phase after the step as 26.3,
31.7 and 32.8 ps in cycles 1 to 3, against 23.3, 31.1 and 32.6 ps in the run above (9.1 % of the step). Its settling
error from 30 ps read 30.46, 30.02 and 29.24 ps in cycles 0 to 2, flat at first as the transistors' is, because the
model carries the measured vctrl lag.

CPU
~~~

The bench does not fit. The typical run with behavioural settling printed (the bench's own CPU of its simulator runs):

.. list-table::
   :header-rows: 1

   * - Part
     - CPU
   * - PTAT hold and block runs (two VCDL runs at band 8)
     - 4 and 116 s
   * - Model cell fit (two model VCDL runs)
     - 62 s
   * - Settling run, 40 cycles, inner cells behavioural
     - 860 s
   * - Trim search (two ring runs)
     - 156 s
   * - Transistor run with its three state decks
     - 878 s
   * - Model parameters (dll, lock, lag and injection decks; separate run, typical)
     - 189 s, and 63 s to build the model
   * - Whole bench without the model part
     - 2076 s

With the model part it would take about 2270 s at typical, against the budget's 22 minutes and half the 40-minute
time-out. At fast the settling run took 1051 s with every cell on transistors and 804 s with the inner cells
behavioural, and the whole bench without the model part 2398 and 2112 s (2637 and 2332 s of wall time, so the first
would have met signoff's 40-minute time-out as the typical one did). What was tried:

- The inner 31 VCDL cells as the fitted model cell (``benches/behavioural/vcdl_model_cell.sp``). Its VCDL reaches an
  operating point only without the PTAT hold (with the hold, NaN in ``xbias.xq1`` as before). It takes 370 npn13G2
  and 186 MOS devices out of the settling deck's 682 and 884, and ngspice's analysis time a Newton iteration fell from
  24.3 to 16.8 ms, but the run took 15 % more iterations (56291 against 48837 on 13056 time points), so it saved
  only 20 % (944 against 1185 s of analysis time). The kit MOS devices of the DAC, replicas, converters, pump and
  pulse generator, which the architecture keeps on transistors, carry most of the rest.
- The model cell's node capacitance (32.27 fF at typical) is fitted on first-edge runs, and the transistor VCDL at
  0.574 V reads +5.01 ps on the first reference edge and +0.85, +1.05, +1.50 and +1.63 ps on the next four (a
  five-edge run of the VCDL deck, typical). The block runs' lock estimate inherits the same error. The behavioural
  run ended at 0.5759 V and the transistor one at 0.5740 V, neither settled, and the transistor run from 0.5759 V
  moved vctrl by only 0.24 mV, so at typical the loop's own lock lies near the behavioural run's end. At fast the
  behavioural run ended 3.7 mV high and the window read −2.19 ps against −0.54 ps. Fitting both the lock estimate and
  the model cell on later edges is not tried yet.
- A shorter pull-in. On the h4-split transistor runs a window from cycle 8 read the same spur, jitter and power within
  0.3 dB and 0.3 ps as from cycle 12, but vctrl moved by 1.36 mV over it at fast, over the guard.
- The model's parameters from the bench's own runs rather than the model bench's block and injection runs cut that
  part from about 600 to 189 s.

The maximum step was measured on the h4-split blocks. The same transistor run at T_out/50 and T_out/200 (typical,
band 6, trim 17, 0.5878 V) gave the same jitter (9.973 and 9.979 ps), spur (−32.26 and −32.12 dBc) and power
(47.18 mW), and a VCDL error 0.8 ps lower at the coarse step, for 370 against 869 s. With T_out/50 itself (6.667 ps)
the slow settling run stopped at 33.5 ns on a step of 8e-24 s at a reference edge, and with 6.5 ps it ran on. A
settling run at 10 ps took 584 against 848 s but moved the per-cycle error by up to 1.1 ps, and at 13 ps by 2.5 ps.

The transistor run alone costs about 13.5 s a nanosecond (21 ms a Newton iteration, 3.9 iterations a point in the
typical run above), so its 31.75 cycles take 858 s of analysis. With the settling run at 860 s beside it, the split
cannot come near 1000 s on these blocks. Once the vctrl-to-delay path meets its 3 ns the settling run should stop
near cycle 20, and the transistor run is then the part to cut.

Attempts on dll_error and model_agreement
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both rows stay open, each with these three recorded attempts:

1. The split with every cell on transistors on the blocks before the feed resistor (branch h4-split) settled in 38,
   40 and 26 cycles and read dll_error_ps 0.45, 0.32 and 0.68 ps and model_error_pct 18.6 % at fast, but took 1840
   to 2165 s a corner.
2. The same split on the blocks of this landing (branch r3-split) settled at neither typical nor fast within 40
   cycles, and its typical run hit signoff's 40-minute time-out.
3. The split with the inner VCDL cells behavioural (branch r3-split) saved 20 % of the settling run, still did not
   settle, and took 2076 s at typical without the model part.

The cause common to all three is the vctrl-to-delay lag of 8 to 12 ns (rows ``vctrl_step_current`` and
``vctrl_step_delay``), which makes the DLL second order, and the transistor run's cost of about 13.5 s a nanosecond.

Settling of the DLL
~~~~~~~~~~~~~~~~~~~

The delay follows vctrl several reference cycles late (review finding K4, ``vctrl_step`` rows), which makes the DLL
second order. From 30 ps the error first stays nearly flat for four or five cycles, then falls by a nearly constant
1.1 to 1.5 ps a cycle, and only then in proportion to itself. Earlier causes that are fixed or ruled out: the pump's
floating dummy node (Pump gain and the dummy amplifier), and the pump's 0.2 µs replica filter (shorted, or at 20 ns,
the typical run ended within 1.5 ps of the same error after 24 cycles).

40 cycles from 30 ps gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Error per cycle, cycles 0, 1, 5, 10, 20, 30 and 39
     - vctrl at cycles 0 and 39
     - Fit from cycle 10
   * - typical, h4-split blocks, transistors
     - 30.34, –, 24.85, 17.93, 7.97, 4.12, 2.92 ps
     - 0.5553, 0.5734 V
     - settled at 38 cycles, e_inf 1.77 ps, r 0.907
   * - slow, h4-split blocks, transistors
     - 29.56, –, 27.45, 21.20, 11.85, 6.62, 4.20 ps
     - 0.6150, 0.6339 V
     - settled at 40 cycles, e_inf 0.72 ps, r 0.940
   * - typical, this branch, transistors
     - 30.37, 25.96, 26.09, 20.70, 8.61, 3.04, 1.97 ps
     - 0.5554, 0.5740 V
     - not settled: spread 0.65 ps, rms 0.37 ps
   * - typical, this branch, inner cells behavioural
     - 31.83, 30.92, 29.40, 22.05, 9.10, 3.93, 2.81 ps
     - 0.5554, 0.5759 V
     - not settled: spread 0.38 ps, rms 0.28 ps

On this branch's transistor run vctrl peaked at 0.57406 V at cycle 35 and fell by 0.02 mV to cycle 39 while the
error was still +2.0 ps and falling, which is the lag's second-order approach. The fall of 4.4 ps at cycle 1 at
constant vctrl is the held state's release, like the 16 ps seen at the fast corner in the first runs, and its cause
was not found.

The fit is fragile while the lag lasts. On the h4-split blocks a fit started at cycle 12 (typical) or 8 (slow)
claimed to be settled at 23 and 27 cycles with asymptotes 2 and 1.5 ps below those of the whole runs. On this branch's
typical run a fit started at cycle 20 reads settled at cycle 29 with e_inf 0.89 ps, and one started at cycle 18 at
cycle 40 with 1.28 ps. The transistor run started at 0.5759 V, where vctrl then moved by only 0.24 mV over its
window, read −0.32 ps, so the error goes on falling well below its last settling value, as an underdamped approach
does, and those asymptotes lie 1.2 to 1.6 ps too high. A fit of e_inf + (A + B·n)·r^n, the critically damped form,
did no better (e_inf from 0.6 to 1.3 ps between cycles 30 and 40). The fit therefore still starts at cycle 10 and the
verdict stays as it is, so a settling run with this lag may not settle in 40 cycles. Once the vctrl-to-delay path
meets its 3 ns the error falls geometrically from the first cycles.

Operating point of the whole loop, continued
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

8. The first Newton iterate from zero puts 1e39 to 3e42 V on the VCDL's weakly held nodes (idle injection nodes,
   tap_dummy emitters, the end cell, the outputs of cells 30 and 36), KLU reports a singular matrix at the internal
   source node of ``xvcdl.xend.xmload_n``, rppd warns of vmax, and NaN follows everywhere. No single device returns
   it first.
9. The CML deck alone missed its operating point at band 6 and 0.65 V at typical, with trouble in ``xbias.xq1``.
   Holding the PTAT core at the operating point of the vdd-domain deck made it converge. The split bench holds it in
   every deck.
10. The split bench's settling deck and top cell hold every block-level node at the operating points of the CML,
    ring and vdd-domain decks, computed at the run's corner, codes and vctrl and released at t = 0. The top cell then
    converged at 0.497 V (which failed before), at 0.5848, 0.5878 and 0.5908 V at typical, at 0.4536 and 0.4596 V at
    fast, and in every last run at all three corners.
11. KLU takes an ``.ic`` only on a node with a diagonal entry, so held decks run with ``rshunt=1e12``. Each held node
    costs time at every iteration (1460 nodes took 95 s, 1150 took 45 s). The pump bias ``icp`` held at the CML
    deck's value pulled vctrl from 0.45 to 0.08 V in 3 ns. A 1e8 Ω shunt moved the held state enough to make the VCDL
    drift by 13 ps at constant vctrl. A line loaded by a bare multiplied tail unit stops at the first time step.

Ring-and-VCDL bench
-------------------

``benches/ringvcdl.py`` measures the free-running ring's error after the logic's trim search, and the trim's reach,
at one corner or mismatch sample. Every run is one deck, the split bench's ring deck (ring, output buffer into 200
fF a side, CML divider, tap dummy, with the VCDL, its converters, receiver 2 and the pulse generator) with the
reference running and injection off. The first reference edge comes at 0.1 ns, and a differential kick of 3 fC on
node 0 at t = 0 starts the ring. A run gives both the delay from D0 to tap 36 of the first reference edge and the
ring's frequency at node 0 from its settled periods after 0.5 ns, and the divider must run at a quarter of the ring.
The run stops once the first tap 36 edge is through, but not before 2.4 ns, so that the ring gives five periods.

- A probe at band 8 picks the band by the 1/(5 + band) law, as in the loop bench, once the fine law has moved its
  delay to vmid. It runs at vmid, and at typical (mismatch samples too) at 0.57773 V, where the typical corner
  locked, so that there it is the solved point at once. When the band is 8 it is the first VCDL point and the first
  of the two code-0 runs that give the ring's slope against vctrl. A probe at the corner's own band would save a run
  elsewhere, but the law is a few % off across bands (from band 2 at vmid it picked band 1 at the fast corner, where
  the probe at band 8 picks 2).
- At the band the tail law gives a point and the law's gain a second, and secant steps follow until a run lies
  within 1 ps of T_ref, with three runs at most. Runs use code 0 until two code-0 runs have read the ring, and code
  31 after that.
- The ring at each code is taken at the solved vctrl. A code that ran elsewhere moves along ln f against vctrl, with
  the slope of its two runs at code 0. Codes 0 and 31 run at the solved vctrl when they have not run yet, and code
  16 always runs there.
- ``measure.trim_search`` runs on the frequencies, interpolated between the codes that ran, from 64 start phases of
  the monitor count. The worst code where it ends runs at the solved vctrl and joins the table, and the search is
  repeated until its worst code has run there (three such runs at most). error_pct is the error at that code.
- The bench fails if such a run lies more than half a trim step from the frequency interpolated before it ran. A run
  that misses the line from codes 0 and 31 by more than that is judged again between the codes of the 8-code grid
  around it (16 and 24 for code 23), and those codes join the table, because the trim bits' own mismatch bends the
  ring against the code.
- trim_span_pct is the smaller reach from code 16 to codes 0 and 31. Code 16 interpolated from codes 12 and 31 read
  it 0.25 low in a mismatch sample, so code 16 is measured.

With samples, signoff's header loads the kit's mismatch libraries and sets ``.option seed`` to the sample. A kit
device draws its mismatch when its subcircuit is expanded, in deck order, so the same deck run twice draws the same
values while one more instance in front of a device gives it other values. Every run prints the mismatch parameters
of its devices, and the bench fails unless all its runs agree on every device (sample_devices) and the first agrees
with the bias deck on the bias.

The PTAT core's state comes from a deck that holds the PTAT bias alone, with 80 kΩ on iu (the split bench's
vdd-domain deck reached no operating point in mismatch sample 5). The runs take it as node sets, and each run prints
its core at t = 0 and fails if a node lies more than 1 mV from the bias deck (the same to the printed digit in the
runs below). A deck whose operating point is missed with node sets is run with the core held by ``.ic`` on the split
bench's solver ladder, and after two such misses the bench's later decks start there. The slow corner's probe at band
8 missed it in the runs of branch h6-vcdl and reached it in those below. Every operating point reached with node sets
in the runs of branches h6-vcdl and r1-ringvcdl (274 runs) came out of dynamic or true gmin stepping, and in the
three misses source stepping and the transient operating point failed as well, so the node-set attempt leaves both
out (``optran 1 1 0 0 10u 0``). A miss then costs 32 s instead of 40 s (the operating point alone of the deck that
missed in sample 3).

CPU
~~~

A run costs its operating point and its transient. The operating point always needs gmin stepping, 1,500 to 2,900
iterations (about 25 s at typical), because ngspice's direct Newton attempt fails on every npn13G2 that is biased
off. One such device with its terminals on voltage sources needs 228 iterations of dynamic gmin stepping at a V_BE of
0.1 V or below and 126 at 0.2 V (its branch currents swing by ±0.15 µA from one iteration to the next), while at 0.3
V it converges in seven. Each delay cell holds such devices (the steering half not in use and the idle injection
half), so a single cell with ideal bias needs 825 iterations, and 837 with node sets on all its nodes at their solved
values. The singular matrix warnings at the load PMOS's ``#SI`` nodes are not the cause. On the typical probe deck
(1,582 iterations) the direct attempt and dynamic gmin stepping, which steps a conductance on every diagonal and
fails after nine tries near 1e-2 S, take 913 iterations, and true gmin stepping, which steps the devices' own gmin,
takes the other 669 (``set ngdebug`` shows the steps). ngspice 45 always tries dynamic gmin stepping first with
``gminsteps=1``, and an attempt takes at least 100 iterations whatever ``itl2`` says (1,568 with ``itl2=10``), so no
option skips it. Note that ngspice's ``rusage`` times are wall clock, so CPU figures here are the benches' own cpu_s.

These left the probe deck's operating point at 1,500 to 2,230 iterations (1,582 as committed): ``gminfactor=3``,
``gmin=1e-9``, ``gshunt=1e-12`` with ``itl1=400``, ``pivtol=1e-30`` and node sets on the supplies, and in earlier
trials ``noopiter``, ``gminfactor=100``, ``itl1``, ``itl2`` and ``gminsteps=10``. Node sets on every circuit node
still needed gmin stepping (1,712 iterations at 98 ms each), and ``.ic`` on every circuit node cut it to 285
iterations at 720 ms each. An operating point cannot be shared between runs either. Every ``tran`` of one ngspice
run repeats it, and the nodes inside the OSDI and VBIC devices take neither ``.ic`` nor ``.nodeset`` (ngspice
reports them as non-existent), so a ``uic`` start fails at its first time step, while ``snsave`` is refused in an
ngspice built with XSPICE. Within one transient the VCDL settles with a time constant of 3 to 4 ns and the ring
follows vctrl and the trim code through the ring path's 43 ns filter, so a point needs a run of its own.

The transient is what can be shortened. The ring's operating point is its unstable balance (5 µV across node 0 at
the typical probe point). Without a start it grew out of the first reference edge's disturbance at its small-signal
period (about 211 ps) and reached its own period only near 2 ns. The kick starts it at its own period (343.4 ps, then
344.6 to 345.0 ps at the probe point), and since it is zero at DC it leaves the operating point as it was, whereas
``.ic`` on node 0 moved the whole operating point. The VCDL reads 1970.337 ps against 1970.328 ps on the same
probe deck. With the first reference edge at 0.1 ns instead of 0.5 ns the tap 36 edge comes near 2.2 ns at the
solved vctrl, so a run ends at 2.4 ns instead of 4 ns. The probe deck of sample 3 then takes 410 time points and
1,535 transient iterations against 651 and 2,440, and a run's total falls from about 4,300 to 3,350 iterations, of
which the operating point is now 1,850. A run at a slow VCDL point goes on in steps of 50 ps until its tap edge is
through (to 2.70 ns for 2449.9 ps at band 6 and 0.5 V, typical).

The ring's periods still scatter by ±0.2 ps once it has settled. Runs of 9 ns of the code-16 deck at the solved
vctrl (typical) show what each window reads against the ring's frequency from 6.4 to 9 ns:

.. list-table::
   :header-rows: 1

   * - Deck
     - Window
     - Ring
   * - with the kick
     - 0.5 to 2.4 ns (this bench)
     - 3.00399 GHz
   * - with the kick
     - 6.4 to 9 ns
     - 3.00454 GHz
   * - committed
     - 2.0 to 3.9 ns (committed bench)
     - 3.00620 GHz
   * - committed
     - 6.4 to 9 ns
     - 3.00465 GHz

Both decks settle to the same ring within 0.004 %. The committed bench's window began with the first period after
the start (332.07 ps, after 319.9 ps), so it read the ring 0.05 % high there, while the window after the kick
reads it 0.02 % low. The reading leaves out leading periods more than 0.2 % off the window's median and needs four
settled periods. A VCDL left within the 1 ps tolerance moves error_pct by up to 0.05 %.

Figures
~~~~~~~

Schematic figures of branch r1-ringvcdl beside six other helpers' simulations (load average 6 to 10 on 8 cores). The
corners come from ``signoff sim signoff/abitone.toml ringvcdl --corner C --samples 0 -j 1``, and samples 3 and 4 from
``python3 benches/ringvcdl.py`` with signoff's header for the sample (the kit's mismatch libraries and ``.option
seed`` set to the sample) and signoff's netlist. "Committed" is the bench of f9c1c61, "kick" commit 21bc1ef (kick,
early reference edge, stop after the tap edge, settled periods) and "guess" commit 123eb6f, which adds the typical
probe's start at 0.57773 V (at slow and fast it runs the decks of 21bc1ef). Iterations are the sum of ngspice's
totals over the runs that reached their operating point, and they are the steadier measure, because the same deck
took 13 to 24 ms an iteration as the load changed.

.. list-table::
   :header-rows: 1

   * - Run
     - Band, code, vctrl
     - VCDL
     - error_pct
     - trim_span_pct
     - Runs
     - Iterations
     - CPU
   * - typical, committed
     - 8, 15, 0.577723 V
     - −0.133 ps
     - 0.051
     - 4.197
     - 5
     - 21,483
     - 323 s
   * - typical, kick
     - 8, 15 and 16, 0.577731 V
     - −0.127 ps
     - 0.156
     - 4.294
     - 5
     - 15,179
     - 231 s
   * - typical, guess
     - 8, 15 and 16, 0.577730 V
     - −0.130 ps
     - 0.156
     - 4.294
     - 4
     - 12,581
     - 162 s
   * - slow, committed
     - 12, 25, 0.637903 V
     - −0.206 ps
     - 0.101
     - 4.229
     - 6
     - 31,453
     - 415 s
   * - slow, kick
     - 12, 25, 0.637903 V
     - −0.203 ps
     - 0.117
     - 4.187
     - 6
     - 24,897
     - 447 s
   * - fast, committed
     - 5, 6, 0.492000 V
     - −0.210 ps
     - 0.001
     - 4.337
     - 6
     - 28,616
     - 372 s
   * - fast, guess
     - 5, 6, 0.492010 V
     - −0.208 ps
     - 0.010
     - 4.373
     - 6
     - 22,154
     - 390 s
   * - sample 3, committed
     - 6, 31, 0.617308 V
     - −0.330 ps
     - 1.819
     - 4.390
     - 5 and a miss
     - 21,525
     - 404 s
   * - sample 3, kick
     - 6, 31, 0.617255 V
     - −0.260 ps
     - 1.855
     - 4.455
     - 5
     - 16,862
     - 312 s
   * - sample 3, guess
     - 6, 31, 0.617315 V
     - −0.264 ps
     - 1.854
     - 4.455
     - 5 and two misses
     - 17,359
     - 397 s
   * - sample 4, committed
     - 7, 10, 0.593059 V
     - +0.427 ps
     - 0.040
     - 3.960
     - 8 and a miss
     - 35,086
     - 591 s
   * - sample 4, kick
     - 7, 10, 0.593067 V
     - +0.427 ps
     - 0.105
     - 3.930
     - 8
     - 26,945
     - 498 s
   * - sample 4, guess
     - 7, 10, 0.592891 V
     - +0.638 ps
     - 0.114, check fails
     - 3.931
     - 7
     - 22,812
     - 329 s

A run now takes about 0.75 of its iterations. The corners' cpu_s follows the load more than the iterations: at slow
and fast the new runs read 447 and 390 s against 415 and 372 s, at 19 to 24 ms an iteration against 13 to 16 ms. Run
back to back on the same machine, the fast corner's code-16 deck took 58.7 s of user CPU as committed (4,629
iterations) and 44.2 s with the kick (3,478 iterations). The guess saves the typical corner's law step and its secant
run. Samples 3 and 4 lock at bands 6 and 7, where the probe does not count, so the guess saves them nothing. The
misses of the committed runs (sample 3 at vcdl0, sample 4 at ring9) reached their operating points with node sets in
the new decks, which differ by the kick source, so a miss depends on the deck's exact matrix and is not a property of
the point. With the guess, sample 3's probe and vcdl0 missed instead, and from vcdl1 on its decks started with the
held core.

The ring readings of the two versions at the same point differ by −0.10 to +0.02 % at typical and in samples 3 and 4,
and by −0.04 to +0.03 % at slow. The new readings lie lower mostly, as the committed window's start reads high (at
typical code 16 the two windows above account for −0.07 % of the −0.074 % seen). Code 15 and 16 now read 2.99533 and
3.00399 GHz at typical, so the search ends on code 16 from 61 or 62 of 64 phases and on code 15 (−0.156 %) from the
others, where the committed bench read both 0.1 % higher and ended on code 15 with −0.051 %. Sample 4's trim_span_pct
is under 4 % in all three versions, and its trim bits bend the ring between codes 8 and 16 to the check's tolerance,
so which line a check is judged on decides the sample. In the committed run the search first ended on code 9, −0.136
% off the line through codes 0 and 16, and then on code 10, judged on the line through codes 8 and 16 at −0.110 %. In
the kick run code 9 was judged on codes 8 and 16 (−0.006 %) and code 10 then on codes 9 and 16 (−0.148 %). With the
guess the solved vctrl moved by 0.18 mV (VCDL +0.64 ps against +0.43 ps), the search went straight to code 10, and
code 10 lies −0.153 % off the line through codes 8 and 16, so the bench fails the sample. Code 10 lay −0.153 % off
that line in the kick run too (2.99686 GHz against 2.98275 and 3.05758 GHz at codes 8 and 16). The sample sits on the
tolerance, as sample 2 did below, and the tolerance is kept.

In the ten-sample run of branch h6-vcdl (older blocks), sample 1 failed its check because the ring rose by 0.51 %
between codes 15 and 16 against a mean step of 0.29 %, the top trim bit's own mismatch, and sample 2's check lay on
its tolerance (+0.156 % at code 19 off the line through codes 16 and 24).

The goal of 240 s a corner is reached at typical (162 s) only, and 120 s a sample is not reached (312 to 498 s, 329 s
for sample 4 with the guess). A sample takes four to eight runs of 3,300 to 4,400 iterations, of which the operating
point is 1,850 to 2,900 with no way found to shorten it or share it between runs.

Ring/VCDL ratio under mismatch
------------------------------

In the ringvcdl bench's typical mismatch samples the ring at trim 16 spans 2.80 to 3.29 GHz, and four of ten
samples end the trim search at code 0 or 31. We split that spread by device group on samples 1 to 4 and 6 to 10,
with the replica amplifier of the previous landing. A copy of the kit's mismatch libraries, kept outside the
project, scales every drawn deviation by an instance parameter and still draws it, so a group can be switched off
while every other device keeps its value in the same sample. The kit's own ``mm_ok=0`` cannot do this, because it
skips the draw and shifts every later device. The decks are the bench's own VCDL and ring decks at each sample's band
and solved vctrl, and all 2498 printed device parameters of sample 3 match the signoff run. The ratio error of a group
is ln(f/f0) + 0.878 ln(D/D0) against the same decks without mismatch, where f is the ring at trim 16, D the VCDL
delay at the fixed vctrl, and 0.878 the slope of ln f against ln D over the nominal runs. The sum of the single-group
errors matches the signoff samples within 0.2 % in six of nine samples and within 1.4 % in all (about 240
development runs at typical).

.. list-table::
   :header-rows: 1

   * - Group
     - Ratio error, rms over nine samples
   * - VCDL replica tail unit (``XQtail``, ``XRdegen``)
     - 2.65 % (7.48 % in sample 3)
   * - Ring replica tail unit
     - 2.27 %
   * - Line reference units (``XQt``, ``XRt``, ``XQg``, ``XRg``)
     - 1.82 %
   * - VCDL replica load and npn
     - 1.37 %
   * - DAC split (``XMpt``, ``XMpr2``)
     - 1.27 %
   * - VCDL replica amplifier
     - 1.16 %
   * - PTAT core and common DAC
     - 1.14 %
   * - DAC tail path, DAC ring path
     - 1.11 %, 1.06 %
   * - Ring replica amplifier, ring replica load
     - 0.93 %, 0.93 %
   * - Ring cell loads, ring cell npn, ring node loads
     - 0.51 %, 0.50 %, 0.39 %
   * - VCDL cells, trim fingers, cell tails, line driver MOS, steering levels
     - 0.30 % or less each

- The ring follows its replica's current, not its cells' current. With only the line reference unit drawn, the
  ring moves by 0.82 of the line current, and with only the ring cells' tails drawn it moves by 0.11 % at most
  while their mean current moves by up to 1.7 %. The load resistance is the swing over the replica's current.
- The kit draws npn13G2 area with a sigma of 10 % for each instance whatever Nx or m, about 2 % of a unit's
  current at 0.1 V of degeneration. A replica tail and a line reference unit are single instances. Sample 3 has
  the VCDL replica's tail at area 0.722, which alone makes the VCDL 13 % slow.
- MOS dl and dw are drawn once per instance (3 nm), so a short device carries 0.6 % (0.5 µm) or 0.75 %
  (0.4 µm) of W/L whatever its fingers.
- The replica amplifiers' offsets were about 6 mV on the 300 mV swing, from the level-shift npn pair and the
  4u/1u NMOS input pair. The VCDL delay follows the swing at +0.76 and the ring at −0.43, so a common swref error
  from the PTAT core shows in the ratio too.
- With every group drawn the samples sit 1.4 % slow on average, partly because the kit's rppd draws use
  gauss(1, 1, 1), whose mean is one.
- A copied corner library's relative includes resolve through the kit's ``.spiceinit`` sourcepath, so a copy
  silently loads the original kit files unless its includes are made absolute.

Halving the drawn deviation of a group stands in for four independent instances or four times the gate area. On
copies of the blocks, with the replicas fed from the DAC, the DAC mirrors at a quarter of their mismatch, the
amplifiers at 0.35 and the PTAT core at half, the samples gave 1.52 % sigma and a mean of −1.07 %.

Replicas fed from the tail path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The replicas now take their current from copies on tn in ``tail_dac`` (section Tail unit and lines), so the replica
tail units, the line reference units, the split, the path diodes and the p2 and p3 mirrors no longer set the ratio of
the two replica currents. What is left unshared is the two copies (weak inversion, about 0.5 and 0.65 % of current
from their threshold draw), the replica loads (six instances each), the replica amplifiers (eight followers a side,
the 40/0.5 µm input pair and its mirror), the PTAT core through the swing and the ring cells' own devices. The
route tried on copies before, a PMOS copy of p2 or p3 into an NMOS mirror in each replica, keeps seven unshared
devices a path. The ring path's copy sits on the filtered tn, so the ring replica sees the same 43 ns low-pass as
the ring line.

These changes moved the nominal ratio. The lean run below read the ring at trim 16 5.33 % above M·f_ref at typical
with ``k_ring`` 0.634 (code 0), because the 9 µm loads slowed the VCDL by 6 to 8 % and the ring by under 1 % at
equal current, and the cell bench's ring/VCDL ratio at 55.6 ps fell from 0.9987 to 0.9409. ``k_ring`` is now 0.593,
which takes the ring down by 5.2 % with the measured trim slope (0.287 % of frequency a code on 0.37 % of current).

Thirty-seed run
~~~~~~~~~~~~~~~

``make mismatch-seeds`` (``benches/mismatch_seeds.py``) solves the typical VCDL for T_ref without mismatch, then runs
each sample's VCDL and ring (trim 16) at that band and vctrl, and gives the ratio error
ln(f/f0) + s·ln(D/D0), with s the ring's move against the VCDL's over 10 mV of vctrl. Seed S draws samples
S·10000 + 1 on, as ``signoff sim --seed S`` does, and CI's ten are another draw. The nominal point (``k_ring``
0.634) was band 6, vctrl 0.591 V, s = 0.818 and a trim step of 0.287 %.

The run ``python3 benches/mismatch_seeds.py --seed 7 --samples 30 --jobs 6`` on the blocks of commit 8d8fd16
(``k_ring`` 0.593, feed resistor in place) found the nominal point at band 8, vctrl 0.5777 V, VCDL 1999.9 ps, ring
3.0046 GHz at trim 16 (+0.154 %, code 15), follow slope 0.812 and trim step 0.286 %. Over the 30 samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Ratio error, mean and sigma
     - +0.43 %, 3.42 %
   * - Samples beyond the trim's reach
     - 6 of 30 (70002, 70006, 70016, 70023, 70026, 70029; −6.37 to +7.11 %)
   * - Code at which the others end
     - 1 to 31, mean 14.5
   * - |mean − centre| + 3σ + 0.25 % against the 4.2 % reach, centre at trim 16
     - 10.95 %, 6.75 % over

The VCDL alone spans 1620 to 2411 ps and the ring 2.60 to 3.76 GHz at trim 16 over these samples, so most of the
mismatch moves both, and the ratio keeps 3.4 % of it. The mean lies 0.28 % from the nominal ring (+0.15 %), under one
trim step, so centring ``k_ring`` on it would gain nothing. Until the spread falls to the 1.3 % that the reach needs,
the corners' own codes (6 at fast and 25 at slow) leave no room to move the centre either. The sigma of 2.28 % in
the earlier development run came from nine samples on other dice, and the four samples of an earlier start of this run
(blocks before the final ``k_ring``) read +9.45, +9.03, +0.25 and +1.62 %.

Sample 70001 with the 6 µm loads and 3.2 µm capacitors of the previous cell and every other change kept read the
VCDL 15.2 % slow and the ring 6.1 % slow at the same vctrl (ratio error +5.5 % against +9.45 % with 9 µm). The
VCDL is therefore slowed by something that the ring does not share, and the wider loads amplify it. A likely part
is the VCDL cells' current against their replica's: the cells take the line current set by the single line
reference unit ``XQt`` (2 % of current per instance), the replica now the copy, and at the low bands the 9 µm load
turns a current error into about three times the swing error (section Delay cell). This was not measured by group.

``signoff sim signoff/abitone.toml ringvcdl --corner tt --samples 10 -j 2`` (CI's draw, ``k_ring`` 0.593, branch
h1-mismatch) gave:

.. list-table::
   :header-rows: 1

   * - Run
     - Band, code
     - error_pct (measured)
     - Ring at trim 16
     - trim_span_pct
   * - typical
     - 6, 16
     - 0.077
     - 3.0023 GHz
     - 4.24
   * - typical, sample 1
     - 7, 7
     - 0.042 (0.012)
     - 3.0873 GHz
     - 4.20
   * - typical, sample 2
     - failed at code 0
     - 
     - 
     - 
   * - typical, sample 3
     - 5, 20
     - 0.075 (0.117)
     - 2.9688 GHz
     - 4.27
   * - typical, sample 4
     - 6, 1
     - 0.102 (0.058)
     - 3.1394 GHz
     - 4.32
   * - typical, sample 5
     - 6, 3 and 4
     - 0.182 (0.232)
     - 3.1109 GHz
     - 4.16
   * - typical, sample 6
     - 7, 17
     - 0.074 (0.097)
     - 2.9893 GHz
     - 4.26
   * - typical, sample 7
     - 7, 12 and 13
     - 0.181 (0.087)
     - 3.0338 GHz
     - 4.36
   * - typical, sample 8
     - 7, 13
     - 0.125 (0.153)
     - 3.0308 GHz
     - 4.35
   * - typical, sample 9
     - 6, 7
     - 0.008 (0.110)
     - 3.0696 GHz
     - 4.22
   * - typical, sample 10
     - 8, 24 and 25
     - 0.152 (0.161)
     - 2.9277 GHz
     - 4.39

At the corners without samples the same bench gave band 11 and code 23 at slow (error 0.068 %, trim span 4.11 %,
trim step 0.277 %) and band 2 and codes 9 and 10 at fast (error 0.172 %, trim span 4.39 %, trim step 0.295 %). The slow corner's step is now under the 0.28 % that the architecture asks for at
the weakest corner, so ``trim_step`` needs about 0.0038, which was not run.

Sample 2 stopped at its ring run at code 0, where the CML divider ran at 0.549 of the ring instead of a quarter.
Every finished sample ends within 0.4 %, and every code but sample 4's (code 1) lies within 3 to 29. Against the
typical run the ring at trim 16 of the nine finished samples sits +1.22 % on average with a sigma of 2.28 %
(2.93 to 3.14 GHz), against 5.1 % rms and 2.80 to 3.29 GHz before. The sigma is still over the 1.3 % that the budget
needs, so the row ``ring_error_mismatch`` stays open. The lean run's two large errors (+9.45 and +9.03 %) come from
VCDLs 10 to 19 % off at the nominal vctrl, where the linear follow slope no longer holds, so that run overstates
samples far from the nominal point.

The device-group table after the change was not measured. The copied mismatch libraries of the earlier table were
not rebuilt for these blocks in the time.

Attempts on the ratio's spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row ``ring_error_mismatch`` stays open after these attempts:

1. Halved drawn deviations on copies of the blocks (replicas fed from the DAC, DAC mirrors at a quarter, amplifiers
   at 0.35, PTAT core at half) gave 1.52 % sigma and a mean of −1.07 % over the development samples. Even that
   stand-in for four to eight times the area in those groups left the spread over 1.3 %.
2. Replicas fed from the tail path (built) took the replica tail units and the line reference units' shared part out
   of the ratio: 5.1 % rms before, 3.42 % sigma over the thirty-seed run after.
3. The 9 µm loads of the slow corner's headroom repair (built for ``replica_range``) amplify a VCDL current error
   into about three times the swing error at the low bands: sample 70001 read +9.45 % with them and +5.5 % with the
   6 µm loads.

What is left is spread over many groups of similar size. In the table before the feeds, the groups that stay
unshared sum in quadrature to about 3.2 % (line reference units 1.82 %, replica load and npn 1.37 %, replica
amplifiers 1.16 %, PTAT core 1.14 %, ring replica amplifier and load 0.93 % each, ring cells 0.5 % each), close to
the 3.42 % measured. Reaching 1.3 % takes every one of them about 2.5 times down, which is a redesign of the
replicas, the line reference units and the PTAT core together, not one device.

Loop bench started in lock
--------------------------

The signoff bench ``loop`` stays the transistor run started in lock from the codes and vctrl of its own tuning runs,
because the split does not fit half the bench's time-out (Split loop bench). Its figures at every corner are in the
README's results table. What it taught the split's transistor run:

- While dll_en is low the pump's preset buffer drives vctrl toward vmid at up to 25 mV/ns, so a 0.3 ns release moved
  vctrl by 7.6 mV at the fast corner before the first reference edge. dll_en is released at 1 ps, and the PFD still
  waits for falling reference edges.
- Holding the vdd domain alone, or the PTAT core as well, left the top cell with no operating point at the fast
  corner. Every block-level node is held at the operating points of its CML, ring and vdd-domain parts.
- From the held start the injected phase settles with a time constant of about three reference cycles, so the
  pull-in lasts 12 cycles. On the h4-split runs a window from cycle 8 instead of 12 read the same spur, jitter and
  power within 0.3 dB and 0.3 ps, but at the fast corner vctrl still moved by 1.36 mV over it (0.24 mV from cycle 12),
  because the DLL goes on correcting during the pull-in.
- At the fast corner every tuning run once reached its operating point only with ``rshunt=1e8``. ngspice places the
  shunt on every node, the kit models' inner nodes included, and at 1 to 2.6 V each draws 10 to 26 nA from the 10 µA
  mirrors of the PTAT core and the tail DAC's input: the swing reference rose by 4.3 % and the ring ran 1.0 % fast, so
  the trim was set for another ring. Every deck now takes the ladder ``gmin=1e-10 klu``, ``klu rshunt=1e12``, sparse,
  sparse with ``rshunt=1e12``, and never a larger shunt.
- At the slow corner an operating point of a VCDL or ring deck takes 55 to 75 s, and KLU missed some of them before
  the sparse solver reached them, so the tuning runs start each deck from the setting that reached the last operating
  point (654 against 883 s at slow with the same codes).
- The tail DAC's ring path filter settles in about 43 ns. A held state taken at trim 16 while the run used trim 18
  ran the ring 0.6 % slow through the whole window (73.4 ppm, −28.3 dBc), so the CML state deck carries the run's trim.
- With the pulse generator of three cells the locked output edges sit later in the reference cycle, and a run that
  ended 0.22 ns after the window's last reference edge had no output edge for the frequency error (clean-clone CI run
  of 0c986c2). The step and its eight cycles now follow the window.

In the model bench's injection run, steps under 0.2 ps are the run's own numerical noise at 200 steps a period, so
``measure.injection.settled`` takes a floor below which the last value stands, and the model bench sets it at 0.2 ps.
