* stress case at tt, 1.2 V, 27 C
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_bondpad.lib
.option seed=1 reltol=1e-4 method=gear
.param vdd=1.2
.include cells.spice

* a pmos load over an inverter, and an nmos tail on the same node
.SUBCKT Pair in out bias vdd vss w=1u
XTop mid in vdd vdd SG13_LV_PMOS w = {2 * w}
+ l=0.13u
xinv in out vdd vss inverter ; the inverter drives a buffer inside it
xbot mid bias vss gnd sg13_lv_nmos
+ w=1u l=0.13u $ tail
xflat in out vdd vss flat
.ENDS pair

xdut in out bias vdd 0 pair w=2u
vsupply vdd 0 {vdd}
vin in 0 sin(0.6 0.5 500e6)
vbias bias 0 0.5
cload out 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all
tran 10p 30n
xnot_a_device out 0 sg13_lv_nmos
wrdata stress.dat allv
.endc
.end
