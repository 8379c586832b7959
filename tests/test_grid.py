# ----------------------------------------------------------------------
# test_grid.py  midpoint checks that add index points
# ----------------------------------------------------------------------

from types import SimpleNamespace

import numpy as np
import pytest

from cinder_shift.grid import GridError, GroupGrid, store
from cinder_shift.logic import TABLE_KINDS, TimingGroup
from cinder_shift.spice import Result

PS = 1e-12
SLEWS = [10e-12, 110e-12, 210e-12]
LOADS = [1e-15, 3e-15]


def grid_with(values: dict[tuple[float, float], float]) -> GroupGrid:
    """A 3 x 2 grid whose every wanted point holds 100 ps unless given."""
    grid = GroupGrid(None, SimpleNamespace(name="A_to_Y"), list(SLEWS), list(LOADS))
    for point in grid.wanted():
        grid.values[point.i] = np.array([values.get((point.slew_s, point.load_f), 100 * PS)])
    return grid


def test_flat_table_needs_no_point():
    split_1, split_2, worst, where = grid_with({}).check()
    assert (split_1, split_2, worst) == (set(), set(), 0.0)
    assert where == pytest.approx((60e-12, 1e-15))     # the first midpoint judged, never (0, 0)


@pytest.mark.parametrize("measured_ps, split", [(97.6, False), (97.55, True)])
def test_slew_midpoint_just_inside_and_past_half_the_bound(measured_ps, split):
    # corners at 100 ps guess 100 ps; half the bound is 2.5% of ngspice:
    # 97.6 ps misses by 2.40 ps against 2.44 ps, 97.55 ps by 2.45 ps against 2.439 ps
    grid = grid_with({(60e-12, 1e-15): measured_ps * PS})
    split_1, split_2, worst, where = grid.check()
    assert split_1 == ({0} if split else set())
    assert split_2 == set()
    assert worst == pytest.approx((100 - measured_ps) / (0.025 * measured_ps), rel=1e-9)
    assert where == pytest.approx((60e-12, 1e-15))


def test_load_midpoint_past_half_the_bound_splits_the_load_axis():
    grid = grid_with({(210e-12, 2e-15): 97.5 * PS})
    split_1, split_2, _, where = grid.check()
    assert (split_1, split_2) == (set(), {0})
    assert where == pytest.approx((210e-12, 2e-15))


def test_centre_alone_splits_both_axes():
    # 2.5 ps off against 2.4375 ps, 1.0256 times half the bound
    grid = grid_with({(160e-12, 2e-15): 97.5 * PS})
    split_1, split_2, worst, _ = grid.check()
    assert (split_1, split_2) == ({1}, {0})
    assert worst == pytest.approx(2.5 / 2.4375, rel=1e-9)


def slew_grid_with(values: dict[float, float]) -> GroupGrid:
    """A disable's grid, its slews at one load, 100 ps unless given."""
    grid = GroupGrid(None, SimpleNamespace(name="TE_B_to_Z_three_state_disable"), list(SLEWS), LOADS[:1])
    for point in grid.wanted():
        grid.values[point.i] = np.array([values.get(point.slew_s, 100 * PS)])
    return grid


def test_a_one_load_grid_wants_slew_midpoints_alone():
    wanted = [(point.slew_s, point.load_f) for point in slew_grid_with({}).wanted()]
    assert wanted == []
    grid = GroupGrid(None, SimpleNamespace(name="TE_B_to_Z_three_state_disable"), list(SLEWS), LOADS[:1])
    points = grid.wanted()
    assert [point.slew_s for point in points] == pytest.approx([10e-12, 60e-12, 110e-12, 160e-12, 210e-12])
    assert {point.load_f for point in points} == {1e-15}


@pytest.mark.parametrize("measured_ps, split", [(97.6, set()), (97.55, {1})])
def test_a_one_load_grid_splits_the_slew_interval_past_half_the_bound(measured_ps, split):
    # the second interval's midpoint, 160 ps; no load axis to split
    split_1, split_2, worst, where = slew_grid_with({160e-12: measured_ps * PS}).check()
    assert (split_1, split_2) == (split, set())
    assert worst == pytest.approx((100 - measured_ps) / (0.025 * measured_ps), rel=1e-9)
    assert where == pytest.approx((160e-12, 1e-15))


def test_floor_of_2_ps_holds_for_short_delays():
    # at 10 ps the bound is the 2 ps floor, so half of it is 1 ps
    values = {point: 10 * PS for point in [(s, l) for s in (10e-12, 60e-12, 110e-12, 160e-12, 210e-12)
                                            for l in (1e-15, 2e-15, 3e-15)]}
    inside = grid_with(values | {(60e-12, 1e-15): 9.05 * PS}).check()
    past = grid_with(values | {(60e-12, 1e-15): 8.95 * PS}).check()
    assert inside[0] == set() and past[0] == {0}


@pytest.mark.parametrize("larger_first", [True, False])
def test_worst_is_the_larger_miss_in_either_order(larger_first):
    misses = [96.0, 97.0] if larger_first else [97.0, 96.0]
    grid = grid_with({(60e-12, 1e-15): misses[0] * PS, (160e-12, 1e-15): misses[1] * PS})
    split_1, _, worst, where = grid.check()
    assert split_1 == {0, 1}
    assert worst == pytest.approx(4.0 / (0.025 * 96.0), rel=1e-9)
    assert where[0] == pytest.approx(60e-12 if larger_first else 160e-12)


def test_missing_value_fails():
    grid = grid_with({})
    grid.values.pop(grid.label(60e-12, 1e-15))
    with pytest.raises(GridError, match="no simulated value at slew 60 ps"):
        grid.check()


# ----------------------------------------------------------------------
# Written group tables
# ----------------------------------------------------------------------

ARC       = "A1_to_X_positive_unate"
R19_SLEWS = [1000e-12, 2000e-12]
R19_LOADS = [1e-15, 3e-15]

# rise and fall transitions (ps) of two states at slews 1000, 1500 and 2000 ps,
# each a straight line; at 200 mV the largest state swaps between the ends
TRANSITIONS_PS = {0.0: ([80.0, 95.0, 110.0], [70.0, 81.0, 92.0]),
                  0.2: ([64.0, 84.0, 104.0], [76.0, 84.0, 92.0])}


def r19_grid(written: bool) -> GroupGrid:
    timing = TimingGroup("X", "A1", "positive_unate", None, None, ((ARC, 0), (ARC, 1)))
    group = SimpleNamespace(name="A1_to_X", kinds=TABLE_KINDS, arcs=[SimpleNamespace(name=ARC, states=(0, 1))],
                            timings=[timing] if written else [])
    grid = GroupGrid(None, group, list(R19_SLEWS), list(R19_LOADS))
    points = grid.wanted()
    results = []
    for point in points:
        column = round((point.slew_s - 1000e-12) / 500e-12)
        for end, states in TRANSITIONS_PS.items():
            for state, values in enumerate(states):
                for edge in ("rise", "fall"):
                    results.append(Result("delay", "cell", ARC, state, edge, point.i, 0, end, "ok",
                                          100 * PS, values[column] * PS))
    store(grid, results, points, [0.0, 0.2], SimpleNamespace(table_transition_s=lambda measured_s: measured_s))
    return grid


def test_written_table_bend_at_an_end_shift_splits_the_slew_axis():
    # written corners 76 and 104 ps guess 90 ps at 1500 ps, where both states give 84 ps:
    # 6 ps against half of the 4.2 ps bound
    split_1, split_2, worst, where = r19_grid(written=True).check()
    assert (split_1, split_2) == ({0}, set())
    assert worst == pytest.approx(6.0 / (0.5 * 0.05 * 84.0), rel=1e-9)
    assert where[0] == pytest.approx(1500e-12)


def test_each_state_alone_is_a_straight_line_and_adds_nothing():
    split_1, split_2, worst, _ = r19_grid(written=False).check()
    assert (split_1, split_2) == (set(), set())
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_a_point_without_every_state_fails():
    timing = TimingGroup("X", "A1", "positive_unate", None, None, ((ARC, 0), (ARC, 1)))
    group = SimpleNamespace(name="A1_to_X", kinds=TABLE_KINDS, arcs=[SimpleNamespace(name=ARC, states=(0, 1))], timings=[timing])
    grid = GroupGrid(None, group, list(R19_SLEWS), list(R19_LOADS))
    point = grid.wanted()[0]
    results = [Result("delay", "cell", ARC, 0, edge, point.i, 0, end, "ok", 100 * PS, 50 * PS)
               for edge in ("rise", "fall") for end in (0.0, 0.2)]
    with pytest.raises(GridError, match="A1_to_X: point 0 has no result for"):
        store(grid, results, [point], [0.0, 0.2], SimpleNamespace(table_transition_s=lambda measured_s: measured_s))
