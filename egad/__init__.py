"""Ageing-aware NLDM characterisation of sky130_fd_sc_hd cells."""

from pathlib import Path

__version__ = "0.1.0"

ROOT = Path(__file__).resolve().parent.parent
GRAMMARS = Path(__file__).resolve().parent / "grammars"
