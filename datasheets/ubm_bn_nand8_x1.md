# ubm_bn_nand8_x1

BiCMOS dynamic N cell: npn13G2 precharge and pull-down; drive x1; kit peer `sg13g2_nand4_1`.

Layout picture: `build/datasheets/ubm_bn_nand8_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA N cell, clock `CLK`; no keeper (the precharged level is held on the node's charge).

| phase | CLK | Y |
|---|---|---|
| precharge | 0 | 1, whatever the inputs |
| evaluate | 1 | `!(A&B&C&D&E&F&G&H)`: may only fall, and then holds until the next precharge |

Legal use: the inputs change only during precharge, or rise only during evaluate (driven by P cells or by logic that is stable in evaluate).

Evaluate value:

256 input combinations; Y = 0 only for:

| A | B | C | D | E | F | G | H | Y |
|---|---|---|---|---|---|---|---|---|
| 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 0 |

every other combination: Y = 1.

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A | input | 0.002754 | 0.002869 | 0.002871 | 0.96 |  |  |
| B | input | 0.002594 | 0.002687 | 0.00301 | 0.86 |  |  |
| C | input | 0.00278 | 0.002769 | 0.003029 | 0.92 |  |  |
| D | input | 0.002611 | 0.002571 | 0.002999 | 0.87 |  |  |
| E | input | 0.0028 | 0.00275 |  |  |  |  |
| F | input | 0.002613 | 0.002563 |  |  |  |  |
| G | input | 0.002765 | 0.002715 |  |  |  |  |
| H | input | 0.002487 | 0.002441 |  |  |  |  |
| CLK | input | 0.02073 | 0.02014 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

31.68 x 7.56 um = 239.5 um^2: 66 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nand4_1`: 10.89 um^2 (one row); ratio ours / kit 22.00.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->Y | Y rise | (0.0186, 0.001) | 0.08492 | 0.1288 |
| CLK->Y | Y rise | (0.3294, 0.0648) | 0.3638 | 0.4602 |
| CLK->Y | Y fall | (0.0186, 0.001) | 0.6482 | 1.069 |
| CLK->Y | Y fall | (0.3294, 0.0648) | 0.7466 | 1.191 |
| A->Y | Y fall | (0.0186, 0.001) | 0.3144 | 0.7385 |
| A->Y | Y fall | (0.3294, 0.0648) | 0.3763 | 0.6206 |
| B->Y | Y fall | (0.0186, 0.001) | 0.3586 | 0.7336 |
| B->Y | Y fall | (0.3294, 0.0648) | 0.4518 | 0.7136 |
| C->Y | Y fall | (0.0186, 0.001) | 0.4231 | 0.747 |
| C->Y | Y fall | (0.3294, 0.0648) | 0.5275 | 0.8274 |
| D->Y | Y fall | (0.0186, 0.001) | 0.4812 | 0.8054 |
| D->Y | Y fall | (0.3294, 0.0648) | 0.5883 | 0.9257 |
| E->Y | Y fall | (0.0186, 0.001) | 0.5334 | 0.8846 |
| E->Y | Y fall | (0.3294, 0.0648) | 0.6427 | 1.015 |
| F->Y | Y fall | (0.0186, 0.001) | 0.581 | 0.963 |
| F->Y | Y fall | (0.3294, 0.0648) | 0.694 | 1.098 |
| G->Y | Y fall | (0.0186, 0.001) | 0.6163 | 1.021 |
| G->Y | Y fall | (0.3294, 0.0648) | 0.7334 | 1.162 |
| H->Y | Y fall | (0.0186, 0.001) | 0.6344 | 1.051 |
| H->Y | Y fall | (0.3294, 0.0648) | 0.7529 | 1.196 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLK | -0.466 | -0.7864 |
| B to CLK | -0.4513 | -0.7716 |
| C to CLK | -0.4305 | -0.7494 |
| D to CLK | -0.4103 | -0.7272 |
| E to CLK | -0.3883 | -0.7049 |
| F to CLK | -0.3666 | -0.6813 |
| G to CLK | -0.3457 | -0.66 |
| H to CLK | -0.3294 | -0.6455 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 177.1 | 1006 |

Kit peer `sg13g2_nand4_1` (kit Liberty, static) for reference:

| sg13g2_nand4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.3702 | 0.6976 | 0.4985 | 1.063 |
| B->Y | (0.3294, 0.0648) | 0.3749 | 0.7012 | 0.5048 | 1.082 |
| C->Y | (0.3294, 0.0648) | 0.379 | 0.6923 | 0.5103 | 1.083 |
| D->Y | (0.3294, 0.0648) | 0.3822 | 0.6849 | 0.5147 | 1.083 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
