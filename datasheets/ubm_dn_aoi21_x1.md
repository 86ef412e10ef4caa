# ubm_dn_aoi21_x1

CMOS dynamic N cell: precharged high, NMOS network evaluates; drive x1; kit peer `sg13g2_a21oi_1`.

Layout picture: `build/datasheets/ubm_dn_aoi21_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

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
| A1 | input | 0.002605 | 0.002556 | 0.003014 | 0.86 |  |  |
| A2 | input | 0.001787 | 0.001738 | 0.003049 | 0.59 |  |  |
| B1 | input | 0.002048 | 0.001999 | 0.002878 | 0.71 |  |  |
| CLK | input | 0.005166 | 0.004993 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

2.88 x 7.56 um = 21.77 um^2: 6 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_a21oi_1`: 9.072 um^2 (one row); ratio ours / kit 2.40.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->Y | Y rise | (0.0186, 0.001) | 0.05167 | 0.07637 |
| CLK->Y | Y rise | (0.3294, 0.0648) | 0.5445 | 0.7786 |
| CLK->Y | Y fall | (0.0186, 0.001) | 0.06708 | 0.1069 |
| CLK->Y | Y fall | (0.3294, 0.0648) | 0.5657 | 0.8829 |
| A1->Y | Y fall | (0.0186, 0.001) | 0.03468 | 0.05369 |
| A1->Y | Y fall | (0.3294, 0.0648) | 0.5379 | 0.8187 |
| A2->Y | Y fall | (0.0186, 0.001) | 0.05204 | 0.08235 |
| A2->Y | Y fall | (0.3294, 0.0648) | 0.5522 | 0.8499 |
| B1->Y | Y fall | (0.0186, 0.001) | 0.02901 | 0.04351 |
| B1->Y | Y fall | (0.3294, 0.0648) | 0.4239 | 0.6229 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A1 to CLK | -0.05155 | -0.07899 |
| A2 to CLK | -0.04241 | -0.06353 |
| B1 to CLK | -0.03183 | -0.04536 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 35.94 | 195.9 |

Kit peer `sg13g2_a21oi_1` (kit Liberty, static) for reference:

| sg13g2_a21oi_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A1->Y | (0.3294, 0.0648) | 0.5369 | 0.4674 | 0.7867 | 0.6686 |
| A2->Y | (0.3294, 0.0648) | 0.5463 | 0.4498 | 0.8 | 0.6619 |
| B1->Y | (0.3294, 0.0648) | 0.5608 | 0.3409 | 0.7998 | 0.465 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
