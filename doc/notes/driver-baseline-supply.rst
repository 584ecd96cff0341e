Baseline outside the SAR window at fast_hot
===========================================

Seen in the function bench at fast_hot. The baseline was -0.601 V in mode A
and +0.618 V in mode B, outside the plus and minus 0.6 V window before any
pulse.

Cause: the baseline came from a resistor string switched to vdd and vss, so it
was 0.458 vdd and rose to 0.605 V at 1.32 V.

Fix: the switched ends of the baseline resistors now go to hi and lo, which sit
a bias-current drop (20 uA in 10.35 kohm of rppd) inside vdd and vss. The bias
current rises at the fast, hot corner while vdd/2 rises at high supply, and the
two terms cancel. The baseline is now -546, -555 and -537 mV in mode A at tt,
slow_cold and fast_hot, and the function bench passes at all three corners.
The current sources have their gates filtered to 32 kHz, because their noise
reaches the two summing nodes with opposite signs.
