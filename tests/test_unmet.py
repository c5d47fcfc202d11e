"""UNMET.md: the list is read, and a run's figures are judged against it in the three
cases (listed failure passes, unlisted failure fails, listed success fails), with the
figures that `ensora validate` builds from its held-out rows and the medians of `ensora
check`; the
release refuses while the list holds a row."""

import subprocess
import sys

import pytest

from ensora import unmet
from ensora.flows.validate import heldout_figures
from ensora.unmet import median_figure
from tests.conftest import CASES

LISTED = CASES / "unmet" / "listed.md"


def _rows(cell_rise_error: float) -> list[dict]:
    """Held-out rows of one arc of cellA as delay_errors returns them (errors relative)."""
    return [{"cell": "cellA", "arc": "A->Y", "table": t, "which": "center", "slew": 1e-10, "load": 1e-14,
             "liberty": 1.0, "direct": 1.0, "error": e}
            for t, e in (("cell_rise", cell_rise_error), ("cell_fall", 0.01))]


def test_read_the_list():
    rows = unmet.read(LISTED)
    assert [r.id for r in rows] == ["validate.heldout.cellA.A->Y.cell_rise", "check.shipped.*"], rows
    assert rows[0].line == 5, f"row line numbers: {[r.line for r in rows]}"


def test_repository_list_is_well_formed():
    rows = unmet.read(unmet.DEFAULT)
    assert all(r.bound and r.measured and r.command and r.reason for r in rows), (
        f"every row of UNMET.md needs its bound, measured value, command and reason: {rows}")


def test_a_bad_row_names_the_line():
    with pytest.raises(unmet.EnsoraError, match=r"bad_row.md:3: 5 cells, not 6"):
        unmet.read(CASES / "unmet" / "bad_row.md")


def test_listed_failure_passes():
    figures = heldout_figures("validate", _rows(0.09))  # cell_rise 9 % > 5 %: fails, and it is listed
    verdict = unmet.judge(figures, unmet.read(LISTED)[:1])
    assert not verdict.failed, f"a listed failure must not fail the run: {verdict.lines}"
    assert verdict.lines[0].startswith("unmet (listed): held-out cellA A->Y cell_rise: +9.00 %"), verdict.lines


def test_unlisted_failure_fails():
    figures = heldout_figures("validate", _rows(0.09))
    verdict = unmet.judge(figures, [])
    assert verdict.failed and "cell_rise: +9.00 %" in verdict.lines[0], verdict.lines
    fall = heldout_figures("validate", [dict(r, error=0.06) for r in _rows(0.0) if r["table"] == "cell_fall"])
    verdict = unmet.judge(fall, unmet.read(LISTED))
    assert verdict.failed, f"cell_fall is not listed, its 6 % (bound 5 %) must fail: {verdict.lines}"


def test_listed_success_fails():
    figures = heldout_figures("validate", _rows(0.02))  # 2 %: met, but still listed
    verdict = unmet.judge(figures, unmet.read(LISTED)[:1])
    assert verdict.failed, "a listed figure that holds must fail the run"
    assert verdict.lines[0].startswith("met: remove its row from UNMET.md (line 5"), verdict.lines


def test_wildcard_row_and_medians():
    rows = unmet.read(LISTED)
    high = median_figure("check.shipped.capacitance_median", "pin capacitance", [0.3, -0.31, 0.29], 0.25)
    assert not high.ok and "median 30.0 %" in high.text, high
    assert not unmet.judge([high], rows).failed, "listed by the wildcard row"
    low = median_figure("check.shipped.capacitance_median", "pin capacitance", [0.1, 0.2, -0.05], 0.25)
    assert unmet.judge([low], rows).failed, "every figure under the wildcard holds: the row must go"


def test_rows_of_other_commands_are_not_judged():
    verdict = unmet.judge([unmet.Figure("check.paths", True, "ok")], unmet.read(LISTED))
    assert not verdict.failed and verdict.lines == (), verdict


def test_release_refuses_while_a_row_stands(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ensora", "release", "--dry-run", "--unmet", str(LISTED)],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "release refused" in p.stderr and "line 5: validate.heldout.cellA.A->Y.cell_rise" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr, p.stderr
    empty = tmp_path / "UNMET.md"
    empty.write_text("# nothing unmet\n")
    p = subprocess.run([sys.executable, "-m", "ensora", "release", "--dry-run", "--part", "patch", "--unmet", str(empty)],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0 and p.stdout.startswith("would release "), p.stdout + p.stderr
