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

from . import fit
from .deck import OPTIONS
from .kit import KitError, load_kit
from .liberty import LibertyError, write_library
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
    if not path.is_file():
        raise UsageError(f"cell list {path} not found")
    cells = [line.split("#")[0].strip() for line in path.read_text().splitlines()]
    cells = [cell for cell in cells if cell]
    if not cells:
        raise UsageError(f"cell list {path} names no cell")
    return cells


# ----------------------------------------------------------------------
# Commands
# ----------------------------------------------------------------------

def command_sweep(arguments) -> None:
    from .sessions import default_jobs
    from .sweep import run_sweep

    kit = load_kit(arguments.kit)
    shifts = parse_range(arguments.dvth)
    build = Path(arguments.build) / kit.name
    jobs = arguments.jobs or default_jobs(build)
    path = run_sweep(kit, read_cells(Path(arguments.cells)), shifts, build, jobs, arguments.options)
    print(f"sweep: {path}")


def command_netlist(arguments) -> None:
    from .netlist import build_netlist

    kit = load_kit(arguments.kit)
    build = Path(arguments.build) / kit.name
    for cell in read_cells(Path(arguments.cells)):
        name = kit.cell_name(cell)
        path = build_netlist(kit, name, build / "netlists" / f"{name}.sp", build / "extract" / name)
        print(f"netlist: {path}")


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

    held_out = False
    left_out = {}
    for cell, miss in fit.misses(database):
        left_out.setdefault(cell, f"its fit misses the arc bound ({miss})")
    holdout_path = folder / "holdout.json"
    if holdout_path.is_file():
        verdicts = json.loads(holdout_path.read_text())
        if verdicts.get("sweep_hash") != database["sweep_hash"]:
            raise UsageError(f"{holdout_path} belongs to another sweep; run cinder-shift holdout again")
        held_out = True
        for cell, reason in verdicts.get("missed", {}).items():
            left_out.setdefault(cell, reason)
    else:
        print(f"write: warning: no held-out check has been run for {kit.name}; every arc is written", file=sys.stderr)

    command = "cinder-shift " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    text, cells = write_library(kit, database, dvth, command, held_out, left_out)
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    print(f"write: {out}: {len(cells)} cells" + (f", left out {', '.join(left_out)}" if left_out else ""))


def command_cost(arguments) -> None:
    from .cost import measure

    kit = load_kit(arguments.kit)
    path = measure(kit, arguments.cell, Path(arguments.build) / kit.name, arguments.transients,
                   arguments.repeats, arguments.sample, arguments.jobs, arguments.flop)
    print(f"cost: {path}")


def command_performance(arguments) -> None:
    from .performance import write_report

    write_report(Path(arguments.build), arguments.kit, [Path(path) for path in arguments.signoff],
                 Path(arguments.ci_log), Path(arguments.ci_build), Path(arguments.out),
                 [Path(path) for path in arguments.candidate])
    print(f"performance: {arguments.out}")


# ----------------------------------------------------------------------
# Entry point
# ----------------------------------------------------------------------

def parser() -> argparse.ArgumentParser:
    top = argparse.ArgumentParser(prog="cinder-shift", description="NBTI-aged NLDM Liberty from ngspice")
    top.add_argument("--build", default="build", help="build folder (default build)")
    commands = top.add_subparsers(dest="command", required=True)

    sweep = commands.add_parser("sweep", help="netlists, grid and every ngspice session of a kit")
    sweep.add_argument("--kit", required=True)
    sweep.add_argument("--cells", required=True, help="file with one cell name a line")
    sweep.add_argument("--dvth", required=True, help="START:STOP:STEP in volts, e.g. 0:0.200:0.010")
    sweep.add_argument("--jobs", type=int, default=0, help="parallel sessions (default: cores, capped by memory)")
    sweep.add_argument("--options", default=OPTIONS, help="ngspice options, to compare settings (default: the project's)")
    sweep.set_defaults(run=command_sweep)

    netlist = commands.add_parser("netlist", help="aged netlists only")
    netlist.add_argument("--kit", required=True)
    netlist.add_argument("--cells", required=True, help="file with one cell name a line")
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

    cost = commands.add_parser("cost", help="model load, transient cost and the ratio to one process a transient")
    cost.add_argument("--kit", required=True)
    cost.add_argument("--cell", required=True, help="cell whose kit grid is simulated")
    cost.add_argument("--transients", type=int, default=196, help="transients of the cost deck")
    cost.add_argument("--repeats", type=int, default=3, help="runs of the empty deck")
    cost.add_argument("--sample", type=int, default=16, help="lone transients of the ratio run, 0 for none")
    cost.add_argument("--jobs", type=int, default=2, help="parallel sessions of the ratio run")
    cost.add_argument("--flop", help="flip-flop whose clock edge transient is measured too")
    cost.set_defaults(run=command_cost)

    performance = commands.add_parser("performance", help="session costs, CI budget and agreement with signoff")
    performance.add_argument("--kit", action="append", required=True)
    performance.add_argument("--signoff", action="append", default=[], help="a signoff report.json")
    performance.add_argument("--ci-log", required=True, help="output of a timed bash .ci/run on 2 cores")
    performance.add_argument("--ci-build", required=True, help="build/ci folder of that run")
    performance.add_argument("--candidate", action="append", default=[],
                             help="a build folder swept with other options, holding signoff-CONFIG.json reports")
    performance.add_argument("--out", default="reports/performance.md")
    performance.set_defaults(run=command_performance)
    return top


def main(argv: list[str] | None = None) -> int:
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except (UsageError, KitError, LibertyError, ReportError, fit.FitError, ValueError) as error:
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
