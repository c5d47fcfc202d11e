"""The ngspice runner's reliability: step limits by count and the hung-process guard, each
an error naming the deck; a transient that does not converge retried with stated options, a weak cell under a large load whose
window is widened (values equal to a run with a wide window from the start), a cache key
that follows the model files' content, and a malformed netlist value named."""

import multiprocessing
import os
import subprocess
import sys
import time

import pytest

from ensora.errors import SimulationError, StepLimitError, ToolTimeoutError
from ensora.spice.cache import point_key
from ensora.spice.runner import CONVERGENCE, Deck, Point, Runner, deck_text, step_limit
from tests.conftest import CASES


def _point(pid: str, body: str, measures) -> Point:
    return Point(pid, f"echo ENSORA_BEGIN {pid}\n{body}\necho ENSORA_END {pid}\n", tuple(measures))


#: A planted hung process: ngspice's control language looping for ever, outside any
#: transient, where no step count reaches it.
HUNG = "let n = 0\nwhile n ge 0\n  let n = n + 1\nend"


@pytest.mark.ngspice
def test_guard_kills_a_hung_process_and_names_the_deck(kit, tmp_path):
    circuit = "* a planted hung process\nR1 a 0 1k\nC1 a 0 1p\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\n"
    hung = _point("p", HUNG + "\nmeas tran x find v(a) at=1n", ["x"])
    runner = Runner(kit, jobs=2, use_cache=False, progress=False, scratch=tmp_path, guard_s=2.0)
    t0 = time.monotonic()
    with pytest.raises(ToolTimeoutError, match=r"hung deck [12]\): ngspice did not finish within 2 s \(the guard "
                                               r"against a hung process\); killed"):
        runner.run([Deck("hung deck 1", circuit, (hung,)), Deck("hung deck 2", circuit, (hung,))])
    elapsed = time.monotonic() - t0
    assert elapsed < 15, f"both batches must be stopped soon after the guard, took {elapsed:.1f} s"
    left = subprocess.run(["pgrep", "-f", str(tmp_path)], capture_output=True, text=True).stdout.strip()
    assert left == "", f"ngspice processes left running: {left}"


def _busy(seconds: float) -> None:
    end = time.monotonic() + seconds
    while time.monotonic() < end:
        pass


@pytest.mark.ngspice
def test_step_limit_ends_a_transient_by_count_loaded_or_not(kit, tmp_path):
    """A 10 ns transient with a 1 ns maximum step may take 4 x 10 + 20000 accepted points;
    a 1 ps input period puts four breakpoints in every picosecond, so it needs far more:
    the run ends with an error naming the deck and the count, the same count with every
    core of this process busy as with none (a count, not a time)."""
    circuit = "* a transient that needs more steps than its limit\nR1 a b 1k\nC1 b 0 1f\n" \
              "V1 a 0 pulse(0 1 0 0.2p 0.2p 0.3p 1p)\n"
    runaway = _point("p", "tran 1e-12 1e-08 0 1e-09\nmeas tran x find v(b) at=9n", ["x"])
    assert step_limit(deck_text(circuit, [runaway])) == 20040
    msgs = []
    for loaded in (False, True):
        hogs = []
        if loaded:
            cpus = sorted(os.sched_getaffinity(0))
            hogs = [multiprocessing.Process(target=_busy, args=(30.0,)) for _ in cpus]
            for h in hogs:
                h.start()
        try:
            runner = Runner(kit, jobs=1, use_cache=False, progress=False, scratch=tmp_path / str(loaded))
            with pytest.raises(StepLimitError) as err:
                runner.run([Deck("runaway deck", circuit, (runaway,))])
        finally:
            for h in hogs:
                h.terminate()
                h.join()
        msgs.append(str(err.value))
        assert "(runaway deck)" in msgs[-1] and "step limit of 20040 accepted time points" in msgs[-1], msgs[-1]
        assert runner.retries == [], f"a step limit is never retried: {runner.retries}"
    assert msgs[0].split(":")[1:2] == msgs[1].split(":")[1:2], msgs


@pytest.mark.ngspice
def test_step_limit_leaves_results_unchanged(kit, tmp_path):
    """The limit is ngspice's own breakpoint: a transient inside it gives the values it gives
    without one (the same deck text run with and without the stop line)."""
    circuit = "* rc\nR1 a b 1k\nC1 b 0 1p\nV1 a 0 pulse(0 1 1n 0.1n 0.1n 5n 10n)\n"
    p = _point("p", "tran 1e-12 2e-08 0 1e-11\n"
                    "meas tran d trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1", ["d"])
    runner = Runner(kit, jobs=1, use_cache=False, progress=False, scratch=tmp_path)
    text = deck_text(circuit, [p])
    assert "stop after 28000" in text, text
    with_limit = runner.run_text("with", text)[0]
    without = runner.run_text("without", text.replace("stop after 28000", "* no limit"))[0]
    grab = lambda out: [l for l in out.splitlines() if l.strip().startswith("d ")]  # noqa: E731
    assert grab(with_limit) and grab(with_limit) == grab(without), (grab(with_limit), grab(without))


def test_step_limit_reads_every_transient():
    assert step_limit("tran 1e-11 2e-08 0 5e-12\ntran 1p 40n 0 1p") == 4 * 40000 + 20000
    assert step_limit("tran 1n 100n") == 4 * 100 + 20000, "no tmax: min(tstep, tstop / 50), here tstep"
    assert step_limit("tran 10n 100n") == 4 * 50 + 20000, "no tmax: min(tstep, tstop / 50), here tstop / 50"
    assert step_limit("op\nac lin 1 1e9 1e9") is None
    with pytest.raises(SimulationError, match="deck d1: cannot read the transient's time 'bogus'"):
        step_limit("tran 1p bogus 0 1p", "d1")
    with pytest.raises(SimulationError, match="deck d2: .*no positive span"):
        step_limit("tran 1p 0 0 1p", "d2")


@pytest.mark.ngspice
def test_no_convergence_is_retried_with_stated_options(kit, tmp_path):
    circuit = (CASES / "no_convergence.sp").read_text()
    p = _point("p", "tran 1p 3n\nmeas tran vb find v(b) at=2n", ["vb"])
    runner = Runner(kit, jobs=1, use_cache=False, progress=False, scratch=tmp_path)
    got = runner.run([Deck("no convergence", circuit, (p,))])
    assert got[("no convergence", "p")]["vb"] == pytest.approx(1.0, abs=1e-3), "v(b) settles at 1 V once converged"
    assert [r["kind"] for r in runner.retries] == ["convergence"], runner.retries
    assert runner.retries[0]["what"] == f"option {CONVERGENCE[0]}", runner.retries


@pytest.mark.ngspice
def test_weak_cell_large_load_is_widened(kit, corner, tmp_path):
    """isobufsrc_1 at the kit's fastest slew and largest load settles far beyond the first
    guess of the pulse: the point is rerun wider, and its values equal those of a pulse
    wide enough from the start."""
    from ensora.kit.cells import load_cell
    from ensora.procedures import delay
    from ensora.procedures.common import Context

    cell = load_cell(kit, corner, "lpflow_isobufsrc_1")
    ctx = Context(kit, corner, {cell.name: cell})
    arc = [a for a in delay.arcs(cell) if a.related == "A"][0]
    slew, load = arc.slews[0], arc.loads[-1]
    runner = Runner(kit, jobs=2, use_cache=False, progress=False, scratch=tmp_path)
    got = runner.run([Deck("weak", delay.circuit(ctx, arc), (delay.point(arc, cell, slew, load, "p"),))],
                     **delay.runner_hooks(ctx))["weak", "p"]
    assert len(runner.retries) == 1 and runner.retries[0]["kind"] == "procedure", runner.retries
    assert "not settled" in runner.retries[0]["why"], runner.retries
    assert got["delay1"] + 2 * got["slew1"] > delay.pulse_width(slew, load), "the first guess was too short"
    wide = Runner(kit, jobs=1, use_cache=False, progress=False, scratch=tmp_path)
    ref = wide.run([Deck("wide", delay.circuit(ctx, arc), (delay.point(arc, cell, slew, load, "p", window=16.0),))])
    for k in delay.MEASURES:
        assert got[k] == pytest.approx(ref["wide", "p"][k], rel=2e-3), f"{k}: widened {got[k]} vs wide {ref}"


def test_cache_key_follows_model_content(tmp_path):
    inc = tmp_path / "params.spice"
    inc.write_text(".param a=1\n")
    lib = tmp_path / "models.lib"
    lib.write_text(".lib ss\n.include params.spice\n.endl ss\n.lib tt\n.param b=2\n.endl tt\n")
    circuit = f'* t\n.lib "{lib}" ss\n'
    from ensora.spice import cache

    def key(spiceinit="set x"):
        cache.file_digest.cache_clear()
        return point_key("45", circuit, "tran 1n 1n", ("m",), spiceinit)

    k0 = key()
    lib.write_text(".lib ss\n.include params.spice\n.endl ss\n.lib tt\n.param b=3\n.endl tt\n")
    assert key() == k0, "another section's change leaves the key"
    inc.write_text(".param a=2\n")
    k1 = key()
    assert k1 != k0, "a change inside an included model file changes the key"
    assert key("set y") != k1, "the .spiceinit's content is part of the key"


def test_bogus_width_names_file_line_and_value(kit):
    p = subprocess.run([sys.executable, "-m", "ensora", "characterize", "--cells", "lpflow_isobufsrc_4",
                        "--netlist", str(CASES / "bogus_w.spice"), "--out", "/tmp/ensora-bogus"],
                       capture_output=True, text=True, timeout=120)
    assert p.returncode == 2, p.stdout + p.stderr
    assert "bogus_w.spice:4: device X0 of sky130_fd_sc_hd__lpflow_isobufsrc_4: w=bogus is not a number" \
        in p.stderr, p.stderr
    assert "Traceback" not in p.stderr, p.stderr
