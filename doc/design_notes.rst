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

The VCDL line carries about 50 units (38 VCDL cells, the receivers, the pulse generator, the selectors and the replica).
The ring line carries the three ring cells and the ring replica. The aux line carries 35 units of 200 µA for the
output buffer (23) and the CML divider (12). ``benches/tail_dac.sp`` loads the three lines with 50, 6 and 40 units.

Delay cell
----------

The cell is an npn13G2 pair with hv PMOS loads (w = 6 µm, l = 0.4 µm, two fingers) whose gate the replica amplifier
sets, and a 3.2 µm square cap_cmim on each output. One tail unit feeds a steering stage. With ``inj_n`` high the whole
current reaches the signal pair. With ``inj_p`` high half of it goes to the injection device, whose base is at vcc and
whose collector is on ``out_n``. Its partner on ``out_p`` is held off, so both outputs carry the same collector load.

``benches/cell.sp`` (typical, 27 °C, ideal tail current into a diode-connected unit) gives:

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

Bias and tail DAC
-----------------

``ptat_bias`` is a delta-V_BE core (1:8, 10 µA at 27 °C) with a start-up branch. A zero-TC voltage of 0.96 V (this
HBT's V_BE extrapolates to about 1.0 V, so 1.2 V is not available) feeds one ladder for vmid, vlo and vhi.
``benches/ptat_bias.sp`` gives vmid 0.598 to 0.603 V, vlo 0.368 to 0.372 V and vhi 0.827 to 0.834 V over all corners
and temperatures, with 0.004 mV/V of vdd sensitivity, and a swing reference of 0.232, 0.300 and 0.402 V at −40, 27
and 125 °C.

``benches/tail_dac.sp`` (ideal 10 µA reference) gives 100 µA at band 0 and 245 µA at band 15 at vmid, ±15 % over vctrl,
a trim step of 0.3175 % and a trim reach of 4.76 % up and 5.08 % down at typical. Two failures remain:

- With the real PTAT reference the vctrl slope falls as 1/T (0.77, 0.60 and 0.44 per volt at −40, 27 and 125 °C), so
  the fine range is only ±11 % at 125 °C against the ±15 % that the budget needs. The cause is a slope set by I_u·R.
  The fix is a V/R current for the vctrl pair and a translinear multiplication by I_u. Listed as ``fine_range_hot``.
- The top band is 2 % low (245 µA) from the NMOS mirror's V_DS. It is the same in both paths, so the ring ratio is not
  affected.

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
   fixed ladder of four solver settings in order (``LADDER`` in ``benches/loop.py``), which has reached an operating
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
   operating point of those blocks on their own (``digital_body`` in ``benches/loop.py``, with dll_en low and vctrl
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

``benches/loop.py`` measures, at its corner, the VCDL delay at band 8 and vmid, and picks the band that the
1/(10 + band) law puts nearest to T_ref. At that band it measures the delay at vctrl 0.6 and 0.7 V for the VCDL gain
and the vctrl at lock, then the free-running ring at trim 16 and 24 at that vctrl, and picks the trim. Each of these
runs has injection off and vctrl from the bench. It then starts the whole loop at those codes and that vctrl with
injection on, releases dll_en at 0.3 ns, runs six reference cycles for the injection to pull the ring in, and
measures the next ten.

- The first tuning run at typical put the ring at 2.86 GHz at trim 16 with ``k_ring = 0.6`` (band 5, vctrl
  0.637 V), 4.7 % slow, because the ring's real loads (output buffer, divider, tap dummy) are heavier than the cell
  bench's. ``k_ring`` is now 0.63.
- The same runs gave a trim step of 0.245 % of ring frequency, against the 0.28 % that the trim span needs, because
  the frequency rises more slowly than the current. With ``k_ring = 0.63`` the clean-clone ``signoff run`` measured
  0.288 % (typical, band 6), 0.259 % (slow, band 9) and 0.271 % (fast, band 3), so ``trim_step`` must grow by about
  10 %. The trim span row is not measured yet, so this stays in the pending list under ``trim_span``.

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
names the run it comes from. The loop bench will later measure the same keys at its corner and write the file itself.

.. list-table::
   :header-rows: 1

   * - Step
     - Equation
   * - Tail law
     - I = I_u · (10 + band) · (1 + s(T) · (vctrl − vmid)), with s(T) = s_0 · (T_0/T)^p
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
     - first-order lag with time constant vctrl_lag_ns (review finding L11)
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
- The vctrl lag is 0, because the vctrl step bench of finding L11 is not built.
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
     - miss at typical, M = 5: 0.206 % against the 0.20 % bound (count 2 of a true 1.13 crosses the 1.92-count
       half-step threshold); 0.138 to 0.197 % elsewhere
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

Controller
----------

The controller's sequence is described in ``doc/datasheet.rst``. Its lint and synthesis check is
``scripts/check_rtl.sh`` (Verilator ``-Wall``, then Yosys with ``read_slang``, ``synth`` and ``check -assert``, no
latch cell and no warning). Yosys's generic synthesis gives 177 flops. The Icarus reset test
(``benches/logic/reset_test.sh``) starts three controllers from unknown flops and counts every unknown output after
reset, with both clocks running, with mon stopped and with clk stopped.

- Every code and flag output passes one register stage. Without it the model read the trim from before the
  correction at the moment ``inj_en`` rose.
- The trim search as planned ends up to 0.206 % off at typical with M = 5 in the logic bench, against the 0.20 % of
  the ring-error budget line. The correction window reads whole counts, and at M = 5 one count of a 2048-cycle
  window is 0.078 %, so a true error of 0.3 of a step (1.13 counts) can read as 2 counts and cross the 1.92-count
  half-step threshold. The worst case is half a step plus one count, so a larger trim step widens it. A single
  4096-cycle final window and a 4096-cycle window only when bit 0 is kept were tried in a count-level simulation of
  the search that is not kept in the project, and neither lowered the worst case, so the RTL follows the plan. The case stays in the bench as a listed miss (``abitone:spec:logic_bench``). The 0.4 % row of the
  specification is met with room in every case.
- The fault ``tests/faults/truncating_band_search.patch`` drops the half-step term of the band limits, so the band
  search truncates. On a copy the logic bench then misses the normal calibration at typical and 2.5 GHz (band 2
  against the nearest 3) and the half-step cases, and the row ``logic_calibration`` fails.
