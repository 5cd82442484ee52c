* cml2cmos at the ring's swing floor
.include $models
.include $spice/cml2cmos.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

Vdd vdd 0 {vdd}

* drive both inputs in antiphase around the ring's low common mode
Vinp inp 0 sin(0.1 $amplitude $frequency)
Vinn inn 0 sin(0.1 -$amplitude $frequency)
Cw_inp inp 0 {4*wire_cap}
Cw_inn inn 0 {4*wire_cap}

X1 vdd 0 inp inn out cml2cmos

* load the output with the next inverter
Nload_p load out vdd vdd pmos_lvt l=20n nfin=4
Nload_n load out 0 0 nmos_lvt l=20n nfin=4
Cw_out out 0 {4*wire_cap}
Cw_load load 0 {wire_cap}

.control
tran 0.5p $stop 0 $step
write $raw v(out)
quit
.endc
.end
