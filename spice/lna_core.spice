* LNA core: cascoded common-gate pair with a current-steering gain step
.subckt lna_core in_p in_n out_p out_n vb_cg lna_low vdd vss

* common-gate pair, split 20:44 for the gain step
* 64 um in all: gm + gmb near 20 mS at 3 mA in ss_hot, so Zin stays near 50 ohm a side
xcga_p cas_a_p vb_cg in_p vss sg13_lv_nmos w=20u l=0.13u ng=5
xcga_n cas_a_n vb_cg in_n vss sg13_lv_nmos w=20u l=0.13u ng=5
xcgd_p cas_d_p vb_cg in_p vss sg13_lv_nmos w=44u l=0.13u ng=11
xcgd_n cas_d_n vb_cg in_n vss sg13_lv_nmos w=44u l=0.13u ng=11

* cascodes to the tank, gates on the inner rail
xcasa_p out_p rail_high cas_a_p vss sg13_lv_nmos w=20u l=0.13u ng=5
xcasa_n out_n rail_high cas_a_n vss sg13_lv_nmos w=20u l=0.13u ng=5
xcasd_p out_p gate_hg cas_d_p vss sg13_lv_nmos w=44u l=0.13u ng=11
xcasd_n out_n gate_hg cas_d_n vss sg13_lv_nmos w=44u l=0.13u ng=11

* steering cascodes into vdd
* In low gain the 44 um halves send their current to vdd. The split is made at the input node
* by the width ratio, so the step is 20 log(64/20) = 10.1 dB whatever the tank's tuning and loss.
xdump_p vdd gate_lg cas_d_p vss sg13_lv_nmos w=44u l=0.13u ng=11
xdump_n vdd gate_lg cas_d_n vss sg13_lv_nmos w=44u l=0.13u ng=11

* CG gate decoupling, common mode only (the pair's gates are a differential virtual ground)
xcdec vb_cg vss cap_cmim w=30u l=30u

* inner rails, 0.99, 0.3 and 0.04 of the supply
* Every gate below swings between these levels and never reaches a supply rail. At 1.32 V a
* gate at a rail has no margin to the oxide limit, and the tank couples millivolts onto it.
* rail_high sits as near the supply as the string allows: the tank cascodes' sources follow their
* gates, and the tank's peak at -15 dBm leaves them little drain-source margin.
xrail_1 vdd rail_high vss rppd w=0.5u l=0.5u
xrail_2 rail_high off_level vss rppd w=0.5u l=42.3u
xrail_3 off_level rail_low vss rppd w=0.5u l=16.9u
xrail_4 rail_low vss vss rppd w=0.5u l=2.6u
xc_high rail_high vss cap_cmim w=20u l=20u
xc_off off_level vss cap_cmim w=20u l=20u
xc_low rail_low vss cap_cmim w=10u l=10u

* steering gate drivers
* lna_low high takes gate_lg up to rail_high and gate_hg down to off_level. The off level holds an
* off cascode's gate to drain within the oxide limit at the tank's peak.
xinv1_p low_n lna_low rail_high vdd sg13_lv_pmos w=1u l=0.13u
xinv1_n low_n lna_low rail_low vss sg13_lv_nmos w=0.5u l=0.13u
xinv2_p gate_lg low_n rail_high vdd sg13_lv_pmos w=4u l=0.13u
xinv2_n gate_lg low_n off_level vss sg13_lv_nmos w=2u l=0.13u
xinv3_p gate_hg gate_lg rail_high vdd sg13_lv_pmos w=4u l=0.13u
xinv3_n gate_hg gate_lg off_level vss sg13_lv_nmos w=2u l=0.13u
* both gate nodes are differential virtual grounds, so the caps only hold their common mode
xclg gate_lg vss cap_cmim w=15u l=15u
xchg gate_hg vss cap_cmim w=15u l=15u
.ends lna_core
