Controller
==========

The controller is not built yet. Its logic will be synthesisable SystemVerilog, clocked mainly by the
divided clock, and this page holds the rules that it must follow. Until it exists, the loop bench
drives the controller's outputs from the testbench at the moments that the controller would change
them, and ``signoff/pending`` carries the entry ``controller``.

Sequence
--------

After reset the controller keeps the bias on, vtune on v_mid, vctrl precharged to v_mid, the band
taken from a table by N, the pump off and the output mux parked low. It then steps through the
states below. Every wait and count window is measured in reference cycles, so each state takes the
same time at every corner.

.. list-table::
   :header-rows: 1
   :widths: 14 56 30

   * - State
     - Action
     - Budget
   * - BIAS
     - wait for the bias, the presets and the vctrl precharge
     - 32 reference cycles, 0.13 us
   * - DIVRST
     - hold the divider in reset, then release it
     - 0.02 us
   * - BAND
     - count at v_mid from the table's band, step toward the target (see Calibration)
     - 3 counts of 64 reference cycles, 0.77 us
   * - PUMP
     - count at v_lo and at v_hi, check the bracket, set the code from the difference
     - 2 counts of 128 reference cycles, 1.02 us
   * - CLOSE
     - vtune to vctrl, precharge off, pump on
     - 1 reference cycle
   * - LOCKWAIT
     - pull in, then wait for four windows of exactly 32, with a timeout that sets lol and restarts
     - pull-in plus 0.51 us
   * - LOCKED
     - watch lock and the reference
     -
   * - NOBAND
     - no band brackets the target: pump off, mux parked, noband set
     -
   * - NOREF
     - reference lost: pump off, mux parked low, restart when edges return
     -

Calibration
-----------

Counts
~~~~~~

Every count is the number of rising edges of clk_div while the reference Gray count advances by a
window of W reference cycles, 64 in BAND and 128 in PUMP. At the target frequency N * f_ref a window
holds exactly W divided edges, whatever N is. The window opens at an arbitrary phase of clk_div, so
a count can read one above the whole number of divided periods. After each change of band or of the
vtune select, the controller waits one reference cycle before it opens the next window, because
vtune settles within 1.9 ns at ss (``tests/test_preset.py``).

The counter has 10 bits and stops at 1023. No running ring can reach that in 128 reference cycles
(7.47 GHz, the top of band 0 at ff, gives 478 at N = 8), so a saturated count means that the window
never closed. The controller then goes to NOREF, never to NOBAND, although the reference watch
normally gets there first. ``cupll/calibration.py`` holds the reference arithmetic, and the
controller must give the same band, code and end state for the same counts.

Band search
~~~~~~~~~~~

BAND counts at v_mid, starting from the band in the table below. While the count lies above 64
it steps to the next slower band (band + 1), and while it lies below 64 to the next faster band
(band - 1). It stops when the count reaches or crosses 64, or when the bank ends, and keeps
whichever of the last two bands has its count nearer 64. On a tie it keeps the faster band (the
lower number), because its higher gain puts the same count error nearer v_mid. A count of exactly
64 at the start band ends the search with one count.

.. list-table::
   :header-rows: 1

   * - N
     - 8
     - 9
     - 10
     - 11
     - 12
     - 13
     - 14
     - 15
   * - start band
     - 4
     - 4
     - 3
     - 2
     - 2
     - 2
     - 1
     - 1

The table holds, for each N, the start band that needs the fewest counts at the worst of the three
corners. Over N = 8 to 15 and the three corners the search needs 1 to 3 counts, except N = 8 at ff,
which steps from band 4 to the end of the bank and needs 4. No count limit is placed on the search.
Each count beyond the third adds 0.26 us to the cold start, and the bank bounds the search at 8
counts (2.05 us). The spread of the bands over the corners, and with it the count, comes from the
ring's gain spread (DR-29 in the design review).

Bracket and code
~~~~~~~~~~~~~~~~

PUMP counts 128 reference cycles at v_lo (c_lo) and at v_hi (c_hi). The window is set by the
resolution that the code needs. The code steps the pump by 1/13 to 1/6, a half step of 3.8 to 8.3%,
and each count can be off by up to one, so the count difference D = c_hi - c_lo must be large
enough that one count stays well under the finest half step. At 128 cycles D runs from 47 to 76,
so one count is 1.3 to 2.1% of D. At 64 cycles it would be 2.6 to 4.3%, as large as the finest half
step. The longer window costs 0.51 us of the cold start.

The controller acts on the two counts as follows:

- c_lo < 128 < c_hi: the band is accepted and the code is set. Both comparisons are strict because
  a count can read one high. c_lo < 128 then proves that the ring runs below the target at v_lo,
  and c_hi > 128 that it reaches the target at v_hi.
- c_lo >= 128 and c_hi > 128: the band is too fast, and the controller steps to band + 1.
- c_hi <= 128 and c_lo < 128: the band is too slow, and the controller steps to band - 1.
- c_lo >= 128 and c_hi <= 128: the band does not tune upward, and the controller goes to NOBAND.

After a step the controller counts the new band at v_lo and v_hi once more and applies the same
rule. It goes to NOBAND when the new band fails too, in either direction, or when the step would
leave the bank (band 7 too fast, band 0 too slow). Only one step is taken, because the band search
has already placed v_mid on the nearest band, so a second failure means a gap between bands or
corrupt counts.

The code comes from D, which equals 128 * K_VCO * (v_hi - v_lo) / (N * f_ref). The loop crossover
follows I_cp * K_VCO * R1 / N, with I_cp = I_unit * (6 + code). The preset's string current is sunk
by units of the pump's own down source (the pump's ib_pre port), and the string is a resistor of
the same kind as R1, so v_hi - v_lo follows I_unit * R1 on every die and holding (6 + code) * D at a
constant P holds I_cp * K_VCO * R1 / N at its design value for every band, N and corner. The
controller needs no knowledge of ib or res_scale.

P scales with the window (P at 128 cycles is half of P at 256) and is centred on the spread of D.
Over N = 8 to 15 and the three corners of the ring runs, the band that the calibration keeps has D
from 47 (ss, N = 15) to 76 (ff, N = 13 and 15), so

P = sqrt(6 * 13 * 47 * 76) = 528,

which puts the unit count P / D at 6.95 to 11.23, 16% and 14% inside the two ends of 6 to 13. The
code is the number of k from 0 to 6 for which (2k + 13) * D <= 2 * P. This picks the unit count
6 + code nearest P / D, with halves rounded up, using only constants and one comparison per code.
The logic can hold the seven thresholds floor(2 * P / (2k + 13)), which are 81, 70, 62, 55, 50, 45
and 42:

.. list-table::
   :header-rows: 1

   * - D
     - code
     - P / D
   * - 82 and above
     - 0
     - 6.44 and below, clamped from D = 97 (P / D under 5.5)
   * - 71 to 81
     - 1
     - 6.52 to 7.44
   * - 63 to 70
     - 2
     - 7.54 to 8.38
   * - 56 to 62
     - 3
     - 8.52 to 9.43
   * - 51 to 55
     - 4
     - 9.60 to 10.35
   * - 46 to 50
     - 5
     - 10.56 to 11.48
   * - 43 to 45
     - 6
     - 11.73 to 12.28
   * - 42 and below
     - 7
     - 12.57 and above, clamped from D = 39 down (P / D of 13.5 or more)

Between D = 40 and 96 the product (6 + code) * D stays within 9.1% of P, and over the recorded
spread of 47 to 76 within 6.1%. Outside it the code stops at 0 or 7 and the calibration flags the
clamp.

Recentring P
~~~~~~~~~~~~

P must be recomputed whenever the loop filter, the pump unit or the lock range changes. Run the
ring bench at the three corners, each into its own folder, and then the loop function on the
three runs::

   for corner in tt_0v70_25c ss_0v665_125c ff_0v735_m40c; do
       CUPLL_WORKERS=2 signoff sim signoff/cupll.toml ring --corner $corner --out build/ring/$corner
   done
   python3 -m cupll.loopgain build/ring/*/spec/ring --write-product

Each ``signoff sim`` empties its output folder, so the three corners must not share one. The last
command centres P on the new spread of D, writes it and that spread into ``cupll/calibration.py``,
and prints the table of every N and corner with the new P, the start table and the figures below.
It takes about 3 s of CPU. Then copy the start table into ``START_BAND`` if it has changed, and the
thresholds and figures into this page. ``tests/test_calibration.py`` checks P against the spread
that is written beside it. The ring bench takes v_lo and v_hi from the preset, and the loop function
reads each band at v_mid from the bench's tuning curves, so its counts are those that the
controller will see.

Results
~~~~~~~

The loop function on the schematic ring bench runs at the three corners of commit 7ee9e69, whose
preset string is fed from the pump's unit chain (``CUPLL_WORKERS=2 signoff sim signoff/cupll.toml
ring --corner CORNER --out build/ring/CORNER``, 13.4, 13.9 and 17.9 CPU minutes at tt, ss and ff),
gives the figures below with P = 528. The same runs centre P on 528 again, as the runs of commit
4f0340a did before the string was moved. All are estimates from the loop function with the ring's
measured gains.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - Value
   * - closed-loop -3 dB bandwidth
     - 6.82 MHz (ss, N = 15) to 7.59 MHz (tt, N = 15)
   * - least phase margin
     - 59.2 deg (ff, N = 9 and 14)
   * - PUMP band steps
     - none in the 24 cases

The calibration bench runs the same arithmetic on short ring runs at N = 15: one transient at v_mid
for each band that BAND visits, and one at v_lo and v_hi for the band that PUMP counts. The figures
below are schematic, from ``signoff sim signoff/cupll.toml calibration --corner CORNER`` on commit
252f9f1. The CPU minutes are those of the ring runs, as the bench prints them.

.. list-table::
   :header-rows: 1

   * - Corner
     - BAND counts (band: count)
     - c_lo, c_hi
     - Band, code
     - Count time
     - CPU (min)
   * - tt_0v70_25c
     - 1: 62, 0: 76
     - 93, 155
     - 1, 3
     - 1.54 us
     - 0.86
   * - ss_0v665_125c
     - 1: 49, 0: 61
     - 99, 146
     - 0, 5
     - 1.54 us
     - 0.75
   * - ff_0v735_m40c
     - 1: 83, 2: 67, 3: 57
     - 96, 172
     - 2, 1
     - 1.79 us
     - 1.07

At tt the bench reads D = 62, one count under the loop function's 63 from the ring bench's tuning
curve, and so takes code 3 where the loop function takes code 2. D = 62.5 is the boundary of the
two codes, so the two runs differ by less than the count's own resolution.

Cold start
----------

The budget below runs from the release of the bias to the lock flag. Each state's time is fixed by
its reference cycles, except BAND, the PUMP step and the pull-in.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - State
     - Time
     - Basis
   * - BIAS
     - 0.13 us
     - 32 reference cycles
   * - DIVRST
     - 0.02 us
     - reset released on a reference edge
   * - BAND
     - 0.78 us, 1.04 us at ff for N = 8
     - 3 or 4 counts of 64 with a cycle of settling each
   * - PUMP
     - 1.03 us, 2.06 us with a band step
     - 2 counts of 128 with a cycle of settling each, twice after a step
   * - CLOSE
     - 0.004 us
     - one reference cycle
   * - LOCKWAIT
     - pull-in plus 0.51 us
     - four windows of exactly 32
   * - left for the pull-in
     - 2.52 us, 1.23 us in the worst case
     - 5 us less the rest, with 4 BAND counts and a PUMP step in the worst case

The precharge buffer's offset starts LOCKWAIT off frequency. With mismatch on the preset alone its
offset is 43.0, 40.9 and 44.7 mV at 3 sigma at tt, ss and ff (``tests/test_preset.py``, see the
Preset section of the blocks guide). Through each band's gain the loop function turns this into a
frequency error at CLOSE of up to 31% at tt, 22% at ss and 34% at ff (estimate, printed by ``python3
-m cupll.loopgain`` on the ring runs above). To pull in, the pump must move vctrl and C1 by that
offset. At ss this is about 37 pC on 910 pF, and at half of a pump current of about 150 uA it takes
about 0.5 us (estimate). The lock windows then follow once the phase has settled. The model bench,
which is not built yet, must confirm the pull-in at ss (``cupll:spec:cold_start`` in
``signoff/pending``).

Reference watch
---------------

These rules close the cases DR-6, DR-18, DR-19 and DR-20 of ``doc/design_review.rst``.

- The Gray count of reference edges is watched in every state, BIAS and DIVRST included, so a
  reference that is dead at power-up, or lost during the divider reset, raises lor.
- The divider reset is launched on a falling edge of clk_div and timed by a few flops on a ring
  clock, never released by a reference edge alone, so clk_div always returns.
- Outside LOCKED the watch is clocked by a fixed divide-by-four of the ring, and eight counts with
  no movement raise lor. At the slow corner this answers within 8 reference cycles, where five
  divided cycles would take about 8.9.
- lor is a pin of the macro, driven from the divided-clock domain, besides its bit in STATUS. The
  loss-of-reference figure is measured at that pin with ref_clk stopped.
- In LOCKED, dn still high at the falling edge of clk_div on two samples drops cp_en and raises lor,
  about 2.5 reference cycles after the last edge.

The logic bench must lose the reference in BIAS, DIVRST, BAND, PUMP, LOCKWAIT, LOCKED and bypass,
with the slow-corner model as well as the typical one, and restore it.

Logic bench
-----------

The logic bench runs the controller from ``rtl/`` inside the behavioural loop and checks the state
and outputs that each case must end in. The oscillator is ``model/vco_bands.va``, whose frequency in
each band is the parabola through the three preset levels of the parameter set, held at the ends of
the ring bench's tuning range (0.2 V to 50 mV above v_hi). Icarus runs the controller through
d_cosim, together with the divider (modulus 8 + divn, cleared by div_rst) and the testbench's
reference cuts, all in ``model/cupll_model.sv``. The PFD, the pump by code and cp_en, the preset
select with the vctrl precharge and a divide-by-four for clk_watch are XSPICE and behavioural
sources. The loop filter is the ``loopfilter`` subcircuit of the netlist that signoff supplies,
scaled to the parameter set. The reference is a 250 MHz source with 20 ps edges behind 100 ohm.

You run it with::

   CUPLL_WORKERS=2 signoff sim signoff/cupll.toml logic

The bench first runs the Icarus reset test of ``cupll/logic_reset.py``, then the cases below, two at
a time. It prints ``failures`` (failed checks), ``ref_loss_cycles`` (the worst loss, in reference
cycles from the last reference edge to lor at the pin) and ``reset_unknowns``, and writes
``logic_cases.csv`` with every case, its expected and seen end and each failed check.

Parameter sets
~~~~~~~~~~~~~~

``tests/cases/model_typical.toml``, ``model_slow.toml`` and ``model_fast.toml`` hold the model at
the three corners. The bands and preset levels come from the ring bench runs of commit f4d8749, the
pump from ``PUMP_UNIT`` in ``cupll/loopgain.py`` with current = unit * (6 + code), the filter from
``spice/loopfilter.sp`` at the corner's scales, and the reset delay from the PFD figures of the
blocks guide. The divider delay of 60 ps is an estimate, because no run records it. The bench uses
the typical and slow sets.

Cases
~~~~~

A reference cut is made by the wrapper once the controller has been in the named state for the
given number of reference cycles. The reference then holds its level (high or low, alternating from
one cut to the next) for 16 cycles and returns on a rising edge. Every loss must raise lor within 8
cycles and reach NOREF with the mux parked and the pump off before the reference returns. The
``loss`` cases chain the cuts in one run and must end locked after the last one.

.. list-table::
   :header-rows: 1
   :widths: 16 38 26 20

   * - Case
     - Start
     - End state and outputs
     - Last passed
   * - cold_n8, cold_n11, cold_n15
     - power-up and a cold start at N = 8, 11 and 15, locked with clk_div 1 ns after, at and 1 ns
       before the reference (DR-9)
     - LOCKED, lock, calibrated, mux on the PLL, states in order, divn = N - 8
     - e277b43
   * - cold_n11 writes
     - in LOCKED, writes to DIVN, BAND, CODE and the manual bit, then STATUS read
     - LOCKED, STATUS bit 6 set, divn unchanged
     - e277b43
   * - noband
     - cold start at N = 15 with every band at half frequency
     - NOBAND, noband, mux parked, pump off
     - e277b43
   * - off_target
     - manual mode, ring held 2% above N * f_ref (DR-17)
     - LOCKWAIT, lock never raised
     - e277b43
   * - lockwait_timeout
     - manual mode, band 7 at N = 15, which cannot reach 3.75 GHz (DR-13)
     - LOCKWAIT, lol, error, mux parked
     - e277b43
   * - loss_bypass_typical, loss_bypass_slow
     - bypass, reference cut in BIAS (DR-20)
     - NOREF with the mux parked during the cut, then BIAS with the mux on the reference
     - e277b43
   * - loss_typical (N = 15)
     - reference dead at power-up, then cut in BIAS, DIVRST, BAND, PUMP, LOCKWAIT and LOCKED
       (DR-6, DR-18, DR-19)
     - NOREF in each cut, LOCKED at the end
     - e277b43
   * - loss_slow (N = 8)
     - as loss_typical with the slow set (DR-20)
     - NOREF in each cut, LOCKED at the end
     - listed miss, see below

Results
~~~~~~~

The figures below are from the model, made by ``CUPLL_WORKERS=2 signoff sim signoff/cupll.toml
logic`` on commit e277b43. The bench took 1.44 CPU minutes as it prints them (1.46 by ``time``,
50 s of wall time).

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 1
   * - ref_loss_cycles
     - 6.85 (slow set, BIAS)
   * - reset_unknowns
     - 0
   * - lock flag after power-up, typical set
     - 2.31 us (N = 8), 2.31 us (N = 11), 2.43 us (N = 15)

.. list-table:: Loss of reference, cycles from the last reference edge to lor
   :header-rows: 1

   * - Loss
     - typical, N = 15
     - slow, N = 8
   * - dead at power-up (from the reset release)
     - 2.64
     - 3.21
   * - BIAS
     - 2.86
     - 6.85
   * - DIVRST
     - 2.77
     - 6.68
   * - BAND
     - 2.84
     - 6.38
   * - PUMP
     - 3.78
     - 6.84
   * - LOCKWAIT
     - 2.84
     - 5.54
   * - LOCKED
     - 2.56
     - 2.58
   * - bypass
     - 2.96
     - 6.58

Outside LOCKED the watch counts eight edges of clk_watch, so its answer follows the ring. The slow
set at N = 8 runs the ring near 1.6 GHz at v_mid and takes 5.5 to 6.9 cycles, against 2.6 to 3.8
with the typical set at N = 15.

The one failed check is the DIVRST cut of the slow set. lor rises after 6.68 cycles and the mux
stays parked, but the controller stays in DIVRST until the reference returns, because the divider
reset is released by the ring only after 32 edges of clk_watch (about 81 ns here), which is longer
than the 16-cycle cut. It then leaves for BAND and locks at the end of the run.

The planted fault ``tests/faults/ctrl_lock_window.patch`` lets a lock window pass at 31 or 33. On a
copy of commit e277b43 with the patch applied, the same command reports 2 failed checks (1.23 CPU
minutes). off_target raises lock twice, and the DIVRST check above fails as before.
