"""Studies of the dynamic (NORA) cells, apart from the engine they run on (ubmanch/char/):
charge sharing (droop) of intact and damaged cells, the leakage hold time, N -> N and N -> P
cascades, the 4-bit N,P,N,P carry chain in SPICE and in Verilog (with a P/G swap), the carry
delay and the precharge clock buffer's fanout. `python -m ubmanch.dynreport` writes them to
reports/dynamic.md; tests/test_dynamic.py re-runs the gates below.

Gates: a measured noise margin (char.margin, the receiver's constant-current threshold) lies
strictly between NM_FLOOR_PART and NM_CEILING_PART of VDD; an intact cell's worst droop stays
strictly below DROOP_BUDGET_PART of the noise margin (the rest is kept for coupling, supply
bounce and leakage in evaluate; the Liberty setup constraint uses char.nora.SETUP_MARGIN_PART).

Benches: ideal complementary clocks CLK / CLKB with EDGE (20-80) edges, half period DROOP_HALF;
data edges DATA_LAG after the clock edge that opens their phase; every Y drives a receiver
(an N output the single-device input of a P cell, a P output that of an N cell), every carry
node CARRY_LOAD. Decks run through char.batch (one ngspice process per deck).
"""
import itertools
import json
import re
import subprocess
from pathlib import Path

from . import cells as table
from . import spec
from .cells import ROOT
from .char import core
from .char.batch import deck, need, pmap, run_deck
from .char.core import CORNERS, DEFAULT_CORNERS, CharError, conventions, cpus, ensure_extracted, netlist, ramp_full
from .char.logic import conducting, pol, when
from .char.margin import CELLS_N, CELLS_P, noise_margins

OUT = ROOT / "build" / "dyn"         # the studies' runs, damaged netlists and report data
DROOP_BUDGET_PART = spec.electrical("droop_budget_part")   # charge sharing may use this part of the noise
                               # margin; the rest is kept for coupling, supply bounce and leakage in evaluate
NM_FLOOR_PART = spec.electrical("noise_margin_floor_part")      # a measured noise margin lies strictly
NM_CEILING_PART = spec.electrical("noise_margin_ceiling_part")  # between these parts of VDD


class DynError(CharError):
    pass


# ---------------------------------------------------------------- gates

def noise_margin_problems(margin, vdd):
    """A measured noise margin lies strictly between NM_FLOOR_PART and NM_CEILING_PART of VDD
    (outside: the receiver bench measured something else)."""
    if NM_FLOOR_PART * vdd < margin < NM_CEILING_PART * vdd:
        return []
    return [f"noise margin {margin:.4f} V not between {NM_FLOOR_PART:g} and {NM_CEILING_PART:g} x VDD "
            f"({NM_FLOOR_PART * vdd:.4f}-{NM_CEILING_PART * vdd:.4f} V)"]


def droop_problems(droop, margin):
    """Charge sharing stays strictly inside its budget: droop < DROOP_BUDGET_PART x the noise margin."""
    if droop < DROOP_BUDGET_PART * margin:
        return []
    return [f"droop {droop:.4f} V not below {DROOP_BUDGET_PART:g} x noise margin {margin:.4f} V "
            f"({DROOP_BUDGET_PART * margin:.4f} V)"]


# ---------------------------------------------------------------- charge sharing, droop

DROOP_HALF = 4e-9          # s, half clock period of the droop and cascade benches (nor8 at slow
                           # needs ~2 ns to evaluate fully through its 8 series PMOS)
EDGE = spec.SPEC["liberty"]["index_1"][1]   # ns, 20-80 of every clock and data edge in those benches (index_1[1])
DATA_LAG = 0.2e-9          # s, data edges follow the clock edge that opens their phase by this
CARRY_LOAD = spec.electrical("carry_load_pf") * 1e-12   # F, per carry node (the study's load)


def _base(t):
    return t.split(".t")[0] if re.search(r"\.t\d+$", t) else t


def _devices(text):
    """[(line index, name, [d, g, s, b], model)] of an extracted netlist (X or M lines)."""
    out = []
    for k, l in enumerate(text.splitlines()):
        f = l.split()
        if f and f[0][0] in "XxMm" and len(f) > 5:
            out.append((k, f[0], f[1:5], f[5]))
    return out


def stack_node(name, upper, lower):
    """The extracted net between the devices gated by `upper` and `lower` (bases)."""
    text = netlist(name).read_text()
    devs = _devices(text)
    ta = {_base(t) for _, _, n, _ in devs if _base(n[1]) == upper for t in (n[0], n[2])}
    tb = {_base(t) for _, _, n, _ in devs if _base(n[1]) == lower for t in (n[0], n[2])}
    common = ta & tb - {"VDD", "VSS", "Y"}
    if len(common) != 1:
        raise DynError(f"cell {name}: no single net between the {upper} and {lower} devices ({common})")
    return common.pop()


def damaged_netlist(name, upper, lower, out_dir=OUT / "damaged"):  # upper: the output side
    """A copy of the extracted netlist without the precharge (P: predischarge) device of the
    stack node between the devices gated by `upper` and `lower`. Returns (path, node)."""
    c = table.get(name)
    node = stack_node(name, upper, lower)
    text = netlist(name).read_text()
    lines = text.splitlines()
    rail = "VDD" if pol(c).n else "VSS"
    hit = [k for k, _, n, m in _devices(text) if _base(n[1]) == c.clock
           and {_base(n[0]), _base(n[2])} == {node, rail}]
    if len(hit) != 1:
        raise DynError(f"cell {name}: expected one clocked device between {node} and {rail}, found {len(hit)}")
    removed = lines.pop(hit[0])
    out = Path(out_dir) / f"{name}_no_pre_{upper}{lower}.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(f"* DAMAGED copy of {netlist(name).name}: removed the device keeping net {node} "
                   f"(between {upper} and {lower}) at {rail}:\n* {removed}\n" + "\n".join(lines) + "\n")
    return out, node


def receiver_of(c):
    """(cell, pin, {other pin: level}) that the droop benches hang on Y: an N output drives
    a P cell's single-device input (dp_oai21 B1, A1=A2=1), a P output an N cell's (dn_aoi21 B1)."""
    if pol(c).n:
        return "ubm_dp_oai21_x1", "B1", {"A1": 1, "A2": 1}
    return "ubm_dn_aoi21_x1", "B1", {"A1": 0, "A2": 0}


def off_vectors(c):
    """Maximal non-conducting data states: no further active input can be added without
    the network conducting (the most internal nodes joined to Y)."""
    p = pol(c)
    offs = []
    for bits in itertools.product((0, 1), repeat=len(c.inputs)):
        s = dict(zip(c.inputs, bits))
        if conducting(c, s):
            continue
        if all(conducting(c, {**s, q: p.act}) for q in c.inputs if s[q] != p.act):
            offs.append(s)
    return offs


def _clocks(vdd, ramp, t_edges, n_first):
    """PWL of CLK (starts 0) and CLKB (its complement) with edges starting at t_edges."""
    pts_a, pts_b = ["0 0"], [f"0 {vdd:.6g}"]
    lvl = 0
    for t in t_edges:
        nl = 1 - lvl
        pts_a += [f"{t:.6e} {lvl * vdd:.6g}", f"{t + ramp:.6e} {nl * vdd:.6g}"]
        pts_b += [f"{t:.6e} {(1 - lvl) * vdd:.6g}", f"{t + ramp:.6e} {(1 - nl) * vdd:.6g}"]
        lvl = nl
    return " ".join(pts_a), " ".join(pts_b)


def _pwl(vdd, start, changes, ramp):
    """PWL of a logic signal starting at `start`, moving to level v at time t for (t, v)."""
    pts, lvl = [f"0 {start * vdd:.6g}"], start
    for t, v in changes:
        if v != lvl:
            pts += [f"{t:.6e} {lvl * vdd:.6g}", f"{t + ramp:.6e} {v * vdd:.6g}"]
            lvl = v
    return " ".join(pts)


def _rconn(r, rpin, rside, q):
    if q == rpin:
        return "Y"
    if q in rside:
        return "VDD" if rside[q] else "VSS"
    if q == "Y":
        return "YR"
    return q            # its clock pin (the CLK or CLKB net), VDD, VSS


def droop_bench(name, corner, vectors, net=None, folder=None, early=()):
    """Worst sequence per vector: cycle 1 evaluates with every input active (full evaluation,
    internal nodes emptied), the inputs go back (NORA: N inputs low, P high) just before the
    precharge,
    cycle 2 evaluates with `vector` (network off). Returns per vector the droop of Y from
    its precharge level (V) over cycle 2's evaluate, and the receiver output's excursion."""
    c = table.get(name)
    p = pol(c)
    cr = CORNERS[corner]
    vdd = cr.vdd
    ramp = ramp_full(EDGE, conventions())
    H = DROOP_HALF
    t1, t2, t3 = 1e-9, 1e-9 + H, 1e-9 + 2 * H
    clk, clkb = _clocks(vdd, ramp, [t1, t2, t3, t3 + H], 0)
    rc, rpin, rside = receiver_of(c)
    r = table.get(rc)
    points = []
    body = [f"Vclk CLK 0 PWL({clk})", f"Vclkb CLKB 0 PWL({clkb})"]
    meas = "min" if p.n else "max"
    rmeas = "max" if p.n else "min"
    decks = []
    for k, vec in enumerate(vectors):
        b = list(body)
        for q in c.inputs:
            # worst case: the inputs return DATA_LAG before the precharge edge (Y is already
            # evaluated, so this is harmless to its value), so no internal node is refilled
            # through the stack during precharge
            # through the stack during precharge. Inputs in `early` (active in the vector) go
            # active DATA_LAG after the precharge edge instead of in evaluate (legal too): the
            # nodes above them are then refilled in precharge and their gates do not kick Y in
            # evaluate, so a node left empty below them shares its charge unmasked.
            tv = t2 + DATA_LAG if q in early else t3 + DATA_LAG
            ch_ = [(t1 + DATA_LAG, p.act), (t2 - DATA_LAG - ramp, 1 - p.act), (tv, vec[q])]
            b.append(f"V{q} {q} 0 PWL({_pwl(vdd, 1 - p.act, ch_, ramp)})")
        b.append(f"X1 {' '.join(c.pins)} {name}")
        b.append(f"X2 {' '.join(_rconn(r, rpin, rside, q) for q in r.pins)} {rc}")
        b += [
              "CR YR 0 2f"]
        decks.append(b)
    res = []
    for k, (vec, b) in enumerate(zip(vectors, decks)):
        pt = dict(an=f"tran 2e-12 {t3 + H:.6e}",
                  post=[f"meas tran yx {meas} v(Y) from={t3:.6e} to={t3 + H:.6e}",
                        f"meas tran rx {rmeas} v(YR) from={t3:.6e} to={t3 + H:.6e}",
                        f"meas tran y1 find v(Y) at={t2 - 2e-12:.6e}"])
        text = deck(f"droop {name} {when(vec)} {corner}", corner, [net or netlist(name), netlist(rc)], b, {}, [pt])
        where = f"cell {name}, droop, vector {when(vec)}, corner {corner}"
        v = run_deck((text, Path(folder or OUT / "runs" / "droop") / f"{name}_{corner}_{k}", [where]))[0]
        need(v, ["yx", "rx", "y1"], where)
        full = (v["y1"] < 0.1 * vdd) if p.n else (v["y1"] > 0.9 * vdd)
        if not full:
            raise DynError(f"{where}: cycle 1 did not evaluate fully (Y={v['y1']:.3g} V)")
        droop = (vdd - v["yx"]) if p.n else v["yx"]
        rex = v["rx"] if p.n else vdd - v["rx"]
        res.append(dict(vector=when(vec), droop=droop, receiver_excursion=rex))
    return res


def stack_order(c):
    """Inputs of a series stack from the output end (hand CDL); the table order otherwise."""
    _, devs = table.read_cdl(c.cdl)
    nets = {}
    for _, nodes, model, _ in devs:
        if nodes[1] in c.inputs:
            nets.setdefault(nodes[1], []).append({nodes[0], nodes[2]})
    order, at = [], "Y"
    while len(order) < len(c.inputs):
        nxt = [(q, (ends - {at}).pop()) for q, ee in nets.items() for ends in ee if at in ends and q not in order]
        if len(nxt) != 1:
            return list(c.inputs)
        q, at = nxt[0]
        order.append(q)
    return order


def droop_vectors(c):
    """Off-network vectors the droop search visits: every off state of a cell with up to four
    inputs; for wider cells the maximal off states and every 'prefix' state (the inputs from
    the output end of the stack down to one node on, the rest off: that node and the ones
    above it are joined to Y, no node below them helps)."""
    p = pol(c)
    ins = stack_order(c)
    if len(ins) <= 4:
        return [dict(zip(ins, b)) for b in itertools.product((0, 1), repeat=len(ins))
                if not conducting(c, dict(zip(ins, b)))]
    out = off_vectors(c)
    for k in range(1, len(ins)):
        v = {q: (p.act if n < k else 1 - p.act) for n, q in enumerate(ins)}
        if not conducting(c, v) and v not in out:
            out.append(v)
    return out


def _droop_job(args):
    name, corner, vec, net, folder, early = args
    return droop_bench(name, corner, [vec], net, folder, early)[0]


def droop_study(corners=DEFAULT_CORNERS, names=CELLS_N + CELLS_P, procs=None, damaged=True):
    """{'intact': {(cell, corner): worst row}, 'damaged': [rows]}."""
    ensure_extracted(CELLS_N + CELLS_P)
    run = OUT / "runs" / "droop_study"
    jobs, keys = [], []
    for n in names:
        c = table.get(n)
        for corner in corners:
            for k, v in enumerate(droop_vectors(c)):
                jobs.append((n, corner, v, None, str(run / f"{n}_{corner}_{k}"), ()))
                keys.append(("intact", n, corner, None))
    dam = []
    if damaged:
        for n in ("ubm_dn_nand8_x1", "ubm_dp_nor8_x1"):
            c = table.get(n)
            ins = stack_order(c)
            p = pol(c)
            literal = {q: (p.act if q != ins[-1] else 1 - p.act) for q in ins}   # all active but the bottom
            for k in range(len(ins) - 1):
                up, lo = ins[k], ins[k + 1]
                net, node = damaged_netlist(n, up, lo)
                prefix = {q: (p.act if m <= k else 1 - p.act) for m, q in enumerate(ins)}
                for tag, v in (("all but bottom", literal), (f"{''.join(ins[:k + 1])} only", prefix)):
                    for corner in corners:
                        for early, etag in (((), "inputs rise in evaluate"),):
                            jobs.append((n, corner, v, str(net), str(run / f"dmg_{n}_{up}{lo}_{corner}_{len(jobs)}"),
                                         early))
                            keys.append(("damaged", n, corner, dict(node=f"{up}-{lo}", net=node, vector=tag,
                                                                   when=when(v))))
                            dam.append(None)
    res = pmap(_droop_job, jobs, procs or cpus())
    intact, damaged_rows = {}, []
    for (kind, n, corner, info), r in zip(keys, res):
        if kind == "intact":
            k = (n, corner)
            if k not in intact or r["droop"] > intact[k]["droop"]:
                intact[k] = r
        else:
            damaged_rows.append(dict(info, cell=n, corner=corner, **r))
    return dict(intact=intact, damaged=damaged_rows)


# ---------------------------------------------------------------- leakage hold, minimum clock

def hold_bench(name, corner, vec, levels, stop=2e-3, folder=None):
    """Evaluate held with the network off (vector `vec`, applied in evaluate): the times (s) at
    which Y, precharged, leaks past each of `levels` (V of droop from its precharge level).
    None: not reached by `stop`. Y carries the receiver as in droop_bench."""
    c = table.get(name)
    p = pol(c)
    vdd = CORNERS[corner].vdd
    ramp = ramp_full(EDGE, conventions())
    t1 = 1e-9
    clk, clkb = _clocks(vdd, ramp, [t1], 0)
    rc, rpin, rside = receiver_of(c)
    r = table.get(rc)
    b = [f"Vclk CLK 0 PWL({clk})", f"Vclkb CLKB 0 PWL({clkb})"]
    for q in c.inputs:
        b.append(f"V{q} {q} 0 PWL({_pwl(vdd, 1 - p.act, [(t1 + DATA_LAG, vec[q])], ramp)})")
    b += [f"X1 {' '.join(c.pins)} {name}", f"X2 {' '.join(_rconn(r, rpin, rside, q) for q in r.pins)} {rc}",
          "CR YR 0 2f"]
    post = []
    for k, lv in enumerate(levels):
        val = vdd - lv if p.n else lv
        post.append(f"meas tran h{k} when v(Y)={val:.6g} {'fall' if p.n else 'rise'}=1")
    post.append(f"meas tran yend find v(Y) at={stop:.6e}")
    pt = dict(an=f"tran 1e-10 {stop:.6e} 0 {stop / 2000:.4e}", post=post)
    text = deck(f"hold {name} {when(vec)} {corner}", corner, [netlist(name), netlist(rc)], b, {}, [pt])
    where = f"cell {name}, leakage hold, vector {when(vec)}, corner {corner}"
    v = run_deck((text, Path(folder or OUT / "runs" / "hold") / f"{name}_{corner}_{when(vec)}", [where]))[0]
    need(v, ["yend"], where)
    return dict(vector=when(vec), times=[v.get(f"h{k}") for k in range(len(levels))],
                yend=v["yend"], stop=stop)


def _hold_job(a):
    return hold_bench(*a)


def hold_study(corners=("slow",), nm=None, procs=None, stop=2e-3):
    """Per cell and corner: the shortest time for Y to leak past NM and NM/2 over the hold vectors
    (every maximal off state and the all-inactive state); minimum clock frequency at a 50 %
    duty cycle = 1 / (2 x that time)."""
    nm = nm or noise_margins(corners, procs)[0]
    jobs, keys = [], []
    for n in CELLS_N + CELLS_P:
        c = table.get(n)
        p = pol(c)
        m = nm[corners[0]]["N" if p.n else "P"]["margin"] if len(corners) == 1 else None
        for corner in corners:
            m = nm[corner]["N" if p.n else "P"]["margin"]
            vecs = off_vectors(c) + [{q: 1 - p.act for q in c.inputs}]
            for v in vecs:
                jobs.append((n, corner, v, [m, m / 2], stop, str(OUT / "runs" / "hold")))
                keys.append((n, corner, m))
    res = pmap(_hold_job, jobs, procs or cpus())
    out = {}
    for (n, corner, m), r in zip(keys, res):
        t = r["times"][0]
        k = (n, corner)
        rank = t if t is not None else float("inf")
        if k not in out or rank < out[k]["rank"]:
            out[k] = dict(r, rank=rank, margin=m)
    return out


# ---------------------------------------------------------------- cascades and carry chains

def _cycle_clock(vdd, ramp, ncyc, H):
    edges = []
    for k in range(ncyc):
        edges += [k * 2 * H + H, (k + 1) * 2 * H]
    return _clocks(vdd, ramp, edges, 0)


def run_circuit(corner, instances, inputs, samples, ncyc, H=DROOP_HALF, loads=None, tag="circ",
                probes=(), step=1e-12):
    """Cells `instances` [(cell, {pin: net})] on ideal complementary clocks (nets CLK, CLKB;
    cycle k precharges in [2kH, 2kH+H) and evaluates in [2kH+H, 2(k+1)H)). `inputs`: {net:
    [(time, level)]} logic changes. Returns {net: [V at the end of each evaluate]} for
    `samples`, and measures in `probes` (raw ngspice meas lines)."""
    vdd = CORNERS[corner].vdd
    ramp = ramp_full(EDGE, conventions())
    clk, clkb = _cycle_clock(vdd, ramp, ncyc, H)
    b = [f"Vclk CLK 0 PWL({clk})", f"Vclkb CLKB 0 PWL({clkb})"]
    for net, ch_ in inputs.items():
        start = ch_[0][1] if ch_ and ch_[0][0] == 0 else 0
        b.append(f"V{net} {net} 0 PWL({_pwl(vdd, start, [x for x in ch_ if x[0] > 0], ramp)})")
    cellset = []
    for k, (cell, conn) in enumerate(instances):
        cc = table.get(cell)
        b.append(f"X{k} {' '.join(conn.get(q, q) for q in cc.pins)} {cell}")
        if cell not in cellset:
            cellset.append(cell)
    for net, cap in (loads or {}).items():
        b.append(f"C_{net} {net} 0 {cap:.6e}")
    stop = ncyc * 2 * H
    post = [f"meas tran {net}_{k} find v({net}) at={(k + 1) * 2 * H - 50e-12:.6e}"
            for net in samples for k in range(ncyc)] + list(probes)
    text = deck(tag, corner, [netlist(c) for c in cellset], b, {}, [dict(an=f"tran {step:.3e} {stop:.6e}", post=post)])
    where = f"circuit {tag}, corner {corner}"
    v = run_deck((text, OUT / "runs" / "circ" / f"{tag}_{corner}", [where]))[0]
    need(v, [f"{net}_{k}" for net in samples for k in range(ncyc)], where)
    return {net: [v[f"{net}_{k}"] for k in range(ncyc)] for net in samples}, v


def carry_stage(kind, k, p, g, cin, out):
    """Stage k of the N,P,N,P chain: A1 = P, A2 = carry in, B1 = G; P stages take P and G
    active low (nets named P<k>N, G<k>N)."""
    if kind == "n":
        return ("ubm_dn_aoi21_x1", {"A1": p, "A2": cin, "B1": g, "CLK": "CLK", "Y": out})
    return ("ubm_dp_oai21_x1", {"A1": p, "A2": cin, "B1": g, "CLKB": "CLKB", "Y": out})


CHAIN_NETS = ("C1N", "C2", "C3N", "CO")


def chain4(swap_stage=None):
    """The 4-bit N,P,N,P chain; swap_stage: the N stage whose P and G are swapped (the fault)."""
    inst = []
    cin = "CI"
    for k, out in enumerate(CHAIN_NETS):
        n = k % 2 == 0
        pn, gn = (f"P{k}", f"G{k}") if n else (f"P{k}N", f"G{k}N")
        if swap_stage == k:
            pn, gn = gn, pn
        inst.append(carry_stage("n" if n else "p", k, pn, gn, cin, out))
        cin = out
    return inst


def carry(p, g, ci):
    """Boolean carries c1..c4 of bits p[k], g[k]."""
    cs, c = [], ci
    for k in range(4):
        c = g[k] | (p[k] & c)
        cs.append(c)
    return cs


def chain_inputs(vectors, H=DROOP_HALF):
    """Per cycle (p, g, ci) applied DATA_LAG into its precharge; P stages get P, G inverted."""
    nets = {}
    for cyc, (p, g, ci) in enumerate(vectors):
        t = cyc * 2 * H + DATA_LAG
        for k in range(4):
            n = k % 2 == 0
            for nm, val in ((f"P{k}", p[k]), (f"G{k}", g[k])):
                nets.setdefault(nm if n else nm + "N", []).append((t, val if n else 1 - val))
        nets.setdefault("CI", []).append((t, ci))
    return nets


CHAIN_VECTORS = [  # (p bits 0..3, g bits 0..3, ci)
    ((1, 1, 1, 1), (0, 0, 0, 0), 1),     # full propagate of a carry in
    ((1, 1, 1, 1), (0, 0, 0, 0), 0),
    ((0, 0, 1, 1), (1, 0, 0, 0), 0),     # generate at bit 0, propagate to CO
    ((0, 1, 1, 1), (0, 0, 0, 0), 0),     # bit 2: P=1, G=0, carry in 0: a P/G swap there generates
    ((0, 0, 0, 0), (0, 0, 1, 0), 0),     # bit 2 generates: a swap there kills it
    ((1, 0, 1, 0), (0, 1, 0, 1), 1),
]


def spice_chain(corner, vectors=CHAIN_VECTORS, swap_stage=None, load=CARRY_LOAD):
    """Logic of C1N, C2, C3N, CO at the end of each evaluate, SPICE, and the expected ones."""
    vdd = CORNERS[corner].vdd
    inst = chain4(swap_stage)
    got, _ = run_circuit(corner, inst, chain_inputs(vectors), CHAIN_NETS, len(vectors),
                         loads={n: load for n in CHAIN_NETS}, tag=f"chain4_swap{swap_stage}")
    rows = []
    for k, (p, g, ci) in enumerate(vectors):
        c = carry(p, g, ci)
        exp = dict(C1N=1 - c[0], C2=c[1], C3N=1 - c[2], CO=c[3])
        rows.append(dict(vector=(p, g, ci), expected=exp,
                         got={n: int(got[n][k] > vdd / 2) for n in CHAIN_NETS},
                         volts={n: got[n][k] for n in CHAIN_NETS}))
    return rows


def verilog_chain(vectors=CHAIN_VECTORS, swap_stage=None, folder=None):
    """The same chain in Icarus (-gspecify) on ubmanch/verilog.py's models: CO per vector."""
    from . import verilog
    folder = Path(folder or OUT / "runs" / "verilog")
    folder.mkdir(parents=True, exist_ok=True)
    L = ["`timescale 1ns/1ps", "module tb;", "  reg CLK; wire CLKB = ~CLK; reg CI;",
         "  reg " + ", ".join(f"P{k}, G{k}" for k in range(4)) + ";",
         "  wire " + ", ".join(f"P{k}N = ~P{k}, G{k}N = ~G{k}" for k in (1, 3)) + ";",
         "  wire " + ", ".join(CHAIN_NETS) + ";"]
    for k, (cell, conn) in enumerate(chain4(swap_stage)):
        cc = table.get(cell)
        L.append(f"  {cell} s{k} (" + ", ".join(f".{q}({conn[q]})" for q in list(cc.inputs) + [cc.clock] + ["Y"]) + ");")
    L += ["  initial begin", "    CLK = 0;"]
    for p, g, ci in vectors:
        L += [f"    CLK = 0; #1;"] + [f"    P{k} = {p[k]}; G{k} = {g[k]};" for k in range(4)]
        L += [f"    CI = {ci}; #4; CLK = 1; #4;",
              '    $display("V %b %b %b %b", C1N, C2, C3N, CO);']
    L += ["    $finish;", "  end", "endmodule", ""]
    (folder / "tb.v").write_text("\n".join(L))
    (folder / "lib.v").write_text(verilog.library())
    sim = folder / "sim"
    subprocess.run(["iverilog", "-gspecify", "-o", str(sim), str(folder / "lib.v"), str(folder / "tb.v")],
                   check=True, capture_output=True, text=True)
    out = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True, check=True).stdout
    rows = [l.split()[1:] for l in out.splitlines() if l.startswith("V ")]
    if len(rows) != len(vectors):
        raise DynError(f"verilog chain: {len(rows)} results for {len(vectors)} vectors:\n{out}")
    return [dict(zip(CHAIN_NETS, (int(x) for x in r))) for r in rows]


def cascade_two(corner, legal, late=0.5e-9):
    """Two carry stages, A1 = P, A2 = carry in, B1 = G. legal=False: N -> N (second stage an
    aoi21 taking the first's Y); legal=True: N -> P (second an oai21 with P, G inverted).
    Sequence (named 'late carry-in'): P0=1, G0=0, P1=1, G1=0; CI rises `late` into evaluate
    (a carry from upstream). Boolean: Y1 = !c1 = 0; N -> N: Y2 = !(P1&Y1 | G1) = 1;
    N -> P: Y2 = c2 = G1 | P1&c1 = 1. Returns (V(Y1), V(Y2)) at the end of evaluate."""
    H = DROOP_HALF
    inst = [carry_stage("n", 0, "P0", "G0", "CI", "Y1"),
            carry_stage("p" if legal else "n", 1, "P1N" if legal else "P1", "G1N" if legal else "G1", "Y1", "Y2")]
    inputs = {"P0": [(DATA_LAG, 1)], "G0": [(DATA_LAG, 0)], "CI": [(H + late, 1)],
              "P1": [(DATA_LAG, 1)], "G1": [(DATA_LAG, 0)], "P1N": [(DATA_LAG, 0)], "G1N": [(0, 1)]}
    got, _ = run_circuit(corner, inst, inputs, ("Y1", "Y2"), 1, loads={"Y1": CARRY_LOAD, "Y2": CARRY_LOAD},
                         tag=f"cascade_{'np' if legal else 'nn'}")
    return got["Y1"][0], got["Y2"][0]


def carry_delay(corner, late=0.5e-9, load=CARRY_LOAD):
    """4-bit N,P,N,P chain, P=1111, G=0000, 10 fF per carry node: CI rises `late` into
    evaluate; 50 % times of CI and of each carry node; per-bit delays (ns)."""
    vdd = CORNERS[corner].vdd
    H = DROOP_HALF
    inputs = chain_inputs([((1, 1, 1, 1), (0, 0, 0, 0), 0)])
    inputs["CI"] = [(H + late, 1)]
    nets = ("CI",) + CHAIN_NETS
    edges = ("rise", "fall", "rise", "fall", "rise")
    probes = [f"meas tran t_{n} when v({n})={vdd / 2:.6g} {e}=1" for n, e in zip(nets, edges)]
    probes.append(f"meas tran t_clk when v(CLK)={vdd / 2:.6g} rise=1")
    _, v = run_circuit(corner, chain4(), inputs, CHAIN_NETS, 1, loads={n: load for n in CHAIN_NETS},
                       tag="carry_delay", probes=probes)
    need(v, [f"t_{n}" for n in nets], f"carry delay, corner {corner}")
    ts = [v[f"t_{n}"] for n in nets]
    return dict(per_bit=[(b - a) * 1e9 for a, b in zip(ts, ts[1:])], total=(ts[-1] - ts[0]) * 1e9)


def pckbuf_fanout(corner, counts=(1, 2, 4, 8, 16, 32, 64), ck_slew=EDGE):
    """pckbuf driving n N-cell clock pins on CLK and n P-cell clock pins on CLKB (the largest
    pin caps of our Liberty data at that corner): 20-80 edges and CLK/CLKB skew (ns)."""
    conv = conventions()
    vdd = CORNERS[corner].vdd
    def pincap(n, pin):
        d = json.loads((core.OUT / f"{n}_{corner}.json").read_text())["pins"][pin]
        return max(d["cap_rise"], d["cap_fall"])
    c_n = max(pincap(n, "CLK") for n in CELLS_N)
    c_p = max(pincap(n, "CLKB") for n in CELLS_P)
    ramp = ramp_full(ck_slew, conv)
    lo, hi, mid = conv["slew_lo"] * vdd, conv["slew_hi"] * vdd, vdd / 2
    # 15 ns halves: 64 loads at the slow corner need ~5 ns to pass 80 %
    body = [f"VCK CK 0 PWL(0 0 1n 0 {{1n+{ramp:.6e}}} {vdd:.6g} 16n {vdd:.6g} {{16n+{ramp:.6e}}} 0)",
            "X1 CK CLK CLKB VDD VSS ubm_pckbuf_x1", "CA CLK 0 {ca}", "CB CLKB 0 {cb}"]
    points = []
    for n in counts:
        post = []
        for o, e1, e2 in (("CLK", "rise", "fall"), ("CLKB", "fall", "rise")):
            for h, e in ((1, e1), (2, e2)):
                a, b = (lo, hi) if e == "rise" else (hi, lo)
                post += [f"meas tran s_{o}{h} trig v({o}) val={a:.6g} {e}=1 targ v({o}) val={b:.6g} {e}=1",
                         f"meas tran t_{o}{h} when v({o})={mid:.6g} {e}=1"]
        post += [f"meas tran t_CK{h} when v(CK)={mid:.6g} {e}=1" for h, e in ((1, "rise"), (2, "fall"))]
        points.append(dict(alter=dict(ca=n * c_n * 1e-12, cb=n * c_p * 1e-12), an="tran 2e-12 31n", post=post))
    text = deck(f"pckbuf fanout {corner}", corner, [netlist("ubm_pckbuf_x1")], body, dict(ca=1e-15, cb=1e-15), points)
    where = [f"cell ubm_pckbuf_x1, fanout {n}, corner {corner}" for n in counts]
    vals = run_deck((text, OUT / "runs" / f"fanout_{corner}", where))
    rows = []
    for n, v, w in zip(counts, vals, where):
        need(v, [f"{x}_{o}{h}" for x in "st" for o in ("CLK", "CLKB") for h in (1, 2)], w)
        rows.append(dict(n=n, c_clk=n * c_n, c_clkb=n * c_p,
                         clk_rise=v["s_CLK1"] * 1e9, clk_fall=v["s_CLK2"] * 1e9,
                         clkb_fall=v["s_CLKB1"] * 1e9, clkb_rise=v["s_CLKB2"] * 1e9,
                         skew_eval=(v["t_CLKB1"] - v["t_CLK1"]) * 1e9,      # CLK rise vs CLKB fall
                         skew_pre=(v["t_CLKB2"] - v["t_CLK2"]) * 1e9,
                         d_clk=(v["t_CLK1"] - v["t_CK1"]) * 1e9, d_clkb=(v["t_CLKB1"] - v["t_CK1"]) * 1e9))
    return dict(c_n=c_n, c_p=c_p, rows=rows)


