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
