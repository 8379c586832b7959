# ----------------------------------------------------------------------
# test_sta.py  OpenSTA reports, runs and the table sum
# ----------------------------------------------------------------------

import dataclasses
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from cinder_shift import PROJECT_ROOT, mapping, sta, written
from cinder_shift.logic import NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE
from cinder_shift.mapping import ADDER_TOP, HIGH, Instance, Netlist
from cinder_shift.sta import SUM_TOLERANCE_PS, Stage, StaError

LIB        = PROJECT_ROOT / "lib"
CASES      = PROJECT_ROOT / "tests" / "cases" / "paths"
CAPTURED   = CASES / "sta_sg13g2_ci.txt"
CI_SG13G2  = LIB / "ci" / "sg13g2_aged_tt_050mV.lib"
SUMMED     = [LIB / "sg13g2_aged_tt_050mV.lib", LIB / "sky130_hd_aged_tt_050mV.lib"]

SLEW_PS    = 100.0
LOAD_FF    = 5.0
PATHS      = 3
PRINTED_PS = 0.0005          # half the last digit OpenSTA prints


def check_rows(path: sta.StaPath) -> None:
    """Each stage takes the edge and slew the one before gave, and the delays sum to the arrival."""
    edge, slew = path.start_edge, path.input_slew_ps
    for stage in path.stages:
        assert (stage.from_edge, stage.slew_in_ps) == (edge, slew), stage.instance
        edge, slew = stage.to_edge, stage.slew_out_ps
    assert edge == path.end_edge
    total = sum(stage.delay_ps for stage in path.stages)
    assert total == pytest.approx(path.arrival_ps, abs=len(path.stages) * PRINTED_PS)


def total_ps(stages: list[sta.SumStage]) -> float:
    return sum(stage.delay_s for stage in stages) * 1e12


@pytest.fixture(scope="module")
def captured() -> str:
    return CAPTURED.read_text()


@pytest.fixture(scope="module")
def timed(tmp_path_factory):
    """One Yosys and one OpenSTA run per library, shared across the tests."""
    folder = tmp_path_factory.mktemp("timed")
    done = {}

    def run(path: Path) -> SimpleNamespace:
        if path not in done:
            library = written.read_library(path)
            where = folder / str(len(done))
            netlist = mapping.map_adder(library, where)
            verilog, report = where / f"{ADDER_TOP}.v", where / "sta.txt"
            paths = sta.run_sta(library, verilog, ADDER_TOP, SLEW_PS, LOAD_FF, report, PATHS)
            done[path] = SimpleNamespace(library=library, netlist=netlist, verilog=verilog, report=report,
                                         paths=paths)
        return done[path]
    return run


# ----------------------------------------------------------------------
# Captured report
# ----------------------------------------------------------------------

def test_the_captured_report_gives_two_paths_worst_first(captured):
    paths = sta.parse_report(captured)
    assert [path.arrival_ps for path in paths] == [1100.069, 1094.493]


def test_the_worst_captured_path_runs_from_b0_rising_to_sum3_rising(captured):
    worst = sta.parse_report(captured)[0]
    assert (worst.startpoint, worst.start_edge) == ("b[0]", "rise")
    assert (worst.endpoint, worst.end_edge) == ("sum[3]", "rise")
    assert worst.input_slew_ps == SLEW_PS
    assert len(worst.stages) == 14


def test_the_first_and_last_stages_keep_every_figure_of_their_rows(captured):
    worst = sta.parse_report(captured)[0]
    assert worst.stages[0] == Stage("_51_", "sg13g2_nand3_1", "A", "Y", "rise", "fall",
                                    100.0, 64.762, 2.865, 85.326)
    assert worst.stages[-1] == Stage("_80_", "sg13g2_nand3_1", "A", "Y", "fall", "rise",
                                     57.4, 46.52, 5.0, 63.074)


def test_the_captured_rows_add_up(captured):
    for path in sta.parse_report(captured):
        check_rows(path)


def test_the_captured_report_is_what_opensta_gives_today(captured, timed):
    assert timed(CI_SG13G2).paths[:2] == sta.parse_report(captured)


# ----------------------------------------------------------------------
# Report from a live run
# ----------------------------------------------------------------------

def test_run_sta_keeps_its_report_and_reads_it_back(timed):
    run = timed(CI_SG13G2)
    assert len(run.paths) == PATHS
    assert sta.parse_report(run.report.read_text()) == run.paths


@pytest.mark.parametrize("path", SUMMED, ids=lambda path: path.stem)
def test_each_timed_path_runs_port_to_port_through_the_mapped_cells(path, timed):
    run = timed(path)
    instances = {instance.name: instance for instance in run.netlist.instances}
    arrivals = [found.arrival_ps for found in run.paths]
    assert arrivals == sorted(arrivals, reverse=True)
    for found in run.paths:
        assert found.startpoint in run.netlist.inputs
        assert found.endpoint in run.netlist.outputs
        net = found.startpoint
        for stage in found.stages:
            instance = instances[stage.instance]
            assert (instance.cell, instance.pins[stage.from_pin]) == (stage.cell, net)
            net = instance.pins[stage.to_pin]
        assert net == found.endpoint
        check_rows(found)


# ----------------------------------------------------------------------
# Garbled reports
# ----------------------------------------------------------------------

def edited(text: str, old: str, new: str) -> str:
    assert old in text, old
    return text.replace(old, new, 1)


def without_line(text: str, part: str) -> str:
    lines = text.splitlines()
    found = [number for number, line in enumerate(lines) if part in line]
    assert found, part
    del lines[found[0]]
    return "\n".join(lines) + "\n"


def cut_before(text: str, part: str) -> str:
    assert part in text, part
    return text[:text.index(part)].rsplit("\n", 1)[0] + "\n"


GARBLED = [
    ("row-of-unknown-shape",   lambda text: edited(text, "v _51_/Y (sg13g2_nand3_1)", "v _51_/Y"),
     "row not understood"),
    ("no-arrival",             lambda text: cut_before(text, "data arrival time"),
     "gives no data arrival time"),
    ("empty",                  lambda text: "",
     "names no path"),
    ("stray-line-first",       lambda text: "Error: no such pin\n" + text,
     "lines before its first path"),
    ("stage-time-off",         lambda text: edited(text, "85.326   85.326 v _51_/Y", "85.326   86.326 v _51_/Y"),
     "times at _51_/Y do not add up"),
    ("arrival-off",            lambda text: edited(text, "1100.069   data arrival time", "1100.169   data arrival time"),
     "arrival time is not the time at its endpoint"),
    ("input-pin-dropped",      lambda text: without_line(text, "v _55_/B (sg13g2_nand3_1)"),
     "not a port, pairs of cell pins and a port"),
    ("pins-of-two-cells",      lambda text: edited(text, "v _55_/B (sg13g2_nand3_1)", "v _54_/B (sg13g2_nand3_1)"),
     "_54_/B and _55_/Y are not one cell's input and output"),
]


@pytest.mark.parametrize("edit, problem", [(edit, problem) for _, edit, problem in GARBLED],
                         ids=[name for name, _, _ in GARBLED])
def test_a_garbled_report_fails(edit, problem, captured):
    with pytest.raises(StaError, match=problem):
        sta.parse_report(edit(captured))


# ----------------------------------------------------------------------
# OpenSTA runs
# ----------------------------------------------------------------------

def test_a_netlist_with_a_cell_the_library_lacks_fails(timed, tmp_path):
    # lib/ci holds nand3_1 alone for sg13g2, and carry.v uses xor2_1 too
    library = timed(CI_SG13G2).library
    report = tmp_path / "sta.txt"
    with pytest.raises(StaError, match=f"OpenSTA reported on {library.name}: 'Warning .*sg13g2_xor2_1 not found"):
        sta.run_sta(library, CASES / "carry.v", "carry", SLEW_PS, LOAD_FF, report, PATHS)
    assert "sg13g2_xor2_1" in report.read_text()


GARBLED_LIBRARIES = [
    ("truncated",       lambda text: text.rstrip().removesuffix("}"),
     "OpenSTA exited with"),
    ("unknown-sense",   lambda text: edited(text, "timing_sense : negative_unate;", "timing_sense : negative_unat;"),
     "OpenSTA reported on .*: 'Warning .*unknown timing_sense"),
]


@pytest.mark.parametrize("edit, problem", [(edit, problem) for _, edit, problem in GARBLED_LIBRARIES],
                         ids=[name for name, _, _ in GARBLED_LIBRARIES])
def test_a_garbled_library_fails(edit, problem, timed, tmp_path):
    run = timed(CI_SG13G2)
    garbled = tmp_path / CI_SG13G2.name
    garbled.write_text(edit(CI_SG13G2.read_text()))
    library = dataclasses.replace(run.library, path=garbled)
    with pytest.raises(StaError, match=problem):
        sta.run_sta(library, run.verilog, ADDER_TOP, SLEW_PS, LOAD_FF, tmp_path / "sta.txt", PATHS)


def test_sta_missing_from_path_fails(timed, tmp_path, monkeypatch):
    run = timed(CI_SG13G2)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StaError, match="sta \\(OpenSTA\\) is not on PATH"):
        sta.run_sta(run.library, run.verilog, ADDER_TOP, SLEW_PS, LOAD_FF, tmp_path / "sta.txt", PATHS)


# ----------------------------------------------------------------------
# Table sum against OpenSTA
# ----------------------------------------------------------------------

def table_sum(run: SimpleNamespace, library: written.Library) -> list[sta.SumStage]:
    return sta.table_sum(library, run.netlist, run.paths[0], SLEW_PS * 1e-12, LOAD_FF * 1e-15)


def with_tables(library: written.Library, change) -> written.Library:
    """A copy of the library with every table of every timing group changed."""
    cells = {}
    for name, original in library.cells.items():
        pins = {}
        for pin_name, pin in original.pins.items():
            timings = []
            for timing in pin.timings:
                tables = {kind: change(found) for kind, found in timing.tables.items()}
                timings.append(dataclasses.replace(timing, tables=tables))
            pins[pin_name] = dataclasses.replace(pin, timings=timings)
        cells[name] = dataclasses.replace(original, pins=pins)
    return dataclasses.replace(library, cells=cells)


SPOILED = {
    "doubled":      lambda found: written.Table(found.index_1_s, found.index_2_f, 2 * found.values_s),
    "axes-swapped": lambda found: written.Table(found.index_2_f, found.index_1_s, found.values_s.T),
}


@pytest.mark.parametrize("path", SUMMED, ids=lambda path: path.stem)
def test_the_table_sum_meets_openstas_arrival(path, timed):
    run = timed(path)
    assert abs(total_ps(table_sum(run, run.library)) - run.paths[0].arrival_ps) <= SUM_TOLERANCE_PS


@pytest.mark.parametrize("path", SUMMED, ids=lambda path: path.stem)
def test_each_summed_stage_meets_openstas_row(path, timed):
    run = timed(path)
    stages = table_sum(run, run.library)
    assert [stage.instance for stage in stages] == [stage.instance for stage in run.paths[0].stages]
    for mine, theirs in zip(stages, run.paths[0].stages):
        assert mine.delay_s * 1e12 == pytest.approx(theirs.delay_ps, abs=2 * PRINTED_PS), theirs.instance
        assert mine.slew_s * 1e12 == pytest.approx(theirs.slew_out_ps, abs=2 * PRINTED_PS), theirs.instance


@pytest.mark.parametrize("spoil", SPOILED.values(), ids=SPOILED.keys())
@pytest.mark.parametrize("path", SUMMED, ids=lambda path: path.stem)
def test_a_spoiled_library_misses_the_arrival_by_far_more_than_the_tolerance(path, spoil, timed):
    run = timed(path)
    spoiled = total_ps(table_sum(run, with_tables(run.library, spoil)))
    assert abs(spoiled - run.paths[0].arrival_ps) > 100 * SUM_TOLERANCE_PS


# ----------------------------------------------------------------------
# Net slews on a hand-made library
# ----------------------------------------------------------------------

def grid(index_1_ps, index_2_ff, values_ps) -> written.Table:
    return written.Table(tuple(value * 1e-12 for value in index_1_ps), tuple(value * 1e-15 for value in index_2_ff),
                         np.array(values_ps, dtype=float) * 1e-12)


def arc(related: str, sense: str, transition: written.Table) -> written.Timing:
    delay = grid((10, 100), (1, 10), [[10, 20], [30, 40]])
    return written.Timing(related, sense, "combinational", None,
                          {"cell_rise": delay, "cell_fall": delay,
                           "rise_transition": transition, "fall_transition": transition})


def cell(name: str, function: str, timings: list[written.Timing]) -> written.Cell:
    pins = {timing.related_pin: written.Pin(timing.related_pin, "input", capacitance_f=2e-15) for timing in timings}
    pins["Y"] = written.Pin("Y", "output", function, timings=timings)
    return written.Cell(name, pins)


SLOW       = grid((10, 100), (1, 10), [[80, 80], [80, 80]])
FAST       = grid((10, 100), (1, 10), [[20, 20], [20, 20]])
FOLLOWING  = grid((10, 100), (1, 10), [[10, 10], [100, 100]])
HELD       = grid((10, 100), (1, 10), [[500, 500], [500, 500]])
UNEVEN     = grid((10, 40, 100), (1, 4, 10), [[5, 9, 20], [12, 17, 31], [25, 33, 52]])

HAND_MADE = written.Library(Path("nokit_cells.lib"), "nokit_cells", "nokit", 0.0, {found.name: found for found in [
    cell("buf_slow",   "A",      [arc("A", POSITIVE_UNATE, SLOW)]),
    cell("buf_fast",   "A",      [arc("A", POSITIVE_UNATE, FAST)]),
    cell("nand2",      "!(A*B)", [arc("A", NEGATIVE_UNATE, FOLLOWING), arc("B", NEGATIVE_UNATE, FOLLOWING)]),
    cell("nand2_tied", "!(A*B)", [arc("A", NEGATIVE_UNATE, UNEVEN), arc("B", NEGATIVE_UNATE, HELD)]),
]})


@pytest.mark.parametrize("slow_pin, fast_pin", [("A", "B"), ("B", "A")])
def test_a_net_takes_the_larger_slew_over_every_arc_into_it(slow_pin, fast_pin):
    netlist = Netlist("two_slews", ["x"], ["y"], [
        Instance("_2_", "nand2",    {slow_pin: "slow", fast_pin: "fast", "Y": "y"}),
        Instance("_0_", "buf_slow", {"A": "x", "Y": "slow"}),
        Instance("_1_", "buf_fast", {"A": "x", "Y": "fast"}),
    ])
    slews = sta.net_slews(HAND_MADE, netlist, 50e-12, 5e-15)
    assert slews["slow"]["rise"] == pytest.approx(80e-12)
    assert slews["fast"]["rise"] == pytest.approx(20e-12)
    assert slews["y"]["rise"] == pytest.approx(80e-12)
    assert slews["y"]["fall"] == pytest.approx(80e-12)


def tied_netlist() -> Netlist:
    return Netlist("tied", ["x"], ["y"], [Instance("_0_", "nand2_tied", {"A": "x", "B": HIGH, "Y": "y"})])


def test_an_arc_from_a_tied_pin_is_passed_over():
    # on the grid at 40 ps and 4 fF, where the tied pin's arc would give 500 ps
    slews = sta.net_slews(HAND_MADE, tied_netlist(), 40e-12, 4e-15)
    assert slews["y"] == {"rise": pytest.approx(17e-12), "fall": pytest.approx(17e-12)}


def test_a_slew_off_the_grid_in_the_last_interval_is_bilinear():
    # 85 ps lies 0.75 of the way from 40 to 100 ps and 5.5 fF 0.25 of the way
    # from 4 to 10 fF, so the corners 17, 31, 33 and 52 ps weigh
    # 0.1875, 0.0625, 0.5625 and 0.1875: 3.1875 + 1.9375 + 18.5625 + 9.75
    slews = sta.net_slews(HAND_MADE, tied_netlist(), 85e-12, 5.5e-15)
    assert slews["y"]["rise"] == pytest.approx(33.4375e-12, rel=1e-12)
    assert slews["y"]["fall"] == pytest.approx(33.4375e-12, rel=1e-12)


# ----------------------------------------------------------------------
# Output edges
# ----------------------------------------------------------------------

@pytest.mark.parametrize("sense, edge, expected", [
    (POSITIVE_UNATE, "rise", ("rise",)),
    (POSITIVE_UNATE, "fall", ("fall",)),
    (NEGATIVE_UNATE, "rise", ("fall",)),
    (NEGATIVE_UNATE, "fall", ("rise",)),
    (NON_UNATE,      "rise", ("rise", "fall")),
    (NON_UNATE,      "fall", ("rise", "fall")),
])
def test_output_edges_follow_the_sense(sense, edge, expected):
    assert sta.output_edges(sense, edge) == expected
