# ----------------------------------------------------------------------
# test_three_state.py  ebufn_2 enable, disable and driver-off arcs
# ----------------------------------------------------------------------

import re
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from liberty.parser import parse_liberty

from cinder_shift import PROJECT_ROOT, holdout, sweep, written
from cinder_shift.cells import ArcGroup, cell_job, timing_groups
from cinder_shift.deck import (OPTIONS, RELEASE_SHARE, DeckError, DeckPlan, DelayRun, ShiftBlock, Thresholds,
                               render_arc_deck)
from cinder_shift.kit import KitError, load_kit
from cinder_shift.liberty import write_library, written_identity
from cinder_shift.logic import (COMBINATIONAL, DISABLE, DRIVER_OFF, ENABLE, NEGATIVE_UNATE, POSITIVE_UNATE,
                                SideState, derive_arcs, driver_off_arc, largest_over_states, three_state_arcs)
from cinder_shift.sessions import (DRIVEN_LEAST_A, Point, SessionError, check_results, expected_keys, plan_decks,
                                   plan_driver_off)
from cinder_shift.spice import Result
from cinder_shift.written import WrittenError

from test_liberty import SHIFTS, database

CELL    = "sky130_fd_sc_hd__ebufn_2"
NETLIST = PROJECT_ROOT / "tests" / "cases" / "netlists" / f"{CELL}.sp"
PS      = 1e-12
OWN_F   = {"rise": 4.2e-15, "fall": 4.0e-15}    # Z's own capacitance, per output edge
LOAD_J  = 2                                      # kit index_2 point 5.907 fF, above either
ENABLE_GROUP  = "TE_B_to_Z_three_state_enable"
DISABLE_GROUP = "TE_B_to_Z_three_state_disable"
HASH    = "0123456789abcdef"


def ebufn_arcs():
    return three_state_arcs("Z", "(A)", "(TE_B)", ["A", "TE_B"])


def ramp_thresholds() -> Thresholds:
    return Thresholds(input_rise=0.5, input_fall=0.5, output_rise=0.5, output_fall=0.5, lower_rise=0.2,
                      lower_fall=0.2, upper_rise=0.8, upper_fall=0.8, slew_derate=1.0)


@pytest.fixture(scope="module")
def kit():
    return load_kit("sky130A")


# ----------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------

def test_ebufn_enable_and_disable_arcs():
    enable, disable = ebufn_arcs()

    assert (enable.name, enable.timing_type, enable.timing_sense) == (ENABLE_GROUP, ENABLE, NEGATIVE_UNATE)
    assert (disable.name, disable.timing_type, disable.timing_sense) == (DISABLE_GROUP, DISABLE, POSITIVE_UNATE)
    assert enable.states == disable.states == (SideState(()),)

    # an enable's rise arrives at a high Z, a disable's rise (0 to Z) leaves a low one
    assert [enable.edge_levels(edge) for edge in ("rise", "fall")] == [{"A": 1}, {"A": 0}]
    assert [disable.edge_levels(edge) for edge in ("rise", "fall")] == [{"A": 0}, {"A": 1}]

    # TE_B falls to enable and rises to disable, whichever edge Z makes
    assert [enable.related_rises(edge) for edge in ("rise", "fall")] == [False, False]
    assert [disable.related_rises(edge) for edge in ("rise", "fall")] == [True, True]


def test_an_active_high_enable_flips_the_senses():
    enable, disable = three_state_arcs("Z", "(A)", "!EN", ["A", "EN"])

    assert (enable.name, enable.timing_sense) == ("EN_to_Z_three_state_enable", POSITIVE_UNATE)
    assert (disable.name, disable.timing_sense) == ("EN_to_Z_three_state_disable", NEGATIVE_UNATE)
    assert enable.related_rises("rise") and not disable.related_rises("rise")
    assert enable.edge_levels("rise") == {"A": 1} and disable.edge_levels("rise") == {"A": 0}


def test_a_pin_enabling_on_both_edges_fails():
    with pytest.raises(ValueError, match="output Z: S enables it on both of its edges"):
        three_state_arcs("Z", "(A)", "TE_B^S", ["A", "S", "TE_B"])


def test_two_side_states_driving_one_edge_fail():
    # B is no pin of the function, so A = 1 drives the rise with B at either level
    with pytest.raises(ValueError, match=re.escape("2 side states of TE_B drive its rise (A&!B, A&B)")):
        three_state_arcs("Z", "(A)", "(TE_B)", ["A", "B", "TE_B"])


def test_a_three_state_arc_has_no_state_for_an_edge_it_lacks():
    (combinational,) = derive_arcs("Z", "(A)", ["A", "TE_B"], "(TE_B)")
    with pytest.raises(ValueError, match="no side state drives the output rise"):
        combinational.edge_levels("rise")


def test_derive_arcs_drops_the_states_that_release_z():
    (free,) = derive_arcs("Z", "(A)", ["A", "TE_B"])
    (driven,) = derive_arcs("Z", "(A)", ["A", "TE_B"], "(TE_B)")

    assert [state.as_dict() for state in free.states] == [{"TE_B": 0}, {"TE_B": 1}]
    assert (driven.related_pin, driven.timing_sense, driven.timing_type) == ("A", POSITIVE_UNATE, COMBINATIONAL)
    assert [state.as_dict() for state in driven.states] == [{"TE_B": 0}]


def test_driver_off_arc_takes_every_releasing_state():
    arc = driver_off_arc("Z", "(TE_B)", ["A", "TE_B"])

    assert (arc.name, arc.timing_type, arc.related_pin) == ("Z_to_Z_three_state_off", DRIVER_OFF, "Z")
    assert [state.as_dict() for state in arc.states] == [{"A": 0, "TE_B": 1}, {"A": 1, "TE_B": 1}]
    assert [state.as_dict() for state in driver_off_arc("Z", "!EN", ["A", "EN"]).states] == [
        {"A": 0, "EN": 0}, {"A": 1, "EN": 0}]
    with pytest.raises(ValueError, match="never releases it"):
        driver_off_arc("Z", "0", ["A", "TE_B"])


# ----------------------------------------------------------------------
# Loads less the output's own capacitance
# ----------------------------------------------------------------------

def one_run_plan(arc, load_f: float, own_load_f=None) -> DeckPlan:
    run = DelayRun(arc, 0, 0, 0, 100 * PS, load_f)
    return DeckPlan("test", CELL, Path("x.sp"), ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"], ["A", "TE_B"],
                    ["Z"], [ShiftBlock((0.0,), (run,))], own_load_f=dict(own_load_f or {}))


@pytest.mark.parametrize("edge, load_f, shown", [("rise", 4.199e-15, "4.199"), ("rise", 4.2e-15, "4.2"),
                                                 ("fall", 3.999e-15, "3.999"), ("fall", 4.0e-15, "4")])
def test_a_deck_load_not_above_the_edges_own_capacitance_fails(edge, load_f, shown):
    plan = one_run_plan(ebufn_arcs()[0], load_f, OWN_F)
    words = f"index_2 point {shown} fF is not above Z's own {edge} capacitance {OWN_F[edge] * 1e15:.4g} fF"
    with pytest.raises(DeckError, match=re.escape(words)):
        plan.load_f(plan.runs[0], edge)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_a_deck_load_just_above_the_edges_own_capacitance_is_the_difference(edge):
    plan = one_run_plan(ebufn_arcs()[0], OWN_F[edge] + 1e-18, OWN_F)
    assert plan.load_f(plan.runs[0], edge) == pytest.approx(1e-18, rel=1e-6)

    # a deck without an own capacitance hangs the whole index point
    whole = one_run_plan(ebufn_arcs()[0], 3e-15)
    assert whole.load_f(whole.runs[0], edge) == 3e-15


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def ebufn(kit):
    job = cell_job(kit, CELL, NETLIST)
    for group in job.groups:
        group.own_load_f = dict(OWN_F)
    return job


def rendered(job, name: str):
    group = next(group for group in job.groups if group.name == name)
    point = Point(0, LOAD_J, group.index_1_s[0], group.index_2_f[LOAD_J])
    (plan,) = plan_decks(job, group, [point], [0.0], "test", True, job.kit.session_transients)
    return plan, group.index_2_f[LOAD_J], render_arc_deck(plan, job.kit).splitlines()


def trans(lines: list[str]) -> list[list[str]]:
    """The lines of each tran, from the alters before it to its destroy."""
    start = next(number for number, line in enumerate(lines) if line.startswith("* run "))
    found, current = [], []
    for line in lines[start:lines.index("end", start)]:
        if line.startswith("* run "):
            continue
        current.append(line)
        if line == "destroy all":
            found.append(current)
            current = []
    return found


def levels(tran: list[str], source: str) -> tuple[float, float]:
    """First and last level of a source's PWL in one tran."""
    (line,) = [line for line in tran if line.startswith(f"alter @{source}[pwl]")]
    words = line.split("= [ ")[1].rstrip(" ]").split()
    return float(words[1]), float(words[-1])


def load_of(tran: list[str]) -> float:
    (line,) = [line for line in tran if line.startswith("alter cload_z ")]
    return float(line.split("=")[1])


def test_enable_holds_z_at_the_other_rail_and_hangs_the_index_less_its_own(ebufn):
    _, index_f, lines = rendered(ebufn, ENABLE_GROUP)
    assert "Rhold_z z hold_z 1e+06" in lines and "Vhold_z hold_z 0 pwl(0 0 1 0)" in lines

    rise, fall = trans(lines)
    assert levels(rise, "vhold_z") == (0.0, 0.0) and levels(fall, "vhold_z") == (1.8, 1.8)
    assert load_of(rise) == pytest.approx(index_f - OWN_F["rise"], rel=1e-6)
    assert load_of(fall) == pytest.approx(index_f - OWN_F["fall"], rel=1e-6)

    # A sets the level Z arrives at
    assert levels(rise, "vin_a") == (1.8, 1.8) and levels(fall, "vin_a") == (0.0, 0.0)
    assert any(line.endswith("targ v(z) val=0.9 rise=1") for line in rise)
    assert any(line.endswith("targ v(z) val=0.9 fall=1") for line in fall)


# X0 and X1 (PMOS) and X8 and X10 (NMOS) have a drain or source on Z
Z_DEVICES = ("x0.msky130_fd_pr__pfet_01v8_hvt", "x1.msky130_fd_pr__pfet_01v8_hvt", "x8.msky130_fd_pr__nfet_01v8",
             "x10.msky130_fd_pr__nfet_01v8")
CONDUCT   = " + ".join(f"abs(@m.xdut.{device}[id])" for device in Z_DEVICES)


def test_disable_holds_z_at_mid_rail_and_times_the_last_crossing_of_its_channel_current(ebufn):
    _, _, lines = rendered(ebufn, DISABLE_GROUP)
    assert "Vhold_z z 0 pwl(0 0 1 0)" in lines
    assert not any(line.startswith("Rhold_") for line in lines)
    saves = [line for line in lines if line.startswith("save ")]
    assert saves and all({"i(vhold_z)", *(f"@m.xdut.{device}[id]" for device in Z_DEVICES)} <= set(line.split())
                         for line in saves)

    rise, fall = trans(lines)
    for tran, edge in ((rise, "r"), (fall, "f")):
        assert levels(tran, "vhold_z") == (0.9, 0.9)
        assert tran.index(f"let conduct_z = {CONDUCT}") == tran.index(next(
            line for line in tran if line.startswith("tran "))) + 1
        assert f"let r0{edge} = {RELEASE_SHARE:g} * $fresh0{edge}" in tran
        (delay,) = [line for line in tran if line.startswith(f"meas tran d0{edge} ")]
        assert delay.endswith(f"targ conduct_z val=$&r0{edge} cross=LAST")
        assert any(line.startswith(f"meas tran i0{edge}a find conduct_z at=") for line in tran)

    # 0 to Z leaves a low Z, 1 to Z a high one
    assert levels(rise, "vin_a") == (0.0, 0.0) and levels(fall, "vin_a") == (1.8, 1.8)


def test_a_disable_in_a_kit_without_channel_current_fails(ebufn):
    job = replace(ebufn, kit=replace(ebufn.kit, channel_current=None))
    group = next(group for group in job.groups if group.name == DISABLE_GROUP)
    point = Point(0, LOAD_J, group.index_1_s[0], group.index_2_f[LOAD_J])
    with pytest.raises(SessionError, match=r"\[spice\] channel_current is not given, which the disable of"):
        plan_decks(job, group, [point], [0.0], "test", True, job.kit.session_transients)


def test_an_enable_in_a_kit_without_channel_current_needs_none(ebufn):
    job = replace(ebufn, kit=replace(ebufn.kit, channel_current=None))
    group = next(group for group in job.groups if group.name == ENABLE_GROUP)
    point = Point(0, LOAD_J, group.index_1_s[0], group.index_2_f[LOAD_J])
    (plan,) = plan_decks(job, group, [point], [0.0], "test", True, job.kit.session_transients)
    assert plan.channel == {}


def test_a_disable_plan_without_channel_vectors_fails_to_render(ebufn):
    plan, _, _ = rendered(ebufn, DISABLE_GROUP)
    with pytest.raises(DeckError, match="no channel current vectors of Z, which its disable needs"):
        render_arc_deck(replace(plan, channel={}), ebufn.kit)


def fresh_points(lines: list[str]) -> list[list[str]]:
    """The lines of each operating point before the first loop over the shifts."""
    start = lines.index("* fresh cell's channel currents at the output, the release level at every shift")
    found, current = [], []
    for line in lines[start + 1:next(n for n, line in enumerate(lines) if line.startswith("foreach "))]:
        current.append(line)
        if line == "destroy all":
            found.append(current)
            current = []
    return found


def test_disable_takes_its_release_level_from_the_fresh_cell_before_any_shift(ebufn):
    _, _, lines = rendered(ebufn, DISABLE_GROUP)
    first_loop = next(n for n, line in enumerate(lines) if line.startswith("foreach "))
    assert lines.index("alterparam dvth_pmos = 0") < lines.index("reset") < first_loop
    points = fresh_points(lines)
    assert [point[-3:] for point in points] == [
        [f"let held = {CONDUCT}", f"set fresh0{edge} = $&held", "destroy all"] for edge in ("r", "f")]
    rise, fall = points

    # the levels before the edge: TE_B enabling, A as the tran's, Z at mid-rail
    for point in points:
        assert "op" in point and not any(line.startswith("tran ") for line in point)
        assert levels(point, "vin_te_b")[0] == 0.0 and levels(point, "vhold_z") == (0.9, 0.9)
    assert levels(rise, "vin_a") == (0.0, 0.0) and levels(fall, "vin_a") == (1.8, 1.8)


def test_an_enable_takes_no_fresh_operating_point(ebufn):
    _, _, lines = rendered(ebufn, ENABLE_GROUP)
    assert not any(line.startswith(("op", "set fresh", "alterparam dvth_pmos = 0")) for line in lines)


@pytest.mark.parametrize("name, start_v, end_v, edge", [(ENABLE_GROUP, 1.8, 0.0, "fall"),
                                                        (DISABLE_GROUP, 0.0, 1.8, "rise")])
def test_te_b_falls_in_enable_runs_and_rises_in_disable_runs(ebufn, name, start_v, end_v, edge):
    plan, _, lines = rendered(ebufn, name)
    runs = trans(lines)

    assert len(runs) == 2
    for tran in runs:
        assert levels(tran, "vin_te_b") == (start_v, end_v)
        (delay,) = [line for line in tran if line.startswith("meas tran d0")]
        assert f"trig v(te_b) val=0.9 {edge}=1 " in delay

    # the input charge is TE_B's own edge alone
    echoed = [line.split()[6] for line in lines if line.startswith("echo RESULT charge")]
    assert echoed == [edge]
    assert {key[3] for key in expected_keys(plan) if key[0] == "charge"} == {edge}


def test_a_to_z_hangs_the_index_less_z_own_per_output_edge(ebufn):
    _, index_f, lines = rendered(ebufn, "A_to_Z")
    assert not any(line.startswith(("Rhold_", "Vhold_")) for line in lines)

    # A rises to make Z rise
    rise, fall = trans(lines)
    assert levels(rise, "vin_a") == (0.0, 1.8)
    assert load_of(rise) == pytest.approx(index_f - OWN_F["rise"], rel=1e-6)
    assert load_of(fall) == pytest.approx(index_f - OWN_F["fall"], rel=1e-6)


def test_driver_off_drives_z_in_every_releasing_state_for_charge_alone(ebufn, kit):
    (plan,) = plan_driver_off(ebufn, "Z", 10 * PS, [0.0], kit.session_transients)
    lines = render_arc_deck(plan, kit).splitlines()
    assert "Vin_z z 0 pwl(0 0 1 0)" in lines
    assert not any(line.startswith(("Cload_", "Rhold_", "Vhold_")) for line in lines)

    runs = trans(lines)
    assert [levels(tran, "vin_te_b") for tran in runs] == [(1.8, 1.8)] * 4
    assert [levels(tran, "vin_a") for tran in runs] == [(0.0, 0.0)] * 2 + [(1.8, 1.8)] * 2
    assert [levels(tran, "vin_z") for tran in runs] == [(0.0, 1.8), (1.8, 0.0)] * 2
    assert all(any(line.startswith("meas tran q") and " integ i(vin_z) " in line for line in tran) for tran in runs)

    assert [line.split()[2] for line in lines if line.startswith("echo RESULT")] == ["charge"] * 4
    assert sorted((key[0], key[2], key[3]) for key in expected_keys(plan)) == [
        ("charge", 0, "fall"), ("charge", 0, "rise"), ("charge", 1, "fall"), ("charge", 1, "rise")]


# ----------------------------------------------------------------------
# Disable verdicts
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def disabled(kit):
    arc = ebufn_arcs()[1]
    return SimpleNamespace(kit=kit, name=CELL), one_run_plan(arc, 6e-15), arc


def held(arc, kind: str, edge: str, first: float, second: float) -> Result:
    return Result(kind, CELL, arc.name, 0, edge, 0, 0, 0.0, "ok", first, second)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("share, driven", [(0.99, False), (1.01, True)])
def test_held_current_before_the_edge_just_under_and_over_the_least(disabled, sign, share, driven):
    job, plan, arc = disabled
    results = [held(arc, "settle", "rise", sign * share * DRIVEN_LEAST_A, 0.0)]
    if driven:
        check_results(job, plan, results)
    else:
        with pytest.raises(SessionError, match="before the edge, so the output was not driven"):
            check_results(job, plan, results)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("share, released", [(1.01, False), (0.99, True)])
def test_held_current_at_the_end_just_over_and_under_the_release_share(disabled, sign, share, released):
    job, plan, arc = disabled
    driven_a = sign * 100e-6
    results = [held(arc, "settle", "fall", driven_a, share * RELEASE_SHARE * driven_a)]
    if released:
        check_results(job, plan, results)
    else:
        with pytest.raises(SessionError, match=f"not released below {RELEASE_SHARE:g} of"):
            check_results(job, plan, results)


def test_negative_disable_delay_inside_the_edge_passes(disabled):
    # TE_B rises; a disable's second value is the driven current, of either sign
    job, plan, arc = disabled
    lead_s = Thresholds.from_kit(job.kit).edge_lead_s(100 * PS, True)
    check_results(job, plan, [held(arc, "delay", "rise", -(lead_s - 1 * PS), -60e-6),
                              held(arc, "delay", "fall", -(lead_s - 1 * PS), 55e-6)])


def test_disable_crossing_before_the_edge_starts_fails(disabled):
    job, plan, arc = disabled
    lead_s = Thresholds.from_kit(job.kit).edge_lead_s(100 * PS, True)
    with pytest.raises(SessionError, match="before the edge began"):
        check_results(job, plan, [held(arc, "delay", "rise", -(lead_s + 1 * PS), -60e-6)])


# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

def disable_group(slews, loads) -> ArcGroup:
    return ArcGroup("Z", "TE_B", DISABLE, [ebufn_arcs()[1]], list(slews), list(loads))


@pytest.mark.parametrize("values_ps", [(20.0, 35.0), (35.0, 20.0)])
@pytest.mark.parametrize("reverse", [False, True])
def test_a_disable_result_fills_its_row_and_keeps_its_edge(values_ps, reverse):
    group = disable_group([10 * PS, 100 * PS], [4.6e-15, 6e-15, 10e-15])
    rise_s, fall_s = (value * PS for value in values_ps)
    results = [Result("delay", CELL, DISABLE_GROUP, 0, "rise", 1, 0, 0.0, "ok", rise_s, -60e-6),
               Result("delay", CELL, DISABLE_GROUP, 0, "fall", 1, 0, 0.0, "ok", fall_s, 55e-6)]
    tables = sweep.collect(group, results[::-1] if reverse else results, (2, 3), [0.0], ramp_thresholds())

    found = tables[DISABLE_GROUP]
    assert sorted(found) == ["cell_fall", "cell_rise", "charge_fall", "charge_rise"]
    assert found["cell_rise"][0, 1, :, 0].tolist() == [rise_s] * 3
    assert found["cell_fall"][0, 1, :, 0].tolist() == [fall_s] * 3
    assert np.isnan(found["cell_rise"][0, 0]).all()


@pytest.mark.parametrize("values_ps", [(20.0, 35.0), (35.0, 20.0)])
def test_written_disable_cell_rise_is_the_0_to_z_run(kit, values_ps):
    group = disable_group([10 * PS, 20 * PS, 30 * PS], [1e-15, 2e-15, 3e-15])
    results = [Result("delay", CELL, DISABLE_GROUP, 0, edge, i, 0, shift, "ok", value * PS, -60e-6)
               for i in range(3) for shift in SHIFTS for edge, value in zip(("rise", "fall"), values_ps)]
    tables = sweep.collect(group, results, (3, 3), SHIFTS, ramp_thresholds())[DISABLE_GROUP]
    built = database(CELL, given={DISABLE_GROUP: {kind: tables[kind].tolist() for kind in group.kinds}})

    text, _ = write_library(kit, built, 0.0, "test", False, fit_hash=HASH)
    (timing,) = [timing for timing in z_pin(text).get_groups("timing") if str(timing["timing_type"]) == DISABLE]
    # ps to the kit's ns
    for kind, value_ps in zip(("cell_rise", "cell_fall"), values_ps):
        assert timing.get_group(kind).get_array("values") == pytest.approx(np.full((3, 3), value_ps / 1000), rel=1e-9)


def test_disable_charge_is_tes_rising_edge_alone():
    found = {"charge_rise": np.array([[1e-15, 2e-15]]), "charge_fall": np.full((1, 2), np.nan)}
    pin = {}
    sweep.merge_capacitance(pin, found, DISABLE_GROUP, ("rise",))
    assert sorted(pin) == ["rise"] and pin["rise"].tolist() == [1e-15, 2e-15]
    with pytest.raises(sweep.SweepError, match="fall input charge missing"):
        sweep.merge_capacitance({}, found, DISABLE_GROUP)


def test_a_disable_keeps_its_own_slews_and_sweeps_the_first_of_its_enables_loads():
    enable = ArcGroup("Z", "TE_B", ENABLE, [ebufn_arcs()[0]], [10 * PS, 50 * PS], [5e-15, 9e-15, 20e-15])
    disable = disable_group([10 * PS, 30 * PS, 50 * PS], [5e-15])
    job = SimpleNamespace(name=CELL, groups=[enable, disable])

    sweep.disable_index([job])
    assert (disable.index_1_s, disable.index_2_f) == ([10 * PS, 30 * PS, 50 * PS], enable.index_2_f)
    assert [(point.i, point.j, point.load_f) for point in sweep.sweep_points(disable)] == \
        [(0, 0, 5e-15), (1, 0, 5e-15), (2, 0, 5e-15)]
    with pytest.raises(sweep.SweepError, match="0 enable groups to take the loads from"):
        sweep.disable_index([SimpleNamespace(name=CELL, groups=[disable])])


@pytest.mark.parametrize("first_f", [4.999e-15, 5.001e-15])
def test_a_disable_whose_first_load_is_not_its_enables_fails(first_f):
    enable = ArcGroup("Z", "TE_B", ENABLE, [ebufn_arcs()[0]], [10 * PS, 50 * PS], [5e-15, 9e-15, 20e-15])
    disable = disable_group([10 * PS, 50 * PS], [first_f])
    with pytest.raises(sweep.SweepError, match="is not the enable group's 5 fF"):
        sweep.disable_index([SimpleNamespace(name=CELL, groups=[enable, disable])])


# ----------------------------------------------------------------------
# Own capacitance of Z, its driver off
# ----------------------------------------------------------------------

# fF at 0 and 100 mV of each releasing state: one state charges more on the rise,
# the other on the fall
DRIVER_OFF_FF = ({"rise": (4.3, 4.5), "fall": (3.9, 4.1)}, {"rise": (4.1, 4.2), "fall": (4.0, 4.4)})


def charges(order: tuple[int, int], shifts: list[float]):
    def fake_run_plans(work, build, pool, label):
        found = {}
        for job, plan in work:
            found[(job.name, plan.name)] = [
                Result("charge", job.name, run.arc.name, run.state_index, edge, 0, 0, shift, "ok",
                       -DRIVER_OFF_FF[order[run.state_index]][edge][[0.0, 0.1].index(shift)] * 1e-15 * 1.7, 1.7)
                for block in plan.blocks for shift in block.dvth_v if shift in shifts
                for run in block.runs for edge in ("rise", "fall")]
        return found
    return fake_run_plans


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_own_capacitance_is_the_largest_releasing_state_and_moves_the_index(kit, tmp_path, monkeypatch, order):
    job = cell_job(kit, CELL, NETLIST)
    kit_index = [list(group.index_2_f) for group in job.groups]
    monkeypatch.setattr(sweep, "run_plans", charges(order, [0.0, 0.1]))

    measured = sweep.own_capacitance([job], {CELL: [0.0, 0.1]}, tmp_path, 1, OPTIONS)

    assert measured[CELL]["Z"]["rise"] == pytest.approx([4.3e-15, 4.5e-15], rel=1e-9)
    assert measured[CELL]["Z"]["fall"] == pytest.approx([4.0e-15, 4.4e-15], rel=1e-9)
    moved_f = (4.3e-15 + 4.0e-15) / 2 - kit.cell(CELL).pins["Z"].capacitance_f
    for group, index in zip(job.groups, kit_index):
        assert group.own_load_f == pytest.approx({"rise": 4.3e-15, "fall": 4.0e-15}, rel=1e-9)
        assert group.index_2_f == pytest.approx([load + moved_f for load in index], rel=1e-9)


def test_own_capacitance_missing_at_a_shift_fails(kit, tmp_path, monkeypatch):
    job = cell_job(kit, CELL, NETLIST)
    monkeypatch.setattr(sweep, "run_plans", charges((0, 1), [0.0]))
    with pytest.raises(sweep.SweepError, match="charge with the driver off missing at some shift"):
        sweep.own_capacitance([job], {CELL: [0.0, 0.1]}, tmp_path, 1, OPTIONS)


# ----------------------------------------------------------------------
# Written library
# ----------------------------------------------------------------------

def z_pin(text: str):
    library = parse_liberty(text.split("*/", 1)[1])
    (cell,) = library.get_groups("cell")
    (pin,) = [pin for pin in cell.get_groups("pin") if pin.args[0] == "Z"]
    return pin


@pytest.fixture(scope="module")
def ebufn_library(kit, tmp_path_factory):
    text, cells = write_library(kit, database(CELL), 0.0, "test", False, fit_hash=HASH)
    assert cells == [CELL]
    path = tmp_path_factory.mktemp("written") / "sky130_hd_aged_tt_000mV.lib"
    path.write_text(text)
    return text, path


def test_ebufn_groups_read_back_with_the_kits_types_and_senses(kit, ebufn_library):
    timings = z_pin(ebufn_library[0]).get_groups("timing")
    found = sorted((str(timing["related_pin"]).strip('"'), str(timing["timing_type"]), str(timing["timing_sense"]))
                   for timing in timings)
    shipped = sorted((timing.related_pin, timing.timing_type, timing.timing_sense)
                     for timing in kit.cell(CELL).timings if timing.pin == "Z")

    assert found == shipped == [("A", COMBINATIONAL, POSITIVE_UNATE), ("TE_B", DISABLE, POSITIVE_UNATE),
                                ("TE_B", ENABLE, NEGATIVE_UNATE)]
    assert sorted(written_identity(timing) for timing in timings) == [
        (COMBINATIONAL, POSITIVE_UNATE, None), (DISABLE, POSITIVE_UNATE, None), (ENABLE, NEGATIVE_UNATE, None)]


def test_z_is_written_three_state_with_its_own_capacitances(ebufn_library):
    pin = z_pin(ebufn_library[0])
    assert str(pin["three_state"]).strip('"') == "(TE_B)"
    # the database's 19 and 18 fF, in pF
    assert float(pin["rise_capacitance"]) == pytest.approx(0.019, rel=1e-6)
    assert float(pin["fall_capacitance"]) == pytest.approx(0.018, rel=1e-6)
    assert float(pin["capacitance"]) == pytest.approx(0.0185, rel=1e-6)


def test_disable_transitions_are_a_scalar_zero(ebufn_library):
    for timing in z_pin(ebufn_library[0]).get_groups("timing"):
        for kind in ("rise_transition", "fall_transition"):
            (table,) = timing.get_groups(kind)
            if str(timing["timing_type"]) == DISABLE:
                assert table.args == ["scalar"] and table.get_array("values").tolist() == [[0.0]]
            else:
                assert table.get_array("values").shape == (3, 3)


def test_written_library_reads_back(ebufn_library):
    library = written.read_library(ebufn_library[1])
    pin = library.cells[CELL].pins["Z"]

    assert (pin.capacitance_for("rise"), pin.capacitance_for("fall")) == pytest.approx((19e-15, 18e-15), rel=1e-6)
    assert {timing.timing_type: sorted(timing.tables) for timing in pin.timings} == {
        COMBINATIONAL: ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
        ENABLE:        ["cell_fall", "cell_rise", "fall_transition", "rise_transition"],
        DISABLE:       ["cell_fall", "cell_rise"]}


@pytest.mark.parametrize("old, new", [('"0"', '"0.01"'),
                                      ("rise_transition (scalar)", "rise_transition (cinder_delay_3x3)")])
def test_a_disable_transition_other_than_a_scalar_zero_fails(ebufn_library, tmp_path, old, new):
    text = ebufn_library[0]
    head, tail = text.split(f"timing_type : {DISABLE};")
    assert old in tail
    path = tmp_path / "sky130_hd_aged_tt_000mV.lib"
    path.write_text(f"{head}timing_type : {DISABLE};{tail.replace(old, new, 1)}")
    with pytest.raises(WrittenError, match="rise_transition: a disable's transition is written as a scalar 0"):
        written.read_library(path)


# ----------------------------------------------------------------------
# Held-out points and written groups
# ----------------------------------------------------------------------

SLEWS = [10 * PS, 40 * PS, 160 * PS, 640 * PS]
LOADS = [5e-15, 10e-15, 25e-15]


def test_disable_holds_out_every_slew_at_the_first_load_and_no_midpoint():
    group = {"related_pin": "TE_B", "output": "Z", "timing_type": DISABLE, "index_1_s": SLEWS, "index_2_f": LOADS}
    points = holdout.held_points(CELL, group, {})
    kinds = [point.kind for point in points]

    assert holdout.group_name(group) == DISABLE_GROUP
    grid = [(point.slew_s, point.load_f) for point in points if point.kind == "grid"]
    assert grid == [(slew, LOADS[0]) for slew in SLEWS]
    assert kinds.count("off_grid") == holdout.OFF_GRID_POINTS and "midpoint" not in kinds
    for point in points[len(SLEWS):len(SLEWS) + holdout.OFF_GRID_POINTS]:
        assert point.slew_s not in SLEWS and point.load_f not in LOADS
    inside = len(holdout.INTERVAL_SHARE) * (len(SLEWS) - 1)
    assert [point.number for point in points] == list(range(len(SLEWS) + holdout.OFF_GRID_POINTS + inside))


def test_disable_holds_out_three_slews_inside_every_slew_interval():
    group = {"related_pin": "TE_B", "output": "Z", "timing_type": DISABLE, "index_1_s": SLEWS, "index_2_f": LOADS}
    inside = [point for point in holdout.held_points(CELL, group, {}) if point.kind == "interval"]
    expected = [first + share * (second - first) for first, second in zip(SLEWS, SLEWS[1:])
                for share in (0.15, 0.5, 0.85)]
    assert [point.slew_s for point in inside] == pytest.approx(expected)
    assert all(point.load_f == LOADS[0] for point in inside)


def test_disable_holds_out_slews_of_the_kits_first_interval():
    # the 1-to-Z value of the aged cell jumped inside it (design review S36)
    slews = [10 * PS, 23.0487 * PS, 53.1329 * PS]
    group = {"related_pin": "TE_B", "output": "Z", "timing_type": DISABLE, "index_1_s": slews, "index_2_f": LOADS}
    inside = [point.slew_s / PS for point in holdout.held_points(CELL, group, {}) if point.kind == "interval"]
    assert inside[:2] == pytest.approx([12.0, 16.5], abs=0.05)


def test_disable_holds_out_the_kits_named_slews_after_the_interval_points():
    group = {"related_pin": "TE_B", "output": "Z", "timing_type": DISABLE, "index_1_s": SLEWS, "index_2_f": LOADS}
    named = [35.9 * PS, 32.95 * PS]
    points = holdout.held_points(CELL, group, {}, named_slews_s=named)
    assert [(point.slew_s, point.load_f) for point in points if point.kind == "named"] == \
        [(slew, LOADS[0]) for slew in named]
    assert [point.kind for point in points][-2:] == ["named", "named"]
    assert [point.number for point in points] == list(range(len(points)))


@pytest.mark.parametrize("slew_ps", [10.0, 9.99, 640.0, 640.01])
def test_a_named_disable_slew_on_or_outside_the_index_ends_fails(slew_ps):
    group = {"related_pin": "TE_B", "output": "Z", "timing_type": DISABLE, "index_1_s": SLEWS, "index_2_f": LOADS}
    with pytest.raises(holdout.HoldoutError, match=f"named disable slew {slew_ps:g} ps lies outside"):
        holdout.held_points(CELL, group, {}, named_slews_s=[slew_ps * PS])


def test_a_just_inside_named_disable_slew_is_held():
    group = {"related_pin": "TE_B", "output": "Z", "timing_type": DISABLE, "index_1_s": SLEWS, "index_2_f": LOADS}
    points = holdout.held_points(CELL, group, {}, named_slews_s=[10.01 * PS, 639.99 * PS])
    assert [point.slew_s / PS for point in points if point.kind == "named"] == pytest.approx([10.01, 639.99])


def test_a_loaded_group_holds_no_interval_points():
    group = {"related_pin": "TE_B", "output": "Z", "timing_type": ENABLE, "index_1_s": SLEWS, "index_2_f": LOADS}
    record = {CELL: {ENABLE_GROUP: {"rounds": [{"at_slew_s": 25 * PS, "at_load_f": 7.5e-15}]}}}
    kinds = [point.kind for point in holdout.held_points(CELL, group, record, named_slews_s=[25 * PS])]
    assert "interval" not in kinds and "named" not in kinds and kinds[-1] == "midpoint"


def test_enable_group_takes_each_table_from_its_one_state(kit):
    (timing,) = timing_groups(kit, CELL)[("Z", "TE_B", ENABLE)][1]
    assert timing.members == ((ENABLE_GROUP, 0),) and timing.member_edges == [("rise", "fall")]

    values_ps = {"cell_rise": 40.0, "cell_fall": 55.0, "rise_transition": 30.0, "fall_transition": 25.0}
    largest = largest_over_states(timing.name, {kind: np.array([[value * PS]]) for kind, value in values_ps.items()},
                                  timing.member_edges)
    assert {kind: float(values[0]) for kind, values in largest.items()} == pytest.approx(
        {kind: value * PS for kind, value in values_ps.items()})


POINT_TEXT  = "the table gives 1 ps at slew 23.05 ps (a straight ramp), load 22.75 fF; ngspice 1 ps"
ENABLE_TEXT = ("the table gives 1371 ps at slew 10 ps (a straight ramp), load 129.5 fF, Z starting at 0 V; "
               "ngspice 1403 ps")


def enable_item_row(text: str, slew_s: float, load_f: float) -> tuple[dict, str]:
    """compare-signoff's row for one enable item of a held-out record with Z's own capacitance."""
    measured = {kind: [[30 * PS, 40 * PS]] for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    record = {"dvth_v": [0.015, 0.155], "arcs": [{
        "cell": CELL, "group": ENABLE_GROUP, "arc": ENABLE_GROUP, "timing_type": ENABLE,
        "timing_sense": NEGATIVE_UNATE, "when": None, "own_load_f": dict(OWN_F), "dvth_v": [0.015, 0.155],
        "points": [[0, "grid", slew_s, load_f]], "measured": measured}]}
    name = f"{CELL}/tt_aged_155mV/delay/TE_B-Z~neg/rise"
    items = [{"name": name, "text": text, "ngspice_ps": [100.0]}]
    (row,) = holdout.signoff_agreement(record, {"checks": {"arcs": {"items": items}}}, "tt_aged_155mV")
    return row, name


@pytest.mark.parametrize("text", [ENABLE_TEXT, "no point in this text"])
def test_a_three_state_item_is_skipped_whatever_its_text(text):
    row, _ = enable_item_row(text, 10e-12, 129.5e-15)
    assert "skipped" in row


def test_an_enable_items_point_is_read_past_its_start_level():
    point = holdout._SIGNOFF_POINT.search(ENABLE_TEXT)
    assert (point["slew"], point["load"]) == ("10", "129.5")


def test_signoff_items_of_a_three_state_output_are_skipped():
    row, name = enable_item_row(POINT_TEXT, 23.0487e-12, 22.7538e-15)
    assert row["item"] == name and "share" not in row
    assert "index_2 less Z's own capacitance" in row["skipped"]


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

def test_an_unknown_kit_fails():
    with pytest.raises(KitError, match="unknown kit 'nokit' \\(known kits in .*: .*sky130A"):
        load_kit("nokit")
