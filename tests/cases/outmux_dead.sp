* outmux dead clock testbench
.include $models
.include $spice/outmux.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

* Ramp the supply from 0 V with both dead flags high, because the DC operating
* point of the static latches does not converge at every corner.
Vdd vdd 0 PWL(0 0 0.3n {vdd})
Vss vss 0 0
Vdead_pll dead_pll 0 PWL(0 0 0.3n {vdd} 0.5n {vdd} 0.52n 0 3n 0 3.02n {vdd})
Vdead_ref dead_ref 0 PWL(0 0 0.3n {vdd} 0.5n {vdd} 0.52n 0 11n 0 11.02n {vdd})

* PLL clock stops low at 1.98 ns and the reference stops high at 9 ns,
* both cut where the clock already sits at that level
Vpll_run pll_run 0 PULSE(0 {vdd} 437p 20p 20p 113.33p 266.67p)
Rpll_run pll_run 0 1k
Bpll pll_source 0 V = v(pll_run) * u(1.98n - time)
Rpll pll_source clk_pll {100*res_scale}
Cw_clk_pll clk_pll vss {4*wire_cap}
Vref_run ref_run 0 PULSE(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref_run ref_run 0 1k
Bref ref_source 0 V = v(ref_run) + ({vdd} - v(ref_run)) * u(time - 9n)
Rref ref_source clk_ref {100*res_scale}
Cw_clk_ref clk_ref vss {10*wire_cap}

* select the PLL, move to the reference once the PLL clock is flagged dead, then park
Vsel_pll sel_pll 0 PWL(0 0 0.6n 0 0.62n {vdd} 3n {vdd} 3.02n 0)
Vsel_ref sel_ref 0 PWL(0 0 3n 0 3.02n {vdd} 11n {vdd} 11.02n 0)

* mux with its output load
X1 vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out outmux
Cload clk_out vss {20f*cap_scale+10*wire_cap}

.tran 2p 12n
.end
