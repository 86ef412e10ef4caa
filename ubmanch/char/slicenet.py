"""The extracted 4-bit carry slices as the benches need them: internal carries as ports.

Inside a slice the carries c1, c2, c3 are not pins: carry_nodes() finds them in the extracted
netlist by their connection (CMOS: the output of stage i is the non-pin net on a device gated
by G<i> that also drives a gate; BiCMOS: the emitter of the stage's (pre)charging npn), and
loaded_slice() writes a copy of the extracted subckt whose only change is that these nets are
brought out as extra ports K1 K2 K3, at the sub-node that is the next stage's gate terminal.
The engine's slice kind runs its setup and leakage benches on that copy; the carry-length
study hangs its carry loads on those ports.
"""
from pathlib import Path

from .. import cells as table
from .core import CharError, netlist


class CarryError(CharError):
    pass


def _lines(text):
    from ..extract import _lines as lines       # kept local: the extraction modules sit above the engine
    return lines(text)


def _base(n):
    return n.split(".")[0]


def _devices(text):
    out = []
    for l in _lines(text):
        f = l.split()
        if f and f[0][0] in "Xx" and len(f) >= 6 and f[5].startswith("sg13_"):
            out.append(dict(name=f[0], d=f[1], g=f[2], s=f[3]))
    return out


def _hbts(text):
    """[(c, b, e)] of the npn13G2 lines of an extracted netlist (extract_hbt writes X c b e sub npn13G2)."""
    return [tuple(f[1:4]) for f in (l.split() for l in _lines(text))
            if len(f) >= 6 and f[0][0] in "Xx" and f[5] == "npn13G2"]


def carry_nodes_hbt(text, pins):
    """[(stage, net, gate sub-node)] of a BiCMOS slice: every stage output is the emitter of the
    stage's (pre)charging npn (collector on VDD); stage i's carry in (i = 1..3) is the one that
    gates a device sharing a drain/source net with a device gated by P<i> (the A1/A2 pair)."""
    devs = _devices(text)
    # Magic names a net 'a_1_2#' and its R sub-nodes 'a_1_2.t0': compare the part before either
    outs = sorted({_base(e).rstrip("#") for c, _, e in _hbts(text) if _base(c) == "VDD"} - {"CO"})
    if len(outs) != 3:
        raise CarryError(f"expected three inner stage outputs (npn emitters, collector VDD), found {outs}")
    out = []
    for i in (1, 2, 3):
        pnets = {_base(t) for d in devs if _base(d["g"]) == f"P{i}" for t in (d["d"], d["s"])} - {"VDD", "VSS"}
        hit = [n for n in outs if any(_base(d["g"]) == n and {_base(d["d"]), _base(d["s"])} & pnets for d in devs)]
        if len(hit) != 1:
            raise CarryError(f"carry into stage {i} not unique in the extracted netlist: {hit}")
        subs = sorted(d["g"] for d in devs if _base(d["g"]) == hit[0] and {_base(d["d"]), _base(d["s"])} & pnets)
        out.append((i - 1, hit[0], subs[0]))
    return out


def carry_nodes(text, pins):
    """[(stage, net, gate sub-node)] of the stage outputs of a 4-bit slice netlist.

    Stage i's output: the net (not a pin or supply) on the drain/source of a device
    gated by G<i> that is also the gate of some device; stage 3's must be CO.
    The load goes on the gate terminal sub-node of the next stage (the first in
    sorted order if it has several)."""
    if _hbts(text):
        return carry_nodes_hbt(text, pins)
    devs = _devices(text)
    pins = set(pins)
    gates = {}
    for d in devs:
        gates.setdefault(_base(d["g"]), set()).add(d["g"])
    out = []
    for i in range(4):
        cand, ds = set(), set()
        for d in devs:
            if _base(d["g"]) == f"G{i}":
                for t in (d["d"], d["s"]):
                    b = _base(t)
                    ds.add(b)
                    if b in gates and b not in ("VDD", "VSS") and b != f"G{i}":
                        cand.add(b)
        inner = sorted(c for c in cand if c not in pins)
        if i == 3:
            cand = ds
        if i < 3:
            if len(inner) != 1:
                raise CarryError(f"stage {i} output not unique in the extracted netlist: {sorted(cand)}")
            out.append((i, inner[0], sorted(gates[inner[0]])[0]))
        elif inner or "CO" not in cand:
            raise CarryError(f"stage 3 output should be CO, found {sorted(cand)}")
    return out


def loaded_slice(name, out_dir):
    """Copy of build/extract/<name>.spice as subckt <name>_k whose extra ports (K1 K2 K3)
    are the internal carry sub-nodes: the same circuit, only the port list grows.
    Returns (path of the copy in out_dir, carry_nodes())."""
    c = table.get(name)
    src = netlist(name)
    text = src.read_text()
    nodes = carry_nodes(text, c.pins)
    lines = _lines(text)
    k = next(i for i, l in enumerate(lines) if l.lower().startswith(".subckt"))
    f = lines[k].split()
    lines[k] = " ".join([f[0], f"{name}_k"] + f[2:] + [sub for _, _, sub in nodes])
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    p = out_dir / f"{name}_k.spice"
    p.write_text(f"* {name} with internal carries as ports K1..K3 "
                 f"({', '.join(f'K{i+1}={sub}' for i, _, sub in nodes)}), from {src.name}\n"
                 + "\n".join(lines) + "\n")
    return p, nodes
