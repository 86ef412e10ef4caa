"""The carry-length report (issue #6): its 4- and 16-bit points re-simulated from the
extracted netlists match the committed table within the spec's tolerance; the internal carry nodes
are found by connection (and a cut netlist is refused); the brief's targets are
reported as facts, not pass/fail."""
import fcntl
import json
import os

import pytest

from conftest import ROOT
from ubmanch import carrylen as cl, spec
from ubmanch.char.core import netlist

TOL = spec.tolerance("carry_length")
QUANTITIES = ("delay", "delay_clk", "delay_ci", "precharge", "cycle", "energy")
POINTS = cl.ci_points()


@pytest.fixture(scope="session")
def resim(built):
    """The ci_points() of every style and corner, simulated once per run."""
    lock = ROOT / "build" / ".carrylen.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    out = ROOT / "build" / "carrylen_check" / f"results.{os.getppid()}.json"
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)        # one xdist worker simulates, the others wait
        if not out.exists():
            data = cl.simulate_ci(out.parent / "runs")
            out.write_text(json.dumps({"|".join(map(str, k)): v for k, v in data.items()}))
    raw = json.loads(out.read_text())
    return {(s, int(n), c): v for k, v in raw.items() for s, n, c in [k.split("|")]}


@pytest.fixture(scope="session")
def committed():
    assert cl.REPORT.exists(), f"{cl.REPORT} missing: run make report"
    return cl.parse_report()


@pytest.mark.parametrize("point", POINTS, ids=lambda p: f"{p[0]}-{p[1]}-{p[2]}")
def test_report_matches_simulation(resim, committed, point):
    assert point in committed, f"{point} not in {cl.REPORT.name}: run make report"
    bad = figure_mismatches(point, resim[point], committed[point])
    assert not bad, f"{bad}: run make report"


def figure_mismatches(point, got, ref):
    """The report's figures of a point that a fresh run `got` is not within TOL of (relative to the figure)."""
    bad = []
    for q in QUANTITIES:
        if ref.get(q) is None:
            continue
        if not spec.within(got[q], ref[q], TOL):
            bad.append(f"{point} {q}: report {ref[q]:.4g}, simulated now {got[q]:.4g} "
                       f"({abs(got[q] - ref[q]) / abs(ref[q]) * 100:.1f} % > {TOL * 100:g} %)")
    return bad


JUST_POINT = ("dynamic", 4, "typ")      # every quantity reported (clock, carry in, precharge, cycle, energy)


@pytest.mark.parametrize("off, caught", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)],
                         ids=lambda x: str(x).lower())
def test_report_compare_just_past(resim, committed, off, caught):
    """Each figure of a point set so that the fresh run is `off` x it (11 % above or below it caught,
    9 % not), through the comparison the test above makes."""
    got = resim[JUST_POINT]
    for q in QUANTITIES:
        if committed[JUST_POINT].get(q) is None:
            continue
        ref = dict(committed[JUST_POINT], **{q: got[q] / off})
        bad = [b for b in figure_mismatches(JUST_POINT, got, ref) if f" {q}:" in b]
        assert bool(bad) == caught, f"{JUST_POINT} {q}: fresh run {off} x the figure: {bad or 'passed'}"


def test_report_has_every_point(committed):
    want = {(s, n, c) for s in cl.STYLES for n in cl.lengths_of(s) for c in cl.CORNER_NAMES}
    missing = sorted(want - set(committed))
    assert not missing, f"{cl.REPORT.name} lacks {missing}: run make report"
    assert cl.PLOT.exists(), f"{cl.PLOT} missing: run make report"


def test_brief_targets_reported(resim, committed):
    """Facts, not goals: the report states the dynamic ps/bit against 50 ps/bit and the
    ratio to the kit chain at 16 bits, and what it states agrees with a fresh run."""
    text = cl.REPORT.read_text()
    for corner in cl.CORNER_NAMES:
        pb = resim[("dynamic", 16, corner)]["delay"] * 1e12 / 16
        verdict = "meets" if pb <= cl.TARGET_PS_PER_BIT else "misses"
        line = next((l for l in text.splitlines() if l.startswith(f"- {corner}, 16 bits:")), None)
        assert line is not None, f"{cl.REPORT.name}: no 50 ps/bit line for {corner}, 16 bits"
        assert verdict in line, f"{cl.REPORT.name}: '{line}' but a fresh run gives {pb:.1f} ps/bit ({verdict})"
        for s in (s for s in cl.STYLES if (s, 16, corner) in resim):
            ratio = resim[("kit", 16, corner)]["delay"] / resim[(s, 16, corner)]["delay"]
            row = f"| {s} | {corner} | "
            hit = [l for l in text.split("Per-bit delay at 16 bits")[1].split("Per-bit delay at 64")[0]
                   .splitlines() if l.startswith(row)]
            assert hit, f"{cl.REPORT.name}: no 16-bit ratio row for {s} {corner}"
            stated = float(hit[0].strip("|").split("|")[3])
            assert spec.within(stated, ratio, TOL), \
                f"{s} {corner}: report says {stated} x the kit, a fresh run gives {ratio:.2f}"
        print(f"[brief] dynamic {corner} 16 bits: {pb:.1f} ps/bit ({verdict} {cl.TARGET_PS_PER_BIT:.0f}); "
              f"speed vs kit {resim[('kit', 16, corner)]['delay'] / resim[('dynamic', 16, corner)]['delay']:.2f}x")


@pytest.mark.parametrize("style", ["static", "dynamic"])
def test_internal_carries_found(built, style):
    cl.prepare()
    name = cl.SLICE[style]
    text = netlist(name).read_text()
    nodes = cl.carry_nodes(text, cl.table.get(name).pins)
    assert [i for i, _, _ in nodes] == [0, 1, 2]
    assert len({n for _, n, _ in nodes}) == 3


def test_cut_netlist_refused(built):
    """Planted fault: the G1 device cut from the slice netlist -> stage 1 output not found."""
    cl.prepare()
    name = cl.SLICE["static"]
    text = netlist(name).read_text()
    cut = "\n".join(l for l in text.splitlines()
                    if not (l.startswith("X") and l.split()[2].split(".")[0] == "G1"))
    with pytest.raises(cl.CarryError, match="stage 1"):
        cl.carry_nodes(cut, cl.table.get(name).pins)
