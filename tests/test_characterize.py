"""The characterize flow without a simulator: procedures that share the first pool run and
those that follow each collect their own results, in registry order, and an unknown
procedure name is an error listing the known ones."""

from types import SimpleNamespace

from pathlib import Path

import pytest

from ensora.errors import EnsoraError
from ensora.flows import characterize as flow
from ensora.spice.runner import Deck, Point


class _Runner:
    """Answers every point with the name of its deck; counts runs."""

    def __init__(self):
        self.runs, self.phase, self.retries = [], "", []
        self.stats = SimpleNamespace(as_dict=lambda: {"processes": 0, "points_run": 0, "points_cached": 0,
                                                     "cpu_s": 0.0, "wall_s": 0.0})

    def run(self, decks, check=None, retry=None):
        self.runs.append([d.name for d in decks])
        return {(d.name, p.id): {"deck": d.name} for d in decks for p in d.points}


def _proc(name: str, independent: bool, seen: dict):
    def build(ctx):
        return [Deck(name, "* c", (Point("p", "", ("x",)),))]

    def collect(ctx, results):
        seen[name] = sorted(k[0] for k in results)
        return {}

    proc = type(f"proc_{name}", (), {})()  # hashable, like a module
    proc.INDEPENDENT, proc.build, proc.collect = independent, build, collect
    return proc


def test_shared_and_later_runs_reach_their_own_procedures(monkeypatch):
    seen = {}
    registry = {"a": _proc("a", True, seen), "b": _proc("b", False, seen), "c": _proc("c", True, seen)}
    monkeypatch.setattr(flow, "REGISTRY", registry)
    runner = _Runner()
    kit = SimpleNamespace(models="combined", model_lib=Path("sky130.lib.spice"))
    flow.characterize_cells(kit, SimpleNamespace(name="x", voltage=1.0, temperature=25.0, model_section="tt"), {},
                            runner)
    assert runner.runs == [["a", "c"], ["b"]], f"one shared run for a and c, then b: {runner.runs}"
    assert seen == {"a": ["a", "c"], "b": ["b"], "c": ["a", "c"]}, f"each collects its own run: {seen}"


def test_unknown_procedure_is_named():
    with pytest.raises(EnsoraError, match="unknown procedure.*speed; known: capacitance, delay"):
        flow.select_procedures(["delay", "speed"])
