Design review
=============

The plan was reviewed before any circuit was designed, with only the specification and the plan at hand.
Each finding below gives the failing case they worked through, its severity, the fix that the plan now carries, and
the test or run that covers it. A covering part that is not built yet is named as such, and its case stands on the
pending list (``signoff/pending``).

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The trim search cleared a bit whenever the count was above target and counted only 256 cycles for its first two
       bits. A ring 0.45 % fast at mid code can keep the bit and end 0.45 % off, and over all offsets and window phases
       the search ended up to 0.51 % (M = 6) and 0.61 % (M = 5) off, over the 0.4 % row.
     - high
     - Threshold half a trim step above target, then a 2048-cycle window that moves the code by its rounded signed
       error. A count-level Monte Carlo of the search then ends within 0.20 % at both M.
     - Not built yet: the ringvcdl bench (count-based search, window phase swept) and the logic bench case with the
       true error on a half-step boundary. Pending as ``abitone:spec:ring_error`` and ``logic``.
   * - 2
     - 32 trim codes of 0.26 % about code 16 reach only 3.9 % up, under the 4 % span.
     - high
     - Trim step at least 0.28 % of ring frequency at the weakest corner, so 4.2 % up and 4.5 % down.
     - ``tail_dac`` steps the ring current by 0.3175 % (``benches/tail_dac.sp``), but the loop bench's tuning runs
       measure only 0.259 % of ring frequency a step at the slow corner, so the case still holds. The figure
       ``ringvcdl.trim_span_pct`` is not built yet and is pending as ``abitone:spec:trim_span``.
   * - 3
     - The spur budget used 20·log(M·ε/2). A sawtooth of T_ref·ε gives sidebands of M·ε, so a ring at the 0.4 % limit
       gives −29.4 dBc and 12 ps of deterministic jitter, failing both rows.
     - high
     - Corrected formula. Residual target 0.2 % and an injection pattern of at most 2 ps give 7 ps and −34.7 dBc.
     - The measurement's own test places a sawtooth of known ε on a 3 GHz square carrier and reads 20·log(M·ε) within
       0.5 dB (``tests/test_measure.py``). The loop reads −27.7 dBc and 15.0 ps at typical, −25.9 dBc and 14.4 ps
       at the slow corner and −24.4 dBc and 14.1 ps at the fast corner, all over their rows (pending).
   * - 4
     - The band search truncated, leaving the ring up to a band step slow at vmid. After a cold calibration at the
       fast corner, warming to 125 °C needs 1.128 of the VCDL current against 1.12 available, vctrl rails and the DLL
       is 14 ps off while the locked ring still counts exactly.
     - high
     - Band threshold half the tested step above target, fine range ±15 %, and a vctrl monitor that raises loss of
       lock.
     - The loop bench's band choice rounds to the nearest code. With the real PTAT reference the tail DAC's fine range
       is only ±11 % at 125 °C (``fine_range_hot``). The model ramp, the cell bench's fine range and the logic case
       with ``vctrl_high`` are not built yet (pending as ``model``, ``abitone:spec:band_overlap`` and ``logic``).
   * - 5
     - The static phase error budget took a 100 ps reset pulse. Kit flip-flops give 0.27 to 0.42 ns of overlap, so
       2 % pump mismatch gives up to 10 ps with path asymmetry, over the 5 ps row.
     - high
     - Overlap budgeted from the Liberty and the reset delay, and up and down held within 0.4 % over vctrl 0.35 to
       0.85 V at vdd 1.14 V, for 2.4 ps.
     - ``benches/charge_pump.sp`` (typical) and ``loop.dll_error_ps``. The charge pump bench at the other corners is
       not built yet.
   * - 6
     - An injection switch with a biased tail and no dump put 1.5·I_tail on one side of ring node 0 all the time. At
       125 °C the collector-base junction sat 0.60 V forward and the node's duty cycle moved to about 67 %.
     - medium
     - Injection steers a share of stage 0's own tail to an injection pair, so the node current never changes. Every
       cell carries the same steering and injection pair.
     - ``benches/cell.sp`` prints the ring duty cycle and the worst forward collector-base voltage (typical).
   * - 7
     - A frequency error taken over the 60 rising edges of ten reference cycles spans 59 periods, so the injection
       sawtooth reads 34 to 169 ppm on a locked ring, against a 50 ppm row.
     - medium
     - Time from the first output edge after reference edge k to the first after edge k + 10, against 60 periods.
     - ``tests/test_measure.py``: a locked 3 GHz train carrying a 0.2 % sawtooth reads 0 ppm.
   * - 8
     - The loop bench was budgeted at 29 minutes a corner and the ripple bench not at all, which put CI near 30
       minutes before the build.
     - medium
     - Run length set by the DLL's settling, and a bench whose first typical run exceeds 30 minutes moves to the
       split of settling run and transistor cycles.
     - The loop bench prints its CPU seconds (``cpu_s``). A whole-loop transient from a preset ran at 33 s of CPU a
       nanosecond at typical, so the 170 ns settling run would take about 94 minutes and the bench moved to the split
       (``doc/design_notes.rst``). Its transistor half, with the tuning runs, used 1165 s at typical, 1169 s at the
       slow corner and 1803 s at the fast corner, which is over the 22 minutes. The ripple bench is not built yet.

Second review of the plan
-------------------------

Two more cases were found by reading the plan and the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - The trim is found at one temperature, but the ring/VCDL ratio moves with temperature and nothing detects it. A
       1 % move gives 20 ps of deterministic jitter and −24 dBc, while the locked count stays exact and vctrl stays in
       its window. Every bench finds its codes at its own corner, so every row can pass.
     - high
     - None yet. The case holds: ``benches/cell.sp`` measures a ratio change of 0.93 % from −40 to 125 °C at fixed
       current (typical process), over the 0.15 % that the jitter budget leaves. The ring offset current needs a
       temperature slope that cancels it.
     - Open, listed as ``ratio_drift``. No bench yet holds codes found at one temperature at the other.
   * - S2
     - The vctrl window (0.40 to 0.80 V from vdd) was narrower than the budgeted range, so a healthy part settling at
       0.808 V raised loss of lock, and at vdd 1.14 V the upper threshold fell to 0.76 V.
     - medium
     - ``vctrl_monitor`` takes 0.37 and 0.83 V from a zero-TC reference in ``ptat_bias`` through one ladder, never
       from vdd.
     - The configuration's rows ``vctrl_window_high`` and ``vctrl_window_low`` (``benches/vctrl_window.sp`` at every
       corner): the monitor trips at 0.826 to 0.833 V rising and 0.368 to 0.372 V falling. The logic that raises
       loss of lock is not built yet (``vctrl_window`` in the pending list).

Review of the plan changes
--------------------------

Building the first transistor loop changed some ports (steering levels and ``swref`` on ``replica_bias``, the
``icp``, ``swref``, ``vlo`` and ``vhi`` outputs of ``ptat_bias``, the threshold inputs of ``vctrl_monitor``, the new
``tap_dummy`` leaf and the common tail unit). A reviewer who had only the specification and the changed plan worked
cases through it and reported five faults.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Every tail line is one reference unit's base voltage. Unbuffered, each of the 45 tails on the VCDL line takes
       its base current from the reference, so at the kit's lowest β (300) the VCDL runs 7 % slower than the ring,
       beyond the fine range and the trim.
     - high
     - Each line of ``tail_dac`` is driven by an hv NMOS follower (β helper), so the error falls to about N/β².
     - ``benches/tail_dac.sp`` loads the lines with 50, 6 and 40 tail units. The kit's HBT β corners are in the slow
       and fast corners of the loop bench. The crossings are not run yet (pending as ``crossings``).
   * - R2
     - The static phase error budget has no term for charge sharing or switch charge. A drain-switched pump whose idle
       drains go to the rails puts 3 to 5 fC a cycle on the filter at the ends of the vctrl range, 30 to 48 ps.
     - high
     - ``charge_pump`` steers its currents through identical sink pairs and holds the idle node at vctrl with a
       unity-gain follower.
     - ``benches/charge_pump.sp`` measures the net charge a cycle with up and down pulsed together at vctrl 0.6 V:
       0.49 ps at typical and 3.99 ps at the fast corner. The case therefore still costs most of the 5 ps row at the
       fast corner, and ``loop.dll_error_ps`` is not measured yet (pending as ``abitone:spec:dll_error``).
   * - R3
     - The lock detector cannot tell lock from a trimmed free-running ring. With injection dead and 0.10 % left after
       trim, each 1024-cycle window reads within one count, so locked is asserted and held.
     - medium
     - Planned for the logic: during the lock windows the trim is moved two codes away and back, which a locked ring
       does not notice and a free-running one does.
     - Logic bench case "injection dead, 0.10 % left after trim": locked is never asserted, and the case passes
       since it reads the corrected trim (``make logic`` on main after f9c1c61).
   * - R4
     - Nothing bounds ring/VCDL ratio drift after calibration. A 2 mV offset difference between the two replica
       amplifiers gives a ratio term that moves by 0.4 % between −40 and 125 °C, so a part calibrated hot reaches
       14 ps of deterministic jitter and −27.8 dBc when cold. The same case was found by the second review of the plan
       (case 1 below).
     - medium
     - Not applied yet. The plan is a cell bench figure of ratio change from −40 to 125 °C at fixed codes, with
       fixed-seed mismatch, and that drift fed into the model's ramp.
     - ``benches/cell.sp`` prints the ratio at −40, 27 and 125 °C at typical. The bounded figure and the ramp are
       not built yet (pending as ``ratio_drift``).
   * - R5
     - ``icp`` is PTAT, so at the fast-hot crossing with low rppd, low capacitance and low vctrl the DLL bandwidth
       reaches 8.6 MHz, inside the 10 MHz row but over the 7.5 MHz of the plan.
     - low
     - Not applied yet. The fix is to derive ``icp`` from the zero-TC voltage over an rppd resistor.
     - ``model.dll_bandwidth_mhz`` (not built yet, pending as ``model``).

Review of the first loop
------------------------

The first transistor loop was read as netlists and run results: the blocks, the loop bench, its logs at the three
corners, the design notes and the pending list. Each finding gives the failing case as measured, the fix that the
plan now carries, and where this project stands on it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The ten transistor cycles started from a vctrl extrapolated from two tuning runs. The VCDL was 15 to 39 ps
       off in the window and vctrl moved by +10.3 mV at typical, so jitter and spur measured the bench's start.
     - high
     - The split: band from block runs, a settling run of the transistor DLL from 30 ps with the ring held still,
       the trim at the settled vctrl, and the transistor run from that state, failing when vctrl moves by more than
       1 mV.
     - ``benches/loop_split.py`` builds the split. It does not pass yet: the DLL does not settle in 24 cycles at
       any corner (design notes, Settling of the DLL), so ``dll_error``, ``dj`` and ``spur`` stay pending and the
       signoff bench ``loop`` is still the started-in-lock bench.
   * - L2
     - The injection pattern alone breaks the jitter row: 11.5 ps on the all-behavioural loop, and the pulse 172.4 ps
       against 166.7 ps.
     - high
     - Pulse rule, share from a sweep, pattern budget 2 ps and −44 dBc.
     - The ring bench (``benches/ring_pattern.py``) at every corner, rows ``pulse_width``, ``pattern`` and
       ``pattern_spur``. The pattern fell from 15.7 to 7.9 ps at typical. The rows stay pending, because the pulse
       rule and the pattern budget conflict with this cell (review C1 to C4 below).
   * - L3
     - The tail DAC's fine slope was I_u·R, ±11 % at 125 °C.
     - high
     - Fine slope from a zero-TC voltage over rppd times I_u, and icp from the same voltage.
     - ``benches/tail_dac.sp`` rows ``fine_range_current``, ``fine_range_current_cold`` and
       ``fine_range_current_hot`` (at least 15.8 % at every corner and temperature), and the cell bench's
       ``fine_range`` in cell speed, which misses at the slow corner (10.7 %, replica out of range at the top
       bands).
   * - L4
     - The trim step was 0.259 % of ring frequency at the slow corner, and the typical code 26.
     - high
     - Step about 10 % larger, ring offset re-centred.
     - ``trim_step`` 0.0037 and ``k_ring`` 0.634. The ringvcdl bench in the clean-clone run measured 0.298 and
       0.304 % a step at typical and fast, trim spans of 4.43, 4.34 and 4.53 %, and codes 18, 22 and 15 at
       typical, slow and fast.
   * - L5
     - The pump's pulsed net charge read 4.0 ps at the fast corner.
     - medium
     - Net charge within 2 ps at every corner.
     - ``benches/charge_pump.sp`` rows ``cp_offset`` and ``cp_mismatch`` at every corner. Read with a 5 ps step and
       the PFD's own pulses, the charge is larger than the first loop's bench showed (design notes, Charge pump).
   * - L6
     - The whole loop ran at 33 s of CPU a nanosecond, which would put CI near 300 core-minutes.
     - medium
     - 200 core-minutes for a whole run, no bench over 30 minutes.
     - The loop bench runs at 50 steps an output period, which gave the same jitter, spur and power as 200 steps
       (design notes, Loop bench). ``.ci/run`` prints the CPU of the whole sign-off and of each command bench.
   * - L7
     - The top cell converged only with the vdd-domain latches pinned, with ``selft=0``, and failed with vctrl
       rounded to four digits.
     - medium
     - No hand-picked value, the NaN's source found, self-heating measured.
     - The split bench holds every block-level node at computed operating points and converged at every vctrl
       tried. The NaN comes from the first Newton iterate on the VCDL's weakly held nodes, not from one device.
       A replica amplifier biased from the line alone left the VCDL's load gate floating at that iterate, so the
       rebuilt amplifier carries a bias floor. Self-heating at 125 °C moves the cell delay by up to 0.41 % and the
       ring/VCDL ratio by up to 0.41 % (``self_heating`` stays pending). The loop bench's tuning runs had reached
       their operating point at the fast corner only with a 1e8 solver shunt, which loaded the bias mirrors and
       ran the ring 1.0 % fast. They now hold the PTAT core and use 1e12, and the fast corner's lock, spur and
       jitter moved from 61.1 ppm, −21.0 dBc and 19.7 ps to 3.58 ppm, −30.68 dBc and 10.35 ps (design notes,
       Loop bench started in lock).
   * - L8
     - The ring/VCDL ratio moved by 0.93 % from −40 to 125 °C at fixed codes.
     - medium
     - A ring offset current with a temperature slope, measured after layout.
     - The cell bench prints ``ratio_drift_pct``: 1.37, 1.17 and 2.01 % at typical, slow and fast. Pending as
       ``ratio_drift`` for the drawn ring.
   * - L9
     - The landed main hit signoff's time-out at the fast corner on a clean clone.
     - high
     - Every bench at most half its time-out.
     - The loop bench at 50 steps an output period took 535, 629 and 758 s at typical, slow and fast in the last
       clean-clone run, and 631, 1083 and 801 s in ``signoff sim`` runs of this landing beside seven others, the slow
       one near half its 40-minute time-out (``bench_cpu`` in the pending list). CPU is printed by every command
       bench and summed by ``.ci/run``.
   * - L10
     - The output periods repeated every cycle as 344.2 … 323.6 ps, a fixed pattern with a kick near the
       reference's falling edge.
     - high
     - A pulse gate that does not move at the falling edge, and the pulse and share from the sweep.
     - The old gate's disabled output moved by 78 mV at every reference edge. The emitter-coupled NOR gate holds
       about 20 mV, and the idle injection device no longer hangs on the floating inject node (ring bench).
   * - L11
     - The DLL did not converge in the window, and the delay followed vctrl at about half its static gain.
     - high
     - Every pole of the vctrl-to-delay path ten times above the DLL bandwidth, and the model given the measured
       dynamics.
     - ``benches/vctrl_step.sp``: the DAC's line current settles in 5.3 to 7.5 ns (60 ns before), but the delay
       follows the replica loop. The rebuilt replica amplifier keeps at least 58.6° of margin at every band,
       vctrl and corner (the old one had −31.8° at the ring's band 0), and the delay now follows in 9.4 to 19.1 ns
       with under 2.1 % of overshoot (13 to 35 ns and 24 to 42 % before). ``vctrl_step_overshoot`` is met, and
       ``vctrl_step_current`` and ``vctrl_step_delay`` stay pending. The model bench now measures the pump current,
       VCDL gain and filter capacitance at each corner (``dll_bandwidth`` 4.35 to 6.86 MHz) and the vctrl-to-delay
       lag, which the model carries (``vctrl_lag_ns``). The split bench's settling run found a
       second cause: the pump's floating dummy node moved with the skew and cut the pump's gain to a third, so
       the DLL stopped 16 to 18 ps short of lock. Cascoded sinks and an amplifier that holds the dummy node at
       vctrl restore the gain (``make pump-gain``), and the settling run no longer stops.

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Trimming at the block-run vctrl leaves the static error of the closed DLL in the ring, up to 0.47 % in all.
     - high
     - Trim at the settled vctrl; fail when vctrl moves by more than 1 mV.
     - ``benches/loop_split.py`` trims at the settling run's last vctrl with ``measure.trim_search``. Not passing
       yet (L1).
   * - P2
     - A settling deck of 38 transistor cells would cost 45 to 70 minutes.
     - high
     - Time it first, behavioural inner cells if needed, stop on a fitted asymptote.
     - The all-transistor settling run costs about 9 s a nanosecond (320 to 380 s for 24 cycles). A fitted model
       cell ran at 4 s a nanosecond but stopped on its time step at the fast corner, so it is kept only for
       development (``--settle-model``).
   * - P3
     - The jitter and spur budgets did not close with the measured 8.7 ps pattern.
     - high
     - Pattern reached by a sweep, residual rebudgeted at 0.24 %.
     - The ring bench's sweeps (design notes, Injection pattern) and review C1 to C4.
   * - P4
     - A static error read at the end of a settling run depends on the side it starts from, and 0.4 % matching
       gives 2.56 ps at the slow corner's overlap.
     - high
     - dll_error_ps read on the transistor run at the settled state; the pump holds 0.3 % at the slow corner.
     - ``cp_mismatch`` is 0.266 % at the slow corner (``benches/charge_pump.sp``). dll_error_ps stays pending (L1).
   * - P5
     - The port table gave the vctrl monitor 0.40 and 0.80 V.
     - medium
     - 0.37 and 0.83 V from the zero-TC reference.
     - Rows ``vctrl_window_high`` and ``vctrl_window_low``, and the logic bench's cases with a healthy part at
       0.81 V and with vctrl past the window (``make logic``).

Review of a proposed change to the injection pulse
--------------------------------------------------

The ring bench (``benches/ring_pattern.py``) showed that the plan's pulse rule (T_out/2 within 2 ps) and its pattern
budget (2 ps and −44 dBc at ε = 0) cannot both hold with the present delay cell. An ideal pulse of exactly T_out/2
leaves a pattern of 9.6 ps, and one 25 ps shorter leaves 0.75 ps (design notes, Injection pattern). The change put
to review was a pulse of 2.5 cell delays of the locked VCDL, made by a matched differential gate fed from the
reference and from an interpolated point two and a half cells later. A reviewer who had only the specification, the
plan and this proposal worked cases through it and reported four faults. The change is applied with the fixes of C1
and C3, and C5 records the change of the row ``pulse_width``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - The interpolator has its own delay. With no matching stage on the reference side the pulse is 199 ps wide at
       M = 6, 33 ps over T_out/2, which alone gives over 10 ps of pattern. With a matching stage the interpolated
       point is still 4.7 ps late (5.7 ps at M = 5), outside ±2 ps.
     - high
     - An identical interpolator on the start path, weights set from the bench (about 59/41 in a step model), and
       cells 2 and 3 loaded exactly as a tap input.
     - Not built. The pulse width figure of the ring bench at every corner, with mismatch samples.
   * - C2
     - The measured spur per picosecond of pattern worsens as the pattern shrinks. A 2 ps pattern gave −41.9 dBc at
       the fast corner, not −44 dBc, and with 0.15 % of drift the product's spur total comes to −30.05 dBc against
       the −30 dBc row, while a corner bench with no drift still reads −32 dBc.
     - medium
     - Make −44 dBc at ε = 0 the binding figure at every corner (a pattern of about 1.2 to 1.6 ps), or take about
       1 dB from the drift budget.
     - The rows ``pattern_spur`` and ``pattern`` of the ring bench at every corner.
   * - C3
     - 2.5 cell delays is 27.8 ps short of T_out/2, while the only measured good point was 25 ps short, and the best
       shortfall moves with the corner (23 ps short gave 2.0 ps at the fast corner). At M = 5 the target is 33 ps
       short and not measured.
     - medium
     - Sweep the width from 35 to 15 ps short at each corner and both M, also at ε = ±0.4 %, and set the target as the
       measured best fraction of a cell delay.
     - Not built. A width sweep of the ring bench.
   * - C4
     - The pulse width is 2.5 delays of the pulse generator's own drawn cells, while the DLL holds the VCDL cells. A
       5 % wiring difference moves the width by 1.4 to 3.8 ps, which alone can break ±2 ps.
     - medium
     - Draw the pulse generator's cells from the ring's cell-and-wire template, with dummy wire and tap loads, and
       measure the extracted width at every corner.
     - The drawn block of the next step (``injection_ring``).
   * - C5
     - The row ``pulse_width`` held the pulse's 50 % width within 2 ps of T_out/2, which the pattern budget cannot
       meet with this cell (review finding K2).
     - high
     - The row holds the width within 2 ps of its corner's target, the best point of the width sweep
       (``benches/pulse_sweep.py``, 35 to 15 ps short at ε = 0 and ±0.4 %), on the ring bench at M = 6. The rows
       ``pattern`` (2 ps) and ``pattern_spur`` (−44 dBc) keep their limits.
     - The ring bench's ``pulse_width_error_abs_ps`` at every corner. The targets and the built widths are in the
       design notes (Injection pattern).

Review of logic, model and corners
----------------------------------

The landing with the controller, the model and the corner benches was read as netlists, run results and a
clean-clone CI run, and the transistor loop was also run at two crossings (slow and cold, fast and hot at low
supply). The findings K1 to K11 came from that reading and Q1 to Q4 from a further review of the changed plan with
the measured state. Each row gives where the project stands on it after this landing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Three of ten typical mismatch samples ended the trim search out of reach (codes 31 and 0, 6.87 and 6.80 %
       left). The ratio spread by 5.1 % rms, carried by the replica tail units and the line reference units, each a
       single npn13G2 instance whose area the kit draws with a 10 % sigma.
     - high
     - Each replica takes its current straight from the tail path's diode (two separate instances a copy), with two
       cells' loads in six separate instances on twice the unit current, so neither replica has a tail unit and no
       line reference unit lies between them. The level shift is eight separate followers a side.
     - ringvcdl with ten samples (``ring_error_mismatch``) and ``make mismatch-seeds``. In the clean-clone CI run of
       b7a23a9 all ten samples end within 0.250 % at codes 2 to 26, so the row is met, but sample 7 ends at code 2,
       outside 3 to 29. Open: the ratio's spread was 3.42 % sigma over 30 seeds of a separate draw on the blocks of
       8d8fd16 (5.1 % rms before), against 1.3 % (Q1); that run and the device-group table were not repeated on these
       blocks, and three recorded attempts are in the design notes (Attempts on the ratio's spread).
   * - K2
     - The pulse rule (T_out/2 within 2 ps) and the pattern budget cannot both hold with this cell. The built pulse
       was 1.2 to 2.1 ps short, the pattern 8.6 to 8.7 ps and the fast corner's deterministic jitter 10.35 ps.
     - high
     - A pulse generator with matched start and end interpolators and a NOR on a replica mid level, loaded as VCDL
       cells. The NOR swings a full cell swing at the steering inputs through followers of about 110 µA, because the
       pattern follows the swing there, not the edge speed. The target is the best point of a width sweep whose source
       edge matches the built gate's (``make pulse-sweep``), 25, 30 and 20 ps short of T_out/2 at typical, slow and
       fast (row C5).
     - Ring bench at every corner. Met: pattern 1.29, 1.24, 1.28 ps and spur −47.0, −46.8, −47.5 dBc (typical, slow,
       fast; clean-clone CI run of b7a23a9), against 4.17 to 4.87 ps and −38.9 to −41.7 dBc with the previous gate, and
       dj 2.32, 1.94, 2.61 ps in the loop bench. Open: the width misses its target by 2.68, 0.26, 6.18 ps
       (``pulse_width``), because the targets span 2.46 to 2.64 cell delays and the built width is a fixed share of the
       cell delay.
   * - K3
     - At the fast corner the 2.5 GHz band search ended at band 0 with the ring 15 % fast at vmid (cal_fail), while
       the slow corner's 3.0 GHz needed band 12 to 13 of 15.
     - high
     - The band DAC gives 6 + band steps on the VCDL path, and the ring path and the ring replica's feed give back
       about 1.2 band units through eight separate unit instances, so the ring keeps a base near 5. The ring's
       frequency rises with current at an exponent of about 0.8 against the VCDL cell's 0.96, so with a common base the
       ring ran 3.4 % further ahead of the VCDL at 2.5 GHz than at 3.0 GHz. The model fits the ring against its own
       current with the cut (``ring_cut_units``).
     - Cell bench (``reach_2g5``, ``band_overlap``) and model bench (``lock_2g5``) at every corner. Met: reach 15.5,
       14.1, 15.2 %, and the 2.5 GHz cold start locks at every corner (band, trim 4, 11; 7, 12; 1, 13), where fast
       ended at trim 0 with cal_fail before; the 3.0 GHz ringvcdl codes are 17, 18, 16 against 15, 25 and 6
       (clean-clone CI run of b7a23a9).
   * - K4
     - The cell delay reached 63 % of a vctrl step in 10.8, 19.1 and 9.4 ns against 3 ns, so the DLL was second
       order, no settling fit held in 24 cycles, and dll_error_ps and model_error_pct had no figure.
     - high
     - The VCDL replica's feed copies take their gates through 1.1 kΩ from the tail path's diode, so the replica's
       current lags vctrl about as long as the line current does. The split is built as ``benches/loop_split.py``:
       block runs, a settling run stopped on its fit, the trim at the settled vctrl, and the transistor run from
       there with the 1 mV guard and the 33 ps step.
     - vctrl_step bench at every corner; the split (``make loop-split``). Open: the overshoot is met (0.16, 0.21, 0.11
       %), but the line current takes 7.98, 9.69, 6.77 ns and the delay stand-in 10.20, 12.29, 9.17 ns (typical, slow,
       fast; clean-clone CI run of b7a23a9) against 3 ns. The split settled in 38, 40 and 26 cycles on older blocks
       (branch h4-split) but on these settles at neither typical nor fast within 40 cycles and takes over 2000 s a
       corner (branch r3-split), so the signoff loop bench is still the run started in lock and ``dll_error`` and
       ``model_agreement`` stay pending with three recorded attempts.
   * - K5
     - The ring/VCDL ratio moved by 1.40, 1.49 and 2.02 % from −40 to 125 °C at fixed codes, ten times the 0.15 %
       of drift in the jitter budget, and the model's ramp lost lock at slow and fast.
     - medium
     - The ring offset carries ``ring_slope`` of I_u against the zero-TC current, zero at 27 °C, on the ring path and
       on the ring replica's feed, set at the middle of the three corners' drifts with the top cell's loads. It is 0.13
       on the merged blocks, after the ring band base and the swing cut of K10 each moved the drift.
     - Cell bench ``ratio_drift_pct`` at every corner as the project row ``ratio_drift``. Met: 0.192, 0.288, 0.442 %
       (typical, slow, fast; clean-clone CI run of b7a23a9), against 1.40 to 2.02 % before.
   * - K6
     - β and the lock range in the model's parameter files were budget values, and the met random jitter figure
       rested on that β (2.34 ps at β 0.9, 4.85 ps at 0.5).
     - high
     - The model bench measures β from a 33 ps reference step and the lock range from a 1 % offset in one injection
       run of the ring bench's circuit at its corner, and the model, the random jitter estimate and the ramp use them.
     - Model bench at every corner. β reads 0.920, 0.867, 0.955 and the lock range 2.56, 2.40, 2.65 % (typical, slow,
       fast) with the new pulse gate, and the random jitter estimate 1.59 ps at typical (clean-clone CI run of
       b7a23a9). The lock range comes from Adler's sine form fitted to a 1 % offset and read low against count runs on
       older blocks, which held lock at 6 % (``model_inputs``).
   * - K7
     - The clean-clone signoff runs took 210 and 251 core-minutes against 200, the slow loop bench passed half its
       time-out, and each ringvcdl sample took 247 to 388 s.
     - high
     - The ringvcdl bench runs one ring-and-VCDL deck, five or six runs a corner with interpolated codes, with the
       bias core as node sets. The loop bench's tuning runs stop after the VCDL edge unless locked. The pump deck
       carries one part an analysis, the cell bench's chain runs leave the ring out, the model bench's map is shorter
       and runs nothing twice, the vctrl_step deck holds its 44 static cells as one group, and every plain deck
       prints its CPU. The model bench's time-out went from 15 to 13 minutes, and the vctrl_step deck's from 15 to 13
       with it, both tightenings.
     - CPU printed by every bench and summed by ``.ci/run``: 10076 s (168 core-minutes) in the clean-clone CI run of
       b7a23a9, within 200, with the loop bench (977, 1020 and 1179 s) inside half its time-out at every corner. Open: the
       cell bench at slow (347 s against 300 s) and the model bench at slow (424 s against 390 s), and the ringvcdl
       samples and corners over their lines of the plan, because every operating point needs gmin stepping on the
       delay cells' npn13G2 devices biased off (``bench_cpu``).
   * - K8
     - The logic bench's trim residual at M = 5 was 0.206 % against the 0.20 % line, one count of the 2048-cycle
       correction window.
     - low
     - The final correction window is 4096 cycles at M = 5 (2048 at M = 6).
     - Logic bench normal cases at both M: worst residual 0.147 % at typical with M = 5. The injection-dead case's
       miss came from the case reading the trim before the correction window and is repaired, so the bench reports no
       failure (``make logic`` on main after f9c1c61).
   * - K9
     - The cell bench put a tap dummy on every ring node while the top cell drives the output buffer from node 0 and
       the CML divider from node 1, so ratio_drift_pct missed 0.7 % of drift.
     - high
     - The cell bench loads the ring with the output buffer on node 0, the CML divider on node 1 and a tap dummy on
       node 2. With the real loads the drift at typical read 0.93 % against 1.49 % with tap dummies, so the dummies
       had overstated it.
     - Cell bench ``ratio_drift_pct`` at every corner.
   * - K10
     - At −40 °C, vcc 2.375 V, band 15 and vctrl 0.85 V the delay cell's tail junction sat 0.417 V forward (slow)
       and the CML divider's latch 0.436 V, over the 0.40 V rule, which the cell bench did not check on the tail. At
       the slow corner the load gate reached ground at band 12 and above.
     - medium
     - The rule check covers all eight npn13G2 of each VCDL and ring cell, tail units included. The loads are 9 µm a
       side in three separate instances, so the load gate stays above ground at the slow corner's lock points. The
       swing reference is 10 % lower at every temperature (0.209, 0.270 and 0.362 V at −40, 27 and 125 °C), because the
       worst junction was the signal pair at its static swing at 125 °C.
     - Cell bench at every corner. Met: ``vbc_forward`` 0.3734, 0.3784, 0.3899 V (typical, slow, fast; clean-clone CI
       run of b7a23a9), against 0.413 to 0.433 V before. At −40 °C and vcc 2.375 V outside CI the tail unit's junction
       read 0.398 V in a DC deck at the slow models with the swing cut, and the divider 0.211 and 0.214 V on an
       unchanged block.
   * - K11
     - The ring path's noise filter (43 to 51 ns) lies under the DLL bandwidth, so a correction inside the bandwidth
       moves the VCDL before the ring, and the model carried neither this pole nor the vctrl-to-delay lag.
     - medium
     - The model bench measures both lags in a short step run of the tail DAC and the replicas, and the model's VCDL
       and ring each follow vctrl through their own lag. The ring replica's feed passes a low-pass equal to the ring
       path's, so the ring's cells and its replica share the pole.
     - Model bench at every corner (``vctrl_lag_ns``, ``ring_lag_ns``); the C++ known-answer tests of both lags. The
       VCDL lag reads 9.25, 11.66, 8.25 ns and the ring's 69.0, 77.6, 64.5 ns (typical, slow, fast), and the random
       jitter estimate with them 1.59 ps (clean-clone CI run of b7a23a9). Whether the ring path's filter stays is open
       until the random jitter estimate is rerun without it.
   * - Q1
     - The trim reach was checked against 3σ alone. With the replica tails fed from the DAC the samples gave σ
       1.52 % and a mean of −1.07 %, so a set of ten samples would often hold one above code 29 or out of reach.
     - high
     - ``make mismatch-seeds`` runs 30 seeds outside CI with a draw other than CI's, and k_ring is to be centred on
       their mean.
     - ``make mismatch-seeds`` with seed 7 and 30 samples on the blocks of 8d8fd16: mean +0.43 %, sigma 3.42 %, six of
       30 beyond the reach, |mean − centre| + 3σ + 0.25 % = 10.95 % against 4.2 %. Open: the mean lay under one trim
       step from the nominal ring, so ``k_ring`` is centred on the nominal ring (0.683 on the merged blocks), and the
       sigma, not the centre, misses (K1); the run was not repeated on these blocks.
   * - Q2
     - A temperature slope that cancels typical's drift leaves 0.53 % at fast before the top cell's loads and
       self-heating are counted, and it moves the slow and fast corners' codes.
     - medium
     - The slope is set at the middle of the corners' drifts measured with the top cell's loads, with half of the
       measured self-heating shift taken into account, and the trim codes are read at every corner after it.
     - Cell bench ``ratio_drift`` and ringvcdl codes at every corner. Met: the drift is within 0.44 % at every corner,
       and the ringvcdl codes are 17, 18, 16 (typical, slow, fast), inside 3 to 29 (clean-clone CI run of b7a23a9).
   * - Q3
     - The CPU budget did not close: ringvcdl took 63 to 90 minutes against 32, and the settling run and the β runs
       had no line, for 230 to 290 core-minutes in all.
     - high
     - Each bench is held to its line of the CPU budget and prints its CPU, and ``.ci/run`` sums it.
     - As K7: 168 core-minutes in the clean-clone CI run of b7a23a9, within 200, with two benches over half their
       time-outs and the split (over 2000 s a corner) outside CI.
   * - Q4
     - A 33 ps reference step moves the VCDL by about 2 ps, so a model whose pump or VCDL gain is off by two would
       still agree within 20 % on the output phase.
     - medium
     - The split bench takes model_error_pct as the larger of the phase-step comparison and the settling run's
       per-cycle error from 30 ps, with the model run on the model bench's block and injection runs at the corner.
     - The split (``make loop-split``), which now takes the model's parameters from its own block runs. Open: at fast
       it read 18.6 % on older blocks (step 11.1 %, settling 18.6 %; branch h4-split); on these blocks no settling run
       settled, so it printed no figure (branch r3-split, ``model_agreement``).