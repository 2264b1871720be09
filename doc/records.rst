Records
=======

These runs are too long for CI, so ``make corners`` runs them and this page
keeps what they gave. Unless a section says otherwise, every figure comes from
``signoff sim`` on this landing with ``records/dubalmix_records.toml`` or
``records/dubalmix_crossings.toml``: the whole channel with ``lna_core`` and
``mixer_quad`` simulated from their extracted layouts and every other block
from its schematic, the controller in the loop in the transient benches. Where
a record was not run on this landing, the section says so.

Commit c954bf0 retuned the tank, changed the Gm pair's input and the mixer's
loads, and moved the detector's offset legs. No record below was rerun with
``make corners`` on that commit. The first two sections come from scratch
``signoff sim`` runs made while those changes were designed, beside other
work, and say which circuits they ran on. The older sections keep what they
gave on earlier commits, and each must be run again.

Far edges of the band codes
---------------------------

The gain bench at the far edge of each code, with its ``f_test`` and
``code`` parameters. Runs marked A had the new tank with the Gm pair before
its change for stress, and B the circuits of c954bf0. Against at least 14 dB,
with 15 dB as the aim:

.. list-table::
   :header-rows: 1

   * - code
     - ss_hot, top of the code
     - ss_bcs, bottom of the code
   * - 3
     - 15.71 dB at 5.32 GHz (A); 16.06 dB (B)
     - 15.62 dB at 5.15 GHz (A); 15.65 dB (B)
   * - 2
     - 15.70 dB at 5.495 GHz (A)
     - 15.69 dB at 5.325 GHz (A)
   * - 1
     - 16.24 dB at 5.67 GHz (B)
     - 15.77 dB at 5.50 GHz (B)
   * - 0
     - 16.33 dB at 5.85 GHz (B)
     - 15.76 dB at 5.675 GHz (B)

Before the retune the same points gave 14.45 (code 3), 14.56 (code 2) and
15.16 dB (code 1) at ss_hot, and 14.68 (code 2) and 15.04 dB (code 1) at
ss_bcs. The least figure of the points run at the other corners was
17.39 dB at ss_cold (5.32 GHz, code 3, A), 17.90 dB at tt and 19.09 dB at
ff_cold. Every point run keeps 15 dB. No search over every frequency was
made, so the least figure over the band is not known yet.

Static hysteresis
-----------------

The hysteresis bench reads each threshold rising and falling and averages
the two. Scratch runs on the LNA and mixer of commit 10951df with the
detector of c954bf0:

.. list-table::
   :header-rows: 1

   * - corner
     - static attack (dBm)
     - static release (dBm)
     - hysteresis (dB)
   * - tt
     - -31.70
     - -36.25
     - 4.55
   * - ss_hot
     - -30.31
     - -35.03
     - 4.72
   * - ss_cold
     - -31.00
     - -35.38
     - 4.38
   * - ff_cold
     - -31.00
     - -35.55
     - 4.55
   * - tt, 5.15 GHz, code 3
     - -31.53
     - -36.20
     - 4.67
   * - tt, 5.85 GHz, code 0
     - -31.18
     - -35.67
     - 4.50

The band edges at the other corners and the 30 mismatch samples were not
run.

Thermal noise of rppd
---------------------

``benches/records/rppd_noise.sp`` runs ``.noise`` on about 1 kohm of rppd and
on an ideal 1 kohm resistor, and divides each output density by its
resistance. The ratio of the two was 1.0000 at tt, ss_hot, ss_cold and
ff_cold, with 1030, 1140, 1121 and 924 ohm of rppd. The kit's rppd therefore
makes exactly its thermal noise in ``.noise``, which every noise figure of the
channel assumes.

Comparator offset over mismatch
-------------------------------

``benches/records/comparator_offset.sp`` drives the comparator alone through
the detector's 20 kohm and 254 fF filters with a differential ramp of 0.2 mV
a clock around 0.45 V, and reads the input where the output first rises. Over
30 fixed-seed mismatch samples at tt the offset lay between -2.92 and
+3.48 mV, with a sigma of 1.48 mV, inside the 2 mV sigma that the
detector's budget allows. The nominal run gave +0.28 mV, which is the ramp's
resolution.
This record was run on the previous landing; the comparator and its deck
have not changed since, and it was not run again on this one.

LO level
--------

The gain bench with the LO 3 dB under (0.1416 V a side), at its nominal
0.2 V and 3 dB over (0.2825 V), run with ``records/dubalmix_records.toml`` on
the circuits with the mixer's current bleed, just before the Gm pair's gate
stoppers (commit 558fd4f).

.. list-table::
   :header-rows: 1

   * - run
     - LO 3 dB under
     - nominal
     - LO 3 dB over
   * - first landing, schematic, ss_hot
     - 12.81 dB (-2.30)
     - 15.11 dB
     - not run
   * - extracted core, tt
     - 17.34 dB (-0.86)
     - 18.20 dB
     - 18.74 dB (+0.53)
   * - extracted core, ss_hot
     - 15.57 dB (-0.97)
     - 16.54 dB
     - 16.89 dB (+0.35)
   * - extracted core, ss_cold
     - 17.47 dB (-0.74)
     - 18.20 dB
     - 18.72 dB (+0.52)
   * - extracted core, ff_cold
     - 17.55 dB (-0.71)
     - 18.26 dB
     - 18.77 dB (+0.51)

The gain moves by at most 1 dB at every corner, with 0.03 dB to spare for
3 dB under at ss_hot. Before the bleed the same runs gave -1.23, -1.24, -0.83
and -1.09 dB for 3 dB under, and with a 1.8 kohm bleed alone (loads and
degeneration unchanged) -0.87, -1.01, -0.73 and -0.71 dB, at the cost of
0.46 dB of high-gain P1dB at ss_cold (the design notes, "Gain that followed
the LO level"). The nominal figures here come from these record runs; CI's
own gain runs are the README's.

Band edges
----------

The detector bench at 5.15 GHz in code 3 (edge 1) and 5.85 GHz in code 0
(edge 2), which CI runs at 5.54 GHz only, on this landing's circuits
(``records/dubalmix_records.toml``). Attack, against -34 to -27 dBm:

.. list-table::
   :header-rows: 1

   * - corner
     - attack at 5.15 GHz (dBm)
     - attack at 5.85 GHz (dBm)
   * - tt
     - -31.42
     - -30.71
   * - ss_hot
     - -29.98
     - -28.57
   * - ss_cold
     - -30.67
     - -28.93
   * - ff_cold
     - -30.39
     - -31.09

The detector at the band edges ran on the circuits before the mixer's
current bleed (commit 14b109a). The hysteresis bench at the band edges, against
3 to 6 dB:

.. list-table::
   :header-rows: 1

   * - corner
     - 5.15 GHz, code 3
     - 5.85 GHz, code 0
   * - tt
     - 4.42 dB (attack -31.27 dBm)
     - 4.42 dB (attack -30.57 dBm)
   * - ss_hot
     - 4.51 dB (attack -30.18 dBm)
     - 4.51 dB (attack -28.78 dBm)
   * - ss_cold
     - 4.51 dB (attack -30.87 dBm)
     - 4.19 dB (attack -29.45 dBm)
   * - ff_cold
     - 4.37 dB (attack -30.24 dBm)
     - 4.37 dB (attack -30.94 dBm)

The tt runs are from commit 14b109a, the others from commit 558fd4f (the
bleed, before the gate stoppers), at low priority beside other work. The
hysteresis holds at both edges at every corner, 4.19 to 4.51 dB.

Hysteresis over mismatch
------------------------

The hysteresis bench at tt over fixed-seed mismatch samples, the first of the
30 that ``make corners`` draws. Six samples finished on the circuits before
the mixer's current bleed (commit 14b109a), which has the same LNA and
detector:
4.27, 3.92, 4.62, 4.26, 5.32 and 4.63 dB, against 3 to 6 dB, with attacks
of -31.27 to -30.92 dBm. The other 24 samples were not run to their end for
want of time, and a rerun on the committed circuits was stopped before any
sample finished, so the 30-sample record is incomplete. The first landing's
record, with its older detector, gave 3.92 to 6.72 dB over 30 samples.

Crossings of the ranges
-----------------------

The four corners of the lock leave out some crossings of the specification's
ranges. ``records/dubalmix_crossings.toml`` adds four: fast devices at 1.08 V
and 85 C (ff_hot_low), slow devices at 1.32 V and -40 C (ss_cold_high), slow
devices against fast passives at 1.08 V and 85 C (ss_bcs), and fast devices
against slow passives at 1.32 V and -40 C (ff_wcs). Slow and cold at the low
supply is the lock's own ss_cold. The LNA's short benches gave, on this
landing's circuits as committed (the Gm pair's gate stoppers included):

.. list-table::
   :header-rows: 1

   * - corner
     - noise figure (dB)
     - worst S11 (dB)
     - least mu (at GHz)
     - CG current (mA)
   * - ff_hot_low
     - 3.61
     - -16.8
     - 1.0167 (100)
     - 3.39
   * - ss_cold_high
     - 2.47
     - -13.6
     - 1.0102 (29.9)
     - 3.58
   * - ss_bcs
     - 4.04
     - -22.0
     - 1.0158 (100)
     - 2.85
   * - ff_wcs
     - 2.24
     - -11.5
     - 1.0119 (31.6)
     - 4.19

Every row holds at the crossings. Before the stoppers, with the doubled
degeneration, the least mu at ss_cold_high was 0.9993 at 33.5 GHz and at
ff_wcs 1.0004, the one miss found at a crossing; the stoppers mended it (the
design notes, "Stability after the doubled degeneration").

The gain and detector benches at the crossings ran on the circuits just
before the stoppers (commit 558fd4f); on the mixer bench the stoppers cost
about 0.1 dB of gain, and these runs were not repeated with them. High-gain gain and step: 16.21 and 10.11 dB at
ff_hot_low, 19.53 and 10.50 dB at ss_cold_high, 15.37 and 10.08 dB at
ss_bcs, 19.48 and 10.41 dB at ff_wcs. Detector attack: -30.07 dBm at
ff_hot_low, -31.12 dBm at ss_cold_high, -30.04 dBm at ss_bcs and -30.44 dBm
at ff_wcs, against -34 to -27 dBm. Every row holds.
