Preset, pump, PFD and output mux
================================

These four blocks sit around the oscillator. The preset puts v_lo, v_mid, v_hi or vctrl on vtune
and precharges vctrl to v_mid. The PFD drives the charge pump, which steers its current into the
loop filter or into a dummy node held at vctrl. The output mux picks the PLL clock or the
reference for ``clk_out`` without a short pulse.

Every figure below is from the schematic at the corner named, made by the command given with each
table. The tests print each figure as they run. The decks in ``tests/cases`` load each block with
its real neighbours: the bias block feeds the preset and the pump, the loop filter cell sits on
vctrl, the PFD is driven through 100 ohm with 20 ps edges and loads the pump, and the mux drives
20 fF.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Ports
   * - ``preset``
     - ``vdd vss ib vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune``. ``ib`` sinks 10 uA from a
       PMOS diode at the pin. The selects are one-hot, ``sel_loop`` puts vctrl on vtune.
   * - ``chargepump``
     - ``vdd vss up upb dn dnb c0 c1 c2 en ib vctrl``. I_cp = I_unit * (6 + code), with I_unit two
       thirds of ``ib``. With ``en`` low both sources run into the dummy node.
   * - ``pfd``
     - ``vdd vss ref div en up upb dn dnb``. ``en`` low holds both flops in reset.
   * - ``outmux``
     - ``vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out``. Both selects low park
       ``clk_out`` low.

Preset
------

The levels follow the V-to-I's lock range rule. v_lo is the vtune at which the common source of the
V-to-I's input reaches 64 ib times R_deg (110 ohm). The replica is 1024 fins of the input's device
(40 ib in 16 units of 64 fins), diode connected onto 176 ohm, which puts its gate at v_lo. The same
40 ib flows up a 187.5 plus 187.5 ohm string, which gives v_mid and v_hi = v_lo + 15k * ib. Every
resistor carries ``res_scale``, so the levels over the input device scale with the V-to-I's own
resistor.

The string current comes from 20 degenerated PMOS units of 32 fins, mirrored from 16 units of one
fin at the ``ib`` pin. Each unit has 70 mV across its source resistor. The headroom under v_hi at ss
leaves no room for more.

The V-to-I input (2048 fins) puts about a picofarad on vtune, and each select change takes its
charge from the string. The string therefore runs at 16 times the current that the levels alone
need, with 640 fF on each node, so that vtune settles within a few ns and v_mid, the precharge
target, moves by less than 2 mV. The selects are 8-fin rvt transmission gates, which keep the idle
leakage into vctrl low at 125 C. The loop gate (``sel_loop``) has 256 fins a side, because its on
resistance lies in series with vctrl and its thermal noise reaches vtune unfiltered.

While ``pre_en`` is high a unity-gain buffer drives vctrl to v_mid through a transmission gate and
takes its feedback from vctrl itself. Its first stage is an NMOS pair of eight 1-fin units a side
into a mirror load. The output PMOS sources, a fixed 40 uA sink holds the quiescent point, and a
pull-down path sinks up to 450 uA when vctrl lies above v_mid. That path compares the PMOS gate
with a replica of it at its quiescent density, so it stays off at balance. When ``pre_en`` is low,
the buffer is off, its output is parked at v_mid and both switch devices see a reverse gate
voltage, so the leakage into vctrl stays low over the lock range. The string is unused while
``pre_en`` is low, so the parking does no harm.

Levels and settling from ``python3 -m pytest -q -s tests/test_preset.py`` (schematic, about 4.5
minutes of CPU for the file). The rule column uses
the ib of the corner, read from the bias block's vswing (ib through 30k).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ib from the bias block
     - 9.94 uA
     - 8.77 uA
     - 11.57 uA
   * - v_lo, v_mid, v_hi on vtune
     - 0.253, 0.326, 0.400 V
     - 0.225, 0.299, 0.373 V
     - 0.269, 0.342, 0.415 V
   * - v_lo and v_hi by the rule
     - 0.251, 0.400 V
     - 0.226, 0.377 V
     - 0.262, 0.410 V
   * - v_hi - v_lo over 15k * ib
     - 0.983
     - 0.979
     - 0.990
   * - vtune settled to 1 mV after a select change
     - 2.05 ns
     - 2.48 ns
     - 1.81 ns
   * - vctrl within 1% of v_mid after pre_en, from vss
     - 95 ns
     - 277 ns
     - 51 ns
   * - the same from vdd
     - 180 ns
     - 400 ns
     - 145 ns
   * - C1 within 1%, slower of the two starts
     - 796 ns
     - 1092 ns
     - 604 ns
   * - buffer offset before the loop closes
     - -0.12 mV
     - -0.43 mV
     - -0.07 mV
   * - vctrl step in the 100 ns after the loop closes
     - +0.08 mV
     - +0.65 mV
     - +0.02 mV
   * - leakage into vctrl, idle, 0.20 to 0.45 V
     - 0.21 nA
     - 0.44 nA
     - 0.17 nA

The precharge must bring vctrl within 1% of v_mid in 0.9 us, the length of BIAS, DIVRST and BAND
(229 reference cycles). The deck closes the loop at 1.43 us, the earliest end of PUMP. With C1
raised to 400 pF, a run outside the tests gave 413 ns (from vss) and 478 ns (from vdd) at ss.

Mismatch over the 20 fixed seeds of the mismatch module (15 mV sigma on every transistor), from
the same command. Each figure is three times the 95% upper bound of sigma. The limits are 20% for
the tail current at v_lo and at v_hi and 15% for v_hi - v_lo, and tt and ff miss the last one
(listed misses of ``test_level_mismatch``).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - 3 sigma, mismatch on the preset alone
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - tail current at v_lo
     - 13.8%
     - 11.4%
     - 15.2%
   * - tail current at v_hi
     - 15.5%
     - 13.0%
     - 17.0%
   * - v_hi - v_lo
     - 16.1%
     - 13.1%
     - 18.5%
   * - v_mid
     - 28.7 mV
     - 24.9 mV
     - 31.5 mV
   * - buffer offset, vctrl against v_mid
     - 43.0 mV
     - 40.9 mV
     - 44.7 mV

With mismatch on the bias block, the V-to-I and the preset together, the tail current at v_lo
spreads by 169% (tt), 132% (ss) and 202% (ff) at three sigma. The V-to-I's input, diode, floor and
pre-bias are still single devices, each with its own 15 mV offset, so they are the next to be rebuilt
from units.

Charge pump
-----------

The down sources set the current. A servo trims the up bias until the dummy node, which takes both
sources while the pump is idle, sits at vctrl. Source followers shift vctrl and the dummy node down
into a PMOS pair, whose load carries 1 Mohm at dc and 100 kohm above about 5 MHz. The servo input
from vctrl passes a 20 ns filter, so it ignores the step that each pulse puts on C2.

Currents and matching from ``python3 -m pytest -q -s tests/test_chargepump.py``. The currents are
taken at vctrl = 0.22, 0.31 and 0.42 V, and the servo sweep runs from 0.22 to 0.45 V, which covers
the lock range of every corner with about 20 mV to spare.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - down current, code 0, 0.22 / 0.31 / 0.42 V
     - 38.0 / 38.9 / 39.3 uA
     - 38.9 / 41.3 / 42.0 uA
     - 36.3 / 36.9 / 37.2 uA
   * - down current, code 7, the same levels
     - 81.9 / 84.2 / 85.1 uA
     - 82.1 / 88.7 / 90.4 uA
     - 78.6 / 79.8 / 80.5 uA
   * - largest up/down mismatch, codes 0 and 7
     - 0.18%
     - 0.32%
     - 0.24%
   * - dummy node from vctrl, worst over 0.22 to 0.45 V
     - 1.1 mV
     - 3.0 mV
     - 0.3 mV
   * - switching to 90% of the current, up / dn, code 7
     - 12.7 / 12.0 ps
     - 16.4 / 15.7 ps
     - 11.1 / 9.5 ps
   * - charge of a 1 ns up / dn pulse over the steady current
     - 1.038 / 1.001
     - 0.924 / 1.004
     - 1.172 / 1.000
   * - leakage with en low, worst level
     - 0.03 nA
     - 0.31 nA
     - 0.04 nA
   * - supply power at 0.31 V, code 0 / 7
     - 51 / 82 uW
     - 51 / 83 uW
     - 51 / 83 uW

A one-sided up pulse lets the dummy node sag by up to 25 mV, and the servo moves the up current
while the pulse lasts. In lock both sources switch together for the reset pulse, so the dummy node
sees only the phase error. After the pulse the servo recovers through its lag network in about
100 ns.

PFD
---

Each side is a buffered TSPC flop. The reset pulse comes from the gate delays of the overlap
detector alone, with no delay chain. Figures from ``python3 -m pytest -q -s tests/test_pfd.py``,
with the pump at code 7 as load and the divided clock 0, +100 and -100 ps from the reference.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - reset pulse, clocks aligned
     - 33.9 ps
     - 45.9 ps
     - 26.2 ps
   * - up - dn at +100 ps
     - 100.4 ps
     - 100.5 ps
     - 100.4 ps
   * - largest skew of upb or dnb against its true output
     - 1.3 ps
     - 1.2 ps
     - 1.3 ps

Output mux
----------

Each select is synchronised on the falling edge of its own clock, and a dead flag clears its enable
at once. Figures from ``python3 -m pytest -q -s tests/test_outmux.py``, with a 3.75 GHz PLL clock and
the 250 MHz reference, both through 100 ohm with 20 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - shortest pulse while switching, of its own period
     - 49.6%
     - 49.8%
     - 49.3%
   * - duty cycle added at clk_out
     - +0.37%
     - -0.23%
     - +0.70%

The switching deck selects the PLL, parks, selects the reference and the PLL again, and parks. The
dead-clock deck stops the PLL clock low and the reference high, and each is flagged dead. In every
case ``clk_out`` holds no pulse under 45% of a period and parks low.
