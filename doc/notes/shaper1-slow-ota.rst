First shaper amplifier too slow
===============================

Seen in the first cut of shaper1. The OTA's second pole (15 MHz) sat below the
crossover, which gave closed-loop peaking near 6 MHz, slewing and a slow first
shaping pole.

Fix: a 40 uA second stage, wider L = 0.5 um PMOS loads, an L = 0.7 um input
pair, and the Miller capacitor cut from 2.1 pF to 0.5 pF.
