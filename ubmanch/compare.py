"""reports/compare_kit.md: our cells beside their kit peers.

    python -m ubmanch.compare [--step-check]

The kit peer is extracted from the kit GDS the same way (Magic C+R) and
characterised on the same bench (the engine, ubmanch/char/), so the columns
"ours" and "kit, our bench" differ only in the layout; "kit Liberty" is the
kit's own sg13g2_stdcell_typ_1p20V_25C.lib value beside them.
Our figures come from build/char/<cell>_<corner>.json (python -m ubmanch.liberty), every kind.
"""
import json
import re
import sys
import time

from . import extract, kit, spec
from .cells import ROOT
from .char import core, static
from .liberty import area, cell_list, num, parse

REPORT = ROOT / "reports" / "compare_kit.md"
POINTS = ((0, 0), (3, 3), (5, 5))


def _norm_when(w):
    return re.sub(r"[\s()]", "", (w or "")).replace("*", "&")


def kit_lib_cell(lib, name):
    """{'area', 'cap': {pin: c}, 'leak', 'arcs': {(pin, when): timing group}, 'power': {...}, 'function'}"""
    g = lib.group("cell", name)
    out = dict(area=float(g.attrs["area"]), leak=float(g.attrs["cell_leakage_power"]), cap={},
               arcs={}, power={})
    for p in g.groups_of("pin"):
        if p.attrs.get("direction") == "input":
            out["cap"][p.name] = float(p.attrs["capacitance"])
        else:
            out["output"], out["function"] = p.name, p.attrs["function"]
            for t in p.groups_of("timing"):
                out["arcs"][(t.attrs["related_pin"], _norm_when(t.attrs.get("when")))] = t
            for t in p.groups_of("internal_power"):
                out["power"][(t.attrs["related_pin"], _norm_when(t.attrs.get("when")))] = t
    return out


def _pick(d, pin, state):
    """The kit table group for (pin, our chosen state), else the one without `when`."""
    return d.get((pin, _norm_when(state))) or d.get((pin, ""))


def _load(cell, corner):
    p = core.OUT / f"{cell}_{corner}.json"
    if not p.exists():
        raise FileNotFoundError(f"{p} missing: run python -m ubmanch.liberty first")
    return json.loads(p.read_text())


# Dynamic cells against the nearest kit cell or composition of kit cells with the same
# function (a path of kit stages: delays add, areas and energies add).
DYN_PEERS = {   # cell: (label, the kit stages on the critical path, every kit cell used)
    "ubm_dn_nand4_x1": ("sg13g2_nand4_1", ("sg13g2_nand4_1",), ("sg13g2_nand4_1",)),
    "ubm_dp_nor4_x1": ("sg13g2_nor4_1", ("sg13g2_nor4_1",), ("sg13g2_nor4_1",)),
    "ubm_dn_nand6_x1": ("nand4 + nand2 -> or2", ("sg13g2_nand4_1", "sg13g2_or2_1"),
                        ("sg13g2_nand4_1", "sg13g2_nand2_1", "sg13g2_or2_1")),
    "ubm_dp_nor6_x1": ("nor4 + nor2 -> and2", ("sg13g2_nor4_1", "sg13g2_and2_1"),
                       ("sg13g2_nor4_1", "sg13g2_nor2_1", "sg13g2_and2_1")),
    "ubm_dn_nand8_x1": ("2 x nand4 -> or2", ("sg13g2_nand4_1", "sg13g2_or2_1"),
                        ("sg13g2_nand4_1", "sg13g2_nand4_1", "sg13g2_or2_1")),
    "ubm_dp_nor8_x1": ("2 x nor4 -> and2", ("sg13g2_nor4_1", "sg13g2_and2_1"),
                       ("sg13g2_nor4_1", "sg13g2_nor4_1", "sg13g2_and2_1")),
}
DYN_POINT = (3, 3)
DYN_DIR = core.OUT         # the engine writes the dynamic cells' data beside the static ones


def _worst(arcs, key, i, j):
    return max(a[key][i][j] for a in arcs if a.get(key) and a[key][i][j] is not None)


def dynamic_section(corner, kdata, kinfo):
    """Area, delay, energy per evaluation (clock included) and leakage of the wide
    dynamic cells beside the kit path of the same function, on the same bench."""
    i, j = DYN_POINT
    L = ["## Wide dynamic cells vs kit cells", "",
         f"Same bench for both (Magic C+R extraction, ngspice, {corner}); point ({i}, {j}) of the kit index. "
         "**ours**: evaluate delay = worst data -> Y arc (the legal evaluate edge, clock already in "
         "evaluate) and the clock -> Y evaluate arc; energy per evaluation = internal energy of the "
         "clock's evaluate and precharge edges with Y switching (clock-pin energy included), the output "
         "load's own CV^2 excluded as in every column. **kit**: a path of kit cells with the same "
         "function; delay = sum over the critical path's stages of each one's worst arc (rise or fall) at the "
         "same point, energy = sum over every kit cell of its worst arc's rise + fall internal energy "
         "(every cell switches once), area and leakage summed over every kit cell.", "",
         "| cell | kit path | area ours / kit (um^2) | data->Y ours / kit (ns) | clock->Y ours (ns) | "
         "precharge ours (ns) | energy/eval ours / kit (pJ) | leakage mean ours / kit (pW) |",
         "|---|---|---|---|---|---|---|---|"]
    from .build import gds_path
    for name, (label, path, parts) in DYN_PEERS.items():
        f = DYN_DIR / f"{name}_{corner}.json"
        if not f.exists():
            raise FileNotFoundError(f"{f} missing: run python -m ubmanch.liberty first")
        d = json.loads(f.read_text())
        ck = next(a for a in d["arcs"] if a["pin"] == d["clock"])
        data = [a for a in d["arcs"] if a["pin"] != d["clock"]]
        ev = "fall" if d["kind"] == "dyn_n" else "rise"
        re_ = "rise" if ev == "fall" else "fall"
        e_ours = (ck[f"{ev}_power"][i][j] + ck[f"{re_}_power"][i][j]
                  + d["clock_power"]["rise"][i] + d["clock_power"]["fall"][i])
        k_delay = sum(max(_worst(kdata[(p, corner)]["arcs"], f"cell_{e}", i, j) for e in ("rise", "fall"))
                      for p in path)
        k_energy = 0.0
        for p in parts:
            arcs = kdata[(p, corner)]["arcs"]
            k_energy += max(a["rise_power"][i][j] + a["fall_power"][i][j] for a in arcs)
        k_area = sum(kinfo[p]["area"] for p in parts)
        k_leak = sum(sum(x["value"] for x in kdata[(p, corner)]["leakage"]) / len(kdata[(p, corner)]["leakage"])
                     for p in parts)
        o_leak = sum(x["value"] for x in d["leakage"]) / len(d["leakage"])
        L.append(f"| {name} | {label} | {num(area(gds_path(name), name))} / {num(k_area)} | "
                 f"{num(_worst(data, f'cell_{ev}', i, j))} / {num(k_delay)} | {num(ck[f'cell_{ev}'][i][j])} | "
                 f"{num(ck[f'cell_{re_}'][i][j])} | {num(e_ours)} / {num(k_energy)} | {num(o_leak)} / {num(k_leak)} |")
    L += ["", "A dynamic cell also needs its clock phase each cycle and gives its result only in "
          "evaluate: the precharge time above is spent every cycle, and an N cell feeds only P cells.", ""]
    return L


def run(step_check=False, corner="typ"):
    t0 = time.time()
    klib = parse(kit.kit_file(spec.kit_lib()).read_text())
    ours = [c for c in cell_list() if c.kit_peer and c.style == "static"]
    peers = sorted({c.kit_peer for c in ours})
    kinfo = {p: kit_lib_cell(klib, p) for p in peers}
    targets = []
    for p in peers:
        net = extract.extract_kit(p)
        targets.append(static.kit_target(p, kinfo[p]["function"], net))
    dyn_kit = sorted({k for _, _, parts in DYN_PEERS.values() for k in parts} - set(peers))
    for p in dyn_kit:
        kinfo[p] = kit_lib_cell(klib, p)
        targets.append(static.kit_target(p, kinfo[p]["function"], extract.extract_kit(p)))
    from .char.run import characterize      # imported at use: datasheet imports this module, never runs the kit
    kdata, kstats = characterize(targets, (corner,), out_dir=core.OUT / "kit")
    from .build import gds_path
    L = ["# ubmanch cells vs their kit peers", "",
         f"Corner **{corner}** ({core.CORNERS[corner].lib}, {core.CORNERS[corner].vdd} V, "
         f"{core.CORNERS[corner].temp:g} C). Written by `python -m ubmanch.compare`.", "",
         "- **ours**: our layout, Magic C+R extraction, our ngspice bench (the engine, `ubmanch/char/`).",
         "- **kit, our bench**: the kit cell's layout from the kit GDS, extracted and simulated the same way.",
         "- **kit lib**: the kit's own `sg13g2_stdcell_typ_1p20V_25C.lib` (its own extraction and bench).",
         "",
         "Units: ns, pF, pJ (internal energy per output edge), pW, um^2. Table points are "
         "(input transition, load) from the kit's 7x7 index. For each arc our tables use the "
         "worst sensitising side-input state (shown); the kit lib column uses its arc with that "
         "`when`, or its arc without `when`.", ""]
    for c in ours:
        d = _load(c.name, corner)
        k = kdata[(c.kit_peer, corner)]
        ki = kinfo[c.kit_peer]
        a_ours = area(gds_path(c.name), c.name)
        L += [f"## {c.name} vs {c.kit_peer}", "",
              "| quantity | ours | kit, our bench | kit lib |", "|---|---|---|---|",
              f"| area | {num(a_ours)} | | {num(ki['area'])} |"]
        for pin in c.inputs:
            po = d["pins"][pin]
            pk = k["pins"].get(pin)
            L.append(f"| C({pin}) rise/fall avg | {num((po['cap_rise'] + po['cap_fall']) / 2)} | "
                     f"{num((pk['cap_rise'] + pk['cap_fall']) / 2) if pk else '-'} | {num(ki['cap'].get(pin, 0))} |")
        lo = sum(x["value"] for x in d["leakage"]) / len(d["leakage"])
        lk = sum(x["value"] for x in k["leakage"]) / len(k["leakage"])
        L.append(f"| leakage, mean of states | {num(lo)} | {num(lk)} | {num(ki['leak'])} |")
        L.append(f"| leakage, worst state | {num(max(x['value'] for x in d['leakage']))} | "
                 f"{num(max(x['value'] for x in k['leakage']))} | |")
        for ao in d["arcs"]:
            ak = next(a for a in k["arcs"] if a["pin"] == ao["pin"])
            for edge in ("rise", "fall"):
                kt = _pick(ki["arcs"], ao["pin"], ao[f"state_{edge}"])
                kp = _pick(ki["power"], ao["pin"], ao[f"state_{edge}"])
                for key, kind, src in ((f"cell_{edge}", "delay", kt), (f"{edge}_transition", "transition", kt),
                                       (f"{edge}_power", "internal energy", kp)):
                    kv = src.table(key) if src is not None else None
                    for i, j in POINTS:
                        L.append(f"| {ao['pin']}->{d['output']} {kind} {edge} "
                                 f"({d['index_1'][i]}, {d['index_2'][j]}) "
                                 f"[{ao[f'state_{edge}'] or '-'}] | {num(ao[key][i][j])} | {num(ak[key][i][j])} | "
                                 f"{num(kv[i][j]) if kv else '-'} |")
            kp = [_pick(ki["power"], ao["pin"], ao[f"state_{e}"]) for e in ("rise", "fall")]
            for i, j in POINTS:
                kl = (sum(g.table(f"{e}_power")[i][j] for g, e in zip(kp, ("rise", "fall")))
                      if all(kp) else None)
                L.append(f"| {ao['pin']}->{d['output']} internal energy rise + fall "
                         f"({d['index_1'][i]}, {d['index_2'][j]}) | "
                         f"{num(ao['rise_power'][i][j] + ao['fall_power'][i][j])} | "
                         f"{num(ak['rise_power'][i][j] + ak['fall_power'][i][j])} | "
                         f"{num(kl) if kl is not None else '-'} |")
        L.append("")
    L += dynamic_section(corner, kdata, kinfo)
    L += ["## Notes", "",
          "- Internal energy convention (ours, both ubmanch columns): energy from VDD over the output "
          "edge's half period, less DC current x time, less VDD x C_load x output swing for a rising "
          "output. A falling output therefore carries only short-circuit/internal-node energy (about 0, "
          "can be slightly negative). The kit lib splits its energy between the two edges differently; "
          "compare the rise + fall rows.",
          "- Input capacitance (ours): charge from the input source over its edge / VDD at the first "
          "table point (0.0186 ns, 0.001 pF), Miller charge included; the kit lib figure is lower "
          "on every cell, also for the kit's own layout on our bench, so that is a bench difference.",
          "- Leakage: DC operating point per input state, VDD x I(VDD).", ""]
    L += ["## Runtimes", "", f"Kit peers ({len(peers)} cells, {corner}): {kstats['points']} simulation points in "
          f"{kstats['seconds']:.1f} s on {kstats['procs']} processes "
          f"({kstats['points'] / kstats['seconds']:.1f} points/s, {kstats['cpu_seconds']:.0f} CPU-s).", ""]
    sp = core.OUT / "liberty_stats.json"
    if sp.exists():
        s = json.loads(sp.read_text())
        L += [f"Library (`python -m ubmanch.liberty`): {', '.join(s['cells'])} at {', '.join(s['corners'])}: "
              f"{s['points']} simulation points in {s['seconds']:.1f} s on {s['procs']} processes, "
              f"{s['cpu_seconds']:.0f} CPU-s ({s['cpu_seconds'] / max(s['points'], 1):.3f} CPU-s/point); "
              f"{s['total']:.1f} s with extraction and writing. Per cell: reports/char_cost.md.", ""]
    if step_check:
        c = ours[0]
        L += ["## Time step check", "",
              f"`char.stepcheck.step_check` on {c.name}, every arc, table points "
              "{0,3,6} x {0,3,6}: the largest difference between the step used and a 4x finer one.", "",
              "| corner | quantity | largest difference | where (pin, i, j) |", "|---|---|---|---|"]
        from .char.stepcheck import step_check     # imported at use: only --step-check needs it
        for cn in core.DEFAULT_CORNERS:
            w = step_check(static.ours(c), cn)
            for key, (rel, pin, i, j) in w.items():
                L.append(f"| {cn} | {key} | {rel*100:.3f} % | {pin}, {i}, {j} |")
        L += ["", "Energies are compared relative to the larger |internal energy| of the arc's two edges "
              "at that point (a falling output's internal energy is close to zero).", ""]
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text("\n".join(L) + "\n")
    print(f"[compare] wrote {REPORT.relative_to(ROOT)} in {time.time()-t0:.1f} s")
    return REPORT


if __name__ == "__main__":
    run(step_check="--step-check" in sys.argv)
