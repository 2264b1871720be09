* Two-bit switched cap_cmim bank across the LNA tank
.subckt lna_bank out_p out_n band0 band1 vdd vss

* fixed trim, sets code 0
xcfix out_p out_n cap_cmim w=1.21u l=1.21u

* tank damping, 5.9 kohm plain and 780 ohm in series with 13 fF
* The series branch's conductance rises with frequency, where the coil's falls, and falls with
* the fast passives, where the plain rppd's rises. Half and half keeps the gain flat over the codes
* and about equal at ss_hot and at the slow-device, fast-passive crossing.
xrdamp out_p out_n vss rppd w=1u l=22.6u
xrdamp_p out_p damp_p vss rppd w=1u l=1.25u
xcdamp damp_p damp_n cap_cmim w=2.9u l=2.9u
xrdamp_n damp_n out_n vss rppd w=1u l=1.25u

* bit 0: one unit cap a side
xc0_p out_p a0 cap_cmim w=3.37u l=3.37u
xc0_n out_n b0 cap_cmim w=3.37u l=3.37u
* 12 um: Ron well under 1/(w C) of the unit, small off capacitance
xsw0 a0 g0 b0 vss sg13_lv_nmos w=12u l=0.13u ng=3

* bit 1: twice the unit
xc1_p out_p a1 cap_cmim w=4.77u l=4.77u
xc1_n out_n b1 cap_cmim w=4.77u l=4.77u
xsw1 a1 g1 b1 vss sg13_lv_nmos w=24u l=0.13u ng=6

* control inverters: band high drives the gate high and the switch nodes low
* The second stage is strong because it must hold the switch gate against coupling.
* Both stages run between inner rails, so no gate sits at a supply rail, where the tank's
* coupling of a millivolt would take it past the oxide limit at 1.32 V.
xi0a_p nb0 band0 rail_high vdd sg13_lv_pmos w=1u l=0.13u
xi0a_n nb0 band0 rail_low vss sg13_lv_nmos w=0.5u l=0.13u
xi0b_p g0 nb0 rail_high vdd sg13_lv_pmos w=4u l=0.13u
xi0b_n g0 nb0 rail_low vss sg13_lv_nmos w=2u l=0.13u
xi1a_p nb1 band1 rail_high vdd sg13_lv_pmos w=1u l=0.13u
xi1a_n nb1 band1 rail_low vss sg13_lv_nmos w=0.5u l=0.13u
xi1b_p g1 nb1 rail_high vdd sg13_lv_pmos w=4u l=0.13u
xi1b_n g1 nb1 rail_low vss sg13_lv_nmos w=2u l=0.13u

* inner rails, 0.96 and 0.04 of the supply
xrail_1 vdd rail_high vss rppd w=0.5u l=2.6u
xrail_2 rail_high rail_low vss rppd w=0.5u l=59.2u
xrail_3 rail_low vss vss rppd w=0.5u l=2.6u
xc_high rail_high vss cap_cmim w=15u l=15u
xc_low rail_low vss cap_cmim w=15u l=15u

* gate hold caps: the switch's own capacitance would pump the gate past the supply
* split to both rails, so either level is held
xcg0_l g0 vss cap_cmim w=12u l=12u
xcg0_h vdd g0 cap_cmim w=12u l=12u
xcg1_l g1 vss cap_cmim w=12u l=12u
xcg1_h vdd g1 cap_cmim w=12u l=12u

* Switch nodes sit at vss when on and at half the supply when off.
* Half the supply keeps an off switch's oxide within 1.32 V under the full tank swing.
xdiv0_t nb0 m0 vss rppd w=0.5u l=20u
xdiv0_b m0 vss vss rppd w=0.5u l=20u
xdiv1_t nb1 m1 vss rppd w=0.5u l=20u
xdiv1_b m1 vss vss rppd w=0.5u l=20u
* An on switch's nodes carry about 10 mV of RF across its Ron. A weak pull-up lifts them
* about 50 mV above vss so that the gate-drain voltage stays within 1.32 V at ff_cold.
xpull0 vdd m0 vss rhigh w=0.5u l=80u
xpull1 vdd m1 vss rhigh w=0.5u l=80u
* about 20 kohm: high against the unit's reactance, so the tank Q holds
xrb0_p m0 a0 vss rppd w=0.5u l=40u
xrb0_n m0 b0 vss rppd w=0.5u l=40u
xrb1_p m1 a1 vss rppd w=0.5u l=40u
xrb1_n m1 b1 vss rppd w=0.5u l=40u

* estimated wire loads
xw_a0 a0 vss cparasitic c=3f
xw_b0 b0 vss cparasitic c=3f
xw_a1 a1 vss cparasitic c=4f
xw_b1 b1 vss cparasitic c=4f
.ends lna_bank
