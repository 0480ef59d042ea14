"""Model margins over the skew cases"""

import sys
import re
from pathlib import Path

import numpy as np

from doc.plots import png, run_files
from doc.plots.run_files import RunError
from doc.plots.training_trace import BITS, trained

CASES = ("all_m40", "all_m20", "all_0", "all_p20", "all_p40")
COLOURS = {"setup": "tab:blue", "hold": "tab:orange"}
MARKERS = ("o", "^", "v", "D")


def margins(case, log):
    """Setup and hold margin (ps) of the trained strobe code: its delay to the
    low and the high edge of the common window of the deskewed bits."""
    trained(case, log)
    deskew = case["deskew_delay"]
    lows = [low + deskew[log[f"deskew_code_{bit}"]] for bit, (low, _) in enumerate(case["window"])]
    highs = [high + deskew[log[f"deskew_code_{bit}"]] for bit, (_, high) in enumerate(case["window"])]
    position = case["strobe_delay"][log["strobe_code"]]
    return (position - max(lows)) / 1000, (min(highs) - position) / 1000


def trained_folder(bench):
    """Folder of the training cases whose codes the lane takes.

    The model trains at both extremes of the strobe duty error, each in a folder of its own, and
    names in its log the side that the lane takes."""
    folder = bench / "model"
    if (folder / f"{CASES[0]}.case").exists():
        return folder
    log = bench / "command.log"
    text = log.read_text(errors="replace") if log.exists() else ""
    found = re.search(r"the lane takes the codes trained at the (min|max) duty error", text)
    if not found:
        raise RunError(f"{log} does not name the duty side whose training the lane takes")
    return folder / f"duty_{found.group(1)}"


def collect(run, corners, cases=CASES):
    """Skew, trained codes and margins of each case and sweep direction at each corner."""
    result = {}
    for corner in corners:
        folder = trained_folder(Path(run) / "model" / corner)
        rows = []
        for name in cases:
            print(f"skew_margins: {folder / name}.case, .log and .down.log", flush=True)
            case = run_files.read_case(folder / f"{name}.case")
            skews = case["skews_ps"]
            if skews is None or len(set(skews)) != 1:
                raise RunError(f"{folder / name}.case does not give one skew for every bit")
            row = {"case": name, "skew_ps": skews[0]}
            for direction, suffix in (("upward", ".log"), ("downward", ".down.log")):
                log = run_files.read_trainer_log(folder / f"{name}{suffix}")
                row[direction] = (log["strobe_code"], *margins(case, log))
            rows.append(row)
        skews = [row["skew_ps"] for row in rows]
        if len(set(skews)) != len(skews):
            raise RunError(f"two cases at {corner} have the same skew")
        result[corner] = sorted(rows, key=lambda row: row["skew_ps"])
    return result


def plot(data, name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    first = next(iter(data))
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)
    for index, (corner, rows) in enumerate(data.items()):
        marker = MARKERS[index % len(MARKERS)]
        skews = np.array([row["skew_ps"] for row in rows])
        main = corner == first
        for column, side in ((1, "setup"), (2, "hold")):
            upward = [row["upward"][column] for row in rows]
            downward = [row["downward"][column] for row in rows]
            axis.plot(skews, upward, color=COLOURS[side], marker=marker,
                      linewidth=1.5 if main else 0.8, alpha=1.0 if main else 0.5,
                      linestyle="-" if main else "--", label=f"{side}, {corner}" + (", upward" if main else ""))
            if main:
                axis.plot(skews, downward, color=COLOURS[side], marker="s", markersize=9, fillstyle="none",
                          linestyle="none", label=f"{side}, {corner}, downward")
        if main:
            for row in rows:
                low = min(row["upward"][1], row["upward"][2])
                axis.annotate(f"code {row['upward'][0]}", (row["skew_ps"], low), textcoords="offset points",
                              xytext=(0, -18), ha="center", fontsize=7.5)

    everything = [value for rows in data.values() for row in rows for key in ("upward", "downward")
                  for value in row[key][1:]]
    axis.set_ylim(min(0.0, min(everything) - 5), max(everything) + 12)
    axis.set_xticks([row["skew_ps"] for row in data[first]])
    axis.set_xlabel("DQ skew against DQS at the pads, every bit (ps, positive is DQ late)")
    axis.set_ylabel("margin of the trained strobe (ps)")
    axis.grid(alpha=0.3)
    axis.legend(loc="upper center", ncol=4, fontsize=7.5)
    others = ", ".join(corner for corner in data if corner != first)
    axis.set_title(f"Margins of the trained strobe over the skew cases, statistical model at {first}"
                   + (f" ({others} dashed)" if others else "") + f", {name}\n"
                   f"trained strobe position to the edges of the common passing window, which already "
                   f"leaves out each sampler's\nsetup and hold, the latest and earliest data path delay, "
                   f"the 3-sigma receiver offset and half the DJ", fontsize=8.5)
    png.finish(figure, out)


def main(argv=None):
    parser = png.arguments("model margins of the trained strobe over the skew cases")
    parser.add_argument("--corners", default="ss,tt,ff", help="corners, the first one drawn bold")
    arguments = parser.parse_args(argv)
    try:
        data = collect(arguments.run, [corner for corner in arguments.corners.split(",") if corner])
    except RunError as error:
        print(f"skew_margins: {error}", file=sys.stderr)
        return 1
    for corner, rows in data.items():
        for row in rows:
            for direction in ("upward", "downward"):
                code, setup, hold = row[direction]
                print(f"skew_margins: {corner} {row['case']} {direction}: strobe code {code}, "
                      f"setup {setup:.2f} ps, hold {hold:.2f} ps")
    plot(data, arguments.name, arguments.out)
    print(f"skew_margins: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
