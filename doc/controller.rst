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
     - count at v_lo and v_hi, check the bracket, set the code from their difference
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
