# ubm_carry4_dyn

4-bit Manchester carry slice; drive x1; kit peer `-`. G1, P1, G3, P3 active low; N, P, N, P stages

Layout picture: `build/datasheets/ubm_carry4_dyn.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

`CO = !((P3|(!((P2&(!((P1|(!((P0&(CI))|G0)))&G1)))|G2)))&G3)` (the stage functions composed along the carry, `cells.logic_function`).

That is the carry of 4 bits, `CO = !G3|!P3&(G2|P2&(!G1|!P1&(G0|P0&CI)))`, with G1, P1, G3, P3 active low (as the cell table's note says); CI and CO are true polarity, so slices chain CO -> CI. Checked on all 512 input combinations when the page is written.

Stages, carry in to carry out:

| stage | cell | clock | A1 | A2 (carry in) | B1 | Y (carry out) |
|---|---|---|---|---|---|---|
| 0 | `ubm_dn_aoi21_x1` | CLK | P0 | CI | G0 | !c1 |
| 1 | `ubm_dp_oai21_x1` | CLKB | P1 | !c1 | G1 | c2 |
| 2 | `ubm_dn_aoi21_x1` | CLK | P2 | c2 | G2 | !c3 |
| 3 | `ubm_dp_oai21_x1` | CLKB | P3 | !c3 | G3 | CO |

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
| G0 | input, active high | 0.001853 | 0.001803 |
| P0 | input, active high | 0.002554 | 0.002504 |
| G1 | input, active low | 0.002429 | 0.002365 |
| P1 | input, active low | 0.002473 | 0.002413 |
| G2 | input, active high | 0.001865 | 0.001815 |
| P2 | input, active high | 0.002556 | 0.002505 |
| G3 | input, active low | 0.002576 | 0.002511 |
| P3 | input, active low | 0.002565 | 0.002504 |
| CI | input, active high | 0.001788 | 0.001739 |
| CLKB | clock input (stages 1, 3) | 0.01295 | 0.01257 |
| CLK | clock input (stages 0, 2) | 0.01425 | 0.01392 |
| CO | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Area

13.44 x 7.56 um = 101.6 um^2: 28 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

## Delay

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout): the carry arc and the clock arcs; a data arc times only the legal evaluate edge, a clock arc the evaluate edge and, from the clock of the last stage, the precharge edge. The G/P arcs and the energies are in views/ubmanch_<corner>.lib (each arc timed in its first sensitising state only, see its comments).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CLK->CO | CO rise | (0.0186, 0.001) | 0.325 | 0.5225 |
| CLK->CO | CO rise | (0.3294, 0.0648) | 0.9773 | 1.514 |
| CLKB->CO | CO rise | (0.0186, 0.001) | 0.219 | 0.3476 |
| CLKB->CO | CO rise | (0.3294, 0.0648) | 0.8679 | 1.334 |
| CLKB->CO | CO fall | (0.0186, 0.001) | 0.05645 | 0.09068 |
| CLKB->CO | CO fall | (0.3294, 0.0648) | 0.4907 | 0.7339 |
| CI->CO | CO rise | (0.0186, 0.001) | 0.3046 | 0.4917 |
| CI->CO | CO rise | (0.3294, 0.0648) | 0.9516 | 1.479 |

| setup: least time from a data edge that is illegal in evaluate to the evaluate clock edge, ns, at the first point of the kit constraint index (fastest slews); negative: the data may move that long after the clock edge | typ | slow |
|---|---|---|
| G0 to CLK | -0.03313 | -0.04617 |
| P0 to CLK | -0.05246 | -0.07814 |
| G1 to CLKB | -0.03551 | -0.04862 |
| P1 to CLKB | -0.06346 | -0.09701 |
| G2 to CLK | -0.03367 | -0.04707 |
| P2 to CLK | -0.1083 | -0.1673 |
| G3 to CLKB | -0.03673 | -0.05252 |
| P3 to CLKB | -0.06805 | -0.106 |
| CI to CLK | -0.04177 | -0.06243 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 195.9 | 1577 |

Carry delay against chain length (slices chained CO -> CI): reports/carry_length.md. Noise margins, droop and minimum clock frequency of the stage cells, and the 4-bit N, P, N, P chain: reports/dynamic.md.
