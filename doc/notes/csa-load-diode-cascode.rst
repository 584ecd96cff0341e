Cascode on the diode side of the CSA load mirror
================================================

Seen in the saturation-margin bench after the load mirror was given about 0.2 V.
The PMOS cascode on the diode side of the mirror had 77 mV across it at
fast_hot, 74 mV under its saturation voltage.

Cause: with the mirror gate on the cascode drain, that cascode gets the load's
Vsg less the mirror drop. At ff and 85 C the load's Vsg falls to about 0.33 V
while the mirror drop, a bias current through rppd, rises to 0.29 V
(0.21 V at tt).

Fix: the diode side has no cascode. The mirror device on the x side still sits
at the replica's drop (0.235 V at tt), and the diode device takes its own Vsg. The current
error from the unequal drains is a few uA and adds only input offset.
