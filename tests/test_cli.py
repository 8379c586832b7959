# ----------------------------------------------------------------------
# test_cli.py  shift ranges, cell lists and command errors
# ----------------------------------------------------------------------

import argparse

import pytest

from cinder_shift.cli import (MAX_DVTH_V, UsageError, kit_for_output, main, parse_range, parse_shift, read_cell_shifts,
                              read_cells)

# ----------------------------------------------------------------------
# Shifts
# ----------------------------------------------------------------------

def test_release_range():
    shifts = parse_range("0:0.200:0.010")

    assert len(shifts) == 21
    assert shifts[0] == 0.0
    assert shifts[-1] == 0.2
    assert shifts[5] == 0.05
    assert shifts == [round(step * 0.01, 6) for step in range(21)]
    assert all(0.0 <= shift <= MAX_DVTH_V for shift in shifts)


def test_single_shift():
    assert parse_shift("0.050") == 0.05
    assert parse_shift("0.200") == 0.2
    assert parse_shift("0") == 0.0


@pytest.mark.parametrize("text, words", [
    ("0.2000001", "past 0.200 V"),
    ("0.210",     "past 0.200 V"),
    ("-0.010",    "negative"),
    ("nan",       "not a finite number"),
    ("inf",       "not a finite number"),
    ("50mV",      "not a number"),
])
def test_shift_refused(text, words):
    with pytest.raises(UsageError, match=words) as raised:
        parse_shift(text)
    assert text in str(raised.value)


@pytest.mark.parametrize("text, words", [
    ("0:0.210:0.010",      "past 0.200 V"),
    ("0:0.2000001:0.01",   "past 0.200 V"),
    ("-0.010:0.200:0.010", "negative"),
    ("0:0.200",            "not START:STOP:STEP"),
    ("0:0.1:0.2:0.01",     "not START:STOP:STEP"),
    ("a:b:c",              "not a number"),
    ("0:0.200:c",          "not a number"),
    ("0:0.200:0.015",      "does not divide"),
    ("0.2:0:0.01",         "stop lies below start"),
    ("nan:0.200:0.010",    "not a finite number"),
    ("0:0.200:nan",        "above zero"),
    ("0:0.200:inf",        "step"),
    ("0:0.200:0",          "above zero"),
    ("0:0.200:-0.010",     "above zero"),
])
def test_range_refused(text, words):
    with pytest.raises(UsageError, match=words):
        parse_range(text)


# ----------------------------------------------------------------------
# Cell lists
# ----------------------------------------------------------------------

def test_cell_list_missing(tmp_path):
    with pytest.raises(UsageError, match="cells.txt not found"):
        read_cells(tmp_path / "cells.txt")


def test_cell_list_empty(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("")

    with pytest.raises(UsageError, match="names no cell"):
        read_cells(path)


def test_cell_list_only_comments(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# sky130 sample\n\n   \n")

    with pytest.raises(UsageError, match="names no cell"):
        read_cells(path)


def test_cell_list_skips_comments(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("# sky130 sample\n\ninv_8\n  nand3_1   # three inputs\n\n")

    assert read_cells(path) == ["inv_8", "nand3_1"]


def test_cell_list_line_with_its_own_shift_range(tmp_path):
    path = tmp_path / "cells.txt"
    path.write_text("inv_8\ndfrbp_1 0:0.200:0.050   # own shifts\n")

    assert read_cell_shifts(path) == {"inv_8": None, "dfrbp_1": [0.0, 0.05, 0.1, 0.15, 0.2]}
    assert read_cells(path) == ["inv_8", "dfrbp_1"]


@pytest.mark.parametrize("text, words", [
    ("inv_8\ndfrbp_1\ninv_8\n",                  "inv_8 is listed twice"),
    ("dfrbp_1 0:0.2:0.1\ndfrbp_1 0:0.2:0.05\n",   "dfrbp_1 is listed twice"),
    ("dfrbp_1 0:0.200\n",                         "not START:STOP:STEP"),
    ("dfrbp_1 0:0.200:0.015\n",                   "does not divide"),
    ("dfrbp_1 0:0.250:0.050\n",                   "past 0.200 V"),
    ("dfrbp_1 0:0.200:0.050 0.100\n",             "at most one shift range"),
    ("dfrbp_1 inv_8 nand3_1\n",                   "at most one shift range"),
])
def test_cell_list_line_refused(tmp_path, text, words):
    path = tmp_path / "cells.txt"
    path.write_text(text)

    with pytest.raises(UsageError, match=words):
        read_cell_shifts(path)


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def test_write_past_limit(tmp_path, capsys):
    out = tmp_path / "sky130_hd_aged.lib"

    assert main(["--build", str(tmp_path), "write", "--dvth", "0.3", "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert "cinder-shift write: error" in error
    assert "0.200 V" in error
    assert not out.exists()


def test_fit_linear_needs_anchor(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "fit", "--method", "linear"]) == 2
    assert "--anchored" in capsys.readouterr().err


def test_fit_without_sweep(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "fit"]) == 2
    assert "no sweep.json" in capsys.readouterr().err


def test_fit_one_kit_without_sweep(tmp_path, capsys):
    assert main(["--build", str(tmp_path), "fit", "--kit", "sky130A"]) == 2
    assert "sky130A/sweep.json not found" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Kit from the output name
# ----------------------------------------------------------------------

@pytest.fixture
def fitted(tmp_path):
    for kit in ("sky130A", "ihp-sg13g2"):
        (tmp_path / kit).mkdir()
        (tmp_path / kit / "fit.json").write_text("")
    return tmp_path


def output(build, name: str, kit: str | None = None) -> argparse.Namespace:
    return argparse.Namespace(kit=kit, build=str(build), out=f"lib/{name}")


def test_kit_from_name(fitted):
    assert kit_for_output(output(fitted, "sky130_hd_aged_0p050.lib")) == "sky130A"
    assert kit_for_output(output(fitted, "sg13g2_aged_0p050.lib")) == "ihp-sg13g2"


def test_kit_given_wins(fitted):
    assert kit_for_output(output(fitted, "sky130_hd_aged_0p050.lib", "ihp-sg13g2")) == "ihp-sg13g2"


def test_kit_from_name_none(fitted):
    with pytest.raises(UsageError, match="names 0 fitted kits"):
        kit_for_output(output(fitted, "aged_0p050.lib"))


def test_kit_from_name_both(fitted):
    with pytest.raises(UsageError, match="names 2 fitted kits"):
        kit_for_output(output(fitted, "sky130_vs_sg13g2_0p050.lib"))


def test_kit_from_name_not_fitted(fitted):
    (fitted / "ihp-sg13g2" / "fit.json").unlink()

    with pytest.raises(UsageError, match="names 0 fitted kits"):
        kit_for_output(output(fitted, "sg13g2_aged_0p050.lib"))


# ----------------------------------------------------------------------
# Sweep of several kits on one pool
# ----------------------------------------------------------------------

@pytest.fixture
def recorded_sweeps(tmp_path, monkeypatch):
    """run_sweep replaced by a record of the kit and pool it was given."""
    from cinder_shift import sweep

    calls = []

    def fake_sweep(kit, cells, shifts, build, pool, options, cell_shifts):
        calls.append((kit.name, cells, build.name, pool))
        return build / "sweep.json"

    monkeypatch.setattr(sweep, "run_sweep", fake_sweep)
    for word in ("sky130", "sg13g2"):
        (tmp_path / f"{word}.txt").write_text("inv_8\n" if word == "sky130" else "nand3_1\n")
    return tmp_path, calls


def sweep_arguments(folder, kits, jobs):
    cells = {"sky130A": "sky130", "ihp-sg13g2": "sg13g2"}
    arguments = ["--build", str(folder), "sweep", "--dvth", "0:0.200:0.100", "--jobs", str(jobs)]
    for kit in kits:
        arguments += ["--kit", kit, "--cells", str(folder / f"{cells[kit]}.txt")]
    return arguments


@pytest.mark.parametrize("kits, jobs", [(["sky130A"], 4), (["sky130A", "ihp-sg13g2"], 4),
                                        (["ihp-sg13g2", "sky130A"], 1)])
def test_sweep_gives_every_kit_one_pool(recorded_sweeps, kits, jobs):
    folder, calls = recorded_sweeps

    assert main(sweep_arguments(folder, kits, jobs)) == 0

    assert sorted(name for name, _, _, _ in calls) == sorted(kits)
    assert all(build == name for name, _, build, _ in calls)
    assert len({id(pool) for _, _, _, pool in calls}) == 1
    assert calls[0][3].cores == jobs


def test_sweep_cells_follow_their_kit(recorded_sweeps):
    folder, calls = recorded_sweeps

    assert main(sweep_arguments(folder, ["ihp-sg13g2", "sky130A"], 2)) == 0

    assert {name: cells for name, cells, _, _ in calls} == {"ihp-sg13g2": ["nand3_1"], "sky130A": ["inv_8"]}


@pytest.mark.parametrize("extra, words", [
    (["--kit", "ihp-sg13g2"], "2 kits and 1 cell lists"),
    (["--kit", "sky130A", "--cells", "x.txt"], "named twice"),
])
def test_sweep_kits_refused(recorded_sweeps, capsys, extra, words):
    folder, calls = recorded_sweeps

    assert main(sweep_arguments(folder, ["sky130A"], 2) + extra) == 2
    assert words in capsys.readouterr().err
    assert calls == []
