"""Kit DRC: run the kit's own run_drc.py and read its result database.

The runner's printed 'maximal rule set' count omits main-deck errors, so the
verdict is taken only from the .lyrdb items and the exit code.
"""
import collections
import glob
import os
import shutil
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from . import kit

KIT_PYTHON = os.environ.get("KIT_PYTHON", "/opt/eda/bin/python")


def kit_env():
    env = dict(os.environ)
    env["PDK"] = "ihp-sg13g2"               # the machine sets sky130A
    env["PDK_ROOT"] = str(kit.pdk_root())
    return env


def read_lyrdb(run_dir) -> collections.Counter:
    """rule name -> number of violations, over every .lyrdb in run_dir."""
    counts = collections.Counter()
    files = glob.glob(f"{run_dir}/*.lyrdb")
    if not files:
        raise RuntimeError(f"DRC wrote no .lyrdb in {run_dir}")
    for f in files:
        for it in ET.parse(f).getroot().iterfind("items/item"):
            counts[it.findtext("category").strip("'")] += 1
    return counts


def run(gds, top, run_dir, extra_rules=True) -> collections.Counter:
    """Run kit DRC on one top cell; return the violation counts (empty = clean)."""
    run_dir = Path(run_dir)
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    cmd = [KIT_PYTHON, str(kit.kit_file(kit.RUN_DRC)), f"--path={gds}", f"--topcell={top}",
           f"--run_dir={run_dir}", "--no_density"]
    if not extra_rules:
        cmd.append("--disable_extra_rules")
    p = subprocess.run(cmd, capture_output=True, text=True, env=kit_env())
    (run_dir / "runner.out").write_text(p.stdout + p.stderr)
    counts = read_lyrdb(run_dir)
    if p.returncode not in (0, 1) or (p.returncode == 1 and not counts):
        raise RuntimeError(f"kit DRC on {top} failed to run (exit {p.returncode}); see {run_dir}/runner.out")
    return counts


def violations(gds, top, run_dir, **kw):
    """[(rule, cell, where)] for reporting."""
    run(gds, top, run_dir, **kw)
    out = []
    for f in glob.glob(f"{run_dir}/*.lyrdb"):
        for it in ET.parse(f).getroot().iterfind("items/item"):
            out.append((it.findtext("category").strip("'"), it.findtext("cell"),
                        (it.findtext("values/value") or "")[:120]))
    return out


if __name__ == "__main__":
    # python -m ubmanch.drc GDS TOPCELL [RUN_DIR]: every violation the kit deck reports, main deck included
    import sys
    v = violations(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else f"build/drc/{sys.argv[2]}")
    print(f"kit DRC {sys.argv[2]}: {len(v)} violations {dict(collections.Counter(r for r, _, _ in v))}")
    for item in v[:20]:
        print("  ", *item)
    sys.exit(1 if v else 0)
