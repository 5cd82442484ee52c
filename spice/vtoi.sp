* tail current and load bias

.subckt vtoi vdd vss vtune ib vswing vtail vload

* input with degeneration
Nin vtail vtune deg vss nmos_slvt l=40n nfin=2048 $ the first 16-fin input times 128, so the curve keeps its shape
Rdeg deg vss {39.06*res_scale} $ 5 kohm over 128

* tail mirror reference
Ndiode vtail vtail vdd vdd pmos_slvt l=40n nfin=2560 $ eight ring tails, its noise reaches the five tails at 0.625 times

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
* alive goes high as soon as ib flows, and timer follows it with a 200 ns time constant, so a restart
* of the bias block bypasses the filter again.
Nalive alive ib vdd vdd pmos_lvt l=40n nfin=1 $ about 5 uA into Ralive while ib flows
Ralive alive vss {200k*res_scale} $ pulls alive low within a few ns once ib stops
Rtimer alive timer {200k*res_scale} $ with Ctimer, 200 ns
Ctimer timer vss {1p*cap_scale} $ with Rtimer, 200 ns
Nby_p bypass timer vdd vdd pmos_lvt l=20n nfin=1 $ logic only
Nby_n bypass timer vss vss nmos_lvt l=20n nfin=1 $ logic only

* replica half stage at a quarter of a ring stage
Nrep_tail rs vtail vdd vdd pmos_slvt l=40n nfin=80 $ quarter of a ring tail
Nrep_on rep vss rs vdd pmos_slvt l=20n nfin=36 $ quarter of a pair device, fully on
Nrep_off repoff vswing rs vdd pmos_slvt l=20n nfin=36 $ off side, gate at the high level
Rrep rep vss {8k*res_scale}
Nrep_load rep vload vss vss nmos_slvt l=20n nfin=10 $ quarter of a ring load device
Rrep_off repoff vss {8k*res_scale}
Nrep_load_off repoff vload vss vss nmos_slvt l=20n nfin=10 $ matches the on side

* swing amplifier
Namp_tail at ib vdd vdd pmos_lvt l=40n nfin=8 $ 40 uA, keeps the swing loop near 700 MHz at ss
Namp_rep am rep at vdd pmos_slvt l=40n nfin=4 $ slvt leaves room for the tail with inputs near 0.3 V
Namp_ref vload vswing at vdd pmos_slvt l=40n nfin=4 $ matches Namp_rep
Namp_mir am am vss vss nmos_lvt l=40n nfin=2 $ mirror load
Namp_out vload am vss vss nmos_lvt l=40n nfin=2 $ matches Namp_mir
* Cvload and the load gates set the dominant pole of the swing loop.
Cvload vload vss {20f*cap_scale}

Cw_deg deg vss {wire_cap}
Cw_vtail vtail vss {wire_cap}
Cw_fl fl vss {wire_cap}
Cw_flf flf vss {wire_cap}
Cw_alive alive vss {wire_cap}
Cw_timer timer vss {wire_cap}
Cw_bypass bypass vss {wire_cap}
Cw_ib ib vss {wire_cap}
Cw_rs rs vss {wire_cap}
Cw_rep rep vss {wire_cap}
Cw_repoff repoff vss {wire_cap}
Cw_at at vss {wire_cap}
Cw_am am vss {wire_cap}
Cw_vload vload vss {wire_cap}

.ends vtoi
