# ubm_carry4_bi

4-bit Manchester carry slice; drive x1; kit peer `-`. G1, P1, G3, P3 active low; BiCMOS N, P, N, P stages

Layout picture: `build/datasheets/ubm_carry4_bi.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

`CO = !((P3|(!((P2&(!((P1|(!((P0&(CI))|G0)))&G1)))|G2)))&G3)` (the stage functions composed along the carry, `cells.logic_function`).

That is the carry of 4 bits, `CO = !G3|!P3&(G2|P2&(!G1|!P1&(G0|P0&CI)))`, with G1, P1, G3, P3 active low (as the cell table's note says); CI and CO are true polarity, so slices chain CO -> CI. Checked on all 512 input combinations when the page is written.

Stages, carry in to carry out:

| stage | cell | clock | A1 | A2 (carry in) | B1 | Y (carry out) |
|---|---|---|---|---|---|---|
| 0 | `ubm_bn_aoi21_x1` | CLK | P0 | CI | G0 | !c1 |
| 1 | `ubm_bp_oai21_x1` | CLKB | P1 | !c1 | G1 | c2 |
| 2 | `ubm_bn_aoi21_x1` | CLK | P2 | c2 | G2 | !c3 |
| 3 | `ubm_bp_oai21_x1` | CLKB | P3 | !c3 | G3 | CO |

c<i>: the carry into bit i; `!c<i>`: an internal net that carries it inverted (no pins). A stage whose carry in is inverted takes its P and G active low.

NORA slice, clocks `CLK` (N stages 0, 2), `CLKB` (P stages 1, 3); no keepers. Convention: `CLKB = !CLK`. Driven by one `ubm_pckbuf_x1` (outputs CLK, CLKB).

| phase | CLK | CLKB | CO |
|---|---|---|---|
| precharge | 0 | 1 | 0, whatever the inputs |
| evaluate | 1 | 0 | the function above: may only rise, and then holds until the next precharge |

Legal use of the N-stage inputs G0, P0, G2, P2, CI: change only during precharge, or rise only during evaluate.
Legal use of the P-stage inputs G1, P1, G3, P3: change only during precharge, or fall only during evaluate.

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib.

| pin | direction | C typ | C slow |
|---|---|---|---|
| G0 | input, active high | 0.001928 | 0.001905 |
| P0 | input, active high | 0.002443 | 0.002424 |
| G1 | input, active low | 0.002631 | 0.002788 |
| P1 | input, active low | 0.00275 | 0.002438 |
| G2 | input, active high | 0.00195 | 0.00193 |
| P2 | input, active high | 0.002502 | 0.002508 |
| G3 | input, active low | 0.002582 | 0.002699 |
| P3 | input, active low | 0.002518 | 0.002428 |
| CI | input, active high | 0.001706 | 0.001654 |
| CLKB | clock input (stages 1, 3) | 0.05315 | 0.05236 |
| CLK | clock input (stages 0, 2) | 0.0505 | 0.04987 |
| CO | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Area

94.56 x 7.56 um = 714.9 um^2: 197 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

## Delay

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout): the carry arc and the clock arcs; a data arc times only the legal evaluate edge, a clock arc the evaluate edge and, from the clock of the last stage, the precharge edge. The G/P arcs and the energies are in views/ubmanch_<corner>.lib (each arc timed in its first sensitising state only, see its comments).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->CO | CO rise | (0.0186, 0.001) | 1.394 | 2.256 |
| CLK->CO | CO rise | (0.3294, 0.0648) | 2.189 | 3.328 |
| CLKB->CO | CO rise | (0.0186, 0.001) | 1.013 | 1.625 |
| CLKB->CO | CO rise | (0.3294, 0.0648) | 1.817 | 2.702 |
| CLKB->CO | CO fall | (0.0186, 0.001) | 0.1293 | 0.2208 |
| CLKB->CO | CO fall | (0.3294, 0.0648) | 0.3005 | 0.4365 |
| CI->CO | CO rise | (0.0186, 0.001) | 1.367 | 2.223 |
| CI->CO | CO rise | (0.3294, 0.0648) | 2.181 | 3.304 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| G0 to CLK | -0.07697 | -0.1272 |
| P0 to CLK | -0.1054 | -0.1774 |
| G1 to CLKB | -0.1408 | -0.2252 |
| P1 to CLKB | -0.3936 | -0.652 |
| G2 to CLK | -0.08502 | -0.143 |
| P2 to CLK | -0.4911 | -0.7947 |
| G3 to CLKB | -0.1263 | -0.2064 |
| P3 to CLKB | -0.3819 | -0.6366 |
| CI to CLK | -0.09931 | -0.1705 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 2.396e+09 | 1.189e+09 |

Carry delay against chain length (slices chained CO -> CI): reports/carry_length.md. Noise margins, droop and minimum clock frequency of the stage cells, and the 4-bit N, P, N, P chain: reports/dynamic.md.
