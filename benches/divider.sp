* divider at the ring's top frequency

* Run 1 holds the ring and run 2 the divider. The control block sets phase to 1 between them,
* because every transistor model of a circuit is evaluated at every time point.
.param phase=0
.include $ROOT/spice/ring.sp
.include $ROOT/spice/divider.sp
.options chgtol=1e-15 rshunt=1e9

* source of run 2, replaced by the figures of run 1
.param clock_period=100p
.param level_high=0.3
.param level_low=0.02
.param edge=30p
.param source_ohm=1k
.param level_mid={(level_high + level_low) / 2}

* plan of run 2 in clock periods
* Each window holds 5.25 periods of its divisor, so that two can be skipped after a change and two
* counted. The bits move to 12 1.5 periods of 11 after the request, once the falling clk_div edge
* has launched the reset.
.param window=5.25
.param release8=10
.param change9={release8 + 8*window}
.param change10={change9 + 9*window}
.param change11={change10 + 10*window}
.param request11={change11 + 11*window}
.param set12={request11 + 16.5}
.param drop11={set12 + 2}
.param release12={set12 + 4}
.param change13={release12 + 12*window}
.param change14={change13 + 13*window}
.param change15={change14 + 14*window}
.param request15={change15 + 15*window}
.param finish={request15 + 24.5}
.csparam finish_periods={finish}

.if (phase == 0)

* bias and tuning at the top
* vtune sits at the rail, which no preset level or pump excursion can exceed. The ring has its own
* supply, so that its current gives the stages' output resistance.
vdd vdd 0 {vdd}
vring ringvdd 0 {vdd}
vtop vtune 0 {vdd}
Xbias vdd 0 vdd ib ib_cp vswing bias
vcp ib_cp vdd 0
Xvtoi vdd 0 vtune ib vswing vtail vload vtoi

* ring at band 0 with the top's taps
Xring ringvdd 0 vtail vload 0 0 0 o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n ring
Xtap2 vdd 0 o2p o2n cml2cmos_tap
Xtap4 vdd 0 o4p o4n cml2cmos_tap
Xbufout vdd 0 o3p o3n clk_pll cml2cmos
Xbufdiv vdd 0 o5p o5n clk_ring cml2cmos
Xbufwatch vdd 0 o1p o1n clk_tap1 cml2cmos
Xwatch vdd 0 clk_tap1 clk_watch watchdiv

* next stages of the buffers
Nout_p clk_pll_b clk_pll vdd vdd pmos_lvt l=20n nfin=4 $ stands in for the mux input
Nout_n clk_pll_b clk_pll 0 0 nmos_lvt l=20n nfin=4 $ stands in for the mux input
Ndiv_p clk_ring_b clk_ring vdd vdd pmos_lvt l=20n nfin=4 $ stands in for the divider input
Ndiv_n clk_ring_b clk_ring 0 0 nmos_lvt l=20n nfin=4 $ stands in for the divider input
Cw_clk_pll_b clk_pll_b 0 {wire_cap}
Cw_clk_ring_b clk_ring_b 0 {wire_cap}

* wire loads between blocks
Cbetween_ib ib 0 {4*wire_cap}
Cbetween_vswing vswing 0 {4*wire_cap}
Cbetween_vtune vtune 0 {4*wire_cap}
Cbetween_vtail vtail 0 {4*wire_cap}
Cbetween_vload vload 0 {4*wire_cap}
Cbetween_o1p o1p 0 {4*wire_cap}
Cbetween_o1n o1n 0 {4*wire_cap}
Cbetween_o2p o2p 0 {4*wire_cap}
Cbetween_o2n o2n 0 {4*wire_cap}
Cbetween_o3p o3p 0 {4*wire_cap}
Cbetween_o3n o3n 0 {4*wire_cap}
Cbetween_o4p o4p 0 {4*wire_cap}
Cbetween_o4n o4n 0 {4*wire_cap}
Cbetween_o5p o5p 0 {4*wire_cap}
Cbetween_o5n o5n 0 {4*wire_cap}
Cbetween_clk_pll clk_pll 0 {4*wire_cap}
Cbetween_clk_ring clk_ring 0 {4*wire_cap}
Cbetween_clk_tap1 clk_tap1 0 {4*wire_cap}
Cmacro_clk_watch clk_watch 0 {10*wire_cap}
Cpin_clk_watch clk_watch 0 {0.5f*cap_scale} $ the controller's clock buffer, as on clk_div

* start from an unbalanced first stage
.ic v(o1p)=0.3 v(o1n)=0

.else

* differential clock behind the ring's output resistance
* Each side is a trapezoid between the levels of o5p in run 1, with the ramp that gives the same
* 20 to 80% time, and source_ohm is a stage's swing over its share of the five tails. The waveform
* starts at the middle level, so the buffer's coupling capacitors hold their bias from the first
* cycle.
vdd vdd 0 {vdd}
vsource_p source_p 0 pwl(0 {level_mid} {edge/2} {level_high} {clock_period/2 - edge/2} {level_high}
+ {clock_period/2 + edge/2} {level_low} {clock_period - edge/2} {level_low} {clock_period + edge/2} {level_high} r={edge/2})
vsource_n source_n 0 pwl(0 {level_mid} {edge/2} {level_low} {clock_period/2 - edge/2} {level_low}
+ {clock_period/2 + edge/2} {level_high} {clock_period - edge/2} {level_high} {clock_period + edge/2} {level_low} r={edge/2})
Rsource_p source_p o5p {source_ohm} $ measured at the corner, so not scaled again
Rsource_n source_n o5n {source_ohm} $ measured at the corner, so not scaled again

* buffer and divider
Xbufdiv vdd 0 o5p o5n clk cml2cmos
Xdiv vdd 0 clk rst p0 p1 p2 clk_div divider
Cbetween_o5p o5p 0 {4*wire_cap}
Cbetween_o5n o5n 0 {4*wire_cap}
Cbetween_clk clk 0 {4*wire_cap}
Cmacro_clk_div clk_div 0 {10*wire_cap}
Cmacro_rst rst 0 {10*wire_cap}
Cpin_clk_div clk_div 0 {0.5f*cap_scale} $ the controller's clock buffer, BUFx2 at 0.53 fF in the kit's library

* watch divider behind a buffer of its own, fed from the source through its own resistors
Rwatch_p source_p w1p {source_ohm} $ measured at the corner, so not scaled again
Rwatch_n source_n w1n {source_ohm} $ measured at the corner, so not scaled again
Xbufwatch vdd 0 w1p w1n clk_tap1 cml2cmos
Xwatch vdd 0 clk_tap1 clk_watch watchdiv
Cbetween_w1p w1p 0 {4*wire_cap}
Cbetween_w1n w1n 0 {4*wire_cap}
Cbetween_clk_tap1 clk_tap1 0 {4*wire_cap}
Cmacro_clk_watch clk_watch 0 {10*wire_cap}
Cpin_clk_watch clk_watch 0 {0.5f*cap_scale} $ the controller's clock buffer, as on clk_div

* divisor bits
* 8 from the start, then 9, 10 and 11 on the fly, 12 while in reset, then 13, 14 and 15 on the fly.
vp0 p0 0 pwl(0 0 {change9*clock_period} 0 {change9*clock_period + 20e-12} {vdd}
+ {change10*clock_period} {vdd} {change10*clock_period + 20e-12} 0
+ {change11*clock_period} 0 {change11*clock_period + 20e-12} {vdd}
+ {set12*clock_period} {vdd} {set12*clock_period + 20e-12} 0
+ {change13*clock_period} 0 {change13*clock_period + 20e-12} {vdd}
+ {change14*clock_period} {vdd} {change14*clock_period + 20e-12} 0
+ {change15*clock_period} 0 {change15*clock_period + 20e-12} {vdd})
vp1 p1 0 pwl(0 0 {change10*clock_period} 0 {change10*clock_period + 20e-12} {vdd}
+ {set12*clock_period} {vdd} {set12*clock_period + 20e-12} 0
+ {change14*clock_period} 0 {change14*clock_period + 20e-12} {vdd})
vp2 p2 0 pwl(0 0 {set12*clock_period} 0 {set12*clock_period + 20e-12} {vdd})

* reference edges and reset requests
vref ref 0 pwl(0 0 {release8*clock_period} 0 {release8*clock_period + 20e-12} {vdd}
+ {request11*clock_period} {vdd} {request11*clock_period + 20e-12} 0
+ {release12*clock_period} 0 {release12*clock_period + 20e-12} {vdd})
vrequest request 0 pwl(0 0 {request11*clock_period} 0 {request11*clock_period + 20e-12} {vdd}
+ {drop11*clock_period} {vdd} {drop11*clock_period + 20e-12} 0
+ {request15*clock_period} 0 {request15*clock_period + 20e-12} {vdd})

* reset control
* The launch flop samples a request on a falling clk_div edge. The release flop is cleared by the
* request and set by the next reference edge once the request has gone.
Asense [clk_div request ref] [d_div d_request d_ref] sense
Adiv_b d_div d_div_b invert
Arequest_b d_request d_request_b invert
Arelease d_request_b d_ref null d_request d_release null release_flop
Aclear [d_release d_request_b] d_clear both
Alaunch d_request d_div_b null d_clear d_rst null launch_flop
Adrive [d_rst] [rst_drive] drive
Rrst rst_drive rst {100*res_scale}
.model sense adc_bridge(in_low={vdd/2 - 1e-3} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)
.model release_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model launch_flop d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=1 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)

.endif

.control
let margin = 1.10
let measured_periods = 8

* run the ring
save v(o5p) v(o5n) i(vring)
tran 2p 3n 0 2p
rusage time

* measure its frequency, levels and edge
meas tran ring_start when v(o5p)=v(o5n) rise=1 td=1.5n
meas tran ring_stop when v(o5p)=v(o5n) rise=9 td=1.5n
meas tran ring_high_v max v(o5p) from=$&ring_start to=$&ring_stop
meas tran ring_low_v min v(o5p) from=$&ring_start to=$&ring_stop
meas tran ring_current avg i(vring) from=$&ring_start to=$&ring_stop
let level20 = ring_low_v + 0.2*(ring_high_v - ring_low_v)
let level80 = ring_low_v + 0.8*(ring_high_v - ring_low_v)
meas tran ring_rise20 when v(o5p)=$&level20 rise=1 td=$&ring_start
meas tran ring_rise80 when v(o5p)=$&level80 rise=1 td=$&ring_rise20

* derive the source of run 2
* A linear ramp crosses 20 to 80% in 0.6 of its length.
let ring_ghz = measured_periods / (ring_stop - ring_start) / 1e9
let clock_ghz = margin * ring_ghz
let clock_period = 1e-9 / clock_ghz
let ring_edge_ps = (ring_rise80 - ring_rise20) * 1e12
let edge = (ring_rise80 - ring_rise20) / 0.6
let source_ohm = 5 * (ring_high_v - ring_low_v) / abs(ring_current)
let stop = finish_periods * clock_period
print ring_ghz clock_ghz ring_high_v ring_low_v ring_edge_ps source_ohm

* run the buffer and divider
alterparam phase=1
alterparam clock_period=$&clock_period
alterparam level_high=$&ring_high_v
alterparam level_low=$&ring_low_v
alterparam edge=$&edge
alterparam source_ohm=$&source_ohm
reset
save v(o5p) v(o5n) v(clk) v(clk_div) v(rst) v(p0) v(p1) v(p2) v(request) v(ref) v(clk_watch)
tran 1.5p $&tran1.stop 0 1.5p
rusage time

* compare the edge at the buffer with the ring's
meas tran pin_rise20 when v(o5p)=$&tran1.level20 rise=20
meas tran pin_rise80 when v(o5p)=$&tran1.level80 rise=1 td=$&pin_rise20
let pin_edge_ps = (pin_rise80 - pin_rise20) * 1e12
print pin_edge_ps
write divider.raw
quit
.endc
.end
