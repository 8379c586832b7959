# ----------------------------------------------------------------------
# sweep.py  grid, every ngspice session and sweep.json
# ----------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
from pathlib import Path
from typing import Sequence

import numpy as np

from .cells import ArcGroup, CellJob, prepare_cell
from .deck import OPTIONS, Thresholds
from .fit import TABLE_KINDS
from .grid import refine
from .sessions import CorePool, Point, plan_decks, run_plans
from .spice import Result


class SweepError(Exception):
    pass


# ----------------------------------------------------------------------
# Result tables
# ----------------------------------------------------------------------

def collect(group: ArcGroup, results: list[Result], shape: tuple[int, int], dvth_v: Sequence[float],
            thresholds: Thresholds) -> dict:
    """Arrays (state, i, j, dvth) per table kind for each arc of a group, in Liberty's terms."""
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
            tables[f"{result.edge}_transition"][result.state, result.i, result.j, k] = \
                thresholds.table_transition_s(result.second)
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

def run_sweep(kit, cells: Sequence[str], dvth_v: Sequence[float], build: Path, pool: CorePool | int,
              options: str = OPTIONS) -> Path:
    """Netlists, grid, every deck, then build/KIT/sweep.json."""
    dvth_v = [round(float(value), 6) for value in dvth_v]
    if 0.0 not in dvth_v:
        raise SweepError("the shifts must include 0 V, the fresh cell")
    build.mkdir(parents=True, exist_ok=True)
    jobs = [prepare_cell(kit, kit.cell_name(cell), build) for cell in cells]
    thresholds = Thresholds.from_kit(kit)

    # grid rounds at the ends of the shift range
    decks: dict[str, dict[str, int]] = {}
    grids = refine(jobs, [0.0, max(dvth_v)], build, pool, decks, options)
    grid_record = {}
    for grid in grids:
        grid_record.setdefault(grid.job.name, {})[grid.group.name] = {
            "kit_index_1_s": grid.group.index_1_s, "kit_index_2_f": grid.group.index_2_f,
            "index_1_s": grid.index_1_s, "index_2_f": grid.index_2_f,
            "added": grid.added, "rounds": grid.rounds}
        grid.group.index_1_s, grid.group.index_2_f = grid.index_1_s, grid.index_2_f

    # sweep decks, counted before any runs
    work, plans_of = [], {}
    for job in jobs:
        for group in job.groups:
            points = [Point(i, j, slew, load) for i, slew in enumerate(group.index_1_s)
                      for j, load in enumerate(group.index_2_f)]
            plans = plan_decks(job, group, points, dvth_v, "sweep", True, kit.session_transients, options)
            plans_of[(job.name, group.name)] = plans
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
        groups_out = []
        capacitance: dict[str, dict[str, np.ndarray]] = {}
        for group in job.groups:
            results = [result for plan in plans_of[(job.name, group.name)] for result in found[(job.name, plan.name)]]
            shape = (len(group.index_1_s), len(group.index_2_f))
            arrays = collect(group, results, shape, dvth_v, thresholds)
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

    # record, hashed
    record = {"kit": kit.name, "dvth_v": dvth_v, "options": options, "cells": cells_out}
    record["hash"] = hashlib.sha256(json.dumps(record, sort_keys=True).encode()).hexdigest()[:16]
    path = build / "sweep.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path
