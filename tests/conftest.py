"""Shared test fixtures"""

from pathlib import Path

import pytest

from ensign_poles.kit import load_kit

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="session")
def sky130():
    return load_kit("sky130")


@pytest.fixture
def cases():
    return CASES


# listed misses: a test case that fails stays in and is named on signoff/pending, which CI prints
PENDING = Path(__file__).parent.parent / "signoff" / "pending"


def listed_misses() -> dict[str, str]:
    """Test ids named by miss: rows of signoff/pending, with their rows."""
    found = {}
    for line in PENDING.read_text().splitlines():
        if line.startswith("miss:") and "(test " in line:
            test = line.split("(test ", 1)[1].split(")", 1)[0].strip()
            found[test] = line.split()[0]
    return found


def pytest_collection_modifyitems(config, items):
    misses = listed_misses()
    for item in items:
        if item.nodeid in misses:
            # strict: a listed miss that passes fails the run, so that its row is removed
            item.add_marker(pytest.mark.xfail(reason=f"listed miss {misses[item.nodeid]} on signoff/pending", strict=True))
    collected = {item.nodeid for item in items}
    files = {nodeid.split("::")[0] for nodeid in collected}
    unknown = [test for test in misses if test.split("::")[0] in files and test not in collected]
    if unknown and not config.getoption("keyword"):
        raise pytest.UsageError(f"signoff/pending names tests that do not exist: {', '.join(sorted(unknown))}")
