"""The one spec (spec/ubmanch.toml) against what the library actually uses: the Liberty views'
headers and pin limits, the kit Liberty it takes its conventions from, and the corner every
deck writer sets. Each comparison has a planted mismatch that must fail. The block's SDC and
wire RC are compared in tests/test_block.py (ubmanch/sdc.py)."""
import copy
import re

import pytest

from ubmanch import bicmos, cells, dynstudy, equiv, kit, liberty, spec, speccheck
from ubmanch.char import core
from ubmanch.char import batch, core, nora

SHIPPED = spec.shipped()


def _lib(corner):
    return (liberty.VIEWS / f"{liberty.LIB_NAME}_{corner}.lib").read_text()


def _spec_with(path, value):
    """A copy of the spec with one value (path 'table.key' or 'corners.slow.vdd') replaced."""
    s = copy.deepcopy(spec.SPEC)
    *head, last = path.split(".")
    d = s
    for k in head:
        d = d[k]
    d[last] = value
    return s


# ---------------------------------------------------------------- the spec itself

def test_spec_loads_and_names_the_kits_corners():
    s = spec.load()
    assert set(s["corners"]) == {"typ", "slow", "fast"}
    assert {c["rc"] for c in s["corners"].values()} == {"min", "nom", "max"}
    for c in s["corners"].values():
        assert (kit.pdk_root() / "ihp-sg13g2" / s["library"]["rcx_rules"].format(rc=c["rc"])).exists(), c
    assert spec.rcx_rules("slow").endswith("ihp-sg13g2.max.magic.rules")


def test_spec_missing_table_is_named(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text(spec.PATH.read_text().replace("[sdc]", "[sdcx]"))
    with pytest.raises(spec.SpecError, match=r"has no \[sdc\] table"):
        spec.load(bad)
    bad.write_text(spec.PATH.read_text().replace('shipped = ["typ", "slow"]', 'shipped = ["typ", "nokit"]'))
    with pytest.raises(spec.SpecError, match="shipped corner 'nokit'"):
        spec.load(bad)


def test_spec_conventions_are_the_kits():
    kit_text = kit.kit_file(spec.kit_lib()).read_text()
    assert speccheck.kit_mismatches(kit_text) == []


@pytest.mark.parametrize("path,value", [("liberty.index_2", [0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.33]),
                                        ("liberty.slew_lower_threshold_pct", 10.0),
                                        ("liberty.constraint_index", [0.0186, 0.5, 1.263, 2.5074]),
                                        ("liberty.output_max_capacitance", 0.33)])
def test_spec_against_kit_planted(path, value):
    kit_text = kit.kit_file(spec.kit_lib()).read_text()
    assert speccheck.kit_mismatches(kit_text, _spec_with(path, value))


def test_code_reads_the_spec():
    """The modules hold the spec's values, not copies of their own."""
    assert core.CORNERS == spec.corners() and core.DEFAULT_CORNERS == SHIPPED
    conv = core.conventions()
    assert {k: conv[k] for k in spec.conventions()} == spec.conventions()
    E = spec.SPEC["electrical"]
    assert dynstudy.DROOP_BUDGET_PART == E["droop_budget_part"] and nora.SETUP_MARGIN_PART == E["setup_margin_part"]
    assert bicmos.STATED_T90 == spec.t90() and bicmos.LOAD == E["carry_load_pf"] * 1e-12
    assert (equiv.HI, equiv.LO, equiv.LOAD_PF) == (E["equiv_logic_high_part"], E["equiv_logic_low_part"],
                                                  E["carry_load_pf"])
    assert (conv["cindex"], conv["pindex"]) == (spec.SPEC["liberty"]["constraint_index"],
                                                spec.SPEC["liberty"]["passive_index"])


# ---------------------------------------------------------------- Liberty views

@pytest.mark.parametrize("corner", SHIPPED)
def test_liberty_is_the_spec(corner):
    assert speccheck.liberty_mismatches(_lib(corner), corner) == []


@pytest.mark.parametrize("path,value", [
    ("corners.slow.vdd", 1.2), ("corners.typ.temp", 27.0), ("corners.typ.mos", "mos_ss"),
    ("liberty.time_unit", "1ps"), ("liberty.capacitive_load_unit", "1,ff"),
    ("liberty.output_threshold_pct", 40.0), ("liberty.slew_upper_threshold_pct", 90.0),
    ("liberty.slew_derate_from_library", 0.6), ("liberty.default_max_transition", 2.0),
    ("liberty.index_1", [0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.6]),
    ("liberty.constraint_index", [0.0186, 0.51636, 1.263, 2.6]), ("liberty.output_max_capacitance", 0.3 * 1.1),
    ("liberty.pin_max_transition", 2.5074)])
def test_liberty_planted_spec_mismatch(path, value):
    hit = (path.split(".")[1],) if path.startswith("corners.") else SHIPPED     # a corner's value: that view
    for corner in hit:
        assert speccheck.liberty_mismatches(_lib(corner), corner, _spec_with(path, value)), (path, corner)


@pytest.mark.parametrize("edit", [
    ("  default_max_transition : 2.5074;", "  default_max_transition : 2.6;"),
    ("      max_capacitance : 0.3;", "      max_capacitance : 0.4;"),
    ('      direction : "output";', '      direction : "output";\n      max_transition : 1.0;'),
    ("  slew_lower_threshold_pct_fall : 20;", "  slew_lower_threshold_pct_fall : 30;")],
    ids=["max_transition", "max_capacitance", "pin_max_transition", "threshold"])
def test_liberty_planted_view_mismatch(edit):
    text = _lib("typ")
    assert edit[0] in text
    assert speccheck.liberty_mismatches(text.replace(edit[0], edit[1], 1), "typ")


# ---------------------------------------------------------------- decks: every writer sets the spec's corner

@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    """A stand-in netlist with an npn13G2, so deck writers add the HBT section too."""
    p = tmp_path_factory.mktemp("net") / "x.spice"
    p.write_text(".subckt x A Y VDD VSS\nXQ Y A VSS VSS npn13G2 Nx=1\n.ends\n")
    return p


def _decks(corner, netlist, tmp_path):
    out = {"engine session": core.circuit("x", corner, [netlist], ["X1 A Y VDD VSS x"]) + "\n".join(core.session_init(corner)),
           "batch": batch.deck("x", corner, [netlist], [], {}, [dict(an="tran 1p 1n")])}
    folder = tmp_path / f"bic_{corner}"
    folder.mkdir()
    bicmos.bench("ubm_bn_aoi21_x1", corner, folder)
    out["bicmos"] = (folder / "bench.sp").read_text()
    c = cells.get("ubm_aoi21_x1")
    out["equiv"] = equiv.deck(c, equiv.stimulus(c), str(netlist), corner)
    return out


@pytest.mark.parametrize("corner", spec.SPEC["corners"])
def test_decks_set_the_spec_corner(corner, netlist, tmp_path):
    for who, text in _decks(corner, netlist, tmp_path).items():
        assert speccheck.deck_mismatches(text, corner, hbt=True) == [], who


@pytest.mark.parametrize("path,value", [("corners.slow.vdd", 1.1), ("corners.slow.temp", 100.0),
                                        ("corners.slow.mos", "mos_tt"), ("corners.slow.hbt", "hbt_typ")])
def test_decks_planted_mismatch(path, value, netlist, tmp_path):
    s = _spec_with(path, value)
    for who, text in _decks("slow", netlist, tmp_path).items():
        assert speccheck.deck_mismatches(text, "slow", s, hbt=True), (who, path)


def test_deck_parser_sees_a_second_temperature():
    text = ".lib cornerMOSlv.lib mos_tt\n.param vdd=1.2\n.control\noption temp=25.0\noption temp=27\n.endc\n"
    assert speccheck.deck_mismatches(text, "typ")
    assert not speccheck.deck_mismatches(re.sub("27", "25", text), "typ")
