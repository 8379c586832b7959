# ----------------------------------------------------------------------
# __init__.py  cinder_shift package
# ----------------------------------------------------------------------

"""NBTI-aged NLDM Liberty characterisation with ngspice."""

__version__ = "0.1.0"

from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parents[2]
