Design failures
===============

Each note gives a failure met while the first loop was built, its cause and the fix. They are grouped
by block, in the order the blocks were brought up.

Bias
----

Start-up kick stuck half on
   The first pull-up of the start-up circuit had its gate at vss, so the kick never released and the
   core ran at 25 uA. The pull-up is now gated by nbias, and the detector NMOS has 8 fins, so the
   kick turns off at every corner.

Zero-current state at ff, -40 C
   Without the kick the core stayed off after en toggled. The kick restarts it in 1.4 ns, and the
   start-up test fails on a copy with the kick removed.

Timestep too small at ff, -40 C
   Runs stopped at the enable edges because the default charge tolerance (1e-14 C) exceeds every
   node charge, so step control never saw the fast edges. The bias decks run with
   ``chgtol=1e-16 reltol=1e-4``.

Swing filter left holding a slow supply ramp
   The swing filter was bypassed for about 100 ns after en rose, timed by an RC on en. With en tied
   to a supply that ramped in 2 us the timer followed en, the bypass never opened far, and vswing
   was 0.073 V at 4 us against 0.304 V (tt). The V-to-I's fixed-current gate, bypassed for about
   200 ns after ib started, was 47 mV low at 3 us. Both timers are now held while the supply rises
   (a 1 pF and 8 Mohm slope detector), while en is low or no ib flows, and, in the bias block, while
   the start-up kick is on. The start-up bench ramps the supply over 10 us at every corner.

Operating point lost at ff with the V-to-I's timer on alive
   The first held timer of the V-to-I charged from ``alive`` and was cleared through ``idle``, the
   inverter on ``alive``. The extra load on ``alive`` closed a loop through ``idle`` that could hold
   the timer low, and ngspice found no operating point at ff. The timer now charges from vdd, and
   ``idle`` only clears it.

Threshold step held constant by the models
   The first bias took its currents from the step between rvt or sram reference units and slvt
   cells. The kit gives every flavour the same work function at each corner, so the corner runs
   held that step constant, and a 10 mV shift between two flavours would have moved every current
   and vswing by about 7.6%. The block is now a beta multiplier of one flavour, and a flat vswing
   comes from adding a complementary current to the core's own.

Offsets doubled by the core's loop
   The first beta multiplier took the complementary current from a degenerated 1x device, whose
   gate the outputs copied. Its loop gain was about 0.5, so every offset inside the loop counted
   twice, and ib spread by 16.8% sigma over 20 seeds. The 1x devices are now bare, the sum flows
   into a separate NMOS diode, and the outputs copy that diode, which gives 6.3 to 6.6%.

Operating point lost at ff with the preset
   With the kick at l=20n, gmin and source stepping both failed in the preset deck at ff, from
   vss, for some follower widths and not for others. A kick on ``core`` made the operating point
   easy but let a restart stick with the kick on, ``core`` at 0.16 V and the diode node at 0.24 V,
   below the detector. The kick is back on the followers' gates at l=100n, which converged at
   every width tried, but the ring bench's operating point at ff with the supply 1% high still
   failed. At l=200n it converges from 0.98 to 1.02 times the supply.

Leakage while disabled at ss
   The followers' leakage through R2 held ``core`` 31 mV below vdd, so the wide swing copies
   conducted and vswing sat at 12 mV, and 3-fin output units leaked 139 nA. A clamp on ``core``,
   a 32-fin swing clamp and 2-fin output units bring it to 3.0 mV and 97 nA.

Swing filter not settled when the bypass opens
   With 100 uA into 3 kohm the swing node settled with a 22 ns time constant, and vswing held 1.7%
   below its source. 150 uA into 2 kohm gives 15 ns and 0.3%.

Preset
------

Slow precharge at ss
   An 8-fin output stage sinking 20 uA took 480 ns to bring vctrl within 1% at ss, because the
   output PMOS ran out of current. A 64-fin output at the load's current density, a larger switch and
   feedback taken from vctrl itself bring it to 173 ns.

Buffer offset at ss
   An l=20n output PMOS at another current density than its mirror load gave 5 mV of offset.
   Matching length and density leaves 0.2 mV.

Switch leakage at 125 C
   A transmission gate whose buffer side floated leaked 25 nA into vctrl, because the output PMOS
   pulled that side to about 0.6 V. The buffer side is now grounded while the switch is off.

Preset levels above the V-to-I range
   The first preset followed an early V-to-I and put v_mid at 0.43 V at tt, above the final top of
   the range (0.39 V). Its replica was rebuilt as half the final input device plus one fin, with its
   own degeneration and pre-bias, which lands v_lo, v_mid and v_hi within 2.2 mV of the lock range
   at every corner.

Step 7% low at ss
   With a 3-fin ib diode the string mirror's drain sat 0.12 V below the diode and lost current at
   125 C. A 6-fin l=100n diode keeps the step within -1.4 to +2.1% of 8/30 of vswing.

Precharge could not pull vctrl down at ff
   A lone PMOS switch cannot pass levels near its threshold, so vctrl stopped near 0.27 V. An NMOS
   beside it completes a transmission gate, and the pair leaks at most 0.46 nA at ss, 125 C.

v_mid disturbed by a wide V-to-I input
   With the V-to-I input at 256 fins or more, the select change at 1 us pulled v_mid down by up to
   15 mV for a few ns, because the input's gate took its charge from the 20 fF string nodes. vctrl
   then left the 1% band around v_mid after the end of BAND, and vtune took 5.4 ns to settle with
   the 2048-fin input. The string now carries 40 ib through 187.5 ohm resistors with 640 fF on each
   node and 8-fin selects. v_mid dips by 1.8 mV at ff, and vtune settles in 2.5 ns at ss.

Idle leakage of wider selects
   16-fin lvt selects leaked 0.87 nA into vctrl at ss, 125 C, against 0.5 nA. 8-fin rvt selects
   leak 0.44 nA.

No operating point in the preset mismatch test at ff
   After the pump's servo devices became four unit instances each, the seeds drew other offsets,
   and seed 17 of the preset mismatch test at ff found no operating point (gmin and source stepping
   both failed, and 100 more iterations did not help). A 1 Tohm shunt on every node
   (``rshunt=1e12``) lets it converge, and 0.7 pA a node moves no level that the test reads.

Charge pump
-----------

Up and down currents could not match at 0.665 V
   Plain degenerated mirrors lost 12 to 27% of the up current at the top of vctrl at ss, and each
   unit varied by 20 to 35% with 15 mV offsets. The down sources now set the current, and a servo
   trims the up bias until the dummy node, which takes both currents while the pump is idle, sits at
   vctrl. The dummy node is therefore held by this servo and not by a unity-gain follower.

Servo stuck at 0 V
   One servo input transistor had gate and source swapped. The pin order was fixed.

Servo offset of 20 to 58 mV
   One input-pair drain went to vss and the other to its load, and drain sensitivity at l=20n turned
   that into offset. Equal loads and l=40n fixed it.

Servo lost control at vctrl = 0.30 V at ss
   The followers shifted vctrl down by 0.22 V and left the pair no drain headroom. Lower-density
   slvt followers and a resistor across the mirror load lower the servo node.

A 1 ns up pulse moved vctrl 2.1 times the nominal step
   The step on vctrl during the pulse raised the up current through the servo. A 20 ns filter on
   the servo's vctrl input and a 16 pF dummy capacitor leave 9% excess.

Pump current spread of 25% sigma
   The reference chain was barely degenerated. 120 mV of degeneration brings it to 8 to 14%.

Servo offset after the bias redesign
   The new bias lowered ib at ss to 8.59 uA, so the servo's output device needed a gate voltage
   20 mV above its load's diode, and the dummy node sat 4.4 mV below vctrl at 0.22 V. Cutting the
   servo source resistor from 5 to 4 kohm brought the worst offset under 2.4 mV at every corner.

Short up pulse at ss
   The same offset left the servo settling when the first up pulse came, so the pulse carried 0.852
   of the steady charge. The resistor change above raised it to 0.905. At ff the up pulse now
   carries 1.275 against 1.25, which is still open.

Current window fixed before the bias redesign
   The code 7 window was a fixed 70 to 98 uA, and the pump gives 98.1 uA at ff as designed,
   because its current follows ib. The windows now scale as 1/res_scale.

Abort at the last time point
   A long pump run aborted with "timestep too small" and ngspice still exited 0. The runner now
   reads the log for the abort as well as the exit code.

Short up pulse at ss after the unit grew
   With the 22-fin unit the 1 ns up pulse at ss carried 0.894 of the steady charge, against 0.9.
   The pulse deck held the dummy node at 0.31 V for the operating point, 1.8 mV from the servo's
   own balance, so the up bias started 12 mV off and was still recovering when the pulse came. The
   deck now leaves the dummy node to the operating point, and the pulse carries 1.030 at ss and
   1.226 at ff, which also clears the ff case.

Complement skew at the PFD with larger drivers
   Doubling the switch drivers with the 64-fin switches loaded the PFD outputs, and upb trailed up
   by 2.19 ps at ss, against 2 ps. The drivers are back at their former size, which switches the
   larger switches to 90% in 27 ps or less, and the skew is back at 1.3 ps.

Code 7 over the power budget
   The unit grew 2.75 times, so code 7 draws 151 uW (ss) to 228 uW (ff) against the block's
   150 uW. The pump sinks its whole current at every instant. This is still open and listed as an
   expected failure.

Calibrated pump current spread of 17% sigma
   The preset's string took its current from the bias block, while the pump's current passed two
   single devices (the chain and the down diode) that the counts never saw. Over 20 seeds at tt the
   pump current after calibration spread by 16.7% sigma. The string is now fed from the pump's own
   down bias through twelve units of the down source, and the chain and the diode are built from
   units, which leaves 6.7%. The 5% budget at 3 sigma is still missed and listed.

Calibrated pump current spread of 6.7% sigma
   With the string fed from the pump, the nine down units of code 3 took 46% of the remaining
   variance, the twelve sink units 19% and the preset's mirror 35%. Each down source is now two
   halves with their own resistors, the sink units are doubled to 24, and the preset's mirror is
   slvt with 140 mV of degeneration where lvt left room for 70 mV. That leaves 3.5% sigma, 14.5% at
   3 sigma, and the 5% budget is still missed and listed.

Preset string 1.5 to 3% low with the sink units doubled
   The first form of the 24 sink units kept the preset's 1-fin input units at twice their current
   density. Their gate dropped 43 to 55 mV, the sinks kept 140 mV from drain to source at ss, and
   v_hi - v_lo fell 1.5% (tt), 3.0% (ss) and 0.8% (ff), too unevenly for one resistor trim. The
   input units now have two fins at the former density, and v_hi - v_lo is within 0.3% of its
   former value at every corner.

No operating point with the pump idle at ff, -40 C
   With the string fed from the pump, the preset deck had to hold the pump, and with en, up and dn
   all low the middle nodes of the two NAND stacks in the switch drivers floated. The operating
   point failed at ff, -40 C. A 1-fin PMOS on each middle node, gated by en, now ties it high
   while the pump is off.

Leakage from a pull-down on the NAND middle node
   The first tie was an NMOS to vss gated by enb. With en low and up held high it pulled the NAND
   output against its pull-up, half opened the up switch and let 6.9 nA into vctrl at ss, 0.42 V.
   A PMOS tie to vdd agrees with the NAND output in every state and leaves 0.79 nA.

Preset string 2% low from the pump's sink
   Twelve 1-fin sink units at the down unit's 144 kohm gave v_hi - v_lo 2% under the former
   78.9 mV at tt, because the preset's input sits about 70 mV under the down diode. 140 kohm brings
   it back within 0.6% at every corner.

Preset step moved by longer down devices
   Down halves, sinks and the down diode at l = 80 nm in place of 40 nm took only 3% off the
   calibrated spread and lowered v_hi - v_lo by 0.8% (tt) and 1.5% (ss), past the 0.3% bound. The
   devices stay at 40 nm.

Preset step moved by a wider mirror
   Preset mirror units at four times the fins with 190 mV of degeneration still let ``ib_pre`` rise
   13 mV at tt and 32 mV at ss, because the gate falls further at 125 C, and the sinks' higher drain
   voltage raised v_hi - v_lo by 1.1% at ss. At twice the fins and 183 mV the shift stays within
   0.2%, but the gain is 5% of sigma, so the mirror is unchanged.

Seed figure that follows the instance count
   32 preset input units of one fin at half the current should have taken sigma from 3.78 to 3.54%
   (summed from each group's response to a 15 mV offset), but the 20-seed figure rose from 3.00 to
   5.02%. The 16 new instances shift the draws of every later device, so the seeds compare other
   dies. Attempts that add instances are now judged by each group's response as well.

Static phase spread from the servo's offset
   Over the 20 seeds of the PFD and pump, the static phase offset spread by 7.07 ps sigma at tt
   (29.1 ps at 3 sigma with sigma at its upper bound, 33.7 ps with the held mean, against 30 ps),
   9.73 ps at ss and 7.33 ps at ff. The servo's single followers, pair, loads and servo device let
   the dummy node sit up to 97 mV off vctrl, and each pulse then shares the charge of the source
   drains between the dummy level and vctrl. The seed at -93 mV moved 3.9 fC a cycle, about
   20 ps, and in another the PFD's pulse widths differed by 4.9 ps. Each servo device is now four
   unit instances of a quarter of its fins, which leaves the nominal circuit as it was, and sigma
   fell to 3.43 ps at tt, 4.46 ps at ss and 3.41 ps at ff. The new instances shift the draws of every
   later device in the other mismatch runs that hold the pump.

Oscillator
----------

Swing amplifier out of range
   Near vload = 0.59 V the amplifier ran out of output range, the swing rose to 0.33 V and the
   tuning curve flattened. Wider slvt triode loads (40 fins) keep vload under about 0.45 V.

Ring nearly stopped at high current
   A twice-scaled stage with a dense pair fell to 0.04 V of swing. A 320-fin tail and 144-fin pair
   lower the current density and restore the gain.

Convex tuning curve
   The input device's knee gave a gain 10 to 15% low at v_lo. A 16-fin input with 5 uA of pre-bias
   drawn from its source, and v_lo at 0.26 V, keep the gain within 4.9% of the secant.

Slow swing loop at ss
   100 fF on vload and a 20 uA amplifier took 3 ns to settle. 20 fF and 40 uA bring it to 0.4 ns.

Gain off the secant in band 0
   The first ring strayed 8.2% (ss) and 6.7% (ff) from the secant near v_hi. 37 fF of fixed
   capacitance, the pair back at 144 fins and a narrower lock range fixed it.

Control path noise eight times the budget
   The first V-to-I put 595 Hz/sqrt(Hz) of white frequency noise on the ring at tt, because its
   20-fin diode was copied 80 times into the five tails and the noise of ``ib`` reached the tails
   through the unfiltered floor and pre-bias. The V-to-I is now the first one scaled by 128, the
   fixed currents are filtered at 4 kHz with a start-up bypass, and the loop gate has 256 fins. The
   control path gives 46.6 Hz/sqrt(Hz) without R1.

Swing path noise unseen by the noise bench
   The noise bench referred the tail current alone to frequency, through df/dI_tail measured with
   vload following, so it gave 55.1 Hz/sqrt(Hz) at tt and never saw the replica and the swing
   amplifier, whose noise reaches the ring through vload at about 51 GHz/V. The bench now forms
   K_t · i_tail + K_v · v(vload) inside its ``.noise`` run and gives 464 Hz/sqrt(Hz) at tt. The
   swing path itself is still to be made quieter.

Noise bench slowed by its own control path
   With the held ring and the noise deck's control path in one deck, every ring transient also
   evaluated the static bias block, pump, preset, V-to-I and 80 ring units at each time step, so a
   corner took 3.7 CPU minutes, 72% of it in those idle devices (9.8 against 35 s for one transient
   at tt). The ring runs now have decks of their own, and a corner takes 1.3 to 1.5 CPU minutes.

Fixed currents still low after the filter bypass
   The first bypass tied the 20 pF filter node to the 10 uA floor reference, which charged it at
   0.5 V/us, so the tail current was still 33% low 1.5 us after the enable. The reference now
   carries 160 uA, and the tail current comes within 1% in 57 to 106 ns.

Ring bench lock range from a table
   The ring bench held v_lo and v_hi in a table (0.26 to 0.34 V at tt) that no longer matched the
   preset, which puts 0.253 and 0.400 V on vtune at tt. The bench now takes both levels from the
   preset block in its own deck.

Tap settling drift
   The 10 fF coupling capacitors of the taps settle in about 2 ns, so early periods drifted by
   0.3 to 0.6%. The bench kicks the ring differentially at start and waits 5 ns before its first two
   points.

Ring stopped under mismatch
   With one device for each tail and each load, 3 of 20 seeds stopped at tt, band 0 at v_hi, with
   offsets in the ring alone, and 5 to 8 a corner with offsets everywhere. At balance a stage
   gained only 1.30 at ss at the top of band 0, against the 1.24 that a five-stage ring needs to
   start, so a few mV more on vload or a weak tail stopped it. Tails, pairs and loads are now unit
   instances, and one cross-coupled pair unit a side raises the gain to 1.59 at ss.

Band 0 slowed by the cross-coupled units
   The cross-coupled units cut band 0 at v_hi at ss from 5.16 to 3.75 GHz, because the ring then
   swings fuller. The fixed capacitor went from 37 to 22 fF, which brought it back to 5.30 GHz.

No operating point for one seed at ff
   Seed 6 of the ring_mismatch bench found no operating point at band 0, v_hi at ff, -40 C, and
   every rerun with a halved step stopped with "timestep too small", so the bench gave no figure
   there. A ``.nodeset`` of vload at 0.3 V, near its level, lets it converge, and the bench then
   runs every seed at ff (3 stopped, 24.5 CPU minutes with 6 workers, ``CUPLL_WORKERS=6 signoff
   sim signoff/cupll.toml ring_mismatch --corner ff_0v735_m40c``).

V-to-I in units, too slow to simulate
   With the V-to-I's input, diode, replica, swing amplifier and fixed-current mirrors split into
   unit instances (about 300 transistors against 20), no ring_mismatch seed stopped at ss (least
   swing 0.132 V), nor at band 0 and band 7 at ff (0.096 V). The frequency still spread by 7.7%
   sigma at ss, about equally through the preset's v_hi (9 mV sigma), vswing (3.4 to 4.1%) and the
   V-to-I's own groups, so band 0 at v_hi fell to 2.87 GHz at ss and 3.30 GHz at ff at 3 sigma,
   against 3.94. Every bench that holds the V-to-I took about twice the CPU (the ring bench 39.9
   against 21.6 CPU minutes at tt, the calibration 2.36 against 0.98), and the vtoi_noise deck
   stopped with timestep too small. The design is kept under the tag ``attempt-vtoi-units`` and is
   not in the tree. The next design needs fewer, larger groups where the spread allows it, and a
   wider top of band 0 at ss or a tighter preset and swing reference, so that 3 sigma of the
   control path leaves 3.94 GHz.

No operating point at the preset's input at ff, -40 C
   With the preset's mirror in slvt at 140 mV of degeneration and the pump's 24 sink units, seed 1
   of the ring mismatch bench found no operating point at band 0 (gmin and source stepping failed),
   and seed 13 stopped at the first time point of band 7, both with trouble at ib_pre. Halving the
   step does not help an operating point, so the bench stopped at ff in the CI run of a729be8. The
   mismatch decks now start ib_pre at 0.33 V, its level at ff, beside vload at 0.3 V, and both
   seeds run.

Longer steps in the ring benches
   The ring and ring mismatch benches cap their step at 4 ps, which holds band 7 near 0.9 GHz at
   about 250 points a period. Caps of 10 ps (ring bench) and 16 ps (mismatch bench) at tt gave the
   same figures within 0.03%, but two of the ring bench's eight band runs and 15 of the 20 band 7
   mismatch seeds stopped with timestep too small and were rerun at half the step, so the ring
   bench took 16.1 CPU minutes against 13.7 and the mismatch bench 24.8 against 26.2. Both caps
   stay at 4 ps.

Replica tail set every stage
   The quarter-scale replica had one 80-fin tail device, and the swing amplifier copied its ratio
   error to every ring tail onto the loads of all five stages. It held about 90% of the frequency
   variance under mismatch, and 3 to 7 of 20 seeds stopped at every corner. The replica is now a
   full stage of the ring's own units, every tail unit and the V-to-I diode carry matching source
   degeneration, and the amplifier has four input units and two degenerated mirror units a side.
   No seed stops at any corner now, and the least swing is 0.098 V (ss).

Swing path noise from the replica
   The frequency follows vload at about 55 GHz/V, and the quarter-scale replica with a 40 uA
   amplifier put 8.8 nV/sqrt(Hz) on vload from 1 to 10 MHz at tt, about 480 Hz/sqrt(Hz) of
   frequency noise, which the noise bench did not see. The full-scale replica, 6-fin loads with more
   overdrive (36 GHz/V) and a 200 uA amplifier bring the control path to 186 Hz/sqrt(Hz). The
   rest is the noise of one stage's tail and loads, which reaches all five stages together, and it
   stays above the 75 Hz/sqrt(Hz) budget unless the replica carries several stages' current.

Swing loop peaking with the larger amplifier
   With five times the transconductance and 20 fF on vload, the swing loop peaked by 9.7 dB at tt
   and 14 dB at ff near 10 GHz. 400 fF on vload removes the peaking and leaves the loop above
   360 MHz at ss.

Swing amplifier out of range with 4-fin loads
   Loads of 4 fins lowered the control path noise further, but at ss, vtune 0.36 V, vload reached
   0.47 V, the reference input left saturation and the replica sat 31 mV over vswing. Loads of 6
   fins keep vload near 0.40 V there.

Band 0 lowered by the degenerated tails and narrower loads
   With the new tails and loads, band 0 at v_hi fell to about 4.0 GHz at ss. The fixed capacitor
   went from 22 to 18 fF, which gives 4.5 GHz there.

Amplifier inputs starved by a stiffer mirror
   Wider inputs (24 fins a unit) and 100 mV on the lvt mirror pushed the mirror node up until the
   inputs at ss left saturation, and the replica sat 45 mV under vswing. The mirror is now slvt,
   whose lower threshold leaves room for 125 mV of degeneration at the same node level.

No operating point for the V-to-I at ff, -40 C
   With the beta-multiplier bias and the full-scale replica together, gmin and source stepping
   found no operating point at ff from 0 V in the V-to-I start-up test's settled deck and in the
   preset settling deck, although each block had passed alone. A transient from power-up settles
   to vtail = 0.38 V and vload = 0.32 V there, so the circuit starts. Both decks now start vtail
   at 0.38 V with a ``.nodeset``.

Operating point lost with vtail started high
   Starting vtail at 0.38 V in the ring mismatch decks as well, beside vload at 0.3 V, left seed 8
   at band 7, v_lo at ff without an operating point (trouble at ib_pre), because vtail sits near
   0.48 V and vload near 0.09 V at that point. The mismatch decks keep their former start values.

Divider and buffers
-------------------

Charge sharing in the TSPC first stage
   When a flop's output switched in the high phase, its low node shared charge with a precharged
   PMOS node and rose to 0.37 V, so the divider counted 9 in place of 15. The clocked PMOS now sits
   next to that node in every first-stage network.

Reset lost against the keeper at ff
   A 1-fin reset PMOS could lose to the 1-fin keeper, leaving a second stable state in reset. The
   reset PMOS has 2 fins.

Operating point at -40 C
   Nodes between two off devices left the matrix ill-conditioned and the operating point NaN. The
   divider and loop decks shunt every node with ``rshunt=1e9``.

Stalled time step in cml2cmos
   An 8-fin dummy inverter driving 0.15 fF stalled the time step. 2 fF on the dummy node, the load
   of the real output, fixed it.

cml2cmos duty under mismatch
   A single output inverter gave a duty-cycle sigma of 1.14% at ss and 6.5 GHz, with a worst seed
   of 46.1%. 2-fin units and a stronger output stage give 0.86%.

Short clk_div pulse at N = 12
   The plain retimed output gave a 33% pulse. Adding p2 and the second modulus to the retiming
   flop's input raises N >= 12 to 40 to 50%, so 36% at N = 11 is the shortest.

No operating point for the divider bench at ff
   After the bias redesign the divider bench's first deck at ff, -40 C found no operating point,
   with every node NaN, and no gmin, source-stepping or integration option helped. It converged
   with vtune at 0.30 V. That bench solved the operating point at 0.30 V and ramped vtune to the
   top of the range. The present bench holds vtune at vdd, where the operating point converges at
   ff after gmin stepping.

Divider bench too slow for CI
   The single divider run took about 32 minutes at ff in CI, and the planted fault repeated it after
   the spec runs. The charge tolerance (``chgtol=1e-16``), not the 1.5 ps limit, set its step, 0.61 ps
   on average at ff, and a third of the time points were rejected. The bench now runs with
   ``chgtol=1e-15``, which moves the shortest pulse by under 1 ps. Three parts side by side, each
   released from a power-up reset, still took 11 to 15 CPU minutes a corner. The bench now measures
   the ring in a 3 ns run and clocks the buffer and divider alone from a source 10% faster, about
   2 CPU minutes a corner.

Timestep too small on a reference edge in reset
   At ss, with ``chgtol=1e-15``, the part that ends with the launch from N = 15 stopped with
   "timestep too small" at 22 ns, on the first reference edge after the launch, while the divider
   was held in reset. The node named (``vp2#branch``) is a static control source. The same deck ran
   with ``chgtol=1e-16``. The reference now rises only at a release, and the deck runs with
   ``1e-15``.

cml2cmos_tap missing from the cell netlist
   The dummy was a second subcircuit in the file of cml2cmos, and the netlist of a listed cell holds
   only that cell's own tree, so decks stopped on an unknown subcircuit. The dummy is now its own
   cell in its own file.

No operating point with the watch divider at ff
   The first watch divider had a weak keeper on qb, as the divider's retiming flop does. With no
   reset and its buffer at mid-rail in the operating point, the keeper latch sat inside the toggle
   loop, and the divider bench at ff, -40 C and both loop decks at ff failed gmin and source
   stepping. An initial condition on qb helped at ff but not in the whole-loop deck at tt. Without
   the keeper every deck converged at every corner. In a run of the cell alone at ss, 125 C, qb
   then drooped by 130 mV in a 1 ns low phase, twice the half period of the slowest ring, and the
   output stayed at the rails. The keeper is gone.

PFD
---

Transmission gate pins swapped
   up never rose. The pin order was fixed.

Operating point fails with en high
   With en high and both clocks low the TSPC evaluate node is held only by leakage inside the reset
   loop. Decks that hold the PFD start with en low.

Reset pulse of 62 ps at ss
   A two-inverter delay chain in the reset path also broke convergence at ff, -40 C. The chain was
   removed and the reset NAND gates sized instead, giving 45.5 ps at ss.

up led upb by 3 ps
   A 2-fin transmission gate was faster than the inverter of the other path. A 1-fin gate brings the
   lead under 1.4 ps.

Output mux
----------

Master latch cleared to the wrong level
   A NOR clear made the master hold a 1, so releasing dead would have turned the enable on again. The
   master now uses a NAND with the inverted dead flag and holds 0.

Operating point fails at ss, -40 C
   The decks ramp vdd from 0 V with both dead flags high.

Duty cycle error of -1.5% at ss
   The rising edge was 4 ps slower where the hot PMOS is weak. The NAND, driver and last stage were
   resized, leaving at most 0.7%.

Mux bench operating point at ff with mismatch
   Eight of 20 seeds at ff stopped in the transient's operating point, named at ``o3p`` or ``o3n``.
   The AC-coupled buffer holds its output at its trip point in the operating point, so the PLL
   side's latches see a clock at mid-rail. The seed decks shunt every node with ``rshunt=1e9``, as
   the divider and loop decks do, and every seed then starts. Larger gmin or more gmin and source
   steps did not help.

Mux bench step limit
   With mismatch the seed decks stop with "timestep too small" at ``o3p`` whenever the step limit
   is over 4 ps: at 5 ps 19 of 20 seeds stopped at ff, and at 8 ps every seed tried at tt and ff,
   with trap or gear, ``xmu`` down to 0.4 or 20 fF more on the pin. A deck of the buffer alone
   runs through at 8 ps with no delvtrand or with delvtrand=0, and stops with a constant 10 mV on
   any group of its transistors (the input halves, the inverters or the cross-coupled pair alone),
   even from a source with no series resistor. A source without breakpoints stops as well, and
   at the failing point Newton runs about 3000 iterations whatever ``itl4`` is. The cause is not
   found. The bench keeps 4 ps, which
   moved the shortest pulse of one seed at tt by 0.1% of a period against 2 ps.

Park check too early at ss
   The first bench judged the park 75 ps after the reference's dead flag, and at ss the cut edge
   only crosses 10% of vdd then. The bench waits 0.3 ns after the flag and judges the last 0.15 ns.

Behavioural model
-----------------

Output jump at t = 0
   OpenVAF applies the initial condition of ``idt`` only at the operating point, so the transient
   integral restarted from zero. The phase is written as ``phase0 + idt(f, 0)``.

Singular operating point
   ``idt`` without an initial condition left the DC matrix singular and ngspice in gmin stepping. An
   initial condition is always given.

Edges late by a time step
   An adc_bridge fires at the first time point past its threshold. A bound on the time step near
   each zero crossing cuts the error to 10 fs.

Reference period jitter
   A pulse source through an adc_bridge gave up to 0.2 ps of period jitter. The references are
   d_osc sources, whose edges are events.

Phase step of the wrong size
   Stepping the reference by modulating a d_osc gave 222 ps in place of 100 ps. Two references
   100 ps apart and a select that switches while both are low make the step.

Closed loop
-----------

Reference edges out of order
   The first reference edge of the loop bench was placed before t = 0, so the PWL source had
   non-increasing time points. The first edge is now the earliest one after 1 ns that keeps the
   200 ps lag at the release.

Transient aborts with a 5 ps step limit
   With a step limit of 4 ps or more and the older buffer, and with 5 ps on the final circuit, the
   loop run stopped with "timestep too small" near the divider release, reported on ``ref_clk`` or
   the bias enable node. A 2 ps limit ran, but took about 90 minutes for 1 us of loop time. The
   bench runs with a 4 ps limit, 67 points a period at 3.75 GHz, which ran 884 ns without an abort
   before the development harness stopped it.

Loop filter sized for the planned gain
   The first filter (3 kohm, 53 pF, 2.1 pF) was sized for a K_VCO of 3 GHz/V, and the ring's
   measured gain in the lock range is 12 to 27 GHz/V at tt. The filter was resized with the loop
   function for 27.3 GHz/V at 40 uA: 460 ohm, 338 pF and 14.1 pF.

Lock window still settling at tt
   With the step at 650 ns the typical loop read 5.9 ps peak to peak in the 32 cycles before it,
   against 5 ps. The divider's first edge comes 0.5 ns after its release and the pump is enabled at
   the same moment, so the loop starts from about 0.8 ns of error in place of 200 ps, and the slow
   closed-loop pole (about 130 ns) was still decaying. The step was moved to 750 ns. The start is
   still open: the controller will enable the pump a few cycles after the release, and the bench
   should do the same.

No operating point at ff, -40 C
   The whole loop found no operating point at ff, because the mux selected a clock that was not
   running yet. In the hold run (filter charged to the lock voltage by ``.ic``) the unparked mux
   converged at vtune = 0.29 V only after gmin stepping and failed every stepping method at
   0.2865 V, with NaN on most nodes. The hold run parks the mux (``dead_pll`` high) for the
   operating point and releases it 1 ns later, as the controller does after reset, and then finds
   an operating point at 0.2865 V.

Transient abort at ff, -40 C
   With the mux parked, the transient still stopped with "timestep too small". The node named in
   the message (``ref_clk``, ``xbias.enb`` once ``ref_clk`` was driven without its resistor,
   ``xpreset.loopb``) is a static node and not the source. At a 4 ps limit the hold run's pre-runs
   stopped on a rising edge of the ring clock within 0.35 ns of the divider's release (5.33 and
   3.34 ns, release at 5.0 and 3.0 ns). ``chgtol=1e-16``, ``itl4=100``, ``method=gear`` and
   trapezoidal damping did not help, and the last two stopped earlier. At 3 ps the pre-runs passed,
   but the main run stopped 26 ps after the first reference edge, when the PFD reset and pulsed the
   pump's down driver.

   At -40 C dynamic and stacked nodes that no device drives keep whatever charge coupling gives
   them, because leakage is too small to restore it. The middle node of the pump's down-driver NOR
   (``xcp.do_mid``) sat 0.17 to 0.21 V below ground from the PFD enable onwards, and several divider
   nodes sat up to 90 mV above vdd. The step that pulls such a node back to a rail fails to converge
   when it is as long as the edge. With a 10 Mohm bleed from ``xcp.do_mid`` to ground (a diagnosis
   only) the 3 ps run passed the first reference edge.

   The stacks of the pump's two NOR drivers now have the static enable at the rail and the pulse
   input at the output, as the NAND drivers already had, so their middle nodes sit at vdd while the
   pump is on. With that change the ff hold run passes the first reference edge at a 3 ps limit
   (16.3 CPU minutes, against 17.8 at 2 ps), and ``tests/test_chargepump.py`` passes as before at
   every corner. The pre-runs still stop at 4 ps on the ring clock edge after the divider's release,
   so the hold run uses 3 ps at ff and 4 ps at tt and ss, with ``trtol=1`` so that the step shrinks
   on the clock edges and does not stay at its limit through them.

Hold run drifting from its start
   With the first reference edge placed on the divider's first edge (both at half supply), the
   typical hold run read 7.75 ps peak to peak over its 10 held cycles, against 5 ps. The error
   climbed steadily from 0 to 7.5 ps while vctrl moved 27 uV, because the PFD's delays from its
   two inputs differ, so the loop was not in lock at the start. The last pre-run now sends one
   probe reference edge 100 ps after the divider's edge and measures both delays to the PFD's up
   and dn outputs. The main run places the reference edges by their difference, but that
   difference was only 0.15 ps at tt and the hold still read 8.92 ps (33.3 ps at ss).

   The cause was the pre-runs' frequency window, 1 ns to the divider's first edge at about 3.5 ns.
   The taps' coupling capacitors settle over about 5 ns, and the ring's frequency moved by about
   0.04% after the window, which the loop then had to pull in. The pre-runs now release the divider
   at 9 ns and fit the ring's edges from 6 ns on. The hold run then read 0.58 ps at tt and 3.96 ps
   at ss, with the lock voltage 54 uV higher at tt.

Loop filter and code rule
-------------------------

R1 noise over the control-path budget
   At 460 ohm R1 alone gave 65 Hz/sqrt(Hz) of white frequency noise against about 75 for the whole
   control path. R1 is now 130 ohm (about 35 Hz/sqrt(Hz)), the pump unit 2.75 times larger to keep
   the bandwidth, and C1 800 pF and C2 27 pF for at least 60 deg of margin.

Code rule off at ss and ff
   With the ring bench's lock ranges (80, 100 and 63 mV) the code rule put ss at 5.90 MHz and five
   ff cases at up to 10.55 MHz, against 5.6 to 10.4 MHz. Those ranges were set for an earlier bias
   whose current rose with temperature, while ib, the pump and the preset's range now follow
   1/res_scale. The sizing takes ranges that follow the pump (7.45 to 8.55 MHz). The ring bench
   must take its v_lo and v_hi from the preset before the rule holds in its own runs, so this is
   still open.

Slow precharge from vdd at ss
   With C1 at 800 pF the preset brought vctrl within 1% of v_mid after 1097 ns from vdd at ss,
   against 0.9 us, because the charge took 0.65 us at the 450 uA of the buffer's pull-down path.
   With the string narrowed to 8k * ib, v_mid fell by about 30 mV and the same case took 1214 ns.
   Npull went from 240 to 720 fins (about 1.3 mA), and the case now takes 742 ns.

Lock range twice the sizing
   Once the ring bench took v_lo and v_hi from the preset, the lock range was 15k * ib (about
   147 mV), while the ring, the calibration's code rule and the loop filter had been sized for the
   80 mV that the ring bench held in a table. Every band tuned 2.0 to 2.5:1, and the gain strayed
   up to 15.4% from the secant at ss. The string went from 187.5 plus 187.5 ohm to 100 plus 100 ohm,
   so v_hi - v_lo is 8k * ib (78.9 mV at tt), and the calibration, divider and loop settling
   benches take the preset's levels as the ring bench does.

Code rule centred low for the 3-sigma pump
   P = 526 centred the unit count in 6 to 13 on the ring bench's count differences, which put the
   model bench's bandwidths at 6.34 (ss) to 8.55 MHz (ff), near 7.4 MHz. With the calibrated pump
   current 3 sigma low (11.8% at ss) the ss case fell to 5.61 MHz against 5.6. P is now chosen on
   the model bench runs for the widest margin to both limits at 3 sigma, and 560 leaves 6.05 to
   9.60 MHz.

Loop bench
----------

Longer steps in the loop bench
   To cut the loop bench's CPU time, longer step limits were tried on a 12 ns piece of the typical
   hold run and on the whole typical settling run. The hold run stopped with "timestep too small"
   0.16 ns after the divider's release at a 6 ps limit and 0.12 ns after the start at 8 ps, with
   the step collapsing to 1e-23 s. Trapezoidal damping (``xmu=0.49``) and ``method=gear`` did not
   help. At ff a 4 ps limit with a 3 ps window through the release passed the release but stopped
   at 10.39 ns, on ``xvtoi.repoff``. The settling run stopped 7 ns after the release with a 400 ps
   limit between edges. The limits stay at 4 ps (3 ps at ff) for the transistor runs and 100 ps
   for the settling run, and the savings come from shorter windows of 4 ps steps after the edges,
   from timers that no longer approach their crossings and from fewer pre-runs.

Settling run stopped at ff with shorter windows
   With the windows of 4 ps steps cut from 150 to 100 ps after each rising edge and from 60 to 40 ps
   after each falling one, and with the timers no longer approaching their crossings, the ff
   settling run stopped with "timestep too small" at 165 ns, 155 ns after the release, while tt and
   ss ran through. The ff run keeps the longer windows and the approach on every timer.

Hold run off lock after a two-run search
   With the lock search started from the fitted curve, the typical search stopped after two
   pre-runs at 0.0061% from 3.75 GHz, inside the 0.01% it asked for. The held cycles read 2.16 ps
   peak to peak (0.65 ps at 0.0009% on the run before), and step_error_pct went from 2.68% to 3.06%.
   A search to 0.002% then showed that the pre-runs measure the ring's frequency only to about
   0.004%: runs 10 uV apart read -0.0038%, +0.0042% and +0.0026%, and the typical search stopped after
   seven runs on a secant that fell. The search stays at 0.01%. The ring's edges are fitted over
   only 3.6 ns, between the taps' settling and the divider's first edge, so a tighter search cannot
   fix the residual, and a longer frequency window in the pre-runs is the open fix.

Held cycles drifting to the loop's phase offset
   With the pump unit 2.75 times larger and 64-fin steering switches, the transistor run at ss read
   5.63 ps peak to peak over its 10 held cycles, against 5 ps. The phase error rose steadily from
   -1.58 to +4.04 ps, and vctrl fell by about 35 uV at every PFD event and recovered through R1. The
   switches put net charge on vctrl at each event, so the loop holds the phase offset at which the
   pump's pulses balance it, about 4 ps, while the reference edges had been placed at the PFD's own
   offset from the probe edge (-1.35 ps). The settling run has the same PFD, pump and filter, and
   its held mean phase is that offset. The transistor run now places its reference edges at the
   settling run's mean phase, and the same case reads 1.10 ps (1.49 ps at tt).

Step limits of 5 and 6 ps in the hold run
   On the first 20 ns of the typical hold run, a 5 ps limit stopped with "timestep too small" at
   10.43 ns, 0.76 ns after the first reference edge, reported on ``xbias.enb``. A 6 ps limit with
   4 ps held for 1.5 ns after the divider's release (a timer instance of the oscillator model)
   stopped at 10.80 ns, 0.3 ns after that window. ``reltol=2e-3`` gave 5074 time points against
   5106 and no saving in CPU, because the step sits at its limit for almost the whole run. The
   transistor runs keep 4 ps, and the saving comes from 15 cycles after the phase step in place of
   25.

Ring frequency that follows the step limit at ff
   At ff a pre-run with a 4 ps limit up to 0.1 ns before the divider's release and 3 ps from there
   on ran through, with 2896 time points against 3567. It read the ring at 3.7474 GHz against
   3.7502 GHz at 3 ps throughout, at the same vtune, because the frequency window lies mostly in
   the 4 ps part and the trapezoidal rule slows the ring by about 0.075% there. The lock search
   would then aim 7.5 times its tolerance away from the vtune at which the ring runs after the
   release, so ff keeps 3 ps for the whole run.

Settling run at ff with 3 ps windows
   The ff settling run with 3 ps steps in its windows, in place of 2 ps, ran through with 42674
   time points against 55053, but its held mean phase moved from 4.41 to 5.01 ps. The hold run
   places its reference edges at that mean phase, and its own mean was 3.70 ps, so ff keeps 2 ps.
   Starting each window of the typical run at the divided edge, and not at the oscillator's
   crossing 46 ps before it, saved only 4.3% of the time points, so the windows were left as they
   were.

Pre-run probe missed at N = 8
   The pre-runs ended 1.5 ns after the divider's release and took a probe only before 10.0 ns. At
   N = 8 the divider's first edge came at 10.01 ns, two ring periods of 2 GHz after the release, so
   every probe (at 10.16 ns) was refused and the transistor run had no start at N = 8. The first
   pre-run now probes 3.5 ring periods of the target after the release, and every pre-run ends
   0.25 ns after its probe. At N = 8 the probe then landed 0.71 ns after the edge.

Longer steps at ff with the present circuit
   A 4 ps pre-run at ff still stopped with "timestep too small" at 9.34 ns, 0.34 ns after the
   divider's release. With ``trtol=0.5`` a 5 ps limit stopped at 0.53 ns on ``ref_clk``, and
   ``reltol=1e-4`` with 4 ps failed in the operating point. A 4 ps limit with ``trtol=0.5`` ran
   through the pre-run with 2960 time points against 3467 at 3 ps, but took as much CPU (1.22 and
   1.25 against 1.15 CPU minutes), because the step shrank on every edge. It also read the ring
   0.05% slower. The transistor runs at ff keep 3 ps and ``trtol=1``.

Static phase deck stopped at the clock edges
   The deck of the PFD and pump seeds stopped with "timestep too small" at the first PFD event with
   any step limit of 10 ps or more, and at the enable and falling edges at ss and ff, while a 6 ps
   limit misread the aligned charge by 14% and a 2 ps limit took 24 CPU seconds a run. Each edge
   now carries breakpoints every 8 ps, the rest of the cycle runs in steps up to 50 ps, and
   ``chgtol=1e-16`` lets the step control see the edges. The aligned charge then lies within 1% of
   a 1 ps run. With the servo from unit instances, two ff seeds still stopped, one in the operating
   point and one at the enable edge, and ``rshunt=1e9`` passed both, but then a third ff seed
   stopped at the enable edge and the aligned cycles of an ss seed differed by 0.28 ps, over the
   bench's 0.25 ps. ``trtol=1``, as in the loop's transistor runs, passes both, and the two cycles
   of that seed then agree within 0.01 ps.

Controller
----------

Start band lost in DIVRST
   The band output took the calibration's band in every state after BIAS, so during DIVRST it
   fell to that block's reset value, band 0, and the search began there. At N = 15 the first
   sequence run counted 43 at band 0 and ended in NOBAND. The band now keeps the start band
   through DIVRST, and the calibration starts from it.

Band 0 in NOREF
   The same rule put the ring on band 0 when the reference was lost in BIAS, which nearly doubles
   the watch clock and moves it toward the rate at which eight counts no longer span a reference
   period. NOREF now holds the band that was set.

False lor at start-up
   The reference toggle that the watch samples was held by the reference domain's own reset
   synchroniser, two reference edges after rst_n, while the watch left reset after two edges of
   the faster ring clock. It counted eight unmoved edges and raised lor about 10 ns after the
   reset, and the sequencer passed through NOREF. The toggle now leaves reset with rst_n itself.

Half-period paths at ss
   A trial mapping of the RTL to the kit's RVT cells at ss, with minimum-size cells and ideal
   clocks (estimate, not the flow), gave -56 ps at a 1.0 ns clk_div period. Two paths started on
   the falling edge of clk_div and so had half a period: the dn check's flag into the sequencer's
   next state, and the Gray-to-binary conversion of the sampled count (+5 ps). The sequencer now
   retimes the dn flag on the rising edge, since cp_en and lor take it directly, and the sampled
   Gray count passes one rising-edge flop before its conversion. The worst path is then +103 ps.

Bias enabled with the supply
   bias_en was tied high, so the bias started with the supply. With a 2 us supply ramp the swing
   filter's bypass never opened, and vswing sat at 0.056 V at 2 us against 0.304 V at tt (DR-40 in
   the design review). bias_en now comes from a flop on ref_clk that is low in reset and rises on the
   third reference edge after rst_n, and BIAS waits 128 reference cycles (0.512 us) for the bias and
   the V-to-I to settle.

No lor with the reference dead at power-up
   Once bias_en came from a flop, a reference dead at power-up left the bias off, so no ring clock
   ran and the watch could not count. lor then stayed low, so the dead reference went unreported.
   lor now also holds while bias_en is low, that is until the reference has been seen.

Reference loss flagged late at the slowest ring
   The watch counted eight edges of the ring divided by four, 44 ring periods, which meets 8
   reference cycles only above 1.375 GHz. At N = 8 with the fast set, LOCKWAIT starts near 1.35 GHz
   from the precharge buffer's -3 sigma offset, and a lost reference leaves dn high, so the pump
   drains vctrl and slows the ring further. The model with the controller raised lor 9.35 cycles
   after such a loss (DR-41 in the design review). The watch now counts twelve edges of the ring
   divided by two, from a free-running divider on stage 1, which needs 32 ring periods and leaves a
   7.0% margin at the slowest state (model). A 12-bit thermometer register takes the place of the
   counter, because clk_watch runs at up to 2.6 GHz.

Model with the controller
-------------------------

Controller outputs unknown after reset
   With rst_n low from the start of the run, d_cosim never passed a change on rst_n to Icarus, so
   the asynchronous resets never fired and the controller's outputs stayed unknown. The port source
   now starts rst_n high and pulls it low at 3 ns.

Time reversal in the cosim
   With the reset pulse at 0.2 ns or 1 ns, ngspice rejected the time step that ended on the pulse
   after Icarus had already run to it, and the run stopped with "time reversal ... in Icarus Shim
   VPI". With the pulse at 3 ns the runs go through. Every run still fails on such a line in its
   log.

First register writes lost
   A DIVN write one cycle after the reset release was taken while the register block's reset
   synchroniser still held it, so the loop locked at N = 15 in the N = 8 case. The writes of a cold
   start now come four cycles after the release.

Slow runs with a fine step on every ring edge
   The oscillator approached every rising crossing with halving steps, which cost about 8 CPU
   seconds for each microsecond of loop time. The divider now raises ``fine`` before the ring edge
   that lifts clk_div, and only that edge is approached. Other edges take five steps a cycle, which
   brought the cost to about 2 CPU seconds a microsecond.

Reference edges lost after 10 us
   The reference source was written with six digits, which left 10 ps of resolution after 10 us.
   Each edge's two points then fell on one time, the divided clock missed an edge at 10.0 us, and
   the slow loss case dropped lock there. Times are now written with nine digits.

Reference edges dropped by the cosim
   After the controller of the merge f32f349, the typical loss case never locked after its last
   restore, and its ring slipped every 0.31 us. One reference edge in about 78 never reached the
   controller or the PFD, six in that run. With a 1 ps output delay, an output that Icarus made
   early in a time step truncated the step, and d_cosim then dropped the inputs queued after it.
   At 100 ps, as long as the longest step, the fault run still lost one edge. The cosim's outputs
   now leave 150 ps late against steps of at most 100 ps, and ref_clk and clk_div both pass through
   it, so the PFD sees no skew. The bench now fails any case in which a reference edge goes missing
   outside a cut. It then still lost one edge in about 2500 in the long loss runs, at different places
   from run to run. With the outputs 1 ns late no edge was lost, but the cold starts of the model
   bench never settled within 10 ps, because their edges fell on the 50 ps grid of the step limit.
   The flag that makes the oscillator refine the edge which raises clk_div came through the same
   delay, a ring period too late. The outputs now leave 400 ps late with a 50 ps step, the flag is
   raised three ring edges ahead, and a case that loses an edge is rerun once with a 40 ps step.

Reference lost in DIVRST with the slow set
   With the slow set at N = 8 a 16-cycle loss in DIVRST raises lor after 6.7 cycles, but the
   controller stays in DIVRST, because the ring releases the divider reset only after 32 edges of
   clk_watch (about 81 ns), longer than the loss. The watch's flag now releases the divider reset at
   once, so clk_div returns and the controller reaches NOREF within the loss.

Reference edges lost at the ring gate
   The model's ring was first gated by bias_en in the deck, and d_cosim then dropped about one
   reference edge in 200. The gate now sits in the wrapper, on the ring and clk_watch that enter
   the controller.

Reference edges lost after a cut
   With the cut reference as a wrapper output beside clk_div, d_cosim dropped an output that
   followed another by a few ps, about one reference edge in 1000. The wrapper now raises two hold
   flags on the same source edge as a cut, and the deck holds the PFD's reference high or low from
   them, so the reference at the PFD no longer passes through the cosim.

Crash as ngspice exits
   The slow loss case at N = 8, stopped at 13.4 us, ended with a segmentation fault (exit 139) on
   every run, after all its results were written; at 13.399 or 13.401 us it did not. The fault is
   in Icarus's shim for d_cosim, which removes its callbacks while ngspice exits and crashes when an
   output event is still queued in vvp. Removing the circuit before quitting did not help. A run
   stopped by a signal is now told apart from one that failed, and such a case is rerun once in its
   own folder, ending a quarter reference period later; a second crash fails the bench.

Model bench
-----------

Ring read before it settled at ss
   The first model bench held v_lo, v_mid and v_hi in turn in one run a band, as the ring bench
   does. At ss a 40 mV step of vtune took the V-to-I about 3 ns to follow, so two of the eight
   bands were rerun with longer windows, and those that passed read up to 0.4% low (band 0 at
   v_mid 3.798 against 3.812 GHz). Each level now has its own run, and the bank steps through the
   bands at a fixed vtune, which the ring follows within two periods.

Aborts at long steps
   Ring runs at an 8 ps limit stopped with "timestep too small" in two of four trials, at the
   start from the kick or at a vtune step, and at ff, -40 C a 6 ps limit stopped at the start. The
   slow bands run at 6 ps, and an aborted run is repeated at two thirds of its step.

3-sigma figure apart from the pump test's
   The bench's seed runs gave 12.2% at 3 sigma for code 3 at tt, and the pump test on the same
   commit 12.3%. Both are 20-seed estimates of the same design, but signoff's netlist holds the
   blocks in another order, so each seed draws other offsets, and with the rebuilt bias block the
   test's own figure had already moved from 14.5%. The bench prints its own figure and takes no
   number from the test.

Impulse sensitivity
-------------------

LC tank stopped with a cubic written as a power
   The LC test's B source first read ``g3*v(tank)**3``. ngspice takes a power of a negative base
   through its logarithm, so the tank stopped with "timestep too small" at 33 us in every run,
   whatever the step. The cubic is now written as a product.

Node capacitance 10% high in the LC test
   The kick's step on the node was read against the free run moved by the phase so far. The LC
   tank keeps the swing that earlier kicks left for about 20 periods, which changed the free run's
   slope across the next pulse, so q_max came out at 1.105 nC against 1 nC. The free run is now
   also scaled to the kicked run over the period before each kick, which gives 1.002 nC.

Crossings misplaced by the straight line
   With zero crossings interpolated linearly between 4 ps samples, two crossings of one window
   differed by up to 31 fs, and the ring's ISF at 0.1 and 0.2 fC differed by up to 6.4% rms. A
   cubic through two samples on each side brings the pairs within a few fs and the difference to
   3.6%.

Pilot stopped at a 5 ps step
   The first pilot run with a 5 ps limit stopped with "timestep too small" on the bias block's
   enable node at 1.1 ns at tt. The ring decks run at 4 ps, and an abort reruns every deck at two
   thirds of the step, so that the free run and the kicked runs keep one step.

Jitter budget
-------------

Noise tables without device parts
   The first held-ring runs wrote only the total density of each node, so white and flicker noise
   could not be told apart. ngspice keeps the contribution of each device only when the ``noise``
   line ends with a points-per-summary count. Every noise sweep of the budget now ends with 1, and a
   table without device parts fails the bench.

Pump operating point with both halves on
   With up and dn both high the pump's dummy node has only off switches on it, so in an operating
   point it floats and the servo drives the up bias toward a rail, while in the loop the servo holds
   its idle bias through a reset pulse of about 34 ps. The noise deck now reads vbp in an idle run
   and holds it there in a copy of the pump with vbp as a port. The servo's own noise is left out.

Jitter estimate over the row
   The first whole budget at tt gave 5.68 ps rms from 1 to 125 MHz (estimate, model bench on
   963ec4c) against 4 ps. The control path's 185 Hz/sqrt(Hz), most of it from the replica and swing
   amplifier through vload, gives 4.42 ps alone, and the ring's own white noise 3.39 ps, more than
   half of it from the triode loads. This is still open: the swing path must come down toward
   75 Hz/sqrt(Hz), and the loads' triode share toward that of their resistors.

Model bench time-out in a whole run
   With the jitter budget the model bench at tt takes about 15 CPU minutes. In the clean-clone run of
   ``.ci/run`` on 200361c it ran beside the loop and ring benches, reached its cold start runs after
   20 minutes and was stopped by its 20-minute time-out, so every model row at tt gave no value. That
   run took 522.9 CPU minutes against 321.0 for the next one with the same benches and load, for a
   reason not found. The bench's time-out in ``signoff/cupll.toml`` is now 40
   minutes.
