"""Pump code of each band, chosen so that the sampled loop's bandwidth sits near its aim at every corner."""
import argparse
import dataclasses
import json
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
# The pump's charge per unit of phase error depends on where the loop locks, and the lock point moves from band to
# band with vctrl (the steering switches' own charge) and with the code (the pump's own offset). The block figures
# hold it at one lock point a corner and one code; scripts/lock_slopes.py measures it at each band's own lock point
# for every code at 100 MHz, and the linear model takes it there (model.blocks.Pump.band_locks).
DUTIES = (0.4, 0.6)        # reference high times of the specification's duty rows, at 100 MHz
LIMITS_HZ = (4e6, 7e6)     # the specification's bandwidth at 100 MHz
MARGIN_DEG = 50.0


def read_lock_slopes(paths):
    """{corner: band lock entries} from the files that scripts/lock_slopes.py writes, one a corner; every band in a
    file needs every code."""
    slopes = {}
    for path in paths:
        record = json.loads(pathlib.Path(path).read_text())
        if not math.isclose(record["fref_hz"], REFERENCES[0], rel_tol=1e-6):
            raise ValueError(f"{path}: lock slopes measured at {record['fref_hz'] / 1e6:g} MHz, not "
                             f"{REFERENCES[0] / 1e6:g}")
        entries = record["band_locks"]
        for band in {item["band"] for item in entries}:
            if sorted(item["code"] for item in entries if item["band"] == band) != list(CODES):
                raise ValueError(f"{path}: band {band} needs every code from {CODES[0]} to {CODES[-1]} once")
        for item in entries:
            if not 0 < item["lock_slope_ratio"] < 10:
                raise ValueError(f"{path}: band {item['band']}, code {item['code']} has a lock slope ratio of "
                                 f"{item['lock_slope_ratio']}")
        slopes.setdefault(record["corner"], []).extend(entries)
    return slopes


def with_band_locks(blocks, lock_slopes):
    """The corner's block figures with each band's own lock slopes, where they were measured."""
    if blocks.corner not in (lock_slopes or {}):
        return blocks
    return dataclasses.replace(blocks, pump=dataclasses.replace(blocks.pump, band_locks=lock_slopes[blocks.corner]))


def band_figures(corner_blocks, band, lock_slopes=None):
    """Bandwidth of each pump code at every corner and reference whose search can end on the band, keyed by
    (corner, reference); empty where none can. At 100 MHz each code also carries its figures at the duty rows'
    high times (at_duties)."""
    found = {}
    for fref_hz in REFERENCES:
        for blocks in corner_blocks:
            if band not in reachable_bands(blocks, fref_hz):
                continue
            own = with_band_locks(blocks, lock_slopes)
            try:
                figures = {code: linear.figures(own, band, code, fref_hz) for code in CODES}
                for code in CODES:
                    figures[code]["at_duties"] = [linear.figures(own, band, code, fref_hz, duty=duty)
                                                  for duty in (DUTIES if fref_hz == REFERENCES[0] else ())]
            except linear.LinearError:
                continue
            found[blocks.corner, fref_hz] = figures
    return found


def aim_at(fref_hz):
    return AIM_HZ * fref_hz / REFERENCES[0]


def _each(found, code):
    """(reference, figures) of the code at every corner, reference and duty row."""
    for (_, fref_hz), figures in found.items():
        for item in [figures[code]] + figures[code].get("at_duties", []):
            yield fref_hz, item


def inside(found, code):
    """Whether the code meets the specification's bandwidth (scaled to the reference) and phase margin everywhere."""
    return all(LIMITS_HZ[0] <= item["bandwidth_hz"] * REFERENCES[0] / fref_hz <= LIMITS_HZ[1]
               and item["phase_margin_deg"] >= MARGIN_DEG for fref_hz, item in _each(found, code))


def choose(found):
    """Of the codes that meet the limits at every corner, reference and duty row (or of all codes when none does),
    the one whose worst bandwidth error, as a ratio to the aim, is least."""
    def worst(code):
        return max(abs(_log_ratio(item["bandwidth_hz"], aim_at(fref_hz))) for fref_hz, item in _each(found, code))
    return min([code for code in CODES if inside(found, code)] or CODES, key=worst)


def _log_ratio(value, aim):
    return math.log(value / aim)


def table(corner_blocks, lock_slopes=None):
    """One row a band: its code and the bandwidth and phase margin at each corner and reference that reach it."""
    rows = []
    for band in range(16):
        row = {"band": band, "code": None, "bandwidth_hz": {}, "phase_margin_deg": {}}
        found = band_figures(corner_blocks, band, lock_slopes)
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
             "// Generated by model/trim.py; do not edit. Its inputs in model/measured:",
             "// " + ", ".join(sources) + ".",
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
    parser.add_argument("--lock-slopes", nargs="*", default=[],
                        help="each band's own lock slopes from scripts/lock_slopes.py, one file a corner")
    parser.add_argument("--write", help="write the SystemVerilog include here")
    args = parser.parse_args(argv)
    corner_blocks = [blocks_module.load(path) for path in args.blocks]
    rows = table(corner_blocks, read_lock_slopes(args.lock_slopes))
    for row in rows:
        used = " ".join(f"{corner} {fref_hz / 1e6:.0f} MHz {value / 1e6:.2f} MHz "
                        f"{row['phase_margin_deg'][corner, fref_hz]:.1f} deg"
                        for (corner, fref_hz), value in row["bandwidth_hz"].items())
        print(f"band {row['band']:2d} code {row['code']}: {used or 'not reached, from its neighbours'}")
    if args.write:
        names = [pathlib.Path(path).name for path in args.blocks + args.lock_slopes]
        pathlib.Path(args.write).write_text(svh(rows, names))
    return 0


if __name__ == "__main__":
    sys.exit(main())
