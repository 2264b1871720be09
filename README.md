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

RESULTS_TABLE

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
mode 01 (forced high gain) is -15 dBm; the stress bench holds every lv device
within 1.32 V there except for the 1 mV listed under open items.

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

CPU_TABLE

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one leaf block a file, the parents (`lna`, `mixer`, `channel`, `dubalmix`), the coil model and the controller wrapper |
| `rtl/` | the controller |
| `benches/` | the benches, and in `records/` the band-edge detector decks |
| `measure/` | measurement code run after each bench |
| `signoff/` | the configuration, the locked limits and the open items |
| `records/` | the configuration of the records that CI leaves out |
| `doc/` | design notes and the design review |
| `tests/` | unit tests, test inputs in `cases/`, planted faults in `faults/` |
