# ----------------------------------------------------------------------
# test_capacitance.py  pin capacitance against a second simulation
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from cinder_shift import PROJECT_ROOT, spice
from cinder_shift.cells import CellJob, prepare_cell
from cinder_shift.deck import node, render_template
from cinder_shift.kit import load_kit

LIB          = PROJECT_ROOT / "lib"
RISE_START_S = 0.1e-9
FALL_START_S = 6.0e-9
STOP_S       = 12.0e-9
RAMP_S       = 1.0e-9
STEP_S       = 5e-12
OPTIONS      = "method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18"
LOAD_UNITS   = {"ff": 1e-15, "pf": 1e-12}
EDGES        = ("rise", "fall")


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    kit:     str
    cell:    str
    pin:     str
    sides:   tuple[tuple[str, float], ...]     # held inputs, as a share of vdd
    load_f:  float
    library: Path


CASES = [
    Case("sky130A", "sky130_fd_sc_hd__inv_8", "A", (), 0.5e-15, LIB / "sky130_hd_aged_tt_000mV.lib"),
    Case("ihp-sg13g2", "sg13g2_nand3_1", "A", (("B", 1.0), ("C", 1.0)), 1e-15, LIB / "sg13g2_aged_tt_000mV.lib"),
]


# ----------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------

def agrees(library_f: float, simulated_f: float, share: float = 0.10) -> bool:
    for value in (library_f, simulated_f):
        if not (math.isfinite(value) and value > 0):
            raise CheckError(f"capacitance {value!r} F is not a positive number")
    return abs(library_f - simulated_f) <= share * simulated_f


def read_charges(lines: list[str], exit_code: int, where: str) -> dict[str, float]:
    """Input charge in coulomb of each edge, from one ngspice log."""
    if exit_code != 0:
        raise CheckError(f"{where}: ngspice exited with {exit_code}")
    found = spice.trouble(lines)
    if found:
        raise CheckError(f"{where}: ngspice reported: {found[0]!r}")

    charges = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != "CAPACITANCE":
            continue
        if len(words) != 3 or words[1] not in EDGES:
            raise CheckError(f"{where}: garbled capacitance line: {line.strip()!r}")
        if words[1] in charges:
            raise CheckError(f"{where}: capacitance line for {words[1]} is repeated")
        try:
            charge = float(words[2])
        except ValueError:
            raise CheckError(f"{where}: garbled capacitance line: {line.strip()!r}") from None
        if not math.isfinite(charge):
            raise CheckError(f"{where}: charge is not a finite number: {line.strip()!r}")
        charges[words[1]] = charge

    missing = [edge for edge in EDGES if edge not in charges]
    if missing:
        raise CheckError(f"{where}: no CAPACITANCE {missing[0]} line")
    return charges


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
# Deck
# ----------------------------------------------------------------------

def capacitance_deck(kit, job: CellJob, case: Case, ramp_s: float) -> str:
    if len(job.outputs) != 1:
        raise CheckError(f"{job.name}: {len(job.outputs)} outputs, the deck loads exactly one")
    if case.pin not in job.inputs:
        raise CheckError(f"{job.name}: {case.pin} is not an input")
    loose = sorted(set(job.inputs) - {case.pin} - {pin for pin, _ in case.sides})
    if loose:
        raise CheckError(f"{job.name}: pin {case.pin} leaves {loose} undriven")

    vdd_v = kit.vdd_v
    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in job.supplies.items()]
    sides = [f"Vside_{node(pin)} {node(pin)} 0 {share * vdd_v:.6g}" for pin, share in case.sides]
    return render_template("capacitance.sp", {
        "cell":          job.name,
        "pin":           node(case.pin),
        "kit":           kit.name,
        "dvth_v":        0,
        "models":        "\n".join(kit.model_lines),
        "netlist":       job.netlist.resolve(),
        "temperature_c": f"{kit.temperature_c:g}",
        "options":       OPTIONS,
        "nodes":         " ".join(node(port) for port in job.ports),
        "supplies":      "\n".join(supplies),
        "sides":         "\n".join(sides),
        "vdd_v":         f"{vdd_v:.6g}",
        "rise_start_s":  f"{RISE_START_S:.6e}",
        "rise_end_s":    f"{RISE_START_S + ramp_s:.6e}",
        "fall_start_s":  f"{FALL_START_S:.6e}",
        "fall_end_s":    f"{FALL_START_S + ramp_s:.6e}",
        "stop_s":        f"{STOP_S:.6e}",
        "step_s":        f"{STEP_S:.6e}",
        "output":        node(job.outputs[0]),
        "load_f":        f"{case.load_f:.6e}",
    })


def run_deck(kit, deck: str, folder: Path) -> tuple[list[str], int]:
    run = spice.run_ngspice(deck, folder, spice.spiceinit_text(kit), spice.kit_environment(kit))
    return run.lines, run.exit_code


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=lambda case: case.cell)
def test_library_capacitance_matches_second_simulation(case, tmp_path):
    kit = load_kit(case.kit)
    job = prepare_cell(kit, case.cell, tmp_path / "build")
    deck = capacitance_deck(kit, job, case, RAMP_S)
    lines, exit_code = run_deck(kit, deck, tmp_path / "run")
    charges = read_charges(lines, exit_code, f"{job.name} pin {case.pin}")

    # Units: integ of i(vin) over seconds is coulomb, coulomb over
    # volts is farad, and the library's 1 pF unit is 1e-12 F.
    simulated = {edge: abs(charge) / kit.vdd_v for edge, charge in charges.items()}
    written = library_capacitance(case.library, job.name, case.pin)
    for edge in EDGES:
        assert agrees(written[edge], simulated[edge]), (
            f"{job.name} pin {case.pin} {edge}_capacitance {written[edge]:.4e} F in {case.library.name}, "
            f"{simulated[edge]:.4e} F simulated")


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

CLEAN_LOG = [
    "charge_rise         =  -3.44765e-14 from=  1.00000e-10 to=  6.00000e-09",
    "charge_fall         =  3.44728e-14 from=  6.00000e-09 to=  1.20000e-08",
    "CAPACITANCE rise -3.44765E-14",
    "CAPACITANCE fall 3.44728E-14",
    "ngspice-45 done",
]


def test_clean_log_gives_both_charges():
    assert read_charges(CLEAN_LOG, 0, "deck") == {"rise": -3.44765e-14, "fall": 3.44728e-14}


def test_missing_line_fails():
    with pytest.raises(CheckError, match="deck: no CAPACITANCE fall line"):
        read_charges(CLEAN_LOG[:3], 0, "deck")


@pytest.mark.parametrize("line", ["CAPACITANCE fall $&charge_fall", "CAPACITANCE fall", "CAPACITANCE edge 3.4e-14"])
def test_garbled_line_fails(line):
    with pytest.raises(CheckError, match="garbled capacitance line"):
        read_charges([*CLEAN_LOG[:3], line], 0, "deck")


def test_repeated_line_fails():
    with pytest.raises(CheckError, match="fall is repeated"):
        read_charges([*CLEAN_LOG, CLEAN_LOG[3]], 0, "deck")


def test_error_line_fails():
    with pytest.raises(CheckError, match="ngspice reported: 'Error: no such vector charge_fall'"):
        read_charges([*CLEAN_LOG, "Error: no such vector charge_fall"], 0, "deck")


def test_non_zero_exit_fails():
    with pytest.raises(CheckError, match="ngspice exited with 1"):
        read_charges(CLEAN_LOG, 1, "deck")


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
    case = Case("ihp-sg13g2", "sg13g2_nand3_1", "A", (("B", 1.0),), 1e-15, CASES[1].library)
    with pytest.raises(CheckError, match=r"leaves \['C'\] undriven"):
        capacitance_deck(kit, job, case, RAMP_S)
