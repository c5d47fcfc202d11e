# Beyond one machine: the Dask farm (`--scheduler`)

The figures on this page were measured with the combined model set (`--models combined`,
libs.tech/combined) unless a figure names the binned set, the default now (docs/extraction.md).

`ensora characterize`, `check` and `validate` take `--scheduler tcp://HOST:PORT`: the
ngspice batches go to the workers of a running [Dask](https://distributed.dask.org)
cluster instead of the local process pool. Without it nothing changes: the local pool is
the default, and dask and distributed are not even imported.

## What runs where

- **The client** (the machine where you type `ensora ...`) does everything it does on
  one machine: reads the kit, renders the decks, sizes the batches, checks each result,
  retries, writes the point cache (`$ENSORA_CACHE`) and the Liberty. It needs the kit,
  ngspice 45 (its version is part of every cache key) and the Python packages of
  requirements.txt.
- **A worker** runs batches. A batch is the unit, as on one machine: the worker writes
  the client's deck text and `.spiceinit` into a scratch folder of its own (under its
  `TMPDIR`), runs the same command (`ngspice -b deck.sp`) with the same step limits (in
  the deck text) under the same hung-process guard (`GUARD_S`), and sends back the
  command line, stdout, stderr and ngspice's CPU time. It renders and parses nothing.
  Its folder is removed unless ngspice failed or was killed.
- Before running a batch the worker checks that its ngspice version is the client's and
  that every file the deck loads (the kit's model library, or the trimmed library that
  the client built under `$ENSORA_CACHE/models/`) has the client's digest, so that the
  client's cache keys hold for numbers made elsewhere. The trimmed library is sent by the
  client once (Dask's `scatter`) and written by a worker that lacks it at the client's
  path; a kit file that differs is an error naming the worker and the file.
- **Results and the point cache stay on the client**: a rerun against the same cache runs
  no point, wherever the first run's batches ran (tests/test_farm.py checks it).
- Job control is Dask's: its scheduler places the batches on free worker threads and
  reruns a batch whose worker died (up to `distributed.scheduler.allowed-failures`, 3 by
  default). Ensora keeps no scheduler or server of its own.

`-v` prints each worker's command on the client as it ran there, with the worker named:

```
[ensora] (cd /tmp/ensora-7pfay872 && /usr/local/bin/ngspice -b deck.sp)  # sky130_fd_sc_hd__lpflow_clkinvkapwr_1 A->Y, on Dask worker tcp://127.0.0.1:37051
```

`--jobs N` with `--scheduler` is the number of batches in flight; by default it is the
cluster's worker threads when the client connects (the batches are sized for it).

## Starting a cluster by hand

On one machine (the scheduler needs neither ngspice nor the kit):

```sh
pip install "dask>=2026.11.0" "distributed>=2026.11.0"
dask scheduler --host HOST --port 8786
```

On every worker machine, the same environment as the client:

- ngspice 45 on `PATH` (a different version is refused, naming the worker);
- the sky130A kit at the client's `$PDK_ROOT/$PDK` path (the decks name it absolutely);
- Python 3.11 with this project at the client's commit (`make install`, or
  `pip install -r requirements.txt && pip install -e .`): a worker imports
  `ensora.spice.runner` to run a batch;
- `$ENSORA_CACHE` writable at the client's path (or the same folder on a shared file
  system), for the trimmed model library.

Then one worker process per machine with one thread per core you give it (each thread runs
one single-threaded ngspice process at a time):

```sh
dask worker tcp://HOST:8786 --nworkers 1 --nthreads 32
```

and on the client:

```sh
python -m ensora characterize --scheduler tcp://HOST:8786 --out build
```

Dask's TCP transport has no authentication: anyone who reaches the scheduler's port can
run code on the workers. Keep the scheduler on a trusted network (or configure Dask's TLS
and give a `tls://` address; not tried here).

## On a batch system (Slurm, LSF, PBS, ...)

[dask-jobqueue](https://jobqueue.dask.org) starts `dask worker` processes as batch jobs
(`SLURMCluster`, `LSFCluster`, `PBSCluster`, ...) and gives you the scheduler's address;
pass that address to `--scheduler`. Ensora does not build it in or depend on it: each
site's queue, account, memory and module setup differ. Each job's environment needs what
a worker needs above (ngspice 45, the kit at the same path, the project's Python).

## Errors

Each is `ensora: error: ...` with exit status 2, never a traceback, and names the
scheduler's address and the deck:

- a malformed address (`the Dask scheduler address ... is not tcp://HOST:PORT`);
- a scheduler that cannot be reached within `CONNECT_TIMEOUT` (30 s,
  `ensora/spice/runner.py`), or that has no worker within that time;
- a batch that does not come back (`KilledWorker` once its workers died more often than
  Dask allows, the scheduler went away, or no result within twice the hung-process guard plus
  `CONNECT_TIMEOUT`);
- a batch past the hung-process guard on the worker (killed there; the worker's folder is kept
  and named), ngspice exiting non-zero, a measurement that failed: the same errors as on
  one machine, naming the local copy of the deck that the client keeps in its scratch
  folder.

When one batch fails the client cancels the batches still queued and asks every worker
(`Client.run`) to kill that run's ngspice processes. A worker process that is itself
killed (SIGKILL) cannot stop its ngspice children: they run in sessions of their own and
end with their deck.

## Cost

`python bench/bench_farm.py` measures the same sample on the local pool and on 1, 2 and 4
local Dask workers, and simulates the whole family (34 cells x 18 corners) on 8, 64 and
256 cores from the measured per-batch costs: docs/bench.md.
