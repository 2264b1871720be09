dubalmix model channel_gain: whole-channel conversion gain in forced high gain, -50 dBm at 5.54 GHz in code 1
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"
.include "$COSIM_WRAPPER"
.include "$ROOT/spice/dubalmix.spice"

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd 0 dubalmix

* supply through 0.1 ohm, and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* antenna: 100 ohm differential, -50 dBm available, pad estimate 80 fF a side
vrf_p src_p 0 dc 0 sin(0 1.4142m 5.54e9)
vrf_n src_n 0 dc 0 sin(0 -1.4142m 5.54e9)
rrf_p src_p rf_p 50
rrf_n src_n rf_n 50
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* LO from 50 ohm, 40 MHz below the RF
vlo_p lsrc_p 0 dc 0 sin(0 0.2 5.5e9)
vlo_n lsrc_n 0 dc 0 sin(0 -0.2 5.5e9)
rlo_p lsrc_p lo_p 50
rlo_n lsrc_n lo_n 50

* baseband load
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k

* clock, reset, code 1, mode 01 from the start
vclk csrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk csrc clk 50
vrst rst_n_drive 0 pwl(0 0 5n 0 5.1n {vdd})
rrst rst_n_drive rst_n 1k
vband0 band0_drive 0 {vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vmode0 mode0_drive 0 {vdd}
rmode0 mode0_drive mode0 1k
vmode1 mode1_drive 0 0
rmode1 mode1_drive mode1 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(gain_state) v(vdd)
* the gain bench's integration, step and tolerance, over its high-gain half alone
option method=trap reltol=1e-3
tran 2p 100n 0 8p
let threshold = v(vdd)[0] / 2
wrdata channel_gain.dat v(if_p) v(if_n) v(gain_state)
echo "p_in_dbm = -50" > channel_gain.txt
echo "f_if_hz = 40e6" >> channel_gain.txt
echo "t_start = 25e-9" >> channel_gain.txt
echo "t_end = 100e-9" >> channel_gain.txt
echo "threshold = $&threshold" >> channel_gain.txt
.endc
.end
