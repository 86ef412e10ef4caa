"""The N/P cascade checker, run on a netlist before any simulation.

NORA discipline: an N cell (dyn_n, bi_n) output falls during evaluate, a P cell
(dyn_p, bi_p) output rises. An N cell's data inputs may only rise and a P
cell's only fall. Static cells pass monotonicity on, inverting it if the cell is
negative unate; a cell that is neither makes its output non-monotonic.
So N -> N, P -> P, N -> buffer -> N, N -> inverter -> P are rejected; N -> P,
P -> N and N -> inverter -> N (domino) are accepted.

Footless inputs (the cell table's `footless`, e.g. A2 of ubm_dn_aoi21f_x8): the
device on such an input has no clocked foot (head), so the input must be off for the
whole precharge phase: low on an N cell, high on a P cell.  Only the output of a
dynamic cell of the opposite type guarantees that (a P output is predischarged low
while an N cell precharges, and the other way round), so a footless input must be
driven straight by such a cell: no primary input, no static cell in between (even
an inverting one: N -> inverter -> footless N is rejected, its input is high during
precharge), no cell of the same type. Mixed CMOS/BiCMOS chains
follow the same rule: BN and DN are both N, BP and DP both P, so BN -> BP/DP and
BP -> BN/DN are accepted, BN -> BN/DN and BP -> BP/DP rejected (straight or through
buffers; through an inverter the domino rule above applies).

`python -m ubmanch.npcheck NETLIST [...]` (SPICE/CDL or structural Verilog).
"""
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells as table
from . import kit

KIND = {"dyn_n": "N", "bi_n": "N", "dyn_p": "P", "bi_p": "P"}
FALL, RISE, STABLE, BAD = "falling", "rising", "stable", "non-monotonic"
# kit cells by function family: negative unate, positive unate; others hold their value
KIT_INVERTING = re.compile(r"sg13g2_(inv|nand\d|nor\d|a21oi|a22oi|a221oi|o21ai|nand2b|nor2b|a2111oi)")
KIT_BUFFER = re.compile(r"sg13g2_(buf|and\d|or\d|a21o|a22o|o21a|dlygate|a21o_)")
KIT_NONUNATE = re.compile(r"sg13g2_(xor|xnor|mux)")


class CascadeError(ValueError):
    pass


@dataclass
class Inst:
    name: str
    cell: str
    pins: dict      # pin -> net


def _cdl_ports():
    """Port order of every subcircuit we may meet: ours (hand CDL) and the kit's."""
    ports = {}
    for c in table.cells():
        ports[c.name] = table.read_cdl(c.cdl)[0]
    for line in kit.kit_file(kit.STD_CDL).read_text().splitlines():
        f = line.split()
        if f and f[0].upper() == ".SUBCKT":
            ports[f[1]] = f[2:]
    return ports


def parse_spice(text):
    ports = _cdl_ports()
    insts, cur = [], ""
    lines = []
    for raw in text.splitlines():
        s = raw.split("$")[0].rstrip()
        if s.lstrip().startswith("+"):
            cur += " " + s.lstrip()[1:]
            continue
        if cur:
            lines.append(cur)
        cur = s.strip()
    lines.append(cur)
    for l in lines:
        f = [t for t in l.split() if "=" not in t]
        if not f or f[0][0].upper() != "X":
            continue
        cell = f[-1]
        if cell not in ports:
            continue               # a device, not a cell
        nets = f[1:-1]
        if len(nets) != len(ports[cell]):
            raise CascadeError(f"instance {f[0]} of {cell}: {len(nets)} nets for {len(ports[cell])} ports")
        insts.append(Inst(f[0], cell, dict(zip(ports[cell], nets))))
    return insts


def parse_verilog(text):
    text = re.sub(r"//.*", "", text)
    insts = []
    for m in re.finditer(r"\b(\w+)\s+(\\?\S+)\s*\(\s*(\.[^;]*)\)\s*;", text):
        cell, name, body = m.groups()
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^)\s]*)\s*\)", body))
        insts.append(Inst(name, cell, pins))
    return insts


def _role(cell):
    """(kind, inputs, outputs, clock, sense): sense is -1 inverting, +1 buffer, 0 hold/unknown, None non-unate."""
    try:
        c = table.get(cell)
    except table.CellTableError:
        c = None
    if c is not None:
        if c.style == "slice":      # a slice takes in like its first stage, gives out like its last
            first, last = (table.get(s).style for s in (c.stages[0], c.stages[-1]))
            kin, kout = KIND.get(first, "S"), KIND.get(last, "S")
            clocks = {table.get(s).clock for s in c.stages if table.get(s).clock}
            return (kin, kout), set(c.inputs) - clocks, set(c.outputs), c.clock, +1 if kin == kout == "S" else 0
        kind = KIND.get(c.style, "S")
        sense = -1 if c.style == "static" else 0
        return (kind, kind), set(c.inputs), set(c.outputs), c.clock, sense
    if KIT_NONUNATE.match(cell):
        return ("S", "S"), None, {"X", "Y"}, "", None
    if KIT_INVERTING.match(cell):
        return ("S", "S"), None, {"Y"}, "", -1
    if KIT_BUFFER.match(cell):
        return ("S", "S"), None, {"X"}, "", +1
    return ("S", "S"), None, {"Q", "Q_N", "X", "Y"}, "", 0


def check(insts):
    """Raise CascadeError naming driver, receiver and net for every illegal cascade."""
    roles = {i.name: _role(i.cell) for i in insts}
    drivers = {}
    for i in insts:
        outs = roles[i.name][2]
        for p, n in i.pins.items():
            if p in outs:
                drivers[n] = i
    memo = {}

    def cls(net, seen=()):
        if net in memo:
            return memo[net]
        d = drivers.get(net)
        if d is None or net in seen:
            return STABLE, None
        (_, kind), ins, outs, clock, sense = roles[d.name]
        if kind == "N":
            r = (FALL, d)
        elif kind == "P":
            r = (RISE, d)
        else:
            srcs = [cls(n, seen + (net,)) for p, n in d.pins.items()
                    if p not in outs and p not in ("VDD", "VSS") and (ins is None or p in ins)]
            moving = [(c, o) for c, o in srcs if c != STABLE]
            if not moving or sense == 0:
                r = (STABLE, None)
            elif sense is None or any(c == BAD for c, _ in moving) or len({c for c, _ in moving}) > 1:
                r = (BAD, moving[0][1])
            else:
                c, origin = moving[0]
                r = ((RISE if c == FALL else FALL) if sense < 0 else c, origin)
        memo[net] = r
        return r

    errors = []
    for i in insts:
        (kind, _), ins, outs, clock, _ = roles[i.name]
        if kind not in ("N", "P"):
            continue
        for p in sorted(ins):
            net = i.pins.get(p)
            c, origin = cls(net)
            bad = (kind == "N" and c in (FALL, BAD)) or (kind == "P" and c in (RISE, BAD))
            if bad:
                ok = roles[origin.name][0][1] if origin else "?"
                errors.append(f"{ok}->{kind} cascade: net {net} from {origin.name if origin else '?'} "
                              f"({origin.cell if origin else '?'}) is {c} during evaluate and reaches "
                              f"{kind} cell {i.name} ({i.cell}) input {p}")
    opposite = {"N": "P", "P": "N"}
    for i in insts:
        try:
            foot = table.get(i.cell).footless
        except table.CellTableError:
            foot = ()
        kind = roles[i.name][0][0]
        for p in foot:
            net = i.pins.get(p)
            d = drivers.get(net)
            dkind = roles[d.name][0][1] if d else None
            if dkind != opposite.get(kind):
                by = f"{d.name} ({d.cell})" if d else "no cell (a primary input)"
                errors.append(f"footless input {p} of {kind} cell {i.name} ({i.cell}): net {net} is driven by {by}, "
                              f"not straight by a {opposite.get(kind)} cell, so it is not off during precharge")
    if errors:
        raise CascadeError("; ".join(errors))


def check_file(path):
    text = Path(path).read_text()
    insts = parse_verilog(text) if str(path).endswith((".v", ".sv")) else parse_spice(text)
    check(insts)
    return len(insts)


if __name__ == "__main__":
    rc = 0
    for f in sys.argv[1:]:
        try:
            print(f"[npcheck] {f}: {check_file(f)} instances, N/P discipline holds")
        except CascadeError as e:
            print(f"[npcheck] {f}: {e}")
            rc = 1
    sys.exit(rc)
