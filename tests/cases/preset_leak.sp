* preset idle leakage testbench
.include $models
.include $spice/bias.sp
.include $spice/chargepump.sp
.include $spice/preset.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp

Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* closed loop, precharge off: vtune follows vctrl through the loop switch
* The idle pump holds its own vctrl node, so that only the preset's leakage is measured.
Xbias vdd_bias 0 vdd_bias vdd_bias ib_cp vswing bias
Xcp vdd_bias 0 0 vdd_bias 0 vdd_bias 0 0 0 0 ib_cp vctrl_cp ib_pre chargepump
Vctrl_cp vctrl_cp 0 0.3
Xpreset vdd 0 ib_pre vctrl 0 0 0 vdd 0 vtune preset
Cw_vtune vtune 0 {4*wire_cap}
Vctrl vctrl 0 0.3

.dc Vctrl $first $last 10m
.end
