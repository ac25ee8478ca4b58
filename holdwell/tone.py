# -----------------------------------------------------------------------------
# tone.py    Tone and parameters read from the bench decks
# -----------------------------------------------------------------------------

import math
import re
from pathlib import Path

from holdwell import model

ROOT          = Path(__file__).resolve().parents[1]
RECORD        = "benches/sfdr80.sp"
FIXTURE       = "benches/fixture.inc"
BLOCKS        = "benches/blocks.inc"
SPREAD        = "benches/model_spread.sp"
SPREAD_LEVEL  = "benches/model_spread_level.sp"
RAMP          = "benches/model_ramp.sp"
RESET_SAMPLES = 2       # held samples after reset that carry the reset value

INCLUDE   = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=\s*([0-9.eE+-]+)([a-zA-Z]*)\s*$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
         "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    """A bench deck or simulation that failed or left no result."""


def deck_parameters(*decks, root=ROOT):
    values = {}
    for deck in decks:
        for line in (root / deck).read_text().splitlines():
            match = PARAMETER.match(line)
            if match:
                number, unit = match.group(2), match.group(3).lower()
                if unit not in SCALE:
                    raise BenchError(f"{deck}: unit {unit!r} of {match.group(1)} not known")
                values[match.group(1)] = float(number) * SCALE[unit]
    return values


def record_tone(root=ROOT):
    """The record's tone, with the first kept sampling edge."""
    values = deck_parameters(RECORD, FIXTURE, root=root)
    for name in ("period", "fin", "swing", "release", "delay", "edge"):
        if name not in values:
            raise BenchError(f"{RECORD}: no numeric .param {name}")
    period = values["period"]
    first_after_release = math.ceil((values["release"] - values["delay"]) / period)
    first = values["delay"] + 0.5 * values["edge"] + (first_after_release + RESET_SAMPLES) * period
    return model.Tone(frequency=values["fin"], amplitude=values["swing"] / 2.0,
                      rate=1.0 / period, first=first)


def ramp_triangle(root=ROOT):
    """The triangle of the ramp bench."""
    values = deck_parameters(RAMP, root=root)
    for name in ("swing", "ramp_start", "ramp_time", "ramp_top"):
        if name not in values:
            raise BenchError(f"{RAMP}: no numeric .param {name}")
    return model.Triangle(amplitude=values["swing"] / 2.0, start=values["ramp_start"],
                          ramp=values["ramp_time"], top=values["ramp_top"])
