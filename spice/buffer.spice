* Baseband buffer: AC-coupled PMOS source followers
.subckt buffer in_p in_n out_p out_n vb_sf vb_sink vdd vss

* input coupling, 1 pF with 40 kohm: corner near 4 MHz
xcin_p in_p g_p cap_cmim w=26u l=26u
xcin_n in_n g_n cap_cmim w=26u l=26u
xrg_p vb_sf g_p vss rppd w=0.5u l=77u
xrg_n vb_sf g_n vss rppd w=0.5u l=77u

* followers, 0.5 mA a side
* Each n-well is tied to its own source, so there is no body effect and the gain stays near 0.9.
* 64 um: 1/gm near 150 ohm against 5 kohm and 1 pF a side, and a low Vgs for headroom
xsf_p vss g_p out_p out_p sg13_lv_pmos w=64u l=0.13u ng=16
xsf_n vss g_n out_n out_n sg13_lv_pmos w=64u l=0.13u ng=16

* current sources from vdd, 10x the 50 uA bias unit
* 160 um: Vdsat under 0.2 V, so the sources stay saturated at the output peak at 1.08 V
xsrc_p out_p vb_sink vdd vdd sg13_lv_pmos w=160u l=0.5u ng=40
xsrc_n out_n vb_sink vdd vdd sg13_lv_pmos w=160u l=0.5u ng=40

* estimated wire loads
xw_outp out_p vss cparasitic c=10f
xw_outn out_n vss cparasitic c=10f
.ends buffer
