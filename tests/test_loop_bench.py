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
