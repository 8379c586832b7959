# ----------------------------------------------------------------------
# reference.py  error against the kits' own tables, reference report
# ----------------------------------------------------------------------

from __future__ import annotations

import csv
import datetime
import hashlib
import math
import re
import statistics
import subprocess
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from liberty.parser import parse_liberty

from . import PROJECT_ROOT, capacitance, read_json
from .capacitance import EDGES, SWEEP_SLEW, WINDOWS, CapacitanceError, compare, load_study, pin_values
from .disable import DisableError, study_lines
from .disable import load_study as load_disable_study
from .performance import commit
from .table import interpolate_grid

REFERENCE_CSV = Path("models") / "reference.tt_fresh.csv"
COLUMNS       = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
FIGURE_NAME   = re.compile(r"^kit_median_error_tt_fresh_(\w+)_pct$")
ITEM_COUNT    = re.compile(r"median of (\d+) entries")
AGREEMENT_PP  = 0.01            # own median against signoff's, percentage points
DATE_KEYS     = ("date", "date_utc", "started", "finished")


class ReferenceError(Exception):
    pass


# ----------------------------------------------------------------------
# Signoff's reference table
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Entry:
    cell:        str
    arc:         str
    timing_type: str
    table:       str
    index:       str
    own_ps:      float
    kit_ps:      float

    @property
    def error_pct(self) -> float:
        return 100 * abs(self.own_ps - self.kit_ps) / abs(self.kit_ps)

    @property
    def table_name(self) -> str:
        return f"{self.arc} {self.timing_type} {self.table}"


def read_entries(path: Path) -> list[Entry]:
    if not path.is_file():
        raise ReferenceError(f"{path} not found; run signoff on this configuration first")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows:
        raise ReferenceError(f"{path} is empty")
    if tuple(word.strip() for word in rows[0]) != COLUMNS:
        raise ReferenceError(f"{path}: header {','.join(rows[0])!r} is not {','.join(COLUMNS)}")

    entries = []
    for number, row in enumerate(rows[1:], 2):
        where = f"{path} line {number}"
        if len(row) != len(COLUMNS):
            raise ReferenceError(f"{where}: garbled row, {len(row)} fields where {len(COLUMNS)} are expected")
        words = dict(zip(COLUMNS, (word.strip() for word in row)))
        empty = [name for name, word in words.items() if not word]
        if empty:
            raise ReferenceError(f"{where}: garbled row, {empty[0]} is empty")
        try:
            own_ps, kit_ps = float(words["own_ps"]), float(words["kit_ps"])
        except ValueError:
            raise ReferenceError(f"{where}: garbled row, own_ps {words['own_ps']!r} or kit_ps "
                                 f"{words['kit_ps']!r} is not a number") from None
        if not (math.isfinite(own_ps) and math.isfinite(kit_ps)) or kit_ps == 0:
            raise ReferenceError(f"{where}: own_ps {own_ps} and kit_ps {kit_ps} must be finite, kit_ps not zero")
        entries.append(Entry(words["cell"], words["arc"], words["timing_type"], words["table"], words["index"],
                             own_ps, kit_ps))
    if not entries:
        raise ReferenceError(f"{path} holds no entries")
    return entries


@dataclass
class Signoff:
    folder:      Path
    name:        str
    version:     str
    verdict:     str
    date:        str | None
    digest:      str
    figure:      str
    figure_pct:  float
    item:        str
    entries:     list[Entry]

    @property
    def netlists(self) -> str:
        match = FIGURE_NAME.match(self.figure)
        return match.group(1) if match else ""


def read_signoff(folder: Path) -> Signoff:
    path = folder / "report.json"
    report = read_json(path, ReferenceError, "run signoff on this configuration first")

    # reference figure and item
    check = report.get("checks", {}).get("reference") if isinstance(report, dict) else None
    if not isinstance(check, dict):
        raise ReferenceError(f"{path}: no reference check")
    figures = {name: value for name, value in (check.get("figures") or {}).items() if FIGURE_NAME.match(name)}
    if len(figures) != 1:
        raise ReferenceError(f"{path}: {len(figures)} kit_median_error_tt_fresh_*_pct figures in the reference "
                             f"check, expected one")
    figure, record = next(iter(figures.items()))
    value = record.get("value") if isinstance(record, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ReferenceError(f"{path}: figure {figure} has no numeric value")
    items = [item.get("text", "") for item in check.get("items") or [] if "tt_fresh" in str(item.get("name", ""))]
    if len(items) != 1:
        raise ReferenceError(f"{path}: {len(items)} tt_fresh items in the reference check, expected one")

    date = next((str(report[key]) for key in DATE_KEYS if report.get(key)), None)
    return Signoff(folder, str(report.get("name", folder.name)), str(report.get("version", "unknown")),
                   str(report.get("verdict", "unknown")), date, hashlib.sha256(path.read_bytes()).hexdigest()[:16],
                   figure, float(value), items[0], read_entries(folder / REFERENCE_CSV))


# ----------------------------------------------------------------------
# Errors
# ----------------------------------------------------------------------

def median_pct(entries: Sequence[Entry]) -> float:
    if not entries:
        raise ReferenceError("median of no entries")
    return statistics.median(entry.error_pct for entry in entries)


def checked_median(signoff: Signoff) -> float:
    """The kit's median, which must equal signoff's own figure and count."""
    count = ITEM_COUNT.search(signoff.item)
    if count and int(count.group(1)) != len(signoff.entries):
        raise ReferenceError(f"{signoff.folder}: {REFERENCE_CSV} holds {len(signoff.entries)} entries, signoff's "
                             f"item names {count.group(1)}")
    value = median_pct(signoff.entries)
    if abs(value - signoff.figure_pct) > AGREEMENT_PP:
        raise ReferenceError(f"{signoff.folder}: median of {REFERENCE_CSV} is {value:.4f}%, signoff's "
                             f"{signoff.figure} is {signoff.figure_pct:.4f}%; the table was not read as "
                             f"signoff read it")
    return value


@dataclass(frozen=True)
class CellSummary:
    cell:            str
    entries:         int
    median_pct:      float
    worst_table:     str
    worst_table_pct: float
    worst_entry:     Entry


def cell_errors(entries: Sequence[Entry]) -> list[CellSummary]:
    """Per cell: median, the table with the largest median and the largest entry."""
    rows = []
    for cell in dict.fromkeys(entry.cell for entry in entries):
        own = [entry for entry in entries if entry.cell == cell]
        tables = {}
        for entry in own:
            tables.setdefault(entry.table_name, []).append(entry)
        medians = {name: median_pct(members) for name, members in tables.items()}
        worst = max(medians, key=medians.get)
        rows.append(CellSummary(cell, len(own), median_pct(own), worst, medians[worst],
                              max(own, key=lambda entry: entry.error_pct)))
    return rows


# ----------------------------------------------------------------------
# Capacitance section
# ----------------------------------------------------------------------

def femto(value_f: float) -> str:
    return f"{value_f * 1e15:.3f}"


def ordinal(rank: int) -> str:
    return ("", "second ", "third ")[rank] if rank < 3 else f"{rank + 1}th "


def reason(rows: dict[str, dict], chosen: str) -> str:
    """The chosen window's place among the studied ones, by the comparison's figures."""
    by_mean = sorted(rows, key=lambda name: abs(rows[name]["mean_ratio"] - 1))
    by_worst = sorted(rows, key=lambda name: abs(rows[name]["worst_ratio"] - 1))
    row = rows[chosen]
    return (f"Over the {row['pins']} pins, {chosen} has a mean ratio to the kit of {row['mean_ratio']:.3f}, "
            f"the {ordinal(by_mean.index(chosen))}closest to one of the {len(rows)} windows, and a worst ratio of "
            f"{row['worst_ratio']:.3f} ({row['worst_place']}), the {ordinal(by_worst.index(chosen))}closest to "
            f"one. Its rise value exceeds its fall value on {row['rise_above_fall']} of {row['pins']} pins, "
            f"where the kits' do on {row['kit_rise_above_fall']}, and its mean rise-to-fall ratio is "
            f"{row['rise_over_fall']:.3f} against the kits' {row['kit_rise_over_fall']:.3f}."
            + "".join(f" The closest of the other windows by mean ratio is {name}, with a mean of "
                      f"{rows[name]['mean_ratio']:.3f} and a worst of {rows[name]['worst_ratio']:.3f}."
                      for name in [name for name in by_mean if name != chosen][:1]))


def capacitance_lines(studies: Sequence[tuple[Path, dict]], chosen: str) -> list[str]:
    if not studies:
        return ["No capacitance study was given to this report."]
    names = [window.name for window in WINDOWS]
    for path, study in studies:
        missing = [name for name in names if name not in study["windows"]]
        if missing:
            raise ReferenceError(f"{path} has no window {missing[0]}; run cinder-shift capacitance-study again")
    if chosen not in names:
        raise ReferenceError(f"chosen window {chosen!r} is not one of {', '.join(names)}")
    pins = [values for _, study in studies for values in pin_values(study)]

    # windows
    lines = ["Each input edge's charge is integrated from the start of its ramp to the end of a window, and "
             "divided by the supply. Each pin is run at the kit's smallest slew and load of its timing group, "
             "which is where the sweep measures it, under every side state, and the largest value over side "
             "states is taken. The shift is zero. The windows studied are listed below.", "",
             "| Window | Span |", "|---|---|", *(f"| {window.name} | {window.text} |" for window in WINDOWS), ""]

    # values
    header = "| Kit | Cell | Pin | slew (ps) | load (fF) | kit | " + " | ".join(names) + " |"
    lines += ["The values at the sweep point are below, in fF, as rise / fall.", "", header,
              "|---|---|---|---:|---:|---:|" + "---:|" * len(names)]
    for _, study in studies:
        for cell, record in study["cells"].items():
            for pin, values in record["pins"].items():
                point = capacitance.sweep_point(values, f"{cell} pin {pin}")
                cells = [f"{femto(point['largest_f'][name]['rise'])} / {femto(point['largest_f'][name]['fall'])}"
                         for name in names]
                lines.append(f"| {study['kit']} | {cell} | {pin} | {point['slew_s'] * 1e12:.4g} | "
                             f"{point['load_f'] * 1e15:.4g} | {femto(values['kit_f']['rise'])} / "
                             f"{femto(values['kit_f']['fall'])} | " + " | ".join(cells) + " |")

    # comparison
    groups = [(study["kit"], pin_values(study)) for _, study in studies]
    if len(groups) > 1:
        groups.append(("all", pins))
    lines += ["", "Each window's values are compared with the kit's below. A ratio is the own value over the "
              "kit's, for both edges of every pin, and the worst is the one furthest from one.", "",
              "| Kit | Window | pins | mean ratio | mean rise ratio | mean fall ratio | worst ratio | worst at | "
              "rise above fall | mean rise / fall |", "|---|---|---:|---:|---:|---:|---:|---|---:|---:|"]
    for kit, members in groups:
        for name in names:
            row = compare(members, name)
            lines.append(f"| {kit} | {name} | {row['pins']} | {row['mean_ratio']:.3f} | {row['mean_rise_ratio']:.3f} "
                         f"| {row['mean_fall_ratio']:.3f} | {row['worst_ratio']:.3f} | {row['worst_place']} | "
                         f"{row['rise_above_fall']} | {row['rise_over_fall']:.3f} |")
    kit_rows = [(kit, compare(members, names[0])) for kit, members in groups]
    parts = [f"{row['kit_rise_above_fall']} of {row['pins']} pins of {kit} (mean rise / fall "
             f"{row['kit_rise_over_fall']:.3f})" for kit, row in kit_rows if kit != "all"]
    lines += ["", "In the kits' Liberty, rise exceeds fall on " + " and ".join(parts) + "."]

    # slews
    lines += ["", f"The ratios of the {chosen} window to the kit at each studied slew are below, as rise / fall. "
              f"The first slew is the sweep's.", "", "| Kit | Cell | Pin | slews (ps) | ratios |", "|---|---|---|---|---|"]
    for _, study in studies:
        for cell, record in study["cells"].items():
            for pin, values in record["pins"].items():
                points = values["points"]
                ratios = [f"{point['largest_f'][chosen]['rise'] / values['kit_f']['rise']:.3f} / "
                          f"{point['largest_f'][chosen]['fall'] / values['kit_f']['fall']:.3f}" for point in points]
                lines.append(f"| {study['kit']} | {cell} | {pin} | "
                             + ", ".join(f"{point['slew_s'] * 1e12:.4g}" for point in points) + " | "
                             + ", ".join(ratios) + " |")

    # output edge
    after = [(run["output_after_s"][edge], f"{cell} {pin} {edge}") for _, study in studies
             for cell, record in study["cells"].items() for pin, values in record["pins"].items()
             for run in values["runs"] if run["slew_index"] == SWEEP_SLEW for edge in EDGES]
    if after:
        least, most = min(after), max(after)
        lines += ["", f"At the sweep point the output came within {capacitance.OUTPUT_SHARE:.0%} of its final "
                  f"rail between {least[0] * 1e12:.1f} ps ({least[1]}) and {most[0] * 1e12:.1f} ps ({most[1]}) "
                  f"after the end of the input ramp, which the fixed windows bracket."]

    # choice
    rows = {name: compare(pins, name) for name in names}
    lines += ["", f"The window chosen for the arc decks is {chosen} ({capacitance.window_named(chosen).text}). "
              + reason(rows, chosen) + " The settled window runs from one settled level to the next, so its "
              "rise and fall charges are equal apart from leakage and integration error."]
    return lines


# ----------------------------------------------------------------------
# Default groups beside the kit's
# ----------------------------------------------------------------------

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Table:
    index_1: np.ndarray
    index_2: np.ndarray
    values:  np.ndarray


@dataclass(frozen=True)
class DefaultGroupRow:
    related_pin:        str
    table:              str
    kit_copies:         str      # the when group the kit's default equals at most points
    kit_copied_points:  int
    kit_points:         int
    written_points:     int      # where the written default equals the largest when group
    points:             int
    supplied:           str      # which when group gives the written default, by points
    kit_median_pct:     float    # written default against the kit's default
    largest_median_pct: float    # written default against the largest of the kit's when groups


def pin_tables(cell_group, output: str, related: str, where: str) -> tuple[dict[str, Table], dict[str, dict[str, Table]]]:
    """The default group's tables and each when group's, of one output and related pin."""
    pins = [pin for pin in cell_group.get_groups("pin") if str(pin.args[0]).strip('"') == output]
    if len(pins) != 1:
        raise ReferenceError(f"{where}: {len(pins)} pins named {output}")
    default, whens = None, {}
    for timing in pins[0].get_groups("timing"):
        if str(timing.get("related_pin", "")).strip('"') != related:
            continue
        tables = {}
        for kind in TIMING_TABLES:
            found = timing.get_groups(kind)
            if len(found) != 1:
                raise ReferenceError(f"{where}: a {related} to {output} group has {len(found)} {kind} tables")
            tables[kind] = Table(np.asarray(found[0].get_array("index_1"), dtype=float)[0],
                                 np.asarray(found[0].get_array("index_2"), dtype=float)[0],
                                 np.asarray(found[0].get_array("values"), dtype=float))
        when = timing.get("when")
        if when is None:
            if default is not None:
                raise ReferenceError(f"{where}: {related} to {output} has two groups without when")
            default = tables
        else:
            whens[str(when).strip('"')] = tables
    if default is None or not whens:
        raise ReferenceError(f"{where}: {related} to {output} needs a default group and when groups, found "
                             f"{'one' if default else 'no'} default and {len(whens)} when groups")
    return default, whens


def at_points(table: Table, index_1: np.ndarray, index_2: np.ndarray) -> np.ndarray:
    return interpolate_grid(table.index_1, table.index_2, table.values, index_1, index_2)


def default_group_rows(kit_cell, written_cell, output: str, related_pins: Sequence[str],
                       where: str) -> list[DefaultGroupRow]:
    """Each default group of the kit and of the written library against its when groups."""
    rows = []
    for related in related_pins:
        kit_default, kit_whens = pin_tables(kit_cell, output, related, f"{where} kit")
        own_default, own_whens = pin_tables(written_cell, output, related, f"{where} written")
        if set(kit_whens) != set(own_whens):
            raise ReferenceError(f"{where}: {related} to {output} when groups differ, kit {sorted(kit_whens)}, "
                                 f"written {sorted(own_whens)}")
        names = sorted(kit_whens)
        for kind in TIMING_TABLES:
            kit_table = kit_default[kind]

            # the kit's default against each of its when groups
            copies = {name: int(np.count_nonzero(kit_whens[name][kind].values == kit_table.values)) for name in names}
            copied = max(names, key=lambda name: copies[name])

            # the written default against the largest of its when groups
            stacked = np.stack([own_whens[name][kind].values for name in names])
            own = own_default[kind].values
            if stacked.shape[1:] != own.shape:
                raise ReferenceError(f"{where}: written {related} to {output} {kind} tables differ in shape")
            supplier = np.argmax(stacked, axis=0)
            supplied = ", ".join(f"{name} {int(np.count_nonzero(supplier == k))}" for k, name in enumerate(names))

            # both at the kit's points
            own_at_kit = at_points(own_default[kind], kit_table.index_1, kit_table.index_2)
            kit_largest = np.max([kit_whens[name][kind].values for name in names], axis=0)
            if np.any(kit_table.values == 0) or np.any(kit_largest == 0):
                raise ReferenceError(f"{where}: the kit's {related} to {output} {kind} holds a zero")
            rows.append(DefaultGroupRow(
                related, kind, copied, copies[copied], kit_table.values.size,
                int(np.count_nonzero(own == stacked.max(axis=0))), own.size, supplied,
                float(np.median(100 * np.abs(own_at_kit - kit_table.values) / np.abs(kit_table.values))),
                float(np.median(100 * np.abs(own_at_kit - kit_largest) / np.abs(kit_largest)))))
    return rows


def default_group_lines(kit, cell: str, library: Path) -> list[str]:
    """reports/reference.md lines on one cell's default groups."""
    if not library.is_file():
        raise ReferenceError(f"{library} not found")
    try:
        written = parse_liberty(library.read_text().split("*/", 1)[-1])
    except Exception as error:
        raise ReferenceError(f"{library}: liberty-parser failed: {error}") from None
    cells = [group for group in written.get_groups("cell") if str(group.args[0]).strip('"') == cell]
    if len(cells) != 1:
        raise ReferenceError(f"{library}: {len(cells)} cells named {cell}")
    info = kit.cell(cell)
    output = info.outputs[0]
    rows = default_group_rows(kit.shipped_cell(cell), cells[0], output, info.inputs, f"{cell}")

    copies = all(row.kit_copied_points == row.kit_points for row in rows)
    bounds = all(row.written_points == row.points for row in rows)
    kit_text = ("copies the tables of one side state in every table" if copies else
                "does not copy one side state's tables in every table")
    own_text = ("holds the largest value over every side state at each point" if bounds else
                "falls below the largest side state at some points")
    lines = [f"The default timing groups of {cell} in {library} (zero shift) are compared below with the "
             f"kit's at the kit's own points. The kit's default group {kit_text}, while the written one "
             f"{own_text}"
             + (", so the kit median of that group compares a bound with one state." if copies and bounds else "."),
             "",
             "| Related pin | Table | kit default equals | written default equals the largest when group | "
             "when group giving it (points) | median against the kit's default (%) | median against the "
             "kit's largest when group (%) |", "|---|---|---|---|---|---:|---:|"]
    for row in rows:
        lines.append(f"| {row.related_pin} | {row.table} | {row.kit_copies} at {row.kit_copied_points} of "
                     f"{row.kit_points} points | at {row.written_points} of {row.points} points | {row.supplied} | "
                     f"{row.kit_median_pct:.3f} | {row.largest_median_pct:.3f} |")
    return lines


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def run_lines(signoffs: Sequence[Signoff], studies: Sequence[tuple[Path, dict]],
              disable: tuple[Path, dict] | None = None) -> list[str]:
    rows = [("Written (UTC)", datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M")),
            ("Commit", commit())]
    for signoff in signoffs:
        rows.append((f"Signoff {signoff.name}", f"{signoff.folder}, signoff {signoff.version}, verdict "
                     f"{signoff.verdict}, report.json {signoff.digest}, "
                     + (f"dated {signoff.date}" if signoff.date else "no date in report.json")))
    for path, study in studies:
        rows.append((f"Capacitance study {study['kit']}", f"{path}, {study['date_utc']} UTC, commit "
                     f"{study.get('commit', 'unknown')}, {study['ngspice']}"))
    if disable is not None:
        path, record = disable
        rows.append((f"Disable study {record['kit']}", f"{path}, {record['date_utc']} UTC, commit "
                     f"{record.get('commit', 'unknown')}, {record['ngspice']}"))
    lines = ["The report was made by `cinder-shift reference` from the inputs below.", "",
             "| Item | Value |", "|---|---|"]
    return lines + [f"| {name} | {value} |" for name, value in rows]


# ----------------------------------------------------------------------
# An earlier report
# ----------------------------------------------------------------------

_EARLIER_ROW = re.compile(r"^\| (\w+) \| (?:extracted|plain) \| (\d+) \| ([0-9.]+) \|")
_EARLIER_CELL = re.compile(r"^\| (\w+) \| (\w+) \| (\d+) \| ([0-9.]+) \| ")
_EARLIER_COMMIT = re.compile(r"^\| Commit \| (.+?) \|$")


@dataclass
class Earlier:
    revision: str
    commit:   str
    medians:  dict[str, float]             # configuration
    cells:    dict[tuple[str, str], float]  # configuration, cell


def parse_earlier(text: str, revision: str) -> Earlier:
    """Medians of a report this command wrote before, by configuration and by cell."""
    medians, cells, made = {}, {}, None
    section = ""
    for line in text.splitlines():
        if line.startswith("## "):
            section = line
        elif (found := _EARLIER_COMMIT.match(line)) and made is None:
            made = found.group(1)
        elif section.startswith("## 2.") and (found := _EARLIER_ROW.match(line)):
            medians[found.group(1)] = float(found.group(3))
        elif section.startswith("## 3.") and (found := _EARLIER_CELL.match(line)):
            cells[(found.group(1), found.group(2))] = float(found.group(4))
    if made is None or not medians or not cells:
        raise ReferenceError(f"the reference report at {revision} has no commit line, configuration medians or "
                             f"cell medians")
    return Earlier(revision, made, medians, cells)


def read_earlier(revision: str, out: Path) -> Earlier:
    """The report as committed at revision, read from git."""
    relative = Path(out).resolve().relative_to(PROJECT_ROOT)
    try:
        done = subprocess.run(["git", "show", f"{revision}:{relative.as_posix()}"], cwd=PROJECT_ROOT,
                              capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise ReferenceError("git is not on PATH") from None
    if done.returncode != 0:
        raise ReferenceError(f"git show {revision}:{relative.as_posix()} failed: {done.stderr.strip()}")
    return parse_earlier(done.stdout, revision)


def earlier_lines(earlier: Earlier, signoffs: Sequence[Signoff], reason: str) -> list[str]:
    rows = []
    for signoff in signoffs:
        now = median_pct(signoff.entries)
        before = earlier.medians.get(signoff.name)
        rows.append(f"| {signoff.name} | all | {'' if before is None else f'{before:.3f}'} | {now:.3f} |")
        for row in cell_errors(signoff.entries):
            before = earlier.cells.get((signoff.name, row.cell))
            rows.append(f"| {signoff.name} | {row.cell} | {'' if before is None else f'{before:.3f}'} | "
                        f"{row.median_pct:.3f} |")
    return [f"The medians of this run are set below beside those of the report committed at {earlier.revision} "
            f"(made at commit {earlier.commit}), {reason}. A blank earlier figure was not in that report.", "",
            "| Configuration | Cell | earlier median (%) | this run's median (%) |",
            "|---|---|---:|---:|", *rows]


def write_report(folders: Sequence[Path], study_paths: Sequence[Path], chosen: str, out: Path,
                 default_groups: Sequence[tuple[object, str, Path]] = (),
                 earlier: tuple[str, str] | None = None, disable: Path | None = None) -> None:
    if not folders:
        raise ReferenceError("no signoff folder given")
    signoffs = [read_signoff(Path(folder)) for folder in folders]
    try:
        studies = [(Path(path), load_study(Path(path))) for path in study_paths]
    except CapacitanceError as error:
        raise ReferenceError(str(error)) from None
    try:
        disable_study = (Path(disable), load_disable_study(Path(disable))) if disable is not None else None
    except DisableError as error:
        raise ReferenceError(str(error)) from None

    before = read_earlier(earlier[0], out) if earlier else None

    # per configuration and per cell
    kit_rows, cell_rows = [], []
    for signoff in signoffs:
        value = checked_median(signoff)
        kit_rows.append(f"| {signoff.name} | {signoff.netlists} | {len(signoff.entries)} | {value:.3f} | "
                        f"{signoff.figure_pct:.3f} | {signoff.item} |")
        for row in cell_errors(signoff.entries):
            worst = row.worst_entry
            cell_rows.append(f"| {signoff.name} | {row.cell} | {row.entries} | {row.median_pct:.3f} | "
                             f"{row.worst_table} | {row.worst_table_pct:.3f} | {worst.error_pct:.3f} "
                             f"({worst.table_name}, point {worst.index}) |")

    lines = [
        "# Reference error against the kits' tables", "",
        "<!-- Generated by `cinder-shift reference`; do not edit. -->", "",
        "Signoff compares every fresh table of the written libraries (tt_fresh, zero shift) with the kit's own "
        "table at the same point and writes each pair to models/reference.tt_fresh.csv. This report reads "
        "that table back and gives the relative error |own - kit| / |kit| in percent per configuration and per "
        "cell, so that a cell far from its kit's tables is seen by name. It also compares the pin capacitance "
        "windows studied with `cinder-shift capacitance-study` with the kits' rise and fall capacitances"
        + (", and the three-state disable definitions studied with `cinder-shift disable-study` with the kit's "
           "disable tables." if disable_study is not None else "."), "",
        "## 1. Run", "", *run_lines(signoffs, studies, disable_study), "",
        "## 2. Error by configuration", "",
        f"The median error of each configuration is below beside signoff's own figure. The two must agree to "
        f"{AGREEMENT_PP} percentage points, or the report is not written, because that shows the table was read "
        f"as signoff read it.", "",
        "| Configuration | netlists | entries | median (%) | signoff's median (%) | signoff's item |",
        "|---|---|---:|---:|---:|---|", *kit_rows, "",
        "## 3. Error by cell", "",
        "The median error of each cell is below with its worst table, the table whose median error is the "
        "largest, and its largest single error.", "",
        "| Configuration | Cell | entries | median (%) | worst table | its median (%) | largest (%) |",
        "|---|---|---:|---:|---|---:|---|", *cell_rows, "",
        "## 4. Pin capacitance", "", *capacitance_lines(studies, chosen), "",
    ]
    if before is not None:
        lines[lines.index("## 3. Error by cell"):lines.index("## 3. Error by cell")] = [
            *earlier_lines(before, signoffs, earlier[1]), ""]
    section = 5
    if default_groups:
        lines += [f"## {section}. Default groups", ""]
        for kit, cell, library in default_groups:
            lines += [*default_group_lines(kit, cell, Path(library)), ""]
        section += 1
    if disable_study is not None:
        lines += [f"## {section}. Three-state disable", "", *study_lines(disable_study[1]), ""]
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines).rstrip() + "\n")
