Noise of the shaper amplifier loads
===================================

Seen in the ENC breakdown of range B. The PMOS loads of the shaper1 and biquad
amplifiers gave about 275 e each in range B, with flicker, thermal and induced
gate noise of similar size.

Cause: the loads are wide and short, so their gm is close to that of the
input pairs, and the output devices copy their Vsg for the class-AB push.

Tried and dropped: 0.15 V of source degeneration in the loads weakened the push
against the pull, and the output common mode sagged by 50 mV to 100 mV in a
pulse. Long-channel loads (gm/Id of 7) shifted the output common mode the same
way. A square-law push-pull sink fixed the shift but left the shaper1
common-mode loop at 40 degrees at fast_hot, and a stronger common-mode diode
that restored it made the biquad compress by 7 % (nonlinearity_a 2.9 % at tt).
The original loads were kept. A decoupled output stage, so that the loads can
have a low gm, is the open fix.
