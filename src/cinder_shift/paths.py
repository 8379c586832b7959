# ----------------------------------------------------------------------
# paths.py  the adder's worst path in ngspice against OpenSTA
# ----------------------------------------------------------------------

from __future__ import annotations

import datetime
import itertools
import json
import math
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

from . import logic
from .cells import subckt_ports
from .deck import LEAD_S, OPTIONS, Thresholds, Edge, node, pwl_text, edge_sum, render_template, shift_text
from .holdout import cells_left_out, file_hash
from .liberty import library_name, write_library
from .mapping import (ADDER_TOP, CELL_PREFIXES, CONSTANTS, HIGH, LOW, MapRules, MappingError, Netlist, ci_sample,
                      ci_sample_mapping_cells, map_adder, map_rules)
from .performance import commit
from .spice import Session, ngspice_version, result_echo, result_key, run_session
from .sta import SUM_TOLERANCE_PS, StaPath, run_sta, table_sum
from .written import Library, read_library

INPUT_SLEW_PS   = 100.0      # every input port, OpenSTA and ngspice alike
OUTPUT_LOAD_FF  = 5.0        # every output port
PATH_SHARE      = 0.10       # ngspice within this share of OpenSTA's path delay
GATE_SHIFTS_MV  = (0, 50, 155)
PATHS_REPORTED  = 100        # OpenSTA's worst paths searched for a true one

# The tran runs past the input edge for a fixed time plus a multiple of
# OpenSTA's arrival, so a path that ngspice finds far slower fails its
# settle check instead of passing on a truncated window.
SETTLE_S        = 1.0e-9
SETTLE_ARRIVALS = 3.0
POINTS_PER_PATH = 40         # largest time step, as a share of the arrival

# The window and step follow the arrival rounded up to this grid. The full
# build's and the CI sample's fits time one mapped path a fraction of a
# picosecond apart, and a window taken from the bare arrival would make
# those runs differ, so neither could read the other's from the cache.
ARRIVAL_GRID_S  = 100e-12
SETTLED_SHARE   = 0.1        # endpoint within this share of the supply from its rail

# A nand3_1 whose lower inputs are both low leaves the node between its
# series NMOS with no DC path, which no arc deck sets up. KLU then reports
# a singular matrix at the operating point before gmin stepping solves it,
# where the default solver reports nothing and gives the same delays to
# 0.01 ps on the CI sample's sg13g2 path, so path decks leave KLU off.
PATH_OPTIONS    = OPTIONS.replace("klu ", "")

# Mappings of one library: onto its own cells, onto the CI sample's cells
# that it holds, or one netlist serving both where those are the same rules.
OWN             = "own"
CI_SAMPLE       = "CI sample"
BOTH            = "own = CI sample"
MAPPING_LABELS  = {OWN: "own mapping", CI_SAMPLE: "CI sample's mapping", BOTH: "own mapping = CI sample's"}
CI_FOLDER       = "ci_sample"

# Sign-off configurations of the full libraries and of the CI sample
CONFIGURATIONS  = {"sky130A": ("sky130_hd_aged", "sky130_hd_ci"), "ihp-sg13g2": ("sg13g2_aged", "sg13g2_ci")}
EDGE_WORDS      = {"ramp": "a straight ramp", "declared": "the driver waveform its Liberty declares",
                   "measured": "the measured driver waveform"}


class PathError(Exception):
    pass


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------

def error_pct(sta_ps: float, ngspice_ps: float) -> float:
    """ngspice against OpenSTA, in percent of OpenSTA's path delay."""
    if not sta_ps > 0:
        raise PathError(f"OpenSTA's path delay {sta_ps} ps is not positive")
    return 100.0 * (ngspice_ps - sta_ps) / sta_ps


def within_gate(sta_ps: float, ngspice_ps: float) -> bool:
    return abs(error_pct(sta_ps, ngspice_ps)) <= 100.0 * PATH_SHARE


# ----------------------------------------------------------------------
# Logic and sensitising vectors
# ----------------------------------------------------------------------

def evaluate(netlist: Netlist, library: Library, levels: dict[str, int]) -> dict[str, int]:
    """Every net's level for levels on the input ports."""
    values = dict(levels)
    values.update(CONSTANTS)
    waiting = list(netlist.instances)
    while waiting:
        done = []
        for instance in waiting:
            cell = library.cells[instance.cell]
            nets = {pin: instance.pins[pin] for pin in cell.inputs}
            if all(net in values for net in nets.values()):
                pin_levels = {pin: values[net] for pin, net in nets.items()}
                for output in cell.outputs:
                    values[instance.pins[output]] = logic.parse(cell.pins[output].function).evaluate(pin_levels)
                done.append(instance)
        if not done:
            raise PathError(f"the mapped netlist has a loop or an undriven net at {waiting[0].name}")
        waiting = [instance for instance in waiting if instance not in done]
    return values


def path_nets(netlist: Netlist, path: StaPath) -> list[tuple[str, str]]:
    """Each net along the path with the edge OpenSTA gives it."""
    instances = {instance.name: instance for instance in netlist.instances}
    nets = [(path.startpoint, path.start_edge)]
    for stage in path.stages:
        instance = instances.get(stage.instance)
        if instance is None:
            raise PathError(f"OpenSTA's path names {stage.instance}, which the mapped netlist lacks")
        if instance.pins[stage.from_pin] != nets[-1][0] or stage.from_edge != nets[-1][1]:
            raise PathError(f"OpenSTA's path enters {stage.instance}/{stage.from_pin} off the net before it")
        nets.append((instance.pins[stage.to_pin], stage.to_edge))
    if nets[-1] != (path.endpoint, path.end_edge):
        raise PathError(f"OpenSTA's path ends on {nets[-1]}, not on {path.endpoint} {path.end_edge}")
    return nets


def sensitising_vectors(netlist: Netlist, library: Library, path: StaPath) -> list[dict[str, int]]:
    """Side inputs under which the start edge travels the whole path, each net with its own edge.

    An empty list means a false path.
    """
    nets = path_nets(netlist, path)
    others = [port for port in netlist.inputs if port != path.startpoint]
    before = 0 if path.start_edge == "rise" else 1
    vectors = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        side = dict(zip(others, bits))
        first = evaluate(netlist, library, {**side, path.startpoint: before})
        second = evaluate(netlist, library, {**side, path.startpoint: 1 - before})
        if all((first[net], second[net]) == ((0, 1) if edge == "rise" else (1, 0)) for net, edge in nets):
            vectors.append(side)
    return vectors


def first_true_path(netlist: Netlist, library: Library, paths: Sequence[StaPath]) -> tuple[int, StaPath, list[dict]]:
    """OpenSTA's worst path that some vector sensitises, with how many worse ones are false."""
    for number, path in enumerate(paths):
        vectors = sensitising_vectors(netlist, library, path)
        if vectors:
            return number, path, vectors
    raise PathError(f"none of OpenSTA's {len(paths)} worst paths with {library.name} is sensitised by any "
                    f"input vector")


# ----------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------

def net_nodes(netlist: Netlist) -> dict[str, str]:
    nets = {*netlist.inputs, *netlist.outputs,
            *(net for instance in netlist.instances for net in instance.pins.values() if net not in CONSTANTS)}
    nodes = {net: node(net) for net in sorted(nets)}
    if len(set(nodes.values())) != len(nodes):
        raise PathError("two nets of the mapped netlist give one ngspice node name")
    return nodes


def supply_ports(kit) -> tuple[list[str], str, str]:
    """The kit's supply ports, and the ports that ties to 1 and 0 join."""
    ports = list(kit.supplies)
    high = [port for port in ports if kit.supplies[port] == kit.vdd_v]
    low = [port for port in ports if kit.supplies[port] == 0]
    if not high or not low:
        raise PathError(f"kit {kit.name} names no supply at {kit.vdd_v} V or at 0 V")
    return ports, node(high[0]), node(low[0])


def spice_netlist(kit, netlist: Netlist, cell_netlists: Path) -> str:
    """The mapped adder as a subcircuit over the aged cell netlists the sweep simulated."""
    nodes = net_nodes(netlist)
    ports, high, low = supply_ports(kit)
    ties = {HIGH: high, LOW: low}
    lines = [f"* {netlist.top} mapped by cinder-shift onto the aged cell netlists below; do not edit", ""]
    for cell in sorted({instance.cell for instance in netlist.instances}):
        path = cell_netlists / f"{cell}.sp"
        if not path.is_file():
            raise PathError(f"{path} not found; run cinder-shift netlist or sweep first")
        lines += [path.read_text().rstrip(), ""]
    signals = [nodes[net] for net in netlist.inputs + netlist.outputs]
    lines.append(f".subckt {netlist.top} {' '.join(signals + [node(port) for port in ports])}")
    for instance in netlist.instances:
        words = []
        for port in subckt_ports(cell_netlists / f"{instance.cell}.sp", instance.cell):
            if port in kit.supplies:
                words.append(node(port))
            elif port in instance.pins:
                net = instance.pins[port]
                words.append(ties[net] if net in CONSTANTS else nodes[net])
            else:
                raise PathError(f"{instance.name}: port {port} of {instance.cell} is neither a supply nor connected")
        lines.append(f"X{node(instance.name)} {' '.join(words)} {instance.cell}")
    lines += [f".ends {netlist.top}", ""]
    return "\n".join(lines)


@dataclass(frozen=True)
class PathTimeline:
    cross_s: float     # input threshold crossing of the start edge
    stop_s:  float
    step_s:  float


def path_timeline(thresholds: Thresholds, slew_s: float, rising: bool, arrival_s: float) -> PathTimeline:
    if not arrival_s > 0:
        raise PathError(f"OpenSTA arrival {arrival_s * 1e12:.4g} ps is not positive, so no window follows it")
    window_s = math.ceil(round(arrival_s / ARRIVAL_GRID_S, 9)) * ARRIVAL_GRID_S
    edge = thresholds.edge_s(slew_s, rising)
    cross = LEAD_S + thresholds.edge_lead_s(slew_s, rising)
    stop = LEAD_S + edge + SETTLE_S + SETTLE_ARRIVALS * window_s
    return PathTimeline(cross, stop, window_s / POINTS_PER_PATH)


def netlist_file(netlist: Netlist) -> str:
    return f"{netlist.top}.sp"


def arc_name(path: StaPath) -> str:
    return f"{node(path.startpoint)}_to_{node(path.endpoint)}"


def render_path_deck(kit, netlist: Netlist, path: StaPath, vectors: Sequence[tuple[int, dict]],
                     dvth_v: float) -> tuple[str, set[tuple]]:
    """One tran a vector at the library's shift; the deck and its expected result keys.

    The deck names neither the library nor a folder, and it includes the
    mapped netlist from its own run folder, so one simulation made for
    another library or in another build has the same cache key.
    """
    thresholds = Thresholds.from_kit(kit)
    vdd_v = kit.vdd_v
    nodes = net_nodes(netlist)
    ports, _, _ = supply_ports(kit)
    rising_in = path.start_edge == "rise"
    rising_out = path.end_edge == "rise"
    slew_s, load_f = path.input_slew_ps * 1e-12, OUTPUT_LOAD_FF * 1e-15
    times = path_timeline(thresholds, slew_s, rising_in, path.arrival_ps * 1e-12)
    start, end = nodes[path.startpoint], nodes[path.endpoint]
    arc = arc_name(path)
    fields = dict(cell=netlist.top, arc=arc, i=0, j=0, dvth_v="$dvth_v")

    # thresholds
    level_in = (thresholds.input_rise if rising_in else thresholds.input_fall) * vdd_v
    level_out = (thresholds.output_rise if rising_out else thresholds.output_fall) * vdd_v
    lower = (thresholds.lower_rise if rising_out else thresholds.lower_fall) * vdd_v
    upper = (thresholds.upper_rise if rising_out else thresholds.upper_fall) * vdd_v
    first, second = (lower, upper) if rising_out else (upper, lower)
    edge_in, edge_out = path.start_edge, path.end_edge

    body = [f"foreach dvth_v {shift_text(dvth_v)}", "alterparam dvth_pmos = $dvth_v", "reset",
            f"save v({start}) v({end})"]
    expected = set()
    for number, side in vectors:
        body.append(f"* vector {number}: " + " ".join(f"{port}={level}" for port, level in side.items()))
        for port in netlist.inputs:
            if port == path.startpoint:
                points = edge_sum(0 if rising_in else 1, [Edge(times.cross_s, slew_s, rising_in)], thresholds, vdd_v)
                points.append((times.stop_s, points[-1][1]))
            else:
                points = [(0.0, side[port] * vdd_v), (times.stop_s, side[port] * vdd_v)]
            body.append(f"alter @vin_{nodes[port]}[pwl] = [ {pwl_text(points)} ]")
        body += [
            f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}",
            f"meas tran d{number} trig v({start}) val={level_in:.6g} {edge_in}=1 "
            f"targ v({end}) val={level_out:.6g} {edge_out}=LAST",
            f"meas tran t{number} trig v({end}) val={first:.6g} {edge_out}=LAST "
            f"targ v({end}) val={second:.6g} {edge_out}=LAST",
            result_echo(kind="path", state=number, edge=edge_out, first=f"$&d{number}", second=f"$&t{number}", **fields),
            f"meas tran va{number} find v({end}) at={LEAD_S / 2:.6e}",
            f"meas tran vb{number} find v({end}) at={times.stop_s - times.step_s:.6e}",
            result_echo(kind="settle", state=number, edge=edge_out, first=f"$&va{number}", second=f"$&vb{number}",
                        **fields),
            "destroy all",
        ]
        for kind in ("path", "settle"):
            expected.add(result_key(kind, arc, number, edge_out, 0, 0, dvth_v))
    body.append("end")

    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {kit.supplies[port]:.6g}" for port in ports]
    sources = [f"Vin_{nodes[port]} {nodes[port]} 0 pwl(0 0 1 0)" for port in netlist.inputs]
    loads = [f"Cload_{nodes[port]} {nodes[port]} 0 {load_f:.6e}" for port in netlist.outputs]
    deck = render_template("path.sp", {
        "deck":          f"{netlist.top} {arc}",
        "transients":    len(vectors),
        "path":          path.text(),
        "models":        "\n".join(kit.model_lines),
        "netlist":       netlist_file(netlist),
        "temperature_c": f"{kit.temperature_c:g}",
        "options":       PATH_OPTIONS,
        "nodes":         " ".join([nodes[port] for port in netlist.inputs + netlist.outputs]
                                  + [node(port) for port in ports]),
        "top":           netlist.top,
        "supplies":      "\n".join(supplies),
        "sources":       "\n".join(sources),
        "loads":         "\n".join(loads),
        "blocks":        "\n".join(body),
    })
    return deck, expected


# ----------------------------------------------------------------------
# Mappings of one library
# ----------------------------------------------------------------------

def left_out_cells(library: Library) -> list[str]:
    """Cells the library's provenance lists as left out."""
    return re.findall(r"^Left out: (\S+),", library.left_out_text, flags=re.MULTILINE)


def configuration(library: Library) -> str:
    """The sign-off configuration a library's cells stand under.

    A library whose cells, held or left out, are all on the CI sample's
    list is the CI sample's, and any other is a full library.
    """
    if library.kit not in CONFIGURATIONS:
        raise PathError(f"{library.path}: kit {library.kit} has no sign-off configuration")
    full, sample = CONFIGURATIONS[library.kit]
    named = set(library.cells) | set(left_out_cells(library))
    return sample if named <= set(ci_sample(library.kit)) else full


def pending_row(library: Library, cell: str) -> str:
    return f"{configuration(library)}:liberty:{cell}/*/present"


def no_ci_sample(library: Library, source: str) -> dict:
    """A library holding none of the CI sample's mapping cells: each cell and its pending row.

    Every such cell must be listed as left out, because only a cell left
    out stands on the pending list.
    """
    cells = ci_sample_mapping_cells(library.kit)
    unlisted = [cell for cell in cells if cell not in left_out_cells(library)]
    if unlisted:
        raise PathError(f"{library.path} holds none of the CI sample's cells {', '.join(cells)}, and its "
                        f"provenance does not list {', '.join(unlisted)} as left out")
    return {"source": source, "kit": library.kit, "library": library.name, "dvth_v": library.dvth_v,
            "cells": cells, "pending": [pending_row(library, cell) for cell in cells]}


def plan_mappings(library: Library, source: str) -> tuple[list[tuple[str, tuple[str, ...] | None]], dict | None]:
    """The mappings a library is timed on, each with its cells, and its entry where the CI sample's has no row.

    Where the CI sample's cells that the library holds give the rules of
    its own mapping, one netlist serves both. A library without a complete
    set, whose every CI sample's mapping cell was left out, is timed on
    neither.
    """
    held = tuple(cell for cell in ci_sample_mapping_cells(library.kit) if cell in library.cells)
    try:
        own = map_rules(library.kit, library)
    except MappingError:
        listed = left_out_cells(library)
        if held or any(cell not in listed for cell in ci_sample_mapping_cells(library.kit)):
            raise
        return [], no_ci_sample(library, source)
    if not held:
        return [(OWN, None)], no_ci_sample(library, source)
    sample = map_rules(library.kit, library, held)
    if sample.rules == own.rules:
        return [(BOTH, None)], None
    return [(OWN, None), (CI_SAMPLE, held)], None


def work_folder(build: Path, library: Library, mapping: str) -> Path:
    folder = build / "paths" / library.name
    return folder / CI_FOLDER if mapping == CI_SAMPLE else folder


def deck_stem(library: Library, mapping: str) -> str:
    return f"{library.name}_{CI_FOLDER}" if mapping == CI_SAMPLE else library.name


# ----------------------------------------------------------------------
# One library
# ----------------------------------------------------------------------

@dataclass
class PathTiming:
    source:       str          # the library as given, a path or a name with its build
    library:      Library
    rules:        MapRules
    netlist:      Netlist
    sta:          StaPath
    table_ps:     float
    worst_ps:     float
    false_paths:  int
    side_inputs:  list[dict] = field(default_factory=list)
    vectors:      int = 0
    ngspice_ps:   float = 0.0
    fastest_ps:   float = 0.0
    worst_vector: dict = field(default_factory=dict)
    mapping:      str = OWN
    edge:         str = ""     # the kit's input edge, ramp, declared or measured
    sessions:     dict = field(default_factory=dict)   # sessions run, and read from each cache folder

    @property
    def label(self) -> str:
        return f"{self.source}, {MAPPING_LABELS[self.mapping]}"

    @property
    def dvth_mv(self) -> float:
        return round(self.library.dvth_v * 1000, 3)

    @property
    def error_pct(self) -> float:
        return error_pct(self.sta.arrival_ps, self.ngspice_ps)

    @property
    def passed(self) -> bool:
        return within_gate(self.sta.arrival_ps, self.ngspice_ps)

    @property
    def table_difference_ps(self) -> float:
        return self.table_ps - self.sta.arrival_ps

    @property
    def path_cells(self) -> list[str]:
        return sorted({stage.cell for stage in self.sta.stages})

    def row(self) -> dict:
        """The figures of the report and the record."""
        counts: dict[str, int] = {}
        for instance in self.netlist.instances:
            counts[instance.cell] = counts.get(instance.cell, 0) + 1
        return {"label": self.label, "source": self.source, "mapping": self.mapping, "kit": self.library.kit,
                "edge": self.edge, "library": self.library.name, "dvth_v": self.library.dvth_v,
                "cells": sorted(self.library.cells), "gates": self.rules.gates, "full_adder": self.rules.full_adder,
                "cell_counts": counts, "sta_ps": self.sta.arrival_ps, "worst_ps": self.worst_ps,
                "false_paths": self.false_paths, "table_ps": self.table_ps, "ngspice_ps": self.ngspice_ps,
                "fastest_ps": self.fastest_ps, "vectors": self.vectors, "worst_vector": self.worst_vector,
                "error_pct": self.error_pct, "passed": self.passed, "path": self.sta.text(),
                "path_ends": f"{self.sta.startpoint} {self.sta.start_edge} to {self.sta.endpoint} {self.sta.end_edge}",
                "stages": len(self.sta.stages), "path_cells": self.path_cells}


def time_library(kit, path: Path, build: Path, source: str) -> tuple[list[PathTiming], dict | None]:
    """Each mapping, OpenSTA, the first true path and its table sum, before any ngspice run.

    Gives the library's entry too where the CI sample's mapping has no row.
    """
    library = read_library(path)
    if library.kit != kit.name:
        raise PathError(f"{path} was written for {library.kit}, not {kit.name}")
    plan, absent = plan_mappings(library, source)
    timings = []
    for mapping, cells in plan:
        folder = work_folder(build, library, mapping)
        netlist = map_adder(library, folder, cells=cells)
        paths = run_sta(library, folder / f"{ADDER_TOP}.v", ADDER_TOP, INPUT_SLEW_PS, OUTPUT_LOAD_FF,
                        folder / "sta.txt", PATHS_REPORTED)
        false_paths, sta, vectors = first_true_path(netlist, library, paths)
        stages = table_sum(library, netlist, sta, INPUT_SLEW_PS * 1e-12, OUTPUT_LOAD_FF * 1e-15)
        table_ps = sum(stage.delay_s for stage in stages) * 1e12
        timings.append(PathTiming(source, library, map_rules(library.kit, library, cells), netlist, sta, table_ps,
                                  paths[0].arrival_ps, false_paths, vectors, mapping=mapping))
    return timings, absent


def path_sessions(kit, timing: PathTiming, build: Path) -> list[Session]:
    """The path's decks, one a chunk of vectors, each with the mapped netlist in its run folder.

    The folders follow the library's name and the mapping alone, so a
    library written after its candidate was timed finds every run in the
    cache.
    """
    library, netlist = timing.library, timing.netlist
    text = spice_netlist(kit, netlist, build / "netlists")
    folder = work_folder(build, library, timing.mapping)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / netlist_file(netlist)).write_text(text)
    vectors = list(enumerate(timing.side_inputs))
    size = kit.session_transients
    sessions = []
    for chunk_number, start in enumerate(range(0, len(vectors), size)):
        chunk = vectors[start:start + size]
        name = f"{deck_stem(library, timing.mapping)}_{chunk_number}"
        run_dir = build / "runs" / "paths" / name
        run_dir.mkdir(parents=True, exist_ok=True)
        (run_dir / netlist_file(netlist)).write_text(text)
        deck, expected = render_path_deck(kit, netlist, timing.sta, chunk, library.dvth_v)
        sessions.append(Session(name, deck, (run_dir / netlist_file(netlist)).resolve(), run_dir, expected,
                                len(chunk)))
    return sessions


def simulate_path(kit, timing: PathTiming, build: Path, read_from: Sequence[Path] = ()) -> PathTiming:
    """Every sensitising vector of OpenSTA's path in ngspice; the slowest is the path delay.

    A session found in this build's cache or in one of read_from is not run.
    """
    path = timing.sta
    vectors = list(enumerate(timing.side_inputs))
    delays = {}
    thresholds = Thresholds.from_kit(kit)
    for session in path_sessions(kit, timing, build):
        outcome = run_session(session, kit, build / "cache", read_from=read_from)
        source = "run" if outcome.cache_folder is None else str(outcome.cache_folder)
        timing.sessions[source] = timing.sessions.get(source, 0) + 1
        settled = {result.state: result for result in outcome.results if result.kind == "settle"}
        for result in outcome.results:
            if result.kind != "path":
                continue
            check_run(result.state, result.first, settled[result.state], path, thresholds, kit.vdd_v, session.name)
            delays[result.state] = result.first
    worst = max(delays, key=lambda number: delays[number])
    timing.edge = thresholds.shape.source
    timing.vectors = len(vectors)
    timing.ngspice_ps = delays[worst] * 1e12
    timing.fastest_ps = min(delays.values()) * 1e12
    timing.worst_vector = dict(vectors[worst][1])
    return timing


def check_run(number: int, delay_s: float, settle, path: StaPath, thresholds: Thresholds, vdd_v: float,
              where: str) -> None:
    """The endpoint starts and ends on its rails, and the delay is positive."""
    before, after = (0.0, vdd_v) if path.end_edge == "rise" else (vdd_v, 0.0)
    margin = SETTLED_SHARE * vdd_v
    if abs(settle.first - before) > margin or abs(settle.second - after) > margin:
        raise PathError(f"{where}: vector {number}: {path.endpoint} goes from {settle.first:.4g} V to "
                        f"{settle.second:.4g} V, not from {before:g} V to {after:g} V")
    if not delay_s > 0:
        raise PathError(f"{where}: vector {number}: path delay {delay_s:.4g} s is not positive")


def run_caches(builds: Sequence[Path], kit_names: Sequence[str]) -> dict[str, list[Path]]:
    """Each kit's cache folder in every other build whose path runs are read."""
    builds = [Path(other) for other in builds]
    caches = {name: [other / name / "cache" for other in builds] for name in kit_names}
    for other in builds:
        for folder in [other] + [other / name / "cache" for name in kit_names]:
            if not folder.is_dir():
                raise PathError(f"{folder} not found, so no path run can be read from it; run cinder-shift --build "
                                f"{other} paths first")
    return caches


def session_counts(timings: Sequence[PathTiming]) -> str:
    """Path sessions run in ngspice and read from each cache."""
    counts: dict[str, int] = {}
    for timing in timings:
        for source, count in timing.sessions.items():
            counts[source] = counts.get(source, 0) + count
    ran = counts.pop("run", 0)
    read = "".join(f", {count} read from {source}" for source, count in sorted(counts.items()))
    return f"path sessions: {ran + sum(counts.values())}, {ran} run in ngspice{read}"


def time_all(kits: dict, work: Sequence[tuple[Path, Path, str]], jobs: int,
             read_from: Sequence[Path] = ()) -> tuple[list[PathTiming], list[dict]]:
    """Mappings and OpenSTA for every (library, kit build, source), then ngspice on jobs threads.

    read_from names other builds whose path runs are read from each kit's
    cache there. Gives the timings and the entries of libraries without a
    CI sample's row.
    """
    libraries = [read_library(path) for path, _, _ in work]
    for (path, _, _), library in zip(work, libraries):
        if library.kit not in kits:
            raise PathError(f"{path}: kit {library.kit} is not known")
    caches = run_caches(read_from, sorted({library.kit for library in libraries}))

    planned, absent = [], []
    for (path, build, source), library in zip(work, libraries):
        timings, missing = time_library(kits[library.kit], path, build, source)
        planned += [(timing, build) for timing in timings]
        if missing is not None:
            absent.append(missing)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as threads:
        futures = [threads.submit(simulate_path, kits[timing.library.kit], timing, build,
                                  caches[timing.library.kit]) for timing, build in planned]
        return [future.result() for future in futures], absent


# ----------------------------------------------------------------------
# Record: candidate libraries timed before write
# ----------------------------------------------------------------------

RECORD      = "paths.json"
RECORD_KEYS = ("kit", "fit_hash", "holdout_hash", "rows", "no_ci_sample")
ROW_KEYS    = ("label", "source", "mapping", "kit", "edge", "library", "dvth_v", "sta_ps", "ngspice_ps", "table_ps",
               "error_pct", "passed", "path", "path_ends", "stages", "path_cells")
ABSENT_KEYS = ("source", "kit", "library", "dvth_v", "cells", "pending")


def record_keys(folder: Path) -> dict[str, str]:
    for name in ("fit.json", "holdout.json"):
        if not (folder / name).is_file():
            raise PathError(f"{folder / name} not found; run cinder-shift fit and holdout first")
    return {"fit_hash": file_hash(folder / "fit.json"), "holdout_hash": file_hash(folder / "holdout.json")}


def candidate(kit, folder: Path, dvth_v: float) -> Path:
    """The library write would make at this shift, before any timed-path verdict."""
    database = json.loads((folder / "fit.json").read_text())
    text, cells = write_library(kit, database, dvth_v, f"cinder-shift paths (candidate at {dvth_v:g} V)", True,
                                cells_left_out(folder, database), fit_hash=file_hash(folder / "fit.json"))
    path = folder / "paths" / "candidates" / f"{library_name(kit, dvth_v)}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def record_paths(kits: Sequence, build: Path, jobs: int, read_from: Sequence[Path] = ()) -> list[dict]:
    """Times each kit's candidate libraries at the gate's shifts on both mappings; one paths.json a kit.

    Gives the records written.
    """
    work, keys = [], {}
    for kit in kits:
        folder = build / kit.name
        keys[kit.name] = record_keys(folder)
        for shift_mv in GATE_SHIFTS_MV:
            path = candidate(kit, folder, shift_mv / 1000)
            work.append((path, folder, f"{library_name(kit, shift_mv / 1000)} ({build})"))
    timings, absent = time_all({kit.name: kit for kit in kits}, work, jobs, read_from)
    records = []
    for kit in kits:
        record = {"kit": kit.name, "build": str(build), **keys[kit.name],
                  "rows": [timing.row() for timing in timings if timing.library.kit == kit.name],
                  "no_ci_sample": [entry for entry in absent if entry["kit"] == kit.name]}
        (build / kit.name / RECORD).write_text(json.dumps(record, indent=1) + "\n")
        records.append(record)
    return records


def load_record(folder: Path) -> dict | None:
    """paths.json, or None where no timed path was recorded."""
    path = folder / RECORD
    if not path.is_file():
        return None
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise PathError(f"{path} is not JSON: {problem}") from None
    if not isinstance(record, dict) or any(key not in record for key in RECORD_KEYS):
        raise PathError(f"{path} lacks one of {', '.join(RECORD_KEYS)}; run cinder-shift paths again")
    for name, keys in (("rows", ROW_KEYS), ("no_ci_sample", ABSENT_KEYS)):
        entries = record[name]
        if not isinstance(entries, list) or any(not isinstance(entry, dict) or any(key not in entry for key in keys)
                                                for entry in entries):
            raise PathError(f"{path}: an entry of {name} lacks one of {', '.join(keys)}; run cinder-shift paths again")
    return record


def miss_reason(row: dict) -> str:
    where = " on the CI sample's mapping" if row["mapping"] == CI_SAMPLE else ""
    return (f"its timed path misses the {PATH_SHARE:.0%} gate at {row['dvth_v'] * 1000:g} mV{where}, ngspice "
            f"{row['ngspice_ps']:.2f} ps against OpenSTA {row['sta_ps']:.2f} ps ({row['error_pct']:+.2f}%) from "
            f"{row['path_ends']} through {row['stages']} cells")


def path_left_out(folder: Path, dvth_v: float) -> tuple[dict[str, str], str | None]:
    """Cells whose timed path missed at this shift, and a warning where the record is stale."""
    record = load_record(folder)
    if record is None:
        return {}, f"no timed path is recorded in {folder / RECORD}"
    try:
        current = record_keys(folder)
    except PathError as error:
        return {}, str(error)
    if {key: record[key] for key in current} != current:
        return {}, f"{folder / RECORD} belongs to another fit or held-out run; its verdicts are not used"
    left_out = {}
    for row in record["rows"]:
        if round(row["dvth_v"], 6) == round(dvth_v, 6) and not row["passed"]:
            for cell in row["path_cells"]:
                left_out.setdefault(cell, miss_reason(row))
    return left_out, None


# ----------------------------------------------------------------------
# Gate on written libraries
# ----------------------------------------------------------------------

@dataclass
class Checked:
    timings:      list[PathTiming]
    left_out:     list[str]      # libraries not timed, with the miss that left their cells out
    no_ci_sample: list[dict] = field(default_factory=list)


def check_shifts(libraries: Sequence[Library]) -> None:
    """Each library family, one stem in one folder, is given at every shift of the gate."""
    families: dict[str, set[float]] = {}
    for library in libraries:
        family = f"{library.kit} {Path(library.path).parent / library.stem}"
        families.setdefault(family, set()).add(round(library.dvth_v * 1000, 3))
    for family, shifts in families.items():
        missing = [value for value in GATE_SHIFTS_MV if value not in shifts]
        if missing:
            raise PathError(f"{family}: no library at {', '.join(f'{value} mV' for value in missing)}; the gate "
                            f"times every library at {', '.join(str(value) for value in GATE_SHIFTS_MV)} mV")


def recorded_miss(library: Library, build: Path) -> str | None:
    """Why a written library is not timed: its cells were left out after a recorded miss.

    The library must name the miss among its left-out cells, and the kit's
    paths.json, made from the same fit, must hold it.
    """
    if "its timed path misses" not in library.left_out_text:
        return None
    record = load_record(build / library.kit)
    if record is None:
        raise PathError(f"{library.path} leaves cells out for a timed-path miss, but {build / library.kit / RECORD} "
                        f"is missing")
    if record["kit"] != library.kit:
        raise PathError(f"{build / library.kit / RECORD} records kit {record['kit']}, not {library.kit}")
    if record["fit_hash"] != library.fit_hash:
        raise PathError(f"{library.path} was written from fit {library.fit_hash}, but {build / library.kit / RECORD} "
                        f"belongs to fit {record['fit_hash']}")
    rows = [row for row in record["rows"] if round(row["dvth_v"], 6) == round(library.dvth_v, 6) and not row["passed"]]
    named = set(re.findall(r"Left out: (\S+), its timed path misses", library.left_out_text))
    recorded = {cell for row in rows for cell in row["path_cells"]}
    if not rows or not named <= recorded:
        raise PathError(f"{library.path} leaves {', '.join(sorted(named))} out for a timed-path miss that "
                        f"{build / library.kit / RECORD} does not hold")
    return f"{library.path}: not timed, {', '.join(rows[0]['path_cells'])} left out: {miss_reason(rows[0])}"


def check_libraries(kits: dict, paths: Sequence[Path], build: Path, jobs: int,
                    read_from: Sequence[Path] = ()) -> Checked:
    """Times every written library on both mappings; one whose cells were left out is named instead."""
    if not paths:
        raise PathError("no library given")
    libraries = [read_library(path) for path in paths]
    check_shifts(libraries)
    names = [(library.kit, library.name) for library in libraries]
    if len(set(names)) != len(names):
        raise PathError("two libraries of one name share the work folders of one build; check each folder "
                        "of libraries in a run of its own")
    work, left_out, unmapped = [], [], []
    for path, library in zip(paths, libraries):
        if library.kit not in kits:
            raise PathError(f"{path}: kit {library.kit} is not known")
        note = recorded_miss(library, build)
        try:
            plan, absent = plan_mappings(library, str(path))
        except MappingError:
            if note is None:
                raise
            plan, absent = [], None
        if plan:
            work.append((Path(path), build / library.kit, str(path)))
            continue
        left_out.append(note or f"{path}: not timed, {'; '.join(library.left_out_text.splitlines())}")
        if absent is not None:
            unmapped.append(absent)
    timings, absent = time_all(kits, work, jobs, read_from)
    return Checked(timings, left_out, unmapped + absent)


def gate_problems(rows: Sequence[dict]) -> list[str]:
    problems = []
    for row in rows:
        if not row["passed"]:
            problems.append(f"{row['label']}: ngspice {row['ngspice_ps']:.3f} ps against OpenSTA "
                            f"{row['sta_ps']:.3f} ps, {row['error_pct']:+.2f}%, past {PATH_SHARE:.0%}")
        if abs(row["table_ps"] - row["sta_ps"]) > SUM_TOLERANCE_PS:
            problems.append(f"{row['label']}: table sum {row['table_ps']:.3f} ps against OpenSTA "
                            f"{row['sta_ps']:.3f} ps, past {SUM_TOLERANCE_PS} ps")
    return problems


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def tool_version(command: list[str]) -> str:
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise PathError(f"{command[0]} is not on PATH") from None
    text = (done.stdout + done.stderr).strip()
    return text.splitlines()[0] if text else "unknown"


def short_cell(cell: str) -> str:
    return next((cell[len(prefix):] for prefix in CELL_PREFIXES.values() if cell.startswith(prefix)), cell)


def short_path(text: str) -> str:
    for prefix in CELL_PREFIXES.values():
        text = text.replace(prefix, "")
    return text


def edge_words(rows: Sequence[dict]) -> str:
    """Each kit's input edge, as the rows record it."""
    kits: dict[str, set[str]] = {}
    for row in rows:
        kits.setdefault(row["kit"], set()).add(row["edge"])
    parts = []
    for kit, edges in kits.items():
        unknown = sorted(edge for edge in edges if edge not in EDGE_WORDS)
        if unknown:
            raise PathError(f"a row of {kit} records input edge {unknown[0]!r}, which is not known")
        parts.append(" and ".join(EDGE_WORDS[edge] for edge in sorted(edges)) + f" for {kit}")
    return ", ".join(parts)


def ci_sample_words(kits: Sequence[str]) -> str:
    return ", ".join(" and ".join(short_cell(cell) for cell in ci_sample_mapping_cells(kit)) + f" on {kit}"
                     for kit in kits)


def absent_note(entry: dict) -> str:
    """A library without a CI sample's row, with the pending row of each cell left out."""
    cells = ", ".join(f"{cell} ({row})" for cell, row in zip(entry["cells"], entry["pending"]))
    return f"{entry['source']}: no row of the CI sample's mapping, its cells left out and pending: {cells}"


def report_lines(rows: Sequence[dict], jobs: int, absent: Sequence[dict] = ()) -> list[str]:
    version = next((line.strip(" *") for line in ngspice_version().splitlines() if "ngspice-" in line), "unknown")
    run = [("Written (UTC)", datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")),
           ("Commit", commit()),
           ("ngspice", version),
           ("OpenSTA", tool_version(["sta", "-version"])),
           ("Yosys", tool_version(["yosys", "-V"])),
           ("Input slew, every input port", f"{INPUT_SLEW_PS:g} ps"),
           ("Output load, every output port", f"{OUTPUT_LOAD_FF:g} fF"),
           ("OpenSTA paths searched for a true one", str(PATHS_REPORTED)),
           ("Parallel ngspice runs", str(jobs))]
    kits = list(dict.fromkeys([row["kit"] for row in rows] + [entry["kit"] for entry in absent]))

    mapping_rows, path_rows, sum_rows, vector_rows = [], [], [], []
    for row in rows:
        mv = f"{row['dvth_v'] * 1000:g}"
        where = f"{row['source']} | {row['mapping']}"
        counts = ", ".join(f"{count} {short_cell(cell)}" for cell, count in sorted(row["cell_counts"].items()))
        mapping_rows.append(f"| {where} | {', '.join(row['gates'])} | "
                            f"{'yes' if row['full_adder'] else 'no'} | {counts} |")
        path_rows.append(f"| {where} | {mv} | {row['sta_ps']:.3f} | {row['ngspice_ps']:.3f} | "
                         f"{row['error_pct']:+.2f} | {short_path(row['path'])} |")
        sum_rows.append(f"| {where} | {mv} | {row['sta_ps']:.3f} | {row['table_ps']:.3f} | "
                        f"{row['table_ps'] - row['sta_ps']:+.4f} |")
        vector_rows.append(f"| {where} | {mv} | {row['false_paths']} | {row['worst_ps']:.3f} | "
                           f"{row['vectors']} | {row['fastest_ps']:.3f} | {row['ngspice_ps']:.3f} | "
                           f"{' '.join(f'{port}={level}' for port, level in row['worst_vector'].items())} |")
    timed = {row["source"] for row in rows}
    absent_rows = [f"| {entry['source']} | {entry['dvth_v'] * 1000:g} | "
                   f"{'yes' if entry['source'] in timed else 'no'} | {short_cell(cell)} | {pending} |"
                   for entry in absent for cell, pending in zip(entry["cells"], entry["pending"])]
    absent_lines = (["Every library holds some of the CI sample's cells, so each is timed on both mappings."]
                    if not absent_rows else
                    ["The libraries below hold none of the CI sample's cells, so they have no row of its mapping. "
                     "Each cell left out stands on the pending list under the row given.", "",
                     "| LIBRARY | dVth (mV) | own mapping timed | cell left out | pending row |",
                     "|---|---:|---|---|---|", *absent_rows])
    misses = [row for row in rows if not row["passed"]]
    sum_misses = [row for row in rows if abs(row["table_ps"] - row["sta_ps"]) > SUM_TOLERANCE_PS]
    verdict = (f"Every path delay in ngspice lies within {PATH_SHARE:.0%} of OpenSTA's." if not misses else
               f"{len(misses)} of {len(rows)} paths miss the {PATH_SHARE:.0%} gate: "
               + ", ".join(f"{row['label']} ({row['error_pct']:+.2f}%)" for row in misses)
               + ". write leaves the cells of a missed path, on either mapping, out of the library at that shift, "
                 "and each stands on the pending list with its error.")
    sum_verdict = (f"Every table sum lies within {SUM_TOLERANCE_PS} ps of OpenSTA's arrival." if not sum_misses else
                   f"{len(sum_misses)} table sums differ from OpenSTA's arrival by more than {SUM_TOLERANCE_PS} ps.")

    return [
        "# Timed paths of the mapped adder", "",
        "<!-- Generated by `cinder-shift paths`; do not edit. -->", "",
        "Each kit's library, as write would make it at 0, 50 and 155 mV, maps adders/adder4.v, a 4-bit "
        "ripple-carry adder, in Yosys with `abc -g` and techmap rules built from the cells that library "
        "holds. Every library is timed on its own mapping, onto every cell it holds, and on the CI sample's "
        f"mapping, onto those of the CI sample's cells that it holds ({ci_sample_words(kits)}) by the same "
        "rules, because its own mapping can miss the chain that shows a cell's error. OpenSTA times each "
        "mapped netlist with the library and reports its worst paths. The worst path that some input vector "
        "sensitises is built from the aged cell netlists that the sweep simulated. ngspice drives its input "
        f"port with the kit's input edge at the same {INPUT_SLEW_PS:g} ps slew ({edge_words(rows)}), while "
        "the other inputs hold a vector under which the edge travels the whole path, every net with the edge "
        "OpenSTA gives it. Every such vector is simulated and the slowest is the path delay, because "
        "OpenSTA's tables hold the largest value over a group's side states. Every output port carries the "
        "same load in both. A library named with (build) belongs to the full build, which write puts in "
        "lib/, and one named with (build/ci) to the CI sample, which CI builds afresh and lib/ci keeps.", "",
        "## 1. Run", "",
        "The report was made by `cinder-shift paths` with the tools and settings below.", "",
        "| Item | Value |", "|---|---|", *(f"| {name} | {value} |" for name, value in run), "",
        "## 2. Mapping", "",
        "The gate list that `abc -g` maps to, whether full adders are extracted onto fa_1, and the cells of "
        "the mapped netlist are given below for each library and mapping. Where the CI sample's cells that a "
        "library holds give the rules of its own mapping, the two are one netlist, timed once, and its row "
        f"reads {BOTH}.", "",
        "| LIBRARY | mapping | gates | full adders | cells |", "|---|---|---|---|---|", *mapping_rows, "",
        *absent_lines, "",
        "## 3. Timed paths", "",
        f"The path delay of ngspice must lie within {PATH_SHARE:.0%} of OpenSTA's at every shift on both "
        "mappings. The error is (ngspice - OpenSTA) / OpenSTA.", "",
        "| LIBRARY | mapping | dVth (mV) | OpenSTA (ps) | ngspice (ps) | error (%) | path |",
        "|---|---|---:|---:|---:|---:|---|", *path_rows, "",
        verdict, "",
        "## 4. Table sum", "",
        "OpenSTA's arrival is computed a second time below, as the sum of the cell delays along its path "
        "looked up by table.py. Each net's transition is the largest over every arc into it, and each "
        "stage's delay is looked up at its input net's transition and its output net's pin and port "
        f"loads, as OpenSTA takes them. The sum must agree within {SUM_TOLERANCE_PS} ps.", "",
        "| LIBRARY | mapping | dVth (mV) | OpenSTA (ps) | table sum (ps) | difference (ps) |",
        "|---|---|---:|---:|---:|---:|", *sum_rows, "",
        sum_verdict, "",
        "## 5. Sensitising vectors", "",
        "A path that no input vector sensitises is false and is passed over. The table below gives the "
        "number of OpenSTA's worse paths that were false, OpenSTA's worst arrival, the vectors simulated "
        "for the path timed, the fastest and slowest ngspice delay among them and the side inputs of the "
        "slowest.", "",
        "| LIBRARY | mapping | dVth (mV) | false paths | worst arrival (ps) | vectors | fastest (ps) | "
        "slowest (ps) | slowest vector |",
        "|---|---|---:|---:|---:|---:|---:|---:|---|", *vector_rows,
    ]


def write_report(rows: Sequence[dict], out: Path, jobs: int, absent: Sequence[dict] = ()) -> None:
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(report_lines(rows, jobs, absent)).rstrip() + "\n")
