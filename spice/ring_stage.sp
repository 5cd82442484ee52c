* ring stage

.subckt ring_stage vdd vss inp inn outp outn vtail vload b0 b1 b2

* tail and switching pair
Ntail s vtail vdd vdd pmos_slvt l=40n nfin=320 $ twice the minimum length against flicker noise, 16 times the vtoi diode, wide so vtail stays above 0.4 V
Npair_p outn inp s vdd pmos_slvt l=20n nfin=144 $ pair to tail strength 0.9 in fins/l, near the jitter optimum of the resistor-loaded pair
Npair_n outp inn s vdd pmos_slvt l=20n nfin=144 $ matches Npair_p

* loads
Rload_p outp vss {2k*res_scale}
Rload_n outn vss {2k*res_scale}
Ntri_p outp vload vss vss nmos_slvt l=20n nfin=40 $ carries the tail current above the floor at the swing set by vload
Ntri_n outn vload vss vss nmos_slvt l=20n nfin=40 $ matches Ntri_p

* fixed node capacitance
Cfix_p outp vss {37f*cap_scale}
Cfix_n outn vss {37f*cap_scale}

* band capacitors
C0p outp c0p {10f*cap_scale}
C0n outn c0n {10f*cap_scale}
C1p outp c1p {22f*cap_scale}
C1n outn c1n {22f*cap_scale}
C2p outp c2p {48f*cap_scale}
C2n outn c2n {48f*cap_scale}
Nsw0p c0p b0 vss vss nmos_lvt l=20n nfin=8 $ on resistance times capacitance about 1 ps
Nsw0n c0n b0 vss vss nmos_lvt l=20n nfin=8 $ matches Nsw0p
Nsw1p c1p b1 vss vss nmos_lvt l=20n nfin=18 $ scaled with its capacitor
Nsw1n c1n b1 vss vss nmos_lvt l=20n nfin=18 $ matches Nsw1p
Nsw2p c2p b2 vss vss nmos_lvt l=20n nfin=40 $ scaled with its capacitor
Nsw2n c2n b2 vss vss nmos_lvt l=20n nfin=40 $ matches Nsw2p

Cw_s s vss {wire_cap}
Cw_outp outp vss {wire_cap}
Cw_outn outn vss {wire_cap}
Cw_c0p c0p vss {wire_cap}
Cw_c0n c0n vss {wire_cap}
Cw_c1p c1p vss {wire_cap}
Cw_c1n c1n vss {wire_cap}
Cw_c2p c2p vss {wire_cap}
Cw_c2n c2n vss {wire_cap}

.ends ring_stage
