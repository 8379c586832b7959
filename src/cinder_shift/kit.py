# ----------------------------------------------------------------------
# kit.py  kit files, shipped Liberty conventions and LEF areas
# ----------------------------------------------------------------------

from __future__ import annotations

import os
import re
import tomllib
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path
from typing import Any

from liberty.parser import parse_liberty
from liberty.types import EscapedString, Group

from cinder_shift import PROJECT_ROOT
from cinder_shift.waveform import EdgeShape, WaveformError, choose_edge

TABLE_KINDS = (
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
    "rise_constraint",
    "fall_constraint",
)

THRESHOLD_NAMES = (
    "input_threshold_pct_rise",
    "input_threshold_pct_fall",
    "output_threshold_pct_rise",
    "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise",
    "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise",
    "slew_upper_threshold_pct_fall",
)

UNIT_NAMES = (
    "time_unit",
    "voltage_unit",
    "current_unit",
    "pulling_resistance_unit",
    "leakage_power_unit",
)

FF_ATTRIBUTES = (
    "clocked_on",
    "next_state",
    "clear",
    "preset",
    "clear_preset_var1",
    "clear_preset_var2",
)

NETLIST_SOURCES = ("magic", "spice")

# Allowed keys, None if free-form
KIT_SCHEMA: dict[str, set[str] | None] = {
    "kit":      {"name", "library_prefix", "signoff_kit", "cell_prefix"},
    "corner":   {"process", "vdd_v", "temperature_c", "liberty"},
    "layout":   {"lef"},
    "netlist":  {"source", "mag_dir", "magicrc", "spice", "pmos_models", "nmos_models"},
    "spice":    {"environment", "models", "spiceinit", "spiceinit_file", "channel_current"},
    "session":  {"transients", "load_s", "transient_s"},
    "supplies": None,
    "driver":   {"cell", "pin", "sides", "stages"},
    "latches":  None,
    "holdout":  {"disable_slews_ps"},
}


class KitError(Exception):
    """A kit file, shipped Liberty or LEF that cannot be used as it stands."""


# ----------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class KitTable:
    template: str
    variables: tuple[str, ...]
    index_1: tuple[float, ...]
    index_2: tuple[float, ...] | None


@dataclass(frozen=True)
class KitTiming:
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str | None
    when: str | None
    tables: dict[str, KitTable]


@dataclass(frozen=True)
class KitPin:
    name: str
    direction: str
    function: str | None
    three_state: str | None
    related_power_pin: str | None
    related_ground_pin: str | None
    clock: bool
    capacitance_f: float | None = None
    rise_capacitance_f: float | None = None
    fall_capacitance_f: float | None = None


@dataclass(frozen=True)
class KitPgPin:
    name: str
    pg_type: str
    voltage_name: str
    attributes: tuple[tuple[str, str], ...]


@dataclass
class KitCell:
    name: str
    area_um2: float
    pins: dict[str, KitPin]
    pg_pins: list[KitPgPin]
    timings: list[KitTiming]
    ffs: list[dict[str, Any]]
    cell_footprint: str | None

    @property
    def inputs(self) -> list[str]:
        return [pin.name for pin in self.pins.values() if pin.direction == "input"]

    @property
    def outputs(self) -> list[str]:
        return [pin.name for pin in self.pins.values() if pin.direction == "output"]


@dataclass
class LibraryHeader:
    name: str
    time_unit: str
    voltage_unit: str
    current_unit: str
    pulling_resistance_unit: str
    leakage_power_unit: str
    capacitive_load_unit: tuple[float, str]
    input_threshold_pct_rise: float
    input_threshold_pct_fall: float
    output_threshold_pct_rise: float
    output_threshold_pct_fall: float
    slew_lower_threshold_pct_rise: float
    slew_lower_threshold_pct_fall: float
    slew_upper_threshold_pct_rise: float
    slew_upper_threshold_pct_fall: float
    slew_derate_from_library: float
    nom_process: float
    nom_voltage: float
    nom_temperature: float
    operating_conditions: dict[str, dict[str, float | str]]
    default_operating_conditions: str
    voltage_map: list[tuple[str, float]]
    delay_model: str
    attributes: list[tuple[str, str]]
    templates: dict[str, tuple[str, str | None, str | None]]
    # Template axes are used only for a table that carries no index of its own.
    template_indices: dict[str, tuple[tuple[float, ...] | None, ...]]


# ----------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------

@dataclass
class Kit:
    name: str
    library_prefix: str
    signoff_kit: str
    cell_prefix: str
    process: str
    vdd_v: float
    temperature_c: float
    liberty_path: Path
    lef_path: Path
    netlist_source: str
    mag_dir: Path | None
    magicrc: Path | None
    spice_path: Path | None
    pmos_models: tuple[str, ...]
    nmos_models: tuple[str, ...]
    environment: dict[str, str]
    model_lines: list[str]
    spiceinit_lines: list[str]
    spiceinit_file: Path | None
    session_transients: int
    supplies: dict[str, float]
    toml_path: Path
    driver: dict[str, Any] = field(default_factory=dict)
    latches: dict[str, dict[str, str]] = field(default_factory=dict)
    disable_slews_s: tuple[float, ...] = ()      # held-out disable slews beside the interval points
    channel_current: str | None = None           # ngspice vector of a device's channel current
    _cells: dict[str, KitCell] = field(default_factory=dict, init=False, repr=False, compare=False)

    def cell_name(self, short: str) -> str:
        if short.startswith(self.cell_prefix):
            return short
        return self.cell_prefix + short

    @cached_property
    def header(self) -> LibraryHeader:
        header = _liberty_file(self.liberty_path).header()
        if header.nom_voltage != self.vdd_v:
            raise KitError(f"{self.liberty_path}: nom_voltage {header.nom_voltage} differs from "
                           f"vdd_v {self.vdd_v} in {self.toml_path}")
        if header.nom_temperature != self.temperature_c:
            raise KitError(f"{self.liberty_path}: nom_temperature {header.nom_temperature} differs "
                           f"from temperature_c {self.temperature_c} in {self.toml_path}")
        return header

    @property
    def waveform_path(self) -> Path:
        """The measured input edge, for a kit whose Liberty declares none."""
        return self.toml_path.with_name(f"{self.name}.waveform.toml")

    @cached_property
    def edge_shape(self) -> EdgeShape:
        """The input edge of every deck, as the kit's Liberty declares it."""
        liberty = _liberty_file(self.liberty_path)
        header = self.header
        try:
            return choose_edge(self.name, liberty.parse("", "the library header"), liberty.text,
                               header.slew_lower_threshold_pct_rise / 100,
                               header.slew_upper_threshold_pct_rise / 100, self.waveform_path)
        except WaveformError as error:
            raise KitError(f"{self.liberty_path}: {error}") from None

    def cell(self, name: str) -> KitCell:
        full_name = self.cell_name(name)
        if full_name not in self._cells:
            self._cells[full_name] = self._read_cell(full_name)
        return self._cells[full_name]

    def shipped_cell(self, name: str) -> Group:
        """The shipped Liberty's cell group as parsed, for comparisons with the kit's own tables."""
        return _liberty_file(self.liberty_path).cell_group(self.cell_name(name))

    def _read_cell(self, name: str) -> KitCell:
        header = self.header
        group = _liberty_file(self.liberty_path).cell_group(name)
        where = f"{self.liberty_path}: cell {name}"

        # Pins and timing groups
        pins: dict[str, KitPin] = {}
        timings: list[KitTiming] = []
        farads = _load_unit_f(header, where)
        for pin_group in group.get_groups("pin"):
            pin = _read_pin(pin_group, where, farads)
            pins[pin.name] = pin
            for timing_group in pin_group.get_groups("timing"):
                timings.append(_read_timing(timing_group, pin.name, header, f"{where} pin {pin.name}"))

        # Supply pins and flip-flops
        pg_pins = [_read_pg_pin(pg_group, where) for pg_group in group.get_groups("pg_pin")]
        ffs = [_read_ff(ff_group, where) for ff_group in group.get_groups("ff")]

        # Area from the LEF
        width_um, height_um = _lef_size(self.lef_path, name)
        return KitCell(
            name=name,
            area_um2=width_um * height_um,
            pins=pins,
            pg_pins=pg_pins,
            timings=timings,
            ffs=ffs,
            cell_footprint=_optional_text(group, "cell_footprint", where),
        )


# ----------------------------------------------------------------------
# Kit file
# ----------------------------------------------------------------------

def load_kit(name: str, kits_dir: Path | None = None) -> Kit:
    # Kit file
    kits_dir = PROJECT_ROOT / "kits" if kits_dir is None else Path(kits_dir)
    known = sorted(path.stem for path in kits_dir.glob("*.toml"))
    if name not in known:
        raise KitError(f"unknown kit {name!r} (known kits in {kits_dir}: {', '.join(known) or 'none'})")
    toml_path = kits_dir / f"{name}.toml"
    try:
        with toml_path.open("rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"{toml_path}: {error}") from error
    reader = _KitFile(toml_path, data)

    # PDK root
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError(f"PDK_ROOT is not set, and kit {name} ({toml_path}) names its files under it")

    # Kit identity
    kit_name = reader.text("kit", "name")
    if kit_name != name:
        raise KitError(f"{toml_path}: [kit] name is {kit_name!r}, expected {name!r}")

    # Netlist source
    source = reader.text("netlist", "source")
    if source not in NETLIST_SOURCES:
        raise KitError(f"{toml_path}: [netlist] source {source!r} is not one of {', '.join(NETLIST_SOURCES)}")
    mag_dir = magicrc = spice_path = None
    if source == "magic":
        mag_dir = reader.path("netlist", "mag_dir", pdk_root)
        magicrc = reader.path("netlist", "magicrc", pdk_root)
    else:
        spice_path = reader.path("netlist", "spice", pdk_root)

    # Simulation environment
    environment = reader.text_table("spice", "environment")
    environment["PDK_ROOT"] = pdk_root
    spiceinit_file = None
    if "spiceinit_file" in reader.section("spice"):
        spiceinit_file = reader.path("spice", "spiceinit_file", pdk_root)

    # Supply levels
    vdd_v = reader.number("corner", "vdd_v")
    supplies: dict[str, float] = {}
    for port, level in reader.section("supplies").items():
        supplies[port] = _supply_level(level, vdd_v, f"{toml_path}: [supplies] {port}")
    if not supplies:
        raise KitError(f"{toml_path}: [supplies] names no port")

    return Kit(
        name=kit_name,
        library_prefix=reader.text("kit", "library_prefix"),
        signoff_kit=reader.text("kit", "signoff_kit"),
        cell_prefix=reader.text("kit", "cell_prefix"),
        process=reader.text("corner", "process"),
        vdd_v=vdd_v,
        temperature_c=reader.number("corner", "temperature_c"),
        liberty_path=reader.path("corner", "liberty", pdk_root),
        lef_path=reader.path("layout", "lef", pdk_root),
        netlist_source=source,
        mag_dir=mag_dir,
        magicrc=magicrc,
        spice_path=spice_path,
        pmos_models=tuple(reader.text_list("netlist", "pmos_models")),
        nmos_models=tuple(reader.text_list("netlist", "nmos_models")),
        environment=environment,
        model_lines=[_expand(line, pdk_root) for line in reader.text_list("spice", "models")],
        spiceinit_lines=reader.text_list("spice", "spiceinit"),
        spiceinit_file=spiceinit_file,
        session_transients=_session_transients(reader),
        supplies=supplies,
        toml_path=toml_path,
        driver=dict(data.get("driver", {})),
        latches=_latches(reader),
        disable_slews_s=_disable_slews(reader),
        channel_current=_channel_current(reader),
    )


def _channel_current(reader: "_KitFile") -> str | None:
    """The vector of one device's channel current, with {instance} and {model} to fill in."""
    if "channel_current" not in reader.section("spice"):
        return None
    text = reader.text("spice", "channel_current")
    fields = set(re.findall(r"\{(\w*)\}", text))
    if fields != {"instance", "model"} or not text.startswith("@"):
        raise KitError(f"{reader.file}: [spice] channel_current {text!r} must be an @ vector naming {{instance}} "
                       f"and {{model}} and nothing else in braces")
    return text


def _disable_slews(reader: "_KitFile") -> tuple[float, ...]:
    """Slews at which the held-out run holds every disable group, in seconds."""
    if "holdout" not in reader.data:
        return ()
    values = reader.value("holdout", "disable_slews_ps")
    if not isinstance(values, list) or not values or not all(
            isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
        raise KitError(f"{reader.file}: [holdout] disable_slews_ps must be a non-empty list of positive numbers")
    return tuple(float(value) * 1e-12 for value in values)


def _latches(reader: "_KitFile") -> dict[str, dict[str, str]]:
    """Storage nodes of each flip-flop's slave and master latch, by cell."""
    found = {}
    for cell, nodes in reader.data.get("latches", {}).items():
        if not isinstance(nodes, dict) or sorted(nodes) != ["master", "slave"] \
                or not all(isinstance(value, str) and value.isidentifier() for value in nodes.values()):
            raise KitError(f"{reader.file}: [latches] {cell} must give a master and a slave node name")
        found[cell] = dict(nodes)
    return found


def _session_transients(reader: "_KitFile") -> int:
    """The kit's session size, held to the load-share rule by its own figures."""
    from .sessions import SessionError, session_size

    count = reader.value("session", "transients")
    if not isinstance(count, int) or isinstance(count, bool) or count < 1:
        raise KitError(f"{reader.file}: [session] transients must be a whole number above zero, got {count!r}")
    try:
        least = session_size(reader.number("session", "load_s"), reader.number("session", "transient_s"))
    except SessionError as error:
        raise KitError(f"{reader.file}: [session] {error}") from None
    if count < least:
        raise KitError(f"{reader.file}: [session] transients {count} is below {least}, the fewest that keep "
                       f"the model load at 5% of a session")
    return count


class _KitFile:
    """Typed access to one parsed kit file, every failure naming file and key."""

    def __init__(self, path: Path, data: dict[str, Any]):
        self.file = path
        self.data = data
        for section, value in data.items():
            if section not in KIT_SCHEMA:
                raise KitError(f"{path}: unknown section [{section}]")
            if not isinstance(value, dict):
                raise KitError(f"{path}: [{section}] must be a table")
            allowed = KIT_SCHEMA[section]
            unknown = sorted(set(value) - allowed) if allowed is not None else []
            if unknown:
                raise KitError(f"{path}: unknown key {', '.join(unknown)} in [{section}]")

    def section(self, section: str) -> dict[str, Any]:
        if section not in self.data:
            raise KitError(f"{self.file}: missing section [{section}]")
        return self.data[section]

    def value(self, section: str, key: str) -> Any:
        table = self.section(section)
        if key not in table:
            raise KitError(f"{self.file}: missing key {key} in [{section}]")
        return table[key]

    def text(self, section: str, key: str) -> str:
        value = self.value(section, key)
        if not isinstance(value, str) or not value:
            raise KitError(f"{self.file}: [{section}] {key} must be a non-empty string")
        return value

    def number(self, section: str, key: str) -> float:
        value = self.value(section, key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise KitError(f"{self.file}: [{section}] {key} must be a number, not {value!r}")
        return float(value)

    def text_list(self, section: str, key: str) -> list[str]:
        value = self.value(section, key)
        if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
            raise KitError(f"{self.file}: [{section}] {key} must be a non-empty list of strings")
        return list(value)

    def text_table(self, section: str, key: str) -> dict[str, str]:
        value = self.value(section, key)
        if not isinstance(value, dict) or not all(isinstance(item, str) for item in value.values()):
            raise KitError(f"{self.file}: [{section}] {key} must be a table of strings")
        return dict(value)

    def path(self, section: str, key: str, pdk_root: str) -> Path:
        written = self.text(section, key)
        expanded = _expand(written, pdk_root)
        if "$" in expanded:
            raise KitError(f"{self.file}: [{section}] {key} {written!r} holds a variable other than $PDK_ROOT")
        path = Path(expanded)
        if not path.exists():
            raise KitError(f"{self.file}: [{section}] {key} {path} does not exist")
        return path


def _expand(text: str, pdk_root: str) -> str:
    return text.replace("${PDK_ROOT}", pdk_root).replace("$PDK_ROOT", pdk_root)


def _supply_level(level: Any, vdd_v: float, where: str) -> float:
    if level == "vdd":
        return vdd_v
    if isinstance(level, str):
        try:
            return float(level)
        except ValueError:
            pass
    elif isinstance(level, (int, float)) and not isinstance(level, bool):
        return float(level)
    raise KitError(f"{where}: level {level!r} is neither \"vdd\" nor a voltage")


# ----------------------------------------------------------------------
# Liberty slicing
# ----------------------------------------------------------------------

_LEXEME = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|/\*.*?\*/|[{}]', re.DOTALL)
_STATEMENT_LEXEME = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|[{};\n]')
_STRING_OR_COMMENT = re.compile(r'"[^"\\]*(?:\\.[^"\\]*)*"|/\*.*?\*/', re.DOTALL)
_CELL_OPENING = re.compile(r'\bcell\s*\(\s*"?([^"()\s]+)"?\s*\)\s*$')
_SIMPLE_ATTRIBUTE = re.compile(r"^([A-Za-z_]\w*)\s*:\s*(.*?)\s*$", re.DOTALL)

# A Liberty edited in place is read again, because its key holds mtime and size.
_LIBERTY_FILES: dict[tuple[Path, int, int], _LibertyFile] = {}


def _liberty_file(path: Path) -> _LibertyFile:
    if not path.is_file():
        raise KitError(f"Liberty file {path} does not exist")
    status = path.stat()
    key = (path.resolve(), status.st_mtime_ns, status.st_size)
    if key not in _LIBERTY_FILES:
        _LIBERTY_FILES[key] = _LibertyFile(path)
    return _LIBERTY_FILES[key]


class _LibertyFile:
    """One shipped Liberty, indexed by its cell groups."""

    # liberty-parser needs seconds per megabyte, so the header and a single
    # cell group are cut out by brace matching and only they are parsed.
    def __init__(self, path: Path):
        self.path = path
        self.text = path.read_text(encoding="utf-8", errors="strict")
        self.cell_spans: dict[str, tuple[int, int]] = {}
        self.header_end: int | None = None
        self._header: LibraryHeader | None = None

        # Cell spans by brace depth
        depth = 0
        cell_name = None
        cell_start = 0
        for lexeme in _LEXEME.finditer(self.text):
            token = lexeme.group()
            if token == "{":
                if depth == 1:
                    opening = _CELL_OPENING.search(self.text, max(0, lexeme.start() - 400), lexeme.start())
                    if opening:
                        cell_name = opening.group(1)
                        cell_start = opening.start()
                        if self.header_end is None:
                            self.header_end = cell_start
                depth += 1
            elif token == "}":
                depth -= 1
                if depth < 0:
                    raise KitError(f"{path}: unbalanced '}}' at offset {lexeme.start()}")
                if depth == 1 and cell_name is not None:
                    if cell_name in self.cell_spans:
                        raise KitError(f"{path}: cell {cell_name} is defined twice")
                    self.cell_spans[cell_name] = (cell_start, lexeme.end())
                    cell_name = None

        # Whole-file checks
        if depth != 0:
            raise KitError(f"{path}: {depth} group(s) left open at the end of the file")
        if self.header_end is None:
            raise KitError(f"{path}: no cell group found")

    @property
    def header_text(self) -> str:
        return self.text[:self.header_end]

    def parse(self, cell_text: str, what: str) -> Group:
        try:
            library = parse_liberty(self.header_text + cell_text + "\n}\n")
        except Exception as error:
            raise KitError(f"{self.path}: liberty-parser failed on {what}: {error}") from error
        if library.group_name != "library":
            raise KitError(f"{self.path}: top group is {library.group_name}, not library")
        return library

    def header(self) -> LibraryHeader:
        if self._header is None:
            library = self.parse("", "the library header")
            self._header = _read_header(library, _written_attributes(self.header_text), self.path)
        return self._header

    def cell_group(self, name: str) -> Group:
        if name not in self.cell_spans:
            raise KitError(f"{self.path}: no cell {name}")
        start, end = self.cell_spans[name]
        library = self.parse(self.text[start:end], f"cell {name}")
        cells = library.get_groups("cell")
        if len(cells) != 1 or _text(cells[0].args[0]) != name:
            raise KitError(f"{self.path}: cell {name} did not slice out as one group")
        return cells[0]


def _written_attributes(header_text: str) -> list[tuple[str, str]]:
    """Simple attributes at library level, values exactly as written."""
    # Comments blanked, strings kept
    blanked = _STRING_OR_COMMENT.sub(
        lambda lexeme: lexeme.group() if lexeme.group().startswith('"') else " " * len(lexeme.group()),
        header_text,
    )

    # Statements at depth one
    attributes = []
    depth = 0
    start = 0
    for lexeme in _STATEMENT_LEXEME.finditer(blanked):
        token = lexeme.group()
        if token.startswith('"'):
            continue
        if depth == 1:
            statement = _SIMPLE_ATTRIBUTE.match(blanked[start:lexeme.start()].strip())
            if statement and token in (";", "\n"):
                attributes.append((statement.group(1), statement.group(2)))
        if token == "{":
            depth += 1
        elif token == "}":
            depth -= 1
        start = lexeme.end()
    return attributes


# ----------------------------------------------------------------------
# Liberty header
# ----------------------------------------------------------------------

def _read_header(library: Group, written: list[tuple[str, str]], path: Path) -> LibraryHeader:
    # Scan agrees with the parser
    parsed_names = [attribute.name for attribute in library.attributes if not isinstance(attribute.value, list)]
    if parsed_names != [name for name, _ in written]:
        raise KitError(f"{path}: library attributes scanned as written do not match liberty-parser's")
    written_values = dict(written)
    where = f"{path}: library"

    def require(name: str) -> Any:
        values = library.get_attributes(name)
        if len(values) != 1:
            raise KitError(f"{where} has {len(values)} {name} attributes, expected one")
        return values[0]

    def unit(name: str) -> str:
        require(name)
        return written_values[name].strip('"')

    # Load unit and voltage map
    load_unit = require("capacitive_load_unit")
    if len(load_unit) != 2:
        raise KitError(f"{where}: capacitive_load_unit {load_unit} is not (scale, unit)")

    voltage_map = []
    for mapping in library.get_attributes("voltage_map"):
        if len(mapping) != 2:
            raise KitError(f"{where}: voltage_map {mapping} is not (name, volts)")
        voltage_map.append((_text(mapping[0]), _number(mapping[1], f"{where} voltage_map {_text(mapping[0])}")))

    # Operating conditions
    conditions: dict[str, dict[str, float | str]] = {}
    for group in library.get_groups("operating_conditions"):
        condition_name = _text(group.args[0])
        condition_where = f"{where} operating_conditions {condition_name}"
        entry: dict[str, float | str] = {
            item: _number(_required(group, item, condition_where), f"{condition_where} {item}")
            for item in ("voltage", "process", "temperature")
        }
        if "tree_type" in group:
            entry["tree_type"] = _text(group["tree_type"])
        conditions[condition_name] = entry
    default_conditions = _text(require("default_operating_conditions"))
    if default_conditions not in conditions:
        raise KitError(f"{where}: default_operating_conditions {default_conditions} has no "
                       f"operating_conditions group")

    # Table templates
    templates: dict[str, tuple[str, str | None, str | None]] = {}
    template_indices: dict[str, tuple[tuple[float, ...] | None, ...]] = {}
    for group in library.get_groups("lu_table_template"):
        template_name = _text(group.args[0])
        template_where = f"{where} lu_table_template {template_name}"
        templates[template_name] = (
            _text(_required(group, "variable_1", template_where)),
            _optional_text(group, "variable_2", template_where),
            _optional_text(group, "variable_3", template_where),
        )
        template_indices[template_name] = tuple(
            _index(group, f"index_{axis}", template_where) if f"index_{axis}" in group else None
            for axis in (1, 2, 3)
        )

    # Thresholds and nominal corner
    numbers = {
        name: _number(require(name), f"{where} {name}")
        for name in THRESHOLD_NAMES + ("slew_derate_from_library", "nom_process", "nom_voltage", "nom_temperature")
    }

    return LibraryHeader(
        name=_text(library.args[0]),
        **{name: unit(name) for name in UNIT_NAMES},
        capacitive_load_unit=(_number(load_unit[0], f"{where} capacitive_load_unit"), _text(load_unit[1])),
        **numbers,
        operating_conditions=conditions,
        default_operating_conditions=default_conditions,
        voltage_map=voltage_map,
        delay_model=_text(require("delay_model")),
        attributes=written,
        templates=templates,
        template_indices=template_indices,
    )


# ----------------------------------------------------------------------
# Liberty cell
# ----------------------------------------------------------------------

def _load_unit_f(header: LibraryHeader, where: str) -> float:
    scale, unit = header.capacitive_load_unit
    units = {"ff": 1e-15, "pf": 1e-12, "nf": 1e-9}
    if unit.lower() not in units:
        raise KitError(f"{where}: capacitive_load_unit {unit!r} is not ff, pf or nf")
    return scale * units[unit.lower()]


def _read_pin(group: Group, where: str, farads: float = 1.0) -> KitPin:
    name = _text(group.args[0])
    where = f"{where} pin {name}"
    if "direction" not in group:
        raise KitError(f"{where} has no direction")

    # Clock flag, false when absent
    clock = False
    if "clock" in group:
        written = _text(group["clock"]).lower()
        if written not in ("true", "false"):
            raise KitError(f"{where}: clock {written!r} is neither true nor false")
        clock = written == "true"

    return KitPin(
        name=name,
        direction=_text(group["direction"]),
        function=_optional_text(group, "function", where),
        three_state=_optional_text(group, "three_state", where),
        related_power_pin=_optional_text(group, "related_power_pin", where),
        related_ground_pin=_optional_text(group, "related_ground_pin", where),
        clock=clock,
        **{f"{attribute}_f": _optional_number(group, attribute, where, farads)
           for attribute in ("capacitance", "rise_capacitance", "fall_capacitance")},
    )


def _read_timing(group: Group, pin: str, header: LibraryHeader, where: str) -> KitTiming:
    related_pin = _text(_required(group, "related_pin", f"{where} timing"))
    where = f"{where} timing from {related_pin}"

    tables: dict[str, KitTable] = {}
    for table_group in group.groups:
        kind = table_group.group_name
        if kind not in TABLE_KINDS:
            continue
        if kind in tables:
            raise KitError(f"{where} has two {kind} tables")
        tables[kind] = _read_table(table_group, header, f"{where} {kind}")

    return KitTiming(
        pin=pin,
        related_pin=related_pin,
        timing_type=_optional_text(group, "timing_type", where) or "combinational",
        timing_sense=_optional_text(group, "timing_sense", where),
        when=_optional_text(group, "when", where),
        tables=tables,
    )


def _read_table(group: Group, header: LibraryHeader, where: str) -> KitTable:
    if not group.args:
        raise KitError(f"{where} names no template")
    template = _text(group.args[0])
    if template == "scalar":
        return KitTable(template=template, variables=(), index_1=(), index_2=None)
    if template not in header.templates:
        raise KitError(f"{where}: template {template} is not defined in the library")

    variables = tuple(variable for variable in header.templates[template] if variable is not None)
    if len(variables) > 2:
        raise KitError(f"{where}: template {template} has {len(variables)} axes, only two are supported")
    fallback = header.template_indices[template]

    def axis(number: int) -> tuple[float, ...]:
        name = f"index_{number}"
        if name in group:
            return _index(group, name, where)
        if fallback[number - 1] is None:
            raise KitError(f"{where}: neither the table nor template {template} gives {name}")
        return fallback[number - 1]

    return KitTable(
        template=template,
        variables=variables,
        index_1=axis(1),
        index_2=axis(2) if len(variables) == 2 else None,
    )


def _read_pg_pin(group: Group, where: str) -> KitPgPin:
    name = _text(group.args[0])
    where = f"{where} pg_pin {name}"
    return KitPgPin(
        name=name,
        pg_type=_text(_required(group, "pg_type", where)),
        voltage_name=_text(_required(group, "voltage_name", where)),
        attributes=tuple(
            (attribute.name, _text(attribute.value))
            for attribute in group.attributes
            if not isinstance(attribute.value, list)
        ),
    )


def _read_ff(group: Group, where: str) -> dict[str, Any]:
    names = tuple(_text(argument) for argument in group.args)
    if len(names) != 2:
        raise KitError(f"{where}: ff group has {len(names)} names, expected two")
    ff: dict[str, Any] = {"names": names}
    for attribute in FF_ATTRIBUTES:
        if attribute in group:
            ff[attribute] = _text(group[attribute])
    if "clocked_on" not in ff or "next_state" not in ff:
        raise KitError(f"{where}: ff {names[0]} lacks clocked_on or next_state")
    return ff


# ----------------------------------------------------------------------
# Liberty values
# ----------------------------------------------------------------------

def _text(value: Any) -> str:
    if isinstance(value, EscapedString):
        return value.value
    return str(value)


def _number(value: Any, where: str) -> float:
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    try:
        return float(_text(value))
    except ValueError:
        raise KitError(f"{where}: {_text(value)!r} is not a number") from None


def _required(group: Group, name: str, where: str) -> Any:
    values = group.get_attributes(name)
    if len(values) != 1:
        raise KitError(f"{where} has {len(values)} {name} attributes, expected one")
    return values[0]


def _optional_text(group: Group, name: str, where: str) -> str | None:
    values = group.get_attributes(name)
    if len(values) > 1:
        raise KitError(f"{where} has {len(values)} {name} attributes, expected at most one")
    return _text(values[0]) if values else None


def _optional_number(group: Group, name: str, where: str, scale: float) -> float | None:
    values = group.get_attributes(name)
    if len(values) > 1:
        raise KitError(f"{where} has {len(values)} {name} attributes, expected at most one")
    return _number(values[0], f"{where} {name}") * scale if values else None


def _index(group: Group, name: str, where: str) -> tuple[float, ...]:
    value = _required(group, name, where)
    if not isinstance(value, list) or len(value) != 1:
        raise KitError(f"{where}: {name} is not one quoted list")
    try:
        return tuple(float(point) for point in _text(value[0]).split(","))
    except ValueError:
        raise KitError(f"{where}: {name} {_text(value[0])!r} is not a list of numbers") from None


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

_MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$(.*?)^\s*END\s+\1\s*$", re.MULTILINE | re.DOTALL)
_SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", re.MULTILINE)

_LEF_SIZES: dict[Path, dict[str, tuple[float, float]]] = {}


def _lef_size(path: Path, cell: str) -> tuple[float, float]:
    # MACRO sizes, once per file
    key = path.resolve()
    if key not in _LEF_SIZES:
        if not path.is_file():
            raise KitError(f"LEF file {path} does not exist")
        sizes: dict[str, tuple[float, float]] = {}
        for macro in _MACRO.finditer(path.read_text(encoding="utf-8")):
            size = _SIZE.search(macro.group(2))
            if size is None:
                raise KitError(f"{path}: MACRO {macro.group(1)} has no SIZE")
            try:
                sizes[macro.group(1)] = (float(size.group(1)), float(size.group(2)))
            except ValueError:
                raise KitError(f"{path}: MACRO {macro.group(1)} SIZE {size.group(0).strip()} "
                               f"is not two numbers") from None
        _LEF_SIZES[key] = sizes
    sizes = _LEF_SIZES[key]
    if cell not in sizes:
        raise KitError(f"{path}: no MACRO {cell}")
    return sizes[cell]
