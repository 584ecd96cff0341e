Idle range-B feedback plate on the reference
============================================

Seen in loop_csa while switching the range-B feedback capacitor. With its open
input plate tied to the CSA reference in range A, the phase margin collapsed.

Cause: the 2.02 pF capacitor then coupled the CSA output onto the filtered
reference, which is a second input of the amplifier, and closed a parasitic
loop through it.

Fix: in range A the idle plate is tied to the follower output (fb), the plate
that is already driven, so the capacitor holds no charge and couples nothing
into the reference.
