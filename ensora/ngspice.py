"""The only caller of ngspice.

A :class:`Deck` is a rendered circuit (models, cells, sources) plus a list of
:class:`Point` blocks (control lines that alter sources and capacitors, run one
transient and `meas` it). Points of one deck are run in batches: one ngspice process
loads the models once and runs every point of its batch with `alter`, never `reset`
(bench/bench_batching.py measures the load share this leaves). Batches run in a thread
pool of `jobs` workers, each waiting on one ngspice process.

Each run happens in a scratch folder holding the deck and a `.spiceinit` (the kit's
spinit plus `set num_threads=1`, so that one process uses one core). A non-zero exit,
a missing point block or a failed measurement raises an error naming the deck, the
point and the measurement with ngspice's last lines; the scratch folder of a failed run
is kept so that the deck can be rerun by hand. Finished points are cached by the sha256
of their deck text (circuit + point + ngspice version), outside git.

Times are in s, values as ngspice prints them (SI).
"""

from __future__ import annotations

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from ensora import decks
from ensora.errors import MeasurementError, SimulationError, ToolMissingError

_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)(?:\s|$)")
_BEGIN = "ENSORA_BEGIN"
_END = "ENSORA_END"


@dataclass(frozen=True)
class Point:
    """One simulation point: control lines (rendered) and the measurement names it must yield."""

    id: str
    text: str
    measures: tuple[str, ...]
    cost: float = 1.0  # transients this point runs (a bisection runs many): sizes the batches


@dataclass(frozen=True)
class Deck:
    """A circuit and its points. `name` says what it is (cell, arc) in errors and progress."""

    name: str
    circuit: str
    points: tuple[Point, ...]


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
    out = subprocess.run([ngspice_exe(), "-v"], capture_output=True, text=True, timeout=60).stdout
    m = re.search(r"ngspice-(\S+)", out)
    return m.group(1) if m else out.strip()[:40]


def default_cache_dir() -> Path:
    return Path(os.environ.get("ENSORA_CACHE", Path.home() / ".cache" / "ensora"))


def point_key(circuit: str, point: Point) -> str:
    """Cache key of one point: sha256 of everything that decides its result."""
    h = hashlib.sha256()
    for part in (ngspice_version(), circuit, point.text, ",".join(point.measures)):
        h.update(part.encode())
        h.update(b"\0")
    return h.hexdigest()


def deck_text(circuit: str, points) -> str:
    """The whole deck: circuit then a control block running `points` in order."""
    return circuit + decks.render("control.sp", points="\n".join(p.text for p in points))


def parse_points(stdout: str, points, deck: str, tail: str = "") -> dict[str, dict[str, float]]:
    """Measurements per point id from ngspice's output.

    Each point's block lies between ``ENSORA_BEGIN id`` and ``ENSORA_END id``; within it
    every line ``name = value`` is a measurement. A missing block or a missing
    measurement raises an error naming `deck`, the point and the measurement; `tail` (the
    last lines of ngspice's output) goes into the message.
    """
    blocks: dict[str, dict[str, float]] = {}
    errors: dict[str, list[str]] = {}
    cur = None
    for line in stdout.splitlines():
        s = line.strip()
        if s.startswith(_BEGIN):
            cur = s[len(_BEGIN):].strip()
            blocks[cur] = {}
            errors[cur] = []
            continue
        if s.startswith(_END):
            cur = None
            continue
        if cur is None:
            continue
        m = _MEAS.match(s)
        if m:
            blocks[cur][m.group(1).lower()] = float(m.group(2))
        elif "rror" in s or "failed" in s:
            errors[cur].append(s)
    out = {}
    for p in points:
        if p.id not in blocks:
            raise SimulationError(f"deck {deck}: point {p.id} produced no output block "
                                  f"(ngspice stopped early?)\n{tail}")
        got = blocks[p.id]
        for name in p.measures:
            if name.lower() not in got:
                why = [e for e in errors[p.id] if name.lower() in e.lower()] or errors[p.id]
                raise MeasurementError(
                    f"deck {deck}: measurement {name} failed at point {p.id}"
                    + (f": {'; '.join(why[:3])}" if why else "") + f"\n{tail}")
        out[p.id] = {name: got[name.lower()] for name in p.measures}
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


def _log(msg: str) -> None:
    print(msg, file=sys.stderr, flush=True)


class Runner:
    """Runs decks in a pool of `jobs` ngspice processes, with a point cache."""

    def __init__(self, kit, jobs: int | None = None, batch: int = 100, min_batch: int = 20,
                 cache_dir: Path | None = None,
                 use_cache: bool = True, verbose: bool = False, progress: bool = True,
                 scratch: Path | None = None):
        self.kit = kit
        self.jobs = max(1, jobs or len(os.sched_getaffinity(0)) or 1)
        self.batch = max(1, batch)
        self.min_batch = max(1, min(min_batch, self.batch))
        self.cache_dir = Path(cache_dir) if cache_dir else default_cache_dir()
        self.use_cache = use_cache
        self.verbose = verbose
        self.progress = progress
        self.scratch = Path(scratch) if scratch else Path(tempfile.gettempdir())
        self.stats = RunStats()
        ngspice_exe()

    # -- cache
    def _cache_get(self, key: str):
        if not self.use_cache:
            return None
        path = self.cache_dir / key[:2] / f"{key}.json"
        try:
            return json.loads(path.read_text())
        except (OSError, ValueError):
            return None

    def _cache_put(self, key: str, value: dict) -> None:
        if not self.use_cache:
            return
        path = self.cache_dir / key[:2] / f"{key}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        tmp = path.with_suffix(f".{os.getpid()}.{threading.get_ident()}.tmp")
        tmp.write_text(json.dumps(value))
        os.replace(tmp, path)

    # -- one process
    def run_text(self, name: str, text: str, workdir: Path | None = None) -> tuple[str, str, float]:
        """Run one deck text with ngspice in `workdir` (a new scratch folder if None).

        Returns (stdout, stderr, child CPU s). A non-zero exit raises SimulationError naming
        the deck file and ngspice's last lines; the folder is then kept.
        """
        own = workdir is None
        if own:
            self.scratch.mkdir(parents=True, exist_ok=True)
            workdir = Path(tempfile.mkdtemp(prefix="ensora-", dir=self.scratch))
        workdir = Path(workdir)
        workdir.mkdir(parents=True, exist_ok=True)
        (workdir / ".spiceinit").write_text(self.kit.spinit.read_text() + "\nset num_threads=1\n")
        deck = workdir / "deck.sp"
        (workdir / "deck.cir").unlink(missing_ok=True)
        deck.write_text(text)
        cmd = [ngspice_exe(), "-b", deck.name]
        if self.verbose:
            _log(f"[ensora] (cd {workdir} && {' '.join(cmd)})  # {name}")
        t0 = time.monotonic()
        with open(workdir / "stdout.txt", "w") as fo, open(workdir / "stderr.txt", "w") as fe:
            proc = subprocess.Popen(cmd, cwd=workdir, stdout=fo, stderr=fe, stdin=subprocess.DEVNULL,
                                    env={**os.environ, "OMP_NUM_THREADS": "1"})
            _, status, usage = os.wait4(proc.pid, 0)
            proc.returncode = os.waitstatus_to_exitcode(status)
        cpu = usage.ru_utime + usage.ru_stime
        stdout = (workdir / "stdout.txt").read_text(errors="replace")
        stderr = (workdir / "stderr.txt").read_text(errors="replace")
        with self.stats.lock:
            self.stats.processes += 1
            self.stats.cpu_s += cpu
        if proc.returncode != 0:
            raise SimulationError(f"deck {deck} ({name}): ngspice exited {proc.returncode} "
                                  f"after {time.monotonic() - t0:.1f} s\n{_tail(stdout, stderr)}")
        return stdout, stderr, cpu

    def _run_batch(self, deck: Deck, points) -> dict[str, dict[str, float]]:
        self.scratch.mkdir(parents=True, exist_ok=True)
        workdir = Path(tempfile.mkdtemp(prefix="ensora-", dir=self.scratch))
        stdout, stderr, _ = self.run_text(deck.name, deck_text(deck.circuit, points), workdir)
        result = parse_points(stdout, points, f"{workdir / 'deck.sp'} ({deck.name})",
                              _tail(stdout, stderr))
        shutil.rmtree(workdir, ignore_errors=True)
        return result

    # -- many decks
    def run(self, deck_list) -> dict[tuple[str, str], dict[str, float]]:
        """Results of every point of every deck, keyed by (deck name, point id)."""
        results: dict[tuple[str, str], dict[str, float]] = {}
        todos = []
        for deck in deck_list:
            todo = []
            for p in deck.points:
                hit = self._cache_get(point_key(deck.circuit, p))
                if hit is not None and all(m in hit for m in p.measures):
                    results[(deck.name, p.id)] = hit
                    self.stats.points_cached += 1
                else:
                    todo.append(p)
            todos.append((deck, todo))
        size = batch_size(round(sum(p.cost for _, t in todos for p in t)), self.jobs, self.batch,
                          self.min_batch)
        jobs = [(deck, chunk) for deck, todo in todos if todo
                for chunk in split_by_cost(todo, max(1, round(sum(p.cost for p in todo) / size)))]
        jobs.sort(key=lambda j: -sum(p.cost for p in j[1]))  # costliest first: a shorter tail
        total = sum(len(pts) for _, pts in jobs)
        if not total:
            return results
        t0 = time.monotonic()
        done = 0
        if self.progress:
            _log(f"[ensora] {total} points in {len(jobs)} ngspice runs on {self.jobs} workers"
                 f" ({self.stats.points_cached} cached)")
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futures = {pool.submit(self._run_batch, deck, pts): (deck, pts) for deck, pts in jobs}
            try:
                for fut in as_completed(futures):
                    deck, pts = futures[fut]
                    got = fut.result()
                    for p in pts:
                        results[(deck.name, p.id)] = got[p.id]
                        self._cache_put(point_key(deck.circuit, p), got[p.id])
                    done += len(pts)
                    self.stats.points_run += len(pts)
                    if self.progress:
                        el = time.monotonic() - t0
                        eta = el / done * (total - done)
                        _log(f"[ensora] points {done}/{total}  elapsed {el:.0f} s  eta {eta:.0f} s")
            except BaseException:
                for f in futures:
                    f.cancel()
                raise
        self.stats.wall_s += time.monotonic() - t0
        return results


def _tail(stdout: str, stderr: str, n: int = 12) -> str:
    lines = [l for l in (stdout + "\n" + stderr).splitlines() if l.strip()]
    return "ngspice's last lines:\n  " + "\n  ".join(lines[-n:])
