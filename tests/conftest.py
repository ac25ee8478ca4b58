# -----------------------------------------------------------------------------
# conftest.py    Shared paths and fixtures of the tests
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def case():
    def path(name):
        return CASES / f"{name}.txt"
    return path
