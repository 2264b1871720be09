dubalmix lna_gain: LNA voltage gain at 5.5 GHz in code 1, both gain states, on the channel's loads
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/lna_bank.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/mixer_gm.spice"
.include "$ROOT/spice/mixer_quad.spice"
.include "$ROOT/spice/mixer_load.spice"
.include "$ROOT/spice/buffer.spice"
.include "$ROOT/spice/detector.spice"
.include "$ROOT/spice/comparator.spice"
.include "$ROOT/spice/bias.spice"
.include "$ROOT/spice/channel.spice"

.param low_level=0
xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* 100 ohm differential source, pad estimate 80 fF a side
vsource src_p src_n dc 0 ac 1
rsource_p src_p rf_p 50
rsource_n src_n rf_n 50
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* LO held at its bias, baseband load, clock low, code 1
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
vlow lna_low_drive 0 {low_level}
rlow lna_low_drive lna_low 1k
vref ref_low_drive 0 {low_level}
rref ref_low_drive ref_low 1k

.control
set num_threads=1
op
let level = v(vdd)
set high = $&level

* The available voltage of the source is half its EMF.
ac lin 3 5.45e9 5.55e9
let gain = mag(v(tank_p) - v(tank_n)) / 0.5
let gain_hg = db(gain[1])
echo gain_hg_db = $&gain_hg
set high_gain = $&gain_hg

alterparam low_level = $high
reset
ac lin 3 5.45e9 5.55e9
let gain = mag(v(tank_p) - v(tank_n)) / 0.5
let gain_lg = db(gain[1])
let step = $high_gain - gain_lg
echo gain_lg_db = $&gain_lg
echo step_db = $&step
.endc
.end
