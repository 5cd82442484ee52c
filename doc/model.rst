Model bench
===========

The model bench measures the analog blocks on transistors at one corner, turns the results into
the parameters of the behavioural loop, and judges the loop rows of the specification on that
model: the closed-loop bandwidth and phase margin after pump calibration, the same bandwidth with
the calibrated pump current 3 sigma off, and the cold start to lock. The band and code come from the controller's own RTL, and the cold start runs the whole
controller in the behavioural loop. At the typical corner it also estimates the jitter at 3.75 GHz. Every figure comes from the bench's own runs at the corner,
so nothing is shared with the ring or loop benches.

Running the bench
-----------------

Run one corner at a time from the root of the tree::

   CUPLL_WORKERS=2 signoff sim signoff/cupll.toml model --corner ss_0v665_125c

``CUPLL_WORKERS`` sets how many ngspice runs the bench keeps going at once (2 unless set). In the
run folder you find the parameter set ``model_params.toml``, which the behavioural loop reads, the
table ``model_table.csv`` of every (N, band) pair, each block deck with its log, and one folder for
each cold start (``cold_n8``, ``cold_n12``, ``cold_n15``). The bench exits non-zero when a run fails, when a window
has not settled after four runs, or when an N is left without an accepted band or a lock.

Block runs
----------

Each block is measured through the netlists that signoff gives, with its next stage as load and
its clocks fed through 100 ohm with 20 ps edges.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Parameter
     - Run
     - Load
   * - ``levels``
     - Operating point of bias, pump sink and preset with each of sel_lo, sel_mid and sel_hi
       high in turn, vctrl held at 0.3 V
     - V-to-I, ring and five taps
   * - ``bands``
     - One ring run at each level, the bank stepped through bands 0 to 3 and then 4 to 7. Each
       band is held for two settling periods and read over two more.
     - taps on all five stages
   * - ``pump_up``, ``pump_down``
     - Every code, up and dn together and then dn alone, into vctrl held at v_mid
     - bias block and the V-to-I's diode
   * - ``reset_delay``
     - Width of up and dn at half supply with ref and div on the same edges
     - pump at code 7 and the loop filter
   * - ``divider_delay``
     - Divider at N = 15 clocked at 3.75 GHz, from the clock edge to the divided edge
     - PFD input and 10 wire loads
   * - ``r1``, ``c1``, ``c2``
     - Read from the loop filter netlist and scaled by res_scale and cap_scale
     -
   * - 3 sigma of the calibrated pump current
     - Operating point of the bias block, the pump with dn held high and the preset at codes 0, 3
       and 7, vctrl held at v_mid, over the 20 fixed seeds of the mismatch module
       (``benches/chargepump_mismatch.sp``)
     - the V-to-I's diode and wire loads

The ring follows a bank switch within two periods but takes about 3 ns at ss to follow a step of
vtune, so each level has its own run. The first four bands are sized from a lower bound of their
frequency and the last four from band 0 as measured, with 60 steps a period and at most 6 ps.

The seed runs put 15 mV sigma of threshold offset on every transistor of the bias block, the pump
and the preset in the netlists that signoff gives. Each seed gives the down current I_cp and
v_hi - v_lo, and the pump current after calibration is their ratio over its mean, as in the pump
tests (see Charge pump in the blocks guide). The bench takes three times the 95% upper bound of its
sigma at the code that spreads most. The seeds run at most three at once (two unless
``CUPLL_WORKERS`` says otherwise), each in its own folder under ``pump_spread`` with one thread.
Note that signoff's netlist holds the blocks in another order than the pump test's deck, so its
seeds draw other offsets and the two 20-seed figures differ by their sampling spread.

Calibration and loop
--------------------

For every N from 8 to 15, every band whose frequencies at v_lo and v_hi lie on both sides of
N * 250 MHz is calibrated as the controller would do it. The bench forms the two counts of
128 reference cycles from the measured frequencies and passes every pair to ``ctrl_pumpcal``
through ``benches/ctrl_pumpcal_tb.sv`` in Icarus, which returns the verdict, the code and the clamp
flag. For each accepted pair the loop function is taken at the lock point:

- I_cp is the mean of the up and down currents of that code. The PFD and the pump deliver more
  charge per unit of phase error than this, up to 1.2 times on transistors (row loop_gain_agreement,
  clean-clone CI run of 19c14c5).
- K_VCO is the slope of the band's parabola through its three levels, at the vtune that gives
  N * 250 MHz.
- R1, C1 and C2 are those of the corner, and the PFD adds its sampling delay of half a reference
  period.

The bench prints the closed-loop -3 dB frequency and the phase margin of every accepted pair. It
then holds each accepted pair's code and scales I_cp by 1 - 3 sigma and by 1 + 3 sigma, because a
die whose calibrated current lies off the nominal keeps the code that its counts give. The least
bandwidth at the low current and the greatest at the high current are the two 3-sigma rows. A
pair that the logic refuses stays in the table with its verdict and without loop figures, because
the controller would step to the neighbouring band there. A count at exactly 128 is such a case
(N = 10, band 4 at tt), although the frequency brackets the target.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Figure
     - Row
     - Meaning
   * - ``bw_min_mhz``
     - bandwidth_low
     - least -3 dB frequency of the accepted pairs
   * - ``bw_max_mhz``
     - bandwidth_high
     - greatest -3 dB frequency of the accepted pairs
   * - ``pump_3sigma_pct``
     -
     - 3 sigma of the calibrated pump current, in percent
   * - ``bw_min_3sigma_mhz``
     - bandwidth_low_3sigma
     - least -3 dB frequency of the accepted pairs with I_cp times 1 - 3 sigma
   * - ``bw_max_3sigma_mhz``
     - bandwidth_high_3sigma
     - greatest -3 dB frequency of the accepted pairs with I_cp times 1 + 3 sigma
   * - ``pm_min_deg``
     - phase_margin
     - least phase margin of the accepted pairs
   * - ``lock_us``
     - cold_start
     - slowest cold start of N = 8, 12 and 15
   * - ``lock_n``
     -
     - the N of that cold start
   * - ``pfd_reset_ps``, ``divider_delay_ps``
     -
     - the delays of the parameter set
   * - ``jitter_ps``
     - jitter, jitter_stretch
     - integrated jitter from 1 to 125 MHz at 3.75 GHz, tt only (estimate)
   * - ``jitter_estimate_*_ps``, ``share_estimate_*_pct``
     -
     - each source's part of it and its share of the variance (estimate)
   * - ``period_jitter_ratio``
     -
     - period jitter of the ring's white noise over the closed form of one cell (estimate)
   * - ``cpu_minutes``
     -
     - CPU of the bench and its runs, with ``cpu_*_minutes`` for each part

The impulse sensitivity of the ring, which the jitter estimate needs, is described below.

Cold start
----------

Each cold start runs the controller RTL through d_cosim in the behavioural loop with the corner's
parameter set, from power-up with a reset release, a write of DIVN and a write of CTRL with
enable. The vctrl precharge sits off v_mid by the precharge buffer's 3-sigma offset with mismatch
on the preset alone (43.0, 40.9 and 44.7 mV at tt, ss and ff, from ``tests/test_preset.py``),
above v_mid for N = 8 and 15 and below it for N = 12, so every start pulls in from the frequency
error that the offset gives at CLOSE. The start ends when the lock flag is set and the phase error
stays within 10 ps of its final value, whichever is later. The bench prints the time of every state
beside it.

The budget below is the model's at ss, from ``CUPLL_WORKERS=2 signoff sim signoff/cupll.toml model
--corner ss_0v665_125c`` on commit 6d4a3fa (model with transistor-measured blocks). Each state's time
runs from its entry to the next state's, and BIAS starts at power-up, so it holds the reset release
and the two register writes as well.

.. list-table::
   :header-rows: 1
   :widths: 22 16 16 16 30

   * - State
     - N = 8
     - N = 12
     - N = 15
     - Budget of the controller guide
   * - BIAS
     - 0.162 us
     - 0.164 us
     - 0.161 us
     - 0.13 us
   * - DIVRST
     - 0.028 us
     - 0.026 us
     - 0.028 us
     - 0.02 us
   * - BAND
     - 0.826 us
     - 0.819 us
     - 0.557 us
     - 0.78 us, 1.04 us with four counts
   * - PUMP
     - 1.053 us
     - 1.057 us
     - 1.051 us
     - 1.03 us
   * - CLOSE
     - 0.004 us
     - 0.004 us
     - 0.004 us
     - one reference cycle
   * - LOCKWAIT
     - 0.781 us
     - 0.909 us
     - 0.909 us
     - pull-in plus 0.51 us
   * - lock flag
     - 2.854 us
     - 2.978 us
     - 2.710 us
     -
   * - phase within 10 ps
     - 2.742 us
     - 2.922 us
     - 2.578 us
     -
   * - lock_us
     - 2.854 us
     - 2.978 us
     - 2.710 us
     - 5 us

The pull-in from the precharge offset takes two to three lock windows of 32 cycles (0.26 to
0.38 us) at ss, on top of the four windows that declare lock. Without the offset (commit 8ea684b)
LOCKWAIT took 0.53 us. The lock flag comes last at every N, so it sets lock_us.

Results
-------

The figures below come from the model with transistor-measured blocks, each from ``signoff sim
signoff/cupll.toml model --corner CORNER`` on commit 5753c6f (P = 560, two workers). The case of
each extreme is given as N, band and code, and the CPU minutes are those that the bench prints.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 10 14 14 14 12 8

   * - Corner
     - bw_min_mhz
     - bw_max_mhz
     - 3 sigma
     - bw_min_3sigma_mhz
     - bw_max_3sigma_mhz
     - pm_min_deg
     - lock_us
     - CPU (min)
   * - tt_0v70_25c
     - 7.160 (13, 2, 3)
     - 8.315 (9, 2, 1)
     - 12.3%
     - 6.324
     - 9.385
     - 63.07
     - 2.714 (N = 15)
     - 4.30
   * - ss_0v665_125c
     - 6.854 (14, 1, 7)
     - 7.592 (9, 2, 5)
     - 11.8%
     - 6.053
     - 8.550
     - 64.91
     - 2.978 (N = 12)
     - 3.73
   * - ff_0v735_m40c
     - 7.286 (12, 4, 2)
     - 8.553 (10, 3, 0)
     - 12.7%
     - 6.476
     - 9.604
     - 59.65
     - 3.122 (N = 8)
     - 5.05

Every row holds at every corner against 5.6 to 10.4 MHz, 55 deg and 5 us. The bench takes 20, 14
and 27 pairs at tt, ss and ff, and the count difference of the accepted pairs runs from 54 to 85
at tt, 43 to 60 at ss and 58 to 99 at ff. The 3-sigma extremes fall on the same pairs as the
nominal ones. The seed runs of the pump take 0.74, 0.52 and 0.79 CPU minutes, the ring runs about
half of the rest, and the three cold starts about a quarter. At ff each slow-band run aborts at
6 ps and is repeated at 4 ps.

The spread of D over every bracketing band (43 to 99) is wider than the code's range of 6 to 13
units, so both ends of the bandwidth sit at an end of the code. The least bandwidth is the ss case
at code 7 (D = 43, P / D = 13.02) and the greatest the ff case at code 0 (D = 99, P / D = 5.66),
and no code is clamped.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - v_lo, v_mid, v_hi
     - Band 0 at v_lo and v_hi
     - PFD reset
     - Divider delay
   * - tt_0v70_25c
     - 0.2550, 0.2950, 0.3349 V
     - 3.697, 5.947 GHz
     - 33.6 ps
     - 65.3 ps
   * - ss_0v665_125c
     - 0.2256, 0.2652, 0.3049 V
     - 3.097, 4.478 GHz
     - 45.7 ps
     - 78.7 ps
   * - ff_0v735_m40c
     - 0.2714, 0.3114, 0.3515 V
     - 4.712, 7.986 GHz
     - 25.9 ps
     - 57.0 ps

Choosing P
----------

The product P of the code rule is chosen on the three corners of the model bench. The block runs
do not depend on P, so the loop function can judge every candidate from one set of runs. Run the
bench at each corner into its own folder, and then the loop function on the three runs::

   for corner in tt_0v70_25c ss_0v665_125c ff_0v735_m40c; do
       signoff sim signoff/cupll.toml model --corner $corner --out build/model_runs/$corner
   done
   python3 -m cupll.loopgain build/model_runs/*/spec/model --model --write-product

For every P from 300 to 1000 the command codes each accepted pair as ``ctrl_pumpcal`` does and
takes the least bandwidth with I_cp at 1 - 3 sigma and the greatest at 1 + 3 sigma, at each corner.
It keeps the P whose nearer limit lies farthest away, as a ratio, over both ends and the three
corners, among those that leave 55 deg of margin. Products that give the same codes tie, and the
middle one of the tied products is kept. The command writes P and its 3-sigma bandwidths into
``cupll/calibration.py`` and takes about 4 s of CPU. Then set the ``Product`` parameter of
``rtl/ctrl_pumpcal.sv`` to the same value, because ``tests/test_rtl_calibration.py`` compares the
RTL with the calibration function.

On the runs above, every P from 550 to 569 gives the widest margin, and the command keeps 560.
The 3-sigma bandwidths then run from 6.053 MHz (ss, 8.1% above 5.6 MHz) to 9.604 MHz (ff, 7.7%
under 10.4 MHz). P = 526, which centred the unit count on the ring bench's count differences, gives
6.335 to 8.553 MHz nominal and 5.614 to 9.604 MHz at 3 sigma on the same runs (``--product 526``
prints it beside the chosen P), so its ss case at code 6 lay 0.2% above the limit.

Planted fault
-------------

``tests/faults/chargepump_fixed_units_dummy.patch`` puts the drains of three of the six fixed pump
units on the dummy node. The preset's string still follows the whole unit, so the logic keeps its
codes while every loop runs with three units less, and ``bandwidth_low`` must fail at every corner.

The fault was applied to a copy of the tree of commit cd558e7 and the bench run there at each corner
with ``CUPLL_WORKERS=2 signoff sim signoff/cupll.toml model --corner CORNER`` (model with
transistor-measured blocks). Without the patch that tree gave the same bandwidths and margins as
the bench gave on commit 6d4a3fa with P = 526.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - bw_min_mhz with the fault
     - pm_min_deg with the fault
     - CPU (min)
   * - tt_0v70_25c
     - 3.772, missed
     - 54.04, missed
     - 3.03
   * - ss_0v665_125c
     - 4.754, missed
     - 62.30
     - 2.75
   * - ff_0v735_m40c
     - 4.102, missed
     - 49.23, missed
     - 3.29

With P = 560 the fault was applied to a copy of the tree of commit 5753c6f and the bench run there
at tt with ``signoff sim signoff/cupll.toml model --corner tt_0v70_25c``. It gave bw_min_mhz 4.516
and bw_min_3sigma_mhz 3.819, both missed, while pm_min_deg (57.53) and lock_us (3.234) held, in
4.40 CPU minutes. The higher P gives each pair more coded units, so the three lost units take a
smaller share than with P = 526.

Impulse sensitivity of the ring
-------------------------------

The jitter estimate needs the impulse sensitivity function (ISF) of every ring output, as defined
in Monolithic Low Phase Noise Oscillators for Moderate Frequency Applications, Chapter 2.3.
``cupll/isf.py`` finds it by injecting small charges into one node at a time and reading how far
the ring's phase has moved a period later. ``ring_isf(folder, band, vtune)`` returns a ``NodeIsf``
for each of o1p to o5n and the ring's period.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Field
     - Meaning
   * - ``node``
     - the kicked node, for example ``o3p``
   * - ``theta``
     - phase of each kick in rad, 0 to 2 pi, sorted, with 0 at the rising zero crossing of
       v(o1p) - v(o1n) for every node
   * - ``gamma``
     - the dimensionless ISF at each theta, positive where added charge advances the ring
   * - ``q_max``
     - the node's capacitance times half its peak-to-peak swing, in C

The phase moves by gamma / q_max radians for each coulomb injected, so that product does not
depend on how q_max is defined. ``isf_rms`` and ``isf_dc`` take the root mean square and the mean
over one cycle with the trapezoid rule, so unevenly spaced phases are weighted correctly.
``isf_from_waves`` does the measurement on the arrays of one kicked run and one free run, and
``extract`` runs any oscillator deck the same way.

Ring deck
~~~~~~~~~

The deck holds the bias block, the V-to-I and the ring from the netlists that signoff gives, with
vtune held by a source at the lock point and the bank bits set for the band. Stages 2 and 4 carry
``cml2cmos_tap``, and stages 1, 3 and 5 carry ``cml2cmos`` with a 4-fin inverter on each output,
as in the top. Every net between blocks carries its wire load. The ring is started by a
differential kick on stage 1, and its period holds within 0.05 ps from about 0.7 ns, so the first
0.8 ns are skipped. The step limit is 4 ps, about 67 points a period at 3.75 GHz. A pilot run
stopped on the bias block's enable node with a 5 ps limit, so an aborted transient reruns every
deck at two thirds of the step.

Placing and reading the kicks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A pilot run without kicks gives the period and the first rising crossing after the start-up. The
kicks then follow at intervals of 2 + 1/20 periods, so each lands 1/20 of a cycle later than the
one before and 20 kicks cover the cycle once. Each kick is a trapezoid of current 2% of the period
wide, ramps included, that carries 0.2 fC, which is about 4.5% of q_max. It comes from an ideal
source of the bench, which is a stimulus and not part of the macro.

A free run carries the same source with no charge, because its corners then force the same time
points in both runs and the crossings before the first kick agree exactly. Every node has a run of
its own, and the runs go in parallel, each in its own folder with one ngspice thread
(``CUPLL_WORKERS``, 2 unless set). The phase after each kick is the mean delay of the kicked run's
zero crossings against the free run's, rising and falling, from 0.9 period after the kick to the
start of the next one. The step of that mean from one kick to the next, in radians, times
q_max / charge, is gamma at that kick. Note that the crossings are found from a cubic through two
samples on each side, because a straight line between 4 ps samples misplaces them by up to about
30 fs, which is as much as the 0.1 fC kick moves them. The kick's phase is read from the kicked
run's own last rising crossing.

The node capacitance is the charge over the step that the kick leaves on the node against the
free run. The free run is first moved by the phase so far and scaled to the kicked run over the
period before the kick, because a high-Q tank keeps the swing that earlier kicks left. The median
over the kicks is taken.

A run fails when the reference does not cross zero, when a raw file is missing or cannot be read,
when a kick lies outside the run or too near its end to settle, when a window holds fewer than two
crossings in both runs, when a crossing moves by more than a quarter period, or when a kick does
not push its node the way the charge does.

Linearity and the LC test
~~~~~~~~~~~~~~~~~~~~~~~~~

``make isf`` extracts every node at 0.2 fC and again at 0.1 fC, and fails when the two differ by
more than 5% rms of the first, on any node. It reads the netlists of a model bench run at tt,
which you start first::

   signoff sim signoff/cupll.toml model --corner tt_0v70_25c
   make isf

``ISF_BAND`` and ``ISF_VTUNE`` set the lock point (band 1 and 0.29127 V, the N = 15 row of that
run's ``model_table.csv``). The command is ``python3 -m cupll.isf FOLDER --band B --vtune V
--linearity``, with ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST`` set.

``tests/test_isf.py`` runs the extractor on an ideal LC tank (``tests/cases/isf_lc.sp``). A
van der Pol conductance made of a B source holds it at 1 V and 1 MHz with 1 nF, and it starts at
its amplitude. For v = V cos(phi) the ISF is -sin(phi) with q_max = C V, and the rising crossing
sits at phi = -pi/2, so on the extractor's axis gamma is cos(theta). The test takes 20 kicks of
20 pC and checks the following.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Check
     - Limit
     - Result
   * - rms of gamma against 1/sqrt(2)
     - within 5%
     - 0.7055
   * - amplitude of the fitted first harmonic
     - within 5% of 1
     - 0.996
   * - phase of the fitted first harmonic
     - within 5 deg of 0
     - -0.28 deg
   * - mean of gamma
     - under 0.05
     - 0.017
   * - each point against cos(theta)
     - within 0.1
     - 0.066
   * - q_max against 1 nC
     - within 2%
     - 1.0019 nC
   * - 20 pC against 10 pC
     - within 3% rms
     - 2.3%

The same file checks synthetic runs of known gamma and q_max, the sign of a kick that advances the
phase, a reference inverted by half a cycle, the crossing finder against exact roots, and the
failures above. It takes about 2 s::

   python3 -m pytest -q tests/test_isf.py

Ring results
~~~~~~~~~~~~

The figures below are schematic, from ``make isf`` on commit 530bad5 (band 1, vtune 0.29127 V,
three workers). The ring ran at 266.905 ps, that is 3.747 GHz.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Node
     - q_max (fC)
     - Gamma rms
     - Gamma dc
     - 0.1 against 0.2 fC
   * - o1p
     - 4.485
     - 0.1473
     - -0.0394
     - 3.60%
   * - o1n
     - 4.509
     - 0.1479
     - -0.0392
     - 1.29%
   * - o2p
     - 4.464
     - 0.1469
     - -0.0392
     - 3.17%
   * - o2n
     - 4.517
     - 0.1489
     - -0.0397
     - 1.44%
   * - o3p
     - 4.465
     - 0.1467
     - -0.0389
     - 1.70%
   * - o3n
     - 4.468
     - 0.1474
     - -0.0390
     - 1.98%
   * - o4p
     - 4.465
     - 0.1476
     - -0.0387
     - 1.72%
   * - o4n
     - 4.484
     - 0.1473
     - -0.0394
     - 2.15%
   * - o5p
     - 4.465
     - 0.1469
     - -0.0389
     - 1.97%
   * - o5n
     - 4.502
     - 0.1478
     - -0.0394
     - 2.48%

The ten nodes agree within 1.5% in rms, as the ring's symmetry predicts. The mean of gamma is
negative at every node, so added charge delays the ring on average. The differences at half charge
are numerical. A kicked run takes other time steps than the free run after its first kick, and
the crossings of one window still scatter by a few fs. One extraction of all ten nodes at 0.2 fC
took 6.33 CPU minutes while other runs shared the machine, about 0.5 minutes for each of its
eleven runs of 12.4 ns, and the half-charge pass as much again.

Jitter budget
-------------

At tt the bench estimates the random jitter of the clock in lock at 3.75 GHz. ngspice has no
periodic noise analysis and its devices are silent in a transient, so every figure of this section
is an estimate from simulated sensitivities and device noise. The lock point is the one that the
controller takes at N = 15: the band from the calibration function, the code that ``ctrl_pumpcal``
gives it, and the vtune at which the band's parabola gives 3.75 GHz. The loop function is the one
of the calibration section at that point. The budget is in ``cupll/jitter_budget.py``.

Each source is found on its own and then shaped by the loop, and the densities are added in power:

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Source
     - How it is found
     - Path to the output
   * - ``ring_white``, ``ring_flicker``
     - A transient of bias, V-to-I and ring with all five taps at the lock point gives the voltage of
       every ring node, vtail and vload at 24 phases of one period. At each phase the ring alone is
       held at those voltages by sources, and ``.noise`` reads the current that its devices put
       into each node. The white level is read from 10 MHz to 1 GHz and the flicker coefficient
       (S times f) from 1 to 100 kHz. Each node's noise is weighted by its impulse sensitivity
       function from ``cupll/isf.py``, white as the mean of (Gamma / q_max)^2 S and flicker as the
       square of the mean of (Gamma / q_max) sqrt(K), and the nodes are added.
     - 1 / (1 + G)
   * - ``control``
     - The vtoi_noise bench's own runs (its functions, run again by this bench): bias, V-to-I with
       its swing path, the preset and unknown devices, through the tail current and vload
     - frequency noise over f^2, times 1 / (1 + G)
   * - ``switch``
     - the preset's loop switch, from the same ``.noise`` run
     - as control
   * - ``r1``
     - R1 from the same run, which holds the loop filter. The bench prints it beside 4kT R1 taken
       through C1 and C2 to vctrl and K_VCO.
     - as control
   * - ``pump``
     - ``.noise`` of the pump's output current at the code, with up and dn both high and vctrl at
       the lock point, scaled by the reset pulse's share of the reference period
     - (2 pi / I_cp)^2 times the reference transfer
   * - ``pfd``
     - The PFD is flattened and its edges run as in the reset run. At the mid-supply crossing of
       each node on the ref-to-up and div-to-dn paths, every PFD node is held at its voltage, and the
       node's timing noise is sqrt(S tau / 2) / I, with S its white noise current, I its charging
       current and tau the time it took from 10% of the swing. The nodes add in power.
     - sampled white reference phase, times the reference transfer

Note that the pump's noise deck holds the servo's output vbp at its idle level, because with both
halves on the dummy node floats and the servo would run to a rail in an operating point. The
servo's own noise is left out, which is small beside a pulse of a few tens of ps.

The ring's noise is added node by node, so a device that feeds more than one node counts once on
each and its correlation is lost. To show how much that matters, each held run also takes the
ISF-weighted sum of all ten node currents in one ``.noise`` run, and the bench prints the ratio of
the two (``ring_correlation_ratio_estimate``). The budget itself uses the node-by-node sum.

Budget results
~~~~~~~~~~~~~~

The figures below are estimates from schematic noise runs and the model's loop function, from
``signoff sim signoff/cupll.toml model --corner tt_0v70_25c`` on commit 963ec4c (band 1, code 3,
vtune 0.2913 V, I_cp 161.0 uA, K_VCO 23.69 GHz/V).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Source
     - Jitter, 1 to 125 MHz (ps rms)
     - Share of the variance
   * - bias, V-to-I and preset (``control``)
     - 4.42
     - 60.6%
   * - ring devices, white
     - 3.39
     - 35.5%
   * - filter resistor R1
     - 0.84
     - 2.2%
   * - ring devices, flicker
     - 0.49
     - 0.75%
   * - preset switch
     - 0.44
     - 0.60%
   * - pump, both halves on
     - 0.30
     - 0.27%
   * - PFD edges
     - 0.10
     - 0.03%
   * - total (``jitter_ps``)
     - 5.68
     -

The total misses the 4 ps row and the 3 ps stretch row. The control path gives 185 Hz/sqrt(Hz) of
white frequency noise, mostly from the swing path through vload, and alone exceeds 4 ps. The preset
switch is not negligible but small, and R1 reads 33.9 Hz/sqrt(Hz) at 1 MHz in the noise run against
33.8 from 4kT R1 through the filter. Of the ring's white noise, the triode loads give 55%, the tail
units 16%, the load resistors 13%, the pairs 10% and the cross-coupled units 6%. The ring alone
gives -80.7 dBc/Hz at 1 MHz without the loop, with its flicker corner at 103 kHz. The PFD's nodes
add to 361 fs rms a comparison. Taken with each device's correlation over the nodes (the weighted
sum of the node currents in one ``.noise`` run a phase), the ring's white noise is 1.077 times the
node-by-node sum, so the tail's common-mode share cancels less than the pair noise adds across
each stage.

The jitter step took 8.42 CPU minutes, of which 6.61 were the ISF extraction, 1.15 the control
path's runs, 0.31 the held ring, 0.21 the cycle run, 0.11 the PFD and 0.04 the pump. The bench took
13.54 CPU minutes in all at tt.

Cross-check
~~~~~~~~~~~

The period jitter of the ring's white noise, sqrt(W T / 2) / omega_0 with W the summed white
coefficient, is compared with Eqn. (4) of 1/f and White Noise in RF MOSFET Oscillators under
Low-Level Signal Injection (section Delay Line Phase Noise Modeling). Eqn. (4) is read for the
ring's own bias at balance: one stage with both inputs at the ring's crossing level and both
outputs held there gives I_SS (the eight tail units), and the white drain noise of a tail unit and
of a pair unit with every terminal held gives gamma g_m as S / (4 k T), for the eight tails and
for the four units of one pair side. The swing V_os is that of o1p in the transient, R_eff is
V_os / I_SS and C_eff is t_d / R_eff with t_d a tenth of the period, as the paper's delay model
has it.

The budget gives 402 fs of period jitter and Eqn. (4) 244 fs, so ``period_jitter_ratio`` is 1.65
(estimate). The cell at balance carried I_SS = 365 uA with V_os = 0.242 V, so R_eff = 664 ohm and
C_eff = 40.2 fF, and gamma g_m read 2.15 mS for the tails and 1.89 mS for a pair side. Eqn. (4)
takes the load as a resistor R_eff, whose noise is 2kT / C_eff, while the ring's loads are resistors
in parallel with triode NMOS, whose channel noise is several times that of a resistor of the same
conductance. The held runs put 55% of the ring's white noise in those triode units. Eqn. (4) also
fixes the weight of the tail and pair noise to the transition with factors of 2 / pi and 3 / 2,
leaves out the cross-coupled units, and takes the load as linear. The budget weights every device
by the ISF at its own phase, so the two agree in order of magnitude and differ mainly by the
loads' excess noise.

Phase noise
~~~~~~~~~~~

.. image:: img/phase_noise_tt.png

The figure shows L(f) of each source at the output in lock and the total, estimates from the run
above, drawn by ``make phase-noise-plot MODEL_RUN=FOLDER`` from the ``phase_noise.csv`` that the
bench writes into its run folder. The grey band is the integration band. Sources on the ring side
rise inside the loop's bandwidth and fall as 1 / f^2 outside it, and the pump and PFD are flat in
band.

Tests
-----

``tests/test_model_bench.py`` checks each measurement on signals with a known answer, the worst
cases in both orders, and the failures on missing or garbled input. The pump calibration cases run
the RTL in Icarus. ``tests/test_jitter_budget.py`` integrates white frequency noise through a
first-order loop against its closed form, checks the node-by-node combination on hand-computed
cases with the noise in both halves of the cycle, reads a held node of two resistors whose white
and flicker levels are known, and fails on a missing, cut or garbled noise table. Run them with::

   python3 -m pytest -q tests/test_model_bench.py tests/test_jitter_budget.py
