* phase-frequency detector

* input buffer, TSPC flop and output drivers of one side
.subckt pfd_side vdd vss clk rst out outb tap

* buffer the input clock
Nbuf1p clkb clk vdd vdd pmos_lvt l=20n nfin=1 $ light load on the 100 ohm source
Nbuf1n clkb clk vss vss nmos_lvt l=20n nfin=1 $ light load on the 100 ohm source
Nbuf2p ck clkb vdd vdd pmos_lvt l=20n nfin=2 $ drives two flop gates
Nbuf2n ck clkb vss vss nmos_lvt l=20n nfin=2 $ drives two flop gates

* precharge a while the clock is low
Npre1 n1 rst vdd vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, doubled
Npre2 a ck n1 vdd pmos_lvt l=20n nfin=2 $ stacked pull-up, doubled
Nclr a rst vss vss nmos_lvt l=20n nfin=1 $ only has to discharge a

* evaluate b on the rising edge
Neval1 b a vdd vdd pmos_lvt l=20n nfin=2 $ sets how fast reset ends the pulse
Neval2 b ck n2 vss nmos_lvt l=20n nfin=2 $ stacked pull-down, doubled
Neval3 n2 a vss vss nmos_lvt l=20n nfin=2 $ stacked pull-down, doubled

* drive the complement output
Ntapp tap b vdd vdd pmos_lvt l=20n nfin=2 $ drives the reset gate and the outb driver
Ntapn tap b vss vss nmos_lvt l=20n nfin=2 $ drives the reset gate and the outb driver

* Split each output driver into three one-fin devices, because they set most of the
* up/dn width mismatch and each instance carries its own threshold offset.
Noutbp1 outb tap vdd vdd pmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutbp2 outb tap vdd vdd pmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutbp3 outb tap vdd vdd pmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutbn1 outb tap vss vss nmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutbn2 outb tap vss vss nmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutbn3 outb tap vss vss nmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire

* Pass b through an always-on transmission gate so that out crosses within 1.5 ps of outb.
Npassn b vdd bpass vss nmos_lvt l=20n nfin=1 $ one fin matches the tap inverter delay
Npassp b vss bpass vdd pmos_lvt l=20n nfin=1 $ one fin matches the tap inverter delay
Noutp1 out bpass vdd vdd pmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutp2 out bpass vdd vdd pmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutp3 out bpass vdd vdd pmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutn1 out bpass vss vss nmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutn2 out bpass vss vss nmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire
Noutn3 out bpass vss vss nmos_lvt l=20n nfin=1 $ one of three, pump switch gates plus wire

* wire loads
Cw_clkb clkb vss {wire_cap}
Cw_ck ck vss {wire_cap}
Cw_n1 n1 vss {wire_cap}
Cw_a a vss {wire_cap}
Cw_b b vss {wire_cap}
Cw_n2 n2 vss {wire_cap}
Cw_bpass bpass vss {wire_cap}
Cw_tap tap vss {wire_cap}
Cw_out out vss {wire_cap}
Cw_outb outb vss {wire_cap}
.ends pfd_side

.subckt pfd vdd vss ref div en up upb dn dnb

* reference and divided sides
Xref vdd vss ref rst up upb uptap pfd_side
Xdiv vdd vss div rst dn dnb dntap pfd_side

* detect the overlap
Nboth1p both uptap vdd vdd pmos_lvt l=20n nfin=1 $ rising edge is not timed
Nboth2p both dntap vdd vdd pmos_lvt l=20n nfin=1 $ rising edge is not timed
Nboth1n both uptap m1 vss nmos_lvt l=20n nfin=3 $ sets the reset pulse, 45 ps at ss
Nboth2n m1 dntap vss vss nmos_lvt l=20n nfin=3 $ sets the reset pulse, 45 ps at ss

* The gate delays alone give the reset pulse, so no delay chain is placed.
* en low holds rst high, which clears both flops and keeps up and dn off.
Nrst1p rst both vdd vdd pmos_lvt l=20n nfin=1 $ sets the reset pulse, 45 ps at ss
Nrst2p rst en vdd vdd pmos_lvt l=20n nfin=1 $ matches Nrst1p
Nrst1n rst both m2 vss nmos_lvt l=20n nfin=3 $ stacked pull-down, ends reset promptly
Nrst2n m2 en vss vss nmos_lvt l=20n nfin=3 $ stacked pull-down, ends reset promptly

* wire loads
Cw_rst rst vss {wire_cap}
Cw_both both vss {wire_cap}
Cw_m1 m1 vss {wire_cap}
Cw_m2 m2 vss {wire_cap}
.ends pfd
