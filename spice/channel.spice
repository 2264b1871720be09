* Analog channel: LNA, mixer, buffer, detector, comparator and bias
* tank_p and tank_n are brought out for the LNA's own benches only.
.subckt channel rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd vss
xlna rf_p rf_n tank_p tank_n band0 band1 vb_cg lna_low vdd vss lna
xmixer tank_p tank_n lo_p lo_n mix_p mix_n vb_gm vb_tail vb_lo vdd vss mixer
xbuffer mix_p mix_n if_p if_n vb_sf vb_sink vdd vss buffer
xdetector tank_p tank_n det ref ref_low vb_det ib_det vdd vss detector
xcomparator det ref clk cmp vdd vss comparator
xbias iref vb_cg vb_gm vb_tail vb_lo vb_sf vb_sink vb_det ib_det vdd vss bias
.ends channel
