Bias-line noise in the CSA
==========================

Seen in the noise breakdown of enc_a at tt. The bias lines of csa_core and the
bias cell behind them gave about 1200 e of the 1718 e in range A, more than the
input pair, and the two booster amplifiers gave about 860 e more.

Cause: the tail, sink, cascode and booster-reference gates were driven straight
from the bias diodes, so the diodes' noise and that of the beta-multiplier
reached the folding nodes and, through the pair's gate-source capacitance, the
input. Each booster added its own input noise at a folding node.

Fix: five rppd and MOS-capacitor low-passes near 30 kHz on the tail, sink,
cascode and booster-reference lines. The mirror side got a static cascode gate
one replica Vgs above the booster reference, so it needs no booster, and the
output-side booster got wider input devices and a low-gm mirror. ENC in range
A at tt fell to 974 e. Three traps were met on the way. A PMOS filter capacitor
wired with its drain on the filtered node gave no capacitance. Gate leakage
through a 1 Mohm filter resistor into a 41 pF PMOS capacitor lifted the
booster reference by 51 mV at tt and 143 mV at fast_hot, which set the filter
resistors at 0.5 Mohm and the corners near 30 kHz. A long-channel (60 um)
MOS capacitor let its own channel noise through, about 90 e, so the capacitors
use 4 um fingers.
