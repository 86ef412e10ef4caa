"""Integer-nanometre helpers: all layout arithmetic is done on the dbu grid (1 nm)."""
from . import kit

DBU = 0.001  # um per database unit, as the kit's GDS


def nm(um: float) -> int:
    return int(round(um / DBU))


def rule(name: str) -> int:
    """A kit rule value in nm."""
    return nm(kit.rule(name))


def area_rule(name: str) -> int:
    """A kit area rule (um^2 in the json) in nm^2."""
    return int(round(kit.rule(name) / DBU ** 2))


def grid() -> int:
    """The kit's manufacturing grid in nm."""
    return nm(kit.dbu_grid())


def snap(v: int, grid: int = None) -> int:
    g = grid or nm(kit.dbu_grid())
    return int(round(v / g)) * g
