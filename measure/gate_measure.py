"""DQS gate measurements"""

import argparse
import math
import pathlib
import sys

import numpy as np

COLUMNS = ("time", "v(ck)", "v(strobe_in)", "v(strobe_out)", "v(gate_open)", "v(xgate.enable_tap_b)")

# First capture edge and ck period of the read_enable capture deck
CAPTURE_EDGE = 375e-12
PERIOD = 250e-12


class MeasureError(Exception):
    pass


def load_table(path, columns=COLUMNS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing simulation output")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path}: no data rows")
    names = lines[0].split()
    for name in columns:
        if name not in names:
            raise MeasureError(f"{path}: no column {name}")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line ({error})") from None
    if rows.ndim != 2 or rows.shape[1] != len(names):
        raise MeasureError(f"{path}: ragged rows")
    if not np.all(np.isfinite(rows)):
        raise MeasureError(f"{path}: value that is not a number")
    table = {name: rows[:, names.index(name)] for name in columns}
    if np.any(np.diff(table["time"]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return table


def crossings(time, value, level, rising):
    """Interpolated times at which value crosses level in one direction."""
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, rising, after, what):
    found = crossings(time, value, level, rising)
    found = found[found >= after]
    if found.size == 0:
        edge = "rise" if rising else "fall"
        raise MeasureError(f"no {edge} of {what} through {level:.3f} V after {after * 1e12:.1f} ps")
    return float(found[0])


def tap_steps(delays):
    """Steps between consecutive taps, from a mapping of tap number to delay."""
    taps = sorted(delays)
    steps = [delays[b] - delays[a] for a, b in zip(taps, taps[1:]) if b == a + 1]
    if not steps:
        raise MeasureError("no two consecutive taps to take a step from")
    return steps


def capture_times(time, ck, q, vdd, data_edges, rising):
    """For each data edge, the ck rising edge that moved q the same way."""
    ck_edges = crossings(time, ck, vdd / 2, True)
    q_edges = crossings(time, q, vdd / 2, rising)
    captured = []
    for data_edge in data_edges:
        later = q_edges[q_edges > data_edge]
        if later.size == 0:
            raise MeasureError(f"q never follows the data edge at {data_edge * 1e12:.1f} ps")
        before = ck_edges[ck_edges < later[0]]
        if before.size == 0:
            raise MeasureError(f"q moved at {later[0] * 1e12:.1f} ps without a ck edge")
        captured.append(float(before[-1]))
    return captured


def setup_hold(offsets, captured_early):
    """Setup and hold from data offsets to a ck edge and whether that edge took the new value.

    Setup is the lead of the latest offset still taken by the edge, hold the earliest offset
    left to the next edge. Every offset taken must lie before every offset left.
    """
    taken = [d for d, early in zip(offsets, captured_early) if early]
    left = [d for d, early in zip(offsets, captured_early) if not early]
    if not taken or not left:
        raise MeasureError("the offsets do not straddle the capture edge")
    if max(taken) > min(left):
        raise MeasureError("capture is not monotonic in the data offset")
    return 0.0 - max(taken), min(left)


def measure_capture(path, vdd, first_edge, period, offsets):
    """Setup and hold of read_enable at the first flop, rising and falling data both."""
    table = load_table(path, ("time", "v(ck)", "v(read_enable)", "v(enable_rise)"))
    results = {}
    for rising, shift in ((True, 0), (False, 2)):
        edges = [first_edge + (4 * k + shift) * period for k in range(len(offsets))]
        data = [edge + offset for edge, offset in zip(edges, offsets)]
        taken = capture_times(table["time"], table["v(ck)"], table["v(enable_rise)"], vdd, data, rising)
        pin = crossings(table["time"], table["v(ck)"], vdd / 2, True)
        early = []
        for edge, when in zip(edges, taken):
            nearest = pin[np.argmin(np.abs(pin - edge))]
            early.append(abs(when - nearest) < period / 4)
        results["rise" if rising else "fall"] = setup_hold(offsets, early)
    setup = max(results["rise"][0], results["fall"][0])
    hold = max(results["rise"][1], results["fall"][1])
    return setup, hold


def read_schedule(path):
    """Reads of the sweep deck: index, half, tap, capture edge (ps), first strobe rise (ps), kind."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing schedule")
    reads = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 6 or words[5] not in ("normal", "stuck"):
            raise MeasureError(f"{path}:{number}: unparsed line '{line}'")
        try:
            index, half, tap = int(words[0]), int(words[1]), int(words[2])
            capture, first = float(words[3]) * 1e-12, float(words[4]) * 1e-12
        except ValueError:
            raise MeasureError(f"{path}:{number}: unparsed line '{line}'") from None
        if half not in (0, 1) or not 0 <= tap <= 15:
            raise MeasureError(f"{path}:{number}: setting half {half} tap {tap} out of range")
        reads.append({"index": index, "half": half, "tap": tap, "capture": capture,
                      "first": first, "kind": words[5]})
    if not reads:
        raise MeasureError(f"{path}: no reads")
    return reads


def gated_pulses(time, strobe_in, strobe_out, vdd, start, stop):
    """Each strobe_out pulse between two times, paired with the strobe_in pulse it came from.

    Returns (rise delay, fall delay) per pulse. A strobe_out pulse with no strobe_in pulse
    whose rise precedes it fails.
    """
    level = vdd / 2
    in_rises = crossings(time, strobe_in, level, True)
    in_falls = crossings(time, strobe_in, level, False)
    out_rises = crossings(time, strobe_out, level, True)
    out_falls = crossings(time, strobe_out, level, False)
    found = []
    for rise in out_rises[(out_rises >= start) & (out_rises < stop)]:
        later = out_falls[out_falls > rise]
        source = in_rises[in_rises <= rise]
        if later.size == 0 or source.size == 0:
            raise MeasureError(f"strobe_out pulse at {rise * 1e12:.1f} ps has no whole source pulse")
        source_fall = in_falls[in_falls > source[-1]]
        if source_fall.size == 0:
            raise MeasureError(f"strobe_in pulse at {source[-1] * 1e12:.1f} ps never falls")
        found.append((float(rise - source[-1]), float(later[0] - source_fall[0])))
    return found


def judge_read(found, cycles, rise_delay, fall_delay, tolerance=3e-12):
    """Whether the gated pulses of one read are the burst's pulses, each whole.

    Every gated edge must follow its ungated edge by the gate's own delay for that edge.
    """
    if len(found) != cycles:
        return False, f"{len(found)} gated pulses, expected {cycles}"
    for k, (rise, fall) in enumerate(found):
        if abs(rise - rise_delay) > tolerance:
            return False, f"pulse {k} rises {(rise - rise_delay) * 1e12:+.1f} ps from the ungated edge"
        if abs(fall - fall_delay) > tolerance:
            return False, f"pulse {k} falls {(fall - fall_delay) * 1e12:+.1f} ps from the ungated edge"
    return True, f"{cycles} whole pulses"


def measure(data, vdd, cycles, offsets=None):
    """Judge the sweep deck and return per-read results and the figures."""
    data = pathlib.Path(data)
    reads = read_schedule(data / "schedule.txt")
    table = load_table(data / "sweep.txt")
    time = table["time"]
    enable_b = table["v(xgate.enable_tap_b)"]
    level = vdd / 2

    # Time the tapped enable and the gated pulses of every read
    results = []
    for number, read in enumerate(reads):
        stop = reads[number + 1]["capture"] if number + 1 < len(reads) else time[-1]
        arrival = first_crossing(time, enable_b, level, False, read["capture"], "the latch input")
        close = first_crossing(time, enable_b, level, True, arrival, "the latch input")
        found = gated_pulses(time, table["v(strobe_in)"], table["v(strobe_out)"], vdd,
                             read["capture"], stop)
        results.append(dict(read, arrival=arrival - read["capture"], close=close, stop=stop,
                            found=found))

    # Take the gate's edge delays from the pulses that neither open nor close a read
    later = [rise for r in results if r["kind"] == "normal" for rise, _ in r["found"][1:]]
    earlier = [fall for r in results if r["kind"] == "normal" for _, fall in r["found"][:-1]]
    if not later or not earlier:
        raise MeasureError("no gated pulse to take the gate's own delays from")
    rise_delay, fall_delay = float(np.median(later)), float(np.median(earlier))
    for r in results:
        if r["kind"] == "normal":
            r["passed"], r["reason"] = judge_read(r["found"], cycles, rise_delay, fall_delay)
            r["last_edge"] = r["found"][-1][1] - fall_delay if r["found"] else None

    # Tap delays, half step and span from the half 0 reads
    sweep = {r["tap"]: r["arrival"] for r in results if r["half"] == 0 and r["kind"] == "normal"}
    if 0 not in sweep:
        raise MeasureError("tap 0 at half 0 is missing")
    halves = [r["arrival"] for r in results if r["half"] == 1 and r["tap"] == 0]
    if not halves:
        raise MeasureError("tap 0 at half 1 is missing")
    steps = tap_steps(sweep)
    passing = [r for r in results if r["kind"] == "normal" and r["passed"]]
    figures = {
        "tap_step_min_ps": min(steps) * 1e12,
        "tap_step_max_ps": max(steps) * 1e12,
        "half_step_ps": (halves[0] - sweep[0]) * 1e12,
        "open_delay_ps": sweep[0] * 1e12,
        "high_time_error_ps": (fall_delay - rise_delay) * 1e12,
        "passing_reads": len(passing),
    }
    if 15 in sweep:
        figures["tap_span_ps"] = (sweep[15] - sweep[0]) * 1e12
    if passing:
        figures["last_edge_error_ps"] = max(abs(r["last_edge"]) for r in passing) * 1e12

    # Time the forced close of a read whose strobe stays high
    for r in results:
        if r["kind"] == "stuck":
            strobe_high = table["v(strobe_in)"] >= level
            shut = first_crossing(time, table["v(gate_open)"], level, False, r["close"], "gate_open")
            for moment, what in ((r["close"], "the close arrived"), (shut, "the gate closed")):
                if not strobe_high[min(np.searchsorted(time, moment), time.size - 1)]:
                    raise MeasureError(f"strobe_in was low when {what}, so the forced close was not tested")
            figures["forced_close_ps"] = (shut - r["close"]) * 1e12
    if offsets is not None:
        setup, hold = measure_capture(data / "capture.txt", vdd, CAPTURE_EDGE, PERIOD, offsets)
        figures["read_enable_setup_ps"] = setup * 1e12
        figures["read_enable_hold_ps"] = hold * 1e12
    return results, figures



def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the DQS gate sweep")
    parser.add_argument("--data", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--capture-offsets", help="ps, comma separated")
    args = parser.parse_args(argv)
    offsets = None
    if args.capture_offsets:
        try:
            offsets = [float(word) * 1e-12 for word in args.capture_offsets.split(",")]
        except ValueError:
            print(f"gate_measure: offsets '{args.capture_offsets}' are not numbers", file=sys.stderr)
            return 1
    try:
        results, figures = measure(args.data, args.vdd, args.cycles, offsets)
    except MeasureError as error:
        print(f"gate_measure: {error}", file=sys.stderr)
        return 1

    # Print every read, then the figures
    for r in results:
        if r["kind"] == "stuck":
            print(f"read {r['index']:2d}, strobe held high: opens {r['arrival'] * 1e12:.1f} ps after ck")
            continue
        last = "none" if r["last_edge"] is None else f"{r['last_edge'] * 1e12:+.2f} ps"
        print(f"read {r['index']:2d}, half {r['half']} tap {r['tap']:2d}: "
              f"{'pass' if r['passed'] else 'fail'}, {r['reason']}, opens {r['arrival'] * 1e12:.1f} ps "
              f"after ck, last gated fall {last} from the ungated one")
        if r["half"] == 0:
            print(f"gate_delay_tap{r['tap']}_ps = {r['arrival'] * 1e12:.2f}")
    for name, value in figures.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        elif math.isfinite(value):
            print(f"{name} = {value:.4g}")
        else:
            print(f"gate_measure: {name} is not a number", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
