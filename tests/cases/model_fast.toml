# Behavioural model at ff_0v735_m40c, from the ring bench runs of commit f4d8749
# (signoff sim signoff/cupll.toml ring --corner ff_0v735_m40c, tuning curves and preset levels),
# the pump unit of cupll/loopgain.py, the loop filter of spice/loopfilter.sp at the corner's
# res_scale 0.85 and cap_scale 0.9, and the PFD reset pulse of the blocks guide. The frequency
# at v_mid is a cubic through the six tuning points from v_lo to v_hi.
corner = "ff_0v735_m40c"
vdd = 0.735
run = "signoff sim signoff/cupll.toml ring --corner ff_0v735_m40c on f4d8749, PUMP_UNIT of cupll/loopgain.py on 7655c10"
levels = [0.2698, 0.3092, 0.3486]
bands = [
    [4.4058e+09, 5.9899e+09, 7.5061e+09],
    [3.5678e+09, 4.9302e+09, 6.2695e+09],
    [2.8565e+09, 3.9741e+09, 5.0883e+09],
    [2.4482e+09, 3.4152e+09, 4.3852e+09],
    [1.9732e+09, 2.7549e+09, 3.5413e+09],
    [1.7653e+09, 2.4669e+09, 3.1742e+09],
    [1.5622e+09, 2.1836e+09, 2.8107e+09],
    [1.4272e+09, 1.9953e+09, 2.5689e+09],
]
pump_up = [0.0001268, 0.0001479, 0.000169, 0.0001902, 0.0002113, 0.0002324, 0.0002536, 0.0002747]
pump_down = [0.0001268, 0.0001479, 0.000169, 0.0001902, 0.0002113, 0.0002324, 0.0002536, 0.0002747]
r1 = 110.5
c1 = 7.2e-10
c2 = 2.43e-11
divider_delay = 60e-12
reset_delay = 2.62e-11

[notes]
pump = "unit 21.13 uA times (6 + code), up and down equal"
divider_delay = "estimate for three TSPC cells and the retiming flop, no recorded figure"
reset_delay = "PFD reset pulse with the clocks aligned, tests/test_pfd.py"
