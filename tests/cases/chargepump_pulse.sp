* charge pump pulse testbench
.include $models
.include $spice/chargepump.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

* up alone from 1 to 2 ns, dn alone from 4 to 5 ns
Vup up_drive 0 PWL(0 0 1n 0 1.02n {vdd} 2n {vdd} 2.02n 0)
Vupb upb_drive 0 PWL(0 {vdd} 1n {vdd} 1.02n 0 2n 0 2.02n {vdd})
Vdn dn_drive 0 PWL(0 0 4n 0 4.02n {vdd} 5n {vdd} 5.02n 0)
Vdnb dnb_drive 0 PWL(0 {vdd} 4n {vdd} 4.02n 0 5n 0 5.02n {vdd})
Rup up_drive up 100
Rupb upb_drive upb 100
Rdn dn_drive dn 100
Rdnb dnb_drive dnb 100
Vdd vdd 0 {vdd}
Iib ib 0 $ib

* code 7, enabled
X1 vdd 0 up upb dn dnb vdd vdd vdd vdd ib vctrl chargepump

* The 1 Mohm bleed sets the start voltage and is slow against the pulses.
Cload vctrl 0 $cload
Rbleed vctrl start 1meg
Vstart start 0 $start

.save v(vctrl) v(up) v(dn)
.tran 1p 7n 0 5p
.end
