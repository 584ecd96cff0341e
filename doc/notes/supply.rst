Supply rejection
================

The supply_rejection row allows at most 0.1 V/V from vdd to the differential
output at 1 kHz and 1 MHz in both ranges, so that 10 mV of ripple moves the
output by under one LSB of the SAR. The channel misses it at every corner,
worst 1.081 V/V at fast_hot_low in range B at 1 MHz (runs/supply.md), and
0.723 V/V at slow_cold when the sections up to attempt 3 were written. Every
figure here is from the supply and supply_paths benches, or copies of them,
with the CSA core extracted and every other block from its schematic.

Cause
-----

The driver's baseline string is switched to vdd and vss, so the differential
baseline current is vdd over xref and the output moves by 0.43 V/V at every
frequency. The SAR window of the channel figures is a fixed plus and minus
0.6 V and does not follow vdd. A baseline free of the supply must therefore be
a fixed level that keeps the full-scale pulse (0.90 V at slow_cold to 1.09 V
at fast_hot) inside that window, about 0.50 V to 0.55 V, and flat over
temperature, because a PTAT level leaves the window at the ff, bcs, -20 C
crossing.

At 1 MHz several paths of similar size add with different phases. The split
below (``make supply``, runs/supply.md, commit b35b52e) puts each block's vdd
pin on a source of its own. csa_core and csa_bias share one source, because
the bias line filters hold the PMOS gates of the core to vdd.

The table gives the share of each path at tt in V/V.

================================== ======== ======== ======== ========
vdd pin of                         A, 1 kHz A, 1 MHz B, 1 kHz B, 1 MHz
================================== ======== ======== ======== ========
driver (baseline string)           0.429    0.423    0.429    0.371
CSA core and its bias lines        0.002    0.202    0.004    0.414
shaper1 (copy follower)            0.000    0.287    0.001    0.205
mode line rb (xmcbn on the input)  0.000    0.000    0.001    0.313
biquad                             0.000    0.053    0.000    0.073
mode line ra                       0.000    0.048    0.000    0.000
bias cell (positive-charge tap)    0.009    0.010    0.055    0.017
CSA feedback switch bodies         0.000    0.035    0.000    0.011
total                              0.420    0.424    0.487    0.581
================================== ======== ======== ======== ========

Attempt 1
---------

The up ends of the baseline string were taken from vhi, a 0.375 vdd share of
3.75 Mohm and 2.25 Mohm with 16 pF on its tap, buffered by a PMOS follower and
an NMOS follower whose gate-source voltages cancel to first order, with NMOS
up switches and xref at 8.7 kOhm. ``signoff sim`` of the supply bench at tt
gave 0.451, 0.144, 0.517 and 0.180 V/V (A at 1 kHz and 1 MHz, then B), so the
1 MHz figures fell to a third. The tap's corner came out near 7 kHz instead of
the few hertz intended, so the 1 kHz path stayed at 0.34 V/V, and the bias
cell's share rose to 0.066 and 0.128 V/V at 1 kHz. The baseline was 113 mV off
its nominal. Not taken.

Attempt 2
---------

The driver was left as built. The mode lines ra and rb reached the gates of
csa_feedback through 0.75 Mohm and 4 pF, and the bodies of xmr1 and xmr2 in
the shaper1 copy follower were tied to their source. At tt the rb share fell
from 0.313 to 0.016 V/V, the ra share from 0.048 to 0.004 V/V and the shaper1
share from 0.287 to 0.080 V/V (A) and from 0.205 to 0.156 V/V (B). The totals
rose to 0.420, 0.607, 0.488 and 0.726 V/V, because the driver and CSA paths no
longer met a partly cancelling term. Not taken.

Attempt 3
---------

Attempt 2 with the vhi of attempt 1, its divider raised to 11.3 Mohm and
6.8 Mohm with 96 pF (a corner near 390 Hz) and xref at 10.9 kOhm for the
nominal baseline. The table gives the supply bench at each corner in V/V.

========= ======== ======== ======== ======== =====
Corner    A, 1 kHz A, 1 MHz B, 1 kHz B, 1 MHz worst
========= ======== ======== ======== ======== =====
tt        0.170    0.143    0.227    0.318    0.318
slow_cold 0.207    0.485    0.257    0.170    0.485
fast_hot  0.202    0.089    0.259    0.414    0.414
========= ======== ======== ======== ======== =====

At tt the function, window and baseline benches passed (window margin
96.3 mV, baseline offset +10.1 mV), but the pulse peaks fell from 1002.5 mV to
977.6 mV (A) and from 988.5 mV to 977.9 mV (B), and peaking moved from
155.6 ns to 157.5 ns and from 292.3 ns to 294.8 ns. The lower xref raises the
driver's noise gain from 3.5 to 4.0, which costs loop gain and adds driver
noise. ENC was not run. The linearity benches and the other corners of the
pulse benches were not run. Not taken, because the row stays missed by up to
4.9 times, and a 2.5 % lower gain would take range-A sensitivity at slow_cold
(9.03 mV/fC) under its 9 mV/fC stretch limit by estimate.

Outcome
-------

No attempt was taken, and ip/ is as before. The row stays in signoff/pending.
A supply-free baseline needs a flat reference of about 0.5 V with its own low
1/f noise and no vdd share, which the channel does not have. A filtered vdd
share reaches the needed 1 kHz corner only with tens of megohms and hundreds
of picofarads, and a buffered level under 1.14 V forces a lower xref. The CSA
path (0.17 to 0.46 V/V at 1 MHz) lies in the drawn core and its bias lines and
was not isolated further. A change to the core needs a new layout and
extraction.

After the merge and the power cut
---------------------------------

The merged extraction now keeps every finger's outer fringe of the input pair
(ENC note), and the folding sinks carry 27 uA less (note on power in both
polarities). ``make supply`` on commit 649d2d8 gives 0.766 V/V at tt, 0.768 V/V
at slow_cold and 0.956 V/V at fast_hot, and the sign-off run gives 1.081 V/V
at fast_hot_low, each worst in range B at 1 MHz except slow_cold (range A,
1 MHz). The CSA core with its bias lines is now the largest share at 1 MHz in
range B (0.60 V/V at tt, 0.72 V/V at fast_hot). The row stays in
signoff/pending.

Four corners and the driver's share
-----------------------------------

``make supply`` runs the supply and supply_paths benches at the four locked
corners. The split also prints its total with the driver's source quiet,
because review case H1 moves the driver's baseline to a reference that does
not follow vdd, and its 0.43 V/V share then leaves the row. Attempts 4 to 6
are judged by that total. The table gives the record of ``make supply``
(runs/supply.md) for ip/ as on commit 5e2d1b1, in V/V.

============ ============ ================= =================
Corner       supply bench without driver,   without driver,
             worst        A, 1 MHz          B, 1 MHz
============ ============ ================= =================
tt           0.766        0.229             0.422
slow_cold    0.768        0.358             0.251
fast_hot     0.956        0.539             0.561
fast_hot_low 1.081        0.493             0.691
============ ============ ================= =================

Without the driver the 1 kHz figures are at most 0.076 V/V, so the row is
decided at 1 MHz.

The CSA share at 1 MHz
----------------------

The split gives csa_core and csa_bias one source, because apart they show
several V/V that cancel. A copy of the supply_paths deck, made outside the
repository from the decks that ``signoff sim`` wrote for ip/ as on commit
5e2d1b1, put the vdd pins of the
core's devices and of the bias lines' PMOS on sources of their own, printed
the ripple of the core's nodes with every source but the driver's at ac 1,
and read the currents of the core's branches through zero-volt sources. The
table gives the groups' shares in range B at 1 MHz in V/V.

=============================================== ====== ========
vdd pin of                                      tt     fast_hot
=============================================== ====== ========
xmtail (tail)                                   9.10   11.12
xmpb and xcpf (pbf line)                        6.84   8.42
xmatx, and the bodies of xmax1 and xmax2        1.98   2.34
xmlm and xmlx (load mirror)                     0.62   0.66
xmpr (fref and ncasmf lines)                    0.46   0.47
xmpf (follower sink line)                       0.32   0.28
xmpcd, xrp3 and xccf (pcas line)                0.18   0.14
wiring to vdd in the extraction                 0.12   0.14
CSA core and bias lines together                0.596  0.715
=============================================== ====== ========

The tail and its gate line carry the path. At 1 MHz the 0.5 Mohm filter
resistor is open, and pbf follows vdd only through the divider of xcpf
(11 pF) against the tail's gate-drain capacitance and the wiring to quiet
nodes. With the whole supply moving, pbf moves 0.961 V/V at tt, so the 1.72 mA
tail sees 39 mV/V on its source-gate voltage. Given a gate of its own that
follows pbf exactly, the tail leaves pbf at 0.986 V/V, so about two thirds of
the shortfall is the tail's gate capacitance to its drain. With the tail's
output conductance that gives 1.21 mA/V of tail current in range B, 70 % of
its dc current. The current is common mode to the input pair and would
cancel at x if both folding nodes took it alike. The booster holds foldx on
freff (0.059 V/V), but foldm is held only by the m-side cascode and moves
0.191 V/V. The table gives the ac currents of the core's branches in mA per
volt of supply (range B, 1 MHz, tt).

======================================== =======
Branch                                   mA/V
======================================== =======
tail (xmtail)                            1.214
xmin into foldx                          0.575
xmref into foldm                         0.639
x-side sink (xmsx)                       0.070
m-side sink (xmsm)                       0.103
x-side cascode into x (xmcx)             0.505
m-side cascode into the diode (xmcm)     0.536
mirror output into x (xmlx)              0.508
======================================== =======

The m-side sink, whose drain moves with foldm, passes 33 uA/V more than the
x side, and the load mirror, whose diode side has no cascode, gives 28 uA/V
less to x than its diode takes. The loop balances x by steering 64 uA/V from
xmin to xmref, which takes 5.0 mV/V across the input pair, and the CSA output
moves 0.063 V/V.

With pbf held on vdd in the copy by 1 nF, the tail current falls to
0.35 mA/V and the CSA share in range B falls from 0.596 to 0.203 V/V at tt
and from 0.715 to 0.240 V/V at fast_hot. In range A it rises from 0.216 to
0.456 V/V at tt and from 0.496 to 0.911 V/V at slow_cold, because there the
pbf term partly cancels terms of the core. Range A is the more
sensitive range, because its 0.505 pF feedback capacitor is a fifth of range
B's, and xmin couples foldx and the tail node to the input through its
gate-drain and gate-source capacitances. foldx follows freff, which moves
0.055 V/V at tt although its filter capacitor goes to vss. A further 0.5 pF
from freff to vdd in the copy raised the CSA share in range A at tt from
0.456 to 1.54 V/V.

With every bias line held ideally in the copy at slow_cold (pbf and pcasf on
vdd, freff, ncasmf and ibf on vss) the CSA share is still 0.581 V/V in range A
and 0.377 V/V in range B. With an ideal cascode under the tail and the bodies
of xmax1 and xmax2 on their source as well, it is 0.409 and 0.187 V/V. With
each PMOS on pbf given a gate that follows its own supply exactly, range A at
slow_cold splits into 1.62 V/V from the booster's group and 1.14 V/V from the
load mirror, of opposite sign, and 0.39 V/V from the pcas line. The floor of
the CSA share therefore lies in the drawn core (a tail without cascode, the
booster's input devices with their bodies on vdd, and the load mirror), and
the bias lines can only trade the pbf term against it.

Attempt 4
---------

xcpf was made four times larger (44 pF, w=960u l=4u ng=96) and xrpf four times
shorter (0.125 Mohm), so that the filter corner and the drop of the gate
leakage across the resistor stay as they were. ``signoff sim`` of the supply
and supply_paths benches at the four corners on commit 5e2d1b1, with the
change in csa_bias, gave the figures below in V/V.

============ ============ ================= =================
Corner       supply bench without driver,   without driver,
             worst        A, 1 MHz          B, 1 MHz
============ ============ ================= =================
tt           0.556        0.139             0.175
slow_cold    1.045        0.641             0.133
fast_hot     0.639        0.233             0.252
fast_hot_low 0.742        0.263             0.355
============ ============ ================= =================

Range B fell at every corner, but range A at slow_cold rose from 0.358 to
0.641 V/V, the core's term that the pbf term had partly cancelled. In the
copy, a factor of 1.5, 2 and 3, with the resistor shortened alike, gave a
worst of 0.567, 0.527 and 0.600 V/V without the driver. ENC, the loop and
the margin were not run. Not taken, because attempt 5 is better.

Attempt 5
---------

xcpf was doubled (22 pF, w=480u l=4u ng=48) and xrpf set to 0.30 Mohm. Half
the resistance (0.25 Mohm) moved pbf 0.55 mV toward pb at fast_hot_low,
because the tail's gate leakage flows through it too, and the CSA
saturation margin there fell from 51.17 mV to 49.35 mV. At 0.30 Mohm the
source-gate voltage of the tail is within 0.1 mV of before and the corner is
24 kHz. The table gives the supply and supply_paths benches at the four
corners on commit 5e2d1b1 with the change, in V/V.

============ ============ ================= =================
Corner       supply bench without driver,   without driver,
             worst        A, 1 MHz          B, 1 MHz
============ ============ ================= =================
tt           0.596        0.119             0.263
slow_cold    0.938        0.531             0.142
fast_hot     0.756        0.334             0.364
fast_hot_low 0.868        0.342             0.479
============ ============ ================= =================

The worst without the driver falls from 0.691 to 0.531 V/V, now range A at
slow_cold, where the CSA share is 0.660 V/V. The table compares the rows
that the change could cost, run with it in csa_bias.

====================== ========================= ========== ==========
Row                    Where                     Before     Attempt 5
====================== ========================= ========== ==========
enc_a                  fast_hot_low, 85 C        1025.9 e   1025.8 e
enc_b                  fast_hot_low, 85 C        1672.5 e   1670.1 e
csa_phase_margin       slow_cold, 0 pF, range B  61.18 deg  61.10 deg
csa_saturation_margin  fast_hot_low, pol 1       51.17 mV   51.14 mV
power                  tt, pol 1, range A        3.934 mW   3.934 mW
nonlinearity_a         fast_hot_low              2.106 %    2.106 %
nonlinearity_b         fast_hot_low              6.416 %    6.418 %
nonlinearity_a         slow_cold                 0.45 %     0.450 %
====================== ========================= ========== ==========

The figures before are those of the sign-off run in runs/channel-signoff.md,
except the saturation margin, which was rerun on commit 5e2d1b1. The phase
margin and power were run at the four corners, the linearity benches at
slow_cold and fast_hot_low, and the saturation margin and the ENC rows at
fast_hot_low only. nonlinearity_b at slow_cold is 0.092 % with the change and
was not rerun without it. The pulse, window, function and pile-up benches
were not run. Taken, in csa_bias (commit 4751f05), once the mending of the
CSA's swing at fast_hot_low (review case G4), which changes the same cell,
had landed.

Attempt 6
---------

Attempt 5 with the two other 1 MHz shares taken out. In csa_feedback the
switch gates took ra and rb through 0.75 Mohm of rhigh and 4 pF of cap_cmim
(a corner near 50 kHz), and in shaper1 the bodies of the copy follower's pair
xmr1 and xmr2 went to its source. The mode line rb fell from 0.313 to
0.014 V/V and ra from 0.048 to 0.003 V/V at tt, and shaper1 from 0.295 to
0.081 V/V (A) and from 0.207 to 0.156 V/V (B). The table gives the supply and
supply_paths benches at the four corners on commit 5e2d1b1 with the changes,
in V/V.

============ ============ ================= =================
Corner       supply bench without driver,   without driver,
             worst        A, 1 MHz          B, 1 MHz
============ ============ ================= =================
tt           0.741        0.263             0.395
slow_cold    1.154        0.754             0.230
fast_hot     0.903        0.106             0.507
fast_hot_low 1.007        0.133             0.616
============ ============ ================= =================

The worst without the driver rose from 0.531 to 0.754 V/V, because shaper1's
share and the mode lines' had partly cancelled the CSA share (range A at
slow_cold, range B at fast_hot_low). Not taken. Both changes come back once
the CSA share is small.

Outcome of attempts 4 to 6
--------------------------

Attempt 5 is the best and is in csa_bias (commit 4751f05); runs/supply.md
(commit 84f37ee) records the circuit without it. With it the row was missed
by 9.4 times on the supply bench and by 5.3 times without the driver on
commit 5e2d1b1, and the sign-off run on commit a65cc85 gives 0.909 V/V at
slow_cold.
The CSA share cannot fall under about 0.58 V/V in range A at slow_cold by
its bias lines alone, because the terms that remain are in the drawn core. A
cascode or degeneration under the tail, the bodies of xmax1 and xmax2 on
their source, and a change to the load mirror, which gives 1.14 V/V there on
its own, would each need a new layout and extraction, and the headroom at
fast_hot_low leaves little room for a tail cascode. The row stays in
signoff/pending.
