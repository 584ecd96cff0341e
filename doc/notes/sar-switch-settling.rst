SAR switch settling under a 10 MS/s clock
=========================================

The SAR sampling record (``make sar-sampling``, runs/sar-sampling.md, schematic
blocks with the CSA core extracted) gives a worst sample error of 40.5 mV in
range B at slow_cold, of which 38.4 mV is the sampling switch and its 1 pF and
8.5 mV the driver. The switch of the SAR load fixture (4 um NMOS and 8 um PMOS
at 0.13 um) has little gate drive at 1.14 V and -20 C with the output near
vdd/2, so the array does not settle from the comparator's common mode within
the 30 ns track phase. The driver's part comes mostly from the mean input
current of the array at 10 MS/s, about 1 pF times the output swing at the clock
rate, which shifts the output by 4 mV to 8.5 mV at every corner.

This is not fixed. The switch belongs to the SAR, which is not part of this IP,
so its size and the track time are for the SAR design. A wider switch or a
longer track phase would remove most of the 38 mV. The record is kept, and no
row judges it.
