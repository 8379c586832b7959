# ----------------------------------------------------------------------
# deck.py  ngspice arc decks rendered from templates
# ----------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

import numpy as np

from . import PROJECT_ROOT
from .logic import (DISABLE, DRIVER_OFF, ENABLE, FLOP_TYPES, INPUT_CHARGE, NEGATIVE_UNATE, RISING_EDGE, Arc,
                    FlipFlop, SideState)
from .netlist import NetlistError, terminal_devices
from .spice import result_echo
from .waveform import RAMP, EdgeShape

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
SETTLE_FULL_S   = 20e-9      # least settling time at a group's largest load
POINTS_PER_EDGE = 40         # largest time step, as a share of a half window

# Input charge is integrated from the start of each input edge to this long
# past the end of a ramp of the same slew and crossing, over the swing within.
# A window from one settled level to the next makes rise and fall equal by
# charge conservation. This one came nearest the kits' own rise and fall
# values of the windows studied (reference report, section 4).
CHARGE_AFTER_S  = 10e-12

# Three-state outputs. An enable starts Z at the other rail through a
# resistor large against the driver. A disable holds Z at mid-rail by a
# source and times the channel current of the transistors at Z falling to
# a share of the fresh cell's driven value (definition chosen by the
# disable study, reference report). The source's own current also carries
# the displacement current of the cell's inner nodes, which steps where the
# enable pin's ramp ends. The level is the fresh cell's at every shift,
# because a share of the aged value jumped by about 11 ps.
HOLD_OHM        = 1e6
RELEASE_LEVEL   = 0.5        # share of VDD at which a disable holds Z
RELEASE_SHARE   = 0.10       # share of the fresh driven current that ends a disable
DUT_INSTANCE    = "xdut"     # the cell's instance in arc.sp


# Flip-flop decks. Each tran carries one edge of the related pin from a
# state set by .ic on the latch nodes at its operating point. With klu
# there, the operating point printed "Dynamic gmin stepping failed" on
# sg13g2 dfrbp_1, so these decks leave klu off, as the path decks do.
# trtol and chgtol are the loosest settings that the clock edge study
# found within a quarter of the arc bound (performance report, section 5.1).
CLOCK_EDGE_OPTIONS = "method=gear reltol=1e-3 chgtol=1e-15 trtol=0.15"

# D moves to its new level this long before the clock's input threshold
# crossing, at the kit's smallest slew. Two master latch nodes float while
# the clock is low, so D held from the operating point gave clock to Q up
# to 0.9 ps off the value of any lead from 0.5 to 2 ns (clock edge study).
CLOCK_DATA_LEAD_S  = 1.0e-9


CLOCK_EDGE_KEYS = ("trtol", "chgtol")    # taken from CLOCK_EDGE_OPTIONS, the rest from the project's


def clock_edge_options(options: str) -> str:
    """A flip-flop deck's options: the project's, without klu, at the clock edge deck's trtol and chgtol."""
    own = {word.split("=", 1)[0]: word for word in CLOCK_EDGE_OPTIONS.split() if "=" in word}
    words = [word for word in options.split() if word != "klu"]
    for key in CLOCK_EDGE_KEYS:
        words = [own[key] if word.startswith(f"{key}=") else word for word in words]
        if own[key] not in words:
            words.append(own[key])
    return " ".join(words)


class DeckError(Exception):
    pass


# ----------------------------------------------------------------------
# Thresholds and stimulus
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Thresholds:
    """Liberty's thresholds as fractions of the swing, and the kit's input edge."""
    input_rise:  float
    input_fall:  float
    output_rise: float
    output_fall: float
    lower_rise:  float
    lower_fall:  float
    upper_rise:  float
    upper_fall:  float
    slew_derate: float
    shape:       EdgeShape = RAMP

    @classmethod
    def from_header(cls, header, shape: EdgeShape = RAMP) -> "Thresholds":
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
            shape       = shape,
        )

    @classmethod
    def from_kit(cls, kit) -> "Thresholds":
        return cls.from_header(kit.header, kit.edge_shape)

    def traversed(self, rising: bool) -> tuple[float, float, float]:
        """Lower, upper and input threshold as shares of the swing an edge has crossed."""
        if rising:
            return self.lower_rise, self.upper_rise, self.input_rise
        return 1 - self.upper_fall, 1 - self.lower_fall, 1 - self.input_fall

    def time_scale_s(self, slew_s: float, rising: bool) -> float:
        """Seconds per unit of the shape's time at this Liberty slew."""
        if self.shape.is_ramp:
            lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
            return slew_s * self.slew_derate / (upper - lower)
        lower, upper, _ = self.traversed(rising)
        return slew_s * self.slew_derate / (self.shape.time_at(upper) - self.shape.time_at(lower))

    def edge_s(self, slew_s: float, rising: bool) -> float:
        """Time from the edge's start to its far rail at this Liberty slew."""
        return self.time_scale_s(slew_s, rising) * self.shape.times[-1]

    def charge_window_s(self, slew_s: float, rising: bool) -> float:
        """Time from the edge's start to the end of a ramp of this slew crossing the input threshold with it.

        The pin capacitance window was chosen on straight ramps against the
        kits' own values. A shaped edge's tail would stretch it over much of
        the output's transition and read the pin about 15% heavier, so the
        window keeps the ramp's span about the input threshold crossing.
        """
        if self.shape.is_ramp:
            return self.edge_s(slew_s, rising)
        lower, upper = (self.lower_rise, self.upper_rise) if rising else (self.lower_fall, self.upper_fall)
        ramp_s = slew_s * self.slew_derate / (upper - lower)
        _, _, middle = self.traversed(rising)
        return self.edge_lead_s(slew_s, rising) + (1 - middle) * ramp_s

    def share_after_s(self, slew_s: float, rising: bool, elapsed_s: float) -> float:
        """Share of the swing an edge has crossed this long after its start."""
        return float(self.shape.share_at(np.array([elapsed_s / self.time_scale_s(slew_s, rising)]))[0])

    def table_transition_s(self, measured_s: float) -> float:
        """Liberty transition of a measured lower-to-upper threshold time."""
        return measured_s / self.slew_derate

    def edge_lead_s(self, slew_s: float, rising: bool) -> float:
        """Time from the edge's start to its input threshold crossing."""
        _, _, middle = self.traversed(rising)
        return self.time_scale_s(slew_s, rising) * self.shape.time_at(middle)


@dataclass(frozen=True)
class Edge:
    """One input edge, placed by its input threshold crossing."""
    time_s: float
    slew_s: float
    rising: bool


def edge_sum(start_level: int, edges: Sequence[Edge], thresholds: Thresholds,
             vdd_v: float) -> list[tuple[float, float]]:
    """PWL points of a clipped sum of edges, with strictly rising times.

    A pulse shorter than its edges stops short of the rail instead of giving
    a PWL with times out of order, which ngspice would only warn about.
    """
    shape = thresholds.shape
    placed = []
    for edge in edges:
        start = edge.time_s - thresholds.edge_lead_s(edge.slew_s, edge.rising)
        if start < 0:
            raise DeckError(f"edge at {edge.time_s:.4g} s starts before time zero")
        scale = thresholds.time_scale_s(edge.slew_s, edge.rising)
        placed.append((start, scale, 1.0 if edge.rising else -1.0))

    corners = [start + scale * shape.times for start, scale, _ in placed]
    times = np.array(sorted({0.0, *(float(time) for edge_times in corners for time in edge_times)}))
    share = np.full(times.shape, float(start_level))
    for edge_times, (_, _, sign) in zip(corners, placed):
        share += sign * np.interp(times, edge_times, shape.shares, left=0.0, right=1.0)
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
    arc:            Arc
    state_index:    int
    i:              int
    j:              int
    slew_s:         float
    load_f:         float
    capacitance:    bool  = False
    largest_load_f: float = 0.0
    partners:       tuple[Arc, ...] = ()     # other outputs' arcs measured in the same trans
    side_slew_s:    float = 0.0              # a clock edge's data pins move at this slew

    @property
    def state(self) -> SideState:
        return self.arc.states[self.state_index]


@dataclass
class Timeline:
    rise_s:  float     # input threshold crossing of the rising edge
    fall_s:  float     # input threshold crossing of the falling edge
    stop_s:  float
    step_s:  float


def settle_s(load_f: float, largest_load_f: float) -> float:
    """Settling time after an edge, less the edge itself.

    A kit sizes a cell's largest load to its drive, so the second term
    gives weak cells (a21oi_1 through two aged series PMOS) the time that
    SETTLE_OHM alone gives strong ones.
    """
    scaled = SETTLE_FULL_S * load_f / largest_load_f if largest_load_f > 0 else 0.0
    return SETTLE_S + max(SETTLE_OHM * load_f, scaled)


def timeline(run: DelayRun, thresholds: Thresholds) -> Timeline:
    edge = max(thresholds.edge_s(run.slew_s, True), thresholds.edge_s(run.slew_s, False))
    settle = settle_s(run.load_f, run.largest_load_f) + edge
    rise = LEAD_S + thresholds.edge_lead_s(run.slew_s, True)
    fall = rise + edge + settle
    stop = fall + edge + settle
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
    own_load_f: dict[str, float] = field(default_factory=dict)   # output's own capacitance, per output edge
    flop:       FlipFlop | None = None
    latches:    dict[str, str] = field(default_factory=dict)
    channel:    dict[str, tuple[str, ...]] = field(default_factory=dict)  # a disabled output's channel currents

    @property
    def timing_type(self) -> str:
        kinds = {run.arc.timing_type for run in self.runs}
        if len(kinds) != 1:
            raise DeckError(f"deck {self.name} mixes timing types {sorted(kinds)}")
        return kinds.pop()

    def channel_of(self, pin: str) -> tuple[str, ...]:
        if not self.channel.get(pin):
            raise DeckError(f"deck {self.name}: no channel current vectors of {pin}, which its disable needs")
        return self.channel[pin]

    def load_f(self, run: DelayRun, edge: str) -> float:
        """The load hung on the output for one output edge of a run."""
        if not self.own_load_f:
            return run.load_f
        load = run.load_f - self.own_load_f[edge]
        if load <= 0:
            raise DeckError(f"deck {self.name}: index_2 point {run.load_f * 1e15:.4g} fF is not above "
                            f"{run.arc.output}'s own {edge} capacitance {self.own_load_f[edge] * 1e15:.4g} fF")
        return load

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


@dataclass
class EdgeTimeline:
    """One input edge in its own tran, from the operating point of the level before it."""
    start_s: float     # the edge begins
    cross_s: float     # input threshold crossing
    edge_s:  float
    stop_s:  float
    step_s:  float


def edge_timeline(run: DelayRun, thresholds: Thresholds, rising: bool, lead_s: float = LEAD_S) -> EdgeTimeline:
    edge = thresholds.edge_s(run.slew_s, rising)
    cross = lead_s + thresholds.edge_lead_s(run.slew_s, rising)
    stop = lead_s + edge + settle_s(run.load_f, run.largest_load_f) + edge
    return EdgeTimeline(lead_s, cross, edge, stop, (stop - cross) / POINTS_PER_EDGE)


def measure_lines(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds,
                  vdd_v: float, rising_in: bool) -> list[str]:
    """Delay, slew, settled levels and input charge of one input edge's tran."""
    arc, times = run.arc, edge_timeline(run, thresholds, rising_in)
    pin_in, pin_out = node(arc.related_pin), node(arc.output)
    inverting = arc.timing_sense == NEGATIVE_UNATE
    fields = dict(cell=plan.cell, arc=arc.name, state=run.state_index, i=run.i, j=run.j, dvth_v="$dvth_v")
    edge_in = "rise" if rising_in else "fall"

    # delay and slew
    rising_out = rising_in != inverting
    edge_out = "rise" if rising_out else "fall"
    lower = (thresholds.lower_rise if rising_out else thresholds.lower_fall) * vdd_v
    upper = (thresholds.upper_rise if rising_out else thresholds.upper_fall) * vdd_v
    first, second = (lower, upper) if rising_out else (upper, lower)
    label = f"{number}{edge_out[0]}"
    _, delay_line = delay_measure(f"d{label}", pin_in, pin_out, rising_in, inverting, thresholds, vdd_v)
    lines = [
        delay_line,
        f"meas tran t{label} trig v({pin_out}) val={first:.6g} {edge_out}=1 "
        f"targ v({pin_out}) val={second:.6g} {edge_out}=1",
        result_echo(kind="delay", edge=edge_out, first=f"$&d{label}", second=f"$&t{label}", **fields),
    ]

    # settled output, before the edge and at the end
    lines += [
        f"meas tran v{label}a find v({pin_out}) at={times.start_s / 2:.6e}",
        f"meas tran v{label}b find v({pin_out}) at={times.stop_s - times.step_s:.6e}",
        result_echo(kind="settle", edge=edge_out, first=f"$&v{label}a", second=f"$&v{label}b", **fields),
    ]

    # input charge over the swing within its window
    if run.capacitance:
        window_s = thresholds.charge_window_s(run.slew_s, rising_in) + CHARGE_AFTER_S
        swing_v = vdd_v * thresholds.share_after_s(run.slew_s, rising_in, window_s)
        lines += [
            f"meas tran q{label} integ i(vin_{pin_in}) from={times.start_s:.6e} "
            f"to={times.start_s + window_s:.6e}",
            result_echo(kind="charge", edge=edge_in, first=f"$&q{label}", second=f"{swing_v:.6g}", **fields),
        ]
    return lines


def source_lines(pins: Sequence[str], switching: str, levels: dict[str, int], slew_s: float, times: EdgeTimeline,
                 rising: bool, thresholds: Thresholds, vdd_v: float) -> list[str]:
    """One tran's sources: the switching pin's edge, every other pin at its level."""
    lines = []
    for pin in pins:
        if pin == switching:
            points = edge_sum(0 if rising else 1, [Edge(times.cross_s, slew_s, rising)], thresholds, vdd_v)
            points.append((times.stop_s, points[-1][1]))
        else:
            points = [(0.0, levels[pin] * vdd_v), (times.stop_s, levels[pin] * vdd_v)]
        lines.append(f"alter @vin_{node(pin)}[pwl] = [ {pwl_text(points)} ]")
    return lines


def three_state_lines(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds,
                      vdd_v: float) -> list[str]:
    """An enable or disable edge of the related pin for each output edge, each in a tran of its own."""
    arc = run.arc
    pin_in, pin_out = node(arc.related_pin), node(arc.output)
    rising_in = arc.related_rises("rise")
    fields = dict(cell=plan.cell, arc=arc.name, state=run.state_index, i=run.i, j=run.j, dvth_v="$dvth_v")
    edge_in = "rise" if rising_in else "fall"
    lines = [run_label(run, number)]
    for edge_out in ("rise", "fall"):
        times = edge_timeline(run, thresholds, rising_in)
        levels = arc.edge_levels(edge_out)

        # inputs, the related pin from its released or driving level
        lines += source_lines(plan.inputs, arc.related_pin, levels, run.slew_s, times, rising_in, thresholds, vdd_v)

        # Z starts at the other rail, or is held at mid-rail
        rising_out = edge_out == "rise"
        hold_v = (0.0 if rising_out else vdd_v) if arc.timing_type == ENABLE else RELEASE_LEVEL * vdd_v
        lines.append(f"alter @vhold_{pin_out}[pwl] = [ 0 {hold_v:.6g} {times.stop_s:.6e} {hold_v:.6g} ]")
        lines.append(f"alter cload_{pin_out} = {plan.load_f(run, edge_out):.6e}")
        lines.append(f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}")

        label = f"{number}{edge_out[0]}"
        level_in = (thresholds.input_rise if rising_in else thresholds.input_fall) * vdd_v
        trigger = f"trig v({pin_in}) val={level_in:.6g} {edge_in}=1"
        if arc.timing_type == ENABLE:
            level_out = (thresholds.output_rise if rising_out else thresholds.output_fall) * vdd_v
            lower = (thresholds.lower_rise if rising_out else thresholds.lower_fall) * vdd_v
            upper = (thresholds.upper_rise if rising_out else thresholds.upper_fall) * vdd_v
            first, second = (lower, upper) if rising_out else (upper, lower)
            lines += [
                f"meas tran d{label} {trigger} targ v({pin_out}) val={level_out:.6g} {edge_out}=1",
                f"meas tran t{label} trig v({pin_out}) val={first:.6g} {edge_out}=1 "
                f"targ v({pin_out}) val={second:.6g} {edge_out}=1",
                result_echo(kind="delay", edge=edge_out, first=f"$&d{label}", second=f"$&t{label}", **fields),
                f"meas tran v{label}a find v({pin_out}) at={times.start_s / 2:.6e}",
                f"meas tran v{label}b find v({pin_out}) at={times.stop_s - times.step_s:.6e}",
                result_echo(kind="settle", edge=edge_out, first=f"$&v{label}a", second=f"$&v{label}b", **fields),
            ]
        else:
            # the last crossing, so that a kick of the released current does not end it early
            conduct = f"conduct_{pin_out}"
            lines += [
                f"let {conduct} = {channel_sum(plan.channel_of(arc.output))}",
                f"meas tran i{label}a find {conduct} at={times.start_s / 2:.6e}",
                f"meas tran i{label}b find {conduct} at={times.stop_s - times.step_s:.6e}",
                f"let r{label} = {RELEASE_SHARE:g} * ${fresh_name(plan, run, edge_out)}",
                f"meas tran d{label} {trigger} targ {conduct} val=$&r{label} cross=LAST",
                result_echo(kind="delay", edge=edge_out, first=f"$&d{label}", second=f"$&i{label}a", **fields),
                result_echo(kind="settle", edge=edge_out, first=f"$&i{label}a", second=f"$&i{label}b", **fields),
            ]

        # Input charge of the related pin's edge, the larger of the two data
        # levels. destroy drops the first tran's vectors, so its charge is kept
        # in a variable.
        if run.capacitance:
            window_s = thresholds.charge_window_s(run.slew_s, rising_in) + CHARGE_AFTER_S
            swing_v = vdd_v * thresholds.share_after_s(run.slew_s, rising_in, window_s)
            lines.append(f"meas tran q{label} integ i(vin_{pin_in}) from={times.start_s:.6e} "
                         f"to={times.start_s + window_s:.6e}")
            if rising_out:
                lines.append(f"set charge{number} = $&q{label}")
            else:
                lines += [f"let q{number}m = max(abs(q{label}), abs($charge{number}))",
                          result_echo(kind="charge", edge=edge_in, first=f"$&q{number}m", second=f"{swing_v:.6g}",
                                      **fields)]
        lines.append("destroy all")
    return lines


def channel_vectors(kit, netlist: Path, cell: str, pin: str, instance: str) -> tuple[str, ...]:
    """ngspice vectors of the channel currents of a cell's devices at pin, in one instance of it."""
    if kit.channel_current is None:
        raise DeckError(f"kit {kit.name}: [spice] channel_current is not given, which the disable of {cell} "
                        f"needs")
    try:
        devices = terminal_devices(Path(netlist).read_text(), cell, pin, (*kit.pmos_models, *kit.nmos_models))
    except OSError as error:
        raise DeckError(f"netlist of {cell}: {error}") from None
    except NetlistError as error:
        raise DeckError(str(error)) from None
    return tuple(kit.channel_current.format(instance=f"{instance}.{name}", model=model).lower()
                 for name, model in devices)


def channel_sum(vectors: Sequence[str]) -> str:
    """Magnitudes added, as ngspice's [id] of a BSIM4 device keeps its sign whichever terminal leads."""
    if not vectors:
        raise DeckError("no channel current vectors to add")
    return " + ".join(f"abs({vector})" for vector in vectors)


def fresh_name(plan: DeckPlan, run: DelayRun, edge_out: str) -> str:
    """The variable holding the fresh cell's channel current of one disable run's output edge."""
    held = list(dict.fromkeys((item.arc.name, item.state_index) for item in plan.runs))
    return f"fresh{held.index((run.arc.name, run.state_index))}{edge_out[0]}"


def fresh_lines(plan: DeckPlan, thresholds: Thresholds, vdd_v: float) -> list[str]:
    """Operating points of the fresh cell, its channel current at the output before each disable edge.

    The current does not depend on the slew or the load, so the first run
    of each arc and state stands for the rest.
    """
    lines = ["* fresh cell's channel currents at the output, the release level at every shift",
             "alterparam dvth_pmos = 0", "reset"]
    firsts = {}
    for run in plan.runs:
        firsts.setdefault((run.arc.name, run.state_index), run)
    hold_v = RELEASE_LEVEL * vdd_v
    for run in firsts.values():
        arc = run.arc
        pin_out = node(arc.output)
        rising_in = arc.related_rises("rise")
        times = edge_timeline(run, thresholds, rising_in)
        for edge_out in ("rise", "fall"):
            lines += source_lines(plan.inputs, arc.related_pin, arc.edge_levels(edge_out), run.slew_s, times,
                                  rising_in, thresholds, vdd_v)
            lines += [f"alter @vhold_{pin_out}[pwl] = [ 0 {hold_v:.6g} {times.stop_s:.6e} {hold_v:.6g} ]",
                      "op",
                      f"let held = {channel_sum(plan.channel_of(arc.output))}",
                      f"set {fresh_name(plan, run, edge_out)} = $&held",
                      "destroy all"]
    return lines


def charge_lines(pin: str, run: DelayRun, number: int, rising: bool, times: EdgeTimeline, thresholds: Thresholds,
                 vdd_v: float, fields: dict) -> list[str]:
    """Charge of a driven pin over the swing within its window, and the end of the tran."""
    edge = "rise" if rising else "fall"
    label = f"{number}{edge[0]}"
    window_s = thresholds.charge_window_s(run.slew_s, rising) + CHARGE_AFTER_S
    swing_v = vdd_v * thresholds.share_after_s(run.slew_s, rising, window_s)
    return [
        f"meas tran q{label} integ i(vin_{pin}) from={times.start_s:.6e} to={times.start_s + window_s:.6e}",
        result_echo(kind="charge", edge=edge, first=f"$&q{label}", second=f"{swing_v:.6g}", **fields),
        "destroy all",
    ]


def driver_off_lines(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds,
                     vdd_v: float) -> list[str]:
    """An output driven by the input edge with its driver off, charge only."""
    arc = run.arc
    pin = node(arc.output)
    levels = run.state.as_dict()
    fields = dict(cell=plan.cell, arc=arc.name, state=run.state_index, i=run.i, j=run.j, dvth_v="$dvth_v")
    lines = [run_label(run, number)]
    for rising in (True, False):
        times = edge_timeline(run, thresholds, rising)
        lines += source_lines(plan.inputs, arc.output, levels, run.slew_s, times, rising, thresholds, vdd_v)
        lines.append(f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}")
        lines += charge_lines(pin, run, number, rising, times, thresholds, vdd_v, fields)
    return lines


@dataclass(frozen=True)
class Tran:
    """One flip-flop tran and the latch levels of its operating point."""
    latches: tuple[int, int]
    lines:   tuple[str, ...]


def latch_lines(plan: DeckPlan, latches: tuple[int, int], vdd_v: float, saved: str) -> list[str]:
    """Latch levels of the trans that follow, set by .ic through parameters and a reset.

    A reset costs about a fifth of a second on dfrbp_1, as much as a short
    tran, so the trans of a loop are grouped by their latch levels.
    """
    slave, master = latches
    # reset rebuilds the circuit, so every alter comes after it and the save list is given again
    return [f"alterparam slave_v = {slave * vdd_v:.6g}",
            f"alterparam master_v = {master * vdd_v:.6g}",
            "reset",
            f"save {saved}"]


def stored_latches(plan: DeckPlan, levels: dict[str, int], stored: int) -> tuple[int, int]:
    if plan.flop is None or not plan.latches:
        raise DeckError(f"deck {plan.name}: a flip-flop run needs the cell's ff group and latch nodes")
    return plan.flop.latch_levels(levels, stored)


def partner_runs(run: DelayRun, edge_out: str) -> list[tuple[Arc, int, str]]:
    """Arcs of the other outputs that the same tran measures: (arc, state index, output edge).

    A flip-flop's Q and Q_N switch in the same tran of a clock or clear
    edge, so one tran gives both outputs' tables at the point.
    """
    arc, found = run.arc, []
    for partner in run.partners:
        if partner.related_pin != arc.related_pin or (partner.timing_type == RISING_EDGE) != (arc.timing_type == RISING_EDGE):
            raise DeckError(f"{partner.name} cannot be measured in the trans of {arc.name}")
        if arc.timing_type == RISING_EDGE:
            state = 0
            edges = [edge for edge in partner.edges if partner.edge_levels(edge) == arc.edge_levels(edge_out)]
        else:
            if run.state not in partner.states:
                raise DeckError(f"{partner.name} has no side state {run.state.when!r} of {arc.name}")
            state = partner.states.index(run.state)
            edges = list(partner.edges)
        edges = [edge for edge in edges if partner.stored_level(edge) == arc.stored_level(edge_out)]
        if len(edges) != 1:
            raise DeckError(f"{partner.name}: {len(edges)} output edges match {arc.name} {edge_out}, where one is measured")
        found.append((partner, state, edges[0]))
    return found


def data_lead_start_s(thresholds: Thresholds, slew_s: float, data_slew_s: float, lead_s: float) -> float:
    """Quiet time before the clock edge starts, so that D's edge starts no earlier than LEAD_S."""
    data_lead = max(thresholds.edge_lead_s(data_slew_s, rising) for rising in (True, False))
    return LEAD_S + max(0.0, lead_s + data_lead - thresholds.edge_lead_s(slew_s, True))


def flop_trans(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds, vdd_v: float,
               lead_s: float | None = None) -> list[Tran]:
    """One edge of the related pin for each output edge, each in a tran of its own from a stored state.

    In a clock edge tran the data pins start at the levels of the other
    output edge and move CLOCK_DATA_LEAD_S before the clock crosses.
    lead_s is the quiet time before the related edge starts.
    """
    arc = run.arc
    pin_in = node(arc.related_pin)
    clocked = arc.timing_type == RISING_EDGE
    if clocked and run.side_slew_s <= 0:
        raise DeckError(f"deck {plan.name}: {arc.name} has no slew for its data edges")
    if lead_s is None:
        lead_s = data_lead_start_s(thresholds, run.slew_s, run.side_slew_s, CLOCK_DATA_LEAD_S) if clocked else LEAD_S
    trans = []
    for edge_in_run in arc.edges:
        rising_in = arc.related_rises(edge_in_run)
        levels = arc.edge_levels(edge_in_run) if clocked else run.state.as_dict()
        start = {**levels, arc.related_pin: 0 if rising_in else 1}
        times = edge_timeline(run, thresholds, rising_in, lead_s)
        lines = [run_label(run, number)]
        lines += source_lines(plan.inputs, arc.related_pin, levels, run.slew_s, times, rising_in, thresholds, vdd_v)

        # data pins from the other edge's levels to this one's
        if clocked:
            before = arc.edge_levels("fall" if edge_in_run == "rise" else "rise")
            for pin in [pin for pin in levels if levels[pin] != before[pin]]:
                points = edge_sum(before[pin], [Edge(times.cross_s - CLOCK_DATA_LEAD_S, run.side_slew_s,
                                                     bool(levels[pin]))], thresholds, vdd_v)
                points.append((times.stop_s, points[-1][1]))
                lines = [line for line in lines if not line.startswith(f"alter @vin_{node(pin)}[pwl]")]
                lines.append(f"alter @vin_{node(pin)}[pwl] = [ {pwl_text(points)} ]")
                start[pin] = before[pin]
        for pin in plan.outputs:
            lines.append(f"alter cload_{node(pin)} = {run.load_f:.6e}")
        lines.append(f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}")

        # delay, slew and settled output of each output measured
        edge_in = "rise" if rising_in else "fall"
        level_in = (thresholds.input_rise if rising_in else thresholds.input_fall) * vdd_v
        measured = [(arc, run.state_index, edge_in_run), *partner_runs(run, edge_in_run)]
        for count, (measured_arc, state, edge_out) in enumerate(measured):
            pin_out = node(measured_arc.output)
            fields = dict(cell=plan.cell, arc=measured_arc.name, state=state, i=run.i, j=run.j, dvth_v="$dvth_v")
            rising_out = edge_out == "rise"
            label = f"{number}{edge_in_run[0]}{count}"
            level_out = (thresholds.output_rise if rising_out else thresholds.output_fall) * vdd_v
            lower = (thresholds.lower_rise if rising_out else thresholds.lower_fall) * vdd_v
            upper = (thresholds.upper_rise if rising_out else thresholds.upper_fall) * vdd_v
            first, second = (lower, upper) if rising_out else (upper, lower)
            lines += [
                f"meas tran d{label} trig v({pin_in}) val={level_in:.6g} {edge_in}=1 "
                f"targ v({pin_out}) val={level_out:.6g} {edge_out}=1",
                f"meas tran t{label} trig v({pin_out}) val={first:.6g} {edge_out}=1 "
                f"targ v({pin_out}) val={second:.6g} {edge_out}=1",
                result_echo(kind="delay", edge=edge_out, first=f"$&d{label}", second=f"$&t{label}", **fields),
                f"meas tran v{label}a find v({pin_out}) at={times.start_s / 2:.6e}",
                f"meas tran v{label}b find v({pin_out}) at={times.stop_s - times.step_s:.6e}",
                result_echo(kind="settle", edge=edge_out, first=f"$&v{label}a", second=f"$&v{label}b", **fields),
            ]
        lines.append("destroy all")
        trans.append(Tran(stored_latches(plan, start, arc.stored_level(edge_in_run)), tuple(lines)))
    return trans


TransMaker = Callable[[DeckPlan, DelayRun, int, Thresholds, float], list[Tran]]


def input_charge_trans(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds,
                       vdd_v: float) -> list[Tran]:
    """A flip-flop input driven alone from a stored state, charge only."""
    arc = run.arc
    pin = node(arc.related_pin)
    levels = run.state.as_dict()
    stored = levels.pop(plan.flop.state)
    fields = dict(cell=plan.cell, arc=arc.name, state=run.state_index, i=run.i, j=run.j, dvth_v="$dvth_v")
    trans = []
    for rising in (True, False):
        times = edge_timeline(run, thresholds, rising)
        lines = [run_label(run, number)]
        lines += source_lines(plan.inputs, arc.related_pin, levels, run.slew_s, times, rising, thresholds, vdd_v)
        for output in plan.outputs:
            lines.append(f"alter cload_{node(output)} = {run.load_f:.6e}")
        lines.append(f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}")
        lines += charge_lines(pin, run, number, rising, times, thresholds, vdd_v, fields)
        start = {**levels, arc.related_pin: 0 if rising else 1}
        trans.append(Tran(stored_latches(plan, start, stored), tuple(lines)))
    return trans


def run_label(run: DelayRun, number: int) -> str:
    return (f"* run {number}: {run.arc.name} state {run.state_index}, point {run.i},{run.j}, "
            f"slew {run.slew_s * 1e12:.5g} ps, load {run.load_f * 1e15:.5g} fF")


def run_lines(plan: DeckPlan, run: DelayRun, number: int, thresholds: Thresholds,
              vdd_v: float) -> list[str]:
    """The rising and the falling input edge, each in a tran of its own."""
    if run.arc.timing_type in (ENABLE, DISABLE):
        return three_state_lines(plan, run, number, thresholds, vdd_v)
    if run.arc.timing_type == DRIVER_OFF:
        return driver_off_lines(plan, run, number, thresholds, vdd_v)
    if run.arc.timing_type in (*FLOP_TYPES, INPUT_CHARGE):
        raise DeckError(f"deck {plan.name}: {run.arc.name} runs in trans grouped by latch levels (block_lines)")
    levels = run.arc.input_levels(run.state, 0)
    lines = [run_label(run, number)]
    # every output carries the point's load, as signoff's re-simulation loads them
    if not plan.own_load_f:
        for pin in plan.outputs:
            lines.append(f"alter cload_{node(pin)} = {run.load_f:.6e}")
    for rising_in in (True, False):
        times = edge_timeline(run, thresholds, rising_in)
        if plan.own_load_f:
            edge_out = "rise" if rising_in != (run.arc.timing_sense == NEGATIVE_UNATE) else "fall"
            for pin in plan.outputs:
                lines.append(f"alter cload_{node(pin)} = {plan.load_f(run, edge_out):.6e}")
        lines += source_lines(plan.inputs, run.arc.related_pin, levels, run.slew_s, times, rising_in,
                              thresholds, vdd_v)
        lines.append(f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}")
        lines += measure_lines(plan, run, number, thresholds, vdd_v, rising_in)
        lines.append("destroy all")
    return lines


def block_lines(plan: DeckPlan, block: ShiftBlock, first_number: int, thresholds: Thresholds,
                vdd_v: float, saved: str, trans_of: TransMaker = flop_trans) -> list[str]:
    """One loop over the block's shifts, every run inside it; trans_of gives a flip-flop run's trans."""
    lines = [f"foreach dvth_v {' '.join(shift_text(value) for value in block.dvth_v)}",
             "alterparam dvth_pmos = $dvth_v"]

    # flip-flop trans, grouped by the latch levels each reset sets
    if plan.flop is not None:
        trans = [tran for number, run in enumerate(block.runs, first_number)
                 for tran in (input_charge_trans if run.arc.timing_type == INPUT_CHARGE else trans_of)(
                     plan, run, number, thresholds, vdd_v)]
        for latches in dict.fromkeys(tran.latches for tran in trans):
            lines += latch_lines(plan, latches, vdd_v, saved)
            lines += [line for tran in trans if tran.latches == latches for line in tran.lines]
        lines.append("end")
        return lines

    # reset drops the save list, so it is given again after every reset
    lines += ["reset", f"save {saved}"]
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


def render_arc_deck(plan: DeckPlan, kit, trans_of: TransMaker = flop_trans) -> str:
    thresholds = Thresholds.from_kit(kit)
    vdd_v = kit.vdd_v
    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in plan.supplies.items()]
    sources = [f"Vin_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in plan.inputs]
    loads = [f"Cload_{node(pin)} {node(pin)} 0 1f" for pin in plan.outputs]
    runs = plan.runs
    related = [pin for pin in plan.inputs if any(run.arc.related_pin == pin for run in runs)]
    measured = [pin for pin in plan.outputs
                if any(arc.output == pin for run in runs for arc in (run.arc, *run.partners))]
    saved_vectors = [*(f"v({node(pin)})" for pin in related + measured), *(f"i(vin_{node(pin)})" for pin in related)]

    # three-state outputs held at their start, or at mid-rail
    timing_type = plan.timing_type
    for pin in measured:
        if timing_type == ENABLE:
            loads += [f"Rhold_{node(pin)} {node(pin)} hold_{node(pin)} {HOLD_OHM:g}",
                      f"Vhold_{node(pin)} hold_{node(pin)} 0 pwl(0 0 1 0)"]
        elif timing_type == DISABLE:
            loads.append(f"Vhold_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)")
            saved_vectors += [f"i(vhold_{node(pin)})", *plan.channel_of(pin)]
    saved = " ".join(saved_vectors)

    # latch levels of each flip-flop tran, set at its operating point
    if timing_type in (*FLOP_TYPES, INPUT_CHARGE):
        loads += [".param slave_v = 0 master_v = 0",
                  f".ic v(xdut.{plan.latches['slave']})={{slave_v}} v(xdut.{plan.latches['master']})={{master_v}}"]

    body, number = [], 0
    if timing_type == DISABLE:
        body += fresh_lines(plan, thresholds, vdd_v)
    for block in plan.blocks:
        body += block_lines(plan, block, number, thresholds, vdd_v, saved, trans_of)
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
