"""Lane measurement tests"""

import numpy as np
import pytest

from model import lane_measure as lm

UI = 125e-12


def nrz(bits, ui=UI, edge=30e-12, amplitude=0.1, dt=1e-12, start=200e-12, jitter=None):
    """Differential NRZ about zero with linear edges; jitter shifts edge k by jitter[k]."""
    stop = start + len(bits) * ui + 200e-12
    time = np.arange(0.0, stop, dt)
    value = np.full_like(time, -amplitude if bits[0] == 0 else amplitude)
    level = value[0]
    for index, bit in enumerate(bits):
        target = amplitude if bit else -amplitude
        if target == level:
            continue
        centre = start + index * ui + (jitter[index] if jitter is not None else 0.0)
        ramp = np.clip((time - (centre - edge / 2)) / edge, 0.0, 1.0)
        value = np.where(time >= centre - edge / 2, level + (target - level) * ramp, value)
        level = target
    return time, value


def write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")


# Waveform table

def test_table_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_table(path, {"time": [0, 1e-12, 2e-12], "v(a)": [0.0, 0.5, 0.7]})
    table = lm.read_table(path)
    assert table["v(a)"][1] == pytest.approx(0.5)


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(lm.MeasureError, match="cannot read"):
        lm.read_table(tmp_path / "absent.txt")


def test_table_garbled_value_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-12 nan?\n2e-12 0.1\n")
    with pytest.raises(lm.MeasureError, match="unparsed"):
        lm.read_table(path)


def test_table_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(a)\n0 0\n1e-12\n2e-12 0.1\n")
    with pytest.raises(lm.MeasureError, match="fields"):
        lm.read_table(path)


def test_table_without_time_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("v(a) v(b)\n0 0\n1 1\n2 2\n")
    with pytest.raises(lm.MeasureError, match="time"):
        lm.read_table(path)


def test_missing_column_fails():
    with pytest.raises(lm.MeasureError, match="word_clock"):
        lm.column({"time": np.zeros(3)}, "word_clock")


# Crossings

def test_crossings_of_a_sine_and_their_direction():
    time = np.linspace(0, 1e-9, 10001)
    value = np.cos(2 * np.pi * 2e9 * time)
    rising = lm.crossings(time, value, 0.0, +1)
    falling = lm.crossings(time, value, 0.0, -1)
    assert rising == pytest.approx([3.75e-10, 8.75e-10], abs=1e-13)
    assert falling == pytest.approx([1.25e-10, 6.25e-10], abs=1e-13)


# Bits sent

def test_bits_file_reads(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n0\n1\n1\n")
    assert lm.read_bits(path) == [1, 0, 1, 1]


def test_bits_file_garbled_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1\n2\n")
    with pytest.raises(lm.MeasureError, match="other than"):
        lm.read_bits(path)


def test_bits_file_empty_fails(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("")
    with pytest.raises(lm.MeasureError, match="no bits"):
        lm.read_bits(path)


# Word capture and the bit check

def word_table(words, vdd=0.7, period=1e-9, first=(0,)):
    """Words change at k*period and word_clock rises 400 ps later."""
    dt = 5e-12
    time = np.arange(0.0, (len(words) + 1) * period, dt)
    table = {"time": time}
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            level[time >= index * period] = vdd * word[bit]
        table[f"word{bit}"] = level
    marker = np.zeros_like(time)
    for index in range(len(words)):
        marker[time >= index * period] = vdd if index in first else 0.0
    table["word_first"] = marker
    clock = np.zeros_like(time)
    for index in range(len(words)):
        rise = (index + 0.4) * period
        clock[(time >= rise) & (time < rise + period / 2)] = vdd
    table["word_clock"] = clock
    return table


def split(bits):
    return [bits[index:index + 8] for index in range(0, len(bits), 8)]


def test_clean_words_have_no_error():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    words = lm.capture_words(word_table(split(sent)), 0.7)
    assert lm.check_bits(words, sent) == (0, 16, 0)


def test_one_flipped_bit_is_one_error():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    received = list(sent)
    received[13] ^= 1
    words = lm.capture_words(word_table(split(received)), 0.7)
    assert lm.check_bits(words, sent)[0] == 1


def test_lost_word_counts_its_bits():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    words = lm.capture_words(word_table(split(sent)[:1]), 0.7)
    errors, bits, missing = lm.check_bits(words, sent)
    assert missing == 1
    assert errors >= 4


def test_word_first_on_the_wrong_word_misaligns():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 1, 1, 1, 1, 0, 0, 0, 0]
    words = lm.capture_words(word_table(split(sent), first=(1,)), 0.7)
    assert lm.check_bits(words, sent)[0] > 4


def test_power_up_word_before_the_read_is_left_out():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    # a stray word with word_first set, then the read's two words
    table = word_table([[1, 1, 0, 0, 0, 0, 0, 0]] + split(sent), first=(0, 1))
    words = lm.capture_words(table, 0.7, start=0.9e-9)
    assert lm.check_bits(words, sent) == (0, 16, 0)
    words = lm.capture_words(table, 0.7)
    assert lm.check_bits(words, sent)[0] > 0


def test_no_word_first_fails():
    sent = [1, 0, 0, 1, 1, 1, 0, 1]
    words = lm.capture_words(word_table(split(sent), first=()), 0.7)
    with pytest.raises(lm.MeasureError, match="word_first"):
        lm.check_bits(words, sent)


def test_unsettled_bit_is_an_error():
    sent = [1, 0, 0, 1, 1, 1, 0, 1]
    table = word_table(split(sent))
    table["word3"] = np.full_like(table["time"], 0.35)
    words = lm.capture_words(table, 0.7)
    assert lm.check_bits(words, sent)[0] == 1


# Word timing

def test_word_timing_of_known_offsets():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1]
    table = word_table(split(sent))
    setup, hold = lm.word_timing(table, 0.7, start=0.1e-9)
    # words change at k ns and word_clock rises 400 ps later
    assert setup == pytest.approx(400e-12, abs=6e-12)
    assert hold == pytest.approx(600e-12, abs=6e-12)


def test_word_timing_sees_a_late_bit_on_either_side():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0, 0, 1, 1, 0, 1, 0, 0, 1]
    for shift, setup_expected, hold_expected in ((300e-12, 100e-12, 600e-12), (-300e-12, 400e-12, 300e-12)):
        table = word_table(split(sent))
        time = table["time"]
        # move word2's edges by shift, within its own word period
        table["word2"] = np.interp(time - shift, time, table["word2"])
        setup, hold = lm.word_timing(table, 0.7, start=0.1e-9)
        assert setup == pytest.approx(setup_expected, abs=6e-12)
        assert hold == pytest.approx(hold_expected, abs=6e-12)


def test_word_timing_without_word_clock_fails():
    table = word_table(split([1, 0, 0, 1, 1, 1, 0, 1]))
    table["word_clock"] = np.zeros_like(table["time"])
    with pytest.raises(lm.MeasureError, match="word_clock"):
        lm.word_timing(table, 0.7)


# Eye

BITS = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0] * 4


def test_eye_width_is_ui_less_crossing_spread():
    jitter = np.where(np.arange(len(BITS)) % 2 == 0, 10e-12, -10e-12)
    time, value = nrz(BITS, jitter=jitter)
    width, height, _ = lm.eye(time, value, UI, 300e-12, 200e-12 + len(BITS) * UI)
    assert width == pytest.approx(UI - 20e-12, abs=1.5e-12)
    assert height == pytest.approx(0.2, rel=0.02)


def test_eye_height_follows_amplitude():
    time, value = nrz(BITS, amplitude=0.05)
    _, height, _ = lm.eye(time, value, UI, 300e-12, 200e-12 + len(BITS) * UI)
    assert height == pytest.approx(0.1, rel=0.02)


def test_eye_labelled_by_bits_catches_a_swapped_sign():
    time, value = nrz(BITS)
    stop = 200e-12 + len(BITS) * UI
    _, upright, _ = lm.eye(time, value, UI, 300e-12, stop, bits=BITS, first_bit_time=200e-12)
    assert upright == pytest.approx(0.2, rel=0.02)
    # An inverted receiver must not pass as an open eye: correlation finds the
    # inverted labelling only if it beats the upright one, which it cannot here.
    _, inverted, _ = lm.eye(time, -value, UI, 300e-12, stop, bits=BITS, first_bit_time=200e-12)
    assert inverted < 0


def test_eye_labelled_by_bits_finds_channel_delay():
    time, value = nrz(BITS, start=200e-12 + 3 * UI + 40e-12)
    _, height, _ = lm.eye(time, value, UI, 300e-12 + 3 * UI, 200e-12 + len(BITS) * UI,
                          bits=BITS, first_bit_time=200e-12)
    assert height == pytest.approx(0.2, rel=0.02)


def test_eye_without_crossings_fails():
    time = np.linspace(0, 2e-9, 2001)
    with pytest.raises(lm.MeasureError, match="crossings"):
        lm.eye(time, np.full_like(time, 0.1), UI, 0, 2e-9)


# Strobe position

def strobe_wave(time, first, period=250e-12, vdd=0.7):
    return np.where(np.mod(time - first, period) < period / 2, vdd, 0.0) * (time >= first)


def test_strobe_position_from_known_offsets():
    time, data = nrz(BITS, edge=2e-12, start=200e-12)
    # Strobe edges 40 ps after every bit start: 40 ps after the last
    # crossing and 85 ps before the next one.
    strobe = strobe_wave(time, 200e-12 + 40e-12)
    lead, lag = lm.strobe_position(time, strobe, data, 0.7, 300e-12, 200e-12 + len(BITS) * UI)
    assert lead == pytest.approx(40e-12, abs=1.5e-12)
    assert lag == pytest.approx(85e-12, abs=1.5e-12)


def test_strobe_position_late_strobe_swaps_the_sides():
    time, data = nrz(BITS, edge=2e-12, start=200e-12)
    strobe = strobe_wave(time, 200e-12 + 85e-12)
    lead, lag = lm.strobe_position(time, strobe, data, 0.7, 300e-12, 200e-12 + len(BITS) * UI)
    assert lead == pytest.approx(85e-12, abs=1.5e-12)
    assert lag == pytest.approx(40e-12, abs=1.5e-12)


def test_strobe_position_takes_the_worst_edge_on_either_side():
    stop = 200e-12 + len(BITS) * UI
    for shift, worse in ((12e-12, "lead"), (-12e-12, "lag")):
        jitter = np.zeros(len(BITS))
        jitter[4] = shift
        time, data = nrz(BITS, edge=2e-12, start=200e-12, jitter=jitter)
        strobe = strobe_wave(time, 200e-12 + 62.5e-12)
        lead, lag = lm.strobe_position(time, strobe, data, 0.7, 300e-12, stop)
        small, large = (lead, lag) if worse == "lead" else (lag, lead)
        assert small == pytest.approx(50.5e-12, abs=1.5e-12)
        assert large == pytest.approx(62.5e-12, abs=1.5e-12)


def test_strobe_position_without_strobe_fails():
    time, data = nrz(BITS)
    with pytest.raises(lm.MeasureError, match="strobe edge"):
        lm.strobe_position(time, np.zeros_like(time), data, 0.7, 300e-12, 4e-9)


# Energy

def test_energy_of_constant_currents_and_share():
    time = np.linspace(0, 10e-9, 1001)
    dq = np.full_like(time, -1e-3)
    dqs = np.full_like(time, -8e-3)
    energy = lm.energy_per_bit(time, [dq, dqs], [1.0, 1.0 / 8.0], 0.7, 1e-9, 9e-9, 64)
    # 1 mA plus one eighth of 8 mA for 8 ns at 0.7 V over 64 bits
    assert energy == pytest.approx(2e-3 * 8e-9 * 0.7 / 64, rel=1e-6)


def test_energy_of_an_absorbing_supply_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lm.MeasureError, match="sign"):
        lm.energy_per_bit(time, [np.full_like(time, 1e-3)], [1.0], 0.7, 1e-9, 9e-9, 64)


def test_energy_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lm.MeasureError, match="outside"):
        lm.energy_per_bit(time, [np.full_like(time, -1e-3)], [1.0], 0.7, 1e-9, 11e-9, 64)


def test_dissipation_in_a_resistor():
    time = np.linspace(0, 10e-9, 1001)
    voltage = np.where(np.mod(time, 2e-9) < 1e-9, 0.25, 0.0)
    current = voltage / 40.0
    energy = lm.dissipated_per_bit(time, voltage, current, 0.0, 8e-9, 64)
    assert energy == pytest.approx(0.25 ** 2 / 40.0 * 4e-9 / 64, rel=0.01)
