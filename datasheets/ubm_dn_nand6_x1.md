# ubm_dn_nand6_x1

CMOS dynamic N cell: precharged high, NMOS network evaluates; drive x1; kit peer `sg13g2_nand4_1`.

Layout picture: `build/datasheets/ubm_dn_nand6_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA N cell, clock `CLK`; no keeper (the precharged level is held on the node's charge).

| phase | CLK | Y |
|---|---|---|
| precharge | 0 | 1, whatever the inputs |
| evaluate | 1 | `!(A&B&C&D&E&F)`: may only fall, and then holds until the next precharge |

Legal use: the inputs change only during precharge, or rise only during evaluate (driven by P cells or by logic that is stable in evaluate).

Evaluate value:

64 input combinations; Y = 0 only for:

| A | B | C | D | E | F | Y |
|---|---|---|---|---|---|---|
| 1 | 1 | 1 | 1 | 1 | 1 | 0 |

every other combination: Y = 1.

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A | input | 0.0027 | 0.002683 | 0.002871 | 0.94 |  |  |
| B | input | 0.002557 | 0.002516 | 0.00301 | 0.85 |  |  |
| C | input | 0.002751 | 0.002702 | 0.003029 | 0.91 |  |  |
| D | input | 0.00258 | 0.00253 | 0.002999 | 0.86 |  |  |
| E | input | 0.002708 | 0.002658 |  |  |  |  |
| F | input | 0.00246 | 0.002414 |  |  |  |  |
| CLK | input | 0.01017 | 0.009891 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

8.16 x 7.56 um = 61.69 um^2: 17 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nand4_1`: 10.89 um^2 (one row); ratio ours / kit 5.67.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->Y | Y rise | (0.0186, 0.001) | 0.03281 | 0.04673 |
| CLK->Y | Y rise | (0.3294, 0.0648) | 0.3908 | 0.5601 |
| CLK->Y | Y fall | (0.0186, 0.001) | 0.2405 | 0.3949 |
| CLK->Y | Y fall | (0.3294, 0.0648) | 1.196 | 1.937 |
| A->Y | Y fall | (0.0186, 0.001) | 0.03714 | 0.08583 |
| A->Y | Y fall | (0.3294, 0.0648) | 0.9887 | 1.584 |
| B->Y | Y fall | (0.0186, 0.001) | 0.07784 | 0.1354 |
| B->Y | Y fall | (0.3294, 0.0648) | 1.039 | 1.668 |
| C->Y | Y fall | (0.0186, 0.001) | 0.1282 | 0.2126 |
| C->Y | Y fall | (0.3294, 0.0648) | 1.09 | 1.756 |
| D->Y | Y fall | (0.0186, 0.001) | 0.1757 | 0.291 |
| D->Y | Y fall | (0.3294, 0.0648) | 1.141 | 1.839 |
| E->Y | Y fall | (0.0186, 0.001) | 0.2111 | 0.3494 |
| E->Y | Y fall | (0.3294, 0.0648) | 1.181 | 1.903 |
| F->Y | Y fall | (0.0186, 0.001) | 0.2293 | 0.3792 |
| F->Y | Y fall | (0.3294, 0.0648) | 1.2 | 1.938 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLK | -0.2039 | -0.3313 |
| B to CLK | -0.1861 | -0.3035 |
| C to CLK | -0.1668 | -0.2755 |
| D to CLK | -0.1458 | -0.2453 |
| E to CLK | -0.1256 | -0.2175 |
| F to CLK | -0.1102 | -0.1954 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 39.13 | 143.8 |

Kit peer `sg13g2_nand4_1` (kit Liberty, static) for reference:

| sg13g2_nand4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.3702 | 0.6976 | 0.4985 | 1.063 |
| B->Y | (0.3294, 0.0648) | 0.3749 | 0.7012 | 0.5048 | 1.082 |
| C->Y | (0.3294, 0.0648) | 0.379 | 0.6923 | 0.5103 | 1.083 |
| D->Y | (0.3294, 0.0648) | 0.3822 | 0.6849 | 0.5147 | 1.083 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
