* pfd and charge pump static phase offset testbench
$header

$blocks

.param period=4e-9 first=2e-9
Vdd vdd 0 {vdd}

* bias with the V-to-I's input as its other load
Xbias vdd 0 vdd ib_vtoi ib_cp vswing bias
Nib_load ib_vtoi ib_vtoi vdd vdd pmos_lvt l=40n nfin=2

* PFD and pump enabled after the operating point
Ven en 0 PWL($enable)

* calibrated code
Vc0 c0 0 {$bit0*vdd}
Vc1 c1 0 {$bit1*vdd}
Vc2 c2 0 {$bit2*vdd}

* reference at 250 MHz and the divided clock, both with 20 ps edges behind 100 ohm
Vref ref_source 0 PWL($reference)
Rref ref_source ref 100
Cw_ref ref 0 {10*wire_cap}
Vdiv div_source 0 PWL($divided)
Rdiv div_source div 100
Cw_div div 0 {10*wire_cap}

* detector with the macro's wire loads on its outputs
Xpfd vdd 0 ref div en up upb dn dnb pfd
Cw_up up 0 {14*wire_cap}
Cw_upb upb 0 {4*wire_cap}
Cw_dn dn 0 {14*wire_cap}
Cw_dnb dnb 0 {4*wire_cap}

* pump with vctrl held at the lock voltage
Xcp vdd 0 up upb dn dnb c0 c1 c2 en ib_cp vctrl vdd chargepump
Cw_ib_cp ib_cp 0 {4*wire_cap}
Vhold vctrl 0 $vctrl

* Shunt every node and tighten the truncation tolerance, because at ff, -40 C some seeds find no
* operating point and others stop at the enable edge, and at ss the default let the aligned
* cycles of one seed differ by 0.28 ps. The shunt on vctrl takes about 1e-18 C a cycle.
.options klu chgtol=1e-16 rshunt=1e9 trtol=1
.save i(vhold) v(up) v(dn) v(xcp.dummy)
.tran 1p {first+4.5*period} 0 $max_step

* net charge into vctrl over each cycle, centred on its edge
.meas tran q_start integ i(vhold) from={first+0.5*period} to={first+1.5*period}
.meas tran q_aligned integ i(vhold) from={first+1.5*period} to={first+2.5*period}
.meas tran q_late integ i(vhold) from={first+2.5*period} to={first+3.5*period}
.meas tran q_early integ i(vhold) from={first+3.5*period} to={first+4.5*period}
.end
