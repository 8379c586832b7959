# ----------------------------------------------------------------------
# sessions.py  deck plans, session verdicts and the worker pool
# ----------------------------------------------------------------------

from __future__ import annotations

import heapq
import itertools
import json
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from contextlib import contextmanager
from dataclasses import dataclass
from itertools import groupby
from pathlib import Path
from typing import Callable, Sequence, TypeVar

from tqdm import tqdm

from . import logic
from .cells import ArcGroup, CellJob
from .deck import (DUT_INSTANCE, OPTIONS, RELEASE_SHARE, DeckError, DeckPlan, DelayRun, ShiftBlock, Thresholds,
                   channel_vectors, clock_edge_options, partner_runs, render_arc_deck)
from .spice import Outcome, Result, Session, result_key, run_session

SETTLED_SHARE    = 0.02      # output within this share of a rail
DRIVEN_LEAST_A   = 1e-6      # a disable's channel current before its edge, at least
DEFAULT_PEAK_MB  = 600       # job cap before any session was measured


class SessionError(Exception):
    pass


# ----------------------------------------------------------------------
# Session size
# ----------------------------------------------------------------------

LOAD_SHARE = 0.05            # model load, largest share of a session's CPU


def load_share(load_s: float, transient_s: float, transients: int) -> float:
    return load_s / (load_s + transients * transient_s)


def session_size(load_s: float | None, transient_s: float | None, share: float = LOAD_SHARE) -> int:
    """Fewest transients a session for which the model load is at most share of its CPU."""
    for name, value in (("model load", load_s), ("transient cost", transient_s)):
        if value is None or not value > 0:
            raise SessionError(f"session size: the {name} must be a measured time above zero, got {value!r}")
    count = max(1, int(load_s * (1 - share) / (share * transient_s)))
    while load_share(load_s, transient_s, count) > share:
        count += 1
    while count > 1 and load_share(load_s, transient_s, count - 1) <= share:
        count -= 1
    return count


# ----------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    i:      int
    j:      int
    slew_s: float
    load_f: float


def shift_blocks(pairs: Sequence[tuple[float, DelayRun]]) -> list[ShiftBlock]:
    """Consecutive (shift, run) pairs as loops, shifts with equal runs sharing one."""
    blocks: list[ShiftBlock] = []
    for shift, items in groupby(pairs, key=lambda pair: pair[0]):
        runs = tuple(run for _, run in items)
        if blocks and blocks[-1].runs == runs:
            blocks[-1] = ShiftBlock((*blocks[-1].dvth_v, shift), runs)
        else:
            blocks.append(ShiftBlock((shift,), runs))
    return blocks


def plan_decks(job: CellJob, group: ArcGroup, points: Sequence[Point], dvth_v: Sequence[float],
               stage: str, capacitance: bool, size: int, options: str = OPTIONS,
               done: Callable[[Point, float], bool] | None = None) -> list[DeckPlan]:
    """Sessions of one arc group at most size transients each, as even as the count allows.

    The split depends on the work and the kit's session size alone, so decks,
    cache keys and values are the same whatever the number of workers. The
    groups that follow this one (a flip-flop's other output) are measured in
    the same trans, and have no decks of their own.
    """
    if group.lead:
        raise SessionError(f"{job.name} {group.name}: measured in the decks of {group.lead}, it has none of its own")
    partners = tuple(arc for other in followers(job, group) for arc in other.arcs)
    if size < 1:
        raise SessionError(f"session size {size} is not a positive transient count")
    light = min(points, key=lambda point: (point.slew_s, point.load_f))
    largest_load_f = max(group.index_2_f)
    # a flip-flop's pins take their charge from runs of their own (plan_input_charge)
    charged = capacitance and job.flop is None
    runs = [DelayRun(arc, state, point.i, point.j, point.slew_s, point.load_f, charged and point == light,
                     largest_load_f, partners, min(group.index_1_s) if job.flop else 0.0)
            for arc in group.arcs for state in range(len(arc.states)) for point in points]
    # a point and shift already simulated (done) is not run again, save for a charge run
    skipped = set()
    if done is not None:
        skipped = {(run, round(float(shift), 6)) for run in runs for shift in dvth_v if not run.capacitance
                   and done(Point(run.i, run.j, run.slew_s, run.load_f), round(float(shift), 6))}
    return split_plans(job, runs, dvth_v, f"{stage}_{group.name}", size, deck_options(job, options),
                       group.own_load_f, skipped=skipped)


def followers(job: CellJob, group: ArcGroup) -> list[ArcGroup]:
    return [other for other in job.groups if other.lead == group.name]


def deck_options(job: CellJob, options: str) -> str:
    return clock_edge_options(options) if job.flop else options


def split_plans(job: CellJob, runs: Sequence[DelayRun], dvth_v: Sequence[float], stem: str, size: int,
                options: str, own_load_f: dict[str, float] | None = None,
                inputs: Sequence[str] | None = None, outputs: Sequence[str] | None = None,
                skipped: set | None = None) -> list[DeckPlan]:
    pairs = [(round(float(shift), 6), run) for shift in dvth_v for run in runs
             if (run, round(float(shift), 6)) not in (skipped or set())]
    if not pairs:
        return []
    count = -(-len(pairs) // size)
    released = sorted({run.arc.output for run in runs if run.arc.timing_type == logic.DISABLE})
    try:
        channel = {pin: channel_vectors(job.kit, job.netlist, job.name, pin, DUT_INSTANCE) for pin in released}
    except DeckError as error:
        raise SessionError(f"{job.name}: {error}") from None
    plans = []
    for number in range(count):
        part = pairs[number * len(pairs) // count:(number + 1) * len(pairs) // count]
        plans.append(DeckPlan(f"{stem}_{number}", job.name, job.netlist.resolve(), job.ports,
                              list(job.inputs if inputs is None else inputs),
                              list(job.outputs if outputs is None else outputs),
                              shift_blocks(part), job.supplies, options, dict(own_load_f or {}),
                              job.flop, dict(job.latches), dict(channel)))
    return plans


def plan_driver_off(job: CellJob, output: str, slew_s: float, dvth_v: Sequence[float], size: int,
                    options: str = OPTIONS) -> list[DeckPlan]:
    """An output's own capacitance, driven by the input edge with its driver off, in every releasing state.

    The output becomes a driven pin of the deck and carries no load.
    """
    info = job.info.pins[output]
    if not info.three_state:
        raise SessionError(f"{job.name}: {output} is no three-state output")
    arc = logic.driver_off_arc(output, info.three_state, job.inputs)
    runs = [DelayRun(arc, state, 0, 0, slew_s, 0.0, True) for state in range(len(arc.states))]
    return split_plans(job, runs, dvth_v, f"driver_off_{output}", size, options,
                       inputs=[*job.inputs, output], outputs=[pin for pin in job.outputs if pin != output])


def plan_input_charge(job: CellJob, slew_s: float, load_f: float, dvth_v: Sequence[float], size: int,
                      options: str = OPTIONS) -> list[DeckPlan]:
    """Each flip-flop input driven alone, in every side and stored state, for its capacitance."""
    if job.flop is None:
        raise SessionError(f"{job.name}: has no ff group")
    runs = []
    for pin in job.inputs:
        arc = logic.input_charge_arc(pin, job.flop, job.inputs)
        runs += [DelayRun(arc, state, 0, 0, slew_s, load_f, True) for state in range(len(arc.states))]
    return split_plans(job, runs, dvth_v, "input_charge", size, deck_options(job, options))


def charge_edges(arc: logic.Arc) -> tuple[str, ...]:
    """Input edges whose charge a run of this arc measures."""
    if arc.timing_type in (logic.ENABLE, logic.DISABLE):
        return ("rise" if arc.related_rises("rise") else "fall",)
    return ("rise", "fall")


def expected_keys(plan: DeckPlan) -> set[tuple]:
    keys = set()
    for block in plan.blocks:
        for dvth in block.dvth_v:
            for run in block.runs:
                where = (run.arc.name, run.state_index)
                if run.arc.timing_type not in (logic.DRIVER_OFF, logic.INPUT_CHARGE):
                    for edge in run.arc.edges:
                        for arc, state, measured in [(run.arc, run.state_index, edge), *partner_runs(run, edge)]:
                            keys.add(result_key("delay", arc.name, state, measured, run.i, run.j, dvth))
                            keys.add(result_key("settle", arc.name, state, measured, run.i, run.j, dvth))
                if run.capacitance:
                    for edge in charge_edges(run.arc):
                        keys.add(result_key("charge", *where, edge, run.i, run.j, dvth))
    return keys


def session_for(job: CellJob, plan: DeckPlan, build: Path) -> Session:
    return Session(plan.name, render_arc_deck(plan, job.kit), job.netlist.resolve(),
                   build / "runs" / job.name / plan.name, expected_keys(plan), plan.transients)


# ----------------------------------------------------------------------
# Verdicts
# ----------------------------------------------------------------------

def check_results(job: CellJob, plan: DeckPlan, results: list[Result]) -> None:
    """Verdicts the deck cannot give: settled outputs and crossings inside the window."""
    thresholds = Thresholds.from_kit(job.kit)
    vdd = job.kit.vdd_v
    arcs = {arc.name: arc for run in plan.runs for arc in (run.arc, *run.partners)}
    slews = {(arc.name, state, run.i, run.j): run.slew_s for run in plan.runs for edge in run.arc.edges
             for arc, state, _ in [(run.arc, run.state_index, edge), *partner_runs(run, edge)]}
    where = f"{job.name} deck {plan.name}"
    for result in results:
        arc = arcs[result.arc]

        # a disable's channel current, driven before the edge and released at the end
        if arc.timing_type == logic.DISABLE and result.kind == "settle":
            if abs(result.first) < DRIVEN_LEAST_A:
                raise SessionError(f"{where}: {result.arc} {result.edge} point {result.i},{result.j} "
                                   f"dvth {result.dvth_v:g} V: channel current {result.first:.4g} A before the "
                                   f"edge, so the output was not driven")
            if abs(result.second) > RELEASE_SHARE * abs(result.first):
                raise SessionError(f"{where}: {result.arc} {result.edge} point {result.i},{result.j} "
                                   f"dvth {result.dvth_v:g} V: channel current {result.second:.4g} A at the end, "
                                   f"not released below {RELEASE_SHARE:g} of {result.first:.4g} A")

        # settled levels, before the input ramp and at the end of its tran
        elif result.kind == "settle":
            wanted = (0.0, vdd) if result.edge == "rise" else (vdd, 0.0)
            for measured, target, moment in zip((result.first, result.second), wanted,
                                                ("before the input edge", "at the end")):
                if abs(measured - target) > SETTLED_SHARE * vdd:
                    raise SessionError(f"{where}: {result.arc} state {result.state} point {result.i},{result.j} "
                                       f"dvth {result.dvth_v:g} V: output at {measured:.4g} V {moment}, "
                                       f"not settled at {target:g} V")

        # crossings
        elif result.kind == "delay":
            slew = slews[(result.arc, result.state, result.i, result.j)]
            rising_input = arc.related_rises(result.edge)
            lead = thresholds.edge_lead_s(slew, rising_input)
            if result.first < -lead:
                raise SessionError(f"{where}: {result.arc} {result.edge} at point {result.i},{result.j}: "
                                   f"output crossed {-result.first:.4g} s before the input threshold, "
                                   f"before the edge began")
            if arc.timing_type != logic.DISABLE and result.second <= 0:
                raise SessionError(f"{where}: {result.arc} {result.edge}: transition {result.second:.4g} s "
                                   f"is not positive")


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

def available_mb() -> float:
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) / 1024
    raise SessionError("/proc/meminfo gives no MemAvailable")


def usable_cores() -> int:
    """Cores this process may run on, which taskset can make fewer than the machine's."""
    return len(os.sched_getaffinity(0)) or 1


def default_jobs(*builds: Path) -> int:
    """The cores, capped by memory at the largest session measured so far in any build."""
    cores = usable_cores()
    peak = DEFAULT_PEAK_MB
    peaks = [entry["peak_mb"] for build in builds if (build / "sessions.json").is_file()
             for entry in json.loads((build / "sessions.json").read_text()) if entry["peak_mb"] > 0]
    if peaks:
        peak = max(peaks)
    return max(1, min(cores, int(available_mb() // (1.25 * peak))))


class PoolClosed(SessionError):
    pass


class CorePool:
    """Cores shared by every session of one process, the largest waiting session first."""

    def __init__(self, cores: int):
        if cores < 1:
            raise SessionError(f"a pool of {cores} cores runs no session")
        self.cores     = cores
        self.free      = cores
        self.busy_most = 0
        self.closed    = ""
        self.waiting: list[tuple[int, int]] = []
        self.order     = itertools.count()
        self.condition = threading.Condition()

    @contextmanager
    def core(self, transients: int):
        ticket = (-transients, next(self.order))
        with self.condition:
            heapq.heappush(self.waiting, ticket)
            while not self.closed and (self.free == 0 or self.waiting[0] != ticket):
                self.condition.wait()
            self.waiting.remove(ticket)
            heapq.heapify(self.waiting)
            if self.closed:
                self.condition.notify_all()
                raise PoolClosed(f"no session started after {self.closed}")
            self.free -= 1
            self.busy_most = max(self.busy_most, self.cores - self.free)
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()

    def close(self, reason: str) -> None:
        with self.condition:
            self.closed = self.closed or reason
            self.condition.notify_all()


Result_T = TypeVar("Result_T")


def run_together(flows: Sequence[tuple[str, Callable[[CorePool], Result_T]]], pool: CorePool) -> list[Result_T]:
    """Each named flow in a thread of its own, all on one pool; the first failure stops the rest."""
    def one(name: str, flow: Callable[[CorePool], Result_T]) -> Result_T:
        try:
            return flow(pool)
        except BaseException:
            pool.close(f"{name} failed")
            raise

    with ThreadPoolExecutor(max_workers=len(flows)) as threads:
        futures = [threads.submit(one, name, flow) for name, flow in flows]
    errors = [future.exception() for future in futures if future.exception() is not None]
    first = next((error for error in errors if not isinstance(error, PoolClosed)), errors[0] if errors else None)
    if first is not None:
        raise first
    return [future.result() for future in futures]


def run_plans(work: list[tuple[CellJob, DeckPlan]], build: Path, pool: CorePool | int,
              label: str) -> dict[tuple[str, str], list[Result]]:
    """Every deck, largest first; checked results by cell and deck name."""
    pool = pool if isinstance(pool, CorePool) else CorePool(pool)
    sessions = [(job, plan, session_for(job, plan, build)) for job, plan in work]
    sessions.sort(key=lambda item: -item[2].transients)
    for _, plan, session in sessions:
        print(f"  deck {plan.cell}/{plan.name}: {session.transients} transients", flush=True)

    # progress by settled outputs, one an input edge
    total = 2 * sum(session.transients for _, _, session in sessions)
    lock = threading.Lock()
    bar = tqdm(total=total, desc=label, unit="edge", mininterval=2.0, disable=None)

    def counted(result: Result) -> None:
        if result.kind == "settle":
            with lock:
                bar.update(1)

    def one(item) -> tuple[CellJob, Outcome]:
        job, plan, session = item
        with pool.core(session.transients):
            outcome = run_session(session, job.kit, build / "cache", counted)
        check_results(job, plan, outcome.results)
        return job, outcome

    found: dict[tuple[str, str], list[Result]] = {}
    outcomes = []
    with ThreadPoolExecutor(max_workers=pool.cores) as threads:
        for job, outcome in threads.map(one, sessions):
            found[(job.name, outcome.name)] = outcome.results
            outcomes.append((job.name, outcome))
    bar.close()
    record_sessions(build, outcomes)
    return found


def record_sessions(build: Path, outcomes) -> None:
    record = build / "sessions.json"
    entries = json.loads(record.read_text()) if record.is_file() else []
    by_name = {(entry["cell"], entry["deck"]): entry for entry in entries}
    for cell, outcome in outcomes:
        if outcome.cached and (cell, outcome.name) in by_name:
            continue
        by_name[(cell, outcome.name)] = {
            "cell": cell, "deck": outcome.name, "transients": outcome.transients, "cached": outcome.cached,
            "wall_s": round(outcome.wall_s, 2), "cpu_s": round(outcome.cpu_s, 2), "peak_mb": round(outcome.peak_mb, 1)}
    record.parent.mkdir(parents=True, exist_ok=True)
    record.write_text(json.dumps(list(by_name.values()), indent=1) + "\n")
