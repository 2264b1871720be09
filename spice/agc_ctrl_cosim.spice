* agc_ctrl in Icarus through d_cosim

.subckt agc_ctrl_cosim clk rst_n mode1 mode0 cmp lna_low ref_low gain_state vdd vss

* input bridges
* Both thresholds sit at mid-supply because any input between them turns into x,
* and a clock passing 0-x-1 gives Icarus two rising edges.
.model agc_ctrl_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
aagc_in [%vd(clk vss) %vd(rst_n vss) %vd(mode1 vss) %vd(mode0 vss) %vd(cmp vss)]
+ [clk_d rst_n_d mode1_d mode0_d cmp_d] agc_ctrl_in

* controller
* Inputs and outputs follow the module port order, and mode1 comes first
* because d_cosim fills a vector from its most significant bit.
.model agc_ctrl_vvp d_cosim (simulation="ivlng" sim_args=["$ROOT/build/agc_ctrl.vvp"] delay=100p)
aagc_core [clk_d rst_n_d mode1_d mode0_d cmp_d] [lna_low_d ref_low_d gain_state_d] agc_ctrl_vvp

* output bridges and drivers
* The bridges are ideal sources, so each drives its pin through 1 kohm, about a small logic
* driver's output resistance. Driven straight, their branch currents stopped transients with
* "timestep too small" at clock edges.
.model agc_ctrl_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p)
aagc_out [lna_low_d ref_low_d gain_state_d] [%vd(lna_low_out vss) %vd(ref_low_out vss) %vd(gain_state_out vss)] agc_ctrl_out
rlna_low lna_low_out lna_low 1k
rref_low ref_low_out ref_low 1k
rgain_state gain_state_out gain_state 1k

.ends
