"""Run a plain ngspice deck in its own folder at one corner."""
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "sparrow.limits.toml"
CONFIGURATION = ROOT / "signoff" / "sparrow.toml"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
LEVELS = ["charge_pump", "divider", "sparrow_core"]


FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|=\s*failed|meas\S*.*failed|"
                     r"no such vector|could not find a valid modelname", re.I)


class SimulationFailed(RuntimeError):
    pass


def corners(extra=None):
    """The locked corners, and those of an extra corner file (bench/crossings.toml) when one is given."""
    with open(LIMITS, "rb") as handle:
        table = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    if extra:
        table.update(extra_corners(extra, table))
    return table


CORNER_KEYS = {"name", "process", "vdd", "temp", "res", "cap"}
SIGNOFF_KEYS = ("PROCESS", "VDD", "TEMP")


def corner_settings(name, extra=None):
    """Process, supply and temperature of a corner. While the sign-off runs that corner they come from its own
    variables, so a corner of any name in a configuration runs as it is defined there; otherwise from the locked
    corners and an extra corner file."""
    given = {key: os.environ.get(f"SIGNOFF_{key}") for key in SIGNOFF_KEYS}
    if os.environ.get("SIGNOFF_CORNER") == name and any(given.values()):
        absent = [f"SIGNOFF_{key}" for key, value in given.items() if not value]
        if absent:
            raise SimulationFailed(f"corner {name!r}: the sign-off set some of its variables but not {', '.join(absent)}")
        try:
            return {"name": name, "process": given["PROCESS"], "vdd": float(given["VDD"]), "temp": float(given["TEMP"])}
        except ValueError as error:
            raise SimulationFailed(f"corner {name!r}: unreadable sign-off variable: {error}") from error
    table = corners(extra)
    if name not in table:
        raise SimulationFailed(f"unknown corner {name!r}; known: {', '.join(table)}")
    return dict(table[name])


def describe(settings):
    return f"corner {settings['name']}: process {settings['process']}, {settings['vdd']:g} V, {settings['temp']:g} C"


def extra_corners(path, locked):
    """Corners of an extra file, checked more strictly than the locked ones: a locked corner can't be redefined,
    and a key or passive level that the header does not know fails rather than falling back to nominal."""
    path = pathlib.Path(path)
    try:
        with open(path, "rb") as handle:
            tables = tomllib.load(handle).get("corner")
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SimulationFailed(f"corner file {path}: {error}") from error
    if not isinstance(tables, list) or not tables:
        raise SimulationFailed(f"corner file {path} holds no [[corner]] table")
    added = {}
    for corner in tables:
        name = corner.get("name")
        unknown = set(corner) - CORNER_KEYS
        missing = {"name", "process", "vdd", "temp"} - set(corner)
        if unknown or missing:
            raise SimulationFailed(f"corner {name!r} in {path}: unknown keys {sorted(unknown)}, missing {sorted(missing)}")
        if name in locked or name in added:
            raise SimulationFailed(f"corner {name!r} in {path} is defined twice")
        if any(corner.get(key, "high") not in ("high", "low") for key in ("res", "cap")):
            raise SimulationFailed(f"corner {name!r} in {path}: res and cap are high or low, or left out for nominal")
        if not all(isinstance(corner[key], (int, float)) and not isinstance(corner[key], bool) for key in ("vdd", "temp")):
            raise SimulationFailed(f"corner {name!r} in {path}: vdd and temp must be numbers")
        added[name] = corner
    return added


def corner_header(name, extra=None):
    """The kit's combined models at one corner, in the form the sign-off command writes."""
    table = corners(extra)
    if name not in table:
        raise SimulationFailed(f"unknown corner {name!r}; known: {', '.join(table)}")
    corner = table[name]
    combined = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A") / "libs.tech" / "combined"
    if not (combined / "continuous" / "models_fet.spice").is_file():
        raise SimulationFailed(f"no combined device models under {combined}")
    process = corner["process"]
    res = {"high": "high", "low": "low"}.get(corner.get("res"), "nom")
    cap = {"high": "high", "low": "low"}.get(corner.get("cap"), "nom")
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    lines = [f"* {name}"]
    lines += [f".param {key}={value}" for key, value in
              (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1), ("mismatch_factor", 1))]
    parts = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    parts += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    parts += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/{rescap}.spice", f"rescap/{rescap}__lin.spice"]
    absent = [part for part in parts if not (combined / part).is_file()]
    if absent:
        raise SimulationFailed(f"corner {name!r}: no {', '.join(absent)} under {combined}")
    lines += [f".include {combined / part}" for part in parts]
    lines += [".option seed=1", f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def drawn_cells():
    """The extracted netlist of each drawn leaf, as the sign-off's configuration of the IP names it."""
    with open(CONFIGURATION, "rb") as handle:
        tables = tomllib.load(handle).get("cell", [])
    return {table["name"]: ROOT / table["extracted"] for table in tables if table.get("extracted")}


def leaf_sources():
    """Each leaf's netlist outside the sign-off: the extracted one where the block is drawn, else its schematic."""
    schematics = sorted((ROOT / "build" / "netlist").glob("*.spice"))
    if not schematics:
        raise SimulationFailed("no netlisted leaf cells in build/netlist; run make netlist")
    drawn = drawn_cells()
    missing = [str(path) for path in drawn.values() if not path.is_file()]
    if missing:
        raise SimulationFailed(f"no extracted netlist {', '.join(missing)}; run make gds and the extraction")
    return [drawn.get(path.stem, path) for path in schematics]


def cell_text(netlist=None):
    """Leaf cells (the sign-off netlist, or leaf_sources) and the SPICE levels above them."""
    sources = [pathlib.Path(netlist)] if netlist else leaf_sources()
    sources += [ROOT / "spice" / f"{level}.spice" for level in LEVELS if (ROOT / "spice" / f"{level}.spice").exists()]
    return "\n".join(source.read_text() for source in sources)


def prepare(folder, corner=None, header=None, netlist=None, extra=None):
    """Fill a run folder with header.spice, cells.spice and .spiceinit."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if header:
        if pathlib.Path(header).resolve() != (folder / "header.spice").resolve():
            shutil.copyfile(header, folder / "header.spice")
    else:
        (folder / "header.spice").write_text(corner_header(corner or "tt", extra))
    (folder / "cells.spice").write_text(cell_text(netlist))
    (folder / ".spiceinit").write_text(SPICEINIT.format(root=ROOT))
    return folder


def sub_folder(folder, name):
    """A run folder of its own inside a prepared one, with the same models and cells, for decks of fixed names."""
    sub = pathlib.Path(folder) / name
    sub.mkdir(parents=True, exist_ok=True)
    for item in ("header.spice", "cells.spice", ".spiceinit"):
        shutil.copyfile(pathlib.Path(folder) / item, sub / item)
    return sub


def run(folder, deck_name, deck_text=None, timeout=3600):
    """Run one deck in a prepared folder; raise on any ngspice error."""
    folder = pathlib.Path(folder)
    if deck_text is not None:
        (folder / deck_name).write_text(deck_text)
    log = folder / (pathlib.Path(deck_name).stem + ".log")
    try:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise SimulationFailed(f"{deck_name} timed out after {timeout} s") from error
    log.write_text(done.stdout + done.stderr)
    text = done.stdout + done.stderr
    bad = [line for line in text.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or bad:
        raise SimulationFailed(f"{deck_name} at {folder}: exit {done.returncode}; " + "; ".join(bad[:5]))
    return text


def main(argv):
    extra = None
    if argv[:1] == ["--corners"]:
        if len(argv) < 2:
            argv = []
        else:
            extra, argv = argv[1], argv[2:]
    if len(argv) < 2:
        print("usage: spicerun.py [--corners FILE] CORNER DECK [FOLDER]", file=sys.stderr)
        return 2
    corner, deck = argv[0], pathlib.Path(argv[1])
    folder = pathlib.Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "runs" / deck.stem / corner
    try:
        prepare(folder, corner, extra=extra)
    except SimulationFailed as error:
        print(error, file=sys.stderr)
        return 1
    # A sign-off deck names neither models nor cells, since the sign-off command supplies both.
    text = deck.read_text().replace("$ROOT", str(ROOT))
    if ".include header.spice" not in text:
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include header.spice\n.include cells.spice\n{rest}"
    (folder / deck.name).write_text(text)
    try:
        text = run(folder, deck.name)
    except SimulationFailed as error:
        print(error, file=sys.stderr)
        return 1
    for line in text.splitlines():
        if "=" in line and not line.startswith(("*", "Note", "Warning")):
            print(line.strip())
    print(f"run folder: {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
