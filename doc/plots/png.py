"""PNG output of the plots"""

import argparse
import io

from PIL import Image

COLOURS = 256


def save(figure, out):
    """Write the figure as an 8-bit palette PNG, which keeps a plot of many
    antialiased traces small."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    buffer.seek(0)
    with Image.open(buffer) as image:
        image.convert("RGB").quantize(COLOURS, method=Image.Quantize.MEDIANCUT).save(out, optimize=True)


def finish(figure, out, rect=(0, 0, 1, 1)):
    """Lay the figure out, write it and free it."""
    import matplotlib.pyplot as plt
    figure.tight_layout(rect=rect)
    save(figure, out)
    plt.close(figure)


def arguments(description):
    """Command line of a plot: the run folder, the run's name and the PNG."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--run", required=True, help="sign-off results folder (build/signoff/venra/spec)")
    parser.add_argument("--name", required=True, help="name of the run for the title")
    parser.add_argument("--out", required=True, help="PNG to write")
    return parser
