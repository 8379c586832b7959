# ----------------------------------------------------------------------
# cells.py  cell ports, pins and arc groups from the kit
# ----------------------------------------------------------------------

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path

from . import logic
from .netlist import build_netlist


class CellError(Exception):
    pass


# ----------------------------------------------------------------------
# Cells and arc groups
# ----------------------------------------------------------------------

@dataclass
class ArcGroup:
    """The arcs of one output, related pin and timing type, one per sense."""
    output:      str
    related_pin: str
    timing_type: str
    arcs:        list[logic.Arc]
    index_1_s:   list[float]
    index_2_f:   list[float]
    timings:     list[logic.TimingGroup] = field(default_factory=list)
    own_load_f:  dict[str, float] = field(default_factory=dict)   # output pin's own, per output edge
    flop:        logic.FlipFlop | None = None
    lead:        str | None = None     # the group whose trans measure this one too

    @property
    def name(self) -> str:
        return group_label(self.related_pin, self.output, self.timing_type)

    @property
    def kinds(self) -> tuple[str, ...]:
        return logic.table_kinds(self.timing_type)

    @property
    def load_free(self) -> bool:
        """A disable holds Z by a source, so its value does not depend on the load."""
        return self.timing_type == logic.DISABLE


def group_label(related_pin: str, output: str, timing_type: str = logic.COMBINATIONAL) -> str:
    label = f"{related_pin}_to_{output}"
    return label if timing_type == logic.COMBINATIONAL else f"{label}_{timing_type}"


@dataclass
class CellJob:
    kit:      object
    name:     str
    info:     object
    netlist:  Path
    ports:    list[str]
    inputs:   list[str]
    outputs:  list[str]
    groups:   list[ArcGroup] = field(default_factory=list)
    flop:     logic.FlipFlop | None = None
    latches:  dict[str, str] = field(default_factory=dict)   # storage node of each latch

    @property
    def supplies(self) -> dict[str, float]:
        return {port: self.kit.supplies[port] for port in self.ports if port in self.kit.supplies}


def subckt_ports(netlist: Path, cell: str) -> list[str]:
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise CellError(f"{netlist}: no .subckt {cell}")


# ----------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------

def time_scale(kit) -> float:
    unit = kit.header.time_unit.strip().lower()
    scales = {"1ns": 1e-9, "1ps": 1e-12, "1us": 1e-6, "10ps": 1e-11, "100ps": 1e-10}
    if unit not in scales:
        raise CellError(f"kit {kit.name}: time_unit {unit!r} is not understood")
    return scales[unit]


def capacitance_scale(kit) -> float:
    value, unit = kit.header.capacitive_load_unit
    scales = {"pf": 1e-12, "ff": 1e-15, "nf": 1e-9}
    if unit.lower() not in scales:
        raise CellError(f"kit {kit.name}: capacitive_load_unit {unit!r} is not understood")
    return float(value) * scales[unit.lower()]


# ----------------------------------------------------------------------
# Preparation
# ----------------------------------------------------------------------

def prepare_cell(kit, name: str, build: Path) -> CellJob:
    """Netlist, pins and arc groups of one cell, with the kit's index points."""
    name = kit.cell_name(name)
    netlist = build_netlist(kit, name, build / "netlists" / f"{name}.sp", build / "extract" / name)
    return cell_job(kit, name, netlist)


def swept_cell(kit, name: str, build: Path) -> CellJob:
    """The same for a cell already swept, on the very netlist the sweep simulated."""
    name = kit.cell_name(name)
    netlist = build / "netlists" / f"{name}.sp"
    if not netlist.is_file():
        raise CellError(f"{name}: netlist {netlist} not found; run cinder-shift sweep first")
    return cell_job(kit, name, netlist)


def cell_job(kit, name: str, netlist: Path) -> CellJob:
    info = kit.cell(name)

    # pins against ports
    ports = subckt_ports(netlist, name)
    signals = [port for port in ports if port not in kit.supplies]
    inputs = [pin for pin in info.inputs if pin in signals]
    outputs = [pin for pin in info.outputs if pin in signals]
    missing = [pin for pin in info.inputs + info.outputs if pin not in ports]
    if missing:
        raise CellError(f"{name}: Liberty pins {missing} are not ports of {netlist}")
    strangers = [port for port in signals if port not in inputs + outputs]
    if strangers:
        raise CellError(f"{name}: netlist ports {strangers} are neither supplies nor Liberty pins")
    job = CellJob(kit, name, info, netlist, ports, inputs, outputs)
    job.flop, job.latches = flip_flop(kit, name, netlist)

    # arc groups on the kit's index points, in the kit's grouping
    seconds, farads = time_scale(kit), capacitance_scale(kit)
    groupings = timing_groups(kit, name, inputs)
    for (output, related, timing_type), (arcs, timings, table) in groupings.items():
        job.groups.append(ArcGroup(output, related, timing_type, arcs,
                                   [value * seconds for value in table.index_1],
                                   [value * farads for value in table.index_2], timings, flop=job.flop))
    if not job.groups:
        raise CellError(f"{name}: no timing arc follows from its functions")
    lead_groups(job)
    return job


def lead_groups(job: CellJob) -> None:
    """A flip-flop's outputs switch together on a clock or control edge, so one group's trans measure the rest.

    The first output's group of each related pin and edge kind leads. Its
    followers keep its index through the grid rounds.
    """
    if job.flop is None:
        return
    leads: dict[tuple[str, bool], ArcGroup] = {}
    for group in job.groups:
        key = (group.related_pin, group.timing_type == logic.RISING_EDGE)
        if key not in leads:
            leads[key] = group
            continue
        lead = leads[key]
        if (group.index_1_s, group.index_2_f) != (lead.index_1_s, lead.index_2_f):
            raise CellError(f"{job.name}: {group.name} and {lead.name} differ in index points, so one tran "
                            f"cannot measure both")
        group.lead = lead.name


def flip_flop(kit, name: str, netlist: Path) -> tuple[logic.FlipFlop | None, dict[str, str]]:
    """A cell's ff group and the netlist nodes of its latches, named in the kit file."""
    info = kit.cell(name)
    if not info.ffs:
        return None, {}
    if len(info.ffs) != 1:
        raise CellError(f"{name}: {len(info.ffs)} ff groups, where one is measured")
    try:
        flop = logic.FlipFlop.from_group(info.ffs[0], name)
    except ValueError as error:
        raise CellError(str(error)) from None
    latches = next((nodes for cell, nodes in kit.latches.items() if kit.cell_name(cell) == name), None)
    if latches is None:
        raise CellError(f"{name}: the kit file {kit.toml_path} names no latch nodes for it ([latches])")
    words = {word for line in subckt_lines(netlist, name) for word in line.split()[1:]}
    missing = [node for node in latches.values() if node not in words]
    if missing:
        raise CellError(f"{name}: latch nodes {missing} of the kit file are not nodes of {netlist}")
    return flop, dict(latches)


def subckt_lines(netlist: Path, cell: str) -> list[str]:
    inside, lines = False, []
    for line in netlist.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            inside = True
        elif inside and words and words[0].lower() == ".ends":
            return lines
        elif inside:
            lines.append(line)
    raise CellError(f"{netlist}: no complete .subckt {cell}")


def three_state_outputs(job: CellJob) -> list[str]:
    return [pin for pin in job.outputs if job.info.pins[pin].three_state]


def timing_groups(kit, name: str, inputs: list[str] | None = None) -> dict[tuple[str, str, str], tuple]:
    """(arcs, written timing groups, kit delay table) for each output, related pin and timing type."""
    info = kit.cell(name)
    inputs = inputs if inputs is not None else info.inputs
    found = {}
    try:
        flop = logic.FlipFlop.from_group(info.ffs[0], name) if len(info.ffs) == 1 else None
    except ValueError as error:
        raise CellError(str(error)) from None
    for output in info.outputs:
        function = info.pins[output].function
        three_state = info.pins[output].three_state
        if not function:
            raise CellError(f"{name}: output {output} has no function")
        try:
            if flop and function.strip() in (flop.state, flop.inverse):
                arcs = logic.flop_arcs(output, function, flop, inputs)
            else:
                arcs = logic.derive_arcs(output, function, inputs, three_state)
            if three_state:
                arcs += logic.three_state_arcs(output, function, three_state, inputs)
        except ValueError as error:
            raise CellError(f"{name}: {error}") from None
        for related in inputs:
            for timing_type in (logic.COMBINATIONAL, logic.ENABLE, logic.DISABLE, *logic.FLOP_TYPES):
                own = [arc for arc in arcs if arc.related_pin == related and arc.timing_type == timing_type]
                delay = f"cell_{logic.output_edges(timing_type)[0]}"
                timings = [timing for timing in info.timings
                           if timing.pin == output and timing.related_pin == related
                           and timing.timing_type == timing_type and delay in timing.tables]
                if not own and not timings:
                    continue
                where = f"{name}: {related} to {output} {timing_type}"
                if not timings:
                    raise CellError(f"{where}: the kit Liberty has no {delay} table")
                if not own:
                    raise CellError(f"{where}: the kit writes it, but the function and three_state give no such arc")
                table = timings[0].tables[delay]
                if table.variables[:2] != ("input_net_transition", "total_output_net_capacitance"):
                    raise CellError(f"{where}: table variables {table.variables} are not slew then load")
                for timing in timings[1:]:
                    other = timing.tables[delay]
                    if (other.index_1, other.index_2) != (table.index_1, table.index_2):
                        raise CellError(f"{where}: the kit's groups differ in index points")
                try:
                    written = logic.kit_grouping(own, [(timing.timing_sense, timing.when) for timing in timings])
                except ValueError as error:
                    raise CellError(f"{name}: {error}") from None
                found[(output, related, timing_type)] = (own, written, table)
        kinds = {timing.timing_type for timing in info.timings if timing.pin == output}
        unknown = kinds - {logic.COMBINATIONAL, logic.ENABLE, logic.DISABLE, *logic.FLOP_TYPES}
        if unknown:
            raise CellError(f"{name}: {output} has timing types {sorted(unknown)}, which this method does not write")
    return found
