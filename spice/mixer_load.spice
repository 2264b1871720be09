* Mixer loads, IF shunt and LO coupling
.subckt mixer_load if_p if_n lo_in_p lo_in_n lo_p lo_n vb_lo vdd vss

* rppd loads carry the quad current
* 770 ohm: about 0.3 V drop at the quad's 0.4 mA, sets (2/pi) gm_eff R_L
xrl_p vdd if_p vss rppd w=4u l=11.5u
xrl_n vdd if_n vss rppd w=4u l=11.5u

* IF shunt, 250 fF differential: pole near 410 MHz, LO rejection
xcif if_p if_n cap_cmim w=13u l=13u

* LO coupling and bias
* 1.8 pF against about 120 fF of quad gates per line, so the quad sees most of the LO
xclo_p lo_in_p lo_p cap_cmim w=34u l=34u
xclo_n lo_in_n lo_n cap_cmim w=34u l=34u
* 5 kohm: corner well below the LO, light load on the 50 ohm source
xrlo_p vb_lo lo_p vss rppd w=0.5u l=9.5u
xrlo_n vb_lo lo_n vss rppd w=0.5u l=9.5u

* estimated wire loads
xw_ifp if_p vss cparasitic c=10f
xw_ifn if_n vss cparasitic c=10f
xw_lop lo_p vss cparasitic c=8f
xw_lon lo_n vss cparasitic c=8f
.ends mixer_load
