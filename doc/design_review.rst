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
     - No bleeders; the quad carries the whole Gm current. The current bleed
       came back later for the LO level (R13), with the degeneration doubled
       so that the RF current at the 1 dB point stays under the quad's
       smaller DC current (see "Review of the current bleed" below).
     - p1db at every corner in CI. Before the bleed, the smallest Gm-device
       current at the -24 dBm (high gain) and -14 dBm (low gain) drives was
       0.24 mA (ss_cold) to 0.31 mA and 0.18 mA (ss_cold) to 0.37 mA, and
       both rows were met. The bench still prints the Gm-device current; with
       the bleed the quad's share is that current less the bleed's 0.33 to
       0.52 mA, so the P1dB rows themselves are the test. With the bleed and
       2 x 400 ohm and the gate stoppers (CI run of this landing): high gain
       -22.87 dBm at worst (ss_cold), low gain -12.61 dBm at worst (ff_cold).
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
       corner: the magnitude of Zin at 5.5 GHz is 68 to 98 ohm differential over the corners,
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
       detector 1.323 V from rail ripple. Met on this landing (R15).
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
       ``gain_step_band_edges``). In the clean-clone CI run of this landing:
       gain 15.63 dB (5.85 GHz, ss_hot) to 18.94 dB
       (5.85 GHz, ff_cold), and step 10.15 to 10.51 dB at both edges and the
       four corners. Both rows met.
   * - R13
     - 3 dB less LO cost 2.3 dB of gain at ss_hot.
     - high
     - The Gm pair was in triode at ss_hot, and the quad sources ride up with
       the LO, so the gain followed the LO. The Gm source level went from
       0.18 to 0.13 V, the quad to 64 um, the LO coupling to 1.8 pF. That left
       1.09 to 1.24 dB at three corners, which is the quad's own soft
       small-signal split. A 1.45 kohm rppd bleed from vdd to each quad
       source now takes about half the Gm current, with 2 x 400 ohm of
       degeneration and 700 ohm loads.
     - LO record under ``make corners`` (the Records page), whole channel,
       extracted core: 3 dB under moves the gain by -0.86 (tt), -0.97
       (ss_hot), -0.74 (ss_cold) and -0.71 dB (ff_cold), 3 dB over by +0.53,
       +0.35, +0.52 and +0.51 dB. Met at every corner, by 0.03 dB at ss_hot.
   * - R14
     - Hysteresis 6.48 dB at ss_hot, 6.12 dB at ss_cold, and over 6 dB in 5
       of 30 mismatch samples.
     - high
     - The detector's first stage is stepped by steering a pair's current
       between a straight and a crossed pair (a ratio of widths), its
       rectifier is AC-coupled and biased with the replica, so the third
       stage's offset drops out, and the replica is split evenly about that
       level by equal offset legs.
     - hysteresis row at every corner in the CI run of this landing: 4.22 dB
       (ff_cold) to 4.71 dB (ss_hot), with the attack on its rising ramp at
       -31.27 to -29.82 dBm. The 30-sample record under ``make corners``
       finished 6 samples, on the circuits before the mixer's bleed, 3.92 to
       5.32 dB (the Records page); the other 24 were not run to their end.
       Open.
   * - R15
     - 1.374 V in the comparator at ff_cold, 1.321 and 1.323 V in the LNA and
       detector inverters, and a forward-biased n-well junction under the
       gain-step switch.
     - medium
     - The stress figure holds Vgs, Vgd, Vgb and Vds at 1.32 V and prints the
       largest forward junction bias as a figure of its own. The shunt switch
       is gone. Internal gate drivers in the LNA, bank and detector swing
       between inner rails, and the comparator runs from a local 0.95 vdd rail.
       The tank cascodes' gate rail went from 0.96 to 0.988 of the supply,
       which lifts their sources under the tank's peak (design notes).
     - stress and forward_bias rows at ff_cold in the CI run of this landing:
       the largest oxide or drain-source voltage is
       1.32 V, the gate-to-bulk voltage of gates driven straight from a pin;
       the largest drain-source voltage is 1.2962 V (1.345 V in a tank
       cascode before the rail change); the largest forward bias 0.070 V.
       Both rows met.
   * - R16
     - CG current 17% low at the ss corners.
     - medium
     - The vb_cg replica is fed from the low-headroom PMOS distribution.
     - noise bench, tank coil current (equal to the CG current in high gain),
       CI run of this landing: 3.47 mA at tt, 3.01 mA at ss_hot, 2.80 mA at
       ss_cold, 3.92 mA at ff_cold. The spread that remains comes from the
       NMOS feed mirror's supply dependence and was left, since the noise row
       holds.
   * - R17
     - mu's minimum sat at 20 GHz, the end of the sweep.
     - medium
     - The sweep runs to 100 GHz and the bench prints where mu is least. The
       Gm pair's gates have about 15 ohm stoppers since its degeneration was
       doubled (R13).
     - stability row at every corner. On the schematic mu fell steadily
       toward 1 as both ports became reactive, with no minimum inside any
       sweep. On the extracted core it has a minimum inside the sweep at every
       corner. The doubled degeneration lowered it to 1.0006 at 34 GHz at
       ss_cold and to 0.9993 at the ss_cold_high crossing. With the stoppers
       (CI run of this landing): 1.0143 at 38 GHz (tt), 1.0142 at 38 GHz (ss_hot),
       1.0117 at 30 GHz (ss_cold) and 1.0144 at 38 GHz (ff_cold), and at
       least 1.0102 at the crossings (the Records page).
   * - R18
     - Margins too thin to survive the drawn core.
     - medium
     - Gain, step and S11 were given margin. The high-gain P1dB and the
       gain at the code edges at ss_hot trade against each other, because
       the mixer's Gm pair compresses first. The doubled degeneration of R13
       gave some P1dB back.
     - The rows in the CI run of this landing (README): high-gain P1dB
       -22.87 dBm at ss_cold (1.13 dB of margin, against 0.69 dB before the
       bleed and the stoppers), low-gain P1dB -12.61 dBm at ff_cold
       (1.39 dB), NF 3.97 dB at ss_hot (1.03 dB), gain 16.21 dB at ss_hot and
       15.63 dB at 5.85 GHz there, attack -29.68 dBm at ss_hot (2.68 dB). Met.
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
     - ``tests/test_ctrl_modes.py`` checks the latency. In the CI run of this
       landing the gain bench's state changes at 132.19 ns after the mode
       change at 100.1 ns, and the hysteresis bench's at 172.19 ns, at every
       corner.
   * - R21
     - CI cost about 88 gain runs at tt.
     - high
     - The detector ramps from -33 to -28.5 dBm instead of -34 to -27 dBm, at
       the same rate. The hysteresis bench steps from its top down to -32 dBm
       before its falling ramp, at the same rate. The p1db bench keeps, in
       each state, its small-signal run, the run at the limit and two 3 dB
       steps over it (8 transients instead of 12; the dropped runs lay
       between the small-signal run and the limit, and the compression points
       at ss_cold were the same to 0.001 dB with 12 and 8). The detector,
       hysteresis and adapt transients run at a relative tolerance of 1e-3
       instead of 1e-4.
     - With both tolerances on this landing's circuits: attack at tt
       -31.469 dBm (1e-4) and -31.464 dBm (1e-3); at ss_hot -30.021 and
       -29.677 dBm, one comparator decision apart (0.344 dB of ramp, the
       reading's resolution), the 1e-3 figure nearer the -27 dBm limit. The
       1e-4 hysteresis runs at tt and ss_hot and the 1e-4 adapt run at tt did
       not finish in 30 minutes beside nine other runs, so those benches were
       compared against the last 1e-4 runs before the rail change of R15,
       which moved the attack at tt by 0.001 dB: hysteresis at tt 4.2731 dB
       (1e-4) against 4.2699 dB (1e-3), adapt at tt 52.186 and 147.81 ns
       against 52.187 and 147.81 ns. An attack under the detector's ramp
       fails for want of a rise: a copy ramping from -30.5 dBm stopped with
       "never rises" at tt. CPU: the clean-clone CI run of this landing took
       36404 s of CPU (user and system) and 97 minutes on 8 cores; a gain run
       at tt beside it took 1037 s, so CI costs 35.1 gain runs. Met.
   * - R22
     - Gain step and hysteresis did not track.
     - high
     - The LNA step is a width ratio; the detector's switched step is matched
       to it.
     - Hysteresis 4.22 to 4.71 dB at 5.54 GHz over the corners (CI run of
       this landing). At the band edges (``make
       corners``, the Records page) 4.19 to 4.51 dB at 5.15 and 5.85 GHz at
       the four corners, and the detector attack at the edges between -31.42
       and -28.57 dBm. Met.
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

Review of the current bleed
---------------------------

The bleed of R13 reverses a choice of the plan (R2), so before it was built
one reviewer read only the specification, the plan and the change: a
1.8 kohm rppd bleed with the loads and the Gm pair unchanged, with the mixer
bench's figures for it. The findings are below. The first two were borne out
by the whole channel, and the bleed was resized before it landed. Runs are
scratch ``signoff sim`` runs of the whole channel on the extracted core with
``records/dubalmix_records.toml``, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - finding
     - severity
     - fix
     - test or run, and result
   * - B1
     - With 0.45 mA in the quad, the plan's compression estimate allows
       less channel gain than ff_cold has, and the bleed grows at 1.32 V.
     - high
     - Degeneration from 2 x 200 to 2 x 400 ohm, bleed 1.45 kohm, loads
       700 ohm for the gain.
     - With the 1.8 kohm bleed alone the high-gain P1dB fell to -23.77 dBm
       (ss_cold) and -23.87 dBm (ff_cold), the low-gain one to -13.40 and
       -13.72 dBm. With the resized bleed, before the gate stoppers: -23.17
       and -22.85 dBm, -12.72 and -12.68 dBm. As built, in the CI run of this
       landing: high gain -22.87 to -21.62 dBm, low gain -12.61 to
       -11.10 dBm over the four corners.
   * - B2
     - The LO rule would pass by about 0.1 dB, and the span from 3 dB under
       to 3 dB over did not shrink at the slow corners.
     - high
     - As B1; the quad now carries 0.33 to 0.39 mA.
     - With the 1.8 kohm bleed alone, 3 dB under cost 1.01 dB at ss_hot. As
       built, -0.86 to -0.97 dB under and +0.35 to +0.53 dB over at the four
       corners (the Records page). The span at ss_hot is 1.32 dB, against
       1.24 dB before the bleed, so the change mostly moved the nominal point;
       the rule is met with 0.03 dB to spare at ss_hot. The crossings were
       not run with the LO under and over.
   * - B3
     - The quad current follows the supply and the rppd's spread.
     - medium
     - None beyond B1.
     - The mixer bench now reads the quad current from the loads' own supply
       branch: 0.33 (ss_cold) to 0.39 mA (tt) on the extracted quad, with
       0.33 to 0.52 mA in the bleed. A run with one bleed resistor 1% high
       was not made.
   * - B4
     - In overload a cut-off quad side lets the bleed pull its source toward
       vdd, which stresses the Gm device.
     - medium
     - None needed.
     - The stress bench at ff_cold with -15 dBm in mode 01 covers every
       device, the Gm pair included: 1.32 V (a pin-driven gate to bulk) and
       1.2933 V drain to source with the 1.8 kohm bleed. The stress row at
       ff_cold in CI for the built sizes.
   * - B5
     - Conversion gain and the band-edge rows lose margin.
     - medium
     - The 700 ohm loads.
     - As built, in the CI run of this landing: 16.21 dB at ss_hot (16.29 dB
       before the bleed) and 15.76 and 15.63 dB at 5.15 and 5.85 GHz there
       (15.69 dB before). The mixer_quad row reads -4.05 to -5.02 dB
       against at least -5.4 dB, with the gate stoppers of R17.
   * - B6
     - The bleed adds noise at the quad sources.
     - low
     - None.
     - The noise row covers the LNA only. The channel's noise figure belongs
       to the model, which is not built yet.
   * - B7
     - The IF nodes sit higher, which helps the headroom at 1.08 V.
     - low
     - None.
     - IF common mode 0.78 V at ss_hot and 1.08 V at ff_cold on the mixer
       bench (extracted quad), against 0.69 and 0.92 V before the bleed
       (schematic mixer).
   * - B8
     - The two bleed resistors must match, or LO feedthrough rises.
     - low
     - mixer_gm is not drawn; when it is, the pair is drawn side by side.
     - No mismatch run of the feedthrough was made.
   * - B9
     - The drawn quad's own row and the planted faults must be run again.
     - low
     - None needed.
     - The mixer_quad configuration and the faults check in CI.
   * - B10
     - The plan's reason against current boosting no longer holds.
     - low
     - The README's table of changes from the published receiver gives the
       bleed and its reason.
     - Read.


Review of the corners landing
-----------------------------

The corners landing was read again with copies of its decks, one condition
changed in each, run on the extracted core. Each finding below changed the
design or a bench. Runs are ``signoff sim`` runs of the whole channel on the
extracted core, beside other simulations, unless they say otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - R25
     - The far edge of each code was 1.5 to 1.8 dB under the test points:
       14.45 dB at 5.32 GHz in code 3 at ss_hot, 14.68 dB at 5.325 GHz in
       code 2 at the ss_bcs crossing.
     - high
     - Tank coils from 3.1 to 5 nH at the same peak impedance, so the loaded
       Q falls from about 6.5 to 4 and less MIM in the tank moves each code
       by about 2.2% over the passive corners instead of 3%. Half the
       damping is now 780 ohm in series with 13 fF, whose conductance rises
       with frequency and falls at bcs, against a plain 5.9 kohm rppd. The
       codes sit about 1% low (5.195, 5.34, 5.525 and 5.705 GHz at tt).
     - Records of ``make corners`` on these circuits (the Records page,
       "LNA gain over each band code" and "Conversion gain at both edges of
       every code"). The LNA's AC sweep in 5 MHz steps puts each code's least
       at one of its edges at every corner. The gain bench at both edges of
       every code at tt, ss_hot, ss_cold, ff_cold and ss_bcs: least 15.65 dB
       (ss_bcs, 5.495 GHz, code 2), 16.05 dB at ss_hot, 17.93 dB at tt and
       ss_cold, 19.12 dB at ff_cold. Every edge keeps the 1 dB aim. No
       frequency inside a code went through the gain bench. The model bench
       prints the least figure over the band in 5 MHz steps at every corner,
       as the row ``model_least_gain`` (CI run C), and at each corner its
       least lies at a code edge of that record, within 0.21 dB of the
       transistors (Records page).
   * - R26
     - The global options rshunt, abstol and chgtol cost 77% of a gain run,
       and CI's CPU was counted in a unit that grew.
     - high
     - The options are gone from the configuration. Each bench's supply has
       0.1 ohm and each held pin 1 kohm of source resistance, and the
       controller's bridges drive their pins through 1 kohm. Then two CI
       runs took 14,229 and 15,633 s, so the gain, p1db and two-tone benches
       went to trapezoidal integration at 8 ps (the gain bench at a relative
       tolerance of 1e-3), and the detector bench to 8 ps. The detector and
       adapt decks lost their abstol and chgtol; the hysteresis deck keeps
       them.
     - Without the options the detector bench stopped at 12 ns on a
       controller output bridge's branch; with the 1 kohm outputs it ran.
       Beside other runs at tt, a gain run fell from 252 to 135 s, a p1db
       run from about 470 to 289 s, a detector run from 168 to 105 s and the
       two-tone from 341 to 214 s. Without abstol and chgtol the detector
       read -30.068 dBm (-30.070 with them), and at ss_hot and ff_cold
       -28.966 and -30.093 dBm (CI of c954bf0: -28.975 and -30.094). Each
       bench alone is in the README's table: gain 223 s, p1db 374 s,
       detector 110 s, hysteresis 809 s (909 s without abstol and chgtol),
       adapt 414 s, two-tone 312 s, stress 113 s. The clean-clone CI run of 7e01f34, alone on 8 cores, took 11,659 s
       of CPU and 1,739 s, against 14,229 and 15,633 s for two runs before
       the change. With the model bench (153 s alone at tt, 8 runs) and the
       flow (54 s) in, the clean-clone CI run of 319b2fc (run C) took
       12,320 s of CPU and 1,902 s, where one gain run at tt alone took 146 s
       on the same machine.
   * - R27
     - The hysteresis bench read each threshold in its ramp's direction,
       about 1.1 dB wide (static 3.13 dB at tt, read 4.27 dB).
     - high
     - Each threshold is crossed once rising and once falling at 0.35 dB a
       clock through a window around it, and the two readings are averaged.
       The offset legs went from 1.849 / 1.142 um to 1.555 / 1.613 um (a and
       b), so the static hysteresis sits near 4.5 dB. The mismatch record
       widens the release window (``wide = 1``), because 6 of its first 22
       samples had their release above the corners' window.
     - CI of 7e01f34: static hysteresis 4.72 (tt), 4.72 (ss_hot), 4.39
       (ss_cold) and 4.55 dB (ff_cold), each reading lagging 0.53 to
       0.96 dB. Band edges at the four corners (Records page): 4.33 to
       4.67 dB. Over mismatch at tt (Records page), all 30 samples lie
       between 3.50 and 5.85 dB, sample 29 with the widened window's lower
       end moved from -38 to -40 dBm.
   * - R28
     - At ss_cold_high the Gm pair's gate reached 1.398 V from bulk and a
       tank cascode 1.369 V from drain to source; 1.344 V gate to bulk at
       ff_wcs.
     - high
     - The Gm pair's coupling went from 270 to about 125 fF with 6 fF to
       vss, so its gate gets 0.72 of the tank swing. Its gate bias went from
       10 to 2.6 kohm, which loads each tank side with about 7.5 kohm and
       lowers the tank's peak at -15 dBm. The degeneration went from
       2 x 400 to 2 x 200 ohm and the loads from 700 to 770 ohm, for the
       gain.
     - ``signoff/dubalmix_stress.toml`` judges the stress and forward-bias
       rows at ff_cold, ss_cold_high and ff_wcs in CI. CI of 7e01f34: 1.32 V at each corner (pin-driven gates), largest
       drain-source 1.3034 V (ss_cold_high), forward bias 0.063 to
       0.070 V. Widening the
       cascodes to 40 and 88 um reached only 1.316 V and detuned the tank by
       36 fF a side.
   * - R29
     - The two-tone window lay in the buffer's coupling transient after
       37 ns of compressed high gain.
     - low
     - The two-tone runs the analog channel with the low-gain state held
       from the start, and its window opens at 120 ns, three coupling time
       constants, for one 200 ns period of the tone spacing.
     - Scratch run at tt on c954bf0 with trapezoidal integration at 8 ps:
       IIP3 -2.42 dBm, and -2.46 dBm with the window one IF period earlier.
       CI of 7e01f34: -2.42 dBm, the stretch row missed.
   * - R30
     - Records on older circuits and run-time hints that were off.
     - medium
     - Every record rerun on the circuits of c954bf0; hints measured alone.
     - The Records page gives each record with its commit: the LNA's sweep
       over each code, the gain at both edges of every code at five
       corners, the detector and hysteresis at the band edges, the LO level,
       the rppd noise, the crossings, and over mismatch the hysteresis and
       the comparator offset. Alone, ``make typical`` took 223 s of CPU and
       wall (hint: about 4 minutes), ``make sweeps`` 311 s (about 5),
       ``make devices`` 9 s. ``make model`` 3 minutes and 10.5 CPU minutes
       and ``make sweeps`` 3.8 minutes with the model in it, both in a fresh
       clone beside other runs. ``make layout`` 249 s of wall and 345 s of CPU beside the mismatch record
       (hint: about 4 minutes). ``make corners`` about 17 CPU hours, from the
       records' own times beside one another. CI took 1,739 s on 8 cores,
       so the hint of ``make signoff`` is about 30 minutes.
   * - R31
     - The attack moved with the time step: -30.07 dBm at 8 ps, -31.12 at
       4 ps, -31.47 at 2 ps.
     - medium
     - Gear integration damps the 5.5 GHz signal (a loss of about
       theta^3/4 on every capacitor, theta = omega h). Every transient bench
       but the stress bench now uses trapezoidal integration. The detector,
       gain, p1db and two-tone benches run at 8 ps, the hysteresis and adapt
       benches at 4 ps.
     - Scratch ``signoff sim`` runs at tt on the circuits of c954bf0, each
       bench at its step against half of it (and twice it where that was
       the choice). Detector: attack -30.069 dBm at 8 ps, -30.070 dBm at
       4 ps. Hysteresis: 4.723 dB at 4 ps, 4.722 dB at 2 ps, 4.551 dB at 6
       and 8 ps; between 4 and 2 ps the static attack moved from -30.655 to
       -30.826 dBm and the release from -35.378 to -35.547 dBm, one
       comparator decision on one crossing of each, which leaves the
       hysteresis in place. Adapt: entry 52.186 ns at 4 ps, 52.187 ns at
       2 ps and at 8 ps; held 147.81 ns at each. Gain: 18.341 dB at 4 ps and
       18.330 dB at 8 ps (relative tolerance 1e-4), 18.320 dB at 8 ps and
       1e-3 (the bench's), 18.276 dB with gear at 4 ps. IP1dB at 8 ps:
       -22.071 and -11.706 dBm, against -22.025 and -11.713 dBm with gear at
       4 ps in run A. IIP3 at 8 ps: -2.42 dBm, against -2.47 dBm with gear at
       4 ps in run A. A trapezoidal p1db run at 4 ps did not finish within
       its time-out beside other work, so p1db has no half-step figure.

Review of the documents after the model landing
-----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 27 35

   * - id
     - failing case
     - severity
     - fix
     - test or run, and result
   * - D1
     - LNA noise figures 0.16 to 0.25 dB high.
     - low
     - ngspice noised the temp=16.85 source at 317 K. Source now noiseless,
       F = 1 + S_in / (4 k T0 R), T0 = 290 K.
     - Run F of the README: 2.06 to 3.86 dB.
