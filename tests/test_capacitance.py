# ----------------------------------------------------------------------
# test_capacitance.py  pin capacitance against a second simulation
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cinder_shift import PROJECT_ROOT, spice
from cinder_shift.capacitance import (
    CHOSEN_WINDOW, CapacitanceError, Stimulus, capacitances, largest_over_states, read_log, render_deck,
    window_named)
from cinder_shift.cells import prepare_cell
from cinder_shift.deck import Thresholds
from cinder_shift.kit import load_kit
from cinder_shift.logic import NEGATIVE_UNATE

LIB            = PROJECT_ROOT / "lib"
LIBRARY_WINDOW = CHOSEN_WINDOW   # window of the arc decks that wrote lib/
RISE_START_S   = 0.1e-9
FALL_START_S   = 6.0e-9
STOP_S         = 12.0e-9
STEP_S         = 5e-12
OPTIONS        = "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18"
LOAD_UNITS     = {"ff": 1e-15, "pf": 1e-12}
EDGES          = ("rise", "fall")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    kit:     str
    cell:    str
    pin:     str
    library: Path


CASES = [
    Case("sky130A", "sky130_fd_sc_hd__inv_8", "A", LIB / "sky130_hd_aged_tt_000mV.lib"),
    Case("ihp-sg13g2", "sg13g2_nand3_1", "A", LIB / "sg13g2_aged_tt_000mV.lib"),
]


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def agrees(library_f: float, simulated_f: float, share: float = 0.10) -> bool:
    for value in (library_f, simulated_f):
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"capacitance {value!r} F is not a positive number")
    return abs(library_f - simulated_f) <= share * simulated_f


def library_capacitance(path: Path, cell: str, pin: str) -> dict[str, float]:
    """rise_capacitance and fall_capacitance of one pin, in farad."""
    library = parse_liberty(path.read_text())
    units = library.get_attributes("capacitive_load_unit")
    if len(units) != 1 or len(units[0]) != 2 or str(units[0][1]).lower() not in LOAD_UNITS:
        raise CheckError(f"{path}: capacitive_load_unit {units} is not one scale and unit")
    farads = float(units[0][0]) * LOAD_UNITS[str(units[0][1]).lower()]

    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise CheckError(f"{path}: {len(cells)} cells named {cell}")
    pins = [group for group in cells[0].get_groups("pin") if str(group.args[0]).strip('"') == pin]
    if len(pins) != 1:
        raise CheckError(f"{path}: cell {cell} has {len(pins)} pins named {pin}")

    values = {}
    for edge in EDGES:
        written = pins[0].get_attributes(f"{edge}_capacitance")
        if len(written) != 1:
            raise CheckError(f"{path}: {cell} pin {pin} has {len(written)} {edge}_capacitance attributes")
        values[edge] = float(written[0]) * farads
    return values


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

def simulated_capacitance(kit, job, pin: str, folder: Path) -> dict[str, float]:
    """Largest charge over swing of any side state, at the sweep's point, on an own timeline."""
    group = next(group for group in job.groups if group.related_pin == pin)
    thresholds = Thresholds.from_header(kit.header)
    slew_s, load_f = group.index_1_s[0], group.index_2_f[0]
    stimulus = Stimulus(RISE_START_S, thresholds.edge_s(slew_s, True), FALL_START_S,
                        thresholds.edge_s(slew_s, False), STOP_S, STEP_S)
    window = window_named(LIBRARY_WINDOW)

    runs = []
    for arc in group.arcs:
        for number, state in enumerate(arc.states):
            levels = arc.input_levels(state, 0)
            sides = {side: level * kit.vdd_v for side, level in levels.items() if side != pin}
            deck = render_deck(kit, job, pin, arc.output, arc.timing_sense == NEGATIVE_UNATE, sides, stimulus,
                               load_f, [window], OPTIONS)
            where = folder / f"{arc.name}_s{number}"
            run = spice.run_ngspice(deck, where, spice.spiceinit_text(kit), spice.kit_environment(kit))
            charges, _ = read_log(run.lines, run.exit_code, str(where), [window.name])
            runs.append({"capacitance_f": capacitances(charges, kit.vdd_v, str(where))})
    return largest_over_states(runs)[window.name]


@pytest.mark.parametrize("case", CASES, ids=lambda case: case.cell)
def test_library_capacitance_matches_second_simulation(case, tmp_path):
    kit = load_kit(case.kit)
    job = prepare_cell(kit, case.cell, tmp_path / "build")
    simulated = simulated_capacitance(kit, job, case.pin, tmp_path / "run")
    written = library_capacitance(case.library, job.name, case.pin)
    for edge in EDGES:
        assert agrees(written[edge], simulated[edge]), (
            f"{job.name} pin {case.pin} {edge}_capacitance {written[edge]:.4e} F in {case.library.name}, "
            f"{simulated[edge]:.4e} F simulated over the {LIBRARY_WINDOW} window")


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

SIMULATED_F = 3.749e-15


def test_equal_and_near_values_agree():
    assert agrees(SIMULATED_F, SIMULATED_F)
    assert agrees(SIMULATED_F * 1.0999, SIMULATED_F)
    assert agrees(SIMULATED_F * 0.9001, SIMULATED_F)


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_factor_of_two_fails_either_way(factor):
    assert not agrees(SIMULATED_F * factor, SIMULATED_F)
    assert not agrees(SIMULATED_F, SIMULATED_F * factor)


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_just_past_ten_percent_fails(factor):
    assert not agrees(SIMULATED_F * factor, SIMULATED_F)


@pytest.mark.parametrize("value", [0.0, -SIMULATED_F, math.nan, math.inf])
def test_comparison_refuses_a_value_that_is_no_capacitance(value):
    with pytest.raises(CheckError, match="not a positive number"):
        agrees(value, SIMULATED_F)
    with pytest.raises(CheckError, match="not a positive number"):
        agrees(SIMULATED_F, value)


# ----------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------

WINDOWS   = ["ramp", "settled"]
CLEAN_LOG = [
    "q_ramp_rise         =  -2.90250e-14 from=  2.00000e-11 to=  3.66667e-11",
    "CAPACITANCE ramp rise -2.90250E-14",
    "CAPACITANCE ramp fall 2.70090E-14",
    "CAPACITANCE settled rise -3.44765E-14",
    "CAPACITANCE settled fall 3.44728E-14",
    "OUTPUT rise 4.35000E-11",
    "OUTPUT fall 1.10200E-09",
    "ngspice-45 done",
]


def test_clean_log_gives_every_charge_and_output_time():
    charges, output_s = read_log(CLEAN_LOG, 0, "deck", WINDOWS)
    assert charges == {("ramp", "rise"): -2.9025e-14, ("ramp", "fall"): 2.7009e-14,
                       ("settled", "rise"): -3.44765e-14, ("settled", "fall"): 3.44728e-14}
    assert output_s == {"rise": 4.35e-11, "fall": 1.102e-09}


@pytest.mark.parametrize("dropped, missing", [(2, "CAPACITANCE ramp fall"), (6, "OUTPUT fall")])
def test_missing_line_fails(dropped, missing):
    with pytest.raises(CapacitanceError, match=f"deck: no {missing} line"):
        read_log(CLEAN_LOG[:dropped] + CLEAN_LOG[dropped + 1:], 0, "deck", WINDOWS)


@pytest.mark.parametrize("position, line", [(2, "CAPACITANCE ramp fall $&q_ramp_fall"), (2, "CAPACITANCE ramp fall"),
                                            (2, "CAPACITANCE ramp_10ps fall 3.4e-14"),
                                            (2, "CAPACITANCE ramp edge 3.4e-14"), (6, "OUTPUT both 1e-11")])
def test_garbled_line_fails(position, line):
    with pytest.raises(CapacitanceError, match="garbled"):
        read_log([*CLEAN_LOG[:position], line, *CLEAN_LOG[position + 1:]], 0, "deck", WINDOWS)


def test_repeated_line_fails():
    with pytest.raises(CapacitanceError, match="ramp fall is repeated"):
        read_log([*CLEAN_LOG, CLEAN_LOG[2]], 0, "deck", WINDOWS)


def test_non_finite_charge_fails():
    with pytest.raises(CapacitanceError, match="not a finite number"):
        read_log([*CLEAN_LOG[:2], "CAPACITANCE ramp fall nan", *CLEAN_LOG[3:]], 0, "deck", WINDOWS)


def test_error_line_fails():
    with pytest.raises(CapacitanceError, match="ngspice reported: 'Error: no such vector q_ramp_fall'"):
        read_log([*CLEAN_LOG, "Error: no such vector q_ramp_fall"], 0, "deck", WINDOWS)


def test_failed_measure_fails():
    line = " meas tran o_rise when v(y)=0.18 fall=1 td=2.000000e-11 failed!"
    with pytest.raises(CapacitanceError, match="ngspice reported"):
        read_log([*CLEAN_LOG, line], 0, "deck", WINDOWS)


def test_non_zero_exit_fails():
    with pytest.raises(CapacitanceError, match="ngspice exited with 1"):
        read_log(CLEAN_LOG, 1, "deck", WINDOWS)


# ----------------------------------------------------------------------
# Library and fixture
# ----------------------------------------------------------------------

def test_library_values_are_read_in_farad():
    values = library_capacitance(PROJECT_ROOT / "tests" / "cases" / "liberty" / "capacitance_case.lib",
                                 "sky130_fd_sc_hd__inv_8", "A")
    assert values["rise"] == pytest.approx(0.01913233e-12, rel=1e-12)
    assert values["fall"] == pytest.approx(0.01910333e-12, rel=1e-12)


def test_missing_pin_fails():
    with pytest.raises(CheckError, match="has 0 pins named Z"):
        library_capacitance(CASES[0].library, "sky130_fd_sc_hd__inv_8", "Z")


def test_missing_cell_fails():
    with pytest.raises(CheckError, match="0 cells named sky130_fd_sc_hd__inv_1"):
        library_capacitance(CASES[0].library, "sky130_fd_sc_hd__inv_1", "A")


def test_unknown_load_unit_fails(tmp_path):
    text = CASES[0].library.read_text()
    assert "capacitive_load_unit (1, pf);" in text
    path = tmp_path / "unit.lib"
    path.write_text(text.replace("capacitive_load_unit (1, pf);", "capacitive_load_unit (1, kf);"))
    with pytest.raises(CheckError, match="capacitive_load_unit"):
        library_capacitance(path, "sky130_fd_sc_hd__inv_8", "A")


def test_undriven_side_input_fails(tmp_path):
    kit = load_kit("ihp-sg13g2")
    job = prepare_cell(kit, "sg13g2_nand3_1", tmp_path / "build")
    stimulus = Stimulus(RISE_START_S, 31e-12, FALL_START_S, 31e-12, STOP_S, STEP_S)
    with pytest.raises(CapacitanceError, match=r"leaves \['C'\] undriven"):
        render_deck(kit, job, "A", "Y", True, {"B": kit.vdd_v}, stimulus, 1e-15)
