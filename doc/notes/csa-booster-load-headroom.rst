CSA booster mirror load at twice the booster current
====================================================

Seen in the saturation-margin bench on the schematic at ff, 1.14 V, after the
booster tail was raised from 12 to 24 units (0.24 mA) with the 7.6/2 um mirror
loads kept. The booster input device on the reference side (xmax1) had
-2.2 mV of margin in both polarities.

Cause: the diode-connected load xmax3 sets the drain of xmax1. At twice the
current the load's saturation voltage rose to 0.46 V, so its Vgs of 0.71 V
left xmax1 only 0.18 V against a saturation voltage of 0.18 V.

Fix: the loads are twice as wide (15.2/2 um), which restores the current
density and the Vgs they had at 0.12 mA. With the booster later trimmed to 22
units, the least margin in the same bench on the schematic at ff, 1.14 V is
54 mV (pol=1).

The trial was not taken into the design (attempt 7 of the ENC note), so the
booster keeps 12 units and its 7.6/2 um loads.
