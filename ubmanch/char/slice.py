"""The NORA slices (ubm_carry4_dyn, ubm_carry4_bi): stages N, P, N, P; CO is the last P stage's output.

CLK and CLKB are both clock pins; convention CLKB = !CLK (ubm_pckbuf_x1), so every slice bench
drives both, complementary, with the same slew. Arcs as the cell behaves:
- CLK -> CO positive_unate, evaluate only: the carry launched by an N stage and propagated to
  CO; CLKB -> CO negative_unate: evaluate launched by a P stage, and the predischarge (the last
  stage's own device). The launch states are logic.slice_clock_states(); the worst at the probe
  points is used, as for a single cell;
- data -> CO: evaluate only, CO rise; N-stage pins rise, P-stage pins fall; one side state per
  pin, the first sensitising one of CO's function;
- setup of each data pin to the evaluate edge of its stage's clock, the droop measured on that
  stage's output (the internal carries brought out as ports K1..K3 by slicenet.loaded_slice),
  each state of logic.slice_setup_states() probed at nora.SETUP_PROBE, the worst one's full table;
- leakage: logic.slice_leak_states(), each in precharge and in evaluate; in evaluate every stage
  output whose network is off is held;
- the clock pins share the energy of a CLK/CLKB edge pair with no stage switching, half each.
"""
from .. import cells as table
from . import benches
from .core import CORNERS, Dut, dut
from .logic import (arc_states, clock_pins, data_pins, halves, inactive, out_pol, pin_pol, pol, slice_clock_states,
                    slice_data_arcs, slice_eval, slice_leak_states, slice_setup_states, stage_node, stage_of, when)
from .nora import (CLOCK_HALF, DATA_CLK_SLEW, PROBE_GUESS, SETUP_MARGIN_PART, SETUP_PROBE, data_arc,
                   full_setup_jobs, mat, rows_of, setup_table, worst_setup)


def loaded_netlist(c, folder):
    """core.Dut of the slice with its internal carries as ports K1..K3 (subckt <name>_k)."""
    from .slicenet import loaded_slice
    path, nodes = loaded_slice(c.name, folder)
    return Dut(c.name, f"{c.name}_k", tuple(c.pins) + tuple(f"K{i + 1}" for i, _, _ in nodes), str(path))


def pulse_job(c, corner, conv, q, st, pts, folder):
    """A pulse of clock `q`, the other clock complementary, CO loaded."""
    other = next(x for x, _ in clock_pins(c) if x != q)
    y, po = c.outputs[0], out_pol(c)
    return (benches.pulse, (dut(c.name), corner, conv, q, dict(clock_pins(c))[q].pre,
                            {y: (po.edge(1 - po.ypre), po.edge(po.ypre))}, st, list(pts), str(folder),
                            f"{c.name} {q}->{y} {corner}", other, 1.0, CLOCK_HALF))


def probe_jobs(c, corner, conv, ctx):
    run = ctx["run_dir"]
    out = []
    for q, sts in slice_clock_states(c).items():
        for k, s in enumerate(sts if len(sts) > 1 else []):
            out.append(((c.name, corner, "probe", q, when(s)),
                        pulse_job(c, corner, conv, q, s, ctx["probe"], run / f"{c.name}_{corner}_probe_{q}{k}")))
    out.append(((c.name, corner, "leak"), leak_job(c, corner, ctx)))
    return out


def leak_job(c, corner, ctx):
    clocks = clock_pins(c)
    nodes = [f"K{k + 1}" for k in range(len(c.stages) - 1)] + [c.outputs[0]]
    sts, held = [], [[] for _ in nodes]
    for s in slice_leak_states(c):
        for phase in ("pre", "ev"):
            sts.append(dict(s, **{q: getattr(p, phase) for q, p in clocks}))
            for k, (_, sw, _) in enumerate(slice_eval(c, s)):
                held[k].append(phase == "ev" and not sw)
    sts = [{q: st[q] for q in data_pins(c) + [q for q, _ in clocks]} for st in sts]
    holds = [(n, "VDD" if pol(table.get(c.stages[k])).ypre else "VSS", held[k]) for k, n in enumerate(nodes)]
    return (benches.leakage, (ctx["loaded"][c.name], corner, str(ctx["run_dir"] / f"{c.name}_{corner}_leak"),
                              sts, holds))


def chosen(c, corner, q, h, res):
    sts = arc_states(c, q)
    if len(sts) == 1:
        return sts[0]
    y = c.outputs[0]
    return max(sts, key=lambda s: sum(x[(y, h)]["delay"] for x in res[(c.name, corner, "probe", q, when(s))][0]))


def setup_job(c, corner, conv, ctx, pin, s, pts, folder, guess=None, known=None):
    pp = pin_pol(c, pin)
    ck = next(q for q, cp in clock_pins(c) if cp == pp)
    crit = SETUP_MARGIN_PART * ctx["nm"][corner]["N" if pp.n else "P"]["margin"]
    ld = ctx["loaded"][c.name]
    return (benches.setup, (c.name, corner, conv, pin, s, crit, str(folder), pp, ck, stage_node(c, pin), list(pts),
                            ld.netlist, " ".join(ld.pins[len(c.pins):]) + f" {ld.subckt}", guess, known))


def table_jobs(c, corner, conv, res, ctx):
    n1, n2, run = len(conv["index_1"]), len(conv["index_2"]), ctx["run_dir"]
    out = []
    for q, _ in clock_pins(c):
        for w, s in {when(s): s for s in (chosen(c, corner, q, h, res) for h in halves(c, q))}.items():
            for i in range(n1):
                out.append(((c.name, corner, "ck", q, w), pulse_job(c, corner, conv, q, s, [(i, j) for j in range(n2)],
                                                                    run / f"{c.name}_{corner}_{q}_{w}_{i}")))
    out.append(((c.name, corner, "ckonly"), (benches.pulse, (
        dut(c.name), corner, conv, "CLK", 0, {}, inactive(c), [(i, 0) for i in range(n1)],
        str(run / f"{c.name}_{corner}_ckonly"), f"{c.name} clock only", "CLKB", 1.0, CLOCK_HALF))))
    for pin, _, (s,) in slice_data_arcs(c):
        pp = pin_pol(c, pin)
        for i in range(n1):
            out.append(((c.name, corner, "data", pin), (benches.data, (
                c.name, corner, conv, pin, s, [(i, j) for j in range(n2)], str(run / f"{c.name}_{corner}_{pin}_{i}"),
                pp, out_pol(c), DATA_CLK_SLEW))))
        for k, st in enumerate(slice_setup_states(c, pin)):
            out.append(((c.name, corner, "setup_probe", pin, when(st)),
                        setup_job(c, corner, conv, ctx, pin, st, [SETUP_PROBE], run / f"{c.name}_{corner}_sp_{pin}{k}",
                                  PROBE_GUESS)))
    return out


def setup_jobs(c, corner, conv, res, ctx):
    return full_setup_jobs(c, corner, conv, res, ctx, [(q, slice_setup_states(c, q)) for q in data_pins(c)],
                           setup_job)


def assemble(c, corner, conv, res, ctx):
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    grid, nm, nc = ctx["grid"], ctx["nm"], len(conv["cindex"])
    cr = CORNERS[corner]
    d = dict(cell=c.name, kind=table.view_style(c), corner=corner, vdd=cr.vdd, temp=cr.temp, lib=cr.lib,
             index_1=conv["index_1"], index_2=conv["index_2"], cindex=conv["cindex"], pindex=conv["pindex"],
             clock=c.clock, pins={}, arcs=[], constraints=[])
    d["leakage"] = res[(c.name, corner, "leak")][0]
    y, po = c.outputs[0], out_pol(c)
    ev_e, re_e = po.edge(1 - po.ypre), po.edge(po.ypre)          # CO edge in evaluate / predischarge
    d["outputs"] = {y: f"CLK&!CLKB&({table.logic_function(c)})"}
    d["noise_margin"] = {k: nm[corner][k]["margin"] for k in ("N", "P")}
    d["note"] = (f"NORA slice, stages {', '.join(c.stages)} (N: CLK, P: CLKB); convention CLKB = !CLK as "
                 f"ubm_pckbuf_x1 drives them (benches: complementary clocks of equal slew). {y} is a P-stage "
                 f"output: predischarged low while CLKB=1, it can only rise in evaluate. Clock arcs: the "
                 f"evaluate edge from the clock of the stage that launches the carry (CLK: an N stage, CLKB: "
                 f"a P stage), the predischarge edge from CLKB. Data arcs: evaluate only, N-stage pins rise, "
                 f"P-stage pins fall. Noise margins N {d['noise_margin']['N']:.3g} V, P "
                 f"{d['noise_margin']['P']:.3g} V (ubmanch/char/margin.py)")
    ck_only = {x["i"]: x for x in res[(c.name, corner, "ckonly")][0]}
    for q, qp in clock_pins(c):
        tabs, notes = {}, []
        for h in halves(c, q):
            s = chosen(c, corner, q, h, res)
            rows = rows_of(res, (c.name, corner, "ck", q, when(s)))
            e = ev_e if h == 1 else re_e
            tabs[f"cell_{e}"] = mat(rows, lambda x: x[(y, h)]["delay"], n1, n2)
            tabs[f"{e}_transition"] = mat(rows, lambda x: x[(y, h)]["slew"], n1, n2)
            tabs[f"{e}_power"] = [[rows[(i, j)][("E", h)] - ck_only[i][("E", h)] for j in range(n2)]
                                  for i in range(n1)]
            edge = qp.edge(qp.ev if h == 1 else qp.pre)
            notes.append(f"{'evaluate' if h == 1 else 'predischarge'}: {q} {edge} -> {y} {e}, worst of "
                         f"{', '.join(when(x) for x in arc_states(c, q)) if h == 1 else 'the ' + q + ' states'}"
                         f"; used: {when(s)}")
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
        rows = rows_of(res, (c.name, corner, "data", pin))
        d["arcs"].append(data_arc(pin, y, sense, ev_e,
                                  f"evaluate only: {pin} {pp.edge(pp.act)} -> {y} {ev_e} (stage {stage_of(c, pin)}); "
                                  f"side state {when(s)} (the first sensitising one)", rows, n1, n2))
        f0 = rows[grid[0]]
        d["pins"][pin] = dict(cap_rise=f0["cap_act"] if pp.n else f0["cap_back"],
                              cap_fall=f0["cap_back"] if pp.n else f0["cap_act"])
        ck = next(q for q, cp in clock_pins(c) if cp == pp)
        margin = d["noise_margin"]["N" if pp.n else "P"]
        ws = " and ".join(when(x) for x, _ in worst_setup(c, corner, pin, slice_setup_states(c, pin), res))
        d["constraints"].append(dict(
            pin=pin, related=ck, type="setup_rising" if pp.n else "setup_falling",
            table="fall_constraint" if pp.n else "rise_constraint",
            values=setup_table(c, corner, pin, nc, res),
            note=f"{pin} must not {'fall' if pp.n else 'rise'} in evaluate: least time from its "
                 f"{'falling' if pp.n else 'rising'} 50 % point to the {ck} {'rising' if pp.n else 'falling'} "
                 f"50 % point for a droop of its stage's output ({stage_node(c, pin)}, stage {stage_of(c, pin)}) "
                 f"<= {SETUP_MARGIN_PART:g} x noise margin ({SETUP_MARGIN_PART * margin:.3g} V), load "
                 f"{conv['index_2'][0]} pF on {y}, worst of side states "
                 f"{', '.join(when(x) for x in slice_setup_states(c, pin))} (probed at the constraint point "
                 f"{SETUP_PROBE}; used, per point the worst of: {ws})"))
    return d
