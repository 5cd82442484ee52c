* loop filter

.subckt loopfilter vctrl vss

R1 vctrl mid {130*res_scale} $ 35 Hz/sqrt(Hz) of white FM at 3.75 GHz, the pump current sets the gain
C1 mid vss {800p*cap_scale} $ zero near 1.5 MHz, the least C1 that keeps 60 deg at every N and corner
C2 vctrl vss {27p*cap_scale} $ pole near 47 MHz, about nine times the crossover

* wire loads
Cw_mid mid vss {wire_cap}

.ends loopfilter
