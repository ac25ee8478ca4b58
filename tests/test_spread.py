# -----------------------------------------------------------------------------
# test_spread.py    Slots and shift sources of the spread bench
# -----------------------------------------------------------------------------

import math
import re
from dataclasses import replace

import numpy as np
import pytest

from holdwell import model, spread
from holdwell.model import Buffer, ModelError, Parameters, SamplingPath, Tone
from holdwell.record import Record, RecordError, read_record
from holdwell.sampling import SamplingError, crossings
from holdwell.spectrum import analyse

PERIOD  = 12.5e-9     # s
DELAY   = 2e-9        # s
RELEASE = 30e-9       # s
EDGE    = 100e-12     # s
VDD     = 3.3         # V
COMMON  = 0.8         # V
STEP    = 10e-12      # s, record time step
BENCH   = spread.Bench(period=PERIOD, delay=DELAY, release=RELEASE, common=COMMON)
LEVEL   = 0.8         # V, differential input of the level runs
LEVEL_BENCH = spread.LevelBench(period=PERIOD, delay=DELAY, release=RELEASE, common=COMMON,
                                plus=LEVEL, minus=-LEVEL)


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



def output_columns(time, release, stop, path, differential):
    """Clock, reset, path and output columns of a record, the output given
    as a differential waveform about COMMON."""
    return {
        "time":     time,
        "v(clk)":   pulses(time, EDGE, VDD, 0.0),
        "v(rst_n)": pwl(time, [(0.0, 0.0), (release, 0.0), (release + EDGE, VDD), (stop, VDD)]),
        "v(path)":  pwl(time, path),
        "v(voutp)": COMMON + differential / 2,
        "v(voutn)": COMMON - differential / 2,
    }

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
        **output_columns(time, release, stop, path, differential),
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


# -----------------------------------------------------------------------------
# Phase drivers in the netlist
# -----------------------------------------------------------------------------

def schematic_text():
    """The leaf cells and the clock generator as one netlist, the way signoff
    passes the schematic cells."""
    root = spread_root() / "circuits"
    files = [*sorted((root / "cells").glob("*.spice")), root / "holdwell_clkgen.spice"]
    return "\n".join(line for path in files for line in path.read_text().splitlines()
                     if not line.lstrip().lower().startswith(".include"))


def block_range(lines, name):
    start = next(index for index, line in enumerate(lines)
                 if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    return start, end


def block(text, name):
    """Lines of one subcircuit, .subckt to .ends."""
    lines = text.splitlines()
    start, end = block_range(lines, name)
    return lines[start:end + 1]


def test_every_driver_is_found_in_the_clock_generator():
    sized = spread.driver_sizes(schematic_text())
    assert [driver.name for driver in sized] == [driver.name for driver in spread.LEVEL_DRIVERS]
    assert all(driver.width > 0 and driver.length > 0 for driver in sized)


def test_each_path_has_its_own_copy_with_its_drivers_shifted():
    text = schematic_text()
    out = spread.shifted_netlist(text, (), spread.driver_sizes(text))
    for path, instance in spread.PHASE_INSTANCES.items():
        copy = "\n".join(block(out, f"holdwell_phases_{path.lower()}"))
        for driver in spread.LEVEL_DRIVERS:
            source = f"vshift_{driver.name} "
            assert (source in copy) == (driver.path == path), (path, driver.name)
        pointed = [line for line in out.splitlines() if line.startswith(f"{instance} ")]
        assert len(pointed) == 1 and pointed[0].endswith(f" holdwell_phases_{path.lower()}")


def test_shifted_gate_of_a_driver():
    text = schematic_text()
    out = spread.shifted_netlist(text, (), spread.driver_sizes(text))
    copy = block(out, "holdwell_phases_a")
    cut1 = [line for line in copy if line.startswith("xcut1_")]
    assert cut1[0].split()[:6] == ["xcut1_xn", "cut1", "cutoff_cut1_n", "vss", "vss",
                                   "sg13_hv_nmos"]
    assert cut1[1].split()[:6] == ["xcut1_xp", "cut1", "cutoff", "vdd", "vdd", "sg13_hv_pmos"]
    assert any(line.startswith("vshift_cut1_n cutoff_cut1_n cutoff pwl(") for line in copy)


def test_everything_else_is_left_as_it_was():
    text = schematic_text()
    out = spread.shifted_netlist(text, (), spread.driver_sizes(text)).splitlines()
    copies = {}
    for path in "AB":
        start, end = block_range(out, f"holdwell_phases_{path.lower()}")
        copies[path] = out[start:end + 1]
        # each copy follows a blank line
        del out[start - 1:end + 1]
    original = text.splitlines()
    # the two phases instances take two lines each in the schematic
    pointed = [index for index, line in enumerate(original) if line.startswith("xphases_")]
    expected = [line for index, line in enumerate(original)
                if index not in pointed and index - 1 not in pointed]
    assert [line for line in out if not line.startswith("xphases_")] == expected

    # a copy holds every instance that it does not write out, as it was
    for path, copy in copies.items():
        shifted = {driver.instance for driver in spread.LEVEL_DRIVERS if driver.path == path}
        kept = [line for line in block(text, "holdwell_phases")
                if line.startswith("x") and line.split()[0] not in shifted]
        assert len(kept) > 20 and all(line in copy for line in kept)


# ---- a small clock generator --------------------------------------------------------------
SMALL = """\
.subckt holdwell_inverter a y vdd vss wn=1u wp=2u lengthn=0.45u lengthp=0.4u ng=1
xn y a vss vss sg13_hv_nmos w={wn} l={lengthn} ng={ng}
xp y a vdd vdd sg13_hv_pmos w={wp} l={lengthp} ng={ng}
.ends holdwell_inverter
.subckt holdwell_nand2 a b y vdd vss wn=2u wp=2u
xna y a stack vss sg13_hv_nmos w={wn} l=0.45u
xnb stack b vss vss sg13_hv_nmos w={wn} l=0.45u
xpa y a vdd vdd sg13_hv_pmos w={wp} l=0.4u
xpb y b vdd vdd sg13_hv_pmos w={wp} l=0.4u
.ends holdwell_nand2
.subckt holdwell_phases clk en cut vdd vss
.param wide=3u  gap=1.1u
xsteer clk en start vdd vss holdwell_nand2 wn=4u wp=2u   $ fast fall
xone   start cut
+ vdd vss holdwell_inverter wn={2*wide} wp={wide} lengthn={gap} ng=2
.ends holdwell_phases
.subckt holdwell_clkgen clk en_a en_b cut_a cut_b vdd vss
xphases_a clk en_a cut_a vdd vss holdwell_phases
xphases_b clk en_b
+ cut_b vdd vss holdwell_phases
.ends holdwell_clkgen
"""
SMALL_DRIVERS = (spread.Driver("steer_n", "xsteer", "xna", "nmos", path="A"),
                 spread.Driver("one_n",   "xone",   "xn",  "nmos", path="B"),
                 spread.Driver("one_p",   "xone",   "xp",  "pmos", path="B"))


def test_sizes_of_a_driver_from_its_instance():
    steer, one_n, one_p = spread.driver_sizes(SMALL, SMALL_DRIVERS)
    assert (steer.width, steer.length) == pytest.approx((4.0, 0.45))
    # fingers of one instance share one draw, so the width is the instance's
    assert (one_n.width, one_n.length) == pytest.approx((6.0, 1.1))
    assert (one_p.width, one_p.length) == pytest.approx((3.0, 0.4))


def test_written_out_instance_keeps_its_nodes_and_sizes():
    out = spread.shifted_netlist(SMALL, (), spread.driver_sizes(SMALL, SMALL_DRIVERS))
    copy_a = block(out, "holdwell_phases_a")
    assert "xsteer_xna start clk_steer_n xsteer_stack vss sg13_hv_nmos w=4e-06 l=4.5e-07" in copy_a
    assert "xsteer_xnb xsteer_stack en vss vss sg13_hv_nmos w=4e-06 l=4.5e-07" in copy_a
    copy_b = block(out, "holdwell_phases_b")
    assert "xone_xn cut start_one_n vss vss sg13_hv_nmos w=6e-06 l=1.1e-06 ng=2" in copy_b
    assert "xone_xp cut start_one_p vdd vdd sg13_hv_pmos w=3e-06 l=4e-07 ng=2" in copy_b
    assert not any(line.startswith("xone_") for line in copy_a)
    assert "xphases_b clk en_b cut_b vdd vss holdwell_phases_b" in out.splitlines()


def test_sigma_of_a_driver():
    # 7 mV um over sqrt(0.6 um x 1.1 um), and 2.6 V times 3 nm / (2 x 1.1 um)
    driver = replace(SMALL_DRIVERS[0], width=0.6, length=1.1)
    assert driver.sigma(VDD) == pytest.approx(math.hypot(8.6164e-3, 3.5455e-3), rel=1e-4)


def test_driver_without_a_size_has_no_sigma():
    with pytest.raises(ModelError, match="no size read from the netlist for steer_n"):
        SMALL_DRIVERS[0].sigma(VDD)


@pytest.mark.parametrize("change, message", [
    ({"instance": "xtgb0"},           r"instance xtgb0 of steer_n is not in holdwell_phases"),
    ({"device": "xnc"},               r"the cell of xsteer has no device xnc for steer_n"),
    ({"model": "pmos"},               r"xsteer device xna is nmos, the driver table has pmos"),
])
def test_wrong_driver_table_entry_is_an_error(change, message):
    drivers = (replace(SMALL_DRIVERS[0], **change),)
    with pytest.raises(ModelError, match=message):
        spread.driver_sizes(SMALL, drivers)


@pytest.mark.parametrize("count", [1, 3])
def test_wrong_parallel_count_in_the_real_clock_generator_is_an_error(count):
    # tg1 is four instances in parallel
    drivers = tuple(replace(driver, count=count) if driver.name == "tg1_p" else driver
                    for driver in spread.LEVEL_DRIVERS)
    with pytest.raises(ModelError, match=f"xtg1a of tg1_p has 4 instances in parallel, "
                                         f"the driver table has {count}"):
        spread.driver_sizes(schematic_text(), drivers)


def test_share_of_a_repeated_stage_counts_every_instance():
    # one of four instances is shifted by its own sigma, and the four draw apart
    driver = next(driver for driver in spread.LEVEL_DRIVERS if driver.name == "tg1_p")
    assert driver.count == 4 and driver.scale == pytest.approx(2.0)
    single = next(driver for driver in spread.LEVEL_DRIVERS if driver.name == "tgoff_p")
    assert single.count == 1 and single.scale == 1.0


def test_wrong_instance_name_in_the_real_clock_generator_is_an_error():
    # the earlier tgb chain had a stage xtgb0 ahead of xtgb1
    drivers = tuple(replace(driver, instance="xtgb0") if driver.name == "tgb1_n" else driver
                    for driver in spread.LEVEL_DRIVERS)
    with pytest.raises(ModelError, match="instance xtgb0 of tgb1_n is not in holdwell_phases"):
        spread.shifted_netlist(schematic_text(), (), drivers)


@pytest.mark.parametrize("old, new, message", [
    (".subckt holdwell_phases ", ".subckt holdwell_chains ", "no subcircuit holdwell_phases"),
    ("xphases_a clk", "xchains_a clk", "no instance xphases_a of holdwell_phases"),
    (".subckt holdwell_nand2 ", ".subckt holdwell_nand9 ", "cell holdwell_nand2 of xsteer is not"),
    ("wp={wide}", "wp={broad}", "broad in the value '{broad}' is not a known parameter"),
    ("wn=4u wp=2u", "wn=4u wp=2u speed=1", "xsteer sets speed, which cell holdwell_nand2"),
])
def test_netlist_without_what_the_table_needs_is_an_error(old, new, message):
    assert old in SMALL
    with pytest.raises(ModelError, match=re.escape(message)):
        spread.shifted_netlist(SMALL.replace(old, new), (), SMALL_DRIVERS)


@pytest.mark.parametrize("text, value", [
    ("2u", 2e-6), ("{2*wide}", 6e-6), ("0.45U", 0.45e-6), ("1meg", 1e6),
    ("{(wide + 1u) / 2}", 2e-6), ("-4.5e-7", -4.5e-7),
])
def test_values_of_the_netlist(text, value):
    assert spread.evaluate(text, {"wide": 3e-6}) == pytest.approx(value)


@pytest.mark.parametrize("text", ["2x", "{wide**2}", "{1/0}", "{wide,1}"])
def test_unreadable_value_is_an_error(text):
    with pytest.raises(ModelError, match="cannot read the value"):
        spread.evaluate(text, {"wide": 3e-6})


# -----------------------------------------------------------------------------
# Slots and deck of the level runs
# -----------------------------------------------------------------------------

def test_every_driver_and_level_kind_has_one_slot():
    names = spread.placed(spread.LEVEL_SLOTS)
    assert sorted(names) == sorted(entry.name for entry in spread.LEVEL_ENTRIES)
    assert {driver.name for driver in spread.DRIVERS} <= set(names)
    assert [slot for slot in spread.LEVEL_SLOTS if not isinstance(slot, tuple)] == \
        ["settle", "settle", "settle", "nominal", "nominal"]
    assert spread.LEVEL_SLOTS[3] == spread.LEVEL_SLOTS[-1] == "nominal"


def test_last_level_slot_has_no_path_b_partner():
    # its path B window would hold the closing nominal slot's path A sample
    assert spread.LEVEL_SLOTS[-2][1] is None


def test_level_deck_windows_pass_their_own_check():
    windows, stop = spread.slot_windows(LEVEL_BENCH, spread.LEVEL_ENTRIES, spread.LEVEL_SLOTS)
    first = math.ceil((RELEASE - DELAY) / PERIOD) + spread.RESET_SAMPLES
    starts = DELAY + EDGE / 2 + (first + 2 * np.arange(len(spread.LEVEL_SLOTS))) * PERIOD
    spread.check_windows(starts, PERIOD, LEVEL_BENCH, spread.LEVEL_ENTRIES, spread.LEVEL_SLOTS)
    assert stop > starts[-1] + (1 + spread.END_READING) * PERIOD


def test_bench_values_of_the_level_deck():
    bench = spread.read_level_bench()
    assert (bench.period, bench.delay, bench.release) == pytest.approx((PERIOD, DELAY, RELEASE))
    assert bench.common == pytest.approx(COMMON)
    assert (bench.plus, bench.minus) == pytest.approx((0.8, -0.8))


def level_deck(tmp_path, old, new):
    text = (spread_root() / "benches" / "model_spread_level.sp").read_text()
    assert old in text
    (tmp_path / "benches").mkdir(exist_ok=True)
    (tmp_path / "benches" / "model_spread_level.sp").write_text(text.replace(old, new))
    return tmp_path


@pytest.mark.parametrize("old, new, message", [
    ("dc {common-polarity*level/2}", "dc {common+polarity*level/2}", "not positive at polarity 1"),
    ("dc {common+polarity*level/2}", "dc {common+polarity*level}", "common mode follows the"),
    ("dc {common+polarity*level/2}", "dc {common+polarity*swing/2}", "swing in the value"),
    (".param release = 30n", "", "no numeric .param release"),
])
def test_level_deck_without_opposite_inputs_rejected(tmp_path, old, new, message):
    with pytest.raises(ModelError, match=message):
        spread.read_level_bench(level_deck(tmp_path, old, new))


def test_level_decks_of_the_command(tmp_path, monkeypatch):
    from holdwell import sfdr80
    netlist = tmp_path / "cells.spice"
    netlist.write_text(schematic_text())
    run = tmp_path / "run"
    run.mkdir()
    env = sfdr80.Environment(tmp_path / "header.spice", netlist, run, "tt", VDD)
    # the schematic text holds no extracted core, so only the drivers are shifted
    monkeypatch.setattr(spread, "LEVEL_KINDS", ())
    for name, polarity in sfdr80.LEVEL_RUNS.items():
        deck = sfdr80.spread_deck(env, name)
        lines = deck.splitlines()
        assert lines[0] == "holdwell model_spread_level testbench"
        assert lines[1] == f".param polarity = {polarity}"
        assert sum(line.startswith(f"wrdata {name}.txt ") for line in lines) == 1
        assert ".param shift_tg2_n = " in deck and ".param stop = " in deck
    assert "holdwell_phases_a" in (run / "cells_spread_level.spice").read_text()


# -----------------------------------------------------------------------------
# Gain and delay shares from synthetic level records
# -----------------------------------------------------------------------------

CUT_DELAY = {"A": 250e-12, "B": 238e-12}       # s, clock edge to cut at mid-supply
FALL      = 50e-12                              # s, cut from vdd to 0


def known_changes(swap):
    """A relative gain change, an offset that the swing must cancel, and a
    cut shift of each run (plus, minus), different for every entry. With swap
    the entries on path A and B of each slot exchange their values."""
    changes = {}
    for index, slot in enumerate(spread.LEVEL_SLOTS):
        if not isinstance(slot, tuple):
            continue
        values = [(4e-5 * index + 1e-5, 0.3e-3, (0.10e-12 * index, 0.12e-12 * index)),
                  (-(2e-5 * index + 3e-5), -0.2e-3, (-0.30e-12, -0.20e-12))]
        if swap:
            values.reverse()
        for name, value in zip(slot, values):
            if name:
                changes[name] = value
    return changes


def held(path, polarity, gain=0.0, offset=0.0):
    sampling = NOMINAL.path(path)
    moved = replace(sampling, gain=sampling.gain * (1.0 + gain), offset=sampling.offset + offset)
    return model.dc_output(replace(NOMINAL, **{path.lower(): moved}), path, polarity * LEVEL)


def falls(time, edges):
    """vdd, falling through mid-supply at each of edges, back up 2 ns later."""
    points = [(0.0, VDD)]
    for at in sorted(edges):
        points += [(at - FALL / 2, VDD), (at + FALL / 2, 0.0), (at + 2e-9, 0.0),
                   (at + 2e-9 + FALL, VDD)]
    return pwl(time, points)


def level_record(polarity, changes, release=RELEASE, drift=0.0):
    """Held output of the level runs, each entry's slot moved by its known
    change, and every output scaled by 1 + drift per slot from the first."""
    first = math.ceil((release - DELAY) / PERIOD)
    slots = first + spread.RESET_SAMPLES
    count = slots + spread.SLOT_PERIODS * len(spread.LEVEL_SLOTS) + 3
    stop = clock_edge(count) + 1e-9
    time = np.arange(0.0, stop, STEP)
    run = 0 if polarity > 0 else 1

    output, moved = {}, {}
    for index in range(first, count):
        output[index] = held("A" if (index - first) % 2 == 0 else "B", polarity)
    for entry in spread.LEVEL_ENTRIES:
        index = slots + spread.SLOT_PERIODS * spread.slot_of(entry, spread.LEVEL_SLOTS) \
            + (entry.path == "B")
        gain, offset, shifts = changes[entry.name]
        output[index] = held(entry.path, polarity, gain / entry.scale, offset)
        moved[index] = shifts[run] / entry.scale

    path, differential = [(0.0, 0.0)], [(0.0, 0.0)]
    cuts = {"A": [], "B": []}
    for index in range(first, count):
        edge = clock_edge(index)
        side = "B" if (index - first) % 2 else "A"
        path += [(edge, path[-1][1]), (edge + 100e-12, VDD if side == "B" else 0.0)]
        scale = 1.0 + drift * (index - slots) / spread.SLOT_PERIODS
        differential += [(edge, differential[-1][1]), (edge + 100e-12, scale * output[index])]
        cuts[side].append(edge + CUT_DELAY[side] + moved.get(index, 0.0))
    path.append((stop, path[-1][1]))
    differential.append((stop, differential[-1][1]))
    values = pwl(time, differential)

    return Record("memory", {
        **output_columns(time, release, stop, path, values),
        "v(xdut.cut_a)": falls(time, cuts["A"]),
        "v(xdut.cut_b)": falls(time, cuts["B"]),
    })


def level_records(swap=False, **changes):
    known = known_changes(swap)
    return level_record(1, known, **changes), level_record(-1, known, **changes), known


@pytest.mark.parametrize("swap", [False, True])
def test_each_device_gives_its_gain_and_delay_share(swap):
    plus, minus, known = level_records(swap)
    shares = spread.level_shares(plus, minus, VDD, LEVEL_BENCH, NOMINAL)
    for entry in spread.LEVEL_ENTRIES:
        gain, _, shifts = known[entry.name]
        assert shares.gains[entry.name] == pytest.approx(abs(gain), rel=1e-6), entry.name
        if isinstance(entry, spread.Driver):
            assert shares.delays[entry.name] == pytest.approx(abs(np.mean(shifts)), abs=2e-16), \
                entry.name
        else:
            assert entry.name not in shares.delays
    assert shares.gain_resolution == pytest.approx(0.0, abs=1e-12)
    assert shares.delay_resolution == pytest.approx(0.0, abs=1e-16)


def test_drift_of_the_swing_is_taken_out():
    plus, minus, known = level_records(drift=20e-6)
    shares = spread.level_shares(plus, minus, VDD, LEVEL_BENCH, NOMINAL)
    for entry in spread.LEVEL_ENTRIES:
        assert shares.gains[entry.name] == pytest.approx(abs(known[entry.name][0]), rel=1e-3)
    nominal = [index for index, slot in enumerate(spread.LEVEL_SLOTS) if slot == "nominal"]
    assert shares.gain_resolution == pytest.approx(20e-6 * (nominal[1] - nominal[0]), rel=1e-3)


def test_model_gain_of_a_driver_gives_back_its_share():
    # Path B drawn at one share of a driver moves its swing as far as the
    # driver's slot of the level records does.
    plus, minus, known = level_records()
    shares = spread.level_shares(plus, minus, VDD, LEVEL_BENCH, NOMINAL)
    name = next(entry.name for entry in spread.LEVEL_DRIVERS if entry.path == "B")
    drawn = replace(NOMINAL, b=replace(NOMINAL.b, gain=NOMINAL.b.gain * (1 + shares.gains[name])))
    swing = model.dc_output(drawn, "B", LEVEL) - model.dc_output(drawn, "B", -LEVEL)
    nominal = model.dc_output(NOMINAL, "B", LEVEL) - model.dc_output(NOMINAL, "B", -LEVEL)
    assert swing / nominal - 1 == pytest.approx(abs(known[name][0]), rel=1e-6)


def test_measured_sums_take_the_capacitors_and_m0():
    plus, minus, _ = level_records()
    shares = spread.level_shares(plus, minus, VDD, LEVEL_BENCH, NOMINAL)
    zero = spread.spreads(spread_record(), VDD, BENCH, NOMINAL)
    total = spread.measured(zero, shares)
    gains = [*shares.gains.values(), zero.gain]
    delays = [*shares.delays.values(), zero.delays["m0"]]
    assert total.gain == pytest.approx(math.sqrt(sum(v**2 for v in gains)), rel=1e-12)
    assert total.delay == pytest.approx(math.sqrt(sum(v**2 for v in delays)), rel=1e-12)
    assert total.offset == zero.offset and total.offsets == zero.offsets
    assert set(total.gains) == {*shares.gains, "ch"}
    assert set(total.delays) == {*shares.delays, "m0"}


def test_swapped_level_records_are_rejected():
    plus, minus, _ = level_records()
    with pytest.raises(SamplingError, match="path A does not hold a higher output"):
        spread.level_shares(minus, plus, VDD, LEVEL_BENCH, NOMINAL)


def test_level_record_of_another_release_is_rejected():
    plus, minus, _ = level_records(release=20e-9)
    with pytest.raises(SamplingError, match="outside its shift"):
        spread.level_shares(plus, minus, VDD, LEVEL_BENCH, NOMINAL)


def test_level_record_without_a_cut_column_fails():
    plus, minus, _ = level_records()
    columns = {name: plus[name] for name in plus if name != "v(xdut.cut_b)"}
    with pytest.raises(RecordError, match="no column 'v\\(xdut.cut_b\\)'"):
        spread.level_shares(Record("memory", columns), minus, VDD, LEVEL_BENCH, NOMINAL)


def test_cut_that_does_not_fall_fails():
    plus, minus, _ = level_records()
    columns = dict(plus)
    columns["v(xdut.cut_a)"] = np.full_like(plus.time, VDD)
    with pytest.raises(SamplingError, match="v\\(xdut.cut_a\\) does not fall"):
        spread.level_shares(Record("memory", columns), minus, VDD, LEVEL_BENCH, NOMINAL)


def write_record(path, record, garble=None):
    names = list(record)
    rows = np.column_stack([record[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    if garble:
        row, column, text = garble
        fields = lines[row].split()
        fields[column] = text
        lines[row] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("garble, message", [
    ((4000, 6, "1.4O00000e+00"), "non-numeric entry '1.4O00000e\\+00'"),
    ((0, 7, "v(xdut.cut_c)"),    "no column 'v\\(xdut.cut_b\\)'"),
])
def test_garbled_level_record_file_fails(tmp_path, garble, message):
    plus, _, _ = level_records()
    path = write_record(tmp_path / "spread_plus.txt", plus, garble)
    with pytest.raises(RecordError, match=message):
        read_record(path, spread.LEVEL_COLUMNS)


def test_crossing_read_off_the_cubic_of_a_coarse_edge():
    # an edge of about 60 ps from 90 to 10 %, in steps of 10 ps as the cut
    # edges of the spread benches are, crossed at every phase of the steps
    errors = {"linear": [], "cubic": []}
    for phase in np.linspace(0.0, 10e-12, 21):
        time = np.arange(0.0, 1e-9, 10e-12)
        centre = 0.43e-9 + phase
        wave = VDD / 2 * (1 - np.tanh((time - centre) / 27e-12))
        for threshold in (0.8, VDD / 2, 2.4):
            exact = centre + 27e-12 * np.arctanh(1 - 2 * threshold / VDD)
            errors["linear"].append(crossings(time, wave, threshold, rising=False)[0] - exact)
            errors["cubic"].append(spread.edge_times(time, wave, threshold, rising=False)[0]
                                   - exact)
    linear, cubic = (np.max(np.abs(values)) for values in errors.values())
    assert cubic < 0.2e-12 and cubic < 0.5 * linear


def test_spread_figures_of_the_command(tmp_path, monkeypatch):
    from holdwell import sfdr80
    monkeypatch.setattr(sfdr80, "SEEDS", 8)
    write_record(tmp_path / "spread.txt", spread_record())
    plus, minus, known = level_records()
    write_record(tmp_path / "spread_plus.txt", plus)
    write_record(tmp_path / "spread_minus.txt", minus)
    env = sfdr80.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                             "tt", VDD)
    figures = sfdr80.spread_figures(env, NOMINAL, TONE)

    kept = ["model_sndr_worst_db", "model_image_3sigma_dbc", "model_offset_mean_mv",
            "model_offset_sigma_mv", "model_path_offset_sigma_mv", "model_path_delay_sigma_ps",
            "model_path_gain_sigma", "model_spread_resolution_uv", "model_sigma_ch_uv",
            *(f"model_sigma_{each.name}_uv" for each in spread.KINDS),
            *(f"model_sigma_{stage.rsplit('.', 1)[-1]}_ps" for stage, *_ in spread.EDGE_STAGES),
            "model_sigma_m0_ps"]
    assert set(kept) <= set(figures)
    assert all(math.isfinite(value) for value in figures.values())

    gain, delay = figures["model_path_gain_sigma"], figures["model_path_delay_sigma_ps"]
    assert figures["model_gain_difference_sigma_pct"] == pytest.approx(100 * math.sqrt(2) * gain)
    assert figures["model_cut_skew_sigma_ps"] == pytest.approx(math.sqrt(2) * delay)
    # the files hold eight digits, as the simulator writes them
    for entry in spread.LEVEL_ENTRIES:
        share = abs(known[entry.name][0])
        assert figures[f"model_gain_{entry.name}_ppm"] == pytest.approx(1e6 * share, rel=1e-3)
        if isinstance(entry, spread.Driver):
            shift = abs(np.mean(known[entry.name][2]))
            assert figures[f"model_delay_{entry.name}_ps"] == pytest.approx(1e12 * shift, abs=1e-3)
    shares = [figures[f"model_gain_{name}_ppm"] for name in (*known, "ch")]
    assert gain == pytest.approx(1e-6 * math.sqrt(sum(v**2 for v in shares)), rel=1e-6)


def test_missing_level_record_fails_the_figures(tmp_path):
    from holdwell import sfdr80
    write_record(tmp_path / "spread.txt", spread_record())
    plus, _, _ = level_records()
    write_record(tmp_path / "spread_plus.txt", plus)
    env = sfdr80.Environment(tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path,
                             "tt", VDD)
    with pytest.raises(RecordError, match="spread_minus.txt: no such record file"):
        sfdr80.spread_figures(env, NOMINAL, TONE)
