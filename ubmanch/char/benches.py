"""The benches every cell kind shares; one procedure per measurement.

- pulse(): the related pin makes a full pulse (one edge, then back), the outputs load a
  capacitor each: delays 50-50, transitions 20-80, internal energy per half, pin charge.
- data(): a NORA data pin's legal evaluate edge with the clock already in evaluate.
- setup(): the least data-to-clock time for a droop within a criterion, by a root search.
- leakage(): DC operating points per state (and held outputs), or states reached as in use.

Energies (pJ): the supply energy over the half period of that edge, less the DC current before
the pulse times that half period, less, for a rising output, VDD x C_load x (the swing the
output made in that half): the switching energy a timer adds from the load itself.

Half periods: the clock arcs and the static cells keep the Liberty's convention (CONVENTION_HALF),
over which their energies are defined. Data arcs and setup use windows sized to the event: a
half period lasts until the event is over. Settle criterion: at the end of each half, every output that switched in it lies within SETTLE_PART x VDD of its
rail. The first point of a job starts from a short guess; each next point from the last one's
settle time, scaled by load; a point that does not meet the criterion is run again, in the
same session, with its half period doubled (at most SETTLE_TRIES times). Energies do not
depend on the window once it holds the event: the DC current times the window is taken off,
and a rising load's charge is counted by the swing it made.

Time step: the transient's maximum step is STEP_FRACTION of a time scale of the point (step()),
clamped to [STEP_MIN, STEP_MAX]; stepcheck.py compares it with a 4x finer step.
"""
import sys

from .core import SETTLED, Bench, CharError, CORNERS, circuit, dut, need, pwl, ramp_full, states
from .logic import clock_pins, when

STEP_FRACTION = 1 / 30     # of (0.1 x full input ramp + 20 ps + 3 ns/pF x load), see step()
STEP_NS_PER_PF = 3.0       # lower bound of the output 20-80 time per load (x2 cells ~4)
STEP_RAMP_PART = 0.1       # the output edge under a slow ramp is at least ~this fraction of it
STEP_MIN = 0.5e-12
STEP_MAX = 200e-12
T0 = 0.1e-9                # s, the first edge starts here (DC operating point before it)
SETTLE_PART = 0.002        # an output within this part of VDD of its rail has settled
SETTLE_GUESS = 0.3e-9      # s after the ramp: the first point's guess, plus
SETTLE_GUESS_NS_PER_PF = 40.0
SETTLE_MARGIN = 1.5        # the next point's window: this times the last one's settle time, scaled
SETTLE_CAP = 0.005         # pF added to both loads when scaling a settle time (the cell's own)
SETTLE_TRIES = 8           # doublings of a half period before a point is an error
# The clock arcs (NORA, BiCMOS, slices, the clock buffer) and the static cells keep the half period
# of the Liberty's convention, (s after the ramp, s per pF of load): their internal energies are
# defined over it, and a restore's slow tail (a few % of a NORA clock arc's energy, drawn over
# nanoseconds after Y has settled) is part of them. An output must reach SETTLED of its rail in it.
CONVENTION_HALF = dict(static=(0.3e-9, 40.0), slice=(1.8e-9, 40.0), clock=(3.3e-9, 150.0))
PRECHARGED_PART = 0.02     # Y within this part of VDD of its precharge rail before a data edge
CAP_POINT = (0, 0)         # the table point pin capacitances are taken at (fastest slew, lightest load)
DATA_TP = (0.3e-9, 150.0)  # a data pin returns this long (s, + s/pF x load) into precharge, the convention
SETUP_LO, SETUP_HI = -3e-9, 5e-9   # s, the root search's widest bracket
SETUP_RES = 2e-12          # s, the setup root's resolution: the pass side of a bracket this wide
SETUP_ITER = 40            # evaluations of one setup point before it is an error
SETUP_STEP0 = 10e-12       # s, the first step away from a guessed root
SETUP_NUDGE = (0.2e-12, -0.2e-12, 0.4e-12)   # s, where a setup point that stalls is tried instead
HOLD_OHM_ON, HOLD_OHM_OFF = 1e-3, 1e15
LEAK_SETTLE = 5e-6         # s: BiCMOS leakage benches, from precharge into the state (floating nodes settle)
LEAK_TMAX_PART = 1e-3      # the settled leakage transient's maximum step, a part of LEAK_SETTLE
# the inputs move into a state over the first edge; a state whose entry stalls the npn13G2 under
# every FALLBACKS setting (bn_aoi21 at slow) is entered over the next, slower one instead; one
# that stalls over every edge (bn_nand8 at slow, all inputs on in evaluate) is taken at its DC
# operating point, and its data says so (issue #14 revisits the BiCMOS leakage)
LEAK_EDGES = (50e-12, 1e-9)


def step(slew, load, conv, scale=1.0):
    """Maximum transient step (s) of a point: slew index (ns), load (pF)."""
    scale_ns = STEP_RAMP_PART * ramp_full(slew, conv) * 1e9 + 0.02 + STEP_NS_PER_PF * load
    return min(max(scale_ns * 1e-9 * STEP_FRACTION, STEP_MIN), STEP_MAX) * scale


def lv(level, vdd):
    return f"{vdd * level:.6g}"


class Window:
    """The half period of the points of one job, sized to the event (see the module note)."""

    def __init__(self):
        self.seen = []            # (load pF, settle time after the ramp s) of the points run

    def guess(self, ramp, load):
        first = SETTLE_GUESS + SETTLE_GUESS_NS_PER_PF * load * 1e-9
        if not self.seen:
            return ramp + first
        l1, t1 = self.seen[-1]
        if len(self.seen) == 1:          # one point: its settle time scaled by load, or the first guess
            t = max(t1 * (load + SETTLE_CAP) / (l1 + SETTLE_CAP), first)
        else:                            # the line through the last two points
            l0, t0 = self.seen[-2]
            slope = max((t1 - t0) / (l1 - l0), 0.0) if l1 != l0 else 0.0
            t = t1 + slope * (load - l1)
        return ramp + max(SETTLE_GUESS, SETTLE_MARGIN * t)

    def done(self, settled_after_ramp, load):
        """The point just run settled this long (s) after its ramp ended, at this load."""
        self.seen.append((load, max(settled_after_ramp, 0.0)))


def settle(bench, where, run, th, ramp, load, win):
    """Run `run(th)` -> (Vals, settle time after the ramp or None) with th doubled until settled;
    (Vals, th)."""
    for _ in range(SETTLE_TRIES):
        v, t = run(th)
        if t is not None:
            win.done(t, load)
            return v, th
        th = ramp + 2 * (th - ramp)
    raise CharError(f"{where}: output did not settle within {SETTLE_PART:g} x VDD of its rail in a "
                    f"half period of {th * 1e9:.4g} ns ({SETTLE_TRIES} doublings)")


def within_rail(v, rail, vdd, part=SETTLE_PART):
    return abs(v - rail) <= part * vdd


def band(name, node, edge, vdd, a, b):
    """A measure of the last time `node` crosses into the settle band of its `edge` in [a, b]."""
    lvl = vdd * (1 - SETTLE_PART) if edge == "rise" else vdd * SETTLE_PART
    return f"meas tran {name} when v({node})={lvl:.6g} {edge}=LAST from={a:.9e} to={b:.9e}"


def table_points(conv, pts, where0):
    """(i, j, slew ns, load pF, full ramp s, where) of each table point of a job, in order."""
    for i, j in pts:
        slew, load = conv["index_1"][i], conv["index_2"][j]
        yield i, j, slew, load, ramp_full(slew, conv), f"{where0}, point slew={slew} ns load={load} pF"


# ---------------------------------------------------------------- pulse

def pulse(d, corner, conv, pin, start, outs, static, pts, folder, label, comp=None, step_scale=1.0, half=None):
    """Related `pin` starts at logic `start`, toggles at T0 and back one half period later (and
    `comp`, if given, the other clock of a slice, with it, complementary).
    outs: {out: (edge in half 1, edge in half 2)} (None: no edge), each loaded by the point's load.
    half: None, the half period sized to the event; or a convention (see CONVENTION_HALF): each
    output that switches must then be within SETTLED of its rail at the half's end.
    d: the core.Dut. Returns ([per point: {(out, half): delay/slew/edge}, ('E', half) energy pJ,
    ('C', half) pin charge / VDD pF], points run)."""
    vdd = CORNERS[corner].vdd
    a, b = start, 1 - start
    body = [f"V{pin} {pin} 0 PWL(0 {lv(a, vdd)} 1n {lv(b, vdd)})"]
    if comp:
        body.append(f"V{comp} {comp} 0 PWL(0 {lv(b, vdd)} 1n {lv(a, vdd)})")
    body += [f"V{p} {p} 0 {lv(v, vdd)}" for p, v in static.items()]
    body.append(f"X1 {' '.join(d.pins)} {d.subckt}")
    body += [f"CL{o} {o} 0 1p" for o in outs]
    vm, lo, hi = conv["delay_in"] * vdd, conv["slew_lo"] * vdd, conv["slew_hi"] * vdd
    where0 = f"cell {d.name}, arc {pin}->{','.join(outs) or '(none)'} when {when(static) or '-'}, corner {corner}"
    res = []
    with Bench(circuit(label, corner, [d.netlist], body), folder, corner, where0) as bench:
        win = Window()
        for i, j, slew, load, ramp, where in table_points(conv, pts, where0):

            def run(th, part=SETTLE_PART):
                alter = [f"alter @V{pin}[pwl] = " + pwl([(0, a * vdd), (T0, a * vdd), (T0 + ramp, b * vdd),
                                                          (T0 + th, b * vdd), (T0 + th + ramp, a * vdd)])]
                if comp:
                    alter.append(f"alter @V{comp}[pwl] = " + pwl([(0, b * vdd), (T0, b * vdd), (T0 + ramp, a * vdd),
                                                                   (T0 + th, a * vdd), (T0 + th + ramp, b * vdd)]))
                alter += [f"alter CL{o} = {load * 1e-12:.6e}" for o in outs]
                post = []
                for h in (1, 2):
                    ein = "rise" if (start == 0) == (h == 1) else "fall"
                    za, zb = T0 + (h - 1) * th, T0 + h * th
                    post += [f"meas tran q{h} integ i(vvdd) from={za:.9e} to={zb:.9e}",
                             f"meas tran c{h} integ i(v{pin}) from={za:.9e} to={zb:.9e}"]
                    for k, (o, edges) in enumerate(outs.items()):
                        e = edges[h - 1]
                        post.append(f"meas tran y{k}_{h} find v({o}) at={zb - 2e-12:.9e}")
                        if e:
                            f1, f2 = (hi, lo) if e == "fall" else (lo, hi)
                            post.append(band(f"b{k}_{h}", o, e, vdd, za, zb))
                            post += [f"meas tran d{k}_{h} trig v({pin}) val={vm:.6g} {ein}=1 "
                                     f"targ v({o}) val={vm:.6g} {e}=1",
                                     f"meas tran s{k}_{h} trig v({o}) val={f1:.6g} {e}=1 "
                                     f"targ v({o}) val={f2:.6g} {e}=1"]
                post += [f"meas tran i0 find i(vvdd) at={T0 - 1e-12:.9e}"]
                post += [f"meas tran y{k}_0 find v({o}) at={T0 - 1e-12:.9e}" for k, o in enumerate(outs)]
                v = bench.tran(alter, step(slew, load, conv, step_scale), T0 + 2 * th, post,
                               f", point slew={slew} ns load={load} pF")
                need(v, [f"y{k}_{h}" for k in range(len(outs)) for h in (0, 1, 2)], where, bench.s.folder / "ngspice.log")
                ok = all(within_rail(v[f"y{k}_{h}"], vdd if e[h - 1] == "rise" else 0.0, vdd, part)
                         for k, (o, e) in enumerate(outs.items()) for h in (1, 2) if e[h - 1])
                if not ok:                  # not settled: the edge measures may be missing too
                    return v, None
                names = ["i0"] + [f"{x}{h}" for h in (1, 2) for x in "qc"]
                names += [f"{x}{k}_{h}" for k, (o, e) in enumerate(outs.items()) for h in (1, 2) if e[h - 1]
                          for x in "ds"]
                need(v, names, where, bench.s.folder / "ngspice.log")
                late = [v.get(f"b{k}_{h}", T0 + h * th) - (T0 + (h - 1) * th + ramp)
                        for k, (o, e) in enumerate(outs.items()) for h in (1, 2) if e[h - 1]]
                return v, max(late, default=0.0)

            if half:
                th = ramp + half[0] + half[1] * load * 1e-9
                v, ok = run(th, SETTLED)
                if ok is None:
                    raise CharError(f"{where}: an output did not settle within {SETTLED:g} x VDD of its rail "
                                    f"in the half period of {th * 1e9:.4g} ns")
            else:
                v, th = settle(bench, where, run, win.guess(ramp, load), ramp, load, win)
            r = dict(i=i, j=j, th=th)
            for h in (1, 2):
                e = -vdd * v[f"q{h}"] + vdd * v["i0"] * th
                for k, (o, edges) in enumerate(outs.items()):
                    ed = edges[h - 1]
                    if ed:
                        r[(o, h)] = dict(delay=v[f"d{k}_{h}"] * 1e9, slew=v[f"s{k}_{h}"] * 1e9, edge=ed)
                        if ed == "rise":
                            e -= load * 1e-12 * vdd * (v[f"y{k}_{h}"] - v[f"y{k}_{h - 1}"])
                r[("E", h)] = e * 1e12                                   # pJ
                r[("C", h)] = abs(v[f"c{h}"]) / vdd * 1e12                # pF
            res.append(r)
        res_points = bench.points
    return res, res_points


# ---------------------------------------------------------------- NORA data arc

def clock_src(c, vdd):
    """V lines of every clock pin of c (placeholders; each point alters their PWL)."""
    return [f"V{q} {q} 0 PWL(0 {lv(p.pre, vdd)} 1n {lv(p.ev, vdd)})" for q, p in clock_pins(c)]


def clock_alter(c, vdd, times):
    """alter lines of every clock pin: `times` [(t, 'PRE' | 'EV')] in phase levels."""
    return [f"alter @V{q}[pwl] = " + pwl([(t, vdd * (p.pre if lvl == "PRE" else p.ev)) for t, lvl in times])
            for q, p in clock_pins(c)]


def data(name, corner, conv, pin, static, pts, folder, pin_p, out_p, clk_slew, step_scale=1.0):
    """Clock already in evaluate, Y precharged; `pin` makes its legal edge at t0 (slew index i),
    Y evaluates (a window sized to the event). At CAP_POINT only, the clock then precharges and,
    DATA_TP later, the pin goes back: its charge over that edge is the pin's other capacitance.
    pin_p / out_p: the polarity of the pin's stage and of the output's (one cell: the same)."""
    from .. import cells as table
    cell = table.get(name)
    p, po = pin_p, out_p
    vdd = CORNERS[corner].vdd
    y = cell.outputs[0]
    cr = ramp_full(clk_slew, conv)
    ia, aa = (1 - p.act) * vdd, p.act * vdd
    body = clock_src(cell, vdd) + [f"V{pin} {pin} 0 PWL(0 {ia:.6g} 1n {aa:.6g})"]
    body += [f"V{q} {q} 0 {lv(v, vdd)}" for q, v in static.items()]
    body += [f"X1 {' '.join(cell.pins)} {name}", f"CL{y} {y} 0 1p"]
    vm, lo, hi = conv["delay_in"] * vdd, conv["slew_lo"] * vdd, conv["slew_hi"] * vdd
    ein, eout = p.edge(p.act), po.edge(1 - po.ypre)
    f1, f2 = (hi, lo) if eout == "fall" else (lo, hi)
    rail, pre_rail = vdd * (1 - po.ypre), vdd * po.ypre
    where0 = f"cell {name}, arc {pin}->{y} ({ein}) when {when(static) or '-'}, corner {corner}"
    t0 = T0 + cr + 0.3e-9
    res = []
    with Bench(circuit(f"{name} {pin}->{y} data {corner}", corner, [dut(name).netlist], body), folder, corner,
               where0) as bench:
        win_e = Window()
        for i, j, slew, load, ramp, where in table_points(conv, pts, where0):
            back = (i, j) == CAP_POINT       # only there is the pin's return (in precharge) simulated
            tp = DATA_TP[0] + DATA_TP[1] * load * 1e-9

            def run(th):
                stop = t0 + th + tp + ramp + 0.3e-9 if back else t0 + th
                alter = clock_alter(cell, vdd, [(0, "PRE"), (T0, "PRE"), (T0 + cr, "EV"), (t0 + th, "EV"),
                                                (t0 + th + cr, "PRE")])
                alter += [f"alter @V{pin}[pwl] = " + pwl([(0, ia), (t0, ia), (t0 + ramp, aa), (t0 + th + tp, aa),
                                                          (t0 + th + tp + ramp, ia)]),
                          f"alter CL{y} = {load * 1e-12:.6e}"]
                post = [f"meas tran d trig v({pin}) val={vm:.6g} {ein}=1 targ v({y}) val={vm:.6g} {eout}=1",
                        f"meas tran s trig v({y}) val={f1:.6g} {eout}=1 targ v({y}) val={f2:.6g} {eout}=1",
                        f"meas tran q integ i(vvdd) from={t0:.9e} to={t0 + th:.9e}",
                        f"meas tran c1 integ i(v{pin}) from={t0:.9e} to={t0 + th:.9e}",
                        f"meas tran i0 find i(vvdd) at={t0 - 1e-12:.9e}",
                        f"meas tran y0 find v({y}) at={t0 - 1e-12:.9e}",
                        f"meas tran y1 find v({y}) at={t0 + th - 2e-12:.9e}", band("b1", y, eout, vdd, t0, t0 + th)]
                if back:
                    post.append(f"meas tran c2 integ i(v{pin}) from={t0 + th + tp:.9e} to={stop:.9e}")
                v = bench.tran(alter, step(slew, load, conv, step_scale), stop, post,
                               f", point slew={slew} ns load={load} pF")
                need(v, ["y0", "y1"], where, bench.s.folder / "ngspice.log")
                # before the edge Y must hold its precharge level (clock feedthrough may lift an N
                # output above VDD, or push a P output below 0: that is not a lost precharge)
                lost = (vdd - v["y0"]) if po.n else v["y0"]
                if lost > PRECHARGED_PART * vdd:
                    raise CharError(f"{where}: Y not precharged before the edge (V={v['y0']:.4g})")
                if not within_rail(v["y1"], rail, vdd):
                    return v, None
                need(v, ["d", "s", "q", "c1", "i0"] + (["c2"] if back else []), where, bench.s.folder / "ngspice.log")
                return v, v.get("b1", t0 + th) - (t0 + ramp)

            v, th = settle(bench, where, run, win_e.guess(ramp, load), ramp, load, win_e)
            e = -vdd * v["q"] + vdd * v["i0"] * th
            if eout == "rise":
                e -= load * 1e-12 * vdd * (v["y1"] - v["y0"])
            res.append(dict(i=i, j=j, th=th, delay=v["d"] * 1e9, slew=v["s"] * 1e9, energy=e * 1e12,
                            cap_act=abs(v["c1"]) / vdd * 1e12,
                            cap_back=abs(v["c2"]) / vdd * 1e12 if back else None))
        pts_run = bench.points
    return res, pts_run


# ---------------------------------------------------------------- setup (root search)

def setup(name, corner, conv, pin, static, crit, folder, pin_p, ck, node, pts, net=None, inst=None, guess=None,
          known=None):
    """Least data-to-clock time (ns) per (data slew a, clock slew b) of the constraint index, for
    the points `pts` [(a, b)]. Y precharged with `pin` active (network conducting); the pin
    makes its illegal-in-evaluate edge (N: fall) with its 50 % point tau before the clock's 50 %
    evaluate edge. Pass: `node` moves from its precharge level by no more than `crit` volts. A
    root search on the droop (regula falsi, Illinois, bisection-safe) to a bracket of SETUP_RES;
    the pass side is reported. `guess` (s): where to open the bracket (else the widest one);
    `known` {(a, b): ns}: points already found (the probe's), taken as they are."""
    from .. import cells as table
    cell = table.get(name)
    p = pin_p
    vdd = CORNERS[corner].vdd
    y = cell.outputs[0]
    ci = conv["cindex"]
    ia, aa = (1 - p.act) * vdd, p.act * vdd
    body = clock_src(cell, vdd) + [f"V{pin} {pin} 0 PWL(0 {aa:.6g} 1n {ia:.6g})"]
    body += [f"V{q} {q} 0 {lv(v, vdd)}" for q, v in static.items()]
    body += [f"X1 {' '.join(cell.pins)} {inst or name}", f"CL{y} {y} 0 {conv['index_2'][0] * 1e-12:.6e}"]
    meas = "min" if p.n else "max"
    where0 = f"cell {name}, setup {pin}->{ck} when {when(static) or '-'}, corner {corner}"
    out = dict(known or {})
    pts = [p for p in (order_from(pts, next(iter(known))) if known else pts) if p not in out]
    with Bench(circuit(f"{name} setup {pin} {corner}", corner, [net or dut(name).netlist], body), folder, corner,
               where0) as bench:
        for a, b in pts:
            dr, cr = ramp_full(ci[a], conv), ramp_full(ci[b], conv)
            where = f"{where0}, point data slew={ci[a]} ns clock slew={ci[b]} ns"

            def g(tau):
                """(tau, droop - crit there) (> 0: fails). An instant at which the transient stalls
                under every setting is stepped round: tau moved by SETUP_NUDGE each way in turn,
                and the root search takes the tau that was run."""
                for k, d in enumerate((0.0,) + SETUP_NUDGE):
                    try:
                        return tau + d, at(tau + d)
                    except CharError:
                        if k == len(SETUP_NUDGE) or "stalls under every setting" not in str(sys.exc_info()[1]):
                            raise

            def at(tau):
                tc = T0 + max(tau + dr / 2, cr / 2)          # both edges start at or after T0
                stop = tc + max(cr / 2, -tau + dr / 2) + 0.5e-9
                st = min(max((0.05 * (dr + cr) + 20e-12) * STEP_FRACTION, STEP_MIN), STEP_MAX)
                alter = clock_alter(cell, vdd, [(0, "PRE"), (tc - cr / 2, "PRE"), (tc + cr / 2, "EV")])
                alter.append(f"alter @V{pin}[pwl] = " + pwl([(0, aa), (tc - tau - dr / 2, aa), (tc - tau + dr / 2, ia)]))
                v = bench.tran(alter, st, stop, [f"meas tran yx {meas} v({node}) from={tc - cr / 2:.9e} to={stop:.9e}"],
                               f", tau={tau * 1e9:.6g} ns")
                need(v, ["yx"], f"{where}, tau={tau * 1e9:.6g} ns", bench.s.folder / "ngspice.log")
                return ((vdd - v["yx"]) if p.n else v["yx"]) - crit

            out[(a, b)] = root(g, where, predict(out, a, b, guess)) * 1e9
        npts = bench.points
    return out, npts


def predict(out, a, b, guess):
    """Where the root of point (a, b) likely is (s), from the points already found (ns): a plane
    through three neighbours, else a line through two in a row or column, else the nearest one,
    else `guess`."""
    for da in (-1, 1):
        for db in (-1, 1):
            k1, k2, k3 = (a + da, b), (a, b + db), (a + da, b + db)
            if k1 in out and k2 in out and k3 in out:
                return (out[k1] + out[k2] - out[k3]) * 1e-9
    for da, db in ((0, -1), (0, 1), (-1, 0), (1, 0)):
        k1, k2 = (a + da, b + db), (a + 2 * da, b + 2 * db)
        if k1 in out and k2 in out:
            return (2 * out[k1] - out[k2]) * 1e-9
    near = [k for k in ((a, b - 1), (a, b + 1), (a - 1, b), (a + 1, b)) if k in out]
    return out[near[0]] * 1e-9 if near else guess


def order_from(pts, start):
    """The points by their distance from `start` (the probe point, found first): each next one has
    found neighbours to predict its root from."""
    return sorted(pts, key=lambda p: (abs(p[0] - start[0]) + abs(p[1] - start[1]), p))


def root(g, where, guess=None):
    """The pass side (s) of a bracket <= SETUP_RES around the root of g (decreasing in tau). g(x)
    gives g's value at x, or (x', value) where it had to evaluate at x' instead."""
    n = [0]

    def f(x):
        n[0] += 1
        if n[0] > SETUP_ITER:
            raise CharError(f"{where}: setup root not within {SETUP_RES * 1e12:g} ps after {SETUP_ITER} runs")
        r = g(x)
        return r if isinstance(r, tuple) else (x, r)

    if guess is None:
        (lo, glo), (hi, ghi) = f(SETUP_LO), f(SETUP_HI)
        if glo <= 0:
            raise CharError(f"{where}: passes even at tau={SETUP_LO * 1e9} ns; bracket too narrow")
        if ghi > 0:
            raise CharError(f"{where}: fails even at tau={SETUP_HI * 1e9} ns")
    else:                        # step away from the guess, four times farther each time, till the sign turns
        (x0, g0), d = f(guess), SETUP_STEP0
        while True:
            x1, g1 = f(min(max(x0 + (d if g0 > 0 else -d), SETUP_LO), SETUP_HI))
            if (g1 > 0) != (g0 > 0):
                break
            if x1 <= SETUP_LO or x1 >= SETUP_HI:
                raise CharError(f"{where}: {'passes' if g1 <= 0 else 'fails'} even at tau={x1 * 1e9} ns")
            x0, g0, d = x1, g1, 4 * d
        (lo, glo), (hi, ghi) = sorted([(x0, g0), (x1, g1)])
    wlo, whi = glo, ghi                    # Illinois: the weight of an end kept twice is halved
    kept = None
    while hi - lo > SETUP_RES:
        w0 = hi - lo
        xs = lo + w0 * wlo / (wlo - whi)                    # the chord's zero
        pair = sorted({min(max(xs - 0.49 * SETUP_RES, lo + 0.01 * SETUP_RES), hi - 0.01 * SETUP_RES),
                       min(max(xs + 0.49 * SETUP_RES, lo + 0.01 * SETUP_RES), hi - 0.01 * SETUP_RES)})
        for x in pair:                                      # straddle the estimate: one bracket of SETUP_RES
            x, gx = f(x)
            if gx > 0:
                lo, glo, wlo = x, gx, gx
                whi, kept = (whi / 2, "hi") if kept == "hi" else (whi, "hi")
            else:
                hi, ghi, whi = x, gx, gx
                wlo, kept = (wlo / 2, "lo") if kept == "lo" else (wlo, "lo")
                break
        if hi - lo > SETUP_RES and hi - lo > w0 / 2:        # the chord helped little: halve once
            x, gx = f((lo + hi) / 2)
            if gx > 0:
                lo, glo, wlo = x, gx, gx
            else:
                hi, ghi, whi = x, gx, gx
    return hi


# ---------------------------------------------------------------- leakage

def leakage(d, corner, folder, sts, holds=None, settled=None):
    """Leakage (pW) per state in `sts` ({pin: level}, every one over the same pins) of the core.Dut `d`, each
    a DC operating point, or, with `settled` (the rest levels {pin: level}), reached as in use:
    from rest into the state at 1 ns and averaged over the last tenth of LEAK_SETTLE. `holds`
    [(net, rail, [held? per state])]: a resistor of HOLD_OHM_ON to the rail where held, else
    HOLD_OHM_OFF. Returns ([{when, value}], points run)."""
    vdd = CORNERS[corner].vdd
    holds = holds or []
    pins = list(sts[0])
    t1 = 1e-9
    if settled:
        body = [f"V{q} {q} 0 PWL(0 {settled[q] * vdd:.6g} 1n 0)" for q in pins]
    else:
        body = [f"V{q} {q} 0 0" for q in pins]
    body.append(f"X1 {' '.join(d.pins)} {d.subckt}")
    body += [f"Rhold{k} {n} {rail} {HOLD_OHM_OFF:g}" for k, (n, rail, _) in enumerate(holds)]
    out = []
    where0 = f"cell {d.name}, leakage, corner {corner}"
    with Bench(circuit(f"leakage {d.name} {corner}", corner, [d.netlist], body), folder, corner, where0) as bench:
        for m, s in enumerate(sts):
            alter = [f"alter Rhold{k} = {HOLD_OHM_ON if held[m] else HOLD_OHM_OFF:g}"
                     for k, (n, rail, held) in enumerate(holds)]
            where = f"{where0}, state {when(s)}"
            if settled:
                for edge in LEAK_EDGES:
                    move = [f"alter @V{q}[pwl] = " + pwl([(0, settled[q] * vdd), (t1, settled[q] * vdd),
                                                           (t1 + edge, s[q] * vdd)]) for q in pins]
                    try:
                        v = bench.tran(alter + move, 10e-12, LEAK_SETTLE,
                                       [f"meas tran lkm avg i(vvdd) from={0.9 * LEAK_SETTLE:.3e} to={LEAK_SETTLE:.3e}",
                                        "let lk = -lkm", "echo @@V lk $&lk"], f", state {when(s)}",
                                       tmax=LEAK_SETTLE * LEAK_TMAX_PART)
                        how = f"settled, entered over {edge * 1e12:g} ps"
                        break
                    except CharError:
                        continue
                else:       # every entry stalls the npn: the state's DC operating point, said so
                    v = bench.op(alter + [f"alter @V{q}[pwl] = " + pwl([(0, s[q] * vdd), (t1, s[q] * vdd)])
                                          for q in pins], ["let lk = -vvdd#branch", "echo @@V lk $&lk"])
                    how = "DC operating point: the transient into it stalls under every setting"
            else:
                alter += [f"alter V{q} = {s[q] * vdd:.6g}" for q in pins]
                v = bench.op(alter, ["let lk = -vvdd#branch", "echo @@V lk $&lk"])
                how = "DC operating point"
            need(v, ["lk"], where)
            out.append(dict(when=when(s), value=v["lk"] * vdd * 1e12, how=how))
        npts = bench.points
    return out, npts


def leakage_of(d, corner, folder, pins):
    """Plain DC leakage of a static cell or the clock buffer: every input state."""
    return leakage(d, corner, folder, states(pins))
