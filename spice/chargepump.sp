* charge pump

* matched up and down source pair
.subckt chargepump_unit vdd vss pgate ngate pdrain ndrain
Rp vdd psource {545*res_scale} $ 1.5k over 2.75, as Rbias_p at the unit's current
Np pdrain pgate psource vdd pmos_lvt l=40n nfin=22 $ 2.75 times Nbias_p at its density, for I_unit = 11/6 ib with R1 at 130 ohm
* The down source is two halves, each with its own resistor, so that their offsets average.
Nn_a ndrain ngate nsource_a vss nmos_lvt l=40n nfin=11 $ half of 2.75 times the 8-fin bias diode at its density, long l for output resistance
Rn_a nsource_a vss {13.09k*res_scale} $ 144k over 11, 120 mV of degeneration for matching
Nn_b ndrain ngate nsource_b vss nmos_lvt l=40n nfin=11 $ matches Nn_a
Rn_b nsource_b vss {13.09k*res_scale} $ as Rn_a
Cw_psource psource vss {wire_cap}
Cw_nsource_a nsource_a vss {wire_cap}
Cw_nsource_b nsource_b vss {wire_cap}
.ends chargepump_unit

* reference element at a third of ib
.subckt chargepump_half vdd vss gate drain
Rp vdd source {36k*res_scale}
Np drain gate source vdd pmos_lvt l=40n nfin=4 $ 120 mV degeneration against threshold offset
Cw_source source vss {wire_cap}
.ends chargepump_half

* down source unit at the down unit's current density and source drop, for the bias diode and the
* preset's current
.subckt chargepump_sink vss gate drain fins=1 res=144k
Nn drain gate source vss nmos_lvt l=40n nfin={fins} $ the down unit's device
Rn source vss {res*res_scale} $ 144k a fin, 120 mV as in the down unit
Cw_source source vss {wire_cap}
.ends chargepump_sink

.subckt chargepump vdd vss up upb dn dnb c0 c1 c2 en ib vctrl ib_pre

* reference
Xref1 vdd vss ib ib chargepump_half
Xref2 vdd vss ib ib chargepump_half
Xref3 vdd vss ib ib chargepump_half

* down bias, 2/3 ib through two reference elements into 8 fins
Xchain1 vdd vss ib vbn chargepump_half
Xchain2 vdd vss ib vbn chargepump_half
Xbias_n1 vss vbn vbn chargepump_sink fins=2 res=72k
Xbias_n2 vss vbn vbn chargepump_sink fins=2 res=72k
Xbias_n3 vss vbn vbn chargepump_sink fins=2 res=72k
Xbias_n4 vss vbn vbn chargepump_sink fins=2 res=72k

* preset current, 24 units of 1 fin, about 2 ib
* The preset's string runs from this current, so v_hi - v_lo and the count difference carry the
* pump's own unit current, and the code rule cancels the offsets of the bias, the reference and
* the chain. The sink's source resistors are 140k, not 144k, because the preset's input sits
* about 80 mV under vbn and at 144k the string current came out 2% low.
Xsink1 vss vbn ib_pre chargepump_sink res=140k
Xsink2 vss vbn ib_pre chargepump_sink res=140k
Xsink3 vss vbn ib_pre chargepump_sink res=140k
Xsink4 vss vbn ib_pre chargepump_sink res=140k
Xsink5 vss vbn ib_pre chargepump_sink res=140k
Xsink6 vss vbn ib_pre chargepump_sink res=140k
Xsink7 vss vbn ib_pre chargepump_sink res=140k
Xsink8 vss vbn ib_pre chargepump_sink res=140k
Xsink9 vss vbn ib_pre chargepump_sink res=140k
Xsink10 vss vbn ib_pre chargepump_sink res=140k
Xsink11 vss vbn ib_pre chargepump_sink res=140k
Xsink12 vss vbn ib_pre chargepump_sink res=140k
Xsink13 vss vbn ib_pre chargepump_sink res=140k
Xsink14 vss vbn ib_pre chargepump_sink res=140k
Xsink15 vss vbn ib_pre chargepump_sink res=140k
Xsink16 vss vbn ib_pre chargepump_sink res=140k
Xsink17 vss vbn ib_pre chargepump_sink res=140k
Xsink18 vss vbn ib_pre chargepump_sink res=140k
Xsink19 vss vbn ib_pre chargepump_sink res=140k
Xsink20 vss vbn ib_pre chargepump_sink res=140k
Xsink21 vss vbn ib_pre chargepump_sink res=140k
Xsink22 vss vbn ib_pre chargepump_sink res=140k
Xsink23 vss vbn ib_pre chargepump_sink res=140k
Xsink24 vss vbn ib_pre chargepump_sink res=140k

* up bias servo
* The down sources set the pump current. The up bias is trimmed until the dummy node, which takes
* both sources while the pump is idle, sits at vctrl, so up matches down at the present vctrl and
* offsets in the sources cancel. During a one-sided up pulse the dummy node sags and the up current
* grows, so a 1 ns up pulse at code 7 carries 3% (ss) to 23% (ff) more than the steady charge.
* Only the vctrl input is filtered, so the servo ignores the step that each pulse puts on C2.
* The dummy input closes the loop and stays unfiltered.
* The followers, pair, loads and servo device are four unit instances each, so that their
* offsets average. The servo's offset puts the dummy node off vctrl, and each pulse then shares
* the drain nodes' charge with vctrl, which set most of the static phase spread.
Rsmooth vctrl smooth {200k*res_scale}
Csmooth smooth vss {100f*cap_scale}
Nfollow_out1 vdd smooth sense_out vss nmos_slvt l=20n nfin=3 $ one of four, low density keeps the pair's drain headroom at vctrl = 0.22 V
Nfollow_out2 vdd smooth sense_out vss nmos_slvt l=20n nfin=3 $ one of four, low density keeps the pair's drain headroom at vctrl = 0.22 V
Nfollow_out3 vdd smooth sense_out vss nmos_slvt l=20n nfin=3 $ one of four, low density keeps the pair's drain headroom at vctrl = 0.22 V
Nfollow_out4 vdd smooth sense_out vss nmos_slvt l=20n nfin=3 $ one of four, low density keeps the pair's drain headroom at vctrl = 0.22 V
Rfollow_out sense_out vss {150k*res_scale}
Nfollow_dummy1 vdd dummy sense_dummy vss nmos_slvt l=20n nfin=3 $ one of four, matches Nfollow_out1
Nfollow_dummy2 vdd dummy sense_dummy vss nmos_slvt l=20n nfin=3 $ one of four, matches Nfollow_out2
Nfollow_dummy3 vdd dummy sense_dummy vss nmos_slvt l=20n nfin=3 $ one of four, matches Nfollow_out3
Nfollow_dummy4 vdd dummy sense_dummy vss nmos_slvt l=20n nfin=3 $ one of four, matches Nfollow_out4
Rfollow_dummy sense_dummy vss {150k*res_scale}
Ntail tail ib tail_source vdd pmos_lvt l=40n nfin=2 $ about 2/3 ib with little degeneration, for headroom at the top of vctrl
Rtail vdd tail_source {1.5k*res_scale}
Npair_out1 servo_ref sense_out tail vdd pmos_slvt l=40n nfin=2 $ one of four, low vsg keeps the tail saturated at the top of vctrl
Npair_out2 servo_ref sense_out tail vdd pmos_slvt l=40n nfin=2 $ one of four, low vsg keeps the tail saturated at the top of vctrl
Npair_out3 servo_ref sense_out tail vdd pmos_slvt l=40n nfin=2 $ one of four, low vsg keeps the tail saturated at the top of vctrl
Npair_out4 servo_ref sense_out tail vdd pmos_slvt l=40n nfin=2 $ one of four, low vsg keeps the tail saturated at the top of vctrl
Npair_dummy1 servo sense_dummy tail vdd pmos_slvt l=40n nfin=2 $ one of four, matches Npair_out1
Npair_dummy2 servo sense_dummy tail vdd pmos_slvt l=40n nfin=2 $ one of four, matches Npair_out2
Npair_dummy3 servo sense_dummy tail vdd pmos_slvt l=40n nfin=2 $ one of four, matches Npair_out3
Npair_dummy4 servo sense_dummy tail vdd pmos_slvt l=40n nfin=2 $ one of four, matches Npair_out4
Nload_ref1 servo_ref servo_ref load_ref_source vss nmos_slvt l=40n nfin=1 $ one of four, together half of Nservo at its current density
Nload_ref2 servo_ref servo_ref load_ref_source vss nmos_slvt l=40n nfin=1 $ one of four, together half of Nservo at its current density
Nload_ref3 servo_ref servo_ref load_ref_source vss nmos_slvt l=40n nfin=1 $ one of four, together half of Nservo at its current density
Nload_ref4 servo_ref servo_ref load_ref_source vss nmos_slvt l=40n nfin=1 $ one of four, together half of Nservo at its current density
Rload_ref load_ref_source vss {3k*res_scale} $ light, keeps servo_ref low for the pair's headroom
Nload1 servo servo_ref load_source vss nmos_slvt l=40n nfin=1 $ one of four, matches Nload_ref1
Nload2 servo servo_ref load_source vss nmos_slvt l=40n nfin=1 $ one of four, matches Nload_ref2
Nload3 servo servo_ref load_source vss nmos_slvt l=40n nfin=1 $ one of four, matches Nload_ref3
Nload4 servo servo_ref load_source vss nmos_slvt l=40n nfin=1 $ one of four, matches Nload_ref4
Rload load_source vss {3k*res_scale}
* The network across the load sets the servo gain: 1 Mohm at dc holds the dummy node within 3 mV of
* vctrl, and 100 kohm above about 5 MHz keeps a 1 ns one-sided pulse from pulling the up current far.
Rgain servo gain_mid {100k*res_scale}
Rgain_dc gain_mid servo_ref {900k*res_scale}
Cgain gain_mid servo_ref {30f*cap_scale}
Nservo1 vbp servo servo_source vss nmos_slvt l=40n nfin=2 $ one of four, low vgs leaves the pair its drain headroom
Nservo2 vbp servo servo_source vss nmos_slvt l=40n nfin=2 $ one of four, low vgs leaves the pair its drain headroom
Nservo3 vbp servo servo_source vss nmos_slvt l=40n nfin=2 $ one of four, low vgs leaves the pair its drain headroom
Nservo4 vbp servo servo_source vss nmos_slvt l=40n nfin=2 $ one of four, low vgs leaves the pair its drain headroom
Rservo_source servo_source vss {4k*res_scale} $ matches the servo to servo_ref at the present ib
Nbias_p vbp vbp pbias_source vdd pmos_lvt l=40n nfin=8 $ the up unit scaled by 8/22
Rbias_p vdd pbias_source {1.5k*res_scale}
Cdummy dummy vss {44p*cap_scale} $ 2.75 times 16 pF with the unit, so a one-sided pulse sags the dummy node no further

* code inverters
Nc0b_p c0b c0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nc0b_n c0b c0 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nc1b_p c1b c1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nc1b_n c1b c1 vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Nc2b_p c2b c2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nc2b_n c2b c2 vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* coded group gates
Npass_p0 pgate0 c0b vbp vdd pmos_lvt l=20n nfin=1 $ passes a bias, no dc current
Noff_p0 pgate0 c0 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npass_n0 ngate0 c0 vbn vss nmos_lvt l=20n nfin=1 $ passes a bias, no dc current
Noff_n0 ngate0 c0b vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npass_p1 pgate1 c1b vbp vdd pmos_lvt l=20n nfin=1 $ passes a bias, no dc current
Noff_p1 pgate1 c1 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npass_n1 ngate1 c1 vbn vss nmos_lvt l=20n nfin=1 $ passes a bias, no dc current
Noff_n1 ngate1 c1b vss vss nmos_lvt l=20n nfin=1 $ static, minimum
Npass_p2 pgate2 c2b vbp vdd pmos_lvt l=20n nfin=1 $ passes a bias, no dc current
Noff_p2 pgate2 c2 vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Npass_n2 ngate2 c2 vbn vss nmos_lvt l=20n nfin=1 $ passes a bias, no dc current
Noff_n2 ngate2 c2b vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* six fixed units
Xfixed1 vdd vss vbp vbn pdrain ndrain chargepump_unit
Xfixed2 vdd vss vbp vbn pdrain ndrain chargepump_unit
Xfixed3 vdd vss vbp vbn pdrain ndrain chargepump_unit
Xfixed4 vdd vss vbp vbn pdrain ndrain chargepump_unit
Xfixed5 vdd vss vbp vbn pdrain ndrain chargepump_unit
Xfixed6 vdd vss vbp vbn pdrain ndrain chargepump_unit

* coded units, 1, 2 and 4
Xcode0 vdd vss pgate0 ngate0 pdrain ndrain chargepump_unit
Xcode1a vdd vss pgate1 ngate1 pdrain ndrain chargepump_unit
Xcode1b vdd vss pgate1 ngate1 pdrain ndrain chargepump_unit
Xcode2a vdd vss pgate2 ngate2 pdrain ndrain chargepump_unit
Xcode2b vdd vss pgate2 ngate2 pdrain ndrain chargepump_unit
Xcode2c vdd vss pgate2 ngate2 pdrain ndrain chargepump_unit
Xcode2d vdd vss pgate2 ngate2 pdrain ndrain chargepump_unit

* enable inverter
Nenb_p enb en vdd vdd pmos_lvt l=20n nfin=1 $ static, minimum
Nenb_n enb en vss vss nmos_lvt l=20n nfin=1 $ static, minimum

* up switch drivers
* With en low both sources are steered into the dummy node, so the output switches hold
* almost no voltage and vctrl keeps its charge.
Nuo_p1 pswitch_out up vdd vdd pmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Nuo_p2 pswitch_out en vdd vdd pmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Nuo_n1 pswitch_out up uo_mid vss nmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Nuo_n2 uo_mid en vss vss nmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Nuo_hold uo_mid en vdd vdd pmos_lvt l=20n nfin=1 $ ties the middle node high with en low, where it floated when up was low too
Nud_p1 ud_mid enb vdd vdd pmos_lvt l=20n nfin=6 $ nor, stacked pull-up
Nud_p2 pswitch_dummy upb ud_mid vdd pmos_lvt l=20n nfin=6 $ nor, stacked pull-up
Nud_n1 pswitch_dummy upb vss vss nmos_lvt l=20n nfin=3 $ nor, parallel pull-down
Nud_n2 pswitch_dummy enb vss vss nmos_lvt l=20n nfin=3 $ nor, parallel pull-down

* down switch drivers
* In each stack the static enable sits at the rail and the pulse input at the output, so the
* middle node stays at the rail while the pump is on. With the pulse input at the rail the middle
* node floated and was coupled 0.2 V below ground at ff, -40 C, and the transient aborted.
Ndo_p1 do_mid enb vdd vdd pmos_lvt l=20n nfin=6 $ nor, stacked pull-up
Ndo_p2 nswitch_out dnb do_mid vdd pmos_lvt l=20n nfin=6 $ nor, stacked pull-up
Ndo_n1 nswitch_out dnb vss vss nmos_lvt l=20n nfin=3 $ nor, parallel pull-down
Ndo_n2 nswitch_out enb vss vss nmos_lvt l=20n nfin=3 $ nor, parallel pull-down
Ndd_p1 nswitch_dummy dn vdd vdd pmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Ndd_p2 nswitch_dummy en vdd vdd pmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Ndd_n1 nswitch_dummy dn dd_mid vss nmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Ndd_n2 dd_mid en vss vss nmos_lvt l=20n nfin=4 $ nand, drives a 64-fin gate
Ndd_hold dd_mid en vdd vdd pmos_lvt l=20n nfin=1 $ as Nuo_hold

* steering switches
Nsw_up_out vctrl pswitch_out pdrain vdd pmos_lvt l=20n nfin=64 $ lvt, slvt leaked 1.4 nA into vctrl at 125 C with en low
Nsw_up_dummy dummy pswitch_dummy pdrain vdd pmos_lvt l=20n nfin=64 $ matches Nsw_up_out
Nsw_dn_out vctrl nswitch_out ndrain vss nmos_lvt l=20n nfin=64 $ 35 mV drop at 230 uA leaves the down sources headroom
Nsw_dn_dummy dummy nswitch_dummy ndrain vss nmos_lvt l=20n nfin=64 $ matches Nsw_dn_out

* wire loads
Cw_vbn vbn vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_pbias_source pbias_source vss {wire_cap}
Cw_smooth smooth vss {wire_cap}
Cw_sense_out sense_out vss {wire_cap}
Cw_sense_dummy sense_dummy vss {wire_cap}
Cw_tail tail vss {wire_cap}
Cw_tail_source tail_source vss {wire_cap}
Cw_servo servo vss {wire_cap}
Cw_servo_ref servo_ref vss {wire_cap}
Cw_load_ref_source load_ref_source vss {wire_cap}
Cw_load_source load_source vss {wire_cap}
Cw_servo_source servo_source vss {wire_cap}
Cw_dummy dummy vss {wire_cap}
Cw_c0b c0b vss {wire_cap}
Cw_c1b c1b vss {wire_cap}
Cw_c2b c2b vss {wire_cap}
Cw_pgate0 pgate0 vss {wire_cap}
Cw_pgate1 pgate1 vss {wire_cap}
Cw_pgate2 pgate2 vss {wire_cap}
Cw_ngate0 ngate0 vss {wire_cap}
Cw_ngate1 ngate1 vss {wire_cap}
Cw_ngate2 ngate2 vss {wire_cap}
Cw_enb enb vss {wire_cap}
Cw_pswitch_out pswitch_out vss {wire_cap}
Cw_pswitch_dummy pswitch_dummy vss {wire_cap}
Cw_nswitch_out nswitch_out vss {wire_cap}
Cw_nswitch_dummy nswitch_dummy vss {wire_cap}
Cw_uo_mid uo_mid vss {wire_cap}
Cw_ud_mid ud_mid vss {wire_cap}
Cw_do_mid do_mid vss {wire_cap}
Cw_dd_mid dd_mid vss {wire_cap}
Cw_pdrain pdrain vss {wire_cap}
Cw_ndrain ndrain vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}
Cw_ib_pre ib_pre vss {wire_cap}

.ends chargepump
