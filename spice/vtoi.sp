* tail current and load bias

.subckt vtoi vdd vss vtune ib vswing vtail vload

* input with degeneration
Nin vtail vtune deg vss nmos_slvt l=40n nfin=1024 $ 64 times the first input, at the density that keeps its gm high against Rdeg
Rdeg deg vss {78*res_scale} $ 5 kohm over 64, so the gain from vtune to the tails is unchanged

* tail mirror reference
Ndiode vtail vtail vdd vdd pmos_slvt l=40n nfin=1280 $ four ring tails, so its noise reaches the five tails at 1.25 times and not 80 times

* floor current
Nib ib ib vdd vdd pmos_lvt l=40n nfin=2 $ takes the 10 uA of the bias sink
Nfloor_p fl ib vdd vdd pmos_lvt l=40n nfin=2 $ 10 uA reference for the floor and Npre
Nfloor_d fl fl vss vss nmos_lvt l=40n nfin=4 $ mirror reference for the sink
* The floor and pre-bias are fixed, so their gates are filtered, which removes the noise of ib and of
* its mirrors above 8 kHz. The filter settles in about 20 us after ib starts.
Rfl fl flf {2meg*res_scale}
Cfl flf vss {10p*cap_scale}
Nfloor_s vtail flf vss vss nmos_lvt l=40n nfin=128 $ 320 uA, 80 uA in each tail, keeps the ring running with vtune at 0 V
* Nin always carries 320 uA besides the degeneration current, which keeps it off its knee over the lock range.
Npre deg flf vss vss nmos_lvt l=40n nfin=128 $ 320 uA, sized with the floor for a straight tuning curve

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
Cw_ib ib vss {wire_cap}
Cw_rs rs vss {wire_cap}
Cw_rep rep vss {wire_cap}
Cw_repoff repoff vss {wire_cap}
Cw_at at vss {wire_cap}
Cw_am am vss {wire_cap}
Cw_vload vload vss {wire_cap}

.ends vtoi
