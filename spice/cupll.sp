* cupll top

.subckt cupll vdd vss ref_clk bias_en band0 band1 band2 code0 code1 code2 cp_en
+ sel_lo sel_mid sel_hi sel_loop pre_en div_rst p0 p1 p2 sel_pll sel_ref dead_pll dead_ref
+ clk_div clk_out dn clk_watch

* bias and tuning
xbias vdd vss bias_en ib_vtoi ib_cp vswing bias
xpreset vdd vss ib_pre vctrl sel_lo sel_mid sel_hi sel_loop pre_en vtune preset
xvtoi vdd vss vtune ib_vtoi vswing vtail vload vtoi

* oscillator and taps
xring vdd vss vtail vload band0 band1 band2 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring
xtap2 vdd vss o2p o2n cml2cmos_tap
xtap4 vdd vss o4p o4n cml2cmos_tap
xbufout vdd vss o3p o3n clk_pll cml2cmos
xbufdiv vdd vss o5p o5n clk_ring cml2cmos

* watch clock
* Stage 1 has a buffer of its own in place of a dummy tap. It loads the stage as the tap did, and
* clk_ring keeps the divider's load alone.
xbufwatch vdd vss o1p o1n clk_tap1 cml2cmos
xwatch vdd vss clk_tap1 clk_watch watchdiv

* feedback
xdiv vdd vss clk_ring div_rst p0 p1 p2 clk_div divider
xpfd vdd vss ref_clk clk_div cp_en up upb dn dnb pfd
xcp vdd vss up upb dn dnb code0 code1 code2 cp_en ib_cp vctrl ib_pre chargepump
xfilter vctrl vss loopfilter

* output
xmux vdd vss clk_pll ref_clk sel_pll sel_ref dead_pll dead_ref clk_out outmux

* wire loads between blocks
cw_ib_vtoi ib_vtoi vss {4*wire_cap}
cw_ib_pre ib_pre vss {4*wire_cap}
cw_ib_cp ib_cp vss {4*wire_cap}
cw_vswing vswing vss {4*wire_cap}
cw_vtune vtune vss {4*wire_cap}
cw_vctrl vctrl vss {4*wire_cap}
cw_vtail vtail vss {4*wire_cap}
cw_vload vload vss {4*wire_cap}
cw_o1p o1p vss {4*wire_cap}
cw_o1n o1n vss {4*wire_cap}
cw_o2p o2p vss {4*wire_cap}
cw_o2n o2n vss {4*wire_cap}
cw_o3p o3p vss {4*wire_cap}
cw_o3n o3n vss {4*wire_cap}
cw_o4p o4p vss {4*wire_cap}
cw_o4n o4n vss {4*wire_cap}
cw_o5p o5p vss {4*wire_cap}
cw_o5n o5n vss {4*wire_cap}
cw_clk_pll clk_pll vss {4*wire_cap}
cw_clk_ring clk_ring vss {4*wire_cap}
cw_clk_tap1 clk_tap1 vss {4*wire_cap}
cw_up up vss {4*wire_cap}
cw_upb upb vss {4*wire_cap}
cw_dn dn vss {4*wire_cap}
cw_dnb dnb vss {4*wire_cap}

* clocks crossing the macro
cw_ref_clk ref_clk vss {10*wire_cap}
cw_clk_div clk_div vss {10*wire_cap}
cw_clk_out clk_out vss {10*wire_cap}
cw_clk_watch clk_watch vss {10*wire_cap}

* dn runs to the controller, and up carries the same wire so the pump's pulses stay matched
cw_dn_out dn vss {10*wire_cap}
cw_up_match up vss {10*wire_cap}
.ends cupll
