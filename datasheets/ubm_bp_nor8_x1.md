# ubm_bp_nor8_x1

BiCMOS dynamic P cell: npn13G2 predischarge and pull-up; drive x1; kit peer `sg13g2_nor4_1`.

Layout picture: `build/datasheets/ubm_bp_nor8_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA P cell, clock `CLKB`; no keeper (the predischarged level is held on the node's charge).

| phase | CLKB | Y |
|---|---|---|
| predischarge | 1 | 0, whatever the inputs |
| evaluate | 0 | `!(A|B|C|D|E|F|G|H)`: may only rise, and then holds until the next predischarge |

Legal use: the inputs change only during predischarge, or fall only during evaluate (driven by N cells or by logic that is stable in evaluate).

Evaluate value:

256 input combinations; Y = 1 only for:

| A | B | C | D | E | F | G | H | Y |
|---|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |

every other combination: Y = 0.

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A | input | 0.002411 | 0.002354 | 0.002987 | 0.81 |  |  |
| B | input | 0.002629 | 0.002568 | 0.003003 | 0.88 |  |  |
| C | input | 0.002507 | 0.002447 | 0.002972 | 0.84 |  |  |
| D | input | 0.002666 | 0.002627 | 0.002833 | 0.94 |  |  |
| E | input | 0.002526 | 0.002539 |  |  |  |  |
| F | input | 0.002697 | 0.002819 |  |  |  |  |
| G | input | 0.002646 | 0.00266 |  |  |  |  |
| H | input | 0.002872 | 0.002879 |  |  |  |  |
| CLKB | input | 0.02306 | 0.0224 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

31.68 x 7.56 um = 239.5 um^2: 66 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nor4_1`: 10.89 um^2 (one row); ratio ours / kit 22.00.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLKB->Y | Y rise | (0.0186, 0.001) | 1.264 | 2.052 |
| CLKB->Y | Y rise | (0.3294, 0.0648) | 1.654 | 2.626 |
| CLKB->Y | Y fall | (0.0186, 0.001) | 0.1621 | 0.263 |
| CLKB->Y | Y fall | (0.3294, 0.0648) | 0.2953 | 0.4306 |
| A->Y | Y rise | (0.0186, 0.001) | 1.239 | 2.02 |
| A->Y | Y rise | (0.3294, 0.0648) | 1.668 | 2.641 |
| B->Y | Y rise | (0.0186, 0.001) | 1.206 | 1.97 |
| B->Y | Y rise | (0.3294, 0.0648) | 1.633 | 2.584 |
| C->Y | Y rise | (0.0186, 0.001) | 1.146 | 1.874 |
| C->Y | Y rise | (0.3294, 0.0648) | 1.568 | 2.483 |
| D->Y | Y rise | (0.0186, 0.001) | 1.065 | 1.766 |
| D->Y | Y rise | (0.3294, 0.0648) | 1.482 | 2.351 |
| E->Y | Y rise | (0.0186, 0.001) | 0.9898 | 1.717 |
| E->Y | Y rise | (0.3294, 0.0648) | 1.393 | 2.223 |
| F->Y | Y rise | (0.0186, 0.001) | 0.9351 | 1.72 |
| F->Y | Y rise | (0.3294, 0.0648) | 1.296 | 2.109 |
| G->Y | Y rise | (0.0186, 0.001) | 0.9185 | 1.729 |
| G->Y | Y rise | (0.3294, 0.0648) | 1.187 | 2.021 |
| H->Y | Y rise | (0.0186, 0.001) | 0.9239 | 1.739 |
| H->Y | Y rise | (0.3294, 0.0648) | 1.097 | 1.993 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLKB | -0.7951 | -1.434 |
| B to CLKB | -0.8193 | -1.454 |
| C to CLKB | -0.8518 | -1.48 |
| D to CLKB | -0.8877 | -1.511 |
| E to CLKB | -0.9211 | -1.543 |
| F to CLKB | -0.9546 | -1.577 |
| G to CLKB | -0.9904 | -1.618 |
| H to CLKB | -1.022 | -1.658 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 189.9 | 2904 |

Kit peer `sg13g2_nor4_1` (kit Liberty, static) for reference:

| sg13g2_nor4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.9508 | 0.3557 | 1.465 | 0.4861 |
| B->Y | (0.3294, 0.0648) | 0.9542 | 0.3533 | 1.461 | 0.4826 |
| C->Y | (0.3294, 0.0648) | 0.9542 | 0.3489 | 1.448 | 0.4768 |
| D->Y | (0.3294, 0.0648) | 0.9395 | 0.3443 | 1.415 | 0.4698 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
