* outmux switching testbench
.include $models
.include $spice/outmux.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

* Ramp the supply from 0 V with both dead flags high, because the DC operating
* point of the static latches does not converge at every corner.
Vdd vdd 0 PWL(0 0 0.3n {vdd})
Vss vss 0 0
Vdead_pll dead_pll 0 PWL(0 0 0.3n {vdd} 0.5n {vdd} 0.52n 0)
Vdead_ref dead_ref 0 PWL(0 0 0.3n {vdd} 0.5n {vdd} 0.52n 0)

* PLL clock at 3.75 GHz and reference at 250 MHz, 20 ps edges behind 100 ohm
Vpll pll_source 0 PULSE(0 {vdd} 437p 20p 20p 113.33p 266.67p)
Rpll pll_source clk_pll {100*res_scale}
Cw_clk_pll clk_pll vss {4*wire_cap}
Vref ref_source 0 PULSE(0 {vdd} 0.5n 20p 20p 1.98n 4n)
Rref ref_source clk_ref {100*res_scale}
Cw_clk_ref clk_ref vss {10*wire_cap}

* select the PLL, park, the reference, the PLL again, then park
Vsel_pll sel_pll 0 PWL(0 0 1n 0 1.02n {vdd} 3n {vdd} 3.02n 0 9n 0 9.02n {vdd} 12n {vdd} 12.02n 0)
Vsel_ref sel_ref 0 PWL(0 0 4n 0 4.02n {vdd} 9n {vdd} 9.02n 0)

* mux with its output load
X1 vdd vss clk_pll clk_ref sel_pll sel_ref dead_pll dead_ref clk_out outmux
Cload clk_out vss {20f*cap_scale+10*wire_cap}

.tran 2p 13.5n
.end
