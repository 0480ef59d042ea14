"""PNG output of the plots"""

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
