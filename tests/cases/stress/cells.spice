* The cells of bench stress
* inverter
.subckt inverter a y vdd vss
xp y a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn y a vss vss sg13_lv_nmos w=1u l=0.13u
xr y vss vss rppd w=0.5u l=10u
xbuf y z vdd vss buffer
.ends inverter

* buffer
.subckt buffer a y vdd vss
xlast y a vss vss sg13_lv_nmos w=1u l=0.13u
.ends buffer

* flat, extracted by Magic
.subckt flat a y vdd vss
X0 x1_n a vdd w_n120_340# sg13_lv_pmos w=1u l=0.13u ad=0.34p pd=2.68u as=0.34p ps=2.68u pre_layout=0
X1 x1_n a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u pre_layout=0
X2 y x1_n vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p pd=1.68u as=0.17p ps=1.68u pre_layout=0
Rw0 x1_n x1_n__1 12.5
Cw0 x1_n vss 1.37e-15
Cw1 y x1_n 0.21e-15
.ends flat
