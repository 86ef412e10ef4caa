"""Static CMOS cells and the static slice: NLDM on the extracted netlist.

Arcs: every pin, its unateness from the function, each in every sensitising side state; the
related input makes one full pulse (rise, then fall) with the others held at the state. For
each arc and each output edge, every state is run at three probe points of the table's
diagonal and the one with the largest summed delay is used for the whole table of that edge.
A slice keeps one sensitising state per pin: only the stages from the pin's bit up switch, the
lower bits only set the carry into that bit.
Input capacitance: the pin's charge over its edge / VDD at the first table point (fastest slew,
lightest load) of the chosen state. Leakage: a DC operating point per input state.
"""
from dataclasses import dataclass
from pathlib import Path

from . import benches
from .core import CORNERS, Dut, EXTRACT
from .logic import arcs, when


@dataclass
class Target:
    """What to characterise: a cell name, its netlist and logic (ours or a kit cell)."""
    name: str
    subckt: str
    netlist: str
    ports: tuple
    inputs: tuple
    output: str
    function: str
    max_states: int = 0       # keep only this many sensitising states per pin (0: all)
    half: tuple = benches.CONVENTION_HALF["static"]     # the convention half period (slices: longer)

    @property
    def dut(self):
        return Dut(self.name, self.subckt, tuple(self.ports), str(Path(self.netlist).resolve()))


def ours(c, netlist=None):
    from ..cells import logic_function
    sl = c.style == "slice"
    return Target(c.name, c.name, str(netlist or EXTRACT / f"{c.name}.spice"), c.pins, c.inputs,
                  c.outputs[0], logic_function(c), 1 if sl else 0, benches.CONVENTION_HALF["slice" if sl else "static"])


def kit_target(cell, function, netlist=None):
    from ..extract import kit_pins
    pins = kit_pins(cell)
    return Target(cell, f"kit_{cell}", str(netlist or EXTRACT / f"kit_{cell}.spice"), pins,
                  tuple(p for p in pins[1:] if p not in ("VDD", "VSS")), pins[0], function)


def out_edges(sense):
    """The output's edge in the two halves of a rise-then-fall pulse of the related pin."""
    return ("fall", "rise") if sense == "negative_unate" else ("rise", "fall")


def pulse_job(t, corner, conv, pin, sense, state, pts, folder):
    return (benches.pulse, (t.dut, corner, conv, pin, 0, {t.output: out_edges(sense)}, state, list(pts), str(folder),
                            f"{t.name} {pin}->{t.output} {when(state)} {corner}", None, 1.0, t.half))


def probe_jobs(t, corner, conv, ctx):
    """[(key, job)]: every sensitising state of every arc at the probe points, and the leakage."""
    probe, run_dir = ctx["probe"], ctx["run_dir"]
    out = []
    for pin, sense, states in arcs(t.inputs, t.function, t.max_states):
        for k, s in enumerate(states if len(states) > 1 else []):
            out.append(((t.name, corner, "probe", pin, when(s)),
                        pulse_job(t, corner, conv, pin, sense, s, probe, run_dir / f"{t.name}_{corner}_probe_{pin}{k}")))
    out.append(((t.name, corner, "leak"), (benches.leakage_of, (t.dut, corner, str(run_dir / f"{t.name}_{corner}_leak"),
                                                               list(t.inputs)))))
    return out


def chosen(t, corner, pin, states, edge, res):
    """The state of the largest summed probe delay for this output edge (the only one if one)."""
    if len(states) == 1:
        return states[0]
    half = {e: h for h, e in enumerate(out_edges(next(s for p, s, _ in arcs(t.inputs, t.function) if p == pin)), 1)}
    return max(states, key=lambda s: sum(x[(t.output, half[edge])]["delay"]
                                         for x in res[(t.name, corner, "probe", pin, when(s))][0]))


def table_jobs(t, corner, conv, res, ctx):
    """[(key, job)]: the full table of each chosen (arc, edge) state, one job per input-slew row (the
    grouping, and so every number, does not depend on the core count or the other cells)."""
    grid, run_dir = ctx["grid"], ctx["run_dir"]
    out = []
    n2 = len(conv["index_2"])
    for pin, sense, states in arcs(t.inputs, t.function, t.max_states):
        for w, s in {when(s): s for s in (chosen(t, corner, pin, states, e, res) for e in ("rise", "fall"))}.items():
            for m in range(0, len(grid), n2):
                out.append(((t.name, corner, "table", pin, w), pulse_job(
                    t, corner, conv, pin, sense, s, grid[m:m + n2], run_dir / f"{t.name}_{corner}_{pin}_{w}_{m}")))
    return out


def setup_jobs(t, corner, conv, res, ctx):
    return []


def assemble(t, corner, conv, res, ctx):
    """The cell's data at one corner (the Liberty writer's input)."""
    grid = ctx["grid"]
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    c = CORNERS[corner]
    d = dict(cell=t.name, corner=corner, vdd=c.vdd, temp=c.temp, lib=c.lib, index_1=conv["index_1"],
             index_2=conv["index_2"], points=[list(p) for p in grid], function=t.function, output=t.output,
             step_scale=1.0, arcs=[], pins={}, max_states=t.max_states)
    for pin, sense, states in arcs(t.inputs, t.function, t.max_states):
        arc = dict(pin=pin, sense=sense, sensitising=[when(s) for s in states])
        for edge in ("rise", "fall"):
            s = chosen(t, corner, pin, states, edge, res)
            h = out_edges(sense).index(edge) + 1
            rows = {(x["i"], x["j"]): x for r in res[(t.name, corner, "table", pin, when(s))] for x in r}
            arc[f"state_{edge}"] = when(s)
            mat = lambda f: [[f(rows[(i, j)]) if (i, j) in rows else None for j in range(n2)]  # noqa: E731
                             for i in range(n1)]
            arc[f"cell_{edge}"] = mat(lambda x: x[(t.output, h)]["delay"])
            arc[f"{edge}_transition"] = mat(lambda x: x[(t.output, h)]["slew"])
            arc[f"{edge}_power"] = mat(lambda x: x[("E", h)])
            first = rows[grid[0]]
            ein = "rise" if h == 1 else "fall"
            d["pins"].setdefault(pin, {})[f"cap_{ein}"] = first[("C", h)]
        d["arcs"].append(arc)
    d["leakage"] = res[(t.name, corner, "leak")][0]
    return d
