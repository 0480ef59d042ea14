"""DQ path delays from an ngspice table"""

import argparse
import sys

import numpy as np

COLUMNS = ("time", "v(dq_pad)", "v(vref)", "v(sampler_d)", "v(sampler_d_b)")


class MeasureError(Exception):
    pass


def load_table(path, names=COLUMNS):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: unparsed number in the data rows") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not a number")
    table = {}
    for name in names:
        if name not in header:
            raise MeasureError(f"{path}: no column {name}")
        table[name] = rows[:, header.index(name)]
    if np.any(np.diff(table[names[0]]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time_s, volts, level=0.0):
    """Interpolated crossings of level: times (s) and +1 rising, -1 falling."""
    above = volts > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = volts[index], volts[index + 1]
    times = time_s[index] + (level - v0) / (v1 - v0) * (time_s[index + 1] - time_s[index])
    return times, np.where(v1 > v0, 1, -1)


def sent_edges(bits):
    """Edges of a bit list driven from low and returned low after it: bit index, +1 or -1,
    and the length of the run that the edge ends."""
    if not bits or any(bit not in (0, 1) for bit in bits):
        raise MeasureError(f"bits must be a list of 0 and 1, got {bits!r}")
    edges = []
    level = 0
    run = None
    for index, bit in enumerate(list(bits) + [0]):
        if bit != level:
            edges.append((index, 1 if bit else -1, run))
            level = bit
            run = 1
        elif run is not None:
            run += 1
    return edges


def path_edges(time_s, pad_v, vref_v, d_v, d_b_v, bits, first_bit_s, ui_s):
    """Delay (s) of every sent edge from the pad's vref crossing to the d/d_b crossing.

    Each pad crossing is labelled with the sent edge it belongs to, so it must agree with the
    bits in count and direction, and lie within half a UI of the same channel delay as the
    others. The path is longer than a UI, so output crossings are paired with pad crossings
    by count after the first pad crossing.
    """
    sent = sent_edges(bits)
    pad_times, pad_directions = crossings(time_s, pad_v - vref_v)
    keep = pad_times > first_bit_s - ui_s / 2
    pad_times, pad_directions = pad_times[keep], pad_directions[keep]
    if pad_times.size != len(sent):
        raise MeasureError(f"{pad_times.size} pad crossings for {len(sent)} sent edges")
    directions = np.array([edge[1] for edge in sent])
    if np.any(pad_directions != directions):
        raise MeasureError("a pad crossing does not follow the sent bits")
    sent_times = first_bit_s + ui_s * np.array([edge[0] for edge in sent])
    lag = pad_times - sent_times
    if np.any(np.abs(lag - np.median(lag)) >= ui_s / 2):
        raise MeasureError("a pad crossing lies more than half a UI from its sent edge")

    out_times, out_directions = crossings(time_s, d_v - d_b_v)
    keep = out_times > pad_times[0]
    out_times, out_directions = out_times[keep], out_directions[keep]
    if out_times.size != pad_times.size:
        raise MeasureError(f"{pad_times.size} pad crossings but {out_times.size} sampler input crossings")
    if np.any(out_directions != pad_directions):
        raise MeasureError("a sampler input crossing of the wrong direction (inverted or lost edge)")
    delays = out_times - pad_times
    if np.any(delays <= 0):
        raise MeasureError("a sampler input crossing ahead of its pad crossing")
    if np.any(np.abs(delays - np.median(delays)) >= ui_s / 2):
        raise MeasureError("a sampler input crossing lies more than half a UI from the others")
    return [dict(bit=edge[0], rising=edge[1] > 0, run=edge[2], pad_s=float(pad), delay_s=float(delay))
            for edge, pad, delay in zip(sent, pad_times, delays)]


def summary(edges):
    """Mean rise and fall delays, their difference and the spread of every delay (ps)."""
    rising = [edge["delay_s"] for edge in edges if edge["rising"]]
    falling = [edge["delay_s"] for edge in edges if not edge["rising"]]
    if not rising or not falling:
        raise MeasureError("the bits need rising and falling edges")
    delays = [edge["delay_s"] for edge in edges]
    rise = float(np.mean(rising)) * 1e12
    fall = float(np.mean(falling)) * 1e12
    return dict(rise_delay_ps=rise, fall_delay_ps=fall, rise_fall_difference_ps=rise - fall,
                spread_ps=(max(delays) - min(delays)) * 1e12)


def parse_bits(text):
    if not text or any(character not in "01" for character in text):
        raise MeasureError(f"bits must be a string of 0 and 1, got '{text}'")
    return [int(character) for character in text]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--bits", required=True)
    parser.add_argument("--first-bit-ps", type=float, required=True)
    parser.add_argument("--ui-ps", type=float, default=125.0)
    args = parser.parse_args(argv)
    try:
        bits = parse_bits(args.bits)
        table = load_table(args.waves)
        edges = path_edges(table["time"], table["v(dq_pad)"], table["v(vref)"], table["v(sampler_d)"],
                           table["v(sampler_d_b)"], bits, args.first_bit_ps * 1e-12, args.ui_ps * 1e-12)
        figures = summary(edges)
    except MeasureError as error:
        print(f"data_path_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    for edge in edges:
        run = 0 if edge["run"] is None else edge["run"]
        print(f"edge = {edge['pad_s'] * 1e12:.4f} {int(edge['rising'])} {edge['delay_s'] * 1e12:.4f}"
              f" {edge['bit']} {run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
