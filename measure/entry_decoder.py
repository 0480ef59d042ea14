"""Entry decoder truth table"""

import argparse
import math
import sys

FINE_BITS = 3

# A level within a tenth of the supply from a rail is clean
CLEAN = 0.1


class DecoderError(Exception):
    pass


def expected(code, entries):
    """Entry and fine code that a code selects; codes past the last entry act as its fine 7."""
    if code < 0:
        raise DecoderError(f"negative code {code}")
    if code >= entries * 8:
        return entries - 1, 7
    return code // 8, code % 8


def level(value, vdd):
    """1 or 0 for a clean level, None in between."""
    if value >= (1 - CLEAN) * vdd:
        return 1
    if value <= CLEAN * vdd:
        return 0
    return None


def read_slots(path):
    """Codes and the end of their slots (s), one code a line."""
    slots = []
    try:
        with open(path) as handle:
            for number, text in enumerate(handle, 1):
                if not text.strip():
                    continue
                fields = text.split()
                if len(fields) != 2:
                    raise DecoderError(f"{path}:{number}: expected a code and a time, got '{text.strip()}'")
                try:
                    code, end = int(fields[0]), float(fields[1])
                except ValueError:
                    raise DecoderError(f"{path}:{number}: unreadable slot '{text.strip()}'")
                if slots and end <= slots[-1][1]:
                    raise DecoderError(f"{path}:{number}: slot ends out of order")
                slots.append((code, end))
    except OSError as error:
        raise DecoderError(f"cannot read {path}: {error}")
    if not slots:
        raise DecoderError(f"{path} holds no slot")
    return slots


def read_waveform(path, columns):
    """Time and the given number of signals from wrdata output with a single time column."""
    time, signals = [], [[] for _ in range(columns)]
    try:
        with open(path) as handle:
            for number, text in enumerate(handle, 1):
                fields = text.split()
                if not fields:
                    continue
                if len(fields) != columns + 1:
                    raise DecoderError(f"{path}:{number}: {len(fields)} fields, expected {columns + 1}")
                try:
                    values = [float(field) for field in fields]
                except ValueError:
                    raise DecoderError(f"{path}:{number}: unreadable number")
                if any(not math.isfinite(value) for value in values):
                    raise DecoderError(f"{path}:{number}: value not finite")
                if time and values[0] < time[-1]:
                    raise DecoderError(f"{path}:{number}: time runs backwards")
                time.append(values[0])
                for index in range(columns):
                    signals[index].append(values[index + 1])
    except OSError as error:
        raise DecoderError(f"cannot read {path}: {error}")
    if len(time) < 2:
        raise DecoderError(f"{path} holds no waveform")
    return time, signals


def sample(time, values, at):
    """Linear interpolation of a sampled signal."""
    if at < time[0] or at > time[-1]:
        raise DecoderError(f"no waveform at {at * 1e12:.1f} ps")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (at - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def table(time, signals, names, slots, settle, vdd):
    """Rows of (code, level by name) at the end of every slot.

    A level is 1 or 0 where the signal is clean at the slot's end and at settle
    before it, and None where it is not.
    """
    rows = []
    for code, end in slots:
        levels = {}
        for name, values in zip(names, signals):
            late = level(sample(time, values, end), vdd)
            early = level(sample(time, values, end - settle), vdd)
            levels[name] = late if late == early else None
        rows.append((code, levels))
    return rows


def check(rows, entries):
    """Codes of a truth table whose levels are wrong, by kind, and all of them."""
    faults = {"no_single_entry": [], "wrong_entry": [], "wrong_fine": [], "unclean": []}
    names = [f"select{index}" for index in range(entries)] + [f"select{index}_b" for index in range(entries)]
    names += [f"fine_select{bit}" for bit in range(FINE_BITS)] + [f"fine_select{bit}_b" for bit in range(FINE_BITS)]
    names += ["entry_t", "entry_c"]
    seen = set()
    for code, read in rows:
        if code in seen:
            raise DecoderError(f"code {code} twice in the table")
        seen.add(code)
        for name in names:
            if name not in read:
                raise DecoderError(f"no {name} in the table")
            if read[name] not in (0, 1, None):
                raise DecoderError(f"level '{read[name]}' of {name} at code {code} is none of 0, 1 and None")
        entry, fine = expected(code, entries)

        # Check for a level between the rails, a select equal to its complement or entry nets off idle
        unclean = any(read[name] is None for name in names)
        unclean = unclean or any(read[name] == read[name + "_b"] for name in names if name + "_b" in read)
        unclean = unclean or (read["entry_t"], read["entry_c"]) != (0, 1)
        if unclean:
            faults["unclean"].append(code)

        # Check the entry and fine selects against the code
        chosen = [index for index in range(entries) if read[f"select{index}"] == 1]
        if len(chosen) != 1:
            faults["no_single_entry"].append(code)
        elif chosen[0] != entry:
            faults["wrong_entry"].append(code)
        if any(read[f"fine_select{bit}"] != (fine >> bit) & 1 for bit in range(FINE_BITS)):
            faults["wrong_fine"].append(code)
    wrong = sorted(set().union(*faults.values()))
    return faults, wrong


def _check(options):
    slots = read_slots(options.slots)
    names = options.names.split(",")
    if len(set(names)) != len(names):
        raise DecoderError("a signal name twice")
    time, signals = read_waveform(options.waveform, len(names))
    rows = table(time, signals, names, slots, options.settle * 1e-12, options.vdd)
    codes = sorted(code for code, _ in rows)
    if codes != list(range(options.codes)):
        raise DecoderError(f"the slots hold {len(codes)} codes, not every code from 0 to {options.codes - 1}")
    faults, wrong = check(rows, options.entries)
    for name, listed in faults.items():
        if listed:
            print(f"entry_decoder: {options.prefix} {name.replace('_', ' ')} at codes "
                  f"{', '.join(str(code) for code in listed[:12])}{' and more' if len(listed) > 12 else ''}", file=sys.stderr)
    print(f"{options.prefix}_codes_without_one_entry = {len(faults['no_single_entry'])}")
    print(f"{options.prefix}_codes_wrong_entry = {len(faults['wrong_entry'])}")
    print(f"{options.prefix}_codes_wrong_fine = {len(faults['wrong_fine'])}")
    print(f"{options.prefix}_codes_unclean = {len(faults['unclean'])}")
    print(f"{options.prefix}_wrong_codes = {len(wrong)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="entry_decoder")
    parser.add_argument("waveform")
    parser.add_argument("slots")
    parser.add_argument("--names", required=True, help="signal of each wrdata column pair, in order")
    parser.add_argument("--entries", type=int, required=True)
    parser.add_argument("--codes", type=int, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--settle", type=float, default=5.0, help="time before the slot end of the second reading (ps)")
    parser.add_argument("--prefix", required=True)
    options = parser.parse_args(argv)
    try:
        _check(options)
    except DecoderError as error:
        print(f"entry_decoder: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
