"""BiCMOS dynamic cells (issue #7) at schematic level: the hand CDL simulated in ngspice.

The schematic is the hand CDL (cdl/ubm_bn_aoi21_x1.cdl, cdl/ubm_bp_oai21_x1.cdl):
M lines with the kit's sg13_lv_nmos/pmos and Q lines with npn13G2 in the form
the kit's LVS reader takes (Q c b e sub npn13G2 le= we= m=, as the kit's xschem
symbol writes its lvs_format). For ngspice each line becomes an X line of the
kit's subcircuit (npn13G2 c b e bn, Nx = m) and the cell body is flattened into
the bench, so every inner node (HBT bases) can be read.

One bench per cell and corner runs every input state through a precharge /
evaluate cycle, then one data-driven evaluate (B1 moving in its legal
direction while the clock is in evaluate). Wide cells (nand8/nor8: 256 states)
run instead all inputs off, every single-input-off vector, all on (a full
discharge: the inputs go back before the precharge edge, so the stack nodes are
refilled only by their own precharge devices), then the charge-sharing worst
case (every input on but the one at the clocked end of the stack), then the
data-driven evaluate (that input arriving last). From the waveforms:

  VOH / VOL    Y at the end of every phase in which Y is logically high / low
  swing        VOH - VOL  (the rails are 0 and VDD)
  t90          clock (or data) edge at 50 % to Y within 10 % of the rail it goes to,
               i.e. 90 % of the full VDD swing, worst over all transitions of a kind
  tpd          edge at 50 % to Y at 50 %, worst over the transitions of a kind
  HBT          max VCE, max VBE and most negative VBE of every npn over the whole run
  droop        wide cells: in the charge-sharing cycle's evaluate, how far Y (droop_y) and the
               stack's own node (droop_node: z, ub) get from their precharge rail

Corners: typ = mos_tt + hbt_typ, 1.2 V, 25 C; slow = mos_ss + hbt_wcs, 1.08 V, 125 C.

    python -m ubmanch.bicmos [cells]         # table of figures, BiCMOS cells against dn/dp
    python -m ubmanch.bicmos ubm_carry4_bi [ubm_carry4_dyn]   # a slice's ripple bench (CI -> CO)
"""
import os
import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import kit, spec
from .char import core

ROOT = Path(__file__).resolve().parent.parent
CDL = ROOT / "cdl"
SPICEINIT = "libs.tech/ngspice/.spiceinit"

HBT_MODEL = spec.electrical("hbt_model")
HBT_LIMITS = kit.hbt_limits(HBT_MODEL)     # read from the kit's VBIC model card
HBT_VCE_MAX = HBT_LIMITS["vce_max"]
HBT_VBE_MAX = HBT_LIMITS["vbe_max"]        # forward limit
HBT_VBE_REV = HBT_LIMITS["vbe_max"]        # no reverse limit of its own in the model: vbe_max taken for |VBE| too
REVERSE_VBE_MAX = spec.electrical("hbt_reverse_vbe_max")   # our own reverse-VBE margin, inside the model's
HBT_ON_VBE = spec.electrical("hbt_on_vbe")                 # V at the typ corner's VDD, scaled with VDD
SWING_FLOOR = spec.electrical("bicmos_swing_floor_part")   # of VDD
T90_CDL_PHASE_PART = spec.electrical("bicmos_t90_cdl_phase_part")   # schematic bench: part of the phase


CORNERS = core.CORNERS          # the library's corners: MOS section (.lib), HBT section, VDD, temperature
# swing and t90 are stated at typ and slow; HBT headroom is swept at every corner, since VCE
# grows with VDD the fast one (1.32 V, -40 C) bounds it
STATED_CORNERS = core.DEFAULT_CORNERS
HEADROOM_CORNERS = tuple(CORNERS)


@dataclass(frozen=True)
class Style:
    """A cell's clocking: 'n' precharges Y high (CLK=0), 'p' predischarges Y low (CLKB=1).

    Wide cells (more than 3 inputs) name their stack from the output end (`stack`), the
    dynamic node that the stack drives (`node`: the output stage's input), and their own
    phase lengths (an 8-high stack needs longer than the aoi21 benches give)."""
    kind: str
    clock: str
    function: str          # python expression of the inputs: the logic value of Y
    inputs: tuple = ("A1", "A2", "B1")
    stack: tuple = ()      # wide cells: the series inputs from the output end to the clocked end
    node: str = ""         # wide cells: the stack's output node (the output stage's input)
    t_pre: float = 1.0     # ns, precharge phase
    t_eval: float = 2.0    # ns, evaluate phase

    @property
    def wide(self):
        return len(self.inputs) > 3


_NAND8 = "not (" + " and ".join("ABCDEFGH") + ")"
_NOR8 = "not (" + " or ".join("ABCDEFGH") + ")"
CELLS = {
    "ubm_bn_aoi21_x1": Style("n", "CLK", "not ((A1 and A2) or B1)"),
    "ubm_bp_oai21_x1": Style("p", "CLKB", "not ((A1 or A2) and B1)"),
    "ubm_dn_aoi21_x1": Style("n", "CLK", "not ((A1 and A2) or B1)"),
    "ubm_dp_oai21_x1": Style("p", "CLKB", "not ((A1 or A2) and B1)"),
    "ubm_bn_nand8_x1": Style("n", "CLK", _NAND8, tuple("ABCDEFGH"), tuple("ABCDEFGH"), "z", 1.0, 2.0),
    "ubm_bp_nor8_x1": Style("p", "CLKB", _NOR8, tuple("ABCDEFGH"), tuple("HGFEDCBA"), "ub", 1.0, 4.0),
    "ubm_dn_nand8_x1": Style("n", "CLK", _NAND8, tuple("ABCDEFGH"), tuple("ABCDEFGH"), "Y", 1.0, 2.0),
    "ubm_dp_nor8_x1": Style("p", "CLKB", _NOR8, tuple("ABCDEFGH"), tuple("HGFEDCBA"), "Y", 1.0, 4.0),
}
PEER = {"ubm_bn_aoi21_x1": "ubm_dn_aoi21_x1", "ubm_bp_oai21_x1": "ubm_dp_oai21_x1",
        "ubm_bn_nand8_x1": "ubm_dn_nand8_x1", "ubm_bp_nor8_x1": "ubm_dp_nor8_x1"}
INPUTS = ("A1", "A2", "B1")

# Stated time to 90 % of the swing (ns), extracted cell, Y loaded with LOAD, per kind of
# transition and corner: the spec's [electrical.t90] (bicmos_design.md).
STATED_T90 = spec.t90()

# bench timing (ns): precharge first, then evaluate, in every cycle (aoi21 cells; wide cells: Style)
T_PRE, T_EVAL, T_EDGE, T_IN = 1.0, 2.0, 0.04, 0.1   # T_IN: inputs back to rest this long into precharge
T_EARLY = 0.1        # ns: in a wide cell's full-discharge cycle the inputs go back this long before precharge
T_DATA = 0.5                                         # data edge this long into evaluate
LOAD = spec.electrical("carry_load_pf") * 1e-12


# ---------------------------------------------------------------- netlist

def read_cdl(path):
    """(name, ports, [(kind, name, nets, model, params)]) of the one .SUBCKT in a CDL file."""
    text = Path(path).read_text()
    lines, name, ports, devs = [], None, [], []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for ln in lines:
        s = ln.strip()
        if not s or s.startswith("*"):
            continue
        f = s.split()
        head = f[0].upper()
        if head == ".SUBCKT":
            name, ports = f[1], f[2:]
        elif head == ".ENDS":
            break
        elif head[0] in "MQ":
            n = 4
            nets, model = f[1:1 + n], f[1 + n]
            params = dict(p.split("=", 1) for p in f[2 + n:])
            devs.append((head[0], f[0], nets, model, params))
        else:
            raise ValueError(f"{path}: line not understood: {s}")
    if name is None:
        raise ValueError(f"{path}: no .SUBCKT")
    return name, ports, devs


def hbts(cell, netlist=None):
    """[(name, c, b, e)] of the npn devices of a cell's CDL (or of an extracted netlist)."""
    if netlist:
        _, body = spice_body(cell, netlist)
        return [(f[0], *f[1:4]) for f in map(str.split, body) if f[0][0] in "Xx" and f[5:6] == [HBT_MODEL]]
    _, _, devs = read_cdl(CDL / f"{cell}.cdl")
    return [(d[1], *d[2][:3]) for d in devs if d[0] == "Q"]


def read_extracted(path):
    """(ports, element lines) of the one .subckt of an extracted netlist (extract.py's form:
    HBTs already `X.. c b e sub npn13G2 Nx=..`), for flattening into the bench."""
    ports, body, inside = None, [], False
    for ln in Path(path).read_text().splitlines():
        f = ln.split()
        if not f or f[0].startswith("*"):
            continue
        if f[0].lower() == ".subckt":
            ports, inside = f[2:], True
        elif f[0].lower() == ".ends":
            break
        elif inside:
            body.append(ln.strip())
    if ports is None:
        raise ValueError(f"{path}: no .subckt")
    return ports, body


def spice_body(cell, netlist=None):
    """The cell's devices as ngspice X lines, flat, on the CDL's own net names; with `netlist`
    (an extracted .spice of the cell), its elements as they are, on the extracted net names."""
    if netlist:
        return read_extracted(netlist)
    _, ports, devs = read_cdl(CDL / f"{cell}.cdl")
    out = []
    for kind, name, nets, model, params in devs:
        if kind == "M":
            p = {k: v for k, v in params.items() if k.lower() in ("w", "l", "ng", "m")}
            out.append(f"X{name} {' '.join(nets)} {model} " + " ".join(f"{k}={v}" for k, v in p.items()))
        else:
            if model.lower() != HBT_MODEL.lower():
                raise ValueError(f"{cell}: {name}: model {model} is not {HBT_MODEL}")
            nx = params.get("m", params.get("Nx", "1"))
            out.append(f"X{name} {' '.join(nets)} {HBT_MODEL} Nx={nx}")
    return ports, out


# ---------------------------------------------------------------- bench

def states(style=None):
    """Input states of the plain cycles: every state of a 3-input cell; for a wide cell
    all inputs off, every single-input-off vector and all on ('on': the level at which
    the input's stack device conducts)."""
    if style is None or not style.wide:
        ins = style.inputs if style else INPUTS
        return [dict(zip(ins, ((k >> 2) & 1, (k >> 1) & 1, k & 1))) for k in range(8)]
    on = 1 if style.kind == "n" else 0
    out = [{p: 1 - on for p in style.inputs}]
    for q in style.inputs:
        out.append({p: (1 - on if p == q else on) for p in style.inputs})
    out.append({p: on for p in style.inputs})
    return out


def _data_case(style):
    """(static inputs, pin, level before, level after) for the data-driven evaluate."""
    if style.wide:             # the clocked-end input arrives last, the rest of the stack on
        on = 1 if style.kind == "n" else 0
        bottom = style.stack[-1]
        return {p: on for p in style.inputs if p != bottom}, bottom, 1 - on, on
    if style.kind == "n":        # N: inputs may only rise in evaluate
        return {"A1": 0, "A2": 0}, "B1", 0, 1
    return {"A1": 1, "A2": 1}, "B1", 1, 0   # P: inputs may only fall in evaluate


@dataclass(frozen=True)
class Cycle:
    """One precharge / evaluate cycle of the bench: input levels in evaluate, an optional
    data edge (pin, level) T_DATA into evaluate, `early`: the inputs go back to rest
    T_EARLY before the precharge edge that ends the cycle (not T_IN after it), so no stack
    node is refilled through the stack in the next precharge; `tag` names special cycles."""
    lv: dict
    data: tuple = None
    early: bool = False
    tag: str = ""

    def __iter__(self):               # (lv, data), as the cycles were tuples before
        return iter((self.lv, self.data))


def schedule(style):
    """The bench's cycles (Cycle)."""
    cyc = [Cycle(s) for s in states(style)]
    if style.wide:
        # charge-sharing worst case: a full discharge (every node of the stack emptied, inputs
        # back before precharge), then every input but the clocked-end one on: all the stack's
        # inner nodes join the dynamic node, which only their own precharge devices refilled
        on = 1 if style.kind == "n" else 0
        cyc[-1] = Cycle(cyc[-1].lv, early=True, tag="full")
        cyc.append(Cycle({p: (1 - on if p == style.stack[-1] else on) for p in style.inputs}, tag="share"))
    static, pin, a, b = _data_case(style)
    cyc.append(Cycle(dict(static, **{pin: a}), (pin, b)))
    # one more plain cycle with the NORA-legal precharge inputs, to end on a precharge
    rest = 0 if style.kind == "n" else 1
    cyc.append(Cycle({p: rest for p in style.inputs}))
    return cyc


def _pwl(points):
    return "PWL(" + " ".join(f"{t:.4g}n {v:.4g}" for t, v in points) + ")"


def bench(cell, corner, folder, netlist=None):
    style = CELLS[cell]
    c = CORNERS[corner]
    ports, body = spice_body(cell, netlist)
    t_pre, t_eval = style.t_pre, style.t_eval
    T = t_pre + t_eval
    cyc = schedule(style)
    vdd = c.vdd
    pre_lvl = 0 if style.kind == "n" else vdd
    ev_lvl = vdd - pre_lvl
    clk = [(0, pre_lvl)]
    for k in range(len(cyc)):
        t0 = k * T
        clk += [(t0 + t_pre, pre_lvl), (t0 + t_pre + T_EDGE, ev_lvl),
                (t0 + T - T_EDGE / 2, ev_lvl), (t0 + T + T_EDGE / 2, pre_lvl)]
    # NORA-legal inputs: at the rest level (N: low, P: high) through every precharge,
    # moving to the cycle's state together with the clock edge that starts evaluate
    rest = 0 if style.kind == "n" else vdd
    inputs = style.inputs
    wave = {p: [(0, rest)] for p in inputs}

    def move(p, when, v):
        last = wave[p][-1][1]
        if v != last:
            wave[p] += [(when, last), (when + T_EDGE, v)]

    for k, cy in enumerate(cyc):
        lv, data = cy
        t0 = k * T
        for p in inputs:
            move(p, t0 + T_IN, rest)
            move(p, t0 + t_pre, lv[p] * vdd)
        if data:
            move(data[0], t0 + t_pre + T_DATA, data[1] * vdd)
        if cy.early:
            for p in inputs:
                move(p, t0 + T - T_EDGE / 2 - T_EARLY - T_EDGE, rest)
    tend = len(cyc) * T
    if netlist:      # the extracted R tree has hundreds of nodes: record the ports and the HBT terminals
        nodes = sorted(({n for h in hbts(cell, netlist) for n in h[1:]} | set(ports)) - {"VSS"})
    else:
        nodes = sorted(({n for ln in body for n in ln.split()[1:5]} | set(ports)) - {"VSS"})
    lines = [f"* bench {cell} {corner}",
             f".lib cornerMOSlv.lib {c.lib}",
             f".lib cornerHBT.lib {c.hbt}",
             f".temp {c.temp}",
             f"VDD VDD 0 {vdd}",
             "VSS VSS 0 0",
             f"VCK {style.clock} 0 {_pwl(clk)}"]
    for p in inputs:
        lines.append(f"V{p} {p} 0 {_pwl(wave[p])}")
    lines.append(f"CL Y VSS {LOAD}")
    lines += body
    out = folder / "wave.txt"
    vecs = " ".join(f"v({n})" for n in nodes)
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {tend}n 0 2p",
              f"wrdata {out} {vecs}", "quit", ".endc", ".end"]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    return out, cyc, T


def _ngspice(folder, out, cell, corner):
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                       capture_output=True, text=True, timeout=600)
    (folder / "ngspice.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not out.exists():
        raise RuntimeError(f"ngspice failed on {cell} {corner}; see {folder}/ngspice.log")



def run(cell, corner, keep=None, netlist=None):
    """Simulate one cell at one corner (its CDL, or the extracted `netlist`); return its figures."""
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix=f"bic_{cell}_{corner}_"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(SPICEINIT), folder / ".spiceinit")
    out, cyc, T = bench(cell, corner, folder, netlist)
    _ngspice(folder, out, cell, corner)
    res = measure(cell, corner, out, cyc, T, netlist)
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return res


# ---------------------------------------------------------------- measurement

def _load(path):
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1)
    return {n.lower(): data[:, i] for i, n in enumerate(names)}


def _at(t, v, when):
    return float(np.interp(when, t, v))


def _cross(t, v, level, after, rising, before=None):
    """First time after `after` that v crosses level in the given direction (ns), or None."""
    m = t >= after
    if before is not None:
        m &= t <= before
    idx = np.nonzero(m)[0]
    if len(idx) < 2:
        return None
    tt, vv = t[idx], v[idx]
    ok = (vv >= level) if rising else (vv <= level)
    hit = np.nonzero(ok)[0]
    if len(hit) == 0:
        return None
    i = hit[0]
    if i == 0:
        return tt[0]
    return float(np.interp(level, [vv[i - 1], vv[i]], [tt[i - 1], tt[i]]) if rising else
                 np.interp(level, [vv[i], vv[i - 1]], [tt[i], tt[i - 1]]))


def measure(cell, corner, path, cyc, T, netlist=None):
    style = CELLS[cell]
    vdd = CORNERS[corner].vdd
    w = _load(path)
    t = w["time"] * 1e9
    y = w["v(y)"]
    ck = w[f"v({style.clock.lower()})"]
    pre_high = style.kind == "n"
    highs, lows = [], []
    trans = {"evaluate": [], "precharge": [], "data": []}

    def edge_time(v, after, rising):
        return _cross(t, v, vdd / 2, after, rising)

    def record(kind, t_edge, y_rising, t_lim):
        goal = 0.9 * vdd if y_rising else 0.1 * vdd
        t90 = _cross(t, y, goal, t_edge, y_rising, t_lim)
        t50 = _cross(t, y, vdd / 2, t_edge, y_rising, t_lim)
        trans[kind].append({"t90": None if t90 is None else t90 - t_edge,
                            "tpd": None if t50 is None else t50 - t_edge})

    errors = []
    t_pre = style.t_pre
    droop = {}
    for k, (lv, data) in enumerate(cyc):
        t0 = k * T
        t_ev = t0 + t_pre
        t_end = t0 + T
        # end of precharge
        v_pre = _at(t, y, t_ev - 0.01)
        (highs if pre_high else lows).append(v_pre)
        want_pre = pre_high
        # precharge transition: the clock edge that opened this cycle (from the previous evaluate)
        if k > 0:
            prev_lv, prev_data = cyc[k - 1]
            prev_val = bool(eval(style.function, {}, dict(prev_lv, **({prev_data[0]: prev_data[1]} if prev_data else {}))))
            if prev_val != want_pre:
                te = edge_time(ck, t0 - 0.1, rising=not pre_high)
                record("precharge", te, want_pre, t_ev)
        # evaluate
        final = dict(lv, **({data[0]: data[1]} if data else {}))
        val = bool(eval(style.function, {}, final))
        v_ev = _at(t, y, t_end - 0.01)
        (highs if val else lows).append(v_ev)
        if (v_ev > vdd / 2) != val or (v_pre > vdd / 2) != want_pre:
            errors.append(f"cycle {k} {final}: Y pre {v_pre:.3f} eval {v_ev:.3f}, logic {int(val)}")
        if val != want_pre:
            if data:
                te = edge_time(w[f"v({data[0].lower()})"], t_ev + T_DATA - 0.05, rising=bool(data[1]))
                record("data", te, val, t_end)
            else:
                te = edge_time(ck, t_ev - 0.05, rising=pre_high)
                record("evaluate", te, val, t_end)
        if getattr(cyc[k], "tag", "") == "share":
            # charge sharing: how far Y and the stack's node leave their precharge level in evaluate
            m = (t >= t_ev) & (t <= t_end)
            for key, n in (("droop_y", "y"), ("droop_node", style.node.lower())):
                if f"v({n})" not in w:       # an extracted netlist: Magic names inner nets its own way
                    droop[key] = None
                    continue
                vv = w[f"v({n})"][m]
                droop[key] = float(vdd - vv.min()) if pre_high else float(vv.max())
    voh, vol = min(highs), max(lows)
    res = {"cell": cell, "corner": corner, "vdd": vdd, "VOH": voh, "VOL": vol, "swing": voh - vol,
           "swing_frac": (voh - vol) / vdd, "errors": errors, **droop}
    for kind, lst in trans.items():
        for key in ("t90", "tpd"):
            vals = [x[key] for x in lst]
            res[f"{key}_{kind}"] = None if not vals or None in vals else max(vals)
    res.update(hbt_figures(hbts(cell, netlist) if cell.startswith("ubm_b") else [], t, w))
    return res


def hbt_figures(devices, t, w):
    """{'hbt': {name: VCE/VBE extremes}, and the worst of them} over a run's waveforms."""
    res = {"hbt": {}}
    for name, c, b, e in devices:
        v = lambda n: 0.0 * t if n.upper() == "VSS" else w[f"v({n.lower()})"]  # noqa: E731
        vce, vbe = v(c) - v(e), v(b) - v(e)
        res["hbt"][name] = {"vce_max": float(vce.max()), "vce_min": float(vce.min()),
                            "vbe_max": float(vbe.max()), "vbe_min": float(vbe.min())}
    if res["hbt"]:
        res["vce_max"] = max(h["vce_max"] for h in res["hbt"].values())
        res["vbe_max"] = max(h["vbe_max"] for h in res["hbt"].values())
        res["vbe_rev"] = max(-h["vbe_min"] for h in res["hbt"].values())
    return res


# ---------------------------------------------------------------- the 4-bit slice

# ubm_carry4_bi: the hand CDL of the slice (four stages flat), N stages on CLK, P stages on CLKB.
# Ripple bench: every P active (P0, P2 high; P1, P3 active low, so low), every G inactive (G0, G2
# low; G1, G3 high), so CO = CI.  Cycle 0: CI stays low (CO stays low); cycle 1: CI rises
# SLICE_T_DATA into evaluate, its legal edge into an N stage, and the carry ripples through all
# four stages to CO; cycle 2: CI back low with the precharge, a plain cycle that ends on a
# precharge.  CO carries LOAD; the inner carries c1..c3 only the next stage.
SLICE = "ubm_carry4_bi"
SLICE_STATIC = {"G0": 0, "P0": 1, "G1": 1, "P1": 0, "G2": 0, "P2": 1, "G3": 1, "P3": 0}
SLICE_CI = (0, 1, 0)                 # CI in the evaluate of each cycle (cycle 1: a data edge)
SLICE_T_EVAL = 4.0                   # ns: room for the ripple through four stages at slow
SLICE_T_DATA = 0.5
# (its logic level as a function of the true carry, the level it takes in precharge) of the
# carries out of stages 0..3; their names in each slice's CDL (ubm_carry4_dyn: the CMOS peer)
SLICE_CARRIES = ((lambda c: 1 - c, 1), (lambda c: c, 0), (lambda c: 1 - c, 1), (lambda c: c, 0))
SLICE_NETS = {"ubm_carry4_bi": ("c1", "c2", "c3", "CO"), "ubm_carry4_dyn": ("c1n", "c2", "c3n", "CO")}


def slice_bench(corner, folder, cell=SLICE):
    c = CORNERS[corner]
    ports, body = spice_body(cell)
    vdd = c.vdd
    T = T_PRE + SLICE_T_EVAL
    n = len(SLICE_CI)
    clk = [(0, 0)]
    for k in range(n):
        t0 = k * T
        clk += [(t0 + T_PRE, 0), (t0 + T_PRE + T_EDGE, vdd), (t0 + T - T_EDGE / 2, vdd), (t0 + T + T_EDGE / 2, 0)]
    clkb = [(t, vdd - v) for t, v in clk]
    ci = [(0, 0)]
    for k, lv in enumerate(SLICE_CI):
        if lv:
            te = k * T + T_PRE + SLICE_T_DATA
            ci += [(te, 0), (te + T_EDGE, vdd), (k * T + T + T_IN, vdd), (k * T + T + T_IN + T_EDGE, 0)]
    tend = n * T
    nodes = sorted(({x for ln in body for x in ln.split()[1:5]} | set(ports)) - {"VSS"})
    lines = [f"* ripple bench {cell} {corner}",
             f".lib cornerMOSlv.lib {c.lib}", f".lib cornerHBT.lib {c.hbt}", f".temp {c.temp}",
             f"VDD VDD 0 {vdd}", "VSS VSS 0 0",
             f"VCK CLK 0 {_pwl(clk)}", f"VCKB CLKB 0 {_pwl(clkb)}", f"VCI CI 0 {_pwl(ci)}"]
    for p, v in SLICE_STATIC.items():
        lines.append(f"V{p} {p} 0 {v * vdd}")
    lines.append(f"CL CO VSS {LOAD}")
    lines += body
    out = folder / "wave.txt"
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran 1p {tend}n 0 2p",
              f"wrdata {out} {' '.join(f'v({x})' for x in nodes)}", "quit", ".endc", ".end"]
    (folder / "bench.sp").write_text("\n".join(lines) + "\n")
    return out, T


def run_slice(corner, keep=None, cell=SLICE):
    """The ripple bench of the slice at one corner; its figures (dict)."""
    folder = Path(keep) if keep else Path(tempfile.mkdtemp(prefix=f"bic_{cell}_{corner}_"))
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(SPICEINIT), folder / ".spiceinit")
    out, T = slice_bench(corner, folder, cell)
    _ngspice(folder, out, cell, corner)
    res = measure_slice(cell, corner, out, T)
    if not keep:
        shutil.rmtree(folder, ignore_errors=True)
    return res


def measure_slice(cell, corner, path, T):
    """Logic of every carry at the end of every phase, CO's swing, CI->CO delay (50 % to 50 %
    and to 90 % of VDD, CI's rising edge in cycle 1) and every HBT's VCE/VBE over the run."""
    vdd = CORNERS[corner].vdd
    w = _load(path)
    t = w["time"] * 1e9
    errors, highs, lows = [], [], []
    for k, ci in enumerate(SLICE_CI):
        t_ev, t_end = k * T + T_PRE, (k + 1) * T
        for name, (logic, pre) in zip(SLICE_NETS[cell], SLICE_CARRIES):
            v = w[f"v({name.lower()})"]
            for phase, when, want in (("precharge", t_ev - 0.01, pre), ("evaluate", t_end - 0.01, logic(ci))):
                x = _at(t, v, when)
                if (x > vdd / 2) != bool(want):
                    errors.append(f"cycle {k} CI={ci} {phase}: {name} = {x:.3f} V, logic {want}")
                if name == "CO":
                    (highs if want else lows).append(x)
    co, ci_w = w["v(co)"], w["v(ci)"]
    k = SLICE_CI.index(1)
    t_ci = _cross(t, ci_w, vdd / 2, k * T + T_PRE, rising=True)
    t50 = _cross(t, co, vdd / 2, t_ci, True, (k + 1) * T)
    t90 = _cross(t, co, 0.9 * vdd, t_ci, True, (k + 1) * T)
    voh, vol = min(highs), max(lows)
    res = {"cell": cell, "corner": corner, "vdd": vdd, "VOH": voh, "VOL": vol, "swing": voh - vol,
           "swing_frac": (voh - vol) / vdd, "errors": errors,
           "tpd_ci_co": None if t50 is None else t50 - t_ci, "t90_ci_co": None if t90 is None else t90 - t_ci}
    res.update(hbt_figures(hbts(cell), t, w))
    return res


# ---------------------------------------------------------------- gates
# Each takes a run's figures (run, measure_slice or synthetic) and returns its problems ([] when
# none); the limits come from the spec and the kit's model card only.

def swing_problems(r):
    """Rail-to-rail: swing >= SWING_FLOOR x VDD, VOL <= (1 - SWING_FLOOR) x VDD, VOH >= SWING_FLOOR x VDD."""
    vdd, out = r["vdd"], []
    if not r["swing"] >= SWING_FLOOR * vdd:
        out.append(f"swing {r['swing']:.4f} V < {SWING_FLOOR:g} x VDD ({SWING_FLOOR * vdd:.4f} V)")
    if not r["VOL"] <= (1 - SWING_FLOOR) * vdd:
        out.append(f"VOL {r['VOL']:.4f} V > {1 - SWING_FLOOR:g} x VDD ({(1 - SWING_FLOOR) * vdd:.4f} V)")
    if not r["VOH"] >= SWING_FLOOR * vdd:
        out.append(f"VOH {r['VOH']:.4f} V < {SWING_FLOOR:g} x VDD ({SWING_FLOOR * vdd:.4f} V)")
    return out


def t90_problems(r, cell, corner=None, phase_part=1.0):
    """Every kind of transition reaches 90 % of VDD, within `phase_part` of its bench phase, and,
    given a corner, within the stated figure (STATED_T90, the datasheet's)."""
    st, out = CELLS[cell], []
    for kind in ("evaluate", "data", "precharge"):
        t90 = r[f"t90_{kind}"]
        if t90 is None:
            out.append(f"{kind}: Y never reached 90 % of VDD")
            continue
        phase = st.t_eval if kind != "precharge" else st.t_pre
        if not t90 < phase * phase_part:
            out.append(f"{kind}: t90 {t90:.4f} ns not within {phase_part:g} x its {phase:g} ns phase")
        if corner is not None and not t90 <= STATED_T90[cell][corner][kind]:
            out.append(f"{kind}: t90 {t90:.4f} ns > stated {STATED_T90[cell][corner][kind]:g} ns ({corner})")
    return out


def headroom_problems(r):
    """Worst VCE <= the kit's vce_max, forward VBE <= its vbe_max, reverse VBE <= our own
    REVERSE_VBE_MAX (and the model's vbe_max) over every HBT of the run."""
    out = []
    if not r["vce_max"] <= HBT_VCE_MAX:
        out.append(f"VCE {r['vce_max']:.4f} V > kit vce_max {HBT_VCE_MAX:g} V: {r['hbt']}")
    if not r["vbe_max"] <= HBT_VBE_MAX:
        out.append(f"VBE {r['vbe_max']:.4f} V > kit vbe_max {HBT_VBE_MAX:g} V: {r['hbt']}")
    rev = min(REVERSE_VBE_MAX, HBT_VBE_REV)
    if not r["vbe_rev"] <= rev:
        out.append(f"reverse VBE {r['vbe_rev']:.4f} V > {rev:g} V: {r['hbt']}")
    return out


def conduct_problems(r):
    """Every HBT does work: its VBE reaches HBT_ON_VBE (scaled from the typ corner's VDD to the run's)."""
    floor = HBT_ON_VBE * r["vdd"] / CORNERS["typ"].vdd
    return [f"{name}: VBE peaks at {h['vbe_max']:.4f} V < {floor:.4f} V, never conducts: {h}"
            for name, h in r["hbt"].items() if not h["vbe_max"] >= floor]


def figures(cells=None, corners=STATED_CORNERS):
    cells = cells or list(CELLS)
    return {(c, k): run(c, k) for c in cells for k in corners}


def _ps(x):
    return "fail" if x is None else f"{x * 1000:.0f}"


def table(res):
    rows = ["| cell | corner | VOH V | VOL V | swing V (% VDD) | eval tpd ps | eval t90 ps | data tpd ps | "
            "data t90 ps | pre t90 ps | max VCE V | max VBE V | max reverse VBE V | droop Y / node mV |",
            "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for (c, k), r in res.items():
        h = lambda key: f"{r[key]:.3f}" if key in r else "-"  # noqa: E731
        rows.append(f"| {c} | {k} | {r['VOH']:.3f} | {r['VOL']:.3f} | {r['swing']:.3f} ({100 * r['swing_frac']:.1f}) | "
                    f"{_ps(r['tpd_evaluate'])} | {_ps(r['t90_evaluate'])} | {_ps(r['tpd_data'])} | "
                    f"{_ps(r['t90_data'])} | {_ps(r['t90_precharge'])} | {h('vce_max')} | {h('vbe_max')} | {h('vbe_rev')} | "
                    + (f"{1000 * r['droop_y']:.1f} / {1000 * r['droop_node']:.1f} |" if r.get("droop_node") is not None else "- |"))
    return "\n".join(rows)


def slice_table(res):
    rows = ["| cell | corner | CO VOH V | CO VOL V | swing V (% VDD) | CI->CO tpd ps | CI->CO t90 ps | "
            "max VCE V | max VBE V | max reverse VBE V |", "|---|---|---|---|---|---|---|---|---|---|"]
    for r in res.values():
        h = lambda key: f"{r[key]:.3f}" if key in r else "-"  # noqa: E731
        rows.append(f"| {r['cell']} | {r['corner']} | {r['VOH']:.3f} | {r['VOL']:.3f} | {r['swing']:.3f} "
                    f"({100 * r['swing_frac']:.1f}) | {_ps(r['tpd_ci_co'])} | {_ps(r['t90_ci_co'])} | "
                    f"{h('vce_max')} | {h('vbe_max')} | {h('vbe_rev')} |")
    return "\n".join(rows)


if __name__ == "__main__":
    import sys
    if sys.argv[1:] and sys.argv[1].startswith("ubm_carry4"):      # slices: the ripple bench
        res = {(c, k): run_slice(k, cell=c) for c in sys.argv[1:] for k in CORNERS}
        print(slice_table(res))
        for r in res.values():
            for e in r["errors"]:
                print(f"{r['cell']} {r['corner']}: {e}")
        sys.exit(0)
    res = figures(sys.argv[1:] or None)
    print(table(res))
    for r in res.values():
        for e in r["errors"]:
            print(f"{r['cell']} {r['corner']}: {e}")
