* Mixer transconductor: AC-coupled degenerated pair on two tail mirrors
.subckt mixer_gm in_p in_n x_p x_n vb_gm vb_tail vdd vss

* input coupling from the tank
* 700 fF against about 70 fF of gate with its Miller part
xcin_p in_p g_p cap_cmim w=21u l=21u
xcin_n in_n g_n cap_cmim w=21u l=21u
* gate bias, 10 kohm keeps the tank's Q
xrg_p vb_gm g_p vss rppd w=0.5u l=19u
xrg_n vb_gm g_n vss rppd w=0.5u l=19u

* Gm pair, 0.75 mA a side
* 40 um: modest overdrive, and less capacitance at the quad sources
xgm_p x_p g_p s_p vss sg13_lv_nmos w=40u l=0.13u ng=10
xgm_n x_n g_n s_n vss sg13_lv_nmos w=40u l=0.13u ng=10

* differential degeneration
* 2 x 260 ohm: gm_eff near 2.6 mS, so the pair stays linear to 0.55 V differential at the gates
xrdeg_p s_p s_mid vss rppd w=4u l=3.75u
xrdeg_n s_mid s_n vss rppd w=4u l=3.75u

* tail mirrors, 10x the 75 uA tail reference
xtail_p s_p vb_tail vss vss sg13_lv_nmos w=150u l=0.5u ng=30
xtail_n s_n vb_tail vss vss sg13_lv_nmos w=150u l=0.5u ng=30

* estimated wire loads
xw_xp x_p vss cparasitic c=8f
xw_xn x_n vss cparasitic c=8f
.ends mixer_gm
