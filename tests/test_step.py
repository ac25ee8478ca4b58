# -----------------------------------------------------------------------------
# test_step.py    Carry and feedthrough of the step records
# -----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, assert_failed, figure_lines, run_main
from holdwell.step import main

LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+(?:\.\d+)?)$")

# the generator's values, in % of the step
KNOWN = {"k_a": 4.0, "k_b": 2.0, "through_a": 0.4, "through_b": 0.2,
         "aperture_a": 0.1, "aperture_b": 0.15}
SWAPPED = {"k_a": 2.0, "k_b": 4.0, "through_a": 0.2, "through_b": 0.4,
           "aperture_a": 0.15, "aperture_b": 0.1}
POSITIONS = ("after", "mid", "before")


def run(capsys, *argv):
    return run_main(main, capsys, *argv)


def measured(capsys, name):
    code, out, err = run(capsys, "--record", CASES / f"{name}.txt", "--vdd", 3.3)
    assert code == 0, err
    return figure_lines(out, LINE)


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, truth", [("step_known", KNOWN), ("step_swapped", SWAPPED)],
                         ids=["a-larger", "b-larger"])
def test_carry_of_each_path(capsys, name, truth):
    values = measured(capsys, name)
    for path in "ab":
        for position in POSITIONS:
            assert values[f"carry_{path}_{position}_pct"] == pytest.approx(
                truth[f"k_{path}"], rel=0.015)
            # second sample: the other path shares the first one's carry
            assert values[f"carry2_{path}_{position}_pct"] == pytest.approx(
                truth["k_a"] * truth["k_b"] / 100, rel=0.03)
    assert values["carry_pct"] == pytest.approx(max(truth["k_a"], truth["k_b"]), rel=0.015)
    assert values["carry2_pct"] == pytest.approx(0.08, rel=0.03)


@pytest.mark.parametrize("name, truth", [("step_known", KNOWN), ("step_swapped", SWAPPED)],
                         ids=["a-larger", "b-larger"])
def test_feedthrough_of_each_path(capsys, name, truth):
    values = measured(capsys, name)
    for path in "ab":
        for position in ("mid", "before"):
            assert values[f"feedthrough_{path}_{position}_pct"] == pytest.approx(
                truth[f"through_{path}"], rel=0.01)
        assert values[f"aperture_{path}_pct"] == pytest.approx(
            truth[f"aperture_{path}"], rel=0.01)
    assert values["feedthrough_pct"] == pytest.approx(0.4, rel=0.01)
    assert values["aperture_pct"] == pytest.approx(0.15, rel=0.01)


def test_timing_and_pins(capsys):
    values = measured(capsys, "step_known")
    # 0.25 ns settling of a 1.76 V step into 1 mV, on a 0.39 ns grid
    assert values["settle_ns"] == pytest.approx(1.87, abs=0.4)
    assert values["kick_mv"] == pytest.approx(400.0, abs=0.1)
    assert values["kick_steady_mv"] == pytest.approx(120.0, abs=0.1)
    assert values["residue_uv"] == pytest.approx(3.0, abs=0.01)
    assert values["residue_steady_uv"] == pytest.approx(3.0, abs=0.01)
    assert 0.0 <= values["aperture_margin_ns"] <= 0.6


def test_samples_until_half_lsb(capsys):
    # 0.08 % on the second sample, 0.0032 % on the third
    values = measured(capsys, "step_known")
    assert values["invalid_samples_a"] == 2
    assert values["invalid_samples_b"] == 2
    assert values["invalid_samples"] == 2


def test_step_sizes(capsys):
    values = measured(capsys, "step_known")
    assert values["step_a_v"] == pytest.approx(1.8, abs=1e-3)
    assert values["step_b_v"] == pytest.approx(1.8, abs=1e-3)


# -----------------------------------------------------------------------------
# Records that cannot be measured
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("step_early", r"before the holding path's TGs are open"),
    ("step_flat",  r"never steps"),
    ("step_drift", r"spread .* cannot resolve"),
])
def test_bad_records_fail(capsys, name, message):
    code, out, err = run(capsys, "--record", CASES / f"{name}.txt", "--vdd", 3.3)
    assert_failed(code, out, err, message)


def test_missing_column_fails(capsys, tmp_path):
    lines = (CASES / "step_known.txt").read_text().splitlines()
    names = lines[1].split()
    drop = names.index("v(xdut.mux_b)")
    kept = [" ".join(field for n, field in enumerate(line.split()) if n != drop)
            for line in lines[1:]]
    record = tmp_path / "held.txt"
    record.write_text("\n".join(kept) + "\n")
    code, out, err = run(capsys, "--record", record, "--vdd", 3.3)
    assert_failed(code, out, err, r"no column 'v\(xdut.mux_b\)'")


def test_too_few_changes_fail(capsys, tmp_path):
    # cut after the fourth change: no late change on either path
    lines = (CASES / "step_known.txt").read_text().splitlines()
    record = tmp_path / "held.txt"
    record.write_text("\n".join(lines[:2 + 32 * 31]) + "\n")
    code, out, err = run(capsys, "--record", record, "--vdd", 3.3)
    assert_failed(code, out, err, r"no change gives carry_\w+_before_pct")


def test_missing_record_fails(capsys, tmp_path):
    code, out, err = run(capsys, "--record", tmp_path / "none.txt", "--vdd", 3.3)
    assert_failed(code, out, err, r"no such record file")


def test_needs_signoff_dir(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = run(capsys, "--vdd", 3.3)
    assert code == 2 and out == ""
    assert "SIGNOFF_DIR" in err
