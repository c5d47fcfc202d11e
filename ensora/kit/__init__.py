"""The kit: its paths (paths.py), corners read from the Liberty headers (corners.py),
transistor netlists (netlist.py) and cells with their pins and pg pins (cells.py)."""
