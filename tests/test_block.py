"""Block carry16 (issue #5): the OpenROAD flow runs once per test session and every
check reads its outputs in build/block/. Under pytest-xdist the first worker to take
the lock runs the flow; the others wait and reuse its summary (same run id)."""
import fcntl
import json
import os
import re
import uuid

import pytest

from ubmanch import block, build, cells, lvs, npcheck

# `make test` runs the flow before pytest (python -m ubmanch.block --for-tests) and passes its
# stamp in UBM_BLOCK_RUN; a bare pytest run makes its own run inside the session
_RUN_ID = os.environ.get("UBM_BLOCK_RUN") or os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex
CPU_LIMIT_S = 300              # CI budget for the whole block flow: tool CPU seconds (2 cores: ~150 s wall)


@pytest.fixture(scope="session")
def S(built):
    out = block.OUT
    out.mkdir(parents=True, exist_ok=True)
    with open(out.parent / ".block.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        stamp = out / "summary.run_id"
        if stamp.exists() and stamp.read_text() == _RUN_ID and (out / "summary.json").exists():
            return json.loads((out / "summary.json").read_text())
        # reports land next to the build products; `make block` writes reports/
        summary = block.run(out, reports=out / "reports", lock=False)   # we hold the lock
        stamp.write_text(_RUN_ID)
        return summary


def _static_masters():
    return sorted(c.name for c in cells.cells() if c.style == "static" and c.function in (block.AOI, block.OAI))


# ---------------------------------------------------------------- logic

def test_netlist_from_table_uses_every_static_master():
    text = block.netlist()
    used = set(re.findall(r"^\s*(ubm_\w+) u_st", text, re.M))
    assert used == set(_static_masters())
    assert len(re.findall(r" u_st\d+ ", text)) == block.BITS


def test_netlist_uses_every_built_cell():
    # issue #5 item 1: the block carries every cell of ours, each with kit flops/buffers around it
    text = block.netlist()
    assert block.used_masters(text) == sorted(c.name for c in cells.cells())
    assert len(re.findall(r" u_ss\d+ ", text)) == block.BITS // 4                       # static slices
    assert len(re.findall(r" u_dy\d+ ", text)) + 4 * len(re.findall(r" u_ds\d+ ", text)) == block.BITS   # NORA chain
    assert (len(re.findall(r"^\s*ubm_b[np]_\w+ u_bi\d+ ", text, re.M))                       # BiCMOS chain
            + 4 * len(re.findall(r"^\s*ubm_carry4_bi u_bs\d+ ", text, re.M))) == block.BITS
    assert re.search(r"^\s*ubm_pckbuf_x1 u_pck0 \(\.CK\(ckn\)", text, re.M)
    assert re.search(r"^\s*ubm_pckbuf_x1 u_pck2 \(\.CK\(ckn\)", text, re.M)
    assert re.search(r"^\s*sg13g2_inv_1 u_ckinv \(\.A\(clk\), \.Y\(ckn\)\)", text, re.M)


def test_npcheck_passes_on_block(S):
    assert S["npcheck"] is None, S["npcheck"]
    assert S["npcheck_routed"] is None, S["npcheck_routed"]
    assert npcheck.check_file(block.OUT / f"{block.TOP}.v") > 0


def test_npcheck_catches_cascade_in_block(tmp_path):
    # N stage 2 fed by the falling N node n1 instead of the rising P node n2: N->N
    text = block.netlist()
    good = "u_dy2 (.A1(pq2), .A2(n2)"
    assert good in text
    (tmp_path / "bad.v").write_text(text.replace(good, "u_dy2 (.A1(pq2), .A2(n1)"))
    with pytest.raises(npcheck.CascadeError, match="N->N cascade: net n1 from u_dy0"):
        npcheck.check_file(tmp_path / "bad.v")


def test_npcheck_catches_cascade_in_bicmos_chain(tmp_path):
    # BN stage 2 fed by the falling BN node b1 instead of the rising BP node b2: N->N
    text = block.netlist()
    good = "u_bi2 (.A1(pq2), .A2(b2)"
    assert good in text
    (tmp_path / "bad.v").write_text(text.replace(good, "u_bi2 (.A1(pq2), .A2(b1)"))
    with pytest.raises(npcheck.CascadeError, match=r"N->N cascade: net b1 from u_bi0 \(ubm_bn_aoi21_x1\)"):
        npcheck.check_file(tmp_path / "bad.v")


def test_simulation_matches_a_plus_b(S):
    assert S["sim"]["vectors"] >= 200 and S["sim"]["errors"] == 0, S["sim"]
    assert S["sim"]["outputs"] == S["sim"]["precharge"] == S["sim"]["evaluate"] == 0, S["sim"]


def test_simulation_catches_sampling_at_end_of_precharge(tmp_path):
    # pckbuf clocked by clk itself: the dynamic cells evaluate while clk is high and the
    # output flops capture at the end of precharge; precharge/evaluate checks and outputs must fail
    text = block.netlist().replace(".CK(ckn), .CLK(dclk0)", ".CK(clk), .CLK(dclk0)")
    assert ".CK(clk), .CLK(dclk0)" in text
    n, err, _ = block.simulate(tmp_path, vectors=50, text=text, full=True)
    assert err["precharge"] > 0 and err["evaluate"] > 0 and err["outputs"] > 0, err


def test_simulation_catches_wrong_clock_on_wide_gate(tmp_path):
    # nor8 on CLK instead of CLKB: precharges in the wrong phase
    text = block.netlist().replace(".CLKB(dclkb1), .Y(wp8)", ".CLKB(dclk1), .Y(wp8)")
    assert ".CLKB(dclk1), .Y(wp8)" in text
    n, err, _ = block.simulate(tmp_path, vectors=100, text=text, full=True)
    assert err["precharge"] > 0 and err["outputs"] > 0, err


@pytest.mark.parametrize("old", ["u_dy3 (.A1(pqn3), .A2(n3), .B1(gqn3)", "u_bi3 (.A1(pqn3), .A2(b3), .B1(gqn3)"],
                         ids=["dynamic", "bicmos"])
def test_simulation_catches_clocked_chain_polarity(tmp_path, old):
    # the P stage (u_dy3 / u_bi3) fed with true G instead of !G: wrong clocked carries
    text = block.netlist()
    assert old in text
    n, err, _ = block.simulate(tmp_path, vectors=100, text=text.replace(old, old.replace("gqn3", "gq3")), full=True)
    assert err["evaluate"] > 0 and err["outputs"] > 0, err


def test_simulation_catches_wrong_polarity(tmp_path):
    # the odd stage 3 fed with true G instead of !G must give wrong carries
    old = "u_st3 (.A1(pqn3), .A2(c3), .B1(gqn3)"
    text = block.netlist()
    assert old in text
    text = text.replace(old, old.replace("gqn3", "gq3"))
    n, err, _ = block.simulate(tmp_path, vectors=100, text=text)
    assert err > 0, "a G polarity error on stage 3 was not caught by the simulation"


# ---------------------------------------------------------------- placement and routing

def test_cell_counts(S):
    c = S["counts"]
    d = block.Design()
    want = {}
    for m, _, _ in d.insts:
        if m.startswith("ubm_"):
            want[m] = want.get(m, 0) + 1
    assert c["ours_by_master"] == want
    assert sorted(c["ours_by_master"]) == sorted(x.name for x in cells.cells())     # every built cell
    # chain, st slices, dyn stages/slices, wide, BiCMOS chain (stages/slices once carry4_bi is
    # built), BiCMOS wide (nand8, nor8), pckbuf
    slices = (block.BITS - block.DYN_DISCRETE) // block.SLICE
    bi = block.DYN_DISCRETE + slices if block.slice_cell("bi_n", required=False) else block.BITS
    assert c["ours"] == block.BITS + block.BITS // 4 + 8 + 2 + 6 + bi + 2 + 3
    # ci, g, p in; one flop per output: co1-16, cs4-16, cd1-8/12/16, pa/pb 4/6/8, cb1-16 (or
    # cb1-8/12/16), pba8/pbb8
    assert c["kit_by_master"].get(block.KIT_FLOP) == 2 * block.BITS + 1 + len(d.outs)
    assert len(d.outs) == block.BITS + 4 + 10 + 6 + bi + 2
    assert c["kit_by_master"].get(block.KIT_INV) and c["kit_by_master"].get(block.KIT_BUF)


def test_check_placement_clean(S):
    assert S["check_placement"], "no check_placement report in the flow log"
    bad = [l for l in S["check_placement"] if "Found 0 " not in l]
    assert not bad, bad


def test_double_height_cells_on_even_rows_vss_outer(S):
    assert S["rows_problems"] == []


def test_row_check_catches_odd_row(S, tmp_path):
    lines = (block.OUT / "placement.txt").read_text().splitlines()
    for k, l in enumerate(lines):
        f = l.split()
        if f[0] == "INST" and f[2].startswith("ubm_"):
            f[4] = str(int(f[4]) + 3780)           # one kit row up: an odd row
            lines[k] = " ".join(f)
            break
    (tmp_path / "placement.txt").write_text("\n".join(lines))
    assert block.rows_problems(block.OUT, tmp_path / "placement.txt")


def test_followpins_cut_over_every_hbt_zone(S):
    # every placed HBT zone got its cut (two zones per BiCMOS cell), checked by rows_problems above
    _, insts = block._place(block.OUT / "placement.txt")
    zones = sum(len(block._placed_zones(i)) for i in insts if i["master"].startswith("ubm_"))
    # as many as the generator declares in the BiCMOS instances of the netlist
    want = sum(len(build.hbt_zones(m)) for m, _, _ in block.Design().insts if m.startswith("ubm_"))
    assert want >= 2 * block.DYN_DISCRETE and zones == want and S["hbt_zones"] == zones, (want, zones, S["hbt_zones"])
    assert S["hbt_pdn_shapes_cut"] >= zones


def test_row_check_catches_followpin_over_hbt_zone(S, tmp_path):
    # one uncut VDD followpin straight across a placed BiCMOS cell, as pdngen draws it
    _, insts = block._place(block.OUT / "placement.txt")
    i = next(i for i in insts if block._placed_zones(i))
    y = i["bottom"] + i["h"] // 2
    text = (block.OUT / f"{block.TOP}.def").read_text()
    head = re.search(r"^\s*- VDD .*?\n\s*\+ ROUTED [^\n]*\n", text, re.M)
    extra = f"      NEW Metal1 440 + SHAPE FOLLOWPIN ( {i['left']} {y} ) ( {i['left'] + i['w']} {y} )\n"
    (tmp_path / f"{block.TOP}.def").write_text(text[:head.end()] + extra + text[head.end():])
    bad = block.rows_problems(tmp_path, block.OUT / "placement.txt")
    assert any(f"{i['name']} " in b and "crosses the HBT zone" in b for b in bad), bad


def test_detailed_route_no_violations(S):
    assert S["drt_violations"] == 0


# ---------------------------------------------------------------- pin access

def test_pin_access_every_pin_two_on_grid(S):
    assert sorted(S["counts"]["ours_by_master"]) == S["masters"]
    want = {f"{c.name}/{p}" for c in cells.cells() if c.name in S["counts"]["ours_by_master"]
            for p in c.inputs + c.outputs + ((c.clock,) if c.clock else ())}
    assert set(S["pin_access"]) == want
    low = {k: v for k, v in S["pin_access"].items() if v["min_ongrid"] < 2}
    assert not low, low
    assert S["pin_access_failures"] == []


def test_pin_access_check_catches_one_point():
    agg = {("ubm_x", "A"): (3, 1, 2), ("ubm_x", "B"): (3, 2, 2)}
    assert block.pin_access_failures(agg) == ["ubm_x/A: 1 on-grid access point(s) (< 2)"]


def test_pin_access_report(S):
    text = (block.OUT / "reports" / "pin_access.md").read_text()
    for k in S["pin_access"]:
        m, p = k.split("/")
        assert re.search(rf"\| {m} \| {p} \| \d+ \| \d+ \| \d+ \|", text), k
    for m in S["masters"]:                       # every master of ours in the block is listed
        assert f"| {m} | " in text, m


# ---------------------------------------------------------------- GDS, DRC, LVS

def test_kit_drc_clean(S):
    assert S["drc"] == {}, S["drc"]


def test_kit_lvs_match(S):
    assert S["lvs"]["ok"], S["lvs"]["why"]


def test_block_lvs_catches_swapped_pins(S, tmp_path):
    # swap A1 and B1 nets of one chain stage in the schematic: LVS must fail
    text = (block.OUT / f"{block.TOP}.cdl").read_text()
    m = re.search(r"^Xu_st0 (\S+) (\S+) (\S+) (.*)$", text, re.M)
    assert m, "no chain stage u_st0 in the block CDL"
    bad = text[:m.start()] + f"Xu_st0 {m.group(3)} {m.group(2)} {m.group(1)} {m.group(4)}" + text[m.end():]
    (tmp_path / "bad.cdl").write_text(bad)
    ok, why = lvs.run(block.OUT / f"{block.TOP}.gds", tmp_path / "bad.cdl", block.TOP, tmp_path / "lvs")
    assert not ok, "LVS matched a block schematic with A1/B1 swapped on u_st0"


# ---------------------------------------------------------------- timing, runtime

def test_timing_both_corners(S):
    # the report is the deliverable; the 4 ns clock is a reference, not a sign-off target
    for corner in ("typ", "slow"):
        for w in (S["timing"][corner], S["timing_clk"][corner]):
            assert w is not None and isinstance(w["slack"], float), corner
    assert S["timing_clk"]["slow"]["arrival"] >= S["timing_clk"]["typ"]["arrival"]
    text = (block.OUT / "reports" / "block_timing.md").read_text()
    # masters without Liberty (dynamic, clock, slices) are named in the report as untimed
    assert S["untimed"] == block.untimed_masters(S["masters"], S["our_libs"])
    for m in S["untimed"]:
        assert f"`{m}`" in text, m
    if S["untimed"]:
        assert "Not timed: these masters of ours have no Liberty cell yet" in text
    if {"typ", "slow"} <= set(S["our_libs"]):
        # with our Liberty the static path runs down the whole chain, and the dynamic paths
        # are timed from the precharge clock through a clock arc of a dynamic cell
        for corner in ("typ", "slow"):
            st, dy, wd = (S[f"timing_{t}"][corner] for t in ("static", "dyn", "wide"))
            assert st and st["our_stages"] == block.BITS, st
            assert dy and dy["our_stages"] == block.DYN_DISCRETE and dy["dyn_arcs"] >= 1, dy
            assert wd and wd["dyn_arcs"] >= 1 and "u_wp8/Y" in (block.OUT / f"timing_wide_{corner}.txt").read_text()
            # the NORA slices (Liberty since issue #4): the chain runs on through both ubm_carry4_dyn
            sl = S["timing_slices"][corner]
            text = (block.OUT / f"timing_slices_{corner}.txt").read_text()
            assert sl and sl["our_stages"] == block.DYN_DISCRETE and sl["dyn_arcs"] >= 1, sl
            for k in range((block.BITS - block.DYN_DISCRETE) // block.SLICE):
                assert f"u_ds{k}/CI (ubm_carry4_dyn)" in text and f"u_ds{k}/CO (ubm_carry4_dyn)" in text, text
            # the BiCMOS part (issue #7): discrete bn/bp stages, the nor8 group term, the slices
            bi, bw, bs = (S[f"timing_{t}"][corner] for t in ("bi", "biwide", "bislices"))
            bi_slices = block.slice_cell("bi_n", required=False)       # discrete stages up to bit 8, or all 16
            assert bi and bi["our_stages"] == (block.DYN_DISCRETE if bi_slices else block.BITS), bi
            assert bi["dyn_arcs"] >= 1, bi
            assert bw and bw["dyn_arcs"] >= 1 and "u_bwp8/Y" in (block.OUT / f"timing_biwide_{corner}.txt").read_text()
            if not bi_slices:
                continue
            text = (block.OUT / f"timing_bislices_{corner}.txt").read_text()
            assert bs and bs["our_stages"] == block.DYN_DISCRETE and bs["dyn_arcs"] >= 1, bs
            for k in range((block.BITS - block.DYN_DISCRETE) // block.SLICE):
                assert f"u_bs{k}/CI (ubm_carry4_bi)" in text and f"u_bs{k}/CO (ubm_carry4_bi)" in text, text
    else:
        assert "no Liberty" in text        # the report must say the chain is not timed


def test_runtime_fits_ci(S):
    # wall time depends on what else runs (pytest -n shares the cores); the tools' CPU time does not
    assert S["cpu_s"] < CPU_LIMIT_S, (S["cpu_s"], S["runtime_s"])
