"""DQS gate measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import gate_measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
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


def test_crossings_find_swapped_edges():
    time = np.arange(0, 100e-12, STEP)
    value = trapezoid(time, [30e-12], 40e-12)
    rising = gate_measure.crossings(time, value, VDD / 2, True)
    falling = gate_measure.crossings(time, value, VDD / 2, False)
    assert rising == pytest.approx([30e-12], abs=0.1e-12)
    assert falling == pytest.approx([70e-12], abs=0.1e-12)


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
    path.write_text(" ".join(gate_measure.COLUMNS) + "\n1 2 3 4 5 6\n2 x 3 4 5 6\n3 2 3 4 5 6\n")
    with pytest.raises(gate_measure.MeasureError, match="unparsed"):
        gate_measure.load_table(path)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "sweep_h0_t0.txt"
    time = np.arange(0, 10e-12, STEP)
    write_table(path, time, {"v(ck)": time})
    with pytest.raises(gate_measure.MeasureError, match="no column"):
        gate_measure.load_table(path)


def test_schedule_reads_and_rejects_garbage(tmp_path):
    print("checking the read schedule")
    path = tmp_path / "schedule.txt"
    path.write_text("# read half tap capture_ps first_rise_ps kind\n0 0 3 650 1070 normal\n1 1 0 1900 2320 stuck\n")
    reads = gate_measure.read_schedule(path)
    assert [(r["half"], r["tap"], r["kind"]) for r in reads] == [(0, 3, "normal"), (1, 0, "stuck")]
    assert reads[1]["capture"] == pytest.approx(1900e-12)
    path.write_text("0 0 3 650 x normal\n")
    with pytest.raises(gate_measure.MeasureError, match="unparsed"):
        gate_measure.read_schedule(path)
    path.write_text("0 0 16 650 1070 normal\n")
    with pytest.raises(gate_measure.MeasureError, match="out of range"):
        gate_measure.read_schedule(path)
    with pytest.raises(gate_measure.MeasureError, match="missing"):
        gate_measure.read_schedule(tmp_path / "none.txt")


def test_gated_pulses_pair_with_their_source():
    print("checking gated pulses against the ungated strobe")
    time = np.arange(0, 2000e-12, STEP)
    rises = [600e-12 + k * PERIOD for k in range(4)]
    strobe_in = trapezoid(time, rises, 125e-12)
    strobe_out = trapezoid(time, [r + 15e-12 for r in rises[1:3]], 125e-12)
    found = gate_measure.gated_pulses(time, strobe_in, strobe_out, VDD, 0, 2000e-12)
    assert len(found) == 2
    for rise_delay, fall_delay in found:
        assert rise_delay == pytest.approx(15e-12, abs=0.2e-12)
        assert fall_delay == pytest.approx(15e-12, abs=0.2e-12)


def test_judge_read_finds_a_cut_last_pulse():
    print("checking a read whose last pulse is cut 10 ps early and one that lost it")
    whole = [(14e-12, 15e-12), (14e-12, 15e-12)]
    assert gate_measure.judge_read(whole, 2, 14e-12, 15e-12)[0]
    cut = [(14e-12, 15e-12), (14e-12, 5e-12)]
    passed, reason = gate_measure.judge_read(cut, 2, 14e-12, 15e-12)
    assert not passed and "pulse 1 falls" in reason
    late = [(14e-12, 25e-12), (14e-12, 15e-12)]
    assert not gate_measure.judge_read(late, 2, 14e-12, 15e-12)[0]
    opened_late = [(30e-12, 15e-12), (14e-12, 15e-12)]
    passed, reason = gate_measure.judge_read(opened_late, 2, 14e-12, 15e-12)
    assert not passed and "pulse 0 rises +16.0" in reason
    assert not gate_measure.judge_read(whole, 2, 14e-12, 19e-12)[0]
    assert "1 gated" in gate_measure.judge_read(whole[:1], 2, 14e-12, 15e-12)[1]


def sweep_run(tmp_path, arrivals, half_arrival, cut_tap=None, forced=200e-12, stuck_high=True, widen=0.0):
    """A synthetic sweep: every read opens at its arrival and gates two whole pulses."""
    time = np.arange(0, 1250e-12 * 19, STEP)
    enable_b = np.full_like(time, VDD)
    strobe_in = np.zeros_like(time)
    strobe_out = np.zeros_like(time)
    gate_open = np.zeros_like(time)
    lines = []
    reads = [(0, tap, "normal") for tap in range(len(arrivals))] + [(0, 0, "stuck"), (1, 0, "normal")]
    for k, (half, tap, kind) in enumerate(reads):
        capture = 650e-12 + 1250e-12 * k
        first = capture + 420e-12
        arrival = half_arrival if half else arrivals[tap]
        lines.append(f"{k} {half} {tap} {capture * 1e12:.1f} {first * 1e12:.1f} {kind}")
        enable_b -= VDD * (np.clip((time - capture - arrival) / 10e-12, 0, 1)
                           - np.clip((time - capture - arrival - 500e-12) / 10e-12, 0, 1))
        rises = [first + 20e-12, first + 270e-12]
        if kind == "stuck":
            strobe_in += trapezoid(time, rises[:1], 125e-12)
            strobe_in += trapezoid(time, rises[1:], 625e-12 if stuck_high else 125e-12)
            close = capture + arrival + 500e-12
            gate_open += trapezoid(time, [capture + arrival + 10e-12], close + forced - capture - arrival - 10e-12)
            continue
        strobe_in += trapezoid(time, rises, 125e-12)
        outs = [r + 15e-12 for r in rises]
        widths = [125e-12 + widen, 125e-12 + widen]
        if tap == cut_tap:
            widths[1] = 110e-12
        for rise, width in zip(outs, widths):
            strobe_out += trapezoid(time, [rise], width)
        gate_open += trapezoid(time, [capture + arrival + 10e-12], 600e-12)
    (tmp_path / "schedule.txt").write_text("\n".join(lines) + "\n")
    write_table(tmp_path / "sweep.txt", time, {"v(ck)": np.zeros_like(time), "v(strobe_in)": strobe_in,
                                               "v(strobe_out)": strobe_out, "v(gate_open)": gate_open,
                                               "v(xgate.enable_tap_b)": enable_b})


def test_measure_sweep_end_to_end(tmp_path):
    print("checking figures from a synthetic sweep of 16 taps")
    arrivals = [200e-12 + 20e-12 * tap + (3e-12 if tap == 7 else 0) for tap in range(16)]
    sweep_run(tmp_path, arrivals, 325e-12)
    results, figures = gate_measure.measure(tmp_path, VDD, 2)
    assert figures["passing_reads"] == 17
    assert figures["tap_span_ps"] == pytest.approx(300, abs=0.3)
    assert figures["tap_step_min_ps"] == pytest.approx(17, abs=0.3)
    assert figures["tap_step_max_ps"] == pytest.approx(23, abs=0.3)
    assert figures["half_step_ps"] == pytest.approx(125, abs=0.3)
    assert figures["open_delay_ps"] == pytest.approx(205, abs=0.3)
    assert figures["last_edge_error_ps"] == pytest.approx(0, abs=0.3)
    assert figures["high_time_error_ps"] == pytest.approx(0, abs=0.3)
    assert figures["forced_close_ps"] == pytest.approx(195, abs=0.5)


def test_gate_high_time_error_keeps_its_sign(tmp_path):
    print("checking the gate's own high-time error at +2 and -2 ps")
    arrivals = [200e-12 + 20e-12 * tap for tap in range(16)]
    for widen in (2e-12, -2e-12):
        sweep_run(tmp_path, arrivals, 325e-12, widen=widen)
        results, figures = gate_measure.measure(tmp_path, VDD, 2)
        assert figures["high_time_error_ps"] == pytest.approx(widen * 1e12, abs=0.2)


def test_measure_sweep_catches_a_cut_pulse(tmp_path):
    print("checking that a cut last pulse at tap 9 fails its read")
    arrivals = [200e-12 + 20e-12 * tap for tap in range(16)]
    sweep_run(tmp_path, arrivals, 325e-12, cut_tap=9)
    results, figures = gate_measure.measure(tmp_path, VDD, 2)
    failed = [r["tap"] for r in results if r["kind"] == "normal" and not r["passed"]]
    assert failed == [9]
    assert figures["passing_reads"] == 16


def test_forced_close_needs_a_strobe_held_high(tmp_path):
    print("checking that a stuck read whose strobe falls in time is refused")
    arrivals = [200e-12 + 20e-12 * tap for tap in range(16)]
    sweep_run(tmp_path, arrivals, 325e-12, stuck_high=False)
    with pytest.raises(gate_measure.MeasureError, match="not tested"):
        gate_measure.measure(tmp_path, VDD, 2)


def test_measure_sweep_needs_its_files(tmp_path, capsys):
    code = gate_measure.main(["--data", str(tmp_path), "--vdd", "0.7", "--cycles", "2"])
    assert code == 1
    assert "missing" in capsys.readouterr().err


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
