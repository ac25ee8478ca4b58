# -----------------------------------------------------------------------------
# test_sampling.py    Clock edges and held samples
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from holdwell.record import Record, read_record
from holdwell.sampling import (SamplingError, crossings, held_samples,
                               logic_threshold, rising_edges)

PERIOD = 12.5e-9


def held(case, name, count=66, vdd=None):
    return held_samples(read_record(case(name)), count, vdd=vdd)


def logic_record(clock, reset, path=None, step=1e-9):
    count = len(clock)
    zeros = np.zeros(count)
    return Record("memory", {
        "time":     np.arange(count) * step,
        "v(clk)":   np.asarray(clock, dtype=float),
        "v(rst_n)": np.asarray(reset, dtype=float),
        "v(path)":  zeros if path is None else np.asarray(path, dtype=float),
        "v(voutp)": zeros,
        "v(voutn)": zeros,
    })


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def test_rising_edge_interpolation():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0, 0.0, 0.5, 3.0])
    assert rising_edges(time, wave, 1.0) == pytest.approx([1.5, 5.2])
    assert crossings(time, wave, 1.0, rising=False) == pytest.approx([3.5])


def test_threshold_from_clock_or_vdd(case):
    record = read_record(case("clean"))
    assert logic_threshold(record) == pytest.approx(1.65)
    assert logic_threshold(record, vdd=3.6) == pytest.approx(1.8)
    with pytest.raises(SamplingError, match="vdd must be positive"):
        logic_threshold(record, vdd=0.0)


# -----------------------------------------------------------------------------
# Held samples
# -----------------------------------------------------------------------------

def test_held_samples_of_clean_record(case):
    samples = held(case, "clean")
    assert len(samples) == 66
    assert samples.period == pytest.approx(PERIOD)
    assert np.diff(samples.times) == pytest.approx(np.full(65, PERIOD))
    assert "".join(samples.labels[:6]) == "ABABAB"

    # The first two holds carry the reset value, the tone follows.
    assert samples.end[:2] == pytest.approx([0.0, 0.0], abs=1e-6)
    assert np.max(np.abs(samples.end[2:])) == pytest.approx(0.9, abs=0.01)


def test_drop_keeps_path_order(case):
    samples = held(case, "clean").drop(2)
    assert len(samples) == 64
    assert samples.labels[0] == "A"
    assert samples.period == pytest.approx(PERIOD)


def test_vdd_argument_gives_same_samples(case):
    plain = held(case, "clean")
    given = held(case, "clean", vdd=3.3)
    assert given.times == pytest.approx(plain.times)
    assert given.end == pytest.approx(plain.end)


def test_droop_reading(case):
    samples = held(case, "droop").drop(2)
    assert np.abs(samples.late - samples.end) == pytest.approx(np.full(64, 1.5e-3), rel=1e-3)


def test_truncated_record_is_rejected(case):
    with pytest.raises(SamplingError, match="65 clock edges after reset, 67 are needed"):
        held(case, "truncated")


def test_truncated_record_serves_fewer_samples(case):
    assert len(held(case, "truncated", count=64)) == 64


def test_more_samples_than_record(case):
    with pytest.raises(SamplingError, match="record too short"):
        held(case, "clean", count=200)


def test_labels_starting_with_b_fail(case):
    with pytest.raises(SamplingError, match="comes from path B, path A must take the first"):
        held(case, "starts_b")


def test_labels_not_alternating_fail(case):
    with pytest.raises(SamplingError, match="paths do not alternate: held samples 0 and 1"):
        held(case, "stuck_path")


def test_reset_never_released():
    record = logic_record([0, 3, 0, 3, 0, 3, 0, 3], [0] * 8)
    with pytest.raises(SamplingError, match="reset is not released"):
        held_samples(record, 2)


def test_reset_asserted_again():
    record = logic_record([0, 3, 0, 3, 0, 3, 0, 3], [0, 3, 3, 0, 0, 3, 3, 3])
    with pytest.raises(SamplingError, match="falls again"):
        held_samples(record, 2)


def test_irregular_clock():
    clock = [0, 3, 0, 3, 0, 3, 0, 0, 0, 3, 0, 3, 0]
    record = logic_record(clock, [0] + [3] * 12, path=[0, 0, 0, 3, 3, 0, 0, 0, 0, 3, 3, 0, 0])
    with pytest.raises(SamplingError, match="spacing 4.000 ns .* median 2.000 ns"):
        held_samples(record, 3)
