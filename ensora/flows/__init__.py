"""The flows the command line runs: characterize, validate, check, wires (and the path
designs that validate and check share, paths.py; the release gate, release.py). Each
calls the procedures; nothing below a flow imports one."""
