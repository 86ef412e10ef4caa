"""The studies' batch runner (ubmanch/char/batch.py): ngspice itself tells a transient that
stopped short of its stop time; only such points run again under the fallbacks, each from the
parameters the points before it left; a point that stalls under every setting is named.
The stall is planted with ngspice's own `stop when` breakpoint, which halts the transient."""
import pytest

from ubmanch.char import batch, core

STOP = "stop when time > 5n"       # halts a 10 ns transient at 5 ns: a stall as ngspice sees it


def _deck(stall_at):
    """A divider V(b) = 1k / (r + 1k): point 0 r = 1k, point 1 r = 3k, point 2 keeps point 1's r;
    the point `stall_at` halts at 5 ns (its breakpoint removed after it)."""
    pts = [dict(alter=dict(r=1e3), an="tran 10p 10n", post=["meas tran y find v(b) at=4n"]),
           dict(alter=dict(r=3e3), an="tran 10p 10n", post=["meas tran y find v(b) at=4n"]),
           dict(an="tran 10p 10n", post=["meas tran y find v(b) at=4n"])]
    pts[stall_at]["post"] = pts[stall_at]["post"] + ["delete all"]
    text = batch.deck("planted stall", "typ", [], ["V1 a 0 1", "R1 a b {r}", "R2 b 0 1k"], dict(r=1e3), pts)
    head, blocks, tail = batch.split(text)
    blocks[stall_at] = blocks[stall_at].replace("tran 10p 10n", f"{STOP}\ntran 10p 10n", 1)
    return head + "".join(blocks[k] for k in sorted(blocks)) + tail


def _benches(folder):
    return [p.read_text() for p in sorted(folder.rglob("bench.sp"))]


def test_stall_lines_compare_in_ngspice():
    """The verdict is ngspice's comparison with the stop time as the tran line writes it."""
    assert batch.stall_lines("tran 2e-12 31n") == [
        "let tend_ = time[length(time) - 1]", "let stall_ = tend_ lt (31n * 0.999999999)",
        "echo @@V stall_ $&stall_"]
    assert batch.stall_lines("op") == [] and batch.stall_lines("dc V1 0 1 0.1") == []


def test_finished_points_are_not_stalled(tmp_path):
    vals = batch.run_deck((_deck(0).replace(STOP + "\n", ""), tmp_path, "planted"))
    assert [v["stall_"] for v in vals] == [0.0, 0.0, 0.0]
    assert [round(v["y"], 6) for v in vals] == [0.5, 0.25, 0.25]
    assert len(_benches(tmp_path)) == 1, "a deck with no stall ran again"


def test_only_the_stalled_point_runs_again(tmp_path, monkeypatch):
    """Point 2 stalls; a fallback that clears the breakpoint finishes it from r = 3k (left by
    point 1), and the fallback deck holds point 2 alone."""
    monkeypatch.setattr(batch, "FALLBACKS", ("cure",))
    monkeypatch.setattr(batch, "with_fallback", lambda text, opt: text.replace(STOP + "\n", ""))
    vals = batch.run_deck((_deck(2), tmp_path, ["p0", "p1", "p2"]))
    assert [round(v["y"], 6) for v in vals] == [0.5, 0.25, 0.25]
    assert all(v["stall_"] == 0.0 for v in vals)
    (again,) = _benches(tmp_path / "fallback0")
    assert "echo @@PT 2" in again and "echo @@PT 0" not in again and "echo @@PT 1" not in again
    assert "alterparam r=3.000000e+03" in again


def test_stall_under_every_setting_is_named(tmp_path):
    """The breakpoint stays under every core.FALLBACKS setting: the run stops naming point 1."""
    assert batch.FALLBACKS == core.FALLBACKS
    with pytest.raises(core.CharError, match=r"^p1: no convergence: the transient stalls under every setting"):
        batch.run_deck((_deck(1), tmp_path, ["p0", "p1", "p2"]))
    again = [p.read_text() for p in sorted(tmp_path.glob("fallback*/*/bench.sp"))]
    assert len(again) == len(core.FALLBACKS)
    assert all("echo @@PT 1" in t and "echo @@PT 0" not in t and "echo @@PT 2" not in t for t in again)
