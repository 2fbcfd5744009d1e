Abitone datasheet
=================

Abitone multiplies a 500 MHz reference to a 3.0 GHz (M = 6) or 2.5 GHz (M = 5) sampling clock in IHP SG13G2. The
clock comes from a three-stage npn13G2 CML ring that is injection locked at every reference edge. An analog DLL whose
36-cell VCDL is built from the same delay cell holds the ring's free-running frequency, and a small controller
calibrates the shared band code and the ring's own trim before it turns injection on. The CML runs on 2.5 V and the
logic on 1.2 V, both ±5 %, over −40 to 125 °C.

No layout is drawn yet, so every figure below comes from the schematic or from the model, as its row says. Each
comes from ``signoff sim signoff/abitone.toml BENCH --corner C`` on the blocks of this release, and the README and
``doc/design_notes.rst`` give the rest with their runs. The corners are typical (tt, 2.5 V and 1.2 V, 27 °C), slow
(ss, −5 %, 125 °C) and fast (ff, +5 %, −40 °C).

The reference enters at ref_p and ref_n, the bases of npn13G2 CML receivers. It must be a differential 500 MHz CML
clock, each side switching between vcc and vcc − 0.3 V from 50 Ω (50 ps edges), the level at which every bench that
drives the reference runs. LVDS and 1.2 V CMOS levels are not supported.

Performance
-----------

Every figure comes from the schematic or from the model on the measured blocks, at the corners of
``signoff/abitone.limits.toml``, in the clean-clone ``.ci/run`` of commit b7a23a9.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Typical
     - Slow
     - Fast
     - Limit
     - Source
   * - Output frequency error, 3.0 GHz, locked
     - 15.7 ppm
     - 12.1 ppm
     - 33.3 ppm
     - 50 ppm
     - schematic, loop bench
   * - Reference spur
     - −42.6 dBc
     - −39.6 dBc
     - −42.9 dBc
     - −30 dBc
     - schematic, loop bench
   * - Deterministic jitter, peak to peak
     - 2.32 ps
     - 1.94 ps
     - 2.61 ps
     - 10 ps
     - schematic, loop bench
   * - Random jitter, 10 kHz to 100 MHz
     - 1.59 ps (β 0.92)
     -
     -
     - 3 ps
     - estimate through the model at the measured β and lags, model bench
   * - Power, both supplies
     - 54.3 mW
     - 65.8 mW
     - 48.4 mW
     - 120 mW
     - schematic, loop bench
   * - Cold start to lock, 3.0 GHz
     - 75.3 µs
     - 75.3 µs
     - 75.3 µs
     - 100 µs
     - model on measured blocks
   * - 2.5 GHz cold start
     - locks
     - locks
     - locks
     - locks
     - model on measured blocks
   * - DLL bandwidth
     - 5.70 MHz
     - 4.58 MHz
     - 7.56 MHz
     - 10 MHz
     - model on measured blocks
   * - Ring error after trim
     - 0.169 %
     - 0.125 %
     - 0.196 %
     - 0.4 %
     - schematic, ringvcdl bench
   * - Ring/VCDL ratio drift, −40 to 125 °C, fixed codes
     - 0.192 %
     - 0.288 %
     - 0.442 %
     - 0.5 %
     - schematic, cell bench
   * - Injection pattern, peak to peak
     - 1.29 ps
     - 1.24 ps
     - 1.28 ps
     - 2 ps
     - schematic, ring bench

The injection pulse's width misses its target at typical and fast, the DLL's static phase error and the model
comparison have no signoff figure, and the delay follows vctrl 7 to 12 ns late against 3 ns. These are open
(``signoff/pending``).

Controller
----------

The controller (``rtl/abitone_ctrl.sv``) runs on clk_logic, the reference divided by 4 (125 MHz). It brings the
ring up after reset, finds the band and trim codes by counting mon with injection off, turns injection on, and then
watches the lock. Every count is taken in clk cycles, and the target in a window of W cycles is W·M/8 (0.75·W at
M = 6, 0.625·W at M = 5).

Ports
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 16 6 6 72

   * - Port
     - Dir
     - Width
     - Function
   * - ``clk``
     - in
     - 1
     - clk_logic, 125 MHz
   * - ``rst_n``
     - in
     - 1
     - reset, asserted low asynchronously and released on the second clock edge in each domain
   * - ``mon``
     - in
     - 1
     - ring divided by 32 (93.75 MHz at M = 6, 78.125 MHz at M = 5)
   * - ``vctrl_high``, ``vctrl_low``
     - in
     - 1 each
     - vctrl_monitor outputs (0.83 V rising, 0.37 V falling), asynchronous, synchronised by two flops
   * - ``reg_we``, ``reg_addr``, ``reg_wdata``
     - in
     - 1, 2, 8
     - register write strobe, address and data, clk domain
   * - ``reg_rdata``
     - out
     - 8
     - read data of ``reg_addr``, combinational
   * - ``band``
     - out
     - 4
     - tail band code, shared by the ring and the VCDL
   * - ``trim``
     - out
     - 5
     - ring-only trim code
   * - ``m_sel``
     - out
     - 1
     - 1 selects M = 6 (tap 36, 3.0 GHz), 0 selects M = 5 (tap 30, 2.5 GHz)
   * - ``dll_en``
     - out
     - 1
     - low presets vctrl to vmid and holds the PFD in reset
   * - ``inj_en``
     - out
     - 1
     - injection on
   * - ``locked``, ``loss_of_lock``, ``cal_fail``
     - out
     - 1 each
     - lock state and calibration result
   * - ``ref_lost``
     - out
     - 1
     - clk has stopped, from a watchdog clocked by mon
   * - ``dll_margin``
     - out
     - 1
     - neither vctrl monitor output is asserted

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 8 12 52 12 16

   * - Address
     - Register
     - Bits
     - Reset
     - Access
   * - 0
     - control
     - [0] m_sel, [1] auto_recal, [2] manual, [3] start
     - 0x03
     - read and write
   * - 1
     - band
     - [3:0] manual band on write, band code in use on read
     - 0x08
     - read and write
   * - 2
     - trim
     - [4:0] manual trim on write, trim code in use on read
     - 0x10
     - read and write
   * - 3
     - status
     - [0] locked, [1] loss_of_lock, [2] cal_fail, [3] ref_lost, [4] dll_margin, [7:5] state
     - 0x10
     - read only

Writing 1 to ``start`` restarts the sequence from the band search and clears ``loss_of_lock`` and ``cal_fail``. The
bit clears itself on the next cycle. A write that changes ``m_sel`` or ``manual`` restarts the sequence in the same
way. With ``manual`` set, the band and trim codes come from the band and trim registers, a write to them takes effect
at once, and no search runs. Restarts are ignored during the bias wait, which leads into the band search anyway.

.. list-table::
   :header-rows: 1
   :widths: 10 90

   * - State
     - Meaning
   * - 0
     - bias wait after reset
   * - 1
     - band search, DLL open, injection off
   * - 2
     - DLL settling
   * - 3
     - trim search and correction, DLL closed, injection off
   * - 4
     - lock check, injection on
   * - 5
     - locked
   * - 6
     - calibration failed, injection off
   * - 7
     - lock lost with ``auto_recal`` clear, codes and injection held

Sequence
~~~~~~~~

Every measurement is preceded by 16 cycles of settling after a code change. At M = 6 the sequence takes 9415
cycles, so ``locked`` rises 9418 clk cycles after ``rst_n`` is released (75.3 µs at 125 MHz), counting two cycles of
reset synchroniser and one of output register. At M = 5 the trim correction window is twice as long, and ``locked``
rises after 11466 cycles (91.7 µs).

.. list-table::
   :header-rows: 1
   :widths: 22 44 16 18

   * - Step
     - Windows
     - Cycles
     - Time
   * - Bias wait
     - none
     - 250
     - 2.0 µs
   * - Band search
     - four SAR steps of 128 and a check of 128 at the final code
     - 720
     - 5.8 µs
   * - DLL settling
     - none
     - 125
     - 1.0 µs
   * - Trim search
     - five SAR steps of 256, 256, 512, 1024 and 2048, and a correction window of 2048 (M = 6) or 4096 (M = 5)
     - 6240 or 8288
     - 49.9 or 66.3 µs
   * - Lock check
     - two of 1024
     - 2080
     - 16.6 µs

- The band search starts at code 8 with the trim at 16. A count above the target by more than half the relative
  step of the code under test, 1/(2·(5 + code)), clears the bit, so the search rounds to the nearest band.
- The trim search starts at code 16 with the DLL closed. Its threshold is half a nominal trim step (0.30 % of ring
  frequency) above the target. The correction window then moves the code by its signed error, rounded to whole
  nominal steps, because a wrong early bit cannot be undone by the later ones. One count of the correction window is
  0.065 % of ring frequency at M = 6 (2048 cycles) and 0.039 % at M = 5 (4096 cycles), so the ring is left within
  half a step plus one count of its target.
- The lock check turns injection on and counts two windows. During the first the trim is moved two codes further
  from the target, on the side where the correction left the ring (towards mid code in manual mode), and during the
  second it is back. Both must be within ±1 count of the target. An injection-locked ring counts exactly in both,
  while a free-running ring reads at least the excursion off in the first. Four failed checks in a row count as a
  loss of lock.
- In lock the count runs in back-to-back 1024-cycle windows. A window more than 2 counts off, either vctrl monitor
  output, or a reference loss raises ``loss_of_lock``. With ``auto_recal`` set the sequence restarts from the band
  search and ``loss_of_lock`` stays set until the next restart from the registers. Otherwise the controller holds
  its codes with injection on in state 7.
- A band search that ends at code 0 or 15 with the check window more than one band step off, or a trim correction
  that ends at code 0 or 31 with more than one nominal step of error left, sets ``cal_fail``. Injection stays off
  until a restart.

The codes and flags leave the sequencer through one register stage, so a code and the flag that follows from it
change on the same edge. A restart reaches the outputs on the third clock edge after the write strobe.

The mon count is a 14-bit Gray counter in the mon domain, sampled into clk through two flops and decoded there. The
reference watchdog is clocked by mon and raises ``ref_lost`` after 32 mon cycles without an edge of clk/8, because
clk stops with the reference. The ``locked`` port is cleared by ``ref_lost`` at once, and the sequencer treats the
reference loss as a loss of lock when clk returns, or restarts a search that it interrupted.
