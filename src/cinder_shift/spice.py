# ----------------------------------------------------------------------
# spice.py  ngspice sessions, verdicts, result cache
# ----------------------------------------------------------------------

from __future__ import annotations

import functools
import hashlib
import math
import os
import re
import shlex
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterable, Sequence

THREAD_LINE = "set num_threads=1"


class SpiceError(Exception):
    pass


# ----------------------------------------------------------------------
# Result lines
# ----------------------------------------------------------------------

def side_state(word: str) -> int:
    if not word.startswith("s"):
        raise ValueError(word)
    return int(word[1:])


# The one declaration of a RESULT line: the deck's echo, the parser and the
# expected keys all read it.
RESULT_FIELDS = ("kind", "cell", "arc", "state", "edge", "i", "j", "dvth_v", "status", "first", "second")
RESULT_TYPES  = {"state": side_state, "i": int, "j": int, "dvth_v": float, "first": float, "second": float}
KEY_FIELDS    = ("kind", "arc", "state", "edge", "i", "j", "dvth_v")


def result_key(kind: str, arc: str, state: int, edge: str, i: int, j: int, dvth_v: float) -> tuple:
    return (kind, arc, state, edge, i, j, round(dvth_v, 6))


def result_echo(**words: object) -> str:
    """The echo line a deck prints; state is the side state's index."""
    words = dict(words, status="ok", state=f"s{words['state']}")
    if set(words) != set(RESULT_FIELDS):
        raise SpiceError(f"result line fields {sorted(words)} are not {', '.join(RESULT_FIELDS)}")
    return "echo RESULT " + " ".join(str(words[name]) for name in RESULT_FIELDS)


@dataclass(frozen=True)
class Result:
    kind:   str
    cell:   str
    arc:    str
    state:  int
    edge:   str
    i:      int
    j:      int
    dvth_v: float
    status: str
    first:  float
    second: float

    @property
    def key(self) -> tuple:
        return result_key(*(getattr(self, name) for name in KEY_FIELDS))


def parse_result(line: str, where: str) -> Result:
    words = line.split()
    if len(words) != len(RESULT_FIELDS) + 1 or words[0] != "RESULT":
        raise SpiceError(f"{where}: garbled result line: {line.strip()!r}")
    try:
        result = Result(**{name: RESULT_TYPES.get(name, str)(word) for name, word in zip(RESULT_FIELDS, words[1:])})
    except ValueError:
        raise SpiceError(f"{where}: garbled result line: {line.strip()!r}") from None
    if result.status != "ok":
        raise SpiceError(f"{where}: run reports {result.status}: {line.strip()!r}")
    if not all(map(math.isfinite, (result.dvth_v, result.first, result.second))):
        raise SpiceError(f"{where}: result is not a finite number: {line.strip()!r}")
    return result


def parse_results(lines: Iterable[str], where: str) -> list[Result]:
    return [parse_result(line, where) for line in lines if line.startswith("RESULT")]


# ngspice reports most trouble on lines of these forms
_TROUBLE = re.compile(
    r"^\s*(error|fatal)\b|failed!|no such (vector|variable)|timestep too small|"
    r"singular matrix|aborted|could not find|can't find|cannot find|unknown (model|subckt|parameter)|"
    r"pwl.*(warning|increas|monoton)|warning.*pwl|not converged|gmin stepping failed",
    re.IGNORECASE)


def trouble(lines: Iterable[str]) -> list[str]:
    return [line.strip() for line in lines if _TROUBLE.search(line)]


def judge(lines: list[str], exit_code: int, where: str, expected: set[tuple]) -> list[Result]:
    """The verdict on one session: every expected line, no error, no PWL warning."""
    if exit_code != 0:
        raise SpiceError(f"{where}: ngspice exited with {exit_code}")
    found = trouble(lines)
    if found:
        raise SpiceError(f"{where}: ngspice reported: {found[0]!r}" + (f" and {len(found) - 1} more" if len(found) > 1 else ""))
    results = parse_results(lines, where)
    keys = [result.key for result in results]
    if len(set(keys)) != len(keys):
        raise SpiceError(f"{where}: a result line is repeated")
    missing = expected - set(keys)
    if missing:
        raise SpiceError(f"{where}: {len(missing)} result lines missing, first {sorted(missing)[0]}")
    extra = set(keys) - expected
    if extra:
        raise SpiceError(f"{where}: unexpected result line {sorted(extra)[0]}")
    return results


# ----------------------------------------------------------------------
# Cache key
# ----------------------------------------------------------------------

@functools.lru_cache(maxsize=None)
def ngspice_version() -> str:
    try:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    text = done.stdout + done.stderr
    if "ngspice" not in text:
        raise SpiceError(f"ngspice -v printed no version: {text[:200]!r}")
    return text


@functools.lru_cache(maxsize=None)
def _file_digest(path: Path, size: int, mtime_ns: int) -> str:
    return hashlib.sha256(path.read_bytes()).hexdigest()


def file_digest(path: Path) -> str:
    status = path.stat()
    return _file_digest(path, status.st_size, status.st_mtime_ns)


# a one-word .lib opens a section and reaches no file
_INCLUDE = re.compile(r"^\s*\.(?:lib\s+(\S+)\s+\S+|include\s+(\S+)|inc\s+(\S+))", re.IGNORECASE)
_OSDI = re.compile(r"^\s*(?:pre_)?osdi\s+(\S+)", re.IGNORECASE)


def expand(text: str, environment: dict[str, str]) -> str:
    return re.sub(r"\$\{?(\w+)\}?", lambda match: environment.get(match.group(1), match.group(0)), text)


def included_files(lines: Iterable[str], search: list[Path], environment: dict[str, str]) -> list[Path]:
    """Every file that .lib and .include lines reach, in every section."""
    found: dict[Path, None] = {}
    pending = [(line, None) for line in lines]
    while pending:
        line, folder = pending.pop()
        match = _INCLUDE.match(line)
        if not match:
            continue
        word = next(group for group in match.groups() if group)
        name = expand(word.strip("\"'"), environment)
        if name.startswith(("$", "{")):
            raise SpiceError(f"cannot resolve {word} in {line.strip()!r}")
        candidates = [Path(name)] if Path(name).is_absolute() else [
            place / name for place in ([folder] if folder else []) + search]
        path = next((candidate.resolve() for candidate in candidates if candidate.is_file()), None)
        if path is None:
            raise SpiceError(f"included file {name} not found (from {line.strip()!r})")
        if path in found:
            continue
        found[path] = None
        text = path.read_text(errors="replace")
        if ".lib" in text.lower() or ".inc" in text.lower():
            pending += [(inner, path.parent) for inner in text.splitlines() if _INCLUDE.match(inner)]
    return list(found)


def osdi_files(spiceinit: str, environment: dict[str, str]) -> list[Path]:
    paths = []
    for line in spiceinit.splitlines():
        match = _OSDI.match(line)
        if match:
            path = Path(expand(match.group(1).strip("\"'"), environment))
            if not path.is_file():
                raise SpiceError(f"OSDI library {path} not found")
            paths.append(path)
    return paths


def search_path(spiceinit: str, environment: dict[str, str]) -> list[Path]:
    """Folders of the start-up file's sourcepath, where .lib finds bare names."""
    folders = []
    for line in spiceinit.splitlines():
        if re.match(r"^\s*setcs\s+sourcepath", line, re.IGNORECASE):
            for word in shlex.split(line.split("(", 1)[-1].rsplit(")", 1)[0]):
                if not word.startswith("$sourcepath"):
                    folders.append(Path(expand(word, environment)))
    return folders


def session_key(deck: str, netlist: Path, spiceinit: str, model_lines: list[str],
                environment: dict[str, str]) -> str:
    digest = hashlib.sha256()
    for part in (deck, spiceinit, ngspice_version()):
        digest.update(part.encode())
        digest.update(b"\0")
    digest.update(file_digest(netlist).encode())
    search = search_path(spiceinit, environment)
    for path in included_files(model_lines, search, environment) + osdi_files(spiceinit, environment):
        digest.update(f"{path}:{file_digest(path)}".encode())
    return digest.hexdigest()


# ----------------------------------------------------------------------
# Sessions
# ----------------------------------------------------------------------

@dataclass
class Session:
    name:       str
    deck:       str
    netlist:    Path
    run_dir:    Path
    expected:   set[tuple]
    transients: int


@dataclass
class Outcome:
    name:         str
    results:      list[Result]
    cached:       bool
    wall_s:       float
    cpu_s:        float
    peak_mb:      float
    transients:   int
    cache_folder: Path | None = None     # where a cached session was read


def kit_environment(kit) -> dict[str, str]:
    environment = dict(os.environ)
    environment.update(kit.environment)
    if "PDK_ROOT" not in environment:
        raise SpiceError("PDK_ROOT is not set")
    environment["OMP_NUM_THREADS"] = "1"
    return environment


def spiceinit_text(kit) -> str:
    """The kit's start-up lines, then one thread for the session.

    ngspice evaluates BSIM4 devices on two threads unless told otherwise,
    whatever OMP_NUM_THREADS says, so the thread line always comes last.
    """
    lines = []
    if kit.spiceinit_file is not None:
        lines.append(Path(kit.spiceinit_file).read_text())
    lines += [*kit.spiceinit_lines, THREAD_LINE]
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    lines:     list[str]
    exit_code: int
    wall_s:    float
    cpu_s:     float
    peak_mb:   float


def run_ngspice(deck: str, run_dir: Path, spiceinit: str, environment: dict[str, str],
                on_line: Callable[[str], None] | None = None) -> Run:
    """ngspice -b on one deck in its own folder, with its log, CPU time and peak memory."""
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / "deck.sp").write_text(deck)
    (run_dir / ".spiceinit").write_text(spiceinit)
    started = time.monotonic()
    lines = []
    with open(run_dir / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run_dir, env=environment,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                   text=True, errors="replace")
        for line in process.stdout:
            log.write(line)
            lines.append(line.rstrip("\n"))
            if on_line:
                on_line(line)
        process.stdout.close()
        _, status, usage = os.wait4(process.pid, 0)
    return Run(lines, os.waitstatus_to_exitcode(status), time.monotonic() - started,
               usage.ru_utime + usage.ru_stime, usage.ru_maxrss / 1024)


def cache_key(session: Session, kit) -> str:
    """What the session simulates: its deck, netlist, start-up lines, ngspice and the kit's model files.

    The netlist enters by its contents, so the deck is hashed with the
    netlist's path cut to its name. A copy of the project at another path,
    such as a planted fault's build, then finds the cached sessions.
    """
    deck = session.deck.replace(str(session.netlist), session.netlist.name)
    return session_key(deck, session.netlist, spiceinit_text(kit), list(kit.model_lines), kit_environment(kit))


def former_cache_key(session: Session, kit) -> str:
    """The key of a session cached before the netlist's path left the key, read and never written."""
    return session_key(session.deck, session.netlist, spiceinit_text(kit), list(kit.model_lines),
                       kit_environment(kit))


def run_session(session: Session, kit, cache_dir: Path,
                on_result: Callable[[Result], None] | None = None, limit: int | None = None,
                read_from: Sequence[Path] = ()) -> Outcome:
    """Runs one deck in its own folder, or reads its raw lines from the cache.

    A deck above the kit's session size is refused; only a cost measurement
    gives its own limit. The folders of read_from are searched after
    cache_dir and never written.
    """
    limit = kit.session_transients if limit is None else limit
    if session.transients > limit:
        raise SpiceError(f"{session.name}: {session.transients} transients, above the session size "
                         f"of {limit} for {kit.name}")
    environment = kit_environment(kit)
    spiceinit = spiceinit_text(kit)
    cache_file = cache_dir / f"{cache_key(session, kit)}.txt"
    deck_path = session.run_dir / "deck.sp"

    # cache hit, under the key or the former one
    names = [cache_file.name, f"{former_cache_key(session, kit)}.txt"]
    found = next((folder / name for name in names for folder in [cache_dir, *read_from]
                  if (folder / name).is_file()), None)
    if found is not None:
        lines = found.read_text().splitlines()
        where = "cached" if found.parent == cache_dir else f"cached in {found.parent}"
        results = judge(lines, 0, f"{deck_path} ({where})", session.expected)
        if on_result:
            for result in results:
                on_result(result)
        return Outcome(session.name, results, True, 0.0, 0.0, 0.0, session.transients, found.parent)

    # ngspice in its own folder
    def stream(line: str) -> None:
        if on_result and line.startswith("RESULT"):
            try:
                on_result(parse_result(line, str(deck_path)))
            except SpiceError:
                pass  # judged below with the whole log

    run = run_ngspice(session.deck, session.run_dir, spiceinit, environment, stream)

    # verdict
    results = judge(run.lines, run.exit_code, str(deck_path), session.expected)

    # cache, raw lines only
    cache_dir.mkdir(parents=True, exist_ok=True)
    temporary = cache_file.with_suffix(".tmp")
    temporary.write_text("\n".join(line for line in run.lines if line.startswith("RESULT")) + "\n")
    temporary.replace(cache_file)
    return Outcome(session.name, results, False, run.wall_s, run.cpu_s, run.peak_mb, session.transients)
