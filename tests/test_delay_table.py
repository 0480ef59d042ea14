"""Delay table measurements"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import delay_table  # noqa: E402
from delay_table import TableError, figures  # noqa: E402


def line(taps=4, coarse=10.0, ratio=0.8, offset=100.0, fall_extra=0.0):
    """An ideal line: tap steps of coarse ps, seven fine steps spanning ratio of one."""
    table = {}
    for tap in range(taps):
        for fine in range(8):
            delay = offset + tap * coarse + fine * ratio * coarse / 7
            table[tap * 8 + fine] = (delay, delay + fall_extra)
    return table


def write(path, table):
    with open(path, "w") as handle:
        for code in sorted(table):
            handle.write(f"{code} {table[code][0]} {table[code][1]}\n")
    return str(path)


# Known answers

def test_ideal_line():
    print("ideal line, 10 ps taps, fine span 0.8")
    result = figures(line(), codes=32)
    assert result["step_ps"] == pytest.approx(2.0)
    assert result["range_ps"] == pytest.approx(30 + 8)
    assert result["reversals"] == 0
    assert result["carry_min_ps"] == pytest.approx(2.0)
    assert result["carry_max_ps"] == pytest.approx(2.0)
    assert result["fine_span_ratio_min"] == pytest.approx(0.8)
    assert result["fine_span_ratio_max"] == pytest.approx(0.8)


def test_factor_of_two_is_seen():
    print("coarse step doubled")
    result = figures(line(coarse=20.0), codes=32)
    assert result["step_ps"] == pytest.approx(4.0)
    assert result["range_ps"] == pytest.approx(76.0)
    assert result["fine_span_ratio_max"] == pytest.approx(0.8)


def test_fine_span_above_one_reverses_every_carry():
    print("fine span 1.3 coarse steps")
    result = figures(line(ratio=1.3), codes=32)
    assert result["reversals"] == 3
    assert result["carry_min_ps"] == pytest.approx(-3.0)
    assert result["fine_span_ratio_min"] == pytest.approx(1.3)


def test_one_reversed_carry_has_its_sign():
    print("carry from code 15 to 16 reversed")
    table = line()
    table[16] = (table[15][0] - 1.5, table[15][1] - 1.5)
    result = figures(table, codes=32)
    assert result["reversals"] == 1
    assert result["carry_min_ps"] == pytest.approx(-1.5)
    assert result["carry_max_ps"] > 0


def test_range_uses_the_shorter_edge():
    print("falling edge range 2 ps shorter")
    table = line()
    table[31] = (table[31][0], table[31][1] - 2.0)
    assert figures(table, codes=32)["range_ps"] == pytest.approx(36.0)


# Worst case in both orders

@pytest.mark.parametrize("edge", [0, 1])
def test_largest_step_on_either_edge(edge):
    print(f"one large step on edge {edge}")
    table = line()
    rise, fall = table[12]
    table[12] = (rise + 3.0, fall) if edge == 0 else (rise, fall + 3.0)
    assert figures(table, codes=32)["step_ps"] == pytest.approx(2 * 8 / 7 + 3.0 - 8 / 7)


@pytest.mark.parametrize("order", ["nominal worse", "seed worse"])
def test_carry_from_nominal_or_seed(order):
    print(f"carry extremes, {order}")
    small, large = line(), line()
    small[8] = (small[8][0] - 1.0, small[8][1] - 1.0)
    large[16] = (large[16][0] + 2.5, large[16][1] + 2.5)
    seeded_codes = [0, 7, 8, 15, 16, 23, 24]
    if order == "nominal worse":
        nominal, seeded = small, {code: large[code] for code in seeded_codes}
    else:
        nominal, seeded = large, {code: small[code] for code in seeded_codes}
    result = figures(nominal, [seeded], codes=32)
    assert result["carry_min_ps"] == pytest.approx(1.0)
    assert result["carry_max_ps"] == pytest.approx(4.5)
    assert result["step_ps"] == pytest.approx(4.5)


def test_seeded_reversal_is_counted():
    print("reversal at one seed only")
    seeded = {code: line()[code] for code in (0, 7, 8, 15, 16, 23, 24)}
    seeded[8] = (seeded[7][0] - 0.5, seeded[8][1])
    assert figures(line(), [seeded], codes=32)["reversals"] == 1


# Missing or garbled input

def test_missing_code_fails():
    table = line()
    del table[13]
    with pytest.raises(TableError, match="misses 1 codes, first 13"):
        figures(table, codes=32)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.table"
    path.write_text("0 100.0 100.0\n1 101.1 x\n")
    with pytest.raises(TableError, match="unreadable entry"):
        delay_table.read_table(str(path))


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.table"
    path.write_text("0 100.0\n")
    with pytest.raises(TableError, match="expected code, rise and fall"):
        delay_table.read_table(str(path))


def test_missing_file_fails():
    with pytest.raises(TableError, match="cannot read table"):
        delay_table.read_table("/nonexistent/nominal.table")


def test_command_line_figures(tmp_path):
    print("figures from the command line")
    nominal = write(tmp_path / "nominal.table", line())
    run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "delay_table.py"),
                          "figures", nominal, "--codes", "32"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "step_ps = 2" in run.stdout
    assert "reversals = 0" in run.stdout


def test_command_line_fails_on_missing_codes(tmp_path):
    table = line()
    del table[31]
    nominal = write(tmp_path / "nominal.table", table)
    run = subprocess.run([sys.executable, os.path.join(ROOT, "model", "delay_table.py"),
                          "figures", nominal, "--codes", "32"], capture_output=True, text=True)
    assert run.returncode != 0
    assert "misses 1 codes" in run.stderr
    assert run.stdout == ""


# Waveform crossings

def square(edges, high, low=0.0, step=1e-12, stop=400e-12, slope=20e-12):
    """Sample a trapezoid that rises and falls at the given instants."""
    times, values = [], []
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        value = low
        for rise, fall in edges:
            if rise - slope / 2 <= time <= fall + slope / 2:
                up = min(1.0, (time - rise + slope / 2) / slope)
                down = min(1.0, (fall + slope / 2 - time) / slope)
                value = low + (high - low) * max(0.0, min(up, down))
        times.append(time)
        values.append(value)
    return times, values


def test_rise_and_fall_delays_are_not_swapped():
    print("input edges at 50 and 150 ps, output 20 ps late rising and 30 ps late falling")
    times, vin = square([(50e-12, 150e-12)], 0.7)
    _, vout = square([(70e-12, 180e-12)], 0.7)
    delays = delay_table.edge_delays(times, vin, vout, 0.35, 1)
    assert delays[0][0] == pytest.approx(20e-12, abs=0.05e-12)
    assert delays[0][1] == pytest.approx(30e-12, abs=0.05e-12)


def test_missing_output_edge_fails():
    times, vin = square([(50e-12, 150e-12), (250e-12, 300e-12)], 0.7)
    _, vout = square([(70e-12, 180e-12)], 0.7)
    with pytest.raises(TableError, match="output rising edges: 1 found, 2 expected"):
        delay_table.edge_delays(times, vin, vout, 0.35, 2)


def test_output_ahead_of_input_fails():
    times, vin = square([(100e-12, 200e-12)], 0.7)
    _, vout = square([(60e-12, 220e-12)], 0.7)
    with pytest.raises(TableError, match="output before input"):
        delay_table.edge_delays(times, vin, vout, 0.35, 1)


def test_waveform_file(tmp_path):
    print("waveform file as written by wrdata")
    times, vin = square([(50e-12, 150e-12)], 0.7)
    _, vout = square([(75e-12, 175e-12)], 0.7)
    path = tmp_path / "run.wave"
    with open(path, "w") as handle:
        handle.write("time v(in) v(out)\n")
        for row in zip(times, vin, vout):
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    table = tmp_path / "run.table"
    assert delay_table.main(["delays", str(path), str(table), "--level", "0.35", "--codes", "5"]) == 0
    code, rise, fall = (table.read_text().split())
    assert (int(code), float(rise), float(fall)) == (5, pytest.approx(25.0, abs=0.05), pytest.approx(25.0, abs=0.05))


def test_empty_waveform_fails(tmp_path):
    path = tmp_path / "empty.wave"
    path.write_text("time v(in) v(out)\n")
    with pytest.raises(TableError, match="no waveform"):
        delay_table.read_waveform(str(path))


# Bench arguments

@pytest.mark.parametrize("arguments, environment", [
    (["nosuch"], {}),
    (["dq_deskew", "nokit"], {}),
    (["dq_deskew"], {"WIRE_DELAY": "two"}),
])
def test_bench_refuses_bad_arguments(arguments, environment):
    env = dict(os.environ, **environment)
    env.pop("SIGNOFF_HEADER", None)
    run = subprocess.run(["tclsh", os.path.join(ROOT, "benches", "delay_line.tcl"), *arguments],
                         capture_output=True, text=True, env=env, timeout=60)
    assert run.returncode != 0
    assert "error" in run.stderr
    assert run.stdout == ""


# Composition from tap nodes

def train(pulses, delay_rise, delay_fall, high, invert=False, period=200e-12, width=80e-12, stop=1000e-12):
    """Pulses of period ps delayed by delay_rise and delay_fall, optionally inverted."""
    edges = [(100e-12 + index * period + delay_rise, 100e-12 + index * period + width + delay_fall)
             for index in range(pulses)]
    times, values = square(edges, high, stop=stop)
    if invert:
        values = [high - value for value in values]
    return times, values


def test_composed_taps_and_tree():
    print("three taps, 10 ps apart rising and 12 ps falling, tree 30 ps, tap 1 selected")
    times, vin = train(2, 0, 0, 0.7)
    taps = [train(2, 20e-12 + 10e-12 * k, 25e-12 + 12e-12 * k, 0.7, invert=True)[1] for k in range(3)]
    _, vout = train(2, 60e-12, 67e-12, 0.7)
    table, measured = delay_table.tap_delays(times, vin, vout, taps, 0.35, [0, 7], [1, 1], inverted=True)
    assert sorted(table) == [0, 7, 8, 15, 16, 23]
    assert table[16][0] == pytest.approx(70e-12, abs=0.1e-12)
    assert table[16][1] == pytest.approx(79e-12, abs=0.1e-12)
    assert table[0][0] == pytest.approx(50e-12, abs=0.1e-12)
    assert [code for code, _, _ in measured] == [8, 15]
    assert measured[0][1] == pytest.approx(30e-12, abs=0.1e-12)
    assert measured[0][2] == pytest.approx(30e-12, abs=0.1e-12)


def test_tap_polarity_must_be_stated():
    times, vin = train(1, 0, 0, 0.7)
    taps = [train(1, 20e-12, 25e-12, 0.7, invert=True)[1]]
    _, vout = train(1, 60e-12, 67e-12, 0.7)
    with pytest.raises(TableError, match="before the input|out of step"):
        delay_table.tap_delays(times, vin, vout, taps, 0.35, [0], [0], inverted=False)


def test_missing_tap_edge_fails():
    times, vin = train(2, 0, 0, 0.7)
    taps = [train(2, 20e-12, 25e-12, 0.7, invert=True)[1], train(1, 30e-12, 35e-12, 0.7, invert=True)[1]]
    _, vout = train(2, 60e-12, 67e-12, 0.7)
    with pytest.raises(TableError, match="tap 1 rising edges: 1 found, 2 expected"):
        delay_table.tap_delays(times, vin, vout, taps, 0.35, [0, 7], [0, 0], inverted=True)


def test_repeated_fine_code_fails():
    times, vin = train(2, 0, 0, 0.7)
    taps = [train(2, 20e-12, 25e-12, 0.7, invert=True)[1]]
    _, vout = train(2, 60e-12, 67e-12, 0.7)
    with pytest.raises(TableError, match="code is repeated"):
        delay_table.tap_delays(times, vin, vout, taps, 0.35, [3, 3], [0, 0], inverted=True)


def test_column_count_is_checked(tmp_path):
    path = tmp_path / "taps.wave"
    path.write_text("0 0 0 0\n1e-12 0 0\n")
    with pytest.raises(TableError, match="expected time and 3 values"):
        delay_table.read_columns(str(path), 3)


@pytest.mark.parametrize("order", [0, 1])
def test_tree_spread_in_both_orders(order):
    print(f"tree delays 60 and 64.5 ps rising, order {order}")
    tables = [{8: (60.0, 50.0)}, {16: (64.5, 51.0)}]
    if order:
        tables.reverse()
    assert delay_table.tree_spread(tables) == pytest.approx(4.5)


def test_each_selected_tap_keeps_its_own_tree():
    print("taps 2 then 1 through the tree, 30 and 34 ps of tree rising")
    times, vin = train(2, 0, 0, 0.7)
    taps = [train(2, 20e-12 + 10e-12 * k, 25e-12 + 12e-12 * k, 0.7, invert=True)[1] for k in range(3)]
    out_times, first = train(1, 70e-12, 79e-12, 0.7)
    second = train(2, 64e-12, 67e-12, 0.7)[1]
    vout = [a if t < 250e-12 else b for t, a, b in zip(out_times, first, second)]
    table, measured = delay_table.tap_delays(times, vin, vout, taps, 0.35, [0, 7], [2, 1], inverted=True)
    assert table[16][0] == pytest.approx(70e-12, abs=0.1e-12)
    assert table[15][0] == pytest.approx(64e-12, abs=0.1e-12)
    assert table[8][0] == pytest.approx(64e-12, abs=0.1e-12)
    assert table[23][0] == pytest.approx(70e-12, abs=0.1e-12)
    assert table[0][0] == pytest.approx(20e-12 + 32e-12, abs=0.1e-12)
    assert [code for code, _, _ in measured] == [16, 15]


def test_short_output_glitch_is_dropped():
    print("a 10 ps output glitch between two pulses")
    times, vin = train(2, 0, 0, 0.7)
    taps = [train(2, 20e-12, 25e-12, 0.7, invert=True)[1]]
    _, vout = train(2, 60e-12, 67e-12, 0.7)
    _, glitch = square([(230e-12, 240e-12)], 0.7, slope=4e-12, stop=1000e-12)
    vout = [max(a, b) for a, b in zip(vout, glitch)]
    table, measured = delay_table.tap_delays(times, vin, vout, taps, 0.35, [0, 7], [0, 0], inverted=True)
    assert table[7][0] == pytest.approx(60e-12, abs=0.1e-12)
    assert table[7][1] == pytest.approx(67e-12, abs=0.1e-12)


def test_output_pulse_of_full_width_is_not_dropped():
    times, vin = train(2, 0, 0, 0.7)
    taps = [train(2, 20e-12, 25e-12, 0.7, invert=True)[1]]
    _, vout = train(2, 60e-12, 67e-12, 0.7)
    _, extra = square([(600e-12, 660e-12)], 0.7, stop=1000e-12)
    vout = [max(a, b) for a, b in zip(vout, extra)]
    with pytest.raises(TableError, match="output rising edges: 3 found, 2 expected"):
        delay_table.tap_delays(times, vin, vout, taps, 0.35, [0, 7], [0, 0], inverted=True)
