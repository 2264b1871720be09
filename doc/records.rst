Records
=======

These runs are too long for CI, so ``make corners`` runs them and this page
keeps what they gave. Unless a section says otherwise, every figure comes from
``signoff sim`` on this landing with ``records/dubalmix_records.toml`` or
``records/dubalmix_crossings.toml``: the whole channel with ``lna_core`` and
``mixer_quad`` simulated from their extracted layouts and every other block
from its schematic, the controller in the loop in the transient benches. Where
a record was not run on this landing, the section says so.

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
this landing's circuits as committed, the mixer's current bleed included.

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

The hysteresis bench at the band edges ran at tt only on this landing:
4.42 dB at 5.15 GHz (attack -31.27 dBm) and 4.42 dB at 5.85 GHz (attack
-30.57 dBm), against 3 to 6 dB. The other three corners had not finished
when this page was written and were not run to their end.

Hysteresis over mismatch
------------------------

The hysteresis bench at tt over fixed-seed mismatch samples, the first of the
30 that ``make corners`` draws. Six samples finished on this landing:
4.27, 3.92, 4.62, 4.26, 5.32 and 4.63 dB, against 3 to 6 dB, with attacks
of -31.27 to -30.92 dBm. The other 24 samples were not run to their end for
want of time, so the 30-sample record is incomplete. The first landing's
record, with its older detector, gave 3.92 to 6.72 dB over 30 samples.

Crossings of the ranges
-----------------------

The four corners of the lock leave out some crossings of the specification's
ranges. ``records/dubalmix_crossings.toml`` adds four: fast devices at 1.08 V
and 85 C (ff_hot_low), slow devices at 1.32 V and -40 C (ss_cold_high), slow
devices against fast passives at 1.08 V and 85 C (ss_bcs), and fast devices
against slow passives at 1.32 V and -40 C (ff_wcs). Slow and cold at the low
supply is the lock's own ss_cold. The LNA's short benches gave:

.. list-table::
   :header-rows: 1

   * - corner
     - noise figure (dB)
     - worst S11 (dB)
     - least mu (at GHz)
     - CG current (mA)
   * - ff_hot_low
     - 3.63
     - -17.2
     - 1.0057 (100)
     - 3.34
   * - ss_cold_high
     - 2.47
     - -13.8
     - 1.0013 (39.8)
     - 3.54
   * - ss_bcs
     - 4.08
     - -22.9
     - 1.0053 (100)
     - 2.80
   * - ff_wcs
     - 2.24
     - -11.6
     - 1.0022 (42.2)
     - 4.14

Every row holds at the crossings. The least mu at ss_cold_high, 1.0013, is
the smallest margin of any run. The table comes from the previous landing's
core, before the cascode gate rail moved from 0.96 to 0.988 of the supply;
those AC benches were not run again at the crossings.

The gain bench at the crossings on this landing (``records/dubalmix_crossings.toml``,
at low priority beside other work; the figures were read by running
``measure.post_gain`` on the finished run folders): 19.74 dB of high-gain
gain with a 10.45 dB step at ss_cold_high, and 16.36 dB with a 10.10 dB step
at ff_hot_low. The runs at ss_bcs and ff_wcs and the detector at the four
crossings had not finished when this page was written and were not run to
their end.
