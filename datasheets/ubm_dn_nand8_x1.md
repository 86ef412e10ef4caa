# ubm_dn_nand8_x1

CMOS dynamic N cell: precharged high, NMOS network evaluates; drive x1; kit peer `sg13g2_nand4_1`.

Layout picture: `build/datasheets/ubm_dn_nand8_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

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
| A | input | 0.002735 | 0.002847 | 0.002871 | 0.95 |  |  |
| B | input | 0.002574 | 0.002666 | 0.00301 | 0.85 |  |  |
| C | input | 0.002753 | 0.002741 | 0.003029 | 0.91 |  |  |
| D | input | 0.00259 | 0.002549 | 0.002999 | 0.86 |  |  |
| E | input | 0.002772 | 0.002723 |  |  |  |  |
| F | input | 0.002611 | 0.002561 |  |  |  |  |
| G | input | 0.002751 | 0.002701 |  |  |  |  |
| H | input | 0.002499 | 0.002452 |  |  |  |  |
| CLK | input | 0.01262 | 0.01229 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

10.56 x 7.56 um = 79.83 um^2: 22 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nand4_1`: 10.89 um^2 (one row); ratio ours / kit 7.33.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->Y | Y rise | (0.0186, 0.001) | 0.03494 | 0.05011 |
| CLK->Y | Y rise | (0.3294, 0.0648) | 0.3913 | 0.5626 |
| CLK->Y | Y fall | (0.0186, 0.001) | 0.4036 | 0.6676 |
| CLK->Y | Y fall | (0.3294, 0.0648) | 1.6 | 2.611 |
| A->Y | Y fall | (0.0186, 0.001) | 0.07347 | 0.3357 |
| A->Y | Y fall | (0.3294, 0.0648) | 1.218 | 2.033 |
| B->Y | Y fall | (0.0186, 0.001) | 0.1148 | 0.3299 |
| B->Y | Y fall | (0.3294, 0.0648) | 1.303 | 2.131 |
| C->Y | Y fall | (0.0186, 0.001) | 0.1774 | 0.3432 |
| C->Y | Y fall | (0.3294, 0.0648) | 1.38 | 2.246 |
| D->Y | Y fall | (0.0186, 0.001) | 0.2353 | 0.4015 |
| D->Y | Y fall | (0.3294, 0.0648) | 1.441 | 2.344 |
| E->Y | Y fall | (0.0186, 0.001) | 0.2876 | 0.4806 |
| E->Y | Y fall | (0.3294, 0.0648) | 1.496 | 2.434 |
| F->Y | Y fall | (0.0186, 0.001) | 0.3351 | 0.559 |
| F->Y | Y fall | (0.3294, 0.0648) | 1.547 | 2.517 |
| G->Y | Y fall | (0.0186, 0.001) | 0.3705 | 0.6174 |
| G->Y | Y fall | (0.3294, 0.0648) | 1.586 | 2.581 |
| H->Y | Y fall | (0.0186, 0.001) | 0.3887 | 0.6472 |
| H->Y | Y fall | (0.3294, 0.0648) | 1.606 | 2.615 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLK | -0.3482 | -0.5734 |
| B to CLK | -0.322 | -0.5332 |
| C to CLK | -0.2983 | -0.5 |
| D to CLK | -0.2764 | -0.469 |
| E to CLK | -0.2546 | -0.4388 |
| F to CLK | -0.231 | -0.4075 |
| G to CLK | -0.2082 | -0.3778 |
| H to CLK | -0.1916 | -0.3567 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 45.32 | 147.5 |

Kit peer `sg13g2_nand4_1` (kit Liberty, static) for reference:

| sg13g2_nand4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.3702 | 0.6976 | 0.4985 | 1.063 |
| B->Y | (0.3294, 0.0648) | 0.3749 | 0.7012 | 0.5048 | 1.082 |
| C->Y | (0.3294, 0.0648) | 0.379 | 0.6923 | 0.5103 | 1.083 |
| D->Y | (0.3294, 0.0648) | 0.3822 | 0.6849 | 0.5147 | 1.083 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
