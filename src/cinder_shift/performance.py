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
    "CI with step 8 on 2 cores, one ngspice run a search, estimate (min)",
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
# CI budget of step 8
# ----------------------------------------------------------------------

FLOP               = "sg13g2_dfrbp_1"
CI_GOAL_MIN        = 50        # the plan's wall time on 2 cores
FLOP_CI_SHIFTS     = 3         # dfrbp_1's CI shifts, 0, 100 and 200 mV
CONSTRAINT_POINTS  = 108       # setup, hold, recovery, removal and pulse width points of dfrbp_1
CONSTRAINT_TABLES  = 9
OFF_GRID_POINTS    = 16        # held-out off-grid points a table


@dataclass(frozen=True)
class Searches:
    """Constraint searches of step 8 in CI, and the measured probes behind them."""
    cold:          int
    warm:          int
    cold_probes:   float
    warm_probes:   float
    analysis_s:    float
    load_s:        float

    @property
    def probes(self) -> float:
        return self.cold * self.cold_probes + self.warm * self.warm_probes

    def cpu_s(self, load_a_search: bool = False) -> float:
        """CPU of every probe, with a model load a probe or, with one ngspice run a search, a search."""
        loads = self.cold + self.warm if load_a_search else self.probes
        return self.probes * self.analysis_s + loads * self.load_s


def constraint_record(build: Path, kit: str) -> dict:
    path = build / kit / "constraint_cost.json"
    if not path.is_file():
        raise ReportError(f"{path} not found; run make cost first")
    record = json.loads(path.read_text())
    probes, searches = record.get("probe"), record.get("searches")
    if not isinstance(record.get("load_median_s"), (int, float)) or not probes or not searches:
        raise ReportError(f"{path} lacks the model load, the probes or the searches")
    for entry in probes:
        if not isinstance(entry.get("analysis_s"), (int, float)) or entry["analysis_s"] <= 0:
            raise ReportError(f"{path}: probe {entry.get('point')} has no analysis time")
    starts = {entry.get("start") for entry in searches}
    if not {"cold", "warm"} <= starts:
        raise ReportError(f"{path} holds no {'warm' if 'cold' in starts else 'cold'} search")
    return record


def step8_searches(record: dict) -> Searches:
    """Searches of dfrbp_1's constraints in CI, from the measured probes and searches.

    Each point's first search at its first shift starts cold, every later
    one warm from the previous shift's value, and a held-out search warm
    from the fitted value, as the measured searches did.
    """
    swept = CONSTRAINT_POINTS * FLOP_CI_SHIFTS
    held = HOLDOUT_SHIFTS * (CONSTRAINT_POINTS + CONSTRAINT_TABLES * OFF_GRID_POINTS)
    cold = [entry["probes"] for entry in record["searches"] if entry["start"] == "cold"]
    warm = [entry["probes"] for entry in record["searches"] if entry["start"] == "warm"]
    return Searches(CONSTRAINT_POINTS, swept + held - CONSTRAINT_POINTS, statistics.mean(cold),
                    statistics.mean(warm), statistics.mean(entry["analysis_s"] for entry in record["probe"]),
                    float(record["load_median_s"]))


def step8_rows(searches: Searches, steps: dict[str, Step], option_scale: float | None = None
               ) -> list[tuple[str, float, float]]:
    """(setting, CPU minutes, CI wall minutes on 2 cores) of step 8 at CI's measured cores busy.

    option_scale is the clock edge deck's CPU a tran at its chosen options
    over that at the probe deck's, which the probes would take too.
    """
    ci = steps["ci"]
    busy = ci.cpu_s / ci.wall_s
    settings = [("as measured, one ngspice run a probe", searches.cpu_s()),
                ("one ngspice run a search", searches.cpu_s(load_a_search=True))]
    if option_scale is not None:
        scaled = Searches(searches.cold, searches.warm, searches.cold_probes, searches.warm_probes,
                          searches.analysis_s * option_scale, searches.load_s)
        settings.append(("one ngspice run a search, at the clock edge deck's options", scaled.cpu_s(True)))
    return [(name, cpu / 60, (ci.wall_s + cpu / busy) / 60) for name, cpu in settings]


def option_scale(study: dict) -> float:
    """Median CPU a tran at the chosen setting of each option over that at its reference, multiplied."""
    scale = 1.0
    for option, found in study["settings"].items():
        if found["chosen"] == found["reference"]:
            continue
        pairs = defaultdict(dict)
        for row in found["rows"]:
            pairs[(row["group"], row["i"], row["j"])][row["setting"]] = row["tran_cpu_s"]
        ratios = [cpu[found["chosen"]] / cpu[found["reference"]] for cpu in pairs.values()]
        if not ratios:
            raise ReportError(f"the clock edge study has no CPU of {option}")
        scale *= statistics.median(ratios)
    return scale


def probe_budget_ms(searches: Searches, steps: dict[str, Step]) -> float:
    """Analysis a probe may take for CI with step 8 to meet the plan, with a model load a search."""
    ci = steps["ci"]
    room_s = (CI_GOAL_MIN * 60 - ci.wall_s) * ci.cpu_s / ci.wall_s
    return 1000 * (room_s - (searches.cold + searches.warm) * searches.load_s) / searches.probes


def flop_section(ci_build: Path, build: Path) -> list[str]:
    """dfrbp_1's grown grid and its measured one-edge transients, full build and CI."""
    lines = ["### 6.1 dfrbp_1", "",
             "dfrbp_1's grid rounds run before its sweep. The grids they ended with are listed below, with",
             "the largest midpoint error of each round as a share of half the arc bound.", "",
             "| Build | Group | Kit grid | Final grid | Rounds, worst over half the bound |",
             "|-------|-------|----------|------------|-----------------------------------|"]
    for label, folder in (("full", build), ("CI", ci_build)):
        path = folder / "ihp-sg13g2" / "grid.json"
        if not path.is_file():
            raise ReportError(f"{path} not found")
        groups = json.loads(path.read_text()).get(FLOP)
        if not groups:
            raise ReportError(f"{path} has no grid of {FLOP}")
        for name, grid in groups.items():
            if name == "decks":
                continue
            rounds = ", ".join(f"{entry['worst_over_half_bound']:.2f}" for entry in grid["rounds"])
            lines.append(f"| {label} | {name} | {len(grid['kit_index_1_s'])} by {len(grid['kit_index_2_f'])} | "
                         f"{len(grid['index_1_s'])} by {len(grid['index_2_f'])} | {rounds} |")
    lines += ["", "Its sessions in the CI run are summed below by stage. A clock run is two trans, one a Q",
              "edge, and a clear run one tran, each measuring Q and Q_N. The sweep takes the grid rounds'",
              "runs at 0 and 200 mV and runs 100 mV alone.", "",
              "| Stage | Sessions | Transients | Core-minutes | ms a transient |",
              "|-------|---------:|-----------:|-------------:|---------------:|"]
    groups = defaultdict(list)
    for row in session_rows(ci_build, "ihp-sg13g2"):
        if row["cell"] == FLOP:
            groups[stage(row["deck"])].append(row)
    if not groups:
        raise ReportError(f"{ci_build}: no session of {FLOP}")
    for name, rows in sorted(groups.items()):
        transients = sum(row["transients"] for row in rows)
        cpu = sum(row["cpu_s"] for row in rows)
        lines.append(f"| {name} | {len(rows)} | {transients} | {cpu / 60:.1f} | {1000 * cpu / transients:.0f} |")
    return lines + [""]


def step8_section(record: dict, steps: dict[str, Step], scale: float) -> list[str]:
    searches = step8_searches(record)
    rows = step8_rows(searches, steps, scale)
    lines = ["### 6.2 Step 8 in CI", "",
             f"The constraint probe deck of step 8 (`cinder-shift constraint-cost`, one clock edge a probe from",
             f"latches set by `.ic`, options `{record['options']}`, Q at {record['load_ff']:g} fF) was timed at the",
             "kit's smallest and largest slews, with the model load of an empty deck apart.", "",
             "| Point | Window (ns) | Probes | Analysis a probe (s) | With the model load (s) |",
             "|-------|------------:|-------:|---------------------:|------------------------:|"]
    for entry in record["probe"]:
        lines.append(f"| {entry['point']} | {entry['window_ns']:.2f} | {entry['probes']} | {entry['analysis_s']:.3f} | "
                     f"{entry['probe_with_load_s']:.3f} |")
    lines += ["", f"One setup search at {record['search_point']} ran at 0, 100 and 200 mV, cold and warm from the",
              "previous shift's value, each probe an ngspice run of its own.", "",
              "| Shift (mV) | Start | Probes | Cap | CPU (s) | Setup (ps) |",
              "|-----------:|-------|-------:|----:|--------:|-----------:|"]
    for entry in record["searches"]:
        lines.append(f"| {entry['dvth_mv']:g} | {entry['start']} | {entry['probes']} | {entry['cap']} | "
                     f"{entry['cpu_s']:.1f} | {entry['setup_ps']:.3f} |")
    measured = steps["ci"]
    lines += ["", f"Step 8 in CI searches {CONSTRAINT_POINTS} constraint points of {CONSTRAINT_TABLES} tables at "
              f"{FLOP_CI_SHIFTS} shifts, and holds out {HOLDOUT_SHIFTS} shifts on every point and {OFF_GRID_POINTS} "
              f"off-grid points a table, {searches.cold + searches.warm} searches. {searches.cold} start cold "
              f"({searches.cold_probes:.1f} probes, the mean of the cold searches above) and {searches.warm} warm "
              f"({searches.warm_probes:.1f}), {searches.probes:.0f} probes at {searches.analysis_s:.3f} s of "
              f"analysis and {searches.load_s:.3f} s of model load. The wall time adds that CPU to the CI run "
              f"above ({measured.wall_s / 60:.1f} min) at its measured {measured.cpu_s / measured.wall_s:.2f} cores "
              f"busy. The last row scales the probe's analysis by {scale:.2f}, the clock edge deck's CPU a tran at "
              f"its chosen options over that at the probe deck's (section 5.1).", "",
              "| Setting | Step 8 CPU (min) | CI wall on 2 cores (min) |",
              "|---------|-----------------:|-------------------------:|"]
    lines += [f"| {name} | {cpu:.1f} | {wall:.1f} |" for name, cpu, wall in rows]
    best_cpu, best = min(((cpu, wall) for _, cpu, wall in rows), key=lambda item: item[1])
    if best > CI_GOAL_MIN:
        ci = steps["ci"]
        over_cpu = (best - CI_GOAL_MIN) * ci.cpu_s / ci.wall_s
        budget = probe_budget_ms(searches, steps)
        if budget > 0:
            probe = (f"with one ngspice run a search, a probe's analysis would have to take at most {budget:.0f} ms "
                     f"against the measured {1000 * searches.analysis_s:.0f} ms.")
        elif ci.wall_s >= CI_GOAL_MIN * 60:
            probe = (f"but CI is over {CI_GOAL_MIN} minutes before step 8 is built, so no probe is short enough, "
                     f"and the rest of CI must first cost less.")
        else:
            probe = (f"but CI leaves {CI_GOAL_MIN - ci.wall_s / 60:.1f} of its {CI_GOAL_MIN} minutes before step 8 "
                     f"is built, less than the searches' model loads alone would take, so no probe is short enough, "
                     f"and the rest of CI must first cost less.")
        lines += ["", f"Every setting is over the plan's {CI_GOAL_MIN} minutes. With the last one, CI would need "
                      f"{over_cpu:.1f} CPU-minutes less to meet them, of the {best_cpu:.1f} that step 8 adds. No "
                      f"held-out point is dropped, so the saving has to come from the cost of a probe, {probe}"]
    return lines + [""]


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


def ci_section(steps: dict[str, Step], ci_build: Path, build: Path, record: dict, scale: float) -> list[str]:
    ci = steps["ci"]
    lines = ["## 6. CI on 2 cores", "",
             f"`taskset -c 0,1 bash .ci/run` ran on a clean clone at commit {commit(ci_build.parent.parent)}, "
             "pinned to two cores, with an empty HOME.",
             "make test timed each of its steps with /usr/bin/time, and the whole run was timed the same way.", "",
             "| Step | Wall (min) | CPU (min) |", "|------|-----------:|----------:|"]
    for step in steps.values():
        lines.append(f"| {step.name} | {step.wall_s / 60:.1f} | {step.cpu_s / 60:.1f} |")
    verdict = "within" if ci.wall_s <= CI_GOAL_MIN * 60 else "over"
    lines += ["", f"The run took {ci.wall_s / 60:.1f} minutes, {verdict} the plan's {CI_GOAL_MIN} minutes and "
                  f"{'within' if ci.wall_s <= CI_LIMIT_MIN * 60 else 'over'} the limit of {CI_LIMIT_MIN}."]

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
    lines.append("")
    lines += flop_section(ci_build, build)
    lines += step8_section(record, steps, scale)
    return lines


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


def clock_edge_record(build: Path) -> dict:
    """The clock edge deck study of the flip-flop."""
    from .clock_edge import STUDY_FILE

    path = build / "ihp-sg13g2" / STUDY_FILE
    if not path.is_file():
        raise ReportError(f"{path} not found; run make cost first")
    record = json.loads(path.read_text())
    if "settings" not in record:
        raise ReportError(f"{path} holds no settings study")
    return record



def write_report(build: Path, kits: list[str], reports: list[Path], ci_log: Path, ci_build: Path, out: Path,
                 candidates: list[Path] = (), build_logs: list[Path] = ()) -> None:
    from .clock_edge import clock_edge_section

    costs = {kit: cost_record(build, kit) for kit in kits}
    steps = timed_steps(ci_log)
    record = constraint_record(build, "ihp-sg13g2")
    scale = option_scale(clock_edge_record(build))
    estimate = min(wall for _, _, wall in step8_rows(step8_searches(record), steps, scale))
    lines = ["# cinder-shift performance", "",
             "<!-- Generated by `cinder-shift performance`; do not edit. -->", ""]
    lines += run_section()
    lines += cost_section(costs)
    lines += summary_section(costs, steps, estimate)
    lines += sessions_section(build, kits)
    lines += options_section(reports, list(candidates), kits)
    lines += clock_edge_section(clock_edge_record(build), "5.1") + [""]
    lines += ci_section(steps, ci_build, build, record, scale)
    if build_logs:
        lines += builds_section(list(build_logs))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
