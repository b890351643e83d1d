"""Locked-loop bandwidth and phase margin from small reference steps, on every band the search can end on."""
import argparse
import os
import pathlib
import sys
import types

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import blockmeas  # noqa: E402
import decks  # noqa: E402
import loop_bench  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import linear  # noqa: E402
from model import trim  # noqa: E402

ROOT = spicerun.ROOT
FREF = loop_bench.FREF
PERIOD_S = 1 / FREF
TARGET = loop_bench.TARGET
STEP_NS = 0.01
FIRST_STEP = 70           # reference cycle of the first step
RECORD_CYCLES = 60         # cycles read after each step
STEPS = ((FIRST_STEP, STEP_NS), (FIRST_STEP + RECORD_CYCLES, -STEP_NS))
RUN_CYCLES = FIRST_STEP + 2 * RECORD_CYCLES
BEFORE = 5                 # cycles before a step whose mean error and charge it is read against
TOLERANCE = 0.1            # fb before a step and at the end of its record, as a share of the step
KVCO_SHARE = 0.47          # Kvco over the band's frequency, for centring the plateaus on the lock point
CENTRE_SPAN_V = 0.2
# A 10 ps step needs fb's edges to a fraction of a picosecond. With a 1 ns or 100 ps bound the error wanders by
# 2 to 3 ps from cycle to cycle, and with 50 ps the response to the first step at ff_cold did not come back to the
# lock point within its record, where it did with 20 ps.
TIME_STEP_PS = 20
# A 10 ps step moves the pump's charge a cycle by about 0.4 fC, while its pulses at lock carry +-20 fC of switching
# charge. At the simulator's default relative tolerance (1e-3) the records at ff_cold did not come back to their
# lock points and band 5 at code 4 read 4.11 MHz; at 1e-4 both steps came back and it read 5.59 and 5.39, and a
# 10 ps time step or trtol=1 moved band 5 at code 3 the same way (doc/failures/loop-lock-point-gain.md).
RELTOL = 1e-4
START_LIMIT_NS = 0.15      # the start's phase error, from the pump-event chain's lock point


# BANDS THE SEARCH CAN END ON
class ProbedRing:
    """Each band's frequency at vmid, probed when the search's rules first ask for it, in the form that the trim
    model's search reads (a band's curve, flat about vmid, and the filter's vmid)."""

    def __init__(self, probe, vmid):
        self.filter = types.SimpleNamespace(vmid_v=vmid)
        self.probe, self.frequencies = probe, {}

    def band(self, code):
        if code not in self.frequencies:
            self.frequencies[code] = self.probe(code)
        vmid = self.filter.vmid_v
        return types.SimpleNamespace(vctrl_v=[vmid - 1e-3, vmid + 1e-3], freq_hz=[self.frequencies[code]] * 2)


def band_frequency(folder, band, vmid, vdd, state, ports):
    """The band's frequency at vmid on a plateau after the lead, from the settled bias."""
    cells = (pathlib.Path(folder) / "cells.spice").read_text()
    sub = spicerun.sub_folder(folder, f"probe{band}")
    spicerun.run(sub, "ring_plateaus.sp",
                 loop_bench.ring_plateau_deck(cells, band, [vmid], loop_bench.bias_preset(state, ports, top="")))
    frequencies, _ = loop_bench.plateau_figures(measure.read_wrdata(sub / "plateaus.txt"), [vmid], vdd)
    return frequencies[0]


# ONE BAND
def lock_centre(probed_hz, vmid):
    return float(np.clip(vmid + (TARGET - probed_hz) / (KVCO_SHARE * probed_hz), vmid - CENTRE_SPAN_V,
                         vmid + CENTRE_SPAN_V))


def prepare_band(folder, vdd, band, probed_hz, state, ref_d_s):
    """The band's ring about its lock point, the pump and filter there, and the settling run's deck."""
    sub = spicerun.sub_folder(folder, f"band{band}")
    cells = (sub / "cells.spice").read_text()
    ring = loop_bench.operating_ring(sub, vdd, band=band, centre=lock_centre(probed_hz, state["vmid"]), state=state)
    code = trim.read_svh()[band]
    pump_v = [round(ring.vctrl + offset, 4) for offset in (-loop_bench.PUMP_SPAN_V, 0.0, loop_bench.PUMP_SPAN_V)]
    (up, down, capacitance), events = loop_bench.together(
        (blockmeas.pump_currents, sub, cells, state, pump_v),
        (blockmeas.pump_events, sub, cells, state, vdd, code, ring.vctrl, ref_d_s))
    first_error = float(np.clip(events.lock_error_s, -START_LIMIT_NS * 1e-9, START_LIMIT_NS * 1e-9))
    start_ns = loop_bench.settling_start(loop_bench.REFERENCE_EDGE_S + ref_d_s, first_error * 1e9)
    parameters = loop_bench.vco_parameters(ring.points, ring.frequencies, ring.vctrl, ring.pole, ring.load,
                                           ring.fb_rise)
    # Between pump events vctrl sits level_v from vint. vint starts there, so that vctrl's mean starts where the ring
    # meets the target and the integrating path need not first carry the loop to its lock point.
    deck = loop_bench.settling_deck(cells, code, ring.vctrl, loop_bench.bias_preset(state, ring.ports), parameters,
                                    start_ns, [], 0.0, RUN_CYCLES, STEPS, (loop_bench.PUMP_METER,), TIME_STEP_PS,
                                    RELTOL, ring.vctrl - events.level_v)
    return types.SimpleNamespace(folder=sub, band=band, code=code, ring=ring, pump_v=pump_v, up=up, down=down,
                                 capacitance=capacitance, events=events, start_ns=start_ns, deck=deck)


def step_figures(data, vdd, start_ns):
    """Each step's bandwidth and phase margin from fb's response, and the pump's charge per unit of phase error at
    the lock point from each step's first comparison. The input is the reference source's own step. fb is read
    against where it would have stayed, its mean place against the source over the cycles before the step, so the
    loop must have settled by then and again by the end of each record (measure.loop_from_step checks both)."""
    loop_bench.require(data, ["time"] + loop_bench.SETTLING_SIGNALS + [loop_bench.PUMP_METER])
    ref_edges, fb_edges, times, errors = loop_bench.paired_edges(data, vdd)
    ref_edges, fb_edges = ref_edges[:errors.size], fb_edges[:errors.size]
    if measure.slips(errors, PERIOD_S):
        raise measure.MeasurementError("the loop slipped a cycle")
    stepped = np.array([loop_bench.edge_ns(cycle, STEPS, start_ns) for cycle in range(RUN_CYCLES + 1)]) * 1e-9
    plain = np.array([loop_bench.edge_ns(cycle, (), start_ns) for cycle in range(RUN_CYCLES + 1)]) * 1e-9
    cycles = np.searchsorted(stepped, ref_edges) - 1
    if cycles[0] < 0 or np.any(ref_edges - stepped[cycles] > 0.5 * PERIOD_S):
        raise measure.MeasurementError("a ref_d edge has no reference edge within half a period before it")
    sources, plain = stepped[cycles], plain[cycles]
    marks = [int(np.searchsorted(cycles, cycle)) for cycle, _ in STEPS]
    if marks[0] < 2 * BEFORE or marks[-1] + RECORD_CYCLES > errors.size:
        raise measure.MeasurementError("the steps do not fall inside the record with their cycles either side")
    charges = measure.period_charges(data["time"], data[loop_bench.PUMP_METER], ref_edges, PERIOD_S)
    figures, failures = [], []
    for (cycle, step), mark, stop in zip(STEPS, marks, marks[1:] + [marks[-1] + RECORD_CYCLES]):
        before = slice(mark - BEFORE, mark)
        place = float(np.mean(fb_edges[before] - sources[before]))
        offset = float(np.mean(errors[before]))
        slope = (charges[mark] - np.mean(charges[before])) / (errors[mark] - offset)
        try:
            result = measure.loop_from_step(sources, plain, fb_edges, plain + place, mark, stop,
                                            PERIOD_S, TOLERANCE)
        except measure.MeasurementError as error:
            failures.append(f"the {step * 1e3:+.0f} ps step at cycle {cycle}: {error}")
            result = {}
        figures.append(dict(result, offset_s=offset, slope_a=slope))
    return figures, failures, times, errors


def model_figures(corner, vdd, run, locked_v):
    """The linear model from this band's own block figures, its curve placed so that it gives the target at the
    locked vctrl, as the loop bench places it; and those block figures."""
    ring = run.ring
    curve_v = np.linspace(ring.points[0], ring.points[-1], 41)
    curve_hz = np.polyval(ring.parabola, curve_v)
    curve_hz *= TARGET / float(np.interp(locked_v, curve_v, curve_hz))
    blocks = loop_bench.operating_blocks(corner, vdd, run.band, curve_v, curve_hz, run.pump_v, run.up, run.down,
                                         run.capacitance, run.events, run.ring.state["vmid"], run.code, ring.vctrl)
    return linear.figures(blocks, run.band, run.code, FREF), blocks


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--bands", default="", help="bands to run, comma separated, in place of the search's")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / "loop_steps" / args.corner)
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
    spicerun.prepare(folder, args.corner, header, netlist)
    settings = spicerun.corner_settings(args.corner)
    print(spicerun.describe(settings), flush=True)
    cells = (folder / "cells.spice").read_text()
    print(decks.sources_line(cells, spicerun.LEVELS), flush=True)
    vdd = float(settings["vdd"])
    started = loop_bench.cpu_now()

    # BANDS
    state = loop_bench.settled_bias(folder, cells)
    ports = decks.cell_ports(cells, "bias")
    ring = ProbedRing(lambda band: band_frequency(folder, band, state["vmid"], vdd, state, ports), state["vmid"])
    bands = trim.reachable_bands(ring, FREF)
    if args.bands:
        bands = [int(band) for band in args.bands.split(",")]
        for band in bands:
            ring.band(band)
    if not bands:
        raise measure.MeasurementError("the search ends on no band within reach")
    ref_d_s = blockmeas.ref_d_delay(folder, cells, state, vdd, state["vmid"])
    runs = [prepare_band(folder, vdd, band, ring.frequencies[band], state, ref_d_s) for band in bands]

    # SETTLING RUNS
    loop_bench.together(*[(spicerun.run, run.folder, "loop.sp", run.deck, 3 * 3600) for run in runs])

    # FIGURES
    print("run: settling (behavioural ring and divider, every other block transistors), "
          f"steps of {STEP_NS * 1e3:+.0f} and {-STEP_NS * 1e3:+.0f} ps")
    print(f"band_count = {len(bands)}")
    found, failures = [], []
    for run in runs:
        data = measure.read_wrdata(run.folder / "loop.txt")
        steps, missed, times, errors = step_figures(data, vdd, run.start_ns)
        np.savetxt(run.folder / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")
        first_step_s = loop_bench.edge_ns(FIRST_STEP, STEPS, run.start_ns) * 1e-9
        model, own = model_figures(args.corner, vdd, run, loop_bench.locked_vctrl(data, first_step_s, BEFORE))
        prefix = f"band{run.band}"
        print(f"{prefix}_probe_mhz = {ring.frequencies[run.band] / 1e6:.2f}")
        print(f"{prefix}_pump_code = {run.code}")
        print(f"{prefix}_kvco_mhz_per_v = {run.ring.kvco / 1e6:.1f}")
        print(f"{prefix}_offset_ps = {steps[0]['offset_s'] * 1e12:.4g}")
        for name, result in zip(("up", "down"), steps):
            if "bandwidth_hz" in result:
                print(f"{prefix}_{name}_bandwidth_mhz = {result['bandwidth_hz'] / 1e6:.4g}")
                print(f"{prefix}_{name}_phase_margin_deg = {result['phase_margin_deg']:.4g}")
                found.append(result)
        print(f"{prefix}_model_bandwidth_mhz = {model['bandwidth_hz'] / 1e6:.4g}")
        print(f"{prefix}_model_phase_margin_deg = {model['phase_margin_deg']:.4g}")
        print(f"{prefix}_pump_slope_at_lock_ua = {np.mean([item['slope_a'] for item in steps]) * 1e6:.4g}")
        print(f"{prefix}_model_pump_slope_ua = {model['icp_a'] * 1e6:.4g}")
        print(f"{prefix}_lock_error_ps = {own.pump.lock_error_s * 1e12:.4g}")
        print(f"{prefix}_lock_slope_ratio = {own.pump.lock_slope_ratio:.4g}")
        failures += [f"band {run.band}, {text}" for text in missed]
    if found:
        print(f"bandwidth_min_mhz = {min(item['bandwidth_hz'] for item in found) / 1e6:.4g}")
        print(f"bandwidth_max_mhz = {max(item['bandwidth_hz'] for item in found) / 1e6:.4g}")
        print(f"phase_margin_min_deg = {min(item['phase_margin_deg'] for item in found):.4g}")
    print(f"cpu_s = {loop_bench.cpu_now() - started:.0f}")
    # A response that cannot be read (the loop not back at its lock point by the end of the record) leaves the
    # bench failed, whatever the other steps gave.
    for text in failures:
        print(f"loop step bench: {text}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationFailed, measure.MeasurementError, blockmeas.MeasurementFailed,
            linear.LinearError) as error:
        print(f"loop step bench failed: {error}", file=sys.stderr)
        sys.exit(1)
