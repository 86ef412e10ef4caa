"""Equivalence of the extracted layout and the Verilog model (issue #3 item 6).

    python -m ubmanch.equiv [cell ...]          # every built cell at typ and slow

For each built cell one input vector sequence is driven (a) into ngspice on the
Magic C+R extracted netlist (kit models, one transient per cell and corner) and
(b) into the Verilog model views/ubmanch.v in Icarus (`iverilog -gspecify`,
`vvp -n`). The outputs are sampled at the same times and must agree at every
sample: an analogue sample is 1 above HI x VDD, 0 below LO x VDD and otherwise
undefined, which is a mismatch whatever the model says (as is a model x or z).

Stimulus (all inputs through EDGE linear ramps, outputs loaded with LOAD_PF):
- static cells: a Gray-code walk over every input combination, then some
  multi-bit changes (all bits at once, alternating patterns); one vector per
  PERIOD (longer for a cell whose Liberty needs it: period()), sampled SAMPLE_BEFORE its end;
- dynamic cells (NORA): the clock pin alternates precharge and evaluate phases
  of PERIOD each (N cells: CLK 0 then 1; P cells: CLKB 1 then 0); the data
  change only DATA_AFTER into precharge (legal NORA use), so every input
  combination (same Gray walk and multi-bit changes) is evaluated once; sampled
  SAMPLE_BEFORE the end of each phase; a footless input (cell table `footless`)
  is held off through precharge (N cells 0, P cells 1), as the opposite-type
  dynamic cell that must drive it holds it, and takes its vector value
  DATA_AFTER into evaluate (a monotonic edge, as that driver's evaluate edge);
- the precharge clock buffer: CK is its clock (CK 0 then 1 per cycle), no data;
- 4-bit carry slices (style "slice", 9 data inputs): slice_vectors() instead of
  every combination (see there). A static slice is driven as a static cell; a
  dynamic slice (clock CLK, and CLKB among its inputs) as a dynamic cell with both
  clock pins driven, complementary (CLKB = !CLK, as ubm_pckbuf_x1 gives them):
  N-stage pins (positive unate in CO) and P-stage pins (negative unate) change
  DATA_AFTER into precharge, and a pin a vector marks late is held inactive
  through precharge and takes its value DATA_AFTER into evaluate, so in
  evaluate an N-stage pin only rises and a P-stage pin only falls (NORA).
"""
import functools
import os
import random
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from multiprocessing import Pool
from pathlib import Path

from . import cells as table
from . import extract, kit, liberty, spec
from .char import batch, core
from .char.logic import arcs, pin_pol
from .char.logic import clock_pins as phase_pins   # (pin, Pol) pairs; clock_pins below is this module's
from .char.logic import logic as evaluate

OUT = table.ROOT / "build" / "equiv"
VERILOG = table.ROOT / "views" / "ubmanch.v"

# s per static vector, and per clock phase. 3 ns: the widest P cell (nor8, nine
# PMOS in series) takes 1.98 ns to pass 80 % at slow with 10 fF, so a 2 ns phase
# samples it mid-edge; its minimum evaluate phase is stated in its datasheet.
PERIOD = 3e-9
PHASE_STEP = 0.5e-9     # a cell that needs more than PERIOD (period()) gets this much more, rounded up
EDGE = 50e-12          # s, 0-100 % input ramp
DATA_AFTER = 0.5e-9    # s into precharge where dynamic-cell data change
SAMPLE_BEFORE = 0.1e-9  # s before the end of a vector / phase
LOAD_PF = spec.electrical("carry_load_pf")   # output load (the study's carry load, as views/ubmanch.v's delays)
HI, LO = spec.electrical("equiv_logic_high_part"), spec.electrical("equiv_logic_low_part")   # of VDD
TMAX = 50e-12          # ngspice maximum time step: samples within 1.3 mV of a 5 ps step (nor8, slow)
CLOCK_CYCLES = 4       # cycles for the clock buffer
SLICE_RANDOM = 24      # seeded random vectors per slice (slice_vectors)
SLICE_SEED = 4         # their seed: the same vectors on every run


class EquivError(RuntimeError):
    pass


@dataclass
class Sample:
    t: float           # s
    what: str          # vector / phase description for messages


@dataclass
class Stimulus:
    pins: tuple                        # driven pins (inputs and clock)
    waves: dict                        # pin -> [(t_ramp_start, value)], first at t=0
    samples: list                      # [Sample]
    stop: float


@dataclass
class Result:
    cell: str
    corner: str
    samples: int
    mismatches: list = field(default_factory=list)
    seconds: float = 0.0
    low1: float = 1.0      # lowest sample / VDD where the model says 1
    high0: float = 0.0     # highest sample / VDD where the model says 0

    @property
    def ok(self):
        return not self.mismatches


# ---------------------------------------------------------------- vectors

def gray(n):
    return [i ^ (i >> 1) for i in range(1 << n)]


def multibit(n):
    """Multi-bit changes: all bits rise, all fall, alternating patterns and their
    complements (every bit changes)."""
    full = (1 << n) - 1
    alt = sum(1 << k for k in range(0, n, 2))
    return [full, 0, alt, full ^ alt, full, alt, 0, full ^ alt]


def vectors(n):
    """Every combination (Gray walk), then multibit(n)."""
    return gray(n) + multibit(n)


def clock_pins(c):
    """{clock pin: (precharge level, evaluate level)} of a dynamic cell or slice; {} if static.
    A dynamic slice has two, CLK (c.clock) and CLKB (among its inputs), CLKB = !CLK."""
    if c.style == "slice":
        if not c.clock:
            return {}
        return {q: (pl.pre, pl.ev) for q, pl in phase_pins(c)}
    if c.style == "clock":
        return {c.inputs[0]: (0, 1)}       # CK: 0 then 1 per cycle
    if c.style in ("dyn_n", "bi_n"):
        return {c.clock: (0, 1)}
    if c.style in ("dyn_p", "bi_p"):
        return {c.clock: (1, 0)}
    return {}


def data_pins(c):
    return tuple(p for p in c.inputs if p not in clock_pins(c))


def active(c):
    return dict(_active(c))


@functools.lru_cache(maxsize=None)      # a slice's unateness walk costs ~0.6 s
def _active(c):
    """{data pin: its active level}: for a slice the level that can only raise CO (1 for a
    pin CO is positive unate in, 0 for a negative unate one: the odd stages' active-low G/P;
    in a dynamic slice the N stages' and the P stages' pins, whose legal evaluate edge goes to
    that level); for an N cell 1, for a P cell 0."""
    if c.style != "slice":
        return {p: 0 if c.style in ("dyn_p", "bi_p") else 1 for p in data_pins(c)}
    out = {p: int(sense == "positive_unate")
           for p, sense, _ in arcs(data_pins(c), table.logic_function(c), 1)}
    if c.clock:
        for p, a in out.items():
            if pin_pol(c, p).act != a:
                raise EquivError(f"{c.name}: {p} is {'positive' if a else 'negative'} unate in CO, "
                                 f"but its stage's legal evaluate edge goes to {pin_pol(c, p).act}")
    return out


def slice_vectors(c, seed=SLICE_SEED, n_random=SLICE_RANDOM):
    """[(vector over data_pins(c), late pins)] for a carry slice (not all 2^9 vectors). In
    logical terms (stage k: generate g_k, propagate p_k, carry c_k into it, c_0 = CI; a pin is
    1 at its active() level):
    - each stage k, each (g_k, p_k) of kill 00, propagate 01, generate 10 and 11, with carry
      in 0 and 1: for k = 0 from CI, for k > 0 made by stage k-1 (generate / kill: g, p =
      c_k, 0; the stages and CI below it off); the stages above k propagate, so CO shows stage
      k's carry out: all 8 rows of every stage's AOI/OAI truth table, and its carry in and
      out through the neighbours (4 x 4 x 2 = 32 vectors);
    - a full ripple from CI through all four stages propagating, both ways: CI 0, 1, 0, 1
      (CO falls and rises twice); in the first rise CI is late (a dynamic slice: CI rises in
      evaluate and the carry ripples from the pin; in the second the clock launches it);
    - multibit() over the pins (every pin rises / falls at once, alternating patterns);
    - SLICE_RANDOM vectors from random.Random(seed), each pin late with probability 1/2.
    Late pins matter only in a dynamic slice (see stimulus())."""
    data, act = data_pins(c), active(c)
    n = len(c.stages)
    f = table.logic_function(c)

    def vec(logical, late=(), want=None):
        v = sum(((logical.get(p, 0) if act[p] else 1 - logical.get(p, 0)) << i) for i, p in enumerate(data))
        if want is not None and evaluate(f, _bits(v, data)) != want:
            raise EquivError(f"{c.name}: slice vector {logical} gives CO != {want}")
        return v, frozenset(late)

    out = []
    for k in range(n):
        for g, pp in ((0, 0), (0, 1), (1, 0), (1, 1)):
            for cin in (0, 1):
                s = {f"G{k}": g, f"P{k}": pp}
                s.update({f"P{j}": 1 for j in range(k + 1, n)})
                if k == 0:
                    s["CI"] = cin
                else:
                    s[f"G{k - 1}"] = cin
                out.append(vec(s, want=int(g or (pp and cin))))
    ripple = {f"P{j}": 1 for j in range(n)}
    for cin, late in ((0, ()), (1, ("CI",)), (0, ()), (1, ())):
        out.append(vec({**ripple, "CI": cin}, late, want=cin))
    out += [(v, frozenset()) for v in multibit(len(data))]
    rnd = random.Random(seed)
    for _ in range(n_random):
        out.append((rnd.getrandbits(len(data)), frozenset(p for p in data if rnd.random() < 0.5)))
    return out


def _bits(v, pins):
    return {p: (v >> k) & 1 for k, p in enumerate(pins)}


def _desc(vals):
    return " ".join(f"{p}={v}" for p, v in vals.items())


@functools.lru_cache(None)
def _lib(corner):
    return liberty.parse((liberty.VIEWS / f"{liberty.LIB_NAME}_{corner}.lib").read_text())


def period(c):
    """s per static vector, and per clock phase, for cell c: PERIOD, or longer where the cell's
    own Liberty (every corner) says an output edge would not be over by the sample. An edge
    starts at the clock edge, or DATA_AFTER into evaluate for a pin the bench may hold off
    (a slice's late pins, a footless input); it is over at delay + transition (the 50 % point
    plus a whole 20-80 ramp) at the bench's LOAD_PF. ubm_carry4_bi at slow needs 4 ns: a late
    CI ripples through its four BiCMOS stages to CO (a 3 ns phase sampled CO at 0.55 V)."""
    late = set(data_pins(c)) if c.style == "slice" and c.clock else set(c.footless)
    need = 0.0
    for corner in core.DEFAULT_CORNERS:
        lib = _lib(corner)
        cell = lib.group("cell", c.name)
        if cell is None:
            raise EquivError(f"{c.name}: not in the {corner} Liberty, so no bench phase can be sized")
        for pin in (p for p in cell.groups_of("pin") if p.name in c.outputs):
            for t in pin.groups_of("timing"):
                if t.attrs.get("timing_type", "combinational").startswith(("setup", "hold")):
                    continue
                start = DATA_AFTER * 1e9 if t.attrs.get("related_pin", "").strip('"') in late else 0.0
                for e in ("rise", "fall"):
                    d, tr = (liberty.at_load(t, k, lib, LOAD_PF) for k in (f"cell_{e}", f"{e}_transition"))
                    if d is not None:
                        need = max(need, start + d + tr)
    need = need * 1e-9 + SAMPLE_BEFORE
    return max(PERIOD, round(PHASE_STEP * -(-need // PHASE_STEP), 15))


def stimulus(c):
    clocks, data = clock_pins(c), data_pins(c)
    T = period(c)
    seq = slice_vectors(c) if c.style == "slice" else [(v, frozenset()) for v in vectors(len(data))]
    if not clocks:
        waves = {p: [] for p in data}
        samples = []
        for k, (v, _) in enumerate(seq):
            vals = _bits(v, data)
            for p in data:
                waves[p].append((k * T, vals[p]))
            samples.append(Sample((k + 1) * T - SAMPLE_BEFORE, f"vector {k} ({_desc(vals)})"))
        return Stimulus(data, waves, samples, len(samples) * T)
    if c.style == "clock":
        seq = [(0, frozenset())] * CLOCK_CYCLES
    if c.style not in ("clock", "slice", "dyn_n", "dyn_p", "bi_n", "bi_p"):
        raise EquivError(f"{c.name}: no stimulus for style {c.style}")
    act = active(c)
    waves = {p: [] for p in (*clocks, *data)}
    samples = []
    ck = " ".join(f"{q}={{}}" for q in clocks)
    for k, (v, late) in enumerate(seq):
        t = 2 * k * T
        vals = _bits(v, data)
        for q, (pre, ev) in clocks.items():
            waves[q] += [(t, pre), (t + T, ev)]
        for p in data:
            if p in c.footless or p in late:
                # held off through precharge (inactive), its value DATA_AFTER into evaluate
                waves[p] += [(t + DATA_AFTER if k else 0.0, 1 - act[p]), (t + T + DATA_AFTER, vals[p])]
            else:
                waves[p].append((t + DATA_AFTER if k else 0.0, vals[p]))
        d = f"cycle {k} ({_desc(vals)})" if data else f"cycle {k}"
        if late & set(data):
            d += f" late {','.join(p for p in data if p in late)}"
        samples.append(Sample(t + T - SAMPLE_BEFORE,
                              f"{d}, precharge {ck.format(*(pe[0] for pe in clocks.values()))}"))
        samples.append(Sample(t + 2 * T - SAMPLE_BEFORE,
                              f"{d}, evaluate {ck.format(*(pe[1] for pe in clocks.values()))}"))
    for p in data:     # NORA: an edge inside evaluate only goes to the pin's active level
        for t, val in _changes(waves[p]):
            if t % (2 * T) >= T and val != act[p]:
                raise EquivError(f"{c.name}: {p} goes to {val} in evaluate at t={t * 1e9:.3f} ns")
    return Stimulus(tuple(waves), waves, samples, len(seq) * 2 * T)


def _changes(wave):
    """[(t, value)] with repeats dropped; first entry at t=0."""
    out = []
    for t, v in wave:
        if not out or out[-1][1] != v:
            out.append((t, v))
    return out


# ---------------------------------------------------------------- ngspice

def deck(c, st, netlist, corner):
    cor = core.CORNERS[corner]
    v = cor.vdd
    ports = c.pins            # extract.extract_ours puts the subckt ports in this order
    L = [f"* equiv {c.name} {corner}", *core.model_lines(corner, netlist), f".include {netlist}",
         ".option noinit", f"Vvdd VDD 0 {v}", "Vvss VSS 0 0"]
    for p in st.pins:
        ch_ = _changes(st.waves[p])
        pts = [f"0 {ch_[0][1] * v}"]
        for t, val in ch_[1:]:
            pts.append(f"{t:.6e} {(1 - val) * v}")
            pts.append(f"{t + EDGE:.6e} {val * v}")
        L.append(f"V{p} {p} 0 PWL({' '.join(pts)})")
    L.append(f"X1 {' '.join(ports)} {c.name}")
    L += [f"CL{o} {o} 0 {LOAD_PF * 1e-12:.4e}" for o in c.outputs]
    L += [".control", "set num_threads=1", "reset", f"option temp={cor.temp}",
          f"tran 5p {st.stop:.6e} 0 {TMAX:.4e}"]
    for k, s in enumerate(st.samples):
        for o in c.outputs:
            L.append(f"meas tran s{k}_{o.lower()} find v({o}) at={s.t:.6e}")
    L += ["quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def spice(c, st, netlist, corner, folder):
    """{(k, out): volts} from one ngspice transient; a run that stalls ('timestep too small', the
    VBIC npn13G2 now and then) is run again under char.core.FALLBACKS (as char.batch runs them), one
    setting after the other."""
    text = deck(c, st, Path(netlist).resolve(), corner)
    got, stalled = _spice_once(c, st, text, corner, folder)
    for k, opt in enumerate(batch.FALLBACKS):
        if not stalled:
            break
        got, stalled = _spice_once(c, st, batch.with_fallback(text, opt), corner, folder / f"fallback{k}")
    if stalled:         # a run cut short is no verdict on the cell: name the cause, not "no value"
        raise EquivError(f"{c.name} {corner}: ngspice stalled ('timestep too small') under every setting of "
                         f"char.core.FALLBACKS; logs under {folder}")
    return got


def _spice_once(c, st, text, corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(core.SPICEINIT), folder / ".spiceinit")
    (folder / "equiv.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    env.setdefault("PDK_ROOT", str(kit.pdk_root()))
    p = subprocess.run(["ngspice", "-b", "equiv.sp"], cwd=folder, env=env,
                       capture_output=True, text=True, timeout=1800)
    (folder / "ngspice.log").write_text(p.stdout + p.stderr)
    got = {}
    names = {f"s{k}_{o.lower()}": (k, o) for k in range(len(st.samples)) for o in c.outputs}
    for line in p.stdout.splitlines():
        f = line.split()
        if len(f) >= 3 and f[1] == "=" and f[0] in names:
            try:
                got[names[f[0]]] = float(f[2])
            except ValueError:
                pass
    if not got:
        raise EquivError(f"{c.name} {corner}: ngspice gave no samples (exit {p.returncode}); "
                         f"log {folder / 'ngspice.log'}")
    return got, len(got) < len(names) and "timestep too small" in (p.stdout + p.stderr).lower()


def level(volts, vdd):
    """The sampling gate: '1' strictly above HI x VDD, '0' strictly below LO x VDD, else 'x' ('?': no sample)."""
    if volts is None:
        return "?"
    if volts > HI * vdd:
        return "1"
    if volts < LO * vdd:
        return "0"
    return "x"


# ---------------------------------------------------------------- Icarus

def testbench(c, st):
    """A testbench in ps: the input assignment at the middle of each spice ramp."""
    ps = lambda t: int(round(t * 1e12))      # noqa: E731
    ev = []
    for p in st.pins:
        ch_ = _changes(st.waves[p])
        ev.append((0, 0, f"{p} = 1'b{ch_[0][1]};"))
        ev += [(ps(t + EDGE / 2), 0, f"{p} = 1'b{val};") for t, val in ch_[1:]]
    fmt = " ".join("%b" for _ in c.outputs)
    ev += [(ps(s.t), 1, f'$display("S {k} {fmt}", {", ".join(c.outputs)});')
           for k, s in enumerate(st.samples)]
    ev.sort(key=lambda e: (e[0], e[1]))
    ports = list(c.inputs) + ([c.clock] if c.clock else []) + list(c.outputs)
    L = ["`timescale 1ps/1ps", "module tb;", f"  reg {', '.join(st.pins)};",
         f"  wire {', '.join(c.outputs)};",
         f"  {c.name} dut (" + ", ".join(f".{p}({p})" for p in ports) + ");",
         "  initial begin"]
    now = 0
    for t, _, stmt in ev:
        if t > now:
            L.append(f"    #{t - now};")
            now = t
        L.append(f"    {stmt}")
    L += ["    $finish;", "  end", "endmodule", ""]
    return "\n".join(L)


def icarus(c, st, folder, verilog=VERILOG):
    """{(k, out): '0'/'1'/'x'/'z'} from the Verilog model."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "tb.v").write_text(testbench(c, st))
    sim = folder / "tb.vvp"
    p = subprocess.run(["iverilog", "-gspecify", "-o", str(sim), str(verilog), str(folder / "tb.v")],
                       capture_output=True, text=True)
    if p.returncode:
        raise EquivError(f"{c.name}: iverilog failed: {p.stderr.strip()}")
    p = subprocess.run(["vvp", "-n", str(sim)], capture_output=True, text=True)
    if p.returncode:
        raise EquivError(f"{c.name}: vvp failed: {p.stderr.strip()}")
    got = {}
    for line in p.stdout.splitlines():
        f = line.split()
        if f and f[0] == "S":
            for o, val in zip(c.outputs, f[2:]):
                got[(int(f[1]), o)] = val.lower()
    return got


# ---------------------------------------------------------------- comparison

def check(cell, corner, netlist=None, folder=None, verilog=VERILOG):
    """Compare one cell at one corner; `netlist` defaults to a fresh extraction."""
    t0 = time.time()
    c = table.get(cell) if isinstance(cell, str) else cell
    folder = Path(folder or OUT / f"{c.name}_{corner}")
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    if netlist is None:
        from .build import gds_path, build
        if not gds_path(c.name).exists():
            build([c.name], quiet=True)
        netlist = extract.extract_ours(c, out_dir=folder / "extract")
    st = stimulus(c)
    volts = spice(c, st, netlist, corner, folder / "spice")
    logic = icarus(c, st, folder / "verilog", verilog)
    vdd = core.CORNERS[corner].vdd
    res = Result(c.name, corner, len(st.samples) * len(c.outputs))
    for k, s in enumerate(st.samples):
        for o in c.outputs:
            a = level(volts.get((k, o)), vdd)
            b = logic.get((k, o), "?")
            v = volts.get((k, o))
            if v is not None and b == "1":
                res.low1 = min(res.low1, v / vdd)
            if v is not None and b == "0":
                res.high0 = max(res.high0, v / vdd)
            if a != b or a not in "01":
                vs = f"{v:.3f} V" if v is not None else "no value"
                res.mismatches.append(
                    f"{c.name} {corner}: {o} at t={s.t * 1e9:.3f} ns, {s.what}: "
                    f"extracted netlist {o}={a} ({vs}), Verilog {o}={b}")
    res.seconds = time.time() - t0
    return res


def swap_ports(netlist, a, b, out):
    """A copy of `netlist` whose .subckt ports `a` and `b` trade names (a wiring fault)."""
    lines = Path(netlist).read_text().splitlines()
    for i, l in enumerate(lines):
        if l.lower().startswith(".subckt"):
            f = l.split()
            if a not in f[2:] or b not in f[2:]:
                raise EquivError(f"{netlist}: ports {a}, {b} not both in {f[2:]}")
            f = [b if x == a else a if x == b else x for x in f]
            lines[i] = " ".join(f)
            break
    Path(out).write_text("\n".join(lines) + "\n")
    return Path(out)


def _job(args):
    name, corner = args
    try:
        return check(name, corner)
    except Exception as e:    # reported per cell, the others go on
        return Result(name, corner, 0, [f"{name} {corner}: {e}"])


def main(names=(), corners=core.DEFAULT_CORNERS, procs=None):
    t0 = time.time()
    todo = [c.name for c in table.cells(view="extraction") if (not names or c.name in names)]
    for name, why in table.pending("extraction"):
        print(f"[equiv] {name:18s} skipped: {why}")
    jobs = [(n, k) for n in todo for k in corners]
    procs = procs or core.cpus()
    bad = 0
    with Pool(min(procs, len(jobs))) as pool:
        for r in pool.imap(_job, jobs):
            state = "ok" if r.ok else f"MISMATCH ({len(r.mismatches)})"
            print(f"[equiv] {r.cell:18s} {r.corner:4s} {r.samples:4d} samples  1>={r.low1:.3f} 0<={r.high0:.3f} VDD"
                  f"  {state}  {r.seconds:5.1f} s",
                  flush=True)
            for m in r.mismatches[:10]:
                print(f"    {m}")
            if len(r.mismatches) > 10:
                print(f"    ... {len(r.mismatches) - 10} more")
            bad += not r.ok
    print(f"[equiv] {len(jobs) - bad}/{len(jobs)} cell-corners equivalent in {time.time() - t0:.1f} s "
          f"on {min(procs, len(jobs))} processes")
    return bad == 0


if __name__ == "__main__":
    sys.exit(0 if main(sys.argv[1:]) else 1)
