# ----------------------------------------------------------------------
# test_spice.py  ngspice verdicts, result cache and session budget
# ----------------------------------------------------------------------

import dataclasses
import shutil
import subprocess
import threading
import time
from pathlib import Path
from types import SimpleNamespace

import pytest

from cinder_shift import PROJECT_ROOT, spice
from cinder_shift.kit import load_kit
from cinder_shift.cells import prepare_cell
from cinder_shift.sessions import Point, plan_decks, session_for
from cinder_shift.spice import (SpiceError, cache_key, former_cache_key, judge, parse_result, result_echo, run_session,
                                session_key, spiceinit_text)

CASES       = PROJECT_ROOT / "tests" / "cases" / "spice"
CLEAN_LOG   = CASES / "inv_8_clean.txt"
DECK        = "build/sky130A/runs/sky130_fd_sc_hd__inv_8/test_A_to_Y_0/deck.sp"
CELL        = "sky130_fd_sc_hd__inv_8"
ARC         = "A_to_Y_negative_unate"

EXPECTED = {
    ("delay",  ARC, 0, "fall", 0, 0, 0.0),
    ("delay",  ARC, 0, "rise", 0, 0, 0.0),
    ("settle", ARC, 0, "both", 0, 0, 0.0),
}

FALL_LINE = f"RESULT delay {CELL} {ARC} s0 fall 0 0 0.0000 ok 1.09341E-11 4.71882E-12"

# ngspice-45 only warns about this and still exits with 0
PWL_WARNING = "Warning : voltage source v1 has non-increasing PWL time points."


def clean_lines() -> list[str]:
    return CLEAN_LOG.read_text().splitlines()


def replaced(lines: list[str], old: str, new: list[str]) -> list[str]:
    position = lines.index(old)
    return lines[:position] + new + lines[position + 1:]


# ----------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------

def test_clean_log_is_accepted():
    results = judge(clean_lines(), 0, DECK, EXPECTED)

    assert {result.key for result in results} == EXPECTED
    fall = next(result for result in results if result.edge == "fall")
    assert (fall.cell, fall.state, fall.status) == (CELL, 0, "ok")
    assert fall.first == 1.09341e-11
    assert fall.second == 4.71882e-12


def test_result_line_is_read_field_by_field():
    result = parse_result(FALL_LINE, DECK)

    assert result == spice.Result("delay", CELL, ARC, 0, "fall", 0, 0, 0.0, "ok", 1.09341e-11, 4.71882e-12)


@pytest.mark.parametrize("line, words", [
    (f"RESULT delay {CELL} {ARC} s0 fall 0 0 0.0000 ok 1.09341E-11",              "garbled result line"),
    (f"RESULT delay {CELL} {ARC} s0 fall 0 0 0.0000 ok 1.09341E-11 4.7E-12 1e-12", "garbled result line"),
    (f"RESULT delay {CELL} {ARC} s0 fall 0 0 0.0000 ok $&d0f 4.71882E-12",         "garbled result line"),
    (f"RESULT delay {CELL} {ARC} 0 fall 0 0 0.0000 ok 1.09341E-11 4.71882E-12",    "garbled result line"),
    (f"RESULT delay {CELL} {ARC} s0 fall 0.5 0 0.0000 ok 1.09341E-11 4.71882E-12", "garbled result line"),
    (f"RESULT delay {CELL} {ARC} s0 fall 0 0 0.0000 ok nan 4.71882E-12",           "not a finite number"),
    (f"RESULT delay {CELL} {ARC} s0 fall 0 0 0.0000 failed 0 0",                   "run reports failed"),
])
def test_bad_result_line_names_deck(line, words):
    with pytest.raises(SpiceError) as raised:
        parse_result(line, DECK)
    assert DECK in str(raised.value)
    assert words in str(raised.value)

    with pytest.raises(SpiceError) as raised:
        judge(replaced(clean_lines(), FALL_LINE, [line]), 0, DECK, EXPECTED)
    assert DECK in str(raised.value)
    assert words in str(raised.value)


def test_missing_line_fails():
    lines = [line for line in clean_lines() if not line.startswith("RESULT settle")]

    with pytest.raises(SpiceError, match="1 result lines missing") as raised:
        judge(lines, 0, DECK, EXPECTED)
    assert DECK in str(raised.value)
    assert "settle" in str(raised.value)


def test_repeated_line_fails():
    lines = replaced(clean_lines(), FALL_LINE, [FALL_LINE, FALL_LINE])

    with pytest.raises(SpiceError, match="repeated") as raised:
        judge(lines, 0, DECK, EXPECTED)
    assert DECK in str(raised.value)


def test_unexpected_line_fails():
    stranger = FALL_LINE.replace(" fall 0 0 ", " fall 1 0 ")
    lines = replaced(clean_lines(), FALL_LINE, [FALL_LINE, stranger])

    with pytest.raises(SpiceError, match="unexpected result line") as raised:
        judge(lines, 0, DECK, EXPECTED)
    assert DECK in str(raised.value)


@pytest.mark.parametrize("trouble", [
    "Error: measure  d0r  trig(TRIG) : out of interval",
    " meas tran d0r trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1 failed!",
    PWL_WARNING,
])
def test_ngspice_complaint_fails(trouble):
    lines = replaced(clean_lines(), FALL_LINE, [trouble, FALL_LINE])

    with pytest.raises(SpiceError, match="ngspice reported") as raised:
        judge(lines, 0, DECK, EXPECTED)
    assert DECK in str(raised.value)
    assert trouble.strip() in str(raised.value)


def test_pwl_warning_is_the_one_ngspice_prints(tmp_path):
    deck = tmp_path / "pwl.sp"
    deck.write_text("* PWL with a repeated time point\n"
                    "v1 a 0 pwl(0 0 1n 1 1n 0.5 2n 0)\n"
                    ".control\ntran 10p 2n\nquit\n.endc\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)
    printed = (done.stdout + done.stderr).splitlines()

    assert done.returncode == 0
    assert PWL_WARNING in printed
    with pytest.raises(SpiceError, match="ngspice reported") as raised:
        judge(printed + [line for line in clean_lines() if line.startswith("RESULT")],
              done.returncode, str(deck), EXPECTED)
    assert str(deck) in str(raised.value)
    assert "non-increasing PWL" in str(raised.value)


def test_non_zero_exit_fails():
    with pytest.raises(SpiceError, match="ngspice exited with 1") as raised:
        judge(clean_lines(), 1, DECK, EXPECTED)
    assert DECK in str(raised.value)


# ----------------------------------------------------------------------
# Cache key
# ----------------------------------------------------------------------

@pytest.fixture
def model_files(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "nested.sp").write_text("* nested\n.param vth_extra = 0.010\n")
    (models / "top.sp").write_text("* top\n.include nested.sp\n")
    netlist = tmp_path / "cell.sp"
    netlist.write_text(".subckt cell a y vdd vss\nr1 a y 1k\n.ends\n")
    return SimpleNamespace(
        nested=models / "nested.sp", top=models / "top.sp", netlist=netlist,
        model_lines=[f'.include "{models / "top.sp"}"'],
        deck="* key deck\n.include cell.sp\n.end\n",
        spiceinit="set num_threads=1\n")


def key_of(files, spiceinit=None) -> str:
    return session_key(files.deck, files.netlist, files.spiceinit if spiceinit is None else spiceinit,
                       files.model_lines, {})


def test_key_is_stable(model_files):
    assert key_of(model_files) == key_of(model_files)


def test_key_follows_nested_include(model_files):
    before = key_of(model_files)
    model_files.nested.write_text("* nested\n.param vth_extra = 0.011\n")

    assert key_of(model_files) != before


def test_key_follows_uppercase_nested_include(model_files):
    model_files.top.write_text("* top\n.INCLUDE nested.sp\n")
    before = key_of(model_files)
    model_files.nested.write_text("* nested\n.param vth_extra = 0.011\n")

    assert key_of(model_files) != before


def test_key_follows_netlist(model_files):
    before = key_of(model_files)
    model_files.netlist.write_text(".subckt cell a y vdd vss\nr1 a y 2k\n.ends\n")

    assert key_of(model_files) != before


def test_key_follows_spiceinit(model_files):
    assert key_of(model_files, "set num_threads=2\n") != key_of(model_files)


def test_key_fails_on_missing_include(model_files):
    model_files.nested.unlink()

    with pytest.raises(SpiceError, match="included file nested.sp not found"):
        key_of(model_files)


# ----------------------------------------------------------------------
# Real sessions
# ----------------------------------------------------------------------

def one_point_session(kit, cell: str, build: Path):
    job = prepare_cell(kit, kit.cell_name(cell), build)
    group = job.groups[0]
    point = Point(0, 0, group.index_1_s[0], group.index_2_f[0])
    plans = plan_decks(job, group, [point], [0.0], "test", False, kit.session_transients)
    assert len(plans) == 1
    return session_for(job, plans[0], build)


@pytest.fixture(scope="module")
def inv_8(tmp_path_factory):
    build = tmp_path_factory.mktemp("sky130A")
    kit = load_kit("sky130A")
    session = one_point_session(kit, "inv_8", build)
    first = run_session(session, kit, build / "cache")
    return SimpleNamespace(kit=kit, session=session, first=first, cache=build / "cache")


def test_first_run_simulates(inv_8):
    assert not inv_8.first.cached
    assert {result.key for result in inv_8.first.results} == inv_8.session.expected
    assert (inv_8.session.run_dir / "ngspice.log").is_file()


def test_second_run_is_cached(inv_8):
    second = run_session(inv_8.session, inv_8.kit, inv_8.cache)

    assert second.cached
    assert second.results == inv_8.first.results


def test_a_copy_of_the_project_elsewhere_finds_the_cache(inv_8, tmp_path):
    # the same deck and netlist contents at another path, as a planted fault's copy renders them
    netlist = tmp_path / "copy" / inv_8.session.netlist.name
    netlist.parent.mkdir()
    shutil.copy(inv_8.session.netlist, netlist)
    moved = dataclasses.replace(inv_8.session, deck=inv_8.session.deck.replace(str(inv_8.session.netlist),
                                                                              str(netlist)),
                                netlist=netlist, run_dir=tmp_path / "copy" / "run")
    assert str(netlist) in moved.deck
    assert cache_key(moved, inv_8.kit) == cache_key(inv_8.session, inv_8.kit)

    found = run_session(moved, inv_8.kit, inv_8.cache)
    assert found.cached and found.results == inv_8.first.results

    # other netlist contents at the copy's path are another session
    netlist.write_text(netlist.read_text().replace(".ends", "* changed\n.ends"))
    assert cache_key(moved, inv_8.kit) != cache_key(inv_8.session, inv_8.kit)


def test_a_session_cached_under_the_former_key_is_read(inv_8, tmp_path):
    cache = tmp_path / "cache"
    cache.mkdir()
    (source,) = inv_8.cache.glob("*.txt")
    shutil.copy(source, cache / f"{former_cache_key(inv_8.session, inv_8.kit)}.txt")
    assert former_cache_key(inv_8.session, inv_8.kit) != cache_key(inv_8.session, inv_8.kit)

    found = run_session(inv_8.session, inv_8.kit, cache)
    assert found.cached and found.results == inv_8.first.results


def test_cached_lines_are_parsed_afresh(inv_8, tmp_path):
    cache = tmp_path / "cache"
    shutil.copytree(inv_8.cache, cache)
    (cache_file,) = cache.glob("*.txt")
    lines = cache_file.read_text().splitlines()
    lines[0] = " ".join(lines[0].split()[:-1])
    cache_file.write_text("\n".join(lines) + "\n")

    with pytest.raises(SpiceError, match="garbled result line") as raised:
        run_session(inv_8.session, inv_8.kit, cache)
    assert f"{inv_8.session.run_dir / 'deck.sp'} (cached)" in str(raised.value)


def test_sg13g2_ignores_callers_pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "sky130A")
    kit = load_kit("ihp-sg13g2")
    session = one_point_session(kit, "nand3_1", tmp_path)

    outcome = run_session(session, kit, tmp_path / "cache")

    assert not outcome.cached
    assert {result.key for result in outcome.results} == session.expected
    delays = [result.first for result in outcome.results if result.kind == "delay"]
    assert len(delays) == 2 and all(delay > 0 for delay in delays)


# ----------------------------------------------------------------------
# Threads
# ----------------------------------------------------------------------

def test_live_sky130_session_runs_one_thread(tmp_path, monkeypatch):
    kit = load_kit("sky130A")
    session = one_point_session(kit, "inv_8", tmp_path)
    seen = []
    started = subprocess.Popen

    def watched(*arguments, **options):
        process = started(*arguments, **options)

        def sample():
            status = Path(f"/proc/{process.pid}/status")
            while process.poll() is None:
                try:
                    threads = [line for line in status.read_text().splitlines() if line.startswith("Threads:")]
                except OSError:
                    break
                seen.extend(int(line.split()[1]) for line in threads)
                time.sleep(0.05)

        threading.Thread(target=sample, daemon=True).start()
        return process

    monkeypatch.setattr(spice.subprocess, "Popen", watched)
    run_session(session, kit, tmp_path / "cache")

    assert len(seen) > 10
    assert set(seen) == {1}


def test_sg13g2_run_folder_keeps_the_kit_lines_then_one_thread():
    kit = load_kit("ihp-sg13g2")
    text = spiceinit_text(kit)
    lines = text.splitlines()

    assert text.startswith(kit.spiceinit_file.read_text())
    assert any(line.startswith("osdi") for line in lines)
    assert lines[-1] == "set num_threads=1"


def test_sky130_run_folder_sets_one_thread():
    assert spiceinit_text(load_kit("sky130A")).splitlines()[-1] == "set num_threads=1"


# ----------------------------------------------------------------------
# Session size
# ----------------------------------------------------------------------

def test_session_past_the_size_is_refused(inv_8, tmp_path, monkeypatch):
    def no_ngspice(*arguments, **options):
        raise AssertionError("ngspice started for a session above the size")

    monkeypatch.setattr(spice.subprocess, "Popen", no_ngspice)
    size = inv_8.kit.session_transients
    session = dataclasses.replace(inv_8.session, run_dir=tmp_path / "run", transients=size + 1)

    with pytest.raises(SpiceError, match="above the session size") as raised:
        run_session(session, inv_8.kit, inv_8.cache)
    assert f"{size + 1} transients" in str(raised.value)
    assert not session.run_dir.exists()


def test_session_at_the_size_is_run(inv_8):
    size = inv_8.kit.session_transients
    session = dataclasses.replace(inv_8.session, transients=size)

    outcome = run_session(session, inv_8.kit, inv_8.cache)

    assert outcome.cached
    assert outcome.transients == size
    assert outcome.results == inv_8.first.results
