# ----------------------------------------------------------------------
# liberty.py  aged NLDM libraries from the timing database
# ----------------------------------------------------------------------

from __future__ import annotations

import numpy as np
from liberty.parser import parse_liberty
from liberty.types import Attribute, EscapedString, Group

from . import fit, logic
from .cells import capacitance_scale, time_scale, timing_groups
from .deck import Thresholds
from .kit import KitPgPin
from .written import supply_faults

# Kit header attributes carried over as written; values about cells,
# wire loads and power are left behind with the kit's tables.
HEADER_ATTRIBUTES = (
    "delay_model", "time_unit", "voltage_unit", "current_unit", "pulling_resistance_unit",
    "leakage_power_unit", "bus_naming_style", "in_place_swap_mode",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature",
    "default_operating_conditions",
)

TABLE_ORDER       = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
FF_ORDER          = ("next_state", "clocked_on", "clear", "preset")
DIGITS            = 7
WAVEFORM_TEMPLATE = "driver_waveform_template"


class LibertyError(Exception):
    pass


def number(value: float) -> str:
    return f"{value:.{DIGITS}g}"


def row(values) -> EscapedString:
    return EscapedString(", ".join(number(value) for value in values))


def library_name(kit, dvth_v: float) -> str:
    return f"{kit.library_prefix}_aged_{kit.process}_{round(dvth_v * 1000):03d}mV"


def template_name(shape: tuple[int, int]) -> str:
    return f"cinder_delay_{shape[0]}x{shape[1]}"


# ----------------------------------------------------------------------
# Values at one shift
# ----------------------------------------------------------------------

def state_tables(arc: dict, method: str, dvth_v: float) -> dict[str, np.ndarray]:
    """(state, i, j) arrays of one fitted arc at one shift, per table kind."""
    coefficients = arc["coefficients"][method]
    return {kind: fit.evaluate(method, {name: np.asarray(value) for name, value in coefficients[kind].items()}, dvth_v)
            for kind in fit.TABLE_KINDS if kind in coefficients}


def member_states(arcs: dict[str, dict], timing: logic.TimingGroup, tables_of) -> dict[str, np.ndarray]:
    """The member side states of a timing group stacked on axis 0, per table kind."""
    missing = [name for name, _ in timing.members if name not in arcs]
    if missing:
        raise LibertyError(f"{timing.name}: arcs {missing} were not swept")
    evaluated = {name: tables_of(arcs[name]) for name in dict.fromkeys(name for name, _ in timing.members)}
    kinds = [kind for kind in fit.TABLE_KINDS if all(kind in tables for tables in evaluated.values())]
    return {kind: np.stack([np.asarray(evaluated[name][kind])[index] for name, index in timing.members])
            for kind in kinds}


def group_tables(group: dict, timing: logic.TimingGroup, method: str, dvth_v: float) -> dict[str, np.ndarray]:
    """A written timing group's tables at one shift, each the largest over its member states."""
    arcs = {arc["name"]: arc for arc in group["arcs"]}
    states = member_states(arcs, timing, lambda arc: state_tables(arc, method, dvth_v))
    return logic.largest_over_states(timing.name, states, timing.member_edges)


def written_timings(groupings: dict, cell: str, group: dict) -> list[logic.TimingGroup]:
    """The kit's grouping of one swept arc group (from cells.timing_groups), checked against the arcs swept."""
    key = (group["output"], group["related_pin"], group.get("timing_type", logic.COMBINATIONAL))
    if key not in groupings:
        raise LibertyError(f"{cell}: the kit has no {key[2]} timing group for {key[1]} to {key[0]}")
    arcs, timings, _ = groupings[key]
    swept = {arc["name"]: arc["states"] for arc in group["arcs"]}
    derived = {arc.name: [state.when for state in arc.states] for arc in arcs}
    if swept != derived:
        raise LibertyError(f"{cell}: swept arcs {swept} differ from the function's {derived}")
    return timings


def capacitance_at(record: dict, method: str, dvth_v: float) -> float:
    coefficients = {name: np.asarray(value) for name, value in record[method].items()}
    return float(fit.evaluate(method, coefficients, dvth_v))


# ----------------------------------------------------------------------
# Groups
# ----------------------------------------------------------------------

def header_group(kit, name: str, comment: str, shapes: dict[tuple[int, int], None],
                 slews_s: tuple[float, ...] = ()) -> Group:
    # Header attributes
    header = kit.header
    written = dict(header.attributes)
    attributes = [Attribute("comment", EscapedString(comment))]
    for key in HEADER_ATTRIBUTES:
        if key in written:
            attributes.append(Attribute(key, written[key]))
    value, unit = header.capacitive_load_unit
    attributes.append(Attribute("capacitive_load_unit", [number(value), unit]))
    for supply, volts in voltage_map(kit):
        attributes.append(Attribute("voltage_map", [supply, number(volts)]))

    # Operating conditions
    groups = []
    for condition, values in header.operating_conditions.items():
        groups.append(Group("operating_conditions", [EscapedString(condition)], [
            Attribute(key, values[key] if isinstance(values[key], str) else number(values[key]))
            for key in ("voltage", "process", "temperature", "tree_type") if key in values]))

    # Template indices are only the placeholders 1 to N, because every table
    # written below carries its own index_1 and index_2.
    for shape in shapes:
        groups.append(Group("lu_table_template", [template_name(shape)], [
            Attribute("variable_1", "input_net_transition"),
            Attribute("variable_2", "total_output_net_capacitance"),
            Attribute("index_1", [row(range(1, shape[0] + 1))]),
            Attribute("index_2", [row(range(1, shape[1] + 1))])]))
    groups += driver_waveform_groups(kit, slews_s)
    return Group("library", [name], attributes, groups)


def driver_waveform_groups(kit, slews_s: tuple[float, ...]) -> list[Group]:
    """A measured input edge as the library's default waveform, one row per table slew.

    The shape's times are in 20-80% times; Liberty wants library time units
    at each slew, counted from share 0, so every row is scaled by its slew.
    """
    # A kit that declares its own edge keeps its header as before, and a
    # library whose every cell was left out has no slew to index the rows by.
    shape = kit.edge_shape
    if shape.source != "measured" or not slews_s:
        return []
    seconds = time_scale(kit)
    thresholds = Thresholds.from_kit(kit)
    slews = sorted({float(number(slew / seconds)) for slew in slews_s})
    times = shape.times - shape.times[0]
    values = [row(times * thresholds.time_scale_s(slew * seconds, rising=True) / seconds) for slew in slews]

    # Template, then the default waveform (no driver_waveform_name, so every pin takes it)
    template = Group("lu_table_template", [WAVEFORM_TEMPLATE], [
        Attribute("variable_1", "input_net_transition"),
        Attribute("variable_2", "normalized_voltage"),
        Attribute("index_1", [row(range(1, len(slews) + 1))]),
        Attribute("index_2", [row(range(1, len(times) + 1))])])
    waveform = Group("normalized_driver_waveform", [WAVEFORM_TEMPLATE], [
        Attribute("index_1", [row(slews)]),
        Attribute("index_2", [row(shape.shares)]),
        Attribute("values", values)])
    return [template, waveform]


def cell_group(kit, cell: str, record: dict, method: str, dvth_v: float) -> Group:
    info = kit.cell(cell)
    seconds, farads = time_scale(kit), capacitance_scale(kit)

    # Cell attributes and supply pins
    attributes = [Attribute("area", number(record["area_um2"]))]
    if info.cell_footprint:
        attributes.append(Attribute("cell_footprint", EscapedString(info.cell_footprint)))
    groups = []
    pg_pins = supply_pins(kit, info)
    for pg_pin in pg_pins:
        groups.append(Group("pg_pin", [pg_pin.name], [Attribute(key, value) for key, value in pg_pin.attributes]))

    def capacitances(pin: str) -> list[Attribute]:
        values = {edge: capacitance_at(record["capacitance_f"][pin][edge], method, dvth_v) / farads
                  for edge in ("rise", "fall")}
        return [Attribute("capacitance", number((values["rise"] + values["fall"]) / 2)),
                Attribute("rise_capacitance", number(values["rise"])),
                Attribute("fall_capacitance", number(values["fall"]))]

    # Flip-flop state, as the kit writes it
    for ff in info.ffs:
        groups.append(Group("ff", [EscapedString(name) for name in ff["names"]], [
            Attribute(key, EscapedString(ff[key])) for key in FF_ORDER if key in ff]))

    # Input pins
    slews = [slew for group in record["groups"] for slew in group["index_1_s"]]
    for pin in record["inputs"]:
        kit_pin = info.pins[pin]
        pin_attributes = [
            Attribute("direction", "input"),
            *capacitances(pin),
            Attribute("max_transition", number(max(slews) / seconds)),
        ]
        if kit_pin.clock:
            pin_attributes.append(Attribute("clock", "true"))
        pin_attributes += related_supplies(kit_pin, pg_pins)
        groups.append(Group("pin", [pin], pin_attributes))

    # Output pins and timing, in the kit's grouping
    groupings = timing_groups(kit, cell)
    for pin in record["outputs"]:
        kit_pin = info.pins[pin]
        own = [group for group in record["groups"] if group["output"] == pin]
        loads = [load for group in own for load in group["index_2_f"]]
        pin_slews = [slew for group in own for slew in group["index_1_s"]]
        pin_attributes = [Attribute("direction", "output"),
                          Attribute("function", EscapedString(kit_pin.function))]
        if kit_pin.three_state:
            pin_attributes.append(Attribute("three_state", EscapedString(kit_pin.three_state)))
            pin_attributes += capacitances(pin)
        pin_attributes += [Attribute("max_capacitance", number(max(loads) / farads)),
                           Attribute("max_transition", number(max(pin_slews) / seconds))]
        pin_attributes += related_supplies(kit_pin, pg_pins)
        written = []
        for group in own:
            index_1 = [slew / seconds for slew in group["index_1_s"]]
            index_2 = [load / farads for load in group["index_2_f"]]
            shape = (len(index_1), len(index_2))
            for timing in written_timings(groupings, cell, group):
                tables = group_tables(group, timing, method, dvth_v)
                table_groups = [Group(kind, [template_name(shape)], [
                    Attribute("index_1", [row(index_1)]),
                    Attribute("index_2", [row(index_2)]),
                    Attribute("values", [row(line / seconds) for line in tables[kind]])]) if kind in tables
                    else released_transition(kind) for kind in TABLE_ORDER
                    if kind in tables or group["timing_type"] == logic.DISABLE]
                timing_attributes = [Attribute("related_pin", EscapedString(group["related_pin"]))]
                if timing.sdf_cond:
                    timing_attributes.append(Attribute("sdf_cond", EscapedString(timing.sdf_cond)))
                timing_attributes += [Attribute("timing_sense", timing.timing_sense),
                                      Attribute("timing_type", group["timing_type"])]
                if timing.when:
                    timing_attributes.append(Attribute("when", EscapedString(timing.when)))
                written.append(Group("timing", [], timing_attributes, table_groups))
        groups.append(Group("pin", [pin], pin_attributes, written))
    return Group("cell", [EscapedString(cell)], attributes, groups)


def released_transition(kind: str) -> Group:
    """A disable's transition. Z is released, not driven, so it has none, and the table is a scalar 0 as the kits write it."""
    if kind not in ("rise_transition", "fall_transition"):
        raise LibertyError(f"a disable group has no {kind} table written")
    return Group(kind, ["scalar"], [Attribute("values", [EscapedString("0")])])


# ----------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------

def voltage_map(kit) -> list[tuple[str, float]]:
    """The kit Liberty's voltage_map, or where it has none, the kit file's supplies at their levels."""
    return kit.header.voltage_map or list(kit.supplies.items())


def supply_pins(kit, info) -> list[KitPgPin]:
    """A cell's pg_pin groups: the kit Liberty's, or where it gives none, one for each supply of the kit file."""
    if info.pg_pins:
        return list(info.pg_pins)
    found = []
    for supply, volts in kit.supplies.items():
        if volts == kit.vdd_v:
            pg_type = "primary_power"
        elif volts == 0:
            pg_type = "primary_ground"
        else:
            raise LibertyError(f"{info.name}: supply {supply} at {volts:g} V is neither vdd_v nor 0 V, "
                               f"so it has no pg_type")
        found.append(KitPgPin(supply, pg_type, supply, (("pg_type", pg_type), ("voltage_name", supply))))
    return found


def related_supplies(kit_pin, pg_pins: list[KitPgPin]) -> list[Attribute]:
    """A signal pin's related supplies: the kit pin's own, or else the cell's one primary pg_pin of each kind."""
    found = []
    for attribute, named, pg_type in (("related_power_pin", kit_pin.related_power_pin, "primary_power"),
                                      ("related_ground_pin", kit_pin.related_ground_pin, "primary_ground")):
        if not named:
            primaries = [pg_pin.name for pg_pin in pg_pins if pg_pin.pg_type == pg_type]
            if len(primaries) != 1:
                raise LibertyError(f"pin {kit_pin.name} names no {attribute} and its cell has "
                                   f"{len(primaries)} {pg_type} pg_pins, not one")
            named = primaries[0]
        found.append(Attribute(attribute, EscapedString(named)))
    return found


# ----------------------------------------------------------------------
# Library
# ----------------------------------------------------------------------

def write_library(kit, database: dict, dvth_v: float, command: str, held_out: bool,
                  left_out: dict[str, str] | None = None, *, fit_hash: str) -> tuple[str, list[str]]:
    """The library text and the cells written."""
    shifts = database["dvth_v"]
    if not min(shifts) <= dvth_v <= max(shifts):
        raise LibertyError(f"dvth {dvth_v:g} V lies outside the swept range {min(shifts):g} to {max(shifts):g} V")

    # Library comment
    left_out = left_out or {}
    method = database["method"]
    name = library_name(kit, dvth_v)
    checked = ("each written arc met the held-out gate" if held_out
               else "no held-out check has been run on this library")
    comment = (f"cinder-shift {method.replace('_', ' ')} fit, PMOS dVth {dvth_v * 1000:g} mV "
               f"through a gate source on every PMOS, {checked}")

    # Templates in use, then cells
    cells = [cell for cell in database["cells"] if cell not in left_out]
    shapes, slews = {}, set()
    for cell in cells:
        for group in database["cells"][cell]["groups"]:
            shapes[(len(group["index_1_s"]), len(group["index_2_f"]))] = None
            slews.update(group["index_1_s"])
    library = header_group(kit, name, comment, shapes, tuple(sorted(slews)))
    library.groups += [cell_group(kit, cell, database["cells"][cell], method, dvth_v) for cell in cells]
    faults = supply_faults(library)
    if faults:
        raise LibertyError(f"{name}: supplies incomplete: {'; '.join(faults)}")

    # Provenance block
    lines = [
        "/* Generated by cinder-shift; do not edit. Made from its own ngspice runs by:",
        f"   {command}",
        f"   kit {kit.name}, sweep {database['sweep_hash']}, fit {fit_hash}, method {method}, dVth {dvth_v:g} V.",
        f"   Ageing: V(gate) + dVth on every PMOS, NMOS untouched. {checked[0].upper()}{checked[1:]}.",
    ]
    for cell, reason in left_out.items():
        lines.append(f"   Left out: {cell}, {reason}.")
    lines.append("*/")
    return "\n".join(lines) + "\n" + str(library) + "\n", cells


# ----------------------------------------------------------------------
# Zero-shift check
# ----------------------------------------------------------------------

def written_identity(timing: Group) -> tuple[str, str, str | None]:
    """(timing_type, timing_sense, when) of a written timing group, the key among one pin's groups."""
    when = timing.get("when")
    timing_type = timing.get("timing_type")
    return (str(timing_type) if timing_type is not None else logic.COMBINATIONAL, str(timing["timing_sense"]),
            str(when).strip('"') if when is not None else None)


def written_digits(values) -> np.ndarray:
    return np.vectorize(lambda value: float(number(value)))(np.asarray(values, dtype=float))


def anchor_differences(kit, database: dict, sweep: dict, fit_hash: str) -> list[str]:
    """Every value of the library written at dVth = 0 whose digits differ from the swept fresh value.

    A dropped anchor moves a fresh delay by a few hundredths of a picosecond,
    well inside every bound, so only the written digits show it.
    """
    if database["sweep_hash"] != sweep["hash"]:
        return [f"fit.json belongs to sweep {database['sweep_hash']}, sweep.json is {sweep['hash']}"]
    if 0.0 not in sweep["dvth_v"]:
        return ["sweep.json has no zero shift"]
    text, cells = write_library(kit, database, 0.0, "cinder-shift anchor-check", False, fit_hash=fit_hash)
    library = parse_liberty(text.split("*/", 1)[1])
    seconds, farads = time_scale(kit), capacitance_scale(kit)
    written_cells = {str(group.args[0]).strip('"'): group for group in library.get_groups("cell")}
    problems = []

    def compare(where: str, written, fresh) -> None:
        written = np.atleast_1d(np.asarray(written, dtype=float))
        expected = np.atleast_1d(written_digits(fresh))
        if written.shape != expected.shape:
            problems.append(f"{where}: written shape {written.shape}, swept {expected.shape}")
            return
        differ = np.argwhere(written != expected)
        if differ.size:
            at = tuple(int(k) for k in differ[0])
            problems.append(f"{where} at {at}: written {number(written[at])}, swept {number(expected[at])}"
                            + (f", and {len(differ) - 1} more" if len(differ) > 1 else ""))

    for cell in cells:
        swept, written = sweep["cells"][cell], written_cells[cell]
        shifts = swept.get("dvth_v", sweep["dvth_v"])
        if 0.0 not in shifts:
            problems.append(f"{cell}: swept with no zero shift")
            continue
        zero = shifts.index(0.0)
        groupings = timing_groups(kit, cell)
        pins = {str(pin.args[0]).strip('"'): pin for pin in written.get_groups("pin")}

        # timing tables
        for group in swept["groups"]:
            timings = [timing for timing in pins[group["output"]].get_groups("timing")
                       if str(timing["related_pin"]).strip('"') == group["related_pin"]]
            arcs = {arc["name"]: arc for arc in group["arcs"]}
            for timing in written_timings(groupings, cell, group):
                matches = [written for written in timings if written_identity(written)
                           == (group.get("timing_type", logic.COMBINATIONAL), timing.timing_sense, timing.when)]
                if len(matches) != 1:
                    problems.append(f"{cell} {timing.name}: {len(matches)} written timing groups")
                    continue
                fresh = logic.largest_over_states(timing.name, member_states(arcs, timing, lambda arc: {
                    kind: np.asarray(arc[kind])[..., zero] for kind in fit.TABLE_KINDS if kind in arc}),
                    timing.member_edges)
                for kind in fresh:
                    compare(f"{cell} {timing.name} {kind}", matches[0].get_group(kind).get_array("values"),
                            fresh[kind] / seconds)

        # pin capacitance
        for pin, edges in swept["capacitance_f"].items():
            fresh = {edge: edges[edge][zero] / farads for edge in ("rise", "fall")}
            for edge in ("rise", "fall"):
                compare(f"{cell} {pin} {edge}_capacitance", float(pins[pin][f"{edge}_capacitance"]), fresh[edge])
            compare(f"{cell} {pin} capacitance", float(pins[pin]["capacitance"]), (fresh["rise"] + fresh["fall"]) / 2)
    return problems
