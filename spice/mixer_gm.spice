* Mixer transconductor: AC-coupled degenerated pair on two tail mirrors
.subckt mixer_gm in_p in_n x_p x_n vb_gm vb_tail vdd vss

* input coupling from the tank
* 270 fF against the gate with its Miller part, a divider that sets the Gm pair's drive
xcin_p in_p g_p cap_cmim w=13u l=13u
xcin_n in_n g_n cap_cmim w=13u l=13u
* gate bias, 10 kohm keeps the tank's Q
xrg_p vb_gm g_p vss rppd w=0.5u l=19u
xrg_n vb_gm g_n vss rppd w=0.5u l=19u

* Gm pair, 0.75 mA a side
* 40 um: modest overdrive, and less capacitance at the quad sources
xgm_p x_p g_p s_p vss sg13_lv_nmos w=40u l=0.13u ng=10
xgm_n x_n g_n s_n vss sg13_lv_nmos w=40u l=0.13u ng=10

* differential degeneration
* 2 x 200 ohm, in parallel with the tails' drain capacitance at 5.5 GHz
xrdeg_p s_p s_mid vss rppd w=4u l=3.0u
xrdeg_n s_mid s_n vss rppd w=4u l=3.0u

* tail mirrors, 15x the 50 uA tail reference
* L = 0.25 um halves the drain capacitance, which would otherwise bypass the degeneration at RF.
xtail_p s_p vb_tail vss vss sg13_lv_nmos w=75u l=0.25u ng=15
xtail_n s_n vb_tail vss vss sg13_lv_nmos w=75u l=0.25u ng=15

* estimated wire loads
xw_xp x_p vss cparasitic c=8f
xw_xn x_n vss cparasitic c=8f
.ends mixer_gm
