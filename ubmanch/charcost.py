"""What characterisation costs, cell by cell: reports/char_cost.md from the engine's own accounting.

    python -m ubmanch.charcost STATS.json [STATS.json ...]

Each job of the engine (char/run.py) returns the CPU seconds of its worker and the ngspice runs
it waited for, and the points it ran (transient, DC and operating points, re-runs included);
`liberty.main` writes them to build/char/liberty_stats.json. The old engine's figures (before
issue #12) are the ones measured on this machine then, quoted with where they come from.
"""
import json
import sys

from .cells import ROOT

REPORT = ROOT / "reports" / "char_cost.md"
# the old engine (characterize.py + dynchar.py), measured on this machine: (CPU-s, how)
BEFORE_GROUPS = [
    ("CMOS dynamic cells (8), typ + slow", 10064, "README of 17 Dec 2026, each part measured on its own"),
    ("ubm_carry4_dyn, typ + slow", 6414, "same"),
    ("ubm_bn_aoi21_x1, ubm_bp_oai21_x1, typ + slow", 3900, "same"),
    ("ubm_bn_nand8_x1, ubm_bp_nor8_x1, typ + slow", 14576, "same"),
    ("ubm_carry4_bi, typ + slow", 33247, "same"),
]
GROUPS = {
    "CMOS dynamic cells (8), typ + slow": ("ubm_dn_aoi21_x1", "ubm_dn_nand4_x1", "ubm_dn_nand6_x1", "ubm_dn_nand8_x1",
                                           "ubm_dp_oai21_x1", "ubm_dp_nor4_x1", "ubm_dp_nor6_x1", "ubm_dp_nor8_x1"),
    "ubm_carry4_dyn, typ + slow": ("ubm_carry4_dyn",),
    "ubm_bn_aoi21_x1, ubm_bp_oai21_x1, typ + slow": ("ubm_bn_aoi21_x1", "ubm_bp_oai21_x1"),
    "ubm_bn_nand8_x1, ubm_bp_nor8_x1, typ + slow": ("ubm_bn_nand8_x1", "ubm_bp_nor8_x1"),
    "ubm_carry4_bi, typ + slow": ("ubm_carry4_bi",),
}


def merged(paths):
    """{(cell, corner): cost} over several stats files; the noise margins of every run summed."""
    out = {}
    for p in paths:
        for k, c in json.loads(open(p).read())["per_cell"].items():
            cell, corner = k.split("|")
            got = out.setdefault((cell, corner), dict(points=0, cpu_s=0.0, jobs=0))
            for f in ("points", "cpu_s", "jobs"):
                got[f] += c[f]
    return out


def write(cost, before_cells=None, pinned=None, path=REPORT):
    """before_cells: {(cell, corner): (CPU-s, points, how)} of the old engine measured per cell;
    pinned: [(what, CPU-s, wall s, how)] measured pinned to two cores."""
    before_cells = before_cells or {}
    total = sum(c["cpu_s"] for c in cost.values())
    L = ["# Characterisation cost", "",
         "Written by `python -m ubmanch.charcost` from the engine's own accounting (ubmanch/char/run.py: the CPU "
         "seconds of each job's worker and of the ngspice sessions it ran, and the points it ran, re-runs "
         "included). 'noise margins' is the NORA receivers' threshold sweep each run makes once.", "",
         f"Whole library, typ + slow: **{total:.0f} CPU-s = {total / 3600:.2f} CPU-hours** "
         f"({sum(c['points'] for c in cost.values())} points).", "",
         "| cell | corner | CPU-s now | points now | CPU-s before | points before |", "|---|---|---|---|---|---|"]
    for (cell, corner), c in sorted(cost.items()):
        b = before_cells.get((cell, corner))
        L.append(f"| {cell} | {corner} | {c['cpu_s']:.1f} | {c['points']} | "
                 f"{f'{b[0]:.1f}' if b else '-'} | {b[1] if b else '-'} |")
    L += ["", "## Against the old engine's measured groups", "",
          "| group | CPU-s before | CPU-s now | ratio | before measured |", "|---|---|---|---|---|"]
    for g, before, how in BEFORE_GROUPS:
        now = sum(c["cpu_s"] for (cell, _), c in cost.items() if cell in GROUPS[g])
        L.append(f"| {g} | {before} | {now:.0f} | {before / now:.1f}x | {how} |")
    if before_cells:
        L += ["", "Per-cell 'before' figures: " + "; ".join(sorted({b[2] for b in before_cells.values()}))]
    if pinned:
        L += ["", "## Pinned to two cores", "", "| run | CPU-s | wall s | how |", "|---|---|---|---|"]
        L += [f"| {w} | {cpu:.1f} | {wall:.0f} | {how} |" for w, cpu, wall, how in pinned]
    path.write_text("\n".join(L) + "\n")
    return path


if __name__ == "__main__":
    print(f"[charcost] wrote {write(merged(sys.argv[1:]))}")
