CSA swing at ff, 1.14 V and 85 C
================================

Seen in linearity_a at the crossing ff, 1.14 V, 85 C after the core resize:
1.15 % nonlinearity with 0.14 mA in each cascode branch and 1.42 % with the
final 0.2 mA, against 0.48 % for the first build. Every core device still
keeps more than 50 mV above saturation at idle there. The pile-up bench at
fast_hot gives 2.1 % for the same reason in range B, where x falls onto the
NMOS cascode's floor.

With the core drawn and extracted, the crossing run (runs/crossings.md) gives
2.52 % (A) and 6.05 % (B) at ff, 1.14 V, 85 C, 1.37 % (A) at ss, wcs, 1.14 V,
85 C and 1.17 % (A) at ss, bcs, -20 C. The corner ff, 1.14 V, 85 C with bcs
passives is now locked as fast_hot_low. The sign-off run on commit 1ee0629
gives 2.11 % (A) and 6.42 % (B) there, and the model's peak error reaches
17.0 %, because the transistors' full-scale pulse is compressed while the
model is linear up to the CSA's clip levels. The crossing run on commit
649d2d8 gives 1.16 % (A) and a saturation margin of 38.4 mV at ss, wcs,
1.14 V, 85 C.

1 Cause
-------

The cascode node x moves between two floors, the NMOS cascode's (foldx plus
its saturation voltage) and the PMOS cascode's (pcx less its saturation
voltage). Every drop below foldx and above pcx was a bias current times
rppd: the sink degeneration, fref (held on foldx by the booster) and the
load mirror's drop set by the pcas replica. The constant-gm current makes
that product 1.22 times its tt value at fast_hot_low, while the saturation
voltages it covers grow about 1.2 times and the 50 mV margin on top of them
not at all. The ratios that leave 56 to 66 mV on these devices at -20 C
therefore leave 89 mV on the folding sink and 114 mV on the load mirror at
fast_hot_low, where the supply is lowest. The room between the floors was 122 mV there, against 234 mV at
fast_hot, where the 0.222 V step fits.

The negative-charge tap added a second loss. It put x a unit-current drop
plus one follower Vgs above vss, and the follower Vgs, which the follower
sink needs at -20 C, is 0.1 V higher at ss than at ff. At ss, wcs, 1.14 V,
85 C x therefore idled 149 mV above the NMOS cascode's floor and 38 mV under
the PMOS cascode's.

2 Attempts
----------

Attempt 1, not taken. At fast_hot_low alone xrfr was cut from 144 to 130 um
and xrp3 from 180.8 to 143 um, with both taps moved to match. The room grew
to 208 mV, and ``signoff sim`` on that working tree (commit 38ce191 with the
edits, bias cells from the schematic, core extracted) gave 0.50 % in
linearity_b and 1.58 % in linearity_a at fast_hot_low. An operating point
of the csa_margin deck shows that the same ratios leave 34 mV on the folding
sink and 30 mV on the load mirror at slow_cold, so fixed ratios cannot hold
both ends. The run also showed that range A stays above
1 % at fast_hot_low with the CSA itself linear (section 4).

Attempt 2, taken (commit 1344546). The drops stay a bias current times rppd
at -20 C and are clamped where the threshold voltages fall:

- fref and the load mirror's drop each get a diode in series with an rppd
  resistor across their resistor (xmfk with xrfk, xmpk with xrpk). The clamp
  carries at most 3 % of the current at -20 C, and 12 % (fref) and 23 %
  (load mirror) at fast_hot_low, so fref and pcx give up there what the
  saturation voltages do not need.
- The negative-charge reference has two taps, each with its own replica
  follower into one shared sink, so the higher one sets vref. tapn keeps
  vref clear of the follower sink's floor (binding at -20 C). tapf is a copy
  of the fref string at half the current (its clamp diode keeps xmfk's
  width) plus 34 kohm for the NMOS cascode's saturation voltage and margin
  (binding at 85 C). tapf
  returns through a wide NMOS on tapd, so it carries current only while tapn
  does and the tap switch still controls both.
- The positive-charge tap is two copies of the clamped pcas string in series,
  one for the load mirror's drop and one, with a softer clamp, for the PMOS
  cascode's saturation voltage and margin.

No device of csa_core changed. The new devices add 5 uA for negative charge
only.

3 Idle levels
-------------

The table gives the idle node voltages in V from an operating point of the
csa_margin deck with node prints added, on commit 1344546 and, for the last
two columns, on commit 38ce191 before the change (bias cells from the
schematic, core extracted). The sink drop is the voltage across xrsx, the
room is the distance between the two cascode floors in mV, and x and vref
are given for negative (pol = 0) and positive (pol = 1) charge.

============== ======= ======= ======= ======= ======= ======= ======= =======
Node           tt      slow    fast    fast    ss,     ss,     tt,     fast
                       cold    hot     hot     wcs,    bcs,    before  hot
                                       low     85 C    -20 C           low,
                                                                       before
============== ======= ======= ======= ======= ======= ======= ======= =======
sink drop      0.169   0.130   0.217   0.205   0.190   0.129   0.169   0.207
fref           0.369   0.299   0.456   0.421   0.400   0.297   0.385   0.457
foldx          0.366   0.296   0.446   0.414   0.397   0.295   0.381   0.446
x, pol = 0     0.536   0.523   0.643   0.609   0.586   0.528   0.651   0.649
x, pol = 1     0.766   0.784   0.866   0.706   0.676   0.788   0.772   0.634
pcx            0.962   0.952   1.075   0.915   0.894   0.953   0.960   0.859
vref, pol = 0  0.249   0.169   0.416   0.384   0.287   0.169   0.347   0.419
vref, pol = 1  0.445   0.393   0.604   0.466   0.363   0.391   0.451   0.406
room           354     454     340     211     218     453     336     122
============== ======= ======= ======= ======= ======= ======= ======= =======

pcx is the mean of the two polarities, which differ by 12 mV at most. The
least margins of the devices that set the room are given below in mV, from
the same run on commit 1344546. At -20 C tapn sets x for negative charge, so
the NMOS cascode keeps far more than 50 mV there and the follower sink binds.

============================ ======= ======= ======= ======= ======= =======
Device                       tt      slow    fast    fast    ss,     ss,
                                     cold    hot     hot     wcs,    bcs,
                                                     low     85 C    -20 C
============================ ======= ======= ======= ======= ======= =======
folding sink xmsx            72      63      78      57      61      60
load mirror xmlx             95      67      74      55      82      61
NMOS cascode xmcx, pol = 0   56      133     61      59      58      139
follower sink xmfs, pol = 0  121     66      256     226     141     63
PMOS cascode xmkx, pol = 1   74      68      62      58      73      62
============================ ======= ======= ======= ======= ======= =======

4 Range A at fast_hot_low
-------------------------

linearity_a stays at 1.68 % at fast_hot_low (``signoff sim`` on commit
1344546). A copy of that deck which saves the intermediate outputs gives the
same 1.68 % at the output, 0.27 % for the CSA step, 1.53 % for the shaper1
output and 2.74 % for the biquad output, and the driver takes back part of
it. A second copy, in which a controlled source in place of the CSA drives
shaper1 with the CSA's one-point waveform scaled by one to ten, gives 1.71 %
at the output, so the compression is in shaper1 and the biquad at 1.14 V with bcs
capacitors, where range A makes the largest pulse at the lowest supply. The
positive outputs of both stages rise furthest (0.22 V and 0.34 V above the
0.58 V common mode for shaper1 and the biquad). Neither block is changed
here, and nonlinearity_a stays open at fast_hot_low.

5 Results
---------

Every after figure below is from ``signoff sim`` on commit 1344546, with the
bias cells and the later stages from the schematic and the core extracted.
The before figures are the sign-off run on commit 1ee0629, except for ENC at
fast_hot (the figures listed in signoff/pending) and the pile-up at
fast_hot_low (the crossing run on commit 649d2d8 at the same conditions).

=============================================== =============== ======== ========
Row                                             Corner          Before   After
=============================================== =============== ======== ========
nonlinearity_a (%)                              fast_hot_low    2.11     1.68
nonlinearity_b (%)                              fast_hot_low    6.42     0.48
nonlinearity_a (%)                              slow_cold       0.45     0.36
nonlinearity_b (%)                              fast_hot        0.16     0.10
CSA saturation margin (mV)                      tt              62.9     55.8
CSA saturation margin (mV)                      slow_cold       54.3     62.8
CSA saturation margin (mV)                      fast_hot        59.6     61.2
CSA saturation margin (mV)                      fast_hot_low    51.2     54.7
enc_a at 85 C (e)                               fast_hot_low    1025.9   1025.5
enc_b at 85 C (e)                               fast_hot_low    1672.5   1648.4
enc_a at 85 C (e)                               fast_hot        1004     1002.4
enc_b at 85 C (e)                               fast_hot        1618     1603.5
CSA loop phase margin (deg), least              slow_cold       61.18    61.24
power (mW), worst mode                          tt              3.934    3.925
later-stage current (mA)                        tt              0.8417   0.8405
pile-up error, range B (%)                      fast_hot_low    16.3     3.40
pile-up error, range B (%)                      tt              0.795    0.796
sensitivity_a (mV/fC)                           slow_cold       8.969    8.955
model_agreement (%)                             fast_hot_low    17.0     3.17
peaking_a (ns)                                  slow_cold       188.37   189.87
peaking_b (ns)                                  fast_hot        245.73   243.55
undershoot_a (%), worst                         fast_hot_low    0.95     1.02
undershoot_b (%), worst                         fast_hot_low    1.06     0.93
=============================================== =============== ======== ========

The pulse benches ran without their mismatch samples. peaking_a at slow_cold
and peaking_b at fast_hot keep 2.1 ns and 3.5 ns to their limits, about
1.5 ns and 2.2 ns less than before. The worst undershoot_a was at fast_hot
(0.95 %) before. The window bench keeps all four combinations inside the SAR
window at every locked corner (29.5 mV left in range B with positive charge
at fast_hot_low), with the copy reference within 2.99 mV. The model's
remaining error at fast_hot_low is range A, whose transistor pulse the later
stages compress (section 4). Start-up holds at all four corners, and the
planted fault tap_switch_gate, applied to a copy of commit 1344546, still
leaves one mode of two in the function bench at tt.

6 Crossings
-----------

The crossing run (``tools/crossings.py`` with csa_margin, linearity_a,
linearity_b and pileup on commit 1344546) gives the figures below, with the
crossing run on commit 649d2d8 in parentheses. The pile-up error is that of
the second of two full-scale range-B hits 2 us apart.

==================== ============= ============= ================ ==============
Crossing             Nonlinearity  Nonlinearity  Saturation       Pile-up
                     A (%)         B (%)         margin (mV)      error (%)
==================== ============= ============= ================ ==============
ss, wcs, 1.14 V,     0.42 (1.16)   0.05 (0.12)   51.5 (38.4)      7.53 (14.39)
85 C
ss, bcs, 1.14 V,     0.64 (0.92)   0.07 (0.07)   59.8 (48.8)      1.08 (1.09)
-20 C
ff, bcs, 1.14 V,     1.68 (2.11)   0.48 (6.42)   54.7 (51.2)      3.40 (16.29)
85 C
ff, bcs, 1.32 V,     0.30 (0.36)   0.02 (0.02)   53.4 (64.8)      0.66 (0.66)
-20 C
ff, wcs, 1.32 V,     0.14 (0.15)   0.01 (0.02)   65.2 (56.3)      0.39 (2.68)
85 C
==================== ============= ============= ================ ==============

At ss, wcs, 1.14 V, 85 C the least margin is the booster input xmax2
(51.5 mV), which the bias lines set only through foldx. The pile-up there
stays at 7.5 %. With positive charge x idles 148 mV above the NMOS cascode's
floor there, and the second hit needs its 0.18 V step on top of what is left
of the first. The pile-up row is judged at tt, where it stays at 0.80 %. At
ff, bcs, 1.32 V, -20 C the least margin is the NMOS cascode with negative
charge (53.4 mV), where tapf sets x.
