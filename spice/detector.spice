* Level detector on the LNA tank, with a replica reference
.subckt detector in_p in_n det ref ref_low vb_det ib_det vdd vss

* inner rails, 0.96 and 0.04 of vdd
* Gates inside the detector swing between these rails, because a gate at a rail has no oxide
* margin at 1.32 V once the tank couples onto it.
xrail_top vdd rail_high vss rppd w=0.5u l=2.6u
xrail_mid rail_high rail_low vss rppd w=0.5u l=59.8u
xrail_bottom rail_low vss vss rppd w=0.5u l=2.6u
xc_high rail_high vss cap_cmim w=20u l=20u
xc_low rail_low vss cap_cmim w=20u l=20u

* ref_low buffer
xlow1p low_gain_n ref_low rail_high vdd sg13_lv_pmos w=1u l=0.13u
xlow1n low_gain_n ref_low rail_low vss sg13_lv_nmos w=0.5u l=0.13u
xlow2p low_gain low_gain_n rail_high vdd sg13_lv_pmos w=2u l=0.13u
xlow2n low_gain low_gain_n rail_low vss sg13_lv_nmos w=1u l=0.13u

* pmos reference, 20 uA
xpd ib_det ib_det vdd vdd sg13_lv_pmos w=16u l=4u
xpgm gm_diode ib_det vdd vdd sg13_lv_pmos w=16u l=4u

* gm cell
* The stage current follows dVgs/R, so gm times the rppd loads holds over rppd corners.
xngd gm_diode gm_diode vss vss sg13_lv_nmos w=4u l=2u
xngx gm_mirror gm_diode gm_source vss sg13_lv_nmos w=32u l=2u
xrgx gm_source vss vss rppd w=1u l=31.27u
xpgd gm_mirror gm_mirror vdd vdd sg13_lv_pmos w=16u l=4u
xpgt tail_bias gm_mirror vdd vdd sg13_lv_pmos w=16u l=4u
xngt tail_bias tail_bias vss vss sg13_lv_nmos w=16u l=2u
xpgg gate_mirror gm_mirror vdd vdd sg13_lv_pmos w=16u l=4u
xngg gate_mirror gate_mirror vss vss sg13_lv_nmos w=2u l=1u
xngw wide_bias gate_mirror vss vss sg13_lv_nmos w=2u l=1u
xpwd wide_bias wide_bias vdd vdd sg13_lv_pmos w=32u l=0.5u
xpwb bias_gate wide_bias vdd vdd sg13_lv_pmos w=32u l=0.5u

* gate bias replica, a sixteenth of a stage side
* 6.3 kohm puts the tails near 0.18 V
xngb bias_gate bias_gate bias_source vss sg13_lv_nmos w=0.75u l=0.13u
xrgb bias_source vss vss rppd w=1u l=24u

* stage 1 with the gain step
* Pair a always runs, and the d current runs the straight pair in low gain and the crossed pair
* in high gain. The gain is a + d or a - d, 9.5 dB apart, with the same DC in each load.
* 60 fF against about 27 fF of gate keeps the gates within the oxide limit at -15 dBm in forced
* high gain at ff_cold.
xcc1p in_p gate1_p cap_cmim w=6.3u l=6.3u
xcc1n in_n gate1_n cap_cmim w=6.3u l=6.3u
xrb1p gate1_p bias_gate vss rppd w=0.5u l=38.46u
xrb1n gate1_n bias_gate vss rppd w=0.5u l=38.46u
xm1ap drain1_p gate1_p source1_a vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1an drain1_n gate1_n source1_a vss sg13_lv_nmos w=8u l=0.13u ng=2
xm1sp drain1_p gate1_p source1_s vss sg13_lv_nmos w=4u l=0.13u
xm1sn drain1_n gate1_n source1_s vss sg13_lv_nmos w=4u l=0.13u
xm1xp drain1_n gate1_p source1_x vss sg13_lv_nmos w=4u l=0.13u
xm1xn drain1_p gate1_n source1_x vss sg13_lv_nmos w=4u l=0.13u
xrl1p vdd drain1_p vss rppd w=1u l=4.31u
xrl1n vdd drain1_n vss rppd w=1u l=4.31u
xt1a source1_a tail_bias vss vss sg13_lv_nmos w=352u l=2u ng=22
xt1d tail1_d tail_bias vss vss sg13_lv_nmos w=176u l=2u ng=11
xsw1s source1_s low_gain tail1_d vss sg13_lv_nmos w=20u l=0.13u ng=4
xsw1x source1_x low_gain_n tail1_d vss sg13_lv_nmos w=20u l=0.13u ng=4

* stage 2
xcc2p drain1_p gate2_p cap_cmim w=10u l=10u
xcc2n drain1_n gate2_n cap_cmim w=10u l=10u
xrb2p gate2_p bias_gate vss rppd w=0.5u l=38.46u
xrb2n gate2_n bias_gate vss rppd w=0.5u l=38.46u
xm2p drain2_p gate2_p tail2 vss sg13_lv_nmos w=12u l=0.13u ng=3
xm2n drain2_n gate2_n tail2 vss sg13_lv_nmos w=12u l=0.13u ng=3
xrl2p vdd drain2_p vss rppd w=1u l=4.31u
xrl2n vdd drain2_n vss rppd w=1u l=4.31u
xt2 tail2 tail_bias vss vss sg13_lv_nmos w=512u l=2u ng=32

* stage 3
xcc3p drain2_p gate3_p cap_cmim w=10u l=10u
xcc3n drain2_n gate3_n cap_cmim w=10u l=10u
xrb3p gate3_p bias_gate vss rppd w=0.5u l=38.46u
xrb3n gate3_n bias_gate vss rppd w=0.5u l=38.46u
xm3p drain3_p gate3_p tail3 vss sg13_lv_nmos w=12u l=0.13u ng=3
xm3n drain3_n gate3_n tail3 vss sg13_lv_nmos w=12u l=0.13u ng=3
xrl3p vdd drain3_p vss rppd w=1u l=4.31u
xrl3n vdd drain3_n vss rppd w=1u l=4.31u
xt3 tail3 tail_bias vss vss sg13_lv_nmos w=512u l=2u ng=32

* stage 3 output level
* a sixteenth of a load at a sixteenth of the current
xrlv vdd level3 vss rppd w=0.5u l=36.6u
xnlv level3 gate_mirror vss vss sg13_lv_nmos w=2u l=1u
xclv level3 vss cap_cmim w=20u l=20u

* rectifier
* AC-coupled and biased at level3 like the replica, so stage 3's offset drops out.
xcr1 drain3_p rect_p cap_cmim w=10u l=10u
xcr2 drain3_n rect_n cap_cmim w=10u l=10u
xrr1 rect_p level3 vss rppd w=0.5u l=38.46u
xrr2 rect_n level3 vss rppd w=0.5u l=38.46u
xr1 vdd rect_p rectified vss sg13_lv_nmos w=8u l=0.3u
xr2 vdd rect_n rectified vss sg13_lv_nmos w=8u l=0.3u
xrsk rectified vb_det vss vss sg13_lv_nmos w=2u l=1u
xch rectified vss cap_cmim w=12u l=12u
* 5 ns, which also absorbs the comparator's kickback
xrf rectified det vss rppd w=0.5u l=38.46u
xcf det vss cap_cmim w=13u l=13u

* replica offset
* Equal currents into replica_high and out of replica_low split the replica about level3, and any
* difference between them moves both rectifiers alike.
xra1 level3 replica_high vss rppd w=0.5u l=19.23u
xra2 level3 replica_low vss rppd w=0.5u l=19.23u
xcrh replica_high vss cap_cmim w=6u l=6u
xcrl replica_low vss cap_cmim w=6u l=6u
* xrv sets about 45 % of the offset current from vdd, because the preamp gain drops with supply.
xofp offset_bias ib_det vdd vdd sg13_lv_pmos w=17.6u l=4u
xrv vdd offset_bias vss rppd w=0.5u l=75.0u
xofd offset_bias offset_bias vss vss sg13_lv_nmos w=8u l=4u
xofm offset_pmos offset_bias vss vss sg13_lv_nmos w=8u l=4u
xopd offset_pmos offset_pmos vdd vdd sg13_lv_pmos w=16u l=4u

* offset legs
* Legs a run in both states and legs b add in high gain. The step between them is the static
* hysteresis of about 4.5 dB plus the 0.5 dB by which stage 1's gain step falls short of the LNA's.
xlega replica_high offset_pmos vdd vdd sg13_lv_pmos w=1.555u l=4u
xlegb leg_high offset_pmos vdd vdd sg13_lv_pmos w=1.613u l=4u
xlegs replica_high low_gain leg_high vdd sg13_lv_pmos w=2u l=0.13u
xsnka replica_low offset_bias vss vss sg13_lv_nmos w=0.7775u l=4u
xsnkb sink_high offset_bias vss vss sg13_lv_nmos w=0.8065u l=4u
xsnks replica_low low_gain_n sink_high vss sg13_lv_nmos w=2u l=0.13u

* replica rectifier
* two xr1 fingers at twice the current, for a lower offset
xq1 vdd replica_high replica_rectified vss sg13_lv_nmos w=16u l=0.3u ng=2
xq2 vdd replica_low replica_rectified vss sg13_lv_nmos w=16u l=0.3u ng=2
xqsk replica_rectified vb_det vss vss sg13_lv_nmos w=4u l=1u ng=2
xchr replica_rectified vss cap_cmim w=17u l=17u
xrfr replica_rectified ref vss rppd w=0.5u l=38.46u
xcfr ref vss cap_cmim w=13u l=13u
.ends detector
