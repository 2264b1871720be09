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

MISMATCH_RECORD
