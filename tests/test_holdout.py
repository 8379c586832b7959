# ----------------------------------------------------------------------
# test_holdout.py  held-out points, the arc gate and stale verdicts
# ----------------------------------------------------------------------

import json
from pathlib import Path

import numpy as np
import pytest

from cinder_shift import cli, holdout, table
from cinder_shift.holdout import HoldoutError
from cinder_shift import holdout_report
from cinder_shift.holdout_report import histogram, median, percentile_95
from cinder_shift.cells import timing_groups
from cinder_shift.kit import load_kit
from cinder_shift.liberty import anchor_differences, write_library, written_timings
from cinder_shift.logic import TimingGroup

from test_liberty import CELL, database

PS = 1e-12
SLEWS = [10e-12, 40e-12, 160e-12, 640e-12]
LOADS = [1e-15, 5e-15, 25e-15]


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

def test_same_seed_gives_the_same_points():
    first = holdout.off_grid_points(SLEWS, LOADS, 16, 7)
    assert first == holdout.off_grid_points(SLEWS, LOADS, 16, 7)
    assert first != holdout.off_grid_points(SLEWS, LOADS, 16, 8)


def test_every_off_grid_point_is_off_the_grid_in_both_axes():
    for seed in range(20):
        for slew, load in holdout.off_grid_points(SLEWS, LOADS, 16, seed):
            assert SLEWS[0] < slew < SLEWS[-1] and slew not in SLEWS
            assert LOADS[0] < load < LOADS[-1] and load not in LOADS
            assert min(abs(slew - point) for point in SLEWS) > 0.1 * 30e-12


def test_the_last_interval_of_each_axis_is_used():
    points = holdout.off_grid_points(SLEWS, LOADS, 16, 2026)
    assert SLEWS[-2] < points[0][0] < SLEWS[-1]
    assert LOADS[-2] < points[1][1] < LOADS[-1]


def test_an_axis_of_one_point_has_no_off_grid_point():
    with pytest.raises(HoldoutError, match="index_1"):
        holdout.off_grid_points([10e-12], LOADS, 16, 1)


def test_held_points_are_grid_off_grid_and_the_worst_midpoint():
    group = {"related_pin": "A", "output": "Y", "index_1_s": SLEWS, "index_2_f": LOADS}
    grid = {CELL: {"A_to_Y": {"rounds": [{"at_slew_s": 25e-12, "at_load_f": 3e-15}]}}}
    points = holdout.held_points(CELL, group, grid)
    kinds = [point.kind for point in points]
    assert kinds.count("grid") == 12 and kinds.count("off_grid") == 16 and kinds[-1] == "midpoint"
    assert (points[-1].slew_s, points[-1].load_f) == (25e-12, 3e-15)
    assert [point.number for point in points] == list(range(29))


def test_a_grid_record_without_its_worst_midpoint_fails():
    group = {"related_pin": "A", "output": "Y", "index_1_s": SLEWS, "index_2_f": LOADS}
    with pytest.raises(HoldoutError, match="no worst midpoint"):
        holdout.held_points(CELL, group, {CELL: {"A_to_Y": {"rounds": [{"at": "slew 25 ps"}]}}})


def test_a_swept_shift_is_refused():
    swept = [round(0.04 * k, 6) for k in range(6)]
    assert holdout.held_shifts([0.015, 0.085, 0.155], swept) == [0.015, 0.085, 0.155]
    with pytest.raises(HoldoutError, match="120 mV was swept"):
        holdout.held_shifts([0.015, 0.120], swept)
    with pytest.raises(HoldoutError, match="outside the swept range"):
        holdout.held_shifts([0.210], swept)


# ----------------------------------------------------------------------
# Written tables and state swaps
# ----------------------------------------------------------------------

ARC       = "A1_to_X_positive_unate"
TWO_STATE = TimingGroup("X", "A1", "positive_unate", None, None, ((ARC, 0), (ARC, 1)))
KINDS     = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_held_ngspice_value_of_two_states_is_the_larger_per_table(order):
    # one point, one shift; the first state is slower, the second has the larger transitions
    first = {"cell_rise": 120.0, "cell_fall": 90.0, "rise_transition": 33.0, "fall_transition": 40.0}
    second = {"cell_rise": 110.0, "cell_fall": 95.0, "rise_transition": 45.0, "fall_transition": 38.0}
    states = [first, second]
    measured = {ARC: {kind: np.array([[[[states[k][kind] * PS]]] for k in order]) for kind in KINDS}}
    found = holdout.measured_largest(measured, TWO_STATE)
    for kind in KINDS:
        assert found[kind][0, 0] == pytest.approx(max(first[kind], second[kind]) * PS)


# R19 as numbers: rise_transition (ps) of two states at slews 1000 and 2000 ps
# and the centre 1500 ps, flat in load, at 0, 100 and 200 mV. The largest
# state swaps between the two slews at 100 mV alone.
R19_SLEWS = [1000e-12, 2000e-12]
R19_LOADS = [1e-15, 3e-15]
R19_PS    = {0: [(80.0, 110.0), (70.0, 92.0)], 1: [(64.0, 104.0), (76.0, 92.0)], 2: [(80.0, 110.0), (70.0, 92.0)]}


def r19_group() -> dict:
    rise = np.empty((2, 2, 2, 3))
    for shift, states in R19_PS.items():
        for state, (slow, fast) in enumerate(states):
            rise[state, 0, :, shift], rise[state, 1, :, shift] = slow * PS, fast * PS
    tables = {kind: np.full((2, 2, 2, 3), 100 * PS) for kind in KINDS}
    tables["rise_transition"] = rise
    return {"index_1_s": R19_SLEWS, "index_2_f": R19_LOADS,
            "arcs": [{"name": ARC, **{kind: values.tolist() for kind, values in tables.items()}}]}


def test_written_table_misses_the_largest_ngspice_value_at_the_centre():
    group = r19_group()
    at_middle = np.asarray(group["arcs"][0]["rise_transition"])[:, :, :, 1]
    written = at_middle.max(axis=0)
    predicted = table.interpolate(R19_SLEWS, R19_LOADS, written, 1500e-12, 2e-15)
    assert predicted == pytest.approx(90 * PS)
    # both states give 84 ps at the centre: 6 ps against the 4.2 ps bound
    assert float(holdout.share_of_bound(predicted, 84 * PS)) == pytest.approx(6.0 / 4.2)


def test_a_swap_at_a_middle_shift_adds_the_cell_centre():
    assert holdout.state_swap_centres(r19_group(), [TWO_STATE]) == [pytest.approx((1500e-12, 2e-15))]


def test_no_swap_or_one_state_adds_no_centre():
    group = r19_group()
    rise = np.asarray(group["arcs"][0]["rise_transition"])
    rise[:, :, :, 1] = rise[:, :, :, 0]
    group["arcs"][0]["rise_transition"] = rise.tolist()
    assert holdout.state_swap_centres(group, [TWO_STATE]) == []
    alone = TimingGroup("X", "A1", "positive_unate", "!A0&S", "(A0 == 1'b0 && S == 1'b1)", ((ARC, 1),))
    assert holdout.state_swap_centres(r19_group(), [alone]) == []


def test_state_swap_centres_join_the_held_points_once():
    group = {"related_pin": "A", "output": "Y", "index_1_s": SLEWS, "index_2_f": LOADS}
    grid = {CELL: {"A_to_Y": {"rounds": [{"at_slew_s": 25e-12, "at_load_f": 3e-15}]}}}
    points = holdout.held_points(CELL, group, grid, [(25e-12, 3e-15), (100e-12, 15e-15)])
    assert [point.kind for point in points[-2:]] == ["midpoint", "state_swap"]
    assert (points[-1].slew_s, points[-1].load_f) == (100e-12, 15e-15)
    assert [point.number for point in points] == list(range(30))


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------

@pytest.mark.parametrize("measured_ps, predicted_ps, over", [
    (100.0, 104.99, False), (100.0, 105.01, True),     # 5% of ngspice
    (100.0, 95.01, False), (100.0, 94.99, True),
    (20.0, 21.99, False), (20.0, 22.01, True),         # 2 ps floor
    (20.0, 18.01, False), (20.0, 17.99, True),
])
def test_gate_just_inside_and_past_the_bound(measured_ps, predicted_ps, over):
    share = float(holdout.share_of_bound(predicted_ps * PS, measured_ps * PS))
    assert (share > 1.0) is over


def arc_record(cell: str, name: str, miss_ps: float) -> dict:
    """One held-out arc of two points and one shift, its cell_rise off by miss_ps at point 1."""
    measured = [[100 * PS], [100 * PS]]
    predicted = {kind: [[100 * PS], [100 * PS]] for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    predicted["cell_rise"] = [[100 * PS], [(100 + miss_ps) * PS]]
    return {"cell": cell, "group": "A_to_Y", "arc": name, "dvth_v": [0.155],
            "points": [[0, "grid", 10e-12, 1e-15], [1, "off_grid", 20e-12, 2e-15]],
            "measured": {kind: measured for kind in predicted},
            "predicted": {"quadratic_anchored": predicted}}


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_point_is_the_larger_miss_in_either_order(larger_first):
    arcs = [arc_record("cell", "A_to_Y_negative_unate", 4.0), arc_record("cell", "B_to_Y_negative_unate", 6.0)]
    if not larger_first:
        arcs.reverse()
    worst = holdout.worst_point(arcs, "quadratic_anchored")
    assert worst["arc"] == "B_to_Y_negative_unate"
    assert worst["share"] == pytest.approx(6.0 / 5.0)
    assert worst["point"] == "off_grid" and worst["dvth_v"] == 0.155


def test_a_cell_over_the_bound_is_missed_with_its_error():
    arcs = [arc_record("good", "A_to_Y_negative_unate", 4.9), arc_record("bad", "A_to_Y_negative_unate", 5.1)]
    worst, missed = holdout.verdicts(arcs, "quadratic_anchored")
    assert set(worst) == {"good", "bad"} and list(missed) == ["bad"]
    assert "1.02 x the arc bound" in missed["bad"] and "+5.1 ps" in missed["bad"] and "155 mV" in missed["bad"]


# ----------------------------------------------------------------------
# Verdicts on file
# ----------------------------------------------------------------------

NAMED_SLEWS_S = list(load_kit("sky130A").disable_slews_s)


def held_folder(tmp_path, **changes) -> object:
    folder = tmp_path / "sky130A"
    folder.mkdir()
    (folder / "sweep.json").write_text(json.dumps({"hash": "sweep1"}))
    (folder / "fit.json").write_text("{}\n")
    record = {"kit": "sky130A", "sweep_hash": "sweep1", "fit_hash": holdout.file_hash(folder / "fit.json"),
              "sources_hash": holdout.sources_hash(), "method": "quadratic_anchored", "dvth_v": [0.155],
              "disable_slews_s": NAMED_SLEWS_S, "arcs": [], "worst": {}, "missed": {}}
    record.update(changes)
    (folder / "holdout.json").write_text(json.dumps(record))
    return folder


def test_current_holdout_is_read(tmp_path):
    assert holdout.load_holdout(held_folder(tmp_path))["sweep_hash"] == "sweep1"


def test_missing_holdout_fails(tmp_path):
    with pytest.raises(HoldoutError, match="not found"):
        holdout.load_holdout(tmp_path)


def test_garbled_holdout_fails(tmp_path):
    folder = held_folder(tmp_path)
    (folder / "holdout.json").write_text('{"kit": "sky130A", ')
    with pytest.raises(HoldoutError, match="not JSON"):
        holdout.load_holdout(folder)


def test_holdout_without_its_keys_fails(tmp_path):
    folder = held_folder(tmp_path)
    (folder / "holdout.json").write_text('{"kit": "sky130A"}')
    with pytest.raises(HoldoutError, match="lacks"):
        holdout.load_holdout(folder)


def test_holdout_of_another_sweep_is_stale(tmp_path):
    with pytest.raises(HoldoutError, match="stale.*sweep"):
        holdout.load_holdout(held_folder(tmp_path, sweep_hash="sweep0"))


def test_holdout_of_another_fit_is_stale(tmp_path):
    folder = held_folder(tmp_path)
    (folder / "fit.json").write_text('{"refitted": true}\n')
    with pytest.raises(HoldoutError, match="stale.*fit"):
        holdout.load_holdout(folder)


def test_holdout_made_before_a_source_change_is_stale(tmp_path):
    package = tmp_path / "package"
    package.mkdir()
    for source in Path(holdout.__file__).parent.glob("*.py"):
        (package / source.name).write_bytes(source.read_bytes())
    before = holdout.sources_hash(package)
    assert before == holdout.sources_hash()
    table_source = package / "table.py"
    table_source.write_text(table_source.read_text().replace("fraction_1 * fraction_2 * y11", "fraction_2 * y11"))
    after = holdout.sources_hash(package)
    assert after != before

    with pytest.raises(HoldoutError, match=f"stale: it belongs to sources {after}, not {before}"):
        holdout.load_holdout(held_folder(tmp_path, sources_hash=after))


@pytest.mark.parametrize("named", [[], NAMED_SLEWS_S[:-1], [*NAMED_SLEWS_S, 40e-12]])
def test_holdout_made_before_the_kits_named_slews_changed_is_stale(tmp_path, named):
    with pytest.raises(HoldoutError, match="stale: it holds disables at named slews"):
        holdout.load_holdout(held_folder(tmp_path, disable_slews_s=named))


def test_a_package_without_sources_fails(tmp_path):
    with pytest.raises(HoldoutError, match="holds no Python sources"):
        holdout.sources_hash(tmp_path)


# ----------------------------------------------------------------------
# Library check
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def library_folder(tmp_path, kit, missed: dict, measured_offset_ps: float = 0.0) -> tuple:
    """A build holding inv_8's fit and a holdout of its grid points at 155 mV, and its library."""
    built = database()
    folder = tmp_path / "sky130A"
    folder.mkdir()
    (folder / "sweep.json").write_text(json.dumps({"hash": built["sweep_hash"]}))
    (folder / "fit.json").write_text(json.dumps(built) + "\n")
    fit_hash = holdout.file_hash(folder / "fit.json")
    group = built["cells"][CELL]["groups"][0]
    points = [holdout.HeldPoint(n, "grid", slew, load) for n, (slew, load) in
              enumerate((slew, load) for slew in group["index_1_s"] for load in group["index_2_f"])]
    (timing,) = written_timings(timing_groups(kit, CELL), CELL, group)
    predicted = holdout.predictions(group, timing, "quadratic_anchored", points, [0.155])
    arc = {"cell": CELL, "group": "A_to_Y", "arc": timing.name, "timing_sense": timing.timing_sense,
           "when": timing.when, "dvth_v": [0.155],
           "points": [[p.number, p.kind, p.slew_s, p.load_f] for p in points],
           "measured": {kind: (values + measured_offset_ps * PS).tolist() for kind, values in predicted.items()},
           "predicted": {"quadratic_anchored": {kind: values.tolist() for kind, values in predicted.items()}}}
    record = {"kit": "sky130A", "sweep_hash": built["sweep_hash"], "fit_hash": fit_hash,
              "sources_hash": holdout.sources_hash(), "method": "quadratic_anchored", "dvth_v": [0.155],
              "disable_slews_s": NAMED_SLEWS_S, "arcs": [arc], "worst": {}, "missed": missed}
    (folder / "holdout.json").write_text(json.dumps(record))
    text, _ = write_library(kit, built, 0.155, "test", True, fit_hash=fit_hash)
    library = tmp_path / "sky130_hd_aged_tt_155mV.lib"
    library.write_text(text)
    return library, folder


def test_a_library_within_the_bound_passes(tmp_path, kit):
    library, _ = library_folder(tmp_path, kit, {})
    assert holdout.check_library(library, tmp_path) == []


def test_a_library_holding_a_missed_cell_fails(tmp_path, kit):
    library, _ = library_folder(tmp_path, kit, {CELL: "held-out error 1.20 x the arc bound"})
    problems = holdout.check_library(library, tmp_path)
    assert len(problems) == 1 and "missed the held-out gate" in problems[0]


def test_written_tables_past_the_bound_at_a_held_out_shift_fail(tmp_path, kit):
    # every measured value sits 2.1 ps off the written table, past the 2 ps floor
    library, _ = library_folder(tmp_path, kit, {}, measured_offset_ps=2.1)
    problems = holdout.check_library(library, tmp_path)
    assert problems and all("x the arc bound" in problem for problem in problems)


def test_a_library_of_a_stale_fit_fails(tmp_path, kit):
    library, folder = library_folder(tmp_path, kit, {})
    (folder / "fit.json").write_text((folder / "fit.json").read_text() + " ")
    problems = holdout.check_library(library, tmp_path)
    assert len(problems) == 1 and "stale" in problems[0]


def test_a_library_without_provenance_fails(tmp_path, kit):
    library, _ = library_folder(tmp_path, kit, {})
    library.write_text(library.read_text().replace(", fit ", ", fitted "))
    assert "no cinder-shift provenance" in holdout.check_library(library, tmp_path)[0]


def test_check_command_fails_on_a_missing_library(tmp_path, capsys):
    code = cli.main(["--build", str(tmp_path), "holdout", "--check", str(tmp_path / "absent.lib")])
    assert code == 2
    assert "not found" in capsys.readouterr().out


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

ERRORS_PCT = [0.2, 3.0, 0.7, 12.0, 0.1, 25.0, 1.5, 0.4, 0.9, 6.0,
              0.3, 0.5, 2.0, 0.05, 0.8, 1.0, 4.0, 0.6, 0.2, 9.0]


def test_median_by_hand():
    # sorted: 0.05 0.1 0.2 0.2 0.3 0.4 0.5 0.6 0.7 0.8 | 0.9 1.0 ...; mean of 10th and 11th
    assert median(ERRORS_PCT) == pytest.approx((0.8 + 0.9) / 2)


def test_95th_percentile_by_hand():
    # nearest rank: ceil(0.95 x 20) = 19th smallest of 20, which is 12.0
    assert percentile_95(ERRORS_PCT) == 12.0
    assert percentile_95([5.0]) == 5.0


def test_histogram_counts_by_hand():
    # [0, 0.5): 0.2 0.1 0.4 0.3 0.05 0.2; [0.5, 1): 0.7 0.9 0.5 0.8 0.6;
    # [1, 2): 1.5 1.0; [2, 5): 3.0 2.0 4.0; [5, 10): 6.0 9.0; [10, 20): 12.0; 20 and above: 25.0
    assert histogram(ERRORS_PCT) == [6, 5, 2, 3, 2, 1, 1]


def test_statistics_of_nothing_or_garbage_fail():
    with pytest.raises(HoldoutError):
        median([])
    with pytest.raises(HoldoutError):
        percentile_95([])
    with pytest.raises(HoldoutError):
        histogram([1.0, float("nan")])
    with pytest.raises(HoldoutError):
        histogram([-0.1])


# ----------------------------------------------------------------------
# Delays and transitions
# ----------------------------------------------------------------------

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kind_arc(name: str, kind: str, miss_ps: float) -> dict:
    """Two points at 100 ps, every method 1 ps high, one table of point 1 off by miss_ps."""
    predicted = {one: [[101 * PS], [101 * PS]] for one in KINDS}
    predicted[kind] = [[101 * PS], [(100 + miss_ps) * PS]]
    return {"cell": "sky130_fd_sc_hd__a21oi_1", "group": name.rsplit("_", 2)[0], "arc": name, "dvth_v": [0.155],
            "points": [[0, "grid", 10e-12, 1e-15], [1, "off_grid", 20e-12, 2e-15]],
            "measured": {one: [[100 * PS], [100 * PS]] for one in KINDS},
            "predicted": {method: predicted for method in holdout.REPORT_METHODS}}


@pytest.mark.parametrize("delay_first", [True, False])
def test_kind_rows_count_one_delay_and_one_transition_over_the_bound(delay_first):
    arcs = [kind_arc("A1_to_Y_negative_unate", "cell_fall", 6.0),          # 1.2 x the 5 ps bound
            kind_arc("B1_to_Y_negative_unate", "rise_transition", 7.0)]    # 1.4 x
    if not delay_first:
        arcs.reverse()
    record = {"kit": "sky130A", "arcs": arcs}

    rows = {kind: holdout_report.kind_row("sky130A", "taylor", kind,
                                          holdout_report.errors(record, "taylor", None, tables))
            for kind, tables in holdout_report.KIND_TABLES.items()}

    # 8 values a kind: seven 1% high, one 6% or 7%
    assert rows["delay"] == "| sky130A | taylor | delay | 8 | 1.000 | 1.200 | 1 |"
    assert rows["transition"] == "| sky130A | taylor | transition | 8 | 1.000 | 1.400 | 1 |"


def test_kind_row_just_inside_the_bound_counts_none():
    record = {"kit": "sky130A", "arcs": [kind_arc("A1_to_Y_negative_unate", "cell_fall", 4.99)]}
    found = holdout_report.errors(record, "taylor", None, holdout_report.KIND_TABLES["delay"])
    assert holdout_report.over_bound(found) == 0


def claims_of(arcs: list[dict]) -> str:
    record = {"kit": "sky130A", "arcs": arcs}
    by_kind = {("sky130A", method, kind): holdout_report.errors(record, method, None, tables)
               for method in holdout.REPORT_METHODS for kind, tables in holdout_report.KIND_TABLES.items()}
    return "\n".join(holdout_report.claim_lines(by_kind, ["sky130A"]))


def test_claims_follow_the_figures():
    text = claims_of([kind_arc("A1_to_Y_negative_unate", "cell_fall", 6.0),
                      kind_arc("B1_to_Y_negative_unate", "rise_transition", 7.0)])
    assert "passes the arc bound at 2 of 16 held-out delays and transitions" in text
    assert "lets 1 of 8 sky130A transitions pass the bound, the worst at 1.40 of it" in text
    assert "On delays it passes the bound at 1 of 8 values, the worst at 1.20 of it" in text
    assert "which bears the claim out" in text

    text = claims_of([kind_arc("A1_to_Y_negative_unate", "cell_fall", 2.0)])
    assert "holds all 8 held-out delays and transitions within the arc bound" in text
    assert "keeps every sky130A transition within the bound" in text
    assert "On delays it stays within the bound too" in text
    assert "which does not bear the claim out" in text


def test_claims_without_a_method_fail():
    with pytest.raises(HoldoutError, match="claims need"):
        holdout_report.claim_lines({}, ["sky130A"])


@pytest.mark.parametrize("text", ["", '{"kit": "sky130A", "arcs": ['])
def test_report_of_an_empty_or_garbled_holdout_fails(tmp_path, text):
    folder = held_folder(tmp_path)
    (folder / "holdout.json").write_text(text)
    out = tmp_path / "reports" / "holdout.md"
    with pytest.raises(HoldoutError, match="not JSON"):
        holdout_report.write_report(tmp_path, ["sky130A"], out)
    assert not out.exists()


# ----------------------------------------------------------------------
# Zero-shift check
# ----------------------------------------------------------------------

def fresh_sweep() -> dict:
    """The sweep behind test_liberty's database, rebuilt from its fresh values."""
    built = database()
    arc = built["cells"][CELL]["groups"][0]["arcs"][0]
    shifts = built["dvth_v"]
    tables = {kind: np.repeat(np.asarray(arc["fresh"][kind])[..., None], len(shifts), axis=-1).tolist()
              for kind in arc["fresh"]}
    group = dict(built["cells"][CELL]["groups"][0])
    group["arcs"] = [{"name": arc["name"], "timing_sense": arc["timing_sense"], "states": arc["states"], **tables}]
    return {"hash": built["sweep_hash"], "dvth_v": shifts, "cells": {CELL: {
        "groups": [group], "capacitance_f": {"A": {"rise": [19e-15] * 21, "fall": [18e-15] * 21}}}}}


def test_anchor_check_passes_the_anchored_fit(kit):
    assert anchor_differences(kit, database(), fresh_sweep(), "0123456789abcdef") == []


def test_anchor_check_fails_on_one_written_digit(kit):
    sweep = fresh_sweep()
    rise = np.asarray(sweep["cells"][CELL]["groups"][0]["arcs"][0]["cell_rise"])
    rise[0, 2, 1, 0] *= 1 + 3e-7          # 40 ps moves by 0.012 fs, the seventh digit
    sweep["cells"][CELL]["groups"][0]["arcs"][0]["cell_rise"] = rise.tolist()
    problems = anchor_differences(kit, database(), sweep, "0123456789abcdef")
    assert len(problems) == 1
    assert "cell_rise at (2, 1)" in problems[0]


def test_anchor_check_fails_on_a_capacitance_digit(kit):
    sweep = fresh_sweep()
    sweep["cells"][CELL]["capacitance_f"]["A"]["fall"][0] = 18.00001e-15
    problems = anchor_differences(kit, database(), sweep, "0123456789abcdef")
    assert any("fall_capacitance" in problem for problem in problems)


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

def held_record(rise_ps: float) -> dict:
    """inv_8 held out at one grid point and one off-grid point, at 15 and 155 mV."""
    kinds = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
    measured = {kind: [[30 * PS, 40 * PS], [31 * PS, 41 * PS]] for kind in kinds}
    measured["cell_rise"] = [[50 * PS, rise_ps * PS], [51 * PS, 61 * PS]]
    return {"dvth_v": [0.015, 0.155], "arcs": [{
        "cell": CELL, "group": "A_to_Y", "arc": "A_to_Y_negative_unate", "timing_sense": "negative_unate",
        "when": None, "dvth_v": [0.015, 0.155],
        "points": [[0, "grid", 23.0487e-12, 22.7538e-15], [1, "off_grid", 23.0487e-12, 22.7538e-15]],
        "measured": measured}]}


def signoff_report(ngspice_ps: float, text: str | None = None) -> dict:
    text = text or f"the table gives 56.85 ps at slew 23.05 ps (a straight ramp), load 22.75 fF; ngspice {ngspice_ps} ps"
    return {"checks": {"arcs": {"items": [
        {"name": f"{CELL}/tt_aged_050mV/delay/A-Y/rise", "text": text, "ngspice_ps": [1.0]},
        {"name": f"{CELL}/tt_aged_155mV/delay/A-Y/rise", "text": text, "ngspice_ps": [ngspice_ps, ngspice_ps]},
        {"name": f"{CELL}/tt_aged_155mV/delay/A-Y/rise/between", "text": text, "ngspice_ps": [99.0]}]}}}


@pytest.mark.parametrize("signoff_ps, within", [(100.0, True), (101.009, True), (101.011, False),
                                                  (99.01, True), (99.0099, False)])
def test_holdout_against_signoff_just_inside_and_past_one_percent(signoff_ps, within):
    # holdout 100 ps against signoff; 1% of signoff's value is the limit
    rows = holdout.signoff_agreement(held_record(100.0), signoff_report(signoff_ps), "tt_aged_155mV")
    assert [row["item"] for row in rows] == [f"{CELL}/tt_aged_155mV/delay/A-Y/rise"]
    assert rows[0]["held_ps"] == pytest.approx(100.0)
    assert (rows[0]["share"] <= holdout.AGREEMENT_SHARE) is within


def test_signoff_item_without_its_point_fails():
    with pytest.raises(HoldoutError, match="gives no point"):
        holdout.signoff_agreement(held_record(100.0), signoff_report(100.0, "ngspice 100 ps"), "tt_aged_155mV")


def test_signoff_report_without_arcs_fails():
    with pytest.raises(HoldoutError, match="no arcs items"):
        holdout.signoff_agreement(held_record(100.0), {"checks": {}}, "tt_aged_155mV")


def test_signoff_corner_at_a_swept_shift_fails():
    with pytest.raises(HoldoutError, match="not at a held-out shift"):
        holdout.signoff_agreement(held_record(100.0), signoff_report(100.0), "tt_aged_050mV")


POINT_TEXT = "the table gives 1 ps at slew 23.05 ps (a straight ramp), load 22.75 fF; ngspice 1 ps"


def split_record() -> dict:
    """A select pin held out in two senses, the negative one slower to rise at 155 mV."""
    record = held_record(100.0)
    positive = json.loads(json.dumps(record["arcs"][0]))
    positive.update(group="S_to_X", arc="S_to_X_positive_unate", timing_sense="positive_unate")
    negative = json.loads(json.dumps(positive))
    negative.update(arc="S_to_X_negative_unate", timing_sense="negative_unate")
    negative["measured"]["cell_rise"][0][1] = 120 * PS
    negative["measured"]["rise_transition"][0][1] = 45 * PS
    record["arcs"] = [positive, negative]
    return record


def test_sense_suffix_picks_its_own_group():
    items = [{"name": f"{CELL}/tt_aged_155mV/delay/S-X~pos/rise", "text": POINT_TEXT, "ngspice_ps": [100.0]},
             {"name": f"{CELL}/tt_aged_155mV/delay/S-X~neg/rise", "text": POINT_TEXT, "ngspice_ps": [120.0]}]
    rows = holdout.signoff_agreement(split_record(), {"checks": {"arcs": {"items": items}}}, "tt_aged_155mV")
    assert [row["held_ps"] for row in rows] == pytest.approx([100.0, 120.0])


@pytest.mark.parametrize("states", [[(120.0, 33.0), (90.0, 45.0)], [(90.0, 45.0), (120.0, 33.0)]])
def test_slew_is_the_largest_over_states_in_either_order(states):
    # each state is (delay, slew); the slower state has the smaller slew, and 45 ps is compared
    delays_ps, slews_ps = [list(values) for values in zip(*states)]
    items = [{"name": f"{CELL}/tt_aged_155mV/delay/S-X~neg/rise", "text": POINT_TEXT, "ngspice_ps": delays_ps},
             {"name": f"{CELL}/tt_aged_155mV/slew/S-X~neg/rise", "text": POINT_TEXT, "ngspice_ps": slews_ps}]
    rows = holdout.signoff_agreement(split_record(), {"checks": {"arcs": {"items": items}}}, "tt_aged_155mV")
    assert [row["signoff_ps"] for row in rows] == [120.0, 45.0]
    assert [row["held_ps"] for row in rows] == pytest.approx([120.0, 45.0])


@pytest.mark.parametrize("states", [[90.0, 120.0], [120.0, 90.0]])
@pytest.mark.parametrize("held_ps, difference_ps", [(120.0, 0.0), (90.0, 30.0)])
def test_a_range_is_compared_at_its_larger_end_in_either_order(states, held_ps, difference_ps):
    record = split_record()
    record["arcs"][1]["measured"]["cell_rise"][0][1] = held_ps * PS
    items = [{"name": f"{CELL}/tt_aged_155mV/delay/S-X~neg/rise", "text": POINT_TEXT, "ngspice_ps": states}]
    rows = holdout.signoff_agreement(record, {"checks": {"arcs": {"items": items}}}, "tt_aged_155mV")
    assert abs(rows[0]["held_ps"] - rows[0]["signoff_ps"]) == pytest.approx(difference_ps)


@pytest.mark.parametrize("changes", [{"ngspice_ps": []}, {"ngspice_ps": None}])
def test_an_item_without_an_ngspice_value_fails(changes):
    items = [{"name": f"{CELL}/tt_aged_155mV/slew/S-X~neg/rise", "text": POINT_TEXT, **changes}]
    with pytest.raises(HoldoutError, match="gives no point or ngspice value"):
        holdout.signoff_agreement(split_record(), {"checks": {"arcs": {"items": items}}}, "tt_aged_155mV")


def when_record() -> dict:
    """xor2_1's A to X held out as a default group and two when groups, rising at 155 mV."""
    record = held_record(100.0)
    groups = []
    for when, sense, rise_ps in ((None, "non_unate", 130.0), ("!B", "positive_unate", 100.0),
                                 ("B", "negative_unate", 130.0)):
        arc = json.loads(json.dumps(record["arcs"][0]))
        arc.update(cell="sg13g2_xor2_1", group="A_to_X", arc=f"A_to_X_{sense}", timing_sense=sense, when=when)
        arc["measured"]["cell_rise"][0][1] = rise_ps * PS
        groups.append(arc)
    record["arcs"] = groups
    return record


@pytest.mark.parametrize("suffix, held_ps", [("", 130.0), ("@!B", 100.0), ("@B", 130.0)])
def test_an_item_with_a_when_is_its_own_group(suffix, held_ps):
    items = [{"name": f"sg13g2_xor2_1/tt_aged_155mV/delay/A-X{suffix}/rise", "text": POINT_TEXT,
              "ngspice_ps": [held_ps]},
             {"name": f"sg13g2_xor2_1/tt_aged_155mV/delay/A-X{suffix}/rise/between", "text": POINT_TEXT,
              "ngspice_ps": [1.0]}]
    rows = holdout.signoff_agreement(when_record(), {"checks": {"arcs": {"items": items}}}, "tt_aged_155mV")
    assert [row["held_ps"] for row in rows] == pytest.approx([held_ps])


def test_an_item_name_not_understood_fails():
    items = [{"name": "sg13g2_xor2_1/tt_aged_155mV/delay/A-X#B/rise", "text": POINT_TEXT, "ngspice_ps": [100.0]}]
    with pytest.raises(HoldoutError, match="name not understood"):
        holdout.signoff_agreement(when_record(), {"checks": {"arcs": {"items": items}}}, "tt_aged_155mV")


def test_signoff_items_of_clock_and_clear_groups_find_their_held_groups():
    # dfrbp_1's clock arc holds both edges and its clear group the fall alone
    flop, point = "sg13g2_dfrbp_1", [[0, "grid", 23.0487e-12, 22.7538e-15]]
    clock = {kind: [[v * PS, v * PS]] for kind, v in (("cell_rise", 180.0), ("cell_fall", 160.0),
                                                        ("rise_transition", 20.0), ("fall_transition", 15.0))}
    clear = {"cell_fall": [[240 * PS, 300 * PS]], "fall_transition": [[18 * PS, 20 * PS]]}
    record = {"dvth_v": [0.015, 0.155], "arcs": [
        {"cell": flop, "group": "CLK_to_Q_rising_edge", "arc": "CLK_to_Q_rising_edge", "timing_sense": "non_unate",
         "when": None, "points": point, "measured": clock},
        {"cell": flop, "group": "RESET_B_to_Q_clear", "arc": "RESET_B_to_Q_clear",
         "timing_sense": "positive_unate", "when": None, "points": point, "measured": clear}]}
    report = {"checks": {"arcs": {"items": [
        {"name": f"{flop}/tt_aged_155mV/delay/CLK-Q/fall", "text": POINT_TEXT, "ngspice_ps": [160.5]},
        {"name": f"{flop}/tt_aged_155mV/delay/RESET_B-Q/fall", "text": POINT_TEXT, "ngspice_ps": [299.0, 301.0]}]}}}
    rows = holdout.signoff_agreement(record, report, "tt_aged_155mV")
    assert [(row["held_ps"], row["signoff_ps"]) for row in rows] == [(pytest.approx(160.0), 160.5),
                                                                     (pytest.approx(300.0), 301.0)]
