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
   bias (beta multiplier) feeds vtoi, preset and chargepump; cml2cmos_tap loads stages 1, 2 and 4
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
| output_low | at most 2.0 GHz | 1.718 GHz (tt 1.235, ss 0.990) | ff_0v735_m40c | schematic | ring bench |
| output_high | at least 3.75 GHz | 5.169 GHz (tt 7.064, ff 9.925) | ss_0v665_125c | schematic | ring bench |
| band_overlap | at least 10% | 83.9% (tt 85.5, ff 86.2) | ss_0v665_125c | schematic | ring bench |
| supply_pushing (stretch) | at most 0.2%/% | 0.739%/% (tt 0.446, ff 0.428), missed | ss_0v665_125c | schematic | ring bench |
| divider_modulus | 0 miscounts | 0 at ss, shortest clk_div pulse 536 ps; 0 at tt and ff in the earlier CI run | all three, fast passives | schematic | divider bench |
| lock_typical | at most 5 ps | 2.16 ps (settling run 0.141 ps) | tt_0v70_25c | schematic | loop bench, transistor run |
| lock | at most 5 ps | 3.79 ps (tt 2.16, ff 0.47); settling runs 0.14 to 0.26 ps | ss_0v665_125c | schematic; settling run with fitted oscillator and divider | loop bench |
| reference_spur | at most -35 dBc | -72.5 dBc (tt -73.9, ff -94.5) | ss_0v665_125c | schematic | loop bench, transistor run |
| power | at most 20 mW | 1.85 mW | tt_0v70_25c | schematic | loop bench, transistor run |
| model_agreement | at most 20% | 9.2% (tt 3.1, ff 1.5) | ss_0v665_125c | model against schematic | loop bench |
| static_phase_error | at most 30 ps | not built: mean offset 1.05 ps at tt in the transistor run, without the pump's 3-sigma term | | | |
| bandwidth_low, bandwidth_high, phase_margin | 5.6 to 10.4 MHz, 55 deg | not built (model bench) | | | |
| jitter, jitter_stretch | 4 ps, 3 ps rms | not built (model estimate) | | | |
| cold_start | 5 us | not built (model with controller) | | | |
| mux_pulse | at least 45% | not built (mux bench) | | | |
| logic_bench, logic_reset, loss_of_reference, flow_* | | not built (controller) | | | |

The ring and divider figures come from runs made before the pump's driver change of this commit,
on circuits that are otherwise the same; neither bench contains the pump. CI reruns every bench.

## Loop bench

A closed loop of about 640 transistors costs about 48 minutes of CPU a corner for 1 us of loop time,
so the loop bench runs the specification's two-run form at every corner.

1. The calibration function (`cupll/calibration.py`) counts clk_div edges at v_lo and v_hi in the
   bands it needs and gives the band and the pump code, as the controller will.
2. The settling run fits the oscillator (f against vtune in that band, from short ring runs) and
   the divider's delay at the corner, and runs them as an OpenVAF model. Bias, preset, PFD, pump
   and filter stay transistors. It starts from v_mid with about 220 ps of phase error, runs until
   the error stays within 2 ps, and holds 32 reference cycles (settle_pp_ps).
3. The transistor run starts in lock. Short pre-runs of the whole macro find the vtune at which
   the ring runs at 3.75 GHz. The search starts at the fitted curve's lock voltage, takes its
   first step along the fitted slope, and then follows the secant. The run after one within 0.5%
   sends a probe edge that measures the PFD's delays, so that the reference edges can be placed
   where the PFD sees no error. The run holds 10 reference cycles (hold_pp_ps), takes a 100 ps
   phase step and runs 25 more cycles. It prints count_errors, the sign of the correction, the
   spur, the power and the mean phase.
4. The fitted, fully behavioural model (OpenVAF oscillator, filter, XSPICE divider and PFD, the
   pump current measured at the code) takes the same step, and step_error_pct is the largest
   difference of the two responses as a share of the step.

lock_pp_ps is the larger of the two held windows. `make lock` runs the bench at typical, and
`make lock-full` runs the old 1 us acquisition on transistors at typical.

![Lock transient of the typical settling run](doc/img/lock_tt.png)

The figure shows the typical settling run (fitted oscillator and divider, other blocks schematic),
drawn by `make lock-plot` from the run folder of `make lock` on this branch. It settled within 2 ps
1.050 us after the release and held 0.141 ps peak to peak.

### CPU time

The bench prints the CPU minutes of each ngspice run. The table gives the runs of this branch at
tt and ss (`signoff sim signoff/cupll.toml loop --corner CORNER`), on a machine shared with other
runs, where the same settling deck took 6.0 CPU minutes on one run and 7.7 on another. Almost all of the time is spent in the
transistor models (about 90% of every run's analysis time is matrix load).

| Part | tt | ss | Runs |
|---|---|---|---|
| calibration | 0.61 | 0.65 | two ring runs a band |
| fits | 1.25 | 1.49 | ring fit, divider delay, pump current |
| settling run | 6.0 | 8.4 | 1.4 and 1.5 us, 68 000 and 77 000 time points |
| pre-runs | 2.2 | 14.9 for both | 2 at tt, 3 at ss, about 1.1 minutes each at tt |
| transistor run | 13.5 | | 153 ns at a 4 ps limit, 4.2 Newton iterations a point |
| whole bench | 23.8 | 25.4 | |

The bench stays over its 15 minutes a corner, because the transistor run alone takes 12 to 14
minutes at tt and ss and 13.8 at ff, where the step limit is 3 ps. At a 6 ps limit it stops
after the divider's release (see the design failures). The settling run now has about 16% fewer
time points at tt and ss, the fit at ff needs no second window plan, the search needs one pre-run less
than before, and KLU solves the transistor runs 8 to 16% faster.

### Loop figures

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_pp_ps | 2.16 | 3.79 | 0.47 |
| settle_pp_ps | 0.141 | 0.246 | 0.260 |
| settle_us | 1.050 | 1.226 | 1.022 |
| hold_pp_ps | 2.16 | 3.79 | 0.47 |
| step_error_pct | 3.06 | 9.21 | 1.45 |
| spur_dbc | -73.9 | -72.5 | -94.5 |
| power_mw | 1.85 | 1.88 | 2.10 |
| count_errors | 0 | 0 | 0 |
| correction_sign | 1 | 1 | 1 |
| cpu_minutes | 23.8 | 25.4 | 31.7 |

All figures are schematic, with the settling run on the fitted oscillator and divider. The tt
column comes from commit 15bc624 and the ss column from commit affa2a5, which differ only in the
first step of the lock search, and both match the branch's code at those corners. The ff column
comes from commit e013b95, whose search went on to 0.002% and took four pre-runs (the branch's
search would have stopped after three, at +0.0020%), with ff's longer windows in the settling run.
At ff the fits took 2.17 CPU minutes, the settling run 10.7, the pre-runs 4.1 and the transistor
run 13.8 at its 3 ps limit. Calibration gave band 1 code 1 at tt, band 1 code 2 at ss and band
2 code 1 at ff. At tt the search stopped 0.0061% from 3.75 GHz, and hold_pp_ps read 2.16 ps,
against 0.65 ps on a run that stopped at 0.0009%. The pre-runs measure the ring's frequency to
about 0.004%, so hold_pp_ps at tt can lie anywhere from about 0.6 to 2.2 ps.

`make lock-full` ran once on the commit before this one: 72.6 CPU minutes at tt. It starts from
v_mid, 19.8% above 3.75 GHz in band 1, and read 80.1 ps peak to peak (mean -74.0 ps) in the 32
cycles before its step at 750 ns, because that pull-in takes about 1.05 us (settling run). Its
spur was -48.9 dBc and its power 1.85 mW in that window.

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
| bias | vdd vss en ib_vtoi ib_pre ib_cp vswing | Beta multiplier with start-up kick. Each ib sinks about 10 µA, and vswing is a bias current through a resistor. |
| preset | vdd vss ib vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune | Replica of the V-to-I input plus I_bias·R steps give v_lo, v_mid and v_hi. Transmission gates select vtune, and a buffer precharges vctrl to v_mid. |
| vtoi | vdd vss vtune ib vswing vtail vload | Degenerated NMOS input into the tail mirror, with a floor current, and a quarter-scale replica stage whose amplifier sets vload. |
| ring_stage | vdd vss inp inn outp outn vtail vload b0 b1 b2 | PMOS tail and pair, resistor and triode NMOS loads, 3-bit switched bank. |
| ring | vdd vss vtail vload b0 b1 b2 o1p ... o5n | Five stages with one crossed connection. |
| cml2cmos, cml2cmos_tap | vdd vss inp inn [out] | Self-biased buffer to full swing, and a dummy with its input load. |
| tspc23, divider | vdd vss clk rst ... clk_div | Three TSPC 2/3 cells, N = 8 + 4·p2 + 2·p1 + p0, and a retiming flop reset to 0. |
| pfd | vdd vss ref div en up upb dn dnb | Tri-state PFD of TSPC flops with a NAND reset, 45 ps reset pulse at ss. |
| chargepump | vdd vss up upb dn dnb c0 c1 c2 en ib vctrl | Current steering into vctrl or a dummy node, I_cp = I_unit·(6 + code). A replica amplifier holds the dummy node at vctrl by trimming the up-source bias. |
| loopfilter | vctrl vss | R1 in series with C1, and C2. |
| outmux | vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out | Glitch-free mux with falling-edge synchronised selects and asynchronous dead flags. |

The controller, the model bench and the jitter budget are not built yet. Until the controller
exists, the loop bench drives its outputs from the testbench at the moments that the controller
would change them (see `doc/controller.rst`).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top |
| cupll/ | measurements, the loop function, the calibration function, the bench scripts (`ring_bench`, `divider_bench`, `pll` with `loop_settle` and `loop_hold`, `vtoi_noise`) |
| model/ | the behavioural loop: Verilog-A oscillator and the XSPICE deck |
| benches/ | plain ngspice decks of the benches that need no Python driver |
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
