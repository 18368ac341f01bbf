import argparse
import json
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path
from typing import Any

from ..benches.device_msg import read_array, run_array_sweep
from ..benches.hybrid_sp import BenchError
from ..blocks import ARRAYS
from ..extract import ExtractionError, extract, schematic_ports
from .array_wiring import array_paths

ROOT = Path(__file__).resolve().parents[2]
CELL = "emitter_array_8"
CORNER = "slow_hot"
CURRENT_MA = 16.0

# ATTEMPTS, as recorded in doc/branch.rst; the last one is the generator's defaults
ATTEMPTS: dict[str, dict[str, Any]] = {
    "first": {"feeds": 1, "feed_um": 4.0, "collector_strap_um": 3.0, "base_strap_um": 3.0},
    "wider": {"feeds": 1, "feed_um": 8.0, "collector_strap_um": 5.0, "base_strap_um": 5.0},
    "split": {"feeds": 2, "feed_um": 8.0, "collector_strap_um": 6.0, "base_strap_um": 6.0},
    "split_wider": {"feeds": 2, "feed_um": 10.0, "collector_strap_um": 8.0, "base_strap_um": 8.0},
    "stacked": {"feeds": 1, "feed_um": 6.0, "collector_strap_um": 3.0, "base_strap_um": 3.0, "strap_layers": 3},
    "stacked_split": {"feeds": 2, "feed_um": 6.0, "collector_strap_um": 3.0, "base_strap_um": 3.0, "strap_layers": 3},
}


def draw(values: dict[str, Any], folder: Path) -> Path:
    """The array drawn with the attempt's values through the project's own draw script."""
    klayout = shutil.which("klayout")
    root = os.environ.get("PDK_ROOT")
    if klayout is None or not root:
        raise BenchError("klayout and PDK_ROOT are needed to draw an attempt")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "values.json").write_text(json.dumps({CELL: values}))
    scratch = tempfile.mkdtemp()
    environment = os.environ | {"KLAYOUT_PATH": str(Path(root, "ihp-sg13g2/libs.tech/klayout")), "TMPDIR": scratch}
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "scripts" / "draw.py"), "-rd", f"root={ROOT}",
                           "-rd", f"build={folder}", "-rd", f"cells={CELL}", "-rd", f"values={folder / 'values.json'}"],
                          capture_output=True, text=True, env=environment, check=False)
    shutil.rmtree(scratch, ignore_errors=True)
    gds = folder / "gds" / f"{CELL}.gds"
    if done.returncode != 0 or not gds.is_file():
        raise BenchError(f"drawing the attempt failed: {(done.stdout + done.stderr).strip()[-400:]}")
    return gds


def attempt(name: str, folder: Path) -> list[str]:
    values = ATTEMPTS[name]
    gds = draw(values, folder)
    schematic = folder / f"{CELL}.spice"
    schematic.write_text(next(array for array in ARRAYS if array.cell_name == CELL).lvs_spice())
    result = extract(gds, CELL, schematic_ports(schematic, CELL))
    netlist, sidecar = folder / "pex.spice", folder / "pex.lk"
    netlist.write_text(result.spice)
    sidecar.write_text(result.sidecar)
    paths = {path.path: path for path in array_paths(result.spice, result.sidecar, CELL)}
    point = run_array_sweep(folder / "device_msg", CORNER, read_array(CELL, netlist, sidecar), (CURRENT_MA,))[0]
    label = f"{name},{CORNER},{CURRENT_MA:g}mA"
    lines = [f"{key}[{label}] = {value}" for key, value in values.items()]
    for path in ("emitter", "base", "collector"):
        lines.append(f"{path}_ohm[{label}] = {paths[path].resistance_ohm:.6g}")
        lines.append(f"{path}_ph[{label}] = {paths[path].inductance_h * 1e12:.6g}")
    for port in ("b", "c"):
        lines.append(f"{port}_ff[{label}] = {capacitance_ff(result.spice, port):.4g}")
    lines += [f"{figure}[{label}] = {point.figures[figure]:.6g}" for figure in ("k", "msg_db", "gain_db")]
    return lines


def capacitance_ff(netlist: str, net: str) -> float:
    """Capacitance to ground of every node of a net in an extracted netlist, in fF."""
    total = 0.0
    found = False
    for line in netlist.splitlines():
        words = line.split()
        if not words or not words[0].startswith("Cg") or words[1].split("__")[0] != net:
            continue
        try:
            total += float(words[3])
        except (IndexError, ValueError) as error:
            raise BenchError(f"cannot read {line.strip()!r}") from error
        found = True
    if not found:
        raise BenchError(f"the netlist holds no capacitance on {net}")
    return total * 1e15


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="array_attempts",
                                     description=f"the recorded layouts of {CELL}, extracted, at {CORNER} and {CURRENT_MA:g} mA")
    parser.add_argument("--attempt", action="append", choices=sorted(ATTEMPTS), help="every attempt unless given")
    parser.add_argument("--folder", type=Path, default=ROOT / "build" / "array_attempts")
    parser.add_argument("--records", type=Path, help="also write each attempt's lines to RECORDS/NAME.txt")
    arguments = parser.parse_args(argv)
    try:
        for name in arguments.attempt or list(ATTEMPTS):
            lines = attempt(name, arguments.folder / name)
            for line in lines:
                print(line)
            if arguments.records:
                arguments.records.mkdir(parents=True, exist_ok=True)
                header = f"# array_gain attempt {name}, written by python -m ustor_quad.analysis.array_attempts"
                (arguments.records / f"{name}.txt").write_text("\n".join([header, *lines]) + "\n")
    except (BenchError, ExtractionError, OSError) as error:
        print(f"array_attempts: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
