# ubm_carry4_st

4-bit Manchester carry slice; drive x1; kit peer `-`. G1, P1, G3, P3 active low

Layout picture: `build/datasheets/ubm_carry4_st.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

`CO = !((P3|(!((P2&(!((P1|(!((P0&(CI))|G0)))&G1)))|G2)))&G3)` (the stage functions composed along the carry, `cells.logic_function`).

That is the carry of 4 bits, `CO = !G3|!P3&(G2|P2&(!G1|!P1&(G0|P0&CI)))`, with G1, P1, G3, P3 active low (as the cell table's note says); CI and CO are true polarity, so slices chain CO -> CI. Checked on all 512 input combinations when the page is written.

Stages, carry in to carry out:

| stage | cell | A1 | A2 (carry in) | B1 | Y (carry out) |
|---|---|---|---|---|---|
| 0 | `ubm_aoi21_x1` | P0 | CI | G0 | !c1 |
| 1 | `ubm_oai21_x1` | P1 | !c1 | G1 | c2 |
| 2 | `ubm_aoi21_x1` | P2 | c2 | G2 | !c3 |
| 3 | `ubm_oai21_x1` | P3 | !c3 | G3 | CO |

c<i>: the carry into bit i; `!c<i>`: an internal net that carries it inverted (no pins). A stage whose carry in is inverted takes its P and G active low.

Combinational: no clock.

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib.

| pin | direction | C typ | C slow |
|---|---|---|---|
| G0 | input, active high | 0.004237 | 0.004045 |
| P0 | input, active high | 0.004273 | 0.004076 |
| G1 | input, active low | 0.004279 | 0.004087 |
| P1 | input, active low | 0.004283 | 0.004085 |
| G2 | input, active high | 0.004241 | 0.004049 |
| P2 | input, active high | 0.004229 | 0.004031 |
| G3 | input, active low | 0.004601 | 0.004409 |
| P3 | input, active low | 0.004547 | 0.004349 |
| CI | input, active high | 0.004141 | 0.00394 |
| CO | output |  |  |
| VDD | power |  |  |
| VSS | ground |  |  |

## Area

7.68 x 7.56 um = 58.06 um^2: 16 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

## Delay

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout): the carry arc in the side-input state shown. The G/P arcs and the energies are in views/ubmanch_<corner>.lib (each arc timed in its first sensitising state only, see its comments).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CI->CO [!G0&P0&G1&!P1&!G2&P2&G3&!P3] | CO rise | (0.0186, 0.001) | 0.3248 | 0.5153 |
| CI->CO [!G0&P0&G1&!P1&!G2&P2&G3&!P3] | CO rise | (0.3294, 0.0648) | 0.7963 | 1.219 |
| CI->CO [!G0&P0&G1&!P1&!G2&P2&G3&!P3] | CO fall | (0.0186, 0.001) | 0.3304 | 0.5207 |
| CI->CO [!G0&P0&G1&!P1&!G2&P2&G3&!P3] | CO fall | (0.3294, 0.0648) | 0.6939 | 1.082 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 339.2 | 1708 |

Carry delay against chain length (slices chained CO -> CI): reports/carry_length.md.
