CSA booster headroom at low supply and 85 C
===========================================

Seen in the saturation-margin bench at ff, 1.14 V and 85 C. The booster tail
had 8 mV of margin and the booster input device on the folding node 14 mV.

Cause: the stack from vdd to the folding node holds the booster tail, the
booster input device and, below the booster output, the NMOS cascode's Vgs.
At 85 C the folding-node reference (a bias current through rppd) rises to
0.47 V, so 0.67 V remains for two saturation voltages of 0.19 and 0.23 V, the
cascode Vgs and both margins.

Fix: the folding sinks drop 0.18 V instead of 0.2 V, the NMOS cascodes are
twice as wide (800 um, weak inversion, lower Vgs), and the booster input
devices are 1.4 um long, which splits the remaining room evenly between tail
and input device. Every device then keeps 53 mV or more there.
