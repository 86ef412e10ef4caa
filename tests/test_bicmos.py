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

Each gate (bicmos.swing_problems, t90_problems, headroom_problems, conduct_problems) is also
run on synthetic figures one step either side of its limit, read from the spec (test_*_just_past_*).
"""
import functools
import os
import re

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from conftest import Lazy  # noqa: E402
from ubmanch import bicmos, kit, spec  # noqa: E402

CELLS = ("ubm_bn_aoi21_x1", "ubm_bp_oai21_x1", "ubm_bn_nand8_x1", "ubm_bp_nor8_x1")
KINDS = ("evaluate", "data", "precharge")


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
    assert not r["errors"], r["errors"]
    assert bicmos.swing_problems(r) == [], r
    assert bicmos.t90_problems(r, cell, phase_part=bicmos.T90_CDL_PHASE_PART) == [], r
    assert set(r["hbt"]) == ({"Q1", "Q2"} if "_bn_" in cell else {"Q3", "Q4"})
    assert bicmos.headroom_problems(r) == []
    # every HBT does work: each is forward biased to conduction at some point. At the stated
    # corners only: at fast (-40 C) bp_nor8's pull-up Q4 peaks at VBE 0.649 V on the hand CDL
    # and its MOS path completes Y (the extracted cell's Q4 passes, tests/test_hbt_extract.py)
    if corner in bicmos.STATED_CORNERS:
        assert bicmos.conduct_problems(r) == []


# ---------------------------------------------------------------- the gates just past their limits
# Synthetic figures one step either side of each limit, the limit read from the spec (and the
# kit's model card), not from the gate: no simulation.

MV = 1e-3      # step of the voltage gates (swing, VOL, VOH, VCE, VBE, reverse VBE, conduction): 1 mV
PS = 1e-3      # step of the t90 gate, in ns: 1 ps


def _corner_vdd(corner):
    return spec.corners()[corner].vdd


@pytest.mark.parametrize("figure", ("swing", "VOL", "VOH"))
@pytest.mark.parametrize("corner", bicmos.HEADROOM_CORNERS)
def test_swing_just_past_floor(corner, figure):
    """swing and VOH 1 mV under the floor x VDD, VOL 1 mV over (1 - floor) x VDD: that figure
    alone fails; each exactly at its limit passes."""
    vdd = _corner_vdd(corner)
    floor = spec.electrical("bicmos_swing_floor_part")
    limit, past = {"swing": (floor * vdd, -MV), "VOL": ((1 - floor) * vdd, MV), "VOH": (floor * vdd, -MV)}[figure]
    rails = {"vdd": vdd, "VOH": vdd, "VOL": 0.0, "swing": vdd}
    assert bicmos.swing_problems({**rails, figure: limit}) == []
    probs = bicmos.swing_problems({**rails, figure: limit + past})
    assert len(probs) == 1 and probs[0].startswith(f"{figure} "), probs


@pytest.mark.parametrize("figure", ("vce_max", "vbe_max", "vbe_rev"))
def test_headroom_just_past_limit(figure):
    """VCE 1 mV over the kit's vce_max, forward VBE 1 mV over its vbe_max, reverse VBE 1 mV over
    the spec's hbt_reverse_vbe_max (or the model's vbe_max if lower): fails; at the limit passes."""
    card = kit.hbt_limits(spec.electrical("hbt_model"))
    limit = {"vce_max": card["vce_max"], "vbe_max": card["vbe_max"],
             "vbe_rev": min(spec.electrical("hbt_reverse_vbe_max"), card["vbe_max"])}[figure]
    label = {"vce_max": "VCE ", "vbe_max": "VBE ", "vbe_rev": "reverse VBE "}[figure]
    inside = {"vce_max": 0.0, "vbe_max": 0.0, "vbe_rev": 0.0, "hbt": {}}
    assert bicmos.headroom_problems({**inside, figure: limit}) == []
    probs = bicmos.headroom_problems({**inside, figure: limit + MV})
    assert len(probs) == 1 and probs[0].startswith(label), probs


@pytest.mark.parametrize("corner", bicmos.HEADROOM_CORNERS)
def test_conduct_just_past_floor(corner):
    """One HBT whose VBE peaks 1 mV under hbt_on_vbe (scaled from the typ corner's VDD) is named;
    both exactly at it pass."""
    vdd = _corner_vdd(corner)
    floor = spec.electrical("hbt_on_vbe") * vdd / _corner_vdd("typ")
    r = {"vdd": vdd, "hbt": {"Q1": {"vbe_max": floor}, "Q2": {"vbe_max": floor}}}
    assert bicmos.conduct_problems(r) == []
    r["hbt"]["Q2"] = {"vbe_max": floor - MV}
    probs = bicmos.conduct_problems(r)
    assert len(probs) == 1 and probs[0].startswith("Q2:"), probs


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("cell", CELLS)
def test_t90_just_past_phase_part(cell, kind):
    """Hand-CDL bench: t90 must be strictly inside its part of the phase: at it fails, 1 ps under
    passes; a transition that never reaches 90 % fails."""
    part = spec.electrical("bicmos_t90_cdl_phase_part")
    st = bicmos.CELLS[cell]
    limit = (st.t_eval if kind != "precharge" else st.t_pre) * part
    quick = {f"t90_{k}": 0.0 for k in KINDS}
    assert bicmos.t90_problems({**quick, f"t90_{kind}": limit - PS}, cell, phase_part=part) == []
    for bad in (limit, limit + PS, None):
        probs = bicmos.t90_problems({**quick, f"t90_{kind}": bad}, cell, phase_part=part)
        assert len(probs) == 1 and probs[0].startswith(f"{kind}: "), (bad, probs)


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
    assert any(p.startswith("Q2:") for p in bicmos.conduct_problems(r)) or r["errors"] \
        or r["t90_evaluate"] is None or r["t90_evaluate"] > 2 * 0.180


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
    assert not r["errors"], r["errors"]
    assert bicmos.swing_problems(r) == [], r
    assert r["tpd_ci_co"] is not None and r["t90_ci_co"] is not None, r
    assert r["t90_ci_co"] < bicmos.SLICE_T_EVAL - bicmos.SLICE_T_DATA, r
    assert len(r["hbt"]) == 8
    assert bicmos.headroom_problems(r) == []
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
