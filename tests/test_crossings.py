"""Crossing list and table tests."""
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "crossings"
SCRIPT = ROOT / "benches" / "crossings.py"
spec = importlib.util.spec_from_file_location("crossings_bench", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
sys.modules["crossings_bench"] = crossings
spec.loader.exec_module(crossings)

MANIFEST = {"started": "2026-12-23 00:00 UTC", "ended": "2026-12-23 00:10 UTC", "commit": "0000000", "jobs": 2}


def report(name):
    print(f"test_crossings: {name}", file=sys.stderr)


def listing():
    return crossings.read_list(CASES / "list.toml", CASES / "limits.toml")


def figure(benches, bench, name):
    return next(item for item in next(b for b in benches if b["name"] == bench)["figures"] if item["name"] == name)


# List

def test_project_list_reads_with_the_specification_limits():
    report("project list")
    cases, benches = crossings.read_list()
    assert len(cases) == 7
    assert [bench["name"] for bench in benches][:2] == ["ring", "ring_powerup"]
    assert figure(benches, "ring", "fmin_ghz")["max"] == 5.0
    assert figure(benches, "ring", "fmax_ghz")["min"] == 7.75
    assert figure(benches, "ring", "drift_margin_min_pct")["min"] == 2


def test_list_takes_cases_settings_and_row_limits():
    report("list parsing")
    cases, benches = listing()
    assert [case["name"] for case in cases] == ["ss_cold", "ff_low_supply"]
    assert cases[1]["at"] == {"vdd": 0.665, "rscale": 1.2}
    band_low = figure(benches, "ring", "fmin_ghz")
    assert (band_low["min"], band_low["max"], band_low["unit"]) == (None, 5.0, "GHz")
    assert figure(benches, "ring", "overlap_min_pct")["min"] == 3
    assert figure(benches, "pump", "reset_width_ps")["min"] == 30
    assert [bench["slots"] for bench in benches] == [1, 2]


def test_command_gives_each_setting_its_own_at():
    report("signoff sim command")
    cases, benches = listing()
    line = crossings.command(cases[1], benches[1], "out")
    assert line[:8] == ["signoff", "sim", "signoff/garvane.toml", "pump", "--corner", "ff", "--out", "out"]
    assert line[8:] == ["--at", "vdd=0.665", "--at", "rscale=1.2"]


@pytest.mark.parametrize("name", ["unknown_key", "no_limits", "row_with_limits", "unknown_row", "min_above_max",
                                  "twice"])
def test_bad_list_fails(name):
    report(f"bad list {name}")
    with pytest.raises(crossings.ListError):
        crossings.read_list(CASES / f"bad_{name}.toml", CASES / "limits.toml")


def test_missing_list_fails():
    report("missing list")
    with pytest.raises(crossings.ListError):
        crossings.read_list(CASES / "absent.toml", CASES / "limits.toml")


def test_selection_keeps_the_list_order_and_refuses_unknown_names():
    report("selection")
    cases, benches = listing()
    assert [bench["name"] for bench in crossings.select(benches, "pump,ring", "bench")] == ["ring", "pump"]
    assert crossings.select(cases, "", "case") == cases
    with pytest.raises(crossings.ListError):
        crossings.select(benches, "ring,ring_powerup", "bench")


# Judging

def test_judge_marks_both_sides_of_a_window():
    report("window")
    _, benches = listing()
    reset = figure(benches, "pump", "reset_width_ps")
    assert crossings.judge(reset, {"reset_width_ps": 35.0})[1] == "met"
    assert crossings.judge(reset, {"reset_width_ps": 40.5})[1] == "missed"
    assert crossings.judge(reset, {"reset_width_ps": 29.5})[1] == "missed"
    assert crossings.judge(reset, {"reset_width_ps": float("nan")})[1] == "missed"


def test_judge_keeps_a_strict_limit_strict():
    report("strict limit")
    _, benches = listing()
    step = figure(benches, "pump", "step_max_pct")
    assert crossings.judge(step, {"step_max_pct": 6.49})[1] == "met"
    assert crossings.judge(step, {"step_max_pct": 6.5})[1] == "missed"


def test_one_figure_judged_against_two_limits():
    report("drift against both limits")
    _, benches = listing()
    ring = next(bench for bench in benches if bench["name"] == "ring")
    budget, widest = [item for item in ring["figures"] if item["name"] == "drift_pct"]
    assert crossings.judge(budget, {"drift_pct": 2.4})[1] == "missed"
    assert crossings.judge(widest, {"drift_pct": 2.4})[1] == "met"
    assert crossings.judge(widest, {"drift_pct": 3.1})[1] == "missed"


def test_judge_reports_an_absent_figure_and_a_shown_one():
    report("absent and shown")
    _, benches = listing()
    assert crossings.judge(figure(benches, "ring", "fmin_ghz"), {"fmax_ghz": 4.0}) == (None, "absent", "")
    assert crossings.judge(figure(benches, "ring", "search_threshold"), {"search_threshold": 240})[1] == "shown"


def test_judge_takes_a_row_verdict_from_signoff():
    report("row verdict from signoff")
    _, benches = listing()
    band_low = figure(benches, "ring", "fmin_ghz")
    assert crossings.judge(band_low, {"fmin_ghz": 4.0}, {"band_low": "missed on the schematic"})[1] == "missed"
    assert crossings.judge(band_low, {"fmin_ghz": 4.0}, {"band_overlap": "missed on the schematic"})[1] == "met"
    assert crossings.judge(band_low, {"fmin_ghz": 5.5}, {})[1] == "missed"


# Run folders

def test_run_figures_reads_the_command_log():
    report("command log")
    values = crossings.run_figures(CASES / "runs" / "ss_cold" / "pump", "pump")
    assert values == {"step_max_pct": 5.9, "reset_width_ps": 41.0}


def test_garbled_log_fails():
    report("garbled log")
    with pytest.raises(ValueError):
        crossings.run_figures(CASES / "garbled", "pump")


def test_row_verdicts_read_signoff_output():
    report("signoff output")
    assert crossings.row_verdicts(CASES / "runs" / "ff_low_supply" / "ring") == {
        "band_low": "missed on the schematic", "band_overlap": "met on the schematic"}
    assert crossings.row_verdicts(CASES / "runs" / "ss_cold" / "divider") == {}


def test_missed_rows_alone_are_no_failed_run(tmp_path):
    report("exit of signoff sim")
    runs = CASES / "runs"
    assert crossings.rows_explain(0, runs / "ss_cold" / "ring", "ring")
    assert crossings.rows_explain(1, runs / "ff_low_supply" / "ring", "ring")
    assert not crossings.rows_explain(2, runs / "ff_low_supply" / "ring", "ring")
    assert not crossings.rows_explain(1, runs / "ff_low_supply" / "pump", "pump")
    assert not crossings.rows_explain(1, runs / "ss_cold" / "ring", "ring")
    (tmp_path / "signoff.log").write_text("row band_low, met on the schematic: 4 GHz\n")
    assert not crossings.rows_explain(1, tmp_path, "ring")


def test_failure_reason_prefers_signoff_line_and_falls_back_to_logs(tmp_path):
    report("failure reason")
    assert crossings.last_error(CASES / "runs" / "ff_low_supply" / "pump", "pump") == (
        "pump: step_max_pct = 6.5: a step between codes in use is not under 6.5 %")
    (tmp_path / "signoff.log").write_text("SIGNOFF ERROR: there is no bench ring_powerup\n")
    assert crossings.last_error(tmp_path, "ring_powerup") == "SIGNOFF ERROR: there is no bench ring_powerup"
    (tmp_path / "signoff.log").write_text("ngspice: Error: Transient op failed\nfinished\n")
    assert crossings.last_error(tmp_path, "pump") == "ngspice: Error: Transient op failed"


def test_missing_run_folder_fails():
    report("missing run folder")
    with pytest.raises(FileNotFoundError):
        crossings.run_figures(CASES / "runs" / "ss_cold" / "divider", "divider")


def test_table_marks_misses_and_failed_runs(tmp_path):
    report("table")
    cases, benches = listing()
    output = tmp_path / "crossings.rst"
    listed = {"cases": [case["name"] for case in cases], "benches": ["ring", "ring_powerup", "pump"]}
    errors = crossings.write_table(output, cases, benches, CASES / "runs", MANIFEST, listed)
    text = output.read_text()

    # The pump failed at ff_low_supply and printed no reset pulse there
    assert errors == ["pump at ff_low_supply: signoff sim exited 1 (pump: step_max_pct = 6.5: a step "
                      "between codes in use is not under 6.5 %)"]
    assert "6.5 missed, run failed" in text
    assert "failed run" in text
    assert "The run at ff_low_supply failed (signoff sim exited 1)" in text
    assert "ring_powerup" in text and "left out" in text

    # A row and a budget missed, and the drift against both of its limits
    assert "5.2 missed" in text
    assert "2.4 missed" in text and "2.4 met" in text
    assert "41 missed" in text
    assert ("At ff_low_supply the lowest frequency (band_low) is 5.2 GHz against at most 5 GHz and the "
            "band drift is 2.4 % against at most 1.5 %.") in text
    assert "commit 0000000" in text and "13.5 minutes of CPU" in text


def test_table_of_a_clean_run_has_no_error(tmp_path):
    report("clean table")
    cases, benches = listing()
    output = tmp_path / "crossings.rst"
    ring = [bench for bench in benches if bench["name"] == "ring"]
    ring[0]["figures"] = [item for item in ring[0]["figures"] if item["name"] != "fmin_ghz"]
    listed = {"cases": ["ss_cold"], "benches": ["ring"]}
    errors = crossings.write_table(output, cases[:1], ring, CASES / "runs", MANIFEST, listed)
    assert errors == []
    assert "Every judged figure is met at every case run." in output.read_text()


def test_table_names_a_run_that_never_ran(tmp_path):
    report("run not made")
    cases, benches = listing()
    listed = {"cases": ["ss_cold"], "benches": ["pump"]}
    missing = [{**benches[1], "name": "divider"}]
    errors = crossings.write_table(tmp_path / "table.rst", cases[:1], missing, CASES / "runs", MANIFEST, listed)
    assert errors[0] == "divider at ss_cold: not run"
    assert "failed run" in (tmp_path / "table.rst").read_text()
