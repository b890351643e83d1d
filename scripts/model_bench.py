import argparse
import math
import os
import pathlib
import sys
import traceback

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import blockmeas  # noqa: E402
import decks  # noqa: E402
import spicerun  # noqa: E402
from model import blocks as model_blocks  # noqa: E402
from model import trim  # noqa: E402

ROOT = spicerun.ROOT
CORNER_ALIASES = {"ss": "ss_hot", "ff": "ff_cold"}
FREF = 100e6
REFERENCES = ((75e6, 75), (FREF, 100))
DUTIES = ((0.4, 40), (0.6, 60))


class Rows:
    """Figures in the order they are made; a part that fails is named and the bench exits non-zero at the end."""

    def __init__(self):
        self.failed = []

    def missing(self, name, reason):
        """A row that the loop's own behaviour leaves without a figure (no lock): said, and not printed, so that
        sign-off finds no value for it, while the bench's other figures still stand."""
        print(f"model bench: {name} not measured: {reason}", file=sys.stderr, flush=True)

    def put(self, name, value, digits=4):
        if value is None or not isinstance(value, (int, float)) or value != value or abs(value) == float("inf"):
            self.fail(name, f"no number for {name}")
            return
        print(f"{name} = {value:.{digits}g}", flush=True)

    def fail(self, part, message):
        self.failed.append(part)
        print(f"model bench: {part} failed: {message}", file=sys.stderr, flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    corner = CORNER_ALIASES.get(args.corner, args.corner)
    try:
        settings = spicerun.corner_settings(corner)
    except spicerun.SimulationFailed as error:
        raise SystemExit(str(error))
    print(spicerun.describe(settings), flush=True)
    folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / "model" / corner)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
    rows, timer = Rows(), blockmeas.Timer()

    # BLOCKS
    spicerun.prepare(folder, corner, header, netlist)
    print(decks.sources_line((folder / "cells.spice").read_text(), spicerun.LEVELS), flush=True)
    # The loop's small-signal gain is the pump's charge per unit of phase error where the loop locks, which moves
    # with the band's vctrl and the code; it is measured for every band the search can end on at 100 MHz, at the
    # code of the trim table, and the linear model takes it there.
    def own_codes(blocks):
        codes = trim.read_svh()
        return {band: codes[band] for band in trim.reachable_bands(blocks, FREF)}

    try:
        blocks, details = blockmeas.measure_blocks(folder, corner, float(settings["vdd"]), float(settings["temp"]),
                                                   own_codes)
    except (spicerun.SimulationFailed, blockmeas.MeasurementFailed, model_blocks.BlocksError) as error:
        rows.fail("blocks", error)
        return 1
    model_blocks.save(blocks, folder / "blocks.json")
    timer.mark("blocks")
    rows.put("lock_slope_ratio", blocks.pump.lock_slope_ratio)
    for item in blocks.pump.band_locks:
        rows.put(f"band_{item['band']}_lock_error_ps", item["lock_error_s"] * 1e12)
        rows.put(f"band_{item['band']}_lock_slope_ratio", item["lock_slope_ratio"])

    # RANGE
    curves = {band.code: (band.vctrl_v, band.freq_hz) for band in blocks.bands}
    low, high, overlap = blockmeas.ring_range(curves, blocks.window_v)
    rows.put("ring_low_mhz", low / 1e6)
    rows.put("ring_high_mhz", high / 1e6)
    rows.put("ring_overlap_pct", overlap, 3)
    rows.put("window_low_v", blocks.window_v[0], 3)
    rows.put("window_high_v", blocks.window_v[1], 3)
    rows.put("max_ring_mhz", blocks.divider.max_ring_hz / 1e6)
    rows.put("divider_count_ok", int(blocks.divider.count_ok), 1)
    if not blocks.divider.count_ok:
        rows.fail("divider", f"wrong count at the fastest ring: {details['divider_counts']}")

    # LOCK AND RELOCK
    # Every seed starts div16 at another phase. The locked rows take the worst seed, and the loop's dynamics
    # are those of the band and code that the worst 100 MHz start ended on, locked or not.
    chosen = None
    ended = {}
    try:
        from model import cosim
        for fref, mhz in REFERENCES:
            results = cosim.cold_starts(blocks, fref, folder / f"cold_{mhz}")
            ended[fref] = {result["band"] for result in results if result.get("search_us") is not None}
            for result in results:
                name = f"lock_{mhz}_seed{result['seed']}"
                if result.get("search_us") is not None:
                    rows.put(f"{name}_band", result["band"], 2)
                if result.get("lock_us") is None:
                    rows.missing(f"{name}_us", f"the cold start ended in {result.get('state')} ({result.get('cause')}) "
                                              "without lock")
                else:
                    rows.put(f"{name}_us", result["lock_us"])
            unlocked = [result["seed"] for result in results if result.get("lock_us") is None]
            if unlocked:
                rows.missing(f"lock_{mhz}_us", f"seeds {unlocked} at {mhz} MHz did not lock")
            else:
                rows.put(f"lock_{mhz}_us", max(result["lock_us"] for result in results))
            searched = [result for result in results if result.get("search_us") is not None]
            if fref == FREF and searched:
                worst = max(searched, key=lambda item: math.inf if item.get("lock_us") is None else item["lock_us"])
                chosen = (worst["band"], worst["pump_code"])
        result = cosim.relock(blocks, FREF, folder / "relock")
        if not result.get("locked"):
            rows.missing("relock_us", f"no lock before the reference step: {result.get('state')}, {result.get('cause')}")
        elif result.get("relock_us") is None:
            rows.missing("relock_us", f"no relock after the reference step: {result.get('state_after_step')}")
        else:
            rows.put("relock_us", result["relock_us"])
    except Exception as error:  # a missing module or a failed co-simulation fails these rows only
        rows.fail("cosim", f"{type(error).__name__}: {error}")
    timer.mark("cosim")

    # LOOP DYNAMICS
    try:
        from model import linear
        if chosen is None:
            raise ValueError("no band and pump code from a 100 MHz search")
        band, code = chosen
        figures = linear.figures(blocks, band, code, FREF)
        rows.put("band", band, 2)
        rows.put("pump_code", code, 1)
        rows.put("bandwidth_mhz", figures["bandwidth_hz"] / 1e6)
        rows.put("phase_margin_deg", figures["phase_margin_deg"])
        for duty, percent in DUTIES:
            figures = linear.figures(blocks, band, code, FREF, duty=duty)
            rows.put(f"bandwidth_duty{percent}_mhz", figures["bandwidth_hz"] / 1e6)
            rows.put(f"phase_margin_duty{percent}_deg", figures["phase_margin_deg"])
    except Exception as error:
        rows.fail("linear", f"{type(error).__name__}: {error}")

    # REACHABLE BANDS
    # The trim table's code for every band that the search can end on, at each reference.
    try:
        from model import linear
        trims = trim.read_svh()
        printed = set()
        for fref, mhz in REFERENCES:
            reachable = trim.reachable_bands(blocks, fref)
            if not reachable:
                raise ValueError(f"no band ends the search within reach at {mhz} MHz")
            missed = sorted(ended.get(fref, set()) - set(reachable))
            if missed:
                rows.fail("reach", f"the search ended on band {missed} at {mhz} MHz, outside the reachable {reachable}")
            bandwidths, margins = [], []
            for other in reachable:
                figures = linear.figures(blocks, other, trims[other], fref)
                bandwidths.append(figures["bandwidth_hz"] / 1e6)
                margins.append(figures["phase_margin_deg"])
                if other not in printed:
                    rows.put(f"band_{other}_trim", trims[other], 1)
                    printed.add(other)
                rows.put(f"band_{other}_bandwidth_{mhz}_mhz", bandwidths[-1])
                rows.put(f"band_{other}_phase_margin_{mhz}_deg", margins[-1])
            if fref == FREF:
                rows.put("reachable_bandwidth_min_mhz", min(bandwidths))
                rows.put("reachable_bandwidth_max_mhz", max(bandwidths))
                rows.put("reachable_phase_margin_min_deg", min(margins))
                short = [linear.figures(blocks, other, trims[other], fref, duty=0.4) for other in reachable]
                long = [linear.figures(blocks, other, trims[other], fref, duty=0.6) for other in reachable]
                rows.put("reachable_bandwidth_duty40_min_mhz", min(item["bandwidth_hz"] for item in short) / 1e6)
                rows.put("reachable_phase_margin_duty40_min_deg", min(item["phase_margin_deg"] for item in short))
                rows.put("reachable_bandwidth_duty60_max_mhz", max(item["bandwidth_hz"] for item in long) / 1e6)
    except Exception as error:
        rows.fail("reach", f"{type(error).__name__}: {error}")
    timer.mark("linear")

    # JITTER
    try:
        from model import linear, noise
        if chosen is None:
            raise ValueError("no band and pump code from a 100 MHz search")
        band, code = chosen
        vctrl = linear.lock_vctrl(blocks, band, FREF)
        blocks.noise = noise.measure(folder, band, vctrl, code, blocks=blocks, corner=corner)
        model_blocks.save(blocks, folder / "blocks.json")
        result = noise.jitter(blocks, band, code, FREF)
        rows.put("jitter_ps", result["jitter_s"] * 1e12)
        for source in ("ring", "pump", "filter"):
            rows.put(f"jitter_{source}_ps", result[f"{source}_s"] * 1e12)
    except Exception as error:
        rows.fail("noise", f"{type(error).__name__}: {error}")
    timer.mark("noise")

    for part, seconds in {**details["cpu_s"], **{k: v for k, v in timer.parts.items() if k != "blocks"}}.items():
        rows.put(f"cpu_{part}_s", seconds, 4)
    rows.put("cpu_s", timer.total(), 4)
    if rows.failed:
        print(f"model bench failed: {', '.join(rows.failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except Exception:
        traceback.print_exc()
        print("model bench failed", file=sys.stderr)
        sys.exit(1)
