* cml2cmos input load

* The front end of cml2cmos, drawn flat so the dummy stands alone as a cell. Keep it in step with
* cml2cmos_half and the first cml2cmos_inv of cml2cmos.
.subckt cml2cmos_tap vdd vss inp inn

* couple and self-bias each input
Ccp inp gp {10f*cap_scale}
Rfp ap gp {200k*res_scale}
Npp ap gp vdd vdd pmos_lvt l=20n nfin=2 $ as in cml2cmos_half
Nnp ap gp vss vss nmos_lvt l=20n nfin=2 $ as in cml2cmos_half
Ccn inn gn {10f*cap_scale}
Rfn an gn {200k*res_scale}
Npn an gn vdd vdd pmos_lvt l=20n nfin=2 $ as in cml2cmos_half
Nnn an gn vss vss nmos_lvt l=20n nfin=2 $ as in cml2cmos_half

* second inverters, which load the first ones as in cml2cmos
Npa1 a2 ap vdd vdd pmos_lvt l=20n nfin=2 $ as in cml2cmos_inv
Npa2 a2 ap vdd vdd pmos_lvt l=20n nfin=2 $ as in cml2cmos_inv
Nna1 a2 ap vss vss nmos_lvt l=20n nfin=2 $ as in cml2cmos_inv
Nna2 a2 ap vss vss nmos_lvt l=20n nfin=2 $ as in cml2cmos_inv
Npb1 b2 an vdd vdd pmos_lvt l=20n nfin=2 $ as in cml2cmos_inv
Npb2 b2 an vdd vdd pmos_lvt l=20n nfin=2 $ as in cml2cmos_inv
Nnb1 b2 an vss vss nmos_lvt l=20n nfin=2 $ as in cml2cmos_inv
Nnb2 b2 an vss vss nmos_lvt l=20n nfin=2 $ as in cml2cmos_inv

* wire loads
Cw_gp gp vss {wire_cap}
Cw_gn gn vss {wire_cap}
Cw_ap ap vss {2*wire_cap}
Cw_an an vss {2*wire_cap}
Cw_a2 a2 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
.ends cml2cmos_tap
