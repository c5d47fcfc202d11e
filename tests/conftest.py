"""Shared fixtures: the real kit (skipped where absent) and the small kit in tests/cases/."""

import shutil
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def kit():
    from ensora.errors import KitError
    from ensora.kit import Kit

    try:
        return Kit.from_env()
    except KitError as exc:
        pytest.skip(f"no sky130A kit: {exc}")


@pytest.fixture(scope="session")
def corner(kit):
    from ensora.kit import select_corner

    return select_corner(kit, "lowest")


@pytest.fixture
def case_kit(tmp_path):
    """A copy of tests/cases/kit (three Liberty headers, stub models) that a test may change."""
    from ensora.kit import Kit

    root = tmp_path / "kit"
    shutil.copytree(CASES / "kit", root)
    return Kit(root / "sky130A")


def pytest_collection_modifyitems(config, items):
    for item in items:
        for tool in ("ngspice", "sta", "yosys"):
            if item.get_closest_marker(tool) and not shutil.which(tool):
                item.add_marker(pytest.mark.skip(reason=f"{tool} not on PATH"))
