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

LO level
--------

The gain bench with the LO 3 dB under (0.1416 V a side) and 3 dB over
(0.2825 V) its nominal 0.2 V, against the gain at 0.2 V (the nominal figure
is run A of the README). Only ss_hot was run
on this landing's extracted core, because it was the corner that failed
before (see the table). The other corners of the record were not run on
this landing.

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
   * - this landing, extracted core, ss_hot
     - 14.92 dB (-1.16)
     - 16.08 dB
     - 16.06 dB (-0.02)

The 1 dB aim holds for the LO 3 dB over nominal but not for 3 dB under at
ss_hot, so this record stays open.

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
the smallest margin of any run. The gain and detector benches at the
crossings are part of ``make corners`` but were not run on this landing.
