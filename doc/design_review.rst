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
     - The driver's switches were widened four times, and those of shaper1
       and the biquad later too (case F1). peaking_b at slow_cold is
       354.0 ns.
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
     - Not fixed. Range A is 8.97 mV/fC and range B 1.795 mV/fC at
       slow_cold, both under their stretch limits of 9 and 1.8 mV/fC,
       because cap_cmim spreads by 10 % either way and the merged
       extraction now keeps the input pair's whole gate-drain capacitance
       (case G1). The range-B gain is taken by the work on the whole
       operating range.
     - sensitivity rows (stretch)

5 Cases from the review of the first build and of the revised plan
==================================================================

The first build was reviewed against the requirements with short simulations
of the schematic, and the input pair's ENC floor was measured on the kit's
models. The revised plan was then reviewed by hand calculation. The CSA core
was resized once for its layout after these reviews, drawn, and extracted,
and every channel row is now judged with the CSA core extracted (parallel
fingers merged). The table gives each case, its severity, what was done and
the test or run that covers it. Figures in this section come from the
sign-off run on commit 99e73b5, before the merge and the power cut of
section 6, unless another run is named.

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
       Both rows stayed listed as out of reach until the floor was taken at
       each corner's own currents (case H3).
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

6 Cases from the review of the drawn and extracted channel
==========================================================

The channel as built after the core was drawn was reviewed by four reviewers
with no part in it: one for the extraction and the ENC, one for the circuit at
its limits, one for the layout and the model, and one who used the project as
a new user would. Each ran single benches at one corner on a clean clone. The
revised plan was then reviewed by reading it with the lock and the records
(cases H1 to H5). The table gives each case, its severity, what was done and
the test or run that covers it. Cases that are taken by later work say so.
Figures come from the sign-off run kept in runs/channel-signoff.md unless
another run is named.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - enc_a at tt, 27 C: 837 e on the merged extraction, 880 e on Magic's
       own per-finger netlist. The merge wrote each group with ng = N, and
       the kit's outer fringe is cfrw/ng, so the pair kept one finger's
       fringe and lost 0.5 pF of gate-drain capacitance (1.253 pF against
       1.757 pF on xmin).
     - high
     - The merge writes each group as w/N, ng = 1, m = N with the junction
       areas and perimeters of one finger. enc_a at tt is 879.78 e merged
       against 879.80 e per finger at 27 C (ENC note). Every row was rerun
       on the new merge.
     - tests of tools/merge_fingers.py on the output form; the recorded
       run in the ENC note; every channel row
   * - G2
     - signoff writes pre_layout = 0 on every extracted MOS, which removes
       the kit's gate-to-contact estimate, and Magic's capacitance
       extraction does not add that coupling back, so the extracted
       figures are optimistic.
     - high
     - Listed in signoff/pending under extraction_gate_contact as a tool
       row. ``make prelayout-bound`` reruns enc_a, enc_b and loop_csa with
       pre_layout = 1 on the same extraction at every locked corner. The
       bound adds 71 to 84 e to enc_a and 51 to 63 e to enc_b, and the CSA loop
       keeps at least 63.2 deg on it.
     - runs/prelayout-bound.md
   * - G3
     - Power at tt with pol = 1: 4.009 mW in range A and 4.006 mW in range
       B, against 4 mW. The power bench ran range A with negative charge
       alone.
     - high
     - The power row is judged in all four combinations. The CSA output
       idles 0.1 V higher for positive charge, so the follower sink carries
       13 uA more through its output conductance. The folding sinks, the
       unused reference tap and the pcas replica were cut by 68 uW in all
       (design note on power in both polarities). The worst combination is
       3.934 mW.
     - power row at four combinations
   * - G4
     - Nonlinearity at ff, 1.14 V, 85 C: 2.52 % (A) and 6.05 % (B). The
       constant-gm current's drops across rppd grow while the supply is
       low, so x runs onto the cascode's floor.
     - high
     - The corner is locked as fast_hot_low, and every row runs there.
       nonlinearity_a (2.11 %), nonlinearity_b (6.42 %) and
       model_agreement (17.0 %, through the same compression) are listed
       in signoff/pending at that corner. The bias lines now clamp the
       folding-node and load-mirror drops and the negative-charge tap has a
       second floor (CSA swing note), and shaper1 idles 51 mV under vcm with
       wider biquad sinks (note on the later-stage swing at low supply).
       ``signoff sim`` on commit 7f86b28's circuits gave 0.87 % (A) and
       0.26 % (B) at fast_hot_low, schematic later stages, CSA core
       extracted.
     - every row at fast_hot_low
   * - G5
     - The chain benches did not check their operating point, and the ENC
       tool accepted a gain 10 % off. A failed operating point once gave
       2240 e (ENC note, attempt 5).
     - medium
     - Every chain bench compares the first point of each transient with
       an op run of the same deck on in, csa_out, outp and outn (H2). The
       ENC tool refuses a pulse gain more than 2 % from the ac gain. The
       worst gain check in the sign-off run is 0.22 %.
     - the op_step rows at every corner; tests of tools/enc.py at 1 % and
       3 %
   * - G6
     - A clean clone whose python3 is 3.13 got scipy 1.18.1, and two model
       tests failed on a ninth-order polynomial reference in seconds.
     - high
     - The reference is built stage by stage as zeros, poles and gain in
       microseconds, and requirements.txt pins every package to versions
       with wheels for Python 3.11 and 3.13.
     - tests/test_model.py under both interpreters; .ci/run on a clean
       clone with the minimal PATH
   * - G7
     - ``make run`` on a fresh clone failed in 20 s for want of the
       extraction, and printed rows as on the schematic.
     - medium
     - ``make run`` builds the venv, the GDS and the merged extraction and
       prints one table of the four combinations and the ENC of both modes
       at 27 C and 85 C, naming the extracted core. It fails with the
       reason when a figure is missing.
     - ``make run`` on a fresh clone; tests of tools/run_table.py
   * - G8
     - The model's noise is white, read at two spot frequencies, so its
       ENC is 5 % to 13 % under the transistors'.
     - medium
     - Taken by the work on the model (noise over the whole spectrum and a
       model ENC row).
     - not covered yet
   * - G9
     - The model's later stages are linear, so its linearity record reaches
       a peak that the driver cannot give.
     - medium
     - Taken by the work on the model (swing and compression of each later
       stage).
     - not covered yet
   * - G10
     - csa_core layout: foldx is 2.2 mm of Metal2 (1341 fF), the input runs
       beside the pair's n-well over untied substrate, the pair wells have
       no tap ring, and the follower sits close to the pair.
     - high
     - Taken by the redraw of csa_core on the floorplan of the plan.
     - not covered yet
   * - G11
     - The datasheet's modes table matched no run, review cases V2 and V8
       were stale, and the records named seven commits.
     - low
     - The modes table comes from ``make run``, V2 and V8 are brought up to
       date, and every figure of the README and the datasheet comes from
       the sign-off run on one commit, or names its own commit with the
       reason that it still holds.
     - a read of the datasheet against runs/
   * - H1
     - SAR window at fast_hot_low once the CSA's compression there is
       mended: the baseline is 0.42 vdd (0.479 V at 1.14 V) and a
       full-scale pulse with bcs capacitors about 1.09 V, so range A peaks
       at +0.614 V and range B at -0.604 V.
     - high
     - Not built yet, and listed in signoff/pending as baseline_reference.
       With the CSA's swing mended (G4) the window row still holds at
       fast_hot_low, with 15.0 mV to spare in range B with positive charge
       (sign-off run on commit a65cc85), because the later stages now swing
       less there than the estimate of 1.09 V.
     - window_modes at fast_hot_low
   * - H2
     - A fixed check of the CSA input against its reference fails good
       circuits, because the pair's gate current through Rf puts the CSA
       output 7.8 mV off at ff and 85 C.
     - high
     - The guard compares each transient's first point with an op run of
       the same deck, with optran off in the op, and prints op_step_mv.
       Fourteen project rows hold it under 1 mV at every corner. A good
       circuit gives under 1 uV. A transient started by optran alone gave
       341 mV (design note on the operating point of the chain benches).
       Two ceiling rows hold enc_a and enc_b at the worst figures of the
       sign-off run plus 1 %.
     - the op_step rows; enc_a_ceiling and enc_b_ceiling
   * - H3
     - The floor behind the out-of-reach analysis used an ideal 1.72 mA
       tail, while the constant-gm tail is 2.51 mA at fast_hot.
     - high
     - ``make enc-floor`` runs at each corner's own tail, sinks and loads,
       with the most degeneration that 1.14 V allows. The floor is
       794 e (A) and 1307 e (B) at fast_hot_low, 85 C. The range-A floor is
       under 800 e at every point and the range-B floor under 1300 e at
       every point but that one, so neither row is shown out of reach. Both
       stay pending as unmet. The constant-gm tail is
       kept.
     - runs/enc-floor.md; the ENC note
   * - H4
     - The model's noise is referred to the CSA alone, so range B stays
       about 12 % low with a perfect CSA fit.
     - medium
     - Taken by the work on the model.
     - not covered yet
   * - H5
     - A cut of 50 uW from 4.009 mW leaves 3.959 mW, above 3.95 mW.
     - medium
     - The cut is 75 uW in the worst combination, from the folding sinks
       (27 uA each), the unused reference tap and the pcas replica. The
       tail and the later stages (0.842 mA) keep their currents, and this
       split is the budget of the work that follows.
     - power row at four combinations; later_stage_current; the planted
       fault on the tap switch's gate, caught by function_typical
