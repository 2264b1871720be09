dubalmix s11: input match at 100 ohm differential in every band code and gain state
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

.param band0_level=0 band1_level=0 low_level=0
xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* differential test voltage behind ideal coupling, pad estimate 80 fF a side
vtest_p test_p 0 dc 0 ac 0.5
vtest_n test_n 0 dc 0 ac -0.5
ctest_p test_p rf_p 1
ctest_n test_n rf_n 1
cpad_p rf_p 0 80f
cpad_n rf_n 0 80f

* LO held at its bias, baseband load, clock low
rlo_p lo_p 0 50
rlo_n lo_n 0 50
cif_p if_p 0 1p
cif_n if_n 0 1p
rif if_p if_n 10k
vclk clk 0 0

* the controller holds these static in a forced state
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
    reset

    * both bank switches on in code 3: print their gate-source voltages
    if $code = 3
      if $low = 0
        op
        let vgs_bit0 = v(xdut.xlna.xbank.g0) - v(xdut.xlna.xbank.a0)
        let vgs_bit1 = v(xdut.xlna.xbank.g1) - v(xdut.xlna.xbank.a1)
        echo bank_on_vgs_bit0_v = $&vgs_bit0
        echo bank_on_vgs_bit1_v = $&vgs_bit1
      end
    end
    ac lin 241 5.0e9 6.2e9
    let zin = (v(rf_p) - v(rf_n)) / (-i(vtest_p))
    let s11 = (zin - 100) / (zin + 100)
    let s11_re = real(s11)
    let s11_im = imag(s11)
    wrdata s11_code{$code}_{$state}.dat s11_re s11_im
    let vt = mag(v(tank_p) - v(tank_n))
    meas ac tank_peak_hz max_at vt
    let centre = tank_peak_hz / 1e9
    echo tank_centre_code{$code}_{$state}_ghz = $&centre

    * tank centre against the band table, high gain
    if $low = 0
      let nominal = 5.76
      if $code = 1
        let nominal = 5.59
      end
      if $code = 2
        let nominal = 5.41
      end
      if $code = 3
        let nominal = 5.24
      end
      let error = 100 * (centre - nominal) / nominal
      echo tank_centre_error_code{$code}_pct = $&error
    end
  end
end
.endc
.end
