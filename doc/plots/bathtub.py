"""Model bathtub"""

import sys
from pathlib import Path

import numpy as np

from doc.plots import png, run_files
from doc.plots.run_files import RunError

UI_PS = 125.0
TARGET_BER = 1e-12
FLOOR = 1e-24
COLOURS = {"ss": "tab:blue", "tt": "tab:green", "ff": "tab:red"}


def collect(run, corners):
    """Bathtub, jitter and width at the target BER of each corner's model run."""
    result = {}
    for corner in corners:
        folder = Path(run) / "model" / corner
        figures = run_files.read_figures(folder / "command.log")
        path = folder / "model" / "bathtub.txt"
        print(f"bathtub: {path}", flush=True)
        tub = run_files.read_bathtub(path, UI_PS)

        # Refuse a table whose jitter differs from the jitter the model printed
        for name in ("rj_ps", "dj_ps"):
            printed = run_files.figure(figures, name)
            if printed != tub[name]:
                raise RunError(f"{path} gives {name} {tub[name]:g}, the model printed {printed:g}")
        tub["left_ps"], tub["right_ps"] = run_files.ber_width(tub["time_ps"], tub["ber_total"], TARGET_BER)
        tub["margin_ui"] = run_files.figure(figures, "margin_1e12_ui")
        result[corner] = tub
    jitter = {(tub["rj_ps"], tub["dj_ps"]) for tub in result.values()}
    if len(jitter) != 1:
        raise RunError(f"the corners assume different jitter: {sorted(jitter)}")
    return result


def plot(data, name, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    first = next(iter(data))
    rj_ps, dj_ps = data[first]["rj_ps"], data[first]["dj_ps"]
    figure, axis = plt.subplots(figsize=(8, 5), dpi=100)

    # Draw the total BER of every corner and the interference alone at the first
    for corner, tub in data.items():
        width = (tub["right_ps"] - tub["left_ps"]) / UI_PS
        axis.semilogy(tub["time_ps"], np.maximum(tub["ber_total"], FLOOR), color=COLOURS.get(corner),
                      linewidth=1.4 if corner == first else 0.9,
                      label=f"{corner}: {width:.3f} UI at {TARGET_BER:g}")
    tub = data[first]
    axis.semilogy(tub["time_ps"], np.maximum(tub["ber_interference"], FLOOR), color=COLOURS.get(first),
                  linestyle=":", linewidth=1.0, label=f"{first}, interference alone")

    # Mark the width at the target BER
    axis.axhline(TARGET_BER, color="black", linewidth=0.8, linestyle="--")
    for edge in (tub["left_ps"], tub["right_ps"]):
        axis.axvline(edge, color=COLOURS.get(first), linewidth=0.8, linestyle="--")
    axis.annotate("", xy=(tub["left_ps"], 1e-15), xytext=(tub["right_ps"], 1e-15),
                  arrowprops={"arrowstyle": "<->", "linewidth": 1.0})
    width_ps = tub["right_ps"] - tub["left_ps"]
    axis.text((tub["left_ps"] + tub["right_ps"]) / 2, 3e-15,
              f"{first}: {width_ps:.1f} ps = {width_ps / UI_PS:.3f} UI at BER {TARGET_BER:g}\n"
              f"({tub['left_ps']:.1f} to {tub['right_ps']:.1f} ps)",
              ha="center", va="bottom", fontsize=8, bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})

    axis.set_ylim(FLOOR, 1)
    axis.set_xlim(tub["time_ps"][0], tub["time_ps"][-1])
    axis.set_xlabel("sampling phase from the DRAM edge that starts the bit (ps)")
    axis.set_ylabel(f"estimated BER (below {FLOOR:g} drawn at {FLOOR:g})")
    axis.grid(alpha=0.3, which="major")
    axis.legend(loc="lower left", fontsize=8)
    margins = ", ".join(f"{corner} {tub['margin_ui']:.3f}" for corner, tub in data.items())
    axis.set_title(f"Estimated BER from the statistical model at the dq_receiver input (pad against vref), "
                   f"not a measured rate\nRJ {rj_ps:g} ps rms and DJ {dj_ps:g} ps peak to peak (dual Dirac) assumed, "
                   f"{name}\nstrobe window at the samplers at {TARGET_BER:g} (model.margin_1e12_ui): {margins} UI",
                   fontsize=9)
    png.finish(figure, out)


def main(argv=None):
    parser = png.arguments("bathtub of the statistical model")
    parser.add_argument("--corners", default="ss,tt,ff", help="corners, the first one marked")
    arguments = parser.parse_args(argv)
    try:
        data = collect(arguments.run, [corner for corner in arguments.corners.split(",") if corner])
    except RunError as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1
    for corner, tub in data.items():
        print(f"bathtub: {corner}, BER {TARGET_BER:g} from {tub['left_ps']:.2f} to {tub['right_ps']:.2f} ps, "
              f"{(tub['right_ps'] - tub['left_ps']) / UI_PS:.4f} UI")
    plot(data, arguments.name, arguments.out)
    print(f"bathtub: wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
