# -----------------------------------------------------------------------------
# test_mismatch.py    Gain and edge match of the mismatch records
# -----------------------------------------------------------------------------

import re
import shutil

import pytest

from conftest import CASES, assert_failed, figure_lines, run_main
from holdwell.mismatch import main

LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")

# the generator's values: 0.3 % gain difference on a 1.49 V swing
KNOWN = {"gain_difference_pct": 0.3, "swing_a_mv": 1490.232, "swing_b_mv": 1485.768,
         "cut_skew_ps": 12.0, "tg_interval_a_ps": 30.0, "tg_interval_b_ps": -15.0,
         "tg_interval_difference_ps": 45.0}
SWAPPED = {"gain_difference_pct": -0.3, "swing_a_mv": 1485.768, "swing_b_mv": 1490.232,
           "cut_skew_ps": -12.0, "tg_interval_a_ps": -15.0, "tg_interval_b_ps": 30.0,
           "tg_interval_difference_ps": -45.0}
TOLERANCE = {"gain_difference_pct": 0.005, "swing_a_mv": 0.01, "swing_b_mv": 0.01,
             "cut_skew_ps": 0.5, "tg_interval_a_ps": 0.5, "tg_interval_b_ps": 0.5,
             "tg_interval_difference_ps": 0.5}
BENCH = ("--samples", 7, "--change", 2)


def run(capsys, *argv):
    return run_main(main, capsys, *argv)


def measured(capsys, name, *extra):
    code, out, err = run(capsys, "--record", CASES / f"{name}.txt", *BENCH, *extra)
    assert code == 0, err
    return figure_lines(out, LINE)


def assert_figures(values, truth):
    assert list(values) == list(TOLERANCE)
    for name, value in truth.items():
        assert values[name] == pytest.approx(value, abs=TOLERANCE[name]), name


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, truth", [("mismatch_known", KNOWN), ("mismatch_swapped", SWAPPED)],
                         ids=["a-larger", "b-larger"])
def test_figures_of_each_path(capsys, name, truth):
    assert_figures(measured(capsys, name, "--vdd", 3.3), truth)


def test_threshold_from_clock(capsys):
    assert_figures(measured(capsys, "mismatch_known"), KNOWN)


def test_offset_does_not_enter_gain(capsys):
    # 0.3 V on both paths, the known gains and edges otherwise
    assert_figures(measured(capsys, "mismatch_offset", "--vdd", 3.3), KNOWN)


def test_record_from_signoff_dir(capsys, monkeypatch, tmp_path):
    shutil.copy(CASES / "mismatch_known.txt", tmp_path / "held.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    code, out, err = run(capsys, *BENCH)
    assert code == 0, err
    assert_figures(figure_lines(out, LINE), KNOWN)


# -----------------------------------------------------------------------------
# Records that cannot be measured
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("mismatch_no_cut",     r"v\(xdut\.cut_b\) does not fall within half a period "
                            r"of the sampling edge at 102\.050 ns"),
    ("mismatch_inverted",   r"path A does not hold a positive level before the change"),
    ("mismatch_nonnumeric", r"mismatch_nonnumeric\.txt:23: non-numeric entry '1\.80O0000e\+00'"),
    ("mismatch_no_tgb",     r"no column 'v\(xdut\.tgb_b\)'"),
])
def test_bad_records_fail(capsys, name, message):
    code, out, err = run(capsys, "--record", CASES / f"{name}.txt", *BENCH, "--vdd", 3.3)
    assert code == 1
    assert_failed(code, out, err, message)


def test_missing_record_fails(capsys, tmp_path):
    code, out, err = run(capsys, "--record", tmp_path / "none.txt", *BENCH)
    assert code == 1
    assert_failed(code, out, err, r"no such record file")


# -----------------------------------------------------------------------------
# Command lines
# -----------------------------------------------------------------------------

# With 7 samples only --change 2 leaves both paths a sample at each level.
@pytest.mark.parametrize("argv, message", [
    (("--samples", 7, "--change", 0), r"--change"),
    (("--samples", 7, "--change", 1), r"--change"),
    (("--samples", 7, "--change", 3), r"--change"),
    (("--samples", 7, "--change", 4), r"--change"),
    (("--samples", 1, "--change", 2), r"--samples must be at least 2"),
    (("--samples", 7), r"--change"),
], ids=["change-0", "change-1", "change-3", "change-4", "samples-1", "no-change"])
def test_bad_command_lines(capsys, argv, message):
    code, out, err = run(capsys, "--record", CASES / "mismatch_known.txt", *argv)
    assert code == 2
    assert_failed(code, out, err, message)


def test_needs_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys, *BENCH)
    assert code == 2
    assert_failed(code, out, err, r"SIGNOFF_DIR")
