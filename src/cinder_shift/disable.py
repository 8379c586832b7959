# ----------------------------------------------------------------------
# disable.py  three-state disable definitions and their own check
# ----------------------------------------------------------------------

from __future__ import annotations

import datetime
import hashlib
import json
import math
import re
from dataclasses import asdict, dataclass
from decimal import Decimal, InvalidOperation
from pathlib import Path
from typing import Sequence

import numpy as np
from liberty.parser import parse_liberty

from . import read_json
from .capacitance import CapacitanceError, tagged_values
from .cells import CellError, capacitance_scale, time_scale
from .deck import (CHARGE_AFTER_S, LEAD_S, OPTIONS, SETTLE_OHM, SETTLE_S, DeckError, Edge, Thresholds,
                   channel_sum, channel_vectors, edge_sum, node, pwl_text, render_template)
from .kit import KitError
from .performance import commit
from .spice import SpiceError, kit_environment, ngspice_version, run_ngspice, spiceinit_text, trouble

CELL              = "ebufn_2"
STUDY_FILE        = "disable_study.json"
STUDY_RUNS        = Path("runs") / "disable_study"
CHECK_RUNS        = Path("runs") / "three_state_check"

HALF_SHARE        = 0.5          # share of VDD at which a held Z sits
SETTLED_SHARE     = 0.02         # pre-edge trace within this share of its settled value
WINDOW_AFTER_S    = 1.0e-9       # window end past the end of the enable pin's edge
STOP_AFTER_S      = 0.5e-9       # the run goes on past the window end
POINTS_PER_EDGE   = 100          # largest time step, as a share of the edge
LARGEST_STEP_S    = 5e-12
TIE_PS            = 0.01         # medians equal to this resolution tie

# D4 pulls Z to the far rail with no load capacitor. At 200 kohm, some 140
# times ebufn_2's on-resistance low (1.4 kohm) and 45 times high (4.4 kohm),
# the enabled level sits within 2.1% of its rail, and a released Z swings on
# the cell's own capacitance alone.
PULL_OHM          = 200e3

# At rest no displacement current flows, so the channel currents at Z carry
# the whole of the source's current. A device missing from the channel
# vectors shows as a larger gap.
REST_SHARE        = 1e-3

AGREEMENT_SHARE   = 0.05
AGREEMENT_FLOOR_S = 2e-12

FIXTURES          = ("half", "far", "pull", "channel")
TABLES            = ("cell_rise", "cell_fall")
TABLE_TEXT        = {"cell_rise": "0 to Z", "cell_fall": "1 to Z"}


class DisableError(Exception):
    pass


# ----------------------------------------------------------------------
# Traces
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Trace:
    time_s: np.ndarray
    value:  np.ndarray


def read_trace(path: Path) -> Trace:
    """Two columns of ngspice wrdata: time in seconds and one vector."""
    path = Path(path)
    if not path.is_file():
        raise DisableError(f"trace {path} not found")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if len(words) != 2:
                raise ValueError
            rows.append((float(words[0]), float(words[1])))
        except ValueError:
            raise DisableError(f"{path} line {number}: garbled trace line {line.strip()!r}") from None
    if len(rows) < 3:
        raise DisableError(f"{path} holds {len(rows)} points, a trace needs at least 3")
    time_s, value = np.array(rows).T
    checked(time_s, value, str(path))
    return Trace(time_s, value)


def checked(time_s, value, where: str) -> tuple[np.ndarray, np.ndarray]:
    time_s, value = np.asarray(time_s, dtype=float), np.asarray(value, dtype=float)
    if time_s.ndim != 1 or time_s.shape != value.shape or len(time_s) < 2:
        raise DisableError(f"{where}: {time_s.size} times and {value.size} values do not make a trace")
    if not (np.all(np.isfinite(time_s)) and np.all(np.isfinite(value))):
        raise DisableError(f"{where}: a trace value is not a finite number")
    if np.any(np.diff(time_s) <= 0):
        raise DisableError(f"{where}: trace times do not rise")
    return time_s, value


# ----------------------------------------------------------------------
# Definitions
# ----------------------------------------------------------------------

def release_delay(time_s, remaining, threshold: float, cross_s: float, end_s: float, start_s: float,
                  what: str) -> float:
    """Delay from cross_s to the last fall of remaining through threshold.

    remaining is 1 while the output is driven and falls towards 0 as it is
    released. The last fall is taken, so that a kick of the enable pin's
    edge through the cell does not end the delay early.
    """
    time_s, remaining = checked(time_s, remaining, what)
    if not (start_s <= cross_s <= end_s):
        raise DisableError(f"{what}: edge start, crossing and window end are out of order")

    # settled before the edge
    before = time_s < start_s
    if not np.any(before):
        raise DisableError(f"{what}: the trace holds no point before the edge starts")
    spread = float(np.max(np.abs(remaining[before] - 1)))
    if spread > SETTLED_SHARE:
        raise DisableError(f"{what}: the trace starts out of its settled state, {spread:.1%} away before the "
                           f"edge starts")

    # last fall through the threshold
    above = remaining > threshold
    if above[-1]:
        raise DisableError(f"{what}: never reached, {remaining[-1]:.3f} of the driven value at the trace's end")
    k = int(np.flatnonzero(above)[-1])
    share = (remaining[k] - threshold) / (remaining[k] - remaining[k + 1])
    found = float(time_s[k] + share * (time_s[k + 1] - time_s[k]))
    if found < start_s:
        raise DisableError(f"{what}: reached at {found * 1e12:.2f} ps, before the edge starts at "
                           f"{start_s * 1e12:.2f} ps")
    if found > end_s:
        raise DisableError(f"{what}: reached at {found * 1e12:.2f} ps, after the window ends at "
                           f"{end_s * 1e12:.2f} ps")
    return found - cross_s


def current_delay(time_s, current_a, cross_s: float, settled_a: float, end_s: float, *, start_s: float,
                  share: float, fresh_a: float | None = None) -> float:
    """Delay to the holding current falling to share of the fresh cell's settled value.

    The trace must start at settled_a, its own settled value. fresh_a is
    the fresh cell's, and settled_a stands for it when not given.
    """
    fresh_a = settled_a if fresh_a is None else fresh_a
    for name, value in (("settled", settled_a), ("fresh", fresh_a)):
        if not (math.isfinite(value) and value != 0):
            raise DisableError(f"{name} current {value!r} A is not a number other than zero")
    if (fresh_a > 0) != (settled_a > 0):
        raise DisableError(f"fresh current {fresh_a:.4g} A and settled current {settled_a:.4g} A differ in sign")
    what = f"current to {share:.0%} of {fresh_a:.4g} A"
    return release_delay(time_s, np.asarray(current_a, dtype=float) / settled_a, share * fresh_a / settled_a,
                         cross_s, end_s, start_s, what)


def voltage_delay(time_s, volts, cross_s: float, settled_v: float, end_s: float, *, start_s: float,
                  far_v: float, share: float) -> float:
    """Delay to Z moving share of the swing from its driven level towards far_v."""
    swing_v = far_v - settled_v
    if not (math.isfinite(swing_v) and swing_v != 0):
        raise DisableError(f"driven level {settled_v!r} V and far rail {far_v!r} V leave no swing")
    what = f"Z {share:.0%} of the way from {settled_v:.4g} V to {far_v:.4g} V"
    remaining = (far_v - np.asarray(volts, dtype=float)) / swing_v
    return release_delay(time_s, remaining, 1 - share, cross_s, end_s, start_s, what)


@dataclass(frozen=True)
class Timing:
    """Enable pin edge of one run."""
    start_s: float     # edge starts
    cross_s: float     # input threshold crossing
    end_s:   float     # window end
    stop_s:  float
    step_s:  float


def edge_timing(slew_s: float, thresholds: Thresholds, rising: bool = True) -> Timing:
    edge_s = thresholds.edge_s(slew_s, rising)
    end_s = LEAD_S + edge_s + WINDOW_AFTER_S
    return Timing(LEAD_S, LEAD_S + thresholds.edge_lead_s(slew_s, rising), end_s, end_s + STOP_AFTER_S,
                  min(edge_s / POINTS_PER_EDGE, LARGEST_STEP_S))


@dataclass(frozen=True)
class Definition:
    name:    str
    fixture: str      # half, far, pull or channel
    share:   float
    text:    str

    @property
    def displaced(self) -> bool:
        """A source current, which carries the displacement current of the cell's inner nodes."""
        return self.fixture in ("half", "far")

    def delay(self, trace: Trace, timing: Timing, settled: float, far_v: float, fresh: float | None = None) -> float:
        """fresh is the fresh cell's settled current, for a held fixture at a shift."""
        if self.fixture == "pull":
            return voltage_delay(trace.time_s, trace.value, timing.cross_s, settled, timing.end_s,
                                 start_s=timing.start_s, far_v=far_v, share=self.share)
        return current_delay(trace.time_s, trace.value, timing.cross_s, settled, timing.end_s,
                             start_s=timing.start_s, share=self.share, fresh_a=fresh)


DEFINITIONS = (
    Definition("D1", "half", 0.10, "Z held at VDD/2 by a source, its current down to 10% of the fresh cell's "
                                   "driven value"),
    Definition("D2", "far",  0.10, "Z held at the far rail by a source, its current down to 10%"),
    Definition("D3", "half", 0.20, "Z held at VDD/2 by a source, its current down to 20%"),
    Definition("D4", "pull", 0.10, f"Z pulled to the far rail through {PULL_OHM / 1e3:g} kohm with no load "
                                   f"capacitor, Z moved 10% of the swing from its driven level"),
    Definition("D5", "half", 0.05, "Z held at VDD/2 by a source, its current down to 5%"),
    Definition("D6", "channel", 0.10, "Z held at VDD/2 by a source, the channel current of the transistors at "
                                      "Z down to 10% of the fresh cell's driven value"),
    Definition("D7", "channel", 0.20, "Z held at VDD/2 by a source, the channel current at Z down to 20%"),
    Definition("D8", "channel", 0.05, "Z held at VDD/2 by a source, the channel current at Z down to 5%"),
)


def definition(name: str) -> Definition:
    for item in DEFINITIONS:
        if item.name == name:
            return item
    raise DisableError(f"unknown disable definition {name!r}")


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

@dataclass
class ThreeStateCell:
    name:      str
    netlist:   Path
    ports:     list[str]
    data:      str
    enable:    str
    output:    str
    inverting: bool
    supplies:  dict[str, float]

    def data_node(self, output_high: bool) -> str:
        """The held data level that drives the output high or low."""
        return "data_high" if output_high != self.inverting else "data_low"

    def ports_with(self, data: str, enable: str, output: str) -> str:
        nodes = {self.data: data, self.enable: enable, self.output: output}
        return " ".join(nodes.get(port, node(port)) for port in self.ports)


def bare_pin(text: str, where: str) -> tuple[str, bool]:
    """A function of one pin, and whether it is inverted."""
    word = text.strip()
    while word.startswith("(") and word.endswith(")"):
        word = word[1:-1].strip()
    inverted = word.startswith("!")
    name = word.lstrip("!").strip()
    if not re.fullmatch(r"\w+", name):
        raise DisableError(f"{where}: {text!r} is not one pin, which the study and the check need")
    return name, inverted


def netlist_ports(path: Path, cell: str) -> list[str]:
    if not path.is_file():
        raise DisableError(f"netlist {path} not found; run cinder-shift netlist --cell {cell} first")
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise DisableError(f"{path}: no .subckt {cell}")


def three_state_cell(kit, name: str, netlist: Path) -> ThreeStateCell:
    try:
        info = kit.cell(name)
    except KitError as error:
        raise DisableError(f"cell {name}: {error}") from None
    outputs = [pin for pin in info.pins.values() if pin.direction == "output" and pin.three_state]
    if len(outputs) != 1:
        raise DisableError(f"{info.name}: {len(outputs)} three-state outputs, the study needs one")
    output = outputs[0]
    data, inverting = bare_pin(output.function or "", f"{info.name} pin {output.name} function")
    enable, active_high = bare_pin(output.three_state or "", f"{info.name} pin {output.name} three_state")
    if active_high:
        raise DisableError(f"{info.name}: {output.name} floats while {enable} is low, the study times a rising "
                           f"enable pin")
    ports = netlist_ports(Path(netlist), info.name)
    missing = [pin for pin in (data, enable, output.name) if pin not in ports]
    if missing:
        raise DisableError(f"{netlist}: Liberty pins {missing} are not ports of {info.name}")
    supplies = {port: kit.supplies[port] for port in ports if port in kit.supplies}
    loose = [port for port in ports if port not in supplies and port not in (data, enable, output.name)]
    if loose:
        raise DisableError(f"{netlist}: ports {loose} of {info.name} are neither pins nor kit supplies")
    return ThreeStateCell(info.name, Path(netlist), ports, data, enable, output.name, inverting, supplies)


def supply_lines(cell: ThreeStateCell) -> list[str]:
    return [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in cell.supplies.items()]


def render_values(kit, cell: ThreeStateCell, dvth_v: float, options: str) -> dict[str, object]:
    return {
        "cell":          cell.name,
        "kit":           kit.name,
        "dvth_v":        f"{dvth_v:.4f}",
        "models":        "\n".join(kit.model_lines),
        "netlist":       cell.netlist.resolve(),
        "temperature_c": f"{kit.temperature_c:g}",
        "options":       options,
        "supplies":      "\n".join(supply_lines(cell)),
        "vdd_v":         f"{kit.vdd_v:.6g}",
    }


def tagged(lines: Sequence[str], tag: str, keys: Sequence[tuple[str, ...]], where: str) -> dict[tuple, float]:
    """One finite number per key from lines `TAG key... value`."""
    try:
        return tagged_values(lines, tag, keys, where)
    except CapacitanceError as error:
        raise DisableError(str(error)) from None


def run_deck(kit, deck: str, folder: Path) -> list[str]:
    try:
        run = run_ngspice(deck, folder, spiceinit_text(kit), kit_environment(kit))
    except FileNotFoundError:
        raise DisableError("ngspice is not on PATH") from None
    except SpiceError as error:
        raise DisableError(str(error)) from None
    where = str(folder / "deck.sp")
    if run.exit_code != 0:
        raise DisableError(f"{where}: ngspice exited with {run.exit_code}")
    found = trouble(run.lines)
    if found:
        raise DisableError(f"{where}: ngspice reported: {found[0]!r}")
    return run.lines


# ----------------------------------------------------------------------
# Study decks
# ----------------------------------------------------------------------

def edge_of(table: str) -> str:
    return "rise" if table == "cell_rise" else "fall"


def driven_high(table: str) -> bool:
    """cell_rise times Z released from 0, cell_fall from 1."""
    return table == "cell_fall"


def far_level(table: str) -> int:
    """The rail Z moves towards once released."""
    return 0 if driven_high(table) else 1


def instance(fixture: str, table: str) -> str:
    return f"{fixture}_{edge_of(table)}"


def probe(fixture: str, table: str) -> str:
    """The traced vector of one fixture: the holding current, Z, or the channel current at Z."""
    name = instance(fixture, table)
    return {"pull": f"v(z_{name})", "channel": f"conduct_{name}"}.get(fixture, f"i(vhold_{name})")


def fixture_lines(kit, cell: ThreeStateCell, enable_node: str) -> list[str]:
    lines = []
    for fixture in FIXTURES:
        for table in TABLES:
            name = instance(fixture, table)
            data = cell.data_node(driven_high(table))
            lines.append(f"X{name} {cell.ports_with(data, enable_node, f'z_{name}')} {cell.name}")
            if fixture == "pull":
                rail = "data_high" if far_level(table) else "0"
                lines.append(f"Rpull_{name} z_{name} {rail} {PULL_OHM:.6g}")
            else:
                hold_v = far_level(table) * kit.vdd_v if fixture == "far" else HALF_SHARE * kit.vdd_v
                lines.append(f"Vhold_{name} z_{name} 0 {hold_v:.6g}")
    return lines


def study_channels(kit, cell: ThreeStateCell) -> dict[str, tuple[str, ...]]:
    """The channel current vectors at Z of the channel fixture's instance of each table."""
    try:
        return {table: channel_vectors(kit, cell.netlist, cell.name, cell.output, f"x{instance('channel', table)}")
                for table in TABLES}
    except DeckError as error:
        raise DisableError(str(error)) from None


def trace_name(slew_index: int, fixture: str, table: str) -> str:
    return f"slew{slew_index}_{instance(fixture, table)}.txt"


def study_runs(slews_s: Sequence[float], thresholds: Thresholds, vdd_v: float, enable_node: str,
               channels: dict[str, Sequence[str]]) -> list[str]:
    lines = []
    for k, slew_s in enumerate(slews_s):
        timing = edge_timing(slew_s, thresholds)
        points = edge_sum(0, [Edge(timing.cross_s, slew_s, True)], thresholds, vdd_v)
        points.append((timing.stop_s, points[-1][1]))
        lines += [f"* slew {k}: {slew_s * 1e12:.5g} ps",
                  f"alter @vin_{enable_node}[pwl] = [ {pwl_text(points)} ]",
                  f"tran {timing.step_s / 10:.6e} {timing.stop_s:.6e} 0 {timing.step_s:.6e}"]
        lines += [f"let {probe('channel', table)} = {channel_sum(channels[table])}" for table in TABLES]
        for fixture in FIXTURES:
            for table in TABLES:
                label = f"s{k}_{instance(fixture, table)}"
                lines += [f"wrdata {trace_name(k, fixture, table)} {probe(fixture, table)}",
                          f"meas tran {label} find {probe(fixture, table)} at={timing.start_s / 2:.6e}",
                          f"echo SETTLED {k} {fixture} {edge_of(table)} $&{label}"]
        lines.append("destroy all")
    return lines


def render_study(kit, cell: ThreeStateCell, slews_s: Sequence[float], thresholds: Thresholds,
                 options: str = OPTIONS) -> str:
    enable_node = node(cell.enable)
    channels = study_channels(kit, cell)
    saved = [f"v({enable_node})"] + [probe(fixture, table) for fixture in FIXTURES for table in TABLES
                                     if fixture != "channel"]
    saved += [vector for table in TABLES for vector in channels[table]]
    return render_template("disable_study.sp", {
        **render_values(kit, cell, 0.0, options),
        "transients": len(slews_s),
        "enable":     enable_node,
        "fixtures":   "\n".join(fixture_lines(kit, cell, enable_node)),
        "saved":      " ".join(saved),
        "runs":       "\n".join(study_runs(slews_s, thresholds, kit.vdd_v, enable_node, channels)),
    })


# ----------------------------------------------------------------------
# The kit's tables
# ----------------------------------------------------------------------

def kit_grid(kit, cell: str, enable: str, output: str) -> tuple[list[float], list[float]]:
    """index_1 (s) and index_2 (F) of the kit's disable group, as kit.py reads them."""
    info = kit.cell(cell)
    timings = [timing for timing in info.timings if timing.pin == output and timing.related_pin == enable
               and timing.timing_type == "three_state_disable" and "cell_rise" in timing.tables]
    if len(timings) != 1:
        raise DisableError(f"{kit.liberty_path}: {len(timings)} {enable} three_state_disable groups on "
                           f"{cell} pin {output}, expected one")
    table = timings[0].tables["cell_rise"]
    if table.index_2 is None:
        raise DisableError(f"{kit.liberty_path}: {cell} disable cell_rise has no index_2")
    try:
        seconds, farads = time_scale(kit), capacitance_scale(kit)
    except CellError as error:
        raise DisableError(str(error)) from None
    return [value * seconds for value in table.index_1], [value * farads for value in table.index_2]


def group_tables(cell_group, output: str, related: str, timing_type: str, kinds: Sequence[str],
                 where: str) -> dict[str, tuple[np.ndarray, np.ndarray, np.ndarray]]:
    """index_1, index_2 and values of each named table of one timing group, in the file's units."""
    pins = [pin for pin in cell_group.get_groups("pin") if str(pin.args[0]).strip('"') == output]
    if len(pins) != 1:
        raise DisableError(f"{where}: {len(pins)} pins named {output}")
    groups = [timing for timing in pins[0].get_groups("timing")
              if str(timing.get("related_pin", "")).strip('"') == related
              and str(timing.get("timing_type") or "combinational").strip('"') == timing_type]
    if len(groups) != 1:
        raise DisableError(f"{where}: {len(groups)} {related} to {output} {timing_type} groups, expected one")
    tables = {}
    for kind in kinds:
        found = groups[0].get_groups(kind)
        if len(found) != 1:
            raise DisableError(f"{where}: the {related} to {output} {timing_type} group has {len(found)} {kind} "
                               f"tables")
        try:
            index_1 = np.asarray(found[0].get_array("index_1"), dtype=float)[0]
            index_2 = np.asarray(found[0].get_array("index_2"), dtype=float)[0]
            values = np.asarray(found[0].get_array("values"), dtype=float)
        except Exception:
            raise DisableError(f"{where}: {related} to {output} {timing_type} {kind} is not a readable "
                               f"two-axis table") from None
        if values.shape != (len(index_1), len(index_2)) or not np.all(np.isfinite(values)):
            raise DisableError(f"{where}: {related} to {output} {timing_type} {kind} values of shape "
                               f"{values.shape} on a {len(index_1)} by {len(index_2)} index")
        tables[kind] = (index_1, index_2, values)
    return tables


def kit_tables(kit, cell: ThreeStateCell, index_1_s: Sequence[float], index_2_f: Sequence[float]
               ) -> dict[str, np.ndarray]:
    """The kit's fresh disable tables in seconds, read for comparison only."""
    tables = group_tables(kit.shipped_cell(cell.name), cell.output, cell.enable, "three_state_disable", TABLES,
                          f"{kit.liberty_path}: cell {cell.name}")
    seconds, farads = time_scale(kit), capacitance_scale(kit)
    found = {}
    for kind, (index_1, index_2, values) in tables.items():
        if not (np.allclose(index_1 * seconds, index_1_s, rtol=1e-6) and
                np.allclose(index_2 * farads, index_2_f, rtol=1e-6)):
            raise DisableError(f"{kit.liberty_path}: {cell.name} disable {kind} lies on other index points")
        found[kind] = values * seconds
    return found


# ----------------------------------------------------------------------
# Comparison and choice
# ----------------------------------------------------------------------

def table_errors(own_s: Sequence[float], kit_s: np.ndarray, index_1_s: Sequence[float],
                 index_2_f: Sequence[float]) -> dict:
    """A load-free value per slew against every load of that row of the kit's table."""
    own = np.asarray(own_s, dtype=float)
    kit = np.asarray(kit_s, dtype=float)
    if kit.shape != (len(index_1_s), len(index_2_f)) or own.shape != (len(index_1_s),):
        raise DisableError(f"{own.size} own values do not fit a kit table of shape {kit.shape}")
    if np.any(kit == 0):
        raise DisableError("the kit's table holds a zero, against which no relative error is defined")
    error_ps = np.abs(own[:, None] - kit) * 1e12
    error_pct = 100 * np.abs(own[:, None] - kit) / np.abs(kit)
    i, j = np.unravel_index(int(np.argmax(error_ps)), error_ps.shape)
    return {
        "median_ps":    float(np.median(error_ps)),
        "median_pct":   float(np.median(error_pct)),
        "worst_ps":     float(error_ps[i, j]),
        "worst_pct":    float(error_pct[i, j]),
        "worst_slew_s": float(index_1_s[i]),
        "worst_load_f": float(index_2_f[j]),
        "errors_ps":    error_ps.ravel().tolist(),
    }


def both_tables(rows: dict[str, dict]) -> dict:
    """Median and worst over the entries of both tables."""
    errors = [value for table in TABLES for value in rows[table]["errors_ps"]]
    return {"median_ps": float(np.median(errors)), "worst_ps": float(max(errors))}


def choose(overall: dict[str, dict]) -> str:
    """The definition free of displacement current with the lowest median error over both tables; at a tie
    the lower worst."""
    free = {name: rows for name, rows in overall.items() if not definition(name).displaced}
    if not free:
        raise DisableError("no definition free of displacement current to choose from")
    return min(free, key=lambda name: (round(free[name]["median_ps"] / TIE_PS), free[name]["worst_ps"]))


def study_summary(delays: dict[str, dict[str, Sequence[float]]], kit_s: dict[str, np.ndarray],
                  index_1_s: Sequence[float], index_2_f: Sequence[float]) -> dict:
    """The grid, the kit's tables, each definition's delays and errors, and the choice."""
    comparison = {}
    for name in delays:
        rows = {table: table_errors(delays[name][table], kit_s[table], index_1_s, index_2_f) for table in TABLES}
        comparison[name] = {**rows, "both": both_tables(rows)}
    return {
        "index_1_s":   list(index_1_s),
        "index_2_f":   list(index_2_f),
        "kit_s":       {table: np.asarray(kit_s[table]).tolist() for table in TABLES},
        "definitions": {name: {**asdict(definition(name)), "delay_s": {table: list(delays[name][table])
                                                                       for table in TABLES}} for name in delays},
        "comparison":  comparison,
        "chosen":      choose({name: rows["both"] for name, rows in comparison.items()}),
    }


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def netlist_hash(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def at_rest(held_a: float, channel_a: float, where: str) -> None:
    """Fails unless the channel currents at Z carry the held source's current before the edge."""
    if abs(abs(channel_a) - abs(held_a)) > REST_SHARE * abs(held_a):
        raise DisableError(f"{where}: channel current {abs(channel_a):.6g} A at rest is not the held source's "
                           f"{abs(held_a):.6g} A within {REST_SHARE:.1%}, so the channel vectors miss a device "
                           f"at the output or name another")


def study_delays(folder: Path, lines: list[str], slews_s: Sequence[float], thresholds: Thresholds,
                 vdd_v: float) -> tuple[dict, dict]:
    """Each definition's delay per table and slew, and the settled value of each fixture."""
    where = str(folder / "deck.sp")
    keys = [(str(k), fixture, edge_of(table)) for k in range(len(slews_s)) for fixture in FIXTURES
            for table in TABLES]
    settled = tagged(lines, "SETTLED", keys, where)
    for k, slew_s in enumerate(slews_s):
        for table in TABLES:
            at_rest(settled[(str(k), "half", edge_of(table))], settled[(str(k), "channel", edge_of(table))],
                    f"{where}: {table} at slew {slew_s * 1e12:.4g} ps")
    delays = {item.name: {table: [] for table in TABLES} for item in DEFINITIONS}
    for k, slew_s in enumerate(slews_s):
        timing = edge_timing(slew_s, thresholds)
        for item in DEFINITIONS:
            for table in TABLES:
                value = settled[(str(k), item.fixture, edge_of(table))]
                trace = read_trace(folder / trace_name(k, item.fixture, table))
                try:
                    delay = item.delay(trace, timing, value, far_level(table) * vdd_v)
                except DisableError as error:
                    raise DisableError(f"{item.name} {table} at slew {slew_s * 1e12:.4g} ps: {error}") from None
                delays[item.name][table].append(delay)
    levels = {fixture: {edge_of(table): [settled[(str(k), fixture, edge_of(table))] for k in range(len(slews_s))]
                        for table in TABLES} for fixture in FIXTURES}
    return delays, levels


def run_study(kit, build: Path, cell: str = CELL, options: str = OPTIONS) -> Path:
    """Every definition on the fresh cell over the kit's grid, against the kit's tables.

    build is the kit's build folder (build/sky130A), which holds the netlist.
    """
    name = kit.cell_name(cell)
    netlist = Path(build) / "netlists" / f"{name}.sp"
    three_state = three_state_cell(kit, name, netlist)
    thresholds = Thresholds.from_kit(kit)
    index_1_s, index_2_f = kit_grid(kit, name, three_state.enable, three_state.output)
    kit_s = kit_tables(kit, three_state, index_1_s, index_2_f)

    folder = Path(build) / STUDY_RUNS
    try:
        deck = render_study(kit, three_state, index_1_s, thresholds, options)
    except DeckError as error:
        raise DisableError(str(error)) from None
    lines = run_deck(kit, deck, folder)
    delays, levels = study_delays(folder, lines, index_1_s, thresholds, kit.vdd_v)

    version = ngspice_version().strip().splitlines()
    record = {
        "kit":            kit.name,
        "cell":           name,
        "data":           three_state.data,
        "enable":         three_state.enable,
        "output":         three_state.output,
        "netlist":        str(netlist),
        "netlist_sha256": netlist_hash(netlist),
        "date_utc":       datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"),
        "commit":         commit(),
        "ngspice":        next((line.strip("* ").strip() for line in version if "ngspice" in line), version[0]),
        "options":        options,
        "dvth_v":         0.0,
        "vdd_v":          kit.vdd_v,
        "pull_ohm":       PULL_OHM,
        "settled":        levels,
        **study_summary(delays, kit_s, index_1_s, index_2_f),
    }
    path = Path(build) / STUDY_FILE
    path.write_text(json.dumps(record, indent=1) + "\n")
    return path


def load_study(path: Path) -> dict:
    record = read_json(Path(path), DisableError, "run cinder-shift disable-study first")
    try:
        for key in ("kit", "cell", "data", "enable", "output", "date_utc", "ngspice", "vdd_v", "definitions",
                    "comparison", "chosen", "index_1_s", "index_2_f", "kit_s", "pull_ohm", "settled"):
            if key not in record:
                raise DisableError(f"{path} lacks {key}")
        slews = len(record["index_1_s"])
        for name, item in record["definitions"].items():
            for table in TABLES:
                values = item["delay_s"][table]
                if len(values) != slews or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                     for value in values):
                    raise DisableError(f"{path}: {name} {table} does not hold a number a slew")
            for table in (*TABLES, "both"):
                row = record["comparison"][name][table]
                if not all(math.isfinite(row[key]) for key in ("median_ps", "worst_ps")):
                    raise DisableError(f"{path}: {name} {table} errors are not numbers")
        if record["chosen"] not in record["definitions"]:
            raise DisableError(f"{path}: chosen definition {record['chosen']!r} was not studied")
    except (KeyError, TypeError, AttributeError) as error:
        raise DisableError(f"{path}: garbled study, {type(error).__name__} {error}") from None
    return record


# ----------------------------------------------------------------------
# Report section
# ----------------------------------------------------------------------

def row_spreads(record: dict) -> tuple[float, float, str, float]:
    """Along the kit's rows: the largest spread from the second load on (ps), and the largest step
    from the first load to the second (ps) with its table and slew (s)."""
    rows = [(table, slew_s, row) for table in TABLES
            for slew_s, row in zip(record["index_1_s"], record["kit_s"][table])]
    spread_ps = max(1e12 * (max(row[1:]) - min(row[1:])) for _, _, row in rows)
    table, slew_s, row = max(rows, key=lambda item: abs(item[2][1] - item[2][0]))
    return spread_ps, 1e12 * abs(row[1] - row[0]), table, slew_s


def reason(record: dict, chosen: str) -> str:
    both = {name: rows["both"] for name, rows in record["comparison"].items()}
    displaced = [name for name in both if definition(name).displaced]
    free = [name for name in both if name not in displaced]
    ranked = sorted(free, key=lambda name: (round(both[name]["median_ps"] / TIE_PS), both[name]["worst_ps"]))
    runner = next(name for name in ranked if name != chosen)
    tied = round(both[chosen]["median_ps"] / TIE_PS) == round(both[runner]["median_ps"] / TIE_PS)
    return (f"{', '.join(displaced)} time a source's own current, which also carries the displacement current "
            f"of the cell's inner nodes. That current steps where the {record['enable']} ramp ends, and where "
            f"the step carries the current through its level the delay follows the ramp's end, so the choice is "
            f"among {', '.join(free)}. "
            f"{chosen} is chosen for the sweep's disable tables, because its median error over both tables, "
            f"{both[chosen]['median_ps']:.1f} ps, is the lowest of those {len(free)} definitions"
            + (f" and ties with {runner}'s, whose worst error is larger "
               f"({both[runner]['worst_ps']:.1f} ps against {both[chosen]['worst_ps']:.1f} ps)." if tied else
               f" (next {runner} with {both[runner]['median_ps']:.1f} ps), with a worst error of "
               f"{both[chosen]['worst_ps']:.1f} ps."))


def study_lines(record: dict) -> list[str]:
    """reports/reference.md lines of the disable study."""
    slews = record["index_1_s"]
    spread_ps, step_ps, step_table, step_slew_s = row_spreads(record)
    named = [name for name in record["definitions"] if definition(name).fixture == "channel"]
    channel_names = " and ".join([", ".join(named[:-1]), named[-1]] if len(named) > 1 else named)
    lines = [
        f"The three_state_disable tables of {record['cell']} ({record['enable']} rising releases "
        f"{record['output']}) were timed on the fresh cell at each of the kit's {len(slews)} index_1 slews "
        f"({', '.join(f'{value * 1e12:.4g}' for value in slews)} ps), from the {record['enable']} input "
        f"threshold crossing, under the definitions below. cell_rise is {record['output']} going from 0 to Z "
        f"({record['data']} = 0), cell_fall from 1 to Z ({record['data']} = 1).", "",
        *(f"- {name}: {item['text']}." for name, item in record["definitions"].items()), "",
        f"A held definition does not depend on the load, because the source fixes {record['output']}, so it "
        f"was run once per slew and that value is compared with all {len(record['index_2_f'])} values of the "
        f"row of the kit's table. D4 hangs no load capacitor and is compared in the same way. From the second "
        f"load on, each row of the kit's tables stays within {spread_ps:.1f} ps, so past the first load the "
        f"kit's values do not follow the load, which no pull resistor with the load reproduces. The first load "
        f"differs from the second by up to {step_ps:.1f} ps ({step_table} at {step_slew_s * 1e12:.4g} ps). "
        f"The resistor of D4 is {record['pull_ohm'] / 1e3:g} kohm, large against the driver, so the enabled "
        f"level sits within {pull_offset_pct(record):.1f}% of VDD from its rail. {channel_names} add the magnitudes "
        f"of the channel currents ([id]) of the transistors whose drain or source is {record['output']}, in a "
        f"copy of the held fixture.", "",
        "The errors against the kit's fresh tables are below, as |own - kit|, with the slew of the worst "
        "error.", "",
        "| Definition | Table | median (ps) | median (%) | worst (ps) | worst (%) | worst at slew (ps) |",
        "|---|---|---:|---:|---:|---:|---:|",
    ]
    for name in record["definitions"]:
        for table in TABLES:
            row = record["comparison"][name][table]
            lines.append(f"| {name} | {table} ({TABLE_TEXT[table]}) | {row['median_ps']:.1f} | "
                         f"{row['median_pct']:.1f} | {row['worst_ps']:.1f} | {row['worst_pct']:.1f} | "
                         f"{row['worst_slew_s'] * 1e12:.4g} |")
    return lines + ["", reason(record, record["chosen"])]


def pull_offset_pct(record: dict) -> float:
    """The enabled level's largest distance from its rail under the pull resistor, in % of VDD."""
    vdd_v = record["vdd_v"]
    levels = record["settled"]["pull"]
    return 100 * max(max(abs(value) for value in levels["rise"]),
                     max(abs(vdd_v - value) for value in levels["fall"])) / vdd_v


# ----------------------------------------------------------------------
# Written library
# ----------------------------------------------------------------------

# The sweep's decks time a disable by D6, which this check repeats its own way
SWEEP_DEFINITION  = "D6"
LEVEL_SHARE       = 0.05         # enable and data outputs settle within this share of their rails
TIME_UNITS_S      = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}
LOAD_UNITS_F      = {"pf": 1e-12, "ff": 1e-15}
CHECKS            = ("disable_rise", "disable_fall", "enable_rise", "data_fall")
TRAN_VALUES       = ("enable_rise", "data_fall", "settled_rise", "settled_fall", "held_rise", "held_fall",
                     "enable_before", "enable_after",
                     "data_before", "data_after")
FRESH_VALUES      = ("fresh_rise", "fresh_fall")      # the fresh cell's channel currents, echoed by the template
CHECK_VALUES      = (*TRAN_VALUES, *FRESH_VALUES)
EDGES             = ("rise", "fall")
OFF_DATA          = (0, 1)       # data levels of the driver-off instances

_COMMENT          = re.compile(r"/\*.*?\*/", re.DOTALL)
_SHIFT_NAME       = re.compile(r"_(\d+)mV$")
_SHIFT_TEXT       = re.compile(r"dVth ([0-9.eE+-]+) (mV|V)\b")


@dataclass(frozen=True)
class Point:
    """One value of a written table at one index point, in seconds and farads."""
    group:      str
    table:      str
    slew_s:     float
    load_f:     float       # index_2, the whole net load
    external_f: float       # load hung in the deck, the index less the pin's own
    value_s:    float

    @property
    def name(self) -> str:
        return f"{self.group} {self.table}"


def library_shift_v(name: str, comments: str, where: str) -> float:
    """dVth from the library name's _NNNmV suffix or its comment; both must agree where both give it."""
    found = []
    match = _SHIFT_NAME.search(name)
    if match:
        found.append(int(match.group(1)) / 1000)
    match = _SHIFT_TEXT.search(comments)
    if match:
        try:
            value = float(match.group(1))
        except ValueError:
            raise DisableError(f"{where}: dVth {match.group(1)!r} in the comment is not a number") from None
        found.append(value / 1000 if match.group(2) == "mV" else value)
    if not found:
        raise DisableError(f"{where}: neither the library name {name!r} nor its comment gives dVth")
    if len(found) == 2 and abs(found[0] - found[1]) > 1e-9:
        raise DisableError(f"{where}: the name gives dVth {found[0]:g} V and the comment {found[1]:g} V")
    if not (math.isfinite(found[0]) and found[0] >= 0):
        raise DisableError(f"{where}: dVth {found[0]!r} V is not a shift")
    return round(found[0], 6)


def library_units(library, where: str) -> tuple[float, float]:
    time_unit = str(library.get("time_unit") or "").strip('"').lower()
    if time_unit not in TIME_UNITS_S:
        raise DisableError(f"{where}: time_unit {time_unit!r} is not understood")
    load_unit = library.get("capacitive_load_unit")
    try:
        farads = float(load_unit[0]) * LOAD_UNITS_F[str(load_unit[1]).strip('"').lower()]
    except (TypeError, ValueError, IndexError, KeyError):
        raise DisableError(f"{where}: capacitive_load_unit {load_unit!r} is not understood") from None
    return TIME_UNITS_S[time_unit], farads


def written_number(pin_group, name: str, where: str) -> Decimal | None:
    """A capacitance attribute as written, in the file's unit, or None where the pin has none."""
    value = pin_group.get(name)
    if value is None:
        return None
    try:
        found = Decimal(str(value).strip('"'))
    except InvalidOperation:
        raise DisableError(f"{where}: {name} {value!r} is not a number") from None
    if not (found.is_finite() and found >= 0):
        raise DisableError(f"{where}: {name} {value!r} is not a capacitance")
    return found


def last_digit(value: Decimal) -> Decimal:
    """One unit of the last written digit."""
    return Decimal(1).scaleb(value.as_tuple().exponent)


def pin_capacitance(pin_group, edge: str, farads: float, where: str) -> float:
    """The pin's own capacitance a rising or falling net sees, as OpenSTA takes it."""
    for name in (f"{edge}_capacitance", "capacitance"):
        found = written_number(pin_group, name, where)
        if found is not None:
            return float(found) * farads
    raise DisableError(f"{where}: no {edge}_capacitance or capacitance")


def table_point(group: str, table: str, grid: tuple, seconds: float, farads: float, own_f: float | None) -> Point:
    """The middle index_1 slew at the first index_2 load, or the first load above the pin's own."""
    index_1, index_2, values = grid
    i = len(index_1) // 2
    if own_f is None:
        j, external_f = 0, 0.0
    else:
        above = [k for k, load in enumerate(index_2) if load * farads > own_f]
        if not above:
            raise DisableError(f"{group} {table}: no index_2 point lies above the output's own "
                               f"{own_f * 1e15:.4g} fF")
        j = above[0]
        external_f = index_2[j] * farads - own_f
    return Point(group, table, float(index_1[i] * seconds), float(index_2[j] * farads), external_f,
                 float(values[i, j] * seconds))


def library_cell(path: Path, cell: ThreeStateCell) -> tuple[float, float, float, object, str]:
    """dVth, the time and load units, and the cell's group of a written library."""
    path = Path(path)
    if not path.is_file():
        raise DisableError(f"library {path} not found")
    text = path.read_text()
    try:
        library = parse_liberty(_COMMENT.sub(" ", text))
    except Exception as error:
        raise DisableError(f"{path}: liberty-parser failed: {error}") from None
    name = str(library.args[0]).strip('"') if library.args else ""
    comments = " ".join(_COMMENT.findall(text) + [str(library.get("comment") or "")])
    dvth_v = library_shift_v(name, comments, str(path))
    seconds, farads = library_units(library, str(path))

    cells = [group for group in library.get_groups("cell") if str(group.args[0]).strip('"') == cell.name]
    if len(cells) != 1:
        raise DisableError(f"{path}: {len(cells)} cells named {cell.name}, expected one")
    return dvth_v, seconds, farads, cells[0], f"{path}: cell {cell.name}"


def output_pin(cell_group, output: str, where: str):
    pins = [pin for pin in cell_group.get_groups("pin") if str(pin.args[0]).strip('"') == output]
    if len(pins) != 1:
        raise DisableError(f"{where}: {len(pins)} pins named {output}")
    return pins[0]


def read_points(path: Path, cell: ThreeStateCell) -> tuple[float, dict[str, Point]]:
    """dVth and the four checked values of a written library."""
    dvth_v, seconds, farads, cell_group, where = library_cell(path, cell)
    pin = output_pin(cell_group, cell.output, where)
    rise_f = pin_capacitance(pin, "rise", farads, f"{where} pin {cell.output}")
    fall_f = pin_capacitance(pin, "fall", farads, f"{where} pin {cell.output}")

    disable = group_tables(cell_group, cell.output, cell.enable, "three_state_disable", TABLES, where)
    enable = group_tables(cell_group, cell.output, cell.enable, "three_state_enable", ("cell_rise",), where)
    data = group_tables(cell_group, cell.output, cell.data, "combinational", ("cell_fall",), where)
    released = f"{cell.enable} to {cell.output} three_state_disable"
    points = {
        "disable_rise": table_point(released, "cell_rise", disable["cell_rise"], seconds, farads, None),
        "disable_fall": table_point(released, "cell_fall", disable["cell_fall"], seconds, farads, None),
        "enable_rise":  table_point(f"{cell.enable} to {cell.output} three_state_enable", "cell_rise",
                                    enable["cell_rise"], seconds, farads, rise_f),
        "data_fall":    table_point(f"{cell.data} to {cell.output}", "cell_fall", data["cell_fall"], seconds,
                                    farads, fall_f),
    }
    if points["disable_rise"].slew_s != points["disable_fall"].slew_s:
        raise DisableError(f"{where}: the disable cell_rise and cell_fall tables lie on other index points")
    return dvth_v, points


@dataclass(frozen=True)
class PinCapacitance:
    """A written capacitance of the three-state output for one edge."""
    pin:     str
    enable:  str
    data:    str
    edge:    str
    slew_s:  float      # smallest index_1 of the pin's tables, which the sweep drives the pin with
    value_f: float

    @property
    def name(self) -> str:
        return f"{self.pin} {self.edge}_capacitance"


def smallest_slew(pin_group, seconds: float, where: str) -> float:
    slews = []
    for timing in pin_group.get_groups("timing"):
        for table in timing.groups:
            if table.get("index_1") is None:
                continue
            try:
                slews += np.asarray(table.get_array("index_1"), dtype=float).ravel().tolist()
            except Exception:
                raise DisableError(f"{where}: {table.group_name} index_1 is not a row of numbers") from None
    if not slews:
        raise DisableError(f"{where}: no table gives an index_1 slew to drive the pin with")
    slew_s = min(slews) * seconds
    if not (math.isfinite(slew_s) and slew_s > 0):
        raise DisableError(f"{where}: smallest index_1 slew {slew_s!r} s is not a slew")
    return slew_s


def read_capacitances(path: Path, cell: ThreeStateCell) -> dict[str, PinCapacitance]:
    """The output's written rise and fall capacitance, whose mean its capacitance must be."""
    _, seconds, farads, cell_group, where = library_cell(path, cell)
    pin = output_pin(cell_group, cell.output, where)
    where = f"{where} pin {cell.output}"
    written = {}
    for name in ("rise_capacitance", "fall_capacitance", "capacitance"):
        written[name] = written_number(pin, name, where)
        if written[name] is None:
            raise DisableError(f"{where}: no {name}")

    # The writer rounds the mean of the unrounded values, so the written
    # mean may differ by half a last digit of each of the three.
    rise, fall, both = written["rise_capacitance"], written["fall_capacitance"], written["capacitance"]
    mean = (rise + fall) / 2
    allowed = last_digit(both) / 2 + (last_digit(rise) + last_digit(fall)) / 4
    if abs(both - mean) > allowed:
        raise DisableError(f"{where}: capacitance {both} is not the mean {mean} of rise_capacitance and "
                           f"fall_capacitance within the written digits")

    slew_s = smallest_slew(pin, seconds, where)
    return {edge: PinCapacitance(cell.output, cell.enable, cell.data, edge, slew_s,
                                 float(written[f"{edge}_capacitance"]) * farads) for edge in EDGES}


# ----------------------------------------------------------------------
# Check deck
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    pwl:     str
    timing:  Timing


def stimulus(slew_s: float, rising: bool, thresholds: Thresholds, vdd_v: float, stop_s: float) -> Stimulus:
    timing = edge_timing(slew_s, thresholds, rising)
    points = edge_sum(0 if rising else 1, [Edge(timing.cross_s, slew_s, rising)], thresholds, vdd_v)
    points.append((stop_s, points[-1][1]))
    return Stimulus(pwl_text(points), timing)


def check_stop_s(points: dict[str, Point], capacitances: dict[str, PinCapacitance], thresholds: Thresholds) -> float:
    """The end of the run: the disable's window, or a loaded output settled."""
    stops = [edge_timing(points["disable_rise"].slew_s, thresholds).stop_s]
    stops += [edge_timing(item.slew_s, thresholds, item.edge == "rise").stop_s for item in capacitances.values()]
    for key in ("enable_rise", "data_fall"):
        edge_s = thresholds.edge_s(points[key].slew_s, False)
        stops.append(LEAD_S + 2 * edge_s + SETTLE_S + SETTLE_OHM * points[key].external_f)
    return max(stops)


def off_instance(level: int, edge: str) -> str:
    return f"off_{level}_{edge}"


def render_check(kit, cell: ThreeStateCell, points: dict[str, Point], capacitances: dict[str, PinCapacitance],
                 dvth_v: float, library: Path, thresholds: Thresholds, options: str = OPTIONS) -> tuple[str, Timing]:
    vdd_v = kit.vdd_v
    stop_s = check_stop_s(points, capacitances, thresholds)
    released = stimulus(points["disable_rise"].slew_s, True, thresholds, vdd_v, stop_s)
    enabled = stimulus(points["enable_rise"].slew_s, False, thresholds, vdd_v, stop_s)
    data_rising = cell.inverting
    data = stimulus(points["data_fall"].slew_s, data_rising, thresholds, vdd_v, stop_s)
    driven = {edge: stimulus(capacitances[edge].slew_s, edge == "rise", thresholds, vdd_v, stop_s) for edge in EDGES}
    step_s = min(edge.timing.step_s for edge in (released, enabled, data, *driven.values()))

    # delays from the input thresholds, settled levels before and after
    input_fall, input_rise = thresholds.input_fall * vdd_v, thresholds.input_rise * vdd_v
    output_rise, output_fall = thresholds.output_rise * vdd_v, thresholds.output_fall * vdd_v
    data_edge, data_level = ("rise", input_rise) if data_rising else ("fall", input_fall)
    before_s, after_s = LEAD_S / 2, stop_s - step_s
    measures = [
        f"meas tran enable_rise trig v(enable) val={input_fall:.6g} fall=1 targ v(z_enable) "
        f"val={output_rise:.6g} rise=1",
        f"meas tran data_fall trig v(data) val={data_level:.6g} {data_edge}=1 targ v(z_data) "
        f"val={output_fall:.6g} fall=1",
        f"meas tran settled_rise find conduct_rise at={before_s:.6e}",
        f"meas tran settled_fall find conduct_fall at={before_s:.6e}",
        f"meas tran held_rise find i(vsense_rise) at={before_s:.6e}",
        f"meas tran held_fall find i(vsense_fall) at={before_s:.6e}",
        f"meas tran enable_before find v(z_enable) at={before_s:.6e}",
        f"meas tran enable_after find v(z_enable) at={after_s:.6e}",
        f"meas tran data_before find v(z_data) at={before_s:.6e}",
        f"meas tran data_after find v(z_data) at={after_s:.6e}",
    ]
    measures += [f"echo CHECK {name} $&{name}" for name in TRAN_VALUES]

    # output driven with its driver off, at each data level
    off = {}
    for edge in EDGES:
        off[f"off_{edge}_pwl"] = driven[edge].pwl
        for level in OFF_DATA:
            name = off_instance(level, edge)
            off[f"{name}_nodes"] = cell.ports_with("data_high" if level else "data_low", "data_high", f"z_{name}")
    sensed = " ".join(f"i(vsense_{off_instance(level, edge)})" for edge in EDGES for level in OFF_DATA)
    channel = {edge: channel_vectors(kit, cell.netlist, cell.name, cell.output, f"xdisable_{edge}") for edge in EDGES}

    deck = render_template("three_state_check.sp", {
        **render_values(kit, cell, dvth_v, options),
        "library":            Path(library).name,
        "disable_pwl":        released.pwl,
        "hold_v":             f"{HALF_SHARE * vdd_v:.6g}",
        "disable_rise_nodes": cell.ports_with(cell.data_node(False), "disable", "z_disable_rise"),
        "disable_fall_nodes": cell.ports_with(cell.data_node(True), "disable", "z_disable_fall"),
        "enable_pwl":         enabled.pwl,
        "enable_nodes":       cell.ports_with(cell.data_node(True), "enable", "z_enable"),
        "enable_load_f":      f"{points['enable_rise'].external_f:.6e}",
        "data_pwl":           data.pwl,
        "data_nodes":         cell.ports_with("data", "data_low", "z_data"),
        "data_load_f":        f"{points['data_fall'].external_f:.6e}",
        **off,
        "saved":              " ".join(["v(disable) v(enable) v(data) v(z_enable) v(z_data) i(vsense_rise)",
                                            "i(vsense_fall)", *channel["rise"], *channel["fall"], sensed]),
        "conduct_rise":       channel_sum(channel["rise"]),
        "conduct_fall":       channel_sum(channel["fall"]),
        "step_s":             f"{step_s / 10:.6e}",
        "stop_s":             f"{stop_s:.6e}",
        "max_step_s":         f"{step_s:.6e}",
        "measures":           "\n".join(measures),
    })
    return deck, released.timing


def settled_levels(values: dict[str, float], vdd_v: float) -> list[str]:
    """Problems with the enable and data outputs' levels before and after their edges."""
    expected = {"enable_before": 0.0, "enable_after": vdd_v, "data_before": vdd_v, "data_after": 0.0}
    return [f"{name.replace('_', ' ')} at {values[name]:.4g} V, not within {LEVEL_SHARE:.0%} of {level:g} V"
            for name, level in expected.items() if abs(values[name] - level) > LEVEL_SHARE * vdd_v]


@dataclass(frozen=True)
class ChargeWindow:
    start_s: float
    end_s:   float
    swing_v: float     # swing the edge crosses within the window


def charge_window(slew_s: float, rising: bool, thresholds: Thresholds, vdd_v: float) -> ChargeWindow:
    """The sweep's window: from the edge's start to CHARGE_AFTER_S past the end of a ramp of its slew."""
    window_s = float(thresholds.charge_window_s(slew_s, rising)) + CHARGE_AFTER_S
    start_s = edge_timing(slew_s, thresholds, rising).start_s
    return ChargeWindow(start_s, start_s + window_s, vdd_v * thresholds.share_after_s(slew_s, rising, window_s))


def window_charge(trace: Trace, window: ChargeWindow, what: str) -> float:
    """Trapezoid integral of a current over the window, its ends interpolated."""
    time_s, current_a = checked(trace.time_s, trace.value, what)
    if time_s[0] > window.start_s or time_s[-1] < window.end_s:
        raise DisableError(f"{what}: the trace from {time_s[0] * 1e12:.4g} to {time_s[-1] * 1e12:.4g} ps does not "
                           f"cover the window from {window.start_s * 1e12:.4g} to {window.end_s * 1e12:.4g} ps")
    inside = (time_s > window.start_s) & (time_s < window.end_s)
    times = np.concatenate(([window.start_s], time_s[inside], [window.end_s]))
    return float(np.trapezoid(np.interp(times, time_s, current_a), times))


def trace_capacitance(trace: Trace, window: ChargeWindow, what: str) -> float:
    return abs(window_charge(trace, window, what)) / window.swing_v


def own_capacitances(folder: Path, cell: ThreeStateCell, windows: dict[str, ChargeWindow]
                     ) -> dict[str, dict[int, float]]:
    """The output's capacitance per edge and data level from the sensed traces, in farads."""
    found: dict[str, dict[int, float]] = {}
    for edge, window in windows.items():
        found[edge] = {}
        for level in OFF_DATA:
            what = f"{cell.output} {edge}_capacitance at {cell.data} = {level}"
            try:
                trace = read_trace(Path(folder) / f"{off_instance(level, edge)}.txt")
                found[edge][level] = trace_capacitance(trace, window, what)
            except DisableError as error:
                raise DisableError(f"{what}: {error}") from None
    return found


def own_values(kit, cell: ThreeStateCell, points: dict[str, Point], capacitances: dict[str, PinCapacitance],
               dvth_v: float, library: Path, folder: Path, options: str = OPTIONS
               ) -> tuple[dict[str, float], dict[str, dict[int, float]]]:
    """The four delays (s) and the output's capacitances (F) of the check from one run of its own deck."""
    thresholds = Thresholds.from_kit(kit)
    try:
        deck, timing = render_check(kit, cell, points, capacitances, dvth_v, library, thresholds, options)
    except DeckError as error:
        raise DisableError(str(error)) from None

    # traces of an earlier run must not stand in for missing ones
    traces = [f"disable_{edge}.txt" for edge in EDGES]
    traces += [f"{off_instance(level, edge)}.txt" for edge in EDGES for level in OFF_DATA]
    for name in traces:
        (Path(folder) / name).unlink(missing_ok=True)
    lines = run_deck(kit, deck, folder)
    where = str(folder / "deck.sp")
    values = {key[0]: value for key, value in tagged(lines, "CHECK", [(name,) for name in CHECK_VALUES],
                                                    where).items()}
    problems = settled_levels(values, kit.vdd_v)
    if problems:
        raise DisableError(f"{where}: " + "; ".join(problems))

    found = {"enable_rise": values["enable_rise"], "data_fall": values["data_fall"]}
    method = definition(SWEEP_DEFINITION)
    for table in TABLES:
        edge = edge_of(table)
        at_rest(values[f"held_{edge}"], values[f"settled_{edge}"], f"{where}: disable {table}")
        trace = read_trace(folder / f"disable_{edge}.txt")
        try:
            found[f"disable_{edge}"] = method.delay(trace, timing, values[f"settled_{edge}"],
                                                    far_level(table) * kit.vdd_v, values[f"fresh_{edge}"])
        except DisableError as error:
            raise DisableError(f"{where}: disable {table}: {error}") from None

    windows = {edge: charge_window(capacitances[edge].slew_s, edge == "rise", thresholds, kit.vdd_v)
               for edge in EDGES}
    return found, own_capacitances(folder, cell, windows)


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Comparison:
    point: Point
    own_s: float

    @property
    def limit_s(self) -> float:
        return max(AGREEMENT_SHARE * abs(self.point.value_s), AGREEMENT_FLOOR_S)

    @property
    def passed(self) -> bool:
        return abs(self.own_s - self.point.value_s) <= self.limit_s

    def line(self) -> str:
        point = self.point
        share = (self.own_s - point.value_s) / abs(point.value_s) if point.value_s else math.inf
        return (f"{point.name} at {point.slew_s * 1e12:.4g} ps, {point.load_f * 1e15:.4g} fF "
                f"({'held' if point.external_f == 0 else f'{point.external_f * 1e15:.4g} fF hung'}): "
                f"library {point.value_s * 1e12:.3f} ps, own {self.own_s * 1e12:.3f} ps, {share:+.2%}, "
                f"limit {self.limit_s * 1e12:.3f} ps, {'pass' if self.passed else 'outside'}")


def compare(points: dict[str, Point], own_s: dict[str, float]) -> list[Comparison]:
    missing = [key for key in CHECKS if key not in points or key not in own_s]
    if missing:
        raise DisableError(f"no value for {missing[0]}")
    for key in CHECKS:
        if not (math.isfinite(own_s[key]) and math.isfinite(points[key].value_s)):
            raise DisableError(f"{points[key].name}: a value is not a finite number")
    return [Comparison(points[key], own_s[key]) for key in CHECKS]


@dataclass(frozen=True)
class CapacitanceComparison:
    point: PinCapacitance
    own_f: dict[int, float]      # per data level

    @property
    def largest_f(self) -> float:
        return max(self.own_f.values())

    @property
    def limit_f(self) -> float:
        return AGREEMENT_SHARE * abs(self.point.value_f)

    @property
    def passed(self) -> bool:
        return abs(self.largest_f - self.point.value_f) <= self.limit_f

    def line(self) -> str:
        point = self.point
        share = (self.largest_f - point.value_f) / abs(point.value_f) if point.value_f else math.inf
        levels = ", ".join(f"{point.data} = {level} {value * 1e15:.4f}" for level, value in sorted(self.own_f.items()))
        return (f"{point.name} at {point.slew_s * 1e12:.4g} ps, {point.enable} = 1: library "
                f"{point.value_f * 1e15:.4f} fF, own {self.largest_f * 1e15:.4f} fF ({levels}), {share:+.2%}, "
                f"limit {self.limit_f * 1e15:.4f} fF, {'pass' if self.passed else 'outside'}")


def compare_capacitances(written: dict[str, PinCapacitance], own_f: dict[str, dict[int, float]]
                         ) -> list[CapacitanceComparison]:
    """Each edge's written capacitance against the largest own value over the data levels."""
    for edge in EDGES:
        if edge not in written:
            raise DisableError(f"no written {edge}_capacitance")
        name = written[edge].name
        if edge not in own_f or sorted(own_f[edge]) != list(OFF_DATA):
            raise DisableError(f"{name}: no own value at each of {written[edge].data} = "
                               f"{' and '.join(str(level) for level in OFF_DATA)}")
        if not (math.isfinite(written[edge].value_f) and all(math.isfinite(value) for value in own_f[edge].values())):
            raise DisableError(f"{name}: a value is not a finite number")
    return [CapacitanceComparison(written[edge], dict(own_f[edge])) for edge in EDGES]


@dataclass
class ThreeStateCheck:
    library:     Path
    cell:        str
    dvth_v:      float
    comparisons: list[Comparison | CapacitanceComparison]

    @property
    def failed(self) -> list[Comparison | CapacitanceComparison]:
        return [comparison for comparison in self.comparisons if not comparison.passed]


def run_check(kit, build: Path, library: Path, cell: str = CELL, options: str = OPTIONS) -> ThreeStateCheck:
    """One run of the own deck against a written library's three-state values.

    build is the kit's build folder (build/sky130A), which holds the netlist.
    """
    name = kit.cell_name(cell)
    three_state = three_state_cell(kit, name, Path(build) / "netlists" / f"{name}.sp")
    dvth_v, points = read_points(Path(library), three_state)
    capacitances = read_capacitances(Path(library), three_state)
    own_s, own_f = own_values(kit, three_state, points, capacitances, dvth_v, Path(library),
                              Path(build) / CHECK_RUNS, options)
    return ThreeStateCheck(Path(library), name, dvth_v,
                           compare(points, own_s) + compare_capacitances(capacitances, own_f))
