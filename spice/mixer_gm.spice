* Mixer transconductor: AC-coupled degenerated pair on two tail mirrors
.subckt mixer_gm in_p in_n x_p x_n vb_gm vb_tail vdd vss

* input coupling from the tank
* 125 fF against the gate with its Miller part, and 6 fF to vss
* The gate gets about 0.72 of the tank swing, so at -15 dBm its peak stays under 1.32 V from bulk
* at ss_cold_high, where vb_gm is highest. The 6 fF keeps the mixer's load on the tank at 35 fF a side.
xcin_p in_p g_p cap_cmim w=9u l=9u
xcin_n in_n g_n cap_cmim w=9u l=9u
xcsh_p g_p vss cap_cmim w=1.9u l=1.9u
xcsh_n g_n vss cap_cmim w=1.9u l=1.9u

* gate bias, 2.6 kohm
* It also loads each tank side with about 7.5 kohm and takes 0.8 dB off the LNA, which keeps the
* tank cascodes within 1.32 V from drain to source at -15 dBm at ss_cold_high.
xrg_p vb_gm g_p vss rppd w=0.5u l=5u
xrg_n vb_gm g_n vss rppd w=0.5u l=5u

* gate stoppers, about 15 ohm
* The doubled degeneration left mu at 1.0006 near 33 GHz at ss_cold; these damp it.
xrs_p g_p gs_p vss rppd w=14u l=0.6u
xrs_n g_n gs_n vss rppd w=14u l=0.6u

* Gm pair, 0.75 mA a side
* 40 um: modest overdrive, and less capacitance at the quad sources
xgm_p x_p gs_p s_p vss sg13_lv_nmos w=40u l=0.13u ng=10
xgm_n x_n gs_n s_n vss sg13_lv_nmos w=40u l=0.13u ng=10

* differential degeneration
* 2 x 200 ohm, in parallel with the tails' drain capacitance at 5.5 GHz
* It makes up the drive lost to the divider and the gate bias. The RF current stays under the
* quad's reduced DC current up to the 1 dB point.
xrdeg_p s_p s_mid vss rppd w=4u l=3u
xrdeg_n s_mid s_n vss rppd w=4u l=3u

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
