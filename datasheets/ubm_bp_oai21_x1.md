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

Input capacitance: not characterised yet (dynamic slice (issue #4) and BiCMOS (issue #7) characterisation not yet).

| pin | direction |
|---|---|
| A1 | input |
| A2 | input |
| B1 | input |
| CLKB | input |
| Y | output |
| VDD | power |
| VSS | ground |

Kit peer `sg13g2_o21ai_1` input capacitance, typ (kit Liberty, pF): A1 0.003372, A2 0.003341, B1 0.00321.

## Area

24.96 x 7.56 um = 188.7 um^2: 52 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_o21ai_1`: 9.072 um^2 (one row); ratio ours / kit 20.80.

## Delay and energy

Not characterised yet (dynamic slice (issue #4) and BiCMOS (issue #7) characterisation not yet).

Kit peer `sg13g2_o21ai_1` (kit Liberty) for reference:

| sg13g2_o21ai_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A1->Y | (0.3294, 0.0648) | 0.6266 | 0.4446 | 0.9082 | 0.6638 |
| A2->Y | (0.3294, 0.0648) | 0.646 | 0.4356 | 0.9151 | 0.65 |
| B1->Y | (0.3294, 0.0648) | 0.4112 | 0.4507 | 0.548 | 0.6517 |
