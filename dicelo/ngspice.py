"""ngspice in batch: one session per call, one thread, the kit's combined model library.

`simulate` writes deck.cir and a .spiceinit into the run folder, runs `ngspice -b`, and reads
back the vectors that the deck's control block wrote with `wrdata` (one file per call)."""
from __future__ import annotations

from pathlib import Path

import numpy as np

from .spec import load_spec, pdk_dir
from .tools import ToolError, require_file, run

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"


def model_lib(spec: dict | None = None) -> Path:
    return pdk_dir(spec) / "libs.tech" / "combined" / "sky130.lib.spice"


def corner_header(corner: str, spec: dict | None = None) -> str:
    """Model section, temperature and the supply value (as a .param vdd) for a named corner."""
    spec = spec or load_spec()
    c = spec["corners"][corner]
    return (f".lib {model_lib(spec)} {c['lib_section']}\n"
            f".temp {c['temp_c']}\n"
            f".param vdd={c['vdd']}\n")


def simulate(deck: str, run_dir: Path, name: str = "sim", vectors: list[str] | None = None,
             *, timeout: float) -> dict[str, np.ndarray] | str:
    """Run one ngspice session on `deck` (a full netlist ending in .end).

    When `vectors` is given, the deck's control block must write them with
    `wrdata <name>.data <vectors...>`; the columns are returned by name (the x column as
    'x'). Without `vectors` the log text is returned."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    (run_dir / ".spiceinit").write_text(SPICEINIT)
    cir = run_dir / f"{name}.cir"
    cir.write_text(deck)
    # outputs of an earlier run in this folder are deleted first: a deck that writes nothing
    # must fail, never hand back the old run's vectors
    for old in (run_dir / f"{name}.data", run_dir / f"{name}.log"):
        old.unlink(missing_ok=True)
    log = run(name, ["ngspice", "-b", cir.name], run_dir, kind="ngspice", timeout=timeout)
    if vectors is None:
        return log
    data = require_file(run_dir / f"{name}.data", "ngspice wrdata output")
    return read_wrdata(data, vectors)


def read_wrdata(path: Path, vectors: list[str]) -> dict[str, np.ndarray]:
    """wrdata writes x and value pairs for every vector: x v1 x v2 ..."""
    rows = []
    for ln in Path(path).read_text().splitlines():
        ln = ln.strip()
        if not ln:
            continue
        try:
            rows.append([float(t) for t in ln.split()])
        except ValueError as e:
            raise ToolError(f"unparsed line in {path}: {ln!r}") from e
    if not rows:
        raise ToolError(f"no data in {path}")
    arr = np.array(rows)
    if arr.shape[1] != 2 * len(vectors):
        raise ToolError(f"{path}: {arr.shape[1]} columns for {len(vectors)} vectors")
    out = {"x": arr[:, 0]}
    for i, v in enumerate(vectors):
        out[v] = arr[:, 2 * i + 1]
    return out
