"""The check's cost table (ensora/flows/cost.py) and its benchmark (bench/check_cost.py) on
hand-written batch logs: phases by procedure and Runner phase, sums, the longest process,
the replay on fewer workers, and a check.json without its cost section."""

import importlib.util
import json
from pathlib import Path

import pytest

from ensora.flows import cost

BENCH = Path(__file__).resolve().parents[1] / "bench" / "check_cost.py"


def _batch(corner, phase, kind, cpu, wall, points=1, rnd=1, deck="d"):
    return {"corner": corner, "phase": phase, "kind": kind, "cpu_s": cpu, "wall_s": wall, "points": points,
            "round": rnd, "deck": deck, "cost": 1.0}


LOG = [
    _batch("ss", "tables and bisections", "capacitance", 3.0, 3.5, 2),
    _batch("ss", "tables and bisections", "constraint", 40.0, 41.0, 5),
    _batch("ss", "tables and bisections", "delay", 7.0, 7.5, 9),
    _batch("ss", "resistance", "resistance", 100.0, 101.0, 1, rnd=2),
    _batch("ss", "resistance", "resistance", 250.0, 252.0, 1, rnd=2),
    _batch("ss", "refinement of arcs, round 1 of 3", "", 5.0, 5.2, 20, rnd=3),
    _batch("ss", "check: planted faults", "", 9.0, 9.1, 4, rnd=4),
    _batch("ff", "resistance", "resistance", 60.0, 61.0, 1, rnd=5),
]


def test_phases_are_named_by_procedure_and_runner_phase():
    rows = {(r["corner"], r["phase"]): r for r in cost.cost_rows(LOG)}
    assert set(rows) == {("ss", "capacitance"), ("ss", "constraint bisections"), ("ss", "delay tables"),
                         ("ss", "resistance"), ("ss", "refinement (delay)"), ("ss", "faults"),
                         ("ff", "resistance")}, sorted(rows)
    r = rows[("ss", "resistance")]
    assert (r["processes"], r["points"], r["cpu_s"]) == (2, 2, 350.0), r
    assert rows[("ff", "resistance")]["cpu_s"] == 60.0, "corners are kept apart"


@pytest.mark.parametrize("order", [1, -1])
def test_longest_process_is_the_greatest_in_either_order(order):
    """Unequal walls given in both orders: the longest is the greatest, per row and in the table."""
    log = [_batch("ss", "resistance", "resistance", 1.0, w) for w in (101.0, 252.0, 7.0)[::order]]
    (row,) = cost.cost_rows(log)
    assert row["longest_s"] == 252.0, row
    assert "| ss | resistance | 3 | 3 | 3 | 252 |" in cost.table_lines([row]), cost.table_lines([row])


@pytest.mark.parametrize("order", [1, -1])
def test_replay_on_two_workers(order):
    """The makespan is the longest worker's sum (costliest first onto the first free worker),
    whatever order the batches come in; rounds add; time outside ngspice adds."""
    # 5 | 4, then 3 -> 4's worker (7), 3 -> 5's (8), 3 -> 7's: 10 (the Runner's greedy order,
    # not the best split, 9)
    assert cost.makespan([5.0, 4.0, 3.0, 3.0, 3.0][::order], 2) == 10.0
    assert cost.makespan([5.0, 4.0, 3.0, 3.0, 3.0][::order], 1) == 18.0
    log = LOG[::order]
    # rounds: 1 -> (40, 7, 3) on 2 = 40; 2 -> (250, 100) = 250; 3 -> 5; 4 -> 9; 5 -> 60
    assert cost.projection(log, 2, 30.0) == pytest.approx(40 + 250 + 5 + 9 + 60 + 30)
    assert cost.projection(log, 1, 0.0) == pytest.approx(sum(b["cpu_s"] for b in LOG))


def _bench():
    spec = importlib.util.spec_from_file_location("check_cost", BENCH)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


def _check_json(cores, wall):
    return {"failed": False, "wall_s": wall, "cores": cores,
            "ngspice": {"cpu_s": 474.0, "processes": 8, "points_run": 43, "points_cached": 0},
            "cost": {"rows": cost.cost_rows(LOG), "outside_ngspice_s": 30.0, "batches": LOG,
                     "two_core_projection_s": cost.projection(LOG, 2, 30.0)}}


def test_bench_reads_a_check_json_and_judges_nothing(tmp_path, capsys):
    bench = _bench()
    path = tmp_path / "check.json"
    path.write_text(json.dumps(_check_json(2, 3000.0)))
    assert bench.main(["--read", str(path)]) == 0
    out = capsys.readouterr().out
    assert "2 cores: 3000 s (50.0 min), measured on 2 cores" in out and "OVER" not in out, out
    assert "longest ngspice process 252 s" in out, out
    path.write_text(json.dumps(_check_json(2, 3061.0)))  # 51.02 min: past 60 min less 15 %
    bench.main(["--read", str(path)])
    assert "-> OVER" in capsys.readouterr().out
    path.write_text(json.dumps(_check_json(8, 900.0)))  # not 2 cores: the replay, 394 s
    bench.main(["--read", str(path)])
    assert "2 cores: 394 s (6.6 min), the same batches replayed on 2 workers (run on 8 cores)" in \
        capsys.readouterr().out


def test_bench_refuses_a_check_json_without_its_cost(tmp_path, capsys):
    bench = _bench()
    data = _check_json(2, 3000.0)
    del data["cost"]
    path = tmp_path / "check.json"
    path.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="check.json has no 'cost' section"):
        bench.main(["--read", str(path)])
    data = _check_json(2, 3000.0)
    del data["cost"]["two_core_projection_s"]
    path.write_text(json.dumps(data))
    with pytest.raises(SystemExit, match="'cost' section has no two_core_projection_s"):
        bench.main(["--read", str(path)])
    path.write_text("{not json")
    assert bench.main(["--read", str(path)]) == 2
    assert "cannot read" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_longest_tool_run_is_the_greatest_in_either_order(order, monkeypatch):
    """tools.LONGEST (the guards' figures in the check's report) keeps each tool's longest run,
    whichever comes first: a 1.5 s and a 0 s run of sh, given in both orders (far apart, so
    that a loaded machine's process start-up cannot swap them)."""
    from ensora import tools

    monkeypatch.setattr(tools, "LONGEST", {})
    for seconds in (1.5, 0)[::order]:
        tools.run("sh", ["-c", f"sleep {seconds}"], f"sleep {seconds}")
    took, what = tools.LONGEST["sh"]
    assert what == "sleep 1.5" and 1.5 <= took < 30, tools.LONGEST


def test_budget_and_guards_are_the_specifications():
    """The check's budget as the specification gives it (60 minutes on 2 cores, at least 15 %
    to spare), and each hung-run guard at least ten times the longest run of its kind
    measured (docs/check.md: the 2-core check and the 6-core CI run of 9c59cf5)."""
    from ensora import tools
    from ensora.kit import extract
    from ensora.spice import runner

    bench = _bench()
    assert (bench.BUDGET_S, bench.SPARE) == (3600.0, 0.15)
    longest = {"ngspice": 192.0, "yosys": 1.7, "sta": 0.1, "magic": 0.6, "netgen": 0.1}
    guards = {"ngspice": runner.GUARD_S, "yosys": tools.TIMEOUT, "sta": tools.TIMEOUT,
              "magic": extract.MAGIC_TIMEOUT, "netgen": extract.NETGEN_TIMEOUT}
    for tool, seconds in longest.items():
        assert guards[tool] >= 10 * seconds, f"{tool}: guard {guards[tool]} s under ten times {seconds} s"
    assert (runner.STEP_FACTOR, runner.STEP_BASE) == (4.0, 20000)
    assert runner.STEP_FACTOR >= 3 * 1.13, "the step limit is at least 3 x the most steps measured per tstop/tmax"
