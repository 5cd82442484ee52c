Controller
==========

The controller is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``cupll_ctrl``
at the top. It settles the bias, resets the divider, finds the band by counting, sets the pump code,
closes the loop and then watches lock and the reference. The main logic runs on the divided clock
clk_div, which the architecture constrains to a 1.0 ns period. The register port, a 10-bit Gray
counter of reference edges and the flop that releases the divider reset run on ref_clk. The
reference watch runs on clk_watch, the ring divided by two in a divider of its own, which runs
whenever the ring runs.

Every wait and count window is measured in reference cycles on the Gray count, so each state takes
the same time at every corner. clk_div samples the Gray count on its falling edge, half a period
from the aligned edges, so a locked loop reads exactly 32 in a window of 32.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 22 8 8 62

   * - Port
     - Dir
     - Width
     - Meaning
   * - rst_n
     - in
     - 1
     - power-on reset, asynchronous, active low
   * - ref_clk
     - in
     - 1
     - 250 MHz reference
   * - clk_div
     - in
     - 1
     - divided ring clock, main domain
   * - clk_watch
     - in
     - 1
     - ring divided by two by the watch divider, clocks the reference watch
   * - dn
     - in
     - 1
     - PFD down output from the macro, sampled on the falling edge of clk_div in LOCKED
   * - cfg_we, cfg_addr, cfg_wdata
     - in
     - 1, 3, 8
     - register write strobe, address and data, ref_clk domain
   * - cfg_rdata
     - out
     - 8
     - read data of the register at cfg_addr
   * - bias_en
     - out
     - 1
     - bias on, from a flop on ref_clk that is low in reset and rises on the third reference
       edge after rst_n, then stays high until the next reset
   * - band
     - out
     - 3
     - oscillator band, 0 fastest and 7 slowest
   * - code
     - out
     - 3
     - pump code, current = unit * (6 + code)
   * - cp_en
     - out
     - 1
     - pump on
   * - sel_lo, sel_mid, sel_hi, sel_loop
     - out
     - 1 each
     - vtune on v_lo, v_mid, v_hi or vctrl, one-hot
   * - pre_en
     - out
     - 1
     - vctrl precharged to v_mid
   * - div_rst
     - out
     - 1
     - divider reset
   * - divn
     - out
     - 3
     - N - 8, to the divider's p[2:0]
   * - sel_pll, sel_ref
     - out
     - 1 each
     - output mux selects, both low parks clk_out low
   * - dead_pll, dead_ref
     - out
     - 1 each
     - dead-clock flags that clear the mux enables asynchronously
   * - lock, lol, lor, noband, calibrated, error
     - out
     - 1 each
     - status pins, also in STATUS
   * - state
     - out
     - 4
     - sequencer state, coded as in the table below

Sequence
--------

After rst_n every flop is in its reset state: the sequencer sits in BIAS with the bias off, vtune
on v_mid, vctrl precharged, the band taken from the start table by N, the pump off and the output
mux parked low. bias_en rises on the third reference edge after rst_n is released, so the bias
starts on a steady supply, and it stays high until the next reset because the reference watch runs
from the ring. A cold start is three steps: release rst_n, write DIVN, and write CTRL with enable
set.

.. list-table::
   :header-rows: 1
   :widths: 14 6 36 44

   * - State
     - Code
     - Action
     - Ends
   * - BIAS
     - 0
     - bias on from the third reference edge, vtune on v_mid, vctrl precharged, pump off, band
       from the start table
     - after 128 reference cycles in the state, once enable is set, bypass is clear and the last
       divider reset has been acknowledged away; goes to DIVRST
   * - DIVRST
     - 1
     - divider held in reset, then released
     - on the synchronised release; goes to BAND, or to CLOSE in manual mode
   * - BAND
     - 2
     - counts of 64 reference cycles at v_mid, stepping the band toward the target
     - when the search keeps a band; goes to PUMP
   * - PUMP
     - 3
     - counts of 128 reference cycles at v_lo and at v_hi, bracket check, code from the difference
     - goes to CLOSE with the band and code, or to NOBAND
   * - CLOSE
     - 4
     - vtune on vctrl, precharge off, pump on
     - after one reference cycle; goes to LOCKWAIT
   * - LOCKWAIT
     - 5
     - back-to-back windows of 32 reference cycles
     - on four windows in a row of exactly 32, to LOCKED; after 512 reference cycles (2.05 us)
       sets lol and restarts in BIAS, or in manual mode sets error and stays
   * - LOCKED
     - 6
     - mux on the PLL, lock set, windows of 32 go on
     - any window that differs sets lol, clears lock and returns to LOCKWAIT
   * - NOBAND
     - 7
     - no band brackets the target: pump off, vtune on v_mid, mux parked, noband set
     - only when enable is cleared or the reference is lost
   * - NOREF
     - 8
     - reference lost: pump off, vtune on v_mid, vctrl precharged, mux parked low
     - when the watch sees edges again and the Gray count has moved by two; goes to BIAS

The BIAS wait of 128 reference cycles (0.512 us) holds the divider reset back until the bias and the
V-to-I have settled. In the bias and V-to-I start-up bench, vswing and the fixed currents come within
1% at most 0.097 us after bias_en rises, at ss (schematic, from the command
``signoff sim signoff/cupll.toml startup --corner ss_0v665_125c`` on commit 41c75ec).

Once the bias is on, a lost reference sends the sequencer to NOREF from every state, BIAS included.
With the reference dead at power-up the bias stays off, so neither clk_div nor clk_watch runs. You
then see the sequencer in BIAS with bias_en low, lor set because the reference has not been seen,
the mux parked low and the pump off. When the reference starts, bias_en rises on its third edge and
lor falls with it, and the cold start begins once CTRL is written.

A count window that fills its counter (1023) without the reference moving by its span also ends in
NOREF, never in NOBAND. Clearing enable returns every state but NOREF to BIAS and clears lol,
noband, calibrated and error.

Every window opens only after the Gray count has moved by two since the last change of band or of
the vtune select, which gives at least one whole reference cycle of settling. Each count is the
number of rising edges of clk_div while the Gray count advances by the span.

The LOCKWAIT timeout of 512 reference cycles covers the pull-in, about 0.5 us at ss (estimate), and
the four windows of 0.51 us with 1 us to spare. A timeout therefore means that the loop did not
lock, and the restart recalibrates from BIAS.

The controls that each state drives are registered, one clk_div cycle after the state:

.. list-table::
   :header-rows: 1

   * - State
     - vtune
     - pre_en
     - cp_en
     - Mux
   * - BIAS, DIVRST, BAND, NOBAND, NOREF
     - v_mid
     - 1
     - 0
     - parked, or sel_ref in BIAS with bypass
   * - PUMP
     - v_lo, then v_hi
     - 1
     - 0
     - parked
   * - CLOSE, LOCKWAIT
     - vctrl
     - 0
     - 1
     - parked
   * - LOCKED
     - vctrl
     - 0
     - 1
     - sel_pll

Manual mode
~~~~~~~~~~~

With the manual bit set, the band and code come from the BAND and CODE registers and the sequencer
goes from DIVRST straight to CLOSE. calibrated stays low. A LOCKWAIT timeout sets lol and error,
and the sequencer stays in LOCKWAIT with the pump on, so you can read the flags and try another
band or code after clearing enable.

Bypass
~~~~~~

With the bypass bit set, the sequencer is held in BIAS and sel_ref passes the reference to clk_out.
The ring keeps running at v_mid of the start band, so the watch keeps its clock. A dead reference
still raises lor, which parks the mux through dead_ref and sends the sequencer to NOREF. It returns
to BIAS and the reference when the edges come back. Clearing bypass with enable set starts a cold
start from BIAS.

Divider reset
~~~~~~~~~~~~~

div_rst is launched by a flop on the falling edge of clk_div, when the retimed clock is already low,
so no pulse is cut. A register clocked by clk_div cannot end a reset that stops clk_div, so the
release comes from two other flops:

- a reference-domain flop on the third reference edge after the launch, which aligns the divided
  clock to the reference;
- a fallback after 64 edges of clk_watch (128 ring periods), or at once when the watch has flagged
  the reference, so that clk_div returns even with no reference.

The fallback must come after the reference's release, or it would end a reset that the reference
was about to align. At the fastest ring that DIVRST sees, band 1 at v_mid (4.93 GHz in the fast
parameter set), 128 ring periods last 26 ns, against at most three reference cycles (12 ns) for the
reference's release.

div_rst is the launch flop gated by the two release flops. Each side of this handshake changes only
while the other is steady, so the gate cannot glitch. The sequencer leaves DIVRST when the release
reaches it through a two-flop synchroniser, and the launch and release flops clear in turn.

Registers
---------

The register port is synchronous to ref_clk. cfg_rdata is the register at cfg_addr, combinationally.
DIVN, BAND, CODE and the manual bit are written only while enable is low. A write to any of them
while enable is high is ignored and sets STATUS bit 6 (ignored), which clears when CTRL is written
with enable low. Because these settings cannot change while enable is high, they cross into the
clk_div domain without synchronisers, and the sequencer reads them only after the synchronised
enable.

.. list-table::
   :header-rows: 1
   :widths: 14 8 10 14 54

   * - Register
     - Address
     - Bits
     - Reset
     - Use
   * - CTRL
     - 0
     - 0
     - 0
     - enable, starts the sequence
   * -
     -
     - 1
     - 0
     - manual, band and code from BAND and CODE
   * -
     -
     - 2
     - 0
     - bypass, reference to clk_out
   * - DIVN
     - 1
     - 2:0
     - 7 (N = 15)
     - N - 8
   * - BAND
     - 2
     - 2:0
     - 0
     - manual band; reads back the band output
   * - CODE
     - 3
     - 2:0
     - 0
     - manual code; reads back the code output
   * - STATUS
     - 4
     - 0
     - 0
     - lock
   * -
     -
     - 1
     - 0
     - lol
   * -
     -
     - 2
     - 0
     - lor
   * -
     -
     - 3
     - 0
     - noband
   * -
     -
     - 4
     - 0
     - calibrated
   * -
     -
     - 5
     - 0
     - error
   * -
     -
     - 6
     - 0
     - ignored, a refused write
   * -
     -
     - 7
     - 0
     - clamped, the calibrated code is at an end of its range

Writes to STATUS and to addresses 5 to 7 have no effect, and those addresses read 0. The STATUS
bits and the read-back band and code pass two-flop synchronisers into the reference domain, so
read BAND and CODE after calibrated is set, when they no longer change.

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

P scales with the window (P at 128 cycles is half of P at 256). It is chosen on the model bench
runs of the three corners, as the product that leaves the widest margin to both bandwidth rows with
the calibrated pump current 3 sigma off (the Choosing P section of the model guide). On the runs
of commit 5753c6f that is

P = 560,

which gives 6.05 to 9.60 MHz with the pump current 3 sigma low and high (model). The code is the
number of k from 0 to 6 for which (2k + 13) * D <= 2 * P. This picks the unit count 6 + code
nearest P / D, with halves rounded up, using only constants and one comparison per code. The logic
can hold the seven thresholds floor(2 * P / (2k + 13)), which are 86, 74, 65, 58, 53, 48 and 44:

.. list-table::
   :header-rows: 1

   * - D
     - code
     - P / D
   * - 87 and above
     - 0
     - 6.44 and below, clamped from D = 102 (P / D under 5.5)
   * - 75 to 86
     - 1
     - 6.51 to 7.47
   * - 66 to 74
     - 2
     - 7.57 to 8.48
   * - 59 to 65
     - 3
     - 8.62 to 9.49
   * - 54 to 58
     - 4
     - 9.66 to 10.37
   * - 49 to 53
     - 5
     - 10.57 to 11.43
   * - 45 to 48
     - 6
     - 11.67 to 12.44
   * - 44 and below
     - 7
     - 12.73 and above, clamped from D = 41 down (P / D of 13.66 or more)

Over the accepted pairs of those runs D runs from 43 to 99, and the product (6 + code) * D stays
within 7.5% of P. Note that this spread is wider than the unit range of 6 to 13, so the lowest
bandwidth (ss) already takes code 7 and the highest (ff) code 0. A die whose D lies a few percent
beyond those cases clamps, the calibration flags it, and its pump current keeps its raw spread.

Recentring P
~~~~~~~~~~~~

P must be recomputed whenever the loop filter, the pump unit or the lock range changes. Run the
model bench at the three corners, each into its own folder, and then the loop function on the
three runs::

   for corner in tt_0v70_25c ss_0v665_125c ff_0v735_m40c; do
       signoff sim signoff/cupll.toml model --corner $corner --out build/model_runs/$corner
   done
   python3 -m cupll.loopgain build/model_runs/*/spec/model --model --write-product

Each ``signoff sim`` empties its output folder, so the three corners must not share one. The last
command writes P and its 3-sigma bandwidths into ``cupll/calibration.py`` and takes about 4 s of
CPU. Then set the ``Product`` parameter of ``rtl/ctrl_pumpcal.sv`` to the same value, and copy the
thresholds into this page. The start table is still printed by ``python3 -m cupll.loopgain`` on
the ring bench runs (``build/ring/*/spec/ring``). Copy it into ``START_BAND`` if it has changed.

Results
~~~~~~~

The loop function on the schematic ring bench runs at the three corners of commit 7ee9e69, whose
preset string is fed from the pump's unit chain (``CUPLL_WORKERS=2 signoff sim signoff/cupll.toml
ring --corner CORNER --out build/ring/CORNER``, 13.4, 13.9 and 17.9 CPU minutes at tt, ss and ff),
gives the figures below with P = 528. The same runs centre P on 528 again, as the runs of commit
4f0340a did before the string was moved. All are estimates from the loop function with the ring's
measured gains. They predate P = 560, whose figures at every corner are those of the
model bench (the Results section of the model guide).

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

The budget below runs from the rise of bias_en to the lock flag. Each state's time is fixed by
its reference cycles, except BAND, the PUMP step and the pull-in.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - State
     - Time
     - Basis
   * - BIAS
     - 0.51 us
     - 128 reference cycles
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
     - 2.14 us, 0.85 us in the worst case
     - 5 us less the rest, with 4 BAND counts and a PUMP step in the worst case

The precharge buffer's offset starts LOCKWAIT off frequency. With mismatch on the preset alone its
offset is 43.0, 40.9 and 44.7 mV at 3 sigma at tt, ss and ff (``tests/test_preset.py``, see the
Preset section of the blocks guide). Through each band's gain the loop function turns this into a
frequency error at CLOSE of up to 31% at tt, 22% at ss and 34% at ff (estimate, printed by ``python3
-m cupll.loopgain`` on the ring runs above). To pull in, the pump must move vctrl and C1 by that
offset. At ss this is about 37 pC on 910 pF, and at half of a pump current of about 150 uA it takes
about 0.5 us (estimate). The lock windows then follow once the phase has settled. The model bench
starts every cold start from this offset. At ss the pull-in takes two to three lock windows, 0.26 to
0.38 us, and the cold start ends within 2.98 us (the Cold start section of the model bench guide,
commit 6d4a3fa). That run had a BIAS wait of 32 reference cycles, and the present wait adds
0.384 us.

Reference watch
---------------

The watch covers the cases DR-6, DR-18, DR-19, DR-20 and DR-41 of the design review.

- A toggle flop on ref_clk changes on every reference edge. The watch samples it on clk_watch
  through two flops and shifts a one into a 12-bit thermometer register on every clk_watch edge
  with no change, so its last bit raises lor after 12 edges. A thermometer in place of a counter
  leaves one gate before each flop, because clk_watch runs at up to 2.6 GHz in a cold start. The
  watch runs in every state once the bias is on, BIAS and DIVRST included, and is the only check
  outside LOCKED.
- In LOCKED, dn still high at the falling edge of clk_div on two samples raises lor and drops cp_en
  at once, about 2.5 reference cycles after the last edge.
- lor is the OR of the watch's flag, the dn check and bias_en inverted. The first two come from
  ring clocks, so lor rises with ref_clk stopped. The third holds lor until the reference has been
  seen, because no ring clock runs before the bias starts. dead_ref is lor, and parks the mux low.
  The sequencer takes the watch's flag through a two-flop synchroniser into clk_div and goes to
  NOREF.
- dead_pll is raised by the same kind of check on ref_clk when clk_div has not moved for eight
  reference cycles.

The watch flags within 16 clk_watch periods of the last edge: up to three for the synchroniser with
a metastable first sample, one to see the change and twelve for the count. That is 32 ring periods,
so it meets 8 reference cycles while the ring gives at least 32 periods in them (1.0 GHz on
average). It must also not flag a running reference. Eleven clk_watch periods must then span a
reference period, the twelfth being lost to synchroniser jitter, which holds while the ring runs
below 5.5 GHz.

``python3 -m cupll.watch_bounds`` checks both bounds against the model's three parameter sets. It
runs the calibration function at N = 8 to 15 and takes every ring that a cold start reaches: BAND
at v_mid in each band that it counts, PUMP at v_lo and v_hi, and the start of LOCKWAIT from the
precharge buffer's 3-sigma offset on either side of v_mid. The pump runs in LOCKWAIT, and a lost
reference leaves dn high, so for those rings the script drains vctrl through the loop filter with
the down current of the calibrated code and counts the ring periods over the 8 reference cycles.
The figures below are from the model's parameter sets, made by that command on commit 1ff8a27,
with the codes of P = 560.

.. list-table::
   :header-rows: 1
   :widths: 12 26 36 26

   * - Set
     - Slowest, pump off (ring periods in 8 cycles)
     - Slowest, drained (ring periods in 8 cycles)
     - Fastest
   * - typical
     - PUMP, band 4 at v_lo, N = 8: 47.8
     - LOCKWAIT, band 4 from v_mid - 43.0 mV, N = 8: 1.449 GHz, drained to 1.155 GHz: 38.8
     - LOCKWAIT, band 1 from v_mid + 43.0 mV, N = 15: 4.659 GHz
   * - slow
     - PUMP, band 3 at v_lo, N = 8: 49.8
     - LOCKWAIT, band 3 from v_mid - 40.9 mV, N = 8: 1.546 GHz, drained to 1.296 GHz: 42.7
     - LOCKWAIT, band 0 from v_mid + 40.9 mV, N = 15: 4.282 GHz
   * - fast
     - PUMP, band 7 at v_lo, N = 8: 45.7
     - LOCKWAIT, band 7 from v_mid - 44.7 mV, N = 8: 1.351 GHz, drained to 0.998 GHz: 34.2
     - LOCKWAIT, band 2 from v_mid + 44.7 mV, N = 15: 5.238 GHz

Both bounds are set by the fast set. The slow margin is 7.0% (34.2 ring periods against 32) and
the fast margin 5.0% (5.238 GHz against 5.5 GHz). The script prints them as ``slow_margin_pct`` and
``fast_margin_pct`` and fails on a missing or garbled parameter set. The ring stays within the
bounds in every state of a normal cold start, but a manual band can leave them.

The sequence tests run the RTL in Icarus around a behavioural ring with the typical ring bench's
frequencies, an ideal loop and a simple PFD (``python3 -m pytest -s tests/test_rtl_sequence.py`` on
commit 7f3e40a, 7.1 CPU seconds for the whole file). They are not the model, and the model's
figures come from the logic bench. The reference stops 0 to 500 ns after the state is entered:

.. list-table::
   :header-rows: 1

   * - Reference lost in
     - N
     - lor after the last edge (reference cycles)
   * - BIAS
     - 15
     - 1.91
   * - DIVRST
     - 15
     - 1.96
   * - BAND
     - 15
     - 2.05
   * - PUMP
     - 15
     - 2.72
   * - PUMP (v_lo, 1.49 GHz of ring)
     - 8
     - 4.85
   * - LOCKWAIT
     - 15
     - 3.01
   * - LOCKED, stopped high or low
     - 15
     - 1.92

In every case the sequencer goes to NOREF and locks again after the reference returns. With the
reference lost in DIVRST, NOREF follows the fallback release of the divider reset. With the
reference dead at power-up the sequencer stays in BIAS with lor set and the mux parked, and
bias_en rises within four reference cycles once the reference starts.

RTL files
---------

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - File
     - Contents
   * - ``rtl/cupll_ctrl.sv``
     - top: clock domains, reset synchronisers, the bias_en flop, the clk_div activity check, cp_en
   * - ``rtl/ctrl_sequencer.sv``
     - states, start band table, timeouts, flags and the registered controls
   * - ``rtl/ctrl_calibrate.sv``
     - band search and PUMP bracket steps, the same rule as ``cupll/calibration.py``
   * - ``rtl/ctrl_pumpcal.sv``
     - bracket verdict, code and clamp from the v_lo and v_hi counts, combinational
   * - ``rtl/ctrl_window.sv``
     - Gray count sampled on the falling edge of clk_div, settling and count windows
   * - ``rtl/ctrl_refcount.sv``
     - Gray counter of reference edges and the watch toggle
   * - ``rtl/ctrl_lockdet.sv``
     - four windows of exactly 32 for lock, and the miss of any other
   * - ``rtl/ctrl_watchdog.sv``
     - reference watch on clk_watch (limit 12), the dn check in LOCKED, and lor
   * - ``rtl/ctrl_activity.sv``
     - clock activity check as a thermometer register, used by the watch and for dead_pll
   * - ``rtl/ctrl_divreset.sv``
     - divider reset launch, release and acknowledge
   * - ``rtl/ctrl_regs.sv``
     - register block
   * - ``rtl/ctrl_sync.sv``, ``rtl/ctrl_reset_sync.sv``
     - two-flop synchroniser and reset synchroniser

The pump rule holds P = 560 as a parameter of ``ctrl_pumpcal``, the value that ``python3 -m
cupll.loopgain MODEL --model --write-product`` chose on the model bench runs and wrote into
``cupll/calibration.py``. When you recentre P, set the parameter too, because
``tests/test_rtl_calibration.py`` compares the RTL with the calibration function and fails until
they agree.

In an event-driven simulator an asynchronous reset acts only on an edge of rst_n. If your testbench
or co-simulation starts with rst_n low at time zero, drive it high first and then low, or the flops
of a domain whose clock is stopped stay unknown.

Checks
------

``make lint`` reads ``rtl/`` with Verilator (``--lint-only -Wall``) and with Yosys (``read_slang``,
``hierarchy -check``, ``synth`` and ``check -assert``), and fails on any warning. ``make test``
runs it before pytest. The tests are:

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Test
     - Checks
   * - ``tests/test_logic_reset.py``
     - the Icarus reset test (``benches/logic_reset_tb.sv``) with both clocks running and with
       ref_clk stopped high and low, a copy with one output left unreset, a missing tool and a
       garbled log
   * - ``tests/test_rtl_calibration.py``
     - ``ctrl_pumpcal`` over 50,625 count pairs from 0 to 1023 and ``ctrl_calibrate`` over 329
       count tables, against ``bracket_step``, ``pump_code`` and ``calibrate_counts``
   * - ``tests/test_rtl_sequence.py``
     - cold starts, lock at three phases, reference loss in every state, the reference dead at
       power-up, 2% off frequency (no lock), the manual timeout, NOBAND, refused writes and the
       start band table
   * - ``tests/test_watch_bounds.py``
     - the watch bounds script: known detection and top rates, the drain of vctrl against its
       closed form, the worst ring and set taken in either order, the margins of the three sets,
       and missing or garbled sets
   * - ``tests/test_macro_pins.py``
     - every controller port that faces the macro has its pins on ``spice/cupll.sp``, and a
       missing pin or a garbled netlist fails

``python3 -m cupll.logic_reset`` runs the reset test alone and prints ``reset_unknowns = N``, the
number of outputs left unknown after reset.

Logic bench
-----------

The logic bench runs the controller from ``rtl/`` inside the behavioural loop and checks the state
and outputs that each case must end in. The oscillator is ``model/vco_bands.va``, whose frequency in
each band is the parabola through the three preset levels of the parameter set, held at the ends of
the ring bench's tuning range (0.2 V to 50 mV above v_hi). Icarus runs the controller through
d_cosim, together with the divider (modulus 8 + divn, cleared by div_rst) and the testbench's
reference cuts, all in ``model/cupll_model.sv``. The wrapper passes the ring and clk_watch only
while bias_en is high, so no divided clock runs before the bias starts. The PFD, the pump by code
and cp_en, the preset select with the vctrl precharge and a divide-by-two for clk_watch are XSPICE
and behavioural sources. The deck applies the cuts to the PFD's reference itself, from two hold
flags of the wrapper, because d_cosim can drop an output that follows another by a few ps. The
loop filter is the ``loopfilter`` subcircuit of the netlist that signoff supplies, scaled to the
parameter set. The reference is a 250 MHz source with 20 ps edges behind 100 ohm.

You run it with::

   signoff sim signoff/cupll.toml logic

The bench first runs the Icarus reset test of ``cupll/logic_reset.py``, then the cases below, two at
a time (set ``CUPLL_WORKERS`` for another number). It prints each loss figure, then ``failures``
(failed checks), ``ref_loss_cycles`` (the worst loss, in reference cycles from the last reference
edge to lor at the pin) and ``reset_unknowns``. It writes ``logic_cases.csv`` with every case, its
expected and seen end, the figure of each loss and each failed check.

Parameter sets
~~~~~~~~~~~~~~

``tests/cases/model_typical.toml``, ``model_slow.toml`` and ``model_fast.toml`` hold the model at
the three corners. The bands and preset levels come from the ring bench runs of commit f4d8749, the
pump from ``PUMP_UNIT`` in ``cupll/loopgain.py`` with current = unit * (6 + code), the filter from
``spice/loopfilter.sp`` at the corner's scales, and the reset delay from the PFD figures of the
blocks guide. The divider delay of 60 ps is an estimate, because no run records it. The bench uses
all three sets.

Cases
~~~~~

A reference cut is made by the wrapper once the controller has been in the named state for the
given number of reference cycles. The reference then holds its level (high or low, alternating from
one cut to the next) for 16 cycles and returns on a rising edge. Every loss must raise lor within 8
cycles and reach NOREF with the mux parked and the pump off before the reference returns. The
``loss`` cases chain the cuts in one run and must end locked after the last one. With the reference
dead at power-up, the case must instead stay in BIAS with bias_en low, no clk_div edge, lor set, the
mux parked and the pump off until the reference starts.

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
     - c36ee5e
   * - cold_n8_fast
     - power-up and a cold start at N = 8 with the fast set, whose band search runs to the end of
       the bank
     - LOCKED, lock, calibrated, mux on the PLL
     - c36ee5e
   * - cold_n11 writes
     - in LOCKED, writes to DIVN, BAND, CODE and the manual bit, then STATUS read
     - LOCKED, STATUS bit 6 set, divn unchanged
     - c36ee5e
   * - noband
     - cold start at N = 15 with every band at half frequency
     - NOBAND, noband, mux parked, pump off
     - c36ee5e
   * - off_target
     - manual mode, ring held 2% above N * f_ref (DR-17)
     - LOCKWAIT, lock never raised
     - c36ee5e
   * - lockwait_timeout
     - manual mode, band 7 at N = 15, which cannot reach 3.75 GHz (DR-13)
     - LOCKWAIT, lol, error, mux parked
     - c36ee5e
   * - loss_bypass_typical, loss_bypass_slow
     - bypass, reference cut in BIAS (DR-20)
     - NOREF with the mux parked during the cut, then BIAS with the mux on the reference
     - c36ee5e
   * - loss_typical (N = 15)
     - reference dead at power-up, then cut in BIAS, DIVRST, BAND, PUMP, LOCKWAIT and LOCKED
       (DR-6, DR-18, DR-19, DR-40)
     - BIAS with the bias off until the reference starts, NOREF in each cut, LOCKED at the end
     - c36ee5e
   * - loss_slow (N = 8)
     - as loss_typical with the slow set (DR-20)
     - as loss_typical
     - c36ee5e
   * - loss_n8_typical, loss_n8_slow, loss_n8_fast
     - N = 8 with vctrl precharged to v_mid less the set's 3-sigma offset (43.0, 40.9 and 44.7 mV),
       cut high and then low 40 cycles into PUMP, in its v_lo count, and high and then low at the
       start of LOCKWAIT, where dn sticks high and the pump drains vctrl (DR-41)
     - NOREF in each cut, LOCKED at the end
     - c36ee5e

Results
~~~~~~~

The figures below are from the model, made by ``signoff sim signoff/cupll.toml logic`` (two runs at
a time) on commit c36ee5e. The bench took 7.17 CPU minutes as it prints them (7.21 by ``time``,
258 s of wall time), against 2.66 in the clean-clone CI run of commit 14ac050, before the N = 8
loss cases and the longer BIAS wait. Each N = 8 loss case takes about 65 s, because every cut ends
in NOREF and a new cold start. No case needed its rerun.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - failures
     - 0
   * - ref_loss_cycles
     - 6.54 (fast set, N = 8, cut high at the start of LOCKWAIT)
   * - reset_unknowns
     - 0
   * - lock flag after power-up
     - 2.70 us at N = 8, 11 and 15 with the typical set, 3.24 us at N = 8 with the fast set

.. list-table:: Loss of reference in the chained cases, cycles from the last reference edge to lor
   :header-rows: 1

   * - Loss
     - typical, N = 15
     - slow, N = 8
   * - BIAS
     - 1.92
     - 4.59
   * - DIVRST
     - 2.05
     - 4.58
   * - BAND
     - 1.92
     - 4.47
   * - PUMP
     - 2.69
     - 4.65
   * - LOCKWAIT
     - 1.93
     - 3.69
   * - LOCKED
     - 1.95
     - 2.56
   * - bypass
     - 2.04
     - 4.65

.. list-table:: Loss of reference at N = 8 from the 3-sigma precharge offset, cycles to lor
   :header-rows: 1

   * - Loss
     - typical
     - slow
     - fast
   * - PUMP at v_lo, held high
     - 4.90
     - 4.63
     - 5.02
   * - PUMP at v_lo, held low
     - 4.72
     - 4.82
     - 5.21
   * - start of LOCKWAIT, held high
     - 5.32
     - 5.23
     - 6.54
   * - start of LOCKWAIT, held low
     - 5.13
     - 5.24
     - 6.34

With the reference dead at power-up, both chained cases stay in BIAS with the bias off, no clk_div
edge and lor set until the first edges come. Outside LOCKED the watch counts twelve edges of
clk_watch, so its answer follows the ring. The slow set at N = 8 takes 3.7 to 4.7 cycles in the
chained case, against 1.9 to 2.7 with the typical set at N = 15. The worst case is the fast set at
the start of LOCKWAIT, where the ring starts near 1.35 GHz and the pump drains vctrl while dn sticks
high. The watch bounds above give 34.2 ring periods there against the 32 that the watch needs, and
the run raised lor after 6.54 of the 8 cycles.

A loss in DIVRST stops clk_div, so the sequencer can reach NOREF only once the divider reset is
released. The ring's own release waits 64 edges of clk_watch (about 81 ns with the slow set), longer
than a 16-cycle loss, so the watch's flag releases the divider reset at once as well.

d_cosim can drop a cosim output, and with it a reference edge, so the bench counts the reference
edges that reach the PFD and fails a case that loses one outside a cut. Such a case is rerun once
with a 40 ps step in place of 50 ps, and the rerun is printed.

The planted fault ``tests/faults/ctrl_lock_window.patch`` lets a lock window pass at 31 or 33. On a
copy of commit a214b74 with the patch applied, the same command reported 1 failed check (1.56 CPU
minutes): off_target raised lock twice.
