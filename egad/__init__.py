"""Ageing-aware NLDM characterisation of sky130_fd_sc_hd cells."""

__version__ = "0.1.0"
