"""The cells' logic as the benches need it: arcs, senses and side states, NORA phases.

Pure Boolean work on the cell table, no simulation. Static cells: every sensitising state of
every pin (`arcs`). NORA cells: an N cell (dyn_n, bi_n) precharges Y high while CLK=0 and
evaluates while CLK=1, its inputs may only rise in evaluate; a P cell (dyn_p, bi_p)
predischarges Y low while CLKB=1 and evaluates while CLKB=0, its inputs may only fall. `Pol`
mirrors the one for the other. The NORA slice (stages N, P, N, P; convention CLKB = !CLK):
its clock states launch the carry from one stage and propagate it to CO.
"""
import itertools
import re
from dataclasses import dataclass

from .. import cells as table
from .core import CharError

DYN_STYLES = ("dyn_n", "dyn_p", "bi_n", "bi_p")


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
    return logic(c.function, state) != pol(c).ypre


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
            raise CharError(f"cell {c.name}: input {pin} never turns the network on")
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
    carries brought out as ports by carrylen.loaded_slice; CO for the last stage)."""
    if not is_slice(c):
        return "Y"
    k = stage_of(c, pin)
    return c.outputs[0] if k == len(c.stages) - 1 else f"K{k + 1}"


def _stage_out(c, k, s, cin):
    return logic(_stage(c, k).function, {"A1": s[f"P{k}"], "A2": cin, "B1": s[f"G{k}"]})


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


def inactive(c):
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
                s = inactive(c)
                for k in range(j + 1, len(c.stages)):
                    s[f"P{k}"] = pin_pol(c, f"P{k}").act
                s.update({q: pin_pol(c, q).act for q in sub})
                if slice_launch(c, s) == j and not any(set(x) <= set(sub) for x in sets):
                    sets.append(sub)
                    out[ck[pol(_stage(c, j)).n]].append(s)
    for q, sts in out.items():
        for s in sts:
            if logic(table.logic_function(c), s) != 1 - out_pol(c).ypre:
                raise CharError(f"cell {c.name}: clock state {when(s)} does not evaluate CO")
        if not sts:
            raise CharError(f"cell {c.name}: no state launches CO from {q}")
    return out


def slice_data_arcs(c):
    """[(pin, sense, [state])]: each data pin's legal evaluate edge (N stage: rise, P stage: fall)
    to CO's evaluate edge, in its first sensitising state of CO's function (one state per pin, as
    the static slice, static.ours(): the lower bits only set the carry into the pin's bit)."""
    f = table.logic_function(c)
    out = []
    for pin, sense, states in arcs(data_pins(c), f, 1):
        want = "positive_unate" if pin_pol(c, pin).act == 1 - out_pol(c).ypre else "negative_unate"
        if sense != want:
            raise CharError(f"cell {c.name}: {pin} -> CO is {sense}; its stage's legal edge needs {want}")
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
        s = inactive(c)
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
    return [inactive(c), act] + [s for sts in slice_clock_states(c).values() for s in sts]



def arc_states(c, pin):
    """The side states an arc of `pin` is probed in (clock pins: the conducting / launching states)."""
    if pin in dict(clock_pins(c)):
        return slice_clock_states(c)[pin] if is_slice(c) else clock_states(c)
    return next(st for q, _, st in slice_data_arcs(c) if q == pin) if is_slice(c) else dict(data_arcs(c))[pin]


def halves(c, q):
    """Halves of a clock pulse of `q` whose output edge q's arc carries: 1 (evaluate) always; 2
    (precharge) only for the clock of the output's own stage, whose device restores it."""
    return (1, 2) if dict(clock_pins(c))[q] == out_pol(c) else (1,)


