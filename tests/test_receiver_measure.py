"""Receiver measurement tests"""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "model"))

import receiver_measure as measure  # noqa: E402

STEP = 0.1e-12


def square(edges, high, rise, length):
    """Piecewise-linear square wave starting low, toggling at each edge time."""
    time = np.arange(0, length, STEP)
    value = np.zeros_like(time)
    level = 0.0
    for edge in edges:
        target = high - level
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


EDGES = [100e-12 + 125e-12 * k for k in range(8)]


# crossings
def test_crossing_time_and_direction():
    time, value = square([100e-12, 300e-12], 1.0, 20e-12, 500e-12)
    times, directions, slopes = measure.crossings(time, value, 0.5)
    assert times == pytest.approx([110e-12, 310e-12], abs=0.05e-12)
    assert list(directions) == [1, -1]
    assert slopes[0] == pytest.approx(1.0 / 20e-12, rel=1e-3)


# delays, both orders of rise and fall
@pytest.mark.parametrize("rise_delay, fall_delay", [(10e-12, 14e-12), (14e-12, 10e-12)])
def test_delay_and_dcd(rise_delay, fall_delay):
    time, data = square(EDGES, 0.25, 25e-12, 1200e-12)
    _, out = square(delayed(EDGES, rise_delay, fall_delay), 0.7, 10e-12, 1200e-12)
    in_times, in_directions, _ = measure.crossings(time, data, 0.125)
    out_times, out_directions, _ = measure.crossings(time, out, 0.35)
    rise, fall = measure.edge_delays(in_times, in_directions, out_times, out_directions, 0, 1200e-12, 60e-12)
    assert np.mean(rise) == pytest.approx(rise_delay - 7.5e-12, abs=0.1e-12)
    assert np.mean(fall) == pytest.approx(fall_delay - 7.5e-12, abs=0.1e-12)
    delay, dcd = measure.delay_and_dcd(rise, fall)
    assert delay == pytest.approx(12e-12 - 7.5e-12, abs=0.1e-12)
    assert dcd == pytest.approx(4e-12, abs=0.1e-12)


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


# switching point, both signs
@pytest.mark.parametrize("offset", [3e-3, -7e-3])
def test_switching_offset(offset):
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


# whole report
def bench_files(folder, seeds_differ=True):
    length = 2200e-12
    edges = [200e-12 + 125e-12 * k for k in range(14)]
    time, dq_in = square(edges, 0.25, 25e-12, length)
    _, dq_out = square(delayed(edges, 12e-12, 15e-12), 0.7, 10e-12, length)
    _, strobe = square(edges, 0.5, 25e-12, length)
    _, dqs_out = square(delayed(edges, 10e-12, 11e-12), 0.7, 10e-12, length)
    write_table(folder / "transient.txt", {
        "time": time, "dq_in": dq_in, "dq_out": dq_out, "dqs_in": strobe - 0.25, "dqs_out": dqs_out,
        "dq_current": np.full_like(time, 400e-6), "dqs_current": np.full_like(time, 500e-6),
        "bias_current": np.full_like(time, 18e-6)})
    pad = np.linspace(0, 0.7, 71)
    write_table(folder / "termination.txt", {"v-sweep": pad, "pad": pad, "pad_current": pad / 40})
    dq_paths, dqs_paths = [], []
    for seed, offset in enumerate([2e-3, -4e-3, 6e-3, 0.0]):
        offset = offset if seeds_differ else 1e-3
        swept = np.linspace(0.065, 0.185, 481)
        level = np.full_like(swept, 0.125)
        out = 0.7 / (1 + np.exp(-(swept - level - offset) / 1e-3))
        dq_paths.append(str(folder / f"dq_{seed}.txt"))
        dqs_paths.append(str(folder / f"dqs_{seed}.txt"))
        write_table(folder / f"dq_{seed}.txt", {"v-sweep": swept, "dq_in": swept, "vref": level, "out": out})
        write_table(folder / f"dqs_{seed}.txt", {"v-sweep": swept, "in_p": swept, "in_n": level, "out": out})
    return ["--transient", str(folder / "transient.txt"), "--termination", str(folder / "termination.txt"),
            "--dq-offset", *dq_paths, "--dqs-offset", *dqs_paths, "--vdd", "0.7", "--vddq", "0.5",
            "--start", "190e-12", "--stop", "1990e-12", "--bits", "16", "--cycles", "8", "--bias-share", "0.5"]


def test_report(tmp_path, capsys):
    assert measure.main(bench_files(tmp_path)) == 0
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert figures["dq_delay_ps"] == pytest.approx(13.5 - 7.5, abs=0.1)
    assert figures["dq_dcd_ps"] == pytest.approx(3.0, abs=0.1)
    assert figures["dqs_delay_ps"] == pytest.approx(10.5 - 7.5, abs=0.1)
    assert figures["dqs_dcd_ps"] == pytest.approx(1.0, abs=0.1)
    window = 1800e-12
    assert figures["dq_energy_pj_bit"] == pytest.approx((400e-6 + 9e-6) * window * 0.7 / 16 * 1e12, rel=1e-3)
    assert figures["dqs_energy_pj"] == pytest.approx((500e-6 + 9e-6) * window * 0.7 / 8 * 1e12, rel=1e-3)
    assert figures["bias_current_ua"] == pytest.approx(18, rel=1e-6)
    assert figures["termination_ohm_100mv"] == pytest.approx(40, rel=1e-6)
    assert figures["termination_ohm_400mv"] == pytest.approx(40, rel=1e-6)
    assert figures["dq_offset_mv_mean"] == pytest.approx(1.0, abs=0.05)
    assert figures["dq_offset_mv_sigma"] == pytest.approx(np.std([2, -4, 6, 0], ddof=1), abs=0.05)
    assert figures["dqs_slew_mv_ps"] == pytest.approx(20, rel=1e-3)
    sigma = figures["dqs_offset_mv_sigma"]
    assert figures["dqs_offset_dcd_ps_3sigma"] == pytest.approx(6 * sigma / 20, rel=1e-3)


def test_report_fails_without_mismatch(tmp_path, capsys):
    assert measure.main(bench_files(tmp_path, seeds_differ=False)) == 1
    assert "identical" in capsys.readouterr().err


def test_report_fails_on_missing_file(tmp_path, capsys):
    arguments = bench_files(tmp_path)
    (tmp_path / "termination.txt").unlink()
    assert measure.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err
