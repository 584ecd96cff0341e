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


Every figure of the circuit comes from ngspice simulations of the project's
testbenches with the CSA core taken from its extracted layout (capacitance
only, parallel fingers merged) and every other block from its schematic
(SPICE netlists with junction areas and estimated wire loads). The figures of
section 5 that come from the real-number model say so. The run that made each
figure is named with it.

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

The full-scale pulses of the four combinations at tt are shown below (``make
run`` on commit ed755aa, whose circuits are those of the sign-off run, CSA
core extracted).

.. image:: plots/pulses_tt.png
   :width: 60 %

4 Characteristics
=================

The table gives every row of the specification at its worst corner. The
corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives), and the ENC rows also run each
corner at 85 C. Mismatch rows use 20 fixed-seed samples at tt. Every figure
comes from the run ``signoff run signoff/channel.toml`` on commit 99e73b5
(runs/channel-signoff.md), and the CSA loop margin also from ``signoff run
signoff/csa_core.toml`` on the same commit (runs/csa_core-signoff.md). In the
Source column, extracted CSA means the CSA core from its extracted layout and
every other block from its schematic, extracted means csa_core alone from
its layout, and model, extracted CSA means the real-number model against the
former. ENC is a .noise estimate from the output noise density and the
simulated pulse peak.

=================================== ================ =========== ================== ==================== ============
Row                                 Limit            Worst       Where              Source               Status
=================================== ================ =========== ================== ==================== ============
ENC, range A, 18.5 pF               at most 800 e    959 e       fast_hot, 85 C     extracted CSA        out of reach
ENC, range B, 40 pF                 at most 1300 e   1585 e      fast_hot, 85 C     extracted CSA        out of reach
Peaking time, range A               128 to 192 ns    132.5 ns    fast_hot           extracted CSA        met
Peaking time, range B               240 to 360 ns    243.5 ns    fast_hot           extracted CSA        met
Undershoot, range A                 at most 2 %      0.91 %      fast_hot           extracted CSA        met
Undershoot, range B                 at most 2 %      0.80 %      fast_hot           extracted CSA        met
Undershoot, range A, mismatch       at most 2 %      0.74 %      tt                 extracted CSA        met
Undershoot, range B, mismatch       at most 2 %      0.78 %      tt                 extracted CSA        met
Nonlinearity, range A, to 100 fC    at most 1 %      0.54 %      slow_cold          extracted CSA        met
Nonlinearity, range B, to 500 fC    at most 1 %      0.14 %      fast_hot           extracted CSA        met
CSA loop phase margin, 0 and 40 pF  at least 55 deg  59.4 deg    slow_cold, B, 0 pF extracted            met
First shaper phase margin           at least 45 deg  60.0 deg    fast_hot           extracted CSA        met
Biquad phase margin                 at least 45 deg  106.3 deg   fast_hot           extracted CSA        met
Driver phase margin, SAR load       at least 45 deg  54.0 deg    tt                 extracted CSA        met
Bias start-up                       at least 1       1           every corner       extracted CSA        met
Function, modes A and B             2 modes          2           every corner       extracted CSA        met
Power, 1.2 V, 27 C                  at most 4 mW     3.99 mW     tt                 extracted CSA        met
Model against transistors, peak     at most 3 %      1.44 %      slow_cold, A       model, extracted CSA met
Sensitivity, range A (stretch)      9 to 11 mV/fC    9.03 mV/fC  slow_cold          extracted CSA        met
Sensitivity, range B (stretch)      1.8 to 2.2 mV/fC 1.794 mV/fC slow_cold          extracted CSA        missed
Baseline offset, mismatch (stretch) -20 to 20 mV     -12.0 mV    tt, range B        extracted CSA        met
=================================== ================ =========== ================== ==================== ============

The rows below are the project's own, from the same run and with the same
source.

==================================== =============== ========= =================== ============= ======
Row                                  Limit           Worst     Where               Source        Status
==================================== =============== ========= =================== ============= ======
Pile-up, second peak, range B        at most 1 %     0.78 %    tt                  extracted CSA met
Full-scale pulses in the SAR window  4 combinations  4         every corner        extracted CSA met
Pole-zero copy against CSA reference -5 to 5 mV      -2.9 mV   fast_hot            extracted CSA met
Supply current of the later stages   0.75 to 0.85 mA 0.842 mA  tt                  extracted CSA met
CSA core margin above saturation     at least 50 mV  55.2 mV   slow_cold           extracted CSA met
Supply to differential output        at most 0.1 V/V 0.723 V/V slow_cold, A, 1 MHz extracted CSA missed
==================================== =============== ========= =================== ============= ======

Both ENC rows are out of reach by analysis within the power row. The input
pair, the detector resistance and Rf alone give 837 e (range A) and 1353 e
(range B) at fast_hot and 85 C at the design's tail and peaking times (``make
enc-floor``, runs/enc-floor.md), and the attempts to come closer are kept in
the ENC design note. Range-B sensitivity spans 1.794 mV/fC to 2.166 mV/fC,
because the charge gain follows cap_cmim, whose spread of plus and minus 10 %
is as wide as the row. The pile-up row injects two full-scale hits 2 us apart
in range B. The power takes 3.99 mW at tt, which leaves 8 uW to the row. The
supply row is the project's own, because 10 mV of supply ripple must move the
output by under one LSB (1.17 mV) of the SAR, and it is missed at every corner
(section 6).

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

ENC against detector capacitance at tt is shown below (``make enc-sweep``,
runs/enc-sweep.md, commit cdab3d3, CSA core extracted). It is 837 e at
18.5 pF in range A and 1402 e at 40 pF in range B at 27 C.

.. image:: plots/enc_vs_cdet.png
   :width: 60 %

5 Real-number model
===================

The real-number model (``model/channel_model.sv``) describes the CSA, the
pole-zero network, the first shaper, the biquad and the driver as their
transfer functions on real signals, one SystemVerilog module a block, with the
CSA's own clip levels and seeded white series and parallel noise. It runs
under Icarus Verilog, and its equations and limits are given in the model's
design note. Except for the CSA clip, the model is linear, so it shows no slew
or swing limit of the later stages.

The model bench of the sign-off fits the model at each corner. It simulates
the channel in both modes with the CSA core extracted and takes the gains and
poles from ac runs up to each block's output, the CSA clip levels from a dc
sweep of its swing and the noise densities from a .noise run of the CSA
output. The model then runs a full-scale hit, and its peak is compared with
the transistors' full-scale pulse. The table gives the figures of the run
``signoff run signoff/channel.toml`` on commit 99e73b5.

=========== ====== ============ ============ =========== =========== ==========
Corner      Range  Peak,        Peak, model  Peaking,    Peaking,    Peak error
                   transistors               transistors model
=========== ====== ============ ============ =========== =========== ==========
tt          A      1002.5 mV    1014.6 mV    155.6 ns    153.8 ns    1.20 %
tt          B      988.5 mV     985.7 mV     292.3 ns    291.7 ns    0.28 %
slow_cold   A      902.1 mV     915.1 mV     184.5 ns    182.4 ns    1.44 %
slow_cold   B      896.4 mV     888.5 mV     352.3 ns    356.9 ns    0.88 %
fast_hot    A      1090.5 mV    1098.0 mV    132.5 ns    130.4 ns    0.68 %
fast_hot    B      1081.9 mV    1080.6 mV    243.5 ns    240.6 ns    0.12 %
=========== ====== ============ ============ =========== =========== ==========

The model's small-signal peak lies within 0.05 % of the one that the ac
transfer gives, so most of the error in range A is the transistors'
compression at full scale, about 1.4 %. The planted fault of the driver's
tail (9 units in place of 18) moves the peak error to 24.6 % to 33.1 %, and
the sign-off catches it by this row.

The records below come from the model alone, with the parameters that the
model bench fitted at tt on commit 99e73b5. Its linearity sweep (``make
linearity-sweep``, runs/linearity-sweep.md) runs 75 hits from 3 % to 250 % of
full scale in each range. The model is linear to within 0.001 % of full scale
up to full scale, at 10.15 mV/fC in range A and 1.971 mV/fC in range B, and
leaves its line by 1 % at 237 fC (range A) and 1250 fC (range B), where the
CSA clips.

.. image:: plots/model_linearity.png
   :width: 60 %

The pile-up record (``make pileup``, runs/pileup.md) injects Poisson hits at
50 kHz in range B for 10 ms, seed 1, with charges uniform from 5 % to 100 %
of full scale and both noise sources on. The table gives its figures.

============================================== ==========
Figure                                         Value
============================================== ==========
Hits                                           514
Mean rate                                      51.4 kHz
Amplitude error, rms                           6.2 % FS
Amplitude error, worst                         71.6 % FS
Hits with an error above 1 % of full scale     5.8 %
CSA clip events                                0
============================================== ==========

The error of each hit is taken at its own expected peak time against an
isolated hit of the same charge, so a hit that lands on the tail or the peak
of an earlier one counts in full. The CSA does not clip at this rate.

.. image:: plots/model_pileup.png
   :width: 60 %

6 Supply rejection and SAR sampling
===================================

The supply rejection of the channel is given below in V/V from vdd to the
differential output (``make supply``, runs/supply.md, commit b35b52e, CSA core
extracted). The same figures are judged by the supply row in the sign-off
run.

=========== ============ ============ ============ ============
Corner      A, 1 kHz     A, 1 MHz     B, 1 kHz     B, 1 MHz
=========== ============ ============ ============ ============
tt          0.420        0.424        0.487        0.581
slow_cold   0.425        0.723        0.477        0.410
fast_hot    0.412        0.400        0.494        0.699
=========== ============ ============ ============ ============

The driver's baseline string is switched between vdd and vss, so the
baseline moves by 0.43 V/V at every frequency. At 1 MHz the CSA core with its
bias lines (0.20 V/V to 0.44 V/V), the first shaper's copy follower and the
mode line rb add paths that partly cancel. Three attempts are recorded in
the design note on supply rejection, and none was taken. The one that
brought tt to 0.318 V/V also lowered the full-scale peaks at tt by 2.5 %
(range A) and 1.1 % (range B), which by estimate takes the range-A
sensitivity at slow_cold under its stretch limit.

Under a 10 MS/s SAR clock (``make sar-sampling``, runs/sar-sampling.md, commit
f2a599d, CSA core extracted) the driver output kicks back by 25 mV to 33 mV
and the worst sample error is 6.4 to 11.2 LSB, except in range B at
slow_cold, where the SAR switch's own settling makes it 34.5 LSB. No row
judges this record.

.. image:: plots/sar_sampling.png
   :width: 60 %

7 Corner crossings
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

8 Blocks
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

9 Layout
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

10 Open items
=============

The rows that are missed are listed in ``signoff/pending``. Both ENC rows are
out of reach within the power row. The supply row is missed at every corner
after three attempts. The crossing misses of section 7 are listed. The
first-shaper and biquad outputs reach 0.30 V to 0.36 V a side at the range-B
full scale against the plan's budget of 0.31 V, while the pulses stay inside
the SAR window and the linearity rows are met.
