# ----------------------------------------------------------------------
# test_waveform_study.py  load search, run verdicts and the waveform report
# ----------------------------------------------------------------------

import copy
import json
from pathlib import Path

import pytest

from cinder_shift import PROJECT_ROOT, waveform_study
from cinder_shift.spice import Run
from cinder_shift.waveform import SHARES, close_shape
from cinder_shift.waveform_study import StudyError, search_load, study_values, write_report

TARGET_S = 300e-12


def linear_driver(intrinsic_s: float = 80e-12, per_farad: float = 5.0e3):
    """Lower-to-upper time of a driver that grows linearly with its load."""
    calls = []

    def run(load_f: float) -> float:
        calls.append(load_f)
        return intrinsic_s + per_farad * load_f

    return run, calls


# ----------------------------------------------------------------------
# Load search
# ----------------------------------------------------------------------

def test_search_on_a_linear_driver_converges_within_half_a_percent():
    run, calls = linear_driver()

    search = search_load(run, TARGET_S)

    assert abs(search.transition_s / TARGET_S - 1) <= 0.005
    # 0 fF, 10 fF, then the secant lands on the line
    assert calls[:2] == [0.0, 10e-15]
    assert len(calls) == 3
    assert search.load_f == pytest.approx(44e-15, rel=1e-9)


def test_search_on_a_curved_driver_converges_from_a_warm_start():
    # flat while the input ramp dominates, linear once the load does
    def run(load_f: float) -> float:
        return (90e-12 ** 2 + (6.0e3 * load_f) ** 2) ** 0.5

    search = search_load(run, TARGET_S, start_f=20e-15)

    assert abs(search.transition_s / TARGET_S - 1) <= 0.005
    assert len(search.tries) <= waveform_study.LOAD_TRIES


def test_search_stops_at_a_point_just_inside_the_tolerance():
    run, calls = linear_driver(intrinsic_s=TARGET_S * 1.0049, per_farad=1.0e3)

    search = search_load(run, TARGET_S)

    assert calls == [0.0]
    assert search.load_f == 0.0


def test_search_goes_on_from_a_point_just_past_the_tolerance():
    run, calls = linear_driver(intrinsic_s=TARGET_S * 0.9949, per_farad=1.0e3)

    search = search_load(run, TARGET_S)

    assert len(calls) > 1
    assert abs(search.transition_s / TARGET_S - 1) <= 0.005


def test_search_fails_when_the_bare_driver_is_just_past_the_tolerance():
    # 0.51% slow with no added load, and nothing lighter exists
    run, _ = linear_driver(intrinsic_s=TARGET_S * 1.0051, per_farad=1.0e3)

    with pytest.raises(StudyError, match="no added load"):
        search_load(run, TARGET_S)


def test_search_fails_past_its_count_naming_every_try():
    run, calls = linear_driver()

    with pytest.raises(StudyError, match=r"after 2 runs \(0.000 fF -> 80.00 ps, 10.000 fF -> 130.00 ps\)"):
        search_load(run, TARGET_S, tries=2)
    assert len(calls) == 2


def test_search_fails_when_the_driver_never_slows():
    def run(load_f: float) -> float:
        return 100e-12

    with pytest.raises(StudyError, match="no load within"):
        search_load(run, TARGET_S)


def test_search_from_above_steps_the_load_down():
    run, calls = linear_driver()

    search = search_load(run, TARGET_S, start_f=100e-15)

    assert calls[0] == 100e-15
    assert calls[1] < calls[0]
    assert abs(search.transition_s / TARGET_S - 1) <= 0.005


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def sg13g2():
    from cinder_shift.kit import load_kit

    return load_kit("ihp-sg13g2")


@pytest.fixture
def fixture(sg13g2, tmp_path):
    from cinder_shift.netlist import build_netlist

    build_netlist(sg13g2, "sg13g2_nand3_1", tmp_path / "ihp-sg13g2" / "netlists" / "sg13g2_nand3_1.sp",
                  tmp_path / "extract")
    return waveform_study.Fixture.of(sg13g2, waveform_study.CASES[0], tmp_path)


def middle_point(sg13g2, rising: bool, dvth_v: float = 0.0):
    case = waveform_study.CASES[0]
    index, slew_s = waveform_study.study_slews(sg13g2, case)[1]
    return waveform_study.Point(case, dvth_v, index, slew_s, rising)


def test_study_slews_are_the_second_the_middle_and_the_last_but_one_of_index_1(sg13g2):
    slews = waveform_study.study_slews(sg13g2, waveform_study.CASES[0])

    assert slews == [(1, pytest.approx(0.0966e-9)), (3, pytest.approx(0.3294e-9)), (5, pytest.approx(1.263e-9))]


def test_driver_deck_drives_the_studied_pin_and_the_searched_load(sg13g2, fixture):
    deck = waveform_study.driver_deck(fixture, middle_point(sg13g2, True, 0.155), 12.5e-15, "case")

    assert ".param dvth_pmos = 0.1550" in deck
    assert "Xdriver dut_in drive vdd vdd vdd vss sg13g2_nand3_1" in deck
    assert "Xdut dut_out dut_in vdd vdd vdd vss sg13g2_nand3_1" in deck
    assert "Xload1 spare1 dut_out vdd vdd vdd vss sg13g2_nand3_1" in deck
    assert "Xload2 spare2 dut_out vdd vdd vdd vss sg13g2_nand3_1" in deck
    assert "Xload3" not in deck
    assert "Cdrive dut_in 0 1.250000e-14" in deck
    # the driver inverts, so its input falls for a rising studied input
    assert "Vdrive drive 0 pwl(0.000000e+00 1.2 " in deck
    assert "meas tran t_drive trig v(dut_in) val=0.24 rise=1 targ v(dut_in) val=0.96 rise=1" in deck


def test_stimulus_deck_drives_the_studied_pin_with_one_edge(sg13g2, fixture):
    from cinder_shift.deck import Thresholds

    deck = waveform_study.stimulus_deck(fixture, middle_point(sg13g2, False), "project", Thresholds.from_kit(sg13g2),
                                        330e-12, "case")

    # 50 ps lead, 3.506 x 330 ps of edge, 5 x 330 ps of tail and 1 ns, in
    # steps of at most 330 ps / 50
    trans = [line for line in deck.splitlines() if line.startswith("tran ")]
    assert trans == ["tran 6.600e-13 3.857077e-09 0 6.600e-12"]
    assert "Xdriver" not in deck
    assert "Vin dut_in 0 pwl(0.000000e+00 1.2 5.000000e-11 1.2 " in deck
    assert "meas tran d_project trig v(dut_in) val=0.6 fall=1 targ v(dut_out) val=0.6 rise=1" in deck


def test_no_edge_has_a_corner_at_the_end_of_its_tran(sg13g2, fixture):
    from cinder_shift.deck import Thresholds

    point = middle_point(sg13g2, True)
    decks = [waveform_study.driver_deck(fixture, point, 5e-15, "case"),
             waveform_study.stimulus_deck(fixture, point, "ramp", Thresholds.from_header(sg13g2.header), 330e-12,
                                          "case")]
    for deck in decks:
        stop_s = float(next(line for line in deck.splitlines() if line.startswith("tran ")).split()[2])
        source = next(line for line in deck.splitlines() if " pwl(" in line)
        last_s = float(source.split("pwl(")[1].rstrip(")").split()[-2])
        assert last_s < stop_s / 2


def test_one_real_driver_run_gives_every_line_and_a_shape(sg13g2, fixture, tmp_path):
    point = middle_point(sg13g2, False)
    folder = tmp_path / "run"

    values = waveform_study.run_deck(sg13g2, waveform_study.driver_deck(fixture, point, 0.0, "real"), folder,
                                     waveform_study.DRIVER_LINES)
    shape = waveform_study.driver_shape(folder / waveform_study.TRACE, sg13g2, point.rising, "real")

    assert 20e-12 < values[("driver", "drive")] < point.slew_s
    assert values[("driver", "delay")] > 0
    # its own 20 to 80% time is one unit
    assert shape.time_at(0.8) - shape.time_at(0.2) == pytest.approx(1.0, abs=1e-4)


# ----------------------------------------------------------------------
# Run verdicts
# ----------------------------------------------------------------------

EXPECTED = {("ramp", "delay"), ("ramp", "transition")}
GOOD = ["STUDY ramp delay 1.2345E-10", "STUDY ramp transition 9.8765E-11"]


def test_study_lines_are_read_as_seconds():
    values = study_values(GOOD, 0, "deck.sp", EXPECTED)

    assert values == {("ramp", "delay"): 1.2345e-10, ("ramp", "transition"): 9.8765e-11}


def test_a_failed_measure_fails_naming_the_deck():
    lines = [" meas tran d_ramp trig v(dut_in) val=0.6 rise=1 targ v(dut_out) val=0.6 fall=1 failed!",
             "STUDY ramp delay", GOOD[1]]

    with pytest.raises(StudyError, match=r"^runs/x/deck\.sp: ngspice reported: .*failed!"):
        study_values(lines, 0, "runs/x/deck.sp", EXPECTED)


def test_an_empty_study_line_fails_naming_the_deck():
    with pytest.raises(StudyError, match=r"^runs/x/deck\.sp: garbled study line 'STUDY ramp delay'"):
        study_values(["STUDY ramp delay", GOOD[1]], 0, "runs/x/deck.sp", EXPECTED)


def test_a_missing_study_line_fails():
    with pytest.raises(StudyError, match="no ramp transition line"):
        study_values(GOOD[:1], 0, "deck.sp", EXPECTED)


def test_a_repeated_or_unexpected_study_line_fails():
    with pytest.raises(StudyError, match="repeated"):
        study_values(GOOD + GOOD[:1], 0, "deck.sp", EXPECTED)
    with pytest.raises(StudyError, match="unexpected study line shaped delay"):
        study_values(GOOD + ["STUDY shaped delay 1e-10"], 0, "deck.sp", EXPECTED)


def test_a_non_zero_exit_fails_even_with_every_line():
    with pytest.raises(StudyError, match="exited with 1"):
        study_values(GOOD, 1, "deck.sp", EXPECTED)


def test_a_not_finite_value_fails():
    with pytest.raises(StudyError, match="not a finite number"):
        study_values(["STUDY ramp delay nan", GOOD[1]], 0, "deck.sp", EXPECTED)


def test_a_failed_measure_in_a_driver_run_stops_the_point(monkeypatch, tmp_path):
    from cinder_shift.kit import load_kit

    kit = load_kit("ihp-sg13g2")
    case = waveform_study.CASES[0]
    netlist = tmp_path / "ihp-sg13g2" / "netlists" / "sg13g2_nand3_1.sp"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(".subckt sg13g2_nand3_1 Y A B C VDD VSS\n.ends\n")
    fixture = waveform_study.Fixture.of(kit, case, tmp_path)
    point = waveform_study.Point(case, 0.155, 3, 329.4e-12, False)

    def broken(deck, run_dir, spiceinit, environment, on_line=None):
        return Run([" meas tran t_drive trig v(dut_in) val=0.96 fall=1 targ v(dut_in) val=0.24 fall=1 failed!",
                    "STUDY driver drive"], 0, 0.1, 0.1, 10.0)

    monkeypatch.setattr(waveform_study, "run_ngspice", broken)
    with pytest.raises(StudyError, match=r"nand3_1_A_155mV_slew3_fall/driver_01/deck\.sp: ngspice reported"):
        waveform_study.study_point(fixture, point, tmp_path / "runs")


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

WAVEFORM_FILE = PROJECT_ROOT / "kits" / "ihp-sg13g2.waveform.toml"


def edge_record() -> dict:
    """A driver-waveform record whose mean is the committed file's shape."""
    from cinder_shift.waveform import read_file

    committed = read_file(WAVEFORM_FILE)
    middle = committed.time_at(0.5)
    times = [committed.time_at(share) - middle for share in SHARES]
    return {"kit": "ihp-sg13g2", "cell": "sg13g2_nand3_1", "pin": "A", "stages": 4, "ramp_slew_s": 329.4e-12,
            "shares": list(SHARES), "rise": [time - 0.01 for time in times], "fall": [time + 0.01 for time in times],
            "rise_s": 64.48e-12, "fall_s": 101.83e-12, "points": [list(point) for point in close_shape(times)]}


def row(kit: str, cell: str, pin: str, dvth_v: float, edge: str, delays_ps: tuple, transitions_ps: tuple,
        project: str = "measured") -> dict:
    labels = waveform_study.STIMULI
    return {"kit": kit, "cell": cell, "pin": pin, "sides": "", "dvth_v": dvth_v, "slew_index": 3,
            "slew_s": 329.4e-12, "edge": edge, "run": f"{cell}_{pin}_{round(dvth_v * 1000):03d}mV_slew3_{edge}",
            "target_s": 329.4e-12, "driver_s": 329.0e-12, "load_f": 30e-15, "tries": [[0.0, 1e-10], [30e-15, 329e-12]],
            "project_edge": project,
            "delay_s": {label: value * 1e-12 for label, value in zip(labels, delays_ps)},
            "transition_s": {label: value * 1e-12 for label, value in zip(labels, transitions_ps)}}


# ramp, driver, shaped, project
ROWS = [
    row("ihp-sg13g2", "nand3_1", "A", 0.0, "rise", (90.0, 100.0, 100.5, 99.0), (80.0, 100.0, 101.0, 98.0)),
    row("ihp-sg13g2", "nand3_1", "A", 0.155, "fall", (180.0, 200.0, 199.0, 196.0), (150.0, 200.0, 198.0, 204.0)),
    row("sky130A", "a21oi_1", "A1", 0.0, "rise", (97.0, 100.0, 100.2, 97.0), (95.0, 100.0, 100.0, 95.0), "ramp"),
]


def write_files(tmp_path: Path, rows: list[dict]) -> tuple[Path, Path]:
    study = tmp_path / "waveform_study.json"
    study.write_text(json.dumps({"written": "2026-01-01 00:00", "commit": "abc1234", "ngspice": "ngspice-45",
                                 "cores": "8 of 8", "jobs": 2, "options": "klu", "rows": rows}))
    driver_json = tmp_path / "driver_waveform.json"
    driver_json.write_text(json.dumps(edge_record()))
    return study, driver_json


def report(tmp_path: Path, rows: list[dict]) -> str:
    study, driver_json = write_files(tmp_path, rows)
    return write_report(study, driver_json, WAVEFORM_FILE, tmp_path / "waveform.md").read_text()


def test_report_gives_each_row_its_figures_errors_and_run(tmp_path):
    text = report(tmp_path, ROWS)

    assert "<!-- Generated by `cinder-shift waveform-study`; do not edit. -->" in text
    assert ("| ihp-sg13g2 | nand3_1 | A | 155 | 329.4 | fall | 180.00 | 200.00 | 199.00 | 196.00 | -10.0 | -0.5 "
            "| -2.0 | nand3_1_A_155mV_slew3_fall |") in text
    assert ("| ihp-sg13g2 | nand3_1 | A | 155 | 329.4 | fall | 150.00 | 200.00 | 198.00 | 204.00 | -25.0 | -1.0 "
            "| +2.0 | nand3_1_A_155mV_slew3_fall |") in text
    for heading in ("## 1. The edge", "## 2. Run", "## 3. Comparison"):
        assert heading in text


def test_report_states_the_range_of_each_edge_error(tmp_path):
    text = report(tmp_path, ROWS)

    assert "the delay under the driver's own shape is off by -0.5% to +0.5%." in text
    assert ("The ramp's error runs from -10.0% to -10.0% on ihp-sg13g2, where the project edge's runs from -2.0% "
            "to -1.0%, and from -3.0% to -3.0% on sky130A, whose project edge is the ramp.") in text
    assert "the output transition under the driver's own shape is off by -1.0% to +1.0%." in text
    assert ("The ramp's error runs from -25.0% to -20.0% on ihp-sg13g2, where the project edge's runs from -2.0% "
            "to +2.0%, and from -5.0% to -5.0% on sky130A") in text
    assert "sky130A declares a ramp" in text


def test_report_tables_each_driver_against_its_target(tmp_path):
    text = report(tmp_path, ROWS)

    assert "| nand3_1_A_000mV_slew3_rise | ihp-sg13g2 | 329.4 | 329.0 | -0.12 | 30.00 | 2 |" in text


def test_report_is_the_same_whatever_the_order_of_the_rows(tmp_path):
    texts = []
    for name, rows in (("forward", ROWS), ("backward", ROWS[::-1])):
        (tmp_path / name).mkdir()
        texts.append(report(tmp_path / name, rows).replace(str(tmp_path / name), "FOLDER"))

    assert texts[0] == texts[1]
    assert texts[0].index("| ihp-sg13g2 | nand3_1 | A | 0 |") < texts[0].index("| ihp-sg13g2 | nand3_1 | A | 155 |")


def test_report_tables_the_committed_points_and_each_edge(tmp_path):
    text = report(tmp_path, ROWS)

    assert "| 0.00 | 0.0000 | closed | closed |" in text
    # share 0.5 of the committed file, each edge 0.01 of a span away
    assert "| 0.50 | 0.9954 | 0.9854 | 1.0054 |" in text
    assert "64.48 ps rising and 101.83 ps falling" in text


def test_report_fails_without_the_driver_waveform_record(tmp_path):
    study, driver_json = write_files(tmp_path, ROWS)
    driver_json.unlink()

    with pytest.raises(StudyError, match="driver_waveform.json not found; run cinder-shift driver-waveform"):
        write_report(study, driver_json, WAVEFORM_FILE, tmp_path / "waveform.md")


def test_report_fails_without_the_waveform_file(tmp_path):
    study, driver_json = write_files(tmp_path, ROWS)

    with pytest.raises(StudyError, match="nokit.waveform.toml not found"):
        write_report(study, driver_json, tmp_path / "nokit.waveform.toml", tmp_path / "waveform.md")


def test_report_fails_without_the_study_record(tmp_path):
    _, driver_json = write_files(tmp_path, ROWS)

    with pytest.raises(StudyError, match="run cinder-shift waveform-study first"):
        write_report(tmp_path / "none.json", driver_json, WAVEFORM_FILE, tmp_path / "waveform.md")


def test_report_fails_on_a_record_of_another_run_than_the_file(tmp_path):
    study, driver_json = write_files(tmp_path, ROWS)
    record = edge_record()
    record["points"][5][0] += 0.006
    driver_json.write_text(json.dumps(record))

    with pytest.raises(StudyError, match="does not hold the run of"):
        write_report(study, driver_json, WAVEFORM_FILE, tmp_path / "waveform.md")


def test_report_fails_on_a_row_without_a_figure(tmp_path):
    rows = copy.deepcopy(ROWS)
    del rows[1]["delay_s"]["shaped"]

    with pytest.raises(StudyError, match="nand3_1_A_155mV_slew3_fall delay_s does not hold"):
        report(tmp_path, rows)


def test_report_fails_on_a_row_with_a_zero_figure(tmp_path):
    rows = copy.deepcopy(ROWS)
    rows[0]["transition_s"]["driver"] = 0.0

    with pytest.raises(StudyError, match="not a positive number"):
        report(tmp_path, rows)


def test_report_fails_on_a_driver_waveform_record_without_the_falling_edge(tmp_path):
    study, driver_json = write_files(tmp_path, ROWS)
    record = edge_record()
    del record["fall"]
    driver_json.write_text(json.dumps(record))

    with pytest.raises(StudyError, match="driver_waveform.json: no fall"):
        write_report(study, driver_json, WAVEFORM_FILE, tmp_path / "waveform.md")


def test_a_figure_that_rounds_to_zero_reads_plus_zero():
    assert waveform_study.signed(-0.04) == "+0.0"
    assert waveform_study.signed(-0.06) == "-0.1"
    assert waveform_study.signed(-0.004, 2) == "+0.00"
    assert waveform_study.signed(0.06) == "+0.1"
