dubalmix model mixer_noise: mixer and buffer output noise at 40 MHz with the LO held static at each of its two phases
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$MODEL_PARAMS"

.param lo_sign=1
xgm in_p in_n x_p x_n vb_gm vb_tail vdd 0 mixer_gm
xquad x_p x_n lo_p lo_n mix_p mix_n 0 mixer_quad
xload mix_p mix_n lo_in_p lo_in_n lo_p lo_n vb_lo vdd 0 mixer_load
xbuffer mix_p mix_n if_p if_n vb_sf vb_sink vdd 0 buffer
xbias iref vb_cg vb_gm vb_tail vb_lo vb_sf vb_sink vb_det ib_det vdd 0 bias

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u
vdet ib_det 0 0.6

* tank terminated at its DC level through 500 ohm a side
* The terminations are noiseless conductances, so that only the mixer's and buffer's own noise is read.
vtank tank_dc_node 0 {tank_dc}
gtank_p in_p tank_dc_node in_p tank_dc_node 2m
gtank_n in_n tank_dc_node in_n tank_dc_node 2m

* LO source at rest, and the quad gates held at the LO bias plus or minus the running LO's peak at the gates
* The coupling capacitors block a DC LO, so the gates are forced by noiseless sources.
rlo_p lo_in_p 0 50
rlo_n lo_in_n 0 50
blo_p lo_p 0 v = v(vb_lo) + lo_sign * lo_gate_amp
blo_n lo_n 0 v = v(vb_lo) - lo_sign * lo_gate_amp

* baseband load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k

* dummy input for the noise analysis, which needs a source
vdummy dummy 0 dc 0 ac 1
rdummy dummy 0 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Each noise analysis leaves two plots, the spectrum first.
noise v(if_p, if_n) vdummy lin 3 39e6 41e6
setplot noise1
let density = onoise_spectrum^2
wrdata mixer_noise_phase1.dat density

alterparam lo_sign = -1
reset
noise v(if_p, if_n) vdummy lin 3 39e6 41e6
setplot noise3
let density = onoise_spectrum^2
wrdata mixer_noise_phase2.dat density
.endc
.end
