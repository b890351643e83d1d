import pathlib
import re
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
NETLISTS = ROOT / "build" / "netlist"
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
               "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__cap_mim_m3_1", "sky130_fd_pr__res_high_po",
               "sky130_fd_pr__res_high_po_0p35", "sky130_fd_pr__res_high_po_0p69", "sky130_fd_pr__res_high_po_1p41",
               "sky130_fd_pr__res_high_po_2p85", "sky130_fd_pr__res_high_po_5p73", "sky130_fd_pr__res_xhigh_po"}
MOS = re.compile(r"sky130_fd_pr__[np]fet_")


def configured_cells():
    with open(ROOT / "signoff" / "sparrow.toml", "rb") as handle:
        return tomllib.load(handle)["library"]["cells"]


def elements(path):
    """Element lines of a netlist, continuation lines joined, comments dropped."""
    joined = re.sub(r"\n\+", " ", path.read_text())
    return [line.split() for line in joined.splitlines() if line.strip() and line.strip()[0] not in "*."]


def test_every_schematic_is_a_configured_cell():
    schematics = sorted(path.stem for path in (ROOT / "xschem").glob("*.sch"))
    assert schematics == sorted(configured_cells())


@pytest.mark.parametrize("cell", configured_cells())
def test_leaf_holds_only_kit_devices(cell):
    path = NETLISTS / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing: run make netlist"
    lines = elements(path)
    assert lines, f"{cell} has no devices"
    for words in lines:
        assert words[0][0].upper() == "X", f"{cell}: {words[0]} is not a kit device instance"
        model = next((word for word in words[1:] if "=" not in word and word.startswith("sky130_fd_pr__")), None)
        assert model in KIT_DEVICES, f"{cell}: {words[0]} uses {model or 'no kit model'}"


@pytest.mark.parametrize("cell", configured_cells())
def test_every_mos_has_junction_areas(cell):
    for words in elements(NETLISTS / f"{cell}.spice"):
        if any(MOS.match(word) for word in words):
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            for key in ("ad", "as", "pd", "ps"):
                assert float(values.get(key, "0")) > 0, f"{cell}: {words[0]} has no {key}"


@pytest.mark.parametrize("level", ["charge_pump", "divider", "sparrow_core"])
def test_levels_above_hold_cells_and_wire_loads_only(level):
    cells = set(configured_cells()) | {"charge_pump", "divider"}
    for words in elements(ROOT / "spice" / f"{level}.spice"):
        assert words[0][0].upper() == "X", f"{level}: {words[0]} is not an instance"
        model = [word for word in words[1:] if "=" not in word][-1]
        assert model in cells or model == "sky130_fd_pr__cap_mim_m3_1", f"{level}: {words[0]} instantiates {model}"
        assert not any(word.lower().startswith("m=") for word in words), f"{level}: {words[0]} has m="


# NETLISTS OF THE MAKE TARGETS
import subprocess  # noqa: E402
import sys  # noqa: E402

sys.path.insert(0, str(ROOT / "scripts"))
import decks  # noqa: E402
import spicerun  # noqa: E402


def drawn_in_configuration():
    with open(ROOT / "signoff" / "sparrow.toml", "rb") as handle:
        return {table["name"] for table in tomllib.load(handle).get("cell", []) if table.get("extracted")}


@pytest.mark.parametrize("target, bench, corner, name", [("loop", "loop", "ss", "ss_hot"), ("model", "model", "ff", "ff_cold"),
                                                         ("loop", "loop", "tt", "tt"), ("model", "model", "ss_hot", "ss_hot")])
def test_loop_and_model_targets_run_the_signoff_bench(target, bench, corner, name):
    done = subprocess.run(["make", "-n", target, f"CORNER={corner}"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert re.search(rf"^signoff sim signoff/sparrow\.toml {bench} --corner {name}\b", done.stdout, re.M)


def test_outside_the_signoff_every_drawn_block_is_its_extraction():
    drawn = drawn_in_configuration()
    assert "ring" in drawn
    sources = {path.stem.removesuffix("_reduced"): path for path in spicerun.leaf_sources()}
    assert set(sources) == set(configured_cells())
    for cell, path in sources.items():
        assert path.parent.name == ("extracted" if cell in drawn else "netlist"), f"{cell}: {path}"
    found = decks.netlist_sources(spicerun.cell_text(), configured_cells())
    assert {cell for cell, source in found.items() if source == "extracted"} == drawn


def test_signoff_netlist_of_the_pump_holds_its_drawn_blocks(tmp_path):
    # The pump bench holds the slice and the dump buffer, so its netlist shows both as the sign-off runs them.
    done = subprocess.run(["signoff", "sim", "signoff/sparrow.toml", "pump_code", "--corner", "tt", "-j", "1",
                           "--out", str(tmp_path / "sim")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    cells = (tmp_path / "sim" / "spec" / "pump_code" / "tt" / "cells.spice").read_text()
    found = decks.netlist_sources(cells, ["cp_slice", "ugb"])
    drawn = drawn_in_configuration()
    assert found == {cell: "extracted" if cell in drawn else "schematic" for cell in ("cp_slice", "ugb")}


def test_sources_of_a_netlist():
    cells = ("* ring, extracted by the project\n* ring\n.subckt ring a b\n.ends\n"
             "* pfd\n.subckt pfd a b\n.ends\n"
             "* Behavioural ring and divide-by-8\n.subckt vco_divider a b\n.ends\n"
             "* cp_slice, extracted by Magic\n.subckt cp_slice a b\n.ends\n")
    assert decks.netlist_sources(cells, ["ring", "pfd", "vco_divider", "cp_slice"]) == {
        "ring": "extracted", "pfd": "schematic", "vco_divider": "behavioural", "cp_slice": "extracted"}
    assert decks.sources_line(cells, ["pfd"]) == "netlists: cp_slice extracted, ring extracted, vco_divider behavioural"


def test_sources_of_a_netlist_without_the_cell_fail():
    with pytest.raises(decks.MeasurementFailed, match="ugb"):
        decks.netlist_sources("* pfd\n.subckt pfd a b\n.ends\n", ["pfd", "ugb"])
