# ----------------------------------------------------------------------
# vth_check.py  gate-source ageing against the model's own vth0
# ----------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import asdict, dataclass, field
from pathlib import Path
from typing import Sequence

import numpy as np

from . import logic, spice
from .cells import CellError, capacitance_scale, time_scale
from .deck import (OPTIONS, DeckError, DelayRun, Edge, Thresholds, delay_measure, node, pwl_text, edge_sum,
                   render_template, shift_text, timeline)
from .kit import KitError
from .netlist import DVTH_PARAMETER, pmos_gate_count

# Constant-current threshold, the |Vgs| of a lone PMOS at which |Id| reaches
# CURRENT_PER_SQUARE_A times W/L with |Vds| at DRAIN_V
DRAIN_V              = 0.05
CURRENT_PER_SQUARE_A = 100e-9
SWEEP_STEP_V         = 0.005

# The kit adds sw_vth0 to delvto, and delvto adds to the PMOS's negative
# vth0, so only a negative value raises |Vth|. The kit also scales it by a
# size factor near 3 at w=1 l=0.15, so the scan stops well short of -0.1.
SCAN_VALUES          = (0.0, -0.01, -0.02, -0.03, -0.04, -0.05, -0.06)
SHIFT_TOLERANCE_V    = 0.002

AGREEMENT_SHARE      = 0.25
FALL_FLOOR_S         = 1e-12

RUN_FOLDER           = Path("runs") / "vth_check"
SAVED_DC             = "v(vt_gate) i(vdrain)"


class VthCheckError(Exception):
    pass


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Delays:
    rise_s: float
    fall_s: float

    def __sub__(self, other: "Delays") -> "Delays":
        return Delays(self.rise_s - other.rise_s, self.fall_s - other.fall_s)


@dataclass
class VthCheck:
    """One check; i and j index the kit's own cell_rise table, not the sweep grid."""
    cell:              str
    i:                 int
    j:                 int
    slew_s:            float
    load_f:            float
    dvth_v:            float
    parameter:         str
    sw_vth0:           float
    threshold_fresh_v: float
    threshold_shift_v: float
    fresh:             Delays
    gate:              Delays
    model:             Delays
    passed:            bool
    reasons:           list[str] = field(default_factory=list)

    def as_dict(self) -> dict:
        return {**asdict(self), "increase": {"gate": asdict(self.gate - self.fresh),
                                             "model": asdict(self.model - self.fresh)}}


# ----------------------------------------------------------------------
# Threshold and parameter value
# ----------------------------------------------------------------------

def constant_current_threshold(vgs_v: Sequence[float], current_a: Sequence[float], target_a: float) -> float:
    """|Vgs| at the first upward crossing of target_a, interpolated on the current."""
    vgs = np.asarray(vgs_v, dtype=float)
    current = np.asarray(current_a, dtype=float)
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 2:
        raise VthCheckError(f"threshold sweep has {vgs.size} gate voltages and {current.size} currents")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current)) and math.isfinite(target_a)):
        raise VthCheckError("threshold sweep holds a value that is not a finite number")
    if np.any(np.diff(vgs) <= 0):
        raise VthCheckError("threshold sweep gate voltages do not rise")
    if current[0] >= target_a:
        raise VthCheckError(f"threshold sweep starts at {current[0]:.4g} A, already at the {target_a:.4g} A target")

    crossings = np.flatnonzero((current[:-1] < target_a) & (current[1:] >= target_a))
    if not len(crossings):
        raise VthCheckError(f"threshold sweep never reaches {target_a:.4g} A "
                            f"(largest {current.max():.4g} A at |Vgs| up to {vgs[-1]:.4g} V)")
    k = crossings[0]
    share = (target_a - current[k]) / (current[k + 1] - current[k])
    return float(vgs[k] + share * (vgs[k + 1] - vgs[k]))


def value_for_shift(pairs: Sequence[tuple[float, float]], target_shift_v: float) -> float:
    """Parameter value that moves the threshold by target_shift_v, from (value, shift) pairs."""
    if len(pairs) < 2:
        raise VthCheckError(f"{len(pairs)} (value, shift) pairs, at least 2 are needed")
    values, shifts = np.array(sorted(pairs), dtype=float).T
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(shifts)) and math.isfinite(target_shift_v)):
        raise VthCheckError("a (value, shift) pair or the target is not a finite number")
    if np.any(np.diff(values) == 0):
        raise VthCheckError("a parameter value is listed twice")
    steps = np.diff(shifts)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise VthCheckError("threshold shift does not move one way with the parameter value")
    if not shifts.min() <= target_shift_v <= shifts.max():
        raise VthCheckError(f"target shift {target_shift_v * 1e3:.1f} mV lies outside the scanned "
                            f"{shifts.min() * 1e3:.1f} to {shifts.max() * 1e3:.1f} mV "
                            f"(values {values.min():g} to {values.max():g})")
    if steps[0] < 0:
        values, shifts = values[::-1], shifts[::-1]
    return float(np.interp(target_shift_v, shifts, values))


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

def agree(first: float, second: float, floor: float = 0.0) -> bool:
    """|a - b| <= 0.25 x max(|a|, |b|), or within floor."""
    return abs(first - second) <= max(AGREEMENT_SHARE * max(abs(first), abs(second)), floor)


def shift_reasons(parameter: str, setting: str, shift_v: float, dvth_v: float) -> list[str]:
    """The confirming DC run must move the threshold by dvth_v within SHIFT_TOLERANCE_V."""
    if abs(shift_v - dvth_v) <= SHIFT_TOLERANCE_V:
        return []
    return [f"{parameter} = {setting} moves the threshold by {shift_v * 1e3:.2f} mV, "
            f"not within {SHIFT_TOLERANCE_V * 1e3:g} mV of {dvth_v * 1e3:g} mV"]


def judge(fresh: Delays, gate: Delays, model: Delays) -> list[str]:
    """Reasons the gate-source run and the sw_vth0 run disagree; empty when they agree."""
    by_gate, by_model = gate - fresh, model - fresh
    reasons = []
    if not by_gate.rise_s > 0:
        reasons.append(f"rise delay does not grow under the gate source "
                       f"({fresh.rise_s * 1e12:.3f} ps fresh, {gate.rise_s * 1e12:.3f} ps shifted)")
    if not agree(by_gate.rise_s, by_model.rise_s):
        reasons.append(f"rise increases differ by more than {AGREEMENT_SHARE:.0%}: "
                       f"{by_gate.rise_s * 1e12:.3f} ps by the gate source, "
                       f"{by_model.rise_s * 1e12:.3f} ps by sw_vth0")
    if not agree(by_gate.fall_s, by_model.fall_s, FALL_FLOOR_S):
        reasons.append(f"fall changes differ by more than {AGREEMENT_SHARE:.0%} and "
                       f"{FALL_FLOOR_S * 1e12:g} ps: {by_gate.fall_s * 1e12:.3f} ps by the gate source, "
                       f"{by_model.fall_s * 1e12:.3f} ps by sw_vth0")
    return reasons


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name:       str
    nodes:      tuple[str, ...]
    model:      str
    parameters: tuple[tuple[str, str], ...]

    def number(self, key: str, where: str) -> float:
        for name, value in self.parameters:
            if name.lower() == key:
                try:
                    return float(value)
                except ValueError:
                    break
        raise VthCheckError(f"{where}: {self.name} has no numeric {key}=")


@dataclass
class CellNetlist:
    path:    Path
    cell:    str
    ports:   list[str]
    pmos:    list[Device]


def read_netlist(kit, path: Path) -> CellNetlist:
    if not path.is_file():
        raise VthCheckError(f"netlist {path} not found")
    text = path.read_text()
    if not pmos_gate_count(text):
        raise VthCheckError(f"{path} holds no gate source; make it with cinder-shift netlist")

    lines: list[str] = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())

    # subcircuit and devices
    cell, ports, devices = None, [], []
    pmos_models = {model.lower() for model in kit.pmos_models}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            if cell is not None or len(words) < 2:
                raise VthCheckError(f"{path}: cannot read {line!r}, one named .subckt is expected")
            cell, ports = words[1], words[2:]
        elif words[0][0].lower() in "xm":
            fields = [word for word in words if "=" not in word]
            parameters = tuple(tuple(word.split("=", 1)) for word in words if "=" in word)
            if len(fields) != 6 or words[:6] != fields:
                raise VthCheckError(f"{path}: cannot read device line {line!r}")
            devices.append(Device(fields[0], tuple(fields[1:5]), fields[5], parameters))
    if cell is None:
        raise VthCheckError(f"{path}: no .subckt line")

    pmos = [device for device in devices if device.model.lower() in pmos_models]
    if not pmos:
        raise VthCheckError(f"{path}: no PMOS of kit {kit.name}")

    # The model parameter's shift depends on the device size, so it stands
    # for the gate source only when every PMOS is of the first one's size.
    where = str(path)
    size = (pmos[0].model, pmos[0].number("w", where), pmos[0].number("l", where))
    for device in pmos[1:]:
        if (device.model, device.number("w", where), device.number("l", where)) != size:
            raise VthCheckError(f"{path}: PMOS {device.name} differs in model or size from {pmos[0].name}")
    return CellNetlist(path, cell, ports, pmos)


# ----------------------------------------------------------------------
# Table point and stimulus
# ----------------------------------------------------------------------

@dataclass
class Fixture:
    arc:       logic.Arc
    run:       DelayRun
    input:     str
    output:    str
    supplies:  dict[str, float]


def cell_fixture(kit, netlist: CellNetlist) -> Fixture:
    """The cell's one arc at the middle point of its cell_rise table."""
    try:
        info = kit.cell(netlist.cell)
    except KitError as error:
        raise VthCheckError(f"{netlist.path}: cell {netlist.cell}: {error}") from error
    if len(info.inputs) != 1 or len(info.outputs) != 1:
        raise VthCheckError(f"{netlist.cell}: {len(info.inputs)} inputs and {len(info.outputs)} outputs, "
                            f"the check drives exactly one of each")
    pin_in, pin_out = info.inputs[0], info.outputs[0]
    missing = [pin for pin in (pin_in, pin_out) if pin not in netlist.ports]
    if missing:
        raise VthCheckError(f"{netlist.path}: Liberty pins {missing} are not ports of {netlist.cell}")

    try:
        arcs = logic.derive_arcs(pin_out, info.pins[pin_out].function or "", [pin_in])
    except ValueError as error:
        raise VthCheckError(f"{netlist.cell}: {error}") from error
    if len(arcs) != 1 or len(arcs[0].states) != 1:
        raise VthCheckError(f"{netlist.cell}: {pin_in} to {pin_out} is not one arc of one side state")
    tables = [timing.tables["cell_rise"] for timing in info.timings
              if timing.pin == pin_out and timing.related_pin == pin_in and "cell_rise" in timing.tables]
    if not tables or tables[0].index_2 is None:
        raise VthCheckError(f"{netlist.cell}: no two-axis cell_rise table for {pin_in} to {pin_out}")

    try:
        seconds, farads = time_scale(kit), capacitance_scale(kit)
    except CellError as error:
        raise VthCheckError(str(error)) from error
    index_1, index_2 = tables[0].index_1, tables[0].index_2
    i, j = len(index_1) // 2, len(index_2) // 2
    run = DelayRun(arcs[0], 0, i, j, index_1[i] * seconds, index_2[j] * farads)
    supplies = {port: kit.supplies[port] for port in netlist.ports if port in kit.supplies}
    return Fixture(arcs[0], run, pin_in, pin_out, supplies)


# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

def sweep_points(vdd_v: float) -> int:
    return round(vdd_v / SWEEP_STEP_V) + 1


def parameter_name(model: str) -> str:
    return f"sw_vth0_{model}"


def parameter_text(value: float) -> str:
    return f"{value:.6f}"


def threshold_lines(netlist: CellNetlist, parameter: str, setting: str, number: int,
                    vdd_v: float) -> list[str]:
    """One DC sweep of the lone PMOS, every point echoed."""
    model = netlist.pmos[0].model
    echo = spice.result_echo(kind="threshold", cell=netlist.cell, arc=model, state=0, edge="dc",
                             i="$&k", j=number, dvth_v=shift_text(0), first="$&vgs_k", second="$&ids_k")
    return [
        f"* threshold {number}: {parameter} = {setting}",
        f"alterparam {parameter} = {setting}",
        f"alterparam {DVTH_PARAMETER} = 0",
        "reset",
        f"save {SAVED_DC}",
        f"dc vgate 0 {-vdd_v:.6g} {-SWEEP_STEP_V:.6g}",
        "let vgs = -v(vt_gate)",
        "let ids = abs(i(vdrain))",
        "let k = 0",
        "while k < length(vgs)",
        "let vgs_k = vgs[k]",
        "let ids_k = ids[k]",
        echo,
        "let k = k + 1",
        "end",
        "destroy all",
    ]


def delay_lines(kit, netlist: CellNetlist, setup: Fixture, kind: str, parameter: str,
                setting: str, dvth_v: float, thresholds: Thresholds) -> list[str]:
    """One transient with its cell_rise and cell_fall, measured as the sweep measures them.

    The second field of each result line carries the parameter setting.
    """
    run, vdd_v = setup.run, kit.vdd_v
    times = timeline(run, thresholds)
    pin_in, pin_out = node(setup.input), node(setup.output)
    inverting = setup.arc.timing_sense == logic.NEGATIVE_UNATE
    lines = [
        f"* {kind}: {parameter} = {setting}, {DVTH_PARAMETER} = {shift_text(dvth_v)}",
        f"alterparam {parameter} = {setting}",
        f"alterparam {DVTH_PARAMETER} = {shift_text(dvth_v)}",
        "reset",
        f"save v({pin_in}) v({pin_out})",
        f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}",
    ]
    for rising_in in (True, False):
        edge_out = "rise" if rising_in != inverting else "fall"
        _, delay_line = delay_measure(f"delay_{edge_out}", pin_in, pin_out, rising_in, inverting, thresholds, vdd_v)
        lines += [
            delay_line,
            spice.result_echo(kind=kind, cell=netlist.cell, arc=setup.arc.name, state=0, edge=edge_out,
                              i=run.i, j=run.j, dvth_v=shift_text(dvth_v), first=f"$&delay_{edge_out}",
                              second=setting),
        ]
    lines.append("destroy all")
    return lines


def render(kit, netlist: CellNetlist, setup: Fixture, name: str, runs: list[str],
           thresholds: Thresholds) -> str:
    times = timeline(setup.run, thresholds)
    edges = [Edge(times.rise_s, setup.run.slew_s, True), Edge(times.fall_s, setup.run.slew_s, False)]
    try:
        pwl = pwl_text(edge_sum(0, edges, thresholds, kit.vdd_v))
    except DeckError as error:
        raise VthCheckError(f"{netlist.cell}: {error}") from error
    device = netlist.pmos[0]
    return render_template("vth_check.sp", {
        "deck":            name,
        "cell":            netlist.cell,
        "kit":             kit.name,
        "pmos_model":      device.model,
        "parameter":       parameter_name(device.model),
        "models":          "\n".join(kit.model_lines),
        "netlist":         netlist.path.resolve(),
        "temperature_c":   f"{kit.temperature_c:g}",
        "options":         OPTIONS,
        "nodes":           " ".join(node(port) for port in netlist.ports),
        "supplies":        "\n".join(f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}"
                                     for port, volts in setup.supplies.items()),
        "input":           node(setup.input),
        "pwl":             pwl,
        "output":          node(setup.output),
        "load_f":          f"{setup.run.load_f:.6e}",
        "pmos_parameters": " ".join(f"{key}={value}" for key, value in device.parameters),
        "drain_v":         f"{-DRAIN_V:.6g}",
        "runs":            "\n".join(runs),
    })


# ----------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------

def run_deck(kit, deck: str, run_dir: Path, expected: set[tuple]) -> list[spice.Result]:
    try:
        run = spice.run_ngspice(deck, run_dir, spice.spiceinit_text(kit), spice.kit_environment(kit))
        return spice.judge(run.lines, run.exit_code, str(run_dir / "deck.sp"), expected)
    except FileNotFoundError:
        raise VthCheckError("ngspice is not on PATH") from None
    except spice.SpiceError as error:
        raise VthCheckError(str(error)) from error


def thresholds_by_run(results: list[spice.Result], target_a: float) -> dict[int, float]:
    runs: dict[int, list[spice.Result]] = {}
    for result in results:
        if result.kind == "threshold":
            runs.setdefault(result.j, []).append(result)
    found = {}
    for number, points in runs.items():
        points.sort(key=lambda result: result.i)
        found[number] = constant_current_threshold([point.first for point in points],
                                                   [point.second for point in points], target_a)
    return found


def threshold_keys(model: str, runs: int, points: int) -> set[tuple]:
    return {spice.result_key("threshold", model, 0, "dc", k, number, 0.0)
            for number in range(runs) for k in range(points)}


def run_vth_check(kit, netlist: Path, build: Path, dvth_v: float = 0.100) -> VthCheck:
    """Gate-source ageing of one cell against the model's own threshold parameter.

    build is the kit's build folder (build/sky130A); every ngspice run gets
    its own folder under build/runs/vth_check.
    """
    if not (math.isfinite(dvth_v) and dvth_v > 0):
        raise VthCheckError(f"shift {dvth_v!r} V is not a positive number of volts")
    cell_netlist = read_netlist(kit, Path(netlist))
    setup = cell_fixture(kit, cell_netlist)
    thresholds = Thresholds.from_kit(kit)
    device = cell_netlist.pmos[0]
    parameter = parameter_name(device.model)
    where = str(cell_netlist.path)
    target_a = CURRENT_PER_SQUARE_A * device.number("w", where) / device.number("l", where)
    points = sweep_points(kit.vdd_v)
    folder = Path(build) / RUN_FOLDER

    # threshold scan
    runs = [line for number, value in enumerate(SCAN_VALUES)
            for line in threshold_lines(cell_netlist, parameter, parameter_text(value), number, kit.vdd_v)]
    deck = render(kit, cell_netlist, setup, "threshold", runs, thresholds)
    results = run_deck(kit, deck, folder / "threshold",
                       threshold_keys(device.model, len(SCAN_VALUES), points))
    scanned = thresholds_by_run(results, target_a)
    fresh_v = scanned[SCAN_VALUES.index(0.0)]
    sw_vth0 = round(value_for_shift([(value, scanned[number] - fresh_v)
                                     for number, value in enumerate(SCAN_VALUES)], dvth_v), 6)

    # confirmation and the three transients
    found, zero = parameter_text(sw_vth0), parameter_text(0.0)
    runs = [*threshold_lines(cell_netlist, parameter, found, 0, kit.vdd_v),
            *delay_lines(kit, cell_netlist, setup, "model", parameter, found, 0.0, thresholds),
            *delay_lines(kit, cell_netlist, setup, "gate", parameter, zero, dvth_v, thresholds),
            *delay_lines(kit, cell_netlist, setup, "fresh", parameter, zero, 0.0, thresholds)]
    deck = render(kit, cell_netlist, setup, "delay", runs, thresholds)
    run = setup.run
    expected = threshold_keys(device.model, 1, points) | {
        spice.result_key(kind, setup.arc.name, 0, edge, run.i, run.j, float(shift_text(shift)))
        for kind, shift in (("model", 0.0), ("gate", dvth_v), ("fresh", 0.0)) for edge in ("rise", "fall")}
    results = run_deck(kit, deck, folder / "delay", expected)
    shift_v = thresholds_by_run(results, target_a)[0] - fresh_v
    delays = {(result.kind, result.edge): result.first for result in results if result.kind != "threshold"}
    fresh, gate, model = (Delays(delays[kind, "rise"], delays[kind, "fall"]) for kind in ("fresh", "gate", "model"))

    # verdict
    reasons = shift_reasons(parameter, found, shift_v, dvth_v) + judge(fresh, gate, model)
    return VthCheck(cell_netlist.cell, run.i, run.j, run.slew_s, run.load_f, dvth_v, parameter, sw_vth0,
                    fresh_v, shift_v, fresh, gate, model, not reasons, reasons)
