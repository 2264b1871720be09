Cascade model
=============

The model splits the channel at the tank (tank_p, tank_n), which is the
mixer's input, and treats it as two blocks: the LNA with its real loads, and
the mixer with the buffer. The model bench (``python3 -m model.bench``, bench
``model`` in ``signoff/dubalmix.toml``) simulates each block at one corner on
the extracted ``lna_core`` and ``mixer_quad``, reads a few block figures from
the data, and cascades them in ``model/cascade.py`` and ``model/channel.py``.
It then runs the whole channel's high-gain transient once, so that every
corner also checks the model against the transistors.

Equations
---------

Gains are voltage ratios in dB. The LNA's gain is the differential amplitude
at the tank over the reference amplitude, half the source EMF (1.414 mV peak
differential at -50 dBm). The mixer's gain is the 40 MHz differential
amplitude at if_p, if_n over the 5.54 GHz differential amplitude at the tank.

- Conversion gain: CG = G_lna + G_mix, in each state.
- Noise factor at 5.5 GHz, high gain: ``F = F_lna + v_mix^2 / (4 k T0 R_s H^2)``,
  where v_mix^2 is the mixer's input-referred noise density at the tank, R_s
  is 100 ohm and H is the magnitude of the gain from the source EMF to the tank (half the
  LNA's gain as defined above).
- Input P1dB and IIP3, as amplitudes: ``1/A^2 = 1/A_lna^2 + G_lna^2/A_mix^2``,
  where A_lna is the LNA's own point at its input and A_mix the mixer's own
  point at the tank.
- Dynamic range in 20 MHz: IP1dB in low gain less the high-gain noise floor,
  -174 dBm/Hz + 73.0 dB + NF.
- Least high-gain CG: the LNA's gain over 5.15 to 5.85 GHz in 5 MHz steps,
  each frequency in the code that covers it (a boundary belongs to the higher
  band), plus the mixer's gain.

The mixer's gain is taken at 5.54 GHz, and it is held flat over the band for
the least gain, because the LO follows the RF and the IF stays at 40 MHz. The
quad's pole lies near 18 GHz, so the error is expected to be small against
the LNA's tuning, but it has not been simulated.

Block decks
-----------

The decks are plain ngspice decks in ``benches/model/``. The bench fills in
the corner's header and netlist, writes each deck into the run folder, runs
ngspice there and fails on a non-zero exit, an error line, a stopped
transient or a failed control statement. Every RF transient uses
trapezoidal integration at an 8 ps step and a relative tolerance of 1e-3.

=================== ============================================================ ========== ==========
deck                analysis                                                     CPU, tt    CPU, ss_hot
=================== ============================================================ ========== ==========
``lna_ac``          .ac of the analog channel, 5.15 to 5.85 GHz, 4 codes x 2     7.3 s      5.8 s
                    states, LO pins at bias, tank DC level from .op
``mixer_tran``      mixer, buffer and bias, driven at the tank from 500 ohm a    67.9 s     54.8 s
                    side at the tank's DC level, LO running, 10 levels, 277.5 ns
``mixer_noise``     .noise at 40 MHz, quad gates held static at each LO phase    0.9 s      0.6 s
``lna_noise``       .noise of the analog channel, 5.5 GHz, code 1, high gain     1.9 s      0.7 s
``lna_compression`` analog channel, LO static, 8 levels of 2.5 ns in each state  39.3 s     27.8 s
``channel_gain``    top ``dubalmix`` with the controller through d_cosim, mode   67.0 s     63.7 s
                    01, -50 dBm at 5.54 GHz in code 1, 100 ns
whole bench         ``signoff sim`` of the bench, with extraction                187 s      156 s
=================== ============================================================ ========== ==========

The CPU times are user plus system time of each ngspice run, printed by the
bench, and of the whole ``signoff sim`` from ``/usr/bin/time``. Both runs
shared the 8-core machine with other work (a load of 4 to 8), so they are
not the alone figures of the CPU table in the README.

The mixer's staircase holds each level for 27.5 ns, 2.5 ns to settle and one
IF period to read, and the first level (40 mV a side) is read from 5 to 30 ns,
after the LO starts. A level under about 20 mV a side read 0.2 dB apart from
window to window, because the LO's leakage at the IF lies off the window's
bins, so the small-signal gain is read at 40 mV. The LNA's staircase holds each
level 2.5 ns and reads the last 1.5 ns over whole RF periods. A 4 ns level
read the same tank amplitude in its early and late halves within 0.01 dB.
Levels run from -40 to -5 dBm in high gain and from -30 to +5 dBm in low gain.

Each block's IIP3 comes from the cubic coefficient of its compression: the
gain ratio to the smallest level is fitted as ``c + k A^2 + m A^4`` over the
levels within 1.5 dB of small signal, and the intercept amplitude is the
square root of the magnitude of c/k, which is that of 4/3 a1/a3. No two-tone run is made. The LNA
compresses as a clip of the tank swing (about 0.9 V a side in both states),
so its IIP3 from this fit is only a rough figure, but the channel's intercept
is set by the mixer, whose share is larger by about 14 dB in high gain.

Noise estimate
~~~~~~~~~~~~~~

ngspice has no periodic noise analysis, so the mixer's noise is an estimate.
The ``mixer_noise`` deck holds the quad's gates at the LO bias plus and minus
the LO's peak at the gates (read from the ``mixer_tran`` run), takes the
differential output noise at 40 MHz with the tank nodes terminated in
noiseless 500 ohm, averages the two phases, and refers it to the tank by the
conversion gain. For white noise of the Gm side this gives the switching
mixer's figure, but the gate bias resistors of the Gm pair (2.6 kohm) are read
at 40 MHz, where the 125 fF coupling isolates the gates from the tank. At
5.5 GHz the tank shunts them. A scratch run at tt with a noise summary gave
those two resistors 69% of the mixer's output noise, so the model's NF (12.1
dB at tt) is pessimistic, and so is the dynamic range. The LNA's own noise
figure (``lna_nf_db``, the same deck as the noise bench) is not affected.

Results
-------

The model bench in the clean-clone CI run of commit 319b2fc (run C of the
README) gave the figures below at tt and ss_hot, and the datasheet gives all
four corners. Every figure but the transistor gain is the model's. The
noise figures and the dynamic range come from run F of the README (``make
model`` on commit 9bddb2a, the source's noise at 290 K).

=========================================== ====== ======
figure                                      tt     ss_hot
=========================================== ====== ======
LNA gain, high gain (dB)                    23.15  21.85
LNA gain, low gain (dB)                     12.86  11.65
mixer and buffer gain (dB)                  -4.81  -5.11
LNA NF (dB)                                 2.86   3.86
mixer noise at the tank, estimate (nV/rtHz) 34.5   40.0
CG, high gain (dB)                          18.34  16.74
CG, low gain (dB)                           8.05   6.54
NF, high gain, estimate (dB)                12.12  14.50
IP1dB, high gain (dBm)                      -21.98 -21.51
IP1dB, low gain (dBm)                       -11.66 -11.30
IIP3, high gain (dBm)                       -12.53 -12.10
IIP3, low gain (dBm)                        -2.12  -1.88
least CG, high gain (dB)                    17.98  16.08
frequency of the least CG (GHz)             5.495  5.320
dynamic range in 20 MHz (dB)                77.20  75.20
transistor CG, high gain (dB)               18.32  16.69
cg_error_db                                 0.02   0.05
=========================================== ====== ======

The transistor two-tone bench reads the low-gain IIP3 at -2.42 dBm at tt,
against the model's -2.12 dBm. The least gain lies at the top of code 2 at tt
and at the top of code 3 at ss_hot, as the slow passives predict.

Records
-------

``make sweeps`` runs the model bench at tt beside the transistor two-tone and
then ``python3 -m model.sweeps``, which writes three files into
``build/sweeps/`` from that run's ``model.json``:

- ``model_pout_pin.csv``: IF amplitude and output power into the 10 kohm
  load against input power in each state, through the LNA's and the mixer's
  measured curves in turn, with the small-signal line and a row at each 1 dB
  point.
- ``model_im3.csv``: the fundamental and the third-order product at the output
  against input power, from the cascaded IIP3 and the small-signal gain.
- ``model_noise_floor.csv``: the noise figure, the floor in 20 MHz and the
  dynamic range.

Planted fault
-------------

``tests/faults/lna_bank_bit1_cap_long.patch`` enters the bank's bit-1
capacitors 47.7 um long where 4.77 um is meant. Codes 2 and 3 then tune the
tank far under the band. Run by hand on a patched copy at tt, the model bench
read the least high-gain gain at 1.18 dB (5.495 GHz, code 2) against 17.98 dB
unpatched, so the ``model_least_gain`` row fails by 12.8 dB. The gain at
5.54 GHz in code 1 stays at 18.0 dB. Run C's faults check caught it.
