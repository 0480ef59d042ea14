"""DQS gate measurements"""

import argparse
import math
import pathlib
import sys

import numpy as np

COLUMNS = ("time", "v(ck)", "v(strobe_in)", "v(strobe_out)", "v(gate_open)",
           "v(xgate.enable_tap_b)", "i(vgate)")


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


def pulses(time, value, vdd, after):
    """Every excursion above a fifth of vdd after a time, as (start, end, width, peak).

    start, end and width are taken at vdd/2 and are None for a runt that never reaches it.
    """
    keep = time >= after
    time, value = time[keep], value[keep]
    if time.size < 2:
        raise MeasureError("no samples after the start of the check")
    if value[0] >= 0.2 * vdd:
        raise MeasureError(f"strobe_out is at {value[0]:.3f} V when the check starts")
    found = []
    starts = crossings(time, value, 0.2 * vdd, True)
    ends = crossings(time, value, 0.2 * vdd, False)
    for start in starts:
        later = ends[ends > start]
        end = float(later[0]) if later.size else float(time[-1])
        inside = (time >= start) & (time <= end)
        peak = float(value[inside].max()) if np.any(inside) else 0.2 * vdd
        window = (time >= start - 1e-12) & (time <= end + 1e-12)
        rises = crossings(time[window], value[window], 0.5 * vdd, True)
        falls = crossings(time[window], value[window], 0.5 * vdd, False)
        if rises.size and falls.size and falls[-1] > rises[0]:
            found.append((float(rises[0]), float(falls[-1]), float(falls[-1] - rises[0]), peak))
        else:
            found.append((None, None, None, peak))
    return found


def judge_burst(time, strobe_out, vdd, first_rise, period, after, count=8, max_lag=80e-12):
    """Whether strobe_out carries exactly the burst's pulses, each whole, and nothing else."""
    seen = pulses(time, strobe_out, vdd, after)
    if len(seen) != count:
        return False, f"{len(seen)} pulses"
    for k, (start, end, width, peak) in enumerate(seen):
        expected = first_rise + k * period
        if start is None or peak < 0.8 * vdd:
            return False, f"pulse {k} is a runt ({peak:.3f} V)"
        if not expected <= start <= expected + max_lag:
            return False, f"pulse {k} at {start * 1e12:.1f} ps, expected {expected * 1e12:.1f} ps"
        if not 0.35 * period <= width <= 0.65 * period:
            return False, f"pulse {k} is {width * 1e12:.1f} ps wide"
    return True, "8 pulses"


def supply_energy(time, current, vdd, start, stop):
    """Energy in joules drawn from a source whose branch current is negative when it delivers."""
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("energy window lies outside the simulation")
    grid = np.linspace(start, stop, 4001)
    drawn = -np.interp(grid, time, current)
    return vdd * float(np.sum((drawn[1:] + drawn[:-1]) * np.diff(grid)) / 2)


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


def measure(data, vdd, taps, capture_edge, preamble_start, period, offsets=None):
    """Judge every setting and return per-setting results and the figures."""
    data = pathlib.Path(data)
    check_start = capture_edge - period / 2
    first_rise = preamble_start + period
    quiet = load_table(data / "open_delay.txt")
    ck_edge = first_crossing(quiet["time"], quiet["v(ck)"], vdd / 2, True,
                             capture_edge - period / 4, "ck")
    enable_at_latch = first_crossing(quiet["time"], quiet["v(xgate.enable_tap_b)"], vdd / 2, False,
                                     ck_edge, "the latch input")
    gate_open = first_crossing(quiet["time"], quiet["v(gate_open)"], vdd / 2, True, ck_edge, "gate_open")
    latch_delay = gate_open - enable_at_latch

    settings = []
    for half in (0, 1):
        for tap in taps:
            table = load_table(data / f"sweep_h{half}_t{tap}.txt")
            edge = first_crossing(table["time"], table["v(ck)"], vdd / 2, True,
                                  capture_edge - period / 4, "ck")
            arrival = first_crossing(table["time"], table["v(xgate.enable_tap_b)"], vdd / 2, False,
                                     edge, "the latch input")
            passed, reason = judge_burst(table["time"], table["v(strobe_out)"], vdd, first_rise,
                                         period, check_start)
            energy = supply_energy(table["time"], table["i(vgate)"], vdd,
                                   preamble_start - period, preamble_start + 9 * period)
            settings.append({"half": half, "tap": tap, "passed": passed, "reason": reason,
                             "open": arrival - edge + latch_delay, "energy": energy})

    steps, spans = [], []
    for half in (0, 1):
        delays = {s["tap"]: s["open"] for s in settings if s["half"] == half}
        steps += tap_steps(delays)
        if 0 in delays and 15 in delays:
            spans.append(delays[15] - delays[0])
    opening = {(s["half"], s["tap"]): s["open"] for s in settings}
    if (0, 0) not in opening:
        raise MeasureError("tap 0 is needed for the half step")
    passing = [s for s in settings if s["passed"]]
    if passing:
        target = preamble_start + period / 2 - capture_edge
        chosen = min(passing, key=lambda s: abs(s["open"] - target))
    else:
        chosen = settings[0]
    figures = {
        "tap_step_min_ps": min(steps) * 1e12,
        "tap_step_max_ps": max(steps) * 1e12,
        "half_step_ps": (opening[(1, 0)] - opening[(0, 0)]) * 1e12,
        "open_delay_ps": (gate_open - ck_edge) * 1e12,
        "passing_settings": len(passing),
        "gate_energy_pj": chosen["energy"] * 1e12,
    }
    if spans:
        figures["tap_span_ps"] = min(spans) * 1e12
    if offsets is not None:
        setup, hold = measure_capture(data / "capture.txt", vdd, capture_edge, period, offsets)
        figures["read_enable_setup_ps"] = setup * 1e12
        figures["read_enable_hold_ps"] = hold * 1e12
    return settings, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judge the DQS gate sweep")
    parser.add_argument("--data", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--taps", required=True)
    parser.add_argument("--capture-edge", type=float, required=True, help="ps")
    parser.add_argument("--preamble-start", type=float, required=True, help="ps")
    parser.add_argument("--period", type=float, required=True, help="ps")
    parser.add_argument("--capture-offsets", help="ps, comma separated")
    args = parser.parse_args(argv)
    try:
        taps = [int(word) for word in args.taps.split(",")]
    except ValueError:
        print(f"gate_measure: tap list '{args.taps}' is not integers", file=sys.stderr)
        return 1
    offsets = None
    if args.capture_offsets:
        try:
            offsets = [float(word) * 1e-12 for word in args.capture_offsets.split(",")]
        except ValueError:
            print(f"gate_measure: offsets '{args.capture_offsets}' are not numbers", file=sys.stderr)
            return 1
    try:
        settings, figures = measure(args.data, args.vdd, taps, args.capture_edge * 1e-12,
                                    args.preamble_start * 1e-12, args.period * 1e-12, offsets)
    except MeasureError as error:
        print(f"gate_measure: {error}", file=sys.stderr)
        return 1

    # Print every setting, then the figures
    for s in settings:
        verdict = "pass" if s["passed"] else "fail"
        print(f"setting half {s['half']} tap {s['tap']:2d}: {verdict}, {s['reason']}, "
              f"opens {s['open'] * 1e12:.1f} ps after ck")
        print(f"gate_delay_h{s['half']}_tap{s['tap']}_ps = {s['open'] * 1e12:.2f}")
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
