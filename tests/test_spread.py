# -----------------------------------------------------------------------------
# test_spread.py    Slots and shift sources of the spread bench
# -----------------------------------------------------------------------------

import math
from dataclasses import replace

import numpy as np
import pytest

from holdwell import model, spread
from holdwell.model import Buffer, ModelError, Parameters, SamplingPath, Tone
from holdwell.record import Record
from holdwell.sampling import SamplingError
from holdwell.spectrum import analyse

PERIOD  = 12.5e-9     # s
DELAY   = 2e-9        # s
RELEASE = 30e-9       # s
EDGE    = 100e-12     # s
VDD     = 3.3         # V
COMMON  = 0.8         # V
STEP    = 10e-12      # s, record time step
BENCH   = spread.Bench(period=PERIOD, delay=DELAY, release=RELEASE, common=COMMON)


def parameters(text):
    values = {}
    for line in text.splitlines():
        name, value = line.removeprefix(".param ").split(" = ")
        values[name] = float(value)
    return values


def kind(name):
    return next(kind for kind in spread.KINDS if kind.name == name)


def test_every_kind_has_one_slot():
    placed = [name for slot in spread.SLOTS if slot != "nominal" for name in slot if name]
    assert sorted(placed) == sorted(kind.name for kind in spread.KINDS)
    assert spread.SLOTS[0] == spread.SLOTS[-1] == "nominal"


def test_path_b_kind_is_shifted_one_period_after_its_partner():
    values = parameters(spread.slot_parameters(VDD, BENCH))
    for slot in spread.SLOTS[1:-1]:
        on_a, on_b = slot
        if on_b is None:
            continue
        assert kind(on_a).path == "A" and kind(on_b).path == "B"
        assert math.isclose(values[f"on_{on_b}"] - values[f"on_{on_a}"], PERIOD, rel_tol=1e-6)
        assert math.isclose(values[f"off_{on_b}"] - values[f"on_{on_b}"], 2 * PERIOD, rel_tol=1e-6)


def test_mux_is_on_path_a_in_the_last_slot_with_no_partner():
    # its gate steps reach the buffer gates while path B drives them
    mux = kind("mux")
    assert mux.path == "A"
    assert spread.SLOTS[-2] == ("mux", None)
    assert spread.SLOTS[-3][1] is None


def test_stop_covers_the_last_nominal_slot_of_path_b():
    values = parameters(spread.slot_parameters(VDD, BENCH))
    first = math.ceil((RELEASE - DELAY) / PERIOD) + spread.RESET_SAMPLES
    last_b_reading = DELAY + (first + spread.SLOT_PERIODS * (len(spread.SLOTS) - 1) + 1
                             + spread.END_READING) * PERIOD
    assert values["stop"] > last_b_reading


@pytest.mark.parametrize("name, gate, terminals", [
    ("m7_n", "aux_b", ("topbp", "xpathb_auxp")),
    ("m0", "cut_b", ("xpathb_botp", "xpathb_botn")),
    ("tg_n", "tg_a", ("inp", "topap")),
    ("mux", "mux_a", ("topap", "gp")),
])
def test_nets_of_each_path(name, gate, terminals):
    assert kind(name).gate_net == gate
    assert kind(name).terminal_nets == terminals


def test_shift_source_on_a_path_b_gate():
    devices = "\n".join(f"xm7_{index} xpathb_auxp aux_b topbp vss sg13_hv_nmos w=4u l=0.45u"
                        for index in range(kind("m7_n").count))
    text = f".subckt holdwell_core aux_b topbp vss\n{devices}\n.ends\n"
    kinds = (kind("m7_n"),)
    out = spread.shifted_netlist(text, kinds)
    assert out.count(" aux_b_m7_n topbp ") == kind("m7_n").count
    assert "vshift_m7_n aux_b_m7_n aux_b pwl(" in out


def test_wrong_instance_count_is_an_error():
    text = (".subckt holdwell_core aux_b topbp vss\n"
            "xm7_1 xpathb_auxp aux_b topbp vss sg13_hv_nmos w=4u l=0.45u\n.ends\n")
    with pytest.raises(ModelError, match="m7_n 1"):
        spread.shifted_netlist(text, (kind("m7_n"),))


# -----------------------------------------------------------------------------
# Kit sigma of a kind
# -----------------------------------------------------------------------------

def test_sigma_of_an_input_nmos():
    # 7 mV um over sqrt(8 um x 0.45 um), and 1.8 V overdrive times 3 nm / 0.45 um
    assert kind("tg_n").sigma(VDD) == pytest.approx(math.hypot(3.6893e-3, 12.0e-3), rel=1e-4)


def test_sigma_of_a_pmos_uses_the_channel_level():
    # 4.5 mV um over sqrt(8 um x 0.40 um), and 0.1 V overdrive times 3 nm / 0.40 um
    assert kind("tg_p").sigma(VDD) == pytest.approx(math.hypot(2.5156e-3, 0.75e-3), rel=1e-4)


def test_sigma_of_m0_at_ground():
    # 7 mV um over sqrt(5 um x 0.45 um), and 2.6 V overdrive times 3 nm / 0.45 um
    assert kind("m0").sigma(VDD) == pytest.approx(math.hypot(4.6667e-3, 17.333e-3), rel=1e-4)


def test_sigma_overdrive_has_a_floor():
    # 1.5 V leaves no overdrive above the channel, 50 mV is taken
    assert kind("tg_n").sigma(1.5) == pytest.approx(math.hypot(3.6893e-3, 0.3333e-3), rel=1e-4)


# -----------------------------------------------------------------------------
# Bench values from the deck
# -----------------------------------------------------------------------------

def spread_deck(tmp_path, *changes):
    text = (spread_root() / "benches" / "model_spread.sp").read_text()
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "benches" / "model_spread.sp").write_text(text)
    return tmp_path


def spread_root():
    from holdwell import sfdr80
    return sfdr80.ROOT


def test_bench_values_of_the_deck():
    bench = spread.read_bench()
    assert bench.period == pytest.approx(PERIOD)
    assert bench.delay == pytest.approx(DELAY)
    assert bench.release == pytest.approx(RELEASE)
    assert bench.common == pytest.approx(COMMON)


def test_release_of_the_deck_moves_the_slots(tmp_path):
    root = spread_deck(tmp_path, (".param release = 30n", ".param release = 20n"))
    bench = spread.read_bench(root)
    assert bench.release == pytest.approx(20e-9)
    moved = parameters(spread.slot_parameters(VDD, bench))
    nominal = parameters(spread.slot_parameters(VDD, BENCH))
    for name in (kind.name for kind in spread.KINDS):
        assert moved[f"on_{name}"] == pytest.approx(nominal[f"on_{name}"] - PERIOD)
        assert moved[f"off_{name}"] == pytest.approx(nominal[f"off_{name}"] - PERIOD)


def test_deck_without_release_rejected(tmp_path):
    root = spread_deck(tmp_path, (".param release = 30n", ""))
    with pytest.raises(ModelError, match="no numeric .param release"):
        spread.read_bench(root)


def test_deck_with_an_input_rejected(tmp_path):
    root = spread_deck(tmp_path, ("vsign   sign 0 dc 0.8", "vsign   sign 0 dc 0.7"))
    with pytest.raises(ModelError, match="input is not zero"):
        spread.read_bench(root)


def test_common_mode_follows_the_deck(tmp_path):
    root = spread_deck(tmp_path, ("vsigp   sigp 0 dc 0.8", "vsigp   sigp 0 dc 0.9"),
                       ("vsign   sign 0 dc 0.8", "vsign   sign 0 dc 0.9"))
    assert spread.read_bench(root).common == pytest.approx(0.9)


# -----------------------------------------------------------------------------
# Spreads from a synthetic spread record
# -----------------------------------------------------------------------------

NOMINAL = Parameters(
    a      = SamplingPath(gain=0.99, offset=2.0e-3, k=0.053, kick_gain=-1.0),
    b      = SamplingPath(gain=0.99, offset=1.6e-3, k=0.049, kick_gain=-1.0),
    buffer = Buffer(offset=0.4e-3, gain=0.93),
)
SHIFTS = {"tg_n": 0.9e-3, "tg_p": -0.15e-3, "dummy_n": -1.1e-3, "dummy_p": 0.05e-3,
          "m7_n": 0.6e-3, "m7_p": -0.02e-3, "m0": 0.03e-3, "mux": 0.4e-3}     # V, hold node
PEDESTAL = 2.5e-3       # V, top plates' common mode above the input's
RISES    = (100e-12, 200e-12, 300e-12, 400e-12)     # s, sampling-edge stages
CUT_FALL = 100e-12      # s, cut_a from 1.4 V to 0


def clock_edge(index):
    return DELAY + index * PERIOD + EDGE / 2


def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def pulses(time, rise, high, start, fall=None):
    """A rise of the given time at each clock edge, falling half a period later."""
    fall = rise if fall is None else fall
    points = [(0.0, 0.0)]
    for index in range(int(time[-1] / PERIOD) + 2):
        at = DELAY + index * PERIOD + start
        points += [(at, 0.0), (at + rise, high), (at + PERIOD / 2, high),
                   (at + PERIOD / 2 + fall, 0.0)]
    return pwl(time, points)


def shifted_output(name, shift):
    path = NOMINAL.path(name)
    moved = replace(NOMINAL, **{name.lower(): replace(path, offset=path.offset + shift)})
    return model.dc_output(moved, name)


def spread_record(release=RELEASE):
    """Clock, reset, path and held output of the spread bench, each kind's
    slot holding the output the model gives for its hold-node shift."""
    first = math.ceil((release - DELAY) / PERIOD)
    slots = first + spread.RESET_SAMPLES
    count = slots + spread.SLOT_PERIODS * len(spread.SLOTS) + 3
    stop = clock_edge(count) + 1e-9
    time = np.arange(0.0, stop, STEP)

    held = {}
    for index in range(first, count):
        held[index] = model.dc_output(NOMINAL, "A" if (index - first) % 2 == 0 else "B")
    for each in spread.KINDS:
        index = slots + spread.SLOT_PERIODS * spread.slot_of(each) + (each.path == "B")
        held[index] = shifted_output(each.path, SHIFTS[each.name])

    path, output = [(0.0, 0.0)], [(0.0, 0.0)]
    for index in range(first, count):
        edge = clock_edge(index)
        high = VDD if (index - first) % 2 else 0.0
        path += [(edge, path[-1][1]), (edge + 100e-12, high)]
        output += [(edge, output[-1][1]), (edge + 100e-12, held[index])]
    path.append((stop, path[-1][1]))
    output.append((stop, output[-1][1]))
    differential = pwl(time, output)

    columns = {
        "time":     time,
        "v(clk)":   pulses(time, EDGE, VDD, 0.0),
        "v(rst_n)": pwl(time, [(0.0, 0.0), (release, 0.0), (release + EDGE, VDD), (stop, VDD)]),
        "v(path)":  pwl(time, path),
        "v(voutp)": COMMON + differential / 2,
        "v(voutn)": COMMON - differential / 2,
        "v(xdut.topap)": np.full_like(time, COMMON + PEDESTAL),
        "v(xdut.topan)": np.full_like(time, COMMON + PEDESTAL),
        spread.CUT: 1.4 - pulses(time, CUT_FALL, 1.4, 0.0),
    }
    for (stage, *_), rise in zip(spread.EDGE_STAGES, RISES):
        columns[f"v({stage})"] = pulses(time, rise, VDD, 0.0)
    return Record("memory", columns)


@pytest.fixture(scope="module")
def nominal_spreads():
    return spread.spreads(spread_record(), VDD, BENCH, NOMINAL)


def test_each_kind_gives_its_hold_node_shift(nominal_spreads):
    for each in spread.KINDS:
        expected = abs(SHIFTS[each.name]) * math.sqrt(each.sides / each.count)
        assert nominal_spreads.offsets[each.name] == pytest.approx(expected, rel=1e-6), each.name


def test_hold_capacitor_share_from_the_pedestal(nominal_spreads):
    ratio = 0.01 / 12.86 * math.sqrt(2.0 / 4)      # one unit's sigma, four units a side
    assert nominal_spreads.offsets["ch"] == pytest.approx(PEDESTAL * ratio, rel=1e-6)


def test_gain_spread_follows_sharing(nominal_spreads):
    ratio = 0.01 / 12.86 * math.sqrt(2.0 / 4)
    assert nominal_spreads.gain == pytest.approx(NOMINAL.a.k * ratio, rel=1e-6)


def test_offset_is_the_quadrature_sum(nominal_spreads):
    shares = nominal_spreads.offsets.values()
    assert nominal_spreads.offset == pytest.approx(math.sqrt(sum(v**2 for v in shares)), rel=1e-12)
    assert nominal_spreads.resolution == pytest.approx(0.0, abs=1e-12)


def test_delay_shares_follow_the_edge_slopes(nominal_spreads):
    m0 = kind("m0")
    assert nominal_spreads.delays["m0"] == pytest.approx(
        m0.sigma(VDD) / math.sqrt(m0.count) / (1.4 / CUT_FALL), rel=1e-3)
    # cut2 drives an 8 um x 0.45 um NMOS: 3.69 mV of threshold and the
    # 2.6 V overdrive times 3 nm / (2 x 0.45 um) of current
    shift = math.hypot(3.6893e-3, 8.6667e-3)
    assert nominal_spreads.delays["cut2"] == pytest.approx(shift / (VDD / RISES[3]), rel=1e-3)


def test_model_offset_matches_the_measured_one(nominal_spreads):
    # Path A drawn at one sigma moves its output as far as the readings of
    # every kind on path A, scaled to one device set, add up to.
    measured = [(shifted_output("A", SHIFTS[each.name])
                 - model.dc_output(NOMINAL, "A")) * math.sqrt(each.sides / each.count)
                for each in spread.KINDS]
    through = NOMINAL.buffer.gain * (1.0 - NOMINAL.a.k)
    measured.append(through * nominal_spreads.offsets["ch"])
    drawn = replace(NOMINAL, a=replace(NOMINAL.a, offset=NOMINAL.a.offset + nominal_spreads.offset))
    moved = model.dc_output(drawn, "A") - model.dc_output(NOMINAL, "A")
    assert moved == pytest.approx(math.sqrt(sum(v**2 for v in measured)), rel=1e-6)


def test_record_of_another_release_is_rejected():
    with pytest.raises(SamplingError, match="outside its shift"):
        spread.spreads(spread_record(release=20e-9), VDD, BENCH, NOMINAL)


def test_moved_release_in_record_and_deck_agrees(nominal_spreads):
    bench = replace(BENCH, release=20e-9)
    moved = spread.spreads(spread_record(release=20e-9), VDD, bench, NOMINAL)
    assert moved.offsets == pytest.approx(nominal_spreads.offsets, rel=1e-9)


# -----------------------------------------------------------------------------
# Seeds of the model
# -----------------------------------------------------------------------------

SAMPLES = 128
CYCLES  = 31
TONE    = Tone(frequency=CYCLES * 80e6 / SAMPLES, amplitude=1.0, rate=80e6)
DRAWS   = 24
SEED    = 7


def no_spreads(**values):
    fields = dict(offset=0.0, delay=0.0, gain=0.0, offsets={}, delays={}, resolution=0.0)
    fields.update(values)
    return spread.Spreads(**fields)


def normal_draws():
    generator = np.random.default_rng(SEED)
    return np.array([generator.normal(size=(2, 3)) for _ in range(DRAWS)])


def test_zero_spreads_give_the_nominal_model():
    parameters = replace(NOMINAL, a=replace(NOMINAL.a, gain=1.002), b=replace(NOMINAL.b, gain=0.998))
    drawn = spread.seeds(parameters, TONE, no_spreads(), DRAWS, SAMPLES, CYCLES, SEED)
    nominal = analyse(model.run(parameters, TONE, SAMPLES), CYCLES)
    assert drawn["sndr_worst_db"] == pytest.approx(nominal.sndr_db, abs=1e-9)
    assert drawn["image_3sigma_dbc"] == pytest.approx(nominal.image_dbc, abs=1e-9)
    offset = model.dc_output(parameters, "A") - model.dc_output(parameters, "B")
    assert drawn["offset_mean_mv"] == pytest.approx(1e3 * offset, abs=1e-9)
    assert drawn["offset_sigma_mv"] == pytest.approx(0.0, abs=1e-12)


def test_offset_spread_draws_the_inter_path_offset():
    ideal = Parameters(a=SamplingPath(gain=1.0, offset=0.0), b=SamplingPath(gain=1.0, offset=0.0))
    sigma = 0.3e-3
    drawn = spread.seeds(ideal, TONE, no_spreads(offset=sigma), DRAWS, SAMPLES, CYCLES, SEED)
    draws = normal_draws()
    offset = sigma * (draws[:, 0, 0] - draws[:, 1, 0])
    assert drawn["offset_mean_mv"] == pytest.approx(1e3 * np.mean(offset), rel=1e-9)
    assert drawn["offset_sigma_mv"] == pytest.approx(1e3 * np.std(offset), rel=1e-9)


def test_gain_spread_sets_the_image_at_three_sigma():
    ideal = Parameters(a=SamplingPath(gain=1.0, offset=0.0), b=SamplingPath(gain=1.0, offset=0.0))
    sigma = 1e-3
    drawn = spread.seeds(ideal, TONE, no_spreads(gain=sigma), DRAWS, SAMPLES, CYCLES, SEED)
    draws = normal_draws()
    image = sigma * np.abs(draws[:, 0, 2] - draws[:, 1, 2]) / 2
    expected = 20 * math.log10(np.mean(image) + 3 * np.std(image))
    assert drawn["image_3sigma_dbc"] == pytest.approx(expected, abs=0.02)
