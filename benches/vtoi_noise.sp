* vtoi noise at the 3.75 GHz lock point

.options sparse

* band of the 3.75 GHz point
* Band 1 at tt, 0 at ss and 3 at ff, as in the presets of the loop bench. The corners are told
* apart by res_scale, which is 1.0, 1.15 and 0.85.
.param bit0 = {res_scale > 1.05 ? 0 : 1}
.param bit1 = {res_scale < 0.95 ? 1 : 0}

* ring runs
* The ring has its own supply, which feeds the five tails and nothing else.
.include $ROOT/spice/ring.sp
vring ringvdd 0 {vdd}
vaux aux 0 {vdd}
vtune_ring rtune 0 0.30
Xbias_ring aux 0 aux rib ribcp rswing bias
vcp_ring ribcp aux 0
Xvtoi_ring aux 0 rtune rib rswing rtail rload vtoi
Xring ringvdd 0 rtail rload b0 b1 b2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring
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

* loop filter on a driven ground
* The filter's ground carries the noise input, so inoise is referred to vctrl. Lfeed sets the dc
* level of vctrl without noise, and it opens above 1 Hz against C1.
Xfilter vctrl filter_ground loopfilter
vin filter_ground 0 dc 0 ac 1
Lfeed vctrl feed 1e9
vfeed feed 0 0.30

* ring tails at the lock point
* Copies of the stage's tail device, drains held at the mean tail node of the ring run.
Ntail1 tails vtail vdd vdd pmos_slvt l=40n nfin=320
Ntail2 tails vtail vdd vdd pmos_slvt l=40n nfin=320
Ntail3 tails vtail vdd vdd pmos_slvt l=40n nfin=320
Ntail4 tails vtail vdd vdd pmos_slvt l=40n nfin=320
Ntail5 tails vtail vdd vdd pmos_slvt l=40n nfin=320
vdrain tails 0 0.35
Hsense tail_current 0 vdrain 1

.control
let target = 3.75e9
let guess_gain = 20e9
let periods = 8

* run the ring at the first point
tran 1p 9.5n 0 4p
meas tran start when v(diff3)=0 rise=1 td=6n
meas tran stop when v(diff3)=0 rise=9 td=6n
meas tran current avg i(vring) from=$&start to=$&stop
meas tran node avg v(xring.x1.s) from=$&start to=$&stop
let tune_first = 0.30
let freq_first = periods / (stop - start)
let tail_first = -current
let node_first = node
print tune_first freq_first tail_first node_first

* pick the second point toward the target, 10 to 40 mV away
let step = (target - freq_first) / guess_gain
if abs(step) < 0.01
  let step = 0.01 * step / abs(step)
end
if abs(step) > 0.04
  let step = 0.04 * step / abs(step)
end
let tune_second = tune_first + step

* run the ring at the second point
alter vtune_ring dc = $&tune_second
tran 1p 9.5n 0 4p
meas tran start when v(diff3)=0 rise=1 td=6n
meas tran stop when v(diff3)=0 rise=9 td=6n
meas tran current avg i(vring) from=$&start to=$&stop
meas tran node avg v(xring.x1.s) from=$&start to=$&stop
let tune_second = tran1.tune_second
let freq_second = tran1.periods / (stop - start)
let tail_second = -current
let node_second = node
print tune_second freq_second tail_second node_second

* interpolate the lock point and the gains
let tune_first = tran1.tune_first
let freq_first = tran1.freq_first
let tail_first = tran1.tail_first
let node_first = tran1.node_first
let ring_kvco = (freq_second - freq_first) / (tune_second - tune_first)
let ring_gain = (freq_second - freq_first) / (tail_second - tail_first)
let lock_tune = tune_first + (tran1.target - freq_first) / ring_kvco
let lock_share = (lock_tune - tune_first) / (tune_second - tune_first)
let lock_tail = tail_first + lock_share * (tail_second - tail_first)
let lock_node = node_first + lock_share * (node_second - node_first)
print ring_kvco ring_gain lock_tune lock_tail lock_node

* bias the control path at the lock point
alter vfeed dc = $&lock_tune
alter vdrain dc = $&lock_node
op
let tail_dc = i(vdrain)
let vtune_dc = v(vtune)
print tail_dc vtune_dc

* noise into the five tails
noise v(tail_current) vin dec 20 100 1g 1
rusage time
setplot previous
write vtoi_noise.raw
quit
.endc
.end
