Latched states of the shaper amplifiers
=======================================

Three latched states were met in the shaper1 and biquad amplifiers.

Common-mode feedback steered into the first-stage loads latched with the
outputs low, because the amplifier inputs take their common mode from the
outputs through R1 or Rc, so the input pair turned off and the loop could not
recover. The common-mode feedback was moved back onto the output sinks.

Push-pull sinks driven only through 1.5 Mohm gave a common mode so slow that
the biquad output drifted by 0.37 V and 0.23 V during a pulse. The sink was
split into a part under common-mode control and a push-pull part.

In loop_shaper1 at slow_cold with pol = 1, the operating point failed and fell
back to a transient one, which left the 1 ms reference filter at 0.09 V, and
shaper1 latched with its outputs at 0 V and the pair off. A 5 uA start-up
current source on each output removed the state, and the operating point now
converges.
