import os
import pathlib
import re
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import spicerun  # noqa: E402


def test_unknown_kit_is_refused(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.corner_header("tt")


def test_unknown_corner_is_refused():
    with pytest.raises(spicerun.SimulationFailed):
        spicerun.corner_header("nocorner")


def test_header_follows_the_corner():
    header = spicerun.corner_header("ss_hot")
    assert "parameters_fet_ss.spice" in header and "res_high__cap_high.spice" in header
    assert ".temp 125" in header and ".param vdd=1.71" in header


def test_loop_bench_fails_on_a_netlist_that_does_not_simulate(tmp_path):
    # An lvt device narrower than the kit's smallest bin has no model, so ngspice stops.
    cells = "\n".join(path.read_text() for path in sorted((ROOT / "build" / "netlist").glob("*.spice")))
    broken, count = re.subn(r"(sky130_fd_pr__nfet_01v8_lvt\s+L=\S+\s+W=)\S+", r"\g<1>0.3", cells, count=1, flags=re.I)
    assert count == 1, "no lvt device to break"
    (tmp_path / "cells.spice").write_text(broken)
    (tmp_path / "header.spice").write_text(spicerun.corner_header("tt"))
    env = dict(os.environ, SIGNOFF_HEADER=str(tmp_path / "header.spice"), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8")
    done = subprocess.run([sys.executable, str(ROOT / "scripts" / "loop_bench.py")], env=env, cwd=ROOT,
                          capture_output=True, text=True, timeout=600)
    assert done.returncode != 0
    assert "loop bench failed" in done.stderr
    assert "could not find a valid modelname" in (tmp_path / "run" / "ring_probe.log").read_text()


@pytest.mark.parametrize("line", ["Error: no such vector v(x)", "freq_hz = failed", "t_last  when(WHEN) : out of interval; .meas tran failed!",
                                  "doAnalyses: TRAN:  Timestep too small", "could not find a valid modelname"])
def test_failure_lines_are_recognised(line):
    assert spicerun.FAILURE.search(line)


@pytest.mark.parametrize("line", ["freq_hz             =  8.12115e+08", "Note: Starting dynamic gmin stepping",
                                  "tpd = 1.9e-10 targ= 1.2e-09 trig= 1.0e-09"])
def test_ordinary_lines_pass(line):
    assert not spicerun.FAILURE.search(line)


def test_bias_nodes_take_ports_and_inner_nets_but_not_ibias():
    import loop_bench
    cells = """.subckt bias en ref vbp_cp vbn_cp vbn ibias vmid vdd vss
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XM2 ibias vbn
+ vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
XC1 filter vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends
.subckt ring vctrl p0 vdd vss
XM1 p0 vctrl vss vss sky130_fd_pr__nfet_01v8 L=1 W=2
.ends
"""
    assert loop_bench.bias_nodes(cells) == ["vbp_cp", "vbn_cp", "vbn", "vmid", "xbias.filter"]


def test_bias_nodes_need_the_bias_cell():
    import loop_bench
    with pytest.raises(spicerun.SimulationFailed):
        loop_bench.bias_nodes(".subckt ring vctrl p0 vdd vss\n.ends\n")


def test_bias_preset_names_nodes_inside_the_core(tmp_path):
    import loop_bench
    (tmp_path / "bias_state.txt").write_text(" time v(vbn) v(xbias.filter)\n 0 0.7 1.0\n 1e-9 0.78 1.2\n")
    assert loop_bench.bias_preset(tmp_path) == "v(xcore.vbn)=0.78000 v(xcore.xbias.filter)=1.20000"
