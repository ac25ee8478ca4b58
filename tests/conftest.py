# -----------------------------------------------------------------------------
# conftest.py    Shared paths and fixtures of the tests
# -----------------------------------------------------------------------------

import re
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


# ---- command-line helpers -------------------------------------------------------------

def run_main(main, capsys, *argv):
    code = main([str(argument) for argument in argv])
    out, err = capsys.readouterr()
    return code, out, err


def figure_lines(out, pattern):
    values = {}
    for line in out.splitlines():
        match = pattern.match(line)
        assert match, f"not a figure line: {line!r}"
        values[match.group(1)] = float(match.group(2))
    return values


def assert_failed(code, out, err, message):
    assert code != 0
    assert out == ""
    assert len(err.splitlines()) == 1
    assert err.startswith("error: ")
    assert re.search(message, err), err
