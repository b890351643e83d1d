"""Closed-loop bench: the blocks at the operating point, then the whole loop from a preset band."""
import argparse
import os
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import spicerun  # noqa: E402

ROOT = spicerun.ROOT
BEHAVIOURAL = ROOT / "bench" / "behavioural"
FREF = 100e6
N = 8
TARGET = N * FREF
BAND = 9
PUMP_CODE = 5
RUN_NS = 2000
STEP_PS = 20
PUMP_SWAP_NS = 1500  # the pump reference settles within about 1 us at every corner
LOCK_TOLERANCE = 0.02 / FREF

SUPPLY = """vsupply vdd 0 {vdd}
vground vss 0 0
"""

# A logic input from a standard cell: a level through the driver's resistance with a real edge.
def logic(name, level, rise_ns=None):
    if rise_ns is None:
        source = f"v{name}_src {name}_src 0 {'{vdd}' if level else 0}"
    else:
        source = f"v{name}_src {name}_src 0 pwl(0 0 {rise_ns}n 0 {rise_ns + 0.1}n {{vdd}})"
    return f"{source}\nr{name} {name}_src {name} 500\n"


def reference(start_ns=5.0):
    period_ns = 1e9 / FREF
    high = period_ns / 2 - 0.1
    return (f"vref_src ref_src 0 pulse(0 {{vdd}} {start_ns}n 100p 100p {high}n {period_ns}n)\n"
            "rref ref_src ref 200\n")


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


def ring_deck(band, vctrl):
    """Bias, ring, buffers and divider with vctrl from a source: the oscillator's frequency at one point."""
    return f"""ring at the operating point
.include header.spice
.include cells.spice
{SUPPLY}{reference()}{band_inputs(band)}vctrl vctrl 0 {vctrl}
vbias_en bias_en 0 {{vdd}}
xbias bias_en ref vbp_cp vbn_cp vbn ibias vmid vdd vss bias
xring vctrl band0 band1 band2 band3 p0 p90 p180 p270 ibias vdd vss ring
xbuf0 p0 clk0 vdd vss buffer
xbuf90 p90 clk90 vdd vss buffer
xbuf180 p180 clk180 vdd vss buffer
xbuf270 p270 clk270 vdd vss buffer
xdiv clk0 fb div16 vdd vdd vss divider
{CORE_RING_LOADS}{OUTPUT_LOADS}.ic v(p0)=0 v(p180)={{vdd}}
.option method=trap
.tran {STEP_PS}p 60n 0 {STEP_PS}p
.meas tran t_first when v(clk0)={{vdd/2}} rise=10
.meas tran t_last when v(clk0)={{vdd/2}} rise=40
.meas tran freq_hz param='30/(t_last-t_first)'
.end
"""


def pump_deck(vctrl, bias_nodes):
    """Bias and pump with vctrl from a source: UP held while the bias settles, then DN; and the bias's settled state."""
    drives = ""
    for name, first in (("up", 1), ("upb", 0), ("dn", 0), ("dnb", 1)):
        start, end = ("{vdd}", "0") if first else ("0", "{vdd}")
        drives += (f"v{name}_src {name}_src 0 pwl(0 {start} {PUMP_SWAP_NS}n {start} {PUMP_SWAP_NS + 0.1}n {end})\n"
                   f"r{name} {name}_src {name} 500\n")
    saved = " ".join(f"v({node})" for node in bias_nodes)
    stop = PUMP_SWAP_NS + 300
    return f"""pump current at the operating point
.include header.spice
.include cells.spice
{SUPPLY}{reference()}{drives}{pump_inputs(PUMP_CODE)}vctrl vctrl 0 {vctrl}
vbias_en bias_en 0 {{vdd}}
xbias bias_en ref vbp_cp vbn_cp vbn ibias vmid vdd vss bias
xring_diode ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcp up upb dn dnb pump_en0 pump_en1 pump_en2 vctrl vbp_cp vbn_cp vbn vdd vss charge_pump
.option method=trap
.save i(vctrl) {saved}
.tran 100p {stop}n 0 100p
.meas tran up_a avg i(vctrl) from={PUMP_SWAP_NS - 200}n to={PUMP_SWAP_NS}n
.meas tran down_a avg i(vctrl) from={stop - 200}n to={stop}n
.control
set wr_singlescale
set wr_vecnames
run
wrdata bias_state.txt {saved}
.endc
.end
"""


def bias_nodes(cells):
    """Nets of the bias cell as the pump deck names them: its ports, then its inner nets."""
    ports, inner, inside = [], [], False
    for line in cells.replace("\n+", " ").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == "bias":
            inside, ports = True, [word for word in words[2:] if "=" not in word]
        elif inside and words[0].lower().startswith(".ends"):
            break
        elif inside and words[0][0] in "xX":
            nets = [word for word in words[1:] if "=" not in word][:-1]
            inner += [net for net in nets if net not in ports and net not in inner]
    if not ports:
        raise spicerun.SimulationFailed("no .subckt bias in the cells")
    # ibias is left out: the ring's own diode sets that node in the loop.
    outer = [port for port in ports if port in ("vbp_cp", "vbn_cp", "vbn", "vmid")]
    return outer + [f"xbias.{net}" for net in inner]


def bias_preset(folder):
    """.ic values that start the loop's bias where the pump deck left it, named as in sparrow_core."""
    state = measure.read_wrdata(pathlib.Path(folder) / "bias_state.txt")
    return " ".join(f"v(xcore.{name[2:-1]})={values[-1]:.5f}" for name, values in state.items() if name != "time")


def loop_deck(band, vctrl, release_ns, preset):
    """The whole loop from a preset band and control voltage; the divider starts on release."""
    return f"""closed loop from a preset band
.include header.spice
.include cells.spice
{SUPPLY}{reference()}{band_inputs(band)}{pump_inputs(PUMP_CODE)}{logic("loop_en", 1)}{logic("hold", 0)}{logic("bias_en", 1)}{logic("div_rstb", 1, release_ns)}xcore ref band0 band1 band2 band3 pump_en0 pump_en1 pump_en2 loop_en div_rstb hold bias_en
+ clk0 clk90 clk180 clk270 fb div16 lock_ok vdd vss sparrow_core
{OUTPUT_LOADS}{mim("cload_lock", "lock_ok", 1.6)}.ic v(xcore.vctrl)={vctrl:.4f} v(xcore.vint)={vctrl:.4f} v(xcore.p0)=0 v(xcore.p180)={{vdd}}
.ic {preset}
.option method=trap klu
.save v(ref) v(xcore.ref_d) v(fb) v(clk0) v(xcore.vctrl) v(xcore.vint) i(vsupply)
.tran {STEP_PS}p {RUN_NS}n 0 {STEP_PS}p
.control
set wr_singlescale
set wr_vecnames
run
wrdata loop.txt v(xcore.ref_d) v(fb) v(clk0) v(xcore.vctrl) v(xcore.vint) i(vsupply)
.endc
.end
"""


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
    # The band whose frequency at vmid lies nearest the target, from the ring's (8 + code) scaling.
    first = measured(spicerun.run(folder, "ring_probe.sp", ring_deck(BAND, vdd / 2)), "freq_hz")
    band = int(np.clip(round((8 + BAND) * TARGET / first - 8), 0, 15))
    points = [vdd / 2 - 0.15, vdd / 2, vdd / 2 + 0.15]
    frequencies = []
    for vctrl in points:
        text = spicerun.run(folder, f"ring_{int(vctrl * 1000)}.sp", ring_deck(band, vctrl))
        frequencies.append(measured(text, "freq_hz"))
    slope, offset = np.polyfit(points, frequencies, 1)
    kvco = (frequencies[2] - frequencies[0]) / (points[2] - points[0])
    vctrl0 = float(np.interp(TARGET, frequencies, points)) if frequencies[0] <= TARGET <= frequencies[-1] \
        else (TARGET - offset) / slope
    nodes = bias_nodes((folder / "cells.spice").read_text())
    text = spicerun.run(folder, "pump.sp", pump_deck(vctrl0, nodes))
    up, down = measured(text, "up_a"), measured(text, "down_a")

    # CLOSED LOOP
    period_ns = 1e9 / FREF
    release = 5.0 + 2 * period_ns - 4e9 / frequencies[1] + 0.5
    spicerun.run(folder, "loop.sp", loop_deck(band, vctrl0, release, bias_preset(folder)), timeout=3 * 3600)
    figures = analyse(measure.read_wrdata(folder / "loop.txt"), vdd, release, folder)
    cpu = time.process_time() - started + _children_cpu()

    # FIGURES
    print(f"band = {band}")
    print(f"ring_mhz = {frequencies[1] / 1e6:.2f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"vctrl_preset_v = {vctrl0:.4f}")
    print(f"icp_up_ua = {up * 1e6:.2f}")
    print(f"icp_dn_ua = {-down * 1e6:.2f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


def analyse(data, vdd, release_ns, folder=None):
    """Lock, spur and power of a closed-loop run; the last microsecond is taken as the locked window."""
    t = data["time"]
    ref_edges = measure.crossings(t, data["v(xcore.ref_d)"], vdd / 2)
    fb_edges = measure.crossings(t, data["v(fb)"], vdd / 2)
    clk_edges = measure.crossings(t, data["v(clk0)"], vdd / 2)
    ref_edges = ref_edges[ref_edges > release_ns * 1e-9]
    times, errors = measure.phase_errors(ref_edges, fb_edges, 1 / FREF)
    window = t[-1] - 1e-6
    figures = {
        "initial_error_ns": errors[0] * 1e9,
        "final_error_ps": float(np.mean(errors[-20:])) * 1e12,
        "vctrl_final_v": float(data["v(xcore.vctrl)"][-1]),
        "locked_cycles": measure.locked_cycles(ref_edges, fb_edges, 1 / FREF, LOCK_TOLERANCE),
        "spur_dbc": measure.spur_dbc(clk_edges[clk_edges > window], FREF),
        "power_mw": 1e3 * measure.mean_power(t, np.full_like(t, vdd), -data["i(vsupply)"], window, t[-1]),
    }
    if folder:
        np.savetxt(pathlib.Path(folder) / "phase_error.txt", np.column_stack([times, errors]), header="time_s error_s")
    return figures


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
    except (spicerun.SimulationFailed, measure.MeasurementError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
