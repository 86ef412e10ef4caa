"""The Liberty view: views/ubmanch_<corner>.lib, and a small Liberty reader.

    python -m ubmanch.liberty [cell ...]            extraction + characterisation + Liberty
    python -m ubmanch.liberty --merge cell ...      characterise those cells into views/

Numbers are printed with SIG significant digits, so a rebuild is byte-equal when
the simulation is deterministic.  parse() reads any Liberty file (the kit's, ours)
into groups and attributes; the tests use it to read our files back.
"""
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path
from typing import NamedTuple

from . import spec
from .cells import ROOT

VIEWS = ROOT / "views"
SIG = 6
LIB_NAME = "ubmanch"


# ---------------------------------------------------------------- reader

@dataclass
class Group:
    kind: str
    name: str = ""
    attrs: dict = field(default_factory=dict)       # simple attributes: name -> str
    complex: list = field(default_factory=list)     # (name, [args])
    groups: list = field(default_factory=list)

    def groups_of(self, kind):
        return [g for g in self.groups if g.kind == kind]

    def group(self, kind, name=None):
        return next((g for g in self.groups if g.kind == kind and (name is None or g.name == name)), None)

    def cattr(self, name):
        return next((a for n, a in self.complex if n == name), None)

    def table(self, kind):
        """values of a table group as a list of float rows."""
        g = self.group(kind)
        if g is None:
            return None
        return [[float(x) for x in row.split(",")] for row in g.cattr("values")]


def index(tgroup, lib, which):
    """index_1 / index_2 of a table group: its own, else its lu_table_template's."""
    v = tgroup.cattr(which)
    if v is None:
        tmpl = lib.group("lu_table_template", tgroup.name)
        v = tmpl.cattr(which) if tmpl else None
    if v is None:
        raise ValueError(f"Liberty table {tgroup.kind} has no {which}")
    return [float(x) for x in v[0].split(",")]


def at_load(timing, kind, lib, load):
    """A timing table's value at its smallest input slew, linear in load between the two load
    indexes around `load` (pF); None where the arc has no such table."""
    g = timing.group(kind)
    if g is None:
        return None
    loads, row = index(g, lib, "index_2"), timing.table(kind)[0]
    j = next((k for k in range(1, len(loads)) if loads[k] >= load), len(loads) - 1)
    a = (load - loads[j - 1]) / (loads[j] - loads[j - 1])
    return row[j - 1] + a * (row[j] - row[j - 1])


_TOK = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}();:,])|([^\s{}();:,"]+))')


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S).replace("\\\n", " ")
    pos = 0
    while True:
        m = _TOK.match(text, pos)
        if not m or m.end() == pos:
            if text[pos:].strip():
                raise ValueError(f"Liberty: cannot read near {text[pos:pos+40]!r}")
            return
        pos = m.end()
        if m.group(1) is not None:
            yield ("s", m.group(1)[1:-1])
        elif m.group(2):
            yield ("p", m.group(2))
        else:
            yield ("w", m.group(3))


def parse(text) -> Group:
    """The top `library` group of a Liberty text."""
    toks = list(_tokens(text))
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else ("p", "")

    def statement(parent):
        nonlocal pos
        kind, name = toks[pos], None
        pos += 1
        t = peek()
        if t == ("p", ":"):
            pos += 1
            val = []
            while peek() not in (("p", ";"), ("p", "}"), ("p", "")):
                val.append(toks[pos][1])
                pos += 1
            if peek() == ("p", ";"):
                pos += 1
            parent.attrs[kind[1]] = " ".join(val)
            return
        if t != ("p", "("):
            raise ValueError(f"Liberty: unexpected {t} after {kind[1]}")
        pos += 1
        args, cur = [], ""
        while peek() != ("p", ")"):
            tk = toks[pos]
            pos += 1
            if tk == ("p", ","):
                args.append(cur)
                cur = ""
            else:
                cur = (cur + " " + tk[1]).strip() if cur else tk[1]
        pos += 1
        if cur or args:
            args.append(cur)
        if peek() == ("p", "{"):
            pos += 1
            g = Group(kind[1], args[0] if args else "")
            g.args = args
            while peek() != ("p", "}"):
                statement(g)
            pos += 1
            parent.groups.append(g)
        else:
            if peek() == ("p", ";"):
                pos += 1
            parent.complex.append((kind[1], args))

    root = Group("root")
    while pos < len(toks):
        statement(root)
    lib = root.group("library")
    if lib is None:
        raise ValueError("Liberty: no library group")
    return lib


# ---------------------------------------------------------------- writer

def num(x):
    """Fixed significant digits, no trailing noise: byte-stable."""
    if x == 0:
        return "0"
    s = f"{x:.{SIG}g}"
    if "e" in s:
        m, e = s.split("e")
        return f"{m}e{int(e)}"
    return s


def _row(vals):
    return ", ".join(num(v) for v in vals)


def _table(ind, kind, tmpl, d, mat):
    out = [f"{ind}{kind} ({tmpl}) {{",
           f'{ind}  index_1 ("{_row(d["index_1"])}");',
           f'{ind}  index_2 ("{_row(d["index_2"])}");',
           f"{ind}  values ( \\"]
    rows = [f'{ind}    "{_row(r)}"' for r in mat]
    out.append(", \\\n".join(rows) + " \\")
    out.append(f"{ind}  );")
    out.append(f"{ind}}}")
    return out


def header(corner, conv, d, extra=None):
    name = f"{LIB_NAME}_{corner}"
    pct = lambda x: num(x * 100)  # noqa: E731
    u = spec.SPEC["liberty"]
    L = [f"/* {name}: ubmanch double-height cells for IHP SG13G2, characterised on ngspice from",
         "   Magic C+R extracted layouts (ubmanch/char/). Index values and thresholds",
         f"   are the kit's ({conv['peer']} in {Path(spec.kit_lib()).name}).",
         f"   Corner {corner}: {d['lib']}, {num(d['vdd'])} V, {num(d['temp'])} C. */",
         f"library ({name}) {{",
         "  delay_model : table_lookup;",
         f"  capacitive_load_unit ({u['capacitive_load_unit']});",
         f'  current_unit : "{u["current_unit"]}";',
         f'  leakage_power_unit : "{u["leakage_power_unit"]}";',
         f'  pulling_resistance_unit : "{u["pulling_resistance_unit"]}";',
         f'  time_unit : "{u["time_unit"]}";',
         f'  voltage_unit : "{u["voltage_unit"]}";',
         "  default_cell_leakage_power : 0;",
         "  default_fanout_load : 1;",
         "  default_inout_pin_cap : 0.006;",
         "  default_input_pin_cap : 0.006;",
         "  default_output_pin_cap : 0;",
         f"  default_max_transition : {num(u['default_max_transition'])};",
         f"  input_threshold_pct_fall : {pct(conv['delay_in'])};",
         f"  input_threshold_pct_rise : {pct(conv['delay_in'])};",
         f"  output_threshold_pct_fall : {pct(conv['delay_out'])};",
         f"  output_threshold_pct_rise : {pct(conv['delay_out'])};",
         f"  slew_derate_from_library : {num(conv['slew_derate'])};",
         f"  slew_lower_threshold_pct_fall : {pct(conv['slew_lo'])};",
         f"  slew_lower_threshold_pct_rise : {pct(conv['slew_lo'])};",
         f"  slew_upper_threshold_pct_fall : {pct(conv['slew_hi'])};",
         f"  slew_upper_threshold_pct_rise : {pct(conv['slew_hi'])};",
         "  nom_process : 1;",
         f"  nom_temperature : {num(d['temp'])};",
         f"  nom_voltage : {num(d['vdd'])};",
         f"  voltage_map (VDD, {num(d['vdd'])});",
         "  voltage_map (VSS, 0);",
         f"  operating_conditions ({name}) {{",
         "    process : 1;",
         f"    temperature : {num(d['temp'])};",
         f"    voltage : {num(d['vdd'])};",
         "  }",
         f"  default_operating_conditions : {name};",
         "  lu_table_template (delay_template) {",
         "    variable_1 : input_net_transition;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{_row(conv["index_1"])}");',
         f'    index_2 ("{_row(conv["index_2"])}");',
         "  }",
         "  power_lut_template (power_template) {",
         "    variable_1 : input_transition_time;",
         "    variable_2 : total_output_net_capacitance;",
         f'    index_1 ("{_row(conv["index_1"])}");',
         f'    index_2 ("{_row(conv["index_2"])}");',
         "  }"]
    if extra:       # dynamic cells: the kit's constraint and passive-power indexes
        L += ["  lu_table_template (constraint_template) {",
              "    variable_1 : constrained_pin_transition;",
              "    variable_2 : related_pin_transition;",
              f'    index_1 ("{_row(extra["cindex"])}");',
              f'    index_2 ("{_row(extra["cindex"])}");',
              "  }",
              "  power_lut_template (passive_template) {",
              "    variable_1 : input_transition_time;",
              f'    index_1 ("{_row(extra["pindex"])}");',
              "  }"]
    return L


def cell_text(d, area, step_note=""):
    c = d["cell"]
    L = [f"  cell ({c}) {{", f"    area : {num(area)};"]
    if d.get("max_states"):
        L.append(f"    /* each arc timed in its first {d['max_states']} sensitising state(s) only: the lower bits of "
                 "a slice only set the carry into the pin's bit (ubmanch/char/static.py ours()) */")
    leak = d["leakage"]
    L.append(f"    cell_leakage_power : {num(sum(x['value'] for x in leak) / len(leak))};")
    for x in leak:
        L += ["    leakage_power () {", f"      value : {num(x['value'])};", f'      when : "{x["when"]}";', "    }"]
    L += ['    pg_pin (VDD) {', '      pg_type : primary_power;', '      voltage_name : "VDD";', '    }',
          '    pg_pin (VSS) {', '      pg_type : primary_ground;', '      voltage_name : "VSS";', '    }']
    for pin, caps in d["pins"].items():
        cr, cf = caps["cap_rise"], caps["cap_fall"]
        L += [f"    pin ({pin}) {{", '      direction : "input";', '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";',
              f"      capacitance : {num((cr + cf) / 2)};",
              f"      rise_capacitance : {num(cr)};", f"      fall_capacitance : {num(cf)};", "    }"]
    out = d["output"]
    L += [f"    pin ({out}) {{", '      direction : "output";', '      related_power_pin : "VDD";',
          '      related_ground_pin : "VSS";',
          f'      function : "{d["function"]}";',
          f"      max_capacitance : {num(spec.SPEC['liberty']['output_max_capacitance'])};"]
    for a in d["arcs"]:
        L += ["      timing () {",
              f"        /* sensitising side-input states {', '.join(a['sensitising'])}; worst, used here:"
              f" rise {a['state_rise'] or '-'}, fall {a['state_fall'] or '-'} */",
              f'        related_pin : "{a["pin"]}";',
              f"        timing_sense : {a['sense']};", "        timing_type : combinational;"]
        for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            L += _table("        ", kind, "delay_template", d, a[kind])
        L.append("      }")
    for a in d["arcs"]:
        L += ["      internal_power () {", f'        related_pin : "{a["pin"]}";']
        for kind in ("rise_power", "fall_power"):
            L += _table("        ", kind, "power_template", d, a[kind])
        L.append("      }")
    L += ["    }", "  }"]
    return L


def scale_value(text, cell, related, kind, point, factor, after=""):
    """The Liberty text with one table value (kind, point) of cell's arc from `related`
    scaled by factor (the first such arc after the marker `after`): a damaged copy for the
    tests that must see a wrong number."""
    start = text.index(f"  cell ({cell}) {{")
    if after:
        start = text.index(after, start)
    start = text.index(f'related_pin : "{related}";', start)
    start = text.index(f"{kind} (", start)
    vals = text.index("values (", start)
    end = text.index(");", vals)
    block = text[vals:end]
    rows = re.findall(r'"([^"]*)"', block)
    nums = rows[point[0]].split(", ")
    nums[point[1]] = num(float(nums[point[1]]) * factor)
    return text[:vals] + block.replace(f'"{rows[point[0]]}"', f'"{", ".join(nums)}"', 1) + text[end:]


# ---------------------------------------------------------------- entries against a re-simulation

class Entry(NamedTuple):
    """One number of a cell in a Liberty file, by where it stands:
    group 'timing' / 'internal_power': table `name` at `point` of the group of `pin` related to
    `related` (an output's arc, or an input's constraint to its clock); 'pin': attribute `name` of
    `pin`; 'leakage': the leakage_power value when `related`; 'cell': the cell attribute `name`."""
    cell: str
    group: str
    pin: str = ""
    related: str = ""
    name: str = ""
    point: tuple = ()

    def label(self):
        at = f"{tuple(self.point)}" if self.point else ""
        if self.group == "leakage":
            return f"{self.cell} leakage_power when {self.related}"
        if self.group in ("pin", "cell"):
            return f"{self.cell} {self.pin + ' ' if self.pin else ''}{self.name}"
        return f"{self.cell} {self.pin} {self.group} related {self.related} {self.name}{at}"


def entry_value(lib, e):
    """The value of Entry e in a parsed library (KeyError when it is not there)."""
    cell = lib.group("cell", e.cell)
    if cell is None:
        raise KeyError(e.cell)
    if e.group == "leakage":
        g = next((g for g in cell.groups_of("leakage_power") if g.attrs.get("when") == e.related), None)
        if g is None:
            raise KeyError(e.related)
        return float(g.attrs["value"])
    if e.group == "cell":
        return float(cell.attrs[e.name])
    pin = cell.group("pin", e.pin)
    if pin is None:
        raise KeyError(e.pin)
    if e.group == "pin":
        return float(pin.attrs[e.name])
    g = next((g for g in pin.groups_of(e.group) if g.attrs.get("related_pin") == e.related and g.group(e.name)), None)
    if g is None:
        raise KeyError(e.label())
    return g.table(e.name)[e.point[0]][e.point[1]]


def _span(text, start, close):
    """(start, end) of a group of the writer's layout: it ends at the first `close` line after start."""
    return start, text.index(close, start) + len(close)


def set_entry(text, e, value):
    """The Liberty text (as write() lays it out) with Entry e set to `value`: a planted number
    for the tests that must see a wrong one."""
    cs, ce = _span(text, text.index(f"\n  cell ({e.cell}) {{\n"), "\n  }\n")

    def put(m, k=1):
        return text[:m.start(k)] + num(value) + text[m.end(k):]

    if e.group == "leakage":
        return put(re.compile(r'leakage_power \(\) \{\n\s*value : ([^;]+);\n\s*when : "'
                              + re.escape(e.related) + '";').search(text, cs, ce))
    if e.group == "cell":
        return put(re.compile(rf"^    {e.name} : ([^;]+);", re.M).search(text, cs, ce))
    ps, pe = _span(text, text.index(f"\n    pin ({e.pin}) {{\n", cs, ce), "\n    }\n")
    if e.group == "pin":
        return put(re.compile(rf"^      {e.name} : ([^;]+);", re.M).search(text, ps, pe))
    head = f"\n      {e.group} () {{\n"
    gs = text.index(head, ps, pe)
    while True:
        gs, ge = _span(text, gs, "\n      }\n")
        block = text[gs:ge]
        if f'related_pin : "{e.related}";' in block and f" {e.name} (" in block:
            break
        gs = text.index(head, ge - 1, pe)
    ts = text.index(f" {e.name} (", gs, ge)
    vs = text.index("values (", ts, ge)
    ve = text.index(");", vs, ge)
    row = list(re.finditer(r'"([^"]*)"', text[vs:ve]))[e.point[0]]
    nums = row.group(1).split(", ")
    nums[e.point[1]] = num(value)
    return text[:vs + row.start(1)] + ", ".join(nums) + text[vs + row.end(1):]


def resim_mismatches(text, sims, tol=None):
    """The re-simulation gate, one for every entry kind: ['label: Liberty x vs re-simulated v']
    for each (Entry, v) of `sims` whose value in the Liberty text is not within tol (the spec's
    'resim' tolerance) of v, relative to v; an entry missing from the text is a mismatch too."""
    tol = spec.tolerance("resim") if tol is None else tol
    lib = parse(text)
    bad = []
    for e, v in sims:
        try:
            got = entry_value(lib, e)
        except (KeyError, IndexError):
            bad.append(f"{e.label()}: not in the Liberty")
            continue
        if not spec.within(got, v, tol):
            bad.append(f"{e.label()}: Liberty {got:.6g} vs re-simulated {v:.6g} "
                       f"({(got - v) / abs(v) * 100 if v else float('inf'):+.1f} %, tolerance {tol * 100:g} %)")
    return bad


def split_cells(text):
    """(header text, {cell name: its text}) of a Liberty file written by write()."""
    body = text.rstrip()
    body = body[:-1] if body.endswith("}") else body      # the library group's own close
    parts = re.split(r"(?m)^(?=  cell \()", body)
    cells = {}
    for part in parts[1:]:
        m = re.match(r"  cell \((\w+)\)", part)
        cells[m.group(1)] = part
    return parts[0], cells


def _leak_pg(d):
    leak = d["leakage"]
    L = [f"    cell_leakage_power : {num(sum(x['value'] for x in leak) / len(leak))};"]
    for x in leak:
        L += ["    leakage_power () {", f"      value : {num(x['value'])};", f'      when : "{x["when"]}";', "    }"]
    L += ['    pg_pin (VDD) {', '      pg_type : primary_power;', '      voltage_name : "VDD";', '    }',
          '    pg_pin (VSS) {', '      pg_type : primary_ground;', '      voltage_name : "VSS";', '    }']
    return L


def dyn_cell_text(d, area):
    """A NORA dynamic cell or the precharge clock buffer (data from ubmanch/char/nora.py, slice.py, clock.py; the
    modelling is stated in that module's docstring and in comments written here)."""
    c = d["cell"]
    L = [f"  cell ({c}) {{", f"    area : {num(area)};"] + _leak_pg(d)
    if d["kind"] == "slice_dyn":
        L.append(f"    /* {d['note']} */")
    elif d["kind"] != "clock":
        L.append(f"    /* NORA {'N: precharge while CLK=0, evaluate while CLK=1, inputs may only rise in evaluate'
                 if d['kind'] in ('dyn_n', 'bi_n') else 'P: predischarge while CLKB=1, evaluate while CLKB=0, inputs may only fall in evaluate'};"
                 f" noise margin of this output {num(d['noise_margin'])} V (ubmanch/char/margin.py) */")
    cons = {}
    for k in d["constraints"]:
        cons.setdefault(k["pin"], []).append(k)
    ind2 = dict(index_1=d["cindex"], index_2=d["cindex"])
    for pin, caps in d["pins"].items():
        cr, cf = caps["cap_rise"], caps["cap_fall"]
        L += [f"    pin ({pin}) {{"]
        if caps.get("clock"):
            L.append("      clock : true;")
        L += ['      direction : "input";', '      related_power_pin : "VDD";', '      related_ground_pin : "VSS";',
              f"      capacitance : {num((cr + cf) / 2)};",
              f"      rise_capacitance : {num(cr)};", f"      fall_capacitance : {num(cf)};"]
        for k in cons.get(pin, []):
            L += ["      timing () {", f"        /* {k['note']} */", f'        related_pin : "{k["related"]}";',
                  f"        timing_type : {k['type']};"]
            L += _table("        ", k["table"], "constraint_template", ind2, k["values"])
            L.append("      }")
        if caps.get("clock"):
            note = caps.get("power_note", "a clock edge with the network off (no output edge)")
            L += ["      internal_power () {", f"        /* {note} */"]
            power = caps.get("power") or d["clock_power"]     # a slice: per clock pin
            for e in ("rise", "fall"):
                L += [f"        {e}_power (passive_template) {{",
                      f'          index_1 ("{_row(d["pindex"])}");',
                      f'          values ("{_row(power[e])}");', "        }"]
            L.append("      }")
        L.append("    }")
    for out, func in d["outputs"].items():
        L += [f"    pin ({out}) {{", '      direction : "output";', '      related_power_pin : "VDD";',
              '      related_ground_pin : "VSS";', f'      function : "{func}";',
              f"      max_capacitance : {num(spec.SPEC['liberty']['output_max_capacitance'])};"]
        arcs = [a for a in d["arcs"] if a["out"] == out]
        for a in arcs:
            L += ["      timing () {"]
            if a["note"]:
                L.append(f"        /* {a['note']} */")
            L += [f'        related_pin : "{a["pin"]}";', f"        timing_sense : {a['sense']};",
                  "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                if kind in a:
                    L += _table("        ", kind, "delay_template", d, a[kind])
            L.append("      }")
        for a in arcs:
            L += ["      internal_power () {", f'        related_pin : "{a["pin"]}";']
            for kind in ("rise_power", "fall_power"):
                if kind in a:
                    L += _table("        ", kind, "power_template", d, a[kind])
            L.append("      }")
        L.append("    }")
    L.append("  }")
    return L


def write(corner, datas, areas, conv, path=None, extra=None):
    path = Path(path or VIEWS / f"{LIB_NAME}_{corner}.lib")
    path.parent.mkdir(parents=True, exist_ok=True)
    L = header(corner, conv, datas[0], extra)
    for d in datas:
        L += dyn_cell_text(d, areas[d["cell"]]) if "kind" in d else cell_text(d, areas[d["cell"]])
    L.append("}")
    path.write_text("\n".join(L) + "\n")
    return path


def area(gds, cell):
    """prBoundary area (um^2) of a cell in a GDS."""
    import klayout.db as db
    from . import kit
    ly = db.Layout()
    ly.read(str(gds))
    c = ly.cell(cell)
    li = ly.find_layer(*kit.layer("prBoundary.boundary"))
    if c is None or li is None:
        raise ValueError(f"{cell}: no prBoundary in {gds}")
    box = c.bbox_per_layer(li)
    return round(box.width() * ly.dbu * box.height() * ly.dbu, 6)


# ---------------------------------------------------------------- entry point

def cell_list(names=()):
    """Built cells this view can make (all, or those named). A malformed table
    entry stops the build; a built style whose bench is not ready is named."""
    from . import cells as table
    for name, why in table.pending("liberty"):
        if not names or name in names:
            print(f"[liberty] {name}: not characterised yet ({why})", flush=True)
    return [c for c in table.cells(view="liberty") if not names or c.name in names]


def merge(path, fresh_text, order):
    """Put the cells of fresh_text into the Liberty file at `path` (replacing cells of the
    same name), keeping its header and the table's cell order: characterise a few cells
    without re-running the whole library."""
    head, have = split_cells(Path(path).read_text())
    _, fresh = split_cells(fresh_text)
    have.update(fresh)
    unknown = sorted(set(have) - set(order))
    if unknown:
        raise ValueError(f"{path}: cells {', '.join(unknown)} are not in the cell table")
    Path(path).write_text(head + "".join(have[n].rstrip("\n") + "\n" for n in order if n in have) + "}\n")


def main(names=(), corners=None, out_dir=None, into_views=False, procs=None, resume=False):
    """Extract, characterise and write the Liberty files (to views/, or out_dir). With
    into_views, only the named cells are characterised and merged into views/."""
    import json
    from . import build, extract
    from .char import core, run
    corners = corners or core.DEFAULT_CORNERS
    t0 = time.time()
    todo = []
    for c in cell_list(names):
        if not build.gds_path(c.name).exists():
            build.build([c.name], quiet=True)
        todo.append(c)
    for c in todo:
        extract.extract_ours(c)
    print(f"[liberty] extracted {len(todo)} cells in {time.time() - t0:.1f} s", flush=True)
    conv = core.conventions()
    data, stats = run.characterize([c.name for c in todo], corners, procs, resume=resume)
    from .cells import is_static
    extra = dict(cindex=conv["cindex"], pindex=conv["pindex"]) if not all(is_static(c) for c in todo) else None
    areas = {c.name: area(build.gds_path(c.name), c.name) for c in todo}
    for corner in corners:
        if into_views:
            from . import cells as table
            tmp = core.OUT / f"merge_{corner}.lib"
            write(corner, [data[(c.name, corner)] for c in todo], areas, conv, tmp, extra)
            p = VIEWS / f"{LIB_NAME}_{corner}.lib"
            merge(p, tmp.read_text(), [c.name for c in table.cells(view="liberty")])
            print(f"[liberty] merged {', '.join(c.name for c in todo)} into {p}")
            continue
        path = Path(out_dir) / f"{LIB_NAME}_{corner}.lib" if out_dir else None
        p = write(corner, [data[(c.name, corner)] for c in todo], areas, conv, path, extra)
        print(f"[liberty] wrote {p}")
    total = time.time() - t0
    print(f"[liberty] total {total:.1f} s")
    (core.OUT / "liberty_stats.json").write_text(json.dumps(
        dict(stats, total=total, cells=[c.name for c in todo], corners=list(corners)), indent=1))
    return data, stats


if __name__ == "__main__":
    args = [a for a in sys.argv[1:] if not a.startswith("--")]
    if "--merge" in sys.argv:       # python -m ubmanch.liberty --merge CELL...
        if not args:
            sys.exit("liberty --merge: name the cells to characterise")
        main(args, into_views=True)
    else:       # --resume: take the phases a run of the same inputs finished from build/char
        main(args, resume="--resume" in sys.argv)
