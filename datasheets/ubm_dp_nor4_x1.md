# ubm_dp_nor4_x1

CMOS dynamic P cell: predischarged low, PMOS network evaluates; drive x1; kit peer `sg13g2_nor4_1`.

Layout picture: `build/datasheets/ubm_dp_nor4_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA P cell, clock `CLKB`; no keeper (the predischarged level is held on the node's charge).

| phase | CLKB | Y |
|---|---|---|
| predischarge | 1 | 0, whatever the inputs |
| evaluate | 0 | `!(A|B|C|D)`: may only rise, and then holds until the next predischarge |

Legal use: the inputs change only during predischarge, or fall only during evaluate (driven by N cells or by logic that is stable in evaluate).

Evaluate value:

| A | B | C | D | Y |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 0 | 1 | 0 |
| 0 | 0 | 1 | 0 | 0 |
| 0 | 0 | 1 | 1 | 0 |
| 0 | 1 | 0 | 0 | 0 |
| 0 | 1 | 0 | 1 | 0 |
| 0 | 1 | 1 | 0 | 0 |
| 0 | 1 | 1 | 1 | 0 |
| 1 | 0 | 0 | 0 | 0 |
| 1 | 0 | 0 | 1 | 0 |
| 1 | 0 | 1 | 0 | 0 |
| 1 | 0 | 1 | 1 | 0 |
| 1 | 1 | 0 | 0 | 0 |
| 1 | 1 | 0 | 1 | 0 |
| 1 | 1 | 1 | 0 | 0 |
| 1 | 1 | 1 | 1 | 0 |

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A | input | 0.002375 | 0.002318 | 0.002987 | 0.80 |  |  |
| B | input | 0.002582 | 0.002521 | 0.003003 | 0.86 |  |  |
| C | input | 0.002454 | 0.002394 | 0.002972 | 0.83 |  |  |
| D | input | 0.002618 | 0.002563 | 0.002833 | 0.92 |  |  |
| CLKB | input | 0.009107 | 0.008841 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

5.28 x 7.56 um = 39.92 um^2: 11 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nor4_1`: 10.89 um^2 (one row); ratio ours / kit 3.67.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLKB->Y | Y rise | (0.0186, 0.001) | 0.1883 | 0.2947 |
| CLKB->Y | Y rise | (0.3294, 0.0648) | 1.213 | 1.878 |
| CLKB->Y | Y fall | (0.0186, 0.001) | 0.02788 | 0.04134 |
| CLKB->Y | Y fall | (0.3294, 0.0648) | 0.3561 | 0.5209 |
| A->Y | Y rise | (0.0186, 0.001) | 0.1769 | 0.2786 |
| A->Y | Y rise | (0.3294, 0.0648) | 1.214 | 1.875 |
| B->Y | Y rise | (0.0186, 0.001) | 0.1497 | 0.236 |
| B->Y | Y rise | (0.3294, 0.0648) | 1.184 | 1.825 |
| C->Y | Y rise | (0.0186, 0.001) | 0.1055 | 0.1662 |
| C->Y | Y rise | (0.3294, 0.0648) | 1.139 | 1.75 |
| D->Y | Y rise | (0.0186, 0.001) | 0.04993 | 0.08128 |
| D->Y | Y rise | (0.3294, 0.0648) | 1.082 | 1.657 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLKB | -0.079 | -0.129 |
| B to CLKB | -0.1002 | -0.1593 |
| C to CLKB | -0.1218 | -0.1894 |
| D to CLKB | -0.1426 | -0.2219 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 50.31 | 816.1 |

Kit peer `sg13g2_nor4_1` (kit Liberty, static) for reference:

| sg13g2_nor4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.9508 | 0.3557 | 1.465 | 0.4861 |
| B->Y | (0.3294, 0.0648) | 0.9542 | 0.3533 | 1.461 | 0.4826 |
| C->Y | (0.3294, 0.0648) | 0.9542 | 0.3489 | 1.448 | 0.4768 |
| D->Y | (0.3294, 0.0648) | 0.9395 | 0.3443 | 1.415 | 0.4698 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
