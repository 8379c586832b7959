# ----------------------------------------------------------------------
# waveform.py  the input edge's shape, measured or declared
# ----------------------------------------------------------------------

from __future__ import annotations

import re
import tomllib
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import numpy as np

# Shares of the swing at which a measured edge is timed. The slew and input
# thresholds of both kits (20, 50 and 80%) are among them, so the averaged
# shape keeps its lower-to-upper time exactly.
SHARES = (0.01, 0.02, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.45, 0.50, 0.55,
          0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.93, 0.95, 0.97, 0.98, 0.99)

# A rebuilt point may move this far, in lower-to-upper times, from the
# committed one: solver noise moves the tail, not the shape.
REBUILD_TOLERANCE = 0.005

FILE_KEYS = {"models": {"waveform"}}


class WaveformError(Exception):
    pass


# ----------------------------------------------------------------------
# Shape
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class EdgeShape:
    """An input edge as (time, share of swing) from share 0 to share 1.

    Times are in any unit; every deck scales them so that the edge's
    lower-to-upper threshold time is the Liberty slew times the derate.
    source is ramp, declared (the kit's Liberty) or measured (the project's).
    """
    points: tuple[tuple[float, float], ...]
    source: str
    name:   str = ""

    def __post_init__(self):
        check_points(self.points, self.name or self.source)
        if self.points[0][0] != 0.0:
            raise WaveformError(f"{self.name or self.source}: times count from share 0, which stands at "
                                f"{self.points[0][0]:g}")

    @property
    def times(self) -> np.ndarray:
        return np.array([time for time, _ in self.points])

    @property
    def shares(self) -> np.ndarray:
        return np.array([share for _, share in self.points])

    @property
    def is_ramp(self) -> bool:
        return self.source == "ramp"

    def time_at(self, share: float) -> float:
        """The first time the shape reaches share."""
        if not 0.0 <= share <= 1.0:
            raise WaveformError(f"share {share} lies outside 0 to 1")
        times, shares = self.times, self.shares
        index = int(np.argmax(shares >= share))
        if index == 0:
            return float(times[0])
        before, after = index - 1, index
        return float(times[before] + (share - shares[before]) * (times[after] - times[before])
                     / (shares[after] - shares[before]))

    def share_at(self, times: np.ndarray) -> np.ndarray:
        """Share of the swing at times, 0 before the shape and 1 after it."""
        return np.interp(times, self.times, self.shares, left=0.0, right=1.0)



def check_points(points: Sequence, where: str) -> None:
    """Times rise, shares stay within 0 to 1 and never fall, from share 0 to share 1."""
    if len(points) < 2:
        raise WaveformError(f"{where}: a waveform needs at least two points, has {len(points)}")
    for point in points:
        if (not isinstance(point, (list, tuple)) or len(point) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)):
            raise WaveformError(f"{where}: point {point!r} is not [time, share]")
        if not all(np.isfinite(point)):
            raise WaveformError(f"{where}: point {point!r} is not finite")
    times = [float(time) for time, _ in points]
    shares = [float(share) for _, share in points]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{where}: times do not rise")
    if any(not 0.0 <= share <= 1.0 for share in shares):
        raise WaveformError(f"{where}: a share lies outside 0 to 1")
    if any(later < earlier for earlier, later in zip(shares, shares[1:])):
        raise WaveformError(f"{where}: shares fall")
    if shares[0] != 0.0 or shares[-1] != 1.0:
        raise WaveformError(f"{where}: the waveform runs from share {shares[0]:g} to {shares[-1]:g}, "
                            f"not from 0 to 1")


RAMP = EdgeShape(((0.0, 0.0), (1.0, 1.0)), "ramp", "ramp")


# ----------------------------------------------------------------------
# Normalising a measured edge
# ----------------------------------------------------------------------

def crossing(times: np.ndarray, shares: np.ndarray, share: float, after: int) -> float:
    """First upward crossing of share at or after sample index after."""
    above = np.nonzero(shares[after:] >= share)[0]
    if above.size == 0:
        raise WaveformError(f"the edge never reaches share {share:g} of the swing")
    index = after + int(above[0])
    if index == 0 or shares[index] == share:
        return float(times[index])
    before = index - 1
    return float(times[before] + (share - shares[before]) * (times[index] - times[before])
                 / (shares[index] - shares[before]))


def edge_times(times_s: Sequence[float], volts: Sequence[float], vdd_v: float, rising: bool,
               shares: Sequence[float]) -> dict[float, float]:
    """Seconds at which one edge first crosses each share after its last departure.

    A falling edge is mirrored, so its shares count the swing traversed.
    The departure is the last sample within the lowest share of the
    starting rail before the highest share is reached, because the Miller
    kick of the next stage first moves a real edge the wrong way.
    """
    times = np.asarray(times_s, dtype=float)
    levels = np.asarray(volts, dtype=float) / vdd_v
    if times.size < 2 or times.size != levels.size:
        raise WaveformError("an edge needs matching time and voltage samples")
    if np.any(np.diff(times) <= 0) or not np.all(np.isfinite(levels)):
        raise WaveformError("the edge's times do not rise or its voltages are not finite")
    traversed = levels if rising else 1.0 - levels

    # last departure from the starting rail, before the far rail is reached
    lowest, highest = min(shares), max(shares)
    top = crossing(times, traversed, highest, 0)
    near = np.nonzero((traversed <= lowest) & (times < top))[0]
    if near.size == 0:
        raise WaveformError(f"the edge never starts within {lowest:g} of its starting rail")
    departure = int(near[-1])
    return {share: crossing(times, traversed, share, departure) for share in shares}


def normalise_edge(times_s: Sequence[float], volts: Sequence[float], vdd_v: float, rising: bool,
                   lower: float, upper: float, middle: float = 0.5,
                   shares: Sequence[float] = SHARES) -> np.ndarray:
    """Times of shares of one edge, in lower-to-upper times about its middle crossing.

    lower, upper and middle are shares of the swing traversed.
    """
    at = edge_times(times_s, volts, vdd_v, rising, sorted({*shares, lower, upper, middle}))
    span = at[upper] - at[lower]
    if not span > 0:
        raise WaveformError("the edge's lower-to-upper time is not positive")
    return np.array([(at[share] - at[middle]) / span for share in shares])


def close_shape(times: Sequence[float], shares: Sequence[float] = SHARES) -> list[tuple[float, float]]:
    """The shape closed to shares 0 and 1 along its end segments, counted from share 0."""
    times = [float(time) for time in times]
    shares = [float(share) for share in shares]
    if len(times) != len(shares) or len(times) < 2:
        raise WaveformError("a shape needs as many times as shares, two at least")
    if any(later <= earlier for earlier, later in zip(shares, shares[1:])) or not 0.0 <= shares[0] <= shares[-1] <= 1.0:
        raise WaveformError("a shape's shares must rise within 0 to 1")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError("a shape's times must rise")
    points = list(zip(times, shares))

    # End segments extended to the rails
    if shares[0] > 0.0:
        points.insert(0, (times[0] - shares[0] * (times[1] - times[0]) / (shares[1] - shares[0]), 0.0))
    if shares[-1] < 1.0:
        points.append((times[-1] + (1.0 - shares[-1]) * (times[-1] - times[-2]) / (shares[-1] - shares[-2]), 1.0))
    first = points[0][0]
    return [(round(time - first, 6), share) for time, share in points]


def average_edges(edges: Sequence[np.ndarray]) -> np.ndarray:
    if not edges:
        raise WaveformError("no edge to average")
    return np.mean(np.vstack(edges), axis=0)


# ----------------------------------------------------------------------
# The waveform file
# ----------------------------------------------------------------------

def file_text(points: Sequence[tuple[float, float]], comments: Sequence[str]) -> str:
    """[models] waveform only, because signoff refuses any key it does not know."""
    check_points(points, "the new waveform")
    lines = [f"# {line}".rstrip() for line in comments]
    rows = ",\n".join(f"  [{time:.6f}, {share:.4f}]" for time, share in points)
    return "\n".join([*lines, "", "[models]", "waveform = [", rows, "]", ""])


def read_file(path: Path) -> EdgeShape:
    """The measured waveform; every fault names the file."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} not found; run cinder-shift driver-waveform for this kit")
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise WaveformError(f"{path}: {error}") from None
    for key, value in data.items():
        if key not in FILE_KEYS:
            raise WaveformError(f"{path}: key {key} is not one signoff knows; the file holds [models] waveform only")
        if not isinstance(value, dict):
            raise WaveformError(f"{path}: {key} is not a table")
        unknown = set(value) - FILE_KEYS[key]
        if unknown:
            raise WaveformError(f"{path}: key {key}.{sorted(unknown)[0]} is not one signoff knows")
    points = data.get("models", {}).get("waveform")
    if points is None:
        raise WaveformError(f"{path} holds no [models] waveform")
    if not isinstance(points, list):
        raise WaveformError(f"{path}: [models] waveform is not a list of [time, share] points")
    for point in points:
        if (not isinstance(point, list) or len(point) != 2
                or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in point)):
            raise WaveformError(f"{path}: point {point!r} is not [time, share]")
    points = tuple((float(time), float(share)) for time, share in points)
    check_points(points, str(path))
    if points[0][0] != 0.0:
        raise WaveformError(f"{path}: times count from share 0, which stands at {points[0][0]:g}")
    return EdgeShape(points, "measured", path.name)


def rebuild_differences(committed: EdgeShape, rebuilt: EdgeShape,
                        tolerance: float = REBUILD_TOLERANCE) -> list[str]:
    """Points of a rebuilt waveform that moved from the committed ones.

    Both are taken in units of their own lower-to-upper time, 20 to 80%.
    """
    problems = []
    if len(committed.points) != len(rebuilt.points):
        return [f"the rebuilt waveform has {len(rebuilt.points)} points, the committed one {len(committed.points)}"]
    for (time_a, share_a), (time_b, share_b) in zip(committed.points, rebuilt.points):
        if share_a != share_b:
            problems.append(f"share {share_b:g} stands where the committed file has {share_a:g}")
        elif abs(time_b - time_a) > tolerance:
            problems.append(f"share {share_a:g}: time {time_b:.6f} against {time_a:.6f} committed, "
                            f"{abs(time_b - time_a):.4f} past {tolerance}")
    return problems


# ----------------------------------------------------------------------
# The kit's declared edge
# ----------------------------------------------------------------------

_PIN_WAVEFORM = re.compile(r'\bdriver_waveform(?:_(rise|fall))?\s*:\s*(?:"([^"]*)"|([^";\s]+))\s*;')
_COMMENT = re.compile(r'"[^"]*"|/\*.*?\*/', re.DOTALL)


@dataclass(frozen=True)
class DeclaredWaveform:
    name:    str                   # "" for the library's default waveform
    slews:   tuple[float, ...]
    shares:  tuple[float, ...]
    times:   tuple[tuple[float, ...], ...]


def declared_waveforms(library) -> list[DeclaredWaveform]:
    """normalized_driver_waveform groups of a parsed library header."""
    declared = []
    for group in library.get_groups("normalized_driver_waveform"):
        name = str(group["driver_waveform_name"]).strip('"') if "driver_waveform_name" in group else ""
        try:
            slews = tuple(float(value) for value in np.asarray(group.get_array("index_1"), dtype=float).ravel())
            shares = tuple(float(value) for value in np.asarray(group.get_array("index_2"), dtype=float).ravel())
            values = np.asarray(group.get_array("values"), dtype=float)
        except Exception as error:
            raise WaveformError(f"normalized_driver_waveform {name or '(default)'}: {error}") from None
        if values.shape != (len(slews), len(shares)):
            raise WaveformError(f"normalized_driver_waveform {name or '(default)'}: values are {values.shape}, "
                                f"not {len(slews)} by {len(shares)}")
        declared.append(DeclaredWaveform(name, slews, shares, tuple(tuple(row) for row in values)))
    return declared


def pin_waveforms(liberty_text: str) -> set[tuple[str, str]]:
    """(edge, name) of every driver_waveform attribute; edge is rise, fall or both."""
    text = _COMMENT.sub(lambda lexeme: lexeme.group() if lexeme.group().startswith('"') else " ", liberty_text)
    return {(edge or "both", quoted or bare) for edge, quoted, bare in _PIN_WAVEFORM.findall(text)}


def declared_shape(waveform: DeclaredWaveform, lower: float, upper: float) -> tuple[tuple[float, float], ...]:
    """One declared waveform normalised to its first slew row, from share 0."""
    label = waveform.name or "(default)"
    shares = np.array(waveform.shares)
    shapes = []
    for slew, row in zip(waveform.slews, waveform.times):
        check_points(tuple(zip(row, waveform.shares)), f"normalized_driver_waveform {label} at slew {slew:g}")
        times = np.array(row) - row[0]
        span = np.interp(upper, shares, times) - np.interp(lower, shares, times)
        if not span > 0:
            raise WaveformError(f"normalized_driver_waveform {label}: a row has no positive lower-to-upper time")
        shapes.append(times / span)
    reference = shapes[0]
    for shape in shapes[1:]:
        if np.max(np.abs(shape - reference)) > 1e-3:
            raise WaveformError(f"normalized_driver_waveform {label} changes shape with the slew, which one "
                                f"edge a kit cannot give")
    return tuple((float(time), float(share)) for time, share in zip(reference, shares))


def is_linear(points: Sequence[tuple[float, float]]) -> bool:
    times = np.array([time for time, _ in points])
    shares = np.array([share for _, share in points])
    if times[-1] <= times[0]:
        return False
    straight = (times - times[0]) / (times[-1] - times[0])
    return bool(np.max(np.abs(straight - shares)) < 1e-3)


def choose_edge(kit_name: str, library, liberty_text: str, lower: float, upper: float,
                measured: Path) -> EdgeShape:
    """The input edge a kit's Liberty declares: a ramp, one curved shape, or the measured file.

    lower and upper are the slew thresholds as shares of the swing.
    """
    declared = declared_waveforms(library)
    shapes = [(waveform.name, declared_shape(waveform, lower, upper)) for waveform in declared]

    # Pins may only name declared waveforms
    names = pin_waveforms(liberty_text)
    unknown = sorted({name for _, name in names} - {name for name, _ in shapes})
    if unknown:
        raise WaveformError(f"kit {kit_name}: pins name driver waveform {unknown[0]}, which the library does "
                            f"not declare")

    # Nothing declared: the project's measured edge
    if not shapes:
        try:
            return read_file(measured)
        except WaveformError as error:
            raise WaveformError(f"kit {kit_name} declares no driver waveform, and its measured one is "
                                f"missing or unreadable: {error}") from None

    # One shape for both edges, however many names carry it
    distinct = []
    for _, points in shapes:
        if not any(same_shape(points, other) for other in distinct):
            distinct.append(points)
    if len(distinct) > 1:
        listed = ", ".join(sorted({name or "(default)" for name, _ in shapes}))
        raise WaveformError(f"kit {kit_name} declares {len(distinct)} different driver waveforms ({listed}); "
                            f"one edge serves every pin and both edges here, as in signoff")
    points = distinct[0]
    if is_linear(points):
        return RAMP

    # Edge suffix dropped (PreDriver20.5:rise)
    labels = sorted({re.sub(r":(rise|fall)$", "", name) for name, _ in shapes if name})
    return EdgeShape(tuple(points), "declared", ", ".join(labels) or "(default)")


def same_shape(first: Sequence[tuple[float, float]], second: Sequence[tuple[float, float]],
               tolerance: float = 1e-3) -> bool:
    """Equal times at every share either shape is given at."""
    shapes = [EdgeShape(tuple(points), "declared") for points in (first, second)]
    shares = sorted({*shapes[0].shares, *shapes[1].shares})
    return all(abs(shapes[0].time_at(share) - shapes[1].time_at(share)) <= tolerance for share in shares)
