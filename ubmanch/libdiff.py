"""Two Liberty files of the same cells compared entry by entry (the engine-equality check).

    python -m ubmanch.libdiff OLD.lib NEW.lib [cell ...]

Every table value, pin capacitance and leakage value of every cell is paired by its place
(cell, pin, related pin, group, table, point) and compared with the tolerance of its kind:
delays and transitions 1 % of the old value, setup/constraint values the old bisection's
resolution (SETUP_ABS_NS), internal energies and capacitances 2 %. An internal energy is a
small difference of large supply integrals and can be ~0 (a falling output's), so it is taken
relative to the larger |energy| of the arc's two edges at that point (the step check's
convention, char/stepcheck.py).
"""
import sys
from pathlib import Path

from .liberty import parse

TOL = dict(delay=0.01, transition=0.01, energy=0.02, cap=0.02, leakage=0.02)
# the old engine bisected setup 11 times from an 8 ns bracket: a resolution of 8 / 2**11 ns
SETUP_ABS_NS = 8.0 / 2 ** 11
KIND = {"cell_rise": "delay", "cell_fall": "delay", "rise_transition": "transition",
        "fall_transition": "transition", "rise_power": "energy", "fall_power": "energy",
        "rise_constraint": "setup", "fall_constraint": "setup"}


def _tables(g, path, out):
    """{path: [values]} of every table under group g (timing, internal_power, power groups)."""
    for sub in g.groups:
        if sub.kind in KIND and sub.cattr("values") is not None:
            vals = [float(x) for row in sub.cattr("values") for x in row.split(",")]
            out[path + (sub.kind,)] = vals
        elif sub.kind in ("timing", "internal_power"):
            key = (sub.kind, sub.attrs.get("related_pin", "").strip('"'), sub.attrs.get("timing_type", ""),
                   sub.attrs.get("when", "").strip('"'))
            _tables(sub, path + key, out)


def entries(text, cells=None):
    """{(cell, ...path): (kind, [values])} of a Liberty text."""
    lib = parse(text)
    out = {}
    for c in lib.groups_of("cell"):
        if cells and c.name not in cells:
            continue
        for lk in c.groups_of("leakage_power"):
            out[(c.name, "leakage", lk.attrs.get("when", "").strip('"'))] = ("leakage", [float(lk.attrs["value"])])
        if "cell_leakage_power" in c.attrs:
            out[(c.name, "cell_leakage_power")] = ("leakage", [float(c.attrs["cell_leakage_power"])])
        for p in c.groups_of("pin"):
            for a in ("capacitance", "rise_capacitance", "fall_capacitance"):
                if a in p.attrs:
                    out[(c.name, p.name, a)] = ("cap", [float(p.attrs[a])])
            tabs = {}
            _tables(p, (c.name, p.name), tabs)
            for k, v in tabs.items():
                out[k] = (KIND[k[-1]], v)
    return out


def edge_scale(entries_, key, k):
    """The larger |energy| of the arc's two edges (rise_power, fall_power of the same group) at point k."""
    sib = [key[:-1] + (t,) for t in ("rise_power", "fall_power")]
    return max(abs(entries_[s][1][k]) for s in sib if s in entries_ and len(entries_[s][1]) > k)


def mismatches(old_text, new_text, cells=None, skip=()):
    """[(entry, kind, old, new, what)] past their tolerance; `skip`: predicates on the entry key
    (the entries another issue corrects, named by the caller)."""
    old, new = entries(old_text, cells), entries(new_text, cells)
    bad = []
    for key in sorted(set(old) | set(new), key=str):
        if any(f(key) for f in skip):
            continue
        if key not in old or key not in new:
            bad.append((key, "", None, None, "only in " + ("new" if key in new else "old")))
            continue
        kind, a = old[key]
        _, b = new[key]
        if len(a) != len(b):
            bad.append((key, kind, len(a), len(b), "table size"))
            continue
        for k, (x, y) in enumerate(zip(a, b)):
            if kind == "setup":
                ok = abs(x - y) <= SETUP_ABS_NS
            elif kind == "energy":
                ok = abs(x - y) <= TOL[kind] * edge_scale(old, key, k)
            else:
                ok = abs(x - y) <= TOL[kind] * abs(x)
            if not ok:
                bad.append((key, kind, x, y, f"point {k}"))
    return bad


def corrected_by_14(key):
    """The entries issue #14 (Liberty truth) corrects, excepted from the engine equality by name:
    the NORA data arcs' internal energy (internal_power of an output related to a data pin of a
    clocked cell) and the BiCMOS cells' leakage."""
    from . import cells as table
    c = table.get(key[0])
    if key[1] in ("leakage", "cell_leakage_power"):
        return c.style in ("bi_n", "bi_p") or c.name == "ubm_carry4_bi"
    return (bool(c.clock) and len(key) > 3 and key[2] == "internal_power" and key[1] in c.outputs
            and key[3] not in ("CLK", "CLKB", ""))


def engine_misses(root):
    """The mismatches of the views against the old engine's Liberty (tests/fixtures), both corners,
    beyond what #14 corrects."""
    fx = root / "tests" / "fixtures" / "liberty_before_engine"
    out = []
    for corner in ("typ", "slow"):
        out += [(corner,) + m for m in mismatches((fx / f"ubmanch_{corner}.lib").read_text(),
                                                  (root / "views" / f"ubmanch_{corner}.lib").read_text(),
                                                  skip=(corrected_by_14,))]
    return out


def main(argv):
    old, new, cells = Path(argv[0]).read_text(), Path(argv[1]).read_text(), set(argv[2:]) or None
    bad = mismatches(old, new, cells)
    for key, kind, x, y, what in bad:
        rel = f"{(y - x) / x * 100:+.2f} %" if isinstance(x, float) and x else ""
        print(f"{' / '.join(key)}: {kind} {what}: {x} -> {y} {rel}")
    print(f"[libdiff] {len(bad)} entries past their tolerance")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
