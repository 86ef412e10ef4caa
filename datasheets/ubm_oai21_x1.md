# ubm_oai21_x1

static CMOS mirror gate; drive x1; kit peer `sg13g2_o21ai_1`.

Layout picture: `build/datasheets/ubm_oai21_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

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
| A1 | input | 0.004695 | 0.004491 | 0.003372 | 1.39 | 0.004585 | 1.02 |
| A2 | input | 0.004256 | 0.004041 | 0.003341 | 1.27 | 0.004916 | 0.87 |
| B1 | input | 0.004596 | 0.004403 | 0.00321 | 1.43 | 0.005104 | 0.90 |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

1.92 x 7.56 um = 14.52 um^2: 4 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_o21ai_1`: 9.072 um^2 (one row); ratio ours / kit 1.60.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns; internal energy rise + fall, pJ (the two Liberties split it between the edges differently, so only the sum is compared). Our arcs use the worst sensitising side-input state (shown); the kit columns use the kit arc with that `when`, else its arc without one.

| arc | quantity | point | ours typ | ours slow | kit lib typ | kit lib slow | ratio typ | ratio slow | kit, our bench typ | ratio |
|---|---|---|---|---|---|---|---|---|---|---|
| A1->Y [!A2&B1] | delay rise | (0.0186, 0.001) | 0.0632 | 0.09603 | 0.06685 | 0.09723 | 0.95 | 0.99 | 0.07293 | 0.87 |
| A1->Y [!A2&B1] | delay rise | (0.3294, 0.0648) | 0.5481 | 0.7977 | 0.6266 | 0.9082 | 0.87 | 0.88 | 0.6143 | 0.89 |
| A1->Y [!A2&B1] | delay fall | (0.0186, 0.001) | 0.04839 | 0.07473 | 0.04632 | 0.07059 | 1.04 | 1.06 | 0.04999 | 0.97 |
| A1->Y [!A2&B1] | delay fall | (0.3294, 0.0648) | 0.4281 | 0.6369 | 0.4446 | 0.6638 | 0.96 | 0.96 | 0.4248 | 1.01 |
| A1->Y [!A2&B1] | internal energy rise + fall | (0.0186, 0.001) | 0.01039 | 0.008455 | 0.009914 | 0.008044 | 1.05 | 1.05 | 0.01103 | 0.94 |
| A1->Y [!A2&B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.01058 | 0.008621 | 0.009465 | 0.007643 | 1.12 | 1.13 | 0.01119 | 0.95 |
| A2->Y [!A1&B1] | delay rise | (0.0186, 0.001) | 0.06683 | 0.1 | 0.05846 | 0.0864 | 1.14 | 1.16 | 0.06668 | 1.00 |
| A2->Y [!A1&B1] | delay rise | (0.3294, 0.0648) | 0.5389 | 0.7964 | 0.646 | 0.9151 | 0.83 | 0.87 | 0.6222 | 0.87 |
| A2->Y [!A1&B1] | delay fall | (0.0186, 0.001) | 0.05372 | 0.08319 | 0.03934 | 0.05945 | 1.37 | 1.40 | 0.04301 | 1.25 |
| A2->Y [!A1&B1] | delay fall | (0.3294, 0.0648) | 0.4345 | 0.647 | 0.4356 | 0.65 | 1.00 | 1.00 | 0.4156 | 1.05 |
| A2->Y [!A1&B1] | internal energy rise + fall | (0.0186, 0.001) | 0.01218 | 0.009753 | 0.007286 | 0.00607 | 1.67 | 1.61 | 0.008819 | 1.38 |
| A2->Y [!A1&B1] | internal energy rise + fall | (0.3294, 0.0648) | 0.01237 | 0.009997 | 0.007231 | 0.005856 | 1.71 | 1.71 | 0.0091 | 1.36 |
| B1->Y [!A1&A2] | delay rise | (0.0186, 0.001) | 0.02885 | 0.04125 | 0.02621 | 0.03618 | 1.10 | 1.14 | 0.02987 | 0.97 |
| B1->Y [!A1&A2] | delay rise | (0.3294, 0.0648) | 0.342 | 0.461 | 0.4112 | 0.548 | 0.83 | 0.84 | 0.3812 | 0.90 |
| B1->Y [!A1&A2] | delay fall | (0.0186, 0.001) | 0.04619 | 0.07188 | 0.03053 | 0.04567 | 1.51 | 1.57 | 0.0427 | 1.08 |
| B1->Y [!A1&A2] | delay fall | (0.3294, 0.0648) | 0.4355 | 0.6365 | 0.4507 | 0.6517 | 0.97 | 0.98 | 0.4284 | 1.02 |
| B1->Y [!A1&A2] | internal energy rise + fall | (0.0186, 0.001) | 0.009686 | 0.007961 | 0.004141 | 0.003589 | 2.34 | 2.22 | 0.008396 | 1.15 |
| B1->Y [!A1&A2] | internal energy rise + fall | (0.3294, 0.0648) | 0.009982 | 0.008133 | 0.004533 | 0.003709 | 2.20 | 2.19 | 0.008857 | 1.13 |

| leakage, mean of input states (pW) | ours | kit lib | ratio |
|---|---|---|---|
| typ | 76.02 | 126.6 | 0.60 |
| slow | 433.5 | 493.3 | 0.88 |

Kit peer on our bench (typ): leakage 69.19 pW; ratio 1.10.

Kit-bench figures: reports/compare_kit.md (typ only); the kit lib's energies and capacitances come from its own bench, which differs from ours (see that report's notes).
