* tuning presets and vctrl precharge

* degenerated PMOS source unit
.subckt preset_source vdd gate drain
Np drain gate source vdd pmos_slvt l=100n nfin=2 $ 1.26 uA in weak inversion, slvt leaves ib_pre its headroom under the drop below
Rs vdd source {112k*res_scale} $ 140 mV, which cuts the current error of the unit's offset by a third against 70 mV
Cw_source source vdd {wire_cap}
.ends preset_source

* the same at 16 times the current
.subckt preset_source16 vdd gate drain
Np drain gate source vdd pmos_slvt l=100n nfin=32 $ density of preset_source
Rs vdd source {7k*res_scale} $ as in preset_source
Cw_source source vdd {wire_cap}
.ends preset_source16

.subckt preset vdd vss ib vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune

* bias input, 16 units for the 20 uA sink
Xib1 vdd ib ib preset_source
Xib2 vdd ib ib preset_source
Xib3 vdd ib ib preset_source
Xib4 vdd ib ib preset_source
Xib5 vdd ib ib preset_source
Xib6 vdd ib ib preset_source
Xib7 vdd ib ib preset_source
Xib8 vdd ib ib preset_source
Xib9 vdd ib ib preset_source
Xib10 vdd ib ib preset_source
Xib11 vdd ib ib preset_source
Xib12 vdd ib ib preset_source
Xib13 vdd ib ib preset_source
Xib14 vdd ib ib preset_source
Xib15 vdd ib ib preset_source
Xib16 vdd ib ib preset_source

* string current, 40 ib from 20 units of 32 fins
* The string runs at 16 times the current of the levels alone, so that it recharges vtune within a
* few ns of a select change.
Xtop1 vdd ib vhi preset_source16
Xtop2 vdd ib vhi preset_source16
Xtop3 vdd ib vhi preset_source16
Xtop4 vdd ib vhi preset_source16
Xtop5 vdd ib vhi preset_source16
Xtop6 vdd ib vhi preset_source16
Xtop7 vdd ib vhi preset_source16
Xtop8 vdd ib vhi preset_source16
Xtop9 vdd ib vhi preset_source16
Xtop10 vdd ib vhi preset_source16
Xtop11 vdd ib vhi preset_source16
Xtop12 vdd ib vhi preset_source16
Xtop13 vdd ib vhi preset_source16
Xtop14 vdd ib vhi preset_source16
Xtop15 vdd ib vhi preset_source16
Xtop16 vdd ib vhi preset_source16
Xtop17 vdd ib vhi preset_source16
Xtop18 vdd ib vhi preset_source16
Xtop19 vdd ib vhi preset_source16
Xtop20 vdd ib vhi preset_source16

* preset string, dV = 8k * ib
Rhi vhi vmid {100*res_scale}
Rlo vmid vlo {100*res_scale}

* V-to-I input replica
* 1024 fins of the V-to-I's input device at 40 ib, split into 16 units. v_lo is where the V-to-I's
* source node reaches 64 ib * R_deg. The source resistor is 64 ib * R_deg / 40 ib
* (1.6 * 110 ohm), so that no second current has to be injected.
Nrep1 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep2 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep3 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep4 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep5 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep6 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep7 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep8 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep9 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep10 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep11 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep12 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep13 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep14 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep15 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Nrep16 vlo vlo deg vss nmos_slvt l=40n nfin=64 $ one of 16 units
Rdeg deg vss {176*res_scale}
* The V-to-I input loads vtune with about a picofarad. The string caps take its charge on a select
* change, so that v_mid, the precharge target, moves by less than 2 mV.
Chi vhi vss {640f*cap_scale} $ 1.8 mV dip of v_mid at ff against a 1% band
Cmid vmid vss {640f*cap_scale} $ as Chi
Clo vlo vss {640f*cap_scale} $ as Chi

* select inverters
Nlo_p lob sel_lo vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nlo_n lob sel_lo vss vss nmos_lvt l=20n nfin=1 $ logic only
Nmid_p midb sel_mid vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nmid_n midb sel_mid vss vss nmos_lvt l=20n nfin=1 $ logic only
Nhi_p hib sel_hi vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nhi_n hib sel_hi vss vss nmos_lvt l=20n nfin=1 $ logic only
Nloop_p loopb sel_loop vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nloop_n loopb sel_loop vss vss nmos_lvt l=20n nfin=1 $ logic only
Npre_p preb pre_en vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Npre_n preb pre_en vss vss nmos_lvt l=20n nfin=1 $ logic only

* vtune selects
Nslo_n vtune sel_lo vlo vss nmos_rvt l=20n nfin=8 $ settles vtune in 2.5 ns at ss, rvt keeps the idle leakage under 0.5 nA
Nslo_p vtune lob vlo vdd pmos_rvt l=20n nfin=8 $ matches the nmos
Nsmid_n vtune sel_mid vmid vss nmos_rvt l=20n nfin=8 $ as the lo switch
Nsmid_p vtune midb vmid vdd pmos_rvt l=20n nfin=8 $ as the lo switch
Nshi_n vtune sel_hi vhi vss nmos_rvt l=20n nfin=8 $ as the lo switch
Nshi_p vtune hib vhi vdd pmos_rvt l=20n nfin=8 $ as the lo switch
* The loop gate carries no current, but its on resistance lies in series with vctrl and its thermal
* noise reaches vtune unfiltered, so it is far wider than its load needs.
Nsloop_n vtune sel_loop vctrl vss nmos_lvt l=20n nfin=256 $ low on resistance against its noise
Nsloop_p vtune loopb vctrl vdd pmos_lvt l=20n nfin=256 $ full gate, vctrl spans 0.15 to 0.6 V

* buffer bias, off without pre_en
Nbref_p bref ib bref_source vdd pmos_slvt l=100n nfin=8 $ four source units in one, 5 uA, needs no matching
Rbref vdd bref_source {28k*res_scale}
Nbref_s nb preb bref vdd pmos_lvt l=20n nfin=2 $ cuts the reference when idle
Nbref_d nb nb vss vss nmos_lvt l=100n nfin=8 $ 5 uA, twice over into the 16-fin tails
Nnb_off nb preb vss vss nmos_lvt l=20n nfin=1 $ defines nb when idle, for the operating point at -40 C
Nbpass nbb pre_en nb vss nmos_lvt l=20n nfin=1 $ passes the bias when enabled
Nbclamp nbb preb vss vss nmos_lvt l=20n nfin=1 $ holds tails and sinks off when idle

* buffer first stage
Ntail tail nbb vss vss nmos_lvt l=100n nfin=16 $ 10 uA
Nin_fb1 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_fb2 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_fb3 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_fb4 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_fb5 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_fb6 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_fb7 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_fb8 xd vctrl tail vss nmos_slvt l=100n nfin=1 $ eight units a side average the pair's offset
Nin_ref1 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb1
Nin_ref2 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb2
Nin_ref3 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb3
Nin_ref4 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb4
Nin_ref5 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb5
Nin_ref6 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb6
Nin_ref7 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb7
Nin_ref8 x1 vmid tail vss nmos_slvt l=100n nfin=1 $ matches Nin_fb8
Nld_d1 xd xd vdd vdd pmos_lvt l=40n nfin=2 $ mirror load in weak inversion, four units a side
Nld_d2 xd xd vdd vdd pmos_lvt l=40n nfin=2 $ mirror load in weak inversion, four units a side
Nld_d3 xd xd vdd vdd pmos_lvt l=40n nfin=2 $ mirror load in weak inversion, four units a side
Nld_d4 xd xd vdd vdd pmos_lvt l=40n nfin=2 $ mirror load in weak inversion, four units a side
Nld_o1 x1 xd vdd vdd pmos_lvt l=40n nfin=2 $ matches Nld_d1
Nld_o2 x1 xd vdd vdd pmos_lvt l=40n nfin=2 $ matches Nld_d2
Nld_o3 x1 xd vdd vdd pmos_lvt l=40n nfin=2 $ matches Nld_d3
Nld_o4 x1 xd vdd vdd pmos_lvt l=40n nfin=2 $ matches Nld_d4

* idle clamps
Nx1_off x1 pre_en vdd vdd pmos_lvt l=20n nfin=1 $ turns the output stage off
Nxd_off xd pre_en vdd vdd pmos_lvt l=20n nfin=1 $ no floating node at -40 C
Ntail_off tail pre_en vdd vdd pmos_lvt l=20n nfin=1 $ turns the input pair off

* buffer output stage
Nout_p pout x1 vdd vdd pmos_lvt l=40n nfin=64 $ load's current density at 40 uA
Nout_n pout nbb vss vss nmos_lvt l=100n nfin=64 $ 40 uA sink
Rz x1 zc {2k*res_scale} $ moves the Miller zero into the left half plane
Cc zc pout {200f*cap_scale} $ Miller compensation against the filter's C2

* pull-down path
* The output PMOS only sources, and the 40 uA sink alone took microseconds to bring vctrl down.
* When vctrl lies above v_mid, x1 rises above xq, the gate of a replica of the output PMOS at its
* quiescent density. The pair then steers its tail into pa, and whatever exceeds 6.25 uA is mirrored
* 360 times onto pout. At balance the pair splits 5 to 5 uA and the path is off.
Nq xq xq vdd vdd pmos_lvt l=40n nfin=8 $ an eighth of Nout_p at 5 uA
Nq_s xq nbb vss vss nmos_lvt l=100n nfin=8 $ 5 uA
Natail atail nbb vss vss nmos_lvt l=100n nfin=16 $ 10 uA
Nax pa x1 atail vss nmos_lvt l=40n nfin=2 $ lvt, inputs sit 0.3 to 0.5 V
Naq vdd xq atail vss nmos_lvt l=40n nfin=2 $ matches Nax
Npa pa pa vdd vdd pmos_lvt l=40n nfin=2 $ mirror of the steered current
Npm z pa vdd vdd pmos_lvt l=40n nfin=2 $ matches Npa
Nthresh z nbb vss vss nmos_lvt l=100n nfin=10 $ 6.25 uA, half the tail plus a dead zone
Nzd z z vss vss nmos_lvt l=40n nfin=2 $ takes the excess
Npull pout z vss vss nmos_lvt l=40n nfin=720 $ 360 times Nzd, about 1.3 mA at full steering for the 0.8 nF filter
Nz_off z preb vss vss nmos_lvt l=20n nfin=1 $ holds the pull-down off when idle
Npa_off pa pre_en vdd vdd pmos_lvt l=20n nfin=1 $ no floating node at -40 C
Nxq_off xq pre_en vdd vdd pmos_lvt l=20n nfin=1 $ no floating node at -40 C
Natail_off atail pre_en vdd vdd pmos_lvt l=20n nfin=1 $ no floating node at -40 C

* precharge switch
* While idle, pout is parked at v_mid, so both switch devices see a reverse gate bias and little
* drain voltage over the lock range. The string's levels are not used while pre_en is low.
Nsw vctrl preb pout vdd pmos_rvt l=20n nfin=64 $ carries the filter's charging current near v_mid
Nsw_n vctrl pre_en pout vss nmos_rvt l=20n nfin=16 $ completes the gate below the PMOS threshold at ff
Npark pout preb vmid vss nmos_lvt l=20n nfin=1 $ parks pout at v_mid when idle

* wire loads
Cw_ib ib vss {wire_cap}
Cw_vhi vhi vss {wire_cap}
Cw_vmid vmid vss {wire_cap}
Cw_vlo vlo vss {wire_cap}
Cw_deg deg vss {wire_cap}
Cw_lob lob vss {wire_cap}
Cw_midb midb vss {wire_cap}
Cw_hib hib vss {wire_cap}
Cw_loopb loopb vss {wire_cap}
Cw_preb preb vss {wire_cap}
Cw_vtune vtune vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}
Cw_bref bref vss {wire_cap}
Cw_bref_source bref_source vss {wire_cap}
Cw_nb nb vss {wire_cap}
Cw_nbb nbb vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_xd xd vss {wire_cap}
Cw_x1 x1 vss {wire_cap}
Cw_zc zc vss {wire_cap}
Cw_pout pout vss {wire_cap}
Cw_xq xq vss {wire_cap}
Cw_atail atail vss {wire_cap}
Cw_pa pa vss {wire_cap}
Cw_z z vss {wire_cap}

.ends preset
