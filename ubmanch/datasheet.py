"""Datasheets (issue #3 item 9): one page per built cell.

    python -m ubmanch.datasheet [cell ...]

- build/datasheets/<cell>.png: a KLayout render of the built layout (kit layer colours);
- datasheets/<cell>.md (committed): function, truth table (dynamic cells: the phase
  behaviour), pins with direction and input capacitance, area and sites, delays and
  energy at typ and slow at two table points, and the kit peer's figures with ratios;
  a carry slice: the composed carry, its P/G polarities, its stage cells in order, the
  clock convention of a dynamic slice, and its carry and clock arcs and setup constraints.

Every number comes from a committed or built file, never from a new simulation:
our views/ubmanch_<corner>.lib, the kit's Liberty of the same corner, reports/compare_kit.md
("kit, our bench": the kit layout extracted and simulated on our bench) and the
built GDS (area, width). So the page is a pure function of those files, and
tests/test_datasheet.py can check that the committed page is current.
"""
import itertools
import re
import sys
import time
from pathlib import Path

from . import cells as table
from . import kit, spec
from .char.core import conventions
from .char.logic import logic
from .build import gds_path
from .compare import REPORT, _norm_when, kit_lib_cell
from .liberty import LIB_NAME, parse
from .template import Template

SHEETS = table.ROOT / "datasheets"
PNG = table.ROOT / "build" / "datasheets"
VIEWS = table.ROOT / "views"
KIT_LIBS = {c: spec.kit_lib(c) for c in spec.shipped()}
LYP = "libs.tech/klayout/tech/sg13g2.lyp"
CORNERS = spec.shipped()
POINTS = ((0, 0), (3, 3))         # (input transition, load) index pairs of the kit's 7x7 table
IMG_H = 800                       # px


def _g(x):
    return "" if x is None else f"{x:.4g}"


def _ratio(a, b):
    return "" if a is None or b is None or b == 0 else f"{a / b:.2f}"


# ---------------------------------------------------------------- sources

class Sources:
    """The files a page is made from, read once."""

    def __init__(self):
        self.ours = {k: self._read(VIEWS / f"{LIB_NAME}_{k}.lib") for k in CORNERS}
        self.kit = {k: parse(kit.kit_file(p).read_text()) for k, p in KIT_LIBS.items()}
        self.bench = _report_rows(REPORT.read_text()) if REPORT.exists() else {}
        self.template = Template()
        self.conv = conventions()

    @staticmethod
    def _read(path):
        if not path.exists():
            return None
        text = path.read_text()
        lib = parse(text)
        # the chosen side-input state per arc lives in a comment (parse drops comments)
        states = {}
        for cell in re.split(r"\n  cell \(", text)[1:]:
            name = cell.split(")", 1)[0]
            for rise, fall, pin in re.findall(r"used here: rise (\S+), fall (\S+) \*/\s*related_pin : \"(\w+)\"",
                                              cell):
                states[(name, pin)] = {"rise": rise, "fall": fall}
        return lib, states


def _report_rows(text):
    """{cell: {label without [state]: (ours, kit bench, kit lib)}} from compare_kit.md."""
    out, cur = {}, None
    for line in text.splitlines():
        m = re.match(r"## (\S+) vs (\S+)", line)
        if m:
            cur = out.setdefault(m.group(1), {})
            continue
        if line.startswith("## "):
            cur = None
        if cur is None or not line.startswith("| ") or line.startswith("| quantity") or line.startswith("|---"):
            continue
        f = [x.strip() for x in line.strip("|").split("|")]
        if len(f) == 4:
            label = re.sub(r"\s*\[[^\]]*\]$", "", f[0])
            cur[label] = tuple(float(x) if x else None for x in f[1:])
    return out


def _our_cell(src, corner, name):
    got = src.ours[corner]
    if got is None:
        return None, {}
    lib, states = got
    return lib.group("cell", name), states


# ---------------------------------------------------------------- sections

def _truth(c):
    ins = list(c.inputs)
    rows = [(dict(zip(ins, bits)), logic(c.function, dict(zip(ins, bits))))
            for bits in itertools.product((0, 1), repeat=len(ins))]
    y = c.outputs[0]
    if len(rows) <= 16:
        L = ["| " + " | ".join(ins) + f" | {y} |", "|" + "---|" * (len(ins) + 1)]
        L += ["| " + " | ".join(str(r[p]) for p in ins) + f" | {o} |" for r, o in rows]
        return L
    ones = [r for r, o in rows if o == 1]
    minority, other = (1, 0) if len(ones) <= len(rows) // 2 else (0, 1)
    L = [f"{len(rows)} input combinations; {y} = {minority} only for:", "",
         "| " + " | ".join(ins) + f" | {y} |", "|" + "---|" * (len(ins) + 1)]
    L += ["| " + " | ".join(str(r[p]) for p in ins) + f" | {o} |" for r, o in rows if o == minority]
    L += ["", f"every other combination: {y} = {other}."]
    return L


def function_section(c):
    y = c.outputs[0]
    L = ["## Function", ""]
    if c.style == "static":
        L += [f"`{y} = {c.function}` (combinational).", ""] + _truth(c)
    elif c.style in ("dyn_n", "bi_n"):
        L += [f"NORA N cell, clock `{c.clock}`; no keeper (the precharged level is held on the node's charge).", "",
              "| phase | " + c.clock + " | " + y + " |", "|---|---|---|",
              f"| precharge | 0 | 1, whatever the inputs |",
              f"| evaluate | 1 | `{c.function}`: may only fall, and then holds until the next precharge |", "",
              "Legal use: the inputs change only during precharge, or rise only during evaluate "
              "(driven by P cells or by logic that is stable in evaluate).", "",
              "Evaluate value:", ""] + _truth(c)
    elif c.style in ("dyn_p", "bi_p"):
        L += [f"NORA P cell, clock `{c.clock}`; no keeper (the predischarged level is held on the node's charge).",
              "", "| phase | " + c.clock + " | " + y + " |", "|---|---|---|",
              f"| predischarge | 1 | 0, whatever the inputs |",
              f"| evaluate | 0 | `{c.function}`: may only rise, and then holds until the next predischarge |", "",
              "Legal use: the inputs change only during predischarge, or fall only during evaluate "
              "(driven by N cells or by logic that is stable in evaluate).", "",
              "Evaluate value:", ""] + _truth(c)
    elif c.style == "clock":
        L += ["Precharge clock buffer: `CLK = CK` (two inverters), `CLKB = !CK` (transmission gate and "
              "inverter, delay matched to CLK).", "",
              "| CK | CLK | CLKB | phase of N cells / P cells |", "|---|---|---|---|",
              "| 0 | 0 | 1 | precharge / predischarge |", "| 1 | 1 | 0 | evaluate / evaluate |"]
    elif c.style == "slice":
        L += _slice_function(c)
    else:
        raise ValueError(f"{c.name}: no datasheet for style {c.style}")
    return L + [""]


# ---------------------------------------------------------------- slices

def _carries(c):
    """[(carry net, active low)] into stage 0..n (CI first, CO last): each stage inverts,
    so the carry and the stage's P/G pins are active low after an odd number of stages."""
    out = [("CI", False)]
    for i, st in enumerate(c.stages):
        if not table.get(st).function.startswith("!"):
            raise ValueError(f"{c.name}: stage {st} does not invert the carry")
        low = not out[-1][1]
        out.append((c.outputs[0] if i == len(c.stages) - 1 else f"c{i + 1}", low))
    if out[-1][1]:
        raise ValueError(f"{c.name}: carry out {c.outputs[0]} is inverted")
    return out


def _polarity(c):
    """{data pin: active low} of a slice: stage i's P<i>, G<i> take the polarity of its carry in."""
    car = _carries(c)
    return {"CI": False, **{f"{x}{i}": car[i][1] for i in range(len(c.stages)) for x in "GP"}}


def _slice_clocks(c):
    """{clock pin: [stage indices]} of a dynamic slice, in first-use order."""
    out = {}
    for i, st in enumerate(c.stages):
        if table.get(st).clock:
            out.setdefault(table.get(st).clock, []).append(i)
    return out


def _slice_function(c):
    y, f = c.outputs[0], table.logic_function(c)
    car, pol = _carries(c), _polarity(c)
    pin = lambda n: ("!" if pol[n] else "") + n
    net = lambda k: ("!" if car[k][1] else "") + car[k][0]
    gp = "CI"
    for i in range(len(c.stages)):
        gp = f"{pin(f'G{i}')}|{pin(f'P{i}')}&" + (f"({gp})" if i else gp)
    ins = [p for p in c.inputs if p in pol]           # data pins (a second clock is listed in inputs)
    if any(logic(f, dict(zip(ins, bits))) != logic(gp, dict(zip(ins, bits)))
           for bits in itertools.product((0, 1), repeat=len(ins))):
        raise ValueError(f"{c.name}: stage composition is not the carry {gp}")
    low = [n for n in ins if pol[n]]
    if low and f"{', '.join(low)} active low" not in c.note:
        raise ValueError(f"{c.name}: the cell table's note does not say {', '.join(low)} active low")
    L = [f"`{y} = {f}` (the stage functions composed along the carry, `cells.logic_function`).", "",
         f"That is the carry of {len(c.stages)} bits, `{y} = {gp}`, with {', '.join(low)} active low "
         f"(as the cell table's note says); {car[0][0]} and {y} are true polarity, so slices chain "
         f"{y} -> {car[0][0]}. Checked on all {2 ** len(ins)} input combinations when the page is written.", ""]
    clocks = _slice_clocks(c)
    head = "| stage | cell |" + (" clock |" if clocks else "") + " A1 | A2 (carry in) | B1 | Y (carry out) |"
    L += ["Stages, carry in to carry out:", "", head, "|" + "---|" * (head.count("|") - 1)]
    for i, st in enumerate(c.stages):
        s = table.get(st)
        L.append(f"| {i} | `{st}` |" + (f" {s.clock} |" if clocks else "")
                 + f" P{i} | {net(i)} | G{i} | {net(i + 1)} |")
    L += ["", "c<i>: the carry into bit i; `!c<i>`: an internal net that carries it inverted (no pins). "
          "A stage whose carry in is inverted takes its P and G active low.", ""]
    if not clocks:
        return L + ["Combinational: no clock."]
    last = table.get(c.stages[-1]).style
    pre, edge = ("1", "fall") if last.endswith("_n") else ("0", "rise")
    buf = next((b for b in table.cells() if b.style == "clock" and set(clocks) <= set(b.outputs)), None)
    kinds = {k: "N" if table.get(c.stages[v[0]]).style.endswith("_n") else "P" for k, v in clocks.items()}
    n_clk, p_clk = ([k for k in clocks if kinds[k] == x] for x in "NP")
    L += ["NORA slice, clocks " + ", ".join(f"`{k}` ({kinds[k]} stages {', '.join(map(str, v))})"
                                            for k, v in clocks.items()) + "; no keepers."
          + (f" Convention: `{p_clk[0]} = !{n_clk[0]}`." if n_clk and p_clk else "")
          + (f" Driven by one `{buf.name}` (outputs {', '.join(buf.outputs)})." if buf else ""), "",
          "| phase | " + " | ".join(clocks) + f" | {y} |", "|" + "---|" * (len(clocks) + 2),
          "| precharge | " + " | ".join("0" if kinds[k] == "N" else "1" for k in clocks)
          + f" | {pre}, whatever the inputs |",
          "| evaluate | " + " | ".join("1" if kinds[k] == "N" else "0" for k in clocks)
          + f" | the function above: may only {edge}, and then holds until the next precharge |", ""]
    stage_of = {"CI": 0, **{f"{x}{i}": i for i in range(len(c.stages)) for x in "GP"}}
    for kind, move in (("N", "rise"), ("P", "fall")):
        pins = [p for p in ins if table.get(c.stages[stage_of[p]]).style.endswith("_" + kind.lower())]
        if pins:
            L.append(f"Legal use of the {kind}-stage inputs {', '.join(pins)}: change only during precharge, "
                     f"or {move} only during evaluate.")
    return L


def _pending(c):
    return dict(table.pending("liberty")).get(c.name)


def _direction(c, p):
    return ("input" if p in c.inputs or p == c.clock else "output" if p in c.outputs else
            "power" if p == "VDD" else "ground")


def _slice_direction(c, p):
    d = _direction(c, p)
    clocks = _slice_clocks(c)
    if p in clocks:
        return f"clock input (stages {', '.join(map(str, clocks[p]))})"
    pol = _polarity(c)
    return f"{d}, active {'low' if pol[p] else 'high'}" if p in pol else d


def pins_section(c, src):
    why = _pending(c)
    peer = kit_lib_cell(src.kit["typ"], c.kit_peer) if c.kit_peer else None
    L = ["## Pins", ""]
    if why:
        L += [f"Input capacitance: not characterised yet ({why}).", "",
              "| pin | direction |", "|---|---|"]
        L += [f"| {p} | {_direction(c, p)} |" for p in c.pins]
        if peer:
            L += ["", f"Kit peer `{c.kit_peer}` input capacitance, typ (kit Liberty, pF): "
                  + ", ".join(f"{p} {_g(v)}" for p, v in peer["cap"].items()) + "."]
        return L + [""]
    ours = {k: _our_cell(src, k, c.name)[0] for k in CORNERS}
    bench = src.bench.get(c.name, {})
    L += ["Input capacitance, pF: ours from views/ubmanch_<corner>.lib" + ("; the kit peer's from the kit "
          "Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit." if peer else
          "."), ""]
    head = "| pin | direction | C typ | C slow |"
    if peer:
        head += " kit lib C typ | ratio | kit, our bench C typ | ratio |"
    L += [head, "|" + "---|" * (head.count("|") - 1)]
    direction = _slice_direction if c.style == "slice" else _direction
    for p in c.pins:
        cap = {}
        for k in CORNERS:
            g = ours[k].group("pin", p)
            cap[k] = float(g.attrs["capacitance"]) if g is not None and "capacitance" in g.attrs else None
        row = f"| {p} | {direction(c, p)} | {_g(cap['typ'])} | {_g(cap['slow'])} |"
        if peer:
            kc = peer["cap"].get(p)
            kb = bench.get(f"C({p}) rise/fall avg", (None, None, None))[1]
            row += f" {_g(kc)} | {_ratio(cap['typ'], kc)} | {_g(kb)} | {_ratio(cap['typ'], kb)} |"
        L.append(row)
    return L + [""]


def area_section(c, src):
    import klayout.db as db
    ly = db.Layout()
    ly.read(str(gds_path(c.name)))
    box = ly.cell(c.name).bbox_per_layer(ly.find_layer(*kit.layer("prBoundary.boundary")))
    w, h = box.width() * ly.dbu, box.height() * ly.dbu
    t = src.template
    sites = w / t.site_w
    area = round(w * h, 6)
    L = ["## Area", "",
         f"{w:.2f} x {h:.2f} um = {area:.4g} um^2: {sites:.0f} sites of `ubm_dh` ({t.site_w:.2f} x {t.height:.2f} um, "
         "two kit rows).", ""]
    if c.kit_peer:
        ka = kit_lib_cell(src.kit["typ"], c.kit_peer)["area"]
        L += [f"Kit peer `{c.kit_peer}`: {ka:.4g} um^2 (one row); ratio ours / kit {area / ka:.2f}.", ""]
    return L


def dyn_timing_section(c, src):
    """Dynamic cells and the clock buffer: every arc of our Liberty at the two points, the
    setup constraint, the clock-pin energy, the noise margin and leakage."""
    L = ["## Delay and energy", ""]
    idx = src.conv
    pts = [(idx["index_1"][i], idx["index_2"][j]) for i, j in POINTS]
    cells = {k: _our_cell(src, k, c.name)[0] for k in CORNERS}
    L += ["Points (input transition ns, load pF): " + ", ".join(f"({a:g}, {b:g})" for a, b in pts)
          + ". Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout). A data arc "
          "times only the legal evaluate edge; the clock arc has the evaluate edge and the "
          "precharge edge (see the cell's Liberty comments for the worst side state used).", ""]
    L += _arc_rows(c, cells, pts) + _setup_rows(c, cells) + _leak_rows(cells)
    if c.kit_peer:
        L += [f"Kit peer `{c.kit_peer}` (kit Liberty, static) for reference:", ""] + _kit_only(c, src)
    L += ["Noise margins, droop and the minimum clock frequency: reports/dynamic.md.", ""]
    return L


def _timing(cell, pin, related, setup=False):
    """The timing group of `pin` (an output, or with setup=True an input's constraint) for `related`."""
    return next(t for t in cell.group("pin", pin).groups_of("timing")
                if t.attrs["related_pin"].strip('"') == related
                and t.attrs.get("timing_type", "").startswith("setup") == setup)


def _arc_rows(c, cells, pts, keep=None, states=None):
    """Delay table of the output arcs (those from `keep` pins only, if given) at the two points;
    with `states`, the side-input state of each edge as in the Liberty comments."""
    L = ["| arc | edge | point | typ | slow |", "|---|---|---|---|---|"]
    for out in c.outputs:
        for t in cells["typ"].group("pin", out).groups_of("timing"):
            pin = t.attrs["related_pin"].strip('"')
            if keep is not None and pin not in keep:
                continue
            for edge in ("rise", "fall"):
                if t.table(f"cell_{edge}") is None:
                    continue
                st = (states or {}).get((c.name, pin), {}).get(edge)
                for (i, j), (a, b) in zip(POINTS, pts):
                    v = {k: _timing(cells[k], out, pin).table(f"cell_{edge}")[i][j] for k in CORNERS}
                    L.append(f"| {pin}->{out}" + (f" [{st}]" if st else "") + f" | {out} {edge} | ({a:g}, {b:g}) | "
                             f"{_g(v['typ'])} | {_g(v['slow'])} |")
    return L + [""]


def _setup_rows(c, cells):
    """Setup constraints of every data pin that has one (first point of the constraint table)."""
    rows = []
    for pin in c.inputs:
        for t in cells["typ"].group("pin", pin).groups_of("timing"):
            if not t.attrs.get("timing_type", "").startswith("setup"):
                continue
            clk = t.attrs["related_pin"].strip('"')
            v = {}
            for k in CORNERS:
                g = _timing(cells[k], pin, clk, setup=True)
                v[k] = (g.table("fall_constraint") or g.table("rise_constraint"))[0][0]
            rows.append(f"| {pin} to {clk} | {_g(v['typ'])} | {_g(v['slow'])} |")
    if not rows:
        return []
    return ["| setup: least time from a data edge that is illegal in evaluate to the evaluate clock "
            "edge, ns, at the first point of the kit constraint index (fastest slews); negative: "
            "the data may move that long after the clock edge | typ | slow |", "|---|---|---|"] + rows + [""]


def _leak_rows(cells):
    return ["| leakage, mean of states (pW) | typ | slow |", "|---|---|---|",
            "| | " + " | ".join(_g(float(cells[k].attrs["cell_leakage_power"])) for k in CORNERS) + " |", ""]


def slice_timing_section(c, src):
    """A slice: the carry arc CI->CO and the clock arcs, setup constraints, leakage."""
    cells = {k: _our_cell(src, k, c.name)[0] for k in CORNERS}
    states = _our_cell(src, "typ", c.name)[1]
    idx = src.conv
    pts = [(idx["index_1"][i], idx["index_2"][j]) for i, j in POINTS]
    clocks = _slice_clocks(c)
    L = ["## Delay", "",
         "Points (input transition ns, load pF): " + ", ".join(f"({a:g}, {b:g})" for a, b in pts)
         + ". Delay 50 % to 50 %, ns, from our Liberty (ngspice on the extracted layout): the carry arc "
         + ("and the clock arcs; a data arc times only the legal evaluate edge, a clock arc the evaluate "
            "edge and, from the clock of the last stage, the precharge edge" if clocks else
            "in the side-input state shown")
         + ". The G/P arcs and the energies are in views/ubmanch_<corner>.lib (each arc timed in its first "
         "sensitising state only, see its comments).", ""]
    L += _arc_rows(c, cells, pts, keep=("CI", *clocks), states=states) + _setup_rows(c, cells) + _leak_rows(cells)
    L += ["Carry delay against chain length (slices chained CO -> CI): reports/carry_length.md."
          + (" Noise margins, droop and minimum clock frequency of the stage cells, and the 4-bit N, P, N, P "
             "chain: reports/dynamic.md." if clocks else ""), ""]
    return L


def timing_section(c, src):
    why = _pending(c)
    if not why and c.style in ("dyn_n", "dyn_p", "bi_n", "bi_p", "clock"):
        return dyn_timing_section(c, src)
    if not why and c.style == "slice":
        return slice_timing_section(c, src)
    L = ["## Delay and energy", ""]
    if why:
        L += [f"Not characterised yet ({why}).", ""]
        if c.kit_peer:
            L += [f"Kit peer `{c.kit_peer}` (kit Liberty) for reference:", ""] + _kit_only(c, src)
        return L
    lib0, states0 = _our_cell(src, "typ", c.name)
    idx = src.conv
    pts = [(idx["index_1"][i], idx["index_2"][j]) for i, j in POINTS]
    bench = src.bench.get(c.name, {})
    L += ["Points (input transition ns, load pF): " + ", ".join(f"({a:g}, {b:g})" for a, b in pts)
          + ". Delay 50 % to 50 %, ns; internal energy rise + fall, pJ (the two Liberties split it "
          "between the edges differently, so only the sum is compared). Our arcs use the worst "
          "sensitising side-input state (shown); the kit columns use the kit arc with that `when`, "
          "else its arc without one.", "",
          f"| arc | quantity | point | ours typ | ours slow | kit lib typ | kit lib slow | ratio typ | ratio slow "
          f"| kit, our bench typ | ratio |", "|" + "---|" * 11]
    y = c.outputs[0]
    peer = {k: kit_lib_cell(src.kit[k], c.kit_peer) for k in CORNERS} if c.kit_peer else None
    for pin in c.inputs:
        st = states0.get((c.name, pin), {})
        for qty, edge in (("delay", "rise"), ("delay", "fall"), ("energy", None)):
            for (i, j), (a, b) in zip(POINTS, pts):
                ours, kitv = {}, {}
                for k in CORNERS:
                    cell, states = _our_cell(src, k, c.name)
                    ours[k] = _value(cell.group("pin", y), pin, qty, edge, i, j, ours_lib=True)
                    if peer:
                        s = states.get((c.name, pin), {}).get(edge or "rise", "")
                        kitv[k] = _value(None, pin, qty, edge, i, j, kit=peer[k], state=s)
                    else:
                        kitv[k] = None
                label = f"delay {edge}" if qty == "delay" else "internal energy rise + fall"
                state = st.get(edge or "rise", "")
                blabel = (f"{pin}->{y} {label} ({a:g}, {b:g})")
                kb = bench.get(blabel, (None, None, None))[1]
                L.append(f"| {pin}->{y}" + (f" [{state}]" if state else "") + f" | {label} | ({a:g}, {b:g}) | "
                         f"{_g(ours['typ'])} | {_g(ours['slow'])} | {_g(kitv['typ'])} | {_g(kitv['slow'])} | "
                         f"{_ratio(ours['typ'], kitv['typ'])} | {_ratio(ours['slow'], kitv['slow'])} | "
                         f"{_g(kb)} | {_ratio(ours['typ'], kb)} |")
    L.append("")
    # leakage
    L += ["| leakage, mean of input states (pW) | ours | kit lib | ratio |", "|---|---|---|---|"]
    for k in CORNERS:
        cell, _ = _our_cell(src, k, c.name)
        ol = float(cell.attrs["cell_leakage_power"])
        kl = peer[k]["leak"] if peer else None
        L.append(f"| {k} | {_g(ol)} | {_g(kl)} | {_ratio(ol, kl)} |")
    kb = bench.get("leakage, mean of states", (None, None, None))[1]
    if kb is not None:
        L += ["", f"Kit peer on our bench (typ): leakage {_g(kb)} pW; ratio {_ratio(float(_our_cell(src, 'typ', c.name)[0].attrs['cell_leakage_power']), kb)}."]
    L += ["", "Kit-bench figures: reports/compare_kit.md (typ only); the kit lib's energies and "
          "capacitances come from its own bench, which differs from ours (see that report's notes)."]
    return L + [""]


def _value(pin_group, pin, qty, edge, i, j, ours_lib=False, kit=None, state=""):
    """A delay (edge) or rise+fall energy at (i, j), from our pin group or a kit_lib_cell dict."""
    if kit is not None:
        if qty == "delay":
            t = kit["arcs"].get((pin, _norm_when(state))) or kit["arcs"].get((pin, ""))
            return t.table(f"cell_{edge}")[i][j] if t is not None else None
        t = kit["power"].get((pin, _norm_when(state))) or kit["power"].get((pin, ""))
        return t.table("rise_power")[i][j] + t.table("fall_power")[i][j] if t is not None else None
    if qty == "delay":
        t = next((t for t in pin_group.groups_of("timing") if t.attrs.get("related_pin", "").strip('"') == pin), None)
        return t.table(f"cell_{edge}")[i][j] if t is not None else None
    t = next((t for t in pin_group.groups_of("internal_power")
              if t.attrs.get("related_pin", "").strip('"') == pin), None)
    return t.table("rise_power")[i][j] + t.table("fall_power")[i][j] if t is not None else None


def _kit_only(c, src):
    idx = src.conv
    i, j = POINTS[1]
    a, b = idx["index_1"][i], idx["index_2"][j]
    peer = {k: kit_lib_cell(src.kit[k], c.kit_peer) for k in CORNERS}
    L = [f"| {c.kit_peer} arc | point | delay rise typ | delay fall typ | delay rise slow | delay fall slow |",
         "|---|---|---|---|---|---|"]
    for pin in sorted({p for p, _ in peer["typ"]["arcs"]}):
        vals = [_value(None, pin, "delay", e, i, j, kit=peer[k]) for k in CORNERS for e in ("rise", "fall")]
        L.append(f"| {pin}->{peer['typ']['output']} | ({a:g}, {b:g}) | " + " | ".join(_g(v) for v in vals) + " |")
    return L + [""]


# ---------------------------------------------------------------- page, picture

def markdown(c, src=None):
    src = src or Sources()
    L = [f"# {c.name}", "",
         f"{table.STYLES[c.style]}; drive x{c.drive}; kit peer `{c.kit_peer or '-'}`."
         + (f" {c.note}" if c.note else ""), "",
         f"Layout picture: `build/datasheets/{c.name}.png` (made by `python -m ubmanch.datasheet`). "
         "Written by `python -m ubmanch.datasheet`; do not edit.", ""]
    L += function_section(c) + pins_section(c, src) + area_section(c, src) + timing_section(c, src)
    while L and L[-1] == "":
        L.pop()
    return "\n".join(L) + "\n"


def picture(c, path=None):
    import klayout.lay as lay
    path = Path(path or PNG / f"{c.name}.png")
    path.parent.mkdir(parents=True, exist_ok=True)
    t = Template()
    lv = lay.LayoutView()
    lv.load_layout(str(gds_path(c.name)), True)
    lv.load_layer_props(str(kit.kit_file(LYP)))
    lv.max_hier()
    lv.zoom_fit()
    width = table.plan(c).sites * t.site_w
    lv.save_image(str(path), max(200, int(IMG_H * width / t.height * 1.1)), IMG_H)
    return path


def write(names=()):
    from .build import build
    t0 = time.time()
    src = Sources()
    SHEETS.mkdir(exist_ok=True)
    todo = [c for c in table.cells() if not names or c.name in names]
    for c in todo:
        t1 = time.time()
        if not gds_path(c.name).exists():
            build([c.name], quiet=True)
        md = SHEETS / f"{c.name}.md"
        md.write_text(markdown(c, src))
        png = picture(c)
        print(f"[datasheet] {c.name:18s} {md.relative_to(table.ROOT)}  {png.relative_to(table.ROOT)}"
              f"  {time.time() - t1:4.1f} s", flush=True)
    print(f"[datasheet] {len(todo)} cells in {time.time() - t0:.1f} s")
    return todo


if __name__ == "__main__":
    write(sys.argv[1:])
