* ring stage

* mirror the vtoi diode
* The source resistor cuts the unit's threshold offset and its noise in the current, and the
* vtoi diode and replica tail units carry the same degeneration.
.subckt ring_tail_unit vdd vtail s
Ntail s vtail src vdd pmos_slvt l=40n nfin=40 $ eighth of a tail, twice the minimum length against flicker noise, a 64th of the vtoi diode
Rdeg vdd src {2k*res_scale} $ 90 to 100 mV at 3.75 GHz, what the tail can spare at 0.665 V
Cw_src src vdd {wire_cap}
.ends ring_tail_unit

* switch a quarter of a side
.subckt ring_pair_unit vdd s g d
Npair d g s vdd pmos_slvt l=20n nfin=36 $ quarter of a pair side
.ends ring_pair_unit

* load in triode
.subckt ring_load_unit d vload vss
Ntri d vload vss vss nmos_slvt l=20n nfin=6 $ quarter of a load, the size of the replica load in vtoi
.ends ring_load_unit

.subckt ring_stage vdd vss inp inn outp outn vtail vload b0 b1 b2

* share the tail among eight units
* The 15 mV offsets are per device, so the stage current spreads as one unit's over the square root of eight.
Xtail1 vdd vtail s ring_tail_unit
Xtail2 vdd vtail s ring_tail_unit
Xtail3 vdd vtail s ring_tail_unit
Xtail4 vdd vtail s ring_tail_unit
Xtail5 vdd vtail s ring_tail_unit
Xtail6 vdd vtail s ring_tail_unit
Xtail7 vdd vtail s ring_tail_unit
Xtail8 vdd vtail s ring_tail_unit

* switch with four units a side
* 144 fins at l = 20 nm a side keep the pair to tail strength at 0.9 in fins/l.
Xpair_p1 vdd s inp outn ring_pair_unit
Xpair_p2 vdd s inp outn ring_pair_unit
Xpair_p3 vdd s inp outn ring_pair_unit
Xpair_p4 vdd s inp outn ring_pair_unit
Xpair_n1 vdd s inn outp ring_pair_unit
Xpair_n2 vdd s inn outp ring_pair_unit
Xpair_n3 vdd s inn outp ring_pair_unit
Xpair_n4 vdd s inn outp ring_pair_unit

* cross-couple one unit a side
* It shares the tail, so a switched stage still sends the whole tail current to its high side and
* the replica level holds. Near balance it adds gain against the loads.
Xcross_p vdd s outn outp ring_pair_unit
Xcross_n vdd s outp outn ring_pair_unit

* load each side with a resistor and four triode units
Rload_p outp vss {2k*res_scale}
Rload_n outn vss {2k*res_scale}
Xload_p1 outp vload vss ring_load_unit
Xload_p2 outp vload vss ring_load_unit
Xload_p3 outp vload vss ring_load_unit
Xload_p4 outp vload vss ring_load_unit
Xload_n1 outn vload vss ring_load_unit
Xload_n2 outn vload vss ring_load_unit
Xload_n3 outn vload vss ring_load_unit
Xload_n4 outn vload vss ring_load_unit

* set the band 0 capacitance
* 18 fF leaves band 0 at v_hi at ss room for the spread under mismatch, and band 7 at ff keeps
* its margin under 2 GHz.
Cfix_p outp vss {18f*cap_scale}
Cfix_n outn vss {18f*cap_scale}

* switch in the band capacitors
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

* add wire loads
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
