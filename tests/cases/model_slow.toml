# Behavioural model at ss_0v665_125c, from the ring bench runs of commit f4d8749
# (signoff sim signoff/cupll.toml ring --corner ss_0v665_125c, tuning curves and preset levels),
# the pump unit of cupll/loopgain.py, the loop filter of spice/loopfilter.sp at the corner's
# res_scale 1.15 and cap_scale 1.1, and the PFD reset pulse of the blocks guide. The frequency
# at v_mid is a cubic through the six tuning points from v_lo to v_hi.
corner = "ss_0v665_125c"
vdd = 0.665
run = "signoff sim signoff/cupll.toml ring --corner ss_0v665_125c on f4d8749, PUMP_UNIT of cupll/loopgain.py on 7655c10"
levels = [0.2261, 0.2660, 0.3058]
bands = [
    [2.8897e+09, 3.5803e+09, 4.2631e+09],
    [2.3025e+09, 2.8886e+09, 3.4846e+09],
    [1.8257e+09, 2.3027e+09, 2.7941e+09],
    [1.5562e+09, 1.9666e+09, 2.391e+09],
    [1.2489e+09, 1.5791e+09, 1.9201e+09],
    [1.1141e+09, 1.409e+09, 1.7133e+09],
    [9.8404e+08, 1.2445e+09, 1.5127e+09],
    [8.9765e+08, 1.1353e+09, 1.3796e+09],
]
pump_up = [9.264e-05, 0.0001081, 0.0001235, 0.000139, 0.0001544, 0.0001698, 0.0001853, 0.0002007]
pump_down = [9.264e-05, 0.0001081, 0.0001235, 0.000139, 0.0001544, 0.0001698, 0.0001853, 0.0002007]
r1 = 149.5
c1 = 8.8e-10
c2 = 2.97e-11
divider_delay = 60e-12
reset_delay = 4.59e-11

[notes]
pump = "unit 15.44 uA times (6 + code), up and down equal"
divider_delay = "estimate for three TSPC cells and the retiming flop, no recorded figure"
reset_delay = "PFD reset pulse with the clocks aligned, tests/test_pfd.py"
