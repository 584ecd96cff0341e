Block delays from the leading edge
==================================

The delay bench first took the delay of each block as the difference of the
mean times (first moments) of the charge response at its input and output,
which add up along a linear chain. The biquad came out at -20 ns in range A
and -32 ns in range B at tt, because a tail of 0.5 % of the peak lasting 2 us
moves a first moment by more than 50 ns, and the pole-zero residue sets that
tail, not the block.

Fix: the delay of a block is the shift of the leading edge at half height
from its input to its output. It ignores the tails and agrees with the peaking
time of the whole chain to within the shape of the last stages.
