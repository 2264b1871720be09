dubalmix adapt: automatic mode, input step from -50 to -15 dBm at 50 ns
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"
.include "$ROOT/spice/agc_ctrl_cosim.spice"
.include "$ROOT/spice/dubalmix.spice"

* time step, for the convergence check
.param max_step=4e-12
.csparam max_step={max_step}

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd 0 dubalmix

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* step from -50 to -15 dBm at 50 ns, over 0.2 ns
bpower p_dbm 0 v = time < 50n ? -50 : time < 50.2n ? -50 + 1.75e11 * (time - 50n) : -15
brf_p src_p 0 v = sqrt(0.2) * pow(10, v(p_dbm) / 20) * sin(6.283185307 * 5.54e9 * time)
brf_n src_n 0 v = -sqrt(0.2) * pow(10, v(p_dbm) / 20) * sin(6.283185307 * 5.54e9 * time)
rrf_p src_p rf_p 50
rrf_n src_n rf_n 50
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

vlo_p lsrc_p 0 dc 0 sin(0 0.2 5.5e9)
vlo_n lsrc_n 0 dc 0 sin(0 -0.2 5.5e9)
rlo_p lsrc_p lo_p 50
rlo_n lsrc_n lo_n 50
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k

vclk csrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk csrc clk 50
vrst rst_n_drive 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_n_drive rst_n 1k
vband0 band0_drive 0 {vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vmode0 mode0_drive 0 0
rmode0 mode0_drive mode0 1k
vmode1 mode1_drive 0 0
rmode1 mode1_drive mode1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(gain_state) v(xdut.cmp) v(vdd) v(xdut.tank_p) @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @l.xdut.xchannel.xlna.xlt_p.l1[i]
* A relative tolerance of 1e-3 for this transient, as in the detector bench, halves its CPU time;
* the design review (R21) gives the figures read with both tolerances.
option reltol=1e-3
* Trapezoidal integration, because gear's numerical damping at 5.5 GHz takes about 0.1 dB off the
* tank and the detector's stages at a 4 ps step, which is a comparator decision on the attack.
option method=trap
tran 2p 250n 0 $&max_step

* bias before the signal settles, to compare across benches
meas tran tank_dc_v avg v(xdut.tank_p) from=15n to=20n
meas tran gm_current avg @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] from=15n to=20n
meas tran tank_current avg @l.xdut.xchannel.xlna.xlt_p.l1[i] from=15n to=20n
let gm_ma = gm_current * 1000
let tank_ma = tank_current * 1000
echo gm_current_ma = $&gm_ma
echo tank_current_ma = $&tank_ma
let threshold = v(vdd)[0] / 2
wrdata adapt.dat v(gain_state) v(xdut.cmp)
echo "t_step = 50e-9" > adapt.txt
echo "threshold = $&threshold" >> adapt.txt
.endc
.end
