# ubm_oai21_x2

static CMOS mirror gate; drive x2; kit peer `sg13g2_o21ai_1`.

Layout picture: `build/datasheets/ubm_oai21_x2.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

`Y = !((A1|A2)&B1)` (combinational).

| A1 | A2 | B1 | Y |
|---|---|---|---|
| 0 | 0 | 0 | 1 |
| 0 | 0 | 1 | 1 |
| 0 | 1 | 0 | 1 |
| 0 | 1 | 1 | 0 |
| 1 | 0 | 0 | 1 |
| 1 | 0 | 1 | 0 |
| 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 0 |

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A1 | input | 0.008302 | 0.007873 | 0.003372 | 2.46 | 0.004585 | 1.81 |
| A2 | input | 0.008758 | 0.008353 | 0.003341 | 2.62 | 0.004916 | 1.78 |
| B1 | input | 0.009353 | 0.008968 | 0.00321 | 2.91 | 0.005104 | 1.83 |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

2.88 x 7.56 um = 21.77 um^2: 6 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_o21ai_1`: 9.072 um^2 (one row); ratio ours / kit 2.40.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns; internal energy rise + fall, pJ (the two Liberties split it between the edges differently, so only the sum is compared). Our arcs use the worst sensitising side-input state (shown); the kit columns use the kit arc with that `when`, else its arc without one.

| arc | quantity | point | ours typ | ours slow | kit lib typ | kit lib slow | ratio typ | ratio slow | kit, our bench typ | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| A1->Y [!A2&B1] | delay rise | (0.0186, 0.001) | 0.06124 | 0.09147 | 0.06685 | 0.09723 | 0.92 | 0.94 | 0.07293 | 0.84 |
| A1->Y [!A2&B1] | delay rise | (0.3294, 0.0648) | 0.3479 | 0.4972 | 0.6266 | 0.9082 | 0.56 | 0.55 | 0.6143 | 0.57 |
| A1->Y [!A2&B1] | delay fall | (0.0186, 0.001) | 0.04947 | 0.07631 | 0.04632 | 0.07059 | 1.07 | 1.08 | 0.04999 | 0.99 |
| A1->Y [!A2&B1] | delay fall | (0.3294, 0.0648) | 0.2978 | 0.4216 | 0.4446 | 0.6638 | 0.67 | 0.64 | 0.4248 | 0.70 |
| A1->Y [!A2&B1] | internal energy rise + fall | (0.0186, 0.001) | 0.02306 | 0.01851 | 0.009914 | 0.008044 | 2.33 | 2.30 | 0.01103 | 2.09 |
| A1->Y [!A2&B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.02325 | 0.01887 | 0.009465 | 0.007643 | 2.46 | 2.47 | 0.01119 | 2.08 |
| A2->Y [!A1&B1] | delay rise | (0.0186, 0.001) | 0.05645 | 0.08559 | 0.05846 | 0.0864 | 0.97 | 0.99 | 0.06668 | 0.85 |
| A2->Y [!A1&B1] | delay rise | (0.3294, 0.0648) | 0.3567 | 0.4966 | 0.646 | 0.9151 | 0.55 | 0.54 | 0.6222 | 0.57 |
| A2->Y [!A1&B1] | delay fall | (0.0186, 0.001) | 0.04327 | 0.06647 | 0.03934 | 0.05945 | 1.10 | 1.12 | 0.04301 | 1.01 |
| A2->Y [!A1&B1] | delay fall | (0.3294, 0.0648) | 0.2899 | 0.4092 | 0.4356 | 0.65 | 0.67 | 0.63 | 0.4156 | 0.70 |
| A2->Y [!A1&B1] | internal energy rise + fall | (0.0186, 0.001) | 0.01914 | 0.01563 | 0.007286 | 0.00607 | 2.63 | 2.58 | 0.008819 | 2.17 |
| A2->Y [!A1&B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.01928 | 0.01573 | 0.007231 | 0.005856 | 2.67 | 2.69 | 0.0091 | 2.12 |
| B1->Y [A1&!A2] | delay rise | (0.0186, 0.001) | 0.02624 | 0.03717 | 0.02621 | 0.03618 | 1.00 | 1.03 | 0.02987 | 0.88 |
| B1->Y [A1&!A2] | delay rise | (0.3294, 0.0648) | 0.2487 | 0.3183 | 0.4112 | 0.548 | 0.60 | 0.58 | 0.3812 | 0.65 |
| B1->Y [A1&!A2] | delay fall | (0.0186, 0.001) | 0.04183 | 0.06477 | 0.03053 | 0.04567 | 1.37 | 1.42 | 0.0427 | 0.98 |
| B1->Y [A1&!A2] | delay fall | (0.3294, 0.0648) | 0.2989 | 0.4106 | 0.4507 | 0.6517 | 0.66 | 0.63 | 0.4284 | 0.70 |
| B1->Y [A1&!A2] | internal energy rise + fall | (0.0186, 0.001) | 0.01795 | 0.01479 | 0.004141 | 0.003589 | 4.34 | 4.12 | 0.008396 | 2.14 |
| B1->Y [A1&!A2] | internal energy rise + fall | (0.3294, 0.0648) | 0.01836 | 0.01485 | 0.004533 | 0.003709 | 4.05 | 4.00 | 0.008857 | 2.07 |

| leakage, mean of input states (pW) | ours | kit lib | ratio |
|---|---|---|---|
| typ | 152 | 126.6 | 1.20 |
| slow | 867.1 | 493.3 | 1.76 |

Kit peer on our bench (typ): leakage 69.19 pW; ratio 2.20.

Kit-bench figures: reports/compare_kit.md (typ only); the kit lib's energies and capacitances come from its own bench, which differs from ours (see that report's notes).
