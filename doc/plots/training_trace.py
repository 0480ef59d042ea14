"""Training trace of the lane case"""

import sys
from pathlib import Path

import numpy as np

from doc.plots import png, run_files
from doc.plots.run_files import RunError

BITS = 8
TOP_CODE = 319
LANE_CASE = "spread"


def passes(case, deskew_codes):
    """Pass of each bit at every strobe code from 0 to TOP_CODE.

    This is the training testbench's rule: a bit passes when the strobe delay
    less its deskew delay lies inside its window, edges included.
    """
    strobe = np.array(case["strobe_delay"][:TOP_CODE + 1])
    rows = []
    for bit, (low, high) in enumerate(case["window"]):
        position = strobe - case["deskew_delay"][deskew_codes[bit]]
        rows.append((position >= low) & (position <= high))
    return np.array(rows)


def trained(case, log):
    """Passes at deskew code 0 and at the trained deskew codes, and the common
    window (first and last code) of the trained codes.

    The common window must be the one the testbench printed, or the case file
    and the log are not from the same run.
    """
    codes = [log[f"deskew_code_{bit}"] for bit in range(BITS)]
    for bit, code in enumerate(codes):
        if not 0 <= code < len(case["deskew_delay"]):
            raise RunError(f"deskew code {code} of bit {bit} lies outside the deskew table")
    if not 0 <= log["strobe_code"] <= TOP_CODE:
        raise RunError(f"strobe code {log['strobe_code']} lies outside 0 to {TOP_CODE}")
    untrained = passes(case, [0] * BITS)
    aligned = passes(case, codes)
    common = np.nonzero(aligned.all(axis=0))[0]
    if len(common) == 0:
        raise RunError("the trained deskew codes leave no common window")
    window = (int(common[0]), int(common[-1]))
    if window != (log["window_low_code"], log["window_high_code"]):
        raise RunError(f"common window {window[0]} to {window[1]} from the case file, "
                       f"{log['window_low_code']} to {log['window_high_code']} in the trainer log")
    return untrained, aligned, window


def collect(run, corner, case_name=LANE_CASE):
    folder = Path(run) / "model" / corner / "model"
    print(f"training_trace: {folder / (case_name + '.case')} and {folder / (case_name + '.log')}", flush=True)
    case = run_files.read_case(folder / f"{case_name}.case")
    log = run_files.read_trainer_log(folder / f"{case_name}.log")
    untrained, aligned, window = trained(case, log)
    reads = run_files.read_trainer_reads(folder / f"{case_name}.log")
    shown = shown_reads(reads, case, [log[f"deskew_code_{bit}"] for bit in range(BITS)])
    return {"case": case, "log": log, "untrained": untrained, "aligned": aligned, "window": window,
            "reads": reads, "shown": shown}


def shown_reads(reads, case, trained_codes):
    """Reads of the window sweep (every deskew code 0) and of the trained
    deskew codes, each checked bit by bit against the testbench's rule.

    Gate reads and the centring frames (deskew codes moved together) are
    left out of the drawing but counted.
    """
    shown = []
    for read in reads:
        if not read["whole"]:
            continue
        if read["deskew"] == [0] * BITS:
            band = "untrained"
        elif read["deskew"] == trained_codes:
            band = "aligned"
        else:
            continue
        rule = passes(case, read["deskew"])[:, read["strobe"]] if read["strobe"] <= TOP_CODE else [False] * BITS
        if list(rule) != read["passes"]:
            raise RunError(f"read {read['read']} at strobe code {read['strobe']}: the trainer saw "
                           f"{read['passes']}, the case file gives {list(rule)}")
        shown.append((band, read))
    if not shown:
        raise RunError("no read of the window sweep or at the trained deskew codes")
    return shown


def runs(row):
    """(first, length) of every run of True in a row of passes."""
    padded = np.concatenate([[False], row, [False]])
    changes = np.nonzero(padded[1:] != padded[:-1])[0]
    return [(int(start), int(stop - start)) for start, stop in zip(changes[0::2], changes[1::2])]


def plot(data, corner, case_name, name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.patches import Patch
    from matplotlib.lines import Line2D

    log = data["log"]
    low, high = data["window"]
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)

    # Draw the passing codes of each bit before and after deskew
    for bit in range(BITS):
        axis.broken_barh(runs(data["untrained"][bit]), (bit + 0.05, 0.4), facecolors="lightsteelblue")
        axis.broken_barh(runs(data["aligned"][bit]), (bit - 0.45, 0.4), facecolors="tab:blue")
        ends = [start + length for start, length in runs(data["aligned"][bit])]
        axis.text(max(ends, default=0) + 2, bit - 0.25, f"deskew code {log[f'deskew_code_{bit}']}", va="center",
                  fontsize=7.5)

    # Mark the trainer's own reads on both bands
    for band, read in data["shown"]:
        offset = 0.25 if band == "untrained" else -0.25
        for bit, passed in enumerate(read["passes"]):
            axis.plot(read["strobe"], bit + offset, marker="o" if passed else "x", markersize=3.5,
                      color="black" if passed else "tab:red", markerfacecolor="white" if passed else None,
                      markeredgewidth=0.8, linestyle="none")

    # Mark the common window and the chosen centre
    axis.axvspan(low - 0.5, high + 0.5, color="tab:green", alpha=0.15, linewidth=0)
    axis.axvline(log["strobe_code"], color="tab:red", linewidth=1.5)
    axis.text(log["strobe_code"] + 2, BITS - 0.3, f"trained strobe code {log['strobe_code']}", color="tab:red",
              fontsize=8, va="center")

    last = max(max(start + length for start, length in runs(row)) for row in data["aligned"] if row.any())
    axis.set_xlim(0, min(TOP_CODE + 1, last + 70))
    axis.set_ylim(-0.7, BITS + 1.9)
    axis.set_yticks(range(BITS))
    axis.set_xlabel("strobe code (tap x 8 + fine)")
    axis.set_ylabel("DQ bit")
    axis.grid(axis="x", alpha=0.3)
    legend = [Patch(color="lightsteelblue", label="passes at deskew code 0 (window sweep)"),
              Patch(color="tab:blue", label="passes at the trained deskew code"),
              Patch(color="tab:green", alpha=0.15, label=f"common window, codes {low} to {high}"),
              Line2D([], [], color="tab:red", label=f"trained centre (offset {log['strobe_code'] - (low + high) / 2:+.1f} steps)"),
              Line2D([], [], marker="o", color="black", markerfacecolor="white", linestyle="none", label="trainer read, bit passed"),
              Line2D([], [], marker="x", color="tab:red", linestyle="none", label="trainer read, bit failed")]
    axis.legend(handles=legend, loc="upper left", ncol=2, fontsize=7.5)
    axis.set_title(f"Training on the statistical model at {corner}, {case_name} skew case (the lane's codes), {name}\n"
                   f"bars: each bit's pass by the testbench's rule; markers: {len(data['shown'])} of "
                   f"{len(data['reads'])} trainer reads (gate and frame reads left out)\n"
                   f"{log['training_clocks']} clocks, {log['verdict']}", fontsize=8.5)
    png.finish(figure, out)


def main(argv=None):
    parser = png.arguments("per-bit pass against the strobe code for a trained case")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--case", default=LANE_CASE)
    arguments = parser.parse_args(argv)
    try:
        data = collect(arguments.run, arguments.corner, arguments.case)
    except RunError as error:
        print(f"training_trace: {error}", file=sys.stderr)
        return 1
    log = data["log"]
    for bit in range(BITS):
        before = runs(data["untrained"][bit])
        after = runs(data["aligned"][bit])
        print(f"training_trace: bit {bit}, deskew code 0 passes {describe(before)}, "
              f"deskew code {log[f'deskew_code_{bit}']} passes {describe(after)}")
    print(f"training_trace: {len(data['reads'])} reads, {len(data['shown'])} drawn, each as the case file gives it")
    print(f"training_trace: common window {data['window'][0]} to {data['window'][1]}, "
          f"strobe code {log['strobe_code']}")
    plot(data, arguments.corner, arguments.case, arguments.name, arguments.out)
    print(f"training_trace: wrote {arguments.out}")
    return 0


def describe(found):
    if not found:
        return "nowhere"
    return ", ".join(f"{start} to {start + length - 1}" for start, length in found)


if __name__ == "__main__":
    sys.exit(main())
