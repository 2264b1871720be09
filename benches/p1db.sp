dubalmix p1db: input 1 dB compression in both gain states, 5.54 GHz against a 5.50 GHz LO
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

.param amplitude=1m low_level=0
xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

* supply and held pins with a source impedance
* Ideal sources there stopped this bench at the 12 ns clock edge with "timestep too small" on
* their branch currents. 0.1 ohm and 1 kohm, of the order of a real supply and pin driver, remove it.
vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* antenna, 100 ohm differential; the source EMF a side equals the matched differential amplitude
vrf_p src_p 0 dc 0 sin(0 {amplitude} 5.54e9)
vrf_n src_n 0 dc 0 sin(0 {-amplitude} 5.54e9)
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

* forced states, held static as the controller holds them, through 1 kohm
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
set wr_singlescale
set wr_vecnames
* Each transient runs with trapezoidal integration at an 8 ps step, set after each reset: IP1dB at
* tt lies within 0.05 dB of gear at 4 ps, at 62% of its CPU time (design review, R26 and R31).
op
let source_vdsat = abs(@n.xdut.xbuffer.xsrc_p.nsg13_lv_pmos[vdss])
echo follower_source_vdsat_v = $&source_vdsat
let level = v(vdd)
set high = $&level
echo "f_if_hz = 40e6" > p1db_settings.txt
echo "t_settle = 25e-9" >> p1db_settings.txt
echo "state index p_in_dbm" > p1db.txt

* Runs are named by the input power in dBm, less its sign. The save follows each reset,
* which otherwise leaves device currents at zero.
* Each state has a small-signal run, a run at the limit (-24 and -14 dBm), and two 3 dB steps
* over it, so a compression point under the limit reads under it, and one between the limit
* and the last run is interpolated across 3 dB.
alterparam low_level = 0
foreach power 40 24 21 18
  let emf = sqrt(0.2) * 10^(-$power / 20)
  alterparam amplitude = $&emf
  reset
  save v(if_p) v(if_n) @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @n.xdut.xmixer.xgm.xgm_n.nsg13_lv_nmos[ids]
  option method=trap
  tran 2p 50n 0 8p
  wrdata p1db_hg_{$power}.dat v(if_p) v(if_n)
  echo "hg $power -$power" >> p1db.txt

  * at the limit's drive: Gm pair current, and the follower current source's headroom at the output peak
  if $power = 24
    let source_mv = sqrt(0.2) * 10^(-$power / 20) * 1000
    echo source_amplitude_hg_24dbm_mv = $&source_mv
    meas tran gm_min_hg_24dbm_a min @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] from=25n to=50n
    meas tran if_peak_hg_24dbm_v max v(if_p) from=25n to=50n
    let source_vds = $high - if_peak_hg_24dbm_v
    echo follower_source_vds_hg_24dbm_v = $&source_vds
  end
end

alterparam low_level = $high
foreach power 30 14 11 8
  let emf = sqrt(0.2) * 10^(-$power / 20)
  alterparam amplitude = $&emf
  reset
  save v(if_p) v(if_n) @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] @n.xdut.xmixer.xgm.xgm_n.nsg13_lv_nmos[ids]
  option method=trap
  tran 2p 50n 0 8p
  wrdata p1db_lg_{$power}.dat v(if_p) v(if_n)
  echo "lg $power -$power" >> p1db.txt

  if $power = 14
    let source_mv = sqrt(0.2) * 10^(-$power / 20) * 1000
    echo source_amplitude_lg_14dbm_mv = $&source_mv
    meas tran gm_min_lg_14dbm_a min @n.xdut.xmixer.xgm.xgm_p.nsg13_lv_nmos[ids] from=25n to=50n
    meas tran if_peak_lg_14dbm_v max v(if_p) from=25n to=50n
    let source_vds = $high - if_peak_lg_14dbm_v
    echo follower_source_vds_lg_14dbm_v = $&source_vds
  end
end

.endc
.end
