# ----------------------------------------------------------------------
# test_disable.py  disable definitions, study choice, three-state check
# ----------------------------------------------------------------------

import json
import shutil
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from cinder_shift import PROJECT_ROOT
from cinder_shift.cli import main
from cinder_shift.deck import DeckError, Thresholds
from cinder_shift.disable import (
    CHECK_VALUES, DEFINITIONS, CapacitanceComparison, ChargeWindow, Comparison, DisableError, PinCapacitance, Point,
    ThreeStateCell, Trace, at_rest, charge_window, choose, compare, compare_capacitances, current_delay, definition,
    edge_timing, library_shift_v, load_study, own_capacitances, read_capacitances, read_points, read_trace,
    render_check, study_lines, study_summary, table_errors, tagged, trace_capacitance, window_charge)
from cinder_shift.kit import load_kit
from cinder_shift.reference import ReferenceError, write_report

CASES      = PROJECT_ROOT / "tests" / "cases" / "disable"
NETLIST    = PROJECT_ROOT / "tests" / "cases" / "netlists" / "sky130_fd_sc_hd__ebufn_2.sp"
CONFIG     = PROJECT_ROOT / "tests" / "cases" / "reference" / "config_case"
STUDY      = PROJECT_ROOT / "tests" / "cases" / "capacitance" / "study_case.json"
THRESHOLDS = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
VDD_V      = 1.8
SLEW_S     = 53.1329e-12
LONG_S     = 1500e-12
Z_SLEW_S   = 10e-12

# settled values of the traces (README.txt)
SETTLED = {
    "half_rise_53ps":   -3.18449e-4,
    "far_fall_53ps":    1.21339e-4,
    "pull_rise_53ps":   0.0126028,
    "half_fall_1500ps": 1.06846e-4,
}

# the check deck's own delays and Z capacitances on the case library's netlist at 50 mV (README.txt)
OWN_S = {"disable_rise": 62.313e-12, "disable_fall": 31.149e-12, "enable_rise": 75.314e-12,
         "data_fall": 141.531e-12}
OWN_F = {"rise": {0: 4.125285e-15, 1: 3.325163e-15}, "fall": {0: 3.989487e-15, 1: 3.976032e-15}}

CELL = ThreeStateCell("sky130_fd_sc_hd__ebufn_2", Path("ebufn_2.sp"), ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"],
                      "A", "TE_B", "Z", False, {"VGND": 0.0, "VNB": 0.0, "VPB": 1.8, "VPWR": 1.8})


def trace(name: str) -> Trace:
    return read_trace(CASES / f"{name}.txt")


def delay_ps(name: str, case: str, slew_s: float = SLEW_S, far_v: float = VDD_V, **changes) -> float:
    timing = replace(edge_timing(slew_s, THRESHOLDS), **changes)
    return definition(name).delay(trace(case), timing, SETTLED[case], far_v) * 1e12


# ----------------------------------------------------------------------
# Definitions on recorded traces
# ----------------------------------------------------------------------

def test_edge_timing_of_the_traces():
    timing = edge_timing(SLEW_S, THRESHOLDS)
    assert timing.start_s == pytest.approx(20e-12)
    assert timing.cross_s == pytest.approx(20e-12 + SLEW_S / 0.6 / 2)
    assert timing.end_s == pytest.approx(20e-12 + SLEW_S / 0.6 + 1e-9)


@pytest.mark.parametrize("name, case, far_v, expected_ps", [
    ("D1", "half_rise_53ps",   VDD_V, 62.325),
    ("D2", "far_fall_53ps",    0.0,   28.328),
    ("D3", "half_rise_53ps",   VDD_V, 53.649),
    ("D4", "pull_rise_53ps",   VDD_V, 279.880),
    ("D5", "half_rise_53ps",   VDD_V, 71.241),
])
def test_definition_finds_its_time(name, case, far_v, expected_ps):
    assert delay_ps(name, case, far_v=far_v) == pytest.approx(expected_ps, abs=0.001)


def test_negative_delay_at_a_long_edge_is_found():
    assert delay_ps("D1", "half_fall_1500ps", LONG_S, 0.0) == pytest.approx(-101.224, abs=0.001)


def test_current_falling_by_hand():
    # 1 to 0 between 30 and 40 ps: 10% at 39 ps, 20% at 38 ps
    times = np.array([0, 10, 30, 40, 60]) * 1e-12
    current = np.array([2, 2, 2, 0, 0]) * 1e-4
    for share, expected_ps in ((0.10, 39.0), (0.20, 38.0)):
        found = current_delay(times, current, 25e-12, 2e-4, 50e-12, start_s=20e-12, share=share)
        assert found * 1e12 == pytest.approx(expected_ps - 25.0)


def test_current_falling_to_a_share_of_the_fresh_value_by_hand():
    # settled at 1.5, fresh 2: the level is 0.2, at 38.667 ps on the fall from 1.5 at 30 ps to 0 at 40 ps
    times = np.array([0, 10, 30, 40, 60]) * 1e-12
    current = np.array([1.5, 1.5, 1.5, 0, 0]) * 1e-4
    found = current_delay(times, current, 25e-12, 1.5e-4, 50e-12, start_s=20e-12, share=0.10, fresh_a=2e-4)
    assert found * 1e12 == pytest.approx(30 + 10 * 1.3 / 1.5 - 25.0)

    # a falling current of either sign
    negative = current_delay(times, -current, 25e-12, -1.5e-4, 50e-12, start_s=20e-12, share=0.10, fresh_a=-2e-4)
    assert negative == pytest.approx(found)


@pytest.mark.parametrize("fresh_a, words", [(0.0, "fresh current 0.0 A"), (float("nan"), "fresh current nan A"),
                                            (-2e-4, "differ in sign")])
def test_fresh_current_zero_garbled_or_of_the_other_sign_fails(fresh_a, words):
    times = np.array([0, 10, 30, 40, 60]) * 1e-12
    current = np.array([1.5, 1.5, 1.5, 0, 0]) * 1e-4
    with pytest.raises(DisableError, match=words):
        current_delay(times, current, 25e-12, 1.5e-4, 50e-12, start_s=20e-12, share=0.10, fresh_a=fresh_a)


# 1-to-Z held currents of the aged cell at an 11 ps slew, from the sweep's deck
# before design review S39, when it timed D1 (README.txt)
SHOULDER = {150: (8.17788e-5, 33.120), 155: (8.09497e-5, 33.049), 160: (8.01217e-5, 32.965)}
FRESH_A  = 1.06846e-4


@pytest.mark.parametrize("shift_mv", sorted(SHOULDER))
def test_release_at_the_fresh_share_agrees_with_the_earlier_decks_own(shift_mv):
    settled_a, deck_ps = SHOULDER[shift_mv]
    timing = edge_timing(11e-12, THRESHOLDS)
    found_ps = definition("D1").delay(trace(f"half_fall_11ps_{shift_mv}mV"), timing, settled_a, VDD_V, FRESH_A) * 1e12
    assert found_ps == pytest.approx(deck_ps, abs=0.002)


def test_release_at_the_fresh_share_does_not_jump_where_the_own_share_did():
    timing = edge_timing(11e-12, THRESHOLDS)
    fresh_ps, own_ps = [], []
    for shift_mv, (settled_a, _) in sorted(SHOULDER.items()):
        found = trace(f"half_fall_11ps_{shift_mv}mV")
        fresh_ps.append(definition("D1").delay(found, timing, settled_a, VDD_V, FRESH_A) * 1e12)
        own_ps.append(definition("D1").delay(found, timing, settled_a, VDD_V) * 1e12)

    # the traces hold the shoulder: a share of each one's own value moves by 7 ps over 10 mV
    assert max(own_ps) - min(own_ps) > 5.0
    assert max(fresh_ps) - min(fresh_ps) < 0.3


def test_last_fall_is_taken_past_a_kick():
    times = np.array([0, 10, 20, 30, 40, 50, 60, 70]) * 1e-12
    current = np.array([1, 1, 0.05, 0.5, 0.5, 0.0, 0.0, 0.0])
    found = current_delay(times, current, 15e-12, 1.0, 70e-12, start_s=12e-12, share=0.10)
    assert found * 1e12 == pytest.approx(40 + 10 * 0.4 / 0.5 - 15)


@pytest.mark.parametrize("name, case, far_v", [
    ("D1", "half_rise_53ps", VDD_V), ("D2", "far_fall_53ps", 0.0), ("D4", "pull_rise_53ps", VDD_V)])
def test_trace_that_never_reaches_its_threshold_fails(name, case, far_v, tmp_path):
    found_s = delay_ps(name, case, far_v=far_v) * 1e-12 + edge_timing(SLEW_S, THRESHOLDS).cross_s
    whole = trace(case)
    kept = whole.time_s < found_s - 1e-12
    with pytest.raises(DisableError, match="never reached"):
        definition(name).delay(Trace(whole.time_s[kept], whole.value[kept]), edge_timing(SLEW_S, THRESHOLDS),
                               SETTLED[case], far_v)


@pytest.mark.parametrize("name, case, far_v", [
    ("D1", "half_rise_53ps", VDD_V), ("D2", "far_fall_53ps", 0.0), ("D3", "half_rise_53ps", VDD_V),
    ("D4", "pull_rise_53ps", VDD_V)])
def test_crossing_just_after_the_window_fails(name, case, far_v):
    found_s = delay_ps(name, case, far_v=far_v) * 1e-12 + edge_timing(SLEW_S, THRESHOLDS).cross_s
    assert delay_ps(name, case, far_v=far_v, end_s=found_s + 0.01e-12) == pytest.approx(
        delay_ps(name, case, far_v=far_v))
    with pytest.raises(DisableError, match="after the window ends"):
        delay_ps(name, case, far_v=far_v, end_s=found_s - 0.01e-12)


def test_crossing_before_the_edge_starts_fails():
    # 10% at 28 ps, between the last point before the edge (10 ps) and the first after it
    times = np.array([0, 10, 30, 40]) * 1e-12
    current = np.array([1.0, 1.0, 0.0, 0.0])
    assert current_delay(times, current, 28e-12, 1.0, 40e-12, start_s=27e-12, share=0.10) == pytest.approx(0.0)
    with pytest.raises(DisableError, match="before the edge starts"):
        current_delay(times, current, 29e-12, 1.0, 40e-12, start_s=29e-12, share=0.10)


@pytest.mark.parametrize("scale", [1.021, 0.979])
def test_trace_out_of_its_settled_state_fails(scale):
    case = "half_rise_53ps"
    timing = edge_timing(SLEW_S, THRESHOLDS)
    with pytest.raises(DisableError, match="out of its settled state"):
        definition("D1").delay(trace(case), timing, SETTLED[case] * scale, VDD_V)


@pytest.mark.parametrize("scale", [1.019, 0.981])
def test_trace_just_within_its_settled_state_passes(scale):
    case = "half_rise_53ps"
    timing = edge_timing(SLEW_S, THRESHOLDS)
    assert definition("D1").delay(trace(case), timing, SETTLED[case] * scale, VDD_V) > 0


def test_trace_without_a_point_before_the_edge_fails():
    whole = trace("half_rise_53ps")
    late = whole.time_s >= 20e-12
    with pytest.raises(DisableError, match="no point before the edge starts"):
        definition("D1").delay(Trace(whole.time_s[late], whole.value[late]), edge_timing(SLEW_S, THRESHOLDS),
                               SETTLED["half_rise_53ps"], VDD_V)


def test_zero_settled_current_fails():
    with pytest.raises(DisableError, match="not a number other than zero"):
        definition("D1").delay(trace("half_rise_53ps"), edge_timing(SLEW_S, THRESHOLDS), 0.0, VDD_V)


def test_missing_trace_fails(tmp_path):
    with pytest.raises(DisableError, match="not found"):
        read_trace(tmp_path / "missing.txt")


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:5] + ["1.0e-11 0.5 0.5"] + lines[5:], "garbled trace line"),
    (lambda lines: lines[:5] + ["1.0e-11 nan-ish"] + lines[5:], "garbled trace line"),
    (lambda lines: lines[:5] + ["1.0e-11 nan"] + lines[5:], "not a finite number"),
    (lambda lines: [lines[1], lines[0]] + lines[2:], "times do not rise"),
    (lambda lines: lines[:2], "holds 2 points"),
    (lambda lines: [], "holds 0 points"),
])
def test_garbled_trace_fails(tmp_path, edit, words):
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit((CASES / "half_rise_53ps.txt").read_text().splitlines())) + "\n")
    with pytest.raises(DisableError, match=words):
        read_trace(path)


def test_unknown_definition_fails():
    with pytest.raises(DisableError, match="unknown disable definition 'D9'"):
        definition("D9")


# ----------------------------------------------------------------------
# Study comparison and choice
# ----------------------------------------------------------------------

def test_row_errors_by_hand():
    # own 10 and 20 ps against rows (10, 12) and (25, 24) ps
    kit = np.array([[10.0, 12.0], [25.0, 24.0]]) * 1e-12
    row = table_errors([10e-12, 20e-12], kit, [1e-11, 1e-10], [1e-15, 2e-15])
    assert row["errors_ps"] == pytest.approx([0.0, 2.0, 5.0, 4.0])
    assert row["median_ps"] == pytest.approx(3.0)
    assert row["median_pct"] == pytest.approx(np.median([0.0, 100 * 2 / 12, 20.0, 100 * 4 / 24]))
    assert row["worst_ps"] == pytest.approx(5.0)
    assert row["worst_pct"] == pytest.approx(20.0)
    assert row["worst_slew_s"] == 1e-10
    assert row["worst_load_f"] == 1e-15


def test_kit_zero_fails():
    with pytest.raises(DisableError, match="holds a zero"):
        table_errors([1e-12], np.array([[0.0, 1e-12]]), [1e-11], [1e-15, 2e-15])


@pytest.mark.parametrize("first, second, chosen", [(3.0, 4.0, "D6"), (4.0, 3.0, "D7")])
def test_lower_median_is_chosen(first, second, chosen):
    assert choose({"D6": {"median_ps": first, "worst_ps": 50.0},
                   "D7": {"median_ps": second, "worst_ps": 10.0}}) == chosen


@pytest.mark.parametrize("first, second, chosen", [(20.0, 30.0, "D6"), (30.0, 20.0, "D7")])
def test_equal_medians_fall_to_the_worst(first, second, chosen):
    assert choose({"D6": {"median_ps": 3.0, "worst_ps": first},
                   "D7": {"median_ps": 3.0, "worst_ps": second}}) == chosen


@pytest.mark.parametrize("displaced", ["D1", "D2", "D3", "D5"])
def test_a_nearer_source_current_definition_is_not_chosen(displaced):
    assert choose({displaced: {"median_ps": 1.0, "worst_ps": 1.0},
                   "D6": {"median_ps": 5.0, "worst_ps": 40.0},
                   "D4": {"median_ps": 190.0, "worst_ps": 230.0}}) == "D6"


@pytest.mark.parametrize("held_a, channel_a", [(-318e-6, 318e-6), (106.9e-6, 106.9e-6 * 1.00099),
                                                (106.9e-6, 106.9e-6 * 0.99901)])
def test_channel_current_at_rest_within_its_share_of_the_held_passes(held_a, channel_a):
    at_rest(held_a, channel_a, "deck.sp")


@pytest.mark.parametrize("channel_a", [106.9e-6 * 1.00101, 106.9e-6 * 0.99899, 53.45e-6])
def test_channel_current_at_rest_past_its_share_of_the_held_fails(channel_a):
    with pytest.raises(DisableError, match="miss a device at the output"):
        at_rest(106.9e-6, channel_a, "deck.sp")


def test_only_source_current_definitions_leave_no_choice():
    with pytest.raises(DisableError, match="no definition free of displacement current"):
        choose({"D1": {"median_ps": 1.0, "worst_ps": 1.0}, "D5": {"median_ps": 2.0, "worst_ps": 2.0}})


def test_source_currents_are_displaced_and_channel_and_voltage_are_not():
    assert [item.name for item in DEFINITIONS if item.displaced] == ["D1", "D2", "D3", "D5"]
    assert [item.name for item in DEFINITIONS if item.fixture == "channel"] == ["D6", "D7", "D8"]


def hand_record() -> dict:
    """A study of two slews and two loads, D1 nearest the kit, then D6, then D7."""
    kit_s = {"cell_rise": np.array([[40.0, 40.0], [60.0, 61.0]]) * 1e-12,
             "cell_fall": np.array([[30.0, 31.0], [-20.0, -20.0]]) * 1e-12}
    delays = {"D1": {"cell_rise": [41e-12, 60e-12], "cell_fall": [30e-12, -22e-12]},
              "D6": {"cell_rise": [42e-12, 62e-12], "cell_fall": [31e-12, -23e-12]},
              "D7": {"cell_rise": [45e-12, 70e-12], "cell_fall": [20e-12, -40e-12]}}
    record = {"kit": "sky130A", "cell": "sky130_fd_sc_hd__ebufn_2", "data": "A", "enable": "TE_B", "output": "Z",
              "date_utc": "2026-01-01 00:00", "commit": "0000000", "ngspice": "ngspice-45", "vdd_v": 1.8,
              "pull_ohm": 200e3, "settled": {"pull": {"rise": [0.02, 0.02], "fall": [1.75, 1.75]}},
              **study_summary(delays, kit_s, [10e-12, 100e-12], [1e-15, 2e-15])}
    return record


def test_study_picks_the_nearer_definition_free_of_displacement_current():
    record = hand_record()
    assert record["chosen"] == "D6"
    # D1 errors 1, 1, 0, 1 ps rise and 0, 1, 2, 2 ps fall; D6 2, 2, 2, 1 and 1, 0, 3, 3
    assert record["comparison"]["D1"]["both"] == {"median_ps": pytest.approx(1.0), "worst_ps": pytest.approx(2.0)}
    assert record["comparison"]["D6"]["both"] == {"median_ps": pytest.approx(2.0), "worst_ps": pytest.approx(3.0)}


def test_study_section_holds_one_table_and_the_choice():
    lines = study_lines(hand_record())
    text = "\n".join(lines)
    assert sum(line.startswith("| Definition |") for line in lines) == 1
    # D1 rise errors 1, 1, 0, 1 ps or 2.5, 2.5, 0, 1.6%; D2 fall 10, 11, 20, 20 ps or 33.3, 35.5, 100, 100%
    assert "| D1 | cell_rise (0 to Z) | 1.0 | 2.1 | 1.0 | 2.5 | 10 |" in lines
    assert "| D7 | cell_fall (1 to Z) | 15.5 | 67.7 | 20.0 | 100.0 | 100 |" in lines
    assert "compared with all 2 values of the row" in text
    assert "within 2.8% of VDD from its rail" in text
    assert "D6 and D7 add the magnitudes of the channel currents" in text
    assert lines[-1].startswith("D1 time a source's own current, which also carries the displacement current")
    assert "so the choice is among D6, D7. D6 is chosen for the sweep's disable tables, because its median error " \
           "over both tables, 2.0 ps, is the lowest of those 2 definitions (next D7 with 10.0 ps)" in lines[-1]


def test_study_file_round_trip_and_garbled_study(tmp_path):
    path = tmp_path / "disable_study.json"
    path.write_text(json.dumps(hand_record()))
    assert load_study(path)["chosen"] == "D6"

    record = hand_record()
    record["definitions"]["D7"]["delay_s"]["cell_rise"] = [45e-12]
    path.write_text(json.dumps(record))
    with pytest.raises(DisableError, match="D7 cell_rise does not hold a number a slew"):
        load_study(path)

    del record["comparison"]
    path.write_text(json.dumps(record))
    with pytest.raises(DisableError, match="lacks comparison"):
        load_study(path)


def test_reference_report_numbers_the_disable_section(tmp_path):
    study = tmp_path / "disable_study.json"
    study.write_text(json.dumps(hand_record()))
    out = tmp_path / "reference.md"
    write_report([CONFIG], [STUDY], "ramp_10ps", out, disable=study)
    text = out.read_text()
    assert "\n## 4. Pin capacitance\n" in text and "\n## 5. Three-state disable\n" in text
    assert f"| Disable study sky130A | {study}, 2026-01-01 00:00 UTC" in text
    assert "| D1 | cell_rise (0 to Z) | 1.0 |" in text


def test_reference_report_without_the_disable_study_fails(tmp_path):
    out = tmp_path / "reference.md"
    with pytest.raises(ReferenceError, match="run cinder-shift disable-study first"):
        write_report([CONFIG], [STUDY], "ramp_10ps", out, disable=tmp_path / "missing.json")
    assert not out.exists()


# ----------------------------------------------------------------------
# Three-state check
# ----------------------------------------------------------------------

def point(value_ps: float) -> Point:
    return Point("TE_B to Z three_state_disable", "cell_rise", 53e-12, 3e-15, 0.0, value_ps * 1e-12)


@pytest.mark.parametrize("own_ps, passed", [
    (104.99, True), (95.01, True), (105.01, False), (94.99, False), (200.0, False), (50.0, False)])
def test_five_percent_of_the_library_value(own_ps, passed):
    assert Comparison(point(100.0), own_ps * 1e-12).passed is passed


@pytest.mark.parametrize("own_ps, passed", [(11.99, True), (8.01, True), (12.01, False), (7.99, False)])
def test_two_picoseconds_below_forty(own_ps, passed):
    assert Comparison(point(10.0), own_ps * 1e-12).passed is passed


def test_case_library_points():
    dvth_v, points = read_points(CASES / "ebufn_case_tt_050mV.lib", CELL)
    assert dvth_v == 0.05
    assert points["disable_rise"].value_s == pytest.approx(62.31e-12)
    assert points["disable_fall"].value_s == pytest.approx(31.15e-12)
    assert points["enable_rise"].value_s == pytest.approx(75.31e-12)
    assert points["data_fall"].value_s == pytest.approx(141.53e-12)
    for found in points.values():
        assert found.slew_s == pytest.approx(53.1329e-12)
        assert found.load_f == pytest.approx(4.6537e-15)
    assert points["disable_rise"].external_f == 0.0
    assert points["enable_rise"].external_f == pytest.approx(4.6537e-15 - 4.125285e-15)
    assert points["data_fall"].external_f == pytest.approx(4.6537e-15 - 3.989487e-15)


@pytest.mark.parametrize("library, failed", [
    ("ebufn_case_tt_050mV.lib", []),
    ("ebufn_swapped_tt_050mV.lib", ["TE_B to Z three_state_disable cell_rise",
                                    "TE_B to Z three_state_disable cell_fall"]),
    ("ebufn_doubled_tt_050mV.lib", ["A to Z cell_fall"]),
])
def test_case_libraries_against_the_own_run(library, failed):
    _, points = read_points(CASES / library, CELL)
    comparisons = compare(points, OWN_S)
    assert [comparison.point.name for comparison in comparisons if not comparison.passed] == failed


def test_own_values_exchanged_fail():
    _, points = read_points(CASES / "ebufn_case_tt_050mV.lib", CELL)
    own = dict(OWN_S, disable_rise=OWN_S["disable_fall"], disable_fall=OWN_S["disable_rise"])
    assert not any(comparison.passed for comparison in compare(points, own)[:2])


def test_missing_own_value_fails():
    _, points = read_points(CASES / "ebufn_case_tt_050mV.lib", CELL)
    with pytest.raises(DisableError, match="no value for data_fall"):
        compare(points, {key: value for key, value in OWN_S.items() if key != "data_fall"})


def edited(tmp_path: Path, old: str, new: str, name: str = "ebufn_case_tt_050mV.lib") -> Path:
    text = (CASES / "ebufn_case_tt_050mV.lib").read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, words", [
    ('cell ("sky130_fd_sc_hd__ebufn_2")', 'cell ("sky130_fd_sc_hd__ebufn_4")', "0 cells named sky130_fd_sc_hd__ebufn_2"),
    ("timing_type : three_state_disable;", "timing_type : three_state_enable;",
     "0 TE_B to Z three_state_disable groups"),
    ("timing_type : three_state_enable;", "timing_type : combinational;", "0 TE_B to Z three_state_enable groups"),
    ('related_pin : "A";', 'related_pin : "TE_B";', "0 A to Z combinational groups"),
    ("cell_fall (delay_3x3)", "rise_transition (delay_3x3)", "has 0 cell_fall tables"),
    ("rise_capacitance : 0.004125285;\n      fall_capacitance : 0.003989487;\n      ", "", None),
    ('"0.12267, 0.15674, 0.27884"', '"0.12267, 0.15674"', "A to Z combinational cell_fall is not a readable"),
    ('index_1 ("0.01, 0.0531329, 0.282311");\n          index_2 ("0.0046537, 0.0120732, 0.0541016");\n'
     '          values ("0.12267', 'index_1 ("0.01, 0.0531329");\n          index_2 ("0.0046537, 0.0120732, '
     '0.0541016");\n          values ("0.12267', "values of shape \\(3, 3\\) on a 2 by 3 index"),
    ("time_unit : \"1ns\";", "time_unit : \"1fs\";", "time_unit '1fs' is not understood"),
    ("library (ebufn_case_tt_050mV) {", "library (ebufn_case {", "liberty-parser failed"),
])
def test_library_without_what_the_check_needs_fails(tmp_path, old, new, words):
    path = edited(tmp_path, old, new)
    if words is None:
        # only capacitance left, which OpenSTA takes for both edges
        _, points = read_points(path, CELL)
        assert points["enable_rise"].external_f == pytest.approx(4.6537e-15 - 4.057386e-15)
        return
    with pytest.raises(DisableError, match=words):
        read_points(path, CELL)


def test_library_with_no_load_above_the_pin_fails(tmp_path):
    path = edited(tmp_path, "rise_capacitance : 0.004125285;", "rise_capacitance : 0.06;")
    with pytest.raises(DisableError, match="no index_2 point lies above the output's own 60 fF"):
        read_points(path, CELL)


def test_missing_library_fails(tmp_path):
    with pytest.raises(DisableError, match="not found"):
        read_points(tmp_path / "missing.lib", CELL)
    with pytest.raises(DisableError, match="not found"):
        read_capacitances(tmp_path / "missing.lib", CELL)


@pytest.mark.parametrize("name, comment, expected", [
    ("sky130_hd_aged_tt_155mV", "", 0.155),
    ("sky130_hd_aged", "kit sky130A, sweep x, fit y, method z, dVth 0.05 V.", 0.05),
    ("sky130_hd_aged", "PMOS dVth 50 mV through a gate source", 0.05),
    ("sky130_hd_aged_tt_000mV", "dVth 0 V.", 0.0),
])
def test_shift_from_name_or_comment(name, comment, expected):
    assert library_shift_v(name, comment, "lib") == expected


@pytest.mark.parametrize("name, comment, words", [
    ("sky130_hd_aged", "", "neither the library name"),
    ("sky130_hd_aged_tt_050mV", "dVth 0.155 V.", "the name gives dVth 0.05 V and the comment 0.155 V"),
])
def test_shift_missing_or_disagreeing_fails(name, comment, words):
    with pytest.raises(DisableError, match=words):
        library_shift_v(name, comment, "lib")


# ----------------------------------------------------------------------
# Z capacitance with the driver off
# ----------------------------------------------------------------------

def window(rising: bool) -> ChargeWindow:
    return charge_window(Z_SLEW_S, rising, THRESHOLDS, VDD_V)


def test_window_is_the_sweeps():
    # from the edge's start to 10 ps past the end of the ramp, over the whole swing
    for rising in (True, False):
        assert window(rising) == ChargeWindow(pytest.approx(20e-12), pytest.approx(20e-12 + Z_SLEW_S / 0.6 + 10e-12),
                                              pytest.approx(VDD_V))


@pytest.mark.parametrize("edge, expected_f", [("rise", 4.125285e-15), ("fall", 3.989487e-15)])
def test_charge_of_the_recorded_traces(edge, expected_f):
    found = trace_capacitance(trace(f"off_0_{edge}_10ps"), window(edge == "rise"), edge)
    assert found == pytest.approx(expected_f, rel=1e-6)


def test_charge_by_hand_with_interpolated_ends():
    # 1 mA from 0 to 20 ps, rising to 3 mA at 40 ps: 12 ps at 1 mA, then 1 to 2 mA over 10 ps
    times = np.array([0, 20, 40]) * 1e-12
    current = np.array([1, 1, 3]) * 1e-3
    found = window_charge(Trace(times, current), ChargeWindow(8e-12, 30e-12, 1.0), "hand")
    assert found == pytest.approx(12e-15 + 15e-15)


def test_trace_short_of_the_window_fails():
    whole = trace("off_0_rise_10ps")
    end_s = window(True).end_s
    kept = whole.time_s <= end_s + 0.2e-12
    assert trace_capacitance(Trace(whole.time_s[kept], whole.value[kept]), window(True), "rise") > 0
    kept = whole.time_s < end_s - 0.2e-12
    with pytest.raises(DisableError, match="does not cover the window"):
        trace_capacitance(Trace(whole.time_s[kept], whole.value[kept]), window(True), "rise")


def off_traces(folder: Path, scale: dict[int, float]) -> None:
    for edge in ("rise", "fall"):
        whole = trace(f"off_0_{edge}_10ps")
        for level, factor in scale.items():
            rows = [f"{time:.8e} {value * factor:.8e}" for time, value in zip(whole.time_s, whole.value)]
            (folder / f"off_{level}_{edge}.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("scale, largest", [({0: 1.0, 1: 1.1}, 1), ({0: 1.1, 1: 1.0}, 0)])
def test_largest_over_data_levels_in_both_orders(tmp_path, scale, largest):
    off_traces(tmp_path, scale)
    own = own_capacitances(tmp_path, CELL, {"rise": window(True), "fall": window(False)})
    assert own["rise"][largest] == pytest.approx(1.1 * 4.125285e-15, rel=1e-6)
    written = read_capacitances(CASES / "ebufn_case_tt_050mV.lib", CELL)
    comparisons = compare_capacitances(written, own)
    assert comparisons[0].largest_f == own["rise"][largest]
    assert [comparison.passed for comparison in comparisons] == [False, False]


@pytest.mark.parametrize("edit, words", [
    (lambda path: path.unlink(), "Z fall_capacitance at A = 1: trace .* not found"),
    (lambda path: path.write_text("0 1e-12\n1e-12 garbled\n"), "Z fall_capacitance at A = 1: .* garbled trace line"),
    (lambda path: path.write_text("0 1e-12\n1e-11 1e-12\n2e-11 1e-12\n"),
     "Z fall_capacitance at A = 1: .* does not cover the window"),
])
def test_missing_or_garbled_off_trace_fails(tmp_path, edit, words):
    off_traces(tmp_path, {0: 1.0, 1: 1.0})
    edit(tmp_path / "off_1_fall.txt")
    with pytest.raises(DisableError, match=words):
        own_capacitances(tmp_path, CELL, {"rise": window(True), "fall": window(False)})


def test_case_library_capacitances():
    written = read_capacitances(CASES / "ebufn_case_tt_050mV.lib", CELL)
    assert written["rise"].value_f == pytest.approx(4.125285e-15)
    assert written["fall"].value_f == pytest.approx(3.989487e-15)
    assert [item.slew_s for item in written.values()] == pytest.approx([Z_SLEW_S, Z_SLEW_S])
    comparisons = compare_capacitances(written, OWN_F)
    assert [comparison.point.name for comparison in comparisons] == ["Z rise_capacitance", "Z fall_capacitance"]
    assert all(comparison.passed for comparison in comparisons)
    heavier = compare_capacitances(written, {"rise": {0: 4.2e-15, 1: 3.3e-15}, "fall": OWN_F["fall"]})
    assert heavier[0].line() == ("Z rise_capacitance at 10 ps, TE_B = 1: library 4.1253 fF, own 4.2000 fF "
                                 "(A = 0 4.2000, A = 1 3.3000), +1.81%, limit 0.2063 fF, pass")


def capacitance(edge: str, value_ff: float) -> dict[str, PinCapacitance]:
    return {name: PinCapacitance("Z", "TE_B", "A", name, Z_SLEW_S, (value_ff if name == edge else 4.0) * 1e-15)
            for name in ("rise", "fall")}


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("own_ff, passed", [
    (4.199, True), (3.801, True), (4.201, False), (3.799, False), (8.0, False), (2.0, False)])
def test_five_percent_of_the_written_capacitance(edge, own_ff, passed):
    own = {name: {0: 4.0e-15, 1: 3.0e-15} for name in ("rise", "fall")}
    own[edge] = {0: 1.0e-15, 1: own_ff * 1e-15}
    comparisons = compare_capacitances(capacitance(edge, 4.0), own)
    assert {comparison.point.edge: comparison.passed for comparison in comparisons} == {
        name: passed if name == edge else True for name in ("rise", "fall")}


def test_rise_and_fall_exchanged_fail(tmp_path):
    apart = CASES / "ebufn_apart_tt_050mV.lib"
    written = read_capacitances(apart, CELL)
    assert written["rise"].value_f / written["fall"].value_f > 1.1
    own = {"rise": {0: 4.6e-15, 1: 4.5e-15}, "fall": {0: 3.9e-15, 1: 4.0e-15}}
    assert all(comparison.passed for comparison in compare_capacitances(written, own))

    exchanged = {"rise": own["fall"], "fall": own["rise"]}
    assert not any(comparison.passed for comparison in compare_capacitances(written, exchanged))

    text = apart.read_text().replace("rise_capacitance : 0.0046;", "rise_capacitance : 0.004;", 1)
    path = tmp_path / "ebufn_apart_tt_050mV.lib"
    path.write_text(text.replace("fall_capacitance : 0.004;", "fall_capacitance : 0.0046;", 1))
    assert not any(comparison.passed for comparison in compare_capacitances(read_capacitances(path, CELL), own))


@pytest.mark.parametrize("old, new, words", [
    ("      capacitance : 0.004057386;\n", "", "pin Z: no capacitance"),
    ("rise_capacitance : 0.004125285;\n", "", "pin Z: no rise_capacitance"),
    ("fall_capacitance : 0.003989487;\n", "", "pin Z: no fall_capacitance"),
    ("rise_capacitance : 0.004125285;", 'rise_capacitance : "small";', "rise_capacitance .small. is not a number"),
    ('pin ("Z")', 'pin ("Y")', "0 pins named Z"),
    ("capacitance : 0.004057386;", "capacitance : 0.004057388;", "is not the mean 0.004057386 of"),
    ("capacitance : 0.004057386;", "capacitance : 0.004057384;", "is not the mean 0.004057386 of"),
])
def test_library_without_a_z_capacitance_fails(tmp_path, old, new, words):
    with pytest.raises(DisableError, match=words):
        read_capacitances(edited(tmp_path, old, new), CELL)


@pytest.mark.parametrize("rise, fall, both", [
    ("0.004125285", "0.003989487", "0.004057387"),
    ("0.004125285", "0.003989487", "0.004057385"),
    ("0.004129856", "0.004088989", "0.004109422"),
    ("0.004129856", "0.004088989", "0.004109423"),
])
def test_capacitance_is_the_mean_within_the_written_digits(tmp_path, rise, fall, both):
    text = (CASES / "ebufn_case_tt_050mV.lib").read_text()
    for name, value in (("rise_capacitance", rise), ("fall_capacitance", fall)):
        text = text.replace(f"{name} : {OWN_F[name[:4]][0] * 1e12:.7g};", f"{name} : {value};", 1)
    text = text.replace("      capacitance : 0.004057386;", f"      capacitance : {both};", 1)
    path = tmp_path / "ebufn_case_tt_050mV.lib"
    path.write_text(text)
    assert read_capacitances(path, CELL)["rise"].value_f == pytest.approx(float(rise) * 1e-12)


def test_missing_own_capacitance_fails():
    written = read_capacitances(CASES / "ebufn_case_tt_050mV.lib", CELL)
    with pytest.raises(DisableError, match="Z fall_capacitance: no own value at each of A = 0 and 1"):
        compare_capacitances(written, {"rise": OWN_F["rise"], "fall": {0: 3.9e-15}})
    with pytest.raises(DisableError, match="Z rise_capacitance: a value is not a finite number"):
        compare_capacitances(written, {"rise": {0: float("nan"), 1: 3.0e-15}, "fall": OWN_F["fall"]})


def test_deck_drives_z_with_the_sweeps_edge():
    kit = load_kit("sky130A")
    thresholds = Thresholds.from_kit(kit)
    cell = replace(CELL, netlist=NETLIST)
    _, points = read_points(CASES / "ebufn_case_tt_050mV.lib", CELL)
    written = read_capacitances(CASES / "ebufn_case_tt_050mV.lib", CELL)
    deck, _ = render_check(kit, cell, points, written, 0.05, CASES / "ebufn_case_tt_050mV.lib", thresholds)
    lines = deck.splitlines()
    assert "Xoff_0_rise data_low data_high vgnd vnb vpb vpwr z_off_0_rise sky130_fd_sc_hd__ebufn_2" in lines
    assert "Xoff_1_fall data_high data_high vgnd vnb vpb vpwr z_off_1_fall sky130_fd_sc_hd__ebufn_2" in lines
    assert "Vsense_off_1_fall off_fall z_off_1_fall 0" in lines
    assert "wrdata off_1_fall.txt i(vsense_off_1_fall)" in lines
    rise = next(line for line in lines if line.startswith("Vin_off_rise off_rise 0 pwl("))
    assert rise.startswith("Vin_off_rise off_rise 0 pwl(0.000000e+00 0 2.000000e-11 0 3.666667e-11 1.8 ")
    fall = next(line for line in lines if line.startswith("Vin_off_fall off_fall 0 pwl("))
    assert fall.startswith("Vin_off_fall off_fall 0 pwl(0.000000e+00 1.8 2.000000e-11 1.8 3.666667e-11 0 ")
    tran = next(line for line in lines if line.startswith("tran ")).split()
    assert float(tran[4]) <= Z_SLEW_S / 0.6 / 100 * 1.0001


def test_check_deck_takes_the_fresh_channel_currents_after_its_run():
    kit = load_kit("sky130A")
    cell = replace(CELL, netlist=NETLIST)
    _, points = read_points(CASES / "ebufn_case_tt_050mV.lib", CELL)
    written = read_capacitances(CASES / "ebufn_case_tt_050mV.lib", CELL)
    deck, _ = render_check(kit, cell, points, written, 0.05, CASES / "ebufn_case_tt_050mV.lib",
                           Thresholds.from_kit(kit))
    lines = deck.splitlines()
    assert ".param dvth_pmos = 0.0500" in lines
    tran = next(number for number, line in enumerate(lines) if line.startswith("tran "))
    after = [lines.index(line) for line in ("alterparam dvth_pmos = 0", "reset", "op",
                                            "echo CHECK fresh_rise $&fresh_rise", "echo CHECK fresh_fall $&fresh_fall")]
    assert tran < after[0] and after == sorted(after)
    for name in CHECK_VALUES:
        assert sum(line.startswith(f"echo CHECK {name} ") for line in lines) == 1

    # X0 and X1 (PMOS) and X8 and X10 (NMOS) have a drain or source on Z
    devices = ("x0.msky130_fd_pr__pfet_01v8_hvt", "x1.msky130_fd_pr__pfet_01v8_hvt", "x8.msky130_fd_pr__nfet_01v8",
               "x10.msky130_fd_pr__nfet_01v8")
    for edge in ("rise", "fall"):
        total = " + ".join(f"abs(@m.xdisable_{edge}.{device}[id])" for device in devices)
        assert lines.index(f"let conduct_{edge} = {total}") < lines.index(f"wrdata disable_{edge}.txt conduct_{edge}")
        assert f"let fresh_{edge} = {total}" in lines[after[2]:]
        assert f"meas tran settled_{edge} find conduct_{edge} at=1.000000e-11" in lines
        assert f"meas tran held_{edge} find i(vsense_{edge}) at=1.000000e-11" in lines
        assert f"Vsense_{edge} z_disable_{edge} hold 0" in lines
        assert all(f"@m.xdisable_{edge}.{device}[id]" in lines[lines.index(next(
            line for line in lines if line.startswith("save ")))].split() for device in devices)


def test_check_deck_without_its_netlist_fails():
    kit = load_kit("sky130A")
    cell = replace(CELL, netlist=Path("/nonexistent/ebufn_2.sp"))
    _, points = read_points(CASES / "ebufn_case_tt_050mV.lib", CELL)
    written = read_capacitances(CASES / "ebufn_case_tt_050mV.lib", CELL)
    with pytest.raises(DeckError, match="netlist of sky130_fd_sc_hd__ebufn_2: .*No such file"):
        render_check(kit, cell, points, written, 0.05, CASES / "ebufn_case_tt_050mV.lib", Thresholds.from_kit(kit))


def test_check_output_without_a_fresh_held_current_fails():
    lines = [f"CHECK {name} 1e-4" for name in CHECK_VALUES if name != "fresh_fall"]
    with pytest.raises(DisableError, match="fresh_fall"):
        tagged(lines, "CHECK", [(name,) for name in CHECK_VALUES], "deck.sp")


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ["disable-study", "--kit", "nokit"],
    ["three-state-check", "--kit", "nokit", str(CASES / "ebufn_case_tt_050mV.lib")],
])
def test_wrong_kit_fails_with_a_message(tmp_path, capsys, arguments):
    assert main(["--build", str(tmp_path), *arguments]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not (tmp_path / "nokit").exists()


def test_check_without_a_netlist_fails(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "three-state-check", "--kit", "sky130A",
                 str(CASES / "ebufn_case_tt_050mV.lib")]) == 1
    out, err = capsys.readouterr()
    assert out.splitlines()[-1].startswith("three-state-check: FAIL, netlist ")
    assert "run cinder-shift netlist --cell sky130_fd_sc_hd__ebufn_2 first" in err
