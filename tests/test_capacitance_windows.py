# ----------------------------------------------------------------------
# test_capacitance_windows.py  charge windows, study figures, kit values
# ----------------------------------------------------------------------

import dataclasses
import json
import math
import os
import re
from pathlib import Path

import pytest

from cinder_shift import PROJECT_ROOT, capacitance
from cinder_shift.capacitance import (
    WINDOWS, CapacitanceError, PinValues, Stimulus, arc_deck_stimulus, capacitances, compare,
    largest_over_states, load_study, output_after, read_log, render_deck, window_named)
from cinder_shift.cells import CellJob
from cinder_shift.cli import main
from cinder_shift.deck import LEAD_S, DelayRun, Thresholds
from cinder_shift.kit import load_kit
from cinder_shift.logic import NEGATIVE_UNATE, Arc, SideState
from cinder_shift.spice import kit_environment, run_ngspice, spiceinit_text

CASES    = PROJECT_ROOT / "tests" / "cases" / "capacitance"
STUDY    = CASES / "study_case.json"
VDD_V    = 1.8
RAMP_S   = 100e-12
CAP_F    = 10e-15
OHM      = 100e3

# own stimulus: 0.1 ns lead, 100 ps ramps, 2 ns levels, 1 ps steps
STIMULUS = Stimulus(rise_start_s=0.1e-9, rise_edge_s=RAMP_S, fall_start_s=2.1e-9, fall_edge_s=RAMP_S,
                    stop_s=4.1e-9, step_s=1e-12)


@pytest.fixture(scope="module")
def bare_kit():
    """sky130A's supplies and thresholds without its models, for passive fixtures."""
    return dataclasses.replace(load_kit("sky130A"), model_lines=[])


def fixture_job(kit, netlist: str) -> CellJob:
    return CellJob(kit, "cap_case", None, CASES / netlist, ["A", "Y", "VPWR", "VGND"], ["A"], ["Y"])


def simulate(kit, netlist: str, folder: Path) -> tuple[dict, dict]:
    deck = render_deck(kit, fixture_job(kit, netlist), "A", "Y", True, {}, STIMULUS, 1e-15)
    run = run_ngspice(deck, folder, spiceinit_text(kit), kit_environment(kit))
    charges, output_s = read_log(run.lines, run.exit_code, str(folder))
    return capacitances(charges, kit.vdd_v, str(folder)), output_after(STIMULUS, output_s)


# ----------------------------------------------------------------------
# Window spans
# ----------------------------------------------------------------------

def test_spans_open_at_the_ramp_start_and_end_by_their_rule():
    assert STIMULUS.span(window_named("ramp"), "rise") == pytest.approx((0.1e-9, 0.2e-9))
    assert STIMULUS.span(window_named("ramp_10ps"), "rise") == pytest.approx((0.1e-9, 0.21e-9))
    assert STIMULUS.span(window_named("ramp_200ps"), "fall") == pytest.approx((2.1e-9, 2.4e-9))
    assert STIMULUS.span(window_named("settled"), "rise") == pytest.approx((0.1e-9, 2.1e-9))
    assert STIMULUS.span(window_named("settled"), "fall") == pytest.approx((2.1e-9, 4.1e-9))


def test_window_just_past_the_next_edge_fails():
    short = Stimulus(0.1e-9, RAMP_S, 0.4e-9, RAMP_S, 0.7e-9, 1e-12)
    assert short.span(capacitance.Window("edge", 200e-12, ""), "rise")[1] == pytest.approx(0.4e-9)
    with pytest.raises(CapacitanceError, match="past the next edge"):
        short.span(capacitance.Window("late", 200.1e-12, ""), "rise")


def test_stimulus_times_must_rise():
    with pytest.raises(CapacitanceError, match="do not rise"):
        Stimulus(0.1e-9, RAMP_S, 0.15e-9, RAMP_S, 1e-9, 1e-12)


def test_unknown_window_fails():
    with pytest.raises(CapacitanceError, match="unknown capacitance window 'ramp_5ps'"):
        window_named("ramp_5ps")


def test_chosen_window_is_a_studied_one():
    assert window_named(capacitance.CHOSEN_WINDOW).name == capacitance.CHOSEN_WINDOW


def test_arc_deck_stimulus_by_hand():
    # sky130: 20% to 80% slew thresholds, derate 1, input threshold 50%
    thresholds = Thresholds.from_header(load_kit("sky130A").header)
    arc = Arc("Y", "A", NEGATIVE_UNATE, (SideState(()),))
    stimulus = arc_deck_stimulus(DelayRun(arc, 0, 0, 0, 10e-12, 0.5e-15, True, 1e-12), thresholds)
    ramp_s = 10e-12 / 0.6
    assert stimulus.rise_start_s == pytest.approx(LEAD_S)
    assert stimulus.rise_edge_s == pytest.approx(ramp_s)
    assert stimulus.fall_edge_s == pytest.approx(ramp_s)
    assert stimulus.span(window_named("ramp_10ps"), "fall")[1] - stimulus.fall_start_s == pytest.approx(ramp_s + 10e-12)


# ----------------------------------------------------------------------
# Hand calculations in ngspice
# ----------------------------------------------------------------------

def test_plain_10ff_capacitor_reads_10ff_in_every_window(bare_kit, tmp_path):
    values, _ = simulate(bare_kit, "plain_10f.sp", tmp_path / "plain")
    for window in WINDOWS:
        for edge in ("rise", "fall"):
            assert values[window.name][edge] == pytest.approx(CAP_F, rel=0.01), (window.name, edge)


def test_resistor_to_ground_adds_its_hand_calculated_charge(bare_kit, tmp_path):
    # The resistor draws V/R while the pin is high: half the ramp on each
    # edge, plus the time the window stays open past a rising ramp.
    values, _ = simulate(bare_kit, "resistor_10f.sp", tmp_path / "resistor")
    for window in WINDOWS:
        start, end = STIMULUS.span(window, "rise")
        high_s = RAMP_S / 2 + (end - start - RAMP_S)
        assert values[window.name]["rise"] == pytest.approx(CAP_F + high_s / OHM, rel=0.005), window.name
        assert values[window.name]["fall"] == pytest.approx(CAP_F - RAMP_S / 2 / OHM, rel=0.005), window.name


def test_output_edge_ends_at_its_hand_calculated_time(bare_kit, tmp_path):
    # Y = (VDD - A)^2 / VDD reaches 10% of VDD at A = (1 - sqrt(0.1)) VDD
    # when A rises, and 90% at A = (1 - sqrt(0.9)) VDD when it falls.
    _, after_s = simulate(bare_kit, "plain_10f.sp", tmp_path / "output")
    assert after_s["rise"] == pytest.approx(-math.sqrt(0.1) * RAMP_S, abs=0.5e-12)
    assert after_s["fall"] == pytest.approx((math.sqrt(0.9) - 1) * RAMP_S, abs=0.5e-12)


def test_undriven_side_input_fails(bare_kit):
    job = CellJob(bare_kit, "cap_case", None, CASES / "plain_10f.sp", ["A", "B", "Y", "VPWR", "VGND"], ["A", "B"], ["Y"])
    with pytest.raises(CapacitanceError, match=r"leaves \['B'\] undriven"):
        render_deck(bare_kit, job, "A", "Y", True, {}, STIMULUS, 1e-15)


# ----------------------------------------------------------------------
# Signs
# ----------------------------------------------------------------------

def test_charge_over_swing_by_hand():
    values = capacitances({("ramp", "rise"): -18e-15, ("ramp", "fall"): 9e-15}, VDD_V, "deck")
    assert values["ramp"] == pytest.approx({"rise": 10e-15, "fall": 5e-15})


@pytest.mark.parametrize("charges", [{("ramp", "rise"): 18e-15}, {("ramp", "fall"): -9e-15}])
def test_swapped_edge_sign_fails(charges):
    with pytest.raises(CapacitanceError, match="wrong sign"):
        capacitances(charges, VDD_V, "deck")


# ----------------------------------------------------------------------
# Largest over side states
# ----------------------------------------------------------------------

def state_run(rise_f: float, fall_f: float) -> dict:
    return {"capacitance_f": {"ramp": {"rise": rise_f, "fall": fall_f}}}


@pytest.mark.parametrize("order", [1, -1])
def test_largest_over_states_takes_each_edge_from_its_own_state(order):
    runs = [state_run(3e-15, 1e-15), state_run(2e-15, 4e-15)][::order]
    assert largest_over_states(runs) == {"ramp": {"rise": 3e-15, "fall": 4e-15}}


def test_largest_over_no_state_fails():
    with pytest.raises(CapacitanceError, match="no run"):
        largest_over_states([])


# ----------------------------------------------------------------------
# Comparison with the kit
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def study_pins():
    return capacitance.pin_values(load_study(STUDY))


def test_comparison_by_hand_worst_on_the_second_pin(study_pins):
    # P 1.8/1.6 against 2.0/1.6, Q 4.4/4.0 against 4.0/5.0
    row = compare(study_pins, "ramp")
    assert row["mean_ratio"] == pytest.approx((0.9 + 1.0 + 1.1 + 0.8) / 4)
    assert row["mean_rise_ratio"] == pytest.approx(1.0)
    assert row["mean_fall_ratio"] == pytest.approx(0.9)
    assert row["worst_ratio"] == pytest.approx(0.8)
    assert row["worst_place"] == "case_nand Q fall"
    assert row["rise_above_fall"] == 2
    assert row["kit_rise_above_fall"] == 1
    assert row["rise_over_fall"] == pytest.approx((1.8 / 1.6 + 4.4 / 4.0) / 2)
    assert row["kit_rise_over_fall"] == pytest.approx((2.0 / 1.6 + 4.0 / 5.0) / 2)


def test_comparison_by_hand_worst_on_the_first_pin(study_pins):
    # P 2.6/2.0, Q 4.0/4.0
    row = compare(study_pins, "settled")
    assert row["worst_ratio"] == pytest.approx(1.3)
    assert row["worst_place"] == "case_nand P rise"
    assert row["rise_above_fall"] == 1


def test_comparison_of_no_pin_fails():
    with pytest.raises(CapacitanceError, match="no pin"):
        compare([], "ramp")


def test_comparison_of_an_unstudied_window_fails(study_pins):
    with pytest.raises(CapacitanceError, match="no value for window ramp_5ps"):
        compare(study_pins, "ramp_5ps")


def test_pin_values_take_the_sweep_slew(study_pins):
    assert study_pins[0] == PinValues("sky130A", "case_nand", "P", {"rise": 2.0e-15, "fall": 1.6e-15},
                                      study_pins[0].own_f)
    assert study_pins[0].own_f["ramp"]["rise"] == pytest.approx(1.8e-15)


# ----------------------------------------------------------------------
# Study file
# ----------------------------------------------------------------------

def edited_study(tmp_path: Path, edit) -> Path:
    study = json.loads(STUDY.read_text())
    edit(study)
    path = tmp_path / "study.json"
    path.write_text(json.dumps(study))
    return path


def test_missing_study_fails(tmp_path):
    with pytest.raises(CapacitanceError, match="not found"):
        load_study(tmp_path / "capacitance_study.json")


def test_garbled_study_fails(tmp_path):
    path = tmp_path / "study.json"
    path.write_text(STUDY.read_text()[:200])
    with pytest.raises(CapacitanceError, match="is not JSON"):
        load_study(path)


def test_study_without_kit_values_fails(tmp_path):
    path = edited_study(tmp_path, lambda study: study["cells"]["case_nand"]["pins"]["P"].pop("kit_f"))
    with pytest.raises(CapacitanceError, match="garbled study"):
        load_study(path)


@pytest.mark.parametrize("value", [0.0, -1e-15, None])
def test_study_value_that_is_no_capacitance_fails(tmp_path, value):
    def edit(study):
        study["cells"]["case_nand"]["pins"]["Q"]["points"][0]["largest_f"]["ramp"]["fall"] = value
    with pytest.raises(CapacitanceError, match="not a positive number"):
        load_study(edited_study(tmp_path, edit))


def test_study_without_an_output_time_fails(tmp_path):
    def edit(study):
        study["cells"]["case_nand"]["pins"]["P"]["runs"][1]["output_after_s"]["fall"] = "late"
    with pytest.raises(CapacitanceError, match="output edge time is not a number"):
        load_study(edited_study(tmp_path, edit))


def test_study_without_sweep_point_fails(tmp_path):
    def edit(study):
        study["cells"]["case_nand"]["pins"]["Q"]["points"][0]["slew_index"] = 2
    with pytest.raises(CapacitanceError, match="0 points at the sweep's slew"):
        load_study(edited_study(tmp_path, edit))


# ----------------------------------------------------------------------
# Kit values
# ----------------------------------------------------------------------

def kit_with_pin_edit(directory: Path, attribute: str, new: str):
    """ihp-sg13g2 with one attribute of nand3_1 pin A replaced by new."""
    kit = load_kit("ihp-sg13g2")
    text = kit.liberty_path.read_text()
    start = text.index("pin (A)", text.index("cell (sg13g2_nand3_1)"))
    match = re.compile(rf"\b{attribute} : [^;]*;").search(text, start)
    (directory / "edited.lib").write_text(text[:match.start()] + new + text[match.end():])
    toml = (PROJECT_ROOT / "kits" / "ihp-sg13g2.toml").read_text()
    liberty = str(kit.liberty_path).replace(os.environ["PDK_ROOT"], "$PDK_ROOT")
    (directory / "ihp-sg13g2.toml").write_text(toml.replace(liberty, str(directory / "edited.lib")))
    return load_kit("ihp-sg13g2", directory)


def test_kit_pin_capacitance_is_read_in_farad(tmp_path):
    kit = kit_with_pin_edit(tmp_path, "rise_capacitance", "rise_capacitance : 0.0123456;")
    pin = kit.cell("nand3_1").pins["A"]
    assert pin.rise_capacitance_f == pytest.approx(12.3456e-15, rel=1e-12)
    assert pin.fall_capacitance_f > 0 and pin.capacitance_f > 0


def test_kit_pin_without_fall_capacitance_fails_the_study(tmp_path):
    kit = kit_with_pin_edit(tmp_path, "fall_capacitance", "")
    assert kit.cell("nand3_1").pins["A"].fall_capacitance_f is None
    job = CellJob(kit, "sg13g2_nand3_1", kit.cell("nand3_1"), Path("unused.sp"), [], ["A"], ["Y"])
    with pytest.raises(CapacitanceError, match="gives no fall_capacitance"):
        capacitance.kit_capacitance(job, "A")


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def test_study_of_an_unknown_kit_fails(capsys):
    assert main(["capacitance-study", "--kit", "nokit", "--cell", "inv_8"]) != 0
    assert "unknown kit 'nokit'" in capsys.readouterr().err


def test_study_of_an_unswept_cell_fails(tmp_path, capsys):
    code = main(["--build", str(tmp_path), "capacitance-study", "--kit", "sky130A", "--cell", "inv_8",
                 "--runs", str(tmp_path / "runs"), "--jobs", "1"])
    assert code != 0
    assert "run cinder-shift sweep first" in capsys.readouterr().err
    assert not (tmp_path / "sky130A" / "capacitance_study.json").exists()
