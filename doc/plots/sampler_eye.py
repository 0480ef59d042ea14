"""Sampler input eye"""

import re
import sys
from pathlib import Path

import numpy as np

from doc.plots import png, run_files
from doc.plots.run_files import RunError

UI_PS = 125.0
SIDES = {"rise": "strobe", "fall": "strobe_b"}
COLUMNS = ("time", "sampler_d", "sampler_d_b", "strobe", "strobe_b")
READ_LINE = re.compile(r"^lane_measure: read (\d+): (\d+) errors in (\d+) bits")
START_LINE = re.compile(r"the even reads seamless .* the odd ones from an idle DQ")
AGREEMENT_PS = 0.1


def lane_reads(folder):
    """Compared bits and start of every read that the lane measured, in order."""
    text = run_files.text_of(folder / "command.log")
    counts = {}
    for line in text.splitlines():
        match = READ_LINE.match(line)
        if match:
            counts[int(match.group(1))] = int(match.group(3))
    if not counts:
        raise RunError(f"{folder / 'command.log'} has no lane_measure read lines")
    if sorted(counts) != list(range(len(counts))):
        raise RunError(f"{folder / 'command.log'}: reads {sorted(counts)} are not numbered from 0")
    if not START_LINE.search(text):
        raise RunError(f"{folder / 'command.log'} does not say which reads start from an idle DQ")
    return [(index, counts[index], "idle" if index % 2 else "seamless") for index in range(len(counts))]


def sampling_edges(table, vdd):
    """Rising edges of each sampler's clock inside the reads' bursts (s).

    strobe_b rests high between reads, so its rise at power-up is left out:
    a fall sampler edge must follow a strobe rise within one strobe period.
    """
    time = table["time"]
    rises = run_files.crossings(time, table["strobe"], vdd / 2, +1)
    falls = run_files.crossings(time, table["strobe_b"], vdd / 2, +1)
    period = 2 * UI_PS * 1e-12
    paired = [edge for edge in falls if np.any((rises < edge) & (edge - rises <= period))]
    return {"rise": rises, "fall": np.array(paired)}


def fold(table, edges, ui_ps=UI_PS):
    """Sampler input difference (mV) against the time from each edge (ps), one UI each side,
    with the data crossings just before and after each edge (ps from the edge, None where
    the run holds none, as after the last bit of a read that ends on a repeat)."""
    time = table["time"]
    data = table["sampler_d"] - table["sampler_d_b"]
    data_crossings = run_files.crossings(time, data, 0.0)
    traces = []
    for edge in edges:
        before = data_crossings[data_crossings <= edge]
        after = data_crossings[data_crossings > edge]
        keep = (time >= edge - ui_ps * 1e-12) & (time <= edge + ui_ps * 1e-12)
        traces.append(((time[keep] - edge) * 1e12, data[keep] * 1e3,
                       (before[-1] - edge) * 1e12 if len(before) else None,
                       (after[0] - edge) * 1e12 if len(after) else None))
    return traces


def collect(run, corner):
    """Folded traces and worst crossings of every read at one corner."""
    folder = Path(run) / "lane" / corner
    figures = run_files.read_figures(folder / "command.log")
    vdd = run_files.deck_parameter(folder / "header_noseed.spice", "vdd")
    aperture = {side: (run_files.figure(figures, f"sampler_setup_{side}_ps"),
                       run_files.figure(figures, f"sampler_hold_{side}_ps")) for side in SIDES}
    reads = lane_reads(folder)
    result = {side: [] for side in SIDES}
    for index, bits, start in reads:
        path = folder / f"read{index}" / "lane.txt"
        print(f"sampler_eye: {path}, {bits} bits, {start} start", flush=True)
        table = run_files.read_table(path, COLUMNS)
        stop = run_files.tran_stop(path.with_name("lane.sp"))
        if table["time"][-1] < stop * (1 - 1e-6):
            raise RunError(f"{path} ends at {table['time'][-1] * 1e12:.1f} ps, before the run's "
                           f"{stop * 1e12:.1f} ps, so it was cut short")
        edges = sampling_edges(table, vdd)
        for side in SIDES:
            if len(edges[side]) != bits // 2:
                raise RunError(f"{path}: {len(edges[side])} {side} sampler edges for {bits} bits")
            for number, trace in enumerate(fold(table, edges[side])):
                result[side].append((start, number == 0, *trace))
    margins = {}
    for side, traces in result.items():
        setup, hold = aperture[side]
        lefts = [trace[4] for trace in traces if trace[4] is not None]
        rights = [trace[5] for trace in traces if trace[5] is not None]
        if not lefts or not rights:
            raise RunError(f"no {side} sampler edge has a data crossing on both sides")
        left = max(lefts)
        right = min(rights)
        margins[side] = (-left - setup, right - hold, left, right)

        # Check against the lane's printed margins. The lane labels every bit and this plot only
        # folds on the edges, so a disagreement means a wrong column or a wrong edge.
        for name, value in (("setup", margins[side][0]), ("hold", margins[side][1])):
            printed = run_files.figure(figures, f"{name}_margin_{side}_ps")
            if abs(value - printed) > AGREEMENT_PS:
                raise RunError(f"{side} sampler {name} margin {value:.2f} ps from the waveforms, "
                               f"{printed:.2f} ps printed by the lane")
    return {"traces": result, "margins": margins, "aperture": aperture, "figures": figures,
            "reads": reads}


def plot(data, corner, name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = data["figures"]
    code = int(run_files.figure(figures, "strobe_code"))
    width = run_files.figure(figures, "eye_width_ui")
    setup_worst = min(margin[0] for margin in data["margins"].values())
    hold_worst = min(margin[1] for margin in data["margins"].values())
    bits = sum(read[1] for read in data["reads"])

    figure, axes = plt.subplots(1, 2, figsize=(8, 5), dpi=100, sharey=True)
    colours = {"seamless": "tab:blue", "idle": "tab:green"}
    for axis, (side, clock) in zip(axes, SIDES.items()):
        traces = data["traces"][side]
        setup_margin, hold_margin, left, right = data["margins"][side]
        setup, hold = data["aperture"][side]

        # Draw the traces, the first cycle after idle on top
        for start, first, time, value, _, _ in sorted(traces, key=lambda trace: trace[0] == "idle" and trace[1]):
            if start == "idle" and first:
                axis.plot(time, value, color="tab:red", linewidth=1.2)
            else:
                axis.plot(time, value, color=colours[start], linewidth=0.6, alpha=0.6)
        levels = np.concatenate([trace[3] for trace in traces])
        top = levels.max()

        # Mark the edge, the aperture and the margins
        axis.axvline(0.0, color="black", linewidth=1.0)
        axis.axvspan(-setup, hold, color="grey", alpha=0.3, linewidth=0)
        for edge in (left, right):
            axis.axvline(edge, color="black", linestyle="--", linewidth=0.8)
        for low, high, label, height in ((left, -setup, f"setup {setup_margin:.1f} ps", 0.55),
                                         (hold, right, f"hold {hold_margin:.1f} ps", 0.35)):
            axis.annotate("", xy=(low, top * height), xytext=(high, top * height),
                          arrowprops={"arrowstyle": "<->", "linewidth": 1.0})
            axis.text((low + high) / 2, top * height + 0.04 * top, label, ha="center", fontsize=8,
                      bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
        axis.set_title(f"{side} sampler, folded on {clock} rising", fontsize=9)
        axis.set_xlabel(f"time from the {clock} edge (ps)")
        axis.set_xlim(-UI_PS, UI_PS)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("v(sampler_d) - v(sampler_d_b) (mV)")

    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch
    legend = [Line2D([], [], color="tab:blue", label="seamless reads"),
              Line2D([], [], color="tab:green", label="reads from an idle DQ"),
              Line2D([], [], color="tab:red", label="first cycle after idle"),
              Line2D([], [], color="black", label=f"trained sampling edge (strobe code {code})"),
              Line2D([], [], color="black", linestyle="--", label="latest and earliest data crossing"),
              Patch(color="grey", alpha=0.3, label="sampler setup to hold")]
    figure.legend(handles=legend, loc="lower center", ncol=3, fontsize=7.5, frameon=False)
    figure.suptitle(f"Sampler input eye at {corner}, transistor lane, {bits} PRBS7 bits in {len(data['reads'])} reads, "
                    f"{name}\nsetup margin {setup_worst:.1f} ps, hold margin {hold_worst:.1f} ps, "
                    f"eye width {width:.3f} UI", fontsize=9)
    png.finish(figure, out, rect=(0, 0.1, 1, 1))


def main(argv=None):
    parser = png.arguments("eye at the sampler inputs of the transistor lane")
    parser.add_argument("--corner", default="ss")
    arguments = parser.parse_args(argv)
    try:
        data = collect(arguments.run, arguments.corner)
    except RunError as error:
        print(f"sampler_eye: {error}", file=sys.stderr)
        return 1
    for side, (setup, hold, left, right) in data["margins"].items():
        print(f"sampler_eye: {side} sampler, latest crossing {left:.2f} ps, earliest {right:.2f} ps, "
              f"setup margin {setup:.2f} ps, hold margin {hold:.2f} ps")
    plot(data, arguments.corner, arguments.name, arguments.out)
    print(f"sampler_eye: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
