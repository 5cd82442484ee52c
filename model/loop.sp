* behavioural loop

* loop settings
.param n_div=15 f_ref=250e6
.param i_cp=60u r1=3k c1=53p c2=2.1p
.param res_scale=1 cap_scale=1
.param f0=3.6e9 kvco=3e9 v0=0.35
.param v_lock={v0+(n_div*f_ref-f0)/kvco}

* start and phase step
.param phase_error=200p phase_step=100p step_cycle=162
.param t_ref={7.25/(n_div*f_ref)+phase_error}
.param t_step={t_ref+(step_cycle-0.25)/f_ref}

* gate and bridge delays
.param t_gate=2p t_reset=45p t_bridge=2p t_ramp=2p t_edge=1p

* A d_osc that starts below phase 0.5 loses its first rising edge, so both references start
* in their high half cycle and t_ref must lie between 2 and 4 ns.
Aearly 0 early reference_early
.model reference_early d_osc(cntl_array=[0 1] freq_array=[{f_ref} {f_ref}] duty_cycle=0.5
+ init_phase={540-360*t_ref*f_ref} rise_delay={t_gate} fall_delay={t_gate})
Alate 0 late reference_late
.model reference_late d_osc(cntl_array=[0 1] freq_array=[{f_ref} {f_ref}] duty_cycle=0.5
+ init_phase={540-360*(t_ref+phase_step)*f_ref} rise_delay={t_gate} fall_delay={t_gate})

* Switch to the late reference a quarter period before an early edge, while both are low.
Vselect select_in 0 pulse(0 1 {t_step} {t_edge} {t_edge} 1 2)
Aselect [select_in] [select] select_bridge
.model select_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay={t_gate} fall_delay={t_gate})
Ainvert select select_bar inverter
.model inverter d_inverter(rise_delay={t_gate} fall_delay={t_gate})
Aearly_gate [early select_bar] early_gated gate
Alate_gate [late select] late_gated gate
.model gate d_and(rise_delay={t_gate} fall_delay={t_gate})
Amerge [early_gated late_gated] ref merge
.model merge d_or(rise_delay={t_gate} fall_delay={t_gate})

* oscillator from build/model/vco.osdi, loaded by osdi in the run folder's .spiceinit
Nvco vctrl vco_out vco_model
.model vco_model vco f0={f0} kvco={kvco} v0={v0} phase0=-0.25
Avco [vco_out] [vco_clk] vco_bridge
.model vco_bridge adc_bridge(in_low=0 in_high=0 rise_delay={t_bridge} fall_delay={t_bridge})

* The divider rises first on the eighth oscillator edge, phase_error ahead of t_ref.
Adiv vco_clk div divider
.model divider d_fdiv(div_factor={n_div} high_cycles={floor(n_div/2)} i_count={n_div-7}
+ rise_delay={t_gate} fall_delay={t_gate})

* phase frequency detector
Ahigh high pullup
.model pullup d_pullup(load=0)
Aup high ref null reset up up_bar flop
Adn high div null reset dn dn_bar flop
.model flop d_dff(clk_delay={t_gate} set_delay={t_gate} reset_delay={t_gate}
+ rise_delay={t_gate} fall_delay={t_gate} ic=0)
* The gate delay is shortened by the flop's own reset delay, so the reset path is t_reset.
Areset [up dn] reset reset_gate
.model reset_gate d_and(rise_delay={t_reset-t_gate} fall_delay={t_gate})

* charge pump
Apump [up dn ref div] [up_on dn_on ref_mon div_mon] pump_bridge
.model pump_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise={t_ramp} t_fall={t_ramp})
Bpump 0 vctrl I = {i_cp}*(v(up_on) - v(dn_on))

* loop filter
R1 vctrl zero {r1*res_scale}
C1 zero 0 {c1*cap_scale}
C2 vctrl 0 {c2*cap_scale}

* start in frequency lock
.ic v(vctrl)={v_lock} v(zero)={v_lock}

.options method=trap
.tran 10p 1u uic
.save v(vctrl) v(ref_mon) v(div_mon) v(up_on) v(dn_on)
.end
