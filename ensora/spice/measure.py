"""Pure-numpy measurements on waveforms: threshold crossings, delays, transition times.

No simulator and no deck text here. Times in s, voltages in V. A waveform that never
reaches a level raises MeasurementError naming the signal and the level.
"""

from __future__ import annotations

from pathlib import Path

import numpy as np

from ensora.errors import MeasurementError


def crossing(t, v, level: float, edge: str = "either", n: int = 1, after: float = -np.inf,
             name: str = "v") -> float:
    """Time (s) of the n-th crossing of `level` (V) by v(t), linearly interpolated.

    edge: "rise", "fall" or "either".

    >>> crossing([0, 1, 2], [0, 1, 0], 0.5, "rise")
    0.5
    >>> crossing([0, 1, 2], [0, 1, 0], 0.25, "fall")
    1.75
    """
    t = np.asarray(t, float)
    v = np.asarray(v, float) - level
    s = np.sign(v)
    # a sample exactly on the level belongs to the side it moves to
    for i in range(len(s) - 2, -1, -1):
        if s[i] == 0:
            s[i] = s[i + 1]
    idx = np.nonzero(s[:-1] != s[1:])[0]
    if edge == "rise":
        idx = idx[s[idx] < 0]
    elif edge == "fall":
        idx = idx[s[idx] > 0]
    times = t[idx] - v[idx] * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])
    times = times[times >= after]
    if len(times) < n:
        raise MeasurementError(f"{name} has no {edge} crossing #{n} of {level:g} V after {after:g} s")
    return float(times[n - 1])


def delay(t, vin, vout, vdd: float, in_edge: str, out_edge: str, threshold: float = 0.5,
          names=("in", "out")) -> float:
    """Delay (s) from the first `in_edge` crossing of threshold·vdd to the next `out_edge` one."""
    t_in = crossing(t, vin, threshold * vdd, in_edge, name=names[0])
    return crossing(t, vout, threshold * vdd, out_edge, after=t_in, name=names[1]) - t_in


def transition(t, v, vdd: float, edge: str, lower: float = 0.2, upper: float = 0.8,
               after: float = -np.inf, name: str = "v") -> float:
    """Transition time (s) between lower·vdd and upper·vdd on the first `edge` after `after`."""
    if edge == "rise":
        a = crossing(t, v, lower * vdd, "rise", after=after, name=name)
        return crossing(t, v, upper * vdd, "rise", after=a, name=name) - a
    a = crossing(t, v, upper * vdd, "fall", after=after, name=name)
    return crossing(t, v, lower * vdd, "fall", after=a, name=name) - a


def read_wrdata(path: Path) -> dict[str, np.ndarray]:
    """Columns of an ngspice `wrdata` file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        with open(path) as fh:
            names = fh.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as exc:
        raise MeasurementError(f"cannot read waveform {path}: {exc}") from exc
    if data.shape[1] != len(names):
        raise MeasurementError(f"waveform {path}: {len(names)} names for {data.shape[1]} columns")
    return {n: data[:, i] for i, n in enumerate(names)}
