"""Receiver and sampler measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "measure"))

import receiver_measure as measure  # noqa: E402

STEP = 0.1e-12
PERIOD = 250e-12


def square(edges, high, rise, length, low=0.0, step=STEP):
    """Piecewise-linear square wave starting at low, toggling at each edge time."""
    time = np.arange(0, length, step)
    value = np.full_like(time, low)
    level = low
    for edge in edges:
        target = high if level == low else low
        ramp = np.clip((time - edge) / rise, 0, 1)
        value = np.where(time >= edge, level + (target - level) * ramp, value)
        level = target
    return time, value


def delayed(edges, rise_delay, fall_delay):
    return [edge + (rise_delay if k % 2 == 0 else fall_delay) for k, edge in enumerate(edges)]


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def printed(capsys):
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


EDGES = [100e-12 + 125e-12 * k for k in range(8)]


# crossings
def test_crossing_time_and_direction():
    print("crossings of a known ramp")
    time, value = square([100e-12, 300e-12], 1.0, 20e-12, 500e-12)
    times, directions, slopes = measure.crossings(time, value, 0.5)
    assert times == pytest.approx([110e-12, 310e-12], abs=0.05e-12)
    assert list(directions) == [1, -1]
    assert slopes[0] == pytest.approx(1.0 / 20e-12, rel=1e-3)


# delays and the signed high-time change, both orders of rise and fall
@pytest.mark.parametrize("rise_delay, fall_delay", [(10e-12, 14e-12), (14e-12, 10e-12)])
def test_delay_and_high_time(rise_delay, fall_delay):
    print(f"delays {rise_delay * 1e12:.0f} and {fall_delay * 1e12:.0f} ps")
    time, data = square(EDGES, 0.125, 25e-12, 1200e-12, low=-0.125)
    _, out = square(delayed(EDGES, rise_delay, fall_delay), 0.7, 10e-12, 1200e-12)
    in_times, in_directions, _ = measure.crossings(time, data, 0.0)
    out_times, out_directions, _ = measure.crossings(time, out, 0.35)
    rise, fall = measure.edge_delays(in_times, in_directions, out_times, out_directions, 0, 1200e-12, 60e-12)
    assert np.mean(rise) == pytest.approx(rise_delay - 7.5e-12, abs=0.1e-12)
    assert np.mean(fall) == pytest.approx(fall_delay - 7.5e-12, abs=0.1e-12)
    delay, change = measure.delay_and_dcd(rise, fall)
    assert delay == pytest.approx(12e-12 - 7.5e-12, abs=0.1e-12)
    assert change == pytest.approx(fall_delay - rise_delay, abs=0.1e-12)


def test_inverted_output_fails():
    time, data = square(EDGES, 0.25, 25e-12, 1200e-12)
    _, out = square(delayed(EDGES, 10e-12, 10e-12), 0.7, 10e-12, 1200e-12)
    in_times, in_directions, _ = measure.crossings(time, data, 0.125)
    out_times, out_directions, _ = measure.crossings(time, 0.7 - out, 0.35)
    with pytest.raises(measure.MeasureError, match="wrong direction"):
        measure.edge_delays(in_times, in_directions, out_times, out_directions, 0, 1200e-12, 60e-12)


def test_missed_edge_fails():
    time, data = square(EDGES, 0.25, 25e-12, 1200e-12)
    _, out = square(delayed(EDGES[:4], 10e-12, 10e-12), 0.7, 10e-12, 1200e-12)
    in_times, in_directions, _ = measure.crossings(time, data, 0.125)
    out_times, out_directions, _ = measure.crossings(time, out, 0.35)
    with pytest.raises(measure.MeasureError, match="no output edge"):
        measure.edge_delays(in_times, in_directions, out_times, out_directions, 0, 1200e-12, 60e-12)


def test_slow_output_fails():
    time, data = square(EDGES, 0.25, 25e-12, 1200e-12)
    _, out = square(delayed(EDGES, 80e-12, 80e-12), 0.7, 10e-12, 1300e-12)
    time = time[: len(out)]
    in_times, in_directions, _ = measure.crossings(time, data[: len(time)], 0.125)
    out_times, out_directions, _ = measure.crossings(time, out, 0.35)
    with pytest.raises(measure.MeasureError, match="missed"):
        measure.edge_delays(in_times, in_directions, out_times, out_directions, 0, 1200e-12, 60e-12)


def test_stray_edges():
    print("output edges outside the burst")
    times = np.array([50e-12, 200e-12, 300e-12, 900e-12])
    assert measure.stray_edges(times, 100e-12, 800e-12) == 2
    assert measure.stray_edges(times[1:3], 100e-12, 800e-12) == 0


# charge
def test_charge_of_constant_current():
    time = np.linspace(0, 2e-9, 401)
    current = np.full_like(time, 1e-3)
    assert measure.charge(time, current, 0.5e-9, 1.5e-9) == pytest.approx(1e-12, rel=1e-9)
    ramp = time * 1e6
    assert measure.charge(time, ramp, 0, 1e-9) == pytest.approx(0.5e-12, rel=1e-6)


def test_charge_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="window"):
        measure.charge(time, np.ones_like(time), 0.5e-9, 2e-9)


# switching point and idle level, both signs
@pytest.mark.parametrize("offset", [3e-3, -7e-3])
def test_switching_offset(offset):
    print(f"switching offset {offset * 1e3:.0f} mV")
    swept = np.linspace(0.065, 0.185, 481)
    reference = np.full_like(swept, 0.125)
    out = 0.7 / (1 + np.exp(-(swept - reference - offset) / 1e-3))
    assert measure.switching_offset(swept, reference, out, 0.35) == pytest.approx(offset, abs=0.05e-3)


def test_switching_offset_needs_one_crossing():
    swept = np.linspace(0.065, 0.185, 481)
    reference = np.full_like(swept, 0.125)
    with pytest.raises(measure.MeasureError, match="never"):
        measure.switching_offset(swept, reference, np.zeros_like(swept), 0.35)
    ringing = 0.35 + 0.3 * np.sin((swept - 0.065) * 100)
    with pytest.raises(measure.MeasureError, match="times"):
        measure.switching_offset(swept, reference, ringing, 0.35)


@pytest.mark.parametrize("offset, level", [(20e-3, 0.0), (-20e-3, 0.7)])
def test_level_at_zero(offset, level):
    swept = np.linspace(-0.01, 0.01, 21)
    reference = np.zeros_like(swept)
    out = 0.7 / (1 + np.exp(-(swept - offset) / 1e-3))
    assert measure.level_at_zero(swept, reference, out) == pytest.approx(level, abs=1e-6)
    with pytest.raises(measure.MeasureError, match="equal inputs"):
        measure.level_at_zero(swept + 0.05, reference, out)


# spread and resistance
def test_sample_sigma():
    assert measure.sample_sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    with pytest.raises(measure.MeasureError):
        measure.sample_sigma([1.0])


def test_resistance():
    voltage = np.linspace(0, 0.7, 71)
    current = voltage / 40 + voltage**2 / 400
    assert measure.resistance(voltage, current, 0.1) == pytest.approx(0.1 / (0.1 / 40 + 0.01 / 400), rel=1e-3)
    assert measure.resistance(voltage, current, 0.4) == pytest.approx(0.4 / (0.4 / 40 + 0.16 / 400), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.resistance(voltage, -current, 0.1)


# tables
def test_missing_table_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot read"):
        measure.load_table(tmp_path / "absent.txt")


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time out\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(measure.MeasureError, match="unparsed"):
        measure.load_table(path)
    path.write_text("time out\n0 1 2\n1e-12 2 3\n")
    with pytest.raises(measure.MeasureError, match="named columns"):
        measure.load_table(path)


def test_repeated_name_keeps_first(tmp_path):
    path = tmp_path / "complex.txt"
    path.write_text("frequency capacitance capacitance\n4e9 7.5e-15 0\n")
    assert measure.load_table(path)["capacitance"][0] == pytest.approx(7.5e-15)


# whole receiver report
def receiver_files(folder, offsets=(2e-3, -4e-3, 6e-3, 0.0), idle_offsets=(30e-3, 30e-3, 30e-3, 30e-3),
                   dqs_delays=(10e-12, 11e-12), stray=False):
    length = 2400e-12
    edges = [200e-12 + 125e-12 * k for k in range(14)]
    time, dq_in = square(edges, 0.125, 25e-12, length, low=-0.125)
    _, dq_out = square(delayed(edges, 12e-12, 15e-12), 0.7, 10e-12, length)
    _, dqs_in = square(edges, 0.25, 25e-12, length, low=-0.25)
    out_edges = delayed(edges, *dqs_delays)
    if stray:
        out_edges += [2150e-12, 2200e-12]
    _, dqs_out = square(out_edges, 0.7, 10e-12, length)
    write_table(folder / "transient.txt", {
        "time": time, "dq_in": dq_in, "dq_out": dq_out, "dqs_in": dqs_in, "dqs_out": dqs_out,
        "gate": np.full_like(time, 0.7), "dq_current": np.full_like(time, 400e-6),
        "dqs_current": np.full_like(time, 500e-6), "bias_current": np.full_like(time, 18e-6)})
    pad = np.linspace(0, 0.7, 71)
    write_table(folder / "termination.txt", {"v-sweep": pad, "pad": pad, "pad_current": pad / 40})
    write_table(folder / "capacitance.txt", {"frequency": np.array([4e9]),
                                              "capacitance": np.array([9.5e-15])})
    offset_paths, idle_paths = [], []
    for seed, (offset, idle) in enumerate(zip(offsets, idle_offsets)):
        swept = np.linspace(0.085, 0.165, 321)
        level = np.full_like(swept, 0.125)
        out = 0.7 / (1 + np.exp(-(swept - level - offset) / 1e-3))
        dqs_out = 0.7 / (1 + np.exp(-(swept - level + offset) / 1e-3))
        offset_paths.append(str(folder / f"offset_{seed}.txt"))
        write_table(folder / f"offset_{seed}.txt", {"v-sweep": swept, "dq_in": swept, "dq_ref": level,
                                                     "dq_out": out, "dqs_in": swept, "dqs_ref": level,
                                                     "dqs_out": dqs_out})
        swept = np.linspace(-0.02, 0.2, 221)
        idle_out = 0.7 / (1 + np.exp(-(swept - idle) / 1e-3))
        idle_paths.append(str(folder / f"idle_{seed}.txt"))
        write_table(folder / f"idle_{seed}.txt", {"v-sweep": swept, "dqs_in": swept,
                                                   "dqs_ref": np.zeros_like(swept), "dqs_out": idle_out})
    return ["--transient", str(folder / "transient.txt"), "--termination", str(folder / "termination.txt"),
            "--capacitance", str(folder / "capacitance.txt"), "--offset", *offset_paths,
            "--idle", *idle_paths, "--vdd", "0.7", "--start", "190e-12", "--stop", "1990e-12",
            "--bits", "16", "--cycles", "8", "--bias-share", "0.5"]


def test_receiver_report(tmp_path, capsys):
    print("receiver report of known tables")
    assert measure.main(receiver_files(tmp_path)) == 0
    figures = printed(capsys)
    assert figures["delay_ps"] == pytest.approx(13.5 - 7.5, abs=0.1)
    assert figures["duty_error_ps"] == pytest.approx(3.0, abs=0.1)
    assert figures["dqs_delay_ps"] == pytest.approx(10.5 - 7.5, abs=0.1)
    assert figures["dqs_duty_error_ps"] == pytest.approx(1.0, abs=0.1)
    window = 1800e-12
    assert figures["energy_pj_bit"] == pytest.approx((400e-6 + 9e-6) * window * 0.7 / 16 * 1e12, rel=1e-3)
    assert figures["dqs_energy_pj_cycle"] == pytest.approx((500e-6 + 18e-6) * window * 0.7 / 8 * 1e12, rel=1e-3)
    assert figures["bias_current_ua"] == pytest.approx(18, rel=1e-6)
    assert figures["termination_ohm"] == pytest.approx(40, rel=1e-6)
    assert figures["input_cap_ff"] == pytest.approx(9.5, rel=1e-6)
    assert figures["offset_mean_mv"] == pytest.approx(1.0, abs=0.05)
    assert figures["offset_sigma_mv"] == pytest.approx(np.std([2, -4, 6, 0], ddof=1), abs=0.05)
    assert figures["dqs_offset_mean_mv"] == pytest.approx(-1.0, abs=0.05)
    assert figures["dqs_slew_mv_ps"] == pytest.approx(20, rel=1e-3)
    sigma = figures["dqs_offset_sigma_mv"]
    assert figures["dqs_high_time_error_ps"] == pytest.approx(1.0 + 6 * sigma / 20, rel=1e-3)
    assert figures["idle_high_count"] == 0
    assert figures["idle_edges"] == 0


@pytest.mark.parametrize("delays", [(10e-12, 12e-12), (12e-12, 10e-12)])
def test_high_time_error_of_either_sign(tmp_path, capsys, delays):
    assert measure.main(receiver_files(tmp_path, dqs_delays=delays)) == 0
    figures = printed(capsys)
    assert figures["dqs_duty_error_ps"] == pytest.approx(delays[1] * 1e12 - delays[0] * 1e12, abs=0.1)
    sigma = figures["dqs_offset_sigma_mv"]
    assert figures["dqs_high_time_error_ps"] == pytest.approx(2.0 + 6 * sigma / 20, rel=1e-2)


def test_idle_high_seed_is_counted(tmp_path, capsys):
    print("one seed idles high")
    assert measure.main(receiver_files(tmp_path, idle_offsets=(30e-3, -5e-3, 30e-3, 30e-3))) == 0
    figures = printed(capsys)
    assert figures["idle_high_count"] == 1
    assert figures["idle_out_max_v"] > 0.6


def test_idle_thresholds(tmp_path, capsys):
    print("idle thresholds of four seeds")
    assert measure.main(receiver_files(tmp_path, idle_offsets=(30e-3, 45e-3, 25e-3, 60e-3))) == 0
    figures = printed(capsys)
    assert figures["idle_threshold_min_mv"] == pytest.approx(25, abs=0.05)
    assert figures["idle_threshold_mean_mv"] == pytest.approx(40, abs=0.05)
    assert figures["idle_threshold_sigma_mv"] == pytest.approx(np.std([30, 45, 25, 60], ddof=1), abs=0.05)


@pytest.mark.parametrize("idle_offsets", [(12e-3, 50e-3, 50e-3, 50e-3), (50e-3, 50e-3, 50e-3, 12e-3)])
def test_idle_threshold_takes_the_smallest(tmp_path, capsys, idle_offsets):
    assert measure.main(receiver_files(tmp_path, idle_offsets=idle_offsets)) == 0
    assert printed(capsys)["idle_threshold_min_mv"] == pytest.approx(12, abs=0.05)


def test_idle_high_seed_gives_a_negative_threshold(tmp_path, capsys):
    assert measure.main(receiver_files(tmp_path, idle_offsets=(30e-3, -5e-3, 30e-3, 30e-3))) == 0
    assert printed(capsys)["idle_threshold_min_mv"] == pytest.approx(-5, abs=0.05)


def test_idle_sweep_without_a_crossing_fails(tmp_path, capsys):
    print("an idle sweep too short to reach the threshold")
    assert measure.main(receiver_files(tmp_path, idle_offsets=(30e-3, 0.3, 30e-3, 30e-3))) == 1
    assert "never crosses" in capsys.readouterr().err


def test_false_edge_after_burst_is_counted(tmp_path, capsys):
    assert measure.main(receiver_files(tmp_path, stray=True)) == 0
    assert printed(capsys)["idle_edges"] == 2


def test_report_fails_without_mismatch(tmp_path, capsys):
    assert measure.main(receiver_files(tmp_path, offsets=(1e-3,) * 4)) == 1
    assert "identical" in capsys.readouterr().err


def test_report_fails_on_missing_file(tmp_path, capsys):
    arguments = receiver_files(tmp_path)
    (tmp_path / "capacitance.txt").unlink()
    assert measure.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err


# sampler path delays
def test_path_delays(tmp_path):
    print("path delays of known edges, strobe_b 7 ps slower than strobe")
    clock_edges = [300e-12 + 125e-12 * k for k in range(8)]
    time, clock_source = square(clock_edges, 0.0, 10e-12, 1400e-12, low=0.7)
    _, clock = square([edge + 45e-12 for edge in clock_edges], 0.7, 10e-12, 1400e-12)
    _, clock_b_source = square(clock_edges, 0.7, 10e-12, 1400e-12)
    _, clock_b = square([edge + 52e-12 for edge in clock_edges], 0.0, 10e-12, 1400e-12, low=0.7)
    data_edges = [360e-12 + 250e-12 * k for k in range(4)]
    _, source = square(data_edges, 0.7, 10e-12, 1400e-12)
    _, data = square(delayed(data_edges, 20e-12, 24e-12), 0.7, 10e-12, 1400e-12, low=-0.7)
    columns = {"time": time, "clock": clock, "source": source, "clock_source": clock_source, "data0": data,
               "clock_b": clock_b, "clock_b_source": clock_b_source}
    write_table(tmp_path / "paths.txt", columns)
    delays = measure.path_delays(tmp_path / "paths.txt", 0.7, 200e-12)
    assert delays["clock_ps"] == pytest.approx(45, abs=0.1)
    assert delays["clock_b_ps"] == pytest.approx(52, abs=0.1)
    assert delays["data_rise_ps"] == pytest.approx(20, abs=0.1)
    assert delays["data_fall_ps"] == pytest.approx(24, abs=0.1)
    del columns["clock_b_source"]
    write_table(tmp_path / "paths.txt", columns)
    with pytest.raises(measure.MeasureError, match="clock_b_source"):
        measure.path_delays(tmp_path / "paths.txt", 0.7, 200e-12)


# sampler aperture
SIDE_COLUMNS = {"rise": ("clock", "data", "sampled", 0.0), "fall": ("clock_b", "data_fall", "sampled_fall", PERIOD / 2)}


def sampler_table(path, knees, nominal=(30e-12, 20e-12), leads=(24, 4, 3, 2, 1, 0, -1, -2, -3, -6),
                  lags=(30, 12, 11, 10, 9, 8, 7, 6, 5, 2), drop=None, sides=("rise", "fall")):
    """Rise samplers on clock and fall samplers on clock_b, half a period later, with known knees.

    Clock to q rises 1 ps per ps of offset below a knee and the decision fails 5 ps below it.
    knees maps (side, sampler, kind, level) to the knee offset in ps. Returns the windows of the
    rise samplers and the test counts.
    """
    first = 200e-12
    cycles = [[PERIOD / 2]] * 3
    setup_first = len(cycles)
    for lead in leads:
        cycles += [[lead * 1e-12], [], [lead * 1e-12], []]
    setup_last = len(cycles)
    cycles += [[PERIOD / 2]] * 2
    hold_first = len(cycles)
    for lag in lags:
        cycles += [[-lag * 1e-12], [PERIOD / 2, -PERIOD / 2], [-lag * 1e-12], [PERIOD / 2, -PERIOD / 2]]
    hold_last = len(cycles)
    cycles += [[PERIOD / 2]]
    length = first + len(cycles) * PERIOD + PERIOD
    windows = [(first + (setup_first - 0.5) * PERIOD, first + (setup_last - 0.5) * PERIOD),
               (first + (hold_first - 0.5) * PERIOD, first + (hold_last - 0.5) * PERIOD)]
    columns = {"time": np.arange(0, length, 0.5e-12)}
    for side in sides:
        clock_name, data_name, sampled_name, shift = SIDE_COLUMNS[side]
        clocks = [first + shift + k * PERIOD for k in range(len(cycles))]
        edges = sorted(clock - lead for clock, leads_here in zip(clocks, cycles) for lead in leads_here)
        if drop is not None and side == "rise":
            edges.remove(edges[drop])
        _, columns[clock_name] = square(sum(([c, c + PERIOD / 2] for c in clocks), []), 0.7, 10e-12, length,
                                        step=0.5e-12)
        _, data = square(edges, 0.7, 10e-12, length, low=-0.7, step=0.5e-12)
        columns[f"{data_name}0"] = data
        columns[f"{data_name}1"] = data
        setup_window = (windows[0][0] + shift, windows[0][1] + shift)
        edges = np.array(edges)
        for sampler in (0, 1):
            level, q_edges = 0, []
            for clock_time in clocks:
                data_level = int(np.count_nonzero(edges <= clock_time) % 2)
                near = edges[np.abs(edges - clock_time) < 0.4 * PERIOD]
                captured, delay = data_level, None
                if len(near) == 1:
                    kind = "setup" if setup_window[0] <= clock_time <= setup_window[1] else "hold"
                    before = int(np.count_nonzero(edges < near[0]) % 2)
                    after = 1 - before
                    offset = (clock_time - near[0]) if kind == "setup" else (near[0] - clock_time)
                    wanted = after if kind == "setup" else before
                    knee = knees[(side, sampler, kind, wanted)] * 1e-12
                    if offset >= knee:
                        captured, delay = wanted, nominal[wanted]
                    elif offset > knee - 5e-12:
                        captured, delay = wanted, nominal[wanted] + (knee - offset)
                    else:
                        captured = 1 - wanted
                if captured != level:
                    q_edges.append(clock_time + (delay if delay is not None else nominal[captured]))
                    level = captured
            _, columns[f"{sampled_name}{sampler}"] = square(q_edges, 0.7, 10e-12, length, step=0.5e-12)
    write_table(path, columns)
    return windows, (2 * len(leads), 2 * len(lags))


def uniform_knees(setup, hold, fall_setup=None, fall_hold=None):
    fall_setup = setup if fall_setup is None else fall_setup
    fall_hold = hold if fall_hold is None else fall_hold
    knees = {}
    for sampler in (0, 1):
        for level in (0, 1):
            knees[("rise", sampler, "setup", level)] = setup
            knees[("rise", sampler, "hold", level)] = hold
            knees[("fall", sampler, "setup", level)] = fall_setup
            knees[("fall", sampler, "hold", level)] = fall_hold
    return knees


def test_aperture_known_answer(tmp_path):
    print("aperture of rise and fall samplers with known knees")
    knees = uniform_knees(1, 9)
    windows, tests = sampler_table(tmp_path / "sampler.txt", knees)
    figures = measure.aperture([tmp_path / "sampler.txt"], 2, 0.7, PERIOD, windows[0], windows[1], tests)
    # 10 % of the 30 ps clock to q of level 0 is 3 ps, of the 20 ps one 2 ps, so level 1 limits
    for side in ("rise", "fall"):
        assert figures[f"setup_{side}_ps"] == pytest.approx(1 - 2, abs=0.05)
        assert figures[f"hold_{side}_ps"] == pytest.approx(9 - 2, abs=0.05)
    assert figures["setup_ps"] == pytest.approx(1 - 2, abs=0.05)
    assert figures["hold_ps"] == pytest.approx(9 - 2, abs=0.05)
    assert figures["aperture_ps"] == pytest.approx(6, abs=0.1)
    assert figures["clock_to_q_ps"] == pytest.approx(30, abs=0.1)
    assert figures["samplers"] == 4


@pytest.mark.parametrize("worse", [("rise", 0, "setup", 0), ("fall", 1, "setup", 1), ("rise", 0, "hold", 1),
                                   ("fall", 1, "hold", 0), ("fall", 0, "setup", 0), ("rise", 1, "hold", 0)])
def test_aperture_takes_the_worst(tmp_path, worse):
    print(f"one side, sampler, kind and level worse: {worse}")
    knees = uniform_knees(1, 9)
    knees[worse] += 2
    windows, tests = sampler_table(tmp_path / "sampler.txt", knees)
    figures = measure.aperture([tmp_path / "sampler.txt"], 2, 0.7, PERIOD, windows[0], windows[1], tests)
    side, _, kind, level = worse
    other = "fall" if side == "rise" else "rise"
    margin = 3 if level == 0 else 2
    setup = max(1 - 2, 3 - margin) if kind == "setup" else -1
    hold = max(9 - 2, 11 - margin) if kind == "hold" else 7
    assert figures[f"setup_{side}_ps"] == pytest.approx(setup, abs=0.05)
    assert figures[f"hold_{side}_ps"] == pytest.approx(hold, abs=0.05)
    assert figures[f"setup_{other}_ps"] == pytest.approx(-1, abs=0.05)
    assert figures[f"hold_{other}_ps"] == pytest.approx(7, abs=0.05)
    assert figures["setup_ps"] == pytest.approx(setup, abs=0.05)
    assert figures["hold_ps"] == pytest.approx(hold, abs=0.05)
    assert figures["aperture_seed_ps"] == pytest.approx(setup + hold, abs=0.05)


@pytest.mark.parametrize("rise_hold, fall_hold", [(9, 12), (12, 9)])
def test_aperture_of_each_side_in_either_order(tmp_path, rise_hold, fall_hold):
    print(f"rise samplers hold knee {rise_hold} ps, fall samplers {fall_hold} ps")
    windows, tests = sampler_table(tmp_path / "sampler.txt", uniform_knees(1, rise_hold, 2, fall_hold))
    figures = measure.aperture([tmp_path / "sampler.txt"], 2, 0.7, PERIOD, windows[0], windows[1], tests)
    assert figures["hold_rise_ps"] == pytest.approx(rise_hold - 2, abs=0.05)
    assert figures["hold_fall_ps"] == pytest.approx(fall_hold - 2, abs=0.05)
    assert figures["setup_rise_ps"] == pytest.approx(-1, abs=0.05)
    assert figures["setup_fall_ps"] == pytest.approx(0, abs=0.05)
    assert figures["hold_ps"] == pytest.approx(10, abs=0.05)
    assert figures["setup_ps"] == pytest.approx(0, abs=0.05)


def test_aperture_without_fall_samplers_fails(tmp_path):
    windows, tests = sampler_table(tmp_path / "sampler.txt", uniform_knees(1, 9), sides=("rise",))
    with pytest.raises(measure.MeasureError, match="no column clock_b"):
        measure.aperture([tmp_path / "sampler.txt"], 2, 0.7, PERIOD, windows[0], windows[1], tests)


def test_aperture_fails_on_a_missing_data_edge(tmp_path):
    knees = uniform_knees(1, 9)
    windows, tests = sampler_table(tmp_path / "sampler.txt", knees, drop=20)
    with pytest.raises(measure.MeasureError):
        measure.aperture([tmp_path / "sampler.txt"], 2, 0.7, PERIOD, windows[0], windows[1], tests)


def test_aperture_fails_when_the_sweep_never_pushes_out(tmp_path):
    knees = uniform_knees(-20, 9)
    windows, tests = sampler_table(tmp_path / "sampler.txt", knees)
    with pytest.raises(measure.MeasureError, match="never grew"):
        measure.aperture([tmp_path / "sampler.txt"], 2, 0.7, PERIOD, windows[0], windows[1], tests)


def test_limit_offset_both_orders():
    points = [(10e-12, 20e-12, 1), (2e-12, 20e-12, 1), (1e-12, 21e-12, 1), (0.0, 23e-12, 1)]
    limit, nominal = measure.limit_offset(points)
    assert nominal == pytest.approx(20e-12)
    assert limit == pytest.approx(0.5e-12, abs=1e-15)
    assert measure.limit_offset(list(reversed(points)))[0] == pytest.approx(limit, abs=1e-15)
    with pytest.raises(measure.MeasureError, match="already fails"):
        measure.limit_offset([(10e-12, None, 1), (0.0, 20e-12, 1)])


def test_sampler_command_fails_on_garbled_table(tmp_path, capsys):
    path = tmp_path / "garbled.txt"
    path.write_text("time clock data0 sampled0\n0 0 0 0\n1e-12 0 bad 0\n")
    assert measure.main(["aperture", str(path), "--vdd", "0.7", "--setup-window", "0", "1",
                         "--hold-window", "1", "2", "--tests", "2", "2"]) == 1
    assert "unparsed" in capsys.readouterr().err
