import re

import pytest


def measured(output, name):
    """A value that ngspice printed as "name = value"; a missing one fails the test."""
    match = re.search(rf"^{name}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
    if not match:
        pytest.fail(f"measure {name} missing from the ngspice output")
    return float(match.group(1))
