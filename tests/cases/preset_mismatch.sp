* preset level mismatch testbench
.include $models
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp

* shunt every node by 1 Tohm
* Some seeds at ff find no operating point without it since the pump's servo became unit
* instances, and 0.7 pA a node moves no level that the test reads.
.options rshunt=1e12

$blocks

Vdd vdd 0 {vdd}

* bias, idle pump, V-to-I with the five ring tails as one device, preset and loop filter
Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias
Xcp vdd 0 0 vdd 0 vdd 0 0 0 0 ib_cp vctrl ib_pre chargepump
Xvtoi vdd 0 vtune ib_vtoi vswing vtail vload vtoi
Vtail_sense vdd tail_source 0
Ntail 0 vtail tail_source vdd pmos_slvt l=40n nfin=1600
Xpreset vdd 0 ib_pre vctrl sel_lo 0 sel_hi 0 vdd vtune preset
Xfilter vctrl 0 loopfilter

* v_lo on vtune with the precharge on, then v_hi
Vlo sel_lo 0 {vdd}
Vhi sel_hi 0 0

.control
op
let tail_lo = i(vtail_sense)
let level_lo = v(vtune)
let level_mid = v(xpreset.vmid)
let offset = v(vctrl) - v(xpreset.vmid)
print tail_lo level_lo level_mid offset
alter vlo dc=0
alter vhi dc=$vdd
op
let tail_hi = i(vtail_sense)
let level_hi = v(vtune)
print tail_hi level_hi
write preset_mismatch.raw
.endc
.end
