"""Does the setup probe pick the state a full computation would? (the engine's shortcut, checked)

The engine probes every sensitising state of a data pin at nora.SETUP_PROBE and computes full
setup tables only for the worst one and those within nora.SETUP_CLOSE of it (the table is their
per-point worst). Here every state is computed at the four corners of the constraint table; the
probe's pick must give the worst at each corner, within the root search's resolution (a state
worse by more than benches.SETUP_RES at a corner is a problem).

    python -m ubmanch.char.setupcheck [cell ...]     -> reports/setup_probe.md (typ and slow)
"""
import sys

from .. import cells as table
from . import benches
from .core import DEFAULT_CORNERS, OUT, call, conventions, cpus, pmap
from .logic import data_arcs, is_slice, slice_setup_states, when
from .margin import noise_margins
from .nora import SETUP_CLOSE, SETUP_MARGIN_PART, SETUP_PROBE

REPORT = table.ROOT / "reports" / "setup_probe.md"


def states_of(c, pin):
    return slice_setup_states(c, pin) if is_slice(c) else dict(data_arcs(c))[pin]


def cells_with_choice():
    """{cell: [pins with more than one setup state]} of the dynamic cells."""
    out = {}
    for c in table.cells(view="liberty"):
        if c.style in ("dyn_n", "dyn_p", "bi_n", "bi_p") or is_slice(c):
            pins = [q for q in c.inputs if q not in ("CLK", "CLKB") and len(states_of(c, q)) > 1]
            if pins:
                out[c.name] = pins
    return out


def _job(c, corner, conv, ctx, pin, s, pts, folder):
    """A setup bench of one state (nora.setup_job / slice.setup_job: the engine's own)."""
    from . import nora, slice as slice_kind
    k = slice_kind if is_slice(c) else nora
    return k.setup_job(c, corner, conv, ctx, pin, s, pts, folder)


def check(names, corners=DEFAULT_CORNERS, procs=None):
    """[{cell, corner, pin, picked, point, values {state: ns}, worst}] for every pin with a choice."""
    conv = conventions()
    nc = len(conv["cindex"])
    corners4 = [(a, b) for a in (0, nc - 1) for b in (0, nc - 1)]
    run = OUT / "setupcheck"
    ctx = dict(run_dir=run)
    ctx["nm"], _ = noise_margins(corners, procs, run / "nm")
    jobs, keys = [], []
    for n in names:
        c = table.get(n)
        if is_slice(c):
            from .slice import loaded_netlist
            ctx.setdefault("loaded", {})[n] = loaded_netlist(c, run)
        for corner in corners:
            for pin in cells_with_choice().get(n, []):
                for k, s in enumerate(states_of(c, pin)):
                    jobs.append(_job(c, corner, conv, ctx, pin, s, [SETUP_PROBE] + corners4,
                                     run / f"{n}_{corner}_{pin}{k}"))
                    keys.append((n, corner, pin, when(s)))
    res = pmap(call, jobs, procs or cpus())
    by = {}
    for (n, corner, pin, w), (r, _, _) in zip(keys, res):
        by.setdefault((n, corner, pin), {})[w] = r
    rows = []
    for (n, corner, pin), vals in by.items():
        top = max(v[SETUP_PROBE] for v in vals.values())
        close = [w for w in vals if vals[w][SETUP_PROBE] >= top - SETUP_CLOSE * 1e9]
        for pt in corners4:
            worst = max(vals, key=lambda w: vals[w][pt])
            picked = max(close, key=lambda w: vals[w][pt])        # the engine's per-point worst of these
            rows.append(dict(cell=n, corner=corner, pin=pin, picked=picked, point=pt, close=close,
                             values={w: v[pt] for w, v in vals.items()}, worst=worst))
    return rows


def probe_problems(rows, res_ns=benches.SETUP_RES * 1e9):
    """Rows where another state's setup beats the probe's pick by more than the resolution."""
    return [f"{r['cell']} {r['corner']} {r['pin']} at {r['point']}: probe picked {r['picked']} "
            f"({r['values'][r['picked']]:.4f} ns) but {r['worst']} needs {r['values'][r['worst']]:.4f} ns"
            for r in rows if r["values"][r["worst"]] - r["values"][r["picked"]] > res_ns]


def write(rows, path=REPORT):
    L = ["# Setup: the probe's state against every state at the table's corners", "",
         "Written by `python -m ubmanch.char.setupcheck` (ubmanch/char/setupcheck.py). The engine probes every "
         f"sensitising state of a data pin at constraint point {SETUP_PROBE} and computes the full table for the "
         f"worst one and those within {SETUP_CLOSE * 1e12:g} ps of it (per point the worst of them); here every "
         "state is computed at the four corners (data slew index, clock slew index) of the "
         f"table. Criterion: Y droops by {SETUP_MARGIN_PART:g} x the noise margin; resolution "
         f"{benches.SETUP_RES * 1e12:g} ps. 'same' = the probe's pick is the worst at that corner (or within "
         "the resolution of it).", "",
         "| cell | corner | pin | point | probe's pick (worst of) | worst there | setup of pick (ns) | worst (ns) | same |",
         "|---|---|---|---|---|---|---|---|---|"]
    bad = set(probe_problems(rows))
    for r in rows:
        ok = r["values"][r["worst"]] - r["values"][r["picked"]] <= benches.SETUP_RES * 1e9
        L.append(f"| {r['cell']} | {r['corner']} | {r['pin']} | {r['point']} | {' / '.join(r['close'])} | {r['worst']} | "
                 f"{r['values'][r['picked']]:.4f} | {r['values'][r['worst']]:.4f} | {'yes' if ok else 'NO'} |")
    L += ["", f"{len(rows) - len(bad)} of {len(rows)} corner points agree."]
    path.write_text("\n".join(L) + "\n")
    return path


if __name__ == "__main__":
    names = sys.argv[1:] or list(cells_with_choice())
    rows = check(names)
    print(f"[setupcheck] wrote {write(rows)}")
    for p in probe_problems(rows):
        print("  ", p)
