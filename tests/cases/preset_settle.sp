* preset settling and precharge testbench
.include $models
.include $spice/bias.sp
.include $spice/chargepump.sp
.include $spice/vtoi.sp
.include $spice/preset.sp
.include $spice/loopfilter.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
* Tighten chgtol (default 1e-14 C, above every node charge here) and reltol so that the
* step control sees the fast edges.
.options method=trap chgtol=1e-16 reltol=1e-4

.subckt driver vdd vss in out
Nfirst_p mid in vdd vdd pmos_lvt l=20n nfin=2
Nfirst_n mid in vss vss nmos_lvt l=20n nfin=2
Nsecond_p out mid vdd vdd pmos_lvt l=20n nfin=2
Nsecond_n out mid vss vss nmos_lvt l=20n nfin=2
Cw_mid mid vss {wire_cap}
.ends driver

Vdd vdd 0 {vdd}

* bias, idle pump and V-to-I around the preset
Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias
Xcp vdd 0 0 vdd 0 vdd 0 0 0 0 ib_cp vctrl ib_pre chargepump
Xvtoi vdd 0 vtune ib_vtoi vswing vtail vload vtoi

* the five ring tails as one device
Vtail_sense vdd tail_src 0
Ntail 0 vtail tail_src vdd pmos_slvt l=40n nfin=1600
Xpreset vdd 0 ib_pre vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune preset

* loop filter, charged to $start at the start
Xfilter vctrl 0 loopfilter
.ic v(vctrl)=$start v(xfilter.mid)=$start

* wire loads between blocks
Cw_ib_pre ib_pre 0 {4*wire_cap}
Cw_ib_cp ib_cp 0 {4*wire_cap}
Cw_ib_vtoi ib_vtoi 0 {4*wire_cap}
Cw_vswing vswing 0 {4*wire_cap}
Cw_vtune vtune 0 {4*wire_cap}
Cw_vctrl vctrl 0 {4*wire_cap}
Cw_sel_lo sel_lo 0 {4*wire_cap}
Cw_sel_mid sel_mid 0 {4*wire_cap}
Cw_sel_hi sel_hi 0 {4*wire_cap}
Cw_sel_loop sel_loop 0 {4*wire_cap}
Cw_pre_en pre_en 0 {4*wire_cap}

* precharge from 10 ns until the loop closes at 1430 ns, the earliest end of PUMP
Vpre pre_src 0 PWL(0 0 10n 0 10.02n {vdd} 1430n {vdd} 1430.02n 0)
Xpre vdd 0 pre_src pre_en driver

* select sequence mid lo hi mid hi lo mid, then hi, and the loop at 1430 ns
Vlo lo_src 0 PWL(0 0 20n 0 20.02n {vdd} 30n {vdd} 30.02n 0 60n 0 60.02n {vdd} 70n {vdd} 70.02n 0)
Vmid mid_src 0 PWL(0 {vdd} 20n {vdd} 20.02n 0 40n 0 40.02n {vdd} 50n {vdd} 50.02n 0 70n 0 70.02n {vdd} 1000n {vdd} 1000.02n 0)
Vhi hi_src 0 PWL(0 0 30n 0 30.02n {vdd} 40n {vdd} 40.02n 0 50n 0 50.02n {vdd} 60n {vdd} 60.02n 0 1000n 0 1000.02n {vdd} 1430n {vdd} 1430.02n 0)
Vloop loop_src 0 PWL(0 0 1430n 0 1430.02n {vdd})
Xlo vdd 0 lo_src sel_lo driver
Xmid vdd 0 mid_src sel_mid driver
Xhi vdd 0 hi_src sel_hi driver
Xloop vdd 0 loop_src sel_loop driver

* start vtail near its level, because the operating point is not found at ff from 0 V
.nodeset v(vtail)=0.38
.tran 20p 1530n 0 500p
.end
