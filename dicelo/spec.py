"""The project's specification and the cell definitions, read from TOML."""
from __future__ import annotations

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import ROOT

SPEC_FILE = ROOT / "spec" / "dicelo.toml"


def load_spec(path: Path | None = None) -> dict:
    with open(path or SPEC_FILE, "rb") as f:
        return tomllib.load(f)


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def pdk_dir(spec: dict | None = None) -> Path:
    spec = spec or load_spec()
    d = pdk_root() / spec["library"]["pdk"]
    if not d.is_dir():
        raise RuntimeError(f"process kit {spec['library']['pdk']} not found under {pdk_root()}")
    return d


@dataclass
class Device:
    name: str
    type: str
    g: str
    d: str
    s: str
    b: str
    w: int  # nm
    l: int  # nm

    @property
    def is_n(self) -> bool:
        return self.type.startswith("nfet")


@dataclass
class Cell:
    function: str
    drive: int
    lib: str
    ports: list[str]
    inputs: list[str]
    outputs: list[str]
    supply: str
    ground: str
    nwell: str
    pwell: str
    next_state: str
    devices: list[Device]
    folder: Path
    description: str = ""
    extra: dict = field(default_factory=dict)

    @property
    def name(self) -> str:
        return f"{self.lib}__{self.function}_{self.drive}"

    @property
    def schematic(self) -> Path:
        return self.folder / f"{self.name}.spice"

    def nets(self) -> list[str]:
        seen: list[str] = []
        for dev in self.devices:
            for n in (dev.d, dev.g, dev.s, dev.b):
                if n not in seen:
                    seen.append(n)
        return seen


def load_cell(function: str, drive: int, spec: dict | None = None, folder: Path | None = None) -> Cell:
    spec = spec or load_spec()
    folder = folder or ROOT / "cells" / function
    with open(folder / f"{function}.toml", "rb") as f:
        data = tomllib.load(f)
    c = data["cell"]
    drv = data["drive"][str(drive)]
    devices = [Device(**d) for d in drv["devices"]]
    return Cell(function=c["function"], drive=drive, lib=spec["library"]["name"],
                ports=list(c["ports"]), inputs=list(c["inputs"]), outputs=list(c["outputs"]),
                supply=c["supply"], ground=c["ground"], nwell=c["nwell"], pwell=c["pwell"],
                next_state=c["next_state"], devices=devices, folder=folder,
                description=c.get("description", ""), extra=drv)


def all_cells(spec: dict | None = None) -> list[Cell]:
    """Every cell and drive defined under cells/."""
    spec = spec or load_spec()
    out = []
    for d in sorted((ROOT / "cells").iterdir()):
        f = d / f"{d.name}.toml"
        if f.is_file():
            with open(f, "rb") as fh:
                data = tomllib.load(fh)
            for drive in sorted(data["drive"], key=int):
                out.append(load_cell(d.name, int(drive), spec, d))
    return out
