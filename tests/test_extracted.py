# -----------------------------------------------------------------------------
# test_extracted.py    Plate and clock matching of the extracted core
# -----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, assert_failed, figure_lines, run_main
from holdwell.extracted import main, spice_number

LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")

KNOWN = {
    "top_ap_ff":                 11.5,
    "top_an_ff":                 11.0,
    "top_bp_ff":                 10.2,
    "top_bn_ff":                 11.1,
    "bottom_ap_ff":              7.95,
    "bottom_an_ff":              6.0,
    "bottom_bp_ff":              6.65,
    "bottom_bn_ff":              5.8,
    "top_p_difference_ff":       1.3,
    "top_n_difference_ff":       -0.1,
    "bottom_p_difference_ff":    1.3,
    "bottom_n_difference_ff":    0.2,
    "plate_difference_max_ff":   1.3,
    "plate_target_ff":           0.5,
    "cut_a_to_bottom_a_ff":      0.6,
    "cut_a_to_bottom_b_ff":      0.0,
    "cut_b_to_bottom_a_ff":      0.0,
    "cut_b_to_bottom_b_ff":      0.55,
    "cut_own_difference_ff":     0.05,
    "cut_cross_difference_ff":   0.0,
    "tg_a_to_bottom_b_ff":       0.0,
    "tg_b_to_bottom_a_ff":       0.05,
    "tg_cross_difference_ff":    -0.05,
    "bot_a_to_bottom_a_ff":      0.3,
    "bot_own_difference_ff":     0.3,
    "clock_difference_max_ff":   0.3,
    "clock_target_ff":           0.2,
}


def run(capsys, *argv):
    return run_main(main, capsys, *argv)


def figures(out):
    return figure_lines(out, LINE)


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_known_netlist(capsys):
    code, out, err = run(capsys, CASES / "extracted_known.spice")
    assert code == 0, err
    values = figures(out)
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name
    assert len(values) == 14 + 6 * 6 + 2


def test_paths_swapped(capsys, tmp_path):
    text = (CASES / "extracted_known.spice").read_text()
    swapped = re.sub(r"(xpath|top|_)([ab])(?=[pn_\s])",
                     lambda m: m.group(1) + {"a": "b", "b": "a"}[m.group(2)], text)
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    code, out, err = run(capsys, path)
    assert code == 0, err
    values = figures(out)
    assert values["top_ap_ff"] == pytest.approx(10.2, abs=1e-4)
    assert values["top_p_difference_ff"] == pytest.approx(-1.3, abs=1e-4)
    assert values["cut_own_difference_ff"] == pytest.approx(-0.05, abs=1e-4)
    assert values["tg_cross_difference_ff"] == pytest.approx(0.05, abs=1e-4)


@pytest.mark.parametrize("text, farads", [
    ("10f", 10e-15), ("11e-15", 11e-15), ("1.5fF", 1.5e-15), ("0.7p", 0.7e-12),
    ("2meg", 2e6), (".5n", 0.5e-9), ("-3E-16", -3e-16),
])
def test_spice_numbers(text, farads):
    assert spice_number(text) == pytest.approx(farads)


# -----------------------------------------------------------------------------
# Inputs that cannot be measured
# -----------------------------------------------------------------------------

def test_missing_file(capsys, tmp_path):
    code, out, err = run(capsys, tmp_path / "absent.spice")
    assert_failed(code, out, err, "no such netlist file")


def test_missing_bottom_plate(capsys):
    code, out, err = run(capsys, CASES / "extracted_no_bottom.spice")
    assert_failed(code, out, err, r"no net xpatha_botn in the netlist")


def test_garbled_value(capsys):
    code, out, err = run(capsys, CASES / "extracted_garbled.spice")
    assert_failed(code, out, err, r":27: cannot read the capacitor line 'C9 cut_a xpatha_botp 0,4f'")


def test_truncated_line(capsys, tmp_path):
    text = (CASES / "extracted_known.spice").read_text()
    path = tmp_path / "truncated.spice"
    path.write_text(text.replace("C8 topap xpatha_botp 1.5f", "C8 topap xpatha_botp"))
    code, out, err = run(capsys, path)
    assert_failed(code, out, err, r"cannot read the capacitor line 'C8 topap xpatha_botp'")


def test_no_capacitors(capsys, tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt holdwell_core inp inn\n.ends\n")
    code, out, err = run(capsys, path)
    assert_failed(code, out, err, "no capacitor in the netlist")


def test_no_argument(capsys):
    code, out, err = run(capsys)
    assert code == 2
    assert err.startswith("error: ")
