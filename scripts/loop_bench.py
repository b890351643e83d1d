"""Closed-loop bench: block figures at the operating point, the settling run and the lock check."""
import argparse
import concurrent.futures
import dataclasses
import math
import os
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import blockmeas  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import blocks as model_blocks  # noqa: E402
from model import event  # noqa: E402
from model import trim  # noqa: E402

ROOT = spicerun.ROOT
BEHAVIOURAL = ROOT / "bench" / "behavioural"
FREF = 100e6
PERIOD_NS = 1e9 / FREF
N = 8
TARGET = N * FREF
PROBE_BANDS = (4, 12)      # bracket the band that gives 800 MHz at vmid at every corner
STEP_PS = 25               # 50 steps a ring period at 800 MHz
LOCK_TOLERANCE = 0.02 / FREF
CLOCK_TO_Q_NS = 0.35       # reference edge to a controller output
ACQUIRE_CYCLE = 1          # reference cycle in which ACQUIRE starts
# Phase steps of the settling run: from each cycle on, every reference edge comes this much later. The first is
# the specification's step; the small ones follow once the slow tail has died away.
STEPS = ((16, 1.0), (50, 0.1), (65, -0.1))
STEP_NAMES = ("late", "early", "small_early", "small_late")   # fb against the reference after each step
RUN_CYCLES = 80
FINAL_CYCLES = 5           # the last cycles, for the static offset; the loop's slow tail still drifts before them
FIRST_ERROR_NS = 1.0
SETTLE_FRACTION = 0.35      # above the largest overshoot seen in either loop (28%); see response()
PROBE_STEP_PS = 50         # the probe only picks the band
PUMP_SPAN_V = 0.05         # pump points either side of the operating vctrl
RESET_S = 0.15e-9          # PFD reset delay; UP and DN overlap for it at every comparison, so it barely moves the response
SETTLING_STEP_PS = 1000    # the settling run has no ring, and its edges come at the reference rate
CHECK_CYCLES = {"late": 11, "early": 5}   # comparisons of each lock check; the late one goes on into lock
CHECK_ERROR_NS = 0.15      # fb off the settled offset at the first comparison, late in one check and early in the other
SPUR_CYCLES = 8            # the late check's last comparisons, locked, whose clk0 spectrum gives the spur
FREQUENCY_PERIODS = 4      # fb periods at the end of the ring's start run that give its frequency at vint
CHECK_RELEASE_NS = 3.0
CHECK_LEAD = 1             # fb edges before the first compared one
EARLIEST_REFERENCE_NS = 2.0
REFERENCE_EDGE_S = 0.05e-9  # reference source's edge to mid-swing at ref
CORRECTION_CYCLES = 3
WIDTH_FLOOR_S = 5e-12      # net UP or DN time below this, with vint still, is no correction
VINT_FLOOR_V = 0.1e-3
START_OFFSET_FLOOR_S = 50e-12  # the lock check's first error from the settled offset, for a sign to be read

def edge_ns(cycle, steps=(), start_ns=5.0):
    """Rising edge of a reference cycle, later by every step whose cycle it has reached."""
    late = sum(step_ns for step_cycle, step_ns in steps if cycle >= step_cycle)
    return start_ns + cycle * PERIOD_NS + late


def reference(cycles, steps=(), start_ns=5.0):
    """The reference through its source resistance, with 100 ps edges and phase steps."""
    points = [(0.0, 0)]
    for cycle in range(cycles):
        rise = edge_ns(cycle, steps, start_ns)
        points += [(rise, 0), (rise + 0.1, "{vdd}"), (rise + PERIOD_NS / 2, "{vdd}"), (rise + PERIOD_NS / 2 + 0.1, 0)]
    text = " ".join(f"{time_ns:.4f}n {level}" for time_ns, level in points)
    return f"vref_src ref_src 0 pwl({text})\nrref ref_src ref 200\n"


# Cells of sparrow_core that the behavioural ring and divider stand for in the settling run, with the duty
# monitor, which hangs on the phases alone
RING_PATH = ("ring", "buffer", "divider", "tspc_div2", "duty_mon")
SETTLING_SIGNALS = ["v(loop_en)", "v(xcore.ref_d)", "v(fb)", "v(xcore.vctrl)", "v(xcore.vint)"]
CHECK_SIGNALS = SETTLING_SIGNALS + ["v(clk0)", "v(xcore.up)", "v(xcore.dn)", "i(vsupply)"]


def ring_start(cells, level, top=""):
    """.ic values that start the ring near its running state: p0 and p180 apart, p90 and p270 at the phases' mean
    level, and each buffer's coupling capacitor at its running voltage. From the phases alone the buffers took 10
    to 40 ns to settle, and the ring's frequency moved by up to 4% meanwhile."""
    mean, coupling = level
    node = blockmeas.coupled_node(cells)
    phases = {0: mean - blockmeas.SWING_V, 90: mean, 180: mean + blockmeas.SWING_V, 270: mean}
    values = [f"v({top}p{phase})={value:.4f}" for phase, value in phases.items()]
    values += [f"v({top}xbuf{phase}.{node})={value - coupling:.4f}" for phase, value in phases.items()]
    return ".ic " + " ".join(values) + "\n"


def running_level(data, node, stop_s):
    """Mean phase level and mean buffer coupling voltage over the 3 ns before stop_s."""
    recent = (data["time"] > stop_s - 3e-9) & (data["time"] <= stop_s)
    phases = [np.mean(data[f"v(p{phase})"][recent]) for phase in blockmeas.PHASES]
    inputs = [np.mean(data[f"v(xbuf{phase}.{node})"][recent]) for phase in blockmeas.PHASES]
    return float(np.mean(phases)), float(np.mean(phases) - np.mean(inputs))


def ring_probe_deck(band, vctrl):
    """Bias, ring, buffers and divider with vctrl from a source: the oscillator's frequency at one point."""
    return f"""ring at one band and vctrl
.include header.spice
.include cells.spice
{decks.supply()}{reference(5)}{decks.band_inputs(band)}vctrl vctrl 0 {vctrl}
{decks.logic_level("bias_en", 1)}{decks.logic_level("div_rstb", 1)}{decks.RING_CELLS}{decks.CORE_RING_LOADS}{decks.OUTPUT_LOADS}.ic v(p0)=0 v(p180)={{vdd}}
* The operating point from this one forced pair failed every stepping method on the extracted ring at
* ss_hot and hung the run; 100 pS of gmin on each node brings it in.
.option method=trap gmin=1e-10
* 44 ns hold the 20th edge at 500 MHz, below the slowest that a probed band gives at vmid at any corner,
* after the bias has started the ring
.tran {PROBE_STEP_PS}p 44n 0 {PROBE_STEP_PS}p
.meas tran t_first when v(clk0)={{vdd/2}} rise=8
.meas tran t_last when v(clk0)={{vdd/2}} rise=20
.meas tran freq_hz param='12/(t_last-t_first)'
.end
"""


PLATEAU_NS = 20
SETTLE_NS = 6
# The ring's tuning path and buffers take some tens of ns from the initial point to their running state; plateaus
# read without this lead put the preset up to 27 mV (1% of frequency) away from where the loop settles.
LEAD_NS = 20
RELEASE_NS = 10.0


def ring_plateau_deck(cells, band, points, preset):
    """The operating band at a few vctrl plateaus after a lead, from the settled bias and a guess of the ring's
    running state, and the divider's first fb edge after its reset is released."""
    steps = [(0.0, points[0])]
    for index, vctrl in enumerate(points[1:], 1):
        steps += [(LEAD_NS + index * PLATEAU_NS, points[index - 1]), (LEAD_NS + index * PLATEAU_NS + 0.2, vctrl)]
    source = " ".join(f"{time_ns:.2f}n {vctrl:.4f}" for time_ns, vctrl in steps)
    stop = LEAD_NS + len(points) * PLATEAU_NS
    node = blockmeas.coupled_node(cells)
    levels = " ".join(f"v(p{phase}) v(xbuf{phase}.{node})" for phase in blockmeas.PHASES)
    return f"""ring at the operating band over a few vctrl plateaus
.include header.spice
.include cells.spice
{decks.supply()}{reference(stop // 10 + 2)}{decks.band_inputs(band)}vctrl vctrl 0 pwl({source})
{decks.logic_level("bias_en", 1)}{decks.logic_pwl("div_rstb", [(0, 0), (RELEASE_NS, 0), (RELEASE_NS + 0.1, "{vdd}")])}{decks.RING_CELLS}{decks.CORE_RING_LOADS}{decks.OUTPUT_LOADS}{ring_start(cells, blockmeas.START_LEVEL)}.ic {preset}
.option method=trap
.save v(clk0) v(fb) v(div_rstb) v(vctrl) {levels}
.tran {STEP_PS}p {stop}n 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata plateaus.txt v(clk0) v(fb) v(div_rstb) {levels}
.endc
.end
"""


def plateau_figures(data, points, vdd):
    """Ring frequency on each plateau, and the time from the divider's release to its first fb edge."""
    t = data["time"]
    edges = measure.crossings(t, data["v(clk0)"], vdd / 2)
    frequencies = []
    for index in range(len(points)):
        start = (LEAD_NS + index * PLATEAU_NS + SETTLE_NS) * 1e-9
        stop = (LEAD_NS + (index + 1) * PLATEAU_NS) * 1e-9
        inside = edges[(edges >= start) & (edges <= stop)]
        if inside.size < 8:
            raise spicerun.SimulationFailed(f"ring has {inside.size} edges on plateau {index}")
        frequencies.append((inside.size - 1) / (inside[-1] - inside[0]))
    release = measure.crossings(t, data["v(div_rstb)"], vdd / 2)
    fb = measure.crossings(t, data["v(fb)"], vdd / 2)
    if release.size != 1 or not np.any(fb > release[0]):
        raise spicerun.SimulationFailed("the divider gave no fb edge after its release")
    return frequencies, float(fb[fb > release[0]][0] - release[0])


def rise_time(time, signal, vdd):
    """Median 10 to 90% time of the signal's rising edges."""
    lows = measure.crossings(time, signal, 0.1 * vdd)
    highs = measure.crossings(time, signal, 0.9 * vdd)
    rises = [float(highs[highs > low][0] - low) for low in lows if np.any(highs > low)]
    if not rises:
        raise measure.MeasurementError("no rising edge from 10 to 90% of the supply")
    return float(np.median(rises))


TUNING_DECK = ROOT / "bench" / "ring_tuning_pole.sp"


def tuning_point(band, vctrl, ibias_v):
    """Parameters of the tuning-pole deck: the ring alone at its DC point, with ibias held at the settled bias's
    voltage."""
    return f".param band_code={band} vctrl_dc={vctrl:.4f} ibias_v={ibias_v:.5f}\n"


def settled_bias(folder, cells):
    """The bias cell run from bias_en until its pump reference has settled: its nets' final voltages."""
    stop_ns = 5.0 + blockmeas.SETTLE_CYCLES[round(FREF / 1e6)] * PERIOD_NS
    deck, nodes = blockmeas.settle_deck(cells, FREF, stop_ns, stop_ns - 1.0, "settle.txt")
    text = spicerun.run(folder, "settle.sp", deck)
    return {node: blockmeas.logged(text, f"state_{index}") for index, node in enumerate(nodes)}


def bias_preset(state, ports, top="xcore."):
    """.ic values that start the loop's bias where the settling run left it, named as in sparrow_core (or at the
    top level with top=""). ibias is left out, since the ring's own diode sets it in the loop."""
    names = [f"{top}{node}" if node in ports else f"{top}xbias.{node}" for node in state if node != "ibias"]
    return " ".join(f"v({name})={state[name.split('.')[-1]]:.5f}" for name in names)


def enable_input(cycle, start_ns=5.0):
    """loop_en as the controller raises it, on the reference's falling edge of the given cycle."""
    enable = edge_ns(cycle, start_ns=start_ns) + PERIOD_NS / 2 + CLOCK_TO_Q_NS
    return decks.logic_pwl("loop_en", [(0, 0), (enable, 0), (enable + 0.1, "{vdd}")]), enable


def vco_parameters(points, frequencies, vctrl, pole_hz, load_f, rise_s):
    """The behavioural ring's instance parameters: the plateaus' parabola about the operating vctrl, held at the
    plateaus' span, the tuning pole, the load on vctrl, and fb's rise, with the edge marks half a rise apart."""
    a, b, c = np.polyfit(points, frequencies, 2)
    f0 = a * vctrl ** 2 + b * vctrl + c
    values = {"f0": f0, "kvco": 2 * a * vctrl + b, "curve": a, "v0": vctrl, "vlow": min(points),
              "vhigh": max(points), "tau": 1 / (2 * math.pi * pole_hz), "cload": load_f,
              "sharp": 2 * math.atanh(0.8) / (rise_s * 2 * math.pi * f0 / N), "spacing": rise_s / 2 * f0}
    return " ".join(f"{name}={value:.9g}" for name, value in values.items())


def settling_start(reference_delay_s, first_error_ns=FIRST_ERROR_NS):
    """Start of the settling run's reference that puts ref_d first_error_ns before the behavioural divider's fb
    edge of the first compared cycle. That divider's rising edges are centred on 4 + 8k ring cycles at f0,
    which is the target at the preset vctrl."""
    edge = (N / 2 + N * (ACQUIRE_CYCLE + 1)) / TARGET * 1e9
    return edge - first_error_ns - reference_delay_s * 1e9 - (ACQUIRE_CYCLE + 1) * PERIOD_NS


def settling_core(cells, parameters, pump_meter=False):
    """sparrow_core with the ring, buffers and divider taken out: the behavioural ring and divider drive fb, a copy
    of the ring's diode takes the bias cell's ibias, and the wire loads stay on the nets that remain."""
    header, *body = decks.cell_lines(cells, "sparrow_core")
    kept, wires = [], []
    used = {"vctrl", "fb", "ibias", "vdd", "vss"}
    for line in body:
        words = line.split()
        if not words or words[0][0] not in "xX":
            continue
        nets = [word for word in words[1:] if "=" not in word]
        cell = nets.pop()
        if "cap_mim" in cell:
            wires.append((line, nets[0]))
        elif cell not in RING_PATH:
            kept.append(line)
            used.update(nets)
    kept += [line for line, net in wires if net in used]
    if pump_meter:
        kept = [metered_pump(line) for line in kept] + ["vpump_meter vctrl_cp vctrl 0"]
    kept += [blockmeas.ring_diode(cells, "ibias").strip(), f"xvco vctrl fb vdd vss vco_divider {parameters}"]
    ports = [port for port in header.split()[2:] if port in used]
    return f".subckt sparrow_core_settling {' '.join(ports)}\n" + "\n".join(kept) + "\n.ends sparrow_core_settling\n", ports


PUMP_METER = "i(v.xcore.vpump_meter)"


def metered_pump(line):
    """The core's pump instance with its output on vctrl_cp, which a meter joins to vctrl."""
    words = line.split()
    if words[-1] != "charge_pump":
        return line
    return " ".join("vctrl_cp" if word == "vctrl" else word for word in words)


def settling_deck(cells, code, vctrl, preset, parameters, start_ns, state_names, state_ns, cycles=RUN_CYCLES,
                  steps=STEPS, saved_extra=(), time_step_ps=SETTLING_STEP_PS, reltol=None, vint=None):
    """The loop with the behavioural ring and divider from a preset control voltage, with phase steps part way.
    The bias cell's nets and vint are read at state_ns for the lock check. Saving PUMP_METER puts a meter on the
    pump's output; reltol, where given, tightens the simulator's relative tolerance; vint, where given, presets the
    integrating capacitor apart from vctrl."""
    core, ports = settling_core(cells, parameters, pump_meter=PUMP_METER in saved_extra)
    stop = edge_ns(cycles, steps, start_ns)
    enable, _ = enable_input(ACQUIRE_CYCLE, start_ns)
    probes = [f"v(xcore.{name})" for name in state_names]
    measures = "\n".join(f"meas tran state_{index} find {probe} at={state_ns:.4f}n" for index, probe in enumerate(probes))
    saved = " ".join(SETTLING_SIGNALS + list(saved_extra))
    return f"""closed loop with the behavioural ring and divider, from a preset vctrl with phase steps
.include header.spice
.include cells.spice
.include {BEHAVIOURAL / "vco_divider.spice"}
{core}{decks.supply()}{reference(cycles + 1, steps, start_ns)}{decks.pump_inputs(code)}{enable}{decks.logic_level("hold", 0)}{decks.logic_level("bias_en", 1)}xcore {" ".join(ports)} sparrow_core_settling
{decks.mim("cload_lock", "lock_ok", 1.6)}.ic v(xcore.vctrl)={vctrl:.4f} v(xcore.vint)={f'{vctrl:.4f}' if vint is None else f'{vint:.5f}'}
.ic {preset}
.option method=trap klu{"" if reltol is None else f" reltol={reltol:g}"}
.save {saved} {" ".join(probes)}
.tran {time_step_ps}p {stop:.3f}n 0 {time_step_ps}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt {saved}
{measures}
.endc
.end
"""


def ring_start_deck(cells, band, vctrl, preset, level, edges):
    """Bias, ring, buffers and divider as the lock check starts them, with vctrl held, up to the given number of
    fb edges after the divider's release: the edges on which the check places its reference."""
    stop_ns = CHECK_RELEASE_NS + (edges + 1) * PERIOD_NS
    return f"""ring and divider from the start of the lock check
.include header.spice
.include cells.spice
{decks.supply()}{reference(round(stop_ns / PERIOD_NS) + 1)}{decks.band_inputs(band)}vctrl vctrl 0 {vctrl:.5f}
{decks.logic_level("bias_en", 1)}{release_input()}{decks.RING_CELLS}{decks.CORE_RING_LOADS}{decks.OUTPUT_LOADS}{blockmeas.counter("fb", "fb_count")}{ring_start(cells, level)}.ic {preset}
.option method=trap klu
.control
set wr_singlescale
set wr_vecnames
save v(clk0) v(fb) v(fb_count)
stop when v(fb_count) > {edges - 0.05}
tran {STEP_PS}p {stop_ns:.3f}n 0 {STEP_PS}p
wrdata ring_start.txt v(clk0) v(fb)
.endc
.end
"""


def release_input():
    return decks.logic_pwl("div_rstb", [(0, 0), (CHECK_RELEASE_NS, 0), (CHECK_RELEASE_NS + 0.1, "{vdd}")])


def check_timing(fb_edges_s, reference_delay_s, error_ns, cycles):
    """Reference start, cycles before the first compared edge, loop_en and stop of a lock check, so that fb edge
    CHECK_LEAD of the ring's start run comes error_ns after the first compared reference edge (early when
    negative). loop_en rises on the reference's falling edge before it, as the controller raises it."""
    fb = np.asarray(fb_edges_s) * 1e9
    if fb.size <= CHECK_LEAD:
        raise measure.MeasurementError(f"the ring's start run gave {fb.size} fb edges, {CHECK_LEAD + 1} needed")
    compared = fb[CHECK_LEAD] - error_ns - reference_delay_s * 1e9
    before = math.floor((compared - EARLIEST_REFERENCE_NS) / PERIOD_NS)
    enable = compared - PERIOD_NS / 2 + CLOCK_TO_Q_NS
    if before < 1 or enable < fb[CHECK_LEAD - 1] + 1.0:
        raise measure.MeasurementError("loop_en cannot rise between the fb edges before the first comparison")
    return compared - before * PERIOD_NS, before, enable, compared + cycles * PERIOD_NS + 1.0


def ring_frequency(fb_edges_s, periods=FREQUENCY_PERIODS):
    """The ring's frequency from the last fb periods of its start run."""
    fb = np.asarray(fb_edges_s, float)
    if fb.size < periods + 1:
        raise measure.MeasurementError(f"the ring's start run gave {fb.size} fb edges, {periods + 1} needed")
    return N * periods / float(fb[-1] - fb[-periods - 1])


def check_deck(cells, band, code, vint, preset, level, start_ns, cycles, enable_ns, stop_ns, data_name,
               title="whole transistor loop from near lock"):
    """The whole transistor loop from the settling run's state, the ring from its start and the loop enabled
    just before the first compared edge."""
    enable = decks.logic_pwl("loop_en", [(0, 0), (enable_ns, 0), (enable_ns + 0.1, "{vdd}")])
    saved = " ".join(CHECK_SIGNALS)
    return f"""{title}
.include header.spice
.include cells.spice
{decks.supply()}{reference(cycles, start_ns=start_ns)}{decks.band_inputs(band)}{decks.pump_inputs(code)}{release_input()}{enable}{decks.logic_level("hold", 0)}{decks.logic_level("bias_en", 1)}xcore ref band0 band1 band2 band3 pump_en0 pump_en1 pump_en2 loop_en div_rstb hold bias_en
+ clk0 clk90 clk180 clk270 fb div16 lock_ok duty_en high0 high90 vdd vss sparrow_core
{decks.logic_level("duty_en", 0)}{decks.OUTPUT_LOADS}{decks.CONTROLLER_LOADS}.ic v(xcore.vctrl)={vint:.5f} v(xcore.vint)={vint:.5f}
{ring_start(cells, level, top="xcore.")}.ic {preset}
.option method=trap klu
.save {saved}
.tran {STEP_PS}p {stop_ns:.3f}n 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata {data_name} {saved}
.endc
.end
"""


def probe_band(codes, frequencies, target):
    """The band whose frequency at vmid lies nearest the target, interpolated in code between two probed bands.
    The bands' spread differs by corner (code 15 over code 0 is 2.0 to 2.9), so no one scaling law serves."""
    (low, high), (f_low, f_high) = codes, frequencies
    if not f_high > f_low > 0:
        raise spicerun.SimulationFailed(f"band {high} runs at {f_high / 1e6:.0f} MHz, not above band {low}")
    return int(np.clip(round(low + (target - f_low) * (high - low) / (f_high - f_low)), 0, 15))


def operating_point(points, frequencies, target):
    """vctrl where the parabola through the three plateaus gives the target, on the rising branch nearest the
    middle plateau; the line through the outer two when the parabola does not reach it."""
    a, b, c = np.polyfit(points, frequencies, 2)
    roots = np.roots([a, b, c - target]) if abs(a) > 0 else np.array([(target - c) / b])
    rising = [float(root.real) for root in roots if abs(root.imag) < 1e-12 and 2 * a * root.real + b > 0]
    if rising:
        return min(rising, key=lambda root: abs(root - points[1]))
    slope = (frequencies[2] - frequencies[0]) / (points[2] - points[0])
    return float(points[1] + (target - frequencies[1]) / slope)


def measured(text, name):
    for line in text.splitlines():
        words = line.replace("=", " = ").split()
        if len(words) >= 3 and words[0].lower() == name and words[1] == "=":
            return float(words[2])
    raise spicerun.SimulationFailed(f"measure {name} missing from the log")


@dataclasses.dataclass
class OperatingRing:
    band: int
    state: dict              # the bias cell's settled nets
    ports: list              # the bias cell's ports
    points: list             # plateau vctrl, rising
    frequencies: list        # ring frequency on each plateau
    latency: float           # divider latency
    level: tuple             # running level of the phases and the buffers' coupling
    fb_rise: float
    vctrl: float             # where the band gives the target
    parabola: np.ndarray
    kvco: float
    pole: float              # tuning pole of the V-to-I
    load: float              # capacitance that the ring puts on vctrl


def operating_ring(folder, vdd, band=None, centre=None, state=None):
    """The band whose frequency at vmid lies nearest the target, interpolated between two probed bands, unless a
    band is given; the bias settled, unless its state is given; the band's plateaus about centre (vmid by
    default), its operating vctrl, Kvco and tuning pole."""
    cells = (pathlib.Path(folder) / "cells.spice").read_text()
    if band is None:
        probes = [(spicerun.run, folder, f"ring_probe_{code}.sp", ring_probe_deck(code, vdd / 2))
                  for code in PROBE_BANDS]
        *texts, state = together(*probes, (settled_bias, folder, cells))
        band = probe_band(PROBE_BANDS, [measured(text, "freq_hz") for text in texts], TARGET)
    elif state is None:
        state = settled_bias(folder, cells)
    ports = decks.cell_ports(cells, "bias")
    # The steps stay inside the plateaus, which the probed band centres on vmid.
    centre = vdd / 2 if centre is None else centre
    points = [centre, centre - 0.15, centre + 0.15]
    spicerun.run(folder, "ring_plateaus.sp", ring_plateau_deck(cells, band, points, bias_preset(state, ports, top="")))
    plateaus = measure.read_wrdata(pathlib.Path(folder) / "plateaus.txt")
    frequencies, latency = plateau_figures(plateaus, points, vdd)
    level = running_level(plateaus, blockmeas.coupled_node(cells), (LEAD_NS + PLATEAU_NS) * 1e-9)
    fb_rise = rise_time(plateaus["time"], plateaus["v(fb)"], vdd)
    order = np.argsort(points)
    points, frequencies = list(np.array(points)[order]), list(np.array(frequencies)[order])
    vctrl = operating_point(points, frequencies, TARGET)
    parabola = np.polyfit(points, frequencies, 2)
    kvco = float(np.polyval(np.polyder(parabola), vctrl))
    (pathlib.Path(folder) / "tuning_point.spice").write_text(tuning_point(band, vctrl, state["ibias"]))
    text = spicerun.run(folder, "ring_tuning.sp", TUNING_DECK.read_text())
    return OperatingRing(band, state, ports, points, frequencies, latency, level, fb_rise, vctrl, parabola, kvco,
                         measured(text, "pole_hz"), measured(text, "load_f"))


def cpu_now():
    usage = os.times()
    return usage.user + usage.system + usage.children_user + usage.children_system


# CONCURRENT DECKS
# Decks that do not wait on each other run as two single-threaded ngspice processes, each under its own file
# names in the run folder. Two, because the sign-off may run on a machine of two cores.
WORKERS = 2


def together(*calls):
    """Results of the given calls, each a function and its arguments, run side by side."""
    with concurrent.futures.ThreadPoolExecutor(WORKERS) as pool:
        futures = [pool.submit(function, *arguments) for function, *arguments in calls]
        return [future.result() for future in futures]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--behavioural", default="", help="cells to replace by their behavioural models, comma separated")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "runs" / "loop" / args.corner)
    behavioural = [name for name in args.behavioural.split(",") if name]
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if bool(header) != bool(netlist):
        raise SystemExit("SIGNOFF_HEADER and SIGNOFF_NETLIST come together")
    spicerun.prepare(folder, args.corner, header, netlist)
    if behavioural:
        cells = (folder / "cells.spice").read_text()
        models = "\n".join((BEHAVIOURAL / f"{name}.spice").read_text() for name in behavioural)
        (folder / "cells.spice").write_text(_without(cells, behavioural) + "\n" + models)
    settings = spicerun.corner_settings(args.corner)
    print(spicerun.describe(settings), flush=True)
    print(decks.sources_line((folder / "cells.spice").read_text(), spicerun.LEVELS), flush=True)
    vdd = float(settings["vdd"])
    started = cpu_now()

    # OPERATING POINT
    ring = operating_ring(folder, vdd)
    band, state, ports, points, frequencies = ring.band, ring.state, ring.ports, ring.points, ring.frequencies
    latency, level, fb_rise, vctrl0, kvco = ring.latency, ring.level, ring.fb_rise, ring.vctrl, ring.kvco
    parabola, pole, load = ring.parabola, ring.pole, ring.load
    cells = (folder / "cells.spice").read_text()

    # BIAS, PUMP AND FILTER
    # The pump code is the controller's reset trim for the band, as after a cold start.
    code = trim.read_svh()[band]
    preset = bias_preset(state, ports)
    pump_v = [round(vctrl0 + offset, 4) for offset in (-PUMP_SPAN_V, 0.0, PUMP_SPAN_V)]
    (up, down, capacitance), ref_d_s = together((blockmeas.pump_currents, folder, cells, state, pump_v),
                                                 (blockmeas.ref_d_delay, folder, cells, state, vdd, vctrl0))
    operating_cpu = cpu_now() - started

    # SETTLING RUN
    # The reference is placed on the clock generator's own delay so that the first comparison sees fb
    # FIRST_ERROR_NS late, and the pump-event run goes beside the settling run. The bias and vint are read a
    # nanosecond before the last reference edge, where the reference path is quiet, to start the lock check.
    mark = cpu_now()
    start_ns = settling_start(REFERENCE_EDGE_S + ref_d_s)
    parameters = vco_parameters(points, frequencies, vctrl0, pole, load, fb_rise)
    names = [f"xbias.{node}" if node not in ports else node for node in state if node != "ibias"] + ["vint"]
    state_ns = edge_ns(RUN_CYCLES, STEPS, start_ns) - 1.0
    deck = settling_deck(cells, code, vctrl0, preset, parameters, start_ns, names, state_ns)
    events, text = together((blockmeas.pump_events, folder, cells, state, vdd, code, vctrl0, ref_d_s),
                            (spicerun.run, folder, "loop.sp", deck, 3 * 3600))
    handoff = {name: blockmeas.logged(text, f"state_{index}") for index, name in enumerate(names)}
    data = measure.read_wrdata(folder / "loop.txt")
    figures, errors, marks = analyse(data, vdd, start_ns, folder)
    delay = reference_delay(data, vdd, start_ns)
    settling_cpu = cpu_now() - mark

    # COMPARISON WITH THE MODEL
    # The band's curve for the model is the parabola through the plateaus, so its slope at the operating point
    # is the local Kvco rather than a chord's. It is then scaled so that it gives the target at the mean vctrl
    # of the locked loop's last cycles.
    curve_v = np.linspace(points[0], points[-1], 41)
    curve_hz = np.polyval(parabola, curve_v)
    locked_v = locked_vctrl(data)
    scale = TARGET / float(np.interp(locked_v, curve_v, curve_hz))
    curve_hz = curve_hz * scale
    figures["vctrl_locked_v"] = locked_v
    figures["model_curve_scale_pct"] = 100 * (scale - 1)
    blocks = operating_blocks(args.corner, vdd, band, curve_v, curve_hz, pump_v, up, down, capacitance, events,
                              state["vmid"], code, vctrl0)
    steps = [(mark, step_ns) for mark, (_, step_ns) in zip(marks, STEPS)]
    model_errors = model_response(blocks, band, code, vctrl0, errors[0], errors.size, steps)
    bounds = [0, *marks, errors.size]
    parts = list(zip(bounds[:-1], bounds[1:]))
    finals = list(zip(part_finals(errors, bounds), part_finals(model_errors, bounds)))
    large = agreement(errors, model_errors, parts[:2], finals[:2])
    small = agreement(errors, model_errors, parts[2:], finals[2:])
    figures.update(large)
    figures.update({f"agree_small_{key.removeprefix('agree_')}": value for key, value in small.items()
                    if key.startswith("agree_")})
    figures["model_small_settled"] = small["model_settled"]
    np.savetxt(folder / "model_error.txt", model_errors, header="error_s, one a reference cycle")

    # LOCK CHECKS
    # vctrl and vint start at the settling run's last vint, where the filter brings vctrl between pump events,
    # and the bias where that run left it. The ring starts from the running level of the first plateau and the
    # divider from reset. The fb edges of a run of their own give the ring's frequency at that vint and place
    # the reference, so that fb comes CHECK_ERROR_NS late of the settled offset at the first comparison of one
    # check and as much early in the other.
    mark = cpu_now()
    vint = handoff.pop("vint")
    bias_state = {name.split(".")[-1]: value for name, value in handoff.items()}
    lock_error = figures["final_error_ps"] * 1e-12
    spicerun.run(folder, "ring_start.sp", ring_start_deck(cells, band, vint, bias_preset(bias_state, ports, top=""),
                                                          level, CHECK_LEAD + 1 + FREQUENCY_PERIODS))
    start = measure.read_wrdata(folder / "ring_start.txt")
    fb_edges = measure.crossings(start["time"], start["v(fb)"], vdd / 2)
    fb_edges = fb_edges[fb_edges > CHECK_RELEASE_NS * 1e-9]
    ring_vint = ring_frequency(fb_edges)
    runs = []
    for name, sign in (("late", 1), ("early", -1)):
        cycles = CHECK_CYCLES[name]
        reference_start, before, enable, stop = check_timing(fb_edges, delay, lock_error * 1e9 + sign * CHECK_ERROR_NS,
                                                             cycles)
        deck = check_deck(cells, band, code, vint, bias_preset(bias_state, ports), level, reference_start,
                          before + cycles + 2, enable, stop, f"lock_check_{name}.txt")
        runs.append((spicerun.run, folder, f"lock_check_{name}.sp", deck, 3 * 3600))
    together(*runs)
    checks = {name: measure.read_wrdata(folder / f"lock_check_{name}.txt") for name in ("late", "early")}
    check = {"ring_vint_mhz": ring_vint / 1e6, "ring_vint_error_pct": 100 * (ring_vint / TARGET - 1)}
    check.update(check_figures(checks, vdd, lock_error, kvco, pole, folder))
    check_cpu = cpu_now() - mark

    # FIGURES
    print("run: operating point (ring, bias, pump and filter benches, transistors)")
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"ring_mhz = {frequencies[1] / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_preset_v = {vctrl0:.4f}")
    print(f"divider_latency_ns = {latency * 1e9:.3f}")
    print(f"fb_rise_ps = {fb_rise * 1e12:.1f}")
    print(f"tuning_pole_mhz = {pole / 1e6:.1f}")
    print(f"vctrl_load_ff = {load * 1e15:.1f}")
    print(f"icp_up_ua = {blocks.pump_current(code, vctrl0, FREF, up=True) * 1e6:.2f}")
    print(f"icp_dn_ua = {blocks.pump_current(code, vctrl0, FREF, up=False) * 1e6:.2f}")
    print(f"operating_cpu_s = {operating_cpu:.0f}")
    print("run: settling (behavioural ring and divider, every other block transistors)")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"settling_cpu_s = {settling_cpu:.0f}")
    print("run: lock checks (whole loop on transistors from the settled state, fb late and early of the offset)")
    for name, value in check.items():
        print(f"{name} = {value:.4g}")
    print(f"check_cpu_s = {check_cpu:.0f}")
    print(f"cpu_s = {cpu_now():.0f}")
    return 0


def analyse(data, vdd, start_ns=5.0, folder=None):
    """Lock, slips and phase-step responses of the settling run."""
    require(data, ["time"] + SETTLING_SIGNALS)
    period = PERIOD_NS * 1e-9
    ref_edges, fb_edges, times, errors = paired_edges(data, vdd)
    marks = [int(np.searchsorted(times, edge_ns(cycle, STEPS, start_ns) * 1e-9)) for cycle, _ in STEPS]
    bounds = [0, *marks, errors.size]
    if any(stop - begin < 8 for begin, stop in zip(bounds[:-1], bounds[1:])):
        raise measure.MeasurementError("a phase step does not fall inside the record with 8 cycles either side")
    final = final_error(errors)
    finals = part_finals(errors, bounds)
    figures = {
        "initial_error_ns": errors[0] * 1e9,
        "step_error_ns": errors[marks[0]] * 1e9,
        "small_early_error_ps": errors[marks[1]] * 1e12,
        "small_late_error_ps": errors[marks[2]] * 1e12,
        "slips": measure.slips(errors, period),
        "final_error_ps": final * 1e12,
        "step_offset_ps": finals[0] * 1e12,
        "vctrl_final_v": float(data["v(xcore.vctrl)"][-1]),
    }
    for name, begin, stop, settled in zip(STEP_NAMES, bounds[:-1], bounds[1:], finals):
        peak, settle = response(errors[begin:stop], settled)
        figures[f"{name}_peak"] = peak
        figures[f"{name}_settle_ns"] = settle * 1e9
    figures["locked_cycles"] = measure.locked_cycles(ref_edges, fb_edges, period, LOCK_TOLERANCE)
    if folder:
        np.savetxt(pathlib.Path(folder) / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    return figures, errors, marks


def reference_delay(data, vdd, start_ns=5.0):
    """Median delay from the reference source's edge to ref_d in the settling run."""
    ref_d = measure.crossings(data["time"], data["v(xcore.ref_d)"], vdd / 2)
    sources = np.array([edge_ns(cycle, STEPS, start_ns) for cycle in range(RUN_CYCLES + 1)]) * 1e-9
    delays = [edge - sources[sources < edge][-1] for edge in ref_d if np.any(sources < edge)]
    if not delays or not 0 < np.median(delays) < 1e-9:
        raise measure.MeasurementError("no ref_d edge within a nanosecond of the reference")
    return float(np.median(delays))


def final_error(errors):
    """The static offset that a response settles to: the mean error of its record's last FINAL_CYCLES."""
    return float(np.mean(errors[-FINAL_CYCLES:]))


def part_finals(errors, bounds):
    """The settled error that each response is read against. The large steps share the offset of the cycles
    before the first small step. Each small step is read against its own end, because the loop comes to rest
    up to about 30 ps apart depending on the side it approaches from, and 35% of a 100 ps step is inside that."""
    large = final_error(errors[:bounds[2]])
    return [large, large] + [final_error(errors[begin:stop]) for begin, stop in zip(bounds[2:-1], bounds[3:])]


def locked_vctrl(data, end_s=None, cycles=FINAL_CYCLES):
    """Mean vctrl over the given number of reference periods up to end_s, by default the run's last ones."""
    t, v = data["time"], data["v(xcore.vctrl)"]
    end_s = t[-1] if end_s is None else end_s
    inside = (t >= end_s - cycles * PERIOD_NS * 1e-9) & (t <= end_s)
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def paired_edges(data, vdd):
    """ref_d and fb edges after loop_en rose, which must rise once, and their errors paired in order."""
    t = data["time"]
    enabled = measure.crossings(t, data["v(loop_en)"], vdd / 2)
    if enabled.size != 1:
        raise measure.MeasurementError(f"loop_en rose {enabled.size} times")
    ref_edges = measure.crossings(t, data["v(xcore.ref_d)"], vdd / 2)
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2)
    ref_edges, fb_edges = ref_edges[ref_edges > enabled[0]], fb_edges[fb_edges > enabled[0]]
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    return ref_edges, fb_edges, times, errors


def require(data, names):
    missing = [name for name in names if name not in data]
    if missing:
        raise measure.MeasurementError(f"the run's data lack {', '.join(missing)}")


def correction_figures(data, vdd, lock_error, cycles):
    """Count and correction of one lock check, and the edges that its locked window is read from."""
    require(data, ["time"] + CHECK_SIGNALS)
    t = data["time"]
    ref_edges, fb_edges, times, errors = paired_edges(data, vdd)
    clk_edges = measure.crossings(t, data["v(clk0)"], vdd / 2)
    if errors.size < cycles:
        raise measure.MeasurementError(f"the lock check made {errors.size} comparisons, {cycles} needed")
    up = pulse_widths(t, data["v(xcore.up)"], vdd, ref_edges[:CORRECTION_CYCLES])
    down = pulse_widths(t, data["v(xcore.dn)"], vdd, ref_edges[:CORRECTION_CYCLES])
    vint = np.interp([ref_edges[0] - 1e-9, ref_edges[CORRECTION_CYCLES] - 1e-9], t, data["v(xcore.vint)"])
    figures = {
        "ring_cycles_per_ref": ring_cycles_per_ref(fb_edges, clk_edges),
        "correction_sign": correction_sign(errors, up - down, vint[1] - vint[0], lock_error),
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[cycles - 1] * 1e12,
        "up_minus_dn_ps": float(np.sum(up - down)) * 1e12,
        "vint_rise_mv": (vint[1] - vint[0]) * 1e3,
    }
    return figures, ref_edges[:cycles], clk_edges, times[:cycles], errors[:cycles]


def locked_window(data, vdd, lock_error, ref_edges, clk_edges, errors, kvco, pole):
    """Spur and power over the last SPUR_CYCLES comparisons of a check, which must hold within the lock tolerance
    of the settled offset. The spur is clk0's tone at the reference; the tone of vctrl, fitted over the whole
    check and taken at the offset, is the second figure."""
    t, period = data["time"], PERIOD_NS * 1e-9
    if errors.size < SPUR_CYCLES + CORRECTION_CYCLES:
        raise measure.MeasurementError(f"{errors.size} comparisons leave no locked window of {SPUR_CYCLES}")
    deviation = np.abs(errors[-SPUR_CYCLES:] - lock_error)
    if np.max(deviation) > LOCK_TOLERANCE:
        raise measure.MeasurementError(f"the check is {np.max(deviation) * 1e12:.0f} ps off the settled offset in "
                                       f"its last {SPUR_CYCLES} cycles, outside the lock tolerance")
    window = (ref_edges[-SPUR_CYCLES], ref_edges[-SPUR_CYCLES] + SPUR_CYCLES * period)
    inside = clk_edges[(clk_edges >= window[0]) & (clk_edges < window[1])]
    # Periods for the control ripple start a nanosecond before each compared ref_d edge, ahead of its pump pulse.
    periods = np.append(ref_edges, ref_edges[-1] + period) - 1e-9
    return {
        "spur_dbc": measure.spur_dbc(inside, FREF),
        "spur_vctrl_dbc": locked_spur_dbc(t, data["v(xcore.vctrl)"], periods, errors - lock_error, kvco, pole),
        "spur_window_error_ps": float(np.max(deviation)) * 1e12,
        "power_mw": 1e3 * measure.mean_power(t, np.full_like(t, vdd), -data["i(vsupply)"], *window),
    }


def check_figures(checks, vdd, lock_error, kvco, pole, folder=None):
    """Count and correction of both lock checks, which must both converge on the settled offset, and the spur
    and power of the late one's locked window."""
    for data in checks.values():
        require(data, ["time"] + CHECK_SIGNALS)
    figures, counts, signs = {}, [], []
    for name in ("late", "early"):
        own, ref_edges, clk_edges, times, errors = correction_figures(checks[name], vdd, lock_error,
                                                                      CHECK_CYCLES[name])
        counts.append(own["ring_cycles_per_ref"])
        signs.append(own["correction_sign"])
        figures.update({f"check_{name}_{key}": value for key, value in own.items()})
        if name == "late":
            figures.update(locked_window(checks[name], vdd, lock_error, ref_edges, clk_edges, errors, kvco, pole))
        if folder:
            np.savetxt(pathlib.Path(folder) / f"check_{name}_error.txt", np.column_stack([times, errors]),
                       header="time_s error_s")
    figures["ring_cycles_per_ref"] = max(counts, key=lambda count: abs(count - N))
    figures["correction_sign"] = min(signs)
    return figures


def pulse_widths(time, signal, vdd, edges):
    """Width of the pulse that starts within half a reference period of each edge, zero when none does."""
    rises = measure.crossings(time, signal, vdd / 2)
    falls = measure.crossings(time, signal, vdd / 2, rising=False)
    widths = []
    for edge in edges:
        near = rises[np.abs(rises - edge) < PERIOD_NS * 0.5e-9]
        if near.size == 0:
            widths.append(0.0)
            continue
        after = falls[falls > near[0]]
        if after.size == 0:
            raise measure.MeasurementError(f"a pulse at {near[0] * 1e9:.2f} ns does not end")
        widths.append(float(after[0] - near[0]))
    return np.array(widths)


def ring_cycles_per_ref(fb_edges, clk_edges):
    """clk0 rising edges between successive fb rising edges: the count furthest from N, the first of equals."""
    fb_edges, clk_edges = np.asarray(fb_edges, float), np.asarray(clk_edges, float)
    if fb_edges.size < 3:
        raise measure.MeasurementError(f"{fb_edges.size} fb edges are too few to count ring cycles")
    counts = [int(np.count_nonzero((clk_edges >= start) & (clk_edges < stop)))
              for start, stop in zip(fb_edges[:-1], fb_edges[1:])]
    return max(counts, key=lambda count: abs(count - N))


def correction_sign(errors, width_difference, vint_rise, lock_error):
    """+1 when the loop corrects the first error, -1 when it pushes the wrong way or the error grows, 0 when the
    pump gives no net charge. The error is taken about the settled loop's static offset. Over the first
    CORRECTION_CYCLES comparisons the UP less DN time and the rise of vint must both have its sign, and its size
    must fall at every comparison."""
    deviation = np.asarray(errors, float) - lock_error
    if deviation.size <= CORRECTION_CYCLES or abs(deviation[0]) < START_OFFSET_FLOOR_S:
        raise measure.MeasurementError("the lock check does not start off its lock point by a measurable error")
    charge = float(np.sum(width_difference))
    if abs(charge) < WIDTH_FLOOR_S and abs(vint_rise) < VINT_FLOOR_V:
        return 0
    wanted = np.sign(deviation[0])
    shrinks = np.all(np.diff(np.abs(deviation[:CORRECTION_CYCLES + 1])) < 0)
    return 1 if np.sign(charge) == wanted and np.sign(vint_rise) == wanted and shrinks else -1


def cycle_tones(time, signal, edges):
    """The signal's tone at the reference in each period between successive edges, fitted with a line across the
    period and each sample weighted by its share of the period."""
    tones = []
    for start, stop in zip(edges[:-1], edges[1:]):
        inside = (time >= start) & (time <= stop)
        t, v = time[inside], signal[inside]
        if t.size < 8:
            raise measure.MeasurementError(f"too few samples in the period from {start * 1e9:.2f} ns")
        angle = 2 * math.pi * FREF * t
        matrix = np.column_stack([np.ones_like(t), (t - start) / (stop - start), np.cos(angle), np.sin(angle)])
        weight = np.sqrt(np.gradient(t))
        coefficients, *_ = np.linalg.lstsq(matrix * weight[:, None], v * weight, rcond=None)
        tones.append(complex(coefficients[2], coefficients[3]))
    return np.array(tones)


def locked_spur_dbc(time, vctrl, edges, deviations, kvco, pole):
    """Reference spur of the locked loop from the lock check's control ripple. Each period's tone of vctrl grows
    with the phase error that the pump corrects in it, so the tones are fitted as a line in the error and taken
    at the settled offset (zero deviation). The tone modulates the ring through Kvco and the tuning pole."""
    time, vctrl = np.asarray(time, float), np.asarray(vctrl, float)
    tones = cycle_tones(time, vctrl, np.asarray(edges, float))
    deviations = np.asarray(deviations, float)[:tones.size]
    if tones.size < 4 or np.ptp(deviations) < START_OFFSET_FLOOR_S:
        raise measure.MeasurementError("the spur needs four periods or more over a spread of phase errors")
    matrix = np.column_stack([np.ones_like(deviations), deviations])
    coefficients, *_ = np.linalg.lstsq(matrix.astype(complex), tones, rcond=None)
    beta = abs(coefficients[0]) * kvco / FREF / abs(1 + 1j * FREF / pole)
    return 20 * math.log10(max(beta / 2, 1e-12))


def operating_blocks(corner, vdd, band, points, frequencies, pump_v, up, down, capacitance, events, vmid, code,
                     vctrl):
    """The model's block figures at the operating point alone: the band held, the pump and filter as measured
    here, and the bias settled before the run starts."""
    cp = capacitance["cp"]
    direct, ratios = blockmeas.charge_ratios(events, pump_v, up, down, code, vctrl)
    return model_blocks.Blocks(
        corner=corner, vdd=vdd, temp=0.0, n_div=N, window_v=[points[0], points[-1]],
        bands=[model_blocks.Band(band, [float(v) for v in points], [float(f) for f in frequencies])],
        pump=model_blocks.Pump(FREF, pump_v, up, down, 1.0, events.event_error_s, ratios, events.echo,
                               events.lock_error_s, events.lock_slope_a / direct),
        settling=[model_blocks.Settling(FREF, [0.0, 1e-6], [1.0, 1.0])],
        filter=model_blocks.Filter(events.prop_v_per_c, events.int_v_per_c, events.hold_s, capacitance["cint"], cp,
                                   1 / events.difference_v_per_c - cp, vmid, events.residual, events.phi2_s,
                                   level_v=events.level_v),
        timing=model_blocks.Timing(events.ref_d_s, RESET_S, [-LOCK_TOLERANCE, LOCK_TOLERANCE], events.offset_charge_c),
        divider=model_blocks.Divider(max(frequencies), True),
        source="loop bench operating point")


def model_response(blocks, band, code, vctrl, first_error, count, steps):
    """Phase error of the event model, one a reference cycle, from the settling run's start and with its steps,
    each an index of the record and a delay of the reference in ns."""
    loop = event.Loop(blocks, FREF, vctrl_v=vctrl, vint_v=vctrl, error_s=first_error)
    controls = {"bias_en": 1, "band": band, "pump_code": code, "hold": 0, "loop_en": 1, "div_rstb": 1}
    errors = []
    for cycle in range(count):
        # The period that ends at a step's reference edge is the one made longer.
        period = (PERIOD_NS + sum(step_ns for index, step_ns in steps if cycle == index - 1)) * 1e-9
        result = loop.step(controls, period)
        if result.error_s is None:
            raise measure.MeasurementError(f"the model made no comparison in cycle {cycle}")
        errors.append(result.error_s)
    return np.array(errors)


def response(errors, final):
    """Peak excursion and settling time of one step, settled once the error stays within SETTLE_FRACTION of
    the step of its final value. The loops overshoot by 7 to 28%. A band near the overshoot makes the settling
    time jump between the first approach and the end of the overshoot with a few percent of difference in
    overshoot, and a band well below it reads the slow tail, which a 76-cycle record did not hold for the model.
    The band above the overshoot reads the time of the first approach, which the record can hold."""
    return measure.step_response(errors, PERIOD_NS * 1e-9, SETTLE_FRACTION, final)


def agreement(errors, model_errors, parts, finals=None):
    """Model against the settling run on the responses between the given (start, stop) indices: peak excursion
    and settling time, the worse of the parts. finals gives each part's settled error, of the run and of the
    model; by default both records' ends."""
    period = PERIOD_NS * 1e-9
    finals = finals or [(final_error(errors), final_error(model_errors))] * len(parts)
    peak, settle = [], []
    settled = 1
    for (begin, stop), (final, model_final) in zip(parts, finals):
        part = slice(begin, stop)
        ours = response(errors[part], final)
        try:
            theirs = response(model_errors[part], model_final)
        except measure.MeasurementError:
            # A model still outside the band at the end of its record settles later than that, so the
            # record's length gives a lower bound of the disagreement.
            record = model_errors[part]
            theirs = (1.0 + max(0.0, float(-np.min((record - model_final) / (record[0] - model_final)))),
                      record.size * period)
            settled = 0
        peak.append(100 * abs(theirs[0] - ours[0]) / ours[0])
        settle.append(100 * abs(theirs[1] - ours[1]) / ours[1])
    return {"model_final_error_ps": final_error(model_errors) * 1e12, "model_settled": settled,
            "agree_peak_pct": max(peak), "agree_settle_pct": max(settle)}


def _without(cells, names):
    """Cell text with the named subcircuits taken out."""
    kept, skipping = [], False
    for line in cells.splitlines():
        words = line.split()
        if words[:1] and words[0].lower() == ".subckt" and words[1].lower() in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(kept)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationFailed, measure.MeasurementError, blockmeas.MeasurementFailed) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
