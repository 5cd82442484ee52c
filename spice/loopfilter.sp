* loop filter

.subckt loopfilter vctrl vss

* Values sized for K_VCO = 27.3 GHz/V (band 0, tt) at I_cp = 40 uA (code 0), N = 15.
R1 vctrl mid {460*res_scale} $ crossover near 5.1 MHz, closed loop 8 MHz
C1 mid vss {338p*cap_scale} $ zero near 1 MHz with R1
C2 vctrl vss {14.1p*cap_scale} $ pole near 25 MHz with R1

* wire loads
Cw_mid mid vss {wire_cap}

.ends loopfilter
