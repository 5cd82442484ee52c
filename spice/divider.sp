* programmable divider

* retime, next q = o3 or (p2 and mod2), reset low
.subckt divider_retime vdd vss clk rstb o3 p2 mod2 q
Np1 x clk x1 vdd pmos_lvt l=20n nfin=2 $ clocked device next to x to avoid charge sharing
Np2 x1 o3 x2 vdd pmos_lvt l=20n nfin=2 $ o3 branch, in series
Np3 x2 p2 vdd vdd pmos_lvt l=20n nfin=2 $ either of p2 and mod2 low
Np4 x2 mod2 vdd vdd pmos_lvt l=20n nfin=2 $ either of p2 and mod2 low
Nn1 x o3 vss vss nmos_lvt l=20n nfin=1 $ o3 alone pulls down
Nn2 x p2 x3 vss nmos_lvt l=20n nfin=2 $ stacked with mod2
Nn3 x3 mod2 vss vss nmos_lvt l=20n nfin=2 $ stacked with p2
Np5 y clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges y while clk is low
Nn5 y x n5 vss nmos_lvt l=20n nfin=2 $ evaluates within the high phase
Nn6 n5 clk vss vss nmos_lvt l=20n nfin=2 $ stacked with the x device
Np7 qb y vdd vdd pmos_lvt l=20n nfin=2 $ pulls qb up when y falls
Np8 qb rstb vdd vdd pmos_lvt l=20n nfin=2 $ reset must overpower the keeper nmos at ff
Nn7 qb y n7 vss nmos_lvt l=20n nfin=3 $ three-high stack
Nn8 n7 clk n8 vss nmos_lvt l=20n nfin=3 $ three-high stack
Nn9 n8 rstb vss vss nmos_lvt l=20n nfin=3 $ reset cuts the pull-down
Npk qb q vdd vdd pmos_rvt l=20n nfin=1 $ weak keeper, qb floats while clk is low
Nnk qb q vss vss nmos_rvt l=20n nfin=1 $ weak keeper, qb floats while clk is low
Npq q qb vdd vdd pmos_lvt l=20n nfin=4 $ drives clk_div across the macro
Nnq q qb vss vss nmos_lvt l=20n nfin=4 $ drives clk_div across the macro
Cw_x x vss {wire_cap}
Cw_x1 x1 vss {wire_cap}
Cw_x2 x2 vss {wire_cap}
Cw_x3 x3 vss {wire_cap}
Cw_y y vss {wire_cap}
Cw_n5 n5 vss {wire_cap}
Cw_qb qb vss {wire_cap}
Cw_n7 n7 vss {wire_cap}
Cw_n8 n8 vss {wire_cap}
Cw_q q vss {wire_cap}
.ends

.subckt divider vdd vss clk rst p0 p1 p2 clk_div
* chain the three cells
X1 vdd vss clk rst p0 mod2 o1 mod1 tspc23
X2 vdd vss o1 rst p1 mod3 o2 mod2 tspc23
X3 vdd vss o2 rst p2 vdd o3 mod3 tspc23

* retime on the second cell's clock
* For N of 12 and up, mod2 stretches the high phase from a third to nearly half of the period.
Nprb rstb rst vdd vdd pmos_lvt l=20n nfin=1 $ reset is slow, minimum size
Nnrb rstb rst vss vss nmos_lvt l=20n nfin=1 $ reset is slow, minimum size
Xr vdd vss o1 rstb o3 p2 mod2 clk_div divider_retime

Cw_o1 o1 vss {wire_cap}
Cw_o2 o2 vss {wire_cap}
Cw_o3 o3 vss {wire_cap}
Cw_mod1 mod1 vss {wire_cap}
Cw_mod2 mod2 vss {wire_cap}
Cw_mod3 mod3 vss {wire_cap}
Cw_rstb rstb vss {wire_cap}
.ends
