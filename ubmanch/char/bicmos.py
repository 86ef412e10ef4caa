"""BiCMOS dynamic (NORA) cells, npn13G2 precharge and drive: arcs and benches as nora.py.

Only the leakage differs: the dynamic node is inside (the network node that drives the output
stage), so holding Y would fight its npn; each state of the data inputs and the clock is
reached as in use, from a precharge (inputs at rest) into the state (Y held at its precharge
rail where the network is off, as a CMOS cell's), and the supply current is averaged over the
last tenth of benches.LEAK_SETTLE.
"""
from . import benches, nora
from .core import dut, states
from .logic import conducting, pol

table_jobs = nora.table_jobs
setup_jobs = nora.setup_jobs
assemble = nora.assemble


def leak_job(c, corner, folder):
    p = pol(c)
    sts = states(list(c.inputs) + [c.clock])
    held = [s[c.clock] == p.ev and not conducting(c, {q: s[q] for q in c.inputs}) for s in sts]
    rest = {q: 1 - p.act for q in c.inputs}            # inputs at rest in precharge
    rest[c.clock] = p.pre
    return (benches.leakage, (dut(c.name), corner, str(folder), sts, [("Y", "VDD" if p.ypre else "VSS", held)], rest))


def probe_jobs(c, corner, conv, ctx):
    out = [(k, j) for k, j in nora.probe_jobs(c, corner, conv, ctx) if k[2] != "leak"]
    return out + [((c.name, corner, "leak"), leak_job(c, corner, ctx["run_dir"] / f"{c.name}_{corner}_leak"))]
