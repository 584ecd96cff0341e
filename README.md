# schist-shaper

schist-shaper is a single-channel charge readout front end for gaseous-detector
readout on IHP SG13G2, built on 1.2 V sg13_lv devices. A charge-sensitive
amplifier and a fourth-order semi-Gaussian shaper turn a detector pulse into a
differential voltage for a 10-bit SAR ADC. Its main figure is the equivalent
noise charge (ENC). Two ranges are selected by pins: range A gives 10 mV/fC at
160 ns peaking for negative charge on 18.5 pF, and range B gives 2 mV/fC at
300 ns for positive charge on 40 pF.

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
`channel in outp outn range pol vdd vss` in `ip/channel.spice`.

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
corners tt (1.20 V, 27 C), slow_cold (ss, 1.14 V, -20 C, wcs passives) and
fast_hot (ff, 1.32 V, 85 C, bcs passives). Every figure comes from the
schematic, simulated by the run `signoff run signoff/channel.toml` on commit
9e31a76, whose table is kept in `runs/channel-signoff.md`. No layout is
extracted yet. ENC is a .noise estimate.

| row                                   | limit          | worst figure | where                   | status  |
|---------------------------------------|----------------|--------------|-------------------------|---------|
| ENC, range A, 18.5 pF                 | 800 e          | 1084 e       | fast_hot, 85 C          | missed  |
| ENC, range B, 40 pF                   | 1300 e         | 1863 e       | slow_cold, 85 C         | missed  |
| peaking time, range A                 | 128 to 192 ns  | 187.8 ns     | slow_cold (133.8 fast_hot) | met  |
| peaking time, range B                 | 240 to 360 ns  | 244.5 ns     | fast_hot (355.2 slow_cold) | met  |
| undershoot, range A                   | 2 %            | 0.82 %       | fast_hot                | met     |
| undershoot, range B                   | 2 %            | 0.81 %       | fast_hot                | met     |
| undershoot, range A, 20 samples       | 2 %            | 0.64 %       | tt                      | met     |
| undershoot, range B, 20 samples       | 2 %            | 0.77 %       | tt                      | met     |
| nonlinearity, range A, 100 fC         | 1 %            | 0.26 %       | fast_hot                | met     |
| nonlinearity, range B, 500 fC         | 1 %            | 0.20 %       | slow_cold               | met     |
| CSA loop phase margin, 0 and 40 pF    | 55 deg         | 64.7 deg     | slow_cold, 0 pF, range B | met    |
| shaper1 phase margin                  | 45 deg         | 81.3 deg     | fast_hot                | met     |
| biquad phase margin                   | 45 deg         | 103.0 deg    | fast_hot                | met     |
| driver phase margin                   | 45 deg         | 49.1 deg     | tt                      | met     |
| bias start-up                         | 1              | 1            | every corner            | met     |
| function, both modes                  | 2 modes        | 2            | every corner            | met     |
| power, 1.2 V, 27 C                    | 4 mW           | 3.35 mW      | tt                      | met     |
| model against transistors             | 3 %            | none         | model not built         | open    |
| sensitivity, range A (stretch)        | 9 to 11 mV/fC  | 9.11 mV/fC   | slow_cold (10.60 fast_hot) | met  |
| sensitivity, range B (stretch)        | 1.8 to 2.2 mV/fC | 1.755 mV/fC | slow_cold             | missed  |
| baseline offset, 20 samples (stretch) | 20 mV          | -41.6 mV     | tt, range B             | missed  |
| pile-up, second peak, range B (own)   | 1 %            | 0.73 %       | tt                      | met     |

At tt, `make run` gives a mode A pulse (-100 fC, 18.5 pF) of 979 mV peaking at
157.5 ns and a mode B pulse (+500 fC, 40 pF) of 984 mV at 295.3 ns, with ENC of
955 e and 1655 e at 27 C. The open rows and the parts not built yet (the
real-number model, the csa_core layout and its extracted sign-off) are listed
in `signoff/pending`. The design review is kept in `doc/design_review.rst`,
and each design failure met has a note in `doc/notes/`.

![Pulses of both modes at tt, schematic](doc/plots/pulses_tt.png)

## 3 Tools

The project needs these tools on the machine:

| tool | use |
|------|-----|
| `signoff` | the sign-off command, required; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every testbench |
| IHP SG13G2 kit under `$PDK_ROOT` | device models |
| Python 3 with numpy, scipy, matplotlib, pytest | measurement code, installed in `.venv` by the Makefile |

## 4 Use

The test command is `make check`. It runs the tests of the measurement code
and then `signoff run` on every configuration in `signoff/`. Rows that are not
met yet are listed in `signoff/pending`, so a run ends SIGNOFF OPEN until they
are closed.

`make run` simulates the channel at tt in both specification modes, prints the
peak, the peaking time and ENC, and writes `doc/plots/pulses_tt.png`.

| folder | content |
|--------|---------|
| ip/ | one block a file, and the parents csa and channel |
| benches/ | one ngspice deck a testbench, fixtures in benches/fixtures/ |
| tools/ | ENC, pulse and channel measurement, plotting |
| signoff/ | sign-off configuration, locked limits, open items |
| tests/ | tests of the measurement code, planted faults |
| doc/ | design review, design notes, plots |
