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

Input capacitance: not characterised yet (dynamic slice (issue #4) and BiCMOS (issue #7) characterisation not yet).

| pin | direction |
|---|---|
| A1 | input |
| A2 | input |
| B1 | input |
| CLK | input |
| Y | output |
| VDD | power |
| VSS | ground |

Kit peer `sg13g2_a21oi_1` input capacitance, typ (kit Liberty, pF): A1 0.003014, A2 0.003049, B1 0.002878.

## Area

24.96 x 7.56 um = 188.7 um^2: 52 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_a21oi_1`: 9.072 um^2 (one row); ratio ours / kit 20.80.

## Delay and energy

Not characterised yet (dynamic slice (issue #4) and BiCMOS (issue #7) characterisation not yet).

Kit peer `sg13g2_a21oi_1` (kit Liberty) for reference:

| sg13g2_a21oi_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A1->Y | (0.3294, 0.0648) | 0.5369 | 0.4674 | 0.7867 | 0.6686 |
| A2->Y | (0.3294, 0.0648) | 0.5463 | 0.4498 | 0.8 | 0.6619 |
| B1->Y | (0.3294, 0.0648) | 0.5608 | 0.3409 | 0.7998 | 0.465 |
