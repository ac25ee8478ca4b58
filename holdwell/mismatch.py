# -----------------------------------------------------------------------------
# mismatch.py    Gain and edge match of the two paths
# -----------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

from holdwell.command import Parser, UsageError, run_reader
from holdwell.post import RECORD_NAME, format_figure, record_path
from holdwell.record import read_record
from holdwell.sampling import (COLUMNS, SamplingError, crossings,
                               held_samples, logic_threshold)
from holdwell.tone import RESET_SAMPLES

SETTLE      = 3         # samples not read: the one held across the change and the first of each path after it
EDGE_COLUMNS = {
    "cut": ("v(xdut.cut_a)", "v(xdut.cut_b)"),
    "tg":  ("v(xdut.tg_a)", "v(xdut.tg_b)"),
    "tgb": ("v(xdut.tgb_a)", "v(xdut.tgb_b)"),
}
EDGE_WINDOW = 0.5       # of a period after the sampling edge


def build_parser():
    parser = Parser(prog="python3 -m holdwell.mismatch",
                    description="Gain and edge match of the paths of holdwell-pair.")
    parser.add_argument("--record", type=Path,
                        help=f"record file (default: $SIGNOFF_DIR/{RECORD_NAME})")
    parser.add_argument("--samples", type=int, required=True,
                        help="held samples kept after the reset samples")
    parser.add_argument("--change", type=int, required=True,
                        help="kept sample held while the input changes sign")
    parser.add_argument("--vdd", type=float,
                        help="logic high (V), default: max of v(clk)")
    return parser


# -----------------------------------------------------------------------------
# Gain
# -----------------------------------------------------------------------------

def path_gains(held, change):
    """Held swing of each path between the two levels, from the samples
    before the one held across the change and those after the first of each
    path that follows it."""
    before = np.arange(len(held)) < change
    after = np.arange(len(held)) >= change + SETTLE
    swings = {}
    for path in ("A", "B"):
        mine = held.labels == path
        high, low = held.end[before & mine], held.end[after & mine]
        if len(high) == 0 or len(low) == 0:
            raise SamplingError(f"path {path} has no held sample at one of the two levels")
        if not (np.all(high > 0) and np.all(low < 0)):
            raise SamplingError(f"path {path} does not hold a positive level before "
                                f"the change and a negative one after it")
        swings[path] = float(high.mean() - low.mean())
    return swings


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------

def edge_delay(record, held, column, rising, path, threshold):
    """Mean time from each sampling edge of path to the crossing of column."""
    time = record.time
    events = crossings(time, record[column], threshold, rising=rising)
    delays = []
    for start in held.times[held.labels == path]:
        near = events[(events > start) & (events < start + EDGE_WINDOW * held.period)]
        if len(near) == 0:
            kind = "rise" if rising else "fall"
            raise SamplingError(f"{column} does not {kind} within half a period of "
                                f"the sampling edge at {start * 1e9:.3f} ns")
        delays.append(near[0] - start)
    return float(np.mean(delays))


def edge_figures(record, held, threshold):
    delays = {}
    for index, path in enumerate(("A", "B")):
        cut = edge_delay(record, held, EDGE_COLUMNS["cut"][index], False, path, threshold)
        tg = edge_delay(record, held, EDGE_COLUMNS["tg"][index], False, path, threshold)
        tgb = edge_delay(record, held, EDGE_COLUMNS["tgb"][index], True, path, threshold)
        delays[path] = (cut, tgb - tg)
    return {
        "cut_skew_ps":               1e12 * (delays["A"][0] - delays["B"][0]),
        "tg_interval_a_ps":          1e12 * delays["A"][1],
        "tg_interval_b_ps":          1e12 * delays["B"][1],
        "tg_interval_difference_ps": 1e12 * (delays["A"][1] - delays["B"][1]),
    }


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def measure(args):
    if args.samples < 2:
        raise UsageError(f"--samples must be at least 2, got {args.samples}")
    # each path needs a sample at each level
    if not 2 <= args.change <= args.samples - SETTLE - 2:
        raise UsageError(f"--change must leave two samples before it and two after the "
                         f"{SETTLE} not read, got {args.change} of {args.samples}")

    columns = (*COLUMNS, *(name for pair in EDGE_COLUMNS.values() for name in pair))
    record = read_record(record_path(args), columns)
    held = held_samples(record, args.samples + RESET_SAMPLES, vdd=args.vdd)
    held = held.drop(RESET_SAMPLES)
    threshold = logic_threshold(record, args.vdd)

    swings = path_gains(held, args.change)
    mean = 0.5 * (swings["A"] + swings["B"])
    figures = {
        "gain_difference_pct": 100.0 * (swings["A"] - swings["B"]) / mean,
        "swing_a_mv":          1e3 * swings["A"],
        "swing_b_mv":          1e3 * swings["B"],
    }
    figures.update(edge_figures(record, held, threshold))

    bad = [name for name, value in figures.items() if not math.isfinite(value)]
    if bad:
        raise SamplingError(f"figures are not finite: {', '.join(bad)}")
    return figures


def main(argv=None):
    return run_reader(build_parser, measure, format_figure, argv)


if __name__ == "__main__":
    sys.exit(main())
