"""Power-down figures"""

import argparse
import math
import sys

import numpy as np

RATE = 8e9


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
    return {name: rows[:, k] for k, name in reversed(list(enumerate(names)))}


def column(table, name, path="table"):
    if name not in table:
        raise MeasureError(f"{path}: no column {name}")
    return table[name]


def crossings(time, value, level):
    """Linear-interpolated crossings of level and their directions (+1 rising, -1 falling)."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    directions = np.where(value[index + 1] > value[index], 1, -1)
    return times, directions


def edge_delays(time, inputs, outputs, vdd, start, stop, max_delay=100e-12):
    """Input edge times between start and stop and the delay to the next output edge of the same direction."""
    in_times, in_directions = crossings(time, inputs, 0.0)
    out_times, out_directions = crossings(time, outputs, vdd / 2)
    edges = []
    for when, direction in zip(in_times, in_directions):
        if when < start or when > stop:
            continue
        later = np.nonzero(out_times > when)[0]
        if len(later) == 0 or out_times[later[0]] - when > max_delay:
            raise MeasureError(f"no output edge within {max_delay * 1e12:.0f} ps of the input edge at "
                               f"{when * 1e12:.1f} ps")
        if out_directions[later[0]] != direction:
            raise MeasureError(f"the output edge at {out_times[later[0]] * 1e12:.1f} ps has the wrong direction")
        edges.append((when, out_times[later[0]] - when))
    if not edges:
        raise MeasureError(f"no input edge between {start * 1e12:.1f} and {stop * 1e12:.1f} ps")
    return edges


def edge_errors(reference, woken):
    """Delay of each edge of a woken run less that of the same edge powered up throughout."""
    if len(reference) != len(woken):
        raise MeasureError(f"the woken run has {len(woken)} input edges against {len(reference)} powered up")
    errors = []
    for (when, delay), (when_woken, delay_woken) in zip(reference, woken):
        if abs(when - when_woken) > 1e-12:
            raise MeasureError(f"input edges at {when * 1e12:.1f} and {when_woken * 1e12:.1f} ps do not pair")
        errors.append(delay_woken - delay)
    return np.array(errors)


def wake_time(worst_by_lead, limit):
    """Shortest lead whose worst edge error, and that of every longer lead, stays within limit."""
    if not worst_by_lead:
        raise MeasureError("no wake-up lead was run")
    passed = None
    for lead in sorted(worst_by_lead, reverse=True):
        if worst_by_lead[lead] > limit:
            break
        passed = lead
    if passed is None:
        raise MeasureError(f"even the longest lead, {max(worst_by_lead)} ps, leaves an edge more than "
                           f"{limit} ps off")
    return passed


def bias_kick(time, bias, fall, settle, before=20e-12):
    """Largest excursion of a bias node from its level before power_down's falling edge, and the
    time from the fall until it comes back within settle for good."""
    if fall - before <= time[0] or fall >= time[-1]:
        raise MeasureError("power_down falls outside the simulated time")
    level = float(np.interp(fall - before, time, bias))
    after = time >= fall - before
    deviation = bias[after] - level
    largest = deviation[np.argmax(np.abs(deviation))]
    outside = np.nonzero(np.abs(deviation) > settle)[0]
    if len(outside) == 0:
        return float(largest), 0.0
    if outside[-1] == len(deviation) - 1:
        raise MeasureError(f"the bias is still more than {settle * 1e3:.1f} mV off at the end of the run")
    return float(largest), max(0.0, float(time[after][outside[-1] + 1] - fall))


def mean_power(time, currents, shares, vdd, start, stop):
    """Mean power in W drawn between start and stop, each supply current (drawn, positive) weighted by its share."""
    if stop <= start:
        raise MeasureError("the idle window is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the idle window lies outside the simulation")
    grid = np.linspace(start, stop, 4001)
    total = 0.0
    for current, share in zip(currents, shares):
        drawn = float(np.trapezoid(np.interp(grid, time, current), grid)) / (stop - start)
        if drawn < 0:
            raise MeasureError("a supply delivered no current over the idle window; check its sign")
        total += share * drawn * vdd
    return total


def duty_energy(read_energy, idle_power, duty, rate=RATE):
    """Energy per bit at a read duty: the read's own energy plus the idle power of the gaps."""
    if not 0 < duty <= 1:
        raise MeasureError(f"read duty {duty} is outside (0, 1]")
    if read_energy <= 0 or idle_power < 0:
        raise MeasureError("the read energy must be positive and the idle power not negative")
    return read_energy + idle_power * (1 - duty) / (duty * rate)


def lane_read(time, power_down, dqs_in, received, vdd, start, level=0.05, idle_cycles=2, period=250e-12):
    """Wake-up lead, idle window and stray receiver edges of one lane read.

    A seamless read must hold power_down low. A read from idle must start with it high, drop it
    once before the first DQS_t rise and raise it once after the postamble. The first rise is the
    last zero crossing before the strobe pair first reaches level, and the postamble ends where
    DQS_c's release brings the pair back up through -level for the last time. received maps each
    receiver output to (output, input less its reference); its stray edges are those after the
    fall and ahead of both the first strobe rise and its own first input crossing.
    """
    # Judge power_down after the first 20 ps, because the transient's first point from uic can
    # sit near mid-supply before the node takes its initial level.
    settled = time >= time[0] + 20e-12
    time, power_down, dqs_in = time[settled], power_down[settled], dqs_in[settled]
    received = {name: (value[settled], source[settled]) for name, (value, source) in received.items()}
    high = power_down > vdd / 2
    if start == "seamless":
        if np.any(high):
            raise MeasureError("power_down is high in a seamless read")
        return None
    if not high[0]:
        raise MeasureError("a read from idle does not start powered down")
    times, directions = crossings(time, power_down, vdd / 2)
    falls = times[directions < 0]
    rises = times[directions > 0]
    if len(falls) != 1 or len(rises) != 1 or rises[0] < falls[0]:
        raise MeasureError(f"power_down falls {len(falls)} and rises {len(rises)} times, not once each in order")
    fall, rise = falls[0], rises[0]
    up, up_directions = crossings(time, dqs_in, level)
    if np.any((up_directions > 0) & (up < fall)):
        raise MeasureError("the strobe toggles before power_down falls")
    reached = up[(up_directions > 0) & (up > fall)]
    if not len(reached):
        raise MeasureError("no DQS_t rise after power_down falls")
    zero, zero_directions = crossings(time, dqs_in, 0.0)
    before = zero[(zero_directions > 0) & (zero < reached[0]) & (zero > fall)]
    if not len(before):
        raise MeasureError("the first DQS_t rise starts before power_down falls")
    first = before[-1]
    down, down_directions = crossings(time, dqs_in, -level)
    releases = down[down_directions > 0]
    if not len(releases):
        raise MeasureError("no postamble end in the read")
    window = (fall - 50e-12 - idle_cycles * period, fall - 50e-12)
    if window[0] < 200e-12:
        raise MeasureError(f"power_down falls at {fall * 1e12:.0f} ps, too early for {idle_cycles} idle ck cycles")
    stray = {}
    for name, (value, source) in received.items():
        edges, _ = crossings(time, value, vdd / 2)
        inputs, _ = crossings(time, source, 0.0)
        inputs = inputs[inputs > fall]
        end = min(first, inputs[0]) if len(inputs) else first
        stray[name] = int(np.count_nonzero((edges > fall) & (edges < end)))
    return {"lead": first - fall, "after_postamble": rise - releases[-1], "window": window, "stray": stray}


def lane_figures(reads, vdd, read_energy):
    """Power-down figures of the lane: reads is a list of (table, start) and read_energy the
    energy per bit of the compared bits in J."""
    leads, afters, powers = [], [], []
    stray = {"strobe_received": 0, "dq_received": 0}
    for table, start in reads:
        time = column(table, "time")
        received = {"strobe_received": (column(table, "strobe_received"), column(table, "dqs_in")),
                    "dq_received": (column(table, "dq_received"),
                                    column(table, "receiver_in") - column(table, "receiver_vref"))}
        found = lane_read(time, column(table, "power_down"), column(table, "dqs_in"), received, vdd, start)
        if found is None:
            continue
        leads.append(found["lead"])
        afters.append(found["after_postamble"])
        for name in stray:
            stray[name] = max(stray[name], found["stray"][name])
        currents = [-column(table, "i_vdd_dq"), -column(table, "i_vdd_dqs")]
        powers.append(mean_power(time, currents, [1.0, 1.0 / 8], vdd, *found["window"]))
    if not leads:
        raise MeasureError("no read from idle, so the powered-down idle power is unknown")
    idle_power = max(powers)
    figures = {
        "power_down_lead_ps": min(leads) * 1e12,
        "power_down_after_postamble_ps": min(afters) * 1e12,
        "wake_strobe_edges": stray["strobe_received"],
        "wake_dq_edges": stray["dq_received"],
        "idle_power_uw": idle_power * 1e6,
    }
    for percent in (100, 50, 10):
        figures[f"energy_duty_{percent}_pj_bit"] = duty_energy(read_energy, idle_power, percent / 100) * 1e12
    return figures


def wake(arguments):
    figures = {}
    vdd = arguments.vdd
    reference = load_table(arguments.reference)
    time = column(reference, "time", arguments.reference)
    paths = {}
    for name, inputs, outputs in (("dq", "dq_in", "dq_out"), ("dqs", "dqs_in", "dqs_out")):
        paths[name] = edge_delays(time, column(reference, inputs, arguments.reference),
                                  column(reference, outputs, arguments.reference), vdd, arguments.first_edge,
                                  arguments.last_edge)
    worst_by_lead = {}
    kicks = {}
    for lead_text, path in arguments.run:
        lead = float(lead_text)
        table = load_table(path)
        run_time = column(table, "time", path)
        power_down = column(table, "power_down", path)
        falls = [when for when, direction in zip(*crossings(run_time, power_down, vdd / 2)) if direction < 0]
        if len(falls) != 1:
            raise MeasureError(f"{path}: power_down falls {len(falls)} times, not once")
        fall = falls[0]
        if abs(arguments.first_edge - fall - lead * 1e-12) > 30e-12:
            raise MeasureError(f"{path}: power_down falls {(arguments.first_edge - fall) * 1e12:.1f} ps ahead, "
                               f"not {lead} ps")
        worst = 0.0
        for name, inputs, outputs in (("dq", "dq_in", "dq_out"), ("dqs", "dqs_in", "dqs_out")):
            edges = edge_delays(run_time, column(table, inputs, path), column(table, outputs, path), vdd,
                                arguments.first_edge, arguments.last_edge)
            errors = edge_errors(paths[name], edges)
            worst = max(worst, float(np.max(np.abs(errors))))
            figures[f"{name}_first_edge_error_ps_{lead_text.replace('.', 'p')}"] = errors[0] * 1e12
        worst_by_lead[lead] = worst * 1e12
        figures[f"wake_error_ps_{lead_text.replace('.', 'p')}"] = worst * 1e12

        # Strobe output edges between the fall and the first DQS edge
        out_times, _ = crossings(run_time, column(table, "dqs_out", path), vdd / 2)
        stray = int(np.count_nonzero((out_times > fall) & (out_times < arguments.first_edge)))
        figures["wake_strobe_edges"] = max(figures.get("wake_strobe_edges", 0), stray)

        # Bias kick and idle levels of the longest lead, whose idle time is the longest
        if lead == max(float(text) for text, _ in arguments.run):
            for name in ("bias_dq", "bias_dqs"):
                kicks[name] = bias_kick(run_time, column(table, name, path), fall, arguments.settle_mv * 1e-3)
            asleep = (run_time > arguments.settle_time) & (run_time < fall)
            if not np.any(asleep):
                raise MeasureError(f"{path}: power_down falls before the run settles")
            figures["asleep_dq_out_max_v"] = float(np.max(column(table, "dq_out", path)[asleep]))
            figures["asleep_dq_out_b_min_v"] = float(np.min(column(table, "dq_out_b", path)[asleep]))
            figures["asleep_dqs_out_max_v"] = float(np.max(column(table, "dqs_out", path)[asleep]))
            window = (arguments.settle_time, fall - 50e-12)
            for name in ("dq_current", "dqs_current", "bias_current"):
                asleep_power = mean_power(run_time, [column(table, name, path)], [1.0], 1.0, *window)
                awake_power = mean_power(time, [column(reference, name, arguments.reference)], [1.0], 1.0, *window)
                figures[f"asleep_{name.replace('current', 'ua')}"] = asleep_power * 1e6
                figures[f"awake_{name.replace('current', 'ua')}"] = awake_power * 1e6
            figures["asleep_receiver_ua"] = figures["asleep_dq_ua"] + figures["asleep_dqs_ua"]
            figures["awake_receiver_ua"] = figures["awake_dq_ua"] + figures["awake_dqs_ua"]
    figures["wake_time_ps"] = wake_time(worst_by_lead, arguments.limit_ps)
    figures["wake_error_max_ps"] = worst_by_lead[figures["wake_time_ps"]]
    signed = [kicks[name][0] for name in kicks]
    figures["bias_kick_mv"] = signed[int(np.argmax(np.abs(signed)))] * 1e3
    figures["bias_recovery_ps"] = max(kicks[name][1] for name in kicks) * 1e12
    for name in kicks:
        figures[f"{name}_kick_mv"] = kicks[name][0] * 1e3
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = argparse.ArgumentParser(description="power-down figures from ngspice tables")
    parser.add_argument("kind", choices=["wake"])
    parser.add_argument("--reference", required=True, help="table of the run powered up throughout")
    parser.add_argument("--run", nargs=2, action="append", required=True, metavar=("LEAD_PS", "TABLE"))
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-edge", type=float, required=True, help="first DQS_t rise at the driver, s")
    parser.add_argument("--last-edge", type=float, required=True, help="end of the burst at the driver, s")
    parser.add_argument("--limit-ps", type=float, default=1.0)
    parser.add_argument("--settle-mv", type=float, default=1.0)
    parser.add_argument("--settle-time", type=float, default=20e-12)
    arguments = parser.parse_args(argv)
    try:
        figures = wake(arguments)
    except MeasureError as error:
        print(f"power_down: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        if not math.isfinite(value):
            print(f"power_down: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
