Design review
=============

The plan of cupll was reviewed before design work by readers who had only the requirements and the
plan, and the plan was changed where a failing case could be shown. Cases DR-18 to DR-20 come from a
second reading of the plan, DR-21 to DR-30 from a reading of the first transistor loop, its
netlists and its benches, DR-31 to DR-39 from a reading of the tuning path and the two-run loop,
and DR-40 to DR-42 from a reading of the controller, the model with the controller and their
benches. The table keeps each case, the fix, and the test or run that covers it.
Where that test is not built yet, the column names the entry of ``signoff/pending`` that stands for it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - With fixed load resistors a five-stage ring tunes about 1.3:1 a band, so eight bands cover
       about 3.0:1 against the 3.4:1 that the passive spread needs.
     - serious
     - Replica-biased triode NMOS load beside each load resistor, so the frequency follows the tail
       current. Bank sized from the measured ring at ss and ff (see ``doc/ring.rst``).
     - ``ring`` bench at every corner: rows output_low, output_high, band_overlap, and the
       per-band range printed.
   * - DR-2
     - Counting reference edges in a fixed number of divided cycles, and a concave tuning curve,
       spread the calibrated bandwidth from about 4 to 15 MHz.
     - serious
     - Count windows in reference cycles, and linear tuning, so the v_lo to v_hi secant equals the
       local slope.
     - ``ring`` bench prints kvco_dev_pct at every corner. Rows bandwidth_low and bandwidth_high on
       the model bench at every corner, over every bracketing N and band with the code from the
       controller's rule: 6.85 to 8.55 MHz (ss and ff, ``signoff sim signoff/cupll.toml model``
       on commit 5753c6f, model with transistor-measured blocks).
   * - DR-3
     - The open-loop crossover was placed at 8 MHz, which gives a closed-loop -3 dB bandwidth of
       about 13 MHz once the zero, pole and T_ref/2 delay are counted.
     - serious
     - Crossover near 5.1 MHz, zero near 1 MHz, pole near 25 MHz. The loop function computes the
       closed-loop -3 dB frequency with the delay included.
     - ``tests/test_loopgain.py`` against a loop with a known -3 dB frequency. Rows bandwidth_low,
       bandwidth_high and phase_margin on the model bench at every corner (least phase margin
       59.65 deg at ff, commit 5753c6f).
   * - DR-4
     - Presets through resistors into vctrl and C1 settled with a 0.3 us time constant at ss, so
       the v_lo and v_hi counts read 13 to 40% short.
     - serious
     - Presets drive vtune, the V-to-I input, through transmission gates. A unity-gain buffer
       precharges vctrl to v_mid through its own switch.
     - ``tests/test_preset.py`` (vtune settling, vctrl precharge). Preset bench at every corner:
       ``preset_bench`` (pending).
   * - DR-5
     - v_mid as I_bias*R moved 0.78 to 1.34 times typical over corners and left the V-to-I range at
       ff and ss.
     - serious
     - v_mid from a replica of the V-to-I input device plus I_bias*R. A band is accepted only when
       its v_lo and v_hi counts bracket the target.
     - ``tests/test_preset.py``. ``preset_bench`` and the logic case with a target at a band edge,
       ``controller`` (pending).
   * - DR-6
     - A lost reference was flagged 8.3 to 8.6 cycles late in LOCKED and not at all outside it.
     - serious
     - In LOCKED, dn still high at the falling clk_div edge twice raises lor. Gray-count watch in
       other states, and a window with no reference movement goes to NOREF.
     - Logic bench (rows logic_bench and loss_of_reference, 6d4a3fa): the cases loss_typical and
       loss_slow lose the reference in LOCKED (2.55 and 2.56 cycles), BAND, PUMP and LOCKWAIT,
       each ending in NOREF and locking after the restore. ``tests/test_rtl_sequence.py`` in
       Icarus.
   * - DR-7
     - Each mux enable cleared only on its own clock, so a reference stopped high left clk_out
       high, and a dead PLL clock blocked bypass.
     - serious
     - Dead flags clear the enables asynchronously. The ring keeps running in bypass.
     - Mux bench (row mux_pulse, every corner, 20 seeds): every seed switches away from a dead
       PLL clock and a dead reference, stopped high in odd seeds and low in even ones, and checks
       each enable's edges. ``tests/test_outmux.py``.
   * - DR-8
     - Entering DIVRST on a rising clk_div edge cut that high pulse to a few tens of ps.
     - serious
     - div_rst is launched on a falling edge of clk_div with the retiming flop reset to 0, and
       released on a reference edge.
     - ``divider`` bench enters and leaves the reset and counts a short clk_div pulse as a miscount
       (row divider_modulus, every corner). ``rtl/ctrl_divreset.sv`` launches on the falling edge;
       every cold start of the logic bench passes DIVRST.
   * - DR-9
     - The Gray count sampled on the rising clk_div edge could read 31, 32 or 33 in lock.
     - minor
     - Sample on the falling edge of clk_div, half a period from the aligned edges.
     - Logic bench cases cold_n8, cold_n11 and cold_n15 lock with clk_div 1 ns after, at and 1 ns
       before the reference (row logic_bench).
   * - DR-10
     - No block owned the selection of v_lo, v_mid and v_hi.
     - minor
     - The preset block, a leaf cell.
     - ``tests/test_preset.py``. ``preset_bench`` (pending).
   * - DR-11
     - Windows in divided cycles took 1.4 us of band search at ss, and the pull-in from v_hi was
       not budgeted.
     - minor
     - Windows in reference cycles, a starting band from a table by N, vctrl held at v_mid before
       the loop closes.
     - Row cold_start at every corner on the model bench (2.84, 2.98 and 3.12 us at tt, ss and
       ff, 6d4a3fa), with the start band from the table and vctrl precharged near v_mid.
   * - DR-12
     - The buffer was held to 45 to 55% while the row measures 45% at clk_out.
     - minor
     - cml2cmos 47 to 53%, mux path at most 1.5%.
     - Row mux_pulse on the mux bench at every corner, worst of 20 mismatch seeds: 45.59% at ss
       (clean-clone CI run of commit 14ac050, schematic).
   * - DR-13
     - LOCKWAIT had no exit but lock, and the divider was tested only at the three corners.
     - minor
     - LOCKWAIT timeout. The divider row runs at every corner with the fast passive spread.
     - Row divider_modulus. Logic bench case lockwait_timeout: manual mode, band 7 at N = 15,
       ends in LOCKWAIT with lol and error.
   * - DR-14
     - DIVN had 4 bits for a 3-bit divider, and settings could change while running.
     - minor
     - DIVN holds N - 8 in 3 bits, and writes while enabled are ignored and flagged.
     - Logic bench case cold_n11 writes DIVN, BAND, CODE and the manual bit in LOCKED: they are
       ignored and STATUS bit 6 is set.
   * - DR-15
     - The worst of 20 seeds stands near 2.1 sigma, and the systematic up/down difference was
       left out of the static phase error.
     - minor
     - 3 sigma from the 95% upper bound of sigma (1.37 times the sample sigma for 20 seeds), and
       the systematic term budgeted. The loop bench adds the held mean phase of its transistor
       run, which holds the systematic up/down difference, to 3 sigma of the PFD and pump from
       20 seeds on every one of their transistors, run beside the hold run
       (``benches/static_phase.sp``). The pump's servo devices became four units each, because
       their single devices let the dummy node sit up to 97 mV off vctrl in some seeds.
     - Row static_phase_error at every corner: 17.93 ps at ff (held mean 4.05, 3 sigma 13.89) and
       23.20 ps at ss (5.10, 18.10) from ``signoff sim signoff/cupll.toml loop`` on commit 16827b7,
       schematic. ``tests/test_static_phase.py``.
   * - DR-16
     - The CI estimate was 45 minutes, and a circuit fault on a loop row would rerun three loop
       corners.
     - minor
     - Loop run budgeted at 1.0 us of loop time, and planted circuit faults aim at the ring,
       divider or model benches.
     - CPU time per corner recorded in the README. The divider fault reruns the divider bench
       only, a deck of two runs (2.4 CPU minutes at ss on b8fce1d). In three parts side by side it
       took 6.3 minutes in the clean-clone CI run of a88f83b, which took 32.9 minutes in all.
   * - DR-17
     - A 32-cycle window with a tolerance of a count cannot see a 2% frequency error, so lock could
       be declared while the loop slipped.
     - serious
     - Lock on four windows of exactly M, lol on any difference. The cold-start time also needs
       the phase error settled within 10 ps.
     - Logic bench case off_target: the ring held 2% off never raises lock; the planted fault
       ``tests/faults/ctrl_lock_window.patch`` fails it. Row cold_start.
   * - DR-18
     - With the reference dead at power-up, BIAS waits for a Gray count that never moves and lor
       stays low. A reference lost during DIVRST leaves the divider in reset, which stops clk_div,
       and no clock is left to raise lor.
     - serious
     - Watch the Gray count from BIAS on. Time the divider reset with a few flops on a ring clock
       rather than a reference edge, so clk_div always returns.
     - Logic bench cases loss_typical and loss_slow: the reference dead at power-up raises lor
       and the controller waits in NOREF, and a loss in DIVRST reaches NOREF because the watch's
       flag releases the divider reset.
   * - DR-19
     - lor can be read only through STATUS, whose port is clocked by the reference that was lost.
     - serious
     - Bring lor out as a pin driven from the divided-clock domain, and measure ref_loss_cycles at
       that pin with ref_clk stopped.
     - lor is a pin driven by ring-clock flops (``rtl/ctrl_watchdog.sv``), and the logic bench
       measures ref_loss_cycles there (row loss_of_reference, 6.54 cycles worst, see DR-41).
   * - DR-20
     - Outside LOCKED at ss, clk_div near 198 MHz, two periods of synchroniser and five unmoved
       periods take 35 ns, 8.9 reference cycles, before the flag's own register.
     - serious
     - Clock the watch from a fixed divide-by-four of the ring with a limit of eight counts, and
       test reference loss in bypass and BAND with the slow-corner model.
     - The watch now counts the ring divided by two against a limit of twelve (DR-41). Logic bench
       with the slow set at N = 8: losses in BAND (4.47 cycles), bypass (4.65) and every other
       state, at most 4.65 (row loss_of_reference, ``signoff sim signoff/cupll.toml logic`` on the
       working tree after commit 0ee8aec, model with the controller's RTL).
   * - DR-21
     - The control path (bias, V-to-I with the five tails as load, filter resistor) gave about
       527 Hz/√Hz of white frequency noise at 3.75 GHz, tt, in a .noise estimate with an ideal ib.
       Through the loop function that is about 14 ps rms from 1 to 125 MHz against the 4 ps row,
       before the ring's own devices. The tails were a ×16 copy of a 24 µA reference, and each band
       tuned 1.5 to 1.7:1 where 10% overlap needs about 1.3:1.
     - serious
     - The V-to-I runs at 128 times the first reference, its fixed currents are RC filtered with a
       bypass at start-up, and the preset's loop gate has 256 fins a side. R1 went from 460 to
       130 Ω with a pump unit 2.75 times larger. Through the tail current alone the control path
       gave 55.1 Hz/√Hz at tt against a budget of about 75 (schematic, former ``vtoi_noise``
       bench). With vload counted it is 464 Hz/√Hz (DR-32).
     - ``vtoi_noise`` bench (white frequency noise, flicker corner, shares) at every corner, and
       the V-to-I start-up test in ``tests/test_bias.py``. Row jitter: the model bench's budget at
       tt (ISF by charge kicks on every ring node, .noise along the cycle, control path, R1, pump
       and PFD through the loop) gives 5.68 ps rms, of which the control path gives 4.42 and the
       ring's white noise 3.39 (``signoff sim signoff/cupll.toml model --corner tt_0v70_25c`` on
       commit 963ec4c, model with schematic noise runs, estimate). The pair-to-tail sweep
       (``make pair-tail``) and its attempts are in the ring guide. Both rows stand in
       ``signoff/pending``.
   * - DR-22
     - One 80-fin replica tail sets the load of all five stages. At tt, band 1, +12 mV on it raises
       vload enough to stop the ring, and −15 mV drops the ring to 2.46 GHz.
     - serious
     - Tails, pairs and loads are unit instances, and one cross-coupled pair unit a side lifts the
       stage gain. With offsets on every block but the V-to-I no seed stops. The V-to-I's replica,
       swing amplifier, diode and input are still single devices, and seeds still stop with them.
     - ``ring_mismatch`` bench over 20 fixed seeds with the project rows ring_mismatch_stopped,
       ring_swing_min, ring_top_3sigma and ring_bottom_3sigma; ``ring_stage_units`` in
       ``signoff/pending``.
   * - DR-23
     - The lock range hangs on single devices of the preset and the V-to-I. +15 mV on the preset's
       top mirror widens v_hi − v_lo from 79.8 to 93.8 mV. The ring bench used a typed-in table of
       v_lo and v_hi rather than the preset block.
     - serious
     - The ring, calibration, divider and loop benches take v_lo and v_hi from the transistor
       preset in their own decks. The string was narrowed to 8k · ib (about 80 mV), the range
       that the ring, the code rule and the filter are sized for. Units in the V-to-I are still to
       come.
     - ``ring`` bench (prints v_lo_v and v_hi_v), ``tests/test_preset.py``, ``ring_mismatch``
       bench; ``ring_stage_units`` in ``signoff/pending``.
   * - DR-24
     - The first bias block spread ib by 53% σ over 20 seeds, because a 15 mV offset is about 44%
       of the current in weak inversion and does not shrink with area.
     - serious
     - Bias redesigned with repeated unit instances, degeneration and overdrive. ib's σ was 2.8 to
       4.3% over 20 seeds in the ring mismatch bench (schematic).
     - ``ring_mismatch`` bench prints ib's σ at every corner; ``tests/test_bias.py`` at every
       corner.
   * - DR-25
     - The preset test loaded the preset with the filter from before its resize, from vss only, and
       the pump, PFD, preset and mux tests ran at tt only.
     - serious
     - The preset test loads the real ``spice/loopfilter.sp`` and starts vctrl from vss and from
       vdd. The pump, PFD, preset and mux tests run at every corner.
     - ``tests/test_preset.py`` (vctrl within 1% of v_mid by the end of BAND, both rails, every
       corner), ``tests/test_chargepump.py``, ``tests/test_pfd.py``, ``tests/test_outmux.py``.
   * - DR-26
     - With 460 Ω, 338 pF, 14.1 pF and I_cp = (6 + code)·I_unit, code 0 already gave more loop gain
       than several (N, band) pairs need at tt and ff.
     - serious
     - R1 130 Ω, C1 800 pF, C2 27 pF and I_unit 11/6 of ib, with the code rule's product P = 1176 (at 256-cycle windows, now P = 560 at 128, see DR-42),
       sized by ``python3 -m cupll.loopgain`` from the ring bench's gains for every (N, corner).
     - ``tests/test_loopgain.py``, ``tests/test_calibration.py``, ``tests/test_chargepump.py``;
       rows bandwidth_low, bandwidth_high and phase_margin once the model bench is built.
   * - DR-27
     - The loop bench scaled the pump code by 1/K_VCO only, so at ss it ran code 6 where the count
       rule gives about code 3, and its lock and spur figures described a loop with about 1.3 times
       the calibrated gain.
     - moderate
     - A calibration function in the product, ``cupll/calibration.py``. The band is the one whose
       counts at v_lo and v_hi bracket the target, and the code holds (6 + code) times the count
       difference near a constant, so I_cp·K_VCO·R1/N stays at the design value. The loop bench
       takes its band and code from it.
     - ``tests/test_calibration.py``; the loop bench prints the band, code and counts at every
       corner.
   * - DR-28
     - The closed transistor loop cost about 48 CPU minutes a corner for 1 µs, over the 30 minutes
       that one run may take. At ss the pull-in had not settled by 650 ns, and at ff the transient
       aborted at the first reference edge.
     - serious
     - The loop bench runs the specification's two-run form. The settling run has the fitted
       oscillator and divider and every other block on transistors, and starts from v_mid with
       about 220 ps of lag. The transistor run starts in lock, holds 10 reference cycles, takes a
       100 ps step and runs 15 more. The ff abort came from floating middle nodes in the pump's NOR
       drivers, whose stacks were reordered (``doc/failures.rst``).
     - ``loop`` bench at every corner: rows lock_typical, lock, reference_spur, power and
       model_agreement. ``make lock-full`` keeps the 1 µs transistor run at tt.
   * - DR-29
     - vswing is PTAT, 0.24 V at ff −40 °C to 0.38 V at ss 125 °C, and the frequency scales as
       1/vswing, so the gain at the lock point spans about 7 to 32 GHz/V.
     - moderate
     - Planned with DR-21: a swing reference flatter over temperature, or a tail current that
       tracks it.
     - ``ring`` bench at every corner prints each band's range and gain;
       ``control_path_noise`` in ``signoff/pending``.
   * - DR-30
     - The pump's amplifier trims the up source until the dummy node sits at vctrl. The review
       asked whether this is the specification's unity-gain replica amplifier.
     - accepted
     - Kept. In closed loop the dummy node follows vctrl and the replica matches up to down at the
       present vctrl. The servo source resistor is 4 kΩ since the bias redesign.
     - ``tests/test_chargepump.py`` at every corner: dummy node within a few mV of vctrl over the
       lock range, up and down matched there, and the one-sided pulse into the filter.
   * - DR-31
     - Cold start at ss: PUMP's two windows of 256 reference cycles took 2.05 us, which left about
       0.3 us of the 5 us for the pull-in, slower still at the calibrated gain.
     - serious
     - BAND counts 64 cycles at v_mid and PUMP two windows of 128, whose count difference resolves
       1.3 to 2.1% against the code's finest half step of 3.8% (see ``doc/controller.rst``). The
       pull-in is budgeted from the model at ss once the model bench runs.
     - ``tests/test_calibration.py``, the ``calibration`` bench and ``tests/test_rtl_calibration.py``.
       Row cold_start on the model bench with each state's time printed: at ss PUMP takes 1.05 us
       and the pull-in from the precharge offset 0.26 to 0.38 us, within 2.98 us in all.
   * - DR-32
     - The ring's frequency follows vload at about 55 GHz/V, and the swing path puts about
       9 nV/sqrt(Hz) on vload, so the control path is near 500 Hz/sqrt(Hz), not the 55 that the
       noise bench sees through the tails alone.
     - serious
     - The ``vtoi_noise`` bench forms K_t · i_tail + K_v · v(vload) inside its ``.noise`` run, with
       both gains from held ring runs at the lock point. It gave 464 Hz/sqrt(Hz) at tt on the
       quarter-scale replica (d30eefb). The replica is now a full stage of the ring's units with a
       200 uA swing amplifier and 6-fin loads (34 GHz/V on vload), which gives 185 Hz/sqrt(Hz) at tt
       (c4219d3, schematic, estimate). The rest is one stage's tail and load noise copied onto all
       five stages, so the row stays open.
     - ``vtoi_noise`` bench; project row ``control_path_noise`` at tt (pending); row
       ``cupll:spec:jitter``.
   * - DR-33
     - The replica tail is one 80-fin device, and with the replica loads and the swing amplifier
       it holds about 90% of the ring's frequency variance under mismatch, so 3 or 4 of 20 seeds
       stop.
     - serious
     - The replica is a full stage of the ring's own units, and every tail unit, the replica's tail
       and the V-to-I diode carry matching source degeneration. With the former bias no seed
       stopped at any corner (ring_mismatch on 54d5ae7). With the beta-multiplier bias none stops
       at tt or ss, but two seeds at ff run at half the mean frequency and do not settle
       (af152b1). Band 0 at v_hi spreads by 15 to 25% sigma through the V-to-I's single diode,
       input and fixed-current devices and vswing, so the 3-sigma range rows stay open. Band 0
       reaches 4.48 GHz at v_hi at ss with an 18 fF fixed capacitor.
     - ``ring_mismatch`` bench at every corner: row ring_swing_min; ring_mismatch_stopped,
       ring_top_3sigma and ring_bottom_3sigma (pending).
   * - DR-34
     - The bias is a step between two threshold flavours, which the kit holds constant over its
       corners, not a beta multiplier, so its flatness over the corners is an artefact.
     - serious
     - A beta multiplier of pmos_slvt units (1x at l = 300 nm, Kx of 48 fins with source
       resistors), with a complementary current from the 1x device's source-gate voltage over a
       second resistor. vswing is 0.300 to 0.304 V over the corners and each ib follows
       1/res_scale. ib spreads by 6.3 to 6.6% sigma over 20 seeds against the block's 5%, and
       vswing by 4.0 to 4.6%, which widens the ring's spread under mismatch (see DR-33).
     - ``tests/test_bias.py`` at every corner; ``bias_ib_sigma`` (pending).
   * - DR-35
     - The code rule cancels K_VCO times the preset's v_hi - v_lo, but the pump current came from
       ib_cp through two single devices that the counts never see, so the loop gain after
       calibration spread by 10 to 15% sigma.
     - moderate
     - The pump's ``ib_pre`` port feeds the preset string from its own down bias through twelve
       sink units, and the chain and its mirror are built from units. At tt over 20 seeds the
       pump current after calibration spreads by 6.67% sigma, against 16.65% for the former
       circuit. The budget's 5% at 3 sigma is still missed.
     - ``tests/test_chargepump.py`` (the calibrated-current tests, 20 seeds at tt, with the
       bandwidth spread through the loop function). ``pump_calibrated_current`` (pending).
   * - DR-36
     - The model agreement figure passes loop gains from 0.65 to 1.45 times, and the transistor
       run's mean phase is an input taken from the settling run.
     - moderate
     - The bench fits a sampled charge-pump loop to both step responses (``cupll/loop_fit.py``)
       and prints the ratios. A project row holds the fitted loop gain, with the zero held at the
       model's, within 10%. The transistor run's inputs are printed as ``input_*``. The static
       phase error from a run that settles its own mean phase is still to be built.
     - ``loop`` bench at every corner, row loop_gain_agreement; ``tests/test_loop_fit.py``. Row
       ``cupll:spec:static_phase_error`` (pending).
   * - DR-37
     - CI took 52.9 minutes and 381 CPU minutes, 160 of them in the divider bench, which ran the
       whole ring from power-up for every N at every corner.
     - serious
     - The divider bench is a deck of two runs: a 3 ns ring run at band 0 with vtune at vdd, then
       the buffer and divider alone from a differential source 10% faster, through the ring's
       own output resistance. It takes about 2 CPU minutes a corner. The README keeps a table of
       CPU minutes for every bench at every corner.
     - ``.ci/run`` timed with ``time`` on a clean clone, recorded in the README; row
       divider_modulus and its planted fault.
   * - DR-38
     - At N = 8 the transistor run's PFD probe missed the divider edge in every pre-run, so no
       transistor figure existed there.
     - minor
     - N is the loop bench's ``divide`` parameter, and the pre-run's probe and stop time follow
       N.
     - ``make loop-n DIVIDE=8 CORNER=tt_0v70_25c``, recorded in the README.
   * - DR-39
     - The calibration function steered on 256-cycle counts at v_lo and v_hi while the
       controller's plan counts 64 at v_mid, the precharge offset was missing from the cold-start
       budget, and the guides gave two figures for some quantities.
     - minor
     - One algorithm in ``cupll/calibration.py`` and ``cupll/loopgain.py``, with the controller's
       windows. The precharge offset is in the cold-start budget of ``doc/controller.rst``, and
       the guides give one figure each. The capacitor area goes into the datasheet.
     - ``tests/test_calibration.py``, ``tests/test_loopgain.py``, and
       ``tests/test_rtl_calibration.py`` against the controller's RTL. The model bench starts every
       cold start from the precharge offset (row cold_start). ``datasheet`` (pending).
   * - DR-40
     - The controller tied bias_en high, so en rose with the supply, and the bias block bypassed its
       30 us swing filter only on a 150 ns timer that followed en. With a 2 us supply ramp the
       bypass never opened, vswing was 0.073 V at 4 us against 0.304 V, and the V-to-I's
       fixed-current gate was 47 mV low at 3 us (tt). Every start-up test ramped the supply in
       10 ns.
     - serious
     - bias_en comes from a flop on ref_clk that is low in reset. The bias block's and the V-to-I's
       bypass timers are held while the supply rises (slope detector), while en is low or no ib
       flows, and while the start-up kick is on. BIAS waits 128 reference cycles (0.512 us), which
       the model's cold start includes.
     - Start-up bench at every corner (10 us ramp with en tied to the supply, en rising late, en
       dropped for 300 ns), row bias_startup: at most 0.097 us against 0.512 us (ss,
       ``signoff sim signoff/cupll.toml startup`` on commit 41c75ec, schematic). Row cold_start.
   * - DR-41
     - The watch counted the ring divided by four against a limit of eight, which meets 8 reference
       cycles only above about 1.375 GHz. At ff, N = 8, PUMP at v_lo and the start of LOCKWAIT from
       the precharge buffer's -3 sigma offset run the ring near 1.35 to 1.43 GHz, and cuts there
       raised lor after 7.43 and 9.35 cycles. The macro had no watch clock or dn pin.
     - serious
     - A free-running TSPC divide-by-two of the ring (``spice/watchdiv.sp``, its own CML-to-CMOS
       buffer, no reset) clocks a thermometer watch with a limit of twelve. The limit is bounded by
       ``cupll/watch_bounds.py``: the slowest ring any state reaches needs 34.2 ring periods of the
       8-cycle budget against the 32 that flag (7.0% margin, ff, LOCKWAIT at -44.7 mV with the codes
       of P = 560), and the fastest ring that must not flag runs 5.0% below its bound (5.238 against
       5.5 GHz). dn and clk_watch are pins of the macro.
     - Logic bench loss cases at N = 8 with all three sets, 16-cycle cuts high and low in PUMP's v_lo
       count and at the start of LOCKWAIT from the -3 sigma precharge offset: at most 6.54 cycles
       (fast, LOCKWAIT, high; row loss_of_reference, same run as DR-20). Divider bench
       watch_miscounts 0 at ff and ss (row watch_divider). ``tests/test_macro_pins.py``,
       ``tests/test_watch_bounds.py``.
   * - DR-42
     - The code rule centred the bandwidth spread near 7.4 MHz (6.34 MHz at ss to 8.55 MHz at ff),
       and the pump current after calibration spreads by about 12 to 15% at 3 sigma, which the
       count never sees, so a 3-sigma die at ss would fall to about 5.4 MHz against 5.6 MHz.
     - moderate
     - P chosen on the model bench runs for the widest margin to both limits at 3 sigma of the pump
       current (P = 560 in ``cupll/calibration.py`` and ``ctrl_pumpcal``). Three cheap attempts to
       narrow the pump's spread gained at most 3% of sigma and were not kept (blocks guide, pump
       section).
     - Rows bandwidth_low_3sigma and bandwidth_high_3sigma on the model bench at every corner, 3
       sigma from 20 seeds of the pump, its bias chain and the preset run by the bench itself:
       6.05 MHz (ss) and 9.60 MHz (ff) (``signoff sim signoff/cupll.toml model`` on commit
       5753c6f, model with transistor-measured blocks). ``tests/test_rtl_calibration.py``.
