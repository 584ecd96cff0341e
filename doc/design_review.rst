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
       the output. The polarity selects the reference (0.28 V for negative
       and 0.51 V for positive charge at tt), a vdd tap less a replica of
       the follower Vgs.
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
     - CSA pair at 0.66 mA a side. The range-B feedback capacitor is
       switched at its input plate. The CSA's own input capacitance is about
       2 pF with x held, 4.3 pF open loop at 1 MHz. ENC is still missed (V3).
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
       model's 50 kHz pile-up record (make pileup, runs/pileup.md), with
       the CSA clip levels that the model bench takes from a swing sweep
       at each corner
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
     - csa_core is drawn, and the channel configuration simulates its
       extraction in every binding row at the same corners and limits. Its
       own configuration of kind analog judges DRC, LVS, the extraction and
       the CSA loop margin on it.
     - every channel row; the csa_core configuration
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

4 Changes after the review
==========================

The built design departs from the plan in the points below. Each change has a
design note in doc/notes.

* The CSA core is a gain-boosted folded cascode with one booster on the
  output-side cascode and a static cascode on the mirror side, with its bias
  lines filtered near 30 kHz. Its high-impedance node x is a port, and the
  feedback network adds 8.3 pF of compensation there in range B.
* The CSA reference taps are shares of vdd less a replica of the follower's
  Vgs, filtered by 15 Mohm and 64 pF.
* The pole-zero network has k = 8, shaper1 has one pole, the biquad two, and
  the driver is the fourth and last pole.
* The driver is a two-stage amplifier with resistive feedback, gain 2, and a
  baseline of 0.42 vdd (0.504 V at 1.2 V) from a resistor string switched by
  pol, so that it stays inside the SAR window at 1.32 V.

The changes were reviewed in the same way as the plan, by a reviewer with no
part in them, who simulated the failing cases. The table gives each case, its
severity, what was done and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Range A, -100 fC, slow_cold. The driver's Miller capacitors took 43 uA
       each while slewing, which steered its 95 uA input pair off, so
       nonlinearity_a was 0.991 % and 1.67 % at ss with bcs passives.
     - high
     - The input pair runs at twice its former current with rppd source
       degeneration, so gm is unchanged. nonlinearity_a at slow_cold is now
       0.08 %.
     - linearity_a at every corner
   * - V2
     - Range B at slow_cold. The range switches at vcm have 0.57 V of gate
       drive, so their resistance adds 15 ns to 21 ns of delay that does not
       follow rppd times cap_cmim. peaking_b was 359.8 ns against 360 ns.
     - medium
     - The driver's switches were widened four times. The switches of
       shaper1 and the biquad are listed in signoff/pending.
     - pulse_b and linearity_b at slow_cold
   * - V3
     - ENC at fast_hot, 85 C: 1105 e (A) and 1967 e (B). The pair alone gives
       820 e in range A, and the booster, the loads and the sinks add 423 e.
     - high
     - Not fixed. Recorded as attempt 3 in the ENC note and listed in
       signoff/pending.
     - enc_a and enc_b with the share of each block
   * - V4
     - Supply to differential output at tt: 0.42 V/V at 1 kHz and 0.87 V/V
       at 1 MHz in range A, through the baseline string and a path in the CSA.
     - medium
     - Not fixed. The supply bench of the built channel gives 0.42 V/V at
       both frequencies in range A at tt, and up to 0.72 V/V over the
       corners. The split by block (runs/supply.md) gives the driver's
       baseline string 0.43 V/V at every frequency, and at 1 MHz the CSA
       core with its bias lines, the shaper1 copy follower and mode line rb
       up to 0.46, 0.33 and 0.36 V/V. Three attempts in the supply rejection
       note (a filtered, buffered baseline level, filtered mode lines and
       follower bodies on their source) reached 0.32 V/V at best at tt and
       cost driver gain, so none was taken. The row is listed in
       signoff/pending at 0.723 V/V (slow_cold, range A, 1 MHz).
     - supply bench and the supply_rejection row (0.1 V/V) at every corner;
       the supply_paths split (make supply)
   * - V5
     - Mode B at fast_hot. The baseline was +0.585 V, 2.4 sigma of mismatch
       from the window edge.
     - low
     - Baseline lowered to 0.42 vdd.
     - function at every corner
   * - V6
     - The reference follower of the pole-zero copy network is 12 mV to
       27 mV off at slow_cold, which moves the range-B baseline by up to
       -27 mV. The baseline bench ran range A only.
     - low
     - The baseline bench now runs both ranges and prints the larger offset.
       The follower is not changed yet.
     - baseline (stretch row)
   * - V7
     - The reference filter met R C^2 of 2.2e-14 Ohm F^2 only at tt. At
       fast_hot it was 1.26e-14.
     - low
     - Filter capacitor raised to 64 pF, 3.2e-14 at fast_hot.
     - enc_b at fast_hot with the reference-filter share
   * - V8
     - Sensitivity at slow_cold below the stretch rows, through V1 and V2.
     - low
     - Range A is 9.2 mV/fC after the fix of V1. Range B waits for V2.
     - sensitivity rows (stretch)

5 Cases from the review of the first build and of the revised plan
==================================================================

The first build was reviewed against the requirements with short simulations
of the schematic, and the input pair's ENC floor was measured on the kit's
models. The revised plan was then reviewed by hand calculation. The CSA core
was resized once for its layout after these reviews, drawn, and extracted,
and every channel row is now judged with the CSA core extracted (parallel
fingers merged). The table gives each case, its severity, what was done and
the test or run that covers it. Figures come from the sign-off run kept in
runs/channel-signoff.md unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E1
     - ENC in range A at fast_hot and 85 C. The pair, the detector
       resistance and Rf alone come to 837 e at the 1.72 mA tail
       (runs/enc-floor.md), so the 800 e row cannot be met within the power
       row with a PMOS pair.
     - high
     - Current moved to the pair (tail 1.72 mA, later stages 0.84 mA), pair
       at 5040/0.2 um a device, loads at 400/1 um, most sink degeneration
       that x allows (0.18 V), range-B Rf raised to 0.86 Mohm. ENC is 959 e
       (A) and 1585 e (B) at fast_hot and 85 C with the core extracted.
       Both rows stay listed as out of reach.
     - enc_a and enc_b at every corner at 27 and 85 C with the breakdown by
       block and inside the core; the floor record of `make enc-floor`
       (runs/enc-floor.md)
   * - F1
     - Peaking at the crossings, 195.1 ns and 363.7 ns at ss, wcs, 1.14 V,
       85 C, and 125.7 ns and 236.3 ns at ff, bcs, 1.32 V, -20 C.
     - high
     - The range-B capacitor switches of shaper1 and the biquad were made
       four times wider. The delay that does not follow rppd times cap_cmim
       is now within 2 ns in every block (delay bench). The product alone is
       1.22 and 0.81 of nominal at the two crossings, so both stay out of
       the window without a trim and are listed in signoff/pending.
     - pulse_a and pulse_b at every locked corner; runs/crossings.md
   * - F2
     - Range B with negative charge at fast_hot. The DC current of the
       pole-zero copy network through shaper1's one-stage follower moved the
       baseline to -587.8 mV, 12 mV from the SAR window.
     - medium
     - The copy follower has a second stage (an NMOS sink on its output),
       so it holds the copy within 3 mV of the CSA reference in every range
       and polarity at every corner.
     - window bench (all four combinations inside the SAR window, and the
       copy offset within 5 mV) at every corner
   * - F3
     - CSA output cascode in triode at ff, 1.14 V, 85 C, and the load mirror
       below its saturation voltage with pol = 1, because the
       negative-charge reference followed vdd.
     - medium
     - The references no longer come from a supply divider. For negative
       charge vref is a unit current through 74 kohm, so x sits one follower
       Vgs above a current-times-rppd level like the folding node's. For
       positive charge x idles a fixed drop below vdd. The load mirror sits
       at 0.235 V. Every core device keeps at least 55 mV above saturation
       at the locked corners and 51.5 mV at ff, 1.14 V, 85 C. At that
       crossing the range-A step no longer fits on x, and nonlinearity is
       2.52 % (A) and 6.05 % (B) there (runs/crossings.md), which is listed.
     - csa_margin bench and its row at every corner, both polarities;
       runs/crossings.md
   * - P1
     - Range B at fast_hot and 85 C. With every source counted, range B
       reaches about 1450 e, and range A about 900 e.
     - high
     - Both ENC rows are declared out of reach at fast_hot and 85 C, with
       the floor record and the attempts in the ENC note. The booster
       (357 e in A against 150 e budgeted) and the later stages in range B
       (about 700 e against 300 e) are the largest overruns.
     - enc_a and enc_b breakdowns; runs/enc-floor.md
   * - P2
     - CSA phase margin at 0 pF with the wider pair. The fold pole falls
       toward the crossover with 0.1 mA a cascode branch.
     - high
     - Each cascode branch carries 0.2 mA, and the booster has 10 pF on its
       output (gm over C near 13 MHz). The drawn wiring costs 6 to 14
       degrees at 0 pF. The least margin is 59.4 degrees on the extracted
       core (slow_cold, range B, 0 pF).
     - loop_csa at 0 and 40 pF, both ranges and polarities, at every corner,
       on the extracted core, in both configurations
   * - P3
     - The later stages cannot hold 300 e in range B on 0.65 mA.
     - medium
     - The later stages share 0.84 mA (driver pair 180 uA with source
       degeneration, common-mode amplifier 40 uA, longer loads in shaper1
       and the biquad). They add about 700 e in range B at fast_hot and
       85 C. The whole channel takes 3.99 mW at tt, above the plan's 3.9 mW
       and 8 uW under the power row.
     - stage_current bench and its row (0.75 to 0.85 mA); power; enc_b
       breakdown; linearity_a at slow_cold
   * - P4
     - Range-B Rf of 1.2 Mohm under two full-scale hits 2 us apart leaves
       the CSA more swing than it has.
     - medium
     - Range-B Rf is 0.86 Mohm at tt (rhigh in parallel with the 3 Mohm
       string) and Rpz seven units. The residual after 2 us is 46 to 99 mV
       over the corners. The second-peak error is 0.78 % at tt; at fast_hot
       it is 2.1 %, because x reaches the cascode's floor there, which is
       the same cause as the F3 crossing.
     - pileup bench and its row at tt; pileup at every corner in the ENC
       note
   * - P5
     - The gate current of the larger pair through the reference filter
       lifts vref by 41 to 61 mV at bcs and 85 C.
     - medium
     - Filter rebalanced to 5.25 Mohm with 96 pF (R C^2 of 2.55e-14 Ohm F^2
       at bcs and 85 C by the kit's factors). vref rises by 10.6 mV at
       fast_hot.
     - csa_margin at fast_hot; linearity at ff, 1.14 V, 85 C
       (runs/crossings.md)

The drawn core is checked in its own configuration: zero DRC errors in the
kit's decks, an LVS match, a capacitance-only extraction, the CSA loop margin
on the extraction and a planted layout fault (one pair row's n-well tied to
vdd) that LVS must catch. Magic's extraction has one transistor a gate finger,
which made every channel bench about eight times slower, so both
configurations simulate it with its parallel fingers merged
(tools/merge_fingers.py), a netlist that the sign-off checks against the
schematic and against Magic's capacitance.
