# -----------------------------------------------------------------------------
# test_record.py    Reader of wrdata records
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from holdwell.record import RecordError, read_record

HEADER = " time           v(clk)         v(voutp)\n"


def write(tmp_path, text):
    path = tmp_path / "held.txt"
    path.write_text(text)
    return path


# -----------------------------------------------------------------------------
# Good records
# -----------------------------------------------------------------------------

def test_columns_by_name(case):
    record = read_record(case("clean"))
    assert list(record) == ["time", "v(clk)", "v(rst_n)", "v(path)", "v(voutp)", "v(voutn)"]
    assert record.rows == len(record["v(voutp)"]) > 500
    assert record.time[0] == 0.0
    assert np.all(np.diff(record.time) > 0)
    assert record["v(clk)"].max() == pytest.approx(3.3)


def test_selected_columns(case):
    record = read_record(case("clean"), ["v(clk)", "v(path)"])
    assert list(record) == ["time", "v(clk)", "v(path)"]


def test_plain_ngspice_layout(tmp_path):
    path = write(tmp_path, HEADER
                 + " 0.0000000e+00  0.0000000e+00  1.6500000e+00\n"
                 + " 1.0000000e-11  3.3000000e+00 -1.6500000e+00\n")
    record = read_record(path)
    assert record["v(voutp)"].tolist() == [1.65, -1.65]


def test_record_error_is_value_error():
    assert issubclass(RecordError, ValueError)


# -----------------------------------------------------------------------------
# Rejected records
# -----------------------------------------------------------------------------

def test_missing_file(tmp_path):
    with pytest.raises(RecordError, match="no such record file"):
        read_record(tmp_path / "absent.txt")


def test_missing_requested_column(case):
    with pytest.raises(RecordError, match=r"no column 'v\(vinp\)'"):
        read_record(case("clean"), ["v(clk)", "v(vinp)"])


def test_missing_column_lookup(case):
    record = read_record(case("clean"), ["v(clk)"])
    with pytest.raises(RecordError, match=r"no column 'v\(path\)'"):
        record["v(path)"]


def test_non_numeric_case(case):
    with pytest.raises(RecordError, match=r"nonnumeric.txt:63: non-numeric entry '1.65O0000e\+00'"):
        read_record(case("nonnumeric"))


@pytest.mark.parametrize("text, message", [
    ("", "empty record"),
    ("# comment only\n", "empty record"),
    (HEADER, "header only"),
    (" 0.0  1.0  2.0\n 1.0  1.0  2.0\n", "not a row of vector names"),
    (" v(clk) time v(voutp)\n 0 0 0\n", "first column is 'v\\(clk\\)'"),
    (" time v(clk) v(clk)\n 0 0 0\n", "repeated columns"),
    (HEADER + " 0 0 0\n 1e-11 0\n", ":3: 2 fields in a row, the header names 3"),
    (HEADER + " 0 0 0\n 1e-11 0 0 0\n", ":3: 4 fields"),
    (HEADER + " 0 0 0\n 1e-11 0 abc\n", "non-numeric entry 'abc'"),
    (HEADER + " 0 0 0\n 1e-11 nan 0\n", r":3: v\(clk\) is nan"),
    (HEADER + " 0 0 0\n 1e-11 0 -inf\n", r":3: v\(voutp\) is -inf"),
    (HEADER + " 0 0 0\n 2e-11 0 0\n 1e-11 0 0\n", ":4: time is not increasing"),
    (HEADER + " 0 0 0\n 0 0 0\n", ":3: time is not increasing"),
], ids=["empty", "comment", "header", "no-header", "time-not-first", "repeated",
        "short-row", "long-row", "text", "nan", "inf", "backwards", "stalled"])
def test_bad_records(tmp_path, text, message):
    with pytest.raises(RecordError, match=message):
        read_record(write(tmp_path, text))
