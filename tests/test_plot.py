# -----------------------------------------------------------------------------
# test_plot.py    Offset histogram, model SFDR sweep and command line
# -----------------------------------------------------------------------------

import json
import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, assert_failed, figure_lines, run_main
from holdwell import model
from holdwell.model import Buffer, Parameters, SamplingPath, Tone
from holdwell.plot import (PlotError, main, offset_statistics, read_offsets, read_point_run,
                           read_sweep_run, sweep_sfdr)

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
PNG_LARGEST   = 60_000     # bytes
LINE          = re.compile(r"^([a-z_]+) = (-?\d+(?:\.\d+)?)$")


def csv_case(name):
    return CASES / f"{name}.csv"


def run(capsys, *argv):
    return run_main(main, capsys, *argv)


def write_runs(folder, values):
    for seed, value in enumerate(values, start=1):
        sample = folder / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        (sample / "post.log").write_text(f"path_offset_mv = {value:.6f}\n")


# -----------------------------------------------------------------------------
# Reader
# -----------------------------------------------------------------------------

def test_csv_values():
    values = read_offsets(csv_case("offset_seeds"))
    assert len(values) == 30
    mean, sigma = offset_statistics(values)
    assert mean == pytest.approx(0.3)
    # sample sigma, as signoff takes it for a 3sigma row
    assert sigma == pytest.approx(0.1 * math.sqrt(30 / 29))


def test_run_folder_values(tmp_path):
    expected = [-0.018, 0.435, 1.052, 0.031]
    write_runs(tmp_path, expected)
    values = read_offsets(tmp_path)
    assert sorted(values) == pytest.approx(sorted(expected))


def test_other_column():
    values = read_offsets(csv_case("offset_no_column"), column="held_error_mv")
    assert values == pytest.approx([0.5, 0.6, 0.7])


def test_blank_rows_skipped(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("seed,path_offset_mv\n1,0.1\n\n2,0.3\n")
    assert read_offsets(table) == pytest.approx([0.1, 0.3])


@pytest.mark.parametrize("name, message", [
    ("absent",            "no such values file"),
    ("offset_no_column",  "no column 'path_offset_mv'"),
    ("offset_one_seed",   "1 values of path_offset_mv, at least 2 needed"),
    ("offset_nonnumeric", "line 3: non-numeric path_offset_mv '0.3l'"),
])
def test_bad_csv_rejected(name, message):
    with pytest.raises(PlotError, match=re.escape(message)):
        read_offsets(csv_case(name))


def test_empty_csv_rejected(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("")
    with pytest.raises(PlotError, match="is empty"):
        read_offsets(table)


def test_header_only_rejected(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("seed,path_offset_mv\n")
    with pytest.raises(PlotError, match="0 values"):
        read_offsets(table)


def test_non_finite_rejected(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("seed,path_offset_mv\n1,0.1\n2,nan\n")
    with pytest.raises(PlotError, match="not all finite"):
        read_offsets(table)


def test_empty_run_folder_rejected(tmp_path):
    with pytest.raises(PlotError, match="holds no"):
        read_offsets(tmp_path)


def test_run_without_figure_rejected(tmp_path):
    write_runs(tmp_path, [0.1, 0.2])
    (tmp_path / "tt_sample_2" / "post.log").write_text("error: record too short\n")
    with pytest.raises(PlotError, match="has no figure 'path_offset_mv'"):
        read_offsets(tmp_path)


# -----------------------------------------------------------------------------
# Model SFDR sweep
# -----------------------------------------------------------------------------

RATE = 80e6     # S/s
TONE = Tone(frequency=19.375e6, amplitude=1.0, rate=RATE)


def paths(a=None, b=None, **changes):
    path = SamplingPath(gain=1.0, offset=0.0)
    return Parameters(a=path if a is None else a, b=path if b is None else b, **changes)


def test_sweep_reaches_half_rate():
    frequency, sfdr = sweep_sfdr(paths(buffer=Buffer(third=-0.01)), TONE)
    assert frequency[0] == pytest.approx(3 * RATE / 128)
    assert frequency[-1] == pytest.approx(63 * RATE / 128)
    assert np.all(np.diff(frequency) > 0)
    assert len(sfdr) == 31


def test_sweep_of_a_cubic_is_flat():
    # HD3 of c x^3 at amplitude 1 is c/4 against a fundamental of 1 + 3c/4
    third = -0.01
    _, sfdr = sweep_sfdr(paths(buffer=Buffer(third=third)), TONE)
    expected = -20 * math.log10(abs(third) / 4 / (1 + 0.75 * third))
    assert sfdr == pytest.approx(np.full(len(sfdr), expected), abs=0.01)


def test_sweep_of_a_skew_follows_the_image():
    # a skew dt between the paths gives an image of 20 log10(pi fin dt)
    skew = 2e-12
    parameters = paths(b=SamplingPath(gain=1.0, offset=0.0, delay=skew))
    frequency, sfdr = sweep_sfdr(parameters, TONE)
    expected = -20 * np.log10(np.pi * frequency * skew)
    assert sfdr == pytest.approx(expected, abs=0.05)


def write_sweep_run(folder, log="sfdr_db = 68.05\nmodel_sfdr_db = 66.98\n"):
    folder.mkdir(parents=True)
    model.write_parameters(model.parameters_from_dict(
        json.loads((CASES / "model_good.json").read_text())), folder / "model_parameters.json")
    if log is not None:
        (folder / "command.log").write_text(log)
    return folder


def test_sweep_run_read(tmp_path):
    parameters, transistor, modelled = read_sweep_run(write_sweep_run(tmp_path / "tt"))
    assert parameters.corner == "tt"
    assert (transistor, modelled) == (68.05, 66.98)


@pytest.mark.parametrize("log, message", [
    (None,                             "holds no command.log"),
    ("sfdr_db = 68.05\n",              "has no figure 'model_sfdr_db'"),
    ("sfdr_db = 68.0x\nmodel_sfdr_db = 1\n", "non-numeric sfdr_db"),
])
def test_bad_sweep_run_rejected(tmp_path, log, message):
    with pytest.raises(PlotError, match=re.escape(message)):
        read_sweep_run(write_sweep_run(tmp_path / "tt", log))


def test_sweep_run_absent(tmp_path):
    with pytest.raises(PlotError, match="no such run folder"):
        read_sweep_run(tmp_path / "absent")


def test_sweep_run_without_parameters(tmp_path):
    (tmp_path / "tt").mkdir()
    (tmp_path / "tt" / "command.log").write_text("sfdr_db = 1\nmodel_sfdr_db = 1\n")
    with pytest.raises(model.ModelError):
        read_sweep_run(tmp_path / "tt")


def test_point_run_read(tmp_path):
    folder = write_sweep_run(tmp_path / "tt", "sfdr_db = 70.41\nmodel_sfdr_db = 67.91\n")
    (folder / "record.sp").write_text("holdwell sfdr80 testbench\n.param fin         = 38.125meg\n")
    assert read_point_run(folder) == ("tt", pytest.approx(38.125e6), 70.41, 67.91)


def test_point_run_without_tone_rejected(tmp_path):
    folder = write_sweep_run(tmp_path / "tt")
    (folder / "record.sp").write_text("holdwell sfdr80 testbench\n")
    with pytest.raises(PlotError, match="no numeric .param fin"):
        read_point_run(folder)


def test_sweep_with_points_drawn(capsys, tmp_path):
    runs = [write_sweep_run(tmp_path / "tt")]
    point = write_sweep_run(tmp_path / "nyquist" / "tt", "sfdr_db = 70.41\nmodel_sfdr_db = 67.91\n")
    (point / "record.sp").write_text(".param fin         = 38.125meg\n")
    picture = tmp_path / "sweep.png"
    code, out, err = run(capsys, "sweep", "--run", runs[0], "--point", point, "--png", picture)
    assert code == 0 and err == ""
    assert "tt at 38.125 MHz: sfdr_db = 70.41, model_sfdr_db = 67.91" in out
    assert picture.read_bytes()[:8] == PNG_SIGNATURE


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_histogram_written(capsys, tmp_path):
    picture = tmp_path / "offset.png"
    code, out, err = run(capsys, "offset", "--values", csv_case("offset_seeds"),
                         "--png", picture)
    assert code == 0 and err == ""
    values = figure_lines(out, LINE)
    assert values["seeds"] == 30
    assert values["mean_mv"] == pytest.approx(0.3)
    assert values["worst_mv"] == pytest.approx(0.3 + 0.3 * math.sqrt(30 / 29))

    data = picture.read_bytes()
    assert data[:8] == PNG_SIGNATURE
    assert len(data) < PNG_LARGEST

    from PIL import Image
    with Image.open(picture) as image:
        assert "generated by holdwell/plot.py" in image.info["Software"]


def test_histogram_of_wide_spread(capsys, tmp_path):
    # seeds past the limit widen the axis instead of falling off it
    picture = tmp_path / "offset.png"
    write_runs(tmp_path / "runs", np.linspace(-3.0, 3.5, 12))
    code, _, _ = run(capsys, "offset", "--values", tmp_path / "runs", "--png", picture)
    assert code == 0
    assert picture.read_bytes()[:8] == PNG_SIGNATURE


@pytest.mark.parametrize("argv, message", [
    (["offset", "--png", "x.png"], "required: --values"),
    (["offset", "--values", "x.csv"], "required: --png"),
    (["spectrum", "--values", "x.csv", "--png", "x.png"], "invalid choice"),
    ([], "required: plot"),
    (["sweep", "--png", "x.png"], "required: --run"),
])
def test_usage_errors(capsys, argv, message):
    code, out, err = run(capsys, *argv)
    assert_failed(code, out, err, message)


@pytest.mark.parametrize("name, message", [
    ("absent",            "no such values file"),
    ("offset_no_column",  "no column"),
    ("offset_one_seed",   "at least 2 needed"),
])
def test_bad_values_fail(capsys, tmp_path, name, message):
    picture = tmp_path / "offset.png"
    code, out, err = run(capsys, "offset", "--values", csv_case(name), "--png", picture)
    assert_failed(code, out, err, message)
    assert not picture.exists()


def test_module_exits_non_zero(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-m", "holdwell.plot", "offset",
                             "--values", str(csv_case("offset_one_seed")),
                             "--png", str(tmp_path / "offset.png")],
                            capture_output=True, text=True, cwd=ROOT, env=environment,
                            timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("error: ")


def test_sweep_written(capsys, tmp_path):
    picture = tmp_path / "sweep.png"
    code, out, err = run(capsys, "sweep", "--run", write_sweep_run(tmp_path / "tt"),
                         "--png", picture)
    assert code == 0 and err == ""
    assert out.startswith("tt: sfdr_db = 68.05, model_sfdr_db = 66.98, model_worst_db = ")
    assert picture.read_bytes()[:8] == PNG_SIGNATURE
    assert len(picture.read_bytes()) < PNG_LARGEST


def test_sweep_of_a_bad_run_fails(capsys, tmp_path):
    picture = tmp_path / "sweep.png"
    code, out, err = run(capsys, "sweep", "--run", tmp_path / "absent", "--png", picture)
    assert_failed(code, out, err, "no such run folder")
    assert not picture.exists()
