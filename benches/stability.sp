dubalmix stability: Edwards-Sinsky mu of the LNA from 0.1 to 20 GHz, every code and state
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

.param band0_level=0 band1_level=0 low_level=0 drive_in=1 drive_out=0
xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* differential test currents at the input (port 1) and the tank (port 2)
itest_ip 0 rf_p dc 0 ac {drive_in}
itest_in rf_n 0 dc 0 ac {drive_in}
itest_op 0 tank_p dc 0 ac {drive_out}
itest_on tank_n 0 dc 0 ac {drive_out}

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
vlow lna_low_drive 0 {low_level}
rlow lna_low_drive lna_low 1k
vref ref_low_drive 0 {low_level}
rref ref_low_drive ref_low 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* operating point, to compare with the gain bench
op
let tank_dc = v(tank_p)
let gm_ma = @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] * 1000
let tank_ma = i(l.xdut.xlna.xlt_p.l1) * 1000
echo tank_dc_v = $&tank_dc
echo gm_current_ma = $&gm_ma
echo tank_current_ma = $&tank_ma
let level = v(vdd)
set high = $&level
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

    * Z parameters, one port driven at a time
    alterparam drive_in = 1
    alterparam drive_out = 0
    reset
    ac dec 40 0.1e9 100e9
    let z11 = v(rf_p) - v(rf_n)
    let z21 = v(tank_p) - v(tank_n)
    set first = $curplot
    alterparam drive_in = 0
    alterparam drive_out = 1
    reset
    ac dec 40 0.1e9 100e9
    let z12 = v(rf_p) - v(rf_n)
    let z22 = v(tank_p) - v(tank_n)

    * S parameters at 100 ohm differential on both ports
    let z0 = 100
    let z11 = {$first}.z11
    let z21 = {$first}.z21
    let den = (z11 + z0) * (z22 + z0) - z12 * z21
    let s11 = ((z11 - z0) * (z22 + z0) - z12 * z21) / den
    let s12 = 2 * z0 * z12 / den
    let s21 = 2 * z0 * z21 / den
    let s22 = ((z11 + z0) * (z22 - z0) - z12 * z21) / den
    let s11_re = real(s11)
    let s11_im = imag(s11)
    let s12_re = real(s12)
    let s12_im = imag(s12)
    let s21_re = real(s21)
    let s21_im = imag(s21)
    let s22_re = real(s22)
    let s22_im = imag(s22)
    wrdata stability_code{$code}_{$state}.dat s11_re s11_im s12_re s12_im s21_re s21_im s22_re s22_im
  end
end
.endc
.end
