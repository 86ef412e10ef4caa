"""The one spec, spec/ubmanch.toml, read by code.

Corners, Liberty conventions, the block's SDC and limits, the stated electrical figures and
the tolerances live there and nowhere else; modules take them from here. `load(path)` reads
another copy (the tests plant mismatches in one).
"""
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PATH = ROOT / "spec" / "ubmanch.toml"


class SpecError(ValueError):
    pass


def load(path=PATH) -> dict:
    try:
        with open(path, "rb") as fh:
            s = tomllib.load(fh)
    except FileNotFoundError:
        raise SpecError(f"spec: {path} not found") from None
    except tomllib.TOMLDecodeError as e:
        raise SpecError(f"spec: {path}: {e}") from None
    for name in ("corners", "library", "liberty", "sdc", "block", "electrical", "tolerance"):
        if name not in s:
            raise SpecError(f"spec: {path} has no [{name}] table")
    for c in s["library"]["shipped"]:
        if c not in s["corners"]:
            raise SpecError(f"spec: shipped corner {c!r} is not in [corners]")
    return s


SPEC = load()


@dataclass(frozen=True)
class Corner:
    name: str
    lib: str          # section of cornerMOSlv.lib
    vdd: float
    temp: float
    hbt: str = ""     # section of cornerHBT.lib, for netlists with an npn13G2
    rc: str = ""      # the kit OpenRCX rules this corner pairs with (min / nom / max)
    kit_lib: str = ""  # the kit stdcell Liberty of this corner (path under ihp-sg13g2/)


def corners(s=None) -> dict:
    s = s or SPEC
    return {n: Corner(n, c["mos"], float(c["vdd"]), float(c["temp"]), c["hbt"], c["rc"], c["kit_lib"])
            for n, c in s["corners"].items()}


def shipped(s=None) -> tuple:
    return tuple((s or SPEC)["library"]["shipped"])


def conventions(s=None) -> dict:
    """The Liberty conventions in the form the characterisers use (fractions, index lists)."""
    L = (s or SPEC)["liberty"]
    return dict(index_1=list(L["index_1"]), index_2=list(L["index_2"]),
                delay_in=L["input_threshold_pct"] / 100, delay_out=L["output_threshold_pct"] / 100,
                slew_lo=L["slew_lower_threshold_pct"] / 100, slew_hi=L["slew_upper_threshold_pct"] / 100,
                slew_derate=float(L["slew_derate_from_library"]), peer=L["peer"])


def electrical(key, s=None):
    return (s or SPEC)["electrical"][key]


def tolerance(key, s=None) -> float:
    return float((s or SPEC)["tolerance"][key])


def t90(s=None) -> dict:
    """{cell: {corner: {kind: ns}}} stated times to 90 % of the BiCMOS swing."""
    return {c: {k: dict(v) for k, v in per.items()} for c, per in (s or SPEC)["electrical"]["t90"].items()}


def kit_lib(corner=None, s=None) -> str:
    """The kit stdcell Liberty (path under ihp-sg13g2/) of a corner; by default the one the
    Liberty conventions come from."""
    s = s or SPEC
    return s["corners"][corner or s["liberty"]["conventions_corner"]]["kit_lib"]


def rcx_rules(corner, s=None) -> str:
    """The kit path (under ihp-sg13g2/) of a corner's OpenRCX rules."""
    s = s or SPEC
    return s["library"]["rcx_rules"].format(rc=s["corners"][corner]["rc"])


def within(got, ref, tol) -> bool:
    """The re-simulation gate: |got - ref| <= tol * |ref|."""
    return abs(got - ref) <= tol * abs(ref)
