"""Units shared by the engine, the extraction checks and the tests: SPICE numbers."""
import re

_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def si(v):
    """A SPICE number ('5p', '70.0n', '8.7e-13') in SI units."""
    m = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", v.strip().lower())
    return float(m.group(1)) * _SI[m.group(2)]
