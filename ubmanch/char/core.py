"""The engine's core: corners and conventions, one ngspice session per job, points, stalls.

A job is one bench (a circuit) and the points it runs. The circuit is loaded once into one
ngspice process in pipe mode (`ngspice -p`); each point then changes what it needs with
`alter` (sources' PWL, the load) and runs its analysis, and Python reads the measures back
before it decides the next point (a window that was too short, a root search). Nothing here
knows a cell kind: the kinds (static.py, nora.py, bicmos.py, slice.py, clock.py) state their
arcs, states and benches; benches.py holds the benches they share.

Stalls: a transient that did not reach its stop time (ngspice's 'timestep too small', now and
then with the VBIC npn13G2) is found by ngspice itself comparing the last time point with the
stop time in double precision, never by echoed digits; only such a point is run again, under
FALLBACKS one after the other, each in a fresh session.
"""
import itertools
import os
import re
import resource
import shutil
import subprocess
from dataclasses import dataclass
from multiprocessing import Pool
from pathlib import Path

from .. import kit, spec
from ..cells import ROOT

OUT = ROOT / "build" / "char"
EXTRACT = ROOT / "build" / "extract"
SPICEINIT = "libs.tech/ngspice/.spiceinit"
CORNERS = spec.corners()            # name -> spec.Corner (MOS and HBT sections, VDD, temperature)
DEFAULT_CORNERS = spec.shipped()    # the corners the Liberty ships
SETTLED = 0.02                      # studies: an output within this part of VDD of a rail is there
STALL_PART = 1e-9                   # a run stopping this part of its stop time short stalled

# Integration settings tried, in order, on a point that stalled: the VBIC npn13G2 now and then
# stalls a run (ubm_carry4_bi CLK->CO, slow, 2.5 ns clock edge into 0.3 pF) that passes under
# one of these; where the settings all finish they agree within 0.3 % in delay. The last two
# divide the transient's maximum step (a finer, never a coarser grid): the slice's slow CLK
# probe stalls at one instant under plain trap, gmin, gear, trtol=1, reltol=1e-4 and itl4=200,
# and finishes under rshunt or with half the step. Measures and limits are the same for all.
FALLBACKS = (".option gmin=1e-11", ".option method=gear", ".option rshunt=1e9", "step/2", "step/4")


class CharError(RuntimeError):
    pass


# ---------------------------------------------------------------- conventions

def conventions():
    """Indexes and thresholds of our Liberty: the spec's [liberty] (the kit's own values,
    checked against the kit Liberty by tests/test_spec.py), with the constraint and passive
    indexes as `cindex`, `pindex`."""
    conv = dict(spec.conventions())
    if conv["slew_derate"] != 1.0:
        raise CharError("spec: slew_derate_from_library is not 1; the benches apply the index as the 20-80 time")
    L = spec.SPEC["liberty"]
    conv["cindex"], conv["pindex"] = list(L["constraint_index"]), list(L["passive_index"])
    return conv


def ramp_full(slew_ns, conv):
    """The full 0-100 % ramp (s) whose 20-80 time is `slew_ns`."""
    return slew_ns / (conv["slew_hi"] - conv["slew_lo"]) * 1e-9


def model_lines(corner, *netlists):
    """The kit model sections a deck needs: MOS always, the HBT's only for netlists that use
    npn13G2 (so MOS-only decks stay as they were)."""
    c = CORNERS[corner]
    out = [f".lib cornerMOSlv.lib {c.lib}"]
    if any("npn13g2" in Path(n).read_text().lower() for n in netlists):
        out.append(f".lib cornerHBT.lib {c.hbt}")
    return out


def netlist(name):
    """The extracted netlist of one of our cells."""
    return EXTRACT / f"{name}.spice"


@dataclass(frozen=True)
class Dut:
    """The circuit under test: a name for errors, its subckt, the X line's nodes, its netlist."""
    name: str
    subckt: str
    pins: tuple
    netlist: str


def dut(name):
    """One of our cells as extracted."""
    from .. import cells as table
    return Dut(name, name, table.get(name).pins, str(netlist(name)))


def ensure_extracted(names):
    """{name: netlist}, building and extracting what is missing (imports kept local: the
    extraction modules sit above the engine)."""
    from .. import build, extract
    from .. import cells as table
    out = {}
    for n in names:
        p = netlist(n)
        if not p.exists():
            if not build.gds_path(n).exists():
                build.build([n], quiet=True)
            p = extract.extract_ours(table.get(n), if_missing=True)
        out[n] = p
    return out


# ---------------------------------------------------------------- processes

def cpus():
    """os.cpu_count(), or fewer if this process is pinned to fewer (taskset, CI limits)."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count()


def child_cpu():
    """CPU seconds of finished child processes (pool workers and their ngspice runs)."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def _cpu():
    s, c = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return s.ru_utime + s.ru_stime + c.ru_utime + c.ru_stime


def call(job):
    """(result, points, CPU s) of one job (fn, args) whose fn returns (result, points); the CPU
    of this process and of the ngspice runs it waited for."""
    fn, args = job
    t = _cpu()
    try:
        r, n = fn(*args)
    except CharError as e:          # every job of a phase runs; its driver names every failure
        return e, 0, _cpu() - t
    return r, n, _cpu() - t


def pmap(fn, jobs, procs):
    """map over jobs on `procs` processes; the results do not depend on the process count."""
    if procs == 1 or len(jobs) <= 1:
        return [fn(j) for j in jobs]
    with Pool(procs) as pool:
        return pool.map(fn, jobs, chunksize=1)


def env():
    e = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")    # the machine says sky130A
    e.setdefault("PDK_ROOT", str(kit.pdk_root()))
    return e


# ---------------------------------------------------------------- decks and sessions

def circuit(title, corner, includes, body, options=()):
    """The circuit text of a session: models, netlists, supplies and `body`; no control."""
    c = CORNERS[corner]
    L = [f"* {title}", *model_lines(corner, *includes)] + [f".include {Path(p).resolve()}" for p in includes]
    L += [".option noinit", *options, f"Vvdd VDD 0 {c.vdd}", "Vvss VSS 0 0", *body, ".end"]
    return "\n".join(L) + "\n"


class Vals(dict):
    """Measures of one point; ngspice prints names in lower case: looked up in any case."""

    def __getitem__(self, k):
        return dict.__getitem__(self, k.lower())

    def __contains__(self, k):
        return dict.__contains__(self, k.lower())

    def get(self, k, default=None):
        return dict.get(self, k.lower(), default)


_MEAS = re.compile(r"^(\w+)\s+=\s+([-+0-9.eE]+)")
_ECHO = re.compile(r"^@@V (\w+) ([-+0-9.eE]+)\s*$")


def session_init(corner):
    """The commands a session starts with: the corner's temperature, one thread per run
    (OpenMP threads cost 10x wall time on a loaded machine)."""
    return ["set num_threads=1", "set noaskquit", "set nomoremode", f"option temp={CORNERS[corner].temp}"]


class Session:
    """One ngspice process in pipe mode with one circuit loaded, in its own folder."""

    def __init__(self, text, folder, corner):
        self.folder = Path(folder) / f"p{os.getpid()}"      # concurrent workers never share one
        self.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.kit_file(SPICEINIT), self.folder / ".spiceinit")
        (self.folder / "bench.sp").write_text(text)
        self.log = open(self.folder / "ngspice.log", "w")
        self.p = subprocess.Popen(["ngspice", "-p", "bench.sp"], cwd=self.folder, env=env(), text=True,
                                  stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                  bufsize=1)
        self.n = 0
        self.cmd(session_init(corner))

    def cmd(self, lines):
        """Run control lines; the text ngspice printed for them."""
        self.n += 1
        mark = f"@@DONE{self.n}"
        try:
            self.p.stdin.write("\n".join(lines) + f"\necho {mark}\n")
            self.p.stdin.flush()
        except BrokenPipeError:
            pass
        out = []
        while True:
            line = self.p.stdout.readline()
            if not line:
                raise CharError(f"ngspice ended (exit {self.p.wait()}); log {self.folder / 'ngspice.log'}")
            self.log.write(line)
            if line.strip() == mark:
                return "".join(out)
            out.append(line)

    def point(self, alter, an, post, stop=None):
        """One point: `alter` lines, the analysis `an`, measure lines `post`. Returns its Vals,
        with 'stall_' = 1 where a transient stopped short of `stop` (compared by ngspice)."""
        lines = list(alter) + [an]
        if stop is not None:
            lines += ["let tend_ = time[length(time) - 1]",
                      f"let stall_ = tend_ lt ({stop:.9e} * {1 - STALL_PART!r})", "echo @@V stall_ $&stall_"]
        text = self.cmd(lines + list(post) + ["destroy all"])
        vals = Vals()
        for line in text.splitlines():
            m = _MEAS.match(line) or _ECHO.match(line)
            if m:
                vals[m.group(1).lower()] = float(m.group(2))
        if stop is not None and "stall_" not in vals:      # no time vector at all: it stalled at once
            vals["stall_"] = 1.0
        vals["_text"] = text
        return vals

    def close(self):
        try:
            self.p.stdin.write("quit\n")
            self.p.stdin.close()
        except BrokenPipeError:
            pass
        self.p.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def with_fallback(text, step, opt):
    """(circuit text, step) under one FALLBACKS setting: an option line after `.option noinit`,
    or ('step/N') the step divided by N."""
    m = re.fullmatch(r"step/(\d+)", opt)
    if m:
        return text, step / int(m.group(1))
    return text.replace(".option noinit\n", f".option noinit\n{opt}\n", 1), step


class Bench:
    """A circuit and the session that runs its points; stalled points are re-run under
    FALLBACKS in fresh sessions (only those points). Use as a context manager."""

    def __init__(self, text, folder, corner, where):
        self.text, self.folder, self.corner, self.where = text, Path(folder), corner, where
        self.s = Session(text, folder, corner)
        self.points = 0           # transient and operating points run, re-runs included

    def tran(self, alter, step, stop, post, what="", tmax=None):
        """A transient point (step `step`, to `stop`, maximum step `tmax` or `step`); its Vals."""
        an = lambda st: (f"tran {st:.4e} {stop:.9e}" + (f" 0 {tmax * st / step:.4e}" if tmax else ""))  # noqa: E731
        v = self.s.point(alter, an(step), post, stop)
        self.points += 1
        if not v["stall_"]:
            return v
        for k, opt in enumerate(FALLBACKS):
            text, st = with_fallback(self.text, step, opt)
            with Session(text, self.folder / f"fallback{k}", self.corner) as f:
                v = f.point(alter, an(st), post, stop)
            self.points += 1
            if not v["stall_"]:
                return v
        raise CharError(f"{self.where}{what}: no convergence: the transient stalls under every setting "
                        f"({', '.join(FALLBACKS)}); log {self.s.folder / 'ngspice.log'}")

    def op(self, alter, post):
        self.points += 1
        return self.s.point(alter, "op", post)

    def close(self):
        self.s.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()


def need(vals, names, where, folder=""):
    """Every measure in `names` present, else an error naming the point and the cause."""
    miss = [n for n in names if n not in vals]
    if miss:
        why = "no convergence" if re.search(r"timestep too small|aborted|singular", vals.get("_text", "")) \
            else "measure failed"
        raise CharError(f"{where}: {why} ({', '.join(miss)}){'; log ' + str(folder) if folder else ''}")


def pwl(points):
    """An `alter @V[pwl]` vector of (t, v) pairs."""
    return "[ " + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + " ]"


def states(pins):
    """Every assignment of 0/1 to `pins`, in binary order."""
    return [dict(zip(pins, bits)) for bits in itertools.product((0, 1), repeat=len(pins))]
