# ----------------------------------------------------------------------
# sweep.py  cells, arc groups and parallel ngspice sessions
# ----------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import numpy as np
from tqdm import tqdm

from . import logic
from .fit import TABLE_KINDS
from .deck import OPTIONS, DeckPlan, DelayRun, Thresholds, render_arc_deck
from .netlist import build_netlist
from .spice import Outcome, Result, Session, SpiceError, run_session

# A fixed session size keeps every deck, and so every cache key and every
# value, the same whatever the number of cores.
DECK_TRANSIENTS  = 200       # one session, in transients
SETTLED_SHARE    = 0.02      # output within this share of a rail
DEFAULT_PEAK_MB  = 600       # job cap before any session was measured


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------
# Cells and arc groups
# ----------------------------------------------------------------------

@dataclass
class ArcGroup:
    """The arcs of one output and related pin, one per sense."""
    output:      str
    related_pin: str
    timing_type: str
    arcs:        list[logic.Arc]
    index_1_s:   list[float]
    index_2_f:   list[float]

    @property
    def name(self) -> str:
        return f"{self.related_pin}_to_{self.output}"


@dataclass
class CellJob:
    kit:      object
    name:     str
    info:     object
    netlist:  Path
    ports:    list[str]
    inputs:   list[str]
    outputs:  list[str]
    groups:   list[ArcGroup] = field(default_factory=list)

    @property
    def supplies(self) -> dict[str, float]:
        return {port: self.kit.supplies[port] for port in self.ports if port in self.kit.supplies}


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise SweepError(f"{netlist}: no .subckt {cell}")


def time_scale(kit) -> float:
    unit = kit.header.time_unit.strip().lower()
    scales = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6, "10ps": 1e-11, "100ps": 1e-10}
    if unit not in scales:
        raise SweepError(f"kit {kit.name}: time_unit {unit!r} is not understood")
    return scales[unit]


def capacitance_scale(kit) -> float:
    value, unit = kit.header.capacitive_load_unit
    scales = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
    if unit.lower() not in scales:
        raise SweepError(f"kit {kit.name}: capacitive_load_unit {unit!r} is not understood")
    return float(value) * scales[unit.lower()]


def prepare_cell(kit, name: str, build: Path) -> CellJob:
    """Netlist, pins and arc groups of one cell, with the kit's index points."""
    name = kit.cell_name(name)
    info = kit.cell(name)
    netlist = build_netlist(kit, name, build / "netlists" / f"{name}.sp", build / "extract" / name)
    ports = subckt_ports(netlist, name)
    signals = [port for port in ports if port not in kit.supplies]
    inputs = [pin for pin in info.inputs if pin in signals]
    outputs = [pin for pin in info.outputs if pin in signals]
    missing = [pin for pin in info.inputs + info.outputs if pin not in ports]
    if missing:
        raise SweepError(f"{name}: Liberty pins {missing} are not ports of {netlist}")
    strangers = [port for port in signals if port not in inputs + outputs]
    if strangers:
        raise SweepError(f"{name}: netlist ports {strangers} are neither supplies nor Liberty pins")
    job = CellJob(kit, name, info, netlist, ports, inputs, outputs)

    seconds, farads = time_scale(kit), capacitance_scale(kit)
    for output in outputs:
        function = info.pins[output].function
        if not function:
            raise SweepError(f"{name}: output {output} has no function")
        arcs = logic.derive_arcs(output, function, inputs)
        for related in inputs:
            own = [arc for arc in arcs if arc.related_pin == related]
            if not own:
                continue
            timings = [timing for timing in info.timings
                       if timing.pin == output and timing.related_pin == related and "cell_rise" in timing.tables]
            if not timings:
                raise SweepError(f"{name}: the kit Liberty has no cell_rise table for {related} to {output}")
            table = timings[0].tables["cell_rise"]
            variables = table.variables
            if variables[:2] != ("input_net_transition", "total_output_net_capacitance"):
                raise SweepError(f"{name}: {related} to {output} table variables {variables} are not slew then load")
            job.groups.append(ArcGroup(output, related, timings[0].timing_type, own,
                                       [value * seconds for value in table.index_1],
                                       [value * farads for value in table.index_2]))
    if not job.groups:
        raise SweepError(f"{name}: no timing arc follows from its functions")
    return job


# ----------------------------------------------------------------------
# Points and sessions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Point:
    i:      int
    j:      int
    slew_s: float
    load_f: float


def plan_decks(job: CellJob, group: ArcGroup, points: Sequence[Point], dvth_v: Sequence[float],
               stage: str, capacitance: bool, options: str = OPTIONS) -> list[DeckPlan]:
    """Sessions of one arc group, split by shift block and then by point."""
    runs = []
    light = min(points, key=lambda point: (point.slew_s, point.load_f))
    for arc in group.arcs:
        for state in range(len(arc.states)):
            for point in points:
                runs.append(DelayRun(arc, state, point.i, point.j, point.slew_s, point.load_f,
                                     capacitance and point == light))
    decks = -(-len(runs) * len(dvth_v) // DECK_TRANSIENTS)
    blocks = min(len(dvth_v), decks)
    chunks = -(-decks // blocks)
    plans = []
    for block in range(blocks):
        shifts = list(dvth_v[block::blocks])
        for chunk in range(chunks):
            part = runs[chunk::chunks]
            if part:
                plans.append(DeckPlan(f"{stage}_{group.name}_{block}_{chunk}", job.name, job.netlist.resolve(),
                                      job.ports, job.inputs, job.outputs, part, shifts, job.supplies, options))
    return plans


def expected_keys(plan: DeckPlan) -> set[tuple]:
    keys = set()
    for dvth in plan.dvth_v:
        for run in plan.runs:
            state = (run.arc.name, run.state_index)
            keys.add(("delay", *state, "rise", run.i, run.j, round(dvth, 6)))
            keys.add(("delay", *state, "fall", run.i, run.j, round(dvth, 6)))
            keys.add(("settle", *state, "both", run.i, run.j, round(dvth, 6)))
            if run.capacitance:
                keys.add(("charge", *state, "rise", run.i, run.j, round(dvth, 6)))
                keys.add(("charge", *state, "fall", run.i, run.j, round(dvth, 6)))
    return keys


def session_for(job: CellJob, plan: DeckPlan, build: Path) -> Session:
    return Session(plan.name, render_arc_deck(plan, job.kit), job.netlist.resolve(),
                   build / "runs" / job.name / plan.name, expected_keys(plan), plan.transients)


def check_results(job: CellJob, plan: DeckPlan, results: list[Result]) -> None:
    """Verdicts the deck cannot give: settled outputs and crossings inside the window."""
    thresholds = Thresholds.from_header(job.kit.header)
    vdd = job.kit.vdd_v
    arcs = {arc.name: arc for arc in {run.arc for run in plan.runs}}
    slews = {(run.arc.name, run.state_index, run.i, run.j): run.slew_s for run in plan.runs}
    where = f"{job.name} deck {plan.name}"
    for result in results:
        arc = arcs[result.arc]
        if result.kind == "settle":
            low_first = arc.timing_sense == logic.NEGATIVE_UNATE
            wanted = (0.0, vdd) if low_first else (vdd, 0.0)
            for measured, target, moment in zip((result.first, result.second), wanted, ("before the falling input", "at the end")):
                if abs(measured - target) > SETTLED_SHARE * vdd:
                    raise SweepError(f"{where}: {result.arc} state {result.state} point {result.i},{result.j} "
                                     f"dvth {result.dvth_v:g} V: output at {measured:.4g} V {moment}, not settled at {target:g} V")
        elif result.kind == "delay":
            slew = slews[(result.arc, result.state, result.i, result.j)]
            rising_input = (result.edge == "rise") != (arc.timing_sense == logic.NEGATIVE_UNATE)
            lead = thresholds.ramp_start_s(slew, rising_input)
            if result.first < -lead:
                raise SweepError(f"{where}: {result.arc} {result.edge} at point {result.i},{result.j}: "
                                 f"output crossed {-result.first:.4g} s before the input threshold, before the edge began")
            if result.second <= 0:
                raise SweepError(f"{where}: {result.arc} {result.edge}: transition {result.second:.4g} s is not positive")


# ----------------------------------------------------------------------
# Pool
# ----------------------------------------------------------------------

def available_mb() -> float:
    for line in Path("/proc/meminfo").read_text().splitlines():
        if line.startswith("MemAvailable:"):
            return int(line.split()[1]) / 1024
    raise SweepError("/proc/meminfo gives no MemAvailable")


def default_jobs(build: Path) -> int:
    """The cores, capped by memory at the largest session measured so far."""
    cores = os.cpu_count() or 1
    peak = DEFAULT_PEAK_MB
    record = build / "sessions.json"
    if record.is_file():
        peaks = [entry["peak_mb"] for entry in json.loads(record.read_text()) if entry["peak_mb"] > 0]
        if peaks:
            peak = max(peaks)
    return max(1, min(cores, int(available_mb() // (1.25 * peak))))


def run_plans(jobs_by_plan: list[tuple[CellJob, DeckPlan]], build: Path, jobs: int,
              label: str) -> dict[str, list[Result]]:
    """Runs every deck, longest first, and returns its checked results by deck name."""
    sessions = [(job, plan, session_for(job, plan, build)) for job, plan in jobs_by_plan]
    sessions.sort(key=lambda item: -item[2].transients)
    total = sum(session.transients for _, _, session in sessions)
    for _, plan, session in sessions:
        print(f"  deck {plan.cell}/{plan.name}: {session.transients} transients", flush=True)
    lock = threading.Lock()
    bar = tqdm(total=total, desc=label, unit="tran", mininterval=2.0, disable=None)

    def counted(result: Result) -> None:
        if result.kind == "settle":
            with lock:
                bar.update(1)

    def one(item) -> tuple[str, str, Outcome]:
        job, plan, session = item
        outcome = run_session(session, job.kit, build / "cache", counted)
        check_results(job, plan, outcome.results)
        return plan.name, job.name, outcome

    found: dict[str, list[Result]] = {}
    outcomes = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, cell, outcome in pool.map(one, sessions):
            found[f"{cell}/{name}"] = outcome.results
            outcomes.append((cell, outcome))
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
    record.write_text(json.dumps(list(by_name.values()), indent=1) + "\n")


# ----------------------------------------------------------------------
# Result tables
# ----------------------------------------------------------------------

def collect(group: ArcGroup, results: list[Result], shape: tuple[int, int], dvth_v: Sequence[float]) -> dict:
    """Arrays (state, i, j, dvth) per table kind for each arc of a group."""
    position = {round(value, 6): k for k, value in enumerate(dvth_v)}
    arcs = {}
    for arc in group.arcs:
        size = (len(arc.states), *shape, len(dvth_v))
        arcs[arc.name] = {kind: np.full(size, np.nan) for kind in TABLE_KINDS}
        arcs[arc.name]["charge_rise"] = np.full((len(arc.states), len(dvth_v)), np.nan)
        arcs[arc.name]["charge_fall"] = np.full((len(arc.states), len(dvth_v)), np.nan)
    for result in results:
        if result.arc not in arcs:
            continue
        tables = arcs[result.arc]
        k = position[round(result.dvth_v, 6)]
        if result.kind == "delay":
            tables[f"cell_{result.edge}"][result.state, result.i, result.j, k] = result.first
            tables[f"{result.edge}_transition"][result.state, result.i, result.j, k] = result.second
        elif result.kind == "charge":
            tables[f"charge_{result.edge}"][result.state, k] = abs(result.first) / result.second
    return arcs


def merge_capacitance(pin: dict[str, np.ndarray], tables: dict, where: str) -> None:
    """Largest charge over swing of any side state, per edge and shift."""
    for edge in ("rise", "fall"):
        charge = tables[f"charge_{edge}"]
        if np.isnan(charge).any():
            raise SweepError(f"{where}: {edge} input charge missing")
        worst = charge.max(axis=0)
        pin[edge] = worst if edge not in pin else np.maximum(pin[edge], worst)


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def run_sweep(kit, cells: Sequence[str], dvth_v: Sequence[float], build: Path, workers: int,
              options: str = OPTIONS) -> Path:
    """Netlists, grid, every deck, then build/KIT/sweep.json."""
    from .grid import refine

    dvth_v = [round(float(value), 6) for value in dvth_v]
    if 0.0 not in dvth_v:
        raise SweepError("the shifts must include 0 V, the fresh cell")
    build.mkdir(parents=True, exist_ok=True)
    jobs = [prepare_cell(kit, kit.cell_name(cell), build) for cell in cells]

    decks: dict[str, dict[str, int]] = {}
    grids = refine(jobs, [0.0, max(dvth_v)], build, workers, decks, options)
    grid_record = {}
    for grid in grids:
        grid_record.setdefault(grid.job.name, {})[grid.group.name] = {
            "kit_index_1_s": grid.group.index_1_s, "kit_index_2_f": grid.group.index_2_f,
            "index_1_s": grid.index_1_s, "index_2_f": grid.index_2_f,
            "added": grid.added, "rounds": grid.rounds}
        grid.group.index_1_s, grid.group.index_2_f = grid.index_1_s, grid.index_2_f

    work = []
    for job in jobs:
        for group in job.groups:
            points = [Point(i, j, slew, load) for i, slew in enumerate(group.index_1_s)
                      for j, load in enumerate(group.index_2_f)]
            for plan in plan_decks(job, group, points, dvth_v, "sweep", True, options):
                work.append((job, plan))
    for job, plan in work:
        decks.setdefault(job.name, {})[plan.name] = plan.transients
    for cell, counts in decks.items():
        grid_record[cell]["decks"] = counts
    (build / "grid.json").write_text(json.dumps(grid_record, indent=1) + "\n")

    found = run_plans(work, build, workers, f"sweep {kit.name}")
    cells_out = {}
    for job in jobs:
        groups_out = []
        capacitance: dict[str, dict[str, np.ndarray]] = {}
        for group in job.groups:
            results = [result for name, items in found.items()
                       if name.startswith(f"{job.name}/sweep_{group.name}_") for result in items]
            shape = (len(group.index_1_s), len(group.index_2_f))
            arrays = collect(group, results, shape, dvth_v)
            arcs_out = []
            for arc in group.arcs:
                tables = arrays[arc.name]
                for kind in TABLE_KINDS:
                    if np.isnan(tables[kind]).any():
                        raise SweepError(f"{job.name} {arc.name}: {kind} has points without a result")
                arcs_out.append({
                    "name": arc.name, "timing_sense": arc.timing_sense,
                    "states": [state.when for state in arc.states],
                    **{kind: tables[kind].tolist() for kind in TABLE_KINDS}})
                merge_capacitance(capacitance.setdefault(group.related_pin, {}), tables, f"{job.name} {arc.name}")
            groups_out.append({
                "output": group.output, "related_pin": group.related_pin, "timing_type": group.timing_type,
                "index_1_s": group.index_1_s, "index_2_f": group.index_2_f, "arcs": arcs_out})
        missing = [pin for pin in job.inputs if pin not in capacitance]
        if missing:
            raise SweepError(f"{job.name}: inputs {missing} have no arc, so no capacitance was measured")
        cells_out[job.name] = {
            "area_um2": job.info.area_um2,
            "inputs": job.inputs, "outputs": job.outputs,
            "groups": groups_out,
            "capacitance_f": {pin: {"rise": values["rise"].tolist(), "fall": values["fall"].tolist()}
                              for pin, values in capacitance.items()},
        }

    record = {"kit": kit.name, "dvth_v": dvth_v, "options": options, "cells": cells_out}
    record["hash"] = hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:16]
    path = build / "sweep.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
