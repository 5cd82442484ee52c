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
   bias (beta multiplier) feeds vtoi and chargepump, the pump's unit chain feeds the preset; cml2cmos_tap loads stages 1, 2 and 4
```

## Results

Every figure below comes from a transistor-level schematic simulation in ngspice, with ideal scaled
resistors and capacitors and estimated wire loads, run by `signoff sim signoff/cupll.toml BENCH
--corner CORNER` on the commit that carries this README, unless the Run column says otherwise. The
settling run of the loop bench has a fitted behavioural oscillator and divider, and its rows say
so. No figure comes from an extracted layout, and nothing analog is drawn. Rows without a value are
not built yet and stand in `signoff/pending`.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| output_low | at most 2.0 GHz | 1.419 GHz (tt 1.075, ss 0.902) | ff_0v735_m40c | schematic | ring bench |
| output_high | at least 3.75 GHz | 4.283 GHz (tt 5.567, ff 7.469) | ss_0v665_125c | schematic | ring bench |
| band_overlap | at least 10% | 50.5% (tt 62.2, ff 68.1) | ss_0v665_125c | schematic | ring bench |
| supply_pushing (stretch) | at most 0.2%/% | 0.507%/% (tt 0.410, ff 0.407), missed | ss_0v665_125c | schematic | ring bench |
| divider_modulus | 0 miscounts | 0 at ff, clocked at 17.45 GHz, 10% above the ring at band 0 with vtune at vdd; shortest clk_div pulse 225 ps (tt 0 at 13.70 GHz, ss 0 at 9.705 GHz) | ff_0v735_m40c, fast passives | schematic | divider bench, commit b8fce1d |
| lock_typical | at most 5 ps | 0.75 ps (settling run 0.75, transistor run 0.55) | tt_0v70_25c | schematic; settling run with fitted oscillator and divider | loop bench |
| lock | at most 5 ps | 2.19 ps at ff (tt 0.75, ss 1.02); settling runs 0.20 to 0.75 ps | ff_0v735_m40c | schematic; settling run with fitted oscillator and divider | loop bench |
| reference_spur | at most -35 dBc | -68.1 dBc (tt -85.2, ff -79.1) | ss_0v665_125c | schematic | loop bench, transistor run |
| power | at most 20 mW | 4.40 mW | tt_0v70_25c | schematic | loop bench, transistor run |
| model_agreement | at most 20% | 5.1% (tt 2.8, ff 1.5) | ss_0v665_125c | model against schematic | loop bench |
| static_phase_error | at most 30 ps | not built: the transistor run now starts at the settling run's mean phase (about 4 ps), without the pump's 3-sigma term | | | |
| bandwidth_low, bandwidth_high, phase_margin | 5.6 to 10.4 MHz, 55 deg | not built (model bench); the loop function gives 6.78 to 7.53 MHz and at least 59.2 deg over every N and corner (estimate, `python3 -m cupll.loopgain` on the ring runs of 85201a6) | | | |
| jitter, jitter_stretch | 4 ps, 3 ps rms | not built (model estimate); the control path gives 55.1 Hz/sqrt(Hz) of white frequency noise at tt (vtoi_noise bench, estimate) | | | |
| cold_start | 5 us | not built (model with controller) | | | |
| mux_pulse | at least 45% | not built (mux bench) | | | |
| logic_bench, logic_reset, loss_of_reference, flow_* | | not built (controller) | | | |

The project's own rows on the ring under mismatch (ring_mismatch_stopped, ring_swing_min,
ring_top_3sigma and ring_bottom_3sigma) are not met and stand in `signoff/pending`, because the
V-to-I's replica, swing amplifier, diode and input are still single devices.

## Loop bench

A closed loop of about 640 transistors costs about 48 minutes of CPU a corner for 1 us of loop time,
so the loop bench runs the specification's two-run form at every corner.

1. The calibration function (`cupll/calibration.py`) counts clk_div edges at v_mid to find the
   band and at v_lo and v_hi to check it and set the pump code, as the controller will.
2. The settling run fits the oscillator (f against vtune in that band, from short ring runs) and
   the divider's delay at the corner, and runs them as an OpenVAF model. Bias, preset, PFD, pump
   and filter stay transistors. It starts from v_mid with about 220 ps of phase error, runs until
   the error stays within 2 ps, and holds 32 reference cycles (settle_pp_ps).
3. The transistor run starts in lock. Short pre-runs of the whole macro find the vtune at which
   the ring runs at 3.75 GHz. The search starts at the fitted curve's lock voltage, takes its
   first step along the fitted slope, and then follows the secant. It runs in a process of its
   own beside the settling run. The run after one within 0.5% sends a probe edge that measures
   the PFD's delays. The reference edges are then placed at the mean phase error that the settling
   run held, because the pump's switches put charge on vctrl at every PFD event and the loop holds
   the phase offset that balances it. The run holds 10 reference cycles (hold_pp_ps), takes a
   100 ps phase step and runs 15 more cycles, about 2.5 time constants of the loop. It prints count_errors, the sign of the correction,
   the spur, the power and the mean phase.
4. The fitted, fully behavioural model (OpenVAF oscillator, filter, XSPICE divider and PFD, the
   pump current measured at the code) takes the same step and runs 25 cycles after it, so that
   its overshoot is seen whole. step_error_pct is the largest difference of the two responses over
   the 15 cycles that both cover, as a share of the step.

lock_pp_ps is the larger of the two held windows. `make lock` runs the bench at typical, and
`make lock-full` runs the old 1 us acquisition on transistors at typical.

![Lock transient of the typical settling run](doc/img/lock_tt.png)

The figure shows the typical settling run (fitted oscillator and divider, other blocks schematic),
drawn by `make lock-plot LOCK_RUN=FOLDER` from the run folder of `make lock`. v_mid lies 2.3% under
3.75 GHz at tt, and the run settled within 2 ps 0.41 us after the release, then held 0.73 ps peak
to peak.

### Loop figures

| Figure | tt | ss | ff |
|---|---|---|---|
| band, code | 1, 3 | 0, 5 | 2, 1 |
| lock_pp_ps | 0.752 | 1.02 | 2.19 |
| settle_pp_ps | 0.752 | 0.297 | 0.204 |
| settle_us | 0.410 | 0.630 | 0.450 |
| hold_pp_ps | 0.555 | 1.02 | 2.19 |
| mean_phase_ps | 4.09 | 3.98 | 3.67 |
| step_error_pct | 2.82 | 5.12 | 1.53 |
| spur_dbc | -85.2 | -68.1 | -79.1 |
| power_mw | 4.40 | 3.64 | 5.28 |
| count_errors | 0 | 0 | 0 |
| correction_sign | 1 | 1 | 1 |
| cpu_minutes | 16.2 | 16.3 | 22.8 |

All figures are schematic, with the settling run on the fitted oscillator and divider. They come
from the clean-clone run of `.ci/run` on commit a88f83b, which differs from this one only in
documents and in the wording of `signoff/pending`. The CPU minutes are those of that run, with
every bench on the machine at once. The power is that of the whole macro, and the V-to-I at 128
times its first reference accounts for most of the rise from 1.85 mW.

### CPU time

A corner takes 16.2 (tt), 16.3 (ss) and 22.8 (ff) CPU minutes in CI, against a budget of 15. The
transistor run (10 held cycles and 15 after the step, about 110 ns) takes about 10 CPU minutes at
tt and ss and 14 at ff, where it needs a 3 ps step limit. At 5 and 6 ps it stops after the
divider's release (see the design failures). The lock search runs beside the settling run, and
almost all of the time is spent in the transistor models.

### CI time

A clean-clone run of `.ci/run` on a88f83b ended `SIGNOFF OPEN` after 32.9 minutes on 8 cores,
against a target of 45: 103 s of tests, 24.9 minutes for every bench at every corner at once, and
6.3 minutes for the planted divider fault, which repeats the divider bench after them. Three
choices kept it there:

* The divider bench counted N = 8 to 15 in three parts side by side, and the ring bench sweeps its
  bands in three chains.
* The ring bench's sweep, the nominal runs of the mismatch bench and the divider parts ran at
  niceness 10, because the loop bench's runs follow one another and set the wall time, while the
  others wait for nothing. The mismatch seeds run at the normal niceness.
* The loop bench compares the phase step over 15 cycles instead of 25.

The divider bench has since become a deck of two runs, a short ring run and the buffer and divider
alone, which took 1.9, 2.3 and 1.8 CPU minutes at tt, ss and ff on commit b8fce1d against 11 to 15
in three parts. The planted fault repeats it at the same cost. No CI run has been made with it yet.

`make lock-full` ran once on an earlier commit, before the filter, pump, V-to-I and ring changes:
72.6 CPU minutes at tt, and 80.1 ps peak to peak in the 32 cycles before its step at 750 ns,
because the pull-in from v_mid, then 19.8% above 3.75 GHz, took about 1.05 us.

## Getting started

You need the tools of this machine's image: ngspice 45 with OSDI, OpenVAF, GNU make, Python 3.11 and
the ASAP7 kit under `$PDK_ROOT`. The project's sign-off tool, `signoff`, must be installed too.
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

`.ci/run` runs the tests, prints `signoff/pending` and then runs `signoff run signoff/cupll.toml`
whole. Other targets: `make ring CORNER=ss_0v665_125c`, `make divider`, `make loop`, `make lock-full`, `make lock-plot`,
`make vtoi_noise`, `make pending`.

## Blocks

Each block is one hand-written SPICE subcircuit in `spice/`. Parents (`ring.sp`, `divider.sp` and the
top `cupll.sp`) hold no `.include`, so a deck includes the leaf cells first and then the parents.

| Block | Ports | Design |
|---|---|---|
| bias | vdd vss en ib_vtoi ib_cp vswing | Beta multiplier with start-up kick. Each ib sinks about 10 µA, and vswing is a bias current through a resistor. |
| preset | vdd vss ib vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune | Replica of the V-to-I input plus I_bias·R steps give v_lo, v_mid and v_hi, with ib taken from the pump's ib_pre. Transmission gates select vtune, and a buffer precharges vctrl to v_mid. |
| vtoi | vdd vss vtune ib vswing vtail vload | Degenerated NMOS input into the tail mirror, with a floor current, and a quarter-scale replica stage whose amplifier sets vload. |
| ring_stage | vdd vss inp inn outp outn vtail vload b0 b1 b2 | PMOS tail and pair, resistor and triode NMOS loads, 3-bit switched bank. |
| ring | vdd vss vtail vload b0 b1 b2 o1p ... o5n | Five stages with one crossed connection. |
| cml2cmos, cml2cmos_tap | vdd vss inp inn [out] | Self-biased buffer to full swing, and a dummy with its input load. |
| tspc23, divider | vdd vss clk rst ... clk_div | Three TSPC 2/3 cells, N = 8 + 4·p2 + 2·p1 + p0, and a retiming flop reset to 0. |
| pfd | vdd vss ref div en up upb dn dnb | Tri-state PFD of TSPC flops with a NAND reset, 45 ps reset pulse at ss. |
| chargepump | vdd vss up upb dn dnb c0 c1 c2 en ib vctrl ib_pre | Current steering into vctrl or a dummy node, I_cp = I_unit·(6 + code). A replica amplifier holds the dummy node at vctrl by trimming the up-source bias. ib_pre sinks the preset's input current (about 10 µA) through units of the down source, whatever en is. |
| loopfilter | vctrl vss | R1 in series with C1, and C2. |
| outmux | vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out | Glitch-free mux with falling-edge synchronised selects and asynchronous dead flags. |

The controller, the model bench and the jitter budget are not built yet. Until the controller
exists, the loop bench drives its outputs from the testbench at the moments that the controller
would change them (see `doc/controller.rst`).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top |
| cupll/ | measurements, the loop function, the calibration function, the bench scripts (`ring_bench`, `pll` with `loop_settle` and `loop_hold`) and the post scripts of the decks (`divider_bench`, `vtoi_noise`) |
| model/ | the behavioural loop: Verilog-A oscillator and the XSPICE deck |
| benches/ | plain ngspice decks of the benches that need no Python driver (`divider.sp`, `vtoi_noise.sp`) |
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

## Packages

The Python packages are in `requirements.txt`. Waveforms are read with spicelib. Every package
named by the specification is served here.
