# -----------------------------------------------------------------------------
# test_post.py    Command line of the measurement
# -----------------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, assert_failed, figure_lines, run_main
from holdwell.post import main

SPECTRUM_NAMES = ["sfdr_db", "sfdr_bin", "sndr_db", "hd2_dbc", "hd3_dbc",
                  "image_dbc", "half_rate_dbc", "gain_a", "gain_b",
                  "offset_a_mv", "offset_b_mv", "skew_ps", "amplitude_mv"]
FUNCTION_NAMES = ["held_error_mv", "fit_residual_mv", "hold_droop_mv", "amplitude_mv"]
LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")


def run(capsys, *argv):
    return run_main(main, capsys, *argv)


def figures(out):
    return figure_lines(out, LINE)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_spectrum_figures(capsys, case):
    code, out, err = run(capsys, "spectrum", "--record", case("paths"),
                         "--samples", 64, "--cycles", 19)
    assert code == 0 and err == ""
    values = figures(out)
    assert list(values) == SPECTRUM_NAMES
    assert values["sfdr_bin"] == 13
    assert values["image_dbc"] == pytest.approx(-values["sfdr_db"])
    assert values["half_rate_dbc"] == pytest.approx(-58.6, abs=0.1)
    assert values["offset_a_mv"] == pytest.approx(1.0, abs=0.02)
    assert values["offset_b_mv"] == pytest.approx(-0.5, abs=0.02)
    assert values["skew_ps"] == pytest.approx(5.0, abs=0.3)
    assert values["amplitude_mv"] == pytest.approx(900 * 1.002, abs=0.5)


@pytest.mark.parametrize("name, expected, part", [
    ("droop",    1.5,  "hold_droop_mv"),
    ("residual", 1.8,  "fit_residual_mv"),
], ids=["droop-wins", "residual-wins"])
def test_function_takes_larger_part(capsys, case, name, expected, part):
    code, out, _ = run(capsys, "function", "--record", case(name),
                       "--samples", 64, "--cycles", 13, "--vdd", 3.3)
    assert code == 0
    values = figures(out)
    assert list(values) == FUNCTION_NAMES
    assert values["held_error_mv"] == values[part]
    assert values["held_error_mv"] == pytest.approx(expected, abs=0.1)
    assert values["amplitude_mv"] == pytest.approx(900.0, abs=0.1)


def test_function_parts(capsys, case):
    values = figures(run(capsys, "function", "--record", case("residual"),
                         "--samples", 64, "--cycles", 13)[1])
    assert values["hold_droop_mv"] == pytest.approx(0.5, abs=0.01)
    assert values["fit_residual_mv"] > values["hold_droop_mv"]


def test_offset_figure(capsys, case):
    code, out, _ = run(capsys, "offset", "--record", case("offset"), "--samples", 64)
    assert code == 0
    assert figures(out) == {"path_offset_mv": pytest.approx(1.2, abs=0.02)}


def test_record_from_signoff_dir(capsys, case, tmp_path, monkeypatch):
    shutil.copy(case("offset"), tmp_path / "held.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, _ = run(capsys, "offset", "--samples", 64)
    assert code == 0
    assert figures(out)["path_offset_mv"] == pytest.approx(1.2, abs=0.02)


@pytest.mark.parametrize("title", [[], ["--title", "sfdr80, tt, extracted core, CI run"]])
def test_plot_written(capsys, case, tmp_path, title):
    picture = tmp_path / "spectrum.png"
    code, _, _ = run(capsys, "spectrum", "--record", case("image_above"),
                     "--samples", 64, "--cycles", 19, "--plot", picture, *title)
    assert code == 0
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, cycles, message", [
    ("noncoherent", 13, "not coherent"),
    ("truncated",   13, "record too short"),
    ("nonnumeric",  13, "non-numeric entry"),
    ("starts_b",    13, "comes from path B"),
    ("stuck_path",  13, "do not alternate"),
    ("clean",       11, "not the tone bin 11"),
    ("clean",       12, "cycles must be odd"),
    ("absent",      13, "no such record file"),
])
def test_bad_record_fails(capsys, case, name, cycles, message):
    code, out, err = run(capsys, "spectrum", "--record", case(name),
                         "--samples", 64, "--cycles", cycles)
    assert_failed(code, out, err, message)


def test_missing_column_fails(capsys, case, tmp_path):
    lines = case("clean").read_text().splitlines()
    kept = [" ".join(field for position, field in enumerate(line.split()) if position != 3)
            for line in lines[1:]]
    record = tmp_path / "held.txt"
    record.write_text("\n".join(kept) + "\n")
    code, out, err = run(capsys, "spectrum", "--record", record,
                         "--samples", 64, "--cycles", 13)
    assert_failed(code, out, err, r"no column 'v\(path\)'")


@pytest.mark.parametrize("argv, message", [
    (["spectrum", "--samples", "64"], "needs --cycles"),
    (["function", "--samples", "64"], "needs --cycles"),
    (["offset"], "required: --samples"),
    (["noise", "--samples", "64"], "invalid choice"),
    (["offset", "--samples", "64", "--plot", "x.png"], "needs a tone"),
    (["offset", "--samples", "63"], "even number of samples"),
])
def test_usage_errors(capsys, case, argv, message):
    code, out, err = run(capsys, *argv, "--record", case("offset"))
    assert_failed(code, out, err, message)


def test_no_record_and_no_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys, "offset", "--samples", 64)
    assert_failed(code, out, err, "SIGNOFF_DIR is not set")


# -----------------------------------------------------------------------------
# As a program
# -----------------------------------------------------------------------------

def module(*argv):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "holdwell.post", *map(str, argv)],
                          capture_output=True, text=True, cwd=ROOT, env=environment,
                          timeout=60)


def test_module_prints_figures(case):
    result = module("spectrum", "--record", case("hd3_60"), "--samples", 64, "--cycles", 13)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["hd3_dbc"] == pytest.approx(-60.0, abs=0.5)
    assert values["sfdr_bin"] == 25


def test_module_exits_non_zero_on_bad_record(case):
    result = module("spectrum", "--record", case("truncated"), "--samples", 64, "--cycles", 13)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")
