Records
=======

These runs are too long for CI, so ``make corners`` runs them and this page
keeps what they gave. Every figure comes from ``signoff sim`` with
``records/dubalmix_records.toml`` or ``records/dubalmix_crossings.toml``: the
whole channel with ``lna_core`` and ``mixer_quad`` simulated from their
extracted layouts and every other block from its schematic, the controller in
the loop in the transient benches. Every run below is on the circuits of
commit c954bf0, which no later commit changed, with the benches of commit
0b2ed65 (trapezoidal integration, an 8 ps step in the gain and detector
benches, 4 ps in the hysteresis bench) or, for the hysteresis over mismatch
and the code edges, 1c701c8, whose only change is the mismatch record's
wider release window. One sample of the hysteresis record was run by hand
on the deck that ``signoff sim`` wrote, as its section says. They ran beside
one another on the 8-core machine, so their CPU times are not the benches'
own; the README gives those. The model's records at the end come from
``make sweeps`` and ``make model``.

LNA gain over each band code
----------------------------

``benches/records/lna_band.sp`` sweeps the LNA's small-signal voltage gain
(tank over the source's available voltage, high gain) in 5 MHz steps over
the frequencies that each code covers, and prints the least of each code.
At every corner the least of every code lies at one of its two edges: the
tank has one peak inside each code, about 1% under its middle.

.. list-table::
   :header-rows: 1

   * - corner
     - code 3 (5.150-5.320)
     - code 2 (5.325-5.495)
     - code 1 (5.500-5.670)
     - code 0 (5.675-5.850)
   * - tt
     - 22.80 dB at 5.32
     - 22.79 dB at 5.495
     - 22.99 dB at 5.67
     - 23.06 dB at 5.85
   * - ss_hot
     - 21.19 dB at 5.32
     - 21.24 dB at 5.495
     - 21.55 dB at 5.67
     - 21.72 dB at 5.85
   * - ss_cold
     - 21.81 dB at 5.32
     - 21.85 dB at 5.495
     - 22.15 dB at 5.67
     - 22.32 dB at 5.85
   * - ff_cold
     - 23.58 dB at 5.15
     - 23.72 dB at 5.325
     - 23.87 dB at 5.50
     - 23.93 dB at 5.675
   * - ss_bcs
     - 21.76 dB at 5.15
     - 21.91 dB at 5.325
     - 22.07 dB at 5.50
     - 22.17 dB at 5.675

The mixer's conversion gain is not flat over the band, so the channel's
weakest point need not be the LNA's: the gain bench therefore runs at both
edges of every code, below.

Conversion gain at both edges of every code
-------------------------------------------

The gain bench, high gain, at both edges of each code with its ``f_test`` and
``code`` parameters, at the four corners and the ss_bcs crossing. Against at
least 14 dB, with 15 dB as the aim:

.. list-table::
   :header-rows: 1

   * - corner
     - code 3: 5.15 / 5.32 GHz
     - code 2: 5.325 / 5.495 GHz
     - code 1: 5.50 / 5.67 GHz
     - code 0: 5.675 / 5.85 GHz
     - least
   * - tt
     - 18.30 / 18.01
     - 18.28 / 17.93
     - 18.35 / 18.05
     - 18.34 / 18.05
     - 17.93 dB at 5.495 GHz
   * - ss_hot
     - 16.66 / 16.09
     - 16.63 / 16.05
     - 16.77 / 16.28
     - 16.82 / 16.38
     - 16.05 dB at 5.495 GHz
   * - ss_cold
     - 18.50 / 17.96
     - 18.48 / 17.93
     - 18.63 / 18.17
     - 18.68 / 18.27
     - 17.93 dB at 5.495 GHz
   * - ff_cold
     - 19.12 / 19.21
     - 19.18 / 19.14
     - 19.26 / 19.20
     - 19.25 / 19.15
     - 19.12 dB at 5.15 GHz
   * - ss_bcs
     - 15.69 / 15.73
     - 15.73 / 15.65
     - 15.81 / 15.71
     - 15.81 / 15.66
     - 15.65 dB at 5.495 GHz

The least figure over the band is 15.65 dB, at 5.495 GHz in code 2 at the
ss_bcs crossing, and every edge keeps the 1 dB aim over 14 dB. This rests on
each code's gain having one peak inside the code, so that its least lies at
an edge: the LNA sweep above shows one peak, and the mixer's gain changes
slowly with frequency. No frequency inside a code was run through the gain
bench in this record. The model bench prints the least high-gain gain over
the band in 5 MHz steps, and at each corner its least lies at a code edge
that this record ran, so the transistors check the model at its worst
point: 17.98 dB against 17.93 dB at 5.495 GHz in code 2 at tt, 16.08
against 16.09 dB at 5.32 GHz in code 3 at ss_hot, 17.94 against 17.96 dB
at 5.32 GHz at ss_cold and 18.91 against 19.12 dB at 5.15 GHz in code 3 at
ff_cold (model from ``make model`` in a fresh clone of commit 149c062).
The largest difference, 0.21 dB at the band's bottom edge at ff_cold, is
where the model's flat mixer gain (its 5.54 GHz figure) is furthest from
5.54 GHz; that cause was not checked by a run.
Before the retune of c954bf0 the far edges had given 14.45 (code 3),
14.56 (code 2) and 15.16 dB (code 1) at ss_hot, and 14.68 (code 2) and
15.04 dB (code 1) at ss_bcs.

Band edges of the detector and hysteresis
-----------------------------------------

The detector and hysteresis benches at 5.15 GHz in code 3 (edge 1) and
5.85 GHz in code 0 (edge 2), which CI runs at 5.54 GHz only. The attack is
read on the detector bench's rising ramp, against -34 to -27 dBm; the
hysteresis is read on static thresholds (each crossed both ways), against 3
to 6 dB, with the static attack beside it.

.. list-table::
   :header-rows: 1

   * - corner
     - attack, 5.15 GHz
     - attack, 5.85 GHz
     - hysteresis, 5.15 GHz
     - hysteresis, 5.85 GHz
   * - tt
     - -30.72 dBm
     - -29.32 dBm
     - 4.33 dB (static attack -31.52 dBm)
     - 4.67 dB (-30.13 dBm)
   * - ss_hot
     - -29.61 dBm
     - -27.88 dBm
     - 4.51 dB (-30.30 dBm)
     - 4.67 dB (-28.90 dBm)
   * - ss_cold
     - -29.98 dBm
     - -28.55 dBm
     - 4.50 dB (-30.83 dBm)
     - 4.50 dB (-29.43 dBm)
   * - ff_cold
     - -30.74 dBm
     - -29.34 dBm
     - 4.50 dB (-31.18 dBm)
     - 4.67 dB (-30.13 dBm)

Every figure holds. The least margin is the attack at 5.85 GHz at ss_hot,
0.88 dB under -27 dBm as read on the rising ramp, whose lag puts the static
attack 1.0 dB lower (-28.90 dBm on the hysteresis bench). The detector sees
the tank, whose gain falls toward the top of code 0 at slow devices, so the
attack rises there.

Hysteresis over mismatch
------------------------

The hysteresis bench at tt over the 30 fixed-seed mismatch samples that
``make corners`` draws, with the release window widened for their spread
(``wide = 1``), on the circuits of c954bf0. Samples 1 to 28 and 30 ran under
``signoff sim`` on commit f232067, whose release window ended at -38 dBm.
Sample 29 gave no figure there: in low gain its comparator was still high at
-38 dBm, so its release lay under the window. It was run again by hand with
ngspice on the deck that ``signoff sim`` had written for that sample (the
same seed, models and netlists), with the window's lower end moved to
-40 dBm. The committed bench now ends the widened window at -40 dBm, which
moves no other sample's reading, since every other release lies above
-36.7 dBm. Against 3 to 6 dB:

.. list-table::
   :header-rows: 1

   * - sample
     - hysteresis (dB)
     - static attack (dBm)
     - static release (dBm)
   * - 1
     - 4.55
     - -30.83
     - -35.38
   * - 2
     - 3.68
     - -30.30
     - -33.98
   * - 3
     - 3.68
     - -29.95
     - -33.63
   * - 4
     - 3.67
     - -29.95
     - -33.63
   * - 5
     - 4.73
     - -31.00
     - -35.73
   * - 6
     - 3.50
     - -29.60
     - -33.10
   * - 7
     - 4.90
     - -31.18
     - -36.08
   * - 8
     - 5.42
     - -31.18
     - -36.60
   * - 9
     - 4.37
     - -30.31
     - -34.68
   * - 10
     - 3.84
     - -30.13
     - -33.97
   * - 11
     - 4.38
     - -31.00
     - -35.38
   * - 12
     - 5.25
     - -31.35
     - -36.60
   * - 13
     - 4.38
     - -30.65
     - -35.03
   * - 14
     - 4.38
     - -30.65
     - -35.03
   * - 15
     - 5.07
     - -31.00
     - -36.08
   * - 16
     - 3.85
     - -30.13
     - -33.98
   * - 17
     - 4.37
     - -30.30
     - -34.67
   * - 18
     - 5.07
     - -31.35
     - -36.42
   * - 19
     - 4.72
     - -30.65
     - -35.37
   * - 20
     - 5.07
     - -31.35
     - -36.42
   * - 21
     - 4.73
     - -31.00
     - -35.72
   * - 22
     - 4.38
     - -31.00
     - -35.38
   * - 23
     - 3.68
     - -29.95
     - -33.63
   * - 24
     - 5.07
     - -31.00
     - -36.07
   * - 25
     - 3.68
     - -29.95
     - -33.63
   * - 26
     - 4.38
     - -31.00
     - -35.38
   * - 27
     - 4.55
     - -30.65
     - -35.20
   * - 28
     - 5.07
     - -31.35
     - -36.42
   * - 29
     - 5.85
     - -31.70
     - -37.55
   * - 30
     - 3.67
     - -29.78
     - -33.45

Every sample lies inside 3 to 6 dB, from 3.50 to 5.85 dB, with a mean of
4.46 dB and a sigma of 0.62 dB. The static attacks lie from -31.70 to
-29.60 dBm and the releases from -37.55 to -33.10 dBm. The hysteresis falls
as the attack rises, because a detector offset moves the release further
than the attack: sample 6 has the highest attack and the least hysteresis,
sample 29 the lowest attack and the most. Sample 29 took 978 s of CPU
beside other runs. The samples re-run on f232067 gave the same figures as the first 25
samples of the incomplete record of 1c701c8 to the last digit printed.
An earlier run with the corners' release window gave no figure for 6 of its
first 22 samples, whose release lay above that window (the design notes,
"Mismatch samples outside the hysteresis window").

Comparator offset over mismatch
-------------------------------

``benches/records/comparator_offset.sp`` drives the comparator alone through
the detector's 20 kohm and 254 fF filters with a differential ramp of 0.2 mV
a clock around 0.45 V, and reads the input where the output first rises. Over
30 fixed-seed mismatch samples at tt, run on commit 1c701c8, the offset lay
between -2.92 and +3.48 mV, with a mean of -0.13 mV and a sigma of 1.48 mV,
inside the 2 mV sigma that the detector's budget allows, and every sample
within the record's 6 mV. The comparator has not changed since the earlier
landing, whose record gave the same figures.

LO level
--------

The gain bench with the LO 3 dB under (0.1416 V a side), at its nominal
0.2 V and 3 dB over (0.2825 V), high gain at 5.54 GHz:

.. list-table::
   :header-rows: 1

   * - corner
     - LO 3 dB under
     - nominal
     - LO 3 dB over
   * - tt
     - 17.46 dB (-0.86)
     - 18.32 dB
     - 18.81 dB (+0.49)
   * - ss_hot
     - 15.80 dB (-0.88)
     - 16.69 dB
     - 16.75 dB (+0.06)
   * - ss_cold
     - 17.90 dB (-0.66)
     - 18.55 dB
     - 18.93 dB (+0.38)
   * - ff_cold
     - 18.55 dB (-0.73)
     - 19.29 dB
     - 19.79 dB (+0.50)

The gain moves by at most 0.88 dB for 3 dB of LO at every corner, within the
1 dB of the architecture's rule. The nominal figures come from these record
runs; CI's own gain runs are the README's.

Thermal noise of rppd
---------------------

``benches/records/rppd_noise.sp`` runs ``.noise`` on about 1 kohm of rppd and
on an ideal 1 kohm resistor, and divides each output density by its
resistance. The ratio of the two was 1.0000 at tt, ss_hot, ss_cold and
ff_cold. The kit's rppd therefore makes exactly its thermal noise in
``.noise``, which every noise figure of the channel assumes.

Crossings of the ranges
-----------------------

The four corners of the lock leave out some crossings of the specification's
ranges. ``records/dubalmix_crossings.toml`` adds four: fast devices at 1.08 V
and 85 C (ff_hot_low), slow devices at 1.32 V and -40 C (ss_cold_high), slow
devices against fast passives at 1.08 V and 85 C (ss_bcs), and fast devices
against slow passives at 1.32 V and -40 C (ff_wcs). Slow and cold at the low
supply is the lock's own ss_cold.

.. list-table::
   :header-rows: 1

   * - corner
     - gain, 5.54 / 5.15 / 5.85 GHz (dB)
     - gain step (dB)
     - attack (dBm)
     - noise figure (dB)
     - worst S11 (dB)
     - least mu (at GHz)
     - CG current (mA)
   * - ff_hot_low
     - 16.68 / 16.57 / 16.47
     - 10.07 to 10.09
     - -29.37
     - 3.61
     - -16.9
     - 1.0588 (100)
     - 3.38
   * - ss_cold_high
     - 19.93 / 19.89 / 19.66
     - 10.36 to 10.44
     - -29.72
     - 2.50
     - -13.6
     - 1.0544 (100)
     - 3.58
   * - ss_bcs
     - 15.82 / 15.69 / 15.66
     - 10.07 to 10.14
     - -29.68
     - 4.04
     - -22.1
     - 1.0565 (100)
     - 2.85
   * - ff_wcs
     - 20.04 / 20.01 / 19.72
     - 10.31 to 10.35
     - -29.04
     - 2.27
     - -11.5
     - 1.0565 (100)
     - 4.18

Every row of the specification holds at the crossings. The supply power,
which the specification bounds at tt only, reaches 20.3 mW at ff_wcs
(1.32 V) and 17.7 mW at ss_cold_high; the crossings configuration prints it
against 18 mW as a miss, outside the row's corner. The stress and
forward-bias rows at ss_cold_high and ff_wcs are CI's
(``signoff/dubalmix_stress.toml``).

Model records
-------------

``make sweeps`` runs the model bench at tt and writes the model's records
from its block figures into ``build/sweeps/`` (output against input power
in both states, IM3 against input power, the noise floor in 20 MHz). These
are the model's figures, computed from block simulations on the extracted
core, not whole-channel simulations. In a fresh clone of commit 149c062:

.. list-table::
   :header-rows: 1

   * - figure, model at tt
     - high gain
     - low gain
   * - gain at -40 dBm (high) and -30 dBm (low)
     - 18.46 dB
     - 8.18 dB
   * - 1 dB point on the cascaded curve
     - -22.10 dBm
     - -11.74 dBm
   * - IIP3 from the cascaded cubic coefficients
     - -12.53 dBm
     - -2.12 dBm
   * - noise figure, estimate
     - 12.15 dB
     -
   * - noise floor in 20 MHz
     - -88.84 dBm
     -

The dynamic range in 20 MHz, the low-gain IP1dB (-11.66 dBm cascaded as
amplitudes) less the high-gain floor, is 77.18 dB against the stretch row's
70 dB. The same run's transistor two-tone reads the low-gain IIP3 at
-2.42 dBm, missing the stretch row's 0 dBm by 2.42 dB, 0.30 dB under the
model's figure. The noise figure is pessimistic, since the Gm pair's gate
bias resistors are read at 40 MHz, where the coupling isolates them from the
tank (the Cascade model page, "Noise estimate"). ``make model`` gave at the
four corners:

.. list-table::
   :header-rows: 1

   * - corner
     - CG high / low (dB)
     - IP1dB high / low (dBm)
     - IIP3 high / low (dBm)
     - NF, estimate (dB)
     - DR 20 MHz (dB)
     - transistor CG high (dB)
     - cg_error_db
   * - tt
     - 18.34 / 8.05
     - -21.98 / -11.66
     - -12.53 / -2.12
     - 12.15
     - 77.18
     - 18.32
     - 0.02
   * - ss_hot
     - 16.74 / 6.54
     - -21.51 / -11.30
     - -12.10 / -1.88
     - 14.51
     - 75.18
     - 16.69
     - 0.05
   * - ss_cold
     - 18.57 / 8.22
     - -22.37 / -12.03
     - -12.92 / -2.57
     - 11.49
     - 77.47
     - 18.55
     - 0.02
   * - ff_cold
     - 19.25 / 8.93
     - -22.64 / -12.29
     - -13.15 / -2.71
     - 10.09
     - 78.60
     - 19.29
     - 0.04

Every figure but the transistor gain is the model's. ``make model`` took
3 minutes and 10.5 CPU minutes there, and ``make sweeps`` 3.8 minutes and
6.2 CPU minutes, both beside other runs.
