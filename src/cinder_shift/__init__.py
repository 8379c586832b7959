# ----------------------------------------------------------------------
# __init__.py  cinder_shift package
# ----------------------------------------------------------------------

"""NBTI-aged NLDM Liberty characterisation with ngspice."""

__version__ = "0.1.0"

import json
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[2]


def read_json(path: Path, error: type[Exception], remedy: str):
    """A JSON file, or error naming it when it is missing or not JSON."""
    if not path.is_file():
        raise error(f"{path} not found; {remedy}")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as problem:
        raise error(f"{path} is not JSON: {problem}") from None
