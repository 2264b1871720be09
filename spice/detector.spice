* Level detector on the LNA tank, with a replica reference
.subckt detector in_p in_n det ref ref_low vb_det ib_det vdd vss

* ref_low buffer
xlow1p low_gain_n ref_low vdd vdd sg13_lv_pmos w=1u l=0.13u $ minimum inverter, isolates the bridge
xlow1n low_gain_n ref_low vss vss sg13_lv_nmos w=0.5u l=0.13u $ minimum inverter
xlow2p low_gain low_gain_n vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives four switch gates
xlow2n low_gain low_gain_n vss vss sg13_lv_nmos w=1u l=0.13u $ drives four switch gates

* pmos reference
xpd ib_det ib_det vdd vdd sg13_lv_pmos w=16u l=4u $ 20 uA diode, long L for matching
xpgm gm_diode ib_det vdd vdd sg13_lv_pmos w=16u l=4u $ 20 uA into the gm cell

* gm cell
* The stage current follows dVgs/R, so gm times the rppd loads holds over rppd corners.
xngd gm_diode gm_diode vss vss sg13_lv_nmos w=4u l=2u $ reference diode at 20 uA
xngx gm_mirror gm_diode gm_source vss sg13_lv_nmos w=32u l=2u $ eight times wider, sets dVgs
xrgx gm_source vss vss rppd w=1u l=31.27u $ 8.2 kohm, 24 uA at typical
xpgd gm_mirror gm_mirror vdd vdd sg13_lv_pmos w=16u l=4u $ gm cell diode
xpgt tail_bias gm_mirror vdd vdd sg13_lv_pmos w=16u l=4u $ copy for the tail mirrors
xngt tail_bias tail_bias vss vss sg13_lv_nmos w=16u l=2u $ tail unit, low Vdsat
xpgg gate_mirror gm_mirror vdd vdd sg13_lv_pmos w=16u l=4u $ copy for the gate bias
xngg gate_mirror gate_mirror vss vss sg13_lv_nmos w=2u l=1u $ mirror diode
xngw wide_bias gate_mirror vss vss sg13_lv_nmos w=2u l=1u $ 1:1 copy
xpwd wide_bias wide_bias vdd vdd sg13_lv_pmos w=32u l=0.5u $ low-Vdsat diode
xpwb bias_gate wide_bias vdd vdd sg13_lv_pmos w=32u l=0.5u $ low Vdsat, bias_gate sits 0.2 V below vdd at ss

* gate bias replica
xngb bias_gate bias_gate bias_source vss sg13_lv_nmos w=0.75u l=0.13u $ input device over 16
xrgb1 bias_source bias_tail vss rppd w=1u l=12.17u $ 16 times the source resistor
xrgb2 bias_tail vss vss rppd w=1u l=21.15u $ 5.5 kohm, puts the tails near 0.16 V

* stage 1
xcc1p in_p gate1_p cap_cmim w=10u l=10u $ 150 fF, ten times the gate node
xcc1n in_n gate1_n cap_cmim w=10u l=10u $ 150 fF
xrb1p gate1_p bias_gate vss rppd w=0.5u l=38.46u $ 20 kohm bias feed
xrb1n gate1_n bias_gate vss rppd w=0.5u l=38.46u $ 20 kohm bias feed
xm1p drain1_p gate1_p source1_p vss sg13_lv_nmos w=12u l=0.13u ng=3 $ best gain at 5.5 GHz for 0.32 mA
xm1n drain1_n gate1_n source1_n vss sg13_lv_nmos w=12u l=0.13u ng=3 $ best gain at 5.5 GHz for 0.32 mA
xrl1p vdd drain1_p vss rppd w=1u l=4.31u $ 1.19 kohm load, 0.38 V drop
xrl1n vdd drain1_n vss rppd w=1u l=4.31u $ 1.19 kohm load
xrs1p source1_p tail1 vss rppd w=2u l=1.40u $ 200 ohm high-gain degeneration
xrs1n source1_n tail1 vss rppd w=2u l=1.40u $ 200 ohm high-gain degeneration
xsw1 source1_p low_gain source1_n vss sg13_lv_nmos w=20u l=0.13u ng=4 $ about 45 ohm on, shorts the degeneration
xt1 tail1 tail_bias vss vss sg13_lv_nmos w=512u l=2u ng=32 $ 32 units, 0.77 mA at typical

* stage 2
xcc2p drain1_p gate2_p cap_cmim w=10u l=10u $ 150 fF
xcc2n drain1_n gate2_n cap_cmim w=10u l=10u $ 150 fF
xrb2p gate2_p bias_gate vss rppd w=0.5u l=38.46u $ 20 kohm bias feed
xrb2n gate2_n bias_gate vss rppd w=0.5u l=38.46u $ 20 kohm bias feed
xm2p drain2_p gate2_p source2_p vss sg13_lv_nmos w=12u l=0.13u ng=3 $ as stage 1
xm2n drain2_n gate2_n source2_n vss sg13_lv_nmos w=12u l=0.13u ng=3 $ as stage 1
xrl2p vdd drain2_p vss rppd w=1u l=4.31u $ 1.19 kohm load
xrl2n vdd drain2_n vss rppd w=1u l=4.31u $ 1.19 kohm load
xrs2p source2_p tail2 vss rppd w=2u l=1.40u $ 200 ohm degeneration
xrs2n source2_n tail2 vss rppd w=2u l=1.40u $ 200 ohm degeneration
xsw2 source2_p low_gain source2_n vss sg13_lv_nmos w=20u l=0.13u ng=4 $ as stage 1
xt2 tail2 tail_bias vss vss sg13_lv_nmos w=512u l=2u ng=32 $ 32 units

* stage 3
xcc3p drain2_p gate3_p cap_cmim w=10u l=10u $ 150 fF
xcc3n drain2_n gate3_n cap_cmim w=10u l=10u $ 150 fF
xrb3p gate3_p bias_gate vss rppd w=0.5u l=38.46u $ 20 kohm bias feed
xrb3n gate3_n bias_gate vss rppd w=0.5u l=38.46u $ 20 kohm bias feed
xm3p drain3_p gate3_p source3_p vss sg13_lv_nmos w=12u l=0.13u ng=3 $ as stage 1
xm3n drain3_n gate3_n source3_n vss sg13_lv_nmos w=12u l=0.13u ng=3 $ as stage 1
xrl3p vdd drain3_p vss rppd w=1u l=4.31u $ 1.19 kohm load
xrl3n vdd drain3_n vss rppd w=1u l=4.31u $ 1.19 kohm load
xrs3p source3_p tail3 vss rppd w=2u l=1.40u $ 200 ohm degeneration
xrs3n source3_n tail3 vss rppd w=2u l=1.40u $ 200 ohm degeneration
xsw3 source3_p low_gain source3_n vss sg13_lv_nmos w=20u l=0.13u ng=4 $ as stage 1
xt3 tail3 tail_bias vss vss sg13_lv_nmos w=512u l=2u ng=32 $ 32 units

* rectifier
xr1 vdd drain3_p rectified vss sg13_lv_nmos w=8u l=0.3u $ 2.4 um2 for matching, light load on stage 3
xr2 vdd drain3_n rectified vss sg13_lv_nmos w=8u l=0.3u $ matched to xr1
xrsk rectified vb_det vss vss sg13_lv_nmos w=2u l=1u $ 20 uA unit
xch rectified vss cap_cmim w=12u l=12u $ 216 fF hold
xrf rectified det vss rppd w=0.5u l=38.46u $ 20 kohm, 5 ns with xcf
xcf det vss cap_cmim w=13u l=13u $ 254 fF, also absorbs comparator kickback

* replica offset
* The legs are sized for an attack near -30.5 dBm with this LNA's 22 dB of gain at tt.
* Offset current flows into replica_high and out of replica_low, so the replica pair sees the
* stage 3 outputs split by a DC step and rectifies by the same law as the signal.
xra1 drain3_p replica_high vss rppd w=0.5u l=19.23u $ 10 kohm
xra2 drain3_n replica_low vss rppd w=0.5u l=19.23u $ 10 kohm
xcrh replica_high vss cap_cmim w=6u l=6u $ 54 fF, removes the carrier
xcrl replica_low vss cap_cmim w=6u l=6u $ 54 fF
* About 45 % of the offset current is set by xrv from vdd, because the preamp gain drops with supply.
xofp offset_bias ib_det vdd vdd sg13_lv_pmos w=17.6u l=4u $ 22 uA fixed part
xrv vdd offset_bias vss rppd w=0.5u l=75.0u $ 39 kohm supply-tracking part
xofd offset_bias offset_bias vss vss sg13_lv_nmos w=8u l=4u $ offset diode, about 40 uA
xofm offset_pmos offset_bias vss vss sg13_lv_nmos w=8u l=4u $ 1:1 copy
xopd offset_pmos offset_pmos vdd vdd sg13_lv_pmos w=16u l=4u $ pmos diode
xlega replica_high offset_pmos vdd vdd sg13_lv_pmos w=1.59u l=4u $ 4.2 uA in both states
xlegb leg_high offset_pmos vdd vdd sg13_lv_pmos w=1.114u l=4u $ 3.0 uA more in high gain
xlegs replica_high low_gain leg_high vdd sg13_lv_pmos w=2u l=0.13u $ on in high gain
xsnka replica_low offset_bias vss vss sg13_lv_nmos w=0.794u l=4u $ 3.3 uA in both states
xsnkb sink_high offset_bias vss vss sg13_lv_nmos w=0.557u l=4u $ 2.3 uA more in high gain
xsnks replica_low low_gain_n sink_high vss sg13_lv_nmos w=2u l=0.13u $ on in high gain

* replica rectifier
xq1 vdd replica_high replica_rectified vss sg13_lv_nmos w=16u l=0.3u ng=2 $ two xr1 fingers at twice the current, lower offset
xq2 vdd replica_low replica_rectified vss sg13_lv_nmos w=16u l=0.3u ng=2 $ matched to xq1
xqsk replica_rectified vb_det vss vss sg13_lv_nmos w=4u l=1u ng=2 $ two 20 uA units
xchr replica_rectified vss cap_cmim w=17u l=17u $ 434 fF, twice xch
xrfr replica_rectified ref vss rppd w=0.5u l=38.46u $ as xrf
xcfr ref vss cap_cmim w=13u l=13u $ as xcf
.ends detector
