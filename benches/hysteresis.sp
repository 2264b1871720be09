dubalmix hysteresis: attack on a rising ramp in high gain, release on a falling ramp in low gain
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

* ramp up from -33.5 dBm at 20 ns to p_top, then down from p_fall to p_end, 0.35 dB each 10 ns clock
* The rising ramp holds the attacks over the corners and mismatch, -32.5 to -29.5 dBm. At the top
* the input steps down to p_fall, so the falling ramp spans only the releases, from 2 dB over the
* highest (-34.3 dBm at ss_hot) to 6 dB under the lowest attack, at the same rate through the
* threshold. The band edges, which are records, span more.
.param p_low=-33.5
.param p_top={edge == 0 ? -28.5 : -27}
.param p_fall={edge == 0 ? -32 : p_top}
.param p_end={edge == 0 ? -39 : -39.5}
.param t_top={20e-9 + (p_top - p_low) / 3.5e7}
.csparam t_stop={t_top + (p_fall - p_end) / 3.5e7}

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd 0 dubalmix

* supply through 0.1 ohm, and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* antenna: 100 ohm differential, pad estimate 80 fF a side
bpower p_dbm 0 v = time < 20n ? {p_low} : time < {t_top} ? {p_low} + 3.5e7 * (time - 20n) : {p_fall} - 3.5e7 * (time - {t_top})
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

* mode 01 on the way up, 10 from 30 ns before the top
* The state follows the mode after the controller's three-clock synchroniser, so the
* gain_state edge comes near the top of the ramp. The post script searches the attack
* before that edge and the release from a settling time after it.
vmode0 mode0_drive 0 pwl(0 {vdd} {t_top - 30e-9} {vdd} {t_top - 29.9e-9} 0)
rmode0 mode0_drive mode0 1k
vmode1 mode1_drive 0 pwl(0 0 {t_top - 30e-9} 0 {t_top - 29.9e-9} {vdd})
rmode1 mode1_drive mode1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.cmp) v(p_dbm) v(vdd) v(gain_state) v(xdut.tank_p) @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @l.xdut.xchannel.xlna.xlt_p.l1[i]
* A relative tolerance of 1e-3 for this transient, as in the detector bench, halves its CPU time;
* the design review (R21) gives the figures read with both tolerances.
option reltol=1e-3
tran 2p $&t_stop 0 4p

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
echo "t_start = 25e-9" > hysteresis.txt
echo "t_settle = 25e-9" >> hysteresis.txt
echo "threshold = $&threshold" >> hysteresis.txt
.endc
.end
