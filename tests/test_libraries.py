# ----------------------------------------------------------------------
# test_libraries.py  committed aged libraries against their contract
# ----------------------------------------------------------------------

import re
import subprocess
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from cinder_shift import PROJECT_ROOT, written
from cinder_shift.deck import Thresholds
from cinder_shift.kit import load_kit

LIB = PROJECT_ROOT / "lib"
SHIFTS = ("000", "050", "155")
LIBRARIES = [LIB / f"{prefix}_aged_tt_{shift}mV.lib" for prefix in ("sky130_hd", "sg13g2") for shift in SHIFTS]
KITS = {"sky130_hd": "sky130A", "sg13g2": "ihp-sg13g2"}


def tables(path: Path) -> dict:
    """{(cell, related pin, table kind, output, sense, when, timing type): (index_1, index_2, values)}.

    A disable's scalar transitions hold no table and are left out.
    """
    library = parse_liberty(path.read_text())
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                group = (str(pin.args[0]), str(timing["timing_sense"]), str(timing.get("when")),
                         str(timing.get("timing_type") or "combinational"))
                for table in timing.groups:
                    if table.args and str(table.args[0]) == "scalar":
                        continue
                    found[(str(cell.args[0]).strip('"'), related, table.group_name, *group)] = (
                        table.get_array("index_1")[0], table.get_array("index_2")[0], table.get_array("values"))
    return found


def pin_capacitance(path: Path, cell: str, pin: str) -> float:
    library = parse_liberty(path.read_text())
    (group,) = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    (found,) = [found for found in group.get_groups("pin") if str(found.args[0]).strip('"') == pin]
    return float(found["capacitance"])


def middle(values: np.ndarray) -> float:
    return float(values[values.shape[0] // 2, values.shape[1] // 2])


# ----------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------

def opensta_output(path, tmp_path) -> str:
    """What OpenSTA prints reading one library, which it must read to the end."""
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs cinder-read-done\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "cinder-read-done" in output, output
    return output


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.name)
def test_opensta_reads_without_warning(path, tmp_path):
    assert path.is_file(), f"{path} missing; run make lib"
    output = opensta_output(path, tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.name)
def test_yosys_reads(path):
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert not re.search(r"warning|error", done.stdout + done.stderr, re.IGNORECASE), done.stdout + done.stderr


@pytest.mark.parametrize("path", LIBRARIES, ids=lambda path: path.name)
def test_only_sg13g2_declares_its_measured_edge_at_every_table_slew(path):
    library = written.read_library(path)
    kit = load_kit(library.kit)
    waveform = library.driver_waveform
    if kit.edge_shape.source != "measured":
        assert waveform is None
        return
    assert waveform is not None, f"{path.name} declares no normalized_driver_waveform; run make lib"
    slews = sorted({slew for cell in library.cells.values() for pin in cell.pins.values()
                    for timing in pin.timings for table in timing.tables.values() for slew in table.index_1_s})
    assert waveform.index_1_s == pytest.approx(slews, rel=1e-9)
    shape, thresholds = kit.edge_shape, Thresholds.from_kit(kit)
    assert waveform.index_2 == pytest.approx(shape.shares, abs=1e-12)
    for slew_s, times_s in zip(waveform.index_1_s, waveform.values_s):
        expected = (shape.times - shape.times[0]) * thresholds.time_scale_s(slew_s, rising=True)
        assert times_s == pytest.approx(expected, rel=1e-5, abs=1e-21)


# ----------------------------------------------------------------------
# Ageing
# ----------------------------------------------------------------------

# Cells whose output is driven by the stage the input drives, so only the
# PMOS pull-up, the output's rise, sees the shift
SINGLE_STAGE = ("sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__a21oi_1", "sg13g2_nand3_1")


@pytest.mark.parametrize("prefix", ["sky130_hd", "sg13g2"])
def test_rise_slows_and_fall_holds_at_the_middle_entry(prefix):
    fresh = tables(LIB / f"{prefix}_aged_tt_000mV.lib")
    aged = tables(LIB / f"{prefix}_aged_tt_155mV.lib")
    checked = 0
    for key, (_, _, values) in fresh.items():
        cell, related, kind = key[:3]
        if cell not in SINGLE_STAGE:
            continue
        grown = middle(aged[key][2]) / middle(values) - 1
        if kind == "cell_rise":
            assert grown > 0.03, f"{cell} {related} cell_rise grew {grown:.2%} from 0 to 155 mV"
            checked += 1
        elif kind == "cell_fall":
            assert grown < 0.02, f"{cell} {related} cell_fall grew {grown:.2%} from 0 to 155 mV"
            checked += 1
    assert checked >= 2


@pytest.mark.parametrize("prefix", ["sky130_hd", "sg13g2"])
def test_every_group_slows_on_one_edge_at_the_middle_entry(prefix):
    fresh = tables(LIB / f"{prefix}_aged_tt_000mV.lib")
    aged = tables(LIB / f"{prefix}_aged_tt_155mV.lib")
    # a clear or preset group has the one edge it drives
    groups = {(*key[:2], *key[3:]) for key in fresh if key[2] in ("cell_rise", "cell_fall")}
    for group in groups:
        if group[-1] == "three_state_disable":
            continue
        edges = [(*group[:2], kind, *group[2:]) for kind in ("cell_rise", "cell_fall")]
        edges = [key for key in edges if key in fresh]
        grown = max(middle(aged[key][2]) / middle(fresh[key][2]) for key in edges) - 1
        assert grown > 0.03, f"{group}: no edge grew past 3% from 0 to 155 mV ({grown:.2%})"


def test_a_disable_releases_z_sooner_from_1_and_as_soon_from_0_when_aged():
    # The aged PMOS drives less current, so a 1 to Z release falls to its share
    # sooner; 0 to Z is released by the NMOS, which the shift leaves alone.
    key = ("sky130_fd_sc_hd__ebufn_2", "TE_B")
    group = ("Z", "positive_unate", "None", "three_state_disable")
    fresh = tables(LIB / "sky130_hd_aged_tt_000mV.lib")
    aged = tables(LIB / "sky130_hd_aged_tt_155mV.lib")
    rise = (middle(fresh[(*key, "cell_rise", *group)][2]), middle(aged[(*key, "cell_rise", *group)][2]))
    fall = (middle(fresh[(*key, "cell_fall", *group)][2]), middle(aged[(*key, "cell_fall", *group)][2]))
    assert abs(rise[1] / rise[0] - 1) < 0.03
    assert fall[1] < fall[0] - 0.005


@pytest.mark.parametrize("prefix", ["sky130_hd", "sg13g2"])
def test_no_fresh_table_equals_the_kits(prefix):
    kit = load_kit(KITS[prefix])
    path = LIB / f"{prefix}_aged_tt_000mV.lib"
    fresh = tables(path)
    for (cell, related, kind, output, sense, when, timing_type), (index_1, index_2, values) in fresh.items():
        timing = next(t for t in kit.cell(cell).timings
                      if (t.pin, t.related_pin, t.timing_type) == (output, related, timing_type) and kind in t.tables)
        table = timing.tables[kind]

        # The written grid holds the kit's points and more. A three-state
        # output's kit points count the kit's own capacitance, and the written
        # ones the library's.
        moved = 0.0
        if kit.cell(cell).pins[output].three_state:
            moved = pin_capacitance(path, cell, output) - kit.cell(cell).pins[output].capacitance_f / 1e-12
        rows = [int(np.argmin(np.abs(index_1 - value))) for value in table.index_1]
        columns = [int(np.argmin(np.abs(index_2 - value - moved))) for value in table.index_2]
        assert np.allclose(index_1[rows], table.index_1, rtol=1e-6)
        assert np.allclose(index_2[columns], np.asarray(table.index_2) + moved, rtol=1e-6)

        # the kit's own values are read here only to show that none was copied
        shipped = kit_values(kit.liberty_path, cell, related, kind, output, sense)
        written = values[np.ix_(rows, columns)]
        assert not np.allclose(written, shipped, rtol=1e-4, atol=0), f"{cell} {related} {kind} equals the kit's table"


def kit_values(path: Path, cell: str, related: str, kind: str, output: str, sense: str) -> np.ndarray:
    text = path.read_text()
    start = text.index(f'cell ("{cell}")') if f'cell ("{cell}")' in text else text.index(f"cell ({cell})")
    depth, end = 0, start
    for end in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[end], 0)
        if depth == 0:
            break
    group = parse_liberty("library (x) {\n" + text[start:end + 1] + "\n}")
    for pin in group.get_groups("cell")[0].get_groups("pin"):
        if str(pin.args[0]).strip('"') != output:
            continue
        for timing in pin.get_groups("timing"):
            if str(timing["related_pin"]).strip('"') == related and str(timing["timing_sense"]).strip('"') == sense:
                for table in timing.groups:
                    if table.group_name == kind:
                        return table.get_array("values")
    raise AssertionError(f"{cell} {related} {kind} not in {path}")
