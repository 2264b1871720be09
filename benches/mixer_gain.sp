dubalmix mixer_gain: mixer conversion gain with the drawn quad, 5.54 GHz against a 5.50 GHz LO
.include "$ROOT/spice/mixer_gm.spice"
.include "$ROOT/spice/mixer_load.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/bias.spice"

* the mixer's blocks one by one, so the loads' supply current is the quad's
xgm in_p in_n x_p x_n vb_gm vb_tail vdd 0 mixer_gm
xquad x_p x_n lo_p lo_n mix_p mix_n 0 mixer_quad
xload mix_p mix_n lo_in_p lo_in_n lo_p lo_n vb_lo vdd_load 0 mixer_load
vload vdd vdd_load 0
xbuffer mix_p mix_n if_p if_n vb_sf vb_sink vdd 0 buffer
xbias iref vb_cg vb_gm vb_tail vb_lo vb_sf vb_sink vb_det ib_det vdd 0 bias

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u
* the detector's bias sink has no detector here, so its drain is held at a level the detector gives it
vdet ib_det 0 0.6

* LNA tank as the source: 500 ohm a side at resonance, DC at vdd, 10 mV a side
vrf_p src_p 0 dc {vdd} sin({vdd} 10m 5.54e9)
vrf_n src_n 0 dc {vdd} sin({vdd} -10m 5.54e9)
rrf_p src_p in_p 500
rrf_n src_n in_n 500

* LO: 0.2 V peak a side from 50 ohm
vlo_p lsrc_p 0 dc 0 sin(0 0.2 5.5e9)
vlo_n lsrc_n 0 dc 0 sin(0 -0.2 5.5e9)
rlo_p lsrc_p lo_in_p 50
rlo_n lsrc_n lo_in_n 50

* baseband load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k

.control
set num_threads=1
save v(vdd) v(in_p) v(in_n) v(mix_p) v(mix_n) i(vload) @n.xgm.xgm_p.nsg13_lv_nmos[ids] @n.xgm.xgm_n.nsg13_lv_nmos[ids]
tran 2p 60n 0 4p
linearize v(vdd) v(in_p) v(in_n) v(mix_p) v(mix_n) i(vload) @n.xgm.xgm_p.nsg13_lv_nmos[ids] @n.xgm.xgm_n.nsg13_lv_nmos[ids]

* One bin of a DFT over 10 to 60 ns: whole periods of the IF, the RF and the LO, so their
* products fall on other bins.
let window = time ge 10n
let span = mean(window)
let rf = v(in_p) - v(in_n)
let if = v(mix_p) - v(mix_n)
let rf_re = mean(rf * cos(2 * pi * 5.54e9 * time) * window) / span
let rf_im = mean(rf * sin(2 * pi * 5.54e9 * time) * window) / span
let if_re = mean(if * cos(2 * pi * 40e6 * time) * window) / span
let if_im = mean(if * sin(2 * pi * 40e6 * time) * window) / span
let rf_mv = 2000 * sqrt(rf_re^2 + rf_im^2)
let if_mv = 2000 * sqrt(if_re^2 + if_im^2)
let cg = 20 * log10(if_mv / rf_mv)
let if_dc = mean(v(mix_p) * window) / span

* quad efficiency: IF current in the loads over the RF current of the Gm pair, 2/pi when ideal
* The bleed's share of the RF current counts as a loss of the quad.
let ids_p = @n.xgm.xgm_p.nsg13_lv_nmos[ids]
let ids_n = @n.xgm.xgm_n.nsg13_lv_nmos[ids]
let quad_dc = mean(i(vload) * window) / span / 2
let gm_dc = mean(ids_p * window) / span
let load_ohm = (mean(v(vdd) * window) / span - if_dc) / quad_dc
let irf = ids_p - ids_n
let irf_re = mean(irf * cos(2 * pi * 5.54e9 * time) * window) / span
let irf_im = mean(irf * sin(2 * pi * 5.54e9 * time) * window) / span
let irf_ua = 2e6 * sqrt(irf_re^2 + irf_im^2)
let efficiency = 20 * log10(if_mv * 1000 / load_ohm / irf_ua)
let quad_ma = quad_dc * 1000
let gm_ma = gm_dc * 1000
echo rf_mv = $&rf_mv
echo if_mv = $&if_mv
echo if_dc_v = $&if_dc
echo gm_ma = $&gm_ma
echo quad_ma = $&quad_ma
echo load_ohm = $&load_ohm
echo irf_ua = $&irf_ua
echo cg_db = $&cg
echo quad_efficiency_db = $&efficiency
.endc
.end
