# ----------------------------------------------------------------------
# test_logic.py  function parser, arc split and side states
# ----------------------------------------------------------------------

import itertools

import numpy as np
import pytest

from cinder_shift.cells import timing_groups
from cinder_shift.kit import load_kit
from cinder_shift.logic import (TABLE_EDGES, Arc, SideState, derive_arcs, kit_grouping, kit_sense,
                                largest_over_states, parse)


def vectors(names):
    for levels in itertools.product((0, 1), repeat=len(names)):
        yield dict(zip(names, levels))


def when_strings(arc):
    return [state.when for state in arc.states]


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

KIT_FUNCTIONS = [
    ("(!A)",                    lambda v: 1 - v["A"]),
    ("!(A*B*C)",                lambda v: 1 - (v["A"] & v["B"] & v["C"])),
    ("(!A1&!B1) | (!A2&!B1)",   lambda v: (1 - v["B1"]) & (1 - (v["A1"] & v["A2"]))),
    ("(A2&!S) | (A1&S)",        lambda v: v["A1"] if v["S"] else v["A2"]),
    ("(!A&B) | (A&!B)",         lambda v: v["A"] ^ v["B"]),
]


@pytest.mark.parametrize("function, reference", KIT_FUNCTIONS)
def test_kit_functions_on_every_vector(function, reference):
    expression = parse(function)
    for levels in vectors(expression.inputs):
        assert expression.evaluate(levels) == reference(levels), levels


def test_inputs_are_sorted_names():
    assert parse("(A2&!S) | (A1&S)").inputs == ("A1", "A2", "S")
    assert parse("!(TE_B & A_N) | GATE").inputs == ("A_N", "GATE", "TE_B")
    assert parse("1").inputs == ()


@pytest.mark.parametrize("function, reference", [
    ("A B",        lambda v: v["A"] & v["B"]),
    ("A B + C",    lambda v: (v["A"] & v["B"]) | v["C"]),
    ("A (B + C)",  lambda v: v["A"] & (v["B"] | v["C"])),
    ("A !B",       lambda v: v["A"] & (1 - v["B"])),
    ("A'",         lambda v: 1 - v["A"]),
    ("A' B",       lambda v: (1 - v["A"]) & v["B"]),
    ("(A+B)'",     lambda v: 1 - (v["A"] | v["B"])),
    ("A''",        lambda v: v["A"]),
    ("!!A",        lambda v: v["A"]),
    ("A | B & C",  lambda v: v["A"] | (v["B"] & v["C"])),
    ("A+B*C",      lambda v: v["A"] | (v["B"] & v["C"])),
])
def test_juxtaposition_postfix_and_precedence(function, reference):
    expression = parse(function)
    for levels in vectors(expression.inputs):
        assert expression.evaluate(levels) == reference(levels), levels


def test_xor_binds_tighter_than_and():
    expression = parse("A^B*C")
    for levels in vectors(("A", "B", "C")):
        assert expression.evaluate(levels) == (levels["A"] ^ levels["B"]) & levels["C"]

    # the vector on which A^(B*C) would differ
    assert expression.evaluate({"A": 1, "B": 0, "C": 0}) == 0
    assert parse("C*A^B").evaluate({"A": 1, "B": 0, "C": 0}) == 0
    assert parse("A^B+C").evaluate({"A": 1, "B": 1, "C": 1}) == 1


def test_constants():
    assert parse("0").evaluate({}) == 0
    assert parse("1").evaluate({}) == 1
    assert parse("A&1").evaluate({"A": 1}) == 1
    assert parse("A|0").evaluate({"A": 0}) == 0


@pytest.mark.parametrize("function, problem", [
    ("",          r"empty function ''"),
    ("   ",       r"empty function '   '"),
    ("(A&B",      r"'\(A&B': unbalanced '\(' at position 0"),
    ("A&B)",      r"'A&B\)': unbalanced '\)' at position 3"),
    ("((A)",      r"'\(\(A\)': unbalanced '\(' at position 0"),
    ("A&",        r"'A&': operand expected after '&', found end of text at position 2"),
    ("A +",       r"'A \+': operand expected after '\+', found end of text at position 3"),
    ("!",         r"'!': operand expected after '!', found end of text at position 1"),
    ("A&&B",      r"'A&&B': operand expected after '&', found '&' at position 2"),
    ("|A",        r"'\|A': operand expected, found '\|' at position 0"),
    ("()",        r"'\(\)': empty parentheses at position 0"),
    ("A $ B",     r"'A \$ B': unknown character '\$' at position 2"),
    ("A[0]",      r"'A\[0\]': unknown character '\[' at position 1"),
    ("A&2",       r"'A&2': '2' at position 2 is neither a pin name nor the constant 0 or 1"),
    ("10",        r"'10': '10' at position 0 is neither a pin name"),
    ("1A",        r"'1A': '1A' at position 0 is neither a pin name"),
])
def test_garbled_function_fails(function, problem):
    with pytest.raises(ValueError, match=problem):
        parse(function)


def test_evaluate_rejects_missing_and_bad_levels():
    expression = parse("A&B")
    with pytest.raises(ValueError, match=r"'A&B': no level given for B"):
        expression.evaluate({"A": 1})
    with pytest.raises(ValueError, match=r"level of B is 2, not 0 or 1"):
        expression.evaluate({"A": 1, "B": 2})
    with pytest.raises(ValueError, match=r"level of A is -1, not 0 or 1"):
        expression.evaluate({"A": -1, "B": 0})


# ----------------------------------------------------------------------
# Arcs
# ----------------------------------------------------------------------

def test_inverter_has_one_negative_arc_without_side_inputs():
    arcs = derive_arcs("Y", "(!A)", ["A"])

    assert len(arcs) == 1
    arc = arcs[0]
    assert (arc.output, arc.related_pin, arc.timing_sense) == ("Y", "A", "negative_unate")
    assert arc.states == (SideState(()),)
    assert arc.states[0].when == ""
    assert arc.name == "A_to_Y_negative_unate"
    assert arc.input_levels(arc.states[0], 1) == {"A": 1}


def test_nand3_has_three_negative_arcs_with_other_inputs_high():
    arcs = derive_arcs("Y", "!(A*B*C)", ["A", "B", "C"])

    assert [(arc.related_pin, arc.timing_sense) for arc in arcs] == [
        ("A", "negative_unate"), ("B", "negative_unate"), ("C", "negative_unate")]
    assert [when_strings(arc) for arc in arcs] == [["B&C"], ["A&C"], ["A&B"]]
    assert arcs[1].states[0].as_dict() == {"A": 1, "C": 1}
    assert arcs[1].input_levels(arcs[1].states[0], 0) == {"A": 1, "B": 0, "C": 1}


def test_a21oi_b1_has_three_side_states_in_binary_order():
    arcs = derive_arcs("Y", "!((A1&A2) | B1)", ["A1", "A2", "B1"])
    by_pin = {arc.related_pin: arc for arc in arcs}

    assert [arc.name for arc in arcs] == [
        "A1_to_Y_negative_unate", "A2_to_Y_negative_unate", "B1_to_Y_negative_unate"]
    assert [state.levels for state in by_pin["B1"].states] == [
        (("A1", 0), ("A2", 0)), (("A1", 0), ("A2", 1)), (("A1", 1), ("A2", 0))]
    assert when_strings(by_pin["B1"]) == ["!A1&!A2", "!A1&A2", "A1&!A2"]
    assert by_pin["A1"].states == (SideState((("A2", 1), ("B1", 0))),)
    assert when_strings(by_pin["A1"]) == ["A2&!B1"]


def test_mux2_select_is_positive_and_negative_unate():
    arcs = derive_arcs("X", "(A0&!S) | (A1&S)", ["A0", "A1", "S"])
    select = [arc for arc in arcs if arc.related_pin == "S"]

    assert [arc.timing_sense for arc in select] == ["positive_unate", "negative_unate"]
    assert [state.as_dict() for state in select[0].states] == [{"A0": 0, "A1": 1}]
    assert [state.as_dict() for state in select[1].states] == [{"A0": 1, "A1": 0}]
    assert kit_sense(select) == "non_unate"

    data = [arc for arc in arcs if arc.related_pin == "A0"]
    assert [arc.timing_sense for arc in data] == ["positive_unate"]
    assert when_strings(data[0]) == ["!A1&!S", "A1&!S"]
    assert kit_sense(data) == "positive_unate"


def test_xor2_gives_two_arcs_per_pin():
    arcs = derive_arcs("X", "(!A&B) | (A&!B)", ["A", "B"])

    assert [arc.name for arc in arcs] == [
        "A_to_X_positive_unate", "A_to_X_negative_unate",
        "B_to_X_positive_unate", "B_to_X_negative_unate"]
    assert [when_strings(arc) for arc in arcs] == [["!B"], ["B"], ["!A"], ["A"]]
    assert kit_sense(arcs[:2]) == "non_unate"
    assert kit_sense(arcs[2:]) == "non_unate"


def test_input_the_output_ignores_gives_no_arc():
    arcs = derive_arcs("Y", "!A | (A & B & !B)", ["A", "B"])
    assert [arc.name for arc in arcs] == ["A_to_Y_negative_unate"]
    assert kit_sense(arcs) == "negative_unate"

    assert derive_arcs("Y", "A", ["A", "B"])[0].states == (
        SideState((("B", 0),)), SideState((("B", 1),)))


def test_unknown_pin_fails():
    with pytest.raises(ValueError, match=r"names C, which is not among the inputs"):
        derive_arcs("Y", "A&C", ["A", "B"])


def test_repeated_input_fails():
    with pytest.raises(ValueError, match=r"input pins listed twice: A"):
        derive_arcs("Y", "A&B", ["A", "B", "A"])


def test_garbled_function_fails_in_derive_arcs():
    with pytest.raises(ValueError, match=r"unbalanced '\(' at position 0"):
        derive_arcs("Y", "(A&B", ["A", "B"])


def test_input_levels_rejects_foreign_state_and_bad_level():
    arc = derive_arcs("Y", "!(A*B*C)", ["A", "B", "C"])[0]
    with pytest.raises(ValueError, match=r"side state '!B&C' is not one of its own"):
        arc.input_levels(SideState((("B", 0), ("C", 1))), 1)
    with pytest.raises(ValueError, match=r"related level is 2, not 0 or 1"):
        arc.input_levels(arc.states[0], 2)


def test_kit_sense_rejects_empty_and_mixed_pins():
    arcs = derive_arcs("X", "(!A&B) | (A&!B)", ["A", "B"])
    with pytest.raises(ValueError, match=r"at least one arc"):
        kit_sense([])
    with pytest.raises(ValueError, match=r"one pin and one output, got A->X, B->X"):
        kit_sense([arcs[0], arcs[2]])
    with pytest.raises(ValueError, match=r"unexpected timing senses \['rising_edge'\]"):
        kit_sense([Arc("Q", "CLK", "rising_edge", ())])


# ----------------------------------------------------------------------
# Largest over side states
# ----------------------------------------------------------------------

# two side states over a 2x2 table; the first is slower, the second has the
# larger transitions everywhere but at one point
FIRST  = {"cell_rise": [[4.0, 5.0], [6.0, 7.0]], "rise_transition": [[10.0, 20.0], [30.0, 90.0]],
          "cell_fall": [[3.0, 3.0], [3.0, 3.0]], "fall_transition": [[8.0, 8.0], [8.0, 8.0]]}
SECOND = {"cell_rise": [[1.0, 2.0], [3.0, 8.0]], "rise_transition": [[40.0, 50.0], [60.0, 70.0]],
          "cell_fall": [[2.0, 4.0], [2.0, 2.0]], "fall_transition": [[9.0, 7.0], [9.0, 7.0]]}
LARGEST = {"cell_rise": [[4.0, 5.0], [6.0, 8.0]], "rise_transition": [[40.0, 50.0], [60.0, 90.0]],
           "cell_fall": [[3.0, 4.0], [3.0, 3.0]], "fall_transition": [[9.0, 8.0], [9.0, 8.0]]}


def stacked(*states):
    return {kind: np.array([state[kind] for state in states]) for kind in FIRST}


@pytest.mark.parametrize("order", [(FIRST, SECOND), (SECOND, FIRST)])
def test_each_table_is_the_largest_over_states_in_either_order(order):
    found = largest_over_states("A_to_Y", stacked(*order))
    assert {kind: values.tolist() for kind, values in found.items()} == LARGEST


def test_one_state_passes_through():
    found = largest_over_states("A_to_Y", stacked(FIRST))
    assert {kind: values.tolist() for kind, values in found.items()} == FIRST


def test_a_tie_is_taken_once():
    found = largest_over_states("A_to_Y", stacked(FIRST, FIRST, FIRST))
    assert {kind: values.tolist() for kind, values in found.items()} == FIRST


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_states_that_each_drive_one_edge_give_their_own_tables(order):
    # Z rises in the first state and falls in the second; the other edge is never measured
    never = np.full((2, 2), np.nan)
    rising = {kind: FIRST[kind] if TABLE_EDGES[kind] == "rise" else never for kind in FIRST}
    falling = {kind: SECOND[kind] if TABLE_EDGES[kind] == "fall" else never for kind in FIRST}
    states, edges = [rising, falling], [("rise",), ("fall",)]
    found = largest_over_states("TE_B_to_Z", stacked(*[states[k] for k in order]), [edges[k] for k in order])
    assert found["cell_rise"].tolist() == FIRST["cell_rise"]
    assert found["rise_transition"].tolist() == FIRST["rise_transition"]
    assert found["cell_fall"].tolist() == SECOND["cell_fall"]
    assert found["fall_transition"].tolist() == SECOND["fall_transition"]


def test_a_table_that_no_state_drives_fails_naming_the_group():
    with pytest.raises(ValueError, match="TE_B_to_Z: no side state drives cell_fall"):
        largest_over_states("TE_B_to_Z", stacked(FIRST, SECOND), [("rise",), ("rise",)])


@pytest.mark.parametrize("kind", ["cell_rise", "fall_transition"])
def test_nan_in_a_driving_state_fails_naming_the_group(kind):
    tables = stacked(FIRST, SECOND)
    tables[kind][1, 0, 1] = np.nan
    with pytest.raises(ValueError, match=f"A_to_Y: {kind} holds 1 NaN or infinite values"):
        largest_over_states("A_to_Y", tables)


def test_delay_and_transition_of_different_shapes_fail_naming_the_group():
    tables = stacked(FIRST, SECOND)
    tables["rise_transition"] = tables["rise_transition"][:, :, :1]
    with pytest.raises(ValueError, match=r"A_to_Y: tables differ in shape \(.*rise_transition \(2, 2, 1\)"):
        largest_over_states("A_to_Y", tables)


def test_no_states_no_tables_or_a_stranger_table_fail():
    with pytest.raises(ValueError, match="A_to_Y: no side states"):
        largest_over_states("A_to_Y", {kind: np.ones((0, 2, 2)) for kind in FIRST})
    with pytest.raises(ValueError, match="A_to_Y: no tables given"):
        largest_over_states("A_to_Y", {})
    with pytest.raises(ValueError, match="A_to_Y: rise_power is not a timing table"):
        largest_over_states("A_to_Y", {"rise_power": np.ones((1, 2))})
    with pytest.raises(ValueError, match="A_to_Y: 1 driven edge lists for 2 side states"):
        largest_over_states("A_to_Y", stacked(FIRST, SECOND), [("rise", "fall")])


# ----------------------------------------------------------------------
# Kit grouping
# ----------------------------------------------------------------------

XOR_ARCS = derive_arcs("X", "(A^B)", ["A", "B"])
A_XOR    = [arc for arc in XOR_ARCS if arc.related_pin == "A"]


def test_grouping_by_when_holds_one_state_each():
    groups = kit_grouping(A_XOR, [("positive_unate", "!B"), ("non_unate", None), ("negative_unate", "B")])
    assert [(group.timing_sense, group.when, group.sdf_cond) for group in groups] == [
        ("positive_unate", "!B", "(B == 1'b0)"), ("non_unate", None, None), ("negative_unate", "B", "(B == 1'b1)")]
    assert groups[0].members == (("A_to_X_positive_unate", 0),)
    assert groups[1].members == (("A_to_X_positive_unate", 0), ("A_to_X_negative_unate", 0))


def test_grouping_by_sense_holds_every_state_of_it():
    arcs = derive_arcs("Y", "(!A1&!B1) | (!A2&!B1)", ["A1", "A2", "B1"])
    b1 = [arc for arc in arcs if arc.related_pin == "B1"]
    (group,) = kit_grouping(b1, [("negative_unate", None)])
    assert group.members == tuple(("B1_to_Y_negative_unate", k) for k in range(3))


MUX_A0 = [arc for arc in derive_arcs("X", "(A0&!S) | (A1&S)", ["A0", "A1", "S"]) if arc.related_pin == "A0"]


@pytest.mark.parametrize("arcs, kit_groups, message", [
    (A_XOR,  [("positive_unate", "!B")],                         "no kit timing group holds A_to_X_negative_unate B"),
    (A_XOR,  [("negative_unate", "!B"), ("non_unate", None)],   "makes that state positive_unate"),
    (MUX_A0, [("positive_unate", "!S")],                         "allows 2 side states"),
    (A_XOR,  [("positive_unate", "(!B"), ("non_unate", None)],  "unbalanced"),
    (A_XOR,  [("positive_unate", "C"), ("non_unate", None)],    "names C, which is not a side pin"),
], ids=["unheld state", "wrong sense", "two states", "garbled when", "stranger pin"])
def test_a_grouping_the_function_cannot_take_fails(arcs, kit_groups, message):
    with pytest.raises(ValueError, match=message):
        kit_grouping(arcs, kit_groups)


def test_a_sense_the_function_lacks_fails():
    nand = derive_arcs("Y", "!(A&B)", ["A", "B"])[:1]
    with pytest.raises(ValueError, match="writes a positive_unate group"):
        kit_grouping(nand, [("positive_unate", None)])


# Counts and conditions of the shipped Liberty, read from the kit
KIT_GROUPS = [
    ("sky130A",    "sky130_fd_sc_hd__a21oi_1", 3, {("Y", "B1", "combinational"): 3}),
    ("sky130A",    "sky130_fd_sc_hd__mux2_1",  4, {("X", "S", "combinational"): 1, ("X", "A0", "combinational"): 2}),
    ("sky130A",    "sky130_fd_sc_hd__fa_1",    9, {("SUM", "CIN", "combinational"): 2, ("COUT", "A", "combinational"): 2}),
    ("sky130A",    "sky130_fd_sc_hd__ebufn_2", 3, {("Z", "A", "combinational"): 1, ("Z", "TE_B", "three_state_enable"): 1,
                                                   ("Z", "TE_B", "three_state_disable"): 1}),
    ("ihp-sg13g2", "sg13g2_xor2_1",            6, {("X", "A", "combinational"): 1}),
]


@pytest.mark.parametrize("kit_name, cell, count, states", KIT_GROUPS)
def test_grouping_matches_the_shipped_liberty(kit_name, cell, count, states):
    kit = load_kit(kit_name)
    shipped = sorted((timing.pin, timing.related_pin, timing.timing_sense, timing.when or "")
                     for timing in kit.cell(cell).timings if "cell_rise" in timing.tables)
    groupings = timing_groups(kit, cell)
    written = sorted((output, related, group.timing_sense, group.when or "")
                     for (output, related, _), (_, groups, _) in groupings.items() for group in groups)
    assert written == shipped
    assert len(written) == count

    # side states in the first group of the pin
    for key, members in states.items():
        assert len(groupings[key][1][0].members) == members


def test_mux2_writes_select_twice_and_fa_sum_twice_a_pin():
    mux = timing_groups(load_kit("sky130A"), "sky130_fd_sc_hd__mux2_1")
    assert [group.timing_sense for group in mux[("X", "S", "combinational")][1]] == ["positive_unate", "negative_unate"]
    adder = timing_groups(load_kit("sky130A"), "sky130_fd_sc_hd__fa_1")
    for pin in ("A", "B", "CIN"):
        assert [group.timing_sense for group in adder[("SUM", pin, "combinational")][1]] == ["positive_unate", "negative_unate"]
        assert [group.timing_sense for group in adder[("COUT", pin, "combinational")][1]] == ["positive_unate"]
