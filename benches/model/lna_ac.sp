dubalmix model lna_ac: LNA gain from the source to the tank over 5.15 to 5.85 GHz, every band code, both states
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

.param band0_level=0 band1_level=0 low_level=0
xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* 100 ohm differential source, 1 V of EMF, pad estimate 80 fF a side
vsource src_p src_n dc 0 ac 1
rsource_p src_p rf_p 50
rsource_n src_n rf_n 50
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* LO held at its bias, baseband load, clock low
rlo_p lo_p 0 50
rlo_n lo_n 0 50
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k
vclk clk 0 0

* band code and gain state, held static through 1 kohm
vband0 band0_drive 0 {band0_level}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1_level}
rband1 band1_drive band1 1k
vlow lna_low_drive 0 {low_level}
rlow lna_low_drive lna_low 1k
vref ref_low_drive 0 {low_level}
rref ref_low_drive ref_low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* tank bias, which the mixer decks take as their drive's DC level
op
let tank_dc = v(tank_p)
echo "tank_dc_v = $&tank_dc" > lna_ac.txt
let level = v(vdd)
set high = $&level

* 5 MHz steps, so that every code boundary and 5.54 GHz lie on the grid
foreach code 0 1 2 3
  foreach low 0 1
    alterparam band0_level = 0
    alterparam band1_level = 0
    alterparam low_level = 0
    if $code = 1
      alterparam band0_level = $high
    end
    if $code = 2
      alterparam band1_level = $high
    end
    if $code = 3
      alterparam band0_level = $high
      alterparam band1_level = $high
    end
    set state = hg
    if $low = 1
      alterparam low_level = $high
      set state = lg
    end
    reset
    ac lin 141 5.15e9 5.85e9
    let tank = v(tank_p) - v(tank_n)
    wrdata lna_ac_code{$code}_{$state}.dat tank
  end
end
.endc
.end
