"""Closed-loop bench: the blocks at the operating point, then the whole loop from a preset band."""
import argparse
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
import blockmeas  # noqa: E402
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
BIAS_NS = 1500             # the pump reference settles within about 1 us at every corner
CLOCK_TO_Q_NS = 0.35       # reference edge to a controller output
ACQUIRE_CYCLE = 1          # reference cycle in which ACQUIRE starts
STEP_CYCLE = 16            # reference cycle whose edge and all later ones are delayed by STEP_NS
STEP_NS = 1.0
RUN_CYCLES = 60
SPUR_CYCLES = 30           # the last cycles, for the spur and the power
FINAL_CYCLES = 5           # the last cycles, for the static offset; the loop's slow tail still drifts before them
FIRST_ERROR_NS = 1.0
SETTLE_FRACTION = 0.35      # above the largest overshoot seen in either loop (28%); see response()
PROBE_STEP_PS = 50         # the probe only picks the band
REF_D_NS = 0.27           # ref to ref_d in nonoverlap at tt
PUMP_SPAN_V = 0.05         # pump points either side of the operating vctrl
RESET_S = 0.15e-9          # PFD reset delay; UP and DN overlap for it at every comparison, so it barely moves the response

SUPPLY = """vsupply vdd 0 {vdd}
vground vss 0 0
"""


def pwl(name, points):
    """A logic input from a standard cell: levels at given times through the driver's resistance with real edges."""
    text = " ".join(f"{time_ns:.4f}n {level}" for time_ns, level in points)
    return f"v{name}_src {name}_src 0 pwl({text})\nr{name} {name}_src {name} 500\n"


def logic(name, level):
    return pwl(name, [(0, "{vdd}" if level else 0)])


def edge_ns(cycle, step_cycle=None):
    """Rising edge of a reference cycle; from step_cycle on, every edge comes STEP_NS later."""
    late = STEP_NS if step_cycle is not None and cycle >= step_cycle else 0.0
    return 5.0 + cycle * PERIOD_NS + late


def reference(cycles, step_cycle=None):
    """The reference through its source resistance, with 100 ps edges and a phase step."""
    points = [(0.0, 0)]
    for cycle in range(cycles):
        rise = edge_ns(cycle, step_cycle)
        points += [(rise, 0), (rise + 0.1, "{vdd}"), (rise + PERIOD_NS / 2, "{vdd}"), (rise + PERIOD_NS / 2 + 0.1, 0)]
    text = " ".join(f"{time_ns:.4f}n {level}" for time_ns, level in points)
    return f"vref_src ref_src 0 pwl({text})\nrref ref_src ref 200\n"


def band_inputs(code):
    return "".join(logic(f"band{bit}", code >> bit & 1) for bit in range(4))


def pump_inputs(code):
    return "".join(logic(f"pump_en{bit}", code >> bit & 1) for bit in range(3))


def mim(name, node, size_um):
    return f"x{name} {node} vss sky130_fd_pr__cap_mim_m3_1 w={size_um} l={size_um}\n"


# 50 fF on every clock output, 5 fF of standard-cell input on the slow outputs.
OUTPUT_LOADS = "".join(mim(f"cload_{phase}", phase, 5) for phase in ("clk0", "clk90", "clk180", "clk270"))
OUTPUT_LOADS += mim("cload_div16", "div16", 1.6)


# The loads that sparrow_core puts on the ring and buffers, so that the open ring runs as it does in the loop.
CORE_RING_LOADS = "".join(mim(f"wire_{phase}", phase, 1.5) for phase in ("p0", "p90", "p180", "p270"))
CORE_RING_LOADS += "".join(mim(f"wire_{phase}", phase, 2) for phase in ("clk0", "clk90", "clk180", "clk270", "fb"))
CORE_RING_LOADS += "".join(f"xdummy{phase} clk{phase} dummy{phase}_q dummy{phase}_qb vss vdd vss tspc_div2\n"
                           for phase in (90, 180, 270))

RING_CELLS = """xbias bias_en ref vbp_cp vbn_cp vbn ibias vmid vdd vss bias
xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd vss ring
xbuf0 p0 clk0 vdd vss buffer
xbuf90 p90 clk90 vdd vss buffer
xbuf180 p180 clk180 vdd vss buffer
xbuf270 p270 clk270 vdd vss buffer
xdiv clk0 fb div16 div_rstb vdd vss divider
"""


def ring_probe_deck(band, vctrl):
    """Bias, ring, buffers and divider with vctrl from a source: the oscillator's frequency at one point."""
    return f"""ring at one band and vctrl
.include header.spice
.include cells.spice
{SUPPLY}{reference(5)}{band_inputs(band)}vctrl vctrl 0 {vctrl}
{logic("bias_en", 1)}{logic("div_rstb", 1)}{RING_CELLS}{CORE_RING_LOADS}{OUTPUT_LOADS}.ic v(p0)=0 v(p180)={{vdd}}
.option method=trap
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


def ring_plateau_deck(band, points, preset):
    """The operating band at a few vctrl plateaus after a lead, from the settled bias, and the divider's first fb
    edge after its reset is released."""
    steps = [(0.0, points[0])]
    for index, vctrl in enumerate(points[1:], 1):
        steps += [(LEAD_NS + index * PLATEAU_NS, points[index - 1]), (LEAD_NS + index * PLATEAU_NS + 0.2, vctrl)]
    source = " ".join(f"{time_ns:.2f}n {vctrl:.4f}" for time_ns, vctrl in steps)
    stop = LEAD_NS + len(points) * PLATEAU_NS
    return f"""ring at the operating band over a few vctrl plateaus
.include header.spice
.include cells.spice
{SUPPLY}{reference(stop // 10 + 2)}{band_inputs(band)}vctrl vctrl 0 pwl({source})
{logic("bias_en", 1)}{pwl("div_rstb", [(0, 0), (RELEASE_NS, 0), (RELEASE_NS + 0.1, "{vdd}")])}{RING_CELLS}{CORE_RING_LOADS}{OUTPUT_LOADS}.ic v(p0)=0 v(p180)={{vdd}}
.ic {preset}
.option method=trap
.save v(clk0) v(fb) v(div_rstb) v(vctrl)
.tran {STEP_PS}p {stop}n 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata plateaus.txt v(clk0) v(fb) v(div_rstb)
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


def controller_inputs(release_ns):
    """ACQUIRE as the controller enters it: a divider-reset pulse ending on a reference edge, and loop_en
    launched on the falling edge of the same cycle, after the divider's first fb edge."""
    cycle_start = edge_ns(ACQUIRE_CYCLE)
    pulse = pwl("div_rstb", [(0, "{vdd}"), (cycle_start - PERIOD_NS + CLOCK_TO_Q_NS, "{vdd}"),
                             (cycle_start - PERIOD_NS + CLOCK_TO_Q_NS + 0.1, 0), (release_ns, 0),
                             (release_ns + 0.1, "{vdd}")])
    enable = cycle_start + PERIOD_NS / 2 + CLOCK_TO_Q_NS
    return pulse + pwl("loop_en", [(0, 0), (enable, 0), (enable + 0.1, "{vdd}")]), enable


def loop_deck(band, code, vctrl, release_ns, preset):
    """The whole loop from a preset band and control voltage, with a phase step part way."""
    stop = edge_ns(RUN_CYCLES, STEP_CYCLE)
    inputs, _ = controller_inputs(release_ns)
    return f"""closed loop from a preset band with a phase step
.include header.spice
.include cells.spice
{SUPPLY}{reference(RUN_CYCLES + 1, STEP_CYCLE)}{band_inputs(band)}{pump_inputs(code)}{inputs}{logic("hold", 0)}{logic("bias_en", 1)}xcore ref band0 band1 band2 band3 pump_en0 pump_en1 pump_en2 loop_en div_rstb hold bias_en
+ clk0 clk90 clk180 clk270 fb div16 lock_ok vdd vss sparrow_core
{OUTPUT_LOADS}{mim("cload_lock", "lock_ok", 1.6)}.ic v(xcore.vctrl)={vctrl:.4f} v(xcore.vint)={vctrl:.4f} v(xcore.p0)=0 v(xcore.p180)={{vdd}}
.ic {preset}
.option method=trap klu
.save v(loop_en) v(xcore.ref_d) v(fb) v(clk0) v(xcore.vctrl) v(xcore.vint) i(vsupply)
.tran {STEP_PS}p {stop:.3f}n 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(loop_en) v(xcore.ref_d) v(fb) v(clk0) v(xcore.vctrl) v(xcore.vint) i(vsupply)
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
    vdd = float(spicerun.corners()[args.corner]["vdd"]) if not header else float(os.environ.get("SIGNOFF_VDD", "1.8"))
    started = time.process_time()

    # OPERATING POINT
    # The band whose frequency at vmid lies nearest the target, interpolated between two probed bands.
    probes = [measured(spicerun.run(folder, f"ring_probe_{code}.sp", ring_probe_deck(code, vdd / 2)), "freq_hz")
              for code in PROBE_BANDS]
    band = probe_band(PROBE_BANDS, probes, TARGET)
    cells = (folder / "cells.spice").read_text()
    state = settled_bias(folder, cells)
    ports = blockmeas.cell_ports(cells, "bias")
    # Plateaus about vmid, where the probed band puts the operating point; the steps stay inside them.
    points = [vdd / 2, vdd / 2 - 0.15, vdd / 2 + 0.15]
    spicerun.run(folder, "ring_plateaus.sp", ring_plateau_deck(band, points, bias_preset(state, ports, top="")))
    frequencies, latency = plateau_figures(measure.read_wrdata(folder / "plateaus.txt"), points, vdd)
    order = np.argsort(points)
    points, frequencies = list(np.array(points)[order]), list(np.array(frequencies)[order])
    vctrl0 = operating_point(points, frequencies, TARGET)
    parabola = np.polyfit(points, frequencies, 2)
    kvco = float(np.polyval(np.polyder(parabola), vctrl0))

    # BIAS, PUMP AND FILTER
    # The pump code is the controller's reset trim for the band, as after a cold start.
    code = trim.read_svh()[band]
    preset = bias_preset(state, ports)
    pump_v = [round(vctrl0 + offset, 4) for offset in (-PUMP_SPAN_V, 0.0, PUMP_SPAN_V)]
    up, down, capacitance = blockmeas.pump_currents(folder, cells, state, pump_v)
    events = blockmeas.pump_events(folder, cells, state, vdd, code, vctrl0)

    # CLOSED LOOP
    # The release is placed so that the first comparison sees fb about FIRST_ERROR_NS late, the size of the
    # later step; the controller itself releases on the reference edge. The divider's first edge waits for the
    # next clk0 edge, both here and in the plateau run that measured the latency, so the error lands within
    # about a ring period of the aim (0.8 to 1.9 ns at the three corners).
    release = edge_ns(ACQUIRE_CYCLE + 1) + REF_D_NS + FIRST_ERROR_NS - latency * 1e9 - N * 1e9 / TARGET
    spicerun.run(folder, "loop.sp", loop_deck(band, code, vctrl0, release, preset), timeout=3 * 3600)
    data = measure.read_wrdata(folder / "loop.txt")
    figures, errors, step = analyse(data, vdd, folder)

    # COMPARISON WITH THE MODEL
    # The band's curve for the model is the parabola through the plateaus, so its slope at the operating point
    # is the local Kvco rather than a chord's. It is then scaled so that it gives the target at the mean vctrl
    # of the locked loop's last cycles: the plateaus place the target a few mV from where the loop settles (0.1
    # to 0.2% of frequency), and the transistor loop starts with that frequency error, so the model starts with it too.
    curve_v = np.linspace(points[0], points[-1], 41)
    curve_hz = np.polyval(parabola, curve_v)
    locked_v = locked_vctrl(data)
    scale = TARGET / float(np.interp(locked_v, curve_v, curve_hz))
    curve_hz = curve_hz * scale
    figures["vctrl_locked_v"] = locked_v
    figures["model_curve_scale_pct"] = 100 * (scale - 1)
    blocks = operating_blocks(args.corner, vdd, band, curve_v, curve_hz, pump_v, up, down, capacitance, events,
                              state["vmid"])
    model_errors = model_response(blocks, band, code, vctrl0, errors[0], errors.size, step)
    figures.update(agreement(errors, model_errors, step))
    np.savetxt(folder / "model_error.txt", model_errors, header="error_s, one a reference cycle")
    cpu = time.process_time() - started + _children_cpu()

    # FIGURES
    print(f"band = {band}")
    print(f"pump_code = {code}")
    print(f"ring_mhz = {frequencies[1] / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_preset_v = {vctrl0:.4f}")
    print(f"divider_latency_ns = {latency * 1e9:.3f}")
    print(f"icp_up_ua = {blocks.pump_current(code, vctrl0, FREF, up=True) * 1e6:.2f}")
    print(f"icp_dn_ua = {blocks.pump_current(code, vctrl0, FREF, up=False) * 1e6:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


def analyse(data, vdd, folder=None):
    """Lock, slips, phase-step responses, spur and power of a closed-loop run."""
    t = data["time"]
    period = PERIOD_NS * 1e-9
    enabled = measure.crossings(t, data["v(loop_en)"], vdd / 2)
    if enabled.size != 1:
        raise measure.MeasurementError(f"loop_en rose {enabled.size} times")
    ref_edges = measure.crossings(t, data["v(xcore.ref_d)"], vdd / 2)
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2)
    clk_edges = measure.crossings(t, data["v(clk0)"], vdd / 2)
    ref_edges, fb_edges = ref_edges[ref_edges > enabled[0]], fb_edges[fb_edges > enabled[0]]
    times, errors = measure.phase_errors(ref_edges, fb_edges)
    step = int(np.searchsorted(times, edge_ns(STEP_CYCLE, STEP_CYCLE) * 1e-9))
    if not 8 <= step <= errors.size - 8:
        raise measure.MeasurementError("the phase step does not fall inside the record")
    # Both responses settle to the same static offset, which the end of the run gives.
    final = final_error(errors)
    first_peak, first_settle = response(errors[:step], final)
    second_peak, second_settle = response(errors[step:], final)
    window = t[-1] - SPUR_CYCLES * period
    figures = {
        "initial_error_ns": errors[0] * 1e9,
        "step_error_ns": errors[step] * 1e9,
        "slips": measure.slips(errors, period),
        "final_error_ps": final * 1e12,
        "vctrl_final_v": float(data["v(xcore.vctrl)"][-1]),
        "late_peak": first_peak,
        "late_settle_ns": first_settle * 1e9,
        "early_peak": second_peak,
        "early_settle_ns": second_settle * 1e9,
        "locked_cycles": measure.locked_cycles(ref_edges, fb_edges, period, LOCK_TOLERANCE),
        "spur_dbc": measure.spur_dbc(clk_edges[clk_edges > window], FREF),
        "power_mw": 1e3 * measure.mean_power(t, np.full_like(t, vdd), -data["i(vsupply)"], window, t[-1]),
    }
    if folder:
        np.savetxt(pathlib.Path(folder) / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    return figures, errors, step


def final_error(errors):
    """The static offset that both steps settle to: the mean error of the run's last FINAL_CYCLES."""
    return float(np.mean(errors[-FINAL_CYCLES:]))


def locked_vctrl(data):
    """Mean vctrl over the run's last FINAL_CYCLES reference periods."""
    t, v = data["time"], data["v(xcore.vctrl)"]
    inside = t >= t[-1] - FINAL_CYCLES * PERIOD_NS * 1e-9
    return float(np.trapezoid(v[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def operating_blocks(corner, vdd, band, points, frequencies, pump_v, up, down, capacitance, events, vmid):
    """The model's block figures at the operating point alone: the band held, the pump and filter as measured
    here, and the bias settled before the run starts."""
    cp = capacitance["cp"]
    return model_blocks.Blocks(
        corner=corner, vdd=vdd, temp=0.0, n_div=N, window_v=[points[0], points[-1]],
        bands=[model_blocks.Band(band, [float(v) for v in points], [float(f) for f in frequencies])],
        pump=model_blocks.Pump(FREF, pump_v, up, down, 1.0),
        settling=[model_blocks.Settling(FREF, [0.0, 1e-6], [1.0, 1.0])],
        filter=model_blocks.Filter(events.prop_v_per_c, events.int_v_per_c, events.hold_s, capacitance["cint"], cp,
                                   1 / events.prop_v_per_c - cp, vmid),
        timing=model_blocks.Timing(events.ref_d_s, RESET_S, [-LOCK_TOLERANCE, LOCK_TOLERANCE], events.offset_charge_c),
        divider=model_blocks.Divider(max(frequencies), True),
        source="loop bench operating point")


def model_response(blocks, band, code, vctrl, first_error, count, step):
    """Phase error of the event model, one a reference cycle, from the transistor run's start and with its step."""
    loop = event.Loop(blocks, FREF, vctrl_v=vctrl, vint_v=vctrl, error_s=first_error)
    controls = {"bias_en": 1, "band": band, "pump_code": code, "hold": 0, "loop_en": 1, "div_rstb": 1}
    errors = []
    for cycle in range(count):
        # The period that ends at the step's reference edge is the one made longer.
        period = (PERIOD_NS + (STEP_NS if cycle == step - 1 else 0.0)) * 1e-9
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


def agreement(errors, model_errors, step):
    """Model against transistors on both steps: peak excursion and settling time, the worse sign of each."""
    period = PERIOD_NS * 1e-9
    final, model_final = final_error(errors), final_error(model_errors)
    peak, settle = [], []
    settled = 1
    for part in (slice(0, step), slice(step, None)):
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
    return {"model_final_error_ps": model_final * 1e12, "model_settled": settled,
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


def _children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spicerun.SimulationFailed, measure.MeasurementError, blockmeas.MeasurementFailed) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
