# -----------------------------------------------------------------------------
# spectrum.py    FFT, spurs and sine fits of held samples
# -----------------------------------------------------------------------------

import math
from dataclasses import dataclass, field

import numpy as np

MIN_SAMPLES = 16
MIN_CYCLES  = 3
FLOOR_RATIO = 1e-30    # an empty bin reads -300 dBc instead of -inf
LEAKAGE_DBC = -70.0    # both bins next to the tone above this: not coherent


class SpectrumError(ValueError):
    """A record whose tone or sample count does not suit the analysis."""


# -----------------------------------------------------------------------------
# Plan and bins
# -----------------------------------------------------------------------------

def check_plan(samples, cycles):
    if samples < MIN_SAMPLES or samples & (samples - 1):
        raise SpectrumError(
            f"samples must be a power of two of at least {MIN_SAMPLES}, "
            f"got {samples}")
    if math.gcd(cycles, samples) != 1:
        raise SpectrumError(
            f"cycles must be odd, so that it is coprime with {samples} "
            f"samples, got {cycles}")
    if not MIN_CYCLES <= cycles < samples // 2:
        raise SpectrumError(
            f"cycles must lie from {MIN_CYCLES} to below {samples // 2}, "
            f"got {cycles}")


def fold(index, samples):
    """Bin of a tone at index bins after aliasing into 0 .. samples/2."""
    index %= samples
    return samples - index if index > samples // 2 else index


def spur_bins(samples, cycles):
    # With a power of two of at least 16 samples and odd cycles, the tone and
    # the four named spurs always land on five different bins, so no spur is
    # counted under two names. The image bin is found by its index, whichever
    # side of fs/4 it falls on.
    return {
        "tone":      cycles,
        "hd2":       fold(2 * cycles, samples),
        "hd3":       fold(3 * cycles, samples),
        "image":     samples // 2 - cycles,
        "half_rate": samples // 2,
    }


# -----------------------------------------------------------------------------
# Spectrum
# -----------------------------------------------------------------------------

def power_spectrum(values):
    """One-sided mean-square power per bin (V^2), rectangular window."""
    values = np.asarray(values, dtype=float)
    count = len(values)
    power = np.abs(np.fft.rfft(values) / count) ** 2
    power[1:(count + 1) // 2] *= 2.0
    return power


def check_tone(power, cycles):
    """Reject a spectrum whose tone is not coherent at bin cycles."""
    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    largest = int(np.argmax(others))
    if others[largest] >= power[cycles]:
        raise SpectrumError(
            f"largest bin is {largest}, not the tone bin {cycles} "
            f"(wrong cycles, or no tone in the record)")

    # A tone off its bin leaks into both neighbours, while a harmonic can sit
    # next to the tone on one side only, so the weaker neighbour is judged.
    # Leakage below -70 dBc cannot pull the SFDR under its 60 and 62 dB
    # limits. The test also trips on a noise floor above -70 dBc per bin,
    # which no usable record has.
    leakage = min(power[cycles - 1], power[cycles + 1])
    leakage_dbc = _db(leakage / power[cycles])
    if leakage_dbc > LEAKAGE_DBC:
        raise SpectrumError(
            f"tone leaks into both bins next to bin {cycles} at "
            f"{leakage_dbc:.1f} dBc or more, the record is not coherent "
            f"(or the output is noisy or not settled)")


@dataclass(frozen=True)
class Spectrum:
    power:         np.ndarray
    cycles:        int
    signal:        float
    sfdr_db:       float
    sfdr_bin:      int
    sndr_db:       float
    hd2_dbc:       float
    hd3_dbc:       float
    image_dbc:     float
    half_rate_dbc: float
    bins:          dict = field(default_factory=dict)

    @property
    def samples(self):
        return 2 * (len(self.power) - 1)


def analyse(values, cycles):
    values = np.asarray(values, dtype=float)
    check_plan(len(values), cycles)
    bad = np.flatnonzero(~np.isfinite(values))
    if len(bad):
        raise SpectrumError(
            f"{len(bad)} samples are not finite, the first at index {bad[0]}")
    power = power_spectrum(values)
    check_tone(power, cycles)

    signal = power[cycles]
    others = power.copy()
    others[0] = 0.0
    others[cycles] = 0.0
    worst = int(np.argmax(others))
    bins = spur_bins(len(values), cycles)

    return Spectrum(
        power         = power,
        cycles        = cycles,
        signal        = float(signal),
        sfdr_db       = -_db(others[worst] / signal),
        sfdr_bin      = worst,
        sndr_db       = -_db(others.sum() / signal),
        hd2_dbc       = _db(power[bins["hd2"]] / signal),
        hd3_dbc       = _db(power[bins["hd3"]] / signal),
        image_dbc     = _db(power[bins["image"]] / signal),
        half_rate_dbc = _db(power[bins["half_rate"]] / signal),
        bins          = bins,
    )


def _db(ratio):
    return float(10.0 * np.log10(max(ratio, FLOOR_RATIO)))


# -----------------------------------------------------------------------------
# Sine fits
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class SineFit:
    amplitude: float        # V, peak
    phase:     float        # rad, of amplitude * sin(2 pi f t + phase)
    offset:    float        # V
    residual:  np.ndarray   # V, samples minus fit


def sine_fit(times, values, frequency):
    """Three-parameter least-squares fit at a known frequency."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    angle = 2.0 * np.pi * frequency * times
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(angle)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return SineFit(
        amplitude = float(np.hypot(cosine, sine)),
        phase     = float(np.arctan2(cosine, sine)),
        offset    = float(offset),
        residual  = values - basis @ np.array([cosine, sine, offset]),
    )


@dataclass(frozen=True)
class PathFigures:
    gain_a:      float
    gain_b:      float
    offset_a_mv: float
    offset_b_mv: float
    skew_ps:     float      # sampling delay of path A minus path B


def path_figures(times, values, labels, frequency):
    """Fit each path on its own sample times and compare the two fits."""
    times = np.asarray(times, dtype=float)
    times = times - times[0]
    values = np.asarray(values, dtype=float)
    labels = np.asarray(labels)
    fits = {}
    for path in ("A", "B"):
        chosen = labels == path
        if np.count_nonzero(chosen) < 3:
            raise SpectrumError(f"too few samples of path {path} for a sine fit")
        fits[path] = sine_fit(times[chosen], values[chosen], frequency)

    mean = 0.5 * (fits["A"].amplitude + fits["B"].amplitude)
    if not mean > 0:
        raise SpectrumError("no tone in either path, gains are undefined")

    # A later sampling instant shows as a larger phase of the fitted sine.
    turn = np.angle(np.exp(1j * (fits["A"].phase - fits["B"].phase)))
    return PathFigures(
        gain_a      = fits["A"].amplitude / mean,
        gain_b      = fits["B"].amplitude / mean,
        offset_a_mv = fits["A"].offset * 1e3,
        offset_b_mv = fits["B"].offset * 1e3,
        skew_ps     = float(turn / (2.0 * np.pi * frequency)) * 1e12,
    )


def path_offset(values, labels):
    """Mean of path A samples minus mean of path B samples (V)."""
    values = np.asarray(values, dtype=float)
    labels = np.asarray(labels)
    a = values[labels == "A"]
    b = values[labels == "B"]
    if len(a) == 0 or len(b) == 0:
        raise SpectrumError("both paths need samples for the path offset")
    return float(a.mean() - b.mean())
