# ----------------------------------------------------------------------
# test_performance.py  signoff agreement, CI log and CI budget
# ----------------------------------------------------------------------

import json

import pytest

from cinder_shift import performance

from cinder_shift.performance import (ReportError, Searches, Step, constraint_record, cost_record, option_scale,
                                      probe_budget_ms, session_rows, signoff_agreement, step8_rows, step8_searches,
                                      timed_steps)


def report(tmp_path, items, figures=None):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": items}}, "figures": figures or {}}))
    return path


def item(name, table_ps, ngspice_ps):
    return {"name": name, "status": "pass", "table_ps": table_ps, "ngspice_ps": ngspice_ps}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_difference_in_either_order(tmp_path, order):
    # each table against the largest state: 101 against 100 ps is 1%; 204 against 200 ps is 2% and 4 ps
    states = [[100.0, 60.0], [200.0, 150.0]]
    items = [item("c/tt_fresh/delay/A-Y/rise", 101.0, [states[0][k] for k in order]),
             item("c/tt_fresh/slew/A-Y/rise", 204.0, [states[1][k] for k in order])]
    found = signoff_agreement(report(tmp_path, [items[k] for k in order]))
    assert found["count"] == 2
    assert found["worst_pct"] == pytest.approx(2.0, rel=1e-9)
    assert found["worst_ps"] == pytest.approx(4.0, rel=1e-9)
    assert found["median_pct"] == pytest.approx(1.5, rel=1e-9)
    assert found["worst_item"] == "c/tt_fresh/slew/A-Y/rise"


def test_a_table_equal_to_its_largest_state_agrees_however_far_the_others_lie(tmp_path):
    found = signoff_agreement(report(tmp_path, [item("c/tt_fresh/delay/CIN-SUM~pos/fall", 516.931, [330.4, 516.923])]))
    assert found["worst_ps"] == pytest.approx(0.008, rel=1e-6)


@pytest.mark.parametrize("states", [[330.4, 516.9], [516.9, 330.4]])
@pytest.mark.parametrize("table_ps, difference_ps", [(516.9, 0.0), (330.4, 186.5)])
def test_a_range_is_compared_at_its_larger_end_in_either_order(tmp_path, states, table_ps, difference_ps):
    found = signoff_agreement(report(tmp_path, [item("c/tt_fresh/delay/CIN-SUM~pos/fall", table_ps, states)]))
    assert found["worst_ps"] == pytest.approx(difference_ps, abs=1e-9)


@pytest.mark.parametrize("changes", [{"ngspice_ps": []}, {"ngspice_ps": None}, {"ngspice_ps": ["x"]},
                                     {"table_ps": None}])
def test_an_item_without_its_values_fails(tmp_path, changes):
    broken = {**item("c/tt_fresh/slew/A-Y/rise", 100.0, [100.0]), **changes}
    with pytest.raises(ReportError, match="c/tt_fresh/slew/A-Y/rise gives no table or ngspice value"):
        signoff_agreement(report(tmp_path, [broken]))


@pytest.mark.parametrize("pending, count, left_out, worst_pct", [
    ("tool: signoff hangs another load", 1, 1, 0.0),
    ("a row of the project's own", 2, 0, 50.0),
])
def test_items_on_tool_rows_are_counted_and_left_out(tmp_path, pending, count, left_out, worst_pct):
    items = [item("c/tt_fresh/delay/A-Y/rise", 100.0, [100.0]),
             {**item("e/tt_fresh/slew/A-Z/rise", 43.9, [87.8]), "status": "fail", "pending": pending}]
    found = signoff_agreement(report(tmp_path, items))
    assert (found["count"], found["left_out"]) == (count, left_out)
    assert found["worst_pct"] == pytest.approx(worst_pct)


def test_between_points_and_other_corners_left_out_unless_asked(tmp_path):
    items = [item("c/tt_fresh/delay/A-Y/rise", 100.0, [100.0]),
             item("c/tt_fresh/delay/A-Y/rise/between", 150.0, [100.0]),
             item("c/tt_aged_155mV/delay/A-Y/rise", 110.0, [100.0])]
    assert signoff_agreement(report(tmp_path, items))["worst_pct"] == 0.0
    assert signoff_agreement(report(tmp_path, items), every_corner=True)["worst_pct"] == pytest.approx(10.0)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError, match="not found"):
        signoff_agreement(tmp_path / "report.json")


def test_report_without_arcs_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"liberty": {}}}))
    with pytest.raises(ReportError, match="no arcs check"):
        signoff_agreement(path)


def test_report_without_grid_points_fails(tmp_path):
    with pytest.raises(ReportError, match="no arcs items"):
        signoff_agreement(report(tmp_path, [item("c/tt_fresh/delay/A-Y/rise/between", 1.0, [1.0])]))


def test_sessions_of_only_cache_hits_fail(tmp_path):
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "sky130A" / "sessions.json").write_text(json.dumps([{"cached": True}]))
    with pytest.raises(ReportError, match="only cache hits"):
        session_rows(tmp_path, "sky130A")


# ----------------------------------------------------------------------
# CI log
# ----------------------------------------------------------------------

CI_LOG = """\
time: pytest 300.50 s wall, 250.00 s user, 20.00 s system
ci: something else
time: ci-sample 600.00 s wall, 1100.00 s user, 40.00 s system
time: signoff sky130_hd_ci 60.00 s wall, 90.00 s user, 6.00 s system
time: signoff 200.00 s wall, 300.00 s user, 12.00 s system
time: ci-paths 100.00 s wall, 150.00 s user, 6.00 s system
time: committed-paths 50.00 s wall, 45.00 s user, 3.00 s system
time: ci 1200.00 s wall, 1800.00 s user, 90.00 s system
"""


def test_ci_log_steps_are_read_with_user_and_system_time(tmp_path):
    (tmp_path / "ci.log").write_text(CI_LOG)

    steps = timed_steps(tmp_path / "ci.log")

    assert steps["ci"].wall_s == 1200.0 and steps["ci"].cpu_s == 1890.0
    assert steps["signoff sky130_hd_ci"].cpu_s == 96.0
    assert list(steps) == ["pytest", "ci-sample", "signoff sky130_hd_ci", "signoff", "ci-paths", "committed-paths",
                           "ci"]


@pytest.mark.parametrize("bad", ["time: pytest 300.50 s wall, 250.00 s user",
                                 "time: pytest abc s wall, 250.00 s user, 20.00 s system"])
def test_garbled_time_line_fails(tmp_path, bad):
    (tmp_path / "ci.log").write_text(CI_LOG.replace(CI_LOG.splitlines()[0], bad))
    with pytest.raises(ReportError, match="garbled time line"):
        timed_steps(tmp_path / "ci.log")


# ----------------------------------------------------------------------
# Timed full builds
# ----------------------------------------------------------------------

BUILD_LOG = """\
run: efbcf8c on 6 cores at 2026-12-20T19:11Z: kits in turn
time: sweep sky130A 1800.00 s wall, 9000.00 s user, 360.00 s system
time: sweep ihp-sg13g2 600.00 s wall, 3300.00 s user, 60.00 s system
time: holdout 300.00 s wall, 1500.00 s user, 30.00 s system
"""


def test_a_stage_timed_in_parts_is_their_sum(tmp_path):
    (tmp_path / "build.log").write_text(BUILD_LOG)

    build = performance.timed_build(tmp_path / "build.log")

    assert (build.commit, build.cores, build.label) == ("efbcf8c", 6, "kits in turn")
    assert build.stages["sweep"].wall_s == 2400.0 and build.stages["sweep"].cpu_s == 12720.0
    assert "make" not in build.stages
    # 12720 CPU-s over 2400 s on 6 cores; 1530 over 300 s
    assert performance.busy_pct(build.stages["sweep"], build.cores) == pytest.approx(88.333, abs=1e-3)
    assert performance.busy_pct(build.stages["holdout"], build.cores) == pytest.approx(85.0)


def test_build_rows_by_hand(tmp_path):
    (tmp_path / "build.log").write_text(BUILD_LOG.replace("time: holdout", "time: make") +
                                        "time: signoff sky130_hd_aged 60.00 s wall, 50.00 s user, 1.00 s system\n")

    lines = performance.builds_section([tmp_path / "build.log"])

    assert "| 1 | kits in turn | efbcf8c | 2026-12-20T19:11Z | 6 | build.log |" in lines
    assert lines[-3:-1] == ["| 1 | sweep | 40.0 | 212.0 | 88 |", "| 1 | make | 5.0 | 25.5 | 85 |"]


@pytest.mark.parametrize("old, new, words", [
    ("run: efbcf8c on 6 cores", "run: efbcf8c on six cores", "wants one line"),
    ("run: efbcf8c on 6 cores", "ran: efbcf8c on 6 cores", "found 0"),
    ("time: sweep", "time: swept", "no sweep stage"),
    ("time: holdout 300.00 s wall", "time: holdout 300.00 s", "garbled time line"),
    ("run: efbcf8c on 6 cores", "run: efbcf8c on 0 cores", "no cores"),
])
def test_garbled_build_log_fails(tmp_path, old, new, words):
    (tmp_path / "build.log").write_text(BUILD_LOG.replace(old, new))
    with pytest.raises(ReportError, match=words):
        performance.timed_build(tmp_path / "build.log")


def test_build_log_without_a_sweep_or_file_fails(tmp_path):
    (tmp_path / "build.log").write_text("run: efbcf8c on 6 cores at 2026-12-20T19:11Z: x\n"
                                        "time: make 10.00 s wall, 1.00 s user, 0.00 s system\n")
    with pytest.raises(ReportError, match="no sweep stage"):
        performance.timed_build(tmp_path / "build.log")
    with pytest.raises(ReportError, match="not found"):
        performance.timed_build(tmp_path / "missing.log")


def test_ci_log_without_a_step_or_file_fails(tmp_path):
    (tmp_path / "ci.log").write_text(CI_LOG.replace("time: ci-sample", "tame: ci-sample"))
    with pytest.raises(ReportError, match="no time line for step ci-sample"):
        timed_steps(tmp_path / "ci.log")
    with pytest.raises(ReportError, match="not found"):
        timed_steps(tmp_path / "missing.log")


def test_step_timed_twice_fails(tmp_path):
    (tmp_path / "ci.log").write_text(CI_LOG + CI_LOG.splitlines()[0] + "\n")
    with pytest.raises(ReportError, match="timed twice"):
        timed_steps(tmp_path / "ci.log")


# ----------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------

CONSTRAINT_RECORD = {
    "load_median_s": 0.4,
    "probe": [{"point": "fast", "analysis_s": 0.8}, {"point": "slow", "analysis_s": 1.0}],
    "searches": [{"dvth_mv": 0, "start": "cold", "probes": 14}, {"dvth_mv": 100, "start": "cold", "probes": 16},
                 {"dvth_mv": 100, "start": "warm", "probes": 10}, {"dvth_mv": 200, "start": "warm", "probes": 6}],
}


def test_step8_against_a_hand_calculation():
    searches = step8_searches(CONSTRAINT_RECORD)
    # 108 points at 3 shifts, and 3 held-out shifts on 108 points and 9 x 16 off-grid points
    assert (searches.cold, searches.warm) == (108, 324 + 756 - 108)
    assert (searches.cold_probes, searches.warm_probes) == (15, 8)
    probes = 108 * 15 + 972 * 8
    assert searches.probes == probes
    assert searches.cpu_s() == pytest.approx(probes * (0.9 + 0.4))
    assert searches.cpu_s(load_a_search=True) == pytest.approx(probes * 0.9 + 1080 * 0.4)

    # CI ran 40 min of wall on 72 CPU-minutes, 1.8 cores busy
    steps = {"ci": Step("ci", 2400.0, 4320.0)}
    rows = step8_rows(searches, steps)
    assert rows[0][1] == pytest.approx(probes * 1.3 / 60)
    assert rows[0][2] == pytest.approx(40 + probes * 1.3 / 1.8 / 60)
    assert rows[1][2] == pytest.approx(40 + (probes * 0.9 + 1080 * 0.4) / 1.8 / 60)

    # 10 minutes left at 1.8 cores: 1080 s of CPU, less 432 s of loads, over the probes
    assert probe_budget_ms(searches, steps) == pytest.approx(1000 * (1080 - 432) / probes)


def study_rows(option, cpu):
    return [{"group": group, "i": i, "j": 0, "setting": setting, "tran_cpu_s": value}
            for (group, i), by_setting in cpu.items() for setting, value in by_setting.items()]


def test_option_scale_is_the_median_ratio_of_each_changed_option():
    study = {"settings": {
        "trtol": {"reference": 0.15, "chosen": 0.15, "rows": study_rows("trtol", {("clock", 0): {0.15: 1.0, 1.0: 0.5}})},
        "chgtol": {"reference": 1e-16, "chosen": 1e-15, "rows": study_rows("chgtol", {
            ("clock", 0): {1e-16: 1.0, 1e-15: 0.8}, ("clock", 1): {1e-16: 2.0, 1e-15: 1.4},
            ("clear", 0): {1e-16: 0.5, 1e-15: 0.45}})}}}
    # ratios 0.8, 0.7 and 0.9; trtol kept at its reference counts 1
    assert option_scale(study) == pytest.approx(0.8)

    steps = {"ci": Step("ci", 2400.0, 4320.0)}
    searches = step8_searches(CONSTRAINT_RECORD)
    rows = step8_rows(searches, steps, 0.8)
    assert rows[2][1] == pytest.approx((searches.probes * 0.9 * 0.8 + 1080 * 0.4) / 60)


def test_option_scale_without_cpu_fails():
    study = {"settings": {"chgtol": {"reference": 1e-16, "chosen": 1e-15, "rows": []}}}
    with pytest.raises(ReportError, match="no CPU of chgtol"):
        option_scale(study)


def write_record(tmp_path, record):
    (tmp_path / "ihp-sg13g2").mkdir(exist_ok=True)
    (tmp_path / "ihp-sg13g2" / "constraint_cost.json").write_text(json.dumps(record))


@pytest.mark.parametrize("change, message", [
    ({"load_median_s": None}, "lacks the model load"),
    ({"probe": []}, "lacks the model load, the probes"),
    ({"probe": [{"point": "fast", "analysis_s": 0}]}, "probe fast has no analysis time"),
    ({"searches": [{"start": "cold", "probes": 14}]}, "holds no warm search"),
    ({"searches": [{"start": "warm", "probes": 4}]}, "holds no cold search"),
])
def test_constraint_record_without_its_figures_fails(tmp_path, change, message):
    write_record(tmp_path, {**CONSTRAINT_RECORD, **change})
    with pytest.raises(ReportError, match=message):
        constraint_record(tmp_path, "ihp-sg13g2")


def test_missing_constraint_record_fails(tmp_path):
    with pytest.raises(ReportError, match="run make cost first"):
        constraint_record(tmp_path, "ihp-sg13g2")


def test_searches_cost_grows_with_the_load_a_probe():
    light = Searches(1, 1, 10, 5, 1.0, 0.1)
    heavy = Searches(1, 1, 10, 5, 1.0, 0.5)
    assert heavy.cpu_s() - light.cpu_s() == pytest.approx(15 * 0.4)
    assert heavy.cpu_s(load_a_search=True) - light.cpu_s(load_a_search=True) == pytest.approx(2 * 0.4)


def test_cost_record_without_a_figure_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "sky130A" / "cost.json").write_text(json.dumps({"load_median_s": 9.0}))
    with pytest.raises(ReportError, match="no figure transient_s"):
        cost_record(tmp_path, "sky130A")
    with pytest.raises(ReportError, match="run make cost first"):
        cost_record(tmp_path, "ihp-sg13g2")
