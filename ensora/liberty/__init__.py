"""Liberty output: number formatting (format.py) and the library writer (writer.py)."""
