"""Magic extraction of the BiCMOS cells (issue #7 item 4): the kit npn13G2 PCells come out as
`X.. c b e sub npn13G2 Nx=1` on the right nets, and the extracted netlist (devices + C + R)
works in the bench of ubmanch/bicmos.py within the limits tests/test_bicmos.py sets for the CDL.

The cells are drawn from their plans (planned in the cell table, not built), as in
tests/test_bicmos_layout.py. Planted faults: a layout with an emitter's Metal1 link cut must
stop the extraction; an extracted netlist with an emitter moved to a floating net must fail
the structure check.
"""
import collections
import os

import pytest

os.environ["PDK"] = "ihp-sg13g2"
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

from conftest import Lazy  # noqa: E402
from ubmanch import bicmos, build, cells, extract, faults, spec  # noqa: E402
from ubmanch.units import si  # noqa: E402

CELLS = ("ubm_bn_aoi21_x1", "ubm_bp_oai21_x1", "ubm_bn_nand8_x1", "ubm_bp_nor8_x1")
KINDS = ("evaluate", "data", "precharge")


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    d = tmp_path_factory.mktemp("hbt_extract")
    out = {}
    for n in CELLS:
        c = cells.get(n)
        ly, _, _ = build.draw(c)
        gds = d / f"{n}.gds"
        build.write(ly, gds)
        out[n] = extract.extract(gds, n, c.pins, n, d / "extract")
    return out


def structure(cell, netlist):
    """Differences between the extracted netlist and the hand CDL ([] when none): the npn
    devices by their port-connected terminals (inner nets by a consistent renaming), model and
    Nx, substrate on VSS; the MOS devices by total width per model and length."""
    _, cports, cdevs = bicmos.read_cdl(bicmos.CDL / f"{cell}.cdl")
    ports, body = bicmos.read_extracted(netlist)
    errs = []
    if ports != cports:
        errs.append(f"ports {ports} != CDL {cports}")
    ext = [ln.split() for ln in body if ln[0] in "Xx"]
    q_ext = [f for f in ext if len(f) > 5 and f[5] == bicmos.HBT_MODEL]
    for f in q_ext:
        if f[6:] != ["Nx=1"]:
            errs.append(f"{f[0]}: parameters {f[6:]}, not Nx=1")
        if f[4] != "VSS":
            errs.append(f"{f[0]}: substrate on {f[4]}, not VSS")
    key = lambda nets, ps: tuple(n if n in ps else "*" for n in nets)  # noqa: E731
    want = sorted(key(d[2][:3], cports) for d in cdevs if d[0] == "Q")
    got = sorted(key(f[1:4], ports) for f in q_ext)
    if got != want:
        errs.append(f"npn (c, b, e) on ports {got}, CDL {want}")
    # inner nets: CDL inner net <-> extracted inner net one to one over the npn terminals
    pairs = set()
    for d in (d for d in cdevs if d[0] == "Q"):
        f = next((f for f in q_ext if key(f[1:4], ports) == key(d[2][:3], cports)), None)
        if f:
            pairs |= {(a, b) for a, b in zip(d[2][:3], f[1:4]) if a not in cports}
    for side in (0, 1):
        c = collections.Counter(p[side] for p in pairs)
        errs += [f"inner npn net {n} maps to more than one net: {sorted(pairs)}" for n, k in c.items() if k > 1]
    wc, we = collections.Counter(), collections.Counter()    # nm of width per (model, l nm)
    for kind, _, _, model, p in cdevs:
        if kind == "M":
            wc[(model, round(si(p["l"]) * 1e9))] += round(si(p["w"]) * float(p.get("m", 1)) * 1e9)
    for f in ext:
        if f[5] != bicmos.HBT_MODEL:
            p = dict(x.split("=", 1) for x in f[6:])
            we[(f[5], round(si(p["l"]) * 1e9))] += round(si(p["w"]) * 1e9)
    if wc != we:
        errs.append(f"MOS width per (model, l nm): extracted {dict(we)}, CDL {dict(wc)}")
    return errs


@pytest.mark.parametrize("cell", CELLS)
def test_hbt_lines(netlists, cell):
    assert structure(cell, netlists[cell]) == []
    q = bicmos.hbts(cell, netlists[cell])
    assert len(q) == len(bicmos.hbts(cell)) == 2
    # the evaluating npn: collector Y, emitter VSS; the (pre)charging one: collector VDD, emitter Y
    assert sorted((c, e) for _, c, _, e in q) == [("VDD", "Y"), ("Y", "VSS")]


@pytest.fixture(scope="module")
def figures(netlists):
    return Lazy(lambda key: bicmos.run(*key, netlist=netlists[key[0]]))     # key: (cell, corner)


@pytest.mark.parametrize("corner", bicmos.HEADROOM_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_logic_and_swing(figures, cell, corner):
    r = figures[(cell, corner)]
    assert not r["errors"], r["errors"]
    assert bicmos.swing_problems(r) == [], r


@pytest.mark.parametrize("corner", bicmos.HEADROOM_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_hbt_headroom(figures, cell, corner):
    r = figures[(cell, corner)]
    assert len(r["hbt"]) == 2
    assert bicmos.headroom_problems(r) == []


@pytest.mark.parametrize("corner", bicmos.HEADROOM_CORNERS)
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_hbts_conduct(figures, cell, corner):
    """As tests/test_bicmos.py: every HBT forward biased to conduction at some point."""
    assert bicmos.conduct_problems(figures[(cell, corner)]) == []


@pytest.mark.parametrize("corner", ("typ", "slow"))
@pytest.mark.parametrize("cell", CELLS)
def test_extracted_t90(figures, cell, corner):
    """Every transition reaches 90 % of the swing within the stated time (datasheet figure)
    and within its phase of the bench."""
    assert bicmos.t90_problems(figures[(cell, corner)], cell, corner) == []


PS = 1e-3      # step of the stated-t90 gate, in ns: 1 ps


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("cell,corner", [(c, k) for c, per in spec.t90().items() for k in per])
def test_t90_just_past_stated(cell, corner, kind):
    """Synthetic figures, no simulation: t90 1 ps over the spec's stated figure fails, exactly at
    it passes (the other kinds at 0)."""
    stated = spec.t90()[cell][corner][kind]
    quick = {f"t90_{k}": 0.0 for k in KINDS}
    assert bicmos.t90_problems({**quick, f"t90_{kind}": stated}, cell, corner) == []
    probs = bicmos.t90_problems({**quick, f"t90_{kind}": stated + PS}, cell, corner)
    assert len(probs) == 1 and probs[0].startswith(f"{kind}: ") and "> stated" in probs[0], probs


@pytest.mark.parametrize("hbt", ("Q1", "Q2"))
def test_cut_emitter_stops_extraction(tmp_path, hbt):
    """Planted fault: our Metal1 link to an emitter cut; the extraction must refuse, naming it."""
    cell = "ubm_bn_aoi21_x1"
    gds = tmp_path / f"{cell}.gds"
    faults.cut_hbt_emitter(cell, gds, hbt)
    with pytest.raises(extract.ExtractError, match=rf"{cell}: HBT \S+: e terminal .* reaches no port"):
        extract.extract(gds, cell, cells.get(cell).pins, cell, tmp_path / "extract")


def test_floating_emitter_fails_structure(netlists, tmp_path):
    """Planted fault: the evaluating npn's emitter moved to a net of its own in the netlist."""
    cell = "ubm_bn_aoi21_x1"
    lines = netlists[cell].read_text().splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.split()[5:6] == [bicmos.HBT_MODEL] and ln.split()[3] == "VSS")
    f = lines[i].split()
    f[3] = "e_floating"
    lines[i] = " ".join(f)
    bad = tmp_path / f"{cell}.spice"
    bad.write_text("\n".join(lines) + "\n")
    errs = structure(cell, bad)
    assert any("npn (c, b, e)" in e for e in errs), errs
