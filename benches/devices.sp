sg13_lv device figures at the lengths used in dubalmix

* nmos probe: diode reference sets the density, probe sits at vds = 0.6 V
.subckt nprobe d vdd w=10u l=0.13u ibias=100u
iref vdd g {ibias}
xref g g 0 0 sg13_lv_nmos w={w} l={l}
xm d g 0 0 sg13_lv_nmos w={w} l={l}
.ends

.subckt pprobe d vdd w=10u l=0.13u ibias=100u
iref g 0 {ibias}
xref g g vdd vdd sg13_lv_pmos w={w} l={l}
xm d g vdd vdd sg13_lv_pmos w={w} l={l}
.ends

vdd vdd 0 {vdd}
vdn dn 0 0.6
vdp dp 0 {vdd-0.6}

* 10 um wide, 2 and 10 uA/um
xn013a dn vdd nprobe l=0.13u ibias=20u
xn013b dn vdd nprobe l=0.13u ibias=100u
xn050a dn vdd nprobe l=0.5u ibias=20u
xn050b dn vdd nprobe l=0.5u ibias=100u
xn100a dn vdd nprobe l=1u ibias=20u
xn100b dn vdd nprobe l=1u ibias=100u
xp013a dp vdd pprobe l=0.13u ibias=20u
xp013b dp vdd pprobe l=0.13u ibias=100u
xp050a dp vdd pprobe l=0.5u ibias=20u
xp050b dp vdd pprobe l=0.5u ibias=100u
xp100a dp vdd pprobe l=1u ibias=20u
xp100b dp vdd pprobe l=1u ibias=100u

.control
set num_threads=1
op
foreach dev n013a n013b n050a n050b n100a n100b
  let gm = @n.x{$dev}.xm.nsg13_lv_nmos[gm]
  let id = abs(@n.x{$dev}.xm.nsg13_lv_nmos[ids])
  let gds = @n.x{$dev}.xm.nsg13_lv_nmos[gds]
  let vth = @n.x{$dev}.xm.nsg13_lv_nmos[vth]
  let vgs = @n.x{$dev}.xm.nsg13_lv_nmos[vgs]
  let gmid = gm/id
  let intrinsic = gm/gds
  echo {$dev}_vth_v = $&vth
  echo {$dev}_vgs_v = $&vgs
  echo {$dev}_gm_over_id = $&gmid
  echo {$dev}_gm_over_gds = $&intrinsic
end
foreach dev p013a p013b p050a p050b p100a p100b
  let gm = @n.x{$dev}.xm.nsg13_lv_pmos[gm]
  let id = abs(@n.x{$dev}.xm.nsg13_lv_pmos[ids])
  let gds = @n.x{$dev}.xm.nsg13_lv_pmos[gds]
  let vth = abs(@n.x{$dev}.xm.nsg13_lv_pmos[vth])
  let vgs = abs(@n.x{$dev}.xm.nsg13_lv_pmos[vgs])
  let gmid = gm/id
  let intrinsic = gm/gds
  echo {$dev}_vth_v = $&vth
  echo {$dev}_vgs_v = $&vgs
  echo {$dev}_gm_over_id = $&gmid
  echo {$dev}_gm_over_gds = $&intrinsic
end
.endc
.end
