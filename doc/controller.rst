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
states below.

.. list-table::
   :header-rows: 1

   * - State
     - Action
     - Budget
   * - BIAS
     - wait for the bias, the presets and the vctrl precharge
     - 32 reference cycles
   * - DIVRST
     - hold the divider in reset, then release it
     - 0.02 us
   * - BAND
     - count at v_mid from the table's band, step toward the target
     - 3 counts of 64 reference cycles
   * - PUMP
     - count at v_lo and v_hi, check the bracket, set the code from their difference (see
       Calibration)
     - 2 counts of 256 reference cycles
   * - CLOSE
     - vtune to vctrl, precharge off, pump on
     -
   * - LOCKWAIT
     - wait for four windows of exactly 32, with a timeout that sets lol and restarts
     - 0.8 us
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

Every count is the number of rising edges of clk_div while the reference Gray count advances by a
window of W reference cycles (64 in BAND, 256 in PUMP). At the target frequency N * f_ref a window
therefore holds exactly W divided edges, whatever N is. The counter has 10 bits and stops at 1023.
The window opens at an arbitrary phase of clk_div, so a count can read one above the whole number of
divided periods. ``cupll/calibration.py`` holds the reference arithmetic, and the controller must
give the same band and code for the same counts.

The band search starts from the band in the table below and steps toward the target, to the next
slower band (band + 1) while the count at v_mid lies above W and to the next faster band while it
lies below. It stops when the count crosses W or the bank ends, and it keeps whichever of the last
two bands has its v_mid count nearer W, the earlier one on a tie. The reference arithmetic steers
on c_lo + c_hi against 2 * 256 in place of the v_mid count, because v_mid lies halfway between v_lo
and v_hi and the tuning is linear over the lock range. The table holds the band whose
lock range is centred nearest N * 250 MHz in the ring bench at tt_0v70_25c.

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
     - 6
     - 5
     - 4
     - 3
     - 3
     - 2
     - 2
     - 1

In PUMP the controller counts 256 reference cycles at v_lo (c_lo) and at v_hi (c_hi). The band is
accepted only when c_lo < 256 < c_hi. The strict comparisons are needed because a count can read one
high. Otherwise the controller goes to NOBAND and keeps no band, so a band that does not tune upward
(c_hi <= c_lo) ends there too.

The code comes from D = c_hi - c_lo, which equals 256 * K_VCO * (v_hi - v_lo) / (N * f_ref). The
loop crossover follows I_cp * K_VCO * R1 / N, with I_cp = I_unit * (6 + code) and I_unit = 11/6 of
ib. The preset makes v_hi - v_lo from the same ib through a resistor of the same kind as R1, so
holding (6 + code) * D at a constant P holds I_cp * K_VCO * R1 / N at its design value for every
band, N and corner, and the controller needs no knowledge of ib or res_scale.

P is centred on the spread of D. Over N = 8 to 15 and the three corners of the ring run, the band
that the search keeps has D from 94 (ss, N = 15) to 152 (ff, N = 13 and 15), so

P = sqrt(6 * 13 * 94 * 152) = 1056,

which puts the unit count P / D at 6.95 to 11.23, 16% and 14% inside the two ends of 6 to 13. The
code is the number of k from 0 to 6 for which (2k + 13) * D <= 2 * P. This picks the unit count
6 + code nearest P / D, with halves rounded up, using only constants and one comparison per code.
The logic can hold the seven thresholds floor(2 * P / (2k + 13)) instead:

.. list-table::
   :header-rows: 1

   * - D
     - code
     - 6 + code against P / D
   * - 163 and above
     - 0
     - 6.5 and below, clamped from D = 193 (P / D under 5.5)
   * - 141 to 162
     - 1
     - 6.5 to 7.5
   * - 125 to 140
     - 2
     - 7.5 to 8.5
   * - 112 to 124
     - 3
     - 8.5 to 9.4
   * - 101 to 111
     - 4
     - 9.5 to 10.5
   * - 92 to 100
     - 5
     - 10.6 to 11.5
   * - 85 to 91
     - 6
     - 11.6 to 12.4
   * - 84 and below
     - 7
     - 12.6 and above, clamped from D = 78 down (P / D of 13.5 or more)

Between D = 79 and 192 the loop gain stays within 8% of the design. Outside it the code stops at 0
or 7. P must be recomputed whenever the loop filter, the pump unit or the lock range changes. You
do this with ``python3 -m cupll.loopgain RING``, where RING is a folder that holds the three
corners of a ring bench run (``build/signoff/cupll/spec/ring``). The ring bench takes v_lo and v_hi
from the preset, so its counts are those that the controller will see. The sizing is described
under Loop filter in Preset, pump, PFD, loop filter and output mux.

With the ring runs of the commit that set P = 1056 (schematic, ``signoff sim
signoff/cupll.toml ring --corner CORNER``), the rule gives closed-loop bandwidths from 6.64 MHz
(ss, N = 14) to 7.89 MHz (ff, N = 14) and at least 59.2 deg of phase margin (ff, N = 9), all
estimates from the loop function.

Calibration at N = 15, from the calibration step of ``signoff sim signoff/cupll.toml loop --corner
CORNER``, schematic ring runs at the preset's v_lo and v_hi turned into counts. The runs took 0.88
to 1.60 CPU minutes a corner. The code column applies P = 1056 to the counts, and the bandwidth
column is an estimate from ``python3 -m cupll.loopgain`` for that code.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bands counted
     - c_lo, c_hi
     - Band, code
     - Closed-loop -3 dB (estimate)
   * - tt_0v70_25c
     - 1, 0
     - 187, 311
     - 1, 3
     - 7.59 MHz
   * - ss_0v665_125c
     - 1, 0
     - 198, 292
     - 0, 5
     - 6.82 MHz
   * - ff_0v735_m40c
     - 1, 2, 3
     - 193, 344
     - 2, 1
     - 7.47 MHz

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
