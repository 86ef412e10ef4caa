# ubm_aoi21_x2

static CMOS mirror gate; drive x2; kit peer `sg13g2_a21oi_2`.

Layout picture: `build/datasheets/ubm_aoi21_x2.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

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
| A1 | input | 0.008239 | 0.007807 | 0.005813 | 1.42 | 0.008328 | 0.99 |
| A2 | input | 0.008537 | 0.008119 | 0.00608 | 1.40 | 0.008763 | 0.97 |
| B1 | input | 0.00916 | 0.008775 | 0.00564 | 1.62 | 0.008658 | 1.06 |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

2.88 x 7.56 um = 21.77 um^2: 6 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_a21oi_2`: 14.52 um^2 (one row); ratio ours / kit 1.50.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns; internal energy rise + fall, pJ (the two Liberties split it between the edges differently, so only the sum is compared). Our arcs use the worst sensitising side-input state (shown); the kit columns use the kit arc with that `when`, else its arc without one.

| arc | quantity | point | ours typ | ours slow | kit lib typ | kit lib slow | ratio typ | ratio slow | kit, our bench typ | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| A1->Y [A2&!B1] | delay rise | (0.0186, 0.001) | 0.05883 | 0.08723 | 0.04269 | 0.06259 | 1.38 | 1.39 | 0.04504 | 1.31 |
| A1->Y [A2&!B1] | delay rise | (0.3294, 0.0648) | 0.3478 | 0.4968 | 0.5374 | 0.7867 | 0.65 | 0.63 | 0.3339 | 1.04 |
| A1->Y [A2&!B1] | delay fall | (0.0186, 0.001) | 0.04761 | 0.07355 | 0.0361 | 0.05379 | 1.32 | 1.37 | 0.03822 | 1.25 |
| A1->Y [A2&!B1] | delay fall | (0.3294, 0.0648) | 0.2959 | 0.4189 | 0.4669 | 0.6675 | 0.63 | 0.63 | 0.2969 | 1.00 |
| A1->Y [A2&!B1] | internal energy rise + fall | (0.0186, 0.001) | 0.02283 | 0.01829 | 0.01447 | 0.01199 | 1.58 | 1.53 | 0.01667 | 1.37 |
| A1->Y [A2&!B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.0231 | 0.01876 | 0.01415 | 0.0115 | 1.63 | 1.63 | 0.01698 | 1.36 |
| A2->Y [A1&!B1] | delay rise | (0.0186, 0.001) | 0.05091 | 0.07589 | 0.05101 | 0.07451 | 1.00 | 1.02 | 0.05368 | 0.95 |
| A2->Y [A1&!B1] | delay rise | (0.3294, 0.0648) | 0.3385 | 0.4834 | 0.5454 | 0.7985 | 0.62 | 0.61 | 0.3432 | 0.99 |
| A2->Y [A1&!B1] | delay fall | (0.0186, 0.001) | 0.04302 | 0.06703 | 0.04072 | 0.06094 | 1.06 | 1.10 | 0.04355 | 0.99 |
| A2->Y [A1&!B1] | delay fall | (0.3294, 0.0648) | 0.301 | 0.4149 | 0.45 | 0.6615 | 0.67 | 0.63 | 0.2927 | 1.03 |
| A2->Y [A1&!B1] | internal energy rise + fall | (0.0186, 0.001) | 0.01978 | 0.0161 | 0.0184 | 0.01496 | 1.07 | 1.08 | 0.02012 | 0.98 |
| A2->Y [A1&!B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.01996 | 0.01633 | 0.0176 | 0.01428 | 1.13 | 1.14 | 0.0204 | 0.98 |
| B1->Y [!A1&A2] | delay rise | (0.0186, 0.001) | 0.04949 | 0.07474 | 0.0307 | 0.04463 | 1.61 | 1.67 | 0.0441 | 1.12 |
| B1->Y [!A1&A2] | delay rise | (0.3294, 0.0648) | 0.3497 | 0.485 | 0.5508 | 0.7843 | 0.63 | 0.62 | 0.3453 | 1.01 |
| B1->Y [!A1&A2] | delay fall | (0.0186, 0.001) | 0.02282 | 0.03259 | 0.01979 | 0.02718 | 1.15 | 1.20 | 0.02034 | 1.12 |
| B1->Y [!A1&A2] | delay fall | (0.3294, 0.0648) | 0.2314 | 0.2971 | 0.3397 | 0.4631 | 0.68 | 0.64 | 0.2288 | 1.01 |
| B1->Y [!A1&A2] | internal energy rise + fall | (0.0186, 0.001) | 0.01594 | 0.01316 | 0.007175 | 0.006122 | 2.22 | 2.15 | 0.01321 | 1.21 |
| B1->Y [!A1&A2] | internal energy rise + fall | (0.3294, 0.0648) | 0.01649 | 0.01329 | 0.008156 | 0.006564 | 2.02 | 2.02 | 0.01405 | 1.17 |

| leakage, mean of input states (pW) | ours | kit lib | ratio |
|---|---|---|---|
| typ | 151.5 | 228.9 | 0.66 |
| slow | 858.7 | 878.1 | 0.98 |

Kit peer on our bench (typ): leakage 151.5 pW; ratio 1.00.

Kit-bench figures: reports/compare_kit.md (typ only); the kit lib's energies and capacitances come from its own bench, which differs from ours (see that report's notes).
