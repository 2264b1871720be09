dubalmix-frontend datasheet
===========================

dubalmix-frontend is the receive channel of a Wi-Fi microcontroller for 5.15
to 5.85 GHz, on IHP SG13G2 with 1.2 V sg13_lv devices. It takes the 100 ohm
differential antenna pin to a 40 MHz IF through a cascoded common-gate LNA,
an AC-coupled Gilbert mixer with rppd loads and a pair of PMOS source
followers. A two-bit switched cap_cmim bank tunes the LNA's tank to one of
four band codes. A rectifying detector at the LNA output drives a latched
comparator, and the controller ``agc_ctrl`` uses it to switch the LNA into a
low-gain state about 10 dB down when the input is strong, so that a strong
signal stays out of compression. The LO and the 100 MHz controller clock come
from the SoC, and every bias current comes from one 50 uA reference.

::

   rf_p/rf_n ->  CG LNA, cascode  -> cap_cmim -> Gilbert mixer -> PMOS followers -> if_p/if_n
                 tank, 2-bit bank                 rppd loads
                 10 dB gain step  <- lna_low         ^ lo_p/lo_n
                      |
                 detector, comparator -> cmp -> agc_ctrl -> gain_state
                                 <- ref_low <-

The lumped coils (a Q of 10 at 5.5 GHz) lie outside the drawn core. The
LNA core (``lna_core``) and the mixer's switching quad (``mixer_quad``) are
drawn from the kit's PCells; every other block is a schematic.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - use
   * - rf_p, rf_n
     - in
     - antenna, 100 ohm differential, DC at vss through the input coils
   * - lo_p, lo_n
     - in
     - LO, 0.2 V peak a side from 50 ohm, AC-coupled inside
   * - if_p, if_n
     - out
     - IF, into 1 pF a side and 10 kohm differential
   * - band0, band1
     - in
     - band code (table below)
   * - mode0, mode1
     - in
     - gain mode (table below)
   * - clk
     - in
     - 100 MHz controller and comparator clock
   * - rst_n
     - in
     - reset, active low, asynchronous
   * - gain_state
     - out
     - 1 in the low-gain state
   * - iref
     - in
     - 50 uA reference current
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V

Band codes
----------

.. list-table::
   :header-rows: 1

   * - band1 band0
     - covers (GHz)
     - tank centre at tt (GHz)
   * - 11
     - 5.150 to 5.325
     - 5.185
   * - 10
     - 5.325 to 5.500
     - 5.33
   * - 01
     - 5.500 to 5.675
     - 5.515
   * - 00
     - 5.675 to 5.850
     - 5.69

A boundary frequency belongs to the higher band. The centres come from the
s11 bench at tt in high gain. They sit about 1% under the middle of each code,
because the slow-device, fast-passive crossing moves the tank up and has the
least gain there.

Gain modes
----------

.. list-table::
   :header-rows: 1

   * - mode1 mode0
     - mode
     - state
   * - 00
     - automatic
     - low gain after 2 consecutive comparator highs, high gain after 16 consecutive lows
   * - 01
     - forced high gain
     - high gain
   * - 10
     - forced low gain
     - low gain
   * - 11
     - hold
     - the present state

Both mode bits pass a two-flop synchroniser, and a new code is taken only
once it has been seen on two successive clocks, so a code that passes through
an in-between value while the pins change never acts. The state follows a mode
change 3 clocks after the first edge that samples both new bits. In automatic
mode the comparator is ignored for 4 clocks after each change while the
detector settles. The detector's reference steps with the state (ref_low
follows lna_low in every mode), so the comparator always reports against the
threshold of the present state, and the release lies 3 to 6 dB below the
attack. The largest input for mode 01 is -15 dBm. At that input in forced high
gain no lv device sees more than 1.32 V across an oxide or from drain to
source.

Normal operation
----------------

In automatic mode a weak signal keeps the channel in high gain. When the
input rises past the attack threshold (about -30.7 dBm static at tt), the
comparator goes high, and after two clocks in a row the controller sets
gain_state. The LNA then steers part of its common-gate current to vdd,
which takes about 10 dB off its gain and leaves the input match alone. The
detector's preamp gains the same step through switched degeneration, so the
rectifier sees the same level for the same input in both states, and its
offset steps down by the hysteresis. The channel returns to high gain after
16 clocks below the release threshold (about -35.4 dBm at tt). On a step
from -50 to -15 dBm the low-gain state is entered about 52 ns after the step
and then held.

Results
-------

Every figure in this section comes from run C, the CI run of commit 319b2fc
in a clean clone with an empty HOME on the 8-core machine (``.ci/run``,
which ran ``signoff run`` on every configuration and ended SIGNOFF PASS on
each), except the LNA noise figure, which comes from run F of the README
(the noise bench at the four corners on commit 9bddb2a, the source's noise at
290 K). The
whole channel is simulated with ``lna_core`` and ``mixer_quad``
from their extracted layouts and every other block from its schematic, the
controller in the loop in the transient benches. The corners are tt (1.2 V,
27 C), ss_hot (1.08 V, 85 C), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V,
-40 C). The conversion gain is the 40 MHz amplitude at the IF over the
amplitude that the available power gives across 100 ohm, for -50 dBm at
5.54 GHz in code 01 against a 5.50 GHz LO unless a row names another point.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - conversion gain, high gain (dB)
     - at least 14
     - 18.32
     - 16.69
     - 18.55
     - 19.29
   * - conversion gain, low gain (dB)
     -
     - 8.07
     - 6.47
     - 8.18
     - 9.03
   * - gain step (dB)
     - 8 to 12
     - 10.25
     - 10.22
     - 10.37
     - 10.25
   * - high gain at 5.15 GHz, code 11 / 5.85 GHz, code 00 (dB)
     - at least 14
     - 18.30 / 18.05
     - 16.66 / 16.38
     - 18.50 / 18.27
     - 19.12 / 19.15
   * - gain step at 5.15 / 5.85 GHz (dB)
     - 8 to 12
     - 10.21 / 10.28
     - 10.19 / 10.23
     - 10.34 / 10.42
     - 10.20 / 10.29
   * - supply power, high gain (mW)
     - at most 18 at tt
     - 16.32
     - 12.84
     - 11.77
     - 20.05
   * - LNA noise figure at 5.5 GHz (dB)
     - at most 5
     - 2.86
     - 3.86
     - 2.59
     - 2.06
   * - worst S11, 5.15 to 5.85 GHz, both states (dB)
     - at most -8
     - -14.95
     - -21.35
     - -17.70
     - -12.00
   * - LNA stability, least mu, 0.1 to 100 GHz
     - at least 1
     - 1.0564
     - 1.0553
     - 1.0552
     - 1.0575
   * - input P1dB, high gain (dBm)
     - at least -24
     - -22.07
     - -21.49
     - -22.53
     - -22.84
   * - input P1dB, low gain (dBm)
     - at least -14
     - -11.71
     - -11.21
     - -12.13
     - -12.52
   * - detector attack on a rising ramp (dBm)
     - -34 to -27
     - -30.07
     - -28.97
     - -29.32
     - -30.09
   * - release below attack, static (dB)
     - 3 to 6
     - 4.72
     - 4.72
     - 4.39
     - 4.55
   * - low-gain state entered after a -50 to -15 dBm step (ns)
     - at most 100
     - 52.19
     - 52.19
     - 52.19
     - 52.19
   * - low-gain state held after entry (ns)
     - at least 100
     - 147.81
     - 147.81
     - 147.81
     - 147.81
   * - IF frequency of the gain bench (MHz)
     -
     - 40.01
     - 40.00
     - 40.00
     - 40.01

The supply power is bounded at tt alone. The held time is the rest of the
250 ns run after entry, with no toggle in it. Over the 30 fixed-seed
mismatch samples at tt the attack lies from -30.77 to -29.02 dBm. The
attack row reads the attack on a rising ramp, which lies 0.59 to 0.97 dB
above the hysteresis bench's static attack, toward -27 dBm. The hysteresis row crosses each
threshold once each way and averages the two, so it is static. The detector's
reading is one comparator decision, so it moves in steps of 0.35 dB of ramp.
The least mu lies at the 100 GHz end of the sweep at every corner.

At -15 dBm in mode 01 the largest oxide or drain-source voltage of any lv
device is exactly the 1.32 V limit at ff_cold, ss_cold_high and ff_wcs. It
is the gate-to-bulk voltage of the bank's band inverters, whose gates are
driven straight from a pin. The largest drain-source voltage is 1.303 V (a
tank cascode at ss_cold_high). The largest forward junction bias is 0.070 V (ff_cold),
0.063 V (ss_cold_high) and 0.069 V (ff_wcs), against 0.3 V.

The stretch row for the two-tone IIP3 in low gain (5.540 and 5.545 GHz,
-20 dBm each, tt) reads -2.42 dBm against 0 dBm, and is missed. The mixer
sets it: referred to the input, the LNA's own products lie at 7.9 dBm, and
the Gm pair (about +0.7 dBm) and the quad with its loads (+0.6 dBm) share the
rest, while the PMOS followers lie above 15 dBm (scratch runs at tt, the
design notes, "Low-gain IIP3 under the stretch row"). Three recorded
attempts took less signal into the mixer: twice the Gm degeneration
(-1.55 dBm, 16.46 dB of high gain at tt), 35 fF switched onto each Gm gate
in low gain (-0.34 dBm, with a 12.27 dB step at 5.85 GHz against 12 dB), and
20 fF with 1.5 times the degeneration (-0.48 dBm, 16.87 dB). None reached
0 dBm within the gain and step rows, so none was kept. The gain step leaves
room for only about 1.6 dB more attenuation ahead of the mixer, worth about
2 dB of IIP3, so 0 dBm needs a Gm pair and quad that are more linear at the
same signal current.


Changes from the published receiver
-----------------------------------

The design carries the 5 to 6 GHz receiver of *Multi-band Adaptive WLAN
Receivers in 0.13 um CMOS* (sections 5.2, 5.3 and 5.5) from 1.5 V to 1.2 V.

.. list-table::
   :header-rows: 1

   * - published (0.13 um, 1.5 V)
     - here (SG13G2, 1.2 V)
     - reason
   * - supply-dropping transistor over the LNA
     - removed, tank to vdd
     - 1.2 V leaves no room for it, and AC coupling removes the need
   * - plain common-gate pair
     - common-gate pair with a cascode
     - the input match no longer depends on the tank, and the cascode takes the tank swing
   * - LNA DC-coupled to the mixer
     - cap_cmim coupling, mixer gates biased from the bias block
     - separate bias points for the tank and the mixer gates
   * - NMOS varactor band tuning
     - two-bit switched cap_cmim bank, bits on band0 and band1
     - the kit's varactor is a thick-oxide device, and the SoC drives a digital code
   * - PMOS mixer loads with current boosting
     - 770 ohm rppd loads, and an rppd bleed from vdd to each quad source that takes about half the Gm current
     - no flicker noise in the loads, and a quad on less current switches in a narrower LO window, so the gain moves less with the LO level
   * - PGA gain switching after the mixer
     - 10 dB gain step in the LNA by current steering (the CG pair is split 20:44 and the 44 um half is sent to vdd)
     - every later stage gains linearity from the step, and a ratio of widths holds the step over the band and the corners
   * - on-chip coils and transformer
     - lumped coils, Q of 10 at 5.5 GHz, a 5 nH tank coil damped by a 5.9 kohm rppd and by 780 ohm in series with 13 fF
     - the kit has no inductor model, and a loaded Q near 4 with less MIM in the tank keeps the gain at the far edge of each band code over the corners
   * - NMOS source-follower buffer
     - PMOS followers, each n-well on its source
     - no body effect, so about 1.5 dB more gain for the same compression
   * - two-stage detector preamp
     - three stages with switched degeneration
     - the gain needed at the release level in low gain

Controller
----------

``rtl/agc_ctrl.sv`` is synthesisable SystemVerilog, and every transient
bench of the whole channel runs it through ngspice's d_cosim with Icarus,
its outputs driving the channel through 1 kohm. Its reset is asynchronous,
and every output is low after reset (high gain, automatic mode). In
co-simulation (``agc_ctrl_cosim``), rst_n must fall after time 0 or stay low
across a rising clk edge. A reset that is low from time 0 and released
before the first clk edge leaves the simulated controller unknown, and
automatic mode never acts.

The self-checking testbench (``tests/ctrl_bench_tb.sv``) compares lna_low,
ref_low and gain_state with a cycle-level reference model on every clock
after reset. Its directed cases cover the attack (one high is ignored, two
enter, and the state follows on the 4th rising edge after the comparator
rises), the release (15 lows keep the state, the 16th releases on the 18th
edge), the hold-off, all 12 ordered mode changes at both comparator levels
with the two bits changing together or either one first across a clock edge,
reset in the middle of a run, and a chattering comparator. 20,000 cycles of
seeded random stimulus follow, with mode codes that last about one cycle and
asynchronous resets among them. The mode-to-state latency is checked at
3 clocks in all 24 forced changes. The reset test
(``tests/ctrl_reset_tb.sv``) counts every output bit that is X or Z at any
sampled clock after reset is asserted, with steady inputs, with inputs that
toggle from time 0 and with a reset pulse that ends before the first clock
edge.

The controller goes through the kit's stock OpenROAD flow (``flow/``,
``make flow``) on ihp-sg13g2 with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) corners, a 100 MHz clock and a 5% derate. It has 88 cells
(18 flip-flops) on 1,606 um2, in a 150 x 150 um die that the platform's
power ring needs.

.. list-table::
   :header-rows: 1

   * - figure (run C)
     - limit
     - value
   * - bench mismatches against the reference model
     - 0
     - 0
   * - cycles compared
     - at least 1000
     - 26,532
   * - output bits unknown after reset
     - 0
     - 0
   * - routed DRC and antenna violations
     - 0
     - 0
   * - worst setup slack, slow / fast corner (ns)
     - at least 0
     - 2.71 / 2.88
   * - worst hold slack, slow / fast corner (ns)
     - at least 0
     - 0.386 / 0.099
   * - power at 100 MHz, slow / fast corner (uW)
     -
     - 140 / 214

The worst setup path at both corners is the 5 ns bound on the mode pins into
their first synchroniser stage. The power is the flow's vectorless figure
with its default activity, and the SPICE supply power leaves it out.

Model
-----

The cascade model (the Cascade model page) splits the channel at the tank
into the LNA with its loads, and the mixer with the buffer. Its bench
simulates both blocks at each corner on the extracted core, cascades their
gain, noise, compression and intercept in each state, and runs the whole
channel's high-gain gain transient once to compare with. The mixer's noise is
an estimate from ``.noise`` with the LO held static at each of its two
phases, because ngspice has no periodic noise analysis. That estimate counts
the Gm pair's gate bias resistors at 40 MHz, where the coupling isolates
them from the tank, so the model's noise figure and dynamic range are
pessimistic. The model's least high-gain gain over the band takes the
mixer's gain as flat at its 5.54 GHz figure.

.. list-table::
   :header-rows: 1

   * - figure, model (run C)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - conversion gain, high / low gain (dB)
     - 18.34 / 8.05
     - 16.74 / 6.54
     - 18.57 / 8.22
     - 19.25 / 8.93
   * - whole channel's transistors, high gain (dB)
     - 18.32
     - 16.69
     - 18.55
     - 19.29
   * - model against transistors (dB, at most 1)
     - 0.02
     - 0.05
     - 0.02
     - 0.04
   * - least high gain over 5.15 to 5.85 GHz (dB, at least 14)
     - 17.98 at 5.495 GHz
     - 16.08 at 5.32 GHz
     - 17.94 at 5.32 GHz
     - 18.91 at 5.15 GHz
   * - input P1dB, high / low gain (dBm)
     - -21.98 / -11.66
     - -21.51 / -11.30
     - -22.37 / -12.03
     - -22.64 / -12.29
   * - IIP3, high / low gain (dBm)
     - -12.53 / -2.12
     - -12.10 / -1.88
     - -12.92 / -2.57
     - -13.15 / -2.71
   * - noise figure, high gain, estimate (dB, run F)
     - 12.12
     - 14.50
     - 11.47
     - 10.05
   * - dynamic range in 20 MHz (dB, stretch, at least 70, run F)
     - 77.20
     - 75.20
     - 77.50
     - 78.64

The dynamic range is the low-gain IP1dB less the high-gain noise floor in
20 MHz (-174 dBm/Hz + 73 dB + NF), so it meets its stretch row even with the
pessimistic noise figure. The model's IP1dB lies within 0.3 dB of the
transistors' p1db bench at every corner, and its low-gain IIP3 at tt
(-2.12 dBm, from the cubic coefficient of each block's compression) within
0.3 dB of the transistor two-tone.

Records
-------

The Records page keeps the runs that CI leaves out, on the same circuits.
The gain at both edges of every band code, at the four corners and the
ss_bcs crossing, is at least 15.65 dB (5.495 GHz in code 2 at ss_bcs), and
the model's least gain over the band lies at one of those edges at each
corner, within 0.21 dB of the transistors there. The LO 3 dB under or over
0.2 V a side moves the gain by at most 0.88 dB. At the band edges the
detector's attack lies from -30.74 to -27.88 dBm on its rising ramp
(5.85 GHz at ss_hot is the worst) and the hysteresis from 4.33 to 4.67 dB. Over 30 fixed-seed mismatch
samples at tt the hysteresis lies from 3.50 to 5.85 dB and the comparator's
offset from -2.92 to +3.48 mV (sigma 1.48 mV). At the crossings of the
specification's ranges (ff_hot_low, ss_cold_high, ss_bcs and ff_wcs) every
row holds but the supply power, which the specification sets at tt alone
(20.3 mW at ff_wcs), and the stress rows run in CI at ss_cold_high and ff_wcs as well
as ff_cold.

Plots
-----

``make plots`` runs the s11, p1db, adapt and model benches at tt and writes
these plots with ``measure/plots.py`` from the benches' own output. Each plot
names the run that made it. ``layout/render.py`` draws the two layouts from
the GDS of ``make layout``.

.. image:: gain_band.png

.. image:: s11.png

.. image:: compression.png

.. image:: adaptation.png

.. image:: lna_core.png

.. image:: mixer_quad.png

CPU time
--------

CI's CPU time is held at 14,400 s of user and system time for one ``.ci/run``
in a clean clone on an 8-core machine with nothing else running, the
30 minutes that the specification aims at. Run C printed "CI CPU time:
12210.745 s user, 109.336 s system, 1897.552 s wall", 12,320 s of CPU in
31.6 minutes. On a 2-core machine that CPU time would take about 103
minutes of CI's two hours. A second clean-clone run of the same work (run D, commit
232bc60) gave every figure of run C unchanged in 13,209 s of CPU and
34.1 minutes, so the time moves by about 7% from run to run. The README gives each bench's CPU time alone.
The model bench runs at the four corners and four more times for its planted
fault, and took 153 s of CPU at tt alone after run C, where one gain run took
146 s, so CI costs about 85 gain runs of that machine. The flow took 54 s of
CPU in run C, the controller bench 2.7 s and the reset test 1.6 s.

Not run
-------

- ngspice has no periodic noise analysis, so the mixer's noise in the model
  is an estimate from ``.noise`` with the LO held static, and the channel's
  noise figure was not simulated with the LO running. The LNA's noise
  figure row is a plain ``.noise`` of the LNA on its loads.
- The model's intercepts come from the cubic coefficient of each block's
  compression, not from a two-tone run of the blocks. The transistor two-tone
  runs at tt alone, as the specification asks.
- The model's least gain over the band holds the mixer's gain flat at its
  5.54 GHz figure. No frequency inside a band code went through the
  transistor gain bench, only both edges of every code.
- The controller's GDS from the flow was not run through KLayout's DRC or
  LVS (the flow's ``make lvs`` fails as installed), and the routed netlist
  was not simulated. Its figures are the stock flow's own checks and an
  OpenSTA run on the routed database at both corners.
- The records of ``make corners`` (the Records page) were not run again in
  this landing, because no circuit changed since they ran, except the
  30-sample hysteresis record. The stress bench runs at ff_cold,
  ss_cold_high and ff_wcs only.
- Mismatch was drawn at tt only, on the detector's attack in CI and on the
  hysteresis and the comparator's offset in the records.
