# ----------------------------------------------------------------------
# test_flop.py  flip-flop clock edge decks and their cost
# ----------------------------------------------------------------------

import re
from types import SimpleNamespace

import pytest

from cinder_shift import deck, flop
from cinder_shift.deck import SETTLE_OHM, SETTLE_S, Thresholds
from cinder_shift.flop import FlopError, clock_timeline, prepare_flop, render_clock_deck, transient_cost_s
from cinder_shift.kit import load_kit

CELL = "dfrbp_1"


@pytest.fixture(scope="module")
def dfrbp(tmp_path_factory):
    build = tmp_path_factory.mktemp("flop")
    kit = load_kit("ihp-sg13g2")
    return SimpleNamespace(kit=kit, build=build, flop=prepare_flop(kit, CELL, build))


def sources(text: str) -> dict[str, list[tuple[float, float]]]:
    """PWL points of every input source, by node."""
    found = {}
    for match in re.finditer(r"^Vin_(\w+) \w+ 0 pwl\(([^)]*)\)$", text, re.MULTILINE):
        numbers = [float(word) for word in match.group(2).split()]
        found[match.group(1)] = list(zip(numbers[0::2], numbers[1::2]))
    return found


def stop_s(text: str) -> float:
    (line,) = [line for line in text.splitlines() if line.startswith("tran ")]
    return float(line.split()[2])


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def test_window_at_largest_slew_holds_both_clock_edges_and_settling(dfrbp):
    slew_s, load_f = max(dfrbp.flop.slews_s), max(dfrbp.flop.loads_f)
    text = render_clock_deck(dfrbp.flop, slew_s, load_f, [0.0], 1)
    clock = sources(text)["clk"]
    vdd_v = dfrbp.kit.vdd_v
    thresholds = Thresholds.from_kit(dfrbp.kit)

    # rise, fall, rise: each edge runs rail to rail over the kit's shape
    edges = []
    for (start, low), (end, high) in zip(clock, clock[1:]):
        if low == high:
            continue
        if edges and edges[-1][1] == start and (high > low) == edges[-1][2]:
            edges[-1] = (edges[-1][0], end, high > low)
        else:
            edges.append((start, end, high > low))
    assert [rising for _, _, rising in edges] == [True, False, True]
    assert [end - start for start, end, _ in edges] == pytest.approx(
        [thresholds.edge_s(slew_s, True), thresholds.edge_s(slew_s, False), thresholds.edge_s(slew_s, True)],
        rel=1e-3)
    assert stop_s(text) >= edges[-1][1] + SETTLE_S + SETTLE_OHM * load_f
    assert clock[-1] == (pytest.approx(edges[-1][1]), vdd_v)


def test_clock_high_time_and_data_quiet_time_are_kept(dfrbp):
    thresholds = Thresholds.from_kit(dfrbp.kit)
    slew_s, side_s = max(dfrbp.flop.slews_s), min(dfrbp.flop.slews_s)
    times = clock_timeline(thresholds, slew_s, side_s, max(dfrbp.flop.loads_f))
    edge_s = thresholds.edge_s(slew_s, True)

    assert times.fall_s - times.first_s >= edge_s + 0.5e-9
    data_end = times.data_s + thresholds.edge_s(side_s, False) - thresholds.edge_lead_s(side_s, False)
    second_start = times.second_s - thresholds.edge_lead_s(slew_s, True)
    assert second_start - data_end >= 1e-9 - 1e-15
    assert times.data_s > times.fall_s


@pytest.mark.parametrize("largest", [False, True])
def test_every_pwl_has_strictly_rising_times(dfrbp, largest):
    slew_s = (max if largest else min)(dfrbp.flop.slews_s)
    text = render_clock_deck(dfrbp.flop, slew_s, max(dfrbp.flop.loads_f), [0.0, 0.05], 3)

    found = sources(text)
    assert set(found) == {"clk", "d", "reset_b"}
    for points in found.values():
        times = [time for time, _ in points]
        assert all(later > earlier for earlier, later in zip(times, times[1:]))


@pytest.mark.parametrize("largest", [False, True])
def test_every_output_carries_the_points_load(dfrbp, largest):
    load_f = (max if largest else min)(dfrbp.flop.loads_f)
    text = render_clock_deck(dfrbp.flop, min(dfrbp.flop.slews_s), load_f, [0.0], 1)

    loads = {match.group(1): float(match.group(2)) for match in re.finditer(r"^Cload_(\w+) \w+ 0 (\S+)$", text, re.MULTILINE)}
    assert loads == {"q": pytest.approx(load_f), "q_n": pytest.approx(load_f)}


def test_template_key_the_deck_does_not_give_fails(dfrbp, tmp_path, monkeypatch):
    text = (deck.TEMPLATES / "clock_edge.sp").read_text()
    (tmp_path / "clock_edge.sp").write_text(text.replace("{{options}}", "{{options}} {{gmin}}"))
    monkeypatch.setattr(deck, "TEMPLATES", tmp_path)

    with pytest.raises(FlopError, match="gmin"):
        render_clock_deck(dfrbp.flop, min(dfrbp.flop.slews_s), max(dfrbp.flop.loads_f), [0.0], 1)


# ----------------------------------------------------------------------
# Output checks, with the run replaced
# ----------------------------------------------------------------------

GOOD = ["SHIFT 0.0000", "CLOCK_TO_Q 0 0.0000 1.01041E-09 8.22319E-10"]


@pytest.mark.parametrize("loaded, empty, exit_code, message", [
    ([], ["SHIFT 0.0000"], 0, "shift lines"),
    (["SHIFT 0.0000"], ["SHIFT 0.0000"], 0, "delay lines missing"),
    (["SHIFT 0.0000", "CLOCK_TO_Q 0 0.0000 1.01041E-09"], ["SHIFT 0.0000"], 0, "garbled delay line"),
    (["SHIFT 0.0000", "CLOCK_TO_Q 0 0.0000 1.01041E-09 d0f"], ["SHIFT 0.0000"], 0, "garbled delay line"),
    (GOOD + GOOD[1:], ["SHIFT 0.0000"], 0, "repeated"),
    (GOOD[:1] + ["Error: measure  d0f  (TRIG) : out of interval"] + GOOD[1:], ["SHIFT 0.0000"], 0,
     "ngspice reported"),
    (GOOD, ["SHIFT 0.0000"], 1, "exited with 1"),
    (GOOD, [], 0, "shift lines"),
])
def test_garbled_or_empty_output_fails(dfrbp, monkeypatch, loaded, empty, exit_code, message):
    def fake_run(kit, text, folder):
        return (empty if folder.name.endswith("_0") else loaded), exit_code, 1.0

    monkeypatch.setattr(flop, "run_deck", fake_run)

    with pytest.raises(FlopError, match=message) as raised:
        transient_cost_s(dfrbp.kit, CELL, min(dfrbp.flop.slews_s), max(dfrbp.flop.loads_f), dfrbp.build, 1)
    assert "deck.sp" in str(raised.value)


# ----------------------------------------------------------------------
# Real run
# ----------------------------------------------------------------------

def test_one_transient_at_smallest_slew_costs_time_and_switches_q(dfrbp):
    cost = transient_cost_s(dfrbp.kit, CELL, min(dfrbp.flop.slews_s), max(dfrbp.flop.loads_f),
                            dfrbp.build, 1)

    assert cost.per_transient_s > 0
    assert cost.loaded_cpu_s > cost.empty_cpu_s > 0
    (delays,) = cost.clock_to_q_s
    assert all(0 < delay < cost.stop_s for delay in delays)
