* cml to cmos buffer

* couple and self-bias one input
.subckt cml2cmos_half vdd vss in out
Cc in gate {10f*cap_scale}
Rf out gate {200k*res_scale}
Np out gate vdd vdd pmos_lvt l=20n nfin=2 $ gain at the trip point against the 10 fF coupling
Nn out gate vss vss nmos_lvt l=20n nfin=2 $ balanced with the pmos for a mid-rail trip point
Cw_gate gate vss {wire_cap}
Cw_out out vss {wire_cap}
.ends

* invert with two 2-fin units
.subckt cml2cmos_inv vdd vss in out
Np1 out in vdd vdd pmos_lvt l=20n nfin=2 $ split in units to average the offset
Np2 out in vdd vdd pmos_lvt l=20n nfin=2 $ split in units to average the offset
Nn1 out in vss vss nmos_lvt l=20n nfin=2 $ split in units to average the offset
Nn2 out in vss vss nmos_lvt l=20n nfin=2 $ split in units to average the offset
Cw_out out vss {wire_cap}
.ends

.subckt cml2cmos vdd vss inp inn out
* couple both inputs
Xhp vdd vss inp a cml2cmos_half
Xhn vdd vss inn b cml2cmos_half

* restore the swing
Xia vdd vss a a2 cml2cmos_inv
Xib vdd vss b b2 cml2cmos_inv

* pull the sides into antiphase
Npx1 b2 a2 vdd vdd pmos_lvt l=20n nfin=1 $ weak, pulls the two sides into antiphase
Nnx1 b2 a2 vss vss nmos_lvt l=20n nfin=1 $ weak, pulls the two sides into antiphase
Npx2 a2 b2 vdd vdd pmos_lvt l=20n nfin=1 $ weak, pulls the two sides into antiphase
Nnx2 a2 b2 vss vss nmos_lvt l=20n nfin=1 $ weak, pulls the two sides into antiphase

* drive the output and load the other side alike
Xo1 vdd vss b2 out cml2cmos_inv
Xo2 vdd vss b2 out cml2cmos_inv
Npd dum a2 vdd vdd pmos_lvt l=20n nfin=8 $ loads the a side like the output driver
Nnd dum a2 vss vss nmos_lvt l=20n nfin=8 $ loads the a side like the output driver

Cw_a a vss {wire_cap}
Cw_b b vss {wire_cap}
Cw_a2 a2 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
* Load the dummy like the output, because a bare 8-fin node stalls the simulator's time step.
Cdum dum vss {2f*cap_scale}
Cw_dum dum vss {wire_cap}
.ends
