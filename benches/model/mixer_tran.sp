dubalmix model mixer_tran: mixer and buffer conversion gain and compression, a staircase of tank levels at 5.54 GHz
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$MODEL_PARAMS"

xgm in_p in_n x_p x_n vb_gm vb_tail vdd 0 mixer_gm
xquad x_p x_n lo_p lo_n mix_p mix_n 0 mixer_quad
xload mix_p mix_n lo_in_p lo_in_n lo_p lo_n vb_lo vdd 0 mixer_load
xbuffer mix_p mix_n if_p if_n vb_sf vb_sink vdd 0 buffer
xbias iref vb_cg vb_gm vb_tail vb_lo vb_sf vb_sink vb_det ib_det vdd 0 bias

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u
* the detector's bias sink has no detector here, so its drain is held at a level the detector gives it
vdet ib_det 0 0.6

* tank drive: 500 ohm a side, the loaded tank at resonance, at the tank's DC level
* The first level is read from 5 to 30 ns, after the LO's start. Each later level is held
* 27.5 ns, 2.5 ns to settle and 25 ns, one IF period, to read.
vlevel level 0 pwl(0 40m 30n 40m
+ 30.1n 120m 57.5n 120m 57.6n 170m 85n 170m 85.1n 210m 112.5n 210m
+ 112.6n 250m 140n 250m 140.1n 290m 167.5n 290m 167.6n 330m 195n 330m
+ 195.1n 380m 222.5n 380m 222.6n 430m 250n 430m 250.1n 490m 277.5n 490m)
btank_p src_p 0 v = tank_dc + v(level) * sin(2 * pi * 5.54e9 * time)
btank_n src_n 0 v = tank_dc - v(level) * sin(2 * pi * 5.54e9 * time)
rtank_p src_p in_p 500
rtank_n src_n in_n 500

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
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(if_p) v(if_n) v(lo_p)
option method=trap reltol=1e-3
tran 2p 277.5n 0 8p
wrdata mixer_tran.dat v(in_p) v(in_n) v(if_p) v(if_n) v(lo_p)
echo "f_rf_hz = 5.54e9" > mixer_tran.txt
echo "f_lo_hz = 5.5e9" >> mixer_tran.txt
echo "f_if_hz = 40e6" >> mixer_tran.txt
echo "levels = 10" >> mixer_tran.txt
echo "t_first = 30e-9" >> mixer_tran.txt
echo "t_first_settle = 5e-9" >> mixer_tran.txt
echo "t_level = 27.5e-9" >> mixer_tran.txt
echo "t_settle = 2.5e-9" >> mixer_tran.txt
.endc
.end
