# ubm_dp_nor6_x1

CMOS dynamic P cell: predischarged low, PMOS network evaluates; drive x1; kit peer `sg13g2_nor4_1`.

Layout picture: `build/datasheets/ubm_dp_nor6_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA P cell, clock `CLKB`; no keeper (the predischarged level is held on the node's charge).

| phase | CLKB | Y |
|---|---|---|
| predischarge | 1 | 0, whatever the inputs |
| evaluate | 0 | `!(A|B|C|D|E|F)`: may only rise, and then holds until the next predischarge |

Legal use: the inputs change only during predischarge, or fall only during evaluate (driven by N cells or by logic that is stable in evaluate).

Evaluate value:

64 input combinations; Y = 1 only for:

| A | B | C | D | E | F | Y |
|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 1 |

every other combination: Y = 0.

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A | input | 0.002381 | 0.002324 | 0.002987 | 0.80 |  |  |
| B | input | 0.002572 | 0.002512 | 0.003003 | 0.86 |  |  |
| C | input | 0.002471 | 0.002411 | 0.002972 | 0.83 |  |  |
| D | input | 0.002616 | 0.002577 | 0.002833 | 0.92 |  |  |
| E | input | 0.002472 | 0.002486 |  |  |  |  |
| F | input | 0.002669 | 0.002799 |  |  |  |  |
| CLKB | input | 0.01236 | 0.01202 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

8.16 x 7.56 um = 61.69 um^2: 17 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nor4_1`: 10.89 um^2 (one row); ratio ours / kit 5.67.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLKB->Y | Y rise | (0.0186, 0.001) | 0.3918 | 0.6194 |
| CLKB->Y | Y rise | (0.3294, 0.0648) | 1.801 | 2.805 |
| CLKB->Y | Y fall | (0.0186, 0.001) | 0.02743 | 0.04048 |
| CLKB->Y | Y fall | (0.3294, 0.0648) | 0.354 | 0.519 |
| A->Y | Y rise | (0.0186, 0.001) | 0.3755 | 0.5964 |
| A->Y | Y rise | (0.3294, 0.0648) | 1.806 | 2.807 |
| B->Y | Y rise | (0.0186, 0.001) | 0.3433 | 0.5458 |
| B->Y | Y rise | (0.3294, 0.0648) | 1.771 | 2.75 |
| C->Y | Y rise | (0.0186, 0.001) | 0.2825 | 0.4502 |
| C->Y | Y rise | (0.3294, 0.0648) | 1.706 | 2.648 |
| D->Y | Y rise | (0.0186, 0.001) | 0.202 | 0.3419 |
| D->Y | Y rise | (0.3294, 0.0648) | 1.62 | 2.516 |
| E->Y | Y rise | (0.0186, 0.001) | 0.1298 | 0.293 |
| E->Y | Y rise | (0.3294, 0.0648) | 1.533 | 2.39 |
| F->Y | Y rise | (0.0186, 0.001) | 0.08345 | 0.2982 |
| F->Y | Y rise | (0.3294, 0.0648) | 1.448 | 2.286 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLKB | -0.1759 | -0.3096 |
| B to CLKB | -0.2021 | -0.3432 |
| C to CLKB | -0.2327 | -0.3829 |
| D to CLKB | -0.2647 | -0.4255 |
| E to CLKB | -0.2922 | -0.4638 |
| F to CLKB | -0.3195 | -0.5075 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 49.69 | 1085 |

Kit peer `sg13g2_nor4_1` (kit Liberty, static) for reference:

| sg13g2_nor4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.9508 | 0.3557 | 1.465 | 0.4861 |
| B->Y | (0.3294, 0.0648) | 0.9542 | 0.3533 | 1.461 | 0.4826 |
| C->Y | (0.3294, 0.0648) | 0.9542 | 0.3489 | 1.448 | 0.4768 |
| D->Y | (0.3294, 0.0648) | 0.9395 | 0.3443 | 1.415 | 0.4698 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
