# ubm_pckbuf_x1

precharge clock buffer; drive x1; kit peer `sg13g2_buf_1`.

Layout picture: `build/datasheets/ubm_pckbuf_x1.png` (made by `python -m ubmanch.datasheet`). Written by `python -m ubmanch.datasheet`; do not edit.

## Function

Precharge clock buffer: `CLK = CK` (two inverters), `CLKB = !CK` (transmission gate and inverter, delay matched to CLK).

| CK | CLK | CLKB | phase of N cells / P cells |
|---|---|---|---|
| 0 | 0 | 1 | precharge / predischarge |
| 1 | 1 | 0 | evaluate / evaluate |

## Pins

Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.

| pin | direction | C typ | C slow | kit lib C typ | ratio | kit, our bench C typ | ratio |
|---|---|---|---|---|---|---|---|
| CK | input | 0.01026 | 0.009975 |  |  |  |  |
| CLK | output |  |  |  |  |  |  |
| CLKB | output |  |  |  |  |  |  |
| VDD | power |  |  |  |  |  |  |
| VSS | ground |  |  |  |  |  |  |

## Area

3.36 x 7.56 um = 25.4 um^2: 7 sites of `ubm_dh` (0.48 x 7.56 um, two kit rows).

Kit peer `sg13g2_buf_1`: 7.258 um^2 (one row); ratio ours / kit 3.50.

## Delay and energy

Points (input transition ns, load pF): (0.0186, 0.001), (0.3294, 0.0648). Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc times only the legal evaluate edge; the clock arc has the evaluate edge and the precharge edge (see the cell's Liberty comments for the worst side state used).

| arc | edge | point | typ | slow |
|---|---|---|---|---|
| CK->CLK | CLK rise | (0.0186, 0.001) | 0.0579 | 0.09011 |
| CK->CLK | CLK rise | (0.3294, 0.0648) | 0.344 | 0.5036 |
| CK->CLK | CLK fall | (0.0186, 0.001) | 0.06435 | 0.09711 |
| CK->CLK | CLK fall | (0.3294, 0.0648) | 0.3174 | 0.4707 |
| CK->CLKB | CLKB rise | (0.0186, 0.001) | 0.04823 | 0.07528 |
| CK->CLKB | CLKB rise | (0.3294, 0.0648) | 0.3643 | 0.499 |
| CK->CLKB | CLKB fall | (0.0186, 0.001) | 0.05101 | 0.07888 |
| CK->CLKB | CLKB fall | (0.3294, 0.0648) | 0.3398 | 0.4675 |

| leakage, mean of states (pW) | typ | slow |
|---|---|---|
| | 136.2 | 807.6 |

Kit peer `sg13g2_buf_1` (kit Liberty, static) for reference:

| sg13g2_buf_1 arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |
|---|---|---|---|---|---|
| A->X | (0.3294, 0.0648) | 0.3178 | 0.2872 | 0.4758 | 0.439 |

Noise margins, droop and the minimum clock frequency: reports/dynamic.md.
