"""The runner's Dask client (``--scheduler tcp://HOST:PORT``): connect to a running Dask
scheduler, send one batch per task, share the files that the client built and the workers
may lack (the trimmed model library), and stop a failed run's batches on the workers.

Job control stays Dask's: its scheduler places the tasks and reruns a task whose worker
died; nothing here schedules. dask and distributed are imported in this module only, and
only when the runner is given a scheduler: the local pool needs neither. What a worker
runs is spice/runner.py's ``worker_batch``; every error here is an EnsoraError naming the
scheduler's address and the deck, never a traceback. Times in s.
"""

from __future__ import annotations

import threading
import uuid
from pathlib import Path
from typing import Callable

from ensora.errors import EnsoraError, SimulationError, ToolMissingError

#: How long (s) Client.run may take to stop a run's processes on every worker.
STOP_TIMEOUT = 10.0


class Farm:
    """A distributed.Client connected to the scheduler at `address` (tcp://HOST:PORT),
    with at least one worker; `timeout` (s) bounds the connection and the wait for a
    worker. `deck` names what was about to run, in the error if the scheduler cannot be
    reached."""

    def __init__(self, address: str, timeout: float, deck: str = ""):
        what = f" (to run deck {deck})" if deck else ""
        try:
            import distributed
        except ImportError as exc:
            raise ToolMissingError(f"--scheduler {address}{what} needs the Python packages dask and distributed "
                                   f"(pip install -r requirements.txt): {exc}") from None
        from distributed.comm import registry
        from distributed.comm.addressing import get_address_host_port, parse_address

        try:  # checked first: a Client that fails on a malformed address hangs when collected
            registry.get_backend(parse_address(address)[0])
            get_address_host_port(address)
        except (ValueError, TypeError) as exc:
            raise EnsoraError(f"the Dask scheduler address {address}{what} is not tcp://HOST:PORT: {exc}") from None
        self.address = address
        try:
            self.client = distributed.Client(address, timeout=timeout, set_as_default=False)
        except Exception as exc:  # noqa: BLE001 - any failure to connect is the same user error
            raise EnsoraError(f"cannot reach the Dask scheduler {address}{what} within {timeout:g} s: "
                              f"{type(exc).__name__}: {exc}") from None
        try:
            self.client.wait_for_workers(1, timeout=timeout)
        except Exception:  # noqa: BLE001
            self.close()
            raise EnsoraError(f"the Dask scheduler {address} has no worker after {timeout:g} s{what}: start "
                              f"`dask worker {address}` on machines with ngspice 45 and the kit "
                              "(docs/farm.md)") from None
        self._lock = threading.Lock()
        self._live: set = set()  # futures of batches being waited for
        self._shared: dict[tuple[str, str], object] = {}  # (path, digest) -> future of its text

    def slots(self) -> int:
        """The cluster's worker threads now (each runs one ngspice process at a time)."""
        try:
            return max(1, sum(self.client.nthreads().values()))
        except Exception as exc:  # noqa: BLE001
            raise EnsoraError(f"Dask scheduler {self.address}: cannot list its workers: {exc}") from None

    def share(self, path: str, digest: str):
        """A future of the text of `path` (whose file_digest is `digest`), scattered once:
        Dask moves it to a worker with the first batch that needs it there."""
        key = (path, digest)
        with self._lock:
            fut = self._shared.get(key)
        if fut is None:
            text = Path(path).read_text(errors="replace")
            try:
                fut = self.client.scatter(text, hash=True)
            except Exception as exc:  # noqa: BLE001
                raise EnsoraError(f"Dask scheduler {self.address}: cannot send {path} to the workers: "
                                  f"{type(exc).__name__}: {exc}") from None
            with self._lock:
                self._shared[key] = fut
        return fut

    def call(self, fn: Callable, what: str, timeout: float, *args):
        """fn(*args) on a worker as one task; its result. `what` (the deck) is named in the
        error when the task does not come back within `timeout` s (a worker died too often,
        the scheduler went away, no worker was left) or was stopped."""
        fut = self.client.submit(fn, *args, key=f"ensora-batch-{uuid.uuid4().hex}", pure=False, retries=0)
        with self._lock:
            self._live.add(fut)
        try:
            return fut.result(timeout=timeout)
        except EnsoraError:
            raise
        except Exception as exc:  # noqa: BLE001 - whatever Dask raises becomes one clear error
            if fut.cancelled():
                raise SimulationError(f"{what}: stopped because another batch failed") from None
            raise EnsoraError(f"Dask scheduler {self.address}: {what} did not come back: "
                              f"{type(exc).__name__}: {exc} (a worker died, the scheduler went away, or no "
                              f"result within {timeout:.0f} s)") from None
        finally:
            with self._lock:
                self._live.discard(fut)

    def stop(self, stop_fn: Callable[[str], int], run_id: str) -> None:
        """Cancel the batches still awaited and run `stop_fn(run_id)` on every worker (it
        kills that run's ngspice processes there). Best effort: the run is failing already."""
        with self._lock:
            live = list(self._live)
        try:
            if live:
                self.client.cancel(live)
            self.client.run(stop_fn, run_id, wait=True, on_error="ignore")
        except Exception:  # noqa: BLE001 - the first error is the one the user sees
            pass

    def close(self) -> None:
        """Disconnect (the scheduler and its workers keep running)."""
        try:
            self.client.close(timeout=STOP_TIMEOUT)
        except Exception:  # noqa: BLE001
            pass
