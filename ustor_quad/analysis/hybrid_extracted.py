import argparse
import dataclasses
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import Any

import numpy as np
from scipy.optimize import minimize

from ..benches import hybrid_sp
from ..blocks import QuadHybrid
from ..extract import ExtractionError, extract
from .hybrid_tune import Band, Bench, Rows, Summary, TuneError, load_limits

ROOT = Path(__file__).resolve().parents[2]
CELL = "quad_hybrid"


def hybrid(values: dict[str, Any]) -> QuadHybrid:
    return dataclasses.replace(QuadHybrid(), **values)


def draw(values: dict[str, Any], folder: Path) -> Path:
    """Draw quad_hybrid with the given values through the project's KLayout entry point."""
    klayout = shutil.which("klayout")
    if klayout is None:
        raise RuntimeError("klayout is not on PATH")
    hybrid(values)  # the generator's own checks, before KLayout starts
    values_file = folder / "values.json"
    values_file.write_text(json.dumps({CELL: values}))
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout")
    # the kit's PCell library writes a module of a fixed name into the temp folder: one folder per run
    scratch = folder / "tmp"
    scratch.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(scratch)
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "scripts" / "draw.py"), "-rd", f"root={ROOT}",
                           "-rd", f"build={folder}", "-rd", f"cells={CELL}", "-rd", f"values={values_file}"],
                          capture_output=True, text=True, env=environment, check=False)
    gds = folder / "gds" / f"{CELL}.gds"
    if done.returncode != 0 or not gds.is_file():
        raise RuntimeError(f"drawing failed: {done.stdout[-500:]} {done.stderr[-500:]}")
    return gds


def evaluate(values: dict[str, Any], folder: Path) -> dict[str, Summary]:
    """Figures of the extracted cell, with the sidecar's L and K, at every locked corner."""
    folder.mkdir(parents=True, exist_ok=True)
    gds = draw(values, folder)
    schematic = hybrid(values).lvs_spice()
    ports = tuple(next(line for line in schematic.splitlines() if line.startswith(".subckt")).split()[2:])
    extraction = extract(gds, CELL, ports)
    merged = hybrid_sp.merge_inductance(extraction.spice, hybrid_sp.read_sidecar(extraction.sidecar), CELL)
    corners, _ = load_limits()
    results = Bench(corners, folder / "sp").run_netlist(merged.text, CELL)
    return {corner: Band.of(data).summary() for corner, data in results.items()}


def phase_error(summary: Summary, rows: Rows) -> float:
    """Distance of the phase from the centre of the row's window, in halves of that window."""
    centre = (rows.phase_min_deg + rows.phase_max_deg) / 2
    half = (rows.phase_max_deg - rows.phase_min_deg) / 2
    return max(summary.phase_max_deg - centre, centre - summary.phase_min_deg) / half


def cost(results: dict[str, Summary], rows: Rows, match_weight: float = 0.02) -> float:
    """Worst margin over corners and points, both rows scaled to their limits (below 1 meets both).

    A small term for |S11| above -10 dB keeps the search away from badly matched points that happen
    to meet both rows.
    """
    if not results:
        raise TuneError("no corner to judge")
    margin = max(max(abs(s.imbalance_db) / rows.imbalance_max_db, phase_error(s, rows)) for s in results.values())
    match = max(max(s.s11_db + 10.0, 0.0) for s in results.values())
    return margin + match_weight * match


def table(results: dict[str, Summary]) -> str:
    lines = ["corner     worst imbalance   worst phase error   phase range     loss at 94 GHz  worst S11  "
             "worst Sii (port)  isolation"]
    for corner, s in results.items():
        lines.append(f"{corner:10} {abs(s.imbalance_db):5.2f} dB {s.imbalance_ghz:3.0f} GHz  "
                     f"{abs(s.phase_error_deg):5.2f} deg {s.phase_error_ghz:3.0f} GHz   "
                     f"{s.phase_min_deg:5.1f} to {s.phase_max_deg:5.1f}  {s.loss_db:5.2f} dB        "
                     f"{s.s11_db:6.1f} dB  {s.port_match_db:6.1f} dB ({s.port_match_port})   "
                     f"{s.isolation_db:6.1f} dB")
    return "\n".join(lines)


def tune(start: dict[str, float], names: list[str], folder: Path, evaluations: int,
         match_weight: float = 0.02) -> tuple[dict[str, float], float]:
    """Nelder-Mead on the extracted cell from a fixed start, limited by a count of evaluations."""
    _, rows = load_limits()
    scale = np.array([start[name] for name in names]) * 0.05
    best: dict[str, Any] = {"cost": float("inf"), "values": dict(start)}
    counter = [0]

    def objective(x: np.ndarray) -> float:
        values = dict(start)
        values.update({name: round(float(start[name] + step * s), 2)
                       for name, step, s in zip(names, x, scale)})
        counter[0] += 1
        try:
            figure = cost(evaluate(values, folder / f"run{counter[0]}"), rows, match_weight)
        except (ValueError, RuntimeError, ExtractionError) as error:
            print(f"{counter[0]:3d} rejected: {error}", flush=True)
            return 10.0
        finally:
            shutil.rmtree(folder / f"run{counter[0]}", ignore_errors=True)
        print(f"{counter[0]:3d} cost {figure:.3f} {json.dumps({n: values[n] for n in names})}", flush=True)
        if figure < best["cost"]:
            best.update(cost=figure, values=values)
        return figure

    minimize(objective, np.zeros(len(names)), method="Nelder-Mead",
             options={"maxfev": evaluations, "initial_simplex": np.vstack([np.zeros(len(names)),
                                                                           np.eye(len(names))]),
                      "xatol": 0.02, "fatol": 0.002})
    return best["values"], best["cost"]


def main(argv: list[str]) -> int:
    parser = argparse.ArgumentParser(prog="hybrid_extracted")
    parser.add_argument("--values", type=Path, help="JSON of QuadHybrid values; the defaults without it")
    parser.add_argument("--tune", nargs="*", default=None, help="names of the values to tune")
    parser.add_argument("--evaluations", type=int, default=60)
    parser.add_argument("--match-weight", type=float, default=0.02, help="cost per dB of |S11| above -10 dB")
    args = parser.parse_args(argv)
    values: dict[str, Any] = json.loads(args.values.read_text()) if args.values else {}
    with tempfile.TemporaryDirectory(prefix="hybrid_extracted_") as scratch:
        if args.tune:
            start = {name: float(getattr(hybrid(values), name)) for name in args.tune}
            start.update(values)
            values, best = tune(start, args.tune, Path(scratch), args.evaluations, args.match_weight)
            print(f"best cost {best:.3f}: {json.dumps(values)}")
        print(table(evaluate(values, Path(scratch) / "final")))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
