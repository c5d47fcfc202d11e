"""The only caller of ngspice: scratch folders, a pool of processes, step limits, retries,
point parsing and the point cache (spice/cache.py).

Where the batches run: a local pool of `jobs` processes (the default), or, with
`scheduler` (``tcp://HOST:PORT``), the workers of a running Dask cluster (spice/farm.py is
the client; :func:`worker_batch` is what a worker runs). A batch is the unit either way:
a worker runs the same ngspice command on the same deck text and .spiceinit in a scratch
folder of its own, under the same limits, and sends back the command line, stdout,
stderr and CPU time; the client parses, checks, retries and writes the point cache
exactly as for a local batch, so results and cache keys do not depend on where a batch ran.

A deck runs a batch of points in one ngspice process (the control block runs them one
after another: the models load once). Each point's output lies between ``ENSORA_BEGIN id``
and ``ENSORA_END id``; every line ``name = value`` inside is a measurement.

Limits are counts: every transient may take at most STEP_FACTOR x its tstop / tmax +
STEP_BASE accepted time points (:func:`step_limit`; ngspice's own `stop after N`, template
control.sp), and a deck whose transient reaches that count ends the run with a
StepLimitError naming the deck and the count, on any machine, loaded or not; retries and
bisection steps are counts of their procedures. The one limit in seconds is a guard
against a hung process (GUARD_S, far above the longest process measured): a process that
outlives it is killed, the other running batches are stopped and the run ends with a
ToolTimeoutError naming the deck, never a pass. A failed point is retried only when
a procedure says how (`retry`), or, for a transient that did not converge, with the
stated simulator options of CONVERGENCE (recorded in Runner.retries); otherwise it is an
error naming the deck, the point and the measurement, never a default value.
"""

from __future__ import annotations

import math
import os
import re
import shutil
import socket
import subprocess
import tempfile
import threading
import time
import uuid
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field, replace
from functools import lru_cache
from pathlib import Path
from typing import Callable

from ensora.errors import (EnsoraError, MeasurementError, SimulationError, StepLimitError, ToolMissingError,
                           ToolTimeoutError)
from ensora.log import command, log
from ensora.spice import templates
from ensora.spice.cache import Cache, default_dir, file_digest, loaded_files, point_key
from ensora.tools import kill_group

_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)")
_BEGIN = "ENSORA_BEGIN"
_END = "ENSORA_END"

#: Step limit of each transient, a count (:func:`step_limit`): STEP_FACTOR x the largest
#: tstop / tmax of the deck's transients + STEP_BASE accepted time points. A transient's
#: accepted points are about tstop / tmax plus those its input's breakpoints and edges
#: add: over the 4013 transients of one landing check (docs/robustness.md), at most 1.13 x
#: tstop / tmax (a path deck), and 57771 points at the most (an input-power point, 1.0005 x).
STEP_FACTOR = 4.0
STEP_BASE = 20000
#: The guard against a hung ngspice process (s of wall time): no count bounds a process
#: that hangs outside a transient. Ending by it is a ToolTimeoutError naming the deck.
#: At least ten times the longest process measured: 181 s (lpflow_inputisolatch_1's
#: resistance chains) in the 2-core, empty-cache landing check of 9c59cf5 (2026-12-17),
#: 192 s in the 6-core CI run of the same revision (docs/check.md).
GUARD_S = 3600.0
#: How long (s) to try to reach a Dask scheduler, and to wait for its first worker.
CONNECT_TIMEOUT = 30.0

#: What ngspice prints when a transient does not converge.
NOT_CONVERGED = re.compile(r"timestep too small|time ?step too small|singular matrix|"
                           r"transient .*(aborted|failed)|no convergence|gmin stepping failed", re.I)
#: Simulator options of each convergence retry, in order: stated here, written into the
#: retried point's control lines (template retry_options.sp) and recorded in
#: Runner.retries and results.json. Measured on ngspice 45 (tests/cases/no_convergence.sp,
#: a node whose Newton iteration needs hundreds of steps): "Timestep too small" goes away
#: with itl4 (transient iterations per time point, default 10) at 300 or more, and with
#: nothing else (reltol, abstol, gmin, method alone all still fail); the second attempt
#: also loosens the tolerances that the corner's first attempt (.option method=gear
#: reltol=1e-4) holds tight.
CONVERGENCE = (
    "itl4=500",
    "itl4=1000 reltol=1e-3 abstol=1e-11 gmin=1e-10",
)


@dataclass(frozen=True)
class Point:
    """One simulation point: control lines (rendered) and the measurement names it must yield.
    `info` carries (name, value) pairs for the procedure (e.g. the window it used); it is not
    part of the cache key."""

    id: str
    text: str
    measures: tuple[str, ...]
    cost: float = 1.0  # transients this point runs (a bisection runs many): sizes the batches
    info: tuple = ()


@dataclass(frozen=True)
class Deck:
    """A circuit and its points. `name` says what it is (cell, arc) in errors and progress."""

    name: str
    circuit: str
    points: tuple[Point, ...]
    kind: str = ""  # the procedure that built it (capacitance, delay, ...): the cost table's rows


@dataclass
class RunStats:
    """What the runs cost: process count, CPU s of the ngspice children, wall s."""

    processes: int = 0
    points_run: int = 0
    points_cached: int = 0
    cpu_s: float = 0.0
    wall_s: float = 0.0
    lock: threading.Lock = field(default_factory=threading.Lock, repr=False)

    def as_dict(self) -> dict:
        return {k: getattr(self, k) for k in ("processes", "points_run", "points_cached", "cpu_s", "wall_s")}


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise ToolMissingError("ngspice is not on PATH (ngspice 45 is needed)")
    return exe


@lru_cache(maxsize=1)
def ngspice_version() -> str:
    try:
        out = subprocess.run([ngspice_exe(), "-v"], capture_output=True, text=True, timeout=60).stdout
    except subprocess.TimeoutExpired:
        raise ToolTimeoutError("ngspice -v did not answer within 60 s") from None
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else out.strip()[:40]


_TRAN = re.compile(r"^[ \t]*tran[ \t]+(\S+)[ \t]+(\S+)(?:[ \t]+(\S+)(?:[ \t]+(\S+))?)?[ \t]*$", re.M | re.I)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_STOPPED = re.compile(r"condition met: stop\s+after\s+(\d+)")


def _spice_value(token: str, deck: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?s?", token.strip(), re.I)
    if not m:
        raise SimulationError(f"deck {deck}: cannot read the transient's time {token!r} (its step limit "
                              f"is set from tstop / tmax)")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


def step_limit(text: str, deck: str = "<deck>") -> int | None:
    """The accepted time points allowed to each transient of deck `text` (a count): STEP_FACTOR
    x the largest tstop / tmax of its `tran` lines + STEP_BASE (tmax as ngspice takes it when
    none is given: min(tstep, (tstop - tstart) / 50)); None when it runs no transient.

    >>> step_limit("tran 1e-11 2e-08 0 5e-12"), step_limit("tran 1p 1n 0 1p")
    (36000, 24000)
    >>> step_limit("op") is None
    True
    """
    worst = None
    for m in _TRAN.finditer(text):
        if "{{" in m.group(0) or "$" in m.group(0):
            raise SimulationError(f"deck {deck}: transient {m.group(0).strip()!r} has unrendered times; its step "
                                  f"limit cannot be set")
        tstep, tstop = _spice_value(m.group(1), deck), _spice_value(m.group(2), deck)
        tstart = _spice_value(m.group(3), deck) if m.group(3) else 0.0
        tmax = _spice_value(m.group(4), deck) if m.group(4) else min(tstep, (tstop - tstart) / 50)
        if tmax <= 0 or tstop <= tstart:
            raise SimulationError(f"deck {deck}: transient {m.group(0).strip()!r} has no positive span or step")
        steps = (tstop - tstart) / tmax
        worst = steps if worst is None else max(worst, steps)
    return None if worst is None else int(math.ceil(STEP_FACTOR * worst - 1e-6)) + STEP_BASE


def deck_text(circuit: str, points, name: str = "<deck>") -> str:
    """The whole deck: circuit then a control block running `points` in order, every
    transient under its step limit (:func:`step_limit`; `name` names the deck in errors)."""
    body = "\n".join(p.text for p in points)
    limit = step_limit(circuit + "\n" + body, name)
    stop = f"stop after {limit}" if limit is not None else "* (no transient: no step limit)"
    return circuit + templates.render("control.sp", stop=stop, points=body)


def parse_blocks(stdout: str, points, deck: str, tail: str = "") -> tuple[dict, dict]:
    """({point id: {measure: value}}, {point id: why it failed}) from ngspice's output.

    A point fails when its block is missing or lacks a measurement; the message names
    `deck`, the point and the measurement, with ngspice's error lines of that block."""
    blocks: dict[str, dict[str, float]] = {}
    errors: dict[str, list[str]] = {}
    ended: set[str] = set()
    cur = None
    for line in stdout.splitlines():
        s = line.strip()
        if s.startswith(_BEGIN):
            cur = s[len(_BEGIN):].strip()
            blocks[cur] = {}
            errors[cur] = []
            continue
        if s.startswith(_END):
            ended.add(s[len(_END):].strip())
            cur = None
            continue
        if cur is None:
            continue
        m = _MEAS.match(s)
        if m:
            blocks[cur][m.group(1).lower()] = float(m.group(2))
        elif "rror" in s or "failed" in s or NOT_CONVERGED.search(s):
            errors[cur].append(s)
    out, failed = {}, {}
    for p in points:
        if p.id not in blocks:
            failed[p.id] = f"deck {deck}: point {p.id} produced no output block (ngspice stopped early?)\n{tail}"
            continue
        got = blocks[p.id]
        missing = [name for name in p.measures if name.lower() not in got]
        if missing:
            why = [e for e in errors[p.id] if missing[0].lower() in e.lower()] or errors[p.id]
            failed[p.id] = (f"deck {deck}: measurement {missing[0]} failed at point {p.id}"
                            + (f": {'; '.join(why[:3])}" if why else "") + f"\n{tail}")
            continue
        out[p.id] = {name: got[name.lower()] for name in p.measures}
    return out, failed


def parse_points(stdout: str, points, deck: str, tail: str = "") -> dict[str, dict[str, float]]:
    """Measurements per point id; the first failed point raises MeasurementError (or
    SimulationError for a missing block) naming `deck`, the point and the measurement."""
    out, failed = parse_blocks(stdout, points, deck, tail)
    for p in points:
        if p.id in failed:
            cls = SimulationError if "no output block" in failed[p.id] else MeasurementError
            raise cls(failed[p.id])
    return out


def batch_size(total: int, jobs: int, largest: int, smallest: int) -> int:
    """Points per ngspice process for `total` points on `jobs` workers.

    Two batches per worker keep the cores busy to the end; never more than `largest`
    points, never fewer than `smallest` (below about 20 points model loading, ~3.3 CPU s
    per process, passes 20 % of the CPU: bench/bench_batching.py).

    >>> batch_size(6000, 8, 100, 20), batch_size(98, 8, 100, 20), batch_size(9, 8, 100, 20)
    (100, 20, 20)
    >>> batch_size(49, 1, 100, 20)
    25
    """
    return max(smallest, min(largest, -(-total // (2 * jobs))))


def split_by_cost(points, n: int) -> list[list]:
    """`points` in order, cut into at most `n` runs of near-equal total cost.

    >>> [len(c) for c in split_by_cost([Point(str(i), "", ()) for i in range(10)], 3)]
    [4, 3, 3]
    """
    total = sum(p.cost for p in points)
    out, chunk, acc = [], [], 0.0
    for p in points:
        chunk.append(p)
        acc += p.cost
        if len(out) < n - 1 and acc >= total * (len(out) + 1) / n - 1e-9:
            out.append(chunk)
            chunk = []
    if chunk:
        out.append(chunk)
    return out


def with_options(point: Point, options: str, attempt: int, reason: str) -> Point:
    """`point` with an `option` line (template retry_options.sp) at the start of its block."""
    begin = f"echo {_BEGIN} {point.id}\n"
    if begin not in point.text:
        raise EnsoraError(f"point {point.id}: no '{begin.strip()}' line to put the retry's options after")
    line = templates.render("retry_options.sp", attempt=attempt, reason=reason.replace("\n", " ")[:80],
                            options=options)
    return replace(point, text=point.text.replace(begin, begin + line, 1))


#: check(deck, point, result) -> None when the result is acceptable, else why not.
Check = Callable[[Deck, Point, dict], "str | None"]
#: retry(deck, point, attempt, why) -> the point to run instead (same id), or None.
Retry = Callable[[Deck, Point, int, str], "Point | None"]


def _wait(proc: subprocess.Popen, t0: float, limit: float, stopped: Callable[[], bool]):
    """(wait status, rusage, None | "timeout" | "stopped") of `proc`, polling so that a
    hung-process guard (`limit` s from `t0`) and a stop of the whole run can kill it."""
    delay = 0.01
    while True:
        pid, status, usage = os.wait4(proc.pid, os.WNOHANG)
        if pid:
            proc.returncode = os.waitstatus_to_exitcode(status)
            return status, usage, None
        why = "timeout" if time.monotonic() - t0 > limit else "stopped" if stopped() else None
        if why:
            kill_group(proc)
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = -9
            return status, usage, why
        time.sleep(delay)
        delay = min(0.2, delay * 1.5)


def run_ngspice(workdir: Path, text: str, spiceinit: str, limit: float, live: set, lock: threading.Lock,
                stopped: Callable[[], bool], announce: Callable[[list, Path], None] | None = None) -> dict:
    """The project's one ngspice command, here or on a Dask worker: `text` as deck.sp and
    `spiceinit` as .spiceinit in `workdir`, `ngspice -b deck.sp` with stdout and stderr into
    stdout.txt and stderr.txt there. The process is in `live` while it runs; past `limit` s,
    or once `stopped()` is true, it is killed with everything it started.

    Returns {"cmd": argv, "cwd": folder, "status": wait status, "cpu_s": the child's CPU s,
    "why": None | "timeout" | "stopped", "elapsed_s": wall s}; `announce(cmd, cwd)` is
    called just before the process starts (-v)."""
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(spiceinit)
    deck = workdir / "deck.sp"
    (workdir / "deck.cir").unlink(missing_ok=True)
    deck.write_text(text)
    cmd = [ngspice_exe(), "-b", deck.name]
    if announce is not None:
        announce(cmd, workdir)
    t0 = time.monotonic()
    with open(workdir / "stdout.txt", "w") as fo, open(workdir / "stderr.txt", "w") as fe:
        proc = subprocess.Popen(cmd, cwd=workdir, stdout=fo, stderr=fe, stdin=subprocess.DEVNULL,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}, start_new_session=True)
        with lock:
            live.add(proc)
        try:
            status, usage, why = _wait(proc, t0, limit, stopped)
        finally:
            with lock:
                live.discard(proc)
    cpu = usage.ru_utime + usage.ru_stime if usage is not None else 0.0
    return {"cmd": cmd, "cwd": str(workdir), "status": status, "cpu_s": cpu, "why": why,
            "elapsed_s": time.monotonic() - t0}


# -- what a Dask worker runs (spice/farm.py sends it); module state of the worker process
_WORKER_LOCK = threading.Lock()
_WORKER_LIVE: dict[str, set] = {}  # run id -> ngspice processes running for it
_WORKER_STOPPED: set[str] = set()  # run ids whose batches are stopped


def _worker_address() -> str:
    """This Dask worker's address (the host name outside a worker)."""
    try:
        from distributed import get_worker

        return get_worker().address
    except (ImportError, ValueError):
        return socket.gethostname()


def _same_files(files, shipped: dict, where: str) -> str | None:
    """None when every (path, section, digest) of `files` has the client's digest here;
    a missing file that the client shipped (`shipped`: path -> text, files it built
    outside the kit, e.g. the trimmed models) is written at the same path first."""
    for path, section, digest in files:
        if file_digest(path, section) == digest:
            continue
        if path in shipped and not Path(path).exists():
            target = Path(path)
            try:
                target.parent.mkdir(parents=True, exist_ok=True)
                tmp = target.with_name(f".{target.name}.{os.getpid()}.{threading.get_ident()}.tmp")
                tmp.write_text(shipped[path])
                os.replace(tmp, target)
            except OSError as exc:
                return f"Dask worker {where} cannot write the client's model file {path}: {exc}"
            file_digest.cache_clear()
            if file_digest(path, section) == digest:
                continue
        return (f"Dask worker {where}: {path} differs from the client's or is missing there "
                f"(every worker needs the kit at the client's $PDK_ROOT)")
    return None


def worker_batch(name: str, text: str, spiceinit: str, limit: float, run_id: str, version: str,
                 files: tuple, shipped: dict) -> dict:
    """Run one batch on a Dask worker: the deck text as the client rendered it, under the
    client's hung-process guard `limit` (s), after checking that this worker's ngspice version and
    the files the deck loads (`files`: (path, section, digest)) are the client's, so that
    the client's cache keys hold. Returns run_ngspice's dict with "stdout", "stderr" and
    "where" (this worker), or {"error": "missing" | "setup", "message": ...}; the scratch
    folder is removed unless ngspice failed or was killed."""
    where = _worker_address()
    if not shutil.which("ngspice"):
        return {"error": "missing", "message": f"ngspice is not on PATH of Dask worker {where} (ngspice 45 is needed)"}
    got = ngspice_version()
    if got != version:
        return {"error": "setup", "message": f"Dask worker {where} runs ngspice {got}, the client {version}"}
    why = _same_files(files, shipped, where)
    if why:
        return {"error": "setup", "message": why}
    with _WORKER_LOCK:
        if run_id in _WORKER_STOPPED:
            return {"why": "stopped", "cmd": [], "cwd": "", "status": 0, "cpu_s": 0.0, "elapsed_s": 0.0,
                    "stdout": "", "stderr": "", "where": where}
        live = _WORKER_LIVE.setdefault(run_id, set())
    workdir = Path(tempfile.mkdtemp(prefix="ensora-"))
    try:
        res = run_ngspice(workdir, text, spiceinit, limit, live, _WORKER_LOCK, lambda: run_id in _WORKER_STOPPED)
    finally:
        with _WORKER_LOCK:
            if not live:
                _WORKER_LIVE.pop(run_id, None)
    res["stdout"] = (workdir / "stdout.txt").read_text(errors="replace")
    res["stderr"] = (workdir / "stderr.txt").read_text(errors="replace")
    res["where"] = where
    if res["why"] is None and os.waitstatus_to_exitcode(res["status"]) == 0:
        shutil.rmtree(workdir, ignore_errors=True)
    return res


def stop_worker_runs(run_id: str) -> int:
    """On a Dask worker (Client.run): kill every ngspice process of `run_id` and refuse its
    batches still to come. Returns how many processes were killed."""
    with _WORKER_LOCK:
        _WORKER_STOPPED.add(run_id)
        procs = list(_WORKER_LIVE.get(run_id, ()))
    for proc in procs:
        kill_group(proc)
    return len(procs)


class Runner:
    """Runs decks in a pool of `jobs` ngspice processes, with a point cache; with
    `scheduler` (tcp://HOST:PORT) the batches go to a running Dask cluster instead, and
    `jobs` defaults to the cluster's worker threads (`connect_timeout` in s)."""

    def __init__(self, kit, jobs: int | None = None, batch: int = 100, min_batch: int = 20,
                 cache_dir: Path | None = None, use_cache: bool = True, verbose: bool = False,
                 progress: bool = True, scratch: Path | None = None, guard_s: float = GUARD_S,
                 scheduler: str | None = None, connect_timeout: float = CONNECT_TIMEOUT):
        self.kit = kit
        self.jobs = max(1, jobs or len(os.sched_getaffinity(0)) or 1)
        self._jobs_given = jobs
        self.batch = max(1, batch)
        self.min_batch = max(1, min(min_batch, self.batch))
        self.cache = Cache((Path(cache_dir) if cache_dir else default_dir()) if use_cache else None)
        self.verbose = verbose
        self.progress = progress
        self.scratch = Path(scratch) if scratch else Path(tempfile.gettempdir())
        self.guard_s = guard_s  # s: the hung-process guard of every ngspice process
        self.scheduler = scheduler or None
        self.connect_timeout = connect_timeout
        self.stats = RunStats()
        self.retries: list[dict] = []  # every retry: deck, point, attempt, why, what changed
        self.phase = ""  # named in progress lines
        self.corner = ""  # the corner whose decks run now: the cost table's columns
        ngspice_exe()
        self.spiceinit = kit.spinit.read_text() + "\nset num_threads=1\n"
        self._stop = threading.Event()
        self._live: set[subprocess.Popen] = set()
        self._lock = threading.Lock()
        self._farm = None  # spice/farm.py's Farm, connected at the first batch to send
        self._run_id = ""
        #: Every batch that ran: deck, points, cost (transients), cpu_s (ngspice's own),
        #: wall_s (as the client waited for it, Dask's transfers included), the phase and
        #: the round (a round's batches all finish before the next round starts); for benchmarks.
        self.batch_log: list[dict] = []
        self._rounds = 0

    def key(self, deck: Deck, point: Point) -> str:
        return point_key(ngspice_version(), deck.circuit, point.text, point.measures, self.spiceinit)

    def close(self) -> None:
        """Disconnect from the Dask scheduler (nothing to do for the local pool)."""
        if self._farm is not None:
            self._farm.close()
            self._farm = None

    # -- one process
    def run_text(self, name: str, text: str, workdir: Path | None = None,
                 timeout: float | None = None) -> tuple[str, str, float]:
        """Run one deck text with ngspice in `workdir` (a new scratch folder if None), on
        this machine.

        Returns (stdout, stderr, child CPU s). A non-zero exit raises SimulationError naming
        the deck file and ngspice's last lines; a transient that reached its step limit
        raises StepLimitError naming the deck and the count; past `timeout` s (default the
        hung-process guard, GUARD_S) the process is killed and ToolTimeoutError names the
        deck; the folder is then kept.
        """
        if workdir is None:
            self.scratch.mkdir(parents=True, exist_ok=True)
            workdir = Path(tempfile.mkdtemp(prefix="ensora-", dir=self.scratch))
        workdir = Path(workdir)
        limit = self.guard_s if timeout is None else timeout
        announce = (lambda cmd, cwd: command(cmd, cwd=cwd, note=name)) if self.verbose else None
        res = run_ngspice(workdir, text, self.spiceinit, limit, self._live, self._lock, self._stop.is_set, announce)
        return self._finish(name, workdir, res, limit)

    def _finish(self, name: str, workdir: Path, res: dict, limit: float, where: str = "") -> tuple[str, str, float]:
        """(stdout, stderr, CPU s) of a finished run_ngspice (`res`), counted in the stats;
        the errors of run_text otherwise. `where` names the Dask worker in them."""
        with self.stats.lock:
            self.stats.processes += 1
            self.stats.cpu_s += res["cpu_s"]
        deck = workdir / "deck.sp"
        if res["why"] == "timeout":
            raise ToolTimeoutError(f"deck {deck} ({name}): ngspice did not finish within {limit:.0f} s{where} "
                                   f"(the guard against a hung process); killed")
        if res["why"] == "stopped":
            raise SimulationError(f"deck {deck} ({name}): stopped because another batch failed")
        stdout = (workdir / "stdout.txt").read_text(errors="replace")
        stderr = (workdir / "stderr.txt").read_text(errors="replace")
        stopped = _STOPPED.search(stderr) or _STOPPED.search(stdout)
        if stopped:
            raise StepLimitError(f"deck {deck} ({name}): a transient reached its step limit of {stopped.group(1)} "
                                 f"accepted time points (runner.step_limit: {STEP_FACTOR:g} x tstop / tmax + "
                                 f"{STEP_BASE}){where}; ngspice stopped it\n{_tail(stdout, stderr)}")
        code = os.waitstatus_to_exitcode(res["status"])
        if code != 0:
            raise SimulationError(f"deck {deck} ({name}): ngspice exited {code} after "
                                  f"{res['elapsed_s']:.1f} s{where}\n{_tail(stdout, stderr)}")
        return stdout, stderr, res["cpu_s"]

    # -- one batch on a Dask worker
    def _connect(self, deck_name: str):
        """The Dask client (spice/farm.py), connected on first use; `deck_name` is named if
        the scheduler cannot be reached."""
        if self._farm is None:
            from ensora.spice.farm import Farm

            self._farm = Farm(self.scheduler, self.connect_timeout, deck_name)
            if not self._jobs_given:
                self.jobs = self._farm.slots()
        return self._farm

    def _run_remote(self, name: str, circuit: str, text: str, workdir: Path, limit: float) -> tuple[str, str, float]:
        """run_text's answer for a batch that a Dask worker runs. The deck, .spiceinit and the
        worker's stdout and stderr are written into the local `workdir` (kept on failure like
        a local run's), so errors name a local file; the worker's folder is named too."""
        farm = self._connect(name)
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text(self.spiceinit)
        (workdir / "deck.sp").write_text(text)
        files = tuple((path, section, file_digest(path, section)) for path, section in loaded_files(circuit))
        root = Path(self.kit.root).resolve()
        shipped = {path: farm.share(path, digest) for path, _, digest in files
                   if Path(path).is_file() and root not in Path(path).resolve().parents}
        what = f"deck {workdir / 'deck.sp'} ({name})"
        if self._stop.is_set():
            raise SimulationError(f"{what}: stopped because another batch failed")
        res = farm.call(worker_batch, what, 2 * limit + self.connect_timeout, name, text, self.spiceinit, limit,
                        self._run_id, ngspice_version(), files, shipped)
        if "error" in res:
            cls = ToolMissingError if res["error"] == "missing" else EnsoraError
            raise cls(f"{what}: {res['message']}")
        (workdir / "stdout.txt").write_text(res["stdout"])
        (workdir / "stderr.txt").write_text(res["stderr"])
        if self.verbose and res["cmd"]:
            command(res["cmd"], cwd=res["cwd"], note=f"{name}, on Dask worker {res['where']}")
        return self._finish(name, workdir, res, limit,
                            f" on Dask worker {res['where']} (its folder {res['cwd']})" if res["cwd"] else "")

    def _run_batch(self, deck: Deck, points) -> tuple[dict, dict]:
        self.scratch.mkdir(parents=True, exist_ok=True)
        workdir = Path(tempfile.mkdtemp(prefix="ensora-", dir=self.scratch))
        limit = self.guard_s
        text = deck_text(deck.circuit, points, f"{workdir / 'deck.sp'} ({deck.name})")
        t0 = time.monotonic()
        try:
            if self.scheduler:
                stdout, stderr, cpu = self._run_remote(deck.name, deck.circuit, text, workdir, limit)
            else:
                stdout, stderr, cpu = self.run_text(deck.name, text, workdir, limit)
            with self.stats.lock:
                self.batch_log.append({"deck": deck.name, "points": len(points), "cost": sum(p.cost for p in points),
                                       "cpu_s": cpu, "wall_s": time.monotonic() - t0, "phase": self.phase,
                                       "kind": deck.kind, "corner": self.corner, "round": self._rounds})
        except SimulationError as exc:
            if self._stop.is_set() or "ngspice exited" not in str(exc):
                raise
            # ngspice gave up part way (e.g. a transient that did not converge): the points
            # it finished stand, the others fail with its message and may be retried
            stdout = (workdir / "stdout.txt").read_text(errors="replace")
            stderr = (workdir / "stderr.txt").read_text(errors="replace")
            got, failed = parse_blocks(stdout, points, f"{workdir / 'deck.sp'} ({deck.name})",
                                       _tail(stdout, stderr))
            return got, {pid: f"{why}\n{exc}".strip() for pid, why in failed.items()}
        got, failed = parse_blocks(stdout, points, f"{workdir / 'deck.sp'} ({deck.name})", _tail(stdout, stderr))
        if not failed:
            shutil.rmtree(workdir, ignore_errors=True)
        return got, failed

    # -- many decks
    def run(self, deck_list, check: Check | None = None, retry: Retry | None = None
            ) -> dict[tuple[str, str], dict[str, float]]:
        """Results of every point of every deck, keyed by (deck name, point id).

        `check` may refuse a result (e.g. an output that did not settle in its window);
        a refused or failed point goes to `retry` for a replacement point (same id), and a
        transient that did not converge gets the options of CONVERGENCE; what cannot be
        retried raises the failure's error, naming the deck, point and measurement."""
        results: dict[tuple[str, str], dict[str, float]] = {}
        pending = list(deck_list)
        attempt = 0
        while pending:
            failures = self._run_round(pending, results, check)
            if not failures:
                break
            attempt += 1
            redo: dict[str, tuple[Deck, list[Point]]] = {}
            for deck, point, why in failures:
                new = self._retry_point(deck, point, attempt, why, retry)
                if new is None:
                    cls = SimulationError if "no output block" in why and not NOT_CONVERGED.search(why) \
                        else MeasurementError
                    tried = f" (after {attempt - 1} retries)" if attempt > 1 else ""
                    raise cls(why + tried)
                redo.setdefault(deck.name, (deck, []))[1].append(new)
            pending = [replace(d, points=tuple(pts)) for d, pts in redo.values()]
        return results

    def _retry_point(self, deck: Deck, point: Point, attempt: int, why: str, retry: Retry | None) -> Point | None:
        """The replacement of a failed point, recorded in self.retries; None when none applies."""
        new, what = None, ""
        if NOT_CONVERGED.search(why):
            n = sum(1 for r in self.retries if r["deck"] == deck.name and r["point"] == point.id
                    and r["kind"] == "convergence")
            if n < len(CONVERGENCE):
                new, what = with_options(point, CONVERGENCE[n], n + 1, "no convergence"), \
                    f"option {CONVERGENCE[n]}"
                kind = "convergence"
        if new is None and retry is not None:
            new = retry(deck, point, attempt, why)
            what, kind = dict(new.info).get("retry", "procedure's retry") if new is not None else "", "procedure"
        if new is None:
            return None
        self.retries.append({"deck": deck.name, "point": point.id, "attempt": attempt, "kind": kind,
                             "why": why.splitlines()[0][:200], "what": what})
        if self.progress:
            log(f"[ensora] retry {attempt} of {deck.name} {point.id}: {what} ({why.splitlines()[0][:100]})")
        return new

    def _run_round(self, deck_list, results: dict, check: Check | None) -> list[tuple[Deck, Point, str]]:
        failures: list[tuple[Deck, Point, str]] = []
        todos = []
        for deck in deck_list:
            todo = []
            for p in deck.points:
                hit = self.cache.get(self.key(deck, p))
                if hit is not None and all(m in hit for m in p.measures):
                    why = check(deck, p, hit) if check else None
                    if why:
                        failures.append((deck, p, why))
                    else:
                        results[(deck.name, p.id)] = hit
                    self.stats.points_cached += 1
                else:
                    todo.append(p)
            todos.append((deck, todo))
        if self.scheduler:
            first = next((deck.name for deck, todo in todos if todo), None)
            if first is not None:
                self._connect(first)  # the cluster's worker threads size the batches
        size = batch_size(round(sum(p.cost for _, t in todos for p in t)), self.jobs, self.batch, self.min_batch)
        jobs = [(deck, chunk) for deck, todo in todos if todo
                for chunk in split_by_cost(todo, max(1, round(sum(p.cost for p in todo) / size)))]
        jobs.sort(key=lambda j: -sum(p.cost for p in j[1]))  # costliest first: a shorter tail
        total = sum(len(pts) for _, pts in jobs)
        if not total:
            return failures
        self._rounds += 1
        t0 = time.monotonic()
        done = 0
        phase = f" [{self.phase}]" if self.phase else ""
        if self.progress:
            where = f" of the Dask scheduler {self.scheduler}" if self.scheduler else ""
            log(f"[ensora]{phase} {total} points in {len(jobs)} ngspice runs on {self.jobs} workers{where}"
                f" ({self.stats.points_cached} cached)")
        self._stop.clear()
        self._run_id = uuid.uuid4().hex
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self._run_batch, deck, pts): (deck, pts) for deck, pts in jobs}
            try:
                for fut in as_completed(futures):
                    deck, pts = futures[fut]
                    got, failed = fut.result()
                    for p in pts:
                        if p.id in failed:
                            failures.append((deck, p, failed[p.id]))
                            continue
                        why = check(deck, p, got[p.id]) if check else None
                        self.cache.put(self.key(deck, p), got[p.id])
                        if why:
                            failures.append((deck, p, why))
                        else:
                            results[(deck.name, p.id)] = got[p.id]
                    done += len(pts)
                    self.stats.points_run += len(pts)
                    if self.progress:
                        el = time.monotonic() - t0
                        eta = el / done * (total - done)
                        log(f"[ensora]{phase} points {done}/{total}  elapsed {el:.0f} s  eta {eta:.0f} s")
            except BaseException:
                self._stop.set()
                with self._lock:
                    for proc in list(self._live):
                        kill_group(proc)
                if self._farm is not None:
                    self._farm.stop(stop_worker_runs, self._run_id)
                for f in futures:
                    f.cancel()
                raise
            finally:
                self.stats.wall_s += time.monotonic() - t0
        return failures


def _tail(stdout: str, stderr: str, n: int = 12) -> str:
    lines = [l for l in (stdout + "\n" + stderr).splitlines() if l.strip()]
    return "ngspice's last lines:\n  " + "\n  ".join(lines[-n:])
