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
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    names = lines[0]
    try:
        rows = np.array([[float(value) for value in line] for line in lines[1:]])
    except ValueError:
        raise MeasureError(f"{path}: unparsed number in the data rows") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: non-finite value")
    return {name: rows[:, k] for k, name in enumerate(names)}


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
    rise_mean = float(np.mean(rise))
    fall_mean = float(np.mean(fall))
    return (rise_mean + fall_mean) / 2, abs(rise_mean - fall_mean)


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


def path_figures(table, name, input_name, level, output_name, vdd, start, stop, max_delay, path):
    time = column(table, "time", path)
    in_times, in_directions, in_slopes = crossings(time, column(table, input_name, path), level)
    out_times, out_directions, _ = crossings(time, column(table, output_name, path), vdd / 2)
    rise, fall = edge_delays(in_times, in_directions, out_times, out_directions, start, stop, max_delay)
    delay, dcd = delay_and_dcd(rise, fall)
    window = (in_times >= start) & (in_times <= stop)
    slew = float(np.mean(np.abs(in_slopes[window])))
    return {f"{name}_delay_ps": delay * 1e12, f"{name}_dcd_ps": dcd * 1e12,
            f"{name}_edges": float(len(rise) + len(fall))}, slew


def report(arguments):
    figures = {}

    # delays and energy
    path = arguments.transient
    table = load_table(path)
    time = column(table, "time", path)
    start, stop = arguments.start, arguments.stop
    dq, _ = path_figures(table, "dq", "dq_in", arguments.vddq / 4, "dq_out", arguments.vdd,
                         start, stop, arguments.max_delay, path)
    dqs, dqs_slew = path_figures(table, "dqs", "dqs_in", 0.0, "dqs_out", arguments.vdd,
                                 start, stop, arguments.max_delay, path)
    figures.update(dq)
    figures.update(dqs)
    bias_charge = charge(time, column(table, "bias_current", path), start, stop)
    dq_charge = charge(time, column(table, "dq_current", path), start, stop)
    dqs_charge = charge(time, column(table, "dqs_current", path), start, stop)
    share = arguments.bias_share * bias_charge
    figures["dq_energy_pj_bit"] = (dq_charge + share) * arguments.vdd / arguments.bits * 1e12
    figures["dqs_energy_pj"] = (dqs_charge + share) * arguments.vdd / arguments.cycles * 1e12
    figures["bias_current_ua"] = bias_charge / (stop - start) * 1e6

    # termination
    path = arguments.termination
    table = load_table(path)
    voltage = column(table, "pad", path)
    current = column(table, "pad_current", path)
    figures["termination_ohm_100mv"] = resistance(voltage, current, 0.1)
    figures["termination_ohm_400mv"] = resistance(voltage, current, 0.4)

    # offsets over the seeds
    for name, paths, swept, reference in (("dq", arguments.dq_offset, "dq_in", "vref"),
                                          ("dqs", arguments.dqs_offset, "in_p", "in_n")):
        offsets = []
        for path in paths:
            table = load_table(path)
            offsets.append(switching_offset(column(table, swept, path), column(table, reference, path),
                                            column(table, "out", path), arguments.vdd / 2))
        sigma = sample_sigma(offsets)
        if sigma == 0:
            raise MeasureError(f"{name} offsets are identical over the seeds, so mismatch was not applied")
        figures[f"{name}_offset_mv_mean"] = float(np.mean(offsets)) * 1e3
        figures[f"{name}_offset_mv_sigma"] = sigma * 1e3
        figures[f"{name}_offset_seeds"] = float(len(offsets))
    figures["dqs_slew_mv_ps"] = dqs_slew * 1e-9
    figures["dqs_offset_dcd_ps_3sigma"] = 2 * 3 * figures["dqs_offset_mv_sigma"] * 1e-3 / dqs_slew * 1e12
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="receiver figures from ngspice tables")
    parser.add_argument("--transient", required=True)
    parser.add_argument("--termination", required=True)
    parser.add_argument("--dq-offset", nargs="+", required=True)
    parser.add_argument("--dqs-offset", nargs="+", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vddq", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--stop", type=float, required=True)
    parser.add_argument("--bits", type=int, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--bias-share", type=float, required=True)
    parser.add_argument("--max-delay", type=float, default=60e-12)
    arguments = parser.parse_args(argv)
    try:
        figures = report(arguments)
    except MeasureError as error:
        print(f"receiver_measure: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"receiver_measure: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
