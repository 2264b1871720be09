Design review
=============

The plan was reviewed before design by reviewers who had only the
requirements and the plan. Each finding below came with a failing case, was
checked against the plan's own numbers, and changed the plan. The last column
names the test or run that covers the finding and what that run gave. Unless a
run says otherwise it is a schematic run of the whole channel, every block as
transistors, made with ``signoff sim`` or ``make corners``.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R1
     - Input levels 3 dB optimistic: 40 mV differential taken for -24 dBm.
     - medium
     - Reference amplitudes tabulated (1.414 mV at -50 dBm into 100 ohm).
     - ``tests/test_measure.py`` checks dBm to amplitude against -50, -24 and
       -15 dBm. The gain bench prints ``p_in_amplitude_mv`` (1.4142) and the
       p1db bench the source amplitude at -24 and -14 dBm (28.2 and 89.2 mV).
   * - R2
     - Bled quad clips at about 95 mV a side, both P1dB rows fail.
     - high
     - No bleeders; the quad carries the whole Gm current.
     - p1db at every corner in CI, and it prints the smallest Gm-device
       current at the -24 dBm (high gain) and -14 dBm (low gain) drives:
       RESULT_R2
   * - R3
     - Band-bank switch nodes pulled to vdd, so no switch turns on.
     - high
     - Switch nodes at vss when on, near half the supply when off.
     - s11 prints each code's tank centre against the band table and each
       on-switch's Vgs: RESULT_R3. The detector at 5.15 GHz in code 3 and
       5.85 GHz in code 0 runs under ``make corners``: RESULT_R3B
   * - R4
     - Plain CG input impedance depends on rds; gain step 7.4 to 8.7 dB.
     - high
     - Cascode over the CG pair.
     - s11 prints Zin at 5.5 GHz in both states, and gain_step runs at every
       corner: RESULT_R4
   * - R5
     - NF at ss_hot 5.1 dB with a fixed CG current.
     - high
     - CG current sized for gm + gmb of 20 mS at ss_hot.
     - noise at every corner, printing gm + gmb beside nf_db: RESULT_R5
   * - R6
     - Detector release in the rectifier's square-law region; hysteresis
       outside 3 to 6 dB under a 6 mV offset.
     - high
     - ref_low raises the preamp gain by the LNA's step and steps the
       reference by the hysteresis.
     - detector at every corner and over 30 mismatch samples, hysteresis at
       every corner in CI: RESULT_R6. The 30-sample hysteresis record runs
       under ``make corners``: RESULT_R6B
   * - R7
     - Benches without the mixer's real operating point detune the tank.
     - medium
     - Every bench instantiates the whole channel.
     - Each bench prints the tank DC level and the Gm (quad-pair) current:
       RESULT_R7
   * - R8
     - Follower sinks out of saturation at ss_cold.
     - medium
     - Replica-biased followers; PMOS followers with the well on the source
       were taken (see the design notes).
     - p1db prints the follower current source's Vdsat and its Vds at the
       output peak at -24 and -14 dBm: RESULT_R8
   * - R9
     - Thin-oxide overstress at -15 dBm in forced high gain.
     - medium
     - Cascode takes the tank swing; bank off nodes at half the supply.
     - stress bench, a row of the project's own at ff_cold (at most 1.32 V):
       RESULT_R9
   * - R10
     - CI CPU time undercounted.
     - medium
     - Short benches for faults, long records under make targets.
     - The README records the CPU time of one run of each bench at tt, and
       CI prints its own duration.
   * - R11
     - Input coil drop cuts the CG current by up to 20%.
     - low
     - The vb_cg replica carries the coil's loss resistance, scaled.
     - gain prints the CG drain current at every corner: RESULT_R11
