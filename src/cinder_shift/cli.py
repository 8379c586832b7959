# ----------------------------------------------------------------------
# cli.py  the cinder-shift command
# ----------------------------------------------------------------------

from __future__ import annotations

import argparse
import json
import math
import shlex
import sys
from pathlib import Path

from . import fit, read_json
from .deck import OPTIONS
from .holdout import HoldoutError, cells_left_out, file_hash, load_holdout
from .kit import KitError, load_kit
from .liberty import LibertyError, anchor_differences, write_library
from .performance import ReportError

MAX_DVTH_V   = 0.200        # largest shift of the first release
MAX_SHIFTS   = 201          # 1 mV steps at the most
KIT_WORDS    = {"sky130A": "sky130", "ihp-sg13g2": "sg13g2"}


class UsageError(Exception):
    pass


# ----------------------------------------------------------------------
# Shifts
# ----------------------------------------------------------------------

def parse_shift(text: str) -> float:
    """One shift in volts; refused when negative, garbled or past the release range."""
    try:
        value = float(text)
    except ValueError:
        raise UsageError(f"shift {text!r} is not a number of volts") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise UsageError(f"shift {text!r} is not a finite number of volts")
    if value < 0:
        raise UsageError(f"shift {text} V is negative; NBTI raises the PMOS threshold magnitude")
    if value > MAX_DVTH_V + 1e-12:
        raise UsageError(f"shift {text} V lies past {MAX_DVTH_V:.3f} V, the largest shift of this release")
    return round(value, 6)


def parse_range(text: str) -> list[float]:
    """START:STOP:STEP in volts, both ends included."""
    parts = text.split(":")
    if len(parts) != 3:
        raise UsageError(f"shift range {text!r} is not START:STOP:STEP in volts")
    start, stop = parse_shift(parts[0]), parse_shift(parts[1])
    try:
        step = float(parts[2])
    except ValueError:
        raise UsageError(f"shift range {text!r}: step {parts[2]!r} is not a number") from None
    if not (step > 0 and math.isfinite(step)):
        raise UsageError(f"shift range {text!r}: step must be a finite number above zero")
    if stop < start:
        raise UsageError(f"shift range {text!r}: stop lies below start")
    count = round((stop - start) / step)
    if count + 1 > MAX_SHIFTS:
        raise UsageError(f"shift range {text!r} gives {count + 1} shifts, more than {MAX_SHIFTS}")
    if abs(start + count * step - stop) > 1e-9:
        raise UsageError(f"shift range {text!r}: the step does not divide the range")
    return [round(start + k * step, 6) for k in range(count + 1)]


def read_cells(path: Path) -> list[str]:
    return list(read_cell_shifts(path))


def read_cell_shifts(path: Path) -> dict[str, list[float] | None]:
    """Cells of a list, each with its own shift range where the line gives one after the name."""
    if not path.is_file():
        raise UsageError(f"cell list {path} not found")
    cells: dict[str, list[float] | None] = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if len(words) > 2:
            raise UsageError(f"cell list {path}: {line.strip()!r} is not a cell name and at most one shift range")
        if words[0] in cells:
            raise UsageError(f"cell list {path}: {words[0]} is listed twice")
        cells[words[0]] = parse_range(words[1]) if len(words) == 2 else None
    if not cells:
        raise UsageError(f"cell list {path} names no cell")
    return cells


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def command_sweep(arguments) -> None:
    from .sessions import CorePool, default_jobs, run_together
    from .sweep import run_sweep

    if len(arguments.kit) != len(arguments.cells):
        raise UsageError(f"{len(arguments.kit)} kits and {len(arguments.cells)} cell lists; give one --cells a --kit")
    if len(set(arguments.kit)) != len(arguments.kit):
        raise UsageError("a kit is named twice")
    shifts = parse_range(arguments.dvth)
    kits = [load_kit(name) for name in arguments.kit]
    cells = [read_cell_shifts(Path(path)) for path in arguments.cells]
    builds = [Path(arguments.build) / kit.name for kit in kits]
    pool = CorePool(arguments.jobs or default_jobs(*builds))

    def flow(kit, kit_cells, build):
        own = {cell: values for cell, values in kit_cells.items() if values is not None}
        return lambda pool: run_sweep(kit, list(kit_cells), shifts, build, pool, arguments.options, own)

    paths = run_together([(f"sweep {kit.name}", flow(kit, kit_cells, build))
                          for kit, kit_cells, build in zip(kits, cells, builds)], pool)
    for path in paths:
        print(f"sweep: {path}")


def command_netlist(arguments) -> None:
    from .netlist import build_netlist

    kit = load_kit(arguments.kit)
    build = Path(arguments.build) / kit.name
    if bool(arguments.cells) == bool(arguments.cell):
        raise UsageError("give either --cells or --cell")
    for cell in arguments.cell or read_cells(Path(arguments.cells)):
        name = kit.cell_name(cell)
        path = build_netlist(kit, name, build / "netlists" / f"{name}.sp", build / "extract" / name)
        print(f"netlist: {path}")


def command_driver_waveform(arguments) -> None:
    from .driver import rebuild

    kit = load_kit(arguments.kit)
    for line in rebuild(kit, Path(arguments.build) / kit.name, arguments.update):
        print(line)


def fitted_kits(build: Path) -> list[Path]:
    return sorted(path.parent for path in build.glob("*/sweep.json"))


def command_fit(arguments) -> None:
    if arguments.method == "linear" and not arguments.anchored:
        raise UsageError("the linear method is anchored only; add --anchored")
    method = f"{arguments.method}_{'anchored' if arguments.anchored else 'free'}"
    folders = [Path(arguments.build) / arguments.kit] if arguments.kit else fitted_kits(Path(arguments.build))
    if not folders:
        raise UsageError(f"no sweep.json under {arguments.build}/; run cinder-shift sweep first")
    for folder in folders:
        sweep_path = folder / "sweep.json"
        if not sweep_path.is_file():
            raise UsageError(f"{sweep_path} not found; run cinder-shift sweep first")
        database = fit.fit_database(json.loads(sweep_path.read_text()), method)
        (folder / "fit.json").write_text(json.dumps(database) + "\n")
        print(f"fit: {folder / 'fit.json'} ({method})")
        for cell, miss in fit.misses(database):
            print(f"fit: miss: {cell} {miss}")


def kit_folders(arguments) -> list[Path]:
    folders = [Path(arguments.build) / arguments.kit] if arguments.kit else fitted_kits(Path(arguments.build))
    if not folders:
        raise UsageError(f"no sweep.json under {arguments.build}/; run cinder-shift sweep first")
    return folders


def command_holdout(arguments) -> None:
    from .holdout import check_library, run_holdout
    from .holdout_report import write_report

    # library check only
    if arguments.check:
        problems = [problem for path in arguments.check for problem in check_library(Path(path), Path(arguments.build))]
        for problem in problems:
            print(f"holdout: miss: {problem}")
        if problems:
            raise HoldoutError(f"{len(problems)} problems in {len(arguments.check)} libraries")
        print(f"holdout: {len(arguments.check)} libraries hold only arcs within the held-out bound")
        return

    # runs on one pool, then the report
    from .sessions import CorePool, default_jobs, run_together
    folders = kit_folders(arguments)
    pool = CorePool(arguments.jobs or default_jobs(*folders))

    def flow(folder):
        return lambda pool: run_holdout(load_kit(folder.name), folder, pool)

    paths = run_together([(f"holdout {folder.name}", flow(folder)) for folder in folders], pool)
    for path in paths:
        record = json.loads(path.read_text())
        print(f"holdout: {path}: {len(record['arcs'])} arcs, gated {record['method']}")
        for cell, worst in record["worst"].items():
            print(f"holdout: {cell}: worst {worst['share']:.2f} x the arc bound")
        for cell, reason in record["missed"].items():
            print(f"holdout: miss: {cell} {reason}")
    if arguments.report:
        write_report(Path(arguments.build), [folder.name for folder in folders], Path(arguments.report))
        print(f"holdout: {arguments.report}")


def command_anchor_check(arguments) -> None:
    problems = []
    for folder in kit_folders(arguments):
        kit = load_kit(folder.name)
        for name in ("sweep.json", "fit.json"):
            if not (folder / name).is_file():
                raise UsageError(f"{folder / name} not found; run cinder-shift sweep and fit first")
        found = anchor_differences(kit, json.loads((folder / "fit.json").read_text()),
                                   json.loads((folder / "sweep.json").read_text()), file_hash(folder / "fit.json"))
        for problem in found:
            print(f"anchor-check: {kit.name}: differs: {problem}")
        print(f"anchor-check: {kit.name}: " + ("every written fresh value equals the sweep" if not found
                                                else f"{len(found)} tables differ from the sweep at zero shift"))
        problems += found
    if problems:
        raise fit.FitError(f"the library written at zero shift differs from the swept fresh values in "
                           f"{len(problems)} tables")


def command_vth_check(arguments) -> None:
    from .vth_check import VthCheckError, run_vth_check

    kit = load_kit(arguments.kit)
    folder = Path(arguments.build) / kit.name
    netlist = folder / "netlists" / f"{kit.cell_name(arguments.cell)}.sp"
    if not netlist.is_file():
        raise UsageError(f"{netlist} not found; run cinder-shift sweep or netlist first")
    try:
        check = run_vth_check(kit, netlist, folder)
    except VthCheckError as error:
        raise UsageError(f"vth-check could not run: {error}") from None
    record = {"netlist": str(netlist), "netlist_hash": file_hash(netlist), "check": check.as_dict()}
    (folder / "vth_check.json").write_text(json.dumps(record, indent=1) + "\n")
    rise = {name: (getattr(check, name).rise_s - check.fresh.rise_s) * 1e12 for name in ("gate", "model")}
    fall = {name: (getattr(check, name).fall_s - check.fresh.fall_s) * 1e12 for name in ("gate", "model")}
    print(f"vth-check: {check.cell} at slew {check.slew_s * 1e12:.4g} ps, load {check.load_f * 1e15:.4g} fF, "
          f"{check.dvth_v * 1000:g} mV; {check.parameter} = {check.sw_vth0:.5g} moves the threshold by "
          f"{check.threshold_shift_v * 1000:.2f} mV")
    print(f"vth-check: rise delay +{rise['gate']:.3f} ps by the gate source, +{rise['model']:.3f} ps by the model; "
          f"fall delay {fall['gate']:+.3f} ps and {fall['model']:+.3f} ps")
    if not check.passed:
        raise fit.FitError("vth-check failed: " + "; ".join(check.reasons))
    print("vth-check: passed")


def command_compare_signoff(arguments) -> None:
    from .holdout import AGREEMENT_SHARE, signoff_agreement

    kit = load_kit(arguments.kit)
    report = read_json(Path(arguments.report), UsageError, "run signoff first")
    found = signoff_agreement(load_holdout(Path(arguments.build) / kit.name), report, arguments.corner)
    rows = [row for row in found if "skipped" not in row]
    for row in found:
        if "skipped" in row:
            print(f"compare-signoff: {row['item']}: not compared, {row['skipped']} (signoff/pending, tool: row)")
            continue
        print(f"compare-signoff: {row['item']}: holdout {row['held_ps']:.4f} ps, signoff {row['signoff_ps']:.4f} ps, "
              f"{100 * row['share']:.3f}%")
    if not rows:
        raise HoldoutError("no signoff value could be compared")
    misses = [row for row in rows if row["share"] > AGREEMENT_SHARE]
    if misses:
        raise HoldoutError(f"{len(misses)} of {len(rows)} values differ from signoff's re-simulation by more "
                           f"than {AGREEMENT_SHARE:.0%}")
    print(f"compare-signoff: {len(rows)} values within {AGREEMENT_SHARE:.0%} of signoff's re-simulation")


def kit_for_output(arguments) -> str:
    if arguments.kit:
        return arguments.kit
    build = Path(arguments.build)
    named = [kit for kit, word in KIT_WORDS.items()
             if word in Path(arguments.out).name and (build / kit / "fit.json").is_file()]
    if len(named) != 1:
        raise UsageError(f"cannot tell the kit from {Path(arguments.out).name}: "
                         f"it names {len(named)} fitted kits; give --kit")
    return named[0]


def command_write(arguments) -> None:
    dvth = parse_shift(arguments.dvth)
    kit = load_kit(kit_for_output(arguments))
    folder = Path(arguments.build) / kit.name
    fit_path = folder / "fit.json"
    if not fit_path.is_file():
        raise UsageError(f"{fit_path} not found; run cinder-shift fit first")
    database = json.loads(fit_path.read_text())

    # cells left out by the fit, held-out and timed-path gates
    held_out = (folder / "holdout.json").is_file()
    if held_out:
        from .paths import path_left_out
        left_out = cells_left_out(folder, database)
        missed, warning = path_left_out(folder, dvth)
        if warning:
            print(f"write: warning: {warning}; no cell is left out for a timed path", file=sys.stderr)
        for cell, reason in missed.items():
            left_out.setdefault(cell, reason)
    else:
        left_out = {cell: f"its fit misses the arc bound ({miss})" for cell, miss in fit.misses(database)}
        print(f"write: warning: no held-out check has been run for {kit.name}; every arc is written", file=sys.stderr)

    command = "cinder-shift " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    text, cells = write_library(kit, database, dvth, command, held_out, left_out, fit_hash=file_hash(fit_path))
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"write: {out}: {len(cells)} cells" + (f", left out {', '.join(left_out)}" if left_out else ""))


def command_paths(arguments) -> None:
    import glob

    from .paths import (PathError, absent_note, check_libraries, gate_problems, load_record, record_paths,
                        session_counts, write_report)
    from .sessions import default_jobs

    build = Path(arguments.build)
    kits = {name: load_kit(name) for name in KIT_WORDS}

    # gate on written libraries
    if arguments.check:
        libraries = []
        for pattern in arguments.check:
            found = sorted(glob.glob(pattern)) if any(mark in pattern for mark in "*?[") else [pattern]
            if not found:
                raise UsageError(f"no library matches {pattern}")
            libraries += [Path(path) for path in found]
        jobs = arguments.jobs or default_jobs(*(build / name for name in kits))
        checked = check_libraries(kits, libraries, build, jobs, arguments.runs_from)
        print(f"paths: {session_counts(checked.timings)}")
        rows = [timing.row() for timing in checked.timings]
        for row in rows:
            print(f"paths: {row['label']}: OpenSTA {row['sta_ps']:.3f} ps, ngspice {row['ngspice_ps']:.3f} ps "
                  f"({row['error_pct']:+.2f}%), table sum {row['table_ps']:.3f} ps")
        for note in checked.left_out:
            print(f"paths: {note}")
        for entry in checked.no_ci_sample:
            print(f"paths: {absent_note(entry)}")
        problems = gate_problems(rows)
        for problem in problems:
            print(f"paths: miss: {problem}")
        if problems:
            raise PathError(f"{len(problems)} problems in {len(libraries)} libraries")
        print(f"paths: {len(rows)} timed paths within the timed-path gate from {len(libraries) - len(checked.left_out)} "
              f"libraries; {len(checked.left_out)} more not timed, their cells left out after a recorded miss")
        return

    # candidates before write, recorded
    folders = kit_folders(arguments)
    jobs = arguments.jobs or default_jobs(*folders)
    records = record_paths([kits[folder.name] for folder in folders], build, jobs, arguments.runs_from)
    rows = [row for record in records for row in record["rows"]]
    absent = [entry for record in records for entry in record["no_ci_sample"]]
    for entry in absent:
        print(f"paths: {absent_note(entry)}")
    for row in rows:
        verdict = "within the gate" if row["passed"] else "miss, its path's cells are left out of write"
        print(f"paths: {row['label']}: OpenSTA {row['sta_ps']:.3f} ps, ngspice {row['ngspice_ps']:.3f} ps "
              f"({row['error_pct']:+.2f}%), {verdict}")
    if arguments.report:
        report_rows, report_absent = list(rows), list(absent)
        for other in arguments.also:
            found = sorted(Path(other).glob("*/paths.json"))
            if not found:
                raise UsageError(f"{other} holds no KIT/paths.json; run cinder-shift --build {other} paths first")
            others = [load_record(path.parent) for path in found]
            report_rows += [row for record in others for row in record["rows"]]
            report_absent += [entry for record in others for entry in record["no_ci_sample"]]
        write_report(report_rows, Path(arguments.report), jobs, report_absent)
        print(f"paths: {arguments.report}")

    # the second computation never stands aside
    sums = [problem for problem in gate_problems(rows) if "table sum" in problem]
    if sums:
        raise PathError("; ".join(sums))


def command_cost(arguments) -> None:
    from .cost import measure

    kit = load_kit(arguments.kit)
    path = measure(kit, arguments.cell, Path(arguments.build) / kit.name, arguments.transients,
                   arguments.repeats, arguments.sample, arguments.jobs)
    print(f"cost: {path}")


def command_constraint_cost(arguments) -> None:
    from .constraint import measure_cost

    kit = load_kit(arguments.kit)
    record = measure_cost(kit, arguments.cell, Path(arguments.build) / kit.name)
    print(f"constraint-cost: {record['cell']}, model load {record['load_median_s']:.3f} s CPU "
          f"(median of {len(record['load_s'])} empty decks)")
    print(f"constraint-cost: {'point':<28} {'window ns':>9} {'probe s':>8} {'with load s':>11}")
    for row in record["probe"]:
        print(f"constraint-cost: {row['point']:<28} {row['window_ns']:>9.3f} {row['analysis_s']:>8.3f} "
              f"{row['probe_with_load_s']:>11.3f}")
    print(f"constraint-cost: setup searches at {record['search_point']}, one ngspice process a probe")
    print(f"constraint-cost: {'dVth mV':>7} {'start':<5} {'probes':>6} {'CPU s':>7} {'analysis s':>10} "
          f"{'setup ps':>10}")
    for row in record["searches"]:
        print(f"constraint-cost: {row['dvth_mv']:>7g} {row['start']:<5} {row['probes']:>6} {row['cpu_s']:>7.2f} "
              f"{row['analysis_s']:>10.2f} {row['setup_ps']:>10.3f}")
    print(f"constraint-cost: {record['path']}")


def command_performance(arguments) -> None:
    from .performance import write_report

    write_report(Path(arguments.build), arguments.kit, [Path(path) for path in arguments.signoff],
                 Path(arguments.ci_log), Path(arguments.ci_build), Path(arguments.out),
                 [Path(path) for path in arguments.candidate], [Path(path) for path in arguments.build_log])
    print(f"performance: {arguments.out}")


# ----------------------------------------------------------------------
# Pin capacitance study and reference report
# ----------------------------------------------------------------------

def command_capacitance_study(arguments) -> None:
    from .capacitance import run_study
    from .sessions import default_jobs

    kit = load_kit(arguments.kit)
    build = Path(arguments.build) / kit.name
    runs = Path(arguments.runs) if arguments.runs else build / "runs" / "capacitance_study"
    path = run_study(kit, arguments.cell, build, runs, arguments.jobs or default_jobs(build), arguments.options)
    for window, row in json.loads(path.read_text())["comparison"].items():
        print(f"capacitance-study: {window}: mean ratio to the kit {row['mean_ratio']:.3f}, worst "
              f"{row['worst_ratio']:.3f} ({row['worst_place']}), rise above fall on {row['rise_above_fall']} "
              f"of {row['pins']} pins")
    print(f"capacitance-study: {path}")


def command_reference(arguments) -> None:
    from .capacitance import CHOSEN_WINDOW
    from .reference import write_report

    defaults = [(load_kit(kit), cell, Path(library)) for kit, cell, library in arguments.default_group]
    write_report([Path(path) for path in arguments.signoff], [Path(path) for path in arguments.capacitance],
                 arguments.window or CHOSEN_WINDOW, Path(arguments.report), defaults,
                 tuple(arguments.earlier) if arguments.earlier else None,
                 Path(arguments.disable) if arguments.disable else None)
    print(f"reference: {arguments.report}")


def command_disable_study(arguments) -> None:
    from .disable import TABLE_TEXT, TABLES, load_study, run_study

    kit = load_kit(arguments.kit)
    path = run_study(kit, Path(arguments.build) / kit.name, arguments.cell, arguments.options)
    record = load_study(path)
    for name, rows in record["comparison"].items():
        for table in TABLES:
            row = rows[table]
            print(f"disable-study: {name} {table} ({TABLE_TEXT[table]}): median {row['median_ps']:.1f} ps "
                  f"({row['median_pct']:.1f}%), worst {row['worst_ps']:.1f} ps ({row['worst_pct']:.1f}%) at slew "
                  f"{row['worst_slew_s'] * 1e12:.4g} ps")
    print(f"disable-study: chosen {record['chosen']}")
    print(f"disable-study: {path}")


def command_three_state_check(arguments) -> None:
    from .disable import AGREEMENT_FLOOR_S, AGREEMENT_SHARE, DisableError, run_check

    kit = load_kit(arguments.kit)
    try:
        check = run_check(kit, Path(arguments.build) / kit.name, Path(arguments.library), arguments.cell)
    except DisableError as error:
        print(f"three-state-check: FAIL, {error}")
        raise
    print(f"three-state-check: {check.cell} in {check.library} at dVth {check.dvth_v * 1000:g} mV")
    for comparison in check.comparisons:
        print(f"three-state-check: {comparison.line()}")
    limit = f"{AGREEMENT_SHARE:.0%} or {AGREEMENT_FLOOR_S * 1e12:g} ps for delays, {AGREEMENT_SHARE:.0%} for capacitance"
    if check.failed:
        names = ", ".join(comparison.point.name for comparison in check.failed)
        print(f"three-state-check: FAIL, {len(check.failed)} of {len(check.comparisons)} values outside {limit}: "
              f"{names}")
        raise DisableError(f"{names} outside {limit} of {check.library}")
    print(f"three-state-check: PASS, {len(check.comparisons)} values within {limit}")


def command_waveform_study(arguments) -> None:
    from .waveform_study import STUDY_FILE, run_study, write_report

    build = Path(arguments.build)
    study = build / STUDY_FILE
    if not arguments.report_only:
        study = run_study([load_kit(name) for name in arguments.kit or ("ihp-sg13g2", "sky130A")], build,
                          arguments.jobs)
        print(f"waveform-study: {study}")
    edge_kit = load_kit("ihp-sg13g2")
    report = write_report(study, build / edge_kit.name / "driver_waveform.json", edge_kit.waveform_path,
                          Path(arguments.report))
    print(f"waveform-study: {report}")


def command_clock_edge_study(arguments) -> None:
    from .clock_edge import STUDY_FILE, clock_edge_section, load_study, run_study

    kit = load_kit(arguments.kit)
    build = Path(arguments.build) / kit.name
    path = build / STUDY_FILE
    if not arguments.report_only:
        path = run_study(kit, arguments.cell, build, arguments.jobs, Path(arguments.fixture) if arguments.fixture else None)
    for line in clock_edge_section(load_study(path)):
        print(line)
    print(f"clock-edge-study: {path}")


def add_study_commands(commands) -> None:
    study = commands.add_parser("capacitance-study", help="input charge windows against the kit's pin capacitances")
    study.add_argument("--kit", required=True)
    study.add_argument("--cell", action="append", required=True, help="a swept cell; repeat for more")
    study.add_argument("--runs", help="folder for the ngspice runs (default BUILD/KIT/runs/capacitance_study)")
    study.add_argument("--jobs", type=int, default=0, help="parallel runs (default: cores, capped by memory)")
    study.add_argument("--options", default=OPTIONS, help="ngspice options (default: the project's)")
    study.set_defaults(run=command_capacitance_study)

    reference = commands.add_parser("reference", help="error against the kits' tables and the capacitance windows")
    reference.add_argument("--report", default="reports/reference.md")
    reference.add_argument("--signoff", action="append", required=True, help="a signoff output folder")
    reference.add_argument("--capacitance", action="append", default=[], help="a capacitance_study.json")
    reference.add_argument("--window", help="the chosen capacitance window (default: capacitance.CHOSEN_WINDOW)")
    reference.add_argument("--default-group", nargs=3, action="append", default=[], metavar=("KIT", "CELL", "LIB"),
                           help="a cell whose default timing groups are set beside the kit's, in a written library")
    reference.add_argument("--earlier", nargs=2, metavar=("REVISION", "REASON"),
                           help="set the medians beside those of the report committed at a git revision")
    reference.add_argument("--disable", metavar="PATH", help="a disable_study.json, whose section joins the report")
    reference.set_defaults(run=command_reference)

    waveform = commands.add_parser("waveform-study", help="ramp, real driver and shaped input edges compared")
    waveform.add_argument("--kit", action="append", help="a kit; repeat for more (default: ihp-sg13g2 and sky130A)")
    waveform.add_argument("--jobs", type=int, default=1, help="parallel ngspice runs (default 1)")
    waveform.add_argument("--report", default="reports/waveform.md")
    waveform.add_argument("--report-only", action="store_true", help="the report from the last study's record")
    waveform.set_defaults(run=command_waveform_study)

    disable = commands.add_parser("disable-study", help="three-state disable definitions against the kit's tables")
    disable.add_argument("--kit", default="sky130A")
    disable.add_argument("--cell", default="ebufn_2", help="three-state cell whose netlist is in the build folder")
    disable.add_argument("--options", default=OPTIONS, help="ngspice options (default: the project's)")
    disable.set_defaults(run=command_disable_study)

    clock = commands.add_parser("clock-edge-study", help="a flip-flop's one-edge deck against D moving, two "
                                "edges and looser trtol")
    clock.add_argument("--kit", required=True)
    clock.add_argument("--cell", required=True, help="flip-flop whose kit file names its latch nodes")
    clock.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, 1 or 2 (default 2)")
    clock.add_argument("--fixture", help="also write the one-edge against two-edge lines here")
    clock.add_argument("--report-only", action="store_true", help="the tables from the last study's record")
    clock.set_defaults(run=command_clock_edge_study)

    check = commands.add_parser("three-state-check", help="a written library's three-state values against "
                                "an own deck")
    check.add_argument("--kit", required=True)
    check.add_argument("--cell", default="ebufn_2", help="three-state cell whose netlist is in the build folder")
    check.add_argument("library", metavar="LIB", help="a library written by cinder-shift write")
    check.set_defaults(run=command_three_state_check)


# ----------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="cinder-shift", description="NBTI-aged NLDM Liberty from ngspice")
    top.add_argument("--build", default="build", help="build folder (default build)")
    commands = top.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="netlists, grid and every ngspice session of one or more kits")
    sweep.add_argument("--kit", action="append", required=True, help="a kit; repeat, each with its --cells, "
                       "to sweep several kits on one pool of cores")
    sweep.add_argument("--cells", action="append", required=True, help="file with one cell name a line")
    sweep.add_argument("--dvth", required=True, help="START:STOP:STEP in volts, e.g. 0:0.200:0.010")
    sweep.add_argument("--jobs", type=int, default=0, help="parallel sessions (default: cores, capped by memory)")
    sweep.add_argument("--options", default=OPTIONS, help="ngspice options, to compare settings (default: the project's)")
    sweep.set_defaults(run=command_sweep)

    netlist = commands.add_parser("netlist", help="aged netlists only")
    netlist.add_argument("--kit", required=True)
    netlist.add_argument("--cells", help="file with one cell name a line")
    netlist.add_argument("--cell", action="append", help="one cell, instead of a list")
    netlist.set_defaults(run=command_netlist)

    fitting = commands.add_parser("fit", help="fit every series by every method")
    fitting.add_argument("--method", choices=("linear", "quadratic"), default="quadratic")
    fitting.add_argument("--anchored", action="store_true", help="keep the fresh value at zero shift")
    fitting.add_argument("--kit", help="one kit (default: every swept kit)")
    fitting.set_defaults(run=command_fit)

    write = commands.add_parser("write", help="write one aged library")
    write.add_argument("--dvth", required=True, help="shift in volts, e.g. 0.050")
    write.add_argument("--out", required=True)
    write.add_argument("--kit", help="kit (default: the one the file name names)")
    write.set_defaults(run=command_write)

    holdout = commands.add_parser("holdout", help="held-out ngspice runs, the arc gate and the report")
    holdout.add_argument("--kit", help="one kit (default: every fitted kit)")
    holdout.add_argument("--jobs", type=int, default=0, help="parallel sessions (default: cores, capped by memory)")
    holdout.add_argument("--report", help="Markdown report; its histograms are written beside it")
    holdout.add_argument("--check", nargs="+", metavar="LIB", help="fail when a written library holds an arc "
                         "over the held-out bound, or its holdout.json is missing or stale")
    holdout.set_defaults(run=command_holdout)

    anchor = commands.add_parser("anchor-check", help="the library written at zero shift against the swept fresh values")
    anchor.add_argument("--kit", help="one kit (default: every fitted kit)")
    anchor.set_defaults(run=command_anchor_check)

    vth = commands.add_parser("vth-check", help="gate-source ageing against the model's own threshold parameter")
    vth.add_argument("--kit", default="sky130A")
    vth.add_argument("--cell", default="inv_8", help="cell whose swept netlist is checked")
    vth.set_defaults(run=command_vth_check)

    compare = commands.add_parser("compare-signoff", help="holdout's ngspice against signoff's re-simulation")
    compare.add_argument("--kit", required=True)
    compare.add_argument("--report", required=True, help="signoff's report.json of that kit's configuration")
    compare.add_argument("--corner", default="tt_aged_155mV", help="a corner at a held-out shift")
    compare.set_defaults(run=command_compare_signoff)

    paths = commands.add_parser("paths", help="the adder mapped and timed by OpenSTA against ngspice")
    paths.add_argument("--kit", help="one kit (default: every fitted kit)")
    paths.add_argument("--jobs", type=int, default=0, help="parallel ngspice runs (default: cores, capped by memory)")
    paths.add_argument("--report", help="Markdown report of the candidate libraries")
    paths.add_argument("--also", action="append", default=[], metavar="BUILD",
                       help="another build folder whose recorded paths join the report")
    paths.add_argument("--runs-from", action="append", default=[], metavar="BUILD", type=Path,
                       help="another build folder whose path runs are read where a deck and its netlist are the same")
    paths.add_argument("--check", nargs="+", metavar="LIB", help="fail when a written library's timed path "
                       "misses the gate; each kit needs libraries at 0, 50 and 155 mV")
    paths.set_defaults(run=command_paths)

    cost = commands.add_parser("cost", help="model load, transient cost and the ratio to one process a transient")
    cost.add_argument("--kit", required=True)
    cost.add_argument("--cell", required=True, help="cell whose kit grid is simulated")
    cost.add_argument("--transients", type=int, default=196, help="transients of the cost deck")
    cost.add_argument("--repeats", type=int, default=3, help="runs of the empty deck")
    cost.add_argument("--sample", type=int, default=16, help="lone transients of the ratio run, 0 for none")
    cost.add_argument("--jobs", type=int, default=2, help="parallel sessions of the ratio run")
    cost.set_defaults(run=command_cost)

    constraint = commands.add_parser("constraint-cost", help="constraint probe and setup search CPU of a flip-flop")
    constraint.add_argument("--kit", required=True)
    constraint.add_argument("--cell", required=True, help="flip-flop whose kit file names its latch nodes")
    constraint.set_defaults(run=command_constraint_cost)

    performance = commands.add_parser("performance", help="session costs, CI budget and agreement with signoff")
    performance.add_argument("--kit", action="append", required=True)
    performance.add_argument("--signoff", action="append", default=[], help="a signoff report.json")
    performance.add_argument("--ci-log", required=True, help="output of a timed bash .ci/run on 2 cores")
    performance.add_argument("--ci-build", required=True, help="build/ci folder of that run")
    performance.add_argument("--candidate", action="append", default=[],
                             help="a build folder swept with other options, holding signoff-CONFIG.json reports")
    performance.add_argument("--build-log", action="append", default=[],
                             help="a timed full build: its run: line and time: lines")
    performance.add_argument("--out", default="reports/performance.md")
    performance.set_defaults(run=command_performance)

    waveform = commands.add_parser("driver-waveform", help="the measured input edge of a kit that declares none")
    waveform.add_argument("--kit", required=True)
    waveform.add_argument("--update", action="store_true", help="replace the committed waveform file")
    waveform.set_defaults(run=command_driver_waveform)

    add_study_commands(commands)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (UsageError, KitError, LibertyError, ReportError, HoldoutError, fit.FitError, ValueError) as error:
        print(f"cinder-shift {arguments.command}: error: {error}", file=sys.stderr)
        return 2
    except Exception as error:  # every stage error names its deck or file
        name = type(error).__name__
        if name.endswith("Error") and type(error).__module__.startswith("cinder_shift"):
            print(f"cinder-shift {arguments.command}: error: {error}", file=sys.stderr)
            return 1
        raise
    return 0


if __name__ == "__main__":
    sys.exit(main())
