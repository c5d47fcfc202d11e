"""Callers of OpenSTA (run.py, with the Tcl scripts of ensora/tcl/) and Yosys (yosys.py),
and the SPEF writer (spef.py)."""
