# -----------------------------------------------------------------------------
# test_spectrum.py    Spurs, sine fits and path figures
# -----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from holdwell.record import read_record
from holdwell.sampling import held_samples
from holdwell.spectrum import (SpectrumError, analyse, check_plan, fold,
                               path_figures, path_offset, sine_fit, spur_bins)

SAMPLES = 64
RATE    = 80e6


def kept(case, name):
    return held_samples(read_record(case(name)), SAMPLES + 2).drop(2)


def spectrum_of(case, name, cycles):
    return analyse(kept(case, name).end, cycles)


def figures_of(case, name, cycles):
    samples = kept(case, name)
    frequency = cycles * samples.rate / len(samples)
    return path_figures(samples.times, samples.end, samples.labels, frequency)


def image_dbc(gain_b):
    # Path B at gain_b against path A at 1 puts (gain_b - 1) / 2 into the image.
    return 20 * math.log10((gain_b - 1) / 2 / ((gain_b + 1) / 2))


# -----------------------------------------------------------------------------
# Plan and bins
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("samples, cycles, message", [
    (100, 13, "power of two"),
    (8, 3, "power of two of at least 16"),
    (64, 12, "must be odd"),
    (64, 33, "below 32"),
    (64, 1, "from 3"),
])
def test_plan_rejected(samples, cycles, message):
    with pytest.raises(SpectrumError, match=message):
        check_plan(samples, cycles)


def test_fold():
    assert fold(26, 64) == 26
    assert fold(39, 64) == 25
    assert fold(57, 64) == 7
    assert fold(64 + 5, 64) == 5


def test_image_bin_on_either_side_of_quarter_rate():
    assert spur_bins(64, 13)["image"] == 19
    assert spur_bins(64, 19)["image"] == 13


def test_named_bins_never_coincide():
    for power in range(4, 13):
        samples = 2 ** power
        for cycles in range(3, samples // 2, 2):
            bins = list(spur_bins(samples, cycles).values())
            assert len(set(bins)) == len(bins), (samples, cycles, bins)
            assert 0 not in bins


# -----------------------------------------------------------------------------
# Spectrum of plain arrays
# -----------------------------------------------------------------------------

def test_exact_spurs_of_array():
    index = np.arange(256)
    angle = 2 * np.pi * 51 * index / 256
    values = (0.8 * np.sin(angle) + 0.8e-3 * np.cos(2 * angle)
              + 0.8e-4 * np.sin(3 * angle) + 0.4e-3 * (-1.0) ** index + 0.01)
    spectrum = analyse(values, 51)
    assert spectrum.hd2_dbc == pytest.approx(-60.0, abs=1e-6)
    assert spectrum.hd3_dbc == pytest.approx(-80.0, abs=1e-6)
    assert spectrum.half_rate_dbc == pytest.approx(20 * math.log10(0.4e-3 / 0.8) + 3.0103, abs=1e-3)
    assert spectrum.image_dbc < -250
    assert spectrum.sfdr_bin == 102
    assert spectrum.sfdr_db == pytest.approx(60.0, abs=1e-6)


def test_sndr_adds_all_other_bins():
    index = np.arange(128)
    angle = 2 * np.pi * 21 * index / 128
    values = np.sin(angle) + 1e-3 * np.sin(2 * angle) + 1e-3 * np.sin(3 * angle)
    spectrum = analyse(values, 21)
    assert spectrum.sndr_db == pytest.approx(60.0 - 10 * math.log10(2), abs=1e-6)


def test_sine_fit_recovers_parameters():
    times = np.arange(50) * 12.5e-9 + 3e-9
    frequency = 7.3e6
    values = 0.7 * np.sin(2 * np.pi * frequency * times + 1.1) - 0.02
    fit = sine_fit(times, values, frequency)
    assert fit.amplitude == pytest.approx(0.7)
    assert fit.phase == pytest.approx(1.1)
    assert fit.offset == pytest.approx(-0.02)
    assert np.max(np.abs(fit.residual)) < 1e-12


# -----------------------------------------------------------------------------
# Spurs of the synthetic records
# -----------------------------------------------------------------------------

def test_third_harmonic_at_60_dbc(case):
    spectrum = spectrum_of(case, "hd3_60", 13)
    assert spectrum.hd3_dbc == pytest.approx(-60.0, abs=0.5)
    assert spectrum.sfdr_bin == spectrum.bins["hd3"] == 25
    assert spectrum.sfdr_db == pytest.approx(-spectrum.hd3_dbc)


@pytest.mark.parametrize("name, worst, other", [
    ("hd2_over_hd3", "hd2", "hd3"),
    ("hd3_over_hd2", "hd3", "hd2"),
])
def test_worst_harmonic_sets_sfdr(case, name, worst, other):
    spectrum = spectrum_of(case, name, 13)
    assert spectrum.sfdr_bin == spectrum.bins[worst]
    assert spectrum.sfdr_db == pytest.approx(55.0, abs=0.3)
    assert getattr(spectrum, f"{worst}_dbc") == pytest.approx(-55.0, abs=0.3)
    assert getattr(spectrum, f"{other}_dbc") == pytest.approx(-65.0, abs=0.5)


@pytest.mark.parametrize("name, cycles, image_bin", [
    ("image_below", 13, 19),
    ("image_above", 19, 13),
])
def test_image_found_on_either_side(case, name, cycles, image_bin):
    spectrum = spectrum_of(case, name, cycles)
    assert spectrum.bins["image"] == image_bin
    assert spectrum.image_dbc == pytest.approx(image_dbc(1.002), abs=0.2)
    assert spectrum.hd3_dbc == pytest.approx(-70.0, abs=1.0)
    assert spectrum.sfdr_bin == image_bin
    assert spectrum.sfdr_db == pytest.approx(-image_dbc(1.002), abs=0.2)


def test_clean_record_drops_reset_samples(case):
    spectrum = spectrum_of(case, "clean", 13)
    assert spectrum.sfdr_db > 90


@pytest.mark.parametrize("bad", [np.nan, np.inf, -np.inf])
def test_non_finite_sample_rejected(bad):
    values = np.sin(2 * np.pi * 21 * np.arange(128) / 128)
    values[40] = bad
    with pytest.raises(SpectrumError, match="1 samples are not finite, the first at index 40"):
        analyse(values, 21)


def test_noncoherent_record_rejected(case):
    with pytest.raises(SpectrumError, match="not coherent"):
        spectrum_of(case, "noncoherent", 13)


def test_tone_at_other_bin_rejected(case):
    with pytest.raises(SpectrumError, match="largest bin is 13, not the tone bin 11"):
        spectrum_of(case, "clean", 11)


def test_harmonic_next_to_tone_is_not_leakage():
    # 3 * 1365 = 4095, so HD2 of a 1365-cycle tone folds onto bin 1366.
    index = np.arange(4096)
    angle = 2 * np.pi * 1365 * index / 4096
    values = np.sin(angle) + 10 ** (-50 / 20) * np.cos(2 * angle)
    spectrum = analyse(values, 1365)
    assert spectrum.bins["hd2"] == 1366
    assert spectrum.sfdr_bin == 1366
    assert spectrum.hd2_dbc == pytest.approx(-50.0, abs=1e-6)


# -----------------------------------------------------------------------------
# Path figures
# -----------------------------------------------------------------------------

def test_path_gain_offset_and_skew(case):
    figures = figures_of(case, "paths", 19)
    assert figures.gain_a == pytest.approx(1 / 1.002, abs=1e-4)
    assert figures.gain_b == pytest.approx(1.004 / 1.002, abs=1e-4)
    assert figures.offset_a_mv == pytest.approx(1.0, abs=0.02)
    assert figures.offset_b_mv == pytest.approx(-0.5, abs=0.02)
    assert figures.skew_ps == pytest.approx(5.0, abs=0.3)


def test_negative_skew(case):
    figures = figures_of(case, "skew", 13)
    assert figures.skew_ps == pytest.approx(-8.0, abs=0.3)
    assert figures.gain_a == pytest.approx(1.0, abs=1e-4)


def test_path_offset_sign_and_size(case):
    samples = kept(case, "offset")
    assert path_offset(samples.end, samples.labels) * 1e3 == pytest.approx(1.2, abs=0.02)
