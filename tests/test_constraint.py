# ----------------------------------------------------------------------
# test_constraint.py  constraint probes, verdicts and searches
# ----------------------------------------------------------------------

import math
import re
from types import SimpleNamespace

import pytest

from cinder_shift import constraint
from cinder_shift.constraint import (BRACKET_S, PROBE_OPTIONS, PUSH_OUT, REFERENCE_SKEW_S, ConstraintError,
                                     ProbePoint, cold_window, probe_cap, probe_timeline, probe_verdict,
                                     read_probes, render_probe_deck, search)
from cinder_shift.deck import Thresholds
from cinder_shift.flop import Flop
from cinder_shift.kit import load_kit

VDD_V      = 1.2
REFERENCE  = 200e-12       # clock to Q far from the failing skew
FAILING_S  = 96.3e-12      # Q never switches at or below this skew
SCALE_S    = 20e-12
SPREAD_S   = 50e-12
WINDOW_S   = (-30e-12, REFERENCE_SKEW_S)


# ----------------------------------------------------------------------
# A convex push-out curve whose failing side never switches Q
# ----------------------------------------------------------------------

def clock_to_q(skew_s: float, failing_s: float = FAILING_S) -> float | None:
    if skew_s <= failing_s:
        return None
    return REFERENCE + SCALE_S * math.log(1 + SPREAD_S / (skew_s - failing_s))


def answer_s(failing_s: float = FAILING_S) -> float:
    """Skew at which the curve reaches the limit set by its own value at the reference skew."""
    limit = (1 + PUSH_OUT) * clock_to_q(REFERENCE_SKEW_S, failing_s)
    return failing_s + SPREAD_S / (math.exp((limit - REFERENCE) / SCALE_S) - 1)


class Counted:
    def __init__(self, failing_s: float = FAILING_S):
        self.failing_s = failing_s
        self.skews: list[float] = []

    def __call__(self, skew_s: float) -> float | None:
        self.skews.append(skew_s)
        return clock_to_q(skew_s, self.failing_s)


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def test_cold_search_finds_the_limit_within_the_bracket_and_the_cap():
    probe = Counted()
    result = search(probe, WINDOW_S, "cold")

    assert result.value_s - BRACKET_S <= answer_s() <= result.value_s
    assert abs(result.value_s - result.failing_s) <= BRACKET_S
    assert len(result.probes) == len(probe.skews) <= result.cap
    assert result.cap == probe_cap(WINDOW_S[1] - WINDOW_S[0])
    assert result.limit_s == pytest.approx((1 + PUSH_OUT) * clock_to_q(REFERENCE_SKEW_S))
    assert not result.warm


def test_search_records_every_probe_once_in_order():
    probe = Counted()
    result = search(probe, WINDOW_S, "cold")

    assert [skew for skew, _ in result.probes] == probe.skews
    assert len(set(probe.skews)) == len(probe.skews)
    assert probe.skews[:2] == [REFERENCE_SKEW_S, WINDOW_S[0]]
    assert [value for _, value in result.probes] == [clock_to_q(skew) for skew in probe.skews]


@pytest.mark.parametrize("moved_s", [0.0, 3e-12, -4e-12, 25e-12, -60e-12])
def test_warm_and_cold_starts_reach_the_same_value(moved_s):
    previous = search(Counted(), WINDOW_S, "cold").value_s
    cold = search(Counted(FAILING_S + moved_s), WINDOW_S, "cold")
    warm = search(Counted(FAILING_S + moved_s), WINDOW_S, "warm", start_s=previous)

    assert warm.warm
    assert abs(warm.value_s - cold.value_s) <= BRACKET_S
    assert warm.value_s - BRACKET_S <= answer_s(FAILING_S + moved_s) <= warm.value_s
    assert len(warm.probes) < len(cold.probes)
    assert len(warm.probes) <= warm.cap


def test_search_on_a_passing_side_below_the_failing_side():
    # hold-like orientation: larger skews fail
    def mirrored(skew_s):
        return clock_to_q(-skew_s)

    result = search(mirrored, (30e-12, -REFERENCE_SKEW_S), "mirrored", reference_skew_s=-REFERENCE_SKEW_S)
    assert -result.value_s - BRACKET_S <= answer_s() <= -result.value_s


def test_window_with_no_failing_probe_fails_naming_the_point():
    with pytest.raises(ConstraintError, match="point A at 100 mV: no failing probe"):
        search(Counted(-100e-12), WINDOW_S, "point A at 100 mV")


def test_window_with_no_passing_probe_fails():
    # the passing end lies below the failing skew
    with pytest.raises(ConstraintError, match="no passing probe"):
        search(Counted(), (-30e-12, 90e-12), "point B", reference_skew_s=REFERENCE_SKEW_S)


def test_reference_that_never_switches_fails():
    with pytest.raises(ConstraintError, match="never switched at the reference"):
        search(lambda skew_s: None, WINDOW_S, "point C")


@pytest.mark.parametrize("start_s", [-25e-12, 2.9e-9])
def test_warm_start_whose_window_holds_no_failing_probe_fails(start_s):
    with pytest.raises(ConstraintError, match="no failing probe"):
        search(Counted(-100e-12), WINDOW_S, "point D", start_s=start_s)


def test_warm_start_past_the_window_widens_to_the_passing_end():
    result = search(Counted(), WINDOW_S, "point E", start_s=-29e-12)
    assert result.value_s - BRACKET_S <= answer_s() <= result.value_s


def test_cap_reached_fails(monkeypatch):
    monkeypatch.setattr(constraint, "probe_cap", lambda *arguments: 6)
    with pytest.raises(ConstraintError, match="6 probes reached with the bracket at"):
        search(Counted(), WINDOW_S, "point F")


def test_cap_allows_bisection_of_the_whole_window():
    window = WINDOW_S[1] - WINDOW_S[0]
    bisections = math.ceil(math.log2(window / BRACKET_S))
    assert probe_cap(window) >= 3 + bisections
    assert probe_cap(window, warm_half_s=10e-12) > probe_cap(window)


@pytest.mark.parametrize("value", [math.nan, -1e-12, 0.0])
def test_probe_value_that_is_no_delay_fails(value):
    with pytest.raises(ConstraintError, match="gave clock to Q"):
        search(lambda skew_s: value if skew_s < 1e-9 else REFERENCE, WINDOW_S, "point G")


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

WINDOW = 2e-9


@pytest.mark.parametrize("line, rising, expected", [
    ("PROBE 0 0.1000 1.19E-05 1.2 1.84643E-10", True, 1.84643e-10),
    ("PROBE 0 0.1000 1.19E-05 5.4E-08 none", True, None),
    ("PROBE 0 0.1000 1.19E-05 0.6 none", True, None),
    ("PROBE 0 0.1000 1.19999 2.1E-07 1.9E-10", False, 1.9e-10),
    ("PROBE 0 0.1000 1.19999 1.19 none", False, None),
])
def test_verdict_passes_and_fails(line, rising, expected):
    assert probe_verdict(line, "deck.sp", rising, VDD_V, WINDOW) == expected


@pytest.mark.parametrize("line, message", [
    ("PROBE 0 0.1000 1.19E-05 1.2", "garbled"),
    ("PROBE 0 0.1000 1.19E-05 1.2 1.8E-10 7", "garbled"),
    ("PROBE 0 0.1000 1.19E-05 1.2 d0", "garbled"),
    ("PROBE 0 0.1000 1.19E-05 nan 1.8E-10", "not a finite number"),
    ("PROBE 0 0.1000 1.19E-05 1.2 NaN", "not a finite number"),
    ("PROBE 0 0.1000 0.5 1.2 1.8E-10", "before the clock edge"),
    ("PROBE 0 0.1000 1.19E-05 1.2 none", "disagree"),
    ("PROBE 0 0.1000 1.19E-05 0.3 1.8E-10", "disagree"),
    ("PROBE 0 0.1000 1.19E-05 1.2 -1E-12", "outside"),
    ("PROBE 0 0.1000 1.19E-05 1.2 3E-09", "outside"),
])
def test_verdict_on_a_bad_line_fails_naming_the_deck(line, message):
    with pytest.raises(ConstraintError, match=message) as raised:
        probe_verdict(line, "runs/probe_3/deck.sp", True, VDD_V, WINDOW)
    assert "runs/probe_3/deck.sp" in str(raised.value)


@pytest.mark.parametrize("share, passes", [(0.1999, True), (0.2, True), (0.2001, False)])
def test_push_out_just_inside_and_just_past_the_limit(share, passes):
    # the reference probe sets the limit; the probe nearest the failing end decides
    def probe(skew_s):
        if skew_s == REFERENCE_SKEW_S:
            return REFERENCE
        return REFERENCE * (1 + share) if skew_s > 0 else None

    if passes:
        result = search(probe, (-1e-12, REFERENCE_SKEW_S), "edge", bracket_s=2e-12)
        assert abs(result.value_s) <= 2e-12
    else:
        with pytest.raises(ConstraintError, match="no passing probe"):
            search(probe, (-1e-12, 1e-12), "edge", reference_skew_s=REFERENCE_SKEW_S)


# ----------------------------------------------------------------------
# Session lines
# ----------------------------------------------------------------------

@pytest.fixture
def probe_point():
    thresholds = Thresholds(0.5, 0.5, 0.5, 0.5, 0.2, 0.2, 0.8, 0.8, 1.0)
    return SimpleNamespace(thresholds=thresholds, point=ProbePoint(20e-12, 20e-12, True, 1e-15))


GOOD = ["SHIFT 0.1000", "PROBE 0 0.1000 1.19E-05 1.2 1.84643E-10", "PROBE 1 0.1000 1.19E-05 5.4E-08 none"]


def test_session_lines_give_each_probe_in_order(probe_point):
    values = read_probes(GOOD, 0, "deck.sp", probe_point.thresholds, probe_point.point, [3e-9, 0.0], VDD_V)
    assert values == [1.84643e-10, None]


@pytest.mark.parametrize("lines, exit_code, message", [
    (GOOD[:2], 0, "probe lines missing"),
    (GOOD + GOOD[1:2], 0, "repeated"),
    (GOOD + ["PROBE 2 0.1000 1.19E-05 1.2 1.8E-10"], 0, "unexpected probe line 2"),
    (["SHIFT 0.1000", "PROBE x 0.1000 1.19E-05 1.2 1.8E-10", GOOD[2]], 0, "garbled"),
    (GOOD[1:], 0, "shift lines"),
    (GOOD[:1] + ["Warning: Dynamic gmin stepping failed"] + GOOD[1:], 0, "ngspice reported"),
    (GOOD, 1, "exited with 1"),
])
def test_garbled_missing_or_troubled_session_fails(probe_point, lines, exit_code, message):
    with pytest.raises(ConstraintError, match=message) as raised:
        read_probes(lines, exit_code, "probe_0/deck.sp", probe_point.thresholds, probe_point.point, [3e-9, 0.0],
                    VDD_V)
    assert "probe_0/deck.sp" in str(raised.value)


# ----------------------------------------------------------------------
# Timeline and deck
# ----------------------------------------------------------------------

@pytest.mark.parametrize("skew_s", [3e-9, 100e-12, 0.0, -200e-12])
def test_probe_places_the_skew_and_starts_both_edges_after_zero(probe_point, skew_s):
    thresholds, point = probe_point.thresholds, probe_point.point
    times = probe_timeline(thresholds, point, skew_s)

    assert times.clock_s - times.data_s == pytest.approx(skew_s)
    assert times.quiet_s >= 0
    assert times.data_s - thresholds.edge_lead_s(point.data_slew_s, True) >= 0
    assert times.stop_s > max(times.clock_s, times.data_s) + 1e-9


def test_cold_window_fails_past_the_clock_and_passes_at_the_reference(probe_point):
    fail_s, pass_s = cold_window(probe_point.thresholds, probe_point.point)
    assert pass_s == REFERENCE_SKEW_S
    assert fail_s < -probe_point.point.data_slew_s


@pytest.fixture(scope="module")
def deck_cell():
    kit = load_kit("ihp-sg13g2")
    flop = Flop(kit, "sg13g2_dfrbp_1", "/cells/sg13g2_dfrbp_1.sp", ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"],
                "CLK", "D", "RESET_B", None, "Q", ["Q", "Q_N"], [18.6e-12], [1e-15])
    return constraint.ConstraintCell(flop, "net5", "net4", (18.6e-12,), (18.6e-12,))


@pytest.mark.parametrize("rising, stored", [(True, "0"), (False, "1.2")])
def test_deck_prepares_the_latches_before_each_tran(deck_cell, rising, stored):
    point = ProbePoint(18.6e-12, 18.6e-12, rising, 1e-15)
    text = render_probe_deck(deck_cell, point, [3e-9, 100e-12], 0.1, "probes")

    assert ".ic v(xdut.net5)={slave_v} v(xdut.net4)={master_v}" in text
    assert ".param slave_v = 0" in text and ".param master_v = 0" in text
    control = text[text.index(".control"):]
    assert control.count("alterparam dvth_pmos = $dvth_v") == 1
    expected = [f"alterparam slave_v = {stored}", f"alterparam master_v = {stored}", "reset", "save v(clk) v(q)",
                "alter @vin_d[pwl]", "alter @vin_clk[pwl]", "tran "]
    lines = control.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("alterparam slave_v")]
    assert len(starts) == 2
    for start in starts:
        assert [line[:len(word)] for line, word in zip(lines[start:], expected)] == expected


def test_deck_options_leave_klu_off(deck_cell):
    text = render_probe_deck(deck_cell, ProbePoint(18.6e-12, 18.6e-12, True, 1e-15), [3e-9], 0.0, "probes")
    (options,) = [line for line in text.splitlines() if line.startswith(".option")]
    assert "klu" not in options.split()
    assert options == f".option {PROBE_OPTIONS}"
    assert "method=gear" in options and "trtol=0.15" in options


def test_deck_measures_clock_to_q_only_where_q_reached_its_new_level(deck_cell):
    text = render_probe_deck(deck_cell, ProbePoint(18.6e-12, 18.6e-12, False, 1e-15), [100e-12], 0.0, "probes")
    lines = text.splitlines()
    branch = lines.index("if e0 < 0.12")
    assert lines[branch + 1].startswith("meas tran d0 trig v(clk) val=0.6 rise=1 targ v(q) val=0.6 fall=1")
    assert lines[branch + 3] == "else"
    assert lines[branch + 4].endswith(" none")
    assert any(re.match(r"meas tran b0 min v\(q\) from=0 to=", line) for line in lines)
    assert lines[branch + 5:branch + 7] == ["end", "destroy all"]


def test_empty_deck_holds_no_tran(deck_cell):
    text = render_probe_deck(deck_cell, ProbePoint(18.6e-12, 18.6e-12, True, 1e-15), [], 0.0, "empty")
    lines = text[text.index(".control"):].splitlines()
    assert not [line for line in lines if line.startswith(("tran ", "reset", "meas "))]
    assert "0 probes at dVth 0.0000 V" in text
