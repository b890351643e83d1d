"""Pieces shared by the decks that the block, loop and noise benches write: sources, instances and loads."""

LOGIC_OHMS = 500
REFERENCE_OHMS = 200
EDGE_NS = 0.1


class MeasurementFailed(RuntimeError):
    pass


# SOURCES
def supply():
    return "vsupply vdd 0 {vdd}\nvground vss 0 0\n"


def logic_pwl(name, points):
    """A logic input from a standard cell: levels at given times through the driver's resistance."""
    text = " ".join(f"{time_ns:.4f}n {level}" for time_ns, level in points)
    return f"v{name}_src {name}_src 0 pwl({text})\nr{name} {name}_src {name} {LOGIC_OHMS}\n"


def logic_level(name, high):
    return f"v{name}_src {name}_src 0 {'{vdd}' if high else 0}\nr{name} {name}_src {name} {LOGIC_OHMS}\n"


def logic_steps(name, levels):
    """A logic input that takes a new level (0 or 1) at each given time, with real edges."""
    points, previous = [], None
    for time_ns, high in levels:
        level = "{vdd}" if high else 0
        if previous is None:
            points.append((0.0, level))
        elif level != previous:
            points += [(time_ns, previous), (time_ns + EDGE_NS, level)]
        previous = level
    return logic_pwl(name, points)


def reference_clock(fref_hz, name="ref", start_ns=5.0):
    period_ns = 1e9 / fref_hz
    high_ns = period_ns / 2 - EDGE_NS
    pulse = f"pulse(0 {{vdd}} {start_ns}n {EDGE_NS}n {EDGE_NS}n {high_ns:.4f}n {period_ns:.4f}n)"
    return f"v{name}_src {name}_src 0 {pulse}\nr{name} {name}_src {name} {REFERENCE_OHMS}\n"


def reference_held():
    return f"vref_src ref_src 0 0\nrref ref_src ref {REFERENCE_OHMS}\n"


def band_inputs(code):
    return "".join(logic_level(f"band{bit}", code >> bit & 1) for bit in range(4))


def pump_inputs(code):
    return "".join(logic_level(f"pump_en{bit}", code >> bit & 1) for bit in range(3))


# CELLS
def cell_lines(cells, name):
    """Lines of one subcircuit with continuations joined, its .subckt line first."""
    lines, inside = [], False
    for line in cells.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name:
            inside = True
        elif inside and words[:1] and words[0].lower().startswith(".ends"):
            return lines
        if inside:
            lines.append(line)
    raise MeasurementFailed(f"no .subckt {name} in the cells")


def netlist_sources(cells, names):
    """Whether each named cell of a netlist is extracted, behavioural or its schematic, from the comment lines that
    the sign-off and the project's reduced extractions put above an extracted cell's .subckt, and that the
    behavioural models open with."""
    lines = cells.splitlines()
    sources = {}
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            above = [previous.strip().lower() for previous in lines[max(0, index - 3):index]]
            if any(text.startswith(f"* {words[1].lower()}, extracted by") for text in above):
                sources[words[1].lower()] = "extracted"
            elif above and above[-1].startswith("* behavioural"):
                sources[words[1].lower()] = "behavioural"
            else:
                sources[words[1].lower()] = "schematic"
    absent = [name for name in names if name not in sources]
    if absent:
        raise MeasurementFailed(f"no .subckt {', '.join(absent)} in the cells")
    return sources


def sources_line(cells, levels):
    """One printed line naming each leaf's netlist; the levels above the leaves are hand-written and left out."""
    names = [line.split()[1].lower() for line in cells.splitlines()
             if len(line.split()) > 1 and line.split()[0].lower() == ".subckt"]
    leaves = sorted(name for name in set(names) if name not in levels)
    sources = netlist_sources(cells, leaves)
    return "netlists: " + ", ".join(f"{name} {sources[name]}" for name in leaves)


def cell_ports(cells, name):
    return [word for word in cell_lines(cells, name)[0].split()[2:] if "=" not in word]


def instance(cells, name, cell, **nets):
    """An instance wired by port name: a port takes the net of its own name unless another is given."""
    return f"{name} {' '.join(nets.get(port, port) for port in cell_ports(cells, cell))} {cell}\n"


def control(analysis, saved, data_name, kept=""):
    return f""".option method=trap
.control
set wr_singlescale
set wr_vecnames
save {saved} {kept}
{analysis}
wrdata {data_name} {saved}
.endc
.end
"""


# LOADS
def mim(name, node, size_um):
    return f"x{name} {node} vss sky130_fd_pr__cap_mim_m3_1 w={size_um} l={size_um}\n"


# 50 fF on every clock output, 5 fF of standard-cell input on the slow outputs.
OUTPUT_LOADS = "".join(mim(f"cload_{phase}", phase, 5) for phase in ("clk0", "clk90", "clk180", "clk270"))
OUTPUT_LOADS += mim("cload_div16", "div16", 1.6)

# The controller's inputs on the core's status outputs
CONTROLLER_LOADS = "".join(mim(f"cload_{name}", name, 1.6) for name in ("lock_ok", "high0", "high90"))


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
