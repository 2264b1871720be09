dubalmix hysteresis: attack and release thresholds, each read on a ramp through it both ways
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"
.include "$ROOT/spice/agc_ctrl_cosim.spice"
.include "$ROOT/spice/dubalmix.spice"

* band: 0 for 5.54 GHz in code 1, 1 for 5.15 GHz in code 3, 2 for 5.85 GHz in code 0
.param edge=0
.param f_rf={edge == 1 ? 5.15e9 : edge == 2 ? 5.85e9 : 5.54e9}
.param f_lo={f_rf - 40e6}

* windows: attack rising then falling in high gain, release falling then rising in low gain
* Each threshold is read once each way at 0.35 dB a clock and the two readings averaged, so the
* detector's lag cancels. The windows hold the thresholds over the corners and mismatch with room
* for the lag each way. A threshold outside its window fails in the post script.
* At the band edges, which are records, the thresholds spread further and the release window
* starts with a step up to r_start.
* wide = 1, for the mismatch record, widens the release window both ways: with the corners'
* window, 6 of the first 22 samples at tt had their release above it, in samples whose attack
* also read high, and sample 29 had its release below -38 dBm.
.param rate=3.5e7
.param wide=0
.param a_low={edge == 0 ? -33.9 : -33.4}
.param a_high={edge == 0 ? -28.2 : -27.5}
.param r_start={wide > 0 ? -31.2 : edge == 0 ? a_low : -32.5}
.param r_low={wide > 0 ? -40 : edge == 0 ? -38 : -39}
.param r_high={wide > 0 ? -31.5 : edge == 0 ? -33.2 : -32}
.param t_top={20e-9 + (a_high - a_low) / rate}
.param t_foot={t_top + (a_high - a_low) / rate}
.param t_bottom={t_foot + 0.1e-9 + (r_start - r_low) / rate}
.param t_end={t_bottom + (r_high - r_low) / rate}
.csparam top_time={t_top}
.csparam bottom_time={t_bottom}
.csparam t_stop={t_end}

* time step, for the convergence check: with trapezoidal integration the hysteresis at tt read
* 4.722 dB at 2 ps and 4.723 dB at 4 ps, and 4.551 dB at 6 and 8 ps, one comparator decision
* apart on one of its four crossings (design review, R31)
.param max_step=4e-12
.csparam max_step={max_step}

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd 0 dubalmix

* supply through 0.1 ohm, and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* antenna: 100 ohm differential, pad estimate 80 fF a side
vpower p_dbm 0 pwl(0 {a_low} 20n {a_low} {t_top} {a_high} {t_foot} {a_low} {t_foot + 0.1e-9} {r_start} {t_bottom} {r_low} {t_end} {r_high})
brf_p src_p 0 v = sqrt(0.2) * pow(10, v(p_dbm) / 20) * sin(6.283185307 * {f_rf} * time)
brf_n src_n 0 v = -sqrt(0.2) * pow(10, v(p_dbm) / 20) * sin(6.283185307 * {f_rf} * time)
rrf_p src_p rf_p 50
rrf_n src_n rf_n 50
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* LO: 0.2 V peak a side from 50 ohm, 40 MHz below the RF
vlo_p lsrc_p 0 dc 0 sin(0 0.2 {f_lo})
vlo_n lsrc_n 0 dc 0 sin(0 -0.2 {f_lo})
rlo_p lsrc_p lo_p 50
rlo_n lsrc_n lo_n 50

* baseband load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k

* clock, reset, band code
vclk csrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk csrc clk 50
vrst rst_n_drive 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_n_drive rst_n 1k
vband0 band0_drive 0 {edge == 2 ? 0 : vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {edge == 1 ? vdd : 0}
rband1 band1_drive band1 1k

* mode 01 for the attack, 10 for the release
* The state follows a mode change about 36 ns later, through the controller's synchroniser, so
* the mode changes 40 ns before the attack window's foot.
.param t_mode={t_foot - 40e-9}
vmode0 mode0_drive 0 pwl(0 {vdd} {t_mode} {vdd} {t_mode + 0.1e-9} 0)
rmode0 mode0_drive mode0 1k
vmode1 mode1_drive 0 pwl(0 0 {t_mode} 0 {t_mode + 0.1e-9} {vdd})
rmode1 mode1_drive mode1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.cmp) v(p_dbm) v(vdd) v(gain_state) v(xdut.tank_p) @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @l.xdut.xchannel.xlna.xlt_p.l1[i]
* A relative tolerance of 1e-3 for this transient, as in the detector bench, halves its CPU time;
* the design review (R21) gives the figures read with both tolerances.
option reltol=1e-3
* Trapezoidal integration, because gear's numerical damping at 5.5 GHz takes about 0.1 dB off the
* tank and the detector's stages at a 4 ps step, which is a comparator decision on the attack.
option method=trap
* Looser absolute tolerances: this deck took 809 s of CPU alone at tt with them and 909 s without,
* for the same figure (4.7227 dB both ways; design review, R26).
option abstol=1e-10 chgtol=1e-15
tran 2p $&t_stop 0 $&max_step

* bias before the signal settles, to compare across benches
meas tran tank_dc_v avg v(xdut.tank_p) from=15n to=20n
meas tran gm_current avg @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] from=15n to=20n
meas tran tank_current avg @l.xdut.xchannel.xlna.xlt_p.l1[i] from=15n to=20n
let gm_ma = gm_current * 1000
let tank_ma = tank_current * 1000
echo gm_current_ma = $&gm_ma
echo tank_current_ma = $&tank_ma
let threshold = v(vdd)[0] / 2
wrdata hysteresis.dat v(xdut.cmp) v(p_dbm) v(gain_state)
echo "t_start = 20e-9" > hysteresis.txt
echo "t_top = $&top_time" >> hysteresis.txt
echo "t_bottom = $&bottom_time" >> hysteresis.txt
echo "t_settle = 25e-9" >> hysteresis.txt
echo "threshold = $&threshold" >> hysteresis.txt
.endc
.end
