# ----------------------------------------------------------------------
# capacitance.py  input pin capacitance over several charge windows
# ----------------------------------------------------------------------

from __future__ import annotations

import datetime
import hashlib
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

from . import read_json
from .cells import CellJob, swept_cell
from .deck import CHARGE_AFTER_S, OPTIONS, DelayRun, Thresholds, node, render_template, timeline
from .logic import NEGATIVE_UNATE, Arc
from .performance import commit
from .spice import kit_environment, ngspice_version, run_ngspice, spiceinit_text, trouble
from .waveform import RAMP, EdgeShape

EDGES        = ("rise", "fall")
STUDY_SLEWS  = (0, 1, 3)        # kit index_1 positions, the first is the sweep's
SWEEP_SLEW   = 0
SWEEP_LOAD   = 0                # kit index_2 position of every study run
OUTPUT_SHARE = 0.10             # output edge ends within this share of its rail


class CapacitanceError(Exception):
    pass


# ----------------------------------------------------------------------
# Windows
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Window:
    """Charge window of one input edge, opened at the start of its ramp."""
    name:    str
    after_s: float | None       # past the ramp's end; None runs to the next edge
    text:    str


# The fixed windows bracket the end of the output edge at the sweep point,
# which the study records per run (output_after_s). On the studied cells it
# came 7 ps (inv_8) to 141 ps (a21oi_1 A2) after the input ramp's end.
WINDOWS = (
    Window("ramp",       0.0,     "ramp start to ramp end"),
    Window("ramp_10ps",  CHARGE_AFTER_S, "ramp start to 10 ps past the ramp end"),
    Window("ramp_50ps",  50e-12,  "ramp start to 50 ps past the ramp end"),
    Window("ramp_200ps", 200e-12, "ramp start to 200 ps past the ramp end"),
    Window("settled",    None,    "ramp start to the next ramp start, or to the end of the run"),
)
WINDOW_NAMES = tuple(window.name for window in WINDOWS)

# The window of the arc decks
CHOSEN_WINDOW = "ramp_10ps"


def window_named(name: str) -> Window:
    for window in WINDOWS:
        if window.name == name:
            return window
    raise CapacitanceError(f"unknown capacitance window {name!r} (known: {', '.join(WINDOW_NAMES)})")


# ----------------------------------------------------------------------
# Stimulus
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Stimulus:
    """Times of one transient: the pin rises, settles, falls and settles."""
    rise_start_s: float
    rise_edge_s:  float
    fall_start_s: float
    fall_edge_s:  float
    stop_s:       float
    step_s:       float         # largest time step
    shape:        EdgeShape = RAMP
    rise_window_s: float | None = None   # start to the end of a ramp of the same slew
    fall_window_s: float | None = None

    def __post_init__(self):
        times = (0.0, self.rise_start_s, self.rise_start_s + self.rise_edge_s,
                 self.fall_start_s, self.fall_start_s + self.fall_edge_s, self.stop_s)
        if any(later <= earlier for earlier, later in zip(times, times[1:])):
            raise CapacitanceError(f"stimulus times {times} do not rise")

    def edge(self, edge: str) -> tuple[float, float, float]:
        """Edge start, the span its windows take as the ramp's, and the end of the level that follows."""
        if edge == "rise":
            return self.rise_start_s, self.rise_window_s or self.rise_edge_s, self.fall_start_s
        if edge == "fall":
            return self.fall_start_s, self.fall_window_s or self.fall_edge_s, self.stop_s
        raise CapacitanceError(f"edge {edge!r} is neither rise nor fall")

    def span(self, window: Window, edge: str) -> tuple[float, float]:
        start, length, level_end = self.edge(edge)
        if window.after_s is None:
            return start, level_end
        end = start + length + window.after_s
        if end > level_end:
            raise CapacitanceError(f"window {window.name} of the {edge} edge ends at {end:.4e} s, "
                                   f"past the next edge at {level_end:.4e} s")
        return start, end

    def swing_share(self, window: Window, edge: str) -> float:
        """Share of the swing the input crosses within a window."""
        start, end = self.span(window, edge)
        full = self.rise_edge_s if edge == "rise" else self.fall_edge_s
        elapsed = (end - start) / full * self.shape.times[-1]
        return float(self.shape.share_at(np.array([elapsed]))[0])

    def pwl(self, vdd_v: float) -> str:
        times, shares = self.shape.times / self.shape.times[-1], self.shape.shares
        points = [(0.0, 0.0),
                  *((self.rise_start_s + time * self.rise_edge_s, share * vdd_v) for time, share in zip(times, shares)),
                  *((self.fall_start_s + time * self.fall_edge_s, (1 - share) * vdd_v) for time, share in zip(times, shares)),
                  (self.stop_s, 0.0)]
        return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


def arc_deck_stimulus(run: DelayRun, thresholds: Thresholds) -> Stimulus:
    """Both edges in one transient, with the arc deck's edges and settling time at the run's point."""
    times = timeline(run, thresholds)
    return Stimulus(
        rise_start_s = times.rise_s - thresholds.edge_lead_s(run.slew_s, True),
        rise_edge_s  = thresholds.edge_s(run.slew_s, True),
        fall_start_s = times.fall_s - thresholds.edge_lead_s(run.slew_s, False),
        fall_edge_s  = thresholds.edge_s(run.slew_s, False),
        stop_s       = times.stop_s,
        step_s       = times.step_s,
        shape        = thresholds.shape,
        rise_window_s = thresholds.charge_window_s(run.slew_s, True),
        fall_window_s = thresholds.charge_window_s(run.slew_s, False),
    )


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def render_deck(kit, job: CellJob, pin: str, output: str, inverting: bool, sides: dict[str, float],
                stimulus: Stimulus, load_f: float, windows: Sequence[Window] = WINDOWS,
                options: str = OPTIONS, dvth_v: float = 0.0) -> str:
    """One transient of pin, every other input held at its side level in volts."""
    if pin not in job.inputs:
        raise CapacitanceError(f"{job.name}: {pin} is not an input")
    if output not in job.outputs:
        raise CapacitanceError(f"{job.name}: {output} is not an output")
    loose = sorted(set(job.inputs) - {pin} - set(sides))
    if loose:
        raise CapacitanceError(f"{job.name}: pin {pin} leaves {loose} undriven")
    vdd_v = kit.vdd_v

    # fixture
    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in job.supplies.items()]
    held = [f"Vside_{node(side)} {node(side)} 0 {volts:.6g}" for side, volts in sides.items()]
    loads = [f"Cload_{node(other)} {node(other)} 0 {(load_f if other == output else 0.0) or 1e-18:.6e}"
             for other in job.outputs]

    # input charge
    measures = []
    for window in windows:
        for edge in EDGES:
            start, end = stimulus.span(window, edge)
            name = f"q_{window.name}_{edge}"
            measures += [f"meas tran {name} integ i(vin_{node(pin)}) from={start:.6e} to={end:.6e}",
                         f"echo CAPACITANCE {window.name} {edge} $&{name}"]

    # end of the output edge
    for edge in EDGES:
        rising = (edge == "rise") != inverting
        level = (1 - OUTPUT_SHARE if rising else OUTPUT_SHARE) * vdd_v
        start, _, _ = stimulus.edge(edge)
        measures += [f"meas tran o_{edge} when v({node(output)})={level:.6g} {'rise' if rising else 'fall'}=1 "
                     f"td={start:.6e}",
                     f"echo OUTPUT {edge} $&o_{edge}"]

    return render_template("capacitance.sp", {
        "cell":          job.name,
        "pin":           node(pin),
        "kit":           kit.name,
        "dvth_v":        f"{dvth_v:g}",
        "models":        "\n".join(kit.model_lines),
        "netlist":       Path(job.netlist).resolve(),
        "temperature_c": f"{kit.temperature_c:g}",
        "options":       options,
        "nodes":         " ".join(node(port) for port in job.ports),
        "supplies":      "\n".join(supplies),
        "sides":         "\n".join(held),
        "input_pwl":     stimulus.pwl(vdd_v),
        "loads":         "\n".join(loads),
        "saved":         f"i(vin_{node(pin)}) v({node(pin)}) v({node(output)})",
        "step_s":        f"{stimulus.step_s / 10:.6e}",
        "stop_s":        f"{stimulus.stop_s:.6e}",
        "max_step_s":    f"{stimulus.step_s:.6e}",
        "measures":      "\n".join(measures),
    })


# ----------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------

def tagged_values(lines: Sequence[str], tag: str, keys: Sequence[tuple[str, ...]],
                  where: str) -> dict[tuple[str, ...], float]:
    """One finite number per key from lines `TAG key... value`."""
    values = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != tag:
            continue
        key = tuple(words[1:-1])
        if key not in keys:
            raise CapacitanceError(f"{where}: garbled {tag.lower()} line: {line.strip()!r}")
        if key in values:
            raise CapacitanceError(f"{where}: {tag.lower()} line for {' '.join(key)} is repeated")
        try:
            value = float(words[-1])
        except ValueError:
            raise CapacitanceError(f"{where}: garbled {tag.lower()} line: {line.strip()!r}") from None
        if not math.isfinite(value):
            raise CapacitanceError(f"{where}: {tag.lower()} value is not a finite number: {line.strip()!r}")
        values[key] = value

    missing = [key for key in keys if key not in values]
    if missing:
        raise CapacitanceError(f"{where}: no {tag} {' '.join(missing[0])} line")
    return values


def read_log(lines: Sequence[str], exit_code: int, where: str, windows: Sequence[str] = WINDOW_NAMES
             ) -> tuple[dict[tuple[str, str], float], dict[str, float]]:
    """Input charge in coulomb per window and edge, and the output edge times in seconds."""
    if exit_code != 0:
        raise CapacitanceError(f"{where}: ngspice exited with {exit_code}")
    found = trouble(lines)
    if found:
        raise CapacitanceError(f"{where}: ngspice reported: {found[0]!r}")
    charges = tagged_values(lines, "CAPACITANCE", [(window, edge) for window in windows for edge in EDGES], where)
    times = tagged_values(lines, "OUTPUT", [(edge,) for edge in EDGES], where)
    return charges, {edge: time for (edge,), time in times.items()}


def capacitances(charges: dict[tuple[str, str], float], vdd_v: float, where: str,
                 shares: dict[tuple[str, str], float] | None = None) -> dict[str, dict[str, float]]:
    """Charge over swing per window and edge, in farad; shares gives the swing crossed where not all.

    The source pushes charge into the pin on a rising edge, so ngspice's
    i(vin) integrates negative there and positive on a falling edge. A sign
    the other way round means swapped edges, and fails.
    """
    values: dict[str, dict[str, float]] = {}
    for (window, edge), charge in charges.items():
        value = (-charge if edge == "rise" else charge) / (vdd_v * (shares or {}).get((window, edge), 1.0))
        if not value > 0:
            raise CapacitanceError(f"{where}: window {window} {edge} charge {charge:.4e} C has the wrong sign "
                                   f"for a {'rising' if edge == 'rise' else 'falling'} input")
        values.setdefault(window, {})[edge] = value
    return values


def output_after(stimulus: Stimulus, output_s: dict[str, float]) -> dict[str, float]:
    """End of each output edge, counted from the end of the input ramp."""
    after_s = {}
    for edge, time in output_s.items():
        start, ramp, _ = stimulus.edge(edge)
        after_s[edge] = time - (start + ramp)
    return after_s


# ----------------------------------------------------------------------
# Study runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Probe:
    """One transient of the study: arc, side state, slew and load."""
    arc:            Arc
    state:          int
    slew_index:     int
    slew_s:         float
    load_f:         float
    largest_load_f: float

    @property
    def pin(self) -> str:
        return self.arc.related_pin

    @property
    def label(self) -> str:
        return f"{self.arc.name}_s{self.state}_i{self.slew_index}"

    def delay_run(self) -> DelayRun:
        return DelayRun(self.arc, self.state, self.slew_index, SWEEP_LOAD, self.slew_s, self.load_f, True,
                        self.largest_load_f)


def probes(job: CellJob, slews: Sequence[int] = STUDY_SLEWS) -> list[Probe]:
    found = []
    for group in job.groups:
        usable = [index for index in slews if index < len(group.index_1_s)]
        for arc in group.arcs:
            for state in range(len(arc.states)):
                for index in usable:
                    found.append(Probe(arc, state, index, group.index_1_s[index], group.index_2_f[SWEEP_LOAD],
                                       max(group.index_2_f)))
    return found


def run_probe(kit, job: CellJob, probe: Probe, folder: Path, options: str = OPTIONS) -> dict:
    thresholds = Thresholds.from_kit(kit)
    stimulus = arc_deck_stimulus(probe.delay_run(), thresholds)
    levels = probe.arc.input_levels(probe.arc.states[probe.state], 0)
    sides = {pin: level * kit.vdd_v for pin, level in levels.items() if pin != probe.pin}
    deck = render_deck(kit, job, probe.pin, probe.arc.output, probe.arc.timing_sense == NEGATIVE_UNATE, sides,
                       stimulus, probe.load_f, WINDOWS, options)

    run = run_ngspice(deck, folder / probe.label, spiceinit_text(kit), kit_environment(kit))
    where = str(folder / probe.label / "deck.sp")
    charges, output_s = read_log(run.lines, run.exit_code, where)
    return {
        "pin":            probe.pin,
        "arc":            probe.arc.name,
        "state":          probe.state,
        "when":           probe.arc.states[probe.state].when,
        "slew_index":     probe.slew_index,
        "slew_s":         probe.slew_s,
        "load_f":         probe.load_f,
        "capacitance_f":  capacitances(charges, kit.vdd_v, where,
                                       {(window.name, edge): stimulus.swing_share(window, edge)
                                        for window in WINDOWS for edge in EDGES}),
        "output_after_s": output_after(stimulus, output_s),
    }


def largest_over_states(runs: Sequence[dict]) -> dict[str, dict[str, float]]:
    """Per window and edge, the largest value of any of the runs."""
    if not runs:
        raise CapacitanceError("no run to take the largest of")
    largest: dict[str, dict[str, float]] = {}
    for run in runs:
        for window, edges in run["capacitance_f"].items():
            for edge, value in edges.items():
                slot = largest.setdefault(window, {})
                slot[edge] = max(slot.get(edge, -math.inf), value)
    return largest


def kit_capacitance(job: CellJob, pin: str) -> dict[str, float]:
    info = job.info.pins[pin]
    values = {"rise": info.rise_capacitance_f, "fall": info.fall_capacitance_f}
    missing = [edge for edge, value in values.items() if value is None]
    if missing:
        raise CapacitanceError(f"{job.name} pin {pin}: the kit Liberty gives no {missing[0]}_capacitance")
    return values


def netlist_hash(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def pin_points(runs: Sequence[dict]) -> list[dict]:
    """Each studied slew of one pin, with the largest values over side states."""
    points = []
    for index in sorted({run["slew_index"] for run in runs}):
        chosen = [run for run in runs if run["slew_index"] == index]
        points.append({"slew_index": index, "slew_s": chosen[0]["slew_s"], "load_f": chosen[0]["load_f"],
                       "states": len(chosen), "largest_f": largest_over_states(chosen)})
    return points


def study_cell(kit, job: CellJob, folder: Path, jobs: int = 1, options: str = OPTIONS) -> dict:
    found = probes(job)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(lambda probe: run_probe(kit, job, probe, folder / job.name, options), found))

    pins = {}
    for pin in dict.fromkeys(probe.pin for probe in found):
        own = [run for run in runs if run["pin"] == pin]
        pins[pin] = {"kit_f": kit_capacitance(job, pin), "points": pin_points(own), "runs": own}
    return {"netlist": str(job.netlist), "netlist_sha256": netlist_hash(job.netlist), "pins": pins}


# ----------------------------------------------------------------------
# Comparison with the kit
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class PinValues:
    """A pin's values at the sweep point, largest over side states."""
    kit:   str
    cell:  str
    pin:   str
    kit_f: dict[str, float]
    own_f: dict[str, dict[str, float]]


def sweep_point(record: dict, where: str) -> dict:
    points = [point for point in record["points"] if point["slew_index"] == SWEEP_SLEW]
    if len(points) != 1:
        raise CapacitanceError(f"{where}: {len(points)} points at the sweep's slew")
    return points[0]


def pin_values(study: dict) -> list[PinValues]:
    found = []
    for cell, record in study["cells"].items():
        for pin, values in record["pins"].items():
            point = sweep_point(values, f"{study['kit']} {cell} pin {pin}")
            found.append(PinValues(study["kit"], cell, pin, values["kit_f"], point["largest_f"]))
    return found


def compare(pins: Sequence[PinValues], window: str) -> dict:
    """Ratios to the kit of one window over pins: mean, worst and rise above fall."""
    if not pins:
        raise CapacitanceError("no pin to compare")
    ratios = []
    for values in pins:
        if window not in values.own_f:
            raise CapacitanceError(f"{values.cell} pin {values.pin}: no value for window {window}")
        for edge in EDGES:
            ratios.append((values.own_f[window][edge] / values.kit_f[edge], values, edge))
    worst = max(ratios, key=lambda item: abs(item[0] - 1))
    return {
        "window":              window,
        "pins":                len(pins),
        "mean_ratio":          sum(ratio for ratio, _, _ in ratios) / len(ratios),
        "mean_rise_ratio":     sum(ratio for ratio, _, edge in ratios if edge == "rise") / len(pins),
        "mean_fall_ratio":     sum(ratio for ratio, _, edge in ratios if edge == "fall") / len(pins),
        "worst_ratio":         worst[0],
        "worst_place":         f"{worst[1].cell} {worst[1].pin} {worst[2]}",
        "rise_above_fall":     sum(values.own_f[window]["rise"] > values.own_f[window]["fall"] for values in pins),
        "kit_rise_above_fall": sum(values.kit_f["rise"] > values.kit_f["fall"] for values in pins),
        "rise_over_fall":      sum(values.own_f[window]["rise"] / values.own_f[window]["fall"]
                                   for values in pins) / len(pins),
        "kit_rise_over_fall":  sum(values.kit_f["rise"] / values.kit_f["fall"] for values in pins) / len(pins),
    }


def number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def load_study(path: Path) -> dict:
    study = read_json(path, CapacitanceError, "run cinder-shift capacitance-study first")
    try:
        for key in ("kit", "windows", "cells", "date_utc", "ngspice"):
            if key not in study:
                raise CapacitanceError(f"{path} lacks {key}")
        if not study["cells"]:
            raise CapacitanceError(f"{path} holds no cell")
        for cell, record in study["cells"].items():
            for pin, values in record["pins"].items():
                where = f"{path}: {cell} pin {pin}"
                sweep_point(values, where)
                numbers = [values["kit_f"][edge] for edge in EDGES]
                for point in values["points"]:
                    numbers += [point["slew_s"], point["load_f"]]
                    numbers += [point["largest_f"][window][edge] for window in study["windows"] for edge in EDGES]
                if not all(number(value) and value > 0 for value in numbers):
                    raise CapacitanceError(f"{where}: a capacitance, slew or load is not a positive number")
                if not all(number(run["output_after_s"][edge]) for run in values["runs"] for edge in EDGES):
                    raise CapacitanceError(f"{where}: an output edge time is not a number")
    except (KeyError, TypeError, AttributeError) as error:
        raise CapacitanceError(f"{path}: garbled study, {type(error).__name__} {error}") from None
    return study


# ----------------------------------------------------------------------
# Study
# ----------------------------------------------------------------------

def run_study(kit, cells: Sequence[str], build: Path, runs: Path, jobs: int = 1, options: str = OPTIONS) -> Path:
    version = ngspice_version().strip().splitlines()
    study = {
        "kit":        kit.name,
        "date_utc":   datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M"),
        "commit":     commit(),
        "ngspice":    next((line.strip("* ").strip() for line in version if "ngspice" in line), version[0]),
        "options":    options,
        "dvth_v":     0.0,
        "slew_index": list(STUDY_SLEWS),
        "load_index": SWEEP_LOAD,
        "sweep_slew_index": SWEEP_SLEW,
        "windows":    {window.name: {"after_s": window.after_s, "text": window.text} for window in WINDOWS},
        "cells":      {},
    }
    for name in cells:
        job = swept_cell(kit, name, build)
        study["cells"][job.name] = study_cell(kit, job, runs, jobs, options)

    pins = pin_values(study)
    study["comparison"] = {window: compare(pins, window) for window in WINDOW_NAMES}
    path = build / "capacitance_study.json"
    path.write_text(json.dumps(study, indent=1) + "\n")
    return path
