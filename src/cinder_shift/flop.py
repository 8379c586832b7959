# ----------------------------------------------------------------------
# flop.py  flip-flop clock edge decks
# ----------------------------------------------------------------------

from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from .deck import (LEAD_S, OPTIONS, POINTS_PER_EDGE, SETTLE_OHM, SETTLE_S, DeckError, Edge, Thresholds,
                   node, pwl_text, edge_sum, render_template)
from .cells import CellError, capacitance_scale, subckt_ports, time_scale
from .netlist import build_netlist
from .spice import kit_environment, run_ngspice, spiceinit_text, trouble

QUIET_S    = 1.0e-9     # side inputs settled this long before a clock ramp starts
TAG        = "CLOCK_TO_Q"
SHIFT_TAG  = "SHIFT"


class FlopError(Exception):
    pass


# ----------------------------------------------------------------------
# Cell
# ----------------------------------------------------------------------

@dataclass
class Flop:
    kit:       object
    name:      str
    netlist:   Path
    ports:     list[str]
    clock:     str
    data:      str
    clear:     str
    preset:    str | None
    output:    str
    outputs:   list[str]
    slews_s:   list[float]      # index_1 of the clock to output cell_rise table
    loads_f:   list[float]      # index_2 of the same table

    @property
    def supplies(self) -> dict[str, float]:
        return {port: self.kit.supplies[port] for port in self.ports if port in self.kit.supplies}


def control_pin(expression: str | None, name: str, where: str) -> tuple[str | None, bool]:
    """Pin of an ff clear or preset and whether it is active low."""
    if not expression:
        return None, False
    text = expression.strip()
    active_low = text.startswith("!")
    pin = text.lstrip("!").strip()
    if not pin.isidentifier():
        raise FlopError(f"{where}: {name} {expression!r} is not one pin or its inverse")
    return pin, active_low


def prepare_flop(kit, cell: str, build: Path) -> Flop:
    """Aged netlist, pins and the kit's clock table axes of one flop."""
    name = kit.cell_name(cell)
    info = kit.cell(name)
    if len(info.ffs) != 1:
        raise FlopError(f"{name}: {len(info.ffs)} ff groups, a clock edge deck takes exactly one")
    ff = info.ffs[0]
    clock, data = ff.get("clocked_on", ""), ff.get("next_state", "")
    if not (clock.isidentifier() and data.isidentifier()):
        raise FlopError(f"{name}: clocked_on {clock!r} and next_state {data!r} must both be bare pins")

    # a known start state comes from the clear, held asserted at time zero
    clear, clear_low = control_pin(ff.get("clear"), "clear", name)
    preset, preset_low = control_pin(ff.get("preset"), "preset", name)
    if clear is None or not clear_low:
        raise FlopError(f"{name}: clear {ff.get('clear')!r} is not an active-low pin")
    if preset is not None and not preset_low:
        raise FlopError(f"{name}: preset {ff.get('preset')!r} is not an active-low pin")

    state = ff["names"][0]
    outputs = [pin for pin in info.outputs if info.pins[pin].function == state]
    if len(outputs) != 1:
        raise FlopError(f"{name}: {len(outputs)} outputs have the function {state}")
    driven = {clock, data, clear} | ({preset} if preset else set())
    loose = sorted(set(info.inputs) - driven)
    if loose:
        raise FlopError(f"{name}: inputs {loose} have no place in a clock edge deck")

    netlist = build_netlist(kit, name, build / "netlists" / f"{name}.sp", build / "extract" / name)
    try:
        ports = subckt_ports(netlist, name)
        seconds, farads = time_scale(kit), capacitance_scale(kit)
    except CellError as error:
        raise FlopError(str(error)) from error
    missing = [pin for pin in info.inputs + info.outputs if pin not in ports]
    strangers = [port for port in ports if port not in info.pins and port not in kit.supplies]
    if missing or strangers:
        raise FlopError(f"{name}: pins {missing} are not ports, ports {strangers} are not pins or supplies")

    tables = [timing.tables["cell_rise"] for timing in info.timings
              if timing.pin == outputs[0] and timing.related_pin == clock and "cell_rise" in timing.tables]
    if not tables:
        raise FlopError(f"{name}: the kit Liberty has no cell_rise table for {clock} to {outputs[0]}")
    table = tables[0]
    if table.index_2 is None:
        raise FlopError(f"{name}: {clock} to {outputs[0]} cell_rise has no load axis")

    return Flop(kit, name, netlist.resolve(), ports, clock, data, clear, preset, outputs[0],
                [pin for pin in info.outputs if pin in ports],
                [value * seconds for value in table.index_1],
                [value * farads for value in table.index_2])


# ----------------------------------------------------------------------
# Timeline and stimulus
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ClockTimeline:
    """Input threshold crossings of every edge, in seconds."""
    release_s: float     # clear deasserted
    first_s:   float     # clock rises, Q follows D high
    fall_s:    float     # clock falls
    data_s:    float     # D falls
    second_s:  float     # clock rises, Q follows D low
    stop_s:    float
    step_s:    float
    settle_s:  float


def clock_timeline(thresholds: Thresholds, slew_s: float, side_slew_s: float, load_f: float) -> ClockTimeline:
    rise = thresholds.edge_s(slew_s, True)
    fall = thresholds.edge_s(slew_s, False)
    settle = SETTLE_S + SETTLE_OHM * load_f + max(rise, fall)

    # clear released, then the first rising edge
    release = LEAD_S + thresholds.edge_lead_s(side_slew_s, True)
    first_start = LEAD_S + thresholds.edge_s(side_slew_s, True) + QUIET_S
    first = first_start + thresholds.edge_lead_s(slew_s, True)

    # D falls once the clock is low, and settles QUIET_S before the second ramp starts
    clock_fall = first + rise + settle
    data_start = clock_fall - thresholds.edge_lead_s(slew_s, False) + fall
    data = data_start + thresholds.edge_lead_s(side_slew_s, False)
    second_start = data_start + thresholds.edge_s(side_slew_s, False) + QUIET_S
    second = second_start + thresholds.edge_lead_s(slew_s, True)

    # second edge and its settling
    stop = second + rise + settle
    return ClockTimeline(release, first, clock_fall, data, second, stop,
                         (stop - second) / POINTS_PER_EDGE, settle)


def input_points(flop: Flop, times: ClockTimeline, thresholds: Thresholds, slew_s: float,
                 side_slew_s: float) -> dict[str, list[tuple[float, float]]]:
    vdd_v = flop.kit.vdd_v
    clock = [Edge(times.first_s, slew_s, True), Edge(times.fall_s, slew_s, False),
             Edge(times.second_s, slew_s, True)]
    points = {
        flop.clock: edge_sum(0, clock, thresholds, vdd_v),
        flop.data:  edge_sum(1, [Edge(times.data_s, side_slew_s, False)], thresholds, vdd_v),
        flop.clear: edge_sum(0, [Edge(times.release_s, side_slew_s, True)], thresholds, vdd_v),
    }
    if flop.preset:
        points[flop.preset] = [(0.0, vdd_v), (times.stop_s, vdd_v)]
    return points


# ----------------------------------------------------------------------
# Rendering
# ----------------------------------------------------------------------

def deck_name(slew_s: float, load_f: float, count: int) -> str:
    return f"clock_edge_{slew_s * 1e12:g}ps_{load_f * 1e15:g}fF_{count}"


def run_lines(flop: Flop, times: ClockTimeline, thresholds: Thresholds, number: int) -> list[str]:
    vdd_v = flop.kit.vdd_v
    clock, output = node(flop.clock), node(flop.output)
    level_in = thresholds.input_rise * vdd_v
    rise_out = thresholds.output_rise * vdd_v
    fall_out = thresholds.output_fall * vdd_v

    # the second edge's search starts at the clock fall, past the first Q edge
    after = f"td={times.fall_s:.6e}"
    return [
        f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}",
        f"meas tran d{number}r trig v({clock}) val={level_in:.6g} rise=1 "
        f"targ v({output}) val={rise_out:.6g} rise=1",
        f"meas tran d{number}f trig v({clock}) val={level_in:.6g} {after} rise=1 "
        f"targ v({output}) val={fall_out:.6g} {after} fall=1",
        f"echo {TAG} {number} $dvth_v $&d{number}r $&d{number}f",
        "destroy all",
    ]


def render_clock_deck(flop: Flop, slew_s: float, load_f: float, dvth_v: Sequence[float], count: int,
                      name: str | None = None) -> str:
    """Deck of count transients a shift, each with two rising clock edges."""
    if count < 0 or not dvth_v:
        raise FlopError(f"{flop.name}: {count} transients over {len(dvth_v)} shifts")
    kit = flop.kit
    thresholds = Thresholds.from_kit(kit)

    # D and the clear take the kit's smallest slew, so only the clock's slew
    # stretches the window
    side_slew_s = min(flop.slews_s)
    times = clock_timeline(thresholds, slew_s, side_slew_s, load_f)
    try:
        points = input_points(flop, times, thresholds, slew_s, side_slew_s)
    except DeckError as error:
        raise FlopError(f"{flop.name}: {error}") from error

    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in flop.supplies.items()]
    sources = [f"Vin_{node(pin)} {node(pin)} 0 pwl({pwl_text(pin_points)})" for pin, pin_points in points.items()]
    # every output carries the point's load, as signoff's re-simulation loads them
    loads = [f"Cload_{node(pin)} {node(pin)} 0 {load_f:.6e}" for pin in flop.outputs]
    body = []
    for number in range(count):
        body += run_lines(flop, times, thresholds, number)

    try:
        return render_template("clock_edge.sp", {
            "deck":          name or deck_name(slew_s, load_f, count),
            "cell":          flop.name,
            "kit":           kit.name,
            "transients":    count * len(dvth_v),
            "shifts":        len(dvth_v),
            "models":        "\n".join(kit.model_lines),
            "netlist":       flop.netlist,
            "temperature_c": f"{kit.temperature_c:g}",
            "options":       OPTIONS,
            "nodes":         " ".join(node(port) for port in flop.ports),
            "supplies":      "\n".join(supplies),
            "sources":       "\n".join(sources),
            "loads":         "\n".join(loads),
            "saved":         f"v({node(flop.clock)}) v({node(flop.output)})",
            "dvth_list":     " ".join(f"{value:.4f}" for value in dvth_v),
            "runs":          "\n".join(body),
        })
    except DeckError as error:
        raise FlopError(str(error)) from error


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_deck(kit, text: str, folder: Path) -> tuple[list[str], int, float]:
    """Runs one deck in its own folder; returns its lines, exit code and CPU seconds."""
    run = run_ngspice(text, folder, spiceinit_text(kit), kit_environment(kit))
    return run.lines, run.exit_code, run.cpu_s


def read_delays(lines: list[str], exit_code: int, where: str, dvth_v: Sequence[float], count: int,
                stop_s: float) -> list[tuple[float, float]]:
    """Clock to Q rise and fall delays of every transient, shift by shift."""
    if exit_code != 0:
        raise FlopError(f"{where}: ngspice exited with {exit_code}")
    found = trouble(lines)
    if found:
        more = f" and {len(found) - 1} more" if len(found) > 1 else ""
        raise FlopError(f"{where}: ngspice reported: {found[0]!r}{more}")

    shifts = [line.split() for line in lines if line.startswith(SHIFT_TAG)]
    if [len(words) for words in shifts] != [2] * len(dvth_v):
        raise FlopError(f"{where}: {len(shifts)} shift lines for {len(dvth_v)} shifts")

    delays = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != TAG:
            continue
        try:
            if len(words) != 5:
                raise ValueError(line)
            key = (int(words[1]), round(float(words[2]), 6))
            rise, fall = float(words[3]), float(words[4])
        except ValueError:
            raise FlopError(f"{where}: garbled delay line: {line.strip()!r}") from None
        if key in delays:
            raise FlopError(f"{where}: delay line {key} is repeated")
        if not all(math.isfinite(value) and 0 < value < stop_s for value in (rise, fall)):
            raise FlopError(f"{where}: delay outside the {stop_s:.4g} s window: {line.strip()!r}")
        delays[key] = (rise, fall)

    expected = [(number, round(value, 6)) for value in dvth_v for number in range(count)]
    missing = [key for key in expected if key not in delays]
    if missing:
        raise FlopError(f"{where}: {len(missing)} delay lines missing, first transient {missing[0]}")
    extra = sorted(set(delays) - set(expected))
    if extra:
        raise FlopError(f"{where}: unexpected delay line {extra[0]}")
    return [delays[key] for key in expected]


@dataclass(frozen=True)
class TransientCost:
    per_transient_s: float
    loaded_cpu_s:    float
    empty_cpu_s:     float
    clock_to_q_s:    list[tuple[float, float]]     # Q rise, Q fall of each transient
    stop_s:          float


def transient_cost_s(kit, cell: str, slew_s: float, load_f: float, build: Path, count: int) -> TransientCost:
    """CPU seconds of one clock edge transient, as loaded less empty deck over count."""
    if count < 1:
        raise FlopError(f"{cell}: the cost needs at least one transient, not {count}")
    build = Path(build)
    flop = prepare_flop(kit, cell, build)
    thresholds = Thresholds.from_kit(kit)
    stop_s = clock_timeline(thresholds, slew_s, min(flop.slews_s), load_f).stop_s
    shifts = [0.0]

    cpu = {}
    delays = []
    for runs in (count, 0):
        name = deck_name(slew_s, load_f, runs)
        folder = build / "runs" / flop.name / name
        lines, exit_code, cpu[runs] = run_deck(kit, render_clock_deck(flop, slew_s, load_f, shifts, runs, name),
                                               folder)
        found = read_delays(lines, exit_code, str(folder / "deck.sp"), shifts, runs, stop_s)
        if runs:
            delays = found

    return TransientCost((cpu[count] - cpu[0]) / count, cpu[count], cpu[0], delays, stop_s)
