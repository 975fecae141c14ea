import json
import os
from pathlib import Path

import pytest

CORNER = "tt_025C_1v80"


@pytest.fixture(scope="session")
def build():
    return Path(os.environ.get("EFFORT_BUILD", "build"))


@pytest.fixture(scope="session")
def effort_results(build):
    path = build / "char" / CORNER / "effort.json"
    if not path.exists():
        pytest.fail(f"{path} is missing: run 'make library' first")
    return json.loads(path.read_text())
