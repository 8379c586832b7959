# ----------------------------------------------------------------------
# test_liberty.py  aged library writer and its cell verdicts
# ----------------------------------------------------------------------

import itertools
import json

import numpy as np
import pytest
from liberty.parser import parse_liberty

from cinder_shift import cli, fit
from cinder_shift.kit import load_kit
from cinder_shift.cells import timing_groups
from cinder_shift.liberty import LibertyError, group_tables, library_name, write_library, written_timings
from cinder_shift.logic import parse, state_of

CELL   = "sky130_fd_sc_hd__inv_8"
SHIFTS = [round(0.01 * k, 6) for k in range(21)]
PS     = 1e-12


def database(cell: str = CELL, offsets_ps: tuple[float, ...] = (), miss: bool = False, series=None,
             given: dict[str, dict] | None = None) -> dict:
    """Every arc of a kit cell on a 3 x 3 grid.

    State k's transition is 30 + 10 k ps, and offsets_ps[k] is added to its
    delays at point 0,0 in arcs with that many side states. series(k, shifts)
    gives state k's delay and transition over the shifts instead. given maps
    an arc name to tables that replace its own, by kind.
    """
    kit = load_kit("ihp-sg13g2" if cell.startswith("sg13g2_") else "sky130A")
    shifts = np.array(SHIFTS)
    groups = []
    for (output, related, timing_type), (arcs, _, _) in timing_groups(kit, cell).items():
        records = []
        for arc in arcs:
            count = len(arc.states)
            delay = np.empty((count, 3, 3, 21))
            transition = np.empty((count, 3, 3, 21))
            for state in range(count):
                delay[state] = 40e-12 + 100e-12 * shifts + 200e-12 * shifts**2
                transition[state] = 30e-12 + 10e-12 * state
                if series:
                    delay[state], transition[state] = series(state, shifts)
                if len(offsets_ps) == count:
                    delay[state, 0, 0] += offsets_ps[state] * PS
            records.append({"name": arc.name, "timing_sense": arc.timing_sense,
                            "states": [state.when for state in arc.states],
                            "cell_rise": delay.tolist(), "cell_fall": delay.tolist(),
                            "rise_transition": transition.tolist(), "fall_transition": transition.tolist()})
            records[-1].update((given or {}).get(arc.name, {}))
        groups.append({"output": output, "related_pin": related, "timing_type": timing_type,
                       "index_1_s": [1e-11, 2e-11, 3e-11], "index_2_f": [1e-15, 2e-15, 3e-15], "arcs": records})
    info = kit.cell(cell)
    pins = info.inputs + [pin for pin in info.outputs if info.pins[pin].three_state]
    sweep = {"kit": kit.name, "hash": "test", "dvth_v": SHIFTS, "cells": {cell: {
        "area_um2": info.area_um2, "inputs": info.inputs, "outputs": info.outputs, "groups": groups,
        "capacitance_f": {pin: {"rise": [19e-15] * 21, "fall": [18e-15] * 21} for pin in pins}}}}
    built = fit.fit_database(sweep, "quadratic_anchored")
    if miss:
        built["cells"][cell]["groups"][0]["arcs"][0]["fit_error"]["quadratic_anchored"]["cell_rise"]["over_bound"] = 1.01
    return built


def cell_table(text: str, kind: str) -> np.ndarray:
    library = parse_liberty(text.split("*/", 1)[1])
    pin = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if pin.args[0] == "Y"][0]
    return pin.get_groups("timing")[0].get_groups(kind)[0].get_array("values")


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


def test_library_name(kit):
    assert library_name(kit, 0.05) == "sky130_hd_aged_tt_050mV"
    assert library_name(kit, 0.155) == "sky130_hd_aged_tt_155mV"


@pytest.mark.parametrize("dvth", [-0.001, 0.2001])
def test_shift_outside_the_sweep_refused(kit, dvth):
    with pytest.raises(LibertyError, match="outside the swept range"):
        write_library(kit, database(), dvth, "test", False, fit_hash="0123456789abcdef")


def test_values_are_the_anchored_quadratic_in_ns(kit):
    text, cells = write_library(kit, database(), 0.05, "test", False, fit_hash="0123456789abcdef")
    assert cells == [CELL]
    # 40 ps + 100 ps/V x 0.05 V + 200 ps/V^2 x 0.0025 V^2 = 45.5 ps = 0.0455 ns
    assert cell_table(text, "cell_rise")[1, 1] == pytest.approx(0.0455, rel=1e-6)


def timing_of(text: str, output: str, related: str, sense: str, when: str | None = None):
    library = parse_liberty(text.split("*/", 1)[1])
    (pin,) = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if pin.args[0] == output]
    found = [timing for timing in pin.get_groups("timing")
             if str(timing["related_pin"]).strip('"') == related and str(timing["timing_sense"]) == sense
             and (str(timing["when"]).strip('"') if timing.get("when") is not None else None) == when]
    assert len(found) == 1
    return found[0]


@pytest.mark.parametrize("offsets_ps", list(itertools.permutations((1.0, 3.0, 5.0))))
def test_each_table_of_three_side_states_is_their_largest(kit, offsets_ps):
    cell = "sky130_fd_sc_hd__a21oi_1"
    text, _ = write_library(kit, database(cell, offsets_ps), 0.0, "test", False, fit_hash="0123456789abcdef")
    timing = timing_of(text, "Y", "B1", "negative_unate")
    delay = timing.get_group("cell_rise").get_array("values")
    transition = timing.get_group("rise_transition").get_array("values")
    # 40 ps + 5 ps at point 0,0 in the slowest state
    assert delay[0, 0] == pytest.approx(0.045, rel=1e-6)
    # state 2's 50 ps everywhere, whichever state is slowest
    assert transition == pytest.approx(np.full((3, 3), 0.050), rel=1e-6)


def crossing(state: int, shifts: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Two states whose delays cross at 100 mV while their transitions stay apart."""
    if state == 0:
        return 40e-12 + 100e-12 * shifts, np.full_like(shifts, 30e-12)
    return 45e-12 + 50e-12 * shifts, np.full_like(shifts, 40e-12)


def test_written_transition_is_continuous_where_two_delays_cross(kit):
    cell = "sky130_fd_sc_hd__mux2_1"
    built = database(cell, series=crossing)
    (group,) = [group for group in built["cells"][cell]["groups"] if group["related_pin"] == "A1"]
    (timing,) = written_timings(timing_groups(kit, cell), cell, group)
    assert len(timing.members) == 2
    for dvth_v in (0.09, 0.10, 0.11):
        own = [crossing(state, np.array([dvth_v])) for state in (0, 1)]
        tables = group_tables(group, timing, "quadratic_anchored", dvth_v)
        for kind in ("cell_rise", "cell_fall"):
            assert tables[kind] == pytest.approx(np.full((3, 3), max(own[0][0][0], own[1][0][0])), rel=1e-9)
        for kind in ("rise_transition", "fall_transition"):
            assert tables[kind] == pytest.approx(np.full((3, 3), 40e-12), rel=1e-9)


def test_xor2_when_reads_back_to_its_side_state():
    cell, kit = "sg13g2_xor2_1", load_kit("ihp-sg13g2")
    text, _ = write_library(kit, database(cell), 0.0, "test", False, fit_hash="0123456789abcdef")
    library = parse_liberty(text.split("*/", 1)[1])
    (pin,) = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if pin.args[0] == "X"]
    groupings = timing_groups(kit, cell)
    seen = []
    for timing in pin.get_groups("timing"):
        related = str(timing["related_pin"]).strip('"')
        if timing.get("when") is None:
            assert str(timing["timing_sense"]) == "non_unate" and timing.get("sdf_cond") is None
            continue
        when = str(timing["when"]).strip('"')
        arc, index = state_of(groupings[("X", related, "combinational")][0], when)
        side = arc.states[index].as_dict()
        assert str(timing["timing_sense"]) == arc.timing_sense
        assert parse(when).evaluate(side) == 1
        (other,) = side
        assert str(timing["sdf_cond"]).strip('"') == f"({other} == 1'b{side[other]})"
        seen.append((related, when))
    assert sorted(seen) == [("A", "!B"), ("A", "B"), ("B", "!A"), ("B", "A")]


@pytest.mark.parametrize("offsets_ps", [(5.0, 1.0), (1.0, 5.0)])
def test_xor2_default_group_holds_the_slower_sense(offsets_ps):
    cell, kit = "sg13g2_xor2_1", load_kit("ihp-sg13g2")
    built = database(cell)
    # the positive-unate state of A gets offsets_ps[0], the negative-unate one offsets_ps[1]
    for arc, offset in zip(built["cells"][cell]["groups"][0]["arcs"], offsets_ps):
        arc["coefficients"]["quadratic_anchored"]["cell_rise"]["y0"][0][0][0] += offset * PS
    text, _ = write_library(kit, built, 0.0, "test", False, fit_hash="0123456789abcdef")
    sense = "positive_unate" if offsets_ps[0] > offsets_ps[1] else "negative_unate"
    default = timing_of(text, "X", "A", "non_unate")
    slow = timing_of(text, "X", "A", sense, "!B" if sense == "positive_unate" else "B")
    assert default.get_group("cell_rise").get_array("values")[0, 0] == pytest.approx(0.045, rel=1e-6)
    assert slow.get_group("cell_rise").get_array("values")[0, 0] == pytest.approx(0.045, rel=1e-6)


def test_capacitance_in_pf(kit):
    text, _ = write_library(kit, database(), 0.1, "test", False, fit_hash="0123456789abcdef")
    library = parse_liberty(text.split("*/", 1)[1])
    pin = [pin for pin in library.get_groups("cell")[0].get_groups("pin") if pin.args[0] == "A"][0]
    assert float(pin["rise_capacitance"]) == pytest.approx(0.019, rel=1e-6)
    assert float(pin["fall_capacitance"]) == pytest.approx(0.018, rel=1e-6)
    assert float(pin["capacitance"]) == pytest.approx(0.0185, rel=1e-6)


def test_comment_says_no_holdout(kit):
    text, _ = write_library(kit, database(), 0.05, "cinder-shift write", False, fit_hash="0123456789abcdef")
    assert "no held-out check has been run" in text.split("*/", 1)[1]
    assert text.startswith("/* Generated by cinder-shift")


def test_left_out_cell_is_not_written(kit):
    text, cells = write_library(kit, database(), 0.05, "test", False, {CELL: "its fit misses"}, fit_hash="0123456789abcdef")
    assert cells == []
    assert f"Left out: {CELL}" in text
    assert "cell (" not in text.split("*/", 1)[1]


# ----------------------------------------------------------------------
# A miss leaves the whole cell out
# ----------------------------------------------------------------------

@pytest.mark.parametrize("miss", [False, True])
def test_write_leaves_out_a_cell_whose_arc_misses(tmp_path, miss, capsys):
    folder = tmp_path / "sky130A"
    folder.mkdir()
    (folder / "fit.json").write_text(json.dumps(database(miss=miss)))
    out = tmp_path / "sky130_hd_aged_tt_050mV.lib"
    assert cli.main(["--build", str(tmp_path), "write", "--dvth", "0.050", "--out", str(out)]) == 0
    written = "cell (" in out.read_text().split("*/", 1)[1]
    assert written is not miss
    if miss:
        assert "1.01 x the arc bound" in out.read_text()


def test_swept_arcs_other_than_the_functions_fail(kit):
    built = database("sky130_fd_sc_hd__a21oi_1")
    group = built["cells"]["sky130_fd_sc_hd__a21oi_1"]["groups"][2]
    group["arcs"][0]["states"] = group["arcs"][0]["states"][:2]
    with pytest.raises(LibertyError, match="differ from the function's"):
        write_library(kit, built, 0.05, "test", False, fit_hash="0123456789abcdef")


# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------

def supply_view(text: str) -> tuple[list, dict, dict]:
    """(voltage_map, {pg_pin: (pg_type, voltage_name)}, {pin: (power, ground)}) of a one-cell library."""
    library = parse_liberty(text.split("*/", 1)[1])
    (cell,) = library.get_groups("cell")
    mapped = [(str(name), float(volts)) for name, volts in library.get_attributes("voltage_map")]
    pg_pins = {str(group.args[0]): (str(group["pg_type"]), str(group["voltage_name"]))
               for group in cell.get_groups("pg_pin")}
    related = {str(pin.args[0]): (str(pin["related_power_pin"]).strip('"'), str(pin["related_ground_pin"]).strip('"'))
               for pin in cell.get_groups("pin")}
    return mapped, pg_pins, related


def test_sg13g2_supplies_come_from_the_kit_file():
    kit = load_kit("ihp-sg13g2")
    assert kit.cell("sg13g2_nand3_1").pg_pins == [] and kit.header.voltage_map == []
    text, _ = write_library(kit, database("sg13g2_nand3_1"), 0.05, "test", False, fit_hash="0123456789abcdef")
    mapped, pg_pins, related = supply_view(text)
    # VDD at the library's nominal 1.2 V
    assert mapped == [("VDD", 1.2), ("VSS", 0.0)]
    assert pg_pins == {"VDD": ("primary_power", "VDD"), "VSS": ("primary_ground", "VSS")}
    assert related == {pin: ("VDD", "VSS") for pin in ("A", "B", "C", "Y")}


def test_sky130_supplies_stay_the_kits(kit):
    text, _ = write_library(kit, database(), 0.05, "test", False, fit_hash="0123456789abcdef")
    mapped, pg_pins, related = supply_view(text)
    assert mapped == list(kit.header.voltage_map)
    assert pg_pins == {pg_pin.name: (pg_pin.pg_type, pg_pin.voltage_name) for pg_pin in kit.cell(CELL).pg_pins}
    assert related == {"A": ("VPWR", "VGND"), "Y": ("VPWR", "VGND")}


def test_a_supply_at_neither_rail_fails():
    kit = load_kit("ihp-sg13g2")
    kit.supplies = {"VDD": 1.2, "VSS": 0.0, "VMID": 0.6}
    with pytest.raises(LibertyError, match="supply VMID at 0.6 V is neither vdd_v nor 0 V"):
        write_library(kit, database("sg13g2_nand3_1"), 0.05, "test", False, fit_hash="0123456789abcdef")


def test_two_primary_supplies_leave_a_pin_without_one():
    kit = load_kit("ihp-sg13g2")
    kit.supplies = {"VDD": 1.2, "VDDB": 1.2, "VSS": 0.0}
    with pytest.raises(LibertyError, match="names no related_power_pin and its cell has 2 primary_power"):
        write_library(kit, database("sg13g2_nand3_1"), 0.05, "test", False, fit_hash="0123456789abcdef")


def test_a_library_without_a_ground_is_not_written():
    kit = load_kit("ihp-sg13g2")
    kit.supplies = {"VDD": 1.2}
    with pytest.raises(LibertyError, match="names no related_ground_pin and its cell has 0 primary_ground"):
        write_library(kit, database("sg13g2_nand3_1"), 0.05, "test", False, fit_hash="0123456789abcdef")
