# Dynamic cells: electrical report (issue #4)

Written by `python -m ubmanch.dynchar` (ubmanch/dynchar.py) from the Magic C+R extracted netlists (build/extract) on ngspice with the kit models; corners typ (mos_tt, 1.2 V, 25 C), slow (mos_ss, 1.08 V, 125 C). Modelling notes are in the module docstring; the Liberty tables are in views/ubmanch_<corner>.lib.

## Noise margin

Definition: the receiving cell in evaluate, its output held at the precharge level (full |Vds|), the other inputs in a state that makes the swept input the one that switches the network; the swept input level at which the network passes 100 nA x W/L of that input's device (constant-current threshold). An N output feeds P cells: NM_high = VDD - level; a P output feeds N cells: NM_low = level. The margin is the smallest over every receiver input and side state.

| corner | N outputs (NM_high, V) | set by | P outputs (NM_low, V) | set by |
|---|---|---|---|---|
| typ | 0.384 | ubm_dp_oai21_x1 B1 (!A1&A2) | 0.384 | ubm_dn_aoi21_x1 B1 (!A1&A2) |
| slow | 0.379 | ubm_dp_oai21_x1 B1 (A1&!A2) | 0.373 | ubm_dn_aoi21_x1 B1 (!A1&A2) |

## Droop (charge sharing) of every intact cell

Sequence: cycle 1 evaluates with every input active (Y and the stack emptied), the inputs go back 0.2 ns before the precharge edge (no refill through the stack), cycle 2 evaluates with an off-network vector whose inputs make their legal edge in evaluate; droop = largest move of Y from its precharge rail in cycle 2's evaluate. Y drives a receiver (dp_oai21 B1 for N, dn_aoi21 B1 for P). Half period 4 ns, edges 0.0966 ns 20-80. Vectors: every off state (<= 4 inputs), else every maximal off state and every prefix state. A negative droop: Y ends beyond its rail (clock and gate feedthrough).

| cell | corner | worst droop (V) | vector | noise margin (V) | inside |
|---|---|---|---|---|---|
| ubm_dn_aoi21_x1 | typ | 0.000 | !A1&!A2&!B1 | 0.384 | yes |
| ubm_dn_aoi21_x1 | slow | 0.000 | !A1&!A2&!B1 | 0.379 | yes |
| ubm_dn_nand4_x1 | typ | 0.000 | !A&!B&!C&!D | 0.384 | yes |
| ubm_dn_nand4_x1 | slow | 0.000 | !A&!B&!C&!D | 0.379 | yes |
| ubm_dn_nand6_x1 | typ | 0.000 | !A&B&C&D&E&F | 0.384 | yes |
| ubm_dn_nand6_x1 | slow | 0.000 | !A&B&C&D&E&F | 0.379 | yes |
| ubm_dn_nand8_x1 | typ | 0.000 | !A&B&C&D&E&F&G&H | 0.384 | yes |
| ubm_dn_nand8_x1 | slow | 0.000 | !A&B&C&D&E&F&G&H | 0.379 | yes |
| ubm_dp_oai21_x1 | typ | 0.000 | !A1&A2&B1 | 0.384 | yes |
| ubm_dp_oai21_x1 | slow | 0.000 | !A1&A2&B1 | 0.373 | yes |
| ubm_dp_nor4_x1 | typ | 0.000 | !D&!C&!B&A | 0.384 | yes |
| ubm_dp_nor4_x1 | slow | 0.000 | !D&!C&!B&A | 0.373 | yes |
| ubm_dp_nor6_x1 | typ | 0.000 | !A&!B&!C&!D&!E&F | 0.384 | yes |
| ubm_dp_nor6_x1 | slow | 0.000 | !A&!B&!C&!D&!E&F | 0.373 | yes |
| ubm_dp_nor8_x1 | typ | 0.000 | !A&!B&!C&!D&!E&!F&!G&H | 0.384 | yes |
| ubm_dp_nor8_x1 | slow | 0.000 | !A&!B&!C&!D&!E&!F&!G&H | 0.373 | yes |

## Damaged copies: one precharge (P: predischarge) device removed

The extracted netlist with the device that refills one stack node removed (node named by the two inputs around it). Vectors: 'all but bottom' (every input active except the bottom one, as in the issue) and the prefix vector that joins exactly the nodes above and at the damaged one to Y.

| cell | node | vector | corner | droop (V) | noise margin (V) | past the margin |
|---|---|---|---|---|---|---|
| ubm_dn_nand8_x1 | A-B | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | A-B | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | A-B | A&!B&!C&!D&!E&!F&!G&!H | typ | 0.264 | 0.384 | no |
| ubm_dn_nand8_x1 | A-B | A&!B&!C&!D&!E&!F&!G&!H | slow | 0.234 | 0.379 | no |
| ubm_dn_nand8_x1 | B-C | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | B-C | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | B-C | A&B&!C&!D&!E&!F&!G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | B-C | A&B&!C&!D&!E&!F&!G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | C-D | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | C-D | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | C-D | A&B&C&!D&!E&!F&!G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | C-D | A&B&C&!D&!E&!F&!G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | D-E | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | D-E | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | D-E | A&B&C&D&!E&!F&!G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | D-E | A&B&C&D&!E&!F&!G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | E-F | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | E-F | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | E-F | A&B&C&D&E&!F&!G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | E-F | A&B&C&D&E&!F&!G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | F-G | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | F-G | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | F-G | A&B&C&D&E&F&!G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | F-G | A&B&C&D&E&F&!G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | G-H | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | G-H | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dn_nand8_x1 | G-H | A&B&C&D&E&F&G&!H | typ | 0.000 | 0.384 | no |
| ubm_dn_nand8_x1 | G-H | A&B&C&D&E&F&G&!H | slow | 0.000 | 0.379 | no |
| ubm_dp_nor8_x1 | H-G | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | H-G | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | H-G | !H&G&F&E&D&C&B&A | typ | 0.286 | 0.384 | no |
| ubm_dp_nor8_x1 | H-G | !H&G&F&E&D&C&B&A | slow | 0.256 | 0.373 | no |
| ubm_dp_nor8_x1 | G-F | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | G-F | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | G-F | !H&!G&F&E&D&C&B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | G-F | !H&!G&F&E&D&C&B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | F-E | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | F-E | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | F-E | !H&!G&!F&E&D&C&B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | F-E | !H&!G&!F&E&D&C&B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | E-D | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | E-D | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | E-D | !H&!G&!F&!E&D&C&B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | E-D | !H&!G&!F&!E&D&C&B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | D-C | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | D-C | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | D-C | !H&!G&!F&!E&!D&C&B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | D-C | !H&!G&!F&!E&!D&C&B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | C-B | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | C-B | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | C-B | !H&!G&!F&!E&!D&!C&B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | C-B | !H&!G&!F&!E&!D&!C&B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | B-A | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | B-A | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |
| ubm_dp_nor8_x1 | B-A | !H&!G&!F&!E&!D&!C&!B&A | typ | 0.000 | 0.384 | no |
| ubm_dp_nor8_x1 | B-A | !H&!G&!F&!E&!D&!C&!B&A | slow | 0.000 | 0.373 | no |

## Leakage hold and minimum clock frequency

Evaluate held with the network off (every maximal off state and the all-inactive state, applied in evaluate), Y precharged and driving its receiver; time until Y leaks past the noise margin (and half of it). Minimum clock frequency at a 50 % duty cycle = 1 / (2 x the shortest time). '-' : not reached within the simulated time (Y settles inside the margin: no minimum frequency from leakage).

| cell | corner | worst vector | to NM (us) | to NM/2 (us) | simulated (us) | minimum clock |
|---|---|---|---|---|---|---|
| ubm_dn_aoi21_x1 | slow | !A1&A2&!B1 | 21.36 | 10.98 | 2000 | 23.4 kHz |
| ubm_dn_nand4_x1 | slow | !A&B&C&D | - | 35.66 | 2000 | none |
| ubm_dn_nand6_x1 | slow | !A&B&C&D&E&F | - | 34.27 | 2000 | none |
| ubm_dn_nand8_x1 | slow | !A&B&C&D&E&F&G&H | - | 28.81 | 2000 | none |
| ubm_dp_oai21_x1 | slow | !A1&A2&B1 | 4.71 | 2.49 | 2000 | 106.2 kHz |
| ubm_dp_nor4_x1 | slow | !A&!B&!C&D | 5.81 | 3.52 | 2000 | 86.0 kHz |
| ubm_dp_nor6_x1 | slow | !A&!B&!C&!D&!E&F | 6.02 | 3.64 | 2000 | 83.0 kHz |
| ubm_dp_nor8_x1 | slow | !A&!B&!C&!D&!E&!F&!G&H | 6.10 | 3.60 | 2000 | 82.0 kHz |
| ubm_dn_aoi21_x1 | typ | !A1&A2&!B1 | 144.35 | 80.01 | 2000 | 3.5 kHz |
| ubm_dn_nand4_x1 | typ | !A&B&C&D | - | 209.11 | 2000 | none |
| ubm_dn_nand6_x1 | typ | !A&B&C&D&E&F | - | 217.28 | 2000 | none |
| ubm_dn_nand8_x1 | typ | !A&B&C&D&E&F&G&H | 384.81 | 157.46 | 2000 | 1.3 kHz |
| ubm_dp_oai21_x1 | typ | !A1&A2&B1 | 47.52 | 28.11 | 2000 | 10.5 kHz |
| ubm_dp_nor4_x1 | typ | !A&!B&!C&D | 56.74 | 36.98 | 2000 | 8.8 kHz |
| ubm_dp_nor6_x1 | typ | !A&!B&!C&!D&!E&F | 56.99 | 37.14 | 2000 | 8.8 kHz |
| ubm_dp_nor8_x1 | typ | !A&!B&!C&!D&!E&!F&!G&H | 56.44 | 36.03 | 2000 | 8.9 kHz |

## Cascades

Two carry stages (A1 = P, A2 = carry in, B1 = G), 10 fF per carry node. Sequence 'late carry-in': P0=1, G0=0, P1=1, G1=0, CI rises 0.5 ns into evaluate. Boolean: Y1 = !c1 = 0; N -> N: Y2 = !(P1&Y1 | G1) = 1; N -> P (oai21, P1 and G1 inverted): Y2 = c2 = 1.

| corner | N->N Y1 (V) | N->N Y2 (V) | expected Y2 | N->P Y1 (V) | N->P Y2 (V) | expected Y2 |
|---|---|---|---|---|---|---|
| typ | 0.000 | -0.034 | 1 | 0.000 | 1.200 | 1 |
| slow | 0.000 | -0.026 | 1 | 0.000 | 1.080 | 1 |

4-bit N,P,N,P chain (stages aoi21, oai21, aoi21, oai21; P stages take P, G inverted), SPICE at the end of each evaluate vs the Boolean carries and vs the Verilog models (views/ubmanch.v, iverilog -gspecify); 'swap' = P and G swapped on stage 2 (an aoi21).

| vector p, g, ci | expected C1N C2 C3N CO | Verilog | SPICE typ | swap typ | SPICE slow | swap slow |
|---|---|---|---|---|---|---|
| 1111, 0000, 1 | 0101 | 0101 | 0101 | 0101 | 0101 | 0101 |
| 1111, 0000, 0 | 1010 | 1010 | 1010 | 1001 | 1010 | 1001 |
| 0011, 1000, 0 | 0010 | 0010 | 0010 | 0001 | 0010 | 0001 |
| 0111, 0000, 0 | 1010 | 1010 | 1010 | 1001 | 1010 | 1001 |
| 0000, 0010, 0 | 1000 | 1000 | 1000 | 1010 | 1000 | 1010 |
| 1010, 0101, 1 | 0101 | 0101 | 0101 | 0101 | 0101 | 0101 |

## pckbuf: skew and fanout

ubm_pckbuf_x1 (extracted) driven by an ideal CK edge of 0.0966 ns, CLK loaded with n N-cell clock pins and CLKB with n P-cell clock pins (largest pin capacitance of our Liberty data at that corner; no wire). Skew = CLKB 50 % minus CLK 50 % (evaluate edge: CLK rise / CLKB fall; precharge edge: CLK fall / CLKB rise).

typ: N clock pin 12.65 fF, P clock pin 15.66 fF.

| n | CLK rise | CLK fall | CLKB fall | CLKB rise | skew eval | skew pre | CK->CLK | CK->CLKB |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.064 | 0.052 | 0.062 | 0.076 | -0.004 | -0.004 | 0.128 | 0.123 |
| 2 | 0.114 | 0.088 | 0.107 | 0.138 | -0.004 | 0.011 | 0.163 | 0.159 |
| 4 | 0.215 | 0.163 | 0.200 | 0.264 | -0.005 | 0.042 | 0.234 | 0.229 |
| 8 | 0.418 | 0.313 | 0.387 | 0.515 | -0.006 | 0.104 | 0.374 | 0.367 |
| 16 | 0.825 | 0.613 | 0.762 | 1.018 | -0.010 | 0.228 | 0.654 | 0.644 |
| 32 | 1.637 | 1.215 | 1.511 | 2.024 | -0.016 | 0.477 | 1.213 | 1.197 |
| 64 | 3.263 | 2.418 | 3.011 | 4.035 | -0.029 | 0.975 | 2.332 | 2.303 |
- typ: edges (20-80) <= 0.1 ns up to n = 1 of the simulated n
- typ: edges (20-80) <= 0.2 ns up to n = 2 of the simulated n
- typ: edges (20-80) <= 0.5 ns up to n = 4 of the simulated n

slow: N clock pin 12.31 fF, P clock pin 15.24 fF.

| n | CLK rise | CLK fall | CLKB fall | CLKB rise | skew eval | skew pre | CK->CLK | CK->CLKB |
|---|---|---|---|---|---|---|---|---|
| 1 | 0.097 | 0.083 | 0.098 | 0.115 | -0.008 | -0.007 | 0.180 | 0.172 |
| 2 | 0.172 | 0.142 | 0.171 | 0.209 | -0.004 | 0.013 | 0.234 | 0.230 |
| 4 | 0.325 | 0.262 | 0.321 | 0.397 | 0.002 | 0.054 | 0.341 | 0.343 |
| 8 | 0.630 | 0.505 | 0.623 | 0.775 | 0.014 | 0.137 | 0.554 | 0.568 |
| 16 | 1.240 | 0.990 | 1.226 | 1.530 | 0.037 | 0.304 | 0.981 | 1.017 |
| 32 | 2.460 | 1.960 | 2.432 | 3.041 | 0.082 | 0.636 | 1.833 | 1.915 |
| 64 | 4.901 | 3.901 | 4.845 | 6.062 | 0.174 | 1.312 | 3.536 | 3.710 |
- slow: edges (20-80) <= 0.1 ns up to n = none of the simulated n
- slow: edges (20-80) <= 0.2 ns up to n = 1 of the simulated n
- slow: edges (20-80) <= 0.5 ns up to n = 4 of the simulated n

## 4-bit N,P,N,P carry delay

P = 1111, G = 0000, 10 fF on each carry node, ideal clocks; CI rises 0.5 ns into evaluate; delay per bit = 50 % of one carry node to 50 % of the next (bit 0 from CI).

| corner | bit 0 | bit 1 | bit 2 | bit 3 | CI -> CO (ns) |
|---|---|---|---|---|---|
| typ | 0.156 | 0.213 | 0.213 | 0.203 | 0.784 |
| slow | 0.238 | 0.342 | 0.353 | 0.327 | 1.259 |

## Runtimes

On 8 processes (wall clock, machine shared):

- noise margins: 13 s
- droop (intact and damaged): 126 s
- leakage hold: 33 s
- cascades and chains: 99 s
- pckbuf fanout, carry delay: 42 s
- this report: 313 s
