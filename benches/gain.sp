dubalmix gain: conversion gain in forced high and low gain, -50 dBm at 5.54 GHz
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"
.include "$ROOT/spice/agc_ctrl_cosim.spice"
.include "$ROOT/spice/dubalmix.spice"

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd 0 dubalmix

* supply and reference
vsupply vdd 0 {vdd}
iiref vdd iref 50u

* antenna: 100 ohm differential, -50 dBm available, pad estimate 80 fF a side
vrf_p src_p 0 dc 0 sin(0 1.4142m 5.54e9)
vrf_n src_n 0 dc 0 sin(0 -1.4142m 5.54e9)
rrf_p src_p rf_p 50
rrf_n src_n rf_n 50
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* LO: 0.2 V peak a side from 50 ohm
vlo_p lsrc_p 0 dc 0 sin(0 0.2 5.5e9)
vlo_n lsrc_n 0 dc 0 sin(0 -0.2 5.5e9)
rlo_p lsrc_p lo_p 50
rlo_n lsrc_n lo_n 50

* baseband load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k

* clock, reset, band code 1, mode 01 then 10 at 100 ns
vclk csrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk csrc clk 50
vrst rst_n 0 pwl(0 0 5n 0 5.1n {vdd})
vband0 band0 0 {vdd}
vband1 band1 0 0
vmode0 mode0 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
vmode1 mode1 0 pwl(0 0 100n 0 100.1n {vdd})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) i(vsupply) v(gain_state) v(xdut.tank_p) @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @n.xdut.xchannel.xlna.xcore.xcg_p.nsg13_lv_nmos[ids]
tran 2p 200n 0 4p

* bias before the signal settles, to compare across benches
meas tran tank_dc_v avg v(xdut.tank_p) from=15n to=20n
meas tran quad_current avg @n.xdut.xchannel.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] from=15n to=20n
meas tran cg_current avg @n.xdut.xchannel.xlna.xcore.xcg_p.nsg13_lv_nmos[ids] from=15n to=20n
let quad_ma = quad_current * 1000
let cg_ma = cg_current * 1000
echo quad_current_ma = $&quad_ma
echo cg_current_ma = $&cg_ma
meas tran state_hg find v(gain_state) at=95n
meas tran state_lg find v(gain_state) at=195n
wrdata gain.dat v(if_p) v(if_n) i(vsupply)
echo "p_in_dbm = -50" > gain.txt
echo "f_if_hz = 40e6" >> gain.txt
echo "t_hg_start = 25e-9" >> gain.txt
echo "t_hg_end = 100e-9" >> gain.txt
echo "t_lg_start = 125e-9" >> gain.txt
echo "t_lg_end = 200e-9" >> gain.txt
.endc
.end
