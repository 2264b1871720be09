dubalmix lna_band: least LNA voltage gain over the frequencies of each band code, high gain
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

.param band0_level=0 band1_level=0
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

* LO held at its bias, baseband load, clock low, high gain
rlo_p lo_p 0 50
rlo_n lo_n 0 50
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k
vclk clk 0 0
vband0 band0_drive 0 {band0_level}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1_level}
rband1 band1_drive band1 1k
vlow lna_low_drive 0 0
rlow lna_low_drive lna_low 1k
vref ref_low_drive 0 0
rref ref_low_drive ref_low 1k

.control
set num_threads=1
op
let level = v(vdd)
set high = $&level
set worst_db = 1000
set worst_ghz = 0
set worst_code = 0

* Each code is swept in 5 MHz steps over the frequencies it covers. A boundary belongs to
* the higher band, so each code but code 0 stops 5 MHz short of its upper boundary.
foreach code 0 1 2 3
  alterparam band0_level = 0
  alterparam band1_level = 0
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
  reset
  if $code = 0
    ac lin 36 5.675e9 5.850e9
  end
  if $code = 1
    ac lin 35 5.500e9 5.670e9
  end
  if $code = 2
    ac lin 35 5.325e9 5.495e9
  end
  if $code = 3
    ac lin 35 5.150e9 5.320e9
  end

  * the available voltage of the source is half its EMF
  let gain_db = db(mag(v(tank_p) - v(tank_n)) / 0.5)
  meas ac least_db min gain_db
  meas ac least_hz min_at gain_db
  let least_ghz = least_hz / 1e9
  echo lna_least_code{$code}_db = $&least_db
  echo lna_least_code{$code}_ghz = $&least_ghz
  if least_db < $worst_db
    set worst_db = $&least_db
    set worst_ghz = $&least_ghz
    set worst_code = $code
  end
end
echo lna_least_db = $worst_db
echo lna_least_ghz = $worst_ghz
echo lna_least_code = $worst_code
.endc
.end
