"""The electrical report of the dynamic cells (issue #4): every study of ubmanch/dynstudy.py
and the noise margins of char.margin, at the shipped corners.

    python -m ubmanch.dynreport          -> reports/dynamic.md (part of `make report`)
"""
import json
import time

from . import cells as table
from .cells import ROOT
from .char import core
from .char.core import CORNERS, DEFAULT_CORNERS, cpus
from .char.logic import pol
from .char.margin import CELLS_N, CELLS_P, I_CRIT_PER_SQUARE, noise_margins
from .dynstudy import (CHAIN_NETS, CHAIN_VECTORS, DATA_LAG, DROOP_BUDGET_PART, DROOP_HALF, EDGE, OUT, carry_delay,
                       cascade_two, droop_problems, droop_study, hold_study, pckbuf_fanout, spice_chain, verilog_chain)

REPORT = ROOT / "reports" / "dynamic.md"


def _f(x, d=3):
    return "-" if x is None else f"{x:.{d}f}"


def report(corners=DEFAULT_CORNERS, procs=None, path=REPORT):
    """Every electrical study of issue #4 (droop, noise margin, leakage hold, cascades, pckbuf
    fanout, carry delay) -> reports/dynamic.md. The fanout uses the Liberty data in build/char/*.json."""
    t00 = time.time()
    procs = procs or cpus()
    times = {}
    t = time.time()
    nm, _ = noise_margins(corners, procs)
    times["noise margins"] = time.time() - t
    t = time.time()
    dr = droop_study(corners, procs=procs)
    times["droop (intact and damaged)"] = time.time() - t
    t = time.time()
    hold = hold_study(("slow", "typ"), nm=noise_margins(("slow", "typ"), procs)[0], procs=procs)
    times["leakage hold"] = time.time() - t
    t = time.time()
    casc = {k: (cascade_two(k, False), cascade_two(k, True)) for k in corners}
    chains = {k: (spice_chain(k), spice_chain(k, swap_stage=2)) for k in corners}
    vlog = verilog_chain()
    times["cascades and chains"] = time.time() - t
    t = time.time()
    fan = {k: pckbuf_fanout(k) for k in corners}
    cd = {k: carry_delay(k) for k in corners}
    times["pckbuf fanout, carry delay"] = time.time() - t
    L = ["# Dynamic cells: electrical report (issue #4)", "",
         "Written by `python -m ubmanch.dynreport` (ubmanch/dynreport.py, studies in ubmanch/dynstudy.py) from the "
         "Magic C+R extracted netlists (build/extract) on ngspice with the kit models; corners "
         + ", ".join(f"{k} ({CORNERS[k].lib}, {CORNERS[k].vdd} V, {CORNERS[k].temp:g} C)" for k in corners)
         + ". Modelling notes are in the docstrings of ubmanch/dynstudy.py and ubmanch/char/nora.py; the Liberty "
         "tables are in views/ubmanch_<corner>.lib.", ""]
    # noise margins
    L += ["## Noise margin", "",
          "Definition: the receiving cell in evaluate, its output held at the precharge level (full |Vds|), "
          "the other inputs in a state that makes the swept input the one that switches the network; the "
          f"swept input level at which the network passes {I_CRIT_PER_SQUARE * 1e9:g} nA x W/L of that input's "
          "device (constant-current threshold). An N output feeds P cells: NM_high = VDD - level; a P output "
          "feeds N cells: NM_low = level. The margin is the smallest over every receiver input and side state.", "",
          "| corner | N outputs (NM_high, V) | set by | P outputs (NM_low, V) | set by |", "|---|---|---|---|---|"]
    for k in corners:
        a, b = nm[k]["N"], nm[k]["P"]
        L.append(f"| {k} | {a['margin']:.3f} | {a['receiver']} {a['pin']} ({a['state']}) | {b['margin']:.3f} | "
                 f"{b['receiver']} {b['pin']} ({b['state']}) |")
    # droop
    L += ["", "## Droop (charge sharing) of every intact cell", "",
          "Sequence: cycle 1 evaluates with every input active (Y and the stack emptied), the inputs go back "
          f"{DATA_LAG * 1e9:g} ns before the precharge edge (no refill through the stack), cycle 2 evaluates with "
          "an off-network vector whose inputs make their legal edge in evaluate; droop = largest move of Y from "
          "its precharge rail in cycle 2's evaluate. Y drives a receiver (dp_oai21 B1 for N, dn_aoi21 B1 for P). "
          f"Half period {DROOP_HALF * 1e9:g} ns, edges {EDGE} ns 20-80. Vectors: every off state (<= 4 inputs), "
          "else every maximal off state and every prefix state. A negative droop: Y ends beyond its rail "
          "(clock and gate feedthrough).", "",
          f"Droop budget: {DROOP_BUDGET_PART:g} x the noise margin (the rest is kept for coupling, supply "
          "bounce and leakage; the Liberty setup constraint uses the same part).", "",
          "| cell | corner | worst droop (V) | vector | noise margin (V) | inside the budget |", "|---|---|---|---|---|---|"]
    for n in CELLS_N + CELLS_P:
        for k in corners:
            r = dr["intact"][(n, k)]
            m = nm[k]["N" if pol(table.get(n)).n else "P"]["margin"]
            L.append(f"| {n} | {k} | {r['droop']:.3f} | {r['vector']} | {m:.3f} | {'NO' if droop_problems(r['droop'], m) else 'yes'} |")
    L += ["", "## Damaged copies: one precharge (P: predischarge) device removed", "",
          "The extracted netlist with the device that refills one stack node removed (node named by the two "
          "inputs around it). Vectors: 'all but bottom' (every input active except the bottom one, as in the "
          "issue) and the prefix vector that joins exactly the nodes above and at the damaged one to Y.", "",
          "| cell | node | vector | corner | droop (V) | noise margin (V) | past the budget | past the margin |",
          "|---|---|---|---|---|---|---|---|"]
    for r in dr["damaged"]:
        m = nm[r["corner"]]["N" if pol(table.get(r["cell"])).n else "P"]["margin"]
        L.append(f"| {r['cell']} | {r['node']} | {r['vector']} | {r['corner']} | {r['droop']:.3f} | {m:.3f} | "
                 f"{'yes' if droop_problems(r['droop'], m) else 'no'} | {'yes' if r['droop'] > m else 'no'} |")
    L += ["", "## Leakage hold and minimum clock frequency", "",
          "Evaluate held with the network off (every maximal off state and the all-inactive state, applied in "
          "evaluate), Y precharged and driving its receiver; time until Y leaks past the noise margin (and half "
          "of it). Minimum clock frequency at a 50 % duty cycle = 1 / (2 x the shortest time). '-' : not "
          "reached within the simulated time (Y settles inside the margin: no minimum frequency from leakage).", "",
          "| cell | corner | worst vector | to NM (us) | to NM/2 (us) | simulated (us) | minimum clock |",
          "|---|---|---|---|---|---|---|"]
    for k in ("slow", "typ"):
        for n in CELLS_N + CELLS_P:
            r = hold[(n, k)]
            t1, t2 = r["times"]
            fmin = "none" if t1 is None else f"{1 / (2 * t1) / 1e3:.1f} kHz"
            L.append(f"| {n} | {k} | {r['vector']} | {_f(t1 and t1 * 1e6, 2)} | {_f(t2 and t2 * 1e6, 2)} | "
                     f"{r['stop'] * 1e6:g} | {fmin} |")
    L += ["", "## Cascades", "",
          "Two carry stages (A1 = P, A2 = carry in, B1 = G), 10 fF per carry node. Sequence 'late carry-in': "
          "P0=1, G0=0, P1=1, G1=0, CI rises 0.5 ns into evaluate. Boolean: Y1 = !c1 = 0; N -> N: "
          "Y2 = !(P1&Y1 | G1) = 1; N -> P (oai21, P1 and G1 inverted): Y2 = c2 = 1.", "",
          "| corner | N->N Y1 (V) | N->N Y2 (V) | expected Y2 | N->P Y1 (V) | N->P Y2 (V) | expected Y2 |",
          "|---|---|---|---|---|---|---|"]
    for k in corners:
        (a1, a2), (b1, b2) = casc[k]
        L.append(f"| {k} | {a1:.3f} | {a2:.3f} | 1 | {b1:.3f} | {b2:.3f} | 1 |")
    L += ["", "4-bit N,P,N,P chain (stages aoi21, oai21, aoi21, oai21; P stages take P, G inverted), SPICE at "
          "the end of each evaluate vs the Boolean carries and vs the Verilog models (views/ubmanch.v, "
          "iverilog -gspecify); 'swap' = P and G swapped on stage 2 (an aoi21).", "",
          "| vector p, g, ci | expected C1N C2 C3N CO | Verilog | " + " | ".join(f"SPICE {k} | swap {k}" for k in corners) + " |",
          "|---|---|---|" + "---|---|" * len(corners)]
    for i, v in enumerate(CHAIN_VECTORS):
        e = chains[corners[0]][0][i]["expected"]
        bits = lambda d: "".join(str(d[n]) for n in CHAIN_NETS)  # noqa: E731
        cols = [f"{bits(chains[k][0][i]['got'])} | {bits(chains[k][1][i]['got'])}" for k in corners]
        L.append(f"| {''.join(map(str, v[0]))}, {''.join(map(str, v[1]))}, {v[2]} | {bits(e)} | {bits(vlog[i])} | "
                 + " | ".join(cols) + " |")
    L += ["", "## pckbuf: skew and fanout", "",
          f"ubm_pckbuf_x1 (extracted) driven by an ideal CK edge of {EDGE} ns, CLK loaded with n N-cell clock pins "
          "and CLKB with n P-cell clock pins (largest pin capacitance of our Liberty data at that corner; no "
          "wire). Skew = CLKB 50 % minus CLK 50 % (evaluate edge: CLK rise / CLKB fall; precharge edge: CLK "
          "fall / CLKB rise).", ""]
    for k in corners:
        f = fan[k]
        L += [f"{k}: N clock pin {f['c_n'] * 1e3:.2f} fF, P clock pin {f['c_p'] * 1e3:.2f} fF.", "",
              "| n | CLK rise | CLK fall | CLKB fall | CLKB rise | skew eval | skew pre | CK->CLK | CK->CLKB |",
              "|---|---|---|---|---|---|---|---|---|"]
        for r in f["rows"]:
            L.append(f"| {r['n']} | {r['clk_rise']:.3f} | {r['clk_fall']:.3f} | {r['clkb_fall']:.3f} | "
                     f"{r['clkb_rise']:.3f} | {r['skew_eval']:.3f} | {r['skew_pre']:.3f} | {r['d_clk']:.3f} | "
                     f"{r['d_clkb']:.3f} |")
        for lim in (0.1, 0.2, 0.5):
            ok = [r["n"] for r in f["rows"] if max(r["clk_rise"], r["clk_fall"], r["clkb_fall"], r["clkb_rise"]) <= lim]
            L.append(f"- {k}: edges (20-80) <= {lim} ns up to n = {max(ok) if ok else 'none'} of the simulated n")
        L.append("")
    L += ["## 4-bit N,P,N,P carry delay", "",
          "P = 1111, G = 0000, 10 fF on each carry node, ideal clocks; CI rises 0.5 ns into evaluate; delay per "
          "bit = 50 % of one carry node to 50 % of the next (bit 0 from CI).", "",
          "| corner | bit 0 | bit 1 | bit 2 | bit 3 | CI -> CO (ns) |", "|---|---|---|---|---|---|"]
    for k in corners:
        L.append(f"| {k} | " + " | ".join(f"{x:.3f}" for x in cd[k]["per_bit"]) + f" | {cd[k]['total']:.3f} |")
    L += ["", "## Runtimes", "", f"On {procs} processes (wall clock, machine shared):", ""]
    L += [f"- {k}: {v:.0f} s" for k, v in times.items()]
    stats = core.OUT / "liberty_stats.json"
    if stats.exists():
        s = json.loads(stats.read_text())
        if "dynamic" in s:
            L.append(f"- Liberty (python -m ubmanch.liberty, all cells, both corners): {s['total']:.0f} s, of which "
                     f"dynamic cells {s['dynamic']['seconds']:.0f} s ({s['dynamic']['cpu_seconds']:.0f} CPU-s)")
    L.append(f"- this report: {time.time() - t00:.0f} s")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(L) + "\n")
    (OUT / "report.json").write_text(json.dumps(dict(
        nm={k: {x: nm[k][x] for x in ("N", "P")} for k in corners},
        intact={f"{a}|{b}": v for (a, b), v in dr["intact"].items()}, damaged=dr["damaged"],
        hold={f"{a}|{b}": v for (a, b), v in hold.items()}, cascades=casc, carry_delay=cd,
        fanout=fan), indent=1, default=str))
    return path


if __name__ == "__main__":
    print(f"[dynreport] wrote {report()}")
