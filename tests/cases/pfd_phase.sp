* pfd phase testbench
.include $models
.include $spice/bias.sp
.include $spice/pfd.sp
.include $spice/chargepump.sp
.include $spice/loopfilter.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

* Ramp the supply from 0 V with en low, because the operating point with en high
* has no stable solution (the reset loop oscillates through the precharged nodes).
Vdd vdd 0 PWL(0 0 0.3n {vdd})
Vss vss 0 0
Ven en 0 PWL(0 0 0.5n 0 0.52n {vdd} 11n {vdd} 11.02n 0)

* reference at 250 MHz with 20 ps edges behind 100 ohm
Vref ref_source 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref ref_source ref {100*res_scale}
Cw_ref ref vss {10*wire_cap}

* divided clock equal to the reference at 1 ns, 100 ps late at 5 ns, 100 ps early at 9 ns
Vdiv div_source 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 5.1n 0 5.12n {vdd} 7n {vdd} 7.02n 0
+ 8.9n 0 8.92n {vdd} 11n {vdd} 11.02n 0 12.9n 0 12.92n {vdd} 15n {vdd} 15.02n 0)
Rdiv div_source div {100*res_scale}
Cw_div div vss {10*wire_cap}

* detector into the pump at code 7, the pump into the loop filter
X1 vdd vss ref div en up upb dn dnb pfd
Cw_up up vss {4*wire_cap}
Cw_upb upb vss {4*wire_cap}
Cw_dn dn vss {4*wire_cap}
Cw_dnb dnb vss {4*wire_cap}
* The pump and its bias run from their own supply, at their operating point from the start.
Vdd_pump vdd_pump 0 {vdd}
Xbias vdd_pump vss vdd_pump vdd_pump ib_cp vswing bias
Xpump vdd_pump vss up upb dn dnb vdd_pump vdd_pump vdd_pump vdd_pump ib_cp vctrl vdd_pump chargepump
Xfilter vctrl vss loopfilter
Cw_vctrl vctrl vss {4*wire_cap}
Cw_ib_cp ib_cp vss {4*wire_cap}
.ic v(vctrl)=$start v(xfilter.mid)=$start v(xpump.dummy)=$start v(xpump.smooth)=$start

.save v(up) v(upb) v(dn) v(dnb) v(vctrl)
.tran 2p 14n
.end
