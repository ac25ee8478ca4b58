# -----------------------------------------------------------------------------
# test_fitting.py    Known answers of the model fits
# -----------------------------------------------------------------------------

import numpy as np
import pytest

from holdwell import fitting, model
from holdwell.fitting import Staircase, fit_buffer, fit_paths, staircase_samples
from holdwell.model import Buffer, ModelError, Parameters, SamplingPath
from holdwell.record import Record
from holdwell.sampling import SamplingError

VDD     = 3.3          # V
PERIOD  = 12.5e-9      # s
DELAY   = 2e-9         # s, first clock edge
EDGE    = 100e-12      # s
RELEASE = 30e-9        # s
STEP    = 10e-12       # s, record time step
COMMON  = 0.8          # V


# -----------------------------------------------------------------------------
# Path fit from a staircase the model shares
# -----------------------------------------------------------------------------

STAIR_LEVELS = np.array([0.0, 0.5, -0.75, -0.25, 1.0, 0.25, -0.5, 0.75, -1.0])
FLOATING = Parameters(
    a      = SamplingPath(gain=0.985, offset=1.2e-3, second=3e-4, third=1.1e-3,
                          k=0.052, kick=2e-4, kick_gain=0.08),
    b      = SamplingPath(gain=0.991, offset=-0.7e-3, second=-1e-4, third=0.9e-3,
                          k=0.047, kick=-1e-4, kick_gain=0.12),
    buffer = Buffer(offset=2e-3, gain=0.93, second=4e-3, third=-2e-3),
)
EQUALISED = Parameters(
    a      = SamplingPath(gain=0.985, offset=1.2e-3, second=3e-4, third=1.1e-3,
                          k=0.053, kick_gain=-1.0),
    b      = SamplingPath(gain=0.991, offset=-0.7e-3, second=-1e-4, third=0.9e-3,
                          k=0.049, kick_gain=-1.0),
    buffer = FLOATING.buffer,
)


def model_staircase(parameters, start=0.02):
    """Three samples a level, alternate paths, through the model's own hold
    and share; the gates before each closing follow from the share rule."""
    level = np.repeat(STAIR_LEVELS, 3)
    names = model.labels(len(level))
    held = model.hold(parameters, level, names)
    end = model.share(parameters, held, names, start=start)
    k = np.array([parameters.path(name).k for name in names])
    before = (end - (1.0 - k) * held) / k
    return Staircase(names=names, level=level, clean=np.ones(len(level), dtype=bool),
                     top_before=held, gate_before=before, gate_end=end,
                     output_end=model.buffer(parameters, end),
                     delay=np.where(names == "A", 110e-12, 140e-12))


@pytest.mark.parametrize("parameters", [FLOATING, EQUALISED], ids=["floating", "equalised"])
def test_fit_paths_recovers_the_model(parameters):
    paths, residual = fit_paths(model_staircase(parameters))
    for name in model.PATHS:
        expected, fitted = parameters.path(name), paths[name]
        assert fitted.k == pytest.approx(expected.k, abs=1e-9)
        assert fitted.gain == pytest.approx(expected.gain, rel=1e-9)
        assert fitted.offset == pytest.approx(expected.offset, abs=1e-9)
        assert fitted.second == pytest.approx(expected.second, abs=1e-9)
        assert fitted.third == pytest.approx(expected.third, abs=1e-9)
        assert fitted.kick == pytest.approx(expected.kick, abs=1e-9)
        assert fitted.kick_gain == pytest.approx(expected.kick_gain, abs=1e-9)
    assert paths["A"].delay == pytest.approx(110e-12)
    assert paths["B"].delay == pytest.approx(140e-12)
    assert max(residual.values()) < 1e-9


def test_fitted_paths_give_the_model_output():
    stairs = model_staircase(FLOATING)
    paths, _ = fit_paths(stairs)
    buffer, _ = fit_buffer(stairs)
    fitted = Parameters(a=paths["A"], b=paths["B"], buffer=buffer)
    for name in model.PATHS:
        assert model.dc_output(fitted, name, 0.3) == pytest.approx(
            model.dc_output(FLOATING, name, 0.3), abs=1e-9)


def test_fit_buffer_recovers_the_polynomial():
    buffer, residual = fit_buffer(model_staircase(FLOATING))
    assert buffer.offset == pytest.approx(FLOATING.buffer.offset, abs=1e-9)
    assert buffer.gain == pytest.approx(FLOATING.buffer.gain, rel=1e-9)
    assert buffer.second == pytest.approx(FLOATING.buffer.second, abs=1e-9)
    assert buffer.third == pytest.approx(FLOATING.buffer.third, abs=1e-9)
    assert residual < 1e-9


def test_fit_buffer_needs_five_levels():
    stairs = model_staircase(FLOATING)
    few = Staircase(**{**stairs.__dict__, "gate_end": stairs.gate_end[:4],
                       "output_end": stairs.output_end[:4]})
    with pytest.raises(ModelError, match="buffer: 4 points"):
        fit_buffer(few)


def test_too_few_clean_samples_rejected():
    stairs = model_staircase(FLOATING)
    clean = np.zeros(len(stairs.level), dtype=bool)
    clean[:8] = True
    with pytest.raises(ModelError, match="path A: 4 undisturbed samples"):
        fit_paths(Staircase(**{**stairs.__dict__, "clean": clean}))


# ---- fits of an earlier form of the gates, kept from the model tests ----------------

HELD = SamplingPath(gain=0.99, offset=1e-3, second=2e-4, third=1e-3)


def staircase(k, kick=0.0, kick_gain=0.0, equalised=False, memory=0.0):
    """Three samples a level, alternate paths, gates as the model shares them."""
    level = np.repeat(STAIR_LEVELS, 3)
    top = (HELD.offset + HELD.gain * level + HELD.second * level**2
           + HELD.third * level**3)
    before, end = np.zeros_like(level), np.zeros_like(level)
    previous = top[0]
    for n in range(len(level)):
        before[n] = 0.0 if equalised else previous + kick + kick_gain * previous
        end[n] = (1.0 - k) * top[n] + k * before[n] + memory * previous
        previous = end[n]
    names = np.where(np.arange(len(level)) % 2 == 0, "A", "B")
    return Staircase(names=names, level=level, clean=np.ones(len(level), dtype=bool),
                     top_before=top, gate_before=before, gate_end=end,
                     output_end=end, delay=np.zeros(len(level)))


def test_floating_gates_give_sharing_and_kick():
    paths, residual = fit_paths(staircase(0.04, kick=1e-4, kick_gain=0.1))
    for path in paths.values():
        assert path.k == pytest.approx(0.04, abs=1e-9)
        assert path.kick == pytest.approx(1e-4, abs=1e-12)
        assert path.kick_gain == pytest.approx(0.1, abs=1e-9)
        assert path.gain == pytest.approx(HELD.gain, rel=1e-9)
        assert path.third == pytest.approx(HELD.third, abs=1e-9)
    assert max(residual.values()) < 1e-9


def test_equalised_gates_take_sharing_from_top_plates():
    paths, residual = fit_paths(staircase(0.05, equalised=True))
    for path in paths.values():
        assert path.k == pytest.approx(0.05, abs=1e-9)
        assert path.kick_gain == pytest.approx(-1.0, abs=1e-9)
        assert path.gain == pytest.approx(HELD.gain, rel=1e-9)
        assert path.third == pytest.approx(HELD.third, abs=1e-9)
    assert max(residual.values()) < 1e-9


def test_equalised_gates_keep_the_memory_left():
    stairs = staircase(0.05, equalised=True, memory=5e-4)
    paths, _ = fit_paths(stairs)
    parameters = Parameters(a=paths["A"], b=paths["B"])
    held = np.array([model.hold(parameters, np.array([x]), np.array([name]))[0]
                     for x, name in zip(stairs.level, stairs.names)])
    gate = model.share(parameters, held, stairs.names, start=stairs.gate_end[0])
    assert gate[1:] == pytest.approx(stairs.gate_end[1:], abs=1e-9)


# -----------------------------------------------------------------------------
# Samples of a synthetic staircase record
# -----------------------------------------------------------------------------

EDGES       = 18                 # clock edges in the record
FIRST_KEPT  = 3                  # first edge after the release
CLOSING     = 1e-9               # s, mux rise after the edge
CUT_DELAY   = {"A": 150e-12, "B": 180e-12}
STEP_AFTER  = 3e-9               # s, input step after an edge
STEP_EDGES  = (6, 9, 12)         # edges followed by an input step
RECORD_LEVELS = (0.25, -0.5, 0.75, -1.0)


def clock_edge(index):
    return DELAY + index * PERIOD + EDGE / 2


def path_of(index):
    return "A" if (index - FIRST_KEPT) % 2 == 0 else "B"


def pwl(time, points):
    times, values = zip(*sorted(points))
    return np.interp(time, times, values)


def input_level(time):
    level = np.full_like(time, RECORD_LEVELS[0])
    for value, index in zip(RECORD_LEVELS[1:], STEP_EDGES):
        at = clock_edge(index) + STEP_AFTER
        level = np.where(time >= at + 1e-9, value,
                         np.where(time > at, level + (value - level) * (time - at) / 1e-9, level))
    return level


def top_plates(name, level):
    return (0.97 if name == "A" else 0.96) * level + (2e-3 if name == "A" else 1e-3)


def gates(time):
    return 0.1 * np.sin(2 * np.pi * time / 150e-9)


def clock_and_reset(time, edges, stop):
    """Clock of edges + 1 rising edges and the reset release, on time."""
    clock = [(0.0, 0.0)]
    for index in range(edges + 1):
        rise = DELAY + index * PERIOD
        clock += [(rise, 0.0), (rise + EDGE, VDD),
                  (rise + PERIOD / 2, VDD), (rise + PERIOD / 2 + EDGE, 0.0)]
    return {
        "time":     time,
        "v(clk)":   pwl(time, clock),
        "v(rst_n)": pwl(time, [(0.0, 0.0), (RELEASE, 0.0), (RELEASE + EDGE, VDD), (stop, VDD)]),
    }


def staircase_record(swap_paths=False, drop_closing=None):
    stop = clock_edge(EDGES) + 1e-9
    time = np.arange(0.0, stop, STEP)
    columns = clock_and_reset(time, EDGES, stop)

    path = [(0.0, 0.0)]
    muxes = {"A": [(0.0, 0.0)], "B": [(0.0, 0.0)]}
    cuts = {"A": [(0.0, 1.4)], "B": [(0.0, 1.4)]}
    for index in range(FIRST_KEPT, EDGES):
        edge = clock_edge(index)
        name = path_of(index)
        if swap_paths and index > FIRST_KEPT + 4:
            name = "A"
        high = VDD if name == "B" else 0.0
        path += [(edge - EDGE / 2, path[-1][1]), (edge + EDGE / 2, high)]
        if index != drop_closing:
            # a 100 ps rise that passes a tenth of vdd at the closing time
            muxes[name] += [(edge + CLOSING - 10e-12, 0.0), (edge + CLOSING + 90e-12, VDD),
                            (edge + PERIOD - 0.1e-9, VDD), (edge + PERIOD - 0.05e-9, 0.0)]
        fall = edge + CUT_DELAY[name]
        cuts[name] += [(fall - 50e-12, 1.4), (fall + 50e-12, 0.0),
                       (edge + PERIOD + 1e-9, 0.0), (edge + PERIOD + 1.1e-9, 1.4)]
    columns["v(path)"] = pwl(time, path + [(stop, path[-1][1])])

    level = input_level(time)
    columns["v(vinp)"] = COMMON + level / 2
    columns["v(vinn)"] = COMMON - level / 2
    columns["v(voutp)"] = COMMON + (0.95 * gates(time) + 3e-3) / 2
    columns["v(voutn)"] = COMMON - (0.95 * gates(time) + 3e-3) / 2
    columns["v(xdut.gp)"] = COMMON + gates(time) / 2
    columns["v(xdut.gn)"] = COMMON - gates(time) / 2
    for name in model.PATHS:
        top = top_plates(name, level)
        positive, negative = fitting.TOPS[name]
        columns[positive] = COMMON + top / 2
        columns[negative] = COMMON - top / 2
        columns[fitting.MUXES[name]] = pwl(time, muxes[name] + [(stop, 0.0)])
        columns[fitting.CUTS[name]] = pwl(time, cuts[name] + [(stop, 1.4)])
    return Record("memory", columns)


def test_staircase_samples_of_a_known_record():
    stairs = staircase_samples(staircase_record(), VDD)
    indices = np.arange(FIRST_KEPT + fitting.RESET_SAMPLES, EDGES)
    starts = clock_edge(indices)
    ends = starts + fitting.END_READING * PERIOD
    names = np.array([path_of(index) for index in indices])
    level = input_level(starts)

    steps = np.array([clock_edge(index) + STEP_AFTER for index in STEP_EDGES])
    clean = np.array([not np.any((steps + 1e-9 > start - fitting.TRACK_BEFORE) & (steps < end))
                      for start, end in zip(starts, ends)])
    closing = starts + CLOSING

    assert list(stairs.names) == list(names)
    assert stairs.level == pytest.approx(level, abs=1e-12)
    assert list(stairs.clean) == list(clean)
    assert 0 < clean.sum() < len(clean)
    assert stairs.top_before == pytest.approx(
        [top_plates(name, value) for name, value in zip(names, level)], abs=1e-9)
    assert stairs.gate_before == pytest.approx(gates(closing), abs=1e-8)
    assert stairs.gate_end == pytest.approx(gates(ends), abs=1e-8)
    assert stairs.output_end == pytest.approx(0.95 * gates(ends) + 3e-3, abs=1e-8)
    assert stairs.delay == pytest.approx([CUT_DELAY[name] for name in names], abs=1e-13)


def test_staircase_paths_must_alternate():
    with pytest.raises(SamplingError, match="paths do not alternate"):
        staircase_samples(staircase_record(swap_paths=True), VDD)


def test_staircase_needs_one_mux_closing_a_sample():
    with pytest.raises(SamplingError, match="0 mux closings and 1 cut edges of path"):
        staircase_samples(staircase_record(drop_closing=FIRST_KEPT + 4), VDD)


# -----------------------------------------------------------------------------
# Sampling instant against level, from a synthetic triangle record
# -----------------------------------------------------------------------------

TRIANGLE   = model.Triangle(amplitude=1.0, start=40e-9, ramp=21.25e-9, top=1e-12)
RAMP_EDGES = fitting.RAMP_SAMPLES + fitting.RESET_SAMPLES + FIRST_KEPT + 1
PLAIN = Parameters(
    a        = SamplingPath(gain=0.985, offset=1e-3, third=1e-3, delay=590e-12,
                            k=0.05, kick_gain=-1.0),
    b        = SamplingPath(gain=0.990, offset=-1e-3, third=1e-3, delay=600e-12,
                            k=0.05, kick_gain=-1.0),
    buffer   = Buffer(gain=0.94),
    tracking = model.Tracking((0.2, 0.5, 0.8, 1.1, 1.4),
                              (150e-12, 160e-12, 170e-12, 185e-12, 200e-12)),
)
SHARED  = {"aperture0": 220e-12, "aperture1": 0.5e-12, "aperture2": -3e-12}
PLANTED = {"A": SHARED, "B": SHARED}


def ramp_record(parameters, edges=RAMP_EDGES):
    """Clock, reset, path and an output that holds the model's sample of the
    triangle from 1 ns after each edge to 1 ns after the next."""
    stop = clock_edge(edges) + 2e-9
    time = np.arange(0.0, stop, STEP)
    indices = np.arange(FIRST_KEPT, edges)
    names = np.array([path_of(index) for index in indices])
    held = model.run_at(parameters, TRIANGLE, clock_edge(indices), names)
    path = [(0.0, 0.0)]
    output = np.zeros_like(time)
    for index, name, value in zip(indices, names, held):
        edge = clock_edge(index)
        path += [(edge - EDGE / 2, path[-1][1]), (edge + EDGE / 2, VDD if name == "B" else 0.0)]
        output[time >= edge + 1e-9] = value
    columns = clock_and_reset(time, edges, stop)
    columns["v(path)"] = pwl(time, path + [(stop, path[-1][1])])
    columns["v(voutp)"] = COMMON + output / 2
    columns["v(voutn)"] = COMMON - output / 2
    return Record("memory", columns)


def test_triangle_shape():
    times = TRIANGLE.start + np.array([-1e-9, 0.0, 10.625e-9, 21.25e-9, 31.876e-9, 42.501e-9])
    assert TRIANGLE.differential(times) == pytest.approx([-1.0, -1.0, 0.0, 1.0, 0.0, -1.0],
                                                          abs=1e-9)
    rate = 2.0 / 21.25e-9
    assert TRIANGLE.slope(times[1:5] + 1e-12) == pytest.approx([rate, rate, 0.0, -rate])
    steady = TRIANGLE.steady(TRIANGLE.start + np.array([1e-9, 2.5e-9, 19.5e-9, 20e-9, 24e-9]),
                             2e-9, 1.5e-9)
    assert list(steady) == [False, True, True, False, True]


def test_fit_aperture_recovers_the_planted_instant():
    planted = fitting.with_aperture(PLAIN, PLANTED)
    terms, residual = fitting.fit_aperture(ramp_record(planted), PLAIN, TRIANGLE, VDD)
    for name in model.PATHS:
        assert terms[name]["aperture0"] == pytest.approx(PLANTED[name]["aperture0"], abs=0.5e-12)
        assert terms[name]["aperture1"] == pytest.approx(PLANTED[name]["aperture1"], abs=0.3e-12)
        assert terms[name]["aperture2"] == pytest.approx(PLANTED[name]["aperture2"], abs=0.3e-12)
    assert residual < 5e-5


def test_fit_aperture_shares_the_terms_between_the_paths():
    # a path's own constant shows as the mean of the two
    apart = {"A": SHARED, "B": dict(SHARED, aperture0=SHARED["aperture0"] - 4e-12)}
    planted = fitting.with_aperture(PLAIN, apart)
    terms, _ = fitting.fit_aperture(ramp_record(planted), PLAIN, TRIANGLE, VDD)
    assert terms["A"] == terms["B"]
    assert terms["A"]["aperture0"] == pytest.approx(SHARED["aperture0"] - 2e-12, abs=0.5e-12)


def test_fit_aperture_of_the_model_itself_is_zero():
    terms, _ = fitting.fit_aperture(ramp_record(PLAIN), PLAIN, TRIANGLE, VDD)
    for name in model.PATHS:
        for value in terms[name].values():
            assert abs(value) < 1e-15


def test_fit_aperture_ignores_the_planted_terms_of_its_parameters():
    planted = fitting.with_aperture(PLAIN, PLANTED)
    from_plain, _ = fitting.fit_aperture(ramp_record(planted), PLAIN, TRIANGLE, VDD)
    from_planted, _ = fitting.fit_aperture(ramp_record(planted), planted, TRIANGLE, VDD)
    assert from_plain == from_planted


def test_fit_aperture_needs_both_slopes():
    flat = model.Triangle(amplitude=1.0, start=40e-9, ramp=600e-9, top=1e-12)
    with pytest.raises(ModelError, match="0 falling steady samples"):
        fitting.fit_aperture(ramp_record(PLAIN), PLAIN, flat, VDD)
