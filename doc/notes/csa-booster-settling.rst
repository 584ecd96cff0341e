Slow settling of the CSA behind a slow booster
==============================================

Seen in linearity_a and pulse_a at tt after the input pair was widened.
Sensitivity fell from 9.80 to 9.22 mV/fC and peaking rose from 157.5 to
163.3 ns. The CSA output step crept up for about 100 ns after the edge.

Cause: with 6 pF on the booster output, the booster's unity gain (its gm over
that node) was near 8 MHz, and the gain-boost doublet sat close to the range-A
loop crossover with the 18.5 pF detector (8 MHz). The slow doublet settling
lost part of the charge within the shaping time.

Fix: the booster output capacitor is 2 pF, which puts the booster's gm over
its load near 22 MHz, between the range-A crossover and the folding-node pole,
and the dominant-pole capacitor on x is 2 pF with 12 pF more in range B.
Range A at tt then gave 9.67 mV/fC and 157.3 ns.
