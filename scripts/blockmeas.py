import concurrent.futures
import dataclasses
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import blocks as model_blocks  # noqa: E402

ROOT = spicerun.ROOT
N_DIV = 8
STEPS_PER_CYCLE = 50


MeasurementFailed = decks.MeasurementFailed


# Most DC points of the V-to-I and the pump fail Newton's plain start and then converge through gmin stepping, so
# every point skips that start. They reach the same solution in about a third fewer iterations.
NO_OP_ITERATION = ".option noopiter\n"
# The ring sweep's four rings carry about two thousand nodes of extracted cells, which KLU factors in two thirds
# of Sparse's time on the same time points.
KLU = ".option klu\n"


def run_deck(folder, name, text):
    spicerun.run(folder, name, text)
    return measure.read_wrdata(pathlib.Path(folder) / (pathlib.Path(name).stem + ".txt"))


# RING
RING_BOUND_HZ = 2.0e9      # above the fastest ring at any corner; sets the probe's time step
RINGS_PER_RUN = 4
START_CYCLES = 3           # the ring starting from its initial condition
LOWEST_START_NS = 24.0     # the same for the group with band 0
LOW_CYCLES = 2
RAMP_CYCLES = 4
TOP_CYCLES = 2
RAMP_POINTS = 8
DIVIDER_PERIODS = 2
RELEASE_NS = 3.0
FIT_RESIDUAL = 5e-3        # rms of a band's fit, relative to its frequency
MIN_SAMPLES = 10
EXTRAPOLATION = 0.2        # share of the sampled vref_p span that a curve may be taken beyond its samples
PROBE_AGREEMENT = 5e-3     # band 15 at vdd from the tuning run against the fastest ring's own run
PHASES = (0, 90, 180, 270)
SWING_V = 0.4              # the ring starts from p0 and p180 this far on either side of the phases' mean level
START_LEVEL = (0.42, -0.46)   # mean phase level and buffer coupling voltage at tt, for the probe's start


def coupled_node(cells):
    """The buffer's inner plate of its input coupling capacitor."""
    for line in decks.cell_lines(cells, "buffer")[1:]:
        words = line.split()
        if "cap_mim" in line and "in" in words[1:3]:
            return next(net for net in words[1:3] if net != "in")
    raise MeasurementFailed("no coupling capacitor on the buffer's input")


def ring_start(cells, suffix="", level=START_LEVEL):
    """Initial condition near the running ring: p0 and p180 apart, p90 and p270 at the mean level, and each
    buffer's coupling capacitor already at its running voltage. From the phases alone the AC-coupled buffers
    take about 12 ns to settle, and their input level moves the ring's frequency by up to 2% meanwhile."""
    mean, coupling = level
    node = coupled_node(cells)
    phases = {0: mean - SWING_V, 90: mean, 180: mean + SWING_V, 270: mean}
    values = [f"v(p{phase}{suffix})={value:.4f}" for phase, value in phases.items()]
    values += [f"v(xbuf{phase}{suffix}.{node})={value - coupling:.4f}" for phase, value in phases.items()]
    return ".ic " + " ".join(values) + "\n"


def running_level(data, node, suffix=""):
    """Mean phase level and mean buffer coupling voltage over the last 3 ns of a run."""
    recent = data["time"] > data["time"][-1] - 3e-9
    phases = [np.mean(data[f"v(p{phase}{suffix})"][recent]) for phase in PHASES]
    inputs = [np.mean(data[f"v(xbuf{phase}{suffix}.{node})"][recent]) for phase in PHASES]
    return float(np.mean(phases)), float(np.mean(phases) - np.mean(inputs))


@dataclasses.dataclass
class RingCurves:
    vctrl_v: list
    freq_hz: dict              # band code to one frequency a vctrl
    vref_v: list               # DAC reference (vref_p) at each vctrl, from the DC transfer
    residual: float            # worst rms of a band's fit, relative


def band_levels(schedule, suffix=""):
    """Band inputs for a list of (time_ns, code)."""
    return "".join(decks.logic_steps(f"band{bit}{suffix}", [(time_ns, code >> bit & 1) for time_ns, code in schedule])
                   for bit in range(4))


def ring_loads(suffix, divider):
    """The core's loads on the ring and buffers, with nets renamed for one of several rings side by side.
    Without the divider the TSPC stages are left out: they load the buffers' outputs, two inverters from the ring,
    and moved the fastest ring by less than 0.01% at tt, while they double the cost of a tuning run."""
    lines = []
    for line in (decks.CORE_RING_LOADS + decks.OUTPUT_LOADS).splitlines():
        words = line.split()
        if not divider and ("tspc_div2" in words or "fb" in words or "div16" in words):
            continue
        lines.append(" ".join([words[0] + suffix] + [word + suffix if word.startswith(("p", "clk", "dummy")) else word
                                                     for word in words[1:]]))
    return "\n".join(lines) + "\n"


def ring_nets(cells, suffix="", ibias="ibias", divider=False):
    nets = {f"band{bit}": f"band{bit}{suffix}" for bit in range(4)}
    nets.update({f"p{phase}": f"p{phase}{suffix}" for phase in PHASES}, ibias=ibias)
    text = decks.instance(cells, f"xring{suffix}", "ring", **nets)
    for phase in PHASES:
        ports = {"in": f"p{phase}{suffix}", "out": f"clk{phase}{suffix}"}
        text += decks.instance(cells, f"xbuf{phase}{suffix}", "buffer", **ports)
    if divider:
        text += decks.instance(cells, "xdiv", "divider", clk="clk0", rstb="div_rstb")
    return text + ring_loads(suffix, divider)


def vtoi_deck(cells, points):
    steps = "\n".join(f"alter vctrl dc = {vctrl:.4f}\nop\nlet vref = v(xring.vref_p)\necho \"vref_{index} = $&vref\""
                      for index, vctrl in enumerate(points))
    return f"""DC transfer from vctrl to the ring's DAC reference
.include header.spice
.include cells.spice
{decks.supply()}{decks.reference_held()}{decks.logic_level("bias_en", 1)}{band_levels([(0, 0)])}vctrl vctrl 0 {points[0]:.4f}
{decks.instance(cells, "xbias", "bias", en="bias_en")}{decks.instance(cells, "xring", "ring")}{NO_OP_ITERATION}.control
{steps}
.endc
.end
"""


def vtoi_transfer(folder, points):
    """vref_p against vctrl. The DAC mirrors vref_p, so at a given band it alone sets the ring's current."""
    cells = (pathlib.Path(folder) / "cells.spice").read_text()
    text = spicerun.run(folder, "ring_vtoi.sp", vtoi_deck(cells, points))
    values = [logged(text, f"vref_{index}") for index in range(len(points))]
    if any(later > earlier for earlier, later in zip(values, values[1:])):
        raise MeasurementFailed("vref_p does not fall as vctrl rises")
    return values


def logged(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 3 and words[0].lower() == name.lower() and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                break
    raise MeasurementFailed(f"{name} missing from the log")


def counter(node, name):
    """A bench instrument that counts rising edges of a node: one volt an edge on its own 1 F capacitor."""
    return f"b{name} 0 {name} i=max(ddt(v({node})), 0)/{{vdd}}\nc{name} {name} 0 1\nr{name} {name} 0 1e15\n"


def probe_deck(cells, tmax_ps, fb_rises):
    """Band 15 with vctrl at vdd, the fastest ring, into the divider released from reset."""
    saved = " ".join(f"v(p{phase}) v(xbuf{phase}.{coupled_node(cells)})" for phase in PHASES)
    return f"""fastest ring into the divider
.include header.spice
.include cells.spice
{decks.supply()}{decks.reference_held()}{decks.logic_level("bias_en", 1)}{band_levels([(0, 15)])}vctrl vctrl 0 {{vdd}}
{decks.logic_steps("div_rstb", [(0, 0), (RELEASE_NS, 1)])}{decks.instance(cells, "xbias", "bias", en="bias_en")}{ring_nets(cells, divider=True)}{counter("fb", "fb_count")}{ring_start(cells)}""" + decks.control(
        f"stop when v(fb_count) > {fb_rises - 0.05}\ntran {tmax_ps:.3f}p 1u 0 {tmax_ps:.3f}p",
        f"{saved} v(clk0) v(fb) v(fb_count)", "ring_probe.txt")


def ring_periods(data, suffix=""):
    """Rising crossings of the ring's differential output, which times the ring without the buffers' start-up drift."""
    return measure.crossings(data["time"], data[f"v(p0{suffix})"] - data[f"v(p180{suffix})"], 0.0)


def divider_count(data, vdd, periods):
    """The ring's frequency, and whether every fb period from the second rising edge on holds exactly N_DIV clk0
    edges and lasts N_DIV ring periods. The ring's share is the fb period times its frequency, rounded: a count of
    its crossings in the same window can gain one where the buffer and divider delay puts a crossing on an fb
    edge."""
    fb = measure.crossings(data["time"], data["v(fb)"], vdd / 2)
    ring = ring_periods(data)
    clock = measure.crossings(data["time"], data["v(clk0)"], vdd / 2)
    if fb.size < periods + 2:
        raise MeasurementFailed(f"the divider gave {fb.size} fb edges, {periods + 2} needed")
    inside = ring[(ring >= fb[1]) & (ring <= fb[periods + 1])]
    if inside.size < 2:
        raise MeasurementFailed("no ring periods between the fb edges")
    frequency = float((inside.size - 1) / (inside[-1] - inside[0]))
    counts = [(int(round((stop - start) * frequency)), int(np.sum((clock >= start) & (clock < stop))))
              for start, stop in zip(fb[1:periods + 1], fb[2:periods + 2])]
    return frequency, all(pair == (N_DIV, N_DIV) for pair in counts), counts


def fastest_ring(folder, vdd):
    """Band 15 with vctrl at vdd: frequency, divider count correct, the counts of each fb period, and the
    running level of the phases and buffers (see ring_start)."""
    cells = (pathlib.Path(folder) / "cells.spice").read_text()
    data = run_deck(folder, "ring_probe.sp", probe_deck(cells, 1e12 / (STEPS_PER_CYCLE * RING_BOUND_HZ),
                                                         DIVIDER_PERIODS + 2))
    return (*divider_count(data, vdd, DIVIDER_PERIODS), running_level(data, coupled_node(cells)))


def band_estimates(code_low, code_high, max_ring_hz, measured):
    """Guesses of the fastest and the slowest period of a run over bands code_low to code_high: from a measured
    band above them when there is one, else from the fastest ring. Both lean to the safe side, steeper than the
    (8 + code) spread for the slow end and flatter for the fast end."""
    above = [code for code in measured if code > code_high]
    if above:
        code = min(above)
        top = max(measured[code]) * ((8 + code_high) / (8 + code)) ** 0.5
        low = min(measured[code]) * ((8 + code_low) / (8 + code)) ** 0.9
    else:
        top = max_ring_hz * ((8 + code_high) / 23) ** 0.5
        low = 0.65 * max_ring_hz * ((8 + code_low) / 23) ** 0.8
    return top, low


def ramp(begin, end, start_ns, length_ns, transfer_v, transfer_vref):
    """vctrl points of a ramp spaced evenly in vref_p, so the flat ends of the transfer are crossed quickly."""
    order = np.argsort(transfer_vref)
    targets = np.linspace(np.interp(begin, transfer_v, transfer_vref), np.interp(end, transfer_v, transfer_vref),
                          RAMP_POINTS + 1)
    levels = np.interp(targets, np.asarray(transfer_vref)[order], np.asarray(transfer_v)[order])
    levels[0], levels[-1] = begin, end
    return [(start_ns + step * length_ns / RAMP_POINTS, float(level)) for step, level in enumerate(levels)]


def sweep_plan(low, high, transfer_v, transfer_vref, period_ns, start_ns=0.0):
    """vctrl held low, ramped up, held at the top and ramped down, in periods of the slowest ring of the run.
    The DAC reference lags vctrl by several ring periods, so each period is sampled against its own vref_p."""
    start_ns = max(start_ns, START_CYCLES * period_ns)
    up_ns = start_ns + LOW_CYCLES * period_ns
    top_ns = up_ns + RAMP_CYCLES * period_ns
    down_ns = top_ns + TOP_CYCLES * period_ns
    stop_ns = down_ns + RAMP_CYCLES * period_ns
    vctrl = [(0.0, low)] + ramp(low, high, up_ns, top_ns - up_ns, transfer_v, transfer_vref)
    vctrl += ramp(high, low, down_ns, stop_ns - down_ns, transfer_v, transfer_vref)
    return vctrl, start_ns, stop_ns


def sweep_deck(cells, codes, vctrl, tmax_ps, stop_ns, level=START_LEVEL):
    """Several rings side by side on one bias cell and one vctrl. The first ring takes ibias from the cell, the
    others from copies of the cell's own output device on vbn."""
    source = " ".join(f"{time_ns:.4f}n {level:.4f}" for time_ns, level in vctrl)
    output = next((line for line in decks.cell_lines(cells, "bias")[1:] if line.split()[1:2] == ["ibias"]), None)
    if output is None or output.split()[2:5] != ["vbn", "vss", "vss"]:
        raise MeasurementFailed("the bias cell's ibias output is not a device on vbn")
    text = f"""ring tuning, bands {' '.join(str(code) for code in codes)}
.include header.spice
.include cells.spice
{decks.supply()}{decks.reference_held()}{decks.logic_level("bias_en", 1)}vctrl vctrl 0 pwl({source})
{decks.instance(cells, "xbias", "bias", en="bias_en")}"""
    saved = []
    for index, code in enumerate(codes):
        suffix = f"_c{code}"
        ibias = "ibias" if index == 0 else f"ibias{suffix}"
        if index:
            words = output.split()
            text += " ".join([words[0] + suffix, ibias, "vbn", "vss", "vss"] + words[5:]) + "\n"
        text += band_levels([(0, code)], suffix) + ring_nets(cells, suffix, ibias)
        text += ring_start(cells, suffix, level)
        saved += [f"v(p0{suffix})", f"v(p180{suffix})", f"v(xring{suffix}.vref_p)"]
    # the slowest ring's phases and buffer inputs give the next, slower group its start
    slowest = f"_c{codes[0]}"
    saved += [f"v(p{phase}{slowest})" for phase in PHASES if phase not in (0, 180)]
    saved += [f"v(xbuf{phase}{slowest}.{coupled_node(cells)})" for phase in PHASES]
    return text + KLU + decks.control(f"tran {tmax_ps:.3f}p {stop_ns:.3f}n 0 {tmax_ps:.3f}p", " ".join(saved),
                                      "ring_sweep.txt")


def sweep_samples(data, suffix, first_ns):
    """One sample a ring period after first_ns: the period's mean vref_p, the rate of vref_p across it, and 1/period."""
    time, vref = data["time"], data[f"v(xring{suffix}.vref_p)"]
    edges = ring_periods(data, suffix)
    edges = edges[edges >= first_ns * 1e-9]
    if edges.size < 8:
        raise MeasurementFailed(f"ring{suffix} gave {edges.size} periods")
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (vref[1:] + vref[:-1]) / 2)])
    means = np.diff(np.interp(edges, time, area)) / np.diff(edges)
    rates = np.diff(np.interp(edges, time, vref)) / np.diff(edges)
    return means, rates, 1 / np.diff(edges)


def tuning_curve(vref, rate, freq, targets):
    """Frequency at each target vref_p from a band's samples: a cubic in vref_p plus terms in its rate, taken at rate
    zero. The rate terms stand for the ring's own lag behind the DAC (vtop and the buffers' loads), which moves
    the samples of a rising and a falling ramp to opposite sides. The lag grows as the current falls (vtop
    settles on the ring's own conductance), so the rate's weight may change linearly along the curve."""
    vref, rate, freq, targets = (np.asarray(item, float) for item in (vref, rate, freq, targets))
    if vref.size < MIN_SAMPLES or not (vref.shape == rate.shape == freq.shape) or not np.all(np.isfinite(freq)):
        raise MeasurementFailed(f"a tuning curve needs {MIN_SAMPLES} or more finite samples")
    low, high = float(np.min(vref)), float(np.max(vref))
    span = high - low
    if span <= 0:
        raise MeasurementFailed("the samples do not span the DAC reference")
    outside = np.maximum(low - targets, targets - high)
    if np.any(outside > EXTRAPOLATION * span):
        share = np.max(outside) / span
        raise MeasurementFailed(f"a vctrl point lies {share:.0%} of the sampled span beyond the samples")
    middle, half = (low + high) / 2, span / 2
    x = (vref - middle) / half
    scale = float(np.max(np.abs(rate))) or 1.0
    matrix = np.column_stack([np.ones_like(x), x, x ** 2, x ** 3, rate / scale, x * rate / scale])
    coefficients, *_ = np.linalg.lstsq(matrix, freq, rcond=None)
    residual = float(np.sqrt(np.mean(((freq - matrix @ coefficients) / freq) ** 2)))
    t = (targets - middle) / half
    return coefficients[0] + coefficients[1] * t + coefficients[2] * t ** 2 + coefficients[3] * t ** 3, residual


def ring_curves(folder, codes, vctrl_points, vdd, max_ring_hz=None, level=None):
    """Tuning curve of each band (clk0's frequency, taken from the ring's own crossings) at each vctrl point.
    Without the fastest ring's frequency and running level (fastest_ring), its run is made first."""
    cells = (pathlib.Path(folder) / "cells.spice").read_text()
    if max_ring_hz is None or level is None:
        max_ring_hz, _, _, level = fastest_ring(folder, vdd)
    points = sorted(float(point) for point in vctrl_points)
    transfer = vtoi_transfer(folder, points)
    curves, worst = {}, 0.0
    codes = sorted(codes, reverse=True)
    for first in range(0, len(codes), RINGS_PER_RUN):
        group = sorted(codes[first:first + RINGS_PER_RUN])
        top_hz, low_hz = band_estimates(group[0], group[-1], max_ring_hz, curves)
        tmax_ps = 1e12 / (STEPS_PER_CYCLE * 1.05 * top_hz)
        start_ns = LOWEST_START_NS if 0 in group else 0.0
        vctrl, first_ns, stop_ns = sweep_plan(points[0], points[-1], points, transfer, 1e9 / low_hz, start_ns)
        data = run_deck(folder, "ring_sweep.sp", sweep_deck(cells, group, vctrl, tmax_ps, stop_ns, level))
        # Each group starts where the previous group's slowest ring ended at low vctrl, nearer its own running
        # level than the fastest ring's. Band 0 at its lowest runs on a small current into vtop, which settles
        # in several nanoseconds, so the group holding it waits longer before its first sample.
        level = running_level(data, coupled_node(cells), f"_c{group[0]}")
        for code in group:
            vref, rate, freq = sweep_samples(data, f"_c{code}", first_ns)
            if 1 / np.max(freq) < STEPS_PER_CYCLE * tmax_ps * 1e-12:
                raise MeasurementFailed(f"band {code} ran at {np.max(freq) / 1e6:.0f} MHz, beyond the run's time step")
            values, residual = tuning_curve(vref, rate, freq, transfer)
            if residual > FIT_RESIDUAL:
                raise MeasurementFailed(f"band {code}: the fit leaves {residual:.2%} rms")
            curves[code], worst = [float(value) for value in values], max(worst, residual)
    return RingCurves(points, dict(sorted(curves.items())), transfer, worst)


# BIAS SETTLING
BIAS_EN_NS = 20.0
SETTLE_CYCLES = {100: 150, 75: 120}   # reference cycles of each settling run
FLAT = 5e-3                # settled: the last tenth of the run moves the unit by less than this
SLICE_SOURCE = "sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58"
SLICE_SINK = "sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"


@dataclasses.dataclass
class BiasSettling:
    settling: list             # model Settling at each reference
    unit_ratio_75: float
    vmid_v: float
    state: dict                # bias nodes at the end of the 100 MHz run, named as in a deck with xbias


def bias_nets(cells):
    """Ports and inner nets of the bias cell."""
    ports, inner = decks.cell_ports(cells, "bias"), []
    for line in decks.cell_lines(cells, "bias")[1:]:
        words = line.split()
        if words and words[0][0] in "xXmMrRcC":
            inner += [net for net in [word for word in words[1:] if "=" not in word][:-1]
                      if net not in ports and net not in inner]
    return ports, inner


def ring_diode(cells, node):
    """A copy of the ring's own diode on ibias, which terminates the bias cell's output."""
    for line in decks.cell_lines(cells, "ring")[1:]:
        words = line.split()
        if len(words) > 4 and words[1] == "ibias" and words[2] == "ibias":
            return " ".join([words[0] + "_ring", node, node] + words[3:]) + "\n"
    raise MeasurementFailed("no diode on ibias in the ring")


def settle_deck(cells, fref, stop_ns, state_ns, data_name):
    """The bias cell from bias_en, with copies of a slice's source and sink on its pump outputs."""
    ports, inner = bias_nets(cells)
    nodes = [port for port in ports if port not in ("en", "ref", "vdd", "vss")] + inner
    probes = [f"v({net})" if net in ports else f"v(xbias.{net})" for net in nodes]
    measures = "\n".join(f"meas tran state_{index} find {probe} at={state_ns:.4f}n"
                         for index, probe in enumerate(probes))
    text = f"""pump reference settling after bias_en at {fref / 1e6:g} MHz
.include header.spice
.include cells.spice
{decks.supply()}{decks.reference_clock(fref)}{decks.logic_steps("bias_en", [(0, 0), (BIAS_EN_NS, 1)])}{decks.instance(cells, "xbias", "bias", en="bias_en")}{ring_diode(cells, "ibias")}{decks.mim("vmid_load", "vmid", 5)}vslice slice 0 {{vdd/2}}
vsource_meter source slice 0
xsource source vbp_cp vdd vdd {SLICE_SOURCE}
vsink_meter slice sink 0
xsink sink vbn_cp vss vss {SLICE_SINK}
"""
    saved = "i(vsource_meter) i(vsink_meter) v(bias_en) v(vmid)"
    return text + decks.control(f"tran 1n {stop_ns:.1f}n 0 1n\n{measures}", saved, data_name, " ".join(probes)), nodes


def settle_figures(data, fref, stop_ns):
    """Unit current a reference period (the mean of a slice's source and sink), as a fraction of its settled value,
    against time from bias_en; and the settled source and sink currents."""
    time, period = data["time"], 1 / fref
    enable = measure.crossings(time, data["v(bias_en)"], float(np.max(data["v(bias_en)"])) / 2)
    if enable.size != 1:
        raise MeasurementFailed("bias_en did not rise once")
    edges = np.arange(5e-9, stop_ns * 1e-9 + period / 2, period)
    edges = edges[edges <= time[-1] * (1 + 1e-9)]

    def means(values):
        area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (values[1:] + values[:-1]) / 2)])
        return np.diff(np.interp(edges, time, area)) / period

    source, sink = means(data["i(vsource_meter)"]), means(data["i(vsink_meter)"])
    unit = (source + sink) / 2
    tail = max(len(unit) // 10, 2)
    if abs(unit[-tail] / unit[-1] - 1) > FLAT or unit[-1] <= 0:
        raise MeasurementFailed(f"the pump unit at {fref / 1e6:g} MHz has not settled within the run")
    keep = edges[1:] > enable[0]
    settling = model_blocks.Settling(fref, [float(t) for t in edges[1:][keep] - enable[0]],
                                     [float(value) for value in unit[keep] / unit[-1]])
    return settling, float(source[-1]), float(sink[-1])


def bias_settling(folder, cells, frefs=(100e6, 75e6)):
    """Settling of the pump unit at each reference, the unit ratio at 75 over 100 MHz, and the settled bias outputs."""
    results, settled = {}, {}
    for fref in frefs:
        cycles = SETTLE_CYCLES[round(fref / 1e6)]
        stop_ns = 5.0 + cycles * 1e9 / fref
        name = f"settle_{round(fref / 1e6)}"
        deck, nodes = settle_deck(cells, fref, stop_ns, stop_ns - 1.0, f"{name}.txt")
        text = spicerun.run(folder, f"{name}.sp", deck)
        data = measure.read_wrdata(pathlib.Path(folder) / f"{name}.txt")
        results[fref] = settle_figures(data, fref, stop_ns)
        if fref == frefs[0]:
            settled = {node: logged(text, f"state_{index}") for index, node in enumerate(nodes)}
    first, second = (results[fref] for fref in frefs)
    ratio = (second[1] + second[2]) / (first[1] + first[2])
    return BiasSettling([item[0] for item in results.values()], ratio, settled.get("vmid", math.nan), settled)


# PUMP
WINDOW_TOLERANCE = 0.10    # the control window keeps both currents of the full pump within this of the middle value


def held_bias(state):
    """The pump's bias inputs held at the bias cell's settled outputs; their ripple is below 0.1% of the unit."""
    return "".join(f"vheld_{net} {net} 0 {state[net]:.6f}\n" for net in ("vbp_cp", "vbn_cp", "vbn", "vmid"))


def filter_capacitors(cells):
    """MIM capacitors of sc_filter by role: Cp1 and Cp2 (between vctrl and vint, and between two inner plates) and
    Cint (from vint to ground). Wire loads and switch parasitics are left out."""
    roles = []
    ports = decks.cell_ports(cells, "sc_filter")
    for line in decks.cell_lines(cells, "sc_filter")[1:]:
        words = line.split()
        if len(words) < 4 or "cap_mim" not in line:
            continue
        nets = set(words[1:3])
        size = {key.lower(): float(value) for key, value in (word.split("=", 1) for word in words if "=" in word)
                if key.lower() in ("w", "l")}
        if nets == {"vctrl", "vint"} or not nets & set(ports):
            roles.append(("cp", size["w"], size["l"]))
        elif nets == {"vint", "vss"}:
            roles.append(("cint", size["w"], size["l"]))
    if not any(role == "cp" for role, *_ in roles) or not any(role == "cint" for role, *_ in roles):
        raise MeasurementFailed("no Cp or Cint found in sc_filter")
    return roles


def pump_deck(cells, state, points):
    step = points[1] - points[0]
    runs = []
    for direction, levels in (("up", (1, 0, 0, 1)), ("down", (0, 1, 1, 0))):
        for bit in range(3):
            runs += [f"alter v{name}_src dc = {'$&supply' if level else 0}"
                     for name, level in zip(("up", "upb", "dn", "dnb"), levels)]
            runs += [f"alter vpump_en{index}_src dc = {'$&supply' if index == bit else 0}" for index in range(3)]
            runs += [f"dc vctrl {points[0]:.4f} {points[-1] + step / 2:.4f} {step:.4f}",
                     f"wrdata pump_{direction}{bit}.txt i(vctrl)"]
    controls = "".join(decks.logic_level(name, 0) for name in ("up", "upb", "dn", "dnb", "pump_en0", "pump_en1", "pump_en2"))
    capacitors = ""
    runs.append("ac lin 1 1meg 1meg")
    for index, (_, w, l) in enumerate(filter_capacitors(cells)):
        capacitors += f"vcap{index} cap{index} 0 dc 0 ac 1\nxcap{index} cap{index} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}\n"
        runs.append(f"let c{index} = abs(imag(i(vcap{index})))/(2*pi*1e6)\necho \"cap_{index} = $&c{index}\"")
    return f"""pump currents against vctrl, one pump_en bit at a time, and the filter's capacitors
.include header.spice
.include cells.spice
{decks.supply()}{held_bias(state)}{controls}vctrl vctrl 0 {points[0]:.4f}
{decks.instance(cells, "xcp", "charge_pump")}{capacitors}.csparam supply = {{vdd}}
{NO_OP_ITERATION}.control
set wr_singlescale
set wr_vecnames
{chr(10).join(runs)}
.endc
.end
"""


def pump_currents(folder, cells, state, points):
    """Up and down currents of each pump_en bit at each vctrl point (evenly spaced), with UP or DN held; and the
    filter's Cp1 + Cp2 and Cint at the corner."""
    points = [float(point) for point in points]
    if len(points) < 3 or np.ptp(np.diff(points)) > 1e-9:
        raise MeasurementFailed("the pump's vctrl points must be evenly spaced")
    text = spicerun.run(folder, "pump.sp", pump_deck(cells, state, points))
    roles = filter_capacitors(cells)
    values = [logged(text, f"cap_{index}") for index in range(len(roles))]
    capacitance = {role: sum(value for (kind, *_), value in zip(roles, values) if kind == role)
                   for role in ("cp", "cint")}
    up, down = [], []
    for direction, table, sign in (("up", up, 1.0), ("down", down, -1.0)):
        for bit in range(3):
            data = measure.read_wrdata(pathlib.Path(folder) / f"pump_{direction}{bit}.txt")
            if data["i(vctrl)"].size != len(points) or not np.allclose(data[next(iter(data))], points, atol=1e-6):
                raise MeasurementFailed(f"pump_{direction}{bit}.txt does not hold the vctrl points")
            table.append([float(sign * value) for value in data["i(vctrl)"]])
    return up, down, capacitance


def control_window(vctrl, up, down, middle_v, tolerance=WINDOW_TOLERANCE):
    """vctrl range around middle_v over which the full pump's up and down currents stay within the tolerance of
    their middle value, the mean of the two at middle_v. Edges are interpolated between points."""
    vctrl, up, down = (np.asarray(item, float) for item in (vctrl, up, down))
    if not (vctrl.shape == up.shape == down.shape) or vctrl.size < 3 or np.any(np.diff(vctrl) <= 0) \
            or not np.all(np.isfinite(up) & np.isfinite(down)):
        raise MeasurementFailed("the window needs rising vctrl points with one up and one down current each")
    if not vctrl[0] < middle_v < vctrl[-1]:
        raise MeasurementFailed("the middle of the window lies outside the pump's points")
    middle = (np.interp(middle_v, vctrl, up) + np.interp(middle_v, vctrl, down)) / 2
    if not middle > 0:
        raise MeasurementFailed("the pump gives no current at the middle of the window")
    error = np.maximum(np.abs(up - middle), np.abs(down - middle)) / middle - tolerance
    if np.interp(middle_v, vctrl, error) > 0:
        raise MeasurementFailed("up and down differ by more than the tolerance at the middle of the window")
    edges = []
    for side in (-1, 1):
        index = int(np.searchsorted(vctrl, middle_v)) - (1 if side < 0 else 0)
        previous_v, previous_error = middle_v, float(np.interp(middle_v, vctrl, error))
        while 0 <= index < vctrl.size and error[index] <= 0:
            previous_v, previous_error = vctrl[index], error[index]
            index += side
        if not 0 <= index < vctrl.size:
            raise MeasurementFailed("the currents stay within the tolerance to the end of the pump's points")
        fraction = -previous_error / (error[index] - previous_error)
        edges.append(float(previous_v + fraction * (vctrl[index] - previous_v)))
    return edges[0], edges[1]


# REFERENCE PATH, PUMP EVENTS AND FILTER
FREF = 100e6
REF_D_GUESS_NS = 0.22      # ref to ref_d, for placing fb where it is not measured first; the errors are measured
PUMP_INPUT_UM = 5.0        # MIM standing for the switch gates of seven slices on up, upb, dn and dnb (about 50 fF)
RING_INPUT_UM = 4.4        # MIM standing for the V-to-I gate on vctrl (8 x 0.5 um lvt, about 38 fF)
LOCK_LOAD_UM = 1.6         # the controller's input on lock_ok
WINDOW_STAGES = ((100, 500), (25, 100), (8, 25))   # (step, span) of each search for the lock_ok window's edges
CHAIN_ERRORS_PS = (0, 0, 100, 0, -100, 0, 500, -500, 1000, -1000, 0)
PACKET_CYCLES = (6, 7)
SMALL_CYCLES = (2, 4)      # the pump's slope near lock, each after a quiet cycle
QUIET_CYCLES = (1, 3, 5)   # cycle 0 starts the flip-flops and the filter
ECHO_CYCLE = 10            # quiet, after the 1000 ps early packet
LEVEL_MARGIN_S = 0.25e-9   # end of the level's window before ref_d, ahead of a 100 ps early fb
LOCK_STEP_PS = 10          # errors either side of the lock point for the pump's slope there
LOCK_LIMIT_S = 300e-12     # the lock point's estimate is held inside this


def core_wires(nets):
    """The core's estimated wire loads on the given nets, as spice/sparrow_core.spice places them."""
    text = (ROOT / "spice" / "sparrow_core.spice").read_text()
    lines = [line for line in text.splitlines() if line.lower().startswith("xw_") and line.split()[1] in nets]
    return "\n".join(lines) + "\n"


def fb_source(errors_ps, ref_d_ns):
    """fb through its driver's resistance, rising at ref_d plus each cycle's error."""
    period_ns = 1e9 / FREF
    points = [(0.0, 0)]
    for cycle, error in enumerate(errors_ps):
        rise = ref_d_ns + cycle * period_ns + error / 1000 - decks.EDGE_NS / 2
        fall = rise + period_ns / 2
        points += [(rise, 0), (rise + decks.EDGE_NS, "{vdd}"), (fall, "{vdd}"), (fall + decks.EDGE_NS, 0)]
    text = " ".join(f"{time_ns:.4f}n {level}" for time_ns, level in points)
    return f"vfb_src fb_src 0 pwl({text})\nrfb fb_src fb {decks.REFERENCE_OHMS}\n"


def pfd_deck(cells, state, errors_ps):
    """The pfd with ref_d and fb from sources, the pump's switch gates as capacitors on its outputs and the
    controller's input on lock_ok. The time step follows the edges (trtol) rather than a fixed bound."""
    period_ns = 1e9 / FREF
    ref_d = (f"vref_d_src ref_d_src 0 pulse(0 {{vdd}} {5.0 - decks.EDGE_NS / 2}n {decks.EDGE_NS}n {decks.EDGE_NS}n "
             f"{period_ns / 2 - decks.EDGE_NS}n {period_ns}n)\nrref_d ref_d_src ref_d {decks.REFERENCE_OHMS}\n")
    loads = "".join(decks.mim(f"pump_{net}", net, PUMP_INPUT_UM) for net in ("up", "upb", "dn", "dnb"))
    stop_ns = 5.0 + len(errors_ps) * period_ns
    return f"""pfd timing and lock_ok with fb stepped through phase errors
.include header.spice
.include cells.spice
{decks.supply()}{held_bias(state)}{ref_d}{fb_source(errors_ps, 5.0)}{decks.logic_level("loop_en", 1)}{decks.instance(cells, "xpfd", "pfd", en="loop_en")}{core_wires(["ref_d", "fb", "up", "upb", "dn", "dnb"])}{loads}{decks.mim("lock_input", "lock_ok", LOCK_LOAD_UM)}""" + decks.control(
        f".option trtol=1\ntran 100p {stop_ns:.1f}n 0 100p", "v(ref_d) v(fb) v(up) v(dn) v(lock_ok)", "pfd.txt")


@dataclasses.dataclass
class Cycle:
    error_s: float             # fb less ref_d
    up_s: float                # width of the UP pulse that starts in this cycle, 0 when none
    down_s: float
    lock_ok: bool              # as the controller samples it at the next reference edge


def cycles(data, vdd, period):
    """One Cycle for each ref_d edge that has a next one."""
    time = data["time"]
    ref_d = measure.crossings(time, data["v(ref_d)"], vdd / 2)
    fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    if ref_d.size < 2 or fb.size == 0:
        raise MeasurementFailed("no ref_d or fb edges")
    pulses = {}
    for name in ("up", "dn"):
        rises = measure.crossings(time, data[f"v({name})"], vdd / 2)
        falls = measure.crossings(time, data[f"v({name})"], vdd / 2, rising=False)
        pulses[name] = [(rise, falls[falls > rise][0] - rise) for rise in rises if np.any(falls > rise)]
    table = []
    for edge, following in zip(ref_d[:-1], ref_d[1:]):
        nearest = fb[np.argmin(np.abs(fb - edge))]
        if abs(nearest - edge) > period / 2:
            raise MeasurementFailed(f"no fb edge within half a period of ref_d at {edge * 1e9:.2f} ns")
        widths = [next((width for rise, width in pulses[name] if abs(rise - edge) < period / 2), 0.0)
                  for name in ("up", "dn")]
        level = float(np.interp(following - 0.3e-9, time, data["v(lock_ok)"]))
        table.append(Cycle(float(nearest - edge), float(widths[0]), float(widths[1]), bool(level > vdd / 2)))
    return table


def window_edges(table):
    """Last error on each side of zero, going outward, at which lock_ok still reads high, and the first at which it
    reads low: ((early_high, early_low), (late_high, late_low))."""
    ordered = sorted(table, key=lambda cycle: cycle.error_s)
    centre = min(range(len(ordered)), key=lambda index: abs(ordered[index].error_s))
    if not ordered[centre].lock_ok:
        raise MeasurementFailed("lock_ok is low at zero phase error")
    sides = []
    for step in (-1, 1):
        index, high = centre, ordered[centre].error_s
        while 0 <= index + step < len(ordered) and ordered[index + step].lock_ok:
            index += step
            high = ordered[index].error_s
        if not 0 <= index + step < len(ordered):
            raise MeasurementFailed("lock_ok stays high to the end of the swept errors")
        sides.append((high, ordered[index + step].error_s))
    return sides[0], sides[1]


def reset_delay(table):
    """Width of the overlapping UP and DN pulses at the cycle nearest zero error."""
    nearest = min(table, key=lambda cycle: abs(cycle.error_s))
    if abs(nearest.error_s) > 50e-12 or min(nearest.up_s, nearest.down_s) <= 0:
        raise MeasurementFailed("no cycle with both pulses near zero phase error")
    return float(min(nearest.up_s, nearest.down_s))


def pfd_timing(folder, cells, state, vdd):
    """lock_ok window edges, found in stages of finer steps, and the reset delay."""
    table, early, late = [], (0.0, -WINDOW_STAGES[0][1] * 1e-12), (0.0, WINDOW_STAGES[0][1] * 1e-12)
    for stage, (step, span) in enumerate(WINDOW_STAGES):
        if stage == 0:
            errors = [0, 0] + list(range(-span, 0, step)) + list(range(step, span + 1, step))
        else:
            errors = [0]
            for high, low in (early, late):
                base, direction = round(high * 1e12), 1 if low > high else -1
                errors += [base + direction * offset for offset in range(step, round(abs(low - high) * 1e12), step)]
        data = run_deck(folder, "pfd.sp", pfd_deck(cells, state, errors))
        table += cycles(data, vdd, 1 / FREF)[1:]
        early, late = window_edges(table)
    return early, late, reset_delay(table), table


def ref_d_deck(cells, state, vctrl_v, cycles=3):
    """The clock generator with its loads in the core (the detector's input, the filter's switches), for the delay
    from ref to ref_d on which fb is placed."""
    nets = ["ref_d", "phi1", "phi1b", "phi2", "phi2b", "vctrl"]
    return f"""delay from ref to ref_d in the core
.include header.spice
.include cells.spice
{decks.supply()}{held_bias(state)}{decks.reference_clock(FREF)}{decks.logic_level("loop_en", 0)}{decks.logic_level("hold", 0)}{decks.logic_level("fb", 0)}{decks.instance(cells, "xnoc", "nonoverlap")}{decks.instance(cells, "xpfd", "pfd", en="loop_en")}vctrl vctrl 0 {vctrl_v:.4f}
{decks.instance(cells, "xfilter", "sc_filter")}{core_wires(nets)}.ic v(vint)={vctrl_v:.4f}
""" + decks.control(f".option trtol=1\ntran 50p {5.0 + cycles * 1e9 / FREF:.1f}n 0 50p", "v(ref) v(ref_d)", "ref_d.txt")


def ref_d_delay(folder, cells, state, vdd, vctrl_v):
    """Mean delay from ref to ref_d over the run's edges after the first."""
    data = run_deck(folder, "ref_d.sp", ref_d_deck(cells, state, vctrl_v))
    ref = measure.crossings(data["time"], data["v(ref)"], vdd / 2)
    ref_d = measure.crossings(data["time"], data["v(ref_d)"], vdd / 2)
    delays = [edge - ref[ref < edge][-1] for edge in ref_d[1:] if np.any(ref < edge)]
    if not delays or not 0 < np.mean(delays) < 1e-9:
        raise MeasurementFailed("no ref_d edge within a nanosecond of ref")
    return float(np.mean(delays))


def chain_deck(cells, state, errors_ps, pump_code, vctrl_v, ref_d_ns=REF_D_GUESS_NS, data_name="chain.txt"):
    """nonoverlap, pfd, charge_pump and sc_filter as in the core, the pump's output through a meter, and fb stepped
    through the given errors."""
    logic = decks.logic_level("loop_en", 1) + decks.logic_level("hold", 0)
    logic += "".join(decks.logic_level(f"pump_en{bit}", pump_code >> bit & 1) for bit in range(3))
    nets = ["ref_d", "fb", "up", "upb", "dn", "dnb", "phi1", "phi1b", "phi2", "phi2b", "vctrl"]
    saved = "v(ref) v(ref_d) v(fb) v(phi2) v(vctrl) v(vint) i(vmeter)"
    stop_ns = 5.0 + len(errors_ps) * 1e9 / FREF
    return f"""pump events on the switched-capacitor filter, with fb stepped through phase errors
.include header.spice
.include cells.spice
{decks.supply()}{held_bias(state)}{decks.reference_clock(FREF)}{fb_source(errors_ps, 5.0 + decks.EDGE_NS / 2 + ref_d_ns)}{logic}{decks.instance(cells, "xnoc", "nonoverlap")}{decks.instance(cells, "xpfd", "pfd", en="loop_en")}{decks.instance(cells, "xcp", "charge_pump", vctrl="vctrl_cp")}vmeter vctrl_cp vctrl 0
{decks.instance(cells, "xfilter", "sc_filter")}{core_wires(nets)}{decks.mim("ring_input", "vctrl", RING_INPUT_UM)}{decks.mim("lock_input", "lock_ok", LOCK_LOAD_UM)}.ic v(vctrl)={vctrl_v:.4f} v(vint)={vctrl_v:.4f}
""" + decks.control(f".option trtol=1\ntran 100p {stop_ns:.1f}n 0 100p", saved, data_name)


@dataclasses.dataclass
class ChainFigures:
    ref_d_s: float
    prop_v_per_c: float        # held vctrl step
    int_v_per_c: float         # lasting vint step
    hold_s: float
    offset_charge_c: float
    pump_charge_c: float       # the pump's own share of the offset, through the meter
    slope_a: float             # charge a cycle against phase error, from the 500 ps packets
    small_slope_a: float       # the same from the 100 ps packets
    residual: float            # share of the held step above the lasting one left on vctrl through phi2
    phi2_s: float
    difference_v_per_c: float  # held step of vctrl less vint
    event_error_s: list        # phase error of every packet cycle
    event_charge_c: list       # its charge through the meter, less the pump's own offset
    level_v: float = 0.0       # vctrl less vint from the end of phi2 to the next ref_d, near lock
    echo: float = 0.0          # share of a cycle's charge that comes back with the opposite sign at the next event
    lock_error_s: float = 0.0  # where the net charge a cycle is zero, from the offset and the slope near zero
    lock_slope_a: float = 0.0  # charge a cycle against phase error about that lock point


def chain_figures(data, vdd, errors_ps, packets=PACKET_CYCLES, small=SMALL_CYCLES, quiet=QUIET_CYCLES,
                  echo_cycle=ECHO_CYCLE):
    time = data["time"]
    ref = measure.crossings(time, data["v(ref)"], vdd / 2)
    ref_d = measure.crossings(time, data["v(ref_d)"], vdd / 2)
    if ref_d.size < len(errors_ps) or ref.size < len(errors_ps):
        raise MeasurementFailed(f"{ref_d.size} ref_d edges for {len(errors_ps)} cycles")
    ref, ref_d = ref[:len(errors_ps)], ref_d[:len(errors_ps)]
    vctrl = data["v(vctrl)"]
    difference = vctrl - data["v(vint)"]
    period = 1 / FREF

    def at(values, moment):
        if not time[0] <= moment <= time[-1]:
            raise MeasurementFailed(f"the run ends before {moment * 1e9:.2f} ns")
        return float(np.interp(moment, time, values))

    def signed(pair):
        plus, minus = pair
        if not (error[plus] > 0 > error[minus]) or packet[plus] <= 0 <= packet[minus]:
            raise MeasurementFailed("the packets do not have the signs of their phase errors")
        return plus, minus

    def pair_slope(pair, values):
        plus, minus = signed(pair)
        return (values[plus] - values[minus]) / (packet[plus] - packet[minus])

    def charge_slope(pair):
        plus, minus = signed(pair)
        return (packet[plus] - packet[minus]) / (error[plus] - error[minus])

    # Each packet's window holds the whole of its own phi2, whose plate exchange moves charge through the meter
    # and back, up to a 60% reference duty at the slow corner, and none of the neighbouring packets.
    error, packet = cycle_packets(data, vdd, len(errors_ps))
    before = [edge - 1e-9 for edge in ref_d]
    after = before[1:] + [ref_d[-1] + 0.9 * period]
    vint_step = np.array([at(data["v(vint)"], end) - at(data["v(vint)"], start) for start, end in zip(before, after)])
    held = np.array([at(vctrl, edge + 2e-9) - at(vctrl, edge - 1e-9) for edge in ref_d])
    held_difference = np.array([at(difference, edge + 2e-9) - at(difference, edge - 1e-9) for edge in ref_d])

    # PHI2
    rises = measure.crossings(time, data["v(phi2)"], vdd / 2)
    falls = measure.crossings(time, data["v(phi2)"], vdd / 2, rising=False)
    widths, middles, phi2_ends = [], [], []
    for edge in ref_d:
        rise = rises[(rises > edge) & (rises < edge + period)]
        if rise.size == 0 or not np.any(falls > rise[0]):
            raise MeasurementFailed(f"no phi2 pulse after ref_d at {edge * 1e9:.2f} ns")
        phi2_ends.append(falls[falls > rise[0]][0])
        widths.append(phi2_ends[-1] - rise[0])
        middles.append(rise[0] + widths[-1] / 2)
    during = np.array([at(vctrl, middle) - at(vctrl, edge - 1e-9) for middle, edge in zip(middles, ref_d)])

    # STEPS AND SLOPES
    prop = pair_slope(packets, held)
    integral = pair_slope(packets, vint_step)
    residual = (pair_slope(packets, during) - integral) / (prop - integral)
    slope = charge_slope(packets)
    signed(small)

    # Near lock the charge is a straight line in the error through the quiet and small cycles, whose errors
    # sit about the offset of the guessed ref_d rather than about zero.
    near = list(quiet) + list(small)
    small_slope, pump_offset = np.polyfit(error[near], packet[near], 1)
    holds = []
    for index in packets:
        base = at(difference, ref_d[index] - 1e-9)
        inside = (time > ref_d[index] + 1e-9) & (time < ref_d[index] + 0.9 * period)
        ends = measure.crossings(time[inside], np.abs(difference[inside] - base), abs(held_difference[index]) / 2,
                                 rising=False)
        if ends.size == 0:
            raise MeasurementFailed("the proportional step does not end within its cycle")
        holds.append(ends[0] - ref_d[index])
    total = [vint_step[index] / integral - error[index] * small_slope for index in quiet]

    # LEVEL BETWEEN EVENTS
    # vctrl does not return to vint when phi2 ends. The level is the mean of the difference from the end of phi2
    # to just before the next ref_d, on the cycles near lock, whose next fb comes at most 100 ps early.
    levels = []
    for index in list(quiet) + list(small):
        if index + 1 >= len(errors_ps) or errors_ps[index + 1] < -100:
            raise MeasurementFailed(f"cycle {index} has no quiet window before the next pump event")
        inside = (time >= phi2_ends[index]) & (time <= ref_d[index + 1] - LEVEL_MARGIN_S)
        if np.count_nonzero(inside) < 4:
            raise MeasurementFailed(f"too few points between phi2 and ref_d in cycle {index}")
        levels.append(np.trapezoid(difference[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    # ECHO
    # Part of a packet comes back at the next pump event, as a quiet cycle after a large packet shows. The
    # events' own charges are taken without the echo of the cycle before them, which the models add back.
    quiet_charge = float(np.mean(packet[list(quiet)]))
    echo = 0.0
    if echo_cycle is not None and echo_cycle < len(errors_ps):
        if errors_ps[echo_cycle] or not errors_ps[echo_cycle - 1]:
            raise MeasurementFailed("the echo needs a quiet cycle after a packet")
        echo = -(packet[echo_cycle] - quiet_charge) / (packet[echo_cycle - 1] - quiet_charge)
    own = packet - pump_offset + echo * (np.concatenate([[quiet_charge], packet[:-1]]) - quiet_charge)

    # ref_d delay over the cycles before the echo
    delays = (ref_d - ref)[:echo_cycle] if echo_cycle is not None else ref_d - ref
    events = [index for index in range(len(errors_ps)) if errors_ps[index] and index not in quiet and index > 0]
    return ChainFigures(float(np.mean(delays)), float(prop), float(integral), float(np.mean(holds)),
                        float(np.mean(total)), float(pump_offset), float(slope), float(small_slope),
                        float(residual), float(np.mean(widths)), float(pair_slope(packets, held_difference)),
                        [float(error[index]) for index in events],
                        [float(own[index]) for index in events], float(np.mean(levels)), float(echo))


LOCK_ABOVE, LOCK_BELOW = 3, 5   # cycles of lock_errors_ps that step above and below the lock point


def lock_errors_ps(lock_error_s):
    """A start at zero, then the lock point with a quiet cycle before and after each step of LOCK_STEP_PS."""
    centre = round(lock_error_s * 1e12)
    return (0, centre, centre, centre + LOCK_STEP_PS, centre, centre - LOCK_STEP_PS, centre)


def cycle_packets(data, vdd, count):
    """Phase error and charge through the meter of each of the first count cycles, as chain_figures reads them."""
    time = data["time"]
    ref_d = measure.crossings(time, data["v(ref_d)"], vdd / 2)
    fb = measure.crossings(time, data["v(fb)"], vdd / 2)
    if ref_d.size < count or fb.size == 0:
        raise MeasurementFailed(f"{ref_d.size} ref_d edges for {count} cycles")
    ref_d = ref_d[:count]
    error = np.array([fb[np.argmin(np.abs(fb - edge))] - edge for edge in ref_d])
    try:
        packet = measure.period_charges(time, data["i(vmeter)"], ref_d, 1 / FREF)
    except measure.MeasurementError as error_text:
        raise MeasurementFailed(f"the run ends inside the last cycle's packet ({error_text})") from error_text
    return error, packet


def lock_slope(data, vdd, errors_ps):
    """Charge a cycle against phase error about the lock point, from the steps either side of it."""
    error, packet = cycle_packets(data, vdd, len(errors_ps))
    above, below = LOCK_ABOVE, LOCK_BELOW
    if not error[above] > error[below]:
        raise MeasurementFailed("the steps about the lock point do not have their order")
    return float((packet[above] - packet[below]) / (error[above] - error[below]))


def pump_events(folder, cells, state, vdd, pump_code, vctrl_v, ref_d_s=None):
    # The errors sit about zero only where fb is placed on the clock generator's own delay, measured here unless
    # the caller has it.
    if ref_d_s is None:
        ref_d_s = ref_d_delay(folder, cells, state, vdd, vctrl_v)
    delay_ns = ref_d_s * 1e9
    data = run_deck(folder, "chain.sp", chain_deck(cells, state, CHAIN_ERRORS_PS, pump_code, vctrl_v, delay_ns))
    figures = chain_figures(data, vdd, CHAIN_ERRORS_PS)

    # LOCK POINT
    # The loop settles where the net charge a cycle is zero, which the offset and the slope near zero place; the
    # pump's slope is read again there, since its charge need not be a straight line in the error.
    lock = float(np.clip(-figures.offset_charge_c / figures.small_slope_a, -LOCK_LIMIT_S, LOCK_LIMIT_S))
    errors = lock_errors_ps(lock)
    data = run_deck(folder, "chain_lock.sp", chain_deck(cells, state, errors, pump_code, vctrl_v, delay_ns,
                                                        "chain_lock.txt"))
    return dataclasses.replace(figures, lock_error_s=lock, lock_slope_a=lock_slope(data, vdd, errors))


def charge_ratios(events, pump_v, up, down, pump_code, vctrl_v):
    """The code's mean DC current at vctrl_v, and each pump event's charge over that current times its error."""
    direct = 0.5 * sum(float(np.interp(vctrl_v, pump_v, table[bit])) for table in (up, down) for bit in range(3)
                       if pump_code >> bit & 1)
    return direct, [charge / (direct * error) for error, charge in zip(events.event_error_s, events.event_charge_c)]


# ALL BLOCKS AT ONE CORNER
GRID_STEP = 0.05
PUMP_GRID_STEP = 0.1       # the pump's currents are smooth in vctrl, and most DC points need gmin stepping
NOMINAL_PUMP_CODE = 5
TARGET_HZ = N_DIV * FREF


def grid(low, high, step=GRID_STEP):
    """vctrl points every step from low up to high, on multiples of the step."""
    first = math.ceil(low / step - 1e-6)
    return [round(index * step, 3) for index in range(first, int(math.floor(high / step + 1e-6)) + 1)]


def operating_vctrl(curve_v, curve_hz, target_hz):
    """vctrl at which a band reaches the target, or None when it does not."""
    curve_hz = np.asarray(curve_hz)
    if not curve_hz.min() <= target_hz <= curve_hz.max():
        return None
    rising = np.maximum.accumulate(curve_hz)
    return float(np.interp(target_hz, rising, curve_v))


class Timer:
    """CPU of this process and its children, by part."""

    def __init__(self):
        self.start = self.last = self.now()
        self.parts = {}

    @staticmethod
    def now():
        usage = os.times()
        return usage.user + usage.system + usage.children_user + usage.children_system

    def mark(self, name):
        now = self.now()
        self.parts[name] = round(now - self.last, 1)
        self.last = now

    def total(self):
        return self.now() - self.start


def band_locks(folder, cells, state, vdd, blocks, pairs, pump_v, up, down):
    """The lock point and the pump's charge per unit of phase error there over the code's DC current, for each
    (band, code) of pairs, at the vctrl where the band meets the target at FREF on the blocks' curves. The lock point
    moves with vctrl and the code (doc/failures/loop-lock-point-gain.md), so each band is measured at its own."""
    from model import linear

    def one(band, code):
        vctrl = linear.lock_vctrl(blocks, band, FREF)
        sub = spicerun.sub_folder(folder, f"lock_band{band}_code{code}")
        events = pump_events(sub, cells, state, vdd, code, vctrl, blocks.timing.ref_d_s)
        direct, _ = charge_ratios(events, pump_v, up, down, code, vctrl)
        return {"band": band, "code": code, "vctrl_v": round(vctrl, 4), "lock_error_s": events.lock_error_s,
                "lock_slope_ratio": events.lock_slope_a / direct}

    pairs = sorted(pairs)
    with concurrent.futures.ThreadPoolExecutor(max(1, min(len(pairs), os.cpu_count() or 1))) as pool:
        return list(pool.map(lambda pair: one(*pair), pairs))


def measure_blocks(folder, corner, vdd, temp, band_codes=None):
    """Every block figure of one corner into a Blocks, in a folder prepared by spicerun.prepare. band_codes, where
    given, takes the corner's Blocks and returns {band: pump code} whose own lock points are measured too."""
    folder = pathlib.Path(folder)
    cells = (folder / "cells.spice").read_text()
    timer = Timer()

    bias = bias_settling(folder, cells)
    timer.mark("settling")
    pump_v = grid(PUMP_GRID_STEP, vdd, PUMP_GRID_STEP)
    up, down, capacitance = pump_currents(folder, cells, bias.state, pump_v)
    window = control_window(pump_v, np.sum(up, axis=0), np.sum(down, axis=0), bias.vmid_v)
    timer.mark("pump")

    max_ring_hz, divider_ok, counts, level = fastest_ring(folder, vdd)
    ring_v = grid(min(0.3, window[0] - GRID_STEP), vdd)
    ring_v += [vdd] if vdd - ring_v[-1] > 1e-6 else []
    rings = ring_curves(folder, list(range(16)), ring_v, vdd, max_ring_hz, level)
    if abs(rings.freq_hz[15][-1] / max_ring_hz - 1) > PROBE_AGREEMENT:
        raise MeasurementFailed(f"band 15 at vdd reads {rings.freq_hz[15][-1] / 1e6:.1f} MHz in the tuning run and "
                                f"{max_ring_hz / 1e6:.1f} MHz on its own")
    timer.mark("ring")

    early, late, reset, _ = pfd_timing(folder, cells, bias.state, vdd)
    timer.mark("pfd")
    operating = [operating_vctrl(ring_v, rings.freq_hz[code], TARGET_HZ) for code in range(16)]
    candidates = [(abs(v - bias.vmid_v), v) for v in operating if v is not None]
    vctrl = min(candidates)[1] if candidates else bias.vmid_v
    events = pump_events(folder, cells, bias.state, vdd, NOMINAL_PUMP_CODE, vctrl)
    direct, ratios = charge_ratios(events, pump_v, up, down, NOMINAL_PUMP_CODE, vctrl)
    timer.mark("events")

    blocks = model_blocks.Blocks(
        corner=corner, vdd=vdd, temp=temp, n_div=N_DIV, window_v=list(window),
        bands=[model_blocks.Band(code, list(ring_v), rings.freq_hz[code]) for code in range(16)],
        pump=model_blocks.Pump(FREF, pump_v, up, down, bias.unit_ratio_75, events.event_error_s, ratios, events.echo,
                               events.lock_error_s, events.lock_slope_a / direct),
        settling=bias.settling,
        filter=model_blocks.Filter(events.prop_v_per_c, events.int_v_per_c, events.hold_s, capacitance["cint"],
                                   capacitance["cp"], 1 / events.difference_v_per_c - capacitance["cp"], bias.vmid_v,
                                   events.residual, events.phi2_s, level_v=events.level_v),
        timing=model_blocks.Timing(events.ref_d_s, reset, [early[0], late[0]], events.offset_charge_c),
        divider=model_blocks.Divider(max_ring_hz, divider_ok),
        source=f"block benches at {corner} (scripts/blockmeas.py)")
    if band_codes is not None:
        blocks.pump.band_locks = band_locks(folder, cells, bias.state, vdd, blocks, band_codes(blocks).items(),
                                            pump_v, up, down)
        timer.mark("band_locks")
    details = {"divider_counts": counts, "ring_fit_residual": rings.residual, "vtoi_vref_v": rings.vref_v,
               "band15_at_vdd_hz": rings.freq_hz[15][-1],
               "offset_vctrl_v": vctrl, "pump_charge_c": events.pump_charge_c, "event_slope_a": events.slope_a,
               "event_small_slope_a": events.small_slope_a, "pump_dc_a": direct,
               "lock_error_s": events.lock_error_s, "lock_slope_a": events.lock_slope_a,
               "difference_v_per_c": events.difference_v_per_c,
               "window_low_edge_s": early[1], "window_high_edge_s": late[1], "cpu_s": timer.parts}
    return blocks, details


# RANGE ROWS
def window_span(curve_v, curve_hz, window):
    """Lowest and highest frequency of a band over the control window, the window's ends interpolated."""
    curve_v, curve_hz = np.asarray(curve_v, float), np.asarray(curve_hz, float)
    low, high = window
    if not curve_v[0] <= low < high <= curve_v[-1]:
        raise MeasurementFailed(f"the tuning curve ({curve_v[0]:.2f} to {curve_v[-1]:.2f} V) does not cover the window")
    inside = (curve_v > low) & (curve_v < high)
    ends = np.interp([low, high], curve_v, curve_hz)
    values = np.concatenate([ends, curve_hz[inside]])
    return float(values.min()), float(values.max())


def ring_range(curves, window):
    """(lowest band at the window's low end, highest band at its high end, least adjacent overlap in %).
    The overlap of bands b and b + 1 is the top of b less the bottom of b + 1, over the bottom of b + 1, each band
    taken over the control window. curves maps band codes 0 to 15 to (vctrl points, frequencies)."""
    if sorted(curves) != list(range(16)):
        raise MeasurementFailed("the range needs bands 0 to 15")
    spans = [window_span(*curves[code], window) for code in range(16)]
    low = float(np.interp(window[0], *curves[0]))
    high = float(np.interp(window[1], *curves[15]))
    overlaps = [100 * (spans[code][1] - spans[code + 1][0]) / spans[code + 1][0] for code in range(15)]
    return low, high, min(overlaps)
