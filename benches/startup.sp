* bias and V-to-I start-up

* Run 1 ramps the supply with en tied to it. Run 2 holds the supply and raises en through two
* inverters, drops it for 300 ns and raises it again. Each run follows an operating point of its
* own circuit with en high, which gives the settled values.
.param phase=0
.param ramp=10u
.param ramp_stop=24u
.param first_rise=200n
.param drop=1.7u
.param second_rise=2u
.param steady_stop=3.5u
.param edge=20p
.csparam ramp_stop={ramp_stop}
.csparam steady_stop={steady_stop}
.options method=trap chgtol=1e-16 reltol=1e-4

.if (phase == 0)

* supply ramp from 0 V, en tied to the supply
vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
vtune vtune 0 dc 0.3 pwl(0 0 {ramp} 0.3)
Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias

.else

* supply up, en from a flop through two inverters
vdd vdd 0 {vdd}
vtune vtune 0 0.3
ven en_drive 0 dc {vdd} pwl(0 0 {first_rise} 0 {first_rise + edge} {vdd} {drop} {vdd} {drop + edge} 0
+ {second_rise} 0 {second_rise + edge} {vdd})
Ndrive1_p en_mid en_drive vdd vdd pmos_lvt l=20n nfin=2 $ flop output stage
Ndrive1_n en_mid en_drive 0 0 nmos_lvt l=20n nfin=2 $ flop output stage
Ndrive2_p en en_mid vdd vdd pmos_lvt l=20n nfin=2 $ buffer at the macro pin
Ndrive2_n en en_mid 0 0 nmos_lvt l=20n nfin=2 $ buffer at the macro pin
Cbetween_en_mid en_mid 0 {4*wire_cap}
Cbetween_en en 0 {4*wire_cap}
Xbias vdd 0 en ib_vtoi ib_cp vswing bias

.endif

* V-to-I with the ring's five tails and loads
* The stages have static inputs, so nothing oscillates and each tail and load sits at its DC point.
Xvtoi vdd 0 vtune ib_vtoi vswing vtail vload vtoi
Xstage1 vdd 0 0 vdd o1p o1n vtail vload 0 0 0 ring_stage
Xstage2 vdd 0 0 vdd o2p o2n vtail vload 0 0 0 ring_stage
Xstage3 vdd 0 0 vdd o3p o3n vtail vload 0 0 0 ring_stage
Xstage4 vdd 0 0 vdd o4p o4n vtail vload 0 0 0 ring_stage
Xstage5 vdd 0 0 vdd o5p o5n vtail vload 0 0 0 ring_stage

* pump reference on ib_cp
* The pump's input is three degenerated PMOS diodes, copied here so that the pump's other 99
* devices, which only follow ib_cp, stay out of the run.
Npump1 ib_cp ib_cp pump_source1 vdd pmos_lvt l=40n nfin=4 $ the pump's reference half
Npump2 ib_cp ib_cp pump_source2 vdd pmos_lvt l=40n nfin=4 $ the pump's reference half
Npump3 ib_cp ib_cp pump_source3 vdd pmos_lvt l=40n nfin=4 $ the pump's reference half
Rpump1 vdd pump_source1 {36k*res_scale}
Rpump2 vdd pump_source2 {36k*res_scale}
Rpump3 vdd pump_source3 {36k*res_scale}
Cw_pump_source1 pump_source1 0 {wire_cap}
Cw_pump_source2 pump_source2 0 {wire_cap}
Cw_pump_source3 pump_source3 0 {wire_cap}

* wire loads between blocks
Cbetween_ib_vtoi ib_vtoi 0 {4*wire_cap}
Cbetween_ib_cp ib_cp 0 {4*wire_cap}
Cbetween_vswing vswing 0 {4*wire_cap}
Cbetween_vtune vtune 0 {4*wire_cap}
Cbetween_vtail vtail 0 {4*wire_cap}
Cbetween_vload vload 0 {4*wire_cap}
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

* Start vtail near its level, because gmin and source stepping find no operating point at ff from 0 V.
.nodeset v(vtail)=0.38

.control

* settle and ramp the supply
op
let ramp_vswing_dc = v(vswing)
let ramp_flf_dc = v(xvtoi.flf)
print ramp_vswing_dc ramp_flf_dc
save v(vdd) v(vswing) v(xvtoi.flf) v(xbias.bypass) v(xvtoi.bypass)
tran 2n $&ramp_stop 0 20n
rusage time
write startup_ramp.raw v(vdd) v(vswing) v(xvtoi.flf) v(xbias.bypass) v(xvtoi.bypass)

* settle and toggle en
alterparam phase=1
reset
op
let steady_vswing_dc = v(vswing)
let steady_flf_dc = v(xvtoi.flf)
print steady_vswing_dc steady_flf_dc
save v(vdd) v(en) v(vswing) v(xvtoi.flf) v(xbias.bypass) v(xvtoi.bypass)
tran 0.5n $&steady_stop 0 2n
rusage time
write startup_steady.raw v(vdd) v(en) v(vswing) v(xvtoi.flf) v(xbias.bypass) v(xvtoi.bypass)
quit
.endc
.end
