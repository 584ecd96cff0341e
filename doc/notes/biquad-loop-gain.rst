Biquad gain lost with a quieter amplifier
=========================================

The biquad amplifier's loads went from L = 1 um to 2 um for less noise, and
its output stage from 60 uA to 45 uA for power. The range-A peak at tt fell by
3.4 % at the biquad output (delay bench, tt), because the second stage drives
the driver's input resistors and its gm sets most of the open-loop gain. The
lower current cost 2 % and the longer loads 1.4 %.

Fix: the output stage is back at 60 uA with L = 1 um, and the range-A input
resistor xraxa is 6.46 kOhm instead of 7.1 kOhm, so the range-A gain at tt is
within 0.5 % of what it was.
