# -----------------------------------------------------------------------------
# test_tone.py    Tone of the record deck and the readers' imports
# -----------------------------------------------------------------------------

import ast
import math

import pytest

from conftest import ROOT
from holdwell import tone
from holdwell.tone import BenchError, deck_parameters, record_tone

PERIOD = 12.5e-9    # s


def write_decks(root, record, fixture):
    (root / "benches").mkdir()
    (root / tone.RECORD).write_text(record)
    (root / tone.FIXTURE).write_text(fixture)
    return root


RECORD_TEXT  = (".param period = 12.5n\n.param fin = 19.375meg\n.param swing = 2.0\n"
                ".param speed_level = {vdd}\n.param release = 90n\n")
FIXTURE_TEXT = ".param edge = 100p\n.param delay = 2n\n"


# -----------------------------------------------------------------------------
# Deck parameters
# -----------------------------------------------------------------------------

def test_parameters_scaled(tmp_path):
    write_decks(tmp_path, RECORD_TEXT, FIXTURE_TEXT)
    values = deck_parameters(tone.RECORD, tone.FIXTURE, root=tmp_path)
    assert values["period"] == pytest.approx(PERIOD)
    assert values["fin"] == pytest.approx(19.375e6)
    assert values["edge"] == pytest.approx(100e-12)
    # an expression is not a number, so it is left out
    assert "speed_level" not in values


def test_unknown_unit_rejected(tmp_path):
    write_decks(tmp_path, RECORD_TEXT + ".param settle = 3x\n", FIXTURE_TEXT)
    with pytest.raises(BenchError, match="unit 'x' of settle not known"):
        deck_parameters(tone.RECORD, root=tmp_path)


# -----------------------------------------------------------------------------
# Record tone
# -----------------------------------------------------------------------------

def test_tone_of_a_deck(tmp_path):
    write_decks(tmp_path, RECORD_TEXT, FIXTURE_TEXT)
    found = record_tone(root=tmp_path)
    # edges at 2.05 ns + n period, the first after 90 ns is n = 8, then two reset samples
    assert found.first == pytest.approx(127.05e-9)
    assert found.frequency == pytest.approx(19.375e6)
    assert found.amplitude == pytest.approx(1.0)
    assert found.rate == pytest.approx(1.0 / PERIOD)


def test_tone_of_the_project():
    found = record_tone()
    assert found.frequency == pytest.approx(31 / 128 / PERIOD)
    assert math.isclose(found.rate, 80e6)


def test_tone_needs_every_parameter(tmp_path):
    write_decks(tmp_path, RECORD_TEXT.replace(".param fin", "* fin"), FIXTURE_TEXT)
    with pytest.raises(BenchError, match="no numeric .param fin"):
        record_tone(root=tmp_path)


# -----------------------------------------------------------------------------
# Imports
# -----------------------------------------------------------------------------

READERS = ("plot", "post", "sfdr80")


def imported(name):
    """holdwell modules that a module imports, at its top or inside a function."""
    tree = ast.parse((ROOT / "holdwell" / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "holdwell":
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom) and node.module.startswith("holdwell."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found.update(alias.name.split(".")[1] for alias in node.names
                         if alias.name.startswith("holdwell."))
    return found


def reached(name):
    seen, waiting = set(), [name]
    while waiting:
        for other in imported(waiting.pop()):
            if other not in seen:
                seen.add(other)
                waiting.append(other)
    return seen


@pytest.mark.parametrize("name", READERS)
def test_readers_take_the_tone_module(name):
    assert "tone" in imported(name)


@pytest.mark.parametrize("name", READERS + ("tone",))
def test_no_import_circle(name):
    assert name not in reached(name)


def test_tone_module_imports_no_reader():
    assert not reached("tone") & set(READERS)


# -----------------------------------------------------------------------------
# Triangle of the ramp bench
# -----------------------------------------------------------------------------

def test_triangle_of_the_ramp_deck():
    found = tone.ramp_triangle()
    assert found.amplitude == pytest.approx(1.0)
    assert found.start == pytest.approx(40e-9)
    assert found.ramp == pytest.approx(21.25e-9)
    # the pulse sources' period is written as an expression of the same values
    text = (ROOT / tone.RAMP).read_text()
    assert text.count("{2*ramp_time+ramp_top}") == 2
    assert found.period == pytest.approx(2 * 21.25e-9 + 1e-12)


def test_triangle_needs_its_parameters(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / tone.RAMP).write_text(".param swing = 2.0\n.param ramp_start = 40n\n")
    with pytest.raises(BenchError, match="no numeric .param ramp_time"):
        tone.ramp_triangle(root=tmp_path)
