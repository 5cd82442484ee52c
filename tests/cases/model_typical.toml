# Behavioural model at tt_0v70_25c, from the ring bench runs of commit f4d8749
# (signoff sim signoff/cupll.toml ring --corner tt_0v70_25c, tuning curves and preset levels),
# the pump unit of cupll/loopgain.py, the loop filter of spice/loopfilter.sp at the corner's
# res_scale 1.0 and cap_scale 1.0, and the PFD reset pulse of the blocks guide. The frequency
# at v_mid is a cubic through the six tuning points from v_lo to v_hi.
corner = "tt_0v70_25c"
vdd = 0.7
run = "signoff sim signoff/cupll.toml ring --corner tt_0v70_25c on f4d8749, PUMP_UNIT of cupll/loopgain.py on 7655c10"
levels = [0.2538, 0.2933, 0.3327]
bands = [
    [3.4347e+09, 4.5135e+09, 5.5667e+09],
    [2.7463e+09, 3.6602e+09, 4.5751e+09],
    [2.1808e+09, 2.9238e+09, 3.677e+09],
    [1.8607e+09, 2.5002e+09, 3.1517e+09],
    [1.4942e+09, 2.0094e+09, 2.5348e+09],
    [1.3337e+09, 1.7945e+09, 2.2647e+09],
    [1.1784e+09, 1.5859e+09, 2.0016e+09],
    [1.0753e+09, 1.4475e+09, 1.8271e+09],
]
pump_up = [0.0001077, 0.0001256, 0.0001436, 0.0001615, 0.0001795, 0.0001975, 0.0002154, 0.0002333]
pump_down = [0.0001077, 0.0001256, 0.0001436, 0.0001615, 0.0001795, 0.0001975, 0.0002154, 0.0002333]
r1 = 130
c1 = 8e-10
c2 = 2.7e-11
divider_delay = 60e-12
reset_delay = 3.39e-11

[notes]
pump = "unit 17.95 uA times (6 + code), up and down equal"
divider_delay = "estimate for three TSPC cells and the retiming flop, no recorded figure"
reset_delay = "PFD reset pulse with the clocks aligned, tests/test_pfd.py"
