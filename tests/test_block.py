"""Block carry16 (issue #5): the OpenROAD flow runs once per test session and every
check reads its outputs in build/block/. Under pytest-xdist the first worker to take
the lock runs the flow; the others wait and reuse its summary (same run id)."""
import copy
import fcntl
import json
import os
import re
import uuid

import pytest

from ubmanch import block, build, cells, lvs, npcheck, sdc, spec, wirerc

# `make test` runs the flow before pytest (python -m ubmanch.block --for-tests) and passes its
# stamp in UBM_BLOCK_RUN; a bare pytest run makes its own run inside the session
_RUN_ID = os.environ.get("UBM_BLOCK_RUN") or os.environ.get("PYTEST_XDIST_TESTRUNUID") or uuid.uuid4().hex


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
    assert block.route_problems(S) == []


def _log_ending_with(violations):
    """The real flow log with its last DRT-0199 line (the router's final count) set to `violations`."""
    log = (block.OUT / "flow.log").read_text()
    last = list(re.finditer(r"(DRT-0199\]\s+Number of violations = )(\d+)", log))[-1]
    return log[:last.start(2)] + str(violations) + log[last.end(2):]


@pytest.mark.parametrize("violations,fails", [(0, False), (1, True)], ids=["0_passes", "1_fails"])
def test_route_violation_just_past(S, violations, fails):
    # one violation left at the router's end is one too many (spec max_route_violations 0)
    assert spec.SPEC["block"]["max_route_violations"] == 0
    log = _log_ending_with(violations)
    assert block.drt_violations(log) == violations
    got = block.verdict(dict(S, drt_violations=block.drt_violations(log)))
    assert any(g.startswith("detailed route:") for g in got) == fails, got
    assert (got != []) == fails, got


def test_verdict_clean(S):
    assert block.verdict(S) == []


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


# ---------------------------------------------------------------- SDC and wire RC against the spec

def _applied():
    return sdc.parse((block.OUT / "applied.sdc").read_text())


def _ports():
    d = block.Design()
    return dict(inputs=d.data_inputs, outputs=[p for p, _ in d.outs])


def test_flow_reads_the_sdc_written_from_spec(S):
    assert (block.OUT / f"{block.TOP}.sdc").read_text() == sdc.text()
    flow = block.FLOW_TCL.read_text()
    assert "read_sdc $::env(UBM_SDC)" in flow
    assert not re.search(r"^\s*(create_clock|set_input_delay|set_output_delay|set_load|set_driving_cell)", flow, re.M)


def libs_problems(read, s=None):
    """The Liberty libraries the flow read against the spec: per shipped corner the kit's library of
    that corner (its `library (...)` name) and ours."""
    from ubmanch import kit
    want = set()
    for c in spec.shipped(s):
        text = kit.kit_file(spec.kit_lib(c, s)).read_text()
        want |= {re.search(r"^\s*library\s*\(\s*\"?(\w+)", text, re.M).group(1), f"ubmanch_{c}"}
    return sorted(want ^ set(read))


def test_flow_reads_the_spec_corners_libraries(S):
    assert libs_problems(S["libs_read"]) == []


def test_libs_planted_mismatch(S):
    s = copy.deepcopy(spec.SPEC)
    s["corners"]["slow"]["kit_lib"] = s["corners"]["slow"]["kit_lib"].replace("1p08V", "1p35V")
    assert libs_problems(S["libs_read"], s)          # a spec naming the 1.35 V slow library: not what was read
    assert libs_problems(S["libs_read"][1:])          # one library not read


def test_applied_sdc_matches_spec(S):
    a = _applied()
    assert sdc.mismatches(a, **_ports()) == []
    assert S["sdc_mismatches"] == []
    # each value is there to compare: one clock, every data input and output carries its constraint
    assert a["clocks"]["clk"]["period"] == spec.SPEC["sdc"]["period_ns"] == S["period_ns"]
    assert set(a["input_delay"]) == set(a["driving_cell"]) == set(_ports()["inputs"])
    assert set(a["output_delay"]) == set(a["load"]) == set(_ports()["outputs"])


def _spec_with(**sdc_values):
    s = copy.deepcopy(spec.SPEC)
    s["sdc"].update(sdc_values)
    return s


def _sdc_text(old=None, new=None, add="", pattern=None):
    """The applied SDC text with `old` replaced by `new` (or `pattern` by `new`), plus `add`."""
    text = (block.OUT / "applied.sdc").read_text()
    if old is not None:
        assert old in text, old
        text = text.replace(old, new, 1)
    if pattern is not None:
        text, n = re.subn(pattern, new, text, count=1, flags=re.M)
        assert n == 1, pattern
    return text + add


# each planted mismatch between the applied SDC and the spec, one value at a time:
# name: (what a mismatch must say, () -> (spec copy or None for the spec, SDC text or None for the applied))
SDC_PLANTS = {
    "period_4.4_in_spec": ("period 4.0, spec 4.4", lambda: (_spec_with(period_ns=4.4), None)),
    "load_changed_in_spec": ("load of", lambda: (_spec_with(output_load_pf=0.01), None)),
    "driving_cell_changed_in_spec": ("driving cell of", lambda: (_spec_with(driving_cell="sg13g2_buf_2"), None)),
    "driving_pin_changed_in_spec": ("driving cell of", lambda: (_spec_with(driving_pin="Y"), None)),
    "input_delay_changed_in_spec": ("input delay of", lambda: (_spec_with(input_delay_ns=0.1), None)),
    "output_delay_changed_in_spec": ("output delay of", lambda: (_spec_with(output_delay_ns=0.1), None)),
    "uncertainty_in_spec": ("clock uncertainty", lambda: (_spec_with(clock_uncertainty_ns=0.05), None)),
    "derate_in_spec": ("timing derate", lambda: (_spec_with(timing_derate=1.05), None)),
    "clock_renamed_in_spec": ("clocks ", lambda: (_spec_with(clock="ck"), None)),
    "derate_1.05_added_to_sdc": ("timing derate 1.05", lambda: (None, _sdc_text(add="set_timing_derate -late 1.0500\n"))),
    "derate_1.05_both_added_to_sdc": ("timing derate 1.05", lambda: (None, _sdc_text(add="set_timing_derate 1.0500\n"))),
    "uncertainty_added_to_sdc": ("clock uncertainty 0.1",
                                 lambda: (None, _sdc_text(pattern=r"^set_clock_uncertainty \S+", new="set_clock_uncertainty 0.1"))),
    "load_changed_in_sdc": ("load of co1: 0.006",
                            lambda: (None, _sdc_text("-pin_load 0.005000 [get_ports {co1}]", "-pin_load 0.006 [get_ports {co1}]"))),
    "driving_cell_changed_in_sdc": ("sg13g2_buf_4",
                                    lambda: (None, _sdc_text("-lib_cell sg13g2_buf_1 -pin {X}", "-lib_cell sg13g2_buf_4 -pin {X}"))),
    "input_delay_missing_on_a_port": ("input delay on ['g3']",
                                      lambda: (None, _sdc_text(pattern=r"^set_input_delay .*\[get_ports \{g3\}\]\n", new=""))),
    "period_changed_in_sdc": ("period 4.4", lambda: (None, _sdc_text("-period 4.000000", "-period 4.4"))),
    "extra_constraint_in_sdc": ("does not state: set_max_transition",
                                lambda: (None, _sdc_text(add="set_max_transition 0.5 [current_design]\n"))),
}


@pytest.mark.parametrize("plant", sorted(SDC_PLANTS))
def test_sdc_comparison_catches(S, plant):
    says, make = SDC_PLANTS[plant]
    s, text = make()
    applied = sdc.parse(text) if text is not None else _applied()
    bad = sdc.mismatches(applied, s, **_ports())
    assert bad and any(says in b for b in bad), bad


@pytest.mark.parametrize("delta,fails", [(0.4e-6, False), (1e-6, True)], ids=["within_written_digits", "just_past"])
def test_sdc_comparison_just_past(S, delta, fails):
    # write_sdc keeps sdc.DIGITS decimals: a period one unit of the last one off is a mismatch
    assert sdc.DIGITS == 6
    s = _spec_with(period_ns=spec.SPEC["sdc"]["period_ns"] + delta)
    assert (sdc.mismatches(_applied(), s, **_ports()) != []) == fails


@pytest.mark.parametrize("factor,fails", [(1 + 0.9 * wirerc.REL, False), (1 + 1.1 * wirerc.REL, True)],
                         ids=["within_rel", "just_past"])
def test_wire_rc_comparison_just_past(S, factor, fails):
    text = (block.OUT / "wire_rc.txt").read_text()
    m = re.search(r"^slow layer Metal2 (\S+)", text, re.M)
    bad = wirerc.mismatches(wirerc.report(text[:m.start(1)] + repr(float(m.group(1)) * factor) + text[m.end(1):]))
    assert (bad != []) == fails, bad


def test_wire_rc_in_force_matches_setrc_every_corner(S):
    rep = wirerc.report((block.OUT / "wire_rc.txt").read_text())
    assert wirerc.mismatches(rep) == [] and S["wire_rc_mismatches"] == []
    corners = spec.SPEC["block"]["wire_rc"]
    assert set(corners) <= set(rep)
    for corner, name in corners.items():
        want = wirerc.setrc(wirerc.path(name))
        # every value the file sets was read back (Metal1-5, five vias and more, signal and clock wires)
        assert set(want) <= set(rep[corner]), corner
        assert sum(k[0] == "layer" for k in want) >= 5 and ("wire", "signal") in want
    assert block.wire_rc_file() == wirerc.path(spec.SPEC["block"]["wire_rc"]["typ"])


def test_wire_rc_catches_spec_naming_another_file_for_slow(S, tmp_path):
    rep = wirerc.report((block.OUT / "wire_rc.txt").read_text())
    src = wirerc.path(spec.SPEC["block"]["wire_rc"]["slow"]).read_text()
    other = tmp_path / "setRC_slow.tcl"           # the same file with Metal3's capacitance 10 % up
    other.write_text(src.replace("-layer Metal3 -resistance 1.54329E-03 -capacitance 1.82832E-04",
                                 "-layer Metal3 -resistance 1.54329E-03 -capacitance 2.011152E-04"))
    assert other.read_text() != src
    for name in (str(other), "setRC_slow.tcl"):     # a file with other values, a file that is not there
        s = copy.deepcopy(spec.SPEC)
        s["block"]["wire_rc"]["slow"] = name
        bad = wirerc.mismatches(rep, s)
        assert bad and all(b.startswith("slow") for b in bad), bad
        with pytest.raises(spec.SpecError, match="one set to every corner"):
            block.wire_rc_file(s)


@pytest.mark.parametrize("line", ["slow layer Metal2", "slow via Via3", "slow wire clock", "typ layer TopMetal1"])
def test_wire_rc_catches_a_corner_off_setrc(S, line):
    # one value of one corner's reported RC changed (TopMetal1: setRC.tcl sets nothing, so it must read 0)
    text = (block.OUT / "wire_rc.txt").read_text()
    m = re.search(rf"^{line} (\S+)", text, re.M)
    assert m, line
    bad_text = text[:m.start(1)] + repr(float(m.group(1)) * 1.01 + 1e-6) + text[m.end(1):]
    bad = wirerc.mismatches(wirerc.report(bad_text))
    assert len(bad) == 1 and bad[0].startswith(line.split()[0]), bad


def test_wire_rc_catches_a_corner_not_reported(S):
    text = "".join(l + "\n" for l in (block.OUT / "wire_rc.txt").read_text().splitlines() if not l.startswith("slow "))
    assert wirerc.mismatches(wirerc.report(text)) == ["slow: the flow reported no wire RC for this corner"]


# ---------------------------------------------------------------- limits by count

LIMITS = {"instances": "max_instances", "drt_iterations": "max_drt_iterations", "drc_runs": "max_drc_runs"}


def test_counts_within_spec_limits(S, tmp_path):
    assert block.limit_problems(S) == []
    assert S["instances"] == S["counts"]["ours"] + S["counts"]["kit"]
    assert 1 <= S["drt_iterations"] <= spec.SPEC["block"]["max_drt_iterations"]
    assert 1 <= S["drc_runs"] <= spec.SPEC["block"]["max_drc_runs"]
    # the router's bound and the utilisation are the spec's
    assert "-droute_end_iter $::env(UBM_DRT_END_ITER)" in block.FLOW_TCL.read_text()
    env = block.flow_env(tmp_path)
    assert env["UBM_DRT_END_ITER"] == str(spec.SPEC["block"]["max_drt_iterations"])
    assert env["UBM_UTIL"] == str(spec.SPEC["block"]["utilisation_pct"])


@pytest.mark.parametrize("key", sorted(LIMITS))
@pytest.mark.parametrize("over", [0, 1], ids=["at_limit_passes", "limit_plus_1_fails"])
def test_limit_just_past(key, over):
    lim = spec.SPEC["block"][LIMITS[key]]
    S = {k: spec.SPEC["block"][v] for k, v in LIMITS.items()}
    S[key] = lim + over
    bad = block.limit_problems(S)
    assert (bad != []) == bool(over), bad
    assert all(b.startswith(key) for b in bad), bad


def test_drt_iterations_counted_from_log(S):
    log = (block.OUT / "flow.log").read_text()
    n = block.drt_iterations(log)
    ords = [int(x) for x in re.findall(r"DRT-0195\]\s+Start (\d+)\w* ", log)]
    assert n == len(ords) == S["drt_iterations"] and ords == list(range(n)), ords
    # one more iteration line in the log is counted
    last = list(re.finditer(r"^.*DRT-0195\].*$", log, re.M))[-1]
    more = log[:last.end()] + f"\n[INFO DRT-0195] Start {n}th optimization iteration." + log[last.end():]
    assert block.drt_iterations(more) == n + 1


@pytest.mark.parametrize("crashes,runs,raises", [(0, 1, False), (1, 2, False), (2, 2, True)])
def test_drc_runs_counted(tmp_path, crashes, runs, raises):
    # a KLayout crash is run again, up to max_drc_runs runs in all; each run is counted
    assert spec.SPEC["block"]["max_drc_runs"] == 2
    calls = []

    def fake(g, top, run_dir):
        calls.append(run_dir)
        if len(calls) <= crashes:
            raise RuntimeError("KLayout crashed")
        return {}

    S = {}
    if raises:
        with pytest.raises(RuntimeError, match="crashed"):
            block._drc_retry(tmp_path / "x.gds", tmp_path / "drc", S, run_drc=fake)
    else:
        assert block._drc_retry(tmp_path / "x.gds", tmp_path / "drc", S, run_drc=fake) == {}
    assert S["drc_runs"] == len(calls) == runs
    assert block.limit_problems(dict(instances=1, drt_iterations=1, drc_runs=S["drc_runs"])) == []


# ---------------------------------------------------------------- timing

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

