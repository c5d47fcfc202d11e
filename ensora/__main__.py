"""`python -m ensora` entry point."""
import sys

from ensora.cli import main

sys.exit(main())
