* bias start-up testbench
.include $models
.include $spice/bias.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
* Tighten chgtol (default 1e-14 C, above every node charge here) and reltol so that the
* step control sees the fast edges; with the defaults ff at -40 C aborts on the enable edge.
.options method=trap chgtol=1e-16 reltol=1e-4

Vdd vdd 0 $supply
Ven en_drive 0 $enable

* drive the enable through two inverters
Ndrive1_p en_mid en_drive vdd vdd pmos_lvt l=20n nfin=2
Ndrive1_n en_mid en_drive 0 0 nmos_lvt l=20n nfin=2
* en_mid carries the load of a wire between blocks. With 0.15 fF one mismatch seed aborted here at ff.
Cw_en_mid en_mid 0 {4*wire_cap}
Ndrive2_p en en_mid vdd vdd pmos_lvt l=20n nfin=2
Ndrive2_n en en_mid 0 0 nmos_lvt l=20n nfin=2

X1 vdd 0 en ib_vtoi ib_cp vswing bias

* wire loads between blocks
Cw_en en 0 {4*wire_cap}
Cw_ib_vtoi ib_vtoi 0 {4*wire_cap}
Cw_ib_cp ib_cp 0 {4*wire_cap}
Cw_vswing vswing 0 {4*wire_cap}

* consumer diodes on their own supply
Vload vload 0 $supply
Vs_vtoi load_vtoi ib_vtoi 0
Nd_vtoi load_vtoi load_vtoi vload vload pmos_lvt l=40n nfin=2

* ib_cp held at its lowest working voltage
Vs_cp low_cp ib_cp 0
Vlow low_cp 0 0.2

* vswing drives gates only
Ng_swing 0 vswing 0 0 nmos_lvt l=20n nfin=4

$analysis
.end
