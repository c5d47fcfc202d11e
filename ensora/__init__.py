"""Ensora: re-characterizes sky130_fd_sc_hd cells from the kit's transistors with ngspice.

Units inside the package are SI throughout (s, F, V, Ω, A); the Liberty writer
converts to the library's own units at the last step.
"""

__version__ = "0.1.0"
