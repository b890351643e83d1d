"""The lock_ok window of the PFD at 100 and 75 MHz reference, from bench/pfd_lock_window.sp."""
import argparse
import os
import pathlib
import shutil
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
DECK = ROOT / "bench" / "pfd_lock_window.sp"
BIAS_DECK = ROOT / "bench" / "pfd_lock_window_bias.sp"
SETTLED_MV = 2.0  # vbn_cp may move at most this much between the last two spans of the bias run
REFERENCES_MHZ = (100, 75)
SAMPLE = 0.75  # lock_ok is read this share of a period after each ref_d edge


def cycles(data, period):
    """Phase error at the PFD and lock_ok for each ref_d edge that has its sample inside the record.

    The error is fb less ref_d at half the supply, pairing each ref_d edge with the fb edge inside the half
    period on either side of it; an edge without one gets no error (a missing feedback edge)."""
    for name in ("time", "v(ref_d)", "v(fb)", "v(lock_ok)", "v(vdd)"):
        if name not in data:
            raise measure.MeasurementError(f"the record has no {name}")
    t = data["time"]
    half = float(np.mean(data["v(vdd)"])) / 2
    if half <= 0:
        raise measure.MeasurementError("the supply column is not positive")
    references = measure.crossings(t, data["v(ref_d)"], half)
    feedbacks = measure.crossings(t, data["v(fb)"], half)
    references = references[references + SAMPLE * period <= t[-1]]
    if references.size == 0:
        raise measure.MeasurementError("no ref_d edge with its lock_ok sample inside the record")
    errors, locked = [], []
    for edge in references:
        near = feedbacks[(feedbacks >= edge - period / 2) & (feedbacks < edge + period / 2)]
        errors.append(float(near[0] - edge) if near.size == 1 else None)
        if near.size > 1:
            raise measure.MeasurementError(f"two fb edges within half a period of ref_d at {edge:.4g} s")
        locked.append(bool(np.interp(edge + SAMPLE * period, t, data["v(lock_ok)"]) > half))
    return errors, locked


def window(errors, locked):
    """Edges of the lock_ok window on each side, as the mean of the largest error that read locked and the
    smallest that did not. Each side must change exactly once as the error grows, and both states must
    appear on it."""
    edges = {}
    for side, sign in (("early", -1), ("late", 1)):
        points = sorted((sign * error, state) for error, state in zip(errors, locked)
                        if error is not None and sign * error > 0)
        states = [state for _, state in points]
        if True not in states or False not in states:
            raise measure.MeasurementError(f"the {side} side never reads both locked and not locked")
        first_low = states.index(False)
        if any(states[first_low:]) or not all(states[:first_low]):
            raise measure.MeasurementError(f"lock_ok on the {side} side changes more than once as the error grows")
        edges[side] = (points[first_low - 1][0] + points[first_low][0]) / 2
    return edges["early"], edges["late"]


def figures(folder):
    """Window edges in ps on each side at each reference."""
    result = {}
    for megahertz in REFERENCES_MHZ:
        data = measure.read_wrdata(pathlib.Path(folder) / f"pfd_lock_window_{megahertz}")
        early, late = window(*cycles(data, 1e-6 / megahertz))
        result[f"window_early_{megahertz}_ps"] = early * 1e12
        result[f"window_late_{megahertz}_ps"] = late * 1e12
    return result


def measured(text, name):
    """A figure that ngspice printed as name = value."""
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError as error:
                raise measure.MeasurementError(f"{name} is not a number: {words[2]}") from error
    raise measure.MeasurementError(f"measure {name} missing from the log")


def settled_vbn_cp(text):
    """vbn_cp at each reference from the bias run's log, which must show the pump reference settled."""
    for megahertz in REFERENCES_MHZ:
        settling = measured(text, f"vbn_cp_settling_{megahertz}_mv")
        if settling > SETTLED_MV:
            raise measure.MeasurementError(f"vbn_cp at {megahertz} MHz still moves {settling:.2f} mV at the end")
    return {megahertz: measured(text, f"vbn_cp_{megahertz}_v") for megahertz in REFERENCES_MHZ}


def measure_window(folder, corner="tt", header=None, netlist=None, vbn_cp=None):
    """Run both decks in a prepared folder and return the window figures.

    A caller that already holds the settled vbn_cp at 100 and 75 MHz for this corner can pass it as
    {100: volts, 75: volts} and skip the bias run."""
    folder = pathlib.Path(folder)
    spicerun.prepare(folder, corner, header, netlist)
    for deck in (BIAS_DECK, DECK):
        shutil.copyfile(deck, folder / deck.name)
    if vbn_cp is None:
        vbn_cp = settled_vbn_cp(spicerun.run(folder, BIAS_DECK.name))
    (folder / "pfd_lock_window.inc").write_text(
        "".join(f".param vbn_cp_{megahertz}={vbn_cp[megahertz]:.6g}\n" for megahertz in REFERENCES_MHZ))
    spicerun.run(folder, DECK.name)
    return figures(folder)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=None)
    parser.add_argument("--vbn-cp", nargs=2, type=float, metavar=("V100", "V75"),
                        help="settled vbn_cp at 100 and 75 MHz, to skip the bias run")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / "pfd_lock_window" / args.corner)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
    started = time.process_time()
    vbn_cp = dict(zip(REFERENCES_MHZ, args.vbn_cp)) if args.vbn_cp else None
    for name, value in measure_window(folder, args.corner, header, netlist, vbn_cp).items():
        print(f"{name} = {value:.1f}")
    usage = os.times()
    print(f"cpu_s = {time.process_time() - started + usage.children_user + usage.children_system:.0f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationFailed, measure.MeasurementError) as error:
        print(f"pfd window bench failed: {error}", file=sys.stderr)
        sys.exit(1)
