* watch clock divider

* TSPC flop with its inverted output fed back, so out toggles on every rising clk edge. It has no
* reset, so it runs whenever the ring runs, div_rst included.
.subckt watchdiv vdd vss clk out

* pass the fed-back qb while clk is low
Np1 x clk x1 vdd pmos_lvt l=20n nfin=2 $ clocked device next to x to avoid charge sharing
Np2 x1 qb vdd vdd pmos_lvt l=20n nfin=2 $ data pull-up, as in the divider's delay stage
Nn1 x qb vss vss nmos_lvt l=20n nfin=2 $ data pull-down, as in the divider's delay stage

* precharge y while clk is low, evaluate it on the rising edge
Np3 y clk vdd vdd pmos_lvt l=20n nfin=2 $ precharges y while clk is low
Nn3 y x n3 vss nmos_lvt l=20n nfin=3 $ stacked, evaluates within the high phase
Nn4 n3 clk vss vss nmos_lvt l=20n nfin=3 $ stacked with the x device

* qb follows y while clk is high
* qb has no keeper, because with no reset and clk at mid-rail a keeper latch inside the toggle loop
* leaves the operating point without a solution. qb holds its charge through the low phase of the
* slowest ring.
Np5 qb y vdd vdd pmos_lvt l=20n nfin=2 $ pulls qb up when y falls
Nn5 qb y n5 vss nmos_lvt l=20n nfin=3 $ stacked, sized to match the pmos
Nn6 n5 clk vss vss nmos_lvt l=20n nfin=3 $ stacked with the y device

* drive the watch clock
Npo out qb vdd vdd pmos_lvt l=20n nfin=4 $ drives clk_watch across the macro
Nno out qb vss vss nmos_lvt l=20n nfin=4 $ drives clk_watch across the macro

Cw_x x vss {wire_cap}
Cw_x1 x1 vss {wire_cap}
Cw_y y vss {wire_cap}
Cw_n3 n3 vss {wire_cap}
Cw_qb qb vss {wire_cap}
Cw_n5 n5 vss {wire_cap}
Cw_out out vss {wire_cap}
.ends watchdiv
