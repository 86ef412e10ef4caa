# ubm_bn_aoi21_x1

BiCMOS dynamic N cell: npn13G2 precharge and pull-down; drive x1; kit peer `sg13g2_a21oi_1`.

Layout picture: `build/datasheets/ubm_bn_aoi21_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA N cell, clock `CLK`; no keeper (the precharged level is held on the node's charge).

| phase | CLK | Y |
|---|---|---|
| precharge | 0 | 1, whatever the inputs |
| evaluate | 1 | `!((A1&A2)|B1)`: may only fall, and then holds until the next precharge |

Legal use: the inputs change only during precharge, or rise only during evaluate (driven by P cells or by logic that is stable in evaluate).

Evaluate value:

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
| A1 | input | 0.002439 | 0.002396 | 0.003014 | 0.81 |  |  |
| A2 | input | 0.001707 | 0.001653 | 0.003049 | 0.56 |  |  |
| B1 | input | 0.001925 | 0.001888 | 0.002878 | 0.67 |  |  |
| CLK | input | 0.01082 | 0.01049 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

24.96 x 7.56 um = 188.7 um^2: 52 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_a21oi_1`: 9.072 um^2 (one row); ratio ours / kit 20.80.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->Y | Y rise | (0.0186, 0.001) | 0.08984 | 0.136 |
| CLK->Y | Y rise | (0.3294, 0.0648) | 0.3829 | 0.4789 |
| CLK->Y | Y fall | (0.0186, 0.001) | 0.2198 | 0.3539 |
| CLK->Y | Y fall | (0.3294, 0.0648) | 0.3384 | 0.5075 |
| A1->Y | Y fall | (0.0186, 0.001) | 0.1948 | 0.3139 |
| A1->Y | Y fall | (0.3294, 0.0648) | 0.3048 | 0.4531 |
| A2->Y | Y fall | (0.0186, 0.001) | 0.2042 | 0.3288 |
| A2->Y | Y fall | (0.3294, 0.0648) | 0.3143 | 0.4687 |
| B1->Y | Y fall | (0.0186, 0.001) | 0.1794 | 0.288 |
| B1->Y | Y fall | (0.3294, 0.0648) | 0.2938 | 0.4346 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A1 to CLK | -0.08518 | -0.1408 |
| A2 to CLK | -0.08003 | -0.1333 |
| B1 to CLK | -0.06311 | -0.1022 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 149.6 | 4015 |

Kit peer `sg13g2_a21oi_1` (kit Liberty, static) for reference:

| sg13g2_a21oi_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A1->Y | (0.3294, 0.0648) | 0.5369 | 0.4674 | 0.7867 | 0.6686 |
| A2->Y | (0.3294, 0.0648) | 0.5463 | 0.4498 | 0.8 | 0.6619 |
| B1->Y | (0.3294, 0.0648) | 0.5608 | 0.3409 | 0.7998 | 0.465 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
