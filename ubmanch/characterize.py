"""NLDM characterisation of extracted netlists on ngspice.

One bench per (cell, corner, arc, side-input state): the related input makes
one full pulse (rise, then fall) with the other inputs held at the state, the
output drives a capacitor.  Each table point is one transient; many points run
in one ngspice process (`alterparam` + `reset`, `option temp` after `reset`,
no `.temp` card, see /tmp/probe_sim/FINDINGS.md), and the processes run in
parallel (multiprocessing, os.cpu_count()).

Conventions, from the spec's [liberty] (kit_conventions(); the kit's values, checked against
the kit Liberty by tests/test_spec.py):
- index_1 input transition, index_2 load: the kit peer's cell_rise indexes;
- delays from 50 % input to 50 % output (input/output_threshold_pct);
- transitions 20-80 % (slew_lower/upper_threshold_pct) with
  slew_derate_from_library 1, so the table holds the measured 20-80 time and the
  applied input ramp has its 20-80 time equal to the index value.
Internal energy (pJ): the energy drawn from VDD over the half period of that
output edge, less the DC current before the pulse times that time, less, for a
rising output, VDD * C_load * (output swing actually made in that half period):
the switching energy a timer adds from the load itself.
Input capacitance: the charge the input source delivers over its edge / VDD,
at the first table point (fastest slew, lightest load) of the chosen state.

Side-input state: for each arc and each output edge, every sensitising state is
simulated at three probe points of the table's diagonal; the state with the
largest summed delay is used for the whole table of that edge and recorded.

Time step: the tran step (ngspice's maximum step) is STEP_FRACTION of a time
scale of the point (see _step), clamped to [STEP_MIN, STEP_MAX]; step_check()
compares it with a 4x finer step.  The figures measured on this machine are
written to reports/compare_kit.md ("Time step check").
"""
import itertools
import json
import os
import re
import shutil
import subprocess
import time
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

from . import kit, spec
from .cells import ROOT

OUT = ROOT / "build" / "char"
KIT_LIB = spec.kit_lib()
SPICEINIT = "libs.tech/ngspice/.spiceinit"

STEP_FRACTION = 1 / 30     # of (0.1 x full input ramp + 20 ps + expected output 20-80 time)
STEP_NS_PER_PF = 3.0       # lower bound of the output 20-80 time per load (x2 cells ~4)
STEP_RAMP_PART = 0.1       # the output edge under a slow ramp is at least ~this fraction of it
STEP_MIN = 0.5e-12
STEP_MAX = 200e-12
SETTLE_BASE = 0.3e-9        # s after the input ramp, plus:
SETTLE_NS_PER_PF = 40.0    # half-period allowance for the load, checked by SETTLED
SLICE_SETTLE = 1.5e-9      # s more per half period for a 4-stage slice's slow tail
SETTLED = 0.02             # output must be within 2 % of a rail at each half-period end


def model_lines(corner: str, *netlists) -> list:
    """The kit model sections a deck needs: MOS always, the HBT's only for netlists that
    use npn13G2 (so MOS-only decks stay as they were)."""
    c = CORNERS[corner]
    out = [f".lib cornerMOSlv.lib {c.lib}"]
    if any("npn13g2" in Path(n).read_text().lower() for n in netlists):
        out.append(f".lib cornerHBT.lib {c.hbt}")
    return out


CORNERS = spec.corners()           # name -> spec.Corner (MOS and HBT sections, VDD, temperature)
DEFAULT_CORNERS = spec.shipped()    # the corners the Liberty ships


class CharError(RuntimeError):
    pass


# ---------------------------------------------------------------- kit conventions

def kit_conventions():
    """Index values and thresholds of our Liberty: the spec's [liberty] (the kit's own values,
    checked against the kit Liberty by tests/test_spec.py)."""
    conv = spec.conventions()
    if conv["slew_derate"] != 1.0:
        raise CharError("spec: slew_derate_from_library is not 1; the benches apply the index as the 20-80 time")
    return conv


# ---------------------------------------------------------------- logic

def logic(function, values):
    """Evaluate a Liberty function string ('!((A1&A2)|B1)', also * + ') on {pin: 0/1}."""
    expr = function.replace("*", "&").replace("+", "|")
    py = re.sub(r"!", " not ", expr).replace("&", " and ").replace("|", " or ")
    py = re.sub(r"\b([A-Za-z_]\w*)\b",
                lambda m: m.group(1) if m.group(1) in ("not", "and", "or") else str(bool(values[m.group(1)])), py)
    return int(eval(py))  # noqa: S307 - our own cell table


def arcs(inputs, function, max_states=0):
    """[(pin, sense, [side states])]; a state is a dict of the other inputs. With max_states,
    only the first that many sensitising states of each pin are kept."""
    out = []
    for pin in inputs:
        others = [p for p in inputs if p != pin]
        states, senses = [], set()
        for bits in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, bits))
            lo, hi = logic(function, {**s, pin: 0}), logic(function, {**s, pin: 1})
            if lo != hi:
                states.append(s)
                senses.add("positive_unate" if hi > lo else "negative_unate")
        if len(senses) != 1:
            raise CharError(f"pin {pin} of {function}: non-unate or no arc ({senses})")
        out.append((pin, senses.pop(), states[:max_states] if max_states else states))
    return out


def when(state):
    return "&".join(("" if v else "!") + p for p, v in state.items())


# ---------------------------------------------------------------- benches

@dataclass
class Bench:
    cell: str          # cell name as in the tables and errors
    subckt: str        # subckt name in the netlist
    netlist: str       # path
    ports: tuple       # subckt port order
    pin: str           # related input
    out: str
    sense: str
    state: dict
    corner: str
    points: tuple      # ((i, j), ...)
    step_scale: float = 1.0
    settle_extra: float = 0.0  # s added to each half period (deep cells: a slice's 4 stages)


def _ramp(slew, conv):
    return slew / (conv["slew_hi"] - conv["slew_lo"])


def _times(slew, load, conv, extra=0.0):
    ramp = _ramp(slew, conv) * 1e-9
    t0 = 0.1e-9
    th = ramp + SETTLE_BASE + extra + SETTLE_NS_PER_PF * load * 1e-9
    return t0, ramp, th


def _step(slew, load, conv, scale):
    scale_ns = STEP_RAMP_PART * _ramp(slew, conv) + 0.02 + STEP_NS_PER_PF * load
    s = min(max(scale_ns * 1e-9 * STEP_FRACTION, STEP_MIN), STEP_MAX)
    return s * scale


def _deck(b: Bench, conv):
    c = CORNERS[b.corner]
    v = c.vdd
    lines = [f"* {b.cell} {b.pin}->{b.out} {when(b.state)} {b.corner}",
             *model_lines(b.corner, b.netlist),
             f".include {b.netlist}",
             f".param vdd={v} ramp=1n cl=1p t0=0.1n th=2n",
             ".option noinit",
             "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0",
             f"V{b.pin} {b.pin} 0 PWL(0 0 {{t0}} 0 {{t0+ramp}} {{vdd}} {{t0+th}} {{vdd}} {{t0+th+ramp}} 0)"]
    for p, val in b.state.items():
        lines.append(f"V{p} {p} 0 {v if val else 0}")
    lines.append(f"X1 {' '.join(b.ports)} {b.subckt}")
    lines.append(f"CL {b.out} 0 {{cl}}")
    lines += [".control", "set num_threads=1"]   # OpenMP threads cost 10x wall time on a loaded machine
    vin, vout = conv["delay_in"] * v, conv["delay_out"] * v
    lo, hi = conv["slew_lo"] * v, conv["slew_hi"] * v
    neg = b.sense == "negative_unate"
    for k, (i, j) in enumerate(b.points):
        slew, load = conv["index_1"][i], conv["index_2"][j]
        t0, ramp, th = _times(slew, load, conv, b.settle_extra)
        stop = t0 + 2 * th
        lines += [f"echo @@PT {k}",
                  f"alterparam ramp={ramp:.6e}", f"alterparam cl={load*1e-12:.6e}",
                  f"alterparam t0={t0:.6e}", f"alterparam th={th:.6e}",
                  "reset", f"option temp={c.temp}",
                  f"tran {_step(slew, load, conv, b.step_scale):.4e} {stop:.6e}"]
        for h, ein in ((1, "rise"), (2, "fall")):
            eout = ("fall" if ein == "rise" else "rise") if neg else ein
            a, z = t0 + (h - 1) * th, t0 + h * th
            first, second = (hi, lo) if eout == "fall" else (lo, hi)
            lines += [
                f"meas tran d{h} trig v({b.pin}) val={vin:.6g} {ein}=1 targ v({b.out}) val={vout:.6g} {eout}=1",
                f"meas tran s{h} trig v({b.out}) val={first:.6g} {eout}=1 targ v({b.out}) val={second:.6g} {eout}=1",
                f"meas tran q{h} integ i(vvdd) from={a:.6e} to={z:.6e}",
                f"meas tran c{h} integ i(v{b.pin}) from={a:.6e} to={z:.6e}",
                f"meas tran i{h} find i(vvdd) at={z - 2e-12:.6e}",
                f"meas tran y{h} find v({b.out}) at={z - 2e-12:.6e}",
            ]
        lines += [f"meas tran i0 find i(vvdd) at={t0 - 1e-12:.6e}",
                  f"meas tran y0 find v({b.out}) at={t0 - 1e-12:.6e}",
                  "destroy all"]
    lines += ["echo @@END", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


_MEAS = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")


def _run(args):
    """Run one bench in its own folder; return list of per-point result dicts."""
    b, conv, folder = args
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(SPICEINIT), folder / ".spiceinit")
    (folder / "bench.sp").write_text(_deck(b, conv))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", str(kit.pdk_root()))
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env,
                       capture_output=True, text=True, timeout=3600)
    (folder / "ngspice.log").write_text(p.stdout + p.stderr)
    blocks = re.split(r"^@@PT (\d+)\s*$", p.stdout, flags=re.M)
    got = {int(blocks[n]): blocks[n + 1] for n in range(1, len(blocks) - 1, 2)}
    c = CORNERS[b.corner]
    res = []
    for k, (i, j) in enumerate(b.points):
        where = (f"cell {b.cell}, arc {b.pin}->{b.out} when {when(b.state) or '-'}, corner {b.corner}, "
                 f"point slew={conv['index_1'][i]} ns load={conv['index_2'][j]} pF")
        text = got.get(k)
        if text is None:
            raise CharError(f"{where}: ngspice stopped (exit {p.returncode}); log {folder/'ngspice.log'}")
        vals = dict((m.group(1), float(m.group(2))) for m in map(_MEAS.match, text.splitlines()) if m)
        need = [f"{n}{h}" for h in (1, 2) for n in "dsqciy"] + ["i0", "y0"]
        missing = [n for n in need if n not in vals]
        if missing:
            why = "no convergence" if re.search(r"timestep too small|aborted|singular", text) else "measure failed"
            raise CharError(f"{where}: {why} ({', '.join(missing)}); log {folder/'ngspice.log'}")
        neg = b.sense == "negative_unate"
        r = {"i": i, "j": j}
        for h in (1, 2):
            ein = "rise" if h == 1 else "fall"
            eout = ("fall" if ein == "rise" else "rise") if neg else ein
            yend = vals[f"y{h}"]
            rail = c.vdd if eout == "rise" else 0.0
            if abs(yend - rail) > SETTLED * c.vdd:
                raise CharError(f"{where}: output {eout} did not settle (V={yend:.4g} at half-period end)")
            _, _, th = _times(conv["index_1"][i], conv["index_2"][j], conv, b.settle_extra)
            e = -c.vdd * vals[f"q{h}"] + c.vdd * vals["i0"] * th   # J, static (DC, before the pulse) removed
            if eout == "rise":     # the charge that went into the load came from VDD
                e -= conv["index_2"][j] * 1e-12 * c.vdd * (vals[f"y{h}"] - vals[f"y{h-1}"])
            r[eout] = dict(delay=vals[f"d{h}"] * 1e9, slew=vals[f"s{h}"] * 1e9, energy=e * 1e12,
                           cin=abs(vals[f"c{h}"]) / c.vdd * 1e12, in_edge=ein)
        res.append(r)
    return res


def _leak_deck(cell, subckt, netlist, ports, inputs, corner):
    c = CORNERS[corner]
    lines = [f"* leakage {cell} {corner}", *model_lines(corner, netlist), f".include {netlist}",
             ".param " + " ".join(f"v_{p}=0" for p in inputs), ".option noinit",
             f"Vvdd VDD 0 {c.vdd}", "Vvss VSS 0 0"]
    lines += [f"V{p} {p} 0 {{v_{p}}}" for p in inputs]
    lines += [f"X1 {' '.join(ports)} {subckt}", ".control", "set num_threads=1"]
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        lines += [f"alterparam v_{p}={c.vdd if b else 0}" for p, b in zip(inputs, bits)]
        lines += ["reset", f"option temp={c.temp}", "op", f"let lk{k} = -vvdd#branch",
                  f"echo @@LK {k} $&lk{k}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _run_leak(args):
    cell, subckt, netlist, ports, inputs, corner, folder = args
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(SPICEINIT), folder / ".spiceinit")
    (folder / "leak.sp").write_text(_leak_deck(cell, subckt, netlist, ports, inputs, corner))
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=folder, env=env, capture_output=True, text=True)
    (folder / "ngspice.log").write_text(p.stdout + p.stderr)
    vals = {int(k): float(v) for k, v in re.findall(r"^@@LK (\d+) ([-+0-9.eE]+)\s*$", p.stdout, re.M)}
    out = []
    for k, bits in enumerate(itertools.product((0, 1), repeat=len(inputs))):
        if k not in vals:
            raise CharError(f"cell {cell}, leakage, corner {corner}, state "
                            f"{when(dict(zip(inputs, bits)))}: op failed; log {folder/'ngspice.log'}")
        out.append((when(dict(zip(inputs, bits))), vals[k] * CORNERS[corner].vdd * 1e12))   # pW
    return out


# ---------------------------------------------------------------- driver

@dataclass
class Target:
    """What to characterise: a cell name, its netlist and logic."""
    name: str
    subckt: str
    netlist: str
    ports: tuple
    inputs: tuple
    output: str
    function: str
    max_states: int = 0       # keep only this many sensitising states per pin (0: all)
    settle_extra: float = 0.0  # s added to each half period


def _child_cpu():
    """CPU seconds of finished child processes (pool workers and their ngspice runs)."""
    import resource
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def cpus():
    """os.cpu_count(), or fewer if this process is pinned to fewer (taskset, CI limits)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count()


def _pmap(fn, jobs, procs):
    if procs == 1 or len(jobs) == 1:
        return [fn(j) for j in jobs]
    with Pool(procs) as pool:
        return pool.map(fn, jobs, chunksize=1)


def characterize(targets, corners=DEFAULT_CORNERS, conv=None, procs=None, points=None,
                 chunk=None, out_dir=OUT, step_scale=1.0, quiet=False):
    """Characterise every target at every corner; return {(name, corner): data} and stats."""
    conv = conv or kit_conventions()
    procs = procs or cpus()
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    grid = points or [(i, j) for i in range(n1) for j in range(n2)]
    probe = sorted({(0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1)})
    run_dir = Path(out_dir) / "runs" / f"{os.getpid()}_{time.time_ns()}"   # own folder per call
    t0, cpu0 = time.time(), _child_cpu()
    nsim = 0

    def bench(t, pin, sense, state, corner, pts):
        return Bench(t.name, t.subckt, str(Path(t.netlist).resolve()), t.ports, pin, t.output,
                     sense, state, corner, tuple(pts), step_scale, t.settle_extra)

    # phase 1: probe every sensitising state (and leakage, in the same pool)
    jobs, keys = [], []
    for t in targets:
        for corner in corners:
            for pin, sense, states in arcs(t.inputs, t.function, t.max_states):
                for s in states:
                    keys.append((t.name, corner, pin, when(s)))
                    jobs.append(bench(t, pin, sense, s, corner, probe))
    ljobs = [(t.name, t.subckt, str(Path(t.netlist).resolve()), t.ports, t.inputs, c,
              str(run_dir / f"{t.name}_{c}_leak")) for t in targets for c in corners]
    args = [(b, conv, str(run_dir / f"{b.cell}_{b.corner}_probe{k}")) for k, b in enumerate(jobs)]
    with Pool(procs) as pool:
        lres = pool.map_async(_run_leak, ljobs, chunksize=1)
        pres = pool.map(_run, args, chunksize=1)
        lres = lres.get()
    nsim += sum(len(b.points) for b in jobs)
    best = {}
    for key, b, r in zip(keys, jobs, pres):
        for edge in ("rise", "fall"):
            score = sum(p[edge]["delay"] for p in r)
            k = key[:3] + (edge,)
            if k not in best or score > best[k][0]:
                best[k] = (score, b.state)
    # phase 2: the full table for each chosen (arc, edge) state; one bench per state
    jobs = []
    for t in targets:
        for corner in corners:
            for pin, sense, states in arcs(t.inputs, t.function, t.max_states):
                chosen = {when(best[(t.name, corner, pin, e)][1]): best[(t.name, corner, pin, e)][1]
                          for e in ("rise", "fall")}
                for s in chosen.values():
                    # one bench per input-slew row: the grouping (and so every number) does not
                    # depend on the core count or on which other cells run alongside
                    per = chunk or n2
                    for m in range(0, len(grid), per):
                        jobs.append(bench(t, pin, sense, s, corner, grid[m:m + per]))
    args = [(b, conv, str(run_dir / f"{b.cell}_{b.corner}_{b.pin}_{k}")) for k, b in enumerate(jobs)]
    tres = _pmap(_run, args, procs)
    nsim += sum(len(b.points) for b in jobs)
    elapsed = time.time() - t0
    shutil.rmtree(run_dir, ignore_errors=True)         # kept only when a run failed
    # assemble
    table = {}
    for b, r in zip(jobs, tres):
        table.setdefault((b.cell, b.corner, b.pin, when(b.state)), []).extend(r)
    data = {}
    for t in targets:
        for ci, corner in enumerate(corners):
            d = dict(cell=t.name, corner=corner, vdd=CORNERS[corner].vdd, temp=CORNERS[corner].temp,
                     lib=CORNERS[corner].lib, index_1=conv["index_1"], index_2=conv["index_2"],
                     points=[list(p) for p in grid], function=t.function, output=t.output,
                     step_scale=step_scale, arcs=[], pins={}, max_states=t.max_states)
            for pin, sense, states in arcs(t.inputs, t.function, t.max_states):
                arc = dict(pin=pin, sense=sense, sensitising=[when(s) for s in states])
                for edge in ("rise", "fall"):
                    w = when(best[(t.name, corner, pin, edge)][1])
                    rows = {(p["i"], p["j"]): p[edge] for p in table[(t.name, corner, pin, w)]}
                    arc[f"state_{edge}"] = w
                    mat = lambda key: [[rows[(i, j)][key] if (i, j) in rows else None  # noqa: E731
                                        for j in range(n2)] for i in range(n1)]
                    arc[f"cell_{edge}"] = mat("delay")
                    arc[f"{edge}_transition"] = mat("slew")
                    arc[f"{edge}_power"] = mat("energy")
                    first = rows[grid[0]]
                    d["pins"].setdefault(pin, {})[f"cap_{first['in_edge']}"] = first["cin"]
                d["arcs"].append(arc)
            d["leakage"] = [dict(when=w, value=v) for w, v in lres[targets.index(t) * len(corners) + ci]]
            data[(t.name, corner)] = d
            Path(out_dir).mkdir(parents=True, exist_ok=True)
            (Path(out_dir) / f"{t.name}_{corner}.json").write_text(json.dumps(d, indent=1))
    cpu = _child_cpu() - cpu0
    stats = dict(sims=nsim, seconds=elapsed, procs=procs, rate=nsim / elapsed, cpu_seconds=cpu)
    if not quiet:
        print(f"[char] {len(targets)} cell(s) x {len(corners)} corner(s): {nsim} transient points "
              f"in {elapsed:.1f} s on {procs} processes = {nsim/elapsed:.1f} points/s "
              f"({cpu:.0f} CPU-s in ngspice, {cpu/nsim:.2f} CPU-s/point)", flush=True)
    return data, stats


def step_check(target, corner="typ", procs=None, sub=(0, 3, 6)):
    """Largest difference, tran step vs a 4x finer step, on a sub-grid of every arc.

    Delays and transitions: relative to the fine value.  Internal energies are a
    small difference of large supply integrals and can be ~0 (a falling output), so
    their difference is taken relative to the larger |internal energy| of the two
    edges of that arc at that point.  Input capacitance: at the point it is
    taken from (the first table point).  Returns {quantity: (diff, pin, i, j)}.
    """
    conv = kit_conventions()
    pts = [(i, j) for i in sub for j in sub]
    a, _ = characterize([target], (corner,), conv, procs, pts, out_dir=OUT / "step1", quiet=True)
    b, _ = characterize([target], (corner,), conv, procs, pts, out_dir=OUT / "step4",
                        step_scale=0.25, quiet=True)
    A, B = a[(target.name, corner)], b[(target.name, corner)]
    worst = {}

    def note(key, rel, where):
        if rel >= worst.get(key, (-1,))[0]:
            worst[key] = (rel,) + where

    for x, y in zip(A["arcs"], B["arcs"]):
        for i, j in pts:
            for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                note(key, abs(x[key][i][j] - y[key][i][j]) / abs(y[key][i][j]), (x["pin"], i, j))
            ref = max(abs(y["rise_power"][i][j]), abs(y["fall_power"][i][j]))
            for key in ("rise_power", "fall_power"):
                note(key, abs(x[key][i][j] - y[key][i][j]) / ref, (x["pin"], i, j))
    for pin in A["pins"]:
        for key in ("cap_rise", "cap_fall"):
            u, v = A["pins"][pin][key], B["pins"][pin][key]
            note("pin_" + key, abs(u - v) / v, (pin, 0, 0))
    return worst


def ours(c, netlist=None):
    from .extract import OUT as EXT
    from .cells import logic_function
    # a slice: only the stages from the pin's bit up switch; the lower bits only set the carry
    # into that bit, so one sensitising state per pin stands for all of them
    return Target(c.name, c.name, str(netlist or EXT / f"{c.name}.spice"), c.pins, c.inputs,
                  c.outputs[0], logic_function(c), 1 if c.style == "slice" else 0,
                  SLICE_SETTLE if c.style == "slice" else 0.0)


def kit_target(cell, function, netlist=None):
    from .extract import OUT as EXT, kit_pins
    pins = kit_pins(cell)
    return Target(cell, f"kit_{cell}", str(netlist or EXT / f"kit_{cell}.spice"), pins,
                  tuple(p for p in pins[1:] if p not in ("VDD", "VSS")), pins[0], function)
