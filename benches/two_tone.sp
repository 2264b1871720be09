dubalmix two_tone: third-order intercept in low gain, 5.540 and 5.545 GHz at -20 dBm each
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

* The analog channel with the low-gain state held from the start, as the controller holds it in
* mode 10. With the controller in the loop the state changed only at the 42 ns clock edge, after
* 37 ns of compressed high gain, and the buffer's 40 ns coupling transient lay in the window.
xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

* supply through 0.1 ohm, and reference
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* two tones of -20 dBm each, summed a side
vtone1_p src_p mid_p dc 0 sin(0 44.72m 5.540e9)
vtone2_p mid_p 0 dc 0 sin(0 44.72m 5.545e9)
vtone1_n src_n mid_n dc 0 sin(0 -44.72m 5.540e9)
vtone2_n mid_n 0 dc 0 sin(0 -44.72m 5.545e9)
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

* code 1 and the low-gain state, held through 1 kohm
vband0 band0_drive 0 {vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vlow lna_low_drive 0 {vdd}
rlow lna_low_drive lna_low 1k
vref ref_low_drive 0 {vdd}
rref ref_low_drive ref_low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(if_p) v(if_n) v(tank_p) @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @l.xdut.xlna.xlt_p.l1[i]

* The window opens three buffer coupling time constants (3 x 40 ns) after the tones start,
* and holds one period of the 5 MHz tone spacing.
* Trapezoidal integration at an 8 ps step, as in the gain bench; the design review (R26, R31)
* gives IIP3 against gear at 4 ps.
option method=trap
tran 2p 320n 0 8p

* bias before the signal settles, to compare across benches
meas tran tank_dc_v avg v(tank_p) from=15n to=20n
meas tran gm_current avg @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] from=15n to=20n
meas tran tank_current avg @l.xdut.xlna.xlt_p.l1[i] from=15n to=20n
let gm_ma = gm_current * 1000
let tank_ma = tank_current * 1000
echo gm_current_ma = $&gm_ma
echo tank_current_ma = $&tank_ma
wrdata two_tone.dat v(if_p) v(if_n)
echo "p_in_dbm = -20" > two_tone.txt
echo "f1_if_hz = 40e6" >> two_tone.txt
echo "f2_if_hz = 45e6" >> two_tone.txt
echo "t_settle = 120e-9" >> two_tone.txt
echo "t_shift = 25e-9" >> two_tone.txt
.endc
.end
