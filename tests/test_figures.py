"""The list of figures not yet met (FIGURES.md, from ubmanch/figures.py): every row's figure is
in its source, no row's target is met, the file is the table's, and the closing line counts."""
import dataclasses

from ubmanch import figures


def test_every_row_is_measured_and_still_missed():
    assert figures.problems() == []


def test_figures_md_is_current():
    assert figures.PATH.read_text() == figures.text(), "run python -m ubmanch.figures --write"


def test_a_met_target_still_listed_fails():
    r = figures.ROWS[0]
    v = r.value()
    met = dataclasses.replace(r, target=v)                      # at the target: met
    assert figures.problems([met]) and "take the row off" in figures.problems([met])[0]
    step = 1e-3 * max(abs(v), 1.0)                              # just short of it: still missed
    short = dataclasses.replace(r, target=v - step if r.sense == "<=" else v + step)
    assert figures.problems([short]) == []


def test_a_figure_missing_from_its_source_fails():
    def gone():
        return figures._grab(figures.CARRY, r"^\| nokit \| 16 \| typ \| ([0-9.]+)")
    r = dataclasses.replace(figures.ROWS[1], measure=gone)
    assert "figure missing" in figures.problems([r])[0]


def test_each_row_names_an_existing_source():
    for r in figures.ROWS:
        assert (figures.ROOT / r.source).exists() or r.key == "fast_corner_cells", r


def test_closing_line():
    assert figures.closing("...\n3 failed, 437 passed, 2 warnings in 400.1s\n") == "437 passed, 3 failed"
    assert figures.closing("=== 12 passed in 3.0s ===") == "12 passed, 0 failed"
    assert figures.closing("1 failed, 5 passed, 2 errors in 9s") == "5 passed, 3 failed"
