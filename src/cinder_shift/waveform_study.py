# ----------------------------------------------------------------------
# waveform_study.py  ramp, real and shaped input edges compared
# ----------------------------------------------------------------------

from __future__ import annotations

import datetime
import json
import math
import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from . import read_json
from .cells import subckt_ports, time_scale
from .deck import OPTIONS, Edge, Thresholds, delay_measure, edge_sum, node, pwl_text, render_template
from .driver import DriverError, read_trace
from .performance import commit
from .sessions import usable_cores
from .spice import kit_environment, ngspice_version, run_ngspice, spiceinit_text, trouble
from .waveform import EdgeShape, WaveformError, close_shape, normalise_edge, read_file, rebuild_differences

SHIFTS_V        = (0.0, 0.155)
LOADS           = 2              # pins of the same cell on the studied output
LOAD_TOLERANCE  = 0.005          # driver's lower-to-upper time against the target
LOAD_TRIES      = 12
FIRST_STEP_F    = 10e-15         # second load of a search that starts from none
OVERSHOOT       = 2.0
LEAD_S          = 50e-12
SETTLE_S        = 1.0e-9
TAIL_SPANS      = 5              # a real edge reaches 0.99 of its swing within 3.2 lower-to-upper times
SPAN_STEPS      = 50             # least steps in one lower-to-upper time
TRACE           = "trace.txt"
STUDY_FILE      = "waveform_study.json"
RUN_FOLDER      = "waveform_study"
GENERATOR       = "cinder-shift waveform-study"
STIMULI         = ("ramp", "driver", "shaped", "project")
DRIVER_LINES    = {("driver", "drive"), ("driver", "delay"), ("driver", "transition")}


class StudyError(Exception):
    pass


# ----------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Case:
    """One cell pin in one side state, loaded by pins of the same cell."""
    kit:    str
    cell:   str
    pin:    str
    sides:  tuple[tuple[str, int], ...]
    slews:  tuple[str, ...] = ("middle", "last but one")

    @property
    def side_text(self) -> str:
        return ", ".join(f"{pin} = {level}" for pin, level in self.sides)


# Slews by position in the pin's index_1: the second, near the timed
# paths' edges, the middle and the last but one. An a21oi_1 driver with no
# added load already gives 89.6 ps, slower than sky130's second slew
# (23.05 ps), so a21oi_1 is studied at the other two.
CASES = (
    Case("ihp-sg13g2", "nand3_1", "A",  (("B", 1), ("C", 1)), ("second", "middle", "last but one")),
    Case("sky130A",    "a21oi_1", "A1", (("A2", 1), ("B1", 0)), ("middle", "last but one")),
)


@dataclass(frozen=True)
class Point:
    case:        Case
    dvth_v:      float
    slew_index:  int
    slew_s:      float         # Liberty index_1 value in seconds
    rising:      bool          # the studied cell's input edge

    @property
    def edge(self) -> str:
        return "rise" if self.rising else "fall"

    @property
    def name(self) -> str:
        return (f"{self.case.cell}_{self.case.pin}_{round(self.dvth_v * 1000):03d}mV_"
                f"slew{self.slew_index}_{self.edge}")


def study_slews(kit, case: Case) -> list[tuple[int, float]]:
    """The case's slews of the pin's index_1, in seconds."""
    cell = kit.cell(case.cell)
    indices = {timing.tables[kind].index_1 for timing in cell.timings if timing.related_pin == case.pin
               for kind in ("cell_rise", "cell_fall") if kind in timing.tables}
    if len(indices) != 1:
        raise StudyError(f"{cell.name}: pin {case.pin} has {len(indices)} different index_1 axes, the study "
                         f"needs one")
    index = next(iter(indices))
    if len(index) < 4:
        raise StudyError(f"{cell.name}: index_1 of pin {case.pin} has {len(index)} points, too few for a "
                         f"middle and a slow slew")
    scale = time_scale(kit)
    positions = {"second": 1, "middle": len(index) // 2, "last but one": len(index) - 2}
    unknown = [name for name in case.slews if name not in positions]
    if unknown:
        raise StudyError(f"{cell.name}: study slew {unknown[0]!r} is not one of {', '.join(positions)}")
    return [(positions[name], index[positions[name]] * scale) for name in case.slews]


def is_inverting(kit, case: Case) -> bool:
    cell = kit.cell(case.cell)
    senses = {timing.timing_sense for timing in cell.timings if timing.related_pin == case.pin}
    if senses == {"negative_unate"}:
        return True
    if senses == {"positive_unate"}:
        return False
    raise StudyError(f"{cell.name}: pin {case.pin} is {', '.join(sorted(map(str, senses))) or 'untimed'}, "
                     f"and a driver of one sense is needed")


# ----------------------------------------------------------------------
# Fixture
# ----------------------------------------------------------------------

@dataclass
class Fixture:
    kit:       object
    case:      Case
    netlist:   Path
    ports:     list[str]
    output:    str
    inverting: bool

    @classmethod
    def of(cls, kit, case: Case, build: Path) -> "Fixture":
        cell = kit.cell(case.cell)
        netlist = build / kit.name / "netlists" / f"{cell.name}.sp"
        if not netlist.is_file():
            raise StudyError(f"{netlist} not found; run cinder-shift sweep or netlist for {kit.name} first")
        if len(cell.outputs) != 1:
            raise StudyError(f"{cell.name}: the study needs one output, the cell has {len(cell.outputs)}")
        loose = sorted(set(cell.inputs) - {case.pin} - {pin for pin, _ in case.sides})
        if loose:
            raise StudyError(f"{cell.name}: the study's side state leaves {', '.join(loose)} undriven")
        return cls(kit, case, netlist, subckt_ports(netlist, cell.name), cell.outputs[0], is_inverting(kit, case))

    @property
    def cell_name(self) -> str:
        return self.kit.cell(self.case.cell).name

    def instance(self, name: str, net_in: str, net_out: str) -> str:
        kit, sides = self.kit, dict(self.case.sides)
        high = next(port for port, volts in kit.supplies.items() if volts == kit.vdd_v)
        low = next(port for port, volts in kit.supplies.items() if volts == 0)
        words = []
        for port in self.ports:
            if port in kit.supplies:
                words.append(node(port))
            elif port == self.case.pin:
                words.append(net_in)
            elif port == self.output:
                words.append(net_out)
            elif port in sides:
                words.append(node(high) if sides[port] else node(low))
            else:
                raise StudyError(f"{self.cell_name}: port {port} is neither a pin nor a supply")
        return f"X{name} {' '.join(words)} {self.cell_name}"

    def instances(self, driver: bool) -> list[str]:
        lines = [self.instance("driver", "drive", "dut_in")] if driver else []
        lines.append(self.instance("dut", "dut_in", "dut_out"))
        lines += [self.instance(f"load{number}", "dut_out", f"spare{number}") for number in range(1, LOADS + 1)]
        return lines


@dataclass(frozen=True)
class Window:
    stop_s:      float
    step_s:      float
    max_step_s:  float


def window(thresholds: Thresholds, slew_s: float) -> Window:
    """Long enough for a real edge's tail at this slew.

    The largest step is a share of the edge, as in the arc decks. With
    1 ps, an sg13g2 tran at the slow slew stopped at its end with timestep
    too small (ngspice 45), and on that deck 2 to 10 ps gave the same delay
    within 0.01%.
    """
    edge = max(thresholds.edge_s(slew_s, True), thresholds.edge_s(slew_s, False))
    span = slew_s * thresholds.slew_derate
    largest = span / SPAN_STEPS
    return Window(LEAD_S + edge + TAIL_SPANS * span + SETTLE_S, largest / 10, largest)


def tran_line(times: Window) -> str:
    return f"tran {times.step_s:.3e} {times.stop_s:.6e} 0 {times.max_step_s:.3e}"


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def output_measures(label: str, fixture: Fixture, thresholds: Thresholds, rising_in: bool) -> list[str]:
    """Delay from dut_in to dut_out and dut_out's lower-to-upper time."""
    vdd_v = fixture.kit.vdd_v
    edge_out, line = delay_measure(f"d_{label}", "dut_in", "dut_out", rising_in, fixture.inverting,
                                   thresholds, vdd_v)
    return [line, transition_measure(f"t_{label}", "dut_out", edge_out == "rise", thresholds, vdd_v),
            f"echo STUDY {label} delay $&d_{label}",
            f"echo STUDY {label} transition $&t_{label}"]


def transition_measure(name: str, net: str, rising: bool, thresholds: Thresholds, vdd_v: float) -> str:
    lower = (thresholds.lower_rise if rising else thresholds.lower_fall) * vdd_v
    upper = (thresholds.upper_rise if rising else thresholds.upper_fall) * vdd_v
    first, second = (lower, upper) if rising else (upper, lower)
    edge = "rise" if rising else "fall"
    return (f"meas tran {name} trig v({net}) val={first:.6g} {edge}=1 "
            f"targ v({net}) val={second:.6g} {edge}=1")


def supply_lines(kit) -> list[str]:
    return [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in kit.supplies.items()]


def deck_text(fixture: Fixture, point: Point, name: str, stimulus: str, sources: list[str], driver: bool,
              loads: list[str], runs: list[str]) -> str:
    kit = fixture.kit
    return render_template("driver_study.sp", {
        "deck":          name,
        "kit":           kit.name,
        "cell":          fixture.cell_name,
        "pin":           fixture.case.pin,
        "dvth_v":        f"{point.dvth_v:.4f}",
        "edge":          point.edge,
        "stimulus":      stimulus,
        "models":        "\n".join(kit.model_lines),
        "netlist":       fixture.netlist.resolve(),
        "temperature_c": f"{kit.temperature_c:g}",
        "options":       OPTIONS,
        "supplies":      "\n".join(supply_lines(kit)),
        "sources":       "\n".join(sources),
        "instances":     "\n".join(fixture.instances(driver)),
        "loads":         "\n".join(loads),
        "runs":          "\n".join(runs),
    })


def edge_source(name: str, net: str, point_s: float, slew_s: float, rising: bool, thresholds: Thresholds,
                vdd_v: float) -> str:
    """One edge crossing its input threshold at point_s, held at its far rail."""
    points = edge_sum(int(not rising), [Edge(point_s, slew_s, rising)], thresholds, vdd_v)
    return f"{name} {net} 0 pwl({pwl_text(points)})"


def driver_deck(fixture: Fixture, point: Point, load_f: float, name: str) -> str:
    """A ramp into one more cell of the same state, which drives the studied cell and load_f."""
    kit = fixture.kit
    ramp = Thresholds.from_header(kit.header)
    times = window(ramp, point.slew_s)
    driven = point.rising != fixture.inverting
    source = edge_source("Vdrive", "drive", LEAD_S + ramp.edge_lead_s(point.slew_s, driven), point.slew_s, driven,
                         ramp, kit.vdd_v)
    runs = ["save v(dut_in) v(dut_out)",
            tran_line(times),
            transition_measure("t_drive", "dut_in", point.rising, ramp, kit.vdd_v),
            *output_measures("driver", fixture, ramp, point.rising),
            "echo STUDY driver drive $&t_drive",
            f"wrdata {TRACE} v(dut_in)"]
    return deck_text(fixture, point, name, f"real driver, {load_f * 1e15:.4f} fF more on its output",
                     [source], True, [f"Cdrive dut_in 0 {load_f:.6e}"], runs)


def stimulus_deck(fixture: Fixture, point: Point, label: str, thresholds: Thresholds, slew_s: float,
                  name: str) -> str:
    """The studied cell under one edge of the given shape at slew_s."""
    kit = fixture.kit
    times = window(thresholds, slew_s)
    source = edge_source("Vin", "dut_in", LEAD_S + thresholds.edge_lead_s(slew_s, point.rising), slew_s,
                         point.rising, thresholds, kit.vdd_v)
    runs = ["save v(dut_in) v(dut_out)",
            tran_line(times),
            *output_measures(label, fixture, thresholds, point.rising)]
    return deck_text(fixture, point, name, f"{label} edge ({thresholds.shape.source})", [source], False, [], runs)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def study_values(lines: Sequence[str], exit_code: int, where: str, expected: set[tuple[str, str]]) -> dict:
    """STUDY lines of one run as {(label, quantity): value}; any trouble fails, naming the deck."""
    if exit_code != 0:
        raise StudyError(f"{where}: ngspice exited with {exit_code}")
    found = trouble(lines)
    if found:
        raise StudyError(f"{where}: ngspice reported: {found[0]!r}"
                         + (f" and {len(found) - 1} more" if len(found) > 1 else ""))
    values = {}
    for line in lines:
        if not line.startswith("STUDY"):
            continue
        words = line.split()
        try:
            if len(words) != 4:
                raise ValueError
            value = float(words[3])
        except ValueError:
            raise StudyError(f"{where}: garbled study line {line.strip()!r}") from None
        if not math.isfinite(value):
            raise StudyError(f"{where}: study line is not a finite number: {line.strip()!r}")
        key = (words[1], words[2])
        if key in values:
            raise StudyError(f"{where}: study line {' '.join(key)} is repeated")
        values[key] = value
    missing = sorted(expected - set(values))
    if missing:
        raise StudyError(f"{where}: no {' '.join(missing[0])} line" + (f" and {len(missing) - 1} more missing"
                                                                        if len(missing) > 1 else ""))
    extra = sorted(set(values) - expected)
    if extra:
        raise StudyError(f"{where}: unexpected study line {' '.join(extra[0])}")
    return values


def run_deck(kit, deck: str, folder: Path, expected: set[tuple[str, str]]) -> dict:
    (folder / TRACE).unlink(missing_ok=True)
    run = run_ngspice(deck, folder, spiceinit_text(kit), kit_environment(kit))
    return study_values(run.lines, run.exit_code, str(folder / "deck.sp"), expected)


# ----------------------------------------------------------------------
# Load search
# ----------------------------------------------------------------------

@dataclass
class LoadSearch:
    load_f:        float
    transition_s:  float
    tries:         list[tuple[float, float]] = field(default_factory=list)


def next_load(tries: Sequence[tuple[float, float]], target_s: float) -> float:
    """Secant between the nearest tries on each side of the target, or a step towards it."""
    below = sorted((load, value) for load, value in tries if value < target_s)
    above = sorted((load, value) for load, value in tries if value > target_s)

    # bracketed
    if below and above:
        (load_a, value_a), (load_b, value_b) = below[-1], above[0]
        return load_a + (target_s - value_a) * (load_b - load_a) / (value_b - value_a)

    # too fast everywhere
    if below:
        load_a, value_a = below[-1]
        if load_a == 0:
            return FIRST_STEP_F
        if len(below) == 1:
            return load_a * target_s / value_a
        # A secant from the flat start of the curve overshoots, so the load
        # grows only as far as would take a driver proportional to its load
        # to OVERSHOOT times the target. The run's window holds that edge.
        limit = load_a * OVERSHOOT * target_s / value_a
        load_b, value_b = below[-2]
        if value_a <= value_b:
            return limit
        return min(load_a + (target_s - value_a) * (load_a - load_b) / (value_a - value_b), limit)

    # too slow everywhere
    load_a, value_a = above[0]
    if load_a == 0:
        raise StudyError(f"the driver's lower-to-upper time is {value_a * 1e12:.2f} ps with no added load, "
                         f"past the target of {target_s * 1e12:.2f} ps")
    if len(above) == 1:
        return load_a * target_s / value_a
    load_b, value_b = above[1]
    if value_b <= value_a:
        return load_a / 2
    return max(load_a - (value_a - target_s) * (load_b - load_a) / (value_b - value_a), 0.0)


def search_load(run: Callable[[float], float], target_s: float, start_f: float = 0.0,
                tolerance: float = LOAD_TOLERANCE, tries: int = LOAD_TRIES) -> LoadSearch:
    """The added load at which run gives target_s within tolerance, in at most tries runs."""
    done: list[tuple[float, float]] = []
    load = start_f
    for _ in range(tries):
        value = run(load)
        done.append((load, value))
        if abs(value / target_s - 1) <= tolerance:
            return LoadSearch(load, value, done)
        load = next_load(done, target_s)
        if any(abs(load - tried) <= 1e-21 for tried, _ in done):
            break
    tried = ", ".join(f"{load * 1e15:.3f} fF -> {value * 1e12:.2f} ps" for load, value in done)
    raise StudyError(f"no load within {tolerance:.1%} of the target {target_s * 1e12:.2f} ps after "
                     f"{len(done)} runs ({tried})")


# ----------------------------------------------------------------------
# One point
# ----------------------------------------------------------------------

def driver_shape(trace: Path, kit, rising: bool, name: str) -> EdgeShape:
    """The real edge's own normalised shape, closed to shares 0 and 1."""
    try:
        times, volts = read_trace(trace)
    except DriverError as error:
        raise StudyError(str(error)) from None
    lower, upper, middle = Thresholds.from_header(kit.header).traversed(rising)
    try:
        normalised = normalise_edge(times, volts, kit.vdd_v, rising, lower, upper, middle)
        return EdgeShape(tuple(close_shape(normalised)), "measured", name)
    except WaveformError as error:
        raise StudyError(f"{trace}: {error}") from None


def study_point(fixture: Fixture, point: Point, folder: Path, start_f: float = 0.0) -> dict:
    """Load search for the real driver, then the ramp, own shape and project edge at its time."""
    kit = fixture.kit
    header = Thresholds.from_header(kit.header)
    target_s = point.slew_s * header.slew_derate
    where = folder / point.name
    shutil.rmtree(where, ignore_errors=True)
    runs: dict[float, tuple[Path, dict]] = {}

    def run(load_f: float) -> float:
        run_folder = where / f"driver_{len(runs) + 1:02d}"
        deck = driver_deck(fixture, point, load_f, f"{point.name} driver {len(runs) + 1}")
        values = run_deck(kit, deck, run_folder, DRIVER_LINES)
        runs[load_f] = (run_folder, values)
        return values[("driver", "drive")]

    try:
        search = search_load(run, target_s, start_f)
    except StudyError as error:
        raise StudyError(f"{where}: {error}") from None
    driver_folder, driver = runs[search.load_f]
    shape = driver_shape(driver_folder / TRACE, kit, point.rising, point.name)

    # the other edges, at the driver's own lower-to-upper time
    slew_s = search.transition_s / header.slew_derate
    edges = {"ramp": header, "shaped": Thresholds.from_header(kit.header, shape)}
    project = kit.edge_shape
    if not project.is_ramp:
        edges["project"] = Thresholds.from_kit(kit)
    values = {("driver", quantity): driver[("driver", quantity)] for quantity in ("delay", "transition")}
    decks = {"driver": str(driver_folder / "deck.sp")}
    for label, thresholds in edges.items():
        deck = stimulus_deck(fixture, point, label, thresholds, slew_s, f"{point.name} {label}")
        values.update(run_deck(kit, deck, where / label, {(label, "delay"), (label, "transition")}))
        decks[label] = str(where / label / "deck.sp")
    if project.is_ramp:
        for quantity in ("delay", "transition"):
            values[("project", quantity)] = values[("ramp", quantity)]
        decks["project"] = decks["ramp"]

    return {
        "kit":            kit.name,
        "cell":           fixture.case.cell,
        "pin":            fixture.case.pin,
        "sides":          fixture.case.side_text,
        "dvth_v":         point.dvth_v,
        "slew_index":     point.slew_index,
        "slew_s":         point.slew_s,
        "edge":           point.edge,
        "run":            point.name,
        "target_s":       target_s,
        "driver_s":       search.transition_s,
        "load_f":         search.load_f,
        "tries":          [list(entry) for entry in search.tries],
        "project_edge":   project.source,
        "delay_s":        {label: values[(label, "delay")] for label in STIMULI},
        "transition_s":   {label: header.table_transition_s(values[(label, "transition")]) for label in STIMULI},
        "shape":          [list(entry) for entry in shape.points],
        "decks":          decks,
    }


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def case_chains(kit, case: Case) -> list[list[Point]]:
    """Each slew and edge in turn over the shifts, so a search starts from the last one's load."""
    return [[Point(case, dvth_v, index, slew_s, rising) for dvth_v in SHIFTS_V]
            for index, slew_s in study_slews(kit, case) for rising in (True, False)]


def run_chain(fixture: Fixture, chain: Sequence[Point], folder: Path) -> list[dict]:
    rows, load_f = [], 0.0
    for point in chain:
        row = study_point(fixture, point, folder, load_f)
        rows.append(row)
        load_f = row["load_f"]
    return rows


def run_study(kits: Sequence, build: Path, jobs: int = 1) -> Path:
    """Every case of the given kits; writes BUILD/waveform_study.json."""
    work = []
    for kit in kits:
        for case in CASES:
            if case.kit != kit.name:
                continue
            fixture = Fixture.of(kit, case, build)
            folder = build / kit.name / "runs" / RUN_FOLDER
            work += [(fixture, chain, folder) for chain in case_chains(kit, case)]
    if not work:
        raise StudyError(f"no study case for kit {', '.join(kit.name for kit in kits)}")

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        chains = list(pool.map(lambda item: run_chain(*item), work))
    version = next((line.strip(" *") for line in ngspice_version().splitlines() if "ngspice-" in line), "unknown")
    study = {
        "generator": GENERATOR,
        "written":   datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"),
        "commit":    commit(),
        "ngspice":   version,
        "cores":     f"{usable_cores()} of {os.cpu_count()}",
        "jobs":      max(1, jobs),
        "options":   OPTIONS,
        "rows":      [row for rows in chains for row in rows],
    }
    path = build / STUDY_FILE
    path.write_text(json.dumps(study, indent=1) + "\n")
    return path


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

ROW_KEYS = ("kit", "cell", "pin", "dvth_v", "slew_index", "slew_s", "edge", "run", "target_s", "driver_s",
            "load_f", "tries", "project_edge", "delay_s", "transition_s")
EDGE_KEYS = ("cell", "pin", "stages", "ramp_slew_s", "shares", "rise", "fall", "rise_s", "fall_s", "points")


def load_json(path: Path, what: str) -> dict:
    return read_json(path, StudyError, what)


def checked_rows(study: dict, where: Path) -> list[dict]:
    rows = study.get("rows")
    if not isinstance(rows, list) or not rows:
        raise StudyError(f"{where}: no study rows")
    for number, row in enumerate(rows):
        missing = [key for key in ROW_KEYS if key not in row]
        if missing:
            raise StudyError(f"{where}: row {number} has no {missing[0]}")
        for quantity in ("delay_s", "transition_s"):
            values = row[quantity]
            if not isinstance(values, dict) or set(values) != set(STIMULI):
                raise StudyError(f"{where}: row {row['run']} {quantity} does not hold {', '.join(STIMULI)}")
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                       for value in values.values()):
                raise StudyError(f"{where}: row {row['run']} {quantity} holds a value that is not a positive number")
    return sorted(rows, key=lambda row: (row["kit"], row["cell"], row["pin"], row["dvth_v"], row["slew_index"],
                                         row["edge"] != "rise"))


def edge_record(driver_json: Path, waveform: Path) -> tuple[dict, EdgeShape]:
    """The driver-waveform record and the committed file, which must agree."""
    record = load_json(driver_json, "run cinder-shift driver-waveform --kit ihp-sg13g2 first")
    missing = [key for key in EDGE_KEYS if key not in record]
    if missing:
        raise StudyError(f"{driver_json}: no {missing[0]}")
    if not len(record["shares"]) == len(record["rise"]) == len(record["fall"]):
        raise StudyError(f"{driver_json}: shares, rise and fall differ in length")
    try:
        committed = read_file(waveform)
        recorded = EdgeShape(tuple(tuple(point) for point in record["points"]), "measured", driver_json.name)
    except WaveformError as error:
        raise StudyError(str(error)) from None
    problems = rebuild_differences(committed, recorded)
    if problems:
        raise StudyError(f"{driver_json} does not hold the run of {waveform}: {problems[0]}")
    return record, committed


def signed(value: float, digits: int = 1) -> str:
    """A signed figure that never reads -0.0."""
    text = f"{value:+.{digits}f}"
    return f"{0.0:+.{digits}f}" if float(text) == 0 else text


def error_pct(value: float, reference: float) -> float:
    return 100 * (value - reference) / reference


def table(header: Sequence[str], rows: Sequence[Sequence[str]]) -> list[str]:
    return ["| " + " | ".join(header) + " |", "|" + "---|" * len(header),
            *("| " + " | ".join(row) + " |" for row in rows)]


def edge_section(record: dict, committed: EdgeShape, driver_json: Path, waveform: Path) -> list[str]:
    points = committed.points
    middle = committed.time_at(0.5)
    by_share = {round(share, 6): (rise, fall) for share, rise, fall in
                zip(record["shares"], record["rise"], record["fall"])}
    rows = []
    for time, share in points:
        rise, fall = by_share.get(round(share, 6), (None, None))
        rows.append([f"{share:.2f}", f"{time:.4f}",
                     "closed" if rise is None else f"{rise + middle:.4f}",
                     "closed" if fall is None else f"{fall + middle:.4f}"])
    return [
        "## 1. The edge",
        "",
        f"The edge was made by `cinder-shift driver-waveform --kit ihp-sg13g2`. A chain of {record['stages']} "
        f"fresh {record['cell']} ({record['pin']} switching, the other inputs at 1, each stage loaded by two "
        f"{record['pin']} pins) is driven by a ramp at the middle slew of the cell's index_1 "
        f"({record['ramp_slew_s'] * 1e12:.1f} ps), and both edges are taken at the third "
        f"stage's input, whose driver was itself driven by a real edge. Each edge is timed at the shares of "
        f"its swing from 0.01 to 0.99, at its first crossing after its last departure from the starting rail, "
        f"in units of its own 20 to 80% time about its 50% crossing. The falling edge is mirrored, the two are "
        f"averaged, and the mean is closed to shares 0 and 1 along its end segments and counted from share 0. "
        f"The measured 20 to 80% times were {record['rise_s'] * 1e12:.2f} ps rising and "
        f"{record['fall_s'] * 1e12:.2f} ps falling.",
        "",
        f"The table below gives the committed points ({waveform.name}) and each edge's own times from "
        f"{driver_json}, placed on the same origin (the mean's share 0). All times are in units of the 20 to 80% "
        f"time, and the rows marked closed are the extended end points.",
        "",
        *table(("Share", "Waveform", "Rising edge", "Falling edge"), rows),
        "",
    ]


def run_section(study: dict, study_path: Path) -> list[str]:
    rows = [("Written (UTC)", study.get("written", "not recorded")),
            ("Commit", study.get("commit", "not recorded")),
            ("ngspice", study.get("ngspice", "not recorded")),
            ("Cores", str(study.get("cores", "not recorded"))),
            ("Parallel ngspice runs", str(study.get("jobs", "not recorded"))),
            ("Options", f"`{study.get('options', 'not recorded')}`"),
            ("Study record", str(study_path)),
            ("Run folders", f"build/KIT/runs/{RUN_FOLDER}/RUN, the real driver in the search's last driver_NN "
                            f"and each other edge in a folder of its name")]
    return ["## 2. Run", "",
            "The study was run by `cinder-shift waveform-study` with the tools and settings below. Every ngspice "
            "run had one thread.", "",
            *table(("Item", "Value"), rows), ""]


def comparison_rows(rows: Sequence[dict], quantity: str) -> list[list[str]]:
    lines = []
    for row in rows:
        values = row[quantity]
        lines.append([row["kit"], row["cell"], row["pin"], f"{row['dvth_v'] * 1000:.0f}",
                      f"{row['slew_s'] * 1e12:.1f}", row["edge"],
                      *(f"{values[label] * 1e12:.2f}" for label in STIMULI),
                      signed(error_pct(values['ramp'], values['driver'])),
                      signed(error_pct(values['shaped'], values['driver'])),
                      signed(error_pct(values['project'], values['driver'])),
                      row["run"]])
    return lines


def spread(rows: Sequence[dict], quantity: str, label: str) -> tuple[float, float]:
    errors = [error_pct(row[quantity][label], row[quantity]["driver"]) for row in rows]
    return min(errors), max(errors)


def findings(rows: Sequence[dict], quantity: str, noun: str) -> str:
    """What the table's errors show, from the rows alone."""
    low, high = spread(rows, quantity, "shaped")
    text = (f"Against the real driver, the {noun} under the driver's own shape is off by {signed(low)}% to "
            f"{signed(high)}%.")
    parts = []
    for kit in sorted({row["kit"] for row in rows}):
        own = [row for row in rows if row["kit"] == kit]
        ramp_low, ramp_high = spread(own, quantity, "ramp")
        if all(row["project_edge"] == "ramp" for row in own):
            parts.append(f"from {signed(ramp_low)}% to {signed(ramp_high)}% on {kit}, whose project edge is the ramp")
        else:
            project_low, project_high = spread(own, quantity, "project")
            parts.append(f"from {signed(ramp_low)}% to {signed(ramp_high)}% on {kit}, where the project edge's runs "
                         f"from {signed(project_low)}% to {signed(project_high)}%")
    return text + " The ramp's error runs " + ", and ".join(parts) + "."


def driver_rows(rows: Sequence[dict]) -> list[list[str]]:
    return [[row["run"], row["kit"], f"{row['target_s'] * 1e12:.1f}", f"{row['driver_s'] * 1e12:.1f}",
             signed(error_pct(row['driver_s'], row['target_s']), 2), f"{row['load_f'] * 1e15:.2f}",
             str(len(row["tries"]))] for row in rows]


def comparison_section(rows: Sequence[dict]) -> list[str]:
    header = ("Kit", "Cell", "Pin", "dVth (mV)", "Index slew (ps)", "Input edge", "Ramp (ps)", "Real driver (ps)",
              "Own shape (ps)", "Project edge (ps)", "Ramp error (%)", "Own shape error (%)", "Project error (%)",
              "Run")
    ramp_kits = sorted({row["kit"] for row in rows if row["project_edge"] == "ramp"})
    ramp_note = (f" {' and '.join(ramp_kits)} {'declares' if len(ramp_kits) == 1 else 'declare'} a ramp, so "
                 f"the project edge is the ramp there and repeats its figures." if ramp_kits else "")
    return [
        "## 3. Comparison",
        "",
        "The delay from the input at its input threshold to the output at its output threshold is given below "
        "for each input edge, with the error of each shaped edge against the real driver." + ramp_note,
        "",
        *table(header, comparison_rows(rows, "delay_s")),
        "",
        findings(rows, "delay_s", "delay"),
        "",
        "The output transition (lower to upper threshold time over the slew derate) of the same runs is given "
        "below.",
        "",
        *table(header, comparison_rows(rows, "transition_s")),
        "",
        findings(rows, "transition_s", "output transition"),
        "",
        "The real drivers met their 20 to 80% targets with the added loads below, found in the number of driver "
        "runs given.",
        "",
        *table(("Run", "Kit", "Target (ps)", "Driver (ps)", "Off target (%)", "Added load (fF)", "Driver runs"),
               driver_rows(rows)),
        "",
    ]


def report_text(study: dict, study_path: Path, driver_json: Path, waveform: Path) -> str:
    rows = checked_rows(study, study_path)
    record, committed = edge_record(driver_json, waveform)
    cases = sorted({(row["kit"], row["cell"], row["pin"], row.get("sides", "")) for row in rows})
    fixtures = " and ".join(f"{cell} of {kit} (pin {pin}{', ' + sides if sides else ''})"
                            for kit, cell, pin, sides in cases)
    intro = (
        f"This datasheet compares the input edges that a deck can give a cell with the edge that a real driver "
        f"gives it, on {fixtures}. The studied cell drives two pins of its own kind, and every PMOS of every "
        f"instance is shifted by the same dVth. The real driver is one more instance of the same cell in the "
        f"same side state at the same shift, driven by a ramp at the index slew. Its output carries the studied "
        f"pin and a capacitor chosen by a secant search, within {LOAD_TRIES} runs, so that its 20 to 80% time "
        f"is the index slew times slew_derate_from_library within {LOAD_TOLERANCE:.1%}. The ramp, the edge of "
        f"the real edge's own normalised shape (own shape) and the project edge of the kit's decks are then "
        f"applied at the real edge's measured 20 to 80% time, each in a tran of its own from the operating "
        f"point, and timed with the kit's thresholds. Every input edge is an index slew of the pin's index_1 "
        f"(the second for nand3_1, the middle and the last but one) at dVth of 0 and 155 mV. An a21oi_1 "
        f"driver with no added load already gives 89.6 ps, slower than the second slew of its index (23.05 ps), "
        f"so a21oi_1 is studied at the middle and the last but one."
    )
    lines = [
        "# Input edge waveform",
        "",
        f"<!-- Generated by `{GENERATOR}`; do not edit. -->",
        "",
        intro,
        "",
        *edge_section(record, committed, driver_json, waveform),
        *run_section(study, study_path),
        *comparison_section(rows),
    ]
    return "\n".join(lines).rstrip() + "\n"


def write_report(study_path: Path, driver_json: Path, waveform: Path, out: Path) -> Path:
    study = load_json(study_path, "run cinder-shift waveform-study first")
    text = report_text(study, study_path, driver_json, waveform)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out
