# -----------------------------------------------------------------------------
# test_seeds.py    Figures of each mismatch sample
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import CASES, assert_failed, run_main
from holdwell.seeds import main

FOLDERS = CASES / "seeds"


def run(capsys, *argv):
    return run_main(main, capsys, *argv)


def rows(out):
    return {line.split()[0]: [float(value) for value in line.split()[1:]]
            for line in out.splitlines()[1:]}


def test_each_seed_and_its_statistics(capsys):
    code, out, err = run(capsys, FOLDERS / "good", "--figure", "gain_difference_pct",
                         "--figure", "cut_skew_ps")
    assert code == 0 and err == ""
    table = rows(out)
    assert table["1"] == [0.01, -1.0]
    assert table["2"] == [-0.03, 2.0]
    assert table["3"] == [0.05, 0.5]
    gain = np.array([0.01, -0.03, 0.05])
    skew = np.array([-1.0, 2.0, 0.5])
    assert table["mean"] == pytest.approx([gain.mean(), skew.mean()], abs=1e-6)
    assert table["sigma"] == pytest.approx([gain.std(ddof=1), skew.std(ddof=1)], abs=1e-6)
    assert table["3sigma"] == pytest.approx(
        [abs(gain.mean()) + 3 * gain.std(ddof=1), abs(skew.mean()) + 3 * skew.std(ddof=1)],
        abs=1e-6)


def test_figures_keep_the_order_asked(capsys):
    code, out, _ = run(capsys, FOLDERS / "good", "--figure", "cut_skew_ps",
                       "--figure", "gain_difference_pct")
    assert code == 0
    assert rows(out)["2"] == [2.0, -0.03]


@pytest.mark.parametrize("folder, message", [
    ("gap",     "not numbered 1 to 2"),
    ("missing", "no figure cut_skew_ps"),
    ("garbled", "0.0l.* not a number"),
    ("corners", "more than one corner"),
    ("absent",  "no such run folder"),
])
def test_unreadable_samples_fail(capsys, folder, message):
    figures = ["--figure", "gain_difference_pct"]
    if folder == "missing":
        figures += ["--figure", "cut_skew_ps"]
    code, out, err = run(capsys, FOLDERS / folder, *figures)
    assert_failed(code, out, err, message)
    assert code == 1


def test_a_figure_is_needed(capsys):
    code, out, err = run(capsys, FOLDERS / "good")
    assert_failed(code, out, err, "--figure")
    assert code == 2
