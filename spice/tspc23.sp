* tspc 2/3 divider cell

* sample x on the rising clk edge, reset q low
.subckt tspc23_back vdd vss clk rstb x q qb
Np2 y clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges y while clk is low
Nn2 y x n2 vss nmos_lvt l=20n nfin=3 $ stacked, evaluates within the high phase
Nn2c n2 clk vss vss nmos_lvt l=20n nfin=3 $ stacked with the x device
Np3 qb y vdd vdd pmos_lvt l=20n nfin=2 $ pulls qb up when y falls
Np3r qb rstb vdd vdd pmos_lvt l=20n nfin=2 $ reset must overpower the keeper nmos at ff
Nn3 qb y n3 vss nmos_lvt l=20n nfin=3 $ three-high stack, sized to match the pmos
Nn3c n3 clk n4 vss nmos_lvt l=20n nfin=3 $ three-high stack
Nn3r n4 rstb vss vss nmos_lvt l=20n nfin=3 $ reset cuts the pull-down
Npk qb q vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper, qb floats while clk is low
Nnk qb q vss vss nmos_rvt l=20n nfin=1 $ weak keeper, qb floats while clk is low
Cw_y y vss {wire_cap}
Cw_n2 n2 vss {wire_cap}
Cw_qb qb vss {wire_cap}
Cw_n3 n3 vss {wire_cap}
Cw_n4 n4 vss {wire_cap}
.ends

.subckt tspc23 vdd vss clk rst p modin out modout
* invert reset and gate the modulus
Nprb rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ reset is slow, minimum size
Nnrb rstb rst vss vss nmos_lvt l=20n nfin=1 $ reset is slow, minimum size
Npm1 mcb p vdd vdd pmos_lvt l=20n nfin=1 $ mcb changes once per output cycle
Npm2 mcb modin vdd vdd pmos_lvt l=20n nfin=1 $ mcb changes once per output cycle
Nnm1 mcb p nm vss nmos_lvt l=20n nfin=2 $ stacked pull-down
Nnm2 nm modin vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down

* count in a, next a = not (out or (p and modin and qb))
Npa1 xa clk xa1 vdd pmos_lvt l=20n nfin=3 $ clocked device next to xa to avoid charge sharing
Npa2 xa1 qab vdd vdd pmos_lvt l=20n nfin=3 $ out branch of the pull-up
Npa3 xa2 mcb vdd vdd pmos_lvt l=20n nfin=3 $ swallow branch of the pull-up
Npa4 xa1 qbb xa2 vdd pmos_lvt l=20n nfin=3 $ swallow branch of the pull-up
Nna1 xa qab xa3 vss nmos_lvt l=20n nfin=2 $ stacked pull-down
Nna2 xa3 mcb vss vss nmos_lvt l=20n nfin=2 $ either branch ends the swallow
Nna3 xa3 qbb vss vss nmos_lvt l=20n nfin=2 $ either branch ends the swallow
Xba vdd vss clk rstb xa out qab tspc23_back
Npqa out qab vdd vdd pmos_lvt l=20n nfin=4 $ drives the next cell's clock
Nnqa out qab vss vss nmos_lvt l=20n nfin=4 $ drives the next cell's clock

* delay a into b
Npb1 xb clk xb1 vdd pmos_lvt l=20n nfin=2 $ clocked device next to xb to avoid charge sharing
Npb2 xb1 out vdd vdd pmos_lvt l=20n nfin=2 $ data pull-up
Nnb1 xb out vss vss nmos_lvt l=20n nfin=2 $ data pull-down
Xbb vdd vss clk rstb xb qb qbb tspc23_back
Npqb qb qbb vdd vdd pmos_lvt l=20n nfin=1 $ only drives the keeper
Nnqb qb qbb vss vss nmos_lvt l=20n nfin=1 $ only drives the keeper

* pass the modulus on, next modout = modin and next a
Npo1 xo clk xo1 vdd pmos_lvt l=20n nfin=2 $ clocked device next to xo to avoid charge sharing
Npo2 xo1 modin vdd vdd pmos_lvt l=20n nfin=1 $ modin branch
Npo3 xo1 qab vdd vdd pmos_lvt l=20n nfin=2 $ out branch
Npo4 xo2 mcb vdd vdd pmos_lvt l=20n nfin=2 $ swallow branch
Npo5 xo1 qbb xo2 vdd pmos_lvt l=20n nfin=2 $ swallow branch
Nno1 xo modin xo3 vss nmos_lvt l=20n nfin=3 $ three-high pull-down
Nno2 xo3 qab xo4 vss nmos_lvt l=20n nfin=3 $ three-high pull-down
Nno3 xo4 mcb vss vss nmos_lvt l=20n nfin=3 $ either branch
Nno4 xo4 qbb vss vss nmos_lvt l=20n nfin=3 $ either branch
Xbo vdd vss clk rstb xo modout mob tspc23_back
Npmo modout mob vdd vdd pmos_lvt l=20n nfin=2 $ drives the previous cell's modulus gate
Nnmo modout mob vss vss nmos_lvt l=20n nfin=2 $ drives the previous cell's modulus gate

Cw_rstb rstb vss {wire_cap}
Cw_mcb mcb vss {wire_cap}
Cw_nm nm vss {wire_cap}
Cw_xa xa vss {wire_cap}
Cw_xa1 xa1 vss {wire_cap}
Cw_xa2 xa2 vss {wire_cap}
Cw_xa3 xa3 vss {wire_cap}
Cw_out out vss {wire_cap}
Cw_xb xb vss {wire_cap}
Cw_xb1 xb1 vss {wire_cap}
Cw_qb qb vss {wire_cap}
Cw_xo xo vss {wire_cap}
Cw_xo1 xo1 vss {wire_cap}
Cw_xo2 xo2 vss {wire_cap}
Cw_xo3 xo3 vss {wire_cap}
Cw_xo4 xo4 vss {wire_cap}
Cw_modout modout vss {wire_cap}
.ends
