"""The NORA noise margin: what the setup criterion is a part of.

Per receiving cell input: the DC input level at which the receiving cell's network, in
evaluate, with its output held at the precharge level (full |Vds|), passes I_CRIT_PER_SQUARE x
W/L of the input's device (the constant-current threshold, W/L from the hand CDL). An N output
feeds P cells: NM_high = VDD - that level; a P output feeds N cells: NM_low = that level. The
margin of a corner is the smallest over every receiver input and every sensitising side state.
"""
from .. import cells as table
from .core import Bench, CharError, CORNERS, DEFAULT_CORNERS, OUT, call, circuit, cpus, dut, ensure_extracted, need, pmap
from .logic import data_arcs, pol, when

CELLS_N = ("ubm_dn_aoi21_x1", "ubm_dn_nand4_x1", "ubm_dn_nand6_x1", "ubm_dn_nand8_x1")
CELLS_P = ("ubm_dp_oai21_x1", "ubm_dp_nor4_x1", "ubm_dp_nor6_x1", "ubm_dp_nor8_x1")
I_CRIT_PER_SQUARE = 100e-9     # A: constant-current threshold, per W/L
DC_STEP = 0.0005               # V, the input sweep's step at the threshold
DC_COARSE = 40                 # a first sweep at this many steps finds it; the fine one spans two of those


def gate_wl(name, pin):
    _, devs = table.read_cdl(table.get(name).cdl)
    w = l = 0.0
    for dn, nodes, model, prm in devs:
        if model.startswith("sg13_lv") and nodes[1] == pin:
            w += table._um(next(v for k, v in prm.items() if k.upper() == "W"))
            l = table._um(next(v for k, v in prm.items() if k.upper() == "L"))
    if not w:
        raise CharError(f"cell {name}: no device gated by {pin} in the CDL")
    return w / l


def receiver(name, corner, folder):
    """([{receiver, pin, state, level V, margin V}], points) of one receiving cell at a corner."""
    cell = table.get(name)
    p = pol(cell)
    vdd = CORNERS[corner].vdd
    pins = list(cell.inputs)
    body = [f"V{q} {q} 0 0" for q in pins]
    body += [f"V{cell.clock} {cell.clock} 0 {vdd * p.ev:.6g}", f"Vo Y 0 {vdd * p.ypre:.6g}",
             f"X1 {' '.join(cell.pins)} {name}"]
    out = []
    with Bench(circuit(f"noise margin receiver {name} {corner}", corner, [dut(name).netlist], body), folder,
               corner, f"cell {name}, noise margin, corner {corner}") as bench:
        for pin, states in data_arcs(cell):
            icrit = I_CRIT_PER_SQUARE * gate_wl(name, pin)
            for s in states:
                where = f"cell {name}, noise margin, input {pin} when {when(s)}, corner {corner}"
                alter = [f"alter V{q} = {vdd * s.get(q, 0):.6g}" for q in pins if q != pin]
                post = ["let ia = abs(vo#branch)", f"meas dc vth when ia={icrit:.6e}"]
                v = bench.s.point(alter, f"dc v{pin.lower()} 0 {vdd:.4g} {DC_STEP * DC_COARSE:.6g}", post)
                need(v, ["vth"], where)
                # the fine sweep on the same grid points as one sweep from 0 would visit
                k = int(v["vth"] / DC_STEP)
                a, b = max(k - 2 * DC_COARSE, 0) * DC_STEP, min((k + 2 * DC_COARSE) * DC_STEP, vdd)
                v = bench.s.point(alter, f"dc v{pin.lower()} {a:.6g} {b:.6g} {DC_STEP}", post)
                bench.points += 2
                need(v, ["vth"], where)
                margin = v["vth"] if p.n else vdd - v["vth"]
                out.append(dict(receiver=name, pin=pin, state=when(s), level=v["vth"], margin=margin))
        npts = bench.points
    return out, npts


def noise_margins(corners=DEFAULT_CORNERS, procs=None, run_dir=None):
    """({corner: {'N': (worst row of an N output), 'P': ..., 'rows': [...]}}, cost)."""
    run_dir = run_dir or OUT / "runs" / "nm"
    ensure_extracted(CELLS_N + CELLS_P)
    jobs = [(r, k) for k in corners for r in CELLS_N + CELLS_P]
    res = pmap(call, [(receiver, (r, k, str(run_dir / f"{r}_{k}"))) for r, k in jobs], procs or cpus())
    failed = [str(r) for r, _, _ in res if isinstance(r, CharError)]
    if failed:
        raise CharError("noise margins: " + "; ".join(failed))
    out = {}
    for k in corners:
        rows = [x for (r, kk), (rr, _, _) in zip(jobs, res) if kk == k for x in rr]
        n_rows = [x for x in rows if x["receiver"] in CELLS_P]       # receivers of N outputs
        p_rows = [x for x in rows if x["receiver"] in CELLS_N]
        out[k] = dict(N=min(n_rows, key=lambda x: x["margin"]), P=min(p_rows, key=lambda x: x["margin"]),
                      rows=rows)
    cost = dict(points=sum(n for _, n, _ in res), cpu_s=sum(c for _, _, c in res), jobs=len(res))
    return out, cost
