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

Every figure in this datasheet comes from the schematic (SPICE netlists of
the blocks with junction areas and estimated wire loads), simulated in ngspice
by the project's testbenches. No layout has been extracted yet.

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
comes from the schematic in the run ``signoff run signoff/channel.toml`` on
commit 9e31a76 (runs/channel-signoff.md). ENC is a .noise estimate from the
output noise density and the simulated pulse peak.

======================================== ================ ============ ===================== =======
Row                                      Limit            Worst        Where                 Status
======================================== ================ ============ ===================== =======
ENC, range A, 18.5 pF                    at most 800 e    1084 e       fast_hot, 85 C        missed
ENC, range B, 40 pF                      at most 1300 e   1863 e       slow_cold, 85 C       missed
Peaking time, range A                    128 to 192 ns    187.8 ns     slow_cold             met
Peaking time, range B                    240 to 360 ns    244.5 ns     fast_hot              met
Undershoot, range A                      at most 2 %      0.82 %       fast_hot              met
Undershoot, range B                      at most 2 %      0.81 %       fast_hot              met
Undershoot, range A, mismatch            at most 2 %      0.64 %       tt                    met
Undershoot, range B, mismatch            at most 2 %      0.77 %       tt                    met
Nonlinearity, range A, to 100 fC         at most 1 %      0.26 %       fast_hot              met
Nonlinearity, range B, to 500 fC         at most 1 %      0.20 %       slow_cold             met
CSA loop phase margin, 0 and 40 pF       at least 55 deg  64.7 deg     slow_cold, B, 0 pF    met
First shaper phase margin                at least 45 deg  81.3 deg     fast_hot              met
Biquad phase margin                      at least 45 deg  103.0 deg    fast_hot              met
Driver phase margin, SAR load            at least 45 deg  49.1 deg     tt                    met
Bias start-up                            at least 1       1            every corner          met
Function, modes A and B                  2 modes          2            every corner          met
Power, 1.2 V, 27 C                       at most 4 mW     3.35 mW      tt                    met
Model against transistors, peak          at most 3 %      none         model not built       open
Sensitivity, range A (stretch)           9 to 11 mV/fC    9.11 mV/fC   slow_cold             met
Sensitivity, range B (stretch)           1.8 to 2.2 mV/fC 1.755 mV/fC  slow_cold             missed
Baseline offset, mismatch (stretch)      -20 to 20 mV     -41.6 mV     tt, range B           missed
Pile-up, second peak, range B            at most 1 %      0.73 %       tt                    met
======================================== ================ ============ ===================== =======

The pile-up row is the project's own. It injects two full-scale hits 2 us
apart in range B. The baseline offset row runs both ranges, and range B with
negative charge carries about 27 mV of offset from the follower of the
pole-zero copy network.

The ENC breakdown of the worst corners, in electrons, is given below. The
shares add in quadrature.

================== ===================== ======================
Source             Range A, fast_hot     Range B, slow_cold
                   85 C                  85 C
================== ===================== ======================
CSA core           967                   1484
Detector 70 ohm    408                   487
CSA feedback       157                   507
First shaper       190                   648
Biquad             120                   500
Driver             67                    322
Reference filter   30                    77
Total              1084                  1863
================== ===================== ======================

5 Blocks
========

Each block is one SPICE subcircuit in ``ip/``. The table gives the topology of
each.

========== ==============================================================
Cell       Topology
========== ==============================================================
bias       beta-multiplier on rppd with start-up, 10 uA to each block,
           vcm divider, CSA reference from a vdd tap less a replica of the
           follower Vgs, filtered by 15 Mohm and 64 pF
csa_core   folded cascode, PMOS input pair at 0.66 mA a side, rppd sink
           degeneration, gain-boosted output cascode, NMOS follower inside
           the loop, filtered bias lines
csa        csa_core with Rf (rhigh) across Cf (cap_cmim), 3 Mohm and
           0.505 pF in range A, 0.6 Mohm and 2.525 pF in range B, and 8.3 pF
           more compensation in range B
shaper1    pole-zero network (ratio 16 in range A, 8 in range B), fully
           differential two-stage amplifier with CMFB, one pole
biquad     fully differential bridged-T biquad with continuous-time CMFB,
           two real poles
driver     fully differential two-stage amplifier, gain 2, the last pole,
           baseline of 0.42 vdd set by pol
channel    top cell: the blocks and the mode inverters
========== ==============================================================

6 Open items
============

The rows that are missed and the parts not built yet are listed in
``signoff/pending``. ENC is missed in both ranges, and the CSA input pair is
its largest source. The real-number model, the drawn and extracted csa_core
and its own sign-off configuration are not built yet. Supply rejection was
measured once by the design review (0.4 V/V at 1 kHz to 0.9 V/V at 1 MHz at
tt) and is covered by no row. The crossings of process and passive corners
have not been run, apart from single checks made by the design review.
