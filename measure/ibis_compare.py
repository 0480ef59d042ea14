#!/usr/bin/env python3
"""IBIS pad comparison"""

import argparse
import sys

import numpy as np

MINIMUM_SWING_V = 1e-3


def read_waves(path, pins):
    """Read a wrdata file with a time column and a transistor and an IBIS column for every pin."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror}") from None
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields, the header {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not finite")

    def column(name):
        if header.count(name) != 1:
            raise ValueError(f"{path}: column {name} appears {header.count(name)} times")
        return data[:, header.index(name)]

    # Equal times are kept, because ngspice can step below the printed resolution at a breakpoint
    time = column("time")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise ValueError(f"{path}: time does not increase")
    return time, {pin: (column(f"{pin}_transistor"), column(f"{pin}_ibis")) for pin in pins}


def pad_error(time, transistor, ibis, start=None, stop=None):
    """Largest difference of the IBIS waveform from the transistor one, in % of the transistor swing.

    Both waveforms share the time points, as they come from one run.
    """
    time, transistor, ibis = (np.asarray(values, dtype=float) for values in (time, transistor, ibis))
    if not time.shape == transistor.shape == ibis.shape:
        raise ValueError("time and waveforms differ in length")
    inside = np.ones(time.shape, dtype=bool)
    if start is not None:
        inside &= time >= start
    if stop is not None:
        inside &= time <= stop
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points inside the compared window")
    transistor, ibis, time = transistor[inside], ibis[inside], time[inside]
    swing = float(transistor.max() - transistor.min())
    if swing < MINIMUM_SWING_V:
        raise ValueError(f"the transistor pad swings only {swing * 1e3:.3f} mV")
    difference = np.abs(ibis - transistor)
    worst = int(np.argmax(difference))
    return {"swing_v": swing, "error_v": float(difference[worst]),
            "error_pct": float(100.0 * difference[worst] / swing), "at_s": float(time[worst])}


def compare(path, pins, start=None, stop=None):
    """Compare every pin and return its figures and the worst error."""
    if not pins:
        raise ValueError("no pin to compare")
    time, waves = read_waves(path, pins)
    figures = {}
    for pin in pins:
        figures[pin] = pad_error(time, *waves[pin], start=start, stop=stop)
    worst = max(pins, key=lambda pin: figures[pin]["error_pct"])
    return figures, worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", required=True)
    parser.add_argument("--pins", nargs="+", required=True)
    parser.add_argument("--start", type=float)
    parser.add_argument("--stop", type=float)
    arguments = parser.parse_args(argv)
    try:
        figures, worst = compare(arguments.waves, arguments.pins, arguments.start, arguments.stop)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for pin in arguments.pins:
        print(f"{pin}_swing_mv = {figures[pin]['swing_v'] * 1e3:.2f}")
        print(f"{pin}_error_pct = {figures[pin]['error_pct']:.3f}")
        print(f"{pin}_worst_at_ps = {figures[pin]['at_s'] * 1e12:.1f}")
    print(f"pad_error_pct = {figures[worst]['error_pct']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
