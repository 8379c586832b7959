# ----------------------------------------------------------------------
# sweep.py  grid, every ngspice session and sweep.json
# ----------------------------------------------------------------------

from __future__ import annotations

import dataclasses
import hashlib
import json
from pathlib import Path
from typing import Sequence

import numpy as np

from . import logic
from .cells import ArcGroup, CellJob, prepare_cell, three_state_outputs
from .deck import OPTIONS, Thresholds, clock_edge_options
from .grid import refine
from .sessions import CorePool, Point, charge_edges, plan_decks, plan_driver_off, plan_input_charge, run_plans
from .spice import Result


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------
# Result tables
# ----------------------------------------------------------------------

def collect(group: ArcGroup, results: list[Result], shape: tuple[int, int], dvth_v: Sequence[float],
            thresholds: Thresholds) -> dict:
    """Arrays (state, i, j, dvth) per table kind for each arc of a group, in Liberty's terms.

    A load-free group (a disable) runs at its first load alone, and its
    value stands for every load of the row.
    """
    position = {round(value, 6): k for k, value in enumerate(dvth_v)}
    arcs = {}
    for arc in group.arcs:
        size = (len(arc.states), *shape, len(dvth_v))
        arcs[arc.name] = {kind: np.full(size, np.nan) for kind in group.kinds}
        arcs[arc.name]["charge_rise"] = np.full((len(arc.states), len(dvth_v)), np.nan)
        arcs[arc.name]["charge_fall"] = np.full((len(arc.states), len(dvth_v)), np.nan)
    for result in results:
        if result.arc not in arcs:
            continue
        tables = arcs[result.arc]
        k = position[round(result.dvth_v, 6)]
        if result.kind == "delay":
            columns = slice(None) if group.load_free else result.j
            tables[f"cell_{result.edge}"][result.state, result.i, columns, k] = result.first
            if f"{result.edge}_transition" in tables:
                tables[f"{result.edge}_transition"][result.state, result.i, columns, k] = \
                    thresholds.table_transition_s(result.second)
        elif result.kind == "charge":
            tables[f"charge_{result.edge}"][result.state, k] = abs(result.first) / result.second
    return arcs


def merge_capacitance(pin: dict[str, np.ndarray], tables: dict, where: str,
                      edges: Sequence[str] = ("rise", "fall")) -> None:
    """Largest charge over swing of any side state, per edge and shift."""
    for edge in edges:
        charge = tables[f"charge_{edge}"]
        if np.isnan(charge).any():
            raise SweepError(f"{where}: {edge} input charge missing")
        worst = charge.max(axis=0)
        pin[edge] = worst if edge not in pin else np.maximum(pin[edge], worst)


def sweep_points(group: ArcGroup) -> list[Point]:
    loads = group.index_2_f[:1] if group.load_free else group.index_2_f
    return [Point(i, j, slew, load) for i, slew in enumerate(group.index_1_s) for j, load in enumerate(loads)]


# ----------------------------------------------------------------------
# Three-state outputs
# ----------------------------------------------------------------------

def own_capacitance(jobs: Sequence[CellJob], shifts_of: dict[str, Sequence[float]], build: Path, pool: CorePool | int,
                    options: str) -> dict[str, dict[str, dict[str, np.ndarray]]]:
    """Each three-state output's capacitance with its driver off, per edge and shift.

    It comes before the grid, because every deck of such an output hangs
    the index point less the output's own capacitance (deck.DeckPlan.load_f).
    The kit's index_2 there counts the kit's own pin capacitance, so it is
    moved by the difference to the measured one, and the loads simulated
    are the kit's.
    """
    work, asked = [], []
    for job in jobs:
        for output in three_state_outputs(job):
            slew_s = min(slew for group in job.groups if group.output == output for slew in group.index_1_s)
            plans = plan_driver_off(job, output, slew_s, shifts_of[job.name], job.kit.session_transients, options)
            work += [(job, plan) for plan in plans]
            asked.append((job, output, plans))
    if not work:
        return {}
    found = run_plans(work, build, pool, f"driver off {jobs[0].kit.name}")

    measured: dict[str, dict[str, dict[str, np.ndarray]]] = {}
    for job, output, plans in asked:
        dvth_v = shifts_of[job.name]
        position = {round(value, 6): k for k, value in enumerate(dvth_v)}
        zero = position[0.0]
        charges = {edge: {} for edge in ("rise", "fall")}
        for plan in plans:
            for result in found[(job.name, plan.name)]:
                if result.kind == "charge":
                    charges[result.edge].setdefault(position[round(result.dvth_v, 6)], []).append(
                        abs(result.first) / result.second)
        values = {}
        for edge, by_shift in charges.items():
            if sorted(by_shift) != list(range(len(dvth_v))):
                raise SweepError(f"{job.name} {output}: {edge} charge with the driver off missing at some shift")
            values[edge] = np.array([max(by_shift[k]) for k in range(len(dvth_v))])
        measured.setdefault(job.name, {})[output] = values
        own = {edge: float(values[edge][zero]) for edge in values}
        kit_f = job.info.pins[output].capacitance_f
        if kit_f is None:
            raise SweepError(f"{job.name} {output}: the kit gives no capacitance, so its index_2 cannot be "
                             f"moved to the measured one")
        moved_f = (own["rise"] + own["fall"]) / 2 - kit_f
        for group in job.groups:
            if group.output == output:
                group.own_load_f = own
                group.index_2_f = [load + moved_f for load in group.index_2_f]
    return measured


def disable_index(jobs: Sequence[CellJob]) -> None:
    """A disable keeps the slews of its own grid rounds and takes the loads its pin's enable group ends with."""
    for job in jobs:
        for group in job.groups:
            if group.timing_type != logic.DISABLE:
                continue
            enables = [other for other in job.groups if other.timing_type == logic.ENABLE
                       and (other.output, other.related_pin) == (group.output, group.related_pin)]
            if len(enables) != 1:
                raise SweepError(f"{job.name} {group.name}: {len(enables)} enable groups to take the loads from")
            if enables[0].index_2_f[0] != group.index_2_f[0]:
                raise SweepError(f"{job.name} {group.name}: first load {group.index_2_f[0] * 1e15:.6g} fF is not "
                                 f"the enable group's {enables[0].index_2_f[0] * 1e15:.6g} fF")
            group.index_2_f = list(enables[0].index_2_f)


# ----------------------------------------------------------------------
# Flip-flop inputs
# ----------------------------------------------------------------------

def input_charge_plans(job: CellJob, dvth_v: Sequence[float], options: str) -> list:
    """A flip-flop's input charge runs, at the smallest slew and load of its groups."""
    slew_s = min(slew for group in job.groups for slew in group.index_1_s)
    load_f = min(load for group in job.groups for load in group.index_2_f)
    return plan_input_charge(job, slew_s, load_f, dvth_v, job.kit.session_transients, options)


def input_capacitance(job: CellJob, plans: Sequence, results: list[Result],
                      dvth_v: Sequence[float]) -> dict[str, dict[str, np.ndarray]]:
    """Largest charge over swing of each flip-flop input over its states, per edge and shift."""
    position = {round(value, 6): k for k, value in enumerate(dvth_v)}
    pins = {run.arc.name: run.arc.related_pin for plan in plans for run in plan.runs}
    found: dict[str, dict[str, np.ndarray]] = {}
    for result in results:
        if result.kind != "charge":
            continue
        pin = pins[result.arc]
        values = found.setdefault(pin, {edge: np.full(len(dvth_v), -np.inf) for edge in ("rise", "fall")})
        k = position[round(result.dvth_v, 6)]
        values[result.edge][k] = max(values[result.edge][k], abs(result.first) / result.second)
    for pin in job.inputs:
        if pin not in found or any(np.isinf(values).any() for values in found[pin].values()):
            raise SweepError(f"{job.name} {pin}: input charge missing at some shift or edge")
    return found


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

def run_sweep(kit, cells: Sequence[str], dvth_v: Sequence[float], build: Path, pool: CorePool | int,
              options: str = OPTIONS, cell_shifts: dict[str, Sequence[float]] | None = None) -> Path:
    """Netlists, grid, every deck, then build/KIT/sweep.json.

    A cell of cell_shifts is swept at its own shifts, which start at 0 V and
    end at the kit's largest, so that its grid rounds and range are the kit's.
    """
    dvth_v = [round(float(value), 6) for value in dvth_v]
    if 0.0 not in dvth_v:
        raise SweepError("the shifts must include 0 V, the fresh cell")
    build.mkdir(parents=True, exist_ok=True)
    jobs = [prepare_cell(kit, kit.cell_name(cell), build) for cell in cells]
    thresholds = Thresholds.from_kit(kit)
    shifts_of = {job.name: dvth_v for job in jobs}
    for cell, values in (cell_shifts or {}).items():
        name = kit.cell_name(cell)
        values = [round(float(value), 6) for value in values]
        if name not in shifts_of:
            raise SweepError(f"{name} has its own shifts but is not swept")
        if values[0] != 0.0 or max(values) != max(dvth_v) or sorted(set(values)) != values:
            raise SweepError(f"{name}: its own shifts {values} must rise from 0 V to the kit's largest, "
                             f"{max(dvth_v):g} V")
        shifts_of[name] = values

    # own capacitance of three-state outputs, then grid rounds at the ends of the shift range
    own = own_capacitance(jobs, shifts_of, build, pool, options)
    decks: dict[str, dict[str, int]] = {}
    ends = [0.0, max(dvth_v)]
    grids = refine(jobs, ends, build, pool, decks, options)
    grid_record = {}
    for grid in grids:
        grid_record.setdefault(grid.job.name, {})[grid.group.name] = {
            "kit_index_1_s": grid.group.index_1_s, "kit_index_2_f": grid.group.index_2_f,
            "index_1_s": grid.index_1_s, "index_2_f": grid.index_2_f,
            "added": grid.added, "rounds": grid.rounds}
        grid.group.index_1_s, grid.group.index_2_f = grid.index_1_s, grid.index_2_f
    disable_index(jobs)
    for grid in grids:
        grid_record[grid.job.name][grid.group.name]["index_2_f"] = grid.group.index_2_f

    # Sweep decks, counted before any runs. A grid point simulated at an
    # end shift by the last rounds is taken from them, so the sweep runs it
    # at the other shifts alone.
    work, plans_of, reused = [], {}, {}
    grid_of = {(grid.job.name, grid.group.name): grid for grid in grids}
    for job in jobs:
        for group in job.groups:
            if group.lead:
                continue
            grid = grid_of.get((job.name, group.name))
            points = sweep_points(group)
            taken = {}
            for point in points:
                for result in grid.simulated(point.slew_s, point.load_f) if grid else []:
                    taken.setdefault((point.i, point.j, round(result.dvth_v, 6)), []).append(
                        dataclasses.replace(result, i=point.i, j=point.j))
            skipped = set()

            def done(point: Point, shift: float, taken=taken, skipped=skipped) -> bool:
                key = (point.i, point.j, shift)
                if key in taken:
                    skipped.add(key)
                return key in taken

            plans = plan_decks(job, group, points, shifts_of[job.name], "sweep", True, kit.session_transients,
                               options, done=done)
            plans_of[(job.name, group.name)] = plans
            reused[(job.name, group.name)] = [result for key in sorted(skipped) for result in taken[key]]
            work += [(job, plan) for plan in plans]
        for group in job.groups:
            if group.lead:
                plans_of[(job.name, group.name)] = plans_of[(job.name, group.lead)]
        if job.flop:
            plans = input_charge_plans(job, shifts_of[job.name], options)
            plans_of[(job.name, "input_charge")] = plans
            work += [(job, plan) for plan in plans]
    for job, plan in work:
        decks.setdefault(job.name, {})[plan.name] = plan.transients
    for cell, counts in decks.items():
        grid_record[cell]["decks"] = counts
    (build / "grid.json").write_text(json.dumps(grid_record, indent=1) + "\n")

    # sessions
    found = run_plans(work, build, pool, f"sweep {kit.name}")

    # tables per cell
    cells_out = {}
    for job in jobs:
        own_dvth_v = shifts_of[job.name]
        groups_out = []
        capacitance: dict[str, dict[str, np.ndarray]] = {}
        for group in job.groups:
            lead = group.lead or group.name
            results = [result for plan in plans_of[(job.name, group.name)] for result in found[(job.name, plan.name)]]
            results += reused[(job.name, lead)]
            shape = (len(group.index_1_s), len(group.index_2_f))
            arrays = collect(group, results, shape, own_dvth_v, thresholds)
            arcs_out = []
            for arc in group.arcs:
                tables = arrays[arc.name]
                for kind in group.kinds:
                    if np.isnan(tables[kind]).any():
                        raise SweepError(f"{job.name} {arc.name}: {kind} has points without a result")
                arcs_out.append({
                    "name": arc.name, "timing_sense": arc.timing_sense,
                    "states": [state.when for state in arc.states],
                    **{kind: tables[kind].tolist() for kind in group.kinds}})
                if job.flop is None:
                    merge_capacitance(capacitance.setdefault(group.related_pin, {}), tables,
                                      f"{job.name} {arc.name}", charge_edges(arc))
            groups_out.append({
                "output": group.output, "related_pin": group.related_pin, "timing_type": group.timing_type,
                "index_1_s": group.index_1_s, "index_2_f": group.index_2_f, "arcs": arcs_out}
                | ({"own_load_f": group.own_load_f} if group.own_load_f else {}))
        for output, values in own.get(job.name, {}).items():
            capacitance[output] = values
        if job.flop:
            plans = plans_of[(job.name, "input_charge")]
            charged = [result for plan in plans for result in found[(job.name, plan.name)]]
            capacitance.update(input_capacitance(job, plans, charged, own_dvth_v))
        missing = [pin for pin in job.inputs + three_state_outputs(job)
                   if sorted(capacitance.get(pin, {})) != ["fall", "rise"]]
        if missing:
            raise SweepError(f"{job.name}: pins {missing} lack a rise or fall capacitance")
        cells_out[job.name] = {
            "dvth_v": own_dvth_v,
            "area_um2": job.info.area_um2,
            "inputs": job.inputs, "outputs": job.outputs,
            "groups": groups_out,
            "capacitance_f": {pin: {"rise": values["rise"].tolist(), "fall": values["fall"].tolist()}
                              for pin, values in capacitance.items()},
        }

    # record, hashed
    record = {"kit": kit.name, "dvth_v": dvth_v, "options": options, "clock_edge_options": clock_edge_options(options),
              "cells": cells_out}
    record["hash"] = hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:16]
    path = build / "sweep.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
