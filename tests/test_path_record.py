# ----------------------------------------------------------------------
# test_path_record.py  recorded path misses, write and the library gate
# ----------------------------------------------------------------------

import json
from pathlib import Path
from types import SimpleNamespace

import pytest

from cinder_shift import PROJECT_ROOT, cli, paths, written
from cinder_shift.holdout import file_hash
from cinder_shift.kit import load_kit
from cinder_shift.liberty import write_library
from cinder_shift.mapping import MappingError
from cinder_shift.netlist import build_netlist
from cinder_shift.paths import PathError

from test_liberty import database

CI       = PROJECT_ROOT / "lib" / "ci"
FRESH    = CI / "sg13g2_aged_tt_000mV.lib"
SHIFTED  = CI / "sg13g2_aged_tt_050mV.lib"
KIT      = "ihp-sg13g2"
NAND     = "sg13g2_nand3_1"
XOR      = "sg13g2_xor2_1"
FIT      = written.read_library(SHIFTED).fit_hash

# the CI sample's adder path at 155 mV, as paths.json records it
MISSED = {
    "label":      "sg13g2_aged_tt_155mV (build/ci), own mapping = CI sample's",
    "source":     "sg13g2_aged_tt_155mV (build/ci)",
    "mapping":    "own = CI sample",
    "kit":        KIT,
    "edge":       "ramp",
    "library":    "sg13g2_aged_tt_155mV",
    "dvth_v":     0.155,
    "sta_ps":     1081.44,
    "ngspice_ps": 1216.08,
    "table_ps":   1081.44,
    "error_pct":  12.45,
    "passed":     False,
    "path":       "b[0] rise, ..., sum[3] rise",
    "path_ends":  "b[0] rise to sum[3] rise",
    "stages":     14,
    "path_cells": [NAND],
}
REASON = ("its timed path misses the 10% gate at 155 mV, ngspice 1216.08 ps against OpenSTA 1081.44 ps "
          "(+12.45%) from b[0] rise to sum[3] rise through 14 cells")


def at(dvth_v: float, passed: bool = False, cells: tuple[str, ...] = (NAND,), mapping: str = paths.BOTH) -> dict:
    mv = round(dvth_v * 1000)
    source = f"sg13g2_aged_tt_{mv:03d}mV (build/ci)"
    return dict(MISSED, label=f"{source}, {paths.MAPPING_LABELS[mapping]}", source=source, mapping=mapping,
                library=f"sg13g2_aged_tt_{mv:03d}mV", dvth_v=dvth_v, passed=passed, path_cells=list(cells))


def write_record(folder: Path, rows: list[dict], **keys) -> Path:
    record = {"kit": KIT, "build": str(folder.parent), "rows": rows, "no_ci_sample": []}
    if (folder / "fit.json").is_file():
        record |= {"fit_hash": file_hash(folder / "fit.json"), "holdout_hash": file_hash(folder / "holdout.json")}
    record |= keys
    path = folder / paths.RECORD
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


@pytest.fixture
def kit_folder(tmp_path) -> Path:
    """A kit build whose fit and held-out files are stand-ins; only their hashes count."""
    folder = tmp_path / KIT
    folder.mkdir()
    (folder / "fit.json").write_text('{"stand-in": "fit"}\n')
    (folder / "holdout.json").write_text('{"stand-in": "holdout"}\n')
    return folder


# ----------------------------------------------------------------------
# Miss reason
# ----------------------------------------------------------------------

def test_the_reason_names_shift_delays_error_ends_and_stages():
    assert paths.miss_reason(MISSED) == REASON


def test_the_reason_names_the_ci_samples_mapping_where_it_missed():
    reason = paths.miss_reason(dict(MISSED, mapping=paths.CI_SAMPLE))
    assert reason.startswith("its timed path misses the 10% gate at 155 mV on the CI sample's mapping, ngspice ")


def test_a_faster_ngspice_gives_a_negative_error_in_the_reason():
    fast = dict(MISSED, ngspice_ps=946.26, error_pct=-12.5, dvth_v=0.05)
    assert "at 50 mV, ngspice 946.26 ps against OpenSTA 1081.44 ps (-12.50%)" in paths.miss_reason(fast)


# ----------------------------------------------------------------------
# Cells left out by a record
# ----------------------------------------------------------------------

def test_a_missed_row_leaves_its_path_cells_out_at_its_shift(kit_folder):
    write_record(kit_folder, [at(0.0, True), at(0.05, True), at(0.155, cells=(NAND, XOR))])
    assert paths.path_left_out(kit_folder, 0.155) == ({NAND: REASON, XOR: REASON}, None)


def test_no_cell_is_left_out_at_a_shift_whose_row_passed(kit_folder):
    write_record(kit_folder, [at(0.0, True), at(0.05, True), at(0.155)])
    assert paths.path_left_out(kit_folder, 0.05) == ({}, None)


@pytest.mark.parametrize("key", ["fit_hash", "holdout_hash"])
def test_a_record_of_another_run_leaves_nothing_out_and_warns(kit_folder, key):
    write_record(kit_folder, [at(0.155)], **{key: "0123456789abcdef"})
    left_out, warning = paths.path_left_out(kit_folder, 0.155)
    assert left_out == {}
    assert warning == f"{kit_folder / paths.RECORD} belongs to another fit or held-out run; its verdicts are not used"


def test_an_edited_fit_makes_the_record_stale(kit_folder):
    write_record(kit_folder, [at(0.155)])
    (kit_folder / "fit.json").write_text('{"stand-in": "fit again"}\n')
    left_out, warning = paths.path_left_out(kit_folder, 0.155)
    assert left_out == {}
    assert "belongs to another fit or held-out run" in warning


def test_a_missing_record_leaves_nothing_out_and_warns(kit_folder):
    assert paths.path_left_out(kit_folder, 0.155) == ({}, f"no timed path is recorded in {kit_folder / paths.RECORD}")


def test_a_record_without_its_held_out_file_warns(kit_folder):
    write_record(kit_folder, [at(0.155)])
    (kit_folder / "holdout.json").unlink()
    left_out, warning = paths.path_left_out(kit_folder, 0.155)
    assert left_out == {}
    assert warning.startswith(f"{kit_folder / 'holdout.json'} not found")


LACKS = "lacks one of kit, fit_hash, holdout_hash, rows, no_ci_sample; run cinder-shift paths again"


@pytest.mark.parametrize("text, problem", [
    ('{"fit_hash": "0123',                           "is not JSON"),
    ('{"fit_hash": "0123", "holdout_hash": "4567"}', LACKS),
    ("[]",                                           LACKS),
], ids=["truncated", "no-rows", "a-list"])
def test_a_garbled_record_fails(kit_folder, text, problem):
    (kit_folder / paths.RECORD).write_text(text)
    with pytest.raises(PathError, match=problem):
        paths.path_left_out(kit_folder, 0.155)


@pytest.mark.parametrize("rows", [[{"dvth_v": 0.155}], 5], ids=["row-without-verdict", "rows-not-a-list"])
def test_a_record_with_garbled_rows_fails(kit_folder, rows):
    write_record(kit_folder, rows)
    with pytest.raises(PathError, match="an entry of rows lacks one of"):
        paths.path_left_out(kit_folder, 0.155)


def test_a_record_from_before_the_second_mapping_fails_asking_for_paths_again(kit_folder):
    old = {key: value for key, value in at(0.155).items() if key not in ("source", "mapping", "kit", "edge")}
    write_record(kit_folder, [old])
    with pytest.raises(PathError, match="an entry of rows lacks one of .*mapping.*; run cinder-shift paths again"):
        paths.path_left_out(kit_folder, 0.155)


def test_a_record_without_its_libraries_lacking_the_ci_cells_fails(kit_folder):
    path = write_record(kit_folder, [at(0.155)])
    record = json.loads(path.read_text())
    del record["no_ci_sample"]
    path.write_text(json.dumps(record))
    with pytest.raises(PathError, match=LACKS):
        paths.path_left_out(kit_folder, 0.155)


@pytest.mark.parametrize("entries", [[{"source": "x", "cells": [NAND]}], {"source": "x"}],
                         ids=["no-pending", "not-a-list"])
def test_a_record_with_garbled_entries_lacking_the_ci_cells_fails(kit_folder, entries):
    write_record(kit_folder, [at(0.155)], no_ci_sample=entries)
    with pytest.raises(PathError, match="an entry of no_ci_sample lacks one of"):
        paths.path_left_out(kit_folder, 0.155)


# ----------------------------------------------------------------------
# Both mappings in one record
# ----------------------------------------------------------------------

FULL_LIB = PROJECT_ROOT / "lib"


@pytest.fixture(scope="module")
def recorded(tmp_path_factory) -> SimpleNamespace:
    """record_paths on lib/'s full sg13g2 libraries, ngspice standing in: the CI sample's mapping misses at 155 mV."""
    folder = tmp_path_factory.mktemp("recorded") / KIT
    folder.mkdir()
    (folder / "fit.json").write_text('{"stand-in": "fit"}\n')
    (folder / "holdout.json").write_text('{"stand-in": "holdout"}\n')

    def candidate(kit, kit_folder, dvth_v):
        return FULL_LIB / f"sg13g2_aged_tt_{round(dvth_v * 1000):03d}mV.lib"

    def simulate(kit, timing, build, read_from=()):
        share = 1.12 if (timing.mapping, timing.library.dvth_v) == (paths.CI_SAMPLE, 0.155) else 1.02
        timing.vectors, timing.worst_vector, timing.edge = len(timing.side_inputs), timing.side_inputs[0], "measured"
        timing.ngspice_ps = timing.fastest_ps = share * timing.sta.arrival_ps
        return timing

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(paths, "candidate", candidate)
        patch.setattr(paths, "simulate_path", simulate)
        (record,) = paths.record_paths([load_kit(KIT)], folder.parent, 2)
    return SimpleNamespace(folder=folder, record=record)


def test_the_record_holds_both_mappings_of_every_shift(recorded):
    rows = recorded.record["rows"]
    assert [(row["dvth_v"], row["mapping"]) for row in rows] == [(shift, mapping) for shift in (0.0, 0.05, 0.155)
                                                                 for mapping in (paths.OWN, paths.CI_SAMPLE)]
    assert [row["passed"] for row in rows] == [True] * 5 + [False]
    assert recorded.record["no_ci_sample"] == []
    assert paths.load_record(recorded.folder) == recorded.record


def test_the_ci_samples_mapping_holds_nand3_1_alone(recorded):
    for row in recorded.record["rows"]:
        cells = {NAND} if row["mapping"] == paths.CI_SAMPLE else {NAND, XOR}
        assert set(row["cell_counts"]) == cells, row["label"]
        assert row["gates"] == (["NAND"] if row["mapping"] == paths.CI_SAMPLE else ["NAND", "XOR"])


def test_a_miss_on_the_ci_samples_mapping_leaves_its_cells_out(recorded):
    missed = recorded.record["rows"][-1]
    left_out, warning = paths.path_left_out(recorded.folder, 0.155)
    assert warning is None
    assert left_out == {NAND: paths.miss_reason(missed)}
    assert "at 155 mV on the CI sample's mapping, ngspice" in left_out[NAND]
    assert paths.path_left_out(recorded.folder, 0.05) == ({}, None)


def test_a_library_leaving_out_the_ci_samples_miss_is_recognised_by_the_gate(recorded, tmp_path):
    reason = paths.path_left_out(recorded.folder, 0.155)[0][NAND]
    library = written.Library(tmp_path / "sg13g2_aged_tt_155mV.lib", "sg13g2_aged_tt_155mV", KIT, 0.155, {},
                              fit_hash=recorded.record["fit_hash"], left_out_text=f"Left out: {NAND}, {reason}.")
    note = paths.recorded_miss(library, recorded.folder.parent)
    assert note == f"{library.path}: not timed, {NAND} left out: {reason}"


def test_the_gate_problems_name_the_ci_samples_miss(recorded):
    (problem,) = paths.gate_problems(recorded.record["rows"])
    assert problem.startswith("sg13g2_aged_tt_155mV (")
    assert ", CI sample's mapping: ngspice " in problem


# ----------------------------------------------------------------------
# Left-out cells in a written library
# ----------------------------------------------------------------------

@pytest.fixture
def fitted(tmp_path) -> SimpleNamespace:
    """A kit build fitted on nand3_1 and xor2_1, with the CI sample's miss recorded."""
    folder = tmp_path / KIT
    folder.mkdir()
    fit = database(NAND)
    fit["cells"] |= database(XOR)["cells"]
    (folder / "fit.json").write_text(json.dumps(fit))
    (folder / "holdout.json").write_text('{"stand-in": "holdout"}\n')
    write_record(folder, [at(0.0, True), at(0.05, True), at(0.155)])
    return SimpleNamespace(folder=folder, fit=fit, kit=load_kit(KIT))


def written_at(fitted, dvth_v: float, out: Path) -> tuple[str, list[str]]:
    left_out, warning = paths.path_left_out(fitted.folder, dvth_v)
    assert warning is None
    text, cells = write_library(fitted.kit, fitted.fit, dvth_v, "cinder-shift write", True, left_out,
                                fit_hash=file_hash(fitted.folder / "fit.json"))
    out.write_text(text)
    return text, cells


def test_write_names_the_missed_cell_with_its_reason_and_leaves_its_group_out(fitted, tmp_path):
    text, cells = written_at(fitted, 0.155, tmp_path / "sg13g2_aged_tt_155mV.lib")
    assert cells == [XOR]
    assert f"   Left out: {NAND}, {REASON}.\n" in text.split("*/", 1)[0]
    assert f'cell ("{NAND}")' not in text
    assert f'cell ("{XOR}")' in text


def test_the_written_library_reads_back_with_the_reason(fitted, tmp_path):
    out = tmp_path / "sg13g2_aged_tt_155mV.lib"
    written_at(fitted, 0.155, out)
    library = written.read_library(out)
    assert list(library.cells) == [XOR]
    assert library.left_out_text == f"Left out: {NAND}, {REASON}."
    assert (library.dvth_v, library.fit_hash) == (0.155, file_hash(fitted.folder / "fit.json"))


def test_write_at_a_shift_within_the_gate_leaves_no_cell_out(fitted, tmp_path):
    out = tmp_path / "sg13g2_aged_tt_050mV.lib"
    text, cells = written_at(fitted, 0.05, out)
    assert cells == [NAND, XOR]
    assert "Left out:" not in text
    assert written.read_library(out).left_out_text == ""


# ----------------------------------------------------------------------
# Libraries left out after a recorded miss
# ----------------------------------------------------------------------

def emptied(folder: Path, reason: str | None = REASON) -> Path:
    """lib/ci's 50 mV sg13g2 library moved to 155 mV with every cell group cut out."""
    text = SHIFTED.read_text()
    text = text[:text.index('\n  cell ("') + 1] + "}\n"
    text = text.replace("dVth 0.05 V.", "dVth 0.155 V.").replace("sg13g2_aged_tt_050mV", "sg13g2_aged_tt_155mV")
    if reason:
        text = text.replace("\n*/\n", f"\n   Left out: {NAND}, {reason}.\n*/\n", 1)
    path = folder / "sg13g2_aged_tt_155mV.lib"
    path.write_text(text)
    return path


def family(folder: Path, reason: str | None = REASON) -> list[Path]:
    """lib/ci's 0 and 50 mV libraries copied beside the emptied one, one family in one folder."""
    copies = []
    for source in (FRESH, SHIFTED):
        copies.append(folder / source.name)
        copies[-1].write_text(source.read_text())
    return [*copies, emptied(folder, reason)]


@pytest.fixture(scope="module")
def kits() -> dict:
    return {KIT: load_kit(KIT)}


def test_the_emptied_library_holds_no_cell_and_names_the_miss(tmp_path):
    library = written.read_library(emptied(tmp_path))
    assert (library.name, library.kit, library.dvth_v, library.fit_hash) == ("sg13g2_aged_tt_155mV", KIT, 0.155, FIT)
    assert library.cells == {}
    assert "its timed path misses" in library.left_out_text


def test_a_recorded_miss_from_the_same_fit_names_the_library(tmp_path):
    (tmp_path / KIT).mkdir()
    write_record(tmp_path / KIT, [at(0.0, True), at(0.05, True), at(0.155)], fit_hash=FIT, holdout_hash="x")
    library = written.read_library(emptied(tmp_path))
    note = paths.recorded_miss(library, tmp_path)
    assert note == f"{library.path}: not timed, {NAND} left out: {REASON}"


def test_a_library_naming_no_timed_path_miss_has_no_recorded_miss(tmp_path):
    assert paths.recorded_miss(written.read_library(SHIFTED), tmp_path) is None
    assert paths.recorded_miss(written.read_library(emptied(tmp_path, None)), tmp_path) is None


@pytest.mark.parametrize("rows, keys, problem", [
    (None,                                       {},                    "is missing"),
    ([at(0.155)],                                {"fit_hash": "other"}, f"from fit {FIT}, but .* belongs to fit other"),
    ([at(0.0, True), at(0.05), at(0.155, True)], {},                    "does not hold"),
    ([at(0.05)],                                 {},                    "does not hold"),
], ids=["no-record", "another-fit", "passed-at-155", "missed-at-50-only"])
def test_an_unrecorded_miss_fails_the_gate_before_any_timing(tmp_path, kits, rows, keys, problem):
    (tmp_path / KIT).mkdir()
    if rows is not None:
        write_record(tmp_path / KIT, rows, **({"fit_hash": FIT, "holdout_hash": "x"} | keys))
    with pytest.raises(PathError, match=problem):
        paths.check_libraries(kits, family(tmp_path), tmp_path, 2)
    assert not (tmp_path / KIT / "paths").exists()


def test_a_left_out_cell_off_the_recorded_path_fails(tmp_path):
    (tmp_path / KIT).mkdir()
    write_record(tmp_path / KIT, [at(0.155, cells=(XOR,))], fit_hash=FIT, holdout_hash="x")
    with pytest.raises(PathError, match=f"leaves {NAND} out for a timed-path miss that .* does not hold"):
        paths.recorded_miss(written.read_library(emptied(tmp_path)), tmp_path)


def test_a_record_of_another_kit_fails(tmp_path):
    (tmp_path / KIT).mkdir()
    write_record(tmp_path / KIT, [at(0.155)], kit="nokit", fit_hash=FIT, holdout_hash="x")
    with pytest.raises(PathError, match="records kit nokit, not ihp-sg13g2"):
        paths.recorded_miss(written.read_library(emptied(tmp_path)), tmp_path)


def test_two_libraries_of_one_name_are_refused(tmp_path, kits):
    other = tmp_path / "other"
    other.mkdir()
    libraries = family(tmp_path) + family(other)
    with pytest.raises(PathError, match="two libraries of one name"):
        paths.check_libraries(kits, libraries, tmp_path, 2)


def test_an_empty_library_naming_no_miss_fails_mapping(tmp_path, kits):
    path = emptied(tmp_path, None)
    with pytest.raises(MappingError, match=f"sg13g2_aged_tt_155mV \\({path}\\) holds no complete set"):
        paths.check_libraries(kits, family(tmp_path, None), tmp_path, 2)


def test_an_emptied_library_without_its_family_fails_on_the_shifts(tmp_path, kits):
    with pytest.raises(PathError, match=f"^{KIT} {tmp_path}/sg13g2_aged: no library at 0 mV, 50 mV;"):
        paths.check_libraries(kits, [emptied(tmp_path)], tmp_path, 2)


# ----------------------------------------------------------------------
# Gate on a family with a recorded miss, timed in ngspice
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def gated(kits, tmp_path_factory) -> SimpleNamespace:
    """lib/ci's 0 and 50 mV sg13g2 libraries timed, the emptied 155 mV one named."""
    build = tmp_path_factory.mktemp("gated")
    folder = build / KIT
    build_netlist(kits[KIT], NAND, folder / "netlists" / f"{NAND}.sp", folder / "extract" / NAND)
    write_record(folder, [at(0.0, True), at(0.05, True), at(0.155)], fit_hash=FIT, holdout_hash="x")
    libraries = family(build)
    return SimpleNamespace(build=build, libraries=libraries, checked=paths.check_libraries(kits, libraries, build, 2))


def test_the_gate_times_the_family_and_names_the_emptied_library(gated):
    assert [timing.label for timing in gated.checked.timings] == [f"{path}, own mapping = CI sample's"
                                                                  for path in gated.libraries[:2]]
    assert gated.checked.left_out == [f"{gated.libraries[2]}: not timed, {NAND} left out: {REASON}"]


def test_the_gate_names_the_pending_row_of_the_emptied_librarys_cell(gated):
    (entry,) = gated.checked.no_ci_sample
    assert (entry["source"], entry["cells"]) == (str(gated.libraries[2]), [NAND])
    assert entry["pending"] == [f"sg13g2_ci:liberty:{NAND}/*/present"]


def test_the_timed_libraries_meet_the_gate(gated):
    rows = [timing.row() for timing in gated.checked.timings]
    assert [row["dvth_v"] for row in rows] == [0.0, 0.05]
    assert paths.gate_problems(rows) == []


def test_paths_check_names_the_emptied_library_and_passes(gated, capsys):
    arguments = ["--build", str(gated.build), "paths", "--jobs", "2", "--check", *map(str, gated.libraries)]
    assert cli.main(arguments) == 0
    out = capsys.readouterr().out
    assert f"paths: {gated.libraries[2]}: not timed, {NAND} left out: " in out
    assert (f"paths: {gated.libraries[2]}: no row of the CI sample's mapping, its cells left out and pending: "
            f"{NAND} (sg13g2_ci:liberty:{NAND}/*/present)") in out
    assert ("paths: 2 timed paths within the timed-path gate from 2 libraries; 1 more not timed, their cells "
            "left out after a recorded miss") in out


def test_paths_check_fails_once_the_record_is_gone(gated, capsys, tmp_path):
    build = tmp_path / "build"
    (build / KIT).mkdir(parents=True)
    arguments = ["--build", str(build), "paths", "--jobs", "2", "--check", *map(str, gated.libraries)]
    assert cli.main(arguments) == 1
    assert "is missing" in capsys.readouterr().err
