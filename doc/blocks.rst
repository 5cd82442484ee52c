Bias, preset, pump, PFD, loop filter, output mux and divider
============================================================

These seven blocks sit around the oscillator. The bias block sinks the reference currents of the
V-to-I and the pump and sets the ring's swing. The preset puts v_lo, v_mid, v_hi or vctrl on vtune
and precharges vctrl to v_mid. The PFD drives the charge pump, which steers its current into the
loop filter or into a dummy node held at vctrl. The output mux picks the PLL clock or the
reference for ``clk_out`` without a short pulse. The divider counts the ring clock down to
``clk_div`` for the PFD, and the watch divider halves it for the controller's reference watch.

Every figure below is from the schematic at the corner named, made by the command given with each
table. The tests print each figure as they run. The decks in ``tests/cases`` load each block with
its real neighbours: the bias block feeds the pump and the pump feeds the preset, the loop filter
cell sits on vctrl, the PFD is driven through 100 ohm with 20 ps edges and loads the pump, and the
mux drives 20 fF.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Ports
   * - ``bias``
     - ``vdd vss en ib_vtoi ib_cp vswing``. Each ``ib`` pin sinks about 10 uA / res_scale from a
       diode, ``ib_cp`` down to 0.2 V. ``vswing`` (0.30 V) drives gates only. ``en`` low turns every
       output off.
   * - ``preset``
     - ``vdd vss ib vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune``. ``ib`` is a PMOS diode,
       fed about 20 uA by the pump's ``ib_pre``. The selects are one-hot, ``sel_loop`` puts vctrl on
       vtune.
   * - ``chargepump``
     - ``vdd vss up upb dn dnb c0 c1 c2 en ib vctrl ib_pre``. I_cp = I_unit * (6 + code), with
       I_unit 11/6 of ``ib``. ``ib_pre`` sinks 24/22 of I_unit, about 2 ``ib``, for the preset, whatever
       ``en`` is. With ``en`` low both sources run into the dummy node.
   * - ``loopfilter``
     - ``vctrl vss``. R1 in series with C1, and C2, from vctrl to vss.
   * - ``pfd``
     - ``vdd vss ref div en up upb dn dnb``. ``en`` low holds both flops in reset.
   * - ``outmux``
     - ``vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out``. Both selects low park
       ``clk_out`` low.

Bias
----

The core is a beta multiplier of pmos_slvt devices. The 1x device is nine units of one fin at
l = 300 nm, and the Kx device is four units of 48 fins at l = 40 nm, each with its own 259 kohm
source resistor, which takes the difference of the two source-gate voltages (about 0.2 V). An NMOS
mirror of degenerated units closes the loop. Four PMOS followers hold the gate node ``core`` one
source-gate voltage of the 1x device below vdd, and R2 (23.9 kohm) turns that voltage into a
complementary current, which the followers pass to the mirror's diode beside the Kx current. The
diode (12 units of two fins, 145 mV across each 116 kohm resistor) therefore carries the sum, 15 uA
at tt, and three more such units copy a quarter of it to the 1x side.

The Kx current rises with temperature and the complementary current falls, and R2 against the
source resistors is chosen so that the sum, and so every output, follows 1/res_scale alone. The
Kx share is 19% at tt, 24% at ss and 16% at ff. Each output is eight units like those of the
diode, so each ``ib`` is two thirds of the sum. The swing node gets ten times each current from
three scaled copies of the Kx units and three scaled copies of the followers, each of the latter
with its own share of R2, so vswing is 15 ``ib`` through 2 kohm * res_scale and does not depend on
res_scale.

Every transistor that sets or copies a current is a unit instance, so that the 15 mV offsets of
the mismatch runs average. The 1x units are not degenerated, which keeps the core's loop gain low.
With degenerated 1x units the loop doubled the offset of every unit inside it (see Design
failures).

A detector on the mirror's diode node pulls the followers' gates down through a weak kick (l = 200 nm)
while the core is off. With ``en`` low, the followers' gates and ``core`` are clamped to vdd and
the mirror to vss. The swing filter (4 Mohm * res_scale, 7.5 pF * cap_scale) is bypassed during
start-up, so vswing starts from the settled swing (see Start-up below). Its pole at 5.3 kHz keeps
the filter resistor's own noise at vswing under 1.5 nV/sqrt(Hz) from 1 to 10 MHz. The block holds
71 transistor instances.

Figures from ``python3 -m pytest -q -s -p no:xdist tests/test_bias.py`` on commit 5a2acc7
(schematic, 0.7 CPU minutes). The start-up deck loads ``ib_vtoi`` with a PMOS diode, holds
``ib_cp`` at 0.2 V and toggles ``en`` at 150 and 250 ns. The sigma rows hold both outputs at 0.3 V
over the 20 fixed seeds of the mismatch module (15 mV sigma on every transistor) and give the sample
sigma. The noise and supply rows load the outputs as the start-up deck does, and the Kx share is
one minus the current in R2 over 1.5 ``ib_vtoi`` at that operating point.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ib_vtoi into a PMOS diode
     - 10.01 uA
     - 8.56 uA
     - 11.75 uA
   * - ib_cp at 0.2 V
     - 9.61 uA
     - 8.14 uA
     - 11.39 uA
   * - vswing
     - 0.304 V
     - 0.300 V
     - 0.300 V
   * - Power
     - 122.1 uW
     - 100.7 uW
     - 147.4 uW
   * - Start from 0 V, within 5%
     - 53.4 ns
     - 65.0 ns
     - 42.7 ns
   * - Restart after en rises
     - 49.3 ns
     - 62.2 ns
     - 37.6 ns
   * - vswing held against its source
     - -0.313%
     - -0.288%
     - -0.323%
   * - Disabled, ib and vswing
     - 7.33 nA, 0.21 mV
     - 96.72 nA, 3.03 mV
     - 0.67 nA, 0.01 mV
   * - ib_vtoi sigma
     - 6.37%
     - 6.56%
     - 6.34%
   * - ib_cp sigma
     - 6.31%
     - 6.50%
     - 6.29%
   * - vswing sigma
     - 4.28%
     - 4.55%
     - 4.00%
   * - vswing / ib_vtoi sigma
     - 4.20%
     - 3.86%
     - 4.60%
   * - Kx share of the sum, from the current in R2
     - 19%
     - 24%
     - 16%
   * - vswing noise, 1 to 10 MHz
     - 0.14 to 1.37 nV/sqrt(Hz)
     - 0.14 to 1.35 nV/sqrt(Hz)
     - 0.15 to 1.46 nV/sqrt(Hz)
   * - ib_vtoi and vswing for 1% of supply
     - +0.20%, -0.04%
     - +0.37%, +0.04%
     - +0.13%, +0.01%

The ib sigma misses the block's 5% (``tests/test_bias.py`` lists it as a miss). The eight output
units against the mirror's twelve give about 4.3% on their own, and the 1x devices and the mirror's
1x side add about 3%. More units would exceed the block's instance count, which every transient
pays for. The ratio of vswing to ib, which sets the ring's frequency, spreads less, because the
core's own offsets cancel in it.

Start-up
~~~~~~~~

The swing filter of the bias block (30 us) and the fixed-current filter of the V-to-I (40 us) hold
their nodes far longer than any state of the controller, so each is shorted by an NMOS switch until
its input has settled. The switch opens on a timer that is held at zero by any of three conditions:

* ``en`` low (bias block) or no ``ib`` flowing (V-to-I, through ``alive`` and the inverter ``idle``)
* the start-up kick still on (bias block, node ``sense``), so the core runs before the timer starts
* the supply still rising, detected by ``rise``

The rise detector is 1 pF * cap_scale from vdd into 8 Mohm * res_scale, so ``rise`` carries the
supply's slope times 8 us. It holds the timer for ramps faster than about 40 mV/us and decays within
about 10 us once the supply stops. Once all three conditions clear, the timer opens the switch
about 150 ns later (300 ns of RC in the bias block, 200 ns in the V-to-I). While the switch is on,
vswing and the fixed-current gate (``flf``) follow their sources directly, so a bypass that lasts
longer than needed costs only a little noise during start-up. A supply step of 5% moves ``rise`` by
35 mV, far under the level that holds the timer, so the filters stay in place in lock.

In the product ``en`` comes from a flop of the controller that is low in reset and rises on a
reference edge, so the bias starts on a steady supply. The controller's BIAS state then waits 128
reference cycles (0.512 us) before the divider reset, which covers the settling below with margin.

The start-up bench (``benches/startup.sp`` with ``cupll/startup_bench.py``) runs the bias block
and the V-to-I, with the five ring stages' tails and loads on vtail and vload (static inputs, so
nothing oscillates) and the pump's input diodes on ``ib_cp``. Its first run ramps the supply from
0 V in 10 us with ``en`` tied to it. Its second holds the supply and drives ``en`` through two
inverters, rising at 0.2 us, falling at 1.7 us and rising again at 2 us. The settled values come
from an operating point of each run's own circuit. The bench prints the time at which vswing and
``flf`` come within 1% of their settled values and stay there to the end of the run, from the end of
the ramp or from the rise of ``en``, and row bias_startup holds the worst of the three cases under
the BIAS wait. The figures are schematic, from ``signoff sim signoff/cupll.toml startup --corner
CORNER`` (or ``make startup CORNER=...``) on commit 41c75ec.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Settling within 1%
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - vswing and ``flf`` after the 10 us ramp
     - 0, 0 us
     - 0, 0 us
     - 0, 0 us
   * - vswing and ``flf`` after ``en`` rises late
     - 0.076, 0.057 us
     - 0.097, 0.082 us
     - 0.058, 0.039 us
   * - vswing and ``flf`` after ``en`` drops for 300 ns
     - 0.076, 0.049 us
     - 0.097, 0.078 us
     - 0.058, 0.030 us
   * - settle_us, worst case (row bias_startup, at most 0.512 us)
     - 0.076 us
     - 0.097 us
     - 0.058 us
   * - vswing, ``flf`` settled
     - 0.304, 0.323 V
     - 0.302, 0.311 V
     - 0.301, 0.326 V

After the ramp both switches are still on when the supply stops, so both nodes are already within
1%. At ff the swing switch opens 3.3 us after the end of the ramp and the fixed-current switch 2.4 us
after it, and the opening moves neither node by more than 0.03%. The two runs take 17 s of ngspice
analysis time at ff (about 0.3 CPU minutes a corner with the post script).

Preset
------

The levels follow the V-to-I's lock range rule. v_lo is the vtune at which the common source of the
V-to-I's input reaches 64 ib times R_deg (110 ohm). The replica is 1024 fins of the input's device
(40 ib in 16 units of 64 fins), diode connected onto 176 ohm, which puts its gate at v_lo. The same
40 ib flows up a 100 plus 100 ohm string, which gives v_mid and v_hi = v_lo + 8k * ib, about 80 mV. Every
resistor carries ``res_scale``, so the levels over the input device scale with the V-to-I's own
resistor.

The string current comes from 20 degenerated PMOS units of 32 fins, mirrored at 20 to 1 from 16
units of two fins at the ``ib`` pin. Each unit has 140 mV across its source resistor, against
70 mV in the earlier lvt units. The units are slvt, so the lower gate voltage leaves the pump's
sink units at ``ib_pre`` the same headroom (``ib_pre`` sits at 0.31 V at tt and ss), and the top
units keep 0.22 V from source to drain at ss.

The ``ib`` pin is fed by the pump's ``ib_pre``, which copies the pump's down unit (see Charge pump).
The string current, v_hi - v_lo and the count difference D of the calibration therefore carry each
die's own pump unit current, and the code rule, which holds (6 + code) * D constant, cancels it. A
string fed from the bias block would leave the pump's reference chain outside the rule, and its
offsets would go straight into the loop bandwidth.

The V-to-I input (2048 fins) puts about a picofarad on vtune, and each select change takes its
charge from the string. The string therefore runs at 16 times the current that the levels alone
need, with 640 fF on each node, so that vtune settles within a few ns and v_mid, the precharge
target, moves by less than 2 mV. The selects are 8-fin rvt transmission gates, which keep the idle
leakage into vctrl low at 125 C. The loop gate (``sel_loop``) has 256 fins a side, because its on
resistance lies in series with vctrl and its thermal noise reaches vtune unfiltered.

While ``pre_en`` is high a unity-gain buffer drives vctrl to v_mid through a transmission gate and
takes its feedback from vctrl itself. Its first stage is an NMOS pair of eight 1-fin units a side
into a mirror load. The output PMOS sources, a fixed 40 uA sink holds the quiescent point, and a
pull-down path sinks up to about 1.3 mA when vctrl lies above v_mid, for the 0.8 nF of the filter. That path compares the PMOS gate
with a replica of it at its quiescent density, so it stays off at balance. When ``pre_en`` is low,
the buffer is off, its output is parked at v_mid and both switch devices see a reverse gate
voltage, so the leakage into vctrl stays low over the lock range. The string is unused while
``pre_en`` is low, so the parking does no harm.

Levels and settling from ``python3 -m pytest -q -rA -n 2 tests/test_chargepump.py
tests/test_preset.py tests/test_bias.py`` on commit 7ee9e69 (schematic, 13.7 CPU minutes for the
three files). The rule rows use the ib of the corner, read from the bias block's vswing (ib
through 30k).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ib of the bias block, from vswing
     - 9.94 uA
     - 8.77 uA
     - 11.57 uA
   * - v_lo, v_mid, v_hi on vtune
     - 0.254, 0.293, 0.332 V
     - 0.226, 0.266, 0.305 V
     - 0.270, 0.309, 0.348 V
   * - v_lo and v_hi by the rule
     - 0.251, 0.331 V
     - 0.226, 0.307 V
     - 0.262, 0.341 V
   * - v_hi - v_lo over 8k * ib
     - 0.991
     - 0.987
     - 1.001
   * - vtune settled to 1 mV after a select change
     - 1.24 ns
     - 1.77 ns
     - 1.01 ns
   * - vctrl within 1% of v_mid after pre_en, from vss
     - 231 ns
     - 428 ns
     - 114 ns
   * - the same from vdd
     - 458 ns
     - 750 ns
     - 292 ns
   * - C1 within 1%, slower of the two starts
     - 685 ns
     - 991 ns
     - 498 ns
   * - buffer offset before the loop closes
     - -0.19 mV
     - -0.75 mV
     - -0.09 mV
   * - vctrl step in the 100 ns after the loop closes
     - +0.006 mV
     - +0.102 mV
     - +0.006 mV
   * - leakage into vctrl, idle, 0.20 to 0.45 V
     - 0.21 nA
     - 0.44 nA
     - 0.17 nA

The precharge must bring vctrl within 1% of v_mid in 0.9 us, the length of BIAS, DIVRST and BAND
(229 reference cycles). The deck closes the loop at 1.43 us, the earliest end of PUMP. With C1
raised to 400 pF, a run outside the tests gave 413 ns (from vss) and 478 ns (from vdd) at ss.

Mismatch over the 20 fixed seeds of the mismatch module (15 mV sigma on every transistor), from
the same command and commit. Each figure is three times the 95% upper bound of sigma. The limits
are 20% for the tail current at v_lo and at v_hi and 15% for v_hi - v_lo, and every corner meets
them. With the lvt mirror at 70 mV, v_hi - v_lo spread by 16.6% (tt), 14.0% (ss) and 18.6% (ff) on
commit b20fef8.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - 3 sigma, mismatch on the preset alone
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - tail current at v_lo
     - 10.5%
     - 9.1%
     - 11.1%
   * - tail current at v_hi
     - 10.4%
     - 9.4%
     - 10.8%
   * - v_hi - v_lo
     - 10.6%
     - 9.1%
     - 11.6%
   * - v_mid
     - 16.9 mV
     - 15.8 mV
     - 17.6 mV
   * - buffer offset, vctrl against v_mid
     - 43.0 mV
     - 41.0 mV
     - 44.7 mV

With mismatch on the bias block, the pump, the V-to-I and the preset together, the tail current at
v_lo spreads by 133% (tt), 100% (ss) and 161% (ff) at three sigma, and v_hi - v_lo by 50.7%, 41.6%
and 56.5%. The step now carries the pump's own current spread, which the code rule cancels. The
V-to-I's input, diode, floor and pre-bias are still single devices, each with its own 15 mV offset,
so they are the next to be rebuilt from units.

Charge pump
-----------

The down sources set the current. A servo trims the up bias until the dummy node, which takes both
sources while the pump is idle, sits at vctrl. Source followers shift vctrl and the dummy node down
into a PMOS pair, whose load carries 1 Mohm at dc and 100 kohm above about 5 MHz. The servo input
from vctrl passes a 20 ns filter, so it ignores the step that each pulse puts on C2.

Each unit is 22 fins on each side, 2.75 times the bias devices that set its gate (8 fins at 2/3 of
ib) at the same current density and source drop. I_unit is therefore 11/6 of ib, about 17.7 uA at
tt, and it follows 1/res_scale as ib does. The down source is two 11-fin halves, each with its own
source resistor, so that two offsets average in every unit. The unit was raised from 8 fins when R1
went from 460 to 130 ohm, so that I_cp * R1 and the loop bandwidth stay where they were. The
steering switches went from 32 to 64 fins to keep their drop under 35 mV at code 7, and the dummy
capacitor from 16 to 44 pF, so the dummy node sags no faster during a one-sided pulse. Each servo
device (followers, pair, loads and the servo transistor) is four unit instances, so that the offset
that holds the dummy node off vctrl averages (see Static phase error). The switch
drivers were kept at their former size, because doubled drivers loaded the PFD enough to skew upb
from up by 2.2 ps at ss.

The down bias is built from units as well. The reference is three PMOS elements at a third of
``ib``, each with 120 mV across its source resistor, the chain two more of them, and the diode at
``vbn`` four 2-fin copies of the down source at its current density and source drop. Twenty-four
1-fin copies on the same ``vbn`` sink the preset's input current at ``ib_pre``, 24/22 of I_unit, so
the preset's string follows this pump's own unit current. Offsets of the bias block, the reference
and the chain then move I_cp and v_hi - v_lo alike, and the code rule cancels them. What is left is
the offset of the down halves against the sink units, and that of the preset's own mirror. The
sink's source resistors are 140 kohm where the down unit's density asks for 144 kohm, because the
preset's input sits about 80 mV under ``vbn``, and at 144 kohm the string ran 2% under the current
that the bias block used to give it. ``ib_pre`` flows whatever ``en`` is, so the levels are there
while the controller counts with the pump off.

Currents and matching from ``python3 -m pytest -q -rA -n 2 tests/test_chargepump.py`` on commit
7ee9e69 (schematic). The currents are taken at vctrl = 0.22, 0.31 and 0.42 V, and the servo sweep
runs from 0.22 to 0.45 V, which covers the lock range of every corner with about 20 mV to spare.
The code 7 power is a listed miss, so its figures come from ``python3 -m pytest -q -s
tests/test_chargepump.py -k "test_power and 7"`` (1.0 CPU minute).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - down current, code 0, 0.22 / 0.31 / 0.42 V
     - 103.5 / 106.1 / 107.2 uA
     - 89.3 / 92.9 / 94.2 uA
     - 122.3 / 124.4 / 125.5 uA
   * - down current, code 7, the same levels
     - 222.5 / 229.4 / 232.0 uA
     - 189.8 / 200.1 / 203.2 uA
     - 263.8 / 269.2 / 271.8 uA
   * - largest up/down mismatch, codes 0 and 7
     - 0.32%
     - 0.40%
     - 0.54%
   * - dummy node from vctrl, worst over 0.22 to 0.45 V
     - 0.6 mV
     - 2.5 mV
     - 1.4 mV
   * - switching to 90% of the current, up / dn, code 7
     - 20.6 / 16.0 ps
     - 26.7 / 21.1 ps
     - 16.4 / 12.6 ps
   * - charge of a 1 ns up / dn pulse over the steady current
     - 1.090 / 1.000
     - 1.030 / 1.002
     - 1.226 / 0.999
   * - leakage with en low, worst level
     - 0.06 nA
     - 0.79 nA
     - 0.08 nA
   * - supply power at 0.31 V, code 0 / 7
     - 98 / 184 uW
     - 80 / 151 uW
     - 122 / 228 uW

The pump current after calibration is taken over the 20 fixed seeds of the mismatch module, with
15 mV sigma on every transistor of the bias block, the pump and the preset
(``benches/chargepump_mismatch.sp``, which the model bench runs as well). Each seed gives the down current at
vctrl = 0.31 V and v_hi - v_lo, and I_cp after calibration is their ratio, normalised to its mean
over the seeds. The bandwidth rows put I_cp at 3 sigma, sigma at its 95% upper bound, into the
loop function at the N = 15 operating point of tt (band 1, code 3, K_VCO 23.2 GHz/V), so they are
estimates. The first column is the same deck, with the string fed from the bias block, on commit
4f0340a, the second is commit b20fef8, and the third is commit 7ee9e69. The 21 operating points
take about 0.9 CPU minutes.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - tt_0v70_25c, code 3
     - String from the bias block
     - String from the pump
     - Halved down sources, 24 sinks, slvt mirror
   * - I_cp sigma
     - 16.4%
     - 12.9%
     - 12.1%
   * - v_hi - v_lo sigma
     - 6.0%
     - 12.5%
     - 10.8%
   * - I_cp sigma after calibration
     - 16.7%
     - 6.7%
     - 3.5%
   * - the same, 95% upper bound
     - 22.8%
     - 9.2%
     - 4.8%
   * - 3 sigma after calibration
     - 68.5%
     - 27.4%
     - 14.5%
   * - sigma after calibration at code 0 and code 7
     - 16.7% and 16.7%
     - 7.9% and 5.8%
     - 3.5% and 3.2%
   * - closed-loop bandwidth, nominal
     - 7.59 MHz
     - 7.59 MHz
     - 7.59 MHz
   * - closed-loop bandwidth at -3 and +3 sigma
     - 2.94 and 13.34 MHz
     - 5.63 and 9.74 MHz
     - 6.53 and 8.70 MHz

Each group's share of the spread was found by putting the mismatch on that group alone, over the
same 20 seeds and with the same deck, in a script outside the tests (schematic). The table gives
sigma after calibration at code 3 with each group alone and its share of the summed variance. The
first column is the design of commit 908febd, the second that of commit 7ee9e69. Groups with mismatch
alone draw other random values than the full run, so the summed sigma (5.15% and 3.33%) differs
from the full run's (6.67% and 3.52%) by the spread of a 20-seed estimate. The bias block, the
reference, the chain, the down diode, the servo, the switches and the replica together take 0.5%
and 2.3%.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Group, mismatch alone
     - Commit 908febd
     - Commit 7ee9e69
   * - six fixed down units
     - 2.91%, 32%
     - 1.42%, 18%
   * - three coded down units
     - 1.91%, 14%
     - 1.33%, 16%
   * - preset sink units at ``ib_pre``
     - 2.24%, 19%
     - 1.80%, 29%
   * - preset input mirror units
     - 2.26%, 19%
     - 1.43%, 18%
   * - preset top units
     - 2.04%, 16%
     - 1.32%, 16%
   * - chain, reference, down diode and bias block
     - 0.24% at most, 0.5%
     - 0.35% at most, 2.3%

The attempts below each lowered the spread of the dominant groups. Each row is the full 20-seed
run of the test's deck with the attempt's circuit (schematic), and the last one is
``test_calibrated_current_mismatch`` on commit 7ee9e69. Attempts 2 and 3 were not committed on
their own. Every attempt keeps v_lo, v_hi and v_hi - v_lo within 0.3% of the earlier design at
every corner, and the added instances are BSIM-CMG devices, at about 1.2 us per time point each
(estimate), or about 0.9 s in a loop transistor run of 30k points.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 28

   * - Attempt
     - sigma
     - 3 sigma
     - Added devices
     - Kept
   * - 1, the design of commit 908febd
     - 6.67%
     - 27.4%
     - 0
     - replaced
   * - 2, each down source as two 11-fin halves with their own resistors
     - 5.22%
     - 21.5%
     - 13
     - as a part of 4
   * - 3, attempt 2 with the preset mirror in slvt at 140 mV of degeneration
     - 4.34%
     - 17.8%
     - 13
     - as a part of 4
   * - 4, attempt 3 with 24 sink units at ``ib_pre`` and 2-fin input units
     - 3.52%
     - 14.5%
     - 25
     - yes
   * - 5, the design of commit 5753c6f, with the rebuilt bias block
     - 3.00%
     - 12.3%
     - 0
     - yes
   * - 6, preset mirror units at twice the fins (4 and 64) with 183 mV of degeneration
     - 2.92%
     - 12.0%
     - 0
     - no, 0.1 points at 3 sigma for twice the mirror's fins
   * - 7, down halves, sinks and down diode at l = 80 nm
     - 2.92%
     - 12.0%
     - 0
     - no, v_hi - v_lo fell 0.8% (tt) and 1.5% (ss)
   * - 8, 32 preset input units of one fin at half the current
     - 5.02%
     - 20.6%
     - 16
     - no, the seeds drew other offsets and the figure rose

Row 5 is ``test_calibrated_current_mismatch`` on commit 5753c6f (``python3 -m pytest -q -rA -s
tests/test_chargepump.py -k calibrated_current``, 0.9 CPU minutes). The bias block was rebuilt
after commit 7ee9e69 and holds other devices, so the seeds draw other offsets there, and the
figure moved from 14.5% to 12.3% without a change in the pump or the preset. Attempts 6 to 8 were
run on copies of the schematics of commit 5753c6f with the same deck and were not committed.
Attempts 6 and 7 keep every instance in its place, so each seed draws the same offsets as row 5
and the difference is the attempt's own. Attempt 6 keeps v_lo, v_hi and v_hi - v_lo within 0.2%
at every corner and attempt 8 within 0.01%, while attempt 7 misses the 0.3% bound.

The gain of each attempt is clearer from the change of the calibrated current for a 15 mV offset
on every unit of one group (nominal deck at tt, schematic). Summed over the groups as one over the
unit count, these give the sigma of the design without the sampling spread of 20 seeds.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - 15 mV on every unit of
     - Commit 5753c6f
     - Attempt 6
     - Attempt 7
   * - preset input units
     - +7.50%
     - +6.43%
     - +7.50%
   * - preset top units
     - -6.80%
     - -5.94%
     - -6.80%
   * - sink units and down diode
     - -9.25%
     - -9.25%
     - -8.89%
   * - down units
     - +9.40%
     - +9.40%
     - +9.04%
   * - sigma at code 3, summed (estimate)
     - 3.78%
     - 3.58%
     - 3.70%

The units sit near weak inversion, so their current error follows the offset over the source drop
plus 40 to 60 mV, and neither more fins nor a longer channel changes it much. Attempt 6 takes
5% off sigma, and more fins would take more, but the input's gate then moves with temperature and
``ib_pre`` leaves the sinks' operating point (attempt 6 with 8 fins moved v_hi - v_lo by 1.1% at
ss). Attempt 8 halves the variance of the input group (3.54% summed) but adds 16 instances, and
the 20-seed figure of record rose by chance. The cheap ways are therefore spent, and the model
bench now judges the bandwidth with the pump current 3 sigma off at each corner (see the model
bench guide).

The bandwidth budget allows the pump current after calibration 5% at 3 sigma, and the pump misses
it (``test_calibrated_current_budget``, a listed miss). The 18 down halves of code 3, the 24 sink
units and the preset's 16 and 20 mirror units each carry 15 mV of offset whatever their size, and
degeneration can no longer grow where the down units keep their headroom at vctrl = 0.22 V.
Meeting the budget would take about 6 times as many units in every group (estimate, with sigma
falling as one over the square root of the count). With P = 560 the model bench gives 6.053 MHz
at ss and 9.604 MHz at ff with the current 3 sigma off, against 5.6 and 10.4 MHz.

Note that D spreads with the pump current (12.4% sigma at tt on commit 5753c6f), and the code range
must absorb it. Over every bracketing band of the model bench, the least bandwidth (ss, D = 43)
already takes code 7 and the greatest (ff, D = 99) code 0, at P / D of 13.02 and 5.66. A die whose
D lies 4% beyond either case clamps there and keeps the rest of its raw current spread (13.6% sigma
at tt), which the 3-sigma rows do not see, because they hold the code.

A one-sided up pulse lets the dummy node sag by up to 30 mV, and the servo moves the up current
while the pulse lasts. In lock both sources switch together for the reset pulse, so the dummy node
sees only the phase error. After the pulse the servo recovers through its lag network in about
100 ns.

The pulse deck starts vctrl and the filter at 0.31 V but leaves the dummy node to the operating
point. Held at 0.31 V, the dummy node sat 1.8 mV from the servo's own balance at ss, and the
servo was still pulling the up bias back when the pulse came, so the up pulse read 0.894.

The pump draws its whole current at every instant, into vctrl or into the dummy node, so its
power grows with the code. Code 7 misses the block's 150 uW budget at every corner, and the test
lists it as an expected failure.

Loop filter
-----------

The filter is R1 in series with C1, and C2, from vctrl to vss. With the pump it makes a type-two,
third-order loop. Every element carries ``res_scale`` or ``cap_scale``.

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Element
     - Value
     - Reason
   * - R1
     - 130 ohm
     - Its thermal noise gives about 35 Hz/sqrt(Hz) of white frequency noise at 3.75 GHz (estimate,
       scaled from the 65 Hz/sqrt(Hz) that the vtoi_noise bench gave at 460 ohm), against a
       control-path budget of about 75 Hz/sqrt(Hz). The pump current, not R1, sets the gain.
   * - C1
     - 800 pF
     - Zero at 1.53 MHz. The least C1 that keeps 60 deg of phase margin at every N and corner.
   * - C2
     - 27 pF
     - Pole at 46.9 MHz, about nine times the crossover. 24 pF would add 0.6 deg but lets the
       ripple at the reference grow by an eighth.

Sizing
~~~~~~

The sizing runs from the band frequencies of a ring bench run. For every corner and N it turns the
frequencies at v_mid, v_lo and v_hi into the controller's counts, lets the calibration pick the band
and the code as described in the controller guide, and evaluates the loop with I_cp = (6 + code) *
I_unit. I_unit is a sixth of the pump's code 0 current at 0.31 V (17.68, 15.48 and 20.73 uA at tt,
ss and ff), R1, C1 and C2 carry the corner's scale factors, K_VCO is the band's secant over its lock
range, and the loop delay is half a reference period (2 ns). The PFD and the pump deliver more charge
per unit of phase error than this steady current, and the transistor loop runs at up to 1.2 times
this loop gain (row loop_gain_agreement, 1.198 at ss in the clean-clone CI run of 19c14c5, schematic
against model).

.. code-block:: text

   python3 -m cupll.loopgain build/ring/*/spec/ring

The command prints the table below, the worst cases, the unit count P / D that the rule aims at,
the product P that would centre it in 6 to 13, and the factor on I_unit that centres the bandwidths
on 7.63 MHz (the geometric mean of 5.6 and 10.4 MHz). It exits with 1 when a row is out of limits or
clamped. It takes about 3 s of CPU, so you can rerun it whenever the ring bench or the V-to-I
changes. The P of the code rule is not written from ring runs. It is chosen with ``--model`` on
the model bench runs of the three corners, for the widest margin to both bandwidth limits with the
pump current 3 sigma off (see Choosing P in the model bench guide). Copy a new I_unit into
``PUMP_UNIT`` of ``cupll/loopgain.py``.

The ring bench takes v_lo and v_hi from the preset, so the counts are those that the controller
will see. The option ``--range-follows-pump`` is kept for ring runs made with another lock range. It
sets each corner's range in proportion to I_unit times res_scale, as the preset makes it from the
same ib, and reads the band frequencies at the new v_hi from the ring run's tuning curves.

Results
~~~~~~~

Estimate from the loop function with P = 528 and the pump figures above, on the schematic ring
bench runs of commit 7ee9e69, whose preset string is fed from the pump's unit chain
(``CUPLL_WORKERS=2 signoff sim signoff/cupll.toml ring --corner CORNER --out build/ring/CORNER``,
13.4, 13.9 and 17.9 CPU minutes, with the preset's lock range of 78.8, 79.5 and 78.7 mV at tt, ss
and ff), and ``python3 -m cupll.loopgain build/ring/*/spec/ring``.

.. list-table::
   :header-rows: 1
   :widths: 10 30 30 30

   * - N
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - 8
     - band 4, code 2: 7.21 MHz, 63.1 deg
     - band 3, code 4: 7.07 MHz, 65.0 deg
     - band 7, code 1: 7.20 MHz, 59.5 deg
   * - 9
     - band 3, code 1: 6.96 MHz, 62.9 deg
     - band 2, code 4: 7.30 MHz, 65.1 deg
     - band 6, code 1: 7.02 MHz, 59.2 deg
   * - 10
     - band 3, code 2: 7.15 MHz, 63.1 deg
     - band 2, code 5: 7.22 MHz, 65.1 deg
     - band 5, code 1: 7.11 MHz, 59.4 deg
   * - 11
     - band 2, code 2: 7.53 MHz, 63.4 deg
     - band 1, code 4: 7.29 MHz, 65.1 deg
     - band 4, code 1: 7.19 MHz, 59.5 deg
   * - 12
     - band 2, code 2: 6.92 MHz, 62.8 deg
     - band 1, code 5: 7.35 MHz, 65.1 deg
     - band 4, code 2: 7.49 MHz, 60.0 deg
   * - 13
     - band 1, code 1: 6.84 MHz, 62.7 deg
     - band 0, code 4: 7.17 MHz, 65.0 deg
     - band 3, code 1: 7.48 MHz, 60.0 deg
   * - 14
     - band 1, code 2: 7.24 MHz, 63.1 deg
     - band 0, code 5: 7.32 MHz, 65.1 deg
     - band 3, code 1: 7.00 MHz, 59.2 deg
   * - 15
     - band 1, code 3: 7.59 MHz, 63.4 deg
     - band 0, code 5: 6.82 MHz, 64.9 deg
     - band 2, code 1: 7.47 MHz, 59.9 deg

.. list-table::
   :header-rows: 1
   :widths: 34 66

   * - Worst case
     - Figure
   * - lowest bandwidth
     - 6.82 MHz, ss, N = 15, band 0, code 5
   * - highest bandwidth
     - 7.59 MHz, tt, N = 15, band 1, code 3
   * - least phase margin
     - 59.2 deg, ff, N = 14, band 3, code 1
   * - hottest case, least unit count P / D
     - 6.95, ff, N = 13 and 15 (D = 76), 15.8% above code 0
   * - coolest case, greatest unit count P / D
     - 11.23, ss, N = 15, band 0 (D = 47), 13.6% under code 7

The lowest bandwidth is 22% above 5.6 MHz and the highest 27% under 10.4 MHz. The code range spans
6 to 13 units, a ratio of 2.17, and the spread of D over N, band and corner is 1.62, so about 14%
is left at each end for the random spread of I_unit against the rule. A unit current 1.061 times
larger would centre the bandwidths on 7.63 MHz, the geometric mean of the two limits.

Candidates for C1 and C2 from the same function, with R1 at 130 ohm and the pump above:

.. list-table::
   :header-rows: 1

   * - C1, C2
     - Least phase margin
     - Bandwidth
   * - 750 pF, 24 pF
     - 59.5 deg
     - 7.48 to 8.61 MHz
   * - 800 pF, 24 pF
     - 60.7 deg
     - 7.40 to 8.50 MHz
   * - 800 pF, 27 pF
     - 60.1 deg
     - 7.45 to 8.55 MHz
   * - 800 pF, 30 pF
     - 59.6 deg
     - 7.50 to 8.60 MHz
   * - 850 pF, 27 pF
     - 61.2 deg
     - 7.38 to 8.46 MHz

Precharge
~~~~~~~~~

The preset brings vctrl, and C1 behind R1, to v_mid before the loop closes. The charge that it
must deliver is (C1 + C2) * cap_scale times the step.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - C1 + C2 at the corner
     - 827 pF
     - 910 pF
     - 744 pF
   * - charge from vss to v_mid
     - 0.24 nC
     - 0.24 nC
     - 0.23 nC
   * - charge from vdd to v_mid
     - 0.34 nC
     - 0.36 nC
     - 0.32 nC
   * - R1 * C1
     - 104 ns
     - 132 ns
     - 80 ns
   * - vctrl within 1% of v_mid, from vss / vdd
     - 231 / 456 ns
     - 432 / 742 ns
     - 113 / 293 ns
   * - C1 within 1%, from vss / vdd
     - 572 / 684 ns
     - 835 / 991 ns
     - 405 / 499 ns

The charge rows are estimates from the values and the levels of the preset table (v_mid 0.293,
0.267 and 0.308 V). The settling rows are schematic, from ``python3 -m pytest -q -rA -n 2
tests/test_preset.py`` with this filter. The pull-down path of the buffer sinks up to about 1.3 mA,
because at 450 uA the 0.36 nC from vdd at ss took 1214 ns against 0.9 us. With 0.9 mA it took
814 ns. Every case now passes, the slowest with 18% to spare.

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

Mux bench
~~~~~~~~~

The ``mux`` bench (row mux_pulse) runs ``cml2cmos`` and the mux on transistors over 20 fixed seeds,
with a threshold offset of 15 mV sigma (delvtrand) on every transistor. It is the Python bench
``cupll/mux_bench.py``, and you run one corner with::

   signoff sim signoff/cupll.toml mux --corner tt_0v70_25c

Each seed runs in its own folder (``seed01`` to ``seed20``), at most ``CUPLL_WORKERS`` at a time (2
when it is not set), and the bench writes ``mux_pulses.txt`` with one row a seed.

A short run of the nominal ring first gives the shape of the PLL clock. It holds the ring, its bias
and V-to-I near 3.75 GHz (band 1 and vtune 0.289 V at tt, band 0 and 0.262 V at ss, band 2 and
0.298 V at ff) with ``cml2cmos_tap`` on every stage. It measures the levels of o3p and its 20 to
80% rise over the last periods, and the source resistance as the swing over a fifth of the ring's
current. The bench fails when the ring lands more than 10% from 3.75 GHz. Each seed then drives
``cml2cmos`` from two antiphase waves at exactly 3.75 GHz between those levels, behind that
resistance, starting at the middle level so that the coupling capacitors start at their bias. Each
side is asin(beta sin x) / asin(beta), with beta set for the ring's rise (tanh(k sin x) / tanh(k)
for a rise faster than a sine's), so the source has no breakpoints to shorten the time step. A
stopped clock holds its peak or trough. The bench fails when the pin's levels stray by more than
10% of the swing or its rise by more than 30% from the ring's.

The reference is a 250 MHz square with 20 ps edges behind 100 ohm · res_scale. ``clk_out`` carries
20 fF · cap_scale for the next stage and 10·wire_cap. The reference, the selects and the dead flags
cross the macro with 10·wire_cap each, and the buffer's pins and output carry 4·wire_cap.

Every seed switches in this order, with the times drawn from its seed:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Step
     - Stimulus
   * - PLL
     - Both dead flags fall, ``sel_pll`` is high from the start.
   * - PLL to reference
     - ``sel_pll`` falls and ``sel_ref`` rises, 0.4 to 1.0 ns before a falling reference edge.
   * - Reference to park
     - ``sel_ref`` falls, so the reference passes exactly one pulse.
   * - Park to PLL
     - ``sel_pll`` rises after the reference enable has cleared.
   * - Away from a dead PLL clock
     - After three periods the PLL clock stops, high in odd seeds and low in even ones. 0.25 to
       0.4 ns later ``dead_pll`` rises, ``sel_pll`` falls and ``sel_ref`` rises.
   * - Away from a dead reference
     - The reference stops with the PLL clock's level, high on its next rise or low on the falling
       edge that enables it. 0.25 to 0.4 ns later ``dead_ref`` rises and ``sel_ref`` falls, and
       ``clk_out`` must be low 0.15 ns on.

Each select edge comes 0.3 to 0.8 of a PLL period after a falling edge of the PLL source and at
least 0.3 ns from a falling reference edge, so the synchroniser's decision is known. From the clocks
at the mux inputs the bench works out when each enable must rise and clear, and the edges that
``clk_out`` must then show, a clock stopped high giving a falling edge at its flag. Every edge of
``en_pll``, ``en_ref`` and ``clk_out`` must follow its due time by 5 to 120 ps. A missing or extra
edge, an edge of the wrong direction, an aborted run or a missing vector fails the bench. The
figure ``min_pulse_pct`` is the shortest complete high or low pulse of ``clk_out``, as a share of
the 3.75 GHz period, over every seed. The seed decks run with a 4 ps step limit and
``rshunt=1e9``.

The figures below are from the schematic, made by the command above at each corner on commit
95aeee8, one corner after another with two seeds at a time, on a machine shared with other
simulation jobs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ``min_pulse_pct`` (at least 45)
     - 46.36
     - 45.59
     - 46.63
   * - Worst seed
     - 6
     - 6
     - 15, and 6 within 0.01
   * - Shortest pulse after the return to the PLL
     - 47.08%
     - 46.40%
     - 47.15%
   * - Largest delay behind a due edge
     - 46.6 ps
     - 61.9 ps
     - 36.8 ps
   * - Ring near 3.75 GHz, o3p levels
     - 3.692 GHz, 0.004 to 0.246 V
     - 3.753 GHz, 0.014 to 0.230 V
     - 3.678 GHz, 0.002 to 0.246 V
   * - Ring rise, mean rise at the pin, source resistance
     - 61.5 ps, 61.9 ps, 672 ohm
     - 61.3 ps, 61.6 ps, 718 ohm
     - 60.8 ps, 61.3 ps, 576 ohm
   * - CPU (bench's own figure)
     - 1.44 minutes
     - 1.44 minutes
     - 1.64 minutes

No seed shows a runt. The shortest pulse is set by the duty cycle of ``cml2cmos`` under mismatch,
and seed 6 is at or within 0.01% of the worst at every corner. In 18 seeds of 20 it is a high pulse
of the first PLL span, while the buffer's coupling capacitors still settle from the operating
point, so the figure reads about 0.5 to 0.8% of a period below the settled pulses after the return
to the PLL (computed from the same runs).

The CPU time follows the load of the machine more than the bench's own work. At ff the 20 seeds
take 57394 time points, 1.58 ms of CPU each in this run, and the same decks took 1.1 to 1.8 ms a
point in single runs at other times. At 1.1 ms a point the bench would take about 1.2 CPU minutes
at ff, and at 1.8 ms about 1.9 (estimate from these counts).

Closed loop
-----------

The loop bench closes the loop in the two runs that the specification allows. The settling run has
the oscillator and divider fitted at the corner (an OpenVAF model of frequency against vtune from
four ring runs, and the divider's delay) and every other block on transistors. It starts from v_mid
about 220 ps behind the reference and holds 32 reference cycles once the error stays within 2 ps.
The transistor run starts in lock, holds 10 reference cycles, takes a 100 ps phase step and runs 15
more cycles. The fitted, fully behavioural loop takes the same step, and step_error_pct is the
largest difference of the two responses over those 15 cycles. You run one corner with::

   signoff sim signoff/cupll.toml loop --corner tt_0v70_25c

N is signoff's ``divide`` parameter, 15 when it is not given. ``make loop-n DIVIDE=8
CORNER=tt_0v70_25c`` runs the bench with ``--at divide=8``, and the run folder then carries the
suffix ``_divide_8.0``. N, the reference period and the reference edges of the settling run, the
transistor run and the model are kept in ``cupll/loop_constants.py``.

Start in lock
~~~~~~~~~~~~~

One pre-run of the whole macro at the vtune where the fitted curve gives N times 250 MHz reads the
ring's frequency from 6 ns to the divider's first edge after its release at 9 ns. A probe reference
edge 3.5 ring periods after the release measures the PFD's delays (prerun_pfd_offset_ps), and the
pre-run ends 0.25 ns later. The ring starts from its kick at t = 0, so the divider's first edge
scales with the ring's period. Two pre-runs 0.16% apart at tt (commit 4f0340a) put it 36.3107 and
36.3108 ring periods from the start.

The main run therefore takes one step from the pre-run along the fitted slope, stretches its kick
and controller steps by the pre-run's frequency over the target (input_time_scale), and expects the
divider's first edge at the pre-run's edge times the same factor. The step from the fitted slope
left 1.4% (tt), 0.5% (ss), 1.8% (ff) and 2.0% (tt at N = 8) of the pre-run's error. A pre-run
within 0.33% is therefore enough, which allows 3% against the search's 0.01%, and one further off is
followed by another on the secant. The main run's own ring frequency before its first reference
edge (ring_error_pct) and the distance of its first divider edge from the expected one
(first_edge_error_ps) show how well the step landed.

The reference edges are placed at the settling run's mean phase ahead of that edge, because the
pump's switches put charge on vctrl at every PFD event and the loop holds the phase offset that
balances it. Figures whose names begin with ``input_`` are inputs of the transistor run, and those
that begin with ``prerun_`` come from its lock search. hold_mean_phase_ps starts from
input_start_phase_ps, the offset at which the settling run's loop came to rest, and the run
without mismatch of the static phase deck checks it (see Static phase error).

Loop fit
~~~~~~~~

Both step responses are fitted with a sampled charge-pump loop, one sample per reference edge. The
pump charge of each edge acts through C1 from the next edge on, and through R1 as a pulse that C2
spreads with the filter's pole, (C1 + C2) / C2 = 30.6 times the zero. The fit gives the loop gain
K = I_cp K_VCO / (N (C1 + C2)), the zero, the natural frequency sqrt(K) and the damping. On the
model's response at tt it returns 296.32 per us^2 against 296.30 computed from the model's pump
current, K_VCO and filter, and a zero of 1.532 MHz against 1.530 MHz.

Row loop_gain_agreement holds loop_gain_ratio within 0.9 to 1.1. It is the transistor run's loop
gain, fitted with the zero held at the model's, over the model's gain. The zero is held because
both runs have the same filter, and over 15 cycles a free zero trades against the gain. A 1 ps
error in the baseline before the step moves a free fit's gain by 8% and a held fit's by 2.6%, and
0.5 ps rms of noise by 4.7% and 0.4%. The free fits and their ratios are printed as well.
step_error_pct alone passes loop gains from 0.65 to 1.45 times the model's.

Static phase error
~~~~~~~~~~~~~~~~~~

Row static_phase_error reads static_phase_ps, the magnitude of the transistor run's held mean
phase (static_mean_phase_ps, equal to hold_mean_phase_ps) plus three times the 95% upper bound of
sigma of the PFD and pump's phase offset over the 20 fixed seeds of the mismatch module
(static_mismatch_3sigma_ps). Every phase of the loop bench is the rising edge of ``clk_div`` less
that of ``ref_clk``, both taken at the PFD's inputs at half the supply, so a positive figure means
that the reference edge leads. The seeds put 15 mV sigma on every transistor of ``pfd`` and
``chargepump`` and of the cells that they instantiate.

The seeds run ``benches/static_phase.sp``. It holds vctrl at the transistor run's lock voltage
with the calibrated code, feeds the pump from the bias block, and drives both PFD inputs through
100 ohm with 20 ps edges, with the macro's wire loads on the clocks and on up, dn and their
complements. The two clocks are aligned for three cycles, then the divided clock comes 20 ps late
for one cycle and 20 ps early for the next. The deck integrates the current of the vctrl source
over each cycle, centred on its edge (q_start, q_aligned, q_late and q_early).

A late divided clock lengthens the up pulse, so the loop comes to rest where the net charge of a
cycle is zero. When q_aligned is negative, the offset is -q_aligned / I_up, with I_up = (q_late -
q_aligned) / 20 ps, and when it is positive the dn side's current is used in the same way. Each
seed's currents come from its own run, so they include the excess charge of a one-sided pulse. A
seed fails the bench when its first two aligned cycles differ by more than 0.25 ps, when its
charge does not rise with the phase, or when its up and dn currents differ by more than two times.

The run without mismatch (folder ``seed00``) gives the systematic offset (static_systematic_ps).
The mean term already holds it, and it is printed as a check. static_pump_ua is that run's current
on the correcting side.

The 21 runs go in a process of their own beside the transistor run, at most ``CUPLL_WORKERS`` at a
time (2 when it is not set), each in its own folder under ``static_phase``. A failed seed fails the
bench after its other figures are printed. You can run the seeds alone at one corner from a loop
bench folder, which holds signoff's header and cell netlist::

   python3 -m cupll.static_phase --corner ss_0v665_125c --code 5 --vctrl 0.262 \
      --netlists build/signoff/cupll.sim.loop/spec/loop/ss_0v665_125c --folder build/static_phase_ss

The figures below are schematic. The tt column is the loop bench, ``CUPLL_WORKERS=1 signoff sim
signoff/cupll.toml loop --corner tt_0v70_25c`` on commit d44a23a. The ss and ff columns are the
seeds alone on the same commit, two at a time, at the code that the loop bench's calibration took
on commit a729be8 and at the vtune where the ring alone runs at 3.75 GHz (see Mux bench). Their
totals take the systematic offset in place of the held mean, so they are estimates.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - code, vctrl
     - 3, 0.2914 V
     - 5, 0.262 V
     - 1, 0.298 V
   * - static_mean_phase_ps
     - 4.61
     - not run
     - not run
   * - static_systematic_ps
     - 4.37
     - 5.77
     - 4.42
   * - static_seed_sigma_ps (sample)
     - 3.43
     - 4.46
     - 3.41
   * - static_mismatch_3sigma_ps
     - 14.10
     - 18.34
     - 14.04
   * - static_phase_ps
     - 18.71
     - 24.1 (estimate)
     - 18.5 (estimate)
   * - static_pump_ua
     - 200.9
     - 213.4
     - 180.8
   * - CPU minutes of the 21 runs
     - 2.70 (one worker)
     - 2.39
     - 3.25

The CPU minutes were taken with the machine loaded by other runs. Beside the transistor run the
seeds add no wall time to the bench.

Most of the spread comes from the pump's servo. Its offset holds the dummy node off vctrl, and
each pulse then shares the charge of the source drains with vctrl (see the design failures).

Figures
~~~~~~~

The figures below are schematic, with the settling run on the fitted oscillator and divider, from
the loop bench in the clean-clone run of ``.ci/run`` on commit a729be8, with every other bench on
the machine at once.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - band, code
     - 1, 3
     - 0, 5
     - 2, 1
   * - lock_pp_ps
     - 0.913
     - 1.18
     - 1.59
   * - settle_pp_ps
     - 0.913
     - 0.426
     - 0.224
   * - settle_us
     - 0.418
     - 0.646
     - 0.454
   * - settle_mean_ps (input_start_phase_ps)
     - 4.74
     - 4.01
     - 4.48
   * - hold_pp_ps
     - 0.86
     - 1.18
     - 1.59
   * - hold_mean_phase_ps
     - 4.54
     - 4.12
     - 4.07
   * - prerun_count
     - 1
     - 1
     - 2
   * - prerun_ring_error_pct
     - -0.1613
     - +0.1489
     - +0.0059
   * - prerun_pfd_offset_ps
     - +0.13
     - -1.47
     - +0.94
   * - ring_error_pct
     - -0.0028
     - -0.0014
     - +0.0059
   * - first_edge_error_ps
     - +0.59
     - +0.00
     - +0.04
   * - step_error_pct
     - 2.65
     - 5.14
     - 1.26
   * - step_recovered_pct
     - 96.3
     - 92.4
     - 96.5
   * - model_step_peak_ps
     - 16.7
     - 13.6
     - 20.4
   * - model_loop_gain_per_us2, model_zero_mhz
     - 296.8, 1.535
     - 206.7, 1.168
     - 370.2, 2.019
   * - transistor_loop_gain_per_us2, transistor_zero_mhz
     - 344.0, 1.751
     - 333.0, 1.954
     - 392.6, 2.130
   * - transistor_held_zero_gain_per_us2
     - 312.2
     - 226.9
     - 378.3
   * - loop_gain_ratio
     - 1.052
     - 1.098
     - 1.022
   * - free_gain_ratio, zero_ratio
     - 1.159, 1.140
     - 1.611, 1.672
     - 1.061, 1.055
   * - natural_ratio, damping_ratio
     - 1.077, 0.944
     - 1.269, 0.759
     - 1.030, 0.976
   * - spur_dbc
     - -70.0
     - -67.7
     - -80.0
   * - power_mw
     - 4.40
     - 3.64
     - 5.29
   * - count_errors
     - 0
     - 0
     - 0
   * - correction_sign
     - 1
     - 1
     - 1

At ss the transistor response runs ahead of the model's from the fourth cycle after the step and
stays about 5 ps ahead from the tenth. A free fit describes it only to 1.2% of the step (rms) and
gives it 1.6 times the model's gain and zero, while the gain with the zero held reads 1.098, just
inside the row. The model's pump carries the steady current at the code, which is less charge per
unit of phase error than the PFD and the pump deliver (see Sizing under Loop filter). At tt and ff
the free fits stay within 14% and the held ones within 6%.

CPU time
~~~~~~~~

The bench prints the CPU minutes of each part (user and system time of the bench and its ngspice
runs). The table gives them for the same three runs, in the clean-clone CI run of a729be8. The lock search runs beside the settling run,
so a corner takes less wall time than its total.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Part (CPU minutes)
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - calibration
     - 0.86
     - 0.82
     - 1.16
   * - ring fit, divider delay and pump
     - 1.06
     - 1.08
     - 1.63
   * - settling run, with its operating point and behavioural sizing run
     - 2.78
     - 4.17
     - 4.60
   * - lock search (pre-runs)
     - 0.79
     - 0.79
     - 2.44
   * - transistor run
     - 8.98
     - 8.43
     - 12.20
   * - whole bench
     - 14.48
     - 15.32
     - 22.05
   * - transistor run, time points
     - 27031
     - 26888
     - 36112

The budget is 15 CPU minutes a corner. tt meets it and ss and ff do not. The CPU minutes rise with
the load from other work, while the time points do not: the same ff deck and figures took 20.0 CPU
minutes in a run of commit 93b5f32 under a load of about 3. On commit 4f0340a the bench took 17.5
CPU minutes at tt under a load of about 4.5, with two pre-runs (1.97) and a transistor run of
27713 time points (9.91). The savings since then come from four changes:

* one pre-run in place of two wherever the fitted curve lands within 0.33% (0.7 to 1.0 CPU minutes),
* the main run ending 0.4 ns after its last reference edge in place of 3 ns (2.4% of its time
  points),
* the behavioural run that sizes the settling run covering 1.2 us before 4.8 us (17.7 s of CPU for
  4.8 us at ff),
* the divider delay run ending after two divided periods at 11.4 ns in place of 14.5 ns (0.29
  against 0.46 CPU minutes at tt).

At ff the transistor run keeps its 3 ps limit and the settling run its 2 ps windows, and together
they take about three quarters of the bench. Longer steps stop the transistor runs at ff or cost as
much CPU (see the design failures). The transistor run spends 92% of its time loading the device
models, at about 4.1 Newton iterations a time point. On the first 3 ns at ff, ``vntol`` and
``abstol`` ten times looser removed 0.3% and 5.6% of the iterations, and 7.4% together.

Divider
-------

The divider chains three TSPC 2/3 cells, so N = 8 + 4·p2 + 2·p1 + p0 runs from 8 to 15. A retiming
flop, clocked by the first cell's output, takes o3, or p2 together with mod2, so that ``clk_div``
stays high for 40 to 50% of its period from N = 12 up. ``rst`` clears every cell and the retiming
flop. The controller launches the reset on a falling ``clk_div`` edge and releases it on a reference
edge.

Watch divider
~~~~~~~~~~~~~

The controller's reference watch counts edges of ``clk_watch``, the ring divided by two. The cell
``watchdiv`` (``vdd vss clk out``, in ``spice/watchdiv.sp``) is one TSPC flop with its inverted
output fed back, so ``out`` toggles on every rising edge of ``clk``. It has no reset, so it keeps
running through ``div_rst`` and the watch never loses its clock while the divider is held. qb has no
keeper either. With no reset and ``clk`` at mid-rail, a keeper latch inside the toggle loop left the
operating point without a solution at ff, -40 C, while a bare qb holds its charge through the low
phase of the slowest ring. The output stage drives ``clk_watch`` across the macro to the controller.

``clk_watch`` comes from stage 1 of the ring through a ``cml2cmos`` buffer of its own, in place of
the dummy tap that stage had. ``cml2cmos_tap`` is the front end of ``cml2cmos`` drawn flat, so the
buffer loads stage 1 as the tap did and the five stages stay balanced. The divider keeps
``clk_ring`` on stage 5 to itself, with the same load and edge as before. ``dn`` and ``clk_watch``
are pins of the macro, and ``tests/test_macro_pins.py`` checks that every controller port facing
the macro has its pin.

Row watch_divider holds the watch clock to no miscount in the divider bench, at the ring's fastest
setting with the fast passives. Every watch period after the first two must span exactly two
periods of the source, and a period of the wrong length, a missing period and a pulse shorter than
30% of the watch period each count as one miscount (``watch_miscounts``).

The loop bench runs the whole macro, so it carries the watch buffer and divider on stage 1 and the
new pins. Its rows still hold at tt, from the schematic, made by ``signoff sim signoff/cupll.toml
loop --corner tt_0v70_25c`` on commit 7f3e40a (16.6 CPU minutes):

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Value
     - Limit
   * - ``lock_pp_ps`` (settling run, transistor run 0.490)
     - 0.877 ps
     - at most 5 ps
   * - ``spur_dbc``
     - -85.6 dBc
     - at most -35 dBc
   * - ``power_mw``
     - 4.479 mW
     - at most 20 mW
   * - ``step_error_pct``
     - 4.22%
     - at most 20%
   * - ``loop_gain_ratio``
     - 1.082
     - 0.9 to 1.1

Divider bench
~~~~~~~~~~~~~

The ``divider`` bench (row divider_modulus) is the deck ``benches/divider.sp`` with the post script
``python3 -m cupll.divider_bench``. It runs at every corner with the fast passives (res_scale 0.85,
cap_scale 0.90). You run one corner with::

   signoff sim signoff/cupll.toml divider --corner tt_0v70_25c

The deck makes two runs. The first holds the ring at band 0 with vtune at vdd, its bias and V-to-I,
and the loads that the top gives it: ``cml2cmos`` on stages 1, 3 and 5, with the watch divider
behind the buffer on stage 1, and ``cml2cmos_tap`` on stages 2 and 4. No preset level or pump
excursion can take vtune above the rail, so this is the fastest clock that the divider can see. The
run lasts 3 ns, and the ring's frequency, the levels of o5p and its 20 to 80% edge are measured over
8 periods from 1.5 ns.

The second run holds only the two buffers, the divider and the watch divider, because every
transistor of a circuit is evaluated at every time point. Each buffer is fed from the source through
resistors of its own. The deck starts with the parameter phase at 0, and the control block
sets it to 1 with the figures of the first run and resets, so that the netlist swaps in the second
circuit. A differential source clocks the buffer at 10% above the ring's frequency. Each side is a
trapezoid between the ring's levels, with the ramp that gives the ring's 20 to 80% edge, behind the
stage's output resistance (its swing over its share of the five tails). The waveform starts at the
middle level, so the buffer's coupling capacitors need no time to settle. ``clk_div`` carries
10·wire_cap and a 0.5 fF pin for the controller's clock buffer, and the buffer output 4·wire_cap.
``clk_watch`` carries the same loads as ``clk_div``.

Testbench XSPICE flops stand in for the controller, each with its delays set. One samples the
request on a falling ``clk_div`` edge and enters the reset, and the other is cleared by the request
and releases the reset on the next reference edge. The bits and the reset follow one plan in clock
periods:

.. list-table::
   :header-rows: 1
   :widths: 14 40 46

   * - N
     - Window starts
     - Window ends
   * - 8
     - release on the first reference edge, bits at 8 since power-up
     - change to 9
   * - 9, 10
     - change on the fly
     - next change
   * - 11
     - change on the fly
     - reset launched on a falling ``clk_div`` edge
   * - 12
     - release on a reference edge, the bits moved from 11 to 12 in reset
     - change to 13
   * - 13, 14
     - change on the fly
     - next change
   * - 15
     - change on the fly
     - reset launched on a falling ``clk_div`` edge, end of the run

Each window lasts 5.25 periods of its divisor. Its first two periods are skipped, and every later one
must hold exactly N cycles of the source, counted at the buffer's input, so that a pulse lost in
``cml2cmos`` is a miscount too. After a release every pulse is judged. A period of the wrong length,
a missing period, a pulse shorter than 30% of the divided period and a reset entered while
``clk_div`` is high each count as one miscount.

The post script reads the plan back from the recorded bits, request and reference, and fails unless
it is the plan above. It also fails on a missing or garbled log or raw file, a record that ends
before the last launch, a reset that is never released, a clock less than 5% above the ring or more
than 0.2% off the deck's own figure, or an edge at the buffer more than 30% off the ring's. It
prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - ``ring_ghz``
     - frequency of the ring at band 0 with vtune at vdd
   * - ``clock_ghz``
     - frequency of the source, 1.10 times ``ring_ghz``
   * - ``ring_edge_ps``, ``pin_edge_ps``
     - 20 to 80% rise of o5p in the ring run and at the buffer in the divider run
   * - ``source_ohm``
     - series resistance of each side of the source
   * - ``miscounts``
     - miscounts over every window, judged by the row
   * - ``min_pulse_ps``
     - shortest high or low ``clk_div`` pulse that was judged
   * - ``watch_miscounts``
     - miscounts of ``clk_watch``, judged by row watch_divider
   * - ``cpu_minutes``
     - sum of the two runs' "Total analysis time" from ``rusage time`` in the log

Both runs use ``chgtol=1e-15`` and ``rshunt=1e9``. The ring run has a 2 ps step limit and the divider
run 1.5 ps. The charge tolerance follows the former single run, where ``1e-16`` set the step to
0.61 ps on average at ff while ``1e-15`` moved the shortest pulse by under 1 ps.

Results
~~~~~~~

The figures below are from the schematic, made by ``signoff sim signoff/cupll.toml divider --corner
CORNER`` on commit b8fce1d, one corner after another, on a machine shared with other simulation
jobs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ``ring_ghz``
     - 12.455
     - 8.823
     - 15.863
   * - ``clock_ghz``
     - 13.700
     - 9.705
     - 17.450
   * - o5p levels
     - 0.008 to 0.279 V
     - 0.022 to 0.325 V
     - 0.004 to 0.255 V
   * - ``ring_edge_ps``, ``pin_edge_ps``
     - 17.9, 17.9
     - 25.4, 25.5
     - 13.5, 13.6
   * - ``source_ohm``
     - 204
     - 272
     - 165
   * - ``miscounts``
     - 0
     - 0
     - 0
   * - ``min_pulse_ps``
     - 290.37
     - 409.91
     - 225.35
   * - shortest pulse as a share of its period
     - 36.5% at N = 11
     - 36.2% at N = 11
     - 36.9% at N = 11
   * - CPU minutes of the ring run and the divider run
     - 0.15, 1.73
     - 0.13, 2.13
     - 0.17, 1.64
   * - ``cpu_minutes``
     - 1.88
     - 2.26
     - 1.81
   * - time points of the divider run
     - 32381
     - 43144
     - 28082

The shortest pulse in time lasts four source periods, at N = 8 to 11. The ring's top is well above that of the
former bench, which held vtune 50 mV above v_hi and saw 8.08, 6.68 and 9.29 GHz. The former bench
ran the whole ring from power-up in three parts and took 11.1, 13.7 and 14.7 CPU minutes (commit
00a1c20).

With the planted fault ``tests/faults/tspc23_swallow_phase.patch`` applied to a copy of the tree at
commit b8fce1d, ``signoff sim signoff/cupll.toml divider --corner ss_0v665_125c`` reads 100
miscounts in 2.40 CPU minutes. No cell divides by three, so N = 9 to 11 count 8 and N = 12 and 13
count 4, and the reset requested at N = 15 is never launched.

The runs below carry the watch divider. They are from the schematic, made by ``signoff sim
signoff/cupll.toml divider --corner CORNER`` on commit 7f3e40a, ff and then ss, each run alone. The
ring's top is lower than in the first table, which predates later changes to the ring.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ss_0v665_125c
     - ff_0v735_m40c
   * - ``ring_ghz``, ``clock_ghz``
     - 7.211, 7.932
     - 11.986, 13.184
   * - ``miscounts``
     - 0
     - 0
   * - ``min_pulse_ps``
     - 502.07
     - 299.89
   * - watch periods judged
     - 265
     - 265
   * - ``watch_miscounts`` (row watch_divider)
     - 0
     - 0
   * - ``cpu_minutes``
     - 3.81
     - 3.23

The watch divider toggles cleanly at 13.2 GHz, the fastest clock that the ring could give it. The
bench took 3.19 and 3.03 CPU minutes at ss and ff in the clean-clone CI run of commit 14ac050, with
other benches beside it, so the watch divider adds at most about 0.6 CPU minutes a corner.
