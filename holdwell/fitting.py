# -----------------------------------------------------------------------------
# fitting.py    Model parameters from the block benches
# -----------------------------------------------------------------------------

import re
from dataclasses import dataclass, replace

import numpy as np

from holdwell import model
from holdwell.model import Buffer, ModelError, Parameters, SamplingPath, Tracking
from holdwell.sampling import (CLOCK, PATH, SamplingError, crossings, held_samples,
                               logic_threshold, reset_release, rising_edges)

RESET_SAMPLES = 2
END_READING   = 0.99      # of the hold, as the row benches read it
CLOSING_LEVEL = 0.1       # of vdd, mux gate rising: the switch starts to conduct
CUT_LEVEL     = 0.7       # V, falling cut gate: M0 stops conducting near its threshold
SETTLED       = 1e-4      # V, input change that still counts as a DC level
TRACK_BEFORE  = 6e-9      # s, input steady this long before a clean sample
EQUALISED     = 1e-3      # of the level span, gate spread below which the gates were reset
RAMP_BEFORE   = 2e-9      # s, triangle slope held this long before a ramp sample's edge
RAMP_AFTER    = 1.5e-9    # s, and this long after it, past the TGs opening
RAMP_SAMPLES  = 34        # held samples of the ramp bench after the reset samples

INPUTS   = ("v(vinp)", "v(vinn)")
OUTPUTS  = ("v(voutp)", "v(voutn)")
GATES    = ("v(xdut.gp)", "v(xdut.gn)")
TOPS     = {"A": ("v(xdut.topap)", "v(xdut.topan)"),
            "B": ("v(xdut.topbp)", "v(xdut.topbn)")}
MUXES    = {"A": "v(xdut.mux_a)", "B": "v(xdut.mux_b)"}
CUTS     = {"A": "v(xdut.cut_a)", "B": "v(xdut.cut_b)"}
STAIRCASE_COLUMNS = (CLOCK, "v(rst_n)", PATH, *INPUTS, *OUTPUTS, *GATES,
                     *TOPS["A"], *TOPS["B"], *MUXES.values(), *CUTS.values())


@dataclass(frozen=True)
class Staircase:
    """One row per held sample of the staircase record."""
    names:         np.ndarray   # path of each sample
    level:         np.ndarray   # V, differential input at the edge
    clean:         np.ndarray   # input steady from tracking to the end of the hold
    top_before:    np.ndarray   # V, top plates as the mux closes
    gate_before:   np.ndarray   # V, buffer gates as the mux closes
    gate_end:      np.ndarray   # V, buffer gates at the end reading
    output_end:    np.ndarray   # V, output at the end reading
    delay:         np.ndarray   # s, cut edge after the clock edge


def _difference(record, pair, times):
    return (np.interp(times, record.time, record[pair[0]])
            - np.interp(times, record.time, record[pair[1]]))


def staircase_samples(record, vdd=None):
    time = record.time
    threshold = logic_threshold(record, vdd)
    high = 2.0 * threshold
    release = reset_release(record, threshold)
    edges = rising_edges(time, record[CLOCK], threshold)
    edges = edges[edges > release]
    # each kept sample needs the next edge, which ends its hold
    if len(edges) < RESET_SAMPLES + 3:
        raise SamplingError(f"{len(edges)} clock edges after reset, too few for a staircase")
    period = float(np.median(np.diff(edges)))
    ends = edges[1:] - (1.0 - END_READING) * period
    starts = edges[:-1]
    starts, ends = starts[RESET_SAMPLES:], ends[RESET_SAMPLES:]
    ends = ends[ends < time[-1]]
    starts = starts[:len(ends)]

    names = np.where(np.interp(ends, time, record[PATH]) >= threshold, "B", "A")
    if np.any(names[1:] == names[:-1]):
        raise SamplingError("paths do not alternate in the staircase record")

    level = _difference(record, INPUTS, starts)
    before = _difference(record, INPUTS, starts - TRACK_BEFORE)
    after = _difference(record, INPUTS, ends)
    clean = (np.abs(before - level) < SETTLED) & (np.abs(after - level) < SETTLED)

    closings = np.empty(len(starts))
    delays = np.empty(len(starts))
    for n, (start, end) in enumerate(zip(starts, ends)):
        name = names[n]
        rises = crossings(time, record[MUXES[name]], CLOSING_LEVEL * high, rising=True)
        rises = rises[(rises > start) & (rises < end)]
        falls = crossings(time, record[CUTS[name]], CUT_LEVEL, rising=False)
        falls = falls[np.abs(falls - start) < 0.5 * period]
        if len(rises) != 1 or len(falls) != 1:
            raise SamplingError(
                f"sample at {start * 1e9:.3f} ns: {len(rises)} mux closings and "
                f"{len(falls)} cut edges of path {name}, one of each expected")
        closings[n] = rises[0]
        delays[n] = falls[0] - start

    top_before = np.array([_difference(record, TOPS[name], np.array([when]))[0]
                           for name, when in zip(names, closings)])
    return Staircase(
        names       = names,
        level       = level,
        clean       = clean,
        top_before  = top_before,
        gate_before = _difference(record, GATES, closings),
        gate_end    = _difference(record, GATES, ends),
        output_end  = _difference(record, OUTPUTS, ends),
        delay       = delays,
    )


# -----------------------------------------------------------------------------
# Fits
# -----------------------------------------------------------------------------

def _cubic(x, y, what):
    if len(x) < 5 or len(np.unique(np.round(x, 3))) < 5:
        raise ModelError(f"{what}: {len(x)} points, at least 5 distinct levels are needed")
    third, second, gain, offset = np.polyfit(x, y, 3)
    residual = y - np.polyval([third, second, gain, offset], x)
    return (offset, gain, second, third), float(np.max(np.abs(residual)))


def fit_paths(stairs):
    """Per path: the gates' drift while they float, then the held value and the
    sharing coefficient from gate_end = (1 - k) H(level) + k gate_before, or
    from the top plates where the gates are equalised before each closing."""
    paths, report = {}, {}
    for name in ("A", "B"):
        mine = stairs.names == name

        # gates float from the end of one hold to the next closing
        follows = np.flatnonzero(mine)
        follows = follows[follows > 0]
        previous = stairs.gate_end[follows - 1]
        change = stairs.gate_before[follows] - previous
        kick_gain, kick = np.polyfit(previous, change, 1)

        # held value and sharing, on holds that no step disturbed
        chosen = mine & stairs.clean
        level = stairs.level[chosen]
        if len(level) < 6 or len(np.unique(np.round(level, 3))) < 5:
            raise ModelError(f"path {name}: {len(level)} undisturbed samples, "
                             f"at least 6 on 5 levels are needed")
        before, end = stairs.gate_before[chosen], stairs.gate_end[chosen]
        powers = np.column_stack([np.ones_like(level), level, level**2, level**3])
        if np.ptp(before) > EQUALISED * np.ptp(level):
            basis = np.column_stack([powers, before])
            solution, *_ = np.linalg.lstsq(basis, end, rcond=None)
            k = float(solution[4])
            residual = end - basis @ solution
        else:
            # Equalised gates meet every sample at one level, so k is taken
            # from the top plates, which the mux pulls towards the gates. The
            # memory left, from the previous held value, goes into the gates'
            # level before the closing.
            top = stairs.top_before[chosen]
            lost = top - before
            k = float(np.dot(lost, top - end) / np.dot(lost, lost))
            index = np.flatnonzero(chosen)
            later = index > 0
            previous = stairs.gate_end[index[later] - 1]
            basis = np.column_stack([powers[later], previous])
            solution, *_ = np.linalg.lstsq(basis, (end - k * before)[later], rcond=None)
            residual = (end - k * before)[later] - basis @ solution
            if k > 0.0:
                kick, kick_gain = 0.0, solution[4] / k - 1.0
        if not 0.0 <= k < 1.0:
            raise ModelError(f"path {name}: sharing coefficient {k:.4f} outside 0 to 1")
        offset, gain, second, third = solution[:4] / (1.0 - k)

        paths[name] = SamplingPath(gain=gain, offset=offset, second=second, third=third,
                                   delay=float(np.mean(stairs.delay[mine])), k=k,
                                   kick=float(kick), kick_gain=float(kick_gain))
        report[name] = float(np.max(np.abs(residual)))
    return paths, report


def fit_buffer(stairs):
    (offset, gain, second, third), residual = _cubic(
        stairs.gate_end, stairs.output_end, "buffer")
    return Buffer(offset=offset, gain=gain, second=second, third=third), residual


# -----------------------------------------------------------------------------
# Tracking and noise from bench logs
# -----------------------------------------------------------------------------

TABLE_LINE = re.compile(r"^(load|resistance)\s+(\S+)\s+(\S+)\s*$")
NOISE_LINE = re.compile(r"^speed (\d): hold \S+ V rms, track top plates \S+ V rms, "
                        r"held (\S+) uV rms$")


def _number(text, where):
    try:
        return float(text)
    except ValueError:
        raise ModelError(f"{where}: not a number ({text!r})") from None


def fit_tracking(log, source_resistance):
    """tau(v) = (Rsource + Ron(v)) Cload(v) of one side at each level."""
    tables = {"load": {}, "resistance": {}}
    for number, line in enumerate(log.splitlines(), start=1):
        match = TABLE_LINE.match(line.strip())
        if match:
            kind, level, value = match.groups()
            tables[kind][round(_number(level, f"line {number}"), 6)] = \
                _number(value, f"line {number}")
    levels = sorted(tables["load"])
    if len(levels) < 5 or sorted(tables["resistance"]) != levels:
        raise ModelError(
            f"tracking: {len(tables['load'])} load and {len(tables['resistance'])} "
            f"resistance lines, the same 5 or more levels are needed")
    load = np.array([tables["load"][level] for level in levels])
    resistance = np.array([tables["resistance"][level] for level in levels])
    if np.any(load <= 0) or np.any(resistance <= 0):
        raise ModelError("tracking: a load or resistance is not positive")
    tau = (source_resistance + resistance) * load
    return Tracking(tuple(levels), tuple(tau)), load, resistance


def fit_noise(log, speed=1):
    for line in log.splitlines():
        match = NOISE_LINE.match(line.strip())
        if match and int(match.group(1)) == speed:
            return _number(match.group(2), "noise") * 1e-6
    raise ModelError(f"noise: no held noise line for speed {speed} in the noise log")


# -----------------------------------------------------------------------------
# Sampling instant against level, from the triangle
# -----------------------------------------------------------------------------

APERTURE_TERMS = ("aperture0", "aperture1", "aperture2")


def _slope_fit(level, slope, first, values):
    """values = c0 + c1 x + c2 x^2 + c3 x^3, c of each path, plus
    slope (e0 + e1 x + e2 x^2) shared by the paths; first marks path A."""
    powers = np.column_stack([level**n for n in range(4)])
    basis = np.column_stack([powers * first[:, None], powers * ~first[:, None],
                             slope, slope * level, slope * level**2])
    solution, *_ = np.linalg.lstsq(basis, values, rcond=None)
    return solution, float(np.max(np.abs(values - basis @ solution)))


def fit_aperture(record, parameters, triangle, vdd=None, samples=RAMP_SAMPLES):
    """The paths' sampling instant beyond the model's delay and tracking, as
    aperture0 + aperture1 x + aperture2 x^2. A held sample on a ramp of slope
    s reads the level at its instant, so the slope terms of a fit on both
    slopes, over the gain, give the instant against level. The same fit on
    the model's own samples of the triangle, without the terms, takes out
    what its delay and tracking already give. The paths are drawn alike and
    their skew is the cut edges' (delay), so the terms are fitted on the
    samples of both paths together, each path with its own held polynomial:
    a constant apart between the paths would only follow the order in which
    they meet the triangle's phases."""
    held = held_samples(record, samples + RESET_SAMPLES, vdd).drop(RESET_SAMPLES)
    zero = dict.fromkeys(APERTURE_TERMS, 0.0)
    plain = with_aperture(parameters, {"A": zero, "B": zero})
    names = held.labels
    instants = model.sampling_instants(plain, held.times, names)
    level = triangle.differential(instants)
    slope = triangle.slope(instants)
    steady = triangle.steady(held.times, RAMP_BEFORE, RAMP_AFTER)
    modelled = model.run_at(plain, triangle, held.times, names)

    for name in ("A", "B"):
        chosen = steady & (names == name)
        rising = np.count_nonzero(chosen & (slope > 0))
        falling = np.count_nonzero(chosen & (slope < 0))
        if rising < 3 or falling < 3 or rising + falling < 9:
            raise ModelError(f"ramp: path {name} has {rising} rising and {falling} falling "
                             f"steady samples, at least 3 of each and 9 in all are needed")
    first = names[steady] == "A"
    measured, residual = _slope_fit(level[steady], slope[steady], first, held.end[steady])
    own, _ = _slope_fit(level[steady], slope[steady], first, modelled[steady])
    # the slope terms over the paths' mean local gain, from the lowest to the
    # highest level sampled
    grid = np.linspace(np.min(level[steady]), np.max(level[steady]), 41)
    gain = 0.5 * (np.polyval(np.polyder(measured[3::-1]), grid)
                  + np.polyval(np.polyder(measured[7:3:-1]), grid))
    if not np.all(gain > 0):
        raise ModelError("ramp: the paths have no positive gain on the triangle")
    late = np.polyval((measured[8:] - own[8:])[::-1], grid) / gain
    terms = dict(zip(APERTURE_TERMS, (float(value) for value in np.polyfit(grid, late, 2)[::-1])))
    return {"A": dict(terms), "B": dict(terms)}, residual


def with_aperture(parameters, terms):
    """The parameters with each path's sampling instant against level."""
    return replace(parameters, a=replace(parameters.a, **terms["A"]),
                   b=replace(parameters.b, **terms["B"]))


def parameters_from(stairs, tracking, noise, common, corner=""):
    paths, _ = fit_paths(stairs)
    buffer, _ = fit_buffer(stairs)
    return Parameters(a=paths["A"], b=paths["B"], buffer=buffer, tracking=tracking,
                      common=common, noise=noise, corner=corner)
