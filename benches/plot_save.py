"""Writing the committed plots."""

from pathlib import Path


def save(figure, output, palette=True):
    """Write a figure at 90 dpi; a 64-colour palette keeps the committed picture small."""
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output, dpi=90)
    if palette:
        from PIL import Image

        Image.open(output).convert("RGB").quantize(64).save(output, optimize=True)
