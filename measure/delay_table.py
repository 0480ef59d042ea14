"""Delay line tables"""

import argparse
import math
import sys

FINE_STEPS = 8


class TableError(Exception):
    pass


# Waveforms and crossings

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_waveform(path):
    """Read time, in, out and out_b as written by ngspice wrdata with one time scale."""
    time, columns = [], [[], [], []]
    try:
        handle = open(path)
    except OSError as error:
        raise TableError(f"cannot read waveform {path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields or not _is_number(fields[0]):
                continue
            if len(fields) != 4:
                raise TableError(f"{path}:{number}: expected time, in, out and out_b, found {len(fields)} fields")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable number")
            if not all(math.isfinite(value) for value in values):
                raise TableError(f"{path}:{number}: value is not finite")
            if time and values[0] <= time[-1]:
                raise TableError(f"{path}:{number}: time does not increase")
            time.append(values[0])
            for column, value in zip(columns, values[1:]):
                column.append(value)
    if len(time) < 2:
        raise TableError(f"{path}: no waveform")
    return time, columns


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


def _after(edges, start):
    return [edge for edge in edges if edge >= start]


def pulse_delays(time, vin, vout, vout_b, level, count, start=0.0):
    """Delay of every input pulse to the rising edge of out and of out_b.

    The n-th rising input edge is paired with the n-th rising edge of out and
    the n-th falling input edge with the n-th rising edge of out_b, counting
    from start. Every output must switch exactly once in each direction per
    pulse, so a glitch or a lost pulse fails.
    """
    in_rise, in_fall = (_after(edges, start) for edges in crossings(time, vin, level))
    out_rise, out_fall = (_after(edges, start) for edges in crossings(time, vout, level))
    comp_rise, comp_fall = (_after(edges, start) for edges in crossings(time, vout_b, level))
    for name, edges in (("input rising", in_rise), ("input falling", in_fall),
                        ("out rising", out_rise), ("out falling", out_fall),
                        ("out_b rising", comp_rise), ("out_b falling", comp_fall)):
        if len(edges) != count:
            raise TableError(f"{name} edges: {len(edges)} found, {count} expected")
    delays = []
    for index in range(count):
        true = out_rise[index] - in_rise[index]
        complement = comp_rise[index] - in_fall[index]
        if true <= 0 or complement <= 0:
            raise TableError(f"pulse {index}: output before input, edges out of step")
        if index + 1 < count and (out_rise[index] > in_rise[index + 1] + true or
                                  comp_rise[index] > in_fall[index + 1] + complement):
            raise TableError(f"pulse {index}: output edges out of order")
        delays.append((true, complement))
    return delays


# Tables

def read_table(path):
    """Read a code table: lines of code, true delay and complement delay in ps."""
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
                raise TableError(f"{path}:{number}: expected code, true and complement delay")
            try:
                code = int(fields[0])
                true, complement = float(fields[1]), float(fields[2])
            except ValueError:
                raise TableError(f"{path}:{number}: unreadable entry")
            if not (math.isfinite(true) and math.isfinite(complement)):
                raise TableError(f"{path}:{number}: delay is not finite")
            if code < 0:
                raise TableError(f"{path}:{number}: negative code")
            if code in table:
                raise TableError(f"{path}:{number}: code {code} twice")
            table[code] = (true, complement)
    if not table:
        raise TableError(f"{path}: empty table")
    return table


def write_table(path, codes, delays):
    with open(path, "w") as handle:
        for code, (true, complement) in zip(codes, delays):
            handle.write(f"{code} {true * 1e12:.4f} {complement * 1e12:.4f}\n")


def merge(tables):
    """Join tables of one group; a code measured twice fails."""
    merged = {}
    for table in tables:
        for code, entry in table.items():
            if code in merged:
                raise TableError(f"code {code} measured twice in one group")
            merged[code] = entry
    return merged


# Figures

SATURATION_TOLERANCE = 0.5


def saturation(tables, last):
    """Check that every code above last measures as last, and strip those codes.

    Codes above last are decoded to last itself, so a difference beyond the
    tolerance means that the decoder, the bench or the time step moves the
    line. Returns the stripped tables and the largest difference in ps.
    """
    error, stripped = 0.0, []
    for table in tables:
        above = [code for code in table if code > last]
        if above and last not in table:
            raise TableError(f"codes above {last} measured without code {last}")
        for code in above:
            for edge in (0, 1):
                difference = abs(table[code][edge] - table[last][edge])
                if difference > SATURATION_TOLERANCE:
                    raise TableError(f"code {code} differs from code {last} by {difference:.2f} ps")
                error = max(error, difference)
        stripped.append({code: entry for code, entry in table.items() if code <= last})
    return stripped, error


def figures(nominal, seeded=(), codes=None, fine=FINE_STEPS, last=None):
    """Step, range, reversals, carry steps and fine span ratio in ps.

    Steps are taken between consecutive codes present in a table, on both the
    true and the complement delay. A code counts once as a reversal when
    either delay is below the previous code's. A carry is the step from fine
    code fine - 1 of one entry to fine 0 of the next. With last given, codes
    above it must measure as last and are left out of the steps.
    """
    if codes is not None:
        missing = [code for code in range(codes) if code not in nominal]
        if missing:
            raise TableError(f"nominal table misses {len(missing)} codes, first {missing[0]}")
    error = None
    if last is not None:
        (nominal, *seeded), error = saturation([nominal, *seeded], last)
    if 0 not in nominal or max(nominal) < 2 * fine:
        raise TableError("nominal table must start at code 0 and span two entries")

    steps, carries, ratios = [], [], []
    reversals = 0
    for table in [nominal, *seeded]:
        for code in sorted(table):
            if code + 1 not in table:
                continue
            changes = [table[code + 1][edge] - table[code][edge] for edge in (0, 1)]
            steps.extend(abs(change) for change in changes)
            if min(changes) < 0:
                reversals += 1
            if code % fine == fine - 1:
                carries.extend(changes)
    if not carries:
        raise TableError("no carry pair in the tables")

    for code in sorted(nominal):
        top, following = code + fine - 1, code + fine
        if code % fine or top not in nominal or following not in nominal:
            continue
        for edge in (0, 1):
            coarse = nominal[following][edge] - nominal[code][edge]
            if coarse <= 0:
                continue
            ratios.append((nominal[top][edge] - nominal[code][edge]) / coarse)
    if not ratios:
        raise TableError("no entry with a positive coarse step in the nominal table")

    # Spread of the seeded carries about the nominal carry of the same code and edge
    deviations = []
    for table in seeded:
        for code in sorted(table):
            if code % fine != fine - 1 or code + 1 not in table or code not in nominal or code + 1 not in nominal:
                continue
            for edge in (0, 1):
                seeded_carry = table[code + 1][edge] - table[code][edge]
                deviations.append(seeded_carry - (nominal[code + 1][edge] - nominal[code][edge]))
    if seeded and not deviations:
        raise TableError("no seeded carry with its nominal carry")

    top = max(nominal)
    result = {
        "step_ps": max(steps),
        "reversals": reversals,
        "range_ps": min(nominal[top][edge] - nominal[0][edge] for edge in (0, 1)),
        "carry_min_ps": min(carries),
        "carry_max_ps": max(carries),
        "fine_span_ratio_min": min(ratios),
        "fine_span_ratio_max": max(ratios),
    }
    if deviations:
        result["carry_sigma_ps"] = math.sqrt(sum(value * value for value in deviations) / len(deviations))
        result["carries_seeded"] = len(deviations)
    if error is not None:
        result["saturation_error_ps"] = error
    return result


# First edge after idle

def first_edge_excess(delays, codes, before, after):
    """Excess delay of the first pulse after idle over the steady pulse, per code, in ps.

    The pulses come in groups, one per code in the given order: before
    running pulses, the idle time, then after pulses. The first pulse after
    idle is compared with the last pulse of its group on both the true and
    the complement delay, and the difference of larger size is kept with its
    sign. Also returns, per code, the change of the steady pulse across the
    idle time, which shows whether the line was running steadily before it.
    """
    if before < 1 or after < 2:
        raise TableError("first edge needs a running pulse before idle and two pulses after it")
    group = before + after
    if not codes or len(delays) != len(codes) * group:
        raise TableError(f"{len(delays)} pulses for {len(codes)} codes of {group} pulses each")
    excess, drift = {}, {}
    for index, code in enumerate(codes):
        if code in excess:
            raise TableError(f"code {code} twice in the first-edge run")
        pulses = delays[index * group:(index + 1) * group]
        first, steady, running = pulses[before], pulses[-1], pulses[before - 1]
        changes = [(first[edge] - steady[edge]) * 1e12 for edge in (0, 1)]
        excess[code] = max(changes, key=abs)
        drift[code] = max(((steady[edge] - running[edge]) * 1e12 for edge in (0, 1)), key=abs)
    return excess, drift


# Command line

def _delays(options):
    time, (vin, vout, vout_b) = read_waveform(options.waveform)
    codes = [int(code) for code in options.codes.split(",")]
    delays = pulse_delays(time, vin, vout, vout_b, options.level, len(codes) + options.skip, options.start * 1e-12)
    write_table(options.output, codes, delays[options.skip:])
    print(f"delay_table: {len(codes)} codes from {options.waveform}", file=sys.stderr)


def _figures(options):
    nominal = merge([read_table(path) for path in options.nominal])
    seeded = [merge([read_table(path) for path in group.split(",")]) for group in options.seeded]
    result = figures(nominal, seeded, options.codes, options.fine, options.last)
    for name, value in result.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def _first_edge(options):
    try:
        codes = [int(code) for code in options.codes.split(",")]
        starts = [float(start) for start in options.start.split(",")]
    except ValueError:
        raise TableError(f"unreadable code list '{options.codes}' or start list '{options.start}'")
    waves = options.waveform
    if len(waves) > 1 and len(waves) != len(codes):
        raise TableError(f"{len(waves)} waveforms for {len(codes)} codes: give one waveform, or one a code")
    if len(starts) not in (1, len(waves)):
        raise TableError(f"{len(starts)} start times for {len(waves)} waveforms")
    groups = [codes] if len(waves) == 1 else [[code] for code in codes]
    delays = []
    for wave, group, start in zip(waves, groups, starts * len(waves) if len(starts) == 1 else starts):
        time, (vin, vout, vout_b) = read_waveform(wave)
        count = len(group) * (options.before + options.after)
        delays += pulse_delays(time, vin, vout, vout_b, options.level, count, start * 1e-12)
    excess, drift = first_edge_excess(delays, codes, options.before, options.after)
    for code in codes:
        print(f"delay_table: code {code}, first pulse after idle {excess[code]:+.3f} ps, "
              f"steady pulse moved {drift[code]:+.3f} ps over the idle time", file=sys.stderr)
    print(f"first_edge_excess_ps = {max(excess.values(), key=abs):.4g}")
    for code in codes:
        print(f"first_edge_excess_code{code}_ps = {excess[code]:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="delay_table")
    commands = parser.add_subparsers(dest="command", required=True)
    delays = commands.add_parser("delays", help="code table from one pulse train")
    delays.add_argument("waveform")
    delays.add_argument("output")
    delays.add_argument("--level", type=float, required=True)
    delays.add_argument("--codes", required=True, help="code of each pulse, in order")
    delays.add_argument("--start", type=float, default=0.0, help="ignore edges before this time (ps)")
    delays.add_argument("--skip", type=int, default=0, help="leading pulses to leave out of the table")
    result = commands.add_parser("figures", help="figures from nominal and seeded tables")
    result.add_argument("--nominal", nargs="+", required=True)
    result.add_argument("--seeded", nargs="*", default=[], help="one argument a seed, its tables joined by commas")
    result.add_argument("--codes", type=int)
    result.add_argument("--fine", type=int, default=FINE_STEPS)
    result.add_argument("--last", type=int, help="largest code that the decoder keeps; higher codes act as it")
    first = commands.add_parser("first-edge", help="first pulse after idle against the steady pulse")
    first.add_argument("waveform", nargs="+", help="one run of every code, or one run a code")
    first.add_argument("--level", type=float, required=True)
    first.add_argument("--codes", required=True, help="code of each group of pulses, in order")
    first.add_argument("--start", default="0", help="ignore edges before this time (ps), one for all runs or one a run")
    first.add_argument("--before", type=int, required=True, help="running pulses before the idle time")
    first.add_argument("--after", type=int, required=True, help="pulses after the idle time")
    options = parser.parse_args(argv)
    try:
        {"delays": _delays, "figures": _figures, "first-edge": _first_edge}[options.command](options)
    except TableError as error:
        print(f"delay_table: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
