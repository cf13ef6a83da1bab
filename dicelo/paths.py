"""Where build products live (build/, never committed) and where committed views live."""
from __future__ import annotations

from pathlib import Path

from . import ROOT

BUILD = ROOT / "build"
LIB_DIR = ROOT / "lib"          # committed Liberty files, one per corner, all cells


def cell_dir(name: str) -> Path:
    return BUILD / name


def step_dir(name: str, step: str) -> Path:
    d = BUILD / name / step
    d.mkdir(parents=True, exist_ok=True)
    return d


def mag_path(name: str) -> Path:
    return BUILD / name / "layout" / f"{name}.mag"


def gds_path(name: str) -> Path:
    return BUILD / name / "gds" / f"{name}.gds"


def extracted_spice(name: str) -> Path:
    """Magic extraction for LVS: devices only, no parasitics."""
    return BUILD / name / "extract" / f"{name}.spice"


def pex_spice(name: str) -> Path:
    """Magic extraction with parasitic capacitance, for simulation."""
    return BUILD / name / "pex" / f"{name}.spice"


def liberty_path(corner_liberty_name: str, lib: str = "dicelo_hd") -> Path:
    return LIB_DIR / f"{lib}__{corner_liberty_name}.lib"
