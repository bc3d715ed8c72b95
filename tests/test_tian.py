import os
import re
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")


PLACEHOLDER = "* the return-ratio lines of benches/booster.sp are put here by tests/test_tian.py\n"


def tian_lines():
    """The lines between '* tian begin' and '* tian end' in the booster bench."""
    lines = open(os.path.join(ROOT, "benches", "booster.sp")).read().splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().startswith("* tian begin")]
    ends = [k for k, line in enumerate(lines) if line.strip() == "* tian end"]
    assert len(starts) == 1 and len(ends) == 1 and starts[0] < ends[0]
    return [line.strip() for line in lines[starts[0] + 1:ends[0]]]


def run(tmp_path, gm="1m"):
    deck = open(os.path.join(ROOT, "tests", "cases", "tian_loop.sp")).read()
    deck = deck.replace(".param gm=1m", f".param gm={gm}")
    deck = deck.replace(PLACEHOLDER, "\n".join(tian_lines()) + "\n")
    path = tmp_path / "tian_loop.sp"
    path.write_text(deck)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for name, value in re.findall(r"^(\w+)\s*=\s*([-+0-9.eE]+)", result.stdout, re.M):
        figures[name.lower()] = float(value)
    return figures


def test_tian_matches_closed_form(tmp_path):
    figures = run(tmp_path)
    assert figures["pm_exact"] == pytest.approx(28.6, abs=0.3)
    assert figures["pm_deg"] == pytest.approx(figures["pm_exact"], abs=0.2)


def test_voltage_injection_alone_reads_a_false_margin(tmp_path):
    figures = run(tmp_path)
    assert figures["pm_voltage_only"] > figures["pm_deg"] + 30


def test_no_crossover_gives_no_margin(tmp_path):
    figures = run(tmp_path, gm="1u")
    assert "pm_deg" not in figures
