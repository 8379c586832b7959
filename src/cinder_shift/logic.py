# ----------------------------------------------------------------------
# logic.py  Liberty functions, timing arcs and side states
# ----------------------------------------------------------------------

from __future__ import annotations

import itertools
from dataclasses import dataclass
from typing import Mapping, Sequence

import numpy as np

POSITIVE_UNATE = "positive_unate"
NEGATIVE_UNATE = "negative_unate"
NON_UNATE      = "non_unate"

COMBINATIONAL  = "combinational"
ENABLE         = "three_state_enable"
DISABLE        = "three_state_disable"
DRIVER_OFF     = "three_state_off"      # an output's own capacitance, its driver off
RISING_EDGE    = "rising_edge"
CLEAR          = "clear"
PRESET         = "preset"
INPUT_CHARGE   = "input_charge"         # a flip-flop input's own charge, no output measured
FLOP_TYPES     = (RISING_EDGE, CLEAR, PRESET)

TABLE_EDGES = {"cell_rise": "rise", "rise_transition": "rise", "cell_fall": "fall", "fall_transition": "fall"}
BOTH_EDGES  = ("rise", "fall")
TABLE_KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def table_kinds(timing_type: str) -> tuple[str, ...]:
    """Tables measured for a timing type; a released output has no transition of its own."""
    if timing_type == DISABLE:
        return ("cell_rise", "cell_fall")
    if timing_type == CLEAR:
        return ("cell_fall", "fall_transition")
    if timing_type == PRESET:
        return ("cell_rise", "rise_transition")
    return TABLE_KINDS


def output_edges(timing_type: str) -> tuple[str, ...]:
    """Output edges a timing type measures."""
    return tuple(edge for edge in BOTH_EDGES if any(TABLE_EDGES[kind] == edge for kind in table_kinds(timing_type)))


# ----------------------------------------------------------------------
# Tokens
# ----------------------------------------------------------------------

_OPERATORS = {
    "!":  "not",
    "'":  "postfix_not",
    "*":  "and",
    "&":  "and",
    "+":  "or",
    "|":  "or",
    "^":  "xor",
    "(":  "open",
    ")":  "close",
}

# Tokens that can start an operand. Such a token right after an operand
# begins an implied AND.
_OPERAND_STARTS = {"name", "constant", "open", "not"}


@dataclass(frozen=True)
class _Token:
    kind: str
    text: str
    position: int


def _tokenize(function: str) -> list[_Token]:
    tokens = []
    position = 0
    while position < len(function):
        character = function[position]

        # Whitespace
        if character.isspace():
            position += 1
            continue

        # Operators and parentheses
        if character in _OPERATORS:
            tokens.append(_Token(_OPERATORS[character], character, position))
            position += 1
            continue

        # Pin names and constants
        if character.isascii() and (character.isalnum() or character == "_"):
            end = position
            while end < len(function) and function[end].isascii() and (
                    function[end].isalnum() or function[end] == "_"):
                end += 1
            word = function[position:end]
            if word[0].isdigit():
                if word not in ("0", "1"):
                    raise ValueError(
                        f"function {function!r}: {word!r} at position {position} "
                        f"is neither a pin name nor the constant 0 or 1")
                tokens.append(_Token("constant", word, position))
            else:
                tokens.append(_Token("name", word, position))
            position = end
            continue

        raise ValueError(
            f"function {function!r}: unknown character {character!r} at position {position}")

    tokens.append(_Token("end", "", len(function)))
    return tokens


# ----------------------------------------------------------------------
# Parser
# ----------------------------------------------------------------------

# Trees are nested tuples: ("constant", 0|1), ("pin", name), ("not", node),
# and ("and" | "or" | "xor", left, right).

class _Parser:
    def __init__(self, function: str):
        self.function = function
        self.tokens = _tokenize(function)
        self.index = 0

    def peek(self) -> _Token:
        return self.tokens[self.index]

    def take(self) -> _Token:
        token = self.tokens[self.index]
        self.index += 1
        return token

    def fail(self, problem: str, position: int) -> ValueError:
        return ValueError(f"function {self.function!r}: {problem} at position {position}")

    def parse(self) -> tuple:
        tree = self.parse_or()
        # A token left over here can only be a ')' that closes nothing.
        token = self.peek()
        if token.kind != "end":
            raise self.fail("unbalanced ')'", token.position)
        return tree

    def parse_or(self) -> tuple:
        tree = self.parse_and()
        while self.peek().kind == "or":
            self.take()
            tree = ("or", tree, self.parse_and())
        return tree

    def parse_and(self) -> tuple:
        tree = self.parse_xor()
        while True:
            kind = self.peek().kind
            if kind == "and":
                self.take()
            elif kind not in _OPERAND_STARTS:
                return tree
            tree = ("and", tree, self.parse_xor())

    def parse_xor(self) -> tuple:
        tree = self.parse_unary()
        while self.peek().kind == "xor":
            self.take()
            tree = ("xor", tree, self.parse_unary())
        return tree

    def parse_unary(self) -> tuple:
        if self.peek().kind == "not":
            self.take()
            return ("not", self.parse_unary())

        tree = self.parse_primary()
        while self.peek().kind == "postfix_not":
            self.take()
            tree = ("not", tree)
        return tree

    def parse_primary(self) -> tuple:
        token = self.take()

        if token.kind == "name":
            return ("pin", token.text)

        if token.kind == "constant":
            return ("constant", int(token.text))

        if token.kind == "open":
            if self.peek().kind == "close":
                raise self.fail("empty parentheses", token.position)
            tree = self.parse_or()
            if self.peek().kind != "close":
                raise self.fail("unbalanced '('", token.position)
            self.take()
            return tree

        previous = self.tokens[self.index - 2] if self.index >= 2 else None
        found = "end of text" if token.kind == "end" else repr(token.text)
        if previous is None:
            raise self.fail(f"operand expected, found {found}", token.position)
        raise self.fail(
            f"operand expected after {previous.text!r}, found {found}", token.position)


def _pins(tree: tuple) -> set[str]:
    if tree[0] == "pin":
        return {tree[1]}
    if tree[0] == "constant":
        return set()
    return set().union(*(_pins(child) for child in tree[1:]))


def _evaluate(tree: tuple, levels: Mapping[str, int]) -> int:
    kind = tree[0]
    if kind == "pin":
        return levels[tree[1]]
    if kind == "constant":
        return tree[1]
    if kind == "not":
        return 1 - _evaluate(tree[1], levels)

    left = _evaluate(tree[1], levels)
    right = _evaluate(tree[2], levels)
    if kind == "and":
        return left & right
    if kind == "or":
        return left | right
    return left ^ right


@dataclass(frozen=True)
class Expression:
    text: str
    tree: tuple
    inputs: tuple[str, ...]

    def evaluate(self, levels: Mapping[str, int]) -> int:
        missing = [name for name in self.inputs if name not in levels]
        if missing:
            raise ValueError(
                f"function {self.text!r}: no level given for {', '.join(missing)}")
        for name in self.inputs:
            if levels[name] not in (0, 1):
                raise ValueError(
                    f"function {self.text!r}: level of {name} is {levels[name]!r}, "
                    f"not 0 or 1")
        return int(_evaluate(self.tree, {name: int(levels[name]) for name in self.inputs}))


def parse(function: str) -> Expression:
    """Parse a Liberty function, next_state, clear or preset string."""
    if not isinstance(function, str):
        raise ValueError(f"function must be a string, got {function!r}")
    if not function.strip():
        raise ValueError(f"empty function {function!r}")

    tree = _Parser(function).parse()
    return Expression(function, tree, tuple(sorted(_pins(tree))))


# ----------------------------------------------------------------------
# Arcs and side states
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class SideState:
    levels: tuple[tuple[str, int], ...]

    def as_dict(self) -> dict[str, int]:
        return dict(self.levels)

    @property
    def when(self) -> str:
        return "&".join(name if level else f"!{name}" for name, level in self.levels)


@dataclass(frozen=True)
class Arc:
    """One related pin's arc to an output, with the side states it is measured in.

    A three-state or clock arc has one state, and the data pins' levels
    depend on the output edge (edge_states): an enable drives Z to the level
    its data gives, a disable releases Z from it, and a clock edge stores
    the level D gives. A flip-flop arc starts from a stored state, prepared
    by the deck (stored, the ff state before the edge, for each output edge).
    """
    output:       str
    related_pin:  str
    timing_sense: str
    states:       tuple[SideState, ...]
    timing_type:  str = COMBINATIONAL
    edge_states:  tuple[tuple[str, SideState], ...] = ()
    stored:       tuple[tuple[str, int], ...] = ()

    def input_levels(self, state: SideState, related_level: int) -> dict[str, int]:
        if state not in self.states:
            raise ValueError(f"arc {self.name}: side state {state.when!r} is not one of its own")
        if related_level not in (0, 1):
            raise ValueError(
                f"arc {self.name}: related level is {related_level!r}, not 0 or 1")
        levels = state.as_dict()
        levels[self.related_pin] = int(related_level)
        return levels

    def edge_levels(self, edge: str) -> dict[str, int]:
        """The other inputs' levels of a three-state arc's run for one output edge."""
        found = dict(self.edge_states)
        if edge not in found:
            raise ValueError(f"arc {self.name}: no side state drives the output {edge}")
        return found[edge].as_dict()

    def related_rises(self, output_edge: str) -> bool:
        """Whether the related pin rises in the run that gives this output edge."""
        if self.timing_type in (COMBINATIONAL, CLEAR, PRESET):
            return (output_edge == "rise") != (self.timing_sense == NEGATIVE_UNATE)
        if self.timing_type in (DRIVER_OFF, INPUT_CHARGE):
            return output_edge == "rise"
        if self.timing_type == RISING_EDGE:
            return True
        # an enable or disable edge moves the related pin one way for both output edges
        return self.timing_sense == POSITIVE_UNATE

    def stored_level(self, edge: str) -> int:
        """The ff state a flip-flop arc's run for one output edge starts from."""
        found = dict(self.stored)
        if edge not in found:
            raise ValueError(f"arc {self.name}: no stored state for the output {edge}")
        return found[edge]

    @property
    def edges(self) -> tuple[str, ...]:
        """Output edges the arc's runs measure."""
        return output_edges(self.timing_type)

    @property
    def name(self) -> str:
        if self.timing_type == COMBINATIONAL:
            return f"{self.related_pin}_to_{self.output}_{self.timing_sense}"
        return f"{self.related_pin}_to_{self.output}_{self.timing_type}"


def derive_arcs(output: str, function: str, inputs: Sequence[str],
                three_state: str | None = None) -> list[Arc]:
    """Split each related pin of an output into one arc per timing sense.

    A side state in which three_state holds for either level of the related
    pin leaves the output floating, so it is no state of a combinational arc.
    """
    expression = parse(function)
    released = parse(three_state) if three_state else None
    inputs = list(inputs)

    # Pin list checks
    duplicates = sorted({name for name in inputs if inputs.count(name) > 1})
    if duplicates:
        raise ValueError(f"output {output}: input pins listed twice: {', '.join(duplicates)}")

    for text, used in ((function, expression), (three_state, released)):
        unknown = [name for name in (used.inputs if used else ()) if name not in inputs]
        if unknown:
            raise ValueError(
                f"output {output}: function {text!r} names {', '.join(unknown)}, "
                f"which is not among the inputs {inputs}")

    # Arcs per related pin
    arcs = []
    for related_pin in inputs:
        others = [name for name in inputs if name != related_pin]
        states = {POSITIVE_UNATE: [], NEGATIVE_UNATE: []}

        # Side states go in binary order, with the first other input as the
        # most significant bit.
        for vector in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vector))
            if released and (released.evaluate({**side, related_pin: 0}) or released.evaluate({**side, related_pin: 1})):
                continue
            low = expression.evaluate({**side, related_pin: 0})
            high = expression.evaluate({**side, related_pin: 1})
            if low == high:
                continue
            sense = POSITIVE_UNATE if high > low else NEGATIVE_UNATE
            states[sense].append(SideState(tuple(zip(others, vector))))

        for sense in (POSITIVE_UNATE, NEGATIVE_UNATE):
            if states[sense]:
                arcs.append(Arc(output, related_pin, sense, tuple(states[sense])))

    return arcs


def three_state_arcs(output: str, function: str, three_state: str, inputs: Sequence[str]) -> list[Arc]:
    """The enable and disable arc of each pin that three_state depends on.

    The enabling edge of a pin is the one that makes three_state false. An
    enable is written with the sense of that edge (negative_unate for an
    active-low enable, as the kits write it) and a disable with the other.
    Each output edge is measured under the one side state whose data sets
    Z to the level it leaves from (disable) or arrives at (enable).
    """
    expression = parse(function)
    released = parse(three_state)
    inputs = list(inputs)
    unknown = [name for name in expression.inputs + released.inputs if name not in inputs]
    if unknown:
        raise ValueError(f"output {output}: {', '.join(sorted(set(unknown)))} is not among the inputs {inputs}")

    arcs = []
    for related_pin in released.inputs:
        others = [name for name in inputs if name != related_pin]
        enabling, driven = set(), {"rise": [], "fall": []}
        for vector in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, vector))
            low = released.evaluate({**side, related_pin: 0})
            high = released.evaluate({**side, related_pin: 1})
            if low == high:
                continue
            enabling.add("fall" if high else "rise")
            edge = "rise" if expression.evaluate({**side, related_pin: 1 - high}) else "fall"
            driven[edge].append(SideState(tuple(zip(others, vector))))
        if not enabling:
            continue
        if len(enabling) != 1:
            raise ValueError(f"output {output}: {related_pin} enables it on both of its edges")
        for edge, states in driven.items():
            if len(states) != 1:
                found = ", ".join(state.when for state in states) or "none"
                raise ValueError(f"output {output}: {len(states)} side states of {related_pin} drive its {edge} "
                                 f"({found}), where one is measured")
        enable_sense = NEGATIVE_UNATE if enabling == {"fall"} else POSITIVE_UNATE
        disable_sense = POSITIVE_UNATE if enable_sense == NEGATIVE_UNATE else NEGATIVE_UNATE

        # An enable's rise arrives at a high Z, and a disable's rise (0 to Z,
        # as Liberty names it) leaves a low one.
        arrives = tuple((edge, driven[edge][0]) for edge in BOTH_EDGES)
        leaves = (("rise", driven["fall"][0]), ("fall", driven["rise"][0]))
        arcs.append(Arc(output, related_pin, enable_sense, (SideState(()),), ENABLE, arrives))
        arcs.append(Arc(output, related_pin, disable_sense, (SideState(()),), DISABLE, leaves))
    return arcs


def driver_off_arc(output: str, three_state: str, inputs: Sequence[str]) -> Arc:
    """Runs that drive an output with its driver off, for its own capacitance.

    Every side state of the inputs that releases the output is a state, and
    the largest charge over them is the pin's capacitance.
    """
    released = parse(three_state)
    inputs = list(inputs)
    states = []
    for vector in itertools.product((0, 1), repeat=len(inputs)):
        levels = dict(zip(inputs, vector))
        if released.evaluate({name: levels[name] for name in released.inputs}):
            states.append(SideState(tuple(levels.items())))
    if not states:
        raise ValueError(f"output {output}: three_state {three_state!r} never releases it")
    return Arc(output, output, POSITIVE_UNATE, tuple(states), DRIVER_OFF)


# ----------------------------------------------------------------------
# Flip-flops
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class FlipFlop:
    """One ff group: its state names, clock, data function and active-low clear or preset."""
    state:      str
    inverse:    str
    clock:      str
    next_state: Expression
    clear:      str | None
    preset:     str | None

    @classmethod
    def from_group(cls, ff: Mapping[str, object], where: str) -> "FlipFlop":
        names = tuple(ff.get("names", ()))
        if len(names) != 2:
            raise ValueError(f"{where}: an ff group names two states, not {names}")
        clock = str(ff.get("clocked_on", "")).strip()
        if not clock.isidentifier():
            raise ValueError(f"{where}: clocked_on {clock!r} is not a rising clock pin")
        controls = {}
        for name in ("clear", "preset"):
            text = str(ff.get(name) or "").strip()
            if text and not (text.startswith("!") and text[1:].strip().isidentifier()):
                raise ValueError(f"{where}: {name} {text!r} is not one active-low pin")
            controls[name] = text[1:].strip() if text else None
        if set(ff) - {"names", "next_state", "clocked_on", "clear", "preset"}:
            raise ValueError(f"{where}: ff attributes {sorted(set(ff) - {'names', 'next_state', 'clocked_on', 'clear', 'preset'})} "
                             f"are not ones this method measures")
        if not str(ff.get("next_state") or "").strip():
            raise ValueError(f"{where}: the ff group gives no next_state")
        return cls(names[0], names[1], clock, parse(str(ff["next_state"])), controls["clear"], controls["preset"])

    @property
    def controls(self) -> tuple[str, ...]:
        return tuple(pin for pin in (self.clear, self.preset) if pin)

    def level_of(self, output_function: str) -> int:
        """1 where an output follows the state, 0 where it inverts it."""
        text = output_function.strip()
        if text == self.state:
            return 1
        if text == self.inverse:
            return 0
        raise ValueError(f"output function {output_function!r} is neither {self.state} nor {self.inverse}")

    def latch_levels(self, levels: Mapping[str, int], stored: int) -> tuple[int, int]:
        """(slave, master) levels settled at an operating point with these inputs and stored state.

        An asserted clear or preset sets both latches. Otherwise the slave
        holds the state, and the master holds it while the clock is high
        and follows the data while it is low.
        """
        if self.clear and levels[self.clear] == 0:
            return 0, 0
        if self.preset and levels[self.preset] == 0:
            return 1, 1
        master = stored if levels[self.clock] else self.next_state.evaluate(levels)
        return stored, master


def flop_arcs(output: str, function: str, flop: FlipFlop, inputs: Sequence[str]) -> list[Arc]:
    """The clock arc and the clear or preset arcs of one flip-flop output.

    A clock edge stores the level the data gives, under the one side state
    for each output edge with every control released. A clear (or preset)
    falls on a stored 1 (or 0) under every side state of the other inputs
    in which the other control is released.
    """
    inputs = list(inputs)
    follows = flop.level_of(function)
    unknown = [name for name in (flop.clock, *flop.controls, *flop.next_state.inputs) if name not in inputs]
    if unknown:
        raise ValueError(f"output {output}: ff pins {', '.join(unknown)} are not among the inputs {inputs}")

    # clock arc, one state per output edge
    others = [name for name in inputs if name != flop.clock]
    driven = {"rise": [], "fall": []}
    for vector in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vector))
        if any(side[pin] == 0 for pin in flop.controls):
            continue
        captured = flop.next_state.evaluate({**side, flop.clock: 0})
        level = captured if follows else 1 - captured
        driven["rise" if level else "fall"].append(SideState(tuple(zip(others, vector))))
    for edge, states in driven.items():
        if len(states) != 1:
            found = ", ".join(state.when for state in states) or "none"
            raise ValueError(f"output {output}: {len(states)} side states of {flop.clock} store its {edge} "
                             f"({found}), where one is measured")
    stored_before = {edge: (0 if (edge == "rise") == bool(follows) else 1) for edge in BOTH_EDGES}
    arcs = [Arc(output, flop.clock, NON_UNATE, (SideState(()),), RISING_EDGE,
                tuple((edge, driven[edge][0]) for edge in BOTH_EDGES), tuple(stored_before.items()))]

    # clear and preset, each on the state it changes
    for pin, sets in ((flop.clear, 0), (flop.preset, 1)):
        if not pin:
            continue
        others = [name for name in inputs if name != pin]
        states = [SideState(tuple(zip(others, vector))) for vector in itertools.product((0, 1), repeat=len(others))
                  if not any(dict(zip(others, vector)).get(control) == 0 for control in flop.controls if control != pin)]
        level = sets if follows else 1 - sets
        edge = "rise" if level else "fall"
        timing_type = PRESET if level else CLEAR
        sense = NEGATIVE_UNATE if level else POSITIVE_UNATE
        arcs.append(Arc(output, pin, sense, tuple(states), timing_type, (), ((edge, 1 - sets),)))
    return arcs


def input_charge_arc(pin: str, flop: FlipFlop, inputs: Sequence[str]) -> Arc:
    """Runs that drive one flip-flop input alone, for its own capacitance.

    Every side state of the other inputs is a state, with each stored level
    that the controls allow, and the largest charge over them is the pin's.
    """
    others = [name for name in inputs if name != pin]
    states = []
    for vector in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, vector))
        for stored in (0, 1):
            if flop.clear and side.get(flop.clear) == 0 and stored == 1:
                continue
            if flop.preset and side.get(flop.preset) == 0 and stored == 0:
                continue
            states.append(SideState((*side.items(), (flop.state, stored))))
    return Arc(pin, pin, POSITIVE_UNATE, tuple(states), INPUT_CHARGE)


def kit_sense(arcs_for_pin: Sequence[Arc]) -> str:
    """The timing_sense a kit writes for a pin in a single timing group."""
    if not arcs_for_pin:
        raise ValueError("kit_sense needs at least one arc")

    pairs = {(arc.output, arc.related_pin) for arc in arcs_for_pin}
    if len(pairs) != 1:
        names = ", ".join(sorted(f"{pin}->{output}" for output, pin in pairs))
        raise ValueError(f"kit_sense needs the arcs of one pin and one output, got {names}")

    senses = {arc.timing_sense for arc in arcs_for_pin}
    if senses == {POSITIVE_UNATE, NEGATIVE_UNATE}:
        return NON_UNATE
    if not senses <= {POSITIVE_UNATE, NEGATIVE_UNATE}:
        raise ValueError(f"kit_sense: unexpected timing senses {sorted(senses)}")
    return senses.pop()


# ----------------------------------------------------------------------
# Written timing groups
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class TimingGroup:
    """One timing group as written, and the side states whose largest values it holds."""
    output:       str
    related_pin:  str
    timing_sense: str
    when:         str | None
    sdf_cond:     str | None
    members:      tuple[tuple[str, int], ...]       # (arc name, side state index)
    drives:       tuple[tuple[str, ...], ...] = ()  # edges each member drives, empty for its type's own
    timing_type:  str = COMBINATIONAL

    @property
    def member_edges(self) -> list[tuple[str, ...]]:
        return list(self.drives) if self.drives else [output_edges(self.timing_type)] * len(self.members)

    @property
    def name(self) -> str:
        label = f"{self.related_pin}_to_{self.output}_{self.timing_sense}"
        if self.timing_type != COMBINATIONAL:
            label = f"{self.related_pin}_to_{self.output}_{self.timing_type}"
        return f"{label} when {self.when}" if self.when else label


def sdf_condition(state: SideState) -> str:
    """The SDF form of a side state, as the kits write it."""
    terms = " && ".join(f"{name} == 1'b{level}" for name, level in state.levels)
    return f"({terms})"


def state_of(arcs: Sequence[Arc], when: str) -> tuple[Arc, int]:
    """The one side state that a when condition allows."""
    condition = parse(when)
    found = []
    for arc in arcs:
        for index, state in enumerate(arc.states):
            levels = state.as_dict()
            unknown = [name for name in condition.inputs if name not in levels]
            if unknown:
                raise ValueError(f"when {when!r} names {', '.join(unknown)}, "
                                 f"which is not a side pin of {arc.related_pin} to {arc.output}")
            if condition.evaluate(levels):
                found.append((arc, index))
    if len(found) != 1:
        raise ValueError(f"when {when!r} allows {len(found)} side states of "
                         f"{arcs[0].related_pin} to {arcs[0].output}, not one")
    return found[0]


def kit_grouping(arcs: Sequence[Arc], kit_groups: Sequence[tuple[str | None, str | None]]) -> list[TimingGroup]:
    """Timing groups of one related pin and output, in the kit's grouping.

    kit_groups holds the (timing_sense, when) of each of the kit's groups for
    the pin. A group with a when holds that side state alone; one without
    holds every state of its sense, or of every sense when it is non_unate.
    """
    if not arcs:
        raise ValueError("kit_grouping needs at least one arc")
    pairs = {(arc.output, arc.related_pin) for arc in arcs}
    if len(pairs) != 1:
        raise ValueError(f"kit_grouping needs the arcs of one pin and one output, got {sorted(pairs)}")
    if not kit_groups:
        raise ValueError(f"the kit writes no timing group for {arcs[0].related_pin} to {arcs[0].output}")
    output, related = arcs[0].output, arcs[0].related_pin
    where = f"{related} to {output}"

    groups, covered = [], set()
    for sense, when in kit_groups:
        if sense not in (POSITIVE_UNATE, NEGATIVE_UNATE, NON_UNATE):
            raise ValueError(f"{where}: kit timing_sense {sense!r} is not one this method writes")

        # one side state, named by when
        if when:
            arc, index = state_of(arcs, when)
            if sense != arc.timing_sense:
                raise ValueError(f"{where}: the kit writes {sense} when {when!r}, "
                                 f"but the function makes that state {arc.timing_sense}")
            members = ((arc.name, index),)
            groups.append(TimingGroup(output, related, sense, arc.states[index].when,
                                      sdf_condition(arc.states[index]), members, timing_type=arc.timing_type))

        # every state of the sense
        else:
            chosen = [arc for arc in arcs if sense in (NON_UNATE, arc.timing_sense)]
            if not chosen:
                raise ValueError(f"{where}: the kit writes a {sense} group, but the function gives "
                                 f"{kit_sense(arcs)}")
            members = tuple((arc.name, index) for arc in chosen for index in range(len(arc.states)))
            groups.append(TimingGroup(output, related, sense, None, None, members,
                                      timing_type=chosen[0].timing_type))
        covered.update(members)

    # every side state written somewhere
    missing = [f"{arc.name} {arc.states[index].when or 'alone'}" for arc in arcs
               for index in range(len(arc.states)) if (arc.name, index) not in covered]
    if missing:
        raise ValueError(f"{where}: no kit timing group holds {', '.join(missing)}")
    return groups


# ----------------------------------------------------------------------
# Largest over side states
# ----------------------------------------------------------------------

def driving_states(kind: str, drives: Sequence[Sequence[str]]) -> list[int]:
    """Indices of the states whose output edge is the one a table measures."""
    return [state for state, edges in enumerate(drives) if TABLE_EDGES[kind] in edges]


def largest_over_states(group: str, tables: Mapping[str, np.ndarray],
                        drives: Sequence[Sequence[str]] | None = None) -> dict[str, np.ndarray]:
    """Each table the largest over the side states (axis 0) that drive its output edge.

    Every table is taken on its own, so a group's transition can come from
    another state than its delay. drives names the edges each state drives,
    and by default every state drives both.
    """
    if not tables:
        raise ValueError(f"{group}: no tables given")
    unknown = [kind for kind in tables if kind not in TABLE_EDGES]
    if unknown:
        raise ValueError(f"{group}: {', '.join(unknown)} is not a timing table")
    arrays = {kind: np.asarray(values, dtype=float) for kind, values in tables.items()}

    # Shapes
    shapes = {kind: values.shape for kind, values in arrays.items()}
    if len(set(shapes.values())) != 1:
        listed = ", ".join(f"{kind} {shape}" for kind, shape in shapes.items())
        raise ValueError(f"{group}: tables differ in shape ({listed})")
    shape = next(iter(shapes.values()))
    if not shape or shape[0] == 0:
        raise ValueError(f"{group}: no side states, the tables have shape {shape}")
    drives = [BOTH_EDGES] * shape[0] if drives is None else [tuple(edges) for edges in drives]
    if len(drives) != shape[0]:
        raise ValueError(f"{group}: {len(drives)} driven edge lists for {shape[0]} side states")

    # Largest over the driving states
    largest = {}
    for kind, values in arrays.items():
        driving = driving_states(kind, drives)
        if not driving:
            raise ValueError(f"{group}: no side state drives {kind}")
        chosen = values[driving]
        if not np.all(np.isfinite(chosen)):
            raise ValueError(f"{group}: {kind} holds {np.count_nonzero(~np.isfinite(chosen))} "
                             f"NaN or infinite values")
        largest[kind] = chosen.max(axis=0)
    return largest
