# -----------------------------------------------------------------------------
# test_sfdr80.py    Model figures and exit status of the sfdr80 command
# -----------------------------------------------------------------------------

import math
import os

import numpy as np
import pytest

from conftest import assert_failed, run_main
from holdwell import model, sfdr80
from holdwell.model import Buffer, Parameters, SamplingPath, Tone
from holdwell.spectrum import analyse

TONE = Tone(frequency=sfdr80.CYCLES * 80e6 / sfdr80.SAMPLES, amplitude=1.0, rate=80e6)
PARAMETERS = Parameters(
    a      = SamplingPath(gain=0.99, offset=2.0e-3, third=4e-3, k=0.053, kick_gain=-1.0,
                          delay=120e-12),
    b      = SamplingPath(gain=0.98, offset=1.5e-3, third=4e-3, k=0.049, kick_gain=-1.0,
                          delay=100e-12),
    buffer = Buffer(offset=0.4e-3, gain=0.93, third=-2e-3),
)


# -----------------------------------------------------------------------------
# Model figures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("transistor_sfdr", [40.0, 90.0])
def test_model_error_is_the_sfdr_difference(transistor_sfdr):
    figures = sfdr80.model_figures(PARAMETERS, TONE, {"sfdr_db": transistor_sfdr})
    result = analyse(model.run(PARAMETERS, TONE, sfdr80.SAMPLES, seed=sfdr80.NOISE_SEED),
                     sfdr80.CYCLES)
    assert figures["model_sfdr_db"] == pytest.approx(result.sfdr_db, abs=1e-9)
    assert figures["model_error_db"] == pytest.approx(abs(result.sfdr_db - transistor_sfdr),
                                                      abs=1e-9)
    assert figures["model_error_db"] > 5.0


def test_model_figures_of_the_paths():
    figures = sfdr80.model_figures(PARAMETERS, TONE, {"sfdr_db": 70.0})
    assert figures["model_offset_a_mv"] == pytest.approx(1e3 * model.dc_output(PARAMETERS, "A"))
    assert figures["model_offset_b_mv"] == pytest.approx(1e3 * model.dc_output(PARAMETERS, "B"))
    assert figures["model_skew_ps"] == pytest.approx(20.0)
    assert figures["model_k_a"] == 0.053 and figures["model_k_b"] == 0.049
    assert all(math.isfinite(value) for value in figures.values())


# -----------------------------------------------------------------------------
# Exit status, with a stand-in simulator first on PATH
# -----------------------------------------------------------------------------

ERROR_LINE = "Error: no such vector v(xdut.gp)"
WRITES     = {"static.sp": "staircase.txt", "spread.sp": "spread.txt", "record.sp": "held.txt",
              "ramp.sp": "ramp.txt"}


def simulator(tmp_path, monkeypatch, fail=None, error=None, leave_out=None):
    """A stand-in ngspice that writes each deck's empty output file, exits 1
    on the deck fail or prints the line error for it."""
    lines = ["#!/bin/sh", 'case "$2" in']
    for deck in ("static.sp", "ramp.sp", "spread.sp", "tracking.sp", "noise.sp", "record.sp"):
        action = f"touch {WRITES[deck]}" if deck in WRITES and deck != leave_out else "true"
        if deck == fail:
            action = "exit 1"
        elif deck == error:
            action += f"; echo '{ERROR_LINE}'"
        lines.append(f"  {deck}) {action} ;;")
    lines += ["esac", "exit 0", ""]
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text("\n".join(lines))
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    for name, value in (("SIGNOFF_HEADER", tmp_path / "header.inc"),
                        ("SIGNOFF_NETLIST", tmp_path / "cells.spice"),
                        ("SIGNOFF_DIR", tmp_path / "run"),
                        ("SIGNOFF_CORNER", "ss_hot"),
                        ("SIGNOFF_VDD", "3.3")):
        monkeypatch.setenv(name, str(value))


def run(capsys):
    return run_main(sfdr80.main, capsys)


@pytest.mark.parametrize("fault, message", [
    ({"fail": "tracking.sp"},      r"tracking: simulation failed \(exit status 1\)"),
    ({"error": "noise.sp"},        r"noise: simulation failed \(Error: no such vector"),
    ({"fail": "record.sp"},        r"record: simulation failed"),
    ({"leave_out": "static.sp"},   r"static: simulation left no staircase.txt"),
    ({"leave_out": "ramp.sp"},     r"ramp: simulation left no ramp.txt"),
    ({"fail": "ramp.sp"},          r"ramp: simulation failed \(exit status 1\)"),
])
def test_failed_simulation_fails_the_command(tmp_path, monkeypatch, capsys, fault, message):
    simulator(tmp_path, monkeypatch, **fault)
    assert_failed(*run(capsys), message)


def test_empty_record_fails_the_command(tmp_path, monkeypatch, capsys):
    simulator(tmp_path, monkeypatch)
    assert_failed(*run(capsys), r"held.txt: empty record")


def test_missing_power_figure_fails_the_command(tmp_path, monkeypatch, capsys):
    simulator(tmp_path, monkeypatch)
    monkeypatch.setattr(sfdr80.post, "measure", lambda args: {"sfdr_db": 70.0})
    assert_failed(*run(capsys), r"no power_mw line")


@pytest.mark.parametrize("value", [np.nan, np.inf])
def test_non_finite_figure_fails_the_command(monkeypatch, capsys, value):
    figures = {"sfdr_db": 70.0, "model_error_db": value, "model_sfdr_db": 68.0}
    monkeypatch.setattr(sfdr80, "environment", lambda: None)
    monkeypatch.setattr(sfdr80, "run_bench", lambda env: figures)
    assert_failed(*run(capsys), r"figures are not finite: model_error_db$")


def test_common_mode_is_read_from_the_fixture(tmp_path):
    (tmp_path / "benches").mkdir()
    (tmp_path / sfdr80.FIXTURE).write_text(".param common   = 0.75\n")
    assert sfdr80.common_mode(tmp_path) == pytest.approx(0.75)
    (tmp_path / sfdr80.FIXTURE).write_text(".param edge     = 100p\n")
    with pytest.raises(sfdr80.BenchError, match="common"):
        sfdr80.common_mode(tmp_path)
