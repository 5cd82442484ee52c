* charge pump servo testbench
.include $models
.include $spice/bias.sp
.include $spice/chargepump.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp

Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Vhigh high 0 {vdd}

* idle pumps at codes 0 and 7 on one swept vctrl, each fed by its own bias block
Xbias_c0 vdd_bias 0 vdd_bias vdd_bias ib_c0 vswing_c0 bias
Xbias_c7 vdd_bias 0 vdd_bias vdd_bias ib_c7 vswing_c7 bias
Vctrl vctrl 0 0.3
X_c0 vdd 0 0 high 0 high 0 0 0 high ib_c0 vctrl vdd_bias chargepump
X_c7 vdd 0 0 high 0 high high high high high ib_c7 vctrl vdd_bias chargepump

.dc Vctrl $first $last 5m
.end
