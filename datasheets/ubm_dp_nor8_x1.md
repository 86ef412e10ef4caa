# ubm_dp_nor8_x1

CMOS dynamic P cell: predischarged low, PMOS network evaluates; drive x1; kit peer `sg13g2_nor4_1`.

Layout picture: `build/datasheets/ubm_dp_nor8_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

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
| A | input | 0.002421 | 0.002365 | 0.002987 | 0.81 |  |  |
| B | input | 0.002616 | 0.002556 | 0.003003 | 0.87 |  |  |
| C | input | 0.002505 | 0.002445 | 0.002972 | 0.84 |  |  |
| D | input | 0.002638 | 0.002598 | 0.002833 | 0.93 |  |  |
| E | input | 0.002503 | 0.002517 |  |  |  |  |
| F | input | 0.00267 | 0.002794 |  |  |  |  |
| G | input | 0.002621 | 0.002634 |  |  |  |  |
| H | input | 0.002846 | 0.00278 |  |  |  |  |
| CLKB | input | 0.01563 | 0.01522 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

10.56 x 7.56 um = 79.83 um^2: 22 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nor4_1`: 10.89 um^2 (one row); ratio ours / kit 7.33.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLKB->Y | Y rise | (0.0186, 0.001) | 0.6735 | 1.068 |
| CLKB->Y | Y rise | (0.3294, 0.0648) | 2.463 | 3.853 |
| CLKB->Y | Y fall | (0.0186, 0.001) | 0.0301 | 0.04498 |
| CLKB->Y | Y fall | (0.3294, 0.0648) | 0.3563 | 0.5219 |
| A->Y | Y rise | (0.0186, 0.001) | 0.6502 | 1.036 |
| A->Y | Y rise | (0.3294, 0.0648) | 2.472 | 3.86 |
| B->Y | Y rise | (0.0186, 0.001) | 0.618 | 0.9852 |
| B->Y | Y rise | (0.3294, 0.0648) | 2.437 | 3.803 |
| C->Y | Y rise | (0.0186, 0.001) | 0.5572 | 0.8896 |
| C->Y | Y rise | (0.3294, 0.0648) | 2.372 | 3.701 |
| D->Y | Y rise | (0.0186, 0.001) | 0.4765 | 0.7812 |
| D->Y | Y rise | (0.3294, 0.0648) | 2.286 | 3.569 |
| E->Y | Y rise | (0.0186, 0.001) | 0.4014 | 0.7321 |
| E->Y | Y rise | (0.3294, 0.0648) | 2.197 | 3.441 |
| F->Y | Y rise | (0.0186, 0.001) | 0.3468 | 0.736 |
| F->Y | Y rise | (0.3294, 0.0648) | 2.1 | 3.327 |
| G->Y | Y rise | (0.0186, 0.001) | 0.3301 | 0.7447 |
| G->Y | Y rise | (0.3294, 0.0648) | 1.991 | 3.239 |
| H->Y | Y rise | (0.0186, 0.001) | 0.3366 | 0.7557 |
| H->Y | Y rise | (0.3294, 0.0648) | 1.902 | 3.212 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLKB | -0.3316 | -0.6032 |
| B to CLKB | -0.3581 | -0.6323 |
| C to CLKB | -0.3913 | -0.6693 |
| D to CLKB | -0.4257 | -0.7103 |
| E to CLKB | -0.4578 | -0.7505 |
| F to CLKB | -0.4901 | -0.7919 |
| G to CLKB | -0.5247 | -0.839 |
| H to CLKB | -0.5652 | -0.9012 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 49.64 | 1357 |

Kit peer `sg13g2_nor4_1` (kit Liberty, static) for reference:

| sg13g2_nor4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.9508 | 0.3557 | 1.465 | 0.4861 |
| B->Y | (0.3294, 0.0648) | 0.9542 | 0.3533 | 1.461 | 0.4826 |
| C->Y | (0.3294, 0.0648) | 0.9542 | 0.3489 | 1.448 | 0.4768 |
| D->Y | (0.3294, 0.0648) | 0.9395 | 0.3443 | 1.415 | 0.4698 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
