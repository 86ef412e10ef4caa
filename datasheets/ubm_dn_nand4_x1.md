# ubm_dn_nand4_x1

CMOS dynamic N cell: precharged high, NMOS network evaluates; drive x1; kit peer `sg13g2_nand4_1`.

Layout picture: `build/datasheets/ubm_dn_nand4_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

NORA N cell, clock `CLK`; no keeper (the precharged level is held on the node's charge).

| phase | CLK | Y |
|---|---|---|
| precharge | 0 | 1, whatever the inputs |
| evaluate | 1 | `!(A&B&C&D)`: may only fall, and then holds until the next precharge |

Legal use: the inputs change only during precharge, or rise only during evaluate (driven by P cells or by logic that is stable in evaluate).

Evaluate value:

| A | B | C | D | Y |
|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 1 |
| 0 | 0 | 0 | 1 | 1 |
| 0 | 0 | 1 | 0 | 1 |
| 0 | 0 | 1 | 1 | 1 |
| 0 | 1 | 0 | 0 | 1 |
| 0 | 1 | 0 | 1 | 1 |
| 0 | 1 | 1 | 0 | 1 |
| 0 | 1 | 1 | 1 | 1 |
| 1 | 0 | 0 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 |
| 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 1 | 1 | 1 |
| 1 | 1 | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 1 |
| 1 | 1 | 1 | 0 | 1 |
| 1 | 1 | 1 | 1 | 0 |

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| A | input | 0.002695 | 0.002644 | 0.002871 | 0.94 |  |  |
| B | input | 0.00255 | 0.002502 | 0.00301 | 0.85 |  |  |
| C | input | 0.002707 | 0.00266 | 0.003029 | 0.89 |  |  |
| D | input | 0.002449 | 0.002405 | 0.002999 | 0.82 |  |  |
| CLK | input | 0.007705 | 0.007479 |  |  |  |  |
| Y | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

5.28 x 7.56 um = 39.92 um^2: 11 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_nand4_1`: 10.89 um^2 (one row); ratio ours / kit 3.67.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->Y | Y rise | (0.0186, 0.001) | 0.03331 | 0.04771 |
| CLK->Y | Y rise | (0.3294, 0.0648) | 0.3964 | 0.5651 |
| CLK->Y | Y fall | (0.0186, 0.001) | 0.119 | 0.1921 |
| CLK->Y | Y fall | (0.3294, 0.0648) | 0.8322 | 1.332 |
| A->Y | Y fall | (0.0186, 0.001) | 0.03638 | 0.05741 |
| A->Y | Y fall | (0.3294, 0.0648) | 0.7598 | 1.193 |
| B->Y | Y fall | (0.0186, 0.001) | 0.06856 | 0.111 |
| B->Y | Y fall | (0.3294, 0.0648) | 0.7922 | 1.251 |
| C->Y | Y fall | (0.0186, 0.001) | 0.09487 | 0.1543 |
| C->Y | Y fall | (0.3294, 0.0648) | 0.8165 | 1.298 |
| D->Y | Y fall | (0.0186, 0.001) | 0.1108 | 0.1802 |
| D->Y | Y fall | (0.3294, 0.0648) | 0.8333 | 1.329 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| A to CLK | -0.09592 | -0.1512 |
| B to CLK | -0.08245 | -0.1297 |
| C to CLK | -0.06791 | -0.1089 |
| D to CLK | -0.05496 | -0.08991 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 32.97 | 139.8 |

Kit peer `sg13g2_nand4_1` (kit Liberty, static) for reference:

| sg13g2_nand4_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->Y | (0.3294, 0.0648) | 0.3702 | 0.6976 | 0.4985 | 1.063 |
| B->Y | (0.3294, 0.0648) | 0.3749 | 0.7012 | 0.5048 | 1.082 |
| C->Y | (0.3294, 0.0648) | 0.379 | 0.6923 | 0.5103 | 1.083 |
| D->Y | (0.3294, 0.0648) | 0.3822 | 0.6849 | 0.5147 | 1.083 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
