Model fit to the block transfers
================================

The model bench (``tools/model_bench.py``) fits the real-number model to the
ac transfers of the channel up to each block's output, in both modes, with
the CSA core extracted. The model gives each block a few poles and one zero,
while the circuits have more. Their extra poles and feedthrough sit above
5 MHz, where the chain has already lost most of its gain, but they still move
the peak.

The first fit took each block on its own over 3 kHz to 100 MHz. Its cascade
peaked 50 % to 58 % above the transistors at tt, because every block's misfit
above 30 MHz pulled its poles. Weighting each point by the channel's own
transfer and stopping at 30 MHz brought the error to 3.7 % in range A and
1.2 % in range B. Fitting each block to the measured transfer over the fitted
blocks before it left range A at 3.6 %, because the last block has too few
poles to take up what the others leave.

The fit now takes all blocks at once against the four measured transfers,
and also holds the model's step response to the one that the channel's ac
transfer gives from 0.5 to 1.6 times the peaking time. The step response is
the exact sine-integral sum on the sweep grid, so no transient run enters the
fit. The model's small-signal peak then lies within 0.1 % of the ac one at
every corner, and what is left of the agreement figure is the compression of
the transistors at full scale: 1.4 % (range A) at tt and 1.5 % at slow_cold
in scratch runs of the bench's decks. The sign-off run's figures are in the
datasheet.
