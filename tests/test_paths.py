# ----------------------------------------------------------------------
# test_paths.py  timed-path gate, vectors and path decks
# ----------------------------------------------------------------------

import dataclasses
import itertools
from pathlib import Path
from types import SimpleNamespace

import pytest

from cinder_shift import PROJECT_ROOT, mapping, paths, sta, written
from cinder_shift.cells import cell_job
from cinder_shift.kit import load_kit
from cinder_shift.mapping import HIGH, LOW, Instance, Netlist
from cinder_shift.netlist import build_netlist
from cinder_shift.paths import PathError, PathTiming
from cinder_shift.sessions import Point, plan_decks, session_for
from cinder_shift.spice import Session, cache_key, result_key, run_session
from cinder_shift.sta import SUM_TOLERANCE_PS, Stage, StaPath

from test_mapping import drop_cells

LIB      = PROJECT_ROOT / "lib"
CASES    = PROJECT_ROOT / "tests" / "cases" / "paths"
SG13G2   = LIB / "sg13g2_aged_tt_050mV.lib"
SKY130   = LIB / "sky130_hd_aged_tt_050mV.lib"
EMPTIED  = PROJECT_ROOT / "tests" / "cases" / "mapping" / "sg13g2_emptied_155mV.lib"
XOR      = "sg13g2_xor2_1"
NAND     = "sg13g2_nand3_1"
INV_8    = "sky130_fd_sc_hd__inv_8"
A21OI    = "sky130_fd_sc_hd__a21oi_1"
SHIFT_V  = 0.05
VDD_V    = 1.2


def hand_path(start: str, start_edge: str, hops, end: str, end_edge: str | None = None,
              arrival_ps: float = 300.0) -> StaPath:
    """An OpenSTA path from (instance, cell, from pin, to pin, output edge) hops."""
    stages, edge = [], start_edge
    for instance, cell, from_pin, to_pin, out_edge in hops:
        stages.append(Stage(instance, cell, from_pin, to_pin, edge, out_edge, 100.0, 50.0, 5.0, 100.0))
        edge = out_edge
    return StaPath(start, start_edge, end, end_edge or edge, paths.INPUT_SLEW_PS, arrival_ps, stages)


# carry.v: p = a ^ b, g = !(a b), h = !(p cin), cout = !(g h), s = p ^ cin
THROUGH_XOR = hand_path("a", "rise", [("_0_", XOR, "A", "X", "rise"), ("_2_", NAND, "A", "Y", "fall"),
                                      ("_3_", NAND, "B", "Y", "rise")], "cout")
XOR_FALLING = hand_path("a", "rise", [("_0_", XOR, "A", "X", "fall"), ("_2_", NAND, "A", "Y", "rise"),
                                      ("_3_", NAND, "B", "Y", "fall")], "cout")
AGAINST     = hand_path("a", "rise", [("_1_", NAND, "A", "Y", "rise"), ("_3_", NAND, "A", "Y", "fall")], "cout")


@pytest.fixture(scope="module")
def library() -> written.Library:
    return written.read_library(SG13G2)


@pytest.fixture(scope="module")
def carry(library) -> Netlist:
    netlist = mapping.read_netlist(CASES / "carry.v", "carry")
    mapping.check_netlist(netlist, library)
    return netlist


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def build(kit, tmp_path_factory) -> Path:
    """A build folder holding the aged netlists of both sg13g2 cells."""
    folder = tmp_path_factory.mktemp("ihp-sg13g2")
    for cell in (NAND, XOR):
        build_netlist(kit, cell, folder / "netlists" / f"{cell}.sp", folder / "extract" / cell)
    return folder


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------

@pytest.mark.parametrize("ngspice_ps, passes", [(110.0001, False), (109.9999, True), (89.9999, False), (90.0001, True)])
def test_the_gate_is_ten_percent_either_side(ngspice_ps, passes):
    assert paths.within_gate(100.0, ngspice_ps) is passes


def test_a_slower_ngspice_gives_a_positive_error():
    assert paths.error_pct(100.0, 112.5) == pytest.approx(12.5)
    assert paths.error_pct(100.0, 87.5) == pytest.approx(-12.5)


@pytest.mark.parametrize("sta_ps", [0.0, -50.0])
def test_error_refuses_a_non_positive_opensta_delay(sta_ps):
    with pytest.raises(PathError, match="is not positive"):
        paths.error_pct(sta_ps, 100.0)


# ----------------------------------------------------------------------
# Logic and sensitising vectors
# ----------------------------------------------------------------------

def test_the_carry_case_adds_one_bit(carry, library):
    for a, b, cin in itertools.product((0, 1), repeat=3):
        levels = paths.evaluate(carry, library, {"a": a, "b": b, "cin": cin})
        assert 2 * levels["cout"] + levels["s"] == a + b + cin


def test_the_carry_through_the_xor_is_sensitised_by_b_low_and_cin_high(carry, library):
    assert paths.sensitising_vectors(carry, library, THROUGH_XOR) == [{"b": 0, "cin": 1}]


def test_a_rising_through_a_falling_xor_cannot_change_the_carry(carry, library):
    # b = 1 makes p fall, but a b rises at once and holds cout high
    assert paths.sensitising_vectors(carry, library, XOR_FALLING) == []


def test_edges_against_the_cells_senses_give_no_vector(carry, library):
    assert paths.sensitising_vectors(carry, library, AGAINST) == []


def test_first_true_path_skips_a_false_path_and_counts_it(carry, library):
    found = paths.first_true_path(carry, library, [XOR_FALLING, THROUGH_XOR, AGAINST])
    assert found == (1, THROUGH_XOR, [{"b": 0, "cin": 1}])


def test_first_true_path_takes_a_true_worst_path(carry, library):
    assert paths.first_true_path(carry, library, [THROUGH_XOR, XOR_FALLING])[0] == 0


def test_no_true_path_fails(carry, library):
    with pytest.raises(PathError, match=f"none of OpenSTA's 2 worst paths with {library.name} is sensitised"):
        paths.first_true_path(carry, library, [XOR_FALLING, AGAINST])


# ----------------------------------------------------------------------
# Path nets
# ----------------------------------------------------------------------

def test_path_nets_give_each_net_its_edge(carry):
    assert paths.path_nets(carry, THROUGH_XOR) == [("a", "rise"), ("p", "rise"), ("h", "fall"), ("cout", "rise")]


def test_a_stage_entering_off_the_previous_net_is_refused(carry):
    skipped = hand_path("a", "rise", [("_2_", NAND, "A", "Y", "fall"), ("_3_", NAND, "B", "Y", "rise")], "cout")
    with pytest.raises(PathError, match="enters _2_/A off the net before it"):
        paths.path_nets(carry, skipped)


def test_a_stage_entering_on_the_other_edge_is_refused(carry):
    stages = list(THROUGH_XOR.stages)
    stages[1] = dataclasses.replace(stages[1], from_edge="fall")
    with pytest.raises(PathError, match="enters _2_/A off the net before it"):
        paths.path_nets(carry, dataclasses.replace(THROUGH_XOR, stages=stages))


@pytest.mark.parametrize("endpoint, end_edge", [("s", "rise"), ("cout", "fall")])
def test_a_path_ending_elsewhere_than_its_endpoint_is_refused(carry, endpoint, end_edge):
    moved = dataclasses.replace(THROUGH_XOR, endpoint=endpoint, end_edge=end_edge)
    with pytest.raises(PathError, match=f"ends on \\('cout', 'rise'\\), not on {endpoint} {end_edge}"):
        paths.path_nets(carry, moved)


def test_a_path_through_an_unknown_instance_is_refused(carry):
    stranger = hand_path("a", "rise", [("_9_", NAND, "A", "Y", "fall")], "cout")
    with pytest.raises(PathError, match="names _9_, which the mapped netlist lacks"):
        paths.path_nets(carry, stranger)


# ----------------------------------------------------------------------
# Shifts of each family
# ----------------------------------------------------------------------

def shifted(folder: str, stem: str, kit: str, dvth_v: float) -> written.Library:
    name = f"{stem}_aged_tt_{round(dvth_v * 1000):03d}mV"
    return written.Library(Path(folder) / f"{name}.lib", name, kit, dvth_v, {})


def family(folder: str, stem: str, kit: str) -> list[written.Library]:
    return [shifted(folder, stem, kit, mv / 1000) for mv in paths.GATE_SHIFTS_MV]


def test_a_family_missing_155_mv_fails_naming_it():
    libraries = [shifted("lib", "sg13g2", "ihp-sg13g2", 0.0), shifted("lib", "sg13g2", "ihp-sg13g2", 0.05)]
    with pytest.raises(PathError, match="^ihp-sg13g2 lib/sg13g2_aged: no library at 155 mV;"):
        paths.check_shifts(libraries)


def test_complete_families_pass_and_an_incomplete_one_beside_them_fails():
    complete = family("lib", "sg13g2", "ihp-sg13g2") + family("lib", "sky130_hd", "sky130A")
    paths.check_shifts(complete)
    incomplete = family("lib", "sg13g2", "ihp-sg13g2") + [shifted("lib/ci", "sky130_hd", "sky130A", 0.155)]
    with pytest.raises(PathError, match="^sky130A lib/ci/sky130_hd_aged: no library at 0 mV, 50 mV;"):
        paths.check_shifts(incomplete)


def test_a_family_is_one_stem_of_one_kit_in_one_folder():
    # lib/ci's lone 155 mV library is a family of its own beside lib's
    with pytest.raises(PathError, match="^sky130A lib/ci/sky130_hd_aged: no library at 0 mV, 50 mV;"):
        paths.check_shifts(family("lib", "sky130_hd", "sky130A") + [shifted("lib/ci", "sky130_hd", "sky130A", 0.155)])
    with pytest.raises(PathError, match="^nokit lib/sky130_hd_aged: no library at 0 mV, 50 mV;"):
        paths.check_shifts(family("lib", "sky130_hd", "sky130A") + [shifted("lib", "sky130_hd", "nokit", 0.155)])


# ----------------------------------------------------------------------
# Mappings of each library
# ----------------------------------------------------------------------

def without(source: Path, cells: list[str], folder: Path, listed: bool = True) -> Path:
    """A copy of a committed library without the named cells, each listed as left out unless told."""
    text = drop_cells(source.read_text(), cells)
    if listed:
        lines = "".join(f"   Left out: {cell}, its fit misses the arc bound (a stand-in).\n" for cell in cells)
        text = text.replace("\n*/\n", f"\n{lines}*/\n", 1)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source.name
    path.write_text(text)
    return path


@pytest.mark.parametrize("source, ci_cells", [(SKY130, (INV_8, A21OI)), (SG13G2, (NAND,))], ids=["sky130", "sg13g2"])
def test_a_full_library_is_timed_on_its_own_and_the_ci_samples_cells(source, ci_cells):
    library = written.read_library(source)
    assert paths.plan_mappings(library, str(source)) == ([(paths.OWN, None), (paths.CI_SAMPLE, ci_cells)], None)


@pytest.mark.parametrize("name", ["sky130_hd_aged_tt_000mV.lib", "sg13g2_aged_tt_050mV.lib"])
def test_a_ci_sample_library_has_one_mapping_serving_both(name):
    library = written.read_library(LIB / "ci" / name)
    assert paths.plan_mappings(library, name) == ([(paths.BOTH, None)], None)


@pytest.fixture(scope="module")
def without_inv_8(tmp_path_factory) -> SimpleNamespace:
    """The full sky130 library with inv_8 left out and listed, mapped and timed in OpenSTA."""
    folder = tmp_path_factory.mktemp("without_inv_8")
    path = without(SKY130, [INV_8], folder / "lib")
    timings, absent = paths.time_library(load_kit("sky130A"), path, folder / "sky130A", str(path))
    return SimpleNamespace(path=path, library=written.read_library(path), timings=timings, absent=absent,
                           build=folder / "sky130A")


def test_a_library_without_inv_8_maps_the_ci_sample_onto_a21oi_1_alone(without_inv_8):
    plan, absent = paths.plan_mappings(without_inv_8.library, str(without_inv_8.path))
    assert (plan, absent) == ([(paths.OWN, None), (paths.CI_SAMPLE, (A21OI,))], None)
    rules = mapping.map_rules("sky130A", without_inv_8.library, (A21OI,))
    assert {gate: rule.cell for gate, rule in rules.rules.items()} == {"NAND": "a21oi_1", "NOT": "a21oi_1",
                                                                       "AOI3": "a21oi_1"}


def test_the_a21oi_1_mapping_is_timed_beside_the_own_one(without_inv_8):
    own, sample = without_inv_8.timings
    assert (own.mapping, sample.mapping, without_inv_8.absent) == (paths.OWN, paths.CI_SAMPLE, None)
    assert {instance.cell for instance in sample.netlist.instances} == {A21OI}
    assert {instance.cell for instance in own.netlist.instances} - {A21OI}
    assert set(sample.path_cells) == {A21OI}
    assert abs(sample.table_ps - sample.sta.arrival_ps) <= SUM_TOLERANCE_PS


def test_the_two_mappings_keep_their_files_apart(without_inv_8):
    folder = without_inv_8.build / "paths" / without_inv_8.library.name
    own = mapping.read_netlist(folder / "adder4.v")
    sample = mapping.read_netlist(folder / "ci_sample" / "adder4.v")
    assert {instance.cell for instance in sample.instances} == {A21OI}
    assert {instance.cell for instance in own.instances} != {A21OI}
    assert (folder / "sta.txt").is_file() and (folder / "ci_sample" / "sta.txt").is_file()


def test_a_library_holding_a_ci_cell_but_no_complete_set_fails_naming_it(tmp_path):
    path = without(SKY130, [A21OI], tmp_path)
    with pytest.raises(mapping.MappingError, match=f"sky130_hd_aged_tt_050mV \\({path}\\) holds no complete set"):
        paths.plan_mappings(written.read_library(path), str(path))


@pytest.mark.parametrize("case, pending", [
    ("emptied", "sg13g2_ci:liberty:sg13g2_nand3_1/*/present"),
    ("full",    "sg13g2_aged:liberty:sg13g2_nand3_1/*/present"),
])
def test_a_library_with_none_of_the_ci_cells_has_no_row_and_names_the_pending_row(case, pending, tmp_path):
    path = EMPTIED if case == "emptied" else without(SG13G2, [NAND], tmp_path)
    library = written.read_library(path)
    plan, absent = paths.plan_mappings(library, str(path))
    assert plan == []
    assert absent == {"source": str(path), "kit": "ihp-sg13g2", "library": library.name, "dvth_v": library.dvth_v,
                      "cells": [NAND], "pending": [pending]}
    assert paths.absent_note(absent) == (f"{path}: no row of the CI sample's mapping, its cells left out and "
                                         f"pending: {NAND} ({pending})")


def test_a_library_lacking_the_ci_cells_without_listing_them_fails_mapping(tmp_path):
    path = without(SG13G2, [NAND], tmp_path, listed=False)
    with pytest.raises(mapping.MappingError, match="holds no complete set"):
        paths.plan_mappings(written.read_library(path), str(path))


def test_a_library_mapping_its_own_cells_but_no_ci_cell_has_its_own_row_only(tmp_path, monkeypatch):
    # the rules give sg13g2 no CI cell off the NAND list, so xor2_1 stands in for one
    monkeypatch.setattr(paths, "ci_sample_mapping_cells", lambda kit: [XOR])
    path = without(SG13G2, [XOR], tmp_path)
    plan, absent = paths.plan_mappings(written.read_library(path), str(path))
    assert plan == [(paths.OWN, None)]
    assert absent["pending"] == ["sg13g2_aged:liberty:sg13g2_xor2_1/*/present"]


def test_a_ci_cell_missing_unlisted_from_a_library_that_maps_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ci_sample_mapping_cells", lambda kit: [XOR])
    path = without(SG13G2, [XOR], tmp_path, listed=False)
    with pytest.raises(PathError, match=f"does not list {XOR} as left out"):
        paths.plan_mappings(written.read_library(path), str(path))


@pytest.mark.parametrize("source, expected", [
    (SKY130,                                "sky130_hd_aged"),
    (SG13G2,                                "sg13g2_aged"),
    (LIB / "ci" / "sky130_hd_aged_tt_050mV.lib", "sky130_hd_ci"),
    (LIB / "ci" / "sg13g2_aged_tt_050mV.lib",    "sg13g2_ci"),
    (EMPTIED,                               "sg13g2_ci"),
], ids=["sky130", "sg13g2", "sky130-ci", "sg13g2-ci", "sg13g2-ci-emptied"])
def test_the_configuration_follows_the_cells_held_or_left_out(source, expected):
    assert paths.configuration(written.read_library(source)) == expected


def test_a_full_library_leaving_out_every_cell_off_the_ci_list_stays_full(tmp_path):
    assert paths.configuration(written.read_library(without(SG13G2, [XOR], tmp_path))) == "sg13g2_aged"


@pytest.mark.parametrize("kind, label, folder, stem", [
    (paths.OWN,       "x.lib, own mapping",               "",           ""),
    (paths.CI_SAMPLE, "x.lib, CI sample's mapping",       "/ci_sample", "_ci_sample"),
    (paths.BOTH,      "x.lib, own mapping = CI sample's", "",           ""),
], ids=["own", "ci-sample", "both"])
def test_each_mapping_has_its_label_folder_and_deck_names(kind, label, folder, stem, library, carry, tmp_path):
    timing = PathTiming("x.lib", library, mapping.map_rules(library.kit, library), carry, THROUGH_XOR, 300.0, 300.0,
                        0, [{}], mapping=kind)
    assert timing.label == label
    assert (timing.row()["label"], timing.row()["mapping"], timing.row()["source"]) == (label, kind, "x.lib")
    assert paths.work_folder(tmp_path, library, kind) == Path(f"{tmp_path}/paths/{library.name}{folder}")
    assert paths.deck_stem(library, kind) == library.name + stem


# ----------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------

# a through nand3_1 as NOT (B, C high), b through xor2_1 as a buffer (B low)
TIED = Netlist("tied", ["a", "b"], ["y", "z"], [
    Instance("_0_", NAND, {"A": "a", "B": HIGH, "C": HIGH, "Y": "y"}),
    Instance("_1_", XOR,  {"A": "b", "B": LOW, "X": "z"}),
])
ONE_STAGE = hand_path("a", "rise", [("_0_", NAND, "A", "Y", "fall")], "y", arrival_ps=60.0)


@pytest.fixture(scope="module")
def tied(kit, library, build) -> SimpleNamespace:
    text = paths.spice_netlist(kit, TIED, build / "netlists")
    netlist_file = build / "tied.sp"
    netlist_file.write_text(text)
    return SimpleNamespace(text=text, lines=text.splitlines(), file=netlist_file)


def tied_deck(kit, library, tied, level: int) -> tuple[list[str], set]:
    deck, expected = paths.render_path_deck(kit, TIED, ONE_STAGE, [(0, {"b": level})], SHIFT_V)
    return deck.splitlines(), expected


def test_the_spice_netlist_holds_each_cell_once_and_the_top(tied):
    assert [line.split()[1] for line in tied.lines if line.lower().startswith(".subckt")] == [NAND, XOR, "tied"]
    assert ".subckt tied a b y z vdd vss" in tied.lines
    assert tied.lines[-1] == ".ends tied"


def test_ties_join_the_supply_nodes_and_never_a_signal(tied):
    # nand3_1 ports Y A B C VDD VSS, xor2_1 ports X A B VDD VSS
    assert "X_0_ y a vdd vdd vdd vss sg13g2_nand3_1" in tied.lines
    assert "X_1_ z b vss vdd vss sg13g2_xor2_1" in tied.lines
    assert "1'b" not in tied.text


def test_the_path_deck_drives_every_input_and_loads_every_output(kit, library, tied):
    lines, _ = tied_deck(kit, library, tied, 0)
    assert "Xadder a b y z vdd vss tied" in lines
    for line in ["Vsupply_vdd vdd 0 1.2", "Vsupply_vss vss 0 0",
                 "Vin_a a 0 pwl(0 0 1 0)", "Vin_b b 0 pwl(0 0 1 0)",
                 "Cload_y y 0 5.000000e-15", "Cload_z z 0 5.000000e-15",
                 '.include "tied.sp"', "foreach dvth_v 0.0500", "alterparam dvth_pmos = $dvth_v"]:
        assert line in lines, line


@pytest.mark.parametrize("level", [0, 1])
def test_the_side_input_holds_its_vector_and_the_start_ramps(kit, library, tied, level):
    lines, _ = tied_deck(kit, library, tied, level)
    assert f"* vector 0: b={level}" in lines
    held = next(line for line in lines if line.startswith("alter @vin_b[pwl]")).split()
    ramp = next(line for line in lines if line.startswith("alter @vin_a[pwl]")).split()
    assert {float(word) for word in held[5:-1:2]} == {level * VDD_V}
    assert (float(ramp[5]), float(ramp[-2])) == (0.0, VDD_V)


def test_the_path_deck_measures_the_start_rising_to_the_end_falling(kit, library, tied):
    lines, expected = tied_deck(kit, library, tied, 0)
    assert "meas tran d0 trig v(a) val=0.6 rise=1 targ v(y) val=0.6 fall=LAST" in lines
    assert "meas tran t0 trig v(y) val=0.96 fall=LAST targ v(y) val=0.24 fall=LAST" in lines
    assert expected == {result_key("path", "a_to_y", 0, "fall", 0, 0, SHIFT_V),
                        result_key("settle", "a_to_y", 0, "fall", 0, 0, SHIFT_V)}


# ----------------------------------------------------------------------
# One stage in ngspice, path deck against arc deck
# ----------------------------------------------------------------------

INVERTER = Netlist("inverter", ["a"], ["y"], [Instance("_0_", NAND, {"A": "a", "B": HIGH, "C": HIGH, "Y": "y"})])


@pytest.fixture(scope="module")
def one_stage(kit, library, build) -> SimpleNamespace:
    """The nand3_1 NOT at 100 ps and 5 fF, once in a path deck and once in its arc deck."""
    provisional = hand_path("a", "rise", [("_0_", NAND, "A", "Y", "fall")], "y")
    stages = sta.table_sum(library, INVERTER, provisional, paths.INPUT_SLEW_PS * 1e-12, paths.OUTPUT_LOAD_FF * 1e-15)
    path = dataclasses.replace(provisional, arrival_ps=stages[0].delay_s * 1e12)

    # path deck, its netlist in its run folder as simulate_path places it
    name = f"{library.name}_0"
    run_dir = build / "runs" / "paths" / name
    run_dir.mkdir(parents=True)
    netlist_file = run_dir / "inverter.sp"
    netlist_file.write_text(paths.spice_netlist(kit, INVERTER, build / "netlists"))
    deck, expected = paths.render_path_deck(kit, INVERTER, path, [(0, {})], library.dvth_v)
    session = Session(name, deck, netlist_file.resolve(), run_dir, expected, 1)
    path_results = run_session(session, kit, build / "cache").results

    # arc deck of the sweep at the same point and shift
    job = cell_job(kit, NAND, build / "netlists" / f"{NAND}.sp")
    group = next(group for group in job.groups if group.name == "A_to_Y")
    point = Point(0, 0, paths.INPUT_SLEW_PS * 1e-12, paths.OUTPUT_LOAD_FF * 1e-15)
    (plan,) = plan_decks(job, group, [point], [library.dvth_v], "arc", False, kit.session_transients)
    arc_results = run_session(session_for(job, plan, build), kit, build / "cache").results
    return SimpleNamespace(path=path, path_results=path_results, arc_results=arc_results)


def test_a_rising_input_of_the_not_gives_a_falling_output(one_stage):
    delays = [result for result in one_stage.path_results if result.kind == "path"]
    (settle,) = [result for result in one_stage.path_results if result.kind == "settle"]
    assert [result.edge for result in delays] == ["fall"]
    assert settle.first == pytest.approx(VDD_V, abs=0.01)
    assert settle.second == pytest.approx(0.0, abs=0.01)


def test_the_path_deck_meets_the_arc_deck_within_one_percent(one_stage):
    (path_delay,) = [result.first for result in one_stage.path_results if result.kind == "path"]
    (arc_delay,) = [result.first for result in one_stage.arc_results if (result.kind, result.edge) == ("delay", "fall")]
    assert path_delay == pytest.approx(arc_delay, rel=0.01)


def test_the_one_stage_path_meets_its_library_within_the_gate(one_stage):
    (path_delay,) = [result.first for result in one_stage.path_results if result.kind == "path"]
    assert paths.within_gate(one_stage.path.arrival_ps, path_delay * 1e12)


def test_simulate_path_gives_the_path_decks_delay_from_the_cache(kit, library, build, one_stage):
    timing = PathTiming("inverter", library, None, INVERTER, one_stage.path, one_stage.path.arrival_ps,
                        one_stage.path.arrival_ps, 0, [{}])
    cached = sorted((build / "cache").iterdir())
    paths.simulate_path(kit, timing, build)
    (path_delay,) = [result.first for result in one_stage.path_results if result.kind == "path"]
    assert (timing.vectors, timing.worst_vector) == (1, {})
    assert timing.ngspice_ps == pytest.approx(path_delay * 1e12, rel=1e-9)
    assert sorted((build / "cache").iterdir()) == cached


def test_the_ci_samples_mapping_keeps_its_folders_and_reads_the_same_run(kit, library, build, one_stage):
    timing = PathTiming("inverter", library, None, INVERTER, one_stage.path, one_stage.path.arrival_ps,
                        one_stage.path.arrival_ps, 0, [{}], mapping=paths.CI_SAMPLE)
    cached = sorted((build / "cache").iterdir())
    paths.simulate_path(kit, timing, build)
    (path_delay,) = [result.first for result in one_stage.path_results if result.kind == "path"]
    assert (build / "paths" / library.name / "ci_sample" / "inverter.sp").is_file()
    assert (build / "runs" / "paths" / f"{library.name}_ci_sample_0" / "inverter.sp").is_file()
    assert timing.sessions == {str(build / "cache"): 1}
    assert sorted((build / "cache").iterdir()) == cached
    assert timing.ngspice_ps == pytest.approx(path_delay * 1e12, rel=1e-9)
    assert timing.edge == "measured"


# ----------------------------------------------------------------------
# Run keys, by what a session simulates
# ----------------------------------------------------------------------

def other_build(build: Path, folder: Path, changed: str | None = None) -> Path:
    """A second build holding the same cell netlists, one of them with a line added."""
    for cell in (NAND, XOR):
        text = (build / "netlists" / f"{cell}.sp").read_text()
        (folder / "netlists").mkdir(parents=True, exist_ok=True)
        (folder / "netlists" / f"{cell}.sp").write_text(text + ("* edited\n" if cell == changed else ""))
    return folder


def run_keys(kit, library, build: Path, side: dict | None = None, mapping: str = paths.OWN) -> list[str]:
    timing = PathTiming(library.name, library, None, TIED, ONE_STAGE, 60.0, 60.0, 0, [side or {"b": 0}],
                        mapping=mapping)
    return [cache_key(session, kit) for session in paths.path_sessions(kit, timing, build)]


def test_two_libraries_and_builds_share_the_run_key_of_one_simulation(kit, library, build, tmp_path):
    renamed = dataclasses.replace(library, name="sg13g2_other_tt_050mV")
    elsewhere = other_build(build, tmp_path / "elsewhere")
    first = run_keys(kit, library, build)
    assert run_keys(kit, renamed, elsewhere, mapping=paths.CI_SAMPLE) == first
    assert len(first) == 1
    assert (elsewhere / "runs" / "paths" / "sg13g2_other_tt_050mV_ci_sample_0" / "tied.sp").is_file()


@pytest.mark.parametrize("cell", [NAND, XOR])
def test_a_cell_netlist_of_other_content_gives_another_key(kit, library, build, tmp_path, cell):
    assert run_keys(kit, library, other_build(build, tmp_path / "edited", cell)) != run_keys(kit, library, build)


@pytest.mark.parametrize("sides", [({"b": 0}, {"b": 1}), ({"b": 1}, {"b": 0})], ids=["0-1", "1-0"])
def test_another_vector_gives_another_key(kit, library, build, tmp_path, sides):
    first, second = sides
    assert run_keys(kit, library, build, first) != run_keys(kit, library, other_build(build, tmp_path / "b"), second)


@pytest.mark.parametrize("shifts", [(0.05, 0.155), (0.155, 0.05), (0.05, 0.0501)], ids=["50-155", "155-50", "50-50.1"])
def test_another_shift_gives_another_key(kit, library, build, tmp_path, shifts):
    first, second = (dataclasses.replace(library, dvth_v=shift) for shift in shifts)
    assert run_keys(kit, first, build) != run_keys(kit, second, other_build(build, tmp_path / "shifted"))


def test_the_path_deck_names_no_library_and_no_folder(kit, library, build):
    timing = PathTiming(library.name, library, None, TIED, ONE_STAGE, 60.0, 60.0, 0, [{"b": 0}])
    (session,) = paths.path_sessions(kit, timing, build)
    assert library.name not in session.deck and str(build) not in session.deck
    assert library.name not in session.netlist.read_text()
    assert session.deck.splitlines()[0] == "* cinder-shift path deck tied a_to_y"


# ----------------------------------------------------------------------
# Runs read from another build
# ----------------------------------------------------------------------

def test_a_run_of_another_build_is_read_and_never_copied(kit, library, build, one_stage, tmp_path):
    elsewhere = other_build(build, tmp_path / "elsewhere")
    timing = PathTiming("inverter", library, None, INVERTER, one_stage.path, one_stage.path.arrival_ps,
                        one_stage.path.arrival_ps, 0, [{}])
    paths.simulate_path(kit, timing, elsewhere, [build / "cache"])
    (path_delay,) = [result.first for result in one_stage.path_results if result.kind == "path"]
    assert timing.sessions == {str(build / "cache"): 1}
    assert timing.ngspice_ps == pytest.approx(path_delay * 1e12, rel=1e-9)
    assert not (elsewhere / "cache").exists()
    assert paths.session_counts([timing]) == f"path sessions: 1, 0 run in ngspice, 1 read from {build / 'cache'}"


def test_the_caches_of_another_build_are_each_kits(tmp_path):
    for name in ("sky130A", "ihp-sg13g2"):
        (tmp_path / "ci" / name / "cache").mkdir(parents=True)
    assert paths.run_caches([tmp_path / "ci"], ["ihp-sg13g2"]) == {"ihp-sg13g2": [tmp_path / "ci" / "ihp-sg13g2" /
                                                                                   "cache"]}


@pytest.mark.parametrize("made, missing", [(None, ""), ("", "sky130A/cache"), ("sky130A", "ihp-sg13g2/cache"),
                                           ("ihp-sg13g2", "sky130A/cache")],
                         ids=["no-build", "no-kit", "sky130-only", "sg13g2-only"])
def test_a_missing_cache_folder_to_read_from_fails_naming_it(tmp_path, made, missing):
    if made is not None:
        (tmp_path / "ci" / made / ("cache" if made else "")).mkdir(parents=True)
    with pytest.raises(PathError, match=f"^{tmp_path / 'ci' / missing} not found, so no path run can be "
                                        f"read from it; run cinder-shift --build {tmp_path / 'ci'} paths first$"):
        paths.run_caches([tmp_path / "ci"], ["sky130A", "ihp-sg13g2"])


def test_a_missing_build_to_read_from_fails_where_no_kit_is_timed(tmp_path):
    with pytest.raises(PathError, match=f"^{tmp_path / 'ci'} not found"):
        paths.run_caches([tmp_path / "ci"], [])


def test_the_gate_fails_on_a_missing_cache_folder_before_any_mapping(kit, tmp_path):
    with pytest.raises(PathError, match="not found, so no path run can be read from it"):
        paths.check_libraries({kit.name: kit}, [LIB / f"sg13g2_aged_tt_{mv}mV.lib" for mv in ("000", "050", "155")],
                              tmp_path, 2, [tmp_path / "ci"])
    assert not (tmp_path / kit.name).exists()


# ----------------------------------------------------------------------
# Report and gate problems
# ----------------------------------------------------------------------

HEADER = "| LIBRARY | mapping | dVth (mV) | OpenSTA (ps) | ngspice (ps) | error (%) | path |"


@pytest.fixture(scope="module")
def reported(carry) -> dict[str, dict]:
    """Rows of one path missing the gate by 12% and one whose table sum is 0.06 ps off."""
    rows = {}
    for name, ngspice_ps, table_ps in [("miss", 336.0, 300.0), ("off", 310.0, 300.06)]:
        label = f"lib/sg13g2_aged_tt_{'000' if name == 'miss' else '050'}mV"
        library = written.read_library(PROJECT_ROOT / f"{label}.lib")
        timing = PathTiming(label, library, mapping.map_rules(library.kit, library), carry, THROUGH_XOR,
                            table_ps, THROUGH_XOR.arrival_ps, 0, [{"b": 0, "cin": 1}], 1, ngspice_ps,
                            ngspice_ps, {"b": 0, "cin": 1}, edge="measured")
        rows[name] = timing.row()
    return rows


def test_a_row_holds_the_figures_of_its_timing(reported):
    row = reported["miss"]
    assert (row["label"], row["source"], row["mapping"]) == ("lib/sg13g2_aged_tt_000mV, own mapping",
                                                             "lib/sg13g2_aged_tt_000mV", "own")
    assert (row["library"], row["kit"], row["dvth_v"], row["edge"]) == ("sg13g2_aged_tt_000mV", "ihp-sg13g2", 0.0,
                                                                        "measured")
    assert (row["sta_ps"], row["ngspice_ps"], row["table_ps"]) == (300.0, 336.0, 300.0)
    assert row["error_pct"] == pytest.approx(12.0)
    assert row["passed"] is False
    assert (row["path_ends"], row["stages"], row["path_cells"]) == ("a rise to cout rise", 3, [NAND, XOR])
    assert row["cell_counts"] == {NAND: 3, XOR: 2}
    assert row["worst_vector"] == {"b": 0, "cin": 1}


@pytest.mark.parametrize("order", [("miss", "off"), ("off", "miss")])
def test_the_report_gives_one_row_per_library_under_the_header(reported, order, tmp_path):
    out = tmp_path / "paths.md"
    paths.write_report([reported[name] for name in order], out, 2)
    lines = out.read_text().splitlines()
    assert lines.count(HEADER) == 1
    start = lines.index(HEADER) + 2
    rows = lines[start:lines.index("", start)]
    assert [row.split(" | ")[0] for row in rows] == [f"| {reported[name]['source']}" for name in order]
    assert ("| lib/sg13g2_aged_tt_000mV | own | 0 | 300.000 | 336.000 | +12.00 | "
            "a rise, xor2_1 A-X, nand3_1 A-Y, nand3_1 B-Y, cout rise |") in rows


@pytest.mark.parametrize("order", [("miss", "off"), ("off", "miss")])
def test_gate_problems_name_the_miss_and_the_table_sum(reported, order):
    problems = paths.gate_problems([reported[name] for name in order])
    expected = {
        "miss": "lib/sg13g2_aged_tt_000mV, own mapping: ngspice 336.000 ps against OpenSTA 300.000 ps, +12.00%, "
                "past 10%",
        "off":  f"lib/sg13g2_aged_tt_050mV, own mapping: table sum 300.060 ps against OpenSTA 300.000 ps, "
                f"past {SUM_TOLERANCE_PS} ps",
    }
    assert problems == [expected[name] for name in order]


@pytest.fixture(scope="module")
def both(reported) -> list[dict]:
    """The missed row on its own mapping, and a CI sample's row of the same library within the gate."""
    own = reported["miss"]
    sample = dict(own, mapping=paths.CI_SAMPLE, label=f"{own['source']}, CI sample's mapping", ngspice_ps=305.0,
                  error_pct=paths.error_pct(300.0, 305.0), passed=True)
    return [own, sample]


ABSENT = {"source": "sg13g2_aged_tt_155mV (build)", "kit": "ihp-sg13g2", "library": "sg13g2_aged_tt_155mV",
          "dvth_v": 0.155, "cells": [NAND], "pending": ["sg13g2_aged:liberty:sg13g2_nand3_1/*/present"]}
SECTIONS = ["| LIBRARY | mapping | gates |", HEADER, "| LIBRARY | mapping | dVth (mV) | OpenSTA (ps) | table sum (ps)",
            "| LIBRARY | mapping | dVth (mV) | false paths |"]


def report(rows, tmp_path, absent=()) -> list[str]:
    out = tmp_path / "paths.md"
    paths.write_report(rows, out, 2, absent)
    return out.read_text().splitlines()


def test_every_section_gives_each_rows_mapping(both, tmp_path):
    lines = report(both, tmp_path) + [""]
    for header in SECTIONS:
        start = next(number for number, line in enumerate(lines) if line.startswith(header)) + 2
        rows = lines[start:lines.index("", start)]
        assert [row.split(" | ")[:2] for row in rows] == [["| lib/sg13g2_aged_tt_000mV", "own"],
                                                          ["| lib/sg13g2_aged_tt_000mV", "CI sample"]], header


def test_the_verdict_names_the_mapping_that_missed(both, tmp_path):
    lines = report(both, tmp_path)
    assert any(line.startswith("1 of 2 paths miss the 10% gate: lib/sg13g2_aged_tt_000mV, own mapping (+12.00%)")
               for line in lines)


def test_the_report_names_the_pending_row_of_a_library_without_a_ci_row(both, tmp_path):
    lines = report(both, tmp_path, [ABSENT])
    assert ("| sg13g2_aged_tt_155mV (build) | 155 | no | nand3_1 | sg13g2_aged:liberty:sg13g2_nand3_1/*/present |"
            in lines)


def test_the_report_says_so_where_every_library_has_both_rows(both, tmp_path):
    lines = report(both, tmp_path)
    assert "Every library holds some of the CI sample's cells, so each is timed on both mappings." in lines
    assert not any("pending row" in line for line in lines)


def test_the_introduction_gives_the_kits_input_edge_and_ci_cells(both, tmp_path):
    text = "\n".join(report(both, tmp_path))
    assert "at the same 100 ps slew (the measured driver waveform for ihp-sg13g2)" in text
    assert "those of the CI sample's cells that it holds (nand3_1 on ihp-sg13g2)" in text


@pytest.mark.parametrize("edge", ["", "sawtooth"], ids=["not-recorded", "unknown"])
def test_a_row_without_a_known_input_edge_fails_the_report(both, edge, tmp_path):
    with pytest.raises(PathError, match=f"records input edge '{edge}', which is not known"):
        report([dict(both[0], edge=edge)], tmp_path)


def test_gate_problems_cover_the_ci_samples_mapping(both):
    missed = dict(both[1], ngspice_ps=340.0, error_pct=paths.error_pct(300.0, 340.0), passed=False)
    assert paths.gate_problems([missed]) == [
        "lib/sg13g2_aged_tt_000mV, CI sample's mapping: ngspice 340.000 ps against OpenSTA 300.000 ps, +13.33%, "
        "past 10%"]


# ----------------------------------------------------------------------
# Window of a path run
# ----------------------------------------------------------------------

RAMP_THRESHOLDS = SimpleNamespace(edge_s=lambda slew_s, rising: 2 * slew_s,
                                  edge_lead_s=lambda slew_s, rising: slew_s)


def test_arrivals_a_fraction_of_a_picosecond_apart_share_one_window():
    full = paths.path_timeline(RAMP_THRESHOLDS, 100e-12, True, 2336.307e-12)
    sample = paths.path_timeline(RAMP_THRESHOLDS, 100e-12, True, 2336.854e-12)
    assert full == sample
    # 20 ps lead, 200 ps edge, 1 ns settling and three windows of 2.4 ns
    assert full.stop_s == pytest.approx(20e-12 + 200e-12 + 1e-9 + 3 * 2.4e-9)
    assert full.step_s == pytest.approx(2.4e-9 / paths.POINTS_PER_PATH)


@pytest.mark.parametrize("arrival_ps, window_ps", [(2400.0, 2400.0), (2400.01, 2500.0), (2399.99, 2400.0)])
def test_window_is_the_arrival_rounded_up_to_its_grid(arrival_ps, window_ps):
    times = paths.path_timeline(RAMP_THRESHOLDS, 100e-12, False, arrival_ps * 1e-12)
    assert times.step_s == pytest.approx(window_ps * 1e-12 / paths.POINTS_PER_PATH)
    assert times.step_s * paths.POINTS_PER_PATH >= arrival_ps * 1e-12


@pytest.mark.parametrize("arrival_s", [0.0, -1e-12])
def test_window_of_no_arrival_fails(arrival_s):
    with pytest.raises(PathError, match="is not positive"):
        paths.path_timeline(RAMP_THRESHOLDS, 100e-12, True, arrival_s)
