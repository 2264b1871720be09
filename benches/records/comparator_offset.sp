comparator offset: input-referred trip point of the clocked comparator on a slow differential ramp
* The inputs come through the detector's 20 kohm and 254 fF filters, as det and ref do.

.param common=0.45
xdut inp inn clk out vdd 0 comparator

vsupply supply 0 {vdd}
rsupply supply vdd 0.1

* differential ramp from -8 mV to +8 mV over 800 ns, 0.2 mV a clock
bdiff vin_mv 0 v = time < 50n ? -8 : -8 + 2e7 * (time - 50n)
bsrc_p src_p 0 v = {common} + v(vin_mv) / 2000
bsrc_n src_n 0 v = {common} - v(vin_mv) / 2000
rsrc_p src_p inp 20k
rsrc_n src_n inn 20k
cflt_p inp 0 254f
cflt_n inn 0 254f

* 100 MHz clock, 50 ps edges through 50 ohm
vclk csrc 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk csrc clk 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vin_mv) v(vdd)
tran 10p 850n 0 50p
let threshold = v(vdd)[0] / 2
wrdata comparator.dat v(out) v(vin_mv)
echo "t_start = 50e-9" > comparator.txt
echo "threshold = $&threshold" >> comparator.txt
.endc
.end
