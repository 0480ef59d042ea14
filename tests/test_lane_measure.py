"""Lane measurement tests"""

import numpy as np
import pytest

from measure import lane_measure as lm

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
    assert lm.check_bits(words, sent) == (0, 16, 0, 0)


def test_one_flipped_bit_is_one_error():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    received = list(sent)
    received[13] ^= 1
    words = lm.capture_words(word_table(split(received)), 0.7)
    assert lm.check_bits(words, sent)[0] == 1


def test_lost_word_counts_its_bits():
    sent = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0, 0]
    words = lm.capture_words(word_table(split(sent)[:1]), 0.7)
    errors, bits, missing, extra = lm.check_bits(words, sent)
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
    assert lm.check_bits(words, sent) == (0, 16, 0, 0)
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


# Eye labelled by the bits sent

VDD = 0.7
HISTORY = 8
TRAILING = 1
FIRST_BIT = 200e-12
SAMPLER_DELAY = 300e-12
RECEIVER_DELAY = 50e-12
BITS_LONG = [1, 0, 1, 1, 0, 0, 1, 0, 1, 1, 1, 0, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0, 0, 0,
             1, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1]


def labelled_eye(bits, jitter=0.0, amplitude=0.1, delay=300e-12):
    """NRZ of bits sent from 200 ps, edge k moved by +jitter for even k and -jitter for odd k."""
    shifts = np.array([jitter if k % 2 == 0 else -jitter for k in range(len(bits))])
    return nrz(bits, amplitude=amplitude, start=200e-12 + delay, jitter=shifts)


def test_labelled_eye_width_is_ui_less_edge_spread():
    print("eye of known edge spread")
    bits = [0] + BITS_LONG
    time, value = labelled_eye(bits, jitter=10e-12)
    eye = lm.Eye(time, value, bits, 200e-12, UI, 1, len(bits) - 1)
    width, centre, height = lm.eye_figures([eye])
    assert eye.delay == pytest.approx(300e-12, abs=1e-12)
    assert width == pytest.approx(UI - 20e-12, abs=1e-12)
    assert centre == pytest.approx(UI / 2, abs=1e-12)
    assert height == pytest.approx(0.2, rel=0.01)


def test_labelled_eye_finds_a_delay_of_whole_ui():
    bits = [0] + BITS_LONG
    time, value = labelled_eye(bits, delay=7 * UI + 33e-12)
    eye = lm.Eye(time, value, bits, 200e-12, UI, 1, len(bits) - 1)
    assert eye.delay == pytest.approx(7 * UI + 33e-12, abs=1e-12)


def test_runt_bit_that_never_crosses_fails():
    print("runt bit")
    bits = [0] + BITS_LONG
    runt = next(k for k in range(2, len(bits) - 1) if bits[k - 1:k + 2] == [0, 1, 0])
    time, value = labelled_eye(bits)
    centre = 500e-12 + (runt + 0.5) * UI
    value = np.where(np.abs(time - centre) < UI, np.minimum(value, -0.02), value)
    with pytest.raises(lm.MeasureError, match=f"transition into bit {runt} never crosses"):
        lm.Eye(time, value, bits, 200e-12, UI, 1, len(bits) - 1)


def test_inverted_signal_fails():
    bits = [0] + BITS_LONG
    time, value = labelled_eye(bits)
    with pytest.raises(lm.MeasureError, match="bit"):
        lm.Eye(time, -value, bits, 200e-12, UI, 1, len(bits) - 1)


# Whole measurement on synthetic reads

def ramp_wave(time, rises, falls, high, edge=10e-12):
    """A level that rises at each of rises and falls at each of falls, linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value += np.clip((time - rise) / edge + 0.5, 0.0, 1.0)
    for fall in falls:
        value -= np.clip((time - fall) / edge + 0.5, 0.0, 1.0)
    return high * value


def synthetic_read(driven, jitter=10e-12, strobe_b_late=3e-12, dq_ma=1.0, dqs_ma=8.0,
                   termination_v=0.25, flip=None, receiver_jitter=5e-12, rise_late=0.0, first_late=None,
                   shifts=None, q_delay=None):
    """Waveform table of one read with known figures.

    Sampler-input edge k moves by +jitter for even k and -jitter for odd k,
    a rising one by rise_late more, and edge k by shifts[k] more. The
    first strobe fall and strobe_b rise come first_late after the bit
    centre in place of strobe_b_late.
    """
    count = len(driven) - HISTORY - TRAILING
    compared = driven[HISTORY:HISTORY + count]
    stop = FIRST_BIT + len(driven) * UI + 2e-9
    time = np.arange(0.0, stop, 1e-12)
    moved = [jitter if k % 2 == 0 else -jitter for k in range(len(driven))]
    for k in range(1, len(driven)):
        if driven[k] == 1 and driven[k - 1] == 0:
            moved[k] += rise_late
        moved[k] += (shifts or {}).get(k, 0.0)
    own_time, sampler = nrz(driven, amplitude=0.35, edge=20e-12, start=FIRST_BIT + SAMPLER_DELAY, jitter=moved)
    sampler = np.interp(time, own_time, sampler)
    own_time, receiver = nrz(driven, amplitude=0.1, edge=20e-12, start=FIRST_BIT + RECEIVER_DELAY,
                             jitter=[receiver_jitter if k % 2 == 0 else -receiver_jitter
                                     for k in range(len(driven))])
    receiver = np.interp(time, own_time, receiver)
    table = {"time": time}

    # Sampling edges at the bit centres at the sampler input
    centres = [FIRST_BIT + SAMPLER_DELAY + (k + 0.5) * UI for k in range(HISTORY, HISTORY + count)]
    even = centres[0::2]
    odd = [centre + strobe_b_late for centre in centres[1::2]]
    if first_late is not None:
        odd[0] = centres[1] + first_late
    table["strobe"] = ramp_wave(time, even, odd, VDD)
    table["strobe_b"] = ramp_wave(time, odd, [centre + UI - strobe_b_late for centre in odd], VDD)

    # Words after the burst, word_first on the first word of each 16 bits
    received = list(compared)
    if flip is not None:
        received[flip] ^= 1
    words = [received[index:index + 8] for index in range(0, count, 8)]
    first_compared = FIRST_BIT + HISTORY * UI
    clock_rises = [first_compared + (index + 1) * 8 * UI + 500e-12 for index in range(len(words))]
    for bit in range(8):
        level = np.zeros_like(time)
        for index, word in enumerate(words):
            level[time >= clock_rises[index] - 100e-12] = VDD * word[bit]
        table[f"word{bit}"] = level
    marker = np.zeros_like(time)
    for index in range(len(words)):
        marker[time >= clock_rises[index] - 100e-12] = VDD if index % 2 == 0 else 0.0
    table["word_first"] = marker
    table["word_clock"] = ramp_wave(time, clock_rises, [rise + 300e-12 for rise in clock_rises], VDD)

    # Sampler outputs and the deserializer's capture clocks
    # q follows each sampling edge after q_delay. sample_rise rises 35 ps after each strobe rise and
    # load 30 ps after the strobe_b rise of every word's last bit.
    q_delay = q_delay or {}
    for side, edges, bits in (("rise", even, compared[0::2]), ("fall", odd, compared[1::2])):
        delay = q_delay.get(side, 20e-12 if side == "rise" else 18e-12)
        rises = [edge + delay for index, edge in enumerate(edges)
                 if bits[index] and (index == 0 or not bits[index - 1])]
        falls = [edge + delay for index, edge in enumerate(edges)
                 if index and bits[index - 1] and not bits[index]]
        table[f"q_{side}"] = ramp_wave(time, rises, falls, VDD)
    table["sample_rise"] = ramp_wave(time, [edge + 35e-12 for edge in even], [edge + 95e-12 for edge in even], VDD)
    loads = odd[3::4]
    table["load"] = ramp_wave(time, [edge + 30e-12 for edge in loads], [edge + 90e-12 for edge in loads], VDD)

    table["sampler_d"] = VDD / 2 + sampler / 2
    table["sampler_d_b"] = VDD / 2 - sampler / 2
    table["receiver_in"] = 0.125 + receiver
    table["receiver_vref"] = np.full_like(time, 0.125)
    table["i_vdd_dq"] = np.full_like(time, -dq_ma * 1e-3)
    table["i_vdd_dqs"] = np.full_like(time, -dqs_ma * 1e-3)
    table["termination_v"] = np.full_like(time, termination_v)
    table["termination_i"] = np.full_like(time, termination_v / 40.0)
    return table


def start_of(index):
    return "idle" if index % 2 else "seamless"


def stream(reads, count=32):
    """Bits of each read, the odd ones from an idle DQ with their history bits at 0."""
    bits = BITS_LONG * 4
    reads = [bits[index * count:index * count + HISTORY + count + TRAILING] for index in range(reads)]
    return [[0] * HISTORY + driven[HISTORY:] if start_of(index) == "idle" else driven
            for index, driven in enumerate(reads)]


def with_power_down(table, start, count, lead=150e-12, idle_ua=(20.0, 80.0)):
    """Add the power-down columns: the strobe pair at the pads, power_down, and for a read from idle
    supply currents of idle_ua (DQ, DQS) before power_down falls lead ahead of the first strobe rise."""
    table = dict(table)
    time = table["time"]
    first = FIRST_BIT + RECEIVER_DELAY + HISTORY * UI
    last = first + count * UI
    dqs = np.zeros_like(time)
    dqs[(time >= first - 2 * UI) & (time < last + UI)] = -0.2
    for k in range(0, count, 2):
        dqs[(time >= first + k * UI) & (time < first + (k + 1) * UI)] = 0.2
    table["dqs_in"] = dqs
    table["strobe_received"] = np.zeros_like(time)
    table["dq_received"] = np.zeros_like(time)
    if start == "idle":
        fall = first - lead
        table["power_down"] = VDD + ramp_wave(time, [last + UI + 300e-12], [fall], VDD)
        asleep = time < fall - 20e-12
        table["i_vdd_dq"] = np.where(asleep, -idle_ua[0] * 1e-6, table["i_vdd_dq"])
        table["i_vdd_dqs"] = np.where(asleep, -idle_ua[1] * 1e-6, table["i_vdd_dqs"])
    else:
        table["power_down"] = np.zeros_like(time)
    return table


def write_read(tmp_path, index, table, driven, start=None):
    if "power_down" not in table:
        table = with_power_down(table, start or start_of(index), len(driven) - HISTORY - TRAILING)
    table_path = tmp_path / f"read{index}.txt"
    names = list(table)
    np.savetxt(table_path, np.column_stack([table[name] for name in names]),
               header=" ".join(names), comments="", fmt="%.9e")
    bits_path = tmp_path / f"bits{index}.txt"
    bits_path.write_text("\n".join(str(bit) for bit in driven) + "\n")
    return f"{table_path}:{bits_path}:{start or start_of(index)}"


APERTURE = ["--sampler-setup-rise-ps", "5", "--sampler-hold-rise-ps", "12",
            "--sampler-setup-fall-ps", "7", "--sampler-hold-fall-ps", "9"]


def run_main(capsys, pairs, extra=(), aperture=APERTURE):
    arguments = [*pairs, "--vdd", str(VDD), "--first-bit", str(FIRST_BIT),
                 "--history", str(HISTORY), "--trailing", str(TRAILING), *aperture, *extra]
    status = lm.main(arguments)
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures, captured.err


def test_main_gives_known_figures(tmp_path, capsys):
    print("two clean reads of known figures")
    reads = stream(2)
    pairs = [write_read(tmp_path, index, synthetic_read(driven), driven) for index, driven in enumerate(reads)]
    status, figures, err = run_main(capsys, pairs, ["--model-width-ui", "1.012", "--model-height-mv", "180",
                                                    "--model-setup-ps", "40", "--model-hold-ps", "30"])
    assert status == 0, err
    assert figures["errors"] == 0
    assert figures["bits"] == 64
    assert figures["eye_width_ui"] == pytest.approx((UI - 20e-12) / UI, abs=0.005)
    # rise sampler: edges 52.5 ps from both sides less 5 ps setup and 12 ps hold
    assert figures["setup_margin_rise_ps"] == pytest.approx(47.5, abs=0.5)
    assert figures["hold_margin_rise_ps"] == pytest.approx(40.5, abs=0.5)
    # fall sampler: 72.5 ps from both sides, strobe_b 3 ps late, less its own 7 ps setup and 9 ps hold
    assert figures["setup_margin_fall_ps"] == pytest.approx(68.5, abs=0.5)
    assert figures["hold_margin_fall_ps"] == pytest.approx(60.5, abs=0.5)
    for start in ("seamless", "idle"):
        assert figures[f"setup_margin_{start}_rise_ps"] == pytest.approx(47.5, abs=0.5)
        assert figures[f"hold_margin_{start}_fall_ps"] == pytest.approx(60.5, abs=0.5)
        assert figures[f"setup_margin_{start}_ps"] == pytest.approx(47.5, abs=0.5)
        assert figures[f"hold_margin_{start}_ps"] == pytest.approx(40.5, abs=0.5)
    assert figures["setup_margin_ps"] == pytest.approx(47.5, abs=0.5)
    assert figures["hold_margin_ps"] == pytest.approx(40.5, abs=0.5)
    assert figures["sampler_setup_fall_ps"] == pytest.approx(7.0)
    assert figures["sampler_hold_rise_ps"] == pytest.approx(12.0)
    assert figures["strobe_duty_error_ps"] == pytest.approx(3.0, abs=0.3)
    assert figures["strobe_duty_error_first_ps"] == pytest.approx(3.0, abs=0.3)
    assert figures["strobe_duty_error_steady_ps"] == pytest.approx(3.0, abs=0.3)
    # sampler edges 300 ps after the driver and +-10 ps, receiver edges 50 ps and +-5 ps
    assert figures["data_delay_spread_ps"] == pytest.approx(10.0, abs=0.3)
    assert 245.0 < figures["data_rise_delay_ps"] < 255.0
    assert 245.0 < figures["data_fall_delay_ps"] < 255.0
    assert figures["strobe_to_eye_centre_ps"] == pytest.approx(1.5, abs=0.3)
    # transistors 47.5 and 40.5 ps put the strobe 3.5 ps late, the model 5 ps late
    assert figures["sampling_point_ps"] == pytest.approx(3.5, abs=0.3)
    assert figures["centre_offset_ps"] == pytest.approx(1.5, abs=0.3)
    assert figures["receiver_eye_width_ui"] == pytest.approx(0.92, abs=0.005)
    assert figures["receiver_eye_height_mv"] == pytest.approx(200, rel=0.01)
    assert figures["width_error_pct"] == pytest.approx(10.0, abs=0.6)
    assert figures["height_error_pct"] == pytest.approx(10.0, abs=0.3)
    assert figures["sampler_transitions"] > 20
    assert figures["sampler_crossings"] == figures["sampler_transitions"]


def test_worst_sampler_is_taken_in_either_order(tmp_path, capsys):
    print("fall sampler worse than rise sampler")
    reads = stream(2)
    pairs = [write_read(tmp_path, index, synthetic_read(driven, jitter=-10e-12, strobe_b_late=0.0), driven)
             for index, driven in enumerate(reads)]
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    assert figures["setup_margin_rise_ps"] == pytest.approx(67.5, abs=0.5)
    assert figures["setup_margin_fall_ps"] == pytest.approx(45.5, abs=0.5)
    assert figures["hold_margin_rise_ps"] == pytest.approx(60.5, abs=0.5)
    assert figures["hold_margin_fall_ps"] == pytest.approx(43.5, abs=0.5)
    assert figures["setup_margin_ps"] == pytest.approx(45.5, abs=0.5)
    assert figures["hold_margin_ps"] == pytest.approx(43.5, abs=0.5)
    assert figures["strobe_duty_error_ps"] == pytest.approx(0.0, abs=0.3)
    assert "width_error_pct" not in figures
    assert figures["sampling_point_ps"] == pytest.approx(1.0, abs=0.3)


def two_reads(tmp_path, first_table=None, first_driven=None):
    """Two clean reads, one from each start, read 0 replaced where given."""
    reads = stream(2)
    pairs = []
    for index, driven in enumerate(reads):
        table = synthetic_read(driven)
        if index == 0 and first_table is not None:
            table = first_table
        if index == 0 and first_driven is not None:
            driven = first_driven
        pairs.append(write_read(tmp_path, index, table, driven))
    return pairs


def test_partial_model_figures_fail(tmp_path, capsys):
    status, figures, err = run_main(capsys, two_reads(tmp_path), ["--model-width-ui", "0.9"])
    assert status == 1
    assert "model comparison needs" in err


def test_error_in_the_first_read_only_is_counted(tmp_path, capsys):
    print("one error in read 0 of 3")
    reads = stream(3)
    pairs = []
    for index, driven in enumerate(reads):
        table = synthetic_read(driven, flip=5 if index == 0 else None)
        pairs.append(write_read(tmp_path, index, table, driven))
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    assert figures["errors"] == 1
    assert figures["bits"] == 96
    assert "read 0: 1 errors" in err


def test_energy_takes_all_of_dq_and_an_eighth_of_dqs(tmp_path, capsys):
    print("energy of unequal supply currents")
    reads = stream(2)
    pairs = [write_read(tmp_path, index, synthetic_read(driven, dq_ma=1.0, dqs_ma=8.0), driven)
             for index, driven in enumerate(reads)]
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    # (1 mA + 8 mA / 8) at 0.7 V for one UI a bit
    assert figures["energy_pj_bit"] == pytest.approx(2e-3 * VDD * UI * 1e12, rel=0.01)
    assert figures["dq_path_pj_bit"] == pytest.approx(1e-3 * VDD * UI * 1e12, rel=0.01)
    assert figures["strobe_path_pj_bit"] == pytest.approx(1e-3 * VDD * UI * 1e12, rel=0.01)
    pairs = [write_read(tmp_path, index, synthetic_read(driven, dq_ma=8.0, dqs_ma=1.0), driven)
             for index, driven in enumerate(reads)]
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    assert figures["energy_pj_bit"] == pytest.approx(8.125e-3 * VDD * UI * 1e12, rel=0.01)
    assert figures["dq_path_pj_bit"] == pytest.approx(8e-3 * VDD * UI * 1e12, rel=0.01)
    assert figures["strobe_path_pj_bit"] == pytest.approx(0.125e-3 * VDD * UI * 1e12, rel=0.01)


def test_power_down_gives_idle_power_and_energy_at_a_duty(tmp_path, capsys):
    print("reads from idle powered down at 20 uA of DQ and 80 uA of DQS")
    reads = stream(2)
    pairs = [write_read(tmp_path, index, synthetic_read(driven, dq_ma=1.0, dqs_ma=8.0), driven)
             for index, driven in enumerate(reads)]
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    # 0.7 V x (20 uA + 80 uA / 8), and 0.175 pJ a bit while reading
    assert figures["idle_power_uw"] == pytest.approx(21.0, rel=0.01)
    assert figures["power_down_lead_ps"] == pytest.approx(150.0, abs=1.5)
    assert figures["power_down_after_postamble_ps"] == pytest.approx(300.0, abs=6.0)
    assert figures["wake_strobe_edges"] == 0
    assert figures["energy_duty_100_pj_bit"] == pytest.approx(0.175, rel=0.01)
    assert figures["energy_duty_50_pj_bit"] == pytest.approx(0.175 + 21e-6 / 8e9 * 1e12, rel=0.01)
    assert figures["energy_duty_10_pj_bit"] == pytest.approx(0.175 + 21e-6 * 9 / 8e9 * 1e12, rel=0.01)


def test_power_down_high_in_a_seamless_read_fails(tmp_path, capsys):
    print("power_down left high in a seamless read")
    reads = stream(2)
    tables = [with_power_down(synthetic_read(driven), start_of(index), len(driven) - HISTORY - TRAILING)
              for index, driven in enumerate(reads)]
    tables[0]["power_down"] = np.full_like(tables[0]["time"], VDD)
    pairs = [write_read(tmp_path, index, table, driven) for index, (table, driven) in enumerate(zip(tables, reads))]
    status, _, err = run_main(capsys, pairs)
    assert status == 1
    assert "power_down is high in a seamless read" in err


def test_termination_energy_is_v_times_i(tmp_path, capsys):
    print("termination of known v and i")
    reads = stream(2)
    pairs = [write_read(tmp_path, index, synthetic_read(driven, termination_v=0.2), driven)
             for index, driven in enumerate(reads)]
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    assert figures["termination_pj_bit"] == pytest.approx(0.2 * 0.2 / 40.0 * UI * 1e12, rel=0.01)


def test_runt_bit_fails_the_run(tmp_path, capsys):
    print("runt bit at the sampler input")
    driven = stream(1)[0]
    table = synthetic_read(driven)
    runt = next(k for k in range(HISTORY + 1, len(driven) - 2) if driven[k - 1:k + 2] == [0, 1, 0])
    centre = FIRST_BIT + SAMPLER_DELAY + (runt + 0.5) * UI
    near = np.abs(table["time"] - centre) < UI
    table["sampler_d"] = np.where(near, np.minimum(table["sampler_d"], VDD / 2 - 0.02), table["sampler_d"])
    table["sampler_d_b"] = np.where(near, np.maximum(table["sampler_d_b"], VDD / 2 + 0.02), table["sampler_d_b"])
    status, figures, err = run_main(capsys, two_reads(tmp_path, table))
    assert status == 1
    assert "never crosses" in err
    assert "eye_width_ui" not in figures


def test_bits_file_longer_than_the_words(tmp_path, capsys):
    print("bits file with a word more than the read carried")
    driven = stream(1)[0]
    table = synthetic_read(driven)
    longer = driven[:-TRAILING] + [1, 0, 0, 1, 1, 0, 1, 0] + driven[-TRAILING:]
    status, figures, err = run_main(capsys, two_reads(tmp_path, table, longer))
    assert figures["errors"] == 8
    assert figures["bits"] == 72
    assert figures["words_missing"] == 1
    assert status == 1
    assert "crosses" in err


def test_missing_column_fails_the_run(tmp_path, capsys):
    print("table without strobe_b")
    driven = stream(1)[0]
    table = synthetic_read(driven)
    del table["strobe_b"]
    status, figures, err = run_main(capsys, two_reads(tmp_path, table))
    assert status == 1
    assert "no column strobe_b" in err


def test_missing_table_fails_the_run(tmp_path, capsys):
    driven = stream(1)[0]
    bits = tmp_path / "bits.txt"
    bits.write_text("\n".join(str(bit) for bit in driven))
    status, figures, err = run_main(capsys, [f"{tmp_path / 'absent.txt'}:{bits}:seamless", *two_reads(tmp_path)[1:]])
    assert status == 1
    assert "cannot read" in err
    assert "errors" not in figures


# Starts, apertures, duty and the data path

def test_rows_take_the_worse_start_in_either_order(tmp_path, capsys):
    for worse in ("idle", "seamless"):
        print(f"{worse} reads 5 ps narrower")
        pairs = []
        for index, driven in enumerate(stream(2)):
            jitter = 15e-12 if start_of(index) == worse else 10e-12
            pairs.append(write_read(tmp_path, index, synthetic_read(driven, jitter=jitter), driven))
        status, figures, err = run_main(capsys, pairs)
        assert status == 0, err
        better = "seamless" if worse == "idle" else "idle"
        assert figures[f"setup_margin_{worse}_rise_ps"] == pytest.approx(42.5, abs=0.5)
        assert figures[f"hold_margin_{worse}_rise_ps"] == pytest.approx(35.5, abs=0.5)
        assert figures[f"setup_margin_{better}_rise_ps"] == pytest.approx(47.5, abs=0.5)
        assert figures[f"hold_margin_{better}_ps"] == pytest.approx(40.5, abs=0.5)
        assert figures[f"setup_margin_{worse}_ps"] == pytest.approx(42.5, abs=0.5)
        assert figures["setup_margin_rise_ps"] == pytest.approx(42.5, abs=0.5)
        assert figures["setup_margin_ps"] == pytest.approx(42.5, abs=0.5)
        assert figures["hold_margin_ps"] == pytest.approx(35.5, abs=0.5)


def test_late_first_edge_after_idle_counts(tmp_path, capsys):
    print("first rising edge of the idle read 8 ps late")
    reads = stream(2)
    first = reads[1].index(1)
    assert first >= HISTORY
    side = "rise" if first % 2 == HISTORY % 2 else "fall"
    pairs = [write_read(tmp_path, 0, synthetic_read(reads[0]), reads[0]),
             write_read(tmp_path, 1, synthetic_read(reads[1], shifts={first: 8e-12}), reads[1])]
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    seamless = figures[f"setup_margin_seamless_{side}_ps"]
    assert seamless == pytest.approx(47.5 if side == "rise" else 68.5, abs=0.5)
    assert figures[f"setup_margin_idle_{side}_ps"] == pytest.approx(seamless - 8.0, abs=0.5)
    assert f"bit {first - HISTORY} of" in err


def test_each_sampler_takes_its_own_aperture(tmp_path, capsys):
    pairs = two_reads(tmp_path)
    swapped = ["--sampler-setup-rise-ps", "7", "--sampler-hold-rise-ps", "9",
               "--sampler-setup-fall-ps", "5", "--sampler-hold-fall-ps", "12"]
    status, figures, err = run_main(capsys, pairs, aperture=swapped)
    assert status == 0, err
    assert figures["setup_margin_rise_ps"] == pytest.approx(45.5, abs=0.5)
    assert figures["hold_margin_rise_ps"] == pytest.approx(43.5, abs=0.5)
    assert figures["setup_margin_fall_ps"] == pytest.approx(70.5, abs=0.5)
    assert figures["hold_margin_fall_ps"] == pytest.approx(57.5, abs=0.5)


def test_missing_fall_aperture_fails(tmp_path, capsys):
    with pytest.raises(SystemExit):
        run_main(capsys, two_reads(tmp_path), aperture=APERTURE[:6])


def test_duty_of_the_first_cycle_apart_in_either_order(tmp_path, capsys):
    for first, steady in ((-6e-12, 3e-12), (2e-12, -7e-12)):
        print(f"first cycle {first * 1e12:.0f} ps, later cycles {steady * 1e12:.0f} ps")
        pairs = [write_read(tmp_path, index, synthetic_read(driven, strobe_b_late=steady, first_late=first), driven)
                 for index, driven in enumerate(stream(2))]
        status, figures, err = run_main(capsys, pairs)
        assert status == 0, err
        assert figures["strobe_duty_error_first_ps"] == pytest.approx(first * 1e12, abs=0.3)
        assert figures["strobe_duty_error_steady_ps"] == pytest.approx(steady * 1e12, abs=0.3)
        assert figures["strobe_duty_error_ps"] == pytest.approx(max(abs(first), abs(steady)) * 1e12, abs=0.3)


def test_data_path_rise_fall_difference_keeps_its_sign(tmp_path, capsys):
    for late in (6e-12, -6e-12):
        print(f"rising data {late * 1e12:.0f} ps late at the sampler input")
        pairs = [write_read(tmp_path, index, synthetic_read(driven, jitter=0.0, receiver_jitter=0.0, rise_late=late),
                            driven)
                 for index, driven in enumerate(stream(2))]
        status, figures, err = run_main(capsys, pairs)
        assert status == 0, err
        assert figures["data_fall_delay_ps"] == pytest.approx(250.0, abs=0.3)
        assert figures["data_rise_delay_ps"] == pytest.approx(250.0 + late * 1e12, abs=0.3)
        assert figures["data_rise_fall_difference_ps"] == pytest.approx(late * 1e12, abs=0.3)
        assert figures["data_delay_spread_ps"] == pytest.approx(6.0, abs=0.3)


def test_reads_of_one_start_only_fail(tmp_path, capsys):
    reads = stream(2)
    pairs = [write_read(tmp_path, index, synthetic_read(reads[0]), reads[0], "seamless") for index in range(2)]
    status, figures, err = run_main(capsys, pairs)
    assert status == 1
    assert "no read starts idle" in err


def test_bad_or_missing_start_fails(tmp_path, capsys):
    pairs = two_reads(tmp_path)
    status, figures, err = run_main(capsys, [pairs[0].rsplit(":", 1)[0], pairs[1]])
    assert status == 1
    assert "TABLE:SENT:START" in err
    status, figures, err = run_main(capsys, [pairs[0].rsplit(":", 1)[0] + ":warm", pairs[1]])
    assert status == 1
    assert "starts 'warm'" in err


def test_idle_read_with_history_fails(tmp_path, capsys):
    driven = stream(1)[0]
    assert any(driven[:HISTORY])
    pairs = [write_read(tmp_path, 0, synthetic_read(driven), driven),
             write_read(tmp_path, 1, synthetic_read(driven), driven, "idle")]
    status, figures, err = run_main(capsys, pairs)
    assert status == 1
    assert "idle DQ" in err


def test_data_path_of_one_direction_fails():
    with pytest.raises(lm.MeasureError, match="rising and falling"):
        lm.rise_fall_figures([(9, True, 250e-12), (11, True, 251e-12)])


def test_signed_worst_keeps_the_sign_in_either_order():
    assert lm.signed_worst([2e-12, -7e-12], "duty") == pytest.approx(-7e-12)
    assert lm.signed_worst([-2e-12, 7e-12], "duty") == pytest.approx(7e-12)
    with pytest.raises(lm.MeasureError):
        lm.signed_worst([], "duty")


# Energy helpers

def test_energy_of_an_absorbing_supply_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lm.MeasureError, match="sign"):
        lm.supply_energy(time, [np.full_like(time, 1e-3)], [1.0], 0.7, 1e-9, 9e-9)


def test_energy_window_outside_the_run_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lm.MeasureError, match="outside"):
        lm.supply_energy(time, [np.full_like(time, -1e-3)], [1.0], 0.7, 1e-9, 11e-9)


def test_dissipation_with_a_reversed_current_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(lm.MeasureError, match="sign"):
        lm.dissipated(time, np.full_like(time, 0.25), np.full_like(time, -0.25 / 40), 0.0, 8e-9)


# Every read counts

def test_margins_take_every_read_of_a_start_in_either_order(tmp_path, capsys):
    for narrow in (0, 2):
        print(f"seamless read {narrow} of reads 0 and 2 is 5 ps narrower")
        pairs = []
        for index, driven in enumerate(stream(4)):
            jitter = 15e-12 if index == narrow else 10e-12
            pairs.append(write_read(tmp_path, index, synthetic_read(driven, jitter=jitter), driven))
        status, figures, err = run_main(capsys, pairs)
        assert status == 0, err
        assert figures["setup_margin_seamless_rise_ps"] == pytest.approx(42.5, abs=0.5)
        assert figures["hold_margin_seamless_rise_ps"] == pytest.approx(35.5, abs=0.5)
        assert figures["setup_margin_idle_rise_ps"] == pytest.approx(47.5, abs=0.5)
        assert figures["sampling_edges_rise"] == 64


def test_eye_widths_take_every_read_in_either_order(tmp_path, capsys):
    for narrow in (0, 1):
        print(f"read {narrow} has 5 ps more jitter at both inputs")
        pairs = []
        for index, driven in enumerate(stream(2)):
            wide = index != narrow
            table = synthetic_read(driven, jitter=10e-12 if wide else 15e-12,
                                   receiver_jitter=5e-12 if wide else 10e-12)
            pairs.append(write_read(tmp_path, index, table, driven))
        status, figures, err = run_main(capsys, pairs)
        assert status == 0, err
        assert figures["eye_width_ui"] == pytest.approx((UI - 30e-12) / UI, abs=0.005)
        assert figures["receiver_eye_width_ui"] == pytest.approx((UI - 20e-12) / UI, abs=0.005)


def centred_edges(bits, parity, first, count, delay=300e-12):
    return [FIRST_BIT + delay + (k + 0.5) * UI for k in range(first, first + count) if k % 2 == parity]


def test_bit_without_a_sampling_edge_fails():
    bits = [0] + BITS_LONG
    time, value = labelled_eye(bits)
    eye = lm.Eye(time, value, bits, FIRST_BIT, UI, 1, len(bits) - 1)
    edges = centred_edges(bits, 0, 2, 20)
    assert len(lm.sampling_margins(eye, edges, 0, 2, 20)) == 10
    with pytest.raises(lm.MeasureError, match="bit 10 has no sampling edge"):
        lm.sampling_margins(eye, edges[:4] + edges[5:], 0, 2, 20)


def test_bit_sampled_twice_fails():
    bits = [0] + BITS_LONG
    time, value = labelled_eye(bits)
    eye = lm.Eye(time, value, bits, FIRST_BIT, UI, 1, len(bits) - 1)
    edges = centred_edges(bits, 1, 2, 20)
    assert [k for k, _, _, _ in lm.sampling_margins(eye, edges, 1, 2, 20)] == list(range(3, 22, 2))
    with pytest.raises(lm.MeasureError, match="bit 9 is sampled twice"):
        lm.sampling_margins(eye, sorted(edges + [edges[3] + 20e-12]), 1, 2, 20)


def test_word_clock_high_time_is_the_shortest_pulse_in_either_order(tmp_path, capsys):
    for short in (0, 1):
        print(f"read {short} has 120 ps word_clock pulses, the other 300 ps")
        pairs = []
        for index, driven in enumerate(stream(2)):
            table = synthetic_read(driven)
            if index == short:
                rises = lm.crossings(table["time"], table["word_clock"], VDD / 2, +1)
                table["word_clock"] = ramp_wave(table["time"], rises, rises + 120e-12, VDD)
            pairs.append(write_read(tmp_path, index, table, driven))
        status, figures, err = run_main(capsys, pairs)
        assert status == 0, err
        assert figures["word_clock_high_ps"] == pytest.approx(120.0, abs=0.5)


def test_word_clock_high_after_the_last_word_is_left_out():
    time = np.arange(0.0, 2e-9, 1e-12)
    table = {"time": time, "word_clock": ramp_wave(time, [500e-12, 1500e-12], [800e-12, 1700e-12], VDD)}
    assert lm.clock_high_times(table, VDD) == pytest.approx([300e-12, 200e-12], abs=1e-13)
    assert lm.clock_high_times(table, VDD, start=1e-9) == pytest.approx([200e-12], abs=1e-13)
    table["word_clock"] = ramp_wave(time, [500e-12, 1500e-12], [800e-12], VDD)
    assert lm.clock_high_times(table, VDD) == pytest.approx([300e-12], abs=1e-13)
    with pytest.raises(lm.MeasureError, match="no word_clock pulse"):
        lm.clock_high_times(table, VDD, start=1e-9)


# Sampler q against the capture clock

def test_capture_margins_of_both_samplers(tmp_path, capsys):
    print("q 20 and 18 ps after the strobe edges, capture clocks 35 and 30 ps after them")
    status, figures, err = run_main(capsys, two_reads(tmp_path))
    assert status == 0, err
    assert figures["capture_margin_rise_ps"] == pytest.approx(15.0, abs=0.3)
    assert figures["capture_margin_fall_ps"] == pytest.approx(12.0, abs=0.3)
    assert figures["capture_changes_rise"] > 0 and figures["capture_changes_fall"] > 0


def test_late_q_reads_negative_in_either_order(tmp_path, capsys):
    for late_read in (0, 1):
        print(f"q of read {late_read} settles after its capture clock")
        pairs = []
        for index, driven in enumerate(stream(2)):
            delays = {"rise": 45e-12, "fall": 40e-12} if index == late_read else None
            pairs.append(write_read(tmp_path, index, synthetic_read(driven, q_delay=delays), driven))
        status, figures, err = run_main(capsys, pairs)
        assert status == 0, err
        assert figures["capture_margin_rise_ps"] == pytest.approx(-10.0, abs=0.3)
        assert figures["capture_margin_fall_ps"] == pytest.approx(-10.0, abs=0.3)


def test_missing_capture_clock_fails(tmp_path, capsys):
    pairs = []
    for index, driven in enumerate(stream(2)):
        table = synthetic_read(driven)
        del table["load"]
        pairs.append(write_read(tmp_path, index, table, driven))
    status, _, err = run_main(capsys, pairs)
    assert status == 1
    assert "load" in err


# First 1 after an idle DQ

def test_first_one_after_idle_on_each_sampler(tmp_path, capsys):
    reads = stream(4)
    firsts = {index: reads[index].index(1) for index in (1, 3)}
    sides = {index: "rise" if first % 2 == HISTORY % 2 else "fall" for index, first in firsts.items()}
    assert sorted(sides.values()) == ["fall", "rise"]
    print("first 1 after idle 6 ps late on read 1, on time on read 3")
    pairs = [write_read(tmp_path, index, synthetic_read(driven, shifts={firsts[1]: 6e-12} if index == 1 else None),
                        driven) for index, driven in enumerate(reads)]
    status, figures, err = run_main(capsys, pairs, ["--idle-first-both"])
    assert status == 0, err
    late, other = sides[1], sides[3]
    nominal = {"rise": (47.5, 40.5), "fall": (68.5, 60.5)}
    assert figures[f"setup_margin_idle_first_{late}_ps"] == pytest.approx(nominal[late][0] - 6.0, abs=0.5)
    assert figures[f"setup_margin_idle_first_{other}_ps"] == pytest.approx(nominal[other][0], abs=0.5)
    assert figures[f"hold_margin_idle_first_{other}_ps"] == pytest.approx(nominal[other][1], abs=0.5)


def test_first_one_on_one_sampler_only_fails_when_both_are_needed(tmp_path, capsys):
    pairs = two_reads(tmp_path)
    status, figures, err = run_main(capsys, pairs)
    assert status == 0, err
    assert "no idle read starts its first 1" in err
    status, _, err = run_main(capsys, pairs, ["--idle-first-both"])
    assert status == 1
    assert "no idle read starts its first 1" in err


def test_idle_read_of_zeros_fails():
    with pytest.raises(lm.MeasureError, match="drives no 1"):
        lm.idle_first_one([0] * 12, HISTORY, {"rise": [], "fall": []})


# Reads at other seeds

def seed_pairs(tmp_path, steady):
    """Two seed-1 reads with strobe_b 3 ps late, and one idle read at each seed of steady."""
    pairs = two_reads(tmp_path)
    idle = stream(2)[1]
    runs = []
    for seed, late in steady.items():
        table = synthetic_read(idle, strobe_b_late=late, flip=2 if seed == 3 else None)
        runs += ["--seed-run", f"{seed}:{write_read(tmp_path, 10 + seed, table, idle, 'idle')}"]
    return pairs, runs


def test_seed_with_the_largest_steady_duty_error_in_either_order(tmp_path, capsys):
    for steady, chosen in (({2: -7e-12, 3: 5e-12}, 2), ({2: 5e-12, 3: -7e-12}, 3)):
        print(f"steady duty errors {steady}, seed {chosen} expected")
        pairs, runs = seed_pairs(tmp_path, steady)
        status, figures, err = run_main(capsys, pairs, runs)
        assert status == 0, err
        assert figures["worst_duty_seed"] == chosen
        assert figures["strobe_duty_error_steady_worst_duty_ps"] == pytest.approx(-7.0, abs=0.3)
        assert figures["strobe_duty_error_steady_seed1_ps"] == pytest.approx(3.0, abs=0.3)
        assert figures["strobe_duty_error_steady_ps"] == pytest.approx(3.0, abs=0.3)
        assert figures["errors_seed3"] == 1
        assert figures["errors_worst_duty"] == (1 if chosen == 3 else 0)
        assert figures["errors"] == 0
        assert figures["bits_seed2"] == 32
        # the rise sampler keeps its margins, the fall sampler's edges move with strobe_b
        assert figures["setup_margin_worst_duty_rise_ps"] == pytest.approx(47.5, abs=0.5)
        assert figures["setup_margin_worst_duty_fall_ps"] == pytest.approx(72.5 - 7.0 - 7.0, abs=0.5)
        assert figures["hold_margin_worst_duty_fall_ps"] == pytest.approx(72.5 + 7.0 - 9.0, abs=0.5)


def test_seed_one_wins_when_its_duty_error_is_largest(tmp_path, capsys):
    pairs, runs = seed_pairs(tmp_path, {2: 1e-12, 4: -2e-12})
    status, figures, err = run_main(capsys, pairs, runs)
    assert status == 0, err
    assert figures["worst_duty_seed"] == 1
    assert figures["setup_margin_worst_duty_ps"] == figures["setup_margin_ps"]


def test_garbled_seed_run_fails(tmp_path, capsys):
    pairs, runs = seed_pairs(tmp_path, {2: 1e-12})
    for bad in (runs[1].split(":", 1)[1], "1:" + runs[1].split(":", 1)[1], "x:" + runs[1].split(":", 1)[1]):
        status, _, err = run_main(capsys, pairs, ["--seed-run", bad])
        assert status == 1
        assert "seed run" in err
