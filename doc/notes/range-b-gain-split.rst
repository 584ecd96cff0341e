Range-B gain split between shaper1 and the biquad
=================================================

1 Design
--------

In range B the later stages give about 700 e of the ENC at fast_hot and
85 C. Raising the gain of shaper1 by a factor k, and lowering the biquad's by
the same factor, keeps the step-to-peak gain and the pulse shape, and divides
the biquad's input-referred noise by k. R1's noise current falls by k as
well, because R1 grows with the gain at a fixed tau1. The driver gains
nothing, because its noise is referred to the input through the product of
both gains, which does not change.

The trial used k = 1.1. Range-B C1 was made smaller and R1 larger at the same
tau1. The biquad's Ra was raised, and its range-B Cf and Cx were moved by the
change of the node conductance at xa, so that both terms of the biquad's
denominator stay as they were. Ra and R1 also serve range A, so the range-A
resistors in parallel with them were lowered to keep the range-A values
(27.0 kohm for R1, about 2.0 kohm for Ra). The changed elements are listed
below.

======== ================ ================
Element  Before           Trial
======== ================ ================
xr1a/b   168.2 um, 43.3k  185.05 um, 47.6k
xr1xa/b  278 um, 71.5k    241.4 um, 62.1k
xc1x*    25.83 um square  23.91 um square
xraa/b   22.8 um, 2.98k   25.11 um, 3.28k
xraxa/b  49.87 um, 6.48k  41.41 um, 5.39k
xcfxa/b  48.61 um square  49.82 um square
xcxx     50.7 um square   49.07 um square
======== ================ ================

2 Results
---------

The ENC of range B at each corner (signoff sim of enc_b with the extracted
csa_core, runs build/signoff/att7_base and build/signoff/att7_k11_enc) is
given below in e.

========== ======= ======= ======= ======= ======= =======
Run        tt 27   tt 85   sc 27   sc 85   fh 27   fh 85
========== ======= ======= ======= ======= ======= =======
Before     1403    1575    1402    1571    1413    1585
Trial      1393    1563    1391    1559    1404    1575
========== ======= ======= ======= ======= ======= =======

At fast_hot and 85 C the shaper1 share fell from 532 e to 517 e and the
biquad share from 377 e to 361 e. The driver share stayed at 264 e.

The other range-B rows with the trial, at the three locked corners (signoff
sim with the extracted csa_core, runs build/signoff/att7_k11_rows and
build/signoff/att7_k11_rows2), are given below. The figures before the trial
come from the same decks run with the earlier cells, where they were run.

=================== ========== ========== ========== ==================
Row                 tt         slow_cold  fast_hot   Before
=================== ========== ========== ========== ==================
peaking_b           292.3 ns   352.2 ns   243.6 ns   352.1 ns (sc)
undershoot_b        0.67 %     0.63 %     0.76 %     0.67 % (sc)
nonlinearity_b      0.009 %    0.089 %    0.140 %    0.094 % (sc)
sensitivity_b       1.991      1.804      2.181      1.794 mV/fC (sc)
shaper1 margin, B   64.6 deg   65.7 deg   63.2 deg   63.2 deg (fh)
biquad margin, B    107.6 deg  107.8 deg  105.8 deg  106.3 deg (fh)
pileup_b            0.73 %     0.47 %     2.30 %     0.78 % (tt)
later stages        0.842 mA   0.571 mA   1.246 mA   not run
=================== ========== ========== ========== ==================

Range A kept its loop margins (61.8 deg at tt, 60.0 deg at fast_hot for
shaper1), its peaking (151.8 ns at tt) and both window rows.

Note that sensitivity_b at slow_cold is 1.794 mV/fC before the trial, under
its 1.8 mV/fC limit. The trial passes it only because its gain came out 0.6 %
high (the switch resistance was estimated), so it is no fix for that row.

3 Swing
-------

The largest excursion of each block output from its idle level at the
range-B full scale (500 fC) is given below in mV, per side. It was taken from
a copy of the pulse_b deck that also saves the block outputs, run with the
extracted csa_core. That copy is not kept in the project.

============== ========= ========= ========= =========
Corner         sh before sh trial  bq before bq trial
============== ========= ========= ========= =========
tt, 27 C       303       327       317       319
slow_cold      284       307       291       292
fast_hot, 85 C 316       342       353       355
ff, bcs, 27 C  331       358       360       362
============== ========= ========= ========= =========

The shaper1 outputs do not swing symmetrically. The CSA drives one input
network only, so the input common mode of the amplifier moves with the
signal, and the output common mode follows by about 50 mV at full scale.
The positive output of shaper1 therefore already passes 0.31 V per side at
fast_hot before the trial, and so do the biquad outputs at tt and at the hot
corners. The half-difference of shaper1 (about 0.25 V at tt) understates its
swing.

4 Conclusion
------------

The split saves about 10 e at k = 1.1, and about 20 e can be expected at
k = 1.2, far from the 1450 e that range B aims at. It raises the shaper1
swing by k on outputs that are already over 0.31 V per side, so it is not
taken. Any further gain in shaper1 first needs its output common mode held
during the pulse, and the biquad swing brought back inside 0.31 V.
