# cupll

cupll is the core clock PLL of a many-core accelerator. It is an integer-N charge-pump loop that
multiplies a 250 MHz reference by N = 8 to 15 to give a 2.0 to 3.75 GHz clock, on ASAP7 FinFETs at
0.7 V ±5% from −40 to 125 °C. It is a pre-layout design on the kit's predictive models. The
oscillator is a five-stage ring of PMOS differential pairs whose loads are resistors in parallel with
triode NMOS devices, biased from a replica so that the swing stays constant. The frequency then
follows the tail current set by a V-to-I converter, and a 3-bit capacitor bank gives eight
overlapping bands.

```
             +-----+ up/dn +------------+ vctrl                       vtune +------+ vtail, vload +-------------------+
ref_clk ---->| pfd |------>| chargepump |--+-- loopfilter   +------------>| vtoi |------------->| ring, 5 ring_stage|
             +-----+       +------------+  |                |             +------+              | 3-bit bank        |
                ^             code[2:0]    +--> preset -----+ (v_lo, v_mid, v_hi, vctrl;        +-------------------+
                |                                             precharge of vctrl)                 | stage 5     | stage 3
                |                                                                                 v             v
                +---------- clk_div <---- divider (3 x tspc23) <---- cml2cmos         cml2cmos --> outmux --> clk_out
   bias (beta multiplier) feeds vtoi and chargepump, the pump's unit chain feeds the preset; cml2cmos_tap loads stages 2 and 4; stage 1's own cml2cmos drives watchdiv, the ring by two (clk_watch)
```

## Results

Every figure below comes from a transistor-level schematic simulation in ngspice, with ideal scaled
resistors and capacitors and estimated wire loads, in the clean-clone run of `.ci/run` on commit
a558de7 (`signoff run signoff/cupll.toml`), unless the Value column or the Source column says
otherwise. The model bench measures every block on transistors at its corner and fits the model to
them, and the settling run of the loop bench has a fitted behavioural oscillator and divider, and
its rows say so. No figure comes from an extracted layout, and nothing analog is drawn. Rows
without a value are not built yet and stand in `signoff/pending`.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| output_low | at most 2.0 GHz | 1.399 GHz (tt 1.056, ss 0.876) | ff_0v735_m40c | schematic | ring bench |
| output_high | at least 3.75 GHz | 4.476 GHz (tt 5.939, ff 7.955) | ss_0v665_125c | schematic | ring bench |
| band_overlap | at least 10% | 39.6% (tt 56.6, ff 64.2) | ss_0v665_125c | schematic | ring bench |
| supply_pushing (stretch) | at most 0.2%/% | 0.596%/% (tt 0.456, ff 0.338), missed | ss_0v665_125c | schematic | ring bench |
| divider_modulus | 0 miscounts | 0 at every corner, clocked 10% above the ring at band 0 with vtune at vdd | every corner, fast passives | schematic | divider bench |
| watch_divider (project) | 0 wrong watch periods | 0 at every corner, in the same run as divider_modulus | every corner, fast passives | schematic | divider bench |
| lock_typical | at most 5 ps | 0.275 ps | tt_0v70_25c | schematic; settling run with fitted oscillator and divider | loop bench |
| lock | at most 5 ps | 3.02 ps (tt 0.275, ff 0.283) | ss_0v665_125c | schematic; settling run with fitted oscillator and divider | loop bench |
| reference_spur | at most -35 dBc | -64.7 dBc (ss -66.5, ff -84.4) | tt_0v70_25c | schematic | loop bench, transistor run |
| power | at most 20 mW | 4.49 mW | tt_0v70_25c | schematic | loop bench, transistor run |
| model_agreement | at most 20% | 10.1% (tt 4.66, ff 4.00) | ss_0v665_125c | model against schematic | loop bench |
| loop_gain_agreement (project) | 0.9 to 1.1 | 1.198, missed (tt 1.082, ff 1.084) | ss_0v665_125c | model against schematic | loop bench (run of 19c14c5) |
| static_phase_error | at most 30 ps | 23.2 ps (tt 18.7, ff 17.9): held mean phase 5.10 ps plus 3 sigma of 20 PFD and pump seeds 18.10 ps | ss_0v665_125c | schematic | loop bench, transistor run and its seeds (run of 7617c8c) |
| bandwidth_low | at least 5.6 MHz | 6.85 MHz (tt 7.16, ff 7.29) | ss_0v665_125c | model with transistor-measured blocks, steady pump current, code from the controller's RTL | model bench (run of 19c14c5) |
| bandwidth_high | at most 10.4 MHz | 8.55 MHz (tt 8.32, ss 7.59) | ff_0v735_m40c | model with transistor-measured blocks, steady pump current, code from the controller's RTL | model bench (run of 19c14c5) |
| bandwidth_low_3sigma (project) | at least 5.6 MHz | 5.76 MHz (tt 5.94, ff 6.05), pump current 3 sigma low from the bench's own 20 seeds | ss_0v665_125c | model with transistor-measured blocks, steady pump current | model bench (run of 19c14c5) |
| bandwidth_high_3sigma (project) | at most 10.4 MHz | 10.18 MHz (tt 9.91, ss 8.92), pump current 3 sigma high | ff_0v735_m40c | model with transistor-measured blocks, steady pump current | model bench (run of 19c14c5) |
| phase_margin | at least 55 deg | 59.7 deg (tt 63.1, ss 64.9) | ff_0v735_m40c | model with transistor-measured blocks, code from the controller's RTL | model bench |
| jitter, jitter_stretch | 4 ps, 3 ps rms | 5.68 ps, both missed (estimate): control path 4.42, ring devices white 3.39, R1 0.84, ring flicker 0.49, preset switch 0.44, pump 0.30, PFD 0.10 | tt_0v70_25c | model with schematic noise runs and the ring's ISF | model bench (run of 7617c8c) |
| control_path_noise (project) | at most 75 Hz/sqrt(Hz) | 185 Hz/sqrt(Hz), missed, 90% from the replica and swing amplifier through vload (estimate) | tt_0v70_25c | schematic | vtoi_noise bench |
| cold_start | at most 5 us | 3.61 us at N = 8 (tt 3.10, ss 3.37), from the precharge buffer's 3-sigma offset, BIAS wait of 0.512 us included | ff_0v735_m40c | model with the controller's RTL through d_cosim | model bench |
| bias_startup (project) | at most 0.512 us | 0.097 us (tt 0.076, ff 0.058), supply ramped over 10 us | ss_0v665_125c | schematic | start-up bench |
| mux_pulse | at least 45% | 45.59%, worst of 20 mismatch seeds (tt 46.36, ff 46.63) | ss_0v665_125c | schematic | mux bench |
| logic_bench | 0 failed checks | 0 | tt_0v70_25c (no corner) | model with the controller's RTL through d_cosim | logic bench |
| logic_reset | 0 unknown outputs | 0 | tt_0v70_25c (no corner) | RTL in Icarus | logic bench |
| loss_of_reference | at most 8 cycles | 6.54 cycles (fast set, N = 8, cut at the start of LOCKWAIT) | tt_0v70_25c (no corner) | model with the controller's RTL through d_cosim | logic bench |
| flow_routing, flow_setup, flow_hold | | not built (flow) | | | |

In the clean-clone run of 19c14c5 the loop bench's loop_gain_ratio was 1.082 at tt, 1.198 at ss
and 1.084 at ff, because the PFD and the pump deliver more charge per unit of phase error than the
steady current that the four bandwidth rows take. The transistor loop's bandwidth lies about that
factor above them, which would take bandwidth_high_3sigma at ff (10.18 MHz) over its 10.4 MHz limit.

Of the project's own rows on the ring under mismatch, ring_swing_min is met (0.164 V at ss) and no
seed of 20 stops or fails to settle at any corner (ring_mismatch_stopped). The 3-sigma range rows
are far from their limits (band 0 top 1.49 GHz at ff against 3.94, band 7 bottom 3.22 GHz at ff
against 1.905). The V-to-I's single diode, input and fixed-current devices and the bias block's
vswing set the spread, and these rows stand in `signoff/pending`.

## Loop bench

A closed loop of about 640 transistors costs about 48 minutes of CPU a corner for 1 us of loop time,
so the loop bench runs the specification's two-run form at every corner.

1. The calibration function (`cupll/calibration.py`) counts clk_div edges at v_mid to find the
   band and at v_lo and v_hi to check it and set the pump code, as the controller will.
2. The settling run fits the oscillator (f against vtune in that band, from short ring runs) and
   the divider's delay at the corner, and runs them as an OpenVAF model. Bias, preset, PFD, pump
   and filter stay transistors. It starts from v_mid with about 220 ps of phase error, runs until
   the error stays within 2 ps, and holds 32 reference cycles (settle_pp_ps). A behavioural run of
   the loop sizes its length.
3. The transistor run starts in lock. One pre-run of the whole macro, at the fitted curve's lock
   voltage, reads the ring's frequency and the divider's first edge after its release, and a probe
   reference edge 3.5 ring periods after the release measures the PFD's delays. It runs in a
   process of its own beside the settling run. Because the divider's first edge scales with the
   ring's period, the main run steps vtune along the fitted slope and stretches its controller
   steps by the pre-run's frequency over the target. A pre-run more than 0.33% off takes another
   on the secant. The reference edges are placed at the mean phase that the settling run held
   (input_start_phase_ps), because the pump's switches put charge on vctrl at every PFD event and
   the loop holds the phase offset that balances it. The run holds 10 reference cycles
   (hold_pp_ps), takes a 100 ps phase step and runs 15 more cycles. It prints count_errors, the sign
   of the correction, the spur, the power, its held phase and its own ring error.
4. The fitted, fully behavioural model (OpenVAF oscillator, filter, XSPICE divider and PFD, the
   pump current measured at the code) takes the same step and runs 25 cycles after it, so that
   its overshoot is seen whole. step_error_pct is the largest difference of the two responses over
   the 15 cycles that both cover, as a share of the step. A sampled charge-pump loop is fitted to
   both responses, and loop_gain_ratio is the transistor run's loop gain over the model's, with the
   zero held at the model's (project row loop_gain_agreement, 0.9 to 1.1).

lock_pp_ps is the larger of the two held windows. Figures whose names begin with `input_` are
inputs of the transistor run, and those that begin with `prerun_` come from its lock search.
`make lock` runs the bench at typical, `make loop-n DIVIDE=8` runs it at another N (signoff's
`divide` parameter, 15 by default), and `make lock-full` runs the old 1 us acquisition on
transistors at typical.

![Phase noise by source at tt, estimate](doc/img/phase_noise_tt.png)

The phase noise plot is an estimate from the model bench's jitter budget at tt on commit 963ec4c
(`make phase-noise-plot`), described in the model guide. The pair-to-tail sweep (`make pair-tail`)
and why the ratio stays at 0.9 are in the ring guide.

![Lock transient of the typical settling run](doc/img/lock_tt.png)

The figure shows the typical settling run (fitted oscillator and divider, other blocks schematic),
drawn by `make lock-plot LOCK_RUN=FOLDER` from the tt run of the table below. v_mid lies 2.3% under
3.75 GHz at tt, and the run settled within 2 ps 0.414 us after the release, then held 0.834 ps peak
to peak.

### Loop figures

| Figure | tt | ss | ff |
|---|---|---|---|
| band, code | 1, 3 | 0, 5 | 2, 1 |
| lock_pp_ps | 0.913 | 1.18 | 1.59 |
| settle_pp_ps | 0.913 | 0.426 | 0.224 |
| settle_us | 0.418 | 0.646 | 0.454 |
| settle_mean_ps (input_start_phase_ps) | 4.74 | 4.01 | 4.48 |
| hold_pp_ps | 0.86 | 1.18 | 1.59 |
| hold_mean_phase_ps | 4.54 | 4.12 | 4.07 |
| prerun_count | 1 | 1 | 2 |
| prerun_ring_error_pct | -0.1613 | +0.1489 | +0.0059 |
| prerun_pfd_offset_ps | +0.13 | -1.47 | +0.94 |
| ring_error_pct | -0.0028 | -0.0014 | +0.0059 |
| first_edge_error_ps | +0.59 | +0.00 | +0.04 |
| step_error_pct | 2.65 | 5.14 | 1.26 |
| step_recovered_pct | 96.3 | 92.4 | 96.5 |
| model_step_peak_ps | 16.7 | 13.6 | 20.4 |
| model_loop_gain_per_us2, model_zero_mhz | 296.8, 1.535 | 206.7, 1.168 | 370.2, 2.019 |
| transistor_loop_gain_per_us2, transistor_zero_mhz | 344.0, 1.751 | 333.0, 1.954 | 392.6, 2.130 |
| transistor_held_zero_gain_per_us2 | 312.2 | 226.9 | 378.3 |
| loop_gain_ratio | 1.052 | 1.098 | 1.022 |
| free_gain_ratio, zero_ratio | 1.159, 1.140 | 1.611, 1.672 | 1.061, 1.055 |
| natural_ratio, damping_ratio | 1.077, 0.944 | 1.269, 0.759 | 1.030, 0.976 |
| spur_dbc | -70.0 | -67.7 | -80.0 |
| power_mw | 4.40 | 3.64 | 5.29 |
| count_errors | 0 | 0 | 0 |
| correction_sign | 1 | 1 | 1 |

All figures are schematic, with the settling run on the fitted oscillator and divider. They come
from the loop bench in the clean-clone run of `.ci/run` on commit a729be8, with every other bench
on the machine at once. The power is that of the whole macro, and the V-to-I at 128 times its first
reference accounts for most of the rise from 1.85 mW. At ss the transistor run's response runs
ahead of the model's by up to 5 ps, so its gain fitted with the model's zero reads 1.098, just
inside loop_gain_agreement. Why it runs ahead is given under the results table and in Sizing in the
blocks guide.

At N = 8 (`make loop-n DIVIDE=8 CORNER=tt_0v70_25c`, that is `signoff sim signoff/cupll.toml loop
--corner tt_0v70_25c --at divide=8`, on commit c1cec83) the bench took band 4 and code 2 and met
every row: lock_pp_ps 1.20 (settle_pp_ps 0.045, hold_pp_ps 1.20), settle_us 0.350, step_error_pct
2.80, loop_gain_ratio 1.051, spur_dbc -83.3, power_mw 4.23, count_errors 0 and correction_sign 1.
Its one pre-run was 0.295% under 2 GHz and the main run's ring 0.0058% over, and the probe landed
0.71 ns after the divider's first edge at 10.04 ns. The bench took 13.9 CPU minutes (14.0 for
`signoff sim`) under a load of about 2.

### CPU time

| Part (CPU minutes) | tt | ss | ff |
|---|---|---|---|
| calibration | 0.86 | 0.82 | 1.16 |
| ring fit, divider delay and pump | 1.06 | 1.08 | 1.63 |
| settling run, with its operating point and behavioural sizing run | 2.78 | 4.17 | 4.60 |
| lock search (pre-runs) | 0.79 | 0.79 | 2.44 |
| transistor run | 8.98 | 8.43 | 12.20 |
| whole bench | 14.48 | 15.32 | 22.05 |
| transistor run, time points | 27031 | 26888 | 36112 |

These are the runs of the table above, in the clean-clone CI run of a729be8. The budget is 15 CPU
minutes a corner, which tt meets and ss and ff do not. On commit 4f0340a the bench took 17.5 CPU
minutes at tt. One pre-run in place of two, a main run that ends 0.4 ns after its last reference
edge, a shorter behavioural sizing run and a shorter divider delay run make the difference. At ff
the lock search still needs two pre-runs (the first lands 0.37% off, over the 0.33% that one allows),
and the transistor run keeps its 3 ps limit and the settling run its 2 ps windows, because longer
steps stop the runs or cost as much CPU (see the design failures). Together they take about three
quarters of the bench at ff.

### CI time

The clean-clone run of commit e0f2d31, whose changes from 19c14c5 are text only, ended
`SIGNOFF OPEN` after 50.9 minutes and 341.0 CPU minutes (user 335.2, system 5.9) with the same
figures. The model bench took 14.43, 4.75 and 6.24 CPU minutes at tt, ss and ff, and the loop bench
22.64, 23.66 and 30.69.

The clean-clone run of commit 19c14c5 (empty HOME, beside a copy of the shared folder) ended
`SIGNOFF OPEN` after 46.7 minutes and 321.0 CPU minutes (user 315.7, system 5.3). The model bench
took 13.26, 4.41 and 5.72 CPU minutes at tt, ss and ff, and the loop bench 20.83, 21.66 and 27.76.
The run before it, of 200361c, with the same benches and a load of about nine on eight cores in
both runs, took 78.7 minutes and 522.9 CPU minutes for a reason not found, and ended `SIGNOFF FAIL`
because the model bench at tt outran its 20-minute time-out (see the design failures).

The clean-clone run of commit 7617c8c ended `SIGNOFF FAIL` after 52.1 minutes and 353.3 CPU minutes (user 346.5, system 6.8), because the planted pump fault lost an operating point at ff (see `signoff/pending`). That run, with the jitter budget in the model bench at tt and the PFD
and pump seeds in the loop bench, took 14.99 CPU minutes for the model bench at tt (4.78 before),
and 23.45, 24.82 and 33.12 for the loop bench at tt, ss and ff, of which the seeds took 2.6 to 2.8
a corner beside the hold run.

A clean-clone run of `.ci/run` on commit a558de7, beside a copy of the shared folder and with an
empty HOME, ended `SIGNOFF OPEN` after 54.0 minutes on 8 cores and took 307.5 CPU minutes (user
300.1, system 7.4, as `time` printed them), against 45 minutes and 240 CPU minutes. Other
simulations ran on the machine at the lowest priority during that run, and the run of 0ee8aec
without them took 44.4 minutes and 294.7 CPU minutes. The CPU budget is missed, and `ci_cpu` in
`signoff/pending` records the attempts. The table gives the CPU minutes of every bench at every
corner in the run of a558de7, as each bench prints them (user and system time of the bench and its
runs, or ngspice's analysis time for the decks). Every bench ran at every corner at once, so each
figure carries the load of the others, and the planted faults ran afterwards.

| Bench (CPU minutes) | tt | ss | ff | Sum |
|---|---|---|---|---|
| ring (five sweep points, two workers) | 15.23 | 13.04 | 19.33 | 47.6 |
| ring_mismatch (three workers) | 33.33 | 31.49 | 34.71 | 99.5 |
| divider (a deck of two runs) | 4.18 | 4.81 | 3.75 | 12.7 |
| divider with the planted fault | 4.64 | 4.82 | 3.09 | 12.5 |
| loop | 19.94 | 20.86 | 29.17 | 70.0 |
| model | 4.78 | 4.27 | 5.50 | 14.6 |
| model with the planted pump fault | 5.06 | 5.62 | 5.69 | 16.4 |
| mux | 1.82 | 1.46 | 1.68 | 5.0 |
| logic (no corner) | 5.89 | | | 5.9 |
| logic with the planted lock-window fault | 6.49 | | | 6.5 |
| vtoi_noise (row at tt only) | 1.17 | | | 1.2 |
| startup (a deck of three runs) | about 0.3 | about 0.3 | about 0.3 | 0.9 |
| tests and build (the rest of the run) | | | | 14.7 |

The tests are not timed apart in the run, so their figure is the run's total less the benches.
The benches calibration and loop_full carry no row, so signoff does not run them in CI.

The first clean-clone run with the model, mux and logic benches (commit 6d4a3fa) took 44.2 minutes
and 278.8 CPU minutes. Its ring bench swept eight points a band and took 67.9 CPU minutes, its ring
mismatch bench ran three workers and took 84.5, and every older bench took 10 to 25% more CPU than
in the run of ec7c882 (204.6 CPU minutes before these benches), because more runs shared the
cores. Two workers in the ring mismatch bench saved no CPU and lengthened its wall time, so commit
6b1b9e0 sets three again. A clean-clone run of commit 6b1b9e0 in the same way then ended `SIGNOFF OPEN`
after 41.2 minutes and took 264.3 CPU minutes (user 259.6, system 4.7), with the same value for
every row. Its ring mismatch bench took 27.2, 26.5 and 30.3 CPU minutes at tt, ss and ff.

Two changes brought CI down from 52.9 minutes and 381 CPU minutes (4f0340a):

* The divider bench is a deck of two runs, a 3 ns ring run and then the buffer and divider alone,
  clocked 10% above the ring. It took 11 to 15 CPU minutes a corner in three parts, each running
  the whole ring from power-up, and as much again for the planted fault.
* The loop bench needs one pre-run where it needed two, and its main, sizing and divider delay runs
  are shorter.

The loop bench at ff sets the wall time. The ring bench's sweep, the nominal runs of the mismatch
bench run at niceness 10, because the others wait for nothing.

`make lock-full` ran once on an earlier commit, before the filter, pump, V-to-I and ring changes:
72.6 CPU minutes at tt, and 80.1 ps peak to peak in the 32 cycles before its step at 750 ns,
because the pull-in from v_mid, then 19.8% above 3.75 GHz, took about 1.05 us.

## Getting started

You need the tools of this machine's image: ngspice 45 with OSDI and d_cosim, OpenVAF, Icarus
Verilog 13, Verilator 5.046, Yosys 0.69 (with read_slang built in), GNU make, Python 3.11 and the
ASAP7 kit under `$PDK_ROOT`. The project's sign-off tool, `signoff`, must be installed too.
Only a last line of `SIGNOFF PASS` from `signoff run signoff/cupll.toml` is signed off, and
`SIGNOFF OPEN` means that every failed item is on the pending list.

Run the main job, the typical closed loop in its two-run form, with its figures:

```
python3 -m pip install -r requirements.txt && make lock
```

Run the tests that continuous integration runs:

```
python3 -m pip install -r requirements.txt && make test
```

`make test` first reads the controller's RTL with Verilator and Yosys (`make lint`), which must give
no warning. `.ci/run` runs the tests, prints `signoff/pending` and then runs
`signoff run signoff/cupll.toml` whole. Other targets: `make ring CORNER=ss_0v665_125c`,
`make divider`, `make loop`, `make loop-n DIVIDE=8`, `make lock-full`, `make lock-plot`,
`make vtoi_noise`, `make mux`, `make startup`, `make model-bench`, `make logic`, `make pending`.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`. Parents (`ring.sp`, `divider.sp` and the
top `cupll.sp`) hold no `.include`, so a deck includes the leaf cells first and then the parents.

| Block | Ports | Design |
|---|---|---|
| bias | vdd vss en ib_vtoi ib_cp vswing | Beta multiplier of one flavour with a start-up kick. A complementary current, the 1x device's source-gate voltage over a second resistor, is added to its current, so that each ib sinks about 10 µA times 1/res_scale and vswing, 15 ib through 2 kΩ, stays at 0.30 V over the corners. Its swing filter is bypassed until the supply has stopped rising and the core runs. |
| preset | vdd vss ib vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune | Replica of the V-to-I input plus I_bias·R steps give v_lo, v_mid and v_hi, with ib taken from the pump's ib_pre. Transmission gates select vtune, and a buffer precharges vctrl to v_mid. |
| vtoi | vdd vss vtune ib vswing vtail vload | Degenerated NMOS input into a degenerated tail mirror diode, with a filtered floor current, and a replica stage of the ring's own units at full scale whose swing amplifier (four input units a side) sets vload. The fixed-current filter is bypassed until the supply has stopped rising and ib flows. |
| ring_stage | vdd vss inp inn outp outn vtail vload b0 b1 b2 | PMOS tail of eight source-degenerated units, pair units with one cross-coupled unit a side, resistor and triode NMOS unit loads, 3-bit switched bank. |
| ring | vdd vss vtail vload b0 b1 b2 o1p ... o5n | Five stages with one crossed connection. |
| cml2cmos, cml2cmos_tap | vdd vss inp inn [out] | Self-biased buffer to full swing, and a dummy with its input load. |
| tspc23, divider | vdd vss clk rst ... clk_div | Three TSPC 2/3 cells, N = 8 + 4·p2 + 2·p1 + p0, and a retiming flop reset to 0. |
| watchdiv | vdd vss clk out | Free-running TSPC divide-by-two with no reset, the controller's watch clock. |
| pfd | vdd vss ref div en up upb dn dnb | Tri-state PFD of TSPC flops with a NAND reset, 45 ps reset pulse at ss. |
| chargepump | vdd vss up upb dn dnb c0 c1 c2 en ib vctrl ib_pre | Current steering into vctrl or a dummy node, I_cp = I_unit·(6 + code). A replica amplifier holds the dummy node at vctrl by trimming the up-source bias. ib_pre sinks the preset's input current (about 10 µA) through units of the down source, whatever en is. |
| loopfilter | vctrl vss | R1 in series with C1, and C2. |
| outmux | vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out | Glitch-free mux with falling-edge synchronised selects and asynchronous dead flags. |

The controller is synthesisable SystemVerilog in `rtl/`, one module a file, clocked mainly by
clk_div with a register port on ref_clk and a reference watch on the ring divided by two. bias_en
comes from a flop on ref_clk that is low in reset. Its sequencer, calibration, lock detector,
watchdog and registers are described in `doc/controller.rst`. The macro brings out every net that
the controller reads or drives, dn and clk_watch included. The loop bench drives the controller's
outputs from the testbench at the moments that the controller would change them.

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top |
| rtl/ | the controller, one SystemVerilog module a file, top `cupll_ctrl` |
| cupll/ | measurements, the loop function, the calibration function, the bench scripts (`ring_bench`, `vtoi_noise`, `pll` with `loop_constants`, `loop_settle`, `loop_hold` and `loop_fit`, `model_bench` with `pump_spread`, `logic_bench` with `model_ctrl` and `logic_reset`, `mux_bench`), the model parameters (`model_params`), the watch's bounds (`watch_bounds`) and the post scripts of the divider and start-up decks (`divider_bench`, `startup_bench`) |
| model/ | the behavioural loops: Verilog-A oscillators, the XSPICE deck and the controller's cosim wrapper |
| benches/ | plain ngspice decks of the benches that need no Python driver (`divider.sp`, `startup.sp`), the pump's mismatch deck (`chargepump_mismatch.sp`), and the Icarus testbenches of the controller |
| tests/ | pytest files, decks in `tests/cases/`, planted faults in `tests/faults/` |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review, oscillator range, controller rules, design failures |

## Behavioural model

The behavioural loop is a plain ngspice deck, `model/loop.sp`, around a Verilog-A oscillator,
`model/vco.va`. The oscillator integrates its phase in cycles from f0 + kvco·(vctrl − v0), never
wrapped, and drives a tanh-shaped sine that an XSPICE adc_bridge turns into the clock of a d_fdiv
divider. The PFD is two d_dff flops with a 45 ps reset through an and gate, and a dac_bridge and a
behavioural current form the pump into an ideal R1, C1 and C2 filter. Every gate, flop and bridge
delay is set in the deck. `make model` compiles the oscillator into `build/model/vco.osdi`, and
`tests/test_model_loop.py` runs 1 µs of loop time (about 6 s of CPU) and checks the lock and the
response to a 100 ps phase step. The loop bench fits its oscillator, divider delay and pump
current to transistor runs at each corner (`cupll/loop_settle.py`).

The model with the controller (`cupll/model_ctrl.py`) adds a banded oscillator, `model/vco_bands.va`,
whose frequency in each band is the parabola through its three preset levels, the preset select and
vctrl precharge, and a pump whose current follows the code. The controller's RTL runs in Icarus
through d_cosim, with the divider and the reference cuts in the wrapper `model/cupll_model.sv`. Its
parameters are a `cupll.model_params.ModelParams`: the model bench measures them at each corner on
transistors (`doc/model.rst`), and the logic bench reads three recorded sets from `tests/cases/`.
Every cosim output leaves 400 ps late and the step limit is 50 ps, because d_cosim drops an output
from the past and the inputs queued after it; the failure notes give the details.

## Packages

The Python packages are in `requirements.txt`. Waveforms are read with spicelib. Every package
named by the specification is served here.
