import pathlib
import re
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402

CROSSINGS = ROOT / "bench" / "crossings.toml"


# HEADERS OF THE ADDED CORNERS
@pytest.mark.parametrize("name, process, rescap, temp, vdd", [
    ("slow_cold", "ss", "res_typical__cap_typical", "-40", "1.71"),
    ("fast_hot", "ff", "res_typical__cap_typical", "125", "1.71"),
    ("ss_low_passives", "ss", "res_low__cap_low", "125", "1.71"),
    ("ff_high_passives", "ff", "res_high__cap_high", "-40", "1.89"),
])
def test_crossing_header(name, process, rescap, temp, vdd):
    lines = spicerun.corner_header(name, CROSSINGS).splitlines()
    assert lines[0] == f"* {name}"
    assert f".temp {temp}" in lines and f".param vdd={vdd}" in lines
    includes = [line for line in lines if line.startswith(".include")]
    assert sum(line.endswith(f"parameters_fet_{process}.spice") for line in includes) == 1
    assert sum(line.endswith(f"corners/{process}.spice") for line in includes) == 1
    assert sum(line.endswith(f"rescap/{rescap}.spice") for line in includes) == 1
    other = "ff" if process == "ss" else "ss"
    assert not any(f"_{other}.spice" in line or f"/{other}.spice" in line for line in includes)


def test_passive_levels_follow_their_keys():
    slow = spicerun.corner_header("ss_low_passives", CROSSINGS)
    fast = spicerun.corner_header("ff_high_passives", CROSSINGS)
    assert "parameters_res_low.spice" in slow and "parameters_cap_low.spice" in slow
    assert "parameters_res_high.spice" in fast and "parameters_cap_high.spice" in fast


def test_locked_corners_are_unchanged_by_the_option():
    for name in ("tt", "ss_hot", "ff_cold"):
        assert spicerun.corner_header(name, CROSSINGS) == spicerun.corner_header(name)


# NAMES AND KITS THAT FAIL
def test_crossing_needs_the_option():
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.corner_header("slow_cold")


def test_unknown_name_fails():
    with pytest.raises(spicerun.SimulationFailed, match="unknown corner"):
        spicerun.corner_header("slow_hot", CROSSINGS)


def test_made_up_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spicerun.SimulationFailed, match="nokit"):
        spicerun.corner_header("slow_cold", CROSSINGS)


def test_made_up_process_fails(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "odd"\nprocess = "nokit"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(spicerun.SimulationFailed, match="parameters_fet_nokit"):
        spicerun.corner_header("odd", path)


# GARBLED CORNER FILES
@pytest.mark.parametrize("text", [
    '[[corner]]\nname = "tt"\nprocess = "ss"\nvdd = 1.71\ntemp = -40\n',
    '[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.71\ntemp = -40\nres = "nominal"\n',
    '[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.71\ntemp = -40\nresistor = "low"\n',
    '[[corner]]\nname = "odd"\nprocess = "ss"\ntemp = -40\n',
    '[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = "1.71"\ntemp = -40\n',
    '[[corner]]\nname = "odd"\nprocess = "ss"\nvdd = 1.71\ntemp = -40\n[[corner]]\nname = "odd"\nprocess = "ff"\n'
    'vdd = 1.89\ntemp = 125\n',
    '[corner]\nname = "odd"\n',
    '[[corner]\nname = "odd"\n',
    '',
])
def test_garbled_corner_file_fails(tmp_path, text):
    path = tmp_path / "corners.toml"
    path.write_text(text)
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.corners(path)


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.corners(tmp_path / "none.toml")


# COMMAND LINE
def test_command_line_refuses_an_unknown_name(tmp_path, capsys):
    deck = tmp_path / "empty.sp"
    deck.write_text("empty\n.end\n")
    assert spicerun.main(["--corners", str(CROSSINGS), "slow_hot", str(deck), str(tmp_path / "run")]) == 1
    assert "unknown corner" in capsys.readouterr().err


def test_command_line_without_a_file_is_a_usage_error():
    assert spicerun.main(["--corners"]) == 2
    assert spicerun.main(["--corners", str(CROSSINGS), "slow_cold"]) == 2


# THE KIT AT TWO CROSSINGS
# Temperature and supply read back from ngspice, and a MIM capacitor that must be larger with cap high.
PROBE = """corner probe
.include header.spice
vsupply vdd 0 {vdd}
btemp temp 0 v=temper
vac top 0 dc 0 ac 1
xcap top 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.control
op
let supply = v(vdd)
let temperature = v(temp)
echo "supply_v = $&supply"
echo "temp_c = $&temperature"
ac lin 1 1meg 1meg
let cap = abs(imag(i(vac)))/(2*pi*1e6)*1e15
echo "cap_ff = $&cap"
.endc
.end
"""


def probe(folder, name):
    spicerun.prepare(folder, name, extra=CROSSINGS)
    text = spicerun.run(folder, "probe.sp", PROBE)
    found = {}
    for key in ("supply_v", "temp_c", "cap_ff"):
        match = re.search(rf"^{key} = (\S+)", text, re.M)
        assert match, f"{key} missing from the log"
        found[key] = float(match.group(1))
    return found


def test_crossings_reach_the_simulator(tmp_path):
    low = probe(tmp_path / "low", "ss_low_passives")
    high = probe(tmp_path / "high", "ff_high_passives")
    assert low["supply_v"] == pytest.approx(1.71) and low["temp_c"] == pytest.approx(125)
    assert high["supply_v"] == pytest.approx(1.89) and high["temp_c"] == pytest.approx(-40)
    # 400 um2 of MIM at about 2 fF/um2 with the kit's low and high capacitor corners on either side
    assert 600 < low["cap_ff"] < 1000 and 600 < high["cap_ff"] < 1000
    assert high["cap_ff"] > 1.05 * low["cap_ff"]


# CORNERS FROM THE SIGN-OFF'S VARIABLES
OTHER_CORNER = dict(SIGNOFF_CORNER="integrator_hot", SIGNOFF_PROCESS="ss", SIGNOFF_VDD="1.65", SIGNOFF_TEMP="85")


def test_signoff_variables_define_a_corner_of_any_name(monkeypatch):
    for key, value in OTHER_CORNER.items():
        monkeypatch.setenv(key, value)
    assert spicerun.corner_settings("integrator_hot") == {"name": "integrator_hot", "process": "ss", "vdd": 1.65,
                                                           "temp": 85.0}


def test_signoff_variables_override_a_locked_corner_of_the_same_name(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_PROCESS", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.75")
    monkeypatch.setenv("SIGNOFF_TEMP", "40")
    assert spicerun.corner_settings("tt")["vdd"] == 1.75
    assert spicerun.corner_settings("ss_hot")["vdd"] == 1.71


def test_locked_table_serves_outside_the_signoff(monkeypatch):
    for key in OTHER_CORNER:
        monkeypatch.delenv(key, raising=False)
    assert spicerun.corner_settings("ff_cold")["temp"] == -40
    with pytest.raises(spicerun.SimulationFailed, match="unknown corner"):
        spicerun.corner_settings("integrator_hot")


@pytest.mark.parametrize("absent", ["SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS"])
def test_partial_signoff_variables_fail(monkeypatch, absent):
    for key, value in OTHER_CORNER.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv(absent)
    with pytest.raises(spicerun.SimulationFailed, match=absent):
        spicerun.corner_settings("integrator_hot")


def test_garbled_signoff_supply_fails(monkeypatch):
    for key, value in OTHER_CORNER.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_VDD", "1.65V")
    with pytest.raises(spicerun.SimulationFailed, match="unreadable"):
        spicerun.corner_settings("integrator_hot")
