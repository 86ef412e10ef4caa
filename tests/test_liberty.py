"""The Liberty views: OpenSTA reads them, they parse back, and their numbers are what the
characteriser's own benches give (per cell one arc's delays, transitions, internal energies and
pin capacitances, one cell's leakage, re-simulated within the spec's 'resim' tolerance), with a
damaged copy and entries just past the tolerance caught."""
import fcntl
import os
import re
import subprocess

import pytest

from conftest import ROOT, change_digit, shared, text_mismatch
from ubmanch import cells, liberty
from ubmanch.char import benches, core
from ubmanch.char.logic import arcs, when
from ubmanch.char.static import ours, out_edges
from ubmanch.liberty import Entry

CORNERS = core.DEFAULT_CORNERS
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
        bad = cell_mismatch(n, ours[n], fresh[n])
        assert not bad, f"{n} in {views[corner].name} differs from a fresh characterisation ({bad}): run make views"


def cell_mismatch(name, ours, fresh):
    """'' when a static cell's committed Liberty text is what a fresh characterisation gives."""
    if cells.get(name).style == "slice":
        # Magic's extraction of a 4-stage slice varies run to run in a parasitic's last digit
        # (seen: C 0.51596f vs 0.51595f on the same GDS), so the tables can move in their 6th
        # digit (an internal energy, a difference of large charges, in its 4th): same text,
        # numbers within SLICE_REL of each other or SLICE_ABS apart (0.1 ps, 0.1 fJ)
        return _numeric_mismatch(ours, fresh, SLICE_REL)
    return text_mismatch(ours, fresh)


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


def _with_number(text, k, value):
    """text with its k-th number (as _numeric_mismatch reads them) written as `value`."""
    m = list(_NUM.finditer(text))[k]
    return text[:m.start()] + repr(value) + text[m.end():]


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("step, caught", [(1.1, True), (-1.1, True), (0.9, False), (-0.9, False)],
                         ids=["over_up", "over_down", "under_up", "under_down"])
def test_slice_compare_just_past(views, corner, step, caught):
    """The slices' numeric compare: a delay above 1 ns moved by step x SLICE_REL of itself, and one
    below SLICE_ABS / SLICE_REL moved by step x SLICE_ABS: past the bound caught, inside it not."""
    for n in static_cells():
        if cells.get(n).style != "slice":
            continue
        ours = liberty.split_cells(views[corner].read_text())[1][n]
        assert not cell_mismatch(n, ours, ours)
        start = ours.index("values (", ours.index("cell_rise ("))
        nums = [(k, float(m.group())) for k, m in enumerate(_NUM.finditer(ours)) if m.start() > start]
        big = next((k, x) for k, x in nums if x > 1.0)                 # relative bound rules
        small = next((k, x) for k, x in nums if 0 < x < 0.5 * SLICE_ABS / SLICE_REL)   # absolute bound rules
        for k, moved in ((big[0], big[1] * (1 + step * SLICE_REL)), (small[0], small[1] + step * SLICE_ABS)):
            bad = cell_mismatch(n, _with_number(ours, k, moved), ours)
            assert bool(bad) == caught, f"{n}: number {k} to {moved!r}: {bad or 'passed'}"


@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_digit_change_is_caught(views, corner):
    """Byte-equality of the static cells' Liberty: one digit changed in a table is a mismatch."""
    _, ours = liberty.split_cells(views[corner].read_text())
    for n in static_cells():
        if cells.get(n).style == "slice":
            continue
        assert not cell_mismatch(n, ours[n], ours[n])
        assert cell_mismatch(n, change_digit(ours[n], "values ("), ours[n]), f"{n}: a changed digit passed"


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


CAP_POINT = (0, 0)      # the characteriser takes a pin's capacitance at its first table point
LEAK_CELL = "ubm_aoi21_x1"      # its leakage bench is re-run too (one static cell: 8 DC points)


def used_states(text, name, pin):
    """{output edge: side state} the Liberty's arc from `pin` says it was characterised in."""
    m = re.search(r"worst, used here: rise (\S+), fall (\S+) \*/\n\s*related_pin : \"" + pin + '";',
                  liberty.split_cells(text)[1][name])
    assert m, f"{name} {pin}: the Liberty names no state it used"
    return {"rise": m.group(1), "fall": m.group(2)}


def resimulate(name, corner, pin):
    """[(Entry, value)] of name/pin, one bench per sensitising state at POINT and CAP_POINT (the
    characteriser's own): cell_rise/cell_fall the worst over every state; the transitions and
    internal energies at POINT and the pin's rise/fall capacitance (input charge / VDD at
    CAP_POINT) in the state the Liberty says it used for that output edge."""
    core.ensure_extracted([name])
    t = ours(cells.get(name))
    conv = core.conventions()
    sense, states = next((s, st) for p, s, st in arcs(t.inputs, t.function, t.max_states) if p == pin)
    edges = out_edges(sense)
    runs = {}
    for k, s in enumerate(states):
        runs[when(s)] = benches.pulse(t.dut, corner, conv, pin, 0, {t.output: edges}, s, [POINT, CAP_POINT],
                                      str(ROOT / "build" / "char" / "resim" / f"{name}_{corner}_{pin}_{k}_{os.getpid()}"),
                                      f"resim {name} {pin}")[0]
    used = used_states(lib_path(corner).read_text(), name, pin)
    sims, caps = [], {}
    for e in ("rise", "fall"):
        assert used[e] in runs, f"{name} {pin}: state {used[e]} used for {e} is not a sensitising state"
        h = edges.index(e) + 1
        at, first = runs[used[e]]
        sims += [(Entry(name, "timing", t.output, pin, f"cell_{e}", POINT),
                  max(r[0][(t.output, h)]["delay"] for r in runs.values())),
                 (Entry(name, "timing", t.output, pin, f"{e}_transition", POINT), at[(t.output, h)]["slew"]),
                 (Entry(name, "internal_power", t.output, pin, f"{e}_power", POINT), at[("E", h)])]
        caps["rise" if h == 1 else "fall"] = first[("C", h)]
    sims += [(Entry(name, "pin", pin, name=f"{e}_capacitance"), v) for e, v in caps.items()]
    sims.append((Entry(name, "pin", pin, name="capacitance"), (caps["rise"] + caps["fall"]) / 2))
    return sims


def releak(name, corner):
    """[(Entry, value)]: every leakage_power state of the cell and their mean, from the leakage bench."""
    core.ensure_extracted([name])
    t = ours(cells.get(name))
    vals, _ = benches.leakage_of(t.dut, corner, str(ROOT / "build" / "char" / "resim" / f"{name}_{corner}_leak_{os.getpid()}"),
                                 list(t.inputs))
    return [(Entry(name, "leakage", related=x["when"]), x["value"]) for x in vals] + \
        [(Entry(name, "cell", name="cell_leakage_power"), sum(x["value"] for x in vals) / len(vals))]


def arc_pin(name):
    t = ours(cells.get(name))
    return arcs(t.inputs, t.function, t.max_states)[-1][0]      # the arc with the most side-input states


def sims_for(name, corner="typ"):
    """The re-simulation of name's arc (and, for LEAK_CELL, its leakage), once per test run."""
    def make():
        return resimulate(name, corner, arc_pin(name)) + (releak(name, corner) if name == LEAK_CELL else [])
    return [(Entry(*e[:5], tuple(e[5])), v) for e, v in shared(f"resim_{name}_{corner}", make)]


@pytest.mark.parametrize("name", static_cells())
def test_table_matches_simulation(views, name):
    """Delay, transition, internal energy, pin capacitance (and leakage) within the spec's tolerance."""
    assert not liberty.resim_mismatches(views["typ"].read_text(), sims_for(name))


@pytest.mark.parametrize("name", static_cells())
def test_halved_delay_is_caught(views, name):
    sims = sims_for(name)
    text = views["typ"].read_text()
    damaged = halve_delay(text, name, arc_pin(name))
    assert damaged != text
    assert liberty.resim_mismatches(damaged, sims), "a halved delay went unnoticed"


def halve_delay(text, name, pin):
    """The Liberty text with cell_fall[POINT] of name/pin halved."""
    return liberty.scale_value(text, name, pin, "cell_fall", POINT, 0.5)


# just past the gate: the entry set 11 % off its re-simulated value is caught, 9 % off is not,
# each side, through the very comparison the test above makes
KIND = {"delay": lambda e: e.name.startswith("cell_"), "transition": lambda e: e.name.endswith("_transition"),
        "capacitance": lambda e: e.group == "pin", "energy": lambda e: e.group == "internal_power",
        "leakage": lambda e: e.group == "leakage"}
JUST = [(1.11, True), (0.89, True), (1.09, False), (0.91, False)]


@pytest.mark.parametrize("factor, caught", JUST, ids=lambda x: str(x).lower())
@pytest.mark.parametrize("kind", KIND)
def test_resim_gate_just_past(views, kind, factor, caught):
    sims = sims_for(LEAK_CELL)
    e, v = next((e, v) for e, v in sims if KIND[kind](e))
    text = liberty.set_entry(views["typ"].read_text(), e, v * factor)
    bad = [m for m in liberty.resim_mismatches(text, sims) if m.startswith(e.label() + ":")]
    assert bool(bad) == caught, f"{e.label()} at {factor} x its re-simulated {v:.6g}: {bad or 'passed'}"
