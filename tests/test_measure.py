import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..")
VDDL = 1.8


def write(folder, name, header, rows):
    path = folder / name
    with open(path, "w") as handle:
        handle.write(" ".join(header) + "\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12g}" for v in row) + "\n")
    return path


def figures(result):
    return dict(result)


def pulse_rows(i_cath=-310e-6, i_anod=310e-6, tau=0.2e-6, swap=False, glitch=0.0, tau_anod=None, width=100e-6):
    """A pulse on a 10 ns grid: cathodic from 10 us, a 4 us gap, then anodic, each width long."""
    tau_anod = tau if tau_anod is None else tau_anod
    rows = []
    cath = (10e-6, 10e-6 + width)
    anod = (14e-6 + width, 14e-6 + 2 * width)
    if swap:
        cath, anod = anod, cath
    step = 10e-9
    for k in range(int((50e-6 + 2 * width) / step) + 1):
        t = k * step
        current = 0.0
        if cath[0] <= t < cath[1]:
            current = i_cath * (1 - math.exp(-(t - cath[0]) / tau))
        elif cath[1] <= t < cath[1] + 2e-6:
            current = i_cath * math.exp(-(t - cath[1]) / tau)
        if anod[0] <= t < anod[1]:
            current = i_anod * (1 - math.exp(-(t - anod[0]) / tau_anod))
        elif anod[1] <= t:
            current = i_anod * math.exp(-(t - anod[1]) / tau_anod)
        if glitch and cath[1] + 2e-6 <= t < cath[1] + 2.02e-6:
            current += glitch
        pre = cath[1] + 2e-6 <= t < anod[0] or anod[0] <= t < anod[1]
        rows.append((t, current,
                     VDDL if cath[0] <= t < cath[1] else 0.0,
                     VDDL if pre else 0.0,
                     VDDL if anod[0] <= t < anod[1] else 0.0,
                     VDDL))
    return rows


HEADER = ["time", "i_load", "cath", "anin", "anout", "vddl"]


def test_pulse_known_charges(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(i_anod=300e-6))
    result = figures(measure.pulse(str(tmp_path)))
    assert result["qc_nc"] == pytest.approx(31.0, rel=2e-3)
    assert result["qa_nc"] == pytest.approx(30.0, rel=2e-3)
    assert result["imb_pct"] == pytest.approx(100 * (31 - 30) / 31, abs=0.02)
    assert result["i_cath_ua"] == pytest.approx(310, rel=1e-3)


def test_pulse_imbalance_sign(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(i_anod=320e-6))
    assert figures(measure.pulse(str(tmp_path)))["imb_pct"] == pytest.approx(-100 / 31, abs=0.02)


def test_pulse_short_phases(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(i_anod=300e-6, width=10e-6))
    result = figures(measure.pulse(str(tmp_path)))
    assert result["qc_nc"] == pytest.approx(3.1, rel=2e-3)
    assert result["qa_nc"] == pytest.approx(3.0, rel=2e-3)
    assert result["imb_pct"] == pytest.approx(100 * (3.1 - 3.0) / 3.1, abs=0.02)
    assert result["cath_us"] == pytest.approx(10, abs=0.02)


def test_pulse_phases_shorter_than_the_settled_window(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(tau=0.4e-6, tau_anod=0.1e-6, width=4e-6))
    result = figures(measure.pulse(str(tmp_path)))
    # the window closes 1 us after the phase, before the 0.4 us decay has quite ended
    assert result["qc_nc"] == pytest.approx(0.31 * (4 - 0.4 * math.exp(-2.5)), rel=1e-3)
    assert result["i_anod_ua"] == pytest.approx(310, rel=1e-3)
    assert result["settle_us"] == pytest.approx(0.4 * math.log(100), abs=0.02)


def test_pulse_settling(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(tau=0.4e-6))
    settle = figures(measure.pulse(str(tmp_path)))["settle_us"]
    assert settle == pytest.approx(0.4 * math.log(100), abs=0.02)


def test_pulse_settling_worst_phase_both_orders(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(tau=0.1e-6, tau_anod=0.3e-6))
    assert figures(measure.pulse(str(tmp_path)))["settle_us"] == pytest.approx(0.3 * math.log(100), abs=0.02)
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(tau=0.3e-6, tau_anod=0.1e-6))
    assert figures(measure.pulse(str(tmp_path)))["settle_us"] == pytest.approx(0.3 * math.log(100), abs=0.02)


def test_pulse_gap_glitch_is_not_settling(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(i_cath=-10e-6, i_anod=10e-6, glitch=0.3e-6))
    assert figures(measure.pulse(str(tmp_path)))["settle_us"] == pytest.approx(0.2 * math.log(100), abs=0.02)


def test_pulse_unsettled_gap_fails(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(tau=0.6e-6))
    with pytest.raises(measure.MeasureError):
        measure.pulse(str(tmp_path))


def test_pulse_swapped_phases_fail(tmp_path):
    write(tmp_path, "pulse.dat", HEADER, pulse_rows(swap=True))
    with pytest.raises(measure.MeasureError):
        measure.pulse(str(tmp_path))


def test_pulse_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.pulse(str(tmp_path))
    path = write(tmp_path, "pulse.dat", HEADER, pulse_rows()[:50])
    with open(path, "a") as handle:
        handle.write("1e-3 nan 0 0 0 1.8\n")
    with pytest.raises(measure.MeasureError):
        measure.pulse(str(tmp_path))
    write(tmp_path, "pulse.dat", ["time", "i_load", "cath"], [(0, 0, 0), (1, 0, 0)])
    with pytest.raises(measure.MeasureError):
        measure.pulse(str(tmp_path))


def dnl_rows(big_step_code=16, extra=0.3):
    current = 0.0
    rows = [(0, 0.0)]
    for code in range(1, 32):
        current += 10e-6 * (1 + (extra if code == big_step_code else 0.0))
        rows.append((code, current))
    return rows


def test_dnl_known_step(tmp_path):
    write(tmp_path, "dnl.dat", ["code", "i_sink"], dnl_rows())
    result = figures(measure.dnl(str(tmp_path)))
    lsb = (31 + 0.3) / 31
    assert result["dnl_lsb"] == pytest.approx((1.3 - lsb) / lsb, rel=1e-6)
    assert result["dnl_worst_code"] == 16


def test_dnl_worst_either_sign(tmp_path):
    rows = dnl_rows(big_step_code=5, extra=0.2)
    rows = [(c, i - (4e-6 if c >= 20 else 0.0)) for c, i in rows]
    write(tmp_path, "dnl.dat", ["code", "i_sink"], rows)
    result = figures(measure.dnl(str(tmp_path)))
    assert result["dnl_worst_code"] == 20
    rows = dnl_rows(big_step_code=20, extra=0.2)
    rows = [(c, i - (4e-6 if 5 <= c else 0.0)) for c, i in rows]
    write(tmp_path, "dnl.dat", ["code", "i_sink"], rows)
    assert figures(measure.dnl(str(tmp_path)))["dnl_worst_code"] == 5


def test_dnl_missing_code(tmp_path):
    write(tmp_path, "dnl.dat", ["code", "i_sink"], dnl_rows()[:-1])
    with pytest.raises(measure.MeasureError):
        measure.dnl(str(tmp_path))
    write(tmp_path, "dnl.dat", ["code", "i_sink"], dnl_rows() + [(3, 1e-6)])
    with pytest.raises(measure.MeasureError):
        measure.dnl(str(tmp_path))


def compliance_rows(sink_low, source_high):
    return [(0, -1, 310e-6 * (1 + sink_low)), (0, 0, 310e-6), (0, 1, 310e-6),
            (1, -1, -310e-6), (1, 0, -310e-6), (1, 1, -310e-6 * (1 + source_high))]


def test_compliance_worst_both_orders(tmp_path):
    write(tmp_path, "compliance.dat", ["phase", "point", "current"], compliance_rows(-0.02, 0.005))
    assert figures(measure.compliance(str(tmp_path)))["err_pct"] == pytest.approx(2.0)
    write(tmp_path, "compliance.dat", ["phase", "point", "current"], compliance_rows(0.005, -0.02))
    result = figures(measure.compliance(str(tmp_path)))
    assert result["err_pct"] == pytest.approx(2.0)
    assert result["source_high_err_pct"] == pytest.approx(2.0)
    assert result["sink_low_err_pct"] == pytest.approx(0.5)


def test_compliance_missing_point(tmp_path):
    write(tmp_path, "compliance.dat", ["phase", "point", "current"], compliance_rows(0, 0)[:-1])
    with pytest.raises(measure.MeasureError):
        measure.compliance(str(tmp_path))


def wake_rows(stray_current=1e-9, first_scale=0.98):
    rows = []
    step = 0.05e-6
    for k in range(int(200e-6 / step) + 1):
        t = k * step
        start = VDDL if 40e-6 <= t < 45e-6 or 100e-6 <= t < 105e-6 else 0.0
        cath = VDDL if 50e-6 <= t < 60e-6 or 110e-6 <= t < 120e-6 else 0.0
        current = stray_current if t < 40e-6 else 0.0
        if 50e-6 <= t < 60e-6:
            current = -310e-6 * first_scale
        if 110e-6 <= t < 120e-6:
            current = -310e-6
        rows.append((t, current, start, cath, VDDL))
    return rows


def test_wake_known(tmp_path):
    write(tmp_path, "wake.dat", ["time", "i_load", "start", "cath", "vddl"], wake_rows())
    result = figures(measure.wake(str(tmp_path)))
    assert result["err_pct"] == pytest.approx(2.0, rel=1e-3)
    assert result["stray_pc"] == pytest.approx(40e-6 * 1e-9 * 1e12, rel=1e-3)


def test_wake_stray_counts_both_signs(tmp_path):
    rows = wake_rows(stray_current=0.0)
    rows = [(t, (1e-9 if t < 20e-6 else -1e-9) if t < 40e-6 else i, s, c, v) for t, i, s, c, v in rows]
    write(tmp_path, "wake.dat", ["time", "i_load", "start", "cath", "vddl"], rows)
    assert figures(measure.wake(str(tmp_path)))["stray_pc"] == pytest.approx(0.04, rel=1e-2)


def test_wake_one_pulse_fails(tmp_path):
    rows = [(t, i, s, c if t < 80e-6 else 0.0, v) for t, i, s, c, v in wake_rows()]
    write(tmp_path, "wake.dat", ["time", "i_load", "start", "cath", "vddl"], rows)
    with pytest.raises(measure.MeasureError):
        measure.wake(str(tmp_path))


POWERUP_HEADER = ["time", "i_load", "vddl", "vddh"]


def powerup_rows(current=lambda t: 2e-6 if 5e-6 <= t < 10e-6 else 0.0, end=60e-6, vddl_at=40e-6):
    """vddh ramps over 0 to 10 us to 3.0 V and vddl over 30 us to vddl_at to 1.8 V, on a 0.1 us grid."""
    rows = []
    step = 0.1e-6
    for k in range(int(round(end / step)) + 1):
        t = k * step
        vddh = 3.0 * min(t / 10e-6, 1.0)
        vddl = VDDL * min(max((t - 30e-6) / (vddl_at - 30e-6), 0.0), 1.0)
        rows.append((t, current(t), vddl, vddh))
    return rows


def test_powerup_known(tmp_path):
    write(tmp_path, "powerup.dat", POWERUP_HEADER, powerup_rows())
    # 2 uA for 5 us is 10 pC
    assert figures(measure.powerup(str(tmp_path)))["stray_pc"] == pytest.approx(10.0, rel=1e-3)


def test_powerup_counts_both_signs(tmp_path):
    rows = powerup_rows(current=lambda t: (3e-6 if t < 20e-6 else -3e-6) if 10e-6 <= t < 30e-6 else 0.0)
    write(tmp_path, "powerup.dat", POWERUP_HEADER, rows)
    # 3 uA for 20 us either way is 60 pC, not zero
    assert figures(measure.powerup(str(tmp_path)))["stray_pc"] == pytest.approx(60.0, rel=1e-2)


def test_powerup_unsettled_supply_fails(tmp_path):
    # vddl still ramping when the record ends
    write(tmp_path, "powerup.dat", POWERUP_HEADER, powerup_rows(end=35e-6))
    with pytest.raises(measure.MeasureError):
        measure.powerup(str(tmp_path))
    # vddl reaching its top only in the record's last fifth
    write(tmp_path, "powerup.dat", POWERUP_HEADER, powerup_rows(vddl_at=55e-6))
    with pytest.raises(measure.MeasureError):
        measure.powerup(str(tmp_path))


def test_powerup_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.powerup(str(tmp_path))
    (tmp_path / "powerup.dat").write_text("time i_load vddl vddh\n0 0 0 0\n1e-6 x 0 0\n")
    with pytest.raises(measure.MeasureError):
        measure.powerup(str(tmp_path))
    write(tmp_path, "powerup.dat", ["time", "i_load", "vddl"], [(0, 0, 0), (1e-6, 0, 1)])
    with pytest.raises(measure.MeasureError):
        measure.powerup(str(tmp_path))


def test_abort_known(tmp_path):
    rows = []
    for k in range(3001):
        t = k * 1e-6
        en = 0.0 if 100e-6 <= t < 102e-6 else VDDL
        vdiff = 0.3 * math.exp(-max(t - 100e-6, 0) / 100e-6)
        velec = 1.5 + vdiff - (0.62 if 1500e-6 <= t < 1600e-6 else 0.0)
        rows.append((t, velec, vdiff, en, VDDL))
    write(tmp_path, "abort.dat", ["time", "elec", "elec_ret", "en", "vddl"], rows)
    result = figures(measure.abort(str(tmp_path)))
    assert result["resid_mv"] == pytest.approx(300 * math.exp(-10), rel=1e-2)
    assert result["elec_min_v"] == pytest.approx(1.5 - 0.62, abs=1e-3)


def collapse_rows(stuck=False):
    """vddl falls 100..105 us; the phase stops at 104 us and the short returns its charge
    through the ret pin; a stuck sink keeps 311 uA flowing through the closed short."""
    rows = []
    for k in range(20001):
        t = k * 0.1e-6
        vddl = VDDL if t < 100e-6 else max(0.0, VDDL - (t - 100e-6) / 5e-6 * VDDL)
        current = -310e-6 if t < 104e-6 else 20e-6 * math.exp(-(t - 104e-6) / 100e-6)
        short = 0.0 if t < 104e-6 else -current
        if stuck and t >= 104e-6:
            short -= 311e-6
        rows.append((t, current, short, 0.0, vddl))
    return rows


COLLAPSE = ["time", "i_load", "i_short", "elec_ret", "vddl"]


def test_collapse_known(tmp_path):
    write(tmp_path, "collapse.dat", COLLAPSE, collapse_rows())
    trip = 100e-6 + (VDDL - 1.2) / VDDL * 5e-6
    result = figures(measure.collapse(str(tmp_path)))
    assert result["late_pc"] == pytest.approx(310e-6 * (103.95e-6 - trip) * 1e12, rel=2e-3)


def test_collapse_counts_a_sink_behind_the_short(tmp_path):
    write(tmp_path, "collapse.dat", COLLAPSE, collapse_rows(stuck=True))
    result = figures(measure.collapse(str(tmp_path)))
    assert result["late_pc"] > 311e-6 * 1.8e-3 * 1e12 * 0.99


def test_collapse_missing_column(tmp_path):
    write(tmp_path, "collapse.dat", ["time", "i_load", "elec_ret", "vddl"], [r[:2] + r[3:] for r in collapse_rows()])
    with pytest.raises(measure.MeasureError):
        measure.collapse(str(tmp_path))


def clockstop_rows(stop=103e-6, tail=0.0, tail_sign=-1, end=308e-6, early=None):
    """A 1 MHz clock until stop, the phase current until the trip 2 us later, then the short
    returning 15 nC through the ret pin; tail is a source current left on after the trip.
    vddl_ok falls at the trip, or at early while the clock still runs."""
    trip = stop + 2e-6 if early is None else early
    rows = []
    for k in range(int(end / 20e-9) + 1):
        t = k * 20e-9
        clk = VDDL if t < stop and (t * 1e6) % 1.0 >= 0.5 else 0.0
        current = -310e-6 if t < stop + 2e-6 else 0.0
        short = 0.0
        if t >= stop + 2e-6:
            returned = 150e-6 * math.exp(-(t - stop - 2e-6) / 100e-6)
            current, short = -returned, returned
            current += tail_sign * tail
        ok = 0.0 if t >= trip else VDDL
        rows.append((t, current, short, clk, VDDL, ok))
    return rows


CLOCKSTOP = ["time", "i_load", "i_short", "clk", "vddl", "vddl_ok"]


def test_clockstop_counts_sources_not_the_return(tmp_path):
    write(tmp_path, "clockstop.dat", CLOCKSTOP, clockstop_rows())
    result = figures(measure.clockstop(str(tmp_path)))
    # the last edge is the fall at 103 us, so 2 us of 310 uA
    assert result["last_edge_us"] == pytest.approx(103.0, abs=0.05)
    assert result["after_stop_nc"] == pytest.approx(310e-6 * 2e-6 * 1e9, rel=2e-2)
    assert result["returned_nc"] > 10
    assert result["early_clears"] == 0


def test_clockstop_counts_an_early_clear(tmp_path):
    write(tmp_path, "clockstop.dat", CLOCKSTOP, clockstop_rows(early=60e-6))
    result = figures(measure.clockstop(str(tmp_path)))
    assert result["early_clears"] == 1


@pytest.mark.parametrize("sign", [-1, 1])
def test_clockstop_counts_a_source_left_on_either_sign(tmp_path, sign):
    write(tmp_path, "clockstop.dat", CLOCKSTOP, clockstop_rows(tail=10e-6, tail_sign=sign))
    result = figures(measure.clockstop(str(tmp_path)))
    expected = 310e-6 * 2e-6 + 10e-6 * (308e-6 - 105e-6)
    assert result["after_stop_nc"] == pytest.approx(expected * 1e9, rel=1e-2)


def test_clockstop_missing_and_stopped(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.clockstop(str(tmp_path))
    rows = [(t, i, s, 0.0, v, o) for t, i, s, c, v, o in clockstop_rows()]
    write(tmp_path, "clockstop.dat", CLOCKSTOP, rows)
    with pytest.raises(measure.MeasureError):
        measure.clockstop(str(tmp_path))


def supply_rows(cath_current, idle_current, copy=310e-6, end=215e-6):
    rows = []
    for k in range(int(round(end / 0.1e-6)) + 1):
        t = k * 0.1e-6
        start = VDDL if 100e-6 <= t < 103e-6 else 0.0
        cath = VDDL if 110e-6 <= t < 210e-6 else 0.0
        current = idle_current
        if cath:
            current = cath_current
        elif 108e-6 <= t < 110e-6 or t >= 212e-6:
            current = idle_current + copy
        rows.append((t, current, cath, start, VDDL))
    return rows


SUPPLY = ["time", "i_supply", "cath", "start", "vddl"]


def test_supply_larger_window_both_orders(tmp_path):
    for cath_current, idle_current, expected in ((60e-6, 50e-6, 60), (50e-6, 70e-6, 70)):
        write(tmp_path, "supply.dat", SUPPLY, supply_rows(cath_current, idle_current))
        result = figures(measure.supply(str(tmp_path)))
        assert result["active_ua"] == pytest.approx(expected, rel=1e-3)
        assert result["cath_ua"] == pytest.approx(cath_current * 1e6, rel=1e-3)
        assert result["idle_ua"] == pytest.approx(idle_current * 1e6, rel=1e-3)


def test_supply_windows_leave_out_the_mirror_copy(tmp_path):
    # WARM's copy just before CATH and PRE's after it are outside both windows
    write(tmp_path, "supply.dat", SUPPLY, supply_rows(50e-6, 40e-6, copy=1e-3))
    assert figures(measure.supply(str(tmp_path)))["active_ua"] == pytest.approx(50, rel=1e-3)


def test_supply_missing_phase(tmp_path):
    rows = [(t, i, 0.0, s, v) for t, i, c, s, v in supply_rows(50e-6, 50e-6)]
    write(tmp_path, "supply.dat", SUPPLY, rows)
    with pytest.raises(measure.MeasureError):
        measure.supply(str(tmp_path))


def test_supply_record_ending_in_cath_fails(tmp_path):
    write(tmp_path, "supply.dat", SUPPLY, supply_rows(50e-6, 50e-6, end=200e-6))
    with pytest.raises(measure.MeasureError):
        measure.supply(str(tmp_path))


def test_supply_start_after_cath_fails(tmp_path):
    rows = [(t, i, c, VDDL if 150e-6 <= t < 153e-6 else 0.0, v)
            for t, i, c, s, v in supply_rows(50e-6, 50e-6)]
    write(tmp_path, "supply.dat", SUPPLY, rows)
    with pytest.raises(measure.MeasureError):
        measure.supply(str(tmp_path))


def test_command_line_fails_without_data(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "measure.py"), "pulse",
                             "--dir", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing" in result.stderr


# vddl brown-out (review case R12)

TRIP_COLUMNS = ["b0", "b1", "b2", "b3", "b4", "cath", "anin", "anout_b", "shrt", "shrt_b", "en", "en_b"]
TRIP_OWNERS = ["b0", "b1", "b2", "b3", "b4", "cath", "anin", "anout", "shrt", "shrt", "en", "en"]
TRIP_FOLLOWS = [1, 1, 1, 1, 1, 1, 1, 0, 1, 0, 1, 0]


def trip_files(folder, limits, trip=1.05, vddh=3.0, top=1.15, rate=4e3, never_trips=False, held=0.0):
    """A falling vddl sweep on a 50 ns grid, input toggling each microsecond (edges at k us + 25 ns),
    each shifter flipping only while vddl at the edge is above its limit; and a detector sweep."""
    step, half, start = 50e-9, 1e-6, 4e-6
    def level(t):
        return max(0.45, top - rate * max(0.0, t - start))
    rows, state = [], 0
    outputs = [vddh if not f else 0.0 for f in TRIP_FOLLOWS]
    edge_times = []
    for k in range(int(181e-6 / step) + 1):
        t = k * step
        new_state = int((t - 25e-9) // half) % 2 if t > half + 25e-9 else 0
        flipped = list(outputs)
        if new_state != state:
            edge = (t // half) * half + 25e-9
            edge_times.append(edge)
            state = new_state
            for j, owner in enumerate(TRIP_OWNERS):
                if level(edge) > limits[owner]:
                    want = state if TRIP_FOLLOWS[j] else 1 - state
                    flipped[j] = vddh if want else 0.0
        # the outputs follow one grid step after the input
        rows.append([t, float(state), level(t), vddh, held] + outputs)
        outputs = flipped
    write(folder, "shifters.dat", ["time", "input", "vddl", "vddh", "off_h"] + TRIP_COLUMNS, rows)
    sweep = []
    for k in range(601):
        v = 1.7 - 0.002 * k
        off = 0.0 if never_trips or v > trip + 0.001 else (vddh if v < trip - 0.001 else vddh / 2 + (trip - v) * vddh / 0.002)
        sweep.append((v, v, vddh, off))
    write(folder, "detector.dat", ["v-sweep", "vddl", "vddh", "off_h"], sweep)
    return edge_times, level


def expected_limit(edge_times, level, limit):
    failing = next(k for k, edge in enumerate(edge_times) if level(edge) <= limit)
    return level(edge_times[failing - 2])


def test_trip_known(tmp_path):
    limits = {owner: 0.70 for owner in TRIP_OWNERS}
    limits["cath"] = 0.905
    limits["anout"] = 0.85
    edge_times, level = trip_files(tmp_path, limits, trip=1.05)
    result = figures(measure.trip(str(tmp_path)))
    worst = expected_limit(edge_times, level, 0.905)
    assert 0.905 < worst <= 0.905 + 0.009
    assert result["shifter_max_v"] == pytest.approx(worst, abs=1e-6)
    assert result["lim_anout_v"] == pytest.approx(expected_limit(edge_times, level, 0.85), abs=1e-6)
    assert result["trip_v"] == pytest.approx(1.05, abs=1e-3)
    assert result["margin_mv"] == pytest.approx((1.05 - worst) * 1e3, abs=1)
    assert result["headroom_mv"] == pytest.approx(570, abs=1)
    assert result["worst_shifter"] == 6


def test_trip_no_limit_found(tmp_path):
    # a shifter that still flips at the bottom of the sweep, and one that fails at its top
    for low in (0.3, 1.2):
        limits = {owner: 0.70 for owner in TRIP_OWNERS}
        limits["en"] = low
        trip_files(tmp_path, limits)
        with pytest.raises(measure.MeasureError):
            measure.trip(str(tmp_path))


def test_trip_detector_never_trips(tmp_path):
    trip_files(tmp_path, {owner: 0.70 for owner in TRIP_OWNERS}, never_trips=True)
    with pytest.raises(measure.MeasureError):
        measure.trip(str(tmp_path))


def test_trip_detector_not_held(tmp_path):
    trip_files(tmp_path, {owner: 0.70 for owner in TRIP_OWNERS}, held=1.5)
    with pytest.raises(measure.MeasureError):
        measure.trip(str(tmp_path))


def test_detector_known(tmp_path):
    trip_files(tmp_path, {owner: 0.70 for owner in TRIP_OWNERS}, trip=1.32, vddh=5.0)
    (tmp_path / "shifters.dat").unlink()
    result = figures(measure.detector(str(tmp_path)))
    assert result["trip_v"] == pytest.approx(1.32, abs=1e-3)
    assert result["headroom_mv"] == pytest.approx(300, abs=1)


def test_detector_never_trips_and_missing(tmp_path):
    trip_files(tmp_path, {owner: 0.70 for owner in TRIP_OWNERS}, never_trips=True)
    with pytest.raises(measure.MeasureError):
        measure.detector(str(tmp_path))
    (tmp_path / "detector.dat").unlink()
    with pytest.raises(measure.MeasureError):
        measure.detector(str(tmp_path))


def test_detector_rising_sweep_fails(tmp_path):
    rows = [(0.5 + 0.002 * k, 0.5 + 0.002 * k, 3.0, 3.0 if 0.5 + 0.002 * k < 1.0 else 0.0) for k in range(601)]
    write(tmp_path, "detector.dat", ["v-sweep", "vddl", "vddh", "off_h"], rows)
    with pytest.raises(measure.MeasureError):
        measure.detector(str(tmp_path))


def brownout_rows(hold, stuck, tripped=False, return_current=0.0, behind_short=False):
    """vddl sags to hold at 100 us; the cathodic phase runs 50..150 us (or ends at the trip, 102 us)
    and the short closes 104 us after the phase (at once after a trip) and returns a residue as
    a current, through the ret pin; a stuck switch keeps sinking 311 uA for 20 us after the
    phase's end, through the load or, behind_short, through the closed short to the end."""
    rows = []
    end = 102e-6 if tripped else 150e-6
    short = end if tripped else end + 104e-6
    for k in range(30001):
        t = k * 0.1e-6
        vddl = VDDL if t < 100e-6 else max(hold, VDDL - (t - 100e-6) / 5e-6 * (VDDL - hold))
        cath = vddl if 50e-6 <= t < end else 0.0
        ok = 0.0 if tripped and t >= 102e-6 else vddl
        current = -310e-6 if 50e-6 <= t < end else 0.0
        through_short = 0.0
        if stuck and end <= t < end + 20e-6:
            current = -311e-6
        if t >= short + 1e-6:
            current = return_current
            through_short = -return_current
        if behind_short and t >= end:
            through_short -= 311e-6
        rows.append((t, current, through_short, 0.0, vddl, cath, ok))
    return rows


BROWNOUT = ["time", "i_load", "i_short", "elec_ret", "vddl", "cath", "vddl_ok"]


def test_brownout_stuck_phase(tmp_path):
    write(tmp_path, "brownout.dat", BROWNOUT, brownout_rows(1.15, stuck=True))
    result = figures(measure.brownout(str(tmp_path)))
    assert result["late_pc"] == pytest.approx(311e-6 * 20e-6 * 1e12, rel=1e-2)
    assert result["tripped"] == 0
    assert result["cath_us"] == pytest.approx(100, abs=0.2)


@pytest.mark.parametrize("sign", [-1, 1])
def test_brownout_short_return_not_counted(tmp_path, sign):
    write(tmp_path, "brownout.dat", BROWNOUT, brownout_rows(1.15, stuck=False, return_current=sign * 2e-6))
    result = figures(measure.brownout(str(tmp_path)))
    assert result["late_pc"] < 10


def test_brownout_tripped(tmp_path):
    write(tmp_path, "brownout.dat", BROWNOUT, brownout_rows(1.0, stuck=False, tripped=True))
    result = figures(measure.brownout(str(tmp_path)))
    assert result["late_pc"] < 10
    assert result["tripped"] == 1
    assert result["cath_us"] == pytest.approx(52, abs=0.2)
    assert result["vhold_v"] == pytest.approx(1.0)


def test_brownout_sink_behind_the_closed_short(tmp_path):
    """review case R20: after a trip the short closes at once, and a sink left on behind it
    draws its current through the short to the end of the record"""
    write(tmp_path, "brownout.dat", BROWNOUT, brownout_rows(1.0, stuck=False, tripped=True, behind_short=True))
    result = figures(measure.brownout(str(tmp_path)))
    assert result["late_pc"] == pytest.approx(311e-6 * (3000e-6 - 102e-6) * 1e12, rel=1e-2)


def test_brownout_needs_one_phase(tmp_path):
    rows = [(t, i, h, v, l, 0.0, o) for t, i, h, v, l, c, o in brownout_rows(1.15, stuck=False)]
    write(tmp_path, "brownout.dat", BROWNOUT, rows)
    with pytest.raises(measure.MeasureError):
        measure.brownout(str(tmp_path))


def clockpause_rows(resumed_phase=False, late_current=0.0, swap=False):
    """A clock on a 20 ns grid, paused from its fall at 102.5 us to 108.25 us; the first
    cathodic phase (53..103 us) is cut 2 us after the pause. A second start at 150 us
    is followed by a 60 us pulse from 155 us. resumed_phase keeps sinking 310 uA from the
    clock's return for 20 us; late_current is a source current over the pause."""
    rows = []
    for k in range(int(310e-6 / 20e-9) + 1):
        t = k * 20e-9
        running = t < 102.5e-6 or t >= 108.25e-6
        clk = VDDL if running and (t * 1e6) % 1.0 >= 0.25 and (t * 1e6) % 1.0 < 0.75 else 0.0
        start = VDDL if 48.4e-6 <= t < 51.4e-6 or 150.4e-6 <= t < 153.4e-6 else 0.0
        first = 53e-6 <= t < 104.5e-6
        cath = VDDL if 155e-6 <= t < 215e-6 else 0.0
        anin = VDDL if 217e-6 <= t < 279e-6 else 0.0
        anout = VDDL if 219e-6 <= t < 279e-6 else 0.0
        current = 0.0
        if first:
            current = -310e-6
        if 155e-6 <= t < 215e-6:
            current = -310e-6
        if 219e-6 <= t < 279e-6:
            current = 306.9e-6
        if resumed_phase and 108.25e-6 <= t < 128.25e-6:
            current = -310e-6
        if 104.5e-6 <= t < 150e-6:
            current -= late_current
        if swap:
            cath, anout = anout, cath
        rows.append((t, current, 0.0, clk, start, VDDL, cath, anin, anout))
    return rows


CLOCKPAUSE = ["time", "i_load", "i_short", "clk", "start", "vddl", "cath", "anin", "anout"]


def test_clockpause_known(tmp_path):
    write(tmp_path, "clockpause.dat", CLOCKPAUSE, clockpause_rows())
    result = figures(measure.clockpause(str(tmp_path)))
    assert result["late_nc"] == pytest.approx(310e-6 * 2e-6 * 1e9, rel=2e-2)
    assert result["pause_us"] == pytest.approx(5.75, abs=0.05)
    assert result["imb_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["qc_nc"] == pytest.approx(18.6, rel=1e-2)


def test_clockpause_resumed_phase_counts(tmp_path):
    write(tmp_path, "clockpause.dat", CLOCKPAUSE, clockpause_rows(resumed_phase=True))
    result = figures(measure.clockpause(str(tmp_path)))
    assert result["late_nc"] == pytest.approx(310e-6 * 22e-6 * 1e9, rel=2e-2)


def test_clockpause_swapped_phases_and_no_pause_fail(tmp_path):
    write(tmp_path, "clockpause.dat", CLOCKPAUSE, clockpause_rows(swap=True))
    with pytest.raises(measure.MeasureError):
        measure.clockpause(str(tmp_path))
    rows = [(t, i, s, VDDL if (t * 1e6) % 1.0 >= 0.5 else 0.0, st, v, c, a, o)
            for t, i, s, clk, st, v, c, a, o in clockpause_rows()]
    write(tmp_path, "clockpause.dat", CLOCKPAUSE, rows)
    with pytest.raises(measure.MeasureError):
        measure.clockpause(str(tmp_path))


def vddh_late_rows(current=lambda t: 0.0, short=lambda t: 0.0, end=1100e-6, vdd=3.0):
    rows = []
    for k in range(int(end / 0.1e-6) + 1):
        t = k * 0.1e-6
        vddh = 0.0 if t < 55e-6 else min(vdd, (t - 55e-6) / 10e-6 * vdd)
        vdiff = 0.05 * math.exp(-max(t - 65e-6, 0.0) / 200e-6)
        rows.append((t, current(t), short(t), vdiff, vddh))
    return rows


VDDH_LATE = ["time", "i_load", "i_short", "elec_ret", "vddh"]


def test_vddh_late_counts_both_signs(tmp_path):
    pulse = lambda t: -2e-6 if 60e-6 <= t < 65e-6 else (1e-6 if 70e-6 <= t < 80e-6 else 0.0)
    write(tmp_path, "vddh_late.dat", VDDH_LATE, vddh_late_rows(current=pulse, short=lambda t: -pulse(t)))
    result = figures(measure.vddh_late(str(tmp_path)))
    assert result["stray_pc"] == pytest.approx(20.0, rel=2e-2)
    assert result["sources_pc"] == pytest.approx(0.0, abs=1e-3)
    assert result["resid_mv"] == pytest.approx(50 * math.exp(-5), rel=1e-2)


def test_vddh_late_short_record_and_no_vddh_fail(tmp_path):
    write(tmp_path, "vddh_late.dat", VDDH_LATE, vddh_late_rows(end=1000e-6))
    with pytest.raises(measure.MeasureError):
        measure.vddh_late(str(tmp_path))
    rows = [(t, i, s, v, 0.0) for t, i, s, v, h in vddh_late_rows()]
    write(tmp_path, "vddh_late.dat", VDDH_LATE, rows)
    with pytest.raises(measure.MeasureError):
        measure.vddh_late(str(tmp_path))


def vddh_dropout_rows(resumed=0.0, cut_at=104e-6, vdd=3.0, end=1158e-6):
    """vddh falls 103..108 us and returns 118..123 us; the phase runs from 53 us until
    cut_at, the short then returns its charge through the ret pin; resumed is a source
    current from 125 to 135 us, after vddh is back."""
    rows = []
    for k in range(int((end - 38e-6) / 0.1e-6) + 1):
        t = 38e-6 + k * 0.1e-6
        if t < 103e-6:
            vddh = vdd
        elif t < 108e-6:
            vddh = vdd * (108e-6 - t) / 5e-6
        elif t < 118e-6:
            vddh = 0.0
        elif t < 123e-6:
            vddh = vdd * (t - 118e-6) / 5e-6
        else:
            vddh = vdd
        current = -310e-6 if 53e-6 <= t < cut_at else 0.0
        short = 0.0
        if t >= cut_at:
            returned = 150e-6 * math.exp(-(t - cut_at) / 100e-6)
            current, short = -returned, returned
        if 125e-6 <= t < 135e-6:
            current += resumed
        rows.append((t, current, short, 0.0, vddh))
    return rows


VDDH_DROPOUT = ["time", "i_load", "i_short", "elec_ret", "vddh"]


def test_vddh_dropout_known(tmp_path):
    write(tmp_path, "vddh_dropout.dat", VDDH_DROPOUT, vddh_dropout_rows())
    result = figures(measure.vddh_dropout(str(tmp_path)))
    # from the last full point, 103 us, to the cut at 104 us, less the half step that the
    # trapezoid gives the cut on this 0.1 us grid
    assert result["cut_pc"] == pytest.approx(310e-6 * 0.95e-6 * 1e12, rel=1e-2)
    assert result["stray_pc"] == pytest.approx(0.0, abs=1e-3)


@pytest.mark.parametrize("sign", [-1, 1])
def test_vddh_dropout_resumed_phase_counts(tmp_path, sign):
    write(tmp_path, "vddh_dropout.dat", VDDH_DROPOUT, vddh_dropout_rows(resumed=sign * 100e-6))
    result = figures(measure.vddh_dropout(str(tmp_path)))
    assert result["stray_pc"] == pytest.approx(100e-6 * 10e-6 * 1e12, rel=2e-2)


def test_vddh_dropout_needs_the_dropout(tmp_path):
    rows = [(t, i, s, v, 3.0) for t, i, s, v, h in vddh_dropout_rows()]
    write(tmp_path, "vddh_dropout.dat", VDDH_DROPOUT, rows)
    with pytest.raises(measure.MeasureError):
        measure.vddh_dropout(str(tmp_path))


def ringing(steps=2000, step=0.2e-6, amplitude=12e-6, offset=0.0):
    """A current that alternates in sign at every solver step around offset."""
    time = [k * step for k in range(steps + 1)]
    value = [offset + (amplitude if k % 2 else -amplitude) for k in range(steps + 1)]
    return time, value


def test_binned_charge_cancels_step_ringing():
    time, value = ringing()
    stop = time[-1]
    assert measure.cathodic_charge(time, value, 0.0, stop) < 0.05e-12 * 400
    assert measure.charge_magnitude(time, value, 0.0, stop) < 0.05e-12 * 400
    # counting each point by its sign rectifies the same signal to about half its amplitude
    rectified = -measure.integrate(time, value, 0.0, stop, lambda v: min(v, 0.0))
    assert rectified > 1e-9


def test_binned_charge_keeps_a_steady_leak_under_ringing():
    time, value = ringing(offset=-10e-6)
    stop = time[-1]
    assert measure.cathodic_charge(time, value, 0.0, stop) == pytest.approx(10e-6 * stop, rel=1e-3)
    assert measure.charge_magnitude(time, value, 0.0, stop) == pytest.approx(10e-6 * stop, rel=1e-3)


@pytest.mark.parametrize("first", [-5e-6, 5e-6])
def test_binned_charge_signs_in_both_orders(first):
    time = [k * 0.1e-6 for k in range(2001)]
    value = [first if t < 100e-6 else -first for t in time]
    assert measure.cathodic_charge(time, value, 0.0, 200e-6) == pytest.approx(5e-6 * 100e-6, rel=2e-3)
    assert measure.charge_magnitude(time, value, 0.0, 200e-6) == pytest.approx(5e-6 * 200e-6, rel=2e-3)


def test_brownout_ringing_return_not_counted(tmp_path):
    rows = brownout_rows(1.15, stuck=False)
    ringed = []
    for k, row in enumerate(rows):
        t = row[0]
        swing = 12e-6 if k % 2 else -12e-6
        short = row[2] + (swing if t > 260e-6 else 0.0)
        ringed.append((row[0], row[1], short) + row[3:])
    write(tmp_path, "brownout.dat", BROWNOUT, ringed)
    result = figures(measure.brownout(str(tmp_path)))
    assert result["late_pc"] < 10
