Baseline outside the SAR window at fast_hot
===========================================

Seen in the function bench at fast_hot. The baseline was -0.601 V in mode A
and +0.618 V in mode B, outside the plus and minus 0.6 V window before any
pulse.

Cause: the baseline came from a resistor string switched to vdd and vss, so it
was 0.458 vdd, which is 0.55 V at 1.2 V but 0.605 V at 1.32 V.

First fix, dropped: the switched ends went to nodes a bias-current drop inside
vdd and vss, so that the rise of the bias current at the fast, hot corner
cancelled the rise of vdd. The baseline then held within 12 mV of 0.55 V over
the three corners, but the 1/f noise of the bias cell reached the output
through the drop as baseline noise, about 510 e of ENC in range B, because
nothing after the driver filters it.

Fix: the string stays on vdd and vss with a ratio of 0.433 vdd, so the
baseline is 0.52 V at 1.2 V and stays inside the window at 1.32 V with the
driver's offset added. The function bench passes at all three corners.
