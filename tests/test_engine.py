"""The characterisation engine (ubmanch/char/): stalls, windows, root search, step, same numbers."""
import math

import pytest

from conftest import ROOT
from ubmanch import cells, libdiff
from ubmanch.char import benches, core, stepcheck
from ubmanch.char.static import ours

FIXTURE = ROOT / "tests" / "fixtures" / "liberty_before_engine"
CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- stalls

def _rc_bench(tmp_path, body, where="cell test_rc"):
    text = core.circuit("rc", "typ", [], body)
    return core.Bench(text, tmp_path, "typ", where)


def test_digits_only_stop_is_not_rerun(tmp_path):
    """A stop time with more digits than ngspice echoes (the old test's false stall) runs once."""
    stop = 3.123456789123e-9
    with _rc_bench(tmp_path, ["V1 a 0 PWL(0 0 1n 1.2)", "R1 a b 1k", "C1 b 0 1p"]) as b:
        v = b.tran([], 1e-12, stop, ["meas tran yb find v(b) at=3n"])
        assert v["stall_"] == 0 and b.points == 1
        assert v["yb"] > 0.5


def test_real_stall_is_rerun_then_named(tmp_path):
    """A circuit without a solution past 2 ns stalls: run again under every fallback, then an
    error naming the cell and the cause."""
    body = [line for line in (CASES / "stall_no_solution.sp").read_text().splitlines()
            if line.strip() and not line.startswith("*")]
    with _rc_bench(tmp_path, body, "cell test_stall, arc X") as b:
        with pytest.raises(core.CharError, match=r"cell test_stall, arc X.*no convergence.*stalls under every"):
            b.tran([], 1e-12, 5e-9, [])
        assert b.points == 1 + len(core.FALLBACKS)


def test_fallbacks_only_tighten_the_grid():
    text = ".option noinit\nV1 a 0 1\n"
    assert core.with_fallback(text, 4e-12, "step/2") == (text, 2e-12)
    assert core.with_fallback(text, 4e-12, "step/4") == (text, 1e-12)
    assert ".option noinit\n.option gmin=1e-11\n" in core.with_fallback(text, 4e-12, core.FALLBACKS[0])[0]
    assert core.FALLBACKS[-2:] == ("step/2", "step/4")


# ---------------------------------------------------------------- windows

@pytest.mark.parametrize("part,ok", [(1.0, True), (1.01, False)])
def test_settle_criterion_just_past(part, ok):
    vdd = 1.2
    assert benches.within_rail(vdd - part * benches.SETTLE_PART * vdd, vdd, vdd) is ok


def test_window_size_does_not_change_the_numbers(built, tmp_path, monkeypatch):
    """The same row from a first guess far too short (doubled until settled) and from one far
    too long: delays, transitions and energies agree."""
    core.ensure_extracted(["ubm_aoi21_x1"])
    t = ours(cells.get("ubm_aoi21_x1"))
    conv = core.conventions()
    pts = [(3, j) for j in (0, 4, 6)]
    args = (t.dut, "typ", conv, "B1", 0, {"Y": ("fall", "rise")}, {"A1": 0, "A2": 0}, pts)
    monkeypatch.setattr(benches, "SETTLE_GUESS", 0.01e-9)
    monkeypatch.setattr(benches, "SETTLE_GUESS_NS_PER_PF", 0.0)
    short, _ = benches.pulse(*args, str(tmp_path / "short"), "short")
    monkeypatch.setattr(benches, "SETTLE_GUESS", 20e-9)
    monkeypatch.setattr(benches, "SETTLE_MARGIN", 20.0)
    long_, _ = benches.pulse(*args, str(tmp_path / "long"), "long")
    for a, b in zip(short, long_):
        assert a["th"] < b["th"]
        for h in (1, 2):
            assert a[("Y", h)]["delay"] == pytest.approx(b[("Y", h)]["delay"], rel=1e-3)
            assert a[("Y", h)]["slew"] == pytest.approx(b[("Y", h)]["slew"], rel=1e-3)
        scale = max(abs(b[("E", 1)]), abs(b[("E", 2)]))
        assert abs(a[("E", 1)] - b[("E", 1)]) <= 0.01 * scale and abs(a[("E", 2)] - b[("E", 2)]) <= 0.01 * scale


# ---------------------------------------------------------------- setup root search

def _sigmoid(root, width=3e-12, floor=-0.03, top=1.1):
    """A droop-like g: flat below the criterion, a steep rise through it near `root`."""
    return lambda tau: floor + (top - floor) / (1 + math.exp(min((tau - root) / width, 700)))


@pytest.mark.parametrize("root,guess", [(-212.7e-12, None), (-97.3e-12, -212.8e-12), (1.2345e-9, 1.1e-9),
                                        (-2.5e-9, 0.0)])
def test_root_search_brackets_within_resolution(root, guess):
    g0 = _sigmoid(root)
    exact = root + 3e-12 * math.log((1.1 + 0.03) / 0.03 - 1)   # where g0 = 0
    n = [0]

    def g(t):
        n[0] += 1
        return g0(t)
    got = benches.root(g, "test", guess)
    assert 0 <= got - exact <= benches.SETUP_RES
    assert n[0] <= benches.SETUP_ITER


def test_root_search_names_a_point_that_never_passes():
    with pytest.raises(core.CharError, match="cell X, setup A.*fails even"):
        benches.root(lambda t: 1.0, "cell X, setup A", None)
    with pytest.raises(core.CharError, match="cell X, setup A.*passes even"):
        benches.root(lambda t: -1.0, "cell X, setup A", None)


# ---------------------------------------------------------------- the step

def test_step_is_converged(built):
    """The maximum step against a 4x finer one: a static cell and a NORA cell (clock and data)."""
    w = stepcheck.step_check(ours(cells.get("ubm_aoi21_x1")), "typ", sub=(0, 6))
    w.update({f"nand4 {k}": v for k, v in stepcheck.nora_step_check("ubm_dn_nand4_x1", "slow").items()})
    assert stepcheck.step_problems(w) == []


@pytest.mark.parametrize("q,part,bad", [("cell_rise", 0.00499, False), ("cell_rise", 0.00501, True),
                                        ("fall_power", 0.0199, False), ("fall_power", 0.0201, True),
                                        ("pin_cap_1", 0.00501, True), ("data transition", 0.00501, True)])
def test_step_gate_just_past(q, part, bad):
    assert bool(stepcheck.step_problems({q: (part, "A", 0, 0)})) is bad


# ---------------------------------------------------------------- same numbers as the old engine

# Entries the Liberty-truth issue (#14) corrects are excepted by name (libdiff.corrected_by_14): the
# NORA data arcs' internal energy (the old bench's window made it noise) and the BiCMOS leakage.
# The misses FIGURES.md lists (row engine_equality), each by name: BiCMOS entries at the heaviest
# load, where the step rule is not converged (reports/step_check.md, row bicmos_step_converged).
LISTED_MISSES = {("typ", "ubm_bn_aoi21_x1", "Y", "A1", "fall_transition", "point 6"),
                 ("typ", "ubm_bn_aoi21_x1", "Y", "A1", "fall_transition", "point 13"),
                 ("typ", "ubm_bn_aoi21_x1", "Y", "B1", "fall_transition", "point 6"),
                 ("slow", "ubm_carry4_bi", "CO", "CLK", "rise_power", "point 47")}


def test_engine_matches_the_old_liberty():
    """Every entry as the old engine had it; the only misses are the ones the figures list names,
    exactly: a new miss anywhere, or a mended one (take it off the list), fails."""
    bad = {(m[0], m[1][0], m[1][1], m[1][3], m[1][-1], m[5]) for m in libdiff.engine_misses(ROOT)}
    assert bad == LISTED_MISSES
    from ubmanch import figures
    assert next(r for r in figures.ROWS if r.key == "engine_equality").value() == len(LISTED_MISSES)


@pytest.mark.parametrize("corner", ["typ", "slow"])
def test_engine_has_every_entry(corner):
    old = (FIXTURE / f"ubmanch_{corner}.lib").read_text()
    new = (ROOT / "views" / f"ubmanch_{corner}.lib").read_text()
    assert set(libdiff.entries(old)) == set(libdiff.entries(new))


def test_corrected_by_14_names_only_its_entries():
    assert libdiff.corrected_by_14(("ubm_dn_nand4_x1", "Y", "internal_power", "A", "", "", "fall_power"))
    assert not libdiff.corrected_by_14(("ubm_dn_nand4_x1", "Y", "internal_power", "CLK", "", "", "fall_power"))
    assert not libdiff.corrected_by_14(("ubm_dn_nand4_x1", "CLK", "internal_power", "", "", "", "fall_power"))
    assert not libdiff.corrected_by_14(("ubm_dn_nand4_x1", "Y", "timing", "A", "combinational", "", "cell_fall"))
    assert libdiff.corrected_by_14(("ubm_bn_nand8_x1", "leakage", "A&B"))
    assert not libdiff.corrected_by_14(("ubm_dn_nand8_x1", "leakage", "A&B"))


@pytest.mark.parametrize("kind,factor,caught", [
    ("cell_rise", 1.0099, False), ("cell_rise", 1.0101, True),
    ("rise_transition", 0.9899, True), ("capacitance", 1.0199, False), ("capacitance", 1.0201, True)])
def test_libdiff_just_past(kind, factor, caught):
    """Each tolerance of the equality check: just inside passes, just past fails."""
    text = (FIXTURE / "ubmanch_typ.lib").read_text()
    from ubmanch import liberty
    lib = liberty.parse(text)
    if kind == "capacitance":
        e = liberty.Entry("ubm_aoi21_x1", "pin", "A1", "", "capacitance")
    else:
        e = liberty.Entry("ubm_aoi21_x1", "timing", "Y", "A1", kind, (0, 0))
    changed = liberty.set_entry(text, e, liberty.entry_value(lib, e) * factor)
    bad = libdiff.mismatches(text, changed, cells={"ubm_aoi21_x1"})
    assert bool(bad) is caught


@pytest.mark.parametrize("part,caught", [(0.0199, False), (0.0201, True)])
def test_libdiff_energy_just_past(part, caught):
    """An internal energy off by just inside / just past 2 % of the larger |energy| of its arc's
    two edges at that point."""
    text = (FIXTURE / "ubmanch_typ.lib").read_text()
    from ubmanch import liberty
    lib = liberty.parse(text)
    rise = liberty.Entry("ubm_aoi21_x1", "internal_power", "Y", "A1", "rise_power", (0, 0))
    fall = rise._replace(name="fall_power")
    scale = max(abs(liberty.entry_value(lib, rise)), abs(liberty.entry_value(lib, fall)))
    changed = liberty.set_entry(text, fall, liberty.entry_value(lib, fall) + part * scale)
    assert bool(libdiff.mismatches(text, changed, cells={"ubm_aoi21_x1"})) is caught


@pytest.mark.parametrize("delta_ns,caught", [(libdiff.SETUP_ABS_NS * 0.99, False), (libdiff.SETUP_ABS_NS * 1.01, True)])
def test_libdiff_setup_just_past(delta_ns, caught):
    text = (FIXTURE / "ubmanch_typ.lib").read_text()
    from ubmanch import liberty
    e = liberty.Entry("ubm_dn_nand4_x1", "timing", "A", "CLK", "fall_constraint", (0, 0))
    lib = liberty.parse(text)
    changed = liberty.set_entry(text, e, liberty.entry_value(lib, e) + delta_ns)
    assert bool(libdiff.mismatches(text, changed, cells={"ubm_dn_nand4_x1"})) is caught


# ---------------------------------------------------------------- the setup probe's pick

def test_setup_probe_picks_the_worst_state(built):
    """ubm_dn_aoi21_x1 B1 (three side states) at typ: at each corner of the constraint table the
    probe's state is the worst, within the root search's resolution (reports/setup_probe.md: all)."""
    from ubmanch.char import setupcheck
    rows = setupcheck.check(["ubm_dn_aoi21_x1"], ("typ",), procs=2)
    assert len(rows) == 4 and setupcheck.probe_problems(rows) == []


@pytest.mark.parametrize("over_ps,caught", [(1.99, False), (2.01, True)])
def test_setup_probe_gate_just_past(over_ps, caught):
    row = dict(cell="c", corner="typ", pin="B1", picked="s1", close=["s1"], point=(0, 0), worst="s2",
               values={"s1": 0.1, "s2": 0.1 + over_ps * 1e-3})
    from ubmanch.char import setupcheck
    assert bool(setupcheck.probe_problems([row])) is caught


def test_setup_probe_report_agrees():
    """The committed report covers every cell with a choice of setup state, at every shipped
    corner, and every row agrees."""
    from ubmanch.char import setupcheck
    text = (ROOT / "reports" / "setup_probe.md").read_text()
    for name, pins in setupcheck.cells_with_choice().items():
        for corner in core.DEFAULT_CORNERS:
            for pin in pins:
                assert f"| {name} | {corner} | {pin} |" in text, (name, corner, pin)
    assert "| NO |" not in text


# ---------------------------------------------------------------- what it costs

def test_cost_targets_met():
    """reports/char_cost.md (make views): the whole library and ubm_dn_nand4_x1 within #12's targets."""
    from ubmanch import charcost
    assert charcost.cost_problems(*charcost.reported()) == []


@pytest.mark.parametrize("total_h,nand4,bad", [(5.99, 97.7, 0), (6.01, 97.7, 1), (5.99, 97.9, 1)])
def test_cost_gate_just_past(total_h, nand4, bad):
    from ubmanch import charcost
    assert len(charcost.cost_problems(total_h * 3600, nand4)) == bad
