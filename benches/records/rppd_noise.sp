rppd noise: thermal noise of an rppd resistor in .noise against an ideal resistor
* Every noise figure of the channel assumes that the kit's rppd makes 4kTR in .noise.

* about 1 kohm of rppd and an ideal 1 kohm, each from the supply and fed by its own test current
vsupply vdd 0 {vdd}
xrppd a vdd 0 rppd w=2u l=7.7u
iin_a 0 a dc 0 ac 1
rideal b vdd 1k
iin_b 0 b dc 0 ac 1

.control
set num_threads=1

* The output density over the input density is the resistance itself.
noise v(a) iin_a lin 2 10e6 11e6
setplot noise1
let density_rppd = onoise_spectrum[0]^2
let ohms_rppd = onoise_spectrum[0] / inoise_spectrum[0]
noise v(b) iin_b lin 2 10e6 11e6
setplot noise3
let density_ideal = onoise_spectrum[0]^2
let ohms_ideal = onoise_spectrum[0] / inoise_spectrum[0]

* 1 when rppd makes exactly the thermal noise of its resistance
let ratio = (noise1.density_rppd / noise1.ohms_rppd) / (density_ideal / ohms_ideal)
let ohms = noise1.ohms_rppd
echo rppd_ohms = $&ohms
echo density_ratio = $&ratio
.endc
.end
