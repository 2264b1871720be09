* dubalmix top: analog channel and the gain controller
.subckt dubalmix rf_p rf_n lo_p lo_n if_p if_n band0 band1 mode0 mode1 clk rst_n gain_state iref vdd vss
xchannel rf_p rf_n lo_p lo_n if_p if_n band0 band1 lna_low ref_low clk cmp tank_p tank_n iref vdd vss channel
xctrl clk rst_n mode1 mode0 cmp lna_low ref_low gain_state vdd vss agc_ctrl_cosim
.ends dubalmix
