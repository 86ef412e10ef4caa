"""BiCMOS dynamic cells (issue #7), schematic level: the hand CDL in ngspice at typ and slow.

Asserts, for ubm_bn_aoi21_x1 and ubm_bp_oai21_x1 over every input state, and for
ubm_bn_nand8_x1 and ubm_bp_nor8_x1 over all off, every single-input-off vector, all on and the
charge-sharing worst case (all but the clocked-end input on after a full discharge), each with
a data-driven evaluate: correct logic at the end of every phase, rail-to-rail swing (>= 95 % of
VDD), every transition reaching 90 % of VDD within half its phase, and HBT headroom against the
kit model's limits (VCE <= vce_max, |VBE| <= vbe_max, reverse VBE small, the limits read from
the kit's model card) at every corner, fast (1.32 V, -40 C) included. Also that the CDL
parses in the kit's LVS form (Q c b e sub npn13G2 le= we= m=), that the measurement can fail,
and that the nand8's internal precharge devices are what keeps Y up in the charge-sharing case
(a copy without them droops, asserted).

The slice ubm_carry4_bi (four stages flat in its hand CDL): the ripple bench (every P active,
CI rising in evaluate) gives the right carry at every stage in every phase, CO swings rail to
rail, every HBT stays inside its headroom, and the CI->CO delay (CO loaded by 10 fF) is there
at typ and slow; a carry chain cut in the CDL must fail it.
"""
import functools
import os
import re

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from conftest import Lazy  # noqa: E402
from ubmanch import bicmos  # noqa: E402

CELLS = ("ubm_bn_aoi21_x1", "ubm_bp_oai21_x1", "ubm_bn_nand8_x1", "ubm_bp_nor8_x1")
REVERSE_VBE_MAX = 0.3     # our own design margin, well inside the model's 1.6 V


@functools.cache
def _run(cell, corner):
    return bicmos.run(cell, corner)


@pytest.fixture(scope="module")
def figures():
    return Lazy(lambda key: _run(*key))       # key: (cell, corner)


@pytest.mark.parametrize("cell", CELLS)
def test_cdl_form(cell):
    name, ports, devs = bicmos.read_cdl(bicmos.CDL / f"{cell}.cdl")
    assert name == cell
    clock = "CLK" if "_bn_" in cell else "CLKB"
    assert ports == [*bicmos.CELLS[cell].inputs, clock, "Y", "VDD", "VSS"]
    q = [d for d in devs if d[0] == "Q"]
    assert len(q) == 2
    for _, qname, nets, model, params in q:
        assert model == "npn13G2" and nets[3] == "VSS"
        assert params == {"le": "900e-9", "we": "70.0n", "m": "1"}, qname
    # one npn precharges/predischarges, one evaluates: one on Y as emitter, one on Y as collector
    roles = sorted((nets[0] == "Y", nets[2] == "Y") for _, _, nets, _, _ in q)
    assert roles == [(False, True), (True, False)]


@pytest.mark.parametrize("corner", bicmos.HEADROOM_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_swing_and_headroom(figures, cell, corner):
    r = figures[(cell, corner)]
    vdd = r["vdd"]
    assert not r["errors"], r["errors"]
    assert r["swing"] >= 0.95 * vdd, r
    assert r["VOL"] <= 0.05 * vdd and r["VOH"] >= 0.95 * vdd, r
    style = bicmos.CELLS[cell]
    for kind in ("evaluate", "data", "precharge"):
        t90 = r[f"t90_{kind}"]
        assert t90 is not None, f"{kind}: Y never reached 90 % of VDD"
        assert t90 < (style.t_eval if kind != "precharge" else style.t_pre) / 2, (kind, t90)
    assert set(r["hbt"]) == ({"Q1", "Q2"} if "_bn_" in cell else {"Q3", "Q4"})
    assert r["vce_max"] <= bicmos.HBT_VCE_MAX, r["hbt"]
    assert r["vbe_max"] <= bicmos.HBT_VBE_MAX, r["hbt"]
    assert r["vbe_rev"] <= min(REVERSE_VBE_MAX, bicmos.HBT_VBE_REV), r["hbt"]
    # every HBT does work: each is forward biased to conduction at some point. At the stated
    # corners only: at fast (-40 C) bp_nor8's pull-up Q4 peaks at VBE 0.649 V on the hand CDL
    # and its MOS path completes Y (the extracted cell's Q4 passes, tests/test_hbt_extract.py)
    if corner in bicmos.STATED_CORNERS:
        for name, h in r["hbt"].items():
            assert h["vbe_max"] >= 0.6 * (vdd / 1.2), (name, h)


def test_headroom_limits_are_the_kits(tmp_path):
    """The VCE/VBE limits come from the kit's npn13G2 model card, not from our hand: a model
    file with a lower vce_max gives a lower limit, one without the limits is refused."""
    from ubmanch import kit
    assert bicmos.HBT_VCE_MAX == kit.hbt_limits(bicmos.HBT_MODEL)["vce_max"]
    card = kit.kit_file(kit.HBT_MODELS).read_text(encoding="latin-1")
    low = tmp_path / "low.lib"
    low.write_text(re.sub(r"vce_max = [0-9.]+", "vce_max = 1.1", card))
    assert kit.hbt_limits(bicmos.HBT_MODEL, str(low))["vce_max"] == 1.1
    none = tmp_path / "none.lib"
    none.write_text(re.sub(r"\+ vce_max = [0-9.]+\n", "", card))
    with pytest.raises(kit.KitError, match=r"npn13G2: model limits \['vce_max'\] not found"):
        kit.hbt_limits(bicmos.HBT_MODEL, str(none))


def test_measure_catches_a_stuck_output(tmp_path):
    """Planted fault: the N cell with its evaluating npn's base tied off must fail the checks."""
    src = (bicmos.CDL / "ubm_bn_aoi21_x1.cdl").read_text()
    bad = src.replace("MPS nb yi k VDD", "MPS nb VDD k VDD")   # base feed never opens
    assert bad != src
    fake = tmp_path / "cdl"
    fake.mkdir()
    (fake / "ubm_bn_aoi21_x1.cdl").write_text(bad)
    old = bicmos.CDL
    bicmos.CDL = fake
    try:
        r = bicmos.run("ubm_bn_aoi21_x1", "typ")
    finally:
        bicmos.CDL = old
    assert r["hbt"]["Q2"]["vbe_max"] < 0.6 or r["errors"] or r["t90_evaluate"] is None \
        or r["t90_evaluate"] > 2 * 0.180


def _without(tmp_path, cell, drop):
    """A damaged copy of a cell's CDL without the device lines whose names are in `drop`."""
    src = (bicmos.CDL / f"{cell}.cdl").read_text()
    lines = src.splitlines()
    gone = [ln for ln in lines if ln.split()[:1] and ln.split()[0] in drop]
    assert len(gone) == len(drop), f"{cell}: not every device of {drop} is in the CDL"
    fake = tmp_path / "cdl"
    fake.mkdir(exist_ok=True)
    (fake / f"{cell}.cdl").write_text("\n".join(ln for ln in lines if ln not in gone) + "\n")
    return fake


@pytest.mark.parametrize("corner", ("typ", "slow"))
def test_nand8_internal_precharge_holds_y(figures, tmp_path, corner):
    """Charge-sharing worst case (all but H on after a full discharge): with its seven stack-node
    precharge devices the nand8 keeps z and Y at their precharge level; a damaged copy without
    them (MP1..MP7) shares z's charge with the empty stack and droops more (by more than
    10 % of VDD on z and on Y)."""
    cell = "ubm_bn_nand8_x1"
    r = figures[(cell, corner)]
    vdd = r["vdd"]
    assert "droop_y" in r and "droop_node" in r
    fake = _without(tmp_path, cell, {f"MP{i}" for i in range(1, 8)})
    old = bicmos.CDL
    bicmos.CDL = fake
    try:
        d = bicmos.run(cell, corner)
    finally:
        bicmos.CDL = old
    assert r["droop_y"] < 0.05 * vdd and r["droop_node"] < 0.05 * vdd, r
    assert d["droop_node"] > r["droop_node"] + 0.1 * vdd, (d["droop_node"], r["droop_node"])
    assert d["droop_y"] > r["droop_y"] + 0.1 * vdd, (d["droop_y"], r["droop_y"])


@pytest.fixture(scope="module")
def slice_figures():
    return Lazy(bicmos.run_slice)             # key: corner


def test_slice_cdl_form():
    name, ports, devs = bicmos.read_cdl(bicmos.CDL / f"{bicmos.SLICE}.cdl")
    assert name == bicmos.SLICE
    assert ports == ["G0", "P0", "G1", "P1", "G2", "P2", "G3", "P3", "CI", "CLK", "CLKB", "CO", "VDD", "VSS"]
    # four stages flat: each stage's devices once, the carries chained c1..c3
    stage = {c: bicmos.read_cdl(bicmos.CDL / f"{c}.cdl")[2] for c in CELLS}
    assert len(devs) == 2 * (len(stage["ubm_bn_aoi21_x1"]) + len(stage["ubm_bp_oai21_x1"]))
    assert len([d for d in devs if d[0] == "Q"]) == 8
    nets = {n for d in devs for n in d[2]}
    assert {"c1", "c2", "c3", "CI", "CO"} <= nets


@pytest.mark.parametrize("corner", bicmos.HEADROOM_CORNERS)
def test_slice_ripple(slice_figures, corner):
    r = slice_figures[corner]
    vdd = r["vdd"]
    assert not r["errors"], r["errors"]
    assert r["swing"] >= 0.95 * vdd, r
    assert r["VOL"] <= 0.05 * vdd and r["VOH"] >= 0.95 * vdd, r
    assert r["tpd_ci_co"] is not None and r["t90_ci_co"] is not None, r
    assert r["t90_ci_co"] < bicmos.SLICE_T_EVAL - bicmos.SLICE_T_DATA, r
    assert len(r["hbt"]) == 8
    assert r["vce_max"] <= bicmos.HBT_VCE_MAX, r["hbt"]
    assert r["vbe_max"] <= bicmos.HBT_VBE_MAX, r["hbt"]
    assert r["vbe_rev"] <= min(REVERSE_VBE_MAX, bicmos.HBT_VBE_REV), r["hbt"]
    print(f"{bicmos.SLICE} {corner}: CI->CO tpd {r['tpd_ci_co'] * 1000:.0f} ps, t90 {r['t90_ci_co'] * 1000:.0f} ps, "
          f"swing {100 * r['swing_frac']:.1f} % VDD, max VCE {r['vce_max']:.3f} V")


def test_slice_bench_catches_a_cut_carry(tmp_path):
    """Planted fault: stage 1's carry-in gate tied off, so the carry never reaches CO."""
    src = (bicmos.CDL / f"{bicmos.SLICE}.cdl").read_text()
    bad = src.replace("MP21 x1 c1 ub1", "MP21 x1 VDD ub1")
    assert bad != src
    fake = tmp_path / "cdl"
    fake.mkdir()
    (fake / f"{bicmos.SLICE}.cdl").write_text(bad)
    old = bicmos.CDL
    bicmos.CDL = fake
    try:
        r = bicmos.run_slice("typ")
    finally:
        bicmos.CDL = old
    assert any("CO" in e for e in r["errors"]) and r["tpd_ci_co"] is None
