dubalmix detector: attack threshold on a rising ramp of 0.35 dB a clock, forced high gain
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

* ramp at 0.35 dB a clock from p_start at 20 ns to p_end
* At 5.54 GHz the ramp spans -33 to -28 dBm, inside the limits of -34 and -27 dBm and about the
* attacks over the corners and mismatch (-31.5 to -29.0 dBm), which halves the run against the whole
* range at the same rate. An attack outside the ramp fails: one under p_start has the comparator
* high before t_start, so no rise is found, and one over p_end finds no crossing before the run
* ends. The ramp can therefore fail an attack that the limits would pass, never the reverse.
* The band edges, which are records, ramp from -34 to -25 dBm.
.param p_start={edge == 0 ? -33 : -34}
.param p_end={edge == 0 ? -28 : -25}
.csparam t_stop={20e-9 + (p_end - p_start) / 3.5e7}

* time step, for the convergence check: with trapezoidal integration 8 ps reads the attack at tt
* within 0.002 dB of 4 ps, at two thirds of its CPU time (design review, R31)
.param max_step=8e-12
.csparam max_step={max_step}

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd 0 dubalmix

* supply through 0.1 ohm, and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* antenna: 100 ohm differential, pad estimate 80 fF a side
bpower p_dbm 0 v = time < 20n ? {p_start} : {p_start} + 3.5e7 * (time - 20n)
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

* clock, reset, band code, mode 01
vclk csrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk csrc clk 50
vrst rst_n_drive 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_n_drive rst_n 1k
vband0 band0_drive 0 {edge == 2 ? 0 : vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {edge == 1 ? vdd : 0}
rband1 band1_drive band1 1k
vmode0 mode0_drive 0 {vdd}
rmode0 mode0_drive mode0 1k
vmode1 mode1_drive 0 0
rmode1 mode1_drive mode1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.cmp) v(p_dbm) v(vdd) v(xdut.tank_p) @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @l.xdut.xchannel.xlna.xlt_p.l1[i]
* A relative tolerance of 1e-3 for this transient, against 1e-4 for the gain, p1db and two-tone
* benches, halves its CPU time. The attack is read at a comparator decision, so to one clock of
* ramp (0.35 dB); the design review (R21) gives the attacks read with both tolerances.
option reltol=1e-3
* Trapezoidal integration, because gear's numerical damping at 5.5 GHz takes about 0.1 dB off the
* tank and the detector's stages at a 4 ps step, which is a comparator decision on the attack.
option method=trap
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
wrdata detector.dat v(xdut.cmp) v(p_dbm)
echo "t_start = 25e-9" > detector.txt
echo "threshold = $&threshold" >> detector.txt
.endc
.end
