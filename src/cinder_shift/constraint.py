# ----------------------------------------------------------------------
# constraint.py  constraint probes and searches
# ----------------------------------------------------------------------

from __future__ import annotations

import json
import math
import statistics
from dataclasses import dataclass, field
from pathlib import Path
from typing import Callable, Sequence

from .cells import time_scale
from .deck import (LEAD_S, OPTIONS, POINTS_PER_EDGE, SETTLE_OHM, SETTLE_S, DeckError, Edge, Thresholds, edge_sum,
                   node, pwl_text, render_template)
from .flop import Flop, FlopError, prepare_flop
from .spice import kit_environment, run_ngspice, spiceinit_text, trouble

REFERENCE_SKEW_S = 3e-9       # clock to Q at this skew is the unpushed value
PUSH_OUT         = 0.20       # share over the reference that ends the search
BRACKET_S        = 0.2e-12    # a search ends at a bracket this wide
WARM_HALF_S      = 10e-12     # half width of a warm start's first bracket
SETTLED_SHARE    = 0.10       # Q within this share of the swing of a rail is at that level
LOAD_REPEATS     = 3          # empty decks run for the model load
TIMED_PROBES     = 5          # probes of the session that times one probe
TAG              = "PROBE"
SHIFT_TAG        = "SHIFT"

# The .ic that prepares the latches makes the KLU operating point print
# "Dynamic gmin stepping failed", which the trouble filter rejects, so
# constraint decks use the project's options without klu.
PROBE_OPTIONS = " ".join(word for word in OPTIONS.split() if word != "klu")


class ConstraintError(Exception):
    pass


# ----------------------------------------------------------------------
# Cell and points
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ProbePoint:
    """One constraint table point: D and clock slews, D's edge and Q's load."""
    data_slew_s:  float
    clock_slew_s: float
    data_rising:  bool
    load_f:       float

    @property
    def name(self) -> str:
        edge = "rise" if self.data_rising else "fall"
        return f"d{self.data_slew_s * 1e12:g}ps_clk{self.clock_slew_s * 1e12:g}ps_{edge}"


@dataclass(frozen=True)
class ConstraintCell:
    flop:          Flop
    slave:         str                 # slave latch node, Q's stored level
    master:        str                 # master latch node
    data_slews_s:  tuple[float, ...]   # index_1, D's transition
    clock_slews_s: tuple[float, ...]   # index_2, the clock's transition


def prepare_constraint(kit, cell: str, build: Path, timing_type: str = "setup_rising") -> ConstraintCell:
    """The flop, its latch nodes and the axes of its kit constraint table."""
    try:
        flop = prepare_flop(kit, cell, Path(build))
    except FlopError as error:
        raise ConstraintError(str(error)) from error
    short = flop.name.removeprefix(kit.cell_prefix)
    latches = kit.latches.get(short)
    if latches is None:
        raise ConstraintError(f"{flop.name}: the kit file of {kit.name} names no latch nodes for {short}")

    info = kit.cell(flop.name)
    tables = [table for timing in info.timings
              if timing.pin == flop.data and timing.related_pin == flop.clock and timing.timing_type == timing_type
              for name, table in timing.tables.items() if name in ("rise_constraint", "fall_constraint")]
    if not tables:
        raise ConstraintError(f"{flop.name}: the kit Liberty has no {timing_type} table for {flop.data}")
    table = tables[0]
    if table.index_2 is None or table.variables != ("constrained_pin_transition", "related_pin_transition"):
        raise ConstraintError(f"{flop.name}: {timing_type} table axes {table.variables} are not the D and "
                              f"clock transitions")
    seconds = time_scale(kit)
    return ConstraintCell(flop, latches["slave"], latches["master"],
                          tuple(value * seconds for value in table.index_1),
                          tuple(value * seconds for value in table.index_2))


# ----------------------------------------------------------------------
# Timeline
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ProbeTimeline:
    """Input threshold crossings of one setup probe, in seconds."""
    clock_s: float     # the clock rises
    data_s:  float     # D moves to its new level
    quiet_s: float     # the clock edge starts; Q holds its stored level until here
    stop_s:  float
    step_s:  float


def probe_timeline(thresholds: Thresholds, point: ProbePoint, skew_s: float) -> ProbeTimeline:
    """Skew is the clock crossing less the D crossing; the earlier edge starts at LEAD_S."""
    clock_lead = thresholds.edge_lead_s(point.clock_slew_s, True)
    data_lead = thresholds.edge_lead_s(point.data_slew_s, point.data_rising)
    clock = LEAD_S + max(clock_lead, data_lead + skew_s)
    data = clock - skew_s
    clock_end = clock - clock_lead + thresholds.edge_s(point.clock_slew_s, True)
    data_end = data - data_lead + thresholds.edge_s(point.data_slew_s, point.data_rising)
    stop = (max(clock_end, data_end) + SETTLE_S + SETTLE_OHM * point.load_f
            + thresholds.edge_s(point.clock_slew_s, True))
    return ProbeTimeline(clock, data, clock - clock_lead, stop, (stop - clock) / POINTS_PER_EDGE)


def cold_window(thresholds: Thresholds, point: ProbePoint) -> tuple[float, float]:
    """Failing and passing skew of a setup search with no earlier value.

    D starts to move only once the clock has passed its upper slew
    threshold, so the failing end lies past the master latch's closing.
    The reference skew passes by definition.
    """
    _, upper, middle = thresholds.traversed(True)
    shape = thresholds.shape
    past_s = thresholds.time_scale_s(point.clock_slew_s, True) * (shape.time_at(upper) - shape.time_at(middle))
    data_lead = thresholds.edge_lead_s(point.data_slew_s, point.data_rising)
    return -(past_s + data_lead), REFERENCE_SKEW_S


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def probe_lines(constraint: ConstraintCell, point: ProbePoint, thresholds: Thresholds, number: int,
                skew_s: float) -> list[str]:
    """One setup probe: latches prepared at D's old level, D moves, one clock edge."""
    flop = constraint.flop
    vdd_v = flop.kit.vdd_v
    times = probe_timeline(thresholds, point, skew_s)
    clock, data, output = node(flop.clock), node(flop.data), node(flop.output)
    old = 0 if point.data_rising else 1
    stored_v = old * vdd_v

    # stimulus
    data_points = edge_sum(old, [Edge(times.data_s, point.data_slew_s, point.data_rising)], thresholds, vdd_v)
    clock_points = edge_sum(0, [Edge(times.clock_s, point.clock_slew_s, True)], thresholds, vdd_v)
    for points in (data_points, clock_points):
        if points[-1][0] < times.stop_s:
            points.append((times.stop_s, points[-1][1]))

    # Q's level before the clock edge and at the end
    rising_q = point.data_rising
    edge_q = "rise" if rising_q else "fall"
    extreme = "max" if rising_q else "min"
    settled_v = (1 - SETTLED_SHARE) * vdd_v if rising_q else SETTLED_SHARE * vdd_v
    reached = f"e{number} > {settled_v:.6g}" if rising_q else f"e{number} < {settled_v:.6g}"
    level_in = thresholds.input_rise * vdd_v
    level_out = (thresholds.output_rise if rising_q else thresholds.output_fall) * vdd_v
    echo = f"echo {TAG} {number} $dvth_v $&b{number} $&e{number}"
    return [
        f"* probe {number}: skew {skew_s * 1e12:.4f} ps",
        f"alterparam slave_v = {stored_v:.6g}",
        f"alterparam master_v = {stored_v:.6g}",
        "reset",
        f"save v({clock}) v({output})",
        f"alter @vin_{data}[pwl] = [ {pwl_text(data_points)} ]",
        f"alter @vin_{clock}[pwl] = [ {pwl_text(clock_points)} ]",
        f"tran {times.step_s / 10:.6e} {times.stop_s:.6e} 0 {times.step_s:.6e}",
        f"meas tran b{number} {extreme} v({output}) from=0 to={times.quiet_s:.6e}",
        f"meas tran e{number} find v({output}) at={times.stop_s - times.step_s:.6e}",
        # a trig/targ measure of a Q that never crosses would print an error
        f"if {reached}",
        f"meas tran d{number} trig v({clock}) val={level_in:.6g} rise=1 "
        f"targ v({output}) val={level_out:.6g} {edge_q}=1",
        f"{echo} $&d{number}",
        "else",
        f"{echo} none",
        "end",
        "destroy all",
    ]


def render_probe_deck(constraint: ConstraintCell, point: ProbePoint, skews_s: Sequence[float], dvth_v: float,
                      name: str) -> str:
    """Deck of one tran a skew at one shift; no skew gives the model load alone."""
    flop = constraint.flop
    kit = flop.kit
    thresholds = Thresholds.from_kit(kit)
    body = []
    try:
        for number, skew_s in enumerate(skews_s):
            body += probe_lines(constraint, point, thresholds, number, skew_s)
    except DeckError as error:
        raise ConstraintError(f"{flop.name} {point.name}: {error}") from error

    supplies = [f"Vsupply_{node(port)} {node(port)} 0 {volts:.6g}" for port, volts in flop.supplies.items()]
    sources = [f"Vin_{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in (flop.clock, flop.data)]
    sources += [f"Vin_{node(pin)} {node(pin)} 0 {kit.vdd_v:.6g}" for pin in (flop.clear, flop.preset) if pin]
    loads = [f"Cload_{node(pin)} {node(pin)} 0 {max(point.load_f if pin == flop.output else 0.0, 1e-18):.6e}"
             for pin in flop.outputs]
    try:
        return render_template("constraint.sp", {
            "deck":          name,
            "cell":          flop.name,
            "kit":           kit.name,
            "probes":        len(skews_s),
            "dvth_v":        f"{dvth_v:.4f}",
            "models":        "\n".join(kit.model_lines),
            "netlist":       flop.netlist,
            "temperature_c": f"{kit.temperature_c:g}",
            "options":       PROBE_OPTIONS,
            "nodes":         " ".join(node(port) for port in flop.ports),
            "supplies":      "\n".join(supplies),
            "sources":       "\n".join(sources),
            "loads":         "\n".join(loads),
            "slave":         constraint.slave.lower(),
            "master":        constraint.master.lower(),
            "runs":          "\n".join(body),
        })
    except DeckError as error:
        raise ConstraintError(str(error)) from error


# ----------------------------------------------------------------------
# Verdict
# ----------------------------------------------------------------------

def probe_verdict(line: str, where: str, rising_q: bool, vdd_v: float, window_s: float) -> float | None:
    """Clock to Q of a probe whose Q reached its new level, None for one whose Q did not."""
    words = line.split()
    try:
        if len(words) != 6 or words[0] != TAG:
            raise ValueError(line)
        before, end = float(words[3]), float(words[4])
        delay = None if words[5] == "none" else float(words[5])
    except ValueError:
        raise ConstraintError(f"{where}: garbled probe line: {line.strip()!r}") from None
    if not all(math.isfinite(value) for value in (before, end, delay if delay is not None else 0.0)):
        raise ConstraintError(f"{where}: probe value is not a finite number: {line.strip()!r}")

    # Q holds its stored level until the clock edge
    low, high = SETTLED_SHARE * vdd_v, (1 - SETTLED_SHARE) * vdd_v
    if (before > low) if rising_q else (before < high):
        raise ConstraintError(f"{where}: Q left its stored level before the clock edge: {line.strip()!r}")

    reached = end > high if rising_q else end < low
    if reached != (delay is not None):
        raise ConstraintError(f"{where}: Q's end level and its clock to Q disagree: {line.strip()!r}")
    if delay is not None and not 0 < delay < window_s:
        raise ConstraintError(f"{where}: clock to Q outside the {window_s:.4g} s window: {line.strip()!r}")
    return delay


def read_probes(lines: Sequence[str], exit_code: int, where: str, thresholds: Thresholds, point: ProbePoint,
                skews_s: Sequence[float], vdd_v: float) -> list[float | None]:
    """Clock to Q or None of every probe of a session, in skew order."""
    if exit_code != 0:
        raise ConstraintError(f"{where}: ngspice exited with {exit_code}")
    found = trouble(lines)
    if found:
        more = f" and {len(found) - 1} more" if len(found) > 1 else ""
        raise ConstraintError(f"{where}: ngspice reported: {found[0]!r}{more}")
    shifts = [line for line in lines if line.startswith(SHIFT_TAG)]
    if len(shifts) != 1:
        raise ConstraintError(f"{where}: {len(shifts)} shift lines for one shift")

    values: dict[int, float | None] = {}
    for line in lines:
        if not line.startswith(TAG):
            continue
        words = line.split()
        try:
            number = int(words[1])
        except (IndexError, ValueError):
            raise ConstraintError(f"{where}: garbled probe line: {line.strip()!r}") from None
        if number in values:
            raise ConstraintError(f"{where}: probe line {number} is repeated")
        if not 0 <= number < len(skews_s):
            raise ConstraintError(f"{where}: unexpected probe line {number}")
        times = probe_timeline(thresholds, point, skews_s[number])
        values[number] = probe_verdict(line, where, point.data_rising, vdd_v, times.stop_s - times.clock_s)
    missing = [number for number in range(len(skews_s)) if number not in values]
    if missing:
        raise ConstraintError(f"{where}: {len(missing)} probe lines missing, first probe {missing[0]}")
    return [values[number] for number in range(len(skews_s))]


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

@dataclass
class SearchResult:
    value_s:     float                                # passing end of the last bracket
    failing_s:   float                                # failing end of the last bracket
    reference_s: float                                # clock to Q at the reference skew
    limit_s:     float
    cap:         int
    warm:        bool
    probes:      list[tuple[float, float | None]] = field(default_factory=list)


def probe_cap(window_s: float, bracket_s: float = BRACKET_S, warm_half_s: float | None = None) -> int:
    """Probes allowed to a search over this window.

    Every interpolation that does not halve the bracket is followed by a
    bisection, so two probes a halving suffice; a warm start may double its
    first bracket out to the window.
    """
    halvings = max(0, math.ceil(math.log2(window_s / bracket_s)))
    widenings = 0 if warm_half_s is None else max(0, math.ceil(math.log2(window_s / warm_half_s)))
    return 3 + widenings + 2 * halvings


def interpolate(seen: dict[float, float | None], good_s: float, bad_s: float, limit_s: float,
                passes: Callable[[float | None], bool]) -> float | None:
    """Skew at which the push-out curve reaches the limit, from the probes at hand.

    With a clock to Q at the failing end the two ends are joined; without
    one the line through the two passing probes nearest the failing end is
    extended. None where neither gives a point inside the bracket.
    """
    good, bad = seen[good_s], seen[bad_s]
    estimate = None
    if bad is not None and bad != good:
        estimate = good_s + (limit_s - good) * (bad_s - good_s) / (bad - good)
    elif bad is None:
        passing = sorted((skew for skew, value in seen.items() if passes(value)), key=lambda skew: abs(skew - bad_s))
        if len(passing) >= 2:
            other_s = passing[1]
            other = seen[other_s]
            if other < good:
                estimate = good_s + (limit_s - good) * (good_s - other_s) / (good - other)
    low, high = min(good_s, bad_s), max(good_s, bad_s)
    if estimate is None or not low < estimate < high:
        return None
    return estimate


def search(probe: Callable[[float], float | None], window_s: tuple[float, float], where: str,
           start_s: float | None = None, bracket_s: float = BRACKET_S, warm_half_s: float = WARM_HALF_S,
           reference_skew_s: float = REFERENCE_SKEW_S, push_out: float = PUSH_OUT) -> SearchResult:
    """Skew at which clock to Q pushes out by push_out over the reference, within bracket_s.

    window_s is (failing, passing) skew; start_s, the previous shift's value,
    makes the start warm. A probe returns clock to Q, or None where Q never
    reached its new level.
    """
    fail_s, pass_s = window_s
    toward_pass = 1.0 if pass_s > fail_s else -1.0
    width_s = abs(pass_s - fail_s)
    cap = probe_cap(width_s, bracket_s, None if start_s is None else warm_half_s)
    result = SearchResult(math.nan, math.nan, math.nan, math.nan, cap, start_s is not None)
    seen: dict[float, float | None] = {}

    def run(skew_s: float) -> float | None:
        if skew_s in seen:
            return seen[skew_s]
        if len(result.probes) >= cap:
            raise ConstraintError(f"{where}: {cap} probes reached with the bracket at "
                                  f"{abs(good_s - bad_s) * 1e12:.4g} ps, above {bracket_s * 1e12:g} ps")
        value = probe(skew_s)
        if value is not None and not (math.isfinite(value) and value > 0):
            raise ConstraintError(f"{where}: probe at {skew_s * 1e12:.4f} ps gave clock to Q {value!r}")
        seen[skew_s] = value
        result.probes.append((skew_s, value))
        return value

    def inside(skew_s: float) -> float:
        return min(max(skew_s, min(window_s)), max(window_s))

    # reference and limit
    good_s = bad_s = math.nan
    reference = run(reference_skew_s)
    if reference is None:
        raise ConstraintError(f"{where}: Q never switched at the reference skew {reference_skew_s * 1e9:g} ns")
    limit_s = reference * (1 + push_out)
    result.reference_s, result.limit_s = reference, limit_s

    def passes(value: float | None) -> bool:
        return value is not None and value <= limit_s

    def no_end(kind: str) -> ConstraintError:
        return ConstraintError(f"{where}: no {kind} probe in the window {fail_s * 1e12:.4g} to "
                               f"{pass_s * 1e12:.4g} ps")

    # one passing and one failing probe
    if start_s is None:
        good_s, bad_s = pass_s, fail_s
        if not passes(run(good_s)):
            raise no_end("passing")
        if passes(run(bad_s)):
            raise no_end("failing")
    else:
        half = warm_half_s
        good_s = inside(start_s + toward_pass * half)
        if passes(run(good_s)):
            bad_s = inside(start_s - toward_pass * half)
            while passes(run(bad_s)):
                if bad_s == fail_s:
                    raise no_end("failing")
                good_s, half = bad_s, 2 * half
                bad_s = inside(start_s - toward_pass * half)
        else:
            bad_s = good_s
            while True:
                if good_s == pass_s:
                    raise no_end("passing")
                half *= 2
                good_s = inside(start_s + toward_pass * half)
                if passes(run(good_s)):
                    break
                bad_s = good_s

    # safeguarded interpolation
    kept_good = kept_bad = 0
    bisect_next = False
    while abs(good_s - bad_s) > bracket_s:
        width = abs(good_s - bad_s)
        estimate = None
        if not bisect_next and kept_good < 2 and kept_bad < 2:
            estimate = interpolate(seen, good_s, bad_s, limit_s, passes)
        if estimate is None:
            skew_s = (good_s + bad_s) / 2
        else:
            # an estimate on an end would only move that end by nothing
            margin = min(bracket_s / 2, width / 4)
            skew_s = min(max(estimate, min(good_s, bad_s) + margin), max(good_s, bad_s) - margin)
        if passes(run(skew_s)):
            good_s, kept_bad, kept_good = skew_s, kept_bad + 1, 0
        else:
            bad_s, kept_good, kept_bad = skew_s, kept_good + 1, 0
        bisect_next = estimate is not None and abs(good_s - bad_s) > width / 2

    result.value_s, result.failing_s = good_s, bad_s
    return result


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

@dataclass
class Session:
    values: list[float | None]
    cpu_s:  float
    folder: Path


def run_session(constraint: ConstraintCell, point: ProbePoint, skews_s: Sequence[float], dvth_v: float,
                folder: Path) -> Session:
    """One ngspice process over a list of probes; no probe measures the model load."""
    kit = constraint.flop.kit
    text = render_probe_deck(constraint, point, skews_s, dvth_v, folder.name)
    run = run_ngspice(text, folder, spiceinit_text(kit), kit_environment(kit))
    values = read_probes(run.lines, run.exit_code, str(folder / "deck.sp"), Thresholds.from_kit(kit), point,
                         skews_s, kit.vdd_v)
    if run.cpu_s <= 0:
        raise ConstraintError(f"{folder / 'deck.sp'}: no CPU time was measured")
    return Session(values, run.cpu_s, folder)


def run_search(constraint: ConstraintCell, point: ProbePoint, dvth_v: float, folder: Path,
               start_s: float | None = None) -> tuple[SearchResult, list[float]]:
    """A setup search with one ngspice process a probe; the result and each probe's CPU."""
    thresholds = Thresholds.from_kit(constraint.flop.kit)
    cpu: list[float] = []

    def probe(skew_s: float) -> float | None:
        session = run_session(constraint, point, [skew_s], dvth_v, folder / f"probe_{len(cpu)}")
        cpu.append(session.cpu_s)
        return session.values[0]

    where = f"{constraint.flop.name} setup {point.name} at {dvth_v * 1000:g} mV ({folder})"
    result = search(probe, cold_window(thresholds, point), where, start_s)
    return result, cpu


# ----------------------------------------------------------------------
# Cost
# ----------------------------------------------------------------------

def probe_cost(constraint: ConstraintCell, point: ProbePoint, load_s: float, folder: Path) -> dict:
    """A session of probes spread over the cold window, less the model load, a probe."""
    thresholds = Thresholds.from_kit(constraint.flop.kit)
    fail_s, pass_s = cold_window(thresholds, point)
    skews = [fail_s + (pass_s - fail_s) * step / (TIMED_PROBES - 1) for step in range(TIMED_PROBES)]
    session = run_session(constraint, point, skews, 0.0, folder)
    analysis = (session.cpu_s - load_s) / len(skews)
    if analysis <= 0:
        raise ConstraintError(f"{folder / 'deck.sp'}: {len(skews)} probes took {session.cpu_s:.3f} s, no more "
                              f"than the model load of {load_s:.3f} s")
    return {"point": point.name, "window_ns": round((pass_s - fail_s) * 1e9, 4), "probes": len(skews),
            "session_cpu_s": round(session.cpu_s, 3), "analysis_s": round(analysis, 4),
            "probe_with_load_s": round(analysis + load_s, 4),
            "clock_to_q_ps": [None if value is None else round(value * 1e12, 3) for value in session.values]}


def search_record(result: SearchResult, cpu: list[float], load_s: float, dvth_v: float) -> dict:
    return {"dvth_mv": round(dvth_v * 1000, 3), "start": "warm" if result.warm else "cold",
            "probes": len(result.probes), "cap": result.cap, "cpu_s": round(sum(cpu), 3),
            "analysis_s": round(sum(cpu) - load_s * len(cpu), 3),
            "setup_ps": round(result.value_s * 1e12, 4), "failing_ps": round(result.failing_s * 1e12, 4),
            "reference_ps": round(result.reference_s * 1e12, 3),
            "skews_ps": [round(skew * 1e12, 4) for skew, _ in result.probes]}


def measure_cost(kit, cell: str, build: Path, shifts_v: Sequence[float] = (0.0, 0.100, 0.200)) -> dict:
    """Model load, one probe at the smallest and largest slews, and setup searches cold and warm."""
    build = Path(build)
    constraint = prepare_constraint(kit, cell, build)
    flop = constraint.flop
    folder = build / "runs" / flop.name / "constraint_cost"
    load_f = min(flop.loads_f)
    smallest = ProbePoint(min(constraint.data_slews_s), min(constraint.clock_slews_s), True, load_f)
    largest = ProbePoint(max(constraint.data_slews_s), max(constraint.clock_slews_s), True, load_f)

    # model load
    loads = [run_session(constraint, smallest, [], 0.0, folder / f"empty_{number}").cpu_s
             for number in range(LOAD_REPEATS)]
    load_s = statistics.median(loads)

    # one probe, analysis apart
    probes = [probe_cost(constraint, point, load_s, folder / f"probes_{tag}")
              for tag, point in (("smallest", smallest), ("largest", largest))]

    # searches: cold at every shift, warm from the shift before
    searches = []
    previous = None
    for dvth_v in shifts_v:
        tag = f"{dvth_v * 1000:g}mV"
        result, cpu = run_search(constraint, smallest, dvth_v, folder / f"search_{tag}_cold")
        searches.append(search_record(result, cpu, load_s, dvth_v))
        if previous is not None:
            result, cpu = run_search(constraint, smallest, dvth_v, folder / f"search_{tag}_warm", previous)
            searches.append(search_record(result, cpu, load_s, dvth_v))
        previous = result.value_s

    record = {"kit": kit.name, "cell": flop.name, "options": PROBE_OPTIONS, "load_ff": round(load_f * 1e15, 4),
              "push_out": PUSH_OUT, "reference_skew_ns": REFERENCE_SKEW_S * 1e9, "bracket_ps": BRACKET_S * 1e12,
              "warm_half_ps": WARM_HALF_S * 1e12,
              "load_s": [round(value, 3) for value in loads], "load_median_s": round(load_s, 3),
              "probe": probes, "search_point": smallest.name, "searches": searches}
    path = build / "constraint_cost.json"
    path.write_text(json.dumps(record, indent=1) + "\n")
    record["path"] = str(path)
    return record
