"""Training on the statistical model"""

import argparse
import dataclasses
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import case_file, statistical

BITS = 8
FINE_STEPS = 8
STROBE_ENTRIES = 40
STROBE_CODES = 512
DESKEW_ENTRIES = 16
DESKEW_CODES = 128
GATE_TAPS = 16
CK_PERIOD_PS = 250.0
OFFSET_SIGMAS = 3.0

SKEW_CASES = {
    "all_m40": [-40.0] * BITS,
    "all_m20": [-20.0] * BITS,
    "all_0": [0.0] * BITS,
    "all_p20": [20.0] * BITS,
    "all_p40": [40.0] * BITS,
    "spread": [round(-40 + 80 * bit / 7, 1) for bit in range(BITS)],
    "mixed": [40.0, -40.0, 20.0, -20.0, 0.0, 30.0, -30.0, 10.0],
    # Skews that centred more than one step off the window middle on the tables of 9beb00f
    "centre_1": [35.591, -28.252, -14.676, -25.258, -2.062, 17.625, 14.732, -18.59],
    "centre_2": [7.15] * 7 + [7.45],
    "centre_3": [10.55] * 7 + [10.8],
    "centre_4": [-32.715, 15.154, -34.247, 8.959, -32.397, -1.738, 12.812, 3.893],
    "centre_5": [-32.809, -28.711, 39.01, 21.682, -9.508, -37.903, 20.762, -39.984],
}
LANE_CASE = "spread"

SCALARS = ("vddq_v", "cscale", "termination_ohm", "input_cap_ff", "offset_sigma_mv", "setup_ps",
           "hold_ps", "dq_rise_delay_ps", "dq_fall_delay_ps")
STROBE_SCALARS = ("strobe_insertion_first_ps", "strobe_insertion_steady_ps", "strobe_duty_error_first_ps",
                  "strobe_duty_error_steady_ps")
STROBE_EXTREMES = ("strobe_duty_error_first_min_ps", "strobe_duty_error_first_max_ps",
                   "strobe_duty_error_steady_min_ps", "strobe_duty_error_steady_max_ps")
APERTURES = ("setup_rise_ps", "hold_rise_ps", "setup_fall_ps", "hold_fall_ps")
OPTIONAL = STROBE_SCALARS + STROBE_EXTREMES + APERTURES + ("dq_rise_fall_difference_ps",)
TRAINER_KEYS = ("training_clocks", "strobe_code", "gate_cycle", "gate_half", "gate_tap",
                "train_done", "train_timeout") + tuple(f"deskew_code_{bit}" for bit in range(BITS))


class TrainingError(Exception):
    """Block figures, a case or a trainer run that cannot be used."""


# Block figures

def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TrainingError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise TrainingError(f"{where}: {text!r} is not finite")
    return value


def read_blocks(path, strobe=True):
    """Read the block figures that the model bench measured at one corner.

    Scalars are lines 'name value'. Delay tables are lines 'strobe_delay code
    true_ps complement_ps' and 'deskew_delay ...'; the gate is 'gate_tap_ps'
    with 16 values, 'gate_window_ps low high' and, where the gate run gives
    them, the openings at the preamble's edges 'gate_preamble_ps low high'.
    The strobe path run gives 'strobe_run_code' and the insertions and duty
    errors of the first and the later cycles at that code, which strobe=False
    leaves out. Each sampler's own aperture and the data path's edges
    ('dq_edge pad_ps rising delay_ps', rising 1 or 0) are optional. '#'
    starts a comment line.
    """
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"block figures {path} not found")
    blocks = {"strobe_delay": {}, "deskew_delay": {}, "dq_edges": []}
    for count, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        where = f"{path}:{count}"
        if not words or words[0].startswith("#"):
            continue
        key, values = words[0], words[1:]
        if key in ("strobe_delay", "deskew_delay"):
            if len(values) != 3 or not re.fullmatch(r"\d+", values[0]):
                raise TrainingError(f"{where}: expected '{key} code true_ps complement_ps'")
            code = int(values[0])
            if code in blocks[key]:
                raise TrainingError(f"{where}: {key} code {code} twice")
            blocks[key][code] = (number(values[1], where), number(values[2], where))
        elif key == "dq_edge":
            if len(values) != 3 or values[1] not in ("0", "1"):
                raise TrainingError(f"{where}: expected 'dq_edge pad_ps rising delay_ps' with rising 1 or 0")
            delay = number(values[2], where)
            if delay <= 0:
                raise TrainingError(f"{where}: data path delay {delay} ps is not positive")
            blocks["dq_edges"].append((number(values[0], where), values[1] == "1", delay))
        elif key == "strobe_run_code":
            if key in blocks:
                raise TrainingError(f"{where}: {key} set twice")
            if len(values) != 1 or not re.fullmatch(r"\d+", values[0]) or int(values[0]) >= STROBE_CODES:
                raise TrainingError(f"{where}: expected one strobe code below {STROBE_CODES}")
            blocks[key] = int(values[0])
        elif key in SCALARS + OPTIONAL or key in ("gate_tap_ps", "gate_window_ps", "gate_preamble_ps", "corner"):
            if key in blocks:
                raise TrainingError(f"{where}: {key} set twice")
            if key == "corner":
                if len(values) != 1:
                    raise TrainingError(f"{where}: expected one corner name")
                blocks[key] = values[0]
                continue
            expected = {"gate_tap_ps": GATE_TAPS, "gate_window_ps": 2, "gate_preamble_ps": 2}.get(key, 1)
            if len(values) != expected:
                raise TrainingError(f"{where}: {key} has {len(values)} values, expected {expected}")
            numbers = [number(value, where) for value in values]
            blocks[key] = numbers[0] if expected == 1 else numbers
        else:
            raise TrainingError(f"{where}: unknown key {key!r}")

    required = SCALARS + ("gate_tap_ps", "gate_window_ps")
    if strobe:
        required += STROBE_SCALARS + ("strobe_run_code",)
    missing = [key for key in required if key not in blocks]
    if missing:
        raise TrainingError(f"{path}: missing {', '.join(missing)}")
    given = [key for key in APERTURES if key in blocks]
    if given and len(given) != len(APERTURES):
        raise TrainingError(f"{path}: sampler apertures {', '.join(given)} without the others")
    given = [key for key in STROBE_EXTREMES if key in blocks]
    if given and len(given) != len(STROBE_EXTREMES):
        raise TrainingError(f"{path}: strobe duty extremes {', '.join(given)} without the others")
    for cycle in ("first", "steady"):
        if given and blocks[f"strobe_duty_error_{cycle}_min_ps"] > blocks[f"strobe_duty_error_{cycle}_max_ps"]:
            raise TrainingError(f"{path}: strobe duty error {cycle} minimum lies above its maximum")
    for key in ("vddq_v", "cscale", "termination_ohm"):
        if blocks[key] <= 0:
            raise TrainingError(f"{path}: {key} must be positive, got {blocks[key]}")
    for key in ("input_cap_ff", "offset_sigma_mv"):
        if blocks[key] < 0:
            raise TrainingError(f"{path}: {key} must not be negative, got {blocks[key]}")
    directions = {rising for _, rising, _ in blocks["dq_edges"]}
    if blocks["dq_edges"] and directions != {True, False}:
        raise TrainingError(f"{path}: the data path edges need rising and falling edges")
    low, high = blocks["gate_window_ps"]
    if low > high:
        raise TrainingError(f"{path}: gate window {low} to {high} ps is empty")
    if "gate_preamble_ps" in blocks and blocks["gate_preamble_ps"][0] > blocks["gate_preamble_ps"][1]:
        raise TrainingError(f"{path}: gate preamble {blocks['gate_preamble_ps']} ps is empty")
    if blocks["gate_tap_ps"][0] != 0:
        raise TrainingError(f"{path}: gate tap 0 must be at 0 ps, got {blocks['gate_tap_ps'][0]}")
    return blocks


def path_spread(blocks):
    """Earliest and latest data path delay (ps) of rising and of falling
    edges, from the edges where the path run gives them, else the means."""
    edges = blocks["dq_edges"]
    if not edges:
        return ((blocks["dq_rise_delay_ps"],) * 2, (blocks["dq_fall_delay_ps"],) * 2)
    rising = [delay for _, up, delay in edges if up]
    falling = [delay for _, up, delay in edges if not up]
    return (min(rising), max(rising)), (min(falling), max(falling))


def apertures(blocks):
    """Setup and hold (ps) of the rise and of the fall sampler."""
    if "setup_rise_ps" in blocks:
        return ((blocks["setup_rise_ps"], blocks["hold_rise_ps"]),
                (blocks["setup_fall_ps"], blocks["hold_fall_ps"]))
    return ((blocks["setup_ps"], blocks["hold_ps"]),) * 2


def duty_extremes(blocks):
    """Strobe duty errors (ps) of the first and the later cycles to train at, by name.

    Where the strobe path run gives the lowest and highest error over its
    seeds, both are trained on, because the lane's own draw can land on
    either side. Otherwise the largest error, sign kept, stands alone.
    """
    if "strobe_duty_error_steady_min_ps" in blocks:
        return {extreme: (blocks[f"strobe_duty_error_first_{extreme}_ps"],
                          blocks[f"strobe_duty_error_steady_{extreme}_ps"]) for extreme in ("min", "max")}
    return {"largest": (blocks["strobe_duty_error_first_ps"], blocks["strobe_duty_error_steady_ps"])}


def timing_inputs(blocks, strobe_ps, offset_s, insertion_estimate_ps=None, duty_ps=None):
    """Sampling edge figures of the model in seconds.

    The strobe path run measures its insertions at strobe_run_code, so the
    nominal table's delay of that code (strobe_ps, relative to code 0) is
    taken off to place every other code. Before that run, an estimate of the
    code 0 insertion stands for both cycles and the duty errors are 0.
    duty_ps replaces the duty errors of the first and the later cycles.
    """
    if insertion_estimate_ps is None:
        code = blocks["strobe_run_code"]
        insertion = (blocks["strobe_insertion_first_ps"] - strobe_ps[code],
                     blocks["strobe_insertion_steady_ps"] - strobe_ps[code])
        duty = duty_ps if duty_ps is not None else (blocks["strobe_duty_error_first_ps"],
                                                    blocks["strobe_duty_error_steady_ps"])
    else:
        insertion = (insertion_estimate_ps, insertion_estimate_ps)
        duty = (0.0, 0.0)
    rise, fall = path_spread(blocks)
    rise_aperture, fall_aperture = apertures(blocks)
    scale = 1e-12
    return statistical.Timing(
        insertion_first_s=insertion[0] * scale, insertion_steady_s=insertion[1] * scale,
        duty_first_s=duty[0] * scale, duty_steady_s=duty[1] * scale,
        rise_delay_s=tuple(value * scale for value in rise), fall_delay_s=tuple(value * scale for value in fall),
        rise_aperture_s=tuple(value * scale for value in rise_aperture),
        fall_aperture_s=tuple(value * scale for value in fall_aperture), offset_s=offset_s)


def delay_table(measured, entries, codes, column):
    """Delay (ps) of every code relative to code 0, from the entries at fine 0
    and the seven fine codes of one entry.

    Every entry shares the fine stage ahead of the entry net, so a fine step
    adds the same delay at every entry: d(8e + f) = d(8e) + d(8E + f) - d(8E),
    with E the entry whose fine codes were measured. Entries from 'entries'
    up select the last one. column picks the true chain (0), the complement
    chain (1) or their mean (None).
    """
    def pick(code):
        true, complement = measured[code]
        return (true + complement) / 2 if column is None else (true, complement)[column]

    missing = [8 * entry for entry in range(entries) if 8 * entry not in measured]
    if missing:
        raise TrainingError(f"delay table: no entry at fine 0 for codes {missing[:6]}")
    fine_entries = [entry for entry in range(entries)
                    if all(8 * entry + fine in measured for fine in range(1, FINE_STEPS))]
    if not fine_entries:
        raise TrainingError("delay table: no entry with all seven fine codes")
    fine_entry = fine_entries[0]
    fine = [pick(8 * fine_entry + step) - pick(8 * fine_entry) for step in range(FINE_STEPS)]

    table = []
    for code in range(codes):
        entry = min(code // FINE_STEPS, entries - 1)
        table.append(pick(8 * entry) + fine[code % FINE_STEPS])
    table = np.array(table)
    return table - table[0], fine_entry


# Eye and windows

class LaneModel:
    """Pulse responses, eye and sampler figures of one corner."""

    def __init__(self, blocks, parameters=None, insertion_estimate_ps=None, duty_ps=None):
        self.blocks = blocks
        capacitance = statistical.PAD_CAPACITANCE_F * blocks["cscale"] + blocks["input_cap_ff"] * 1e-15
        self.time, self.pulse = statistical.pulse_response(blocks["vddq_v"], blocks["termination_ohm"],
                                                           capacitance, parameters=parameters)
        low, high = statistical.dc_levels(self.pulse, statistical.STEP_S)
        self.levels = (low, high)
        self.vref = (low + high) / 2
        self.eye = statistical.receiver_eye(self.time, self.pulse, self.vref)
        self.slew = statistical.edge_slew(self.time, self.pulse, self.vref)
        self.offset_s = OFFSET_SIGMAS * blocks["offset_sigma_mv"] * 1e-3 / self.slew
        self.strobe_ps, _ = delay_table(blocks["strobe_delay"], STROBE_ENTRIES, STROBE_CODES, 0)
        self.timing = timing_inputs(blocks, self.strobe_ps, self.offset_s, insertion_estimate_ps, duty_ps)

    def margin_1e12_ui(self):
        """Width (UI) of the strobe positions that every sampling edge of both
        samplers passes at the target BER, with RJ and DJ, each sampler's
        aperture and the offset."""
        low, high = statistical.sampler_window(self.eye["ber_left_s"], self.eye["ber_right_s"], self.timing)
        return (high - low) / statistical.UI_S

    def window(self, skew_ps):
        """Passing window (ps) of strobe_delay - deskew_delay for one bit."""
        low, high = statistical.training_window(self.time, self.pulse, self.pulse, self.vref, skew_ps * 1e-12,
                                                self.timing)
        return low * 1e12, high * 1e12

    def lane_margins(self, skew_ps, position_ps):
        """Setup and hold margins (ps) of the worse sampler for a burst of
        random data, the strobe at position_ps. The eye is the interference
        eye alone and the offset is left out, as in a transistor run."""
        timing = dataclasses.replace(self.timing, offset_s=0.0)
        margins = statistical.burst_margins(self.time, self.pulse, self.eye["isi_left_s"], self.eye["isi_right_s"],
                                            skew_ps * 1e-12, position_ps * 1e-12, timing)
        setup = min(value[0] for value in margins.values())
        hold = min(value[1] for value in margins.values())
        return setup * 1e12, hold * 1e12

    def bathtub(self, path, corner):
        eye = self.eye
        with open(path, "w") as handle:
            handle.write(f"# statistical model bathtub at the dq_receiver input, corner {corner}\n")
            handle.write(f"# rj_ps {eye['rj_s'] * 1e12:g} dj_ps {eye['dj_s'] * 1e12:g} (dual Dirac), "
                         f"vref_v {self.vref:.5f}, time from the DRAM edge that starts the bit\n")
            handle.write("time_ps ber_interference ber_total\n")
            for time, isi, total in zip(eye["phases_s"], eye["isi_ber"], eye["ber"]):
                handle.write(f"{time * 1e12:.3f} {isi:.6e} {total:.6e}\n")


def to_fs(value_ps, upward):
    """Whole femtoseconds, rounded inward when upward marks a low edge."""
    return int(math.ceil(value_ps * 1000 - 1e-6)) if upward else int(math.floor(value_ps * 1000 + 1e-6))


def case_windows(model, skews_ps):
    """Per-bit windows in fs, the low edge rounded up and the high edge down."""
    windows = []
    for skew in skews_ps:
        low, high = model.window(skew)
        windows.append((to_fs(low, True), to_fs(high, False)))
    return windows


def clipped_edges(windows_fs, strobe_fs, deskew_fs):
    """Window edges that no strobe code reaches, at deskew code 0 or after
    the deskew that aligns the bit with the latest window centre. A bit whose
    alignment needs more than the deskew range counts both edges."""
    top = max(strobe_fs)
    centres = [(low + high) / 2 for low, high in windows_fs]
    latest = max(centres)
    clipped = 0
    for (low, high), centre in zip(windows_fs, centres):
        need = latest - centre
        for edge in (low, high):
            if need > max(deskew_fs) or not 0 <= edge <= top or not 0 <= edge + need <= top:
                clipped += 1
    return clipped


# Strobe code of the path run

def gated_delay(table, first_rise_s, vdd):
    """Delay (s) from the first burst rise of the DQS pads to the gated
    strobe's next rise, in a gate run's table. Only pad rises that go on to
    half the peak within 100 ps count, because the pins released at 0 V
    cross zero too."""
    time = table["time"]
    difference = table["v(dqs_t_pad)"] - table["v(dqs_c_pad)"]
    peak = difference.max()
    pads = []
    for edge, direction in zip(*statistical.crossings(time, difference, 0.0)):
        after = (time >= edge) & (time <= edge + 100e-12)
        if direction > 0 and edge >= first_rise_s - CK_PERIOD_PS * 1e-12 and difference[after].max() >= peak / 2:
            pads.append(edge)
    if not pads:
        raise TrainingError("gate run: the DQS pads never rise into a burst")
    gated, directions = statistical.crossings(time, table["v(strobe_gated)"], vdd / 2)
    gated = gated[(directions > 0) & (gated > pads[0])]
    if gated.size == 0:
        raise TrainingError("gate run: the gated strobe never rises after the first burst rise")
    return float(gated[0] - pads[0])


def predict_code(blocks, insertion_estimate_ps, parameters=None):
    """Strobe code where the lane case should train: the latest window
    centre of its bits, which the bit with deskew code 0 sets."""
    model = LaneModel(blocks, parameters, insertion_estimate_ps=insertion_estimate_ps)
    strobe_fs = [int(round(value * 1000)) for value in model.strobe_ps]
    centre = max((low + high) / 2 for low, high in case_windows(model, SKEW_CASES[LANE_CASE]))
    code = int(round(code_position(strobe_fs, centre)))
    return min(max(code, 0), FINE_STEPS * STROBE_ENTRIES - 1)


# Trainer runs

def parse_trainer(text):
    """Figures of one trainer run: 'name = value' lines, then 'case = pass'
    or 'case = fail (reason)'."""
    found = {}
    verdict = None
    for line in text.splitlines():
        match = re.match(r"^\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match:
            continue
        name, value = match.groups()
        if name == "case":
            verdict = value
        elif name in TRAINER_KEYS:
            if not re.fullmatch(r"-?\d+", value):
                raise TrainingError(f"trainer: {name} = {value!r} is not an integer")
            found[name] = int(value)
    missing = [name for name in TRAINER_KEYS if name not in found]
    if missing:
        raise TrainingError(f"trainer printed no {', '.join(missing)}")
    if verdict is None or not (verdict == "pass" or verdict.startswith("fail")):
        raise TrainingError(f"trainer printed no case verdict (got {verdict!r})")
    found["verdict"] = verdict
    return found


def run_trainer(vvp, case_path, downward, trace=False):
    vvp = Path(vvp)
    if not vvp.is_file():
        raise TrainingError(f"{vvp} is missing (make logic-build)")
    command = (["vvp", "-n", str(vvp), f"+case={case_path}"] + (["+down"] if downward else [])
               + (["+trace"] if trace else []))
    try:
        run = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise TrainingError("vvp not found on PATH") from None
    log = Path(case_path).with_suffix(".down.log" if downward else ".log")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise TrainingError(f"vvp exited with {run.returncode} on {case_path} (see {log})")
    return parse_trainer(run.stdout)


def code_position(strobe_fs, delay_fs):
    """Fractional strobe code (steps) whose delay is delay_fs, from the code
    nearest to it and its neighbour on the same side."""
    table = np.asarray(strobe_fs, dtype=float)
    nearest = int(np.argmin(np.abs(table - delay_fs)))
    if delay_fs >= table[nearest] and nearest + 1 < table.size and table[nearest + 1] > table[nearest]:
        return nearest + (delay_fs - table[nearest]) / (table[nearest + 1] - table[nearest])
    if delay_fs < table[nearest] and nearest > 0 and table[nearest] > table[nearest - 1]:
        return nearest - (table[nearest] - delay_fs) / (table[nearest] - table[nearest - 1])
    return float(nearest)


def centre_error(result, windows_fs, strobe_fs, deskew_fs):
    """Steps between the trained strobe code and the middle of the common
    window of the deskewed bits, the larger of two measures: in codes, from
    the middle's position interpolated in the strobe table, and in time, in
    mean strobe steps over the codes the trainer programs."""
    lows = [low + deskew_fs[result[f"deskew_code_{bit}"]] for bit, (low, _) in enumerate(windows_fs)]
    highs = [high + deskew_fs[result[f"deskew_code_{bit}"]] for bit, (_, high) in enumerate(windows_fs)]

    # Take the middle of the part the trainer can reach, because a window
    # that runs past code 0 or the top code is only found up to there
    reach = strobe_fs[:FINE_STEPS * STROBE_ENTRIES]
    low = max(max(lows), min(reach))
    high = min(min(highs), max(reach))
    if low > high:
        raise TrainingError("the trained deskew codes leave no common window the strobe can reach")
    code = result["strobe_code"]
    if not 0 <= code < len(strobe_fs):
        raise TrainingError(f"strobe code {code} lies outside the strobe table")
    top = FINE_STEPS * STROBE_ENTRIES - 1
    step = (strobe_fs[top] - strobe_fs[0]) / top
    if step <= 0:
        raise TrainingError("the strobe table does not rise over the codes the trainer programs")
    middle = (low + high) / 2
    return max(abs(code - code_position(strobe_fs, middle)), abs(strobe_fs[code] - middle) / step)


def gate_margin(result, gate_tap_ps, gate_window_ps):
    """Distance (ps) from the trained gate opening to the nearer edge of the
    passing openings."""
    opening = (result["gate_cycle"] * CK_PERIOD_PS + result["gate_half"] * CK_PERIOD_PS / 2
               + gate_tap_ps[result["gate_tap"]])
    return min(opening - gate_window_ps[0], gate_window_ps[1] - opening)


# DQ path delay

def load_waveforms(path, names):
    """Columns of an ngspice wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise TrainingError(f"{path}: missing simulation output")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise TrainingError(f"{path}: no data rows")
    header = lines[0]
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise TrainingError(f"{path}: unparsed number in the data rows") from None
    if rows.ndim != 2 or rows.shape[1] != len(header):
        raise TrainingError(f"{path}: rows do not match the {len(header)} named columns")
    if not np.all(np.isfinite(rows)):
        raise TrainingError(f"{path}: value that is not a number")
    table = {}
    for name in names:
        if name not in header:
            raise TrainingError(f"{path}: no column {name}")
        table[name] = rows[:, header.index(name)]
    if np.any(np.diff(table[names[0]]) <= 0):
        raise TrainingError(f"{path}: time does not increase")
    return table


def pulse_errors(model, time_s, pad_v, start_s):
    """Peak and largest difference (% of the model's peak) of a simulated
    one-bit pulse at the pad against the model's, the simulated bit starting
    at start_s (s). The comparison begins one UI ahead of the bit, after the
    start-up of a run from initial conditions."""
    keep = time_s >= start_s - statistical.UI_S
    if np.count_nonzero(keep) < 100:
        raise TrainingError(f"pulse check: {np.count_nonzero(keep)} points after the bit starts")
    time_s, pad_v = time_s[keep], pad_v[keep]
    model_v = np.interp(time_s - start_s, model.time, model.pulse, left=0.0, right=0.0)
    peak = model_v.max()
    if pad_v.max() < 0.2 * peak:
        raise TrainingError(f"pulse check: the simulated pulse peaks at {pad_v.max():.4f} V, "
                            f"the model at {peak:.4f} V")
    return 100 * (pad_v.max() - peak) / peak, 100 * np.abs(pad_v - model_v).max() / peak


def train_cases(model, blocks, folder, vvp, say, corner, strobe_fs, deskew_fs, gate_fs, gate_window_fs):
    """Write the case files, run the trainer on every skew case both ways and
    return the worst figures, the lane case's codes and the failures."""
    clipped = 0
    worst = {"training_clocks": 0, "centre_error_steps": 0.0, "downward_error_steps": 0,
             "gate_margin_ps": math.inf}
    figures = {}
    failures = []
    lane = None
    for name, skews in SKEW_CASES.items():
        windows = case_windows(model, skews)
        clipped += clipped_edges(windows, strobe_fs, deskew_fs)
        path = folder / f"{name}.case"
        case_file.write_case(path, strobe_fs, deskew_fs, windows, gate_fs, gate_window_fs, 0,
                             comment=f"statistical model, corner {corner}, skew case {name} (ps): "
                                     + " ".join(f"{skew:g}" for skew in skews))
        say(f"model {corner}: case {name}, windows (ps) "
            + " ".join(f"{low / 1000:.1f}..{high / 1000:.1f}" for low, high in windows))

        # Keep every read of the lane case for the training trace
        upward = run_trainer(vvp, path, False, trace=name == LANE_CASE)
        downward = run_trainer(vvp, path, True)
        for direction, result in (("upward", upward), ("downward", downward)):
            say(f"model {corner}: case {name} {direction}: {result['training_clocks']} clocks, "
                f"strobe code {result['strobe_code']}, {result['verdict']}")
            worst["training_clocks"] = max(worst["training_clocks"], result["training_clocks"])
            if result["train_done"] != 1 or result["train_timeout"] != 0:
                failures.append(f"{name} {direction}: training did not complete")
        if upward["train_done"] != 1 or downward["train_done"] != 1:
            continue
        worst["centre_error_steps"] = max(worst["centre_error_steps"],
                                          centre_error(upward, windows, strobe_fs, deskew_fs))
        worst["downward_error_steps"] = max(worst["downward_error_steps"],
                                            abs(downward["strobe_code"] - upward["strobe_code"]))
        worst["gate_margin_ps"] = min(worst["gate_margin_ps"], *(
            gate_margin(upward, blocks["gate_tap_ps"], blocks[key])
            for key in ("gate_window_ps", "gate_preamble_ps") if key in blocks))
        if name == LANE_CASE:
            lane = upward
            position = strobe_fs[upward["strobe_code"]] - deskew_fs[upward["deskew_code_0"]]
            setup, hold = model.lane_margins(skews[0], position / 1000)
            figures["setup_margin_ps_model"] = setup
            figures["hold_margin_ps_model"] = hold

    if not failures:
        figures.update(worst)
    figures["margin_1e12_ui"] = model.margin_1e12_ui()
    figures["clipped_edges"] = clipped
    return figures, lane, failures


# Bench

def evaluate(blocks, folder, vvp, parameters=None, say=print, pulse=None):
    """Build the eye, write the case files, run the trainer on every skew
    case both ways and return the figures and the lane case's codes."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner = blocks.get("corner", "unnamed")
    model = LaneModel(blocks, parameters)
    eye = model.eye
    say(f"model {corner}: vref {model.vref:.4f} V, high level {model.levels[1]:.4f} V, "
        f"slew {model.slew * 1e-9:.3f} mV/ps, offset {model.offset_s * 1e12:.2f} ps at 3 sigma")
    model.bathtub(folder / "bathtub.txt", corner)
    figures = {"rj_ps": eye["rj_s"] * 1e12, "dj_ps": eye["dj_s"] * 1e12}
    if pulse is not None:
        path, start = pulse
        table = load_waveforms(path, ["time", "v(dq_pad)"])
        peak, shape = pulse_errors(model, table["time"], table["v(dq_pad)"], start)
        say(f"model {corner}: pulse at the pad, transistor load against the model: peak {peak:+.2f} %, "
            f"largest difference {shape:.2f} % of the peak")
        figures.update(pulse_peak_error_pct=peak, pulse_shape_error_pct=shape)

    timing = model.timing
    (rise_early, rise_late), (fall_early, fall_late) = path_spread(blocks)
    (setup_rise, hold_rise), (setup_fall, hold_fall) = apertures(blocks)
    say(f"model {corner}: strobe run at code {blocks['strobe_run_code']}, insertion at code 0 "
        f"{timing.insertion_first_s * 1e12:.1f} ps first cycle and {timing.insertion_steady_s * 1e12:.1f} ps later, "
        f"duty error {timing.duty_first_s * 1e12:+.2f} and {timing.duty_steady_s * 1e12:+.2f} ps")
    say(f"model {corner}: data path {rise_early:.1f} to {rise_late:.1f} ps rising and {fall_early:.1f} to "
        f"{fall_late:.1f} ps falling ({'every edge' if blocks['dq_edges'] else 'means'}), "
        f"setup and hold {setup_rise:.2f}/{hold_rise:.2f} ps rise sampler, {setup_fall:.2f}/{hold_fall:.2f} ps fall")
    figures.update(strobe_run_code=blocks["strobe_run_code"],
                   strobe_duty_error_first_ps=blocks["strobe_duty_error_first_ps"],
                   strobe_duty_error_steady_ps=blocks["strobe_duty_error_steady_ps"],
                   strobe_insertion_first_ps=blocks["strobe_insertion_first_ps"],
                   strobe_insertion_steady_ps=blocks["strobe_insertion_steady_ps"],
                   dq_delay_rise_min_ps=rise_early, dq_delay_rise_max_ps=rise_late,
                   dq_delay_fall_min_ps=fall_early, dq_delay_fall_max_ps=fall_late,
                   aperture_setup_rise_ps=setup_rise, aperture_hold_rise_ps=hold_rise,
                   aperture_setup_fall_ps=setup_fall, aperture_hold_fall_ps=hold_fall)

    strobe, fine_entry = delay_table(blocks["strobe_delay"], STROBE_ENTRIES, STROBE_CODES, 0)
    complement, _ = delay_table(blocks["strobe_delay"], STROBE_ENTRIES, STROBE_CODES, 1)
    deskew, deskew_fine_entry = delay_table(blocks["deskew_delay"], DESKEW_ENTRIES, DESKEW_CODES, None)
    say(f"model {corner}: strobe table from entries at fine 0 and the fine codes of entry {fine_entry}, "
        f"deskew from entry {deskew_fine_entry}, interpolated to every code")
    strobe_fs = [int(round(value * 1000)) for value in strobe]
    deskew_fs = [int(round(value * 1000)) for value in deskew]
    gate_fs = [int(round(value * 1000)) for value in blocks["gate_tap_ps"]]
    gate_window_fs = [int(math.ceil(blocks["gate_window_ps"][0] * 1000)),
                      int(math.floor(blocks["gate_window_ps"][1] * 1000))]

    # Train at each strobe duty extreme and keep the worse figures
    base = model.timing
    lane = None
    failures = []
    chosen = None
    extremes = duty_extremes(blocks)
    for extreme, (first, steady) in extremes.items():
        model.timing = dataclasses.replace(base, duty_first_s=first * 1e-12, duty_steady_s=steady * 1e-12)
        run_folder = folder / f"duty_{extreme}" if len(extremes) > 1 else folder
        run_folder.mkdir(parents=True, exist_ok=True)
        say(f"model {corner}: training at the {extreme} strobe duty error, {first:+.2f} ps first cycle and "
            f"{steady:+.2f} ps later")
        found, trained, failed = train_cases(model, blocks, run_folder, vvp, say, corner,
                                             strobe_fs, deskew_fs, gate_fs, gate_window_fs)
        failures += [f"{extreme} duty error: {failure}" for failure in failed]
        for name, pick in (("training_clocks", max), ("centre_error_steps", max), ("downward_error_steps", max),
                           ("gate_margin_ps", min), ("margin_1e12_ui", min), ("clipped_edges", max)):
            if name in found:
                figures[name] = pick(figures[name], found[name]) if name in figures else found[name]
        if trained is not None:
            worse = min(found["setup_margin_ps_model"], found["hold_margin_ps_model"])
            if chosen is None or worse < chosen[0]:
                chosen = (worse, extreme, run_folder)
                lane = trained
                figures["setup_margin_ps_model"] = found["setup_margin_ps_model"]
                figures["hold_margin_ps_model"] = found["hold_margin_ps_model"]
                figures["trained_strobe_duty_error_steady_ps"] = steady
    model.timing = base
    if chosen is not None and chosen[2] != folder:
        say(f"model {corner}: the lane takes the codes trained at the {chosen[1]} duty error, whose margin is the worse")
        for path in chosen[2].glob(f"{LANE_CASE}.*"):
            shutil.copy(path, folder / path.name)

    # Give no training figure unless every case trained, so a failed case never reads as a pass
    if failures:
        for name in ("training_clocks", "centre_error_steps", "downward_error_steps", "gate_margin_ps"):
            figures.pop(name, None)
    if "strobe_duty_error_steady_min_ps" in blocks:
        for name in STROBE_EXTREMES:
            figures[name] = blocks[name]
    figures["eye_width_ui_model"] = eye["width_ui"]
    figures["eye_height_mv_model"] = eye["height_v"] * 1e3
    figures["eye_width_isi_ui_model"] = eye["isi_width_s"] / statistical.UI_S
    figures["vref_v_model"] = model.vref
    figures["strobe_chain_drift_ps"] = float(np.max(np.abs(complement[:8 * STROBE_ENTRIES]
                                                           - strobe[:8 * STROBE_ENTRIES])))
    return figures, lane, failures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Training on the statistical model")
    parser.add_argument("--blocks", help="block figures of the corner")
    parser.add_argument("--folder", help="run folder for the case files")
    parser.add_argument("--trainer", help="the trainer bench built by make logic-build")
    parser.add_argument("--pulse", help="ngspice table of a one-bit pulse at the pad, to check the model")
    parser.add_argument("--pulse-start", type=float, default=0.0, help="start of that bit (s)")
    parser.add_argument("--predict", action="store_true",
                        help="print the strobe code to run the strobe path at, from block figures without it")
    parser.add_argument("--gate-run", help="ngspice table of the gate run's timing read, with --predict")
    parser.add_argument("--first-rise-ps", type=float, help="first DQS_t rise at the DRAM in that run (ps)")
    parser.add_argument("--vdd", type=float, help="core supply (V)")
    arguments = parser.parse_args(argv)

    def say(text):
        print(text, file=sys.stderr, flush=True)

    if arguments.predict:
        if not (arguments.blocks and arguments.gate_run and arguments.first_rise_ps is not None and arguments.vdd):
            parser.error("--predict needs --blocks, --gate-run, --first-rise-ps and --vdd")
        try:
            blocks = read_blocks(arguments.blocks, strobe=False)
            table = load_waveforms(arguments.gate_run, ["time", "v(dqs_t_pad)", "v(dqs_c_pad)", "v(strobe_gated)"])
            gated = gated_delay(table, arguments.first_rise_ps * 1e-12, arguments.vdd) * 1e12
            line = blocks["strobe_delay"].get(0)
            if line is None:
                raise TrainingError(f"{arguments.blocks}: no strobe_delay at code 0")
            estimate = gated + line[0]
            code = predict_code(blocks, estimate)
        except (TrainingError, statistical.EyeError, ValueError) as error:
            say(f"model: {error}")
            return 1
        say(f"model: strobe insertion at code 0 estimated as {gated:.1f} ps from the pads to the gated strobe "
            f"plus {line[0]:.1f} ps of the delay line, the driver left out")
        say(f"model: the lane case's latest window centre lands at strobe code {code}")
        print(f"strobe_insertion_estimate_ps = {estimate:.3f}")
        print(f"strobe_run_code = {code}")
        return 0
    if not (arguments.blocks and arguments.folder and arguments.trainer):
        parser.error("--blocks, --folder and --trainer go together (or --predict)")

    try:
        blocks = read_blocks(arguments.blocks)
        pulse = (arguments.pulse, arguments.pulse_start) if arguments.pulse else None
        figures, lane, failures = evaluate(blocks, arguments.folder, arguments.trainer, say=say, pulse=pulse)
    except (TrainingError, statistical.EyeError, ValueError) as error:
        say(f"model: {error}")
        return 1

    jitter = f"rj {figures['rj_ps']:g} ps rms, dj {figures['dj_ps']:g} ps peak to peak (dual Dirac) assumed"
    print(f"statistical model figures, corner {blocks.get('corner', 'unnamed')}, {jitter}:")
    for name, value, about in (
            ("training_clocks", f"{figures.get('training_clocks', math.nan)}", "worst of every skew case, upward and downward"),
            ("centre_error_steps", f"{figures.get('centre_error_steps', math.nan):.3f}", "worst skew case"),
            ("downward_error_steps", f"{figures.get('downward_error_steps', math.nan)}", "worst skew case"),
            ("gate_margin_ps", f"{figures.get('gate_margin_ps', math.nan):.2f}", "gate opening to the nearer edge of the "
                                                                 "passing openings (and of the preamble where "
                                                                 "the gate run gives it), worst skew case"),
            ("margin_1e12_ui", f"{figures['margin_1e12_ui']:.4f}", f"estimate at 1e-12 at the samplers, {jitter}"),
            ("rj_ps", f"{figures['rj_ps']:g}", "assumed"),
            ("dj_ps", f"{figures['dj_ps']:g}", "assumed"),
            ("clipped_edges", f"{figures['clipped_edges']}", "every skew case"),
            ("eye_width_ui_model", f"{figures['eye_width_ui_model']:.4f}",
             "deterministic eye with DJ, no RJ, at the dq_receiver input (pad against vref)"),
            ("eye_width_isi_ui_model", f"{figures['eye_width_isi_ui_model']:.4f}",
             "interference alone, at the dq_receiver input"),
            ("eye_height_mv_model", f"{figures['eye_height_mv_model']:.2f}",
             "deterministic eye with DJ, at the middle of its width, at the dq_receiver input"),
            ("vref_v_model", f"{figures['vref_v_model']:.5f}", "mid-swing of the model's DC levels"),
            ("strobe_chain_drift_ps", f"{figures['strobe_chain_drift_ps']:.2f}",
             "largest change of complement less true delay over the strobe codes"),
            ("setup_margin_ps_model", f"{figures.get('setup_margin_ps_model', math.nan):.2f}",
             f"bit 0 of the {LANE_CASE} case at its trained codes, random data, worse sampler: every "
             f"sampling edge to the interference eye's early edge through the latest data path delay, "
             f"less that sampler's setup"),
            ("hold_margin_ps_model", f"{figures.get('hold_margin_ps_model', math.nan):.2f}",
             f"bit 0 of the {LANE_CASE} case at its trained codes, random data, worse sampler: every "
             f"sampling edge to the interference eye's late edge through the earliest data path delay, "
             f"less that sampler's hold"),
            ("strobe_run_code", f"{figures['strobe_run_code']}",
             "strobe code of the strobe path run, predicted before training"),
            ("strobe_insertion_first_ps", f"{figures['strobe_insertion_first_ps']:.2f}",
             "strobe path run, first strobe cycle of a read, at strobe_run_code"),
            ("strobe_insertion_steady_ps", f"{figures['strobe_insertion_steady_ps']:.2f}",
             "strobe path run, later strobe cycles, at strobe_run_code"),
            ("strobe_duty_error_first_ps", f"{figures['strobe_duty_error_first_ps']:.2f}",
             "strobe path run, first strobe cycle, at strobe_run_code"),
            ("strobe_duty_error_steady_ps", f"{figures['strobe_duty_error_steady_ps']:.2f}",
             "strobe path run, later strobe cycles, at strobe_run_code"),
            ("strobe_duty_error_first_min_ps", f"{figures.get('strobe_duty_error_first_min_ps', math.nan):.2f}",
             "strobe path run, first strobe cycle, lowest over the seeds, trained on"),
            ("strobe_duty_error_first_max_ps", f"{figures.get('strobe_duty_error_first_max_ps', math.nan):.2f}",
             "strobe path run, first strobe cycle, highest over the seeds, trained on"),
            ("strobe_duty_error_steady_min_ps", f"{figures.get('strobe_duty_error_steady_min_ps', math.nan):.2f}",
             "strobe path run, later strobe cycles, lowest over the seeds, trained on"),
            ("strobe_duty_error_steady_max_ps", f"{figures.get('strobe_duty_error_steady_max_ps', math.nan):.2f}",
             "strobe path run, later strobe cycles, highest over the seeds, trained on"),
            ("trained_strobe_duty_error_steady_ps", f"{figures.get('trained_strobe_duty_error_steady_ps', math.nan):.2f}",
             "later cycles' duty error of the training whose lane margins are the worse, which sets the lane's "
             "codes and the model's setup and hold margins"),
            ("dq_delay_rise_min_ps", f"{figures['dq_delay_rise_min_ps']:.2f}", "earliest rising data path delay"),
            ("dq_delay_rise_max_ps", f"{figures['dq_delay_rise_max_ps']:.2f}", "latest rising data path delay"),
            ("dq_delay_fall_min_ps", f"{figures['dq_delay_fall_min_ps']:.2f}", "earliest falling data path delay"),
            ("dq_delay_fall_max_ps", f"{figures['dq_delay_fall_max_ps']:.2f}", "latest falling data path delay"),
            ("aperture_setup_rise_ps", f"{figures['aperture_setup_rise_ps']:.2f}", "rise sampler setup"),
            ("aperture_hold_rise_ps", f"{figures['aperture_hold_rise_ps']:.2f}", "rise sampler hold"),
            ("aperture_setup_fall_ps", f"{figures['aperture_setup_fall_ps']:.2f}", "fall sampler setup"),
            ("aperture_hold_fall_ps", f"{figures['aperture_hold_fall_ps']:.2f}", "fall sampler hold"),
            ("pulse_peak_error_pct", f"{figures.get('pulse_peak_error_pct', math.nan):.2f}",
             "ngspice pulse at the pad with the transistor termination and receiver, against the model"),
            ("pulse_shape_error_pct", f"{figures.get('pulse_shape_error_pct', math.nan):.2f}",
             "largest difference of the same pulses, share of the model's peak")):
        if value in ("nan", "None"):
            continue
        print(f"{name} = {value}")
        say(f"model figure {name}: {about}")
    if lane is not None:
        for name in ("strobe_code", "gate_cycle", "gate_half", "gate_tap") + tuple(
                f"deskew_code_{bit}" for bit in range(BITS)):
            print(f"{LANE_CASE}_{name} = {lane[name]}")
    for failure in failures:
        say(f"model: {failure}")
    sys.stdout.flush()
    return 1 if failures or lane is None else 0


if __name__ == "__main__":
    sys.exit(main())
