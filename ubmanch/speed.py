"""Dynamic carry speed study (schematic level): what a 16-bit CMOS dynamic carry chain
needs to approach the 50 ps/bit target, against the kit's static chains.

    python -m ubmanch.speed               every option, typ and slow -> build/speed/results.json
    python -m ubmanch.speed nora_x4 kit_1 only those options (merged into results.json)
    python -m ubmanch.speed --table       the markdown table of reports/dyn_speed.md

Benches only: hand-written SPICE of the cells (kit sg13_lv_nmos/pmos, junction
geometry ad/as/pd/ps written the way the kit's own netlists write it, no wiring),
ngspice through char.batch.deck/run_deck, the corners of char.core, the load,
slew, step and precharge tolerance of carrylen.py. No layout, no extraction: the
numbers are a lower bound for the drawn cells (reports/dyn_speed.md compares the x1
schematic with the extracted x1 chain of reports/carry_length.md).

Options (OPTIONS below):
- nora_<k>:    the NORA chain of ubm_dn_aoi21 / ubm_dp_oai21 (same topology as
               cdl/ubm_dn_aoi21_x1.cdl, cdl/ubm_dp_oai21_x1.cdl), every width x k;
  _fl:         carry branch footless (N) / headless (P) on stages 1..n-1: A2 (carry)
               device to the rail, the G branch keeps the clocked foot / head;
  _p<r>:       P-stage devices r x wider again (PMOS evaluate);
- domino_<k>:  N stage (dn_aoi21 x k) + static inverter per bit; the 10 fF hang on
               the inverter output (the carry), the dynamic node is internal;
- manch_<k>_g<m>: Manchester pass-transistor chain: carry_bar nodes precharged high,
               NMOS pass devices gated by P, G pull-downs on a clocked foot; groups of m
               bits, the first bit of a group is a dn_aoi21 whose carry input is the
               previous group's inverted last node (static inverter); 10 fF on every
               carry_bar node;
- kit_*:       the kit's static chains from sg13g2_stdcell.spice (schematic).

Measurements (50 % to 50 %, per bit = delay / bits):
- dynamic: d_clk (c0 held at its evaluate level, CLK rises: CLK 50 % -> last carry
  50 %), d_ci (already in evaluate, c0 rises: c0 -> last carry), precharge (CLK falls:
  CLK 50 % -> every carry node within PRE_TOL of its rail), energy per cycle = VDD
  energy over evaluate + precharge + clock energy (VDD x the charge the CLK and CLKB
  sources deliver on their rising edges, i.e. what a clock driver draws from its
  supply);
- kit: c0 rise and fall, delay = the larger; energy per operation as carrylen.py.
Area proxy: total device width (um) per bit, clocked devices counted in it and also
shown apart.
"""
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field

from . import carrylen as cl
from . import kit
from .char import batch, core
from .cells import ROOT

OUT = ROOT / "build" / "speed"
KIT_SPICE = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BITS = (8, 16)               # 16 is the figure asked for; 8 gives the slope
PROCS = 2                    # the brief: at most 2 ngspice processes
FINGER = {"n": 0.74, "p": 1.12}   # um, widest single finger of a template device row
L_MIN = 0.13                 # um
STRIP_OUT, STRIP_IN = 0.34, 0.38  # um, outer / shared diffusion length (kit netlists)

# x1 widths (um) from cdl/ubm_dn_aoi21_x1.cdl and cdl/ubm_dp_oai21_x1.cdl
N_X1 = dict(wn=0.74, wf=0.74, wpy=0.56, wpx=0.30)
P_X1 = dict(wp=1.12, wh=1.12, wny=0.37, wnx=0.30)
INV_X1 = dict(wn=0.74, wp=1.12)


# ---------------------------------------------------------------- devices

_NF = {"scale": 1}           # finger-count multiplier of the option being built (make(): _nf<m>)


def fingers(kind, w):
    return max(1, math.ceil(w / FINGER[kind] - 1e-9)) * _NF["scale"]


def mos(name, d, g, s, kind, w, ng=None):
    """One kit device line, junction geometry as the kit's netlists write it: ng+1
    diffusion strips, outer ones STRIP_OUT long, shared ones STRIP_IN; drain on the odd
    strips (an even finger count gives the drain the inner strips only)."""
    ng = ng or fingers(kind, w)
    wf = w / ng
    strips = [STRIP_OUT] + [STRIP_IN] * (ng - 1) + [STRIP_OUT]
    src = [x for i, x in enumerate(strips) if i % 2 == 0]
    drn = [x for i, x in enumerate(strips) if i % 2 == 1]
    ad, as_ = sum(drn) * wf, sum(src) * wf
    pd, ps = sum(2 * (x + wf) for x in drn), sum(2 * (x + wf) for x in src)
    b = "VSS" if kind == "n" else "VDD"
    return (f"X{name} {d} {g} {s} {b} sg13_lv_{'nmos' if kind == 'n' else 'pmos'} w={w:.3f}u "
            f"l={L_MIN:.2f}u ng={ng} ad={ad:.4g}p as={as_:.4g}p pd={pd:.4g}u ps={ps:.4g}u m=1")


def _um(x):
    """'740.00n', '1.12u', '1.000u', '5e-07' -> um"""
    m = re.fullmatch(r"([-+0-9.eE]+)([unp]?)", x.strip().lower())
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, "": 1e6}[m.group(2)]
    return float(m.group(1)) * scale


def width_of(lines):
    """(total W, clocked W) in um of device lines."""
    tot = clk = 0.0
    for l in lines:
        f = l.split()
        if f and f[0][0] in "Xx" and len(f) > 5 and f[5].startswith("sg13_lv"):
            w = _um(next(x[2:] for x in f if x.lower().startswith("w=")))
            tot += w
            if f[2] in ("CLK", "CLKB"):
                clk += w
    return tot, clk


# ---------------------------------------------------------------- cells (schematic)

def dn_aoi21(name, k=1.0, footless=False, **over):
    """ubm_dn_aoi21 topology: Y = !(A1&A2 | B1) precharged high. footless: the A2
    (carry) device goes to VSS, only the B1 (G) branch keeps the foot."""
    w = {a: v * k for a, v in N_X1.items()}
    w.update(over)
    body = [mos("PY", "Y", "CLK", "VDD", "p", w["wpy"]), mos("PX", "x", "CLK", "VDD", "p", w["wpx"]),
            mos("N1", "Y", "A1", "x", "n", w["wn"]),
            mos("N2", "x", "A2", "VSS" if footless else "f", "n", w["wn"]),
            mos("N3", "Y", "B1", "f", "n", w["wn"]),
            mos("NF", "f", "CLK", "VSS", "n", w["wf"] / 2 if footless else w["wf"])]
    return name, "A1 A2 B1 CLK Y VDD VSS", body


def dp_oai21(name, k=1.0, headless=False, **over):
    """ubm_dp_oai21 topology: Y = (A1|A2)&B1 evaluated high, predischarged low.
    headless: the A2 (carry) device's source on VDD, only the B1 (G) branch keeps the head."""
    w = {a: v * k for a, v in P_X1.items()}
    w.update(over)
    if headless:      # the carry device moves to the rail: VDD -A2- x -A1- Y (A1 = !P is on
        # for a propagate, so A1 on the rail would hold x against its predischarge device)
        stack = [mos("P2", "VDD", "A2", "x", "p", w["wp"]), mos("P1", "x", "A1", "Y", "p", w["wp"])]
    else:
        stack = [mos("P1", "h", "A1", "x", "p", w["wp"]), mos("P2", "x", "A2", "Y", "p", w["wp"])]
    body = [mos("NY", "Y", "CLKB", "VSS", "n", w["wny"]), mos("NX", "x", "CLKB", "VSS", "n", w["wnx"])] + stack + [
            mos("P3", "h", "B1", "Y", "p", w["wp"]),
            mos("PH", "h", "CLKB", "VDD", "p", w["wh"] / 2 if headless else w["wh"])]
    return name, "A1 A2 B1 CLKB Y VDD VSS", body


def inv(name, k=1.0):
    return name, "A Y VDD VSS", [mos("N", "Y", "A", "VSS", "n", INV_X1["wn"] * k),
                                 mos("P", "Y", "A", "VDD", "p", INV_X1["wp"] * k)]


def subckt(cell):
    name, ports, body = cell
    return [f".subckt {name} {ports}"] + body + [".ends"]


# ---------------------------------------------------------------- chains

@dataclass
class Chain:
    """defs: subckt lines; inst: instance lines (c0 .. carry nodes); nodes: [(net, eval
    edge, precharge level)] of the loaded carry nodes, the last one is measured; c0_on:
    the c0 level that makes the first stage evaluate (dynamic d_clk bench)."""
    name: str
    dynamic: bool
    defs: list
    inst: list
    nodes: list
    c0_on: int = 1
    includes: list = field(default_factory=list)
    width: float = 0.0
    width_clk: float = 0.0


def _cell_width(defs):
    out, cur = {}, None
    for l in defs:
        if l.startswith(".subckt"):
            cur, out[l.split()[1]] = l.split()[1], []
        elif l.startswith(".ends"):
            cur = None
        elif cur:
            out[cur].append(l)
    return {c: width_of(b) for c, b in out.items()}


def _widths(chain, cellw):
    tot = clk = 0.0
    for l in chain.inst:
        f = l.split()
        t, c = cellw[f[-1]]
        tot += t
        # a cell's clocked width counts when its CLK/CLKB port is on the clock nets
        clk += c
    chain.width, chain.width_clk = tot, clk
    return chain


def nora(n, k=1.0, footless=False, pr=1.0, lean=0):
    """lean=m: precharge / predischarge devices of the output at x(k/m), of the inner node at x1
    (less self-load on the carry node, slower precharge)."""
    tag = f"nora_x{k:g}" + ("_fl" if footless else "") + (f"_p{pr:g}" if pr != 1 else "") \
        + (f"_lp{lean}" if lean else "")
    nl = dict(wpy=N_X1["wpy"] * k / lean, wpx=N_X1["wpx"]) if lean else {}
    pl = dict(wny=P_X1["wny"] * k * pr / lean, wnx=P_X1["wnx"]) if lean else {}
    cells = [dn_aoi21("sn0", k, **nl), dp_oai21("sp0", k * pr, **pl)]
    if footless:
        cells += [dn_aoi21("snf", k, footless=True, **nl), dp_oai21("spf", k * pr, headless=True, **pl)]
    defs = sum((subckt(c) for c in cells), [])
    inst, nodes = [], []
    for i in range(n):
        fl = "f" if footless and i > 0 else "0"
        if i % 2 == 0:
            inst.append(f"Xs{i} VDD c{i} VSS CLK c{i + 1} VDD VSS sn{fl}")
            nodes.append((f"c{i + 1}", "fall", 1))
        else:
            inst.append(f"Xs{i} VSS c{i} VDD CLKB c{i + 1} VDD VSS sp{fl}")
            nodes.append((f"c{i + 1}", "rise", 0))
    return _widths(Chain(tag, True, defs, inst, nodes), _cell_width(defs))


def domino(n, k=1.0, ki=None, footless=False):
    """footless: stages 1..n-1 (their carry input is an inverter of a precharged-high node)."""
    ki = ki or k
    tag = f"domino_x{k:g}" + (f"_i{ki:g}" if ki != k else "") + ("_fl" if footless else "")
    defs = subckt(dn_aoi21("sn0", k)) + subckt(dn_aoi21("snf", k, footless=True)) + subckt(inv("si", ki))
    inst, nodes = [], []
    for i in range(n):
        st = "snf" if footless and i else "sn0"
        inst += [f"Xs{i} VDD c{i} VSS CLK d{i + 1} VDD VSS {st}", f"Xi{i} d{i + 1} c{i + 1} VDD VSS si"]
        nodes.append((f"c{i + 1}", "rise", 0))
    return _widths(Chain(tag, True, defs, inst, nodes), _cell_width(defs))


def manchester(n, k=1.0, group=4, kpass=None, ki=None):
    """carry_bar nodes b1..bn (precharged high); bit j of a group (j > 0):
    b[j-1] -P- b[j] (pass NMOS kpass x 0.74), b[j] -G- f -CLK- VSS, b[j] -CLK- VDD."""
    kpass = kpass or k
    ki = ki or k
    tag = f"manch_x{k:g}_g{group}" + (f"_pass{kpass:g}" if kpass != k else "")
    w = {a: v * k for a, v in N_X1.items()}
    pb = [mos("PY", "Y", "CLK", "VDD", "p", w["wpy"]), mos("NP", "Y", "P", "Yin", "n", N_X1["wn"] * kpass),
          mos("NG", "Y", "G", "f", "n", w["wn"]), mos("NF", "f", "CLK", "VSS", "n", w["wf"])]
    defs = subckt(dn_aoi21("sn0", k)) + subckt(dn_aoi21("snf", k, footless=True)) + subckt(inv("si", ki)) \
        + subckt(("spass", "Yin P G CLK Y VDD VSS", pb))
    inst, nodes = [], []
    cin = "c0"
    for i in range(n):
        j = i % group
        if j == 0:
            # footless carry branch from group 1 on: its carry input is an inverter of a
            # precharged-high node, low during precharge
            inst.append(f"Xs{i} VDD {cin} VSS CLK b{i + 1} VDD VSS {'snf' if i else 'sn0'}")
        else:
            inst.append(f"Xs{i} b{i} VDD VSS CLK b{i + 1} VDD VSS spass")
        nodes.append((f"b{i + 1}", "fall", 1))
        if j == group - 1:                # the last group's inverter is the chain's carry out
            cin = f"g{i + 1}"
            inst.append(f"Xi{i} b{i + 1} {cin} VDD VSS si")
    return _widths(Chain(tag, True, defs, inst, nodes), _cell_width(defs))


KIT = {"kit_1": ("sg13g2_a21oi_1", "sg13g2_o21ai_1"),
       "kit_2": ("sg13g2_a21oi_2", "sg13g2_o21ai_1"),     # the kit has no o21ai_2
       "kit_a21o_1": ("sg13g2_a21o_1",), "kit_a21o_2": ("sg13g2_a21o_2",)}


def kit_subckts():
    """{name: lines} of the kit's schematic netlist."""
    out, cur = {}, None
    for l in kit.kit_file(KIT_SPICE).read_text().splitlines():
        low = l.lower()
        if low.startswith(".subckt"):
            cur = l.split()[1]
            out[cur] = [l]
        elif cur:
            out[cur].append(l)
            if low.startswith(".ends"):
                cur = None
    return out


def kit_chain(n, tag):
    cells = KIT[tag]
    subs = kit_subckts()
    defs = sum((subs[c] for c in cells), [])
    inst, nodes = [], []
    for i in range(n):
        c = cells[i % len(cells)]
        if len(cells) == 1:               # non-inverting a21o: X = A1&A2 | B1
            a1, b1 = "VDD", "VSS"
        else:
            a1, b1 = ("VDD", "VSS") if i % 2 == 0 else ("VSS", "VDD")
        inst.append(f"Xs{i} c{i + 1} {a1} c{i} {b1} VDD VSS {c}")
        nodes.append((f"c{i + 1}", "rise", None))
    return _widths(Chain(tag, False, defs, inst, nodes), _cell_width(defs))


EXT_X8 = {"N": "ubm_dn_aoi21f_x8", "P": "ubm_dp_oai21f_x8"}


def nora_extracted(n):
    """ext_x8_fl: the drawn x8 footless pair, Magic-extracted (C + R, char.core.ensure_extracted),
    on stages 1..n-1; stage 0 is the schematic footed x8 lp2 N stage of nora_x8_fl_lp2 (its
    c0 is held high in the clock bench, so it needs its foot; no footed x8 cell is drawn).
    Width columns come from the hand CDL of the drawn cells (the extracted device lines
    carry Magic's node names)."""
    from . import cells as table
    paths = core.ensure_extracted(EXT_X8.values())
    s0 = dn_aoi21("sn0", 8, wpy=N_X1["wpy"] * 8 / 2, wpx=N_X1["wpx"])
    defs = subckt(s0)
    for name, path in paths.items():
        defs += [l for l in path.read_text().splitlines() if l.strip() and not l.startswith("*")]
    inst, nodes = [], []
    cellw = {"sn0": width_of(s0[2])}
    for name in EXT_X8.values():
        tot = clk = 0.0
        c = table.get(name)
        for _, nodes_, model, params in table.read_cdl(c.cdl)[1]:
            w = table._um(next(v for k, v in params.items() if k.lower() == "w"))
            tot += w
            clk += w if nodes_[1] == c.clock else 0.0
        cellw[name] = (tot, clk)
    for i in range(n):
        if i % 2 == 0:
            cell = "sn0" if i == 0 else EXT_X8["N"]
            inst.append(f"Xs{i} VDD c{i} VSS CLK c{i + 1} VDD VSS {cell}")
            nodes.append((f"c{i + 1}", "fall", 1))
        else:
            inst.append(f"Xs{i} VSS c{i} VDD CLKB c{i + 1} VDD VSS {EXT_X8['P']}")
            nodes.append((f"c{i + 1}", "rise", 0))
    return _widths(Chain("ext_x8_fl", True, defs, inst, nodes), cellw)


def make(option, n):
    """Chain of an option name (see OPTIONS)."""
    if option.startswith("kit_"):
        return kit_chain(n, option)
    if option == "ext_x8_fl":
        return nora_extracted(n)
    f = option.split("_")
    _NF["scale"] = next((int(x[2:]) for x in f if x.startswith("nf")), 1)
    f = [x for x in f if not x.startswith("nf")]
    k = float(f[1][1:])
    mod = {x[:1]: x for x in f[2:]}
    if f[0] == "nora":
        pr = float(mod["p"][1:]) if "p" in mod else 1.0
        return nora(n, k, footless="fl" in f, pr=pr,
                    lean=next((int(x[2:]) for x in f if x.startswith("lp")), 0))
    if f[0] == "domino":
        return domino(n, k, ki=float(mod["i"][1:]) if "i" in mod else None, footless="fl" in f)
    if f[0] == "manch":
        return manchester(n, k, group=int(mod["g"][1:]),
                          kpass=float(f[-1][4:]) if f[-1].startswith("pass") else None)
    raise ValueError(option)


OPTIONS = ["kit_1", "kit_2", "kit_a21o_1", "kit_a21o_2",
           "nora_x1", "nora_x2", "nora_x4", "nora_x8",
           "nora_x4_fl", "nora_x4_p2", "nora_x4_fl_p2",
           "nora_x6_fl", "nora_x8_fl", "nora_x16_fl", "nora_x8_fl_p1.5", "nora_x8_fl_nf2", "nora_x8_fl_lp4", "nora_x16_fl_lp4", "nora_x8_fl_lp2", "nora_x6_fl_lp2", "nora_x12_fl_lp2", "nora_x16_fl_lp2", "domino_x1", "domino_x4", "domino_x4_i8", "domino_x4_fl",
           "manch_x2_g4", "manch_x4_g4", "manch_x4_g2", "manch_x4_g4_pass8", "manch_x8_g2"]


# ---------------------------------------------------------------- benches

def _window(n, corner, scale):
    return (0.4e-9 + n * 0.2e-9) * (cl.SLOW_FACTOR if corner == "slow" else 1.0) * scale


def bench(chain, n, corner, kind, scale=1.0, tstep=cl.TSTEP):
    v = core.CORNERS[corner].vdd
    r = cl.IN_SLEW / 0.6
    w = _window(n, corner, scale)
    mid = f"{v / 2:.6g}"
    body = list(chain.inst)
    body += [f"Cc{i} {net} 0 {cl.CARRY_LOAD:.4e}" for i, (net, _, _) in enumerate(chain.nodes)]
    last, edge, _ = chain.nodes[-1]
    t0 = 0.2e-9
    post = []
    if kind == "edge":
        t1, t2 = t0, t0 + w
        stop = t2 + w
        body.append(f"Vc0 c0 0 PWL(0 0 {t1:.6e} 0 {t1 + r:.6e} {v} {t2:.6e} {v} {t2 + r:.6e} 0)")
        post += cl.edge_meas(last, mid, t1, t2, stop)
    else:
        on = v if chain.c0_on else 0
        t1 = t0
        if kind == "clk":
            t2 = t1 + w
            stop = t2 + 0.6 * w + 0.5e-9
            body.append(f"Vc0 c0 0 {on}")
        else:                             # ci: c0 changes 0.3 ns into evaluate
            tc = t1 + r + 0.3e-9
            t2 = tc + w
            stop = t2 + 1e-12
            body.append(f"Vc0 c0 0 PWL(0 {v - on} {tc:.6e} {v - on} {tc + r:.6e} {on})")
        body.append(f"Vclk CLK 0 PWL(0 0 {t1:.6e} 0 {t1 + r:.6e} {v} {t2:.6e} {v} {t2 + r:.6e} 0)")
        body.append(f"Vclkb CLKB 0 PWL(0 {v} {t1:.6e} {v} {t1 + r:.6e} 0 {t2:.6e} 0 {t2 + r:.6e} {v})")
        if kind == "clk":
            post += [f"meas tran d_clk trig v(CLK) val={mid} rise=1 targ v({last}) val={mid} {edge}=1",
                     f"meas tran tpre0 when v(CLK)={mid} fall=1",
                     f"meas tran q1 integ i(vvdd) from={t1:.6e} to={stop:.6e}",
                     f"meas tran qck integ i(vclk) from={t1 - 10e-12:.6e} to={t1 + r + 0.2e-9:.6e}",
                     f"meas tran qckb integ i(vclkb) from={t2 - 10e-12:.6e} to={t2 + r + 0.2e-9:.6e}",
                     f"meas tran y1 find v({last}) at={t2 - 1e-12:.6e}",
                     f"meas tran y2 find v({last}) at={stop - 1e-12:.6e}"]
            for i, (net, _, pre) in enumerate(chain.nodes):
                lvl, e = ((1 - cl.PRE_TOL) * v, "rise") if pre else (cl.PRE_TOL * v, "fall")
                post.append(f"meas tran p{i} when v({net})={lvl:.6g} {e}=1 td={t2:.6e}")
        else:
            post += [f"meas tran d_ci trig v(c0) val={mid} {'rise' if chain.c0_on else 'fall'}=1 "
                     f"targ v({last}) val={mid} {edge}=1",
                     f"meas tran y0 find v({last}) at={tc:.6e}",
                     f"meas tran y2 find v({last}) at={stop - 2e-12:.6e}"]
    incs = []
    pt = dict(an=f"tran {tstep / 2:.3e} {stop:.6e} 0 {tstep:.3e}", post=post)
    text = batch.deck(f"speed {chain.name} {n} bits {corner} {kind}", corner, incs,
                   chain.defs + body, {}, [pt])
    return text, dict(t1=t1, t2=t2, stop=stop, r=r)


def _settled(kind, chain, vals, v):
    last_edge = chain.nodes[-1][1]
    hi, lo = (1 - core.SETTLED) * v, core.SETTLED * v
    ev_ok = (lambda y: y > hi) if last_edge == "rise" else (lambda y: y < lo)
    pre_ok = (lambda y: y < lo) if last_edge == "rise" else (lambda y: y > hi)
    if kind == "edge":
        return all(k in vals for k in ("d_rise", "d_fall", "y1", "y2")) and vals["y1"] > hi and vals["y2"] < lo
    if kind == "clk":
        return all(k in vals for k in ["d_clk", "tpre0", "y1", "y2"] + [f"p{i}" for i in range(len(chain.nodes))]) \
            and ev_ok(vals["y1"]) and pre_ok(vals["y2"])
    return "d_ci" in vals and pre_ok(vals["y0"]) and ev_ok(vals["y2"])


def job(args):
    option, n, corner, kind = args
    chain = make(option, n)
    v = core.CORNERS[corner].vdd
    where = f"speed {option} {n} bits {corner} {kind}"
    for attempt in range(3):
        text, meta = bench(chain, n, corner, kind, 2.0 ** attempt)
        vals = batch.run_deck((text, OUT / "runs" / f"{option}_{n}_{corner}_{kind}_{attempt}", where))[0]
        if _settled(kind, chain, vals, v):
            break
    else:
        batch.need(vals, ["__settled__"], where)
    if kind == "edge":
        r = dict(delay=max(vals["d_rise"], vals["d_fall"]), delay_rise=vals["d_rise"],
                 delay_fall=vals["d_fall"], energy=-v * (vals["q1"] + vals["q2"]) / 2)
    elif kind == "clk":
        pre = max(vals[f"p{i}"] for i in range(len(chain.nodes))) - vals["tpre0"]
        eck = v * (-vals["qck"] - vals["qckb"])
        r = dict(delay_clk=vals["d_clk"], precharge=pre, energy=-v * vals["q1"] + eck, energy_clk=eck)
    else:
        r = dict(delay_ci=vals["d_ci"])
    r["window"] = attempt
    return (option, n, corner), r, dict(width=chain.width, width_clk=chain.width_clk)


def simulate(options=OPTIONS, bits=BITS, corners=cl.CORNER_NAMES, procs=PROCS):
    jobs = [(o, n, c, k) for o in options for n in bits for c in corners
            for k in (("edge",) if o.startswith("kit_") else ("clk", "ci"))]
    data = {}
    for key, r, w in batch.pmap(job, jobs, procs):
        d = data.setdefault(key, dict(w))
        d.update(r)
    for d in data.values():
        if "delay_clk" in d:
            d["delay"] = max(d["delay_clk"], d["delay_ci"])
            d["cycle"] = d["delay_clk"] + d["precharge"]
    return data


def table(data, n=16, kit_ref=None):
    """Markdown rows at n bits: ps/bit typ and slow, ratio vs the fastest kit chain at each corner,
    slope 8 -> 16 bits, precharge, min cycle, energy and width per bit."""
    opts = list(dict.fromkeys(k[0] for k in data))
    best = {c: min(data[(o, n, c)]["delay"] for o in opts if o.startswith("kit_") and (o, n, c) in data)
            for c in cl.CORNER_NAMES if any(o.startswith("kit_") and (o, n, c) in data for o in opts)}
    L = ["| option | ps/bit typ | ps/bit slow | x vs best kit typ / slow | slope 8->16 typ ps/bit | "
         "d_clk / d_ci typ ps | precharge typ / slow ps | min cycle typ ps | energy typ pJ/cycle (clock) | "
         "W um/bit (clocked) |", "|---|---|---|---|---|---|---|---|---|---|"]
    for o in opts:
        t, s = data.get((o, n, "typ")), data.get((o, n, "slow"))
        if not t or not s:
            continue
        t8 = data.get((o, 8, "typ"))
        pb = lambda d: d["delay"] * 1e12 / n  # noqa: E731
        dyn = "delay_clk" in t
        L.append(f"| {o} | {pb(t):.1f} | {pb(s):.1f} | "
                 f"{best['typ'] / t['delay']:.2f} / {best['slow'] / s['delay']:.2f} | "
                 + (f"{(t['delay'] - t8['delay']) * 1e12 / (n - 8):.1f}" if t8 else "-") + " | "
                 + (f"{t['delay_clk']*1e12:.0f} / {t['delay_ci']*1e12:.0f} | {t['precharge']*1e12:.0f} / "
                    f"{s['precharge']*1e12:.0f} | {(t['delay_clk'] + t['precharge'])*1e12:.0f} | "
                    f"{t['energy']*1e12:.3f} ({t['energy_clk']*1e12:.3f}) | "
                    if dyn else f"- | - | - | {t['energy']*1e12:.3f} (-) | ")
                 + f"{t['width']/n:.2f} ({t['width_clk']/n:.2f}) |")
    return "\n".join(L)


def load(path=None):
    p = path or OUT / "results.json"
    raw = json.loads(p.read_text())
    return {(k.split("|")[0], int(k.split("|")[1]), k.split("|")[2]): v for k, v in raw.items()}


def main(argv):
    if argv[:1] == ["--table"]:           # the table of reports/dyn_speed.md from build/speed/results.json
        print(table(load()))
        return
    options = argv or OPTIONS
    t0 = time.time()
    data = simulate(options)
    OUT.mkdir(parents=True, exist_ok=True)
    p = OUT / "results.json"
    old = json.loads(p.read_text()) if p.exists() else {}
    old.update({"|".join(map(str, k)): v for k, v in data.items()})
    p.write_text(json.dumps(old, indent=1))
    for k in sorted(data):
        d = data[k]
        n = k[1]
        print(f"[speed] {k[0]:22s} {n:3d} {k[2]:5s} {d['delay']*1e12/n:7.2f} ps/bit "
              + (f"clk {d['delay_clk']*1e12:7.1f} ci {d['delay_ci']*1e12:7.1f} pre {d['precharge']*1e12:6.1f} "
                 if 'delay_clk' in d else "")
              + f"E {d['energy']*1e12:.4f} pJ W {d['width']/n:.2f} um/bit", flush=True)
    print(f"[speed] {len(data)} points, {time.time() - t0:.0f} s")


if __name__ == "__main__":
    main(sys.argv[1:])
