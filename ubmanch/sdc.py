"""The block's SDC (issue #11): written from spec [sdc], read back from what OpenROAD applied
(its `write_sdc` after the flow), and compared value by value.

  text(spec)                 the constraints block/flow.tcl reads (read_sdc)
  parse(sdc_text)            {clocks, uncertainty, input_delay, output_delay, driving_cell, load, derate}
  mismatches(applied, spec)  [] when every applied value is the spec's

Absent constraints read as the SDC defaults: clock uncertainty 0, timing derate 1.0.
No import of ubmanch.block here: the block imports this module.
"""
import re

from . import spec as specmod

DIGITS = 6           # write_sdc -digits: values are compared at this many decimals

_TOKEN = re.compile(r"\[[^\]]*\]|\{[^}]*\}|\S+")


def _num(x):
    return repr(float(x))


def text(s=None) -> str:
    """The block's SDC from spec [sdc]; data inputs are every input but the clock port."""
    c = (s or specmod.SPEC)["sdc"]
    clk = c["clock"]
    data = f"[delete_from_list [all_inputs] [get_ports {{{clk}}}]]"
    L = [f"# block carry16: from spec/ubmanch.toml [sdc], written by ubmanch/sdc.py",
         f"create_clock -name {clk} -period {_num(c['period_ns'])} [get_ports {{{clk}}}]",
         f"set_clock_uncertainty {_num(c['clock_uncertainty_ns'])} [get_clocks {{{clk}}}]",
         f"set_input_delay {_num(c['input_delay_ns'])} -clock [get_clocks {{{clk}}}] {data}",
         f"set_output_delay {_num(c['output_delay_ns'])} -clock [get_clocks {{{clk}}}] [all_outputs]",
         f"set_driving_cell -lib_cell {c['driving_cell']} -pin {c['driving_pin']} {data}",
         f"set_load {_num(c['output_load_pf'])} [all_outputs]"]
    if float(c["timing_derate"]) != 1.0:
        # 1.0 is no derate: the SDC says nothing then
        L += [f"set_timing_derate -early {_num(c['timing_derate'])}",
              f"set_timing_derate -late {_num(c['timing_derate'])}"]
    return "\n".join(L) + "\n"


def _names(tok):
    """Object names of a [get_ports {a b}] / [get_clocks {clk}] token, or a bare name."""
    m = re.match(r"\[\s*get_\w+\s+(.*)\]$", tok, re.S)
    inner = m.group(1) if m else tok
    return inner.replace("{", " ").replace("}", " ").split()


def _split(line):
    """(flags {flag: value or True}, positional tokens) of one SDC command's arguments."""
    toks = _TOKEN.findall(line)
    flags, pos, k = {}, [], 1
    valued = {"-name", "-period", "-clock", "-lib_cell", "-pin", "-input_transition_rise",
              "-input_transition_fall", "-waveform", "-pin_load", "-wire_load"}
    while k < len(toks):
        t = toks[k]
        if t.startswith("-") and not re.match(r"-?[\d.]+(e-?\d+)?$", t):
            if t in valued and k + 1 < len(toks):
                flags[t] = toks[k + 1].strip("{}")
                k += 2
                continue
            flags[t] = True
        else:
            pos.append(t)
        k += 1
    return flags, pos


def parse(sdc_text) -> dict:
    """What an SDC sets, per object: clocks {name: {period, ports}}, uncertainty [(flags, value,
    targets)], input_delay/output_delay {port: [(clock, value)]}, driving_cell {port: (cell, pin)},
    load {port: value}, derate [(flags, value)]."""
    r = dict(clocks={}, uncertainty=[], input_delay={}, output_delay={}, driving_cell={}, load={}, derate=[],
             other=[])
    for raw in sdc_text.splitlines():
        line = raw.strip()
        if not line or line.startswith("#"):
            continue
        cmd = line.split()[0]
        flags, pos = _split(line)
        if cmd == "create_clock":
            r["clocks"][flags["-name"]] = dict(period=float(flags["-period"]),
                                               ports=[n for p in pos for n in _names(p)])
        elif cmd == "set_clock_uncertainty":
            r["uncertainty"].append((sorted(f for f in flags), float(pos[0]), [n for p in pos[1:] for n in _names(p)]))
        elif cmd in ("set_input_delay", "set_output_delay"):
            clk = _names(flags["-clock"])[0] if "-clock" in flags else None
            for p in pos[1:]:
                for n in _names(p):
                    r[cmd[4:]].setdefault(n, []).append((clk, float(pos[0])))
        elif cmd == "set_driving_cell":
            for p in pos:
                for n in _names(p):
                    r["driving_cell"][n] = (flags.get("-lib_cell"), flags.get("-pin"))
        elif cmd == "set_load":
            v = float(flags["-pin_load"]) if "-pin_load" in flags else float(pos.pop(0))
            for p in pos:
                for n in _names(p):
                    r["load"][n] = v
        elif cmd == "set_timing_derate":
            r["derate"].append((sorted(flags), float(pos[0])))
        elif cmd not in ("current_design", "set_units"):
            r["other"].append(line)
    return r


def _same(a, b):
    return abs(float(a) - float(b)) <= 0.5 * 10.0 ** -DIGITS


def mismatches(applied, s=None, inputs=None, outputs=None) -> list:
    """[] when the parsed SDC `applied` carries exactly spec [sdc]: one clock of the spec's name and
    period on its port; every data input's delay and driving cell, every output's delay and load
    as the spec (and, when `inputs` / `outputs` are given, on exactly those ports); clock
    uncertainty (absent = 0) and every timing derate (absent = 1.0) equal to the spec's."""
    c = (s or specmod.SPEC)["sdc"]
    clk = c["clock"]
    bad = []
    if set(applied["clocks"]) != {clk}:
        bad.append(f"clocks {sorted(applied['clocks'])}, spec {clk!r}")
    else:
        k = applied["clocks"][clk]
        if not _same(k["period"], c["period_ns"]):
            bad.append(f"clock {clk} period {k['period']}, spec {c['period_ns']}")
        if k["ports"] != [clk]:
            bad.append(f"clock {clk} on ports {k['ports']}, spec [{clk!r}]")
    for what, key, ports in (("input delay", "input_delay", inputs), ("output delay", "output_delay", outputs)):
        got = applied[key]
        if not got:
            bad.append(f"no {what}")
        for port, vals in sorted(got.items()):
            for ck, v in vals:
                if ck != clk or not _same(v, c[f"{key}_ns"]):
                    bad.append(f"{what} of {port}: {v} on clock {ck}, spec {c[f'{key}_ns']} on {clk}")
        if ports is not None and set(got) != set(ports):
            bad.append(f"{what} on {sorted(set(got) ^ set(ports))}: those ports differ from the design's")
    want = (c["driving_cell"], c["driving_pin"])
    if not applied["driving_cell"]:
        bad.append("no driving cell")
    for port, dc in sorted(applied["driving_cell"].items()):
        if dc != want:
            bad.append(f"driving cell of {port}: {dc}, spec {want}")
    if inputs is not None and set(applied["driving_cell"]) != set(inputs):
        bad.append(f"driving cell on {sorted(set(applied['driving_cell']) ^ set(inputs))}: differs from the inputs")
    if not applied["load"]:
        bad.append("no output load")
    for port, v in sorted(applied["load"].items()):
        if not _same(v, c["output_load_pf"]):
            bad.append(f"load of {port}: {v}, spec {c['output_load_pf']}")
    if outputs is not None and set(applied["load"]) != set(outputs):
        bad.append(f"load on {sorted(set(applied['load']) ^ set(outputs))}: differs from the outputs")
    unc = applied["uncertainty"] or [([], 0.0, [clk])]              # absent: 0
    for flags, v, targets in unc:
        if not _same(v, c["clock_uncertainty_ns"]) or targets != [clk]:
            bad.append(f"clock uncertainty {v} {flags} on {targets}, spec {c['clock_uncertainty_ns']} on {clk}")
    der = applied["derate"] or [(["-early"], 1.0), (["-late"], 1.0)]   # absent: 1.0
    for flags, v in der:
        if not _same(v, c["timing_derate"]):
            bad.append(f"timing derate {v} {flags}, spec {c['timing_derate']}")
    # a derate without -early/-late sets both
    sides = set().union(*(set(f) & {"-early", "-late"} or {"-early", "-late"} for f, _ in der))
    for side in ("-early", "-late"):
        if side not in sides:
            bad.append(f"timing derate: no {side} value, spec {c['timing_derate']}")
    bad += [f"a constraint the spec does not state: {l}" for l in applied["other"]]
    return bad
