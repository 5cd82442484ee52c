* charge pump currents testbench
.include $models
.include $spice/bias.sp
.include $spice/chargepump.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

* up and dn together from 0.5 to 1.7 ns, up alone from 2 ns, dn alone from 2.6 ns
Vup up_drive 0 PWL(0 0 0.5n 0 0.52n {vdd} 1.7n {vdd} 1.72n 0 2n 0 2.02n {vdd} 2.3n {vdd} 2.32n 0)
Vupb upb_drive 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0 1.7n 0 1.72n {vdd} 2n {vdd} 2.02n 0 2.3n 0 2.32n {vdd})
Vdn dn_drive 0 PWL(0 0 0.5n 0 0.52n {vdd} 1.7n {vdd} 1.72n 0 2.6n 0 2.62n {vdd} 3.6n {vdd} 3.62n 0)
Vdnb dnb_drive 0 PWL(0 {vdd} 0.5n {vdd} 0.52n 0 1.7n 0 1.72n {vdd} 2.6n {vdd} 2.62n 0 3.6n 0 3.62n {vdd})
Rup up_drive up 100
Rupb upb_drive upb 100
Rdn dn_drive dn 100
Rdnb dnb_drive dnb 100
Vhigh high 0 {vdd}

* wire loads between blocks
Cw_up up 0 {4*wire_cap}
Cw_upb upb 0 {4*wire_cap}
Cw_dn dn 0 {4*wire_cap}
Cw_dnb dnb 0 {4*wire_cap}

* one bias block for each pump, on its own supply
* The pumps' preset outputs sink from the bias supply, so each pump supply carries its pump alone.
Vdd_bias vdd_bias 0 {vdd}
Xbias_c0_low vdd_bias 0 vdd_bias vdd_bias ib_c0_low vswing_c0_low bias
Xbias_c0_mid vdd_bias 0 vdd_bias vdd_bias ib_c0_mid vswing_c0_mid bias
Xbias_c0_high vdd_bias 0 vdd_bias vdd_bias ib_c0_high vswing_c0_high bias
Xbias_c7_low vdd_bias 0 vdd_bias vdd_bias ib_c7_low vswing_c7_low bias
Xbias_c7_mid vdd_bias 0 vdd_bias vdd_bias ib_c7_mid vswing_c7_mid bias
Xbias_c7_high vdd_bias 0 vdd_bias vdd_bias ib_c7_high vswing_c7_high bias

* one pump for each code and vctrl level, each on its own supply
Vdd_c0_low vdd_c0_low 0 {vdd}
Vctrl_c0_low vctrl_c0_low 0 $low
X_c0_low vdd_c0_low 0 up upb dn dnb 0 0 0 high ib_c0_low vctrl_c0_low vdd_bias chargepump
Cw_ib_c0_low ib_c0_low 0 {4*wire_cap}

Vdd_c0_mid vdd_c0_mid 0 {vdd}
Vctrl_c0_mid vctrl_c0_mid 0 $mid
X_c0_mid vdd_c0_mid 0 up upb dn dnb 0 0 0 high ib_c0_mid vctrl_c0_mid vdd_bias chargepump
Cw_ib_c0_mid ib_c0_mid 0 {4*wire_cap}

Vdd_c0_high vdd_c0_high 0 {vdd}
Vctrl_c0_high vctrl_c0_high 0 $high
X_c0_high vdd_c0_high 0 up upb dn dnb 0 0 0 high ib_c0_high vctrl_c0_high vdd_bias chargepump
Cw_ib_c0_high ib_c0_high 0 {4*wire_cap}

Vdd_c7_low vdd_c7_low 0 {vdd}
Vctrl_c7_low vctrl_c7_low 0 $low
X_c7_low vdd_c7_low 0 up upb dn dnb high high high high ib_c7_low vctrl_c7_low vdd_bias chargepump
Cw_ib_c7_low ib_c7_low 0 {4*wire_cap}

Vdd_c7_mid vdd_c7_mid 0 {vdd}
Vctrl_c7_mid vctrl_c7_mid 0 $mid
X_c7_mid vdd_c7_mid 0 up upb dn dnb high high high high ib_c7_mid vctrl_c7_mid vdd_bias chargepump
Cw_ib_c7_mid ib_c7_mid 0 {4*wire_cap}

Vdd_c7_high vdd_c7_high 0 {vdd}
Vctrl_c7_high vctrl_c7_high 0 $high
X_c7_high vdd_c7_high 0 up upb dn dnb high high high high ib_c7_high vctrl_c7_high vdd_bias chargepump
Cw_ib_c7_high ib_c7_high 0 {4*wire_cap}

.save v(up) v(dn) i(vctrl_c0_low) i(vctrl_c0_mid) i(vctrl_c0_high) i(vctrl_c7_low) i(vctrl_c7_mid) i(vctrl_c7_high)
.save i(vdd_c0_mid) i(vdd_c7_mid)
.save v(x_c0_low.dummy) v(x_c0_mid.dummy) v(x_c0_high.dummy) v(x_c7_low.dummy) v(x_c7_mid.dummy) v(x_c7_high.dummy)
.tran 1p 3.8n 0 5p
.meas tran both_c0_low avg i(vctrl_c0_low) from=0.9n to=1.7n
.meas tran both_c0_mid avg i(vctrl_c0_mid) from=0.9n to=1.7n
.meas tran both_c0_high avg i(vctrl_c0_high) from=0.9n to=1.7n
.meas tran both_c7_low avg i(vctrl_c7_low) from=0.9n to=1.7n
.meas tran both_c7_mid avg i(vctrl_c7_mid) from=0.9n to=1.7n
.meas tran both_c7_high avg i(vctrl_c7_high) from=0.9n to=1.7n
.meas tran down_c0_low avg i(vctrl_c0_low) from=3n to=3.6n
.meas tran down_c0_mid avg i(vctrl_c0_mid) from=3n to=3.6n
.meas tran down_c0_high avg i(vctrl_c0_high) from=3n to=3.6n
.meas tran down_c7_low avg i(vctrl_c7_low) from=3n to=3.6n
.meas tran down_c7_mid avg i(vctrl_c7_mid) from=3n to=3.6n
.meas tran down_c7_high avg i(vctrl_c7_high) from=3n to=3.6n
.meas tran servo_c0_low avg v(x_c0_low.dummy) from=0.1n to=0.45n
.meas tran servo_c0_mid avg v(x_c0_mid.dummy) from=0.1n to=0.45n
.meas tran servo_c0_high avg v(x_c0_high.dummy) from=0.1n to=0.45n
.meas tran servo_c7_low avg v(x_c7_low.dummy) from=0.1n to=0.45n
.meas tran servo_c7_mid avg v(x_c7_mid.dummy) from=0.1n to=0.45n
.meas tran servo_c7_high avg v(x_c7_high.dummy) from=0.1n to=0.45n
.meas tran supply_c0_mid avg i(vdd_c0_mid) from=0.1n to=0.45n
.meas tran supply_c7_mid avg i(vdd_c7_mid) from=0.1n to=0.45n
.end
