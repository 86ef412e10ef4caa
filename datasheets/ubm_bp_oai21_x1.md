# ubm_bp_oai21_x1

BiCMOS dynamic P cell: npn13G2 predischarge and pull-up; drive x1; kit peer `sg13g2_o21ai_1`.

Layout picture: `build/datasheets/ubm_bp_oai21_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA P cell, clock `CLKB`; no keeper (the predischarged level is held on the node's charge).

| phase | CLKB | Y |
|---|---|---|
| predischarge | 1 | 0, whatever the inputs |
| evaluate | 0 | `!((A1|A2)&B1)`: may only rise, and then holds until the next predischarge |

Legal use: the inputs change only during predischarge, or fall only during evaluate (driven by N cells or by logic that is stable in evaluate).

Evaluate value:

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
| A1 | input | 0.002861 | 0.002888 | 0.003372 | 0.85 |  |  |
| A2 | input | 0.002839 | 0.002956 | 0.003341 | 0.85 |  |  |
| B1 | input | 0.002651 | 0.00277 | 0.00321 | 0.83 |  |  |
| CLKB | input | 0.012 | 0.0116 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

24.96 x 7.56 um = 188.7 um^2: 52 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_o21ai_1`: 9.072 um^2 (one row); ratio ours / kit 20.80.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLKB->Y | Y rise | (0.0186, 0.001) | 0.3854 | 0.6124 |
| CLKB->Y | Y rise | (0.3294, 0.0648) | 1.187 | 1.693 |
| CLKB->Y | Y fall | (0.0186, 0.001) | 0.1287 | 0.2208 |
| CLKB->Y | Y fall | (0.3294, 0.0648) | 0.2961 | 0.4311 |
| A1->Y | Y rise | (0.0186, 0.001) | 0.3703 | 0.5934 |
| A1->Y | Y rise | (0.3294, 0.0648) | 1.181 | 1.673 |
| A2->Y | Y rise | (0.0186, 0.001) | 0.3585 | 0.577 |
| A2->Y | Y rise | (0.3294, 0.0648) | 1.177 | 1.658 |
| B1->Y | Y rise | (0.0186, 0.001) | 0.2722 | 0.4324 |
| B1->Y | Y rise | (0.3294, 0.0648) | 0.8939 | 1.23 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A1 to CLKB | -0.1758 | -0.2951 |
| A2 to CLKB | -0.1865 | -0.3083 |
| B1 to CLKB | -0.1237 | -0.2024 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 173.9 | 1582 |

Kit peer `sg13g2_o21ai_1` (kit Liberty, static) for reference:

| sg13g2_o21ai_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A1->Y | (0.3294, 0.0648) | 0.6266 | 0.4446 | 0.9082 | 0.6638 |
| A2->Y | (0.3294, 0.0648) | 0.646 | 0.4356 | 0.9151 | 0.65 |
| B1->Y | (0.3294, 0.0648) | 0.4112 | 0.4507 | 0.548 | 0.6517 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
