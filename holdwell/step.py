# -----------------------------------------------------------------------------
# step.py    Carry and hold feedthrough of input steps
# -----------------------------------------------------------------------------

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from holdwell.command import Parser, UsageError
from holdwell.record import TIME, read_record
from holdwell.sampling import (COLUMNS, END_READING, crossings, held_samples,
                               logic_threshold, reset_release, rising_edges)

RESET_SAMPLES = 2       # held samples after reset that carry the reset value
RECORD_NAME   = "held.txt"

SOURCE   = ("v(sigp)", "v(sign)")
PINS     = ("v(vinp)", "v(vinn)")
GATES    = {path: (f"v(xdut.mux_{path})", f"v(xdut.tg_{path})", f"v(xdut.tgb_{path})")
            for path in "ab"}
STEP_COLUMNS = (COLUMNS + SOURCE + PINS
                + tuple(name for path in "ab" for name in GATES[path]))

PATHS     = ("a", "b")
POSITIONS = ("after", "mid", "before")

SETTLED_FROM = 3        # samples after a change before one counts as settled
HALF_LSB     = 0.05     # % of the step, half an LSB of 2 Vpp at 10 bits
SETTLE_BAND  = 1e-3     # V, output band for the settling time
SPREAD_LIMIT = 0.025    # % of the step, settled samples about their mean
OPEN_LEVEL   = 0.1      # of vdd, a TG gate counted as off


class StepError(ValueError):
    """A step record that cannot be measured."""


@dataclass(frozen=True)
class Change:
    time:     float     # s, source crossing its midpoint
    start:    float     # s, source leaving its old level
    victim:   int       # index of the sample held while the input moves
    position: str       # after, mid or before
    rising:   bool


# =============================================================================
# Held samples and input changes
# =============================================================================

def all_samples(record, vdd):
    """Every held sample after reset, reset samples dropped."""
    threshold = logic_threshold(record, vdd)
    release = reset_release(record, threshold)
    edges = rising_edges(record[TIME], record["v(clk)"], threshold)
    count = int(np.sum(edges > release)) - 1
    if count <= RESET_SAMPLES:
        raise StepError(f"record has {count} held samples after reset")
    return held_samples(record, count, vdd=vdd).drop(RESET_SAMPLES)


def source_changes(record, held):
    """Each midpoint crossing of the differential source, placed in a hold."""
    time = record[TIME]
    source = record[SOURCE[0]] - record[SOURCE[1]]
    high, low = float(np.max(source)), float(np.min(source))
    if not high - low > 0.1:
        raise StepError("the source never steps")
    middle = 0.5 * (high + low)

    changes = []
    for rising in (True, False):
        for crossing in crossings(time, source, middle, rising=rising):
            old = low if rising else high
            before = np.flatnonzero((time < crossing)
                                    & (np.abs(source - old) <= 0.01 * (high - low)))
            if len(before) == 0:
                raise StepError(f"source change at {crossing * 1e9:.3f} ns has no old level")
            start = float(time[before[-1]])
            victim = int(np.searchsorted(held.times, crossing, side="right")) - 1
            if victim < 0 or victim + 1 >= len(held):
                raise StepError(f"source change at {crossing * 1e9:.3f} ns lies outside "
                                f"the kept samples")
            offset = (crossing - held.times[victim]) / held.period
            position = "after" if offset < 0.25 else "before" if offset > 0.75 else "mid"
            changes.append(Change(float(crossing), start, victim, position, rising))
    return sorted(changes, key=lambda change: change.time)


def levels(held, changes):
    """Level index of each sample and its position from the level's start."""
    starts = [0] + [change.victim + 1 for change in changes]
    index = np.zeros(len(held), dtype=int)
    position = np.zeros(len(held), dtype=int)
    for level, start in enumerate(starts):
        end = starts[level + 1] if level + 1 < len(starts) else len(held)
        index[start:end] = level
        position[start:end] = np.arange(end - start)
    return index, position


# =============================================================================
# References
# =============================================================================

def references(held, changes):
    """Mean settled output of each path at each source level."""
    level, position = levels(held, changes)
    high = np.zeros(len(held), dtype=bool)
    rising = changes[0].rising
    for index in range(level.max() + 1):
        high[level == index] = (index % 2 == 1) == rising
    victims = {change.victim for change in changes}
    settled = (position >= SETTLED_FROM) & ~np.isin(np.arange(len(held)), list(victims))

    table = {}
    for path in PATHS:
        mine = held.labels == path.upper()
        for is_high in (False, True):
            chosen = settled & mine & (high == is_high)
            if not chosen.any():
                raise StepError(f"path {path} has no settled sample at the "
                                f"{'high' if is_high else 'low'} level")
            table[path, is_high] = (float(np.mean(held.end[chosen])),
                                    held.end[chosen])
    return table, high


def step_size(table, path):
    size = table[path, True][0] - table[path, False][0]
    if not size > 0:
        raise StepError(f"path {path}: output does not follow the input step "
                        f"({size * 1e3:.3f} mV)")
    return size


def error_pct(held, table, index, is_high):
    """Displacement of a sample from its own path's settled level towards the
    other level, % of the step."""
    path = held.labels[index].lower()
    size = step_size(table, path)
    towards = 1.0 if is_high else -1.0
    return 100.0 * towards * (table[path, is_high][0] - held.end[index]) / size


# =============================================================================
# Timing and input pins
# =============================================================================

def settle_time(record, held, index, vdd):
    """From the mux closing to the output staying inside its band."""
    time = record[TIME]
    mux = GATES[held.labels[index].lower()][0]
    start, stop = held.times[index], held.times[index] + END_READING * held.period
    closing = crossings(time, record[mux], 0.5 * vdd, rising=True)
    closing = closing[(closing > start) & (closing < stop)]
    if len(closing) == 0:
        raise StepError(f"{mux} does not close in the hold after "
                        f"{start * 1e9:.3f} ns")
    differential = record["v(voutp)"] - record["v(voutn)"]
    final = np.interp(stop, time, differential)
    window = (time > closing[0]) & (time <= stop)
    outside = np.flatnonzero(window & (np.abs(differential - final) > SETTLE_BAND))
    if len(outside) == 0:
        return 0.0
    return float(time[outside[-1]] - closing[0])


def tg_open_time(record, held, index, vdd):
    """When both TG gates of the path holding sample index are off."""
    time = record[TIME]
    _, tg, tgb = GATES[held.labels[index].lower()]
    start, stop = held.times[index], held.times[index] + held.period
    off = ((record[tg] < OPEN_LEVEL * vdd) & (record[tgb] > (1 - OPEN_LEVEL) * vdd)
           & (time > start) & (time < stop))
    found = np.flatnonzero(off)
    if len(found) == 0:
        raise StepError(f"path {held.labels[index]} TGs never open in the hold "
                        f"after {start * 1e9:.3f} ns")
    return float(time[found[0]])


def pin_departure(record, start, stop):
    """Largest distance of an input pin from its source, V."""
    time = record[TIME]
    window = (time >= start) & (time <= stop)
    worst = 0.0
    for pin, source in zip(PINS, SOURCE):
        if window.any():
            worst = max(worst, float(np.max(np.abs(record[pin][window] - record[source][window]))))
    return worst


def pin_residue(record, instant):
    """Distance of an input pin from its source at a sampling clk edge, V."""
    time = record[TIME]
    return max(abs(float(np.interp(instant, time, record[pin] - record[source])))
               for pin, source in zip(PINS, SOURCE))


# =============================================================================
# Figures
# =============================================================================

def invalid_samples(held, table, high, change, end):
    """Samples after a change before every later one is within half an LSB."""
    first = change.victim + 1
    errors = [abs(error_pct(held, table, index, high[index])) for index in range(first, end)]
    count = len(errors)
    while count > 0 and errors[count - 1] < HALF_LSB:
        count -= 1
    return count


def measure(record, vdd):
    held = all_samples(record, vdd)
    changes = source_changes(record, held)
    if len(changes) < 2:
        raise StepError(f"record has {len(changes)} input changes, at least 2 are needed")
    for previous, change in zip(changes, changes[1:]):
        if change.victim - previous.victim < SETTLED_FROM + 1:
            raise StepError(f"input changes at {previous.time * 1e9:.3f} and "
                            f"{change.time * 1e9:.3f} ns are too close to settle")
    table, high = references(held, changes)

    figures = {}
    worst = {"carry": 0.0, "carry2": 0.0, "feedthrough": 0.0, "aperture": 0.0,
             "settle": 0.0, "kick": 0.0, "residue": 0.0}
    invalid = {path: 0 for path in PATHS}
    ends = [change.victim for change in changes[1:]] + [len(held)]
    margin = math.inf

    for change, end in zip(changes, ends):
        victim, first = change.victim, change.victim + 1
        holder = held.labels[victim].lower()
        taker = held.labels[first].lower()

        feedthrough = error_pct(held, table, victim, high[victim])
        carry = error_pct(held, table, first, high[first])
        name = "aperture" if change.position == "after" else "feedthrough"
        key = f"{holder}_{change.position}" if name == "feedthrough" else holder
        figures[f"{name}_{key}_pct"] = feedthrough
        figures[f"carry_{taker}_{change.position}_pct"] = carry
        worst[name] = max(worst[name], abs(feedthrough))
        worst["carry"] = max(worst["carry"], abs(carry))
        if first + 1 < end:
            second = held.labels[first + 1].lower()
            carry2 = error_pct(held, table, first + 1, high[first + 1])
            figures[f"carry2_{second}_{change.position}_pct"] = carry2
            worst["carry2"] = max(worst["carry2"], abs(carry2))

        settle = settle_time(record, held, first, vdd) * 1e9
        figures[f"settle_{taker}_{change.position}_ns"] = settle
        worst["settle"] = max(worst["settle"], settle)

        stop = held.times[min(first + 2, len(held) - 1)]
        kick = pin_departure(record, change.start, stop) * 1e3
        residue = max(pin_residue(record, held.times[index])
                      for index in (first, first + 1) if index < len(held)) * 1e6
        figures[f"kick_{taker}_{change.position}_mv"] = kick
        figures[f"residue_{taker}_{change.position}_uv"] = residue
        worst["kick"] = max(worst["kick"], kick)
        worst["residue"] = max(worst["residue"], residue)

        invalid[taker] = max(invalid[taker], invalid_samples(held, table, high, change, end))
        if change.position == "after":
            margin = min(margin, change.start - tg_open_time(record, held, victim, vdd))

    # every path at every position
    for path in PATHS:
        for position in POSITIONS:
            wanted = [f"carry_{path}_{position}_pct",
                      f"aperture_{path}_pct" if position == "after"
                      else f"feedthrough_{path}_{position}_pct"]
            missing = [name for name in wanted if name not in figures]
            if missing:
                raise StepError(f"no change gives {', '.join(missing)}")
    if margin < 0:
        raise StepError(f"an input change after the sampling edge starts "
                        f"{-margin * 1e12:.0f} ps before the holding path's TGs are open")

    # steady periods
    quiet = [index for index in range(1, len(held) - 1)
             if not any(change.victim in (index - 1, index) for change in changes)]
    if not quiet:
        raise StepError("record has no period without an input change")
    steady_kick = max(pin_departure(record, held.times[index], held.times[index + 1])
                      for index in quiet) * 1e3
    steady_residue = max(pin_residue(record, held.times[index]) for index in quiet) * 1e6

    spread = 0.0
    for path in PATHS:
        size = step_size(table, path)
        for is_high in (False, True):
            mean, values = table[path, is_high]
            spread = max(spread, 100.0 * float(np.max(np.abs(values - mean))) / size)
    if spread > SPREAD_LIMIT:
        raise StepError(f"settled samples spread {spread:.4f} % of the step about their "
                        f"mean, more than {SPREAD_LIMIT} %, so the record cannot resolve "
                        f"half an LSB")

    figures.update({
        "carry_pct":          worst["carry"],
        "carry2_pct":         worst["carry2"],
        "feedthrough_pct":    worst["feedthrough"],
        "aperture_pct":       worst["aperture"],
        "settle_ns":          worst["settle"],
        "kick_mv":            worst["kick"],
        "residue_uv":         worst["residue"],
        "kick_steady_mv":     steady_kick,
        "residue_steady_uv":  steady_residue,
        "aperture_margin_ns": margin * 1e9,
        "invalid_samples_a":  invalid["a"],
        "invalid_samples_b":  invalid["b"],
        "invalid_samples":    max(invalid.values()),
        "step_a_v":           step_size(table, "a"),
        "step_b_v":           step_size(table, "b"),
        "reference_spread_pct": spread,
    })
    return figures


# =============================================================================
# Command line
# =============================================================================

def build_parser():
    parser = Parser(prog="python3 -m holdwell.step",
                    description="Carry and hold feedthrough of a holdwell-pair step record.")
    parser.add_argument("--record", type=Path,
                        help=f"record file (default: $SIGNOFF_DIR/{RECORD_NAME})")
    parser.add_argument("--vdd", type=float, help="logic high (V), default: $SIGNOFF_VDD")
    return parser


def main(argv=None):
    try:
        args = build_parser().parse_args(argv)
        path = args.record
        if path is None:
            directory = os.environ.get("SIGNOFF_DIR")
            if not directory:
                raise UsageError("no --record given and SIGNOFF_DIR is not set")
            path = Path(directory) / RECORD_NAME
        vdd = args.vdd
        if vdd is None:
            if not os.environ.get("SIGNOFF_VDD"):
                raise UsageError("no --vdd given and SIGNOFF_VDD is not set")
            vdd = float(os.environ["SIGNOFF_VDD"])
        figures = measure(read_record(path, STEP_COLUMNS), vdd)
        bad = [name for name, value in figures.items() if not math.isfinite(value)]
        if bad:
            raise StepError(f"figures are not finite: {', '.join(bad)}")
    except (ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2 if isinstance(error, UsageError) else 1

    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
