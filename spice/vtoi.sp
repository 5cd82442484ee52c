* tail current and load bias

* copy of ring_tail_unit
.subckt vtoi_tail_unit vdd vtail s
Ntail s vtail src vdd pmos_slvt l=40n nfin=40 $ the ring's tail unit
Rdeg vdd src {2k*res_scale} $ the ring's tail degeneration
Cw_src src vdd {wire_cap}
.ends vtoi_tail_unit

* copy of ring_pair_unit
.subckt vtoi_pair_unit vdd s g d
Npair d g s vdd pmos_slvt l=20n nfin=36 $ the ring's pair unit
.ends vtoi_pair_unit

* copy of ring_load_unit
.subckt vtoi_load_unit d vload vss
Ntri d vload vss vss nmos_slvt l=20n nfin=6 $ the ring's load unit
.ends vtoi_load_unit

* swing amplifier input
.subckt vtoi_amp_input d g s vdd
Ninput d g s vdd pmos_slvt l=40n nfin=12 $ a quarter of a side, long against flicker noise
.ends vtoi_amp_input

* swing amplifier mirror
.subckt vtoi_amp_mirror d g vss
Nmirror d g src vss nmos_slvt l=40n nfin=8 $ half a side
Rdeg src vss {2.5k*res_scale} $ 125 mV, cuts the mirror offset and noise at the input
Cw_src src vss {wire_cap}
.ends vtoi_amp_mirror

.subckt vtoi vdd vss vtune ib vswing vtail vload

* input with degeneration
Nin vtail vtune deg vss nmos_slvt l=40n nfin=2048 $ the first 16-fin input times 128, so the curve keeps its shape
Rdeg deg vss {39.06*res_scale} $ 5 kohm over 128

* tail mirror reference
Ndiode vtail vtail dsrc vdd pmos_slvt l=40n nfin=2560 $ eight ring tails, its noise reaches the five tails at 0.625 times
Rdiode vdd dsrc {31.25*res_scale} $ the tail unit's 2 kohm over 64, so the ratio to every tail unit holds

* floor current
Nib ib ib vdd vdd pmos_lvt l=40n nfin=2 $ takes the 10 uA of the bias sink
Nfloor_p fl ib vdd vdd pmos_lvt l=40n nfin=32 $ 160 uA, charges Cfl within the bypass window
Nfloor_d fl fl vss vss nmos_lvt l=40n nfin=64 $ mirror reference for the sink

* fixed current filter
* The floor and the pre-bias need no bandwidth, so their gates are filtered at 4 kHz, which removes the
* noise of ib and of its mirrors. The filter is bypassed for 160 to 280 ns after ib starts. Decks
* with rshunt=1e9 lower flf by Rfl/rshunt, about 0.6 mV.
Rfl fl flf {2meg*res_scale} $ kept to 2 Mohm for the rshunt decks
Cfl flf vss {20p*cap_scale} $ large, because the resistor's noise on the gates falls only as 1/C
Nfl_by flf bypass fl vss nmos_slvt l=20n nfin=32 $ settles Cfl within the bypass window
Nfloor_s vtail flf vss vss nmos_lvt l=40n nfin=256 $ 640 uA, 80 uA in each tail, keeps the ring running with vtune at 0 V
* Nin always carries 640 uA besides the degeneration current, which keeps it off its knee over the lock range.
Npre deg flf vss vss nmos_lvt l=40n nfin=256 $ 640 uA, sized with the floor for a straight tuning curve

* bypass timer
* alive goes high as soon as ib flows, and idle clears the timer while it is low. The timer charges
* from vdd, not from alive, because loading alive closed a latch through idle that held the timer low
* (no operating point at ff). A rise detector holds the timer while the supply ramps, so the filter
* is bypassed until the supply has stopped and then for about 150 ns.
Nalive alive ib vdd vdd pmos_lvt l=40n nfin=1 $ about 5 uA into Ralive while ib flows
Ralive alive vss {200k*res_scale} $ pulls alive under half the supply within 20 ns once ib stops
Nidle_p idle alive vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nidle_n idle alive vss vss nmos_lvt l=20n nfin=1 $ logic only
Rtimer vdd timer {200k*res_scale} $ with Ctimer, 200 ns
Ctimer timer vss {1p*cap_scale} $ with Rtimer, 200 ns
Ntimer_reset timer idle vss vss nmos_lvt l=20n nfin=1 $ clears the timer once ib stops
Ntimer_rise timer rise vss vss nmos_lvt l=20n nfin=4 $ against Rtimer's 15 times larger pull-up current than in the bias block
Nby_p bypass timer vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nby_n bypass timer vss vss nmos_lvt l=20n nfin=1 $ logic only

* supply rise detector
Crise vdd rise {1p*cap_scale} $ as in the bias block
Rrise rise vss {8meg*res_scale} $ as in the bias block

* replica stage at full scale
* The tail, the on side and its loads are the ring's own units, so the ratio of every ring tail
* to the replica averages over eight units on each side and the loads match unit for unit.
Xrep_tail1 vdd vtail rs vtoi_tail_unit
Xrep_tail2 vdd vtail rs vtoi_tail_unit
Xrep_tail3 vdd vtail rs vtoi_tail_unit
Xrep_tail4 vdd vtail rs vtoi_tail_unit
Xrep_tail5 vdd vtail rs vtoi_tail_unit
Xrep_tail6 vdd vtail rs vtoi_tail_unit
Xrep_tail7 vdd vtail rs vtoi_tail_unit
Xrep_tail8 vdd vtail rs vtoi_tail_unit
Xrep_on1 vdd rs vss rep vtoi_pair_unit
Xrep_on2 vdd rs vss rep vtoi_pair_unit
Xrep_on3 vdd rs vss rep vtoi_pair_unit
Xrep_on4 vdd rs vss rep vtoi_pair_unit
Xrep_cross vdd rs repoff rep vtoi_pair_unit
Rrep rep vss {2k*res_scale} $ the ring's load resistor
Xrep_load1 rep vload vss vtoi_load_unit
Xrep_load2 rep vload vss vtoi_load_unit
Xrep_load3 rep vload vss vtoi_load_unit
Xrep_load4 rep vload vss vtoi_load_unit

* off side of the replica
* It carries almost no current, so one device stands for its four pair units and its
* cross-coupled unit.
Nrep_off repoff vswing rs vdd pmos_slvt l=20n nfin=180 $ five pair units, gate at the high level
Rrep_off repoff vss {2k*res_scale} $ matches Rrep
Nrep_load_off repoff vload vss vss nmos_slvt l=20n nfin=24 $ four load units

* swing amplifier
Namp_tail at ib vdd vdd pmos_lvt l=40n nfin=40 $ 200 uA, for the input's noise and offset
Xamp_rep1 am rep at vdd vtoi_amp_input
Xamp_rep2 am rep at vdd vtoi_amp_input
Xamp_rep3 am rep at vdd vtoi_amp_input
Xamp_rep4 am rep at vdd vtoi_amp_input
Xamp_ref1 vload vswing at vdd vtoi_amp_input
Xamp_ref2 vload vswing at vdd vtoi_amp_input
Xamp_ref3 vload vswing at vdd vtoi_amp_input
Xamp_ref4 vload vswing at vdd vtoi_amp_input
Xamp_mir1 am am vss vtoi_amp_mirror
Xamp_mir2 am am vss vtoi_amp_mirror
Xamp_out1 vload am vss vtoi_amp_mirror
Xamp_out2 vload am vss vtoi_amp_mirror
* Cvload and the load gates set the dominant pole of the swing loop.
Cvload vload vss {400f*cap_scale} $ with 20 fF this amplifier peaked by 14 dB near 13 GHz at ff

Cw_deg deg vss {wire_cap}
Cw_dsrc dsrc vss {wire_cap}
Cw_vtail vtail vss {wire_cap}
Cw_fl fl vss {wire_cap}
Cw_flf flf vss {wire_cap}
Cw_alive alive vss {wire_cap}
Cw_idle idle vss {wire_cap}
Cw_timer timer vss {wire_cap}
Cw_rise rise vss {wire_cap}
Cw_bypass bypass vss {wire_cap}
Cw_ib ib vss {wire_cap}
Cw_rs rs vss {wire_cap}
Cw_rep rep vss {wire_cap}
Cw_repoff repoff vss {wire_cap}
Cw_at at vss {wire_cap}
Cw_am am vss {wire_cap}
Cw_vload vload vss {wire_cap}

.ends vtoi
