* beta-multiplier bias

* NMOS unit
.subckt bias_nunit d g vss fins=2 res=116k
Nn d g s vss nmos_slvt l=40n nfin={fins} $ 2 fins at 1.25 uA, 145 mV across the resistor
Rs s vss {res*res_scale}
Cw_s s vss {wire_cap}
.ends bias_nunit

* PMOS unit
.subckt bias_punit d g vdd vss fins=48 res=259k
Np d g s vdd pmos_slvt l=40n nfin={fins} $ 48 fins, far below the 1x device's current density
Rs vdd s {res*res_scale}
Cw_s s vss {wire_cap}
.ends bias_punit

.subckt bias vdd vss en ib_vtoi ib_cp vswing

* enable inverter
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic only

* 1x core device, 9 units
* The long channel puts it near moderate inversion, so its source-gate voltage, which sets the
* complementary current in R2, is large against the 15 mV offsets and falls gently with temperature.
Np1_1 drive core vdd vdd pmos_slvt l=300n nfin=1 $ 0.42 uA each at tt
Np1_2 drive core vdd vdd pmos_slvt l=300n nfin=1
Np1_3 drive core vdd vdd pmos_slvt l=300n nfin=1
Np1_4 drive core vdd vdd pmos_slvt l=300n nfin=1
Np1_5 drive core vdd vdd pmos_slvt l=300n nfin=1
Np1_6 drive core vdd vdd pmos_slvt l=300n nfin=1
Np1_7 drive core vdd vdd pmos_slvt l=300n nfin=1
Np1_8 drive core vdd vdd pmos_slvt l=300n nfin=1
Np1_9 drive core vdd vdd pmos_slvt l=300n nfin=1

* Kx core device, 4 units
* Each unit has 48 fins at l=40n against 1 fin at l=300n, and its resistor takes the difference of
* the two source-gate voltages, about 0.2 V.
Xp2_1 nbias core vdd vss bias_punit
Xp2_2 nbias core vdd vss bias_punit
Xp2_3 nbias core vdd vss bias_punit
Xp2_4 nbias core vdd vss bias_punit

* complementary current
* The followers hold core one source-gate voltage of the 1x device below vdd, and R2 turns that
* voltage into a current that they pass to nbias beside the Kx current.
Npf_1 nbias drive core vdd pmos_slvt l=40n nfin=24 $ wide, so that core stays 64 mV above nbias at tt
Npf_2 nbias drive core vdd pmos_slvt l=40n nfin=24
Npf_3 nbias drive core vdd pmos_slvt l=40n nfin=24
Npf_4 nbias drive core vdd pmos_slvt l=40n nfin=24
R2 vdd core {23.9k*res_scale}

* NMOS mirror
* nbias carries the sum of both currents, 15 uA at tt, so the outputs copy it directly. The 1x side
* takes a quarter.
Xn2_1 nbias nbias vss bias_nunit
Xn2_2 nbias nbias vss bias_nunit
Xn2_3 nbias nbias vss bias_nunit
Xn2_4 nbias nbias vss bias_nunit
Xn2_5 nbias nbias vss bias_nunit
Xn2_6 nbias nbias vss bias_nunit
Xn2_7 nbias nbias vss bias_nunit
Xn2_8 nbias nbias vss bias_nunit
Xn2_9 nbias nbias vss bias_nunit
Xn2_10 nbias nbias vss bias_nunit
Xn2_11 nbias nbias vss bias_nunit
Xn2_12 nbias nbias vss bias_nunit
Xn1_1 drive nbias vss bias_nunit $ three of the twelve, as little as keeps the 1x side's offset small
Xn1_2 drive nbias vss bias_nunit
Xn1_3 drive nbias vss bias_nunit

* start-up
* The kick pulls the followers' gates down while nbias is low.
Nsu_en suen enb vdd vdd pmos_lvt l=20n nfin=1 $ cuts the detector when disabled
Nsu_up sense nbias suen vdd pmos_rvt l=200n nfin=1 $ weak pull-up, held off by nbias once running
Nsu_dn sense nbias vss vss nmos_lvt l=100n nfin=4 $ holds sense within 10 mV of vss once running
Nsu_kick drive sense vss vss nmos_lvt l=200n nfin=1 $ weak, so that every bench finds the operating point
Nsu_off sense enb vss vss nmos_lvt l=20n nfin=1 $ holds the kick off when disabled

* disable clamps
Noff_nbias nbias enb vss vss nmos_lvt l=20n nfin=2 $ outputs stop sinking
Noff_drive drive en vdd vdd pmos_lvt l=20n nfin=2 $ followers and their swing copies off
Noff_core core en vdd vdd pmos_lvt l=20n nfin=2 $ core devices and their copies off despite the followers' leakage at 125 C

* filter bypass timer
* The swing filter holds its node for tens of microseconds, so it is bypassed while en is low, while
* the core is off and while the supply rises, and for about 200 ns after all three end, by which
* time the swing node has settled.
Rtimer en timer {3meg*res_scale} $ with Ctimer, 300 ns
Ctimer timer vss {100f*cap_scale} $ with Rtimer, 300 ns
Ntimer_reset timer enb vss vss nmos_lvt l=20n nfin=1 $ restarts the timer at once
Ntimer_start timer sense vss vss nmos_lvt l=20n nfin=1 $ holds the timer while the kick is on
Ntimer_rise timer rise vss vss nmos_lvt l=20n nfin=1 $ holds the timer while rise is above about 0.2 V
Nby_p bypass timer vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nby_n bypass timer vss vss nmos_lvt l=20n nfin=1 $ logic only

* supply rise detector
* rise carries Crise times the supply's slope into Rrise, so it stays above the timer's hold level for
* ramps faster than about 40 mV/us and decays within 10 us once the supply stops.
Crise vdd rise {1p*cap_scale}
Rrise rise vss {8meg*res_scale}

* outputs, 8 units of 1.25 uA each
* Each unit is a mirror unit, and ib_cp still sinks 95% of ib_vtoi at 0.2 V at ss.
Xvtoi1 ib_vtoi nbias vss bias_nunit
Xvtoi2 ib_vtoi nbias vss bias_nunit
Xvtoi3 ib_vtoi nbias vss bias_nunit
Xvtoi4 ib_vtoi nbias vss bias_nunit
Xvtoi5 ib_vtoi nbias vss bias_nunit
Xvtoi6 ib_vtoi nbias vss bias_nunit
Xvtoi7 ib_vtoi nbias vss bias_nunit
Xvtoi8 ib_vtoi nbias vss bias_nunit
Xpump1 ib_cp nbias vss bias_nunit
Xpump2 ib_cp nbias vss bias_nunit
Xpump3 ib_cp nbias vss bias_nunit
Xpump4 ib_cp nbias vss bias_nunit
Xpump5 ib_cp nbias vss bias_nunit
Xpump6 ib_cp nbias vss bias_nunit
Xpump7 ib_cp nbias vss bias_nunit
Xpump8 ib_cp nbias vss bias_nunit

* swing reference
* Ten times each current flows into Rswing. The Kx copies are Kx units scaled by 40/3, and the
* follower copies are follower devices scaled alike, each with its own share of R2, so they carry
* that multiple of a follower's current at the same source-gate voltage.
Xswp1 swing core vdd vss bias_punit fins=640 res=19.45k
Xswp2 swing core vdd vss bias_punit fins=640 res=19.45k
Xswp3 swing core vdd vss bias_punit fins=640 res=19.45k
Xswc1 swing drive vdd vss bias_punit fins=320 res=7.18k
Xswc2 swing drive vdd vss bias_punit fins=320 res=7.18k
Xswc3 swing drive vdd vss bias_punit fins=320 res=7.18k
Rswing swing vss {2k*res_scale} $ 150 uA, so the filter is precharged with a 15 ns time constant
Nswing_off swing enb vss vss nmos_lvt l=20n nfin=32 $ sinks the leakage of the swing copies at 125 C

* swing filter
* The pole sits at 5.3 kHz, so the resistor's own noise at vswing stays under 1.5 nV/sqrt(Hz) above
* 1 MHz. Rfilter is kept to 4 Mohm, because decks with rshunt=1e9 lower vswing by Rfilter/rshunt.
Rfilter swing vswing {4meg*res_scale}
Cfilter vswing vss {7.5p*cap_scale}
Nfilter_by vswing bypass swing vss nmos_slvt l=20n nfin=32 $ on resistance well under Rswing

* wire loads
Cw_enb enb vss {wire_cap}
Cw_core core vss {wire_cap}
Cw_drive drive vss {wire_cap}
Cw_nbias nbias vss {wire_cap}
Cw_sense sense vss {wire_cap}
Cw_suen suen vss {wire_cap}
Cw_timer timer vss {wire_cap}
Cw_rise rise vss {wire_cap}
Cw_bypass bypass vss {wire_cap}
Cw_swing swing vss {wire_cap}
Cw_ib_vtoi ib_vtoi vss {wire_cap}
Cw_ib_cp ib_cp vss {wire_cap}
Cw_vswing vswing vss {wire_cap}

.ends bias
