"""The block's wire RC per corner (issue #11): spec [block] wire_rc names, per corner, the ORFS
platform file whose set_layer_rc / set_wire_rc values the flow applies (estimate_parasitics
-global_routing). block/flow.tcl writes what it has in force per corner (wire_rc.txt, read from
OpenROAD's estimator at full precision); here that is compared with the named file, parsed.

  setrc(path)              {('layer', Metal2): (r, c), ('via', Via1): (r,), ('wire', signal): (r, c), ...}
  report(text)             {corner: the same} of the flow's wire_rc.txt
  mismatches(rep, spec)    [] when every corner the spec lists has exactly its file's values

Units as in setRC.tcl (OpenROAD user units from the kit Liberty): kohm/um, pF/um, via kohm.
"""
import os
import re
from pathlib import Path

from . import spec as specmod

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
UNITS = ("kohm", "pF", "um")
REL = 1e-6           # the estimator keeps float values and converts units: agreement to 6 digits


def path(name) -> Path:
    """A wire_rc name: a file of ORFS's platforms/ihp-sg13g2/, or an absolute path."""
    p = Path(name)
    return p if p.is_absolute() else FLOW_HOME / "platforms" / PLATFORM / p


def setrc(p) -> dict:
    """The values a setRC.tcl sets, keyed (kind, name): layer (r, c), via (r,), wire signal/clock (r, c)."""
    out = {}
    for line in Path(p).read_text().splitlines():
        line = line.split("#")[0].strip()
        if not line:
            continue
        f = line.split()
        opts = dict(zip(f[1::2], f[2::2]))
        if f[0] == "set_layer_rc" and "-layer" in opts:
            out[("layer", opts["-layer"])] = (float(opts["-resistance"]), float(opts["-capacitance"]))
        elif f[0] == "set_layer_rc" and "-via" in opts:
            out[("via", opts["-via"])] = (float(opts["-resistance"]),)
        elif f[0] == "set_wire_rc":
            kind = "signal" if "-signal" in f else "clock" if "-clock" in f else None
            if kind is None:
                raise ValueError(f"{p}: set_wire_rc without -signal or -clock: {line}")
            rest = [x for x in f[1:] if x not in ("-signal", "-clock")]
            o = dict(zip(rest[::2], rest[1::2]))
            out[("wire", kind)] = (float(o["-resistance"]), float(o["-capacitance"]))
        else:
            raise ValueError(f"{p}: a line this parser does not know: {line}")
    return out


def report(text) -> dict:
    """{corner: {(kind, name): values}, '_units': (r, c, distance)} of the flow's wire_rc.txt
    (lines 'units R C D' and '<corner> layer|via|wire <name> <values...>')."""
    out = {}
    for line in text.splitlines():
        f = line.split()
        if not f:
            continue
        if f[0] == "units":
            out["_units"] = tuple(f[1:])
        else:
            out.setdefault(f[0], {})[(f[1], f[2])] = tuple(float(x) for x in f[3:])
    return out


def _close(a, b):
    return abs(a - b) <= REL * max(abs(a), abs(b))


def mismatches(rep, s=None) -> list:
    """[] when, for every corner of spec [block] wire_rc, the flow's values are those of the file
    the spec names: each layer, via and wire value of the file equal, and nothing else in force
    (a layer or via the file does not set must read 0)."""
    bad = []
    if rep.get("_units") != UNITS:
        bad.append(f"wire RC units {rep.get('_units')}, setRC.tcl's are {UNITS}")
    for corner, name in (s or specmod.SPEC)["block"]["wire_rc"].items():
        f = path(name)
        if not f.is_file():
            bad.append(f"{corner}: spec names {name}, no such file ({f})")
            continue
        want = setrc(f)
        got = rep.get(corner)
        if got is None:
            bad.append(f"{corner}: the flow reported no wire RC for this corner")
            continue
        for key, vals in sorted(want.items()):
            g = got.get(key)
            if g is None or len(g) != len(vals) or not all(_close(a, b) for a, b in zip(g, vals)):
                bad.append(f"{corner} {key[0]} {key[1]}: in force {g}, {name} {vals}")
        for key, g in sorted(got.items()):
            if key not in want and any(g):
                bad.append(f"{corner} {key[0]} {key[1]}: in force {g}, {name} sets nothing")
    return bad
