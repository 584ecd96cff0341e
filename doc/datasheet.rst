=========================================
schist-shaper charge readout front end
=========================================

1 Description
=============

schist-shaper is a single-channel charge readout front end on IHP SG13G2 for
a 10-bit SAR ADC on a gaseous-detector readout chip. It is built on 1.2 V
sg13_lv devices. A folded-cascode charge-sensitive amplifier (CSA) integrates
the detector charge on a cap_cmim feedback capacitor, discharged by an rhigh
resistor. A pole-zero network on a matched rhigh and cap_cmim pair cancels the
feedback pole and feeds the first shaper, which turns the single-ended CSA
output into a differential signal with one pole. A fully differential
bridged-T biquad with continuous-time common-mode feedback adds two poles, and
the ADC driver adds the fourth pole, a gain of 2 and the baseline of the
selected polarity. A beta-multiplier with start-up biases every block, and the
range and polarity pins switch kit resistors and capacitors through
transmission gates.

Every figure in this datasheet comes from ngspice simulations of the project's
testbenches with the CSA core taken from its extracted layout (capacitance
only, parallel fingers merged) and every other block from its schematic
(SPICE netlists with junction areas and estimated wire loads). The run that
made each figure is named with it. No figure comes from the real-number model.

2 Pins
======

The top cell ``channel`` has the pins below. Logic levels are vss and vdd.

====== ========= =============================================
Pin    Direction Function
====== ========= =============================================
in     input     detector input
outp   output    differential output to the SAR, positive side
outn   output    differential output to the SAR, negative side
range  input     0 selects range A, 1 selects range B
pol    input     0 for negative charge, 1 for positive charge
vdd    supply    1.14 V to 1.32 V
vss    ground
====== ========= =============================================

3 Modes
=======

The two modes of the specification are given in the table. The other two
combinations of range and pol work in the same way.

===== ======== =========== ======== ======== ================ =======
Range Charge   Sensitivity Peaking  Detector Output baseline  Pulse
===== ======== =========== ======== ======== ================ =======
A     negative 9.9 mV/fC   158 ns   18.5 pF  -0.42 vdd        rising
B     positive 1.98 mV/fC  297 ns   40 pF    +0.42 vdd        falling
===== ======== =========== ======== ======== ================ =======

The baseline is -0.504 V and +0.504 V at 1.2 V. It follows the supply, so that a
full-scale pulse stays inside the SAR window of plus and minus 0.6 V
differential at 1.32 V. Full scale is 100 fC in range A and 500 fC in range B.

The detector model used by every testbench is its capacitance, 70 ohm in
series and a step with 1 ns edges across a 1 pF injection capacitor counted
within that capacitance. Each output is loaded by 1 pF of SAR sampling
capacitance behind a CMOS sampling switch.

4 Characteristics
=================

The table gives every row of the specification at its worst corner. The
corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives), and the ENC rows also run each
corner at 85 C. Mismatch rows use 20 fixed-seed samples at tt. Every figure
comes from the run ``signoff run signoff/channel.toml`` on commit c37313c
(runs/channel-signoff.md), with the CSA core extracted, and the CSA loop
margin also from ``signoff run signoff/csa_core.toml`` on the same commit
(runs/csa_core-signoff.md). ENC is a .noise estimate from the output noise
density and the simulated pulse peak.

======================================== ================ ============ ===================== ============
Row                                      Limit            Worst        Where                 Status
======================================== ================ ============ ===================== ============
ENC, range A, 18.5 pF                    at most 800 e    959 e        fast_hot, 85 C        out of reach
ENC, range B, 40 pF                      at most 1300 e   1585 e       fast_hot, 85 C        out of reach
Peaking time, range A                    128 to 192 ns    132.5 ns     fast_hot              met
Peaking time, range B                    240 to 360 ns    243.5 ns     fast_hot              met
Undershoot, range A                      at most 2 %      0.91 %       fast_hot              met
Undershoot, range B                      at most 2 %      0.80 %       fast_hot              met
Undershoot, range A, mismatch            at most 2 %      0.74 %       tt                    met
Undershoot, range B, mismatch            at most 2 %      0.78 %       tt                    met
Nonlinearity, range A, to 100 fC         at most 1 %      0.54 %       slow_cold             met
Nonlinearity, range B, to 500 fC         at most 1 %      0.14 %       fast_hot              met
CSA loop phase margin, 0 and 40 pF       at least 55 deg  59.4 deg     slow_cold, B, 0 pF    met
First shaper phase margin                at least 45 deg  60.0 deg     fast_hot              met
Biquad phase margin                      at least 45 deg  106.3 deg    fast_hot              met
Driver phase margin, SAR load            at least 45 deg  54.0 deg     tt                    met
Bias start-up                            at least 1       1            every corner          met
Function, modes A and B                  2 modes          2            every corner          met
Power, 1.2 V, 27 C                       at most 4 mW     3.99 mW      tt                    met
Model against transistors, peak          at most 3 %      none         no model bench yet    open
Sensitivity, range A (stretch)           9 to 11 mV/fC    9.03 mV/fC   slow_cold             met
Sensitivity, range B (stretch)           1.8 to 2.2 mV/fC 1.794 mV/fC  slow_cold             missed
Baseline offset, mismatch (stretch)      -20 to 20 mV     -12.0 mV     tt, range B           met
======================================== ================ ============ ===================== ============

The rows below are the project's own, from the same run.

======================================== ================ ============ ===================== =======
Row                                      Limit            Worst        Where                 Status
======================================== ================ ============ ===================== =======
Pile-up, second peak, range B            at most 1 %      0.78 %       tt                    met
Full-scale pulses in the SAR window      4 combinations   4            every corner          met
Pole-zero copy against CSA reference     -5 to 5 mV       -2.9 mV      fast_hot              met
Supply current of the later stages       0.75 to 0.85 mA  0.842 mA     tt                    met
CSA core margin above saturation         at least 50 mV   55.2 mV      slow_cold             met
======================================== ================ ============ ===================== =======

Both ENC rows are out of reach by analysis within the power row. The input
pair, the detector resistance and Rf alone give 837 e (range A) and 1353 e
(range B) at fast_hot and 85 C at the design's tail and peaking times (``make
enc-floor``, runs/enc-floor.md), and the attempts to come closer are kept in
the ENC design note. Range-B sensitivity spans 1.794 mV/fC to 2.166 mV/fC,
because the charge gain follows cap_cmim, whose spread of plus and minus 10 %
is as wide as the row. The pile-up row injects two full-scale hits 2 us apart
in range B. The power takes 3.99 mW at tt, which leaves 8 uW to the row.

The ENC breakdown at fast_hot and 85 C, in electrons, is given below from the
same run. The shares add in quadrature.

================== ===================== ======================
Source             Range A               Range B
================== ===================== ======================
CSA core           821                   1171
  input pair       656                   1008
  booster          357                   334
  loads            240                   345
  sinks            239                   341
Detector 70 ohm    411                   607
CSA feedback       163                   448
CSA bias lines     89                    222
First shaper       177                   532
Biquad             107                   377
Driver             60                    265
Bias               20                    165
Reference filter   30                    92
Total              959                   1585
================== ===================== ======================

5 Corner crossings
==================

Each block's shortest bench and the pulse, linearity and pile-up benches were
run once at the crossings that the locked corners leave out (``make
crossings``, runs/crossings.md), with the CSA core extracted. Every loop keeps
its margin and the bias starts at each crossing. The misses are listed in
signoff/pending and summarised below.

========================= =====================================================
Crossing                  Missed rows (stretch rows left out)
========================= =====================================================
ss, wcs, 1.14 V, 85 C     peaking 193.5 ns (A), 363.1 ns (B); nonlinearity A
                          1.37 %; pile-up 13.3 %; margin 42.6 mV
ff, bcs, 1.32 V, -20 C    peaking 124.5 ns (A), 232.9 ns (B)
ff, bcs, 1.14 V, 85 C     nonlinearity 2.52 % (A), 6.05 % (B); pile-up 15.1 %
ss, bcs, 1.14 V, -20 C    nonlinearity A 1.17 %; pile-up 1.08 %; margin 49.6 mV
ff, wcs, 1.32 V, 85 C     pile-up 2.34 %
========================= =====================================================

At the first two crossings the rppd and cap_cmim product alone is 1.22 and
0.81 of nominal, so no untrimmed design holds the peaking window there. At
1.14 V and 85 C the drops of the constant-gm bias current across rppd grow
while the supply is low, so the CSA cascode node runs onto its floor and the
CSA loses swing.

6 Blocks
========

Each block is one SPICE subcircuit in ``ip/``. The table gives the topology of
each.

========== ==============================================================
Cell       Topology
========== ==============================================================
bias       beta-multiplier on rppd with start-up, 10 uA to each block,
           vcm divider, CSA references from unit currents through rppd
           (not from vdd), filtered by 5.25 Mohm and 96 pF
csa_bias   bias lines of csa_core and their filters near 30 kHz
csa_core   folded cascode, 5040/0.2 um PMOS input pair a side on a
           1.72 mA tail, 0.2 mA cascode branches, rppd sink degeneration,
           gain-boosted output cascode, NMOS follower inside the loop;
           drawn and extracted
csa        csa_core with Rf (rhigh) across Cf (cap_cmim), 3 Mohm and
           0.505 pF in range A, 0.86 Mohm and 2.525 pF in range B, and
           more compensation in range B
shaper1    pole-zero network (ratio 16 in range A, 8 in range B), fully
           differential two-stage amplifier with CMFB, one pole, and a
           two-stage follower for the pole-zero copy reference
biquad     fully differential bridged-T biquad with continuous-time CMFB,
           two real poles
driver     fully differential two-stage amplifier, gain 2, the last pole,
           baseline of 0.42 vdd set by pol
channel    top cell: the blocks and the mode inverters
========== ==============================================================

The supply current at tt is 2.41 mA in the CSA, 0.84 mA in shaper1, the
biquad and the driver together, and 73 uA in the bias cell.

7 Layout
========

csa_core is drawn by ``layout/csa_core.py`` from the kit's PCells. The input
pair is split into six rows of 6-finger units, interleaved ABBA over BAAB with
dummies at the row ends, so both devices share one centroid. The sinks, the
loads and the NMOS cascodes are interleaved in the same way. The cell is
328.3 um by 352.4 um. The csa_core configuration gives zero DRC errors in the
kit's decks and an LVS match, and its planted layout fault (one pair row's
n-well tied to vdd) is caught by LVS (runs/csa_core-signoff.md).

.. image:: plots/csa_core_layout.png
   :width: 60 %

8 Open items
============

The rows that are missed and the parts not built yet are listed in
``signoff/pending``. Both ENC rows are out of reach within the power row. The
real-number model is built and described in its design note, while its
command bench, its agreement row and its planted circuit fault are not built
yet.
The crossing misses above are listed. Supply rejection was measured once by
the design review (0.4 V/V at 1 kHz to 0.9 V/V at 1 MHz at tt) and is covered
by no row. The first-shaper and biquad outputs reach 0.30 V to 0.36 V a side at
the range-B full scale against the plan's budget of 0.31 V, while the pulses
stay inside the SAR window and the linearity rows are met.

Two records were added outside the sign-off, each naming the commit that made
it, with the CSA core extracted and every other block from its schematic. ENC against
detector capacitance at tt (``make enc-sweep``, runs/enc-sweep.md) is 837 e at
18.5 pF in range A and 1402 e at 40 pF in range B at 27 C. Under a 10 MS/s SAR
clock (``make sar-sampling``, runs/sar-sampling.md) the driver output kicks
back by 25 mV to 33 mV and the worst sample error is 6.4 to 11.2 LSB, except
in range B at slow_cold, where the SAR switch's own settling makes it
34.5 LSB. No row judges either record.

.. image:: plots/enc_vs_cdet.png
   :width: 60 %

.. image:: plots/sar_sampling.png
   :width: 60 %
