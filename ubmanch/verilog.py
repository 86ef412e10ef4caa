"""Verilog view: a functional model per cell with a specify block whose path
delays come from our typical Liberty (the table value at the smallest input slew
and the load index nearest 10 fF, the carry load of the study).

Static cells are combinational. Dynamic cells model the NORA behaviour: an N
cell is 1 while CLK=0 (precharge) and during CLK=1 can only fall, once, then
holds until the next precharge; a P cell mirrors this with CLKB. A cascade
error therefore shows up in simulation as a wrong, stuck value.

`python -m ubmanch.verilog` writes views/ubmanch.v.
"""
import sys
from pathlib import Path

from . import cells as table
from . import liberty, spec

VIEWS = table.ROOT / "views"
LOAD_PF = spec.electrical("carry_load_pf")


def arc_delays(lib_path):
    """{(cell, related_pin, out_pin): (rise_ns, fall_ns)} from a Liberty file."""
    lib = liberty.parse(Path(lib_path).read_text())
    out = {}
    for cell in lib.groups_of("cell"):
        for pin in cell.groups_of("pin"):
            for t in pin.groups_of("timing"):
                rel = t.attrs.get("related_pin", "").strip('"')
                vals = []
                for kind in ("cell_rise", "cell_fall"):
                    g = t.group(kind)
                    if g is None:
                        vals.append(None)
                        continue
                    loads = liberty.index(g, lib, "index_2")
                    j = min(range(len(loads)), key=lambda k: abs(loads[k] - LOAD_PF))
                    vals.append(t.table(kind)[0][j])
                key = (cell.name, rel, pin.name)
                old = out.get(key, (None, None))
                out[key] = tuple(max(a, b) if a is not None and b is not None else (a if b is None else b)
                                 for a, b in zip(vals, old))
    return out


def _specify(c, delays):
    lines = ["  specify"]
    for o in c.outputs:
        for i in tuple(c.inputs) + ((c.clock,) if c.clock else ()):
            r, f = delays.get((c.name, i, o), (None, None))
            if r is None and f is None:
                continue
            r = f if r is None else r
            f = r if f is None else f
            lines.append(f"    ({i} *> {o}) = ({r:.4f}, {f:.4f});")
    lines.append("  endspecify")
    return lines if len(lines) > 2 else []


def _slice(c):
    """Structural model of a carry slice from its stage cells (table order, carry in first)."""
    n = len(c.stages)
    carries = ["CI"] + [f"c{i}" for i in range(1, n)] + [c.outputs[0]]
    lines = [f"  wire {', '.join(carries[1:-1])};"]
    for i, st in enumerate(c.stages):
        s = table.get(st)
        conn = [f".A1(P{i})", f".A2({carries[i]})", f".B1(G{i})"]
        if s.clock:
            conn.append(f".{s.clock}({s.clock})")
        conn.append(f".Y({carries[i + 1]})")
        lines.append(f"  {st} s{i} ({', '.join(conn)});")
    return lines


def module(c, delays):
    ports = list(c.inputs) + ([c.clock] if c.clock else []) + list(c.outputs)
    body = [f"module {c.name} ({', '.join(ports)});",
            f"  input {', '.join(list(c.inputs) + ([c.clock] if c.clock else []))};",
            f"  output {', '.join(c.outputs)};"]
    y = c.outputs[0]
    if c.style == "static":
        body.append(f"  assign {y} = {c.function};")
    elif c.style in ("dyn_n", "bi_n"):
        body += [f"  reg {y}_r;", f"  assign {y} = {y}_r;",
                 f"  // precharge high while {c.clock}=0; in evaluate it may only fall, then holds",
                 f"  always @*", f"    if (!{c.clock}) {y}_r = 1'b1;",
                 f"    else if (({c.function}) === 1'b0) {y}_r = 1'b0;"]
    elif c.style in ("dyn_p", "bi_p"):
        body += [f"  reg {y}_r;", f"  assign {y} = {y}_r;",
                 f"  // predischarged low while {c.clock}=1; in evaluate it may only rise, then holds",
                 f"  always @*", f"    if ({c.clock}) {y}_r = 1'b0;",
                 f"    else if (({c.function}) === 1'b1) {y}_r = 1'b1;"]
    elif c.style == "slice":
        body += _slice(c)
    elif c.style == "clock":
        body += [f"  assign CLK = CK;", f"  assign CLKB = !CK;"]
    else:
        raise ValueError(f"{c.name}: no Verilog model for style {c.style}")
    return "\n".join(body + _specify(c, delays) + ["endmodule", ""])


def library(lib_path=None):
    lib_path = lib_path or VIEWS / "ubmanch_typ.lib"
    delays = arc_delays(lib_path) if Path(lib_path).exists() else {}
    mods = [module(c, delays) for c in table.cells()]
    return "`timescale 1ns/1ps\n// ubmanch cell models; delays from " + Path(lib_path).name + "\n\n" + "\n".join(mods)


def write(path=None):
    path = Path(path or VIEWS / "ubmanch.v")
    path.write_text(library())
    return path


if __name__ == "__main__":
    print(f"[views] {write(*sys.argv[1:])}")
