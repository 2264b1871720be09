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
