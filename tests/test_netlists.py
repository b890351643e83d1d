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
