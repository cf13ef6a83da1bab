"""The function gate (dicelo.signoff.funcsim) at two [funcsim] max_step_ps settings, compared: run by
hand, not by pytest.

    PYTHONPATH=. .venv/bin/python tests/cases/funcsim/compare_max_step.py OLD NEW OUT_DIR

Netlists: every cell's extraction with parasitic C (the build's, build/<cell>/pex, copied to
OUT_DIR) and LVS schematic at tt and ss with the committed model, and every plant of
tests/signoff/test_funcsim.py DAMAGED (a damaged copy of a schematic, the test's own model) at tt.
Runs: OLD one session per netlist and corner ("ref_single"), NEW the same ("new_single"), and
NEW with every netlist in one session per corner ("new_batch", dicelo.signoff.funcsim.check_functions).
Prints, for each NEW run against the OLD one, whether every verdict, mismatching step, error
and hold result is the same, and the largest difference of a sampled voltage (Y and the hold
outputs at every step)."""
import copy
import json
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))              # tests/
sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "signoff"))  # tests/signoff/
from _layout_fixtures import apply_patch  # noqa: E402
from test_funcsim import CASES, DAMAGED, reference_model  # noqa: E402

from dicelo import paths  # noqa: E402
from dicelo.signoff import funcsim  # noqa: E402
from dicelo.spec import all_cells, load_cell, load_spec  # noqa: E402


def cases_in(out_dir: Path, spec: dict) -> list:
    cells = all_cells(spec)
    (out_dir / "models").mkdir(parents=True, exist_ok=True)
    models = {c.name: reference_model(c, out_dir / "models" / f"{c.name}.v") for c in cells}
    out = []
    for c in cells:
        pex = out_dir / "pex" / f"{c.name}.spice"
        pex.parent.mkdir(parents=True, exist_ok=True)
        pex.write_text(paths.pex_spice(c.name).read_text())
        out.append((f"pex|{c.name}", dict(netlist=pex, cell=c)))
        out.append((f"schematic|{c.name}", dict(netlist=c.schematic, cell=c)))
    for function, patch, _ in DAMAGED:
        c = load_cell(function, 1, spec)
        d = out_dir / "damaged" / patch / f"{c.name}.spice"
        d.parent.mkdir(parents=True, exist_ok=True)
        d.write_text(apply_patch(c.schematic.read_text(), CASES / patch))
        out.append((f"plant|{patch}", dict(netlist=d, cell=c, model=models[c.name],
                                            corners=["tt"])))
    return out


def summary(r) -> dict:
    res = r if isinstance(r, dict) else getattr(r, "results", None)
    if not res:
        return {"verdict": "ERROR", "msg": str(r)[:300]}
    o = {"verdict": "FAIL" if isinstance(r, Exception) else "PASS", "corners": {}}
    for c, x in res["corners"].items():
        o["corners"][c] = {"mismatch_steps": [m["step"] for m in x["mismatches"]],
                           "errors": x["errors"], "held": [h["held"] for h in x["holds"]],
                           "hold_failed_steps": [h["failed_steps"] for h in x["holds"]],
                           "volts": x["y_volts"] + [v for h in x["holds"] for v in h["volts"]]}
    return o


def run(cases, spec, batch: bool, out: Path) -> dict:
    t0 = time.time()
    fc = [(k, funcsim.FuncCase(run_dir=out / k.replace("|", "_"), **kw)) for k, kw in cases]
    if batch:
        res = funcsim.check_functions([f for _, f in fc], ["tt", "ss"], out / "session", spec=spec)
    else:
        res = [funcsim.check_functions([f], ["tt", "ss"], f.run_dir, spec=spec)[0] for _, f in fc]
    print(f"{out.name}: {time.time() - t0:.1f} s wall", flush=True)
    return {k: summary(r) for (k, _), r in zip(fc, res)}


def compare(ref: dict, new: dict) -> tuple[list[str], float, str]:
    diffs, worst, where = [], 0.0, ""
    for k, r in ref.items():
        n = new[k]
        if r["verdict"] != n["verdict"]:
            diffs.append(f"{k}: verdict {r['verdict']} -> {n['verdict']}")
        for c, rc in r.get("corners", {}).items():
            nc = n.get("corners", {}).get(c)
            if nc is None:
                diffs.append(f"{k} {c}: not simulated")
                continue
            for f in ("mismatch_steps", "errors", "held", "hold_failed_steps"):
                if rc[f] != nc[f]:
                    diffs.append(f"{k} {c} {f}: {rc[f]} -> {nc[f]}")
            dv = float(np.max(np.abs(np.array(rc["volts"]) - np.array(nc["volts"]))))
            if dv > worst:
                worst, where = dv, f"{k} {c}"
    return diffs, worst, where


def main() -> int:
    old, new, out = float(sys.argv[1]), float(sys.argv[2]), Path(sys.argv[3])
    spec = load_spec()
    s_old, s_new = copy.deepcopy(spec), copy.deepcopy(spec)
    s_old["funcsim"]["max_step_ps"], s_new["funcsim"]["max_step_ps"] = old, new
    cases = cases_in(out, spec)
    ref = run(cases, s_old, False, out / "ref_single")
    results = {"new_single": run(cases, s_new, False, out / "new_single"),
               "new_batch": run(cases, s_new, True, out / "new_batch")}
    (out / "summary.json").write_text(json.dumps({"ref_single": ref, **results}, indent=0))
    bad = 0
    for tag, r in results.items():
        diffs, worst, where = compare(ref, r)
        print(f"{tag} ({new} ps) against ref_single ({old} ps), {len(cases)} netlists: "
              + ("every verdict, mismatching step, error and hold result the same"
                 if not diffs else f"{len(diffs)} differences")
              + f"; largest sample difference {worst * 1000:.3f} mV ({where})")
        for d in diffs:
            print("   ", d)
        bad += len(diffs)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
