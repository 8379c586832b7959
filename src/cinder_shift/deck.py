# ----------------------------------------------------------------------
# deck.py  ngspice arc decks rendered from templates
# ----------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Sequence

import numpy as np

from . import PROJECT_ROOT
from .logic import NEGATIVE_UNATE, Arc, SideState
from .spice import result_echo

TEMPLATES = PROJECT_ROOT / "templates"

# Numerical options of every deck, chosen against signoff's re-simulation
# (options comparison report, section 1). trtol=1 ran 20% faster a transient
# but needed more grid points and missed signoff by up to 1.4%. The sg13g2
# kit leaves klu off as not working for every simulation, but here klu gives
# the same delays and slews to the printed digits as the default solver on
# both kits, at about the same CPU time (performance report, section 2).
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

LEAD_S          = 20e-12     # quiet time before the first edge
SETTLE_S        = 1.0e-9     # fixed part of the settling time
SETTLE_OHM      = 20e3       # settling time per farad of load
POINTS_PER_EDGE = 40         # largest time step, as a share of a half window


class DeckError(Exception):
    pass


# ----------------------------------------------------------------------
# Thresholds and stimulus
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Liberty's thresholds as fractions of the swing."""
    input_rise:  float
    input_fall:  float
    output_rise: float
    output_fall: float
    lower_rise:  float
    lower_fall:  float
    upper_rise:  float
    upper_fall:  float
    slew_derate: float

    @classmethod
    def from_header(cls, header) -> "Thresholds":
        return cls(
            input_rise  = header.input_threshold_pct_rise / 100,
            input_fall  = header.input_threshold_pct_fall / 100,
            output_rise = header.output_threshold_pct_rise / 100,
            output_fall = header.output_threshold_pct_fall / 100,
            lower_rise  = header.slew_lower_threshold_pct_rise / 100,
            lower_fall  = header.slew_lower_threshold_pct_fall / 100,
            upper_rise  = header.slew_upper_threshold_pct_rise / 100,
            upper_fall  = header.slew_upper_threshold_pct_fall / 100,
            slew_derate = header.slew_derate_from_library,
        )

    def ramp_s(self, slew_s: float, rising: bool) -> float:
        """Full rail-to-rail time of a straight ramp with this Liberty slew."""
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        return slew_s * self.slew_derate / (upper - lower)

    def table_transition_s(self, measured_s: float) -> float:
        """Liberty transition of a measured lower-to-upper threshold time."""
        return measured_s / self.slew_derate

    def ramp_start_s(self, slew_s: float, rising: bool) -> float:
        """Time from the ramp's start to its input threshold crossing."""
        share = self.input_rise if rising else 1 - self.input_fall
        return share * self.ramp_s(slew_s, rising)


@dataclass(frozen=True)
class Edge:
    """One input ramp, placed by its input threshold crossing."""
    time_s: float
    slew_s: float
    rising: bool


def ramp_sum(start_level: int, edges: Sequence[Edge], thresholds: Thresholds,
             vdd_v: float) -> list[tuple[float, float]]:
    """PWL points of a clipped sum of ramps, with strictly rising times.

    A pulse shorter than its edges stops short of the rail instead of giving
    a PWL with times out of order, which ngspice would only warn about.
    """
    shapes = []
    for edge in edges:
        ramp = thresholds.ramp_s(edge.slew_s, edge.rising)
        start = edge.time_s - thresholds.ramp_start_s(edge.slew_s, edge.rising)
        if start < 0:
            raise DeckError(f"edge at {edge.time_s:.4g} s starts before time zero")
        shapes.append((start, start + ramp, 1.0 if edge.rising else -1.0))

    times = sorted({0.0, *(t for start, end, _ in shapes for t in (start, end))})
    times = np.array(times)
    share = np.full(times.shape, float(start_level))
    for start, end, sign in shapes:
        share += sign * np.clip((times - start) / (end - start), 0.0, 1.0)
    share = np.clip(share, 0.0, 1.0)

    points = [(float(t), float(s * vdd_v)) for t, s in zip(times, share)]
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise DeckError("PWL times do not rise")
    return points


def pwl_text(points: Sequence[tuple[float, float]]) -> str:
    return " ".join(f"{time:.6e} {volts:.6g}" for time, volts in points)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class DelayRun:
    """One transient: the related pin rises, then falls, under one side state."""
    arc:         Arc
    state_index: int
    i:           int
    j:           int
    slew_s:      float
    load_f:      float
    capacitance: bool = False

    @property
    def state(self) -> SideState:
        return self.arc.states[self.state_index]


@dataclass
class Timeline:
    rise_s:  float     # input threshold crossing of the rising edge
    fall_s:  float     # input threshold crossing of the falling edge
    stop_s:  float
    step_s:  float


def timeline(run: DelayRun, thresholds: Thresholds) -> Timeline:
    ramp = max(thresholds.ramp_s(run.slew_s, True), thresholds.ramp_s(run.slew_s, False))
    settle = SETTLE_S + SETTLE_OHM * run.load_f + ramp
    rise = LEAD_S + thresholds.ramp_start_s(run.slew_s, True)
    fall = rise + ramp + settle
    stop = fall + ramp + settle
    return Timeline(rise, fall, stop, (stop - fall) / POINTS_PER_EDGE)


def node(pin: str) -> str:
    return re.sub(r"\W", "_", pin.lower())


@dataclass(frozen=True)
class ShiftBlock:
    """Runs repeated at each of a list of shifts."""
    dvth_v: tuple[float, ...]
    runs:   tuple[DelayRun, ...]


@dataclass
class DeckPlan:
    name:       str
    cell:       str
    netlist:    Path
    ports:      list[str]
    inputs:     list[str]
    outputs:    list[str]
    blocks:     list[ShiftBlock]
    supplies:   dict[str, float] = field(default_factory=dict)
    options:    str = OPTIONS

    @property
    def transients(self) -> int:
        return sum(len(block.runs) * len(block.dvth_v) for block in self.blocks)

    @property
    def runs(self) -> list[DelayRun]:
        return list(dict.fromkeys(run for block in self.blocks for run in block.runs))


def shift_text(dvth_v: float) -> str:
    return f"{dvth_v:.4f}"


def delay_measure(name: str, pin_in: str, pin_out: str, rising_in: bool, inverting: bool,
                  thresholds: Thresholds, vdd_v: float) -> tuple[str, str]:
    """Output edge and the meas line from the input threshold to the output threshold."""
    rising_out = rising_in != inverting
    edge_in = "rise" if rising_in else "fall"
    edge_out = "rise" if rising_out else "fall"
    level_in = (thresholds.input_rise if rising_in else thresholds.input_fall) * vdd_v
    level_out = (thresholds.output_rise if rising_out else thresholds.output_fall) * vdd_v
    return edge_out, (f"meas tran {name} trig v({pin_in}) val={level_in:.6g} {edge_in}=1 "
                      f"targ v({pin_out}) val={level_out:.6g} {edge_out}=1")


def measure_lines(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds,
                  vdd_v: float) -> list[str]:
    arc, times = run.arc, timeline(run, thresholds)
    pin_in, pin_out = node(arc.related_pin), node(arc.output)
    inverting = arc.timing_sense == NEGATIVE_UNATE
    fields = dict(cell=plan.cell, arc=arc.name, state=run.state_index, i=run.i, j=run.j, dvth_v="$dvth_v")
    lines = []

    # delay and slew, input rising then falling
    for rising_in in (True, False):
        rising_out = rising_in != inverting
        edge_out = "rise" if rising_out else "fall"
        lower = (thresholds.lower_rise if rising_out else thresholds.lower_fall) * vdd_v
        upper = (thresholds.upper_rise if rising_out else thresholds.upper_fall) * vdd_v
        first, second = (lower, upper) if rising_out else (upper, lower)
        delay, slew = f"d{number}{edge_out[0]}", f"t{number}{edge_out[0]}"
        _, delay_line = delay_measure(delay, pin_in, pin_out, rising_in, inverting, thresholds, vdd_v)
        lines += [
            delay_line,
            f"meas tran {slew} trig v({pin_out}) val={first:.6g} {edge_out}=1 "
            f"targ v({pin_out}) val={second:.6g} {edge_out}=1",
            result_echo(kind="delay", edge=edge_out, first=f"$&{delay}", second=f"$&{slew}", **fields),
        ]

    # settled output
    fall_from = times.fall_s - thresholds.ramp_start_s(run.slew_s, False)
    lines += [
        f"meas tran v{number}a find v({pin_out}) at={fall_from:.6e}",
        f"meas tran v{number}b find v({pin_out}) at={times.stop_s - times.step_s:.6e}",
        result_echo(kind="settle", edge="both", first=f"$&v{number}a", second=f"$&v{number}b", **fields),
    ]

    # input charge
    if run.capacitance:
        rise_from = times.rise_s - thresholds.ramp_start_s(run.slew_s, True)
        lines += [
            f"meas tran q{number}r integ i(vin_{pin_in}) from={rise_from:.6e} to={fall_from:.6e}",
            f"meas tran q{number}f integ i(vin_{pin_in}) from={fall_from:.6e} to={times.stop_s:.6e}",
            result_echo(kind="charge", edge="rise", first=f"$&q{number}r", second=f"{vdd_v:.6g}", **fields),
            result_echo(kind="charge", edge="fall", first=f"$&q{number}f", second=f"{vdd_v:.6g}", **fields),
        ]
    return lines


def run_label(run: DelayRun, number: int) -> str:
    return (f"* run {number}: {run.arc.name} state {run.state_index}, point {run.i},{run.j}, "
            f"slew {run.slew_s * 1e12:.5g} ps, load {run.load_f * 1e15:.5g} fF")


def run_lines(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds,
              vdd_v: float) -> list[str]:
    times = timeline(run, thresholds)
    levels = run.arc.input_levels(run.state, 0)
    lines = [run_label(run, number)]
    for pin in plan.inputs:
        if pin == run.arc.related_pin:
            edges = [Edge(times.rise_s, run.slew_s, True), Edge(times.fall_s, run.slew_s, False)]
            points = ramp_sum(0, edges, thresholds, vdd_v)
        else:
            points = [(0.0, levels[pin] * vdd_v), (times.stop_s, levels[pin] * vdd_v)]
        lines.append(f"alter @vin_{node(pin)}[pwl] = [ {pwl_text(points)} ]")
    for pin in plan.outputs:
        load = run.load_f if pin == run.arc.output else 0.0
        lines.append(f"alter cload_{node(pin)} = {max(load, 1e-18):.6e}")
    lines.append(f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}")
    lines += measure_lines(plan, run, number, thresholds, vdd_v)
    lines.append("destroy all")
    return lines


def block_lines(plan: DeckPlan, block: ShiftBlock, first_number: int, thresholds: Thresholds,
                vdd_v: float, saved: str) -> list[str]:
    """One loop over the block's shifts, every run inside it."""
    # reset drops the save list, so it is given again after every reset
    lines = [f"foreach dvth_v {' '.join(shift_text(value) for value in block.dvth_v)}",
             "alterparam dvth_pmos = $dvth_v",
             "reset",
             f"save {saved}"]
    for number, run in enumerate(block.runs, first_number):
        lines += run_lines(plan, run, number, thresholds, vdd_v)
    lines.append("end")
    return lines


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------

def render_template(name: str, values: dict[str, object]) -> str:
    text = (TEMPLATES / name).read_text()

    def substitute(match: re.Match) -> str:
        key = match.group(1)
        if key not in values:
            raise DeckError(f"template {name} names {key}, which the deck does not give")
        return str(values[key])

    rendered = re.sub(r"\{\{\s*(\w+)\s*\}\}", substitute, text)
    return rendered


def render_arc_deck(plan: DeckPlan, kit) -> str:
    thresholds = Thresholds.from_header(kit.header)
    vdd_v = kit.vdd_v
    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in plan.supplies.items()]
    sources = [f"Vin_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in plan.inputs]
    loads = [f"Cload_{node(pin)} {node(pin)} 0 1f" for pin in plan.outputs]
    runs = plan.runs
    related = [pin for pin in plan.inputs if any(run.arc.related_pin == pin for run in runs)]
    measured = [pin for pin in plan.outputs if any(run.arc.output == pin for run in runs)]
    saved = " ".join([*(f"v({node(pin)})" for pin in related + measured),
                      *(f"i(vin_{node(pin)})" for pin in related)])

    body, number = [], 0
    for block in plan.blocks:
        body += block_lines(plan, block, number, thresholds, vdd_v, saved)
        number += len(block.runs)
    return render_template("arc.sp", {
        "deck":          plan.name,
        "cell":          plan.cell,
        "kit":           kit.name,
        "transients":    plan.transients,
        "models":        "\n".join(kit.model_lines),
        "netlist":       plan.netlist,
        "temperature_c": f"{kit.temperature_c:g}",
        "options":       plan.options,
        "nodes":         " ".join(node(port) for port in plan.ports),
        "supplies":      "\n".join(supplies),
        "sources":       "\n".join(sources),
        "loads":         "\n".join(loads),
        "blocks":        "\n".join(body),
    })
