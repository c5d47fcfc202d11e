"""Shared fixtures: the real kit and the small kit in tests/cases/.

Nothing is skipped: a test whose tool (ngspice, sta, yosys, magic, openroad) is missing fails with a
message naming the tool, a missing kit fails naming PDK_ROOT, and a session in which any
test was skipped ends with a non-zero status.
"""

import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
TOOLS = ("ngspice", "sta", "yosys", "magic", "openroad")
#: Programs a marker needs besides its own name (extraction is checked by Netgen).
ALSO = {"magic": ("netgen",)}


@pytest.fixture(scope="session")
def kit():
    from ensora.errors import KitError
    from ensora.kit.paths import Kit

    try:
        return Kit.from_env()
    except KitError as exc:
        pytest.fail(f"the sky130A kit is needed: {exc}", pytrace=False)


@pytest.fixture(scope="session")
def corner(kit):
    from ensora.kit.corners import select_corner

    return select_corner(kit, "lowest")


@pytest.fixture
def case_kit(tmp_path):
    """A copy of tests/cases/kit (three Liberty headers, stub models) that a test may change."""
    from ensora.kit.paths import Kit

    root = tmp_path / "kit"
    shutil.copytree(CASES / "kit", root)
    return Kit(root / "sky130A")


def pytest_runtest_setup(item):
    for marker in TOOLS:
        if item.get_closest_marker(marker):
            for tool in (marker, *ALSO.get(marker, ())):
                if not shutil.which(tool):
                    pytest.fail(f"{tool} is not on PATH: this test needs it (it is never skipped)", pytrace=False)


def pytest_sessionfinish(session, exitstatus):
    skipped = session.config.pluginmanager.get_plugin("terminalreporter")
    n = len(skipped.stats.get("skipped", [])) if skipped else 0
    if n and session.exitstatus == 0:
        print(f"\n{n} test(s) skipped: nothing may be skipped (UNMET.md lists figures, not tests)")
        session.exitstatus = 1
