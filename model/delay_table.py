"""Delay line tables"""

import argparse
import math
import sys

FINE_STEPS = 8


class TableError(Exception):
    pass


# Waveforms and crossings

def read_waveform(path):
    """Read time, input and output columns as written by ngspice wrdata."""
    time, vin, vout = [], [], []
    try:
        handle = open(path)
    except OSError as error:
        raise TableError(f"cannot read waveform {path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not _is_number(fields[0]):
                continue
            if len(fields) < 3:
                raise TableError(f"{path}:{number}: expected time, input and output")
            try:
                values = [float(field) for field in fields[:3]]
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable number")
            time.append(values[0])
            vin.append(values[1])
            vout.append(values[2])
    if len(time) < 2:
        raise TableError(f"{path}: no waveform")
    return time, vin, vout


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def crossings(time, value, level):
    """Return the rising and falling crossing times of level, interpolated."""
    rising, falling = [], []
    for index in range(1, len(time)):
        before, after = value[index - 1], value[index]
        if (before < level) == (after < level):
            continue
        fraction = (level - before) / (after - before)
        instant = time[index - 1] + fraction * (time[index] - time[index - 1])
        (rising if after >= level else falling).append(instant)
    return rising, falling


def edge_delays(time, vin, vout, level, count):
    """Pair the n-th input edge with the n-th output edge of the same sense."""
    in_rise, in_fall = crossings(time, vin, level)
    out_rise, out_fall = crossings(time, vout, level)
    for name, edges in (("input rising", in_rise), ("input falling", in_fall),
                        ("output rising", out_rise), ("output falling", out_fall)):
        if len(edges) != count:
            raise TableError(f"{name} edges: {len(edges)} found, {count} expected")
    delays = []
    for index in range(count):
        rise = out_rise[index] - in_rise[index]
        fall = out_fall[index] - in_fall[index]
        if rise <= 0 or fall <= 0:
            raise TableError(f"edge {index}: output before input, edges out of step")
        delays.append((rise, fall))
    return delays


def read_columns(path, count):
    """Read time and count value columns as written by wrdata with one time scale."""
    time, columns = [], [[] for _ in range(count)]
    try:
        handle = open(path)
    except OSError as error:
        raise TableError(f"cannot read waveform {path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not _is_number(fields[0]):
                continue
            if len(fields) != count + 1:
                raise TableError(f"{path}:{number}: expected time and {count} values, found {len(fields)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable number")
            time.append(values[0])
            for column, value in zip(columns, values[1:]):
                column.append(value)
    if len(time) < 2:
        raise TableError(f"{path}: no waveform")
    return time, columns


def _edges(time, value, level, count, name, shortest=0.0):
    rising, falling = crossings(time, value, level)
    if shortest > 0:
        pulses = [(rise, fall) for rise, fall in zip(rising, [f for f in falling if f > rising[0]] if rising else [])
                  if fall - rise >= shortest]
        rising, falling = [rise for rise, _ in pulses], [fall for _, fall in pulses]
    for sense, edges in (("rising", rising), ("falling", falling)):
        if len(edges) != count:
            raise TableError(f"{name} {sense} edges: {len(edges)} found, {count} expected")
    return rising, falling


def tap_delays(time, vin, vout, taps, level, fines, selected, inverted=False):
    """Compose the delay of every tap at each pulse's fine code.

    Every pulse's edges are timed at the chain node of each tap. The tree delay
    of a pulse is its output edge less the edge at its selected tap's node. A
    tap selected in the run is composed with its own mean tree delay, any
    other tap with the mean over the run. With inverted set, a node falls when
    the input rises. Returns the table and the measured codes with their tree
    delays, in seconds.
    """
    count = len(fines)
    if len(selected) != count:
        raise TableError(f"{len(selected)} selected taps for {count} pulses")
    if len(set(zip(fines, selected))) != count:
        raise TableError("a code is repeated in one run")
    for tap in selected:
        if not 0 <= tap < len(taps):
            raise TableError(f"selected tap {tap} is outside the {len(taps)} recorded taps")
    in_rise, in_fall = _edges(time, vin, level, count, "input")
    # Drop output glitches shorter than half a pulse, which a tap change between pulses can leave.
    shortest = 0.5 * min(fall - rise for rise, fall in zip(in_rise, in_fall))
    out_rise, out_fall = _edges(time, vout, level, count, "output", shortest)
    nodes = [_edges(time, values, level, count, f"tap {index}") for index, values in enumerate(taps)]
    if inverted:
        nodes = [(falling, rising) for rising, falling in nodes]

    trees, by_tap = [], {}
    for pulse, tap in enumerate(selected):
        tree = (out_rise[pulse] - nodes[tap][0][pulse], out_fall[pulse] - nodes[tap][1][pulse])
        if min(tree) <= 0:
            raise TableError(f"pulse {pulse}: output before the selected tap, edges out of step")
        trees.append(tree)
        by_tap.setdefault(tap, []).append(tree)
    mean = lambda group: tuple(sum(tree[edge] for tree in group) / len(group) for edge in (0, 1))
    overall = mean(trees)
    own = {tap: mean(group) for tap, group in by_tap.items()}

    table, measured = {}, []
    for pulse, fine in enumerate(fines):
        for index, (rising, falling) in enumerate(nodes):
            rise = rising[pulse] - in_rise[pulse]
            fall = falling[pulse] - in_fall[pulse]
            if rise <= 0 or fall <= 0:
                raise TableError(f"pulse {pulse}: tap {index} before the input, edges out of step")
            tree = own.get(index, overall)
            code = index * FINE_STEPS + fine
            if code not in table:
                table[code] = (rise + tree[0], fall + tree[1])
    for pulse, (fine, tap) in enumerate(zip(fines, selected)):
        code = tap * FINE_STEPS + fine
        table[code] = (out_rise[pulse] - in_rise[pulse], out_fall[pulse] - in_fall[pulse])
        measured.append((code, *trees[pulse]))
    return table, measured


# Tables

def read_table(path):
    """Read a code table: lines of code, rising delay and falling delay in ps."""
    table = {}
    try:
        handle = open(path)
    except OSError as error:
        raise TableError(f"cannot read table {path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#")[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 3:
                raise TableError(f"{path}:{number}: expected code, rise and fall")
            try:
                code = int(fields[0])
                rise, fall = float(fields[1]), float(fields[2])
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable entry")
            if not (math.isfinite(rise) and math.isfinite(fall)):
                raise TableError(f"{path}:{number}: delay is not finite")
            if code in table:
                raise TableError(f"{path}:{number}: code {code} twice")
            table[code] = (rise, fall)
    if not table:
        raise TableError(f"{path}: empty table")
    return table


def write_table(path, codes, delays):
    with open(path, "w") as handle:
        for code, (rise, fall) in zip(codes, delays):
            handle.write(f"{code} {rise * 1e12:.4f} {fall * 1e12:.4f}\n")


def tree_spread(tables):
    """Largest spread of the tree delay over every measured code, either edge, in ps."""
    rises = [entry[0] for table in tables for entry in table.values()]
    falls = [entry[1] for table in tables for entry in table.values()]
    if not rises:
        raise TableError("no tree delay measured")
    return max(max(rises) - min(rises), max(falls) - min(falls))


# Figures

def _pairs(table, fine):
    """Consecutive code pairs present in a table, with their kind."""
    for code in sorted(table):
        if code + 1 not in table:
            continue
        kind = "carry" if code % fine == fine - 1 else "fine"
        yield code, code + 1, kind


def figures(nominal, seeded=(), codes=None, fine=FINE_STEPS):
    """Step, range, reversals, carry steps and fine span ratio in ps."""
    if codes is not None:
        missing = [code for code in range(codes) if code not in nominal]
        if missing:
            raise TableError(f"nominal table misses {len(missing)} codes, first {missing[0]}")
    last = max(nominal)
    if last < 2 * fine - 1 or 0 not in nominal:
        raise TableError("nominal table must start at code 0 and span two taps")

    steps, carries, ratios = [], [], []
    reversals = 0
    for table in [nominal, *seeded]:
        for low, high, kind in _pairs(table, fine):
            changes = [table[high][edge] - table[low][edge] for edge in (0, 1)]
            steps.extend(abs(change) for change in changes)
            if min(changes) < 0:
                reversals += 1
            if kind == "carry":
                carries.extend(changes)
        for code in sorted(table):
            if code % fine:
                continue
            top, following = code + fine - 1, code + fine
            if top in table and following in table:
                for edge in (0, 1):
                    coarse = table[following][edge] - table[code][edge]
                    if coarse <= 0:
                        raise TableError(f"coarse step at code {code} is not positive")
                    ratios.append((table[top][edge] - table[code][edge]) / coarse)
    if not carries or not ratios:
        raise TableError("no carry pair in the tables")

    span = min(nominal[last][edge] - nominal[0][edge] for edge in (0, 1))
    return {
        "step_ps": max(steps),
        "range_ps": span,
        "reversals": reversals,
        "carry_min_ps": min(carries),
        "carry_max_ps": max(carries),
        "fine_span_ratio_min": min(ratios),
        "fine_span_ratio_max": max(ratios),
    }


# Command line

def _delays(options):
    time, vin, vout = read_waveform(options.waveform)
    codes = [int(code) for code in options.codes.split(",")]
    delays = edge_delays(time, vin, vout, options.level, len(codes))
    write_table(options.output, codes, delays)
    print(f"delay_table: {len(codes)} codes from {options.waveform}", file=sys.stderr)


def _taps(options):
    time, columns = read_columns(options.waveform, options.taps + 2)
    fines = [int(fine) for fine in options.fines.split(",")]
    selected = [int(tap) for tap in options.selected.split(",")]
    table, measured = tap_delays(time, columns[0], columns[1], columns[2:], options.level, fines,
                                 selected, options.inverted)
    codes = sorted(table)
    write_table(options.output, codes, [table[code] for code in codes])
    with open(options.tree, "w") as handle:
        for code, rise, fall in measured:
            handle.write(f"{code} {rise * 1e12:.4f} {fall * 1e12:.4f}\n")
    print(f"delay_table: {len(codes)} codes from {options.waveform}, "
          f"{len(measured)} through the tree", file=sys.stderr)


def _figures(options):
    nominal = read_table(options.nominal)
    seeded = [read_table(path) for path in options.seeded]
    result = figures(nominal, seeded, options.codes, options.fine)
    if options.trees:
        result["tree_spread_ps"] = tree_spread([read_table(path) for path in options.trees])
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="delay_table")
    commands = parser.add_subparsers(dest="command", required=True)
    delays = commands.add_parser("delays", help="code table from an input and output waveform")
    delays.add_argument("waveform")
    delays.add_argument("output")
    delays.add_argument("--level", type=float, required=True)
    delays.add_argument("--codes", required=True)
    taps = commands.add_parser("taps", help="composed code table from every tap node of one run")
    taps.add_argument("waveform")
    taps.add_argument("output")
    taps.add_argument("--tree", required=True)
    taps.add_argument("--level", type=float, required=True)
    taps.add_argument("--fines", required=True)
    taps.add_argument("--selected", required=True, help="selected tap of each pulse")
    taps.add_argument("--taps", type=int, required=True)
    taps.add_argument("--inverted", action="store_true", help="tap nodes fall when the input rises")
    result = commands.add_parser("figures", help="figures from a nominal and seeded tables")
    result.add_argument("nominal")
    result.add_argument("seeded", nargs="*")
    result.add_argument("--codes", type=int)
    result.add_argument("--fine", type=int, default=FINE_STEPS)
    result.add_argument("--trees", nargs="*", default=[])
    options = parser.parse_args(argv)
    try:
        {"delays": _delays, "taps": _taps, "figures": _figures}[options.command](options)
    except TableError as error:
        print(f"delay_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
