# -----------------------------------------------------------------------------
# pedestal.py    Held top plates against input level
# -----------------------------------------------------------------------------

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from holdwell.record import RecordError, read_record
from holdwell.sampling import (CLOCK, PATH, SamplingError, logic_threshold,
                               reset_release, rising_edges)

INPUT_POSITIVE = "v(vinp)"
INPUT_NEGATIVE = "v(vinn)"
TOP_POSITIVE   = "v(xdut.topap)"
TOP_NEGATIVE   = "v(xdut.topan)"
END_READING    = 0.99
RESET_SAMPLES  = 2
LEAST_SAMPLES  = 8


def pedestal_figures(record, vdd=None):
    """Linear fit of path A's held top plates against the input at each edge."""
    time = record.time
    threshold = logic_threshold(record, vdd)
    release = reset_release(record, threshold)
    edges = rising_edges(time, record[CLOCK], threshold)
    edges = edges[edges > release][RESET_SAMPLES:]
    if len(edges) < 2 * LEAST_SAMPLES + 1:
        raise SamplingError(
            f"{len(edges)} clock edges after reset, {2 * LEAST_SAMPLES + 1} needed")
    period = float(np.median(np.diff(edges)))

    # path A holds only
    ends = edges[1:] - (1.0 - END_READING) * period
    starts = edges[:-1]
    from_b = np.interp(ends, time, record[PATH]) >= threshold
    starts, ends = starts[~from_b], ends[~from_b]

    # input at the edge, plates at the end of the hold
    input_difference = np.interp(starts, time, record[INPUT_POSITIVE] - record[INPUT_NEGATIVE])
    input_common = np.interp(starts, time, 0.5 * (record[INPUT_POSITIVE] + record[INPUT_NEGATIVE]))
    held_difference = np.interp(ends, time, record[TOP_POSITIVE] - record[TOP_NEGATIVE])
    held_common = np.interp(ends, time, 0.5 * (record[TOP_POSITIVE] + record[TOP_NEGATIVE]))

    slope, intercept = np.polyfit(input_difference, held_difference, 1)
    residual = held_difference - (slope * input_difference + intercept)
    common = held_common - input_common
    return {
        "pedestal_gain":        slope,
        "pedestal_offset_mv":   1e3 * intercept,
        "pedestal_residual_mv": 1e3 * float(np.max(np.abs(residual))),
        "pedestal_common_mv":   1e3 * float(np.mean(common)),
        "pedestal_common_span_mv": 1e3 * float(np.ptp(common)),
        "levels":               len(starts),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m holdwell.pedestal")
    parser.add_argument("--record", type=Path)
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)
    path = args.record
    if path is None:
        directory = os.environ.get("SIGNOFF_DIR")
        if not directory:
            print("error: no --record given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = Path(directory) / "pedestal.txt"
    try:
        columns = (CLOCK, "v(rst_n)", PATH, INPUT_POSITIVE, INPUT_NEGATIVE,
                   TOP_POSITIVE, TOP_NEGATIVE)
        figures = pedestal_figures(read_record(path, columns), args.vdd)
    except (RecordError, SamplingError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
