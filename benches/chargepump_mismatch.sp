* charge pump calibrated current mismatch testbench
$header

$blocks

Vdd vdd 0 {vdd}
Vhigh high 0 {vdd}

* bias, pump with dn held high, and the preset fed from the pump's unit chain
Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias
Nib_load ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=2
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vctrl vctrl 0 $mid
Xcp vdd 0 0 high high 0 c0 c1 c2 high ib_cp vctrl ib_pre chargepump
Xpreset vdd 0 ib_pre vctrl 0 high 0 0 0 vtune preset

* wire loads between blocks
Cw_ib_vtoi ib_vtoi 0 {4*wire_cap}
Cw_ib_cp ib_cp 0 {4*wire_cap}
Cw_ib_pre ib_pre 0 {4*wire_cap}
Cw_vswing vswing 0 {4*wire_cap}
Cw_vtune vtune 0 {4*wire_cap}

* down current and preset step at codes 0, 3 and 7
.control
op
let down_c0 = -i(vctrl)
let step_c0 = v(xpreset.vhi) - v(xpreset.vlo)
print down_c0 step_c0
alter vc0 dc=$vdd
alter vc1 dc=$vdd
op
let down_c3 = -i(vctrl)
let step_c3 = v(xpreset.vhi) - v(xpreset.vlo)
print down_c3 step_c3
alter vc2 dc=$vdd
op
let down_c7 = -i(vctrl)
let step_c7 = v(xpreset.vhi) - v(xpreset.vlo)
print down_c7 step_c7
write chargepump_mismatch.raw
quit
.endc
.end
