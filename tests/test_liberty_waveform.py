# ----------------------------------------------------------------------
# test_liberty_waveform.py  the measured edge in written library headers
# ----------------------------------------------------------------------

import re
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from cinder_shift import written
from cinder_shift.deck import Thresholds
from cinder_shift.kit import load_kit
from cinder_shift.liberty import write_library
from cinder_shift.waveform import read_file
from test_liberty import database
from test_libraries import opensta_output

CELL     = "sg13g2_xor2_1"
FIT_HASH = "0123456789abcdef"
NS       = 1e-9


@pytest.fixture(scope="module")
def kit():
    return load_kit("ihp-sg13g2")


@pytest.fixture(scope="module")
def text(kit):
    return write_library(kit, database(CELL), 0.05, "test", False, fit_hash=FIT_HASH)[0]


def body(text: str):
    return parse_liberty(text.split("*/", 1)[1])


def waveform_group(text: str):
    (group,) = body(text).get_groups("normalized_driver_waveform")
    return group


def saved(tmp_path, text: str, name: str = "sg13g2_aged_tt_050mV.lib"):
    path = tmp_path / name
    path.write_text(text)
    return path


def edit_waveform(text: str, change) -> str:
    """text with change applied to the normalized_driver_waveform group only."""
    start = text.index("  normalized_driver_waveform (")
    end = text.index("\n  }\n", start) + len("\n  }\n")
    return text[:start] + change(text[start:end]) + text[end:]


def values_rows(block: str) -> list[str]:
    values = block[block.index("values ("):]
    return re.findall(r'"([^"]*)"', values)


# ----------------------------------------------------------------------
# Header groups
# ----------------------------------------------------------------------

def test_sg13g2_library_declares_one_default_waveform_after_its_templates(text):
    library = body(text)
    names = [group.group_name for group in library.groups]
    (position,) = [k for k, name in enumerate(names) if name == "normalized_driver_waveform"]
    assert names[:position].count("lu_table_template") == len(library.get_groups("lu_table_template"))
    assert "cell" not in names[:position]

    group = library.groups[position]
    assert group.get("driver_waveform_name") is None
    (template,) = [found for found in library.get_groups("lu_table_template")
                   if str(found.args[0]) == str(group.args[0])]
    assert str(template["variable_1"]) == "input_net_transition"
    assert str(template["variable_2"]) == "normalized_voltage"


def test_sky130_library_keeps_its_header_without_a_waveform():
    sky130 = load_kit("sky130A")
    assert sky130.edge_shape.source == "ramp"
    text, _ = write_library(sky130, database(), 0.05, "test", False, fit_hash=FIT_HASH)
    assert "normalized_driver_waveform" not in text
    assert "driver_waveform_template" not in text


def test_waveform_slews_are_every_table_slew_once_in_order(kit):
    built = database(CELL)
    groups = built["cells"][CELL]["groups"]
    groups[0]["index_1_s"] = [4e-11, 1.5e-11, 2e-11]
    groups[1]["index_1_s"] = [1e-11, 2e-11, 3e-11]
    text, _ = write_library(kit, built, 0.05, "test", False, fit_hash=FIT_HASH)
    index_1 = waveform_group(text).get_array("index_1")[0]
    assert index_1 == pytest.approx([0.01, 0.015, 0.02, 0.03, 0.04], rel=1e-9)


def test_library_with_every_cell_left_out_declares_no_waveform(kit):
    text, cells = write_library(kit, database(CELL), 0.05, "test", False, {CELL: "its fit misses"},
                                fit_hash=FIT_HASH)
    assert cells == []
    assert "normalized_driver_waveform" not in text


# ----------------------------------------------------------------------
# One slew row against the measured file, scaled by hand
# ----------------------------------------------------------------------

def test_middle_slew_row_holds_the_files_20_50_80_times_at_that_slew(kit, text):
    group = waveform_group(text)
    slews_ns = group.get_array("index_1")[0]
    shares = group.get_array("index_2")[0]
    rows = group.get_array("values")
    slew_ns, written_row = slews_ns[1], rows[1]
    assert slew_ns == pytest.approx(0.02, rel=1e-9)

    # 20-80% time = slew x derate; the file's times count from its share 0
    derate = float(body(text)["slew_derate_from_library"])
    points = dict((share, time) for time, share in read_file(kit.waveform_path).points)
    start = points[0.0]
    scale_ns = slew_ns * derate / (points[0.8] - points[0.2])
    by_hand = {share: (points[share] - start) * scale_ns for share in (0.2, 0.5, 0.8)}
    assert by_hand[0.8] - by_hand[0.2] == pytest.approx(0.02 * derate, rel=1e-12)
    for share, expected in by_hand.items():
        assert float(np.interp(share, shares, written_row)) == pytest.approx(expected, rel=1e-5)
    assert written_row[0] == 0.0

    # the falling edge, mirrored, would miss the hand values by far more than the digits
    mirrored = {share: (points[1.0] - points[round(1 - share, 2)]) * scale_ns for share in (0.2, 0.5, 0.8)}
    for share in (0.2, 0.5):
        assert abs(mirrored[share] - by_hand[share]) > 0.5 * by_hand[share]


def test_every_row_is_the_shape_at_its_slew(kit, text):
    group = waveform_group(text)
    shape = kit.edge_shape
    thresholds = Thresholds.from_kit(kit)
    assert group.get_array("index_2")[0] == pytest.approx(shape.shares, abs=1e-12)
    for slew_ns, written_row in zip(group.get_array("index_1")[0], group.get_array("values")):
        expected = (shape.times - shape.times[0]) * thresholds.time_scale_s(slew_ns * NS, rising=True) / NS
        assert written_row == pytest.approx(expected, rel=1e-6, abs=1e-12)


# ----------------------------------------------------------------------
# Reading it back
# ----------------------------------------------------------------------

def test_reader_returns_the_waveform_in_seconds(kit, text, tmp_path):
    library = written.read_library(saved(tmp_path, text))
    waveform = library.driver_waveform
    shape = kit.edge_shape
    assert waveform.index_1_s == pytest.approx([1e-11, 2e-11, 3e-11], rel=1e-9)
    assert waveform.index_2 == pytest.approx(shape.shares, abs=1e-12)
    assert waveform.values_s.shape == (3, len(shape.points))
    # the file's times are in 20-80% times, so each row is those times x slew x derate
    derate = kit.header.slew_derate_from_library
    for slew_s, times_s in zip(waveform.index_1_s, waveform.values_s):
        assert times_s == pytest.approx(shape.times * slew_s * derate, rel=1e-5, abs=1e-21)


def test_reader_gives_no_waveform_for_a_sky130_library(tmp_path):
    text, _ = write_library(load_kit("sky130A"), database(), 0.05, "test", False, fit_hash=FIT_HASH)
    assert written.read_library(saved(tmp_path, text, "sky130_hd_aged_tt_050mV.lib")).driver_waveform is None


def drop_last_value(block: str) -> str:
    first = values_rows(block)[0]
    return block.replace(first, first.rsplit(",", 1)[0])


def drop_first_row(block: str) -> str:
    first = values_rows(block)[0]
    return re.sub(r'\s*"' + re.escape(first) + r'", \\', "", block, count=1)


def swap_first_times(block: str) -> str:
    first = values_rows(block)[0]
    parts = first.split(", ")
    parts[1], parts[2] = parts[2], parts[1]
    return block.replace(first, ", ".join(parts))


def repeat_a_time(block: str) -> str:
    first = values_rows(block)[0]
    parts = first.split(", ")
    parts[2] = parts[1]
    return block.replace(first, ", ".join(parts))


def last_share(value: str):
    return lambda block: re.sub(r'(index_2 \( \\\n\s*"[^"]*, )1"', rf'\g<1>{value}"', block)


def first_share(value: str):
    return lambda block: re.sub(r'(index_2 \( \\\n\s*")0, ', rf'\g<1>{value}, ', block)


GARBLED = {
    "row one value short":     (drop_last_value, "no readable values"),
    "one row short":           (drop_first_row, "values of shape"),
    "times swapped":           (swap_first_times, "do not rise along the row"),
    "a time repeated":         (repeat_a_time, "do not rise along the row"),
    "slews out of order":      (lambda block: block.replace('"0.01, 0.02, 0.03"', '"0.02, 0.01, 0.03"'),
                                "not positive and rising"),
    "last share past 1":       (last_share("1.0001"), "outside 0 to 1"),
    "first share below 0":     (first_share("-0.0001"), "outside 0 to 1"),
    "named waveform":          (lambda block: block.replace("index_1 (", 'driver_waveform_name : "fast";\n    index_1 (', 1),
                                "named fast"),
    "two default waveforms":   (lambda block: block + block, "2 normalized_driver_waveform groups"),
    "delay template":          (lambda block: block.replace("(driver_waveform_template)", "(cinder_delay_3x3)"),
                                "has variables"),
}


@pytest.mark.parametrize("fault", GARBLED, ids=list(GARBLED))
def test_reader_refuses_a_garbled_waveform_naming_the_library(text, tmp_path, fault):
    change, problem = GARBLED[fault]
    garbled = edit_waveform(text, change)
    assert garbled != text
    path = saved(tmp_path, garbled)
    with pytest.raises(written.WrittenError, match=problem) as raised:
        written.read_library(path)
    assert "sg13g2_aged_tt_050mV.lib" in str(raised.value)


@pytest.mark.parametrize("share", ["0.9999", "1"])
def test_reader_takes_a_last_share_just_inside_1(text, tmp_path, share):
    path = saved(tmp_path, edit_waveform(text, last_share(share)))
    assert written.read_library(path).driver_waveform.index_2[-1] == float(share)


# ----------------------------------------------------------------------
# Other readers
# ----------------------------------------------------------------------

def test_opensta_reads_the_waveform_without_warning(text, tmp_path):
    output = opensta_output(saved(tmp_path, text), tmp_path)
    assert not re.search(r"warning|error", output, re.IGNORECASE), output


def test_opensta_warns_about_a_waveform_on_the_wrong_variable(text, tmp_path):
    # shows that OpenSTA reads the group at all, so its silence above counts
    wrong = text.replace("variable_2 : normalized_voltage", "variable_2 : total_output_net_capacitance")
    output = opensta_output(saved(tmp_path, wrong), tmp_path)
    assert re.search(r"Warning .*normalized_driver_waveform", output), output


def test_yosys_reads_the_waveform(text, tmp_path):
    path = saved(tmp_path, text)
    done = subprocess.run(["yosys", "-q", "-p", f"read_liberty -lib {path}"],
                          capture_output=True, text=True, timeout=120)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
