* loop filter impedance testbench
.include $spice/loopfilter.sp
.param res_scale=$res_scale cap_scale=$cap_scale wire_cap=$wire_cap

* 1 A into vctrl, so v(vctrl) reads the impedance in ohms
Iin 0 vctrl DC 0 AC 1
X1 vctrl 0 loopfilter

.ac dec 50 10k 1g
.end
