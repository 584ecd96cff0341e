Latch-up tap distance
=====================

Seen in the first DRC run of the drawn CSA core: LU.a and LU.b errors (every
P+ Activ in an NWell, and every N+ Activ in the substrate, within 20 um of a
tie) over the long rows, which had one tap at their end.

Fix: every MOS row starts and ends with a tap, and a tap is placed between two
pattern groups whenever the next group would take the run past 30 um. Taps go
only between whole groups (ABBA, for example), so each group keeps its own
centroid and the input pair stays common-centroid.
