"""Pump code of each band, chosen so that the sampled loop's bandwidth sits near its aim at every corner."""
import argparse
import math
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks as blocks_module  # noqa: E402
from model import linear  # noqa: E402

AIM_HZ = 5.5e6             # centre of the specification's 4 to 7 MHz at 100 MHz
REFERENCES = (100e6, 75e6)
CODES = range(1, 8)


# BAND SEARCH
TARGET_COUNT = 32          # reference cycles in a window at N x fref
REACH = 3                  # counts from the target beyond which the search fails
COUNT_LIMIT = 127
WINDOW_RING_CYCLES = 256   # 16 div16 periods
FIRST_BAND = 8


def window_counts(blocks, band, fref_hz):
    """Counts that one window on a band can read with hold asserted (vctrl at vmid). A window of x reference
    periods holds floor(x) or floor(x) + 1 reference edges, depending on where it starts."""
    ring_hz = blocks_module._interp(blocks.filter.vmid_v, blocks.band(band).vctrl_v, blocks.band(band).freq_hz)
    if ring_hz <= 0:
        return {COUNT_LIMIT}
    periods = WINDOW_RING_CYCLES * fref_hz / ring_hz
    return {min(math.floor(periods) + extra, COUNT_LIMIT) for extra in (0, 1)}


def _distance(count):
    return abs(count - TARGET_COUNT)


def search_outcomes(blocks, fref_hz):
    """Every (band, count, in reach) that the controller's search can end on: four successive-approximation
    windows from band 8, then one on the neighbouring band (up when the last count was slow) unless the count hit
    the target or the band was 15 and slow. The neighbour is kept only when its count is strictly nearer."""
    outcomes = set()

    def approximate(band, result, bit):
        for count in window_counts(blocks, band, fref_hz):
            slow = count > TARGET_COUNT
            kept = band if slow else result
            if bit:
                approximate(kept | 1 << (bit - 1), kept, bit - 1)
            elif count == TARGET_COUNT or (slow and band == 15):
                outcomes.add((band, count, _distance(count) <= REACH))
            else:
                neighbour = band + 1 if slow else band - 1
                for other in window_counts(blocks, neighbour, fref_hz):
                    end = (neighbour, other) if _distance(other) < _distance(count) else (band, count)
                    outcomes.add((*end, _distance(end[1]) <= REACH))

    approximate(FIRST_BAND, 0, 3)
    return sorted(outcomes)


def reachable_bands(blocks, fref_hz):
    """Bands that the search can end on without failing."""
    return sorted({band for band, _, inside in search_outcomes(blocks, fref_hz) if inside})


# PUMP CODES
def band_figures(corner_blocks, band):
    """Bandwidth of each pump code at every corner and reference whose search can end on the band, keyed by
    (corner, reference); empty where none can."""
    found = {}
    for fref_hz in REFERENCES:
        for blocks in corner_blocks:
            if band not in reachable_bands(blocks, fref_hz):
                continue
            try:
                found[blocks.corner, fref_hz] = {code: linear.figures(blocks, band, code, fref_hz) for code in CODES}
            except linear.LinearError:
                continue
    return found


def aim_at(fref_hz):
    return AIM_HZ * fref_hz / REFERENCES[0]


def choose(found):
    """The code whose worst bandwidth error over the corners and references, as a ratio to the aim, is least."""
    def worst(code):
        return max(abs(_log_ratio(figures[code]["bandwidth_hz"], aim_at(fref_hz)))
                   for (_, fref_hz), figures in found.items())
    return min(CODES, key=worst)


def _log_ratio(value, aim):
    return math.log(value / aim)


def table(corner_blocks):
    """One row a band: its code and the bandwidth and phase margin at each corner and reference that reach it."""
    rows = []
    for band in range(16):
        row = {"band": band, "code": None, "bandwidth_hz": {}, "phase_margin_deg": {}}
        found = band_figures(corner_blocks, band)
        if found:
            row["code"] = choose(found)
            row["bandwidth_hz"] = {key: figures[row["code"]]["bandwidth_hz"] for key, figures in found.items()}
            row["phase_margin_deg"] = {key: figures[row["code"]]["phase_margin_deg"] for key, figures in found.items()}
        rows.append(row)

    # A band that no search reaches lies between corners or beyond them: it takes the code interpolated
    # between the reached bands on either side, or the nearest one's code beyond the last.
    used = [row for row in rows if row["code"] is not None]
    if not used:
        raise linear.LinearError("no band reaches its target at any corner")
    bands = [row["band"] for row in used]
    codes = [row["code"] for row in used]
    for row in rows:
        if row["code"] is None:
            row["code"] = int(round(float(np.interp(row["band"], bands, codes))))
    return rows


def svh(rows, sources):
    entries = [f"3'd{row['code']}" for row in reversed(rows)]
    lines = ["// Reset values of the pump code per band, band 0 in the lowest three bits.",
             "// Generated by model/trim.py from the block figures of " + ", ".join(sources) + "; do not edit.",
             "localparam logic [47:0] TRIM_RESET = {",
             "  " + ", ".join(entries[:8]) + ",",
             "  " + ", ".join(entries[8:]),
             "};"]
    return "\n".join(lines) + "\n"


def read_svh(path=ROOT / "rtl" / "trim_table.svh"):
    """Reset pump code of each band from the controller's trim table that svh() writes, band 0 in the lowest bits."""
    codes = [int(value) for value in re.findall(r"3'd([0-7])\b", pathlib.Path(path).read_text())]
    if len(codes) != 16:
        raise ValueError(f"{path}: expected 16 pump codes, found {len(codes)}")
    return codes[::-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="pump trim table from the block figures of several corners")
    parser.add_argument("blocks", nargs="+", help="block figure files, one a corner")
    parser.add_argument("--write", help="write the SystemVerilog include here")
    args = parser.parse_args(argv)
    corner_blocks = [blocks_module.load(path) for path in args.blocks]
    rows = table(corner_blocks)
    for row in rows:
        used = " ".join(f"{corner} {fref_hz / 1e6:.0f} MHz {value / 1e6:.2f} MHz "
                        f"{row['phase_margin_deg'][corner, fref_hz]:.1f} deg"
                        for (corner, fref_hz), value in row["bandwidth_hz"].items())
        print(f"band {row['band']:2d} code {row['code']}: {used or 'not reached, from its neighbours'}")
    if args.write:
        names = [pathlib.Path(path).name for path in args.blocks]
        pathlib.Path(args.write).write_text(svh(rows, names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
