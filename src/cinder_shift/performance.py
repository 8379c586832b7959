# ----------------------------------------------------------------------
# performance.py  session costs, CI budget and signoff agreement
# ----------------------------------------------------------------------

from __future__ import annotations

import json
import os
import platform
import re
import statistics
import subprocess
from collections import defaultdict
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

from .deck import OPTIONS
from .spice import ngspice_version

CI_LIMIT_MIN     = 60        # CI's wall time on 2 cores
CI_CPU_LIMIT_MIN = 120       # the same on both cores
CI_SHIFTS        = 6         # 0 to 200 mV in 40 mV steps
HOLDOUT_SHIFTS   = 3         # 15, 85 and 155 mV
HOLDOUT_EXTRA    = 17        # 16 off-grid points and the worst midpoint, per arc
SUMMARY_LABELS   = (
    "ratio to one ngspice process per transient, inv_8",
    "model load share of a session, sky130A (%)",
    "model load share of a session, ihp-sg13g2 (%)",
    "CI on 2 cores, wall (min)",
    "CI on 2 cores, CPU (min)",
    "locked CI sample on 2 cores, estimate (CPU min)",
)


class ReportError(Exception):
    pass


def commit(folder: Path | None = None) -> str:
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                              cwd=folder)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, cwd=folder)
        return done.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")
    except (OSError, subprocess.CalledProcessError):
        return "unknown (no git)"


def stage(deck: str) -> str:
    return deck.split("_", 1)[0]


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def session_rows(build: Path, kit: str) -> list[dict]:
    path = build / kit / "sessions.json"
    if not path.is_file():
        raise ReportError(f"{path} not found; run the sweep first")
    rows = json.loads(path.read_text())
    fresh = [row for row in rows if not row["cached"]]
    if not fresh:
        raise ReportError(f"{path} holds only cache hits; clear build/{kit}/cache and sweep again to measure")
    return fresh


def cost_record(build: Path, kit: str) -> dict:
    path = build / kit / "cost.json"
    if not path.is_file():
        raise ReportError(f"{path} not found; run make cost first")
    record = json.loads(path.read_text())
    for key in ("load_median_s", "transient_s", "rule_transients", "session_transients", "load_share_pct"):
        if not isinstance(record.get(key), (int, float)):
            raise ReportError(f"{path} has no figure {key}")
    return record


_TIME_LINE = re.compile(r"^time: (\S+)(?: (\S+))? ([0-9.]+) s wall, ([0-9.]+) s user, ([0-9.]+) s system$")


@dataclass(frozen=True)
class Step:
    name:   str
    wall_s: float
    cpu_s:  float


def time_lines(log: Path) -> dict[str, Step]:
    """Steps timed by /usr/bin/time in a log; a garbled or repeated time: line fails."""
    if not log.is_file():
        raise ReportError(f"{log} not found")
    steps = {}
    for line in log.read_text(errors="replace").splitlines():
        if not line.startswith("time:"):
            continue
        match = _TIME_LINE.match(line.strip())
        if not match:
            raise ReportError(f"{log}: garbled time line {line.strip()!r}")
        name = " ".join(word for word in match.group(1, 2) if word)
        if name in steps:
            raise ReportError(f"{log}: step {name} is timed twice")
        steps[name] = Step(name, float(match.group(3)), float(match.group(4)) + float(match.group(5)))
    return steps


def timed_steps(log: Path) -> dict[str, Step]:
    """Steps of a timed CI log, which must time the whole run and each of its steps."""
    steps = time_lines(log)
    for wanted in ("ci", "pytest", "ci-sample", "signoff", "ci-paths", "committed-paths"):
        if wanted not in steps:
            raise ReportError(f"{log}: no time line for step {wanted}")
    return steps


_RUN_LINE = re.compile(r"^run: ([0-9a-f]{7,40}) on (\d+) cores at (\S+): (.+)$")
BUILD_STAGES = ("sweep", "holdout", "ci-sweep", "make")


@dataclass(frozen=True)
class TimedBuild:
    commit: str
    cores:  int
    date:   str
    label:  str
    stages: dict[str, Step]


def timed_build(log: Path) -> TimedBuild:
    """One run: its run: line and the stages of BUILD_STAGES it timed.

    A stage timed in parts, as 'sweep sky130A' and 'sweep ihp-sg13g2' one
    after the other, is their sum. Other timed steps are read and not used.
    """
    steps = time_lines(log)
    runs = [_RUN_LINE.match(line.strip()) for line in log.read_text(errors="replace").splitlines()
            if line.startswith("run:")]
    if len(runs) != 1 or runs[0] is None:
        raise ReportError(f"{log}: wants one line 'run: COMMIT on N cores at DATE: WHAT', found {len(runs)}")
    if int(runs[0].group(2)) < 1:
        raise ReportError(f"{log}: a run on no cores")
    stages = {}
    for stage_name in BUILD_STAGES:
        parts = [step for name, step in steps.items() if name.split()[0] == stage_name]
        if parts:
            stages[stage_name] = Step(stage_name, sum(step.wall_s for step in parts), sum(step.cpu_s for step in parts))
    if "sweep" not in stages:
        raise ReportError(f"{log}: no sweep stage timed")
    return TimedBuild(runs[0].group(1), int(runs[0].group(2)), runs[0].group(3), runs[0].group(4), stages)


def busy_pct(step: Step, cores: int) -> float:
    """CPU time over the wall time of every core the run had."""
    if step.wall_s <= 0:
        raise ReportError(f"step {step.name} took no wall time")
    return 100 * step.cpu_s / (step.wall_s * cores)


def builds_section(logs: list[Path]) -> list[str]:
    lines = ["## 7. Cores shared among the kits", "",
             "Each run below started from a clean clone and an empty build folder, pinned by taskset to the",
             "cores given, and timed its stages with /usr/bin/time. The full builds ran make with an empty",
             "HOME. The sweep stage runs the grid rounds and sweep sessions of both kits, holdout the",
             "held-out sessions of both, ci-sweep the CI sample's sweeps inside make, and make the whole",
             "build. The busy share is the CPU time over the wall time of all the run's cores. Other runs",
             "shared the machine on the cores left over, and the CPU time of the same sessions moves with",
             "that load, so the busy share compares runs more steadily than the wall time alone.", "",
             "| Run | What ran | Commit | Date | Cores | Log |",
             "|----:|----------|--------|------|------:|-----|"]
    builds = [timed_build(log) for log in logs]
    for number, (log, build) in enumerate(zip(logs, builds), 1):
        lines.append(f"| {number} | {build.label} | {build.commit} | {build.date} | {build.cores} | {log.name} |")
    lines += ["", "The stages each run timed are below.", "",
              "| Run | Stage | Wall (min) | CPU (min) | Busy (%) |",
              "|----:|-------|-----------:|----------:|---------:|"]
    for number, build in enumerate(builds, 1):
        for step in build.stages.values():
            lines.append(f"| {number} | {step.name} | {step.wall_s / 60:.1f} | {step.cpu_s / 60:.1f} | "
                         f"{busy_pct(step, build.cores):.0f} |")
    return lines + [""]


def signoff_agreement(report: Path, every_corner: bool = False) -> dict:
    """Library against signoff's own ngspice at grid points, of tt_fresh or of every corner."""
    if not report.is_file():
        raise ReportError(f"{report} not found; run signoff first")
    data = json.loads(report.read_text())
    arcs = data.get("checks", {}).get("arcs")
    if not arcs:
        raise ReportError(f"{report} has no arcs check")
    errors, left_out = [], 0
    for item in arcs.get("items", []):
        name = str(item.get("name", ""))
        parts = name.split("/")
        if len(parts) < 3 or parts[2] not in ("delay", "slew") or "/between" in name or "/bend" in name:
            continue
        if not every_corner and parts[1] != "tt_fresh":
            continue
        # signoff simulates these at another load than the tables (signoff/pending)
        if str(item.get("pending", "")).startswith("tool:"):
            left_out += 1
            continue
        table, states = item.get("table_ps"), item.get("ngspice_ps")
        if not isinstance(table, (int, float)) or not isinstance(states, list) or not states \
                or not all(isinstance(value, (int, float)) for value in states):
            raise ReportError(f"{report}: item {name} gives no table or ngspice value")
        # a written table holds the largest value over its side states
        largest = max(states)
        errors.append((abs(table - largest) / max(abs(largest), 1e-3), abs(table - largest), name))
    if not errors:
        raise ReportError(f"{report} has no arcs items at tt_fresh grid points")
    medians = {name: figure for name, figure in data.get("figures", {}).items() if name.startswith("kit_median_error")}
    return {"medians": medians, "count": len(errors), "left_out": left_out,
            "median_pct": 100 * statistics.median(error for error, _, _ in errors),
            "worst_pct": 100 * max(errors)[0], "worst_ps": max(error for _, error, _ in errors),
            "worst_item": max(errors)[2]}


def arc_states(build: Path, kit: str) -> dict[str, int]:
    """Side-state arcs of every swept cell, from build/KIT/sweep.json."""
    path = build / kit / "sweep.json"
    if not path.is_file():
        raise ReportError(f"{path} not found")
    cells = json.loads(path.read_text())["cells"]
    return {cell: sum(len(arc["states"]) for group in record["groups"] for arc in group["arcs"])
            for cell, record in cells.items()}


def candidate_rows(folder: Path, kits: list[str]) -> list[str]:
    """One table row per kit of a candidate build: options, cost, signoff agreement."""
    rows = []
    for kit in kits:
        sweep = folder / kit / "sweep.json"
        if not sweep.is_file():
            raise ReportError(f"{sweep} not found")
        options = json.loads(sweep.read_text()).get("options")
        if not options:
            raise ReportError(f"{sweep} does not record its options")
        swept = [row for row in session_rows(folder, kit) if stage(row["deck"]) == "sweep"]
        cost = 1000 * sum(row["cpu_s"] for row in swept) / sum(row["transients"] for row in swept)
        reports = sorted(folder.glob(f"signoff-*{'sky130' if kit == 'sky130A' else 'sg13g2'}*.json"))
        if not reports:
            raise ReportError(f"no signoff report for {kit} in {folder}")
        for report in reports:
            agreement = signoff_agreement(report, every_corner=True)
            rows.append(f"| `{options}` | {kit} | {cost:.0f} | {agreement['count']} | {agreement['median_pct']:.2f} | "
                        f"{agreement['worst_pct']:.2f} | {agreement['worst_ps']:.2f} |")
    return rows


# ----------------------------------------------------------------------
# CI budget of the locked sample
# ----------------------------------------------------------------------

# dfrbp_1 measures Q and Q_N in one transient, one arc-state for CLK and
# one for RESET_B.
FLOP                = "sg13g2_dfrbp_1"
FLOP_ARC_STATES     = 2
CONSTRAINT_POINTS   = 108    # setup, hold, recovery, removal and pulse width points of dfrbp_1
CONSTRAINT_TABLES   = 9
PROBES_COLD         = 13     # a search from a cold 2.5 ns bracket
PROBES_WARM         = 9      # a bisection from a warm bracket, the most seen
PROBES_INTERPOLATED = 4      # a search on the push-out curve from a neighbouring value


@dataclass(frozen=True)
class Levers:
    """How the work not built yet is done in CI."""
    cold_per_table:   bool = False                # a cold search once a table, not once a point
    warm_probes:      int  = PROBES_WARM          # probes of a search that is not cold
    probe_edges:      int  = 2                    # clock edges a constraint probe simulates
    flop_shifts:      int  = CI_SHIFTS            # shifts of dfrbp_1's sweep and searches
    sweep_shifts:     int  = CI_SHIFTS            # shifts of every other cell's sweep


def added(*changes: dict) -> list[Levers]:
    """Each lever with every lever before it."""
    found, settings = [], {}
    for change in changes:
        settings.update(change)
        found.append(Levers(**settings))
    return found


LEVERS = tuple(zip(
    ("warm starts across points", "interpolated searches", "one-edge probes", "dfrbp_1 shift list",
     "CI shift list"),
    ("each constraint search starts from the previous point's value, so a table has one cold search",
     f"a search interpolates on the push-out curve, {PROBES_INTERPOLATED} probes in place of {PROBES_WARM}",
     "a constraint probe simulates one clock edge, half the measured two-edge transient",
     "dfrbp_1's CI sweep and searches at 0, 100 and 200 mV",
     "every CI sweep at 0, 100 and 200 mV, lib/ci built the same way"),
    added({"cold_per_table": True}, {"warm_probes": PROBES_INTERPOLATED}, {"probe_edges": 1},
          {"flop_shifts": 3}, {"sweep_shifts": 3}),
))

# build order step that builds each lever
LEVER_STEPS = {
    "warm starts across points": "with dfrbp_1's constraints in step 8",
    "interpolated searches":     "with dfrbp_1's constraints in step 8",
    "one-edge probes":           "with dfrbp_1's constraints in step 8",
    "dfrbp_1 shift list":        "with dfrbp_1 in step 7",
    "CI shift list":             "before dfrbp_1 joins CI in step 7",
}


def flop_transient_s(cost: dict) -> float:
    """Mean of the flip-flop's corner medians, standing for a transient of its grid."""
    corners = (cost.get("flop") or {}).get("corners")
    if not corners:
        raise ReportError(f"{cost.get('kit', 'the kit')}: cost.json has no flip-flop corners")
    return statistics.mean(corner["transient_median_s"] for corner in corners)


def flop_grid_points(cost: dict) -> tuple[int, int]:
    """Grid points of every checked round and of the final grid, after the measured first-round splits.

    The grid is taken to settle after the rows and columns that the first
    round asked for.
    """
    grid = cost.get("flop_grid")
    if not grid:
        raise ReportError(f"{cost.get('kit', 'the kit')}: cost.json has no flip-flop grid probe")
    rows = grid["kit_index_1"] + grid["split_index_1"]
    columns = grid["kit_index_2"] + grid["split_index_2"]
    return (2 * rows - 1) * (2 * columns - 1), rows * columns


def budget_rows(ci_sessions: dict[str, list[dict]], costs: dict[str, dict],
                steps: dict[str, Step], signoff_cells: dict[str, int], faults_s: float,
                levers: Levers = Levers()) -> list[tuple[str, float, str]]:
    """(item, CPU minutes, basis) of the whole locked CI sample on 2 cores."""
    rows = []

    # signoff CPU a cell of each configuration, the planted faults apart
    per_cell = {}
    for config, cells in signoff_cells.items():
        step = steps.get(f"signoff {config}")
        if step is None:
            raise ReportError(f"no time line for signoff {config}")
        per_cell[config] = (step.cpu_s - (faults_s if config == "sky130_hd_ci" else 0.0)) / cells

    # built cells, measured, their sweep scaled to the shift list
    holdout, held_measured = 0.0, 0.0
    scale = levers.sweep_shifts / CI_SHIFTS
    for kit, rows_of_kit in ci_sessions.items():
        for cell in sorted({row["cell"] for row in rows_of_kit}):
            own = [row for row in rows_of_kit if row["cell"] == cell and stage(row["deck"]) != "holdout"]
            cpu = sum(row["cpu_s"] * (scale if stage(row["deck"]) == "sweep" else 1.0) for row in own)
            count = sum(row["transients"] for row in own)
            rows.append((cell, cpu / 60, f"measured, {count} transients" if scale == 1.0
                         else f"measured, sweep scaled to {levers.sweep_shifts} shifts"))
            held_measured += sum(row["cpu_s"] for row in rows_of_kit
                                 if row["cell"] == cell and stage(row["deck"]) == "holdout")
    holdout += held_measured

    # dfrbp_1 delay arcs, on the grid its probe measured
    cost = costs["ihp-sg13g2"]
    transient = flop_transient_s(cost)
    checked, final = flop_grid_points(cost)
    transients = FLOP_ARC_STATES * (2 * checked + final * levers.flop_shifts)
    rows.append((FLOP, transients * transient / 60,
                 f"estimate, {transients} transients at {transient * 1000:.0f} ms, {FLOP_ARC_STATES} arc-states, "
                 f"{checked} grid points at 2 shifts and {final} at {levers.flop_shifts}"))
    holdout += FLOP_ARC_STATES * HOLDOUT_SHIFTS * (final + HOLDOUT_EXTRA) * transient

    # dfrbp_1 constraint searches
    searches = CONSTRAINT_POINTS * levers.flop_shifts
    cold = CONSTRAINT_TABLES if levers.cold_per_table else CONSTRAINT_POINTS
    probes = cold * PROBES_COLD + (searches - cold) * levers.warm_probes
    probe = transient * levers.probe_edges / 2
    rows.append((f"{FLOP} constraints", probes * probe / 60,
                 f"estimate, {probes} probes at {probe * 1000:.0f} ms, {levers.probe_edges} clock edges each, "
                 f"{cold} cold searches of {PROBES_COLD} probes and {searches - cold} of {levers.warm_probes}"))

    # holdout, signoff, faults and tests
    rows.append(("holdout", holdout / 60, f"measured for the built cells ({held_measured / 60:.1f} min), estimate "
                                          f"for the rest, {HOLDOUT_SHIFTS} shifts on every grid point and "
                                          f"{HOLDOUT_EXTRA} more points an arc-state"))
    locked = {"sky130_hd_aged": 5, "sky130_hd_ci": 3, "sg13g2_aged": 3, "sg13g2_ci": 2}
    signoff = sum(per_cell[config] * locked[config] for config in locked)
    rows.append(("signoff", signoff / 60, "estimate, measured CPU a cell of each configuration times its locked cells"))
    rows.append(("planted faults", faults_s / 60,
                 "measured, wall time of signoff's faults check, whose builds run one job, taken as CPU"))
    rows.append(("timed paths", (steps["ci-paths"].cpu_s + steps["committed-paths"].cpu_s) / 60,
                 "measured, the CI sample's libraries as write would make them and the committed libraries; "
                 "the check of the sample's written libraries reads the same runs from the cache"))
    rows.append(("pytest", steps["pytest"].cpu_s / 60, "measured"))
    return rows


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def run_section() -> list[str]:
    version = ngspice_version().splitlines()
    return [
        "## 1. Run",
        "",
        "The figures below come from one run of each command named beside them on this machine.",
        "",
        "| Item            | Value |",
        "|-----------------|-------|",
        f"| date            | {datetime.now(timezone.utc).strftime('%Y-%m-%d %H:%M UTC')} |",
        f"| written at      | commit {commit()} |",
        f"| ngspice         | {version[1].strip('* ').strip() if len(version) > 1 else version[0].strip()} |",
        f"| cores           | {os.cpu_count()} ({platform.machine()}) |",
        f"| options         | `{OPTIONS}` |",
        "",
    ]


def cost_section(costs: dict[str, dict]) -> list[str]:
    lines = [
        "## 2. Session size",
        "",
        "Each kit's decks hold at most a fixed count of transients, set in its kit file so that loading",
        "the models takes at most 5% of a session's CPU time. The model load is the CPU time of a deck",
        "with the models, netlist and fixture and no transient, taken as the median of its runs. The",
        "transient cost is that of a deck over the kit grid of the cell's first arc group, less the load.",
        "Both come from `make cost` (`cinder-shift cost`).",
        "",
        "| Kit | Cell | Model load (s) | Load runs (s) | Transient (ms) | Fewest at 5% | Session size | Load share (%) |",
        "|-----|------|---------------:|---------------|---------------:|-------------:|-------------:|---------------:|",
    ]
    for kit, cost in costs.items():
        runs = ", ".join(f"{value:.2f}" for value in cost["load_s"])
        lines.append(f"| {kit} | {cost['cell']} | {cost['load_median_s']:.2f} | {runs} | {1000 * cost['transient_s']:.1f} | "
                     f"{cost['rule_transients']} | {cost['session_transients']} | {cost['load_share_pct']:.2f} |")

    lines += ["", "The ratio run takes a sample of transients from one session of the kit's size, with a fixed",
              "seed, and runs each alone in its own ngspice process, as one process a transient would. The",
              "ceiling is the model load plus one transient over one transient, from the figures above. A",
              "ratio can pass it by the run-to-run spread of the model load that the load runs show.", "",
              "| Kit | Cell | Lone transients | CPU a lone process (s) | Session transients | CPU a transient in the session (ms) | Ratio | Ceiling |",
              "|-----|------|----------------:|-----------------------:|-------------------:|------------------------------------:|------:|--------:|"]
    for kit, cost in costs.items():
        ratio = cost.get("ratio")
        if not ratio:
            raise ReportError(f"{kit}: cost.json has no ratio run")
        ceiling = (cost["load_median_s"] + cost["transient_s"]) / cost["transient_s"]
        lines.append(f"| {kit} | {cost['cell']} | {ratio['sample']} | {ratio['lone_mean_s']:.2f} | "
                     f"{ratio['session_transients']} | {1000 * ratio['in_session_s']:.1f} | {ratio['ratio']:.1f} | "
                     f"{ceiling:.0f} |")

    lines += ["", "The same cost deck was run with klu and with ngspice's default sparse solver. The difference",
              "is the largest over every delay and slew it printed.", "",
              "| Kit | Cell | Transients | klu CPU (s) | Sparse CPU (s) | Largest difference (%) |",
              "|-----|------|-----------:|------------:|---------------:|-----------------------:|"]
    for kit, cost in costs.items():
        solvers = cost["solvers"]
        lines.append(f"| {kit} | {cost['cell']} | {solvers['transients']} | {solvers['klu_cpu_s']:.2f} | "
                     f"{solvers['sparse_cpu_s']:.2f} | {solvers['largest_difference_pct']:.4f} |")

    flops = [(kit, cost["flop"]) for kit, cost in costs.items() if cost.get("flop")]
    if flops:
        lines += ["", "The flip-flop transient carries two rising clock edges, at the kit's smallest and largest",
                  "clock slew and at the smallest and largest load of its clock to Q table, in a window that",
                  "holds both whole ramps and the settling of Q. The mean of the four corners stands for a",
                  "transient of the grid in section 6.", "",
                  "| Kit | Cell | Slew (ps) | Load (fF) | Window (ns) | CPU a transient, runs (s) | Median (s) |",
                  "|-----|------|----------:|----------:|------------:|---------------------------|-----------:|"]
        for kit, flop in flops:
            for corner in flop["corners"]:
                runs = ", ".join(f"{value:.2f}" for value in corner["transient_s"])
                lines.append(f"| {kit} | {flop['cell']} | {corner['slew_ps']:g} | {corner['load_ff']:g} | "
                             f"{corner['window_ns']:.2f} | {runs} | {corner['transient_median_s']:.2f} |")

    grids = [(kit, cost["flop"]["cell"], cost["flop_grid"]) for kit, cost in costs.items() if cost.get("flop_grid")]
    if grids:
        lines += ["", "The flip-flop's first grid round was simulated too: clock edge transients at every point,",
                  "edge midpoint and centre of the kit's clock to Q grid, at 0 and 200 mV, judged as grid.py",
                  "judges a round. The splits are the rows and columns that round would add.", "",
                  "| Kit | Cell | Kit grid | Points | Transients | CPU (min) | Rows added | Columns added | "
                  "Worst over half the bound | At |",
                  "|-----|------|----------|-------:|-----------:|----------:|-----------:|--------------:|"
                  "--------------------------:|----|"]
        for kit, cell, grid in grids:
            lines.append(f"| {kit} | {cell} | {grid['kit_index_1']} by {grid['kit_index_2']} | {grid['points']} | "
                         f"{grid['transients']} | {grid['cpu_s'] / 60:.1f} | {grid['split_index_1']} | "
                         f"{grid['split_index_2']} | {grid['worst_over_half_bound']:.2f} | {grid['at']} |")
    return lines + [""]


def sessions_section(build: Path, kits: list[str]) -> list[str]:
    lines = [
        "## 4. Sessions of the full build",
        "",
        "Each stage of each cell is split into ngspice sessions of one thread. The table sums them.",
        "Core-minutes are the sessions' own CPU time, and the wall time is that of the longest session.",
        "Peak memory is the ru_maxrss that wait4 gives for a session's process. Linux counts it from the",
        "Python process that started the session, so it is never below that process's size, which holds",
        "both kits' records when one process sweeps both.",
        "",
        "| Kit | Cell | Stage | Sessions | Transients | Core-minutes | Longest session (s) | Peak memory (MB) | ms a transient |",
        "|-----|------|-------|---------:|-----------:|-------------:|--------------------:|-----------------:|---------------:|",
    ]
    per_deck = []
    for kit in kits:
        groups = defaultdict(list)
        for row in session_rows(build, kit):
            groups[(row["cell"], stage(row["deck"]))].append(row)
            per_deck.append((kit, row))
        for (cell, name), rows in sorted(groups.items()):
            transients = sum(row["transients"] for row in rows)
            cpu = sum(row["cpu_s"] for row in rows)
            lines.append(f"| {kit} | {cell} | {name} | {len(rows)} | {transients} | {cpu / 60:.1f} | "
                         f"{max(row['wall_s'] for row in rows):.0f} | {max(row['peak_mb'] for row in rows):.0f} | "
                         f"{1000 * cpu / transients:.0f} |")
    lines += ["", "The sessions one by one are listed below.", "",
              "| Kit | Cell | Deck | Transients | Core-minutes | Wall (s) | Peak memory (MB) |",
              "|-----|------|------|-----------:|-------------:|---------:|-----------------:|"]
    for kit, row in per_deck:
        lines.append(f"| {kit} | {row['cell']} | {row['deck']} | {row['transients']} | {row['cpu_s'] / 60:.2f} | "
                     f"{row['wall_s']:.0f} | {row['peak_mb']:.0f} |")
    return lines + [""]


def options_section(reports: list[Path], candidates: list[Path], kits: list[str]) -> list[str]:
    lines = ["## 5. Numerical options", "",
             "The options above hold for every deck, chosen by the options comparison report. Each signoff",
             "run below re-simulates grid points with its own options, so the difference at tt_fresh, where",
             "the written table is the swept value itself, measures the project's options against signoff's",
             "re-simulation. Items that stand on signoff/pending as 'tool:' rows are left out and counted,",
             "because signoff simulates them at another load than the tables (ebufn_2's Z groups).", "",
             "| Configuration | Grid points | Left out | Median difference (%) | Worst (%) | Worst (ps) | Worst item |",
             "|---------------|------------:|---------:|----------------------:|----------:|-----------:|------------|"]
    for report in reports:
        agreement = signoff_agreement(report)
        lines.append(f"| {report.parent.name} | {agreement['count']} | {agreement['left_out']} | "
                     f"{agreement['median_pct']:.2f} | {agreement['worst_pct']:.2f} | {agreement['worst_ps']:.2f} | "
                     f"{agreement['worst_item']} |")
    if candidates:
        lines += ["", "The candidates below were swept in full, written and judged by signoff's arcs check at every",
                  "corner. Their grid-point items compare the library, swept value or fit, with signoff's own",
                  "ngspice run. The cost is CPU time a transient in the sweep stage.", "",
                  "| Options | Kit | ms a transient | Grid points | Median difference (%) | Worst (%) | Worst (ps) |",
                  "|---------|-----|---------------:|------------:|----------------------:|----------:|-----------:|"]
        for folder in candidates:
            lines += candidate_rows(folder, kits)
    lines += ["", "signoff's reference check compares the fresh tables with the kit's own at tt_fresh.", "",
              "| Configuration | Figure | Median error (%) |", "|---------------|--------|-----------------:|"]
    for report in reports:
        for name, value in signoff_agreement(report)["medians"].items():
            lines.append(f"| {report.parent.name} | {name} | {value:.2f} |")
    return lines + [""]


def lever_totals(budget_inputs: tuple) -> list[tuple[str, str, float]]:
    """(lever, what it does, total CPU minutes) with each lever added to those before it."""
    return [(name, text, sum(minutes for _, minutes, _ in budget_rows(*budget_inputs, levers=levers)))
            for name, text, levers in LEVERS]


def chosen_estimate(baseline: float, totals: list[tuple[str, str, float]]) -> tuple[float, list[str]]:
    """The estimate with the fewest levers that bring it under CI's CPU limit, and those levers."""
    if baseline <= CI_CPU_LIMIT_MIN:
        return baseline, []
    for count, (_, _, total) in enumerate(totals, 1):
        if total <= CI_CPU_LIMIT_MIN:
            return total, [name for name, _, _ in totals[:count]]
    return totals[-1][2], [name for name, _, _ in totals]


def ci_section(steps: dict[str, Step], ci_build: Path, budget: list[tuple[str, float, str]],
               totals: list[tuple[str, str, float]]) -> list[str]:
    lines = ["## 6. CI on 2 cores", "",
             f"`taskset -c 0,1 bash .ci/run` ran on a clean clone at commit {commit(ci_build.parent.parent)}, "
             "pinned to two cores, with an empty HOME.",
             "make test timed each of its steps with /usr/bin/time, and the whole run was timed the same way.", "",
             "| Step | Wall (min) | CPU (min) |", "|------|-----------:|----------:|"]
    for step in steps.values():
        lines.append(f"| {step.name} | {step.wall_s / 60:.1f} | {step.cpu_s / 60:.1f} |")

    lines += ["", "The CI sample's sessions in that run are summed below by cell and stage.", "",
              "| Kit | Cell | Stage | Sessions | Transients | Core-minutes |",
              "|-----|------|-------|---------:|-----------:|-------------:|"]
    for kit in ("sky130A", "ihp-sg13g2"):
        groups = defaultdict(list)
        for row in session_rows(ci_build, kit):
            groups[(row["cell"], stage(row["deck"]))].append(row)
        for (cell, name), rows in sorted(groups.items()):
            lines.append(f"| {kit} | {cell} | {name} | {len(rows)} | {sum(row['transients'] for row in rows)} | "
                         f"{sum(row['cpu_s'] for row in rows) / 60:.1f} |")

    baseline = sum(minutes for _, minutes, _ in budget)
    lines += ["", "The whole locked CI sample (inv_8, a21oi_1 and ebufn_2 on sky130, nand3_1 and dfrbp_1 on",
              "sg13g2) is costed below on 2 cores, as the work is planned today. Built cells are measured in",
              "the run above. dfrbp_1 is estimated from the mean of its four measured",
              "clock edge transients on the grid that its probe asked for (both in section 2). A cold",
              "constraint search takes 13 probes and a warm one 9, the most that the architecture, section 9,",
              "records for dfrbp_1.", "",
              "| Item | CPU (min) | Basis |", "|------|----------:|-------|"]
    for item, minutes, basis in budget:
        lines.append(f"| {item} | {minutes:.1f} | {basis} |")
    lines.append(f"| total | {baseline:.1f} | against {CI_CPU_LIMIT_MIN} CPU-minutes, {CI_LIMIT_MIN} minutes "
                 f"on 2 cores |")

    estimate, chosen = chosen_estimate(baseline, totals)
    if baseline > CI_CPU_LIMIT_MIN:
        lines += ["", "The total is over the limit, so the levers below are costed, each added to those above it.",
                  "None of them drops a cell, a grid point or a held-out point.", "",
                  "| Lever | What it does | Total with it (CPU min) |", "|-------|--------------|------------------------:|"]
        lines += [f"| {name} | {text} | {total:.1f} |" for name, text, total in totals]
        if estimate <= CI_CPU_LIMIT_MIN:
            named = chosen[0] if len(chosen) == 1 else f"{', '.join(chosen[:-1])} and {chosen[-1]}"
            steps = list(dict.fromkeys(LEVER_STEPS[name] for name in chosen))
            when = steps[0] if len(steps) == 1 else f"{', '.join(steps[:-1])} and {steps[-1]}"
            lines += ["", f"With {named}, the estimate is {estimate:.1f} CPU-minutes, under the limit. None of "
                          f"these levers is built yet. They are to be built {when}, and the budget is measured "
                          "again on 2 cores there."]
        else:
            lines += ["", f"Even with every lever above the estimate is {estimate:.1f} CPU-minutes, over the "
                          "limit, so CI on 2 cores does not fit the whole locked sample yet."]
    return lines + [""]


def summary_section(costs: dict[str, dict], steps: dict[str, Step], estimate: float) -> list[str]:
    values = (
        f"{costs['sky130A']['ratio']['ratio']:.1f}",
        f"{costs['sky130A']['load_share_pct']:.2f}",
        f"{costs['ihp-sg13g2']['load_share_pct']:.2f}",
        f"{steps['ci'].wall_s / 60:.1f}",
        f"{steps['ci'].cpu_s / 60:.1f}",
        f"{estimate:.1f}",
    )
    lines = ["## 3. Summary", "",
             "The figures that step 2 of the build order asks for are gathered below from sections 2 and 6.", "",
             "| Figure | Value |", "|--------|------:|"]
    lines += [f"| {label} | {value} |" for label, value in zip(SUMMARY_LABELS, values)]
    return lines + [""]


SIGNOFF_BUILDS = {"sky130_hd_aged": ("full", "sky130A"), "sky130_hd_ci": ("ci", "sky130A"),
                  "sg13g2_aged": ("full", "ihp-sg13g2"), "sg13g2_ci": ("ci", "ihp-sg13g2")}


def faults_seconds(ci_build: Path) -> float:
    """Wall time of signoff's faults check in the CI run of ci_build."""
    path = ci_build.parent / "signoff" / "sky130_hd_ci" / "report.json"
    try:
        return float(json.loads(path.read_text())["checks"]["faults"]["seconds"])
    except (OSError, KeyError, TypeError, ValueError, json.JSONDecodeError):
        raise ReportError(f"{path} gives no time of the faults check") from None


def write_report(build: Path, kits: list[str], reports: list[Path], ci_log: Path, ci_build: Path, out: Path,
                 candidates: list[Path] = (), build_logs: list[Path] = ()) -> None:
    costs = {kit: cost_record(build, kit) for kit in kits}
    steps = timed_steps(ci_log)
    ci_sessions = {kit: session_rows(ci_build, kit) for kit in kits}
    signoff_cells = {config: len(arc_states(build if which == "full" else ci_build, kit))
                     for config, (which, kit) in SIGNOFF_BUILDS.items()}
    budget_inputs = (ci_sessions, costs, steps, signoff_cells, faults_seconds(ci_build))
    budget = budget_rows(*budget_inputs)
    totals = lever_totals(budget_inputs)
    estimate, _ = chosen_estimate(sum(minutes for _, minutes, _ in budget), totals)
    lines = ["# cinder-shift performance", "",
             "<!-- Generated by `cinder-shift performance`; do not edit. -->", ""]
    lines += run_section()
    lines += cost_section(costs)
    lines += summary_section(costs, steps, estimate)
    lines += sessions_section(build, kits)
    lines += options_section(reports, list(candidates), kits)
    lines += ci_section(steps, ci_build, budget, totals)
    if build_logs:
        lines += builds_section(list(build_logs))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
