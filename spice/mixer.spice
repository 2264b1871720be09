* Gilbert mixer: transconductor, quad and loads
.subckt mixer in_p in_n lo_in_p lo_in_n if_p if_n vb_gm vb_tail vb_lo vdd vss
xgm in_p in_n x_p x_n vb_gm vb_tail vdd vss mixer_gm
xquad x_p x_n lo_p lo_n if_p if_n vss mixer_quad
xload if_p if_n lo_in_p lo_in_n lo_p lo_n vb_lo vdd vss mixer_load
.ends mixer
