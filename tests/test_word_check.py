"""Tests of the deserializer word check and sampler timing measurements"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "measure"))
import word_check  # noqa: E402

VDD = 0.7
STEP = 0.1e-12


def waveform(time, changes, start_level, rise=10e-12):
    # piecewise-linear logic waveform with linear edges centred on each change time
    values = np.full_like(time, VDD * start_level)
    level = start_level
    for when, target in changes:
        if target == level:
            continue
        ramp = np.clip((time - (when - rise / 2)) / rise, 0, 1)
        values = np.where(time >= when - rise / 2, VDD * (level + (target - level) * ramp), values)
        level = target
    return values


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.8e")


# input files

def test_missing_file_fails(tmp_path):
    with pytest.raises(word_check.MeasureError, match="cannot read"):
        word_check.read_table(str(tmp_path / "absent.txt"), ["strobe"])


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("time v(strobe)\n0 0\n1e-12 abc\n")
    with pytest.raises(word_check.MeasureError, match="not numbers"):
        word_check.read_table(str(path), ["strobe"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(strobe)\n0 0\n1e-12 0.1\n")
    with pytest.raises(word_check.MeasureError, match="no column for strobe_b"):
        word_check.read_table(str(path), ["strobe", "strobe_b"])


def test_cli_fails_on_missing_file(tmp_path, capsys):
    assert word_check.main(["strobe", str(tmp_path / "absent.txt"), "--vdd", "0.7"]) == 1
    assert "cannot read" in capsys.readouterr().err


# crossings

def test_crossing_of_a_ramp():
    time = np.array([0, 10e-12, 20e-12, 30e-12])
    values = np.array([0, 0, 0.7, 0.7])
    assert word_check.crossings(time, values, 0.35, 1)[0] == pytest.approx(15e-12)
    assert len(word_check.crossings(time, values, 0.35, -1)) == 0


# strobe driver

def strobe_table(rise_skew, fall_skew, edge=20e-12):
    time = np.arange(0, 1.5e-9, STEP)
    strobe, strobe_b = [], []
    for cycle in range(5):
        rise = 200e-12 + cycle * 250e-12
        strobe += [(rise, 1), (rise + 125e-12, 0)]
        strobe_b += [(rise - rise_skew, 0), (rise + 125e-12 - fall_skew, 1)]
    return {
        "time": time,
        "strobe": waveform(time, strobe, 0, edge),
        "strobe_b": waveform(time, strobe_b, 1, edge),
    }


@pytest.mark.parametrize("rise_skew, fall_skew", [(3e-12, 1e-12), (1e-12, 3e-12), (-3e-12, 1e-12)])
def test_strobe_skew_takes_the_worst_pair(rise_skew, fall_skew):
    figures = word_check.strobe_figures(strobe_table(rise_skew, fall_skew), VDD, 100e-12)
    assert figures["strobe_skew_ps"] == pytest.approx(3.0, abs=0.05)
    assert figures["strobe_skew_rise_ps"] == pytest.approx(abs(rise_skew) * 1e12, abs=0.05)
    assert figures["strobe_skew_fall_ps"] == pytest.approx(abs(fall_skew) * 1e12, abs=0.05)


def test_strobe_edge_is_20_to_80_percent():
    figures = word_check.strobe_figures(strobe_table(0, 0, edge=20e-12), VDD, 100e-12)
    assert figures["strobe_edge_ps"] == pytest.approx(12.0, abs=0.1)


def test_strobe_without_edges_fails():
    table = strobe_table(0, 0)
    table["strobe"] = np.zeros_like(table["time"])
    with pytest.raises(word_check.MeasureError, match="fewer than two"):
        word_check.strobe_figures(table, VDD, 100e-12)


# sampler setup and hold

def test_limit_interpolates_the_growth():
    points = [(20e-12, 30e-12, 1), (10e-12, 30e-12, 1), (8e-12, 31.5e-12, 1), (6e-12, 36e-12, 1), (4e-12, None, 1)]
    limit, nominal = word_check.limit_offset(points)
    assert nominal == pytest.approx(30e-12)
    assert limit == pytest.approx(8e-12 - 2e-12 / 3)


def test_limit_stops_at_a_failed_decision():
    points = [(20e-12, 30e-12, 1), (10e-12, 30e-12, 1), (8e-12, None, 1), (6e-12, 30e-12, 1)]
    assert word_check.limit_offset(points)[0] == pytest.approx(10e-12)


def test_limit_needs_growth_in_the_sweep():
    with pytest.raises(word_check.MeasureError, match="never grew"):
        word_check.limit_offset([(20e-12, 30e-12, 1), (10e-12, 30e-12, 1)])
    with pytest.raises(word_check.MeasureError, match="already fails"):
        word_check.limit_offset([(20e-12, None, 1), (10e-12, 30e-12, 1)])


@pytest.mark.parametrize("late_level", [0, 1])
def test_aperture_takes_the_worse_level(late_level):
    points = []
    for level in (0, 1):
        knee = 12e-12 if level == late_level else 4e-12
        for offset in np.arange(30e-12, -10e-12, -2e-12):
            points.append((offset, 30e-12 if offset >= knee else None, level))
    limit, nominal = word_check.aperture(points)
    assert limit == pytest.approx(12e-12)


def sampler_table(kind, offsets, delay=30e-12):
    # prepared cycle, then a tested cycle, for every offset
    time = np.arange(0, 300e-12 + 500e-12 * (len(offsets) + 1), STEP)
    data, output = [], []
    level = 0
    clocks = []
    for index, offset in enumerate(offsets):
        clock = 550e-12 + 500e-12 * index
        clocks.append(clock)
        level = 1 - level
        if kind == "setup":
            data.append((clock - offset, level))
        else:
            data += [(clock - 100e-12, level), (clock + offset, 1 - level)]
        output.append((clock + delay, level))
        if kind == "hold":
            level = 1 - level
            output.append((clock + 250e-12 + delay, level))
    clock_changes = []
    for index in range(len(offsets) * 2 + 2):
        when = 300e-12 + 250e-12 * index
        clock_changes += [(when, 1), (when + 125e-12, 0)]
    return {
        "time": time,
        "clock": waveform(time, clock_changes, 0),
        "d": waveform(time, sorted(data), 0),
        "q": waveform(time, sorted(output), 0),
    }


def test_setup_offsets_are_data_before_clock():
    points = word_check.sampler_points(sampler_table("setup", [40e-12, 20e-12, -5e-12]), VDD, 200e-12, "setup")
    assert [round(point[0] * 1e12, 1) for point in points] == [40.0, 20.0, -5.0]
    assert all(point[1] == pytest.approx(30e-12, abs=0.2e-12) for point in points)
    assert [point[2] for point in points] == [1, 0, 1]


def test_hold_offsets_are_data_after_clock():
    points = word_check.sampler_points(sampler_table("hold", [30e-12, 10e-12]), VDD, 200e-12, "hold")
    assert [round(point[0] * 1e12, 1) for point in points] == [30.0, 10.0]


def test_missed_decision_is_a_failure():
    table = sampler_table("setup", [40e-12, 20e-12])
    table["q"] = waveform(table["time"], [(580e-12, 1)], 0)
    points = word_check.sampler_points(table, VDD, 200e-12, "setup")
    assert points[0][1] == pytest.approx(30e-12, abs=0.2e-12)
    assert points[1][1] is None


# deserializer words

def word_table(words, setup_by_word, missing=None, flip=None):
    # every word changes at its load time and word_clock rises setup later
    time = np.arange(0, 1e-9 * (len(words) + 1.5), STEP)
    columns = {"time": time}
    loads = [500e-12 + 1e-9 * index for index in range(len(words))]
    names = ["word%d" % bit for bit in range(8)] + ["word_first"]
    for position, name in enumerate(names):
        changes = []
        for index, word in enumerate(words):
            value = word[position]
            if flip == (index, position):
                value = 1 - value
            changes.append((loads[index], value))
        columns[name] = waveform(time, changes, 0)
    clock = []
    for index, load in enumerate(loads):
        if index == missing:
            continue
        clock += [(load + setup_by_word[index], 1), (load + setup_by_word[index] + 400e-12, 0)]
    columns["word_clock"] = waveform(time, clock, 0)
    return columns


BITS = "0000011000010100011110010001011001100111"[:32]


def test_words_whole_and_in_order():
    words = word_check.expected_words(BITS)
    figures, captured = word_check.word_figures(word_table(words, [40e-12] * 4), VDD, 100e-12, BITS)
    assert figures["words_ok"] == 4 and figures["bit_errors"] == 0 and figures["words_expected"] == 4
    assert [word[8] for word in captured] == [1, 0, 1, 0]
    assert figures["word_setup_ps"] == pytest.approx(40, abs=0.2)
    assert figures["word_hold_ps"] == pytest.approx(960, abs=0.2)


@pytest.mark.parametrize("setups", [[40e-12, 25e-12, 40e-12, 60e-12], [60e-12, 40e-12, 25e-12, 40e-12]])
def test_word_setup_and_hold_take_the_worst_word(setups):
    words = word_check.expected_words(BITS)
    figures, _ = word_check.word_figures(word_table(words, setups), VDD, 100e-12, BITS)
    assert figures["word_setup_ps"] == pytest.approx(25, abs=0.2)
    assert figures["word_hold_ps"] == pytest.approx(1000 - 1e12 * max(setups[:-1]), abs=0.2)


def test_a_wrong_bit_and_a_late_word_first_count():
    words = word_check.expected_words(BITS)
    figures, _ = word_check.word_figures(word_table(words, [40e-12] * 4, flip=(1, 7)), VDD, 100e-12, BITS)
    assert figures["bit_errors"] == 1 and figures["words_ok"] == 3
    figures, _ = word_check.word_figures(word_table(words, [40e-12] * 4, flip=(2, 8)), VDD, 100e-12, BITS)
    assert figures["bit_errors"] == 0 and figures["words_ok"] == 3


def test_swapped_bit_order_is_caught():
    words = word_check.expected_words(BITS)
    swapped = [word[:8][::-1] + word[8:] for word in words]
    figures, _ = word_check.word_figures(word_table(swapped, [40e-12] * 4), VDD, 100e-12, BITS)
    assert figures["words_ok"] < 4 and figures["bit_errors"] > 0


def test_a_missing_word_clock_loses_a_word():
    words = word_check.expected_words(BITS)
    figures, _ = word_check.word_figures(word_table(words, [40e-12] * 4, missing=1), VDD, 100e-12, BITS)
    assert figures["words_seen"] == 3
    assert figures["words_ok"] < 4 and figures["bit_errors"] >= 8


def test_bits_must_make_whole_words(tmp_path):
    with pytest.raises(word_check.MeasureError, match="whole words"):
        word_check.expected_words("0101")
    path = tmp_path / "words.txt"
    words = word_check.expected_words(BITS)
    write_table(path, {("v(%s)" % name if name != "time" else name): values for name, values in word_table(words, [40e-12] * 4).items()})
    assert word_check.main(["words", str(path), "--vdd", "0.7", "--start", "1e-10", "--bits", BITS]) == 0
    assert word_check.main(["words", str(path), "--vdd", "0.7", "--bits", "01x1"]) == 1


# sampler q against the capture clock

def capture_case(q_delay, capture_delay, fall_capture=False):
    # strobe rises every 250 ps from 100 ps, q toggles q_delay after each rise, the capture clock follows
    time = np.arange(0, 1200e-12, STEP)
    rises = [100e-12 + 250e-12 * index for index in range(4)]
    strobe = waveform(time, sorted([(when, 1) for when in rises] + [(when + 125e-12, 0) for when in rises]), 0)
    q = waveform(time, [(when + q_delay, index % 2 == 0) for index, when in enumerate(rises)], 0)
    level = 1 if fall_capture else 0
    changes = []
    for when in rises:
        changes += [(when + capture_delay, 1 - level), (when + capture_delay + 60e-12, level)]
    clock = waveform(time, changes, level)
    return time, q, strobe, clock


def test_capture_margin_known_answer():
    time, q, strobe, clock = capture_case(20e-12, 35e-12)
    found = word_check.capture_margins(time, q, word_check.crossings(time, strobe, VDD / 2, 1),
                                       word_check.crossings(time, clock, VDD / 2, 1), VDD)
    assert len(found) == 4
    assert min(margin for _, _, _, margin in found) == pytest.approx(15e-12, abs=0.2e-12)


def test_capture_margin_is_negative_when_q_is_late():
    time, q, strobe, clock = capture_case(40e-12, 30e-12)
    found = word_check.capture_margins(time, q, word_check.crossings(time, strobe, VDD / 2, 1),
                                       word_check.crossings(time, clock, VDD / 2, 1), VDD)
    assert min(margin for _, _, _, margin in found) == pytest.approx(-10e-12, abs=0.2e-12)


def test_capture_margin_takes_the_rising_clock_edge():
    # A clock of the opposite sense rises 60 ps later, so a swapped edge reads 60 ps more
    time, q, strobe, clock = capture_case(20e-12, 35e-12, fall_capture=True)
    found = word_check.capture_margins(time, q, word_check.crossings(time, strobe, VDD / 2, 1),
                                       word_check.crossings(time, clock, VDD / 2, 1), VDD)
    assert min(margin for _, _, _, margin in found) == pytest.approx(75e-12, abs=0.2e-12)


def test_capture_margin_takes_the_worst_cycle_in_either_order():
    time = np.arange(0, 700e-12, STEP)
    strobe = waveform(time, [(100e-12, 1), (225e-12, 0), (350e-12, 1), (475e-12, 0)], 0)
    sampling = word_check.crossings(time, strobe, VDD / 2, 1)
    for first, second in ((10e-12, 25e-12), (25e-12, 10e-12)):
        q = waveform(time, [(100e-12 + first, 1), (350e-12 + second, 0)], 0)
        captures = np.array([140e-12, 390e-12])
        found = word_check.capture_margins(time, q, sampling, captures, VDD)
        assert min(margin for _, _, _, margin in found) == pytest.approx(15e-12, abs=0.2e-12)


def test_capture_margin_fails_without_a_capture_edge():
    time, q, strobe, _ = capture_case(20e-12, 35e-12)
    with pytest.raises(word_check.MeasureError, match="no capture edge"):
        word_check.capture_margins(time, q, word_check.crossings(time, strobe, VDD / 2, 1), np.array([]), VDD)


def test_capture_cli_fails_on_a_garbled_table(tmp_path, capsys):
    path = tmp_path / "capture.txt"
    path.write_text("time strobe strobe_b q_rise q_fall sample_rise load\n0 0 0 0 0 0 0\n1e-12 0 x 0 0 0 0\n")
    assert word_check.main(["capture", str(path), "--vdd", "0.7"]) == 1
    assert "not numbers" in capsys.readouterr().err


def test_capture_cli_fails_without_the_load_column(tmp_path, capsys):
    path = tmp_path / "capture.txt"
    path.write_text("time strobe strobe_b q_rise q_fall sample_rise\n0 0 0 0 0 0\n1e-12 0 0 0 0 0\n")
    assert word_check.main(["capture", str(path), "--vdd", "0.7"]) == 1
    assert "no column for load" in capsys.readouterr().err


def test_capture_cli_prints_both_samplers(tmp_path, capsys):
    time, q, strobe, clock = capture_case(20e-12, 35e-12)
    strobe_b = VDD - strobe
    # The fall sampler's q toggles 18 ps after strobe_b rises and load rises 30 ps after it
    falls = [225e-12 + 250e-12 * index for index in range(4)]
    q_fall = waveform(time, [(when + 18e-12, index % 2 == 0) for index, when in enumerate(falls)], 0)
    load = waveform(time, sum([[(when + 30e-12, 1), (when + 90e-12, 0)] for when in falls], []), 0)
    write_table(tmp_path / "capture.txt", {"time": time, "strobe": strobe, "strobe_b": strobe_b, "q_rise": q,
                                           "q_fall": q_fall, "sample_rise": clock, "load": load})
    assert word_check.main(["capture", str(tmp_path / "capture.txt"), "--vdd", str(VDD)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["capture_margin_rise_ps"]) == pytest.approx(15, abs=0.2)
    assert float(printed["capture_margin_fall_ps"]) == pytest.approx(12, abs=0.2)
