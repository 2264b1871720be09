* Mixer switching quad, common-centroid
.subckt mixer_quad x_p x_n lo_p lo_n if_p if_n vss

* 32 um: hard switching on 0.2 V of LO and a low Vgs, which leaves the Gm pair room at 1.08 V
xsw_a if_p lo_p x_p vss sg13_lv_nmos w=32u l=0.13u ng=8
xsw_b if_n lo_n x_p vss sg13_lv_nmos w=32u l=0.13u ng=8
xsw_c if_p lo_n x_n vss sg13_lv_nmos w=32u l=0.13u ng=8
xsw_d if_n lo_p x_n vss sg13_lv_nmos w=32u l=0.13u ng=8
.ends mixer_quad
