"""The Dask farm (--scheduler): a local Dask cluster of two worker processes on the loopback
address, started and stopped here, characterizes a small sample (lpflow_isobufsrc_1, both
arcs on a 2x2 window of the kit's breakpoints, and its pin capacitances) with values
identical to the local pool's, prints the workers' ngspice commands with -v, fills the
client's cache so that a rerun runs no point; an unreachable scheduler, a malformed address
and a worker that dies are errors naming the scheduler's address and the deck; a worker
checks its ngspice and the deck's model files against the client's."""

import subprocess
import sys

import pytest

from ensora.errors import EnsoraError
from ensora.spice.runner import Deck, Point, Runner

CELL = "lpflow_isobufsrc_1"
PROCEDURES = ["delay", "capacitance"]
#: The measured values must be the same numbers: relative difference at most this.
REL = 1e-12


@pytest.fixture(scope="module")
def cluster():
    """Two worker processes, one thread each, scheduler and workers on 127.0.0.1 only."""
    import distributed

    with distributed.LocalCluster(n_workers=2, processes=True, host="127.0.0.1", threads_per_worker=1,
                                  dashboard_address="127.0.0.1:0") as c:
        yield c


def _sample(kit, corner):
    from ensora.kit.cells import load_cell
    from ensora.procedures import delay

    cell = load_cell(kit, corner, CELL)
    axes = {a.name: (a.slews[2:4], a.loads[2:4]) for a in delay.arcs(cell)}
    return {cell.name: cell}, axes


def _characterize(kit, corner, runner):
    from ensora.flows.characterize import characterize_cells

    cells, axes = _sample(kit, corner)
    try:
        _, results = characterize_cells(kit, corner, cells, runner, refine=False, axes=axes, procedures=PROCEDURES)
    finally:
        runner.close()
    return results["cells"]


def _numbers(tree, path=""):
    """{path: float} of every number in a nested dict/list."""
    if isinstance(tree, dict):
        return {k: v for key, sub in tree.items() for k, v in _numbers(sub, f"{path}/{key}").items()}
    if isinstance(tree, (list, tuple)):
        return {k: v for i, sub in enumerate(tree) for k, v in _numbers(sub, f"{path}[{i}]").items()}
    if isinstance(tree, (int, float)) and not isinstance(tree, bool):
        return {path: float(tree)}
    return {}


@pytest.mark.ngspice
def test_dask_cluster_gives_the_local_pool_numbers_and_fills_the_cache(kit, corner, cluster, tmp_path, capfd):
    address = cluster.scheduler_address
    local = Runner(kit, jobs=2, cache_dir=tmp_path / "local", progress=False, scratch=tmp_path / "s1")
    ref = _characterize(kit, corner, local)
    farm = Runner(kit, cache_dir=tmp_path / "farm", progress=False, verbose=True, scratch=tmp_path / "s2",
                  scheduler=address)
    got = _characterize(kit, corner, farm)
    err = capfd.readouterr().err
    assert farm.jobs == 2, f"the batches are sized for the cluster's 2 worker threads, not {farm.jobs}"
    assert farm.stats.points_run == local.stats.points_run > 0, \
        f"the same points run: dask {farm.stats.points_run}, local {local.stats.points_run}"
    assert farm.stats.cpu_s > 0, "the workers' ngspice CPU time comes back"
    assert "ngspice -b deck.sp)  # " in err and "on Dask worker tcp://127.0.0.1:" in err, \
        f"-v prints each worker's ngspice command on the client:\n{err[-2000:]}"
    a, b = _numbers(ref), _numbers(got)
    assert a.keys() == b.keys(), f"the same results: only local {sorted(a.keys() - b.keys())[:5]}, " \
                                 f"only dask {sorted(b.keys() - a.keys())[:5]}"
    assert len(a) > 50, f"the sample measures tables and capacitances ({len(a)} numbers)"
    off = {k: (a[k], b[k]) for k in a if abs(a[k] - b[k]) > REL * max(abs(a[k]), abs(b[k]))}
    assert off == {}, f"{len(off)} of {len(a)} values differ between the local pool and Dask (rel {REL:g}): " \
                      f"{list(off.items())[:5]}"

    again = Runner(kit, cache_dir=tmp_path / "farm", progress=False, scratch=tmp_path / "s3", scheduler=address)
    rerun = _characterize(kit, corner, again)
    assert again.stats.points_run == 0, f"a rerun through Dask hits the client's cache: {again.stats.as_dict()}"
    assert again.stats.points_cached == farm.stats.points_run, \
        f"every point from the cache: {again.stats.points_cached} of {farm.stats.points_run}"
    assert _numbers(rerun) == b, "the cached values are the run's"


@pytest.mark.ngspice
def test_unreachable_scheduler_names_the_address_and_the_deck(kit, tmp_path):
    address = "tcp://127.0.0.1:9"  # the discard port: nothing listens there
    runner = Runner(kit, use_cache=False, progress=False, scratch=tmp_path, scheduler=address, connect_timeout=2)
    point = Point("p", "echo ENSORA_BEGIN p\necho ENSORA_END p\n", ())
    with pytest.raises(EnsoraError, match=r"cannot reach the Dask scheduler tcp://127\.0\.0\.1:9 \(to run deck "
                                          r"planted deck\) within 2 s"):
        runner.run([Deck("planted deck", "* nothing\nR1 a 0 1k\n", (point,))])


@pytest.mark.ngspice
def test_bad_scheduler_address_is_an_error_not_a_traceback(kit, tmp_path):
    p = subprocess.run([sys.executable, "-m", "ensora", "characterize", "--cells", CELL, "--view", "schematic",
                        "--quick", "--no-cache", "--procedures", "delay", "--out", str(tmp_path),
                        "--scheduler", "tcp://127.0.0.1:notaport"], capture_output=True, text=True, timeout=120)
    assert p.returncode == 2, f"exit status 2 for a bad address, got {p.returncode}: {p.stderr[-1500:]}"
    # the first deck of a default run is the pre-driver's recording (the default stimulus), before the cell's
    assert "ensora: error: the Dask scheduler address tcp://127.0.0.1:notaport (to run deck " \
           "pre-driver waveform predriver_clkinv_2_fo2_5ff at ss_n40C_1v28)" in p.stderr, p.stderr[-1500:]
    assert "Traceback" not in p.stderr, p.stderr[-3000:]


@pytest.mark.ngspice
def test_a_worker_that_dies_is_an_error_naming_the_scheduler_and_the_deck(kit, tmp_path):
    """The only worker is killed 2 s into a batch of about 4 s; the scheduler is told to give
    a task up at its first lost worker (allowed-failures 0; Dask's default reruns it 3 times)."""
    import os
    import signal
    import threading

    import dask
    import distributed

    circuit = "* about 4 s of ngspice\nR1 a b 1k\nC1 b 0 1p\nV1 a 0 pulse(0 1 0 1p 1p 1n 2n)\n"
    point = Point("p", "echo ENSORA_BEGIN p\ntran 1e-12 1e-6\nmeas tran x find v(b) at=1n\necho ENSORA_END p\n",
                  ("x",))
    with dask.config.set({"distributed.scheduler.allowed-failures": 0}), \
            distributed.LocalCluster(n_workers=1, processes=True, host="127.0.0.1", threads_per_worker=1,
                                     dashboard_address="127.0.0.1:0") as c:
        with distributed.Client(c) as client:
            pid = next(iter(client.run(os.getpid).values()))
        runner = Runner(kit, use_cache=False, progress=False, scratch=tmp_path, scheduler=c.scheduler_address)
        killer = threading.Timer(2.0, os.kill, (pid, signal.SIGKILL))
        killer.start()
        try:
            with pytest.raises(EnsoraError, match=rf"Dask scheduler {c.scheduler_address}: deck .*deck\.sp "
                                                  r"\(doomed deck\) did not come back: KilledWorker"):
                runner.run([Deck("doomed deck", circuit, (point,))])
        finally:
            killer.cancel()
            runner.close()


@pytest.mark.ngspice
def test_a_worker_checks_its_files_and_ngspice_against_the_client(tmp_path):
    """worker_batch, called here as a worker calls it: a model file it lacks is written from
    the client's text at the client's path and the deck runs (V = 1 mA x 2 kΩ); a file that
    differs there, or another ngspice version, is refused, naming the file or versions."""
    from ensora.spice.cache import file_digest
    from ensora.spice.runner import deck_text, ngspice_version, parse_points, worker_batch

    models = tmp_path / "client_cache" / "models.spice"
    models.parent.mkdir()
    text = ".param rr=2k\n"
    models.write_text(text)
    digest = file_digest(str(models), None)
    models.unlink()
    file_digest.cache_clear()
    circuit = f'* shipped model file\n.include "{models}"\nR1 a 0 {{rr}}\nI1 0 a 1m\n'
    point = Point("p", "echo ENSORA_BEGIN p\nop\nlet va = v(a)\nprint va\necho ENSORA_END p\n", ("va",))
    files = ((str(models), None, digest),)
    deck = deck_text(circuit, [point])
    try:
        res = worker_batch("shipped", deck, "set num_threads=1\n", 60.0, "run-a", ngspice_version(), files,
                           {str(models): text})
        assert "error" not in res, res.get("message")
        assert models.read_text() == text, "the worker wrote the client's text at the client's path"
        va = parse_points(res["stdout"], [point], "shipped")["p"]["va"]
        assert va == pytest.approx(2.0, rel=1e-6), f"V(a) = 1 mA x 2 kOhm from the shipped file, got {va} V"

        models.write_text(".param rr=3k\n")
        file_digest.cache_clear()
        res = worker_batch("shipped", deck, "set num_threads=1\n", 60.0, "run-b", ngspice_version(), files,
                           {str(models): text})
        assert res.get("error") == "setup" and f"{models} differs from the client's" in res["message"], res
        assert models.read_text() == ".param rr=3k\n", "a file that is there is never overwritten"

        res = worker_batch("shipped", deck, "set num_threads=1\n", 60.0, "run-c", "44", (), {})
        assert res.get("error") == "setup" and f"runs ngspice {ngspice_version()}, the client 44" in res["message"], res
    finally:
        file_digest.cache_clear()
