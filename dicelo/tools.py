"""One way to run a tool: the exact command goes into the run folder, the log is kept,
the last lines are shown on failure, and fatal lines are matched for tools (Magic, ngspice)
that print errors without failing."""
from __future__ import annotations

import os
import re
import shlex
import shutil
import subprocess
import time
from pathlib import Path


class ToolError(RuntimeError):
    pass


# Lines that mean a run failed even when the tool exits 0.
FATAL = {
    "magic": [r"^Error", r"couldn't read file", r"invalid command name", r"^Cell .* couldn't be read",
              r"No such file", r"Segmentation fault", r"can't read \""],
    "ngspice": [r"^Error", r"[Ee]rror on line", r"could not find a valid modelname",
                r"Unknown model type", r"no such vector", r"Too few parameters",
                r"simulation\(s\) aborted", r"singular matrix", r"Timestep too small",
                r"fatal", r"^\s*Error:"],
    "netgen": [r"^Error", r"No such file", r"couldn't read"],
    "klayout": [r"^ERROR", r"Error:", r"No such file"],
    "openroad": [r"^\[ERROR", r"^Error"],
    "sta": [r"^Error", r"^\[ERROR"],
    "iverilog": [r"error", r"syntax error"],
    "vvp": [r"^ERROR", r"error"],
    "yosys": [r"^ERROR"],
}


def require(exe: str) -> str:
    path = shutil.which(exe)
    if not path:
        raise ToolError(f"tool '{exe}' not found on PATH")
    return path


def single_thread_env(extra: dict | None = None) -> dict:
    env = dict(os.environ)
    env.update({"OMP_NUM_THREADS": "1", "OPENBLAS_NUM_THREADS": "1", "MKL_NUM_THREADS": "1"})
    if extra:
        env.update(extra)
    return env


def run(name: str, cmd: list[str], run_dir: Path, *, timeout: float, kind: str | None = None,
        stdin: str | None = None, env: dict | None = None, cwd: Path | None = None,
        fatal: list[str] | None = None, ok_codes: tuple[int, ...] = (0,), tail: int = 30) -> str:
    """Run `cmd` in `run_dir`; write `<name>.cmd` and `<name>.log`; return the log text.
    `timeout` (s) has no default: every caller passes its limit from the specification.

    Raises ToolError when the tool is missing, times out, exits with a code not in ok_codes,
    or prints a fatal line for its kind."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    kind = kind or Path(cmd[0]).name
    require(cmd[0])
    (run_dir / f"{name}.cmd").write_text(
        f"cd {shlex.quote(str(cwd or run_dir))}\n" + " ".join(shlex.quote(c) for c in cmd) + "\n")
    log_path = run_dir / f"{name}.log"
    t0 = time.monotonic()
    try:
        p = subprocess.run(cmd, cwd=cwd or run_dir, input=stdin, capture_output=True, text=True,
                           timeout=timeout, env=env or single_thread_env(), errors="replace")
    except subprocess.TimeoutExpired as e:
        out = (e.stdout or "") if isinstance(e.stdout, str) else ""
        log_path.write_text(out + f"\n*** timed out after {timeout} s\n")
        raise ToolError(f"{name}: {kind} timed out after {timeout} s; log {log_path}") from e
    text = p.stdout + ("\n--- stderr ---\n" + p.stderr if p.stderr else "")
    log_path.write_text(text)
    (run_dir / f"{name}.time").write_text(f"{time.monotonic() - t0:.2f}\n")
    pats = fatal if fatal is not None else FATAL.get(kind, [])
    bad = [ln for ln in text.splitlines() if any(re.search(pt, ln) for pt in pats)]
    if p.returncode not in ok_codes or bad:
        last = "\n".join(text.splitlines()[-tail:])
        why = f"exit code {p.returncode}" if p.returncode not in ok_codes else f"fatal line: {bad[0]!r}"
        raise ToolError(f"{name}: {kind} failed ({why}); log {log_path}\n--- last lines ---\n{last}")
    return text


def require_file(path: Path, what: str = "output") -> Path:
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise ToolError(f"missing or empty {what}: {path}")
    return path


def require_sections(text: str, sections: list[str], what: str) -> None:
    missing = [s for s in sections if s not in text]
    if missing:
        raise ToolError(f"{what}: missing sections {missing}")
