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
     - p1db at every corner in CI, and it prints the smallest Gm-device current
       at the -24 dBm (high gain) and -14 dBm (low gain) drives: the smallest
       current at -24 dBm was 0.24 mA (ss_cold) to 0.31 mA, and at -14 dBm 0.18
       mA (ss_cold) to 0.37 mA, so no pair cut off. Both P1dB rows are met at
       every corner (high gain -23.1 dBm at ss_cold, low gain -13.5 dBm at
       ss_cold).
   * - R3
     - Band-bank switch nodes pulled to vdd, so no switch turns on.
     - high
     - Switch nodes at vss when on, near half the supply when off.
     - s11 prints each code's tank centre against the band table and each on-
       switch's Vgs. On-switch Vgs is 1.06 V at the ss corners, 1.18 V at tt
       and 1.29 V at ff_cold. Tank centres lie within 0.5% of the table at tt,
       but 2.4 to 3.6% low at the ss corners and 2.8 to 3.1% high at ff_cold,
       where the cap and rppd corners move the tank, so the 2% criterion is met
       at tt only; S11 stays at -14.2 dB or better. The detector at 5.15 GHz in
       code 3 and 5.85 GHz in code 0 runs under ``make corners`` (the Records
       page): -30.7 to -28.9 dBm and -31.4 to -27.5 dBm over the corners.
   * - R4
     - Plain CG input impedance depends on rds; gain step 7.4 to 8.7 dB.
     - high
     - Cascode over the CG pair.
     - s11 prints Zin at 5.5 GHz in both states, and gain_step runs at every
       corner: |Zin| at 5.5 GHz is 68 to 98 ohm differential over the corners,
       within 2 ohm between the states, and the gain step is 8.7 to 11.3 dB.
   * - R5
     - NF at ss_hot 5.1 dB with a fixed CG current.
     - high
     - CG current sized for gm + gmb of 20 mS at ss_hot.
     - noise at every corner, printing gm + gmb beside nf_db: NF 3.20 dB at tt
       and 4.09 dB at ss_hot, where gm + gmb is 20.4 mS (24.8 mS at tt).
   * - R6
     - Detector release in the rectifier's square-law region; hysteresis
       outside 3 to 6 dB under a 6 mV offset.
     - high
     - ref_low raises the preamp gain by the LNA's step and steps the reference
       by the hysteresis.
     - detector at every corner and over 30 mismatch samples, hysteresis at
       every corner in CI: attack -30.7 to -28.9 dBm over the corners and -31.7
       to -28.9 dBm over the 30 samples; hysteresis 4.6 to 6.5 dB, over 6 dB at
       ss_hot and ss_cold (open in signoff/pending). The 30-sample hysteresis
       record runs under ``make corners`` (the Records page): 3.92 to 6.72 dB
       over the 30 samples, 5 of them above 6 dB.
   * - R7
     - Benches without the mixer's real operating point detune the tank.
     - medium
     - Every bench instantiates the whole channel.
     - Each bench prints the tank DC level and the Gm (quad-pair) current: at
       each corner the tank DC level agrees within 2 mV and the Gm current
       within 0.5% across the gain, detector, s11 and noise benches. The CG
       current reads 3.02 mA in the transient benches against 2.82 mA in the AC
       benches at tt, because the transient source returns its 50 ohm to vss
       beside the input coil.
   * - R8
     - Follower sinks out of saturation at ss_cold.
     - medium
     - Replica-biased followers; PMOS followers with the well on the source
       were taken (see the design notes).
     - p1db prints the follower current source's Vdsat and its Vds at the
       output peak at -24 and -14 dBm: the source keeps 0.27 V (ss_cold) to
       0.61 V against a Vdsat of 0.17 to 0.23 V at -24 dBm, and 0.26 V
       (ss_cold) or more at -14 dBm.
   * - R9
     - Thin-oxide overstress at -15 dBm in forced high gain.
     - medium
     - Cascode takes the tank swing; bank off nodes at half the supply.
     - stress bench, a row of the project's own at ff_cold (at most 1.32 V):
       1.374 V at ff_cold in the comparator; the LNA reaches 1.321 V and the
       detector 1.323 V from rail ripple. Open in signoff/pending.
   * - R10
     - CI CPU time undercounted.
     - medium
     - Short benches for faults, long records under make targets.
     - The README records the CPU time of one run of each bench at tt, and CI
       prints its own duration.
   * - R11
     - Input coil drop cuts the CG current by up to 20%.
     - low
     - The vb_cg replica carries the coil's loss resistance, scaled.
     - gain prints the CG drain current at every corner: 3.02 mA at tt, 2.55 mA
       at ss_hot, 2.43 mA at ss_cold and 3.47 mA at ff_cold. The replica holds
       the coil drop, but its PMOS feed runs short of headroom at 1.08 V, so
       the current falls about 17% at the ss corners; the noise row still holds
       there.

Review of the first landing
---------------------------

The first landed channel was read again, with copies of the gain bench run at
the band edges and at other LO levels. Each finding below changed the design.
Unless a run says otherwise, its figures come from the extracted core (lna_core
and mixer_quad drawn, every other block schematic), whole channel, made with
``signoff sim`` on this landing.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R12
     - At 5.85 GHz in code 0 the gain step was 7.90 dB at ss_hot and
       12.16 dB at ff_cold, and the high-gain gain 14.53 dB at ss_hot. The
       shunt step followed the tank's loss and tuning.
     - high
     - Current steering: the CG pair is split 20:44 at the input node and the
       44 um half is sent to vdd in low gain, so the step is a ratio of
       widths (20 log(64/20) = 10.1 dB). The tank coil went to 3.1 nH with a
       damping rppd, which lowers the loaded Q from 8 to about 6.
     - Rows of the project's own run the gain bench at 5.15 GHz in code 3 and
       5.85 GHz in code 0 at every corner (``conv_gain_band_edges``,
       ``gain_step_band_edges``): gain 15.60 to 19.75 dB (least at 5.85 GHz
       at ss_hot) and step 10.15 to 10.46 dB at both edges and four corners
       (gain bench on this landing, final simulator options).
   * - R13
     - 3 dB less LO cost 2.3 dB of gain at ss_hot.
     - high
     - The Gm pair was in triode at ss_hot, and the quad sources ride up with
       the LO, so the gain followed the LO. The Gm source level went from
       0.18 to 0.13 V, the quad to 64 um, the LO coupling to 1.8 pF.
     - LO record under ``make corners`` (the Records page). At ss_hot on this
       landing the gain moves by -1.16 dB for the LO 3 dB under and -0.02 dB
       for 3 dB over, so the 1 dB aim is still missed there. The other
       corners of the record were not run on this landing. Open.
   * - R14
     - Hysteresis 6.48 dB at ss_hot, 6.12 dB at ss_cold, and over 6 dB in 5
       of 30 mismatch samples.
     - high
     - The detector's first stage is stepped by steering a pair's current
       between a straight and a crossed pair (a ratio of widths), its
       rectifier is AC-coupled and biased with the replica, so the third
       stage's offset drops out, and the replica is split evenly about that
       level by equal offset legs.
     - hysteresis row at every corner: 4.22 to 4.70 dB, and the attack at
       -31.42 to -29.63 dBm (detector and hysteresis benches on this landing).
       The 30-sample record runs under ``make corners``.
   * - R15
     - 1.374 V in the comparator at ff_cold, 1.321 and 1.323 V in the LNA and
       detector inverters, and a forward-biased n-well junction under the
       gain-step switch.
     - medium
     - The stress figure holds Vgs, Vgd, Vgb and Vds at 1.32 V and prints the
       largest forward junction bias as a figure of its own. The shunt switch
       is gone. Internal gate drivers in the LNA, bank and detector swing
       between inner rails, and the comparator runs from a local 0.95 vdd rail.
     - stress and forward_bias rows at ff_cold on this landing: forward bias
       0.070 V (met), oxide and drain-source 1.347 V in the tank cascodes'
       Vds (open). Every other device stays within 1.30 V, apart from gates
       driven straight from a pin, at exactly 1.32 V.
   * - R16
     - CG current 17% low at the ss corners.
     - medium
     - The vb_cg replica is fed from the low-headroom PMOS distribution.
     - noise bench, tank coil current (equal to the CG current in high gain):
       3.43 mA at tt, 2.95 mA at ss_hot, 2.75 mA at ss_cold, 3.88 mA at
       ff_cold. The spread that remains comes from the NMOS feed mirror's
       supply dependence and was left, since the noise row holds.
   * - R17
     - mu's minimum sat at 20 GHz, the end of the sweep.
     - medium
     - The sweep runs to 100 GHz and the bench prints where mu is least.
     - stability row at every corner. On the schematic mu fell steadily
       toward 1 as both ports became reactive, with no minimum inside any
       sweep. On the extracted core it has a minimum inside the sweep at every
       corner: 1.0042 at 56 GHz (tt), 1.0042 at 67 GHz (ss_hot), 1.0025 at
       42 GHz (ss_cold) and 1.0040 at 53 GHz (ff_cold), with the least at
       ss_cold_high among the crossings (1.0013 at 40 GHz, the Records page).
       The margin over 1 is small at every corner.
   * - R18
     - Margins too thin to survive the drawn core.
     - medium
     - Gain, step and S11 were given margin. The high-gain P1dB and the
       gain at the code edges at ss_hot trade against each other, because
       the mixer's Gm pair compresses first.
     - The rows on the extracted core (README): high-gain P1dB -23.21 dBm at
       ss_cold (0.79 dB of margin), low-gain P1dB -12.84 dBm at tt (1.16 dB),
       NF 4.01 dB at ss_hot (0.99 dB), gain 16.08 dB at ss_hot and
       15.60 dB at 5.85 GHz at ss_hot. The high-gain P1dB margin stays under
       1 dB. Open.
   * - R19
     - rppd noise in .noise unchecked.
     - low
     - A one-resistor .noise deck compares an rppd with an ideal resistor.
     - ``benches/records/rppd_noise.sp`` under ``make corners``: the rppd's
       noise density over its resistance equals the ideal resistor's (ratio
       1.0000) at all four corners, with 924 to 1140 ohm of rppd.
   * - R20
     - Synchronised mode pins move the state change into the gain bench's
       low-gain window and the hysteresis bench's release search.
     - high
     - The controller states its mode-to-state latency (3 clocks). The gain
       and hysteresis post scripts find the gain_state edge in the data and
       start their windows a settling time after it.
     - ``tests/test_ctrl_modes.py`` checks the latency. The gain bench's state
       changes at 132.2 ns after the mode change at 100.1 ns.
   * - R21
     - CI cost about 88 gain runs at tt.
     - high
     - Detector and hysteresis ramps narrowed around the thresholds at the same
       rate. CI prints its CPU time.
     - CI prints its CPU time. One gain run at tt took 306 s of CPU beside a
       CI run. A whole CI run did not finish on this landing, so the ratio is
       not recorded yet. Open.
   * - R22
     - Gain step and hysteresis did not track.
     - high
     - The LNA step is a width ratio; the detector's switched step is matched
       to it.
     - Hysteresis 4.22 to 4.70 dB at 5.54 GHz over the corners. The band
       edges run under ``make corners`` and were not run on this landing.
   * - R23
     - The planted LNA fault edits a block that is now drawn.
     - medium
     - The planted circuit fault is the CG replica in the bias block at half
       width (``tests/faults/bias_cg_replica_half.patch``), caught by the
       supply power row. The layout fault crosses two quad gates in the
       drawing script, caught by LVS.
     - The faults check of ``signoff run`` on both configurations.
   * - R24
     - A stress figure over every terminal pair fails by construction.
     - high
     - Junctions are judged by forward bias, oxides by voltage (R15).
     - stress and forward_bias rows.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - S1
     - From automatic in low gain to hold, with mode bit 0 before a clock
       edge and bit 1 after it, the controller saw 01 for one cycle, forced
       high gain and then held it.
     - high
     - Both mode bits pass two flip-flops each, and a code is acted on only
       after two successive equal samples. Latency 3 clocks.
     - ``tests/test_ctrl_modes.py`` (Icarus): the skewed change in both
       orders, all twelve mode changes skewed across an edge, one-cycle
       glitches of every code and the latency. All five tests fail on the
       unsynchronised controller.
