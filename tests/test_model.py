# -----------------------------------------------------------------------------
# test_model.py    Known answers of the behavioural model
# -----------------------------------------------------------------------------

import json
import math
import re
from dataclasses import replace

import numpy as np
import pytest

from conftest import CASES, assert_failed, figure_lines, run_main
from holdwell import model
from holdwell.fitting import fit_noise, fit_tracking
from holdwell.model import (Buffer, ModelError, Parameters, SamplingPath, Tone,
                            Tracking, parameters_from_dict, read_parameters,
                            write_parameters)
from holdwell.spectrum import analyse, sine_fit

RATE          = 80e6       # S/s
SAMPLES       = 128
CYCLES        = 31
FREQUENCY     = CYCLES * RATE / SAMPLES       # 19.375 MHz
OMEGA         = 2 * math.pi * FREQUENCY
AMPLITUDE     = 1.0        # V, differential peak
COMMON        = 0.8        # V
NONE_DBC      = -120.0
NOISE_SAMPLES = 16384
FLAT_TAU      = 1e-9       # s, long enough that the lag shows above 1e-4
SOURCE        = 50.0       # ohm

TONE      = Tone(frequency=FREQUENCY, amplitude=AMPLITUDE, rate=RATE)
INDEX     = np.arange(SAMPLES)
TIMES     = INDEX / RATE
ANGLE     = 2 * np.pi * CYCLES * INDEX / SAMPLES
ALTERNATE = (-1.0) ** INDEX
STEP      = 2 * math.pi * FREQUENCY / RATE      # tone phase between samples

LINE = re.compile(r"^(model_[a-z0-9_]+) = (-?\d+\.\d+)$")


def ideal(a=None, b=None, **changes):
    path = SamplingPath(gain=1.0, offset=0.0)
    return Parameters(a=replace(path, **(a or {})), b=replace(path, **(b or {})),
                      **changes)


def both(**values):
    return {"a": values, "b": values}


def run(parameters, tone=TONE, count=SAMPLES, seed=None):
    return model.run(parameters, tone, count, seed=seed)


def spectrum(parameters):
    return analyse(run(parameters), CYCLES)


def projection(values, wave):
    """Coefficient of wave in values, for a wave of mean square 1/2."""
    return 2.0 * float(np.mean(values * wave))


def db(ratio):
    return 20 * math.log10(ratio)


# -----------------------------------------------------------------------------
# Gain, delay and offset between the paths
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("difference", [1e-3, 4e-3])
def test_gain_difference_image(difference):
    half = difference / 2
    larger_a = spectrum(ideal(a={"gain": 1 + half}, b={"gain": 1 - half}))
    larger_b = spectrum(ideal(a={"gain": 1 - half}, b={"gain": 1 + half}))
    assert larger_a.bins["image"] == SAMPLES // 2 - CYCLES
    assert larger_a.image_dbc == pytest.approx(db(difference / 2), abs=0.01)
    assert larger_b.image_dbc == pytest.approx(larger_a.image_dbc, abs=1e-6)
    assert larger_a.half_rate_dbc < NONE_DBC


@pytest.mark.parametrize("gain_a, gain_b", [(1.002, 0.998), (0.998, 1.002)])
def test_gain_difference_sign(gain_a, gain_b):
    output = run(ideal(a={"gain": gain_a}, b={"gain": gain_b}))
    image = projection(output, ALTERNATE * np.sin(ANGLE))
    assert image == pytest.approx((gain_a - gain_b) / 2, rel=1e-9)


@pytest.mark.parametrize("difference", [5e-12, 20e-12])
def test_delay_difference_image(difference):
    result = spectrum(ideal(a={"delay": difference}))
    assert result.image_dbc == pytest.approx(db(math.pi * FREQUENCY * difference), abs=0.01)


@pytest.mark.parametrize("delay_a, delay_b", [(8e-12, 0.0), (0.0, 8e-12)])
def test_later_path_leads_the_image(delay_a, delay_b):
    # The later path sees the tone advanced, so the image sits in quadrature
    # with the tone, its sign set by which path is later.
    output = run(ideal(a={"delay": delay_a}, b={"delay": delay_b}))
    image = projection(output, ALTERNATE * np.cos(ANGLE))
    expected = math.pi * FREQUENCY * (delay_a - delay_b)
    assert image == pytest.approx(expected, rel=1e-3)


def test_common_delay_makes_no_image():
    delay = 30e-12
    output = run(ideal(**both(delay=delay)))
    assert analyse(output, CYCLES).image_dbc < NONE_DBC
    assert output == pytest.approx(np.sin(ANGLE + OMEGA * delay), abs=1e-12)


def half_rate_dbc(difference):
    # The fs/2 bin holds (difference / 2)^2 without the one-sided doubling,
    # against AMPLITUDE^2 / 2 in the tone bin.
    return 10 * math.log10((difference / 2) ** 2 / (AMPLITUDE ** 2 / 2))


@pytest.mark.parametrize("offset_a, offset_b", [
    (1e-3, 0.0),
    (0.4e-3, -0.6e-3),
    (-2e-3, 1e-3),
])
def test_offset_difference_half_rate_spur(offset_a, offset_b):
    output = run(ideal(a={"offset": offset_a}, b={"offset": offset_b}))
    result = analyse(output, CYCLES)
    difference = offset_a - offset_b
    assert result.half_rate_dbc == pytest.approx(half_rate_dbc(abs(difference)), abs=0.01)
    assert float(np.mean(output * ALTERNATE)) == pytest.approx(difference / 2, rel=1e-9)
    assert result.image_dbc < NONE_DBC


def test_common_offset_makes_no_half_rate_spur():
    output = run(ideal(**both(offset=2e-3)))
    assert analyse(output, CYCLES).half_rate_dbc < NONE_DBC
    assert float(np.mean(output)) == pytest.approx(2e-3, rel=1e-9)


# -----------------------------------------------------------------------------
# Nonlinearity of the hold and of the buffer
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("gain, third", [(1.0, 4e-3), (0.95, 1e-3), (0.95, -2e-3)])
def test_hold_third_order(gain, third):
    output = run(ideal(**both(gain=gain, third=third)))
    result = analyse(output, CYCLES)
    assert result.hd3_dbc == pytest.approx(db(abs(third) * AMPLITUDE**2 / 4 / gain), abs=0.05)
    assert projection(output, np.sin(3 * ANGLE)) == pytest.approx(
        -third * AMPLITUDE**3 / 4, rel=1e-9)
    assert result.hd2_dbc < NONE_DBC


@pytest.mark.parametrize("gain, second", [(1.0, 2e-3), (0.95, 1e-3), (0.95, -3e-3)])
def test_hold_second_order(gain, second):
    output = run(ideal(**both(gain=gain, second=second)))
    result = analyse(output, CYCLES)
    assert result.hd2_dbc == pytest.approx(db(abs(second) * AMPLITUDE / 2 / gain), abs=0.01)
    assert projection(output, np.cos(2 * ANGLE)) == pytest.approx(
        -second * AMPLITUDE**2 / 2, rel=1e-9)
    assert result.hd3_dbc < NONE_DBC


@pytest.mark.parametrize("third", [2e-3, -5e-3])
def test_buffer_third_order(third):
    # The buffer sees the tone after the hold gain of 0.95.
    swing = 0.95 * AMPLITUDE
    output = run(ideal(**both(gain=0.95), buffer=Buffer(gain=0.9, third=third)))
    result = analyse(output, CYCLES)
    assert result.hd3_dbc == pytest.approx(db(abs(third) * swing**2 / 4 / 0.9), abs=0.05)
    assert projection(output, np.sin(3 * ANGLE)) == pytest.approx(
        -third * swing**3 / 4, rel=1e-9)


@pytest.mark.parametrize("second", [2e-3, -4e-3])
def test_buffer_second_order(second):
    swing = 0.95 * AMPLITUDE
    output = run(ideal(**both(gain=0.95), buffer=Buffer(gain=0.9, second=second)))
    result = analyse(output, CYCLES)
    assert result.hd2_dbc == pytest.approx(db(abs(second) * swing / 2 / 0.9), abs=0.01)
    assert projection(output, np.cos(2 * ANGLE)) == pytest.approx(
        -second * swing**2 / 2, rel=1e-9)


# -----------------------------------------------------------------------------
# Mux sharing
# -----------------------------------------------------------------------------

def sharing_image_dbc(difference):
    return db(abs(difference) * math.sin(STEP / 2))


def sharing_image_at_mean_dbc(difference, mean):
    # First order in the difference, every order in the mean k. The mean k
    # filters the tone by (1 - k) / (1 - k z^-1) and the image by 1 / (1 + k z^-1).
    turn = np.exp(-1j * STEP)
    return db(abs(difference) * math.sin(STEP / 2) / ((1 - mean) * abs(1 + mean * turn)))


@pytest.mark.parametrize("k", [0.02, 0.1, 0.5])
def test_equal_sharing_makes_no_image(k):
    result = spectrum(ideal(**both(k=k, kick=1e-3, kick_gain=0.01)))
    assert result.image_dbc < NONE_DBC
    assert result.half_rate_dbc < NONE_DBC
    assert result.hd3_dbc < NONE_DBC


@pytest.mark.parametrize("difference", [0.002, 0.004])
def test_sharing_difference_image(difference):
    result = spectrum(ideal(a={"k": difference}))
    assert result.image_dbc == pytest.approx(sharing_image_dbc(difference), abs=0.5)
    assert result.image_dbc == pytest.approx(
        sharing_image_at_mean_dbc(difference, difference / 2), abs=0.02)


@pytest.mark.parametrize("difference", [0.002, 0.004])
def test_sharing_difference_about_design_k(difference):
    # At a mean k of 0.1 the image is 0.83 dB above the first-order answer.
    mean = 0.1
    result = spectrum(ideal(a={"k": mean + difference / 2}, b={"k": mean - difference / 2}))
    assert result.image_dbc == pytest.approx(sharing_image_at_mean_dbc(difference, mean), abs=0.02)


def test_double_sharing_difference_adds_6_db():
    single = spectrum(ideal(a={"k": 0.102}, b={"k": 0.100})).image_dbc
    double = spectrum(ideal(a={"k": 0.104}, b={"k": 0.100})).image_dbc
    assert double - single == pytest.approx(db(2), abs=0.05)


@pytest.mark.parametrize("k_a, k_b", [(0.004, 0.0), (0.0, 0.004)])
def test_sharing_difference_sign(k_a, k_b):
    # To first order the gates lag the held value by k_n (held[n] - held[n-1]).
    output = run(ideal(a={"k": k_a}, b={"k": k_b}))
    expected = -(k_a - k_b) * math.sin(STEP / 2)
    assert projection(output, ALTERNATE * np.cos(ANGLE - STEP / 2)) == pytest.approx(
        expected, rel=0.01)
    assert abs(projection(output, ALTERNATE * np.sin(ANGLE - STEP / 2))) < 0.01 * abs(expected)


def test_kick_difference_half_rate_spur():
    k, kick_a, kick_b = 0.1, 1.5e-3, -0.5e-3
    output = run(ideal(a={"k": k, "kick": kick_a}, b={"k": k, "kick": kick_b}))
    assert float(np.mean(output * ALTERNATE)) == pytest.approx(
        k * (kick_a - kick_b) / 2 / (1 + k), rel=1e-6)
    assert float(np.mean(output)) == pytest.approx(
        k * (kick_a + kick_b) / 2 / (1 - k), rel=1e-6)


# -----------------------------------------------------------------------------
# Noise
# -----------------------------------------------------------------------------

KT_OVER_C = model.kt_over_c(300, 1e-12)


def quiet(seed):
    return run(ideal(noise=KT_OVER_C), replace(TONE, amplitude=0.0), NOISE_SAMPLES, seed)


def test_kt_over_c_of_one_picofarad():
    assert KT_OVER_C == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 / 1e-12), rel=1e-12)
    assert KT_OVER_C == pytest.approx(91.0e-6, rel=1e-3)


def test_noise_standard_deviation():
    assert float(np.std(quiet(11))) == pytest.approx(KT_OVER_C, rel=0.05)
    assert abs(float(np.mean(quiet(11)))) < 5 * KT_OVER_C / math.sqrt(NOISE_SAMPLES)


def test_same_seed_same_record():
    assert np.array_equal(quiet(11), quiet(11))


def test_other_seed_other_record():
    first, second = quiet(11), quiet(12)
    assert not np.allclose(first, second)
    assert abs(float(np.corrcoef(first, second)[0, 1])) < 0.05


def test_no_seed_no_noise():
    output = run(ideal(noise=KT_OVER_C), replace(TONE, amplitude=0.0), 256)
    assert np.all(output == 0.0)


# -----------------------------------------------------------------------------
# Tracking
# -----------------------------------------------------------------------------

TRACK_LEVELS = np.linspace(0.2, 1.4, 7)


def tracking(slope):
    """tau growing by slope (1/V) of itself with each side's level about COMMON."""
    return Tracking(tuple(TRACK_LEVELS),
                    tuple(FLAT_TAU * (1 + slope * (TRACK_LEVELS - COMMON))))


def lag(multiple):
    return 1 / math.sqrt(1 + (multiple * OMEGA * FLAT_TAU) ** 2)


def tracking_hd3_dbc(slope):
    # Each side is a first-order lag with tau (1 + slope u) at its own level u.
    # Its HD2 is first order in the slope and cancels between the two sides,
    # so what is left is HD3 from the second-order term, and that goes with
    # the slope squared.
    side = (3 / 16) * (slope * OMEGA * FLAT_TAU * AMPLITUDE) ** 2
    return db(side * lag(1) ** 2 * lag(2) * lag(3))


def test_flat_tau_is_first_order_lag():
    output = run(ideal(tracking=tracking(0.0)))
    amplitude = AMPLITUDE * lag(1)
    phase = -math.atan(OMEGA * FLAT_TAU)
    expected = amplitude * np.sin(ANGLE + phase)
    assert np.max(np.abs(output - expected)) < 1e-4 * amplitude
    fit = sine_fit(TIMES, output, FREQUENCY)
    assert fit.amplitude == pytest.approx(amplitude, rel=1e-4)
    assert fit.phase == pytest.approx(phase, abs=1e-4)


def test_flat_tau_makes_no_harmonic():
    result = spectrum(ideal(tracking=tracking(0.0)))
    assert result.hd3_dbc < NONE_DBC
    assert result.hd2_dbc < NONE_DBC


@pytest.mark.parametrize("slope", [0.25, 0.5])
def test_level_dependent_tau_makes_hd3(slope):
    result = spectrum(ideal(tracking=tracking(slope)))
    assert result.hd3_dbc > -100.0
    assert result.hd3_dbc == pytest.approx(tracking_hd3_dbc(slope), abs=0.1)
    assert result.hd2_dbc < NONE_DBC


def test_hd3_of_tracking_grows_12_db_when_slope_doubles():
    single = spectrum(ideal(tracking=tracking(0.25))).hd3_dbc
    double = spectrum(ideal(tracking=tracking(0.5))).hd3_dbc
    assert double - single == pytest.approx(2 * db(2), abs=0.1)


# -----------------------------------------------------------------------------
# Sampling instant against level
# -----------------------------------------------------------------------------

def test_common_aperture_is_a_delay():
    late = run(ideal(a={"aperture0": 200e-12}, b={"aperture0": 200e-12}))
    delayed = run(ideal(a={"delay": 200e-12}, b={"delay": 200e-12}))
    assert late == pytest.approx(delayed, abs=1e-12)


@pytest.mark.parametrize("curve", [-4e-12, 3e-12])
def test_aperture_curve_makes_hd3(curve):
    # The instant moves by a2 x^2, so the sample moves by the slope times
    # that: A w cos(t) a2 A^2 sin(t)^2, whose third harmonic is A^3 w a2 / 4.
    result = spectrum(ideal(a={"aperture2": curve}, b={"aperture2": curve}))
    assert result.hd3_dbc == pytest.approx(db(AMPLITUDE**2 * OMEGA * abs(curve) / 4), abs=0.05)
    assert result.hd2_dbc < NONE_DBC


def test_aperture_curve_is_in_quadrature_with_the_tone():
    output = run(ideal(a={"aperture2": -4e-12}, b={"aperture2": -4e-12}))
    third = 3 * ANGLE
    quadrature = projection(output, np.cos(third))
    in_phase = projection(output, np.sin(third))
    assert quadrature == pytest.approx(-AMPLITUDE**3 * OMEGA * -4e-12 / 4, rel=1e-3)
    assert abs(in_phase) < 1e-3 * abs(quadrature)


@pytest.mark.parametrize("slope", [-1e-12, 2e-12])
def test_aperture_slope_makes_hd2(slope):
    # A w cos(t) a1 A sin(t) = A^2 w a1 sin(2t) / 2
    result = spectrum(ideal(a={"aperture1": slope}, b={"aperture1": slope}))
    assert result.hd2_dbc == pytest.approx(db(AMPLITUDE * OMEGA * abs(slope) / 2), abs=0.05)


def test_aperture_difference_is_a_skew():
    late = run(ideal(a={"aperture0": 3e-12}))
    skewed = run(ideal(a={"delay": 3e-12}))
    assert late == pytest.approx(skewed, abs=1e-12)


# -----------------------------------------------------------------------------
# Parameter files
# -----------------------------------------------------------------------------

# The generator never writes model_missing.
BAD_FILES = [
    ("model_missing",             r"no such parameter file"),
    ("model_garbled",             r":10: not a JSON parameter file"),
    ("model_no_b",                r"no table 'b'"),
    ("model_nonnumeric",          r"a\.gain: not a number \('0\.99B5'\)"),
    ("model_k_one",               r"b\.k: must lie from 0 to below 1, got 1\.0"),
    ("model_levels_down",         r"tracking: levels must increase"),
    ("model_tracking_nonnumeric", r"tracking: .*(number|finite)"),
]
BAD_IDS = [name.removeprefix("model_") for name, _ in BAD_FILES]


def parameter_file(name):
    return CASES / f"{name}.json"


@pytest.mark.parametrize("name, fault", BAD_FILES, ids=BAD_IDS)
def test_bad_parameter_file_rejected(name, fault):
    path = parameter_file(name)
    with pytest.raises(ModelError) as error:
        read_parameters(path)
    message = str(error.value)
    assert message.startswith(f"{path}:")
    assert re.search(fault, message), message


@pytest.mark.parametrize("name, fault", BAD_FILES, ids=BAD_IDS)
def test_bad_parameter_file_on_command_line(capsys, name, fault):
    path = parameter_file(name)
    code, out, err = run_main(model.main, capsys, "--parameters", path,
                              "--samples", SAMPLES, "--cycles", CYCLES)
    assert_failed(code, out, err, fault)
    assert err.startswith(f"error: {path}:")


@pytest.mark.parametrize("k", [1.0, 1.5, -0.01])
def test_sharing_outside_range_rejected(k):
    data = json.loads(parameter_file("model_good").read_text())
    data["a"]["k"] = k
    with pytest.raises(ModelError, match=r"a\.k: must lie from 0 to below 1"):
        parameters_from_dict(data)


def test_good_file_values():
    parameters = read_parameters(parameter_file("model_good"))
    assert parameters.a.gain == 0.9985
    assert parameters.b.k == 0.1005
    assert parameters.buffer.third == -2.0e-2
    assert parameters.tracking.levels == (0.3, 0.55, 0.8, 1.05, 1.3)
    assert parameters.tracking.tau[-1] == 1.02e-10
    assert parameters.noise == 9.1e-5
    assert parameters.corner == "tt"


def test_good_file_round_trips(tmp_path):
    source = parameter_file("model_good")
    parameters = read_parameters(source)
    copy = tmp_path / "copy.json"
    write_parameters(parameters, copy)
    assert read_parameters(copy) == parameters
    original = json.loads(source.read_text())
    assert original.pop("generated").startswith("generated by tests/cases/make_cases.py")
    assert json.loads(copy.read_text()) == original


def test_parameters_without_tracking_round_trip(tmp_path):
    parameters = ideal(**both(k=0.1), noise=KT_OVER_C)
    copy = tmp_path / "copy.json"
    write_parameters(parameters, copy)
    assert read_parameters(copy) == parameters


def test_good_file_on_command_line(capsys):
    path = parameter_file("model_good")
    code, out, err = run_main(model.main, capsys, "--parameters", path,
                              "--samples", SAMPLES, "--cycles", CYCLES)
    assert code == 0 and err == ""
    values = figure_lines(out, LINE)
    assert list(values) == ["model_sfdr_db", "model_sndr_db", "model_hd3_dbc", "model_image_dbc"]
    result = spectrum(read_parameters(path))
    assert values["model_sfdr_db"] == pytest.approx(result.sfdr_db, abs=1e-6)
    assert values["model_hd3_dbc"] == pytest.approx(result.hd3_dbc, abs=1e-6)
    assert values["model_image_dbc"] == pytest.approx(result.image_dbc, abs=1e-6)


# -----------------------------------------------------------------------------
# Bench log parsers
# -----------------------------------------------------------------------------

LOG_LEVELS     = (0.3, 0.55, 0.8, 1.05, 1.3, 1.55)
LOG_LOADS      = (1.21e-12, 1.18e-12, 1.16e-12, 1.15e-12, 1.16e-12, 1.19e-12)
LOG_RESISTANCE = (38.5, 33.0, 31.2, 32.8, 37.9, 47.6)


def log(name):
    return (CASES / f"{name}.log").read_text()


def test_tracking_fit_from_log():
    fitted, load, resistance = fit_tracking(log("model_track"), SOURCE)
    expected = [(SOURCE + ohm) * farad for ohm, farad in zip(LOG_RESISTANCE, LOG_LOADS)]
    assert fitted.levels == pytest.approx(LOG_LEVELS, abs=1e-12)
    assert fitted.tau == pytest.approx(expected, rel=1e-9)
    assert load == pytest.approx(LOG_LOADS, rel=1e-9)
    assert resistance == pytest.approx(LOG_RESISTANCE, rel=1e-9)


def test_fitted_tracking_runs_in_model():
    fitted, _, _ = fit_tracking(log("model_track"), SOURCE)
    result = spectrum(ideal(tracking=fitted))
    assert result.sfdr_db > 60.0


@pytest.mark.parametrize("name, fault", [
    ("model_track_missing",    r"6 load and 5 resistance lines"),
    ("model_track_nonnumeric", r"line 15: not a number \('3\.12OO00e\+01'\)"),
    ("model_track_four",       r"4 load and 4 resistance lines"),
    ("model_track_empty",      r"0 load and 0 resistance lines"),
], ids=["missing", "nonnumeric", "four", "empty"])
def test_bad_tracking_log_rejected(name, fault):
    with pytest.raises(ModelError, match=fault):
        fit_tracking(log(name), SOURCE)


def test_noise_fit_takes_speed_1():
    assert fit_noise(log("model_noise")) == pytest.approx(98.04e-6, rel=1e-9)
    assert fit_noise(log("model_noise"), speed=0) == pytest.approx(96.12e-6, rel=1e-9)


def test_noise_log_without_speed_1_rejected():
    with pytest.raises(ModelError, match="no held noise line for speed 1"):
        fit_noise(log("model_noise_no_speed1"))
