# ----------------------------------------------------------------------
# holdout_report.py  error statistics and the held-out report
# ----------------------------------------------------------------------

from __future__ import annotations

import datetime
import json
import math
import os
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from . import fit
from .holdout import REPORT_METHODS, HoldoutError, file_hash, load_holdout, share_of_bound
from .kit import load_kit
from .liberty import anchor_differences
from .performance import commit
from .sessions import usable_cores
from .spice import ngspice_version

BIN_EDGES_PCT = (0.0, 0.5, 1.0, 2.0, 5.0, 10.0, 20.0)     # last bin is open above
METHOD_TITLES = {
    "linear_anchored":    "anchored linear",
    "quadratic_anchored": "anchored quadratic",
    "quadratic_free":     "unanchored quadratic",
    "taylor":             "second-order Taylor",
}
VTH_CHECK_KIT = "sky130A"
KIND_TABLES   = {
    "delay":      ("cell_rise", "cell_fall"),
    "transition": ("rise_transition", "fall_transition"),
}
THESIS        = '"Timing Degradation of CMOS Logic Gates", section 6.2'


# ----------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------

def median(values: Sequence[float]) -> float:
    if len(values) == 0:
        raise HoldoutError("median of no values")
    return float(np.median(np.asarray(values, dtype=float)))


def percentile_95(values: Sequence[float]) -> float:
    """Nearest rank: the smallest value with at least 95% of the values at or below it."""
    if len(values) == 0:
        raise HoldoutError("95th percentile of no values")
    ordered = np.sort(np.asarray(values, dtype=float))
    return float(ordered[math.ceil(0.95 * ordered.size) - 1])


def histogram(values: Sequence[float], edges: Sequence[float] = BIN_EDGES_PCT) -> list[int]:
    """Counts in [edge, next edge), the last bin open above; values below the first edge fail."""
    array = np.asarray(values, dtype=float)
    if np.isnan(array).any() or (array < edges[0]).any():
        raise HoldoutError(f"histogram values must be numbers at or above {edges[0]}")
    slots = np.searchsorted(np.asarray(edges, dtype=float), array, side="right") - 1
    return [int(np.count_nonzero(slots == k)) for k in range(len(edges))]


def bin_labels(edges: Sequence[float] = BIN_EDGES_PCT) -> list[str]:
    labels = [f"{low:g} to {high:g}" for low, high in zip(edges, edges[1:])]
    return labels + [f"{edges[-1]:g} and above"]


# ----------------------------------------------------------------------
# Errors of one kit and method
# ----------------------------------------------------------------------

@dataclass
class Errors:
    relative_pct: np.ndarray
    absolute_s:   np.ndarray
    share:        np.ndarray
    where:        list[dict]


def errors(record: dict, method: str, cells: Sequence[str] | None = None,
           kinds: Sequence[str] = fit.TABLE_KINDS) -> Errors:
    """Every held-out value of the given cells and tables: point, shift and table kind."""
    relative, absolute, share, where = [], [], [], []
    for arc in record["arcs"]:
        if cells is not None and arc["cell"] not in cells:
            continue
        for kind in [kind for kind in kinds if kind in arc["measured"]]:
            measured = np.asarray(arc["measured"][kind])
            predicted = np.asarray(arc["predicted"][method][kind])
            error = predicted - measured
            relative.append((100 * np.abs(error) / np.abs(measured)).ravel())
            absolute.append(np.abs(error).ravel())
            share.append(share_of_bound(predicted, measured).ravel())
            for n, point in enumerate(arc["points"]):
                for k, shift in enumerate(arc["dvth_v"]):
                    where.append({"cell": arc["cell"], "arc": arc["arc"], "kind": kind, "point": point[1],
                                  "slew_s": point[2], "load_f": point[3], "dvth_v": shift,
                                  "measured_s": float(measured[n, k]), "predicted_s": float(predicted[n, k])})
    if not relative:
        raise HoldoutError(f"{record['kit']}: no held-out values for {method}")
    return Errors(np.concatenate(relative), np.concatenate(absolute), np.concatenate(share), where)


def worst_index(found: Errors) -> int:
    """The value with the largest share of the arc bound; the first of equal ones."""
    return int(np.argmax(found.share))


def summary_row(kit: str, method: str, found: Errors) -> str:
    worst = worst_index(found)
    return (f"| {kit} | {method} | {found.share.size} | {median(found.relative_pct):.3f} | "
            f"{percentile_95(found.relative_pct):.3f} | {found.relative_pct[worst]:.3f} | "
            f"{found.absolute_s[worst] * 1e12:.3f} | {found.share[worst]:.3f} |")


def over_bound(found: Errors) -> int:
    return int(np.count_nonzero(found.share > 1.0))


def kind_row(kit: str, method: str, kind: str, found: Errors) -> str:
    return (f"| {kit} | {method} | {kind} | {found.share.size} | {median(found.relative_pct):.3f} | "
            f"{found.share[worst_index(found)]:.3f} | {over_bound(found)} |")


# ----------------------------------------------------------------------
# The thesis's claims
# ----------------------------------------------------------------------

def pooled(found: dict[tuple[str, str], Errors]) -> tuple[int, int, float, str, float, float]:
    """Over the bound, values, worst share and where, least and greatest median."""
    (kit, kind), worst = max(found.items(), key=lambda item: item[1].share[worst_index(item[1])])
    medians = [median(one.relative_pct) for one in found.values()]
    return (sum(over_bound(one) for one in found.values()), sum(one.share.size for one in found.values()),
            float(worst.share[worst_index(worst)]), f"{kit} {kind}", min(medians), max(medians))


def claim_lines(by_kind: dict[tuple[str, str, str], Errors], kits: Sequence[str]) -> list[str]:
    """One sentence a claim, its verdict taken from the figures."""
    def of(method: str, kinds: Sequence[str] = tuple(KIND_TABLES)) -> dict[tuple[str, str], Errors]:
        return {(kit, kind): by_kind[(kit, method, kind)] for kit in kits for kind in kinds
                if (kit, method, kind) in by_kind}

    needed = [of(method, (kind,)) for method in ("quadratic_anchored", "linear_anchored", "taylor")
              for kind in KIND_TABLES]
    if not all(needed):
        raise HoldoutError("the claims need every method's delays and transitions on a written cell")

    # 1. quadratic
    over, count, worst, where, low, high = pooled(of("quadratic_anchored"))
    quadratic = (f"holds all {count} held-out delays and transitions within the arc bound" if not over else
                 f"passes the arc bound at {over} of {count} held-out delays and transitions")
    quadratic += f", the worst at {worst:.2f} of the bound ({where}), with medians of {low:.2f} to {high:.2f}%"

    # 2. linear, transitions kit by kit
    parts = []
    for (kit, _), found in of("linear_anchored", ("transition",)).items():
        share = found.share[worst_index(found)]
        parts.append(f"keeps every {kit} transition within the bound, the worst at {share:.2f} of it"
                     if not over_bound(found) else
                     f"lets {over_bound(found)} of {found.share.size} {kit} transitions pass the bound, "
                     f"the worst at {share:.2f} of it")
    delay_over, delay_count, delay_worst, delay_where, _, _ = pooled(of("linear_anchored", ("delay",)))
    delays = (f"it passes the bound at {delay_over} of {delay_count} values" if delay_over else
              "it stays within the bound too") + f", the worst at {delay_worst:.2f} of it ({delay_where})"

    # 3. Taylor
    taylor_over, taylor_count, taylor_worst, _, taylor_low, taylor_high = pooled(of("taylor"))
    verdict = "which bears the claim out" if taylor_over else "which does not bear the claim out"

    return [
        f"{THESIS}, keeps a fresh table and, at each condition, a quadratic or linear function of the PMOS "
        "threshold shift, and finds a Taylor expansion unsuited. Each claim is set below beside the held-out "
        "figures of section 3, over the written cells, against the arc bound of section 5.", "",
        f"1. The quadratic regression characterises the degradation. The anchored quadratic fit {quadratic}.",
        f"2. The linear regression \"may also be used as a precise abstraction of the slew rate degradation\". "
        f"The anchored linear fit {', and '.join(parts)}. On delays {delays}.",
        f"3. The Taylor expansion about the table centre is not suitable. The second-order expansion in slew, "
        f"load and dVth about the centre at zero shift passes the bound at {taylor_over} of {taylor_count} "
        f"held-out values, with medians of {taylor_low:.2f} to {taylor_high:.2f}% and a worst of "
        f"{taylor_worst:.0f} times the bound, {verdict}.",
    ]


# ----------------------------------------------------------------------
# Histogram pictures
# ----------------------------------------------------------------------

def draw_histograms(kit: str, counts: dict[str, list[int]], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    labels = bin_labels()
    columns = 2
    rows = -(-len(counts) // columns)
    figure, axes = pyplot.subplots(rows, columns, figsize=(8, 3.2 * rows), sharey=True, squeeze=False)
    for axis in axes.ravel()[len(counts):]:
        axis.set_visible(False)
    for axis, (method, values) in zip(axes.ravel(), counts.items()):
        axis.bar(range(len(values)), values, color="0.35")
        axis.set_xticks(range(len(values)), labels, rotation=45, ha="right", fontsize=7)
        axis.set_title(METHOD_TITLES[method], fontsize=9)
        axis.set_xlabel("relative error (%)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("held-out values", fontsize=8)
    figure.suptitle(f"{kit}: held-out relative error per method", fontsize=10)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110, metadata={"Software": None})
    pyplot.close(figure)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def run_lines(build: Path, kits: list[str], records: dict[str, dict]) -> list[str]:
    version = ngspice_version().strip().splitlines()
    version = next((line.strip("* ").strip() for line in version if "ngspice" in line), version[0])
    first = next(iter(records.values()))
    rows = [
        ("Date (UTC)", datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")),
        ("Commit", commit()),
        ("ngspice", version),
        ("Cores", f"{usable_cores()} of {os.cpu_count()}"),
        ("Build folder", str(build)),
        ("Kits", ", ".join(kits)),
        ("Held-out shifts (mV)", ", ".join(f"{value * 1000:g}" for value in first["dvth_v"])),
        ("Off-grid points an arc group, seed", f"{first['off_grid_points']}, {first['seed']}"),
        ("Gated method", first["method"]),
    ]
    lines = ["The report was made by the run below, with `cinder-shift holdout --report`.", "",
             "| Item | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    return lines


def vth_check_lines(build: Path, kits: list[str]) -> list[str]:
    if VTH_CHECK_KIT not in kits:
        return [f"vth_check runs on sky130 inv_8, and {VTH_CHECK_KIT} is not in this report, so it was not run."]
    path = build / VTH_CHECK_KIT / "vth_check.json"
    if not path.is_file():
        raise HoldoutError(f"{path} not found; run cinder-shift vth-check before the report")
    record = json.loads(path.read_text())
    netlist = Path(record["netlist"])
    if record.get("netlist_hash") != file_hash(netlist):
        raise HoldoutError(f"{path} was run on another netlist than {netlist}; run cinder-shift vth-check again")
    check = record["check"]
    verdict = "passed" if check["passed"] else "failed: " + "; ".join(check["reasons"])
    rows = [
        ("Table point", f"slew {check['slew_s'] * 1e12:.4g} ps, load {check['load_f'] * 1e15:.4g} fF"),
        ("Constant-current threshold, fresh (V)", f"{check['threshold_fresh_v']:.4f}"),
        (f"{check['parameter']} set to", f"{check['sw_vth0']:.5g}"),
        ("Threshold shift it gives (mV)", f"{check['threshold_shift_v'] * 1000:.2f}"),
        ("Rise delay increase, gate source (ps)", f"{(check['gate']['rise_s'] - check['fresh']['rise_s']) * 1e12:.3f}"),
        ("Rise delay increase, sw_vth0 (ps)", f"{(check['model']['rise_s'] - check['fresh']['rise_s']) * 1e12:.3f}"),
        ("Fall delay change, gate source (ps)", f"{(check['gate']['fall_s'] - check['fresh']['fall_s']) * 1e12:.3f}"),
        ("Fall delay change, sw_vth0 (ps)", f"{(check['model']['fall_s'] - check['fresh']['fall_s']) * 1e12:.3f}"),
        ("Verdict", verdict),
    ]
    lines = [f"vth_check ran on {netlist.name} at {check['dvth_v'] * 1000:g} mV, once through the gate "
             f"sources and once through the model's own threshold parameter. The rise delay must grow, the "
             f"two rise-delay increases must agree within 25%, and the two fall-delay changes within 25% or "
             f"1 ps. Its results are listed below.", "", "| Item | Value |", "|---|---|"]
    lines += [f"| {name} | {value} |" for name, value in rows]
    return lines


def anchor_lines(build: Path, kits: list[str]) -> list[str]:
    rows = []
    for kit_name in kits:
        folder = build / kit_name
        problems = anchor_differences(load_kit(kit_name), json.loads((folder / "fit.json").read_text()),
                                      json.loads((folder / "sweep.json").read_text()), file_hash(folder / "fit.json"))
        rows.append(f"| {kit_name} | " + ("every value equal" if not problems else
                                         f"{len(problems)} tables differ, first {problems[0]}") + " |")
    return ["The library written at dVth = 0 was compared with the swept fresh values to the written digits "
            "(`cinder-shift anchor-check`), on every fitted cell, every table and every pin capacitance.", "",
            "| Kit | Result |", "|---|---|", *rows]


def write_report(build: Path, kits: list[str], out: Path) -> None:
    records = {kit: load_holdout(build / kit) for kit in kits}
    pictures = {kit: out.parent / f"holdout_{kit}.png" for kit in kits}

    # summary over written cells
    summary, kind_rows, worst_rows, histogram_lines, gate_rows = [], [], [], [], []
    by_kind: dict[tuple[str, str, str], Errors] = {}
    for kit, record in records.items():
        written = [cell for cell in record["worst"] if cell not in record["missed"]]
        counts = {}
        for method in REPORT_METHODS:
            found = errors(record, method, written) if written else None
            if found is None:
                summary.append(f"| {kit} | {method} | 0 | no written cell | | | | |")
                kind_rows += [f"| {kit} | {method} | {kind} | 0 | no written cell | | |" for kind in KIND_TABLES]
                continue
            summary.append(summary_row(kit, method, found))
            for kind, tables in KIND_TABLES.items():
                by_kind[(kit, method, kind)] = errors(record, method, written, tables)
                kind_rows.append(kind_row(kit, method, kind, by_kind[(kit, method, kind)]))
            point = found.where[worst_index(found)]
            worst_rows.append(
                f"| {kit} | {method} | {point['cell']} | {point['arc']} | {point['kind']} | {point['point']} | "
                f"{point['slew_s'] * 1e12:.4g} | {point['load_f'] * 1e15:.4g} | {point['dvth_v'] * 1000:g} | "
                f"{point['measured_s'] * 1e12:.3f} | {point['predicted_s'] * 1e12:.3f} |")
            counts[method] = histogram(found.relative_pct)
        if counts:
            draw_histograms(kit, counts, pictures[kit])
            histogram_lines += [f"The counts of {kit} are below, and drawn in {pictures[kit].name}.", "",
                                "| Relative error (%) | " + " | ".join(counts) + " |",
                                "|---|" + "---:|" * len(counts)]
            for k, label in enumerate(bin_labels()):
                histogram_lines.append(f"| {label} | " + " | ".join(str(values[k]) for values in counts.values()) + " |")
            histogram_lines += ["", f"![{kit} histograms]({pictures[kit].name})", ""]
        for cell, worst in record["worst"].items():
            verdict = "left out" if cell in record["missed"] else "written"
            gate_rows.append(f"| {kit} | {cell} | {worst['share']:.3f} | {worst['arc']} {worst['kind']} | "
                             f"{worst['slew_s'] * 1e12:.4g} | {worst['load_f'] * 1e15:.4g} | "
                             f"{worst['dvth_v'] * 1000:g} | {verdict} |")
    left_out = [f"- {cell} ({kit}): {reason}." for kit, record in records.items()
                for cell, reason in record["missed"].items()]

    lines = [
        "# Held-out accuracy of the aged libraries", "",
        "<!-- Generated by `cinder-shift holdout --report`; do not edit. -->", "",
        "Every PMOS gate of a cell's netlist is driven through a series source of dVth volts, so the device "
        "sees V(gate) + dVth and its threshold magnitude grows by dVth. NMOS gates are untouched. Each table "
        "point is fitted against dVth by three methods, and a second-order Taylor expansion in slew, load and "
        "dVth about the table's centre at zero shift is computed beside them. This report compares each "
        "method with ngspice at shifts that were never swept, on the same netlists and deck templates as the "
        "sweep, at every grid point, 16 off-grid points an arc group (both axes off the grid, the last "
        "interval of each axis included), the worst midpoint that the grid search recorded and the centre "
        "of every grid cell whose corners disagree at some swept shift on which side state is largest. "
        "A disable, which does not depend on the load, is held at its first load at "
        "every slew of the index, at 15, 50 and 85% of each slew interval and at the slews that the kit file "
        "names for disables ([holdout] disable_slews_ps). "
        "Each prediction is the method's written table at that shift, each table the largest over the "
        "group's side states at every grid point as write takes it, interpolated as OpenSTA does. It is "
        "held against the largest ngspice value over the same states at that point, table by table.", "",
        "## 1. Run", "", *run_lines(build, kits, records), "",
        "## 2. Summary", "",
        "The table below gives per kit and method the relative error of every held-out delay and transition "
        "of the written cells. A point is one held-out value, so each held-out place counts once per shift "
        "and table kind. The worst value is the one with the largest share of the arc bound, and its "
        "relative and absolute errors are given.", "",
        "| KIT | METHOD | points | median (%) | 95th percentile (%) | worst (%) | worst (ps) | worst share of the bound |",
        "|---|---|---:|---:|---:|---:|---:|---:|", *summary, "",
        "The 95th percentile is the nearest-rank value.", "",
        "## 3. Delays and transitions", "",
        "The table below splits the same values by table kind. A delay is a cell_rise or cell_fall value and a "
        "transition a rise_transition or fall_transition value. The last column counts the values over the arc "
        "bound of section 5.", "",
        "| KIT | METHOD | KIND | points | median (%) | worst share of the bound | over the bound |",
        "|---|---|---|---:|---:|---:|---:|", *kind_rows, "",
        "## 4. The thesis's claims", "",
        *claim_lines(by_kind, list(records)), "",
        "## 5. Gate", "",
        f"The arc bound is the larger of 5% of ngspice and 2 ps, at every held-out value, for the method that "
        f"write uses. A cell with any value over it is left out of every written library whole and stands on "
        f"signoff/pending with its worst error. The worst value of each cell under the gated method is "
        f"listed below.", "",
        "| Kit | Cell | worst share of the bound | arc and table | slew (ps) | load (fF) | dVth (mV) | verdict |",
        "|---|---|---:|---|---:|---:|---:|---|", *gate_rows, "",
        *(["Cells left out by the gate:", "", *left_out] if left_out else ["No cell missed the gate."]), "",
        "## 6. Worst points", "",
        "The worst held-out value of each kit and method is given below with its place. Times are in ps.", "",
        "| Kit | Method | Cell | Arc | Table | Place | slew (ps) | load (fF) | dVth (mV) | ngspice | predicted |",
        "|---|---|---|---|---|---|---:|---:|---:|---:|---:|", *worst_rows, "",
        "## 7. Histograms", "", *histogram_lines,
        "## 8. Checks of the ageing method", "",
        *anchor_lines(build, kits), "",
        *vth_check_lines(build, kits), "",
    ]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
