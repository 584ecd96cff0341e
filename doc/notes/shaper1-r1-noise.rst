Noise of the first shaper's feedback resistor
=============================================

Seen in the first shaper1 cut on a .noise run with a noiseless CSA-like
source. Its feedback resistors R1 gave 308 e in range A and about 680 e in
range B, against 60 e planned.

Cause: R1 acts as a parallel noise current 4kT/(R1 k^2) at the CSA input, and
R1 k^2 equals tau1 G1 k / Cf. With k = 4, a charge gain G1 of 3 (set by the
swing of the shaper output) and tau1 near 50 ns, R1 k^2 is about 1 Mohm, far
below the 4 Rf that the plan asked for. Both sides of the fully differential
stage count.

Fix, in part: k was raised to 8 (Cpz of 4.03 pF in range A and 20.1 pF in
range B) and tau1 to about three times the biquad poles, so that R1 is larger.
shaper1 then gave 209 e in range A and 613 e in range B. The rest of the gap
is listed with the ENC rows.
