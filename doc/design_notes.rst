Design notes
============

Device figures
--------------

``make devices`` runs the devices bench at the four corners of the lock
(tt, ss_hot, ss_cold, ff_cold). Each probe is a 10 um device mirrored from a
diode of its own size, at Vds of 0.6 V. The figures below come from that run on
the kit's models, each cell giving tt / ss_hot / ss_cold / ff_cold. They
replace the 0.55 V threshold that the plan assumed at ss_cold: a short lv NMOS
has 0.49 V there, and a PMOS 0.52 V, while the long devices sit lower because
the kit's threshold falls with length.

.. list-table::
   :header-rows: 1

   * - device
     - L (um)
     - uA/um
     - Vth (V)
     - Vgs (V)
     - gm/Id (1/V)
     - gm/gds
   * - NMOS
     - 0.13
     - 2
     - 0.42 / 0.44 / 0.49 / 0.39
     - 0.41 / 0.43 / 0.51 / 0.40
     - 19.5 / 18.7 / 23.1 / 21.1
     - 18.0 / 17.5 / 22.0 / 20.1
   * - NMOS
     - 0.13
     - 10
     - 0.42 / 0.44 / 0.49 / 0.39
     - 0.50 / 0.53 / 0.59 / 0.49
     - 12.9 / 12.3 / 14.6 / 13.8
     - 18.0 / 17.1 / 22.7 / 20.8
   * - NMOS
     - 0.50
     - 2
     - 0.25 / 0.26 / 0.34 / 0.25
     - 0.31 / 0.32 / 0.39 / 0.30
     - 16.6 / 14.1 / 20.4 / 20.3
     - 27.5 / 24.5 / 30.8 / 31.8
   * - NMOS
     - 0.50
     - 10
     - 0.25 / 0.26 / 0.34 / 0.25
     - 0.42 / 0.46 / 0.49 / 0.40
     - 9.8 / 8.4 / 11.7 / 11.8
     - 26.9 / 24.9 / 29.0 / 29.5
   * - NMOS
     - 1.00
     - 2
     - 0.22 / 0.22 / 0.30 / 0.22
     - 0.32 / 0.33 / 0.39 / 0.30
     - 13.9 / 11.6 / 17.0 / 17.2
     - 33.5 / 30.5 / 36.2 / 37.6
   * - NMOS
     - 1.00
     - 10
     - 0.22 / 0.22 / 0.30 / 0.22
     - 0.46 / 0.51 / 0.51 / 0.42
     - 7.7 / 6.4 / 9.3 / 9.5
     - 31.9 / 29.6 / 34.1 / 34.6
   * - PMOS
     - 0.13
     - 2
     - 0.41 / 0.44 / 0.52 / 0.39
     - 0.46 / 0.49 / 0.56 / 0.44
     - 17.1 / 15.7 / 20.8 / 19.2
     - 20.1 / 20.2 / 19.7 / 20.0
   * - PMOS
     - 0.13
     - 10
     - 0.41 / 0.44 / 0.52 / 0.39
     - 0.57 / 0.61 / 0.66 / 0.54
     - 10.0 / 9.2 / 11.2 / 11.1
     - 16.5 / 16.4 / 16.1 / 16.5
   * - PMOS
     - 0.50
     - 2
     - 0.36 / 0.38 / 0.44 / 0.35
     - 0.51 / 0.54 / 0.57 / 0.48
     - 11.0 / 9.8 / 12.6 / 12.7
     - 89.5 / 89.6 / 86.6 / 87.8
   * - PMOS
     - 0.50
     - 10
     - 0.37 / 0.38 / 0.44 / 0.35
     - 0.72 / 0.77 / 0.76 / 0.66
     - 5.3 / 4.8 / 6.0 / 6.1
     - 47.3 / 42.9 / 51.1 / 51.6
   * - PMOS
     - 1.00
     - 2
     - 0.35 / 0.37 / 0.43 / 0.34
     - 0.57 / 0.60 / 0.62 / 0.53
     - 8.4 / 7.5 / 9.6 / 9.6
     - 118.8 / 116.0 / 119.9 / 120.0
   * - PMOS
     - 1.00
     - 10
     - 0.36 / 0.37 / 0.43 / 0.34
     - 0.86 / 0.92 / 0.88 / 0.78
     - 3.7 / 3.4 / 4.3 / 4.2
     - 39.3 / 29.4 / 52.6 / 51.5

The short NMOS runs at 10 to 25 uA/um in the RF devices (CG pair, cascode,
Gm pair, quad), where gm/Id of 8 to 13 keeps their capacitance small. Mirrors
and tails use 0.5 um for output resistance.

Failures and fixes
------------------

Each entry is a failure met while designing, with its cause and the fix.
Figures come from schematic runs at tt unless a corner is named.

Mixer conversion gain 3 to 4 dB under (2/pi) gm_eff R_L
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first mixer (16 um Gm pair at 0.5 mA, 16 um quad, 600 ohm loads) converted
at -2.5 dB where the formula gave +0.7 dB. A sweep of the LO amplitude up to
0.6 V a side changed nothing, so switching was not the cause. The Gm current
measured at the quad sources was about a third short of gm_eff times the gate
voltage: the quad's 1/gm (about 220 ohm) sits against the capacitance of the Gm
drains and quad sources at 5.5 GHz, and the 400 fF input coupling lost another
1.5 dB against the Gm gates with their Miller part. The fix was a 700 fF
coupling cap, a narrower Gm device (40 um) at a higher current (0.75 mA a
side), a wider quad (24 um) and 500 ohm loads.

Gm pair at the edge of triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the Gm device at 16 um and 0.5 mA, Vgs was 0.58 V over a 0.18 V source,
while the quad sources sat at 0.37 V, so Vds (0.19 V) was barely above Vdsat.
The Gm device was widened, the quad-source level raised to 0.42 V through the
LO replica, and the Gm replica in the bias block follows the Gm pair's current
density.

Input P1dB of -27.3 dBm in high gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the gain was raised to 20.6 dB, the high-gain P1dB fell to -27.3 dBm
and the low-gain one to -17.0 dBm. Probing the chain at -24 dBm showed the
tank and the Gm gates still linear (-0.3 dB) and the mixer output already
1.1 dB down. The degenerated pair cuts off when gm_eff times half the
differential gate voltage reaches the tail current, which was 0.43 V
differential, and the LNA with its coupling put 0.36 V there at -24 dBm. The
fix widened that range to about 0.55 V (0.75 mA tails, 2 x 260 ohm
degeneration) and won the gain back in the buffer: PMOS followers, each
n-well tied to its own source, have no body effect and gain about 1.5 dB more
than the NMOS followers did.

Band centres shifted by the gain-step switch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An 80 um PMOS gain-step switch pulled every high-gain tank centre down by
about 3% through its junction capacitance at the shunt's middle nodes. It is
now 30 um, which still keeps its on-resistance small against the 2 x 220 ohm
shunt.

Gain step of 7.4 dB at ss_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 2 x 250 ohm shunt gave 8.9 dB at tt and 7.4 dB at ss_hot, because the tank's
loss is mostly the coil's fixed Q while the shunt follows rppd, which is high
at the wcs corner. The shunt is now 2 x 220 ohm.

Switch gates pumped above the supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The overstress bench found 1.339 V across the gain-step inverter at ff_cold
with -15 dBm held in forced high gain: the tank swing couples through the
switch's gate capacitance onto its gate, which the small inverter does not
hold, and the band-switch gates did the same. Each such gate now has a
cap_cmim to its rail.

One controller run per ngspice process
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Icarus co-simulation runs once per ngspice process: a second ``tran``
after ``reset`` leaves the controller's outputs at 0 with only a warning. The
gain bench therefore runs one transient in which the mode changes from forced
high to forced low gain at 100 ns. Benches that need several transients (p1db,
s11, stability, noise) instantiate the analog channel with its gain-state pins
held where the controller holds them in a forced mode.

Tail current and quad headroom at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the mixer on 0.75 mA tails, the high-gain P1dB was -22 dBm at tt but
-25.7 dBm at ss_cold. At 1.08 V and -40 C the tails ran at 0.565 mA, because
their 0.15 V drain sat at the edge of saturation while the diode reference had
0.45 V. The PMOS mirrors feeding the Gm and LO replicas also had under 0.1 V
left, so the quad sources sat at 0.31 V and the Gm pair entered triode. The
tail reference now sits under a Gm replica driven from vb_gm, so its drain is
at the Gm source level; the Gm and LO replicas are fed from a PMOS mirror at
0.8 uA/um; both replicas use one 4 um finger like the devices they copy; and
the quad is 32 um wide for a lower Vgs. The high-gain P1dB at ss_cold went to
-24.2 dBm, still 0.2 dB short of the limit, and -23.8 dBm at ss_hot.

Rail ripple on the switch gates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the hold caps and stronger drivers, the gates still carry about 1 mV of
5.5 GHz ripple around their rail with -15 dBm held in forced high gain at
ff_cold, which puts 1.321 V across the driving inverter. The inner rails
(see "Oxide limit equal to the top supply") removed it.

Detector preamp gain at 5.5 GHz
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan's two-stage preamp could not reach its 10 and 20 dB: a
resistor-loaded stage gives about 2x at 5.5 GHz within the current budget, so
two stages made about 12 dB. The preamp has three stages. Even so, its gain is
2.6 dB in high gain and 12.5 dB in low gain at tt (scratch runs of the
detector alone), so the rectifier sits near 90 mV a side at attack and 50 mV
at release rather than at the plan's 0.21 and 0.125 V. The reference is an
identical rectifier pair fed by the third stage's outputs split by a DC step,
so it follows the same law as the signal and the square-law region costs
little over temperature.

Detector threshold against rppd and supply spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a fixed stage current the preamp's gain follows the absolute rppd value,
so the plan's ratio argument did not cancel it. Each stage's current comes
from a dVgs/R cell, which holds gm times the rppd loads over the rppd corners,
and about 45% of the offset current comes from vdd through an rppd, so the
reference falls with the supply as the preamp gain does.

Detector attack 2 dB low, and its mismatch spread
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector was designed to trip at 67 mV a side, the plan's tank level at
-30.5 dBm with 20 dB of LNA gain. This LNA has about 22 dB, so the first
whole-channel run tripped at -32.4 dBm, and 3 of 30 mismatch samples fell
below -34 dBm (spread -34.5 to -30.6 dBm). The offset legs were scaled by
1.26 to move the attack up by 2 dB. The spread itself comes from the third
stage's DC offset, which the replica follows at first order, the rectifier
pair's own offset, and the small offset legs; splitting the replica around
the common mode with equal-width legs is the next step.

Hysteresis on ramps
~~~~~~~~~~~~~~~~~~~

The 5 ns filter and the clocked comparator read the attack high on a rising
ramp and the release low on a falling one, so the ramp bench sees more
hysteresis than the static thresholds (3.6 to 4.3 dB static against 4.4 to
6.3 dB on the ramps). At ss_hot the attack rises 1.8 dB over tt while the
release stays, which puts the hysteresis over 6 dB there.

Comparator undershoot at ff_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The comparator's latch and clock-buffer nodes ring below vss and above vdd
during switching at ff_cold, which puts up to 1.37 V across its devices
in the stress bench. Caps and a dummy device removed larger
undershoots; the local 0.95 vdd rail of the latch removed the rest.

Replica finger width
~~~~~~~~~~~~~~~~~~~~

A single 16 um finger runs 17 mV lower in Vgs than 8 um fingers at the same
current density, and a 2 um finger differs again. Every replica in the bias
block and the detector keeps the finger width of the device it copies.

Gain step that followed the tank
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shunt step of the first cut gave 7.9 dB at ss_hot and 12.2 dB at ff_cold
at 5.85 GHz in code 0, because the shunt sits across a tank whose loss and
tuning move with the corners. The first try at current steering hung a 144 um
dump cascode to vdd on the cascode node beside the 64 um tank cascode. It gave
12.3 dB at tt and still moved with the band code. A 0.13 um cascode has a
gm/gds near 18, so its input impedance rises with its drain load, and the split
followed the ratio of the two input impedances (tank against vdd) rather than
the widths. The CG pair is now split 20:44 at the input node, where both halves
see the same source and low-impedance cascodes, and the 44 um half is steered
to vdd in low gain. The step is 9.6 to 10.4 dB over the band, both states and
all four corners (LNA-only AC runs at tt, ss_hot, ss_cold and ff_cold).

Tank moved by the old shunt
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Removing the rppd shunt and its PMOS switch took their junction capacitance
off the tank, so every code moved up about 2.5%. The bank was re-centred, and
again after the core was drawn, because the extracted core has more
capacitance at the cascode nodes than the estimated loads. The bank is set
against the extracted core.

Conversion gain that followed the LO
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the LO 3 dB under 0.2 V a side the gain fell 2.3 dB at ss_hot. Widening
the quad alone made it worse. The operating point showed the Gm pair with
0.193 V across it against a Vdsat of 0.202 V at ss_hot, so the pair sat in
triode, and the quad sources ride up with the LO peaks, so a larger LO lifted
the pair out of triode and raised the gain. The Gm source level came down from
0.18 to 0.13 V (the Gm replica's resistor), which gives the pair about 60 mV
more, and the quad went to 64 um with 1.8 pF LO coupling and the LO replica
current halved to keep the quad sources where they were. The LO dependence at
ss_hot went from -2.3 dB to about -1.1 dB for 3 dB less LO, which is still over
the 1 dB aim (see the Records page).

Tail capacitance against the degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Doubling the tail mirrors to 300 um, to keep them saturated at 0.13 V, raised
the gain by 3 dB and pulled the high-gain P1dB down by 2.6 dB. The tails' drain
capacitance (about 300 fF a side) shunts the Gm sources at 5.5 GHz and so
bypasses the differential degeneration, and a change of the degeneration
resistors from 260 to 460 ohm then moved the gain by only 0.15 dB.

Input P1dB at ss_hot after the gain came back
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the Gm pair out of triode the channel gained 1.5 to 3 dB, and the
high-gain P1dB fell to -24.0 dBm at ss_hot. A smaller Gm coupling cap and
smaller mixer loads each moved the compression at -24 dBm by less than 0.1 dB
(probes of the chain at ss_hot), because the Gm pair itself compresses: with
its sources held at RF by the tails' capacitance it swings from 0.21 to
1.29 mA around 0.75 mA. The tails are now 75 um at L = 0.25 um, which halves
their drain capacitance, with 2 x 200 ohm of degeneration, so the
degeneration works at 5.5 GHz. That cost 0.8 dB of gain and gave 1.5 dB of
P1dB at ss_hot (-22.5 dBm). The Gm coupling cap stays at 270 fF.

Band edges at the corners
~~~~~~~~~~~~~~~~~~~~~~~~~

The tank's loaded Q of about 8 gave 1.9 dB of loss 4.6% off its centre, which is
where the top of code 3 sits at ss_hot (tank 3% low) and 5.15 GHz sits at
ff_cold (tank 3% high). The tank coil went from 2.4 to 3.1 nH with a 7.3 kohm
differential rppd across the tank, which keeps the peak gain and lowers the
loaded Q to about 6. The LNA gain at 5.15 GHz in code 3 at ff_cold rose from
20.4 to 22.8 dB.

CG current over the corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The CG current was 17% low at the ss corners. Feeding the replica from the
low-headroom PMOS distribution at 144 um brought it to 2.95 mA at ss_hot and
2.75 mA at ss_cold, against 3.43 mA at tt and 3.88 mA at ff_cold (noise bench,
tank coil current). The remaining spread comes from the NMOS feed mirror under
the PMOS distribution, whose drain follows the supply, so its current rises
with vdd; it was left, since the noise row holds.

Oxide limit equal to the top supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_cold the oxide limit equals the supply, so a gate held at a rail has no
margin, and a millivolt of 5.5 GHz coupled from the tank puts it over. The
LNA's steering drivers and the band bank's inverters now switch between inner
rails at 0.96 and 0.04 of the supply from a small rppd string with MIM decaps.
Only gates driven straight from a pin (band0, band1, lna_low) may sit at a
rail. The off level of the tank-side steering cascode is 0.3 of the supply, so
its gate to drain stays within the limit at the tank's peak in low gain.

Stability sweep with no inner minimum
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The least mu sat at the 20 GHz end of the sweep. Sweeping the schematic to
100 GHz showed mu falling steadily toward 1 (1.022 at 20 GHz, 1.011 at 50 GHz,
1.006 at 100 GHz at tt in code 0), with the magnitude of the tank port's S22 rising toward 1
as both ports become reactive, so there was no minimum inside any sweep. The
extracted core adds coupling between the ports, and its mu has a minimum near
40 to 70 GHz at every corner, 1.0025 at ss_cold being the least. The bench
sweeps to 100 GHz and prints where its least value lies.

Transients stopped at clock edges on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the extracted core, transients stopped with "timestep too small" at a
clock edge (12 ns or 37 ns) in some p1db runs at every corner and in one
band-edge gain run, while the same decks on the schematic ran. The trouble
was reported on a source's branch current. The simulator option rshunt=1e12
alone (1 Tohm from every node to ground) and gmin=1e-11 each still left some
runs stopped. With rshunt=1e12, abstol=1e-10 and chgtol=1e-15 every p1db run
at the four corners finished. A -24 dBm p1db run at tt gave the same IF peak
(0.75018 V) with and without rshunt, and the noise figure at tt is the same
to five digits (3.0555 dB).

Tank cascodes over the drain-source limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With -15 dBm held in forced high gain at ff_cold the tank swings from 0.64 to
1.91 V, and the tank cascodes' sources, one Vgs under their gates, reach only
0.57 V at the tank's peak, so the stress bench found 1.345 V from drain to
source in ``xcasd_n`` and ``xcasa_n`` (extracted). The cascode gates sat on the
inner rail at 0.96 of the supply. The top rppd of the rail string is now
0.5 um long instead of 2.6 um, which puts that rail at 0.988 of the supply
(1.305 V at 1.32 V), lifts the cascode sources by about 38 mV and gives
1.3155 V of drain to source; the largest figure of the bench is then 1.32 V,
the gates driven straight from a pin (stress bench at ff_cold, extracted
core). The same lift takes about 30 mV from the cascodes' drain-source
voltage at the tank's trough, so the compression rows were run again (README).

Ramps that spent most of their time away from the thresholds
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's ramp covered the whole attack range, -34 to -27 dBm, at
0.35 dB a clock, and the hysteresis bench ramped straight down from its top,
so both spent most of their time where no threshold lies, and the 30
detector samples were most of CI's CPU time. The detector now ramps from -33
to -28.5 dBm at the same rate, and the hysteresis bench steps from its top
down to -32 dBm before its falling ramp. An attack under the detector's ramp
has the comparator high before the search starts and fails for want of a
rise: a copy of the deck ramping from -30.5 dBm, above the attack at tt,
stopped with "never rises" (scratch run at tt on this landing).

Transients that did not finish beside other runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ten simulations sharing the eight cores, the hysteresis bench at tt and
at ss_hot and the adapt bench at tt, all at a relative tolerance of 1e-4,
were stopped by signoff after the benches' 30 minutes (scratch runs on this
landing). A CI run on a machine with fewer cores shares them the same way.
The detector, hysteresis and adapt transients now run at a relative tolerance
of 1e-3, which takes half the CPU time; the design review (R21) gives what
each tolerance read.

The p1db bench at ff_cold stopped by its time-out in CI
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone CI run of this landing, with three more simulations of other
work beside its eight, stopped the p1db bench at ff_cold after its 30 minutes
with seven of its eight transients done; the other three corners finished in
26 to 29 minutes. That run was stopped and is not counted. At ff_cold the
compressed runs take the longest. A relative tolerance of 1e-3 was tried for
the p1db transients and took about as long, so the bench keeps 1e-4. In the CI
run that the README reports, only the gain run timed for the CPU budget ran
beside CI at full priority, and the p1db bench at ff_cold took 28.8 minutes. The records of ``make corners``
may run beside other work, with four times the time-outs (``patience``).

Gain that followed the LO level
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the LO 3 dB under 0.2 V a side, the whole channel lost 1.09 to 1.24 dB
of gain at tt, ss_hot and ff_cold, against the 1 dB that the plan allows. The
mixer bench alone showed the same loss (1.17 dB at ss_hot, 1.23 dB at tt), so
we looked for the cause there, with copies of it changed one thing at a time
(scratch ``signoff sim`` runs on the schematic mixer at ss_hot). The LO common
mode, a wider or longer quad and smaller loads each moved the loss by 0.3 dB
at most, and a wider quad cost up to 2 dB of gain. With ideal current sources
in place of the Gm pair and the whole mixer at 560 MHz, the loss was still
1.14 dB, so neither the Gm pair nor the capacitance at 5.5 GHz causes it. The
quad's large-signal switching function loses 0.38 dB against a square wave at
0.2 V and 0.84 dB at 3 dB under, while the RF current's conversion lost 1.07
and 2.21 dB. The pair splits the small RF current more softly than its own
DC current, and in these runs it split it more sharply when it carried less
DC current.

The first fix took part of the DC current out of the quad with an rppd bleed
of about 1.8 kohm from vdd to each quad source, loads and Gm pair unchanged.
In the whole channel (scratch runs, extracted core) 3 dB less LO then cost
0.87 dB at tt, 1.01 dB at ss_hot, 0.73 dB at ss_cold and 0.71 dB at ff_cold,
and 3 dB more added 0.54 to 0.56 dB. The high-gain P1dB, however, fell to
-23.77 dBm at ss_cold and -23.87 dBm at ff_cold, and the low-gain P1dB to
-13.40 and -13.72 dBm, because a quad side cuts off once the RF current
reaches its smaller DC current. This is the compression that the design
review of the bleed predicted.

The bleed is now 1.45 kohm and the degeneration 2 x 400 ohm, so the RF
current at the 1 dB point stays further under the quad's 0.33 to 0.39 mA,
and 700 ohm loads win the gain back. On the mixer bench the compression at
the channel's 1 dB drive is smaller than before the bleed (0.26 against
0.34 dB at ss_cold), 3 dB less LO costs 0.57 to 0.81 dB, and the loads leave
the IF nodes about 0.3 V under the supply, high enough that 3 dB more LO
still adds gain at ss_hot (+0.20 dB). Larger loads put the quad in triode at
the LO peaks: with 840 ohm and the 1.8 kohm bleed, 3 dB more LO cost 1.21 dB
at ss_hot. With the bleed in, raising the LO common mode by 35 to 85 mV moved
the loss for 3 dB under by 0.05 dB at most. The bleed reverses a choice of the plan, which had kept the whole Gm
current in the quad, so it had its own design review.

Stability after the doubled degeneration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 2 x 400 ohm degeneration cut mu's least value at ss_cold from 1.0023 to
1.0006 (near 34 GHz), and at slow devices, 1.32 V and -40 C it fell to 0.9993
(stability bench, scratch runs). Above a few GHz the tails' capacitance, not
the resistors, sets the Gm sources' impedance, and a capacitive source
impedance gives the pair's gate a negative real part; a larger resistor damps
it less. Series gate resistors of 10, 20 and 30 ohm raised the least mu at
ss_cold to 1.0067, 1.0128 and 1.0187, and above about 30 ohm the minimum moved
to the top of the sweep at some corners. The stoppers are rppd of about
15 ohm (w = 14 um, l = 0.6 um). They cost about 0.1 dB of mixer gain.


Transients that stopped without the global tolerances
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With rshunt, abstol and chgtol taken out of the configuration, the p1db
bench stopped at the 12 ns clock edge on the branches of the ideal supply
and of an ideal held pin, and the detector bench at the same edge on the
branch of a controller output bridge. Each ideal source now has a source
resistance: 0.1 ohm in the supply, 1 kohm at each held pin and 1 kohm
behind each bridge output. Every bench then ran at tt, and the gain and p1db
benches at the four corners.

Attack that moved with the time step
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The detector's attack read 0.35 dB higher at a 4 ps step than at 2 ps. We
first blamed the rectifier for missing charge near each peak, but four times
its sink current moved the threshold no less. Second-order gear integration
damps every capacitor by about theta^3/4 (theta = 0.14 at 4 ps and
5.5 GHz), which takes about 0.06 dB off the tank and as much again off the
preamp, and grows eightfold at 8 ps. Trapezoidal integration in the three
detector decks reads the same at 4 and 2 ps at no extra CPU.

Hysteresis that was narrower than it read
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Read on static thresholds, the old offset legs gave 3.15 dB at tt, against
4.27 dB on the one-way ramps. The b legs were widened and the a legs narrowed
(same high-gain total) until the static figure sat near 4.5 dB. A first
attack window with its top at -28.8 dBm left the ss_hot attack within one
decision of the top, so it now reaches -28.2 dBm.

Far edges of the band codes
~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 5 nH coil with plain rppd damping lifted ss_hot but left 5.15 GHz in code 3
at ss_bcs near 15.0 dB, because the coil's conductance rises toward the
bottom of the band and the rppd's rises at bcs. Half the damping as rppd in
series with cap_cmim has the opposite slopes, and the two halves together
keep the far edges within about 0.1 dB of each other at ss_hot and ss_bcs.

Stress at the slow, cold, high-supply crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The Gm pair's gate reached 1.398 V from bulk at ss_cold_high, because vb_gm
is highest there (0.86 V) and the coupling passed 0.88 of the tank's 0.62 V
swing. A smaller coupling cap with 6 fF to vss passes 0.72 of it. The tank
cascodes reached 1.369 V from drain to source. Wider cascodes (40 and
88 um) reached only 1.316 V and detuned the tank, so the Gm gate bias went
to 2.6 kohm instead, which loads the tank and lowers its peak. The mixer
makes the gain back with half the degeneration and 770 ohm loads. The bias
block's currents rise about 29% from 1.08 to 1.32 V at ss and -40 C, which
is left as it is.

CI over its CPU budget
~~~~~~~~~~~~~~~~~~~~~~

Two clean-clone CI runs of the same circuits took 14,229 and 15,633 s of
CPU against 14,400 s, and left nothing for the model bench and the flow. The
gain, p1db and two-tone benches ran with gear at a 4 ps step, and their time
was set by that step. Gear also read the gain about 0.07 dB low. Trapezoidal
integration at an 8 ps step reads the gain, IP1dB and IIP3 within 0.05 dB of
the earlier figures. With a relative tolerance of 1e-3 in the gain bench,
a gain run fell from 252 to 135 s at tt and a p1db run from about 470 to
290 s. The detector deck, already trapezoidal, went to 8 ps as well, where
its attack matches 4 ps. The hysteresis deck went to 8 ps too and read
4.551 dB at tt, against 4.722 dB at 2 ps: one comparator decision on one of
its four crossings. It went back to 4 ps, which reads 4.723 dB. The abstol and chgtol that the detector decks kept for the
controller's ideal output bridges were taken out, since the bridges now
drive through 1 kohm.

Tolerances that the hysteresis deck still needs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With abstol and chgtol taken out with the others, the hysteresis deck read
the same 4.7227 dB at tt but took 909 s of CPU alone, against 809 s with
them, while the detector deck at 8 ps took no longer without them. The
hysteresis deck keeps them in its own ``.control`` block.

Mismatch samples outside the hysteresis window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first run of the 30-sample record, 6 of the first 22 samples gave no
figure: their release lay above the release window, which started where the
attack window ended, at -33.9 dBm. Those were the samples whose attack also
read high, since a detector offset moves both thresholds, and the release by
more. The record now widens the release window (``wide = 1``: it starts
with a step up to -31.2 dBm and ends at -31.5 dBm), which CI's rows at the
four corners do not need and do not pay for. In the 17 samples run the
hysteresis falls as the attack rises, to 3.50 dB where the attack reads
-29.60 dBm.

The last sample under the widened window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 30-sample record with the widened window still gave no figure for
sample 29: its comparator stayed high in low gain down to -38 dBm, the end of
the release window. It has the lowest attack of the 30 (-31.70 dBm), and its
release lay at -37.55 dBm, 5.85 dB under it. The widened window now ends at
-40 dBm. The hysteresis row of CI keeps the corners' window, whose four
corners read 4.39 to 4.72 dB.

IF frequency read 0.5 MHz off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make typical`` printed an IF of 40.494 MHz, and later 39.753 MHz, for a
40 MHz tone. The gain bench's high-gain window holds three IF periods, and
the peak of a zero-padded spectrum over so few periods is pulled off the
tone by the tone's own image at negative frequency and by the buffer's
settling tail. The readout now refines the spectral peak by a least-squares
fit of a sine with an offset and a slope, and reads 40.006 MHz at tt.

Low-gain IIP3 under the stretch row
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The two-tone bench reads -2.42 dBm at tt against the 0 dBm of the stretch
row, and the mixer sets that figure. We probed the whole channel with the
bench's two tones (-20 dBm each) and referred the third-order products at
each node to the input. On the tank they read 7.9 dBm and on the Gm gates
6.6 dBm. The mixer and buffer alone, driven from an ideal source with the
97.6 mV a side per tone that the LNA puts on the tank, read -2.36 dBm, so
the LNA with its current-steering step costs the channel about 0.06 dB. With
the Gm pair replaced by a linear transconductor carrying the same DC and
signal current, the quad, loads and buffer read +0.58 dBm, and at half the
drive their products fell by 11.7 dB, so they are third order. Taking the
two stages to add in phase, the Gm pair alone comes to +0.7 dBm, so the Gm
pair and the quad set the figure about equally. The LNA's products partly
cancel the mixer's, since in phase they would take the channel to -2.75 dBm.
All figures are scratch ``signoff sim`` runs at tt with the extracted core
and quad.

.. list-table::
   :header-rows: 1

   * - stage
     - input-referred IIP3 (dBm)
     - from
   * - LNA, input to tank
     - 7.9
     - products on the tank, whole channel
   * - Gm pair
     - +0.7
     - mixer alone against the linear-Gm run
   * - quad and loads
     - +0.6
     - linear-Gm run
   * - buffer
     - above 15
     - products at the mixer output and at if_p, if_n agree within 0.1 dB
   * - channel
     - -2.42
     - two-tone bench

Changes to the mixer's operating point did little on the mixer alone:
90 mV more IF headroom (smaller loads) read -2.29 dBm, 80 mV more LO common
mode -2.48 dBm, and 0.57 mA in the quad in place of 0.39 mA, with smaller
loads holding the IF level, -1.93 dBm for 2 dB less gain. Half the bleed
without the smaller loads lowered the IF nodes to 0.76 V and read
-2.68 dBm. What helps is less signal in the Gm pair and the quad for the
same input, and that costs either conversion gain or more gain step. Three
such changes were run on the whole channel at tt (two-tone and gain
benches, scratch copies of the circuits).

.. list-table::
   :header-rows: 1

   * - circuit
     - IIP3 (dBm)
     - high-gain gain (dB)
     - gain step at 5.54, 5.15, 5.85 GHz (dB)
     - power (mW)
   * - committed
     - -2.42
     - 18.32
     - 10.25, 10.22, 10.28
     - 16.32
   * - degeneration 2 x 400 ohm
     - -1.55
     - 16.46
     - 10.27, 10.23, 10.30
     - 16.32
   * - 35 fF switched at the Gm gates in low gain
     - -0.34
     - 17.93
     - 11.91, 11.66, 12.27
     - 16.38
   * - 20 fF switched, and degeneration 2 x 300 ohm
     - -0.48
     - 16.87
     - 11.05, 10.90, 11.28
     - 16.38

Doubling the degeneration linearizes the Gm pair, but it gained only 0.87 dB
of IIP3 for 1.86 dB of conversion gain, which would leave ss_hot (16.69 dB
in the CI run that the README reports) within 1 dB of its 14 dB floor. The
switched capacitor shunts each Gm gate to a virtual ground through an NMOS
switch on ``lna_low``, so it lowers the drive to the Gm pair and the quad in
low gain alone. It raised the IIP3 by about 1.25 dB for each dB of added
step and cost 0.39 dB of high-gain gain through the off switch's
capacitance, but the step grew most at 5.85 GHz (by 1.99 dB), where it went
over 12 dB. The smaller capacitor with 2 x 300 ohm of degeneration held the
step to 11.28 dB at tt and read -0.48 dBm, for 1.45 dB less high-gain gain.
None of the changes was kept, and the row stays missed at -2.42 dBm. With
the step held to 12 dB the low-gain state can take only about 1.6 dB more
attenuation ahead of the mixer, which is worth about 2 dB of IIP3 at tt, so
the row needs a Gm pair and quad that are more linear at the same signal
current.
