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

RESULTS_TABLE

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
