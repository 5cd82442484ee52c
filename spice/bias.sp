* threshold-step bias

* Each current is a threshold step between two flavours over a resistor, so it follows 1/R
* alone and vswing, a resistor ratio times that step, is flat over the corners. Every matched
* device is a group of units with its own source resistor, so the 15 mV offsets of the units
* average and act against the whole step, not against nVt.

* NMOS reference unit
.subckt bias_ndiode d vss fins=1
Nd d d vss vss nmos_rvt l=40n nfin={fins} $ rvt sits 131 mV above the slvt cells at equal current density
.ends bias_ndiode

* NMOS cell unit
.subckt bias_ncell d g vss fins=2 res=100k
Nc d g s vss nmos_slvt l=40n nfin={fins} $ run at the density of the reference units
Rs s vss {res*res_scale}
Cw_s s vss {wire_cap}
.ends bias_ncell

* PMOS reference unit
.subckt bias_pdiode d vdd fins=1
Nd d d vdd vdd pmos_sram l=40n nfin={fins} $ sram sits 157 mV above the slvt cells at equal current density
.ends bias_pdiode

* PMOS cell unit
.subckt bias_pcell d g vdd vss fins=2 res=30k
Nc d g s vdd pmos_slvt l=40n nfin={fins} $ run at the density of the reference units
Rs vdd s {res*res_scale}
Cw_s s vss {wire_cap}
.ends bias_pcell

.subckt bias vdd vss en ib_vtoi ib_cp vswing

* enable inverter
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic only

* NMOS reference, 16 units of 1 fin at 10 uA
Xnd1 nbias vss bias_ndiode
Xnd2 nbias vss bias_ndiode
Xnd3 nbias vss bias_ndiode
Xnd4 nbias vss bias_ndiode
Xnd5 nbias vss bias_ndiode
Xnd6 nbias vss bias_ndiode
Xnd7 nbias vss bias_ndiode
Xnd8 nbias vss bias_ndiode
Xnd9 nbias vss bias_ndiode
Xnd10 nbias vss bias_ndiode
Xnd11 nbias vss bias_ndiode
Xnd12 nbias vss bias_ndiode
Xnd13 nbias vss bias_ndiode
Xnd14 nbias vss bias_ndiode
Xnd15 nbias vss bias_ndiode
Xnd16 nbias vss bias_ndiode

* PMOS reference, 8 units of 2 fins at 10 uA
Xpd1 pbias vdd bias_pdiode fins=2
Xpd2 pbias vdd bias_pdiode fins=2
Xpd3 pbias vdd bias_pdiode fins=2
Xpd4 pbias vdd bias_pdiode fins=2
Xpd5 pbias vdd bias_pdiode fins=2
Xpd6 pbias vdd bias_pdiode fins=2
Xpd7 pbias vdd bias_pdiode fins=2
Xpd8 pbias vdd bias_pdiode fins=2

* core loop
* Each side feeds the other's reference, so the loop gain is large at low current and falls to one
* where the cells' resistors take the whole threshold step.
Xcore_n1 pbias nbias vss bias_ncell fins=4 res=52k
Xcore_n2 pbias nbias vss bias_ncell fins=4 res=52k
Xcore_n3 pbias nbias vss bias_ncell fins=4 res=52k
Xcore_n4 pbias nbias vss bias_ncell fins=4 res=52k
Xcore_p1 nbias pbias vdd vss bias_pcell fins=4 res=62k
Xcore_p2 nbias pbias vdd vss bias_pcell fins=4 res=62k
Xcore_p3 nbias pbias vdd vss bias_pcell fins=4 res=62k
Xcore_p4 nbias pbias vdd vss bias_pcell fins=4 res=62k

* start-up
Nsu_en suen enb vdd vdd pmos_lvt l=20n nfin=1 $ cuts the detector when disabled
Nsu_up sense nbias suen vdd pmos_rvt l=200n nfin=1 $ weak pull-up, held off by nbias once running
Nsu_dn sense nbias vss vss nmos_lvt l=100n nfin=4 $ holds sense within 7 mV of vss once running
Nsu_kick pbias sense vss vss nmos_lvt l=20n nfin=1 $ pulls pbias down while the core is off
Nsu_off sense enb vss vss nmos_lvt l=20n nfin=1 $ holds the kick off when disabled

* disable clamps
Noff_n nbias enb vss vss nmos_lvt l=20n nfin=2 $ outputs stop sinking
Noff_p pbias en vdd vdd pmos_lvt l=20n nfin=2 $ pmos cells off

* filter bypass timer
* The swing filter holds its node for tens of microseconds, so it is bypassed while en is low and
* for about 100 ns after en rises (80 to 130 ns over the corners), and the node starts from the
* settled swing.
Rtimer en timer {1.5meg*res_scale}
Ctimer timer vss {100f*cap_scale}
Ntimer_reset timer enb vss vss nmos_lvt l=20n nfin=1 $ restarts the timer at once
Nby_p bypass timer vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nby_n bypass timer vss vss nmos_lvt l=20n nfin=1 $ logic only

* outputs, 8 units of 1.25 uA each
Xvtoi1 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xvtoi2 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xvtoi3 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xvtoi4 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xvtoi5 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xvtoi6 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xvtoi7 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xvtoi8 ib_vtoi nbias vss bias_ncell fins=2 res=105k
Xpump1 ib_cp nbias vss bias_ncell fins=2 res=105k
Xpump2 ib_cp nbias vss bias_ncell fins=2 res=105k
Xpump3 ib_cp nbias vss bias_ncell fins=2 res=105k
Xpump4 ib_cp nbias vss bias_ncell fins=2 res=105k
Xpump5 ib_cp nbias vss bias_ncell fins=2 res=105k
Xpump6 ib_cp nbias vss bias_ncell fins=2 res=105k
Xpump7 ib_cp nbias vss bias_ncell fins=2 res=105k
Xpump8 ib_cp nbias vss bias_ncell fins=2 res=105k

* swing reference, 8 units into Rswing
Xsw1 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Xsw2 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Xsw3 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Xsw4 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Xsw5 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Xsw6 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Xsw7 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Xsw8 swing pbias vdd vss bias_pcell fins=30 res=8.35k
Rswing swing vss {2k*res_scale} $ 150 uA, so the filter is precharged in 12 ns
Nswing_off swing enb vss vss nmos_lvt l=20n nfin=8 $ sinks the leakage of the swing cells at 125 C

* swing filter
* The pole sits at 9 kHz. Rfilter is kept to 3 Mohm, because decks with rshunt=1e9 lower vswing by
* Rfilter/rshunt.
Rfilter swing vswing {3meg*res_scale}
Cfilter vswing vss {6p*cap_scale}
Nfilter_by vswing bypass swing vss nmos_slvt l=20n nfin=32 $ on resistance well under Rswing

* wire loads
Cw_enb enb vss {wire_cap}
Cw_nbias nbias vss {wire_cap}
Cw_pbias pbias vss {wire_cap}
Cw_sense sense vss {wire_cap}
Cw_suen suen vss {wire_cap}
Cw_timer timer vss {wire_cap}
Cw_bypass bypass vss {wire_cap}
Cw_swing swing vss {wire_cap}
Cw_ib_vtoi ib_vtoi vss {wire_cap}
Cw_ib_cp ib_cp vss {wire_cap}
Cw_vswing vswing vss {wire_cap}

.ends bias
