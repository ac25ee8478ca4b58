# -----------------------------------------------------------------------------
# test_extracted.py    Matching check of the extracted core
# -----------------------------------------------------------------------------

import re

import pytest

from conftest import CASES, assert_failed, figure_lines, run_main
from holdwell.extracted import main, spice_number

LINE = re.compile(r"^([a-z0-9_]+) = (-?\d+\.\d+)$")

FIGURE_COUNT = 14 + 6 * 12 + 2 + 2 * 16 + 2 + 2 * 2 * 6 + 2

KNOWN = {
    "top_ap_ff":                    11.5,
    "top_an_ff":                    11.0,
    "top_bp_ff":                    10.2,
    "top_bn_ff":                    11.1,
    "bottom_ap_ff":                 7.95,
    "bottom_an_ff":                 6.0,
    "bottom_bp_ff":                 6.65,
    "bottom_bn_ff":                 5.8,
    "top_p_difference_ff":          1.3,
    "top_n_difference_ff":          -0.1,
    "bottom_p_difference_ff":       1.3,
    "bottom_n_difference_ff":       0.2,
    "plate_difference_max_ff":      1.3,
    "plate_target_ff":              0.5,
    "cut_a_to_bottom_ap_ff":        0.4,
    "cut_a_to_bottom_an_ff":        0.2,
    "cut_a_to_bottom_bp_ff":        0.0,
    "cut_b_to_bottom_bp_ff":        0.35,
    "cut_b_to_bottom_bn_ff":        0.2,
    "cut_own_p_difference_ff":      0.05,
    "cut_own_n_difference_ff":      0.0,
    "cut_cross_p_difference_ff":    0.0,
    "tg_b_to_bottom_ap_ff":         0.05,
    "tg_cross_p_difference_ff":     -0.05,
    "tg_cross_n_difference_ff":     0.0,
    "bot_a_to_bottom_an_ff":        0.3,
    "bot_own_n_difference_ff":      0.3,
    "bot_own_p_difference_ff":      0.0,
    "clock_difference_max_ff":      0.3,
    "clock_target_ff":              0.2,
    "feedthrough_a_ff":             0.0,
    "feedthrough_target_ff":        1.1,
    "junction_difference_max_um2":  0.0,
}

BALANCED = {
    "top_ap_to_inp_ff":             7.0,
    "top_ap_to_inn_ff":             6.8,
    "top_ap_to_top_bp_ff":          2.0,
    "top_ap_to_top_bn_ff":          3.4,
    "top_ap_to_aux_bp_ff":          1.6,
    "top_ap_to_aux_bn_ff":          0.5,
    "feedthrough_ap_ff":            -0.1,
    "feedthrough_an_ff":            -0.05,
    "feedthrough_a_ff":             -0.05,
    "top_bp_to_top_an_ff":          3.35,
    "feedthrough_bn_ff":            0.0,
    "feedthrough_b_ff":             -0.05,
    "feedthrough_max_ff":           0.05,
    "junction_ap_nmos_um2":         5.44,
    "junction_ap_nmos_um":          33.36,
    "junction_ap_pmos_um2":         1.36,
    "junction_bn_pmos_um":          8.68,
    "junction_difference_max_um2":  0.0,
    "junction_difference_max_um":   0.0,
}


def run(capsys, *argv):
    return run_main(main, capsys, *argv)


def figures(out):
    return figure_lines(out, LINE)


def run_changed(capsys, tmp_path, case, old, new):
    """Run the check on a copy of a netlist case with one text replaced."""
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return run(capsys, path)


def failed_figures(err):
    lines = err.splitlines()
    assert lines and all(line.startswith("fail: ") for line in lines), err
    return [line.split()[1] for line in lines]


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def test_balanced_netlist_passes(capsys):
    code, out, err = run(capsys, CASES / "extracted_balanced.spice")
    assert code == 0, err
    assert err == ""
    values = figures(out)
    assert len(values) == FIGURE_COUNT
    for name, value in BALANCED.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name


def test_known_netlist(capsys):
    code, out, err = run(capsys, CASES / "extracted_known.spice")
    values = figures(out)
    assert len(values) == FIGURE_COUNT
    for name, value in KNOWN.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name
    assert code == 1
    assert failed_figures(err) == ["plate_difference_max_ff", "clock_difference_max_ff"]


def test_plate_difference_fails(capsys):
    code, out, err = run(capsys, CASES / "extracted_known.spice")
    assert code == 1
    assert "fail: plate_difference_max_ff is 1.3000 fF, above 0.5 fF" in err.splitlines()


def test_paths_swapped(capsys, tmp_path):
    text = (CASES / "extracted_known.spice").read_text()
    swapped = re.sub(r"(xpath|top|_)([ab])(?=[pn_\s])",
                     lambda m: m.group(1) + {"a": "b", "b": "a"}[m.group(2)], text)
    path = tmp_path / "swapped.spice"
    path.write_text(swapped)
    code, out, err = run(capsys, path)
    assert code == 1
    values = figures(out)
    assert values["top_ap_ff"] == pytest.approx(10.2, abs=1e-4)
    assert values["top_p_difference_ff"] == pytest.approx(-1.3, abs=1e-4)
    assert values["cut_own_p_difference_ff"] == pytest.approx(-0.05, abs=1e-4)
    assert values["tg_cross_p_difference_ff"] == pytest.approx(0.05, abs=1e-4)


def test_junction_difference_fails(capsys):
    code, out, err = run(capsys, CASES / "extracted_junction.spice")
    values = figures(out)
    assert values["junction_ap_pmos_um2"] == pytest.approx(1.36 + 36.7409, abs=1e-4)
    assert values["junction_bp_nmos_um2"] == pytest.approx(5.44 + 36.7409, abs=1e-4)
    assert values["junction_p_nmos_difference_um2"] == pytest.approx(-36.7409, abs=1e-4)
    assert values["junction_p_pmos_difference_um"] == pytest.approx(467.14, abs=1e-4)
    assert code == 1
    assert failed_figures(err) == ["junction_difference_max_um2", "junction_difference_max_um"]


def test_clock_to_one_bottom_plate_fails(capsys):
    code, out, err = run(capsys, CASES / "extracted_clock_split.spice")
    values = figures(out)
    own = values["cut_a_to_bottom_ap_ff"] + values["cut_a_to_bottom_an_ff"]
    other = values["cut_b_to_bottom_bp_ff"] + values["cut_b_to_bottom_bn_ff"]
    assert own == pytest.approx(other, abs=1e-4)
    assert values["cut_own_p_difference_ff"] == pytest.approx(-0.25, abs=1e-4)
    assert values["cut_own_n_difference_ff"] == pytest.approx(0.25, abs=1e-4)
    assert code == 1
    assert failed_figures(err) == ["clock_difference_max_ff"]


def test_feedthrough_fails(capsys):
    code, out, err = run(capsys, CASES / "extracted_feedthrough.spice")
    values = figures(out)
    assert values["feedthrough_a_ff"] == pytest.approx(1.25, abs=1e-4)
    assert values["plate_difference_max_ff"] == pytest.approx(0.2, abs=1e-4)
    assert code == 1
    assert failed_figures(err) == ["feedthrough_max_ff"]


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


def test_missing_aux_plate(capsys, tmp_path):
    code, out, err = run_changed(capsys, tmp_path, "extracted_balanced.spice", "xpathb_auxn", "vss")
    assert_failed(code, out, err, r"no net xpathb_auxn in the netlist")


def test_garbled_value(capsys):
    code, out, err = run(capsys, CASES / "extracted_garbled.spice")
    assert_failed(code, out, err, r":30: cannot read the capacitor line 'C9 cut_a xpatha_botp 0,4f'")


def test_garbled_junction(capsys, tmp_path):
    code, out, err = run_changed(capsys, tmp_path, "extracted_balanced.spice",
                                 "X10 topap tgb_a topap vss sg13_hv_nmos ad=2.72p",
                                 "X10 topap tgb_a topap vss sg13_hv_nmos ad=2,72p")
    assert_failed(code, out, err, r":15: cannot read the junction of 'X10 topap tgb_a topap")


def test_truncated_line(capsys, tmp_path):
    code, out, err = run_changed(capsys, tmp_path, "extracted_known.spice",
                                 "C8 topap xpatha_botp 1.5f", "C8 topap xpatha_botp")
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
