# -----------------------------------------------------------------------------
# spread.py    Mismatch spreads of the model from shifted devices
# -----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from holdwell import model, tone
from holdwell.model import ModelError
from holdwell.sampling import (CLOCK, PATH, SamplingError, crossings,
                               logic_threshold, reset_release, rising_edges)
from holdwell.spectrum import analyse

# ---- kit mismatch, sg13_hv devices and cap_cmim ------------------------------------------
# Threshold sigma is A / sqrt(W L) with W L in um2; length sigma is absolute.
# A length error moves a switch's channel charge by dL / L, which is counted as
# the threshold shift that moves it as far, Vov dL / L, and a gate's delay by
# the shift Vov dL / (2 L) of square-law current.
VT_AREA   = {"nmos": 7.0e-3, "pmos": 4.5e-3}    # V um
LENGTH    = 3e-9                                # m
CAP_AREA  = 0.01                                # relative, um
VT_NOMINAL = 0.7                                # V, hv devices with some body effect
CHANNEL   = 0.8                                 # V, top plates and input in track
CH_UNITS  = 4
CH_SIDE   = 12.86                               # um

RESET_SAMPLES = 2
END_READING   = 0.99
SLOT_PERIODS  = 2


@dataclass(frozen=True)
class Kind:
    """Matched devices of one path's positive side, found in the netlist.
    Nets are named as in path A; path B's have _b for _a and the B plates."""
    name:     str
    model:    str             # nmos or pmos
    gate:     str             # gate net
    terminals: tuple          # drain and source nets, either order
    width:    float           # um
    length:   float           # um
    count:    int             # instances per side
    level:    float           # V, channel potential when the charge leaves
    sides:    int = 2         # 2: one set a side; 1: one set a path
    path:     str = "A"       # the path whose devices are shifted

    def net(self, name):
        if self.path == "A":
            return name
        if name == "topap":
            return "topbp"
        if name.startswith("xpatha_"):
            return "xpathb_" + name[len("xpatha_"):]
        if name.endswith("_a"):
            return name[:-2] + "_b"
        return name

    @property
    def gate_net(self):
        return self.net(self.gate)

    @property
    def terminal_nets(self):
        return tuple(self.net(name) for name in self.terminals)

    def sigma(self, vdd):
        threshold = VT_AREA[self.model] / math.sqrt(self.width * self.length)
        if self.model == "nmos":
            overdrive = vdd - self.level - VT_NOMINAL
        else:
            overdrive = self.level - VT_NOMINAL
        overdrive = max(overdrive, 0.05)
        charge = overdrive * LENGTH / (self.length * 1e-6)
        return math.hypot(threshold, charge)


KINDS = (
    Kind("tg_n",    "nmos", "tg_a",   ("inp", "topap"),          8.0, 0.45, 12, CHANNEL),
    Kind("tg_p",    "pmos", "tgb_a",  ("inp", "topap"),          8.0, 0.40, 5,  CHANNEL),
    Kind("dummy_n", "nmos", "tgb_a",  ("topap", "topap"),        8.0, 0.45, 6,  CHANNEL),
    Kind("dummy_p", "pmos", "tg_a",   ("topap", "topap"),        4.0, 0.40, 5,  CHANNEL),
    Kind("m7_n",    "nmos", "aux_a",  ("topap", "xpatha_auxp"),  4.0, 0.45, 2,  CHANNEL),
    Kind("m7_p",    "pmos", "auxb_a", ("topap", "xpatha_auxp"),  4.0, 0.40, 2,  CHANNEL),
    Kind("m0",      "nmos", "cut_a",  ("xpatha_botp", "xpatha_botn"), 5.0, 0.45, 4, 0.0, sides=1),
    Kind("mux",     "nmos", "mux_a",  ("topap", "gp"),           5.0, 0.45, 2,  CHANNEL),
)
# Three kinds are shifted on path B, each in the same slot as one on path A:
# path B samples one period after path A, so such a slot reads one kind on
# each path. The two paths are drawn alike, so a kind's effect on B stands for
# its effect on A. The mux switch stays on path A in the last slot: its gate
# steps couple into the buffer gates, which the other path drives while they
# happen, so path B's readings of that slot and the one before it are not used.
# Seven slots in place of ten. Each slot is (kind on A, kind on B or None).
SLOTS = ("nominal",
         ("tg_n", "m7_n"), ("tg_p", "m7_p"), ("dummy_n", "m0"),
         ("dummy_p", None), ("mux", None),
         "nominal")
ON_PATH_B = tuple(slot[1] for slot in SLOTS if slot != "nominal" and slot[1])
KINDS = tuple(replace(kind, path="B") if kind.name in ON_PATH_B else kind for kind in KINDS)
_placed = [name for slot in SLOTS if slot != "nominal" for name in slot if name]
if sorted(_placed) != sorted(kind.name for kind in KINDS):
    raise ValueError("spread: every kind needs exactly one slot")


def slot_of(kind):
    return next(index for index, slot in enumerate(SLOTS) if kind.name in slot)

# Sampling edge of path A: each stage's input, its active device for the falling
# cut edge, and that device's size (um).
EDGE_STAGES = (
    ("xdut.xclkgen.sample_n_a",          "pmos", 4.0, 0.40),    # xcutoff pull-up
    ("xdut.xclkgen.xphases_a.cutoff",    "nmos", 2.0, 0.45),    # xcut1 pull-down
    ("xdut.xclkgen.xphases_a.cut1",      "pmos", 8.0, 0.40),    # xcut2 pull-up
    ("xdut.xclkgen.xphases_a.cut2",      "nmos", 8.0, 0.45),    # xcut3 pull-down, two fingers
)


# -----------------------------------------------------------------------------
# Netlist with shift sources
# -----------------------------------------------------------------------------

DEVICE = re.compile(r"^(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_hv_(nmos|pmos)\b(.*)$",
                    re.IGNORECASE)


def shifted_netlist(text, kinds=KINDS):
    """Each kind's gates behind a source of its own, set by .param shift_NAME
    and the slot times on_NAME and off_NAME."""
    lines = text.splitlines()
    found = {kind.name: 0 for kind in kinds}
    sources = {}
    out = []
    subckt = None
    for line in lines:
        header = re.match(r"^\.subckt\s+(\S+)", line, re.IGNORECASE)
        if header:
            subckt = header.group(1)
        match = DEVICE.match(line)
        if match and subckt in ("holdwell_core", "holdwell_mux"):
            name, drain, gate, source, bulk, flavour, rest = match.groups()
            for kind in kinds:
                if (flavour.lower() == kind.model and gate == kind.gate_net
                        and sorted((drain, source)) == sorted(kind.terminal_nets)):
                    gate = f"{kind.gate_net}_{kind.name}"
                    found[kind.name] += 1
                    sources.setdefault(subckt, []).append(kind)
                    line = f"{name} {drain} {gate} {source} {bulk} sg13_hv_{flavour}{rest}"
                    break
        if re.match(r"^\.ends\b", line, re.IGNORECASE) and subckt in sources:
            for kind in dict.fromkeys(sources[subckt]):
                out.append(f"vshift_{kind.name} {kind.gate_net}_{kind.name} {kind.gate_net} "
                           f"pwl(0 0 {{on_{kind.name}}} 0 {{on_{kind.name}+1n}} {{shift_{kind.name}}} "
                           f"{{off_{kind.name}}} {{shift_{kind.name}}} {{off_{kind.name}+1n}} 0)")
            subckt = None
        out.append(line)
    wrong = {name: count for name, count in found.items()
             if count != next(kind.count for kind in kinds if kind.name == name)}
    if wrong:
        listing = ", ".join(f"{name} {count}" for name, count in wrong.items())
        raise ModelError(f"spread: instance counts in the netlist differ from the plan ({listing})")
    return "\n".join(out) + "\n"


# -----------------------------------------------------------------------------
# Timing and input of the spread deck
# -----------------------------------------------------------------------------

SOURCE = re.compile(r"^\s*(vsigp|vsign)\s+\S+\s+0\s+dc\s+(\S+)\s*$", re.IGNORECASE)


@dataclass(frozen=True)
class Bench:
    """Clock, reset and input of the spread deck."""
    period:  float      # s
    delay:   float      # s, first clock edge
    release: float      # s, reset released
    common:  float      # V, input common mode of both sides


def read_bench(root=None, deck=None):
    """Bench values from the spread deck and the files it includes, leaving
    out the cell files, which signoff replaces."""
    root = tone.ROOT if root is None else Path(root)
    deck = tone.SPREAD if deck is None else deck
    decks, pending = [], [deck]
    while pending:
        name = pending.pop(0)
        decks.append(name)
        for line in (root / name).read_text().splitlines():
            match = tone.INCLUDE.match(line)
            if match and match.group(1) != tone.BLOCKS:
                pending.append(match.group(1))
    values = tone.deck_parameters(*decks, root=root)
    missing = [name for name in ("period", "delay", "release") if name not in values]
    if missing:
        raise ModelError(f"{deck}: no numeric .param {', '.join(missing)}")

    levels = {}
    for name in decks:
        for line in (root / name).read_text().splitlines():
            match = SOURCE.match(line)
            if match:
                levels[match.group(1).lower()] = _level(match.group(2), values, name)
    if set(levels) != {"vsigp", "vsign"}:
        raise ModelError(f"{deck}: no dc sources vsigp and vsign on the input")
    if levels["vsigp"] != levels["vsign"]:
        raise ModelError(f"{deck}: input is not zero (vsigp {levels['vsigp']} V, "
                         f"vsign {levels['vsign']} V)")
    return Bench(period=values["period"], delay=values["delay"],
                 release=values["release"], common=levels["vsigp"])


def _level(text, values, deck):
    name = text.strip("{}")
    if text.startswith("{") and name in values:
        return values[name]
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{deck}: input level {text!r} is not a number") from None


def slot_windows(bench, kinds=KINDS):
    """Sampling edge and shift window of each kind. Each kind is shifted
    around its path's sample of its slot, from the middle of the track
    before it to the middle of the next one. Path B's sample comes one
    period after path A's."""
    period = bench.period
    first = math.ceil((bench.release - bench.delay) / period) + RESET_SAMPLES
    windows = {}
    for kind in kinds:
        edge = bench.delay + (first + SLOT_PERIODS * slot_of(kind) + (kind.path == "B")) * period
        windows[kind.name] = (edge, edge - period / 2, edge + 1.5 * period)
    stop = bench.delay + (first + SLOT_PERIODS * len(SLOTS) + 1) * period
    return windows, stop


def slot_parameters(vdd, bench, kinds=KINDS):
    windows, stop = slot_windows(bench, kinds)
    lines = []
    for kind in kinds:
        _, on, off = windows[kind.name]
        lines.append(f".param shift_{kind.name} = {kind.sigma(vdd):.6g}")
        lines.append(f".param on_{kind.name} = {on:.6g}")
        lines.append(f".param off_{kind.name} = {off:.6g}")
    lines.append(f".param stop = {stop:.6g}")
    return "\n".join(lines) + "\n"


def check_windows(starts, period, bench, kinds=KINDS):
    """Every shifted reading must fall inside its kind's window, from the
    sampling edge to the end reading, and no nominal sampling edge inside any."""
    windows, _ = slot_windows(bench, kinds)
    for kind in kinds:
        sampled = starts[slot_of(kind)] + (kind.path == "B") * period
        reading = sampled + END_READING * period
        _, on, off = windows[kind.name]
        if not on < sampled < reading < off:
            raise SamplingError(
                f"spread record: {kind.name} is read from {sampled * 1e9:.3f} to "
                f"{reading * 1e9:.3f} ns, outside its shift from {on * 1e9:.3f} to "
                f"{off * 1e9:.3f} ns (deck timing and record disagree)")
    for index, slot in enumerate(SLOTS):
        if slot != "nominal":
            continue
        for lag in (0, 1):
            sampled = starts[index] + lag * period
            for name, (_, on, off) in windows.items():
                if on < sampled < off:
                    raise SamplingError(
                        f"spread record: nominal slot {index} is read from "
                        f"{sampled * 1e9:.3f} ns, inside the shift of {name} "
                        f"(deck timing and record disagree)")


# -----------------------------------------------------------------------------
# Effects of the shifts
# -----------------------------------------------------------------------------

OUTPUTS   = ("v(voutp)", "v(voutn)")
TOPS      = ("v(xdut.topap)", "v(xdut.topan)")
CUT       = "v(xdut.cut_a)"
CUT_LEVEL = 0.7
SPREAD_COLUMNS = (CLOCK, "v(rst_n)", PATH, *OUTPUTS, *TOPS, CUT,
                  *(f"v({stage})" for stage, *_ in EDGE_STAGES))


@dataclass(frozen=True)
class Spreads:
    """One-sigma spreads of each path, summed in quadrature over the kinds."""
    offset:        float            # V, per path
    delay:         float            # s, per path
    gain:          float            # relative, per path
    offsets:       dict             # V, each kind's share of the offset sigma
    delays:        dict             # s, each stage's share of the delay sigma
    resolution:    float            # V, change between the two nominal slots, larger path


def slot_readings(record, vdd):
    """Held output of path A at the end of each slot's first period and of
    path B at the end of its second, and the top plates' common mode."""
    time = record.time
    threshold = logic_threshold(record, vdd)
    release = reset_release(record, threshold)
    edges = rising_edges(time, record[CLOCK], threshold)
    edges = edges[edges > release][RESET_SAMPLES:]
    need = SLOT_PERIODS * len(SLOTS) + 1
    if len(edges) < need:
        raise SamplingError(f"spread record has {len(edges)} edges, {need} needed")
    period = float(np.median(np.diff(edges)))
    starts = edges[0:SLOT_PERIODS * len(SLOTS):SLOT_PERIODS]
    readings, ends = {}, {}
    for path, lag in (("A", 0), ("B", 1)):
        ends[path] = starts + (lag + END_READING) * period
        names = np.where(np.interp(ends[path], time, record[PATH]) >= threshold, "B", "A")
        if np.any(names != path):
            raise SamplingError(f"spread record: a slot's reading {lag + 1} is not path {path}")
        readings[path] = (np.interp(ends[path], time, record[OUTPUTS[0]])
                          - np.interp(ends[path], time, record[OUTPUTS[1]]))
    common = 0.5 * (np.interp(ends["A"], time, record[TOPS[0]])
                    + np.interp(ends["A"], time, record[TOPS[1]]))
    return readings, float(np.mean(common)), starts, period


def edge_slopes(record, starts, vdd):
    """Slope of each sampling-edge stage's input where it crosses mid-supply,
    at the first nominal slot."""
    time = record.time
    slopes = []
    for stage, *_ in EDGE_STAGES:
        wave = record[f"v({stage})"]
        times = np.concatenate([crossings(time, wave, vdd / 2, rising=True),
                                crossings(time, wave, vdd / 2, rising=False)])
        near = times[np.abs(times - starts[0]) < 1e-9]
        if len(near) == 0:
            raise SamplingError(f"spread record: {stage} does not switch at the sampling edge")
        when = near[np.argmin(np.abs(near - starts[0]))]
        slope = np.gradient(wave, time)
        slopes.append(abs(float(np.interp(when, time, slope))))
    cut = record[CUT]
    falls = crossings(time, cut, CUT_LEVEL, rising=False)
    falls = falls[np.abs(falls - starts[0]) < 1e-9]
    if len(falls) == 0:
        raise SamplingError("spread record: cut_a does not fall at the sampling edge")
    cut_slope = abs(float(np.interp(falls[0], time, np.gradient(cut, time))))
    return slopes, cut_slope


def spreads(record, vdd, bench, parameters):
    """Spreads at the hold node, where the model adds them, from the held
    output of the spread record."""
    readings, top_common, starts, period = slot_readings(record, vdd)
    check_windows(starts, period, bench)
    nominal = [index for index, slot in enumerate(SLOTS) if slot == "nominal"]
    reference = {path: float(np.mean(values[nominal])) for path, values in readings.items()}

    # A hold-node shift reaches the output through the mux sharing and the
    # buffer, so each reading is divided by both before the sum.
    offsets = {}
    for kind in KINDS:
        effect = readings[kind.path][slot_of(kind)] - reference[kind.path]
        through = parameters.buffer.gain * (1.0 - parameters.path(kind.path).k)
        offsets[kind.name] = abs(effect) / through * math.sqrt(kind.sides / kind.count)

    # Ch units: the common-mode pedestal turns into an offset by the ratio of the sides
    unit = CAP_AREA / CH_SIDE
    ratio = unit * math.sqrt(2.0 / CH_UNITS)
    offsets["ch"] = abs(top_common - bench.common) * ratio

    # sampling edge: each stage's input-referred shift over its input slope
    slopes, cut_slope = edge_slopes(record, starts, vdd)
    delays = {}
    for (stage, flavour, width, length), slope in zip(EDGE_STAGES, slopes):
        threshold = VT_AREA[flavour] / math.sqrt(width * length)
        current = (vdd - VT_NOMINAL) * LENGTH / (2.0 * length * 1e-6)
        delays[stage.rsplit(".", 1)[-1]] = math.hypot(threshold, current) / slope
    m0 = next(kind for kind in KINDS if kind.name == "m0")
    delays["m0"] = m0.sigma(vdd) / math.sqrt(m0.count) / cut_slope

    # gain: the sharing coefficient follows the top-plate load of each path
    gain = parameters.a.k * ratio

    return Spreads(
        offset     = math.sqrt(sum(value**2 for value in offsets.values())),
        delay      = math.sqrt(sum(value**2 for value in delays.values())),
        gain       = gain,
        offsets    = offsets,
        delays     = delays,
        resolution = max(abs(values[nominal[-1]] - values[nominal[0]])
                         for values in readings.values()),
    )


# -----------------------------------------------------------------------------
# Seeds of the model
# -----------------------------------------------------------------------------

def seeds(parameters, tone, spread, count, samples, cycles, seed):
    """SNDR and image of count mismatch draws of the model."""
    generator = np.random.default_rng(seed)
    sndr, image, offset = [], [], []
    for number in range(count):
        draws = generator.normal(size=(2, 3))
        paths = []
        for path, (z_offset, z_delay, z_gain) in zip((parameters.a, parameters.b), draws):
            paths.append(replace(path,
                                 offset=path.offset + spread.offset * z_offset,
                                 delay=path.delay + spread.delay * z_delay,
                                 gain=path.gain * (1.0 + spread.gain * z_gain)))
        drawn = replace(parameters, a=paths[0], b=paths[1])
        output = model.run(drawn, tone, samples, seed=seed + number + 1)
        spectrum = analyse(output, cycles)
        sndr.append(spectrum.sndr_db)
        image.append(10 ** (spectrum.image_dbc / 20))
        offset.append(model.dc_output(drawn, "A") - model.dc_output(drawn, "B"))
    image = np.array(image)
    return {
        "sndr_worst_db":    float(np.min(sndr)),
        "image_3sigma_dbc": 20 * math.log10(float(np.mean(image) + 3 * np.std(image))),
        "offset_mean_mv":   1e3 * float(np.mean(offset)),
        "offset_sigma_mv":  1e3 * float(np.std(offset)),
    }
