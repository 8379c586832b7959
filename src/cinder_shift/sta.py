# ----------------------------------------------------------------------
# sta.py  OpenSTA's worst adder path and its table sum
# ----------------------------------------------------------------------

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from . import PROJECT_ROOT, table
from .logic import NEGATIVE_UNATE, POSITIVE_UNATE
from .mapping import CONSTANTS, Netlist
from .written import Library

TIME_SCRIPT   = PROJECT_ROOT / "tcl" / "sta" / "time_adder.tcl"
STA_TIMEOUT_S = 300
EDGES         = {"^": "rise", "v": "fall"}

# OpenSTA prints 3 decimals of a ps on every row, so a sum of table
# look-ups along a path of 20 stages differs from its arrival by rounding
# alone by 0.02 ps at most.
SUM_TOLERANCE_PS = 0.05


class StaError(Exception):
    pass


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """One cell arc of the path, with OpenSTA's own figures."""
    instance:  str
    cell:      str
    from_pin:  str
    to_pin:    str
    from_edge: str
    to_edge:   str
    slew_in_ps:  float
    slew_out_ps: float
    load_ff:   float
    delay_ps:  float


@dataclass
class StaPath:
    startpoint:  str
    start_edge:  str
    endpoint:    str
    end_edge:    str
    input_slew_ps: float
    arrival_ps:  float
    stages:      list[Stage] = field(default_factory=list)

    def text(self, prefix: str = "") -> str:
        """The path in one line, e.g. cin rise, fa_1 CIN-COUT, ..., cout rise."""
        cells = [f"{stage.cell.removeprefix(prefix)} {stage.from_pin}-{stage.to_pin}" for stage in self.stages]
        return ", ".join([f"{self.startpoint} {self.start_edge}", *cells, f"{self.endpoint} {self.end_edge}"])


_NUMBER   = r"-?\d+\.\d+"
_ROW      = re.compile(rf"^\s*(?P<numbers>(?:{_NUMBER}\s+){{2,3}}{_NUMBER})\s+(?P<edge>[\^v])\s+"
                       rf"(?P<pin>\S+)\s+\((?P<what>[^)]+)\)\s*$")
_SKIPPED  = re.compile(rf"^\s*(?:{_NUMBER}\s+)*(?:clock \S+ \((?:rise|fall) edge\)|clock network delay \(ideal\)|"
                       rf"[\^v] input external delay)\s*$")
_ARRIVAL  = re.compile(rf"^\s*(?P<time>{_NUMBER})\s+data arrival time\s*$")
_OUTSIDE  = re.compile(r"^(OpenSTA|License|This (is free|program)|under certain).*")
_POINT    = re.compile(r"^(Startpoint|Endpoint): (\S+) \((input|output) port")


def parse_report(text: str) -> list[StaPath]:
    """Every path of report_checks -fields {slew cap input_pins}, worst first; every row understood."""
    lines = text.splitlines()
    starts = [number for number, line in enumerate(lines) if line.startswith("Startpoint:")]
    if not starts:
        raise StaError("OpenSTA's report names no path")
    if any(line.strip() and not _OUTSIDE.match(line) for line in lines[:starts[0]]):
        raise StaError(f"OpenSTA's report has lines before its first path: {lines[0].strip()!r}")
    bounds = list(zip(starts, starts[1:] + [len(lines)]))
    return [parse_path(lines[first:last]) for first, last in bounds]


def parse_path(lines: list[str]) -> StaPath:
    """One path of the report, from its Startpoint line to the next."""
    points = {}
    for line in lines:
        match = _POINT.match(line.strip())
        if match:
            points[match.group(1)] = match.group(2)
    if set(points) != {"Startpoint", "Endpoint"}:
        raise StaError("OpenSTA's report names no input-to-output path")
    try:
        header = next(number for number, line in enumerate(lines) if line.split() == ["Cap", "Slew", "Delay", "Time", "Description"])
    except StopIteration:
        raise StaError("OpenSTA's report has no Cap Slew Delay Time table") from None
    if header + 1 >= len(lines) or not set(lines[header + 1].strip()) <= {"-"}:
        raise StaError("OpenSTA's report table has no rule under its header")

    # rows up to the arrival
    rows, arrival = [], None
    for line in lines[header + 2:]:
        if not line.strip() or _SKIPPED.match(line):
            continue
        match = _ARRIVAL.match(line)
        if match:
            arrival = float(match.group("time"))
            break
        row = _ROW.match(line)
        if not row:
            raise StaError(f"OpenSTA's report row not understood: {line.strip()!r}")
        numbers = [float(word) for word in row.group("numbers").split()]
        cap = numbers[0] if len(numbers) == 4 else None
        slew, delay, time = numbers[-3:]
        rows.append((cap, slew, delay, time, EDGES[row.group("edge")], row.group("pin"), row.group("what")))
    if arrival is None:
        raise StaError("OpenSTA's report gives no data arrival time")
    if len(rows) < 4 or len(rows) % 2:
        raise StaError(f"OpenSTA's path has {len(rows)} rows, not a port, pairs of cell pins and a port")

    # ports at both ends, cell pins in pairs
    first, last = rows[0], rows[-1]
    if first[6] != "in" or last[6] != "out" or first[5] != points["Startpoint"] or last[5] != points["Endpoint"]:
        raise StaError("OpenSTA's path does not run from its startpoint's input port to its endpoint's output port")
    path = StaPath(first[5], first[4], last[5], last[4], first[1], arrival)
    previous_time = first[3]
    for into, out in zip(rows[1:-1:2], rows[2:-1:2]):
        instance, from_pin = into[5].rsplit("/", 1) if "/" in into[5] else (None, None)
        out_instance, to_pin = out[5].rsplit("/", 1) if "/" in out[5] else (None, None)
        if instance is None or instance != out_instance or into[6] != out[6] or out[0] is None:
            raise StaError(f"OpenSTA's path rows {into[5]} and {out[5]} are not one cell's input and output")
        if abs(into[3] + out[2] - out[3]) > 0.0015 or abs(into[3] - previous_time) > 0.0015:
            raise StaError(f"OpenSTA's times at {out[5]} do not add up")
        path.stages.append(Stage(instance, into[6], from_pin, to_pin, into[4], out[4], into[1], out[1], out[0], out[2]))
        previous_time = out[3]
    if abs(last[3] - arrival) > 0.0015 or abs(last[3] - previous_time) > 0.0015:
        raise StaError("OpenSTA's data arrival time is not the time at its endpoint")
    return path


# ----------------------------------------------------------------------
# OpenSTA
# ----------------------------------------------------------------------

def run_sta(library: Library, netlist_path: Path, top: str, slew_ps: float, load_ff: float,
            report: Path, count: int) -> list[StaPath]:
    """time_adder.tcl on one library, its paths worst first; any warning or error fails it."""
    environment = dict(os.environ, CINDER_LIBERTY=str(Path(library.path).resolve()),
                       CINDER_NETLIST=str(Path(netlist_path).resolve()), CINDER_TOP=top,
                       CINDER_SLEW_PS=f"{slew_ps:g}", CINDER_LOAD_FF=f"{load_ff:g}",
                       CINDER_PATHS=str(count))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(TIME_SCRIPT)], env=environment,
                              capture_output=True, text=True, timeout=STA_TIMEOUT_S)
    except FileNotFoundError:
        raise StaError("sta (OpenSTA) is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise StaError(f"OpenSTA did not end within {STA_TIMEOUT_S} s on {library.name}") from None
    output = done.stdout + done.stderr
    report.parent.mkdir(parents=True, exist_ok=True)
    report.write_text(output)
    if done.returncode != 0:
        raise StaError(f"OpenSTA exited with {done.returncode} on {library.name} ({report})")
    troubles = [line.strip() for line in output.splitlines() if re.search(r"\b(warning|error)\b", line, re.IGNORECASE)]
    if troubles:
        raise StaError(f"OpenSTA reported on {library.name}: {troubles[0]!r} ({report})")
    try:
        return parse_report(output)
    except StaError as error:
        raise StaError(f"{report}: {error}") from None


# ----------------------------------------------------------------------
# Table sum
# ----------------------------------------------------------------------

def output_edges(sense: str, edge: str) -> tuple[str, ...]:
    if sense == POSITIVE_UNATE:
        return (edge,)
    if sense == NEGATIVE_UNATE:
        return ("fall" if edge == "rise" else "rise",)
    return ("rise", "fall")


def net_loads(library: Library, netlist: Netlist, load_f: float) -> dict[str, dict[str, float]]:
    """Each net's load for a rising and a falling edge: fanout pins and the port load."""
    loads: dict[str, dict[str, float]] = {}
    for instance in netlist.instances:
        for pin_name, net in instance.pins.items():
            pin = library.cells[instance.cell].pins[pin_name]
            if pin.direction == "input" and net not in CONSTANTS:
                for edge in ("rise", "fall"):
                    loads.setdefault(net, {"rise": 0.0, "fall": 0.0})[edge] += pin.capacitance_for(edge)
    for net in netlist.outputs:
        for edge in ("rise", "fall"):
            loads.setdefault(net, {"rise": 0.0, "fall": 0.0})[edge] += load_f
    return loads


def net_slews(library: Library, netlist: Netlist, slew_s: float, load_f: float) -> dict[str, dict[str, float]]:
    """The largest transition of every net over every arc into it, as OpenSTA keeps it.

    Arcs from tied pins carry no edge and are passed over.
    """
    loads = net_loads(library, netlist, load_f)
    slews = {net: {"rise": slew_s, "fall": slew_s} for net in netlist.inputs}
    waiting = list(netlist.instances)
    while waiting:
        ready = [instance for instance in waiting
                 if all(net in slews or net in CONSTANTS for pin, net in instance.pins.items()
                        if library.cells[instance.cell].pins[pin].direction == "input")]
        if not ready:
            raise StaError(f"the netlist has a loop or an undriven net at {waiting[0].name}")
        for instance in ready:
            cell = library.cells[instance.cell]
            for output in cell.outputs:
                net = instance.pins[output]
                found = {}
                for timing in cell.pins[output].timings:
                    source = instance.pins[timing.related_pin]
                    if source in CONSTANTS:
                        continue
                    for edge in ("rise", "fall"):
                        for out_edge in output_edges(timing.timing_sense, edge):
                            kind = timing.tables[f"{out_edge}_transition"]
                            value = table.interpolate(kind.index_1_s, kind.index_2_f, kind.values_s,
                                                      slews[source][edge], loads.get(net, {out_edge: 0.0})[out_edge])
                            found[out_edge] = max(found.get(out_edge, value), value)
                if set(found) != {"rise", "fall"}:
                    raise StaError(f"{instance.name}/{output} has no arc for both edges")
                slews[net] = found
        waiting = [instance for instance in waiting if instance not in ready]
    return slews


@dataclass(frozen=True)
class SumStage:
    instance: str
    delay_s:  float
    slew_s:   float


def table_sum(library: Library, netlist: Netlist, path: StaPath, slew_s: float, load_f: float) -> list[SumStage]:
    """The path's cell delays looked up by table.py, each stage's slew passed on.

    Where several groups join the two pins with a fitting sense (xor2_1's
    when groups beside its default group), the largest is taken. OpenSTA
    reports a path through each, the one through the largest first, and
    the same vectors sensitise them all, so the first true path is always
    the one through the largest.
    """
    loads = net_loads(library, netlist, load_f)
    slews = net_slews(library, netlist, slew_s, load_f)
    instances = {instance.name: instance for instance in netlist.instances}
    stages = []
    for stage in path.stages:
        if stage.instance not in instances:
            raise StaError(f"OpenSTA's path names {stage.instance}, which the mapped netlist lacks")
        instance = instances[stage.instance]
        cell = library.cells[instance.cell]
        source, net = instance.pins[stage.from_pin], instance.pins[stage.to_pin]
        delays = []
        for timing in cell.pins[stage.to_pin].timings:
            if timing.related_pin == stage.from_pin and stage.to_edge in output_edges(timing.timing_sense, stage.from_edge):
                kind = timing.tables[f"cell_{stage.to_edge}"]
                delays.append(table.interpolate(kind.index_1_s, kind.index_2_f, kind.values_s,
                                                slews[source][stage.from_edge], loads[net][stage.to_edge]))
        if not delays:
            raise StaError(f"{instance.cell} has no arc {stage.from_pin} {stage.from_edge} to "
                           f"{stage.to_pin} {stage.to_edge}")
        stages.append(SumStage(stage.instance, max(delays), slews[net][stage.to_edge]))
    return stages
