# ubmanch

A double-height cell library for the IHP SG13G2 130 nm BiCMOS open kit, built to study
one function, the Manchester carry step `Cout = G + P·Cin`, and its wide dynamic relatives
in three styles: static CMOS, CMOS dynamic (NORA N/P) and BiCMOS dynamic (`npn13G2`).

## Two commands

    make          # installs what is missing (make setup), builds every cell, its views and reports
    make test     # rebuilds every cell from source and runs every check

`.ci/run` installs what a fresh machine of this kind may lack (`make` from Debian; the venv),
names a missing tool in one line and stops, sets `HOME` to an empty folder, runs `make test` on
a clean clone (CI=true), prints the figures list (FIGURES.md) and ends with the plain line
`N passed, N failed`.

Measured on this machine (17 Dec 2026), a clean clone's whole `.ci/run`, 706 tests (commit
912dd58): on 2 cores (`taskset -c 6,7`, so `nproc` = 2) 20 min 53 s wall, 38 CPU-min; on 8
cores 8 min 32 s. `make test` runs the block flow
alone first, then pytest; the block's limits are counts from `spec/ubmanch.toml` [block] (placed
instances, detailed-route iterations, kit DRC runs), never seconds. The full Liberty is not rebuilt in CI
(see below).

## The spec and the figures list

`spec/ubmanch.toml` is the one statement of the corners (model sections, VDD, temperature, the
kit OpenRCX rules each pairs with), the Liberty conventions and pin limits, the block's SDC and
limits (counts, never seconds), the stated electrical figures (droop budget, noise-margin range,
BiCMOS swing floor, t90, HBT limits' source, the 0.01 pF carry load) and the tolerances. Code
reads it through `ubmanch/spec.py`; `tests/test_spec.py` compares the Liberty views, the kit
Liberty and every deck writer with it, and `tests/test_block.py` the SDC and wire RC that the
block flow applied, each comparison with a planted mismatch that must fail.

`FIGURES.md` lists every target of an issue or this README that the library misses, with the
figure measured today, its source and the command that measures it (one table,
`ubmanch/figures.py`; `make figures` rewrites the file). `make test` prints it after pytest and
before the closing `N passed, N failed` line; `tests/test_figures.py` fails when a figure is
missing from its source or a listed target is met. `make release` refuses while it holds a row.

## The characterisation engine

`ubmanch/char/` makes every Liberty table (`python -m ubmanch.liberty`, `make views`):

- `core.py` – corners and conventions from the spec; one ngspice process in pipe mode per job
  (`Session`): the circuit is loaded once and each point changes its sources and load with
  `alter`; ngspice itself compares each transient's last time point with its stop time, so only
  a run that really stopped short is run again, under `FALLBACKS`, in a fresh session.
- `benches.py` – the benches every kind shares, one procedure per measurement: `pulse` (delays,
  transitions, energies, pin charge), `data` (a NORA data pin's evaluate edge), `setup` (a root
  search on the droop to a bracket of 2 ps, the pass side reported), `leakage`. Data arcs and
  setup use half periods sized to the event (settle criterion: every output that switched lies
  within 0.2 % of VDD of its rail at the half's end; the first point of a job starts from a
  guess, the next from the last one's settle time scaled by load, a point that does not settle
  runs again with its half doubled; a data pin's return into precharge, which gives its other
  capacitance, is run at the capacitance point only); clock arcs and static cells keep the
  Liberty's convention half period, over which their energies are defined. A settled BiCMOS
  leakage state whose entry stalls the npn under every setting is entered over 1 ns, else taken
  at its DC operating point (bn_nand8 at slow, all inputs on in evaluate; issue #14 revisits
  that leakage). A setup point at which the transient stalls is moved by 0.2-0.4 ps.
- one module per kind, stating its arcs, states and benches: `static.py` (and the static slice),
  `nora.py`, `bicmos.py`, `slice.py`, `clock.py`; `logic.py` the Boolean side (arcs, NORA
  phases, slice launch states); `margin.py` the noise margin the setup criterion is a part of;
  `run.py` the driver (probes, tables, the setup probe of every side state at one point, the
  full setup tables of the worst one and of any within 10 ps of it, per point their worst)
  counting CPU and points per cell and corner, keeping each finished phase (`--resume`).
- checks kept in the code: `stepcheck.py` (the maximum step against a 4x finer one, tested),
  `setupcheck.py` (the setup probe picks the state a full computation picks at the table's
  corners: `reports/setup_probe.md`), `ubmanch/libdiff.py` (two Liberty files entry by entry).

The studies (`dynstudy.py`, `carrylen.py`, `speed.py`, `equiv.py`, `bicmos.py`) import the
engine, never the reverse (`tests/test_structure.py`: no import circle in the package, no engine
module over 600 lines).

Same numbers: `tests/test_engine.py` compares the views with the old engine's Liberty
(`tests/fixtures/liberty_before_engine/`, commit b94d82b) for every cell and entry: delays and
transitions within 1 %, setup within the old bisection's 3.9 ps, energies and capacitances
within 2 % (an energy of the larger |energy| of its arc's two edges at that point), except the
entries issue #14 corrects, named in `libdiff.corrected_by_14`: the NORA data arcs' internal
energy and the BiCMOS cells' leakage. Not met, and on the figures list: 4 BiCMOS entries at the
heaviest load (ubm_bn_aoi21_x1 data-arc fall transitions at typ, 1.0-2.5 %; a ubm_carry4_bi CLK
rise energy at slow, 4.1 %). The reason is the step: the step check (`reports/step_check.md`)
finds the step rule converged for the static and CMOS dynamic cells (at most 0.35x their limits)
but not for the BiCMOS one, whose npn pulls its output in tens of picoseconds into 0.3 pF
(transitions 12 % off a 4x finer step, 24x the 0.5 % limit), in the old engine's tables as in
these; so old and new differ where their time points fall.

What it costs (`reports/char_cost.md`, written by `make views` from the engine's own per-job
accounting: CPU of each job's worker and of its ngspice sessions, and the points it ran). The
whole library at typ + slow costs about 4.1 CPU-hours (14782 CPU-s on 8 processes, 17 Dec 2026:
the static cells and the clock buffer from one run, the other 14 cells from the run that made
their committed tables); the old engine's, measured part by part before, was about 19 (68200
CPU-s for the dynamic cells alone). Pinned
to two cores (`taskset -c 6,7`, `/usr/bin/time`, typ, one cell per run, beside other runs, the
noise-margin sweeps included), before (b94d82b) and after (c887c06):

| cell | CPU-s before | points before | CPU-s after | points after | before / after |
|---|---|---|---|---|---|
| ubm_aoi21_x1 | 15.1 | 162 | 13.9 | 164 | 1.1x |
| ubm_pckbuf_x1 | 14.8 | 49 | 15.0 | 51 | 1.0x |
| ubm_dn_aoi21_x1 | 272.0 | 1316 | 73.7 | 742 | 3.7x |
| ubm_dp_oai21_x1 | 245.4 | 1316 | 71.1 | 713 | 3.5x |
| ubm_dn_nand4_x1 | 274.0 | 1084 | 66.7 | 692 | 4.1x |
| ubm_bn_aoi21_x1 | 725.6 | 1316 | 200.0 | 830 | 3.6x |

So `ubm_dn_nand4_x1` at typ: 66.7 CPU-s (4.1x less than the 274.0 measured the same way, 4.4x
less than the 293.5 of the earlier README). Points 'before' are the old engine's printed
transient points; 'after' counts every transient, DC and operating point, re-runs included.
The static cells and the clock buffer cost as before: their clock arcs keep the convention half
period, and they never had the false stalls or the setup bisection. Every cell and corner, and
the old engine's part-by-part figures against the new: `reports/char_cost.md`.

## Make targets

| target | what it does | where it lands |
|---|---|---|
| `make setup` | Python 3.12 venv `.venv` with the `klayout` wheel, pytest (requirements.txt); checks the kit and `/opt/eda/bin/python` are there | `.venv/` |
| `make cells` | draws every built cell of the cell table from its plan | `build/gds/<cell>.gds`, `build/gds/ubmanch.gds` |
| `make views` | LEF (`views/ubmanch.lef`, SITE `ubm_dh`), Liberty from our ngspice runs on Magic-extracted layouts (`views/ubmanch_typ.lib`, `_slow.lib`), Verilog with specify (`views/ubmanch.v`), datasheets (`datasheets/<cell>.md`, picture in `build/datasheets/`) | `views/`, `datasheets/` |
| `make check` / `make test` | everything below, ending with pytest's summary line | `build/`, pytest temp dirs |
| `make block` | 16-bit carry chains (static, NORA, BiCMOS) placed and routed by OpenROAD between kit rows, pin-access report, merged GDS through kit DRC and LVS, OpenSTA at typ and slow | `build/block/`, `reports/pin_access.md`, `reports/block_timing.md` |
| `make report` | our cells against their kit peers on the same extraction and bench (static cells arc by arc; wide dynamic cells against kit nand4/nor4 and kit compositions); carry delay against length (4-64 bits) for static, CMOS dynamic, BiCMOS dynamic and the kit chain; the dynamic cells' electrical report (noise margins, droop with and without a stack precharge device, leakage hold / minimum clock, cascades, pckbuf fanout) | `reports/compare_kit.md`, `reports/carry_length.md`, `.png`, `reports/dynamic.md` |

What `make test` checks: kit DRC with zero errors (each cell alone, every ordered pair
abutted in all R0/MY combinations, our double rows inside a kit R0/MX row stack with kit
cells beside them); kit LVS of every layout against its hand CDL; a KLayout XOR of Activ,
GatPoly and Metal1 against every kit cell; the template (height, rails, wells, pins on
Metal1 with two on-grid access points, no Metal2; in a BiCMOS cell the middle rail open only
inside a declared HBT zone, VDD one Metal1 piece edge to edge, Metal2/Via1 only the kit
npn13G2's own); LEF pins equal to the drawn pins;
committed LEF/Verilog/datasheets and the static cells' Liberty equal to a rebuild; OpenSTA
reading the Liberty; Liberty entries re-simulated with the characteriser's own benches within
the spec's `resim` tolerance (10 %), one comparison for every kind (`liberty.resim_mismatches`):
per static cell one arc's delays, transitions, internal energies and its pin's capacitances;
per CMOS dynamic cell both edges of its clock arc (delay, transition, internal energy) and one
data arc (delay, transition); the pckbuf arcs (delay, transition, internal energy); the NORA
slices `ubm_carry4_dyn` and `ubm_carry4_bi`: CLK -> CO evaluate and CI -> CO (delay,
transition); the leakage of `ubm_aoi21_x1` and
`ubm_dn_nand4_x1` in every state, and one setup point of `ubm_dn_nand4_x1` (a full rebuild
costs hours, see 'The characterisation engine': it runs in `make views`, not in CI; one cell is
redone with `python -m ubmanch.liberty --merge CELL`); the engine's stall test, windows, root
search and step (`tests/test_engine.py`), and the new engine's Liberty against the old engine's
entry by entry; the dynamic cells' droop inside its budget (half the noise
margin) and a nand8 without one stack precharge device past it; Icarus runs of the Verilog models with live
specify delays; the extracted netlists against the Verilog models in ngspice at typ and
slow; the N/P cascade checker; the block flow. Every check has a planted fault that it
must catch (a Metal1 island one kit grid step inside M1.b, or one step narrower than M1.a,
while the same island exactly at both limits passes with zero violations; a CDL with one MOS
W or L one grid step off, each side, while the same CDL rewritten unchanged matches (the kit
deck sets no MOS tolerance, so KLayout compares W and L to 1e-6 relative); removed contact,
swapped inputs, cut inner node, moved LEF pin,
halved Liberty delay, a Liberty entry of each kind 11 % off its re-simulation (9 % passes), a
changed digit in each committed view, a pin with one on-grid access point, N->N and P->P
cascades, swapped ports in an extracted netlist, a rail
gap outside an HBT zone, a cut VDD bypass, Metal2 outside or added inside the npn PCell, an
uncut followpin over an HBT zone, an npn emitter cut off or floating in the extraction, a
BiCMOS base feed tied off, a BiCMOS slice carry cut). BiCMOS cells are also simulated from
their hand CDL and from their extraction at typ and slow: logic in every phase, swing >= 95 %
VDD, t90 within the stated figure, VCE and VBE within the kit model's limits.

GDS, extraction output and run folders are build products: never committed.

## Layout of the code

- `spec/ubmanch.toml`, read by `ubmanch/spec.py` – the one spec (corners, conventions, SDC,
  limits, stated figures, tolerances); `ubmanch/speccheck.py` compares the views and decks with
  it, `ubmanch/sdc.py` and `ubmanch/wirerc.py` the block's applied SDC and wire RC.
- `ubmanch/figures.py` – the one table of figures not yet met, written to `FIGURES.md`.
- `ubmanch/kit.py` – the kit read by code: layers from `sg13g2.lyp`, rule values from
  `sg13g2_tech_default.json`, CoreSite from the cell LEF, tracks from `tracks.info`.
  No rule value is typed by hand.
- `ubmanch/template.py` – the double-height frame. Rail, tap, NWell and pSD edges are
  measured from the kit's `sg13g2_fill_1`, so our rows abut kit rows exactly; the device
  bands follow from those edges and the kit rules.
- `ubmanch/matrix.py` – our own device and in-cell route generator (a gate matrix on
  `klayout.db`): four device rows (NMOS, PMOS | PMOS, NMOS), diffusion and gate columns
  at the closest pitch the rules allow, gate pads, Metal1 straps trimmed clear of other
  nets, pins on Metal2 x tracks. Nets cross the shared VDD rail only on poly, through a
  gap in the VDD tap.
- `ubmanch/plans/*.py` – one plan per cell: the stick grid, pads, pins and straps, as a
  layout designer's notes. A grid column `Q<n>` is an HBT zone: the kit's npn13G2 PCell
  (placed by `ubmanch/npn.py`) in an open frame, with VDD carried round it on Metal1.
- `ubmanch/cells.py` – the cell table, single source of truth for every mission cell
  (built or planned, with the reason). `cdl/<cell>.cdl` – hand-written CDL from the schematic.
- `ubmanch/drc.py`, `lvs.py`, `xor.py`, `arrays.py`, `faults.py` – one check each, the
  abutment arrays, and the damaged copies that prove each check can fail.
- `ubmanch/char/` – the characterisation engine (corners, conventions, ngspice sessions and
  batch decks, the benches of each cell kind, the noise margin); the studies import it, never
  the reverse: `ubmanch/dynstudy.py` (droop, leakage hold, cascades, carry chains, pckbuf
  fanout; report `python -m ubmanch.dynreport`, part of `make report`), `ubmanch/carrylen.py`
  (carry length). `ubmanch/units.py` – SPICE numbers.
- `ubmanch/speed.py` – schematic benches of the dynamic carry speed study (sizes, footless,
  domino, Manchester, kit drives), not in `make`: `python -m ubmanch.speed`; report
  `reports/dyn_speed.md`, written by hand from `python -m ubmanch.speed --table`.

## The template

Height 7.56 um = two kit rows (bottom R0, top MX), SITE `ubm_dh` 0.48 x 7.56. VSS Metal1
rails on both outer edges, shared VDD in the middle, each 0.44 um and centred on the row
edge like the kit's. NWell, pSD, tap Activ and tap contacts (every 0.48 um) as the kit row,
so no tap cells are needed; the VDD tap has a gap where a poly column crosses the middle.
Pins are Metal1 (8/0 + 8/2, text on 8/25), vertical, 0.21 um wide on a Metal2 x track.

## The cells (built)

| cell | function | sites | area um^2 | kit peer (area) |
|---|---|---|---|---|
| ubm_aoi21_x1 / ubm_oai21_x1 | !(A1&A2 \| B1) / !((A1\|A2)&B1) | 4 | 14.52 | a21oi_1 / o21ai_1 (9.07) |
| ubm_aoi21_x2 / ubm_oai21_x2 | same, twice the width | 6 | 21.77 | a21oi_2 (14.52) |
| ubm_dn_aoi21_x1 | N (CLK): precharged high | 6 | 21.77 | |
| ubm_dp_oai21_x1 | P (CLKB): predischarged low | 8 | 29.03 | |
| ubm_dn_nand4/6/8_x1 | N, precharge on every stack node | 11/17/22 | 39.9/61.7/79.8 | nand4_1 |
| ubm_dp_nor4/6/8_x1 | P, predischarge on every stack node | 11/17/22 | 39.9/61.7/79.8 | nor4_1 |
| ubm_pckbuf_x1 | CK -> CLK, CLKB | 7 | 25.40 | |
| ubm_carry4_st | static 4-bit carry slice (odd-bit G/P active low) | 16 | 58.06 | |
| ubm_carry4_dyn | NORA N,P,N,P 4-bit carry slice | 28 | 101.6 | |
| ubm_bn_aoi21_x1 / ubm_bp_oai21_x1 | BiCMOS N (CLK) / P (CLKB), two kit npn13G2 each | 52 | 188.7 | a21oi_1 / o21ai_1 (9.07) |
| ubm_bn_nand8_x1 / ubm_bp_nor8_x1 | BiCMOS N / P, 8 inputs, precharge on every stack node | 66 | 239.5 | nand4_1 / nor4_1 (10.89) |
| ubm_carry4_bi | BiCMOS NORA bn, bp, bn, bp 4-bit carry slice (odd-bit G/P active low), eight npn13G2 | 197 | 714.9 | |

The BiCMOS cells aoi21/oai21, nand8/nor8 and the slice carry4_bi (issue #7) are built: LEF, Liberty (typ/slow from ngspice on the extraction),
Verilog model, datasheet, kit DRC/LVS, template, the extracted-netlist checks and the block
(16-bit chain, bits 8-15 as two carry4_bi slices, and the 8-bit BiCMOS group term, timed
through their clock arcs). Swing is rail to rail (>= 99.6 % VDD after extraction); HBT
headroom is swept at typ, slow and fast (1.32 V, -40 C) against the limits of the kit's
npn13G2 model card (VCE 1.6 V): worst VCE 1.45 V in a cell, 1.55 V in the slice, both at
fast (reports/bicmos_design.md section 9); the stated time to 90 %
of the swing is `bicmos.STATED_T90` (bp_oai21 needs a 1.45 ns evaluate phase at slow: it
completes Y through four PMOS in series; carry4_bi a 4 ns one at slow when CI arrives 0.5 ns
into evaluate, sized from its Liberty by `equiv.period`). LEF: VDD is the rail pieces
plus the bypass round each device, as drawn; the middle-rail band over each HBT zone is OBS
on Metal1; the npn's Metal2 emitter plate and Via1 are OBS. Block flow: after `pdngen` the
Metal1 followpins are cut in odb over each placed HBT zone and every via stack touching it is
dropped (`block/flow.tcl`); `ubmanch/block.py` checks that no followpin crosses a zone and the
rest of each middle rail lies on its VDD followpin.

Drawn, not built yet (kit DRC 0 alone, in abutment and in a kit row stack; kit LVS match;
`tests/test_bicmos_layout.py`), so not in LEF/Liberty/Verilog or the block:

| cell | function | sites | area um^2 | why not built |
|---|---|---|---|---|
| ubm_dn_aoi21f_x8 | N, x8, footless carry (A2 from a P cell only) | 28 | 101.6 | Liberty, droop/hold checks, block use pending; extracted chain 84.5 ps/bit (reports/dyn_speed.md) |
| ubm_dp_oai21f_x8 | P, x8, headless carry (A2 from an N cell only) | 29 | 105.2 | as above |

`ubm_bn_nand8_x1` and `ubm_bp_nor8_x1` are the mirrored stack block of dn_nand8/dp_nor8 driving
the BiCMOS output stages (`reports/bicmos_design.md` section 6). The slice `ubm_carry4_bi` composes the four stages in
one gate matrix (each stage's two npn13G2 share one zone); section 7. The BiCMOS layouts and
their way into the block are in sections 5 (the HBT zone) and 8 (followpins cut over it).

## Choices

- Stalled simulations: the VBIC npn13G2 sometimes stops an ngspice transient with 'timestep
  too small' (bn_nand8 F->Y at typ, 1.263 ns / 0.18 pF, every time; carry4_bi CLK->CO at slow
  once in a loaded run, not again). In the engine's sessions and the studies' batch decks
  (`ubmanch/char/`) ngspice itself compares each transient's last time point with its stop time
  (in double precision, never through printed digits); only a point that stops short is run again with `gmin=1e-11`, then `method=gear`, then
  `rshunt=1e9`, then with the transient's step halved, then quartered (`char.core.FALLBACKS`; the
  carry4_bi slow CLK probe, 4.2 ns edge into 0.3 pF, stalls at one instant under gmin and gear
  and finishes under rshunt, or with the step halved; its 408 ns equivalence run at slow
  finishes only with a quarter of the step);
  where several settings finish, their delays agree within 0.3 %. A point that stalls under all of them stops the run with the cell, arc, point and
  cause named (tested).

- HBT extraction: Magic as for every cell, with three fixes in `ubmanch/extract_hbt.py` (the
  kit's Magic tech leaves the npn13G2 emitter window `gec` out of its contacts, so it is
  repainted as `nec`; the cell is flattened; Magic's device line becomes the kit subcircuit
  `X c b e VSS npn13G2 Nx=1`). klayout-pex was not used (it writes `Q` lines where the kit
  model is a subcircuit, and needs its own venv).
- Extraction reference: Magic (the kit's magicrc, C + R through extresist, `ext2spice
  cthresh 0`): it runs on this machine without a separate venv and extracts a cell in a
  fraction of a second. Magic writes its parasitics in a run-dependent order; we sort them
  so the same layout always gives the same netlist and byte-equal Liberty.
- Tracks: `tracks.info` of the kit (Metal1 y pitch 0.42, Metal2 x pitch 0.48, offset 0);
  ORFS's ihp `make_tracks.tcl` uses other pitches, and our pins sit on the tracks.info grid.

- Layout generator: our own on `klayout.db`. gdsfactory + ihp-gdsfactory was not chosen:
  the issue reports ~26 s import per process and rule values retyped in its PDK module
  (that figure is the issue's; we did not re-measure it).
- Kit DRC runs `run_drc.py --no_density` with `/opt/eda/bin/python`; the verdict comes
  from the `.lyrdb` items. Kit LVS `run_lvs.py --run_mode=deep`; its exit code is 0 on a
  FAIL, so the verdict comes from its log and the `.lvsdb` cross-reference.
