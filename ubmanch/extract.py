"""Parasitic extraction with Magic: devices, C (cthresh 0) and R (extresist).

    extract(gds, cell, pins, name=None) -> build/extract/<name>.spice

The subckt is renamed to `name` (kit cells: kit_<cell>, so it cannot clash
with the kit's own spice) and its ports are put in the order of `pins`
(Magic orders them by its own rules).  Kit cells are read from the kit GDS,
which is only read, never written. A cell holding kit npn13G2 PCells is extracted
flat, its HBTs as the kit's `npn13G2 c b e bn Nx=` subcircuit (extract_hbt.py says why).
"""
import contextlib
import fcntl
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import extract_hbt, kit
from .extract_hbt import ExtractError  # defined there so that extract_hbt needs no import of extract
from .cells import ROOT

OUT = ROOT / "build" / "extract"
MAGICRC = "libs.tech/magic/ihp-sg13g2.magicrc"

TCL = """\
gds read {gds}
{prep}load {cell}
select top cell
extract path ./ext
extract do resistance
extract all
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -p ./ext -o {out}
quit -noprompt
"""


def env():
    e = dict(os.environ)
    e["PDK"] = "ihp-sg13g2"            # the machine says sky130A
    e.setdefault("PDK_ROOT", str(kit.pdk_root()))
    return e


def _lines(text):
    """Spice lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        if raw.startswith("+") and out:
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw.rstrip())
    return out


def normalise(text, cell, name, pins, hbts=0):
    """Rename the subckt `cell` to `name`, ports in the order `pins`; with `hbts` kit npn13G2
    PCells in the layout, their lines put in the kit's subcircuit form (extract_hbt)."""
    lines = _lines(text)
    head = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    if len(head) != 1:
        raise ExtractError(cell, f"expected one .subckt in Magic's netlist, found {len(head)}")
    f = lines[head[0]].split()
    ports = f[2:]
    missing = [p for p in pins if p not in ports]
    extra = [p for p in ports if p not in pins]
    if missing or extra:
        raise ExtractError(cell, f"ports {ports} do not match pins {list(pins)}"
                                 f" (missing {missing}, extra {extra})")
    ndev = sum(1 for l in lines if re.match(r"[XxMmQq]\S*\s", l))
    if ndev == 0:
        raise ExtractError(cell, "Magic produced no devices")
    lines[head[0]] = f".subckt {name} " + " ".join(pins)
    if hbts:
        lines = extract_hbt.rewrite(lines, cell, hbts, pins)
    return "\n".join(_canonical(lines)) + "\n", ndev


def _canonical(lines):
    """Magic emits parasitic R and C in a run-dependent order; ngspice's sums then
    differ in the last digits. Sort them (nodes in order) and renumber, so the same
    layout always gives the same netlist, and the same Liberty bytes."""
    out, rc = [], {"R": [], "C": []}
    end = next((i for i, l in enumerate(lines) if l.lower().startswith(".ends")), len(lines))
    for l in lines[:end]:
        f = l.split()
        if f and f[0][0].upper() in rc and len(f) >= 4:
            a, b = sorted(f[1:3])
            rc[f[0][0].upper()].append((a, b, " ".join(f[3:])))
        else:
            out.append(l)
    body = []
    for kind in ("R", "C"):
        body += [f"{kind}{k} {a} {b} {v}" for k, (a, b, v) in enumerate(sorted(rc[kind]))]
    return out + body + lines[end:]


@contextlib.contextmanager
def _lock(name, out_dir):
    """One extraction of a name at a time across processes (pytest workers share build/)."""
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    with open(Path(out_dir) / f".{name}.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        yield


def extract(gds, cell, pins, name=None, out_dir=OUT, if_missing=False):
    """Extract `cell` from `gds`; return the path of build/extract/<name>.spice. With
    if_missing, a netlist already there (or written meanwhile by another process) is kept."""
    name = name or cell
    with _lock(name, out_dir):
        out = Path(out_dir) / f"{name}.spice"
        if if_missing and out.exists():
            return out
        return _extract(gds, cell, pins, name, out_dir)


def _extract(gds, cell, pins, name, out_dir):
    gds = Path(gds).resolve()
    if not gds.exists():
        raise ExtractError(cell, f"GDS not found: {gds}")
    run = Path(out_dir) / f"run_{name}"
    shutil.rmtree(run, ignore_errors=True)
    (run / "ext").mkdir(parents=True)
    raw = run / f"{cell}_magic.spice"
    nq = extract_hbt.count(gds, cell)
    prep, top = (extract_hbt.tcl_prep(cell, pins), extract_hbt.flat_name(cell)) if nq else ("", cell)
    (run / "extract.tcl").write_text(TCL.format(gds=gds, prep=prep, cell=top, out=raw.name))
    cmd = ["magic", "-dnull", "-noconsole", "-rcfile", str(kit.kit_file(MAGICRC)), "extract.tcl"]
    try:
        p = subprocess.run(cmd, cwd=run, env=env(), capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        raise ExtractError(cell, f"Magic did not run: {e}") from None
    (run / "magic.log").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not raw.exists():
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-8:])
        raise ExtractError(cell, f"Magic exit {p.returncode}, no netlist {raw.name}; log {run/'magic.log'}:\n{tail}")
    text, ndev = normalise(raw.read_text(), cell, name, pins, nq)
    out = Path(out_dir) / f"{name}.spice"
    tmp = out.with_suffix(".spice.tmp")
    tmp.write_text(f"* {name}: {cell} from {gds.name}, Magic C+R (extresist), {ndev} devices\n" + text)
    os.replace(tmp, out)          # readers never see a half-written netlist
    return out


def kit_pins(cell):
    """Pin order of a kit cell from the kit's CDL: outputs, inputs, VDD VSS."""
    text = kit.kit_file(kit.STD_CDL).read_text()
    for l in _lines(text):
        f = l.split()
        if len(f) > 1 and f[0].upper() == ".SUBCKT" and f[1] == cell:
            return tuple(f[2:])
    raise ExtractError(cell, f"not in the kit CDL {kit.STD_CDL}")


def extract_kit(cell, out_dir=OUT):
    """A kit cell from the kit GDS -> build/extract/kit_<cell>.spice."""
    return extract(kit.kit_file(kit.STD_GDS), cell, kit_pins(cell), f"kit_{cell}", out_dir)


def extract_ours(c, out_dir=OUT, if_missing=False):
    from .build import gds_path
    return extract(gds_path(c.name), c.name, c.pins, c.name, out_dir, if_missing)


if __name__ == "__main__":
    from . import cells as table
    for n in sys.argv[1:]:
        if n.startswith("sg13g2_"):
            print(extract_kit(n))
        else:
            print(extract_ours(table.get(n)))
