agc_ctrl d_cosim smoke test
* $ROOT is replaced with the project root by the test runner

.include "$ROOT/spice/agc_ctrl_cosim.spice"

.param vdd=1.2

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 5n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 0 20n 0 20.05n {vdd})
vmode1 mode1 0 0
vmode0 mode0 0 pwl(0 0 300n 0 300.05n {vdd})
vcmp cmp 0 pwl(0 0 100n 0 100.05n {vdd})

xctrl clk rst_n mode1 mode0 cmp lna_low ref_low gain_state vdd 0 agc_ctrl_cosim

.control
set num_threads=1
tran 10p 400n

* clock edges from the cmp step up to the one that switches the state
meas tran t_cmp when v(cmp)={vdd/2} rise=1
meas tran t_edge when v(clk)={vdd/2} rise=1 td=$&t_cmp
meas tran t_enter when v(lna_low)={vdd/2} rise=1
let enter_cycles = floor((t_enter - t_edge)/10n) + 1
echo enter_cycles = $&enter_cycles

* mode 01 forces high gain after the controller's mode latency
meas tran t_mode when v(mode0)={vdd/2} rise=1
meas tran t_force when v(lna_low)={vdd/2} fall=1
let force_cycles = floor((t_force - t_mode)/10n) + 1
echo force_cycles = $&force_cycles
.endc

.end
