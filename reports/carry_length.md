# Carry chain length: static, CMOS dynamic, BiCMOS dynamic and kit chains, 4 to 64 bits

Written by `python -m ubmanch.carrylen` (part of `make report`); every number below is an
ngspice run on Magic C+R extracted netlists (build/extract/), typ = mos_tt 1.20 V 25 C,
slow = mos_ss 1.08 V 125 C. The brief's 0.01 pF per carry node comes from the reference
letter (Kuo, Liao, Chen, 1992); its 2 um / 5 V delays are not comparable and not used.

## What is simulated

- **static**: `ubm_carry4_st` slices chained CO -> CI (aoi21, oai21, aoi21, oai21 per slice).
- **dynamic**: `ubm_carry4_dyn` NORA slices (N, P, N, P), each slice with its own extracted
  `ubm_pckbuf_x1` (CK -> CLK, CLKB); all CK inputs on one ideal ramp source (20-80 96.6 ps).
- **bicmos**: `ubm_carry4_bi` NORA slices (bn, bp, bn, bp; two npn13G2 per stage), clocked
  like the dynamic chain, one `ubm_pckbuf_x1` per slice.
- **kit**: `sg13g2_a21oi_1` / `sg13g2_o21ai_1` alternating, one gate per bit, extracted the same
  way from the kit GDS (read only); A1 = P, A2 = carry, B1 = G, as in our slices.
- Chain input c0: the kit's `sg13g2_buf_1` (extracted) on its own supply, its input a ramp of
  96.6 ps 20-80; its energy is not counted. All P = 1, G = 0 (odd stages
  active low), so every carry toggles (the worst case).
- **Carry loads**: 10 fF on every carry node c1..cn (not on c0). Each slice CO
  is a pin and is loaded directly. The internal carries of a slice are not pins: they are
  found in the extracted netlist by connection (stage i's output = the non-pin net on a
  device gated by G<i> that is also a gate net; stage 3's must be CO; in the BiCMOS slice
  the emitter of each stage's (pre)charging npn, ordered by the P<i> device it meets), and a copy of the
  extracted subckt lists those sub-nodes as extra ports (nothing else changed): the sub-node
  that is the next stage's gate terminal (Magic splits a net into R-connected sub-nodes); the 10 fF capacitors
  hang on those ports. Nets found:

  - `ubm_carry4_st`: c1 = `a_996_60` (load at `a_996_60.t3`), c2 = `a_612_60` (load at `a_612_60.t3`), c3 = `a_228_60` (load at `a_228_60.t3`), c4 = `CO`
  - `ubm_carry4_dyn`: c1 = `a_260_1268` (load at `a_260_1268.t2`), c2 = `a_594_210` (load at `a_594_210.t3`), c3 = `a_1604_1268` (load at `a_1604_1268.t2`), c4 = `CO`
  - `ubm_carry4_bi`: c1 = `a_566_96` (load at `a_566_96.t6`), c2 = `a_5404_290` (load at `a_5404_290.t6`), c3 = `a_10132_96` (load at `a_10132_96.t6`), c4 = `CO`

## Measurements

- static, kit: delay c0 50 % -> cn 50 %, for c0 rising and falling; the table gives the larger.
  Energy per operation = VDD energy of the chain over the rise and the fall half-periods / 2
  (one carry change through all n bits, carry loads included).
- dynamic and bicmos, **from the clock** (`d_clk`): c0 held high, CK rises; delay from slice 0's CLK 50 %
  to cn 50 %. **From carry in** (`d_ci`): CK already in evaluate, c0 rises (the legal N-input
  edge, as from a P cell) 0.3 ns after the CK ramp ends; delay c0 50 % -> cn 50 %. The table's
  delay is the larger. **Precharge**: CK falls; from CLK's falling 50 % to the last carry
  node back within 10 % of VDD of its precharge rail. **Minimum cycle** = d_clk +
  precharge. Energy per operation = one evaluate + precharge cycle: VDD energy of slices and
  clock buffers, plus the energy the clock source puts into the buffers' CK inputs.
- Area per bit: LEF SIZE / bits. static 14.52 um^2, dynamic 31.75 um^2
  (slice + one `ubm_pckbuf_x1` per slice; slice alone 25.40), kit 9.07 um^2 (mean of a21oi_1 and o21ai_1, one per bit), bicmos 185.07 um^2 (slice alone 178.72).
- Energies are supply integrals over the whole simulated window, so they include the
  leakage of that window; doubling the window moved them by 0.1 % (dynamic) and 0.5 %
  (static) at 16 bits, slow (checked by hand once, not rerun here).
- Windows: each edge gets T0 + n x a per-bit guess (x 1.8 at slow); a bench whose output has
  not settled, or whose transient stops, is rerun with the window doubled (twice at most). Doubled here: static 64 slow edge (x2).
- Time step: tran maximum step 2 ps. Step check (static, dynamic, kit; 16 bits, typ, vs 0.5 ps): largest delay difference 0.01 %.

## Results

| style | bits | corner | delay ps | ps/bit | d_clk ps | d_ci ps | precharge ps | min cycle ps | energy pJ/op | area um^2/bit |
|---|---|---|---|---|---|---|---|---|---|---|
| static | 4 | typ | 626.0 | 156.50 | - | - | - | - | 0.0613 | 14.52 |
| static | 8 | typ | 1307.2 | 163.40 | - | - | - | - | 0.1259 | 14.52 |
| static | 16 | typ | 2673.8 | 167.11 | - | - | - | - | 0.2554 | 14.52 |
| static | 32 | typ | 5426.7 | 169.58 | - | - | - | - | 0.5154 | 14.52 |
| static | 64 | typ | 10932.5 | 170.82 | - | - | - | - | 1.0370 | 14.52 |
| static | 4 | slow | 1011.2 | 252.81 | - | - | - | - | 0.0494 | 14.52 |
| static | 8 | slow | 2117.2 | 264.65 | - | - | - | - | 0.1014 | 14.52 |
| static | 16 | slow | 4336.6 | 271.04 | - | - | - | - | 0.2058 | 14.52 |
| static | 32 | slow | 8794.1 | 274.81 | - | - | - | - | 0.4156 | 14.52 |
| static | 64 | slow | 17775.1 | 277.74 | - | - | - | - | 0.8423 | 14.52 |
| dynamic | 4 | typ | 758.0 | 189.51 | 758.0 | 719.4 | 222.8 | 980.8 | 0.1841 | 31.75 |
| dynamic | 8 | typ | 1574.8 | 196.85 | 1574.8 | 1536.2 | 222.8 | 1797.6 | 0.3693 | 31.75 |
| dynamic | 16 | typ | 3208.4 | 200.52 | 3208.4 | 3169.7 | 222.8 | 3431.1 | 0.7398 | 31.75 |
| dynamic | 32 | typ | 6475.4 | 202.36 | 6475.4 | 6436.7 | 222.8 | 6698.2 | 1.4812 | 31.75 |
| dynamic | 64 | typ | 13009.2 | 203.27 | 13009.2 | 12970.5 | 222.8 | 13232.0 | 2.9646 | 31.75 |
| dynamic | 4 | slow | 1236.0 | 308.99 | 1236.0 | 1171.1 | 348.5 | 1584.4 | 0.1484 | 31.75 |
| dynamic | 8 | slow | 2567.0 | 320.88 | 2567.0 | 2502.2 | 348.5 | 2915.5 | 0.2976 | 31.75 |
| dynamic | 16 | slow | 5228.9 | 326.81 | 5228.9 | 5164.0 | 348.5 | 5577.4 | 0.5963 | 31.75 |
| dynamic | 32 | slow | 10551.9 | 329.75 | 10551.9 | 10486.9 | 348.4 | 10900.4 | 1.1940 | 31.75 |
| dynamic | 64 | slow | 21194.5 | 331.16 | 21194.5 | 21129.3 | 348.5 | 21542.9 | 2.3905 | 31.75 |
| bicmos | 4 | typ | 1725.4 | 431.34 | 1725.4 | 1639.1 | 483.8 | 2209.2 | 0.5739 | 185.07 |
| bicmos | 8 | typ | 3517.8 | 439.72 | 3517.8 | 3431.6 | 484.5 | 4002.3 | 1.1514 | 185.07 |
| bicmos | 16 | typ | 7102.6 | 443.91 | 7102.6 | 7016.4 | 484.5 | 7587.1 | 2.3062 | 185.07 |
| bicmos | 4 | slow | 2763.0 | 690.74 | 2763.0 | 2621.7 | 740.2 | 3503.1 | 0.4691 | 185.07 |
| bicmos | 8 | slow | 5637.0 | 704.62 | 5637.0 | 5495.7 | 741.5 | 6378.5 | 0.9409 | 185.07 |
| bicmos | 16 | slow | 11384.5 | 711.53 | 11384.5 | 11243.2 | 741.5 | 12126.0 | 1.8847 | 185.07 |
| kit | 4 | typ | 651.1 | 162.78 | - | - | - | - | 0.0583 | 9.07 |
| kit | 8 | typ | 1393.3 | 174.17 | - | - | - | - | 0.1197 | 9.07 |
| kit | 16 | typ | 2877.8 | 179.86 | - | - | - | - | 0.2428 | 9.07 |
| kit | 32 | typ | 5846.6 | 182.71 | - | - | - | - | 0.4898 | 9.07 |
| kit | 64 | typ | 11784.3 | 184.13 | - | - | - | - | 0.9849 | 9.07 |
| kit | 4 | slow | 1035.1 | 258.77 | - | - | - | - | 0.0468 | 9.07 |
| kit | 8 | slow | 2214.8 | 276.86 | - | - | - | - | 0.0962 | 9.07 |
| kit | 16 | slow | 4574.4 | 285.90 | - | - | - | - | 0.1952 | 9.07 |
| kit | 32 | slow | 9293.4 | 290.42 | - | - | - | - | 0.3940 | 9.07 |
| kit | 64 | slow | 18731.4 | 292.68 | - | - | - | - | 0.7932 | 9.07 |

## Fitted delay = a + b*n (+ c*n^2)

Least squares over the lengths above; the n^2 term is kept only where the linear fit misses
a point by more than 3 %.

| style | corner | a ps | b ps/bit | c ps/bit^2 | linear fit max error | kept |
|---|---|---|---|---|---|---|
| static | typ | -68.4 | 171.84 | 0.0000 | 1.1 % | a+bn |
| static | slow | -123.7 | 279.46 | 0.0000 | 1.7 % | a+bn |
| dynamic | typ | -58.7 | 204.19 | 0.0000 | 0.0 % | a+bn |
| dynamic | slow | -93.8 | 332.64 | 0.0000 | 0.1 % | a+bn |
| bicmos | typ | -67.0 | 448.10 | 0.0000 | 0.0 % | a+bn |
| bicmos | slow | -110.8 | 718.46 | 0.0000 | 0.0 % | a+bn |
| kit | typ | -91.1 | 185.55 | 0.0000 | 0.0 % | a+bn |
| kit | slow | -144.7 | 294.94 | 0.0000 | 0.0 % | a+bn |

## Figures asked for

Per-bit delay at 16 bits (ratio = kit chain delay / this chain's delay, > 1 is faster than the kit):

| style | corner | ps/bit | ratio vs kit |
|---|---|---|---|
| static | typ | 167.11 | 1.08 |
| dynamic | typ | 200.52 | 0.90 |
| bicmos | typ | 443.91 | 0.41 |
| kit | typ | 179.86 | 1.00 |
| static | slow | 271.04 | 1.05 |
| dynamic | slow | 326.81 | 0.87 |
| bicmos | slow | 711.53 | 0.40 |
| kit | slow | 285.90 | 1.00 |

Per-bit delay at 64 bits (ratio = kit chain delay / this chain's delay, > 1 is faster than the kit):

| style | corner | ps/bit | ratio vs kit |
|---|---|---|---|
| static | typ | 170.82 | 1.08 |
| dynamic | typ | 203.27 | 0.91 |
| kit | typ | 184.13 | 1.00 |
| static | slow | 277.74 | 1.05 |
| dynamic | slow | 331.16 | 0.88 |
| kit | slow | 292.68 | 1.00 |

Reading: every chain grows linearly (no n^2 term is needed: every bit is a restoring gate, so wire RC does not accumulate along the chain).
At 16 bits typ the CMOS dynamic chain takes 201 ps/bit, 1.20x the static chain and 1.11x the kit chain (the slowest of the three): each NORA stage evaluates through three devices in series (clocked foot or head plus the A1/A2 pair), the P stages through PMOS, and no stage has an inverter to buffer its 10 fF.
The static slice runs at 1.08x the kit chain's speed for 1.60x its area per bit.

BiCMOS against CMOS dynamic (issue #7), same bench, delay = max(d_clk, d_ci). At 64 bits
the BiCMOS delay is the fit above (a + b*n), not a simulation (see LENGTHS_STYLE):

| bits | corner | bicmos ps | dynamic ps | bicmos / dynamic | energy pJ bicmos / dynamic |
|---|---|---|---|---|---|
| 16 | typ | 7103 | 3208 | 2.21 | 2.306 / 0.740 |
| 16 | slow | 11384 | 5229 | 2.18 | 1.885 / 0.596 |
| 64 | typ | 28611 (fit) | 13009 | 2.20 | - / 2.965 |
| 64 | slow | 45870 (fit) | 21194 | 2.16 | - / 2.391 |

At 1.2 V an npn can lift a node only to VDD - VBE (~0.8 V at these currents), so every
BiCMOS stage finishes its swing through MOS devices and adds the npn's base charging to
the MOS stage's own delay; at 10 fF per carry the npn's current gain does not pay for that.

Brief's target, reported (not a pass/fail check): CMOS dynamic carry per bit vs 50 ps/bit:

- typ, 4 bits: 189.51 ps/bit -> misses 50 ps/bit
- typ, 8 bits: 196.85 ps/bit -> misses 50 ps/bit
- typ, 16 bits: 200.52 ps/bit -> misses 50 ps/bit
- typ, 32 bits: 202.36 ps/bit -> misses 50 ps/bit
- typ, 64 bits: 203.27 ps/bit -> misses 50 ps/bit
- slow, 4 bits: 308.99 ps/bit -> misses 50 ps/bit
- slow, 8 bits: 320.88 ps/bit -> misses 50 ps/bit
- slow, 16 bits: 326.81 ps/bit -> misses 50 ps/bit
- slow, 32 bits: 329.75 ps/bit -> misses 50 ps/bit
- slow, 64 bits: 331.16 ps/bit -> misses 50 ps/bit

## Runs

`python -m ubmanch.carrylen` runs all 52 benches in parallel (8 processes, 881 s on this machine).
tests/test_carrylen.py re-simulates the 4- and 16-bit points of every style at typ and
slow (BiCMOS: the 4-bit points) and checks them against the table above within 10 %; the
other points run only in `make report`.

![delay vs bits](carry_length.png)
