import json
import os
from pathlib import Path

import pytest

from effort.cli import usable_cores

CORNER = "tt_025C_1v80"


def workers():
    """ngspice workers for one test's pool: the cores that the run may use, shared among the test processes that
    pytest-xdist runs side by side."""
    return max(1, usable_cores() // int(os.environ.get("PYTEST_XDIST_WORKER_COUNT", "1")))


@pytest.fixture(scope="session")
def build():
    return Path(os.environ.get("EFFORT_BUILD", "build"))


@pytest.fixture(scope="session")
def effort_results(build):
    path = build / "char" / CORNER / "effort.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run 'make library' first")
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def assembled_results(build):
    """The figures of every cell of the built library: the sample's fresh ones and the carried committed ones."""
    path = build / "lib" / CORNER / f"effort_{CORNER}.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run a build first")
    return json.loads(path.read_text())


@pytest.fixture(scope="session")
def library_path(build):
    path = build / "lib" / CORNER / f"effort_{CORNER}.lib"
    if not path.exists():
        pytest.fail(f"{path} is missing: run a build first")
    return path


@pytest.fixture(scope="session")
def library_cells(library_path):
    """Every cell of the built library, as the strict reader gives it, by name."""
    from effort import liberty
    return {cell["cell"]: cell for cell in liberty.read_back(library_path)}


def library_cell(cells, path, name):
    if name not in cells:
        pytest.fail(f"{name} is not in {path}")
    return cells[name]
