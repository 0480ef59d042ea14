"""Lane measurements

Figures of the transistor lane from an ngspice wrdata table: bit errors
against the PRBS that was sent, eye width and height of a differential
node, and energy per bit from supply currents.
"""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


# Waveform table

def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read waveform table {path}: {error}")
    if len(lines) < 3:
        raise MeasureError(f"waveform table {path} has no data")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"waveform table {path} does not start with a time column")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed value in {' '.join(fields)}")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"waveform table {path}: time is not monotonic")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise MeasureError(f"waveform table has no column {name}")


# Threshold crossings

def crossings(time, value, threshold, direction=0):
    """Interpolated times where value crosses threshold (+1 rising, -1 falling, 0 both)."""
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in index:
        rising = above[i + 1]
        if direction > 0 and not rising:
            continue
        if direction < 0 and rising:
            continue
        fraction = (threshold - value[i]) / (value[i + 1] - value[i])
        times.append(time[i] + fraction * (time[i + 1] - time[i]))
    return np.array(times)


def sample(time, value, at):
    return np.interp(at, time, value)


# PRBS check

def read_bits(path):
    """Bits sent, one 0 or 1 a line, as the lane bench wrote them."""
    try:
        with open(path) as handle:
            fields = handle.read().split()
    except OSError as error:
        raise MeasureError(f"cannot read the bits sent from {path}: {error}")
    if not fields:
        raise MeasureError(f"{path} holds no bits")
    if any(field not in ("0", "1") for field in fields):
        raise MeasureError(f"{path} holds a value other than 0 or 1")
    return [int(field) for field in fields]


def capture_words(table, vdd, width=8, settle_fraction=0.3, start=None):
    """Word bits and word_first at each rising word_clock edge.

    A bit within settle_fraction * vdd of mid-rail at the edge is taken as
    unsettled and returned as None, so that the checker counts it wrong.
    Edges before start (the first bit leaving the DRAM) belong to the
    power-up of the run, not to the read, and are left out.
    """
    time = column(table, "time")
    edges = crossings(time, column(table, "word_clock"), vdd / 2, +1)
    if start is not None:
        edges = edges[edges >= start]
    words = []
    for edge in edges:
        bits = []
        for index in range(width):
            level = sample(time, column(table, f"word{index}"), edge)
            bits.append(_logic(level, vdd, settle_fraction))
        first = _logic(sample(time, column(table, "word_first"), edge), vdd, settle_fraction)
        words.append((edge, bits, first))
    return words


def _logic(level, vdd, settle_fraction):
    if abs(level - vdd / 2) < settle_fraction * vdd / 2:
        return None
    return 1 if level > vdd / 2 else 0


def check_bits(words, sent, width=8):
    """Compare captured words with the bits sent, aligned by word_first.

    Returns (errors, bits compared, words missing). Bits of words that never
    arrived count as errors, so a lost word cannot pass.
    """
    if not sent:
        raise MeasureError("no bits were sent")
    starts = [index for index, (_, _, first) in enumerate(words) if first == 1]
    if not starts:
        raise MeasureError("no word carries word_first, so the words cannot be aligned")
    received = []
    for _, bits, _ in words[starts[0]:]:
        received.extend(bits)
    expected_words = math.ceil(len(sent) / width)
    missing = max(0, expected_words - (len(words) - starts[0]))
    errors = 0
    for index, bit in enumerate(sent):
        if index >= len(received) or received[index] != bit:
            errors += 1
    return errors, len(sent), missing


# Eye

def eye(time, value, ui, start, stop, bits=None, first_bit_time=None):
    """Width and height of the eye of a differential signal about zero.

    Crossings between start and stop are folded on the unit interval. The
    width is the unit interval less the spread of the crossing phases. The
    height is taken at the middle of the widest crossing-free phase: the
    lowest one-level less the highest zero-level. With bits and
    first_bit_time the levels are labelled by the bits sent (bit k's centre
    is searched within one UI of first_bit_time + k * ui, plus a whole
    number of UI of delay found by correlation); without them, by sign.
    """
    return eye_of_runs([(time, value, bits)], ui, start, stop, first_bit_time)


def eye_of_runs(runs, ui, start, stop, first_bit_time=None):
    """The eye of several runs on one time base, folded together.

    runs is a list of (time, value, bits); bits may be None, and then the
    levels are labelled by sign.
    """
    windows = []
    phases = []
    for time, value, bits in runs:
        keep = (time >= start) & (time <= stop)
        if np.count_nonzero(keep) < 10:
            raise MeasureError("eye window holds no samples")
        t = time[keep]
        v = value[keep]
        windows.append((t, v, bits))
        phases.extend(np.mod(crossings(t, v, 0.0) - start, ui))
    if len(phases) < 4:
        raise MeasureError("eye window holds fewer than 4 crossings")
    phase = np.sort(np.array(phases))
    gaps = np.diff(np.concatenate([phase, [phase[0] + ui]]))
    widest = int(np.argmax(gaps))
    width = gaps[widest]
    centre = np.mod(phase[widest] + width / 2, ui)
    centres = np.arange(start + centre, stop, ui)
    ones = []
    zeros = []
    for t, v, bits in windows:
        levels = sample(t, v, centres)
        if bits is None:
            ones.extend(levels[levels > 0])
            zeros.extend(levels[levels <= 0])
        else:
            high, low = _label(levels, centres, bits, ui, first_bit_time)
            ones.extend(high)
            zeros.extend(low)
    if len(ones) == 0 or len(zeros) == 0:
        raise MeasureError("eye window holds only one level")
    height = float(np.min(ones) - np.max(zeros))
    return width, height, start + centre


def _label(levels, centres, bits, ui, first_bit_time):
    index = np.floor((centres - first_bit_time) / ui).astype(int)
    best = None
    for delay in range(0, 64):
        shifted = index - delay
        valid = (shifted >= 0) & (shifted < len(bits))
        if np.count_nonzero(valid) < 8:
            continue
        sent = np.array(bits)[shifted[valid]]
        agree = np.count_nonzero((levels[valid] > 0) == (sent == 1))
        score = agree / np.count_nonzero(valid)
        if best is None or score > best[0]:
            best = (score, valid, sent)
    if best is None:
        raise MeasureError("eye window does not overlap the bits sent")
    _, valid, sent = best
    return levels[valid][sent == 1], levels[valid][sent == 0]


# Word timing at the logic boundary

def word_timing(table, vdd, width=8, start=0.0):
    """Worst setup and hold of word and word_first to word_clock rising.

    Setup is the time from the last change of any word bit to a word_clock
    rise, hold the time from that rise to the next change. Rises before
    start are left out (the power-up edge of the run).
    """
    time = column(table, "time")
    clock = crossings(time, column(table, "word_clock"), vdd / 2, +1)
    clock = clock[clock >= start]
    if len(clock) == 0:
        raise MeasureError("no word_clock rise to time the word against")
    changes = []
    for name in [f"word{index}" for index in range(width)] + ["word_first"]:
        changes.extend(crossings(time, column(table, name), vdd / 2))
    changes = np.sort(np.array(changes))
    setups = []
    holds = []
    for edge in clock:
        before = changes[changes < edge]
        after = changes[changes > edge]
        if len(before):
            setups.append(edge - before[-1])
        if len(after):
            holds.append(after[0] - edge)
    if not setups or not holds:
        raise MeasureError("word never changes around word_clock")
    return min(setups), min(holds)


# Strobe position in the eye

def strobe_position(time, strobe, data, vdd, start, stop):
    """Worst time from the last data crossing to each strobe edge, and from
    each strobe edge to the next data crossing, in seconds.

    Both strobe edges count, because one sampler fires on strobe rising and
    the other on strobe_b rising (strobe falling). data is the differential
    sampler input (d - d_b); its crossings of zero are the eye edges.
    """
    edges = crossings(time, strobe, vdd / 2)
    edges = edges[(edges >= start) & (edges <= stop)]
    data_edges = crossings(time, data, 0.0)
    if len(edges) == 0:
        raise MeasureError("no strobe edge in the window")
    if len(data_edges) < 2:
        raise MeasureError("no data crossing around the strobe edges")
    leads = []
    lags = []
    for edge in edges:
        before = data_edges[data_edges < edge]
        after = data_edges[data_edges > edge]
        if len(before) and len(after):
            leads.append(edge - before[-1])
            lags.append(after[0] - edge)
    if not leads:
        raise MeasureError("no strobe edge lies between two data crossings")
    return min(leads), min(lags)


# Energy

def charge(time, current, start, stop):
    """Charge in coulombs delivered between start and stop (trapezoid)."""
    if stop <= start:
        raise MeasureError("energy window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("energy window lies outside the simulation")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def energy_per_bit(time, supply_currents, shares, vdd, start, stop, bits):
    """Energy per bit in joules: sum of share * charge * vdd over the bits.

    ngspice gives a source's current flowing into its positive node, so a
    supply that delivers power reads negative; the sign is turned here and
    a supply that absorbs net charge is an error.
    """
    if bits <= 0:
        raise MeasureError("energy per bit needs a positive bit count")
    total = 0.0
    for current, share in zip(supply_currents, shares):
        delivered = -charge(time, current, start, stop)
        if delivered < 0:
            raise MeasureError("a supply absorbed charge over the window; check its sign")
        total += share * delivered * vdd
    return total / bits


def dissipated_per_bit(time, voltage, current, start, stop, bits):
    """Energy per bit dissipated in a two-terminal load: integral of v * i."""
    if bits <= 0:
        raise MeasureError("energy per bit needs a positive bit count")
    return charge(time, voltage * current, start, stop) / bits


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="lane figures from ngspice waveform tables")
    parser.add_argument("runs", nargs="+", metavar="TABLE:SENT",
                        help="waveform table and file of the bits sent, one pair a run, in bit order")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-bit", type=float, required=True, help="time of bit 0 at the DRAM, s")
    parser.add_argument("--start", type=float, required=True, help="start of the PRBS window, s")
    parser.add_argument("--stop", type=float, required=True, help="end of the PRBS window, s")
    parser.add_argument("--ui", type=float, default=125e-12)
    args = parser.parse_args(argv)
    try:
        runs = []
        for pair in args.runs:
            if pair.count(":") != 1:
                raise MeasureError(f"run '{pair}' is not TABLE:SENT")
            table_path, sent_path = pair.split(":")
            runs.append((read_table(table_path), read_bits(sent_path)))

        errors = bits = missing = 0
        setups = []
        holds = []
        leads = []
        lags = []
        sampler_runs = []
        receiver_runs = []
        energy = 0.0
        dissipated = 0.0
        for table, sent in runs:
            time = column(table, "time")
            words = capture_words(table, args.vdd, start=args.first_bit)
            run_errors, run_bits, run_missing = check_bits(words, sent)
            errors += run_errors
            bits += run_bits
            missing += run_missing
            setup, hold = word_timing(table, args.vdd, start=args.start)
            setups.append(setup)
            holds.append(hold)
            sampler = column(table, "sampler_d") - column(table, "sampler_d_b")
            lead, lag = strobe_position(time, column(table, "strobe"), sampler, args.vdd,
                                        args.start, args.stop)
            leads.append(lead)
            lags.append(lag)
            sampler_runs.append((time, sampler, None))
            receiver = column(table, "receiver_in") - column(table, "receiver_vref")
            receiver_runs.append((time, receiver, sent))
            supplies = [column(table, "i_vdd_dq"), column(table, "i_vdd_dqs")]
            energy += len(sent) * energy_per_bit(time, supplies, [1.0, 1.0 / 8.0], args.vdd,
                                                 args.start, args.stop, len(sent))
            dissipated += len(sent) * dissipated_per_bit(time, column(table, "termination_v"),
                                                         column(table, "termination_i"),
                                                         args.start, args.stop, len(sent))

        print(f"errors = {errors}")
        print(f"bits = {bits}")
        print(f"words_missing = {missing}")
        print(f"word_setup_ps = {min(setups) * 1e12:.2f}")
        print(f"word_hold_ps = {min(holds) * 1e12:.2f}")

        width, _, _ = eye_of_runs(sampler_runs, args.ui, args.start, args.stop)
        print(f"eye_width_ui = {width / args.ui:.4f}")
        print(f"eye_left_to_strobe_ps = {min(leads) * 1e12:.2f}")
        print(f"strobe_to_eye_right_ps = {min(lags) * 1e12:.2f}")

        rx_width, rx_height, _ = eye_of_runs(receiver_runs, args.ui, args.start, args.stop,
                                             first_bit_time=args.first_bit)
        print(f"receiver_eye_width_ui = {rx_width / args.ui:.4f}")
        print(f"receiver_eye_height_mv = {rx_height * 1e3:.2f}")

        print(f"energy_pj_bit = {energy / bits * 1e12:.4f}")
        print(f"termination_pj_bit = {dissipated / bits * 1e12:.4f}")
    except MeasureError as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
