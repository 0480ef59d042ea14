"""Receiver figures from ngspice tables"""

import argparse
import math
import sys

import numpy as np


class MeasureError(Exception):
    pass


def load_table(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: unparsed number in the data rows") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    # Keep the first of a repeated name, because ngspice writes a complex vector as real then imaginary
    table = {}
    for k, name in enumerate(names):
        table.setdefault(name, rows[:, k])
    return table


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def crossings(time, value, level):
    """Linear-interpolated crossings of level, with +1 for rising and -1 for falling."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    directions = np.where(slopes > 0, 1, -1)
    return times, directions, slopes


def edge_delays(in_times, in_directions, out_times, out_directions, start, stop, max_delay):
    """Delays of a non-inverting path, rise and fall apart, for input edges in [start, stop]."""
    rise, fall = [], []
    for time, direction in zip(in_times, in_directions):
        if time < start or time > stop:
            continue
        later = np.nonzero(out_times > time)[0]
        if len(later) == 0:
            raise MeasureError(f"no output edge after the input edge at {time * 1e12:.1f} ps")
        first = later[0]
        delay = out_times[first] - time
        if out_directions[first] != direction:
            raise MeasureError(f"output edge at {out_times[first] * 1e12:.1f} ps has the wrong direction")
        if delay > max_delay:
            raise MeasureError(f"output missed the input edge at {time * 1e12:.1f} ps")
        (rise if direction > 0 else fall).append(delay)
    if not rise or not fall:
        raise MeasureError("need at least one rising and one falling edge in the window")
    return np.array(rise), np.array(fall)


def delay_and_dcd(rise, fall):
    """Mean delay and the signed high-time change (fall delay less rise delay)."""
    rise_mean = float(np.mean(rise))
    fall_mean = float(np.mean(fall))
    return (rise_mean + fall_mean) / 2, fall_mean - rise_mean


def stray_edges(out_times, start, stop):
    """Output edges outside the burst window, where the output must hold still."""
    return int(np.count_nonzero((out_times < start) | (out_times > stop)))


def charge(time, current, start, stop):
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError("charge window outside the simulated time")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def switching_offset(swept, reference, output, level):
    """Input minus reference where the output crosses level, from a DC sweep of the input."""
    difference = swept - reference
    times, _, _ = crossings(difference, output, level)
    if len(times) == 0:
        raise MeasureError("output never crosses its threshold in the sweep")
    if len(times) > 1:
        raise MeasureError(f"output crosses its threshold {len(times)} times in the sweep")
    return float(times[0])


def level_at_zero(swept, reference, output):
    """Output where input and reference are equal."""
    difference = swept - reference
    if not (difference.min() <= 0 <= difference.max()):
        raise MeasureError("the sweep does not reach equal inputs")
    order = np.argsort(difference)
    return float(np.interp(0.0, difference[order], output[order]))


def sample_sigma(values):
    if len(values) < 2:
        raise MeasureError("a spread needs at least two seeds")
    return float(np.std(values, ddof=1))


def resistance(voltage, current, at):
    if not (min(voltage) <= at <= max(voltage)):
        raise MeasureError(f"{at} V is outside the termination sweep")
    order = np.argsort(voltage)
    flowing = float(np.interp(at, voltage[order], current[order]))
    if flowing <= 0:
        raise MeasureError(f"no current into the termination at {at} V")
    return at / flowing


def path_figures(table, input_name, output_name, vdd, start, stop, max_delay, path):
    time = column(table, "time", path)
    in_times, in_directions, in_slopes = crossings(time, column(table, input_name, path), 0.0)
    out_times, out_directions, _ = crossings(time, column(table, output_name, path), vdd / 2)
    rise, fall = edge_delays(in_times, in_directions, out_times, out_directions, start, stop, max_delay)
    delay, high_change = delay_and_dcd(rise, fall)
    window = (in_times >= start) & (in_times <= stop)
    slew = float(np.mean(np.abs(in_slopes[window])))
    return {"delay": delay, "high_change": high_change, "edges": len(rise) + len(fall),
            "slew": slew, "stray": stray_edges(out_times, start, stop + max_delay)}


def offsets(paths, swept, reference, output, vdd):
    values = []
    for path in paths:
        table = load_table(path)
        values.append(switching_offset(column(table, swept, path), column(table, reference, path),
                                       column(table, output, path), vdd / 2))
    sigma = sample_sigma(values)
    if sigma == 0:
        raise MeasureError(f"{output} offsets are identical over the seeds, so mismatch was not applied")
    return values, sigma


def report(arguments):
    figures = {}
    vdd = arguments.vdd
    start, stop = arguments.start, arguments.stop

    # delays, duty-cycle error and energy in the burst
    path = arguments.transient
    table = load_table(path)
    time = column(table, "time", path)
    dq = path_figures(table, "dq_in", "dq_out", vdd, start, stop, arguments.max_delay, path)
    dqs = path_figures(table, "dqs_in", "dqs_out", vdd, start, stop, arguments.max_delay, path)
    bias_charge = charge(time, column(table, "bias_current", path), start, stop)
    dq_charge = charge(time, column(table, "dq_current", path), start, stop)
    dqs_charge = charge(time, column(table, "dqs_current", path), start, stop)
    share = arguments.bias_share * bias_charge

    # offsets over the seeds, in the burst
    dq_offsets, dq_sigma = offsets(arguments.offset, "dq_in", "dq_ref", "dq_out", vdd)
    dqs_offsets, dqs_sigma = offsets(arguments.offset, "dqs_in", "dqs_ref", "dqs_out", vdd)

    # DQS receiver with both pads at 0 V and the gate closed
    final = float(column(table, "dqs_out", path)[-1])
    idle_levels, idle_thresholds = [], []
    for path in arguments.idle:
        idle = load_table(path)
        swept, reference, output = (column(idle, name, path) for name in ("dqs_in", "dqs_ref", "dqs_out"))
        idle_levels.append(level_at_zero(swept, reference, output))
        try:
            idle_thresholds.append(switching_offset(swept, reference, output, vdd / 2))
        except MeasureError as error:
            raise MeasureError(f"{path}: idle sweep: {error}") from None
    if len(idle_levels) != len(arguments.offset):
        raise MeasureError("idle and offset runs cover different seeds")

    # termination and input capacitance
    path = arguments.termination
    termination = load_table(path)
    voltage = column(termination, "pad", path)
    current = column(termination, "pad_current", path)
    path = arguments.capacitance
    capacitance = column(load_table(path), "capacitance", path)
    if capacitance.size != 1 or capacitance[0] <= 0:
        raise MeasureError(f"{path}: expected one positive capacitance")

    figures["offset_sigma_mv"] = dq_sigma * 1e3
    figures["offset_mean_mv"] = float(np.mean(dq_offsets)) * 1e3
    figures["delay_ps"] = dq["delay"] * 1e12
    figures["duty_error_ps"] = abs(dq["high_change"]) * 1e12
    figures["energy_pj_bit"] = (dq_charge + share) * vdd / arguments.bits * 1e12
    figures["termination_ohm"] = resistance(voltage, current, 0.1)
    figures["termination_ohm_400mv"] = resistance(voltage, current, 0.4)
    figures["input_cap_ff"] = float(capacitance[0]) * 1e15
    figures["dqs_offset_sigma_mv"] = dqs_sigma * 1e3
    figures["dqs_offset_mean_mv"] = float(np.mean(dqs_offsets)) * 1e3
    figures["dqs_delay_ps"] = dqs["delay"] * 1e12
    figures["dqs_duty_error_ps"] = dqs["high_change"] * 1e12
    figures["dqs_slew_mv_ps"] = dqs["slew"] * 1e-9
    figures["dqs_high_time_error_ps"] = (abs(dqs["high_change"]) + 2 * 3 * dqs_sigma / dqs["slew"]) * 1e12
    figures["dqs_energy_pj_cycle"] = (dqs_charge + arguments.dqs_bias_share * bias_charge) * vdd / arguments.cycles * 1e12
    figures["bias_current_ua"] = bias_charge / (stop - start) * 1e6
    figures["idle_high_count"] = float(sum(level > 0.1 * vdd for level in idle_levels))
    figures["idle_threshold_min_mv"] = min(idle_thresholds) * 1e3
    figures["idle_threshold_mean_mv"] = float(np.mean(idle_thresholds)) * 1e3
    figures["idle_threshold_sigma_mv"] = sample_sigma(idle_thresholds) * 1e3
    figures["idle_out_max_v"] = max(idle_levels)
    figures["idle_edges"] = float(dqs["stray"] + (final > 0.1 * vdd))
    figures["seeds"] = float(len(dq_offsets))
    return figures


# sampler paths and aperture

# Clock, data and output columns of the rise samplers (strobe) and the fall samplers (strobe_b)
SIDES = {"rise": ("clock", "data", "sampled"), "fall": ("clock_b", "data_fall", "sampled_fall")}


def clock_delay(table, vdd, start, limit, source_name, clock_name, path):
    """Mean delay from each falling edge of a clock source to the next rise of its spine."""
    time = column(table, "time", path)
    source_times, source_directions, _ = crossings(time, column(table, source_name, path), vdd / 2)
    clock_times, clock_directions, _ = crossings(time, column(table, clock_name, path), vdd / 2)
    clock_rises = clock_times[clock_directions > 0]
    delays = []
    for when in source_times[(source_times > start) & (source_directions < 0)]:
        later = clock_rises[clock_rises > when]
        if len(later) == 0 or later[0] - when > limit:
            raise MeasureError(f"no {clock_name} rise within {limit * 1e12:.0f} ps of the {source_name} edge "
                               f"at {when * 1e12:.1f} ps")
        delays.append(later[0] - when)
    if not delays:
        raise MeasureError(f"{path}: no {source_name} edge after {start * 1e12:.1f} ps")
    return float(np.mean(delays))


def path_delays(path, vdd, start, limit=150e-12):
    """Delays from the clock and data sources to the sampler pins, both strobe phases."""
    table = load_table(path)
    time = column(table, "time", path)
    clock = clock_delay(table, vdd, start, limit, "clock_source", "clock", path)
    clock_b = clock_delay(table, vdd, start, limit, "clock_b_source", "clock_b", path)
    data_times, data_directions, _ = crossings(time, column(table, "source", path), vdd / 2)
    pin_times, pin_directions, _ = crossings(time, column(table, "data0", path), 0.0)
    rise, fall = [], []
    for when, direction in zip(data_times, data_directions):
        if when < start:
            continue
        later = np.nonzero(pin_times > when)[0]
        if len(later) == 0 or pin_times[later[0]] - when > limit:
            raise MeasureError(f"no data edge at the sampler within {limit * 1e12:.0f} ps of {when * 1e12:.1f} ps")
        if pin_directions[later[0]] != direction:
            raise MeasureError(f"data at the sampler moved the wrong way after {when * 1e12:.1f} ps")
        (rise if direction > 0 else fall).append(pin_times[later[0]] - when)
    if not rise or not fall:
        raise MeasureError("the calibration run holds no data edge of each direction")
    return {"clock_ps": clock * 1e12, "clock_b_ps": clock_b * 1e12, "data_rise_ps": float(np.mean(rise)) * 1e12,
            "data_fall_ps": float(np.mean(fall)) * 1e12}


def sampler_points(table, vdd, period, window, kind, bit=0, path="table", side="rise"):
    """(offset, clock to q or None, level) of every decision of one sampler in the window.

    A clock edge with no data edge within 0.4 cycle restores the state between tests and is passed
    over. A decision whose q already holds the tested level (after a failed one) is counted as skipped.
    """
    clock_name, data_name, sampled_name = SIDES[side]
    time = column(table, "time", path)
    clock_times, clock_directions, _ = crossings(time, column(table, clock_name, path), vdd / 2)
    data_times, data_directions, _ = crossings(time, column(table, f"{data_name}{bit}", path), 0.0)
    sampled = column(table, f"{sampled_name}{bit}", path)
    q_times, _, _ = crossings(time, sampled, vdd / 2)
    points, skipped = [], 0
    for when in clock_times[clock_directions > 0]:
        if not (window[0] <= when <= window[1]):
            continue
        near = np.nonzero(np.abs(data_times - when) < 0.4 * period)[0]
        if len(near) == 0:
            continue
        if len(near) > 1:
            raise MeasureError(f"{path}: {len(near)} data edges within 0.4 cycle of the clock at {when * 1e12:.1f} ps")
        edge, rising = data_times[near[0]], data_directions[near[0]] > 0
        if kind == "setup":
            offset, expected = when - edge, int(rising)
        else:
            offset, expected = edge - when, int(not rising)
        before = int(np.interp(when, time, sampled) > vdd / 2)
        if before == expected:
            skipped += 1
            continue
        settle = when + 0.8 * period
        if settle > time[-1]:
            raise MeasureError(f"{path}: the run ends before the decision at {when * 1e12:.1f} ps settles")
        after = int(np.interp(settle, time, sampled) > vdd / 2)
        later = q_times[(q_times > when) & (q_times < settle)]
        if after != expected or len(later) == 0:
            points.append((offset, None, expected))
        else:
            points.append((offset, float(later[0] - when), expected))
    return points, skipped


def limit_offset(points, growth=0.1):
    """Smallest offset before clock to q grows by growth or the decision fails, and the nominal clock to q."""
    if not points:
        raise MeasureError("no decision to measure")
    ordered = sorted(points, key=lambda point: -point[0])
    nominal = ordered[0][1]
    if nominal is None:
        raise MeasureError(f"the largest offset {ordered[0][0] * 1e12:.1f} ps already fails")
    bound = (1 + growth) * nominal
    good = ordered[0]
    for offset, delay, _ in ordered[1:]:
        if delay is not None and delay <= bound:
            good = (offset, delay)
            continue
        if delay is None:
            return good[0], nominal
        fraction = (bound - good[1]) / (delay - good[1])
        return good[0] + fraction * (offset - good[0]), nominal
    raise MeasureError(f"clock to q never grew by {round(100 * growth)} % over the swept offsets")


def aperture(paths, bits, vdd, period, setup_window, hold_window, tests):
    """Setup, hold and clock to q of the rise and the fall samplers, each the worst over both levels,
    the samplers of each run and the runs, and the worse of both sides.

    The fall samplers are clocked half a period after the rise samplers, so their windows are
    the given ones moved by half a period.
    """
    figures = {}
    worst = -math.inf
    clock_to_q = 0.0
    skipped_total = 0
    count = 0
    tables = [(path, load_table(path)) for path in paths]
    for side in SIDES:
        shift = 0.0 if side == "rise" else period / 2
        windows = {"setup": [edge + shift for edge in setup_window], "hold": [edge + shift for edge in hold_window]}
        side_limits = {"setup": -math.inf, "hold": -math.inf}
        for path, table in tables:
            for bit in range(bits):
                count += 1
                limits = {}
                for kind in ("setup", "hold"):
                    points, skipped = sampler_points(table, vdd, period, windows[kind], kind, bit, path, side)
                    expected = tests[0 if kind == "setup" else 1]
                    if len(points) + skipped != expected:
                        raise MeasureError(f"{path}: {side} sampler {bit} made {len(points) + skipped} {kind} "
                                           f"decisions, the sweep holds {expected}")
                    skipped_total += skipped
                    limits[kind] = -math.inf
                    for level in (0, 1):
                        chosen = [point for point in points if point[2] == level]
                        if not chosen:
                            raise MeasureError(f"{path}: no {kind} decision of {side} sampler {bit} to level {level}")
                        try:
                            limit, nominal = limit_offset(chosen)
                        except MeasureError as error:
                            raise MeasureError(f"{path}: {side} sampler {bit}, {kind} to level {level}: "
                                               f"{error}") from None
                        limits[kind] = max(limits[kind], limit * 1e12)
                        clock_to_q = max(clock_to_q, nominal * 1e12)
                    side_limits[kind] = max(side_limits[kind], limits[kind])
                worst = max(worst, limits["setup"] + limits["hold"])
        figures[f"setup_{side}_ps"] = side_limits["setup"]
        figures[f"hold_{side}_ps"] = side_limits["hold"]
    figures["setup_ps"] = max(figures[f"setup_{side}_ps"] for side in SIDES)
    figures["hold_ps"] = max(figures[f"hold_{side}_ps"] for side in SIDES)
    figures["clock_to_q_ps"] = clock_to_q
    figures["skipped"] = float(skipped_total)
    figures["aperture_ps"] = figures["setup_ps"] + figures["hold_ps"]
    figures["aperture_seed_ps"] = worst
    figures["samplers"] = float(count)
    return figures


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"receiver_measure: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def sampler_main(argv):
    parser = argparse.ArgumentParser(description="sampler figures from ngspice tables")
    parser.add_argument("kind", choices=["paths", "aperture"])
    parser.add_argument("tables", nargs="+")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0)
    parser.add_argument("--period", type=float, default=250e-12)
    parser.add_argument("--bits", type=int, default=1)
    parser.add_argument("--tests", type=int, nargs=2, help="setup and hold decisions a sampler makes")
    parser.add_argument("--setup-window", type=float, nargs=2)
    parser.add_argument("--hold-window", type=float, nargs=2)
    arguments = parser.parse_args(argv)
    try:
        if arguments.kind == "paths":
            if len(arguments.tables) != 1:
                raise MeasureError("the path delays come from one table")
            figures = path_delays(arguments.tables[0], arguments.vdd, arguments.start)
        else:
            if arguments.setup_window is None or arguments.hold_window is None or arguments.tests is None:
                raise MeasureError("the aperture needs --setup-window, --hold-window and --tests")
            figures = aperture(arguments.tables, arguments.bits, arguments.vdd, arguments.period,
                               arguments.setup_window, arguments.hold_window, arguments.tests)
    except MeasureError as error:
        print(f"receiver_measure: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] in ("paths", "aperture"):
        return sampler_main(argv)
    parser = argparse.ArgumentParser(description="receiver figures from ngspice tables")
    parser.add_argument("--transient", required=True)
    parser.add_argument("--termination", required=True)
    parser.add_argument("--capacitance", required=True)
    parser.add_argument("--offset", nargs="+", required=True)
    parser.add_argument("--idle", nargs="+", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--bias-share", type=float, required=True)
    parser.add_argument("--dqs-bias-share", type=float, default=1.0)
    parser.add_argument("--max-delay", type=float, default=60e-12)
    arguments = parser.parse_args(argv)
    try:
        figures = report(arguments)
    except MeasureError as error:
        print(f"receiver_measure: {error}", file=sys.stderr)
        return 1
    return print_figures(figures)


if __name__ == "__main__":
    sys.exit(main())
