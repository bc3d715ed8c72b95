import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import records  # noqa: E402
from records import RecordError  # noqa: E402

ROUND = os.path.join(ROOT, "tests", "cases", "model_round.params")
TYPICAL = os.path.join(ROOT, "model", "dilstim_typical.params")


def typical_text():
    with open(ROUND) as stream:
        return stream.read()


# simulator output

def test_figures_known_answer():
    output = "noise\nqc_nc = 31.185953\nqa_nc = 31.184675\n- model.sv:128: Verilog $finish\n"
    assert records.figures(output, ["qc_nc", "qa_nc"]) == {"qc_nc": 31.185953, "qa_nc": 31.184675}


@pytest.mark.parametrize("output", [
    "qc_nc = 31.2\n",
    "qc_nc = 31.2\nqa_nc = 31.1\nqa_nc = 31.1\n",
    "qc_nc = 31.2\nqa_nc = nc\n",
    "qc_nc = 31.2\nqa_nc = 31.1 nC\n",
    "",
])
def test_figures_missing_or_garbled(output):
    with pytest.raises(RecordError):
        records.figures(output, ["qc_nc", "qa_nc"])


def test_imbalance_both_orders():
    assert records.imbalance_pct(31.186, 31.0) == pytest.approx(0.59642, abs=1e-5)
    assert records.imbalance_pct(31.0, 31.186) == pytest.approx(-0.6, abs=1e-5)
    assert records.imbalance_pct(20.0, 10.0) == pytest.approx(50.0)


@pytest.mark.parametrize("qc, qa", [(0.0, 31.0), (31.0, -31.0), (-31.0, 31.0)])
def test_imbalance_needs_both_signs(qc, qa):
    with pytest.raises(RecordError):
        records.imbalance_pct(qc, qa)


def test_worst_both_orders():
    values = [(-0.6, "code 1"), (0.5, "code 2"), (0.1, "code 3")]
    assert records.worst(values) == (-0.6, "code 1")
    assert records.worst(values[::-1]) == (-0.6, "code 1")
    assert records.worst([(0.5, "a"), (0.7, "b")]) == (0.7, "b")
    assert records.worst([(0.7, "b"), (0.5, "a")]) == (0.7, "b")
    with pytest.raises(RecordError):
        records.worst([])


# parameter files

def test_shifted_mirror_ratio():
    text = typical_text()
    assert records.mirror_ratio(text) == 0.99996
    up = records.shifted(text, 1, 0.54)
    down = records.shifted(text, -1, 0.54)
    assert records.mirror_ratio(up) == pytest.approx(0.99996 * 1.0054, rel=1e-12)
    assert records.mirror_ratio(down) == pytest.approx(0.99996 * 0.9946, rel=1e-12)
    assert records.mirror_ratio(records.shifted(text, 0, 0.54)) == 0.99996
    # every other line is kept as it was
    kept = [line for line in text.splitlines() if not line.startswith("mirror_ratio")]
    assert [line for line in up.splitlines() if not line.startswith("mirror_ratio")] == kept


@pytest.mark.parametrize("text", [
    "vddh 3.0\n",
    "mirror_ratio 0.99\nmirror_ratio 0.98\n",
    "mirror_ratio\n",
    "mirror_ratio 0.99 1.0\n",
    "mirror_ratio one\n",
    "mirror_ratio -1\n",
])
def test_mirror_ratio_missing_or_garbled(text):
    with pytest.raises(RecordError):
        records.mirror_ratio(text)


# the codes record against a stand-in bench: qc = code nC, qa = mirror_ratio * code nC

FAKE_BENCH = """#!/usr/bin/env python3
import sys
arguments = dict(a[1:].split("=", 1) for a in sys.argv[1:])
ratio = [float(l.split()[1]) for l in open(arguments["params"]) if l.startswith("mirror_ratio")][0]
code = int(arguments["code"])
if code == int(arguments.get("fail_code", "0")):
    sys.exit(1)
print(f"qc_nc = {code:.6f}")
print(f"qa_nc = {ratio * code:.6f}")
"""


def codes_args(tmp_path, bench, corners="tt", limit="1.5"):
    return ["codes", "--bench", str(bench), "--params-dir", str(tmp_path / "params"),
            "--corners", corners, "--mirror-3sigma-pct", "0.54", "--limit-pct", limit,
            "--out", str(tmp_path / "out")]


@pytest.fixture
def fake_bench(tmp_path, monkeypatch):
    monkeypatch.setattr(records, "CODES", range(1, 9))
    bench = tmp_path / "bench"
    bench.write_text(FAKE_BENCH)
    bench.chmod(0o755)
    (tmp_path / "params" / "tt").mkdir(parents=True)
    (tmp_path / "params" / "tt" / "params.txt").write_text(typical_text())
    return bench


def test_codes_known_answer(tmp_path, fake_bench, capsys):
    assert records.main(codes_args(tmp_path, fake_bench)) == 0
    table = (tmp_path / "out" / "model_codes.md").read_text().splitlines()
    assert len(table) == 2 + 8
    # a low mirror ratio leaves less anodic charge, so the imbalance is positive
    assert table[2] == "| 1 | tt | +0.5440 | +0.0040 | -0.5360 |"
    assert "met" in capsys.readouterr().out


def test_codes_missed_limit(tmp_path, fake_bench, capsys):
    assert records.main(codes_args(tmp_path, fake_bench, limit="0.5")) == 1
    assert "missed (+0.5440 %, code 1, tt)" in capsys.readouterr().out


def test_codes_missing_corner(tmp_path, fake_bench):
    assert records.main(codes_args(tmp_path, fake_bench, corners="tt ss_cold")) == 1


def test_codes_failed_run(tmp_path, fake_bench):
    wrapper = tmp_path / "failing"
    wrapper.write_text(f"#!/bin/sh\nexec {fake_bench} \"$@\" +fail_code=7\n")
    wrapper.chmod(0o755)
    assert records.main(codes_args(tmp_path, wrapper)) == 1


# the model's parameter reader and exact load, in Icarus

MODEL_SOURCES = ["rtl/dilstim_seq.sv", "rtl/dilstim_clock_gate.sv", "model/dilstim_model.sv",
                 "model/dilstim_randles.sv", "model/dilstim_model_pulse_tb.sv"]


@pytest.fixture(scope="module")
def pulse_bench(tmp_path_factory):
    binary = tmp_path_factory.mktemp("model") / "pulse_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "dilstim_model_pulse_tb", "-o", str(binary)]
                   + MODEL_SOURCES, cwd=ROOT, check=True)
    return binary


def run_pulse(binary, *plusargs):
    return subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_model_typical_pulse(pulse_bench):
    # reference: an RK4 integration of the load at 1 ns steps through the same phases
    result = run_pulse(pulse_bench, f"+params={ROUND}")
    assert result.returncode == 0
    charge = records.figures(result.stdout, ["qc_nc", "qa_nc"])
    assert charge["qc_nc"] == pytest.approx(31.185953, abs=2e-6)
    assert charge["qa_nc"] == pytest.approx(31.184675, abs=2e-6)


def test_model_reads_the_typical_file_by_default(pulse_bench):
    default = run_pulse(pulse_bench)
    named = run_pulse(pulse_bench, f"+params={TYPICAL}")
    assert default.returncode == 0 and named.returncode == 0
    assert records.figures(default.stdout, ["qc_nc", "qa_nc"]) == records.figures(named.stdout, ["qc_nc", "qa_nc"])


def test_model_reads_its_file(pulse_bench, tmp_path):
    path = tmp_path / "double.params"
    path.write_text(typical_text().replace("i_bit0        10.06e-6", "i_bit0 20.12e-6"))
    result = run_pulse(pulse_bench, f"+params={path}", "+code=1", "+tph=10")
    assert result.returncode == 0
    charge = records.figures(result.stdout, ["qc_nc", "qa_nc"])
    assert charge["qc_nc"] == pytest.approx(0.2012, rel=1e-4)
    assert charge["qa_nc"] == pytest.approx(0.2012 * 0.99996, rel=1e-4)


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("r_short       20\n", ""),
    lambda text: text + "r_shrt 20\n",
    lambda text: text.replace("vddh          3.0", "vddh 3.0V"),
    lambda text: text.replace("g_sink        1e-9", "g_sink"),
    lambda text: text.replace("g_sink        1e-9", "g_sink 1e-9 2e-9"),
    lambda text: text + "vddh 5.0\n",
    lambda text: text.replace("r_short       20", "r_short -20"),
])
def test_model_refuses_bad_files(pulse_bench, tmp_path, edit):
    path = tmp_path / "bad.params"
    path.write_text(edit(typical_text()))
    assert edit(typical_text()) != typical_text()
    result = run_pulse(pulse_bench, f"+params={path}")
    assert result.returncode != 0
    assert "qc_nc" not in result.stdout


def test_model_missing_file(pulse_bench, tmp_path):
    result = run_pulse(pulse_bench, f"+params={tmp_path / 'none.params'}")
    assert result.returncode != 0
