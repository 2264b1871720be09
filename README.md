# dubalmix-frontend

dubalmix-frontend is a 5.15 to 5.85 GHz receive channel for a Wi-Fi
microcontroller on IHP SG13G2, built from 1.2 V sg13_lv devices. It takes the
100 ohm differential antenna pin to baseband through a cascoded common-gate
LNA, an AC-coupled Gilbert mixer with rppd loads and a pair of PMOS source
followers. A rectifying detector at the LNA output drives a latched
comparator, and a small SystemVerilog controller uses it to switch the LNA
into a low-gain state about 10 dB down when the input is strong. All currents
come from a 50 uA reference through one bias block, and the coils are lumped
models with a Q of 10, outside the drawn core.

The design carries the 5 to 6 GHz receiver of *Multi-band Adaptive WLAN
Receivers in 0.13 um CMOS* (sections 5.2, 5.3 and 5.5) to a 1.2 V supply.

```
 rf_p/rf_n     +----------------+ cap_cmim +-----------------+     +-----------+
 100 ohm ----->| CG LNA         |--------->| Gilbert mixer   |---->| PMOS      |---> if_p/if_n
 (80 fF pads)  | cascode, tank  |          | Gm pair, quad,  |     | followers |
 band[1:0] --->| 2-bit cap bank |          | rppd loads      |     +-----------+
               | gain step      |<--+      +-----------------+
               +-------+--------+   |               ^ lo_p/lo_n
                       |            | lna_low
               +-------v--------+   |      +-------------+
               | detector,      |   +------| agc_ctrl    |<--- clk, rst_n, mode[1:0]
               | comparator     |--cmp---->| (Icarus)    |---> gain_state
               |                |<-ref_low-+-------------+
               +----------------+
  iref --> bias --> every block
```

## Results

Every figure below comes from one `signoff run` of the first landing's CI,
on schematics: the whole channel with every block as transistors, the
controller in the loop in the transient benches, and no layout yet. The
model's figures do not exist yet. "Worst" is the worst corner of tt, ss_hot
(1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C).

| row | limit | worst (corner) | range over corners | status |
|---|---|---|---|---|
| conversion gain, high gain, tt | at least 14 dB | 17.44 dB (tt) | | met |
| conversion gain, high gain | at least 14 dB | 15.11 dB (ss_hot) | 15.11 to 17.90 dB | met |
| gain step | 8 to 12 dB | 11.33 dB (ff_cold) | 8.68 to 11.33 dB | met |
| supply power, high gain, tt | at most 18 mW | 14.46 mW (tt) | | met |
| LNA noise figure, 5.5 GHz | at most 5 dB | 4.09 dB (ss_hot) | 2.44 to 4.09 dB | met |
| S11, 5.15 to 5.85 GHz, both states | at most -8 dB | -14.2 dB (ff_cold) | -27.0 to -14.2 dB | met |
| LNA stability, mu, 0.1 to 20 GHz | at least 1 | 1.041 (ss_cold) | 1.041 to 1.046 | met |
| input P1dB, high gain | at least -24 dBm | -23.1 dBm (ss_cold) | -23.1 to -21.4 dBm | met |
| input P1dB, low gain | at least -14 dBm | -13.5 dBm (ss_cold) | -13.5 to -10.3 dBm | met |
| detector attack | -34 to -27 dBm | -28.9 dBm (ss_hot) | -30.7 to -28.9 dBm | met |
| detector attack, 30 mismatch samples at tt | -34 to -27 dBm | -28.9 dBm | -31.7 to -28.9 dBm | met |
| release below attack | 3 to 6 dB | 6.48 dB (ss_hot) | 4.57 to 6.48 dB | open |
| low-gain state entered after the step | at most 100 ns | 52.2 ns | 52.2 ns at every corner | met |
| low-gain state held after entry | at least 100 ns | 147.8 ns | 147.8 ns at every corner | met |
| largest lv terminal voltage, -15 dBm in mode 01 (own row) | at most 1.32 V | 1.374 V (ff_cold) | | open |
| two-tone IIP3, low gain (stretch) | at least 0 dBm | -3.3 dBm (tt) | | missed |
| model against transistors | within 1 dB | | | not built |
| dynamic range in 20 MHz, model (stretch) | at least 70 dB | | | not built |
| controller bench, reset test, flow | | | | not built |

The held time is the rest of the 250 ns run after entry: no toggle was seen
in it. `signoff/pending` gives the reason for every open row.

## Use

The project needs the kit and tools of this machine: ngspice 45 with the
IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, Python 3 with numpy and
pytest, and `signoff`, the sign-off command installed on the machine. Only a
`signoff run` whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`.

Two commands cover normal use:

```
make typical    # whole channel at tt: -50 dBm at 5.54 GHz against a 5.50 GHz LO
make test       # what CI runs: build, unit tests, signoff run on every configuration
```

`make typical` builds the controller, runs the gain bench at the typical
corner and prints the high-gain conversion gain and the IF frequency (40 MHz).
Other targets are `make devices` (device figures at the four corners),
`make corners` (every bench at every corner, then the band-edge detector runs
and the 30-sample hysteresis record), and `make sweeps` (the transistor
two-tone at tt). `make layout` and `make model` stop with an error, because
the layouts and the model are not built yet and stand in `signoff/pending`.

## Pins

| pin | direction | use |
|---|---|---|
| rf_p, rf_n | in | antenna, 100 ohm differential, DC at vss through the input coils |
| lo_p, lo_n | in | LO, 0.2 V peak a side from 50 ohm, AC-coupled inside |
| if_p, if_n | out | baseband, into 1 pF a side and 10 kohm differential |
| band0, band1 | in | band code, table below |
| mode0, mode1 | in | 00 automatic, 01 high gain, 10 low gain, 11 hold |
| clk, rst_n | in | 100 MHz controller and comparator clock; reset active low |
| gain_state | out | 1 in the low-gain state |
| iref | in | 50 uA reference current |
| vdd, vss | supply | 1.08 to 1.32 V |

| band code | covers (GHz) | tank centre (GHz) |
|---|---|---|
| 3 | 5.150 to 5.325 | 5.24 |
| 2 | 5.325 to 5.500 | 5.41 |
| 1 | 5.500 to 5.675 | 5.59 |
| 0 | 5.675 to 5.850 | 5.76 |

A boundary frequency belongs to the higher band. The largest input for
mode 01 (forced high gain) is -15 dBm. At that input the stress bench finds
1.374 V across a comparator device at ff_cold, over the 1.32 V limit, so the
row stays open in `signoff/pending`.

## Changes from the published receiver

| published (0.13 um, 1.5 V) | here (SG13G2, 1.2 V) | reason |
|---|---|---|
| supply-dropping transistor over the LNA | removed, tank to vdd | 1.2 V leaves no room for it, and AC coupling removes the need |
| plain common-gate pair | common-gate pair with a cascode | input match and gain step no longer depend on the tank; the cascode takes the tank swing |
| LNA DC-coupled to the mixer | cap_cmim coupling, mixer gates biased from the bias block | separate bias points for the tank and the mixer gates |
| NMOS varactor band tuning | two-bit switched cap_cmim bank, bits on band0 and band1 | the kit's varactor is a thick-oxide device, and the SoC drives a digital code |
| PMOS mixer loads with current boosting | rppd loads carrying the whole Gm current | no flicker noise, and the quad needs its full current for gain and swing |
| PGA gain switching after the mixer | 10 dB gain step in the LNA | every later stage gains linearity from the step |
| on-chip coils and transformer | lumped coils, Q of 10 at 5.5 GHz | the kit has no inductor model |
| NMOS source-follower buffer | PMOS followers, each n-well on its source | no body effect, so about 1.5 dB more gain for the same compression |
| two-stage detector preamp | three stages with switched degeneration | the gain needed at the release level in low gain |

## Benches

Every bench is a plain ngspice deck in `benches/` that instantiates the whole
channel. Transient benches use the top `dubalmix`, which runs the controller
through d_cosim; the Icarus co-simulation can run once per ngspice process,
so benches that need several analyses (p1db, s11, stability, noise) use the
analog channel with the gain-state pins held where the controller holds them
in a forced mode. The measurement code in `measure/` turns each bench's data
into figures, and `tests/` holds its tests.

CPU time of one run of each bench at tt, as user plus system time of
`signoff sim` on this machine (the first landing's timing run, under load from
other simulations):

| bench | analysis | CPU time |
|---|---|---|
| gain | 200 ns transient, controller in the loop | 124 s |
| p1db | 12 transients of 50 ns | 329 s |
| s11 | AC in 4 codes and 2 states | 7 s |
| stability | AC, 0.1 to 20 GHz, 16 sweeps | 10 s |
| noise | noise at 5.5 GHz | 2 s |
| detector | 260 ns ramp | 172 s |
| hysteresis | 580 ns ramp up and down | 335 s |
| adapt | 250 ns step | 245 s |
| two_tone | 250 ns, two tones | 215 s |
| stress | 30 ns at -15 dBm | 56 s |

A whole `signoff run` (four corners, 30 mismatch samples of the detector and
the planted fault) took 23 minutes on 8 cores.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, the parents (`lna`, `mixer`, `channel`, `dubalmix`), the coil model and the controller wrapper |
| `rtl/` | the controller |
| `benches/` | the benches, and in `records/` the band-edge detector decks |
| `measure/` | measurement code run after each bench |
| `signoff/` | the configuration, the locked limits and the open items |
| `records/` | the configuration of the records that CI leaves out |
| `doc/` | design notes, the design review, and the records of `make corners` |
| `tests/` | unit tests, test inputs in `cases/`, planted faults in `faults/` |
