# -----------------------------------------------------------------------------
# test_leave_one_out.py    Staircase refits and the model SFDR spread
# -----------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from holdwell import fitting, model, sfdr80
from holdwell.fitting import Staircase
from holdwell.model import Buffer, ModelError, Parameters, SamplingPath, Tone

LEVELS = np.array([0.0, 0.75, -1.0, -0.25, 0.5, -0.75, 1.0, 0.25, -0.5])
PATH_A = SamplingPath(gain=0.99, offset=1e-3, second=2e-4, third=1e-3, k=0.04,
                      kick=1e-4, kick_gain=0.1)
PATH_B = SamplingPath(gain=0.99, offset=1.1e-3, second=2e-4, third=1e-3, k=0.04,
                      kick=1e-4, kick_gain=0.1)
BUFFER = Buffer(offset=0.5, gain=0.9, second=-4e-3, third=-6e-3)
TRUE   = Parameters(a=PATH_A, b=PATH_B, buffer=BUFFER, corner="tt")
TONE   = Tone(frequency=19.375e6, amplitude=1.0, rate=80e6)


def staircase(parameters=TRUE, bent=None, bend=0.0):
    """Three samples a level on alternate paths, as the model holds and shares
    them, with the output of one level bent away from the buffer's curve."""
    level = np.repeat(LEVELS, 3)
    names = model.labels(len(level))
    held = model.hold(parameters, level, names)
    before, end = np.empty_like(level), np.empty_like(level)
    previous = held[0]
    for n, value in enumerate(held):
        path = parameters.path(names[n])
        before[n] = previous + path.kick + path.kick_gain * previous
        end[n] = (1.0 - path.k) * value + path.k * before[n]
        previous = end[n]
    output = model.buffer(parameters, end)
    if bent is not None:
        output = output + np.where(level == bent, bend, 0.0)
    return Staircase(names=names, level=level, clean=np.ones(len(level), dtype=bool),
                     top_before=held, gate_before=before, gate_end=end,
                     output_end=output, delay=np.zeros(len(level)))


def full_fit(stairs):
    return fitting.parameters_from(stairs, None, 0.0, common=sfdr80.common_mode(), corner="tt")


NO_APERTURE = {name: dict.fromkeys(fitting.APERTURE_TERMS, 0.0) for name in model.PATHS}


def refits(stairs, aperture=NO_APERTURE):
    return sfdr80.leave_one_out(stairs, None, 0.0, "tt", aperture)


def sfdr(parameters):
    return sfdr80.model_spectrum(parameters, TONE).sfdr_db


# -----------------------------------------------------------------------------
# Levels
# -----------------------------------------------------------------------------

def test_levels_of_the_staircase():
    assert sfdr80.staircase_levels(staircase()) == pytest.approx(sorted(LEVELS))


def test_levels_join_nearby_samples():
    stairs = staircase()
    stairs = replace(stairs, level=stairs.level + 1e-4 * np.sin(7.0 * stairs.level))
    assert len(sfdr80.staircase_levels(stairs)) == len(LEVELS)


def test_disturbed_level_is_left_out_of_the_buffer_fit():
    # a level with no undisturbed sample is already out of the path fit, but
    # its samples still bend the buffer fit until it is left out
    stairs = staircase(bent=1.0, bend=2e-3)
    stairs = replace(stairs, clean=stairs.level != 1.0)
    assert 1.0 in sfdr80.staircase_levels(stairs)
    fitted = dict(zip(sfdr80.staircase_levels(stairs), refits(stairs)))
    assert fitted[1.0].buffer.third == pytest.approx(BUFFER.third, abs=1e-9)


# -----------------------------------------------------------------------------
# Refits
# -----------------------------------------------------------------------------

def test_exact_staircase_refits_to_the_same_model():
    fitted = refits(staircase())
    assert len(fitted) == len(LEVELS)
    for parameters in fitted:
        for name in ("A", "B"):
            assert parameters.path(name).gain == pytest.approx(TRUE.path(name).gain, rel=1e-9)
            assert parameters.path(name).k == pytest.approx(TRUE.path(name).k, abs=1e-9)
        assert parameters.buffer.third == pytest.approx(BUFFER.third, abs=1e-9)


def test_exact_staircase_has_no_spread():
    stairs = staircase()
    full = full_fit(stairs)
    assert sfdr80.sfdr_spread(full, refits(stairs), TONE) == pytest.approx(0.0, abs=1e-6)


def test_bent_level_left_out_gives_the_true_model():
    # 2 mV on the output of the 1 V level bends the buffer fit; the refit that
    # leaves that level out is exact again
    stairs = staircase(bent=1.0, bend=2e-3)
    fitted = dict(zip(sfdr80.staircase_levels(stairs), refits(stairs)))
    assert fitted[1.0].buffer.third == pytest.approx(BUFFER.third, abs=1e-9)
    assert sfdr(fitted[1.0]) == pytest.approx(sfdr(TRUE), abs=1e-6)
    assert fitted[0.0].buffer.third != pytest.approx(BUFFER.third, abs=1e-5)


def test_spread_of_a_bent_level():
    stairs = staircase(bent=1.0, bend=2e-3)
    full = full_fit(stairs)
    values = [sfdr(parameters) for parameters in (full, *refits(stairs))]
    spread = sfdr80.sfdr_spread(full, refits(stairs), TONE)
    assert spread == pytest.approx(max(values) - min(values))
    # the true model's SFDR is one of the values, and the full fit is another
    assert spread >= abs(sfdr(full) - sfdr(TRUE)) > 0.5


def test_refit_that_cannot_fit_names_the_level():
    stairs = staircase()
    few = np.isin(stairs.level, LEVELS[:5])
    stairs = Staircase(**{name: value[few] for name, value in stairs.__dict__.items()})
    with pytest.raises(ModelError, match=r"refit without the [+-]\d\.\d{3} V level"):
        refits(stairs)


def test_refits_keep_the_sampling_instant_of_the_full_fit():
    aperture = {"A": {"aperture0": 2.2e-10, "aperture1": 5e-13, "aperture2": -3e-12},
                "B": {"aperture0": 2.1e-10, "aperture1": -4e-13, "aperture2": -2e-12}}
    for refit in refits(staircase(), aperture):
        for name in model.PATHS:
            path = refit.path(name)
            assert [getattr(path, term) for term in fitting.APERTURE_TERMS] == \
                [aperture[name][term] for term in fitting.APERTURE_TERMS]
