import json
import pathlib
import shutil
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402

RUN = ROOT / "tests" / "cases" / "datasheet_run" / "sparrow"


def test_run_is_read_with_every_value():
    data = datasheet.read_run(RUN)
    assert data["verdict"] == "OPEN"
    assert len(data["values"]) == 7
    assert data["values"][1] == {"row": "spur", "where": "ss_hot", "value": -40.0, "unit": "dBc",
                                 "netlist": "schematic"}


def test_worst_sample_at_each_corner_in_both_orders():
    values = datasheet.read_run(RUN)["values"]
    assert datasheet.corner_figures({"name": "quadrature", "max": 4}, values) == {"tt": 3.25}
    assert datasheet.corner_figures({"name": "quadrature", "max": 4}, values[::-1]) == {"tt": 3.25}
    assert datasheet.corner_figures({"name": "quadrature", "min": 0}, values) == {"tt": 0.5}
    assert datasheet.corner_figures({"name": "spur", "max": -35}, values) == {"tt": -52.5, "ss_hot": -40.0}


def test_worst_of_a_two_sided_row_is_the_nearer_bound():
    spec = {"min": 4, "max": 7}
    assert datasheet.worse(spec, [5.2, 4.7, 5.5]) == 4.7
    assert datasheet.worse(spec, [5.5, 6.8, 4.7]) == 6.8
    assert datasheet.worse(spec, [3.9, 6.8]) == 3.9
    assert datasheet.worse({"min": 8, "max": 8}, [8, 9, 8]) == 9


def test_status_follows_the_run_and_the_pending_list():
    data = datasheet.read_run(RUN)
    assert datasheet.status({"name": "spur", "max": -35}, "sparrow", data, {}) == "met"
    assert datasheet.status({"name": "bandwidth", "min": 4, "max": 7}, "sparrow", data, {}) == "failed"
    pending = {"sparrow:spec:bandwidth": "reason"}
    assert datasheet.status({"name": "bandwidth", "min": 4}, "sparrow", data, pending) == "open, in the pending list"
    assert datasheet.status({"name": "spur", "max": -45, "stretch": True}, "sparrow", data, {}) == "missed (stretch)"
    assert datasheet.status({"name": "spur", "max": -35, "stretch": True}, "sparrow", data, {}) == "met (stretch)"
    assert datasheet.status({"name": "jitter", "max": 12}, "sparrow", data, {}) == "not in the recorded run"


def test_limits_are_written_out():
    assert datasheet.limit_text({"min": 4, "max": 7}) == "at least 4, at most 7"
    assert datasheet.limit_text({"min": 8, "max": 8}) == "exactly 8"
    assert datasheet.limit_text({"max": -35}) == "at most -35"


def test_missing_run_fails(tmp_path):
    with pytest.raises(datasheet.RecordError):
        datasheet.read_run(tmp_path)


def test_garbled_value_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "sparrow")
    values = tmp_path / "sparrow" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("-52.5", "n/a"))
    with pytest.raises(datasheet.RecordError):
        datasheet.read_run(tmp_path / "sparrow")


def test_report_without_spec_check_fails(tmp_path):
    shutil.copytree(RUN, tmp_path / "sparrow")
    (tmp_path / "sparrow" / "report.json").write_text(json.dumps({"verdict": "PASS", "checks": {}}))
    with pytest.raises(datasheet.RecordError):
        datasheet.read_run(tmp_path / "sparrow")


def test_recorded_datasheet_builds():
    text = datasheet.build(ROOT / "doc" / "record")
    assert text.startswith("# sparrow-lock datasheet")
    assert datasheet.GENERATED in text


def test_summary_gives_the_worst_corner_in_both_orders():
    data = datasheet.read_run(RUN)
    rows = [{"name": "spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc", "about": "spur"},
            {"name": "bandwidth", "figure": "model.bandwidth_mhz", "min": 4, "max": 7, "unit": "MHz",
             "about": "bandwidth"}]
    lines = datasheet.summary(rows, "sparrow", data, {})
    assert lines[2] == f"| spur | at most -35 | -40 dBc | ss_hot | {datasheet.source('loop.spur_dbc')} | met |"
    assert lines[3].startswith("| bandwidth | at least 4, at most 7 | 3.9 MHz | ff_cold |")
    data["values"].reverse()
    assert datasheet.summary(rows, "sparrow", data, {})[2:] == lines[2:]


# SOURCES OF THE LOOP BENCH'S TWO RUNS
CONFIGURATION = {
    "cell": [{"name": "ring", "extracted": "r.spice"}, {"name": "sc_filter", "extracted": "f.spice"}],
    "bench": [{"name": "loop", "cell": ["pfd", "sc_filter", "ring", "buffer", "tspc_div2", "duty_mon"]},
              {"name": "quad", "deck": "q.sp", "cell": ["ring", "buffer"]}],
}


@pytest.mark.parametrize("figure", ["loop.locked_cycles", "loop.agree_peak_pct", "loop.agree_small_settle_pct"])
def test_settling_figures_name_their_behavioural_ring(figure):
    text = datasheet.source(figure, CONFIGURATION)
    assert text.startswith("settling run") and "ring and divide-by-8 behavioural" in text
    assert "sc_filter extracted" in text and "pfd schematic" in text
    assert "ring extracted" not in text and "buffer" not in text


@pytest.mark.parametrize("figure", ["loop.spur_dbc", "loop.power_mw", "loop.correction_sign"])
def test_lock_check_figures_are_the_whole_transistor_loop(figure):
    text = datasheet.source(figure, CONFIGURATION)
    assert text.startswith("lock checks") and "behavioural" not in text
    assert "ring, sc_filter extracted" in text and "buffer, duty_mon, pfd, tspc_div2 schematic" in text


def test_a_bench_without_drawn_cells_is_schematic():
    assert datasheet.source("quad.spacing_error_deg", {"bench": CONFIGURATION["bench"]}) == \
        "transistors, buffer, ring schematic"


# RECORDED WHOLE-LOOP RUNS
def test_whole_loop_runs_are_tabled_with_their_commits(tmp_path):
    (tmp_path / "loop_full_tt.json").write_text(json.dumps(
        {"commit": "abc1234", "locked_cycles": 48, "static_offset_ps": -61.26, "spur_dbc": -52.04, "power_mw": 5.3,
         "band": 8, "pump_code": 6, "cpu_s": 611.2}))
    (tmp_path / "loop_full_ss_hot.json").write_text(json.dumps(
        {"commit": "abc1234", "locked_cycles": 3, "static_offset_ps": 900.0, "band": 11, "pump_code": 7,
         "cpu_s": 700}))
    lines = datasheet.loop_full_table(tmp_path)
    assert lines[2] == "| tt | abc1234 | 48 | -61.3 | -52.0 | 5.30 | 8 | 6 | 611 |"
    assert lines[3] == "| ss_hot | abc1234 | 3 | 900.0 | none | none | 11 | 7 | 700 |"
    assert len(lines) == 4


def test_no_whole_loop_run_is_said(tmp_path):
    assert datasheet.loop_full_table(tmp_path) == ["No run of make loop-full is recorded."]


def test_garbled_whole_loop_run_fails(tmp_path):
    (tmp_path / "loop_full_ff_cold.json").write_text("{\"commit\": ")
    with pytest.raises(datasheet.RecordError):
        datasheet.loop_full_table(tmp_path)


# LOCKED LOOP AGAINST THE MODEL
LOOP_ROWS = [{"name": "loop_bandwidth_low", "min": 4}, {"name": "loop_bandwidth_high", "max": 7},
             {"name": "loop_phase_margin", "min": 50}]


def band_figures(bandwidth, margin, code=4):
    return {"pump_code": code, "up_bandwidth_mhz": bandwidth, "down_bandwidth_mhz": bandwidth + 0.1,
            "model_bandwidth_mhz": 4.5, "up_phase_margin_deg": margin, "down_phase_margin_deg": margin + 0.5,
            "model_phase_margin_deg": 56.0, "pump_slope_at_lock_ua": 30.0, "model_pump_slope_ua": 47.0}


def test_bench_log_figures_are_read(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("corner ff_cold: process ff\nband5_pump_code = 4\nband5_up_bandwidth_mhz = 2.896\ncpu_s = 12\n")
    assert datasheet.bench_figures(log) == {"band5_pump_code": 4.0, "band5_up_bandwidth_mhz": 2.896, "cpu_s": 12.0}
    log.write_text("band5_pump_code = four\n")
    with pytest.raises(datasheet.RecordError):
        datasheet.bench_figures(log)
    with pytest.raises(datasheet.RecordError):
        datasheet.bench_figures(tmp_path / "missing.log")


def test_a_band_without_its_model_figure_fails():
    figures = {f"band5_{name}": value for name, value in band_figures(3.0, 43.0).items()}
    assert datasheet.loop_step_bands(figures)[5]["up_bandwidth_mhz"] == 3.0
    del figures["band5_up_bandwidth_mhz"]
    assert "up_bandwidth_mhz" not in datasheet.loop_step_bands(figures)[5]
    del figures["band5_model_bandwidth_mhz"]
    with pytest.raises(datasheet.RecordError):
        datasheet.loop_step_bands(figures)


def test_loop_misses_name_the_corner_and_band_in_both_orders():
    steps = {"corners": {"ff_cold": {"run": "r", "bands": {"6": band_figures(6.5, 55.0),
                                                           "5": band_figures(2.9, 43.0)}},
                         "tt": {"run": "r", "bands": {"8": band_figures(4.8, 54.0, 4)}}}}
    assert datasheet.loop_misses(steps, LOOP_ROWS) == [("ff_cold", 5, 4)]
    steps["corners"]["tt"]["bands"]["8"] = band_figures(7.2, 54.0, 5)
    assert datasheet.loop_misses(steps, LOOP_ROWS) == [("tt", 8, 5), ("ff_cold", 5, 4)]
    steps["corners"]["tt"]["bands"]["8"] = band_figures(5.0, 49.0, 5)
    assert datasheet.loop_misses(steps, LOOP_ROWS[::-1]) == [("tt", 8, 5), ("ff_cold", 5, 4)]
    unread = band_figures(5.0, 55.0, 5)
    del unread["down_bandwidth_mhz"], unread["down_phase_margin_deg"]
    steps["corners"]["tt"]["bands"]["8"] = unread
    assert datasheet.loop_misses(steps, LOOP_ROWS) == [("tt", 8, 5), ("ff_cold", 5, 4)]
    assert datasheet.loop_misses(None, LOOP_ROWS) == []


def test_model_rows_give_way_to_the_locked_loop():
    data = datasheet.read_run(RUN)
    misses = [("ff_cold", 5, 4)]
    spur = {"name": "spur", "max": -35}
    assert datasheet.status(spur, "sparrow", data, {}, misses) == "met"
    margin = {"name": "phase_margin", "min": 50}
    assert datasheet.status(margin, "sparrow", data, {}, misses) == (
        "fails at ff_cold on band 5, code 4, in the locked loop; the model's figure does not hold there")
    reach = {"name": "reachable_phase_margin", "min": 50}
    assert datasheet.loop_note(reach, misses, "met") == (
        "met; the ff_cold figure is the model's, and the locked loop fails there on band 5, code 4")
    assert datasheet.loop_note(reach, [], "met") is None
