=====================================
schist-shaper design review record
=====================================

1 Method
========

The plan of the channel was reviewed before any design work against the
requirements alone. Each case below is a concrete failure worked through the
plan by hand (headroom, range, stability, start-up and noise at the worst
corner). The plan was changed for each one, and no limit was eased. A second
reading of the plan added the cases S1 to S3. The last column names the
testbench or run that now covers the case.

2 Cases from the first review
=============================

The table gives each case, its severity, the fix taken into the design and its
coverage.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Range B, +500 fC, slow_cold and fast_hot. Rf carries no DC, so the CSA
       output rests at the reference and the falling step drove the cascode
       node into triode, clipping near 100 to 175 fC.
     - high
     - NMOS follower inside the CSA loop lifts the cascode node one Vgs above
       the output. The polarity selects the reference (about 0.15 V for
       negative and 0.45 V for positive charge).
     - nonlinearity_b and pulse_b at every corner; function bench (both
       modes)
   * - R2
     - ENC in range B at fast_hot. The reference filter is a parallel noise
       current (4kT/R)(Ct/C)^2 at the input above its corner.
     - high
     - Filter sized as a parallel source, R C^2 of 2.2e-14 Ohm F^2 or more.
       Benches start from the operating point.
     - enc_a and enc_b at every corner at 27 C and 85 C
   * - R3
     - ENC in range A at fast_hot and 85 C with 1.2 mA in the CSA and the
       range-B capacitor hanging on the input.
     - medium
     - CSA pair at 0.7 mA a side. The range-B feedback capacitor is switched
       at its input plate. Input node at or below 4.5 pF.
     - enc_a at fast_hot and 85 C
   * - R4
     - ENC in range B. The first shaper's resistor R1 acts as 4kT/(R1 k^2) at
       the input, and range B weighs every source after the CSA 3.65 times
       more.
     - medium
     - Noise budgets for both ranges, the CSA rise time counted in the
       peaking budget.
     - enc_b at every corner
   * - R5
     - Full-scale hits at 50 kHz in range B. With a fixed Rf the residual
       before a hit clips the CSA on the next one.
     - medium
     - Rf switched with Cf so that Rf Cf is 1.5 us in both ranges. CSA swing
       budget of 0.29 V.
     - pileup bench (two full-scale hits 2 us apart, range B, tt); the
       model's 50 kHz pile-up record is not built yet
   * - R6
     - Range A at 100 fC, tt and slow_cold. An undegenerated differential
       difference pair in the driver turns off near the peak.
     - high
     - The driver is a two-stage amplifier with rppd input and feedback
       resistors, so its summing nodes stay at vcm and no pair sees the
       signal swing (section 4).
     - nonlinearity_a and nonlinearity_b at slow_cold
   * - R7
     - Range B, +500 fC, slow_cold. The single-ended drive moves the first
       shaper's input common mode and squeezes its tail.
     - medium
     - First shaper input pair sized for the common mode that the pole-zero
       network and R1 set. Its tail stays at 0.16 V or more with a
       full-scale step of either sign from either reference at slow_cold.
     - nonlinearity_b at slow_cold
   * - R8
     - fast_hot with bcs cap_cmim. The gain follows 1/Cf, so a full-scale
       pulse leaves the SAR window.
     - low
     - Cf of 0.505 pF and 2.525 pF. The baselines are 0.433 vdd (plus and
       minus 0.52 V at 1.2 V), so they stay in the window at 1.32 V.
     - sensitivity rows at every corner; the function bench checks the
       plus and minus 0.6 V window
   * - R9
     - Undershoot over mismatch. A signed undershoot prints a small negative
       value, which fails a lone maximum.
     - medium
     - Undershoot printed as max(0, baseline - least value after the peak)
       over the peak.
     - tests of tools/enc.py with tails on both sides of the baseline

3 Cases from the second reading
===============================

The table gives the cases found by a second reading of the plan, with what
was done on each.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Every binding row runs in the channel configuration on the schematic
       csa_core, so added input capacitance from the layout could move ENC
       past its limit unseen.
     - high
     - The csa_core configuration of kind analog must run every binding
       channel bench on the extracted netlist, at the same corners and
       limits, and gate the release.
     - not built yet; listed in signoff/pending
   * - S2
     - Range A, negative charge, fast_hot. The constant-gm current raises the
       sink degeneration drop hot, while the follower Vgs falls, so the
       cascode node idles below its floor with a fixed 0.15 V reference.
     - high
     - The reference taps are a vdd divider less a replica of the follower
       Vgs, and the sink drop is 0.2 V. The cascode node idles 0.16 V above
       its floor at fast_hot. At slow_cold the 0.29 V swing fits with 20 mV
       to 50 mV to spare.
     - linearity_a, linearity_b, pulse_a and pulse_b at every corner
   * - S3
     - Loop benches that sweep neither range nor polarity can pass while a
       mode in use is unstable.
     - medium
     - Every loop bench runs every range and polarity combination and prints
       the least margin. loop_csa runs both polarities at each point of its
       row.
     - loop_csa, loop_shaper1, loop_biquad, loop_driver
