# ----------------------------------------------------------------------
# netlist.py  cell netlists with PMOS threshold-shift sources
# ----------------------------------------------------------------------

from __future__ import annotations

import os
import subprocess
from pathlib import Path
from typing import Any, Sequence

from cinder_shift import PROJECT_ROOT


class NetlistError(Exception):
    """A cell netlist could not be produced or aged."""


# ----------------------------------------------------------------------
# Constants
# ----------------------------------------------------------------------

EXTRACT_SCRIPT      = PROJECT_ROOT / "tcl" / "magic" / "extract.tcl"
MAGIC_TIMEOUT_S     = 300
SOURCE_PREFIX       = "Vdvth_"
GATE_SUFFIX         = "_dv"
DVTH_PARAMETER      = "dvth_pmos"
DEVICE_FIELDS       = 6
AGEING_RULE         = (
    "* ageing: every kit PMOS gate G is driven from G through "
    f"{SOURCE_PREFIX}N (G{GATE_SUFFIX}N G dc {{{DVTH_PARAMETER}}}), "
    "so its threshold magnitude grows by dvth_pmos"
)


# ----------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------

def _join_continuations(text: str) -> list[str]:
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with nothing to continue: {line!r}")
            lines[-1] = f"{lines[-1]} {line[1:].strip()}"
        else:
            lines.append(line)
    return lines


def _keyword(line: str) -> str:
    fields = line.split()
    return fields[0].lower() if fields else ""


def _subckt_block(cell: str, text: str, source: str) -> str:
    lines = _join_continuations(text)

    # Opening .subckt
    start = None
    for index, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            start = index
            break
    if start is None:
        raise NetlistError(f"cell {cell} has no .subckt in {source}")

    # Matching .ends
    for index in range(start + 1, len(lines)):
        keyword = _keyword(lines[index])
        if keyword == ".ends":
            return "\n".join(lines[start:index + 1]) + "\n"
        if keyword == ".subckt":
            break
    raise NetlistError(f"cell {cell} has no .ends in {source}")


def canonical_capacitors(block: str) -> str:
    """Capacitors of a .subckt block sorted by nodes and value and numbered afresh.

    Magic writes the same parasitic capacitors in a different order from one
    run to the next, which would change every cache key and signoff's netlist.
    """
    lines = block.splitlines()
    places = [index for index, line in enumerate(lines) if _keyword(line).startswith("c")]
    capacitors = []
    for index in places:
        fields = lines[index].split()
        if len(fields) != 4:
            raise NetlistError(f"capacitor line {lines[index]!r} is not NAME NODE NODE VALUE")
        capacitors.append(fields[1:])
    capacitors.sort()
    for number, (index, (first, second, value)) in enumerate(zip(places, capacitors)):
        lines[index] = f"C{number} {first} {second} {value}"
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Sources of the raw subcircuit
# ----------------------------------------------------------------------

def extract_magic(cell: str, mag_dir: str | Path, magicrc: str | Path,
                  work_dir: str | Path) -> str:
    """Extract a cell with Magic (C only) and return its .subckt text."""
    mag_path = Path(mag_dir) / f"{cell}.mag"
    rc_path = Path(magicrc)
    work_path = Path(work_dir)

    # Inputs present
    if not mag_path.is_file():
        raise NetlistError(f"cell {cell}: layout {mag_path} not found")
    if not rc_path.is_file():
        raise NetlistError(f"cell {cell}: Magic startup file {rc_path} not found")
    if not EXTRACT_SCRIPT.is_file():
        raise NetlistError(f"cell {cell}: extraction script {EXTRACT_SCRIPT} not found")

    # Magic run
    work_path.mkdir(parents=True, exist_ok=True)
    log_path = work_path / f"{cell}.magic.log"
    spice_path = work_path / f"{cell}.spice"

    environment = dict(os.environ, CELL=cell, MAG_DIR=str(mag_path.parent),
                       OUT_DIR=str(work_path.resolve()))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc_path), str(EXTRACT_SCRIPT)]

    # stdin is closed so that a script stopping short of quit cannot leave
    # Magic waiting at its prompt.
    with log_path.open("w") as log:
        try:
            result = subprocess.run(command, cwd=work_path, env=environment,
                                    stdin=subprocess.DEVNULL, stdout=log,
                                    stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT_S)
        except FileNotFoundError as error:
            raise NetlistError(f"cell {cell}: magic is not installed ({error})") from error
        except subprocess.TimeoutExpired as error:
            raise NetlistError(
                f"cell {cell}: magic ran past {MAGIC_TIMEOUT_S} s, see {log_path}") from error

    # Extracted netlist
    if result.returncode != 0:
        raise NetlistError(
            f"cell {cell}: magic exited with {result.returncode}, see {log_path}")
    if not spice_path.is_file():
        raise NetlistError(f"cell {cell}: magic wrote no {spice_path}, see {log_path}")
    text = spice_path.read_text()
    if not text.strip():
        raise NetlistError(f"cell {cell}: magic wrote an empty {spice_path}, see {log_path}")

    return canonical_capacitors(_subckt_block(cell, text, str(spice_path)))


def kit_subckt(cell: str, spice_path: str | Path) -> str:
    path = Path(spice_path)
    if not path.is_file():
        raise NetlistError(f"cell {cell}: SPICE file {path} not found")
    return _subckt_block(cell, path.read_text(), str(path))


# ----------------------------------------------------------------------
# Ageing
# ----------------------------------------------------------------------

def age_subckt(text: str, pmos_models: list[str],
               nmos_models: list[str]) -> tuple[str, int]:
    """Move every PMOS gate behind a {dvth_pmos} source; return text and count."""
    pmos = {model.lower() for model in pmos_models}
    nmos = {model.lower() for model in nmos_models}
    lines = _join_continuations(text)

    # One .subckt and .ends
    keywords = [_keyword(line) for line in lines]
    if ".subckt" not in keywords:
        raise NetlistError("netlist has no .subckt line")
    start = keywords.index(".subckt")
    name = lines[start].split()[1] if len(lines[start].split()) > 1 else "(unnamed)"
    if keywords.count(".subckt") > 1:
        raise NetlistError(f"netlist of {name} holds more than one .subckt")
    if ".ends" not in keywords[start:]:
        raise NetlistError(f"subckt {name} has no .ends")
    end = keywords.index(".ends", start)

    # One gate source per PMOS
    aged: list[str] = []
    sources: list[str] = []
    for index, line in enumerate(lines):
        keyword = keywords[index]
        if not (start < index < end) or not keyword or keyword[0] not in "xm":
            if keyword.startswith(SOURCE_PREFIX.lower()):
                raise NetlistError(f"subckt {name} already holds {line.split()[0]}")
            aged.append(line)
            continue

        # Fields: name, drain, gate, source, bulk, model, parameters
        fields = line.split()
        instance = fields[0]
        nodes_and_model = []
        for field in fields:
            if "=" in field:
                break
            nodes_and_model.append(field)
        if len(nodes_and_model) < DEVICE_FIELDS:
            raise NetlistError(
                f"subckt {name}: device {instance} has too few fields "
                f"(want name, four nodes and a model): {line!r}")

        model = nodes_and_model[-1]
        if model.lower() in nmos:
            aged.append(line)
            continue
        if model.lower() not in pmos:
            raise NetlistError(
                f"subckt {name}: device {instance} has model {model}, "
                f"which is neither a kit PMOS nor a kit NMOS")
        if len(nodes_and_model) != DEVICE_FIELDS:
            raise NetlistError(
                f"subckt {name}: PMOS {instance} does not have exactly four nodes: {line!r}")

        number = len(sources)
        gate = fields[2]
        shifted = f"{gate}{GATE_SUFFIX}{number}"
        fields[2] = shifted
        aged.append(" ".join(fields))
        sources.append(f"{SOURCE_PREFIX}{number} {shifted} {gate} dc {{{DVTH_PARAMETER}}}")

    if not sources:
        raise NetlistError(f"subckt {name} has no PMOS device (kit PMOS models: "
                           f"{', '.join(pmos_models)})")

    # Sources just above .ends
    aged[end:end] = sources
    return "\n".join(aged) + "\n", len(sources)


def terminal_devices(text: str, cell: str, node: str, models: Sequence[str]) -> list[tuple[str, str]]:
    """(instance, model) of each kit device of a cell whose drain or source is the node."""
    block = _subckt_block(cell, text, f"the netlist of {cell}")
    known = {model.lower() for model in models}
    found = []
    for line in block.splitlines()[1:-1]:
        fields = line.split()
        if not fields or fields[0][0].lower() not in "xm":
            continue
        nodes_and_model = [field for field in fields if "=" not in field]
        if len(nodes_and_model) < DEVICE_FIELDS or nodes_and_model[5].lower() not in known:
            continue
        drain, source = nodes_and_model[1], nodes_and_model[3]
        if node in (drain, source):
            found.append((fields[0], nodes_and_model[5]))
    if not found:
        raise NetlistError(f"cell {cell}: no kit device has its drain or source on {node}")
    return found


def pmos_gate_count(text: str) -> int:
    """Number of threshold-shift sources in a netlist."""
    return sum(1 for line in text.splitlines()
               if line.lstrip().lower().startswith(SOURCE_PREFIX.lower()))


# ----------------------------------------------------------------------
# Netlist stage
# ----------------------------------------------------------------------

def build_netlist(kit: Any, cell: str, out_path: str | Path,
                  work_dir: str | Path) -> Path:
    # Raw subcircuit
    source = kit.netlist_source
    if source == "magic":
        raw = extract_magic(cell, kit.mag_dir, kit.magicrc, work_dir)
        origin = f"Magic extraction of {cell}.mag (C only)"
    elif source == "spice":
        raw = kit_subckt(cell, kit.spice_path)
        origin = f"the kit netlist {Path(kit.spice_path).name}"
    else:
        raise NetlistError(
            f"kit {kit.name}: netlist source {source!r} is neither 'magic' nor 'spice'")

    # Ageing
    try:
        aged, _ = age_subckt(raw, kit.pmos_models, kit.nmos_models)
    except NetlistError as error:
        raise NetlistError(f"kit {kit.name}: {error}") from error

    # Netlist file
    header = f"* {cell} generated by cinder-shift from {origin}, kit {kit.name}\n"
    path = Path(out_path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(header + AGEING_RULE + "\n" + aged)
    return path
