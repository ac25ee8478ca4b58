# -----------------------------------------------------------------------------
# seeds.py    Figures of each mismatch sample of a bench
# -----------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

import numpy as np

from holdwell.command import Parser, UsageError

SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
LOG    = "post.log"


class SeedError(ValueError):
    """Sample folders that cannot be read."""


def build_parser():
    parser = Parser(prog="python3 -m holdwell.seeds",
                    description="Print each mismatch sample's figures of one bench.")
    parser.add_argument("bench", type=Path,
                        help="the bench's run folder, holding CORNER_sample_N folders")
    parser.add_argument("--figure", action="append", required=True,
                        help="figure to print, repeated for more")
    return parser


def samples(folder):
    """(corner, seed, folder) of each sample run, by seed."""
    if not folder.is_dir():
        raise SeedError(f"{folder}: no such run folder")
    found = []
    for entry in folder.iterdir():
        match = SAMPLE.match(entry.name)
        if match and entry.is_dir():
            found.append((match.group(1), int(match.group(2)), entry))
    if not found:
        raise SeedError(f"{folder}: no sample runs")
    corners = sorted({corner for corner, _, _ in found})
    if len(corners) > 1:
        raise SeedError(f"{folder}: samples of more than one corner ({', '.join(corners)})")
    found.sort(key=lambda item: item[1])
    seeds = [seed for _, seed, _ in found]
    if seeds != list(range(1, len(seeds) + 1)):
        raise SeedError(f"{folder}: samples are not numbered 1 to {len(seeds)}")
    return found


def read_figures(entry, names):
    log = entry / LOG
    try:
        text = log.read_text()
    except OSError:
        raise SeedError(f"{log}: cannot read the sample's figures") from None
    values = dict(FIGURE.findall(text))
    figures = {}
    for name in names:
        if name not in values:
            raise SeedError(f"{log}: no figure {name}")
        try:
            figures[name] = float(values[name])
        except ValueError:
            raise SeedError(f"{log}: {name} is {values[name]!r}, not a number") from None
        if not math.isfinite(figures[name]):
            raise SeedError(f"{log}: {name} is not finite")
    return figures


def table(folder, names):
    runs = samples(folder)
    rows = [(seed, read_figures(entry, names)) for _, seed, entry in runs]
    lines = [f"{'seed':>6} " + " ".join(f"{name:>26}" for name in names)]
    for seed, figures in rows:
        lines.append(f"{seed:>6} " + " ".join(f"{figures[name]:>26.6f}" for name in names))
    if len(rows) > 1:
        for label, statistic in (("mean", np.mean), ("sigma", lambda x: np.std(x, ddof=1))):
            lines.append(f"{label:>6} " + " ".join(
                f"{statistic([figures[name] for _, figures in rows]):>26.6f}" for name in names))
        lines.append(f"{'3sigma':>6} " + " ".join(
            f"{_three_sigma([figures[name] for _, figures in rows]):>26.6f}" for name in names))
    return "\n".join(lines)


def _three_sigma(values):
    return abs(float(np.mean(values))) + 3.0 * float(np.std(values, ddof=1))


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        text = table(args.bench, args.figure)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2 if isinstance(error, UsageError) else 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
