Common-mode pole on the shaper load gates
=========================================

To win back loop gain after the longer loads, the common-mode sense resistors
of the first stage (xrcm1a, xrcm1b) were raised from 100 kOhm to 200 kOhm in
shaper1 and 400 kOhm in the biquad. loop_shaper1 then gave -35 degrees on the
range-B common-mode loop at tt, and loop_biquad 11 degrees at fast_hot. The
sense resistors and the gates of the two loads (1.3 pF once L went to 2 um)
put a pole near 1 MHz into the common-mode path through the first stage, just
below the 2.3 MHz crossover.

Fix: the sense resistors went back to 100 kOhm. The gain was recovered in the
biquad's input resistors instead, and both common-mode loops are back above
100 degrees.
