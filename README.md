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

The datasheet (`doc/datasheet.rst`) gives every figure at each corner in both
gain states, the model's figures and the controller's. Every figure below
comes from the whole channel with `lna_core` and `mixer_quad` simulated from
their extracted layouts and every other block from its schematic, with the
controller in the loop in the transient benches, except the model's rows,
which come from the cascade model (`doc/model.rst`) on block simulations of
the same netlists, and the controller's, which come from Icarus and the
stock OpenROAD flow. "Worst" is the worst of tt, ss_hot (1.08 V, 85 C),
ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C). Every figure comes from
run C, the clean-clone CI run of commit 319b2fc (`.ci/run` with an empty
HOME, nothing else running on the 8-core machine, a copy of the shared folder
beside the clone). It ran `signoff run` on every configuration, and each
ended SIGNOFF PASS: `dubalmix`, `dubalmix_stress`, `lna_core` and
`mixer_quad`. Its planted faults were each caught. It printed "CI CPU time:
12210.745 s user, 109.336 s system, 1897.552 s wall". The LNA noise figure
and the model's dynamic range come from run F: the noise and model benches
under `signoff sim` at the four corners in a clean clone of commit 9bddb2a,
which counts the source's noise at 290 K.

| row | limit | worst (corner) | range over corners | status |
|---|---|---|---|---|
| conversion gain, high gain, tt | at least 14 dB | 18.32 dB (tt) | | met |
| conversion gain, high gain | at least 14 dB | 16.69 dB (ss_hot) | 16.69 to 19.29 dB | met |
| gain step | 8 to 12 dB | 10.37 dB (ss_cold) | 10.22 to 10.37 dB | met |
| conversion gain at 5.15 and 5.85 GHz (own row) | at least 14 dB | 16.38 dB (ss_hot, 5.85 GHz) | 16.38 to 19.15 dB | met |
| gain step at 5.15 and 5.85 GHz (own row) | 8 to 12 dB | 10.42 dB (ss_cold, 5.85 GHz) | 10.19 to 10.42 dB | met |
| supply power, high gain, tt | at most 18 mW | 16.32 mW (tt) | | met |
| LNA noise figure, 5.5 GHz | at most 5 dB | 3.86 dB (ss_hot) | 2.06 to 3.86 dB | met |
| S11, 5.15 to 5.85 GHz, both states | at most -8 dB | -12.00 dB (ff_cold) | -21.35 to -12.00 dB | met |
| LNA stability, least mu, 0.1 to 100 GHz | at least 1 | 1.0552 (ss_cold) | 1.0552 to 1.0575 | met |
| input P1dB, high gain | at least -24 dBm | -22.84 dBm (ff_cold) | -22.84 to -21.49 dBm | met |
| input P1dB, low gain | at least -14 dBm | -12.52 dBm (ff_cold) | -12.52 to -11.21 dBm | met |
| detector attack, on a rising ramp | -34 to -27 dBm | -28.97 dBm (ss_hot) | -30.09 to -28.97 dBm | met |
| detector attack, mismatch at tt | -34 to -27 dBm | -29.02 dBm | -30.77 to -29.02 dBm over 30 samples | met |
| release below attack, static thresholds | 3 to 6 dB | 4.39 dB (ss_cold) | 4.39 to 4.72 dB | met |
| low-gain state entered after the step | at most 100 ns | 52.19 ns | 52.19 ns at every corner | met |
| low-gain state held after entry | at least 100 ns | 147.81 ns | 147.81 ns at every corner | met |
| largest oxide or drain-source voltage, -15 dBm in mode 01 (own row) | at most 1.32 V | 1.32 V | 1.32 V at ff_cold, ss_cold_high and ff_wcs | met |
| largest forward junction bias (own row) | at most 0.3 V | 0.070 V (ff_cold) | 0.063 to 0.070 V | met |
| model against transistors, high-gain gain | within 1 dB | 0.05 dB (ss_hot) | 0.02 to 0.05 dB | met |
| least high-gain gain over 5.15 to 5.85 GHz, model (own row) | at least 14 dB | 16.08 dB (ss_hot, 5.32 GHz) | 16.08 to 18.91 dB | met |
| controller bench against its reference model | 0 failures | 0 | 26,532 cycles compared (at least 1000) | met |
| controller outputs unknown after reset | 0 | 0 | | met |
| controller routed violations | 0 | 0 | | met |
| controller setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | setup 2.71 ns (slow), hold 0.099 ns (fast) | | met |
| two-tone IIP3, low gain (stretch) | at least 0 dBm | -2.42 dBm (tt) | | missed (stretch) |
| dynamic range in 20 MHz, model (stretch) | at least 70 dB | 75.20 dB (ss_hot) | 75.20 to 78.64 dB | met (stretch) |

Nothing stands in `signoff/pending`. The one missed row is the stretch
IIP3, which gates nothing; the datasheet gives its cause. The model's least
gain adds the mixer's gain, simulated at 5.54 GHz and held flat over the band
because the LO follows the RF, to the LNA's gain at each frequency in 5 MHz
steps, in the code that covers it. The model's noise figure is an estimate
from `.noise` with the LO held static, and it reads high (`doc/model.rst`).

The held time is the rest of the 250 ns run after entry, and no toggle was
seen in it. The largest stress figure, exactly 1.32 V, is the gate-to-bulk
voltage of gates driven straight from a pin (the bank's band inverter). The
largest drain-source voltage is 1.3034 V (a tank cascode at ss_cold_high),
1.2631 V at ff_wcs and 1.2730 V at ff_cold. The stress rows run in their own
configuration, `signoff/dubalmix_stress.toml`, at those three corners. The
least mu lies at the 100 GHz end of the sweep at every corner. The detector
attack row reads the attack on a rising ramp, which lies 0.59 to 0.97 dB
above the static attack of the hysteresis bench, toward -27 dBm. The
hysteresis row averages a rising and a falling crossing of each threshold,
so it is static. The two-tone window one IF period earlier reads -2.46 dBm.
Each drawn cell passes its own sign-off (`signoff/lna_core.toml`,
`signoff/mixer_quad.toml`) in run C, with zero DRC errors, an LVS match and
its row met at the four corners. The detector's reading is one comparator
decision, so it moves in steps of 0.35 dB of ramp.

The records that CI leaves out (the Records page) were run on the same
circuits. The gain at both edges of every band code, at the four corners and
the ss_bcs crossing, is at least 15.65 dB (ss_bcs, 5.495 GHz in code 2), and
at each corner the model's least gain over the band lies at one of those
edges, within 0.21 dB of the transistors. The LO 3 dB under or over moves
the gain by at most 0.88 dB. Over 30 mismatch samples at tt the static
hysteresis lies between 3.50 and 5.85 dB.

### CPU time

CI's CPU time is held in seconds: at most 14,400 s of user and system time
for one `.ci/run` in a clean clone on an 8-core machine with nothing else
running, which is the 30 minutes that the specification aims at. Run C
printed "CI CPU time: 12210.745 s user, 109.336 s system, 1897.552 s wall",
that is 12,320 s of CPU, and CI took 1902 s in all. The earlier run of the
same circuits without the model bench and the flow took 11,659 s, and two
clean-clone runs of one commit have differed by about 10%, so a run may come
to about 13,500 s. One gain run at tt alone took 146 s of CPU on the same
machine after run C (223 s in the earlier alone runs below), so CI costs
about 85 gain runs of that machine, more than the 50 that a count in gain
runs would allow. The budget is held in seconds because that unit moves
with the machine: the same gain run has read 146, 223, 277 and 535 s. On a
2-core machine, run C's CPU time would take about 103 minutes of CI's two
hours.

Run D, the same clean-clone CI on commit 232bc60 (the docs of run C and the
README's own text since), printed every figure of run C unchanged and ended
SIGNOFF PASS on every configuration. It printed
"CI CPU time: 13094.467 s user, 114.540 s system, 2044.085 s wall",
13,209 s of CPU, 7% above run C on the same work, and CI took 2048 s.

Run E, `.ci/run` with an empty HOME in a fresh clone of commit
c4819ca (test cases moved into data files, one shared set-up of the drawing
scripts, whose GDS is identical to before), printed every figure of run D
unchanged and ended SIGNOFF PASS on every configuration. With no shared
folder beside that clone, signoff's lock check printed N/A there; runs C and
D, beside the shared folder, passed it. It printed
"CI CPU time: 11543.822 s user, 105.864 s system, 1822.706 s wall",
11,650 s of CPU, and CI took 1826 s.

## Use

The project needs the kit and tools of this machine: ngspice 45 with the
IHP SG13G2 models under `$PDK_ROOT`, Icarus Verilog, KLayout with IHP's PCells,
Magic and netgen (which `signoff` runs for DRC, LVS and extraction), Yosys,
OpenROAD and OpenROAD-flow-scripts in `$FLOW_HOME` for the controller's flow,
Python 3 with numpy, pytest and matplotlib (for `make plots`), and `signoff`, the sign-off command installed on the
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
| `make corners` | every bench at the four corners, the stress bench at its three corners, the detector and hysteresis at both band edges, the LNA's sweep over each band code and the gain at both edges of every code at the four corners and ss_bcs, the LO record, the 30-sample hysteresis and comparator offset records, the rppd noise check and the crossings of the specification's ranges |
| `make devices` | device figures at the four corners |
| `make sweeps` | the transistor two-tone and the model bench at tt, then the model's records in `build/sweeps/`: output against input power in both states with the 1 dB points, IM3 against input power, and the noise floor in 20 MHz |
| `make model` | the model bench at the four corners, then a table of the model's gain, noise, compression and intercept in each state beside `cg_error_db` |
| `make plots` | the s11, p1db, adapt and model benches at tt, then the datasheet's plots in `doc/` from their output (`measure/plots.py`) |
| `make flow` | takes the controller through the stock OpenROAD flow on ihp-sg13g2 into `build/flow/` and prints its route violations, worst setup and hold slack over the slow and fast corners, and power |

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
| 3 | 5.150 to 5.325 | 5.185 |
| 2 | 5.325 to 5.500 | 5.33 |
| 1 | 5.500 to 5.675 | 5.515 |
| 0 | 5.675 to 5.850 | 5.69 |

A boundary frequency belongs to the higher band. The tank centres, from the s11
bench at tt in high gain in run C (extracted core), sit about 1% under the middle of each code, because
the slow-device, fast-passive crossing moves the tank up and has the least
gain. The s11 bench still prints each centre's error against the middle of
its code. The largest input for
mode 01 (forced high gain) is -15 dBm. At that input the stress bench finds
exactly 1.32 V from gate to bulk where a gate is driven straight from a pin,
and at most 1.3034 V from drain to source (a tank cascode at slow devices,
1.32 V and -40 C), within the 1.32 V limit at ff_cold, ss_cold_high and
ff_wcs (run C).

## Changes from the published receiver

The datasheet lists each change from the published 0.13 um receiver and its
reason.

## Benches

Every bench is a plain ngspice deck in `benches/` that instantiates the whole
channel. Transient benches use the top `dubalmix`, which runs the controller
through d_cosim; the Icarus co-simulation can run once per ngspice process,
so benches that need several analyses (p1db, s11, stability, noise) use the
analog channel with the gain-state pins held where the controller holds them
in a forced mode. The two-tone bench does the same, so that the low-gain
state holds from the start. Each bench's supply has 0.1 ohm and each held pin
1 kohm of source resistance, and the controller drives its pins through
1 kohm, because ideal sources there stopped transients at clock edges.

The model bench is a command, `python3 -m model.bench`, that writes and runs
its own decks from `benches/model/` at each corner. Two of them drive the
mixer and buffer alone at the tank nodes, and its last deck is the high-gain
half of the gain bench on the top `dubalmix`. `doc/model.rst` describes the
model, its decks and its noise estimate.

The controller's three benches are commands with no corner. `tests/run_icarus.py`
compiles and runs the self-checking testbench (`tests/ctrl_bench_tb.sv`) and
the reset test (`tests/ctrl_reset_tb.sv`) with Icarus, and `flow/run_flow.sh`
takes `rtl/agc_ctrl.sv` through the stock OpenROAD flow and reads the routed
violations and each corner's slack. The datasheet describes their cases.

The transient benches but the stress bench use trapezoidal integration,
since gear damps the 5.5 GHz signal: it moved the attack with the time step
and read the gain 0.07 dB low. The gain, p1db, two-tone and detector benches
run at an 8 ps step, and the hysteresis and adapt benches at 4 ps; each
figure was compared at tt with the same bench at half or twice its step (the
design review, R26 and R31). The
hysteresis bench crosses each threshold once rising and once falling at
0.35 dB a clock and averages the two, so the ramp's lag cancels. The detector
bench reads the attack on its rising ramp alone, which lags the static
threshold by 0.56 to 0.97 dB toward -27 dBm (scratch runs at the four
corners). The measurement code in `measure/` turns each bench's data
into figures, and `tests/` holds its tests.

CPU time of each bench, alone: one `signoff sim` run at tt (ff_cold for the
stress bench) on commit 1c701c8, or 7e01f34 for the hysteresis bench, in a
clean clone, one after another with nothing else running on the 8-core
machine, timed with `/usr/bin/time` as user plus system time. Each run
includes the extraction of the two drawn cells. The last column counts the
runs of each bench in CI.

| bench | analysis | CPU time of one run, alone | runs in CI |
|---|---|---|---|
| gain (`make typical`, which also draws the cells) | 235 ns, trapezoidal at 8 ps, relative tolerance 1e-3, controller in the loop | 223 s | 12, and 1 for the planted fault |
| p1db | 8 transients of 50 ns, trapezoidal at 8 ps | 374 s | 4 |
| s11, stability, noise | AC and noise | 14, 17 and 5 s | 4 each |
| detector | 163 ns rising ramp, trapezoidal at 8 ps, relative tolerance 1e-3 | 110 s | 34 (4 corners, 30 samples) |
| hysteresis | 600 ns through each threshold both ways, trapezoidal at 4 ps | 809 s (909 s without its abstol and chgtol) | 4 |
| adapt | 250 ns step, trapezoidal at 4 ps | 414 s | 4 |
| two_tone (`make sweeps`) | 320 ns on the analog channel, two tones, trapezoidal at 8 ps | 312 s | 1 |
| stress | 30 ns at -15 dBm, gear at 4 ps | 113 s (ff_cold) | 3 (`dubalmix_stress.toml`) |
| model | block decks, then 100 ns of the top channel, trapezoidal at 8 ps, relative tolerance 1e-3 | 153 s (commit 319b2fc, after run C, where the gain deck took 146 s) | 8 (4 corners, 4 for the planted fault) |
| ctrl_bench, ctrl_reset | Icarus: 26,532 compared cycles, and the reset test | 2.7 and 1.6 s (beside other work) | 1 each, and 1 for the planted logic fault |
| ctrl_flow | the stock ORFS flow on 2 cores, then OpenSTA at both corners | 54 s of CPU for the flow in run C | 1 |

The same gain deck took 135 s of CPU beside seven other runs, the adapt deck
about 285 s and the hysteresis deck 614 s. On this machine a bench's CPU time
alone was up to 65% above its time beside other runs, which no run here
explains; the table gives the alone figures that the budget asks for.

The hysteresis bench grew from 363 to 600 ns, because each window must hold
the spread of its threshold over corners and mismatch and its lag in both
directions, in both gain states.

## Layout

`lna_core` and `mixer_quad` are drawn by `layout/lna_core.py` and
`layout/mixer_quad.py` from the kit's PCells, with no router. The quad is
common-centroid with dummies at both ends, and the CG pair and its cascodes
are mirror-symmetric about the cell's centre line. Each cell has a guard ring
and every port labelled on metal in the top cell. `layout/render.py` writes
the two pictures below from the GDS files.

| cell | area | wiring capacitance | picture |
|---|---|---|---|
| `lna_core` | 6308.5 um2 | 179.9 fF | `doc/lna_core.png` |
| `mixer_quad` | 449.2 um2 | 76.6 fF | `doc/mixer_quad.png` |

Both figures come from `signoff run` on each cell's own configuration in the
CI run of c954bf0, and run C, with the same drawings, printed the same areas. The
coils and the rest of the channel stay schematic. The planted layout fault
(`tests/faults/mixer_quad_gates_crossed.patch`) crosses two quad gates in the
drawing script, and LVS catches it. The planted circuit faults sit in blocks
that stay schematic: the CG bias replica at half width
(`tests/faults/bias_cg_replica_half.patch`), caught by the supply power row,
and the bank's bit-1 capacitors ten times too long
(`tests/faults/lna_bank_bit1_cap_long.patch`), caught by the model's
least-gain row.

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, the parents (`lna`, `mixer`, `channel`, `dubalmix`), the coil model and the controller wrapper |
| `rtl/` | the controller |
| `flow/` | the controller's ORFS configuration, SDC, track and routing set-up, the slack script and `run_flow.sh`, which the ctrl_flow bench runs |
| `layout/` | the drawing scripts of `lna_core` and `mixer_quad`, their shared kit set-up `drawing.py`, and `render.py`, which writes `doc/lna_core.png` and `doc/mixer_quad.png` |
| `benches/` | the benches, and in `records/` the decks that only `make corners` runs |
| `measure/` | measurement code run after each bench, and `plots.py`, which writes the datasheet's plots |
| `model/` | the cascade model (`cascade.py`, `channel.py`), its bench (`bench.py`, decks in `benches/model/`), the table of `make model` and the records of `make sweeps` |
| `signoff/` | the configurations (`dubalmix.toml`, `dubalmix_stress.toml` for the stress rows at their three corners, and each drawn cell's), the shared cells and benches in `common/`, the locked limits and the open items |
| `records/` | the configurations of the records and the crossings that CI leaves out |
| `doc/` | the datasheet with its plots, the design notes, the design review, the model, and the records of `make corners` and `make sweeps` |
| `tests/` | unit tests, test inputs in `cases/`, planted faults in `faults/` |
