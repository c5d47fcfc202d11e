"""Units and thresholds: Liberty unit strings to SI, and the measurement thresholds.

Everything inside Ensora is SI (s, F, V, A, W, J, Ω). A Liberty file states its own
units (time_unit, capacitive_load_unit, voltage_unit, current_unit, leakage_power_unit,
pulling_resistance_unit); :func:`parse_unit` turns each into SI per unit, so that every
number read from a Liberty is scaled by the file's own declaration.

The thresholds are the kit header's: delays 50 % to 50 %, transitions 20 % to 80 %
(:data:`SLEW_LOWER`, :data:`SLEW_UPPER`); an index slew is the 20-80 % time of a ramp,
so its 0-100 % time is slew / :data:`SLEW_FRACTION`.
"""

from __future__ import annotations

import re

from ensora.errors import EnsoraError, LibertyError

#: Slew thresholds as fractions of the pin's own supply (the kit's 20 / 80 %).
SLEW_LOWER = 0.2
SLEW_UPPER = 0.8
#: The fraction of a full swing that a 20-80 % slew spans: 0-100 % ramp = slew / 0.6
#: (rounded, so that 0.8 - 0.2 = 0.6000000000000001 does not leak into deck text).
SLEW_FRACTION = round(SLEW_UPPER - SLEW_LOWER, 12)
#: Delay threshold (input and output) as a fraction of the pin's supply.
DELAY_THRESHOLD = 0.5

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}
_BASE = {"time": "s", "capacitance": "f", "voltage": "v", "current": "a", "power": "w",
         "resistance": "ohm"}


def parse_unit(text: str, kind: str, where: str = "Liberty") -> float:
    """SI value of one Liberty unit string of `kind` (time, capacitance, voltage, current,
    power, resistance), e.g. "1ns" -> 1e-9 s, "1pf" -> 1e-12 F, "1kohm" -> 1e3 Ω.

    >>> parse_unit("1ns", "time"), parse_unit("1ps", "time"), parse_unit("1nW", "power")
    (1e-09, 1e-12, 1e-09)
    >>> parse_unit("1kohm", "resistance"), parse_unit("1mA", "current")
    (1000.0, 0.001)
    >>> parse_unit("1parsec", "time")
    Traceback (most recent call last):
    ...
    ensora.errors.LibertyError: Liberty: time unit '1parsec' is not a number, a scale (f p n u m k meg) and s
    """
    base = _BASE[kind]
    m = re.fullmatch(rf"\s*([0-9.]+)\s*(meg|[fpnumk]?)\s*{base}\s*", str(text).strip('"').lower())
    if not m:
        raise LibertyError(f"{where}: {kind} unit {text!r} is not a number, a scale (f p n u m k meg) and {base}")
    return float(m.group(1)) * _SCALE[m.group(2)]


def number(text: str, where: str, error: type[EnsoraError] = EnsoraError) -> float:
    """float(text), or an `error` (EnsoraError or a subclass) naming `where` and the text (a
    tool's output or an input file read by pattern: a garbled number is never a raw
    ValueError).

    >>> number("0.0065", "x.sdc: set_load of y2")
    0.0065
    >>> number("0.0O65", "x.sdc: set_load of y2")
    Traceback (most recent call last):
    ...
    ensora.errors.EnsoraError: x.sdc: set_load of y2: '0.0O65' is not a number
    """
    try:
        return float(text)
    except (TypeError, ValueError):
        raise error(f"{where}: {text!r} is not a number") from None


def ramp_time(slew: float) -> float:
    """0-100 % time (s) of a linear ramp whose 20-80 % time is `slew` (s).

    >>> round(ramp_time(0.06e-9) * 1e9, 12)
    0.1
    """
    return slew / SLEW_FRACTION
