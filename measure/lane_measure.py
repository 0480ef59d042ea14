"""Lane measurements"""

import argparse
import math
import sys

import numpy as np

from measure import power_down, word_check

UI = 125e-12
SIDES = ("rise", "fall")
STARTS = ("seamless", "idle")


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
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"waveform table {path} holds a value that is not finite")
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
    times, rising = crossings_with_direction(time, value, threshold)
    if direction > 0:
        return times[rising]
    if direction < 0:
        return times[~rising]
    return times


def crossings_with_direction(time, value, threshold):
    above = value > threshold
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times, above[index + 1]


def sample(time, value, at):
    return np.interp(at, time, value)


# Bits sent

def read_bits(path):
    """Bits driven on DQ, one 0 or 1 a line, history and trailing bits included."""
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


# Word check

def capture_words(table, vdd, width=8, settle_fraction=0.3, start=None):
    """Word bits and word_first at each rising word_clock edge.

    A bit within settle_fraction * vdd / 2 of mid-rail at the edge is
    returned as None, so the checker counts it wrong. Edges before start
    belong to the power-up of the run and are left out.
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


def check_bits(words, sent, width=8, burst_words=2):
    """Compare captured words with the bits sent, aligned by word_first.

    Returns (errors, bits compared, words missing, words extra). Every
    word after the first word_first must carry word_first exactly when it
    opens a burst, or all its bits count as wrong, because the logic frames
    bursts by it. Bits of words that never arrived and every bit of an
    extra word count as errors too.
    """
    if not sent:
        raise MeasureError("no bits were sent")
    starts = [index for index, (_, _, first) in enumerate(words) if first == 1]
    if not starts:
        raise MeasureError("no word carries word_first, so the words cannot be aligned")
    aligned = words[starts[0]:]
    expected_words = math.ceil(len(sent) / width)
    missing = max(0, expected_words - len(aligned))
    extra = max(0, len(aligned) - expected_words)
    errors = 0
    for index in range(expected_words):
        expected = sent[index * width:(index + 1) * width]
        if index >= len(aligned):
            errors += len(expected)
            continue
        _, bits, first = aligned[index]
        if first != int(index % burst_words == 0):
            errors += len(expected)
            continue
        errors += sum(1 for got, want in zip(bits, expected) if got != want)
    errors += extra * width
    return errors, len(sent), missing, extra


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


def clock_high_times(table, vdd, start=0.0):
    """High time of every word_clock pulse that rises at or after start.

    The deserializer's word_clock stays high after a read's last word until
    the next read's preamble, so a last rise with no fall is left out.
    """
    time = column(table, "time")
    value = column(table, "word_clock")
    rises = crossings(time, value, vdd / 2, +1)
    falls = crossings(time, value, vdd / 2, -1)
    highs = []
    for rise in rises[rises >= start]:
        later = falls[falls > rise]
        if len(later):
            highs.append(later[0] - rise)
    if not highs:
        raise MeasureError("no word_clock pulse both rises and falls")
    return highs


# Labelled eye

class Eye:
    """Crossings of a signal assigned to the bit boundaries of the bits sent.

    Bit k is sent from first_bit + k * ui at the driver. The delay to the
    measured node is found from the crossings: its fraction of a UI from
    their circular mean, its whole UIs from the count of crossings that
    land on a transition of the bits sent with the right direction.
    Boundary k lies between bit k - 1 and bit k.
    """

    def __init__(self, time, value, bits, first_bit, ui, first_boundary, last_boundary,
                 threshold=0.0, max_delay_ui=24, name="signal"):
        self.time = time
        self.value = value
        self.bits = list(bits)
        self.first_bit = first_bit
        self.ui = ui
        self.name = name
        self.threshold = threshold
        if not 1 <= first_boundary <= last_boundary < len(self.bits):
            raise MeasureError(f"{name}: boundaries {first_boundary} to {last_boundary} "
                               f"do not lie inside {len(self.bits)} bits")
        self.first_boundary = first_boundary
        self.last_boundary = last_boundary
        times, rising = crossings_with_direction(time, value, threshold)
        if len(times) < 2:
            raise MeasureError(f"{name}: fewer than 2 crossings, the signal never switches")
        self.delay = self._find_delay(times, rising, max_delay_ui)

        # Assign every crossing near the bits sent to its nearest boundary
        boundary = np.rint((times - first_bit - self.delay) / ui).astype(int)
        keep = (boundary >= 1) & (boundary <= len(self.bits) - 1)
        self.crossing_times = times[keep]
        self.crossing_rising = rising[keep]
        self.crossing_boundary = boundary[keep]
        self._check_transitions()

    def boundary_time(self, k):
        return self.first_bit + k * self.ui + self.delay

    def _find_delay(self, times, rising, max_delay_ui):
        phase = 2 * np.pi * np.mod(times - self.first_bit, self.ui) / self.ui
        mean = math.atan2(np.mean(np.sin(phase)), np.mean(np.cos(phase)))
        fraction = np.mod(mean, 2 * np.pi) / (2 * np.pi) * self.ui
        bits = np.array(self.bits)
        best = None
        for whole in range(max_delay_ui + 1):
            delay = fraction + whole * self.ui
            boundary = np.rint((times - self.first_bit - delay) / self.ui).astype(int)
            inside = (boundary >= self.first_boundary) & (boundary <= self.last_boundary)
            if not np.any(inside):
                continue
            k = boundary[inside]
            transition = bits[k] != bits[k - 1]
            right = transition & (rising[inside] == (bits[k] == 1))
            score = np.count_nonzero(right) - np.count_nonzero(~right)
            if best is None or score > best[0]:
                best = (score, delay)
        if best is None:
            raise MeasureError(f"{self.name}: no crossing lies near the bits sent")
        return best[1]

    def _check_transitions(self):
        for k in range(self.first_boundary, self.last_boundary + 1):
            at = self.crossing_boundary == k
            count = int(np.count_nonzero(at))
            transition = self.bits[k] != self.bits[k - 1]
            if transition and count == 0:
                raise MeasureError(f"{self.name}: the transition into bit {k} never crosses "
                                   f"(no crossing within half a UI of "
                                   f"{self.boundary_time(k) * 1e12:.1f} ps)")
            if transition:
                first_rising = bool(self.crossing_rising[at][0])
                if count % 2 == 0 or first_rising != (self.bits[k] == 1):
                    raise MeasureError(f"{self.name}: the transition into bit {k} crosses "
                                       f"{count} times, first {'rising' if first_rising else 'falling'}")
            elif count % 2:
                raise MeasureError(f"{self.name}: bit {k} repeats bit {k - 1} but the signal "
                                   f"crosses {count} times between them")

    def counts(self):
        inside = (self.crossing_boundary >= self.first_boundary) & (self.crossing_boundary <= self.last_boundary)
        transitions = sum(1 for k in range(self.first_boundary, self.last_boundary + 1)
                          if self.bits[k] != self.bits[k - 1])
        return int(np.count_nonzero(inside)), transitions

    def offsets(self):
        """Offsets of the crossings from their boundaries, inside the measured boundaries."""
        inside = (self.crossing_boundary >= self.first_boundary) & (self.crossing_boundary <= self.last_boundary)
        return self.crossing_times[inside] - self.boundary_time(self.crossing_boundary[inside])

    def left_edge(self, k):
        """Last crossing at or before boundary k, or None."""
        chosen = self.crossing_times[self.crossing_boundary <= k]
        return float(chosen.max()) if len(chosen) else None

    def right_edge(self, k):
        """First crossing at or after boundary k + 1, or None."""
        chosen = self.crossing_times[self.crossing_boundary >= k + 1]
        return float(chosen.min()) if len(chosen) else None


def eye_figures(eyes):
    """Width, centre offset from the boundary and height of labelled eyes on one grid.

    The height is taken at the centre of the width, from the bits whose
    centres lie between the measured boundaries.
    """
    offsets = np.concatenate([eye.offsets() for eye in eyes])
    if len(offsets) == 0:
        raise MeasureError("the eye window holds no transition")
    ui = eyes[0].ui
    width = ui - (offsets.max() - offsets.min())
    centre = (offsets.max() + ui + offsets.min()) / 2
    ones = []
    zeros = []
    for eye in eyes:
        for k in range(eye.first_boundary, eye.last_boundary):
            level = sample(eye.time, eye.value, eye.boundary_time(k) + centre) - eye.threshold
            (ones if eye.bits[k] else zeros).append(level)
    if not ones or not zeros:
        raise MeasureError("the eye window holds only one level")
    height = min(ones) - max(zeros)
    return width, centre, height


# Sampling edges and margins

def sampling_margins(eye, edges, parity, first_bit, count):
    """Setup and hold slack of each sampling edge against the bit it samples.

    An edge samples the nearest bit of its sampler's parity. Bits first_bit
    to first_bit + count - 1 are measured, and each must be sampled exactly
    once. Setup is the time from the last crossing at or before the bit's
    left boundary to the edge, hold the time from the edge to the first
    crossing at or after its right boundary; a side with no crossing in
    the run sets no limit.
    Returns a list of (bit, edge, setup, hold) with None for an open side.
    """
    ui = eye.ui
    paired = {}
    for edge in edges:
        centre_zero = eye.boundary_time(parity) + ui / 2
        k = parity + 2 * int(np.rint((edge - centre_zero) / (2 * ui)))
        if k < first_bit or k >= first_bit + count:
            continue
        if k in paired:
            raise MeasureError(f"bit {k} is sampled twice (edges at {paired[k] * 1e12:.1f} "
                               f"and {edge * 1e12:.1f} ps)")
        paired[k] = edge
    results = []
    for k in range(first_bit, first_bit + count):
        if k % 2 != parity % 2:
            continue
        if k not in paired:
            raise MeasureError(f"bit {k} has no sampling edge")
        edge = paired[k]
        left = eye.left_edge(k)
        right = eye.right_edge(k)
        results.append((k, edge, None if left is None else edge - left,
                        None if right is None else right - edge))
    return results


def worst(values, name):
    chosen = [value for value in values if value is not None]
    if not chosen:
        raise MeasureError(f"no sampling edge has a data edge on its {name} side")
    return min(chosen)


def signed_worst(values, name):
    """The value farthest from zero, sign kept."""
    if len(values) == 0:
        raise MeasureError(f"no {name} to take the worst of")
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def strobe_duty(strobe_rises, strobe_b_rises, period):
    """Strobe rise to the next strobe_b rise, less half a period, for every strobe rise given."""
    errors = []
    for rise in strobe_rises:
        later = strobe_b_rises[strobe_b_rises > rise]
        if len(later) == 0 or later[0] - rise > period:
            raise MeasureError(f"strobe rise at {rise * 1e12:.1f} ps has no strobe_b rise within a period")
        errors.append(later[0] - rise - period / 2)
    if not errors:
        raise MeasureError("no strobe rise to time strobe_b against")
    return np.array(errors)


# Data path edge by edge

def data_path_delays(receiver, sampler):
    """Delay of every transition from the receiver input to the sampler input.

    Both eyes label their crossings by the bits sent, so the transition into
    bit k is timed from its first crossing at the receiver input to its
    first crossing at the sampler input. Returns a list of (k, rising, delay).
    """
    delays = []
    for k in range(sampler.first_boundary, sampler.last_boundary + 1):
        if sampler.bits[k] == sampler.bits[k - 1]:
            continue
        at_receiver = receiver.crossing_times[receiver.crossing_boundary == k]
        at_sampler = sampler.crossing_times[sampler.crossing_boundary == k]
        if len(at_receiver) == 0 or len(at_sampler) == 0:
            raise MeasureError(f"the transition into bit {k} has no crossing at the "
                               f"{'receiver' if len(at_receiver) == 0 else 'sampler'} input")
        delays.append((k, sampler.bits[k] == 1, float(at_sampler[0] - at_receiver[0])))
    return delays


def rise_fall_figures(delays):
    """Mean rise delay, mean fall delay, their difference and the spread of all delays."""
    rises = [delay for _, rising, delay in delays if rising]
    falls = [delay for _, rising, delay in delays if not rising]
    if not rises or not falls:
        raise MeasureError("the data path needs rising and falling transitions to compare")
    rise = float(np.mean(rises))
    fall = float(np.mean(falls))
    spread = max(rises + falls) - min(rises + falls)
    return rise, fall, rise - fall, spread


# Sampler q against the deserializer's capture clock

def capture_margin(table, vdd, side, edges):
    """Worst margin (s) of one sampler's q changes to the capture clock edge that takes them.

    edges are the sampling edges of the compared bits. The rise sampler's q
    is taken on sample_rise, the fall sampler's on load (word7, the same
    edge) and on the next sample_rise. The margin is the first capture edge
    after the sampling edge less q's last crossing before the next sampling
    edge, positive when q settles first.
    """
    time = column(table, "time")
    clocks = ["sample_rise"] if side == "rise" else ["load", "sample_rise"]
    captures = np.concatenate([crossings(time, column(table, name), vdd / 2, +1) for name in clocks])
    try:
        found = word_check.capture_margins(time, column(table, f"q_{side}"), edges, captures, vdd)
    except word_check.MeasureError as error:
        raise MeasureError(f"{side} sampler capture: {error}")
    return min(margin for _, _, _, margin in found), len(found)


# First bits after an idle DQ

def idle_first_one(driven, history, paired):
    """The first 1 of an idle read and its sampling margins.

    paired maps each side to the (bit, edge, setup, hold) items of one
    read. The first 1 after the history bits carries the first DQ edge
    after idle. Returns (side, bit, setup, hold).
    """
    ones = [k for k in range(history, len(driven)) if driven[k] == 1]
    if not ones:
        raise MeasureError("an idle read drives no 1, so it has no first edge after idle")
    k = ones[0]
    for side, items in paired.items():
        for bit, _, setup, hold in items:
            if bit == k:
                return side, k, setup, hold
    raise MeasureError(f"bit {k - history}, the first 1 after idle, has no sampling edge")


# Reads at other mismatch seeds

def seed_read(path, table, driven, start, args):
    """Errors, duty errors and sampling margins of one read."""
    ui = args.ui
    compared = driven[args.history:len(driven) - args.trailing]
    first = args.first_bit + args.history * ui
    errors, bits, _, _ = check_bits(capture_words(table, args.vdd, start=first), compared)
    time = column(table, "time")
    sampler = column(table, "sampler_d") - column(table, "sampler_d_b")
    eye = Eye(time, sampler, driven, args.first_bit, ui, args.history, len(driven) - args.trailing,
              name=f"sampler input of {path}")
    count = len(compared)
    strobe_rises = crossings(time, column(table, "strobe"), args.vdd / 2, +1)
    strobe_b_rises = crossings(time, column(table, "strobe_b"), args.vdd / 2, +1)
    rise = sampling_margins(eye, strobe_rises, args.history % 2, args.history, count)
    fall = sampling_margins(eye, strobe_b_rises, (args.history + 1) % 2, args.history, count)
    duty = strobe_duty(np.array([edge for _, edge, _, _ in rise]), strobe_b_rises, 2 * ui)
    return {"errors": errors, "bits": bits, "rise": rise, "fall": fall,
            "duty_first": [duty[0]], "duty_steady": list(duty[1:]),
            "idle_first": idle_first_one(driven, args.history, {"rise": rise, "fall": fall}) if start == "idle" else None}


def seed_figures(reads, aperture):
    """Figures of one seed's reads: errors, duty errors and margins less each sampler's aperture (ps)."""
    figures = {"errors": sum(read["errors"] for read in reads), "bits": sum(read["bits"] for read in reads)}
    steady = [value for read in reads for value in read["duty_steady"]]
    figures["duty_first"] = signed_worst([value for read in reads for value in read["duty_first"]], "first cycle") * 1e12
    figures["duty_steady"] = signed_worst(steady, "later cycle") * 1e12
    for side in SIDES:
        items = [item for read in reads for item in read[side]]
        figures[f"setup_{side}"] = worst([item[2] for item in items], "setup") * 1e12 - aperture[side][0]
        figures[f"hold_{side}"] = worst([item[3] for item in items], "hold") * 1e12 - aperture[side][1]
    figures["setup"] = min(figures[f"setup_{side}"] for side in SIDES)
    figures["hold"] = min(figures[f"hold_{side}"] for side in SIDES)
    return figures


def largest_duty_seed(seeds):
    """The seed whose steady duty error is largest in magnitude; the lower seed wins a tie."""
    if not seeds:
        raise MeasureError("no seed to pick the largest duty error from")
    return max(sorted(seeds), key=lambda seed: (abs(seeds[seed]["duty_steady"]), -seed))


def fmt_ps(value):
    return "open" if value is None else f"{value * 1e12:.2f} ps"


def print_seed(name, figures):
    print(f"strobe_duty_error_first_{name}_ps = {figures['duty_first']:.2f}")
    print(f"strobe_duty_error_steady_{name}_ps = {figures['duty_steady']:.2f}")
    print(f"errors_{name} = {figures['errors']}")
    print(f"bits_{name} = {figures['bits']}")
    for side in SIDES:
        print(f"setup_margin_{name}_{side}_ps = {figures[f'setup_{side}']:.2f}")
        print(f"hold_margin_{name}_{side}_ps = {figures[f'hold_{side}']:.2f}")
    print(f"setup_margin_{name}_ps = {figures['setup']:.2f}")
    print(f"hold_margin_{name}_ps = {figures['hold']:.2f}")


# Energy

def charge(time, current, start, stop):
    """Charge in coulombs delivered between start and stop (trapezoid)."""
    if stop <= start:
        raise MeasureError("energy window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("energy window lies outside the simulation")
    grid = np.linspace(start, stop, 20001)
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def supply_energy(time, supply_currents, shares, vdd, start, stop):
    """Energy in joules: sum of share * delivered charge * vdd.

    ngspice gives a source's current flowing into its positive node, so a
    supply that delivers power reads negative. The sign is turned here, and
    a supply that absorbs net charge is an error.
    """
    total = 0.0
    for current, share in zip(supply_currents, shares):
        delivered = -charge(time, current, start, stop)
        if delivered < 0:
            raise MeasureError("a supply absorbed charge over the window; check its sign")
        total += share * delivered * vdd
    return total


def dissipated(time, voltage, current, start, stop):
    """Energy in joules dissipated in a two-terminal load: integral of v * i."""
    energy = charge(time, voltage * current, start, stop)
    if energy < 0:
        raise MeasureError("the termination delivered energy over the window; check its current's sign")
    return energy


# Command line

def percent_error(model, measured, name):
    if measured <= 0:
        raise MeasureError(f"the transistor eye {name} is {measured:.4g}, so the model cannot be compared with it")
    return 100.0 * abs(model - measured) / measured


def main(argv=None):
    parser = argparse.ArgumentParser(description="lane figures from ngspice waveform tables")
    parser.add_argument("runs", nargs="+", metavar="TABLE:SENT:START",
                        help="waveform table, file of the bits driven and start of the read "
                             "(seamless or idle), one a read, in stream order")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-bit", type=float, required=True,
                        help="time at the DRAM of the first bit driven, history included, s")
    parser.add_argument("--history", type=int, required=True, help="bits driven ahead of the compared bits")
    parser.add_argument("--trailing", type=int, required=True, help="bits driven after the compared bits")
    parser.add_argument("--ui", type=float, default=UI)
    parser.add_argument("--seed", type=int, default=1, help="mismatch seed of the reads given as runs")
    parser.add_argument("--seed-run", action="append", default=[], metavar="SEED:TABLE:SENT:START",
                        help="a read at another mismatch seed, kept out of every figure but its seed's")
    parser.add_argument("--idle-first-both", action="store_true",
                        help="fail unless each sampler takes the first 1 of some idle read")
    for side in SIDES:
        parser.add_argument(f"--sampler-setup-{side}-ps", type=float, required=True)
        parser.add_argument(f"--sampler-hold-{side}-ps", type=float, required=True)
    parser.add_argument("--model-width-ui", type=float,
                        help="model eye width at the receiver input, interference alone")
    parser.add_argument("--model-width-dj-ui", type=float,
                        help="model eye width at the receiver input with its assumed DJ")
    parser.add_argument("--model-height-mv", type=float)
    parser.add_argument("--model-setup-ps", type=float, help="model's setup margin of the trained strobe")
    parser.add_argument("--model-hold-ps", type=float, help="model's hold margin of the trained strobe")
    args = parser.parse_args(argv)
    try:
        if args.history < 1 or args.trailing < 1:
            raise MeasureError("at least one history bit and one trailing bit are needed to label the eye")
        runs = []
        starts = []
        for given in args.runs:
            if given.count(":") != 2:
                raise MeasureError(f"run '{given}' is not TABLE:SENT:START")
            table_path, sent_path, start = given.split(":")
            if start not in STARTS:
                raise MeasureError(f"run '{given}' starts '{start}', not {' or '.join(STARTS)}")
            table = read_table(table_path)
            driven = read_bits(sent_path)
            if len(driven) <= args.history + args.trailing:
                raise MeasureError(f"{sent_path} holds {len(driven)} bits, no more than the "
                                   f"{args.history} history and {args.trailing} trailing bits")
            if start == "idle" and any(driven[:args.history]):
                raise MeasureError(f"{sent_path} drives history bits, but its read starts from an idle DQ")
            runs.append((table_path, table, driven))
            starts.append(start)
        for start in STARTS:
            if start not in starts:
                raise MeasureError(f"no read starts {start}, so its margins cannot be measured")
        seed_runs = {}
        for given in args.seed_run:
            if given.count(":") != 3:
                raise MeasureError(f"seed run '{given}' is not SEED:TABLE:SENT:START")
            seed, table_path, sent_path, start = given.split(":")
            if not seed.isdigit() or int(seed) == args.seed:
                raise MeasureError(f"seed run '{given}' needs a seed other than {args.seed}")
            if start not in STARTS:
                raise MeasureError(f"seed run '{given}' starts '{start}', not {' or '.join(STARTS)}")
            driven = read_bits(sent_path)
            if len(driven) <= args.history + args.trailing:
                raise MeasureError(f"{sent_path} holds {len(driven)} bits, no more than the history and trailing bits")
            if start == "idle" and any(driven[:args.history]):
                raise MeasureError(f"{sent_path} drives history bits, but its read starts from an idle DQ")
            seed_runs.setdefault(int(seed), []).append((table_path, read_table(table_path), driven, start))
        aperture = {side: (getattr(args, f"sampler_setup_{side}_ps"), getattr(args, f"sampler_hold_{side}_ps"))
                    for side in SIDES}
        print(f"lane_measure: {len(runs)} reads, every figure from the schematic (transistor lane)",
              file=sys.stderr)
        ui = args.ui
        period = 2 * ui

        # Check the words of every read
        errors = bits = missing = extra = 0
        setups = []
        holds = []
        highs = []
        for index, (path, table, driven) in enumerate(runs):
            compared = driven[args.history:len(driven) - args.trailing]
            start = args.first_bit + args.history * ui
            words = capture_words(table, args.vdd, start=start)
            run_errors, run_bits, run_missing, run_extra = check_bits(words, compared)
            print(f"lane_measure: read {index}: {run_errors} errors in {run_bits} bits, "
                  f"{run_missing} words missing, {run_extra} extra", file=sys.stderr)
            setup, hold = word_timing(table, args.vdd, start=start)
            setups.append(setup)
            holds.append(hold)
            highs.extend(clock_high_times(table, args.vdd, start=start))
            errors += run_errors
            bits += run_bits
            missing += run_missing
            extra += run_extra
        print(f"errors = {errors}")
        print(f"bits = {bits}")
        print(f"words_missing = {missing}")
        print(f"words_extra = {extra}")
        print(f"word_setup_ps = {min(setups) * 1e12:.2f}")
        print(f"word_hold_ps = {min(holds) * 1e12:.2f}")
        print(f"word_clock_high_ps = {min(highs) * 1e12:.2f}")

        # Label the eyes of every read
        sampler_eyes = []
        receiver_eyes = []
        for path, table, driven in runs:
            time = column(table, "time")
            first = args.history
            last = len(driven) - args.trailing
            sampler = column(table, "sampler_d") - column(table, "sampler_d_b")
            sampler_eyes.append(Eye(time, sampler, driven, args.first_bit, ui, first, last,
                                    name=f"sampler input of {path}"))
            receiver = column(table, "receiver_in") - column(table, "receiver_vref")
            receiver_eyes.append(Eye(time, receiver, driven, args.first_bit, ui, first, last,
                                     name=f"receiver input of {path}"))

        # Sampler-input eye
        crossing_count = sum(eye.counts()[0] for eye in sampler_eyes)
        transition_count = sum(eye.counts()[1] for eye in sampler_eyes)
        width, centre, _ = eye_figures(sampler_eyes)
        print(f"sampler_crossings = {crossing_count}")
        print(f"sampler_transitions = {transition_count}")
        print(f"eye_width_ui = {width / ui:.4f}")

        # Setup and hold of each sampler for each start
        margins = {(start, side): [] for start in STARTS for side in SIDES}
        capture = {side: [] for side in SIDES}
        capture_changes = {side: 0 for side in SIDES}
        idle_first = []
        duty_first = []
        duty_steady = []
        offsets = []
        for eye, (path, table, driven), start in zip(sampler_eyes, runs, starts):
            time = column(table, "time")
            count = len(driven) - args.history - args.trailing
            strobe_rises = crossings(time, column(table, "strobe"), args.vdd / 2, +1)
            strobe_b_rises = crossings(time, column(table, "strobe_b"), args.vdd / 2, +1)
            rise = sampling_margins(eye, strobe_rises, args.history % 2, args.history, count)
            fall = sampling_margins(eye, strobe_b_rises, (args.history + 1) % 2, args.history, count)
            for side, paired in (("rise", rise), ("fall", fall)):
                margins[(start, side)].extend((path, *item) for item in paired)
                margin, changes = capture_margin(table, args.vdd, side, np.array([edge for _, edge, _, _ in paired]))
                capture[side].append(margin)
                capture_changes[side] += changes
            if start == "idle":
                idle_first.append((path, idle_first_one(driven, args.history, {"rise": rise, "fall": fall})))
            duty = strobe_duty(np.array([edge for _, edge, _, _ in rise]), strobe_b_rises, period)
            duty_first.append(duty[0])
            duty_steady.extend(duty[1:])
            for k, edge, _, _ in rise + fall:
                offsets.append(edge - (eye.boundary_time(k) + centre))

        setup_ps = {}
        hold_ps = {}
        for start in STARTS:
            for side in SIDES:
                paired = margins[(start, side)]
                setup_ps[(start, side)] = worst([item[3] for item in paired], "setup") * 1e12 - aperture[side][0]
                hold_ps[(start, side)] = worst([item[4] for item in paired], "hold") * 1e12 - aperture[side][1]
                for kind, index in (("setup", 3), ("hold", 4)):
                    path, k, edge, _, _ = min((item for item in paired if item[index] is not None),
                                              key=lambda item: item[index])
                    print(f"lane_measure: worst {kind} of the {side} sampler from {start}: bit "
                          f"{k - args.history} of {path}, edge at {edge * 1e12:.1f} ps", file=sys.stderr)
        for side in SIDES:
            print(f"sampling_edges_{side} = {sum(len(margins[(start, side)]) for start in STARTS)}")
        for start in STARTS:
            for side in SIDES:
                print(f"setup_margin_{start}_{side}_ps = {setup_ps[(start, side)]:.2f}")
                print(f"hold_margin_{start}_{side}_ps = {hold_ps[(start, side)]:.2f}")
        for start in STARTS:
            print(f"setup_margin_{start}_ps = {min(setup_ps[(start, side)] for side in SIDES):.2f}")
            print(f"hold_margin_{start}_ps = {min(hold_ps[(start, side)] for side in SIDES):.2f}")
        for side in SIDES:
            print(f"setup_margin_{side}_ps = {min(setup_ps[(start, side)] for start in STARTS):.2f}")
            print(f"hold_margin_{side}_ps = {min(hold_ps[(start, side)] for start in STARTS):.2f}")
        for side in SIDES:
            print(f"sampler_setup_{side}_ps = {aperture[side][0]:.2f}")
            print(f"sampler_hold_{side}_ps = {aperture[side][1]:.2f}")
        setup_margin = min(setup_ps.values())
        hold_margin = min(hold_ps.values())
        print(f"setup_margin_ps = {setup_margin:.2f}")
        print(f"hold_margin_ps = {hold_margin:.2f}")

        # Strobe duty, first cycle of each read apart
        duty = np.array(duty_first + duty_steady) * 1e12
        print(f"strobe_half_period_min_ps = {duty.min() + period * 0.5e12:.2f}")
        print(f"strobe_half_period_max_ps = {duty.max() + period * 0.5e12:.2f}")
        print(f"strobe_duty_error_ps = {np.abs(duty).max():.2f}")
        print(f"strobe_duty_error_first_ps = {signed_worst(duty_first, 'first cycle') * 1e12:.2f}")
        print(f"strobe_duty_error_steady_ps = {signed_worst(duty_steady, 'later cycle') * 1e12:.2f}")
        print(f"strobe_to_eye_centre_ps = {float(np.mean(offsets)) * 1e12:.2f}")
        measured_point = (setup_margin - hold_margin) / 2
        print(f"sampling_point_ps = {measured_point:.2f}")

        # Sampler q to the deserializer's capture clock
        for side in SIDES:
            print(f"capture_changes_{side} = {capture_changes[side]}")
            print(f"capture_margin_{side}_ps = {min(capture[side]) * 1e12:.2f}")

        # Margins of the first 1 after idle, by the sampler that takes it
        for side in SIDES:
            taken = [(path, item) for path, item in idle_first if item[0] == side]
            if not taken:
                if args.idle_first_both:
                    raise MeasureError(f"no idle read starts its first 1 on the {side} sampler")
                print(f"lane_measure: no idle read starts its first 1 on the {side} sampler", file=sys.stderr)
                continue
            for path, (_, k, setup, hold) in taken:
                print(f"lane_measure: first 1 after idle on the {side} sampler: bit {k - args.history} of {path}",
                      file=sys.stderr)
            setup = worst([item[2] for _, item in taken], "setup") * 1e12 - aperture[side][0]
            hold = worst([item[3] for _, item in taken], "hold") * 1e12 - aperture[side][1]
            print(f"setup_margin_idle_first_{side}_ps = {setup:.2f}")
            print(f"hold_margin_idle_first_{side}_ps = {hold:.2f}")

        # Figures at each seed and at the seed with the largest steady duty error
        if seed_runs:
            seeds = {args.seed: seed_figures([seed_read(path, table, driven, start, args)
                                              for (path, table, driven), start in zip(runs, starts)], aperture)}
            for seed, reads in sorted(seed_runs.items()):
                found = [seed_read(*read, args) for read in reads]
                for (path, *_), read in zip(reads, found):
                    cycles = " ".join(f"{value * 1e12:+.2f}" for value in read["duty_first"] + read["duty_steady"])
                    print(f"lane_measure: seed {seed}, {path}: strobe duty error by cycle {cycles} ps", file=sys.stderr)
                    for side in SIDES:
                        k, _, setup, hold = read[side][0]
                        print(f"lane_measure: seed {seed}, {path}: first bit of the {side} sampler (bit "
                              f"{k - args.history}) setup {fmt_ps(setup)}, hold {fmt_ps(hold)} before its aperture",
                              file=sys.stderr)
                    if read["idle_first"] is not None:
                        side, k, setup, hold = read["idle_first"]
                        print(f"lane_measure: seed {seed}, {path}: first 1 after idle is bit {k - args.history} on the "
                              f"{side} sampler, setup {fmt_ps(setup)}, hold {fmt_ps(hold)} before its aperture",
                              file=sys.stderr)
                seeds[seed] = seed_figures(found, aperture)
            for seed in sorted(seeds):
                print_seed(f"seed{seed}", seeds[seed])
            chosen = largest_duty_seed({seed: figures for seed, figures in seeds.items()})
            print(f"worst_duty_seed = {chosen}")
            print_seed("worst_duty", seeds[chosen])

        # Data path from the receiver input to the sampler input
        delays = []
        for receiver, sampler in zip(receiver_eyes, sampler_eyes):
            delays.extend(data_path_delays(receiver, sampler))
        rise_delay, fall_delay, difference, spread = rise_fall_figures(delays)
        print(f"data_rise_delay_ps = {rise_delay * 1e12:.2f}")
        print(f"data_fall_delay_ps = {fall_delay * 1e12:.2f}")
        print(f"data_rise_fall_difference_ps = {difference * 1e12:.2f}")
        print(f"data_delay_spread_ps = {spread * 1e12:.2f}")

        # Receiver-input eye
        receiver_width, _, receiver_height = eye_figures(receiver_eyes)
        print(f"receiver_crossings = {sum(eye.counts()[0] for eye in receiver_eyes)}")
        print(f"receiver_eye_width_ui = {receiver_width / ui:.4f}")
        print(f"receiver_eye_height_mv = {receiver_height * 1e3:.2f}")

        # Model against transistors
        given = [args.model_width_ui, args.model_height_mv, args.model_setup_ps, args.model_hold_ps]
        if all(value is not None for value in given):
            print(f"model_eye_width_ui = {args.model_width_ui:.4f}")
            print(f"model_eye_height_mv = {args.model_height_mv:.2f}")
            print(f"width_error_pct = "
                  f"{percent_error(args.model_width_ui, receiver_width / ui, 'width'):.2f}")
            print(f"height_error_pct = "
                  f"{percent_error(args.model_height_mv, receiver_height * 1e3, 'height'):.2f}")
            if args.model_width_dj_ui is not None:
                print(f"width_error_dj_pct = "
                      f"{percent_error(args.model_width_dj_ui, receiver_width / ui, 'width'):.2f}")
            model_point = (args.model_setup_ps - args.model_hold_ps) / 2
            print(f"model_setup_margin_ps = {args.model_setup_ps:.2f}")
            print(f"model_hold_margin_ps = {args.model_hold_ps:.2f}")
            print(f"model_sampling_point_ps = {model_point:.2f}")
            print(f"centre_offset_ps = {model_point - measured_point:.2f}")
        elif any(value is not None for value in given):
            raise MeasureError("the model comparison needs its eye width, eye height, setup and hold margins")
        else:
            print("lane_measure: no model figures given, so the model is not compared", file=sys.stderr)

        # Energy over the compared bits at the sampler input
        dq_path = 0.0
        strobe_path = 0.0
        termination = 0.0
        for eye, (path, table, driven) in zip(sampler_eyes, runs):
            time = column(table, "time")
            count = len(driven) - args.history - args.trailing
            start = eye.boundary_time(args.history)
            stop = start + count * ui
            dq_path += supply_energy(time, [column(table, "i_vdd_dq")], [1.0], args.vdd, start, stop)
            strobe_path += supply_energy(time, [column(table, "i_vdd_dqs")], [1.0 / 8.0], args.vdd, start, stop)
            termination += dissipated(time, column(table, "termination_v"),
                                      column(table, "termination_i"), start, stop)
        print(f"energy_pj_bit = {(dq_path + strobe_path) / bits * 1e12:.4f}")
        print(f"dq_path_pj_bit = {dq_path / bits * 1e12:.4f}")
        print(f"strobe_path_pj_bit = {strobe_path / bits * 1e12:.4f}")
        print(f"termination_pj_bit = {termination / bits * 1e12:.4f}")

        # Power-down between reads
        try:
            figures = power_down.lane_figures([(table, start) for (_, table, _), start in zip(runs, starts)],
                                              args.vdd, (dq_path + strobe_path) / bits)
        except power_down.MeasureError as error:
            raise MeasureError(f"power-down: {error}") from None
        for name, value in figures.items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    except MeasureError as error:
        print(f"lane_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
