# ----------------------------------------------------------------------
# test_mapping.py  adder mapping rules, ties and netlist checks
# ----------------------------------------------------------------------

import functools
from pathlib import Path

import pytest

from cinder_shift import PROJECT_ROOT, logic, mapping, written
from cinder_shift.logic import parse
from cinder_shift.mapping import HIGH, LOW, MappingError, Rule, check_rule

LIB       = PROJECT_ROOT / "lib"
CASES     = PROJECT_ROOT / "tests" / "cases" / "mapping"
COMMITTED = sorted(LIB.glob("*.lib")) + sorted((LIB / "ci").glob("*.lib"))
CI_SKY130 = LIB / "ci" / "sky130_hd_aged_tt_000mV.lib"
EMPTIED   = PROJECT_ROOT / "tests" / "cases" / "mapping" / "sg13g2_emptied_155mV.lib"
MAPPED    = [path for path in COMMITTED if path != EMPTIED]

KITS      = {"sky130_hd": "sky130A", "sg13g2": "ihp-sg13g2"}
PREFIXES  = {"sky130_hd": "sky130_fd_sc_hd__", "sg13g2": "sg13g2_"}
FULL      = {"sky130_hd": ("inv_8", "a21oi_1", "mux2_1", "fa_1"), "sg13g2": ("nand3_1", "xor2_1")}
GATE_CELL = {"AOI3": "a21oi_1", "MUX": "mux2_1", "XOR": "xor2_1"}

INPUTS    = [f"a[{bit}]" for bit in range(4)] + [f"b[{bit}]" for bit in range(4)] + ["cin"]
OUTPUTS   = [f"sum[{bit}]" for bit in range(4)] + ["cout"]


def less(stem: str, cell: str) -> tuple[str, ...]:
    return tuple(name for name in FULL[stem] if name != cell)


def drop_cells(text: str, names) -> str:
    """The library text without the named cell groups."""
    for name in names:
        start = text.index(f'cell ("{name}")')
        depth = 0
        for end in range(text.index("{", start), len(text)):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            if depth == 0:
                break
        line = text.rindex("\n", 0, start) + 1
        text = text[:line] + text[end + 1:].lstrip(" ").removeprefix("\n")
    return text


def tied(instance: mapping.Instance) -> dict[str, str]:
    return {pin: net for pin, net in instance.pins.items() if net in mapping.CONSTANTS}


def evaluation_order(netlist: mapping.Netlist, library: written.Library) -> list[mapping.Instance]:
    ready = set(netlist.inputs) | set(mapping.CONSTANTS)
    order, pending = [], list(netlist.instances)
    while pending:
        placed = [instance for instance in pending
                  if all(instance.pins[pin] in ready for pin in library.cells[instance.cell].inputs)]
        assert placed, f"{len(pending)} instances wait on a loop or an undriven net"
        for instance in placed:
            ready.update(instance.pins[pin] for pin in library.cells[instance.cell].outputs)
        order += placed
        pending = [instance for instance in pending if instance not in placed]
    return order


@functools.cache
def expression(function: str):
    return parse(function)


def simulate(order, library: written.Library, levels: dict[str, int]) -> dict[str, int]:
    """Every net's level, by the library's pin functions."""
    nets = dict(levels) | mapping.CONSTANTS
    for instance in order:
        cell = library.cells[instance.cell]
        pins = {pin: nets[instance.pins[pin]] for pin in cell.inputs}
        for output in cell.outputs:
            nets[instance.pins[output]] = expression(cell.pins[output].function).evaluate(pins)
    return nets


@pytest.fixture(scope="module")
def subset(tmp_path_factory):
    """A copy of a full committed library holding only the given cells."""
    folder = tmp_path_factory.mktemp("subsets")

    def make(stem: str, held: tuple[str, ...]) -> Path:
        path = folder / f"{stem}_{'_'.join(held)}.lib"
        if not path.exists():
            text = (LIB / f"{stem}_aged_tt_050mV.lib").read_text()
            path.write_text(drop_cells(text, [PREFIXES[stem] + cell for cell in FULL[stem] if cell not in held]))
        return path
    return make


@pytest.fixture(scope="module")
def mapped(tmp_path_factory):
    """One Yosys run per library, shared across the tests."""
    folder = tmp_path_factory.mktemp("mapped")
    done = {}

    def run(path: Path, cells: tuple[str, ...] | None = None) -> tuple[written.Library, mapping.Netlist]:
        if (path, cells) not in done:
            library = written.read_library(path)
            done[path, cells] = (library, mapping.map_adder(library, folder / str(len(done)), cells=cells))
        return done[path, cells]
    return run


def rule(kit: str, gate: str, cell: str) -> Rule:
    return next(entry for entry in mapping.RULES[kit] if (entry.gate, entry.cell) == (gate, cell))


def cell_logic(stem: str, cell: str) -> tuple[dict[str, str], list[str]]:
    """Output functions and inputs of one cell in the full committed library."""
    library = written.read_library(LIB / f"{stem}_aged_tt_050mV.lib")
    found = library.cells[PREFIXES[stem] + cell]
    return {pin: found.pins[pin].function for pin in found.outputs}, found.inputs


# ----------------------------------------------------------------------
# Subsets of a kit's cells
# ----------------------------------------------------------------------

COMPLETE = [
    ("sky130_hd", ("inv_8", "a21oi_1")),
    ("sky130_hd", less("sky130_hd", "inv_8")),
    ("sky130_hd", less("sky130_hd", "mux2_1")),
    ("sky130_hd", less("sky130_hd", "fa_1")),
    ("sg13g2",    ("nand3_1",)),
    ("sg13g2",    less("sg13g2", "xor2_1")),
]
INCOMPLETE = [
    ("sky130_hd", less("sky130_hd", "a21oi_1")),
    ("sg13g2",    less("sg13g2", "nand3_1")),
]


def case_id(case) -> str:
    return f"{case[0]}-{'+'.join(case[1])}"


@pytest.mark.parametrize("stem, held", COMPLETE, ids=map(case_id, COMPLETE))
def test_each_complete_subset_maps_onto_its_own_cells_only(stem, held, subset, mapped):
    _, netlist = mapped(subset(stem, held))
    cells = {PREFIXES[stem] + cell for cell in held}
    assert netlist.instances
    assert {instance.cell for instance in netlist.instances} <= cells


@pytest.mark.parametrize("stem, held", INCOMPLETE, ids=map(case_id, INCOMPLETE))
def test_a_subset_without_a_nand_cell_fails_naming_the_library(stem, held, subset, tmp_path):
    path = subset(stem, held)
    library = written.read_library(path)
    with pytest.raises(MappingError, match="no complete set") as error:
        mapping.map_adder(library, tmp_path)
    assert library.name in str(error.value)
    assert str(path) in str(error.value)


@pytest.mark.parametrize("stem, held", COMPLETE + [(stem, FULL[stem]) for stem in FULL],
                         ids=map(case_id, COMPLETE + [(stem, FULL[stem]) for stem in FULL]))
def test_the_gate_list_follows_the_cells_held(stem, held, subset):
    library = written.read_library(subset(stem, held))
    rules = mapping.map_rules(library.kit, library)
    assert "NAND" in rules.gates
    assert rules.full_adder == ("fa_1" in held)
    for gate, cell in GATE_CELL.items():
        assert (gate in rules.gates) == (cell in held), gate


def test_a_kit_without_rules_fails_naming_the_library():
    library = written.read_library(CI_SKY130)
    with pytest.raises(MappingError, match=f"{library.name}: no mapping rules for kit nokit"):
        mapping.map_rules("nokit", library)


# ----------------------------------------------------------------------
# The CI sample's cells
# ----------------------------------------------------------------------

CI_CELLS = {"sky130_hd": ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1"), "sg13g2": ("sg13g2_nand3_1",)}


@pytest.mark.parametrize("stem", CI_CELLS)
def test_the_ci_samples_mapping_cells_are_its_list_less_cells_no_rule_uses(stem, tmp_path, monkeypatch):
    assert mapping.ci_sample_mapping_cells(KITS[stem]) == list(CI_CELLS[stem])
    listed = tmp_path / "ci.txt"
    listed.write_text("# sample\n" + "\n".join([*CI_CELLS[stem], PREFIXES[stem] + "ebufn_2"]) + "\n")
    monkeypatch.setitem(mapping.CI_SAMPLES, KITS[stem], listed)
    assert mapping.ci_sample(KITS[stem])[-1] == PREFIXES[stem] + "ebufn_2"
    assert mapping.ci_sample_mapping_cells(KITS[stem]) == list(CI_CELLS[stem])


@pytest.mark.parametrize("text, problem", [(None, "not found"), ("# nothing\n\n", "names no cell")],
                         ids=["missing", "empty"])
def test_a_missing_or_empty_ci_sample_list_fails(text, problem, tmp_path, monkeypatch):
    listed = tmp_path / "ci.txt"
    if text is not None:
        listed.write_text(text)
    monkeypatch.setitem(mapping.CI_SAMPLES, "ihp-sg13g2", listed)
    with pytest.raises(MappingError, match=f"CI sample list {listed} {problem}"):
        mapping.ci_sample_mapping_cells("ihp-sg13g2")


def test_a_kit_without_a_ci_sample_fails():
    with pytest.raises(MappingError, match="kit nokit has no CI sample"):
        mapping.ci_sample("nokit")


@pytest.mark.parametrize("stem", CI_CELLS)
def test_the_ci_samples_rules_of_a_full_library_are_the_ci_librarys_own(stem):
    full = written.read_library(LIB / f"{stem}_aged_tt_050mV.lib")
    sample = written.read_library(LIB / "ci" / f"{stem}_aged_tt_050mV.lib")
    restricted = mapping.map_rules(full.kit, full, CI_CELLS[stem])
    own = mapping.map_rules(sample.kit, sample)
    assert (restricted.gates, restricted.full_adder, restricted.rules) == (own.gates, own.full_adder, own.rules)


def test_a_restriction_to_a21oi_1_alone_maps_every_gate_onto_it(subset):
    library = written.read_library(subset("sky130_hd", less("sky130_hd", "inv_8")))
    rules = mapping.map_rules(library.kit, library, CI_CELLS["sky130_hd"])
    assert rules.gates == ["NAND", "AOI3"]
    assert {gate: rule.cell for gate, rule in rules.rules.items()} == {"NAND": "a21oi_1", "NOT": "a21oi_1",
                                                                       "AOI3": "a21oi_1"}


def test_a_restriction_to_inv_8_alone_fails_naming_the_cells_allowed(subset):
    path = subset("sky130_hd", FULL["sky130_hd"])
    library = written.read_library(path)
    with pytest.raises(MappingError, match=f"\\({path}\\) holds no complete set of cells for the adder among "
                                           f"sky130_fd_sc_hd__inv_8: NAND needs a21oi_1"):
        mapping.map_rules(library.kit, library, ["sky130_fd_sc_hd__inv_8"])


@pytest.mark.parametrize("stem", CI_CELLS)
def test_the_ci_samples_mapping_of_a_full_library_holds_its_cells_alone(stem, mapped):
    library, netlist = mapped(LIB / f"{stem}_aged_tt_050mV.lib", CI_CELLS[stem])
    assert {instance.cell for instance in netlist.instances} == set(CI_CELLS[stem])
    _, own = mapped(LIB / "ci" / f"{stem}_aged_tt_050mV.lib")
    assert [(instance.cell, instance.pins) for instance in netlist.instances] == \
           [(instance.cell, instance.pins) for instance in own.instances]


def test_a_mapping_onto_cells_outside_the_restriction_fails(monkeypatch, tmp_path):
    # rules that ignore the restriction make Yosys place xor2_1 too
    unrestricted = mapping.map_rules
    monkeypatch.setattr(mapping, "map_rules", lambda kit, library, cells=None: unrestricted(kit, library))
    library = written.read_library(LIB / "sg13g2_aged_tt_050mV.lib")
    with pytest.raises(MappingError, match="onto sg13g2_nand3_1 holds sg13g2_xor2_1$"):
        mapping.map_adder(library, tmp_path, cells=["sg13g2_nand3_1"])


# ----------------------------------------------------------------------
# Ties
# ----------------------------------------------------------------------

TIES = [
    ("sky130A",    "NAND", "a21oi_1", {"B1": 0}),
    ("sky130A",    "NOT",  "a21oi_1", {"A2": 1, "B1": 0}),
    ("ihp-sg13g2", "NAND", "nand3_1", {"C": 1}),
    ("ihp-sg13g2", "NOT",  "nand3_1", {"B": 1, "C": 1}),
]


@pytest.mark.parametrize("kit, gate, cell, ties", TIES, ids=[f"{gate}-{cell}" for _, gate, cell, _ in TIES])
def test_each_tie_holds_the_characterised_side_state(kit, gate, cell, ties):
    assert rule(kit, gate, cell).ties == ties


# fa_1 takes the whole adder and inv_8 takes every NOT, so the NOT tie onto
# a21oi_1 only shows in a netlist mapped without both.
TIED_NETLISTS = [
    ("sky130_hd", ("inv_8", "a21oi_1"), [{"B1": LOW}]),
    ("sky130_hd", ("a21oi_1",),         [{"B1": LOW}, {"A2": HIGH, "B1": LOW}]),
    ("sg13g2",    ("nand3_1",),         [{"C": HIGH}, {"B": HIGH, "C": HIGH}]),
]


@pytest.mark.parametrize("stem, held, expected", TIED_NETLISTS, ids=[case_id(case) for case in TIED_NETLISTS])
def test_mapped_instances_tie_pins_as_their_rule_does(stem, held, expected, subset, mapped):
    _, netlist = mapped(subset(stem, held))
    kit = KITS[stem]
    allowed = {}
    for entry in mapping.RULES[kit]:
        levels = {pin: port for pin, port in entry.pins if port in mapping.CONSTANTS}
        allowed.setdefault(PREFIXES[stem] + entry.cell, []).append(levels)

    seen = []
    for instance in netlist.instances:
        assert tied(instance) in allowed[instance.cell], f"{instance.name} ({instance.cell}) ties {tied(instance)}"
        seen.append(tied(instance))
    for levels in expected:
        assert levels in seen, f"no instance ties {levels}"


# ----------------------------------------------------------------------
# Rule checks
# ----------------------------------------------------------------------

STEMS = {kit: stem for stem, kit in KITS.items()}
ALL_RULES = [(kit, entry) for kit, entries in mapping.RULES.items() for entry in entries]


def test_no_rule_drives_two_pins_from_one_gate_port():
    for kit, entry in ALL_RULES:
        ports = list(entry.signals.values())
        assert len(ports) == len(set(ports)), f"{kit} {entry.gate} onto {entry.cell}"


@pytest.mark.parametrize("kit, entry", ALL_RULES, ids=[f"{entry.gate}-{entry.cell}" for _, entry in ALL_RULES])
def test_every_rule_passes_its_check_on_the_written_cell(kit, entry):
    functions, inputs = cell_logic(STEMS[kit], entry.cell)
    check_rule(entry, functions, inputs)


def test_one_gate_port_on_three_pins_is_refused():
    shared = Rule("NOT", "nand3_1", (("A", "A"), ("B", "A"), ("C", "A"), ("Y", "Y")))
    with pytest.raises(MappingError, match="a gate port drives two pins"):
        check_rule(shared, *cell_logic("sg13g2", "nand3_1"))


def test_a_tie_outside_every_side_state_is_refused():
    stuck = Rule("NAND", "a21oi_1", (("A1", "A"), ("A2", "B"), ("B1", HIGH), ("Y", "Y")))
    with pytest.raises(MappingError, match="NAND onto a21oi_1"):
        check_rule(stuck, *cell_logic("sky130_hd", "a21oi_1"))


def test_a_right_rule_ties_a_characterised_side_state():
    # B tied high makes xor2_1 an inverter, and B = 1 is the side state of
    # its negative arc from A
    inverter = Rule("NOT", "xor2_1", (("A", "A"), ("B", HIGH), ("X", "Y")))
    functions, inputs = cell_logic("sg13g2", "xor2_1")
    check_rule(inverter, functions, inputs)
    arcs = logic.derive_arcs("X", functions["X"], inputs)
    assert any(arc.related_pin == "A" and {"B": 1} in [state.as_dict() for state in arc.states] for arc in arcs)


def test_a_rule_with_wrong_logic_is_refused():
    wrong = Rule("XOR", "nand3_1", (("A", "A"), ("B", "B"), ("C", HIGH), ("Y", "Y")))
    with pytest.raises(MappingError, match="XOR onto nand3_1: Y = .* gives"):
        check_rule(wrong, *cell_logic("sg13g2", "nand3_1"))


def test_a_rule_leaving_a_pin_open_is_refused():
    open_pin = Rule("NAND", "nand3_1", (("A", "A"), ("B", "B"), ("Y", "Y")))
    with pytest.raises(MappingError, match="are not the cell's"):
        check_rule(open_pin, *cell_logic("sg13g2", "nand3_1"))


# ----------------------------------------------------------------------
# Netlist reader and checks
# ----------------------------------------------------------------------

def test_read_netlist_keeps_bus_bits_escaped_nets_and_ties():
    netlist = mapping.read_netlist(CASES / "nand_tie.v", "nand_tie")
    assert netlist.inputs == ["a[0]", "a[1]"]
    assert netlist.outputs == ["y"]
    nand, inverter = netlist.instances
    assert nand.cell == "sky130_fd_sc_hd__a21oi_1"
    assert nand.pins == {"A1": "a[0]", "A2": "a[1]", "B1": LOW, "Y": "inner[0]"}
    assert inverter.pins == {"A": "inner[0]", "Y": "y"}


def test_a_netlist_on_library_cells_passes_the_check():
    library = written.read_library(CI_SKY130)
    mapping.check_netlist(mapping.read_netlist(CASES / "nand_tie.v", "nand_tie"), library)


def test_a_cell_outside_the_library_fails_naming_the_library():
    library = written.read_library(CI_SKY130)
    netlist = mapping.read_netlist(CASES / "stranger_cell.v", "stranger_cell")
    with pytest.raises(MappingError, match=f"{library.name} holds cells outside it: sky130_fd_sc_hd__mux2_1$"):
        mapping.check_netlist(netlist, library)


def test_one_net_on_two_inputs_of_an_instance_fails():
    library = written.read_library(CI_SKY130)
    netlist = mapping.read_netlist(CASES / "nand_tie.v", "nand_tie")
    netlist.instances[0].pins["A2"] = netlist.instances[0].pins["A1"]
    with pytest.raises(MappingError, match="takes one net on two inputs"):
        mapping.check_netlist(netlist, library)


def test_an_ascending_port_range_is_refused(tmp_path):
    text = (CASES / "nand_tie.v").read_text().replace("[1:0]", "[0:1]")
    assert "[0:1]" in text
    (tmp_path / "ascending.v").write_text(text)
    with pytest.raises(MappingError, match="ascending range"):
        mapping.read_netlist(tmp_path / "ascending.v", "nand_tie")


def test_another_module_name_is_refused():
    with pytest.raises(MappingError, match="does not begin with module nand_ti"):
        mapping.read_netlist(CASES / "nand_tie.v", "nand_ti")


@pytest.mark.parametrize("name, problem", [
    ("garbled",      "is not one bit"),
    ("missing",      "not found"),
    ("no_endmodule", "does not end with endmodule"),
])
def test_read_netlist_refuses_a_broken_file(name, problem):
    with pytest.raises(MappingError, match=problem):
        mapping.read_netlist(CASES / f"{name}.v", name)


# ----------------------------------------------------------------------
# Committed libraries
# ----------------------------------------------------------------------

def library_id(path: Path) -> str:
    return f"{path.parent.name}/{path.name}"


def test_every_kit_has_a_committed_library():
    stems = {written.read_library(path).stem for path in COMMITTED}
    assert stems == {"sky130_hd_aged", "sg13g2_aged"}
    assert len(COMMITTED) == 12


@pytest.mark.parametrize("path", MAPPED, ids=map(library_id, MAPPED))
def test_the_adder_maps_onto_each_committed_library(path, mapped):
    library, netlist = mapped(path)
    assert netlist.instances
    assert {instance.cell for instance in netlist.instances} <= set(library.cells)
    assert sorted(netlist.inputs) == sorted(INPUTS)
    assert sorted(netlist.outputs) == sorted(OUTPUTS)


def test_a_library_emptied_by_a_timed_path_fails_naming_it(tmp_path):
    # the CI sample's adder path once missed the gate at 155 mV, so write
    # left out nand3_1, the only sg13g2 cell the sample holds
    library = written.read_library(EMPTIED)
    assert library.cells == {}
    assert "Left out: sg13g2_nand3_1, its timed path misses the 10% gate at 155 mV" in library.left_out_text
    with pytest.raises(MappingError, match="no complete set") as error:
        mapping.map_adder(library, tmp_path)
    assert library.name in str(error.value)
    assert str(EMPTIED) in str(error.value)


# Reaches the NOT tie onto a21oi_1, which no committed library maps, and
# the CI sample's mapping of each full library
FUNCTIONAL = MAPPED + [("sky130_hd", ("a21oi_1",))] + [(LIB / f"{stem}_aged_tt_050mV.lib", CI_CELLS[stem])
                                                        for stem in CI_CELLS]


def functional_id(case) -> str:
    if isinstance(case, Path):
        return library_id(case)
    if isinstance(case[0], Path):
        return library_id(case[0]) + "-ci-sample"
    return case_id(case)


@pytest.mark.parametrize("case", FUNCTIONAL, ids=map(functional_id, FUNCTIONAL))
def test_the_mapped_adder_adds_on_every_input_vector(case, mapped, subset):
    if isinstance(case, Path):
        library, netlist = mapped(case)
    elif isinstance(case[0], Path):
        library, netlist = mapped(*case)
    else:
        library, netlist = mapped(subset(*case))
    order = evaluation_order(netlist, library)
    for vector in range(512):
        a, b, carry = vector & 15, (vector >> 4) & 15, vector >> 8
        levels = {f"a[{bit}]": (a >> bit) & 1 for bit in range(4)}
        levels |= {f"b[{bit}]": (b >> bit) & 1 for bit in range(4)}
        levels["cin"] = carry
        nets = simulate(order, library, levels)
        total = sum(nets[f"sum[{bit}]"] << bit for bit in range(4)) + (nets["cout"] << 4)
        assert total == a + b + carry, f"{a} + {b} + {carry} gave {total}"


# ----------------------------------------------------------------------
# Written library reader
# ----------------------------------------------------------------------

def test_read_library_takes_kit_and_shift_from_the_provenance():
    library = written.read_library(LIB / "sky130_hd_aged_tt_050mV.lib")
    assert (library.kit, library.dvth_v, library.stem) == ("sky130A", 0.05, "sky130_hd_aged")
    assert library.cells["sky130_fd_sc_hd__a21oi_1"].pins["Y"].function is not None


def test_read_library_refuses_a_missing_file(tmp_path):
    with pytest.raises(written.WrittenError, match="not found"):
        written.read_library(tmp_path / "absent.lib")


@pytest.mark.parametrize("edit, problem", [
    (lambda text: text.split("*/", 1)[1],            "no provenance comment"),
    (lambda text: text.replace("kit sky130A,", ""),  "no cinder-shift provenance line"),
], ids=["no-comment", "no-kit-line"])
def test_read_library_refuses_a_file_without_provenance(edit, problem, tmp_path):
    path = tmp_path / "unsigned.lib"
    path.write_text(edit(CI_SKY130.read_text()))
    with pytest.raises(written.WrittenError, match=problem):
        written.read_library(path)


def test_read_library_refuses_a_garbled_body(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(CI_SKY130.read_text().rstrip().removesuffix("}"))
    with pytest.raises(written.WrittenError, match="liberty-parser failed"):
        written.read_library(path)
