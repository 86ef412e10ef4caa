"""Datasheets (issue #3 item 9): one page per built cell.

    python -m ubmanch.datasheet [cell ...]

- build/datasheets/<cell>.png: a KLayout render of the built layout (kit layer colours);
- datasheets/<cell>.md (committed): function, truth table (dynamic cells: the phase
  behaviour), pins with direction and input capacitance, area and sites, delays and
  energy at typ and slow at two table points, and the kit peer's figures with ratios.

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
from . import characterize as ch
from . import kit
from .build import gds_path
from .compare import REPORT, _norm_when, kit_lib_cell
from .liberty import LIB_NAME, parse
from .template import Template

SHEETS = table.ROOT / "datasheets"
PNG = table.ROOT / "build" / "datasheets"
VIEWS = table.ROOT / "views"
KIT_LIBS = {"typ": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib",
            "slow": "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib"}
LYP = "libs.tech/klayout/tech/sg13g2.lyp"
CORNERS = ("typ", "slow")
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
        self.conv = ch.kit_conventions()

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
    rows = [(dict(zip(ins, bits)), ch.logic(c.function, dict(zip(ins, bits))))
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
    else:
        raise ValueError(f"{c.name}: no datasheet for style {c.style}")
    return L + [""]


def _pending(c):
    return dict(table.pending("liberty")).get(c.name)


def _direction(c, p):
    return ("input" if p in c.inputs or p == c.clock else "output" if p in c.outputs else
            "power" if p == "VDD" else "ground")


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
    L += ["Input capacitance, pF: ours from views/ubmanch_<corner>.lib; the kit peer's from the kit "
          "Liberty and from our bench (reports/compare_kit.md, typ), each with the ratio ours typ / kit.", ""]
    head = "| pin | direction | C typ | C slow |"
    if peer:
        head += " kit lib C typ | ratio | kit, our bench C typ | ratio |"
    L += [head, "|" + "---|" * (head.count("|") - 1)]
    for p in c.pins:
        cap = {}
        for k in CORNERS:
            g = ours[k].group("pin", p)
            cap[k] = float(g.attrs["capacitance"]) if g is not None and "capacitance" in g.attrs else None
        row = f"| {p} | {_direction(c, p)} | {_g(cap['typ'])} | {_g(cap['slow'])} |"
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
          "precharge edge (see the cell's Liberty comments for the worst side state used).", "",
          "| arc | edge | point | typ | slow |", "|---|---|---|---|---|"]
    for out in c.outputs:
        for t in cells["typ"].group("pin", out).groups_of("timing"):
            pin = t.attrs["related_pin"].strip('"')
            for edge in ("rise", "fall"):
                if t.table(f"cell_{edge}") is None:
                    continue
                for (i, j), (a, b) in zip(POINTS, pts):
                    v = {k: next(x for x in cells[k].group("pin", out).groups_of("timing")
                                 if x.attrs["related_pin"].strip('"') == pin).table(f"cell_{edge}")[i][j]
                         for k in CORNERS}
                    L.append(f"| {pin}->{out} | {out} {edge} | ({a:g}, {b:g}) | {_g(v['typ'])} | {_g(v['slow'])} |")
    L.append("")
    if c.clock:
        L += ["| setup: least time from a data edge that is illegal in evaluate to the evaluate clock "
              "edge, ns, at the first point of the kit constraint index (fastest slews); negative: "
              "the data may move that long after the clock edge | typ | slow |", "|---|---|---|"]
        for pin in c.inputs:
            v = {}
            for k in CORNERS:
                g = next(x for x in cells[k].group("pin", pin).groups_of("timing")
                         if x.attrs["related_pin"].strip('"') == c.clock)
                tab = g.table("fall_constraint") or g.table("rise_constraint")
                v[k] = tab[0][0]
            L.append(f"| {pin} to {c.clock} | {_g(v['typ'])} | {_g(v['slow'])} |")
        L.append("")
    L += ["| leakage, mean of states (pW) | typ | slow |", "|---|---|---|",
          "| | " + " | ".join(_g(float(cells[k].attrs["cell_leakage_power"])) for k in CORNERS) + " |", ""]
    if c.kit_peer:
        L += [f"Kit peer `{c.kit_peer}` (kit Liberty, static) for reference:", ""] + _kit_only(c, src)
    L += ["Noise margins, droop and the minimum clock frequency: reports/dynamic.md.", ""]
    return L


def timing_section(c, src):
    why = _pending(c)
    if not why and c.style in ("dyn_n", "dyn_p", "bi_n", "bi_p", "clock"):
        return dyn_timing_section(c, src)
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
    todo = [c for c in table.cells() if c.style != "slice" and (not names or c.name in names)]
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
