* beta multiplier bias

.subckt bias vdd vss en ib_vtoi ib_pre ib_cp vswing

* enable inverter
Nen_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nen_n enb en vss vss nmos_lvt l=20n nfin=1 $ logic only

* core
N1 nbias nbias vss vss nmos_lvt l=100n nfin=16 $ weak inversion at 10 uA, low vdsat for the mirrors
N2 pgate nbias src vss nmos_lvt l=100n nfin=128 $ 8 times N1 sets delta vgs
Rcore src vss {7.3k*res_scale} $ sets 10 uA at tt
Np1 nbias pgate vdd vdd pmos_lvt l=100n nfin=8 $ long l against supply pushing
Np2 pgate pgate vdd vdd pmos_lvt l=100n nfin=8 $ matches Np1

* start-up
Nsu_en suen enb vdd vdd pmos_lvt l=20n nfin=1 $ cuts the detector when disabled
Nsu_up sense nbias suen vdd pmos_rvt l=200n nfin=1 $ weak pull-up, well under 1 uA once running
Nsu_dn sense nbias vss vss nmos_lvt l=100n nfin=8 $ half of N1 overcomes the pull-up once running
Nsu_kick pgate sense vss vss nmos_lvt l=20n nfin=1 $ pulls pgate down while the core is off
Nsu_off sense enb vss vss nmos_lvt l=20n nfin=1 $ holds the kick off when disabled

* disable clamps
Noff_n nbias enb vss vss nmos_lvt l=20n nfin=2 $ outputs stop sinking
Noff_p pgate en vdd vdd pmos_lvt l=20n nfin=2 $ pmos mirrors off

* output mirrors
Nout_vtoi ib_vtoi nbias vss vss nmos_lvt l=100n nfin=16 $ copies N1
Nout_pre ib_pre nbias vss vss nmos_lvt l=100n nfin=16 $ copies N1
Nout_cp ib_cp nbias vss vss nmos_lvt l=100n nfin=16 $ copies N1

* swing reference
Np3 vswing pgate vdd vdd pmos_lvt l=100n nfin=8 $ copies Np2
Rswing vswing vss {30k*res_scale} $ 0.3 V at 10 uA

* wire loads
Cw_enb enb vss {wire_cap}
Cw_nbias nbias vss {wire_cap}
Cw_pgate pgate vss {wire_cap}
Cw_src src vss {wire_cap}
Cw_sense sense vss {wire_cap}
Cw_suen suen vss {wire_cap}
Cw_ib_vtoi ib_vtoi vss {wire_cap}
Cw_ib_pre ib_pre vss {wire_cap}
Cw_ib_cp ib_cp vss {wire_cap}
Cw_vswing vswing vss {wire_cap}

.ends bias
