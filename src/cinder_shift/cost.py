# ----------------------------------------------------------------------
# cost.py  model load, transient cost and session ratio
# ----------------------------------------------------------------------

from __future__ import annotations

import json
import random
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

from .cells import CellJob, prepare_cell
from .deck import OPTIONS, DeckPlan
from .sessions import Point, load_share, plan_decks, session_for, session_size, shift_blocks
from .spice import Outcome, Session, run_session

SAMPLE_SEED     = 2026       # lone-process sample of the ratio run
SHIFT_STEP_V    = 0.001      # shifts that fill a session of the chosen size


class CostError(Exception):
    pass


# ----------------------------------------------------------------------
# Plans
# ----------------------------------------------------------------------

def kit_points(job: CellJob) -> list[Point]:
    group = job.groups[0]
    return [Point(i, j, slew, load) for i, slew in enumerate(group.index_1_s)
            for j, load in enumerate(group.index_2_f)]


def filled_plan(job: CellJob, name: str, transients: int, options: str = OPTIONS) -> DeckPlan:
    """One deck of exactly this many transients over the kit grid of the first arc group."""
    (plan,) = plan_decks(job, job.groups[0], kit_points(job), [0.0], name, False, 10**9, options)
    runs = list(plan.blocks[0].runs)
    shifts = [round(step * SHIFT_STEP_V, 6) for step in range(-(-transients // len(runs)))]
    pairs = [(shift, run) for shift in shifts for run in runs][:transients]
    return replace(plan, blocks=shift_blocks(pairs))


def empty_plan(job: CellJob, name: str) -> DeckPlan:
    """Models, netlist and fixture, no transient."""
    (plan,) = plan_decks(job, job.groups[0], kit_points(job)[:1], [0.0], name, False, 1)
    return replace(plan, blocks=[])


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def measured(job: CellJob, plan: DeckPlan, build: Path, tag: str) -> Outcome:
    """One session run afresh, never from the cache."""
    session: Session = session_for(job, plan, build)
    session = replace(session, run_dir=build / "cost" / tag / plan.name)
    cache = build / "cost" / tag / plan.name / "cache"
    for stale in cache.glob("*.txt"):
        stale.unlink()
    outcome = run_session(session, job.kit, cache, limit=plan.transients)
    if outcome.cached or outcome.cpu_s <= 0:
        raise CostError(f"{plan.name}: no CPU time was measured")
    return outcome


def load_s(job: CellJob, build: Path, repeats: int) -> list[float]:
    plan = empty_plan(job, "cost_empty")
    return [measured(job, plan, build, f"empty{number}").cpu_s for number in range(repeats)]


def transient_s(job: CellJob, build: Path, transients: int, load: float) -> float:
    """CPU of one transient: a filled session less its model load, per transient."""
    outcome = measured(job, filled_plan(job, "cost_transients", transients), build, "transients")
    cost = (outcome.cpu_s - load) / transients
    if cost <= 0:
        raise CostError(f"{job.name}: {transients} transients took {outcome.cpu_s:.2f} s, "
                        f"no more than the model load of {load:.2f} s")
    return cost


def ratio(job: CellJob, build: Path, size: int, sample: int, workers: int) -> dict:
    """A sample of transients one per ngspice process, against one session of the chosen size."""
    plan = filled_plan(job, "cost_session", size)
    pairs = [(shift, run) for block in plan.blocks for shift in block.dvth_v for run in block.runs]
    chosen = sorted(random.Random(SAMPLE_SEED).sample(range(len(pairs)), sample))
    lone = [replace(plan, name=f"cost_lone_{number}", blocks=shift_blocks([pairs[number]])) for number in chosen]

    with ThreadPoolExecutor(max_workers=workers) as pool:
        session_run = pool.submit(measured, job, plan, build, "ratio")
        lone_cpu = [outcome.cpu_s for outcome in pool.map(lambda item: measured(job, item, build, "ratio"), lone)]
        session_cpu = session_run.result().cpu_s
    per_transient = session_cpu / size
    return {"session_transients": size, "session_cpu_s": round(session_cpu, 3),
            "in_session_s": round(per_transient, 5), "lone_cpu_s": [round(value, 3) for value in lone_cpu],
            "lone_mean_s": round(statistics.mean(lone_cpu), 4), "sample": len(lone), "seed": SAMPLE_SEED,
            "ratio": round(statistics.mean(lone_cpu) / per_transient, 1)}


def solvers(job: CellJob, build: Path, transients: int) -> dict:
    """The same deck with klu and with ngspice's default sparse solver."""
    outcomes = {}
    for name, options in (("klu", OPTIONS), ("sparse", OPTIONS.replace("klu ", ""))):
        outcomes[name] = measured(job, filled_plan(job, f"cost_{name}", transients, options), build, "solvers")
    keys = {result.key: result for result in outcomes["klu"].results}
    worst = 0.0
    for result in outcomes["sparse"].results:
        other = keys[result.key]
        for value, reference in ((other.first, result.first), (other.second, result.second)):
            worst = max(worst, abs(value - reference) / max(abs(reference), 1e-15))
    return {"transients": transients, "klu_cpu_s": round(outcomes["klu"].cpu_s, 2),
            "sparse_cpu_s": round(outcomes["sparse"].cpu_s, 2), "largest_difference_pct": round(100 * worst, 4)}


# ----------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------

def measure(kit, cell: str, build: Path, transients: int, repeats: int, sample: int, workers: int) -> Path:
    """build/KIT/cost.json: load, transient cost, the size rule, and the ratio at the kit's size."""
    job = prepare_cell(kit, kit.cell_name(cell), build)
    loads = load_s(job, build, repeats)
    load = statistics.median(loads)
    transient = transient_s(job, build, transients, load)
    record = {
        "kit": kit.name, "cell": job.name,
        "load_s": [round(value, 3) for value in loads], "load_median_s": round(load, 3),
        "transient_s": round(transient, 5), "transients_measured": transients,
        "rule_transients": session_size(load, transient),
        "session_transients": kit.session_transients,
        "load_share_pct": round(100 * load_share(load, transient, kit.session_transients), 2),
        "ratio": ratio(job, build, kit.session_transients, sample, workers) if sample else None,
        "solvers": solvers(job, build, transients),
    }
    path = build / "cost.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
