# ubm_aoi21_x1

static CMOS mirror gate; drive x1; kit peer `sg13g2_a21oi_1`.

Layout picture: `build/datasheets/ubm_aoi21_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

`Y = !((A1&A2)|B1)` (combinational).

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 0 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 0 |

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A1 | input | 0.004349 | 0.004139 | 0.003014 | 1.44 | 0.004408 | 0.99 |
| A2 | input | 0.004108 | 0.003891 | 0.003049 | 1.35 | 0.00411 | 1.00 |
| B1 | input | 0.004595 | 0.004402 | 0.002878 | 1.60 | 0.0046 | 1.00 |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

1.92 x 7.56 um = 14.52 um^2: 4 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_a21oi_1`: 9.072 um^2 (one row); ratio ours / kit 1.60.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns; internal energy rise + fall, pJ (the two Liberties split it between the edges differently, so only the sum is compared). Our arcs use the worst sensitising side-input state (shown); the kit columns use the kit arc with that `when`, else its arc without one.

| arc | quantity | point | ours typ | ours slow | kit lib typ | kit lib slow | ratio typ | ratio slow | kit, our bench typ | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| A1->Y [A2&!B1] | delay rise | (0.0186, 0.001) | 0.05822 | 0.0869 | 0.04691 | 0.06946 | 1.24 | 1.25 | 0.05086 | 1.14 |
| A1->Y [A2&!B1] | delay rise | (0.3294, 0.0648) | 0.5341 | 0.7884 | 0.5369 | 0.7867 | 0.99 | 1.00 | 0.5235 | 1.02 |
| A1->Y [A2&!B1] | delay fall | (0.0186, 0.001) | 0.04796 | 0.07509 | 0.03949 | 0.0595 | 1.21 | 1.26 | 0.0429 | 1.12 |
| A1->Y [A2&!B1] | delay fall | (0.3294, 0.0648) | 0.4357 | 0.6392 | 0.4674 | 0.6686 | 0.93 | 0.96 | 0.4313 | 1.01 |
| A1->Y [A2&!B1] | internal energy rise + fall | (0.0186, 0.001) | 0.01084 | 0.00877 | 0.007584 | 0.006295 | 1.43 | 1.39 | 0.009019 | 1.20 |
| A1->Y [A2&!B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.01105 | 0.009004 | 0.007359 | 0.005991 | 1.50 | 1.50 | 0.009264 | 1.19 |
| A2->Y [A1&!B1] | delay rise | (0.0186, 0.001) | 0.06538 | 0.09706 | 0.05494 | 0.08093 | 1.19 | 1.20 | 0.05811 | 1.12 |
| A2->Y [A1&!B1] | delay rise | (0.3294, 0.0648) | 0.5421 | 0.7999 | 0.5463 | 0.8 | 0.99 | 1.00 | 0.5324 | 1.02 |
| A2->Y [A1&!B1] | delay fall | (0.0186, 0.001) | 0.05194 | 0.08063 | 0.04373 | 0.0661 | 1.19 | 1.22 | 0.0469 | 1.11 |
| A2->Y [A1&!B1] | delay fall | (0.3294, 0.0648) | 0.4308 | 0.6425 | 0.4498 | 0.6619 | 0.96 | 0.97 | 0.4264 | 1.01 |
| A2->Y [A1&!B1] | internal energy rise + fall | (0.0186, 0.001) | 0.01224 | 0.009766 | 0.009407 | 0.007666 | 1.30 | 1.27 | 0.01047 | 1.17 |
| A2->Y [A1&!B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.01248 | 0.01008 | 0.009011 | 0.007279 | 1.39 | 1.39 | 0.01068 | 1.17 |
| B1->Y [A1&!A2] | delay rise | (0.0186, 0.001) | 0.05605 | 0.08489 | 0.04426 | 0.06558 | 1.27 | 1.29 | 0.04988 | 1.12 |
| B1->Y [A1&!A2] | delay rise | (0.3294, 0.0648) | 0.5431 | 0.7883 | 0.5608 | 0.7998 | 0.97 | 0.99 | 0.5353 | 1.01 |
| B1->Y [A1&!A2] | delay fall | (0.0186, 0.001) | 0.02523 | 0.0365 | 0.02226 | 0.03078 | 1.13 | 1.19 | 0.02286 | 1.10 |
| B1->Y [A1&!A2] | delay fall | (0.3294, 0.0648) | 0.3099 | 0.4195 | 0.3409 | 0.465 | 0.91 | 0.90 | 0.3078 | 1.01 |
| B1->Y [A1&!A2] | internal energy rise + fall | (0.0186, 0.001) | 0.008772 | 0.007205 | 0.00595 | 0.004949 | 1.47 | 1.46 | 0.00726 | 1.21 |
| B1->Y [A1&!A2] | internal energy rise + fall | (0.3294, 0.0648) | 0.009125 | 0.007398 | 0.006118 | 0.00499 | 1.49 | 1.48 | 0.007724 | 1.18 |

| leakage, mean of input states (pW) | ours | kit lib | ratio |
|---|---|---|---|
| typ | 75.76 | 114.5 | 0.66 |
| slow | 429.4 | 439 | 0.98 |

Kit peer on our bench (typ): leakage 75.76 pW; ratio 1.00.

Kit-bench figures: reports/compare_kit.md (typ only); the kit lib's energies and capacitances come from its own bench, which differs from ours (see that report's notes).
