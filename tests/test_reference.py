# ----------------------------------------------------------------------
# test_reference.py  error against the kits' tables, reference report
# ----------------------------------------------------------------------

import json
import shutil
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cinder_shift import PROJECT_ROOT
from cinder_shift.capacitance import compare, load_study, pin_values
from cinder_shift.cli import main
from cinder_shift.reference import (
    REFERENCE_CSV, ReferenceError, cell_errors, checked_median, default_group_rows, earlier_lines, parse_earlier,
    read_earlier, read_entries, read_signoff, reason, write_report)

CASES  = PROJECT_ROOT / "tests" / "cases"
CONFIG = CASES / "reference" / "config_case"
STUDY  = CASES / "capacitance" / "study_case.json"
HEADER = "cell,arc,timing_type,table,index,own_ps,kit_ps"


def config_copy(tmp_path: Path, rows: list[str] | None = None, report=None) -> Path:
    """The fixture configuration, with its CSV rows or report.json replaced."""
    folder = tmp_path / "config"
    shutil.copytree(CONFIG, folder)
    if rows is not None:
        (folder / REFERENCE_CSV).write_text("\n".join(rows) + "\n")
    if report is not None:
        data = json.loads((CONFIG / "report.json").read_text())
        report(data)
        (folder / "report.json").write_text(json.dumps(data))
    return folder


def fixture_rows() -> list[str]:
    return (CONFIG / REFERENCE_CSV).read_text().splitlines()


def set_figure(value):
    def edit(report):
        report["checks"]["reference"]["figures"]["kit_median_error_tt_fresh_extracted_pct"]["value"] = value
    return edit


# ----------------------------------------------------------------------
# Hand calculations
# ----------------------------------------------------------------------

def test_medians_by_hand():
    # case_inv 10, 10, 30, 25 %; case_nand 20, 5, 1 %
    signoff = read_signoff(CONFIG)
    assert checked_median(signoff) == pytest.approx(10.0)
    rows = {row.cell: row for row in cell_errors(signoff.entries)}
    assert rows["case_inv"].entries == 4
    assert rows["case_inv"].median_pct == pytest.approx(17.5)
    assert rows["case_nand"].entries == 3
    assert rows["case_nand"].median_pct == pytest.approx(5.0)


def test_worst_table_listed_last():
    row = {row.cell: row for row in cell_errors(read_signoff(CONFIG).entries)}["case_inv"]
    assert row.worst_table == "A-Y combinational cell_fall"
    assert row.worst_table_pct == pytest.approx(27.5)
    assert row.worst_entry.index == "0 0" and row.worst_entry.error_pct == pytest.approx(30.0)


def test_worst_table_listed_first():
    row = {row.cell: row for row in cell_errors(read_signoff(CONFIG).entries)}["case_nand"]
    assert row.worst_table == "A-Y combinational rise_transition"
    assert row.worst_table_pct == pytest.approx(20.0)


def test_negative_kit_value_counts_by_its_magnitude(tmp_path):
    folder = config_copy(tmp_path, [HEADER, "case_dff,CLK-Q,hold_rising,rise_constraint,0 0,-9,-10"])
    assert read_entries(folder / REFERENCE_CSV)[0].error_pct == pytest.approx(10.0)


# ----------------------------------------------------------------------
# Agreement with signoff's figure
# ----------------------------------------------------------------------

@pytest.mark.parametrize("value", [9.991, 10.009])
def test_figure_within_a_hundredth_agrees(tmp_path, value):
    assert checked_median(read_signoff(config_copy(tmp_path, report=set_figure(value)))) == pytest.approx(10.0)


@pytest.mark.parametrize("value", [9.989, 10.011])
def test_figure_just_past_a_hundredth_fails(tmp_path, value):
    signoff = read_signoff(config_copy(tmp_path, report=set_figure(value)))
    with pytest.raises(ReferenceError, match="not read as signoff read it"):
        checked_median(signoff)


def test_entry_count_other_than_signoffs_fails(tmp_path):
    folder = config_copy(tmp_path, fixture_rows()[:-1])
    with pytest.raises(ReferenceError, match="holds 6 entries, signoff's item names 7"):
        checked_median(read_signoff(folder))


def test_plain_netlist_figure_is_read(tmp_path):
    def rename(report):
        check = report["checks"]["reference"]
        check["figures"]["kit_median_error_tt_fresh_plain_pct"] = check["figures"].pop(
            "kit_median_error_tt_fresh_extracted_pct")
    signoff = read_signoff(config_copy(tmp_path, report=rename))
    assert signoff.netlists == "plain" and signoff.figure_pct == 10.0


# ----------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------

def test_missing_csv_fails(tmp_path):
    folder = config_copy(tmp_path)
    (folder / REFERENCE_CSV).unlink()
    with pytest.raises(ReferenceError, match="reference.tt_fresh.csv not found"):
        read_signoff(folder)


def test_missing_report_fails(tmp_path):
    folder = config_copy(tmp_path)
    (folder / "report.json").unlink()
    with pytest.raises(ReferenceError, match="report.json not found"):
        read_signoff(folder)


@pytest.mark.parametrize("row, problem", [
    ("case_inv,A-Y,combinational,cell_rise,0 2,11", "6 fields"),
    ("case_inv,A-Y,combinational,cell_rise,0 2,eleven,10", "is not a number"),
    ("case_inv,,combinational,cell_rise,0 2,11,10", "arc is empty"),
    ("case_inv,A-Y,combinational,cell_rise,0 2,11,0", "kit_ps not zero"),
    ("case_inv,A-Y,combinational,cell_rise,0 2,inf,10", "must be finite"),
])
def test_garbled_row_fails(tmp_path, row, problem):
    folder = config_copy(tmp_path, [*fixture_rows(), row])
    with pytest.raises(ReferenceError, match=f"line 9: .*{problem}"):
        read_signoff(folder)


def test_wrong_header_fails(tmp_path):
    folder = config_copy(tmp_path, ["cell,arc,table,index,own_ps,kit_ps", *fixture_rows()[1:]])
    with pytest.raises(ReferenceError, match="header"):
        read_signoff(folder)


@pytest.mark.parametrize("rows, problem", [([HEADER], "holds no entries"), ([], "is empty")])
def test_empty_table_fails(tmp_path, rows, problem):
    folder = config_copy(tmp_path, rows)
    if not rows:
        (folder / REFERENCE_CSV).write_text("")
    with pytest.raises(ReferenceError, match=problem):
        read_signoff(folder)


def test_missing_figure_fails(tmp_path):
    def drop(report):
        report["checks"]["reference"]["figures"] = {}
    with pytest.raises(ReferenceError, match="0 kit_median_error_tt_fresh_\\*_pct figures"):
        read_signoff(config_copy(tmp_path, report=drop))


@pytest.mark.parametrize("value", [None, "10", True])
def test_figure_without_a_number_fails(tmp_path, value):
    with pytest.raises(ReferenceError, match="has no numeric value"):
        read_signoff(config_copy(tmp_path, report=set_figure(value)))


def test_missing_reference_check_fails(tmp_path):
    with pytest.raises(ReferenceError, match="no reference check"):
        read_signoff(config_copy(tmp_path, report=lambda report: report["checks"].pop("reference")))


def test_garbled_report_fails(tmp_path):
    folder = config_copy(tmp_path)
    (folder / "report.json").write_text("{\"checks\": ")
    with pytest.raises(ReferenceError, match="is not JSON"):
        read_signoff(folder)


# ----------------------------------------------------------------------
# Capacitance choice
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def window_rows():
    pins = pin_values(load_study(STUDY))
    return {name: compare(pins, name) for name in ("ramp", "ramp_10ps", "ramp_50ps", "ramp_200ps", "settled")}


def test_reason_ranks_the_best_window_first(window_rows):
    text = reason(window_rows, "ramp_10ps")
    assert "mean ratio to the kit of 1.000, the closest to one of the 5 windows" in text
    assert "worst ratio of 1.000" in text
    assert "The closest of the other windows by mean ratio is ramp, with a mean of 0.950 and a worst of 0.800." in text


def test_reason_ranks_a_poor_window_by_hand(window_rows):
    # mean distances 0.05, 0, 0.094, 0.0625, 0.0875; worst 0.2, 0, 0.125, 0.25, 0.3
    text = reason(window_rows, "settled")
    assert "mean ratio to the kit of 1.087, the 4th closest to one" in text
    assert "worst ratio of 1.300 (case_nand P rise), the 5th closest to one" in text
    assert "The closest of the other windows by mean ratio is ramp_10ps" in text
    assert "exceeds its fall value on 1 of 2 pins, where the kits' do on 1" in text


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def test_report_names_every_cell_and_the_choice(tmp_path):
    out = tmp_path / "reference.md"
    write_report([CONFIG], [STUDY], "ramp_10ps", out)
    text = out.read_text()
    assert text.startswith("# Reference error against the kits' tables\n\n"
                           "<!-- Generated by `cinder-shift reference`; do not edit. -->\n")
    for number, title in enumerate(("Run", "Error by configuration", "Error by cell", "Pin capacitance"), 1):
        assert f"\n## {number}. {title}\n" in text
    assert f"| Signoff config_case | {CONFIG}, signoff 1.6c" in text and "no date in report.json" in text
    assert "| config_case | case_inv | 4 | 17.500 | A-Y combinational cell_fall | 27.500 |" in text
    assert "| config_case | case_nand | 3 | 5.000 | A-Y combinational rise_transition | 20.000 |" in text
    assert "| sky130A | case_nand | Q | 10 | 0.5 | 4.000 / 5.000 | 4.400 / 4.000 |" in text
    assert "between -4.0 ps (case_nand Q fall) and 30.0 ps (case_nand Q rise)" in text
    assert "The window chosen for the arc decks is ramp_10ps" in text


def test_report_without_a_study_says_so(tmp_path):
    out = tmp_path / "reference.md"
    write_report([CONFIG], [], "ramp_10ps", out)
    assert "No capacitance study was given to this report." in out.read_text()


def test_unknown_chosen_window_fails(tmp_path):
    with pytest.raises(ReferenceError, match="chosen window 'ramp_5ps'"):
        write_report([CONFIG], [STUDY], "ramp_5ps", tmp_path / "reference.md")


def test_study_without_a_window_fails(tmp_path):
    study = json.loads(STUDY.read_text())
    del study["windows"]["ramp_200ps"]
    path = tmp_path / "study.json"
    path.write_text(json.dumps(study))
    with pytest.raises(ReferenceError, match="has no window ramp_200ps"):
        write_report([CONFIG], [path], "ramp_10ps", tmp_path / "reference.md")


def test_disagreeing_figure_writes_no_report(tmp_path):
    out = tmp_path / "reference.md"
    with pytest.raises(ReferenceError):
        write_report([config_copy(tmp_path, report=set_figure(10.5))], [], "ramp_10ps", out)
    assert not out.exists()


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_command_writes_the_report(tmp_path, capsys):
    out = tmp_path / "reference.md"
    assert main(["reference", "--report", str(out), "--signoff", str(CONFIG), "--capacitance", str(STUDY)]) == 0
    assert out.is_file()


def test_command_fails_on_a_missing_csv(tmp_path, capsys):
    folder = config_copy(tmp_path)
    (folder / REFERENCE_CSV).unlink()
    assert main(["reference", "--report", str(tmp_path / "reference.md"), "--signoff", str(folder)]) != 0
    assert "reference.tt_fresh.csv not found" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Default groups beside the kit's
# ----------------------------------------------------------------------

def timing_text(when: str | None, rise: list[list[float]], index: str = "1, 2") -> str:
    """A timing group of A to X whose four tables all hold the rise values."""
    rows = ", ".join('"' + ", ".join(f"{value:g}" for value in row) + '"' for row in rise)
    tables = "".join(f'{kind} (t) {{ index_1 ("{index}"); index_2 ("{index}"); values ({rows}); }}\n'
                     for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"))
    condition = f'when : "{when}";\n' if when else ""
    return f'timing () {{\nrelated_pin : "A";\n{condition}{tables}}}\n'


def cell_of(*timings: str):
    text = 'library (test) {\ncell (xor) {\npin (X) {\ndirection : output;\n' + "".join(timings) + "}\n}\n}\n"
    return parse_liberty(text).get_groups("cell")[0]


KIT_B       = [[1.0, 2.0], [3.0, 4.0]]
KIT_NOT_B   = [[2.0, 1.0], [1.0, 5.0]]
OWN_B       = [[1.0, 1.5, 2.0], [2.0, 2.5, 3.0], [3.0, 3.5, 4.0]]
OWN_NOT_B   = [[2.0, 1.5, 1.0], [1.5, 2.0, 3.0], [1.0, 3.0, 5.0]]
OWN_DEFAULT = [[2.0, 1.5, 2.0], [2.0, 2.5, 3.0], [3.0, 3.5, 5.0]]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_default_groups_against_their_when_groups_in_either_order(order):
    kit_whens = [timing_text("B", KIT_B), timing_text("!B", KIT_NOT_B)]
    own_whens = [timing_text("B", OWN_B, "1, 1.5, 2"), timing_text("!B", OWN_NOT_B, "1, 1.5, 2")]
    kit = cell_of(timing_text(None, KIT_B), *[kit_whens[k] for k in order])
    own = cell_of(timing_text(None, OWN_DEFAULT, "1, 1.5, 2"), *[own_whens[k] for k in order])
    rows = default_group_rows(kit, own, "X", ["A"], "xor")
    assert len(rows) == 4
    row = rows[0]
    assert (row.kit_copies, row.kit_copied_points, row.kit_points) == ("B", 4, 4)
    assert (row.written_points, row.points) == (9, 9)
    # the ties at (0, 1) and (1, 2) go to the first name in sorted order, !B
    assert row.supplied == "!B 4, B 5"
    # at the kit's points the written default is 2, 2, 3, 5: against the kit's default 1, 2, 3, 4
    # the errors are 100, 0, 0, 25 %, and against the largest when group 2, 2, 3, 5 all zero
    assert row.kit_median_pct == pytest.approx(12.5)
    assert row.largest_median_pct == pytest.approx(0.0)


def test_a_written_default_below_the_largest_state_is_counted():
    lower = [row[:] for row in OWN_DEFAULT]
    lower[2][2] = 4.0
    kit = cell_of(timing_text(None, KIT_B), timing_text("B", KIT_B), timing_text("!B", KIT_NOT_B))
    own = cell_of(timing_text(None, lower, "1, 1.5, 2"), timing_text("B", OWN_B, "1, 1.5, 2"),
                  timing_text("!B", OWN_NOT_B, "1, 1.5, 2"))
    assert default_group_rows(kit, own, "X", ["A"], "xor")[0].written_points == 8


def test_a_cell_without_its_default_group_or_a_table_fails():
    whens = [timing_text("B", KIT_B), timing_text("!B", KIT_NOT_B)]
    with pytest.raises(ReferenceError, match="needs a default group and when groups"):
        default_group_rows(cell_of(*whens), cell_of(timing_text(None, KIT_B), *whens), "X", ["A"], "xor")
    garbled = timing_text(None, KIT_B).replace("cell_fall", "cell_fell")
    with pytest.raises(ReferenceError, match="has 0 cell_fall tables"):
        default_group_rows(cell_of(garbled, *whens), cell_of(timing_text(None, KIT_B), *whens), "X", ["A"], "xor")
    with pytest.raises(ReferenceError, match="when groups differ"):
        default_group_rows(cell_of(timing_text(None, KIT_B), *whens),
                           cell_of(timing_text(None, KIT_B), whens[0]), "X", ["A"], "xor")


# ----------------------------------------------------------------------
# An earlier report beside this run's
# ----------------------------------------------------------------------

EARLIER_TEXT = """# Reference error against the kits' tables

## 1. Run

| Item | Value |
|---|---|
| Commit | 0123abc |

## 2. Error by configuration

| Configuration | netlists | entries | median (%) | signoff's median (%) | signoff's item |
|---|---|---:|---:|---:|---|
| case_config | extracted | 7 | 12.500 | 12.500 | ... |

## 3. Error by cell

| Configuration | Cell | entries | median (%) | worst table | its median (%) | largest (%) |
|---|---|---:|---:|---|---:|---|
| case_config | case_inv | 4 | 20.000 | A-Y cell_rise | 30.000 | 30.000 (A-Y cell_rise, point 0 0) |
"""


def test_earlier_medians_are_read_by_configuration_and_cell():
    earlier = parse_earlier(EARLIER_TEXT, "v1")
    assert earlier.commit == "0123abc"
    assert earlier.medians == {"case_config": 12.5}
    assert earlier.cells == {("case_config", "case_inv"): 20.0}


@pytest.mark.parametrize("cut", ["| Commit |", "| case_config | extracted", "| case_config | case_inv"])
def test_an_earlier_report_without_a_section_fails(cut):
    text = "\n".join(line for line in EARLIER_TEXT.splitlines() if not line.startswith(cut))
    with pytest.raises(ReferenceError, match="v1"):
        parse_earlier(text, "v1")


def test_earlier_figures_stand_beside_this_runs_and_a_new_cell_is_blank():
    signoff = read_signoff(CONFIG)
    earlier = parse_earlier(EARLIER_TEXT.replace("case_config", signoff.name), "v1")
    rows = [line for line in earlier_lines(earlier, [signoff], "before a change") if line.startswith(f"| {signoff.name}")]
    assert rows[0] == f"| {signoff.name} | all | 12.500 | 10.000 |"
    assert f"| {signoff.name} | case_inv | 20.000 | 17.500 |" in rows
    assert f"| {signoff.name} | case_nand |  | 5.000 |" in rows


def test_an_unknown_revision_fails_naming_it(tmp_path):
    with pytest.raises(ReferenceError, match="no-such-revision"):
        read_earlier("no-such-revision", PROJECT_ROOT / "reports" / "reference.md")
