"""CMOS dynamic (NORA) cells: arcs, states and benches.

Liberty model (timed by OpenSTA as a block):
- the clock pin is `clock : true`; clock -> Y, negative_unate combinational, both edges: N: CLK
  rise -> Y fall with the network conducting (evaluate), CLK fall -> Y rise (precharge, from a
  discharged Y); P: CLKB fall -> Y rise (evaluate), CLKB rise -> Y fall (predischarge). The
  side-input state is the worst (largest summed delay at three probe points) of every
  conducting state, per output edge;
- data -> Y: only the legal evaluate edge (N: data rise -> Y fall; P: data fall -> Y rise),
  measured with the clock already in evaluate and Y precharged;
- data -> clock setup (N: setup_rising CLK, fall_constraint; P: setup_falling CLKB,
  rise_constraint): the least time from the data's illegal 50 % point to the clock's evaluate
  50 % point for which Y droops by no more than SETUP_MARGIN_PART of the noise margin, at the
  smallest load index; each side state is probed at SETUP_PROBE and the worst one's full table
  is computed (setupcheck.py shows the probe picks the state a full computation picks at the
  table's corners). No hold check: a data edge after evaluate ends is legal;
- the function of Y is the phase-aware one: N: !CLK | f, P: !CLKB & f;
- internal power: the clock pin carries the energy of a clock edge with the network off, 7x1
  on the passive template; the clock -> Y arcs carry the energy of that edge less the
  clock-only energy of the same clock slew, so a power tool adding both counts each joule once;
- leakage: one value per state of the data inputs and the clock. In evaluate with the network
  off, Y is held at its precharge level by a 1 mOhm resistor to that rail; other states are DC
  operating points as they stand (bicmos.py: reached as in use).
"""
from .. import spec
from . import benches
from .core import CORNERS, dut, states
from .logic import clock_states, conducting, data_arcs, eff_function, pol, when

SETUP_MARGIN_PART = spec.electrical("setup_margin_part")   # setup: Y may droop by this part of the noise margin
DATA_CLK_SLEW = spec.SPEC["liberty"]["index_1"][1]   # ns, 20-80 clock edge in the data-arc bench (index_1[1])
SETUP_PROBE = (1, 1)                                  # the constraint point every setup state is probed at
SETUP_CLOSE = 10e-12       # s: states whose probed setup is this close to the worst get a full table too
PROBE_GUESS = 0.0          # s: a setup probe's search starts at the data edge on the clock edge
CLOCK_HALF = benches.CONVENTION_HALF["clock"]         # clock arcs: the convention half period (benches.py)


def rows_of(res, key):
    return {(x["i"], x["j"]): x for r in res.get(key, []) for x in r}


def mat(rows, f, n1, n2):
    return [[f(rows[(i, j)]) for j in range(n2)] for i in range(n1)]


def data_arc(pin, out, sense, edge, note, rows, n1, n2):
    """The Liberty data of a data arc: its evaluate edge's delay, transition and energy tables."""
    return {"pin": pin, "out": out, "sense": sense, "note": note,
            f"cell_{edge}": mat(rows, lambda x: x["delay"], n1, n2),
            f"{edge}_transition": mat(rows, lambda x: x["slew"], n1, n2),
            f"{edge}_power": mat(rows, lambda x: x["energy"], n1, n2)}


def pulse_job(c, corner, conv, st, pts, folder):
    p = pol(c)
    return (benches.pulse, (dut(c.name), corner, conv, c.clock, p.pre, {"Y": (p.edge(1 - p.ypre), p.edge(p.ypre))},
                            st, list(pts), str(folder), f"{c.name} {c.clock}->Y {corner}", None, 1.0, CLOCK_HALF))


def data_job(c, corner, conv, pin, st, pts, folder):
    return (benches.data, (c.name, corner, conv, pin, st, list(pts), str(folder), pol(c), pol(c), DATA_CLK_SLEW))


def leak_job(c, corner, folder):
    """Every state of data inputs and clock; Y held where in evaluate with the network off."""
    p = pol(c)
    sts = states(list(c.inputs) + [c.clock])
    held = [s[c.clock] == p.ev and not conducting(c, {q: s[q] for q in c.inputs}) for s in sts]
    return (benches.leakage, (dut(c.name), corner, str(folder), sts, [("Y", "VDD" if p.ypre else "VSS", held)]))


def probe_jobs(c, corner, conv, ctx):
    """Clock arcs with several conducting states, data arcs with several states; the leakage."""
    probe, run = ctx["probe"], ctx["run_dir"]
    out = []
    sts = clock_states(c)
    for k, s in enumerate(sts if len(sts) > 1 else []):
        out.append(((c.name, corner, "probe", c.clock, when(s)),
                    pulse_job(c, corner, conv, s, probe, run / f"{c.name}_{corner}_probe_ck{k}")))
    for pin, sts in data_arcs(c):
        for k, s in enumerate(sts if len(sts) > 1 else []):
            out.append(((c.name, corner, "probe", pin, when(s)),
                        data_job(c, corner, conv, pin, s, probe, run / f"{c.name}_{corner}_probe_{pin}{k}")))
    out.append(((c.name, corner, "leak"), leak_job(c, corner, run / f"{c.name}_{corner}_leak")))
    return out


def chosen(c, corner, pin, h, res):
    """The state used for pin's arc: h 1/2 the clock's evaluate/restore half, 0 a data arc."""
    sts = clock_states(c) if pin == c.clock else dict(data_arcs(c))[pin]
    if len(sts) == 1:
        return sts[0]
    score = (lambda r: sum(x[("Y", h)]["delay"] for x in r)) if h else (lambda r: sum(x["delay"] for x in r))
    return max(sts, key=lambda s: score(res[(c.name, corner, "probe", pin, when(s))][0]))


def crit(c, corner, ctx):
    return SETUP_MARGIN_PART * ctx["nm"][corner]["N" if pol(c).n else "P"]["margin"]


def setup_job(c, corner, conv, ctx, pin, s, pts, folder, guess=None, known=None):
    p = pol(c)
    return (benches.setup, (c.name, corner, conv, pin, s, crit(c, corner, ctx), str(folder), p, c.clock, "Y",
                            list(pts), None, None, guess, known))


def table_jobs(c, corner, conv, res, ctx):
    """Clock tables of the chosen states, the clock-only energy, data tables, setup probes."""
    n1, n2, run = len(conv["index_1"]), len(conv["index_2"]), ctx["run_dir"]
    p = pol(c)
    out = []
    for w, s in {when(s): s for s in (chosen(c, corner, c.clock, h, res) for h in (1, 2))}.items():
        for i in range(n1):
            out.append(((c.name, corner, "ck", w), pulse_job(c, corner, conv, s, [(i, j) for j in range(n2)],
                                                             run / f"{c.name}_{corner}_ck_{w or 'x'}_{i}")))
    off = {q: 1 - p.act for q in c.inputs}
    out.append(((c.name, corner, "ckonly"), (benches.pulse, (
        dut(c.name), corner, conv, c.clock, p.pre, {}, off, [(i, 0) for i in range(n1)],
        str(run / f"{c.name}_{corner}_ckonly"), f"{c.name} clock only", None, 1.0, CLOCK_HALF))))
    for pin, sts in data_arcs(c):
        s = chosen(c, corner, pin, 0, res)
        for i in range(n1):
            out.append(((c.name, corner, "data", pin), data_job(c, corner, conv, pin, s, [(i, j) for j in range(n2)],
                                                                run / f"{c.name}_{corner}_{pin}_{i}")))
        for k, s in enumerate(sts):
            out.append(((c.name, corner, "setup_probe", pin, when(s)),
                        setup_job(c, corner, conv, ctx, pin, s, [SETUP_PROBE], run / f"{c.name}_{corner}_sp_{pin}{k}",
                                  PROBE_GUESS)))
    return out


def worst_setup(c, corner, pin, sts, res):
    """[(state, its probe value s)] of the states whose setup at SETUP_PROBE lies within
    SETUP_CLOSE of the largest, the largest first: each gets a full table, and the table is
    their per-point worst (close states can cross over inside the table)."""
    val = {when(s): res[(c.name, corner, "setup_probe", pin, when(s))][0][SETUP_PROBE] * 1e-9 for s in sts}
    top = max(val.values())
    return sorted(((s, val[when(s)]) for s in sts if val[when(s)] >= top - SETUP_CLOSE), key=lambda x: -x[1])


def full_setup_jobs(c, corner, conv, res, ctx, pin_states, job):
    """The full setup table of each pin's worst probed state, one job per table (each point's
    root search starts from its finished neighbours). pin_states: [(pin, states)]; job: the
    kind's setup_job."""
    nc = len(conv["cindex"])
    out = []
    for pin, sts in pin_states:
        for k, (s, guess) in enumerate(worst_setup(c, corner, pin, sts, res)):
            out.append(((c.name, corner, "setup", pin), job(
                c, corner, conv, ctx, pin, s, [(a, b) for a in range(nc) for b in range(nc)],
                ctx["run_dir"] / f"{c.name}_{corner}_setup_{pin}{k}", guess, {SETUP_PROBE: guess * 1e9})))
    return out


def setup_jobs(c, corner, conv, res, ctx):
    return full_setup_jobs(c, corner, conv, res, ctx, data_arcs(c), setup_job)


def setup_table(c, corner, pin, nc, res):
    """The per-point worst of the full tables of a pin's close states."""
    tabs = res[(c.name, corner, "setup", pin)]
    return [[max(t[(a, b)] for t in tabs) for b in range(nc)] for a in range(nc)]


def assemble(c, corner, conv, res, ctx):
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    grid, nc = ctx["grid"], len(conv["cindex"])
    cr = CORNERS[corner]
    p = pol(c)
    d = dict(cell=c.name, kind=c.style, corner=corner, vdd=cr.vdd, temp=cr.temp, lib=cr.lib,
             index_1=conv["index_1"], index_2=conv["index_2"], cindex=conv["cindex"], pindex=conv["pindex"],
             clock=c.clock, pins={}, arcs=[], constraints=[])
    d["leakage"] = res[(c.name, corner, "leak")][0]
    d["outputs"] = {"Y": eff_function(c)}
    d["noise_margin"] = ctx["nm"][corner]["N" if p.n else "P"]["margin"]
    ck_only = {x["i"]: x for x in res[(c.name, corner, "ckonly")][0]}
    h_rise = 1 if p.n else 2                      # the half in which the clock rises
    d["clock_power"] = dict(rise=[ck_only[i][("E", h_rise)] for i in range(n1)],
                            fall=[ck_only[i][("E", 3 - h_rise)] for i in range(n1)])
    s_ev, s_re = when(chosen(c, corner, c.clock, 1, res)), when(chosen(c, corner, c.clock, 2, res))
    ev_e, re_e = p.edge(1 - p.ypre), p.edge(p.ypre)            # Y edge in evaluate / restore
    tabs = {}
    for h, w, e in ((1, s_ev, ev_e), (2, s_re, re_e)):
        rows = rows_of(res, (c.name, corner, "ck", w))
        tabs[f"cell_{e}"] = mat(rows, lambda x: x[("Y", h)]["delay"], n1, n2)
        tabs[f"{e}_transition"] = mat(rows, lambda x: x[("Y", h)]["slew"], n1, n2)
        tabs[f"{e}_power"] = [[rows[(i, j)][("E", h)] - ck_only[i][("E", h)] for j in range(n2)] for i in range(n1)]
    d["arcs"].append(dict(pin=c.clock, out="Y", sense="negative_unate",
                          note=f"evaluate (network conducting, worst state {s_ev or '-'}) clock "
                               f"{p.edge(p.ev)} -> Y {ev_e}; {'precharge' if p.n else 'predischarge'} "
                               f"(worst state {s_re or '-'}) clock {p.edge(p.pre)} -> Y {re_e}", **tabs))
    first = rows_of(res, (c.name, corner, "ck", s_ev))[grid[0]]
    cap = {1: first[("C", 1)], 2: first[("C", 2)]}
    d["pins"][c.clock] = dict(cap_rise=cap[h_rise], cap_fall=cap[3 - h_rise], clock=True)
    for pin, sts in data_arcs(c):
        rows = rows_of(res, (c.name, corner, "data", pin))
        s = chosen(c, corner, pin, 0, res)
        d["arcs"].append(data_arc(pin, "Y", "negative_unate", ev_e,
                                  f"evaluate only: {pin} {p.edge(p.act)} -> Y {ev_e}; side states "
                                  f"{', '.join(when(x) for x in sts) or '-'}; worst, used: {when(s) or '-'}",
                                  rows, n1, n2))
        f0 = rows[grid[0]]
        act, back = f0["cap_act"], f0["cap_back"]
        d["pins"][pin] = dict(cap_rise=act if p.n else back, cap_fall=back if p.n else act)
        ws = " and ".join(when(x) or "-" for x, _ in worst_setup(c, corner, pin, sts, res))
        d["constraints"].append(dict(
            pin=pin, related=c.clock, type="setup_rising" if p.n else "setup_falling",
            table="fall_constraint" if p.n else "rise_constraint", values=setup_table(c, corner, pin, nc, res),
            note=f"{pin} must not {'fall' if p.n else 'rise'} in evaluate: least time from its "
                 f"{'falling' if p.n else 'rising'} 50 % point to the {c.clock} "
                 f"{'rising' if p.n else 'falling'} 50 % point for a Y droop <= "
                 f"{SETUP_MARGIN_PART:g} x noise margin ({SETUP_MARGIN_PART * d['noise_margin']:.3g} V), "
                 f"load {conv['index_2'][0]} pF, worst of side states "
                 f"{', '.join(when(x) for x in sts) or '-'} (probed at the constraint point {SETUP_PROBE}; "
                 f"used, per point the worst of: {ws})"))
    return d
