"""DQS gate measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))
import gate_measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
FIRST_RISE = 850e-12
STEP = 1e-12


def trapezoid(time, rises, width, vdd=VDD, edge=25e-12, peak=None):
    """Pulses with linear edges, rising through vdd/2 at each time in rises."""
    peak = vdd if peak is None else peak
    value = np.zeros_like(time)
    for rise in rises:
        start = rise - edge / 2
        up = np.clip((time - start) / edge, 0, 1)
        down = np.clip((time - (start + width)) / edge, 0, 1)
        value += peak * (up - down)
    return value


def burst_time():
    return np.arange(0, 3000e-12, STEP)


def burst_rises(delay=20e-12):
    return [FIRST_RISE + delay + k * PERIOD for k in range(8)]


def judge(value, time=None):
    time = burst_time() if time is None else time
    return gate_measure.judge_burst(time, value, VDD, FIRST_RISE, PERIOD, 250e-12)


def test_clean_burst_passes():
    print("checking a clean burst of 8 pulses")
    time = burst_time()
    passed, reason = judge(trapezoid(time, burst_rises(), 125e-12))
    assert passed, reason


def test_pulse_width_is_measured_at_half_swing():
    time = burst_time()
    found = gate_measure.pulses(time, trapezoid(time, burst_rises(), 125e-12), VDD, 0)
    assert len(found) == 8
    for start, end, width, peak in found:
        assert width == pytest.approx(125e-12, abs=1e-12)
        assert peak == pytest.approx(VDD)


def test_cut_first_pulse_fails():
    print("checking a burst that lost its first pulse")
    time = burst_time()
    passed, reason = judge(trapezoid(time, burst_rises()[1:], 125e-12))
    assert not passed
    assert "7 pulses" in reason


def test_extra_glitch_fails_before_and_after():
    print("checking a glitch ahead of and behind the burst")
    time = burst_time()
    for glitch in (600e-12, 2900e-12):
        value = trapezoid(time, burst_rises(), 125e-12) + trapezoid(time, [glitch], 30e-12)
        passed, reason = judge(value)
        assert not passed
        assert "9 pulses" in reason


def test_runt_glitch_fails():
    print("checking a runt that never reaches half swing")
    time = burst_time()
    value = trapezoid(time, burst_rises(), 125e-12) + trapezoid(time, [600e-12], 30e-12, peak=0.3 * VDD)
    passed, reason = judge(value)
    assert not passed


def test_shortened_pulse_fails():
    print("checking a burst whose first pulse is half wide")
    time = burst_time()
    value = trapezoid(time, burst_rises()[1:], 125e-12) + trapezoid(time, burst_rises()[:1], 62e-12)
    passed, reason = judge(value)
    assert not passed
    assert "wide" in reason


def test_burst_a_cycle_late_or_early_fails():
    print("checking a burst one cycle late and one half cycle early")
    time = burst_time()
    assert not judge(trapezoid(time, burst_rises(PERIOD), 125e-12))[0]
    assert not judge(trapezoid(time, burst_rises(-PERIOD / 2), 125e-12))[0]


def test_inverted_strobe_fails():
    print("checking an inverted strobe")
    time = burst_time()
    value = VDD - trapezoid(time, burst_rises(), 125e-12)
    with pytest.raises(gate_measure.MeasureError):
        judge(value)


def test_crossings_find_swapped_edges():
    time = np.arange(0, 100e-12, STEP)
    value = trapezoid(time, [30e-12], 40e-12)
    rising = gate_measure.crossings(time, value, VDD / 2, True)
    falling = gate_measure.crossings(time, value, VDD / 2, False)
    assert rising == pytest.approx([30e-12], abs=0.1e-12)
    assert falling == pytest.approx([70e-12], abs=0.1e-12)


def test_energy_of_known_current():
    print("checking the energy of a 1 mA draw over 1 ns")
    time = np.arange(0, 2e-9, STEP)
    current = np.where((time >= 0.5e-9) & (time < 1.5e-9), -1e-3, 0.0)
    energy = gate_measure.supply_energy(time, current, VDD, 0.2e-9, 1.8e-9)
    assert energy == pytest.approx(0.7e-12, rel=0.01)
    assert gate_measure.supply_energy(time, -current, VDD, 0.2e-9, 1.8e-9) == pytest.approx(-0.7e-12, rel=0.01)


def test_energy_window_outside_run_fails():
    time = np.arange(0, 1e-9, STEP)
    with pytest.raises(gate_measure.MeasureError):
        gate_measure.supply_energy(time, np.zeros_like(time), VDD, 0.5e-9, 2e-9)


def test_tap_steps_keep_sign_and_order():
    print("checking tap steps in both orders")
    rising = {0: 100e-12, 1: 110e-12, 2: 125e-12}
    assert gate_measure.tap_steps(rising) == pytest.approx([10e-12, 15e-12])
    reversed_taps = {0: 100e-12, 1: 95e-12, 2: 125e-12}
    steps = gate_measure.tap_steps(reversed_taps)
    assert min(steps) == pytest.approx(-5e-12)
    assert max(steps) == pytest.approx(30e-12)
    with pytest.raises(gate_measure.MeasureError):
        gate_measure.tap_steps({0: 1e-12, 5: 2e-12})


def write_table(path, time, columns):
    names = ["time"] + list(columns)
    rows = np.column_stack([time] + [columns[name] for name in columns])
    lines = [" ".join(names)] + [" ".join(f"{x:.8e}" for x in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(gate_measure.MeasureError, match="missing"):
        gate_measure.load_table(tmp_path / "sweep_h0_t0.txt")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "sweep_h0_t0.txt"
    path.write_text(" ".join(gate_measure.COLUMNS) + "\n1 2 3 4 5 6 7\n2 x 3 4 5 6 7\n3 2 3 4 5 6 7\n")
    with pytest.raises(gate_measure.MeasureError, match="unparsed"):
        gate_measure.load_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sweep_h0_t0.txt"
    time = np.arange(0, 10e-12, STEP)
    write_table(path, time, {"v(ck)": time})
    with pytest.raises(gate_measure.MeasureError, match="no column"):
        gate_measure.load_table(path)


def synthetic_run(path, open_delay, strobe_rises, capture_edge=375e-12, latch_delay=70e-12):
    """A run whose latch input falls open_delay after the capture edge."""
    time = np.arange(0, 3000e-12, STEP)
    ck = trapezoid(time, [125e-12 + k * PERIOD for k in range(12)], 125e-12)
    enable_b = VDD - trapezoid(time, [capture_edge + open_delay], 2000e-12)
    gate_open = trapezoid(time, [capture_edge + open_delay + latch_delay], 2000e-12)
    strobe_out = trapezoid(time, strobe_rises, 125e-12)
    current = np.full_like(time, -1e-4)
    write_table(path, time, {"v(ck)": ck, "v(strobe_in)": strobe_out, "v(strobe_out)": strobe_out,
                             "v(gate_open)": gate_open, "v(xgate.enable_tap_b)": enable_b,
                             "i(vgate)": current})


def test_measure_end_to_end(tmp_path):
    print("checking figures from a synthetic sweep of taps 0 to 2")
    steps = {0: 10e-12, 1: 14e-12, 2: 12e-12}
    synthetic_run(tmp_path / "open_delay.txt", 100e-12, [])
    for half in (0, 1):
        delay = 100e-12
        for tap in range(3):
            delay += steps[tap] if tap else 0
            rises = burst_rises() if half == 1 else burst_rises()[1:]
            synthetic_run(tmp_path / f"sweep_h{half}_t{tap}.txt", delay + half * PERIOD / 2, rises)
    settings, figures = gate_measure.measure(tmp_path, VDD, [0, 1, 2], 375e-12, 600e-12, PERIOD)
    assert figures["passing_settings"] == 3
    assert [s["passed"] for s in settings] == [False] * 3 + [True] * 3
    assert figures["tap_step_min_ps"] == pytest.approx(12, abs=0.2)
    assert figures["tap_step_max_ps"] == pytest.approx(14, abs=0.2)
    assert figures["half_step_ps"] == pytest.approx(125, abs=0.2)
    assert figures["open_delay_ps"] == pytest.approx(170, abs=0.5)
    assert figures["gate_energy_pj"] == pytest.approx(0.7 * 1e-4 * 10 * PERIOD * 1e12, rel=0.01)
    assert "tap_span_ps" not in figures


def test_measure_fails_without_a_setting(tmp_path):
    synthetic_run(tmp_path / "open_delay.txt", 100e-12, [])
    synthetic_run(tmp_path / "sweep_h0_t0.txt", 100e-12, burst_rises())
    with pytest.raises(gate_measure.MeasureError, match="missing"):
        gate_measure.measure(tmp_path, VDD, [0], 375e-12, 600e-12, PERIOD)


def test_command_line_fails_on_garbled_taps(tmp_path, capsys):
    code = gate_measure.main(["--data", str(tmp_path), "--vdd", "0.7", "--taps", "0,x",
                              "--capture-edge", "375", "--preamble-start", "600", "--period", "250"])
    assert code == 1
    assert "not integers" in capsys.readouterr().err


def test_setup_hold_from_offsets():
    print("checking setup and hold from a capture sweep")
    offsets = [-20e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12]
    setup, hold = gate_measure.setup_hold(offsets, [True, True, False, False, False, False])
    assert setup == pytest.approx(10e-12)
    assert hold == pytest.approx(-5e-12)
    setup, hold = gate_measure.setup_hold(offsets, [True, True, True, True, False, False])
    assert setup == pytest.approx(0.0)
    assert hold == pytest.approx(5e-12)


def test_setup_hold_needs_both_outcomes_in_order():
    offsets = [-10e-12, 0.0, 10e-12]
    with pytest.raises(gate_measure.MeasureError, match="straddle"):
        gate_measure.setup_hold(offsets, [True, True, True])
    with pytest.raises(gate_measure.MeasureError, match="monotonic"):
        gate_measure.setup_hold(offsets, [False, True, False])


def test_capture_times_pick_the_edge_before_q():
    print("checking which ck edge took each data edge")
    time = np.arange(0, 2000e-12, STEP)
    ck = trapezoid(time, [125e-12 + k * PERIOD for k in range(8)], 125e-12)
    q = trapezoid(time, [415e-12], 2 * PERIOD) + trapezoid(time, [1415e-12], PERIOD)
    data = [360e-12, 1380e-12]
    taken = gate_measure.capture_times(time, ck, q, VDD, data, True)
    assert taken == pytest.approx([375e-12, 1375e-12], abs=1e-12)
    falls = gate_measure.capture_times(time, ck, q, VDD, [900e-12], False)
    assert falls == pytest.approx([875e-12], abs=1e-12)
