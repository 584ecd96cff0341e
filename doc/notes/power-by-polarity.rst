Power in both polarities
========================

Seen in the power bench at tt once it ran every combination of range and pol.
Positive charge drew 4.009 mW in range A and 4.006 mW in range B, negative
charge 3.992 mW and 3.986 mW, against a limit of 4 mW. The bench had run range
A with negative charge alone. Every figure here is from ``signoff sim`` at tt
with the CSA core extracted and every other block from its schematic, on
commit 90d7ce1 before the fix and on commit 1c0a095 after it.

Cause
-----

An operating point of the power deck at tt in range A, with each block's vdd
pin on a source of its own, gives the supply current below in uA.

========== =============== =============== ==========
Block      Negative charge Positive charge Difference
========== =============== =============== ==========
CSA        2412.4          2425.0          +12.6
shaper1    260.5           261.6           +1.1
bias cell  72.6            73.2            +0.6
biquad     210.3           210.4           +0.1
driver     371.0           371.0           0.0
Total      3326.7          3341.1          +14.4
========== =============== =============== ==========

The CSA reference tap moves vref from 0.347 V for negative charge to 0.450 V
for positive charge, so that x idles below the PMOS cascode load, and the CSA
output follows it from 0.346 V to 0.449 V. The follower sink xmfs, 0.5 um
long, then carries 147 uA in place of 134 uA through its output conductance.
The tail loses 31 uA to its smaller source-drain voltage, but the folding
sinks are fixed, so the two cascode branches take the same 30 uA back
through the PMOS loads and the supply sees almost none of it. The follower
sink is therefore the branch whose current changes with pol.

Fix
---

The follower sink was left as it is, because a follower at 8 times xmnf in
place of 12 saved 45 uA but raised ENC by up to 1.4 e (enc_b at tt and at
fast_hot_low, 85 C, on commit dcf96d5), through its own noise and a slightly
wider noise band.
Three other currents were cut, none of them in the tail or the later stages.
The cut of each is given below in uA, from operating points of the power deck
at tt in range A before and after.

======================================================= =============== ===============
Change                                                  Negative charge Positive charge
======================================================= =============== ===============
folding sinks 27 uA lower, through xrb0 in csa_bias      56.2            56.2
reference tap of the other polarity switched off        10.6            5.0
load cascode replica xmpcd and its copy xmbc at 5 uA     5.0             5.0
tail, from the copies' resistors following xrb0         -4.4            -4.2
Total, with smaller shifts elsewhere                    68.2            62.6
======================================================= =============== ===============

The folding sinks are set through the bias diode xmbias. Its rppd resistor
xrb0 is 3.5 % shorter than the sinks' ratio asks, so each sink carries
1.031 mA in place of 1.058 mA and each cascode branch 27 uA less (0.150 mA
for negative and 0.165 mA for positive charge). The copies xmbp (tail) and
xmbc (pcas) take the same shorter resistor, which leaves the tail 0.25 %
above its former current. Only csa_bias changes, so csa_core and its layout
are untouched. Less current in the sinks and the PMOS loads lowers their
noise, and ENC falls by about 2.5 e at tt. The lower cascode current lowers
the folding-node pole, which costs up to 0.9 deg of CSA loop phase margin.

The positive-charge tap is switched by an NMOS at its diode, because a PMOS
there had only 0.5 V of gate drive and moved vref by 3 mV. The replica xmpcd
and its NMOS copy xmbc were halved at the same finger width, with xrb2 and
xrp3 doubled, so that pcas keeps its level.

The power row at tt is given below in mW.

========= ======= ======= ======= =======
Commit    A, neg  B, neg  A, pos  B, pos
========= ======= ======= ======= =======
90d7ce1   3.992   3.986   4.009   4.006
1c0a095   3.910   3.904   3.934   3.931
========= ======= ======= ======= =======

The worst mode is still range A with positive charge, 75.2 uW lower than
before. The later stages keep 0.842 mA.

The rows that moved most are given below, worst case of each bench at the
corner named, before (90d7ce1) and after (1c0a095). ENC is the .noise
estimate at 85 C.

=============================================== ========= ========= =========
Row                                             Corner    Before    After
=============================================== ========= ========= =========
CSA loop phase margin, 0 pF, range B (deg)      slow_cold 59.40     58.55
CSA saturation margin (mV)                      slow_cold 55.19     54.33
CSA saturation margin (mV)                      tt        67.89     62.86
ENC, range A (e)                                fast_hot  959.3     957.4
ENC, range B (e)                                fast_hot  1584.8    1583.0
ENC, range A (e)                                tt        923.1     920.3
ENC, range B (e)                                tt        1574.4    1572.0
=============================================== ========= ========= =========

Every other row rerun (peaking, undershoot, linearity, sensitivity, the
shaper1, biquad and driver loops, window, function, start-up, later-stage
current) stayed met. The largest of those changes were the range-A
undershoot at tt (0.671 % to 0.680 %), the CSA phase margin at 40 pF (up to
1.1 deg lower) and the nonlinearity (within 0.005 points in either range).

The tap switches are guarded by a planted fault
(tests/faults/tap_switch_gate.patch) that gates the negative-charge tap
switch xmgn from pn in place of pp. The tap then carries no current for
negative charge, and ``signoff sim`` of the function bench at tt on a patched
copy of commit 1ee0629 gave 1 mode of 2, which fails function_typical.
