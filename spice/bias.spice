* Bias generators, all from the 50 uA bench reference
.subckt bias iref vb_cg vb_gm vb_tail vb_lo vb_sf vb_sink vb_det ib_det vdd vss

* master and PMOS distribution
* L = 0.5 um for output resistance, 4 um fingers throughout
xmaster iref iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xpfeed pgate iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xpdiode pgate pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xcpgate pgate vdd cap_cmim w=10u l=10u

* mixer tail gate, 50 uA reference
* The reference sits under a Gm replica driven from vb_gm, so its drain is at the Gm source
* level like the real tails'. At 0.13 V the tails are near Vdsat, and a plain diode
* reference lost a quarter of the tail current at ss_cold.
xp_tail vb_tail pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xcas_tail vb_tail vb_gm tail_ref vss sg13_lv_nmos w=4u l=0.13u
xd_tail tail_ref vb_tail vss vss sg13_lv_nmos w=5u l=0.25u
xc_tail vb_tail vss cap_cmim w=10u l=10u

* follower current-source gate, a PMOS 50 uA unit
xn_sink vb_sink iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xd_sink vb_sink vb_sink vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4
xc_sink vb_sink vdd cap_cmim w=10u l=10u

* detector bias: 20 uA diode and a 20 uA sink
xp_det vb_det pgate vdd vdd sg13_lv_pmos w=3.2u l=0.5u
xd_det vb_det vb_det vss vss sg13_lv_nmos w=2u l=1u
xc_det vb_det vss cap_cmim w=10u l=10u
xn_ibdet ib_det iref vss vss sg13_lv_nmos w=4u l=0.5u

* CG replica at 112 uA for 3.4 mA a side; wider than 1/30 because its single finger runs weaker
* source resistor is 30x the input coil's loss, so the coil drop is replicated
* Fed from the low-headroom distribution, because a pgate feed ran out of headroom at 1.08 V.
xp_cg vb_cg plow vdd vdd sg13_lv_pmos w=144u l=0.5u ng=36
xd_cg vb_cg vb_cg cg_src vss sg13_lv_nmos w=2.54u l=0.13u
xr_cg cg_src vss vss rppd w=2u l=3.4u
xc_cg vb_cg vss cap_cmim w=10u l=10u

* low-headroom PMOS distribution at 0.8 uA/um, for outputs that sit close to vdd
xlfeed plow iref vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xldiode plow plow vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16
xclow plow vdd cap_cmim w=10u l=10u

* Gm replica, one 4 um finger at the Gm pair's density, source held at 0.13 V for the tails
* A single narrow finger runs at another Vth, so the replica keeps the pair's finger width.
xp_gm vb_gm plow vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24
xd_gm vb_gm vb_gm gm_src vss sg13_lv_nmos w=4u l=0.13u
xr_gm gm_src vss vss rppd w=0.5u l=3.3u
xc_gm vb_gm vss cap_cmim w=10u l=10u

* LO common mode: one 4 um quad finger at the quad's density on a 0.41 V source
xp_lo vb_lo plow vdd vdd sg13_lv_pmos w=33u l=0.5u ng=8
xd_lo vb_lo vb_lo lo_src vss sg13_lv_nmos w=4u l=0.13u
xr_lo lo_src vss vss rppd w=0.5u l=30u
xc_lo vb_lo vss cap_cmim w=10u l=10u

* follower replica, 1/10 of a follower with its well on its source
* 1.5 kohm puts the gates near 75 mV and the outputs near 0.6 V
xp_sf sf_out pgate vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
xd_sf vb_sf vb_sf sf_out sf_out sg13_lv_pmos w=6.4u l=0.13u
xr_sf vb_sf vss vss rppd w=0.5u l=2.6u
xc_sf vb_sf vss cap_cmim w=10u l=10u
.ends bias
