"""Sign-off run readers for the plots"""

import math
import re
from pathlib import Path

import numpy as np

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")


class RunError(Exception):
    """A run file that is missing, cut short or garbled."""


def text_of(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} not found")
    return path.read_text()


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{where}: {text!r} is not finite")
    return value


# Printed figures

def read_figures(path):
    """'name = value' lines of a bench's command.log, each name with every value it was printed with."""
    figures = {}
    for count, line in enumerate(text_of(path).splitlines(), 1):
        match = FIGURE_LINE.match(line.strip())
        if match:
            name, value = match.groups()
            figures.setdefault(name, []).append((value, f"{path}:{count}"))
    if "cpu_s" not in figures:
        raise RunError(f"{path} has no cpu_s line, so its bench did not finish")
    return figures


def figure(figures, name):
    """One printed figure as a number.

    The lane bench prints the model's figures ahead of its own, and a few
    names are shared, so a name printed with two values is refused rather
    than guessed.
    """
    if name not in figures:
        raise RunError(f"the run printed no figure {name}")
    values = {value for value, _ in figures[name]}
    if len(values) > 1:
        raise RunError(f"{name} is printed as {' and as '.join(sorted(values))}")
    value, where = figures[name][0]
    return number(value, where)


# Waveform tables

def read_table(path, names):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    lines = [line.split() for line in text_of(path).splitlines() if line.strip()]
    if len(lines) < 3:
        raise RunError(f"{path} has no data rows")
    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise RunError(f"{path} does not start with a time column")
    rows = []
    for count, fields in enumerate(lines[1:], 2):
        if len(fields) != len(header):
            raise RunError(f"{path}:{count}: {len(fields)} fields, the header has {len(header)}")
        rows.append([number(field, f"{path}:{count}") for field in fields])
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"{path}: time does not increase")
    table = {}
    for name in names:
        if name.lower() not in header:
            raise RunError(f"{path} has no column {name}")
        table[name] = data[:, header.index(name.lower())]
    return table


def crossings(time, value, level, direction=0):
    """Interpolated times where value crosses level (+1 rising, -1 falling, 0 both)."""
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    rising = above[index + 1]
    if direction > 0:
        return times[rising]
    if direction < 0:
        return times[~rising]
    return times


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(text, where):
    """A SPICE number with an optional scale letter (f, p, n, u, m)."""
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise RunError(f"{where}: {text!r} is not a SPICE number")
    return number(match.group(1), where) * SUFFIXES.get(match.group(2), 1.0)


def tran_stop(path):
    """Stop time (s) of the one transient analysis in a deck."""
    found = re.findall(r"^\.?tran\s+\S+\s+(\S+)", text_of(path), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} tran lines, expected 1")
    return spice_number(found[0], f"{path}: tran stop")


def deck_parameter(path, name):
    """Value of '.param name=value' in a SPICE header."""
    found = re.findall(rf"^\.param\s+{re.escape(name)}\s*=\s*(\S+)", text_of(path), re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise RunError(f"{path}: {len(found)} '.param {name}=' lines, expected 1")
    return number(found[0], f"{path}: {name}")


# Statistical model

def read_bathtub(path, ui_ps=125.0):
    """Phase (ps), interference-only and total BER of a model bathtub, with its RJ and DJ (ps).

    The model writes two whole UIs of phase, so a table that spans less was
    cut short.
    """
    text = text_of(path)
    jitter = re.search(r"^#.*\brj_ps (\S+) dj_ps (\S+)", text, re.MULTILINE)
    if not jitter:
        raise RunError(f"{path} names no rj_ps and dj_ps")
    rj_ps, dj_ps = (number(value, f"{path}: jitter") for value in jitter.groups())
    rows = []
    header = None
    for count, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if header is None:
            header = words
            if header != ["time_ps", "ber_interference", "ber_total"]:
                raise RunError(f"{path}:{count}: header {' '.join(words)} is not time_ps ber_interference ber_total")
            continue
        if len(words) != 3:
            raise RunError(f"{path}:{count}: {len(words)} fields, expected 3")
        rows.append([number(word, f"{path}:{count}") for word in words])
    if len(rows) < 3:
        raise RunError(f"{path} has no bathtub rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise RunError(f"{path}: phase does not increase")
    if np.any(data[:, 1:] < 0) or np.any(data[:, 1:] > 1):
        raise RunError(f"{path}: a BER outside 0 to 1")
    span = data[-1, 0] - data[0, 0]
    if span < 2 * ui_ps - 1e-6:
        raise RunError(f"{path} spans {span:.3f} ps, less than the model's 2 UI")
    return {"time_ps": data[:, 0], "ber_interference": data[:, 1], "ber_total": data[:, 2],
            "rj_ps": rj_ps, "dj_ps": dj_ps}


def ber_width(time_ps, ber, target):
    """Edges (ps) of the phases around the lowest BER where ber stays at or below
    target, interpolated in log10 BER."""
    centre = int(np.argmin(ber))
    if ber[centre] > target:
        raise RunError(f"the BER never falls to {target:g}")
    logs = np.log10(np.maximum(ber, 1e-300)) - math.log10(target)
    left = centre
    while left > 0 and logs[left - 1] <= 0:
        left -= 1
    right = centre
    while right < len(ber) - 1 and logs[right + 1] <= 0:
        right += 1
    if left == 0 or right == len(ber) - 1:
        raise RunError(f"the BER stays below {target:g} to the end of the table")

    def edge(outside, inside):
        fraction = logs[outside] / (logs[outside] - logs[inside])
        return time_ps[outside] + fraction * (time_ps[inside] - time_ps[outside])
    return edge(left - 1, left), edge(right + 1, right)


# Trainer records

CASE_FIELDS = {"strobe_delay": 512, "deskew_delay": 128, "window": 16, "gate_tap": 16,
               "gate_window": 2, "expect_timeout": 1}


def read_case(path):
    """Integer fields of a logic bench case file, which ends with 'end', and its comment lines."""
    fields = {"comments": []}
    ended = False
    for count, line in enumerate(text_of(path).splitlines(), 1):
        words = line.split()
        if words and words[0].startswith("#"):
            fields["comments"].append(line.lstrip("#").strip())
            continue
        if not words:
            continue
        if ended:
            raise RunError(f"{path}:{count}: text after 'end'")
        if words == ["end"]:
            ended = True
            continue
        key = words[0]
        if key not in CASE_FIELDS:
            raise RunError(f"{path}:{count}: unknown field {key!r}")
        if key in fields:
            raise RunError(f"{path}:{count}: {key} given twice")
        if len(words) - 1 != CASE_FIELDS[key]:
            raise RunError(f"{path}:{count}: {key} has {len(words) - 1} values, expected {CASE_FIELDS[key]}")
        if not all(re.fullmatch(r"[+-]?\d+", word) for word in words[1:]):
            raise RunError(f"{path}:{count}: {key} holds a value that is not an integer")
        fields[key] = [int(word) for word in words[1:]]
    if not ended:
        raise RunError(f"{path} has no 'end' line, so it was cut short")
    missing = [key for key in CASE_FIELDS if key not in fields]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    fields["skews_ps"] = case_skews(path, fields["comments"])
    fields["window"] = list(zip(fields["window"][0::2], fields["window"][1::2]))
    return fields


def case_skews(path, comments):
    """Skew of each bit (ps) from the model's comment line, None where the case names none."""
    for comment in comments:
        match = re.search(r"skew case \S+ \(ps\):((?:\s+\S+)*)\s*$", comment)
        if match:
            words = match.group(1).split()
            if len(words) != 8:
                raise RunError(f"{path}: {len(words)} skews in the comment, expected 8")
            return [number(word, f"{path}: skew") for word in words]
    return None


TRAINER_KEYS = ("strobe_code", "window_low_code", "window_high_code", "train_done", "training_clocks") + tuple(
    f"deskew_code_{bit}" for bit in range(8))


def read_trainer_log(path):
    """Codes of one trainer run; the log must end in its case verdict."""
    found = {}
    verdict = None
    for count, line in enumerate(text_of(path).splitlines(), 1):
        line = line.strip()
        if line.startswith("case = "):
            verdict = line[len("case = "):]
            continue
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name in TRAINER_KEYS:
            if not re.fullmatch(r"-?\d+", value):
                raise RunError(f"{path}:{count}: {name} = {value!r} is not an integer")
            found[name] = int(value)
    missing = [name for name in TRAINER_KEYS if name not in found]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    if verdict is None:
        raise RunError(f"{path} has no case verdict, so the run was cut short")
    found["verdict"] = verdict
    return found


READ_LINE = re.compile(r"^read (\d+) at clock (\d+): strobe (\d+), deskew ((?:\d+ ){7}\d+), "
                       r"gate \d+ \d+ \d+ \(-?\d+ fs, +(whole|one word)\), pattern ([01]{8})$")


def read_trainer_reads(path):
    """Every read of a trainer run with +trace: strobe code, deskew codes,
    whether the gate passed, and the pass of each bit (bit 0 first)."""
    reads = []
    for count, line in enumerate(text_of(path).splitlines(), 1):
        line = line.strip()
        if not line.startswith("read "):
            continue
        match = READ_LINE.match(line)
        if not match:
            raise RunError(f"{path}:{count}: unparsed read line {line!r}")
        number, clock, strobe, deskew, gate, pattern = match.groups()
        reads.append({"read": int(number), "clock": int(clock), "strobe": int(strobe),
                      "deskew": [int(code) for code in deskew.split()], "whole": gate == "whole",
                      "passes": [character == "1" for character in reversed(pattern)]})
    if not reads:
        raise RunError(f"{path} holds no read lines: the trainer ran without +trace")
    if [read["read"] for read in reads] != list(range(1, len(reads) + 1)):
        raise RunError(f"{path}: the reads are not numbered 1 to {len(reads)} in order")
    return reads
