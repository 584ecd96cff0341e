Supply rejection
================

The supply_rejection row allows at most 0.1 V/V from vdd to the differential
output at 1 kHz and 1 MHz in both ranges, so that 10 mV of ripple moves the
output by under one LSB of the SAR. The channel misses it at every corner,
worst 0.723 V/V at slow_cold in range A at 1 MHz. Every figure here is from
the supply and supply_paths benches with the CSA core extracted and every
other block from its schematic.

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
