import os
import subprocess
import sys

ROOT = os.path.join(os.path.dirname(__file__), "..")


def test_dac_netlist_is_current(tmp_path):
    out = tmp_path / "dilstim_dac.sp"
    subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_dac.py"), str(out)], check=True)
    with open(os.path.join(ROOT, "circuits", "dilstim_dac.sp")) as committed:
        assert out.read_text() == committed.read()


def test_bridge_netlist_is_current():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_bridge.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
