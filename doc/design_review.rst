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
     - Not built yet: the logic and its bench case with injection dead (pending as ``logic``).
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
