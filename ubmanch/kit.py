"""The process kit, read by code: layers, rule values, site and track pitches.

Nothing here is typed from the design manual; every number comes from a kit file.
"""
import json
import os
import re
from functools import lru_cache
from pathlib import Path


class KitError(RuntimeError):
    """A kit file is missing or does not say what we need."""


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir() -> Path:
    d = pdk_root() / "ihp-sg13g2"
    if not d.is_dir():
        raise KitError(f"kit not found: {d} (set PDK_ROOT to the folder holding ihp-sg13g2)")
    return d


def kit_file(rel: str) -> Path:
    p = kit_dir() / rel
    if not p.exists():
        raise KitError(f"kit file missing: {p}")
    return p


LYP = "libs.tech/klayout/tech/sg13g2.lyp"
RULES_JSON = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"
CELL_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
TRACKS = "libs.tech/librelane/sg13g2_stdcell/tracks.info"
STD_GDS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
STD_CDL = "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"
RUN_DRC = "libs.tech/klayout/tech/drc/run_drc.py"
DRC_DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_maximal.drc"
RUN_LVS = "libs.tech/klayout/tech/lvs/run_lvs.py"


@lru_cache(None)
def layers() -> dict:
    """'Activ.drawing' -> (1, 0), from the kit's layer properties file."""
    text = kit_file(LYP).read_text()
    out = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>([^<]*)</name>", block)
        src = re.search(r"<source>(\d+)/(\d+)[^<]*</source>", block)
        if name and src:
            out.setdefault(name.group(1), (int(src.group(1)), int(src.group(2))))
    if "Activ.drawing" not in out:
        raise KitError(f"{LYP}: no Activ.drawing layer found")
    return out


def layer(name: str) -> tuple:
    """layer('Metal1') -> drawing purpose; layer('Metal1.pin') -> that purpose."""
    key = name if "." in name else name + ".drawing"
    try:
        return layers()[key]
    except KeyError:
        raise KitError(f"layer {key!r} is not in the kit's {LYP}") from None


@lru_cache(None)
def rules() -> dict:
    data = json.loads(kit_file(RULES_JSON).read_text())
    return data["drc_rules"]


def rule(name: str) -> float:
    try:
        return float(rules()[name])
    except KeyError:
        raise KitError(f"rule {name!r} is not in the kit's {RULES_JSON}") from None


@lru_cache(None)
def core_site() -> tuple:
    """(width, height) of the kit's CoreSite, from its cell LEF."""
    text = kit_file(CELL_LEF).read_text()
    m = re.search(r"SITE\s+CoreSite.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not m:
        raise KitError(f"{CELL_LEF}: SITE CoreSite has no SIZE")
    return float(m.group(1)), float(m.group(2))


@lru_cache(None)
def tracks() -> dict:
    """{('Metal1','Y'): (offset, pitch), ...} from the kit's tracks.info."""
    out = {}
    for line in kit_file(TRACKS).read_text().splitlines():
        f = line.split()
        if len(f) == 4:
            out[(f[0], f[1])] = (float(f[2]), float(f[3]))
    return out


@lru_cache(None)
def dbu_grid() -> float:
    return rule("grid")


def deck_rule(name: str) -> float:
    """A value the DRC deck writes into the check itself rather than the rules json
    (e.g. npnG2.d.NWell): the last `N.um` of the check whose output is `name`."""
    text = kit_file(DRC_DECK).read_text()
    m = re.search(r"([0-9.]+)\.um[^\n]*\)\s*\n\s*end\.\(\)\.output\(\"" + re.escape(name) + r"\"", text)
    if not m:
        raise KitError(f"check {name!r} with a um value not found in the kit's {DRC_DECK}")
    return float(m.group(1))


HBT_MODELS = "libs.tech/ngspice/models/sg13g2_hbt_mod.lib"


@lru_cache(None)
def hbt_limits(device: str = "npn13G2", path: str = "") -> dict:
    """The safe-operating limits (vbe_max, vbc_max, vce_max, V) that the kit's VBIC model card
    of `device` declares: the `.model` inside `.subckt <device> ` of the HBT model file."""
    f = Path(path) if path else kit_file(HBT_MODELS)
    text = f.read_text(encoding="latin-1")      # the kit's header comments are not UTF-8
    m = re.search(r"^\.subckt\s+" + re.escape(device) + r"\s.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise KitError(f"{device}: no .subckt in {f}")
    got = {k.lower(): float(v) for k, v in re.findall(r"^\+\s*(v(?:be|bc|ce)_max)\s*=\s*'?([0-9.eE+-]+)",
                                                         m.group(0), re.M | re.I)}
    need = {"vbe_max", "vbc_max", "vce_max"}
    if set(got) != need:
        raise KitError(f"{device}: model limits {sorted(need - set(got))} not found in {f}")
    return got
