dubalmix noise: LNA noise figure at 5.5 GHz, code 1, high gain, loaded by the mixer
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* 100 ohm differential source, pad estimate 80 fF a side. The source resistors are
* noiseless and their 4kTR at 290 K is added to the figure below: ngspice noises a
* resistor with an instance temp=16.85 at 317 K, whatever the circuit temperature.
vsource src_p src_n dc 0 ac 1
rsource_p src_p rf_p 50 noisy=0
rsource_n src_n rf_n 50 noisy=0
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

rlo_p lo_p 0 50
rlo_n lo_n 0 50
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k
vclk clk 0 0
vband0 band0_drive 0 {vdd}
rband0 band0_drive band0 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vlow lna_low_drive 0 0
rlow lna_low_drive lna_low 1k
vref ref_low_drive 0 0
rref ref_low_drive ref_low 1k

.control
set num_threads=1

* operating point, to compare with the gain bench
op
let tank_dc = v(tank_p)
let gm_ma = @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] * 1000
let tank_ma = i(l.xdut.xlna.xlt_p.l1) * 1000
echo tank_dc_v = $&tank_dc
echo gm_current_ma = $&gm_ma
echo tank_current_ma = $&tank_ma

noise v(tank_p, tank_n) vsource lin 3 5.45e9 5.55e9
setplot noise1
* F = 1 + (input-referred noise of the channel) / (4kTR of the 100 ohm source at 290 K)
let source_density = 4 * 1.380649e-23 * 290 * 100
let factor = 1 + inoise_spectrum[1]^2 / source_density
let nf = 10 * log10(factor)
echo nf_db = $&nf
.endc
.end
