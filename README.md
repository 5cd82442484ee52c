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
--corner CORNER` on the commit that carries this README. No figure comes from an extracted layout,
and nothing analog is drawn. Rows without a value are not built yet and stand in `signoff/pending`.

| Row | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| output_low | at most 2.0 GHz | 1.793 GHz (tt 1.319, ss 1.057) | ff_0v735_m40c | schematic | ring bench, CI run |
| output_high | at least 3.75 GHz | 4.090 GHz (tt 5.584, ff 7.419) | ss_0v665_125c | schematic | ring bench, CI run |
| band_overlap | at least 10% | 64.3% (tt 71.8, ff 71.4) | ss_0v665_125c | schematic | ring bench, CI run |
| supply_pushing (stretch) | at most 0.2%/% | 0.387%/% (tt 0.307, ff 0.278), missed | ss_0v665_125c | schematic | ring bench, CI run |
| divider_modulus | 0 miscounts | 0 at every corner, shortest clk_div pulse 433 ps | all three, fast passives | schematic | divider bench, CI run |
| lock_typical | at most 5 ps | 2.78 ps | tt_0v70_25c | schematic | loop bench, signoff sim at tt |
| lock | at most 5 ps | tt 2.78 ps; ss 96.9 ps with the step at 650 ns; ff no figure (open) | every corner | schematic | loop bench |
| reference_spur | at most -35 dBc | tt -78.6 dBc; ss -45.3 dBc; ff no figure (open) | every corner | schematic | loop bench |
| power | at most 20 mW | 1.75 mW | tt_0v70_25c | schematic | loop bench, signoff sim at tt |
| static_phase_error | at most 30 ps | not built: mean offset 2.86 ps at tt, without the pump's 3-sigma term | | | |
| bandwidth_low, bandwidth_high, phase_margin | 5.6 to 10.4 MHz, 55 deg | not built (model bench) | | | |
| jitter, jitter_stretch | 4 ps, 3 ps rms | not built (model estimate) | | | |
| cold_start | 5 us | not built (model with controller) | | | |
| model_agreement | 20% | not built (fitted model) | | | |
| mux_pulse | at least 45% | not built (mux bench) | | | |
| logic_bench, logic_reset, loss_of_reference, flow_* | | not built (controller) | | | |

"CI run" is the run of `.ci/run` on a clean clone made for this commit's loop and blocks, in which
each bench ran once at each corner through `signoff run signoff/cupll.toml`. The worst corner is
named, and the other corners are given in parentheses. The loop figures at ss come from that run,
when the phase step stood at 650 ns. The tt loop figures come from `signoff sim signoff/cupll.toml
loop --corner tt_0v70_25c` on this commit, with the step at 750 ns (52 minutes of CPU), and
`doc/img/lock_tt.png` is drawn from that run with `python3 -m cupll.pll plot`.

The transistor loop (N = 15, about 640 transistors) costs about 48 minutes of CPU a corner for
1 us of loop time with a 4 ps step limit: 48.3 minutes at tt and 46.4 at ss in the CI run, with
nine benches sharing eight cores. That is over the 30 minutes a corner that the specification
allows for a single run, so the two-run form (a settling run on the fitted model and ten reference
cycles on transistors) must replace it once the model is fitted. The whole CI run took about
72 minutes, of which the loop at tt and ss took 48 and the planted divider fault 17.

## Getting started

You need the tools of this machine's image: ngspice 45 with OSDI, OpenVAF, GNU make, Python 3.11 and
the ASAP7 kit under `$PDK_ROOT`. The project's sign-off tool, `signoff`, must be installed too.
Only a last line of `SIGNOFF PASS` from `signoff run signoff/cupll.toml` is signed off, and
`SIGNOFF OPEN` means that every failed item is on the pending list.

Run the main job, the typical closed loop on transistors, with its figures:

```
python3 -m pip install -r requirements.txt && make lock
```

Run the tests that continuous integration runs:

```
python3 -m pip install -r requirements.txt && make test
```

`.ci/run` runs the tests, prints `signoff/pending` and then runs `signoff run signoff/cupll.toml`
whole. Other targets: `make ring CORNER=ss_0v665_125c`, `make divider`, `make loop`, `make pending`.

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

The controller, the fitted model and the jitter budget are not built yet. Until the controller
exists, the loop bench drives its outputs from the testbench at the moments that the controller
would change them (see `doc/controller.rst`).

## Repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a file, and the top |
| cupll/ | measurements, the loop function, the bench scripts (`ring_bench`, `divider_bench`, `pll`) |
| model/ | the behavioural loop: Verilog-A oscillator and the XSPICE deck |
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
response to a 100 ps phase step. Its parameters are not fitted to the transistor benches yet.

## Packages

The Python packages are in `requirements.txt`. Waveforms are read with spicelib. Every package
named by the specification is served here.
