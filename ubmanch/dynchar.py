"""Dynamic (NORA) cells and the precharge clock buffer on ngspice, from the
Magic C+R extracted netlists (build/extract/<cell>.spice).

    (runs from python -m ubmanch.liberty, through characterize(); the studies of these cells,
    droop, hold, cascades, chains and fanout, are in ubmanch/dynstudy.py, their report in
    ubmanch/dynreport.py, both on the engine ubmanch/char/)

Phases (NORA): an N cell (dyn_n) precharges Y high while CLK=0 and evaluates while
CLK=1; in evaluate its inputs may only rise. A P cell (dyn_p) predischarges Y low
while CLKB=1 and evaluates while CLKB=0; its inputs may only fall. Everything below
is written once for N and mirrored for P through `Pol`.

Liberty model (timed by OpenSTA as a block):
- the clock pin is `clock : true`;
- clock -> Y, negative_unate combinational, both edges: N: CLK rise -> Y fall with the
  network conducting (evaluate), CLK fall -> Y rise (precharge, from a discharged Y);
  P: CLKB fall -> Y rise (evaluate), CLKB rise -> Y fall (predischarge). The side-input
  state is the worst (largest summed delay at three probe points) of every conducting
  state, per output edge, as in characterize.py;
- data -> Y: only the legal evaluate edge: N: data rise -> Y fall (cell_fall,
  fall_transition only), P: data fall -> Y rise. Measured with the clock already in
  evaluate and Y precharged;
- data -> clock constraint: an N input must not fall during evaluate (Y would be
  discharged for good). Modelled as setup_rising to CLK with a fall_constraint table:
  the least time from the data's falling 50 % point to CLK's rising 50 % point for
  which Y, starting precharged with the input high (network conducting through it),
  droops by no more than SETUP_MARGIN_PART of the noise margin (below). P: setup_falling
  to CLKB with a rise_constraint. Index: the kit's constraint template (4x4,
  constrained_pin_transition x related_pin_transition), output load = the smallest
  load index (the fastest droop). No hold check: a data edge after evaluate ends is
  legal (the input may fall in precharge; a rising input is legal in both phases);
- the function of Y is the phase-aware one: N: !CLK | f, P: !CLKB & f;
- internal power: the clock pin carries the energy of a clock edge with the network
  off (no output edge), 7x1 on the kit's passive template; the clock -> Y arcs carry
  the energy of that edge less the clock-only energy of the same clock slew, so a
  power tool adding both counts each joule once. Energies as characterize.py: supply
  energy over the half period, less the DC current times that time, less VDD*C*dV of
  a rising output;
- leakage: one value per state of the data inputs and the clock. In evaluate with the
  network off, Y is held at its precharge level by a 1 mOhm resistor to that rail
  (the charge Y loses is paid back from VDD at the next precharge); other states are
  DC operating points as they stand. A BiCMOS cell's dynamic node is inside (the network
  node that drives the output stage), so holding Y would fight its npn: its states are
  reached as in use instead, from a precharge (inputs at rest) into the state (Y held as
  above where the network is off), and the supply current is averaged over the last tenth
  of LEAK_SETTLE.
Pin capacitances: the charge the pin's source delivers over the edge / VDD, at the
first table point.

The NORA slice ubm_carry4_dyn (stages N, P, N, P; CO is the last P stage's output): CLK and
CLKB are both clock pins; convention CLKB = !CLK (ubm_pckbuf_x1), so every slice bench drives
both, complementary, with the same slew. Arcs as the cell behaves:
- CLK -> CO positive_unate, evaluate only (CLK rise -> CO rise): the carry launched by an N stage
  (stage 0 from G0 or P0&CI, stage 2 from G2) and propagated to CO; CLKB -> CO negative_unate:
  evaluate (CLKB fall -> CO rise) launched by a P stage (G1, G3), and the predischarge (CLKB
  rise -> CO fall, the last stage's own device). The launch states are slice_clock_states(): per
  stage its least own-pin sets, the bits above propagating, those below inactive (5 states); the
  worst at the probe points is used, as for a single cell;
- data -> CO: evaluate only, CO rise; N-stage pins (CI, G0, P0, G2, P2) rise (positive_unate),
  P-stage pins (G1, P1, G3, P3, active low) fall (negative_unate); one side state per pin, the
  first sensitising one of CO's function (as the static slice, characterize.ours());
- setup of each data pin to the evaluate edge of its stage's clock (N: setup_rising CLK, P:
  setup_falling CLKB), the droop measured on that stage's output (the internal carries brought
  out as ports by char.slicenet.loaded_slice), worst of every sensitising state of the stage's own
  network (slice_setup_states());
- leakage: slice_leak_states() (every pin inactive, every pin active, the 5 launch states), each
  in precharge and in evaluate; in evaluate every stage output whose network is off is held;
- the clock pins share the energy of a CLK/CLKB edge pair with no stage switching, half each.

pckbuf: CK -> CLK positive_unate, CK -> CLKB negative_unate, 7x7 NLDM. Both outputs
carry the same load index in the bench (they switch together), and the internal
energy of each CK edge is split equally between the two outputs' rise/fall power.

Noise margin (noise_margins()): per receiving cell input, the DC input level at which
the receiving cell's network, in evaluate, with its output held at the precharge
level (full |Vds|), passes I_CRIT_PER_SQUARE x W/L of the input's device (the
constant-current threshold definition, W/L from the hand CDL). For an N output the
receivers are the P cells: NM_high = VDD - that level; for a P output the receivers
are the N cells: NM_low = that level. The margin of a corner is the smallest over
every receiver input and every sensitising side state.
"""
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

from . import characterize as ch
from . import cells as table
from . import kit, spec
from .cells import ROOT
from .units import si

OUT = ROOT / "build" / "dyn"
DYN_STYLES = ("dyn_n", "dyn_p", "bi_n", "bi_p")
CELLS_N = ("ubm_dn_aoi21_x1", "ubm_dn_nand4_x1", "ubm_dn_nand6_x1", "ubm_dn_nand8_x1")
CELLS_P = ("ubm_dp_oai21_x1", "ubm_dp_nor4_x1", "ubm_dp_nor6_x1", "ubm_dp_nor8_x1")
I_CRIT_PER_SQUARE = 100e-9     # A: constant-current threshold, per W/L
SETUP_MARGIN_PART = spec.electrical("setup_margin_part")   # setup: Y may droop by this part of the noise margin
SETUP_LO, SETUP_HI, SETUP_ITER = -3e-9, 5e-9, 11     # bisection bracket (s) and steps (~4 ps)
DATA_CLK_SLEW = spec.SPEC["liberty"]["index_1"][1]   # ns, 20-80 clock edge in the data-arc bench (index_1[1])
HOLD_OHM_ON, HOLD_OHM_OFF = 1e-3, 1e15
SETTLE_EXTRA = 3.0e-9          # s added to characterize.py's half period: the series PMOS
                               # paths of the P cells approach VDD slowly at the slow corner
SETTLE_NS_PER_PF = 150.0       # half-period allowance per load: deep stacks (nand8 + foot) at
                               # the slow corner need ~3x characterize.py's 40 ns/pF to settle


class DynError(ch.CharError):
    pass


# ---------------------------------------------------------------- conventions

def kit_extra():
    """The constraint (4x4) and passive-power (7x1) indexes: the spec's (the kit's own)."""
    L = spec.SPEC["liberty"]
    return dict(cindex=list(L["constraint_index"]), pindex=list(L["passive_index"]))


@dataclass(frozen=True)
class Pol:
    """N (precharge high) or P (predischarge low) polarity."""
    n: bool

    @property
    def pre(self):        # clock level in precharge
        return 0 if self.n else 1

    @property
    def ev(self):         # clock level in evaluate
        return 1 - self.pre

    @property
    def ypre(self):       # Y level after precharge
        return 1 if self.n else 0

    @property
    def act(self):        # the data level a legal evaluate edge goes to
        return 1 if self.n else 0

    def edge(self, to):   # 'rise' / 'fall' for a move to logic level `to`
        return "rise" if to else "fall"


def pol(c):
    return Pol(c.style in ("dyn_n", "bi_n"))


def eff_function(c):
    f = c.function
    return f"!{c.clock}|({f})" if pol(c).n else f"!{c.clock}&({f})"


def conducting(c, state):
    """True when the network pulls Y away from its precharge level for this data state."""
    return ch.logic(c.function, state) != pol(c).ypre


def data_arcs(c):
    """[(pin, [side states])]: states of the other inputs in which the pin's legal
    evaluate edge makes the network conduct."""
    p = pol(c)
    out = []
    for pin in c.inputs:
        others = [x for x in c.inputs if x != pin]
        states = []
        for bits in itertools.product((0, 1), repeat=len(others)):
            s = dict(zip(others, bits))
            if not conducting(c, {**s, pin: 1 - p.act}) and conducting(c, {**s, pin: p.act}):
                states.append(s)
        if not states:
            raise DynError(f"cell {c.name}: input {pin} never turns the network on")
        out.append((pin, states))
    return out


def clock_states(c):
    return [dict(zip(c.inputs, b)) for b in itertools.product((0, 1), repeat=len(c.inputs))
            if conducting(c, dict(zip(c.inputs, b)))]


# ---------------------------------------------------------------- the NORA slice (ubm_carry4_dyn)
# Stages N, P, N, P (the table's `stages`); stage k: A1 = P<k>, A2 = its carry in (CI at k = 0),
# B1 = G<k>. Convention: CLKB = !CLK, as ubm_pckbuf_x1 gives them: every slice bench drives both,
# complementary, with the same slew, so the two clock edges cross 50 % together.

def is_slice(c):
    return table.view_style(c) == "slice_dyn"


def clock_pins(c):
    """[(pin, Pol)]: the clock pins a bench drives and the phase polarity each one sets."""
    return [("CLK", Pol(True)), ("CLKB", Pol(False))] if is_slice(c) else [(c.clock, pol(c))]


def data_pins(c):
    return [q for q in c.inputs if q not in dict(clock_pins(c))]


def _stage(c, k):
    return table.get(c.stages[k])


def stage_of(c, pin):
    """Index of the slice stage a data pin feeds (CI: stage 0)."""
    return 0 if pin == "CI" else int(pin[1:])


def pin_pol(c, pin):
    """Polarity of the stage the data pin feeds: its legal evaluate edge is pin_pol(...).act."""
    return pol(_stage(c, stage_of(c, pin))) if is_slice(c) else pol(c)


def out_pol(c):
    return pol(_stage(c, -1)) if is_slice(c) else pol(c)


def stage_node(c, pin):
    """The net a late (illegal) edge of `pin` droops: its stage's output (K1..K3, the internal
    carries brought out as ports by char.slicenet.loaded_slice; CO for the last stage)."""
    if not is_slice(c):
        return "Y"
    k = stage_of(c, pin)
    return c.outputs[0] if k == len(c.stages) - 1 else f"K{k + 1}"


def _stage_out(c, k, s, cin):
    return ch.logic(_stage(c, k).function, {"A1": s[f"P{k}"], "A2": cin, "B1": s[f"G{k}"]})


def slice_eval(c, s):
    """[(stage output after evaluate, switched, switched on its own)] of data state s. A stage
    switches on its own when it would with its carry in still at the precharge level of the
    stage below (stage 0: CI is a pin, always its own)."""
    out, cin = [], s["CI"]
    for k in range(len(c.stages)):
        y = _stage_out(c, k, s, cin)
        sw = y != pol(_stage(c, k)).ypre
        own = sw and (k == 0 or _stage_out(c, k, s, pol(_stage(c, k - 1)).ypre) != pol(_stage(c, k)).ypre)
        out.append((y, sw, own))
        cin = y
    return out


def slice_launch(c, s):
    """The stage whose clock edge launches CO's evaluate edge in state s: the last stage that
    switches on its own below an unbroken run of switching stages up to CO (None: CO stays)."""
    launch = None
    for k, (_, sw, own) in enumerate(slice_eval(c, s)):
        launch = (k if own else launch) if sw else None
    return launch


def _inactive(c):
    return {q: 1 - pin_pol(c, q).act for q in data_pins(c)}


def slice_clock_states(c):
    """{clock pin: [data states]}: for each stage and each least set of its own pins (stage 0:
    with CI) that makes it switch on its own, that stage launches and the carry propagates to CO
    (P active, G inactive above it), every pin below it inactive: the longest evaluate path from
    each clock. An N stage's launch times CLK -> CO, a P stage's CLKB -> CO."""
    out = {q: [] for q, _ in clock_pins(c)}
    ck = {True: "CLK", False: "CLKB"}
    for j in range(len(c.stages)):
        own = [f"P{j}", f"G{j}"] + (["CI"] if j == 0 else [])
        sets = []
        for n in range(1, len(own) + 1):
            for sub in itertools.combinations(own, n):
                s = _inactive(c)
                for k in range(j + 1, len(c.stages)):
                    s[f"P{k}"] = pin_pol(c, f"P{k}").act
                s.update({q: pin_pol(c, q).act for q in sub})
                if slice_launch(c, s) == j and not any(set(x) <= set(sub) for x in sets):
                    sets.append(sub)
                    out[ck[pol(_stage(c, j)).n]].append(s)
    for q, sts in out.items():
        for s in sts:
            if ch.logic(table.logic_function(c), s) != 1 - out_pol(c).ypre:
                raise DynError(f"cell {c.name}: clock state {ch.when(s)} does not evaluate CO")
        if not sts:
            raise DynError(f"cell {c.name}: no state launches CO from {q}")
    return out


def slice_data_arcs(c):
    """[(pin, sense, [state])]: each data pin's legal evaluate edge (N stage: rise, P stage: fall)
    to CO's evaluate edge, in its first sensitising state of CO's function (one state per pin, as
    the static slice, characterize.ours(): the lower bits only set the carry into the pin's bit)."""
    f = table.logic_function(c)
    out = []
    for pin, sense, states in ch.arcs(data_pins(c), f, 1):
        want = "positive_unate" if pin_pol(c, pin).act == 1 - out_pol(c).ypre else "negative_unate"
        if sense != want:
            raise DynError(f"cell {c.name}: {pin} -> CO is {sense}; its stage's legal edge needs {want}")
        out.append((pin, sense, states))
    return out


def slice_setup_states(c, pin):
    """Side states of the setup of `pin`: every sensitising state of its stage's own network
    (data_arcs of the stage cell), the stage's carry in made by the stage below (it generates when
    the state wants the carry in off its precharge level; CI itself at stage 0); the rest inactive."""
    k = stage_of(c, pin)
    local = {"A1": f"P{k}", "B1": f"G{k}", "A2": "CI" if k == 0 else None}
    lpin = next(a for a, q in local.items() if q == pin)
    out = []
    for ls in dict(data_arcs(_stage(c, k)))[lpin]:
        s = _inactive(c)
        for a, v in ls.items():
            if local[a]:
                s[local[a]] = v
            elif v != pol(_stage(c, k - 1)).ypre:
                s[f"G{k - 1}"] = pin_pol(c, f"G{k - 1}").act
        del s[pin]
        out.append(s)
    return out


def slice_leak_states(c):
    """Data states of the slice's leakage (each in precharge and in evaluate): every pin
    inactive, every pin active, and the clock-arc states (a launch from each stage)."""
    act = {q: pin_pol(c, q).act for q in data_pins(c)}
    return [_inactive(c), act] + [s for sts in slice_clock_states(c).values() for s in sts]


def loaded_netlist(c, folder):
    """(netlist, X line tail) of the slice with its internal carries as ports K1..K3 (char.slicenet)."""
    from .char.slicenet import loaded_slice
    path, nodes = loaded_slice(c.name, Path(folder))
    return path, " ".join(f"K{i + 1}" for i, _, _ in nodes) + f" {c.name}_k"


def netlist(name):
    from .extract import OUT as EXT
    return EXT / f"{name}.spice"


def ensure_extracted(names):
    from . import build, extract
    out = {}
    for n in names:
        c = table.get(n)
        p = netlist(n)
        if not p.exists():
            if not build.gds_path(n).exists():
                build.build([n], quiet=True)
            p = extract.extract_ours(c, if_missing=True)
        out[n] = p
    return out


# ---------------------------------------------------------------- generic runner

_MEAS = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")
_ECHO = re.compile(r"^@@V (\w+) ([-+0-9.eE]+)\s*$")


def _env():
    e = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    e.setdefault("PDK_ROOT", str(kit.pdk_root()))
    return e


def deck(title, corner, includes, body, params, points):
    """A deck running `points` in one ngspice process. A point: dict(alter={}, an='tran ...',
    post=[control lines: meas, let, echo])."""
    c = ch.CORNERS[corner]
    L = [f"* {title}", *ch.model_lines(corner, *includes)] + [f".include {Path(p).resolve()}" for p in includes]
    allp = dict(vdd=c.vdd, **params)
    L.append(".param " + " ".join(f"{k}={v:.6e}" if isinstance(v, float) else f"{k}={v}" for k, v in allp.items()))
    L += [".option noinit", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"] + body
    L += [".control", "set num_threads=1"]
    for k, pt in enumerate(points):
        L.append(f"echo @@PT {k}")
        L += [f"alterparam {a}={v:.6e}" for a, v in pt.get("alter", {}).items()]
        # the time the run reached: below the stop time, the point stalled (run_deck retries it)
        tend = ["let tend_ = time[length(time) - 1]", "echo @@V tend_ $&tend_"] if pt["an"].startswith("tran") else []
        L += ["reset", f"option temp={c.temp}", pt["an"], *tend] + pt.get("post", []) + ["destroy all"]
    L += ["echo @@END", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


class _Vals(dict):
    """ngspice prints measure names in lower case: look them up in any case."""

    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())

    def __contains__(self, k):
        return dict.__contains__(self, k.lower())

    def get(self, k, default=None):
        return dict.get(self, k.lower(), default)


# Integration settings tried, in order, on the points of a deck that stop short of their stop
# time ('timestep too small'): the VBIC npn13G2 now and then stalls a run (ubm_carry4_bi
# CLK->CO, slow, 2.5 ns clock edge into 0.3 pF, under a full machine) that passes when run
# again; where the settings all finish they agree within 0.3 % in delay. The last two divide
# the transient's maximum step (a finer, never a coarser grid): the slice's slow CLK probe
# (4.2 ns edge, 0.3 pF) stalls at one instant under plain trap, gmin, gear, trtol=1,
# reltol=1e-4 and itl4=200, and finishes under rshunt or with half the step; the slice's
# 408 ns equivalence run at slow stalls under all of these and finishes with a quarter of it.
# The measurements and their limits are the same for every setting.
FALLBACKS = (".option gmin=1e-11", ".option method=gear", ".option rshunt=1e9", "step/2", "step/4")


def with_fallback(text, opt):
    """The deck `text` under one FALLBACKS setting: an option line after `.option noinit`,
    or ('step/N') every `tran` line's step and maximum step (where given) divided by N."""
    m = re.fullmatch(r"step/(\d+)", opt)
    if m:
        n = int(m.group(1))

        def finer(t):
            f = t.group(2).split()
            for i in (0, 3):        # tstep, tmax ('tran tstep tstop [tstart [tmax]]')
                if i < len(f):
                    f[i] = f"{si(f[i]) / n:.4e}"
            return t.group(1) + " ".join(f)
        return re.sub(r"^(\s*tran\s+)(.*)$", finer, text, flags=re.M | re.I)
    return text.replace(".option noinit\n", f".option noinit\n{opt}\n", 1)


def _stalled(vals, stop):
    return stop is not None and vals.get("tend_", 0.0) < stop * (1 - 1e-9)


def run_deck(args):
    """(text, folder, where) -> [ {name: value} per point ]; raises with `where` on a stop.
    Points that stall are run again under FALLBACKS, one setting after the other."""
    text, folder, where = args
    out = _run_once(text, Path(folder), where)
    stops = [float(m.group(1)) if m else None for m in
             (re.search(r"^tran \S+ (\S+)", b, re.M) for b in text.split("echo @@PT ")[1:])]
    for k, opt in enumerate(FALLBACKS):
        bad = [i for i, (v, t) in enumerate(zip(out, stops)) if _stalled(v, t)]
        if not bad:
            break
        alt = _run_once(with_fallback(text, opt), Path(folder) / f"fallback{k}", where)
        for i in bad:
            if not _stalled(alt[i], stops[i]):
                out[i] = alt[i]
    return out


def _run_once(text, folder, where):
    folder = folder / f"p{os.getpid()}"      # concurrent test workers never share a folder
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(ch.SPICEINIT), folder / ".spiceinit")
    (folder / "bench.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=_env(),
                       capture_output=True, text=True, timeout=7200)
    (folder / "ngspice.log").write_text(p.stdout + p.stderr)
    blocks = re.split(r"^@@PT (\d+)\s*$", p.stdout, flags=re.M)
    got = {int(blocks[n]): blocks[n + 1] for n in range(1, len(blocks) - 1, 2)}
    npts = text.count("echo @@PT ")
    out = []
    for k in range(npts):
        t = got.get(k)
        if t is None:
            raise DynError(f"{where[k] if isinstance(where, list) else where}: ngspice stopped "
                           f"(exit {p.returncode}); log {folder/'ngspice.log'}")
        vals = _Vals()
        for line in t.splitlines():
            m = _MEAS.match(line) or _ECHO.match(line)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
        vals["_text"] = t + ("\n" + p.stderr if p.stderr else "")
        out.append(vals)
    return out


def need(vals, names, where, folder=""):
    miss = [n for n in names if n not in vals]
    if miss:
        why = "no convergence" if re.search(r"timestep too small|aborted|singular", vals.get("_text", "")) \
            else "measure failed"
        raise DynError(f"{where}: {why} ({', '.join(miss)}){'; log ' + str(folder) if folder else ''}")


def pmap(fn, jobs, procs):
    if procs == 1 or len(jobs) <= 1:
        return [fn(j) for j in jobs]
    with Pool(procs) as pool:
        return pool.map(fn, jobs, chunksize=1)


def _v(level, vdd):
    return f"{vdd * level:.6g}"


def _ramp_full(slew, conv):
    return slew / (conv["slew_hi"] - conv["slew_lo"]) * 1e-9


# ---------------------------------------------------------------- benches: arcs

def _times(slew, load, conv):
    """characterize._times with the dynamic cells' longer settling allowance."""
    t0, ramp, _ = ch._times(slew, load, conv)
    return t0, ramp, ramp + ch.SETTLE_BASE + SETTLE_EXTRA + SETTLE_NS_PER_PF * load * 1e-9

def _pulse_points(conv, pts, outs_rise, pin):
    """Tran points of a pulse bench: related pin toggles at t0 and back at t0+th."""
    res = []
    for i, j in pts:
        slew, load = conv["index_1"][i], conv["index_2"][j]
        t0, ramp, th = _times(slew, load, conv)
        res.append(dict(i=i, j=j, t0=t0, ramp=ramp, th=th,
                        alter=dict(ramp=ramp, cl=load * 1e-12, t0=t0, th=th),
                        step=ch._step(slew, load, conv, 1.0)))
    return res


def pulse_bench(name, corner, conv, pin, start, outs, static, pts, folder, label, comp=None):
    """Related `pin` starts at logic `start`, toggles at t0 and back at t0+th (and `comp`, if
    given, the other clock of a slice, with it, complementary).
    outs: {out: (edge in half 1, edge in half 2)} (None: no edge), each loaded by {cl}.
    Returns per point: delays/slews per out and half, energy per half, pin cap per half."""
    c = ch.CORNERS[corner]
    vdd = c.vdd
    cell = table.get(name)
    a, b = _v(start, vdd), _v(1 - start, vdd)
    body = [f"V{pin} {pin} 0 PWL(0 {a} {{t0}} {a} {{t0+ramp}} {b} {{t0+th}} {b} {{t0+th+ramp}} {a})"]
    if comp:
        body.append(f"V{comp} {comp} 0 PWL(0 {b} {{t0}} {b} {{t0+ramp}} {a} {{t0+th}} {a} {{t0+th+ramp}} {b})")
    body += [f"V{p} {p} 0 {_v(v, vdd)}" for p, v in static.items()]
    body.append(f"X1 {' '.join(cell.pins)} {name}")
    body += [f"CL{o} {o} 0 {{cl}}" for o in outs]
    vm, lo, hi = conv["delay_in"] * vdd, conv["slew_lo"] * vdd, conv["slew_hi"] * vdd
    points, meta = [], _pulse_points(conv, pts, None, pin)
    for m in meta:
        t0, th = m["t0"], m["th"]
        post = []
        for h in (1, 2):
            ein = "rise" if (start == 0) == (h == 1) else "fall"
            za, zb = t0 + (h - 1) * th, t0 + h * th
            post += [f"meas tran q{h} integ i(vvdd) from={za:.6e} to={zb:.6e}",
                     f"meas tran c{h} integ i(v{pin}) from={za:.6e} to={zb:.6e}",
                     f"meas tran i{h} find i(vvdd) at={zb - 2e-12:.6e}"]
            for k, (o, edges) in enumerate(outs.items()):
                e = edges[h - 1]
                post.append(f"meas tran y{k}_{h} find v({o}) at={zb - 2e-12:.6e}")
                if e:
                    f1, f2 = (hi, lo) if e == "fall" else (lo, hi)
                    post += [f"meas tran d{k}_{h} trig v({pin}) val={vm:.6g} {ein}=1 targ v({o}) val={vm:.6g} {e}=1",
                             f"meas tran s{k}_{h} trig v({o}) val={f1:.6g} {e}=1 targ v({o}) val={f2:.6g} {e}=1"]
        post += [f"meas tran i0 find i(vvdd) at={t0 - 1e-12:.6e}"]
        post += [f"meas tran y{k}_0 find v({o}) at={t0 - 1e-12:.6e}" for k, o in enumerate(outs)]
        points.append(dict(alter=m["alter"], an=f"tran {m['step']:.4e} {t0 + 2 * th:.6e}", post=post))
    text = deck(label, corner, [netlist(name)], body, dict(ramp=1e-9, cl=1e-12, t0=1e-10, th=2e-9), points)
    where = [f"cell {name}, arc {pin}->{','.join(outs) or '(none)'} when {ch.when(static) or '-'}, corner {corner}, "
             f"point slew={conv['index_1'][m['i']]} ns load={conv['index_2'][m['j']]} pF" for m in meta]
    vals = run_deck((text, folder, where))
    res = []
    for m, v, w in zip(meta, vals, where):
        names = ["i0"] + [f"{x}{h}" for h in (1, 2) for x in "qci"]
        names += [f"y{k}_{h}" for k in range(len(outs)) for h in (0, 1, 2)]
        names += [f"{x}{k}_{h}" for k, (o, e) in enumerate(outs.items()) for h in (1, 2) if e[h - 1] for x in "ds"]
        need(v, names, w, Path(folder) / "ngspice.log")
        load = conv["index_2"][m["j"]] * 1e-12
        r = dict(i=m["i"], j=m["j"])
        for h in (1, 2):
            e = -vdd * v[f"q{h}"] + vdd * v["i0"] * m["th"]
            for k, (o, edges) in enumerate(outs.items()):
                ed = edges[h - 1]
                if ed:
                    yend = v[f"y{k}_{h}"]
                    rail = vdd if ed == "rise" else 0.0
                    if abs(yend - rail) > ch.SETTLED * vdd:
                        raise DynError(f"{w}: output {o} {ed} did not settle (V={yend:.4g} at half-period end)")
                    r[(o, h)] = dict(delay=v[f"d{k}_{h}"] * 1e9, slew=v[f"s{k}_{h}"] * 1e9, edge=ed)
                    if ed == "rise":
                        e -= load * vdd * (v[f"y{k}_{h}"] - v[f"y{k}_{h - 1}"])
            r[("E", h)] = e * 1e12                                   # pJ
            r[("C", h)] = abs(v[f"c{h}"]) / vdd * 1e12                # pF
        res.append(r)
    return res


def _clock_src(c, vdd, pwl):
    """V lines of every clock pin of c; `pwl` is written in phase levels PRE and EV."""
    return [f"V{q} {q} 0 PWL({pwl.replace('PRE', _v(p.pre, vdd)).replace('EV', _v(p.ev, vdd))})"
            for q, p in clock_pins(c)]


def data_bench(name, corner, conv, pin, static, pts, folder):
    """Clock already in evaluate, Y precharged; `pin` makes its legal edge at t0 (slew index i),
    Y evaluates; then the clock precharges and the pin goes back (in precharge)."""
    cell = table.get(name)
    p, po = pin_pol(cell, pin), out_pol(cell)        # the pin's stage, the output's (one cell: the same)
    c = ch.CORNERS[corner]
    vdd = c.vdd
    y = cell.outputs[0]
    cr = _ramp_full(DATA_CLK_SLEW, conv)
    ia, aa = _v(1 - p.act, vdd), _v(p.act, vdd)
    body = _clock_src(cell, vdd, f"0 PRE 0.1n PRE {{0.1n+{cr:.6e}}} EV {{t0+th}} EV {{t0+th+{cr:.6e}}} PRE")
    body += [f"V{pin} {pin} 0 PWL(0 {ia} {{t0}} {ia} {{t0+ramp}} {aa} {{t0+th+tp}} {aa} {{t0+th+tp+ramp}} {ia})"]
    body += [f"V{q} {q} 0 {_v(v, vdd)}" for q, v in static.items()]
    body += [f"X1 {' '.join(cell.pins)} {name}", f"CL{y} {y} 0 {{cl}}"]
    vm, lo, hi = conv["delay_in"] * vdd, conv["slew_lo"] * vdd, conv["slew_hi"] * vdd
    ein, eout = p.edge(p.act), po.edge(1 - po.ypre)
    f1, f2 = (hi, lo) if eout == "fall" else (lo, hi)
    points, meta = [], []
    for i, j in pts:
        slew, load = conv["index_1"][i], conv["index_2"][j]
        _, ramp, th = _times(slew, load, conv)
        t0 = 0.1e-9 + cr + 0.3e-9
        tp = 0.3e-9 + SETTLE_NS_PER_PF * load * 1e-9
        stop = t0 + th + tp + ramp + 0.3e-9
        meta.append(dict(i=i, j=j, t0=t0, th=th, tp=tp, ramp=ramp, load=load))
        post = [f"meas tran d trig v({pin}) val={vm:.6g} {ein}=1 targ v({y}) val={vm:.6g} {eout}=1",
                f"meas tran s trig v({y}) val={f1:.6g} {eout}=1 targ v({y}) val={f2:.6g} {eout}=1",
                f"meas tran q integ i(vvdd) from={t0:.6e} to={t0 + th:.6e}",
                f"meas tran c1 integ i(v{pin}) from={t0:.6e} to={t0 + th:.6e}",
                f"meas tran c2 integ i(v{pin}) from={t0 + th + tp:.6e} to={stop:.6e}",
                f"meas tran i0 find i(vvdd) at={t0 - 1e-12:.6e}",
                f"meas tran y0 find v({y}) at={t0 - 1e-12:.6e}",
                f"meas tran y1 find v({y}) at={t0 + th - 2e-12:.6e}"]
        points.append(dict(alter=dict(ramp=ramp, cl=load * 1e-12, t0=t0, th=th, tp=tp),
                           an=f"tran {ch._step(slew, load, conv, 1.0):.4e} {stop:.6e}", post=post))
    text = deck(f"{name} {pin}->{y} data {corner}", corner, [netlist(name)], body,
                dict(ramp=1e-9, cl=1e-12, t0=1e-9, th=2e-9, tp=1e-9), points)
    where = [f"cell {name}, arc {pin}->{y} ({ein}) when {ch.when(static) or '-'}, corner {corner}, "
             f"point slew={conv['index_1'][m['i']]} ns load={conv['index_2'][m['j']]} pF" for m in meta]
    vals = run_deck((text, folder, where))
    res = []
    for m, v, w in zip(meta, vals, where):
        need(v, ["d", "s", "q", "c1", "c2", "i0", "y0", "y1"], w, Path(folder) / "ngspice.log")
        rail = vdd * (1 - po.ypre)
        # before the edge Y must hold its precharge level (clock feedthrough may lift an N output
        # above VDD, or push a P output below 0: that is not a lost precharge)
        lost = (vdd - v["y0"]) if po.n else v["y0"]
        if abs(v["y1"] - rail) > ch.SETTLED * vdd or lost > ch.SETTLED * vdd:
            raise DynError(f"{w}: Y not precharged before the edge or not settled after it "
                           f"(V={v['y0']:.4g} -> {v['y1']:.4g})")
        e = -vdd * v["q"] + vdd * v["i0"] * m["th"]
        if eout == "rise":
            e -= m["load"] * 1e-12 * vdd * (v["y1"] - v["y0"])
        res.append(dict(i=m["i"], j=m["j"], delay=v["d"] * 1e9, slew=v["s"] * 1e9, energy=e * 1e12,
                        cap_act=abs(v["c1"]) / vdd * 1e12, cap_back=abs(v["c2"]) / vdd * 1e12))
    return res


def setup_bench(name, corner, conv, extra, pin, static, crit, folder, procs_note="", loaded=None):
    """Least data-to-clock time (s) per (data slew, clock slew) of the kit 4x4 constraint index.
    Y precharged with `pin` active (network conducting); the pin makes its illegal-in-evaluate
    edge (N: fall) so its 50 % point is tau before the clock's 50 % evaluate edge. Pass: Y moves
    from its precharge level by no more than `crit` volts. Bisection, all 16 points per run.
    A slice (`loaded`: (netlist, X line tail) of loaded_netlist()): Y is the output of the pin's
    stage, the clock the one of that stage (both clocks move, complementary)."""
    cell = table.get(name)
    p = pin_pol(cell, pin)
    c = ch.CORNERS[corner]
    vdd = c.vdd
    ck = next(q for q, cp in clock_pins(cell) if cp == p)
    y, node = cell.outputs[0], stage_node(cell, pin)
    net, inst = loaded or (netlist(name), name)
    ci = extra["cindex"]
    grid = [(a, b) for a in range(len(ci)) for b in range(len(ci))]
    ia, aa = _v(1 - p.act, vdd), _v(p.act, vdd)
    body = _clock_src(cell, vdd, "0 PRE {tc-cr/2} PRE {tc+cr/2} EV")
    body += [f"V{pin} {pin} 0 PWL(0 {aa} {{tc-tau-dr/2}} {aa} {{tc-tau+dr/2}} {ia})"]
    body += [f"V{q} {q} 0 {_v(v, vdd)}" for q, v in static.items()]
    body += [f"X1 {' '.join(cell.pins)} {inst}", f"CL{y} {y} 0 {conv['index_2'][0] * 1e-12:.6e}"]
    meas = "min" if p.n else "max"

    def run(taus, tag):
        points = []
        for (a, b), tau in zip(grid, taus):
            dr, cr = _ramp_full(ci[a], conv), _ramp_full(ci[b], conv)
            tc = 0.1e-9 + max(tau + dr / 2, cr / 2)          # both edges start at or after 0.1 ns
            stop = tc + max(cr / 2, -tau + dr / 2) + 0.5e-9
            step = min(max((0.05 * (dr + cr) + 20e-12) * ch.STEP_FRACTION, ch.STEP_MIN), ch.STEP_MAX)
            points.append(dict(alter=dict(tau=tau, dr=dr, cr=cr, tc=tc), an=f"tran {step:.4e} {stop:.6e}",
                               post=[f"meas tran yx {meas} v({node}) from={tc - cr / 2:.6e} to={stop:.6e}"]))
        text = deck(f"{name} setup {pin} {corner}", corner, [net], body,
                    dict(tc=1e-9, tau=0.0, dr=1e-9, cr=1e-9), points)
        where = [f"cell {name}, setup {pin}->{ck} when {ch.when(static) or '-'}, corner {corner}, point data slew="
                 f"{ci[a]} ns clock slew={ci[b]} ns, tau={t*1e9:.4g} ns" for (a, b), t in zip(grid, taus)]
        vals = run_deck((text, Path(folder) / tag, where))
        out = []
        for v, w in zip(vals, where):
            need(v, ["yx"], w)
            droop = (vdd - v["yx"]) if p.n else v["yx"]
            out.append(droop <= crit)
        return out

    lo = [SETUP_LO] * len(grid)
    hi = [SETUP_HI] * len(grid)
    if any(run(lo, "lo")):
        bad = grid[run(lo, "lo").index(True)]
        raise DynError(f"cell {name}, setup {pin}, corner {corner}: passes even at tau={SETUP_LO*1e9} ns "
                       f"(point {bad}); bracket too narrow")
    ok = run(hi, "hi")
    if not all(ok):
        bad = grid[ok.index(False)]
        raise DynError(f"cell {name}, setup {pin}, corner {corner}: fails even at tau={SETUP_HI*1e9} ns "
                       f"(point {bad})")
    for it in range(SETUP_ITER):
        mid = [(x + y) / 2 for x, y in zip(lo, hi)]
        ok = run(mid, f"it{it}")
        lo = [x if o else m for x, m, o in zip(lo, mid, ok)]
        hi = [m if o else y for y, m, o in zip(hi, mid, ok)]
    return [[hi[a * len(ci) + b] * 1e9 for b in range(len(ci))] for a in range(len(ci))]


LEAK_SETTLE = 5e-6     # s: BiCMOS leakage benches, from precharge into the state (floating nodes settle)


def leak_bench(name, corner, folder):
    """Leakage (pW) per state of data inputs + clock, see the module note."""
    cell = table.get(name)
    if cell.style in ("bi_n", "bi_p"):
        return _leak_bench_settled(cell, corner, folder)
    c = ch.CORNERS[corner]
    vdd = c.vdd
    if cell.style == "clock":
        pins, p = list(cell.inputs), None
    else:
        pins, p = list(cell.inputs) + [cell.clock], pol(cell)
    body = [f"V{q} {q} 0 {{v_{q}}}" for q in pins]
    body.append(f"X1 {' '.join(cell.pins)} {name}")
    if p:
        body.append(f"Rhold Y {'VDD' if p.ypre else 'VSS'} {{rh}}")
    points, states = [], []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        s = dict(zip(pins, bits))
        alter = {f"v_{q}": vdd * b for q, b in s.items()}
        if p:
            data = {q: s[q] for q in cell.inputs}
            hold = s[cell.clock] == p.ev and not conducting(cell, data)
            alter["rh"] = HOLD_OHM_ON if hold else HOLD_OHM_OFF
        points.append(dict(alter=alter, an="op", post=["let lk = -vvdd#branch", "echo @@V lk $&lk"]))
        states.append(s)
    params = {f"v_{q}": 0.0 for q in pins}
    if p:
        params["rh"] = HOLD_OHM_OFF
    text = deck(f"leakage {name} {corner}", corner, [netlist(name)], body, params, points)
    return _leak_values(text, folder, name, corner, states, vdd)


def _leak_bench_settled(cell, corner, folder):
    """BiCMOS leakage: each state entered from a precharge, as NORA use reaches it."""
    vdd = ch.CORNERS[corner].vdd
    p = pol(cell)
    pins = list(cell.inputs) + [cell.clock]
    rest = {q: vdd * (1 - p.act) for q in cell.inputs}            # inputs at rest in precharge
    rest[cell.clock] = vdd * p.pre
    t1 = 1e-9
    body = [f"V{q} {q} 0 PWL(0 {rest[q]:.6g} {t1:.3e} {rest[q]:.6g} {t1 + 50e-12:.3e} {{v_{q}}})" for q in pins]
    body.append(f"X1 {' '.join(cell.pins)} {cell.name}")
    body.append(f"Rhold Y {'VDD' if p.ypre else 'VSS'} {{rh}}")      # as leak_bench: Y at its precharge rail
    points, states = [], []
    for bits in itertools.product((0, 1), repeat=len(pins)):
        s = dict(zip(pins, bits))
        hold = s[cell.clock] == p.ev and not conducting(cell, {q: s[q] for q in cell.inputs})
        post = [f"meas tran lkm avg i(vvdd) from={0.9 * LEAK_SETTLE:.3e} to={LEAK_SETTLE:.3e}",
                "let lk = -lkm", "echo @@V lk $&lk"]
        alter = {f"v_{q}": vdd * b for q, b in s.items()}
        alter["rh"] = HOLD_OHM_ON if hold else HOLD_OHM_OFF
        points.append(dict(alter=alter, an=f"tran 10p {LEAK_SETTLE:.3e} 0 {LEAK_SETTLE / 1000:.3e}", post=post))
        states.append(s)
    text = deck(f"leakage {cell.name} {corner}", corner, [netlist(cell.name)], body,
                dict({f"v_{q}": 0.0 for q in pins}, rh=HOLD_OHM_OFF), points)
    return _leak_values(text, folder, cell.name, corner, states, vdd)


def _leak_values(text, folder, name, corner, states, vdd):
    """Run a leakage deck; [{when, value pW}] per state, each point's 'lk' (A) required."""
    where = [f"cell {name}, leakage, corner {corner}, state {ch.when(s)}" for s in states]
    out = []
    for s, v, w in zip(states, run_deck((text, folder, where)), where):
        need(v, ["lk"], w)
        out.append(dict(when=ch.when(s), value=v["lk"] * vdd * 1e12))
    return out


def slice_leak_bench(name, corner, folder, loaded):
    """Leakage (pW) of a slice in every state of slice_leak_states(), in precharge and in
    evaluate. In evaluate a stage whose network is off has its output held at its precharge
    level by HOLD_OHM_ON, as Y of a single cell (on K1..K3 and CO)."""
    cell = table.get(name)
    vdd = ch.CORNERS[corner].vdd
    net, inst = loaded
    clocks = clock_pins(cell)
    pins = data_pins(cell) + [q for q, _ in clocks]
    nodes = [f"K{k + 1}" for k in range(len(cell.stages) - 1)] + [cell.outputs[0]]
    body = [f"V{q} {q} 0 {{v_{q}}}" for q in pins] + [f"X1 {' '.join(cell.pins)} {inst}"]
    body += [f"Rhold{k} {n} {'VDD' if pol(_stage(cell, k)).ypre else 'VSS'} {{rh{k}}}" for k, n in enumerate(nodes)]
    points, states = [], []
    for s in slice_leak_states(cell):
        for phase in ("pre", "ev"):
            st = dict(s, **{q: getattr(p, phase) for q, p in clocks})
            alter = {f"v_{q}": vdd * st[q] for q in pins}
            for k, (_, sw, _) in enumerate(slice_eval(cell, s)):
                alter[f"rh{k}"] = HOLD_OHM_ON if phase == "ev" and not sw else HOLD_OHM_OFF
            points.append(dict(alter=alter, an="op", post=["let lk = -vvdd#branch", "echo @@V lk $&lk"]))
            states.append(st)
    params = {**{f"v_{q}": 0.0 for q in pins}, **{f"rh{k}": HOLD_OHM_OFF for k in range(len(nodes))}}
    text = deck(f"leakage {name} {corner}", corner, [net], body, params, points)
    return _leak_values(text, folder, name, corner, states, vdd)


# ---------------------------------------------------------------- noise margin

def _gate_wl(name, pin):
    _, devs = table.read_cdl(table.get(name).cdl)
    w = l = 0.0
    for dn, nodes, model, prm in devs:
        if model.startswith("sg13_lv") and nodes[1] == pin:
            w += table._um(next(v for k, v in prm.items() if k.upper() == "W"))
            l = table._um(next(v for k, v in prm.items() if k.upper() == "L"))
    if not w:
        raise DynError(f"cell {name}: no device gated by {pin} in the CDL")
    return w / l


def nm_receiver(name, corner, folder):
    """[(pin, state, level V, margin V)] of one receiving cell at a corner."""
    cell = table.get(name)
    p = pol(cell)
    c = ch.CORNERS[corner]
    vdd = c.vdd
    points, where, keys = [], [], []
    pins = list(cell.inputs)
    body = [f"V{q} {q} 0 {{v_{q}}}" for q in pins]
    body += [f"V{cell.clock} {cell.clock} 0 {_v(p.ev, vdd)}", f"Vo Y 0 {_v(p.ypre, vdd)}",
             f"X1 {' '.join(cell.pins)} {name}"]
    for pin, states in data_arcs(cell):
        icrit = I_CRIT_PER_SQUARE * _gate_wl(name, pin)
        for s in states:
            alter = {f"v_{q}": vdd * s.get(q, 0) for q in pins if q != pin}
            sweep = f"dc V{pin} 0 {vdd:.4g} 0.0005"
            points.append(dict(alter=alter, an=sweep,
                               post=["let ia = abs(vo#branch)",
                                     f"meas dc vth when ia={icrit:.6e}"]))
            where.append(f"cell {name}, noise margin, input {pin} when {ch.when(s)}, corner {corner}")
            keys.append((pin, ch.when(s)))
    params = {f"v_{q}": 0.0 for q in pins}
    text = deck(f"noise margin receiver {name} {corner}", corner, [netlist(name)], body, params, points)
    vals = run_deck((text, folder, where))
    out = []
    for (pin, st), v, w in zip(keys, vals, where):
        need(v, ["vth"], w)
        margin = v["vth"] if p.n else vdd - v["vth"]
        out.append(dict(receiver=name, pin=pin, state=st, level=v["vth"], margin=margin))
    return out


def noise_margins(corners=ch.DEFAULT_CORNERS, procs=None, run_dir=None):
    """{corner: {'N': (margin V of an N output, detail), 'P': (...)}}."""
    run_dir = Path(run_dir or OUT / "runs" / "nm")
    ensure_extracted(CELLS_N + CELLS_P)
    jobs = [(r, k) for k in corners for r in CELLS_N + CELLS_P]
    res = pmap(_nm_job, [(r, k, str(run_dir / f"{r}_{k}")) for r, k in jobs], procs or ch.cpus())
    out = {}
    for k in corners:
        rows = [x for (r, kk), rr in zip(jobs, res) if kk == k for x in rr]
        n_rows = [x for x in rows if x["receiver"] in CELLS_P]       # receivers of N outputs
        p_rows = [x for x in rows if x["receiver"] in CELLS_N]
        out[k] = dict(N=min(n_rows, key=lambda x: x["margin"]), P=min(p_rows, key=lambda x: x["margin"]),
                      rows=rows)
    return out


def _nm_job(args):
    return nm_receiver(*args)


# ---------------------------------------------------------------- Liberty characterisation

def _job(args):
    kind, a = args
    if kind == "pulse":
        return pulse_bench(*a)
    if kind == "data":
        return data_bench(*a)
    if kind == "setup":
        return setup_bench(*a)
    if kind == "leak":
        return leak_bench(*a)
    if kind == "slice_leak":
        return slice_leak_bench(*a)
    raise ValueError(kind)


def arc_states(c, pin):
    """The side states an arc of `pin` is probed in (clock pins: the conducting / launching states)."""
    if pin in dict(clock_pins(c)):
        return slice_clock_states(c)[pin] if is_slice(c) else clock_states(c)
    return next(st for q, _, st in slice_data_arcs(c) if q == pin) if is_slice(c) else dict(data_arcs(c))[pin]


def halves(c, q):
    """Halves of a clock pulse of `q` whose output edge q's arc carries: 1 (evaluate) always; 2
    (precharge) only for the clock of the output's own stage, whose device restores it."""
    return (1, 2) if dict(clock_pins(c))[q] == out_pol(c) else (1,)


def slice_pulse_args(c, corner, conv, q, st, pts, folder):
    """A pulse of clock `q` of a slice, the other clock complementary, CO loaded."""
    other = next(x for x, _ in clock_pins(c) if x != q)
    y, po = c.outputs[0], out_pol(c)
    return ("pulse", (c.name, corner, conv, q, dict(clock_pins(c))[q].pre, {y: (po.edge(1 - po.ypre), po.edge(po.ypre))},
                      st, pts, str(folder), f"{c.name} {q}->{y} {corner}", other))


def slice_liberty_data(c, corner, d, by, chosen, nm, conv, grid):
    """Fill `d` (a cell of characterize()'s data) for the slice from the finished runs `by`."""
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    mat = lambda rows, f: [[f(rows[(i, j)]) for j in range(n2)] for i in range(n1)]  # noqa: E731
    y, po = c.outputs[0], out_pol(c)
    ev_e, re_e = po.edge(1 - po.ypre), po.edge(po.ypre)          # CO edge in evaluate / predischarge
    d["outputs"] = {y: f"CLK&!CLKB&({table.logic_function(c)})"}
    d["noise_margin"] = {k: nm[corner][k]["margin"] for k in ("N", "P")}
    d["note"] = (f"NORA slice, stages {', '.join(c.stages)} (N: CLK, P: CLKB); convention CLKB = !CLK as "
                 f"ubm_pckbuf_x1 drives them (benches: complementary clocks of equal slew). {y} is a P-stage "
                 f"output: predischarged low while CLKB=1, it can only rise in evaluate. Clock arcs: the "
                 f"evaluate edge from the clock of the stage that launches the carry (CLK: an N stage, CLKB: "
                 f"a P stage), the predischarge edge from CLKB. Data arcs: evaluate only, N-stage pins rise, "
                 f"P-stage pins fall. Noise margins N {num3(d['noise_margin']['N'])} V, P "
                 f"{num3(d['noise_margin']['P'])} V (ubmanch/dynchar.py)")
    ck_only = {x["i"]: x for x in by[(c.name, corner, "ckonly", None)][0]}
    for q, qp in clock_pins(c):
        tabs, notes = {}, []
        for h in halves(c, q):
            s = chosen(c, corner, q, h)
            rows = {(x["i"], x["j"]): x for r in by[(c.name, corner, "ck", (q, ch.when(s)))] for x in r}
            e = ev_e if h == 1 else re_e
            tabs[f"cell_{e}"] = mat(rows, lambda x: x[(y, h)]["delay"])
            tabs[f"{e}_transition"] = mat(rows, lambda x: x[(y, h)]["slew"])
            tabs[f"{e}_power"] = [[rows[(i, j)][("E", h)] - ck_only[i][("E", h)] for j in range(n2)]
                                  for i in range(n1)]
            edge = qp.edge(qp.ev if h == 1 else qp.pre)
            notes.append(f"{'evaluate' if h == 1 else 'predischarge'}: {q} {edge} -> {y} {e}, worst of "
                         f"{', '.join(ch.when(x) for x in arc_states(c, q)) if h == 1 else 'the ' + q + ' states'}"
                         f"; used: {ch.when(s)}")
            if h == 1:
                first = rows[grid[0]]
        sense = "positive_unate" if qp.edge(qp.ev) == ev_e else "negative_unate"
        d["arcs"].append(dict(pin=q, out=y, sense=sense, note="; ".join(notes), **tabs))
        h_rise = 1 if qp.ev else 2                                # half in which q rises
        e_ev, e_pre = [ck_only[i][("E", 1)] / 2 for i in range(n1)], [ck_only[i][("E", 2)] / 2 for i in range(n1)]
        d["pins"][q] = dict(cap_rise=first[("C", h_rise)], cap_fall=first[("C", 3 - h_rise)], clock=True,
                            power=dict(rise=e_ev if qp.ev else e_pre, fall=e_pre if qp.ev else e_ev),
                            power_note="half the energy of a CLK/CLKB edge pair with every data pin inactive "
                                       "(no stage switches); the other half is on the other clock pin")
    for pin, sense, (s,) in slice_data_arcs(c):
        pp = pin_pol(c, pin)
        rows = {(x["i"], x["j"]): x for r in by[(c.name, corner, "data", pin)] for x in r}
        d["arcs"].append({"pin": pin, "out": y, "sense": sense,
                          "note": f"evaluate only: {pin} {pp.edge(pp.act)} -> {y} {ev_e} (stage {stage_of(c, pin)}); "
                                  f"side state {ch.when(s)} (the first sensitising one)",
                          f"cell_{ev_e}": mat(rows, lambda x: x["delay"]),
                          f"{ev_e}_transition": mat(rows, lambda x: x["slew"]),
                          f"{ev_e}_power": mat(rows, lambda x: x["energy"])})
        f0 = rows[grid[0]]
        d["pins"][pin] = dict(cap_rise=f0["cap_act"] if pp.n else f0["cap_back"],
                              cap_fall=f0["cap_back"] if pp.n else f0["cap_act"])
        ck = next(q for q, cp in clock_pins(c) if cp == pp)
        setups = by[(c.name, corner, "setup", pin)]
        nc = len(d["cindex"])
        states = slice_setup_states(c, pin)
        margin = d["noise_margin"]["N" if pp.n else "P"]
        d["constraints"].append(dict(
            pin=pin, related=ck, type="setup_rising" if pp.n else "setup_falling",
            table="fall_constraint" if pp.n else "rise_constraint",
            values=[[max(t[a][b] for t in setups) for b in range(nc)] for a in range(nc)],
            note=f"{pin} must not {'fall' if pp.n else 'rise'} in evaluate: least time from its "
                 f"{'falling' if pp.n else 'rising'} 50 % point to the {ck} {'rising' if pp.n else 'falling'} "
                 f"50 % point for a droop of its stage's output ({stage_node(c, pin)}, stage {stage_of(c, pin)}) "
                 f"<= {SETUP_MARGIN_PART:g} x noise margin ({num3(SETUP_MARGIN_PART * margin)} V), load "
                 f"{conv['index_2'][0]} pF on {y}, worst of side states {', '.join(ch.when(x) for x in states)}"))


def num3(x):
    return f"{x:.3g}"


def characterize(names, corners=ch.DEFAULT_CORNERS, conv=None, procs=None, out_dir=OUT, quiet=False):
    """Liberty data of the dynamic cells and the clock buffer: {(name, corner): dict}."""
    conv = conv or ch.kit_conventions()
    extra = kit_extra()
    procs = procs or ch.cpus()
    t0, cpu0 = time.time(), ch._child_cpu()
    run_dir = Path(out_dir) / "runs" / f"{os.getpid()}_{time.time_ns()}"
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    grid = [(i, j) for i in range(n1) for j in range(n2)]
    probe = sorted({(0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1)})
    cl = [table.get(n) for n in names]
    nora = any(c.style in DYN_STYLES or is_slice(c) for c in cl)
    ensure_extracted(list(names) + ([*CELLS_N, *CELLS_P] if nora else []))
    nm = noise_margins(corners, procs, run_dir / "nm") if nora else {}
    loaded = {c.name: loaded_netlist(c, run_dir) for c in cl if is_slice(c)}
    nsim = 0

    def pulse_args(c, corner, st, pts, tag):
        p = pol(c)
        return ("pulse", (c.name, corner, conv, c.clock, p.pre, {"Y": (p.edge(1 - p.ypre), p.edge(p.ypre))},
                          st, pts, str(run_dir / tag), f"{c.name} {c.clock}->Y {corner}"))

    # phase 1: probe states (clock arcs with several conducting states, data arcs with several states)
    jobs, keys = [], []
    for c in cl:
        if is_slice(c):
            for corner in corners:
                for q, sts in slice_clock_states(c).items():
                    for k, s in enumerate(sts if len(sts) > 1 else []):
                        keys.append((c.name, corner, q, ch.when(s), s))
                        jobs.append(slice_pulse_args(c, corner, conv, q, s, probe,
                                                     run_dir / f"{c.name}_{corner}_probe_{q}{k}"))
        if c.style not in DYN_STYLES:
            continue
        for corner in corners:
            sts = clock_states(c)
            if len(sts) > 1:
                for k, s in enumerate(sts):
                    keys.append((c.name, corner, c.clock, ch.when(s), s))
                    jobs.append(pulse_args(c, corner, s, probe, f"{c.name}_{corner}_probe_ck{k}"))
            for pin, states in data_arcs(c):
                if len(states) > 1:
                    for k, s in enumerate(states):
                        keys.append((c.name, corner, pin, ch.when(s), s))
                        jobs.append(("data", (c.name, corner, conv, pin, s, probe,
                                              str(run_dir / f"{c.name}_{corner}_probe_{pin}{k}"))))
    pres = pmap(_job, jobs, procs)
    nsim += len(jobs) * len(probe)
    best = {}
    for key, r in zip(keys, pres):
        name, corner, pin, w, s = key
        c = table.get(name)
        if pin in dict(clock_pins(c)):
            for h in (1, 2):
                score = sum(x[(c.outputs[0], h)]["delay"] for x in r)
                k = (name, corner, pin, h)
                if k not in best or score > best[k][0]:
                    best[k] = (score, s)
        else:
            score = sum(x["delay"] for x in r)
            k = (name, corner, pin, 0)
            if k not in best or score > best[k][0]:
                best[k] = (score, s)

    def chosen(c, corner, pin, h):
        sts = arc_states(c, pin)
        return sts[0] if len(sts) == 1 else best[(c.name, corner, pin, h)][1]

    # phase 2: full tables, clock-only energy, leakage, pckbuf; then the setup bisections
    jobs, tags = [], []
    for c in cl:
        for corner in corners:
            if c.style == "clock":
                for i in range(n1):
                    pts = [(i, j) for j in range(n2)]
                    jobs.append(("pulse", (c.name, corner, conv, "CK", 0, {"CLK": ("rise", "fall"),
                                 "CLKB": ("fall", "rise")}, {}, pts, str(run_dir / f"{c.name}_{corner}_{i}"),
                                 f"{c.name} CK {corner}")))
                    tags.append((c.name, corner, "ck", None))
            elif is_slice(c):
                for q, _ in clock_pins(c):
                    sts = {ch.when(s): s for s in (chosen(c, corner, q, h) for h in halves(c, q))}
                    for w, s in sts.items():
                        for i in range(n1):
                            jobs.append(slice_pulse_args(c, corner, conv, q, s, [(i, j) for j in range(n2)],
                                                         run_dir / f"{c.name}_{corner}_{q}_{len(jobs)}"))
                            tags.append((c.name, corner, "ck", (q, w)))
                jobs.append(("pulse", (c.name, corner, conv, "CLK", 0, {}, _inactive(c), [(i, 0) for i in range(n1)],
                                       str(run_dir / f"{c.name}_{corner}_ckonly"), f"{c.name} clock only", "CLKB")))
                tags.append((c.name, corner, "ckonly", None))
                for pin, _, (s,) in slice_data_arcs(c):
                    for i in range(n1):
                        jobs.append(("data", (c.name, corner, conv, pin, s, [(i, j) for j in range(n2)],
                                              str(run_dir / f"{c.name}_{corner}_{pin}_{i}"))))
                        tags.append((c.name, corner, "data", pin))
                jobs.append(("slice_leak", (c.name, corner, str(run_dir / f"{c.name}_{corner}_leak"), loaded[c.name])))
                tags.append((c.name, corner, "leak", None))
                continue
            else:
                p = pol(c)
                sts = {}
                for h in (1, 2):
                    s = chosen(c, corner, c.clock, h)
                    sts[ch.when(s)] = s
                for w, s in sts.items():
                    for i in range(n1):
                        jobs.append(pulse_args(c, corner, s, [(i, j) for j in range(n2)],
                                               f"{c.name}_{corner}_ck_{w or 'x'}_{i}"))
                        tags.append((c.name, corner, "ck", w))
                off = {q: 1 - p.act for q in c.inputs}
                jobs.append(("pulse", (c.name, corner, conv, c.clock, p.pre, {}, off, [(i, 0) for i in range(n1)],
                                       str(run_dir / f"{c.name}_{corner}_ckonly"), f"{c.name} clock only")))
                tags.append((c.name, corner, "ckonly", None))
                for pin, _ in data_arcs(c):
                    s = chosen(c, corner, pin, 0)
                    for i in range(n1):
                        jobs.append(("data", (c.name, corner, conv, pin, s, [(i, j) for j in range(n2)],
                                              str(run_dir / f"{c.name}_{corner}_{pin}_{i}"))))
                        tags.append((c.name, corner, "data", pin))
            jobs.append(("leak", (c.name, corner, str(run_dir / f"{c.name}_{corner}_leak"))))
            tags.append((c.name, corner, "leak", None))
    # setup: every sensitising state of every pin (the worst per point is kept)
    for c in cl:
        for corner in corners if is_slice(c) else ():
            for pin in data_pins(c):
                crit = SETUP_MARGIN_PART * nm[corner]["N" if pin_pol(c, pin).n else "P"]["margin"]
                for k, s in enumerate(slice_setup_states(c, pin)):
                    jobs.append(("setup", (c.name, corner, conv, extra, pin, s, crit,
                                           str(run_dir / f"{c.name}_{corner}_setup_{pin}{k}"), "", loaded[c.name])))
                    tags.append((c.name, corner, "setup", pin))
        if c.style not in DYN_STYLES:
            continue
        for corner in corners:
            crit = SETUP_MARGIN_PART * nm[corner]["N" if pol(c).n else "P"]["margin"]
            for pin, states in data_arcs(c):
                for k, s in enumerate(states):
                    jobs.append(("setup", (c.name, corner, conv, extra, pin, s, crit,
                                           str(run_dir / f"{c.name}_{corner}_setup_{pin}{k}"))))
                    tags.append((c.name, corner, "setup", pin))
    res = pmap(_job, jobs, procs)
    nsim += sum(len(a[7]) if k == "pulse" else len(a[5]) if k == "data" else
                (2 + SETUP_ITER) * len(extra["cindex"]) ** 2 if k == "setup" else 0 for k, a in jobs)
    by = {}
    for t, r in zip(tags, res):
        by.setdefault(t, []).append(r)
    data = {}
    for c in cl:
        for corner in corners:
            cr = ch.CORNERS[corner]
            d = dict(cell=c.name, kind=c.style, corner=corner, vdd=cr.vdd, temp=cr.temp, lib=cr.lib,
                     index_1=conv["index_1"], index_2=conv["index_2"], cindex=extra["cindex"],
                     pindex=extra["pindex"], clock=c.clock, pins={}, arcs=[], constraints=[])
            d["leakage"] = by[(c.name, corner, "leak", None)][0]
            mat = lambda rows, f: [[f(rows[(i, j)]) for j in range(n2)] for i in range(n1)]  # noqa: E731
            if is_slice(c):
                d["kind"] = table.view_style(c)
                slice_liberty_data(c, corner, d, by, chosen, nm, conv, grid)
            elif c.style == "clock":
                rows = {(x["i"], x["j"]): x for r in by[(c.name, corner, "ck", None)] for x in r}
                d["outputs"] = {"CLK": "CK", "CLKB": "!CK"}
                for o, sense, (hr, hf) in (("CLK", "positive_unate", (1, 2)), ("CLKB", "negative_unate", (2, 1))):
                    d["arcs"].append(dict(pin="CK", out=o, sense=sense, note="",
                                          cell_rise=mat(rows, lambda x: x[(o, hr)]["delay"]),
                                          rise_transition=mat(rows, lambda x: x[(o, hr)]["slew"]),
                                          cell_fall=mat(rows, lambda x: x[(o, hf)]["delay"]),
                                          fall_transition=mat(rows, lambda x: x[(o, hf)]["slew"]),
                                          rise_power=mat(rows, lambda x: x[("E", hr)] / 2),
                                          fall_power=mat(rows, lambda x: x[("E", hf)] / 2)))
                first = rows[grid[0]]
                d["pins"]["CK"] = dict(cap_rise=first[("C", 1)], cap_fall=first[("C", 2)])
            else:
                p = pol(c)
                d["outputs"] = {"Y": eff_function(c)}
                d["noise_margin"] = nm[corner]["N" if p.n else "P"]["margin"]
                ck_only = {x["i"]: x for x in by[(c.name, corner, "ckonly", None)][0]}
                # clock edges: h1 = pre->eval (Y evaluates), h2 = eval->pre (Y restores)
                h_rise = 1 if p.n else 2                      # the clock's rising edge
                d["clock_power"] = dict(rise=[ck_only[i][("E", h_rise)] for i in range(n1)],
                                        fall=[ck_only[i][("E", 3 - h_rise)] for i in range(n1)])
                ckrows = {}
                allck = [(w, x) for (nm_, co, kd, w), rr in by.items() if nm_ == c.name and co == corner
                         and kd == "ck" for r in rr for x in r]
                for w, x in allck:
                    ckrows.setdefault(w, {})[(x["i"], x["j"])] = x
                s_ev, s_re = ch.when(chosen(c, corner, c.clock, 1)), ch.when(chosen(c, corner, c.clock, 2))
                ev_e, re_e = p.edge(1 - p.ypre), p.edge(p.ypre)            # Y edge in evaluate / restore
                tabs = {}
                for h, w, e in ((1, s_ev, ev_e), (2, s_re, re_e)):
                    rows = ckrows[w]
                    tabs[f"cell_{e}"] = mat(rows, lambda x: x[("Y", h)]["delay"])
                    tabs[f"{e}_transition"] = mat(rows, lambda x: x[("Y", h)]["slew"])
                    tabs[f"{e}_power"] = [[rows[(i, j)][("E", h)] - ck_only[i][("E", h)] for j in range(n2)]
                                          for i in range(n1)]
                d["arcs"].append(dict(pin=c.clock, out="Y", sense="negative_unate",
                                      note=f"evaluate (network conducting, worst state {s_ev or '-'}) clock "
                                           f"{p.edge(p.ev)} -> Y {ev_e}; {'precharge' if p.n else 'predischarge'} "
                                           f"(worst state {s_re or '-'}) clock {p.edge(p.pre)} -> Y {re_e}",
                                      **tabs))
                first = ckrows[s_ev][grid[0]]
                cap = {1: first[("C", 1)], 2: first[("C", 2)]}
                d["pins"][c.clock] = dict(cap_rise=cap[h_rise], cap_fall=cap[3 - h_rise], clock=True)
                for pin, states in data_arcs(c):
                    rows = {(x["i"], x["j"]): x for r in by[(c.name, corner, "data", pin)] for x in r}
                    s = chosen(c, corner, pin, 0)
                    e = ev_e
                    d["arcs"].append({"pin": pin, "out": "Y", "sense": "negative_unate",
                                      "note": f"evaluate only: {pin} {p.edge(p.act)} -> Y {e}; side states "
                                              f"{', '.join(ch.when(x) for x in states) or '-'}; worst, used: "
                                              f"{ch.when(s) or '-'}",
                                      f"cell_{e}": mat(rows, lambda x: x["delay"]),
                                      f"{e}_transition": mat(rows, lambda x: x["slew"]),
                                      f"{e}_power": mat(rows, lambda x: x["energy"])})
                    f0 = rows[grid[0]]
                    act, back = f0["cap_act"], f0["cap_back"]
                    d["pins"][pin] = dict(cap_rise=act if p.n else back, cap_fall=back if p.n else act)
                    setups = by[(c.name, corner, "setup", pin)]
                    worst = [[max(t[a][b] for t in setups) for b in range(len(extra["cindex"]))]
                             for a in range(len(extra["cindex"]))]
                    d["constraints"].append(dict(
                        pin=pin, related=c.clock, type="setup_rising" if p.n else "setup_falling",
                        table="fall_constraint" if p.n else "rise_constraint", values=worst,
                        note=f"{pin} must not {'fall' if p.n else 'rise'} in evaluate: least time from its "
                             f"{'falling' if p.n else 'rising'} 50 % point to the {c.clock} "
                             f"{'rising' if p.n else 'falling'} 50 % point for a Y droop <= "
                             f"{SETUP_MARGIN_PART:g} x noise margin ({SETUP_MARGIN_PART * d['noise_margin']:.3g} V), "
                             f"load {conv['index_2'][0]} pF, worst of side states "
                             f"{', '.join(ch.when(x) for x in states) or '-'}"))
            data[(c.name, corner)] = d
            Path(out_dir).mkdir(parents=True, exist_ok=True)
            (Path(out_dir) / f"{c.name}_{corner}.json").write_text(json.dumps(d, indent=1))
    elapsed = time.time() - t0
    cpu = ch._child_cpu() - cpu0
    shutil.rmtree(run_dir, ignore_errors=True)
    stats = dict(sims=nsim, seconds=elapsed, procs=procs, cpu_seconds=cpu)
    if nm:
        (Path(out_dir) / "noise_margin.json").write_text(json.dumps(nm, indent=1))
    if not quiet:
        print(f"[dynchar] {len(cl)} cell(s) x {len(corners)} corner(s): ~{nsim} transient points "
              f"in {elapsed:.1f} s on {procs} processes ({cpu:.0f} CPU-s)", flush=True)
    return data, stats
