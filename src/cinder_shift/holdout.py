# ----------------------------------------------------------------------
# holdout.py  held-out ngspice runs and the arc gate
# ----------------------------------------------------------------------

from __future__ import annotations

import hashlib
import json
import re
import zlib
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np
from liberty.parser import parse_liberty

from . import fit, logic, read_json, table, taylor
from .cells import CellError, capacitance_scale, group_label, swept_cell, time_scale
from .deck import Thresholds
from .liberty import group_tables, member_states, written_identity
from .sessions import CorePool, Point, plan_decks, run_plans
from .sweep import collect

HOLDOUT_DVTH_V  = (0.015, 0.085, 0.155)
OFF_GRID_POINTS = 16
SEED            = 2026
INSIDE_SHARE    = (0.15, 0.85)       # off-grid points keep this far from the index points
INTERVAL_SHARE  = (0.15, 0.5, 0.85)  # a load-free group's points inside each slew interval
REPORT_METHODS  = (*fit.METHODS, "taylor")


class HoldoutError(Exception):
    pass


def file_hash(path: Path) -> str:
    if not path.is_file():
        raise HoldoutError(f"{path} not found")
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


def sources_hash(package: Path = Path(__file__).parent) -> str:
    """Hash of the package's sources.

    How tables are evaluated, combined and interpolated lives in code alone,
    so a verdict made by other code must be refused although no data file
    changed.
    """
    files = sorted(package.glob("*.py"))
    if not files:
        raise HoldoutError(f"{package} holds no Python sources")
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.name.encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def group_name(group: dict) -> str:
    return group_label(group["related_pin"], group["output"], group.get("timing_type", logic.COMBINATIONAL))


def load_free(group: dict) -> bool:
    return group.get("timing_type") == logic.DISABLE


# ----------------------------------------------------------------------
# Points
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class HeldPoint:
    number: int
    kind:   str          # grid, off_grid, interval, named, midpoint or state_swap
    slew_s: float
    load_f: float


def group_seed(cell: str, group: str) -> int:
    return SEED + zlib.crc32(f"{cell}/{group}".encode())


def off_grid_points(index_1_s: Sequence[float], index_2_f: Sequence[float], count: int,
                    seed: int) -> list[tuple[float, float]]:
    """Points inside grid intervals on both axes; the first two sit in the last interval of each axis."""
    axes = [np.asarray(index_1_s, dtype=float), np.asarray(index_2_f, dtype=float)]
    for name, axis in zip(("index_1", "index_2"), axes):
        if axis.size < 2 or not np.all(np.diff(axis) > 0):
            raise HoldoutError(f"{name} needs two or more increasing points to hold points between them")
    generator = np.random.default_rng(seed)
    points = []
    for number in range(count):
        intervals = [int(generator.integers(axis.size - 1)) for axis in axes]
        shares = generator.uniform(*INSIDE_SHARE, size=2)
        if number < 2:
            intervals[number] = axes[number].size - 2
        points.append(tuple(float(axis[k] + share * (axis[k + 1] - axis[k]))
                            for axis, k, share in zip(axes, intervals, shares)))
    return points


def worst_midpoint(grid_record: dict, cell: str, group: str) -> tuple[float, float]:
    try:
        last = grid_record[cell][group]["rounds"][-1]
        return float(last["at_slew_s"]), float(last["at_load_f"])
    except (KeyError, IndexError, TypeError, ValueError):
        raise HoldoutError(f"grid.json records no worst midpoint for {cell} {group}; "
                           f"run cinder-shift sweep again") from None


def state_swap_centres(swept_group: dict, timings: Sequence[logic.TimingGroup]) -> list[tuple[float, float]]:
    """Centres of the grid cells whose corners disagree, at some swept shift, on a table's largest state.

    The written table bends inside such a cell where no state's own table
    does, so its interpolation can miss there alone.
    """
    index_1, index_2 = swept_group["index_1_s"], swept_group["index_2_f"]
    arcs = {arc["name"]: arc for arc in swept_group["arcs"]}
    swapped = set()
    for timing in timings:
        if len(timing.members) < 2:
            continue
        kinds = logic.table_kinds(swept_group.get("timing_type", logic.COMBINATIONAL))
        states = member_states(arcs, timing, lambda arc: {kind: np.asarray(arc[kind], dtype=float) for kind in kinds})
        for kind in kinds:
            values = states[kind][logic.driving_states(kind, timing.member_edges)]
            if values.shape[1:3] != (len(index_1), len(index_2)):
                raise HoldoutError(f"{timing.name}: swept {kind} has shape {values.shape[1:3]}, "
                                   f"the index points {len(index_1)} x {len(index_2)}")
            largest = np.argmax(values, axis=0)
            for a in range(len(index_1) - 1):
                for b in range(len(index_2) - 1):
                    corners = largest[a:a + 2, b:b + 2].reshape(4, -1)
                    if np.any(corners.min(axis=0) != corners.max(axis=0)):
                        swapped.add((a, b))
    return [((index_1[a] + index_1[a + 1]) / 2, (index_2[b] + index_2[b + 1]) / 2) for a, b in sorted(swapped)]


def held_points(cell: str, group: dict, grid_record: dict,
                swap_centres: Sequence[tuple[float, float]] = (), seed_group: str | None = None,
                named_slews_s: Sequence[float] = ()) -> list[HeldPoint]:
    """Every grid point, the off-grid points of the group's seed, its worst midpoint and the state-swap centres.

    A load-free group (a disable) holds every slew of the index at its first
    load. Its grid rounds search its slews alone, and instead of their worst
    midpoint it holds three slews inside every slew interval, because its
    off-grid points may all miss an interval, and the kit's named disable
    slews (named_slews_s). A group measured in its lead's trans takes the
    lead's seed (seed_group).
    """
    index_1, index_2 = group["index_1_s"], group["index_2_f"]
    name = group_name(group)
    loads = index_2[:1] if load_free(group) else index_2
    places = [("grid", slew, load) for slew in index_1 for load in loads]
    places += [("off_grid", slew, load)
               for slew, load in off_grid_points(index_1, index_2, OFF_GRID_POINTS, group_seed(cell, seed_group or name))]
    if load_free(group):
        places += [("interval", first + share * (second - first), index_2[0])
                   for first, second in zip(index_1, index_1[1:]) for share in INTERVAL_SHARE]
        outside = [slew for slew in named_slews_s if not min(index_1) < slew < max(index_1)]
        if outside:
            raise HoldoutError(f"{cell} {name}: named disable slew {outside[0] * 1e12:g} ps lies outside the index "
                               f"from {min(index_1) * 1e12:g} to {max(index_1) * 1e12:g} ps")
        places += [("named", slew, index_2[0]) for slew in named_slews_s]
    else:
        places.append(("midpoint", *worst_midpoint(grid_record, cell, name)))
    taken = {(slew, load) for _, slew, load in places}
    places += [("state_swap", slew, load) for slew, load in swap_centres if (slew, load) not in taken]
    return [HeldPoint(number, kind, slew, load) for number, (kind, slew, load) in enumerate(places)]


def held_shifts(shifts: Sequence[float], swept: Sequence[float]) -> list[float]:
    """Held-out shifts, refused when swept or outside the swept range."""
    swept_set = {round(value, 6) for value in swept}
    chosen = []
    for shift in shifts:
        value = round(float(shift), 6)
        if value in swept_set:
            raise HoldoutError(f"shift {value * 1000:g} mV was swept, so it holds nothing out")
        if not min(swept) < value < max(swept):
            raise HoldoutError(f"shift {value * 1000:g} mV lies outside the swept range "
                               f"{min(swept) * 1000:g} to {max(swept) * 1000:g} mV")
        chosen.append(value)
    return chosen


# ----------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------

def predictions(group_fit: dict, timing: logic.TimingGroup, method: str, points: Sequence[HeldPoint],
                shifts: Sequence[float]) -> dict[str, np.ndarray]:
    """(point, shift) arrays per table kind of one written timing group, its table taken as write takes it."""
    arcs = {arc["name"]: arc for arc in group_fit["arcs"]}
    kinds = logic.table_kinds(group_fit.get("timing_type", logic.COMBINATIONAL))
    found = {kind: np.empty((len(points), len(shifts))) for kind in kinds}
    for k, shift in enumerate(shifts):
        if method == "taylor":
            coefficients = {name: {kind: taylor.decode(arcs[name]["taylor"][kind]) for kind in kinds}
                            for name, _ in timing.members}
            for n, point in enumerate(points):
                states = member_states(arcs, timing, lambda arc: {
                    kind: taylor.evaluate(coefficients[arc["name"]][kind], point.slew_s, point.load_f, shift)
                    for kind in kinds})
                for kind, values in logic.largest_over_states(timing.name, states, timing.member_edges).items():
                    found[kind][n, k] = values
            continue
        tables = group_tables(group_fit, timing, method, shift)
        for kind in kinds:
            for n, point in enumerate(points):
                found[kind][n, k] = table.interpolate(group_fit["index_1_s"], group_fit["index_2_f"], tables[kind],
                                                      point.slew_s, point.load_f)
    return found


def measured_largest(measured: dict[str, dict[str, np.ndarray]], timing: logic.TimingGroup) -> dict[str, np.ndarray]:
    """ngspice's (point, shift) values per kind of one timing group, each the largest over its member states."""
    states = member_states(measured, timing, lambda tables: {kind: tables[kind][:, :, 0, :]
                                                             for kind in fit.TABLE_KINDS if kind in tables})
    return logic.largest_over_states(timing.name, states, timing.member_edges)


def share_of_bound(predicted: np.ndarray, measured: np.ndarray) -> np.ndarray:
    return np.abs(np.asarray(predicted) - np.asarray(measured)) / fit.arc_bound(np.asarray(measured))


# ----------------------------------------------------------------------
# Gate
# ----------------------------------------------------------------------

def worst_point(arcs: list[dict], method: str) -> dict | None:
    """The held-out value with the largest share of the arc bound; ties keep the first found."""
    worst = None
    for arc in arcs:
        for kind in [kind for kind in fit.TABLE_KINDS if kind in arc["measured"]]:
            measured = np.asarray(arc["measured"][kind])
            predicted = np.asarray(arc["predicted"][method][kind])
            shares = share_of_bound(predicted, measured)
            n, k = np.unravel_index(int(np.argmax(shares)), shares.shape)
            if worst is None or shares[n, k] > worst["share"]:
                number, point_kind, slew, load = arc["points"][n]
                worst = {"share": float(shares[n, k]), "cell": arc["cell"], "arc": arc["arc"], "kind": kind,
                         "point": point_kind, "slew_s": slew, "load_f": load, "dvth_v": arc["dvth_v"][k],
                         "measured_s": float(measured[n, k]), "predicted_s": float(predicted[n, k])}
    return worst


def describe(worst: dict) -> str:
    error = worst["predicted_s"] - worst["measured_s"]
    return (f"held-out error {worst['share']:.2f} x the arc bound ({error * 1e12:+.3g} ps, "
            f"{100 * error / abs(worst['measured_s']):+.2f}%) on {worst['arc']} {worst['kind']} "
            f"at slew {worst['slew_s'] * 1e12:.4g} ps, load {worst['load_f'] * 1e15:.4g} fF, "
            f"dVth {worst['dvth_v'] * 1000:g} mV")


def verdicts(arcs: list[dict], method: str) -> tuple[dict[str, dict], dict[str, str]]:
    """Worst point of each cell under the gated method, and the cells that missed."""
    worst, missed = {}, {}
    for cell in dict.fromkeys(arc["cell"] for arc in arcs):
        found = worst_point([arc for arc in arcs if arc["cell"] == cell], method)
        worst[cell] = found
        if found["share"] > 1.0:
            missed[cell] = describe(found)
    return worst, missed


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def run_holdout(kit, build: Path, pool: CorePool | int, shifts: Sequence[float] = HOLDOUT_DVTH_V) -> Path:
    """ngspice at the held-out points and shifts, every method's prediction, build/KIT/holdout.json."""
    sweep_path, fit_path, grid_path = build / "sweep.json", build / "fit.json", build / "grid.json"
    for path in (sweep_path, fit_path, grid_path):
        if not path.is_file():
            raise HoldoutError(f"{path} not found; run cinder-shift sweep and fit first")
    sweep = json.loads(sweep_path.read_text())
    database = json.loads(fit_path.read_text())
    grid_record = json.loads(grid_path.read_text())
    if database["sweep_hash"] != sweep["hash"]:
        raise HoldoutError(f"{fit_path} was fitted on another sweep; run cinder-shift fit again")
    swept = sorted({value for record in sweep["cells"].values() for value in record.get("dvth_v", sweep["dvth_v"])})
    shifts = held_shifts(shifts, swept or sweep["dvth_v"])
    thresholds = Thresholds.from_kit(kit)

    # sessions, split as in the sweep
    work, asked = [], []
    for cell, record in database["cells"].items():
        try:
            job = swept_cell(kit, cell, build)
        except CellError as error:
            raise HoldoutError(str(error)) from None
        groups = {group.name: group for group in job.groups}
        swept_groups = {group_name(group): group for group in sweep["cells"][cell]["groups"]}
        held = {}
        for group in record["groups"]:
            name = group_name(group)
            if name not in groups or name not in swept_groups:
                raise HoldoutError(f"{cell}: fit.json group {name} is not an arc group of the cell")
            # the swept index, and the own capacitance its loads were taken less
            groups[name].index_1_s, groups[name].index_2_f = list(group["index_1_s"]), list(group["index_2_f"])
            groups[name].own_load_f = dict(group.get("own_load_f", {}))
            centres = state_swap_centres(swept_groups[name], groups[name].timings)
            held[name] = (group, held_points(cell, group, grid_record, centres, groups[name].lead,
                                             kit.disable_slews_s))

        # a lead's trans hold its followers' points too
        for name, (group, points) in held.items():
            if groups[name].lead:
                continue
            following = [other for other in held if groups[other].lead == name]
            taken = {(point.slew_s, point.load_f) for point in points}
            for other in following:
                for point in held[other][1]:
                    if (point.slew_s, point.load_f) not in taken:
                        points.append(HeldPoint(len(points), point.kind, point.slew_s, point.load_f))
                        taken.add((point.slew_s, point.load_f))
            plans = plan_decks(job, groups[name], [Point(p.number, 0, p.slew_s, p.load_f) for p in points],
                               shifts, "holdout", False, kit.session_transients, sweep["options"])
            work += [(job, plan) for plan in plans]
            asked += [(job, groups[member], held[member][0], points, plans) for member in (name, *following)]
    found = run_plans(work, build, pool, f"holdout {kit.name}")

    # measured against predicted, per written timing group
    arcs = []
    for job, arc_group, group, points, plans in asked:
        results = [result for plan in plans for result in found[(job.name, plan.name)]]
        measured = collect(arc_group, results, (len(points), 1), shifts, thresholds)
        for name, tables in measured.items():
            for kind in arc_group.kinds:
                if np.isnan(tables[kind]).any():
                    raise HoldoutError(f"{job.name} {name}: {kind} has held-out points without a result")
        for timing in arc_group.timings:
            arcs.append({
                "cell": job.name, "group": group_name(group), "arc": timing.name,
                "timing_type": arc_group.timing_type, "timing_sense": timing.timing_sense, "when": timing.when,
                "own_load_f": arc_group.own_load_f, "dvth_v": shifts,
                "points": [[p.number, p.kind, p.slew_s, p.load_f] for p in points],
                "measured": {kind: values.tolist() for kind, values in measured_largest(measured, timing).items()},
                "predicted": {method: {kind: values.tolist() for kind, values in
                                       predictions(group, timing, method, points, shifts).items()}
                              for method in REPORT_METHODS}})

    worst, missed = verdicts(arcs, database["method"])
    record = {"kit": kit.name, "sweep_hash": sweep["hash"], "fit_hash": file_hash(fit_path),
              "sources_hash": sources_hash(), "method": database["method"], "dvth_v": shifts, "seed": SEED,
              "off_grid_points": OFF_GRID_POINTS, "disable_slews_s": list(kit.disable_slews_s), "arcs": arcs,
              "worst": worst, "missed": missed}
    path = build / "holdout.json"
    path.write_text(json.dumps(record) + "\n")
    return path


# ----------------------------------------------------------------------
# Verdicts on file
# ----------------------------------------------------------------------

REQUIRED_KEYS = ("kit", "sweep_hash", "fit_hash", "sources_hash", "method", "dvth_v", "disable_slews_s", "arcs",
                 "worst", "missed")
ARC_KEYS      = ("cell", "group", "arc", "timing_sense", "when", "dvth_v", "points", "measured", "predicted")


def load_holdout(build: Path) -> dict:
    """build/KIT/holdout.json, refused when missing, garbled or stale against sweep.json and fit.json."""
    path = build / "holdout.json"
    record = read_json(path, HoldoutError, "run cinder-shift holdout")
    if not isinstance(record, dict) or any(key not in record for key in REQUIRED_KEYS):
        raise HoldoutError(f"{path} lacks one of {', '.join(REQUIRED_KEYS)}")
    for arc in record["arcs"]:
        if not isinstance(arc, dict) or any(key not in arc for key in ARC_KEYS):
            raise HoldoutError(f"{path}: a timing group lacks one of {', '.join(ARC_KEYS)}; "
                               f"run cinder-shift holdout again")
    sweep = json.loads((build / "sweep.json").read_text()) if (build / "sweep.json").is_file() else {}
    if record["sweep_hash"] != sweep.get("hash"):
        raise HoldoutError(f"{path} is stale: it belongs to sweep {record['sweep_hash']}, "
                           f"not {sweep.get('hash')}; run cinder-shift holdout again")
    fit_hash = file_hash(build / "fit.json")
    if record["fit_hash"] != fit_hash:
        raise HoldoutError(f"{path} is stale: it belongs to fit {record['fit_hash']}, not {fit_hash}; "
                           f"run cinder-shift holdout again")
    sources = sources_hash()
    if record["sources_hash"] != sources:
        raise HoldoutError(f"{path} is stale: it belongs to sources {record['sources_hash']}, not {sources}; "
                           f"run cinder-shift holdout again")
    from .kit import KitError, load_kit
    try:
        named = list(load_kit(record["kit"]).disable_slews_s)
    except KitError as error:
        raise HoldoutError(f"{path}: {error}") from None
    if record["disable_slews_s"] != named:
        raise HoldoutError(f"{path} is stale: it holds disables at named slews {record['disable_slews_s']} s, "
                           f"not the kit's {named} s; run cinder-shift holdout again")
    return record


def cells_left_out(folder: Path, database: dict) -> dict[str, str]:
    """Cells write leaves out for a fit or held-out miss, each with its reason."""
    left_out = {}
    for cell, miss in fit.misses(database):
        left_out.setdefault(cell, f"its fit misses the arc bound ({miss})")
    for cell, reason in load_holdout(folder)["missed"].items():
        left_out.setdefault(cell, reason)
    return left_out


_PROVENANCE = re.compile(r"kit (\S+), sweep (\w+), fit (\w+), method (\w+), dVth ([0-9.eE+-]+) V\.")


def check_library(path: Path, build_root: Path) -> list[str]:
    """Problems of one written library against its kit's held-out verdicts; empty when it passes."""
    if not path.is_file():
        return [f"{path}: not found"]
    text = path.read_text()
    match = _PROVENANCE.search(text.split("*/", 1)[0])
    if not match:
        return [f"{path}: no cinder-shift provenance line naming kit, sweep, fit, method and dVth"]
    kit_name, sweep_hash, fit_hash, method, dvth_text = match.groups()
    try:
        record = load_holdout(build_root / kit_name)
    except HoldoutError as error:
        return [f"{path}: {error}"]
    if (sweep_hash, fit_hash) != (record["sweep_hash"], record["fit_hash"]):
        return [f"{path}: written from sweep {sweep_hash} and fit {fit_hash}, but holdout.json judged "
                f"sweep {record['sweep_hash']} and fit {record['fit_hash']}"]
    if method != record["method"]:
        return [f"{path}: written with {method}, but holdout.json gated {record['method']}"]

    from .kit import load_kit
    kit = load_kit(kit_name)
    library = parse_liberty(text.split("*/", 1)[1])
    problems = []
    held_cells = {arc["cell"] for arc in record["arcs"]}
    dvth_v = round(float(dvth_text), 6)
    for cell_group in library.get_groups("cell"):
        cell = str(cell_group.args[0]).strip('"')
        if cell not in held_cells:
            problems.append(f"{path}: {cell} was never held out")
        elif cell in record["missed"]:
            problems.append(f"{path}: {cell} is written but missed the held-out gate, {record['missed'][cell]}")
        elif dvth_v in [round(value, 6) for value in record["dvth_v"]]:
            problems += written_against_held(path, kit, cell_group, cell, record, dvth_v)
    return problems


def written_against_held(path: Path, kit, cell_group, cell: str, record: dict, dvth_v: float) -> list[str]:
    """The written tables of one cell at a held-out shift, against ngspice at every held-out point."""
    seconds, problems = time_scale(kit), []
    k = [round(value, 6) for value in record["dvth_v"]].index(dvth_v)
    arcs = {(arc["group"], arc["arc"]): arc for arc in record["arcs"] if arc["cell"] == cell}
    seen = set()
    for pin in cell_group.get_groups("pin"):
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            identity = written_identity(timing)
            group = group_label(related, str(pin.args[0]).strip('"'), identity[0])
            matches = [arc for (name, _), arc in arcs.items()
                       if name == group and (arc["timing_sense"], arc["when"]) == identity[1:]]
            if len(matches) != 1:
                problems.append(f"{path}: {cell} {group} {identity[1]} when {identity[2]} matches "
                                f"{len(matches)} held-out timing groups")
                continue
            arc = matches[0]
            seen.add((arc["group"], arc["arc"]))
            for kind in [kind for kind in fit.TABLE_KINDS if kind in arc["measured"]]:
                written = timing.get_group(kind)
                index_1 = written.get_array("index_1")[0] * seconds
                index_2 = written.get_array("index_2")[0] * capacitance_scale(kit)
                values = written.get_array("values") * seconds
                for (number, point_kind, slew, load), measured in zip(arc["points"], np.asarray(arc["measured"][kind])[:, k]):
                    value = table.interpolate(index_1, index_2, values, slew, load)
                    share = float(share_of_bound(value, measured))
                    if share > 1.0:
                        problems.append(f"{path}: {cell} {arc['arc']} {kind} at slew {slew * 1e12:.4g} ps, "
                                        f"load {load * 1e15:.4g} fF ({point_kind}): written {value * 1e12:.4g} ps "
                                        f"against ngspice {measured * 1e12:.4g} ps, {share:.2f} x the arc bound")
    missing = set(arcs) - seen
    if missing:
        problems.append(f"{path}: {cell} lacks held-out timing groups {sorted(missing)}")
    return problems


# ----------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------

AGREEMENT_SHARE = 0.01       # holdout's ngspice against signoff's, same point and shift
_SIGNOFF_ITEM   = re.compile(r"^(?P<cell>[^/]+)/(?P<corner>[^/]+)/(?P<quantity>delay|slew)/"
                             r"(?P<related>\w+)-(?P<output>\w+)(?:~(?P<sense>pos|neg))?(?:@(?P<when>[^/]+))?"
                             r"/(?P<edge>rise|fall)(?P<between>/between)?$")
_SIGNOFF_SENSES = {"pos": logic.POSITIVE_UNATE, "neg": logic.NEGATIVE_UNATE}
_SIGNOFF_POINT  = re.compile(r"at slew (?P<slew>[0-9.eE+-]+) ps \(.*?\), load (?P<load>[0-9.eE+-]+) fF"
                             r"(?:, [^;]*)?; ngspice")


def same_digits(value: float, text: str) -> bool:
    """value printed to as many significant digits as text carries equals text."""
    digits = len(text.replace(".", "").replace("-", "").lstrip("0")) or 1
    return float(f"{value:.{digits}g}") == float(text)


def signoff_agreement(record: dict, report: dict, corner: str) -> list[dict]:
    """signoff's re-simulated delays and slews at grid points of one corner against holdout's ngspice.

    signoff gives one value a side state, and a written table holds the
    largest over its states, so each item is compared as its largest value.
    An item names a timing group by its sense (~pos, ~neg) where a pin has
    one of each, and by its when (@!B) where the group has one.
    """
    try:
        items = report["checks"]["arcs"]["items"]
    except (KeyError, TypeError):
        raise HoldoutError("the signoff report has no arcs items") from None
    shift = float(re.search(r"(\d+)mV", corner).group(1)) / 1000 if "mV" in corner else None
    shifts = [round(value, 6) for value in record["dvth_v"]]
    if shift is None or round(shift, 6) not in shifts:
        raise HoldoutError(f"corner {corner} is not at a held-out shift ({', '.join(f'{v * 1000:g}' for v in shifts)} mV)")
    k = shifts.index(round(shift, 6))

    rows = []
    for item in items:
        parts = str(item.get("name", "")).split("/")
        if len(parts) < 3 or parts[1] != corner or parts[2] not in ("delay", "slew"):
            continue
        name = _SIGNOFF_ITEM.match(item["name"])
        if not name:
            raise HoldoutError(f"signoff item {item['name']}: name not understood")
        if name["between"]:
            continue
        groups = {group_label(name["related"], name["output"], timing_type)
                  for timing_type in (logic.COMBINATIONAL, logic.ENABLE, *logic.FLOP_TYPES)}
        arcs = [arc for arc in record["arcs"]
                if arc["cell"] == name["cell"] and arc["group"] in groups
                and (name["sense"] is None or arc["timing_sense"] == _SIGNOFF_SENSES[name["sense"]])
                and arc["when"] == name["when"]]
        if not arcs:
            raise HoldoutError(f"signoff item {item['name']}: no held-out timing group")

        # signoff hangs the whole index_2 on a three-state output, where the
        # project hangs the index point less the output's own capacitance
        if arcs[0].get("own_load_f"):
            rows.append({"item": item["name"], "skipped": f"signoff loads {name['output']} with the whole index_2, "
                         f"the project with index_2 less {name['output']}'s own capacitance"})
            continue
        point = _SIGNOFF_POINT.search(item.get("text", ""))
        if not point or not item.get("ngspice_ps"):
            raise HoldoutError(f"signoff item {item.get('name')} gives no point or ngspice value: {item.get('text')!r}")
        matches = [n for n, held in enumerate(arcs[0]["points"])
                   if held[1] == "grid" and same_digits(held[2] * 1e12, point["slew"])
                   and same_digits(held[3] * 1e15, point["load"])]
        if len(matches) != 1:
            raise HoldoutError(f"signoff item {item['name']}: {len(matches)} held-out grid points at slew "
                               f"{point['slew']} ps, load {point['load']} fF")

        # the largest over the held-out timing groups and over signoff's states
        kind = f"cell_{name['edge']}" if name["quantity"] == "delay" else f"{name['edge']}_transition"
        held_ps = max(arc["measured"][kind][matches[0]][k] for arc in arcs) * 1e12
        signoff_ps = float(np.max(item["ngspice_ps"]))
        rows.append({"item": item["name"], "held_ps": held_ps, "signoff_ps": signoff_ps,
                     "share": abs(held_ps - signoff_ps) / abs(signoff_ps)})
    if not rows:
        raise HoldoutError(f"the signoff report has no grid-point delay or slew item at {corner}")
    return rows
