import os
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(ROOT, "tests", "cases")
STEP = os.path.join(ROOT, "layout", "gradient.tcl")
PITCH_UM = 12


def run_step(tmp_path, case, coeffs, units=None, top="pair"):
    command = ["tclsh", STEP,
               "-netlist", os.path.join(CASES, f"gradient_{case}.spice"),
               "-units", units or os.path.join(CASES, f"gradient_{case}.units"),
               "-top", top,
               "-bench", os.path.join(CASES, "gradient_pair.sp"),
               "-coeffs", coeffs,
               "-out", str(tmp_path / case)]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def figures(result):
    assert result.returncode == 0, result.stdout + result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def test_abba_cancels_linear_gradient(tmp_path):
    side = figures(run_step(tmp_path, "ab", "0.0001 0 0 0 0"))
    abba = figures(run_step(tmp_path, "abba", "0.0001 0 0 0 0"))
    assert abs(abba["gradient_err_pct"]) < abs(side["gradient_err_pct"]) / 100


def test_side_by_side_known_signed_error(tmp_path):
    # an nfet further along a rising threshold gradient carries less current
    for slope in (0.0001, -0.0001):
        values = figures(run_step(tmp_path, "ab", f"{slope} 0 0 0 0"))
        expected = -values["gradient_gm_over_i"] * slope * PITCH_UM * 100
        assert values["gradient_err_pct"] == pytest.approx(expected, rel=0.03)


def test_gradient_along_y_leaves_a_row_alone(tmp_path):
    values = figures(run_step(tmp_path, "ab", "0 0.0001 0 0.00001 0"))
    assert abs(values["gradient_err_pct"]) < 1e-4


def test_abba_keeps_quadratic_error(tmp_path):
    # the outer A units sit higher on a bowl, so B carries more
    values = figures(run_step(tmp_path, "abba", "0 0 0.00001 0 0"))
    assert values["gradient_err_pct"] > 0.5


def test_unit_missing_from_units_fails(tmp_path):
    units = tmp_path / "short.units"
    units.write_text("a1 pair 0 0\nb1 pair 12 0\na2 pair 36 0\n")
    result = run_step(tmp_path, "abba", "0.0001 0 0 0 0", str(units))
    assert result.returncode != 0
    assert "transistor b2 of the layout has no coordinates" in result.stderr


def test_unit_missing_from_layout_fails(tmp_path):
    units = tmp_path / "long.units"
    units.write_text("a pair 0 0\nb pair 12 0\nc pair 24 0\n")
    result = run_step(tmp_path, "ab", "0.0001 0 0 0 0", str(units))
    assert result.returncode != 0
    assert "unit c is not in the extracted netlist" in result.stderr


@pytest.mark.parametrize("coeffs, units_text, message", [
    ("0.0001 0 0 0", None, "-coeffs takes five numbers"),
    ("0.0001 0 0 0 x", None, "x is not a number"),
    ("0.0001 0 0 0 0", "a pair 0 zero\nb pair 12 0\n", "coordinates are not numbers"),
    ("0.0001 0 0 0 0", "a pair 0\n", "expected name, kind, x and y"),
    ("0.0001 0 0 0 0", "", "no units"),
])
def test_garbled_input_fails(tmp_path, coeffs, units_text, message):
    units = None
    if units_text is not None:
        units = tmp_path / "garbled.units"
        units.write_text(units_text)
        units = str(units)
    result = run_step(tmp_path, "ab", coeffs, units)
    assert result.returncode != 0
    assert message in result.stderr


def test_netlist_without_the_top_fails(tmp_path):
    result = run_step(tmp_path, "ab", "0.0001 0 0 0 0", top="nopair")
    assert result.returncode != 0
    assert "the netlist has no subcircuit nopair" in result.stderr
