# Supply rejection record

Written by tools/supply_record.py from `make supply` (benches/supply.sp and benches/supply_paths.sp, schematic blocks with the CSA core extracted), commit 84f37ee. This file is generated.

The supply carries 1 V of ac and the detector none. Each figure is |v(outp) - v(outn)| in V/V, range A as mode A (pol 0, 18.5 pF) and range B as mode B (pol 1, 40 pF). The supply_rejection row allows at most 0.1 V/V.

| corner | A, 1 kHz | A, 1 MHz | B, 1 kHz | B, 1 MHz | worst | row |
|---|---|---|---|---|---|---|
| tt | 0.420 | 0.393 | 0.488 | 0.766 | 0.766 | missed |
| slow_cold | 0.425 | 0.768 | 0.477 | 0.528 | 0.768 | missed |
| fast_hot | 0.412 | 0.472 | 0.495 | 0.956 | 0.956 | missed |
| fast_hot_low | 0.410 | 0.475 | 0.494 | 1.081 | 1.081 | missed |

The split puts the vdd pin of each block on a source of its own, and each source in turn carries the ac while the others are quiet. The shares are magnitudes of complex terms, so they do not add up to the total, which is the gain with every source on and matches the supply bench within 2 %. The total without the driver is the gain with every source on but the driver's.

## tt

| vdd pin of | A, 1 kHz | A, 1 MHz | B, 1 kHz | B, 1 MHz |
|---|---|---|---|---|
| bias cell | 0.009 | 0.009 | 0.055 | 0.016 |
| CSA core and bias lines | 0.002 | 0.216 | 0.003 | 0.596 |
| CSA feedback switch bodies | 0.000 | 0.035 | 0.000 | 0.011 |
| shaper1 | 0.000 | 0.295 | 0.001 | 0.207 |
| biquad | 0.000 | 0.053 | 0.000 | 0.073 |
| driver | 0.429 | 0.423 | 0.429 | 0.371 |
| mode line ra | 0.000 | 0.048 | 0.000 | 0.000 |
| mode line rb | 0.000 | 0.000 | 0.001 | 0.313 |
| mode line pn | 0.002 | 0.002 | 0.000 | 0.000 |
| mode line pp | 0.000 | 0.000 | 0.002 | 0.002 |
| SAR load switches | 0.000 | 0.000 | 0.000 | 0.000 |
| total | 0.420 | 0.393 | 0.488 | 0.766 |
| total without the driver | 0.009 | 0.229 | 0.060 | 0.422 |
| largest | driver | driver | driver | csa |

## slow_cold

| vdd pin of | A, 1 kHz | A, 1 MHz | B, 1 kHz | B, 1 MHz |
|---|---|---|---|---|
| bias cell | 0.006 | 0.007 | 0.042 | 0.018 |
| CSA core and bias lines | 0.002 | 0.496 | 0.003 | 0.431 |
| CSA feedback switch bodies | 0.000 | 0.037 | 0.000 | 0.010 |
| shaper1 | 0.000 | 0.242 | 0.001 | 0.185 |
| biquad | 0.000 | 0.066 | 0.000 | 0.083 |
| driver | 0.430 | 0.411 | 0.430 | 0.354 |
| mode line ra | 0.000 | 0.047 | 0.000 | 0.000 |
| mode line rb | 0.000 | 0.000 | 0.001 | 0.260 |
| mode line pn | 0.003 | 0.002 | 0.000 | 0.000 |
| mode line pp | 0.000 | 0.000 | 0.003 | 0.002 |
| SAR load switches | 0.000 | 0.000 | 0.000 | 0.000 |
| total | 0.425 | 0.768 | 0.477 | 0.528 |
| total without the driver | 0.005 | 0.358 | 0.048 | 0.251 |
| largest | driver | csa | driver | csa |

## fast_hot

| vdd pin of | A, 1 kHz | A, 1 MHz | B, 1 kHz | B, 1 MHz |
|---|---|---|---|---|
| bias cell | 0.014 | 0.013 | 0.077 | 0.018 |
| CSA core and bias lines | 0.001 | 0.341 | 0.004 | 0.715 |
| CSA feedback switch bodies | 0.000 | 0.031 | 0.000 | 0.012 |
| shaper1 | 0.001 | 0.342 | 0.002 | 0.241 |
| biquad | 0.000 | 0.037 | 0.000 | 0.058 |
| driver | 0.425 | 0.443 | 0.425 | 0.399 |
| mode line ra | 0.000 | 0.046 | 0.000 | 0.000 |
| mode line rb | 0.000 | 0.000 | 0.008 | 0.362 |
| mode line pn | 0.002 | 0.002 | 0.000 | 0.000 |
| mode line pp | 0.000 | 0.000 | 0.001 | 0.001 |
| SAR load switches | 0.000 | 0.000 | 0.000 | 0.000 |
| total | 0.412 | 0.472 | 0.495 | 0.956 |
| total without the driver | 0.014 | 0.539 | 0.076 | 0.561 |
| largest | driver | driver | driver | csa |

## fast_hot_low

| vdd pin of | A, 1 kHz | A, 1 MHz | B, 1 kHz | B, 1 MHz |
|---|---|---|---|---|
| bias cell | 0.016 | 0.012 | 0.071 | 0.014 |
| CSA core and bias lines | 0.002 | 0.311 | 0.005 | 0.834 |
| CSA feedback switch bodies | 0.000 | 0.032 | 0.000 | 0.011 |
| shaper1 | 0.001 | 0.354 | 0.002 | 0.241 |
| biquad | 0.000 | 0.037 | 0.000 | 0.059 |
| driver | 0.426 | 0.439 | 0.426 | 0.393 |
| mode line ra | 0.000 | 0.046 | 0.000 | 0.000 |
| mode line rb | 0.000 | 0.000 | 0.005 | 0.349 |
| mode line pn | 0.003 | 0.002 | 0.000 | 0.000 |
| mode line pp | 0.000 | 0.000 | 0.002 | 0.002 |
| SAR load switches | 0.000 | 0.000 | 0.000 | 0.000 |
| total | 0.410 | 0.475 | 0.494 | 1.081 |
| total without the driver | 0.016 | 0.493 | 0.075 | 0.691 |
| largest | driver | driver | driver | csa |
