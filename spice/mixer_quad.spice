* Mixer switching quad, common-centroid
.subckt mixer_quad x_p x_n lo_p lo_n if_p if_n vss

* 64 um: a low overdrive, so 0.14 V of LO a side still switches the quad at ss_hot
xsw_a if_p lo_p x_p vss sg13_lv_nmos w=64u l=0.13u ng=16
xsw_b if_n lo_n x_p vss sg13_lv_nmos w=64u l=0.13u ng=16
xsw_c if_p lo_n x_n vss sg13_lv_nmos w=64u l=0.13u ng=16
xsw_d if_n lo_p x_n vss sg13_lv_nmos w=64u l=0.13u ng=16
.ends mixer_quad
