"""Delay table measurements"""

import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))

import delay_table  # noqa: E402
from delay_table import TableError, figures, pulse_delays  # noqa: E402

VDD = 0.7
LEVEL = 0.35


def line(entries=4, coarse=10.0, ratio=0.8, offset=100.0, complement_extra=0.0):
    """An ideal line: entry steps of coarse ps, seven fine steps spanning ratio of one."""
    table = {}
    for entry in range(entries):
        for fine in range(8):
            delay = offset + entry * coarse + fine * ratio * coarse / 7
            table[entry * 8 + fine] = (delay, delay + complement_extra)
    return table


def write(path, table):
    with open(path, "w") as handle:
        for code in sorted(table):
            handle.write(f"{code} {table[code][0]} {table[code][1]}\n")
    return str(path)


# Pulse trains with known delays

def ramp_wave(edges, stop, step=0.5e-12, ramp=10e-12):
    """Piecewise-linear waveform from (time, direction) edges, sampled every step."""
    times, values = [], []
    time = 0.0
    while time <= stop:
        value = 0.0
        for at, direction in edges:
            fraction = min(max((time - at) / ramp + 0.5, 0.0), 1.0)
            value = value + fraction if direction > 0 else value - fraction
        times.append(time)
        values.append(min(max(value, 0.0), 1.0) * VDD)
        time += step
    return times, values


def train(delays, period=150e-12, width=60e-12, start=300e-12):
    """Input pulses, with out and out_b answering after the given true and complement delays."""
    inputs, outs, comps = [], [], [(start - 200e-12, 1)]
    for index, (true, complement) in enumerate(delays):
        rise = start + index * period
        fall = rise + width
        inputs += [(rise, 1), (fall, -1)]
        outs += [(rise + true, 1), (fall + complement, -1)]
        comps += [(rise + true, -1), (fall + complement, 1)]
    stop = start + len(delays) * period + 1e-9
    time, vin = ramp_wave(inputs, stop)
    _, vout = ramp_wave(outs, stop)
    _, vout_b = ramp_wave(comps, stop)
    return time, vin, vout, vout_b


def test_known_delays():
    print("three pulses with known true and complement delays")
    delays = [(100e-12, 110e-12), (112e-12, 104e-12), (125e-12, 131e-12)]
    time, vin, vout, vout_b = train(delays)
    measured = pulse_delays(time, vin, vout, vout_b, LEVEL, 3, 250e-12)
    for (true, complement), (got_true, got_complement) in zip(delays, measured):
        assert got_true == pytest.approx(true, abs=0.05e-12)
        assert got_complement == pytest.approx(complement, abs=0.05e-12)


def test_true_and_complement_are_not_swapped():
    print("true delay 100 ps, complement 140 ps")
    time, vin, vout, vout_b = train([(100e-12, 140e-12), (100e-12, 140e-12)])
    measured = pulse_delays(time, vin, vout, vout_b, LEVEL, 2, 250e-12)
    assert measured[0][0] == pytest.approx(100e-12, abs=0.05e-12)
    assert measured[0][1] == pytest.approx(140e-12, abs=0.05e-12)


def test_lost_pulse_fails():
    print("output misses one pulse")
    time, vin, vout, vout_b = train([(100e-12, 100e-12)] * 3)
    _, _, short_out, _ = train([(100e-12, 100e-12)] * 2)
    vout = short_out + [0.0] * (len(vout) - len(short_out))
    with pytest.raises(TableError, match="out rising edges: 2 found, 3 expected"):
        pulse_delays(time, vin, vout, vout_b, LEVEL, 3, 250e-12)


def test_glitch_fails():
    print("extra glitch on out")
    time, vin, vout, vout_b = train([(100e-12, 100e-12)] * 2)
    for index, instant in enumerate(time):
        if 1000e-12 <= instant <= 1010e-12:
            vout[index] = VDD
    with pytest.raises(TableError, match="out rising edges: 3 found"):
        pulse_delays(time, vin, vout, vout_b, LEVEL, 2, 250e-12)


def test_command_line_delays(tmp_path):
    print("delays from a waveform file")
    time, vin, vout, vout_b = train([(90e-12, 95e-12), (180e-12, 170e-12)], period=300e-12)
    path = tmp_path / "line.wave"
    with open(path, "w") as handle:
        for row in zip(time, vin, vout, vout_b):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    table = tmp_path / "line.table"
    run = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "delay_table.py"), "delays", str(path),
                          str(table), "--level", str(LEVEL), "--codes", "7,8", "--start", "250"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    result = delay_table.read_table(str(table))
    assert result[7] == pytest.approx((90.0, 95.0), abs=0.05)
    assert result[8] == pytest.approx((180.0, 170.0), abs=0.05)


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "garbled.wave"
    path.write_text("0 0 0 0.7\n1e-12 0.1 0 nan\n")
    with pytest.raises(TableError, match="not finite"):
        delay_table.read_waveform(str(path))
    path.write_text("0 0 0\n")
    with pytest.raises(TableError, match="expected time, in, out and out_b"):
        delay_table.read_waveform(str(path))


def test_missing_waveform_fails():
    with pytest.raises(TableError, match="cannot read waveform"):
        delay_table.read_waveform("/nonexistent/line.wave")


# Figures with known answers

def test_ideal_line():
    print("ideal line, 10 ps entries, fine span 0.8")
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
    assert result["carry_min_ps"] == pytest.approx(4.0)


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


@pytest.mark.parametrize("edge", [0, 1])
def test_reversal_on_either_delay(edge):
    print(f"fine step reversed on delay {edge} only")
    table = line()
    entry = list(table[12])
    entry[edge] = table[11][edge] - 0.4
    table[12] = tuple(entry)
    assert figures(table, codes=32)["reversals"] == 1


def test_range_uses_the_shorter_delay():
    print("complement range 2 ps shorter")
    table = line()
    table[31] = (table[31][0], table[31][1] - 2.0)
    assert figures(table, codes=32)["range_ps"] == pytest.approx(36.0)


@pytest.mark.parametrize("scatter", [0.05, -0.05])
def test_saturated_codes_within_scatter(scatter):
    print(f"codes above 31 repeat code 31 with {scatter} ps of scatter")
    table = line()
    for code in range(32, 40):
        table[code] = (table[31][0] + scatter * (-1) ** code, table[31][1] - scatter * (-1) ** code)
    result = figures(table, codes=40, last=31)
    assert result["reversals"] == 0
    assert result["range_ps"] == pytest.approx(38.0)
    assert result["saturation_error_ps"] == pytest.approx(0.05)
    assert figures(table, codes=40)["reversals"] > 0


def test_saturated_code_off_by_a_step_fails():
    print("code 35 one fine step below code 31")
    table = line()
    for code in range(32, 40):
        table[code] = table[31]
    table[35] = (table[31][0] - 8 / 7, table[31][1])
    with pytest.raises(TableError, match="code 35 differs from code 31 by 1.14 ps"):
        figures(table, codes=40, last=31)


def test_saturated_codes_need_the_last_code():
    seeded = {33: (140.0, 140.0)}
    with pytest.raises(TableError, match="without code 31"):
        figures(line(), [seeded], codes=32, last=31)


# Worst case in both orders

@pytest.mark.parametrize("edge", [0, 1])
def test_largest_step_on_either_delay(edge):
    print(f"one large step on delay {edge}")
    table = line()
    true, complement = table[12]
    table[12] = (true + 3.0, complement) if edge == 0 else (true, complement + 3.0)
    assert figures(table, codes=32)["step_ps"] == pytest.approx(8 / 7 + 3.0)


@pytest.mark.parametrize("order", ["nominal worse", "seed worse"])
def test_carry_from_nominal_or_seed(order):
    print(f"carry extremes, {order}")
    small, large = line(), line()
    for code in range(8, 32):
        small[code] = (small[code][0] - 1.0, small[code][1] - 1.0)
    for code in range(16, 32):
        large[code] = (large[code][0] + 2.5, large[code][1] + 2.5)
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


# Missing or garbled tables

def test_missing_code_fails():
    table = line()
    del table[13]
    with pytest.raises(TableError, match="misses 1 codes, first 13"):
        figures(table, codes=32)


def test_code_measured_twice_fails():
    with pytest.raises(TableError, match="code 3 measured twice"):
        delay_table.merge([{3: (1.0, 1.0)}, {3: (1.0, 1.0)}])


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "garbled.table"
    path.write_text("0 100.0 100.0\n1 101.1 x\n")
    with pytest.raises(TableError, match="unreadable entry"):
        delay_table.read_table(str(path))


def test_short_line_fails(tmp_path):
    path = tmp_path / "short.table"
    path.write_text("0 100.0\n")
    with pytest.raises(TableError, match="expected code, true and complement delay"):
        delay_table.read_table(str(path))


def test_missing_file_fails():
    with pytest.raises(TableError, match="cannot read table"):
        delay_table.read_table("/nonexistent/nominal.table")


def test_command_line_figures(tmp_path):
    print("figures from the command line")
    nominal = write(tmp_path / "nominal.table", line())
    run = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "delay_table.py"),
                          "figures", "--nominal", nominal, "--codes", "32"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "step_ps = 2" in run.stdout
    assert "reversals = 0" in run.stdout


def test_command_line_fails_on_missing_table(tmp_path):
    run = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "delay_table.py"),
                          "figures", "--nominal", str(tmp_path / "none.table")], capture_output=True, text=True)
    assert run.returncode == 1
    assert "cannot read table" in run.stderr


# Seeded carry spread

def shifted_carries(table, shifts):
    """Copy of a table with the entries above each carry moved by the given ps."""
    result = dict(table)
    for carry, shift in shifts.items():
        for code in range(carry + 1, max(table) + 1):
            result[code] = (result[code][0] + shift, result[code][1] + shift)
    return result


def test_carry_sigma_known():
    print("two seeds, every carry 0.5 ps off its nominal, one up and one down")
    nominal = line()
    up = shifted_carries(nominal, {7: 0.5})
    up = {code: up[code] for code in (7, 8)}
    down = shifted_carries(nominal, {7: -0.5})
    down = {code: down[code] for code in (7, 8)}
    result = figures(nominal, [up, down], codes=32)
    assert result["carry_sigma_ps"] == pytest.approx(0.5)
    assert result["carries_seeded"] == 4


def test_carry_sigma_scales_with_the_spread():
    print("one carry 1.0 ps off, two on nominal")
    nominal = line()
    seeded = shifted_carries(nominal, {15: 1.0})
    result = figures(nominal, [seeded], codes=32)
    assert result["carry_sigma_ps"] == pytest.approx((2 * 1.0 / 6) ** 0.5)


def test_no_carry_sigma_without_seeds():
    assert "carry_sigma_ps" not in figures(line(), codes=32)


def test_seeded_carry_without_nominal_fails():
    print("seeded carry 15 to 16 where the nominal table has neither code")
    nominal = line()
    seeded = {code: nominal[code] for code in (15, 16)}
    del nominal[15], nominal[16]
    with pytest.raises(TableError, match="no seeded carry with its nominal carry"):
        figures(nominal, [seeded])


# First pulse after idle

def groups(codes, first, before=2, after=3, steady=(150e-12, 160e-12)):
    """Delays of the first-edge run: steady pulses with the first one after idle moved by first[code] ps."""
    delays = []
    for code in codes:
        delays += [steady] * before
        delays.append((steady[0] + first[code][0] * 1e-12, steady[1] + first[code][1] * 1e-12))
        delays += [steady] * (after - 1)
    return delays


@pytest.mark.parametrize("order", [(319, 167, 0), (0, 167, 319)])
def test_first_edge_keeps_the_largest_excess(order):
    print(f"codes in order {order}: +0.8 ps true at 319, -1.2 ps complement at 167, none at 0")
    first = {319: (0.8, 0.3), 167: (0.1, -1.2), 0: (0.0, 0.0)}
    excess, drift = delay_table.first_edge_excess(groups(order, first), list(order), 2, 3)
    assert excess[319] == pytest.approx(0.8)
    assert excess[167] == pytest.approx(-1.2)
    assert excess[0] == pytest.approx(0.0)
    assert max(excess.values(), key=abs) == pytest.approx(-1.2)
    assert all(value == pytest.approx(0.0) for value in drift.values())


@pytest.mark.parametrize("edge", [0, 1])
def test_first_edge_on_either_delay(edge):
    print(f"first pulse 2 ps late on delay {edge} only")
    late = (2.0, 0.0) if edge == 0 else (0.0, 2.0)
    excess, _ = delay_table.first_edge_excess(groups([5], {5: late}), [5], 2, 3)
    assert excess[5] == pytest.approx(2.0)


def test_first_edge_compares_with_the_last_pulse():
    print("steady pulse 0.4 ps later after idle than before it")
    delays = groups([9], {9: (1.0, 1.0)})
    delays[-1] = (delays[-1][0] + 0.4e-12, delays[-1][1] + 0.4e-12)
    delays[-2] = delays[-1]
    excess, drift = delay_table.first_edge_excess(delays, [9], 2, 3)
    assert excess[9] == pytest.approx(0.6)
    assert drift[9] == pytest.approx(0.4)


def test_first_edge_needs_every_pulse():
    with pytest.raises(TableError, match="9 pulses for 2 codes of 5 pulses each"):
        delay_table.first_edge_excess(groups([1, 2], {1: (0, 0), 2: (0, 0)})[:9], [1, 2], 2, 3)


def test_first_edge_needs_a_steady_pulse():
    with pytest.raises(TableError, match="two pulses after it"):
        delay_table.first_edge_excess(groups([1], {1: (0, 0)}, after=1), [1], 2, 1)


def test_first_edge_code_twice_fails():
    with pytest.raises(TableError, match="code 4 twice"):
        delay_table.first_edge_excess(groups([4, 4], {4: (0, 0)}), [4, 4], 2, 3)


def first_edge_file(tmp_path, codes, first):
    delays = groups(codes, first, before=1, after=2)
    time, vin, vout, vout_b = train(delays, period=400e-12)
    path = tmp_path / "first.wave"
    with open(path, "w") as handle:
        for row in zip(time, vin, vout, vout_b):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


def run_first_edge(path, codes, start="250"):
    paths = [str(item) for item in path] if isinstance(path, list) else [str(path)]
    return subprocess.run([sys.executable, os.path.join(ROOT, "measure", "delay_table.py"), "first-edge", *paths,
                           "--level", str(LEVEL), "--codes", codes, "--start", start, "--before", "1", "--after", "2"],
                          capture_output=True, text=True)


@pytest.mark.parametrize("order", [(127, 0), (0, 127)])
def test_command_line_first_edge_one_run_a_code(tmp_path, order):
    print(f"one first-edge run a code, codes {order}: +3 ps complement at 127, -0.5 ps true at 0")
    first = {127: (0.0, 3.0), 0: (-0.5, 0.2)}
    paths = []
    for code in order:
        folder = tmp_path / f"code{code}"
        folder.mkdir()
        paths.append(first_edge_file(folder, [code], first))
    run = run_first_edge(paths, ",".join(str(code) for code in order), "250,250")
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(lines["first_edge_excess_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(lines["first_edge_excess_code127_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(lines["first_edge_excess_code0_ps"]) == pytest.approx(-0.5, abs=0.05)


def test_command_line_first_edge_needs_a_run_for_each_code(tmp_path):
    path = first_edge_file(tmp_path, [127], {127: (0.0, 0.0)})
    run = run_first_edge([path, path], "127,63,0")
    assert run.returncode == 1
    assert "2 waveforms for 3 codes" in run.stderr
    run = run_first_edge([path, path], "127,0", "250,250,250")
    assert run.returncode == 1
    assert "3 start times for 2 waveforms" in run.stderr


def test_command_line_first_edge(tmp_path):
    print("first-edge figures from a waveform file")
    path = first_edge_file(tmp_path, [127, 0], {127: (0.0, 3.0), 0: (-0.5, 0.2)})
    run = run_first_edge(path, "127,0")
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(lines["first_edge_excess_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(lines["first_edge_excess_code127_ps"]) == pytest.approx(3.0, abs=0.05)
    assert float(lines["first_edge_excess_code0_ps"]) == pytest.approx(-0.5, abs=0.05)


def test_command_line_first_edge_fails_on_a_short_run(tmp_path):
    path = first_edge_file(tmp_path, [127], {127: (0.0, 0.0)})
    run = run_first_edge(path, "127,0")
    assert run.returncode == 1
    assert "3 found, 6 expected" in run.stderr


def test_command_line_first_edge_fails_on_garbled_codes(tmp_path):
    path = first_edge_file(tmp_path, [127], {127: (0.0, 0.0)})
    run = run_first_edge(path, "127,x")
    assert run.returncode == 1
    assert "unreadable code list" in run.stderr


def test_command_line_first_edge_fails_on_missing_waveform(tmp_path):
    run = run_first_edge(tmp_path / "none.wave", "0")
    assert run.returncode == 1
    assert "cannot read waveform" in run.stderr


def test_command_line_joins_the_tables_of_one_seed(tmp_path):
    print("one seed in two tables, its carry 15 to 16 across them")
    nominal = line()
    seeded = shifted_carries(nominal, {15: -3.0})
    low = write(tmp_path / "low.table", {code: seeded[code] for code in range(0, 16)})
    high = write(tmp_path / "high.table", {code: seeded[code] for code in range(16, 32)})
    run = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "delay_table.py"), "figures",
                          "--nominal", write(tmp_path / "nominal.table", nominal), "--seeded", f"{low},{high}",
                          "--codes", "32"], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    lines = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert int(lines["reversals"]) == 1
    assert float(lines["carry_min_ps"]) == pytest.approx(-1.0)
    overlap = subprocess.run([sys.executable, os.path.join(ROOT, "measure", "delay_table.py"), "figures",
                              "--nominal", write(tmp_path / "nominal.table", nominal), "--seeded", f"{low},{low}"],
                             capture_output=True, text=True)
    assert overlap.returncode == 1
    assert "measured twice" in overlap.stderr
