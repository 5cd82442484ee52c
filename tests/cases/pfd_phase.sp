* pfd phase testbench
.include $models
.include $spice/pfd.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

* Ramp the supply from 0 V with en low, because the operating point with en high
* has no stable solution (the reset loop oscillates through the precharged nodes).
Vdd vdd 0 PWL(0 0 0.3n {vdd})
Vss vss 0 0
Ven en 0 PWL(0 0 0.5n 0 0.52n {vdd} 7n {vdd} 7.02n 0)

* reference and divided clocks, 250 MHz with 20 ps edges behind 100 ohm
Vref ref_source 0 PULSE(0 {vdd} 1n 20p 20p 1.98n 4n)
Rref ref_source ref {100*res_scale}
Cw_ref ref vss {4*wire_cap}
Vdiv div_source 0 PULSE(0 {vdd} {1n+$offset} 20p 20p 1.98n 4n)
Rdiv div_source div {100*res_scale}
Cw_div div vss {4*wire_cap}

* detector with the pump switch gates as load
X1 vdd vss ref div en up upb dn dnb pfd
Cup up vss {0.5f*cap_scale+4*wire_cap}
Cupb upb vss {0.5f*cap_scale+4*wire_cap}
Cdn dn vss {0.5f*cap_scale+4*wire_cap}
Cdnb dnb vss {0.5f*cap_scale+4*wire_cap}

.tran 2p 10n
.end
