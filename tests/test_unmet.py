"""UNMET.md: the list is read with its three kinds, an accuracy figure is refused, a
`left out` row gets its three verdicts (an item left out without its row fails, a listed
item that passes fails as met, a row the run did not judge is reported as not judged), a
`figure` row gets its own (listed failure passes, holding fails), and the release refuses
while the list holds a row."""

import subprocess
import sys

import pytest

from ensora import unmet
from ensora.flows import gates
from tests.conftest import CASES

LISTED = CASES / "unmet" / "listed.md"
CORNER = "ss_n40C_1v28"


def _decision(errors: dict[str, float], scope: str = "check", corner: str = CORNER) -> gates.Decision:
    """A corner's decision from one unseen-point error per cell (cell_rise of A->X)."""
    j = gates.Judgement(scope, corner, list(errors))
    gates.unseen(j, [{"cell": c, "arc": "A->X", "table": "cell_rise", "which": "random", "slew": 1e-10,
                      "load": 1e-14, "liberty": 1.0, "direct": 1.0, "error": e} for c, e in errors.items()])
    return gates.decide(j)


def test_read_the_list():
    rows = unmet.read(LISTED)
    assert [r.id for r in rows] == ["check.ss_n40C_1v28.cellA", "bench.x.*", "check.ss_n40C_1v28.cellC",
                                    "lib.ss_n40C_1v28.cellD", "notbuilt.format.ccs"], rows
    assert [r.kind for r in rows] == ["left out", "figure", "left out", "left out", "not built"], rows
    assert rows[0].line == 5, f"row line numbers: {[r.line for r in rows]}"


def test_repository_list_is_well_formed():
    rows = unmet.read(unmet.DEFAULT)
    assert all(r.kind in unmet.KINDS for r in rows), rows
    assert all(r.bound and r.measured and r.command and r.reason for r in rows), (
        f"every row of UNMET.md needs its bound, measured value, command and reason: {rows}")


@pytest.mark.parametrize("case, match", [
    ("bad_row.md", r"bad_row.md:3: 6 cells, not 7"),
    ("accuracy_figure.md", r"accuracy_figure.md:3: 'check.shipped.timing_median' names an accuracy figure"),
    ("bad_kind.md", r"bad_kind.md:3: kind 'waived' is not one of"),
    ("bad_item.md", r"bad_item.md:3: a left-out row names an item"),
])
def test_a_bad_row_is_refused_naming_the_line(case, match):
    with pytest.raises(unmet.EnsoraError, match=match):
        unmet.read(CASES / "unmet" / case)


def test_an_accuracy_figure_listed_as_a_figure_fails_the_run():
    """A figure row may match only a listable figure (speed, budget); matching an accuracy
    figure of the run fails it, whether that figure holds or not."""
    row = unmet.Row("check.paths*", "figure", "paths", "10 %", "11 %", "make check", "r", 3)
    for ok in (True, False):
        v = unmet.judge([unmet.Figure("check.paths.chain6.p1", ok, f"path {ok}")], [row])
        assert v.failed and any(line.startswith("refused: UNMET.md line 3") for line in v.lines), v


def test_left_out_without_its_row_fails():
    # cellB misses by 5.05 % (limit 5 %) and has no row; cellA has its row
    d = _decision({"cellA": 0.06, "cellB": -0.0505, "cellE": 0.01})
    v = unmet.judge([], unmet.read(LISTED), [d])
    assert v.failed, v
    assert any(line.startswith("left out without its row in UNMET.md") and "check.ss_n40C_1v28.cellB" in line
               for line in v.lines), v.lines
    assert any(line.startswith("left out (listed): check.ss_n40C_1v28.cellA") for line in v.lines), v.lines


def test_a_listed_item_that_passes_fails_as_met():
    # cellA now passes (4.95 %), cellC still misses: only cellA's row is met
    d = _decision({"cellA": -0.0495, "cellC": 0.07})
    v = unmet.judge([], unmet.read(LISTED), [d])
    assert v.failed, v
    met = [line for line in v.lines if line.startswith("met: remove its row")]
    assert len(met) == 1 and "check.ss_n40C_1v28.cellA" in met[0] and "line 5" in met[0], v.lines


def test_rows_the_run_did_not_judge_are_reported():
    d = _decision({"cellA": 0.06, "cellC": 0.06, "cellE": 0.0})
    v = unmet.judge([], unmet.read(LISTED), [d])
    assert not v.failed, v.lines
    assert v.not_judged == ("not judged by this run: UNMET.md line 8 (lib.ss_n40C_1v28.cellD)",), v.not_judged
    # another corner's run judges none of the check's rows at ss_n40C_1v28
    other = _decision({"cellA": 0.0}, corner="ff_n40C_1v95")
    v = unmet.judge([], unmet.read(LISTED), [other])
    assert not v.failed and len(v.not_judged) == 3, v


def test_a_corner_left_out_needs_its_row():
    d = _decision({"cellA": 0.06, "cellC": 0.06})  # no cell passes: the corner is left out
    assert d.corner_left_out and d.kept == (), d
    v = unmet.judge([], unmet.read(LISTED), [d])
    assert v.failed and any("check.ss_n40C_1v28: no cell" in line and line.startswith("left out without its row")
                            for line in v.lines), v.lines


def test_figure_rows():
    rows = unmet.read(LISTED)
    slow = unmet.Figure("bench.x.speed", False, "speed 1x", listable=True)
    v = unmet.judge([slow], rows)
    assert not v.failed and v.lines == ("unmet (listed): speed 1x",), v
    fast = unmet.Figure("bench.x.speed", True, "speed 6x", listable=True)
    v = unmet.judge([fast], rows)
    assert v.failed and v.lines[0].startswith("met: remove its row from UNMET.md (line 6, bench.x.*)"), v
    assert unmet.judge([unmet.Figure("bench.y", False, "y", listable=True)], rows).failed, "unlisted fails"


def test_release_refuses_while_a_row_stands(tmp_path):
    p = subprocess.run([sys.executable, "-m", "ensora", "release", "--dry-run", "--unmet", str(LISTED)],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "release refused" in p.stderr and "line 5: check.ss_n40C_1v28.cellA (left out)" in p.stderr, p.stderr
    assert "Traceback" not in p.stderr, p.stderr
    empty = tmp_path / "UNMET.md"
    empty.write_text("# nothing unmet\n")
    p = subprocess.run([sys.executable, "-m", "ensora", "release", "--dry-run", "--part", "patch", "--unmet", str(empty)],
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 0 and p.stdout.startswith("would release "), p.stdout + p.stderr
