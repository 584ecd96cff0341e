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

The four combinations of range and pol at tt are given in the table, from
``make run`` on commit 649d2d8 with the CSA core extracted. That run was made
on the earlier circuit, before the CSA bias lines, shaper1 and the biquad were
changed (section 4), and has not been repeated. Range A with negative charge
and range B with positive charge are the two modes of the specification.
Sensitivity is the full-scale peak over its charge, and the baseline is the
differential output at rest.

===== ======== ======== ======== =========== ======== ========= =======
Range Charge   Detector Peak     Sensitivity Peaking  Baseline  Pulse
===== ======== ======== ======== =========== ======== ========= =======
A     -100 fC  18.5 pF  990.2 mV 9.902 mV/fC 159.7 ns -504.4 mV rising
A     +100 fC  18.5 pF  995.9 mV 9.959 mV/fC 159.7 ns +504.9 mV falling
B     -500 fC  40 pF    982.6 mV 1.965 mV/fC 294.9 ns -502.7 mV rising
B     +500 fC  40 pF    988.4 mV 1.977 mV/fC 294.0 ns +506.2 mV falling
===== ======== ======== ======== =========== ======== ========= =======

The baseline is 0.42 vdd either side of zero. It follows the supply, so that a
full-scale pulse stays inside the SAR window of plus and minus 0.6 V
differential at 1.32 V. At 1.14 V the baseline is 0.479 V, and the full-scale
pulse of range B with positive charge keeps 15.0 mV inside the window at
fast_hot_low (sign-off run on commit a65cc85, CSA core extracted), the least
of the four locked corners (design review, case H1). Full scale is 100 fC in range A and 500 fC in range B.

The detector model used by every testbench is its capacitance, 70 ohm in
series and a step with 1 ns edges across a 1 pF injection capacitor counted
within that capacitance. Each output is loaded by 1 pF of SAR sampling
capacitance behind a CMOS sampling switch.

The full-scale pulses of the four combinations at tt are shown below (``make
run`` on commit 649d2d8, the earlier circuit, CSA core extracted).

.. image:: plots/pulses_tt.png
   :width: 60 %

4 Characteristics
=================

The table gives every row of the specification at its worst corner. The
corners are tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives),
fast_hot (ff, 1.32 V, 85 C, bcs passives) and fast_hot_low (ff, 1.14 V, 85 C,
bcs passives), and the ENC rows also run each corner at 85 C. Mismatch rows
use 20 fixed-seed samples at tt. Every figure comes from the run ``signoff run
signoff/channel.toml`` on commit a65cc85 in the work tree (runs/channel-signoff.md),
and the CSA loop margin also from ``signoff run signoff/csa_core.toml`` on commit
1ee0629 (runs/csa_core-signoff.md), whose core and layout are unchanged. The
other records that this datasheet names (modes, pulses, ENC sweep, pre_layout
bound, floor, pile-up, supply, SAR sampling and crossings) were made on earlier
commits, before the CSA bias lines, shaper1 and the biquad were changed, and
have not been rerun, so they describe the earlier circuit. In the Source column, extracted CSA means the CSA
core from its extracted layout and every other block from its schematic,
extracted means csa_core alone from its layout, and model, extracted CSA means
the real-number model against the former. ENC is a .noise estimate from the
output noise density and the simulated pulse peak, and its bound is the same
run with the kit's gate-to-contact estimate put back (section 4.1).

=================================== ================ ============ ================== ==================== ==================================
Row                                 Limit            Worst        Where              Source               Status
=================================== ================ ============ ================== ==================== ==================================
ENC, range A, 18.5 pF               at most 800 e    1025.5 e     fast_hot_low, 85 C extracted CSA        missed
ENC, range B, 40 pF                 at most 1300 e   1647.7 e     fast_hot_low, 85 C extracted CSA        missed
Peaking time, range A               128 to 192 ns    190.4 ns     slow_cold          extracted CSA        missed at crossings (section 7)
Peaking time, range B               240 to 360 ns    243.0 ns     fast_hot           extracted CSA        missed at crossings (section 7)
Undershoot, range A                 at most 2 %      0.98 %       fast_hot_low       extracted CSA        met
Undershoot, range B                 at most 2 %      0.93 %       fast_hot_low       extracted CSA        met
Undershoot, range A, mismatch       at most 2 %      0.72 %       tt                 extracted CSA        met
Undershoot, range B, mismatch       at most 2 %      0.79 %       tt                 extracted CSA        met
Nonlinearity, range A, to 100 fC    at most 1 %      0.87 %       fast_hot_low       extracted CSA        met
Nonlinearity, range B, to 500 fC    at most 1 %      0.26 %       fast_hot_low       extracted CSA        met
CSA loop phase margin, 0 and 40 pF  at least 55 deg  61.9 deg     slow_cold, B, 0 pF extracted            met
First shaper phase margin           at least 45 deg  57.9 deg     fast_hot_low       extracted CSA        met
Biquad phase margin                 at least 45 deg  105.4 deg    fast_hot_low       extracted CSA        met
Driver phase margin, SAR load       at least 45 deg  51.8 deg     fast_hot_low       extracted CSA        met
Bias start-up                       at least 1       1            every corner       extracted CSA        met
Function, modes A and B             2 modes          2            every corner       extracted CSA        met
Power, 1.2 V, 27 C, every mode      at most 4 mW     3.919 mW     tt, A, pol 1       extracted CSA        met
Model against transistors, peak     at most 3 %      1.32 %       fast_hot_low       model, extracted CSA met
Sensitivity, range A (stretch)      9 to 11 mV/fC    9.00 mV/fC   slow_cold          extracted CSA        missed
Sensitivity, range B (stretch)      1.8 to 2.2 mV/fC 2.186 mV/fC  fast_hot           extracted CSA        met
Baseline offset, mismatch (stretch) -20 to 20 mV     -13.1 mV     tt, pol 1          extracted CSA        met
=================================== ================ ============ ================== ==================== ==================================

The rows below are the project's own, from the same run and with the same
source.

==================================== ================ ========= ====================== ============= ======
Row                                  Limit            Worst     Where                  Source        Status
==================================== ================ ========= ====================== ============= ======
Pile-up, second peak, range B        at most 1 %      0.82 %    tt                     extracted CSA met
Full-scale pulses in the SAR window  4 combinations   4         every corner           extracted CSA met
Pole-zero copy against CSA reference -5 to 5 mV       -3.1 mV   fast_hot               extracted CSA met
Supply current of the later stages   0.75 to 0.85 mA  0.835 mA  tt                     extracted CSA met
CSA core margin above saturation     at least 50 mV   54.9 mV   fast_hot_low, pol 1    extracted CSA met
Supply to differential output        at most 0.1 V/V  0.909 V/V slow_cold              extracted CSA missed
ENC ceiling, range A                 at most 1036.2 e 1025.5 e  fast_hot_low, 85 C     extracted CSA met
ENC ceiling, range B                 at most 1689.3 e 1647.7 e  fast_hot_low, 85 C     extracted CSA met
Operating point, 14 chain benches    at most 1 mV     0.0005 mV every corner           extracted CSA met
==================================== ================ ========= ====================== ============= ======

Every row outside ENC and the supply is met at the four locked corners, and
both peaking windows are missed at corner crossings that the specification's
ranges allow (section 7). At fast_hot_low the CSA used to run out of swing,
because the drops of its constant-gm bias current across rppd grow while the
supply is lowest. The folding-node and load-mirror drops are now clamped where
the thresholds fall, and shaper1 idles about 50 mV under vcm so that the later
stages keep their swing at 1.14 V (design notes on the CSA swing and on the
later-stage swing). The baseline still follows the supply, so the least SAR
window margin is 15.0 mV, range B with positive charge at fast_hot_low.

The power is given below in mW for each combination of range and pol at tt.

======= =============== ===============
Range   Negative charge Positive charge
======= =============== ===============
A       3.884           3.919
B       3.877           3.917
======= =============== ===============

Positive charge draws 35 uW more, because the CSA output idles 0.1 V higher
and the follower sink carries more current through its output conductance.
The row was cut by 75 uW in the worst combination from the folding sinks, the
unused reference tap and the cascode-bias replica, while the input pair's
tail and the later stages kept their currents (design note on power in both
polarities).

Range-A sensitivity is 8.999 mV/fC at slow_cold, 0.001 mV/fC under its
stretch limit, because the charge gain follows cap_cmim, whose spread of plus
and minus 10 % is as wide as the row, and the merged extraction keeps the
input pair's whole gate-drain capacitance. Range-B sensitivity is 1.816 to
2.186 mV/fC, inside its stretch row. The supply row is the project's own, because 10 mV of supply
ripple must move the output by under one LSB (1.17 mV) of the SAR, and it is
missed at every corner (section 6). The operating-point row compares the
first point of every transient of each chain bench with an operating-point
run of the same deck on the CSA input and output and both channel outputs,
with the simulator's fallback transient switched off, so that a failed
operating point fails the row in place of giving wrong figures.

4.1 Noise
---------

Both ENC rows are missed. The table gives ENC at 85 C, where both rows are
worst, at every corner, and the bound of the same circuit with
``pre_layout=1`` on every extracted MOS, both from ``make prelayout-bound``
(runs/prelayout-bound.md, commit 649d2d8), with the floor of the input pair,
its sinks and loads, the detector resistance and Rf at the corner's own
currents (``make enc-floor``, runs/enc-floor.md, commit 9ed72c2). Both records
were made on the earlier circuit (section 4) and have not been rerun. The
sign-off run on commit a65cc85 gives 1025.5 e and 1647.7 e at fast_hot_low
and 85 C in place of the 1026 e and 1673 e below. The figures are in e.

============ ======== ======== ======== ======== ======== ========
Corner       A        A bound  A floor  B        B bound  B floor
============ ======== ======== ======== ======== ======== ========
tt           966      1045     761      1607     1664     1250
slow_cold    939      1015     739      1603     1658     1226
fast_hot     1004     1086     787      1618     1678     1295
fast_hot_low 1026     1110     794      1673     1735     1307
============ ======== ======== ======== ======== ======== ========

The sign-off writes ``pre_layout=0`` on every extracted MOS, which removes the
kit's gate-to-contact estimate, and Magic's capacitance extraction does not
add that coupling back, so the true figure lies between the two columns. The
floor is under 800 e at every point in range A and under 1300 e at every
point but fast_hot_low and 85 C in range B, so neither row is shown out of
reach. The room it leaves is small (95 e in range A at fast_hot_low and 85 C),
and the booster alone gives 445 e there. The attempts are kept in the ENC
design note.

The ENC breakdown at fast_hot_low and 85 C, in electrons, is given below from
the sign-off run on commit 1ee0629, on the earlier circuit (section 4); the
breakdown of the run on commit a65cc85 is not recorded. The shares add in
quadrature.

================== ===================== ======================
Source             Range A               Range B
================== ===================== ======================
CSA core           897                   1267
  input pair       686                   1057
  booster          445                   451
  loads            260                   369
  sinks            259                   370
Detector 70 ohm    401                   602
CSA feedback       165                   449
CSA bias lines     110                   291
First shaper       184                   541
Biquad             113                   386
Driver             63                    271
Bias               23                    174
Reference filter   31                    93
Total              1026                  1673
================== ===================== ======================

ENC against detector capacitance at tt is shown below (``make enc-sweep``,
runs/enc-sweep.md, commit 649d2d8, the earlier circuit of section 4, CSA
core extracted). It is 878 e at 18.5 pF in range A and 1431 e at
40 pF in range B at 27 C.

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
output. The model's noise is the CSA's alone, with the later stages' noise
left out, so its ENC is 5 % to 13 % under the transistors' (design review,
cases G8 and H4) and it is no estimate of the channel's ENC. The model then
runs a full-scale hit, and its peak is compared with the transistors'
full-scale pulse. The table gives the figures of the run
``signoff run signoff/channel.toml`` on commit 1ee0629, before the CSA bias
lines and the later stages kept their swing at fast_hot_low. The run on commit
a65cc85 gives a worst peak error of 1.32 %, at fast_hot_low.

============ ====== ============ ============ =========== =========== ==========
Corner       Range  Peak,        Peak, model  Peaking,    Peaking,    Peak error
                    transistors               transistors model
============ ====== ============ ============ =========== =========== ==========
tt           A      990.2 mV     997.4 mV     159.7 ns    158.4 ns    0.72 %
tt           B      988.3 mV     985.7 mV     294.0 ns    293.3 ns    0.27 %
slow_cold    A      895.7 mV     904.5 mV     188.4 ns    186.8 ns    0.98 %
slow_cold    B      896.5 mV     888.7 mV     354.0 ns    358.4 ns    0.86 %
fast_hot     A      1070.4 mV    1070.7 mV    136.7 ns    135.1 ns    0.03 %
fast_hot     B      1081.2 mV    1080.5 mV    245.7 ns    242.4 ns    0.07 %
fast_hot_low A      976.2 mV     1033.2 mV    142.7 ns    138.0 ns    5.84 %
fast_hot_low B      901.5 mV     1055.1 mV    256.5 ns    247.5 ns    17.04 %
============ ====== ============ ============ =========== =========== ==========

The model's small-signal peak lies within 0.05 % of the one that the ac
transfer gives, so the error at the first three corners is mostly the
transistors' compression at full scale, at most 1 %. At fast_hot_low the CSA
of that earlier circuit ran out of swing, and the model, which is linear up
to the CSA's clip levels, did not follow the compressed pulse. With the
clamped CSA bias lines and the later-stage swing of commit a65cc85 the row
holds at every locked corner, 0.34 % to 1.32 % (section 4). The planted
fault of the driver's tail (9 units in place of 18) is caught in the same
sign-off run; in the run on commit 99e73b5 it moved the peak error to 24.6 %
to 33.1 %.

The records below come from the model alone, with the parameters that the
model bench fitted at tt in a sign-off run on commit 649d2d8 (``make
linearity-sweep`` and ``make pileup`` on that commit with PARAMS_DIR set to
that run's model folder), on the earlier circuit of section 4. Its linearity
sweep (runs/linearity-sweep.md) runs 75 hits from 3 % to 250 % of full scale
in each range. The model is linear to within 0.001 % of full scale up to full
scale, at 9.97 mV/fC in range A and 1.971 mV/fC in range B, and leaves its
line by 1 % at 237 fC (range A) and 1250 fC (range B), where the CSA clips.

.. image:: plots/model_linearity.png
   :width: 60 %

The pile-up record (runs/pileup.md) injects Poisson hits at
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
differential output (``make supply``, runs/supply.md, commit 84f37ee, CSA
core extracted). That record was made on the earlier circuit of section 4,
before attempt 5 of the design note on supply rejection went into csa_bias,
and has not been rerun. The sign-off run on commit a65cc85 judges the same
figures by the supply row at every corner and gives 0.909 V/V at worst, at
slow_cold.

============ ============ ============ ============ ============
Corner       A, 1 kHz     A, 1 MHz     B, 1 kHz     B, 1 MHz
============ ============ ============ ============ ============
tt           0.420        0.393        0.488        0.766
slow_cold    0.425        0.768        0.477        0.528
fast_hot     0.412        0.472        0.495        0.956
fast_hot_low 0.410        0.475        0.494        1.081
============ ============ ============ ============ ============

The driver's baseline string is switched between vdd and vss, so the
baseline moves by 0.43 V/V at every frequency. At 1 MHz the CSA core with its
bias lines (0.22 V/V to 0.72 V/V), the first shaper's copy follower (up to
0.34 V/V) and the mode line rb (up to 0.36 V/V) add paths that partly cancel.
The range-B figure at 1 MHz at tt rose from 0.58 V/V (commit b35b52e) to
0.61 V/V with the power cut on the former merge (``signoff sim`` on commit
1c0a095) and to 0.77 V/V once the merged extraction kept the input pair's
whole gate-drain capacitance. Six attempts are recorded in the design note
on supply rejection. Attempt 5, a larger filter on the CSA tail's gate line,
is in csa_bias (commit 4751f05), and the row is still missed at every
corner.

Under a 10 MS/s SAR clock (``make sar-sampling``, runs/sar-sampling.md, commit
649d2d8, the earlier circuit of section 4, CSA core extracted) the driver
output kicks back by 25 mV to 32 mV and the worst sample error is 6.4 to 12.7
LSB, except in range B at slow_cold, where the SAR switch's own settling makes
it 35.1 LSB. No row judges this record.

.. image:: plots/sar_sampling.png
   :width: 60 %

7 Corner crossings
==================

Each block's shortest bench and the pulse, linearity and pile-up benches were
run once at the crossings that the locked corners leave out (``make
crossings``, runs/crossings.md, commit 649d2d8), with the CSA core extracted.
That record was made on the earlier circuit of section 4 and has not been
rerun. The saturation margin, linearity and pile-up benches were run again at
the same crossings on commit 1344546, with the clamped CSA bias lines but
before the change of shaper1 and the biquad (design note on the CSA swing at
ff, 1.14 V and 85 C, section 6). Every loop keeps its margin, the bias starts
and every operating-point row holds at each crossing of runs/crossings.md.
The misses are listed in signoff/pending and summarised below with the
commit of each run. The crossing ff, bcs, 1.14 V, 85 C is now the locked
corner fast_hot_low, where the sign-off run on commit a65cc85 meets both
nonlinearity rows and the saturation margin (section 4); the sign-off judges
pile-up at tt alone.

========================= =====================================================
Crossing                  Missed rows (stretch rows left out)
========================= =====================================================
ss, wcs, 1.14 V, 85 C     peaking 198.1 ns (A), 365.7 ns (B) on 649d2d8;
                          pile-up 7.53 % on 1344546
ff, bcs, 1.32 V, -20 C    peaking 234.4 ns (B), with 128.2 ns (A) 0.2 ns
                          inside its window, on 649d2d8
ff, wcs, 1.14 V, 85 C     peaking (A) misses its window narrowly, and
                          peaking (B) holds; this crossing is not in ``make
                          crossings``, and no figure of it is recorded
ff, bcs, 1.14 V, 85 C     pile-up 3.40 % on 1344546
ss, bcs, 1.14 V, -20 C    pile-up 1.08 % on 1344546
========================= =====================================================

At ss, wcs, 1.14 V, 85 C and ff, bcs, 1.32 V, -20 C the rppd and cap_cmim
product alone is 1.22 and 0.81 of nominal, so no untrimmed design holds the
peaking window there. ff devices with wcs passives hold range A at 187.95 ns
at 1.32 V (runs/crossings.md), so at 1.14 V the wcs rppd and cap_cmim set
most of the delay and the low supply adds the rest. At ss, wcs, 1.14 V, 85 C
the second of two full-scale range-B hits starts on what is left of the
first, because the CSA cascode node idles 148 mV above its floor with
positive charge (design note on the CSA swing at ff, 1.14 V and 85 C). The
crossing ff, wcs, 1.32 V, 85 C misses no row: its pile-up, 2.68 % on 649d2d8,
is 0.39 % on 1344546, and its other rows hold on 649d2d8.

8 Blocks
========

Each block is one SPICE subcircuit in ``ip/``. The table gives the topology of
each.

========== ==============================================================
Cell       Topology
========== ==============================================================
bias       beta-multiplier on rppd with start-up, 10 uA to each block,
           vcm divider, CSA references from unit currents through rppd
           (not from vdd), the tap of the unused polarity switched off,
           filtered by 5.25 Mohm and 96 pF
csa_bias   bias lines of csa_core and their filters near 30 kHz
csa_core   folded cascode, 5040/0.2 um PMOS input pair a side on a
           1.76 mA tail, 0.15 mA cascode branches (0.165 mA for positive
           charge), rppd sink degeneration,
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

The supply current at tt is 3.24 mA in range A with negative charge
(3.884 mW), of which 0.835 mA goes to shaper1, the biquad and the driver
together (sign-off run on commit a65cc85).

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

The rows that are missed are listed in ``signoff/pending`` with their figures.
Both ENC rows are missed, and the floor record does not show them out of
reach. Both nonlinearity rows and the model's agreement are met at every
locked corner (section 4). The supply row is missed at every corner after six
attempts. The baseline that does not follow the supply is not built yet
(section 3), and it stands in signoff/pending. Of the planted circuit faults,
the driver's tail fault is caught by the sign-off run on commit a65cc85, and
the polarity decode fault cannot be shown, because the circuit it makes has no
operating point, which the function bench's guard stops as an error. A third
circuit fault, the switch of the negative-charge reference tap gated from pn
in place of pp, fails the typical function row (1 mode of 2 at tt). The
extraction leaves out the kit's gate-to-contact coupling, which is a tool row
with the bound of section 4.1 standing in. The crossing misses of section 7,
both peaking windows among them, are listed. On the earlier circuit the
first-shaper and biquad outputs reached 0.30 V to 0.36 V a side at the range-B
full scale against the plan's budget of 0.31 V; on commit a65cc85 the pulses
stay inside the SAR window (section 4).
