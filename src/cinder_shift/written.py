# ----------------------------------------------------------------------
# written.py  a written library read back for mapping and timing
# ----------------------------------------------------------------------

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from .logic import CLEAR, DISABLE, NEGATIVE_UNATE, NON_UNATE, POSITIVE_UNATE, PRESET, table_kinds

TABLE_KINDS   = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
TIME_UNITS_S  = {"1ns": 1e-9, "1ps": 1e-12, "10ps": 1e-11, "100ps": 1e-10}
LOAD_UNITS_F  = {"pf": 1e-12, "ff": 1e-15}
SENSES        = (POSITIVE_UNATE, NEGATIVE_UNATE, NON_UNATE)

_PROVENANCE = re.compile(r"kit (\S+), sweep (\w+), fit (\w+), method (\w+), dVth ([0-9.eE+-]+) V\.")


class WrittenError(Exception):
    pass


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Table:
    """One NLDM table in seconds, on slew (s) and load (F) axes."""
    index_1_s: tuple[float, ...]
    index_2_f: tuple[float, ...]
    values_s:  np.ndarray


@dataclass
class Timing:
    related_pin:  str
    timing_sense: str
    timing_type:  str
    when:         str | None
    tables:       dict[str, Table]


@dataclass
class Pin:
    name:               str
    direction:          str
    function:           str | None = None
    capacitance_f:      float | None = None
    rise_capacitance_f: float | None = None
    fall_capacitance_f: float | None = None
    timings:            list[Timing] = field(default_factory=list)

    def capacitance_for(self, edge: str) -> float:
        """Pin capacitance seen by a rising or falling net, as OpenSTA takes it."""
        value = self.rise_capacitance_f if edge == "rise" else self.fall_capacitance_f
        if value is None:
            value = self.capacitance_f
        if value is None:
            raise WrittenError(f"pin {self.name} has no capacitance")
        return value


@dataclass
class Cell:
    name: str
    pins: dict[str, Pin]

    @property
    def inputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [name for name, pin in self.pins.items() if pin.direction == "output"]


@dataclass(frozen=True)
class DriverWaveform:
    """The library's default input edge: times (s) of each share, one row per slew (s)."""
    index_1_s: tuple[float, ...]
    index_2:   tuple[float, ...]
    values_s:  np.ndarray


@dataclass
class Library:
    path:            Path
    name:            str
    kit:             str
    dvth_v:          float
    cells:           dict[str, Cell]
    fit_hash:        str = ""
    left_out_text:   str = ""      # the provenance's Left out lines
    driver_waveform: DriverWaveform | None = None

    @property
    def stem(self) -> str:
        """The library's name less its shift, e.g. sky130_hd_aged."""
        return re.sub(r"_tt_\d+mV$", "", self.name)


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

def _text(value) -> str:
    return str(value).strip().strip('"')


def _axis(group, name: str, scale: float, where: str) -> tuple[float, ...]:
    try:
        values = np.asarray(group.get_array(name), dtype=float)
    except Exception:
        raise WrittenError(f"{where}: no readable {name}") from None
    if values.ndim != 2 or values.shape[0] != 1:
        raise WrittenError(f"{where}: {name} is not one row")
    return tuple(float(value) * scale for value in values[0])


def _grid(group, seconds: float, index_2_scale: float, where: str) -> tuple[tuple, tuple, np.ndarray]:
    """index_1 in seconds, index_2 in its own scale, and values in seconds."""
    index_1 = _axis(group, "index_1", seconds, where)
    index_2 = _axis(group, "index_2", index_2_scale, where)
    try:
        values = np.asarray(group.get_array("values"), dtype=float) * seconds
    except Exception:
        raise WrittenError(f"{where}: no readable values") from None
    if values.shape != (len(index_1), len(index_2)):
        raise WrittenError(f"{where}: values of shape {values.shape} on a {len(index_1)} by {len(index_2)} index")
    return index_1, index_2, values


def _table(group, seconds: float, farads: float, templates: dict, where: str) -> Table:
    template = _text(group.args[0]) if group.args else ""
    variables = templates.get(template)
    if variables is None:
        raise WrittenError(f"{where}: template {template!r} is not in the library")
    if variables != ("input_net_transition", "total_output_net_capacitance"):
        raise WrittenError(f"{where}: template {template} has variables {variables}")
    return Table(*_grid(group, seconds, farads, where))


def _timing(group, seconds: float, farads: float, templates: dict, where: str) -> Timing:
    related = group.get("related_pin")
    if related is None:
        raise WrittenError(f"{where}: timing group without related_pin")
    sense = _text(group.get("timing_sense") or NON_UNATE)
    if sense not in SENSES:
        raise WrittenError(f"{where}: timing_sense {sense!r} is not understood")
    when = group.get("when")
    timing_type = _text(group.get("timing_type") or "combinational")
    where = f"{where} related_pin {_text(related)}"
    tables = {}
    for kind in TABLE_KINDS:
        found = group.get_groups(kind)

        # a clear or preset moves its output one way, so it has that edge's tables alone
        if kind not in table_kinds(timing_type) and timing_type in (CLEAR, PRESET):
            if found:
                raise WrittenError(f"{where}: a {timing_type} group has a {kind} table")
            continue
        if len(found) != 1:
            raise WrittenError(f"{where}: {len(found)} {kind} tables")

        # a disable releases its output, so its transitions are a scalar 0
        if timing_type == DISABLE and kind.endswith("_transition"):
            template = _text(found[0].args[0]) if found[0].args else ""
            values = found[0].get("values")
            if isinstance(values, (list, tuple)) and len(values) == 1:
                values = values[0]
            try:
                zero = values is not None and float(_text(values)) == 0.0
            except ValueError:
                zero = False
            if template != "scalar" or not zero:
                raise WrittenError(f"{where} {kind}: a disable's transition is written as a scalar 0, "
                                   f"found {template or 'no template'} {values!r}")
            continue
        tables[kind] = _table(found[0], seconds, farads, templates, f"{where} {kind}")
    return Timing(_text(related), sense, timing_type, _text(when) if when is not None else None, tables)


def _capacitance(group, name: str, farads: float, where: str) -> float | None:
    value = group.get(name)
    if value is None:
        return None
    try:
        return float(_text(value)) * farads
    except ValueError:
        raise WrittenError(f"{where}: {name} {value!r} is not a number") from None


def _driver_waveform(library, seconds: float, templates: dict, where: str) -> DriverWaveform | None:
    found = library.get_groups("normalized_driver_waveform")
    if not found:
        return None
    if len(found) > 1:
        raise WrittenError(f"{where}: {len(found)} normalized_driver_waveform groups, where one default is written")
    group = found[0]
    where = f"{where}: normalized_driver_waveform"
    if group.get("driver_waveform_name") is not None:
        raise WrittenError(f"{where}: named {_text(group.get('driver_waveform_name'))}, where the default is written")
    template = _text(group.args[0]) if group.args else ""
    variables = templates.get(template)
    if variables != ("input_net_transition", "normalized_voltage"):
        raise WrittenError(f"{where}: template {template!r} has variables {variables}")

    # Axes and rows
    index_1, index_2, values = _grid(group, seconds, 1.0, where)
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(index_1)) and np.all(np.isfinite(index_2))):
        raise WrittenError(f"{where}: a value is not finite")
    if min(index_1) <= 0 or np.any(np.diff(index_1) <= 0):
        raise WrittenError(f"{where}: index_1 slews are not positive and rising")
    if min(index_2) < 0 or max(index_2) > 1:
        raise WrittenError(f"{where}: a share in index_2 lies outside 0 to 1")
    if np.any(np.diff(index_2) <= 0):
        raise WrittenError(f"{where}: index_2 shares do not rise")
    for slew, times in zip(index_1, values):
        if np.any(np.diff(times) <= 0):
            raise WrittenError(f"{where}: times at slew {slew:.4g} s do not rise along the row")
    return DriverWaveform(index_1, index_2, values)


def read_library(path: Path) -> Library:
    """A library written by cinder-shift, in seconds and farads."""
    path = Path(path)
    if not path.is_file():
        raise WrittenError(f"{path} not found")
    text = path.read_text()
    if "*/" not in text:
        raise WrittenError(f"{path}: no provenance comment")
    comment, body = text.split("*/", 1)
    match = _PROVENANCE.search(comment)
    if not match:
        raise WrittenError(f"{path}: no cinder-shift provenance line naming kit and dVth")
    try:
        library = parse_liberty(body)
    except Exception as error:
        raise WrittenError(f"{path}: liberty-parser failed: {error}") from None

    # units
    time_unit = _text(library.get("time_unit") or "").lower()
    if time_unit not in TIME_UNITS_S:
        raise WrittenError(f"{path}: time_unit {time_unit!r} is not understood")
    load_unit = library.get("capacitive_load_unit")
    try:
        load_value, load_name = float(load_unit[0]), _text(load_unit[1]).lower()
        farads = load_value * LOAD_UNITS_F[load_name]
    except (TypeError, ValueError, IndexError, KeyError):
        raise WrittenError(f"{path}: capacitive_load_unit {load_unit!r} is not understood") from None
    seconds = TIME_UNITS_S[time_unit]

    templates = {}
    for template in library.get_groups("lu_table_template"):
        templates[_text(template.args[0])] = tuple(
            _text(template.get(name)) for name in ("variable_1", "variable_2") if template.get(name) is not None)

    # cells, pins and timing groups
    cells = {}
    for cell_group in library.get_groups("cell"):
        name = _text(cell_group.args[0])
        pins = {}
        for pin_group in cell_group.get_groups("pin"):
            pin_name = _text(pin_group.args[0])
            where = f"{path}: {name} pin {pin_name}"
            direction = pin_group.get("direction")
            if direction is None:
                raise WrittenError(f"{where}: no direction")
            function = pin_group.get("function")
            pin = Pin(pin_name, _text(direction), _text(function) if function is not None else None,
                      _capacitance(pin_group, "capacitance", farads, where),
                      _capacitance(pin_group, "rise_capacitance", farads, where),
                      _capacitance(pin_group, "fall_capacitance", farads, where))
            pin.timings = [_timing(timing, seconds, farads, templates, where)
                           for timing in pin_group.get_groups("timing")]
            pins[pin_name] = pin
        cells[name] = Cell(name, pins)
    left_out = "\n".join(line.strip() for line in comment.splitlines() if line.strip().startswith("Left out:"))
    waveform = _driver_waveform(library, seconds, templates, str(path))
    return Library(path, _text(library.args[0]), match.group(1), round(float(match.group(5)), 6), cells,
                   match.group(3), left_out, waveform)


# ----------------------------------------------------------------------
# Supply pins
# ----------------------------------------------------------------------

POWER_TYPES  = ("primary_power", "backup_power", "internal_power")
GROUND_TYPES = ("primary_ground", "backup_ground", "internal_ground")
SIGNAL_PINS  = ("input", "output", "inout")


def supply_faults(library) -> list[str]:
    """Every supply a library's cells lack: voltage_map, pg_pin groups and each pin's related supplies.

    library is a liberty-parser library group, read from a file or about to be written.
    """
    faults = []
    mapped = {_text(mapping[0]) for mapping in library.get_attributes("voltage_map")}
    if not mapped:
        faults.append("the library declares no voltage_map")

    for cell_group in library.get_groups("cell"):
        cell = _text(cell_group.args[0])

        # pg_pin groups
        pg_types = {}
        for pg_group in cell_group.get_groups("pg_pin"):
            pg_pin = _text(pg_group.args[0])
            pg_type, voltage_name = pg_group.get("pg_type"), pg_group.get("voltage_name")
            if pg_type is not None:
                pg_types[pg_pin] = _text(pg_type)
            if pg_type is None or voltage_name is None:
                faults.append(f"{cell} pg_pin {pg_pin} lacks pg_type or voltage_name")
            elif _text(voltage_name) not in mapped:
                faults.append(f"{cell} pg_pin {pg_pin}: voltage_name {_text(voltage_name)} is not in the voltage_map")
        for primary in ("primary_power", "primary_ground"):
            if primary not in pg_types.values():
                faults.append(f"{cell} has no {primary} pg_pin")

        # Related supplies of each signal pin
        for pin_group in cell_group.get_groups("pin"):
            pin = _text(pin_group.args[0])
            if _text(pin_group.get("direction") or "") not in SIGNAL_PINS:
                continue
            for attribute, kinds in (("related_power_pin", POWER_TYPES), ("related_ground_pin", GROUND_TYPES)):
                named = pin_group.get(attribute)
                if named is None:
                    faults.append(f"{cell} pin {pin} has no {attribute}")
                elif pg_types.get(_text(named)) not in kinds:
                    faults.append(f"{cell} pin {pin}: {attribute} {_text(named)} is not a "
                                  f"{' or '.join(kinds)} pg_pin of the cell")
    return faults


def library_supply_faults(path: Path) -> list[str]:
    """supply_faults of a library file; a missing or unreadable file fails."""
    path = Path(path)
    if not path.is_file():
        raise WrittenError(f"{path} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise WrittenError(f"{path}: liberty-parser failed: {error}") from None
    if library.group_name != "library":
        raise WrittenError(f"{path}: the top group is {library.group_name}, not library")
    return supply_faults(library)
