"""Strobe path measurements"""

import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from gate_measure import MeasureError, crossings, gated_pulses, judge_read, load_table  # noqa: E402

COLUMNS = ("time", "v(dqs_t_pad)", "v(dqs_c_pad)", "v(strobe_received)", "v(strobe_gated)",
           "v(gate_open)", "v(strobe_delayed)", "v(strobe_delayed_b)", "v(strobe)", "v(strobe_b)",
           "v(xgate.enable_tap_b)")

# Idle level of each node: strobe_b follows the complement chain, so it idles high
IDLE_NODES = {"v(strobe_received)": 0, "v(strobe_gated)": 0, "v(strobe)": 0, "v(strobe_b)": 1}


def load(path):
    return load_table(path, COLUMNS)


def duty_errors(rises, rises_b, half_period):
    """Each strobe rise to the next strobe_b rise, less half a period.

    Every strobe rise must be followed by exactly one strobe_b rise before the next strobe rise.
    """
    rises = np.asarray(rises, dtype=float)
    rises_b = np.asarray(rises_b, dtype=float)
    if rises.size == 0:
        raise MeasureError("no strobe rise to pair")
    errors = []
    for k, rise in enumerate(rises):
        limit = rises[k + 1] if k + 1 < rises.size else np.inf
        following = rises_b[(rises_b > rise) & (rises_b < limit)]
        if following.size != 1:
            raise MeasureError(f"strobe rise {k} at {rise * 1e12:.1f} ps is followed by "
                               f"{following.size} strobe_b rises")
        errors.append(float(following[0] - rise - half_period))
    return errors


def worst(values):
    """The value of largest magnitude, sign kept."""
    if len(values) == 0:
        raise MeasureError("no value to take a worst from")
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def first_and_steady(reads, reduce=worst):
    """One figure of the reads' first cycles and one of all later cycles.

    reads holds one list of per-cycle values for each read, in cycle order, and every read
    needs a second cycle for the steady figure.
    """
    if len(reads) == 0:
        raise MeasureError("no read to split into first and steady cycles")
    for values in reads:
        if len(values) < 2:
            raise MeasureError("a read has no cycle after its first")
    first = [values[0] for values in reads]
    steady = [value for values in reads for value in values[1:]]
    return float(reduce(first)), float(reduce(steady))


def read_start(table, vdd, start):
    """First rise of the gate output after a time, where the read's own edges begin."""
    found = crossings(table["time"], table["v(strobe_gated)"], vdd / 2, True)
    found = found[found >= start]
    if found.size == 0:
        raise MeasureError(f"the gate passed no strobe after {start * 1e12:.1f} ps")
    return float(found[0])


def read_edges(table, vdd, start, cycles):
    """Rising edges of strobe and strobe_b in a read, exactly cycles of each.

    The read begins at the gate output's first rise after start, so that edges left by the
    delay line's start-up are not counted, and strobe_b's first sampling edge follows the
    first strobe rise.
    """
    begin = read_start(table, vdd, start)
    rises = crossings(table["time"], table["v(strobe)"], vdd / 2, True)
    rises = rises[rises >= begin]
    if rises.size != cycles:
        raise MeasureError(f"v(strobe) has {rises.size} rising edges in the read, expected {cycles}")
    rises_b = crossings(table["time"], table["v(strobe_b)"], vdd / 2, True)
    rises_b = rises_b[rises_b >= rises[0]]
    if rises_b.size != cycles:
        raise MeasureError(f"v(strobe_b) has {rises_b.size} rising edges in the read, expected {cycles}")
    return rises, rises_b


def burst(table, vdd, first_rise, cycles, period):
    """Duty errors, insertion delays and the gate's lead for one read."""
    start = first_rise - period
    time = table["time"]
    rises, rises_b = read_edges(table, vdd, start, cycles)
    errors = duty_errors(rises, rises_b, period / 2)

    # Pair each differential pad rise with its strobe rise through the gate output
    # The line alone can hold an edge for more than four periods at its longest codes, so each
    # strobe rise is paired with the gated rise of its own cycle and not bounded by the period.
    pads = differential_rises(time, table["v(dqs_t_pad)"] - table["v(dqs_c_pad)"])
    pads = pads[pads >= start]
    if pads.size != cycles:
        raise MeasureError(f"the pads cross {pads.size} times rising in the read, expected {cycles}")
    gated = crossings(time, table["v(strobe_gated)"], vdd / 2, True)
    gated = gated[gated >= read_start(table, vdd, start)][:cycles]
    through_gate = gated - pads if gated.size == cycles else None
    if through_gate is None or np.any(through_gate <= 0) or np.any(through_gate >= period):
        raise MeasureError("a gated strobe rise is not paired with its pad edge")
    through_line = rises - gated
    if np.any(through_line <= 0) or np.ptp(through_line) >= period / 4:
        raise MeasureError("a strobe rise is not paired with its gated rise")
    insertion = rises - pads

    # Time the enable's arrival at the gate latch against the first received rise
    lead = gate_lead(table, vdd, start - period)
    slews = [edge_time(time, table[name], vdd, edge) for name, found in
             (("v(strobe)", rises), ("v(strobe_b)", rises_b)) for edge in found]
    return {"errors": errors, "insertion": [float(x) for x in insertion], "gate_lead": lead,
            "rise_time": max(slews)}


def gate_lead(table, vdd, after):
    """Time from the enable's arrival at the gate latch to the first received strobe rise."""
    time = table["time"]
    arrived = crossings(time, table["v(xgate.enable_tap_b)"], vdd / 2, False)
    arrived = arrived[arrived >= after]
    if arrived.size == 0:
        raise MeasureError("the gate enable never arrived")
    received = crossings(time, table["v(strobe_received)"], vdd / 2, True)
    received = received[received >= arrived[0]]
    if received.size == 0:
        raise MeasureError("the receiver never rose after the gate enable arrived")
    return float(received[0] - arrived[0])


def blocks(table, vdd, start, cycles, half_period):
    """Each block's share of the duty error, per strobe cycle of one read.

    receiver: received high time less half a period; gate: gated less received high time;
    line: complement less true delay of the delay line; driver: strobe_b less strobe delay.
    """
    time = table["time"]
    begin = read_start(table, vdd, start)

    def edges(name, rising, after, count=cycles):
        found = crossings(time, table[name], vdd / 2, rising)
        found = found[found >= after][:count]
        if found.size != count:
            raise MeasureError(f"{name} has {found.size} {'rising' if rising else 'falling'} edges "
                               f"in the read, expected {count}")
        return found

    gated_rise = edges("v(strobe_gated)", True, begin)
    gated_fall = edges("v(strobe_gated)", False, begin)
    received_rise = edges("v(strobe_received)", True, begin - 100e-12)
    received_fall = edges("v(strobe_received)", False, received_rise[0])
    true_rise = edges("v(strobe_delayed)", True, begin)
    complement_rise = edges("v(strobe_delayed_b)", True, gated_fall[0])
    strobe_rise = edges("v(strobe)", True, true_rise[0])
    strobe_b_rise = edges("v(strobe_b)", True, complement_rise[0])
    received_high = received_fall - received_rise
    return {
        "receiver": received_high - half_period,
        "gate": (gated_fall - gated_rise) - received_high,
        "line": (complement_rise - gated_fall) - (true_rise - gated_rise),
        "driver": (strobe_b_rise - complement_rise) - (strobe_rise - true_rise),
    }


def edge_time(time, value, vdd, middle):
    """20 to 80 % time of the rising edge that crosses half vdd at middle."""
    low = crossings(time, value, 0.2 * vdd, True)
    high = crossings(time, value, 0.8 * vdd, True)
    low = low[low <= middle]
    high = high[high >= middle]
    if low.size == 0 or high.size == 0:
        raise MeasureError(f"the edge at {middle * 1e12:.1f} ps does not reach 20 and 80 %")
    return float(high[0] - low[-1])


def differential_rises(time, difference, settle=100e-12):
    """Rising zero crossings of a differential signal that go on to half its peak.

    The release of both pins after the postamble brings the difference up to 0 V only, so it
    is not taken for an edge.
    """
    peak = float(difference.max())
    if peak <= 0:
        raise MeasureError("the differential input never goes positive")
    found = []
    for edge in crossings(time, difference, 0.0, True):
        after = (time >= edge) & (time <= edge + settle)
        if np.any(after) and difference[after].max() >= 0.5 * peak:
            found.append(edge)
    return np.array(found)


def false_edges(table, vdd, after, before=np.inf, nodes=IDLE_NODES):
    """Crossings of half vdd between two times over the idle nodes, and the worst excursion.

    A node already on the wrong side of half vdd when the check starts counts as one edge. The
    excursion is the largest distance in volts of a node from its idle rail.
    """
    keep = (table["time"] >= after) & (table["time"] <= before)
    if np.count_nonzero(keep) < 2:
        raise MeasureError("no samples after the start of the idle check")
    count = 0
    excursion = 0.0
    for name, high in nodes.items():
        value = table[name][keep]
        for rising in (True, False):
            count += int(crossings(table["time"][keep], value, vdd / 2, rising).size)
        if (value[0] >= vdd / 2) != bool(high):
            count += 1
        away = vdd - value.min() if high else value.max()
        excursion = max(excursion, float(away))
    return count, excursion


def pulses_whole(table, vdd, start, cycles, period):
    """Whether strobe and strobe_b each carry cycles whole pulses after start.

    A strobe pulse is high from a rise to the next fall. strobe_b idles high, so its pulse is
    the low time that ends in each rise.
    """
    time = table["time"]
    try:
        found = dict(zip(("v(strobe)", "v(strobe_b)"), read_edges(table, vdd, start, cycles)))
    except MeasureError as error:
        return False, str(error)
    for name in ("v(strobe)", "v(strobe_b)"):
        rises = found[name]
        falls = crossings(time, table[name], vdd / 2, False)
        for k, rise in enumerate(rises):
            if name == "v(strobe)":
                other = falls[falls > rise]
                width = other[0] - rise if other.size else None
            else:
                other = falls[falls < rise]
                width = rise - other[-1] if other.size else None
            if width is None:
                return False, f"{name} pulse {k} has no matching edge"
            if not 0.35 * period <= width <= 0.65 * period:
                return False, f"{name} pulse {k} is {width * 1e12:.1f} ps wide"
    return True, f"{cycles} whole pulses on each phase"


def late_recovery(table, vdd, first_rise, cycles, period):
    """Whether the read at first_rise passes after a late gate: closed gate, then whole pulses."""
    start = first_rise - period
    time = table["time"]
    before = (time >= start - 2 * period) & (time <= start + 50e-12)
    if not np.any(before):
        raise MeasureError("no samples before the second read")
    if table["v(gate_open)"][before].min() >= vdd / 2:
        return False, "the gate never closed before the second read"
    return pulses_whole(table, vdd, start, cycles, period)


def parse_windows(text):
    """Check windows from a comma-separated list of ps times taken in pairs."""
    if not text:
        raise MeasureError("idle needs --windows")
    try:
        times = [float(word) * 1e-12 for word in text.split(",")]
    except ValueError:
        raise MeasureError(f"windows '{text}' are not numbers") from None
    if len(times) % 2 or any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError(f"windows '{text}' are not increasing pairs")
    return list(zip(times[::2], times[1::2]))


CHAIN = ("v(xgate.enable_half_b)",) + tuple(f"v(xgate.stage_{tap})" for tap in range(1, 16))


def read_window_schedule(path):
    """Trial reads: capture edge (ps) and the enable's lead on the first received rise (ps)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing schedule")
    trials = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            capture, lead = (float(word) for word in line.split())
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line '{line}'") from None
        trials.append((capture * 1e-12, lead * 1e-12))
    if len(trials) < 2:
        raise MeasureError(f"{path}: fewer than two trials")
    return trials


def tap_delays(table, vdd, after):
    """Delay of each tap chain node's falling edge after the chain's input, tap 0 first."""
    start = None
    delays = []
    for name in CHAIN:
        found = crossings(table["time"], table[name], vdd / 2, False)
        found = found[found >= after]
        if found.size == 0:
            raise MeasureError(f"{name} never falls after {after * 1e12:.1f} ps")
        start = found[0] if start is None else start
        delays.append(float(found[0] - start))
    if any(b <= a for a, b in zip(delays, delays[1:])):
        raise MeasureError("the tap chain delays do not increase")
    return delays


def window(table, vdd, trials, cycles=1, tolerance=3e-12):
    """Pass or fail of every trial read, and the lowest and highest passing leads.

    A read passes when its gated pulses are whole and its first received rise follows the pads
    by the receiver's usual delay, which fails a gate that opens so late that the receiver's
    idle offset still holds back the first edge. The passing leads must form one unbroken run
    in the order of the leads.
    """
    time = table["time"]
    pads = differential_rises(time, table["v(dqs_t_pad)"] - table["v(dqs_c_pad)"])
    received = crossings(time, table["v(strobe_received)"], vdd / 2, True)
    found, first_delays = [], []
    for k, (capture, lead) in enumerate(trials):
        stop = trials[k + 1][0] if k + 1 < len(trials) else time[-1]
        found.append(gated_pulses(time, table["v(strobe_received)"], table["v(strobe_gated)"],
                                  vdd, capture, stop))
        edge = pads[(pads >= capture) & (pads < stop)]
        if edge.size == 0:
            raise MeasureError(f"trial {k} has no strobe at the pads")
        after = received[received > edge[0]]
        if after.size == 0:
            raise MeasureError(f"trial {k} has no received rise")
        first_delays.append(float(after[0] - edge[0]))
    usual = float(np.median(first_delays))
    edges = [edge for pulses in found for edge in pulses]
    if not edges:
        raise MeasureError("no read let a pulse through")
    rise_delay, fall_delay = (float(np.median(column)) for column in zip(*edges))
    results = []
    for (capture, lead), pulses, delay in zip(trials, found, first_delays):
        passed, reason = judge_read(pulses, cycles, rise_delay, fall_delay)
        if passed and delay - usual > tolerance:
            passed, reason = False, f"first received rise {(delay - usual) * 1e12:+.1f} ps late"
        results.append((lead, passed, reason))
    ordered = sorted(results)
    flags = [passed for _, passed, _ in ordered]
    if True not in flags:
        raise MeasureError("no trial read passed")
    first = flags.index(True)
    last = len(flags) - 1 - flags[::-1].index(True)
    if not all(flags[first:last + 1]):
        raise MeasureError("the passing leads are not one unbroken run")
    return results, ordered[first][0], ordered[last][0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge strobe path runs")
    parser.add_argument("mode", choices=("burst", "idle", "late", "placement", "window"))
    parser.add_argument("--schedule", help="trial reads of the window run")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--first-rise", type=float, help="ps, the read's first DQS_t rise at the DRAM")
    parser.add_argument("--cycles", type=int, default=8)
    parser.add_argument("--period", type=float, default=250.0, help="ps")
    parser.add_argument("--after", type=float, help="ps, start of the search")
    parser.add_argument("--windows", help="ps, idle check windows as start,stop,start,stop")
    parser.add_argument("--files", nargs="+", required=True)
    args = parser.parse_args(argv)
    period = args.period * 1e-12
    try:
        if args.mode == "burst":
            if args.first_rise is None:
                raise MeasureError("burst needs --first-rise")
            every, insertion, leads, slews = [], [], [], []
            by_edge, by_cycle = [], []
            shares = {"receiver": [], "gate": [], "line": [], "driver": []}
            for path in args.files:
                table = load(path)
                found = burst(table, args.vdd, args.first_rise * 1e-12, args.cycles, period)
                errors = found["errors"]
                share = blocks(table, args.vdd, args.first_rise * 1e-12 - period, args.cycles, period / 2)
                print(f"{pathlib.Path(path).stem}: " + ", ".join(
                    f"{name} {worst(values) * 1e12:+.2f} ps" for name, values in share.items()))
                for name, values in share.items():
                    shares[name] += list(values)
                first, steady = first_and_steady([errors])
                print(f"{pathlib.Path(path).stem}: duty error mean {np.mean(errors) * 1e12:.2f} ps, "
                      f"worst {worst(errors) * 1e12:.2f} ps, first cycle {first * 1e12:.2f} ps, "
                      f"steady {steady * 1e12:.2f} ps, insertion {np.mean(found['insertion']) * 1e12:.1f} ps, "
                      f"gate lead {found['gate_lead'] * 1e12:.1f} ps")
                every += errors
                by_edge.append(errors)
                insertion += found["insertion"]
                by_cycle.append(found["insertion"])
                leads.append(found["gate_lead"])
                slews.append(found["rise_time"])
            first, steady = first_and_steady(by_edge)
            first_insertion, steady_insertion = first_and_steady(by_cycle, np.mean)
            print(f"strobe_duty_error_ps = {worst(every) * 1e12:.3f}")
            print(f"strobe_duty_error_first_ps = {first * 1e12:.3f}")
            print(f"strobe_duty_error_steady_ps = {steady * 1e12:.3f}")
            print(f"strobe_duty_error_mean_ps = {np.mean(every) * 1e12:.3f}")
            print(f"insertion_ps = {np.mean(insertion) * 1e12:.3f}")
            print(f"insertion_first_ps = {first_insertion * 1e12:.3f}")
            print(f"insertion_steady_ps = {steady_insertion * 1e12:.3f}")
            print(f"gate_lead_min_ps = {min(leads) * 1e12:.3f}")
            print(f"strobe_rise_time_ps = {max(slews) * 1e12:.3f}")
            for name, values in shares.items():
                print(f"{name}_share_ps = {worst(values) * 1e12:.3f}")
        elif args.mode == "placement":
            if args.after is None or len(args.files) != 1:
                raise MeasureError("placement needs --after and one file")
            table = load_table(args.files[0], ("time", "v(strobe_received)", "v(xgate.enable_tap_b)") + CHAIN)
            after = args.after * 1e-12
            arrived = crossings(table["time"], table["v(xgate.enable_tap_b)"], args.vdd / 2, False)
            arrived = arrived[arrived >= after]
            received = crossings(table["time"], table["v(strobe_received)"], args.vdd / 2, True)
            received = received[received >= after]
            if arrived.size == 0 or received.size == 0:
                raise MeasureError(f"no gate enable or no received rise after {args.after:.1f} ps")
            print(f"enable_arrival_ps = {arrived[0] * 1e12:.3f}")
            print(f"first_received_ps = {received[0] * 1e12:.3f}")
            for tap, delay in enumerate(tap_delays(table, args.vdd, after)):
                print(f"tap{tap}_ps = {delay * 1e12:.3f}")
        elif args.mode == "window":
            if args.schedule is None or len(args.files) != 1:
                raise MeasureError("window needs --schedule and one file")
            trials = read_window_schedule(args.schedule)
            table = load_table(args.files[0], ("time", "v(dqs_t_pad)", "v(dqs_c_pad)", "v(strobe_received)",
                                               "v(strobe_gated)"))
            results, low, high = window(table, args.vdd, trials)
            for lead, passed, reason in results:
                print(f"enable {lead * 1e12:.1f} ps ahead of the strobe: {'pass' if passed else 'fail'}, {reason}")
            for edge, name in ((low, "lowest"), (high, "highest")):
                if edge in (min(t[1] for t in trials), max(t[1] for t in trials)):
                    print(f"the {name} trial passed, so the window may reach further on that side")
            print(f"lead_low_ps = {low * 1e12:.3f}")
            print(f"lead_high_ps = {high * 1e12:.3f}")
        elif args.mode == "idle":
            windows = parse_windows(args.windows)
            total, largest = 0, 0.0
            for path in args.files:
                table = load(path)
                count, excursion = 0, 0.0
                for after, before in windows:
                    found = false_edges(table, args.vdd, after, before)
                    count += found[0]
                    excursion = max(excursion, found[1])
                unanswered = crossings(table["time"], table["v(strobe_received)"], args.vdd / 2, True)
                unanswered = unanswered[(unanswered > windows[0][1]) & (unanswered < windows[-1][0])]
                print(f"{pathlib.Path(path).stem}: {count} false edges, largest excursion "
                      f"{excursion * 1e3:.1f} mV, {unanswered.size} received rises while the gate was "
                      f"open on idle pads")
                total += count
                largest = max(largest, excursion)
            print(f"false_edges = {total}")
            print(f"idle_excursion_mv = {largest * 1e3:.1f}")
        else:
            if args.first_rise is None:
                raise MeasureError("late needs --first-rise")
            recovered = True
            for path in args.files:
                passed, reason = late_recovery(load(path), args.vdd, args.first_rise * 1e-12,
                                               args.cycles, period)
                print(f"{pathlib.Path(path).stem}: {'pass' if passed else 'fail'}, {reason}")
                recovered = recovered and passed
            print(f"late_gate_recovered = {int(recovered)}")
    except MeasureError as error:
        print(f"strobe_measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
