# -----------------------------------------------------------------------------
# test_spread.py    Slots and shift sources of the spread bench
# -----------------------------------------------------------------------------

import math

import pytest

from holdwell import spread
from holdwell.model import ModelError

PERIOD = 12.5e-9      # s
VDD    = 3.3          # V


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
    values = parameters(spread.slot_parameters(VDD))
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
    values = parameters(spread.slot_parameters(VDD))
    first = math.ceil((30e-9 - 2e-9) / PERIOD) + spread.RESET_SAMPLES
    last_b_reading = 2e-9 + (first + spread.SLOT_PERIODS * (len(spread.SLOTS) - 1) + 1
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
