"""Dynamic (NORA) cells, electrical (issue #4): the Liberty data of the dynamic cells, droop
inside the noise margin, and faults that must be seen: a damaged precharge, an N -> N
cascade, a P/G swap in a 4-bit N,P,N,P chain (SPICE vs the Verilog models)."""
import itertools

import pytest

from conftest import ROOT
from ubmanch import cells, dynstudy, liberty
from ubmanch.char import core, logic
from ubmanch.char.margin import CELLS_N, CELLS_P, noise_margins
from ubmanch.char import benches, nora, slice as slice_kind

CORNERS = core.DEFAULT_CORNERS
DYN = CELLS_N + CELLS_P
SLICES = tuple(c.name for c in cells.cells(view="liberty") if logic.is_slice(c))     # ubm_carry4_dyn


@pytest.fixture(scope="session")
def extracted(built):
    return core.ensure_extracted(DYN + SLICES + ("ubm_pckbuf_x1",))


@pytest.fixture(scope="session")
def nm(extracted):
    """Noise margins, computed once per test run (one xdist worker computes, the others read)."""
    import fcntl
    import json
    import os
    cache = ROOT / "build" / "dyn" / f"nm_test.{os.getppid()}.json"
    cache.parent.mkdir(parents=True, exist_ok=True)
    with open(ROOT / "build" / "dyn" / ".nm.lock", "w") as fh:
        fcntl.flock(fh, fcntl.LOCK_EX)
        if not cache.exists():
            cache.write_text(json.dumps(noise_margins(CORNERS)[0]))
    return json.loads(cache.read_text())


# ---------------------------------------------------------------- Liberty

@pytest.mark.parametrize("corner", CORNERS)
def test_liberty_dynamic_cells(corner):
    lib = liberty.parse((liberty.VIEWS / f"{liberty.LIB_NAME}_{corner}.lib").read_text())
    for n in DYN:
        c = cells.get(n)
        p = logic.pol(c)
        cell = lib.group("cell", n)
        assert cell is not None, f"{n} missing from the {corner} Liberty"
        pins = {g.name: g for g in cell.groups_of("pin")}
        assert set(pins) == set(c.inputs) | {c.clock} | set(c.outputs)
        assert pins[c.clock].attrs.get("clock") == "true", f"{n}: clock pin not a clock"
        assert 0 < float(pins[c.clock].attrs["capacitance"]) < 0.1
        y = pins["Y"]
        arcs = {t.attrs["related_pin"]: t for t in y.groups_of("timing")}
        assert set(arcs) == set(c.inputs) | {c.clock}
        ck = arcs[c.clock]
        assert ck.attrs["timing_sense"] == "negative_unate" and ck.attrs["timing_type"] == "combinational"
        for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            tab = ck.table(kind)
            assert len(tab) == 7 and all(len(r) == 7 and all(v > 0 for v in r) for r in tab), (n, kind)
        ev, other = ("fall", "rise") if p.n else ("rise", "fall")
        for pin in c.inputs:
            t = arcs[pin]
            assert t.attrs["timing_sense"] == "negative_unate"
            assert t.table(f"cell_{ev}") is not None and t.table(f"cell_{other}") is None, \
                f"{n} {pin}: a data arc must time only the legal evaluate edge"
            con = [g for g in pins[pin].groups_of("timing") if g.attrs.get("related_pin") == c.clock]
            assert len(con) == 1 and con[0].attrs["timing_type"] == ("setup_rising" if p.n else "setup_falling")
            tab = con[0].table("fall_constraint" if p.n else "rise_constraint")
            assert tab is not None and len(tab) == 4 and all(len(r) == 4 for r in tab)
        leaks = cell.groups_of("leakage_power")
        assert len(leaks) == 2 ** (len(c.inputs) + 1)
    buf = lib.group("cell", "ubm_pckbuf_x1")
    pins = {g.name: g for g in buf.groups_of("pin")}
    for out, sense in (("CLK", "positive_unate"), ("CLKB", "negative_unate")):
        t = pins[out].group("timing")
        assert t.attrs["related_pin"] == "CK" and t.attrs["timing_sense"] == sense
        assert all(len(t.table(k)) == 7 for k in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))


@pytest.mark.parametrize("corner", CORNERS)
@pytest.mark.parametrize("name", SLICES)
def test_liberty_dynamic_slice(name, corner):
    """The NORA slice: CLK and CLKB both clocks; CLK -> CO positive_unate evaluate only (an N stage
    launches), CLKB -> CO negative_unate evaluate and predischarge; data arcs evaluate only with the
    edge CO really makes, each pin's unateness its stage's legal edge (N rises, P falls); setup of each
    data pin to the evaluate edge of its stage's clock; leakage per state."""
    lib = liberty.parse((liberty.VIEWS / f"{liberty.LIB_NAME}_{corner}.lib").read_text())
    c = cells.get(name)
    cell = lib.group("cell", name)
    assert cell is not None, f"{name} missing from the {corner} Liberty"
    pins = {g.name: g for g in cell.groups_of("pin")}
    assert set(pins) == set(c.inputs) | {c.clock} | set(c.outputs)
    for ck in ("CLK", "CLKB"):
        assert pins[ck].attrs.get("clock") == "true", f"{name}: {ck} not a clock"
        assert 0 < float(pins[ck].attrs["capacitance"]) < 0.1
    co = pins["CO"]
    arcs = {t.attrs["related_pin"]: t for t in co.groups_of("timing")}
    assert set(arcs) == set(c.inputs) | {c.clock}
    assert arcs["CLK"].attrs["timing_sense"] == "positive_unate"
    assert arcs["CLKB"].attrs["timing_sense"] == "negative_unate"
    assert arcs["CLK"].table("cell_rise") and arcs["CLK"].table("cell_fall") is None
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        tab = arcs["CLKB"].table(kind)
        assert len(tab) == 7 and all(len(r) == 7 and all(v > 0 for v in r) for r in tab), (name, kind)
    for pin in logic.data_pins(c):
        p = logic.pin_pol(c, pin)
        t = arcs[pin]
        assert t.attrs["timing_sense"] == ("positive_unate" if p.n else "negative_unate"), pin
        assert t.table("cell_rise") is not None and t.table("cell_fall") is None, \
            f"{name} {pin}: a data arc must time only the legal evaluate edge"
        con = [g for g in pins[pin].groups_of("timing") if g.attrs.get("timing_type", "").startswith("setup")]
        assert len(con) == 1 and con[0].attrs["related_pin"] == ("CLK" if p.n else "CLKB"), pin
        assert con[0].attrs["timing_type"] == ("setup_rising" if p.n else "setup_falling"), pin
        tab = con[0].table("fall_constraint" if p.n else "rise_constraint")
        assert tab is not None and len(tab) == 4 and all(len(r) == 4 for r in tab)
    assert len(cell.groups_of("leakage_power")) == 2 * len(logic.slice_leak_states(c))
    # the evaluate path from CLK (the carry through all four stages) is the longest clock arc
    assert arcs["CLK"].table("cell_rise")[POINT[0]][POINT[1]] >= arcs["G3"].table("cell_rise")[POINT[0]][POINT[1]]


def test_failed_point_is_named(extracted, tmp_path, monkeypatch):
    """A run that stops names the cell, the arc and the table point."""
    bad = tmp_path / "broken.spice"
    bad.write_text(core.netlist("ubm_dn_nand4_x1").read_text().replace("sg13_lv_nmos", "no_such_model"))
    monkeypatch.setattr(core, "netlist", lambda name: bad)
    conv = core.conventions()
    c = cells.get("ubm_dn_nand4_x1")
    with pytest.raises(core.CharError) as e:
        benches.data(c.name, "typ", conv, "A", {"B": 1, "C": 1, "D": 1}, [(2, 3)], str(tmp_path / "run"),
                     logic.pol(c), logic.pol(c), nora.DATA_CLK_SLEW)
    msg = str(e.value)
    assert "ubm_dn_nand4_x1" in msg and "A->Y" in msg and f"slew={conv['index_1'][2]}" in msg \
        and f"load={conv['index_2'][3]}" in msg, msg


# ---------------------------------------------------------------- droop and noise margin

@pytest.mark.parametrize("corner", CORNERS)
def test_noise_margin_is_measured(nm, corner):
    vdd = core.CORNERS[corner].vdd
    for side in ("N", "P"):
        assert dynstudy.noise_margin_problems(nm[corner][side]["margin"], vdd) == [], nm[corner][side]


@pytest.mark.parametrize("name", DYN)
def test_intact_droop_inside_margin(nm, name):
    c = cells.get(name)
    side = "N" if logic.pol(c).n else "P"
    res = dynstudy.droop_study(CORNERS, names=(name,), damaged=False)["intact"]
    for corner in CORNERS:
        r = res[(name, corner)]
        assert dynstudy.droop_problems(r["droop"], nm[corner][side]["margin"]) == [], f"{name} {corner}: droop {r}"


@pytest.mark.parametrize("corner", CORNERS)
def test_damaged_precharge_is_seen(nm, corner):
    """nand8 without the precharge device of its top stack node (under A): Y shares charge
    with that empty node. The damaged copy droops past the droop budget (part of the noise
    margin, dynstudy.DROOP_BUDGET_PART); the intact cell stays inside it."""
    c = cells.get("ubm_dn_nand8_x1")
    net, _ = dynstudy.damaged_netlist("ubm_dn_nand8_x1", "A", "B")
    vec = {q: int(q == "A") for q in c.inputs}
    intact = dynstudy.droop_bench("ubm_dn_nand8_x1", corner, [vec])[0]["droop"]
    damaged = dynstudy.droop_bench("ubm_dn_nand8_x1", corner, [vec], net=net)[0]["droop"]
    assert damaged > intact + 0.1, f"damaged {damaged:.3f} V vs intact {intact:.3f} V"
    m = nm[corner]["N"]["margin"]
    # strictly past the budget, as before the gate moved into dynstudy
    assert not dynstudy.droop_problems(intact, m) and damaged > dynstudy.DROOP_BUDGET_PART * m, \
        f"budget {dynstudy.DROOP_BUDGET_PART * m:.3f} V: intact {intact:.3f} V, damaged {damaged:.3f} V"


MV = 1e-3      # step of the droop and noise-margin gates: 1 mV


def _spec_part(key):
    from ubmanch import spec
    return spec.electrical(key)


@pytest.mark.parametrize("side", ("floor", "ceiling"))
@pytest.mark.parametrize("corner", CORNERS)
def test_noise_margin_just_past_bounds(corner, side):
    """Synthetic margins, no simulation: 1 mV outside the spec's floor / ceiling part of VDD fails,
    exactly at it fails too (strict), 1 mV inside passes."""
    vdd = core.CORNERS[corner].vdd
    bound = _spec_part(f"noise_margin_{side}_part") * vdd
    out = -MV if side == "floor" else MV
    assert len(dynstudy.noise_margin_problems(bound + out, vdd)) == 1
    assert len(dynstudy.noise_margin_problems(bound, vdd)) == 1
    assert dynstudy.noise_margin_problems(bound - out, vdd) == []


@pytest.mark.parametrize("corner", CORNERS)
def test_droop_just_past_budget(corner):
    """Synthetic figures, no simulation: with a margin midway between the spec's noise-margin
    bounds, a droop 1 mV over the budget (droop_budget_part x margin) fails, at it fails
    (strict), 1 mV under passes."""
    vdd = core.CORNERS[corner].vdd
    margin = (_spec_part("noise_margin_floor_part") + _spec_part("noise_margin_ceiling_part")) / 2 * vdd
    budget = _spec_part("droop_budget_part") * margin
    assert len(dynstudy.droop_problems(budget + MV, margin)) == 1
    assert len(dynstudy.droop_problems(budget, margin)) == 1
    assert dynstudy.droop_problems(budget - MV, margin) == []


# ---------------------------------------------------------------- cascades

@pytest.mark.parametrize("corner", CORNERS)
def test_nn_cascade_gives_wrong_carry(extracted, corner):
    vdd = core.CORNERS[corner].vdd
    y1, y2 = dynstudy.cascade_two(corner, legal=False)
    assert y1 < vdd / 2, "first stage should evaluate (Y1 = !c1 = 0)"
    assert y2 < vdd / 2, f"N -> N: Y2 = {y2:.3f} V; the Boolean value is 1, the race must have discharged it"


@pytest.mark.parametrize("corner", CORNERS)
def test_np_chain_gives_right_carry(extracted, corner):
    vdd = core.CORNERS[corner].vdd
    y1, y2 = dynstudy.cascade_two(corner, legal=True)
    assert y1 < vdd / 2 and y2 > vdd / 2, f"N -> P: Y1 {y1:.3f} V, Y2 {y2:.3f} V; expected 0, 1"


@pytest.fixture(scope="module")
def verilog_good():
    return dynstudy.verilog_chain()


def test_verilog_chain_is_boolean(verilog_good):
    for v, got in zip(dynstudy.CHAIN_VECTORS, verilog_good):
        c = dynstudy.carry(*v)
        assert got == dict(C1N=1 - c[0], C2=c[1], C3N=1 - c[2], CO=c[3]), v


@pytest.mark.parametrize("corner", CORNERS)
def test_spice_chain_matches_verilog(extracted, verilog_good, corner):
    rows = dynstudy.spice_chain(corner)
    for r, v in zip(rows, verilog_good):
        assert r["got"] == v, f"{r['vector']}: SPICE {r['got']} ({r['volts']}) vs Verilog {v}"


@pytest.mark.parametrize("corner", CORNERS)
def test_pg_swap_is_seen(extracted, verilog_good, corner):
    rows = dynstudy.spice_chain(corner, swap_stage=2)
    diff = [r["vector"] for r, v in zip(rows, verilog_good) if r["got"] != v]
    assert diff, "P and G swapped on stage 2 gave the Verilog model's outputs on every vector"
    assert ((0, 1, 1, 1), (0, 0, 0, 0), 0) in diff     # bit 2: P=1, G=0, carry in 0


# ---------------------------------------------------------------- Liberty numbers vs the bench
# The dynamic tables are not rebuilt in full here (the setup bisections alone cost ~15
# CPU-min); instead, with the characteriser's own benches at one table point: per cell, both
# edges of the clock arc (delay worst over every conducting state, transition and internal
# energy in the state the Liberty used) and one data arc (delay, transition); for SETUP_CELL,
# every leakage state and one setup point. Each entry must agree within the spec's 'resim'
# tolerance (liberty.resim_mismatches).
import re  # noqa: E402

from conftest import shared  # noqa: E402

POINT = (2, 5)          # off the diagonal, so swapped indexes are caught too
SETUP_CELL = "ubm_dn_nand4_x1"      # its leakage bench and one setup point are re-run too
SETUP_POINT = (1, 1)    # inside the constraint table, off its edges
Entry = liberty.Entry


def _lib_text(corner="typ"):
    return (liberty.VIEWS / f"{liberty.LIB_NAME}_{corner}.lib").read_text()


def _note(text, name, out, related):
    """The comment of name's timing group on `out` related to `related` (it names the states used)."""
    cell = liberty.split_cells(text)[1][name]
    m = re.search(r"/\* ([^\n]*) \*/\n\s*related_pin : \"" + related + '";', cell[cell.index(f"    pin ({out}) {{"):])
    assert m, f"{name} {related}->{out}: no note in the Liberty"
    return m.group(1)


def _used(note, pattern, runs, what):
    m = re.search(pattern, note)
    assert m and m.group(1) in runs, f"{what}: the state the Liberty used ({note}) is not one re-simulated"
    return runs[m.group(1)]


def dyn_resim(name, corner="typ"):
    """[(Entry, value)] of the clock arc and the last data arc at POINT."""
    c = cells.get(name)
    conv = core.conventions()
    run = ROOT / "build" / "dyn" / "resim"
    text = _lib_text(corner)
    if logic.is_slice(c):
        return slice_resim(c, corner, conv, run, text)
    p = logic.pol(c)
    edges = {1: p.edge(1 - p.ypre), 2: p.edge(p.ypre)}        # Y in evaluate, in precharge
    runs = {logic.when(s): benches.pulse(core.dut(name), corner, conv, c.clock, p.pre, {"Y": (edges[1], edges[2])}, s,
                                         [POINT], str(run / f"{name}_{corner}_ck{k}"), f"{name} resim")[0][0]
            for k, s in enumerate(logic.clock_states(c))}
    # the clock edge with the network off at POINT's slew: the arc's energy is net of it, as the Liberty's
    off = benches.pulse(core.dut(name), corner, conv, c.clock, p.pre, {}, {q: 1 - p.act for q in c.inputs},
                        [(POINT[0], 0)], str(run / f"{name}_{corner}_ckonly"), f"{name} resim")[0][0]
    note = _note(text, name, "Y", c.clock)
    sims = []
    for h, pat in ((1, r"evaluate \(network conducting, worst state (\S+)\)"), (2, r"charge \(worst state (\S+)\)")):
        e, r = edges[h], _used(note, pat, runs, f"{name} {c.clock} half {h}")
        sims += [(Entry(name, "timing", "Y", c.clock, f"cell_{e}", POINT), max(x[("Y", h)]["delay"] for x in runs.values())),
                 (Entry(name, "timing", "Y", c.clock, f"{e}_transition", POINT), r[("Y", h)]["slew"]),
                 (Entry(name, "internal_power", "Y", c.clock, f"{e}_power", POINT), r[("E", h)] - off[("E", h)])]
    pin, states = logic.data_arcs(c)[-1]
    runs = {logic.when(s): benches.data(name, corner, conv, pin, s, [POINT], str(run / f"{name}_{corner}_{pin}{k}"),
                                        p, p, nora.DATA_CLK_SLEW)[0][0]
            for k, s in enumerate(states)}
    r = _used(_note(text, name, "Y", pin), r"worst, used: (\S+)$", runs, f"{name} {pin}")
    # no data-arc energy: those entries are known wrong (issue #14) and this very bench gives them
    return sims + [(Entry(name, "timing", "Y", pin, f"cell_{edges[1]}", POINT), max(x["delay"] for x in runs.values())),
                   (Entry(name, "timing", "Y", pin, f"{edges[1]}_transition", POINT), r["slew"])]


def slice_resim(c, corner, conv, run, text):
    """The slice: CLK -> CO evaluate (delay worst of the CLK launch states, transition in the one
    the Liberty used) and CI -> CO (its one state)."""
    po = logic.out_pol(c)
    y, ev = c.outputs[0], po.edge(1 - po.ypre)
    runs = {}
    for k, s in enumerate(logic.slice_clock_states(c)["CLK"]):
        fn, a = slice_kind.pulse_job(c, corner, conv, "CLK", s, [POINT], run / f"{c.name}_{corner}_ck{k}")
        runs[logic.when(s)] = fn(*a)[0][0][(y, 1)]
    r = _used(_note(text, c.name, y, "CLK"), r"used: (\S+)", runs, f"{c.name} CLK")
    sims = [(Entry(c.name, "timing", y, "CLK", f"cell_{ev}", POINT), max(x["delay"] for x in runs.values())),
            (Entry(c.name, "timing", y, "CLK", f"{ev}_transition", POINT), r["slew"])]
    runs = {logic.when(s): benches.data(c.name, corner, conv, "CI", s, [POINT], str(run / f"{c.name}_{corner}_CI{k}"),
                                        logic.pin_pol(c, "CI"), po, nora.DATA_CLK_SLEW)[0][0]
            for k, s in enumerate(logic.arc_states(c, "CI"))}
    r = _used(_note(text, c.name, y, "CI"), r"side state (\S+)", runs, f"{c.name} CI")
    return sims + [(Entry(c.name, "timing", y, "CI", f"cell_{ev}", POINT), max(x["delay"] for x in runs.values())),
                   (Entry(c.name, "timing", y, "CI", f"{ev}_transition", POINT), r["slew"])]


def _entries(raw):
    return [(Entry(*e[:5], tuple(e[5])), v) for e, v in raw]


def dsim(name, corner="typ"):
    """dyn_resim once per cell and test run, shared by the xdist workers."""
    return _entries(shared(f"dresim_{name}_{corner}", lambda: dyn_resim(name, corner)))


def dleak(corner="typ"):
    """SETUP_CELL's leakage bench: every leakage_power state and their mean (cell_leakage_power)."""
    def make():
        fn, a = nora.leak_job(cells.get(SETUP_CELL), corner, ROOT / "build" / "dyn" / "resim" / f"{SETUP_CELL}_{corner}_leak")
        vals = fn(*a)[0]
        return [(Entry(SETUP_CELL, "leakage", related=x["when"]), x["value"]) for x in vals] + \
            [(Entry(SETUP_CELL, "cell", name="cell_leakage_power"), sum(x["value"] for x in vals) / len(vals))]
    return _entries(shared(f"dleak_{SETUP_CELL}_{corner}", make))


def dsetup(nm, corner="typ"):
    """SETUP_CELL's setup of its last data pin at SETUP_POINT: the setup bench's root search from the
    widest bracket, worst of the pin's side states, droop limit from this run's noise margin as in
    the characteriser."""
    def make():
        c = cells.get(SETUP_CELL)
        p = logic.pol(c)
        crit = nora.SETUP_MARGIN_PART * nm[corner]["N" if p.n else "P"]["margin"]
        pin, states = logic.data_arcs(c)[-1]
        v = max(benches.setup(SETUP_CELL, corner, core.conventions(), pin, s, crit,
                              str(ROOT / "build" / "dyn" / "resim" / f"{SETUP_CELL}_{corner}_setup_{pin}{k}"),
                              p, c.clock, "Y", [SETUP_POINT])[0][SETUP_POINT]
                for k, s in enumerate(states))
        return [(Entry(SETUP_CELL, "timing", pin, c.clock, "fall_constraint" if p.n else "rise_constraint",
                       SETUP_POINT), v)]
    return _entries(shared(f"dsetup_{SETUP_CELL}_{corner}", make))


@pytest.mark.parametrize("name", DYN + SLICES)
def test_dynamic_table_matches_simulation(extracted, name):
    assert not liberty.resim_mismatches(_lib_text(), dsim(name))


def test_dynamic_leakage_matches_simulation(extracted):
    assert not liberty.resim_mismatches(_lib_text(), dleak())


def test_dynamic_setup_matches_simulation(extracted, nm):
    assert not liberty.resim_mismatches(_lib_text(), dsetup(nm))


@pytest.mark.parametrize("name", DYN + SLICES)
def test_dynamic_halved_delay_is_caught(extracted, name):
    sims = dsim(name)
    text = _lib_text()
    c = cells.get(name)
    po = logic.out_pol(c)
    damaged = liberty.scale_value(text, name, c.clock, f"cell_{po.edge(1 - po.ypre)}", POINT, 0.5,
                                  after=f"pin ({c.outputs[0]})")
    assert damaged != text
    assert liberty.resim_mismatches(damaged, sims), "a halved clock-arc delay went unnoticed"


# just past the gate: SETUP_CELL's entry of each kind set 11 % off its re-simulated value is
# caught, 9 % off is not, each side, through the very comparison the tests above make
KIND = {"delay": lambda e: e.name.startswith("cell_"), "transition": lambda e: e.name.endswith("_transition"),
        "energy": lambda e: e.group == "internal_power", "leakage": lambda e: e.group == "leakage",
        "setup": lambda e: e.name.endswith("_constraint")}


@pytest.mark.parametrize("factor, caught", [(1.11, True), (0.89, True), (1.09, False), (0.91, False)],
                         ids=lambda x: str(x).lower())
@pytest.mark.parametrize("kind", KIND)
def test_dynamic_resim_gate_just_past(extracted, nm, kind, factor, caught):
    sims = dsim(SETUP_CELL) + dleak() + dsetup(nm)
    e, v = next((e, v) for e, v in sims if KIND[kind](e))
    text = liberty.set_entry(_lib_text(), e, v * factor)
    bad = [m for m in liberty.resim_mismatches(text, sims) if m.startswith(e.label() + ":")]
    assert bool(bad) == caught, f"{e.label()} at {factor} x its re-simulated {v:.6g}: {bad or 'passed'}"


def test_pckbuf_table_matches_simulation(extracted):
    """CK -> CLK, CLKB: delays, transitions and internal energies (half the CK edge's each, as the Liberty)."""
    conv = core.conventions()
    r = benches.pulse(core.dut("ubm_pckbuf_x1"), "typ", conv, "CK", 0, {"CLK": ("rise", "fall"),
                      "CLKB": ("fall", "rise")}, {}, [POINT],
                      str(ROOT / "build" / "dyn" / "resim" / "pckbuf"), "pckbuf resim")[0][0]
    sims = []
    for out, h_rise in (("CLK", 1), ("CLKB", 2)):
        for e, h in (("rise", h_rise), ("fall", 3 - h_rise)):
            sims += [(Entry("ubm_pckbuf_x1", "timing", out, "CK", f"cell_{e}", POINT), r[(out, h)]["delay"]),
                     (Entry("ubm_pckbuf_x1", "timing", out, "CK", f"{e}_transition", POINT), r[(out, h)]["slew"]),
                     (Entry("ubm_pckbuf_x1", "internal_power", out, "CK", f"{e}_power", POINT), r[("E", h)] / 2)]
    assert not liberty.resim_mismatches(_lib_text(), sims)
