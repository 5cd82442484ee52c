* V-to-I start-up testbench
.include $models
.include $spice/bias.sp
.include $spice/vtoi.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap chgtol=1e-16 reltol=1e-4

Vdd vdd 0 $supply
Ven en_drive 0 $enable

* enable driver
Ndrive1_p en_mid en_drive vdd vdd pmos_lvt l=20n nfin=2
Ndrive1_n en_mid en_drive 0 0 nmos_lvt l=20n nfin=2
Cw_en_mid en_mid 0 {4*wire_cap}
Ndrive2_p en en_mid vdd vdd pmos_lvt l=20n nfin=2
Ndrive2_n en en_mid 0 0 nmos_lvt l=20n nfin=2

* bias and V-to-I at the lock point
X1 vdd 0 en ib_vtoi ib_cp vswing bias
Vs_cp ib_cp vdd 0
Xvtoi vdd 0 vtune ib_vtoi vswing vtail vload vtoi
Vtune vtune 0 0.30

* the five ring tails as one device with their degeneration
Vtail_sense vdd tail_top 0
Rtail tail_top tail_src {50*res_scale}
Ntail 0 vtail tail_src vdd pmos_slvt l=40n nfin=1600
Cw_tail_top tail_top 0 {wire_cap}
Cw_tail_src tail_src 0 {wire_cap}

Cw_en en 0 {4*wire_cap}
Cw_ib_vtoi ib_vtoi 0 {4*wire_cap}
Cw_vswing vswing 0 {4*wire_cap}
Cw_vtune vtune 0 {4*wire_cap}

$analysis
.end
