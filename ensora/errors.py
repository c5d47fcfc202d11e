"""Errors raised by Ensora. Each names the input it is about; none is ever turned into a default value."""


class EnsoraError(Exception):
    """Base class: a clear, user-facing error (the CLI prints it and exits non-zero)."""


class KitError(EnsoraError):
    """The kit (PDK_ROOT, its Liberty or SPICE files) is missing or unreadable."""


class LibertyError(KitError):
    """A Liberty file could not be parsed; the message names the file and the line."""


class UnknownCellError(EnsoraError):
    """A cell name is not in the kit (the message lists near names)."""


class NetlistError(EnsoraError):
    """A SPICE netlist is missing, unreadable or lacks a subckt."""


class TemplateError(EnsoraError):
    """A deck template has an unfilled or unknown placeholder."""


class ToolMissingError(EnsoraError):
    """An external program (ngspice, sta, yosys, magic, netgen) is not on PATH."""


class ToolTimeoutError(EnsoraError):
    """An external program outlived its guard against a hung run (s) and was killed; names the
    deck or script. Never a pass."""


class SimulationError(EnsoraError):
    """ngspice exited non-zero; the message names the deck and its last lines."""


class StepLimitError(SimulationError):
    """A transient reached its step limit (a count of accepted time points); names the deck
    and the count. Never retried: a transient that needs more steps than its limit is a
    deck to fix, not a point to run again."""


class MeasurementError(SimulationError):
    """A `.meas` (or a numpy measurement) failed; names the deck and the measurement."""
