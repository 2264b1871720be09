dubalmix gain: conversion gain in forced high and low gain, -50 dBm at 5.54 GHz or a band edge
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"
.include "$ROOT/spice/agc_ctrl_cosim.spice"
.include "$ROOT/spice/dubalmix.spice"

* edge: 0 for 5.54 GHz in code 1, 1 for 5.15 GHz in code 3, 2 for 5.85 GHz in code 0
* f_test and code, where set (above 0 and from 0 to 3), replace the edge's frequency and code
.param edge=0 f_test=0 code=-1
.param f_edge={edge == 1 ? 5.15e9 : edge == 2 ? 5.85e9 : 5.54e9}
.param code_edge={edge == 1 ? 3 : edge == 2 ? 0 : 1}
.param f_rf={f_test > 0 ? f_test : f_edge}
.param band_code={code >= 0 ? code : code_edge}
.param f_lo={f_rf - 40e6}

* LO amplitude a side, 0.2 V nominal; the LO record runs it 3 dB under and over
.param lo_amp=0.2

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd 0 dubalmix

* supply through 0.1 ohm, and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* antenna: 100 ohm differential, -50 dBm available, pad estimate 80 fF a side
vrf_p src_p 0 dc 0 sin(0 1.4142m {f_rf})
vrf_n src_n 0 dc 0 sin(0 -1.4142m {f_rf})
rrf_p src_p rf_p 50
rrf_n src_n rf_n 50
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* LO from 50 ohm, 40 MHz below the RF
vlo_p lsrc_p 0 dc 0 sin(0 {lo_amp} {f_lo})
vlo_n lsrc_n 0 dc 0 sin(0 {-lo_amp} {f_lo})
rlo_p lsrc_p lo_p 50
rlo_n lsrc_n lo_n 50

* baseband load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k

* clock, reset, band code, mode 01 then 10 at 100 ns
* The state follows the mode after the controller's synchroniser, near 132 ns, and
* the low-gain window is placed from that gain_state edge by the post script.
vclk csrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk csrc clk 50
vrst rst_n_drive 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_n_drive rst_n 1k
vband0 band0_drive 0 {band_code == 1 || band_code == 3 ? vdd : 0}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band_code >= 2 ? vdd : 0}
rband1 band1_drive band1 1k
vmode0 mode0_drive 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
rmode0 mode0_drive mode0 1k
vmode1 mode1_drive 0 pwl(0 0 100n 0 100.1n {vdd})
rmode1 mode1_drive mode1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) i(vsupply) v(gain_state) v(vdd) v(xdut.tank_p) @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @l.xdut.xchannel.xlna.xlt_p.l1[i]
* Trapezoidal integration with an 8 ps step and a relative tolerance of 1e-3 take 135 s of CPU
* at tt against 252 s with gear at 4 ps and 1e-4; gear's damping at 5.5 GHz had read 0.07 dB low.
* The design review (R26, R31) gives the gain at both steps and both tolerances.
option method=trap reltol=1e-3
tran 2p 235n 0 8p

* bias before the signal settles, to compare across benches
meas tran tank_dc_v avg v(xdut.tank_p) from=15n to=20n
meas tran gm_current avg @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] from=15n to=20n
meas tran tank_current avg @l.xdut.xchannel.xlna.xlt_p.l1[i] from=15n to=20n
let gm_ma = gm_current * 1000
let tank_ma = tank_current * 1000
echo gm_current_ma = $&gm_ma
echo tank_current_ma = $&tank_ma
meas tran state_hg find v(gain_state) at=95n
meas tran state_lg find v(gain_state) at=230n
let threshold = v(vdd)[0] / 2
wrdata gain.dat v(if_p) v(if_n) i(vsupply) v(gain_state)
echo "p_in_dbm = -50" > gain.txt
echo "f_if_hz = 40e6" >> gain.txt
echo "t_hg_start = 25e-9" >> gain.txt
echo "t_hg_end = 100e-9" >> gain.txt
echo "t_settle = 25e-9" >> gain.txt
echo "t_lg_span = 75e-9" >> gain.txt
echo "threshold = $&threshold" >> gain.txt
.endc
.end
