* glitch-free output mux

* select synchroniser of one clock, falling-edge static flop with clear
.subckt outmux_sync vdd vss clk sel other dead en

* gate the select with the other enable
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1 $ static select, not timed
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1 $ static select, not timed
Nd1p dmid selb vdd vdd pmos_lvt l=20n nfin=1 $ stacked pull-up of NOR, not timed
Nd2p d other dmid vdd pmos_lvt l=20n nfin=1 $ stacked pull-up of NOR, not timed
Nd1n d selb vss vss nmos_lvt l=20n nfin=1 $ not timed
Nd2n d other vss vss nmos_lvt l=20n nfin=1 $ not timed

* invert the clear for the master latch
Ndbp deadb dead vdd vdd pmos_lvt l=20n nfin=1 $ static flag, not timed
Ndbn deadb dead vss vss nmos_lvt l=20n nfin=1 $ static flag, not timed

* invert the clock locally
Nckp clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ drives four clocked gates
Nckn clkb clk vss vss nmos_lvt l=20n nfin=2 $ drives four clocked gates

* master latch, open while the clock is high
Nm1n d clk m vss nmos_lvt l=20n nfin=1 $ minimum pass gate keeps the clock load low
Nm1p d clkb m vdd pmos_lvt l=20n nfin=1 $ minimum pass gate keeps the clock load low
Nm2p mb m vdd vdd pmos_lvt l=20n nfin=1 $ NAND pull-up
Nm3p mb deadb vdd vdd pmos_lvt l=20n nfin=1 $ clear pull-up
Nm2n mb m mmid vss nmos_lvt l=20n nfin=2 $ NAND stacked pull-down, doubled
Nm3n mmid deadb vss vss nmos_lvt l=20n nfin=2 $ NAND stacked pull-down, doubled
Nm4p mk1 mb vdd vdd pmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state
Nm5p m clk mk1 vdd pmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state
Nm5n m clkb mk2 vss nmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state
Nm4n mk2 mb vss vss nmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state

* slave latch, open while the clock is low
Ns1n mb clkb s vss nmos_lvt l=20n nfin=1 $ minimum pass gate keeps the clock load low
Ns1p mb clk s vdd pmos_lvt l=20n nfin=1 $ minimum pass gate keeps the clock load low
Ns2p smid s vdd vdd pmos_lvt l=20n nfin=2 $ NOR stacked pull-up, doubled
Ns3p en dead smid vdd pmos_lvt l=20n nfin=2 $ NOR stacked pull-up, doubled
Ns2n en s vss vss nmos_lvt l=20n nfin=1 $ NOR pull-down
Ns3n en dead vss vss nmos_lvt l=20n nfin=1 $ clear pull-down
Ns4p sk1 en vdd vdd pmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state
Ns5p s clkb sk1 vdd pmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state
Ns5n s clk sk2 vss nmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state
Ns4n sk2 en vss vss nmos_lvt l=20n nfin=1 $ clocked feedback, only holds the state

* wire loads
Cw_selb selb vss {wire_cap}
Cw_dmid dmid vss {wire_cap}
Cw_d d vss {wire_cap}
Cw_deadb deadb vss {wire_cap}
Cw_clkb clkb vss {wire_cap}
Cw_m m vss {wire_cap}
Cw_mmid mmid vss {wire_cap}
Cw_mb mb vss {wire_cap}
Cw_mk1 mk1 vss {wire_cap}
Cw_mk2 mk2 vss {wire_cap}
Cw_s s vss {wire_cap}
Cw_smid smid vss {wire_cap}
Cw_en en vss {wire_cap}
Cw_sk1 sk1 vss {wire_cap}
Cw_sk2 sk2 vss {wire_cap}
.ends outmux_sync

.subckt outmux vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out

* synchronise the selects
Xsync_pll vdd vss clk_pll sel_pll en_ref dead_pll en_pll outmux_sync
Xsync_ref vdd vss clk_ref sel_ref en_pll dead_ref en_ref outmux_sync

* gate the PLL clock
Ngp1p gate_pll clk_pll vdd vdd pmos_lvt l=20n nfin=2 $ sets the clk_out fall
Ngp2p gate_pll en_pll vdd vdd pmos_lvt l=20n nfin=2 $ matches Ngp1p
Ngp1n gate_pll clk_pll gp vss nmos_lvt l=20n nfin=4 $ stacked, sets the clk_out rise
Ngp2n gp en_pll vss vss nmos_lvt l=20n nfin=4 $ stacked, sets the clk_out rise

* gate the reference clock
Ngr1p gate_ref clk_ref vdd vdd pmos_lvt l=20n nfin=2 $ same as the PLL side
Ngr2p gate_ref en_ref vdd vdd pmos_lvt l=20n nfin=2 $ same as the PLL side
Ngr1n gate_ref clk_ref gr vss nmos_lvt l=20n nfin=4 $ same as the PLL side
Ngr2n gr en_ref vss vss nmos_lvt l=20n nfin=4 $ same as the PLL side

* merge the gated clocks
Nor1p merged gate_pll vdd vdd pmos_lvt l=20n nfin=4 $ sets the clk_out rise
Nor2p merged gate_ref vdd vdd pmos_lvt l=20n nfin=4 $ sets the clk_out rise
Nor1n merged gate_pll om vss nmos_lvt l=20n nfin=4 $ stacked, sets the clk_out fall
Nor2n om gate_ref vss vss nmos_lvt l=20n nfin=4 $ stacked, sets the clk_out fall

* drive 20 fF
Ndr1p drive merged vdd vdd pmos_lvt l=20n nfin=6 $ taper of about three into the last stage
Ndr1n drive merged vss vss nmos_lvt l=20n nfin=6 $ taper of about three into the last stage
Ndr2p clk_out drive vdd vdd pmos_lvt l=20n nfin=18 $ 20 fF load, 19 ps rise at tt
Ndr2n clk_out drive vss vss nmos_lvt l=20n nfin=22 $ wider than Ndr2p to centre the duty cycle over corners

* wire loads
Cw_gate_pll gate_pll vss {wire_cap}
Cw_gp gp vss {wire_cap}
Cw_gate_ref gate_ref vss {wire_cap}
Cw_gr gr vss {wire_cap}
Cw_merged merged vss {wire_cap}
Cw_om om vss {wire_cap}
Cw_drive drive vss {wire_cap}
Cw_clk_out clk_out vss {wire_cap}
.ends outmux
