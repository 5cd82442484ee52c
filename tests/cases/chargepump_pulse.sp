* charge pump pulse testbench
.include $models
.include $spice/bias.sp
.include $spice/chargepump.sp
.include $spice/loopfilter.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

* up alone from 2 to 3 ns, dn alone from 12 to 13 ns, then dn alone from 22 to 25 ns
Vup up_drive 0 PWL(0 0 2n 0 2.02n {vdd} 3n {vdd} 3.02n 0)
Vupb upb_drive 0 PWL(0 {vdd} 2n {vdd} 2.02n 0 3n 0 3.02n {vdd})
Vdn dn_drive 0 PWL(0 0 12n 0 12.02n {vdd} 13n {vdd} 13.02n 0 22n 0 22.02n {vdd} 25n {vdd} 25.02n 0)
Vdnb dnb_drive 0 PWL(0 {vdd} 12n {vdd} 12.02n 0 13n 0 13.02n {vdd} 22n {vdd} 22.02n 0 25n 0 25.02n {vdd})
Rup up_drive up 100
Rupb upb_drive upb 100
Rdn dn_drive dn 100
Rdnb dnb_drive dnb 100
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* wire loads between blocks
Cw_up up 0 {4*wire_cap}
Cw_upb upb 0 {4*wire_cap}
Cw_dn dn 0 {4*wire_cap}
Cw_dnb dnb 0 {4*wire_cap}
Cw_ib ib 0 {4*wire_cap}
Cw_vctrl vctrl 0 {4*wire_cap}

* bias, pump at code $code and the loop filter, which starts at $start
Xbias vdd_bias 0 vdd_bias vdd_bias ib vswing bias
X1 vdd 0 up upb dn dnb $bits vdd ib vctrl vdd_bias chargepump
Vsense vctrl filter 0
Xfilter filter 0 loopfilter
.ic v(vctrl)=$start v(filter)=$start v(xfilter.mid)=$start v(x1.smooth)=$start

.save v(vctrl) v(x1.dummy) i(vsense)
.tran 1p 40n 0 5p
.end
