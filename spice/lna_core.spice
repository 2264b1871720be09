* LNA core: cascoded common-gate pair with a switched gain-step shunt
.subckt lna_core in_p in_n out_p out_n vb_cg lna_low vdd vss

* common-gate pair
* 64 um: gm + gmb near 20 mS at 3 mA in ss_hot, so Zin stays near 50 ohm a side
xcg_p cas_p vb_cg in_p vss sg13_lv_nmos w=64u l=0.13u ng=16
xcg_n cas_n vb_cg in_n vss sg13_lv_nmos w=64u l=0.13u ng=16

* cascode, gate at vdd
* same size as the CG device: low impedance at cas, takes the tank swing
xcas_p out_p vdd cas_p vss sg13_lv_nmos w=64u l=0.13u ng=16
xcas_n out_n vdd cas_n vss sg13_lv_nmos w=64u l=0.13u ng=16

* CG gate decoupling, common mode only (the pair's gates are a differential virtual ground)
xcdec vb_cg vss cap_cmim w=30u l=30u

* gain-step shunt across the tank
* 2 x 220 ohm rppd with the switch between them: about -10 dB against the loaded tank
xrsh_p out_p mid_p vss rppd w=4u l=3.1u
xrsh_n out_n mid_n vss rppd w=4u l=3.1u
* PMOS switch at the differential virtual ground; 30 um: Ron small against the shunt, little junction load on the tank
xsw mid_p sw_gate mid_n vdd sg13_lv_pmos w=30u l=0.13u ng=6

* control inverter: lna_low high turns the shunt on
xinv_p sw_gate lna_low vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
xinv_n sw_gate lna_low vss vss sg13_lv_nmos w=4u l=0.13u
* The switch's gate capacitance couples the tank swing onto its gate, which then rises
* above vdd at -15 dBm in forced high gain. Caps to both rails hold it still at 5.5 GHz.
xcgate_h sw_gate vdd cap_cmim w=17u l=17u
xcgate_l sw_gate vss cap_cmim w=17u l=17u

* estimated wire loads
xw_inp in_p vss cparasitic c=10f
xw_inn in_n vss cparasitic c=10f
xw_outp out_p vss cparasitic c=15f
xw_outn out_n vss cparasitic c=15f
.ends lna_core
