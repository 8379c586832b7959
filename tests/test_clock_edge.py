# ----------------------------------------------------------------------
# test_clock_edge.py  clock edge deck studies and their fixture
# ----------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from cinder_shift import clock_edge
from cinder_shift.cells import prepare_cell
from cinder_shift.clock_edge import (BOUND_SHARE, LEAD_LIMIT_S, TWO_EDGE_SHARE, StudyError, choose_setting,
                                     data_lead_trans, least_lead, read_fixture, two_edge_share)
from cinder_shift.deck import Thresholds, edge_timeline, flop_trans, render_arc_deck
from cinder_shift.kit import load_kit

FIXTURE = Path(__file__).parent / "cases" / "clock_edge" / "corners.txt"
EDGES   = ("rise", "fall")


# ----------------------------------------------------------------------
# One edge against two, from the committed fixture
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def corners():
    _, found = read_fixture(FIXTURE)
    return found


def test_fixture_names_its_run_and_four_corners(corners):
    header, _ = read_fixture(FIXTURE)
    assert set(header) == {"date", "commit", "ngspice", "machine"}
    assert "ngspice-45" in header["ngspice"]
    assert len({(corner.slew_s, corner.load_f) for corner in corners}) == 4
    assert len({corner.slew_s for corner in corners}) == len({corner.load_f for corner in corners}) == 2


def test_one_edge_and_two_edge_clock_to_q_agree_at_every_corner(corners):
    for corner in corners:
        for edge in EDGES:
            share = two_edge_share(corner.one_edge_s[edge], corner.two_edge_s[edge])
            assert share <= TWO_EDGE_SHARE, (corner.slew_s, corner.load_f, edge, share)


def test_swapped_edges_miss_by_far(corners):
    for corner in corners:
        assert two_edge_share(corner.one_edge_s["rise"], corner.two_edge_s["fall"]) > 10 * TWO_EDGE_SHARE
        assert two_edge_share(corner.one_edge_s["fall"], corner.two_edge_s["rise"]) > 10 * TWO_EDGE_SHARE


def test_a_doubled_delay_misses_by_far(corners):
    for corner in corners:
        for edge in EDGES:
            assert two_edge_share(2 * corner.one_edge_s[edge], corner.two_edge_s[edge]) > 0.9
            assert two_edge_share(corner.one_edge_s[edge], 2 * corner.two_edge_s[edge]) > 0.4


def test_no_comparison_with_a_zero_or_missing_value():
    with pytest.raises(StudyError):
        two_edge_share(1e-10, 0.0)
    with pytest.raises(StudyError):
        two_edge_share(math.nan, 1e-10)


# ----------------------------------------------------------------------
# Garbled and missing fixture lines
# ----------------------------------------------------------------------

def edited(tmp_path: Path, change) -> Path:
    lines = FIXTURE.read_text().splitlines()
    path = tmp_path / "corners.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    return path


def first(lines: list[str], pattern: str) -> int:
    return next(number for number, line in enumerate(lines) if re.search(pattern, line))


def dropped(pattern: str):
    return lambda lines: [line for number, line in enumerate(lines) if number != first(lines, pattern)]


def replaced(pattern: str, old: str, new: str):
    def change(lines):
        number = first(lines, pattern)
        return [*lines[:number], lines[number].replace(old, new, 1), *lines[number + 1:]]
    return change


@pytest.mark.parametrize("change, message", [
    (dropped(r"^CLOCK_TO_Q"), "two-edge edges"),
    (dropped(r"^RESULT delay \S+ CLK_to_Q_rising_edge s0 fall"), "one-edge edges"),
    (dropped(r"^# commit"), r"header lines \['commit'\] missing"),
    (dropped(r"^# ngspice"), r"header lines \['ngspice'\] missing"),
    (dropped(r"^CORNER"), "before the first CORNER"),
    (replaced(r"^CLOCK_TO_Q", "E-", "x-"), "garbled fixture line"),
    (replaced(r"^CLOCK_TO_Q", " 0.0000 ", " "), "garbled fixture line"),
    (replaced(r"^RESULT delay", " ok ", " failed "), "garbled fixture line"),
    (replaced(r"^RESULT delay", "e-10 ", "e-1q "), "garbled fixture line"),
    (replaced(r"^CORNER", "CORNER", "CORNERS"), "garbled fixture line"),
    (lambda lines: [*lines, next(line for line in lines if line.startswith("CLOCK_TO_Q"))], "repeated"),
    (lambda lines: [line for line in lines if line.startswith("#")], "no CORNER line"),
])
def test_garbled_or_missing_fixture_line_fails(tmp_path, change, message):
    with pytest.raises(StudyError, match=message):
        read_fixture(edited(tmp_path, change))


def test_missing_fixture_fails(tmp_path):
    with pytest.raises(StudyError, match="not found"):
        read_fixture(tmp_path / "corners.txt")


# ----------------------------------------------------------------------
# trtol rule, made-up values
# ----------------------------------------------------------------------

KEY_SLOW = ("CLK_to_Q", "rise", "delay")      # 100 ps: bound 5 ps, a quarter 1.25 ps
KEY_FAST = ("CLK_to_Q", "fall", "transition")  # 10 ps: bound 2 ps, a quarter 0.5 ps


def settings(loose: dict[float, tuple[float, float]], order: list[float]) -> dict:
    """Values at each trtol, given as changes (ps) of the slow and the fast value from the reference."""
    changes = {0.15: (0.0, 0.0), **loose}
    return {trtol: {KEY_SLOW: (100 + changes[trtol][0]) * 1e-12, KEY_FAST: (10 + changes[trtol][1]) * 1e-12}
            for trtol in order}


ORDERS = [[0.15, 1.0, 7.0], [7.0, 1.0, 0.15]]


@pytest.mark.parametrize("order", ORDERS)
def test_rule_keeps_the_loosest_setting_just_inside_a_quarter_of_the_bound(order):
    inside = 0.99 * BOUND_SHARE
    assert choose_setting(settings({1.0: (0.0, 0.0), 7.0: (-inside * 5, inside * 2)}, order), 0.15) == 7.0


@pytest.mark.parametrize("order", ORDERS)
@pytest.mark.parametrize("past", [(1.01 * BOUND_SHARE * 5, 0.0), (0.0, -1.01 * BOUND_SHARE * 2)])
def test_rule_drops_a_setting_just_past_a_quarter_of_the_bound(order, past):
    inside = 0.99 * BOUND_SHARE
    assert choose_setting(settings({1.0: (inside * 5, inside * 2), 7.0: past}, order), 0.15) == 1.0


@pytest.mark.parametrize("order", ORDERS)
def test_rule_keeps_the_reference_when_both_looser_settings_miss(order):
    past = 1.01 * BOUND_SHARE
    assert choose_setting(settings({1.0: (past * 5, 0.0), 7.0: (0.0, past * 2)}, order), 0.15) == 0.15


@pytest.mark.parametrize("order", ORDERS)
def test_rule_judges_each_setting_alone(order):
    past = 1.01 * BOUND_SHARE
    assert choose_setting(settings({1.0: (past * 5, 0.0), 7.0: (0.0, 0.0)}, order), 0.15) == 7.0


def test_rule_fails_on_missing_or_broken_values():
    values = settings({1.0: (0.0, 0.0), 7.0: (0.0, 0.0)}, [0.15, 1.0, 7.0])
    del values[7.0][KEY_FAST]
    with pytest.raises(StudyError, match="different values"):
        choose_setting(values, 0.15)
    values = settings({1.0: (0.0, 0.0), 7.0: (0.0, 0.0)}, [0.15, 1.0, 7.0])
    values[1.0][KEY_SLOW] = math.nan
    with pytest.raises(StudyError, match="finite"):
        choose_setting(values, 0.15)
    with pytest.raises(StudyError, match="reference"):
        choose_setting(settings({1.0: (0.0, 0.0), 7.0: (0.0, 0.0)}, [1.0, 7.0]), 0.15)


# ----------------------------------------------------------------------
# Least lead, made-up values
# ----------------------------------------------------------------------

SETTLED = {"rise": 180e-12, "fall": 160e-12}


def leads(changes: dict[float, tuple[float, float]]) -> dict:
    return {lead: {"rise": SETTLED["rise"] + rise, "fall": SETTLED["fall"] + fall}
            for lead, (rise, fall) in changes.items()}


@pytest.mark.parametrize("sign", [1, -1])
def test_least_lead_is_the_first_of_the_leads_within_the_limit(sign):
    inside, past = 0.9 * LEAD_LIMIT_S, 1.1 * LEAD_LIMIT_S
    found = leads({0.1e-9: (sign * past, 0.0), 0.2e-9: (0.0, sign * inside), 0.5e-9: (sign * inside, 0.0)})
    assert least_lead(found, SETTLED) == 0.2e-9
    found = leads({0.1e-9: (0.0, 0.0), 0.2e-9: (0.0, sign * past), 0.5e-9: (0.0, 0.0)})
    assert least_lead(found, SETTLED) == 0.5e-9


def test_no_lead_within_the_limit_gives_none():
    assert least_lead(leads({1e-9: (0.0, 1.1 * LEAD_LIMIT_S), 2e-9: (1.1 * LEAD_LIMIT_S, 0.0)}), SETTLED) is None


def test_least_lead_fails_on_a_missing_edge():
    with pytest.raises(StudyError):
        least_lead({1e-9: {"rise": 180e-12}}, SETTLED)


# ----------------------------------------------------------------------
# The D lead deck, rendered only
# ----------------------------------------------------------------------

@pytest.fixture(scope="module")
def dfrbp(tmp_path_factory):
    kit = load_kit("ihp-sg13g2")
    job = prepare_cell(kit, "dfrbp_1", tmp_path_factory.mktemp("clock_edge"))
    group = clock_edge.lead_group(job, "rising_edge")
    return kit, job, group


def data_points(line: str) -> list[tuple[float, float]]:
    numbers = [float(word) for word in line.split("= [", 1)[1].rstrip(" ]").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_d_lead_moves_only_d_and_sets_the_master_at_its_old_level(dfrbp):
    kit, job, group = dfrbp
    thresholds = Thresholds.from_kit(kit)
    corner = clock_edge.group_corners(group)[0]
    slew_s, lead_s = corner.slew_s, 0.5e-9
    start_s = clock_edge.data_lead_start_s(thresholds, slew_s, slew_s, 2e-9)
    plan = clock_edge.corner_plan(job, group, corner, [0.0], "lead")
    run = plan.runs[0]
    held = flop_trans(plan, run, 0, thresholds, kit.vdd_v, start_s)
    moved = data_lead_trans(job, start_s, slew_s, lead_s)(plan, run, 0, thresholds, kit.vdd_v)

    for edge, before, after in zip(run.arc.edges, held, moved):
        changed = [(old, new) for old, new in zip(before.lines, after.lines) if old != new]
        assert len(changed) == 1 and changed[0][0].startswith("alter @vin_d[pwl]")
        points = data_points(changed[0][1])
        new = 1 if edge == "rise" else 0
        assert points[0] == (0.0, (1 - new) * kit.vdd_v)
        assert points[-1][1] == new * kit.vdd_v
        cross = edge_timeline(run, thresholds, True, start_s).cross_s
        middle = next(time for (time, volts), (_, later) in zip(points, points[1:])
                      if (volts - 0.6) * (later - 0.6) <= 0 and volts != later)
        assert cross - middle == pytest.approx(lead_s, abs=2e-12)
        assert after.latches == before.latches == (1 - new, 1 - new)


def test_d_lead_deck_renders_with_the_leads_start(dfrbp):
    kit, job, group = dfrbp
    thresholds = Thresholds.from_kit(kit)
    corner = clock_edge.group_corners(group)[0]
    start_s = clock_edge.data_lead_start_s(thresholds, corner.slew_s, corner.slew_s, 2e-9)
    assert start_s > 2e-9
    plan = clock_edge.corner_plan(job, group, corner, [0.0], "lead")
    text = render_arc_deck(plan, kit, data_lead_trans(job, start_s, corner.slew_s, 2e-9))
    assert text.count("\ntran ") == 2
    assert "alterparam master_v = 0\n" in text and "alterparam slave_v = 0\n" in text
