* ring stage gain at balance
.include $models
.include $spice/bias.sp
.include $spice/vtoi.sp
.include $spice/ring_stage.sp
.param vdd=$vdd res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap
.temp $temp
.options method=trap

Vdd vdd 0 {vdd}
Vtune vtune 0 $vtune

* bias and V-to-I as in the ring bench
Xbias vdd 0 vdd ib ib_cp vswing bias
Vcp ib_cp vdd 0
Xvtoi vdd 0 vtune ib vswing vtail vload vtoi
Vload_step vload_stage vload $load_step
Vb0 b0 0 $b0
Vb1 b1 0 $b1
Vb2 b2 0 $b2

* hold a stage at balance with its outputs fed back crossed, for the common mode
Xcm vdd 0 cmn cmp cmp cmn vtail vload_stage b0 b1 b2 ring_stage

* drive the stage under test differentially about that common mode, and load it with a stage
Ep inp cmp vd 0 0.5
En inn cmp vd 0 -0.5
Vd vd 0 0
Xdut vdd 0 inp inn outp outn vtail vload_stage b0 b1 b2 ring_stage
Xnext vdd 0 outp outn nextp nextn vtail vload_stage b0 b1 b2 ring_stage

Cw_vtune vtune 0 {4*wire_cap}
Cw_vtail vtail 0 {4*wire_cap}
Cw_vload vload 0 {4*wire_cap}
Cw_vload_stage vload_stage 0 {4*wire_cap}
Cw_cmp cmp 0 {wire_cap}
Cw_cmn cmn 0 {wire_cap}
Cw_inp inp 0 {wire_cap}
Cw_inn inn 0 {wire_cap}
Cw_outp outp 0 {wire_cap}
Cw_outn outn 0 {wire_cap}
Cw_nextp nextp 0 {wire_cap}
Cw_nextn nextn 0 {wire_cap}

.control
dc Vd -0.004 0.004 0.001
let gain = deriv(v(outp) - v(outn))
print gain[4]
dc Vd -0.06 0.06 0.002
let up = v(outp) - v(outn)
wrdata up.txt up
dc Vd 0.06 -0.06 -0.002
let down = v(outp) - v(outn)
wrdata down.txt down
quit
.endc
.end
