* control path frequency noise at the 3.75 GHz lock point

.options sparse

* band of the 3.75 GHz point
* Band 1 at tt, 0 at ss and 3 at ff, as in the presets of the loop bench. The corners are told
* apart by res_scale, which is 1.0, 1.15 and 0.85.
.param bit0 = {res_scale > 1.05 ? 0 : 1}
.param bit1 = {res_scale < 0.95 ? 1 : 0}

* ring with held controls
* vtail and vload come from ideal sources set to the operating point of the control path below,
* so that each can be stepped alone. The ring has its own supply, which feeds its tails only.
.include $ROOT/spice/ring.sp
vring ringvdd 0 {vdd}
vaux aux 0 {vdd}
vtail_held htail 0 0.40
vload_held hload 0 0.30
Xring ringvdd 0 htail hload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring
vb0 b0 0 {bit0*vdd}
vb1 b1 0 {bit1*vdd}
vb2 b2 0 0
Xtap1 aux 0 o1p o1n cml2cmos_tap
Xtap2 aux 0 o2p o2n cml2cmos_tap
Xtap3 aux 0 o3p o3n cml2cmos_tap
Xtap4 aux 0 o4p o4n cml2cmos_tap
Xtap5 aux 0 o5p o5n cml2cmos_tap
Cbetween_o1p o1p 0 {4*wire_cap}
Cbetween_o1n o1n 0 {4*wire_cap}
Cbetween_o2p o2p 0 {4*wire_cap}
Cbetween_o2n o2n 0 {4*wire_cap}
Cbetween_o3p o3p 0 {4*wire_cap}
Cbetween_o3n o3n 0 {4*wire_cap}
Cbetween_o4p o4p 0 {4*wire_cap}
Cbetween_o4n o4n 0 {4*wire_cap}
Cbetween_o5p o5p 0 {4*wire_cap}
Cbetween_o5n o5n 0 {4*wire_cap}
ikick_p 0 o1p pwl(0 0 5p 100u 25p 100u 30p 0)
ikick_n o1n 0 pwl(0 0 5p 100u 25p 100u 30p 0)
Ediff3 diff3 0 o3p o3n 1

* control path
* The idle pump feeds the preset's string and holds a vctrl node of its own, so its devices
* stay out of the control path's noise.
vdd vdd 0 {vdd}
Xbias vdd 0 vdd ib ib_cp vswing bias
Xcp vdd 0 0 vdd 0 vdd 0 0 0 0 ib_cp vctrl_cp ib_pre chargepump
vctrl_cp vctrl_cp 0 0.30
Xpreset vdd 0 ib_pre vctrl 0 0 0 vdd 0 vtune preset
Xvtoi vdd 0 vtune ib vswing vtail vload vtoi
Cbetween_ib ib 0 {4*wire_cap}
Cbetween_ib_cp ib_cp 0 {4*wire_cap}
Cbetween_ib_pre ib_pre 0 {4*wire_cap}
Cbetween_vswing vswing 0 {4*wire_cap}
Cbetween_vctrl vctrl 0 {4*wire_cap}
Cbetween_vtune vtune 0 {4*wire_cap}
Cbetween_vtail vtail 0 {4*wire_cap}
Cbetween_vload vload 0 {4*wire_cap}

* loop filter on a driven ground
* The filter's ground carries the noise input, so inoise is referred to vctrl. Lfeed sets the dc
* level of vctrl without noise, and it opens above 1 Hz against C1.
Xfilter vctrl filter_ground loopfilter
vin filter_ground 0 dc 0 ac 1
Lfeed vctrl feed 1e9
vfeed feed 0 0.30

* ring tail units
* The 40 tail units of the five stages, drains held at the ring's mean tail node.
Xtail_unit1 vdd vtail tails ring_tail_unit
Xtail_unit2 vdd vtail tails ring_tail_unit
Xtail_unit3 vdd vtail tails ring_tail_unit
Xtail_unit4 vdd vtail tails ring_tail_unit
Xtail_unit5 vdd vtail tails ring_tail_unit
Xtail_unit6 vdd vtail tails ring_tail_unit
Xtail_unit7 vdd vtail tails ring_tail_unit
Xtail_unit8 vdd vtail tails ring_tail_unit
Xtail_unit9 vdd vtail tails ring_tail_unit
Xtail_unit10 vdd vtail tails ring_tail_unit
Xtail_unit11 vdd vtail tails ring_tail_unit
Xtail_unit12 vdd vtail tails ring_tail_unit
Xtail_unit13 vdd vtail tails ring_tail_unit
Xtail_unit14 vdd vtail tails ring_tail_unit
Xtail_unit15 vdd vtail tails ring_tail_unit
Xtail_unit16 vdd vtail tails ring_tail_unit
Xtail_unit17 vdd vtail tails ring_tail_unit
Xtail_unit18 vdd vtail tails ring_tail_unit
Xtail_unit19 vdd vtail tails ring_tail_unit
Xtail_unit20 vdd vtail tails ring_tail_unit
Xtail_unit21 vdd vtail tails ring_tail_unit
Xtail_unit22 vdd vtail tails ring_tail_unit
Xtail_unit23 vdd vtail tails ring_tail_unit
Xtail_unit24 vdd vtail tails ring_tail_unit
Xtail_unit25 vdd vtail tails ring_tail_unit
Xtail_unit26 vdd vtail tails ring_tail_unit
Xtail_unit27 vdd vtail tails ring_tail_unit
Xtail_unit28 vdd vtail tails ring_tail_unit
Xtail_unit29 vdd vtail tails ring_tail_unit
Xtail_unit30 vdd vtail tails ring_tail_unit
Xtail_unit31 vdd vtail tails ring_tail_unit
Xtail_unit32 vdd vtail tails ring_tail_unit
Xtail_unit33 vdd vtail tails ring_tail_unit
Xtail_unit34 vdd vtail tails ring_tail_unit
Xtail_unit35 vdd vtail tails ring_tail_unit
Xtail_unit36 vdd vtail tails ring_tail_unit
Xtail_unit37 vdd vtail tails ring_tail_unit
Xtail_unit38 vdd vtail tails ring_tail_unit
Xtail_unit39 vdd vtail tails ring_tail_unit
Xtail_unit40 vdd vtail tails ring_tail_unit
vdrain tails 0 0.28

* ring load units
* The 40 load units of the five stages load vload with their gates. Their drains sit at the
* ring's mean output level.
Xload_unit1 outputs vload 0 ring_load_unit
Xload_unit2 outputs vload 0 ring_load_unit
Xload_unit3 outputs vload 0 ring_load_unit
Xload_unit4 outputs vload 0 ring_load_unit
Xload_unit5 outputs vload 0 ring_load_unit
Xload_unit6 outputs vload 0 ring_load_unit
Xload_unit7 outputs vload 0 ring_load_unit
Xload_unit8 outputs vload 0 ring_load_unit
Xload_unit9 outputs vload 0 ring_load_unit
Xload_unit10 outputs vload 0 ring_load_unit
Xload_unit11 outputs vload 0 ring_load_unit
Xload_unit12 outputs vload 0 ring_load_unit
Xload_unit13 outputs vload 0 ring_load_unit
Xload_unit14 outputs vload 0 ring_load_unit
Xload_unit15 outputs vload 0 ring_load_unit
Xload_unit16 outputs vload 0 ring_load_unit
Xload_unit17 outputs vload 0 ring_load_unit
Xload_unit18 outputs vload 0 ring_load_unit
Xload_unit19 outputs vload 0 ring_load_unit
Xload_unit20 outputs vload 0 ring_load_unit
Xload_unit21 outputs vload 0 ring_load_unit
Xload_unit22 outputs vload 0 ring_load_unit
Xload_unit23 outputs vload 0 ring_load_unit
Xload_unit24 outputs vload 0 ring_load_unit
Xload_unit25 outputs vload 0 ring_load_unit
Xload_unit26 outputs vload 0 ring_load_unit
Xload_unit27 outputs vload 0 ring_load_unit
Xload_unit28 outputs vload 0 ring_load_unit
Xload_unit29 outputs vload 0 ring_load_unit
Xload_unit30 outputs vload 0 ring_load_unit
Xload_unit31 outputs vload 0 ring_load_unit
Xload_unit32 outputs vload 0 ring_load_unit
Xload_unit33 outputs vload 0 ring_load_unit
Xload_unit34 outputs vload 0 ring_load_unit
Xload_unit35 outputs vload 0 ring_load_unit
Xload_unit36 outputs vload 0 ring_load_unit
Xload_unit37 outputs vload 0 ring_load_unit
Xload_unit38 outputs vload 0 ring_load_unit
Xload_unit39 outputs vload 0 ring_load_unit
Xload_unit40 outputs vload 0 ring_load_unit
voutputs outputs 0 0.15

* frequency deviation
* freq = kt * i_tail + kv * v(vload) in Hz. Both gains are set once the ring runs have measured
* them, and they are linear, so .noise adds every device's two paths before it squares them.
Hsense tail_current 0 vdrain 1
Etail_path tail_path 0 tail_current 0 1
Evload_path freq tail_path vload 0 1

.control
let target = 3.75e9
let guess_gain = 20e9
let periods = 8
let tail_step = -2e-3
let load_step = 1e-3

* keep results in the const plot
let tune_first = 0.30
let freq_first = 0
let tail_first = 0
let tune_second = 0
let freq_second = 0
let tail_second = 0
let vtail_dc = 0
let vload_dc = 0
let freq_lock = 0
let tail_lock = 0
let node_lock = 0
let output_lock = 0
let freq_tail_step = 0
let tail_tail_step = 0
let freq_load_step = 0
let tail_load_step = 0

* hold the ring at the control path's levels for vtune 0.30 V
alter vfeed dc = const.tune_first
op
let const.vtail_dc = v(vtail)
let const.vload_dc = v(vload)
alter vtail_held dc = const.vtail_dc
alter vload_held dc = const.vload_dc
tran 1p 9.5n 0 4p
meas tran start when v(diff3)=0 rise=1 td=6n
meas tran stop when v(diff3)=0 rise=9 td=6n
meas tran current avg i(vring) from=$&start to=$&stop
let const.freq_first = const.periods / (stop - start)
let const.tail_first = -current
setplot const
let vtail_first = vtail_dc
let vload_first = vload_dc
print tune_first vtail_first vload_first freq_first tail_first

* pick the second point toward the target, 10 to 40 mV away
let step = (const.target - const.freq_first) / const.guess_gain
if abs(step) < 0.01
  let step = 0.01 * step / abs(step)
end
if abs(step) > 0.04
  let step = 0.04 * step / abs(step)
end
let const.tune_second = const.tune_first + step

* hold the ring at the levels of the second point
alter vfeed dc = const.tune_second
op
let const.vtail_dc = v(vtail)
let const.vload_dc = v(vload)
alter vtail_held dc = const.vtail_dc
alter vload_held dc = const.vload_dc
tran 1p 9.5n 0 4p
meas tran start when v(diff3)=0 rise=1 td=6n
meas tran stop when v(diff3)=0 rise=9 td=6n
meas tran current avg i(vring) from=$&start to=$&stop
let const.freq_second = const.periods / (stop - start)
let const.tail_second = -current
setplot const
let vtail_second = vtail_dc
let vload_second = vload_dc
print tune_second vtail_second vload_second freq_second tail_second

* interpolate the lock point
setplot const
let ring_kvco = (freq_second - freq_first) / (tune_second - tune_first)
let lock_tune = tune_first + (target - freq_first) / ring_kvco
print ring_kvco lock_tune

* run the ring at the lock point's levels
alter vfeed dc = const.lock_tune
op
let const.vtail_dc = v(vtail)
let const.vload_dc = v(vload)
let vtail_lock = const.vtail_dc
let vload_lock = const.vload_dc
print vtail_lock vload_lock
alter vtail_held dc = const.vtail_dc
alter vload_held dc = const.vload_dc
tran 1p 9.5n 0 4p
meas tran start when v(diff3)=0 rise=1 td=6n
meas tran stop when v(diff3)=0 rise=9 td=6n
meas tran current avg i(vring) from=$&start to=$&stop
meas tran node avg v(xring.x1.s) from=$&start to=$&stop
meas tran output avg v(o1p) from=$&start to=$&stop
let const.freq_lock = const.periods / (stop - start)
let const.tail_lock = -current
let const.node_lock = node
let const.output_lock = output
setplot const
print freq_lock tail_lock node_lock output_lock

* step vtail alone
alter vtail_held dc = const.vtail_dc + const.tail_step
tran 1p 9.5n 0 4p
meas tran start when v(diff3)=0 rise=1 td=6n
meas tran stop when v(diff3)=0 rise=9 td=6n
meas tran current avg i(vring) from=$&start to=$&stop
let const.freq_tail_step = const.periods / (stop - start)
let const.tail_tail_step = -current
setplot const
print freq_tail_step tail_tail_step

* step vload alone
alter vtail_held dc = const.vtail_dc
alter vload_held dc = const.vload_dc + const.load_step
tran 1p 9.5n 0 4p
meas tran start when v(diff3)=0 rise=1 td=6n
meas tran stop when v(diff3)=0 rise=9 td=6n
meas tran current avg i(vring) from=$&start to=$&stop
let const.freq_load_step = const.periods / (stop - start)
let const.tail_load_step = -current
setplot const
print freq_load_step tail_load_step

* gains at fixed vload and at fixed tail current
setplot const
let gain_tail = (freq_tail_step - freq_lock) / (tail_tail_step - tail_lock)
let gain_load = (freq_load_step - freq_lock - gain_tail * (tail_load_step - tail_lock)) / load_step
print tail_step load_step gain_tail gain_load

* bias the control path at the lock point
alter vfeed dc = const.lock_tune
alter vdrain dc = const.node_lock
alter voutputs dc = const.output_lock
op
let tail_dc = i(vdrain)
let vtune_dc = v(vtune)
print tail_dc vtune_dc

* noise of both paths together
alter etail_path gain = const.gain_tail
alter evload_path gain = const.gain_load
noise v(freq) vin dec 20 100 1g 1
setplot previous
write vtoi_noise.raw

* noise of the tail path alone
alter evload_path gain = 0
noise v(freq) vin dec 20 100 1g 1
setplot previous
write vtoi_noise_tail.raw

* noise of the vload path alone
alter etail_path gain = 0
alter evload_path gain = const.gain_load
noise v(freq) vin dec 20 100 1g 1
rusage time
setplot previous
write vtoi_noise_vload.raw
quit
.endc
.end
