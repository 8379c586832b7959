# ----------------------------------------------------------------------
# test_performance.py  signoff agreement, CI log and CI budget
# ----------------------------------------------------------------------

import json

import pytest

from cinder_shift import performance

from cinder_shift.performance import (Levers, ReportError, Step, budget_rows, chosen_estimate, cost_record,
                                      flop_grid_points, flop_transient_s, session_rows, signoff_agreement,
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

def test_budget_rows_against_a_hand_calculation():
    # inv_8: 600 grid and 1200 sweep transients; nand3_1: 900 grid and 1800 sweep transients
    sessions = {
        "sky130A": [{"cell": "sky130_fd_sc_hd__inv_8", "deck": "grid0_A_to_Y_0", "transients": 600, "cpu_s": 60.0},
                    {"cell": "sky130_fd_sc_hd__inv_8", "deck": "sweep_A_to_Y_0", "transients": 1200, "cpu_s": 120.0},
                    {"cell": "sky130_fd_sc_hd__inv_8", "deck": "holdout_A_to_Y_0", "transients": 300, "cpu_s": 30.0}],
        "ihp-sg13g2": [{"cell": "sg13g2_nand3_1", "deck": "grid0_A_to_Y_0", "transients": 900, "cpu_s": 45.0},
                       {"cell": "sg13g2_nand3_1", "deck": "sweep_A_to_Y_0", "transients": 1800, "cpu_s": 90.0}]}
    costs = {"sky130A": {"transient_s": 0.1, "load_median_s": 10.0, "session_transients": 4000},
             "ihp-sg13g2": {"transient_s": 0.05, "load_median_s": 0.5, "session_transients": 100,
                            "flop": {"corners": [{"transient_median_s": 0.5}, {"transient_median_s": 1.0},
                                                 {"transient_median_s": 2.0}, {"transient_median_s": 2.5}]},
                            "flop_grid": {"kit_index_1": 7, "kit_index_2": 7, "split_index_1": 1, "split_index_2": 1}}}
    steps = {"pytest": Step("pytest", 60.0, 120.0), "ci-paths": Step("ci-paths", 60.0, 90.0),
             "committed-paths": Step("committed-paths", 30.0, 30.0),
             **{f"signoff {config}": Step(config, 60.0, 60.0 * cells) for config, cells in
                (("sky130_hd_aged", 1), ("sky130_hd_ci", 1), ("sg13g2_aged", 1), ("sg13g2_ci", 1))}}
    cells = {"sky130_hd_aged": 1, "sky130_hd_ci": 1, "sg13g2_aged": 1, "sg13g2_ci": 1}

    rows = {item: minutes for item, minutes, _ in
            budget_rows(sessions, costs, steps, cells, 30.0)}

    assert rows["sky130_fd_sc_hd__inv_8"] == pytest.approx(3.0)
    # dfrbp_1 at 1.5 s a transient on an 8 x 8 grid checked at 15 x 15 points:
    # 2 x (2 x 225 + 64 x 6) = 1668 transients
    assert rows["sg13g2_dfrbp_1"] == pytest.approx(1668 * 1.5 / 60)
    # 108 cold searches of 13 probes and 540 warm ones of 9, two-edge probes
    assert rows["sg13g2_dfrbp_1 constraints"] == pytest.approx((108 * 13 + 540 * 9) * 1.5 / 60)
    # signoff: 1 min a cell x (5 + 3 + 2) cells, and sky130_hd_ci's 60 s less 30 s of faults x 3 cells
    assert rows["signoff"] == pytest.approx(11.5)
    assert rows["planted faults"] == pytest.approx(0.5)
    # holdout: inv_8's 30 s measured, dfrbp_1 2 x 3 x (64 + 17) x 1.5 s = 729 s
    assert rows["holdout"] == pytest.approx((30.0 + 729.0) / 60)
    assert rows["pytest"] == pytest.approx(2.0)
    # timed paths: 90 s and 30 s of CPU
    assert rows["timed paths"] == pytest.approx(2.0)

    levered = {item: minutes for item, minutes, _ in
               budget_rows(sessions, costs, steps, cells, 30.0,
                           Levers(flop_shifts=3, cold_per_table=True, warm_probes=4, probe_edges=1))}
    # 2 x (450 + 64 x 3) = 1284 transients; 9 cold and 315 warm searches of one-edge probes
    assert levered["sg13g2_dfrbp_1"] == pytest.approx(1284 * 1.5 / 60)
    assert levered["sg13g2_dfrbp_1 constraints"] == pytest.approx((9 * 13 + 315 * 4) * 0.75 / 60)
    assert levered["sky130_fd_sc_hd__inv_8"] == rows["sky130_fd_sc_hd__inv_8"]

    halved = {item: minutes for item, minutes, _ in
              budget_rows(sessions, costs, steps, cells, 30.0,
                          Levers(sweep_shifts=3))}
    # inv_8: 60 s of grid and half of 120 s of sweep
    assert halved["sky130_fd_sc_hd__inv_8"] == pytest.approx(2.0)


@pytest.mark.parametrize("baseline, totals, expected", [
    (120.0, [150.0, 100.0], (120.0, [])),
    (120.1, [120.0, 100.0], (120.0, ["first"])),
    (130.0, [125.0, 119.9], (119.9, ["first", "second"])),
    (130.0, [125.0, 120.1], (120.1, ["first", "second"])),
])
def test_estimate_takes_the_fewest_levers_that_bring_it_under(baseline, totals, expected):
    named = [(name, "", total) for name, total in zip(("first", "second"), totals)]
    assert chosen_estimate(baseline, named) == expected


def test_budget_without_a_signoff_time_fails():
    with pytest.raises(ReportError, match="no time line for signoff sky130_hd_aged"):
        budget_rows({"sky130A": [], "ihp-sg13g2": []}, {}, {}, {"sky130_hd_aged": 1}, 0.0)


def test_budget_without_flip_flop_corners_fails():
    with pytest.raises(ReportError, match="no flip-flop corners"):
        flop_transient_s({"kit": "ihp-sg13g2", "flop": {"corners": []}})


def test_cost_record_without_a_figure_fails(tmp_path):
    (tmp_path / "sky130A").mkdir()
    (tmp_path / "sky130A" / "cost.json").write_text(json.dumps({"load_median_s": 9.0}))
    with pytest.raises(ReportError, match="no figure transient_s"):
        cost_record(tmp_path, "sky130A")
    with pytest.raises(ReportError, match="run make cost first"):
        cost_record(tmp_path, "ihp-sg13g2")


def test_budget_without_the_flip_flop_grid_probe_fails():
    with pytest.raises(ReportError, match="no flip-flop grid probe"):
        flop_grid_points({"kit": "ihp-sg13g2", "flop": {"corners": [{"transient_median_s": 1.0}]}})
