"""The convergence check that justifies the transient's maximum step (benches.step()).

Each bench is run at a sub-grid of its table with the step used and with a 4x finer one; the
largest difference of every quantity is the figure. Delays and transitions are taken relative
to the fine value; internal energies (a small difference of large supply integrals, ~0 for a
falling output) relative to the larger |energy| of the arc's two edges at that point; pin
capacitances at the point they are taken from. LIMITS is what a step must meet.
"""
from pathlib import Path

from .. import cells as table
from . import benches
from .core import OUT, conventions, dut, ensure_extracted
from .logic import arcs, data_arcs, pol, when
from .nora import DATA_CLK_SLEW

LIMITS = dict(delay=0.005, transition=0.005, energy=0.02, cap=0.005)   # largest part off the 4x finer step
SUB = (0, 3, 6)


def _note(worst, key, rel, where):
    if rel >= worst.get(key, (-1,))[0]:
        worst[key] = (rel,) + where


def step_check(target, corner="typ", sub=SUB):
    """{quantity: (part, pin, i, j)} of a static target (char.static.Target), every arc in its
    first sensitising state, at the points sub x sub."""
    from .static import out_edges
    conv = conventions()
    pts = [(i, j) for i in sub for j in sub]
    worst = {}
    if not Path(target.netlist).exists():           # one of ours not extracted yet (a kit cell's is given)
        ensure_extracted([target.name])
    for pin, sense, states in arcs(target.inputs, target.function, target.max_states):
        outs = {target.output: out_edges(sense)}
        runs = [benches.pulse(target.dut, corner, conv, pin, 0, outs, states[0], pts,
                              str(OUT / "stepcheck" / f"{target.name}_{corner}_{pin}_{k}"), "step check",
                              step_scale=sc)[0] for k, sc in enumerate((1.0, 0.25))]
        _compare_pulse(worst, runs, target.output, pin)
    return worst


def _compare_pulse(worst, runs, out, pin):
    for x, y in zip(*runs):
        ij = (pin, x["i"], x["j"])
        ref = max(abs(y[("E", 1)]), abs(y[("E", 2)]))
        for h in (1, 2):
            if (out, h) in x:
                e = x[(out, h)]["edge"]
                _note(worst, f"cell_{e}", abs(x[(out, h)]["delay"] - y[(out, h)]["delay"]) / abs(y[(out, h)]["delay"]), ij)
                _note(worst, f"{e}_transition", abs(x[(out, h)]["slew"] - y[(out, h)]["slew"]) / abs(y[(out, h)]["slew"]), ij)
                _note(worst, f"{e}_power", abs(x[("E", h)] - y[("E", h)]) / ref, ij)
            if (x["i"], x["j"]) == (0, 0):
                _note(worst, f"pin_cap_{h}", abs(x[("C", h)] - y[("C", h)]) / y[("C", h)], ij)


def nora_step_check(name, corner="typ", sub=(0, 6)):
    """The same for a NORA cell's clock arc (every table point of sub x sub, first conducting
    state) and its first data arc (the pulse and data benches)."""
    from .logic import clock_states
    c = table.get(name)
    ensure_extracted([name])
    p = pol(c)
    conv = conventions()
    pts = [(i, j) for i in sub for j in sub]
    worst = {}
    outs = {"Y": (p.edge(1 - p.ypre), p.edge(p.ypre))}
    runs = [benches.pulse(dut(name), corner, conv, c.clock, p.pre, outs, clock_states(c)[0], pts,
                          str(OUT / "stepcheck" / f"{name}_{corner}_ck_{k}"), "step check", step_scale=sc)[0]
            for k, sc in enumerate((1.0, 0.25))]
    _compare_pulse(worst, runs, "Y", c.clock)
    pin, sts = data_arcs(c)[0]
    runs = [benches.data(name, corner, conv, pin, sts[0], pts, str(OUT / "stepcheck" / f"{name}_{corner}_{pin}_{k}"),
                         p, p, DATA_CLK_SLEW, step_scale=sc)[0] for k, sc in enumerate((1.0, 0.25))]
    for x, y in zip(*runs):
        ij = (f"{pin} when {when(sts[0])}", x["i"], x["j"])
        _note(worst, "data delay", abs(x["delay"] - y["delay"]) / abs(y["delay"]), ij)
        _note(worst, "data transition", abs(x["slew"] - y["slew"]) / abs(y["slew"]), ij)
    return worst


def kind_of(quantity):
    return ("cap" if "cap" in quantity else "energy" if "power" in quantity else
            "transition" if "transition" in quantity else "delay")


def step_problems(worst, limits=LIMITS):
    """Quantities whose largest difference to the 4x finer step is past LIMITS."""
    return [f"{q}: {v[0] * 100:.3f} % off the 4x finer step at {v[1:]} (limit {limits[kind_of(q)] * 100:g} %)"
            for q, v in sorted(worst.items()) if v[0] > limits[kind_of(q)]]


REPORT = table.ROOT / "reports" / "step_check.md"
CELLS = ("ubm_aoi21_x1", "ubm_dn_nand4_x1", "ubm_bn_aoi21_x1")     # one of each kind the step rule serves


def write(corner="typ", path=REPORT):
    """reports/step_check.md: the largest difference to a 4x finer step, per quantity, of a static,
    a CMOS NORA and a BiCMOS cell (python -m ubmanch.char.stepcheck)."""
    from .static import ours
    L = ["# Time step check", "",
         "Written by `python -m ubmanch.char.stepcheck` (ubmanch/char/stepcheck.py): the benches run at table "
         f"points {{0,6}} x {{0,6}} at {corner} with the step benches.step() gives and with a 4x finer one; "
         "the largest difference per quantity (delays and transitions relative to the fine value, energies "
         "relative to the larger |energy| of the arc's two edges). Limits: " +
         ", ".join(f"{k} {v * 100:g} %" for k, v in LIMITS.items()) + ".", "",
         "| cell | quantity | largest difference | where (pin, i, j) | within the limit |", "|---|---|---|---|---|"]
    worst_all = {}
    for name in CELLS:
        c = table.get(name)
        w = step_check(ours(c), corner, sub=(0, 6)) if not c.clock else nora_step_check(name, corner)
        for q, v in sorted(w.items()):
            ok = v[0] <= LIMITS[kind_of(q)]
            L.append(f"| {name} | {q} | {v[0] * 100:.3f} % | {v[1]}, {v[2]}, {v[3]} | {'yes' if ok else 'NO'} |")
            worst_all[name] = max(worst_all.get(name, 0.0), v[0] / LIMITS[kind_of(q)])
    L += ["", "Largest difference over its limit, per cell: " +
          ", ".join(f"{n} {x:.2f}x" for n, x in worst_all.items()) + "."]
    path.write_text("\n".join(L) + "\n")
    return path


if __name__ == "__main__":
    print(f"[stepcheck] wrote {write()}")
