"""The Liberty views: OpenSTA reads them, they parse back, and their numbers are
what the bench gives (one arc per cell re-simulated), with a damaged copy caught."""
import fcntl
import os
import re
import subprocess

import pytest

from conftest import ROOT
from ubmanch import cells, characterize as ch, liberty

CORNERS = ch.DEFAULT_CORNERS
TOL = 0.10
POINT = (2, 5)          # off the diagonal, so swapped indexes are caught too


def lib_path(corner):
    return liberty.VIEWS / f"{liberty.LIB_NAME}_{corner}.lib"


def lib_cells():
    return [c.name for c in liberty.cell_list()]


def static_cells():
    """Static cells: their Liberty is rebuilt in full here. The dynamic cells' tables
    (bisected setup constraints, ~15 CPU-min) are re-simulated at sample points in
    tests/test_dynamic.py instead."""
    return [c.name for c in liberty.cell_list() if cells.is_static(c)]


REBUILT = ROOT / "build" / "views_check"


@pytest.fixture(scope="session")
def rebuilt():
    """The Liberty files characterised afresh from the extracted layouts (once per run)."""
    lock = ROOT / "build" / ".liberty.lock"
    lock.parent.mkdir(parents=True, exist_ok=True)
    with open(lock, "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)        # one xdist worker builds, the others wait
        done = REBUILT / f".done.{os.getppid()}"
        if not done.exists():
            liberty.main(names=static_cells(), out_dir=REBUILT)
            done.write_text("")
    return {c: REBUILT / f"{liberty.LIB_NAME}_{c}.lib" for c in CORNERS}


@pytest.fixture(scope="session")
def views():
    """The committed Liberty files: what the library ships."""
    for c in CORNERS:
        assert lib_path(c).exists(), f"{lib_path(c)} missing: run make views"
    return {c: lib_path(c) for c in CORNERS}


@pytest.mark.parametrize("corner", CORNERS)
def test_committed_liberty_is_current(views, rebuilt, corner):
    _, ours = liberty.split_cells(views[corner].read_text())
    _, fresh = liberty.split_cells(rebuilt[corner].read_text())
    for n in static_cells():
        assert n in ours, f"{n} missing from {views[corner].name}: run make views"
        if cells.get(n).style == "slice":
            # Magic's extraction of a 4-stage slice varies run to run in a parasitic's last digit
            # (seen: C 0.51596f vs 0.51595f on the same GDS), so the tables can move in their 6th
            # digit (an internal energy, a difference of large charges, in its 4th): same text,
            # numbers within SLICE_REL of each other or SLICE_ABS apart (0.1 ps, 0.1 fJ)
            bad = _numeric_mismatch(ours[n], fresh[n], SLICE_REL)
            assert not bad, f"{n} in {views[corner].name} differs from a fresh characterisation: {bad}"
            continue
        assert ours[n] == fresh[n], f"{n} in {views[corner].name} differs from a fresh characterisation: run make views"


SLICE_REL = 1e-4
SLICE_ABS = 1e-4         # in the file's units: ns, pJ, pF, pW
_NUM = re.compile(r"-?\d+\.?\d*(?:e[-+]?\d+)?")


def _numeric_mismatch(a, b, rel):
    """'' when a and b have the same text and numbers within rel (else the first difference)."""
    if _NUM.sub("#", a) != _NUM.sub("#", b):
        return "text differs"
    for x, y in zip(_NUM.findall(a), _NUM.findall(b)):
        fx, fy = float(x), float(y)
        if abs(fx - fy) > max(rel * max(abs(fx), abs(fy)), SLICE_ABS):
            return f"{x} vs {y}"
    return ""


def test_numeric_compare_sees_a_change():
    text = 'values ("0.491112, 0.624124");'
    assert not _numeric_mismatch(text, text.replace("0.624124", "0.624125"), SLICE_REL)
    assert _numeric_mismatch(text, text.replace("0.624124", "0.624924"), SLICE_REL)
    assert _numeric_mismatch(text, text.replace("0.491112", "0.491312"), SLICE_REL)
    assert _numeric_mismatch(text, text.replace("values", "value"), SLICE_REL)


@pytest.mark.parametrize("corner", CORNERS)
def test_opensta_reads(views, corner, tmp_path):
    path = views[corner]
    script = tmp_path / "read.tcl"
    lines = [f"read_liberty {path}"]
    lines += [f"report_lib_cell {liberty.LIB_NAME}_{corner}/{n}" for n in lib_cells()]
    script.write_text("\n".join(lines + ["exit", ""]))
    p = subprocess.run(["sta", "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    assert p.returncode == 0, out
    bad = [l for l in out.splitlines() if re.search(r"\b(Error|Warning)\b", l)]
    assert not bad, "\n".join(bad)
    for n in lib_cells():
        assert f"Cell {n}\n" in out, f"OpenSTA did not report {n}:\n{out}"


@pytest.mark.parametrize("corner", CORNERS)
def test_parses_back(views, corner):
    lib = liberty.parse(views[corner].read_text())
    assert lib.name == f"{liberty.LIB_NAME}_{corner}"
    for n in static_cells():
        cell = lib.group("cell", n)
        assert cell is not None, n
        assert float(cell.attrs["area"]) > 0
        assert {g.name for g in cell.groups_of("pg_pin")} == {"VDD", "VSS"}
        c = cells.get(n)
        pins = {g.name: g for g in cell.groups_of("pin")}
        assert set(pins) == set(c.inputs) | set(c.outputs)
        for i in c.inputs:
            assert 0 < float(pins[i].attrs["capacitance"]) < 0.1
        out = pins[c.outputs[0]]
        assert {t.attrs["related_pin"] for t in out.groups_of("timing")} == set(c.inputs)
        for t in out.groups_of("timing"):
            for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                tab = t.table(kind)
                assert len(tab) == 7 and all(len(r) == 7 and all(v > 0 for v in r) for r in tab), (n, kind)


def resimulate(name, corner, pin):
    """cell_rise and cell_fall of name/pin at POINT: the worst over every sensitising state."""
    t = ch.ours(cells.get(name))
    conv = ch.kit_conventions()
    sense, states = next((s, st) for p, s, st in ch.arcs(t.inputs, t.function, t.max_states) if p == pin)
    worst = {"rise": 0.0, "fall": 0.0}
    for k, s in enumerate(states):
        b = ch.Bench(t.name, t.subckt, t.netlist, t.ports, pin, t.output, sense, s, corner, (POINT,),
                     settle_extra=t.settle_extra)
        r = ch._run((b, conv, str(ROOT / "build" / "char" / "resim" / f"{name}_{corner}_{pin}_{k}_{os.getpid()}")))[0]
        for e in worst:
            worst[e] = max(worst[e], r[e]["delay"])
    return worst


def mismatches(lib_text, name, pin, sim):
    """Table cells of the pin's arc at POINT that differ from `sim` by more than TOL."""
    cell = liberty.parse(lib_text).group("cell", name)
    out = next(p for p in cell.groups_of("pin") if p.attrs["direction"] == "output")
    t = next(t for t in out.groups_of("timing") if t.attrs["related_pin"] == pin)
    bad = []
    for e in ("rise", "fall"):
        v = t.table(f"cell_{e}")[POINT[0]][POINT[1]]
        if abs(v - sim[e]) > TOL * sim[e]:
            bad.append(f"{name} {pin} cell_{e}{POINT}: table {v} vs simulated {sim[e]:.6g}")
    return bad


_SIM = {}


def sim_for(name, corner):
    t = ch.ours(cells.get(name))
    pin = ch.arcs(t.inputs, t.function, t.max_states)[-1][0]      # the arc with the most side-input states
    if (name, corner) not in _SIM:
        _SIM[(name, corner)] = (pin, resimulate(name, corner, pin))
    return _SIM[(name, corner)]


@pytest.mark.parametrize("name", static_cells())
def test_table_matches_simulation(views, name):
    corner = "typ"
    pin, sim = sim_for(name, corner)
    assert not mismatches(views[corner].read_text(), name, pin, sim)


@pytest.mark.parametrize("name", static_cells())
def test_halved_delay_is_caught(views, name):
    corner = "typ"
    pin, sim = sim_for(name, corner)
    text = views[corner].read_text()
    damaged = halve_delay(text, name, pin)
    assert damaged != text
    assert mismatches(damaged, name, pin, sim), "a halved delay went unnoticed"


def halve_delay(text, name, pin):
    """The Liberty text with cell_fall[POINT] of name/pin halved."""
    return liberty.scale_value(text, name, pin, "cell_fall", POINT, 0.5)


def test_stalled_point_is_rerun_or_named(built, tmp_path, monkeypatch):
    """bn_nand8 F->Y at typ, slew 1.263 ns / load 0.18 pF stalls in ngspice ('timestep too small'
    in an npn13G2) under trapezoidal integration and under a higher gmin. dynchar runs it again
    under its FALLBACKS and finishes; without them the run stops with the cell, arc, point and
    cause named, never a silent partial table."""
    from ubmanch import dynchar
    conv = ch.kit_conventions()
    c = cells.get("ubm_bn_nand8_x1")
    dynchar.ensure_extracted([c.name])
    state = {q: 1 for q in c.inputs if q != "F"}
    r = dynchar.data_bench(c.name, "typ", conv, "F", state, [(5, 5)], tmp_path / "with")
    assert (tmp_path / "with" / "fallback0").exists()       # it did stall first
    assert 0.5 < r[0]["delay"] < 2.0, r
    monkeypatch.setattr(dynchar, "FALLBACKS", ())
    with pytest.raises(dynchar.DynError, match=r"cell ubm_bn_nand8_x1, arc F->Y .*corner typ, "
                                               r"point slew=1.263 ns load=0.18 pF: no convergence"):
        dynchar.data_bench(c.name, "typ", conv, "F", state, [(5, 5)], tmp_path / "without")


def test_step_fallbacks_only_tighten_the_grid():
    """The last fallbacks divide tstep and tmax of every transient by 2, then 4 (the slice's slow
    CLK probe finishes so where gmin and gear stall, its slow equivalence run only with a quarter);
    they never add an option or coarsen anything."""
    from ubmanch import dynchar
    deck = ".option noinit\ntran 8.7000e-13 7.062000e-09\n  tran 5p 3.0e-08 0 2.0000e-11\n"
    got = dynchar.with_fallback(deck, "step/2")
    assert got.splitlines() == [".option noinit", "tran 4.3500e-13 7.062000e-09",
                                "  tran 2.5000e-12 3.0e-08 0 1.0000e-11"]
    assert dynchar.with_fallback(deck, "step/4").splitlines()[2] == "  tran 1.2500e-12 3.0e-08 0 5.0000e-12"
    assert dynchar.FALLBACKS[-2:] == ("step/2", "step/4")
    assert ".option gmin=1e-11\n" in dynchar.with_fallback(deck, dynchar.FALLBACKS[0])
