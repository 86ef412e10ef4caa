"""The cell table: the single source of truth for every cell of the library.

Each entry names the cell, its style, logic, pins, drive and sizing, the kit
cell it is compared with, and whether it is built yet. Views, checks and
reports all iterate over this table; nothing else lists cells.
"""
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parent.parent
CDL_DIR = ROOT / "cdl"

STYLES = {
    "static": "static CMOS mirror gate",
    "dyn_n": "CMOS dynamic N cell: precharged high, NMOS network evaluates",
    "dyn_p": "CMOS dynamic P cell: predischarged low, PMOS network evaluates",
    "bi_n": "BiCMOS dynamic N cell: npn13G2 precharge and pull-down",
    "bi_p": "BiCMOS dynamic P cell: npn13G2 predischarge and pull-up",
    "clock": "precharge clock buffer",
    "slice": "4-bit Manchester carry slice",
}
DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13G2"}
SUPPLIES = ("VDD", "VSS")


class CellTableError(ValueError):
    def __init__(self, cell, msg):
        super().__init__(f"cell {cell}: {msg}")


@dataclass(frozen=True)
class Cell:
    name: str
    style: str
    function: str                 # Liberty syntax, of the inputs
    inputs: tuple
    outputs: tuple
    drive: int = 1
    clock: str = ""               # clock pin of dynamic cells
    kit_peer: str = ""            # nearest sg13g2_stdcell cell for comparison
    planned: str = ""             # non-empty: not built yet, and why
    note: str = ""
    stages: tuple = ()            # slices: the stage cells, carry in to carry out
    footless: tuple = ()          # dynamic inputs without a clocked foot (head): each must be
                                  # driven straight by a dynamic cell of the opposite type

    @property
    def built(self):
        return not self.planned

    @property
    def pins(self):
        return tuple(self.inputs) + ((self.clock,) if self.clock else ()) + tuple(self.outputs) + SUPPLIES

    @property
    def cdl(self) -> Path:
        return CDL_DIR / f"{self.name}.cdl"


_ISSUE = {4: "CMOS dynamic cells land with issue #4", 7: "BiCMOS cells land with issue #7"}
_X8 = ("drawn (kit DRC 0, kit LVS match: python -m ubmanch.build NAME), not built: Liberty, droop/hold "
       "checks and a place in the block are still to come; extracted 16-bit chain 84.5 ps/bit typ "
       "(reports/dyn_speed.md), short of the 50 ps/bit target")
TABLE = [
    Cell("ubm_aoi21_x1", "static", "!((A1&A2)|B1)", ("A1", "A2", "B1"), ("Y",), 1, kit_peer="sg13g2_a21oi_1"),
    Cell("ubm_aoi21_x2", "static", "!((A1&A2)|B1)", ("A1", "A2", "B1"), ("Y",), 2, kit_peer="sg13g2_a21oi_2"),
    Cell("ubm_oai21_x1", "static", "!((A1|A2)&B1)", ("A1", "A2", "B1"), ("Y",), 1, kit_peer="sg13g2_o21ai_1"),
    Cell("ubm_oai21_x2", "static", "!((A1|A2)&B1)", ("A1", "A2", "B1"), ("Y",), 2, kit_peer="sg13g2_o21ai_1"),
    Cell("ubm_dn_aoi21_x1", "dyn_n", "!((A1&A2)|B1)", ("A1", "A2", "B1"), ("Y",), 1, "CLK", "sg13g2_a21oi_1"),
    Cell("ubm_dn_aoi21f_x8", "dyn_n", "!((A1&A2)|B1)", ("A1", "A2", "B1"), ("Y",), 8, "CLK", "sg13g2_a21oi_2",
         _X8, note="footless carry branch: A2 must come from a P cell (low during precharge)", footless=("A2",)),
    Cell("ubm_dn_nand4_x1", "dyn_n", "!(A&B&C&D)", ("A", "B", "C", "D"), ("Y",), 1, "CLK", "sg13g2_nand4_1"),
    Cell("ubm_dn_nand6_x1", "dyn_n", "!(A&B&C&D&E&F)", tuple("ABCDEF"), ("Y",), 1, "CLK", "sg13g2_nand4_1"),
    Cell("ubm_dn_nand8_x1", "dyn_n", "!(A&B&C&D&E&F&G&H)", tuple("ABCDEFGH"), ("Y",), 1, "CLK", "sg13g2_nand4_1"),
    Cell("ubm_dp_oai21_x1", "dyn_p", "!((A1|A2)&B1)", ("A1", "A2", "B1"), ("Y",), 1, "CLKB", "sg13g2_o21ai_1"),
    Cell("ubm_dp_oai21f_x8", "dyn_p", "!((A1|A2)&B1)", ("A1", "A2", "B1"), ("Y",), 8, "CLKB", "sg13g2_o21ai_1",
         _X8, note="headless carry branch: A2 must come from an N cell (high during predischarge)", footless=("A2",)),
    Cell("ubm_dp_nor4_x1", "dyn_p", "!(A|B|C|D)", ("A", "B", "C", "D"), ("Y",), 1, "CLKB", "sg13g2_nor4_1"),
    Cell("ubm_dp_nor6_x1", "dyn_p", "!(A|B|C|D|E|F)", tuple("ABCDEF"), ("Y",), 1, "CLKB", "sg13g2_nor4_1"),
    Cell("ubm_dp_nor8_x1", "dyn_p", "!(A|B|C|D|E|F|G|H)", tuple("ABCDEFGH"), ("Y",), 1, "CLKB", "sg13g2_nor4_1"),
    Cell("ubm_bn_aoi21_x1", "bi_n", "!((A1&A2)|B1)", ("A1", "A2", "B1"), ("Y",), 1, "CLK", "sg13g2_a21oi_1"),
    Cell("ubm_bp_oai21_x1", "bi_p", "!((A1|A2)&B1)", ("A1", "A2", "B1"), ("Y",), 1, "CLKB", "sg13g2_o21ai_1"),
    Cell("ubm_bn_nand8_x1", "bi_n", "!(A&B&C&D&E&F&G&H)", tuple("ABCDEFGH"), ("Y",), 1, "CLK", "sg13g2_nand4_1"),
    Cell("ubm_bp_nor8_x1", "bi_p", "!(A|B|C|D|E|F|G|H)", tuple("ABCDEFGH"), ("Y",), 1, "CLKB", "sg13g2_nor4_1"),
    Cell("ubm_pckbuf_x1", "clock", "CK", ("CK",), ("CLK", "CLKB"), 1, kit_peer="sg13g2_buf_1"),
    # slices: stage i takes A1=P<i>, A2=carry in, B1=G<i>; odd stages (oai21) take
    # active-low P/G, so CI and CO are both true polarity and slices chain
    Cell("ubm_carry4_st", "slice", "", ("G0", "P0", "G1", "P1", "G2", "P2", "G3", "P3", "CI"), ("CO",), 1,
         note="G1, P1, G3, P3 active low",
         stages=("ubm_aoi21_x1", "ubm_oai21_x1", "ubm_aoi21_x1", "ubm_oai21_x1")),
    Cell("ubm_carry4_dyn", "slice", "", ("G0", "P0", "G1", "P1", "G2", "P2", "G3", "P3", "CI", "CLKB"), ("CO",), 1,
         "CLK", note="G1, P1, G3, P3 active low; N, P, N, P stages",
         stages=("ubm_dn_aoi21_x1", "ubm_dp_oai21_x1", "ubm_dn_aoi21_x1", "ubm_dp_oai21_x1")),
    Cell("ubm_carry4_bi", "slice", "", ("G0", "P0", "G1", "P1", "G2", "P2", "G3", "P3", "CI", "CLKB"), ("CO",), 1,
         "CLK", note="G1, P1, G3, P3 active low; BiCMOS N, P, N, P stages",
         stages=("ubm_bn_aoi21_x1", "ubm_bp_oai21_x1", "ubm_bn_aoi21_x1", "ubm_bp_oai21_x1")),
]


def logic_function(cell: Cell) -> str:
    """The Boolean function of the output: the table's, or for a slice the stages' functions
    composed along the carry (stage i: A1 = P<i>, A2 = carry in, B1 = G<i>)."""
    if cell.style != "slice":
        return cell.function
    carry = "CI"
    for i, st in enumerate(cell.stages):
        f = get(st).function
        sub = {"A1": f"P{i}", "A2": f"({carry})", "B1": f"G{i}"}
        carry = re.sub(r"\b(A1|A2|B1)\b", lambda m: sub[m.group(1)], f)
    return carry


def read_cdl(path: Path):
    """(ports, devices) of the one .SUBCKT in a hand-written CDL file."""
    lines, cur = [], ""
    for raw in path.read_text().splitlines():
        s = raw.split("$")[0].rstrip()
        if not s.strip() or s.lstrip().startswith("*"):
            continue
        if s.lstrip().startswith("+"):
            cur += " " + s.lstrip()[1:]
        else:
            if cur:
                lines.append(cur)
            cur = s.strip()
    if cur:
        lines.append(cur)
    ports, devices = None, []
    for l in lines:
        f = l.split()
        if f[0].upper() == ".SUBCKT":
            ports = f[2:]
        elif f[0][0].upper() in "MXQ":
            params = dict(p.split("=", 1) for p in f if "=" in p)
            nodes = [p for p in f[1:] if "=" not in p]
            devices.append((f[0], nodes[:-1], nodes[-1], params))
    return ports, devices


def _um(v: str) -> float:
    m = re.fullmatch(r"([0-9.eE+-]+)([unp]?)", v.strip().lower())
    if not m:
        raise ValueError(v)
    return float(m.group(1)) * {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6}[m.group(2)]


def validate(cell: Cell, grid_um: float = None):
    """Stop with one clear message if the entry or its CDL is malformed (device sizes on the
    kit's manufacturing grid)."""
    grid_um = grid_um or kit.dbu_grid()
    if cell.style not in STYLES:
        raise CellTableError(cell.name, f"unknown style {cell.style!r} (known: {', '.join(STYLES)})")
    if not re.fullmatch(r"ubm_[a-z0-9_]+", cell.name):
        raise CellTableError(cell.name, "cell names are ubm_<function>[_x<drive>]")
    if cell.style.startswith(("dyn", "bi")) and not cell.clock:
        raise CellTableError(cell.name, "a dynamic cell needs a clock pin")
    if cell.footless and (cell.style not in ("dyn_n", "dyn_p", "bi_n", "bi_p")
                          or not set(cell.footless) <= set(cell.inputs)):
        raise CellTableError(cell.name, f"footless input(s) {cell.footless} must be data inputs of a dynamic cell")
    if not cell.built:
        return
    if not cell.cdl.exists():
        raise CellTableError(cell.name, f"hand CDL missing: {cell.cdl}")
    ports, devices = read_cdl(cell.cdl)
    if ports is None:
        raise CellTableError(cell.name, f"{cell.cdl.name} has no .SUBCKT line")
    missing = [p for p in cell.pins if p not in ports]
    if missing:
        raise CellTableError(cell.name, f"pin(s) {', '.join(missing)} missing from the CDL .SUBCKT")
    extra = [p for p in ports if p not in cell.pins]
    if extra:
        raise CellTableError(cell.name, f"CDL port(s) {', '.join(extra)} are not in the cell table")
    if not devices:
        raise CellTableError(cell.name, "CDL has no devices")
    for name, nodes, model, params in devices:
        if model not in DEVICES:
            raise CellTableError(cell.name, f"device {name}: unknown model {model!r} (known: {', '.join(sorted(DEVICES))})")
        if model.startswith("sg13_lv"):
            for key in ("W", "L"):
                val = next((v for k, v in params.items() if k.upper() == key), None)
                if val is None:
                    raise CellTableError(cell.name, f"device {name}: no {key}")
                try:
                    um = _um(val)
                except ValueError:
                    raise CellTableError(cell.name, f"device {name}: {key}={val} is not a length") from None
                steps = um / grid_um
                if um <= 0 or abs(steps - round(steps)) > 1e-6:
                    raise CellTableError(cell.name, f"device {name}: {key}={val} is off the {grid_um} um grid")


# Views that cannot yet serve every built style, and why (printed, never silent).
VIEW_PENDING = {
}


def cells(built_only=True, view=None):
    """Table entries, validated; with `view`, only those that view can make today."""
    for c in TABLE:
        validate(c)
    out = [c for c in TABLE if c.built or not built_only]
    if view in VIEW_PENDING:
        styles, _ = VIEW_PENDING[view]
        out = [c for c in out if view_style(c) not in styles]
    return out


def pending(view):
    """[(cell, reason)] built cells a view leaves out for now."""
    if view not in VIEW_PENDING:
        return []
    styles, why = VIEW_PENDING[view]
    return [(c.name, why) for c in cells() if view_style(c) in styles]


def view_style(c):
    """The style a view sees: a slice with a clock is a dynamic slice."""
    return "slice_dyn" if c.style == "slice" and c.clock else c.style


def is_static(c):
    """Combinational (no clock): a static cell or a static slice, characterised as such."""
    return view_style(c) in ("static", "slice")


def get(name: str) -> Cell:
    for c in TABLE:
        if c.name == name:
            return c
    raise CellTableError(name, "not in the cell table")


def plan(cell: Cell):
    """The layout plan (ubmanch.plans.<style module>.<cell name>)."""
    import importlib
    mod = {"static": "static", "dyn_n": "dynamic", "dyn_p": "dynamic", "clock": "dynamic",
           "bi_n": "bicmos", "bi_p": "bicmos", "slice": "slices"}[cell.style]
    try:
        m = importlib.import_module(f"ubmanch.plans.{mod}")
        fn = getattr(m, cell.name)
    except (ImportError, AttributeError):
        raise CellTableError(cell.name, f"no layout plan ubmanch/plans/{mod}.py:{cell.name}") from None
    return fn()
