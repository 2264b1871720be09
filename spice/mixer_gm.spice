* Mixer transconductor: AC-coupled degenerated pair on two tail mirrors
.subckt mixer_gm in_p in_n x_p x_n vb_gm vb_tail vdd vss

* input coupling from the tank
* 270 fF against the gate with its Miller part, a divider that sets the Gm pair's drive
xcin_p in_p g_p cap_cmim w=13u l=13u
xcin_n in_n g_n cap_cmim w=13u l=13u
* gate bias, 10 kohm keeps the tank's Q
xrg_p vb_gm g_p vss rppd w=0.5u l=19u
xrg_n vb_gm g_n vss rppd w=0.5u l=19u

* gate stoppers, about 15 ohm
* The doubled degeneration left mu at 1.0006 near 33 GHz at ss_cold; these damp it.
xrs_p g_p gs_p vss rppd w=14u l=0.6u
xrs_n g_n gs_n vss rppd w=14u l=0.6u

* Gm pair, 0.75 mA a side
* 40 um: modest overdrive, and less capacitance at the quad sources
xgm_p x_p gs_p s_p vss sg13_lv_nmos w=40u l=0.13u ng=10
xgm_n x_n gs_n s_n vss sg13_lv_nmos w=40u l=0.13u ng=10

* differential degeneration
* 2 x 400 ohm, in parallel with the tails' drain capacitance at 5.5 GHz
* The RF current stays under the quad's reduced DC current up to the 1 dB point.
xrdeg_p s_p s_mid vss rppd w=4u l=6u
xrdeg_n s_mid s_n vss rppd w=4u l=6u

* tail mirrors, 15x the 50 uA tail reference
* L = 0.25 um halves the drain capacitance, which would otherwise bypass the degeneration at RF.
xtail_p s_p vb_tail vss vss sg13_lv_nmos w=75u l=0.25u ng=15
xtail_n s_n vb_tail vss vss sg13_lv_nmos w=75u l=0.25u ng=15

* current bleed, 1.45 kohm from vdd to each quad source
* The quad then carries about 0.35 of the 0.75 mA a side and switches in a narrower LO window,
* so the gain moves less with the LO level.
xbl_p vdd x_p vss rppd w=2u l=12u
xbl_n vdd x_n vss rppd w=2u l=12u

* estimated wire loads
xw_xp x_p vss cparasitic c=8f
xw_xn x_n vss cparasitic c=8f
.ends mixer_gm
