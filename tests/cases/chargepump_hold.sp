* charge pump hold testbench
.include $models
.include $spice/bias.sp
.include $spice/chargepump.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vhigh high 0 {vdd}

* en low with up held high, then with dn held high, at each vctrl level
Xbias_up_low vdd_bias 0 vdd_bias vdd_bias ib_up_low vswing_up_low bias
Vctrl_up_low vctrl_up_low 0 $low
X_up_low vdd 0 high 0 0 high high high high 0 ib_up_low vctrl_up_low vdd_bias chargepump
Xbias_up_mid vdd_bias 0 vdd_bias vdd_bias ib_up_mid vswing_up_mid bias
Vctrl_up_mid vctrl_up_mid 0 $mid
X_up_mid vdd 0 high 0 0 high high high high 0 ib_up_mid vctrl_up_mid vdd_bias chargepump
Xbias_up_high vdd_bias 0 vdd_bias vdd_bias ib_up_high vswing_up_high bias
Vctrl_up_high vctrl_up_high 0 $high
X_up_high vdd 0 high 0 0 high high high high 0 ib_up_high vctrl_up_high vdd_bias chargepump
Xbias_dn_low vdd_bias 0 vdd_bias vdd_bias ib_dn_low vswing_dn_low bias
Vctrl_dn_low vctrl_dn_low 0 $low
X_dn_low vdd 0 0 high high 0 high high high 0 ib_dn_low vctrl_dn_low vdd_bias chargepump
Xbias_dn_mid vdd_bias 0 vdd_bias vdd_bias ib_dn_mid vswing_dn_mid bias
Vctrl_dn_mid vctrl_dn_mid 0 $mid
X_dn_mid vdd 0 0 high high 0 high high high 0 ib_dn_mid vctrl_dn_mid vdd_bias chargepump
Xbias_dn_high vdd_bias 0 vdd_bias vdd_bias ib_dn_high vswing_dn_high bias
Vctrl_dn_high vctrl_dn_high 0 $high
X_dn_high vdd 0 0 high high 0 high high high 0 ib_dn_high vctrl_dn_high vdd_bias chargepump

* the same with en high, to show that the inputs reach the pump
Xbias_on vdd_bias 0 vdd_bias vdd_bias ib_on vswing_on bias
Vctrl_on vctrl_on 0 $mid
X_on vdd 0 0 high high 0 high high high high ib_on vctrl_on vdd_bias chargepump

.tran 1p 1n 0 5p
.meas tran up_low avg i(vctrl_up_low) from=0.5n to=1n
.meas tran up_mid avg i(vctrl_up_mid) from=0.5n to=1n
.meas tran up_high avg i(vctrl_up_high) from=0.5n to=1n
.meas tran dn_low avg i(vctrl_dn_low) from=0.5n to=1n
.meas tran dn_mid avg i(vctrl_dn_mid) from=0.5n to=1n
.meas tran dn_high avg i(vctrl_dn_high) from=0.5n to=1n
.meas tran enabled avg i(vctrl_on) from=0.5n to=1n
.end
