"""Extracted layout vs Verilog model: the same vectors into ngspice (typ, slow) and
Icarus give the same outputs at every sample; a wiring fault in the netlist is caught."""
import pytest

from conftest import built_cells
from ubmanch import cells, equiv, extract, spec

# built cells whose Magic extraction ngspice can run today (cells.VIEW_PENDING["extraction"] names the rest)
CELLS = [c.name for c in cells.cells(view="extraction")]
SLICES = [n for n in CELLS if cells.get(n).style == "slice"]
# longest transients first, so parallel workers finish together
RUNS = sorted(((n, k) for n in CELLS for k in ("typ", "slow")), key=lambda r: -equiv.stimulus(cells.get(r[0])).stop)


@pytest.mark.parametrize("name,corner", RUNS)
def test_extracted_matches_verilog(built, tmp_path, name, corner):
    r = equiv.check(name, corner, folder=tmp_path)
    assert r.samples > 0
    assert r.ok, f"{len(r.mismatches)} mismatching samples:\n" + "\n".join(r.mismatches[:20])


MV = 1e-3      # step of the sampling threshold: 1 mV


@pytest.mark.parametrize("corner", spec.shipped())
def test_threshold_just_past_high(corner):
    """The sampling gate, no simulation: a sample 1 mV under HI x VDD (spec equiv_logic_high_part)
    is no logic 1, nor one exactly at it (the gate is strict); 1 mV over is."""
    vdd = spec.corners()[corner].vdd
    hi = spec.electrical("equiv_logic_high_part") * vdd
    assert equiv.level(hi - MV, vdd) == "x" and equiv.level(hi, vdd) == "x"
    assert equiv.level(hi + MV, vdd) == "1"


@pytest.mark.parametrize("corner", spec.shipped())
def test_threshold_just_past_low(corner):
    """A sample 1 mV over LO x VDD (spec equiv_logic_low_part) is no logic 0, nor one exactly at
    it (strict); 1 mV under is."""
    vdd = spec.corners()[corner].vdd
    lo = spec.electrical("equiv_logic_low_part") * vdd
    assert equiv.level(lo + MV, vdd) == "x" and equiv.level(lo, vdd) == "x"
    assert equiv.level(lo - MV, vdd) == "0"


def test_swapped_inputs_are_caught(built, tmp_path):
    c = cells.get("ubm_aoi21_x1")
    net = extract.extract_ours(c, out_dir=tmp_path / "extract")
    bad = equiv.swap_ports(net, "A1", "B1", tmp_path / "swapped.spice")
    r = equiv.check(c.name, "typ", netlist=bad, folder=tmp_path / "run")
    assert not r.ok, "A1<->B1 swapped in the extracted netlist, yet every sample matched"
    assert all(m.startswith("ubm_aoi21_x1 typ: Y at t=") and "vector" in m for m in r.mismatches)


@pytest.mark.parametrize("name,a,b", [(n, a, b) for n in SLICES for a, b in (("G0", "P0"), ("G1", "P1"))])
def test_swapped_slice_ports_are_caught(built, tmp_path, name, a, b):
    c = cells.get(name)
    net = extract.extract_ours(c, out_dir=tmp_path / "extract")
    bad = equiv.swap_ports(net, a, b, tmp_path / "swapped.spice")
    r = equiv.check(c.name, "typ", netlist=bad, folder=tmp_path / "run")
    assert not r.ok, f"{a}<->{b} swapped in the extracted {name} netlist, yet every sample matched"
    assert all(m.startswith(f"{name} typ: CO at t=") for m in r.mismatches)


def test_slice_vectors_exercise_every_stage():
    """Every stage of every slice sees all 8 rows of its AOI/OAI table (its G, P and carry
    in) with the stages above propagating, and CO follows the carry rippled from CI both ways."""
    for n in SLICES:
        c = cells.get(n)
        data, act = equiv.data_pins(c), equiv.active(c)
        seen = {k: set() for k in range(len(c.stages))}
        ripple, prev = set(), None
        for v, _ in equiv.slice_vectors(c):
            s = {p: int(b == act[p]) for p, b in equiv._bits(v, data).items()}   # logical 1 = active
            carry = s["CI"]
            for k in range(len(c.stages)):
                if all(s[f"P{j}"] and not s[f"G{j}"] for j in range(k + 1, len(c.stages))):
                    seen[k].add((s[f"G{k}"], s[f"P{k}"], carry))
                carry = s[f"G{k}"] | (s[f"P{k}"] & carry)
            prop = all(s[f"P{j}"] and not s[f"G{j}"] for j in range(len(c.stages)))
            if prop and prev is not None and prev != s["CI"]:
                ripple.add(s["CI"])          # CI changed, every stage propagating before and after
            prev = s["CI"] if prop else None
        assert all(len(rows) == 8 for rows in seen.values()), (n, seen)
        assert ripple == {0, 1}, (n, ripple)


def test_cells_left_out_are_named():
    """Every built cell is either checked here or listed, with its reason, as pending."""
    left = set(built_cells()) - set(CELLS)
    assert left == {n for n, _ in cells.pending("extraction")}
    assert all(why for _, why in cells.pending("extraction"))


def test_phase_is_sized_from_the_liberty(monkeypatch):
    """The bench phase comes from each cell's own Liberty: 3 ns where that covers the slowest
    edge, 4 ns for the BiCMOS slice (a late CI ripples four stages at slow); a cell the Liberty
    lacks is named, never benched on a guess."""
    from ubmanch import liberty
    assert equiv.period(cells.get("ubm_dn_aoi21_x1")) == equiv.PERIOD
    assert equiv.period(cells.get("ubm_carry4_bi")) == 4e-9
    monkeypatch.setattr(equiv, "_lib", lambda corner: liberty.parse("library (empty) { }"))
    with pytest.raises(equiv.EquivError, match=r"ubm_carry4_bi: not in the typ Liberty"):
        equiv.period(cells.get("ubm_carry4_bi"))


def test_stalled_run_is_named(built, tmp_path, monkeypatch):
    """The BiCMOS slice's slow run stalls in an npn13G2 ('timestep too small') under plain
    trapezoidal integration; without the fallbacks the check stops naming the cell, corner and
    cause instead of reporting samples with no value."""
    from ubmanch.char import batch
    monkeypatch.setattr(batch, "FALLBACKS", ())
    with pytest.raises(equiv.EquivError, match=r"ubm_carry4_bi slow: ngspice stalled \('timestep too small'\)"):
        equiv.check("ubm_carry4_bi", "slow", folder=tmp_path)
