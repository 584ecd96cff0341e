Testbench traps met
===================

The ENC benches first printed no figure: ngspice gave "no data saved for Noise
analysis", because a .save of the two outputs also stops the noise analysis
from keeping its vectors. The ENC decks save everything.

The integrated noise of each device that ngspice prints for the noise2 plot
(onoise_total_ of a device) read tens of volts in the whole channel, against a
total of 2 mV. The per-block ENC shares are therefore integrated from the
device spectra of the noise1 plot, which add up to the total spectrum, and the
breakdown fails when they do not.

A measure taken before a reset is lost with its plot, and so is a vector put in
the const plot. The baseline bench keeps the first range's offset in a shell
variable across the second run.

The first SAR sampling deck (benches/sar_sampling.sp) had ``option interp``
and four transient runs, and its waveforms read tens of volts, with the clock
node at 1.9 kV at one point, while the same deck without it gave the expected
pulse. The option is therefore left out, and tools/sar_sampling.py reads the
simulator's own time points. A clock delay of tpeak less four periods was
negative in range A and stopped the clock, so the first opening is now placed
three periods before the peak.
