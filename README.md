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

Every figure below comes from the whole channel with `lna_core` and
`mixer_quad` simulated from their extracted layouts and every other block from
its schematic, with the controller in the loop in the transient benches. The
model's figures do not exist yet. "Worst" is the worst of tt, ss_hot (1.08 V,
85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). The runs named
in the last column are:

- A: a clean-clone run of CI on this landing, stopped after 53 minutes, with
  the simulator options before `abstol` and `chgtol` were added (gain, noise,
  s11, stability and the detector over its corners and 29 of its 30 mismatch
  samples had finished);
- B: the p1db bench at the four corners with the final simulator options;
- C: the detector, hysteresis, adapt and stress benches at their corners on
  this landing, with the earlier options;
- D: the gain bench at both band edges at the four corners with the final
  options.

| row | limit | worst (corner) | range over corners | status | run |
|---|---|---|---|---|---|
| conversion gain, high gain, tt | at least 14 dB | 18.40 dB (tt) | | met | A |
| conversion gain, high gain | at least 14 dB | 16.08 dB (ss_hot) | 16.08 to 19.06 dB | met | A |
| gain step | 8 to 12 dB | 10.43 dB (ss_cold) | 10.23 to 10.43 dB | met | A |
| conversion gain at 5.15 and 5.85 GHz (own row) | at least 14 dB | 15.60 dB (ss_hot, 5.85 GHz) | 15.60 to 19.75 dB | met | D |
| gain step at 5.15 and 5.85 GHz (own row) | 8 to 12 dB | 10.46 dB (ss_cold, 5.85 GHz) | 10.15 to 10.46 dB | met | D |
| supply power, high gain, tt | at most 18 mW | 16.21 mW (tt) | | met | A |
| LNA noise figure, 5.5 GHz | at most 5 dB | 4.01 dB (ss_hot) | 2.30 to 4.01 dB | met | A |
| S11, 5.15 to 5.85 GHz, both states | at most -8 dB | -12.1 dB (ff_cold) | -22.4 to -12.1 dB | met | A |
| LNA stability, least mu, 0.1 to 100 GHz | at least 1 | 1.0025 (ss_cold, 42 GHz) | 1.0025 to 1.0042 | met | A |
| input P1dB, high gain | at least -24 dBm | -23.21 dBm (ss_cold) | -23.21 to -22.49 dBm | met | B |
| input P1dB, low gain | at least -14 dBm | -12.84 dBm (tt) | -12.84 to -12.10 dBm | met | B |
| detector attack | -34 to -27 dBm | -29.63 dBm (ss_hot) | -31.42 to -29.63 dBm | met | A, C |
| detector attack, mismatch at tt | -34 to -27 dBm | -30.70 dBm | -32.12 to -30.70 dBm over 29 samples | met | A |
| release below attack | 3 to 6 dB | 4.22 dB (ff_cold) | 4.22 to 4.70 dB | met | C |
| low-gain state entered after the step | at most 100 ns | 52.2 ns | 52.2 ns at every corner | met | C |
| low-gain state held after entry | at least 100 ns | 147.8 ns | 147.8 ns at every corner | met | C |
| largest oxide or drain-source voltage, -15 dBm in mode 01 (own row) | at most 1.32 V | 1.347 V (ff_cold) | | open | C |
| largest forward junction bias (own row) | at most 0.3 V | 0.070 V (ff_cold) | | met | C |
| two-tone IIP3, low gain (stretch) | at least 0 dBm | not run on this landing | | | |
| model against transistors | within 1 dB | | | not built | |
| dynamic range in 20 MHz, model (stretch) | at least 70 dB | | | not built | |
| controller bench, reset test, flow | | | | not built | |

The held time is the rest of the 250 ns run after entry: no toggle was seen
in it. The worst stress figure is the Vds of the tank cascodes (`xcasd_n` and
`xcasa_n`, extracted), whose drains swing 0.6 V over vdd at -15 dBm in
forced high gain while their sources follow the CG drains down. The row stays
open in `signoff/pending`. Each drawn cell passes its own sign-off
(`signoff/lna_core.toml`, `signoff/mixer_quad.toml`): zero DRC errors, an
LVS match, and its row met at the four corners (LNA gain 22.7 to 24.0 dB
against at least 18.5 dB, mixer gain -4.83 to -3.55 dB against at least
-5.4 dB, both from `signoff sim` on this landing).

CI's CPU time is a budget counted in runs of the gain bench at tt. One such
run on this landing took 306 s of CPU on this machine while CI ran beside
it. A whole CI run was not finished on this landing, so its CPU time and its
ratio to the gain run are not recorded here yet. The stopped run A had used
53 minutes on 8 cores.

## Use

The project needs the kit and tools of this machine: ngspice 45 with the
IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, KLayout with IHP's PCells,
Magic and netgen (which `signoff` runs for DRC, LVS and extraction), Python 3
with numpy and pytest, and `signoff`, the sign-off command installed on the
machine. Only a `signoff run` whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands cover normal use:

```
make typical    # whole channel at tt: -50 dBm at 5.54 GHz against a 5.50 GHz LO
make test       # what CI runs: build, unit tests, signoff run on every configuration
```

`make typical` builds the controller and the two drawn cells, runs the gain
bench at the typical corner with the extracted core, and prints the high-gain
conversion gain and the IF frequency. Each target prints what it runs and
about how long it takes before it starts.

| target | what it runs |
|---|---|
| `make layout` | draws `lna_core` and `mixer_quad` into `build/layout/`, signs each off on its own (DRC, LVS, extraction, one row on the block), then runs the gain, noise and s11 benches of the whole channel at tt on the extracted core |
| `make corners` | every bench at the four corners, the detector and hysteresis at both band edges, the LO record, the 30-sample hysteresis and comparator offset records, the rppd noise check and the crossings of the specification's ranges |
| `make devices` | device figures at the four corners |
| `make sweeps` | the transistor two-tone at tt |
| `make model` | stops with an error: the model is not built yet and stands in `signoff/pending` |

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
mode 01 (forced high gain) is -15 dBm. At that input at ff_cold the stress
bench finds at most 1.3155 V from drain to source (a tank cascode) and exactly
1.32 V from gate to bulk where a gate is driven straight from a pin, within
the 1.32 V limit.

## Changes from the published receiver

| published (0.13 um, 1.5 V) | here (SG13G2, 1.2 V) | reason |
|---|---|---|
| supply-dropping transistor over the LNA | removed, tank to vdd | 1.2 V leaves no room for it, and AC coupling removes the need |
| plain common-gate pair | common-gate pair with a cascode | input match no longer depends on the tank, and the cascode takes the tank swing |
| LNA DC-coupled to the mixer | cap_cmim coupling, mixer gates biased from the bias block | separate bias points for the tank and the mixer gates |
| NMOS varactor band tuning | two-bit switched cap_cmim bank, bits on band0 and band1 | the kit's varactor is a thick-oxide device, and the SoC drives a digital code |
| PMOS mixer loads with current boosting | rppd loads carrying the whole Gm current | no flicker noise, and the quad needs its full current for gain and swing |
| PGA gain switching after the mixer | 10 dB gain step in the LNA by current steering: the CG pair is split 20:44 and the 44 um half is sent to vdd | every later stage gains linearity from the step, and a ratio of widths holds the step over the band and the corners |
| on-chip coils and transformer | lumped coils, Q of 10 at 5.5 GHz, a 3.1 nH tank coil with a 7.3 kohm damping rppd | the kit has no inductor model, and a loaded Q near 6 keeps the gain at the edges of each band code over the corners |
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
`signoff sim` on this machine, from the first landing's timing run on
schematics under load from other simulations. The benches have changed since
(the gain bench runs 235 ns and measures from the gain_state edge, the
detector ramps from -34 to -27 dBm, the stability sweep runs to 100 GHz), and
the core is now extracted. Of this landing's benches only the gain bench was
timed again: 306 s at tt, beside a CI run.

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

A whole `signoff run` of the first landing (four corners, 30 mismatch samples
of the detector and the planted fault) took 23 minutes on 8 cores.

## Layout

`lna_core` and `mixer_quad` are drawn by `layout/lna_core.py` and
`layout/mixer_quad.py` from the kit's PCells, with no router. The quad is
common-centroid with dummies at both ends, and the CG pair and its cascodes
are mirror-symmetric about the cell's centre line. Each cell has a guard ring
and every port labelled on metal in the top cell. `layout/render.py` writes
the two pictures below from the GDS files.

| cell | area | wiring capacitance | picture |
|---|---|---|---|
| `lna_core` | 6308.5 um2 | 180.3 fF | `doc/lna_core.png` |
| `mixer_quad` | 449.2 um2 | 76.6 fF | `doc/mixer_quad.png` |

Both figures come from `signoff run` on each cell's own configuration. The
coils and the rest of the channel stay schematic. The planted layout fault
(`tests/faults/mixer_quad_gates_crossed.patch`) crosses two quad gates in the
drawing script, and LVS catches it.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, the parents (`lna`, `mixer`, `channel`, `dubalmix`), the coil model and the controller wrapper |
| `rtl/` | the controller |
| `layout/` | the drawing scripts of `lna_core` and `mixer_quad`, and `render.py`, which writes `doc/lna_core.png` and `doc/mixer_quad.png` |
| `benches/` | the benches, and in `records/` the decks that only `make corners` runs |
| `measure/` | measurement code run after each bench |
| `signoff/` | the configuration, the locked limits and the open items |
| `records/` | the configurations of the records and the crossings that CI leaves out |
| `doc/` | design notes, the design review, and the records of `make corners` |
| `tests/` | unit tests, test inputs in `cases/`, planted faults in `faults/` |
