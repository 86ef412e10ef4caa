# Dynamic carry speed: what a 16-bit NORA chain needs for 50 ps/bit (schematic study)

Written by hand from `python -m ubmanch.speed` (benches in `ubmanch/speed.py`, results in
`build/speed/results.json`, table re-printed by `python -m ubmanch.speed --table`).
Schematic level only: hand-written SPICE of the cells with the kit's `sg13_lv_nmos` /
`sg13_lv_pmos` (PSP via OSDI), junction geometry (ad/as/pd/ps) written the way the kit's own
netlists write it, **no wiring**. Corners as `characterize.py`: typ = mos_tt 1.20 V 25 C,
slow = mos_ss 1.08 V 125 C. Load, input slew (96.6 ps 20-80), 2 ps maximum step and
precharge tolerance (10 % of VDD) are those of `carrylen.py`. Clocks CLK / CLKB are ideal
complementary ramps on every stage (no clock buffer). Full run: 124 points, 580 s on
2 ngspice processes; no bench needed its window doubled. Step check (nora_x8_fl, 16 bits,
typ, d_ci): 757.0 ps at 2 ps vs 756.9 ps at 0.5 ps.

## What was simulated (16 bits, and 8 bits for the slope; 10 fF on every carry node)

- **nora_x<k>**: the library's chain, `ubm_dn_aoi21` (N, A1 = P, A2 = carry, B1 = G) and
  `ubm_dp_oai21` (P, !P, !G) alternating, same topology and x1 widths as
  `cdl/ubm_dn_aoi21_x1.cdl` / `cdl/ubm_dp_oai21_x1.cdl`, every device width x k.
  Fingers: N devices in 0.74 um fingers, P in 1.12 um (the x1 row widths), output drain on
  the inner (shared) strips.
- **_fl**: footless carry branch on stages 1..15: N: `Y -A1- x -A2- VSS`, the G device keeps
  the clocked foot (halved); P: `VDD -A2- x -A1- Y` (carry device moved to the rail), the G
  device keeps the clocked head (halved). Stage 0 keeps its foot (its c0 is held high in the
  clock bench).
- **_p<r>**: P-stage devices r x wider again. **_lp<m>**: output precharge / predischarge
  device at x(k/m) and inner-node one at x1 instead of x k. **_nf2**: twice the finger
  count at half the finger width.
- **domino_x<k>**: N stage + static inverter per bit (10 fF on the inverter output);
  _i8: inverter x8; _fl: footless N stages 1..15.
- **manch_x<k>_g<m>**: Manchester pass chain, carry_bar nodes precharged high, NMOS pass
  devices (gate P), G pull-down on a clocked foot, a footed/footless dn_aoi21 opens each
  group of m bits, a static inverter closes it; 10 fF on every carry_bar node. _pass8:
  pass devices x8.
- **kit**: schematic `sg13g2_stdcell.spice`: kit_1 = a21oi_1 / o21ai_1 (the chain of
  reports/carry_length.md), kit_2 = a21oi_2 / o21ai_1 (the kit has **no o21ai_2**),
  kit_a21o_1 / _2 = non-inverting a21o, one per bit. Best kit = kit_2 at both corners.
- Measurements: dynamic d_clk (c0 high, CLK rises: CLK 50 % -> c16 50 %) and d_ci (in
  evaluate, c0 rises), delay = the larger (as carrylen.py); precharge = CLK falls -> every
  carry node within 10 % of its rail; min cycle = d_clk + precharge; energy per cycle =
  VDD energy over evaluate + precharge + clock energy (VDD x charge delivered by the CLK and
  CLKB sources on their rising edges, what a clock driver would draw). Kit: c0 rise and fall,
  worst edge, energy per operation as carrylen.py. Area proxy: total device width per bit
  (clocked devices in brackets).

## Results (16 bits)

| option | ps/bit typ | ps/bit slow | x vs best kit typ / slow | slope 8->16 typ ps/bit | d_clk / d_ci typ ps | precharge typ / slow ps | min cycle typ ps | energy typ pJ/cycle (clock) | W um/bit (clocked) |
|---|---|---|---|---|---|---|---|---|---|
| kit_1 | 167.8 | 266.6 | 0.90 / 0.89 | 171.5 | - | - | - | 0.225 (-) | 5.58 (0.00) |
| kit_2 | 151.2 | 237.2 | 1.00 / 1.00 | 156.2 | - | - | - | 0.265 (-) | 8.37 (0.00) |
| kit_a21o_1 | 152.7 | 244.1 | 0.99 / 0.97 | 152.7 | - | - | - | 0.288 (-) | 6.78 (0.00) |
| kit_a21o_2 | 157.6 | 247.8 | 0.96 / 0.96 | 157.2 | - | - | - | 0.343 (-) | 8.94 (0.00) |
| nora_x1 | 174.5 | 283.5 | 0.87 / 0.84 | 177.2 | 2792 / 2783 | 219 / 318 | 3011 | 0.515 (0.069) | 4.49 (1.70) |
| nora_x2 | 111.6 | 180.5 | 1.35 / 1.31 | 112.6 | 1785 / 1778 | 156 / 219 | 1941 | 0.736 (0.131) | 8.97 (3.39) |
| nora_x4 | 77.7 | 124.7 | 1.95 / 1.90 | 77.8 | 1243 / 1236 | 123 / 167 | 1366 | 1.150 (0.242) | 17.94 (6.78) |
| nora_x8 | 61.2 | 97.6 | 2.47 / 2.43 | 60.8 | 980 / 972 | 107 / 142 | 1086 | 1.992 (0.465) | 35.88 (13.56) |
| nora_x4_fl | 59.6 | 95.7 | 2.54 / 2.48 | 57.4 | 953 / 946 | 130 / 171 | 1083 | 1.169 (0.179) | 16.17 (5.01) |
| nora_x4_p2 | 72.0 | 115.7 | 2.10 / 2.05 | 71.3 | 1151 / 1144 | 139 / 191 | 1290 | 1.659 (0.367) | 28.24 (10.36) |
| nora_x4_fl_p2 | 55.4 | 89.0 | 2.73 / 2.66 | 52.4 | 886 / 880 | 143 / 191 | 1029 | 1.713 (0.261) | 25.35 (7.47) |
| nora_x6_fl | 51.9 | 83.0 | 2.91 / 2.86 | 49.7 | 830 / 824 | 119 / 154 | 949 | 1.590 (0.261) | 24.26 (7.52) |
| nora_x8_fl | 47.7 | 76.1 | 3.17 / 3.12 | 45.5 | 763 / 757 | 113 / 145 | 877 | 2.001 (0.342) | 32.35 (10.03) |
| nora_x16_fl | 41.7 | 66.1 | 3.63 / 3.59 | 39.5 | 667 / 661 | 105 / 132 | 772 | 3.660 (0.666) | 64.69 (20.05) |
| nora_x8_fl_p1.5 | 46.5 | 74.2 | 3.25 / 3.20 | 43.9 | 744 / 738 | 120 / 155 | 864 | 2.516 (0.425) | 41.53 (12.49) |
| nora_x8_fl_nf2 | 48.0 | 77.7 | 3.15 / 3.05 | 45.6 | 767 / 761 | 112 / 144 | 879 | 1.966 (0.332) | 32.35 (10.03) |
| nora_x8_fl_lp4 | 44.2 | 70.2 | 3.42 / 3.38 | 42.1 | 708 / 702 | 1128 / 1690 | 1836 | 4.442 (0.166) | 27.45 (5.13) |
| nora_x16_fl_lp4 | 38.0 | 59.9 | 3.97 / 3.96 | 35.9 | 609 / 602 | 1148 / 1708 | 1756 | 8.047 (0.308) | 54.61 (9.97) |
| nora_x8_fl_lp2 | 44.9 | 71.4 | 3.36 / 3.32 | 42.8 | 719 / 713 | 260 / 363 | 979 | 2.282 (0.204) | 28.38 (6.07) |
| nora_x6_fl_lp2 | 48.9 | 77.9 | 3.09 / 3.04 | 46.8 | 782 / 776 | 266 / 375 | 1048 | 1.800 (0.157) | 21.36 (4.62) |
| nora_x12_fl_lp2 | 41.0 | 64.9 | 3.69 / 3.66 | 38.8 | 656 / 649 | 261 / 363 | 916 | 3.289 (0.292) | 42.43 (8.95) |
| nora_x16_fl_lp2 | 38.8 | 61.3 | 3.89 / 3.87 | 36.7 | 622 / 615 | 262 / 363 | 883 | 4.295 (0.380) | 56.47 (11.83) |
| domino_x1 | 142.3 | 229.6 | 1.06 / 1.03 | 141.4 | 2276 / 2267 | 174 / 255 | 2451 | 0.603 (0.058) | 5.68 (1.60) |
| domino_x4 | 85.7 | 136.7 | 1.76 / 1.73 | 84.1 | 1372 / 1365 | 119 / 164 | 1491 | 1.386 (0.206) | 22.72 (6.40) |
| domino_x4_i8 | 97.2 | 155.2 | 1.56 / 1.53 | 95.4 | 1554 / 1548 | 130 / 180 | 1685 | 1.774 (0.206) | 30.16 (6.40) |
| domino_x4_fl | 69.3 | 109.9 | 2.18 / 2.16 | 66.5 | 1108 / 1102 | 510 / 448 | 1619 | 4.173 (0.166) | 21.33 (5.01) |
| manch_x2_g4 | 99.4 | 165.2 | 1.52 / 1.44 | 94.9 | 1590 / 1582 | 184 / 260 | 1773 | 0.612 (0.091) | 6.87 (2.61) |
| manch_x4_g4 | 68.1 | 112.2 | 2.22 / 2.11 | 64.9 | 1090 / 1083 | 141 / 193 | 1230 | 0.906 (0.170) | 13.74 (5.22) |
| manch_x4_g2 | 61.7 | 100.5 | 2.45 / 2.36 | 59.4 | 988 / 981 | 159 / 210 | 1147 | 1.305 (0.169) | 16.27 (5.15) |
| manch_x4_g4_pass8 | 62.2 | 102.4 | 2.43 / 2.32 | 58.5 | 995 / 989 | 150 / 207 | 1146 | 1.004 (0.170) | 15.96 (5.22) |
| manch_x8_g2 | 50.5 | 81.5 | 2.99 / 2.91 | 48.4 | 808 / 802 | 140 / 181 | 948 | 2.249 (0.328) | 32.55 (10.31) |

Columns: ps/bit = delay / 16; "x vs best kit" = kit_2 delay / this delay at the same corner
(> 1 is faster); slope = (d16 - d8) / 8.

For reference, the extracted chains of reports/carry_length.md at 16 bits: dynamic x1
200.5 / 326.8 ps/bit, kit_1 179.9 / 285.9 (typ / slow). Schematic here: nora_x1 174.5 /
283.5, kit_1 167.8 / 266.6. **Extraction (and, for ours, the real clock buffer) costs our x1
chain 15 % (typ and slow) and the kit chain 7 %.** The "after extraction" figures below are
schematic x 1.15 (ours) and x 1.07 (kit): estimates, and optimistic ones for wide cells
(longer straps, longer carry routes, a bigger clock net).

## Reading

1. **Width alone** (nora_x1 -> x8): 174 -> 61 ps/bit typ. The 10 fF term shrinks as 1/k, the
   rest does not. **Footless carry branches** remove one of the three series devices from the
   carry path: x4 77.7 -> 59.6, x8 61.2 -> 47.7 ps/bit typ, for *less* width (the foot / head
   is halved) and the same energy. Leaner precharge devices (_lp2) take a further 6 % off the
   carry node's self-load: x8_fl_lp2 44.9 typ / 71.4 slow.
2. Fit over the footless sizes, ps/bit = a + b/k (max error 0.4 ps):
   footed-precharge _fl: typ a = 35.8, b = 95.5; slow a = 56.3, b = 158.0.
   _fl_lp2: typ a = 32.8, b = 96.4; slow a = 51.4, b = 159.4.
   **At slow the asymptote (infinite width) is 51-56 ps/bit: 50 ps/bit at slow is out of reach
   for this stage at any width.** At typ 50 ps/bit needs k >= 6-7 at schematic, k >= ~12 after
   a 15 % extraction penalty.
3. **P-stage skew** (_p2, _p1.5) helps less than footless per um (x4_p2: +57 % width for -7 %).
4. **Domino** (N + inverter per bit) is slower than NORA at equal width (two stages per bit;
   domino_x4 85.7 vs nora_x4 77.7) and its footless version precharges as a ripple: the
   inverter output (the next stage's carry input) stays high until its own N node has
   precharged, so every footless stage fights its precharge device in turn: 326 ps at 8 bits,
   510 ps at 16, 3x the energy. It would need delayed precharge clocks.
5. **Manchester pass chain**: groups of 2 beat groups of 4 (the pass RC grows with the square
   of the group length); manch_x8_g2 50.5 ps/bit at the width of nora_x8_fl (47.7): no
   advantage here, and it adds pass-node charge sharing to verify. Not recommended.
6. **Fingers**: twice the finger count at half the finger width (nora_x8_fl_nf2) moves the
   delay by +0.5 % typ / +2 % slow at schematic level; the finger count is a layout (wiring)
   question, not a device one. Use 0.74 um NMOS / 1.12 um PMOS fingers, output on the shared
   (inner) drain strips (even finger counts).
7. **Kit with larger drives**: a21oi_2 / o21ai_1 is the fastest kit chain (151.2 / 237.2 ps/bit),
   10 % faster than a21oi_1 / o21ai_1; a21o_2 is *slower* than a21o_1 (probably: its x2 output
   inverter is a bigger load on its own first stage). The kit has no o21ai_2, so the P-polarity stages stay
   at x1: the fair kit reference is kit_2. 3.5x kit_2 = 43.2 ps/bit typ, 67.8 ps/bit slow
   (schematic); after extraction, est. 46.3 / 72.7.

### Physics: 10 fF at 1.2 V

Moving a carry node to 50 % takes Q = 10 fF x 0.6 V = 6 fC; in 50 ps that is 120 uA average.
Saturation currents measured on the kit devices (Vgs = Vds = VDD, W = 1 um, L = 0.13 um):
typ NMOS 401 uA, PMOS 212 uA, two in series 214 / 98 uA; slow (1.08 V, 125 C) 217 / 121,
two in series 117 / 56 uA. An x1 P stage (two 1.12 um PMOS in series) delivers at most
~110 uA: the 10 fF alone costs it ~55 ps before any self-load. That is the b/k term (95 ps at
x1, averaged over N and P stages) and it can be bought down with width. What cannot be bought
down is the a term: each stage's own drain junctions plus the next stage's gate grow with k
as fast as the current does. For a two-series, alternating NMOS/PMOS stage that floor is
33-36 ps/bit at typ and 51-56 ps/bit at slow. The load energy floor is
16 x 10 fF x (1.2 V)^2 = 0.23 pJ per cycle (every node toggles in this worst case); the
dynamic chains spend 8-16x the kit chain's energy per operation at the sizes that approach
the target, mostly in their own device capacitance and the clock (0.2-0.7 pJ per cycle of
clock alone).

### Footless evaluate: when it is legal here, and what it costs

- Carry input of an N stage (stage >= 1) = output of a P stage, **predischarged low while
  CLKB = 1**; carry input of a P stage = output of an N stage, **precharged high while
  CLK = 0**. So, once the previous stage has precharged, the carry device is off and the foot
  (head) in series with it is redundant: the carry branch may be footless.
- **Not** the G branch: G (and !G) are static inputs with no guaranteed level during
  precharge; a G = 1 without a foot would fight the precharge device for the whole phase. The
  G device keeps its clocked foot / head (halved: it is off the carry path).
- **Not** stage 0 unless c0 itself comes from a dynamic stage of the opposite type (in the
  clock bench c0 is held high, so stage 0 keeps its foot).
- The P device (A1) sits in series with the carry device; the P stage needs the carry device
  on the rail side (`VDD -A2- x -A1- Y`): with !P on the rail (the first try) the inner node is
  held high by an on device (!P = 0 for a propagate) against its predischarge device: a DC
  path, 12 pJ per cycle at 16 bits. Caught by the energy column, fixed before the runs above.
- Cost: at the falling clock every footless stage fights its precharge device until the stage
  before it has precharged. With precharge devices at x k (x8_fl) the precharge wins at once:
  113 ps, the same at 8 and 16 bits, energy as footed. At x(k/2) (_lp2): 260 ps, still flat
  in n, energy +14 %. At x(k/4) (_lp4): the precharge ripples, 0.65 ns at 8 bits, 1.13 ns at
  16, energy x2.2: not acceptable.
- Not checked on these variants: droop / charge sharing / hold / noise margins
  (dynchar.droop_study, hold_study, noise_margins) and the N/P cascade checker. These must run
  on the drawn cells.

### Is the carrylen.py convention (from the clock edge, per bit) fair?

- Clock edge vs carry-in: d_clk - d_ci is 6-15 ps over the whole chain (< 1 %). Measuring
  from the clock is not what makes the dynamic chain look slow.
- Per bit at 16 bits vs slope (8 -> 16): the footless chains' slope is 4-6 % below their
  per-bit average (footed ones within 2 %) and the kit chains' 0-3 % above; at long chains the ratio is better than the
  16-bit figure (x16_fl_lp2: 4.26x by slope, 3.89x per bit). The 16-bit per-bit number is
  the conservative one; we keep it.
- The kit is timed on its worst edge (c16 rising; kit_2's falling edge is 21 % faster). A
  dynamic chain has only the evaluate edge. Worst edge is the right timing figure.
- What per-bit delay leaves out: the dynamic chain also needs its precharge each cycle (min
  cycle = d_clk + precharge) and a clock driver for a large clocked width (x16: 11.8 um of
  clocked gate per bit, ~190 um for 16 bits; ubm_pckbuf_x1 is sized for x1 cells). By cycle
  time the advantage shrinks (x8_fl_lp2: 979 ps cycle vs kit_2's 2419 ps delay = 2.5x, not
  3.4x). These are reported here, not folded into ps/bit.
- Comparisons must be at equal abstraction: carry_length.md's dynamic numbers include a real
  clock buffer and extraction, this study has neither. The ratios here are schematic vs
  schematic.

## Candidates against the targets (16 bits)

| option | typ ps/bit sch. | typ est. extracted | x kit_2 typ sch. / est. | slow ps/bit sch. / est. | x kit_2 slow est. | W um/bit | energy pJ/cycle | cycle ps |
|---|---|---|---|---|---|---|---|---|
| nora_x8_fl_lp2 | 44.9 | 51.6 | 3.36 / 3.14 | 71.4 / 82.3 | 3.09 | 28.4 | 2.28 | 979 |
| nora_x12_fl_lp2 | 41.0 | 47.1 | 3.69 / 3.44 | 64.9 / 74.8 | 3.40 | 42.4 | 3.29 | 916 |
| nora_x16_fl | 41.7 | 47.9 | 3.63 / 3.38 | 66.1 / 76.2 | 3.34 | 64.7 | 3.66 | 772 |
| nora_x16_fl_lp2 | 38.8 | 44.6 | 3.89 / 3.63 | 61.3 / 70.7 | 3.60 | 56.5 | 4.30 | 883 |
| kit_2 (reference) | 151.2 | 162.1 | 1 | 237.2 / 254.3 | 1 | 8.4 | 0.265 /op | - |

## Recommendation

**Honest answer**: 50 ps/bit at **slow** is out of reach for any width of this NORA stage
(asymptote 51-56 ps/bit at schematic, before wiring). At **typ**, 50 ps/bit after extraction
and >= 3.5x the best kit chain both need, by this schematic study and a 15 % extraction
estimate, **x16 footless with half-strength precharge** (nora_x16_fl_lp2: 38.8 ps/bit
schematic, est. 44.6 extracted, est. 3.6x kit_2), at 6.7x kit_2's device width per bit and
16x its energy, with a clock driver that does not exist yet. x12 meets 50 ps/bit (est. 47.1)
but not 3.5x (est. 3.44x). x8 (the area-sensible cell) misses both (est. 51.6 ps/bit, 3.1x).
The extraction factor for 16-finger devices is unknown: draw the x16 pair, extract it and
re-run carrylen before believing the estimate.

Cells for the layout engineer (widths total, 0.74 um NMOS / 1.12 um PMOS fingers, L = 0.13 um,
x = inner stack node, f = foot node, h = head node):

**ubm_dn_aoi21f_x16** (N, Y = !(A1&A2 | B1), footless carry branch; stages 1.. of a chain)

| device | D G S | type | W um | fingers |
|---|---|---|---|---|
| MPY | Y CLK VDD | pmos | 4.48 | 4 |
| MPX | x CLK VDD | pmos | 0.30 | 1 |
| MN1 | Y A1 x | nmos | 11.84 | 16 |
| MN2 | x A2 VSS | nmos | 11.84 | 16 |
| MN3 | Y B1 f | nmos | 11.84 | 16 |
| MNF | f CLK VSS | nmos | 5.92 | 8 |

**ubm_dp_oai21f_x16** (P, Y = (A1|A2)&B1 evaluated high, headless carry branch)

| device | D G S | type | W um | fingers |
|---|---|---|---|---|
| MNY | Y CLKB VSS | nmos | 2.96 | 4 |
| MNX | x CLKB VSS | nmos | 0.30 | 1 |
| MP2 | VDD A2 x | pmos | 17.92 | 16 |
| MP1 | x A1 Y | pmos | 17.92 | 16 |
| MP3 | h B1 Y | pmos | 17.92 | 16 |
| MPH | h CLKB VDD | pmos | 8.96 | 8 |

**ubm_dn_aoi21_x16** (footed, first stage of a chain whose c0 is not from a P stage): as
ubm_dn_aoi21f_x16 but MN2 `x A2 f` and MNF `f CLK VSS` 11.84 um, 16 fingers.

**x8 versions** (ubm_dn_aoi21f_x8 / ubm_dp_oai21f_x8 / ubm_dn_aoi21_x8, the nora_x8_fl_lp2
row): every width above halved, finger counts halved (MPY 2.24/2, MN1-3 5.92/8, MNF 2.96/4
(footed 5.92/8); MNY 1.48/2, MP1-3 8.96/8, MPH 4.48/4); MPX, MNX stay 0.30/1.

## Extracted: the drawn x8 footless pair (ubm_dn_aoi21f_x8 / ubm_dp_oai21f_x8)

Drawn from the "x8 versions" device list above (N: 28 sites, 13.44 x 7.56 um = 101.6 um^2;
P: 29 sites, 13.92 x 7.56 um = 105.2 um^2), kit DRC 0, kit LVS match against
`cdl/ubm_dn_aoi21f_x8.cdl` / `cdl/ubm_dp_oai21f_x8.cdl`. Bench `python -m ubmanch.speed
ext_x8_fl nora_x8_fl_lp2` (option `ext_x8_fl` in `ubmanch/speed.py`): the same benches,
load (10 fF per carry node), slew, corners and ideal clocks as the table above; stages 1..15
are the Magic C + R extracted cells (`ubmanch/extract.py`, `dynchar.ensure_extracted`),
stage 0 is the schematic footed x8 lp2 N stage (c0 is held high in the clock bench; no
footed x8 cell is drawn). The schematic row was re-run in the same session and reproduces
the table above.

| 16 bits | ps/bit typ | ps/bit slow | d_clk / d_ci typ ps | precharge typ / slow ps | min cycle typ ps | energy typ pJ/cycle | slope 8->16 typ ps/bit |
|---|---|---|---|---|---|---|---|
| nora_x8_fl_lp2 (schematic) | 44.9 | 71.4 | 719 / 713 | 260 / 364 | 979 | 2.28 | 42.8 |
| **ext_x8_fl (extracted)** | **84.5** | **135.8** | 1351 / 1345 | 443 / 651 | 1794 | 4.05 | 85.2 |

(8 bits, extracted: 83.8 typ / 133.6 slow ps/bit.)

**The extraction costs this layout 1.88x (typ) / 1.90x (slow), not the 1.15x estimated
above.** Against the kit: 1.79x / 1.75x kit_2 schematic (151.2 / 237.2), 2.13x / 2.10x the
extracted kit_1 chain of reports/carry_length.md (179.9 / 285.9). Far from 50 ps/bit and
from 3.5x at either corner.

Why: the carry node of each stage carries far more wiring than its 10 fF load. From the
extracted N cell, Y has 17.2 fF of wiring capacitance (11.6 fF of it to VSS/substrate) and
A2 (the next stage's carry input) 9.4 fF (P cell: Y 21.5 fF, A2 10.0 fF): ~27 fF of wiring
per carry node on top of the 10 fF load. The cause is the Metal1-only routing of 8-finger
devices whose two signal terminals alternate along a row: Y is joined by two buses running
the length of the cell (one per half, ~10 um each), poly jumpers (J columns, two of them
through the middle rail) and stubs, and every A2 finger rises on its own poly to a bus
~2 um away. The Y junction area is also about twice the schematic's (every Y diffusion
serves one finger, at the island ends, instead of being shared by two).

What a faster drawing would need (not done): Y on shared inner diffusion strips in one
half only with a short bus; A2 fingers joined by a short poly comb instead of risers to a
long bus; or a Metal2 layer inside the cell, which the template forbids (pins on Metal1,
no Metal2). Until then, **the schematic x8/x16 figures above are not a layout estimate**:
the x16 cell drawn the same way would carry roughly twice this wiring.

## Not done

No layout of the x16 cells (the x8 pair is drawn and extracted, above), no footed x8/x16 first stage, no clock driver for them, no droop / hold / noise
checks on the footless variants (the N/P cascade checker now knows footless inputs:
`ubmanch/npcheck.py`), no fast corner, no keeper study. Area is given as
device width only.
