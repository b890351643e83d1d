"""Lock transient of a closed-loop run as a small PNG: phase error at the PFD and the control voltages."""
import argparse
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the loop bench")
    parser.add_argument("output")
    parser.add_argument("--title", default="")
    parser.add_argument("--data", default="loop.txt", help="the run's saved signals in its folder")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder)
    data = measure.read_wrdata(folder / args.data)
    errors = np.loadtxt(folder / "phase_error.txt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.2), dpi=100)
    top.plot(errors[:, 0] * 1e6, errors[:, 1] * 1e9, ".-", markersize=2, linewidth=0.8, label="transistors")
    model = folder / "model_error.txt"
    if model.exists():
        # The model's errors are one a reference cycle from the same first comparison.
        top.plot(errors[:, 0] * 1e6, np.loadtxt(model) * 1e9, ".-", markersize=2, linewidth=0.8, label="model")
        top.legend(loc="upper right", fontsize=8)
    top.axhspan(-0.2, 0.2, color="0.9")
    top.set_ylabel("fb - ref_d (ns)")
    top.grid(True, linewidth=0.3)
    step = max(1, data["time"].size // 4000)
    bottom.plot(data["time"][::step] * 1e6, data["v(xcore.vctrl)"][::step], linewidth=0.6, label="vctrl")
    bottom.plot(data["time"][::step] * 1e6, data["v(xcore.vint)"][::step], linewidth=0.8, label="vint")
    bottom.set_xlabel("time (us)")
    bottom.set_ylabel("V")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, linewidth=0.3)
    if args.title:
        top.set_title(args.title, fontsize=9)
    figure.tight_layout()
    figure.savefig(args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
