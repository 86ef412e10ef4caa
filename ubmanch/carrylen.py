"""Carry-chain length study (issue #6): delay, energy and area of 4..64-bit carry
chains built from the Magic C+R extracted netlists, on ngspice, typ and slow.

    python -m ubmanch.carrylen            every point -> reports/carry_length.md + .png
    python -m ubmanch.carrylen 4 16       only those lengths (report not written)

Styles (all from build/extract/, Magic C+R, see extract.py):
- static:  ubm_carry4_st slices, CO of one slice into CI of the next;
- dynamic: ubm_carry4_dyn NORA slices (N, P, N, P); each slice gets its own
  ubm_pckbuf_x1 (extracted), all their CK inputs on one clock source;
- kit:     sg13g2_a21oi_1 / sg13g2_o21ai_1 alternating, one gate per bit, extracted
  from the kit GDS (kit_<cell>), A1 = P, A2 = carry, B1 = G as in our slices.

Carry loads: every carry node c1..cn carries CARRY_LOAD (0.01 pF, the letter's
output capacitance). Inside a slice c1, c2, c3 are not pins: char.slicenet.loaded_slice() finds
them in the extracted netlist by their connection (the output of stage i is the
non-pin net on a device gated by G<i> that also drives a gate), and writes a copy
of the extracted subckt whose only change is that these nets are brought out as
extra ports K1 K2 K3, at the sub-node that is the next stage's gate terminal.
The capacitors are connected to those ports (and to each slice CO) in the bench.

Chain input: c0 is driven by the kit's sg13g2_buf_1 (extracted), on its own supply
(its energy is not counted), from a ramp of IN_SLEW (20-80).  P/G inputs are tied
to the rails: all P = 1, G = 0 (odd stages active low).  Worst case: every carry
toggles.

Measurements (delays 50 % to 50 %):
- static / kit: c0 rise -> cn and c0 fall -> cn; delay = the larger. Energy per
  operation: VDD energy of the chain over the rise and the fall half periods / 2
  (one carry change through n bits, carry loads included);
- dynamic, from the clock: c0 held high; CK rises (evaluate), delay from slice 0's
  CLK 50 % to cn 50 %; then CK falls (precharge): precharge time = from CLK's
  falling 50 % to the last carry node back within PRE_TOL of its precharge rail.
  Minimum cycle = clock delay + precharge time. Energy per operation: VDD energy of
  chain + clock buffers over evaluate and precharge, plus the energy the clock
  source puts into the buffers' CK inputs;
- dynamic, from carry in: CK already in evaluate, c0 rises (the legal N-input edge,
  as a P cell's output would), delay c0 50 % -> cn 50 %.
Area per bit: LEF SIZE; dynamic counts one ubm_pckbuf_x1 per slice.
"""
import json
import math
import re
import sys
import time
from pathlib import Path

from . import cells as table
from . import extract, kit, spec
from .cells import ROOT
from .char import batch, core
from .char.slicenet import CarryError, carry_nodes, loaded_slice  # noqa: F401 (the study's names for them)

OUT = ROOT / "build" / "carrylen"
REPORT = ROOT / "reports" / "carry_length.md"
PLOT = ROOT / "reports" / "carry_length.png"
LENGTHS = (4, 8, 16, 32, 64)
# the BiCMOS chain stops at 16 bits: one 32- or 64-bit point took more than 45 min of ngspice
# (eight VBIC npn and their RC per slice); longer chains are given by the fit, marked as such
LENGTHS_STYLE = {"bicmos": (4, 8, 16)}


def lengths_of(style):
    return LENGTHS_STYLE.get(style, LENGTHS)
CI_LENGTHS = (4, 16)                  # re-simulated by tests/test_carrylen.py
# a 16-bit BiCMOS chain is ~10x the ngspice time of the CMOS ones (eight VBIC npn per slice):
# CI re-simulates its 4-bit points, make report all of them
CI_LENGTHS_STYLE = {"bicmos": (4,)}
STEP_STYLES = ("static", "dynamic", "kit")   # the time-step check (4x finer step) runs on these
CORNER_NAMES = spec.shipped()
STYLES = ("static", "dynamic", "bicmos", "kit")
CLOCKED = ("dynamic", "bicmos")       # NORA chains: timed from the clock and from carry in
CARRY_LOAD = spec.electrical("carry_load_pf") * 1e-12   # F per carry node
IN_SLEW = spec.SPEC["liberty"]["index_1"][1] * 1e-9   # s, 20-80 of the driver input and of CK (index_1[1])
PRE_TOL = 0.1                         # precharge done: within 10 % of VDD of the rail
TSTEP = 2e-12                         # s, maximum tran step (step_check: 4x finer)
DRIVER = "sg13g2_buf_1"
KIT_STAGES = ("sg13g2_a21oi_1", "sg13g2_o21ai_1")
SLICE = {"static": "ubm_carry4_st", "dynamic": "ubm_carry4_dyn", "bicmos": "ubm_carry4_bi"}
PCKBUF = "ubm_pckbuf_x1"
TARGET_PS_PER_BIT = 50.0              # the brief's target for the CMOS dynamic chain
# simulated window per edge: T0 + n * per-bit guess (x SLOW_FACTOR at slow); doubled on a miss
WIN_T0, WIN_PER_BIT, SLOW_FACTOR = 0.6e-9, 0.25e-9, 1.8
WIN_PER_BIT_STYLE = {"bicmos": 0.6e-9}   # BiCMOS stages are ~2x slower: a first window that fits


# ---------------------------------------------------------------- netlists

def edge_meas(last, mid, t1, t2, stop):
    """Measures of a carry edge down the chain: both delays from c0, the supply charge of each
    half and the last node's level at each half's end."""
    return [f"meas tran d_rise trig v(c0) val={mid} rise=1 targ v({last}) val={mid} rise=1",
            f"meas tran d_fall trig v(c0) val={mid} fall=1 targ v({last}) val={mid} fall=1",
            f"meas tran q1 integ i(vvdd) from={t1:.6e} to={t2:.6e}",
            f"meas tran q2 integ i(vvdd) from={t2:.6e} to={stop:.6e}",
            f"meas tran y1 find v({last}) at={t2 - 1e-12:.6e}",
            f"meas tran y2 find v({last}) at={stop - 1e-12:.6e}"]


def prepare():
    """Extract what is missing; return {key: netlist path} and the internal carry map."""
    nets = core.ensure_extracted([*SLICE.values(), PCKBUF])
    for k in KIT_STAGES + (DRIVER,):
        p = extract.OUT / f"kit_{k}.spice"
        nets[k] = p if p.exists() else extract.extract_kit(k)
    nodes = {}
    for style, name in SLICE.items():
        nets[f"{name}_k"], nodes[style] = loaded_slice(name, OUT)
    return nets, nodes


# ---------------------------------------------------------------- area

def _lef_sizes(path):
    text = Path(path).read_text()
    return {m.group(1): float(m.group(2)) * float(m.group(3)) for m in re.finditer(
        r"MACRO\s+(\S+).*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", text, re.S)}


def areas():
    ours = _lef_sizes(ROOT / "views" / "ubmanch.lef")
    kits = _lef_sizes(kit.kit_file(kit.CELL_LEF))
    return {"static": ours[SLICE["static"]] / 4,
            "dynamic": (ours[SLICE["dynamic"]] + ours[PCKBUF]) / 4,
            "dynamic_no_clock": ours[SLICE["dynamic"]] / 4,
            "bicmos": (ours[SLICE["bicmos"]] + ours[PCKBUF]) / 4,
            "bicmos_no_clock": ours[SLICE["bicmos"]] / 4,
            "kit": (kits[KIT_STAGES[0]] + kits[KIT_STAGES[1]]) / 2}


# ---------------------------------------------------------------- benches

def _ramp_full():
    return IN_SLEW / 0.6


def _chain(style, n, vdd):
    """Instance lines of an n-bit chain, carry nodes c0..cn, and the node of each carry."""
    L = [f"Xdrv c0 din VDDD VSS kit_{DRIVER}"]
    hi, lo = "VDD", "VSS"
    if style == "kit":
        for i in range(n):
            a1, b1 = (hi, lo) if i % 2 == 0 else (lo, hi)
            L.append(f"Xs{i} c{i + 1} {a1} c{i} {b1} VDD VSS kit_{KIT_STAGES[i % 2]}")
    else:
        name = SLICE[style]
        c = table.get(name)
        for s in range(n // 4):
            con = {}
            for i in range(4):
                con[f"P{i}"], con[f"G{i}"] = (hi, lo) if i % 2 == 0 else (lo, hi)
            con.update(CI=f"c{4 * s}", CO=f"c{4 * s + 4}", VDD="VDD", VSS="VSS",
                       CLK=f"clk{s}", CLKB=f"clkb{s}")
            ks = " ".join(f"c{4 * s + i}" for i in (1, 2, 3))
            L.append(f"Xs{s} {' '.join(con[p] for p in c.pins)} {ks} {name}_k")
            if style in CLOCKED:
                L.append(f"Xck{s} CK clk{s} clkb{s} VDD VSS {PCKBUF}")
    L += [f"Cc{i} c{i} 0 {CARRY_LOAD:.4e}" for i in range(1, n + 1)]
    return L


def _window(n, corner, scale, style=""):
    per_bit = WIN_PER_BIT_STYLE.get(style, WIN_PER_BIT)
    return (WIN_T0 + n * per_bit) * (SLOW_FACTOR if corner == "slow" else 1.0) * scale


def bench(style, n, corner, kind, nets, scale=1.0, tstep=TSTEP):
    """(deck text, meta). kind: 'edge' (static/kit), 'clk' or 'ci' (dynamic)."""
    c = core.CORNERS[corner]
    v = c.vdd
    r = _ramp_full()
    w = _window(n, corner, scale, style)
    t0 = 0.2e-9
    body = _chain(style, n, v)
    inc = [nets[DRIVER]]
    if style == "kit":
        inc += [nets[k] for k in KIT_STAGES]
    else:
        inc.append(nets[f"{SLICE[style]}_k"])
    if style in CLOCKED:
        inc.append(nets[PCKBUF])
    body.append("Vvddd VDDD 0 {vdd}")
    half, half_v, mid = 0.5 * v, f"{0.5 * v:.6g}", f"{0.5 * v:.6g}"
    post = []
    last = f"c{n}"
    if kind == "edge":
        t1, t2 = t0, t0 + w
        stop = t2 + w
        body.append(f"Vdin din 0 PWL(0 0 {t1:.6e} 0 {t1 + r:.6e} {v} {t2:.6e} {v} {t2 + r:.6e} 0)")
        post += edge_meas(last, mid, t1, t2, stop)
    elif kind == "clk":
        # CK: precharge (0) from the start, evaluate at t1, precharge again at t2
        t1 = t0
        t2 = t1 + w
        stop = t2 + 0.5 * w + 1e-9
        body.append(f"Vdin din 0 {v}")
        body.append(f"Vck CK 0 PWL(0 0 {t1:.6e} 0 {t1 + r:.6e} {v} {t2:.6e} {v} {t2 + r:.6e} 0)")
        post += [f"meas tran d_clk trig v(clk0) val={mid} rise=1 targ v({last}) val={mid} rise=1",
                 f"meas tran tpre0 when v(clk0)={mid} fall=1",
                 f"meas tran q1 integ i(vvdd) from={t1:.6e} to={stop:.6e}",
                 "let pck = -v(ck)*i(vck)",
                 f"meas tran eck integ pck from={t1:.6e} to={stop:.6e}",
                 f"meas tran y1 find v({last}) at={t2 - 1e-12:.6e}",
                 f"meas tran y2 find v({last}) at={stop - 1e-12:.6e}"]
        for i in range(1, n + 1):
            # odd carries are N-stage outputs (precharged high), even ones P-stage (low)
            if i % 2:
                post.append(f"meas tran p{i} when v(c{i})={(1 - PRE_TOL) * v:.6g} rise=1 td={t2:.6e}")
            else:
                post.append(f"meas tran p{i} when v(c{i})={PRE_TOL * v:.6g} fall=1 td={t2:.6e}")
    elif kind == "ci":
        t1 = t0                       # evaluate starts
        t2 = t1 + r + 0.3e-9          # carry in rises in evaluate
        stop = t2 + w
        body.append(f"Vdin din 0 PWL(0 0 {t2:.6e} 0 {t2 + r:.6e} {v})")
        body.append(f"Vck CK 0 PWL(0 0 {t1:.6e} 0 {t1 + r:.6e} {v})")
        post += [f"meas tran d_ci trig v(c0) val={mid} rise=1 targ v({last}) val={mid} rise=1",
                 f"meas tran y0 find v({last}) at={t2:.6e}",
                 f"meas tran y2 find v({last}) at={stop - 1e-12:.6e}"]
    else:
        raise ValueError(kind)
    pt = dict(an=f"tran {tstep / 2:.3e} {stop:.6e} 0 {tstep:.3e}", post=post)
    text = batch.deck(f"carry chain {style} {n} bits {corner} {kind}", corner, inc, body, {}, [pt])
    return text, dict(t1=t1, t2=t2, stop=stop)


def _where(style, n, corner, kind):
    return f"carry chain {style} {n} bits, {corner}, {kind}"


def _job(args):
    """One measurement, its window doubled (up to twice) if the output has not settled."""
    style, n, corner, kind, nets, folder, tstep = args
    v = core.CORNERS[corner].vdd
    where = _where(style, n, corner, kind)
    for attempt in range(3):
        scale = 2.0 ** attempt
        text, meta = bench(style, n, corner, kind, nets, scale, tstep)
        vals = batch.run_deck((text, f"{folder}_{attempt}", where))[0]
        if kind == "edge":
            ok = all(k in vals for k in ("d_rise", "d_fall", "y1", "y2")) and \
                vals["y1"] > (1 - core.SETTLED) * v and vals["y2"] < core.SETTLED * v
        elif kind == "clk":
            ok = all(k in vals for k in ["d_clk", "y1", "y2", "tpre0"] + [f"p{i}" for i in range(1, n + 1)]) \
                and vals["y1"] > (1 - core.SETTLED) * v and vals["y2"] < core.SETTLED * v
        else:
            ok = "d_ci" in vals and vals["y0"] < core.SETTLED * v and vals["y2"] > (1 - core.SETTLED) * v
        if ok:
            break
    else:
        batch.need(vals, ["__settled__"], where, folder)
    r = _result(kind, vals, v, n)
    r[f"window_{kind}"] = attempt
    return r


def _result(kind, vals, v, n):
    if kind == "edge":
        e = -v * (vals["q1"] + vals["q2"]) / 2
        return dict(delay_rise=vals["d_rise"], delay_fall=vals["d_fall"],
                    delay=max(vals["d_rise"], vals["d_fall"]), energy=e)
    if kind == "clk":
        tpre = max(vals[f"p{i}"] for i in range(1, n + 1)) - vals["tpre0"]
        return dict(delay_clk=vals["d_clk"], precharge=tpre, cycle=vals["d_clk"] + tpre,
                    energy=-v * vals["q1"] + vals["eck"], energy_clock_src=vals["eck"])
    return dict(delay_ci=vals["d_ci"])


def ci_points():
    """[(style, bits, corner)] that tests/test_carrylen.py re-simulates."""
    return [(s, n, c) for s in STYLES for n in CI_LENGTHS_STYLE.get(s, CI_LENGTHS) for c in CORNER_NAMES]


def simulate_ci(run_dir):
    """The ci_points(), each style at its own CI lengths: {(style, n, corner): {...}}."""
    groups = {}
    for s in STYLES:
        groups.setdefault(CI_LENGTHS_STYLE.get(s, CI_LENGTHS), []).append(s)
    data = {}
    for lengths, styles in groups.items():
        data.update(simulate(lengths, styles=tuple(styles), run_dir=run_dir)[0])
    return data


def simulate(lengths=LENGTHS, corners=CORNER_NAMES, styles=STYLES, procs=None, tstep=TSTEP, run_dir=None):
    """{(style, n, corner): {quantity: value (s, J)}}"""
    nets, nodes = prepare()
    nets = {k: str(p) for k, p in nets.items()}
    run_dir = Path(run_dir or OUT / "runs")
    jobs = []
    for style in styles:
        kinds = ("clk", "ci") if style in CLOCKED else ("edge",)
        for n in (n for n in lengths if n in lengths_of(style)):
            for corner in corners:
                for kind in kinds:
                    jobs.append((style, n, corner, kind, nets,
                                 str(run_dir / f"{style}_{n}_{corner}_{kind}"), tstep))
    jobs.sort(key=lambda j: -j[1])            # longest first
    res = batch.pmap(_job, jobs, procs or core.cpus())
    out = {}
    for j, r in zip(jobs, res):
        d = out.setdefault((j[0], j[1], j[2]), {})
        d.update(r)
    for (style, n, corner), d in out.items():
        if style in CLOCKED:
            d["delay"] = max(d["delay_clk"], d["delay_ci"])
    return out, nodes


# ---------------------------------------------------------------- fits and report

def _lstsq(xs, ys, deg):
    """Least squares polynomial of degree deg: coefficients low to high."""
    import numpy as np
    return list(np.polynomial.polynomial.polyfit(np.array(xs, float), np.array(ys, float), deg))


def fit(ns, ds):
    """Linear fit a + b n, and a + b n + c n^2 kept when the linear one misses by > 3 %."""
    lin = _lstsq(ns, ds, 1)
    err = max(abs(lin[0] + lin[1] * n - d) / d for n, d in zip(ns, ds))
    out = dict(a=lin[0], b=lin[1], c=0.0, lin_err=err, quad=False)
    if err > 0.03 and len(ns) >= 4:
        q = _lstsq(ns, ds, 2)
        out.update(a=q[0], b=q[1], c=q[2], quad=True,
                   quad_err=max(abs(q[0] + q[1] * n + q[2] * n * n - d) / d for n, d in zip(ns, ds)))
    return out


def _ps(x):
    return x * 1e12


def write_report(data, nodes, stats, step=None):
    ar = areas()
    lengths = sorted({k[1] for k in data})
    L = ["# Carry chain length: static, CMOS dynamic, BiCMOS dynamic and kit chains, 4 to 64 bits", "",
         "Written by `python -m ubmanch.carrylen` (part of `make report`); every number below is an",
         "ngspice run on Magic C+R extracted netlists (build/extract/), typ = mos_tt 1.20 V 25 C,",
         "slow = mos_ss 1.08 V 125 C. The brief's 0.01 pF per carry node comes from the reference",
         "letter (Kuo, Liao, Chen, 1992); its 2 um / 5 V delays are not comparable and not used.", "",
         "## What is simulated", "",
         "- **static**: `ubm_carry4_st` slices chained CO -> CI (aoi21, oai21, aoi21, oai21 per slice).",
         "- **dynamic**: `ubm_carry4_dyn` NORA slices (N, P, N, P), each slice with its own extracted",
         "  `ubm_pckbuf_x1` (CK -> CLK, CLKB); all CK inputs on one ideal ramp source (20-80 "
         f"{IN_SLEW*1e12:.1f} ps).",
         "- **bicmos**: `ubm_carry4_bi` NORA slices (bn, bp, bn, bp; two npn13G2 per stage), clocked",
         "  like the dynamic chain, one `ubm_pckbuf_x1` per slice.",
         "- **kit**: `sg13g2_a21oi_1` / `sg13g2_o21ai_1` alternating, one gate per bit, extracted the same",
         "  way from the kit GDS (read only); A1 = P, A2 = carry, B1 = G, as in our slices.",
         f"- Chain input c0: the kit's `{DRIVER}` (extracted) on its own supply, its input a ramp of",
         f"  {IN_SLEW*1e12:.1f} ps 20-80; its energy is not counted. All P = 1, G = 0 (odd stages",
         "  active low), so every carry toggles (the worst case).",
         f"- **Carry loads**: {CARRY_LOAD*1e15:.0f} fF on every carry node c1..cn (not on c0). Each slice CO",
         "  is a pin and is loaded directly. The internal carries of a slice are not pins: they are",
         "  found in the extracted netlist by connection (stage i's output = the non-pin net on a",
         "  device gated by G<i> that is also a gate net; stage 3's must be CO; in the BiCMOS slice",
         "  the emitter of each stage's (pre)charging npn, ordered by the P<i> device it meets), and a copy of the",
         "  extracted subckt lists those sub-nodes as extra ports (nothing else changed): the sub-node",
         "  that is the next stage's gate terminal (Magic splits a net into R-connected sub-nodes); the 10 fF capacitors",
         "  hang on those ports. Nets found:", ""]
    for style, nn in nodes.items():
        L.append(f"  - `{SLICE[style]}`: " + ", ".join(f"c{i+1} = `{net}` (load at `{sub}`)"
                                                    for i, net, sub in nn) + ", c4 = `CO`")
    L += ["",
          "## Measurements", "",
          "- static, kit: delay c0 50 % -> cn 50 %, for c0 rising and falling; the table gives the larger.",
          "  Energy per operation = VDD energy of the chain over the rise and the fall half-periods / 2",
          "  (one carry change through all n bits, carry loads included).",
          "- dynamic and bicmos, **from the clock** (`d_clk`): c0 held high, CK rises; delay from slice 0's CLK 50 %",
          "  to cn 50 %. **From carry in** (`d_ci`): CK already in evaluate, c0 rises (the legal N-input",
          "  edge, as from a P cell) 0.3 ns after the CK ramp ends; delay c0 50 % -> cn 50 %. The table's",
          "  delay is the larger. **Precharge**: CK falls; from CLK's falling 50 % to the last carry",
          f"  node back within {PRE_TOL*100:.0f} % of VDD of its precharge rail. **Minimum cycle** = d_clk +",
          "  precharge. Energy per operation = one evaluate + precharge cycle: VDD energy of slices and",
          "  clock buffers, plus the energy the clock source puts into the buffers' CK inputs.",
          f"- Area per bit: LEF SIZE / bits. static {ar['static']:.2f} um^2, dynamic {ar['dynamic']:.2f} um^2",
          f"  (slice + one `ubm_pckbuf_x1` per slice; slice alone {ar['dynamic_no_clock']:.2f}), kit "
          f"{ar['kit']:.2f} um^2 (mean of a21oi_1 and o21ai_1, one per bit), bicmos {ar['bicmos']:.2f} um^2"
          f" (slice alone {ar['bicmos_no_clock']:.2f}).",
          "- Energies are supply integrals over the whole simulated window, so they include the",
          "  leakage of that window; doubling the window moved them by 0.1 % (dynamic) and 0.5 %",
          "  (static) at 16 bits, slow (checked by hand once, not rerun here).",
          "- Windows: each edge gets T0 + n x a per-bit guess (x 1.8 at slow); a bench whose output has",
          "  not settled, or whose transient stops, is rerun with the window doubled (twice at most)."
          + (" Doubled here: " + ", ".join(sorted(f"{k[0]} {k[1]} {k[2]} {q[7:]} (x{2**v})"
                                                  for k, d in data.items() for q, v in d.items()
                                                  if q.startswith("window_") and v))
             + "." if any(v for d in data.values() for q, v in d.items() if q.startswith("window_"))
             else " None was."),
          f"- Time step: tran maximum step {TSTEP*1e12:.0f} ps."
          + (f" Step check ({', '.join(STEP_STYLES)}; 16 bits, typ, vs {TSTEP/4*1e12:.1f} ps): largest delay difference "
             f"{step*100:.2f} %." if step is not None else ""), ""]
    L += ["## Results", "",
          "| style | bits | corner | delay ps | ps/bit | d_clk ps | d_ci ps | precharge ps | min cycle ps "
          "| energy pJ/op | area um^2/bit |",
          "|---|---|---|---|---|---|---|---|---|---|---|"]
    for style in STYLES:
        for corner in CORNER_NAMES:
            for n in lengths:
                d = data.get((style, n, corner))
                if d is None:
                    continue
                f = lambda k: f"{_ps(d[k]):.1f}" if k in d else "-"  # noqa: E731
                L.append(f"| {style} | {n} | {corner} | {_ps(d['delay']):.1f} | {_ps(d['delay'])/n:.2f} | "
                         f"{f('delay_clk')} | {f('delay_ci')} | {f('precharge')} | {f('cycle')} | "
                         f"{d['energy']*1e12:.4f} | {ar[style]:.2f} |")
    L += ["", "## Fitted delay = a + b*n (+ c*n^2)", "",
          "Least squares over the lengths above; the n^2 term is kept only where the linear fit misses",
          "a point by more than 3 %.", "",
          "| style | corner | a ps | b ps/bit | c ps/bit^2 | linear fit max error | kept |",
          "|---|---|---|---|---|---|---|"]
    fits = {}
    for style in STYLES:
        for corner in CORNER_NAMES:
            ns = [n for n in lengths if (style, n, corner) in data]
            if len(ns) < 2:
                continue
            ft = fit(ns, [_ps(data[(style, n, corner)]["delay"]) for n in ns])
            fits[(style, corner)] = ft
            L.append(f"| {style} | {corner} | {ft['a']:.1f} | {ft['b']:.2f} | {ft['c']:.4f} | "
                     f"{ft['lin_err']*100:.1f} % | {'a+bn+cn^2' if ft['quad'] else 'a+bn'} |")
    L += ["", "## Figures asked for", ""]
    for n in (16, 64):
        if not all(("kit", n, c) in data for c in CORNER_NAMES):
            continue
        L.append(f"Per-bit delay at {n} bits (ratio = kit chain delay / this chain's delay, > 1 is faster "
                 "than the kit):")
        L.append("")
        L.append("| style | corner | ps/bit | ratio vs kit |")
        L.append("|---|---|---|---|")
        for corner in CORNER_NAMES:
            kd = data[("kit", n, corner)]["delay"]
            for s in (s for s in STYLES if (s, n, corner) in data):
                d = data[(s, n, corner)]["delay"]
                L.append(f"| {s} | {corner} | {_ps(d)/n:.2f} | {kd/d:.2f} |")
        L.append("")
    if all(("dynamic", n, c) in data and ("kit", n, c) in data and ("static", n, c) in data
           for n in (16, 64) for c in CORNER_NAMES):
        d16, s16, k16 = (data[(s, 16, "typ")]["delay"] for s in ("dynamic", "static", "kit"))
        slowest = max(("dynamic", "static", "kit"), key=lambda x: data[(x, 16, "typ")]["delay"])
        quad = [f"{s} {c}" for (s, c), ft in fits.items() if ft["quad"]]
        L += ["Reading: " + ("every chain grows linearly (no n^2 term is needed: every bit is a "
                             "restoring gate, so wire RC does not accumulate along the chain)." if not quad else
                             f"an n^2 term is needed for {', '.join(quad)}."),
              f"At 16 bits typ the CMOS dynamic chain takes {_ps(d16)/16:.0f} ps/bit, "
              f"{d16/s16:.2f}x the static chain and {d16/k16:.2f}x the kit chain"
              + (" (the slowest of the three): each NORA stage evaluates through three devices in "
                 "series (clocked foot or head plus the A1/A2 pair), the P stages through PMOS, and "
                 "no stage has an inverter to buffer its 10 fF." if slowest == "dynamic" else "."),
              f"The static slice runs at {k16/s16:.2f}x the kit chain's speed for "
              f"{ar['static']/ar['kit']:.2f}x its area per bit.", ""]
    if all((s, n, c) in data for s in CLOCKED for n in (16,) for c in CORNER_NAMES):
        L += ["BiCMOS against CMOS dynamic (issue #7), same bench, delay = max(d_clk, d_ci). At 64 bits",
              "the BiCMOS delay is the fit above (a + b*n), not a simulation (see LENGTHS_STYLE):", "",
              "| bits | corner | bicmos ps | dynamic ps | bicmos / dynamic | energy pJ bicmos / dynamic |",
              "|---|---|---|---|---|---|"]
        for n in (16, 64):
            for corner in CORNER_NAMES:
                d = data[("dynamic", n, corner)]
                b = data.get(("bicmos", n, corner))
                ft = fits[("bicmos", corner)]
                bd = b["delay"] if b else (ft["a"] + ft["b"] * n + ft["c"] * n * n) * 1e-12
                be = f"{b['energy']*1e12:.3f}" if b else "-"
                L.append(f"| {n} | {corner} | {_ps(bd):.0f}{'' if b else ' (fit)'} | {_ps(d['delay']):.0f} | "
                         f"{bd/d['delay']:.2f} | {be} / {d['energy']*1e12:.3f} |")
        L += ["", "At 1.2 V an npn can lift a node only to VDD - VBE (~0.8 V at these currents), so every",
              "BiCMOS stage finishes its swing through MOS devices and adds the npn's base charging to",
              "the MOS stage's own delay; at 10 fF per carry the npn's current gain does not pay for that.", ""]
    L += ["Brief's target, reported (not a pass/fail check): CMOS dynamic carry per bit vs "
          f"{TARGET_PS_PER_BIT:.0f} ps/bit:", ""]
    for corner in CORNER_NAMES:
        for n in lengths:
            if ("dynamic", n, corner) in data:
                pb = _ps(data[("dynamic", n, corner)]["delay"]) / n
                L.append(f"- {corner}, {n} bits: {pb:.2f} ps/bit -> "
                         f"{'meets' if pb <= TARGET_PS_PER_BIT else 'misses'} {TARGET_PS_PER_BIT:.0f} ps/bit")
    L += ["", "## Runs", "",
          f"`python -m ubmanch.carrylen` runs all {stats['jobs']} benches in parallel "
          f"({stats['procs']} processes, {stats['seconds']:.0f} s on this machine).",
          "tests/test_carrylen.py re-simulates the 4- and 16-bit points of every style at typ and",
          "slow (BiCMOS: the 4-bit points) and checks them against the table above within 10 %; the",
          "other points run only in `make report`.", "",
          "![delay vs bits](carry_length.png)", ""]
    REPORT.write_text("\n".join(L))
    plot(data)
    return fits


def plot(data):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(7, 4.5))
    style_col = {"static": "tab:blue", "dynamic": "tab:red", "bicmos": "tab:green", "kit": "tab:gray"}
    for s in STYLES:
        for corner, ls in (("typ", "-"), ("slow", "--")):
            ns = sorted(n for (st, n, c) in data if st == s and c == corner)
            if ns:
                ax.plot(ns, [_ps(data[(s, n, corner)]["delay"]) for n in ns], ls, marker="o",
                        color=style_col[s], label=f"{s} {corner}")
    ax.set_xscale("log", base=2)
    ax.set_yscale("log")
    ax.set_xticks(LENGTHS)
    ax.set_xticklabels([str(n) for n in LENGTHS])
    ax.set_xlabel("bits")
    ax.set_ylabel("carry delay (ps)")
    ax.set_title(f"Carry chain delay, {CARRY_LOAD*1e15:.0f} fF per carry node (Magic C+R, ngspice)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(PLOT, dpi=110, metadata={"Software": None})
    plt.close(fig)


def parse_report(path=REPORT):
    """{(style, n, corner): {delay, delay_clk, delay_ci, precharge, cycle, energy}} from the table (s, J)."""
    out = {}
    for l in Path(path).read_text().splitlines():
        f = [x.strip() for x in l.strip().strip("|").split("|")]
        if len(f) == 11 and f[0] in STYLES and f[1].isdigit():
            num = lambda x: None if x == "-" else float(x) * 1e-12  # noqa: E731
            out[(f[0], int(f[1]), f[2])] = dict(delay=num(f[3]), delay_clk=num(f[5]), delay_ci=num(f[6]),
                                                precharge=num(f[7]), cycle=num(f[8]), energy=num(f[9]))
    return out


def step_check(procs=None):
    """Largest relative delay difference at 16 bits, typ: TSTEP vs TSTEP/4 (STEP_STYLES)."""
    a, _ = simulate((16,), ("typ",), STEP_STYLES, procs=procs, run_dir=OUT / "step1")
    b, _ = simulate((16,), ("typ",), STEP_STYLES, procs=procs, tstep=TSTEP / 4, run_dir=OUT / "step4")
    worst = 0.0
    for k in a:
        for q in ("delay", "delay_clk", "delay_ci", "precharge"):
            if q in a[k]:
                worst = max(worst, abs(a[k][q] - b[k][q]) / b[k][q])
    return worst


def main(argv):
    lengths = tuple(int(x) for x in argv if x.isdigit()) or LENGTHS
    t0 = time.time()
    procs = core.cpus()
    if "--from-results" in argv:     # the report again from the last full run's results.json
        raw = json.loads((OUT / "results.json").read_text())
        data = {(k.split("|")[0], int(k.split("|")[1]), k.split("|")[2]): v for k, v in raw.items()}
        _, nodes = prepare()
        secs = json.loads((OUT / "run_seconds.json").read_text())["seconds"]
        lengths = LENGTHS
    else:
        data, nodes = simulate(lengths, procs=procs)
        secs = time.time() - t0
        OUT.mkdir(parents=True, exist_ok=True)
        (OUT / "run_seconds.json").write_text(json.dumps({"seconds": secs, "procs": procs}))
    for k in sorted(data):
        d = data[k]
        print(f"[carrylen] {k[0]:8s} {k[1]:3d} {k[2]:5s} delay {_ps(d['delay']):8.1f} ps "
              f"({_ps(d['delay'])/k[1]:.2f} ps/bit) energy {d['energy']*1e12:.4f} pJ"
              + (f" clk {_ps(d['delay_clk']):.1f} ci {_ps(d['delay_ci']):.1f} pre {_ps(d['precharge']):.1f}"
                 if k[0] == "dynamic" else ""), flush=True)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "results.json").write_text(json.dumps({"|".join(map(str, k)): v for k, v in data.items()}, indent=1))
    if lengths != LENGTHS:
        print("[carrylen] partial run: report not written")
        return
    step = step_check(procs)
    njobs = sum((2 if s in CLOCKED else 1) * len(lengths_of(s)) for s in STYLES) * len(CORNER_NAMES)
    write_report(data, nodes, dict(jobs=njobs, procs=procs, seconds=secs), step)
    print(f"[carrylen] {REPORT.relative_to(ROOT)}, {PLOT.relative_to(ROOT)} ({secs:.0f} s)")


if __name__ == "__main__":
    main(sys.argv[1:])
