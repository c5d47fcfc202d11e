"""Liberty number and table formatting, pinned by doctests.

Values arrive in SI (s, F, V, W, J); the library's units are the kit's: 1ns, 1pf, 1V,
1nW, and internal energy in 1V x 1pf = 1pJ.
"""

from __future__ import annotations

import re

_NUMBER = re.compile(r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?")

TIME_UNIT = 1e-9  # s per Liberty time unit ("1ns")
CAP_UNIT = 1e-12  # F per Liberty capacitance unit (1, "pf")
VOLT_UNIT = 1.0  # V per Liberty voltage unit ("1V")
ENERGY_UNIT = VOLT_UNIT * CAP_UNIT  # J per internal_power table unit (voltage x capacitance: 1 pJ)
LEAKAGE_UNIT = 1e-9  # W per leakage_power_unit ("1nW")


def num(x: float) -> str:
    """A Liberty number: fixed point, 7 decimals, no exponent.

    >>> num(0.2882)
    '0.2882000'
    >>> num(5e-4)
    '0.0005000'
    >>> num(-0.0123456789)
    '-0.0123457'
    >>> num(-0.0)
    '0.0000000'
    """
    s = f"{x:.7f}"
    return "0.0000000" if s == "-0.0000000" else s


def sig(x: float, digits: int = 6) -> str:
    """A Liberty number with at least `digits` significant digits, fixed point (at least 7
    decimals, as :func:`num`): leakage in nW and internal energies in pJ are small.

    >>> sig(6.47279e-5)
    '0.0000647279'
    >>> sig(-0.0103196)
    '-0.0103196'
    >>> sig(0.0), sig(12.5)
    ('0.0000000', '12.5000000')
    """
    import math

    if x == 0 or not math.isfinite(x):
        return num(x)
    decimals = min(20, max(7, digits - 1 - math.floor(math.log10(abs(x)))))
    s = f"{x:.{decimals}f}"
    return "0.0000000" if float(s) == 0 else s


def ns(t: float) -> str:
    """Seconds as ns.

    >>> ns(2.882e-10)
    '0.2882000'
    """
    return num(t / TIME_UNIT)


def pf(c: float) -> str:
    """Farads as pF.

    >>> pf(1.305e-15)
    '0.0013050'
    """
    return num(c / CAP_UNIT)


def index(values, unit: float) -> str:
    """An index_N attribute's value.

    >>> index([1e-11, 5e-9], 1e-9)
    '"0.0100000, 5.0000000"'
    """
    return '"' + ", ".join(num(v / unit) for v in values) + '"'


def values(rows, unit: float, indent: str, fmt=None) -> str:
    """A values(...) body, one quoted row per line.

    >>> print(values([[1e-9, 2e-9], [3e-9, 4e-9]], 1e-9, "  "))
    "1.0000000, 2.0000000", \\
      "3.0000000, 4.0000000"
    """
    fmt = fmt or num
    lines = ['"' + ", ".join(fmt(v / unit) for v in row) + '"' for row in rows]
    return (", \\\n" + indent).join(lines)


def floats(value) -> tuple[float, ...]:
    """The numbers of a Liberty attribute value (index_N, values), as read by liberty-parser.

    >>> floats('["0.01, 0.5", "-1e-3, 2"]')
    (0.01, 0.5, -0.001, 2.0)
    """
    return tuple(float(x) for x in _NUMBER.findall(str(value)))
