import os
import subprocess
import sys

import pytest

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


def load_gen_dac():
    sys.path.insert(0, os.path.join(ROOT, "scripts"))
    try:
        import gen_dac
    finally:
        sys.path.pop(0)
    return gen_dac


def test_dac_placement_moments():
    gen_dac = load_gen_dac()
    gen_dac.check(gen_dac.PLACEMENT)
    for key in gen_dac.MATCHED_BITS:
        sums = gen_dac.moments(gen_dac.PLACEMENT, key)
        count = gen_dac.EXPECTED_COUNTS[key]
        assert sums == pytest.approx([0, 0, 5.25 * count, 1.25 * count, 0])


def test_dac_placement_point_symmetric_only_fails():
    # point-symmetric about the centre, so the first moments vanish, but bit 2 carries x^2 +4
    gen_dac = load_gen_dac()
    placement = ["34424344", "41404332", "2334S414", "44342443"]
    with pytest.raises(ValueError, match="bit 2: sum of x\\^2 is 25, 21 needed"):
        gen_dac.check(placement)


def test_dac_placement_exchanged_units_fail():
    # one unit of bit 3 and one of bit 4 in the same row exchanged: x moves, y does not
    gen_dac = load_gen_dac()
    rows = [list(row) for row in gen_dac.PLACEMENT]
    assert rows[0][0] == "4" and rows[0][3] == "3"
    rows[0][0], rows[0][3] = "3", "4"
    with pytest.raises(ValueError, match="bit 3: sum of x is"):
        gen_dac.check(["".join(row) for row in rows])


def test_dac_placement_lsb_off_centre_fails():
    gen_dac = load_gen_dac()
    rows = [list(row) for row in gen_dac.PLACEMENT]
    rows[1][3], rows[0][5] = "S", "0"
    with pytest.raises(ValueError, match="LSB must take a centre slot"):
        gen_dac.check(["".join(row) for row in rows])


def test_dac_placement_wrong_count_fails():
    gen_dac = load_gen_dac()
    placement = list(gen_dac.PLACEMENT)
    placement[0] = "4" + placement[0][1:].replace("S", "4", 1)
    with pytest.raises(ValueError, match="unit counts"):
        gen_dac.check(placement)


def test_vddh_detector_netlist_is_current():
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "gen_vhdet.py"), "--check"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
