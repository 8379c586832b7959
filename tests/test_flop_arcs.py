# ----------------------------------------------------------------------
# test_flop_arcs.py  dfrbp_1 delay arcs, decks, verdicts and library
# ----------------------------------------------------------------------

import copy
import json
import os
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty
from liberty.types import Group

from cinder_shift import PROJECT_ROOT, fit, grid, sweep
from cinder_shift.cells import CellError, flip_flop, prepare_cell, timing_groups
from cinder_shift.deck import CLOCK_DATA_LEAD_S, Thresholds, flop_trans, render_arc_deck
from cinder_shift.kit import KitError, load_kit
from cinder_shift.liberty import write_library
from cinder_shift.logic import (CLEAR, FLOP_TYPES, INPUT_CHARGE, NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE, PRESET,
                                RISING_EDGE, FlipFlop, flop_arcs, input_charge_arc, largest_over_states, table_kinds)
from cinder_shift.sessions import SETTLED_SHARE, Point, SessionError, check_results, expected_keys, plan_decks
from cinder_shift.spice import THREAD_LINE, Result, SpiceError, judge, result_key, run_ngspice
from cinder_shift.written import WrittenError, read_library

CELL   = "sg13g2_dfrbp_1"
CLOCK  = "CLK_to_Q_rising_edge"
CLEARS = "RESET_B_to_Q_clear"
TRACE  = Path(__file__).parent / "cases" / "flop_trace" / "clk_to_q_rise.txt"
PS     = 1e-12


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def job(kit, tmp_path_factory):
    return prepare_cell(kit, "dfrbp_1", tmp_path_factory.mktemp("flop_arcs"))


def kit_flop(kit) -> FlipFlop:
    return FlipFlop.from_group(kit.cell(CELL).ffs[0], CELL)


def kit_arcs(kit) -> dict:
    info = kit.cell(CELL)
    return {arc.name: arc for output in ("Q", "Q_N")
            for arc in flop_arcs(output, info.pins[output].function, kit_flop(kit), info.inputs)}


# ----------------------------------------------------------------------
# Arcs of the kit's ff group
# ----------------------------------------------------------------------

def test_four_arcs_carry_the_kits_timing_type_and_sense(kit):
    info = kit.cell(CELL)
    written = {(timing.pin, timing.related_pin, timing.timing_type): timing.timing_sense
               for timing in info.timings if timing.timing_type in FLOP_TYPES}
    derived = {(arc.output, arc.related_pin, arc.timing_type): arc.timing_sense for arc in kit_arcs(kit).values()}

    assert derived == written == {
        ("Q", "CLK", RISING_EDGE):       NON_UNATE,
        ("Q", "RESET_B", CLEAR):         POSITIVE_UNATE,
        ("Q_N", "CLK", RISING_EDGE):     NON_UNATE,
        ("Q_N", "RESET_B", PRESET):      NEGATIVE_UNATE,
    }


def test_clock_arcs_store_d_with_the_clear_released(kit):
    arcs = kit_arcs(kit)
    q, q_n = arcs["CLK_to_Q_rising_edge"], arcs["CLK_to_Q_N_rising_edge"]

    assert q.edges == q_n.edges == ("rise", "fall")
    assert [state.levels for state in q.states] == [()]
    assert q.edge_levels("rise") == {"D": 1, "RESET_B": 1}
    assert q.edge_levels("fall") == {"D": 0, "RESET_B": 1}
    assert q_n.edge_levels("rise") == {"D": 0, "RESET_B": 1}
    assert q_n.edge_levels("fall") == {"D": 1, "RESET_B": 1}

    # the ff state (IQ) before the edge
    assert (q.stored_level("rise"), q.stored_level("fall")) == (0, 1)
    assert (q_n.stored_level("rise"), q_n.stored_level("fall")) == (1, 0)
    assert q.related_rises("rise") and q.related_rises("fall")


def test_clear_and_preset_start_from_a_stored_one_in_four_states(kit):
    arcs = kit_arcs(kit)
    clear, preset = arcs["RESET_B_to_Q_clear"], arcs["RESET_B_to_Q_N_preset"]

    whens = ["!CLK&!D", "!CLK&D", "CLK&!D", "CLK&D"]
    assert [state.when for state in clear.states] == whens
    assert [state.when for state in preset.states] == whens
    assert (clear.edges, preset.edges) == (("fall",), ("rise",))
    assert clear.stored_level("fall") == preset.stored_level("rise") == 1
    assert not clear.related_rises("fall") and not preset.related_rises("rise")
    assert table_kinds(CLEAR) == ("cell_fall", "fall_transition")
    assert table_kinds(PRESET) == ("cell_rise", "rise_transition")
    with pytest.raises(ValueError, match="no stored state for the output rise"):
        clear.stored_level("rise")


def test_with_a_preset_too_each_control_is_measured_with_the_other_released():
    ff = {"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B", "preset": "!SET_B"}
    flop = FlipFlop.from_group(ff, "made-up")
    arcs = {arc.timing_type: arc for arc in flop_arcs("Q", "IQ", flop, ["CLK", "D", "RESET_B", "SET_B"])}

    assert arcs[CLEAR].related_pin == "RESET_B" and arcs[PRESET].related_pin == "SET_B"
    assert all(state.as_dict()["SET_B"] == 1 for state in arcs[CLEAR].states)
    assert all(state.as_dict()["RESET_B"] == 1 for state in arcs[PRESET].states)
    assert len(arcs[CLEAR].states) == len(arcs[PRESET].states) == 4
    assert (arcs[CLEAR].stored_level("fall"), arcs[PRESET].stored_level("rise")) == (1, 0)
    assert arcs[RISING_EDGE].edge_levels("rise") == {"D": 1, "RESET_B": 1, "SET_B": 1}

    assert flop.latch_levels({"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 0}, 0) == (1, 1)


@pytest.mark.parametrize("stored", [0, 1])
@pytest.mark.parametrize("data", [0, 1])
@pytest.mark.parametrize("clock", [0, 1])
def test_latch_levels_under_clear_and_at_either_clock_level(kit, clock, data, stored):
    flop = kit_flop(kit)

    # clear asserted sets both latches
    assert flop.latch_levels({"CLK": clock, "D": data, "RESET_B": 0}, stored) == (0, 0)

    # the slave holds the state; the master holds it while CLK is high and follows D while low
    expected = (stored, stored) if clock else (stored, data)
    assert flop.latch_levels({"CLK": clock, "D": data, "RESET_B": 1}, stored) == expected


GOOD_FF = {"names": ("IQ", "IQN"), "clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}


@pytest.mark.parametrize("change, message", [
    ({"clear": "RESET_B"},                    "clear 'RESET_B' is not one active-low pin"),
    ({"clear": "!(RESET_B&CLK)"},             "is not one active-low pin"),
    ({"preset": "SET_B"},                     "preset 'SET_B' is not one active-low pin"),
    ({"names": ("IQ", "IQN", "IX")},          "names two states"),
    ({"names": ("IQ",)},                      "names two states"),
    ({"clear_preset_var1": "L"},              r"\['clear_preset_var1'\] are not ones this method measures"),
    ({"clocked_on": "!CLK"},                  "is not a rising clock pin"),
    ({"next_state": None},                    "next_state"),
    ({"next_state": "D &"},                   "operand expected"),
])
def test_garbled_ff_group_fails(change, message):
    ff = {key: value for key, value in {**GOOD_FF, **change}.items() if value is not None}
    with pytest.raises(ValueError, match=message):
        FlipFlop.from_group(ff, CELL)


def test_garbled_ff_group_fails_the_cell(kit, job):
    broken = copy.copy(kit)
    info = copy.copy(kit.cell(CELL))
    info.ffs = [{**GOOD_FF, "clear": "RESET_B"}]
    broken.cell = lambda name: info
    with pytest.raises(CellError, match="not one active-low pin"):
        flip_flop(broken, CELL, job.netlist)


def test_input_charge_leaves_out_a_stored_one_under_clear(kit):
    flop, inputs = kit_flop(kit), kit.cell(CELL).inputs
    arcs = {pin: input_charge_arc(pin, flop, inputs) for pin in inputs}

    for pin in ("CLK", "D"):
        levels = [state.as_dict() for state in arcs[pin].states]
        assert len(levels) == 6
        assert not any(level["RESET_B"] == 0 and level["IQ"] == 1 for level in levels)
        assert sum(level["RESET_B"] == 0 and level["IQ"] == 0 for level in levels) == 2
        assert sum(level["RESET_B"] == 1 for level in levels) == 4

    # RESET_B is the driven pin of its own runs, so every side and stored state is kept
    assert len(arcs["RESET_B"].states) == 8
    assert all(arc.timing_type == INPUT_CHARGE and arc.related_pin == pin for pin, arc in arcs.items())


# ----------------------------------------------------------------------
# Largest over the clear group's side states
# ----------------------------------------------------------------------

def control_timing(job, timing_type: str):
    (group,) = [group for group in job.groups if group.timing_type == timing_type]
    (timing,) = group.timings
    return timing


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_clear_group_takes_the_larger_state_per_table_in_either_order(job, order):
    timing = control_timing(job, CLEAR)
    assert len(timing.members) == 4

    # state A has the longer delay, state B the longer transition; the other two are faster
    values_ps = {"cell_fall": ([120, 100], [50, 40]), "fall_transition": ([25, 30], [10, 5])}
    tables = {kind: np.array([pair[order[0]], pair[order[1]], *others])[:, None, None] * PS * np.ones((1, 2, 2))
              for kind, (pair, others) in values_ps.items()}

    largest = largest_over_states(timing.name, tables, timing.member_edges)
    assert set(largest) == {"cell_fall", "fall_transition"}
    assert np.all(largest["cell_fall"] == 120 * PS)
    assert np.all(largest["fall_transition"] == 30 * PS)


@pytest.mark.parametrize("timing_type, foreign", [(CLEAR, "cell_rise"), (CLEAR, "rise_transition"),
                                                  (PRESET, "cell_fall"), (PRESET, "fall_transition")])
def test_a_table_no_state_of_a_control_group_drives_fails(job, timing_type, foreign):
    timing = control_timing(job, timing_type)
    assert timing.member_edges == [{CLEAR: ("fall",), PRESET: ("rise",)}[timing_type]] * 4
    with pytest.raises(ValueError, match=f"no side state drives {foreign}"):
        largest_over_states(timing.name, {foreign: np.ones((4, 2, 2))}, timing.member_edges)


# ----------------------------------------------------------------------
# Latch nodes of the kit file
# ----------------------------------------------------------------------

LATCH_ENTRY = 'dfrbp_1 = { slave = "net5", master = "net4" }'


@pytest.mark.parametrize("entry", [
    '{ slave = "net5" }',
    '{ master = "net4" }',
    '{ slave = "net5", master = "net4", clock = "net1" }',
    '{ slave = "net5", master = "4net" }',
    '{ slave = "net-5", master = "net4" }',
    '{ slave = "net5", master = 4 }',
    '"net5"',
])
def test_garbled_latch_entry_fails(tmp_path, entry):
    text = (PROJECT_ROOT / "kits" / "ihp-sg13g2.toml").read_text()
    assert LATCH_ENTRY in text
    (tmp_path / "ihp-sg13g2.toml").write_text(text.replace(LATCH_ENTRY, f"dfrbp_1 = {entry}"))
    with pytest.raises(KitError, match=r"\[latches\] dfrbp_1 must give a master and a slave node name"):
        load_kit("ihp-sg13g2", tmp_path)


def test_kit_file_names_the_latch_nodes(kit, job):
    assert kit.latches == {"dfrbp_1": {"slave": "net5", "master": "net4"}}
    assert job.latches == {"slave": "net5", "master": "net4"}


@pytest.mark.parametrize("nodes, missing", [({"slave": "net5", "master": "net99"}, "net99"),
                                            ({"slave": "IQ", "master": "net4"}, "IQ")])
def test_latch_node_outside_the_subckt_fails_naming_it(kit, job, nodes, missing):
    moved = copy.copy(kit)
    moved.latches = {"dfrbp_1": nodes}
    with pytest.raises(CellError, match=rf"latch nodes \['{missing}'\] of the kit file are not nodes of"):
        flip_flop(moved, CELL, job.netlist)


def test_flop_without_latch_entry_fails(kit, job):
    bare = copy.copy(kit)
    bare.latches = {"dfrbp_2": {"slave": "net5", "master": "net4"}}
    with pytest.raises(CellError, match=r"names no latch nodes for it \(\[latches\]\)"):
        flip_flop(bare, CELL, job.netlist)


# ----------------------------------------------------------------------
# Rendered decks, one point and one shift
# ----------------------------------------------------------------------

def one_point_plan(kit, job, group_name: str, slew_index: int = 0, shifts=(0.0,)):
    (group,) = [group for group in job.groups if group.name == group_name]
    point = Point(slew_index, 0, group.index_1_s[slew_index], group.index_2_f[0])
    (plan,) = plan_decks(job, group, [point], list(shifts), "test", False, kit.session_transients)
    return plan


def loops(text: str) -> list[list[str]]:
    """The lines of each foreach loop of the deck's control block."""
    found, current = [], None
    for line in text.splitlines():
        if line.startswith("foreach "):
            current = []
        elif line == "end" and current is not None:
            found.append(current)
            current = None
        elif current is not None:
            current.append(line)
    return found


def tran_blocks(lines: list[str]) -> list[list[str]]:
    """Lines from each tran to its destroy."""
    found, current = [], None
    for line in lines:
        if line.startswith("tran "):
            current = [line]
        elif current is not None:
            current.append(line)
            if line == "destroy all":
                found.append(current)
                current = None
    return found


def pwl_points(line: str) -> list[tuple[float, float]]:
    numbers = [float(word) for word in line.split("= [", 1)[1].rstrip(" ]").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def crossing_s(points: list[tuple[float, float]], level: float) -> list[float]:
    """Every time a PWL passes a level, linearly between its corners."""
    found = []
    for (time, volts), (later, next_volts) in zip(points, points[1:]):
        if (volts - level) * (next_volts - level) < 0 or (volts != next_volts and next_volts == level):
            found.append(time + (level - volts) * (later - time) / (next_volts - volts))
    return found


def test_flop_deck_sets_the_latches_by_ic_without_klu(kit, job):
    text = render_arc_deck(one_point_plan(kit, job, CLOCK), kit)
    lines = text.splitlines()

    assert ".param slave_v = 0 master_v = 0" in lines
    assert ".ic v(xdut.net5)={slave_v} v(xdut.net4)={master_v}" in lines
    (options,) = [line for line in lines if line.startswith(".option")]
    assert "klu" not in options.split()
    assert "trtol=0.15" in options.split()


# latch levels (V) of the resets: Q rises from a stored 0 with D low and falls from a stored 1
# with D high; a clear falls on a stored 1 with the master at D while CLK is low
RESETS_V = {CLOCK: {(0.0, 0.0), (1.2, 1.2)}, CLEARS: {(1.2, 0.0), (1.2, 1.2)}}


@pytest.mark.parametrize("group_name", [CLOCK, CLEARS])
@pytest.mark.parametrize("shifts", [(0.0,), (0.0, 0.1)])
def test_each_loop_resets_once_a_latch_level_group(kit, job, group_name, shifts):
    plan = one_point_plan(kit, job, group_name, shifts=shifts)
    text = render_arc_deck(plan, kit)
    assert len(loops(text)) == 1 and text.count("\nforeach ") == 1

    for loop in loops(text):
        resets = [number for number, line in enumerate(loop) if line == "reset"]
        levels = set()
        for number in resets:
            slave, master = loop[number - 2], loop[number - 1]
            assert slave.startswith("alterparam slave_v = ") and master.startswith("alterparam master_v = ")
            assert loop[number + 1].startswith("save ")
            levels.add((float(slave.split()[-1]), float(master.split()[-1])))
        assert levels == RESETS_V[group_name]
        assert len(resets) == len(levels)

        # no source, load or tran between an alterparam and its reset
        pending = True
        for line in loop:
            if line.startswith(("alterparam slave_v", "alterparam master_v")):
                pending = True
            elif line == "reset":
                pending = False
            elif line.startswith(("alter ", "tran ")):
                assert not pending, line


@pytest.mark.parametrize("slew_index", [0, 6])
def test_d_moves_once_a_data_lead_before_the_clock_crossing(kit, job, slew_index):
    plan = one_point_plan(kit, job, CLOCK, slew_index)
    thresholds = Thresholds.from_kit(kit)
    vdd_v = kit.vdd_v
    (run,) = plan.runs
    trans = flop_trans(plan, run, 0, thresholds, vdd_v)
    assert len(trans) == 2

    for edge, tran in zip(run.arc.edges, trans):
        altered = [line for line in tran.lines if line.startswith("alter @vin_")]
        sources = {line.split("[")[0].removeprefix("alter @vin_"): pwl_points(line) for line in altered}
        assert len(altered) == len(sources) == 3 and sorted(sources) == ["clk", "d", "reset_b"]
        assert sources["reset_b"] == [(0.0, vdd_v), (sources["reset_b"][-1][0], vdd_v)]

        # D from the other edge's level to this one's, the clock rising, each once
        new = run.arc.edge_levels(edge)["D"]
        data, clock = sources["d"], sources["clk"]
        assert (data[0][1], data[-1][1]) == ((1 - new) * vdd_v, new * vdd_v)
        assert (clock[0][1], clock[-1][1]) == (0.0, vdd_v)
        data_level = (thresholds.input_rise if new else thresholds.input_fall) * vdd_v
        (data_s,) = crossing_s(data, data_level)
        (clock_s,) = crossing_s(clock, thresholds.input_rise * vdd_v)
        assert clock_s - data_s == pytest.approx(CLOCK_DATA_LEAD_S, abs=0.01 * PS)
        assert data[1][0] >= 20 * PS


def delay_echoes(lines: list[str]) -> list[tuple[str, int, str]]:
    found = []
    for line in lines:
        words = line.split()
        if line.startswith("echo RESULT delay "):
            found.append((words[4], int(words[5][1:]), words[6]))
    return found


def test_clear_deck_measures_q_fall_and_q_n_rise_in_the_same_tran(kit, job):
    plan = one_point_plan(kit, job, CLEARS)
    (body,) = loops(render_arc_deck(plan, kit))
    blocks = tran_blocks(body)
    assert len(blocks) == 4

    measured = [delay_echoes(block) for block in blocks]
    for pair in measured:
        state = pair[0][1]
        assert pair == [(CLEARS, state, "fall"), ("RESET_B_to_Q_N_preset", state, "rise")]
    assert sorted(pair[0][1] for pair in measured) == [0, 1, 2, 3]

    assert expected_keys(plan) == {result_key(kind, arc, state, edge, 0, 0, 0.0)
                                   for kind in ("delay", "settle") for state in range(4)
                                   for arc, edge in ((CLEARS, "fall"), ("RESET_B_to_Q_N_preset", "rise"))}


def test_clock_deck_measures_q_and_q_n_in_each_tran(kit, job):
    plan = one_point_plan(kit, job, CLOCK)
    (body,) = loops(render_arc_deck(plan, kit))

    measured = [delay_echoes(block) for block in tran_blocks(body)]
    assert measured == [[(CLOCK, 0, "rise"), ("CLK_to_Q_N_rising_edge", 0, "fall")],
                        [(CLOCK, 0, "fall"), ("CLK_to_Q_N_rising_edge", 0, "rise")]]
    assert expected_keys(plan) == {result_key(kind, arc, 0, edge, 0, 0, 0.0)
                                   for kind in ("delay", "settle") for edge in ("rise", "fall")
                                   for arc in (CLOCK, "CLK_to_Q_N_rising_edge")}


# ----------------------------------------------------------------------
# Verdicts on made-up result lines
# ----------------------------------------------------------------------

def made_up_results(plan, vdd_v: float, delay_s: float = 150 * PS) -> list[Result]:
    """A delay, a transition and rails settled as each output edge wants, for every expected key."""
    results = []
    for kind, arc, state, edge, i, j, dvth_v in sorted(expected_keys(plan)):
        if kind == "delay":
            first, second = delay_s, 20 * PS
        else:
            first, second = (0.0, vdd_v) if edge == "rise" else (vdd_v, 0.0)
        results.append(Result(kind, plan.cell, arc, state, edge, i, j, dvth_v, "ok", first, second))
    return results


def replaced(results: list[Result], kind: str, arc: str, state: int, edge: str, **values) -> list[Result]:
    found = [number for number, result in enumerate(results)
             if (result.kind, result.arc, result.state, result.edge) == (kind, arc, state, edge)]
    assert len(found) == 1
    changed = list(results)
    changed[found[0]] = Result(**{**results[found[0]].__dict__, **values})
    return changed


SLEWS = [0, 6]     # the kit's smallest and largest index_1


@pytest.mark.parametrize("group_name", [CLOCK, CLEARS])
@pytest.mark.parametrize("slew_index", SLEWS)
def test_good_flop_results_pass(kit, job, group_name, slew_index):
    plan = one_point_plan(kit, job, group_name, slew_index)
    check_results(job, plan, made_up_results(plan, kit.vdd_v))


@pytest.mark.parametrize("group_name, arc, state, edge", [
    (CLOCK,  CLOCK,                    0, "rise"),
    (CLOCK,  CLOCK,                    0, "fall"),
    (CLOCK,  "CLK_to_Q_N_rising_edge", 0, "rise"),
    (CLEARS, CLEARS,                   2, "fall"),
    (CLEARS, "RESET_B_to_Q_N_preset",  3, "rise"),
])
@pytest.mark.parametrize("slew_index", SLEWS)
def test_an_output_that_does_not_switch_fails_naming_deck_arc_state_and_point(kit, job, group_name, arc, state,
                                                                             edge, slew_index):
    plan = one_point_plan(kit, job, group_name, slew_index)
    vdd_v = kit.vdd_v
    start = 0.0 if edge == "rise" else vdd_v
    results = made_up_results(plan, vdd_v)

    # just inside and just past the settled share, at the end of the tran
    inside = start + (1 - 0.99 * SETTLED_SHARE) * (vdd_v - 2 * start)
    check_results(job, plan, replaced(results, "settle", arc, state, edge, second=inside))
    past = start + (1 - 1.01 * SETTLED_SHARE) * (vdd_v - 2 * start)
    with pytest.raises(SessionError) as raised:
        check_results(job, plan, replaced(results, "settle", arc, state, edge, second=past))
    message = str(raised.value)
    assert f"deck {plan.name}:" in message
    assert f"{arc} state {state} point {slew_index},0" in message
    assert "at the end" in message

    # the wrong rail at the end: the output never left its start
    with pytest.raises(SessionError, match=f"deck {plan.name}: {arc} state {state} point {slew_index},0 .* "
                                           f"not settled at {vdd_v - start:g} V"):
        check_results(job, plan, replaced(results, "settle", arc, state, edge, second=start))


@pytest.mark.parametrize("group_name, arc, state, edge, rising", [
    (CLOCK,  CLOCK,                    0, "rise", True),
    (CLOCK,  "CLK_to_Q_N_rising_edge", 0, "fall", True),
    (CLEARS, CLEARS,                   1, "fall", False),
    (CLEARS, "RESET_B_to_Q_N_preset",  2, "rise", False),
])
@pytest.mark.parametrize("slew_index", SLEWS)
def test_an_output_that_switches_before_the_related_edge_fails(kit, job, group_name, arc, state, edge, rising,
                                                              slew_index):
    plan = one_point_plan(kit, job, group_name, slew_index)
    thresholds = Thresholds.from_kit(kit)
    (group,) = [group for group in job.groups if group.name == group_name]
    lead_s = thresholds.edge_lead_s(group.index_1_s[slew_index], rising)
    results = made_up_results(plan, kit.vdd_v)

    check_results(job, plan, replaced(results, "delay", arc, state, edge, first=-0.99 * lead_s))
    with pytest.raises(SessionError, match=f"deck {plan.name}: {arc} {edge} at point {slew_index},0: "
                                           f"output crossed .* before the input threshold"):
        check_results(job, plan, replaced(results, "delay", arc, state, edge, first=-1.01 * lead_s))


def test_the_lead_is_the_points_own_slews(kit, job):
    thresholds = Thresholds.from_kit(kit)
    (group,) = [group for group in job.groups if group.name == CLOCK]
    smallest_s = thresholds.edge_lead_s(group.index_1_s[0], True)
    assert thresholds.edge_lead_s(group.index_1_s[6], True) > 2 * smallest_s

    # a crossing twice the smallest slew's lead early is inside the largest slew's edge
    plan = one_point_plan(kit, job, CLOCK, 6)
    check_results(job, plan, replaced(made_up_results(plan, kit.vdd_v), "delay", CLOCK, 0, "rise",
                                      first=-2 * smallest_s))
    plan = one_point_plan(kit, job, CLOCK, 0)
    with pytest.raises(SessionError, match="before the input threshold"):
        check_results(job, plan, replaced(made_up_results(plan, kit.vdd_v), "delay", CLOCK, 0, "rise",
                                          first=-2 * smallest_s))


def test_a_transition_that_is_not_positive_fails(kit, job):
    plan = one_point_plan(kit, job, CLEARS)
    with pytest.raises(SessionError, match=f"{CLEARS} fall: transition 0 s is not positive"):
        check_results(job, plan, replaced(made_up_results(plan, kit.vdd_v), "delay", CLEARS, 0, "fall", second=0.0))


# ----------------------------------------------------------------------
# Clock to Q of the committed trace, through the deck's own meas lines
# ----------------------------------------------------------------------

def read_trace(path: Path) -> tuple[list[str], list[list[str]]]:
    lines = path.read_text().splitlines()
    header = [line for line in lines if line.startswith("#")]
    rows = [line.split() for line in lines if line and not line.startswith("#")]
    if not rows or any(len(row) != 3 for row in rows):
        raise ValueError(f"{path}: rows are not time, v(clk), v(q)")
    return header, rows


def first_crossing_s(times: np.ndarray, volts: np.ndarray, level: float) -> float:
    """First rising crossing of a level, linearly between the trace's points."""
    below = np.flatnonzero((volts[:-1] < level) & (volts[1:] >= level))
    if not below.size:
        raise ValueError(f"the trace never rises through {level} V")
    k = below[0]
    return float(times[k] + (level - volts[k]) * (times[k + 1] - times[k]) / (volts[k + 1] - volts[k]))


def q_rise_lines(kit, job) -> list[str]:
    """The tran and the Q lines of the Q rise tran, as flop_trans writes them at point 0,0."""
    plan = one_point_plan(kit, job, CLOCK)
    (run,) = plan.runs
    rise, _ = flop_trans(plan, run, 0, Thresholds.from_kit(kit), kit.vdd_v)
    kept = [line for line in rise.lines if line.startswith("tran ")
            or (line.startswith("meas ") and "v(q)" in line and "v(q_n)" not in line)
            or line.startswith(f"echo RESULT delay {CELL} {CLOCK} ")
            or line.startswith(f"echo RESULT settle {CELL} {CLOCK} ")]
    assert len(kept) == 7
    return kept


def replay(rows: list[list[str]], lines: list[str], folder: Path) -> tuple[list[str], int]:
    """ngspice on the trace's v(clk) and v(q) as PWL sources, one thread."""
    def source(name: str, column: int) -> list[str]:
        pairs = [f"{row[0]} {row[column]}" for row in rows]
        return [f"V{name} {name} 0 pwl("] + [f"+ {' '.join(pairs[k:k + 4])}" for k in range(0, len(pairs), 4)] + ["+ )"]

    deck = ["* dfrbp_1 clock to Q trace replayed", *source("clk", 1), *source("q", 2),
            ".control", "set noaskquit", "set dvth_v = 0.0000", *lines, "quit", ".endc", ".end"]
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    run = run_ngspice("\n".join(deck) + "\n", folder, THREAD_LINE + "\n", environment)
    return run.lines, run.exit_code


KEYS = {result_key(kind, CLOCK, 0, "rise", 0, 0, 0.0) for kind in ("delay", "settle")}


def test_trace_names_its_run():
    header, rows = read_trace(TRACE)
    assert header[0].startswith("# run: deck trace_CLK_to_Q_rising_edge_0 of sg13g2_dfrbp_1")
    assert any("ngspice-45" in line for line in header) and any("commit" in line for line in header)
    assert 200 <= len(rows) <= 1000


def test_clock_to_q_of_the_trace_is_its_own_crossings(kit, job, tmp_path):
    header, rows = read_trace(TRACE)
    times, clock, q = (np.array([float(row[column]) for row in rows]) for column in range(3))
    thresholds = Thresholds.from_kit(kit)
    vdd_v = kit.vdd_v

    lines, exit_code = replay(rows, q_rise_lines(kit, job), tmp_path / "whole")
    (delay, settle) = sorted(judge(lines, exit_code, "whole trace", KEYS), key=lambda result: result.kind)

    expected_s = (first_crossing_s(times, q, thresholds.output_rise * vdd_v)
                  - first_crossing_s(times, clock, thresholds.input_rise * vdd_v))
    assert 100 * PS < expected_s < 300 * PS
    assert delay.first == pytest.approx(expected_s, abs=0.01 * PS)

    transition_s = (first_crossing_s(times, q, thresholds.upper_rise * vdd_v)
                    - first_crossing_s(times, q, thresholds.lower_rise * vdd_v))
    assert delay.second == pytest.approx(transition_s, abs=0.01 * PS)
    assert settle.first < SETTLED_SHARE * vdd_v and settle.second == pytest.approx(vdd_v, abs=SETTLED_SHARE * vdd_v)

    # the run the trace was cut from printed the same values
    (original,) = [line[2:].split() for line in header if line.startswith("# RESULT delay")]
    assert (delay.first, delay.second) == (float(original[-2]), float(original[-1]))


def test_trace_cut_before_q_crosses_fails(kit, job, tmp_path):
    _, rows = read_trace(TRACE)
    level = Thresholds.from_kit(kit).output_rise * kit.vdd_v
    cut = next(number for number, row in enumerate(rows) if float(row[2]) >= level)

    lines, exit_code = replay(rows[:cut], q_rise_lines(kit, job), tmp_path / "cut")
    with pytest.raises(SpiceError, match="ngspice reported: 'Error: measure"):
        judge(lines, exit_code, "cut trace", KEYS)


# ----------------------------------------------------------------------
# Written library
# ----------------------------------------------------------------------

SHIFTS = [round(0.01 * k, 6) for k in range(21)]


def fitted_record(kit) -> dict:
    """dfrbp_1's four groups on a 3 x 3 grid, each state's values rising with the shift."""
    shifts = np.array(SHIFTS)
    groups = []
    for (output, related, timing_type), (arcs, _, _) in timing_groups(kit, CELL).items():
        records = []
        for arc in arcs:
            tables = {}
            for number, kind in enumerate(table_kinds(timing_type)):
                values = np.empty((len(arc.states), 3, 3, len(shifts)))
                for state in range(len(arc.states)):
                    values[state] = (100 + 10 * number + 2 * state) * PS * (1 + 0.5 * shifts)
                tables[kind] = values.tolist()
            records.append({"name": arc.name, "timing_sense": arc.timing_sense,
                            "states": [state.when for state in arc.states], **tables})
        groups.append({"output": output, "related_pin": related, "timing_type": timing_type,
                       "index_1_s": [2e-11, 2e-10, 2e-9], "index_2_f": [1e-15, 5e-14, 3e-13], "arcs": records})
    info = kit.cell(CELL)
    sweep = {"kit": kit.name, "hash": "test", "dvth_v": SHIFTS, "cells": {CELL: {
        "area_um2": info.area_um2, "inputs": info.inputs, "outputs": info.outputs, "groups": groups,
        "capacitance_f": {pin: {"rise": [2e-15] * 21, "fall": [2e-15] * 21} for pin in info.inputs}}}}
    return fit.fit_database(sweep, "quadratic_anchored")


@pytest.fixture(scope="module")
def library_text(kit):
    text, cells = write_library(kit, fitted_record(kit), 0.05, "test", False, fit_hash="0123456789abcdef")
    assert cells == [CELL]
    return text


def text_of(value) -> str:
    return str(value).strip().strip('"')


def timings_of(cell) -> dict:
    found = {}
    for pin in cell.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            key = (text_of(pin.args[0]), text_of(timing["related_pin"]))
            found[key] = (text_of(timing["timing_type"]), text_of(timing["timing_sense"]),
                          sorted(group.group_name for group in timing.groups))
    return found


def test_library_holds_the_ff_group_and_the_clock_pin(library_text):
    (cell,) = parse_liberty(library_text.split("*/", 1)[1]).get_groups("cell")
    (ff,) = cell.get_groups("ff")
    assert [text_of(name) for name in ff.args] == ["IQ", "IQN"]
    assert {key: text_of(ff[key]) for key in ("next_state", "clocked_on", "clear")} == \
        {"next_state": "D", "clocked_on": "CLK", "clear": "!RESET_B"}
    assert ff.get("preset") is None

    clocks = {text_of(pin.args[0]): pin.get("clock") for pin in cell.get_groups("pin")}
    assert text_of(clocks.pop("CLK")) == "true"
    assert all(value is None for value in clocks.values())


def test_library_writes_the_four_groups_with_their_own_tables(library_text):
    (cell,) = parse_liberty(library_text.split("*/", 1)[1]).get_groups("cell")
    every = ["cell_fall", "cell_rise", "fall_transition", "rise_transition"]
    assert timings_of(cell) == {
        ("Q", "CLK"):         (RISING_EDGE, NON_UNATE, every),
        ("Q", "RESET_B"):     (CLEAR, POSITIVE_UNATE, ["cell_fall", "fall_transition"]),
        ("Q_N", "CLK"):       (RISING_EDGE, NON_UNATE, every),
        ("Q_N", "RESET_B"):   (PRESET, NEGATIVE_UNATE, ["cell_rise", "rise_transition"]),
    }


def test_written_reads_the_library_back(library_text, tmp_path):
    path = tmp_path / "flop_tt_050mV.lib"
    path.write_text(library_text)
    cell = read_library(path).cells[CELL]

    assert cell.inputs == ["CLK", "D", "RESET_B"] and cell.outputs == ["Q", "Q_N"]
    found = {(pin.name, timing.related_pin): (timing.timing_type, timing.timing_sense, sorted(timing.tables))
             for pin in cell.pins.values() for timing in pin.timings}
    assert found[("Q", "RESET_B")] == (CLEAR, POSITIVE_UNATE, ["cell_fall", "fall_transition"])
    assert found[("Q_N", "RESET_B")] == (PRESET, NEGATIVE_UNATE, ["cell_rise", "rise_transition"])
    assert found[("Q", "CLK")][:2] == (RISING_EDGE, NON_UNATE) and len(found[("Q", "CLK")][2]) == 4

    # the largest state of the clear group at 50 mV: state 3, 100 + 6 ps, times 1.025, in ns
    clear = next(timing for timing in cell.pins["Q"].timings if timing.timing_type == CLEAR)
    assert clear.tables["cell_fall"].values_s == pytest.approx(np.full((3, 3), 106 * PS * 1.025), rel=1e-6)


@pytest.mark.parametrize("timing_type, foreign", [(CLEAR, "cell_rise"), (CLEAR, "rise_transition"),
                                                  (PRESET, "cell_fall")])
def test_written_refuses_a_control_group_with_the_other_edges_table(library_text, tmp_path, timing_type, foreign):
    comment, body = library_text.split("*/", 1)
    library = parse_liberty(body)
    (cell,) = library.get_groups("cell")
    (timing,) = [timing for pin in cell.get_groups("pin") for timing in pin.get_groups("timing")
                 if text_of(timing["timing_type"]) == timing_type]
    own = timing.groups[0]
    timing.groups.append(Group(foreign, own.args, own.attributes, own.groups))
    path = tmp_path / "flop_tt_050mV.lib"
    path.write_text(comment + "*/\n" + str(library) + "\n")

    with pytest.raises(WrittenError, match=f"a {timing_type} group has a {foreign} table"):
        read_library(path)


# ----------------------------------------------------------------------
# Sweep taking the grid rounds' end-shift runs
# ----------------------------------------------------------------------

SWEEP_SHIFTS = [0.0, 0.1, 0.2]
ENDS         = (0.0, 0.2)


def made_up_value(result_kind: str, arc: str, state: int, edge: str, slew_s: float, load_f: float,
                  dvth_v: float, vdd_v: float) -> tuple[float, float]:
    """A result line's two values, as a smooth function of the point and shift.

    The delay bends with the slew, so the grid rounds split the widest slew interval.
    """
    if result_kind == "settle":
        return (0.0, vdd_v) if edge == "rise" else (vdd_v, 0.0)
    if result_kind == "charge":
        return (2e-15 + 0.1e-15 * state + 1e-14 * dvth_v + (0.2e-15 if edge == "fall" else 0.0)) * 1.1, 1.1

    # states, edges and arcs each a little apart
    offset = 1 * PS * state + (3 * PS if edge == "fall" else 0.0) + 0.1 * PS * (len(arc) % 7)
    delay = 50 * PS + 0.4 * slew_s + 1e8 * slew_s ** 2 + 2e3 * load_f + 1e-10 * dvth_v + offset
    transition = 10 * PS + 0.2 * slew_s + 4e3 * load_f + 5e-11 * dvth_v + offset
    return delay, transition


class FakeRuns:
    """run_plans replaced by made-up values for every expected key, with the deck verdicts."""

    def __init__(self):
        self.planned: list[tuple[str, object]] = []

    def __call__(self, work, build, pool, label):
        found = {}
        for job, plan in work:
            points = {(run.i, run.j): (run.slew_s, run.load_f) for run in plan.runs}
            results = []
            for kind, arc, state, edge, i, j, dvth_v in sorted(expected_keys(plan)):
                first, second = made_up_value(kind, arc, state, edge, *points[(i, j)], dvth_v, job.kit.vdd_v)
                results.append(Result(kind, plan.cell, arc, state, edge, i, j, dvth_v, "ok", first, second))
            check_results(job, plan, results)
            found[(job.name, plan.name)] = results
            self.planned.append((label, plan))
        return found

    def sweep_pairs(self) -> list[tuple[str, object, float]]:
        return [(plan.name, run, shift) for label, plan in self.planned if label.startswith("sweep")
                for block in plan.blocks for shift in block.dvth_v for run in block.runs]


def run_fake_sweep(kit, build: Path, monkeypatch, reuse: bool) -> tuple[dict, FakeRuns]:
    fake = FakeRuns()
    monkeypatch.setattr(grid, "run_plans", fake)
    monkeypatch.setattr(sweep, "run_plans", fake)
    if not reuse:
        monkeypatch.setattr(grid.GroupGrid, "simulated", lambda self, slew_s, load_f: [])
    path = sweep.run_sweep(kit, ["dfrbp_1", "inv_1"], SWEEP_SHIFTS, build, 1)
    return json.loads(path.read_text()), fake


@pytest.fixture(scope="module")
def sweeps(kit, tmp_path_factory):
    with pytest.MonkeyPatch.context() as monkeypatch:
        reused = run_fake_sweep(kit, tmp_path_factory.mktemp("reused"), monkeypatch, True)
    with pytest.MonkeyPatch.context() as monkeypatch:
        rerun = run_fake_sweep(kit, tmp_path_factory.mktemp("rerun"), monkeypatch, False)
    return reused, rerun


def test_grid_reuse_gives_the_sweep_the_results_of_running_them(sweeps):
    (reused, reused_runs), (rerun, rerun_runs) = sweeps
    assert reused == rerun
    assert len(reused_runs.sweep_pairs()) < len(rerun_runs.sweep_pairs())


def test_the_rounds_added_a_point_that_the_sweep_takes(sweeps):
    (reused, _), _ = sweeps
    groups = reused["cells"][CELL]["groups"]
    assert all(len(group["index_1_s"]) == 8 for group in groups)


def test_a_point_run_at_an_end_shift_is_not_planned_there_again(sweeps):
    (_, fake), _ = sweeps
    pairs = fake.sweep_pairs()
    delays = [(name, run, shift) for name, run, shift in pairs if run.arc.timing_type != INPUT_CHARGE]
    assert {shift for _, run, shift in delays if not run.capacitance} == {0.1}

    # every delay run of the flop at the middle shift alone, the charge runs at every shift
    flop = [(run, shift) for name, run, shift in pairs if name.startswith("sweep_") and run.arc.timing_type in FLOP_TYPES]
    assert flop and {shift for _, shift in flop} == {0.1}
    charge = [(run, shift) for name, run, shift in pairs if run.arc.timing_type == INPUT_CHARGE]
    assert {shift for _, shift in charge} == set(SWEEP_SHIFTS)

    # the inverter's charge point runs at the end shifts too, and nothing else does there
    at_ends = [run for name, run, shift in pairs if shift in ENDS and run.arc.timing_type != INPUT_CHARGE]
    assert at_ends and all(run.capacitance and run.arc.related_pin == "A" for run in at_ends)
    assert len({(run.i, run.j) for run in at_ends}) == 1


def test_sweep_json_holds_every_value_of_the_made_up_runs(kit, sweeps):
    (reused, _), _ = sweeps
    thresholds = Thresholds.from_kit(kit)
    for name, cell in reused["cells"].items():
        assert cell["dvth_v"] == SWEEP_SHIFTS
        for group in cell["groups"]:
            for arc in group["arcs"]:
                for kind in table_kinds(group["timing_type"]):
                    values = np.array(arc[kind])
                    edge = kind.split("_")[-1] if kind.startswith("cell_") else kind.split("_")[0]
                    expected = np.empty(values.shape)
                    for index in np.ndindex(values.shape):
                        state, i, j, k = index
                        delay, transition = made_up_value("delay", arc["name"], state, edge, group["index_1_s"][i],
                                                          group["index_2_f"][j], SWEEP_SHIFTS[k], kit.vdd_v)
                        expected[index] = delay if kind.startswith("cell_") else thresholds.table_transition_s(transition)
                    assert values == pytest.approx(expected, rel=1e-12), (name, arc["name"], kind)

        # input charge of the largest state, the last of each flop pin's runs
        for pin, edges in cell["capacitance_f"].items():
            largest = {"CLK": 5, "D": 5, "RESET_B": 7}[pin] if name == CELL else 0
            for edge, values in edges.items():
                expected = [made_up_value("charge", "", largest, edge, 0, 0, shift, kit.vdd_v)[0] / 1.1
                            for shift in SWEEP_SHIFTS]
                assert values == pytest.approx(expected, rel=1e-12), (name, pin, edge)
