"""The core's layout script: its unit coordinates and strap resistances."""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_dac  # noqa: E402

@pytest.fixture(scope="module")
def layout(tmp_path_factory):
    out = tmp_path_factory.mktemp("layout")
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(
        ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(ROOT / "layout" / "dilstim_core.tcl")],
        cwd=ROOT, env={**os.environ, "LAYOUT_OUT": str(out)},
        capture_output=True, text=True, timeout=300,
    )
    assert (out / "dilstim_core.gds").exists(), result.stdout + result.stderr
    units = {}
    for line in (out / "dilstim_core.units").read_text().splitlines():
        if line.startswith("#"):
            continue
        name, kind, x, y = line.split()
        assert name not in units, f"{name} listed twice"
        units[name] = (kind, float(x), float(y))
    straps = dict(re.findall(r"^(\w+) = (\S+)$", (out / "dilstim_core.straps").read_text(), re.M))
    return {"units": units, "straps": straps, "stdout": result.stdout}


def schematic_devices(name):
    text = (ROOT / "circuits" / name).read_text()
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}


def moments(points):
    return [sum(terms) for terms in zip(*[(x, y, x * x, y * y, x * y) for x, y in points])]


def test_every_schematic_transistor_is_placed_once(layout):
    devices = {**schematic_devices("dilstim_dac.sp"), **schematic_devices("dilstim_mirror.sp")}
    assert set(layout["units"]) == set(devices)


def test_kinds_follow_the_device_size(layout):
    kinds = {("80", "4.7"): "main", ("160", "1"): "cascode", ("28", "3.6"): "unit", ("2", "0.5"): "switch"}
    devices = {**schematic_devices("dilstim_dac.sp"), **schematic_devices("dilstim_mirror.sp")}
    for name, fields in devices.items():
        size = dict(field.split("=") for field in fields if "=" in field)
        assert layout["units"][name][0] == kinds[(size["w"], size["l"])], name


def test_units_sit_on_their_named_slots(layout):
    # the same row and column must give the same coordinate within each kind
    for kind in ("main", "cascode", "unit"):
        columns, rows = {}, {}
        for name, (unit_kind, x, y) in layout["units"].items():
            if unit_kind != kind:
                continue
            row, column = re.search(r"_r(m?\d+)c(m?\d+)$", name).groups()
            columns.setdefault(column, set()).add(x)
            rows.setdefault(row, set()).add(y)
        assert all(len(values) == 1 for values in columns.values()), kind
        assert all(len(values) == 1 for values in rows.values()), kind
        assert len(columns) == 10 and len(rows) in (4, 6), kind


@pytest.mark.parametrize("level", ["m", "c"])
def test_mirror_sides_have_equal_moments(layout, level):
    sides = {}
    for name, (_, x, y) in layout["units"].items():
        match = re.match(rf"x{level}([ab])_", name)
        if match:
            sides.setdefault(match.group(1), []).append((x, y))
    assert len(sides["a"]) == len(sides["b"]) == 16
    centre = [sum(values) / 32 for values in zip(*(sides["a"] + sides["b"]))]
    shifted = {side: [(x - centre[0], y - centre[1]) for x, y in points] for side, points in sides.items()}
    assert moments(shifted["a"]) == pytest.approx(moments(shifted["b"]), abs=1e-6)


def test_dac_bits_follow_the_placement(layout):
    units = {name: (x, y) for name, (kind, x, y) in layout["units"].items() if name.startswith("xu_")}
    centre = [sum(values) / len(units) for values in zip(*units.values())]
    whole = moments([(x - centre[0], y - centre[1]) for x, y in units.values()])
    for row, text in enumerate(gen_dac.PLACEMENT):
        for column, digit in enumerate(text):
            assert f"xu_r{row}c{column}" in units
    for bit in gen_dac.MATCHED_BITS:
        points = [units[f"xu_r{r}c{c}"] for r, text in enumerate(gen_dac.PLACEMENT)
                  for c, digit in enumerate(text) if digit == bit]
        share = len(points) / len(units)
        got = moments([(x - centre[0], y - centre[1]) for x, y in points])
        assert got == pytest.approx([share * value for value in whole], abs=1e-6), f"bit {bit}"


def test_source_straps_are_equal(layout):
    a = float(layout["straps"]["mirror_a_source_ohm"])
    b = float(layout["straps"]["mirror_b_source_ohm"])
    assert 0 < a < 3.0
    assert a == pytest.approx(b, rel=1e-3)
    assert f"mirror_a_source_ohm = {layout['straps']['mirror_a_source_ohm']}" in layout["stdout"]
