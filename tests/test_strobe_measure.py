"""Strobe path measurement tests"""

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))
import gate_measure  # noqa: E402
import strobe_measure  # noqa: E402

VDD = 0.7
PERIOD = 250e-12
FIRST = 1000e-12
STEP = 0.5e-12


def trapezoid(time, rises, width, edge=20e-12, peak=VDD):
    """Pulses with linear edges, rising through half swing at each time in rises."""
    value = np.zeros_like(time)
    for rise in rises:
        start = rise - edge / 2
        value += peak * (np.clip((time - start) / edge, 0, 1) - np.clip((time - start - width) / edge, 0, 1))
    return value


def read_table(delay=100e-12, errors=None, cycles=8, extra_strobe=(), extra_strobe_b=(), stop=4000e-12,
               arrival=None, first=FIRST, late=None):
    """A read whose strobe_b rises half a period plus errors[k] after strobe rise k.

    Strobe rise k comes delay plus late[k] after its pad edge.
    """
    time = np.arange(0, stop, STEP)
    errors = [0.0] * cycles if errors is None else errors
    late = [0.0] * cycles if late is None else late
    pad_rises = [first + 50e-12 + k * PERIOD for k in range(cycles)]
    rises = [t + delay + extra for t, extra in zip(pad_rises, late)]
    rises_b = [r + PERIOD / 2 + e for r, e in zip(rises, errors)]
    pad_t = trapezoid(time, pad_rises, PERIOD / 2, peak=0.25)
    pad_c = trapezoid(time, [t + PERIOD / 2 for t in pad_rises[:-1]], PERIOD / 2, peak=0.25)
    pad_c += trapezoid(time, [pad_rises[0] - PERIOD, pad_rises[-1] + PERIOD / 2], PERIOD, peak=0.25)
    received = trapezoid(time, [t + 20e-12 for t in pad_rises], PERIOD / 2)
    arrival = first - 100e-12 if arrival is None else arrival
    table = {
        "time": time,
        "v(dqs_t_pad)": pad_t,
        "v(dqs_c_pad)": pad_c,
        "v(strobe_received)": received,
        "v(strobe_gated)": received,
        "v(gate_open)": trapezoid(time, [arrival + 30e-12], cycles * PERIOD),
        "v(xgate.enable_tap_b)": VDD - trapezoid(time, [arrival], cycles * PERIOD),
        "v(strobe_delayed)": trapezoid(time, [t + 40e-12 for t in pad_rises], PERIOD / 2),
        "v(strobe_delayed_b)": VDD - trapezoid(time, [t + 40e-12 for t in pad_rises], PERIOD / 2),
        "v(strobe)": trapezoid(time, rises + list(extra_strobe), PERIOD / 2),
        "v(strobe_b)": VDD - trapezoid(time, [r - PERIOD / 2 for r in rises_b + list(extra_strobe_b)], PERIOD / 2),
    }
    return table


def test_duty_error_of_known_offsets():
    print("checking duty errors of +3 and -5 ps")
    rises = [0.0, 250e-12, 500e-12]
    rises_b = [128e-12, 370e-12, 625e-12]
    errors = strobe_measure.duty_errors(rises, rises_b, 125e-12)
    assert errors == pytest.approx([3e-12, -5e-12, 0.0], abs=1e-15)


def test_duty_error_is_measured_rise_to_rise():
    print("checking a burst with a known error on one edge")
    table = read_table(errors=[0, 0, 6e-12, 0, 0, 0, 0, 0])
    found = strobe_measure.burst(table, VDD, FIRST, 8, PERIOD)
    assert strobe_measure.worst(found["errors"]) == pytest.approx(6e-12, abs=0.1e-12)
    assert np.mean(found["insertion"]) == pytest.approx(100e-12, abs=0.2e-12)


def test_narrow_strobe_b_pulse_fails_the_late_read():
    table = read_table()
    table["v(strobe_b)"] = VDD - trapezoid(table["time"], [FIRST + 225e-12 + k * PERIOD for k in range(8)], 50e-12)
    passed, reason = strobe_measure.late_recovery(table, VDD, FIRST, 8, PERIOD)
    assert not passed and "50.0 ps wide" in reason


def test_swapped_phases_fail():
    print("checking that strobe_b ahead of strobe is refused")
    table = read_table()
    table["v(strobe)"], table["v(strobe_b)"] = table["v(strobe_b)"], table["v(strobe)"]
    with pytest.raises(gate_measure.MeasureError, match="7 rising edges"):
        strobe_measure.burst(table, VDD, FIRST, 8, PERIOD)


def test_worst_keeps_sign_in_both_orders():
    assert strobe_measure.worst([1e-12, -3e-12, 2e-12]) == pytest.approx(-3e-12)
    assert strobe_measure.worst([-3e-12, 1e-12, 4e-12]) == pytest.approx(4e-12)
    with pytest.raises(gate_measure.MeasureError):
        strobe_measure.worst([])


def test_missing_strobe_b_edge_fails():
    print("checking a read that lost a strobe_b edge")
    with pytest.raises(gate_measure.MeasureError, match="followed by 0"):
        strobe_measure.duty_errors([0.0, 250e-12], [125e-12], 125e-12)


def test_extra_edge_in_read_fails():
    print("checking a false strobe edge after the burst")
    table = read_table(extra_strobe=[3500e-12])
    with pytest.raises(gate_measure.MeasureError, match="9 rising edges"):
        strobe_measure.burst(table, VDD, FIRST, 8, PERIOD)


def test_first_and_steady_worst_in_both_orders():
    print("checking the first-cycle and steady worst over two reads, in both orders")
    reads = [[-9e-12, -3e-12, -4e-12], [-5e-12, 6e-12, -2e-12]]
    for order in (reads, reads[::-1]):
        first, steady = strobe_measure.first_and_steady(order)
        assert first == pytest.approx(-9e-12)
        assert steady == pytest.approx(6e-12)
    first, steady = strobe_measure.first_and_steady([[4e-12, 1e-12, -7e-12], [-2e-12, 3e-12, 1e-12]])
    assert first == pytest.approx(4e-12)
    assert steady == pytest.approx(-7e-12)


def test_first_and_steady_mean():
    first, steady = strobe_measure.first_and_steady([[110e-12, 100e-12, 100e-12], [130e-12, 100e-12, 102e-12]],
                                                    np.mean)
    assert first == pytest.approx(120e-12)
    assert steady == pytest.approx(100.5e-12)


def test_first_and_steady_refuses_short_reads():
    print("checking that a read without a second cycle is refused")
    with pytest.raises(gate_measure.MeasureError, match="no cycle after its first"):
        strobe_measure.first_and_steady([[1e-12, 2e-12], [3e-12]])
    with pytest.raises(gate_measure.MeasureError, match="no read"):
        strobe_measure.first_and_steady([])


def test_insertion_beyond_four_periods_is_paired():
    print("checking a read whose strobe lags its pads by 1100 ps, the first rise 8 ps later")
    table = read_table(delay=1100e-12, late=[8e-12] + [0.0] * 7, errors=[-8e-12] + [0.0] * 7, stop=5000e-12)
    found = strobe_measure.burst(table, VDD, FIRST, 8, PERIOD)
    assert found["insertion"][0] == pytest.approx(1108e-12, abs=0.2e-12)
    assert found["insertion"][1:] == pytest.approx([1100e-12] * 7, abs=0.2e-12)
    assert found["errors"][0] == pytest.approx(-8e-12, abs=0.2e-12)


def test_gated_edge_a_period_late_fails():
    print("checking a gate output that lags the pads by more than a period")
    table = read_table(delay=600e-12)
    table["v(strobe_gated)"] = trapezoid(table["time"], [FIRST + 50e-12 + 300e-12 + k * PERIOD for k in range(8)],
                                         PERIOD / 2)
    with pytest.raises(gate_measure.MeasureError, match="gated strobe rise is not paired"):
        strobe_measure.burst(table, VDD, FIRST, 8, PERIOD)


def test_strobe_rise_off_its_gated_rise_fails():
    print("checking a strobe rise that leaves its gated rise a quarter period late")
    table = read_table(late=[0.0] * 4 + [70e-12] + [0.0] * 3, errors=[0.0] * 4 + [-70e-12] + [0.0] * 3)
    with pytest.raises(gate_measure.MeasureError, match="not paired with its gated rise"):
        strobe_measure.burst(table, VDD, FIRST, 8, PERIOD)


def test_gate_lead_and_rise_time():
    table = read_table(arrival=950e-12)
    found = strobe_measure.burst(table, VDD, FIRST, 8, PERIOD)
    assert found["gate_lead"] == pytest.approx(FIRST + 70e-12 - 950e-12, abs=0.2e-12)
    assert found["rise_time"] == pytest.approx(0.6 * 20e-12, abs=0.5e-12)


def test_idle_counts_false_edges():
    print("checking false edges on idle nodes")
    time = np.arange(0, 3000e-12, STEP)
    quiet = {name: np.zeros_like(time) for name in strobe_measure.COLUMNS[1:]}
    quiet["time"] = time
    quiet["v(strobe_b)"] = np.full_like(time, VDD)
    assert strobe_measure.false_edges(quiet, VDD, 1000e-12) == (0, 0.0)
    noisy = dict(quiet)
    noisy["v(strobe)"] = trapezoid(time, [1500e-12, 2000e-12], 30e-12)
    count, excursion = strobe_measure.false_edges(noisy, VDD, 1000e-12)
    assert count == 4
    assert excursion == pytest.approx(VDD)
    stuck = dict(quiet)
    stuck["v(strobe_received)"] = np.full_like(time, 0.6)
    assert strobe_measure.false_edges(stuck, VDD, 1000e-12)[0] == 1
    low_b = dict(quiet)
    low_b["v(strobe_b)"] = np.full_like(time, 0.1)
    assert strobe_measure.false_edges(low_b, VDD, 1000e-12) == (1, pytest.approx(0.6))
    dip = dict(quiet)
    dip["v(strobe_b)"] = VDD - trapezoid(time, [1500e-12], 30e-12, peak=0.2)
    assert strobe_measure.false_edges(dip, VDD, 1000e-12) == (0, pytest.approx(0.2))
    before = dict(quiet)
    before["v(strobe_gated)"] = trapezoid(time, [500e-12], 30e-12)
    assert strobe_measure.false_edges(before, VDD, 1000e-12)[0] == 0
    assert strobe_measure.false_edges(noisy, VDD, 1000e-12, 1800e-12)[0] == 2
    assert strobe_measure.false_edges(noisy, VDD, 2200e-12, 2900e-12)[0] == 0


def test_idle_windows_parse():
    assert strobe_measure.parse_windows("1200,1900,3400,4000") == [
        (pytest.approx(1200e-12), pytest.approx(1900e-12)), (pytest.approx(3400e-12), pytest.approx(4000e-12))]
    for text in ("1200,1900,3400", "1200,x", "1900,1200", ""):
        with pytest.raises(gate_measure.MeasureError):
            strobe_measure.parse_windows(text)


def test_late_read_recovery():
    print("checking the read after a late gate")
    table = read_table(stop=4000e-12)
    passed, reason = strobe_measure.late_recovery(table, VDD, FIRST, 8, PERIOD)
    assert passed, reason
    open_gate = read_table()
    open_gate["v(gate_open)"] = np.full_like(open_gate["time"], VDD)
    assert not strobe_measure.late_recovery(open_gate, VDD, FIRST, 8, PERIOD)[0]
    short = read_table(errors=[0] * 7 + [0.0])
    short["v(strobe_b)"] = VDD - trapezoid(short["time"], [FIRST + 150e-12 + k * PERIOD for k in range(7)],
                                           PERIOD / 2)
    passed, reason = strobe_measure.late_recovery(short, VDD, FIRST, 8, PERIOD)
    assert not passed
    assert "7 rising" in reason


def write(path, table):
    names = list(strobe_measure.COLUMNS)
    rows = np.column_stack([table[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{x:.8e}" for x in row) for row in rows[::4]]
    path.write_text("\n".join(lines) + "\n")


def test_command_line_burst_and_missing_file(tmp_path, capsys):
    print("checking the command line on two seeds and on a missing file")
    write(tmp_path / "a.txt", read_table(errors=[2e-12] * 8))
    write(tmp_path / "b.txt", read_table(errors=[-1e-12] * 7 + [-4e-12]))
    code = strobe_measure.main(["burst", "--vdd", "0.7", "--first-rise", "1000",
                                "--files", str(tmp_path / "a.txt"), str(tmp_path / "b.txt")])
    output = capsys.readouterr().out
    assert code == 0
    assert "strobe_duty_error_ps = -4.0" in output
    assert "strobe_duty_error_steady_ps = -4.0" in output
    assert "strobe_duty_error_first_ps = 2.0" in output
    assert "insertion_first_ps = 100.0" in output
    assert "insertion_steady_ps = 100.0" in output
    code = strobe_measure.main(["burst", "--vdd", "0.7", "--first-rise", "1000",
                                "--files", str(tmp_path / "c.txt")])
    assert code == 1
    assert "missing" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "g.txt"
    path.write_text(" ".join(strobe_measure.COLUMNS) + "\n1 2 3\n4 5 6\n")
    code = strobe_measure.main(["idle", "--vdd", "0.7", "--windows", "0,10", "--files", str(path)])
    assert code == 1
    assert "ragged" in capsys.readouterr().err


def window_table(leads, failing=(), cut=(), slow=()):
    """Trial reads one ns apart, gated 15 ps after their source, some lost and some cut.

    A read in slow has its first received rise 10 ps late on the pads.
    """
    time = np.arange(0, 1000e-12 * (len(leads) + 1), STEP)
    received = np.zeros_like(time)
    gated = np.zeros_like(time)
    pad_t = np.zeros_like(time)
    pad_c = np.zeros_like(time)
    trials = []
    for k, lead in enumerate(leads):
        capture = 650e-12 + 1000e-12 * k
        rise = capture + 300e-12 + (10e-12 if lead in slow else 0)
        trials.append((capture, lead))
        pad_t += trapezoid(time, [capture + 280e-12], 125e-12, peak=0.25)
        pad_c += trapezoid(time, [capture + 30e-12], 250e-12, peak=0.25)
        pad_c += trapezoid(time, [capture + 405e-12], 125e-12, peak=0.25)
        received += trapezoid(time, [rise], 125e-12)
        if lead in failing:
            continue
        gated += trapezoid(time, [rise + 15e-12], 100e-12 if lead in cut else 125e-12)
    table = {"time": time, "v(strobe_received)": received, "v(strobe_gated)": gated,
             "v(dqs_t_pad)": pad_t, "v(dqs_c_pad)": pad_c}
    for tap, name in enumerate(strobe_measure.CHAIN):
        table[name] = VDD - trapezoid(time, [700e-12 + 20e-12 * tap + (4e-12 if tap == 5 else 0)], 400e-12)
    return table, trials


def test_window_finds_both_edges():
    print("checking the passing leads of ten trial reads")
    leads = [20e-12, 35e-12, 50e-12, 65e-12, 80e-12, 200e-12, 215e-12, 230e-12, 245e-12, 260e-12]
    table, trials = window_table(leads, failing=(20e-12,), cut=(245e-12, 260e-12))
    results, low, high = strobe_measure.window(table, VDD, trials)
    assert low == pytest.approx(35e-12)
    assert high == pytest.approx(230e-12)
    assert [passed for _, passed, _ in results] == [False] + [True] * 7 + [False] * 2
    reordered = [trials[k] for k in (9, 3, 0, 5, 1, 8, 2, 7, 4, 6)]
    table, _ = window_table([lead for _, lead in reordered], failing=(20e-12,), cut=(245e-12, 260e-12))
    trials = [(650e-12 + 1000e-12 * k, lead) for k, (_, lead) in enumerate(reordered)]
    assert strobe_measure.window(table, VDD, trials)[1:] == (pytest.approx(35e-12), pytest.approx(230e-12))


def test_window_fails_a_late_first_received_edge():
    print("checking a trial whose receiver still held its idle offset at the first edge")
    leads = [35e-12, 50e-12, 65e-12, 80e-12, 220e-12]
    table, trials = window_table(leads, slow=(35e-12,))
    results, low, high = strobe_measure.window(table, VDD, trials)
    assert low == pytest.approx(50e-12)
    assert "late" in results[0][2]


def test_window_refuses_a_broken_run():
    leads = [20e-12, 35e-12, 50e-12, 65e-12]
    table, trials = window_table(leads, failing=(35e-12,))
    with pytest.raises(gate_measure.MeasureError, match="unbroken"):
        strobe_measure.window(table, VDD, trials)
    table, trials = window_table(leads, failing=tuple(leads))
    with pytest.raises(gate_measure.MeasureError):
        strobe_measure.window(table, VDD, trials)


def test_tap_delays_from_the_chain():
    table, trials = window_table([50e-12, 60e-12])
    delays = strobe_measure.tap_delays(table, VDD, 650e-12)
    assert delays[0] == 0
    assert delays[1] == pytest.approx(20e-12, abs=0.2e-12)
    assert delays[5] == pytest.approx(104e-12, abs=0.2e-12)
    assert delays[15] == pytest.approx(300e-12, abs=0.2e-12)
    table["v(xgate.stage_3)"], table["v(xgate.stage_4)"] = table["v(xgate.stage_4)"], table["v(xgate.stage_3)"]
    with pytest.raises(gate_measure.MeasureError, match="increase"):
        strobe_measure.tap_delays(table, VDD, 650e-12)


def test_window_schedule_rejects_garbage(tmp_path):
    path = tmp_path / "schedule.txt"
    path.write_text("650 20\n1650 x\n")
    with pytest.raises(gate_measure.MeasureError, match="unparsed"):
        strobe_measure.read_window_schedule(path)
    path.write_text("650 20\n1650 35\n")
    found = strobe_measure.read_window_schedule(path)
    assert np.array(found) == pytest.approx(np.array([(650e-12, 20e-12), (1650e-12, 35e-12)]))
    with pytest.raises(gate_measure.MeasureError, match="missing"):
        strobe_measure.read_window_schedule(tmp_path / "none.txt")


def test_placement_reads_arrival_rise_and_taps(tmp_path, capsys):
    print("checking the timing run's arrival, first rise and tap delays")
    table, trials = window_table([80e-12])
    table["v(xgate.enable_tap_b)"] = VDD - trapezoid(table["time"], [860e-12], 400e-12)
    names = ["time", "v(strobe_received)", "v(xgate.enable_tap_b)"] + list(strobe_measure.CHAIN)
    rows = np.column_stack([table[name] for name in names])
    path = tmp_path / "placement.txt"
    path.write_text("\n".join([" ".join(names)] + [" ".join(f"{x:.8e}" for x in row) for row in rows[::2]]) + "\n")
    code = strobe_measure.main(["placement", "--vdd", "0.7", "--after", "600", "--files", str(path)])
    output = capsys.readouterr().out
    assert code == 0
    assert "enable_arrival_ps = 860.0" in output
    assert "first_received_ps = 950.0" in output
    assert "tap15_ps = 300.0" in output
    code = strobe_measure.main(["placement", "--vdd", "0.7", "--after", "2000", "--files", str(path)])
    assert code == 1


def test_block_shares_add_up():
    print("checking each block's share of a known duty error")
    time = np.arange(0, 4000e-12, STEP)
    first = FIRST + 70e-12
    rises = [first + k * PERIOD for k in range(4)]
    received = trapezoid(time, rises, 123e-12)
    gated = trapezoid(time, [r + 15e-12 for r in rises], 124e-12)
    true = trapezoid(time, [r + 115e-12 for r in rises], 124e-12)
    complement_rises = [r + 15e-12 + 124e-12 + 97e-12 for r in rises]
    complement = VDD - trapezoid(time, [c - 125e-12 for c in complement_rises], 125e-12)
    table = {"time": time, "v(strobe_received)": received, "v(strobe_gated)": gated,
             "v(strobe_delayed)": true, "v(strobe_delayed_b)": complement,
             "v(strobe)": trapezoid(time, [r + 155e-12 for r in rises], 124e-12),
             "v(strobe_b)": VDD - trapezoid(time, [c + 40.5e-12 - 125e-12 for c in complement_rises], 125e-12)}
    share = strobe_measure.blocks(table, VDD, FIRST - PERIOD, 4, PERIOD / 2)
    assert share["receiver"] == pytest.approx([-2e-12] * 4, abs=0.2e-12)
    assert share["gate"] == pytest.approx([1e-12] * 4, abs=0.2e-12)
    assert share["line"] == pytest.approx([-3e-12] * 4, abs=0.2e-12)
    assert share["driver"] == pytest.approx([0.5e-12] * 4, abs=0.2e-12)
    assert share["receiver"][0] + share["gate"][0] + share["line"][0] + share["driver"][0] == pytest.approx(
        -3.5e-12, abs=0.3e-12)
