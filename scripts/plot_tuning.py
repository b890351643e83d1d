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
    parser.add_argument("blocks", nargs="+", help="block figure files, one a corner")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    corners = [model_blocks.load(path) for path in args.blocks]
    figure, axes = plt.subplots(1, len(corners), sharey=True, figsize=(2.3 * len(corners), 3.2), dpi=100)
    for axis, blocks in zip(list(axes) if len(corners) > 1 else [axes], corners):
        for band in blocks.bands:
            axis.plot(band.vctrl_v, [f / 1e6 for f in band.freq_hz], linewidth=0.7)
        axis.axvspan(*blocks.window_v, color="0.93")
        axis.axhline(800, color="0.4", linewidth=0.5, linestyle="--")
        axis.set_title(blocks.corner, fontsize=9)
        axis.set_xlabel("vctrl (V)")
        axis.grid(True, linewidth=0.3)
    (axes[0] if len(corners) > 1 else axes).set_ylabel("ring (MHz), bands 0 to 15")
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
