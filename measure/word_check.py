#!/usr/bin/env python3
"""Deserializer word check and sampler timing measurements"""

import argparse
import sys

import numpy as np


class MeasureError(Exception):
    pass


def read_table(path, names):
    # read an ngspice wrdata file written with wr_vecnames and wr_singlescale
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError("cannot read %s: %s" % (path, error.strerror))
    if not header or header[0] != "time":
        raise MeasureError("%s has no 'time' header line" % path)
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise MeasureError("%s holds a line that is not numbers" % path)
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError("%s has %d columns under %d names or too few rows" % (path, data.shape[-1] if data.ndim == 2 else 0, len(header)))
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    table = {"time": columns["time"]}
    for name in names:
        key = "v(%s)" % name.lower()
        if key not in columns and name.lower() not in columns:
            raise MeasureError("%s has no column for %s" % (path, name))
        table[name] = columns.get(key, columns.get(name.lower()))
    return table


def crossings(time, values, level, direction):
    # interpolated times where values cross level, direction +1 rising or -1 falling
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def all_crossings(time, values, level):
    times = np.concatenate([crossings(time, values, level, 1), crossings(time, values, level, -1)])
    return np.sort(times)


def level_at(time, values, when, vdd):
    # logic level of a node at a time
    return int(np.interp(when, time, values) > vdd / 2)


# strobe driver

def strobe_figures(table, vdd, start):
    time = table["time"]
    rise = {name: crossings(time, table[name], vdd / 2, 1) for name in ("strobe", "strobe_b")}
    fall = {name: crossings(time, table[name], vdd / 2, -1) for name in ("strobe", "strobe_b")}
    rise = {name: times[times > start] for name, times in rise.items()}
    fall = {name: times[times > start] for name, times in fall.items()}
    if min(len(times) for times in list(rise.values()) + list(fall.values())) < 2:
        raise MeasureError("fewer than two strobe edges after %.3g s" % start)

    # pair each edge with the nearest opposite edge of the complement
    def mismatch(first, second):
        worst = 0.0
        for when in first:
            nearest = second[np.argmin(np.abs(second - when))]
            if abs(nearest - when) > 60e-12:
                raise MeasureError("no complementary edge within 60 ps of %.4g s" % when)
            worst = max(worst, abs(nearest - when))
        return worst

    skew_rise = mismatch(rise["strobe"], fall["strobe_b"])
    skew_fall = mismatch(fall["strobe"], rise["strobe_b"])

    # measure 20 to 80 % edges
    def edge(name, direction):
        values = table[name]
        low = crossings(time, values, 0.2 * vdd, direction)
        high = crossings(time, values, 0.8 * vdd, direction)
        first, last = (low, high) if direction > 0 else (high, low)
        worst = 0.0
        for when in first[first > start]:
            later = last[last > when]
            if not len(later):
                continue
            worst = max(worst, later[0] - when)
        return worst

    edges = [edge(name, direction) for name in ("strobe", "strobe_b") for direction in (1, -1)]
    if min(edges) <= 0:
        raise MeasureError("an output edge could not be measured")
    return {
        "strobe_skew_ps": 1e12 * max(skew_rise, skew_fall),
        "strobe_skew_rise_ps": 1e12 * skew_rise,
        "strobe_skew_fall_ps": 1e12 * skew_fall,
        "strobe_edge_ps": 1e12 * max(edges),
    }


# sampler setup and hold

def sampler_points(table, vdd, start, kind):
    # offset and clock to q of every measured decision, None for a failed one
    time = table["time"]
    clock_edges = crossings(time, table["clock"], vdd / 2, 1)
    clock_edges = clock_edges[clock_edges > start]
    data_edges = all_crossings(time, table["d"], vdd / 2)
    output_edges = all_crossings(time, table["q"], vdd / 2)
    points = []
    for when in clock_edges:
        near = data_edges[np.abs(data_edges - when) < 110e-12]
        if len(near) == 0:
            continue
        if kind == "setup" and len(near) == 1:
            offset = when - near[0]
            expected = level_at(time, table["d"], near[0] + 15e-12, vdd)
        elif kind == "hold" and len(near) == 2:
            offset = near[1] - when
            expected = level_at(time, table["d"], 0.5 * (near[0] + near[1]), vdd)
        else:
            raise MeasureError("clock edge at %.4g s has %d data edges near it, which a %s sweep never makes" % (when, len(near), kind))
        before = level_at(time, table["q"], when, vdd)
        after = level_at(time, table["q"], when + 120e-12, vdd)
        later = output_edges[(output_edges > when) & (output_edges < when + 120e-12)]
        if before == expected:
            raise MeasureError("q already held the tested bit before the clock edge at %.4g s" % when)
        if after != expected or not len(later):
            points.append((offset, None, expected))
        else:
            points.append((offset, later[0] - when, expected))
    if not points:
        raise MeasureError("no %s decision found after %.3g s" % (kind, start))
    return points


def limit_offset(points, growth=0.1):
    # smallest offset before clock to q grows by growth or the decision fails
    ordered = sorted(points, key=lambda point: -point[0])
    nominal = ordered[0][1]
    if nominal is None:
        raise MeasureError("the largest offset %.3g s already fails" % ordered[0][0])
    bound = (1 + growth) * nominal
    good = ordered[0]
    for point in ordered[1:]:
        offset, delay = point[0], point[1]
        if delay is not None and delay <= bound:
            good = point
            continue
        if delay is None:
            return good[0], nominal
        fraction = (bound - good[1]) / (delay - good[1])
        return good[0] + fraction * (offset - good[0]), nominal
    raise MeasureError("clock to q never grew by %d %% over the swept offsets" % round(100 * growth))


def aperture(points):
    # worst limit over both captured levels
    limits, nominals = [], []
    for level in (0, 1):
        chosen = [point for point in points if point[2] == level]
        if not chosen:
            raise MeasureError("no decision to level %d was swept" % level)
        limit, nominal = limit_offset(chosen)
        limits.append(limit)
        nominals.append(nominal)
    return max(limits), max(nominals)


# sampler q against the deserializer's capture clock

def capture_margins(time, q, sampling, captures, vdd):
    """Margin of every q change to the capture clock edge that takes it.

    sampling holds the rising edges of the sampler's clock and captures the
    rising edges of every clock that takes q. A cycle runs from one sampling
    edge to the next (the last one for the median period). Its margin is the
    first capture edge inside it less the last q crossing inside it, positive
    when q settles first. Cycles in which q does not change set no margin.
    Returns a list of (sampling edge, last q crossing, capture edge, margin).
    """
    sampling = np.sort(np.asarray(sampling, dtype=float))
    captures = np.sort(np.asarray(captures, dtype=float))
    if len(sampling) < 2:
        raise MeasureError("fewer than two sampling edges, so no cycle can be formed")
    period = float(np.median(np.diff(sampling)))
    changes = all_crossings(time, q, vdd / 2)
    results = []
    for index, edge in enumerate(sampling):
        end = sampling[index + 1] if index + 1 < len(sampling) else edge + period
        settled = changes[(changes > edge) & (changes < end)]
        if not len(settled):
            continue
        taken = captures[(captures > edge) & (captures < end)]
        if not len(taken):
            raise MeasureError("q changes at %.4g s but no capture edge follows the sampling edge at %.4g s"
                               % (settled[-1], edge))
        results.append((edge, settled[-1], taken[0], taken[0] - settled[-1]))
    if not results:
        raise MeasureError("q never changes after a sampling edge")
    return results


def capture_figures(table, vdd, start):
    # worst margin of each sampler's q to its capture clock, after start
    time = table["time"]

    def rises(name):
        edges = crossings(time, table[name], vdd / 2, 1)
        return edges[edges > start]

    # The rise sampler's q is taken on sample_rise. The fall sampler's q is taken on load
    # (word7, the same strobe_b edge) and on the next sample_rise (the fall shift register).
    figures = {}
    for side, clock, clocks in (("rise", "strobe", ["sample_rise"]), ("fall", "strobe_b", ["load", "sample_rise"])):
        captures = np.concatenate([rises(name) for name in clocks])
        found = capture_margins(time, table["q_" + side], rises(clock), captures, vdd)
        figures["capture_margin_%s_ps" % side] = 1e12 * min(margin for _, _, _, margin in found)
        figures["capture_changes_%s" % side] = len(found)
    return figures


# deserializer words

def expected_words(bits, first_every=2):
    if len(bits) % 8:
        raise MeasureError("%d bits do not make whole words" % len(bits))
    words = []
    for index in range(len(bits) // 8):
        word = [int(bit) for bit in bits[8 * index: 8 * index + 8]]
        words.append(word + [int(index % first_every == 0)])
    return words


def word_figures(table, vdd, start, bits):
    time = table["time"]
    names = ["word%d" % index for index in range(8)] + ["word_first"]
    expected = expected_words(bits)
    clock_edges = crossings(time, table["word_clock"], vdd / 2, 1)
    clock_edges = clock_edges[clock_edges > start]

    # sample every word at word_clock rising
    captured = [[level_at(time, table[name], when, vdd) for name in names] for when in clock_edges]
    words_ok = 0
    bit_errors = 0
    for index, word in enumerate(expected):
        if index >= len(captured):
            bit_errors += 8
            continue
        errors = sum(got != want for got, want in zip(captured[index][:8], word[:8]))
        bit_errors += errors
        if errors == 0 and captured[index][8] == word[8]:
            words_ok += 1
    extra = max(0, len(captured) - len(expected))

    # setup and hold of every output against word_clock rising
    changes = np.sort(np.concatenate([all_crossings(time, table[name], vdd / 2) for name in names]))
    changes = changes[changes > start]
    setups, holds = [], []
    for index, when in enumerate(clock_edges):
        previous = clock_edges[index - 1] if index else start
        before = changes[(changes > previous) & (changes <= when)]
        after = changes[changes > when]
        if len(before):
            setups.append(when - before[-1])
        if len(after) and index + 1 < len(clock_edges):
            holds.append(after[0] - when)
    if not setups or not holds:
        raise MeasureError("no word change found around word_clock, so setup and hold cannot be measured")
    return {
        "words_expected": len(expected),
        "words_seen": len(clock_edges),
        "words_extra": extra,
        "words_ok": words_ok,
        "bit_errors": bit_errors,
        "word_setup_ps": 1e12 * min(setups),
        "word_hold_ps": 1e12 * min(holds),
    }, captured


def main(arguments=None):
    parser = argparse.ArgumentParser(description="measure a bench waveform table")
    parser.add_argument("kind", choices=["strobe", "setup", "hold", "words", "capture"])
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--bits", default="")
    options = parser.parse_args(arguments)
    try:
        if options.kind == "strobe":
            figures = strobe_figures(read_table(options.tables[0], ["strobe", "strobe_b"]), options.vdd, options.start)
        elif options.kind in ("setup", "hold"):
            points = []
            for path in options.tables:
                points += sampler_points(read_table(path, ["clock", "d", "q"]), options.vdd, options.start, options.kind)
            limit, nominal = aperture(points)
            figures = {"sampler_%s_ps" % options.kind: 1e12 * limit, "sampler_clock_q_ps": 1e12 * nominal}
        elif options.kind == "capture":
            names = ["strobe", "strobe_b", "q_rise", "q_fall", "sample_rise", "load"]
            figures = capture_figures(read_table(options.tables[0], names), options.vdd, options.start)
        else:
            if not options.bits or set(options.bits) - {"0", "1"}:
                raise MeasureError("--bits must be a string of 0 and 1")
            names = ["word%d" % index for index in range(8)] + ["word_first", "word_clock"]
            figures, captured = word_figures(read_table(options.tables[0], names), options.vdd, options.start, options.bits)
            for index, word in enumerate(captured):
                print("# word %d: %s first %d" % (index, "".join(str(bit) for bit in word[:8]), word[8]))
    except MeasureError as error:
        print("word_check: %s" % error, file=sys.stderr)
        return 1
    for name, value in figures.items():
        print("%s = %.4g" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
