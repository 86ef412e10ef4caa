"""Verilog view: committed file current, models right in Icarus, specify delays live,
dynamic models make their one transition per evaluate and hold."""
import itertools
import subprocess

import pytest

from conftest import built_cells, change_digit, text_mismatch
from ubmanch import cells, verilog


def _eval(expr, env):
    py = expr.replace("!", " not ").replace("&", " and ").replace("|", " or ")
    return int(bool(eval(py, {}, dict(env))))


def _run(tmp_path, tb):
    (tmp_path / "tb.v").write_text(tb)
    (tmp_path / "lib.v").write_text(verilog.library())
    out = tmp_path / "sim"
    subprocess.run(["iverilog", "-gspecify", "-o", str(out), str(tmp_path / "lib.v"), str(tmp_path / "tb.v")],
                   check=True, capture_output=True, text=True)
    return subprocess.run(["vvp", "-n", str(out)], capture_output=True, text=True, check=True).stdout


def test_committed_verilog_is_current(built):
    bad = text_mismatch((verilog.VIEWS / "ubmanch.v").read_text(), verilog.library())
    assert not bad, f"views/ubmanch.v is stale ({bad}): make views"


def test_verilog_digit_change_is_caught(built):
    committed = (verilog.VIEWS / "ubmanch.v").read_text()
    assert text_mismatch(change_digit(committed, ") = ("), verilog.library()), "a changed specify delay digit passed"


@pytest.mark.parametrize("name", [n for n in built_cells() if cells.get(n).style == "static"])
def test_static_model_and_delays(built, tmp_path, name):
    c = cells.get(name)
    delays = verilog.arc_delays(verilog.VIEWS / "ubmanch_typ.lib")
    ins = list(c.inputs)
    lines = ["`timescale 1ns/1ps", "module tb;", f"  reg {', '.join(ins)};", "  wire Y;",
             f"  {name} dut (" + ", ".join(f".{p}({p})" for p in ins + ['Y']) + ");", "  initial begin"]
    for vec in itertools.product((0, 1), repeat=len(ins)):
        env = dict(zip(ins, vec))
        lines += [f"    {p} = {v};" for p, v in env.items()]
        lines += ["    #5;", f'    $display("V {"".join(map(str, vec))} %b", Y);']
    # specify is live: toggle the first input in a sensitising state; Y keeps its old value for the path delay
    a = ins[0]
    side = next(dict(zip(ins[1:], v)) for v in itertools.product((0, 1), repeat=len(ins) - 1)
                if _eval(c.function, {a: 0, **dict(zip(ins[1:], v))}) != _eval(c.function, {a: 1, **dict(zip(ins[1:], v))}))
    d = min(x for x in delays[(name, a, "Y")] if x)
    lines += [f"    {p} = {side.get(p, 0)};" for p in ins] + ["    #5;", f"    {a} = 1;",
              f"    #{d * 0.5:.4f};", '    $display("EARLY %b", Y);', f"    #{d * 0.5 + 0.02:.4f};",
              '    $display("LATE %b", Y);', "    $finish;", "  end", "endmodule"]
    out = _run(tmp_path, "\n".join(lines))
    got = dict(l.split()[1:] for l in out.splitlines() if l.startswith("V "))
    for vec in itertools.product((0, 1), repeat=len(ins)):
        key = "".join(map(str, vec))
        assert got[key] == str(_eval(c.function, zip(ins, vec))), f"{name} {dict(zip(ins, vec))}"
    early = [l.split()[1] for l in out.splitlines() if l.startswith("EARLY")][0]
    late = [l.split()[1] for l in out.splitlines() if l.startswith("LATE")][0]
    before = _eval(c.function, {**side, a: 0})
    after = _eval(c.function, {**side, a: 1})
    assert early == str(before) and late == str(after), f"specify delay {d} ns not applied (early {early}, late {late})"


DYN_SLICES = [n for n in built_cells() if cells.view_style(cells.get(n)) == "slice_dyn"]


@pytest.mark.parametrize("name", DYN_SLICES)
def test_dynamic_slice_specify_is_its_liberty(built, name):
    """The slice's specify paths are its Liberty arcs (CLK, CLKB and every data pin -> CO), with
    their values (cell_rise/cell_fall at the smallest slew and the ~10 fF load)."""
    import re
    from ubmanch import liberty
    c = cells.get(name)
    lib = verilog.VIEWS / "ubmanch_typ.lib"
    out = c.outputs[0]
    co = next(p for p in liberty.parse(lib.read_text()).group("cell", name).groups_of("pin") if p.name == out)
    arcs = {t.attrs["related_pin"] for t in co.groups_of("timing")}
    assert arcs == set(c.inputs) | {c.clock}
    delays = verilog.arc_delays(lib)
    text = (verilog.VIEWS / "ubmanch.v").read_text()
    mod = text[text.index(f"module {name} "):]
    mod = mod[:mod.index("endmodule")]
    paths = {a: (float(r), float(f)) for a, r, f in re.findall(rf"\((\w+) \*> {out}\) = \(([\d.]+), ([\d.]+)\);", mod)}
    assert set(paths) == arcs, mod
    for pin, (r, f) in paths.items():
        lr, lf = delays[(name, pin, out)]
        want = (lr if lr is not None else lf, lf if lf is not None else lr)
        assert (r, f) == tuple(round(x, 4) for x in want), (pin, (r, f), want)


@pytest.mark.parametrize("name", DYN_SLICES)
def test_dynamic_slice_model(built, tmp_path, name):
    """Icarus: CO is 0 in precharge and the carry at the end of evaluate for every input vector;
    a carry in arriving late in evaluate reaches CO after the specify CI -> CO delay."""
    from ubmanch.char import logic
    c = cells.get(name)
    ins = logic.data_pins(c)
    f = cells.logic_function(c)
    d = verilog.arc_delays(verilog.VIEWS / "ubmanch_typ.lib")[(name, "CI", "CO")][0]
    L = ["`timescale 1ns/1ps", "module tb;", f"  reg CLK, {', '.join(ins)};", "  wire CLKB = ~CLK;", "  wire CO;",
         f"  {name} dut (" + ", ".join(f".{p}({p})" for p in ins + ["CLK", "CLKB", "CO"]) + ");", "  initial begin"]
    for vec in itertools.product((0, 1), repeat=len(ins)):
        L += ["    CLK = 0;"] + [f"    {p} = {v};" for p, v in zip(ins, vec)]
        L += ["    #5;", '    $display("P %b", CO);', "    CLK = 1; #5;",
              f'    $display("V {"".join(map(str, vec))} %b", CO);']
    prop = next(s for q, _, (s,) in logic.slice_data_arcs(c) if q == "CI")
    L += ["    CLK = 0; CI = 0;"] + [f"    {p} = {v};" for p, v in prop.items()]
    L += ["    #5; CLK = 1; #5; CI = 1;", f"    #{d * 0.5:.4f};", '    $display("EARLY %b", CO);',
          f"    #{d * 0.5 + 0.02:.4f};", '    $display("LATE %b", CO);', "    $finish;", "  end", "endmodule"]
    out = _run(tmp_path, "\n".join(L))
    assert [l for l in out.splitlines() if l.startswith("P ")] == ["P 0"] * 2 ** len(ins), "CO not 0 in precharge"
    got = dict(l.split()[1:] for l in out.splitlines() if l.startswith("V "))
    for vec in itertools.product((0, 1), repeat=len(ins)):
        key = "".join(map(str, vec))
        assert got[key] == str(_eval(f, zip(ins, vec))), f"{name} {dict(zip(ins, vec))}"
    early = [l.split()[1] for l in out.splitlines() if l.startswith("EARLY")][0]
    late = [l.split()[1] for l in out.splitlines() if l.startswith("LATE")][0]
    assert (early, late) == ("0", "1"), f"specify CI -> CO {d} ns not applied (early {early}, late {late})"
