# ----------------------------------------------------------------------
# grid.py  index points added where bilinear interpolation misses
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import numpy as np

from .cells import ArcGroup, CellJob
from .deck import Thresholds
from .fit import arc_bound
from .logic import largest_over_states
from .sessions import CorePool, Point, plan_decks, run_plans

CHECK_SHARE      = 0.5       # a midpoint must meet half the arc bound
ROUNDS           = 5         # simulation rounds, the last one only checks


class GridError(Exception):
    pass


def point_text(slew_s: float, load_f: float) -> str:
    return f"slew {slew_s * 1e12:.4g} ps, load {load_f * 1e15:.4g} fF"


@dataclass
class GroupGrid:
    job:       CellJob
    group:     ArcGroup
    index_1_s: list[float]
    index_2_f: list[float]
    added:     list[dict] = field(default_factory=list)
    rounds:    list[dict] = field(default_factory=list)
    labels:    dict[tuple[float, float], int] = field(default_factory=dict)
    values:    dict[int, dict] = field(default_factory=dict)
    results:   dict[int, list] = field(default_factory=dict)    # the runs of each point, for the sweep

    def simulated(self, slew_s: float, load_f: float) -> list:
        """The results of the rounds at one point, none where it was not simulated."""
        key = (round(slew_s, 18), round(load_f, 21))
        return self.results.get(self.labels[key], []) if key in self.labels else []

    def label(self, slew_s: float, load_f: float) -> int:
        key = (round(slew_s, 18), round(load_f, 21))
        if key not in self.labels:
            self.labels[key] = len(self.labels)
        return self.labels[key]

    def wanted(self) -> list[Point]:
        """Grid points, edge midpoints and centres of the current index."""
        first, second = self.index_1_s, self.index_2_f
        slews = sorted({*first, *((a + b) / 2 for a, b in zip(first, first[1:]))})
        loads = sorted({*second, *((a + b) / 2 for a, b in zip(second, second[1:]))})
        points = []
        for slew in slews:
            for load in loads:
                number = self.label(slew, load)
                if number not in self.values:
                    points.append(Point(number, 0, slew, load))
        return points

    def value(self, slew_s: float, load_f: float) -> np.ndarray:
        """Every series and written table at one point, flattened as store files them."""
        number = self.label(slew_s, load_f)
        if number not in self.values:
            raise GridError(f"{self.group.name}: no simulated value at slew {slew_s * 1e12:.4g} ps, "
                             f"load {load_f * 1e15:.4g} fF")
        return self.values[number]

    def check(self) -> tuple[set[int], set[int], float, tuple[float, float]]:
        """Intervals to split on each axis, the worst error over half the bound, and its point."""
        first, second = self.index_1_s, self.index_2_f
        # the first midpoint judged is recorded even when every error is zero
        split_1, split_2, worst, where = set(), set(), -1.0, (0.0, 0.0)

        def judge(corners: list[np.ndarray], measured: np.ndarray, slew_s: float, load_f: float) -> bool:
            nonlocal worst, where
            guess = np.mean(corners, axis=0)
            ratio = np.abs(guess - measured) / (CHECK_SHARE * arc_bound(measured))
            if ratio.max() > worst:
                worst, where = float(ratio.max()), (slew_s, load_f)
            return bool(ratio.max() > 1.0)

        for a in range(len(first) - 1):
            middle = (first[a] + first[a + 1]) / 2
            for b in range(len(second)):
                if judge([self.value(first[a], second[b]), self.value(first[a + 1], second[b])],
                         self.value(middle, second[b]), middle, second[b]):
                    split_1.add(a)
        for b in range(len(second) - 1):
            middle = (second[b] + second[b + 1]) / 2
            for a in range(len(first)):
                if judge([self.value(first[a], second[b]), self.value(first[a], second[b + 1])],
                         self.value(first[a], middle), first[a], middle):
                    split_2.add(b)
        for a in range(len(first) - 1):
            for b in range(len(second) - 1):
                slew, load = (first[a] + first[a + 1]) / 2, (second[b] + second[b + 1]) / 2
                corners = [self.value(first[a + da], second[b + db]) for da in (0, 1) for db in (0, 1)]
                if judge(corners, self.value(slew, load), slew, load) \
                        and a not in split_1 and b not in split_2:
                    split_1.add(a)
                    split_2.add(b)
        return split_1, split_2, worst, where


def store(grid: GroupGrid, results, points: Sequence[Point], ends: Sequence[float],
          thresholds: Thresholds) -> None:
    """Files each result under its point label, as one flat vector in Liberty's terms.

    The vector holds every series, (arc, state, kind, end shift), and then
    each written group table of several states, (timing, kind, end shift),
    the largest over its states. The written table can bend between points
    where no state's own table does, so both are judged.
    """
    by_label: dict[int, dict] = {point.i: {} for point in points}
    for result in results:
        if result.i in by_label:
            grid.results.setdefault(result.i, []).append(result)
        if result.kind == "delay" and result.i in by_label:
            by_label[result.i][(result.arc, result.state, f"cell_{result.edge}", result.dvth_v)] = result.first
            if f"{result.edge}_transition" in grid.group.kinds:
                transition = thresholds.table_transition_s(result.second)
                by_label[result.i][(result.arc, result.state, f"{result.edge}_transition", result.dvth_v)] = transition
    ends = [round(end, 6) for end in ends]
    kinds = grid.group.kinds
    order = [(arc.name, state, kind, end) for arc in grid.group.arcs
             for state in range(len(arc.states)) for kind in kinds for end in ends]
    written = [timing for timing in grid.group.timings if len(timing.members) > 1]
    for label, found in by_label.items():
        rounded = {(arc, state, kind, round(dvth, 6)): value for (arc, state, kind, dvth), value in found.items()}
        missing = [key for key in order if key not in rounded]
        if missing:
            raise GridError(f"{grid.group.name}: point {label} has no result for {missing[0]}")
        vector = [rounded[key] for key in order]
        for timing in written:
            states = {kind: [[rounded[(arc, state, kind, end)] for end in ends] for arc, state in timing.members]
                      for kind in kinds}
            largest = largest_over_states(timing.name, states, timing.member_edges)
            vector += [value for kind in kinds for value in largest[kind]]
        grid.values[label] = np.array(vector)


def refine(jobs: list[CellJob], ends: Sequence[float], build: Path, pool: CorePool | int,
           decks: dict[str, dict[str, int]], options: str) -> list[GroupGrid]:
    """Adds index points until every midpoint meets half the arc bound, or the rounds run out.

    A load-free group (a disable) is searched along its slews alone, at its
    first load, and takes its enable's loads afterwards (sweep.disable_index).
    """
    grids = [GroupGrid(job, group, list(group.index_1_s), list(group.index_2_f[:1] if group.load_free
                                                                 else group.index_2_f))
             for job in jobs for group in job.groups]
    # a following group's points are its lead's, labelled alike
    leads = {(grid.job.name, grid.group.name): grid for grid in grids}
    for grid in grids:
        if grid.group.lead:
            grid.labels = leads[(grid.job.name, grid.group.lead)].labels
    for number in range(ROUNDS):

        # midpoints and centres not simulated yet
        work, asked, planned = [], [], {}
        for grid in grids:
            if grid.group.lead:
                continue
            points = grid.wanted()
            if points:
                plans = plan_decks(grid.job, grid.group, points, list(ends), f"grid{number}", False,
                                   grid.job.kit.session_transients, options)
                work += [(grid.job, plan) for plan in plans]
                asked.append((grid, points, plans))
                planned[(grid.job.name, grid.group.name)] = (points, plans)
        for grid in grids:
            if grid.group.lead and (grid.job.name, grid.group.lead) in planned:
                asked.append((grid, *planned[(grid.job.name, grid.group.lead)]))
        for job, plan in work:
            decks.setdefault(job.name, {})[plan.name] = plan.transients
        found = run_plans(work, build, pool, f"grid round {number} {grids[0].job.kit.name}") if work else {}
        for grid, points, plans in asked:
            results = [result for plan in plans for result in found[(grid.job.name, plan.name)]]
            store(grid, results, points, ends, Thresholds.from_kit(grid.job.kit))

        # checks and new index points, a lead's taking its followers' too
        checked = {(grid.job.name, grid.group.name): grid.check() for grid in grids}
        for grid in grids:
            if grid.group.lead:
                lead_1, lead_2, _, _ = checked[(grid.job.name, grid.group.lead)]
                split_1, split_2, _, _ = checked[(grid.job.name, grid.group.name)]
                lead_1 |= split_1
                lead_2 |= split_2
        for grid in grids:
            if grid.group.lead:
                _, _, worst, where = checked[(grid.job.name, grid.group.name)]
                split_1, split_2, _, _ = checked[(grid.job.name, grid.group.lead)]
                checked[(grid.job.name, grid.group.name)] = (split_1, split_2, worst, where)
        more = False
        for grid in grids:
            split_1, split_2, worst, (slew, load) = checked[(grid.job.name, grid.group.name)]
            where = point_text(slew, load)
            grid.rounds.append({"round": number, "worst_over_half_bound": round(worst, 3), "at": where,
                                "at_slew_s": slew, "at_load_f": load,
                                "index_1_points": len(grid.index_1_s), "index_2_points": len(grid.index_2_f)})
            if number == ROUNDS - 1 or not (split_1 or split_2):
                continue
            more = True
            for a in sorted(split_1):
                value = (grid.index_1_s[a] + grid.index_1_s[a + 1]) / 2
                grid.added.append({"axis": "index_1", "value_s": value, "round": number,
                                   "reason": f"the group's worst midpoint missed by {worst:.2f} x half the arc bound, at {where}"})
            for b in sorted(split_2):
                value = (grid.index_2_f[b] + grid.index_2_f[b + 1]) / 2
                grid.added.append({"axis": "index_2", "value_f": value, "round": number,
                                   "reason": f"the group's worst midpoint missed by {worst:.2f} x half the arc bound, at {where}"})
            grid.index_1_s = sorted({*grid.index_1_s, *((grid.index_1_s[a] + grid.index_1_s[a + 1]) / 2 for a in split_1)})
            grid.index_2_f = sorted({*grid.index_2_f, *((grid.index_2_f[b] + grid.index_2_f[b + 1]) / 2 for b in split_2)})
        if not more:
            break
    return grids
