dubalmix model lna_compression: LNA compression at 5.54 GHz in code 1, a staircase of input levels in each gain state
.include "$SIGNOFF_HEADER"
.include "$SIGNOFF_NETLIST"
.include "$ROOT/spice/coil.spice"
.include "$ROOT/spice/lna.spice"
.include "$ROOT/spice/mixer.spice"
.include "$ROOT/spice/channel.spice"

.param low_level=0
xdut rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd 0 channel

vsupply supply 0 {vdd}
rsupply supply vdd 0.1
iiref vdd iref 50u

* antenna, 100 ohm differential; the EMF a side equals the reference amplitude
* Each level is held 2.5 ns, 1 ns to settle and 1.5 ns to read.
* high gain: -40, then -20 to -5 dBm
vlevel_hg level_hg 0 pwl(0 4.47m 2.5n 4.47m
+ 2.55n 44.72m 5n 44.72m 5.05n 70.88m 7.5n 70.88m 7.55n 100.12m 10n 100.12m
+ 10.05n 126.04m 12.5n 126.04m 12.55n 158.68m 15n 158.68m 15.05n 199.76m 17.5n 199.76m
+ 17.55n 251.49m 20n 251.49m)
* low gain: -30, then -10 to 5 dBm
vlevel_lg level_lg 0 pwl(0 14.14m 2.5n 14.14m
+ 2.55n 141.42m 5n 141.42m 5.05n 224.14m 7.5n 224.14m 7.55n 316.6m 10n 316.6m
+ 10.05n 398.58m 12.5n 398.58m 12.55n 501.78m 15n 501.78m 15.05n 631.71m 17.5n 631.71m
+ 17.55n 795.27m 20n 795.27m)
brf_p src_p 0 v = (low_level > 0.5 ? v(level_lg) : v(level_hg)) * sin(2 * pi * 5.54e9 * time)
brf_n src_n 0 v = -(low_level > 0.5 ? v(level_lg) : v(level_hg)) * sin(2 * pi * 5.54e9 * time)
rrf_p src_p rf_p 50
rrf_n src_n rf_n 50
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
set wr_singlescale
set wr_vecnames
op
let level = v(vdd)
set high = $&level

* The save and the options follow each reset, which clears them.
foreach low 0 1
  alterparam low_level = 0
  set state = hg
  if $low = 1
    alterparam low_level = $high
    set state = lg
  end
  reset
  save v(src_p) v(tank_p) v(tank_n)
  option method=trap reltol=1e-3
  tran 2p 20n 0 8p
  wrdata lna_compression_{$state}.dat v(src_p) v(tank_p) v(tank_n)
end
echo "f_hz = 5.54e9" > lna_compression.txt
echo "levels = 8" >> lna_compression.txt
echo "t_first = 2.5e-9" >> lna_compression.txt
echo "t_first_settle = 1e-9" >> lna_compression.txt
echo "t_level = 2.5e-9" >> lna_compression.txt
echo "t_settle = 1e-9" >> lna_compression.txt
.endc
.end
