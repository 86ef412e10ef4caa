"""What characterisation costs, cell by cell: reports/char_cost.md from the engine's own accounting.

    python -m ubmanch.charcost STATS.json [STATS.json ...]

Each job of the engine (char/run.py) returns the CPU seconds of its worker and the ngspice runs
it waited for, and the points it ran (transient, DC and operating points, re-runs included);
`liberty.main` writes them to build/char/liberty_stats.json. The old engine's figures (before
issue #12) are the ones measured on this machine then, quoted with where they come from; the
pinned two-core runs of a few cells, before and after, are recorded here as measured.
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
# pinned to two cores (taskset -c 6,7), /usr/bin/time user + system, typ, one cell per run, the
# noise-margin benches included for the NORA cells: {cell: (CPU-s, points as the engine printed)}
BEFORE_PINNED = {"ubm_aoi21_x1": (15.07, 162), "ubm_pckbuf_x1": (14.82, 49), "ubm_dn_aoi21_x1": (271.96, 1316),
                 "ubm_dp_oai21_x1": (245.44, 1316), "ubm_dn_nand4_x1": (274.03, 1084),
                 "ubm_bn_aoi21_x1": (725.64, 1316)}
BEFORE_HOW = "old engine at b94d82b, 17 Dec 2026 03:00-03:15 UTC, transient points only"
AFTER_PINNED = {"ubm_aoi21_x1": (13.86, 164), "ubm_pckbuf_x1": (15.00, 51), "ubm_dn_aoi21_x1": (73.74, 742),
                "ubm_dp_oai21_x1": (71.08, 713), "ubm_dn_nand4_x1": (66.72, 692), "ubm_bn_aoi21_x1": (199.97, 830)}
AFTER_HOW = ("this engine at c887c06, 17 Dec 2026 05:43-05:49 UTC beside the views' run, points of the cell "
             "(transient, DC and operating points, re-runs included; the noise-margin sweeps not counted)")
# issue #12's targets: the whole library at typ + slow, and ubm_dn_nand4_x1 at typ (a third of the
# 293.5 CPU-s the README stated when the issue was filed)
TARGET_TOTAL_H = 6.0
TARGET_NAND4_S = 293.5 / 3
GROUPS = {
    "CMOS dynamic cells (8), typ + slow": ("ubm_dn_aoi21_x1", "ubm_dn_nand4_x1", "ubm_dn_nand6_x1", "ubm_dn_nand8_x1",
                                           "ubm_dp_oai21_x1", "ubm_dp_nor4_x1", "ubm_dp_nor6_x1", "ubm_dp_nor8_x1"),
    "ubm_carry4_dyn, typ + slow": ("ubm_carry4_dyn",),
    "ubm_bn_aoi21_x1, ubm_bp_oai21_x1, typ + slow": ("ubm_bn_aoi21_x1", "ubm_bp_oai21_x1"),
    "ubm_bn_nand8_x1, ubm_bp_nor8_x1, typ + slow": ("ubm_bn_nand8_x1", "ubm_bp_nor8_x1"),
    "ubm_carry4_bi, typ + slow": ("ubm_carry4_bi",),
}


def cost_problems(total_cpu_s, nand4_cpu_s):
    """The targets of issue #12 that the figures miss."""
    bad = []
    if total_cpu_s / 3600 > TARGET_TOTAL_H:
        bad.append(f"whole library {total_cpu_s / 3600:.3f} CPU-h > {TARGET_TOTAL_H:g}")
    if nand4_cpu_s > TARGET_NAND4_S:
        bad.append(f"ubm_dn_nand4_x1 at typ {nand4_cpu_s:.1f} CPU-s > {TARGET_NAND4_S:.1f}")
    return bad


def reported(path=REPORT):
    """(whole library CPU-s, ubm_dn_nand4_x1 pinned after CPU-s) as the committed report states them."""
    import re
    text = path.read_text()
    total = float(re.search(r"Whole library, typ \+ slow: \*\*([0-9.]+) CPU-s", text).group(1))
    nand4 = float(re.search(r"^\| ubm_dn_nand4_x1 \| [0-9.]+ \| \d+ \| ([0-9.]+) \|", text, re.M).group(1))
    return total, nand4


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


def write(cost, path=REPORT):
    total = sum(c["cpu_s"] for c in cost.values())
    L = ["# Characterisation cost", "",
         "Written by `python -m ubmanch.charcost` (`make views`) from the engine's own accounting "
         "(ubmanch/char/run.py: the CPU seconds of each job's worker and of the ngspice sessions it ran, and "
         "the points it ran: transient, DC and operating points, re-runs included) in the run that made the "
         "committed views, and from the pinned measurements recorded in ubmanch/charcost.py.", "",
         f"Whole library, typ + slow: **{total:.0f} CPU-s = {total / 3600:.2f} CPU-hours** "
         f"({sum(c['points'] for c in cost.values())} points).", ""]
    if AFTER_PINNED:
        L += ["## Pinned to two cores, typ, before and after", "",
              f"Before: {BEFORE_HOW}. After: {AFTER_HOW}.", "",
              "| cell | CPU-s before | points before | CPU-s after | points after | before / after |",
              "|---|---|---|---|---|---|"]
        for cell, (b, bp) in BEFORE_PINNED.items():
            a, ap = AFTER_PINNED[cell]
            L.append(f"| {cell} | {b:.1f} | {bp} | {a:.1f} | {ap} | {b / a:.1f}x |")
        L.append("")
    L += ["## Against the old engine's measured groups (typ + slow)", "",
          "| group | CPU-s before | CPU-s now | before / now | before measured |", "|---|---|---|---|---|"]
    for g, before, how in BEFORE_GROUPS:
        now = sum(c["cpu_s"] for (cell, _), c in cost.items() if cell in GROUPS[g])
        L.append(f"| {g} | {before} | {now:.0f} | {before / now:.1f}x | {how} |")
    L += ["", "## Every cell and corner (the views' run)", "", "| cell | corner | CPU-s | points | jobs |",
          "|---|---|---|---|---|"]
    for (cell, corner), c in sorted(cost.items()):
        L.append(f"| {cell} | {corner} | {c['cpu_s']:.1f} | {c['points']} | {c['jobs']} |")
    path.write_text("\n".join(L) + "\n")
    return path


if __name__ == "__main__":
    print(f"[charcost] wrote {write(merged(sys.argv[1:]))}")
