# BiCMOS dynamic cells (issue #7)

Status (16 Dec 2026): all five cells of the issue are built cells with every view and a place
in the block: `ubm_bn_aoi21_x1`, `ubm_bp_oai21_x1` (section 8), `ubm_bn_nand8_x1`,
`ubm_bp_nor8_x1` (section 6) and the slice `ubm_carry4_bi` (section 7). The sections below
keep the design record in the order it was done (early sections say "not yet built" of their
day). Code: `ubmanch/npn.py` (PCell and frame), `ubmanch/bicmos.py` (benches),
`ubmanch/plans/bicmos.py`, `ubmanch/plans/slices.py`; tests `tests/test_bicmos.py`,
`tests/test_bicmos_layout.py`, `tests/test_hbt_extract.py`.

## 1. The npn13G2 PCell and the 7.56 um frame

**Loading.** Put the kit's `libs.tech/klayout/python` and
`libs.tech/klayout/python/pycell4klayout-api/source/python` at the front of `sys.path`, then
`import sg13g2_pycell_lib`. The import registers library `SG13_dev`. After that,
`layout.create_cell("npn13G2", "SG13_dev", {"Nx": 1, "le": "0.9u", "we": "0.07u"})` with
`layout.technology_name = "sg13g2"` creates the device.
- `cni` has no `__init__`: it is a namespace package. `npn.load()` therefore checks
  `cni.__path__` and refuses to continue unless it is the kit's folder.
- This works both in the project `.venv` (klayout 0.30.8 wheel, which ships `pya`) and in
  `/opt/eda/bin/python`. In both, `cni` resolved to the kit's folder.
- Neither interpreter has `psutil`. The only effect is a warning printed by the lib's
  `#ifdef` process-name scan, which npn13G2 does not use.

**Geometry.** Nx=1, PCell defaults le=0.9u, we=0.07u. Coordinates are in um, relative to
the device origin (the emitter centre). Run `python -m ubmanch.npn` to print them.

| layer | extent |
|---|---|
| bbox | (-3.350, -3.330; 3.350, 3.780) = **6.70 x 7.11** |
| pSD | the whole bbox, with a hole the size of TRANS |
| Activ | guard ring (-3.15, -3.13; 3.15, 3.58), 0.50 wide, **no contacts**; collector strip (-0.925, 0.98; 0.925, 1.28) |
| TRANS | (-2.45, -2.43; 2.45, 2.88) |
| Metal1 C | (-0.925, 1.010; 0.925, 1.250), pin |
| Metal1 B | (-0.975, -1.260; 0.975, -1.020), pin |
| Metal1 E | (-0.350, -0.785; 0.350, 0.770) |
| Metal2 E plate | (-0.925, -0.785; 0.925, 0.770), 8 Via1; Metal2.pin (-0.745, -0.785; 0.745, 0.770) |
| EmWind | 0.07 x 0.90; nSD.block, Activ.mask, HeatTrans also present |

**Placed in the template.** The device is centred between the outer VSS rails, at origin
y = 3.555.
- bbox y runs 0.225 to 7.335. The inner edges of the VSS rails are at 0.22 and 7.34, so the
  device fits between them with 5 nm to spare on each side. It therefore fills the whole
  cell height.
- The guard-ring Activ runs y 0.425 to 7.135.

It collides with the middle rail:

- Metal1 E (y 2.770..4.325) and the Metal2 plate sit on the VDD rail (3.56..4.00). That is a
  hard short to VDD.
- TRANS, Activ and pSD lie across the VDD tap (3.63..3.93), the NWell (1.75..5.81) and the
  PMOS pSD bands (1.76..5.80).
- The device cannot be moved off the rail. Keeping its Metal1 0.18 away from the rail would
  push its bbox 1.2 um (or 1.7 um) outside the cell.
- Rotating it by R90 does not help: the Metal1 still spans +/-0.975 and the bbox is 6.70 tall.

**Kit DRC.** Run with `python -m ubmanch.npn --drc DIR`; probe cells are built by
`npn.probe_cell`.

| probe | DRC |
|---|---|
| device alone | 0 |
| device inside the unchanged template frame | 20: NW.c 8, NW.f 4, CntB.h1 4, pSD.b 4. Also the E/VDD Metal1 short, which DRC does not report |
| "open" frame: no middle rail, VDD tap, NWell or PMOS pSD across the cell; VSS rails and taps kept, VSS-tap pSD grown to meet the device's pSD ring | **0** |

**Finding: the HBT needs a different frame.** Over the x-span of the HBT (6.70 um plus
spacing), the cell must have no VDD rail, VDD tap, NWell or PMOS pSD. So a BiCMOS cell is
split along x:
- MOS columns keep the normal template;
- the HBT columns get the "open" frame: only the VSS rails and taps, so the device's
  substrate ring sits next to the VSS taps.

## 2. Schematics

Both cells run at 1.2 V. The CDL is in `cdl/ubm_bn_aoi21_x1.cdl` and
`cdl/ubm_bp_oai21_x1.cdl`; the comments in those files describe each device.

HBT lines use the kit's LVS form: `Q<name> c b e sub npn13G2 le=900e-9 we=70.0n m=1`.
- This is the xschem symbol's `lvs_format`.
- The kit's LVS reader (`custom_reader.lvs`, map_bjt_params) maps WE/LE/M and sets
  Nx = NX, default 1.
- Its extractor measures we/le from the emitter, i.e. 0.07/0.90 for this PCell.
- The substrate is tied to VSS.
- For ngspice, `bicmos.spice_body` rewrites these lines to `X... npn13G2 Nx=m`.
- **This has not been run through the kit LVS yet**: there is no layout.

**What sets the topology.** This is a 1.2 V supply, and npn13G2 needs VBE of about 0.8-0.87 V
for 0.1-1 mA.
- An NMOS that drives the base, whose source sits at VBE, has about 0.4 V of gate drive
  (plus body effect). I tried this, Kuo 1992 style:
  - network fed from Y: Y stalled at 0.64-0.96 V;
  - network fed from VDD: Y stalled at 0.80-1.13 V (VBE reached only 0.75).
- A PMOS that feeds the base from Y (the BiPMOS pull-down idea from the 1993 letter) loses
  its drive as soon as Y starts to fall. I tried this as well: VBE peaked at 0.44 V (N cell)
  and 0.10 V (P cell), so the HBT never switched on.
- The only strong base drive is therefore a PMOS fed from VDD. Saturation is prevented by a
  feedback inverter yi = !Y, which cuts the feed and empties the base once Y has fallen.

**ubm_bn_aoi21_x1** (2 npn, 18 MOS; CLK low = precharge):
- The footed NMOS AOI network (0.74u, foot 0.74u) discharges the internal dynamic node z,
  which is precharged by MPZ 0.30u.
- z low turns on MPD (1.12u). MPS (1.12u, gate yi) then feeds VDD into Q2's base, and Q2
  pulls Y down.
- When Y drops below the inverter threshold, yi goes high. That turns MPS off, turns MNK
  on (which empties the base), and turns MNZ on (0.30u, returning through the foot), which
  completes Y to 0 V and holds it there.
- MND (gate z) holds Q2's base off in precharge.
- Precharge: MPB drives Q1's base to VDD, and Q1 lifts Y. MPY (0.56u) completes Y to VDD.
- In evaluate, MNB (gate CLK) and MPE (gate z) tie Q1's base to Y.

**ubm_bp_oai21_x1** (2 npn, 18 MOS; CLKB high = predischarge):
- The headed PMOS OAI network (1.12u, head 1.12u) drives Q4's base from VDD; Q4 acts as an
  emitter follower. MPC (1.12u, gate CLKB) passes the network current to Y and completes Y
  to VDD.
- The transmission gate MNU/MPU ties Q4's base to Y during predischarge.
- Predischarge: ck = !CLKB opens MPQ (1.12u). MPS (gate yi) feeds Q3's base and Q3 pulls Y
  down. MNY (0.37u) completes Y to 0 V. yi cuts and empties Q3's base (MNK).
- MNO (gate ck) holds Q3 off in evaluate.

## 3. Figures

Conditions: ngspice, 10 fF on Y, 40 ps edges. Corners: typ = mos_tt + hbt_typ, 1.2 V, 25 C;
slow = mos_ss + hbt_wcs, 1.08 V, 125 C.

Bench: all 8 input states, plus one data-driven evaluate in which B1 moves in its legal
direction 0.5 ns into evaluate. The inputs are NORA-legal: they sit at the rest level in
precharge and move with the clock edge.
- t90 is measured from the 50 % point of the edge until Y is within 10 % of VDD of its
  target rail.
- tpd is measured from 50 % to 50 %.
- Both are the worst case over all transitions. The dn/dp cells get the same bench.
- Run `python -m ubmanch.bicmos` to reproduce.

| cell | corner | VOH V | VOL V | swing V | eval tpd / t90 ps | data tpd / t90 ps | pre t90 ps | max VCE V | max VBE V | max reverse VBE V |
|---|---|---|---|---|---|---|---|---|---|---|
| ubm_bn_aoi21_x1 | typ | 1.200 | -0.016 | 1.216 | 165 / **180** | 133 / 147 | 236 | 1.310 | 0.875 | 0.039 |
| ubm_bn_aoi21_x1 | slow | 1.080 | -0.013 | 1.093 | 263 / **288** | 212 / 237 | 376 | 1.177 | 0.777 | 0.032 |
| ubm_dn_aoi21_x1 | typ | 1.200 | -0.009 | 1.209 | 117 / 203 | 65 / 123 | 187 | | | |
| ubm_dn_aoi21_x1 | slow | 1.080 | -0.008 | 1.088 | 188 / 329 | 103 / 198 | 278 | | | |
| ubm_bp_oai21_x1 | typ | 1.228 | 0.000 | 1.228 | 309 / 591 | 215 / 420 | 148 | 1.306 | 0.858 | 0.162 |
| ubm_bp_oai21_x1 | slow | 1.103 | 0.001 | 1.102 | 473 / 908 | 326 / 643 | 241 | 1.172 | 0.755 | 0.154 |
| ubm_dp_oai21_x1 | typ | 1.208 | 0.000 | 1.208 | 166 / 310 | 86 / 177 | 157 | | | |
| ubm_dp_oai21_x1 | slow | 1.086 | 0.000 | 1.086 | 257 / 476 | 131 / 271 | 247 | | | |

**Swing.** Both BiCMOS cells swing rail to rail at both corners (logic is correct in every
phase). Values above VDD or below 0 are clock and input coupling overshoot.

**Headroom.** Worst VCE is 1.31 V, against the model's vce_max of 1.6. It exceeds VDD only
through that overshoot. Worst forward VBE is 0.875 V (vbe_max 1.6). Worst reverse VBE is
0.16 V: the base ties keep VBE near 0.

**Comparison with dn/dp.**
- bn against dn: the 50 % delay is later (+48 ps typ, +75 ps slow), because the signal
  passes z and then the base. Its edge is much sharper: t90 is 11-12 % better than dn's
  (180 vs 203 ps typ, 288 vs 329 ps slow), but data-driven t90 is worse (147 vs 123 ps).
- bp against dp: clearly slower (eval t90 591 vs 310 ps). The Q4 emitter follower only
  takes Y to about VDD - VBE (≈0.4 V). The remaining 60+ % of the swing goes through three
  series PMOS (head, network, MPC).

**Bottom line.** At 1.2 V with a 10 fF load, the npn does not beat the CMOS dynamic cells,
in line with Kuo 1992's remark that the gain at short chains is small. Any gain has to come
from heavier loads or long carry chains (later work).

## 4. Next steps for layout (as planned before the layout; see section 5 for what was done)

1. Add an HBT frame to `template.py`/`matrix.py`: an x-range with only the VSS rails and
   taps, the VSS-tap pSD merged with the device's pSD ring, and no middle rail, VDD tap,
   NWell or PMOS pSD.
   - VDD must cross that range on Metal3 (Metal1 meets the emitter, Metal2 meets the
     emitter plate), unless the block flow's Metal1 followpins are blocked over these cells.
   - This affects pdngen in `block.py`: its Metal1 followpin over a BiCMOS cell would short
     to the emitter. LEF needs an OBS on Metal1/Metal2 over the device and a rail break.
2. Each cell needs 2 HBTs: at least 2 x 6.70 um plus MOS columns, around 20 um wide.
   Alternative: a shared Nx=2 device is not possible, because Q1 and Q2 have different
   nodes.
3. Run kit LVS of a one-HBT probe against a CDL with the Q line as written here, to confirm
   le/we/Nx/m and the substrate net (npn_sub vs VSS) before drawing the full cells.
4. Design: revisit the bp evaluate path (for example a direct PMOS completion path from a
   full-swing node) and try Nx=2 for the evaluating npn. Then nand8/nor8 and carry4_bi.

## 5. Layout (issue #7): the HBT zone, `ubm_bn_aoi21_x1` and `ubm_bp_oai21_x1`

**One-device LVS probe (item 3 of section 4).** The device alone in the open frame, with
top-level labels on its C/B/E Metal1 and VSS on the rail, extracts as
`Q$1 C B E VSS npn13G2 we=70n le=900n Nx=1 m=1` and matches the CDL line
`Q1 C B E VSS npn13G2 le=900e-9 we=70.0n m=1`: the substrate terminal lands on VSS through the
ptaps, so the CDL form of section 2 is right.

**The HBT zone (generator, `matrix.py`).** A grid column `Q<n>` (all entries `.`) with a
`Hbt(col, c, b, e, reach, mirror)` in the plan is an HBT zone:
- the zone starts on a site edge after the last MOS column, as if a new cell began there, and
  is `ceil((6.70 + 2 m) / 0.48)` sites wide = **17 sites (8.16 um)**;
- m, the zone edge to the device bbox, is the largest of pSD.d (neighbour's n+ tap Activ at the
  edge), pSD overhang + pSD.b, NWell overhang + NW.f - guard-ring inset, npnG2.d.N_Activ - TRANS
  inset, NWell overhang + npnG2.d.NWell - TRANS inset (the npnG2.d values, 1.21, are written
  in the DRC deck itself, not in the rules json: `kit.deck_rule` reads them from
  `sg13g2_maximal.drc`). m = 0.55 um, set by npnG2.d.NWell; a first probe with m = 0.49 had 2
  npnG2.d.NWell errors against the MOS segment's NWell;
- over the zone only the outer VSS rails and taps run; the middle rail, VDD tap, NWell and
  PMOS pSD stop at the zone edges with the same overhangs as at a cell edge (so a MOS
  segment beside a zone looks, to the device, like any kit or ubmanch cell abutting it);
  the VSS-tap pSD is grown to meet the device's pSD ring;
- **VDD crosses the zone on Metal1, round the device**: rail stubs come in from both zone
  edges, legs go up just inside the edges, and a bypass of the rail's full width (0.44, no neck
  for the row's VDD current) runs over the device's Metal1 (C) with the wide-metal space M1.e
  (0.22; an M1.b-spaced bypass gave 2 M1.e errors). `reach="top"` puts the bypass under the
  device instead. The device's terminals are then reached from the half away from the bypass;
  everything inside the loop belongs to that half.

**Interrupting the rail instead.** The brief's alternative, a middle rail that simply stops
over the zone with VDD carried by the MOS part, does not fit these cells: the two zones sit
between the left and the right MOS group (each group needs the devices' terminals on its own
side), so the right group's VDD would have no path to the left group's inside the cell, and
with a zone at a cell edge the rail would be missing at that edge, which the abutment (and the
LEF's SHAPE ABUTMENT pins) need. VDD continuity would then rest on the neighbours and on a PDN
strap landing on each piece. The bypass keeps one VDD piece from edge to edge inside the cell.

**Consequences for abutment.** The cell keeps the template at both edges (VSS rails whole,
VDD rail at y = 3.78 at both edges, MOS segments at both ends), so it abuts like any other cell,
and VDD is one Metal1 piece from edge to edge (checked in `tests/test_bicmos_layout.py`). The
middle rail is interrupted only inside the cell: the row's VDD current detours over each
device. A place-and-route flow must not draw its own straight Metal1 VDD followpin across the
cell: at y = 3.56..4.00 it would land on Q1's emitter (Y) and Q2's emitter (VSS). Our block
flow does draw such followpins over every row, which is one reason the cell is not a built
cell yet (below).

**`ubm_bn_aoi21_x1`** (`ubmanch/plans/bicmos.py`), 52 sites = 24.96 x 7.56 um:
- left MOS group: the logic of `ubm_dn_aoi21_x1` with z for Y (f jumpers, foot in n0, MPZ on
  G6), MNZ on the foot's f, and the Q1 group (MPB, MPE, MPY in p0, MNB in n0);
- Q1 and Q2 side by side, both reached from the bottom half, one VDD bypass over each;
  Q1's collector is strapped up into its bypass; Q1's emitter carries the Y pin and runs on to
  Q2's collector inside Q2's loop; Q2's emitter goes down to the bottom VSS rail;
- right MOS group: the inverter yi = !Y and the Q2 base group (MPS, MPD, MNK, MND);
- z and yi cross between the groups in the corridor above the two bypasses.
- Planarity note: in a channel, a net that links the p row to the n row blocks every net that
  must pass it, and three nets (Y, pb, nb) have both p and n devices. Each such link is made
  either through a jumper column (J16 for Y, J23 for yi) or at the HBT terminal itself (pb
  reaches Q1's base from the left and from below; nb reaches Q2's base from its right side and
  from below).

**`ubm_bp_oai21_x1`**, same frame and width (52 sites = 24.96 x 7.56 um), Q4 (C VDD, B ub,
E Y) where bn has Q1 and Q3 (C Y, B qb, E VSS) where bn has Q2:
- left MOS group: the PMOS network of `ubm_dp_oai21_x1` with ub for Y (head in two 0.56
  fingers, ub ends down the jumpers J0/J12, A2/A1/B1 pinned below, CLKB pinned above on the
  head's strap); the ub group MPU/MPC in p0 and MNY/MNU in n0 (Y ends joined through the
  jumpers J14/J20, ub to Q4's base from the left and from below); the clock inverter
  ck = !CLKB (MPI/MNI) on G18, the same poly as MPC's and MNU's gate;
- right MOS group: as bn's with ck for z and qb for nb; ck crosses in the corridor.

Results (kit deck, `--no_density`; verdicts by `ubmanch/drc.py` / `ubmanch/lvs.py`, which count
the main deck's items too and read the LVS log and .lvsdb rather than the runner's exit code):

| check | ubm_bn_aoi21_x1 | ubm_bp_oai21_x1 |
|---|---|---|
| kit DRC, cell alone | **0** | **0** |
| kit DRC, every ordered pair R0/MY of both cells with `ubm_aoi21_x1`, `ubm_dn_aoi21_x1` | 0 | 0 |
| kit DRC, kit row stack (kit R0/MX rows above and below, kit cells beside in both halves) | 0 | 0 |
| kit DRC, pairs with every built cell and each other (one-off run) | 0 | 0 |
| kit DRC, kit row stack with every built cell (one-off run) | 0 | 0 |
| kit LVS against the hand CDL | **match** | **match** |

To repeat:

    python -m ubmanch.build ubm_bn_aoi21_x1 ubm_bp_oai21_x1      # planned cells are drawn when named
    python -m ubmanch.drc build/gds/ubm_bn_aoi21_x1.gds ubm_bn_aoi21_x1
    python -m ubmanch.lvs build/gds/ubm_bn_aoi21_x1.gds cdl/ubm_bn_aoi21_x1.cdl ubm_bn_aoi21_x1
    pytest tests/test_bicmos_layout.py

`tests/test_bicmos_layout.py` (part of `make test`, 50-60 s on 3 workers) runs the alone, pairs
and kit-stack DRC, the LVS and the frame checks (VSS rails whole, VDD at both edges and one
Metal1 piece from edge to edge, no NWell or VDD tap over a device, no Metal2/Via1 of ours).

Run notes: during this work some runs failed without a verdict: the PCell library "unable to
read" `sg13g2_pycell_lib/ihp/rfpmosHV_code.py` (a file that is there) or
`/tmp/bondpad_code_pre.py`, and once a kit DRC run of the kit stack ending with exit 11 in the
`sg13g2_maximal.drc` klayout process. Cause of the first kind: the kit lib preprocesses every
PCell module into `<tempdir>/<module>_pre.py`, imports it and deletes it, so processes that
import it at the same time (pytest workers drawing BiCMOS cells) race on those file names; its
traceback then names the kit file instead of the temp file. `npn.load()` now gives the import
a temp directory of its own; with that, three parallel draws and two `-n 3` runs of the layout
tests passed. The exit-11 runs (two of three full `make test` runs, always the kit-stack DRC of
these cells) crash in klayout's teardown (`db::DeepShapeStore` destructor, after every rule had
been written); our GDS then still carried the PCell context (`LIB=SG13_dev PCELL=npn13G2`), so
the DRC's klayout had to resolve the kit PCell on reading. `build.write` now writes GDS without
PCell context (the device's geometry exactly as placed); since then three `-n 3` runs of the
layout tests passed, also faster (50-60 s against 80 s), and the cells are still DRC 0 / LVS
match. `ubmanch/drc.py` reports such runs as failures to run, never as clean.

**Why they were not built cells at first** (done since: section 6). DRC and LVS are clean, but making them built puts them into
every check of `make test`, and three of those cannot pass without work that is not done:
- the block flow places every built cell (`test_netlist_uses_every_built_cell`,
  `test_cell_counts`), and its pdngen Metal1 followpins along every row edge would short the
  emitters (above); the followpins have to be cut over HBT zones first;
- `tests/test_template.py` asserts a full-width middle rail and no Metal2 anywhere in the
  cell hierarchy; an HBT zone cannot have either (the emitter sits on the rail, the emitter
  Metal2 plate is part of the PCell). The checks in `tests/test_bicmos_layout.py` say what
  holds instead; the template test was not changed;
- views (LEF, Verilog, datasheet) and the Magic-extracted equivalence runs would have to
  cover a cell with a kit HBT, which has not been tried.

**Post-layout extraction (branch hbt_extract).** Magic with the kit magicrc, as is, gets the
PCell wrong: the kit tech declares `gec` (the npn13G2 emitter window) as an active type but not
in its `contact` section, so the emitter never reaches its Metal1 (the device line's emitter is
a private node), it writes `npn13g2 le=70n we=0.9u` (le/we swapped, no Nx), and extresist on the
hierarchy leaves nets that meet only inside the PCell (Q1's base, reached from two sides) in
unconnected pieces; the VDD label on its non-rectangular pin polygon is read as a plain label,
not a port. `ubmanch/extract_hbt.py` repaints `gec` as `nec` (the emitter contact the same tech
defines), flattens the cell, makes the pin labels ports and rewrites each device to
`X.. c b e VSS npn13G2 Nx=1`, refusing (ExtractError) when an HBT terminal reaches no port or
device. Limitation: extresist cannot tap a bipolar into its R tree, so each HBT terminal sits on
its net's root node. The extracted netlists in the bench of section 3 (`bicmos.run(...,
netlist=)`, `tests/test_hbt_extract.py`), next to the CDL (t90 / tpd in ps):

| cell | corner | swing % VDD CDL / ext | eval t90 | data t90 | pre t90 | max VCE V |
|---|---|---|---|---|---|---|
| ubm_bn_aoi21_x1 | typ | 101.4 / 101.5 | 180 / 237 | 147 / 193 | 229 / 347 | 1.321 / 1.319 |
| ubm_bn_aoi21_x1 | slow | 101.3 / 101.0 | 289 / 380 | 238 / 311 | 359 / 524 | 1.188 / 1.186 |
| ubm_bp_oai21_x1 | typ | 102.3 / 101.7 | 591 / 913 | 420 / 650 | 148 / 187 | 1.306 / 1.284 |
| ubm_bp_oai21_x1 | slow | 102.1 / 99.6 | 908 / 1403 | 643 / 994 | 241 / 304 | 1.172 / 1.154 |

(bn_aoi21 with MPB widened to 1.12 um, below.) Logic is right in every phase and the swing is
full. The slow-down from the schematic is the parasitic C alone (with every C removed the
extracted runs equal the CDL's): Y carries 9-10 fF of wiring (the route across both zones, Q1's
emitter plate), ub in bp ~7 fF.

- First extraction (MPB 0.56 um): bn's precharge npn Q1 peaked at VBE 0.594 V at typ, so it
  barely conducted and MPY did the precharge alone: its base (pb, ~3 fF of wiring more than in
  the schematic) rose too slowly to lead Y. MPB is now 1.12 um (plan and CDL; kit DRC 0, LVS
  match): Q1 peaks at 0.742 V typ / 0.652 V slow. Widening MPY as well (to speed the precharge
  tail) gave 4 DRC errors in that column and took Q1's VBE back down to 0.54 V, so it was not kept.
- **Stated t90** (`bicmos.STATED_T90`, the datasheet figures, about 5 % above the extracted
  values): bn eval/data/precharge 0.25/0.20/0.37 ns typ, 0.40/0.33/0.55 ns slow; bp 0.95/0.70/0.20
  ns typ, 1.45/1.05/0.32 ns slow. `tests/test_hbt_extract.py` checks the extracted cells against
  them and against the bench's phase. Two of them exceed half the bench phase that the schematic
  test uses (bn precharge at slow 524 ps > 500 ps, bp evaluate at slow 1403 ps > 1000 ps): the
  bp cell completes Y through four PMOS in series (head, two of the network, MPC), so a P stage
  needs an evaluate phase of at least 1.45 ns at slow. That is a design limit of this topology
  at 1.2 V, stated and not hidden.

**Still short.** (The followpin cut and the template test are done: section 8.) The two-HBT width (52 sites, 3.4x `ubm_dn_aoi21_x1`) is set by
the two 17-site zones; sharing one zone between the two devices (done for the slice, section 7:
31 sites for two devices instead of 34) would take the single cells to 49 sites.

## 6. `ubm_bn_nand8_x1` and `ubm_bp_nor8_x1` (issue #7)

**Schematics** (`cdl/ubm_bn_nand8_x1.cdl`, `cdl/ubm_bp_nor8_x1.cdl`; the comments in the files
describe each device). The logic network is the one of `ubm_dn_nand8_x1` / `ubm_dp_nor8_x1`:
an 8-high NMOS stack with its clocked foot, or an 8-high PMOS stack with its clocked head, and
every internal stack node n1..n7 with its own 300n precharge (predischarge) device. Instead of
Y the stack drives the dynamic node of the BiCMOS output stage (z for bn, Q4's base ub for bp).
Two departures from the aoi21/oai21 stages:
- bn_nand8: MNZ (the MOS completion of Y to VSS) returns through a clocked foot of its own,
  MNG (0.74u), not through the stack's foot. The purpose is the same as in bn_aoi21: no fight
  with MPY/Q1 in precharge. The reason is the layout: the stack's foot sits at the far end of
  the 8-high stack, away from Y.
- bp_nor8: completing Y through MPC puts ten PMOS in series with Y (head, eight inputs, MPC).
  The stage as in bp_oai21 reached only 94.1 % of VDD at slow by the end of a 4 ns evaluate
  (eval t90 2.13 ns typ, 3.35 ns slow). An inverter ui = !ub (MPW/MNW, 0.30u) and MPF (0.56u,
  Y to VDD, gate ui) were added. Once the stack lifts ub past the inverter's threshold, MPF
  completes Y straight from the rail. MPC stays on CLKB as in bp_oai21. A faster variant, with
  MPC gated by ui, gave 1070/1739 ps typ/slow, but would split MPC's gate from the clock
  inverter's poly in the layout.

**Bench** (`ubmanch/bicmos.py`). Wide cells do not run all 256 states. The cycles are: all
inputs off; every single-input-off vector; all on, a full discharge in which the inputs go back
0.1 ns before the precharge edge so that no stack node is refilled through the stack; then the
charge-sharing worst case, every input on but the one at the clocked end (H for the nand8, A
for the nor8); then a data-driven evaluate with that input arriving 0.5 ns into evaluate.
Phases: precharge 1 ns, evaluate 2 ns (nand8) or 4 ns (nor8). The limit is t90 < half the
phase. The aoi21 benches are unchanged (their bench files are byte-equal to the earlier ones
except for the output path). Droop is read in the charge-sharing cycle's evaluate: how far Y
and the stack's node get from their precharge rail.

| cell | corner | VOH / VOL V | swing % VDD | eval tpd / t90 ps | data tpd / t90 ps | pre t90 ps | max VCE V | max VBE V | max rev. VBE V | droop Y / node mV |
|---|---|---|---|---|---|---|---|---|---|---|
| ubm_bn_nand8_x1 | typ | 1.200 / -0.017 | 101.4 | 514 / **530** | 493 / 509 | 231 | 1.314 | 0.872 | 0.029 | 0.0 / 0.1 |
| ubm_bn_nand8_x1 | slow | 1.080 / -0.016 | 101.5 | 860 / **888** | 828 / 857 | 359 | 1.179 | 0.772 | 0.029 | 0.1 / 0.3 |
| ubm_dn_nand8_x1 | typ | 1.200 / -0.006 | 100.5 | 513 / 805 | 494 / 786 | 176 | | | | 0.0 / 0.0 |
| ubm_dn_nand8_x1 | slow | 1.080 / 0.049 | 95.5 | 859 / 1324 | 831 / 1296 | 255 | | | | 0.0 / 0.0 |
| ubm_bp_nor8_x1 | typ | 1.225 / 0.000 | 102.1 | 991 / **1137** | 967 / 1113 | 148 | 1.293 | 0.874 | 0.143 | 0.0 / 0.0 |
| ubm_bp_nor8_x1 | slow | 1.102 / 0.000 | 102.1 | 1629 / **1852** | 1594 / 1817 | 244 | 1.160 | 0.772 | 0.115 | 0.0 / 0.0 |
| ubm_dp_nor8_x1 | typ | 1.206 / 0.000 | 100.5 | 870 / 1415 | 846 / 1391 | 144 | | | | 0.0 / 0.0 |
| ubm_dp_nor8_x1 | slow | 1.079 / 0.000 | 99.9 | 1396 / 2210 | 1361 / 2176 | 223 | | | | 0.0 / 0.0 |

- Both BiCMOS cells swing rail to rail with correct logic in every phase. Their t90 is 34 %
  (nand8) and 16-20 % (nor8) shorter than the dn/dp peers on the same bench. The 50 % delays
  are the same (nand8) or later (nor8): the stack itself sets them. The stack node is smaller
  than Y, but the stage adds a step.
- nor8 slow has the least margin: t90 1852 ps against a 2000 ps limit.
- HBT: worst VCE is 1.314 V (model vce_max 1.6). Worst reverse VBE is 0.143 V (our 0.3 V
  margin).
- Charge sharing:
  - With the internal precharge devices, the all-but-H vector leaves Y and z within 0.3 mV of
    VDD. The gate coupling of the seven rising inputs actually lifts z above VDD.
  - A damaged copy of the nand8 without MP1..MP7 droops z by 646 mV (typ) / 662 mV (slow), and
    Y falls to 0 (droop 1.23 / 1.12 V, a logic error). `tests/test_bicmos.py` asserts that the
    damaged copy droops more than the intact cell by over 10 % of VDD on z and on Y.
  - Removing a single precharge device is masked in this vector by that input coupling: z
    droop 0.3 mV against 0.1 mV intact. That is why the check removes all seven.
  - The nor8 without its predischarge devices: Y rises by 129 mV and ub by 511 mV at slow. At
    typ that copy does not reach a DC operating point in ngspice (floating stack nodes).
    Neither figure is asserted.

**Layout** (`ubmanch/plans/bicmos.py`).
- Each cell is the stack block of `plans/dynamic.py` (the dn_nand8/dp_nor8 stack cell),
  mirrored so that the output node's end stands next to the output stage, followed by the
  aoi21/oai21 stage's columns, the two HBT zones and MR.
- bn_nand8:
  - MNG sits under the block's last two clock columns, so the block's clock strap rises at
    its third-last one.
  - z leaves MPZ's column along the top channel and rises into the corridor. MNZ gets yi on a
    column of its own.
- bp_nor8:
  - The block drops dp_nor8's output predischarge device; ub is emptied through the
    transmission gate, as in bp_oai21.
  - ub runs from the stack's end along the top channel to the inverter's gate (Ju), and down
    Ju's poly into the bottom channel.
  - ui's n1 and p1 ends meet on MPF's gate poly, so CLKB can pass along the top channel from
    the block's last clock column to the clock inverter.
- Both cells leave the left margin to the generator and take the fewest sites the generator
  can place them in: **66 sites = 31.68 x 7.56 um (239.5 um^2) each**. For comparison:
  dn_nand8/dp_nor8 use 22 sites and bn_aoi21 52; the two HBT zones are 34 of the 66 sites.
- Kit DRC 0 alone, in the pairs (R0/MY with each other, the aoi21 BiCMOS pair, `ubm_aoi21_x1`
  and `ubm_dn_aoi21_x1`) and in the kit row stack. Kit LVS matches the hand CDL. The frame
  checks pass. All of these run in `tests/test_bicmos_layout.py`.

**Built** since (commit 614507b): the first Liberty run stopped on an ngspice convergence
failure (bn_nand8 F->Y at slew 1.263 ns / load 0.18 pF at typ); the stalled point now reruns
under `dynchar.FALLBACKS` (README, Choices), and both cells have Liberty at typ/slow, LEF,
Verilog, datasheets and the BiCMOS group term in the block.

**Still short.**
- The Q1 group's clock devices could go under the stack block's clock columns in the bottom
  half, for about 4 sites in bn_nand8. This was tried on paper only: the pb/Y crossings there
  need jumper columns.

## 7. The 4-bit slice `ubm_carry4_bi`

**Schematic.** `cdl/ubm_carry4_bi.cdl`: the four stage schematics flat, bn_aoi21, bp_oai21,
bn_aoi21, bp_oai21 as `ubm_carry4_dyn`'s dn/dp/dn/dp (stage i: A1 = P<i>, A2 = carry in,
B1 = G<i>; odd stages take active-low G/P), carries c1 (active low), c2, c3 (active low), CO;
device names and inner nets carry the stage number (Q10 is stage 0's Q1, z0 its z).
Pins as `ubm_carry4_dyn`: G0..P3, CI, CLKB in, CLK clock, CO out.

**Ripple bench** (`bicmos.run_slice`, `python -m ubmanch.bicmos ubm_carry4_bi ubm_carry4_dyn`):
every P active and every G inactive, so CO = CI; three cycles of 1 ns precharge + 4 ns evaluate;
cycle 0 CI stays low, cycle 1 CI rises 0.5 ns into evaluate (its legal edge into the N stage),
cycle 2 CI back low. Each carry is checked at the end of every phase; CO carries 10 fF, the
inner carries only the next stage. Delays from CI's 50 % point. The CMOS dynamic slice's CDL
on the same bench for comparison:

| cell | corner | CO VOH V | CO VOL V | swing V (% VDD) | CI->CO tpd ps | CI->CO t90 ps | max VCE V | max VBE V | max reverse VBE V |
|---|---|---|---|---|---|---|---|---|---|
| ubm_carry4_bi | typ | 1.228 | 0.000 | 1.228 (102.3) | **844** | 1126 | **1.403** | 0.872 | 0.144 |
| ubm_carry4_bi | slow | 1.104 | 0.000 | 1.103 (102.2) | **1361** | 1797 | 1.256 | 0.773 | 0.123 |
| ubm_carry4_dyn | typ | 1.206 | 0.000 | 1.206 (100.5) | 306 | 451 | - | - | - |
| ubm_carry4_dyn | slow | 1.085 | 0.000 | 1.085 (100.5) | 491 | 711 | - | - | - |

All carries are right in every phase; CO swings rail to rail (above 100 % from coupling
overshoot); the worst VCE of the eight HBTs is 1.40 V against the model's 1.6 V, worst reverse
VBE 0.14 V. The BiCMOS slice is 2.8 times slower than the CMOS dynamic one: each stage adds the
z / base node in series (section 3), and the bp stages' emitter follower carries Y only to
VDD - VBE. `tests/test_bicmos.py` asserts the logic, swing >= 95 % VDD, the HBT limits and that
a carry cut in the CDL (stage 1's carry-in gate tied off) fails the bench.

**Layout** (`ubmanch/plans/slices.py: ubm_carry4_bi`, stage functions `_bn` / `_bp` in
`plans/bicmos.py`, which also draw the single cells, unchanged): **197 sites = 94.56 x 7.56 um
(714.9 um^2)**, the four stages left to right (49, 50, 49, 49 sites), CI on the left, CO on the
right. What changes against four single cells side by side (4 x 52 = 208 sites):
- each stage's two npn13G2 share one zone, bbox against bbox (`matrix.Hbt(pair=True)`): the
  rings sit 0.40 apart, nothing of the frame between them, one VDD bypass over both; 31 sites
  instead of 2 x 17 (the zone's outer margins stay as in section 5);
- a stage-to-stage net can only cross a stage in the top half (the bottom half is closed by the
  HBT terminals and MR's devices), so the carries, CLK and CLKB use five top-half levels L1..L5
  (a Metal1 pitch apart, L5 the wide-metal space under the VSS rail; only L2..L5 over a zone);
  a stage's Y comes up its inverter's gate into the top half and runs to the next A2 gate;
- two walls had to be opened: the bp stage's clock inverter took ck straight from n1 to p1 at
  D19 (now through the jumper J20, so CLK and CLKB pass between its two pads), and the bn
  stage's NMOS logic fills its top half (CLKB passes stage 2 underneath: jumpers Jb and Jc
  take it down to the bottom PMOS band, free in that logic, and back up; CLK comes down a
  jumper Jk to stage 2's clock strap; Jk and Jb stand in stage 1's tail).

| check | ubm_carry4_bi |
|---|---|
| kit DRC, cell alone | **0** |
| kit DRC, every ordered pair R0/MY with the drawn BiCMOS and x8 cells, `ubm_aoi21_x1`, `ubm_dn_aoi21_x1` | 0 |
| kit DRC, kit row stack | 0 |
| kit LVS against `cdl/ubm_carry4_bi.cdl` | **match** |
| frame (VSS rails whole, VDD one Metal1 piece edge to edge, no NWell / VDD tap over a device, no Metal2 of ours) | pass |

**Built** (16 Dec 2026). Its two-clock Liberty (`python -m ubmanch.liberty --merge
ubm_carry4_bi`, as the CMOS slice's: CLK and CLKB clock pins, evaluate-only data arcs, setup of
each pin to its stage's clock, leakage per state) ran 5387 s on 8 processes, 33247 CPU-s for
~8194 transient points at typ and slow; the VBIC npn stalled many setup-bisection decks, each
finished under one of `dynchar.FALLBACKS`. From that Liberty (datasheets/ubm_carry4_bi.md):
CLK->CO 1.394 / 2.256 ns and CI->CO 1.367 / 2.223 ns (typ / slow, 0.0186 ns, 1 fF). LEF,
Verilog with specify, datasheet; in the block bits 8-15 of the BiCMOS chain are two
carry4_bi slices (u_bs0, u_bs1), timed through (reports/block_timing.md). Extracted, the
carry-length study gives 16 bits 7.10 ns typ / 11.38 ns slow, 2.2x the CMOS dynamic chain.

**Still short.** The slice is 7 times the area of `ubm_carry4_dyn` (28 sites) and slower, so
at 1.2 V and these loads it has no case over the CMOS slice yet; the HBTs would have to drive
heavier loads (a long carry wire) to pay. Area left on the table: the stages start on site
edges, so each boundary keeps ~0.4 um more than the rules need (about one site per stage, pins
would leave their tracks), and the single cells could take the shared zone too (52 -> 49 sites
each).

## 8. Into the block (issues #7 / #5): the two cells built

`ubm_bn_aoi21_x1` and `ubm_bp_oai21_x1` are built cells now. What each of the three obstacles
of section 5 became:

- **LEF** (`ubmanch/lef.py`). VDD is the Metal1 pin shape as drawn: the rail pieces over the MOS
  segments, the stubs into each zone, the legs and the bypass round each device, one polygon
  from edge to edge (9 rectangles). The middle-rail band (rail width, y = 3.56..4.00) over each
  HBT zone, x from the generator (`build.hbt_zones`, i.e. `matrix.Drawer.zones`), is OBS on
  Metal1 besides all other Metal1 of ours and of the PCell; the PCell's Metal2 emitter plate and
  its Via1 are OBS on Metal2/Via1. A pin label now takes the pin shape it lies on; before, a
  bounding-box fallback gave bn's A2 the VDD bypass (its bbox holds A2's label).
- **Block flow** (`block/flow.tcl`). The PDN runs after placement. `pdngen` draws the usual
  followpins; then, for each placed HBT zone (the zone bands written by `ubmanch/block.py` to
  `hbt_zones.txt`), the followpin is split out of the band in odb and every PDN via stack that
  touches it is dropped with its DRCFILL patches. `pdngen`'s own trim at routing obstructions was
  tried first (a temporary Metal1 obstruction per zone band): it cuts the followpin and drops the
  vias there, but then reports the short followpin pieces between zones as channels it cannot
  repair (PDN-0179) and stops. The router sees the LEF OBS. `rows_problems` in block.py checks
  that no followpin crosses a zone and that the rest of each middle rail lies on a VDD followpin
  (it now also takes the true lower-left corner of MX/MY/R180 instances: before, placement.txt's
  transform origin was read as the corner, which passed by the rows' periodicity).
- **Template test** (`tests/test_template.py`). The middle rail may be open only inside a zone the
  generator declares, each zone holds exactly one npn13G2 and no device stands outside one, VDD
  is one Metal1 piece from edge to edge carrying the VDD label, and Metal2/Via1/Metal3 of the
  whole hierarchy must equal, shape for shape, the kit PCell placed afresh at each device: for
  a MOS-only cell the zones are empty and every check is the old one. Planted faults: a rail gap
  in a MOS segment, the bypass cut, Metal2 in the cell outside the PCell and Metal2 added inside
  the device's cell; each is caught.

The block carries a 16-bit BiCMOS chain u_bi0..15 (bn on even bits, bp on odd bits, wired as
the NORA stages, clocked by its own `ubm_pckbuf_x1`, observed by 16 more output flops). The N/P
checker's rule covers it unchanged (bn is N, bp is P: BN feeds only BP/DP, BP only BN/DN;
`tests/cases/np_bicmos_mixed.v`, `np_bn_into_dn.v`, `np_bp_into_dp.v`). Utilisation went from 45 %
to 55 % to keep the flow inside its CI CPU budget (below).

| | before (main) | with the BiCMOS chain |
|---|---|---|
| die | 111.36 x 120.96 um | 132.0 x 143.64 um |
| our instances / kit / fillers | 38 / 115 / 1816 | 55 / 149 / 2167 |
| HBT zones cut / PDN shapes removed | | 32 / 128 |
| detailed route violations | 0 | 0 |
| check_placement, rows/followpins check | clean | clean |
| kit DRC (merged GDS) / kit LVS | 0 / match | 0 / match |
| min on-grid access points, bn/bp pins | | 2 (3 access points each) |
| tool CPU (budget 300 s) | 158.7 s | 190.0 s alone, 214.5 s under pytest -n 8 |

Timing: bn/bp now have Liberty (section 5), so the BiCMOS chain is timed through its clock
arcs; it is the block's worst path (reports/block_timing.md). Their Magic extraction
(section 5) now feeds the extracted-netlist checks (`tests/test_equiv.py`) like every other cell.

## 9. HBT headroom at every corner (fast included)

The headroom sweep (`tests/test_bicmos.py`, `tests/test_hbt_extract.py`) now runs at every
corner of `characterize.CORNERS`, fast (mos_ff / hbt_bcs, 1.32 V, -40 C) included, since VCE
grows with VDD; the limits come from the kit's npn13G2 VBIC card (`kit.hbt_limits`: vce_max
1.6 V, vbe_max 1.6 V, vbc_max 5.1 V), no longer typed in `bicmos.py`. Fast-corner figures
(`bicmos.run(cell, "fast")`, run on 16 Dec 2026), same bench as sections 3 and 5:

| cell | netlist | swing V (VDD 1.32) | max VCE V | max VBE V | max reverse VBE V | peak VBE of each npn V |
|---|---|---|---|---|---|---|
| ubm_bn_aoi21_x1 | hand CDL | 1.340 | 1.444 | 0.935 | 0.043 | Q1 0.845, Q2 0.935 |
| ubm_bn_aoi21_x1 | extracted | 1.340 | 1.445 | 0.947 | 0.035 | 0.821, 0.947 |
| ubm_bp_oai21_x1 | hand CDL | 1.352 | 1.432 | 0.925 | 0.142 | Q3 0.925, Q4 0.827 |
| ubm_bp_oai21_x1 | extracted | 1.344 | 1.410 | 0.945 | 0.096 | 0.905, 0.945 |
| ubm_bn_nand8_x1 | hand CDL | 1.342 | 1.449 | 0.928 | 0.040 | Q1 0.860, Q2 0.928 |
| ubm_bn_nand8_x1 | extracted | 1.342 | **1.450** | 0.937 | 0.036 | 0.839, 0.937 |
| ubm_bp_nor8_x1 | hand CDL | 1.348 | 1.424 | 0.938 | 0.182 | Q3 0.938, **Q4 0.649** |
| ubm_bp_nor8_x1 | extracted | 1.342 | 1.404 | 0.949 | 0.150 | 0.709, 0.949 |
| ubm_carry4_bi (ripple bench) | hand CDL | 1.352 | **1.549** | 0.928 | 0.147 | |

Every output is right in every phase and swings rail to rail at fast too. The worst VCE of
any HBT at any corner is the slice's 1.549 V at fast (3 % under the 1.6 V limit): a stage's
output overshoots VDD by coupling while its neighbour's npn sits at the other rail. At fast
(-40 C) bp_nor8's pull-up npn on the hand CDL peaks at VBE 0.649 V, under the 0.66 V that the
"every HBT does work" check asks at the stated corners: at -40 C the MOS completion path
carries Y and the npn barely conducts (the extracted cell's reaches 0.709 V). That check stays
at typ and slow, where t90 is stated.
