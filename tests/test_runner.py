"""The ngspice runner's reliability: time limits that kill and name the deck, a transient
that does not converge retried with stated options, a weak cell under a large load whose
window is widened (values equal to a run with a wide window from the start), a cache key
that follows the model files' content, and a malformed netlist value named."""

import subprocess
import sys
import time

import pytest

from ensora.errors import ToolTimeoutError
from ensora.spice.cache import point_key
from ensora.spice.runner import CONVERGENCE, Deck, Point, Runner
from tests.conftest import CASES


def _point(pid: str, body: str, measures) -> Point:
    return Point(pid, f"echo ENSORA_BEGIN {pid}\n{body}\necho ENSORA_END {pid}\n", tuple(measures))


@pytest.mark.ngspice
def test_timeout_kills_and_names_the_deck(kit, tmp_path):
    circuit = "* a deck that runs far longer than its limit\nR1 a 0 1k\nC1 a 0 1p\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\n"
    slow = _point("p", "tran 1e-13 1e-3\nmeas tran x find v(a) at=1n", ["x"])
    runner = Runner(kit, jobs=2, use_cache=False, progress=False, scratch=tmp_path, timeout_base=2.0,
                    timeout_per_cost=0.0)
    t0 = time.monotonic()
    with pytest.raises(ToolTimeoutError, match=r"slow deck [12]\): ngspice did not finish within 2 s; killed"):
        runner.run([Deck("slow deck 1", circuit, (slow,)), Deck("slow deck 2", circuit, (slow,))])
    elapsed = time.monotonic() - t0
    assert elapsed < 15, f"both batches must be stopped soon after the limit, took {elapsed:.1f} s"
    left = subprocess.run(["pgrep", "-f", str(tmp_path)], capture_output=True, text=True).stdout.strip()
    assert left == "", f"ngspice processes left running: {left}"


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
