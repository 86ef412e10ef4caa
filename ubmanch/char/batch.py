"""Batch decks for the studies: one `ngspice -b` process per deck, many points in it.

A deck holds the circuit once and runs its points one after the other in its control
section, each with `alterparam` + `reset` (and `option temp` after the reset); the studies
(droop, hold, cascades, carry length, speed, equivalence) and their reports use it, the
Liberty characterisation uses sessions (core.Bench) instead.

Stalls: after each transient point ngspice itself compares the last time point with the
stop time, in double precision (`let stall_ = tend_ lt (stop * (1 - core.STALL_PART))`),
and echoes only the verdict; digits it prints are never compared. Only the points that
stalled are run again, in a deck of their own, under core.FALLBACKS one setting after the
other; a point that stalls under every setting stops the run with the point named.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

from .. import kit
from ..units import si
from .core import (CORNERS, FALLBACKS, SPICEINIT, STALL_PART, CharError, Vals, env, model_lines,  # noqa: F401
                   need, pmap)

_MEAS = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")
_ECHO = re.compile(r"^@@V (\w+) ([-+0-9.eE]+)\s*$")
_PT = re.compile(r"^echo @@PT (\d+)$", re.M)
_TRAN = re.compile(r"^\s*tran\s", re.M | re.I)
_ALTER = re.compile(r"^alterparam (\w+)=(\S+)$", re.M)


def stall_lines(an):
    """Control lines after analysis `an`: for a transient, ngspice's own verdict whether it
    stopped short of its stop time (the stop as written in `an`, parsed by ngspice as the run)."""
    f = an.split()
    if not f or f[0].lower() != "tran":
        return []
    return ["let tend_ = time[length(time) - 1]",
            f"let stall_ = tend_ lt ({f[2]} * {1 - STALL_PART!r})", "echo @@V stall_ $&stall_"]


def deck(title, corner, includes, body, params, points):
    """A deck running `points` in one ngspice process. A point: dict(alter={}, an='tran ...',
    post=[control lines: meas, let, echo])."""
    c = CORNERS[corner]
    L = [f"* {title}", *model_lines(corner, *includes)] + [f".include {Path(p).resolve()}" for p in includes]
    allp = dict(vdd=c.vdd, **params)
    L.append(".param " + " ".join(f"{k}={v:.6e}" if isinstance(v, float) else f"{k}={v}" for k, v in allp.items()))
    L += [".option noinit", "Vvdd VDD 0 {vdd}", "Vvss VSS 0 0"] + body
    L += [".control", "set num_threads=1"]
    for k, pt in enumerate(points):
        L.append(f"echo @@PT {k}")
        L += [f"alterparam {a}={v:.6e}" for a, v in pt.get("alter", {}).items()]
        L += ["reset", f"option temp={c.temp}", pt["an"], *stall_lines(pt["an"])] + pt.get("post", []) + ["destroy all"]
    L += ["echo @@END", "quit", ".endc", ".end"]
    return "\n".join(L) + "\n"


def with_fallback(text, opt):
    """The deck `text` under one FALLBACKS setting: an option line after `.option noinit`,
    or ('step/N') every `tran` line's step and maximum step (where given) divided by N."""
    m = re.fullmatch(r"step/(\d+)", opt)
    if m:
        n = int(m.group(1))

        def finer(t):
            f = t.group(2).split()
            for i in (0, 3):        # tstep, tmax ('tran tstep tstop [tstart [tmax]]')
                if i < len(f):
                    f[i] = f"{si(f[i]) / n:.4e}"
            return t.group(1) + " ".join(f)
        return re.sub(r"^(\s*tran\s+)(.*)$", finer, text, flags=re.M | re.I)
    return text.replace(".option noinit\n", f".option noinit\n{opt}\n", 1)


def split(text):
    """(head, {point: its control block}, tail) of a deck made by deck()."""
    ms = list(_PT.finditer(text))
    end = text.index("echo @@END")
    head = text[:ms[0].start()] if ms else text[:end]
    blocks = {int(m.group(1)): text[m.start():(ms[i + 1].start() if i + 1 < len(ms) else end)]
              for i, m in enumerate(ms)}
    return head, blocks, text[end:]


def subdeck(text, keep):
    """The deck with only the points `keep`; each starts from the parameters the points before
    it left (alterparam values persist from point to point in the full deck)."""
    head, blocks, tail = split(text)
    state, out = {}, [head]
    for k in sorted(blocks):
        b = blocks[k]
        if k in keep:
            first, rest = b.split("\n", 1)
            out.append("\n".join([first] + [f"alterparam {a}={v}" for a, v in state.items()] + [rest]))
        state.update(dict(_ALTER.findall(b)))
    return "".join(out) + tail


def stalled(vals):
    """A transient point that stopped short (or never made a time vector)."""
    return vals.get("stall_", 1.0) != 0.0


def _where(where, k):
    return where[k] if isinstance(where, list) else where


def run_deck(args):
    """(text, folder, where) -> [Vals per point]; `where` names the run (one string, or one per
    point) in errors. Transient points that stall are run again under FALLBACKS (only they)."""
    text, folder, where = args
    folder = Path(folder)
    _, blocks, _ = split(text)
    tran = [k for k in sorted(blocks) if _TRAN.search(blocks[k])]
    out = _run_once(text, folder, where, sorted(blocks))
    for n, opt in enumerate(FALLBACKS):
        bad = [k for k in tran if stalled(out[k])]
        if not bad:
            break
        alt = _run_once(with_fallback(subdeck(text, bad), opt), folder / f"fallback{n}", where, bad)
        out.update({k: alt[k] for k in bad})
    bad = [k for k in tran if stalled(out[k])]
    if bad:
        raise CharError(f"{_where(where, bad[0])}: no convergence: the transient stalls under every setting "
                        f"({', '.join(FALLBACKS) or 'none'}); logs under {folder}")
    return [out[k] for k in sorted(blocks)]


def _run_once(text, folder, where, points):
    """{point: Vals} of the points `points` of one deck run."""
    folder = folder / f"p{os.getpid()}"      # concurrent test workers never share a folder
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit.kit_file(SPICEINIT), folder / ".spiceinit")
    (folder / "bench.sp").write_text(text)
    p = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, env=env(),
                       capture_output=True, text=True, timeout=7200)
    (folder / "ngspice.log").write_text(p.stdout + p.stderr)
    parts = re.split(r"^@@PT (\d+)\s*$", p.stdout, flags=re.M)
    got = {int(parts[n]): parts[n + 1] for n in range(1, len(parts) - 1, 2)}
    out = {}
    for k in points:
        t = got.get(k)
        if t is None:
            raise CharError(f"{_where(where, k)}: ngspice stopped (exit {p.returncode}); log {folder / 'ngspice.log'}")
        vals = Vals()
        for line in t.splitlines():
            m = _MEAS.match(line) or _ECHO.match(line)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
        vals["_text"] = t + ("\n" + p.stderr if p.stderr else "")
        out[k] = vals
    return out
