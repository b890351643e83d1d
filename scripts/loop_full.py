"""Whole loop on transistors, every drawn block extracted, from a preset band and vctrl with a phase error."""
import argparse
import json
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import blockmeas  # noqa: E402
import decks  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import trim  # noqa: E402

ROOT = spicerun.ROOT
FIRST_ERROR_NS = 1.0
RUN_CYCLES = 100           # the 1 ns start comes within the lock tolerance after 30 to 35 cycles, leaving room for 32
LOCKED_NEEDED = 32
FINAL_CYCLES = 5


def commit():
    done = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip() if done.returncode == 0 else "unknown"


def full_figures(data, vdd, cycles):
    """Locked cycles at the end of the run, static offset, and the spur and power over the locked cycles."""
    loop_bench.require(data, ["time"] + loop_bench.CHECK_SIGNALS)
    t, period = data["time"], loop_bench.PERIOD_NS * 1e-9
    ref_edges, fb_edges, times, errors = loop_bench.paired_edges(data, vdd)
    # A loop that slips leaves reference edges without their fb edge, which locked_cycles counts as unlocked; a
    # record short of reference edges is a run that stopped early.
    if ref_edges.size < cycles - 1 or errors.size <= FINAL_CYCLES:
        raise measure.MeasurementError(f"the run holds {ref_edges.size} reference edges and {errors.size} "
                                       f"comparisons, {cycles - 1} expected")
    locked = measure.locked_cycles(ref_edges, fb_edges, period, loop_bench.LOCK_TOLERANCE)
    figures = {
        "first_error_ns": errors[0] * 1e9,
        "slips": measure.slips(errors, period),
        "locked_cycles": locked,
        "locked": int(locked >= LOCKED_NEEDED),
        "static_offset_ps": float(np.mean(errors[-FINAL_CYCLES:])) * 1e12,
    }
    if locked >= 2:
        clk_edges = measure.crossings(t, data["v(clk0)"], vdd / 2)
        window = (ref_edges[errors.size - locked], ref_edges[errors.size - 1])
        inside = clk_edges[(clk_edges >= window[0]) & (clk_edges < window[1])]
        figures["spur_dbc"] = measure.spur_dbc(inside, loop_bench.FREF)
        figures["power_mw"] = 1e3 * measure.mean_power(t, np.full_like(t, vdd), -data["i(vsupply)"], *window)
    return figures, times, errors


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / "loop_full" / args.corner)
    # The commit is read before the netlists are, since the tree may move on during the run.
    revision = commit()
    spicerun.prepare(folder, args.corner)
    settings = spicerun.corner_settings(args.corner)
    cells = (folder / "cells.spice").read_text()
    sources = decks.sources_line(cells, spicerun.LEVELS)
    print(spicerun.describe(settings), flush=True)
    print(sources, flush=True)
    vdd = float(settings["vdd"])
    started = loop_bench.cpu_now()

    # OPERATING POINT
    ring = loop_bench.operating_ring(folder, vdd)
    code = trim.read_svh()[ring.band]

    # START
    # vctrl and vint preset to the band's operating point and the bias to its settled state; the reference is
    # placed on the fb edges of a run of the ring alone and on the clock generator's delay to ref_d, so that fb
    # comes FIRST_ERROR_NS late at the first comparison.
    delay = blockmeas.ref_d_delay(folder, cells, ring.state, vdd, ring.vctrl)
    ring_preset = loop_bench.bias_preset(ring.state, ring.ports, top="")
    spicerun.run(folder, "ring_start.sp", loop_bench.ring_start_deck(cells, ring.band, ring.vctrl, ring_preset,
                                                                     ring.level, loop_bench.CHECK_LEAD + 1))
    start = measure.read_wrdata(folder / "ring_start.txt")
    fb_edges = measure.crossings(start["time"], start["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > loop_bench.CHECK_RELEASE_NS * 1e-9]
    reference_start, before, enable, stop = loop_bench.check_timing(fb_edges, delay, FIRST_ERROR_NS, RUN_CYCLES)

    # WHOLE LOOP
    deck = loop_bench.check_deck(cells, ring.band, code, ring.vctrl, loop_bench.bias_preset(ring.state, ring.ports),
                                 ring.level, reference_start, before + RUN_CYCLES + 2, enable, stop, "loop_full.txt",
                                 title="whole transistor loop from a 1 ns phase error")
    spicerun.run(folder, "loop_full.sp", deck, timeout=6 * 3600)
    data = measure.read_wrdata(folder / "loop_full.txt")
    figures, times, errors = full_figures(data, vdd, RUN_CYCLES)
    np.savetxt(folder / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    cpu = loop_bench.cpu_now() - started

    # FIGURES
    result = {"generated": f"by scripts/loop_full.py (make loop-full CORNER={args.corner})",
              "corner": args.corner, "commit": revision, "band": ring.band, "pump_code": code,
              "vctrl_preset_v": ring.vctrl, "netlists": sources.removeprefix("netlists: "),
              **figures, "cpu_s": cpu}
    for name, value in result.items():
        if name != "generated":
            print(f"{name} = {value:.4g}" if isinstance(value, (int, float)) else f"{name}: {value}")
    if not figures["locked"]:
        print(f"loop-full at {args.corner}: {figures['locked_cycles']} locked cycles at the end of {RUN_CYCLES}, "
              f"{LOCKED_NEEDED} needed", file=sys.stderr)
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationFailed, measure.MeasurementError, blockmeas.MeasurementFailed) as error:
        print(f"loop-full failed: {error}", file=sys.stderr)
        sys.exit(1)
