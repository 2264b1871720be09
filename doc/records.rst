Records
=======

These runs are too long for CI, so ``make corners`` runs them and this page
keeps what they gave. Every figure is from a schematic run of the whole
channel, every block as transistors with the controller in the loop, made by
``signoff sim`` with ``records/dubalmix_records.toml`` on the first landing.

Detector at the band edges
--------------------------

The detector bench's ramp, forced high gain, at 5.15 GHz in code 3 and at
5.85 GHz in code 0, with the LO 40 MHz below the tone.

.. list-table::
   :header-rows: 1

   * - corner
     - attack at 5.15 GHz, code 3 (dBm)
     - attack at 5.85 GHz, code 0 (dBm)
   * - tt
     - -30.7
     - -30.3
   * - ss_hot
     - -28.9
     - -27.5
   * - ss_cold
     - -29.9
     - -28.9
   * - ff_cold
     - -30.3
     - -31.4

Both edges stay inside -34 to -27 dBm at every corner. The top edge at
ss_hot keeps only 0.5 dB of margin, because the tank there sits 2.5% low
and code 0 loses gain at 5.85 GHz.

Hysteresis over mismatch
------------------------

The hysteresis bench at tt over 30 fixed-seed mismatch samples (the
``hysteresis_mismatch`` stretch row of the records configuration). Release
lay 3.92 to 6.72 dB below attack, with a median near 4.6 dB, and 5 of the 30
samples lay above the 6 dB limit (6.02, 6.03, 6.38, 6.38 and 6.72 dB). The
nominal run gave 4.98 dB. The ramp reads about 1 dB more hysteresis than the
static thresholds, and the detector's offset mismatch moves attack and
release apart, so this record fails as the corner row at ss_hot does.
