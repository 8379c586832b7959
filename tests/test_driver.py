# ----------------------------------------------------------------------
# test_driver.py  driver chain, its measurement and the rebuild check
# ----------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from cinder_shift import PROJECT_ROOT, driver
from cinder_shift.deck import Thresholds
from cinder_shift.driver import Chain, DriverError, Measured, chain_deck, chain_of, read_trace, rebuild, span_s
from cinder_shift.kit import load_kit
from cinder_shift.spice import Run
from cinder_shift.waveform import SHARES, close_shape, read_file
from test_waveform import SPAN_PS, falling_share, hand_time_ps, rising_share, short_share

KITS_DIR = PROJECT_ROOT / "kits"
KIT      = "ihp-sg13g2"
VDD_V    = 1.2
PS       = 1e-12

DRIVER_SECTION = '[driver]\ncell   = "nand3_1"\npin    = "A"\nsides  = { B = 1, C = 1 }\nstages = 4\n'


@pytest.fixture(scope="module")
def kit():
    return load_kit(KIT)


def kit_copy(directory: Path, section: str | None = DRIVER_SECTION, waveform: bool = True):
    """The sg13g2 kit file with its [driver] section replaced, and its waveform file."""
    text = (KITS_DIR / f"{KIT}.toml").read_text()
    assert DRIVER_SECTION in text
    (directory / f"{KIT}.toml").write_text(text.replace(DRIVER_SECTION, section or ""))
    if waveform:
        shutil.copy(KITS_DIR / f"{KIT}.waveform.toml", directory / f"{KIT}.waveform.toml")
    return load_kit(KIT, directory)


# ----------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------

def test_chain_follows_the_kits_driver_section(kit):
    # The middle of nand3_1's index_1, 0.0186 ... 0.3294 ... 2.5074 ns
    chain = chain_of(kit)
    assert (chain.cell, chain.pin, chain.sides, chain.stages) == ("sg13g2_nand3_1", "A", {"B": 1, "C": 1}, 4)
    assert chain.slew_s == pytest.approx(0.3294e-9, rel=1e-12)


@pytest.mark.parametrize("key", ["cell", "pin", "sides", "stages"])
def test_driver_section_without_a_key_fails(tmp_path, key):
    section = "\n".join(line for line in DRIVER_SECTION.splitlines() if not line.startswith(key)) + "\n"
    kit = kit_copy(tmp_path, section)
    with pytest.raises(DriverError, match=rf"\[driver\] has no {key}") as raised:
        chain_of(kit)
    assert str(tmp_path / f"{KIT}.toml") in str(raised.value)


def test_kit_without_a_driver_section_fails():
    with pytest.raises(DriverError, match=r"\[driver\] has no cell"):
        chain_of(load_kit("sky130A"))


@pytest.mark.parametrize("stages", ["3", "0", '"4"', "true", "4.0"])
def test_fewer_than_four_stages_fail(tmp_path, stages):
    kit = kit_copy(tmp_path, DRIVER_SECTION.replace("stages = 4", f"stages = {stages}"))
    with pytest.raises(DriverError, match="stages must be 4 or more"):
        chain_of(kit)


@pytest.mark.parametrize("stages", [4, 5])
def test_four_stages_or_more_are_taken(tmp_path, stages):
    kit = kit_copy(tmp_path, DRIVER_SECTION.replace("stages = 4", f"stages = {stages}"))
    assert chain_of(kit).stages == stages


@pytest.mark.parametrize("sides, message", [
    ("{ B = 1, C = 2 }",        "sides must give each held pin 0 or 1"),
    ("{ B = 1, C = true }",     "sides must give each held pin 0 or 1"),
    ('"B = 1"',                 "sides must give each held pin 0 or 1"),
    ("{ A = 1, B = 1, C = 1 }", "holds A, the switching pin"),
    ("{ B = 1, D = 1 }",        "names D, which is not an input of sg13g2_nand3_1"),
])
def test_garbled_side_pins_fail(tmp_path, sides, message):
    kit = kit_copy(tmp_path, DRIVER_SECTION.replace("{ B = 1, C = 1 }", sides))
    with pytest.raises(DriverError, match=message):
        chain_of(kit)


def test_switching_pin_the_cell_lacks_fails(tmp_path):
    kit = kit_copy(tmp_path, DRIVER_SECTION.replace('pin    = "A"', 'pin    = "D"'))
    with pytest.raises(DriverError, match="names D, which is not an input"):
        chain_of(kit)


# ----------------------------------------------------------------------
# Stages
# ----------------------------------------------------------------------

def instances(kit, chain: Chain) -> list[dict[str, str]]:
    """Each instance line as port to net, in the subcircuit's port order."""
    ports = driver.subckt_ports(kit.spice_path, chain.cell)
    lines = driver.stage_lines(kit, chain, kit.spice_path)
    wired = []
    for line in lines:
        words = line.split()
        assert words[-1] == chain.cell and len(words) == len(ports) + 2
        wired.append(dict(zip(ports, words[1:-1])))
    return wired


def test_every_stage_output_carries_two_pin_loads(kit):
    chain = chain_of(kit)
    wired = instances(kit, chain)
    loads = {}
    for ports in wired:
        loads[ports["A"]] = loads.get(ports["A"], 0) + 1

    assert loads["n0"] == 1
    assert all(loads[f"n{stage}"] == 2 for stage in range(1, chain.stages + 1))
    assert sorted(loads) == ["n0"] + [f"n{stage}" for stage in range(1, chain.stages + 1)]


def test_each_stage_drives_the_next_and_holds_its_sides(kit):
    chain = chain_of(kit)
    wired = instances(kit, chain)
    drivers = [ports["Y"] for ports in wired]

    assert all(drivers.count(f"n{stage}") == 1 for stage in range(1, chain.stages + 1))
    assert len(set(drivers)) == len(drivers)
    assert all(ports["B"] == "vdd" and ports["C"] == "vdd" for ports in wired)
    assert all(ports["VDD"] == "vdd" and ports["VSS"] == "vss" for ports in wired)
    assert chain.measured == "n2"


def test_held_low_side_pin_goes_to_ground(kit):
    chain = Chain("sg13g2_nand3_1", "A", {"B": 1, "C": 0}, 4, 0.3294e-9)
    assert all(ports["C"] == "vss" for ports in instances(kit, chain))


def test_side_pin_left_undriven_fails(kit):
    chain = Chain("sg13g2_nand3_1", "A", {"B": 1}, 4, 0.3294e-9)
    with pytest.raises(DriverError, match="leaves C of sg13g2_nand3_1 undriven"):
        driver.stage_lines(kit, chain, kit.spice_path)


def pwl_points(deck: str) -> list[tuple[float, float]]:
    (line,) = [line for line in deck.splitlines() if line.startswith("Vin n0 0 pwl(")]
    numbers = [float(word) for word in line[len("Vin n0 0 pwl("):-1].split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def crossing_s(points, level_v: float, rising: bool) -> float:
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 < level_v <= v1) if rising else (v0 > level_v >= v1):
            return t0 + (level_v - v0) / (v1 - v0) * (t1 - t0)
    raise AssertionError(f"PWL never crosses {level_v} V")


def test_chain_deck_drives_a_ramp_of_the_chains_slew(kit):
    chain = chain_of(kit)
    deck, fall_start = chain_deck(kit, chain, kit.spice_path)
    points = pwl_points(deck)

    # 20 to 80% in 329.4 ps both ways, a ramp, the fall starting where measure splits the trace
    for rising in (True, False):
        lower = crossing_s(points, 0.2 * VDD_V, rising)
        upper = crossing_s(points, 0.8 * VDD_V, rising)
        assert abs(upper - lower) == pytest.approx(chain.slew_s, rel=1e-5)
    assert crossing_s(points, 0.999 * VDD_V, False) - fall_start < chain.slew_s / 0.6 * 0.01
    assert [volts for time, volts in points if time == pytest.approx(fall_start, abs=1e-15)] == [VDD_V]
    assert "wrdata trace.txt v(n2)" in deck
    assert sum(line.startswith("X") for line in deck.splitlines()) == 2 * chain.stages + 1


# ----------------------------------------------------------------------
# Measurement without ngspice
# ----------------------------------------------------------------------

def hand_trace(fall_start_s: float, rising=rising_share) -> np.ndarray:
    """The rising case of tests/cases/waveform, then its falling case from fall_start_s."""
    fall_start_ps = fall_start_s / PS
    times_ps = np.arange(0.0, fall_start_ps + 2000.0, 0.5)
    shares = np.array([rising(time) if time < fall_start_ps else 1.0 - falling_share(time - fall_start_ps)
                       for time in times_ps])
    return np.column_stack([times_ps * PS, VDD_V * shares])


@pytest.fixture
def fake_ngspice(monkeypatch, kit):
    """run_ngspice writing the hand trace, or failing as asked."""
    outcome = {"exit_code": 0, "lines": [], "trace": True, "rising": rising_share}
    _, fall_start_s = chain_deck(kit, chain_of(kit), kit.spice_path)

    def run_ngspice(deck, run_dir, spiceinit, environment):
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / "deck.sp").write_text(deck)
        if outcome["trace"]:
            np.savetxt(run_dir / driver.TRACE, hand_trace(fall_start_s, outcome["rising"]))
        return Run(outcome["lines"], outcome["exit_code"], 0.0, 0.0, 0.0)

    monkeypatch.setattr(driver, "run_ngspice", run_ngspice)
    return outcome


def test_measure_normalises_both_edges_to_their_hand_values(kit, tmp_path, fake_ngspice):
    measured = driver.measure(kit, tmp_path)
    expected = [(hand_time_ps(share) - 250.0) / SPAN_PS for share in SHARES]

    # The falling case runs twice as slow, so only its seconds differ
    assert measured.rise == pytest.approx(expected, abs=1e-4)
    assert measured.fall == pytest.approx(expected, abs=1e-4)
    assert measured.rise_s == pytest.approx(SPAN_PS * PS, abs=0.002 * PS)
    assert measured.fall_s == pytest.approx(2 * SPAN_PS * PS, abs=0.004 * PS)
    assert measured.points == close_shape(np.mean([measured.rise, measured.fall], axis=0))
    assert measured.points[-1][0] == pytest.approx((60 + 40 * np.log(80)) / SPAN_PS, abs=1e-4)


def test_measure_fails_on_an_edge_short_of_the_upper_threshold(kit, tmp_path, fake_ngspice):
    fake_ngspice["rising"] = short_share
    with pytest.raises(DriverError, match="rising edge: the edge never reaches share") as raised:
        driver.measure(kit, tmp_path)
    assert str(tmp_path / "runs" / "driver_waveform" / driver.TRACE) in str(raised.value)


def test_measure_fails_when_ngspice_fails(kit, tmp_path, fake_ngspice):
    fake_ngspice["exit_code"] = 1
    with pytest.raises(DriverError, match="exited with 1") as raised:
        driver.measure(kit, tmp_path)
    assert str(tmp_path / "runs" / "driver_waveform" / "deck.sp") in str(raised.value)


def test_measure_fails_on_an_ngspice_error_line(kit, tmp_path, fake_ngspice):
    fake_ngspice["lines"] = ["Error: no such vector v(n2)"]
    with pytest.raises(DriverError, match="Error: no such vector"):
        driver.measure(kit, tmp_path)


def test_measure_fails_without_a_trace(kit, tmp_path, fake_ngspice):
    fake_ngspice["trace"] = False
    stale = tmp_path / "runs" / "driver_waveform" / driver.TRACE
    stale.parent.mkdir(parents=True)
    stale.write_text("0 0\n")
    with pytest.raises(DriverError, match="wrote no trace"):
        driver.measure(kit, tmp_path)


@pytest.mark.parametrize("text", ["0 0\n1e-12 0.5\n", "0 0 0\n" * 200, "0 zero\n" * 200])
def test_garbled_trace_fails_naming_it(tmp_path, text):
    path = tmp_path / driver.TRACE
    path.write_text(text)
    with pytest.raises(DriverError) as raised:
        read_trace(path)
    assert str(path) in str(raised.value)


def test_span_is_the_lower_to_upper_time_in_seconds(kit):
    data = hand_trace(3e-9)
    rising = data[:, 0] < 3e-9
    thresholds = Thresholds.from_header(kit.header)

    assert span_s(data[rising, 0], data[rising, 1], VDD_V, thresholds, True) == pytest.approx(SPAN_PS * PS,
                                                                                             abs=0.002 * PS)
    assert span_s(data[~rising, 0], data[~rising, 1], VDD_V, thresholds, False) == pytest.approx(
        2 * SPAN_PS * PS, abs=0.004 * PS)


# ----------------------------------------------------------------------
# Rebuild check
# ----------------------------------------------------------------------

def measured_with(kit, share: float | None = None, by: float = 0.0) -> Measured:
    """The committed shape as if just measured, one share moved by some lower-to-upper times."""
    committed = read_file(KITS_DIR / f"{KIT}.waveform.toml")
    points = [(time + by if point_share == share else time, point_share) for time, point_share in committed.points]
    zeros = np.zeros(len(SHARES))
    return Measured(chain_of(kit), zeros, zeros, 64.48 * PS, 101.83 * PS, points)


@pytest.fixture
def fake_measure(monkeypatch):
    chosen = {}
    monkeypatch.setattr(driver, "measure", lambda kit, build: chosen["measured"])
    return chosen


@pytest.mark.parametrize("by", [0.0049, -0.0049])
def test_rebuild_just_inside_the_tolerance_agrees(tmp_path, fake_measure, by):
    kit = kit_copy(tmp_path)
    fake_measure["measured"] = measured_with(kit, 0.5, by)
    lines = rebuild(kit, tmp_path / "build")

    assert lines[-1].startswith(f"driver-waveform: {kit.waveform_path} agrees, largest difference 0.0049")
    assert read_file(tmp_path / "build" / "waveform.toml").time_at(0.5) == pytest.approx(0.995396 + by, abs=1e-9)
    assert (tmp_path / "build" / "driver_waveform.json").is_file()


@pytest.mark.parametrize("by", [0.0051, -0.0051])
def test_rebuild_just_past_the_tolerance_fails(tmp_path, fake_measure, by):
    kit = kit_copy(tmp_path)
    fake_measure["measured"] = measured_with(kit, 0.5, by)
    with pytest.raises(DriverError, match="differs by more than 0.005") as raised:
        rebuild(kit, tmp_path / "build")
    assert str(kit.waveform_path) in str(raised.value) and "share 0.5:" in str(raised.value)


def test_rebuild_without_a_committed_file_fails_naming_it(tmp_path, fake_measure):
    kit = kit_copy(tmp_path, waveform=False)
    fake_measure["measured"] = measured_with(kit)
    with pytest.raises(DriverError, match="not found") as raised:
        rebuild(kit, tmp_path / "build")
    assert str(kit.waveform_path) in str(raised.value)
    assert f"cinder-shift driver-waveform --kit {KIT} --update" in str(raised.value)


def test_rebuild_with_a_garbled_committed_file_fails_naming_it(tmp_path, fake_measure):
    kit = kit_copy(tmp_path)
    kit.waveform_path.write_text(kit.waveform_path.read_text().replace("[models]", "[model]"))
    fake_measure["measured"] = measured_with(kit)
    with pytest.raises(DriverError, match="--update") as raised:
        rebuild(kit, tmp_path / "build")
    assert str(kit.waveform_path) in str(raised.value)


def test_update_writes_the_committed_file(tmp_path, fake_measure):
    kit = kit_copy(tmp_path, waveform=False)
    fake_measure["measured"] = measured_with(kit, 0.5, 0.0051)
    lines = rebuild(kit, tmp_path / "build", update=True)
    text = kit.waveform_path.read_text()

    assert lines[-1] == f"driver-waveform: wrote {kit.waveform_path}"
    assert text == (tmp_path / "build" / "waveform.toml").read_text()
    assert re.search(r"^# Generated by cinder-shift driver-waveform --kit ihp-sg13g2; do not edit\.$", text, re.M)
    assert read_file(kit.waveform_path).time_at(0.5) == pytest.approx(0.995396 + 0.0051, abs=1e-9)
    assert rebuild(kit, tmp_path / "build")[-1].startswith(f"driver-waveform: {kit.waveform_path} agrees")
