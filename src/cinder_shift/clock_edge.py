# ----------------------------------------------------------------------
# clock_edge.py  clock edge deck studies
# ----------------------------------------------------------------------

from __future__ import annotations

import datetime
import json
import math
import os
import platform
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path
from typing import Callable, Mapping, Sequence

import numpy as np

from . import logic
from .cells import ArcGroup, CellJob, prepare_cell
from .deck import (CLOCK_DATA_LEAD_S, LEAD_S, OPTIONS, DeckPlan, DelayRun, Edge, Thresholds, Tran, TransMaker,
                   clock_edge_options, data_lead_start_s, edge_sum, edge_timeline, flop_trans, node, pwl_text, render_arc_deck, run_label)
from .fit import arc_bound
from .flop import TAG as TWO_EDGE_TAG
from .flop import clock_timeline, prepare_flop, read_delays, render_clock_deck
from .performance import commit
from .sessions import Point, check_results, deck_options, expected_keys, plan_decks
from .spice import (Result, SpiceError, judge, kit_environment, ngspice_version, parse_result, run_ngspice,
                    spiceinit_text)

STUDY_FILE       = "clock_edge_study.json"
FIXTURE_FILE     = "clock_edge_corners.txt"
RUN_FOLDER       = "clock_edge_study"
GENERATOR        = "cinder-shift clock-edge-study"
WORKERS          = 2            # ngspice processes at once, at most

DATA_LEADS_S     = (0.1e-9, 0.2e-9, 0.5e-9, 1.0e-9, 2.0e-9)
LEAD_LIMIT_S     = 0.1e-12      # a lead is long enough once both Q edges stay this near the longest lead's

TWO_EDGE_SHARE   = 0.005        # one-edge against two-edge clock to Q
CORNER_TAG       = "CORNER"

# Each setting is compared with the deck's options before the study, one
# option changed at a time.
REFERENCE_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
SETTINGS          = {"trtol": (0.15, 1.0, 7.0), "chgtol": (1e-16, 1e-15)}
TRTOL_SHIFTS_V   = (0.0, 0.200)
BOUND_SHARE      = 0.25         # largest change from the reference, as a share of the arc bound
CPU_REPEATS      = 3

HEADER_KEYS      = ("date", "commit", "ngspice", "machine")


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# Corners and plans
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    i:      int
    j:      int
    slew_s: float
    load_f: float

    @property
    def name(self) -> str:
        return f"{self.slew_s * 1e12:.1f}ps_{self.load_f * 1e15:.4g}fF"

    @property
    def point(self) -> Point:
        return Point(self.i, self.j, self.slew_s, self.load_f)


def group_corners(group: ArcGroup) -> list[Corner]:
    """Smallest and largest slew, each at the smallest and largest load."""
    last_i, last_j = len(group.index_1_s) - 1, len(group.index_2_f) - 1
    return [Corner(i, j, group.index_1_s[i], group.index_2_f[j]) for i in (0, last_i) for j in (0, last_j)]


def lead_group(job: CellJob, timing_type: str) -> ArcGroup:
    found = [group for group in job.groups if group.timing_type == timing_type and group.lead is None]
    if len(found) != 1:
        raise StudyError(f"{job.name}: {len(found)} leading {timing_type} groups, where the study takes one")
    return found[0]


def reference_value(option: str) -> float:
    found = [word.split("=", 1)[1] for word in REFERENCE_OPTIONS.split() if word.startswith(f"{option}=")]
    if len(found) != 1:
        raise StudyError(f"the reference options {REFERENCE_OPTIONS!r} do not set {option} once")
    return float(found[0])


def setting_options(option: str, value: float) -> str:
    """The reference options with one option at another value."""
    reference_value(option)
    return " ".join(f"{option}={value:g}" if word.startswith(f"{option}=") else word
                    for word in REFERENCE_OPTIONS.split())


def corner_plan(job: CellJob, group: ArcGroup, corner: Corner, shifts_v: Sequence[float], name: str,
                options: str | None = None) -> DeckPlan:
    """The product's deck of one group at one point, at the product's or the given options."""
    plans = plan_decks(job, group, [corner.point], shifts_v, name, False, 10**6)
    if len(plans) != 1:
        raise StudyError(f"{job.name} {group.name}: {len(plans)} decks at {corner.name}, where one was planned")
    plan = plans[0]
    return replace(plan, name=name, options=options or plan.options)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass
class DeckRun:
    results: list[Result]
    cpu_s:   float
    folder:  Path


def run_plan(job: CellJob, plan: DeckPlan, folder: Path, trans_of: TransMaker = flop_trans) -> DeckRun:
    """One deck in its own folder, judged as a sweep session is."""
    kit = job.kit
    text = render_arc_deck(plan, kit, trans_of)
    run = run_ngspice(text, folder, spiceinit_text(kit), kit_environment(kit))
    where = str(folder / "deck.sp")
    try:
        results = judge(run.lines, run.exit_code, where, expected_keys(plan))
    except SpiceError as error:
        raise StudyError(str(error)) from None
    check_results(job, plan, results)
    if run.cpu_s <= 0:
        raise StudyError(f"{where}: no CPU time was measured")
    return DeckRun(results, run.cpu_s, folder)


def run_cost_plan(job: CellJob, plan: DeckPlan, folder: Path, trans_of: TransMaker) -> float:
    """CPU seconds of a deck that prints no result line."""
    kit = job.kit
    run = run_ngspice(render_arc_deck(plan, kit, trans_of), folder, spiceinit_text(kit), kit_environment(kit))
    try:
        judge(run.lines, run.exit_code, str(folder / "deck.sp"), set())
    except SpiceError as error:
        raise StudyError(str(error)) from None
    if run.cpu_s <= 0:
        raise StudyError(f"{folder / 'deck.sp'}: no CPU time was measured")
    return run.cpu_s


def in_parallel(work: Sequence[Callable[[], object]], jobs: int) -> list:
    if not 1 <= jobs <= WORKERS:
        raise StudyError(f"{jobs} ngspice processes at once; the study runs 1 to {WORKERS}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(lambda item: item(), work))


def delay_values(results: Sequence[Result]) -> dict[tuple, tuple[float, float]]:
    """(delay, lower-to-upper time) by (arc, state, edge, i, j, shift)."""
    return {(result.arc, result.state, result.edge, result.i, result.j, round(result.dvth_v, 6)):
            (result.first, result.second) for result in results if result.kind == "delay"}


def result_text(result: Result) -> str:
    return (f"RESULT {result.kind} {result.cell} {result.arc} s{result.state} {result.edge} {result.i} {result.j} "
            f"{result.dvth_v:.4f} {result.status} {result.first:.6e} {result.second:.6e}")


# ----------------------------------------------------------------------
# D lead
# ----------------------------------------------------------------------

def data_pin(job: CellJob) -> str:
    inputs = job.flop.next_state.inputs
    if len(inputs) != 1:
        raise StudyError(f"{job.name}: next_state {job.flop.next_state.text!r} is not one data pin")
    return inputs[0]


def data_lead_trans(job: CellJob, start_s: float, data_slew_s: float, lead_s: float | None) -> TransMaker:
    """The product's clock edge trans with the clock edge starting at start_s.

    With a lead, D starts at the other level and moves to the product's
    level at the kit's smallest slew, lead_s before the clock's input
    threshold crossing, and the master latch starts at D's old level.
    Without one, D is held at its new level from the operating point.
    """
    data = data_pin(job)
    prefix = f"alter @vin_{node(data)}[pwl]"

    def trans_of(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds, vdd_v: float) -> list[Tran]:
        made = flop_trans(plan, run, number, thresholds, vdd_v, start_s)
        arc = run.arc
        if arc.timing_type != logic.RISING_EDGE or len(made) != len(arc.edges):
            raise StudyError(f"{arc.name}: a D lead applies to one clock edge tran an output edge")
        moved = []
        for edge, tran in zip(arc.edges, made):
            levels = arc.edge_levels(edge)
            new = levels[data]
            times = edge_timeline(run, thresholds, arc.related_rises(edge), start_s)
            if lead_s is None:
                points = [(0.0, new * vdd_v), (times.stop_s, new * vdd_v)]
            else:
                points = edge_sum(1 - new, [Edge(times.cross_s - lead_s, data_slew_s, bool(new))], thresholds, vdd_v)
                points.append((times.stop_s, points[-1][1]))
            lines = [f"{prefix} = [ {pwl_text(points)} ]" if line.startswith(prefix) else line
                     for line in tran.lines]
            if sum(line.startswith(prefix) for line in tran.lines) != 1:
                raise StudyError(f"{arc.name} {edge}: the tran does not set {data}'s source exactly once")
            start = {**levels, arc.related_pin: 0, data: new if lead_s is None else 1 - new}
            moved.append(Tran(plan.flop.latch_levels(start, arc.stored_level(edge)), tuple(lines)))
        return moved

    return trans_of


def least_lead(leads: Mapping[float, Mapping[str, float]], settled: Mapping[str, float],
               limit_s: float = LEAD_LIMIT_S) -> float | None:
    """Least lead from which every longer lead keeps both edges within limit_s of the reference values."""
    if not leads:
        raise StudyError("no D lead was run")
    found = None
    for lead_s in sorted(leads, reverse=True):
        values = leads[lead_s]
        if set(values) != set(settled):
            raise StudyError(f"lead {lead_s * 1e9:g} ns gives edges {sorted(values)}, the settled deck {sorted(settled)}")
        if any(not abs(values[edge] - settled[edge]) <= limit_s for edge in settled):
            break
        found = lead_s
    return found


def data_lead_study(job: CellJob, group: ArcGroup, folder: Path, jobs: int) -> list[dict]:
    """Clock to Q at the smallest and largest slew and the smallest load, D settled and D moving."""
    thresholds = Thresholds.from_kit(job.kit)
    data_slew_s = min(group.index_1_s)
    arc = group.arcs[0].name
    rows = []
    work = []
    for corner in group_corners(group):
        if corner.j != 0:
            continue
        start_s = data_lead_start_s(thresholds, corner.slew_s, data_slew_s, max(DATA_LEADS_S))
        plan = corner_plan(job, group, corner, [0.0], f"lead_{corner.name}")
        place = folder / "lead" / corner.name
        cases = [("product", lambda *arguments, start_s=start_s: flop_trans(*arguments, start_s)),
                 ("held", data_lead_trans(job, start_s, data_slew_s, None))]
        cases += [(f"{lead_s * 1e9:g}ns", data_lead_trans(job, start_s, data_slew_s, lead_s))
                  for lead_s in DATA_LEADS_S]
        for label, trans_of in cases:
            work.append(lambda plan=plan, place=place / label, trans_of=trans_of: run_plan(job, plan, place, trans_of))
        rows.append({"slew_s": corner.slew_s, "load_f": corner.load_f, "i": corner.i, "j": corner.j,
                     "data_slew_s": data_slew_s, "clock_start_s": start_s, "cases": [label for label, _ in cases]})

    runs = iter(in_parallel(work, jobs))
    for row in rows:
        clock_to_q = {}
        for label in row.pop("cases"):
            values = delay_values(next(runs).results)
            clock_to_q[label] = {edge: values[(arc, 0, edge, row["i"], row["j"], 0.0)][0] for edge in ("rise", "fall")}
        product = clock_to_q.pop("product")
        held = clock_to_q.pop("held")
        leads = {lead_s: clock_to_q[f"{lead_s * 1e9:g}ns"] for lead_s in DATA_LEADS_S}
        longest = leads[max(DATA_LEADS_S)]
        row.update(product_s=product, held_s=held,
                   leads=[{"lead_s": lead_s, "clock_to_q_s": values} for lead_s, values in leads.items()],
                   least_lead_s=least_lead(leads, longest))
    return rows


# ----------------------------------------------------------------------
# One edge against two
# ----------------------------------------------------------------------

def machine_text() -> str:
    model = "unknown CPU"
    cpuinfo = Path("/proc/cpuinfo")
    if cpuinfo.is_file():
        model = next((line.split(":", 1)[1].strip() for line in cpuinfo.read_text().splitlines()
                      if line.startswith("model name")), model)
    return f"{platform.node()}, {model}, {os.cpu_count()} cores"


def ngspice_text() -> str:
    return next((line.strip(" *") for line in ngspice_version().splitlines() if "ngspice-" in line), "unknown")


def two_edge_run(kit, flop, corner: Corner, folder: Path) -> tuple[tuple[float, float], list[str]]:
    """flop.py's deck of two rising clock edges at one corner: Q rise and fall, and its raw lines."""
    name = f"two_edge_{corner.name}"
    text = render_clock_deck(flop, corner.slew_s, corner.load_f, [0.0], 1, name)
    run = run_ngspice(text, folder, spiceinit_text(kit), kit_environment(kit))
    thresholds = Thresholds.from_kit(kit)
    stop_s = clock_timeline(thresholds, corner.slew_s, min(flop.slews_s), corner.load_f).stop_s
    (delays,) = read_delays(run.lines, run.exit_code, str(folder / "deck.sp"), [0.0], 1, stop_s)
    return delays, [line.strip() for line in run.lines if line.startswith(TWO_EDGE_TAG)]


def two_edge_share(one_edge_s: float, two_edge_s: float) -> float:
    """Difference of the one-edge value from the two-edge value, as a share of it."""
    if not (math.isfinite(one_edge_s) and math.isfinite(two_edge_s) and two_edge_s > 0):
        raise StudyError(f"clock to Q {one_edge_s!r} against {two_edge_s!r} is no comparison")
    return abs(one_edge_s - two_edge_s) / two_edge_s


def edge_study(job: CellJob, group: ArcGroup, build: Path, folder: Path, jobs: int) -> tuple[list[dict], list[str]]:
    """Clock to Q of the product's deck and of flop.py's at the four corners, and the fixture's lines."""
    kit = job.kit
    flop = prepare_flop(kit, job.name, build)
    if flop.output != group.output or flop.clock != group.related_pin:
        raise StudyError(f"{job.name}: flop.py measures {flop.clock} to {flop.output}, the study {group.name}")
    corners = group_corners(group)
    work = []
    for corner in corners:
        plan = corner_plan(job, group, corner, [0.0], f"one_edge_{corner.name}")
        work.append(lambda plan=plan, corner=corner: run_plan(job, plan, folder / "edges" / f"one_{corner.name}"))
        work.append(lambda corner=corner: two_edge_run(kit, flop, corner, folder / "edges" / f"two_{corner.name}"))
    found = in_parallel(work, jobs)

    arc = group.arcs[0].name
    rows, lines = [], []
    for number, corner in enumerate(corners):
        one_run, (two, two_lines) = found[2 * number], found[2 * number + 1]
        values = delay_values(one_run.results)
        one = {edge: values[(arc, 0, edge, corner.i, corner.j, 0.0)][0] for edge in ("rise", "fall")}
        two = dict(zip(("rise", "fall"), two))
        shares = {edge: two_edge_share(one[edge], two[edge]) for edge in one}
        rows.append({"slew_s": corner.slew_s, "load_f": corner.load_f, "i": corner.i, "j": corner.j,
                     "one_edge_s": one, "two_edge_s": two, "share": shares})
        lines.append(f"{CORNER_TAG} {corner.i} {corner.j} {corner.slew_s:.6e} {corner.load_f:.6e} {arc}")
        lines += [result_text(result) for result in one_run.results]
        lines += two_lines
    return rows, lines


def fixture_text(lines: Sequence[str], cell: str, kit: str, written: str, revision: str) -> str:
    header = [f"# clock edge study: clock to Q of {cell} ({kit}), one clock edge a tran against two",
              f"# generator {GENERATOR} --kit {kit} --cell {cell.removeprefix('sg13g2_')}",
              f"# date {written}", f"# commit {revision}", f"# ngspice {ngspice_text()}",
              f"# machine {machine_text()}"]
    return "\n".join([*header, *lines]) + "\n"


@dataclass
class FixtureCorner:
    i:          int
    j:          int
    slew_s:     float
    load_f:     float
    arc:        str
    one_edge_s: dict[str, float]
    two_edge_s: dict[str, float]


def read_fixture(path: Path) -> tuple[dict[str, str], list[FixtureCorner]]:
    """Header and corners of a fixture; any garbled, missing or repeated line fails."""
    if not path.is_file():
        raise StudyError(f"fixture {path} not found")
    header: dict[str, str] = {}
    corners: list[FixtureCorner] = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = f"{path}:{number}"
        words = line.split()
        if not words:
            continue
        if words[0] == "#":
            if len(words) >= 3 and words[1] in HEADER_KEYS:
                if words[1] in header:
                    raise StudyError(f"{where}: header line {words[1]} is repeated")
                header[words[1]] = " ".join(words[2:])
            continue
        try:
            if words[0] not in (CORNER_TAG, "RESULT", TWO_EDGE_TAG):
                raise ValueError(line)
            if words[0] == CORNER_TAG:
                if len(words) != 6:
                    raise ValueError(line)
                corners.append(FixtureCorner(int(words[1]), int(words[2]), float(words[3]), float(words[4]),
                                             words[5], {}, {}))
                continue
            if not corners:
                raise StudyError(f"{where}: a value line before the first {CORNER_TAG} line")
            corner = corners[-1]
            if words[0] == "RESULT":
                result = parse_result(line, where)
                if (result.i, result.j) != (corner.i, corner.j) or result.dvth_v != 0:
                    raise StudyError(f"{where}: result line of another point or shift than its corner")
                if result.kind == "delay" and result.arc == corner.arc:
                    if result.edge in corner.one_edge_s:
                        raise StudyError(f"{where}: one-edge {result.edge} repeated")
                    corner.one_edge_s[result.edge] = result.first
            elif words[0] == TWO_EDGE_TAG:
                if len(words) != 5 or int(words[1]) != 0 or float(words[2]) != 0:
                    raise ValueError(line)
                if corner.two_edge_s:
                    raise StudyError(f"{where}: two-edge line repeated")
                corner.two_edge_s = {"rise": float(words[3]), "fall": float(words[4])}
        except (ValueError, SpiceError):
            raise StudyError(f"{where}: garbled fixture line: {line.strip()!r}") from None

    missing = [key for key in HEADER_KEYS if key not in header]
    if missing:
        raise StudyError(f"{path}: header lines {missing} missing")
    if not corners:
        raise StudyError(f"{path}: no {CORNER_TAG} line")
    for corner in corners:
        for label, values in (("one-edge", corner.one_edge_s), ("two-edge", corner.two_edge_s)):
            if set(values) != {"rise", "fall"}:
                raise StudyError(f"{path}: corner {corner.i},{corner.j} has {label} edges {sorted(values)}")
            if not all(math.isfinite(value) and value > 0 for value in values.values()):
                raise StudyError(f"{path}: corner {corner.i},{corner.j} {label} clock to Q is not above zero")
    if len({(corner.i, corner.j) for corner in corners}) != len(corners):
        raise StudyError(f"{path}: a corner is repeated")
    return header, corners


# ----------------------------------------------------------------------
# trtol
# ----------------------------------------------------------------------

def bound_shares(values: Mapping[tuple, float], reference: Mapping[tuple, float]) -> dict[tuple, float]:
    """Each value's change from the reference, as a share of the reference's arc bound."""
    if set(values) != set(reference):
        missing = sorted(set(reference) ^ set(values), key=str)
        raise StudyError(f"the settings measured different values, first {missing[0]}")
    keys = list(reference)
    measured = np.array([values[key] for key in keys], dtype=float)
    wanted = np.array([reference[key] for key in keys], dtype=float)
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(wanted))):
        raise StudyError("a compared value is not a finite number")
    shares = np.abs(measured - wanted) / arc_bound(wanted)
    return dict(zip(keys, shares.tolist()))


def choose_setting(values: Mapping[float, Mapping[tuple, float]], reference: float,
                   limit: float = BOUND_SHARE) -> float:
    """The loosest setting whose every value stays within limit of the arc bound of the reference's."""
    if reference not in values:
        raise StudyError(f"no values at the reference setting {reference:g}")
    passing = [setting for setting, found in values.items()
               if max(bound_shares(found, values[reference]).values(), default=0.0) <= limit]
    return max(passing)


def compared_values(results: Sequence[Result], thresholds: Thresholds) -> dict[tuple, float]:
    """Delay and Liberty transition of every delay line, keyed by line and quantity."""
    found = {}
    for key, (delay, transition) in delay_values(results).items():
        found[(*key, "delay")] = delay
        found[(*key, "transition")] = thresholds.table_transition_s(transition)
    return found


def setting_study(job: CellJob, groups: Sequence[ArcGroup], folder: Path, jobs: int, option: str) -> dict:
    """The one-edge deck at each setting of one option at the four corners, with its CPU a tran."""
    settings, reference = SETTINGS[option], reference_value(option)
    kit = job.kit
    thresholds = Thresholds.from_kit(kit)
    outputs = {arc.name: arc.output for group in job.groups for arc in group.arcs}

    def counted(plan: DeckPlan) -> tuple[int, int]:
        trans = [tran for block in plan.blocks for run in block.runs
                 for tran in flop_trans(plan, run, 0, thresholds, kit.vdd_v)]
        shifts = len(plan.blocks[0].dvth_v)
        if any(len(block.dvth_v) != shifts for block in plan.blocks) or len(plan.blocks) != 1:
            raise StudyError(f"{plan.name}: the study's decks hold one loop over the shifts")
        return shifts * len(trans), shifts * len({tran.latches for tran in trans})

    def latches_only(plan, run, number, thresholds, vdd_v):
        return [Tran(tran.latches, (run_label(run, number),)) for tran in flop_trans(plan, run, number, thresholds, vdd_v)]

    def nothing(plan, run, number, thresholds, vdd_v):
        return []

    work, keys = [], []
    for group in groups:
        for corner in group_corners(group):
            for repeat in range(CPU_REPEATS):
                for setting in settings:
                    name = f"{option}_{group.name}_{corner.name}_{setting:g}"
                    plan = corner_plan(job, group, corner, TRTOL_SHIFTS_V, name, setting_options(option, setting))
                    place = folder / option / f"{name}_{repeat}"
                    work.append(lambda plan=plan, place=place: run_plan(job, plan, place))
                    keys.append((group.name, corner, "deck", setting, repeat))
                plan = corner_plan(job, group, corner, TRTOL_SHIFTS_V, f"cost_{group.name}_{corner.name}",
                                   setting_options(option, reference))
                for label, trans_of in (("latches", latches_only), ("empty", nothing)):
                    place = folder / option / f"{label}_{group.name}_{corner.name}_{repeat}"
                    work.append(lambda plan=plan, place=place, trans_of=trans_of: run_cost_plan(job, plan, place,
                                                                                              trans_of))
                    keys.append((group.name, corner, label, None, repeat))
    found = dict(zip(keys, in_parallel(work, jobs)))

    rows = []
    values: dict[float, dict[tuple, float]] = {setting: {} for setting in settings}
    for group in groups:
        for corner in group_corners(group):
            plan = corner_plan(job, group, corner, TRTOL_SHIFTS_V, "count")
            trans, resets = counted(plan)
            latches_s = statistics.median(found[(group.name, corner, "latches", None, r)] for r in range(CPU_REPEATS))
            empty_s = statistics.median(found[(group.name, corner, "empty", None, r)] for r in range(CPU_REPEATS))
            for setting in settings:
                runs = [found[(group.name, corner, "deck", setting, r)] for r in range(CPU_REPEATS)]
                texts = [[result_text(result) for result in run.results] for run in runs]
                if any(text != texts[0] for text in texts):
                    raise StudyError(f"{runs[0].folder}: repeated runs of one deck printed different values")
                deck_s = statistics.median(run.cpu_s for run in runs)
                compared = compared_values(runs[0].results, thresholds)
                values[setting].update({(group.name, *key): value for key, value in compared.items()})
                rows.append({"group": group.name, "slew_s": corner.slew_s, "load_f": corner.load_f,
                             "i": corner.i, "j": corner.j, "setting": setting, "trans": trans, "resets": resets,
                             "deck_cpu_s": [round(run.cpu_s, 4) for run in runs],
                             "latches_cpu_s": round(latches_s, 4), "empty_cpu_s": round(empty_s, 4),
                             "tran_cpu_s": round((deck_s - latches_s) / trans, 4),
                             "reset_cpu_s": round((latches_s - empty_s) / resets, 4),
                             "values": [{"arc": key[0], "output": outputs[key[0]], "state": key[1], "edge": key[2],
                                         "dvth_v": key[5], "quantity": key[6], "value_s": value}
                                        for key, value in compared.items()]})

    shares = {setting: bound_shares(values[setting], values[reference]) for setting in settings}
    for row in rows:
        for entry in row["values"]:
            key = (row["group"], entry["arc"], entry["state"], entry["edge"], row["i"], row["j"], entry["dvth_v"],
                   entry["quantity"])
            entry["bound_share"] = round(shares[row["setting"]][key], 5)
    clock = groups[0].name
    chosen = choose_setting(values, reference)
    chosen_clock = choose_setting({setting: {key: value for key, value in found.items() if key[0] == clock}
                                   for setting, found in values.items()}, reference)
    return {"option": option, "settings": list(settings), "reference": reference,
            "reference_options": REFERENCE_OPTIONS, "shifts_v": list(TRTOL_SHIFTS_V), "bound_share": BOUND_SHARE,
            "repeats": CPU_REPEATS, "rows": rows, "chosen": chosen, "chosen_clock": chosen_clock}


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def run_study(kit, cell: str, build: Path, jobs: int = WORKERS, fixture: Path | None = None) -> Path:
    """Every part of the study; writes BUILD/KIT/clock_edge_study.json and the fixture beside it."""
    build = Path(build)
    job = prepare_cell(kit, kit.cell_name(cell), build)
    if job.flop is None:
        raise StudyError(f"{job.name}: has no ff group")
    clock = lead_group(job, logic.RISING_EDGE)
    controls = [group for group in job.groups if group.lead is None and group.timing_type != logic.RISING_EDGE]
    folder = build / "runs" / job.name / RUN_FOLDER
    written = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    revision = commit()

    leads = data_lead_study(job, clock, folder, jobs)
    edges, lines = edge_study(job, clock, build, folder, jobs)
    settings = {option: setting_study(job, [clock, *controls], folder, jobs, option) for option in SETTINGS}

    record = {
        "generator":        GENERATOR,
        "written":          written,
        "commit":           revision,
        "ngspice":          ngspice_text(),
        "machine":          machine_text(),
        "jobs":             jobs,
        "kit":              kit.name,
        "cell":             job.name,
        "groups":           [group.name for group in (clock, *controls)],
        "product_options":  deck_options(job, OPTIONS),
        "two_edge_options": OPTIONS,
        "data_leads_s":     list(DATA_LEADS_S),
        "lead_limit_s":     LEAD_LIMIT_S,
        "product_lead_s":   CLOCK_DATA_LEAD_S,
        "data_lead":        leads,
        "two_edge_share":   TWO_EDGE_SHARE,
        "edges":            edges,
        "settings":         settings,
    }
    path = build / STUDY_FILE
    path.write_text(json.dumps(record, indent=1) + "\n")
    text = fixture_text(lines, job.name, kit.name, written, revision)
    for place in [build / FIXTURE_FILE, *([fixture] if fixture else [])]:
        place.parent.mkdir(parents=True, exist_ok=True)
        place.write_text(text)

    # the decks must agree before the record is used
    worst = max((row["share"][edge], row, edge) for row in edges for edge in row["share"])
    if worst[0] > TWO_EDGE_SHARE:
        share, row, edge = worst
        raise StudyError(f"{path}: one-edge and two-edge clock to Q differ by {100 * share:.3f}% ({edge}, slew "
                         f"{row['slew_s'] * 1e12:.1f} ps, load {row['load_f'] * 1e15:.4g} fF), above "
                         f"{100 * TWO_EDGE_SHARE:g}%")
    return path


def load_study(path: Path) -> dict:
    if not path.is_file():
        raise StudyError(f"{path} not found; run cinder-shift clock-edge-study first")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path}: not JSON ({error})") from None
    missing = [key for key in ("data_lead", "edges", "settings", "commit", "cell") if key not in record]
    if missing:
        raise StudyError(f"{path}: keys {missing} missing")
    return record


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def table(header: Sequence[str], rows: Sequence[Sequence[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(row) + " |" for row in rows)]


def ps(value: float, digits: int = 2) -> str:
    return f"{value * 1e12:.{digits}f}"


def signed_ps(value: float, digits: int = 3) -> str:
    text = f"{value * 1e12:+.{digits}f}"
    return f"{0.0:+.{digits}f}" if float(text) == 0 else text


def lead_text(value: float | None) -> str:
    return "none of the leads studied" if value is None else f"{value * 1e9:g} ns"


def corner_text(row: dict) -> tuple[str, str]:
    return f"{row['slew_s'] * 1e12:.1f}", f"{row['load_f'] * 1e15:.4g}"


def lead_rows(record: dict) -> list[list[str]]:
    rows = []
    for row in record["data_lead"]:
        slew, _ = corner_text(row)
        settled = row["product_s"]
        rows.append([slew, f"{record['product_lead_s'] * 1e9:g} ns (decks)", ps(settled["rise"], 3), "",
                     ps(settled["fall"], 3), ""])
        held = row["held_s"]
        rows.append([slew, "held from the operating point", ps(held["rise"], 3),
                     signed_ps(held["rise"] - settled["rise"]),
                     ps(held["fall"], 3), signed_ps(held["fall"] - settled["fall"])])
        for lead in row["leads"]:
            values = lead["clock_to_q_s"]
            rows.append([slew, f"{lead['lead_s'] * 1e9:g} ns", ps(values["rise"], 3),
                         signed_ps(values["rise"] - settled["rise"]), ps(values["fall"], 3),
                         signed_ps(values["fall"] - settled["fall"])])
    return rows


def setting_rows(study: dict, group: str) -> list[list[str]]:
    """Delay and transition of each output edge at the reference setting, and each other setting's share of the bound."""
    reference = study["reference"]
    others = [value for value in study["settings"] if value != reference]
    by_key: dict[tuple, dict[float, dict]] = {}
    for row in study["rows"]:
        if row["group"] != group:
            continue
        for entry in row["values"]:
            key = (row["i"], row["j"], row["slew_s"], row["load_f"], entry["dvth_v"], entry["arc"], entry["state"],
                   entry["edge"])
            by_key.setdefault(key, {}).setdefault(row["setting"], {})[entry["quantity"]] = entry
    rows = []
    for key in sorted(by_key):
        _, _, slew_s, load_f, dvth_v, arc, state, edge = key
        found = by_key[key]
        output = found[reference]["delay"]["output"]
        cells = [f"{slew_s * 1e12:.1f}", f"{load_f * 1e15:.4g}", f"{dvth_v * 1000:g}", output, edge]
        if group.startswith("RESET"):
            cells.insert(3, str(state))
        for quantity in ("delay", "transition"):
            cells.append(ps(found[reference][quantity]["value_s"]))
            cells += [f"{found[other][quantity]['bound_share']:.3f}" for other in others]
        rows.append(cells)
    return rows


def cpu_rows(study: dict, settings: Sequence[float]) -> list[list[str]]:
    rows = []
    for row in study["rows"]:
        if row["setting"] not in settings:
            continue
        slew, load = corner_text(row)
        rows.append([row["group"], slew, load, f"{study['option']} {row['setting']:g}", str(row["trans"]),
                     f"{statistics.median(row['deck_cpu_s']):.3f}", f"{row['latches_cpu_s']:.3f}",
                     f"{row['tran_cpu_s']:.3f}", f"{row['reset_cpu_s']:.3f}"])
    return rows


def worst_rows(study: dict) -> list[list[str]]:
    rows = []
    for group in dict.fromkeys(row["group"] for row in study["rows"]):
        for value in study["settings"]:
            chosen = [row for row in study["rows"] if row["group"] == group and row["setting"] == value]
            cpu = [row["tran_cpu_s"] for row in chosen]
            entries = [(entry["bound_share"], entry, row) for row in chosen for entry in row["values"]]
            share, entry, row = max(entries, key=lambda item: item[0])
            slew, load = corner_text(row)
            where = (f"{entry['arc']} {entry['edge']} {entry['quantity']}, {slew} ps, {load} fF, "
                     f"{entry['dvth_v'] * 1000:g} mV" if share > 0 else "")
            rows.append([group, f"{value:g}", f"{share:.3f}", where, f"{min(cpu):.3f} to {max(cpu):.3f}"])
    return rows


def setting_section(study: dict, groups: Sequence[str], heading: str, cpu_heading: str) -> list[str]:
    option, reference, chosen = study["option"], study["reference"], study["chosen"]
    others = [value for value in study["settings"] if value != reference]
    share_head = [f"{option} {value:g} / bound" for value in others]
    clock, *controls = groups
    lines = [
        f"#### {heading} {option}",
        "",
        f"The one-edge deck was run at {option} {', '.join(f'{value:g}' for value in study['settings'])}, the other "
        f"options as `{study['reference_options']}`, at the four corners and at "
        f"{' and '.join(f'{value * 1000:g}' for value in study['shifts_v'])} mV. Each value is given at {option} "
        f"{reference:g}, and each other setting by its change as a share of the arc bound (5% of the value or "
        f"2 ps, whichever is larger). The rule keeps the loosest setting whose every value stays within "
        f"{study['bound_share']:g} of the bound, and it picked {option} {chosen:g} ({option} "
        f"{study['chosen_clock']:g} on the clock values alone). The clock edge trans follow.",
        "",
        *table(("Slew (ps)", "Load (fF)", "dVth (mV)", "Output", "Edge", f"Delay at {reference:g} (ps)", *share_head,
                f"Transition at {reference:g} (ps)", *share_head), setting_rows(study, clock)),
        "",
    ]
    for group in controls:
        lines += [f"The {group} trans, in each of their side states, follow.", "",
                  *table(("Slew (ps)", "Load (fF)", "dVth (mV)", "State", "Output", "Edge",
                          f"Delay at {reference:g} (ps)", *share_head, f"Transition at {reference:g} (ps)",
                          *share_head), setting_rows(study, group)), ""]
    lines += [
        "The largest share of the bound of each group and setting is given below, with the CPU a tran over the "
        f"four corners, defined in {cpu_heading}.",
        "",
        *table(("Group", option, "Largest share", "Where", "CPU a tran (s)"), worst_rows(study)),
        "",
    ]
    return lines


def clock_edge_section(record: dict, number: str = "5.1") -> list[str]:
    """The study as a section of the performance report."""
    settings = record["settings"]
    lead_first = record["data_lead"][0]
    leads = ", ".join(f"{row['slew_s'] * 1e12:.1f} ps: {lead_text(row['least_lead_s'])}"
                      for row in record["data_lead"])
    worst_edge = max(row["share"][edge] for row in record["edges"] for edge in row["share"])
    lines = [
        f"### {number} Clock edge deck",
        "",
        f"The flip-flop decks carry one clock edge a tran. The state is set at the operating point by `.ic` on the "
        f"latch nodes, D moves to its new level {record['product_lead_s'] * 1e9:g} ns before the clock's input "
        f"threshold crossing, and both outputs carry the point's load. "
        f"The study below was run by `{record['generator']} --kit {record['kit']} --cell "
        f"{record['cell'].removeprefix('sg13g2_')}` at commit {record['commit']} ({record['written']}, "
        f"{record['ngspice']}, {record['machine']}, at most {record['jobs']} ngspice runs at once, one thread each). "
        f"The product deck's options were `{record['product_options']}`.",
        "",
        f"#### {number}.1 D lead",
        "",
        f"D moves to its level by an edge of {lead_first['data_slew_s'] * 1e12:.1f} ps at a lead before the "
        f"clock's input threshold crossing, with the master latch set to D's old level, or is held at its new "
        f"level from the operating point. Every tran starts its clock edge late enough for the longest lead. "
        f"The load is {lead_first['load_f'] * 1e15:.4g} fF, the shift 0 mV, and the differences are from the "
        f"decks' own lead. Two master latch nodes float while the clock is low, so D held from the operating "
        f"point starts them elsewhere than any lead does. The least lead from which both edges stay within "
        f"{record['lead_limit_s'] * 1e12:g} ps of the longest lead's value was {leads}.",
        "",
        *table(("Clock slew (ps)", "D", "Q rise (ps)", "Difference (ps)", "Q fall (ps)", "Difference (ps)"),
               lead_rows(record)),
        "",
        f"#### {number}.2 One edge against two",
        "",
        f"The table below sets clock to Q of the one-edge deck against flop.py's deck, in which the clear is "
        f"released, a first clock edge stores 1, D falls and a second edge stores 0, both outputs loaded, at its "
        f"own options `{record['two_edge_options']}`. The largest difference was {100 * worst_edge:.3f}%, against "
        f"a limit of {100 * record['two_edge_share']:g}%.",
        "",
        *table(("Slew (ps)", "Load (fF)", "One edge rise (ps)", "Two edges rise (ps)", "Difference (%)",
                "One edge fall (ps)", "Two edges fall (ps)", "Difference (%)"),
               [[*corner_text(row), ps(row["one_edge_s"]["rise"], 3), ps(row["two_edge_s"]["rise"], 3),
                 f"{100 * row['share']['rise']:.3f}", ps(row["one_edge_s"]["fall"], 3),
                 ps(row["two_edge_s"]["fall"], 3), f"{100 * row['share']['fall']:.3f}"] for row in record["edges"]]),
        "",
    ]
    cpu_heading = f"{number}.{3 + len(settings)}"
    for count, study in enumerate(settings.values()):
        lines += setting_section(study, record["groups"], f"{number}.{3 + count}", cpu_heading)
    chosen = {option: study["chosen"] for option, study in settings.items()}
    lines += [
        f"#### {cpu_heading} CPU a tran",
        "",
        f"The CPU a tran is the deck's less that of the same deck with its latch resets and no tran, over its "
        f"trans, medians of {settings['trtol']['repeats']} runs. A reset is that deck's less an empty deck's, over "
        f"its resets, and is shared by every tran of a session with the same latch levels. The table gives each "
        f"option at its reference and at its chosen setting ("
        + ", ".join(f"{option} {value:g}" for option, value in chosen.items()) + ").",
        "",
        *table(("Group", "Slew (ps)", "Load (fF)", "Setting", "Trans", "Deck CPU (s)", "Resets only (s)",
                "CPU a tran (s)", "CPU a reset (s)"),
               [row for study in settings.values()
                for row in cpu_rows(study, sorted({study["chosen"], study["reference"]}))]),
        "",
    ]
    return lines
