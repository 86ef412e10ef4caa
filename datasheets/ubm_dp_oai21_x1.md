# ubm_dp_oai21_x1

CMOS dynamic P cell: predischarged low, PMOS network evaluates; drive x1; kit peer `sg13g2_o21ai_1`.

Layout picture: `build/datasheets/ubm_dp_oai21_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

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
| A1 | input | 0.0026 | 0.00254 | 0.003372 | 0.77 |  |  |
| A2 | input | 0.002639 | 0.002581 | 0.003341 | 0.79 |  |  |
| B1 | input | 0.002538 | 0.002481 | 0.00321 | 0.79 |  |  |
| CLKB | input | 0.005316 | 0.005123 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

3.84 x 7.56 um = 29.03 um^2: 8 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_o21ai_1`: 9.072 um^2 (one row); ratio ours / kit 3.20.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLKB->Y | Y rise | (0.0186, 0.001) | 0.11 | 0.1698 |
| CLKB->Y | Y rise | (0.3294, 0.0648) | 0.7585 | 1.157 |
| CLKB->Y | Y fall | (0.0186, 0.001) | 0.05718 | 0.09181 |
| CLKB->Y | Y fall | (0.3294, 0.0648) | 0.4911 | 0.7346 |
| A1->Y | Y rise | (0.0186, 0.001) | 0.0959 | 0.1493 |
| A1->Y | Y rise | (0.3294, 0.0648) | 0.7481 | 1.132 |
| A2->Y | Y rise | (0.0186, 0.001) | 0.07197 | 0.1116 |
| A2->Y | Y rise | (0.3294, 0.0648) | 0.7286 | 1.093 |
| B1->Y | Y rise | (0.0186, 0.001) | 0.0527 | 0.07975 |
| B1->Y | Y rise | (0.3294, 0.0648) | 0.533 | 0.7753 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A1 to CLKB | -0.05136 | -0.07594 |
| A2 to CLKB | -0.06724 | -0.09993 |
| B1 to CLKB | -0.03693 | -0.0527 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 68.39 | 695.1 |

Kit peer `sg13g2_o21ai_1` (kit Liberty, static) for reference:

| sg13g2_o21ai_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A1->Y | (0.3294, 0.0648) | 0.6266 | 0.4446 | 0.9082 | 0.6638 |
| A2->Y | (0.3294, 0.0648) | 0.646 | 0.4356 | 0.9151 | 0.65 |
| B1->Y | (0.3294, 0.0648) | 0.4112 | 0.4507 | 0.548 | 0.6517 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
