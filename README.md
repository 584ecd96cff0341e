# schist-shaper

schist-shaper is a single-channel charge readout front end for gaseous-detector
readout on IHP SG13G2, built on 1.2 V sg13_lv devices. A charge-sensitive
amplifier and a fourth-order semi-Gaussian shaper turn a detector pulse into a
differential voltage for a 10-bit SAR ADC. Its main figure is the equivalent
noise charge (ENC). Two ranges are selected by pins: range A gives 10 mV/fC at
160 ns peaking for negative charge on 18.5 pF, and range B gives 2 mV/fC at
300 ns for positive charge on 40 pF.

## Getting started

The tools of section 3 must be on the PATH and the IHP SG13G2 kit under
`$PDK_ROOT` (default `/opt/pdk`). The Makefile makes `.venv` itself, from
Python 3.11 or 3.13, with the exact versions of `requirements.txt`.

| command | what it prints | time on 8 cores |
|---------|----------------|-----------------|
| `make run` | the table below; it also writes `doc/plots/pulses_tt.png` | about 3 minutes from a fresh clone (162 s measured) |
| `make check` | the tests' summary, then each configuration's sign-off table and verdict, SIGNOFF OPEN while `signoff/pending` has rows | about 15 minutes (the sign-off of both configurations took 14 minutes) |

`make run` makes the venv, draws and extracts csa_core (`make gds`,
`make extract`), and runs the benches function, window, enc_a and enc_b at tt,
three at a time (`-j 3`, set by `RUN_JOBS`), with the simulator's output in
`build/run.log` and the runs in `build/run/spec/`. `tools/run_table.py` then
prints:

```
make run: corner tt (tt devices, 1.20 V, 27 C)
netlist: CSA core (csa_core) extracted from its layout, every other block (bias, csa_bias, shaper1, biquad, driver) from its schematic

range, pol               charge                  peak   peaking  sensitivity   baseline
A, 0 (negative), mode A  -100 fC on 18.5 pF  990.2 mV  159.7 ns  9.902 mV/fC  -504.4 mV
A, 1 (positive)          +100 fC on 18.5 pF  995.9 mV  159.7 ns  9.959 mV/fC  +504.9 mV
B, 0 (negative)          -500 fC on 40 pF    982.6 mV  294.9 ns  1.965 mV/fC  -502.7 mV
B, 1 (positive), mode B  +500 fC on 40 pF    988.4 mV  294.0 ns  1.977 mV/fC  +506.2 mV
sensitivity is the full-scale peak over its charge; baseline is outp - outn at rest

ENC, .noise estimate                         27 C    85 C
mode A: range A, negative charge, 18.5 pF   878 e   966 e
mode B: range B, positive charge, 40 pF    1431 e  1607 e

function: 2 of 2 modes correct; SAR window: 4 of 4 combinations inside
```

It exits 0 when every figure is there, both modes and all four combinations
are good and every run simulated the extracted core; otherwise it gives the
reason, such as each missing figure, and exits 1. It judges no limit: ENC is above its row at tt
too (section 2).

One bench at one corner, with the venv's python3 for its post script and the
extraction of `make extract` (or `--schematic` for the drawn core's schematic):

```
. .venv/bin/activate
signoff sim signoff/channel.toml pulse_a --corner slow_cold --samples 0 --out build/pulse_a
```

It prints the bench's figures and its rows (`pulse_a slow_cold:
op_step_mv=0.00042602, peaking_ns=188.37, peak_mv=895.67,
undershoot_pct=0.5397`, about 40 s), and
leaves `build/pulse_a/spec/values.csv`, `table.md` and the run folder
`pulse_a/slow_cold/` with its deck, logs and waveforms. `signoff help spec`
tells the rest; the benches are listed in `signoff/channel.toml`.

## 1 Block diagram

```
            +-----+   +------------+   +---------+   +---------+
  in ------>| CSA |-->| P/Z shaper1|==>| biquad  |==>| driver  |==> outp, outn
            +-----+   +------------+   +---------+   +---------+
            Rf, Cf     Rpz, Cpz, R1 C1  bridged-T,    gain 2, last pole,
            by range   one pole         CT CMFB       baseline by pol
  range, pol --> mode inverters --> every switched element
  bias (beta-multiplier, start-up, vcm, CSA reference) --> every block
```

Each block is one hand-written SPICE subcircuit in `ip/`. The top cell is
`channel in outp outn range pol vdd vss` in `ip/channel.spice`. The CSA's
amplifier, `csa_core`, is drawn by `layout/csa_core.py` from the kit's PCells
with a common-centroid input pair, and its extraction is what every channel
testbench simulates.

| pin   | direction | function                                      |
|-------|-----------|-----------------------------------------------|
| in    | input     | detector input                                |
| outp  | output    | differential output to the SAR, positive side |
| outn  | output    | differential output to the SAR, negative side |
| range | input     | 0 selects range A, 1 selects range B          |
| pol   | input     | 0 for negative charge, 1 for positive charge  |
| vdd   | supply    | 1.14 V to 1.32 V                              |
| vss   | ground    |                                               |

## 2 Results

The table gives every row of the specification with its worst figure over the
locked corners tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives),
fast_hot (ff, 1.32 V, 85 C, bcs passives) and fast_hot_low (ff, 1.14 V, 85 C,
bcs passives). Binding rows are judged with the CSA core extracted from its
layout and every other block from its schematic. Every figure comes from the
run `signoff run signoff/channel.toml` on commit a65cc85 in the work tree,
whose table is kept in `runs/channel-signoff.md`. `signoff run
signoff/csa_core.toml` on commit 1ee0629 (`runs/csa_core-signoff.md`) still
holds, because the core and its layout have not changed since. ENC is a .noise
estimate. The bound with the kit's gate-to-contact estimate put back
(`make prelayout-bound`, `runs/prelayout-bound.md`) and the other records in
`runs/` were made on earlier commits, before the CSA bias lines, shaper1 and
the biquad were changed, and have not been rerun. In the source column, extracted CSA means the CSA core from its
extracted layout and every other block from its schematic, extracted means
csa_core alone from its layout, and model, extracted CSA means the real-number
model, fitted in the same run, against the former.

| row                                   | limit            | worst figure       | where                            | source               | status                          |
|---------------------------------------|------------------|--------------------|----------------------------------|----------------------|---------------------------------|
| ENC, range A, 18.5 pF                 | 800 e            | 1025.5 e           | fast_hot_low, 85 C               | extracted CSA        | missed                          |
| ENC, range B, 40 pF                   | 1300 e           | 1647.7 e           | fast_hot_low, 85 C               | extracted CSA        | missed                          |
| peaking time, range A                 | 128 to 192 ns    | 190.4 ns           | slow_cold (136.4 least)          | extracted CSA        | missed at crossings (section 7) |
| peaking time, range B                 | 240 to 360 ns    | 243.0 ns           | fast_hot (350.7 slow_cold)       | extracted CSA        | missed at crossings (section 7) |
| undershoot, range A                   | 2 %              | 0.98 %             | fast_hot_low                     | extracted CSA        | met                             |
| undershoot, range B                   | 2 %              | 0.93 %             | fast_hot_low                     | extracted CSA        | met                             |
| undershoot, range A, 20 samples       | 2 %              | 0.72 %             | tt                               | extracted CSA        | met                             |
| undershoot, range B, 20 samples       | 2 %              | 0.79 %             | tt                               | extracted CSA        | met                             |
| nonlinearity, range A, 100 fC         | 1 %              | 0.87 %             | fast_hot_low                     | extracted CSA        | met                             |
| nonlinearity, range B, 500 fC         | 1 %              | 0.26 %             | fast_hot_low                     | extracted CSA        | met                             |
| CSA loop phase margin, 0 and 40 pF    | 55 deg           | 61.9 deg           | slow_cold, 0 pF, range B         | extracted CSA        | met                             |
| shaper1 phase margin                  | 45 deg           | 57.9 deg           | fast_hot_low                     | extracted CSA        | met                             |
| biquad phase margin                   | 45 deg           | 105.4 deg          | fast_hot_low                     | extracted CSA        | met                             |
| driver phase margin                   | 45 deg           | 51.8 deg           | fast_hot_low                     | extracted CSA        | met                             |
| bias start-up                         | 1                | 1                  | every corner                     | extracted CSA        | met                             |
| function, both modes                  | 2 modes          | 2                  | every corner                     | extracted CSA        | met                             |
| power, 1.2 V, 27 C, every mode        | 4 mW             | 3.919 mW           | tt, range A, pol 1               | extracted CSA        | met                             |
| model against transistors             | 3 %              | 1.32 %             | fast_hot_low                     | model, extracted CSA | met                             |
| sensitivity, range A (stretch)        | 9 to 11 mV/fC    | 8.999 mV/fC        | slow_cold (10.89 fast_hot)       | extracted CSA        | missed                          |
| sensitivity, range B (stretch)        | 1.8 to 2.2 mV/fC | 2.186 mV/fC        | fast_hot (1.816 slow_cold)       | extracted CSA        | met                             |
| baseline offset, 20 samples (stretch) | 20 mV            | -13.1 mV           | tt, pol 1                        | extracted CSA        | met                             |

The CSA bias lines now clamp the drops that used to run its cascode node onto
the floor at fast_hot_low, and shaper1 idles about 50 mV under vcm, so both
nonlinearity rows and the model's agreement hold at every locked corner. Both
peaking windows hold at the locked corners and are missed at crossings that
the specification's ranges allow: both at ss, wcs, 1.14 V, 85 C, range B at
ff, bcs, 1.32 V, -20 C and range A narrowly at ff, wcs, 1.14 V, 85 C (section
7 of `doc/datasheet.rst` and `signoff/pending`). Both ENC rows are missed. At
each corner's own tail, sinks and loads, the input pair, the detector
resistance and Rf give a floor of 794 e in range A and 1307 e in range B at
fast_hot_low and 85 C (`make enc-floor`, `runs/enc-floor.md`), so neither row
is shown out of reach, and the attempts are recorded in `doc/notes/enc.rst`.
The range-A sensitivity is 0.001 mV/fC under its stretch limit at slow_cold.

The project's own rows hold the operating point of every chain bench (each
transient's first point within 1 mV of an operating-point run of the same
deck, under 1 uV in every run), the ENC ceilings (1036.2 e and 1689.3 e, the
worst figures above plus 1 %), pile-up, the SAR window in all four modes, the
pole-zero copy offset, the later-stage current (0.835 mA) and the CSA core's
saturation margin (54.9 mV at fast_hot_low), and all are met. The project's
supply row, at most 0.1 V/V from vdd to the differential output at 1 kHz and
1 MHz, is missed at every corner, worst 0.909 V/V at slow_cold, after six attempts
recorded in `doc/notes/supply.rst`. The SAR window row holds in all four
modes, but with 15.0 mV to spare at fast_hot_low, because the baseline is
still 0.42 vdd. The baseline reference that does not follow the supply is not
built yet and stands in `signoff/pending`. The open
rows are listed in `signoff/pending`, together with the tool row of the
extraction's missing gate-to-contact coupling and the crossings. Of the
planted circuit faults, the driver's tail of 9 units in place of 18 is now
caught by the model's agreement, and the
polarity decode fault leaves the circuit with no operating point, which the
function bench's guard now stops as an error that the sign-off does not count
as a catch, so it stands in `signoff/pending`. A third circuit fault, the
switch of the negative-charge reference tap gated from pn in place of pp,
comes with the tap switch of the power cut and fails the typical function row
(1 mode of 2 in `signoff sim` of the function bench at tt on a patched copy).
The layout fault is caught by LVS. The design review is kept in `doc/design_review.rst`, and each design
failure met has a note in `doc/notes/`.

![Pulses of the four mode combinations at tt, CSA core extracted](doc/plots/pulses_tt.png)

![csa_core layout](doc/plots/csa_core_layout.png)

## 3 Tools

The project needs these tools on the machine:

| tool | use |
|------|-----|
| `signoff` | the sign-off command, required; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every testbench |
| IHP SG13G2 kit under `$PDK_ROOT` | device models, PCells and rule decks |
| KLayout | draws csa_core from the kit's PCells (`layout/csa_core.py`) and runs the kit's DRC decks |
| Magic and Netgen | extraction and LVS of csa_core, run by `signoff` |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement code, installed in `.venv` by the Makefile |
| Icarus Verilog 13 | the real-number model, its testbenches and its records |

## 4 Use

The test command is `make check`. It runs the tests of the measurement code,
draws csa_core (`make gds`), extracts it (`make extract`) and then runs
`signoff run` on every configuration in `signoff/`. Rows that are not met yet
are listed in `signoff/pending`, so a run ends SIGNOFF OPEN until they are
closed.

Every binding row of the channel is judged with the CSA core extracted. Magic
writes one transistor for each gate finger, which slows every channel bench
about eight times, so `make extract` merges the parallel fingers
(`tools/merge_fingers.py`), writing each group as one finger's width with
`m` set to the finger count, and both configurations simulate that netlist.
That form keeps every per-finger term of the kit's model and gives Magic's
own per-finger netlist to 0.002 % of ENC (`doc/notes/enc.rst`). The
sign-off checks it against the schematic and against Magic's own capacitance.
The other blocks are simulated from their schematics.

The make targets below run outside CI and record their results in `runs/`.

| target | what it does |
|--------|--------------|
| `make run` | the four combinations of range and pol at tt with ENC of both modes, and the four full-scale pulses in `doc/plots/pulses_tt.png` (Getting started) |
| `make enc-floor` | the input pair, sinks and loads at each corner's own currents through an ideal CR-RC^4, every locked corner at 27 and 85 C, `runs/enc-floor.md` |
| `make prelayout-bound` | enc_a, enc_b and loop_csa on the merged extraction with `pre_layout=0` and again with `pre_layout=1`, every locked corner, `runs/prelayout-bound.md` |
| `make crossings` | each block's shortest bench at the corner crossings, `runs/crossings.md` |
| `make layout-plot` | `doc/plots/csa_core_layout.png` from the drawn core |
| `make enc-sweep` | ENC against detector capacitance at tt, 27 and 85 C, `runs/enc-sweep.md` and `doc/plots/enc_vs_cdet.png` |
| `make sar-sampling` | driver kickback and sample errors under a 10 MS/s SAR clock at three corners, `runs/sar-sampling.md` and `doc/plots/sar_sampling.png` |
| `make supply` | supply to differential output at 1 kHz and 1 MHz in both ranges, and its split by block, at the four locked corners, `runs/supply.md` |
| `make linearity-sweep` | peak against charge of the real-number model in both ranges up to 2.5 times full scale, `runs/linearity-sweep.md` and `doc/plots/model_linearity.png` |
| `make pileup` | the real-number model under 50 kHz Poisson hits in range B for 10 ms, `runs/pileup.md` and `doc/plots/model_pileup.png` |

| folder | content |
|--------|---------|
| ip/ | one block a file, and the parents csa and channel |
| benches/ | one ngspice deck a testbench, fixtures in benches/fixtures/ |
| model/ | the real-number model, its run top and its testbenches |
| layout/ | the drawing script of csa_core and its plot |
| tools/ | ENC, pulse and channel measurement, finger merge, floor and crossing runs, the model runner and its records |
| signoff/ | sign-off configurations, locked limits, open items |
| runs/ | recorded results of the sign-off and of the long make targets |
| tests/ | tests of the measurement code, test inputs, planted faults |
| doc/ | datasheet, design review, design notes, plots |
