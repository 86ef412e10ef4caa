"""The precharge clock buffer ubm_pckbuf_x1: CK -> CLK positive_unate, CK -> CLKB negative_unate.

Both outputs carry the same load index in the bench (they switch together), and the internal
energy of each CK edge is split equally between the two outputs' rise/fall power. Leakage: a
DC operating point per CK level.
"""
from . import benches
from .core import CORNERS, dut

OUTS = {"CLK": ("rise", "fall"), "CLKB": ("fall", "rise")}


def probe_jobs(c, corner, conv, ctx):
    return [((c.name, corner, "leak"), (benches.leakage_of, (dut(c.name), corner,
                                                            str(ctx["run_dir"] / f"{c.name}_{corner}_leak"),
                                                            list(c.inputs))))]


def table_jobs(c, corner, conv, res, ctx):
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    return [((c.name, corner, "ck"), (benches.pulse, (dut(c.name), corner, conv, "CK", 0, OUTS, {},
                                                      [(i, j) for j in range(n2)],
                                                      str(ctx["run_dir"] / f"{c.name}_{corner}_{i}"),
                                                      f"{c.name} CK {corner}", None, 1.0,
                                                      benches.CONVENTION_HALF["clock"]))) for i in range(n1)]


def setup_jobs(c, corner, conv, res, ctx):
    return []


def assemble(c, corner, conv, res, ctx):
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    cr = CORNERS[corner]
    d = dict(cell=c.name, kind=c.style, corner=corner, vdd=cr.vdd, temp=cr.temp, lib=cr.lib,
             index_1=conv["index_1"], index_2=conv["index_2"], cindex=conv["cindex"], pindex=conv["pindex"],
             clock=c.clock, pins={}, arcs=[], constraints=[])
    d["leakage"] = res[(c.name, corner, "leak")][0]
    rows = {(x["i"], x["j"]): x for r in res[(c.name, corner, "ck")] for x in r}
    mat = lambda f: [[f(rows[(i, j)]) for j in range(n2)] for i in range(n1)]  # noqa: E731
    d["outputs"] = {"CLK": "CK", "CLKB": "!CK"}
    for o, sense, (hr, hf) in (("CLK", "positive_unate", (1, 2)), ("CLKB", "negative_unate", (2, 1))):
        d["arcs"].append(dict(pin="CK", out=o, sense=sense, note="",
                              cell_rise=mat(lambda x: x[(o, hr)]["delay"]),
                              rise_transition=mat(lambda x: x[(o, hr)]["slew"]),
                              cell_fall=mat(lambda x: x[(o, hf)]["delay"]),
                              fall_transition=mat(lambda x: x[(o, hf)]["slew"]),
                              rise_power=mat(lambda x: x[("E", hr)] / 2),
                              fall_power=mat(lambda x: x[("E", hf)] / 2)))
    first = rows[ctx["grid"][0]]
    d["pins"]["CK"] = dict(cap_rise=first[("C", 1)], cap_fall=first[("C", 2)])
    return d
