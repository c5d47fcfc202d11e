"""Input edge shapes (the stimulus of every indexed input edge), in pure numpy.

A stimulus is one normalized waveform per input edge: times at normalized voltages
(`levels`, 0 to 1, the fraction of the swing travelled, so a falling edge at level 0.3 is at
70 % of the supply), in units of the edge's own 20-80 % time and starting at 0 at level 0.
Scaled by an index slew s (s), the edge reaches level k at s x tau_k, so its 20-80 % time
is s: the index slew means the same for every shape (:func:`edge_times`).

- "ramp": the linear ramp whose 20-80 % time is stretched to the full swing, as the shipped
  library's header states (normalized_driver_waveform "ramp": levels 0, 0.5, 1 at
  0, s / (2 x 0.6), s / 0.6). :func:`ramp`.
- a recorded pre-driver waveform: a kit gate's real output edge, its crossing times of
  MEASURED_LEVELS (the ngspice run is procedures/stimulus.py's), extended linearly to levels
  0 and 1 from the two nearest levels (the real edge approaches its rails without end),
  then normalized (:func:`from_crossings`).

This module holds no deck text and runs no simulator. Times in s, voltages in V.
"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from ensora.errors import MeasurementError
from ensora.liberty.format import TIME_UNIT
from ensora.units import SLEW_FRACTION, SLEW_LOWER, SLEW_UPPER

#: Normalized voltages at which a recorded edge's crossing times are measured: finer near
#: the rails, where the edge bends, and every 5 % between.
MEASURED_LEVELS = (0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7,
                   0.75, 0.8, 0.85, 0.9, 0.95, 0.98, 0.99, 0.995, 0.998)
#: The levels of a recorded waveform as written: 0, MEASURED_LEVELS, 1.
LEVELS = (0.0,) + MEASURED_LEVELS + (1.0,)
EDGES = ("rise", "fall")
RAMP = "ramp"
#: Half the last digit of a time in a Liberty file (liberty/format.num: 7 decimals of the
#: time unit, 1 ns): how far each number of a normalized_driver_waveform table is rounded (s).
ROUNDING = 0.5e-7 * TIME_UNIT


@dataclass(frozen=True)
class Stimulus:
    """An input edge shape per edge: `levels` (normalized voltages, 0 first, 1 last) and,
    for each edge, `rise` / `fall` times at those levels in units of the 20-80 % time
    (0 at level 0). `name` is the Liberty's driver_waveform_name; `method` says where the
    shape came from."""

    name: str
    levels: tuple[float, ...]
    rise: tuple[float, ...]
    fall: tuple[float, ...]
    method: str = ""

    @property
    def is_ramp(self) -> bool:
        return self.name == RAMP

    def tau(self, edge: str) -> np.ndarray:
        """Normalized times of `edge` (rise or fall) at self.levels."""
        if edge not in EDGES:
            raise MeasurementError(f"stimulus {self.name}: edge must be rise or fall, not {edge!r}")
        return np.asarray(self.rise if edge == "rise" else self.fall, float)

    def span(self, edge: str) -> float:
        """0-100 % time of `edge` in units of its 20-80 % time."""
        return float(self.tau(edge)[-1])

    def as_dict(self) -> dict:
        return {"name": self.name, "levels": list(self.levels), "rise": list(self.rise), "fall": list(self.fall),
                "method": self.method, "units": "times in units of the edge's 20-80 % time"}

    @staticmethod
    def from_dict(d: dict) -> "Stimulus":
        return Stimulus(d["name"], tuple(d["levels"]), tuple(d["rise"]), tuple(d["fall"]), d.get("method", ""))


def ramp() -> Stimulus:
    """The shipped library's "ramp": 0 at level 0, 1 / SLEW_FRACTION at level 1.

    >>> r = ramp()
    >>> r.levels, [round(x, 6) for x in r.rise]
    ((0.0, 0.5, 1.0), [0.0, 0.833333, 1.666667])
    """
    levels = (0.0, 0.5, 1.0)
    tau = tuple(v / SLEW_FRACTION for v in levels)
    return Stimulus(RAMP, levels, tau, tau, f"linear ramp, 20-80 % time stretched to the full swing "
                                            f"(0-100 % = slew / {SLEW_FRACTION:g})")


def transition(levels, times, lower: float = SLEW_LOWER, upper: float = SLEW_UPPER) -> float:
    """The lower-to-upper (20-80 %) time of an edge given as `times` (s) at normalized
    `levels` (increasing), linearly interpolated.

    >>> round(transition([0, 0.5, 1], [0, 1, 2]), 12)
    1.2
    """
    lv, t = np.asarray(levels, float), np.asarray(times, float)
    if np.any(np.diff(lv) <= 0):
        raise MeasurementError("stimulus levels are not increasing")
    return float(np.interp(upper, lv, t) - np.interp(lower, lv, t))


def normalize(levels, times) -> tuple[float, ...]:
    """`times` (s, at normalized `levels` from 0 to 1) shifted to 0 at level 0 and divided
    by their own 20-80 % time.

    >>> [round(x, 9) for x in normalize([0, 0.5, 1], [1.0, 1.5, 2.0])]
    [0.0, 0.833333333, 1.666666667]
    """
    t = np.asarray(times, float)
    if np.any(np.diff(t) <= 0):
        raise MeasurementError(f"edge times {list(t)} are not increasing with the level")
    width = transition(levels, t)
    return tuple(float(x) for x in (t - t[0]) / width)


def from_crossings(name: str, rise_times, fall_times, method: str, measured=MEASURED_LEVELS) -> Stimulus:
    """A Stimulus from the crossing times (s) of `measured` levels by a rising and a falling
    edge: each extended linearly to levels 0 and 1 from its two nearest levels, then
    normalized. A time that does not increase with the level is an error naming the edge."""
    out = {}
    for edge, times in (("rise", rise_times), ("fall", fall_times)):
        t = np.asarray(times, float)
        lv = np.asarray(measured, float)
        if len(t) != len(lv):
            raise MeasurementError(f"stimulus {name} {edge}: {len(t)} times for {len(lv)} levels")
        if np.any(np.diff(t) <= 0):
            raise MeasurementError(f"stimulus {name} {edge}: crossing times {list(t)} do not increase with the level")
        t0 = t[0] - lv[0] * (t[1] - t[0]) / (lv[1] - lv[0])
        t1 = t[-1] + (1.0 - lv[-1]) * (t[-1] - t[-2]) / (lv[-1] - lv[-2])
        out[edge] = normalize((0.0, *lv, 1.0), (t0, *t, t1))
    return Stimulus(name, (0.0, *tuple(float(x) for x in measured), 1.0), out["rise"], out["fall"], method)


def edge_times(stim: Stimulus, edge: str, slew: float) -> np.ndarray:
    """Times (s from the edge's start) at stim.levels of `edge` scaled to a 20-80 % time of
    `slew` (s).

    >>> [round(float(x) * 1e9, 6) for x in edge_times(ramp(), "rise", 0.06e-9)]
    [0.0, 0.05, 0.1]
    """
    return stim.tau(edge) * slew


def edge_points(stim: Stimulus, edge: str, slew: float, t0: float, v_from: float, v_to: float) -> list:
    """[(t s, v V)] of `edge` scaled to `slew` (s, 20-80 %), starting at t0 (s), from
    v_from to v_to (V)."""
    t = t0 + edge_times(stim, edge, slew)
    v = v_from + np.asarray(stim.levels, float) * (v_to - v_from)
    return [(float(a), float(b)) for a, b in zip(t, v)]


def at_level(stim: Stimulus, edge: str, level: float) -> float:
    """Normalized time of `edge` at normalized voltage `level` (units of the 20-80 % time).

    >>> round(at_level(ramp(), "fall", 0.5), 6)
    0.833333
    """
    return float(np.interp(level, stim.levels, stim.tau(edge)))


def from_table(name: str, table: dict) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(levels, normalized times) of one normalized_driver_waveform table ({"index_1": slews
    s, "index_2": levels, "values": rows of times s}, liberty/read.driver_waveforms): every
    row must be its slew times one shape within what the Liberty's rounding of every time
    and slew to ROUNDING allows (ROUNDING x (4 + 2 tau) at a level whose time is tau slews);
    the shape is taken from the largest slew's row, the most digits."""
    slews = np.asarray(table["index_1"], float)
    rows = np.asarray(table["values"], float)
    levels = tuple(float(x) for x in table["index_2"])
    if levels[0] != 0.0 or levels[-1] != 1.0 or np.any(np.diff(levels) <= 0):
        raise MeasurementError(f"driver waveform {name}: normalized voltages {list(levels)} do not run from 0 to 1")
    width = transition(levels, rows[-1])
    if width <= 0:
        raise MeasurementError(f"driver waveform {name}: its 20-80 % time is not positive")
    tau = (rows[-1] - rows[-1][0]) / slews[-1]
    off = np.abs(rows - rows[:, :1] - np.outer(slews, tau))
    # Every time and slew of the table is rounded to ROUNDING: row k's offset from its start
    # carries 2 of them, the slew's rounding times tau_k one more, and tau (from the last row)
    # brings as much again scaled by s / s_last <= 1: at most ROUNDING x (4 + 2 tau_k).
    allowed = ROUNDING * (4 + 2 * np.abs(tau)) + 1e-22
    if np.any(off > allowed):
        k = np.unravel_index(int(np.argmax(off - allowed)), off.shape)
        raise MeasurementError(f"driver waveform {name}: its rows are not one shape scaled by the slew "
                               f"(off by {off[k]:.3g} s at slew {slews[k[0]]:.4g} s, level {levels[k[1]]:g}; "
                               f"the Liberty's rounding allows {allowed[k[1]]:.3g} s)")
    return levels, tuple(float(x) for x in tau * slews[-1] / width)


def library_stimulus(lib: dict) -> Stimulus:
    """The stimulus a Liberty states (liberty/read.read_liberty's dict): the one pair of
    driver_waveform_rise / driver_waveform_fall named by its input pins and their
    normalized_driver_waveform groups. A Liberty that names none states no stimulus: its
    tables are taken as measured with the ramp (the libraries written before the stimulus
    existed). Input pins naming different pairs, or a name with no group, are an error."""
    pairs = {pair for pins in lib.get("pin_waveforms", {}).values() for pair in pins.values()}
    if not pairs:
        return ramp()
    if len(pairs) > 1:
        raise MeasurementError(f"the Liberty's input pins name {len(pairs)} different driver waveform pairs "
                               f"({sorted(pairs, key=str)}); one stimulus is expected")
    (rise, fall), = pairs
    tables = lib.get("driver_waveforms", {})
    for n in (rise, fall):
        if n not in tables:
            raise MeasurementError(f"the Liberty names driver waveform {n!r} but has no normalized_driver_waveform "
                                   f"with that driver_waveform_name")
    lr, tr = from_table(rise, tables[rise])
    lf, tf = from_table(fall, tables[fall])
    if rise == fall == RAMP:
        if not np.allclose(tr, np.asarray(lr) / SLEW_FRACTION, atol=1e-6):
            raise MeasurementError("the Liberty's driver waveform \"ramp\" is not the linear ramp")
        return ramp()
    if lr != lf:
        raise MeasurementError(f"driver waveforms {rise} and {fall} have different normalized voltages")
    name = rise[:-len("_rise")] if rise.endswith("_rise") and fall == rise[:-len("_rise")] + "_fall" else \
        f"{rise}/{fall}"
    return Stimulus(name, lr, tr, tf, f"read from the Liberty's normalized_driver_waveform {rise} and {fall}")
