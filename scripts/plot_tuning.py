"""Tuning curves of every band at each corner, from the model bench's block figures, as a small PNG."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import blocks as model_blocks  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", nargs="+", help="block figure files of the drawn ring, one a corner")
    parser.add_argument("--schematic", nargs="*", default=[],
                        help="block figure files of the schematic ring, matched to the drawn ring's by corner")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    corners = [model_blocks.load(path) for path in args.blocks]
    schematic = {blocks.corner: blocks for blocks in (model_blocks.load(path) for path in args.schematic)}
    unknown = set(schematic) - {blocks.corner for blocks in corners}
    if unknown:
        raise SystemExit(f"schematic figures of corners with no drawn ring's: {', '.join(sorted(unknown))}")
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(2.3 * len(corners), 3.2), dpi=100)
    axes = list(axes) if len(corners) > 1 else [axes]
    for axis, blocks in zip(axes, corners):
        title = blocks.corner
        if blocks.corner in schematic:
            for band in schematic[blocks.corner].bands:
                axis.plot(band.vctrl_v, [f / 1e6 for f in band.freq_hz], color="0.6", linewidth=0.5,
                          linestyle="--")
        elif schematic:
            title += " (extracted only)"
        for band in blocks.bands:
            axis.plot(band.vctrl_v, [f / 1e6 for f in band.freq_hz], linewidth=0.7)
        axis.axvspan(*blocks.window_v, color="0.93")
        axis.axhline(800, color="0.4", linewidth=0.5, linestyle="--")
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    label = "ring (MHz), bands 0 to 15"
    if schematic:
        label += "\nextracted solid, schematic dashed"
    axes[0].set_ylabel(label, fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
