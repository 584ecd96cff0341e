Bias noise turned differential in shaper1
=========================================

Seen in the ENC breakdown of range B, where the bias cell gave 202 e through
shaper1.

Cause: noise on the bias current moves the output common mode of shaper1. Its
two inputs see unequal source impedances (the CSA output on one side, the copy
network to vss on the other), so part of that common-mode motion turns
differential, mostly between 1 MHz and 10 MHz.

Fix: a 100 kohm and 6 pF low-pass on the bias mirror gates of shaper1 and the
biquad. The bias share in range B fell to 62 e. Raising the first-stage
common-mode resistors to 200 kohm made the same path worse, so they stay at
100 kohm.
