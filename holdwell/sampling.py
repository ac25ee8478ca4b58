# -----------------------------------------------------------------------------
# sampling.py    Clock edges and held samples of a record
# -----------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from holdwell.record import TIME

CLOCK    = "v(clk)"
RESET    = "v(rst_n)"
PATH     = "v(path)"
POSITIVE = "v(voutp)"
NEGATIVE = "v(voutn)"
COLUMNS  = (CLOCK, RESET, PATH, POSITIVE, NEGATIVE)

END_READING  = 0.99     # of the hold, just ahead of the next edge
LATE_READING = 0.75     # of the hold, for the droop check
EDGE_SPREAD  = 0.05     # allowed deviation of an edge spacing from the median


class SamplingError(ValueError):
    """Edges or path labels that break the sampling scheme."""


@dataclass(frozen=True)
class HeldSamples:
    times:  np.ndarray      # sampling edges e_k (s)
    end:    np.ndarray      # differential output near the end of the hold (V)
    late:   np.ndarray      # differential output at three quarters of the hold (V)
    labels: np.ndarray      # "A" or "B", from v(path) at the end reading
    period: float           # median edge spacing (s)

    def __len__(self):
        return len(self.times)

    def drop(self, count):
        return HeldSamples(self.times[count:], self.end[count:],
                           self.late[count:], self.labels[count:], self.period)

    @property
    def rate(self):
        return 1.0 / self.period


def crossings(time, wave, threshold, rising=True):
    """Times where wave crosses threshold, linearly interpolated."""
    wave = np.asarray(wave, dtype=float)
    if rising:
        index = np.flatnonzero((wave[:-1] < threshold) & (wave[1:] >= threshold))
    else:
        index = np.flatnonzero((wave[:-1] >= threshold) & (wave[1:] < threshold))
    fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def rising_edges(time, wave, threshold):
    return crossings(time, wave, threshold, rising=True)


def logic_threshold(record, vdd=None):
    if vdd is not None:
        if not vdd > 0:
            raise SamplingError(f"vdd must be positive, got {vdd}")
        return 0.5 * vdd
    high = float(np.max(record[CLOCK]))
    if not high > 0:
        raise SamplingError(f"{CLOCK} never rises above 0 V")
    return 0.5 * high


def reset_release(record, threshold):
    time = record[TIME]
    releases = rising_edges(time, record[RESET], threshold)
    if len(releases) == 0:
        raise SamplingError(f"{RESET} never rises, reset is not released")
    release = releases[0]

    asserted = crossings(time, record[RESET], threshold, rising=False)
    asserted = asserted[asserted > release]
    if len(asserted):
        raise SamplingError(
            f"{RESET} falls again at {asserted[0] * 1e9:.3f} ns, "
            f"after the release at {release * 1e9:.3f} ns")
    return release


def held_samples(record, count, vdd=None):
    """The first count held samples after reset, checked for path order."""
    if count < 1:
        raise SamplingError(f"at least one held sample is needed, got {count}")
    time = record[TIME]
    threshold = logic_threshold(record, vdd)
    release = reset_release(record, threshold)

    # sampling edges
    edges = rising_edges(time, record[CLOCK], threshold)
    edges = edges[edges > release]
    if len(edges) < count + 1:
        raise SamplingError(
            f"record has {len(edges)} clock edges after reset, {count + 1} are "
            f"needed for {count} held samples (record too short)")
    edges = edges[:count + 1]

    spacing = np.diff(edges)
    period = float(np.median(spacing))
    irregular = np.flatnonzero(np.abs(spacing - period) > EDGE_SPREAD * period)
    if len(irregular):
        first = irregular[0]
        raise SamplingError(
            f"clock edge spacing {spacing[first] * 1e9:.3f} ns after "
            f"{edges[first] * 1e9:.3f} ns differs from the median "
            f"{period * 1e9:.3f} ns")

    # readings
    starts = edges[:-1]
    end_times = edges[1:] - (1.0 - END_READING) * period
    late_times = starts + LATE_READING * period
    differential = record[POSITIVE] - record[NEGATIVE]
    end = np.interp(end_times, time, differential)
    late = np.interp(late_times, time, differential)
    high = np.interp(end_times, time, record[PATH]) >= threshold
    labels = np.where(high, "B", "A")

    # path order
    if labels[0] != "A":
        raise SamplingError(
            f"first held sample after reset (edge at {starts[0] * 1e9:.3f} ns) "
            f"comes from path B, path A must take the first sampling edge")
    repeated = np.flatnonzero(labels[1:] == labels[:-1])
    if len(repeated):
        position = repeated[0] + 1
        raise SamplingError(
            f"paths do not alternate: held samples {position - 1} and "
            f"{position} (edge at {starts[position] * 1e9:.3f} ns) both come "
            f"from path {labels[position]}")

    return HeldSamples(starts, end, late, labels, period)
