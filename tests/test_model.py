import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import model  # noqa: E402
from measure import MeasureError  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


# deck composition

def deck_tree(tmp_path):
    (tmp_path / "circuits").mkdir()
    (tmp_path / "benches").mkdir()
    write(tmp_path / "circuits" / "leaf.sp", ".subckt leaf a b\nr1 a b 1k\n.ends leaf\n")
    write(tmp_path / "circuits" / "level.sp", ".subckt level a b\nxl a b leaf\n.ends level\n")
    write(tmp_path / "benches" / "cosim.sp", ".model seq d_cosim sim_args=[\"$ROOT/build/seq.vvp\"]\n")
    deck = write(tmp_path / "benches" / "deck.sp",
                 "deck: title\n.include circuits/leaf.sp\n.include circuits/level.sp\n"
                 ".include benches/cosim.sp\nxtop a 0 level\n.end\n")
    header = write(tmp_path / "header.spice", ".temp 27\n")
    netlist = write(tmp_path / "cells.spice", ".subckt LEAF a b\nr1 a b 2k\n.ends\n")
    return deck, header, netlist


def test_compose_takes_leaf_cells_from_the_netlist(tmp_path):
    deck, header, netlist = deck_tree(tmp_path)
    lines = model.compose(deck, header, netlist, str(tmp_path)).splitlines()
    assert lines[0] == "deck: title"
    assert lines[1] == f".include {header}"
    assert lines[2] == f".include {netlist}"
    text = "\n".join(lines)
    assert "r1 a b 1k" not in text
    assert ".subckt level a b" in text
    assert f"{tmp_path}/build/seq.vvp" in text
    assert "$ROOT" not in text and "circuits/" not in text


def test_compose_missing_include_fails(tmp_path):
    deck, header, netlist = deck_tree(tmp_path)
    (tmp_path / "circuits" / "level.sp").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.compose(deck, header, netlist, str(tmp_path))


def test_compose_needs_a_title_and_a_netlist(tmp_path):
    deck, header, netlist = deck_tree(tmp_path)
    write(tmp_path / "benches" / "deck.sp", ".include circuits/leaf.sp\n.end\n")
    with pytest.raises(MeasureError, match="title"):
        model.compose(deck, header, netlist, str(tmp_path))
    write(tmp_path / "cells.spice", "* empty\n")
    with pytest.raises(MeasureError, match="no subcircuit"):
        model.compose(deck, header, netlist, str(tmp_path))


# parameters

def bits_file(folder, currents):
    with open(folder / "dnl.dat", "w") as handle:
        handle.write("code i_sink\n")
        for code, current in currents.items():
            handle.write(f"{code} {current:.9e}\n")


def test_bit_currents_known(tmp_path):
    leak = 2e-9
    bits_file(tmp_path, {code: leak + code * 10e-6 * (1.01 if code == 16 else 1.0) for code in range(32)})
    bits = model.bit_currents(str(tmp_path))
    assert bits["i_bit0"] == pytest.approx(10e-6, rel=1e-6)
    assert bits["i_bit3"] == pytest.approx(80e-6, rel=1e-6)
    assert bits["i_bit4"] == pytest.approx(161.6e-6, rel=1e-6)


def test_bit_currents_missing_or_dead_bit_fails(tmp_path):
    bits_file(tmp_path, {code: code * 10e-6 for code in range(32) if code != 8})
    with pytest.raises(MeasureError, match="missing"):
        model.bit_currents(str(tmp_path))
    bits_file(tmp_path, {code: (code % 2) * 10e-6 + (code // 4) * 40e-6 for code in range(32)})
    with pytest.raises(MeasureError, match="bit 1"):
        model.bit_currents(str(tmp_path))


def states_file(folder, rows):
    with open(folder / "model_states.dat", "w") as handle:
        handle.write("state i_ref di dv v_ref\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


# a sink of 310 uA losing 31 nA at 0.62 V below mid-rail (50 nS), a source of 310.31 uA
# losing 62 nA at 0.62 V above (100 nS), and a 40 ohm short carrying 1 mA at 40 mV
STATES = [(0, -310e-6, 31e-9, -0.62, 1.5), (1, 310.31e-6, -62e-9, 0.62, 1.5), (2, 0.0, -1e-3, 0.04, 1.51)]


def test_state_parameters_known(tmp_path):
    states_file(tmp_path, STATES)
    values = model.state_parameters(str(tmp_path))
    assert values["mirror_ratio"] == pytest.approx(1.001, rel=1e-9)
    assert values["g_sink"] == pytest.approx(50e-9, rel=1e-6)
    assert values["g_source"] == pytest.approx(100e-9, rel=1e-6)
    assert values["r_short"] == pytest.approx(40.0, rel=1e-6)


def test_state_parameters_signs(tmp_path):
    swapped = [(0, 310e-6, 31e-9, -0.62, 1.5)] + STATES[1:]
    states_file(tmp_path, swapped)
    with pytest.raises(MeasureError, match="sink"):
        model.state_parameters(str(tmp_path))
    states_file(tmp_path, STATES[:2] + [(2, 0.0, 1e-3, 0.04, 1.51)])
    with pytest.raises(MeasureError, match="short"):
        model.state_parameters(str(tmp_path))
    states_file(tmp_path, [STATES[0], (1, 310.31e-6, -62e-9, -0.62, 1.5), STATES[2]])
    with pytest.raises(MeasureError, match="swing"):
        model.state_parameters(str(tmp_path))


def test_state_parameters_missing_and_garbled(tmp_path):
    states_file(tmp_path, STATES[:2])
    with pytest.raises(MeasureError, match="missing"):
        model.state_parameters(str(tmp_path))
    (tmp_path / "model_states.dat").write_text("state i_ref di dv v_ref\n0 -3e-4 x -0.62 1.5\n1 3e-4 0 0.62 1.5\n")
    with pytest.raises(MeasureError, match="not a number"):
        model.state_parameters(str(tmp_path))
    (tmp_path / "model_states.dat").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.state_parameters(str(tmp_path))


def test_write_parameters_round_trip_and_missing(tmp_path):
    values = {name: float(k + 1) for k, name in enumerate(model.PARAMETERS)}
    path = tmp_path / "params.txt"
    model.write_parameters(str(path), values)
    read = {line.split()[0]: float(line.split()[1]) for line in path.read_text().splitlines()}
    assert read == values
    del values["g_source"]
    with pytest.raises(MeasureError, match="g_source"):
        model.write_parameters(str(path), values)


# comparison

def test_agreement_worse_phase_both_orders():
    transistor = {"qc_nc": 31.0, "qa_nc": 31.0}
    err, phases = model.agreement({"qc_nc": 31.31, "qa_nc": 30.69 - 0.31}, transistor)
    assert err == pytest.approx(2.0, rel=1e-9)
    assert phases["qc_nc"] == pytest.approx(1.0, rel=1e-9)
    err, phases = model.agreement({"qc_nc": 30.38, "qa_nc": 31.155}, transistor)
    assert err == pytest.approx(2.0, rel=1e-9)
    assert phases["qa_nc"] == pytest.approx(0.5, rel=1e-9)


def test_agreement_is_relative_to_the_transistors():
    err, _ = model.agreement({"qc_nc": 62.0, "qa_nc": 31.0}, {"qc_nc": 31.0, "qa_nc": 31.0})
    assert err == pytest.approx(100.0)
    err, _ = model.agreement({"qc_nc": 31.0, "qa_nc": 31.0}, {"qc_nc": 62.0, "qa_nc": 31.0})
    assert err == pytest.approx(50.0)


def test_agreement_missing_figure_fails():
    with pytest.raises(MeasureError, match="qa_nc"):
        model.agreement({"qc_nc": 31.0}, {"qc_nc": 31.0, "qa_nc": 31.0})
    with pytest.raises(MeasureError, match="above zero"):
        model.agreement({"qc_nc": 31.0, "qa_nc": 31.0}, {"qc_nc": 31.0, "qa_nc": 0.0})


def test_command_line_fails_without_a_run_folder(tmp_path, monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 1
    assert model.main(["--dir", str(tmp_path), "--header", "h", "--netlist", "n", "--vddh", "3"]) == 1
