import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "flow" / "sparrow_ctrl.tcl"


def tcl(command):
    """Runs one command of the flow script's procedures; returns its result or raises with its error."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not installed"
    script = f"source {{{SCRIPT}}}\nif {{[catch {{{command}}} result]}} {{puts stderr $result; exit 1}}\nputs $result\n"
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60, cwd=ROOT)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip() or "tclsh failed")
    return result.stdout.strip()


def parse(procedure, *paths, side=""):
    arguments = " ".join(f"[read_text {{{path}}}]" for path in paths)
    return tcl(f"{procedure} {arguments} {side}")


def edited(tmp_path, name, old, new):
    text = (CASES / name).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


# SYNTHESIS
def test_synthesis_count_and_area():
    assert parse("synthesis_cells", CASES / "flow_synth_stat.txt").split() == ["1346", "13618.060800"]


def test_synthesis_report_without_count_fails(tmp_path):
    path = edited(tmp_path, "flow_synth_stat.txt", "1346 1.36E+04 cells", "1346 1.36E+04 wires")
    with pytest.raises(RuntimeError, match="no single cell count"):
        parse("synthesis_cells", path)


# SLACK
def test_slack_of_each_corner():
    assert float(parse("worst_slack", CASES / "flow_timing_slow.log", side="max")) == 0.1526
    assert float(parse("worst_slack", CASES / "flow_timing_slow.log", side="min")) == 0.0808
    assert float(parse("worst_slack", CASES / "flow_timing_fast.log", side="max")) == 1.3353
    assert float(parse("worst_slack", CASES / "flow_timing_fast.log", side="min")) == 0.1473


def test_negative_slack_keeps_its_sign(tmp_path):
    path = edited(tmp_path, "flow_timing_slow.log", "worst slack max 0.1526", "worst slack max -0.1526")
    assert float(parse("worst_slack", path, side="max")) == -0.1526


def test_slack_without_paths_fails(tmp_path):
    path = edited(tmp_path, "flow_timing_slow.log", "worst slack max 0.1526", "worst slack max INF")
    with pytest.raises(RuntimeError, match="not a number"):
        parse("worst_slack", path, side="max")


def test_missing_or_repeated_slack_fails(tmp_path):
    missing = edited(tmp_path, "flow_timing_fast.log", "worst slack min 0.1473\n", "")
    with pytest.raises(RuntimeError, match="no single worst min slack"):
        parse("worst_slack", missing, side="min")
    repeated = edited(tmp_path, "flow_timing_slow.log", "worst slack max 0.1526", "worst slack max 0.1526\nworst slack max 0.2")
    with pytest.raises(RuntimeError, match="no single worst max slack"):
        parse("worst_slack", repeated, side="max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(RuntimeError, match="missing report"):
        parse("worst_slack", tmp_path / "slow.log", side="max")


def test_constraints_complete():
    parse("check_setup_clean", CASES / "flow_timing_slow.log")
    parse("check_setup_clean", CASES / "flow_timing_fast.log")


def test_unconstrained_endpoints_fail():
    with pytest.raises(RuntimeError, match="input ports missing set_input_delay"):
        parse("check_setup_clean", CASES / "flow_timing_unconstrained.log")


def test_design_area():
    assert parse("design_area", CASES / "flow_timing_slow.log").split() == ["17050", "38"]


# DERATE
def test_derate_read_back():
    assert float(parse("derate_pct", CASES / "flow_derate.sdc")) == 5.0


@pytest.mark.parametrize("early, late, expected", [
    ("0.9500", "1.0800", 5.0),
    ("0.9200", "1.0500", 5.0),
    ("0.9000", "1.1000", 10.0),
    ("0.9700", "1.0500", 3.0),
    ("0.9500", "1.0250", 2.5),
])
def test_derate_takes_the_smaller_margin(tmp_path, early, late, expected):
    path = tmp_path / "derate.sdc"
    path.write_text(f"set_timing_derate -early {early}\nset_timing_derate -late {late}\n")
    assert float(parse("derate_pct", path)) == expected


def test_derate_on_cells_alone_fails(tmp_path):
    path = tmp_path / "derate.sdc"
    path.write_text("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n")
    with pytest.raises(RuntimeError, match="net_delay"):
        parse("derate_pct", path)


def test_derate_by_type_takes_the_smaller(tmp_path):
    path = tmp_path / "derate.sdc"
    path.write_text("set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
                    "set_timing_derate -net_delay -early 0.9800\nset_timing_derate -net_delay -late 1.0500\n")
    assert float(parse("derate_pct", path)) == 2.0


def test_missing_late_derate_fails(tmp_path):
    path = edited(tmp_path, "flow_derate.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(RuntimeError, match="no early and late derate"):
        parse("derate_pct", path)


# ROUTE
def test_route_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert parse("route_violations", CASES / "flow_route.log", report) == "0"


def test_route_count_matches_report(tmp_path):
    log = edited(tmp_path, "flow_route.log", "Number of violations = 0.", "Number of violations = 7.")
    assert parse("route_violations", log, CASES / "flow_route_drc.rpt") == "7"


def test_route_count_against_empty_report_fails(tmp_path):
    log = edited(tmp_path, "flow_route.log", "Number of violations = 0.", "Number of violations = 7.")
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(RuntimeError, match="counts 7 violations, its report lists 0"):
        parse("route_violations", log, report)


def test_route_log_without_count_fails(tmp_path):
    log = tmp_path / "5_2_route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    with pytest.raises(RuntimeError, match="no violation count"):
        parse("route_violations", log, CASES / "flow_route_drc.rpt")


# ANTENNAS
def test_antennas_clean():
    assert parse("antenna_violations", CASES / "flow_timing_slow.log") == "0"


def test_antenna_nets_counted(tmp_path):
    path = edited(tmp_path, "flow_timing_slow.log", "Found 0 net violations", "Found 2 net violations")
    path.write_text(path.read_text().replace("Found 0 pin violations", "Found 3 pin violations"))
    assert parse("antenna_violations", path) == "2"


def test_antenna_check_missing_or_inconsistent_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no single antenna check"):
        parse("antenna_violations", CASES / "flow_timing_fast.log")
    path = edited(tmp_path, "flow_timing_slow.log", "Found 0 pin violations", "Found 2 pin violations")
    with pytest.raises(RuntimeError, match="0 nets and 2 pins"):
        parse("antenna_violations", path)


# CROSSINGS
def test_crossings_through_sync2():
    found = tcl(f"join [crossings [read_text {{{CASES / 'flow_crossings.log'}}}]] \\n").splitlines()
    assert len(found) == 6
    assert "counter.sync_request.q1$_DFF_PN0_/D" in found


def test_crossing_into_logic_fails(tmp_path):
    path = edited(tmp_path, "flow_crossings.log", "loads counter.sync_div16_beat.q$_DFF_PN0_/D@clk",
                  "loads counter.sync_div16_beat.q$_DFF_PN0_/D@clk,counter.div16_seen$_DFF_PN0_/D@clk")
    with pytest.raises(RuntimeError, match="not one flop of clk"):
        parse("crossings", path)


def test_crossing_into_the_wrong_clock_fails(tmp_path):
    path = edited(tmp_path, "flow_crossings.log", "counter.sync_request.q$_DFF_PN0_/D@div16",
                  "counter.sync_request.q$_DFF_PN0_/D@clk")
    with pytest.raises(RuntimeError, match="not one flop of div16"):
        parse("crossings", path)


def test_crossing_on_a_gate_fails(tmp_path):
    path = edited(tmp_path, "flow_crossings.log", "crossing div16 clk counter.sync_div16_beat.q1$_DFF_PN0_/D",
                  "crossing div16 clk _1110_/Y")
    with pytest.raises(RuntimeError, match="not on a flop's D"):
        parse("crossings", path)


def test_incomplete_crossing_log_fails(tmp_path):
    path = edited(tmp_path, "flow_crossings.log", "crossings done\n", "")
    with pytest.raises(RuntimeError, match="incomplete"):
        parse("crossings", path)


# SOURCES
def test_sources_from_the_cosimulation_list():
    files = tcl(f"rtl_sources {{{ROOT}}}").split()
    assert files[0].endswith("rtl/sync2.sv") and files[-1].endswith("rtl/sparrow_ctrl.sv")


def test_source_missing_from_rtl_fails(tmp_path):
    (tmp_path / "model").mkdir()
    (tmp_path / "rtl").mkdir()
    (tmp_path / "rtl" / "sync2.sv").write_text("")
    (tmp_path / "model" / "cosim.py").write_text('SOURCES = ["sync2.sv",\n           "gone.sv"]\n')
    with pytest.raises(RuntimeError, match="gone.sv"):
        tcl(f"rtl_sources {{{tmp_path}}}")


# CPU TIME
def test_cpu_time_counts_children():
    before, after = tcl("concat [cpu_seconds] [exec sh -c {i=0; while [ $i -lt 300000 ]; do i=$((i+1)); done}] "
                        "[cpu_seconds]").split()
    assert float(after) - float(before) > 0.2


# PIN ACCESS IN THE DETAILED ROUTE
HOOK = ROOT / "flow" / "pre_detail_route.tcl"
STUB = """
namespace eval ord { proc get_db_block {} { return block } }
proc block {method} { return [dict keys $::cells] }
proc env_var_exists_and_non_empty {name} { expr {[info exists ::env($name)] && $::env($name) ne ""} }
proc detailed_route {args} { lappend ::calls $args }
proc add_cell {name pins} {
    dict set ::cells $name $pins
    proc $name {method} "cell $name \\$method"
    foreach {pin net type points} $pins {
        proc $net {method} [list string match special* $net]
        proc $name/$pin {method} "pin $name $pin \\$method"
        proc $name/$pin/term {method} [list return $pin]
    }
}
proc cell {name method} {
    switch $method {
        getName { return $name }
        getITerms { return [lmap {pin net type points} [dict get $::cells $name] {string cat $name/$pin}] }
    }
}
proc pin {name pin method} {
    foreach {p net type points} [dict get $::cells $name] {
        if {$p ne $pin} continue
        switch $method {
            getNet { return $net }
            getSigType { return $type }
            getPrefAccessPoints { return $points }
            getMTerm { return $name/$pin/term }
        }
    }
}
set ::cells {}
set ::calls {}
set ::env(DETAILED_ROUTE_ARGS) "-droute_end_iter 64 -verbose 1"
add_cell _0101_ {A net1 SIGNAL ap1 B net2 SIGNAL ap2 X net3 SIGNAL ap3 VPWR VPWR POWER {}}
add_cell _0102_ {A net3 SIGNAL ap4 Y NULL SIGNAL {}}
add_cell _0103_ {HI special_tie SIGNAL {}}
"""


def route_with_hook(steps, before=""):
    """Sources the hook over a stub block (changed first by the Tcl in before), runs the Tcl steps and
    returns the arguments of each stock detailed_route call and the final DETAILED_ROUTE_ARGS."""
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is not installed"
    script = (STUB + before + f"\nsource {{{HOOK}}}\n" + steps +
              "\nputs [join $::calls \\n]\nputs \"env $::env(DETAILED_ROUTE_ARGS)\"\n")
    result = subprocess.run([tclsh], input=script, capture_output=True, text=True, timeout=60, cwd=ROOT)
    if result.returncode != 0:
        raise RuntimeError(result.stderr.strip() or "tclsh failed")
    lines = result.stdout.strip().splitlines()
    calls = [line.split() for line in lines if line.startswith("-")]
    return calls, lines[-1].split()[1:]


def test_stored_access_points_reused():
    calls, arguments = route_with_hook("detailed_route {*}$::env(DETAILED_ROUTE_ARGS)")
    assert arguments.count("-no_pin_access") == 1
    assert calls == [["-droute_end_iter", "64", "-verbose", "1", "-no_pin_access"]]


def test_diode_from_global_route_computes_them():
    calls, arguments = route_with_hook("detailed_route {*}$::env(DETAILED_ROUTE_ARGS)",
                                       before="add_cell ANTENNA_1 {DIODE net3 SIGNAL {}}")
    assert arguments == ["-droute_end_iter", "64", "-verbose", "1"]
    assert calls == [arguments]


def test_flag_given_by_hand_dropped_for_a_cell_without_access_points():
    calls, arguments = route_with_hook("detailed_route -verbose 1 -no_pin_access",
                                       before="add_cell ANTENNA_1 {DIODE net3 SIGNAL {}}")
    assert calls == [["-verbose", "1"]]


def test_diode_after_first_route_computes_them_again():
    calls, arguments = route_with_hook(
        "detailed_route {*}$::env(DETAILED_ROUTE_ARGS)\n"
        "add_cell ANTENNA_1 {DIODE net3 SIGNAL {}}\n"
        "detailed_route {*}$::env(DETAILED_ROUTE_ARGS)")
    assert calls[0][-1] == "-no_pin_access"
    assert "-no_pin_access" not in calls[1]


def test_route_hooks_in_config(tmp_path):
    path = tmp_path / "config.mk"
    tcl(f"write_config {{{path}}} {{{ROOT}}} {{}}")
    lines = path.read_text().splitlines()
    assert f"export PRE_DETAIL_ROUTE_TCL = {HOOK}" in lines
    assert f"export PRE_GLOBAL_ROUTE_TCL = {ROOT / 'flow' / 'pre_global_route.tcl'}" in lines


# ALLOCATOR
def test_allocator_preloaded_once(tmp_path):
    library = tmp_path / "libjemalloc.so.2"
    library.write_text("")
    result = tcl(f"set ::env(LD_PRELOAD) /lib/other.so\n"
                 f"preload_allocator {{{library}}}\npreload_allocator {{{library}}}\nset ::env(LD_PRELOAD)")
    assert result.split() == [str(library), "/lib/other.so"]


def test_allocator_missing_keeps_glibc(tmp_path):
    result = tcl(f"unset -nocomplain ::env(LD_PRELOAD)\nlist [preload_allocator {{{tmp_path / 'none.so'}}}] "
                 "[info exists ::env(LD_PRELOAD)]")
    assert result.split() == ["glibc", "0"]
