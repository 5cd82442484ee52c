Oscillator
==========

The oscillator is a five-stage differential ring of PMOS switching pairs. Each stage has a PMOS
tail, and each output is loaded by a resistor to vss in parallel with an NMOS device in triode whose
gate is vload, the load of Monolithic Low Phase Noise Oscillators for Moderate Frequency
Applications, section 4.2. The V-to-I block turns vtune into the tail current and holds the load
swing at vswing through a replica stage built from the ring's own units, so the frequency follows
the tail current and the gain in MHz/V stays nearly constant across a band. A 3-bit capacitor bank on every ring node sets eight
overlapping bands, and band 0 (no capacitor switched in) is the fastest.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Block
     - Ports
   * - ``ring_stage``
     - ``vdd vss inp inn outp outn vtail vload b0 b1 b2``. A bit high switches its capacitors in.
   * - ``ring``
     - ``vdd vss vtail vload b0 b1 b2 o1p o1n ... o5p o5n``. Five stages, stage 1 fed crossed from
       stage 5, every node a port. Band = 4·b2 + 2·b1 + b0. ``spice/ring.sp`` has no ``.include``, so
       a deck includes the cells first and then the ring.
   * - ``vtoi``
     - ``vdd vss vtune ib vswing vtail vload``. ``ib`` must sink about 10 uA from the diode at that
       pin, and ``vswing`` (about 0.3 V) drives gates only.

In the top the taps load each stage alike: ``cml2cmos`` on stage 5 for the divider, on stage 3 for
``clk_out`` and on stage 1 for the watch divider, and ``cml2cmos_tap`` on stages 2 and 4. The ring
benches keep ``cml2cmos_tap`` on stage 1, because its input is that of ``cml2cmos``.

Ring stage
----------

Every transistor of the tail, the pair and the loads is an instance of a unit subcircuit, because
the 15 mV threshold offset of the mismatch runs is per device and does not shrink with fins. A stage
of eight tail units, for example, spreads in current as one unit over the square root of eight.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Device
     - Size
     - Reason
   * - Tail
     - 8 × ``ring_tail_unit``, pmos_slvt, l = 40 nm, 40 fins and 2 kΩ · res_scale to vdd each
     - Twice the minimum length against flicker noise. The 320 fins are an eighth of the V-to-I
       diode. The source resistor drops 90 to 100 mV at 3.75 GHz and cuts each unit's threshold
       offset and noise in the current. The V-to-I diode and the replica tail carry
       the same degeneration, so their ratios to every tail hold.
   * - Switching pair
     - 4 × ``ring_pair_unit`` a side, pmos_slvt, l = 20 nm, 36 fins each
     - Pair to tail strength 0.9 in fins/l. The pair-to-tail sweep below finds less jitter at
       1.5 and 2.0, but both broke rows that 0.9 meets. The V-to-I's replica pair unit has the
       same fins.
   * - Cross-coupled pair
     - 1 × ``ring_pair_unit`` a side, gate on the other output
     - Adds gain near balance and shares the tail, so a switched stage still sends the whole tail
       current to its high side and the replica level holds.
   * - Load resistor
     - 2 kΩ · res_scale
     - Sets the swing alone near the floor. Above it the triode units take the rest of the
       current, and the resistor keeps the load close to linear.
   * - Triode load
     - 4 × ``ring_load_unit`` a side, nmos_slvt, l = 20 nm, 6 fins each
     - Carries the tail current above the floor. The replica in the V-to-I has four of the same
       units. 24 fins a side put vload near 0.35 V, with more overdrive than 40 fins, which lowers
       df/dvload and the loads' share of the noise and offset, and they keep vload under about
       0.42 V, where the swing amplifier still has gain.
   * - Fixed capacitor
     - 18 fF · cap_scale
     - Sets band 0 with the device capacitance, with room above 3.94 GHz at ss for the spread
       under mismatch.
   * - Bank
     - 10, 22, 48 fF · cap_scale with nmos_lvt switches of 8, 18, 40 fins
     - Weights 1 : 2.2 : 4.8. Each switch gives about 1 ps of on resistance times capacitance.

V-to-I and swing loop
---------------------

The input device (nmos_slvt, l = 40 nm, 2048 fins) has 39 Ω · res_scale of degeneration and feeds
a diode of 2560 fins (eight ring tails) whose gate is ``vtail``, so the diode's current noise reaches
the five tails at 0.625 times. The diode has 31.25 Ω · res_scale in its source, the tail unit's
2 kΩ over 64, so its ratio to every tail unit holds. Two fixed currents copied from ``ib`` shape the curve. A 640 uA floor
goes straight into the diode and keeps the ring running with vtune at 0 V (80 uA in each tail). A
further 640 uA is drawn from the source of the input device, so that the device stays off its knee
over the lock range. Without it the tuning curve is convex, and with twice as much it is concave.
These sizes are those of the first V-to-I (16 fins, 5 kΩ, 20 fins, 5 uA) scaled by 128, so the
curve and the lock range are unchanged.

The gates of the floor and pre-bias devices are taken from their 10 uA mirror through 2 MΩ ·
res_scale with 20 pF · cap_scale to vss, a corner at 4 kHz. The fixed currents then carry no noise
of ``ib`` or its mirrors above a few tens of kHz. An NMOS switch shorts the filter resistor while
``ib`` starts and while the supply rises. A PMOS copy of ``ib`` lifts the node ``alive`` as soon
as ``ib`` flows, and ``timer`` then charges from vdd through 200 kΩ and 1 pF, so an inverter on
``timer`` opens the switch about 150 ns later. If the bias block is disabled, ``alive`` falls and
the inverter ``idle`` clears ``timer``, so the next start is bypassed again. The supply detector and
the start-up bench are described in the Start-up part of the bias section of the blocks guide. The
10 uA reference of the fixed currents is copied 16 times (160 uA) so that it charges 20 pF within
the bypass.

The replica is a whole stage with its pair fully switched, built from the ring's own units so that
its current and its load follow the ring's under mismatch. The V-to-I holds its own copies of the
units (``vtoi_tail_unit``, ``vtoi_pair_unit`` and ``vtoi_load_unit``, each the geometry of the ring's
unit), because the preset and start-up decks include ``vtoi.sp`` without the ring. A PMOS-input
amplifier compares the replica output with ``vswing`` and drives ``vload``.

.. list-table:: Replica and swing amplifier
   :header-rows: 1
   :widths: 22 34 44

   * - Device
     - Size
     - Reason
   * - Replica tail
     - 8 tail units with 2 kΩ · res_scale each
     - A ring tail's ratio to the replica averages over eight units on each side, and the
       degeneration reduces the effect of each unit's offset.
   * - Replica on side
     - 4 pair units with their gates at vss and 1 cross-coupled unit whose gate is the off output
     - Carries the whole tail current to the high output, as a switched ring stage does.
   * - Replica off side
     - one pmos_slvt of 180 fins, gate at vswing
     - Carries almost no current, so one device stands for its five units.
   * - Replica loads
     - 2 kΩ · res_scale and 4 load units on the on side, 2 kΩ and one 24-fin device on the off side
     - The on side matches one side of a ring stage unit for unit.
   * - Amplifier tail
     - pmos_lvt, l = 40 nm, 40 fins, 200 uA from ``ib``
     - Transconductance against the amplifier's noise.
   * - Amplifier inputs
     - 4 × ``vtoi_amp_input`` a side, pmos_slvt, l = 40 nm, 12 fins each
     - Four units a side average the input offset. slvt leaves the tail room with inputs near 0.3 V.
   * - Amplifier mirror
     - 2 × ``vtoi_amp_mirror`` a side, nmos_slvt, l = 40 nm, 8 fins with 2.5 kΩ · res_scale each
     - The degeneration (125 mV) cuts the mirror's share of the offset and noise. slvt keeps the
       mirror node low enough that the inputs stay saturated at ss.
   * - Cvload
     - 400 fF · cap_scale
     - Sets the dominant pole of the swing loop with the gates of the forty ring load units.

The V-to-I has 43 transistor instances. A closed-loop AC run of ``vload`` against ``vswing``, with
the forty load units of the ring on ``vload``, falls by 3 dB at 363 MHz at ss (vtune 0.305 V),
1.74 GHz at tt (0.305 V) and 4.8 GHz at ff (0.34 V), with no peaking, and its phase lag at 7 MHz is
1.1° at ss (schematic, scratch deck on commit db4f498). The loop is therefore more than ten times
faster than the PLL.

Note that the ring swing itself stays under vswing (about 0.2 V at tt), because a node never
settles fully within half a period.

Pair-to-tail sweep
------------------

Section 4.1 of Monolithic Low Phase Noise Oscillators for Moderate Frequency Applications treats
the resistor-loaded pair with piecewise-constant noise: a stronger pair switches harder and sheds
the tail's noise, while its own noise grows, so the jitter has a minimum in the ratio of pair to
tail strength. ``make pair-tail`` (``cupll/pair_tail.py``) copies the schematics with every pair
unit, the ring's and the replica's, at 40 times the ratio in fins, and runs the model bench at tt on
each copy. The range is band 7 at v_lo and band 0 at v_hi, and the jitter is the bench's estimate
(model with schematic noise runs, see the model guide).

.. list-table::
   :header-rows: 1
   :widths: 14 14 24 24 24

   * - Ratio
     - Fins a unit
     - Lowest, band 7 at v_lo (GHz)
     - Highest, band 0 at v_hi (GHz)
     - Jitter, estimate (ps rms)
   * - 0.4
     - 16
     - 1.045
     - 6.578
     - 6.26
   * - 0.6
     - 24
     - 1.059
     - 6.376
     - 6.08
   * - 0.8
     - 32
     - 1.058
     - 6.092
     - 5.71
   * - 0.9
     - 36
     - 1.056
     - 5.947
     - 5.68
   * - 1.0
     - 40
     - 1.052
     - 5.805
     - 5.64
   * - 1.2
     - 48
     - 1.044
     - 5.534
     - 5.57
   * - 1.5
     - 60
     - 1.029
     - 5.168
     - 5.20
   * - 2.0
     - 80
     - 1.005
     - 4.659
     - 4.78

These come from ``make pair-tail`` on commit 16827b7 with ``CUPLL_WORKERS=2``. The jitter falls
over the whole sweep, so its minimum is at 2.0, the end of the range. Most of the gain is not the
pair's own switching: the slower ring takes band 0 for 3.75 GHz at a higher vtune and tail current,
where K_VCO is 18.7 GHz/V against 23.9 at 0.9, and both the control path (3.71 against 4.42 ps)
and the ring's white noise (2.87 against 3.39 ps) fall.

Within the range rows the minimum is at 2.0, where the ring bench at ss on the sweep's copy gave
output_high 3.860 GHz against 3.75. That ratio broke two rows that 0.9 meets, both on the sweep's
copy of the schematics at ss: bandwidth_low_3sigma fell to 5.34 MHz (at least 5.6), because the code
rule's product was centred on the former bands and the nominal bandwidth dropped from 6.85 to
6.33 MHz, and the mux bench found only four ring periods in its window at band 0. At 1.5 the rows
below held.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - 1.5
     - 0.9
     - Corner
   * - output_high (GHz)
     - 4.131
     - 4.476
     - ss
   * - output_low (GHz)
     - 1.308
     - 1.399
     - ff
   * - band_overlap (%)
     - 47.0
     - 39.6
     - ss
   * - supply_pushing, stretch (%/%)
     - 0.500
     - 0.596
     - ss
   * - bandwidth_low_3sigma (MHz)
     - 5.80
     - 5.82
     - ss
   * - bandwidth_high_3sigma (MHz)
     - 10.26
     - 10.08
     - ff
   * - mux_pulse (%)
     - 45.39
     - 45.59
     - ss

The 1.5 column comes from ``signoff sim`` of the ring, model and mux benches with
``-D spice_dir=build/pair_tail/ratio_1.50/spice`` on commit 16827b7, the 0.9 column from the
clean-clone CI run of a558de7. Both are schematic, and the bandwidth rows come from the model with
transistor-measured blocks. The ring mismatch bench at ff then stopped on seed 7 at band 7 and
v_lo, which aborted in every retry, so rows ring_mismatch_stopped and ring_swing_min could not be
measured there (at ss it met both, 0 seeds and 0.114 V). The V-to-I start-up test at ff and seed 10
of the preset mismatch test at ff found no operating point either. The wider replica pair is the
cause: with 36 fins the same seed converges in 4 s. The ratio therefore stays at 0.9 until the
operating points of the wider pair are solved and the code rule is centred again for 2.0, and the
sweep's minimum stands in ``signoff/pending``.

Lock range
----------

The presets put v_lo and v_hi on vtune during calibration, and a band is used only when its counts
at v_lo and v_hi bracket the target. The ring bench therefore reports each band's range as the
frequencies at v_lo and v_hi, and it judges the gain only between them. Before the sweep, the bench
solves the operating point of the bias block, the preset, the V-to-I and the ring with ``sel_lo``
high, and again with ``sel_hi`` high, and takes v_lo and v_hi from vtune, rounded to 0.1 mV. It
prints them as ``v_lo_v`` and ``v_hi_v``. The sweep runs from 0.20 V (the floor) through six
points from v_lo to v_hi to 50 mV above v_hi.

The preset makes v_hi − v_lo equal to 8 kΩ · res_scale times ``ib``, about 80 mV at every corner.
The calibration, divider and loop benches take the preset's levels in the same way.

Sizing the bank
---------------

The first transistor ring had a 216-fin pair, 40 fF of fixed capacitance and the bank at 10, 22 and
48 fF, with the switches' off capacitance included. Its lock range was 0.25 to 0.40 V at ss and
0.245 to 0.34 V at ff. Every band tuned well over 1.4:1 at both temperature ends, so the
weights 1 : 2.2 : 4.8 were kept.

.. list-table:: First ring, ss_0v665_125c
   :header-rows: 1

   * - Band
     - fmin (GHz)
     - fmax (GHz)
     - Ratio
   * - 0
     - 2.423
     - 4.334
     - 1.79
   * - 1
     - 2.088
     - 3.838
     - 1.84
   * - 2
     - 1.775
     - 3.318
     - 1.87
   * - 3
     - 1.578
     - 2.972
     - 1.88
   * - 4
     - 1.330
     - 2.515
     - 1.89
   * - 5
     - 1.213
     - 2.297
     - 1.89
   * - 6
     - 1.096
     - 2.074
     - 1.89
   * - 7
     - 1.014
     - 1.921
     - 1.89

.. list-table:: First ring, ff_0v735_m40c
   :header-rows: 1

   * - Band
     - fmin (GHz)
     - fmax (GHz)
     - Ratio
   * - 0
     - 3.728
     - 7.590
     - 2.04
   * - 1
     - 3.211
     - 6.729
     - 2.10
   * - 2
     - 2.728
     - 5.823
     - 2.13
   * - 3
     - 2.424
     - 5.227
     - 2.16
   * - 4
     - 2.042
     - 4.442
     - 2.17
   * - 5
     - 1.863
     - 4.068
     - 2.18
   * - 6
     - 1.681
     - 3.683
     - 2.19
   * - 7
     - 1.556
     - 3.417
     - 2.20

The first ring reached 4.33 GHz at ss (15% over 3.75 GHz) and 1.56 GHz at ff (22% under 2.0 GHz),
with at least 79% overlap. Its gain strayed 8.2% from the secant at ss and 6.7% at ff, both in
band 0 near v_hi. Three changes followed. The fixed capacitor went from 40 to 37 fF to centre the
margins, the pair went back to 144 fins (0.9) because 216 fins hardly moved the range or the
linearity, and the lock range was narrowed to 0.26 to 0.34 V at tt.

Results
-------

The figures below are schematic, from ``CUPLL_WORKERS=3 signoff sim signoff/cupll.toml ring
--corner CORNER`` on commit db4f498 (tt and ff) and 54d5ae7 (ss, the same circuit with new
comments), with the full-scale replica, the degenerated tails and the 18 fF fixed capacitor. The
range and overlap rows hold at every corner, with 30% of margin at ff (1.399 GHz against 2.0 GHz)
and 19% at ss (4.475 GHz against 3.75 GHz). Every band tunes 1.45 to 1.78 : 1 over its lock range.
The gain strays by up to 7.8% from the secant, against 4.1% before, because the narrower loads
bring the swing amplifier closer to the top of its range near v_hi. Supply pushing misses the
stretch row.

.. list-table:: Summary
   :header-rows: 1

   * - Corner
     - v_lo, v_hi (V)
     - fmin (GHz)
     - fmax (GHz)
     - Overlap (%)
     - Gain against secant (%)
     - Pushing (%/%)
     - 3.75 GHz at
     - Ring and vtoi power (mW)
     - CPU (min)
   * - tt_0v70_25c
     - 0.2536, 0.3324
     - 1.058
     - 5.940
     - 56.4
     - 6.07
     - 0.307
     - band 1, about 0.289 V (scratch ring runs)
     - not recorded
     - 26.2
   * - ss_0v665_125c
     - 0.2258, 0.3053
     - 0.875
     - 4.475
     - 39.8
     - 7.37
     - 0.484
     - band 0, 0.262 V
     - 2.95
     - 19.5
   * - ff_0v735_m40c
     - 0.2697, 0.3484
     - 1.399
     - 7.938
     - 64.0
     - 7.82
     - 0.255
     - band 2, 0.298 V
     - 4.63
     - 26.9

.. list-table:: Bands, ss_0v665_125c
   :header-rows: 1

   * - Band
     - v_lo to v_hi (GHz)
     - Ratio
     - K_VCO (GHz/V)
   * - 0
     - 3.095 to 4.475
     - 1.45
     - 17.4
   * - 1
     - 2.399 to 3.556
     - 1.48
     - 14.6
   * - 2
     - 1.858 to 2.782
     - 1.50
     - 11.6
   * - 3
     - 1.564 to 2.348
     - 1.50
     - 9.9
   * - 4
     - 1.238 to 1.858
     - 1.50
     - 7.8
   * - 5
     - 1.097 to 1.648
     - 1.50
     - 6.9
   * - 6
     - 0.963 to 1.446
     - 1.50
     - 6.1
   * - 7
     - 0.875 to 1.314
     - 1.50
     - 5.5

.. list-table:: Bands, ff_0v735_m40c
   :header-rows: 1

   * - Band
     - v_lo to v_hi (GHz)
     - Ratio
     - K_VCO (GHz/V)
   * - 0
     - 4.709 to 7.938
     - 1.69
     - 41.0
   * - 1
     - 3.724 to 6.491
     - 1.74
     - 35.2
   * - 2
     - 2.919 to 5.154
     - 1.77
     - 28.4
   * - 3
     - 2.469 to 4.377
     - 1.77
     - 24.2
   * - 4
     - 1.965 to 3.493
     - 1.78
     - 19.4
   * - 5
     - 1.747 to 3.107
     - 1.78
     - 17.3
   * - 6
     - 1.537 to 2.734
     - 1.78
     - 15.2
   * - 7
     - 1.399 to 2.490
     - 1.78
     - 13.9

.. figure:: img/tuning_tt.png

   Tuning curves at tt_0v70_25c, schematic, from ``signoff sim signoff/cupll.toml ring --corner
   tt_0v70_25c`` on commit 4f0340a, with the quarter-scale replica and 22 fF of fixed capacitance,
   and ``python3 -m cupll.ring_bench plot TUNING_CSV doc/img/tuning_tt.png``. The run of db4f498
   at tt left no curves to draw.

.. figure:: img/tuning_ss.png

   Tuning curves at ss_0v665_125c, schematic, from the ring bench on commit 54d5ae7, drawn in the
   same way.

.. figure:: img/tuning_ff.png

   Tuning curves at ff_0v735_m40c, schematic, from the ring bench on commit db4f498, drawn in the
   same way.

Running the bench
-----------------

Run the bench one corner at a time from the project root, for example::

   signoff sim signoff/cupll.toml ring --corner tt_0v70_25c

It builds its decks from ``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` and ``spice/ring.sp``. A first
deck solves the preset's v_lo and v_hi (see Lock range). The sweep decks load every stage with a
cml2cmos input, and each runs one transient a band with vtune stepped through five points: the
floor of 0.2 V, v_lo, v_mid, v_hi and 50 mV above v_hi. Until commit 9a78ee4 it stepped through
eight, with four more inside the lock range, and gave the same range figures for a third more CPU. The
first two points wait 5 ns, because the coupling capacitors of the tap inputs
settle with a time constant of about 2 ns. Each later point waits 2 ns, and the frequency is the
mean of the last six periods of stage 3, which must agree within 0.5%. The 3.75 GHz point is then
run at the nominal supply and 1% above and below it, with both cml2cmos buffers driving an inverter
each. The bands run in chains of neighbours, one worker each (``CUPLL_WORKERS``, 2 by default,
which gives bands 0 to 3 and 4 to 7), and the supply runs two at a time. Each band takes its
run lengths from the band before it in its chain. A chain that starts above band 0 scales the guess
for band 0 by the node capacitance with its bank (30 fF and 11.4 fF a band step), which keeps the
guess under the band. A corner takes 11 to 21 minutes of CPU, ss being the slowest, because its
transients near the top of the sweep often need the longer windows of a second run. At tt, with
other runs on the machine, the bench took 9.9 minutes of wall time and 21.6 of CPU, and it gave
the same figures as one chain. With the five points, ``signoff sim signoff/cupll.toml ring --corner ff_0v735_m40c`` on commit
9a78ee4 took 16.7 CPU minutes and 10.7 minutes of wall time with little else running, against 28.8
CPU minutes for eight points in the loaded clean-clone CI run of 6d4a3fa, and gave the same
fmin_ghz (1.399), fmax_ghz (7.955), overlap_pct (64.2) and pushing (0.338) as that run.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``v_lo_v``, ``v_hi_v``
     - lock range from the preset, rounded to 0.1 mV
   * - ``fmin_ghz``, ``fmax_ghz``
     - lowest v_lo frequency and highest v_hi frequency over the bands
   * - ``overlap_pct``
     - least overlap of neighbouring bands as a share of the narrower one
   * - ``pushing``
     - frequency change in % per 1% of supply at the 3.75 GHz point
   * - ``kvco_dev_pct``
     - largest departure of the gain between neighbouring points from the v_lo to v_hi secant,
       over every band (project limit ±6%); with v_mid the only point inside the lock range it
       compares the two half-range gains
   * - ``band<k>_fmin_ghz``, ``band<k>_fmax_ghz``, ``band<k>_ratio``, ``kvco<k>_mhz_per_v``
     - each band's range over the lock range and its secant gain

The bench writes ``tuning.csv`` into its run folder. To redraw a figure, run for example::

   python3 -m cupll.ring_bench plot build/signoff/cupll.sim.ring/spec/ring/tt_0v70_25c/tuning.csv doc/img/tuning_tt.png

Mismatch
--------

The ``ring_mismatch`` bench runs the ring with the bias block, the preset, the V-to-I and the taps
under threshold mismatch. Every transistor gets a seeded offset (``delvtrand``, 15 mV sigma) for
each of the 20 fixed seeds, and vtune comes from the preset block, so its levels carry their own
offsets. The bench first finds the band and vtune of 3.75 GHz on the nominal circuit, then runs
every seed at three points: band 0 at v_hi, band 7 at v_lo, and that 3.75 GHz point through the
preset's loop switch. Run it one corner at a time::

   CUPLL_WORKERS=3 signoff sim signoff/cupll.toml ring_mismatch --corner tt_0v70_25c

Each seed runs in its own folder (``seedNN``) under its point's folder, ``CUPLL_WORKERS`` at a
time. A seed whose swing over the second half of its window is under 20 mV is stopped. One that
has not settled is run once more with a window twice as long, and it counts as stopped if it still
has not settled. Stopped seeds enter every frequency statistic as 0 Hz.

To find which block sets a spread, set ``CUPLL_MISMATCH_BLOCKS`` to the subcircuit names (or their
starts) that get offsets, for example ``bias,preset,ring,cml2cmos``. The bench then prints its
figures and fails, because a run with part of the mismatch must not pass for the whole.

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Row (project)
     - Limit
     - Figure
   * - ``ring_mismatch_stopped``
     - 0
     - ``stopped``, seeds that stop or do not settle at any of the three points
   * - ``ring_swing_min``
     - at least 0.05 V
     - ``swing_min_v``, the least swing of stage 3 of any seed and point (half the differential
       peak to peak, the swing of each output)
   * - ``ring_top_3sigma``
     - at least 3.94 GHz
     - ``fmax_low_ghz``, band 0 at v_hi, mean less 3 sigma, sigma at its 95% upper bound
   * - ``ring_bottom_3sigma``
     - at most 1.905 GHz
     - ``fmin_high_ghz``, band 7 at v_lo, mean plus 3 sigma, sigma at its 95% upper bound

The range rows keep 5% from 3.75 and 2.0 GHz, which covers a 5% supply step at the pushing of the
ring bench (0.53%/% at ss). The swing floor is 1.7 times the 30 mV at which cml2cmos still
switched rail to rail at ss and 5.5 GHz, while 15 mV left its output short of the rails
(schematic, ``tests/cases/ring_tap_floor.sp`` run by hand at those amplitudes). The test
``test_taps_switch_at_the_swing_floor`` holds cml2cmos to full edges and a 45 to 55% duty at the
floor, at every corner, at 3.75 GHz and at the fastest band 0.

Stage redesign
~~~~~~~~~~~~~~

A five-stage ring starts only when each stage gains more than 1/cos(36°) = 1.24 at balance. The
single-device stage gained 1.30 at ss at the top of band 0, so a few mV more on vload, or one
weak tail, stopped it. The gain below comes from ``tests/cases/ring_stage_gain.sp`` (schematic),
a stage at the balance point of a second stage whose outputs feed its inputs crossed, with vtail
and vload from the bias block and the V-to-I. ``tests/test_ring_mismatch.py`` holds it at 1.5 or
more at the top of band 0 and checks for hysteresis at the floor of band 7.

.. list-table:: Stage gain at balance (schematic)
   :header-rows: 1

   * - Corner, vtune
     - Single devices
     - Units and cross-coupled pair
   * - tt_0v70_25c, band 0, 0.40 V
     - 1.53
     - 2.01
   * - ss_0v665_125c, band 0, 0.45 V
     - 1.29
     - 1.58
   * - ff_0v735_m40c, band 0, 0.40 V
     - 1.77
     - 2.51
   * - tt_0v70_25c, band 7, 0.20 V
     - 3.51
     - 11.3
   * - ss_0v665_125c, band 7, 0.20 V
     - 2.10
     - 3.14
   * - ff_0v735_m40c, band 7, 0.20 V
     - 4.12
     - 25.0

Each attempt below was run at one point with 20 seeds, using the bench's own point decks and a
development script that is not in the tree, so these figures are records and not bench results.
"Offsets in the ring" means offsets on the ring's transistors alone, and "all but the V-to-I" on
the bias block, the preset, the ring and the taps.

.. list-table::
   :header-rows: 1
   :widths: 26 22 52

   * - Attempt
     - Point and offsets
     - Result (20 seeds, schematic)
   * - Single devices, as landed before
     - tt, band 0 at v_hi, offsets in the ring
     - 3 stopped, 6.04 GHz mean with the stopped seeds at 0 Hz
   * - 1. Tails, pairs and loads as units (8, 4 a side, 4 a side), otherwise unchanged
     - tt, band 0 at v_hi, offsets in the ring
     - none stopped, least swing 0.134 V, 7.01 GHz mean, sigma 3.7%
   * - 1, as above
     - ss, band 0 at v_hi, all but the V-to-I
     - 1 stopped and one at 0.021 V, 5.16 GHz nominal
   * - 2. As 1 with one cross-coupled pair unit (36 fins) a side
     - ss, band 0 at v_hi, nominal
     - 3.75 GHz against 5.16 GHz, stage gain 1.58 at ss
   * - 3. As 2 with the fixed capacitor at 22 fF in place of 37 fF (landed)
     - ss, band 0 at v_hi, nominal
     - 5.30 GHz
   * - 3, as above
     - ss, band 0 at v_hi, all but the V-to-I
     - none stopped, least swing 0.161 V, 5.15 GHz mean, sigma 3.8%
   * - 3, as above
     - ff, band 0 at v_hi, and band 7 at v_lo, all but the V-to-I
     - none stopped at either, least swing 0.181 V and 0.195 V, sigma 6.7% and 7.8%
   * - 3, as above
     - ss, band 0 at v_hi, every block
     - 5 stopped and one unsettled (8 with attempt 1)

The redesigned stage was first run through the ring bench on its own branch, before the merge with
the V-to-I at 128 times its reference and the preset's 80 mV lock range, and it held the range and
overlap rows at every corner there. The figures of the merged tree are those under Results, which
the ring bench gave again at every corner on commit 4f0340a (ss fmax 4.283 GHz).

On that branch the gain dropped by 5.5% at tt in band 1 over the lock range (23.2 against 24.5
GHz/V), and on the preset's wider range in the mismatch bench's nominal runs at tt by 11% in band 2
(18.6 against 20.9 GHz/V) and 18% in band 4 (13.0 against 15.8 GHz/V). The tail currents are
unchanged, so the power at a given vtune stays where it was. The cross-coupled pair bends band 0
over at the top at ss, which took ``kvco_dev_pct`` to 8.37% there, before the preset narrowed the
lock range to 80 mV. The smaller fixed capacitor leaves the bank a larger share of each node, so the
overlap falls.

With every block under mismatch the V-to-I set what was left. Its replica tail, replica loads and
swing amplifier were single devices, and the amplifier copied the replica's ratio error onto every
load, so 3 to 7 seeds a corner stopped. A V-to-I split wholly into small units (about 300
transistors) ran every seed but doubled the CPU of every bench that holds it, and it is not in the
tree (see the design failures, V-to-I in units).

The V-to-I in the tree builds its replica as a whole stage of the ring's own units (see V-to-I and
swing loop), with 43 transistor instances in all. The tail units, the replica's tail units and the
diode carry the same source degeneration, and the amplifier has four input units and two
degenerated mirror units a side. A DC run of the bias block and the V-to-I at ss, vtune 0.30 V,
with offsets on one group at a time (20 seeds, scratch deck on commit 54d5ae7) gives the spread
below. The replica and the amplifier now move vload by 5 to 8 mV sigma each. The single diode,
input device and fixed-current devices each move every tail current by about 6% sigma, which acts
as an offset on vtune.

.. list-table:: V-to-I offsets by group, ss_0v665_125c, vtune 0.30 V (schematic)
   :header-rows: 1

   * - Group with offsets
     - Replica output less vswing, sigma (mV)
     - vload, sigma (mV)
     - Ring tail current, sigma (%)
   * - Swing amplifier (inputs and mirror)
     - 12.8
     - 7.5
     - 0
   * - Replica tail units
     - 0.9
     - 5.8
     - 0
   * - Replica load units
     - 0.8
     - 5.1
     - 0
   * - Replica pair units and off side
     - 0.5
     - 2.9
     - 0
   * - Diode
     - 2.1
     - 12.6
     - 6.1
   * - Input device
     - 2.0
     - 12.8
     - 6.4
   * - Floor and pre-bias devices and their mirror
     - 2.4
     - 13.4
     - 6.8

Results under mismatch
~~~~~~~~~~~~~~~~~~~~~~

Schematic figures from ``CUPLL_WORKERS=3 signoff sim signoff/cupll.toml ring_mismatch --corner
CORNER`` on commit 54d5ae7, with offsets on every block. The sigma columns are those of the 20
seeds, and the 3-sigma figures take sigma at its 95% upper bound.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stopped seeds
     - Least swing (V)
     - Band 0 top, 3 sigma (GHz)
     - Band 7 bottom, 3 sigma (GHz)
     - Band 0, band 7, 3.75 GHz sigma (%)
     - CPU (min)
   * - tt_0v70_25c
     - none
     - 0.152
     - 2.32
     - 2.01
     - 14.5, 22.7, 19.0
     - 30.0
   * - ss_0v665_125c
     - none
     - 0.098
     - 2.41
     - 1.48
     - 11.1, 16.8, 14.1
     - 30.2
   * - ff_0v735_m40c
     - none
     - 0.151
     - 1.96
     - 2.97
     - 18.0, 29.1, 24.1
     - 28.6
No seed stops at any corner, and the least swing keeps the 0.05 V row. The band 0 top misses
3.94 GHz at every corner and the band 7 bottom misses 1.905 GHz at tt and ff, because the frequency
still spreads by 11 to 18% sigma at band 0 and 17 to 29% at band 7. The spread at the 3.75 GHz point,
where every seed has the same vtune through the loop switch, is as wide, so the preset's v_hi adds
little. The V-to-I's single diode, input device and fixed-current devices (together about 11% sigma
of tail current at ss, see the table above) and vswing from the bias block (3.2% sigma at ss) set
most of it. The rows need about 2% sigma at band 0's top at ss, which takes those devices from
units as well.

A corner takes about 30 CPU minutes and 14 minutes of wall time with ``CUPLL_WORKERS=3``.

The same bench with the beta-multiplier bias (commit af152b1, ``CUPLL_WORKERS`` 2 at tt and 3 at
ss and ff, schematic) gives the figures below. The bias's outputs spread more than the former
bias's (ib 6.3 to 6.6% sigma, vswing 4.0 to 4.6%), and the frequency spread grows with them. At ff
seeds 7 and 12 run at about half the mean frequency with 0.35 V of swing and do not settle at band
7 and at 3.75 GHz, so they count as stopped.

.. list-table::
   :header-rows: 1

   * - Corner
     - Stopped seeds
     - Least swing (V)
     - Band 0 top, 3 sigma (GHz)
     - Band 7 bottom, 3 sigma (GHz)
     - Band 0, band 7, 3.75 GHz sigma (%)
     - CPU (min)
   * - tt_0v70_25c
     - none
     - 0.140
     - 0.80
     - 2.34
     - 20.9, 30.7, 27.6
     - 23.2
   * - ss_0v665_125c
     - none
     - 0.065
     - 1.63
     - 1.65
     - 15.1, 22.4, 19.3
     - 22.8
   * - ff_0v735_m40c
     - 7 and 12
     - 0.141
     - -0.17
     - 3.74
     - 24.9, 42.6, 43.9
     - 25.5

Control path noise
------------------

The ``vtoi_noise`` bench finds the white frequency noise that the control path puts on the ring at
the 3.75 GHz lock point. It is a Python bench, ``cupll/vtoi_noise.py``, that writes and runs its
own decks. The project row ``control_path_noise`` reads its ``control_white_hz`` at tt and allows
at most 75 Hz/sqrt(Hz), the control path's part of the jitter budget. Run it one corner at a time::

   CUPLL_WORKERS=2 signoff sim signoff/cupll.toml vtoi_noise --corner tt_0v70_25c

The ring's frequency follows both outputs of the V-to-I. vtail sets the tail current, and vload
sets the resistance of the triode loads and with it the swing. Many sources move both: the diode's
noise, for example, changes the tail current and, through the replica and the swing amplifier,
vload as well. Their two effects on the frequency must be added as signals before they are squared.
The bench therefore forms the frequency deviation inside the ``.noise`` run, as

   f_n = K_t · i_tail + K_v · v(vload)

where K_t is df/dI_tail at fixed vload and K_v is df/dvload at fixed tail current. ngspice then
reports each device's contribution through both paths with their signs.

Ring runs
~~~~~~~~~

Each ring run holds a copy of the ring with vtail and vload on ideal sources, in the band of the
3.75 GHz point (band 1 at tt, 0 at ss and 3 at ff, as in the loop bench's presets). It takes eight
periods after 6 ns, the mean supply current of the five stages (the tail current), the mean tail
node of stage 1 and the mean output level. The levels come from an operating point of the control
path below, loaded as the ring loads it.

1. The ring runs at the levels of vtune = 0.30 V, and again at a second vtune 10 to 40 mV toward
   3.75 GHz. The line through both gives K_VCO and the lock point.
2. At the lock point's levels the ring runs four times, two at a time: with vtail 2 mV lower and
   higher, and with vload 1 mV lower and higher. K_t is the frequency difference of the vtail pair
   over its tail current difference. The vload pair also moves the tail current a little (through
   the tail node), so K_v is its frequency difference less K_t times that current difference, over
   2 mV.
3. The means of the four runs stand for a run at the lock point's own levels, because the steps are
   symmetric. They give the lock frequency, the tail current and the drain levels of the noise deck.

The central differences matter. In earlier runs at tt with one-sided steps from a run at the lock
point, K_t came out as −1.187 MHz/uA with vtail 2 mV lower and −1.393 MHz/uA with vtail 2 mV
higher, because the frequency is strongly curved in the tail current at fixed vload. Their mean
matches the −1.289 MHz/uA of the central difference.

Noise runs
~~~~~~~~~~

The noise deck holds the bias block, the idle pump that feeds the preset's string, the preset with
``sel_loop`` high, the V-to-I and the loop filter. vtail drives the 40 ``ring_tail_unit`` instances
of the five stages, whose drains sit at the ring's mean tail node, and vload drives the gates of the
40 ``ring_load_unit`` instances, whose drains sit at the ring's mean output level. A current sense
on the tails' drain source and two voltage-controlled sources in series, which carry K_t and K_v,
form the node ``freq`` in Hz. The deck runs ``.noise`` of v(freq) three times: with both gains, with
K_v set to zero (the tail path alone) and with K_t set to zero (the vload path alone).

The loop filter's ground carries the noise input, so the input-referred noise is that at vctrl. A 1
GH inductor sets vctrl to the lock point without adding noise. The decks use ``.options sparse``,
because KLU breaks ``.noise``.

The bench fails on a missing, truncated or garbled table, on device contributions that miss the
total by more than 2%, and on a missing or non-finite value in a log. It also fails when a ring run
sits more than 20% from 3.75 GHz or the lock point more than 1% from it, when a step moves the ring
or the tail current by less than 0.2%, and when the tail units of the noise deck carry a current
more than 3% from the ring's. The gain from vctrl to ``freq`` in the noise deck must lie within 20%
of the ring runs' K_VCO, which catches a wrong sign or scale in either gain.
``tests/test_vtoi_noise.py`` checks the figures against a deck of known resistor noise, in which one
source reaches the two paths with opposite signs and another with the same sign.

Sources are grouped by name, and the first group that matches is taken.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Group
     - Sources
   * - ``bias``
     - the bias block
   * - ``vtoi_input``
     - the V-to-I's input, its degeneration and the diode (names below ``xvtoi`` that begin with
       in, deg or diode after their first letter)
   * - ``vtoi_swing``
     - the replica half stage and the swing amplifier (rep, amp or swing)
   * - ``vtoi_fixed``
     - the floor and pre-bias currents, their filter, bypass and timer, and the ib mirror (ib,
       floor, pre, fl, alive, timer, by)
   * - ``preset``, ``switch``
     - the preset, and its loop gate (Nsloop_n, Nsloop_p)
   * - ``r1``
     - the loop filter's resistor
   * - ``other``
     - every source that no pattern knows, such as the pump or a device of a rebuilt V-to-I with a
       new role
   * - ``tails``, ``loads``
     - the ring's own tail and load units

Because any instance or device name below ``xvtoi`` can carry the role, unit instances such as
``xrep_tail3`` keep their group. The ``other`` group counts against the control path, and the
bench lists each of its sources above 0.01 Hz/sqrt(Hz). The ring's own units do not count, because
the ring has a jitter budget of its own.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - ``control_white_hz``
     - frequency noise of the control path through both paths together, in Hz/sqrt(Hz), root of
       the mean power from 1 to 10 MHz (the row's figure)
   * - ``tail_path_white_hz``, ``vload_path_white_hz``
     - the same through K_t · i_tail alone and through K_v · v(vload) alone
   * - ``path_correlation``
     - correlation coefficient of the two paths from 1 to 10 MHz
   * - ``control_thermal_hz``
     - ``control_white_hz`` without the flicker generators
   * - ``control_10khz_hz``
     - density at 10 kHz, deep inside the loop bandwidth
   * - ``flicker_corner_hz``
     - where the flicker part of the control path meets its thermal part
   * - ``share_<group>_pct``
     - each group's share of the output power from 1 to 10 MHz, ring units included
   * - ``ring_units_white_hz``, ``other_white_hz``
     - the ring's own tail and load units, and the unknown sources
   * - ``kvco_agreement``
     - gain from vctrl to ``freq`` at 1 MHz over the ring runs' K_VCO
   * - ``lock_tune_v``, ``freq_lock_ghz``, ``ring_kvco_ghz_per_v``
     - the lock point, the ring's frequency there and K_VCO
   * - ``gain_tail_mhz_per_ua``, ``gain_load_ghz_per_v``
     - K_t and K_v
   * - ``vtail_lock_v``, ``vload_lock_v``, ``tail_lock_ma``
     - the control levels and the tail current at the lock point
   * - ``cpu_minutes``
     - CPU time of the bench and its ngspice runs

Figures
~~~~~~~

The table gives the schematic figures of the V-to-I with its single-device replica and swing
amplifier, from the command above at each corner on commit d30eefb.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - Lock point vtune, ring frequency there
     - 0.2974 V, 3.7536 GHz
     - 0.2757 V, 3.7518 GHz
     - 0.3230 V, 3.7549 GHz
   * - K_VCO
     - 23.32 GHz/V
     - 17.11 GHz/V
     - 24.69 GHz/V
   * - K_t, at fixed vload
     - −1.289 MHz/uA
     - −0.894 MHz/uA
     - −1.609 MHz/uA
   * - K_v, at fixed tail current
     - 51.29 GHz/V
     - 32.23 GHz/V
     - 74.63 GHz/V
   * - Both paths, 1 to 10 MHz (limit 75 at tt)
     - 464.1 Hz/sqrt(Hz)
     - 518.2 Hz/sqrt(Hz)
     - 486.6 Hz/sqrt(Hz)
   * - Tail path alone
     - 36.5 Hz/sqrt(Hz)
     - 25.2 Hz/sqrt(Hz)
     - 48.2 Hz/sqrt(Hz)
   * - vload path alone
     - 469.7 Hz/sqrt(Hz)
     - 521.2 Hz/sqrt(Hz)
     - 493.8 Hz/sqrt(Hz)
   * - Correlation of the paths
     - −0.19
     - −0.14
     - −0.20
   * - Without flicker generators
     - 422.1 Hz/sqrt(Hz)
     - 476.1 Hz/sqrt(Hz)
     - 438.9 Hz/sqrt(Hz)
   * - Flicker corner
     - 515 kHz
     - 459 kHz
     - 564 kHz
   * - Share of vtoi_swing, vtoi_input, r1, tails
     - 98.2, 0.59, 0.49, 0.28%
     - 98.8, 0.38, 0.33, 0.10%
     - 98.3, 0.46, 0.33, 0.51%
   * - Share of vtoi_fixed, switch, bias
     - 0.19, 0.13, 0.09%
     - 0.15, 0.10, 0.10%
     - 0.17, 0.07, 0.10%
   * - Ring units alone, other sources
     - 24.7, 0.0001 Hz/sqrt(Hz)
     - 16.1, 0.0003 Hz/sqrt(Hz)
     - 35.0, 0.0001 Hz/sqrt(Hz)
   * - kvco_agreement
     - 0.994
     - 1.004
     - 0.993
   * - CPU
     - 1.5 minutes
     - 1.3 minutes
     - 1.5 minutes

With the full-scale replica, the 200 uA swing amplifier and the 6-fin loads, the bench gives the
figures below at tt in the clean-clone CI run of ec7c882 (schematic, estimate). Its CPU time was
1.0 minutes.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Figure
     - tt_0v70_25c
   * - Lock point vtune, ring frequency there, K_VCO
     - 0.2914 V, 3.7507 GHz, 23.87 GHz/V
   * - K_t at fixed vload, K_v at fixed tail current
     - −1.105 MHz/uA, 34.43 GHz/V
   * - Both paths, 1 to 10 MHz (limit 75)
     - 185.0 Hz/sqrt(Hz)
   * - Tail path alone, vload path alone, correlation
     - 26.9 Hz/sqrt(Hz), 194.2 Hz/sqrt(Hz), −0.40
   * - Without flicker generators, flicker corner
     - 164.1 Hz/sqrt(Hz), 655 kHz
   * - Share of vtoi_swing, vtoi_input, r1, vtoi_fixed, bias, switch
     - 89.9, 2.5, 3.3, 1.5, 1.2, 0.8%
   * - Ring units alone
     - 14.8 Hz/sqrt(Hz)
   * - kvco_agreement
     - 1.003

The text below describes the single-device replica of d30eefb.

The control path misses the budget by a factor of about 6.2 at tt, and the swing path sets it. At
tt the replica's tail (279 Hz/sqrt(Hz)) and load (262) lead, then the swing amplifier's four
devices (114 to 131 each) and the replica resistor (95). Referred to vload, the vload path is 9.2
nV/sqrt(Hz) at tt (469.7 Hz/sqrt(Hz) over K_v). The budget needs it under about 1.5 nV/sqrt(Hz) at
the present K_v (estimate). Most of the flicker corner of about 0.5 MHz comes from the same devices,
so 17% of the band's power at tt is flicker noise. The preset's loop gate, R1 and the V-to-I's
input and diode give under 1.3% together.

K_t is negative. At fixed vload a larger tail current raises the swing and slows the ring, and the
ring speeds up with vtune only because the swing loop raises vload with the tail current (vload
moves 0.76 V per volt of vtune at tt). A source that moves the tail current therefore moves the
frequency through the two paths with opposite signs. The small negative correlation comes from the
sources on vtail (the input, its degeneration, the diode and the fixed currents), which reach both
paths. The former bench measured df/dI_tail with vload following (1.95 MHz/uA at tt) and gave 55.1
Hz/sqrt(Hz) through the tail current alone, so it counted the swing loop's answer to the tail
current but none of the swing path's own noise.

The review's estimate of about 500 Hz/sqrt(Hz) took 9.09 nV/sqrt(Hz) on vload at vtune = 0.30 V
times 54.8 GHz/V from a 5 mV step. The bench's 1 mV steps give 51.29 GHz/V at the lock point, and
the tail path takes a little away, so the figure is 464 Hz/sqrt(Hz).

The gain from vctrl to ``freq`` agrees with K_VCO within 0.8%. The bench leaves out the path from
``vswing`` through the swing loop (see Swing path noise), the charge pump and the closed loop. The flicker figures rest on the BSIM-CMG defaults, because the ASAP7 cards set
no noise parameters.

Lowering the control path noise
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The attempts below were measured by the former bench, which referred the tail current alone to
frequency through df/dI_tail with vload following. Their figures leave out the swing path's noise,
which the present bench adds (see above).

The first V-to-I had a 20-fin diode copied 16 times into every tail and a 2-fin loop gate. Four
sizings followed, each built on the one before and each measured at tt with
``signoff sim signoff/cupll.toml vtoi_noise --corner tt_0v70_25c`` (schematic, about 40 s
of CPU). The budget is about 75 Hz/sqrt(Hz).

For a fixed gain from vtune to the tail current, the noise power of the input device, its
degeneration and the diode grows with the mirror ratio from the diode to the tails. The attempts
therefore scale the input's fins, the diode's fins, the floor and the pre-bias by one factor and
divide the degeneration by it. The input runs at its old current density, so the lock range and the
shape of the curve stay where the preset puts them, and the extra current is what the scaled
reference draws.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 46

   * - Attempt
     - Diode to five tails
     - Control path, 1 to 10 MHz
     - Largest sources (Hz/sqrt(Hz))
   * - First V-to-I
     - 1 : 80
     - 595 Hz/sqrt(Hz)
     - diode 365, Rdeg 207, loop gate NMOS 181, Nfloor_d 167, Nfloor_s 167
   * - 1. Reference ×16, 16-fin loop gate
     - 1 : 5
     - 319 Hz/sqrt(Hz)
     - Nfloor_d 168, Nfloor_p 140, Nib 131, diode 91, R1 65, loop gate NMOS 64
   * - 2. As 1, fixed currents filtered
     - 1 : 5
     - 155 Hz/sqrt(Hz)
     - diode 91, R1 65, loop gate NMOS 64, Rdeg 52, Nfloor_s 42
   * - 3. Reference ×64, 32-fin loop gate, filtered
     - 1 : 1.25
     - 103 Hz/sqrt(Hz)
     - R1 65, diode 46, loop gate NMOS 45, Rdeg 26, loop gate PMOS 22, Nfloor_s 21
   * - 4. Reference ×128, 256-fin loop gate, filter with bypass, string ×16 (landed)
     - 1 : 0.625
     - 80.0 Hz/sqrt(Hz)
     - R1 65, diode 32, Rdeg 18, loop gate NMOS 16, Nfloor_s 15, Npre 11, Nin 10, loop gate PMOS 8,
       Rfl 8

Attempt 1, reference ×16 and a 16-fin loop gate
   The diode went from 20 to 320 fins, the size of one ring tail, the input from 16 to 256 fins,
   Rdeg from 5 kΩ to 312.5 Ω, and the floor and the pre-bias from 5 to 80 uA each (Nfloor_s and Npre
   from 2 to 32 fins). The loop gate (Nsloop_n, Nsloop_p) went from 2 to 16 fins, about 0.5 kΩ,
   because its on resistance lies in series with vctrl and its thermal noise reaches vtune
   unfiltered. The control path fell from 595 to 319 Hz/sqrt(Hz), with the lock point (0.2963 V)
   and K_VCO (24.73 GHz/V) unchanged. The noise of ``ib`` and of its mirrors (Nib, Nfloor_p,
   Nfloor_d, and the bias block at 13% of the total) did not move, because the floor and the
   pre-bias grow with the factor and carry that noise into the diode at the old ratio. The cost is
   about 0.37 mA more in the V-to-I at the lock point, about 0.26 mW at tt (estimate, from the tail
   current of the noise deck).

Attempt 2, the fixed currents filtered
   The gates of Nfloor_s and Npre were taken from Nfloor_d through 2 MΩ · res_scale with 10 pF ·
   cap_scale to vss, a corner at 8 kHz. Above 100 kHz the noise of ``ib`` and its mirrors is gone,
   and the control path fell to 155 Hz/sqrt(Hz). The filter needs a large capacitance, because the
   resistor's own noise on the gates falls only as 1/(2πfC·sqrt(R)). It costs 10 pF, and it costs
   time: with 20 us of time constant the floor and the pre-bias take about 90 us to come within 1%
   after ``ib`` starts (estimate), while the controller ends its BAND step 229 reference cycles
   (0.92 us) after pre_en. Below
   the corner the resistor adds its own noise, so the figure at 10 kHz rose from 1696 to
   2688 Hz/sqrt(Hz). That lies deep inside the 8 MHz loop bandwidth, where the loop suppresses it.
   No benches run a start-up of the V-to-I, so none catches the slow start. The filter must get a
   bypass while the bias block starts, as the swing filter has, before it can be relied on.

Attempt 3, reference ×64 and a 32-fin loop gate
   The diode went to 1280 fins (four ring tails), the input to 1024 fins, Rdeg to 78 Ω · res_scale,
   the floor and the pre-bias to 320 uA each (Nfloor_s and Npre at 128 fins), and the loop gate to
   32 fins, about 0.25 kΩ. The filter of attempt 2 stays. The control path fell to 103 Hz/sqrt(Hz),
   and without R1 it is 80 Hz/sqrt(Hz). R1 now gives 40% of it, the loop gate 24% and the V-to-I
   36%. The lock point moved to 0.2962 V and K_VCO to 24.75 GHz/V (+0.1%). The ring bench at tt
   (``signoff sim signoff/cupll.toml ring --corner tt_0v70_25c``, schematic, 7.9 minutes of CPU)
   gave the figures below, next to a run of the same command on the first V-to-I (8.3 minutes).
   Range, overlap, gain and linearity move by 0.2% or less, and ring and V-to-I power rose by
   1.04 mW.

   The preset tests do not pass with it. In ``python3 -m pytest -q tests/test_preset.py
   tests/test_bias.py`` (2.8 minutes of CPU) the six ``test_preset`` cases fail, and the rest pass.
   vctrl comes within 1% of v_mid 991 ns after pre_en at every corner, against 0.9 us, because the
   select change at 1000 ns loads the string with the gate of the 1024-fin input and pulls v_mid
   down by 15 mV for a few ns. vtune still settles in 3.4 ns (tt) and 3.7 ns (ss) against 4 ns.
   With 100 fF in place of 20 fF on each string node, vtune took 6.0 ns at tt and v_mid still
   missed, so the circuit is not used. The input's gate capacitance has to be kept off the string,
   for example with a buffer on vtune or with a smaller input at a higher density and a preset
   replica that follows it. On the first V-to-I the same command passes (20 passed, 2 expected
   failures, 3.2 minutes). With the circuit of attempt 1 the six ``test_preset`` cases fail
   in the same way (990 to 991 ns), although vtune settles in 2.1 ns, so a 256-fin input is already too
   large for the string.

Attempt 4, reference ×128, a 256-fin loop gate and a stiffer preset string
   The diode went to 2560 fins (eight ring tails), the input to 2048 fins, Rdeg to 39 Ω ·
   res_scale, the floor and the pre-bias to 640 uA each (256 fins), and the loop gate to 256 fins a
   side. The fixed currents keep the filter of attempt 2 with 20 pF in place of 10 pF, and the
   filter is bypassed for 160 to 280 ns after ``ib`` starts (see V-to-I and swing loop). The bypass
   first failed, because the 10 uA floor reference charged 20 pF at only 0.5 V/us and the tail
   current was still 33% low 1.5 us after the enable. The reference was raised to 160 uA (Nfloor_p
   32 fins, Nfloor_d 64 fins). ``python3 -m pytest -q tests/test_bias.py -k vtoi_startup`` then puts
   the tail current at vtune = 0.30 V within 1% of its operating point 79 ns (tt), 106 ns (ss) and
   57 ns (ff) after the enable, and 57, 87 and 39 ns after a restart (schematic, 21 s of CPU for the
   three corners).

   The control path gives 80.0 Hz/sqrt(Hz), and 46.7 Hz/sqrt(Hz) without R1
   (``control_without_r1_hz``), with the lock point (0.2963 V) and K_VCO (24.73 GHz/V) unchanged. R1
   gives 66% of the power, the V-to-I 29% and the loop gate 5%. The flicker corner is 691 Hz. At 10
   kHz the density is 1514 Hz/sqrt(Hz), set by the filter resistor below its corner and suppressed
   by the loop.

   On the old preset string the 2048-fin input failed the preset tests as attempt 3 did. At tt
   (``python3 -m pytest -q tests/test_preset.py -k "test_preset and tt and vss"``) vtune took 5.41
   ns to settle against 4 ns, and vctrl came within 1% of v_mid only 992 ns after pre_en. The preset
   string was rebuilt so that the input no longer disturbs it. The string carries 40 ib (20 PMOS
   units of 32 fins) through 187.5 Ω resistors, the replica has 16 units of 64 fins onto 176 Ω, each
   string node has 640 fF, and the selects are 8-fin rvt gates. The current, the replica and the
   resistors are the old values scaled by 16, so the levels stay where the rule puts them. In
   ``python3 -m pytest -q -s tests/test_preset.py`` (about 4.5 minutes of CPU) every case passes
   except the two listed misses of ``test_level_mismatch``. With 320 fF per node v_mid dipped by 3.8
   mV at ff against a 3.4 mV band, and with 16-fin lvt selects the idle leakage reached 0.87 nA at
   ss (runs of the same tests at ff and ss).

.. list-table:: Ring bench at tt_0v70_25c, first V-to-I and attempt 3
   :header-rows: 1

   * - Figure
     - First V-to-I
     - Attempt 3
   * - fmin, fmax (GHz)
     - 1.313, 5.565
     - 1.313, 5.570
   * - Overlap (%)
     - 71.9
     - 71.9
   * - Gain against secant, kvco_dev_pct (%)
     - 4.95
     - 4.95
   * - Band 1, fmin to fmax (GHz)
     - 2.874 to 4.837
     - 2.876 to 4.841
   * - Band 1, K_VCO (MHz/V)
     - 24531
     - 24563
   * - 3.75 GHz at
     - band 1, 0.2961 V
     - band 1, 0.2960 V
   * - Pushing (%/%)
     - 0.446
     - 0.447
   * - Ring and V-to-I power at 3.75 GHz (mW)
     - 1.50
     - 2.54

Attempt 4 is in the netlists. Without R1 the control path gives 46.7 Hz/sqrt(Hz), so the total
stays under 75 Hz/sqrt(Hz) once R1 gives less than 58.8 Hz/sqrt(Hz), that is with R1 under about
375 Ω (estimate, R1's noise density scaling as the square root of its value). With R1 at 140 Ω the
total would be about 59 Hz/sqrt(Hz) (estimate).

With R1 at 130 Ω, the ring stage of unit instances and the preset string at 8k · ib, the former
bench gave the figures below (schematic, about 1 minute of CPU a corner). Through the tail current
alone the control path met the budget of about 75 Hz/sqrt(Hz) at every corner. With the vload path
added, the present bench gives 464 to 518 Hz/sqrt(Hz) on the same circuit (see Figures above).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt_0v70_25c
     - ss_0v665_125c
     - ff_0v735_m40c
   * - Lock point vtune, K_VCO
     - 0.297 V, 23.3 GHz/V
     - 0.276 V, 17.1 GHz/V
     - 0.323 V, 24.7 GHz/V
   * - Control path, 1 to 10 MHz
     - 55.1 Hz/sqrt(Hz)
     - 49.1 Hz/sqrt(Hz)
     - 50.0 Hz/sqrt(Hz)
   * - The same without R1
     - 44.0 Hz/sqrt(Hz)
     - 38.9 Hz/sqrt(Hz)
     - 40.9 Hz/sqrt(Hz)
   * - Flicker corner
     - 692 Hz
     - 721 Hz
     - 568 Hz
   * - Share of V-to-I, R1, loop gate, bias
     - 54.5, 36.3, 9.3, 0.0%
     - 51.7, 37.1, 11.2, 0.0%
     - 59.7, 33.1, 7.2, 0.0%

These figures are those of the V-to-I with the quarter-scale replica, before the changes below.

Swing path noise
~~~~~~~~~~~~~~~~

The ring follows ``vload`` as well as its tail current, so the noise of the replica and the swing
amplifier reaches the frequency through ``vload``. The amplifier holds the replica output at
``vswing``, so a noise current in the replica's tail or loads, or a noise voltage at the amplifier's
input, moves ``vload`` until the replica's load conductance carries it. Every ring load follows,
and the relative frequency noise is about the replica's noise current over its own current, or the
amplifier's input noise over ``vswing``. A replica of one stage's current therefore carries the
noise of one stage's tail and loads, but onto all five stages together.

The figures below come from scratch decks that are not in the tree. Two short ring runs at the band
of the 3.75 GHz point (band 1 at tt) with vtune 20 mV apart give the lock point. Two more at that
point, one with ``vload`` and one with ``vtail`` held 5 mV higher through a buffer, give
df/dvload (Kv) at fixed tail current and df/dI_tail (Kt) at fixed ``vload``. A ``.noise`` run of the
bench's control path, with forty copies of ``ring_tail_unit`` at the ring's mean tail node, then
takes Kt · i_tail + Kv · v(vload) as its output, so correlated sources add as they should. Note
that Kt is negative at fixed ``vload``, because a larger tail current fills a fuller swing, while
the replica raises ``vload`` with it. The figures are schematic, at tt_0v70_25c, as the root of the
mean power from 1 to 10 MHz, with the five tails' own noise left out (it gives 16 Hz/sqrt(Hz)).

.. list-table::
   :header-rows: 1
   :widths: 40 16 16 28

   * - Circuit
     - Kv (GHz/V)
     - Control path, 1 to 10 MHz (Hz/sqrt(Hz))
     - Largest sources (Hz/sqrt(Hz))
   * - Quarter-scale replica, 40 uA amplifier (commit e2b30eb)
     - about 55
     - about 480 (estimate, 8.78 nV/sqrt(Hz) on vload times Kv)
     - replica load and tail, the amplifier's four devices
   * - 1. Full-scale replica of units, 2 kΩ tail degeneration, 10-fin loads, 200 uA amplifier with
       three input units a side
     - 55.2
     - about 203 (estimate, 3.68 nV/sqrt(Hz) on vload times Kv, at vtune 0.30 V)
     - replica loads, replica tail resistors
   * - 2. As 1 with 4-fin loads
     - 20.5
     - 153
     - replica loads 105, replica tail resistors 67, replica tail devices 39, replica resistor 37
   * - 3. As 1 with 6-fin loads
     - 34.3
     - 179
     - replica loads 120, replica tail resistors 81, replica tail devices 48, replica resistor 45
   * - As 3 with four input units a side, an slvt mirror with 2.5 kΩ, 400 fF on vload and the
       18 fF fixed capacitor (in the tree, commit 54d5ae7)
     - 36.0
     - 186
     - replica loads 120, replica tail resistors 87, replica tail devices 53, replica resistor 49,
       amplifier inputs 52, R1 34

In the circuit of the tree the lock point is 0.289 V, the tail path alone (Kt · i_tail) gives
34 Hz/sqrt(Hz) and the ``vload`` path alone 196 Hz/sqrt(Hz). The control path misses the budget of
about 75 Hz/sqrt(Hz) by 2.5 times. More overdrive on the loads helps only a little, because the
load's noise relative to its current falls slowly with overdrive, while loads of 4 fins leave the
swing amplifier without range at ss (see the design failures). Even loads as quiet as resistors
would give about 76 Hz/sqrt(Hz) at one stage's current (estimate, the replica resistor's
49 Hz/sqrt(Hz) scaled from its 150 uA to the stage's 360 uA). Meeting the budget takes a replica of about six stages' current,
about 2 mA more (estimate, noise power falling as one over the replica's current), or a swing
that the bias block raises.

Limits and known issues
-----------------------

- The control path gives 185 Hz/sqrt(Hz) of white frequency noise at tt against the 75 of the
  ``control_path_noise`` row (``signoff sim`` of vtoi_noise on c4219d3, schematic, estimate), 90% of
  it from the full-scale replica and the swing amplifier through vload. The row stands in
  ``signoff/pending`` (see Swing path noise).

- Supply pushing misses the 0.2%/% stretch row. The tails and the V-to-I input have l = 40 nm, so
  their currents follow their drain voltages, and both drains move with vdd. The beta-multiplier
  bias adds to it, because its ``ib`` moves by 0.20% (tt), 0.37% (ss) and 0.13% (ff) for 1% of
  supply, while its ``vswing`` moves by less than 0.05% (``test_bias_supply_step`` in
  ``tests/test_bias.py``, commit 5a2acc7, schematic). The threshold-step bias of e2b30eb moved
  ``ib`` by 0.12%, 0.25% and 0.08% in the same operating points, run outside the tests. Against the
  CI run of a729be8, which
  differs only in the bias block, the pushing rose from 0.410 to 0.564%/% at tt, from 0.507 to
  0.618%/% at ss and from 0.407 to 0.495%/% at ff.
- Over the preset's lock range the gain strays 6.1% (tt), 7.4% (ss) and 7.8% (ff) from the
  secant, against the project's 6%. The gain falls near v_hi, where vload nears the top of the
  swing amplifier's range (see Results).
- ``vswing`` from the bias block is 0.30 V within 1.3% at every corner, because it is 15 ``ib``
  through a resistor and ``ib`` is a sum of a PTAT and a complementary current (see Bias in the
  block guide). The corner spread of the frequency therefore comes from the passives and the tail
  current, and the bank covers it.
- Transients with both cml2cmos buffers can stop with "timestep too small" at ff when the step
  limit is 4 ps. The bench reruns such a transient with half the step and fails after four tries.
- The sweep puts ``cml2cmos_tap`` on stages 3 and 5 as well. At ss band 1 this moved no frequency
  by more than 0.01% against the full buffers, and it avoids those aborts and a fifth of the run time.
