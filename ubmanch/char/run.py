"""The driver: every cell of every kind through the same phases, jobs on a process pool.

Phases: (0) the NORA noise margins, when a NORA cell is asked for (its setup criterion);
(1) probes: every side state at the probe points, and the leakage; (2) the full tables of the
chosen states, and a setup probe of every state at one point; (3) the full setup table of the
worst probed state. A job is one bench (one session); its result, points run and CPU seconds
come back together, so the costs are counted per cell and corner.
"""
import hashlib
import json
import os
import pickle
import shutil
import time
from pathlib import Path

from .. import cells as table
from . import bicmos, clock, nora, slice as slice_kind, static
from .core import DEFAULT_CORNERS, OUT, CharError, call, conventions, cpus, ensure_extracted, pmap
from .core import netlist as core_netlist
from .margin import noise_margins

KINDS = {"static": static, "slice": static, "dyn_n": nora, "dyn_p": nora, "bi_n": bicmos, "bi_p": bicmos,
         "clock": clock, "slice_dyn": slice_kind}


def kind(c):
    return KINDS[table.view_style(c)]


def run_jobs(keyed, procs, res, cost):
    """Run [(key, job)], put results under res[key] (a list, one per job); add points and CPU
    to cost[(cell, corner)] (key[0], key[1])."""
    out = pmap(call, [j for _, j in keyed], procs)
    failed = [str(r) for r, _, _ in out if isinstance(r, CharError)]
    if failed:
        raise CharError(f"{len(failed)} job(s) failed:\n" + "\n".join(failed))
    for (key, _), (r, n, cpu) in zip(keyed, out):
        res.setdefault(key, []).append(r)
        c = cost.setdefault((key[0], key[1]), dict(points=0, cpu_s=0.0, jobs=0))  # noqa
        c["points"] += n
        c["cpu_s"] += cpu
        c["jobs"] += 1
        by = c.setdefault("by_bench", {}).setdefault(key[2], [0, 0.0])     # points, CPU-s per bench kind
        by[0] += n
        by[1] = round(by[1] + cpu, 3)


def fingerprint(xs, corners, conv):
    """What a checkpoint's results depend on: the cells and their netlists, the corners, the
    conventions and the engine's own source."""
    h = hashlib.sha256(repr((sorted(x.name for x, _ in xs), list(corners), sorted(conv.items()))).encode())
    for x, _ in xs:
        h.update(Path(x.netlist if isinstance(x, static.Target) else core_netlist(x.name)).read_bytes())
    for f in sorted(Path(__file__).parent.glob("*.py")):
        h.update(f.read_bytes())
    return h.hexdigest()


def characterize(items, corners=DEFAULT_CORNERS, procs=None, out_dir=OUT, quiet=False, resume=False):
    """Liberty data of `items` (cell names of our table, or static.Target objects, e.g. kit cells):
    ({(name, corner): data}, stats). After each phase the results are kept in out_dir; with
    `resume`, the phases a run of the very same inputs finished are taken from there."""
    conv = conventions()
    procs = procs or cpus()
    n1, n2 = len(conv["index_1"]), len(conv["index_2"])
    run_dir = Path(out_dir) / "runs" / f"{os.getpid()}_{time.time_ns()}"     # own folder per call
    xs = []
    for it in items:
        if isinstance(it, static.Target):
            xs.append((it, static))
        else:
            c = table.get(it)
            ensure_extracted([c.name])
            k = kind(c)
            xs.append((static.ours(c) if k is static else c, k))
    ctx = dict(grid=[(i, j) for i in range(n1) for j in range(n2)],
               probe=sorted({(0, 0), (n1 // 2, n2 // 2), (n1 - 1, n2 - 1)}), run_dir=run_dir)
    t0 = time.time()
    cost, res, done = {}, {}, []
    fp = fingerprint(xs, corners, conv)
    ckpt = Path(out_dir) / f"checkpoint_{fp[:16]}.pkl"      # one per input set: concurrent runs never share one
    if resume and ckpt.exists():
        saved = pickle.loads(ckpt.read_bytes())
        if saved["fingerprint"] == fp:
            cost, res, done = saved["cost"], saved["res"], saved["done"]
            print(f"[char] resumed after {', '.join(done)} from {ckpt}", flush=True)
    if any(k in (nora, bicmos, slice_kind) for _, k in xs):
        ctx["nm"], nm_cost = noise_margins(corners, procs, run_dir / "nm")
        cost.setdefault(("noise margins", "all"), nm_cost)
    ctx["loaded"] = {x.name: slice_kind.loaded_netlist(x, run_dir) for x, k in xs if k is slice_kind}
    Path(out_dir).mkdir(parents=True, exist_ok=True)
    for phase in ("probe_jobs", "table_jobs", "setup_jobs"):
        if phase in done:
            continue
        jobs = []
        for x, k in xs:
            for corner in corners:
                jobs += getattr(k, phase)(x, corner, conv, ctx) if phase == "probe_jobs" else \
                    getattr(k, phase)(x, corner, conv, res, ctx)
        run_jobs(jobs, procs, res, cost)
        done.append(phase)
        tmp = ckpt.with_suffix(f".{os.getpid()}.tmp")
        tmp.write_bytes(pickle.dumps(dict(fingerprint=fp, cost=cost, res=res, done=done)))
        tmp.replace(ckpt)                                     # whole or not at all
    data = {}
    for x, k in xs:
        for corner in corners:
            d = k.assemble(x, corner, conv, res, ctx)
            d["cost"] = cost.get((x.name, corner), {})
            data[(x.name, corner)] = d
            (Path(out_dir) / f"{x.name}_{corner}.json").write_text(json.dumps(d, indent=1))
    elapsed = time.time() - t0
    shutil.rmtree(run_dir, ignore_errors=True)         # kept only when a run failed, as the checkpoint
    ckpt.unlink(missing_ok=True)
    cpu = sum(c["cpu_s"] for c in cost.values())
    pts = sum(c["points"] for c in cost.values())
    stats = dict(points=pts, seconds=elapsed, procs=procs, cpu_seconds=cpu,
                 per_cell={f"{a}|{b}": c for (a, b), c in cost.items()})
    if not quiet:
        print(f"[char] {len(xs)} cell(s) x {len(corners)} corner(s): {pts} points in {elapsed:.1f} s on "
              f"{procs} processes, {cpu:.0f} CPU-s", flush=True)
    return data, stats
