"""Kit LVS: the kit's run_lvs.py, layout against our hand-written CDL.

run_lvs.py exits 0 on a FAIL, so the verdict is read from its log and from the
cross-reference in the .lvsdb (a port-name mismatch leaves the circuit status
'match' but adds an error entry there).
"""
import glob
import re
import shutil
import subprocess
from pathlib import Path

from . import kit
from .drc import KIT_PYTHON, kit_env


def _xref(lvsdb) -> str:
    """The top cross-reference section of an .lvsdb (its last `Z(` block)."""
    text = Path(lvsdb).read_text(errors="replace")
    return text[text.rfind("\nZ("):]


def verdict(run_dir) -> tuple:
    """(passed, reason) from a finished run directory."""
    logs = [p for p in glob.glob(f"{run_dir}/*.log") if not Path(p).name.startswith("lvs_run_")]
    if not logs:
        return False, "no LVS log written"
    log = Path(logs[0]).read_text(errors="replace")
    dbs = glob.glob(f"{run_dir}/*.lvsdb")
    xref = _xref(dbs[0]) if dbs else ""
    if "Netlists don't match" in log:
        off = len(re.findall(r"^\s*D\(\S+ \S+ W\)", xref, re.M))
        # a device pair marked W matched by its nets but differs in W/L (KLayout: 1e-6 relative) or model
        return False, "netlists don't match" + (f": {off} device pair(s) differ in W/L or model" if off else "")
    if "Congratulations! Netlists match." not in log:
        return False, "LVS did not report a match"
    if not dbs:
        return False, "no .lvsdb written"
    if re.search(r"M\(E ", xref):
        return False, "error entry in the cross-reference: " + re.search(r"M\(E [^\n]*", xref).group(0)[:160]
    if re.search(r"^\s*X\(\S+ \S+ X", xref, re.M):
        return False, "a circuit does not match"
    return True, "match"


def run(gds, cdl, top, run_dir, mode="deep") -> tuple:
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [KIT_PYTHON, str(kit.kit_file(kit.RUN_LVS)), f"--layout={gds}", f"--netlist={cdl}",
           f"--topcell={top}", f"--run_dir={run_dir}", f"--run_mode={mode}"]
    p = subprocess.run(cmd, capture_output=True, text=True, env=kit_env())
    (run_dir / "runner.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0:
        return False, f"run_lvs.py failed (exit {p.returncode}); see {run_dir}/runner.out"
    return verdict(run_dir)


if __name__ == "__main__":
    # python -m ubmanch.lvs GDS CDL TOPCELL [RUN_DIR]: the verdict from the log and the .lvsdb, not the exit code
    import sys
    ok, why = run(sys.argv[1], sys.argv[2], sys.argv[3], sys.argv[4] if len(sys.argv) > 4 else f"build/lvs/{sys.argv[3]}")
    print(f"kit LVS {sys.argv[3]}: {'MATCH' if ok else 'FAIL'} ({why})")
    sys.exit(0 if ok else 1)
