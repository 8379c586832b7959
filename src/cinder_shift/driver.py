# ----------------------------------------------------------------------
# driver.py  measured driver waveform from a chain of cells
# ----------------------------------------------------------------------

from __future__ import annotations

import datetime
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .cells import subckt_ports, time_scale
from .deck import OPTIONS, Edge, Thresholds, edge_sum, node, pwl_text, render_template
from .netlist import build_netlist
from .performance import commit
from .spice import kit_environment, ngspice_version, run_ngspice, spiceinit_text, trouble
from .waveform import (REBUILD_TOLERANCE, SHARES, WaveformError, average_edges, close_shape, file_text,
                       edge_times, normalise_edge, read_file, rebuild_differences)

LEAD_S        = 50e-12      # quiet time before the chain's first input edge
SETTLE_S      = 3.0e-9      # after each input edge, before the next
STEP_S        = 0.1e-12
MAX_STEP_S    = 0.5e-12     # fine enough to time a share of 0.01
TRACE         = "trace.txt"


class DriverError(Exception):
    pass


# ----------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Chain:
    cell:     str
    pin:      str
    sides:    dict[str, int]
    stages:   int
    slew_s:   float

    @property
    def measured(self) -> str:
        """The third stage's input, whose driver was itself driven by a real edge."""
        return "n2"


def chain_of(kit) -> Chain:
    """The kit's chain, at the middle slew of its cell's index_1."""
    driver = kit.driver
    for key in ("cell", "pin", "sides", "stages"):
        if key not in driver:
            raise DriverError(f"{kit.toml_path}: [driver] has no {key}")
    stages = driver["stages"]
    if not isinstance(stages, int) or isinstance(stages, bool) or stages < 4:
        raise DriverError(f"{kit.toml_path}: [driver] stages must be 4 or more, so the third stage is loaded "
                          f"like the others")
    sides = driver["sides"]
    if not isinstance(sides, dict) or any(isinstance(level, bool) or level not in (0, 1) for level in sides.values()):
        raise DriverError(f"{kit.toml_path}: [driver] sides must give each held pin 0 or 1, got {sides!r}")
    if driver["pin"] in sides:
        raise DriverError(f"{kit.toml_path}: [driver] holds {driver['pin']}, the switching pin, at a level")
    cell = kit.cell(driver["cell"])
    strangers = sorted(pin for pin in [driver["pin"], *sides] if pin not in cell.inputs)
    if strangers:
        raise DriverError(f"{kit.toml_path}: [driver] names {strangers[0]}, which is not an input of {cell.name}")
    tables = [timing.tables["cell_rise"] for timing in cell.timings
              if timing.related_pin == driver["pin"] and "cell_rise" in timing.tables]
    if not tables:
        raise DriverError(f"{cell.name}: no cell_rise table from {driver['pin']} gives the chain's slew")
    index = tables[0].index_1
    return Chain(cell.name, driver["pin"], {pin: int(level) for pin, level in sides.items()},
                 stages, index[len(index) // 2] * time_scale(kit))


def stage_lines(kit, chain: Chain, netlist: Path) -> list[str]:
    """Each stage drives the next stage's pin and one more pin of a spare cell."""
    ports = subckt_ports(netlist, chain.cell)
    info = kit.cell(chain.cell)
    if len(info.outputs) != 1:
        raise DriverError(f"{chain.cell}: a chain cell needs one output, has {len(info.outputs)}")
    output = info.outputs[0]
    loose = sorted(set(info.inputs) - {chain.pin} - set(chain.sides))
    if loose:
        raise DriverError(f"{kit.toml_path}: [driver] leaves {', '.join(loose)} of {chain.cell} undriven")
    high = next(port for port, volts in kit.supplies.items() if volts == kit.vdd_v)
    low = next(port for port, volts in kit.supplies.items() if volts == 0)

    def instance(name: str, net_in: str, net_out: str) -> str:
        words = []
        for port in ports:
            if port in kit.supplies:
                words.append(node(port))
            elif port == chain.pin:
                words.append(net_in)
            elif port == output:
                words.append(net_out)
            elif port in chain.sides:
                words.append(node(high) if chain.sides[port] else node(low))
            else:
                raise DriverError(f"{chain.cell}: port {port} is neither a pin nor a supply")
        return f"X{name} {' '.join(words)} {chain.cell}"

    lines = []
    for stage in range(1, chain.stages + 1):
        lines.append(instance(f"stage{stage}", f"n{stage - 1}", f"n{stage}"))
        lines.append(instance(f"spare{stage}", f"n{stage}", f"s{stage}"))
    lines.append(instance("spare_end", f"n{chain.stages}", "s_end"))
    return lines


def chain_deck(kit, chain: Chain, netlist: Path) -> tuple[str, float]:
    """The chain's deck, a ramp up and down at its input; the time the input starts to fall."""
    thresholds = Thresholds.from_header(kit.header)
    rise = LEAD_S + thresholds.edge_lead_s(chain.slew_s, True)
    fall = rise + thresholds.edge_s(chain.slew_s, True) + SETTLE_S
    stop = fall + thresholds.edge_s(chain.slew_s, False) + SETTLE_S
    points = edge_sum(0, [Edge(rise, chain.slew_s, True), Edge(fall, chain.slew_s, False)], thresholds, kit.vdd_v)
    points.append((stop, points[-1][1]))
    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in kit.supplies.items()]
    deck = render_template("driver_chain.sp", {
        "cell":          chain.cell,
        "kit":           kit.name,
        "stages":        chain.stages,
        "pin":           chain.pin,
        "slew_ps":       f"{chain.slew_s * 1e12:.4g}",
        "models":        "\n".join(kit.model_lines),
        "netlist":       netlist.resolve(),
        "temperature_c": f"{kit.temperature_c:g}",
        "options":       OPTIONS,
        "supplies":      "\n".join(supplies),
        "input_pwl":     pwl_text(points),
        "stage_lines":   "\n".join(stage_lines(kit, chain, netlist)),
        "measured":      chain.measured,
        "trace":         TRACE,
        "step_s":        f"{STEP_S:.3e}",
        "stop_s":        f"{stop:.6e}",
        "max_step_s":    f"{MAX_STEP_S:.3e}",
    })
    return deck, fall - thresholds.edge_lead_s(chain.slew_s, False)


def read_trace(path: Path) -> tuple[np.ndarray, np.ndarray]:
    if not path.is_file():
        raise DriverError(f"{path} not found; the chain's run wrote no trace")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise DriverError(f"{path}: {error}") from None
    if data.shape[1] != 2 or data.shape[0] < 100:
        raise DriverError(f"{path}: expected time and voltage columns over the run, got {data.shape}")
    return data[:, 0], data[:, 1]


# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------

@dataclass
class Measured:
    chain:     Chain
    rise:      np.ndarray       # normalised times at SHARES
    fall:      np.ndarray
    rise_s:    float            # lower-to-upper time of each edge
    fall_s:    float
    points:    list[tuple[float, float]]


def measure(kit, build: Path) -> Measured:
    """Runs the chain and normalises both edges at the third stage's input."""
    chain = chain_of(kit)
    netlist = build_netlist(kit, chain.cell, build / "netlists" / f"{chain.cell}.sp", build / "extract" / chain.cell)
    deck, fall_start = chain_deck(kit, chain, netlist)
    run_dir = build / "runs" / "driver_waveform"
    (run_dir / TRACE).unlink(missing_ok=True)
    run = run_ngspice(deck, run_dir, spiceinit_text(kit), kit_environment(kit))
    found = trouble(run.lines)
    if run.exit_code != 0 or found:
        raise DriverError(f"{run_dir / 'deck.sp'}: ngspice " + (found[0] if found else f"exited with {run.exit_code}"))
    times, volts = read_trace(run_dir / TRACE)

    thresholds = Thresholds.from_header(kit.header)
    edges, spans = {}, {}
    for rising, window in ((True, times < fall_start), (False, times >= fall_start)):
        lower, upper, middle = thresholds.traversed(rising)
        try:
            edges[rising] = normalise_edge(times[window], volts[window], kit.vdd_v, rising, lower, upper, middle)
            spans[rising] = span_s(times[window], volts[window], kit.vdd_v, thresholds, rising)
        except WaveformError as error:
            raise DriverError(f"{run_dir / TRACE}: {'rising' if rising else 'falling'} edge: {error}") from None
    points = close_shape(average_edges([edges[True], edges[False]]))
    return Measured(chain, edges[True], edges[False], spans[True], spans[False], points)


def span_s(times: np.ndarray, volts: np.ndarray, vdd_v: float, thresholds: Thresholds, rising: bool) -> float:
    """Lower-to-upper threshold time of one measured edge, in seconds."""
    lower, upper, _ = thresholds.traversed(rising)
    at = edge_times(times, volts, vdd_v, rising, (SHARES[0], lower, upper, SHARES[-1]))
    return at[upper] - at[lower]


# ----------------------------------------------------------------------
# File and rebuild check
# ----------------------------------------------------------------------

def comments(kit, measured: Measured) -> list[str]:
    chain = measured.chain
    version = next((line.strip(" *").split(":")[0].strip() for line in ngspice_version().splitlines()
                    if "ngspice-" in line), "ngspice")
    sides = ", ".join(f"{pin} = {level}" for pin, level in sorted(chain.sides.items()))
    when = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return [
        "-" * 70,
        f"{kit.name}.waveform.toml  measured input edge of the {kit.name} decks",
        "-" * 70,
        f"Generated by cinder-shift driver-waveform --kit {kit.name}; do not edit.",
        f"{chain.stages} fresh {chain.cell} in a chain ({chain.pin} switching, {sides}), each stage",
        f"loaded by two {chain.pin} pins, driven by a {chain.slew_s * 1e12:.1f} ps ramp. Both edges at the",
        "third stage's input, normalised to their lower-to-upper time, the falling edge",
        "mirrored, averaged and closed to shares 0 and 1. Times count from share 0.",
        f"Lower-to-upper time of the measured edges: rise {measured.rise_s * 1e12:.2f} ps, "
        f"fall {measured.fall_s * 1e12:.2f} ps.",
        f"Run {when}, commit {commit()}, {version}.",
    ]


def record(kit, measured: Measured) -> dict:
    return {"kit": kit.name, "cell": measured.chain.cell, "pin": measured.chain.pin, "stages": measured.chain.stages,
            "ramp_slew_s": measured.chain.slew_s, "shares": list(SHARES), "rise": measured.rise.tolist(),
            "fall": measured.fall.tolist(), "rise_s": measured.rise_s, "fall_s": measured.fall_s,
            "points": [list(point) for point in measured.points]}


def rebuild(kit, build: Path, update: bool = False) -> list[str]:
    """Measures the waveform into build; the committed file must agree, or is replaced on update.

    Returns the lines to print.
    """
    measured = measure(kit, build)
    text = file_text(measured.points, comments(kit, measured))
    build.mkdir(parents=True, exist_ok=True)
    rebuilt_path = build / "waveform.toml"
    rebuilt_path.write_text(text)
    (build / "driver_waveform.json").write_text(json.dumps(record(kit, measured), indent=1) + "\n")
    committed_path = kit.waveform_path
    lines = [f"driver-waveform: {rebuilt_path}, rise {measured.rise_s * 1e12:.2f} ps and fall "
             f"{measured.fall_s * 1e12:.2f} ps lower to upper, largest rise-fall difference "
             f"{float(np.max(np.abs(measured.rise - measured.fall))):.4f}"]
    if update:
        committed_path.write_text(text)
        return lines + [f"driver-waveform: wrote {committed_path}"]
    rebuilt = read_file(rebuilt_path)
    if not committed_path.is_file():
        raise DriverError(f"{committed_path} not found; run cinder-shift driver-waveform --kit {kit.name} --update "
                          f"to make it")
    try:
        committed = read_file(committed_path)
    except WaveformError as error:
        raise DriverError(f"{error}; run cinder-shift driver-waveform --kit {kit.name} --update to replace "
                          f"it") from None
    problems = rebuild_differences(committed, rebuilt)
    if problems:
        raise DriverError(f"{committed_path}: the rebuilt waveform differs by more than {REBUILD_TOLERANCE} of the "
                          f"lower-to-upper time: " + "; ".join(problems[:3])
                          + (f" and {len(problems) - 3} more" if len(problems) > 3 else ""))
    largest = max(abs(a[0] - b[0]) for a, b in zip(committed.points, rebuilt.points))
    return lines + [f"driver-waveform: {committed_path} agrees, largest difference {largest:.5f} of the "
                    f"lower-to-upper time, within {REBUILD_TOLERANCE}"]
